#!/usr/bin/env python3
import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import waveform

CARRIER_HZ = 125e3


class MeasureError(ValueError):
    pass


# crossings

# a sample exactly on the threshold sits on neither side, so a touch that
# turns back is no crossing and a pass through counts once, at its first
# sample on the threshold
def crossings(time, values, threshold):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    side = np.sign(values - threshold)
    index = np.nonzero(side)[0]
    if index.size < 2:
        return np.empty(0), np.empty(0, dtype=int)
    before, after = index[:-1], index[1:]
    changed = side[before] != side[after]
    before, after = before[changed], after[changed]
    direction = side[after].astype(int)

    touching = after - before > 1
    fraction = (threshold - values[before]) / (values[after] - values[before])
    times = time[before] + fraction * (time[after] - time[before])
    times[touching] = time[before[touching] + 1]
    return times, direction


def count_crossings(time, values, threshold, start=-math.inf, end=math.inf):
    times, _ = crossings(time, values, threshold)
    return int(np.count_nonzero((times >= start) & (times <= end)))


def first_rising(time, values, threshold, after=-math.inf):
    times, direction = crossings(time, values, threshold)
    rising = times[(direction > 0) & (times > after)]
    if rising.size == 0:
        return None
    return float(rising[0])


# decoder strobes

# data changes in the clock cycle that raises valid, so it is read half way
# through the pulse, or at the last sample if the record ends first
def delivered_bits(time, data, valid, threshold, start=-math.inf):
    times, direction = crossings(time, valid, threshold)
    bits = []
    for position in np.nonzero(direction > 0)[0]:
        rise = times[position]
        if rise < start:
            continue
        if position + 1 < times.size:
            moment = 0.5 * (rise + times[position + 1])
        else:
            moment = time[-1]
        bits.append(int(np.interp(moment, time, data) > threshold))
    return bits


def edit_distance(first, second):
    previous = list(range(len(second) + 1))
    for i, left in enumerate(first, start=1):
        current = [i]
        for j, right in enumerate(second, start=1):
            current.append(min(previous[j] + 1, current[j - 1] + 1, previous[j - 1] + (left != right)))
        previous = current
    return previous[-1]


# windows and sweeps

def window_mean(time, values, start, end):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if end <= start:
        raise MeasureError(f"empty window {start:g} to {end:g} s")
    if time[0] > start or time[-1] < end * (1 - waveform.STOP_TOLERANCE):
        raise MeasureError(
            f"record from {time[0]:g} to {time[-1]:g} s does not cover the window {start:g} to {end:g} s"
        )
    end = min(end, time[-1])
    # the running integral is interpolated at the edges, not the samples, because
    # trapezoidal ringing flips a supply current's sign from one time point to
    # the next, and only whole steps between time points average it out
    area = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))))
    return float((np.interp(end, time, area) - np.interp(start, time, area)) / (end - start))


def interpolate(x, y, point):
    x = np.asarray(x, dtype=float)
    if not x[0] <= point <= x[-1]:
        raise MeasureError(f"{point:g} lies outside {x[0]:g} to {x[-1]:g}")
    return float(np.interp(point, x, y))


def falling_point(x, y, level, start):
    for index in range(start + 1, len(y)):
        if y[index] <= level:
            return float(x[index - 1] + (level - y[index - 1]) * (x[index] - x[index - 1]) / (y[index] - y[index - 1]))
    return None


# benches

@dataclass
class Record:
    data: dict
    vdd: float
    expect: list
    folder: str = None
    start: float = -math.inf

    @property
    def threshold(self):
        return self.vdd / 2

    def first_assert_us(self, column):
        moment = first_rising(self.data["time"], self.data[column], self.threshold)
        if moment is None:
            raise MeasureError(f"{column} never asserts")
        return moment * 1e6

    def bits(self):
        if self.expect is None:
            raise MeasureError("the expected bits (--expect) are needed")
        delivered = delivered_bits(self.data["time"], self.data["v(data)"], self.data["v(valid)"], self.threshold,
                                   self.start)
        if not delivered:
            raise MeasureError("valid never strobes")
        return delivered


# a glitch of wake inside the decoder's edge window reads as a mid-bit
# transition, so every edge beyond the envelope's own is counted
def extra_wake_edges(record):
    time = record.data["time"]
    envelope = count_crossings(time, record.data["v(env)"], 0.5, record.start)
    return count_crossings(time, record.data["v(wake)"], record.threshold, record.start) - envelope


