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

* decoder on the 1 MHz bench clock, held in reset while en is low. The clock
* rises at 0.25 us and every 1 us after, with 5 ns edges (10 to 90 %). A
* smooth source sets no breakpoints, so the solver takes half the steps that
* a pulse with the same edges costs, and the run about a fifth less time.
bclk clk_src 0 v = {vdd}*0.5*(1+tanh(70*sin(2*pi*1e6*(time-250n))))
rclk clk_src clk 1k
cclk clk 0 10f
xdecoder clk en wake data valid kw_decoder_bridge
