kobwake schmitt, trip points for a 125 kHz sine from stage 2's output resistance
.include $ROOT/circuit/kw_bias.spice
.include $ROOT/circuit/kw_detector.spice

.param amplitude=0.12

vdd vdd 0 {vdd}
xiref iref vdd kw_host_iref
ven en_src 0 pwl(0 0 10n {vdd})
ren en_src en 1k
xbias iref en ib_amp1 ib_amp2 ib_schmitt ib_det ib_damp settle off vdd 0 kw_bias

* differential sine from 40 us, through the stage-2 load resistors
vcm mid 0 0.9
bsp srcp mid v = {amplitude / 2} * sin(2 * pi * 125e3 * (time - 40u)) * (time > 40u)
bsn mid srcn v = {amplitude / 2} * sin(2 * pi * 125e3 * (time - 40u)) * (time > 40u)
xrp srcp inp 0 sky130_fd_pr__res_high_po_0p35 l=179
xrn srcn inn 0 sky130_fd_pr__res_high_po_0p35 l=179

xdut inp inn lim ib_schmitt settle off vdd 0 kw_schmitt
xload lim wake ib_det settle vdd 0 kw_detector
cwp inp 0 10f
cwn inn 0 10f
cwlim lim 0 10f

.include $ROOT/bench/fixture.spice

.control
set num_threads=1
save v(inp) v(inn) v(lim) v(vdd)
tran 10n 100u 0 20n
let diff = v(inp) - v(inn)
let half = v(vdd)[0] / 2
meas tran rise_v find diff when v(lim)=$&half rise=4
meas tran fall_v find diff when v(lim)=$&half fall=4
let vst_mv = (rise_v - fall_v) * 500
let offset_mv = (rise_v + fall_v) * 500
print vst_mv offset_mv
.endc
.end
