.subckt kw_decoder_bridge rst_n wake data valid

* inputs at half supply; the host's 1 MHz clock runs inside the cosimulation
* (bench/kw_decoder_host.sv)
ainputs [wake rst_n] [wake_digital rst_n_digital] kw_decoder_input
.model kw_decoder_input adc_bridge(in_low={vdd/2} in_high={vdd/2})

* icarus runs the rtl, which takes its port list msb first. An output that
* Icarus makes on its own clock edge falls inside ngspice's last step. The
* bridge posts it at the edge plus its delay when that lies at or beyond the
* step's end; otherwise it cuts the step back to the edge, and a retry that
* ends short of the edge voids the run as a time reversal. So the delay
* (300 ns, a host clock-to-output time well inside the 1 us period) is longer
* than the largest step of any bench (200 ns).
adecoder [wake_digital rst_n_digital] [valid_digital data_digital] kw_decoder_rtl
.model kw_decoder_rtl d_cosim(simulation="ivlng" delay=300n
+ sim_args=["$ROOT/build/rtl/kw_decoder_host.vvp"])

* outputs back to rail levels
aoutputs [data_digital valid_digital] [data valid] kw_decoder_output
.model kw_decoder_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2})

.ends kw_decoder_bridge
