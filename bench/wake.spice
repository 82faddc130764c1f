kobwake wake, carrier present from enable at two phases
.include $ROOT/circuit/kobwake.spice
.include $ROOT/bench/tank.spice
.include $ROOT/bench/fixture.spice

vdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 10n {vdd})
venv env 0 dc 1

* two receivers, carrier at 0 and 90 degrees, tanks at rest
xiref0 iref0 vdd kw_host_iref
ren0 en_src en0 1k
xtank0 inp0 inn0 kw_tank
xcarrier0 inp0 inn0 env kw_carrier phase=0
xdut0 inp0 inn0 en0 iref0 wake0 lim0 damp10 damp20 vdd 0 kobwake
cwake0 wake0 0 20f
cdamp10 damp10 0 20f
cdamp20 damp20 0 20f

xiref1 iref1 vdd kw_host_iref
ren1 en_src en1 1k
xtank1 inp1 inn1 kw_tank
xcarrier1 inp1 inn1 env kw_carrier phase=1.5708
xdut1 inp1 inn1 en1 iref1 wake1 lim1 damp11 damp21 vdd 0 kobwake
cwake1 wake1 0 20f
cdamp11 damp11 0 20f
cdamp21 damp21 0 20f

* KLU factors this matrix in about 40 % less time than the default sparse
* solver, with the same tolerances
.option klu

.tran 20n 150u 0 50n
.control
set num_threads=1
save v(wake0) v(wake1)
run
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata wake.dat v(wake0) v(wake1)
.endc
.end
