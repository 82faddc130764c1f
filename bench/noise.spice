kobwake noise, input-referred from 20 kHz to 1 MHz with the tank as source
.include $ROOT/circuit/kobwake.spice
.include $ROOT/bench/tank.spice
.include $ROOT/bench/fixture.spice

* klu gives wrong noise results, so the sparse solver is selected
.options sparse

vdd vdd 0 {vdd}
xiref iref vdd kw_host_iref
ven en 0 {vdd}

xtank tank inn kw_tank
vsig inp tank dc 0 ac 1

xdut inp inn en iref wake lim damp1 damp2 vdd 0 kobwake
cwake wake 0 20f
cdamp1 damp1 0 20f
cdamp2 damp2 0 20f

.noise v(xdut.a2p, xdut.a2n) vsig lin 491 20k 1meg
.control
set num_threads=1
* the operating point is the state 100 us after the supply comes up, because
* the step latches hold either state at dc and only settle clears them
optran 0 0 0 200n 100u 0
run
setplot noise1
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata noise.dat inoise_spectrum onoise_spectrum
setplot noise2
let vn_uvrms = inoise_total * 1e6
print vn_uvrms
.endc
.end
