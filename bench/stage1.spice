kobwake stage1, stage-1 gain at 125 kHz loaded by stage 2
.include $ROOT/circuit/kw_bias.spice
.include $ROOT/circuit/kw_amp2.spice
.include $ROOT/bench/tank.spice
.include $ROOT/bench/fixture.spice

vdd vdd 0 {vdd}
xiref iref vdd kw_host_iref
ven en 0 {vdd}
xbias iref en ib_amp1 ib_amp2 ib_schmitt ib_det ib_damp settle off vdd 0 kw_bias

* series source between the tank and inp
xtank tank inn kw_tank
vsig inp tank dc 0 ac 1

xdut inp inn outp outn ib_amp1 settle vdd 0 kw_amp1
xload outp outn loadp loadn ib_amp2 settle off vdd 0 kw_amp2
cwp outp 0 15f
cwn outn 0 15f

.control
set num_threads=1

* stack from vdd: tail, pair, load drop
op
let tail_v = v(vdd) - v(xdut.src)
let pair_v = v(xdut.src) - v(outp)
let drop_v = v(outp)
print tail_v pair_v drop_v

ac lin 1 125k 125k
let gain_db = db(v(outp) - v(outn)) - db(v(inp) - v(inn))
print gain_db

* sweep for the model: stage gain and the tank's divider at the input
ac dec 20 100 20meg
let gain_re = real((v(outp) - v(outn)) / (v(inp) - v(inn)))
let gain_im = imag((v(outp) - v(outn)) / (v(inp) - v(inn)))
let input_re = real(v(inp) - v(inn))
let input_im = imag(v(inp) - v(inn))
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata stage1.dat gain_re gain_im input_re input_im
.endc
.end
