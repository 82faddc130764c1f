.subckt kw_detector in out ib settle vdd vss

* bias mirror
* 0.1 uA units, made large because the packet-to-recharge ratio sets the assert delay
xpb1 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=8.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
xpb2 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=8.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
xpb3 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=8.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
xpb4 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=8.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
xpb5 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=8.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
xprc hold ib vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=8.5 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ recharge I
xpnb nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=8.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
xnbd nb nb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8.5 ad=0.73 as=0.73 pd=5.58 ps=5.58

* packet discharge
* five units over the 1.3 us pulse take 7.5 to 10 us of recharge per edge over corners
xnsw hold pulse dis vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.5 keeps off leakage low at fast_hot
xnd1 dis nb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
xnd2 dis nb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
xnd3 dis nb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
xnd4 dis nb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
xnd5 dis nb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8.5 ad=0.73 as=0.73 pd=5.58 ps=5.58

* hold capacitor, 2 pF for a hold near 19 us at tt
* two 22.23 um units, since the generator draws at most 30 um, give the
* capacitance of one 31.5 um plate at tt and within 0.3 percent at the cap corners
xch1 hold vss sky130_fd_pr__cap_mim_m3_1 w=22.23 l=22.23
xch2 hold vss sky130_fd_pr__cap_mim_m3_1 w=22.23 l=22.23
xpsh hold settleb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input buffer
xpia inb in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnia inb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpib ina inb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnib ina inb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42

* one-shot per edge
* each edge has its own timer, charged from its side of the input buffer and
* emptied within 0.1 us by the other side, so a phase of lim down to the
* pulse width still fires a full packet and no latch is left for a solver
* step to flip. The rc node always charges from ground, so the width follows
* one threshold.
xrtr ina timr vss sky130_fd_pr__res_high_po w=0.35 l=2380
xctr timr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xnclr timr inb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrtf inb timf vss sky130_fd_pr__res_high_po w=0.35 l=2380
xctf timf vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xnclf timf ina vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* timer sense
* the sense threshold near 0.4 vdd falls at slow_cold and rises at fast_hot, which offsets
* most of the rc spread over corners
xptr readyr timr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntr readyr timr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xptf readyf timf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntf readyf timf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* packet gate
* pulse = ina.readyr + inb.readyf
xpgr1 pulserb ina vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpgr2 pulserb readyr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xngr1 pulserb ina gr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xngr2 gr readyr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpgf1 pulsefb inb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpgf2 pulsefb readyf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xngf1 pulsefb inb gf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xngf2 gf readyf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpgo1 pulse pulserb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpgo2 pulse pulsefb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xngo1 pulse pulserb go vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xngo2 go pulsefb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold thresholds
* release is pmos-dominated and assert nmos-dominated, so both distances shrink at slow_cold
* where the recharge is slowest
xprl rn hold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ release near 0.87 V
xnrl rn hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpas an hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ assert near 0.47 V
xnas an hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprr rel rn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnrr rel rn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wake state
* a cross-coupled latch of small nodes was flipped by single solver steps, so
* the state sits on 0.45 pF kept by a weak inverter and only the set and
* reset devices can move it; the reset devices outdrive the set
xpan anb an vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnan anb an vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpws wake anb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnwr wake rel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnws wake settle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcw wake vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xpwi wakeb wake vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnwi wakeb wake vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpwk wake wakeb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnwk wake wakeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer
xpo1 outb wake vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xno1 outb wake vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpo2 out outb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drives the bridge and 20 fF
xno2 out outb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26

* settle
xpsi settleb settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnsi settleb settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads
cw_ib ib vss 5f
cw_nb nb vss 3f
cw_dis dis vss 2f
cw_hold hold vss 5f
cw_inb inb vss 2f
cw_ina ina vss 3f
cw_timr timr vss 3f
cw_timf timf vss 3f
cw_readyr readyr vss 2f
cw_readyf readyf vss 2f
cw_pulserb pulserb vss 2f
cw_pulsefb pulsefb vss 2f
cw_pulse pulse vss 3f
cw_rn rn vss 2f
cw_an an vss 2f
cw_rel rel vss 2f
cw_anb anb vss 1f
cw_wakeb wakeb vss 2f
cw_outb outb vss 2f
cw_settleb settleb vss 5f

.ends kw_detector
