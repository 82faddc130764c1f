kobwake decode_preamble, 16-chip burst at 1 mVpp after a preamble that is on when en rises
.include $ROOT/circuit/kobwake.spice
.include $ROOT/bench/tank.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/kw_decoder.spice

vdd vdd 0 {vdd}
xiref iref vdd kw_host_iref

* en rises at 13 us, at 225 degrees of the carrier, the phase whose release
* came closest to the damping threshold at slow_cold in the wake testbench
ven en_src 0 pwl(0 0 13u 0 13.01u {vdd})
ren en_src en 1k

* preamble to 150 us after en, then chips 01 01 10 01 10 10 01 10 from
* 300 us after en, carrier on for a 1 chip
venv env 0 pwl(0 1 163u 1 164u 0 438u 0 439u 1 563u 1 564u 0 688u 0 689u 1 938u 1 939u 0
+ 1188u 0 1189u 1 1438u 1 1439u 0 1563u 0 1564u 1 1688u 1 1689u 0
+ 1938u 0 1939u 1 2188u 1 2189u 0)
xtank inp inn kw_tank
xcarrier inp inn env kw_carrier

xprime inp inn kw_tank_prime

xdut inp inn en iref wake lim damp1 damp2 vdd 0 kobwake
cwake wake 0 20f
cdamp1 damp1 0 20f
cdamp2 damp2 0 20f

* decoder on the host's 1 MHz clock, which runs inside the cosimulation
* (bench/kw_decoder_host.sv), held in reset while en is low
xdecoder en wake data valid kw_decoder_bridge

* KLU factors this matrix in about 40 % less time than the default sparse
* solver, with the same tolerances
.option klu

* the bridge would cut trtol to 1 for the whole circuit. 3 takes 19 % less
* CPU than 2 in the 16-chip decode at tt, with the same bits and every wake
* edge within 0.2 us but two rising ones, which move by a packet (3 us)
.option xtrtol=3

.tran 50n 2.563m 0 200n
.control
set num_threads=1
save v(wake) v(data) v(valid) v(env) v(damp1) v(damp2) v(en)
run
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata decode.dat v(wake) v(data) v(valid) v(env) v(damp1) v(damp2) v(en)
.endc
.end
