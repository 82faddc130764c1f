#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))

import equations  # noqa: E402
import kernels  # noqa: E402
import measure  # noqa: E402
import parameters as parameter_file  # noqa: E402
import waveform  # noqa: E402

DECKS = ("stage1", "stage2", "ac", "noise", "schmitt", "detector", "damp")
CELL_INCLUDE = re.compile(r"^\.include\s+\$ROOT/circuit/(kw_\w+)\.spice\s*$", re.I)
FIT_BAND = (1e3, 5e6)
SWEEP_STOP_HZ = 20e6
SIMULATION_MINUTES = 10

# units of the schmitt trigger's loads, cross-coupled against diode
SCHMITT_LOAD_RATIO = 6 / 2

# edges of the detector bench: a 125 kHz square from 60 us, gated off at 159.9 us
DETECTOR_EDGES_S = tuple(60e-6 + 4e-6 * index for index in range(25)) + (159.9e-6,)
DETECTOR_SAMPLE_HZ = 100e6


class BenchError(RuntimeError):
    pass


# decks

def deck_text(name, header, netlist, cells):
    try:
        lines = (ROOT / "bench" / f"{name}.spice").read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read bench/{name}.spice: {error.strerror}") from None
    body = []
    for line in lines[1:]:
        match = CELL_INCLUDE.match(line.strip())
        if match and match.group(1) in cells:
            continue
        body.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def simulate(name, folder, header, netlist, cells):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.spice"
    deck.write_text(deck_text(name, header, netlist, cells))
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=SIMULATION_MINUTES * 60)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} ran longer than {SIMULATION_MINUTES} minutes") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*(error|fatal)\b|error:|aborted|timestep too small|failed!", line, re.I)]
    if result.returncode != 0 or bad:
        raise BenchError(f"{name} failed (exit {result.returncode}): {bad[0] if bad else 'see its log'}")
    return log


def printed(log, name):
    values = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log, re.M)
    if len(values) != 1:
        raise BenchError(f"{name} printed {len(values)} times")
    try:
        return float(values[0])
    except ValueError:
        raise BenchError(f"{name} is not a number: {values[0]}") from None


def table(path, columns, stop):
    try:
        return waveform.read(path, columns, stop)
    except waveform.WaveformError as error:
        raise BenchError(str(error)) from None


# tank of the bench fixture

