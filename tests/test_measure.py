import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import measure
from measure import MeasureError
from waveform import WaveformError

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "measure.py"
VDD = 1.8
BIT = 250e-6
CHIP = 125e-6
FIGURE = re.compile(r"[a-z][a-z0-9_]* = [-+0-9.eE]+")


# record writing

def write_record(path, columns):
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = ["".join(f" {name:<14s}" for name in names)]
    lines += ["".join(f" {value: .7e}" for value in values) for values in table]
    path.write_text("\n".join(lines) + "\n", encoding="ascii")
    return path


def grid(stop, step, *breakpoints):
    # rounding keeps float noise from printing as a repeated time
    points = np.concatenate([np.arange(0, stop, step), [stop], *[np.asarray(b, dtype=float) for b in breakpoints]])
    points = points[(points >= 0) & (points <= stop)]
    return np.unique(np.round(points, 12))


def pwl(time, corners):
    corners = sorted(corners)
    return np.interp(time, [x for x, _ in corners], [y for _, y in corners])


def figures(lines):
    values = {}
    for line in lines:
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def measure_lines(bench, folder, *extra, vdd=VDD):
    arguments = [bench, "--dir", str(folder)] + list(extra)
    if vdd is not None:
        arguments += ["--vdd", str(vdd)]
    return measure.run(arguments)


# decoder model

def manchester_chips(bits):
    return [chip for bit in bits for chip in ((0, 1) if bit else (1, 0))]


# wake follows the chips with 1 us edges, and each delivered bit strobes valid
# for 1 us just after its own mid-bit transition, with data changing on the
# edge that raises valid
def decode_columns(burst, delivered=None, start=100e-6, stop=2.4e-3, lag=3e-6, strobes=True, envelope=True,
                   steps=()):
    if delivered is None:
        delivered = burst[1:]

    wake = [(0.0, 0.0)]
    previous = 0
    for index, chip in enumerate(manchester_chips(burst) + [0]):
        edge = start + index * CHIP
        if chip != previous:
            wake += [(edge, previous * VDD), (edge + 1e-6, chip * VDD)]
            previous = chip

    valid = [(0.0, 0.0)]
    data = [(0.0, 0.0)]
    level = 0
    for index, bit in enumerate(delivered, start=1):
        edge = start + index * BIT + CHIP + lag
        valid += [(edge, 0.0), (edge + 1e-9, VDD), (edge + 1e-6, VDD), (edge + 1e-6 + 1e-9, 0.0)]
        data += [(edge, level * VDD), (edge + 1e-9, bit * VDD)]
        level = bit
    if not strobes:
        valid = [(0.0, 0.0)]

    breakpoints = [x for x, _ in wake + valid + data]
    time = grid(stop, 1e-6, breakpoints)
    columns = {
        "time": time,
        "v(wake)": pwl(time, wake),
        "v(data)": pwl(time, data),
        "v(valid)": pwl(time, valid),
    }
    # the keying envelope leads wake by the tank's and detector's delay
    if envelope:
        columns["v(env)"] = pwl(time + 20e-6, [(x, y / VDD) for x, y in wake])
        columns.update(damp_columns(time, steps))
    return columns


# each damping line rises at its step's moment and stays high
def damp_columns(time, steps=()):
    columns = {}
    for index, line in enumerate(("v(damp1)", "v(damp2)")):
        if index < len(steps):
            columns[line] = np.where(time >= steps[index], VDD, 0.0)
        else:
            columns[line] = np.zeros_like(time)
    return columns


def quiet_columns(time, wake, schm, steps=()):
    return {"time": time, "v(wake)": wake, "schm": schm, **damp_columns(time, steps)}


PATTERN = [1, 1, 0, 1, 0, 0, 1, 0]
EXPECT = "1010010"


# pure functions

