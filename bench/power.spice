kobwake power, 300 us active with carrier, then powered down to 1.3 ms
.include $ROOT/circuit/kobwake.spice
.include $ROOT/bench/tank.spice
.include $ROOT/bench/fixture.spice

vdd vdd 0 {vdd}
xiref iref vdd kw_host_iref

* enabled from 0, down at 300 us
ven en_src 0 pwl(0 0 10n {vdd} 300u {vdd} 300.01u 0)
ren en_src en 1k

venv env 0 pwl(0 0 20u 0 21u 1)
xtank inp inn kw_tank
xcarrier inp inn env kw_carrier

xdut inp inn en iref wake lim damp1 damp2 vdd 0 kobwake
cwake wake 0 20f
cdamp1 damp1 0 20f
cdamp2 damp2 0 20f

.tran 20n 1.3m 0 100n
.control
set num_threads=1
save i(vdd)
run
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata power.dat i(vdd)
.endc
.end
