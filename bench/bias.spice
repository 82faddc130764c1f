kobwake bias, block currents and settle time from enable
.include $ROOT/bench/fixture.spice

vdd vdd 0 {vdd}
xiref iref vdd kw_host_iref
ven en_src 0 pwl(0 0 5u 0 5.01u {vdd})
ren en_src en 1k

xdut iref en ib_amp1 ib_amp2 ib_schmitt ib_det ib_damp settle off vdd 0 kw_bias

* each sink sees its block's diode, through a probe
vpa1 ib_amp1 da1 0
xda1 da1 da1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
vpa2 ib_amp2 da2 0
xda2 da2 da2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
vps ib_schmitt ds 0
xds ds ds vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpd ib_det dd 0
xdd1 dd dd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=8.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
xdd2 dd dd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=8.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
xdd3 dd dd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=8.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
xdd4 dd dd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=8.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
xdd5 dd dd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=8.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
vpm ib_damp dm 0
xdm dm dm vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
csettle settle 0 40f

.control
set num_threads=1
save v(settle) v(vdd) v(iref) v(xdut.nref) i(vpa1) i(vpa2) i(vps) i(vpd) i(vpm)
tran 20n 60u 0 50n
let half = v(vdd)[0] / 2
meas tran settle_end when v(settle)=$&half fall=1
let settle_us = (settle_end - 5.01e-6) * 1e6
meas tran amp1_a find i(vpa1) at=55u
meas tran amp2_a find i(vpa2) at=55u
meas tran schmitt_a find i(vps) at=55u
meas tran detector_a find i(vpd) at=55u
meas tran damp_a find i(vpm) at=55u
meas tran switch_v find v(iref) at=55u
meas tran nref_v find v(xdut.nref) at=55u
let ib_amp1_na = -amp1_a * 1e9
let ib_amp2_na = -amp2_a * 1e9
let ib_schmitt_na = -schmitt_a * 1e9
let ib_det_na = -detector_a * 1e9
let ib_damp_na = -damp_a * 1e9
let switch_drop_mv = (switch_v - nref_v) * 1e3
print settle_us ib_amp1_na ib_amp2_na ib_schmitt_na ib_det_na ib_damp_na switch_drop_mv
.endc
.end
