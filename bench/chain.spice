kobwake chain, step-1 threshold against stage 2's swing at 10 mVpp and saturated at 1 Vpp, the chain driven from its pins
.include $ROOT/circuit/kw_bias.spice
.include $ROOT/circuit/kw_amp1.spice
.include $ROOT/circuit/kw_amp2.spice
.include $ROOT/circuit/kw_schmitt.spice
.include $ROOT/circuit/kw_damp.spice
.include $ROOT/bench/fixture.spice

vdd vdd 0 {vdd}
xiref iref vdd kw_host_iref
* enabled at 0, so that settle clears the step latches
ven en 0 pwl(0 0 10n {vdd})
xbias iref en ib_amp1 ib_amp2 ib_schmitt ib_det ib_damp settle off vdd 0 kw_bias

* the carrier across the pins rises from 0 to 4 mV peak over 200 us, slow
* enough to read the threshold within a few mV, then holds 10 mVpp and
* 1 Vpp for 60 us each; an ideal source, so the damping steps do not lower it
bsig inp inn v = (time < 300u ? 4m * max(0, time - 100u) / 200u : time < 360u ? 5m : 0.5) * sin(2 * pi * 125e3 * time)

xamp1 inp inn a1p a1n ib_amp1 settle vdd 0 kw_amp1
cwa1p a1p 0 15f
cwa1n a1n 0 15f
xamp2 a1p a1n a2p a2n ib_amp2 settle off vdd 0 kw_amp2
cwa2p a2p 0 10f
cwa2n a2n 0 10f
xschmitt a2p a2n lim ib_schmitt settle off vdd 0 kw_schmitt
cwlim lim 0 10f
xdamp inp inn a2p a2n ib_damp settle off damp1 damp2 vdd 0 kw_damp
cd1 damp1 0 20f
cd2 damp2 0 20f

.option klu

.control
set num_threads=1
save v(a2p) v(a2n) v(damp1) v(vdd)
tran 20n 420u 0 100n
let diff = v(a2p) - v(a2n)
let half = v(vdd)[0] / 2

* the swing that engaged step 1
meas tran step1_at when v(damp1)=$&half rise=1
let before = step1_at - 8e-6
meas tran threshold_v max diff from=$&before to=$&step1_at

* the swing, its smaller polarity, over the last 30 us of each level
meas tran top10_v max diff from=330u to=360u
meas tran bottom10_v min diff from=330u to=360u
meas tran top_v max diff from=390u to=420u
meas tran bottom_v min diff from=390u to=420u
let swing_10mvpp_mv = min(top10_v, -bottom10_v) * 1e3
let swing_mv = min(top_v, -bottom_v) * 1e3
let threshold_mv = threshold_v * 1e3
let margin_10mvpp_mv = swing_10mvpp_mv - threshold_mv
let margin_mv = swing_mv - threshold_mv
let step1_us = step1_at * 1e6
print threshold_mv swing_10mvpp_mv margin_10mvpp_mv swing_mv margin_mv step1_us
.endc
.end
