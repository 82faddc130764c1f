kobwake damp, step threshold against the schmitt trigger's hysteresis, dwell, shunts and reset
.include $ROOT/circuit/kw_bias.spice
.include $ROOT/circuit/kw_amp1.spice
.include $ROOT/circuit/kw_schmitt.spice
.include $ROOT/bench/fixture.spice

vdd vdd 0 {vdd}
xiref iref vdd kw_host_iref

* enabled at 0, dropped at 420 us and raised again at 440 us
ven en_src 0 pwl(0 0 10n {vdd} 420u {vdd} 420.01u 0 440u 0 440.01u {vdd})
ren en_src en 1k
xbias iref en ib_amp1 ib_amp2 ib_schmitt ib_det ib_damp settle off vdd 0 kw_bias

* stage 2's output: 120 mV peak from 40 us for the hysteresis, then a ramp
* of 1.6 mV a microsecond from 100 us to 400 us, through its load resistors
vcm mid 0 0.9
bsp srcp mid v = 0.5 * (0.12 + 1.6e3 * max(0, time - 100u)) * sin(2 * pi * 125e3 * (time - 40u)) * (time > 40u) * (time < 400u)
bsn mid srcn v = 0.5 * (0.12 + 1.6e3 * max(0, time - 100u)) * sin(2 * pi * 125e3 * (time - 40u)) * (time > 40u) * (time < 400u)
xrp srcp sensep 0 sky130_fd_pr__res_high_po_0p35 l=179
xrn srcn sensen 0 sky130_fd_pr__res_high_po_0p35 l=179
cwp sensep 0 10f
cwn sensen 0 10f

xschmitt sensep sensen lim ib_schmitt settle off vdd 0 kw_schmitt
cwlim lim 0 10f

* stage 1 holds the pins at its input level, and 50 mV across them reads the shunt
xamp1 inp inn a1p a1n ib_amp1 settle vdd 0 kw_amp1
ca1p a1p 0 0.2p
ca1n a1n 0 0.2p
vtest inp inn dc 0.05
xdut inp inn sensep sensen ib_damp settle off damp1 damp2 vdd 0 kw_damp
cd1 damp1 0 20f
cd2 damp2 0 20f

* KLU factors this matrix in about 40 % less time than the default sparse
* solver, with the same tolerances
.option klu

.control
set num_threads=1
save v(sensep) v(sensen) v(lim) v(vdd) v(damp1) v(damp2) v(xdut.armedb) i(vtest)
tran 20n 520u 0 50n
let diff = v(sensep) - v(sensen)
let half = v(vdd)[0] / 2

* schmitt trip points on the steady 120 mV sine
meas tran rise_v find diff when v(lim)=$&half rise=4
meas tran fall_v find diff when v(lim)=$&half fall=4
let vst_mv = (rise_v - fall_v) * 500

* step 1 on the ramp, and the peak that set it
meas tran step1_at when v(damp1)=$&half rise=1
let before = step1_at - 8e-6
meas tran peak_v max diff from=$&before to=$&step1_at
let threshold_mv = peak_v * 1e3
let threshold_ratio = threshold_mv / vst_mv

* dwell until step 2 may engage
meas tran armed_at when v(xdut.armedb)=$&half fall=1
let dwell_us = (armed_at - step1_at) * 1e6

* shunt with step 1 alone, and with both
let probe1 = step1_at + 4e-6
meas tran current1 find i(vtest) at=$&probe1
meas tran current2 find i(vtest) at=395e-6
meas tran current0 find i(vtest) at=38e-6
let shunt1_kohm = -0.05 / current1 / 1e3
let shunt2_kohm = -0.05 / current2 / 1e3
let open_mohm = -0.05 / current0 / 1e6

* overdrive left when each step engages at the threshold, the tank being 36.9 kohm
let ratio1 = (36.9 + shunt1_kohm) / shunt1_kohm
let ratio2 = (36.9 + shunt2_kohm) / shunt2_kohm
let after_step1 = threshold_ratio / ratio1
let after_step2 = threshold_ratio * ratio1 / ratio2

* steps left after en is dropped and raised with no carrier
meas tran after1 find v(damp1) at=515e-6
meas tran after2 find v(damp2) at=515e-6
let reset_steps = (after1 gt half) + (after2 gt half)

print vst_mv threshold_mv threshold_ratio dwell_us shunt1_kohm shunt2_kohm open_mohm ratio1 ratio2 after_step1 after_step2 reset_steps
.endc
.end
