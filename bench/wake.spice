kobwake wake, carrier from enable from a tank at rest, and carrier steady in the tank before enable
.include $ROOT/circuit/kobwake.spice
.include $ROOT/bench/tank.spice
.include $ROOT/bench/fixture.spice

* one receiver, run once for each case in the control block
.param enable=0 phase=0 primed=0

vdd vdd 0 {vdd}
xiref iref vdd kw_host_iref
ven en_src 0 pulse(0 {vdd} {enable} 10n 10n 1 2)
ren en_src en 1k

venv env 0 dc 1
xtank inp inn kw_tank
xcarrier inp inn env kw_carrier phase={phase}

* the tank is primed in the cases with the carrier steady before en
xprime inp inn kw_tank_prime ipk={primed * 13.55n}

xdut inp inn en iref wake lim damp1 damp2 vdd 0 kobwake
cwake wake 0 20f
cdamp1 damp1 0 20f
cdamp2 damp2 0 20f

* KLU factors this matrix in about 40 % less time than the default sparse
* solver, with the same tolerances
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* reset forgets the save list, so it is given again before each run
set saved = ( v(en) v(wake) v(damp1) v(damp2) v(inp) v(inn) v(xdut.settle) v(xdut.xdamp.gp) v(xdut.xdamp.gn) )

* tank at rest, carrier and en from 0, at 0 and 90 degrees
* one receiver a run, because two in one circuit cost three times one
save $saved
tran 20n 150u 0 200n
wrdata wake_rest_0.dat $saved
destroy all
alterparam phase=1.5708
reset
save $saved
tran 20n 150u 0 200n
wrdata wake_rest_90.dat $saved
destroy all

* carrier steady from 0, en rising one carrier period later plus k us,
* at 45 k degrees of the carrier
alterparam phase=0
alterparam primed=1
let k = 0
while k < 8
  let enable = 8e-6 + k * 1e-6
  let stop = enable + 150e-6
  let degrees = k * 45
  alterparam enable = $&enable
  reset
  save $saved
  tran 20n $&stop 0 200n
  set file = wake_on_{$&degrees}.dat
  wrdata $file $saved
  destroy all
  let k = k + 1
end
.endc
.end
