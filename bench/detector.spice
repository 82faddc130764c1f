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

* packets at 50 % duty and off-centre
* a full packet is a discharge pulse at least 0.9 of the mean width at 50 %
* duty (where every pulse counts), counted by its start over the seven periods
* from 97 us; every lim edge firing one gives 2 a period. Each tran starts a
* plot of its own, so what carries from one to the next is kept in variables.
set window_start = 97e-6
set window_end = 153e-6
set full_width = 0
set least = 2
foreach duty 50 30 40 70
  if $duty ne 50
    let phase = $duty * 80n - 5n
    alterparam high = $&phase
    reset
    tran 20n 260u 0 50n
    let half = v(vdd)[0] / 2
    meas tran assert_at when v(wake)=$&half rise=1
    let assert_{$duty}_us = (assert_at - 60e-6) * 1e6
    print assert_{$duty}_us
  end

  let pulse = v(xdut.pulse)
  let count = length(time)
  let index = 1
  let started = -1
  let starts = 0
  let total = 0
  let full = 0
  while index < count
    let before = index - 1
    let rising = pulse[before] lt half and pulse[index] ge half
    let falling = pulse[before] ge half and pulse[index] lt half
    if rising or falling
      let crossing = time[before] + (half - pulse[before]) * (time[index] - time[before]) / (pulse[index] - pulse[before])
    end
    if rising
      let started = crossing
    end
    if falling and started ge $window_start and started lt $window_end
      let width = crossing - started
      let starts = starts + 1
      let total = total + width
      if width ge $full_width
        let full = full + 1
      end
    end
    if time[index] gt $window_end + 10e-6
      break
    end
    let index = index + 1
  end

  if $duty eq 50
    let threshold = 0.9 * total / starts
    set full_width = $&threshold
  end
  let packets = full / 7
  let packets_{$duty} = packets
  print packets_{$duty}
  if packets lt $least
    set least = $&packets
  end
end
let packets_per_period = $least
print packets_per_period
.endc
.end