# settle ends by 34 us at every corner, and a step never releases while en
# is high, so a damping line high at any later sample counts as engaged
def damp_steps(record, after=40e-6):
    time = record.data["time"]
    late = time > after
    if not np.any(late):
        raise MeasureError(f"no samples after {after * 1e6:g} us")
    return sum(int(np.any(record.data[line][late] > record.threshold)) for line in ("v(damp1)", "v(damp2)"))


def measure_decode(record):
    delivered = record.bits()
    return [
        ("bit_errors", edit_distance(delivered, record.expect)),
        ("first_assert_us", record.first_assert_us("v(wake)")),
        ("extra_wake_edges", extra_wake_edges(record)),
        ("damp_steps", damp_steps(record)),
    ], delivered


def measure_decode_half(record):
    delivered = record.bits()
    return [
        ("bit_errors", edit_distance(delivered, record.expect)),
        ("extra_wake_edges", extra_wake_edges(record)),
        ("damp_steps", damp_steps(record)),
    ], delivered


# the quiet count and the swing need no strobe, so a seed that never decodes
# can still be read for them
def mismatch_analog(record):
    time, schm = record.data["time"], record.data["schm"]
    late = time >= 0.5e-3
    if not np.any(late):
        raise MeasureError("no samples after 0.5 ms")
    quiet = count_crossings(time, record.data["v(wake)"], record.threshold, 0.0, 0.5e-3)
    return quiet, float(np.max(np.abs(schm[late]))) * 1e3


def measure_mismatch(record):
    quiet, swing = mismatch_analog(record)
    delivered = record.bits()
    return [
        ("quiet_transitions", quiet),
        ("bit_errors", edit_distance(delivered, record.expect)),
        ("swing_mv", swing),
    ], delivered


def measure_quiet(record):
    time, schm = record.data["time"], record.data["schm"]
    late = time > 30e-6
    if not np.any(late):
        raise MeasureError("no samples after 30 us")
    return [
        ("transitions", count_crossings(time, record.data["v(wake)"], record.threshold)),
        ("peak_schmitt_mv", float(np.max(np.abs(schm[late]))) * 1e3),
        ("damp_steps", damp_steps(record)),
    ], None


# The wake testbench runs one receiver at a time, from a tank at rest at two
# carrier phases and then with the carrier steady in the tank before en rises,
# at eight. Each run is timed from its own rise of en.
WAKE_REST = ("rest_0", "rest_90")
WAKE_ON = tuple(f"on_{45 * step}" for step in range(8))
WAKE_COLUMNS = ("time", "v(en)", "v(wake)", "v(damp1)", "v(damp2)", "v(inp)", "v(inn)",
                "v(xdut.settle)", "v(xdut.xdamp.gp)", "v(xdut.xdamp.gn)")
WAKE_WINDOW = 150e-6
CARRIER_PERIOD = 1 / CARRIER_HZ

# each run stops 150 us after en starts to rise, a few ns before it is
# 150 us past half supply
EN_EDGE = 0.1e-6


def en_rise(record):
    moment = first_rising(record.data["time"], record.data["v(en)"], record.threshold)
    if moment is None:
        raise MeasureError("en never rises")
    return moment


def enable_moment(record):
    time = record.data["time"]
    moment = en_rise(record)
    if time[-1] < moment + WAKE_WINDOW - EN_EDGE:
        raise MeasureError(f"record ends at {time[-1]:.7g} s, short of {WAKE_WINDOW * 1e6:g} us after en")
    return moment


def first_assert_after(record, start):
    moment = first_rising(record.data["time"], record.data["v(wake)"], record.threshold, start)
    if moment is None:
        raise MeasureError("wake never asserts after en")
    return moment - start


# the tank's swing over the carrier period before en, and the step comparator's
# gates, gn above gp, as settle falls and at their closest after it
def carrier_on_figures(record, enable):
    time, data = record.data["time"], record.data
    if enable - CARRIER_PERIOD < time[0]:
        raise MeasureError("en rises before a whole carrier period is recorded")
    before = (time >= enable - CARRIER_PERIOD) & (time <= enable)
    tank = np.ptp((data["v(inp)"] - data["v(inn)"])[before])

    times, direction = crossings(time, data["v(xdut.settle)"], record.threshold)
    falling = times[(direction < 0) & (times > enable)]
    if falling.size == 0:
        raise MeasureError("settle never falls after en")
    gate = data["v(xdut.xdamp.gn)"] - data["v(xdut.xdamp.gp)"]
    preset = np.interp(falling[0], time, gate)
    margin = np.min(gate[time >= falling[0]])
    return tank, preset, margin


