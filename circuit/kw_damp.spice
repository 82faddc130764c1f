.subckt kw_damp inp inn sensep sensen ib settle off damp1 damp2 vdd vss

* bias diode, 0.5 uA sunk by kw_bias, and its copies
xpd ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xpoff cmh ib vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xptimer timer ib vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=8 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 50 nA at tt

* threshold
* the negative gate sits I R above the positive one, and I R across high_po is
* ptat like the schmitt trigger's hysteresis, so the threshold tracks it
* 400 kohm sets 4.5 times the hysteresis at tt and 5.2 at hot_low, where
* the chain saturates at 330 mV and a higher threshold would never be reached
xroff cmb cma vss sky130_fd_pr__res_high_po_0p35 l=400
* gn's preset level, a second threshold above cmb
* a carrier present at enable reaches the gates as every coupling releases
* it, with a step that the gates' own high-pass removes in about 17 us, and
* gn falls back from here to cmb through its bias resistor at the same rate
xrpre cmh cmb vss sky130_fd_pr__res_high_po_0p35 l=400
* the narrow long diode puts cma near 0.8 V, so the tail keeps its headroom
xncm cma cma vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=6 nf=1 ad=0.26 as=0.26 pd=2.38 ps=2.38

* gate level pulled to vss in power-down, which settle cannot do because the
* sense gates are preset to it in settle
* left to the diode, cma held the gates and their 3.6 pF of couplings near
* 0.5 V for hundreds of us, and the tail and stage 2's loads drew 9.3 nA at tt
xnoff cma off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input coupling, one 30 um unit a side with the top plate on the gate
* 9.6 Mohm, because the bias resistor loads stage 2 through the coupling and
* 3.2 Mohm cost stage 2 its 22 dB at hot_low
xccp gp sensep sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccn gn sensen sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrbp gp cma vss sky130_fd_pr__res_high_po_0p35 l=9600
xrbn gn cmb vss sky130_fd_pr__res_high_po_0p35 l=9600

* gate preset, low-vt transmission gates as in kw_amp2
* a standard-vt nfet alone hardly conducts at gn's level near 1 V at ss,
* -40 C and 1.62 V, and gates released short of their levels lower the
* threshold just when a carrier present at enable comes through every
* coupling at once
* the lvt pfet's shortest length is 0.35
xssp gp settle cma vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xssn gn settle cmh vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsp gp settleb cma vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xpsn gn settleb cmh vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* comparator, nmos pair with a pmos mirror
* gn carries the tail at rest, and dp falls only when sensep - sensen
* exceeds the threshold
xntail src cma vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=6 nf=1 ad=0.26 as=0.26 pd=2.38 ps=2.38
xnp dp gp src vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnn dn gn src vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmd dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpmo dp dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage on a quarter of the tail, since dp falls only to the pair's source
xpgain sense dp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnload sense cma vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphn hitn sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnhn hitn sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* held at rest in settle, since the bias lines fall at power-down and would
* leave sense floating near mid-rail, into the next inverter
xpsi settleb settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnsi settleb settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdr dp settleb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsr sense settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* step 1 state, set by the first hit and cleared by settle
* a regenerative latch of small nodes was found flipped by single solver
* steps, so the state sits on 0.45 pF kept by a weak inverter, and no device
* but the set switch can move it a volt in one step of 200 ns
xps1 s1 hitn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr1 s1 settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs1 s1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xpk1 s1 d1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnk1 s1 d1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi1 d1b s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xni1 d1b s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dwell timer, 50 nA into 2.5 pF crosses the inverter near 35 us after step 1
* step 2 waits for it, so the tank's decay after step 1 cannot set it
xct1 timer vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xct2 timer vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xntr timer d1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* long first inverter limits crowbar current on the slow ramp
xpar armedb timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnar armedb timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* step 2 state, set by a hit while armed
xpa2 ts2 armedb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xps2 s2 hitn ts2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr2 s2 settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs2 s2 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xpk2 s2 d2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnk2 s2 d2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi2 d2b s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xni2 d2b s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* outputs
xpo2 damp1 d1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xno2 damp1 d1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpo4 damp2 d2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xno4 damp2 d2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* step 1 shunt, 30.7 kohm across the tank divides its q by 2.2
* the switch sits between the two halves, so it carries only the pins'
* common mode and a small part of their swing
xr1p inp s1p vss sky130_fd_pr__res_high_po_1p41 l=65
xr1n inn s1n vss sky130_fd_pr__res_high_po_1p41 l=65
xn1 s1p damp1 s1n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=3.48 pd=22.9 ps=28.48
xp1 s1p d1b s1n vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=3.48 pd=22.9 ps=28.48

* step 2 shunt, 13.2 kohm more, 9.2 kohm in all divides q by 5
xr2p inp s2p vss sky130_fd_pr__res_high_po_1p41 l=26
xr2n inn s2n vss sky130_fd_pr__res_high_po_1p41 l=26
xn2 s2p damp2 s2n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=3.48 pd=22.9 ps=28.48
xp2 s2p d2b s2n vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=3.48 pd=22.9 ps=28.48

* wire loads
cw_src src vss 3f
cw_cma cma vss 5f
cw_cmb cmb vss 5f
cw_cmh cmh vss 3f
cw_dp dp vss 2f
cw_dn dn vss 2f
cw_sense sense vss 2f
cw_hitn hitn vss 2f
cw_armedb armedb vss 2f
cw_d1b d1b vss 5f
cw_d2b d2b vss 5f
cw_settleb settleb vss 3f
cw_ts2 ts2 vss 1f
cw_s1p s1p vss 3f
cw_s1n s1n vss 3f
cw_s2p s2p vss 3f
cw_s2n s2n vss 3f

.ends kw_damp
