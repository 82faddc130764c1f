kobwake decoder cosimulation, four bursts on one record
.include $ROOT/bench/kw_decoder.spice

.param vdd=1.8

* the host clock runs inside the cosimulation (bench/kw_decoder_host.sv)
vrst rst_n 0 pwl(0 0 10u 0 10.005u {vdd})

* plain 01 01 10 01 10 10 01 10 from 100 us
* bit 2 swapped to 01 from 2600 us
* plain from 5100 us with every rising edge 30 us late
* short 01 01 from 7600 us
vwake wake_source 0 pwl(0 0
+ 225u 0 226u {vdd} 350u {vdd} 351u 0 475u 0 476u {vdd} 725u {vdd} 726u 0
+ 975u 0 976u {vdd} 1225u {vdd} 1226u 0 1350u 0 1351u {vdd} 1475u {vdd} 1476u 0
+ 1725u 0 1726u {vdd} 1975u {vdd} 1976u 0
+ 2725u 0 2726u {vdd} 2850u {vdd} 2851u 0 2975u 0 2976u {vdd} 3100u {vdd} 3101u 0
+ 3225u 0 3226u {vdd} 3350u {vdd} 3351u 0 3475u 0 3476u {vdd} 3725u {vdd} 3726u 0
+ 3850u 0 3851u {vdd} 3975u {vdd} 3976u 0 4225u 0 4226u {vdd} 4475u {vdd} 4476u 0
+ 5255u 0 5256u {vdd} 5350u {vdd} 5351u 0 5505u 0 5506u {vdd} 5725u {vdd} 5726u 0
+ 6005u 0 6006u {vdd} 6225u {vdd} 6226u 0 6380u 0 6381u {vdd} 6475u {vdd} 6476u 0
+ 6755u 0 6756u {vdd} 6975u {vdd} 6976u 0
+ 7725u 0 7726u {vdd} 7850u {vdd} 7851u 0 7975u 0 7976u {vdd} 8100u {vdd} 8101u 0)
rwake wake_source wake 1k
cwake wake 0 20f

xdecoder rst_n wake data valid kw_decoder_bridge

.control
set num_threads=1
save v(wake) v(data) v(valid)
tran 100n 8.6m 0 200n
set wr_singlescale
set wr_vecnames
set numdgt=7
wrdata decoder_cosim.dat v(wake) v(data) v(valid)
.endc
.end