def measure_wake(record):
    # the bench's own record is the first run
    runs = {WAKE_REST[0]: record}
    for name in WAKE_REST[1:] + WAKE_ON:
        data = waveform.read(Path(record.folder) / f"wake_{name}.dat", WAKE_COLUMNS, WAKE_WINDOW)
        runs[name] = Record(data, record.vdd, None)

    moments, steps, tanks, presets, margins = {}, [], [], [], []
    for name, run in runs.items():
        enable = enable_moment(run)
        moments[name] = first_assert_after(run, enable) * 1e6
        if name in WAKE_ON:
            steps.append(damp_steps(run, after=enable + 40e-6))
            tank, preset, margin = carrier_on_figures(run, enable)
            tanks.append(tank)
            presets.append(preset)
            margins.append(margin)

    return [
        ("first_assert_us", max(moments.values())),
        ("first_assert_rest_us", max(moments[name] for name in WAKE_REST)),
        ("first_assert_on_us", max(moments[name] for name in WAKE_ON)),
        ("damp_steps", sum(steps)),
        ("tank_mvpp", min(tanks) * 1e3),
        ("preset_mv", min(presets) * 1e3),
        ("gate_margin_mv", min(margins) * 1e3),
    ], None


# a preamble is on when en rises, so the burst's strobes and wake edges are
# counted from its start (--from), and the first assertion from en
def measure_decode_preamble(record):
    if not record.start > 0:
        raise MeasureError("the burst's start (--from) is needed")
    enable = en_rise(record)
    delivered = record.bits()
    return [
        ("bit_errors", edit_distance(delivered, record.expect)),
        ("first_assert_us", first_assert_after(record, enable) * 1e6),
        ("extra_wake_edges", extra_wake_edges(record)),
        ("damp_steps", damp_steps(record, after=enable + 40e-6)),
    ], delivered


def measure_ac(record):
    frequency = record.data["frequency"]
    gain = np.abs(record.data["gain"])
    if np.any(gain <= 0):
        raise MeasureError("gain is not positive everywhere")
    log_frequency = np.log10(frequency)
    decibels = 20 * np.log10(gain)
    try:
        gain_db = interpolate(log_frequency, decibels, math.log10(CARRIER_HZ))
    except MeasureError:
        raise MeasureError(f"125 kHz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz") from None
    peak = int(np.argmax(decibels))
    corner = falling_point(log_frequency, decibels, decibels[peak] - 3.0, peak)
    if corner is None:
        raise MeasureError(f"the gain never falls 3 dB below its peak above {frequency[peak]:g} Hz")
    return [("gain_db", gain_db), ("f3db_khz", 10**corner / 1e3)], None


# en falls at 300 us after 300 us of activity with carrier. The off current
# is judged from 20 us after the fall, once the chain's nodes have reached
# their power-down levels, and the later windows show whether anything still
# decays.
POWER_ACTIVE = (200e-6, 300e-6)
POWER_OFF = {
    "off_na": (320e-6, 400e-6),
    "off_middle_na": (600e-6, 700e-6),
    "off_late_na": (1200e-6, 1300e-6),
}


# the deck gives each block and the host's reference a 0 V source of its own,
# whose current is positive into the block
POWER_BLOCKS = {
    "kw_bias": "i(vbias)",
    "kw_amp1": "i(vamp1)",
    "kw_amp2": "i(vamp2)",
    "kw_schmitt": "i(vschmitt)",
    "kw_detector": "i(vdetector)",
    "kw_damp": "i(vdamp)",
    "host_iref": "i(vhost)",
}


# a full packet is a discharge pulse at least 0.9 of the mean width at 50 %
# duty, counted by its start over the seven periods from 97 us, so every lim
# edge that fires one gives 2 a period
PACKET_DUTIES = (50, 30, 40, 70)
PACKET_WINDOW = (97e-6, 153e-6)
PACKET_PERIODS = 7
PACKET_STOP = 170e-6


def pulse_widths(time, pulse, threshold, start, end):
    times, direction = crossings(time, pulse, threshold)
    widths = []
    rise = None
    for moment, sign in zip(times, direction):
        if sign > 0:
            rise = moment
        elif rise is not None:
            if start <= rise < end:
                widths.append(moment - rise)
            rise = None
    return np.asarray(widths)


def measure_detector(record):
    widths = {}
    for duty in PACKET_DUTIES:
        # the bench's own record is the 50 % run
        data = record.data if duty == 50 else waveform.read(
            Path(record.folder) / f"detector_{duty}.dat", ("time", "v(xdut.pulse)"), PACKET_STOP)
        widths[duty] = pulse_widths(data["time"], data["v(xdut.pulse)"], record.threshold, *PACKET_WINDOW)
    if widths[50].size == 0:
        raise MeasureError("no discharge pulse at 50 % duty")
    full = 0.9 * float(np.mean(widths[50]))
    figures = [(f"packets_{duty}", int(np.count_nonzero(widths[duty] >= full)) / PACKET_PERIODS)
               for duty in PACKET_DUTIES]
    figures.append(("packets_per_period", min(value for _, value in figures)))
    return figures, None


