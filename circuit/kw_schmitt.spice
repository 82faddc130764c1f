.subckt kw_schmitt inp inn out ib settle off vdd vss

* input coupling, two 30 um units a side with the top plate on the gate
* 3.6 pF and 3.2 Mohm give a 14 kHz high-pass. A wider cap with a shorter resistor keeps the
* poly-to-substrate load of the resistor off the gate, which dominates the input capacitance.
xcc_p1 gp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc_p2 gp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc_n1 gn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc_n2 gn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrb_p gp cm vss sky130_fd_pr__res_high_po_0p35 l=3200
xrb_n gn cm vss sky130_fd_pr__res_high_po_0p35 l=3200
xss_p gp settle cm vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ settles 4 pF well inside 15 us
xss_n gn settle cm vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

* bias mirror
xpb0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 3 uA into cm, because stage 2's outputs fall by up to 1.4 V at enable and pull
* the gates below vss through the couplings, and cm must lift them within settle
xpc1 cm ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc2 cm ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc3 cm ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc4 cm ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5 cm ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc6 cm ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate level and tail
* the narrow long diode puts cm near 0.8 V, so the 3 uA tail keeps 0.17 V at slow_cold
xncm1 cm cm vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=6 ad=0.26 as=0.26 pd=2.38 ps=2.38
xncm2 cm cm vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=6 ad=0.26 as=0.26 pd=2.38 ps=2.38
xncm3 cm cm vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=6 ad=0.26 as=0.26 pd=2.38 ps=2.38
xnt1 tail cm vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=6 ad=0.26 as=0.26 pd=2.38 ps=2.38
xnt2 tail cm vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=6 ad=0.26 as=0.26 pd=2.38 ps=2.38
xnt3 tail cm vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=6 ad=0.26 as=0.26 pd=2.38 ps=2.38

* gate level pulled to vss in power-down, which settle cannot do because the
* tail must run during settle
xnoff cm off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input pair
xnp dp gp tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion, trip near n UT ln 3
xnn dn gn tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* kickback neutralization
* each gate also sees the opposite drain through half-width dummies with source and drain
* tied, so a latch edge moves both gates together and the differential kick cancels
xnkp dn gp dn vss sky130_fd_pr__nfet_01v8 w=10 l=0.4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnkn dp gn dp vss sky130_fd_pr__nfet_01v8 w=10 l=0.4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* diode loads
xpdp1 dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small units keep the latch fast
xpdp2 dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdn1 dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdn2 dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled loads
* six units against the two diode units give the ratio 3 that sets +-42 mV at tt
xpxp1 dp dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpxp2 dp dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpxp3 dp dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpxp4 dp dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpxp5 dp dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpxp6 dp dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpxn1 dn dp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpxn2 dn dp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpxn3 dn dp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpxn4 dn dp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpxn5 dn dp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpxn6 dn dp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage
xpbp sw dp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a diode, about 1 uA
xpbn md dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbd md md vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbm sw md vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output inverters
* l=0.3 throughout the logic, because minimum-length devices leak 150 nA each at fast_hot
xpi1 swb sw vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xni1 swb sw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpi2 out swb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xni2 out swb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42

* settle
* holding dp high leaves the latch in the out-low state, so release gives no edge
xpsi settleb settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnsi settleb settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpsd dp settleb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnsw sw settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends kw_schmitt
