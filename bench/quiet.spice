kobwake quiet, 2 ms from enable with no carrier
.include $ROOT/circuit/kobwake.spice
.include $ROOT/bench/tank.spice
.include $ROOT/bench/fixture.spice

vdd vdd 0 {vdd}
xiref iref vdd kw_host_iref

ven en_src 0 pwl(0 0 10n {vdd})
ren en_src en 1k

xtank inp inn kw_tank

xdut inp inn en iref wake lim damp1 damp2 vdd 0 kobwake
cwake wake 0 20f
cdamp1 damp1 0 20f
cdamp2 damp2 0 20f

* KLU factors this matrix in about 40 % less time than the default sparse
* solver, with the same tolerances
.option klu

.tran 50n 2m 0 200n
.control
set num_threads=1
save v(wake) v(xdut.a2p) v(xdut.a2n) v(damp1) v(damp2)
run
let schm = v(xdut.a2p) - v(xdut.a2n)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata quiet.dat v(wake) schm v(damp1) v(damp2)
.endc
.end