def measure_power(record):
    time, current = record.data["time"], record.data["i(vdd)"]
    figures = [("active_uw", -window_mean(time, current, *POWER_ACTIVE) * record.vdd * 1e6)]
    figures += [(name, -window_mean(time, current, *window) * 1e9) for name, window in POWER_OFF.items()]
    for block, column in POWER_BLOCKS.items():
        figures += [
            (f"{block}_{name}", window_mean(time, record.data[column], *window) * 1e9)
            for name, window in POWER_OFF.items()
        ]
    return figures, None


@dataclass
class Bench:
    file: str
    columns: tuple
    function: object
    least_stop: float = None
    needs_vdd: bool = True


TRANSIENT_DECODE = ("time", "v(wake)", "v(data)", "v(valid)")
TRANSIENT_BURST = TRANSIENT_DECODE + ("v(env)", "v(damp1)", "v(damp2)")

# without a least_stop the record length is the deck's own, so --stop is needed
BENCHES = {
    "decode": Bench("decode.dat", TRANSIENT_BURST, measure_decode),
    "decode_half": Bench("decode.dat", TRANSIENT_BURST, measure_decode_half),
    "decode_mid": Bench("decode.dat", TRANSIENT_BURST, measure_decode),
    "decode_strong": Bench("decode.dat", TRANSIENT_BURST, measure_decode),
    "decode_preamble": Bench("decode.dat", TRANSIENT_BURST + ("v(en)",), measure_decode_preamble),
    "mismatch": Bench("mismatch.dat", TRANSIENT_DECODE + ("schm",), measure_mismatch),
    "quiet": Bench("quiet.dat", ("time", "v(wake)", "schm", "v(damp1)", "v(damp2)"), measure_quiet, least_stop=2e-3),
    "wake": Bench("wake_rest_0.dat", WAKE_COLUMNS, measure_wake, least_stop=WAKE_WINDOW),
    "ac": Bench("ac.dat", ("frequency", "gain"), measure_ac, least_stop=CARRIER_HZ, needs_vdd=False),
    "detector": Bench("detector_50.dat", ("time", "v(xdut.pulse)"), measure_detector, least_stop=PACKET_STOP),
    "power": Bench("power.dat", ("time", "i(vdd)", *POWER_BLOCKS.values()), measure_power, least_stop=1300e-6),
}


# command line

def parse_bits(text):
    bits = text.replace(" ", "").replace(",", "")
    if not bits or set(bits) - {"0", "1"}:
        raise MeasureError(f"--expect takes a string of 0 and 1, not {text!r}")
    return [int(bit) for bit in bits]


def format_value(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    if not math.isfinite(value):
        raise MeasureError(f"figure is {value}")
    return f"{value:.6g}"


def run(arguments):
    parser = argparse.ArgumentParser(description="Figures of one Kobwake bench from its waveform file.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="folder of the waveform file (default: $SIGNOFF_DIR)")
    parser.add_argument("--stop", type=float, help="analysis end the record must reach, in s (in Hz for ac)")
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    parser.add_argument("--expect", help="expected delivered bits, such as 1010010")
    parser.add_argument("--from", dest="start", type=float, default=-math.inf,
                        help="burst start in s, before which strobes and wake edges are not counted")
    options = parser.parse_args(arguments)
    bench = BENCHES[options.bench]

    folder = options.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no folder given (--dir or SIGNOFF_DIR)")

    vdd = options.vdd
    if vdd is None and os.environ.get("SIGNOFF_VDD"):
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except ValueError:
            raise MeasureError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
    if bench.needs_vdd and (vdd is None or not vdd > 0):
        raise MeasureError("no positive supply given (--vdd or SIGNOFF_VDD)")

    stops = [value for value in (options.stop, bench.least_stop) if value is not None]
    if not stops:
        raise MeasureError(f"bench {options.bench} needs --stop")

    expect = parse_bits(options.expect) if options.expect is not None else None
    data = waveform.read(Path(folder) / bench.file, bench.columns, max(stops))
    figures, delivered = bench.function(Record(data, vdd, expect, folder, options.start))

    lines = [f"{name} = {format_value(value)}" for name, value in figures]
    if delivered is not None:
        lines.insert(0, "delivered bits: " + " ".join(str(bit) for bit in delivered))
    return lines


def main():
    try:
        lines = run(sys.argv[1:])
    except (waveform.WaveformError, MeasureError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
