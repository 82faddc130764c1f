.subckt kobwake inp inn en iref wake lim damp1 damp2 vdd vss

xbias iref en ib_amp1 ib_amp2 ib_schmitt ib_det ib_damp settle off vdd vss kw_bias
xamp1 inp inn a1p a1n ib_amp1 settle vdd vss kw_amp1
xamp2 a1p a1n a2p a2n ib_amp2 settle off vdd vss kw_amp2
xschmitt a2p a2n lim ib_schmitt settle off vdd vss kw_schmitt
xdetector lim wake ib_det settle vdd vss kw_detector
xdamp inp inn a2p a2n ib_damp settle off damp1 damp2 vdd vss kw_damp

* wire loads, settle and the bias lines run the length of the chain
cwsettle settle vss 40f
cwib1 ib_amp1 vss 15f
cwib2 ib_amp2 vss 20f
cwibs ib_schmitt vss 25f
cwibd ib_det vss 30f
cwibm ib_damp vss 30f
cwa1p a1p vss 15f
cwa1n a1n vss 15f
cwa2p a2p vss 10f
cwa2n a2n vss 10f
cwlim lim vss 10f

.ends kobwake
