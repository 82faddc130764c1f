* the deck's burst (env) at its amplitude, decoded on the bench clock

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

* decoder on the 1 MHz bench clock, held in reset while en is low
vclk clk_src 0 pulse(0 {vdd} 500n 5n 5n 495n 1u)
rclk clk_src clk 1k
cclk clk 0 10f
xdecoder clk en wake data valid kw_decoder_bridge
