kobwake decode_strong, 16-chip burst at 1 Vpp
.include $ROOT/circuit/kobwake.spice
.include $ROOT/bench/tank.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/kw_decoder.spice
.param amplitude=13.55u
.include $ROOT/bench/burst.spice

.tran 50n 2.35m 0 100n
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
