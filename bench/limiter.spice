kobwake limiter, stage 2's load-drop loop: its hold on the pair's headroom, loop gain and phase margin
.include $ROOT/circuit/kw_bias.spice
.include $ROOT/circuit/kw_amp1.spice
.include $ROOT/circuit/kw_schmitt.spice
.include $ROOT/circuit/kw_damp.spice
.include $ROOT/bench/tank.spice
.include $ROOT/bench/fixture.spice

vdd vdd 0 {vdd}
xiref iref vdd kw_host_iref
ven en 0 {vdd}
xbias iref en ib_amp1 ib_amp2 ib_schmitt ib_det ib_damp settle off vdd 0 kw_bias

xtank tank inn kw_tank
vsig inp tank dc 0

xdriver inp inn inp2 inn2 ib_amp1 settle vdd 0 kw_amp1
cwip inp2 0 15f
cwin inn2 0 15f
xdut inp2 inn2 outp outn ib_amp2 settle off vdd 0 kw_amp2
xload outp outn lim ib_schmitt settle off vdd 0 kw_schmitt
xsense inp inn outp outn ib_damp settle off damp1 damp2 vdd 0 kw_damp
cwp outp 0 10f
cwn outn 0 10f
cd1 damp1 0 20f
cd2 damp2 0 20f

* common-mode pull on both outputs, dc and ac: ipull draws from outp and
* fpull copies it from outn; a negative pull lifts the outputs
vpm pm 0 0
ipull outp pm dc 0 ac 1
fpull outn 0 vpm 1

.control
set num_threads=1
* the pull from -3 to 4 uA walks the headroom down into the loop's hold at
* every corner; the loop holds where the slope falls to a quarter of the
* loads' own
dc ipull -3u 4u 100n
let head = 0.5 * (v(outp) + v(outn)) - v(xdut.src)
let slope = deriv(head)
let n = length(head)
* pull 0 is point 30
let headroom_v = head[30]
let k = 3
let kon = 0
while k < n
  if kon = 0
    if slope[k] > 0.25 * slope[1]
      let kon = k
    end
  end
  let k = k + 1
end
if kon = 0
  echo "limiter: the loop never took hold in the pull sweep"
  quit 1
end
* closed: 0.2 uA into the hold; open: 1.5 uA before it, where the sense pair
* sinks all of the reference
let pull_on = -3e-6 + kon * 100e-9 + 0.2e-6
let pull_off = pull_on - 1.7e-6
let held_v = head[kon + 2]
let hold_slope = slope[kon + 2] / slope[1]
print headroom_v held_v hold_slope
set pon = "$&pull_on"
set poff = "$&pull_off"

* each operating point below is the state 100 us after the supply comes up,
* because the step latches hold either state at dc and only settle clears
* them; the sweep above starts from the solver's own point and walks on
optran 0 0 0 200n 100u 0
alter ipull dc = $pon
op
ac dec 20 1k 100meg
let zcl = 0.5 * (v(outp) + v(outn))
alter ipull dc = $poff
op
ac dec 20 1k 100meg
let zol = 0.5 * (v(outp) + v(outn))

* the loop divides the outputs' common-mode impedance by 1 + T
let t = zol / ac1.zcl - 1
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac loop_gain_db find tdb at=1k
meas ac fc when tdb=0
meas ac phase_at_fc find tph when tdb=0
let crossover_khz = fc / 1e3
let phase_margin_deg = 180 + phase_at_fc
print loop_gain_db crossover_khz phase_margin_deg
.endc
.end
