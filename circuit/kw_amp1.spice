.subckt kw_amp1 inp inn outp outn ib settle vdd vss

* bias diode, 0.5 uA sunk by kw_bias, two 8/4 fingers
xpd ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* tail, 40 fingers for 10 uA at low density, so 0.13 V of headroom holds it
xptail src ib vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=4 nf=40 ad=46.4 as=48.72 pd=331.6 ps=348.18

* input pair, 100 um2 each for flicker, weak inversion at 5 uA
xpa outn gp src vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=14.5 as=14.5 pd=102.9 ps=102.9
xpb outp gn src vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=14.5 as=14.5 pd=102.9 ps=102.9

* loads, 180 kohm for 0.9 V drop, since the kit's pfet reaches only 17 /V of gm/id
xrla outn vss vss sky130_fd_pr__res_high_po_0p35 l=179
xrlb outp vss vss sky130_fd_pr__res_high_po_0p35 l=179

* input level from a replica half pair at 0.5 uA
* its source is held a resistor drop below vdd in place of the tail, so the
* tail keeps that drop (0.13 V at 27 C, ptat) at every supply and the gates
* follow vdd
xrrt vdd srep vss sky130_fd_pr__res_high_po_0p35 l=260
xprp vcm vcm srep vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpro nsink ib vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* nsink is left undriven in power-down. Pulling it to vss saves nothing,
* because xprp then charges vcm instead, about 1 nA at tt in the first 100 us
xnrd nsink nsink vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrs vcm nsink vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* coupling, 20 pF as eleven 30 um units a side, top plate on the gate
xcca1 gp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcca2 gp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcca3 gp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcca4 gp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcca5 gp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcca6 gp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcca7 gp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcca8 gp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcca9 gp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcca10 gp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcca11 gp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccb1 gn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccb2 gn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccb3 gn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccb4 gn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccb5 gn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccb6 gn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccb7 gn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccb8 gn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccb9 gn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccb10 gn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccb11 gn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* gate bias, 10 Mohm at the low res corner keeps the high-pass under 1 kHz
xrba gp vcm vss sky130_fd_pr__res_high_po_0p35 l=12600
xrbb gn vcm vss sky130_fd_pr__res_high_po_0p35 l=12600

* settle switches preset the gates, so the long time constant costs no start-up
xnsa gp settle vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsb gn settle vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* antenna dc level at the gate level, so the coupling holds no dc and the
* replica need not charge 20 pF when its level moves at enable
* 4 Mohm across the tank costs 1 percent of its Q
xrda inp vcm vss sky130_fd_pr__res_high_po_0p35 l=2000
xrdb inn vcm vss sky130_fd_pr__res_high_po_0p35 l=2000

* antenna clamps, about 30 kohm a side settles the pins in settle and
* still lets the tank ring up
xnia inp settle vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnib inn settle vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends kw_amp1
