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

* the clock starts 175 us before the first carrier chip, because the decoder
* has nothing to do in the quiet window and each clock edge costs solver
* steps. It rises at 450.25 us and every 1 us after, with 5 ns edges (10 to
* 90 %); the smooth source sets no breakpoints (see bench/burst.spice), and
* its gate opens at 450 us while the clock is low.
bclk clk_src 0 v = {vdd}*0.25*(1+tanh(70*sin(2*pi*1e6*(time-250n))))*(1+tanh((time-450u)/10n))
rclk clk_src clk 1k
cclk clk 0 10f
xdecoder clk en wake data valid kw_decoder_bridge

.tran 50n 1.1m 0 100n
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
