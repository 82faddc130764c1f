* 16-chip burst from 100 us at the deck's amplitude, decoded on the bench clock

vdd vdd 0 {vdd}
xiref iref vdd kw_host_iref

* enable at 0 through 1 kohm
ven en_src 0 pwl(0 0 10n {vdd})
ren en_src en 1k

* chips 01 01 10 01 10 10 01 10 from 100 us, carrier on for a 1 chip
venv env 0 pwl(0 0 225u 0 226u 1 350u 1 351u 0 475u 0 476u 1 725u 1 726u 0
+ 975u 0 976u 1 1225u 1 1226u 0 1350u 0 1351u 1 1475u 1 1476u 0
+ 1725u 0 1726u 1 1975u 1 1976u 0)
xtank inp inn kw_tank
xcarrier inp inn env kw_carrier ipk={amplitude}

xdut inp inn en iref wake lim damp1 damp2 vdd 0 kobwake
cwake wake 0 20f
cdamp1 damp1 0 20f
cdamp2 damp2 0 20f

* decoder on the 1 MHz bench clock, held in reset while en is low
vclk clk_src 0 pulse(0 {vdd} 500n 5n 5n 495n 1u)
rclk clk_src clk 1k
cclk clk 0 10f
xdecoder clk en wake data valid kw_decoder_bridge
