kobwake ac, two-stage gain with the tank as source impedance
.include $ROOT/circuit/kobwake.spice
.include $ROOT/bench/tank.spice
.include $ROOT/bench/fixture.spice

vdd vdd 0 {vdd}
xiref iref vdd kw_host_iref
ven en 0 {vdd}

* series source between the tank and inp
xtank tank inn kw_tank
vsig inp tank dc 0 ac 1

xdut inp inn en iref wake lim damp1 damp2 vdd 0 kobwake
cwake wake 0 20f
cdamp1 damp1 0 20f
cdamp2 damp2 0 20f

.ac dec 40 1k 10meg
.control
set num_threads=1
* the operating point is the state 100 us after the supply comes up, because
* the step latches hold either state at dc and only settle clears them
optran 0 0 0 200n 100u 0
save v(xdut.a2p) v(xdut.a2n)
run
let gain = mag(v(xdut.a2p) - v(xdut.a2n))
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata ac.dat gain
.endc
.end
