kobwake power, 300 us active with carrier, then powered down to 1.3 ms, each block on a supply source of its own
.include $ROOT/bench/tank.spice
.include $ROOT/bench/fixture.spice

* the top level of circuit/kobwake.spice with one supply node a block
* tests/test_power_deck.py holds the two to the same devices and nets
.subckt kobwake_split inp inn en iref wake lim damp1 damp2 vdd_bias vdd_amp1 vdd_amp2 vdd_schmitt vdd_detector vdd_damp vss

xbias iref en ib_amp1 ib_amp2 ib_schmitt ib_det ib_damp settle off vdd_bias vss kw_bias
xamp1 inp inn a1p a1n ib_amp1 settle vdd_amp1 vss kw_amp1
xamp2 a1p a1n a2p a2n ib_amp2 settle off vdd_amp2 vss kw_amp2
xschmitt a2p a2n lim ib_schmitt settle off vdd_schmitt vss kw_schmitt
xdetector lim wake ib_det settle vdd_detector vss kw_detector
xdamp inp inn a2p a2n ib_damp settle off damp1 damp2 vdd_damp vss kw_damp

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

.ends kobwake_split

vdd vdd 0 {vdd}

* block supplies, each current positive into its block
vbias vdd vdd_bias 0
vamp1 vdd vdd_amp1 0
vamp2 vdd vdd_amp2 0
vschmitt vdd vdd_schmitt 0
vdetector vdd vdd_detector 0
vdamp vdd vdd_damp 0
vhost vdd vdd_host 0

xiref iref vdd_host kw_host_iref

* enabled from 0, down at 300 us
ven en_src 0 pwl(0 0 10n {vdd} 300u {vdd} 300.01u 0)
ren en_src en 1k

venv env 0 pwl(0 0 20u 0 21u 1)
xtank inp inn kw_tank
xcarrier inp inn env kw_carrier

xdut inp inn en iref wake lim damp1 damp2 vdd_bias vdd_amp1 vdd_amp2 vdd_schmitt vdd_detector vdd_damp 0 kobwake_split
cwake wake 0 20f
cdamp1 damp1 0 20f
cdamp2 damp2 0 20f

* KLU factors this matrix in about 40 % less time than the default sparse
* solver, with the same tolerances
.option klu

.tran 20n 1.3m 0 100n
.control
set num_threads=1
save i(vdd) i(vbias) i(vamp1) i(vamp2) i(vschmitt) i(vdetector) i(vdamp) i(vhost)
run
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata power.dat i(vdd) i(vbias) i(vamp1) i(vamp2) i(vschmitt) i(vdetector) i(vdamp) i(vhost)
.endc
.end
