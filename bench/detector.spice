kobwake detector, assert delay, hold and packets for 100 us bursts of limited carrier
.include $ROOT/circuit/kw_bias.spice
.include $ROOT/bench/fixture.spice

vdd vdd 0 {vdd}
xiref iref vdd kw_host_iref
ven en_src 0 pwl(0 0 10n {vdd})
ren en_src en 1k
xbias iref en ib_amp1 ib_amp2 ib_schmitt ib_det ib_damp settle off vdd 0 kw_bias

* lim from the schmitt trigger's output inverter, carrier from 60 us, last edge at 159.9 us;
* high is the high phase less one 5 ns edge, so 3.995u gives 50 % duty
.param high=3.995u
vcarrier carrier 0 pulse(0 {vdd} 60u 5n 5n {high} 8u)
vgate gate 0 pwl(0 0 59.9u 0 59.91u 1 159.9u 1 159.91u 0)
bdrive drive 0 v = v(carrier) * v(gate)
rdrive drive in 1k
cin in 0 10f

xdut in wake ib_det settle vdd 0 kw_detector
cwake wake 0 20f

.control
set num_threads=1
save v(in) v(wake) v(vdd) v(xdut.hold) v(xdut.pulse)
tran 20n 260u 0 50n
let half = v(vdd)[0] / 2
meas tran rise_at when v(wake)=$&half rise=1
meas tran fall_at when v(wake)=$&half fall=1
let assert_us = (rise_at - 60e-6) * 1e6
let hold_us = (fall_at - 159.91e-6) * 1e6
print assert_us hold_us

* hold node and discharge pulse for the model
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata detector.dat v(xdut.hold) v(xdut.pulse) v(wake)

* discharge pulses at 50 % duty and off-centre, counted by bench/measure.py
* the off-centre runs end at 170 us, past the count, since only the 50 % run
* gives the hold
foreach duty 50 30 40 70
  if $duty ne 50
    let phase = $duty * 80n - 5n
    alterparam high = $&phase
    reset
    tran 20n 170u 0 50n
    let half = v(vdd)[0] / 2
    meas tran assert_at when v(wake)=$&half rise=1
    let assert_{$duty}_us = (assert_at - 60e-6) * 1e6
    print assert_{$duty}_us
  end
  wrdata detector_{$duty}.dat v(xdut.pulse)
end
.endc
.end
