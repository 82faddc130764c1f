kobwake stage2, stage-2 gain at 125 kHz driven by stage 1 and loaded by the schmitt trigger and the damping sense
.include $ROOT/circuit/kw_bias.spice
.include $ROOT/circuit/kw_amp1.spice
.include $ROOT/circuit/kw_schmitt.spice
.include $ROOT/circuit/kw_damp.spice
.include $ROOT/bench/tank.spice
.include $ROOT/bench/fixture.spice

vdd vdd 0 {vdd}
xiref iref vdd kw_host_iref
ven en 0 {vdd}
xbias iref en ib_amp1 ib_amp2 ib_schmitt ib_det ib_damp settle off vdd 0 kw_bias

xtank tank inn kw_tank
vsig inp tank dc 0 ac 1

xdriver inp inn inp2 inn2 ib_amp1 settle vdd 0 kw_amp1
cwip inp2 0 15f
cwin inn2 0 15f
xdut inp2 inn2 outp outn ib_amp2 settle off vdd 0 kw_amp2
xload outp outn lim ib_schmitt settle off vdd 0 kw_schmitt
xsense inp inn outp outn ib_damp settle off damp1 damp2 vdd 0 kw_damp
cwp outp 0 10f
cwn outn 0 10f
cd1 damp1 0 20f
cd2 damp2 0 20f

.control
set num_threads=1
* the operating point is the state 100 us after the supply comes up, because
* the step latches hold either state at dc and only settle clears them
optran 0 0 0 200n 100u 0

* stack from vss: tail, pair, load drop, at the outputs' common mode
op
let common = 0.5 * (v(outp) + v(outn))
let tail_v = v(xdut.src)
let pair_v = common - v(xdut.src)
let drop_v = v(vdd) - common
print tail_v pair_v drop_v

ac lin 1 125k 125k
let gain_db = db(v(outp) - v(outn)) - db(v(inp2) - v(inn2))
print gain_db

* sweep for the model
ac dec 20 100 20meg
let gain_re = real((v(outp) - v(outn)) / (v(inp2) - v(inn2)))
let gain_im = imag((v(outp) - v(outn)) / (v(inp2) - v(inn2)))
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata stage2.dat gain_re gain_im
.endc
.end
