kobwake decode, 16-chip burst at 1 mVpp
.include $ROOT/circuit/kobwake.spice
.include $ROOT/bench/tank.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/kw_decoder.spice
.param amplitude=13.55n
.include $ROOT/bench/burst.spice

* chips 01 01 10 01 10 10 01 10 from 100 us, carrier on for a 1 chip
venv env 0 pwl(0 0 225u 0 226u 1 350u 1 351u 0 475u 0 476u 1 725u 1 726u 0
+ 975u 0 976u 1 1225u 1 1226u 0 1350u 0 1351u 1 1475u 1 1476u 0
+ 1725u 0 1726u 1 1975u 1 1976u 0)

.tran 50n 2.35m 0 200n
.control
set num_threads=1
save v(wake) v(data) v(valid) v(env) v(damp1) v(damp2)
run
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata decode.dat v(wake) v(data) v(valid) v(env) v(damp1) v(damp2)
.endc
.end
