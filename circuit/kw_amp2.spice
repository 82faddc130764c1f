.subckt kw_amp2 inp inn outp outn ib settle off vdd vss

* bias diode, 0.5 uA sunk by kw_bias, and its copies
xpd ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xptm ntd ib vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xpro1 vcm ib vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xpro2 vcm ib vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xpro3 vcm ib vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xpro4 vcm ib vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* tail, 22 fingers of the diode's 4/4 give 10 uA, because the tail's drain
* sits 0.4 V below the diode's
xntd ntd ntd vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntail src ntd vss vss sky130_fd_pr__nfet_01v8 w=88 l=4 nf=22 ad=12.76 as=13.34 pd=97.08 ps=101.5

* tail gate line pulled to vss in power-down, which settle cannot do because
* the tail must run during settle
xnoff ntd off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input pair, nmos for 35 percent more gm/id than the pfet
* l=1 for output resistance, and w=40 keeps the gate small against the couplings
xna outn gp src vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xnb outp gn src vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* loads, the stage-1 unit, 0.9 V at 27 C
xrla vdd outn vss sky130_fd_pr__res_high_po_0p35 l=179
xrlb vdd outp vss sky130_fd_pr__res_high_po_0p35 l=179

* input level from a replica at 2 uA and the pair's density
* its source sits a resistor drop above vss, so the tail keeps that drop
* (0.13 V at 27 C, ptat) and the pair keeps the rest at 125 C and 1.62 V
* stage 1's outputs rise by up to 1.2 V at enable and kick 15 pF of coupling
* into vcm, and the 65 kohm source resistor must let the replica sink that
* charge within settle
xnrp vcm vcm srep vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.9 pd=17.16 ps=21.45
xrrt srep vss vss sky130_fd_pr__res_high_po_0p35 l=65

* coupling, four 30 um units a side with the top plate on the gate
xcca1 gp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcca2 gp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcca3 gp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcca4 gp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccb1 gn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccb2 gn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccb3 gn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccb4 gn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* gate bias, 8 Mohm keeps stage 1's load light, high-pass near 3 kHz
xrba gp vcm vss sky130_fd_pr__res_high_po_0p35 l=8000
xrbb gn vcm vss sky130_fd_pr__res_high_po_0p35 l=8000

* settle switches preset the gates
* transmission gates, because stage 1's output rises by 0.9 V at enable and
* kicks the gates well above vcm
xpsi settleb settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnsi settleb settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* low-vt devices: vcm sits at 0.74 to 0.79 V, and at -40 C, ss and 1.62 V the
* standard pair, with body effect on both, hardly conducts there, so the
* gates drifted apart while stage 1 started and a damping step latched
* the lvt pfet's shortest length is 0.35
xnsa gp settle vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsb gn settle vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsa gp settleb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xpsb gn settleb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* load-drop limiter: at 125 C and 1.62 V the nominal drop left the pair
* 0.19 V, and a tail a few percent high over mismatch put the pair in
* triode (up to 14 dB of gain lost); the loop cuts the tail back once the
* pair's headroom falls to about 0.29 V at 125 C, and at the other corners
* the headroom is 0.5 V or more and the loop stays off
* headroom sense: gates on the outputs, sources on the pair's source, so the
* sum of their currents follows the outputs' common mode less the source,
* and a differential swing cancels in the sum; 5/0.5 sinks 12 nA each at
* 0.29 V and 125 C, and loads the outputs with a few fF
xnla ld outn src vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnlb ld outp src vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* reference, about 1/26 of the bias diode (19 nA at 27 C, 25 nA at 125 C);
* l=16 because a narrow short pfet gave five times its width ratio; the
* sense pair sinks all of it while the headroom is above the hold, and only
* the rest reaches xnld
xplr ld ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the rest, mirrored eight times (fingers of xnld's width) off the tail
* diode: at most 200 nA of its 730 nA at 125 C, so the tail can never be
* cut off; a tail cut off lifts src, and the sense pair in triode would drag
* ld up with it and hold that state
* l=16 keeps ld above 0.45 V, so the sense pair stays saturated
xnld ld ld vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnst ntd ld vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=16 nf=8 ad=0.4872 as=0.6090 pd=5.68 ps=7.10
* the loop's dominant pole on ld, against poles near 1 MHz at the outputs
* and the tail gate: 0.8 pF beside xnst's gate gives 76 to 85 degrees of
* phase margin and a 64 to 78 kHz crossover at the four corners, and ld
* charges in about 20 us at enable
xcl1 ld vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends kw_amp2
