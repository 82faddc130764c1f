* host-side sources shared by the testbenches

* host reference: a pmos mirror on vdd, so it stops when kw_bias clamps the pin
* and is counted in the supply current; its diode sits on a supply of its own
.subckt kw_host_iref out vdd
vhost host 0 {vdd}
ihost diode 0 {iref}
xphd diode diode host host sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpho out diode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends kw_host_iref

* keyed carrier current across the tank, 13.55 nA peak gives 1 mVpp at resonance
* env is the keying envelope, 0 to 1
.subckt kw_carrier p n env ipk=13.55n phase=0
bcarrier n p i = {ipk} * v(env) * sin(2 * pi * 125e3 * time + {phase})
.ends kw_carrier

* a carrier that is steady from 0: the drive crosses zero there, where the
* tank's inductor carries its peak current, Q x ipk (Q 9.997 for kw_tank).
* The operating point puts it there, and the source is gone 1 ns later.
.subckt kw_tank_prime p n ipk=13.55n
iprime p n pwl(0 {9.997 * ipk} 1n 0)
.ends kw_tank_prime
