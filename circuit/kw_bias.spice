.subckt kw_bias iref en ib_amp1 ib_amp2 ib_schmitt ib_det ib_damp settle off vdd vss

* enable buffer, long gates since en is slow and lightly loaded
* off is high while en is low and is the blocks' power-down line
xpe1 off en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xne1 off en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpe2 enp off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xne2 enp off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pin clamp, on in power-down so the host's source stops
* l=1, because a minimum-length clamp leaks into the pin and adds up to 7 percent
* to IREF at 125 C
xpclamp iref enp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* series switch, opens at power-down so nothing flows through the diode
* w=6, because at ss and -40 C with the low resistor its gate has only 0.85 V
* above the diode and a 2 um switch dropped 0.17 V
xnser iref enp nref vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.87 ps=13.74

* reference diode, two 1/8 fingers at 1 uA, long and in moderate inversion to keep
* the sinks within a few percent although their drains sit higher
xnref nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* gate line pulled to vss at power-down
xnoff nref off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* block sinks, one finger each for 0.5 uA
xnamp1 ib_amp1 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnamp2 ib_amp2 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnschm ib_schmitt nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndet ib_det nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndamp ib_damp nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* block gate lines pulled to vdd in power-down, so that no block's mirror
* conducts while its line drifts
* l=1 holds the off leakage near 0.1 pA at fast_hot, against 0.7 uA sinks
xpoff1 ib_amp1 enp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpoff2 ib_amp2 enp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpoffs ib_schmitt enp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpoffd ib_det enp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpoffm ib_damp enp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* settle timer, 0.1 uA from a fifth-strength finger takes 2.2 pF through the inverter threshold in 22 us
* settle must outlast the stage-1 tail's start, which takes 10 us at 125 C and 1.62 V
* the capacitor hangs from vdd, so settle is also asserted when the supply comes up with en already high
xpset vset enp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnset vset nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcset1 vset vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcset2 vset vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* settle output, long first inverter limits crowbar current on the slow ramp
xps1 setb vset vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xns1 setb vset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xps2 settle setb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns2 settle setb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cwnref nref vss 20f
cwoff off vss 3f
cwenp enp vss 5f
cwvset vset vss 3f
cwsetb setb vss 3f

.ends kw_bias
