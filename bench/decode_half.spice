kobwake decode_half, 16-chip burst at 0.5 mVpp
.include $ROOT/circuit/kobwake.spice
.include $ROOT/bench/tank.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/kw_decoder.spice
.param amplitude=6.775n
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
