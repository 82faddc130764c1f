* the deck's burst (env) at its amplitude, decoded on the host clock

vdd vdd 0 {vdd}
xiref iref vdd kw_host_iref

* enable at 0 through 1 kohm
ven en_src 0 pwl(0 0 10n {vdd})
ren en_src en 1k

xtank inp inn kw_tank
xcarrier inp inn env kw_carrier ipk={amplitude}

xdut inp inn en iref wake lim damp1 damp2 vdd 0 kobwake
cwake wake 0 20f
cdamp1 damp1 0 20f
cdamp2 damp2 0 20f

* decoder on the host's 1 MHz clock, which runs inside the cosimulation
* (bench/kw_decoder_host.sv), held in reset while en is low
xdecoder en wake data valid kw_decoder_bridge

* KLU factors this matrix in about 40 % less time than the default sparse
* solver, with the same tolerances
.option klu

* the bridge would cut trtol to 1 for the whole circuit. 3 takes 19 % less
* CPU than 2 in the 16-chip decode at tt, with the same bits and every wake
* edge within 0.2 us but two rising ones, which move by a packet (3 us)
.option xtrtol=3