def tank_values():
    values = {}
    units = {"ltank": "inductance_h", "ctank": "capacitance_f", "rtank": "resistance_ohm"}
    for line in (ROOT / "bench" / "tank.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in units:
            values[units[words[0].lower()]] = spice_number(words[3])
    if len(values) != 3:
        raise BenchError("the tank fixture does not hold ltank, ctank and rtank")
    return values


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise BenchError(f"cannot read the spice number {text}")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale[match.group(2)]


def decoder_values():
    source = (ROOT / "rtl" / "kw_manchester.sv").read_text()
    values = {}
    for name, key in (("SAMPLE_DELAY", "sample_delay"), ("EDGE_WINDOW", "edge_window")):
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", source)
        if not match:
            raise BenchError(f"rtl/kw_manchester.sv has no parameter {name}")
        values[key] = int(match.group(1))
    values["clock_hz"] = 1e6
    return values


# stage fits

def fit_stage(frequency, response):
    band = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    frequency, response = frequency[band], response[band]
    phase = np.unwrap(np.angle(response))

    def stage_of(logs):
        return {"gain": math.exp(logs[0]), "highpass_hz": math.exp(logs[1]), "pole_hz": math.exp(logs[2])}

    def residual(logs):
        stage = stage_of(logs)
        model = equations.stage_response(frequency, stage)
        return np.concatenate((np.log(np.abs(model) / np.abs(response)),
                               np.unwrap(np.angle(model)) - phase))

    peak = float(np.max(np.abs(response)))
    lower = float(frequency[np.argmin(np.abs(phase - math.pi / 4))])
    upper = float(frequency[np.argmin(np.abs(phase + math.pi / 4))])
    start = np.log([peak, lower, upper])
    result = least_squares(residual, start, bounds=(start - 5, start + 5))
    if not result.success:
        raise BenchError(f"the stage fit did not converge: {result.message}")
    stage = stage_of(result.x)
    error_db = float(np.max(np.abs(equations.gain_db(equations.stage_response(frequency, stage))
                                   - equations.gain_db(response))))
    return stage, error_db


def front_end(frequency, divider, tank):
    index = int(np.argmin(np.abs(frequency - equations.CARRIER_HZ)))
    admittance = (1 / divider[index] - 1) / equations.tank_impedance(frequency[index], tank)
    return {"conductance_s": float(admittance.real),
            "capacitance_f": float(admittance.imag / (2 * math.pi * frequency[index]))}


# detector from its hold node

def detector_values(data, vdd):
    time, hold, pulse, wake = (data[name] for name in ("time", "v(xdut.hold)", "v(xdut.pulse)", "v(wake)"))
    half = vdd / 2
    pulse_times, pulse_direction = measure.crossings(time, pulse, half)
    starts = pulse_times[pulse_direction > 0]
    ends = pulse_times[pulse_direction < 0]
    wake_times, wake_direction = measure.crossings(time, wake, half)
    asserted = wake_times[wake_direction > 0]
    released = wake_times[wake_direction < 0]
    if starts.size < 4 or ends.size < 4 or asserted.size != 1 or released.size != 1:
        raise BenchError("the detector bench shows too few pulses, or not exactly one assertion and release")

    widths = ends[:starts.size] - starts[:ends.size]
    last_end = ends[-1]
    window = (time > last_end + 0.5e-6) & (time < released[0] - 0.5e-6)
    if np.count_nonzero(window) < 5:
        raise BenchError("the detector releases too soon after its last pulse to read the recharge")
    recharge = float(np.polyfit(time[window], hold[window], 1)[0])

    falling = []
    for start, end in zip(starts, ends):
        at_start, at_end = np.interp([start, end], time, hold)
        if at_end > 0.15 * vdd and end < asserted[0] + 10e-6:
            falling.append((at_end - at_start) / (end - start))
    if len(falling) < 2:
        raise BenchError("fewer than two detector pulses end above the floor")

    return {
        "top_v": float(np.mean(hold[(time > starts[0] - 10e-6) & (time < starts[0] - 0.1e-6)])),
        "recharge_v_per_s": recharge,
        "discharge_v_per_s": recharge - float(np.median(falling)),
        "pulse_s": float(np.median(widths)),
        "assert_v": float(np.interp(asserted[0], time, hold)),
        "release_v": float(np.interp(released[0], time, hold)),
    }


# damping block, as its bench prints it
def damp_values(log):
    return {"threshold_v": printed(log, "threshold_mv") * 1e-3, "dwell_s": printed(log, "dwell_us") * 1e-6,
            "shunt1_ohm": printed(log, "shunt1_kohm") * 1e3, "shunt2_ohm": printed(log, "shunt2_kohm") * 1e3}


# the detector bench replayed through the model's detector
def detector_timing(parameters):
    chain = kernels.Chain({**parameters, "decoder": {**parameters["decoder"], "clock_hz": DETECTOR_SAMPLE_HZ}},
                          DETECTOR_SAMPLE_HZ)
    count = int(260e-6 * DETECTOR_SAMPLE_HZ)
    signal = np.full(count, -1.0)
    level = -1.0
    for edge in DETECTOR_EDGES_S:
        level = -level
        signal[int(round(edge * DETECTOR_SAMPLE_HZ)):] = level
    signal *= max(abs(chain.upper), abs(chain.lower)) * 2
    silent = np.zeros(count)
    wake = kernels.run_numba(silent, silent, signal, chain).wake
    changes = np.nonzero(np.diff(wake.astype(np.int8)))[0] + 1
    if changes.size != 2:
        raise BenchError(f"the model's detector changed {changes.size} times on the detector bench's edges")
    return ((changes[0] / DETECTOR_SAMPLE_HZ - DETECTOR_EDGES_S[0]) * 1e6,
            (changes[1] / DETECTOR_SAMPLE_HZ - DETECTOR_EDGES_S[-1]) * 1e6)


def environment():
    names = ("HEADER", "NETLIST", "DIR", "CORNER", "PROCESS", "VDD", "TEMP", "IREF")
    missing = [f"SIGNOFF_{name}" for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run the model through signoff")
    return {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}


def netlist_cells(path):
    return set(re.findall(r"^\.subckt\s+(\S+)", Path(path).read_text(), re.M | re.I))


def characterise(settings):
    folder = Path(settings["dir"])
    cells = netlist_cells(settings["netlist"])
    vdd = float(settings["vdd"])
    logs = {}
    for name in DECKS:
        logs[name] = simulate(name, folder / name, settings["header"], settings["netlist"], cells)

    tank = tank_values()
    stage1_data = table(folder / "stage1" / "stage1.dat",
                        ("frequency", "gain_re", "gain_im", "input_re", "input_im"), SWEEP_STOP_HZ)
    stage2_data = table(folder / "stage2" / "stage2.dat", ("frequency", "gain_re", "gain_im"), SWEEP_STOP_HZ)
    stage1_frequency = stage1_data["frequency"]
    stage1, stage1_error = fit_stage(stage1_frequency, stage1_data["gain_re"] + 1j * stage1_data["gain_im"])
    stage2, stage2_error = fit_stage(stage2_data["frequency"], stage2_data["gain_re"] + 1j * stage2_data["gain_im"])
    noise_data = table(folder / "noise" / "noise.dat", ("frequency", "inoise_spectrum", "onoise_spectrum"), 1e6)
    detector_data = table(folder / "detector" / "detector.dat",
                          ("time", "v(xdut.hold)", "v(xdut.pulse)", "v(wake)"), 260e-6)

    try:
        record = measure.Record(table(folder / "ac" / "ac.dat", ("frequency", "gain"), 10e6), vdd, None)
        (_, transistor_gain), _ = measure.measure_ac(record)[0]
    except measure.MeasureError as error:
        raise BenchError(f"ac: {error}") from None

    parameters = {
        "corner": {"name": settings["corner"], "process": settings["process"], "vdd": vdd,
                   "temp": float(settings["temp"]), "iref": float(settings["iref"])},
        "tank": tank,
        "front_end": front_end(stage1_frequency, stage1_data["input_re"] + 1j * stage1_data["input_im"], tank),
        "stage1": stage1,
        "stage2": stage2,
        "noise": {"frequency_hz": noise_data["frequency"].tolist(),
                  "density_v_rthz": noise_data["inoise_spectrum"].tolist()},
        "schmitt": {"upper_v": printed(logs["schmitt"], "rise_v"), "lower_v": printed(logs["schmitt"], "fall_v"),
                    "load_ratio": SCHMITT_LOAD_RATIO},
        "detector": detector_values(detector_data, vdd),
        "damp": damp_values(logs["damp"]),
        "decoder": decoder_values(),
        "transistors": {"gain_db": transistor_gain, "noise_uvrms": printed(logs["noise"], "vn_uvrms"),
                        "assert_us": printed(logs["detector"], "assert_us"),
                        "hold_us": printed(logs["detector"], "hold_us")},
        "sources": {"decks": [f"bench/{name}.spice" for name in DECKS], "netlist": settings["netlist"],
                    "fit_error_db": {"stage1": stage1_error, "stage2": stage2_error}},
    }
    parameter_file.save(parameters, folder / "params.json")
    return parameter_file.load(folder / "params.json")


def figures(parameters):
    carrier = equations.CARRIER_HZ
    model_gain = float(equations.gain_db(equations.chain_response(carrier, parameters)))
    transistor_gain = parameters["transistors"]["gain_db"]
    schmitt = parameters["schmitt"]
    assert_us, hold_us = detector_timing(parameters)
    tank, damp = parameters["tank"], parameters["damp"]
    return [
        ("gain_error_db", abs(model_gain - transistor_gain)),
        ("model_gain_db", model_gain),
        ("transistor_gain_db", transistor_gain),
        ("stage1_gain_db", float(equations.gain_db(equations.stage_response(carrier, parameters["stage1"])))),
        ("stage2_gain_db", float(equations.gain_db(equations.stage_response(carrier, parameters["stage2"])))),
        ("model_f3db_khz", upper_corner_hz(parameters) / 1e3),
        ("model_noise_uvrms", equations.integrated_noise(parameters["noise"], 20e3, 1e6) * 1e6),
        ("hysteresis_mv", equations.schmitt_half_width(schmitt) * 1e3),
        ("offset_mv", equations.schmitt_centre(schmitt) * 1e3),
        ("slope_factor", equations.schmitt_slope_factor(equations.schmitt_half_width(schmitt),
                                                         schmitt["load_ratio"], parameters["corner"]["temp"])),
        ("envelope_tau_us", equations.tank_envelope_tau(parameters["tank"]) * 1e6),
        ("model_assert_us", assert_us),
        ("model_hold_us", hold_us),
        ("model_threshold_mv", damp["threshold_v"] * 1e3),
        ("model_dwell_us", damp["dwell_s"] * 1e6),
        ("damp_ratio1", equations.damping_ratio(tank, damp["shunt1_ohm"])),
        ("damp_ratio2", equations.damping_ratio(tank, damp["shunt2_ohm"])),
        ("damped_tau1_us", equations.damped_envelope_tau(tank, damp["shunt1_ohm"]) * 1e6),
        ("damped_tau2_us", equations.damped_envelope_tau(tank, damp["shunt2_ohm"]) * 1e6),
    ]


def upper_corner_hz(parameters):
    frequency = np.geomspace(1e3, 20e6, 4000)
    decibels = equations.gain_db(equations.chain_response(frequency, parameters))
    peak = int(np.argmax(decibels))
    below = np.nonzero(decibels[peak:] < decibels[peak] - 3)[0]
    if below.size == 0:
        raise BenchError("the model's gain never falls 3 dB below its peak")
    return float(frequency[peak + below[0]])


def main():
    try:
        parameters = characterise(environment())
        values = figures(parameters)
    except (BenchError, parameter_file.ParameterError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {measure.format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
