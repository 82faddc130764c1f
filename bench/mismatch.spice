kobwake mismatch, quiet to 0.5 ms then a 4-chip burst at 1 mVpp
.include $ROOT/circuit/kobwake.spice
.include $ROOT/bench/tank.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/kw_decoder.spice

vdd vdd 0 {vdd}
xiref iref vdd kw_host_iref

ven en_src 0 pwl(0 0 10n {vdd})
ren en_src en 1k

* chips 01 01 from 500 us, which must deliver a single 1
venv env 0 pwl(0 0 625u 0 626u 1 750u 1 751u 0 875u 0 876u 1 1000u 1 1001u 0)
xtank inp inn kw_tank
xcarrier inp inn env kw_carrier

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

.tran 50n 1.1m 0 200n
.control
set num_threads=1
save v(wake) v(data) v(valid) v(xdut.a2p) v(xdut.a2n)
run
let schm = v(xdut.a2p) - v(xdut.a2n)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata mismatch.dat v(wake) v(data) v(valid) schm
.endc
.end
