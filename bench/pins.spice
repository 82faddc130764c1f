kobwake pins, antenna pin swing with a 1 Vpp carrier across the tank, off and then enabled
.include $ROOT/circuit/kobwake.spice
.include $ROOT/bench/tank.spice
.include $ROOT/bench/fixture.spice

.param amplitude=13.55u

vdd vdd 0 {vdd}
xiref iref vdd kw_host_iref

* carrier from 0, en raised at 200 us, when the tank has reached its full swing undamped
ven en_src 0 pwl(0 0 200u 0 200.01u {vdd})
ren en_src en 1k
venv env 0 dc 1
xtank inp inn kw_tank
xcarrier inp inn env kw_carrier ipk={amplitude}

xdut inp inn en iref wake lim damp1 damp2 vdd 0 kobwake
cwake wake 0 20f
cdamp1 damp1 0 20f
cdamp2 damp2 0 20f

* KLU factors this matrix in about 40 % less time than the default sparse
* solver, with the same tolerances
.option klu

.tran 50n 400u 0 100n
.control
set num_threads=1
save v(inp) v(inn) v(vdd) v(damp2)
run
let tank = v(inp) - v(inn)
meas tran inp_top max v(inp)
meas tran inn_top max v(inn)
meas tran inp_bottom min v(inp)
meas tran inn_bottom min v(inn)
meas tran off_swing_v pp tank from=150u to=200u
meas tran on_swing_v pp tank from=350u to=400u
let vdd_margin_v = v(vdd)[0] - ((inp_top gt inn_top) * inp_top + (inp_top le inn_top) * inn_top)
let vss_margin_v = (inp_bottom lt inn_bottom) * inp_bottom + (inp_bottom ge inn_bottom) * inn_bottom
let off_tank_mvpp = off_swing_v * 1e3
let on_tank_mvpp = on_swing_v * 1e3
print vdd_margin_v vss_margin_v off_tank_mvpp on_tank_mvpp
.endc
.end