def test_crossings_square_wave():
    time = grid(100e-6, 0.1e-6)
    square = np.where((time // 5e-6) % 2 == 1, VDD, 0.0)
    assert measure.count_crossings(time, square, VDD / 2) == 19
    times, direction = measure.crossings(time, square, VDD / 2)
    assert list(direction[:3]) == [1, -1, 1]
    assert times[0] == pytest.approx(4.95e-6, abs=1e-12)


def test_sample_on_threshold_counts_once():
    time = [0, 1, 2, 3, 4, 5, 6]
    through = [0.0, 0.9, 1.8, 1.8, 0.9, 0.9, 0.0]
    times, direction = measure.crossings(time, through, 0.9)
    assert list(direction) == [1, -1]
    assert list(times) == [1, 4]
    assert measure.count_crossings(time, through, 0.9) == 2


def test_touch_of_threshold_is_no_crossing():
    assert measure.count_crossings([0, 1, 2], [0.0, 0.9, 0.0], 0.9) == 0
    assert measure.count_crossings([0, 1, 2, 3], [0.9, 0.9, 1.8, 1.8], 0.9) == 0
    assert measure.first_rising([0, 1, 2], [0.0, 0.9, 0.0], 0.9) is None


def test_first_rising_on_slow_edge():
    # rc edge from 40 us with tau 5 us crosses half supply at 40 us + tau ln 2
    time = grid(100e-6, 0.5e-6)
    tau = 5e-6
    wake = np.where(time < 40e-6, 0.0, VDD * (1 - np.exp(-(time - 40e-6) / tau)))
    moment = measure.first_rising(time, wake, VDD / 2)
    assert moment * 1e6 == pytest.approx(40 + 5 * math.log(2), abs=0.1)


def test_first_rising_skips_falling_start():
    time = np.arange(0, 61) * 1e-6
    wake = pwl(time, [(0, VDD), (10e-6, VDD), (11e-6, 0.0), (30e-6, 0.0), (31e-6, VDD)])
    assert measure.first_rising(time, wake, VDD / 2) * 1e6 == pytest.approx(30.5)


def test_crossing_count_window():
    time = grid(1e-3, 1e-6)
    wake = np.where((time > 0.2e-3) & (time < 0.6e-3), VDD, 0.0)
    assert measure.count_crossings(time, wake, VDD / 2, 0, 0.5e-3) == 1
    assert measure.count_crossings(time, wake, VDD / 2) == 2


@pytest.mark.parametrize(
    "first, second, distance",
    [
        ("1010010", "1010010", 0),
        ("1010010", "1001010", 2),
        ("1010010", "101001", 1),
        ("1010010", "10100100", 1),
        ("1010010", "", 7),
        ("", "", 0),
    ],
)
def test_edit_distance(first, second, distance):
    assert measure.edit_distance([int(c) for c in first], [int(c) for c in second]) == distance


def test_window_mean_of_ramp():
    time = np.linspace(0, 1, 11)
    assert measure.window_mean(time, time, 0.25, 0.75) == pytest.approx(0.5)


# trapezoidal ringing: the current alternates about its mean from one time
# point to the next, and the window edges fall between points
def test_window_mean_through_ringing():
    time = np.arange(0, 1001) * 0.1e-6 + 0.033e-6
    values = 200e-9 + 10e-6 * (-1.0) ** np.arange(time.size)
    assert measure.window_mean(time, values, 20e-6, 70.05e-6) == pytest.approx(200e-9, rel=1e-6)


def test_window_not_covered():
    time = np.linspace(40e-6, 600e-6, 100)
    with pytest.raises(MeasureError, match="cover"):
        measure.window_mean(time, np.zeros_like(time), 30e-6, 50e-6)


# schmitt input amplitude

def sine_columns(stop, amplitude, spike_time):
    time = grid(stop, 0.05e-6)
    schm = amplitude * np.sin(2 * np.pi * 125e3 * time)
    spike = np.abs(time - spike_time) < 0.2e-6
    schm[spike] = 0.5
    return time, schm


def test_quiet_peak_of_sine(tmp_path):
    time, schm = sine_columns(2e-3, 73e-3, 10e-6)
    write_record(tmp_path / "quiet.dat", quiet_columns(time, np.zeros_like(time), schm))
    values = figures(measure_lines("quiet", tmp_path))
    assert values["transitions"] == 0
    assert values["peak_schmitt_mv"] == pytest.approx(73, rel=0.01)


def test_quiet_peak_of_negative_swing(tmp_path):
    time, schm = sine_columns(2e-3, 73e-3, 10e-6)
    schm = -np.abs(schm)
    write_record(tmp_path / "quiet.dat", quiet_columns(time, np.zeros_like(time), schm))
    assert figures(measure_lines("quiet", tmp_path))["peak_schmitt_mv"] == pytest.approx(73, rel=0.01)


def test_quiet_counts_every_edge(tmp_path):
    time = grid(2e-3, 1e-6)
    wake = np.where((time // 100e-6) % 2 == 1, VDD, 0.0)
    write_record(tmp_path / "quiet.dat", quiet_columns(time, wake, np.zeros_like(time)))
    assert figures(measure_lines("quiet", tmp_path))["transitions"] == 19


# damping steps

def test_quiet_without_steps(tmp_path):
    time = grid(2e-3, 1e-6)
    write_record(tmp_path / "quiet.dat", quiet_columns(time, np.zeros_like(time), np.zeros_like(time)))
    assert figures(measure_lines("quiet", tmp_path))["damp_steps"] == 0


@pytest.mark.parametrize("steps, count", [((0.5e-3,), 1), ((0.5e-3, 0.6e-3), 2), ((1.99e-3, 1.999e-3), 2)])
def test_quiet_counts_engaged_steps(tmp_path, steps, count):
    time = grid(2e-3, 1e-6)
    write_record(tmp_path / "quiet.dat", quiet_columns(time, np.zeros_like(time), np.zeros_like(time), steps))
    assert figures(measure_lines("quiet", tmp_path))["damp_steps"] == count


def test_step_line_high_only_in_power_up_is_not_counted(tmp_path):
    time = grid(2e-3, 1e-6)
    columns = quiet_columns(time, np.zeros_like(time), np.zeros_like(time))
    columns["v(damp2)"] = np.where(time < 20e-6, VDD, 0.0)
    write_record(tmp_path / "quiet.dat", columns)
    assert figures(measure_lines("quiet", tmp_path))["damp_steps"] == 0


def test_decode_reads_steps(tmp_path):
    write_record(tmp_path / "decode.dat", decode_columns(PATTERN, steps=(0.3e-3, 0.33e-3)))
    values = figures(measure_lines("decode_strong", tmp_path, "--stop", "2.4e-3", "--expect", EXPECT))
    assert values["damp_steps"] == 2
    assert values["bit_errors"] == 0
    assert values["extra_wake_edges"] == 0


def test_missing_step_column_is_refused(tmp_path):
    columns = decode_columns(PATTERN)
    del columns["v(damp2)"]
    write_record(tmp_path / "decode.dat", columns)
    with pytest.raises(WaveformError, match="header"):
        measure_lines("decode_mid", tmp_path, "--stop", "2.4e-3", "--expect", EXPECT)


def test_quiet_record_short_of_two_ms(tmp_path):
    time = grid(1.5e-3, 1e-6)
    write_record(tmp_path / "quiet.dat", quiet_columns(time, np.zeros_like(time), np.zeros_like(time)))
    with pytest.raises(WaveformError, match="short of"):
        measure_lines("quiet", tmp_path)


def test_mismatch_figures(tmp_path):
    columns = decode_columns([1, 1], start=0.55e-3, stop=1.2e-3, envelope=False)
    time = columns["time"]
    schm = 73e-3 * np.sin(2 * np.pi * 125e3 * time)
    schm[time < 0.5e-3] *= 3
    columns["schm"] = schm
    columns["v(wake)"] += pwl(time, [(0, 0), (0.1e-3, 0), (0.1e-3 + 1e-6, VDD), (0.2e-3, VDD), (0.2e-3 + 1e-6, 0)])
    write_record(tmp_path / "mismatch.dat", columns)
    lines = measure_lines("mismatch", tmp_path, "--stop", "1.2e-3", "--expect", "1")
    values = figures(lines)
    assert values["quiet_transitions"] == 2
    assert values["bit_errors"] == 0
    assert values["swing_mv"] == pytest.approx(73, rel=0.01)
    assert "delivered bits: 1" in lines


# delivered bits

@pytest.mark.parametrize(
    "burst, delivered, errors",
    [
        (PATTERN, None, 0),
        ([1, 1, 0, 0, 1, 0, 1, 0], None, 2),
        (PATTERN, [1, 0, 1, 0, 0, 1], 1),
        (PATTERN, [1, 0, 1, 0, 0, 1, 0, 1], 1),
        (PATTERN, [1, 0, 1, 0, 1, 0], 1),
    ],
    ids=["clean", "swapped chips", "missing last", "extra", "missing middle"],
)
def test_decode_bit_errors(tmp_path, burst, delivered, errors):
    write_record(tmp_path / "decode.dat", decode_columns(burst, delivered))
    values = figures(measure_lines("decode", tmp_path, "--stop", "2.4e-3", "--expect", EXPECT))
    assert values["bit_errors"] == errors


def test_swapped_chips_deliver_their_own_bits(tmp_path):
    write_record(tmp_path / "decode.dat", decode_columns([1, 1, 0, 0, 1, 0, 1, 0]))
    lines = measure_lines("decode", tmp_path, "--stop", "2.4e-3", "--expect", EXPECT)
    assert "delivered bits: 1 0 0 1 0 1 0" in lines


def test_decode_first_assertion(tmp_path):
    # the burst opens with a low chip, so wake crosses half supply at 225.5 us
    write_record(tmp_path / "decode.dat", decode_columns(PATTERN))
    values = figures(measure_lines("decode", tmp_path, "--stop", "2.4e-3", "--expect", EXPECT))
    assert values["first_assert_us"] == pytest.approx(225.5, abs=0.1)


def test_clean_burst_has_no_extra_wake_edge(tmp_path):
    write_record(tmp_path / "decode.dat", decode_columns(PATTERN))
    values = figures(measure_lines("decode", tmp_path, "--stop", "2.4e-3", "--expect", EXPECT))
    assert values["extra_wake_edges"] == 0


def test_wake_glitch_is_two_extra_edges(tmp_path):
    # wake drops for 1.4 us in the middle of the first carrier chip
    columns = decode_columns(PATTERN)
    time = columns["time"]
    dip = pwl(time, [(0, 0), (280e-6, 0), (280.1e-6, -VDD), (281.4e-6, -VDD), (281.5e-6, 0)])
    columns["v(wake)"] = np.maximum(columns["v(wake)"] + dip, 0)
    write_record(tmp_path / "decode.dat", columns)
    values = figures(measure_lines("decode", tmp_path, "--stop", "2.4e-3", "--expect", EXPECT))
    assert values["extra_wake_edges"] == 2


def test_missing_envelope_column_is_refused(tmp_path):
    write_record(tmp_path / "decode.dat", decode_columns(PATTERN, envelope=False))
    with pytest.raises(WaveformError, match="header"):
        measure_lines("decode", tmp_path, "--stop", "2.4e-3", "--expect", EXPECT)


def test_decode_half_reads_bit_errors(tmp_path):
    write_record(tmp_path / "decode.dat", decode_columns(PATTERN))
    values = figures(measure_lines("decode_half", tmp_path, "--stop", "2.4e-3", "--expect", EXPECT))
    assert values["bit_errors"] == 0


def test_no_strobe_is_an_error(tmp_path):
    write_record(tmp_path / "decode.dat", decode_columns(PATTERN, strobes=False))
    with pytest.raises(MeasureError, match="never strobes"):
        measure_lines("decode", tmp_path, "--stop", "2.4e-3", "--expect", EXPECT)


def test_no_assertion_is_an_error(tmp_path):
    columns = decode_columns(PATTERN)
    columns["v(wake)"] = np.zeros_like(columns["time"])
    write_record(tmp_path / "decode.dat", columns)
    with pytest.raises(MeasureError, match="never asserts"):
        measure_lines("decode", tmp_path, "--stop", "2.4e-3", "--expect", EXPECT)


def test_decode_needs_expected_bits(tmp_path):
    write_record(tmp_path / "decode.dat", decode_columns(PATTERN))
    with pytest.raises(MeasureError, match="expect"):
        measure_lines("decode", tmp_path, "--stop", "2.4e-3")


@pytest.mark.parametrize("text", ["10a1", "", "2"])
def test_expected_bits_checked(tmp_path, text):
    write_record(tmp_path / "decode.dat", decode_columns(PATTERN))
    with pytest.raises(MeasureError, match="--expect"):
        measure_lines("decode", tmp_path, "--stop", "2.4e-3", "--expect", text)


def test_decode_needs_stop(tmp_path):
    write_record(tmp_path / "decode.dat", decode_columns(PATTERN))
    with pytest.raises(MeasureError, match="--stop"):
        measure_lines("decode", tmp_path, "--expect", EXPECT)


def test_decode_record_short_of_stop(tmp_path):
    write_record(tmp_path / "decode.dat", decode_columns(PATTERN, stop=2.0e-3))
    with pytest.raises(WaveformError, match="short of"):
        measure_lines("decode", tmp_path, "--stop", "2.4e-3", "--expect", EXPECT)


# carrier from enable, and carrier steady before enable

WAKE_REST = {"rest_0": 0.0, "rest_90": 0.0}
WAKE_ON = {f"on_{45 * step}": 8e-6 + step * 1e-6 for step in range(8)}


# en rises at enable with a 10 ns edge, settle falls 20 us later, and the
# comparator's gates sit preset apart until then and dip to margin at 60 us
def wake_run_columns(enable, first_us, steps=(), tank_mvpp=1.0, preset=0.14, margin=0.03, stop=None):
    stop = enable + 150e-6 if stop is None else stop
    settle_fall = enable + 20e-6
    time = grid(stop, 0.1e-6, [enable, enable + 10e-9, settle_fall, settle_fall + 0.1e-6])
    columns = {"time": time, "v(en)": pwl(time, [(0, 0), (enable, 0), (enable + 10e-9, VDD), (stop, VDD)])}
    if first_us is None:
        columns["v(wake)"] = np.zeros_like(time)
    else:
        edge = enable + first_us * 1e-6
        columns["v(wake)"] = pwl(time, [(0, 0), (edge - 0.05e-6, 0), (edge + 0.05e-6, VDD), (stop, VDD)])
    columns.update(damp_columns(time, steps))
    carrier = 0.5e-3 * tank_mvpp * np.sin(2 * np.pi * 125e3 * time)
    columns["v(inp)"] = 0.4 + carrier / 2
    columns["v(inn)"] = 0.4 - carrier / 2
    columns["v(xdut.settle)"] = pwl(time, [(0, VDD), (settle_fall, VDD), (settle_fall + 0.1e-6, 0), (stop, 0)])
    gap = pwl(time, [(0, preset), (settle_fall + 0.1e-6, preset), (enable + 60e-6, margin), (enable + 64e-6, preset),
                     (stop, preset)])
    columns["v(xdut.xdamp.gp)"] = 0.76 - gap / 2
    columns["v(xdut.xdamp.gn)"] = 0.76 + gap / 2
    return columns


def write_wake(folder, first_us, skip=(), **changes):
    for name, enable in {**WAKE_REST, **WAKE_ON}.items():
        if name not in skip:
            options = changes.get(name, {})
            write_record(folder / f"wake_{name}.dat", wake_run_columns(enable, first_us.get(name, 45), **options))


def test_wake_takes_latest_run(tmp_path):
    write_wake(tmp_path, {"rest_0": 40, "rest_90": 55, "on_225": 71, "on_90": 63})
    values = figures(measure_lines("wake", tmp_path, "--stop", "150e-6"))
    assert values["first_assert_us"] == pytest.approx(71, abs=0.1)
    assert values["first_assert_rest_us"] == pytest.approx(55, abs=0.1)
    assert values["first_assert_on_us"] == pytest.approx(71, abs=0.1)


@pytest.mark.parametrize("latest", ["rest_0", "rest_90", "on_0", "on_315"])
def test_wake_latest_in_any_run(tmp_path, latest):
    write_wake(tmp_path, {latest: 88})
    values = figures(measure_lines("wake", tmp_path, "--stop", "150e-6"))
    assert values["first_assert_us"] == pytest.approx(88, abs=0.1)


def test_wake_timed_from_en(tmp_path):
    # en rises at 15 us in the last run, so wake at 75 us is 60 us after it
    write_wake(tmp_path, {"on_315": 60, **{name: 30 for name in WAKE_REST}})
    values = figures(measure_lines("wake", tmp_path, "--stop", "150e-6"))
    assert values["first_assert_on_us"] == pytest.approx(60, abs=0.1)
    assert values["first_assert_rest_us"] == pytest.approx(30, abs=0.1)


@pytest.mark.parametrize("silent", ["rest_90", "on_135"])
def test_wake_run_never_asserting(tmp_path, silent):
    write_wake(tmp_path, {silent: None})
    with pytest.raises(MeasureError, match="never asserts"):
        measure_lines("wake", tmp_path, "--stop", "150e-6")


def test_wake_missing_run(tmp_path):
    write_wake(tmp_path, {}, skip=("on_270",))
    with pytest.raises(WaveformError, match="wake_on_270.dat: no such file"):
        measure_lines("wake", tmp_path, "--stop", "150e-6")


def test_wake_run_short_of_window_after_en(tmp_path):
    # en at 12 us, record to 150 us only
    write_wake(tmp_path, {}, on_180={"stop": 150e-6})
    with pytest.raises(MeasureError, match="short of 150 us after en"):
        measure_lines("wake", tmp_path, "--stop", "150e-6")


def test_wake_counts_steps_of_carrier_on_runs(tmp_path):
    write_wake(tmp_path, {}, on_45={"steps": (40e-6,)}, on_270={"steps": (50e-6, 90e-6)})
    values = figures(measure_lines("wake", tmp_path, "--stop", "150e-6"))
    assert values["damp_steps"] == 3


def test_wake_step_line_high_in_settle_is_not_counted(tmp_path):
    # a line that falls 30 us after en, inside settle, is the power-up level
    write_wake(tmp_path, {})
    columns = wake_run_columns(WAKE_ON["on_90"], 45)
    columns["v(damp1)"] = np.where(columns["time"] < WAKE_ON["on_90"] + 30e-6, VDD, 0.0)
    write_record(tmp_path / "wake_on_90.dat", columns)
    assert figures(measure_lines("wake", tmp_path, "--stop", "150e-6"))["damp_steps"] == 0


def test_wake_carrier_and_gate_figures(tmp_path):
    write_wake(tmp_path, {}, on_0={"tank_mvpp": 0.98, "preset": 0.09}, on_135={"margin": -0.02},
               on_315={"tank_mvpp": 1.02, "preset": 0.15, "margin": 0.05})
    values = figures(measure_lines("wake", tmp_path, "--stop", "150e-6"))
    assert values["tank_mvpp"] == pytest.approx(0.98, rel=0.01)
    assert values["preset_mv"] == pytest.approx(90, abs=0.5)
    assert values["gate_margin_mv"] == pytest.approx(-20, abs=0.5)


def test_wake_settle_never_falling(tmp_path):
    write_wake(tmp_path, {})
    columns = wake_run_columns(WAKE_ON["on_45"], 45)
    columns["v(xdut.settle)"] = np.full_like(columns["time"], VDD)
    write_record(tmp_path / "wake_on_45.dat", columns)
    with pytest.raises(MeasureError, match="settle never falls"):
        measure_lines("wake", tmp_path, "--stop", "150e-6")


def test_wake_en_never_rising(tmp_path):
    write_wake(tmp_path, {})
    columns = wake_run_columns(0.0, 45)
    columns["v(en)"] = np.zeros_like(columns["time"])
    write_record(tmp_path / "wake_rest_0.dat", columns)
    with pytest.raises(MeasureError, match="en never rises"):
        measure_lines("wake", tmp_path, "--stop", "150e-6")


# burst after a preamble that is on when en rises

PREAMBLE_START = 313e-6


# en at 13 us, wake high from 60 us to 200 us over the preamble, and the
# burst from 313 us; a stray strobe may fall inside the preamble
def preamble_columns(stray=False, delivered=None):
    columns = decode_columns(PATTERN, delivered, start=PREAMBLE_START, stop=2.6e-3)
    time = columns["time"]
    columns["v(wake)"] += pwl(time, [(0, 0), (73e-6, 0), (73.05e-6, VDD), (213e-6, VDD), (213.05e-6, 0)])
    columns["v(env)"] += pwl(time, [(0, 1), (163e-6, 1), (164e-6, 0)])
    columns["v(en)"] = pwl(time, [(0, 0), (13e-6, 0), (13.01e-6, VDD)])
    if stray:
        columns["v(valid)"] += pwl(time, [(0, 0), (250e-6, 0), (250.01e-6, VDD), (251e-6, VDD), (251.01e-6, 0)])
    return columns


def preamble_lines(folder, *extra):
    return measure_lines("decode_preamble", folder, "--stop", "2.6e-3", "--expect", EXPECT, *extra)


def test_preamble_burst_counted_from_its_start(tmp_path):
    write_record(tmp_path / "decode.dat", preamble_columns(stray=True))
    values = figures(preamble_lines(tmp_path, "--from", str(PREAMBLE_START)))
    assert values["bit_errors"] == 0
    assert values["extra_wake_edges"] == 0
    assert values["first_assert_us"] == pytest.approx(60, abs=0.1)


def test_preamble_burst_errors_counted(tmp_path):
    write_record(tmp_path / "decode.dat", preamble_columns(delivered=[1, 0, 1, 0, 0, 1]))
    values = figures(preamble_lines(tmp_path, "--from", str(PREAMBLE_START)))
    assert values["bit_errors"] == 1


def test_preamble_stray_strobe_counted_without_the_start(tmp_path):
    write_record(tmp_path / "decode.dat", preamble_columns(stray=True))
    with pytest.raises(MeasureError, match="--from"):
        preamble_lines(tmp_path)
    values = figures(preamble_lines(tmp_path, "--from", "200e-6"))
    assert values["bit_errors"] == 1


def test_preamble_steps_counted(tmp_path):
    columns = preamble_columns()
    columns.update(damp_columns(columns["time"], (70e-6,)))
    write_record(tmp_path / "decode.dat", columns)
    assert figures(preamble_lines(tmp_path, "--from", str(PREAMBLE_START)))["damp_steps"] == 1


# amplifier sweep

GAIN = 150.0
LOW_CORNER = 10e3
HIGH_CORNER = 900e3


def band_pass(frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    low, high = 2 * np.pi * LOW_CORNER, 2 * np.pi * HIGH_CORNER
    return np.abs(GAIN * s * high / ((s + low) * (s + high)))


def upper_corner():
    # |H| is 3 dB under its peak where f - fl fh / f = sqrt(10^0.3 - 1) (fl + fh)
    spread = math.sqrt(10**0.3 - 1) * (LOW_CORNER + HIGH_CORNER)
    return (spread + math.sqrt(spread**2 + 4 * LOW_CORNER * HIGH_CORNER)) / 2


def sweep(start, stop, per_decade=20):
    count = int(round(per_decade * math.log10(stop / start))) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def test_ac_gain_and_corner(tmp_path):
    frequency = sweep(1e3, 100e6)
    write_record(tmp_path / "ac.dat", {"frequency": frequency, "gain": band_pass(frequency)})
    values = figures(measure_lines("ac", tmp_path, "--stop", "100e6", vdd=None))
    expected_gain = 20 * math.log10(band_pass([125e3])[0])
    assert 10 ** (values["gain_db"] / 20) == pytest.approx(10 ** (expected_gain / 20), rel=0.01)
    assert values["f3db_khz"] == pytest.approx(upper_corner() / 1e3, rel=0.01)


def test_ac_sweep_missing_carrier(tmp_path):
    frequency = sweep(200e3, 100e6)
    write_record(tmp_path / "ac.dat", {"frequency": frequency, "gain": band_pass(frequency)})
    with pytest.raises(MeasureError, match="125 kHz"):
        measure_lines("ac", tmp_path, "--stop", "100e6", vdd=None)


def test_ac_sweep_ending_below_carrier(tmp_path):
    frequency = sweep(1e3, 100e3)
    write_record(tmp_path / "ac.dat", {"frequency": frequency, "gain": band_pass(frequency)})
    with pytest.raises(WaveformError, match="short of"):
        measure_lines("ac", tmp_path, vdd=None)


def test_ac_sweep_without_corner(tmp_path):
    frequency = sweep(1e3, 500e3)
    write_record(tmp_path / "ac.dat", {"frequency": frequency, "gain": band_pass(frequency)})
    with pytest.raises(MeasureError, match="3 dB"):
        measure_lines("ac", tmp_path, "--stop", "500e3", vdd=None)


# supply current

# each level holds over one window and the steps fall between windows, so a
# window read in the wrong place picks up a neighbouring level
def power_columns(stop, levels=(200e-9, 60e-9, 20e-9)):
    time = grid(stop, 1e-6)
    early, middle, late = levels
    steps = [(0, -40e-6), (300e-6, -40e-6), (301e-6, -5e-6), (319e-6, -5e-6), (320e-6, -early),
             (400e-6, -early), (401e-6, -1e-6), (599e-6, -1e-6), (600e-6, -middle), (700e-6, -middle),
             (701e-6, -0.5e-6), (1199e-6, -0.5e-6), (1200e-6, -late), (stop, -late)]
    total = pwl(time, steps)
    columns = {"time": time, "i(vdd)": total}
    for column, share in zip(measure.POWER_BLOCKS.values(), BLOCK_SHARES):
        columns[column] = -share * total
    return columns


# unequal shares, so that two blocks read from each other's column show
BLOCK_SHARES = (0.05, 0.3, 0.1, 0.15, 0.12, 0.25, 0.03)


def test_power_windows(tmp_path):
    write_record(tmp_path / "power.dat", power_columns(1300e-6))
    values = figures(measure_lines("power", tmp_path))
    assert values["active_uw"] == pytest.approx(40e-6 * VDD * 1e6, rel=1e-6)
    assert values["off_na"] == pytest.approx(200, rel=1e-6)
    assert values["off_middle_na"] == pytest.approx(60, rel=1e-6)
    assert values["off_late_na"] == pytest.approx(20, rel=1e-6)


# a current that grows after power-down must still be judged in the first
# window, not at its largest
def test_power_windows_rising(tmp_path):
    write_record(tmp_path / "power.dat", power_columns(1300e-6, levels=(20e-9, 60e-9, 200e-9)))
    values = figures(measure_lines("power", tmp_path))
    assert values["off_na"] == pytest.approx(20, rel=1e-6)
    assert values["off_middle_na"] == pytest.approx(60, rel=1e-6)
    assert values["off_late_na"] == pytest.approx(200, rel=1e-6)


def test_power_by_block(tmp_path):
    write_record(tmp_path / "power.dat", power_columns(1300e-6))
    values = figures(measure_lines("power", tmp_path))
    for block, share in zip(measure.POWER_BLOCKS, BLOCK_SHARES):
        assert values[f"{block}_off_na"] == pytest.approx(200 * share, rel=1e-6)
        assert values[f"{block}_off_middle_na"] == pytest.approx(60 * share, rel=1e-6)
        assert values[f"{block}_off_late_na"] == pytest.approx(20 * share, rel=1e-6)
    for window in measure.POWER_OFF:
        parts = sum(values[f"{block}_{window}"] for block in measure.POWER_BLOCKS)
        assert parts == pytest.approx(values[window], rel=1e-6)


# a block that returns current to the supply, such as a clamp carrying the
# host's mirror, reads negative and is not folded into the others
def test_power_block_returning_current(tmp_path):
    columns = power_columns(1300e-6)
    columns["i(vhost)"] = np.full_like(columns["time"], -3e-9)
    write_record(tmp_path / "power.dat", columns)
    values = figures(measure_lines("power", tmp_path))
    assert values["host_iref_off_na"] == pytest.approx(-3, rel=1e-6)
    assert values["off_na"] == pytest.approx(200, rel=1e-6)


def test_power_record_without_blocks_is_refused(tmp_path):
    columns = power_columns(1300e-6)
    write_record(tmp_path / "power.dat", {"time": columns["time"], "i(vdd)": columns["i(vdd)"]})
    with pytest.raises(WaveformError, match="expected"):
        measure_lines("power", tmp_path)


def test_power_record_short_of_window(tmp_path):
    write_record(tmp_path / "power.dat", power_columns(1250e-6))
    with pytest.raises(WaveformError, match="short of"):
        measure_lines("power", tmp_path)


def test_power_needs_supply(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    write_record(tmp_path / "power.dat", power_columns(1300e-6))
    with pytest.raises(MeasureError, match="supply"):
        measure_lines("power", tmp_path, vdd=None)


# command line

def run_script(*arguments, environment=None):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment or {})
    return subprocess.run(
        [sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, env=env, timeout=120
    )


def test_script_prints_figures(tmp_path):
    write_record(tmp_path / "decode.dat", decode_columns(PATTERN))
    result = run_script("decode", "--dir", str(tmp_path), "--vdd", "1.8", "--stop", "2.4e-3", "--expect", EXPECT)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line for line in lines if " = " in line] == [line for line in lines if FIGURE.fullmatch(line)]
    assert figures(lines) == {"bit_errors": 0, "first_assert_us": pytest.approx(225.5, abs=0.1), "extra_wake_edges": 0,
                              "damp_steps": 0}
    assert "delivered bits: 1 0 1 0 0 1 0" in lines


def test_script_uses_environment(tmp_path):
    write_record(tmp_path / "power.dat", power_columns(1300e-6))
    result = run_script("power", environment={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout.splitlines())["off_na"] == pytest.approx(200, rel=1e-6)


def test_script_option_beats_environment(tmp_path):
    write_record(tmp_path / "power.dat", power_columns(1300e-6))
    result = run_script(
        "power", "--dir", str(tmp_path), "--vdd", "2.0", environment={"SIGNOFF_DIR": "/nonexistent", "SIGNOFF_VDD": "1.8"}
    )
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout.splitlines())["active_uw"] == pytest.approx(80, rel=1e-6)


def test_script_fails_on_bad_file(tmp_path):
    columns = decode_columns(PATTERN)
    path = write_record(tmp_path / "decode.dat", columns)
    lines = path.read_text(encoding="ascii").splitlines()
    lines[500] = lines[500].replace("e-04", "e-0?", 1)
    path.write_text("\n".join(lines) + "\n", encoding="ascii")
    result = run_script("decode", "--dir", str(tmp_path), "--vdd", "1.8", "--stop", "2.4e-3", "--expect", EXPECT)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "decode.dat:501" in result.stderr


def test_script_fails_on_missing_file(tmp_path):
    result = run_script("quiet", "--dir", str(tmp_path), "--vdd", "1.8")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_script_needs_folder():
    result = run_script("ac")
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_script_refuses_unknown_bench(tmp_path):
    result = run_script("noise", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""


# detector packets

def packet_columns(stop, widths, period=8e-6, start=60e-6, end=159.9e-6):
    # a discharge pulse on each lim edge; widths gives the pulse after the rising and the falling edge
    edges = []
    moment = start
    while moment < end:
        edges += [(moment, widths[0]), (moment + period / 2, widths[1])]
        moment += period
    breakpoints = [edge for edge, _ in edges] + [edge + width for edge, width in edges]
    time = grid(stop, 20e-9, breakpoints, [edge + 2e-9 for edge in breakpoints])
    pulse = np.zeros_like(time)
    for edge, width in edges:
        if width > 0:
            pulse[(time > edge) & (time < edge + width)] = VDD
    return {"time": time, "v(xdut.pulse)": pulse}


def write_packets(folder, widths_by_duty):
    for duty, widths in widths_by_duty.items():
        stop = 260e-6 if duty == 50 else 170e-6
        write_record(folder / f"detector_{duty}.dat", packet_columns(stop, widths))


def test_detector_every_edge_fires(tmp_path):
    write_packets(tmp_path, {duty: (1.3e-6, 1.3e-6) for duty in (50, 30, 40, 70)})
    values = figures(measure_lines("detector", tmp_path))
    assert values["packets_per_period"] == 2
    assert values["packets_30"] == 2


def test_detector_short_packet_is_not_full(tmp_path):
    widths = {duty: (1.3e-6, 1.3e-6) for duty in (50, 40, 70)}
    widths[30] = (1.3e-6, 0.6e-6)
    write_packets(tmp_path, widths)
    values = figures(measure_lines("detector", tmp_path))
    assert values["packets_30"] == 1
    assert values["packets_per_period"] == 1


def test_detector_missing_packets(tmp_path):
    widths = {duty: (1.3e-6, 1.3e-6) for duty in (50, 30, 40)}
    widths[70] = (0, 1.3e-6)
    write_packets(tmp_path, widths)
    assert figures(measure_lines("detector", tmp_path))["packets_per_period"] == 1


def test_detector_needs_every_duty(tmp_path):
    write_packets(tmp_path, {duty: (1.3e-6, 1.3e-6) for duty in (50, 30, 40)})
    with pytest.raises(WaveformError):
        measure_lines("detector", tmp_path)
