import copy
import csv
import json
import math

import numpy as np
import pytest

import characterise
import equations
import kernels
import parameters as parameter_file
import records
from parameters import ParameterError

TANK = {"inductance_h": 4.7e-3, "capacitance_f": 345e-12, "resistance_ohm": 36.9e3}
CASES = characterise.ROOT / "tests" / "cases"


def example_parameters():
    frequency = np.geomspace(20e3, 1e6, 30)
    return {
        "corner": {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27.0, "iref": 1e-6},
        "tank": dict(TANK),
        "front_end": {"conductance_s": 3e-7, "capacitance_f": 5e-13},
        "stage1": {"gain": 14.0, "highpass_hz": 560.0, "pole_hz": 1.3e6},
        "stage2": {"gain": 16.0, "highpass_hz": 2300.0, "pole_hz": 5.5e6},
        "noise": {"frequency_hz": frequency.tolist(), "density_v_rthz": [18e-9] * frequency.size},
        "schmitt": {"upper_v": 0.050, "lower_v": -0.048, "load_ratio": 3.0},
        "detector": {"top_v": 1.8, "recharge_v_per_s": 0.046e6, "discharge_v_per_s": 0.31e6, "pulse_s": 1.3e-6,
                     "assert_v": 0.47, "release_v": 0.82},
        "damp": {"threshold_v": 0.3, "dwell_s": 30e-6, "shunt1_ohm": 18.4e3, "shunt2_ohm": 4.6e3},
        "decoder": {"clock_hz": 1e6, "sample_delay": 188, "edge_window": 125},
        "transistors": {"gain_db": 47.2, "noise_uvrms": 17.6, "assert_us": 20.5, "hold_us": 18.9},
    }


def quiet_parameters(**damp):
    parameters = parameter_file.validate(example_parameters())
    parameters["noise"]["density_v_rthz"] = [1e-12] * len(parameters["noise"]["frequency_hz"])
    parameters["damp"].update(damp)
    return parameters


# both kernels, which must agree on every output
def run_both(keying, carrier, background, chain):
    fast = kernels.run_numba(keying, carrier, background, chain)
    plain = kernels.run_numpy(keying, carrier, background, chain)
    for name, first, second in zip(kernels.Outcome._fields, fast, plain):
        np.testing.assert_array_equal(first, second, err_msg=name)
    return fast


# known answers

def test_single_pole_is_three_db_down_at_its_pole():
    stage = {"gain": 10.0, "highpass_hz": 1.0, "pole_hz": 1e6}
    response = equations.stage_response(1e6, stage)
    assert equations.gain_db(response) == pytest.approx(20 - 3.0103, abs=0.01)
    assert math.degrees(np.angle(response)) == pytest.approx(-45, abs=0.1)


def test_high_pass_leads_by_45_degrees_at_its_corner():
    response = equations.high_pass(560.0, 560.0)
    assert abs(response) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert math.degrees(np.angle(response)) == pytest.approx(45, abs=1e-9)


def test_tank_has_q_10_at_125_khz_and_a_25_us_envelope():
    assert equations.tank_resonance_hz(TANK) == pytest.approx(124.9e3, rel=2e-3)
    assert equations.tank_q(TANK) == pytest.approx(10.0, rel=1e-2)
    assert equations.tank_envelope_tau(TANK) == pytest.approx(25.46e-6, rel=1e-3)


def test_tank_envelope_reaches_one_minus_one_over_e_after_tau():
    tau = equations.tank_envelope_tau(TANK)
    sample = tau / 1000
    envelope = equations.tank_envelope(np.ones(3000), sample, tau)
    assert envelope[999] == pytest.approx(1 - math.exp(-1), abs=1e-3)
    assert envelope[-1] == pytest.approx(1 - math.exp(-3), abs=1e-3)


def test_tank_impedance_is_its_resistance_at_resonance():
    impedance = equations.tank_impedance(equations.tank_resonance_hz(TANK), TANK)
    assert abs(impedance) == pytest.approx(TANK["resistance_ohm"], rel=1e-6)


def test_hysteresis_from_the_load_ratio():
    # a slope factor of 1.5 at 27 C with loads in the ratio 3
    assert equations.schmitt_hysteresis(3.0, 1.5, 27.0) == pytest.approx(1.5 * 0.025865 * math.log(3), rel=1e-3)
    assert equations.schmitt_hysteresis(3.0, 1.5, 27.0) == pytest.approx(42.62e-3, rel=1e-3)
    assert equations.schmitt_hysteresis(1 / 3, 1.5, 27.0) < 0
    assert equations.schmitt_slope_factor(42.62e-3, 3.0, 27.0) == pytest.approx(1.5, rel=1e-3)


def test_schmitt_centre_and_half_width_keep_their_signs():
    schmitt = {"upper_v": 0.052, "lower_v": -0.046}
    assert equations.schmitt_centre(schmitt) == pytest.approx(0.003)
    assert equations.schmitt_half_width(schmitt) == pytest.approx(0.049)


def test_envelope_delays_follow_the_overdrive():
    tau = 25e-6
    rise, fall = equations.envelope_delays(2.0, tau)
    assert rise == pytest.approx(tau * math.log(2))
    assert fall == pytest.approx(tau * math.log(2))
    assert equations.envelope_delays(0.9, tau)[0] == math.inf


def test_white_noise_integrates_to_density_times_root_bandwidth():
    noise = {"frequency_hz": [20e3, 1e6], "density_v_rthz": [10e-9, 10e-9]}
    assert equations.integrated_noise(noise, 20e3, 1e6) == pytest.approx(10e-9 * math.sqrt(980e3), rel=1e-4)


def test_noise_source_matches_its_density():
    parameters = parameter_file.validate(example_parameters())
    source = records.NoiseSource(parameters, 2**18)
    noise = source.draw(8, np.random.default_rng(3))
    expected = records.crossing_rate(parameters)[1]
    assert np.std(noise) == pytest.approx(expected, rel=0.05)


# stage fit

def test_stage_fit_recovers_a_first_order_stage():
    stage = {"gain": 12.5, "highpass_hz": 800.0, "pole_hz": 1.5e6}
    frequency = np.geomspace(100, 20e6, 120)
    fitted, error_db = characterise.fit_stage(frequency, equations.stage_response(frequency, stage))
    assert fitted["gain"] == pytest.approx(12.5, rel=1e-3)
    assert fitted["highpass_hz"] == pytest.approx(800.0, rel=1e-3)
    assert fitted["pole_hz"] == pytest.approx(1.5e6, rel=1e-3)
    assert error_db < 1e-3


def test_front_end_admittance_from_the_divider():
    front = {"conductance_s": 2e-7, "capacitance_f": 0.6e-12}
    frequency = np.array([100e3, 125e3, 150e3])
    divider = equations.input_divider(frequency, TANK, front)
    recovered = characterise.front_end(frequency, divider, TANK)
    assert recovered["conductance_s"] == pytest.approx(2e-7, rel=1e-6)
    assert recovered["capacitance_f"] == pytest.approx(0.6e-12, rel=1e-6)


def test_damping_figures_from_the_bench_log():
    damp = characterise.damp_values((CASES / "model_damp.log").read_text())
    assert damp == pytest.approx({"threshold_v": 0.3, "dwell_s": 30.028e-6, "shunt1_ohm": 18.4e3,
                                  "shunt2_ohm": 4.6e3})
    parameters = parameter_file.validate({**example_parameters(), "damp": damp})
    figures = dict(characterise.figures(parameters))
    assert figures["model_threshold_mv"] == pytest.approx(300.0)
    assert figures["model_dwell_us"] == pytest.approx(30.028)
    assert figures["damp_ratio1"] == pytest.approx((36.9 + 18.4) / 18.4)
    assert figures["damp_ratio2"] == pytest.approx((36.9 + 4.6) / 4.6)
    assert figures["damped_tau2_us"] == pytest.approx(25.461 * 4.6 / 41.5, rel=1e-3)


@pytest.mark.parametrize("name, message", [
    ("model_damp_truncated.log", "dwell_us printed 0 times"),
    ("model_damp_doubled.log", "shunt1_kohm printed 2 times"),
])
def test_broken_damping_log_fails(name, message):
    with pytest.raises(characterise.BenchError, match=message):
        characterise.damp_values((CASES / name).read_text())


def test_nan_damping_figure_fails():
    damp = characterise.damp_values((CASES / "model_damp_nan.log").read_text())
    with pytest.raises(ParameterError, match="damp.dwell_s is not a finite number"):
        parameter_file.validate({**example_parameters(), "damp": damp})


def test_deck_keeps_the_top_level_and_drops_listed_cells():
    text = characterise.deck_text("ac", "/run/header.spice", "/run/cells.spice", {"kw_amp1", "kw_bias"})
    lines = text.splitlines()
    assert lines[1] == ".include /run/header.spice"
    assert lines[2] == ".include /run/cells.spice"
    assert any(line.endswith("circuit/kobwake.spice") for line in lines)
    assert "$ROOT" not in text


# kernels

def test_kernels_agree_on_noisy_bursts_with_steps_engaging():
    parameters = parameter_file.validate(example_parameters())
    chain = kernels.Chain(parameters, records.SAMPLE_HZ)
    rng = np.random.default_rng(5)
    bits = rng.integers(0, 2, size=(4, records.DATA_BITS))
    engaged = {}
    for amplitude in (0.4e-3, 1e-3, 6e-3, 0.05, 1.0):
        for row in zip(*records.burst_stimulus(parameters, bits, amplitude, rng)):
            engaged[amplitude] = run_both(*row, chain).engaged
    assert list(engaged[1e-3]) == [-1, -1]
    assert engaged[6e-3][0] >= 0 and engaged[6e-3][1] == -1
    assert all(engaged[1.0] >= 0)


def test_clean_burst_decodes_its_bits():
    parameters = quiet_parameters()
    chain = kernels.Chain(parameters, records.SAMPLE_HZ)
    expected = [1, 0, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 0, 1]
    row = [stimulus[0] for stimulus in records.burst_stimulus(parameters, [expected], 1e-3, np.random.default_rng(1))]
    outcome = kernels.run_numba(*row, chain)
    assert list(outcome.strobe_bit) == expected
    assert records.bit_errors(outcome.strobe_tick, outcome.strobe_bit, expected,
                              records.burst_end_tick(chain, expected)) == 0


def test_swapped_chips_decode_inverted():
    parameters = quiet_parameters()
    chain = kernels.Chain(parameters, records.SAMPLE_HZ)
    expected = [1, 0, 1, 0, 0, 1, 0]
    row = [stimulus[0] for stimulus in records.burst_stimulus(parameters, [expected], 1e-3, np.random.default_rng(1))]
    inverted = [1 - bit for bit in expected]
    outcome = kernels.run_numba(*row, chain)
    assert records.bit_errors(outcome.strobe_tick, outcome.strobe_bit, inverted,
                              records.burst_end_tick(chain, expected)) > 0


def test_detector_replay_matches_its_equations():
    parameters = parameter_file.validate(example_parameters())
    assert_us, hold_us = characterise.detector_timing(parameters)
    # net fall per 4 us edge is 0.31 * 1.3 - 0.046 * 4 = 0.219 V from 1.8 V to 0.47 V
    assert 20 < assert_us < 26
    assert hold_us == pytest.approx(equations.detector_hold_s(parameters["detector"]) * 1e6, abs=1.0)


def test_below_threshold_carrier_never_wakes():
    parameters = parameter_file.validate(example_parameters())
    chain = kernels.Chain(parameters, records.SAMPLE_HZ)
    row = [stimulus[0] for stimulus in records.burst_stimulus(parameters, [[1, 0, 1]], 0.1e-3,
                                                                np.random.default_rng(2))]
    outcome = kernels.run_numba(*row, chain)
    assert not outcome.wake.any()
    assert outcome.strobe_tick.size == 0


def test_noise_above_the_trips_gives_false_wakes():
    parameters = parameter_file.validate(example_parameters())
    parameters["noise"]["density_v_rthz"] = [600e-9] * len(parameters["noise"]["frequency_hz"])
    wakes, seconds, _ = records.false_wakes(parameters, 0.05, np.random.default_rng(4), segment_s=0.05)
    assert seconds == pytest.approx(0.05)
    assert wakes > 0


# about 4.6 mVrms of noise against a threshold of 300 mV, then 5 mV
def test_false_wake_record_counts_the_steps_that_noise_engages():
    parameters = parameter_file.validate(example_parameters())
    assert records.false_wakes(parameters, 0.02, np.random.default_rng(4), segment_s=0.01)[2] == 0
    parameters["damp"]["threshold_v"] = 0.005
    assert records.false_wakes(parameters, 0.02, np.random.default_rng(4), segment_s=0.01)[2] == 4


# damping steps

def test_damping_divides_amplitude_and_time_constant_by_k():
    # a shunt of Rt / 2 leaves Rt / 3, so k = 3
    shunt = TANK["resistance_ohm"] / 2
    assert equations.damping_ratio(TANK, shunt) == pytest.approx(3.0)
    assert equations.damped_level(TANK, shunt) == pytest.approx(1 / 3)
    assert equations.damped_envelope_tau(TANK, shunt) == pytest.approx(equations.tank_envelope_tau(TANK) / 3)
    assert equations.damping_ratio(TANK, 18.4e3) == pytest.approx(55.3 / 18.4)


def spikes(count, samples, height=1.0):
    background = np.zeros(count)
    background[list(samples)] = height
    return background


def test_no_step_below_the_threshold():
    chain = kernels.Chain(quiet_parameters(), records.SAMPLE_HZ)
    count = 8000
    carrier = 0.299 * np.sin(2 * math.pi * equations.CARRIER_HZ * np.arange(count) / records.SAMPLE_HZ)
    background = spikes(count, [20, 7000], chain.threshold)
    outcome = run_both(np.ones(count), carrier, background, chain)
    assert outcome.envelope[-1] == pytest.approx(1.0, abs=1e-6)
    assert list(outcome.engaged) == [-1, -1]


def test_step_one_at_the_first_sample_above_the_threshold():
    chain = kernels.Chain(quiet_parameters(), records.SAMPLE_HZ)
    ramp = np.concatenate((np.linspace(0.0, 0.4, 401), np.zeros(2000)))
    silent = np.zeros(ramp.size)
    outcome = run_both(silent, silent, ramp, chain)
    assert outcome.engaged[0] == 301
    assert outcome.engaged[1] == -1


def test_step_two_only_after_the_dwell():
    chain = kernels.Chain(quiet_parameters(), records.SAMPLE_HZ)
    assert chain.dwell_samples == 120
    silent = np.zeros(3000)
    outcome = run_both(silent, silent, spikes(3000, [1000, 1001, 1060, 1119, 1120, 1500]), chain)
    assert list(outcome.engaged) == [1000, 1120]
    outcome = run_both(silent, silent, spikes(3000, [1000, 1060, 1119]), chain)
    assert list(outcome.engaged) == [1000, -1]


def test_steps_divide_the_envelope_and_its_time_constant():
    tank = TANK["resistance_ohm"]
    chain = kernels.Chain(quiet_parameters(threshold_v=2.0, shunt1_ohm=tank / 2, shunt2_ohm=tank / 8),
                          records.SAMPLE_HZ)
    tau_samples = equations.tank_envelope_tau(TANK) * records.SAMPLE_HZ
    count = 3000
    keying = np.zeros(count)
    keying[500:] = 1
    ones = np.ones(count)

    # each run engages its steps with spikes before the carrier starts
    for engaging, ratio in (([], 1), ([10], 3), ([10, 200], 9)):
        outcome = run_both(keying, ones, spikes(count, engaging, 10.0), chain)
        assert list(outcome.engaged) == engaging + [-1] * (2 - len(engaging))
        envelope = outcome.envelope[500:]
        assert envelope[-1] == pytest.approx(1 / ratio, rel=1e-3 if ratio > 1 else 0.2)
        settled = np.argmax(envelope > (1 - math.exp(-1)) / ratio)
        assert settled == pytest.approx(tau_samples / ratio, abs=1.0)


def test_envelope_relaxes_from_its_level_when_a_step_engages():
    tank = TANK["resistance_ohm"]
    chain = kernels.Chain(quiet_parameters(threshold_v=0.5, shunt1_ohm=tank / 2, shunt2_ohm=tank / 8),
                          records.SAMPLE_HZ)
    count = 2000
    ones = np.ones(count)
    outcome = run_both(ones, ones, np.zeros(count), chain)
    first = outcome.engaged[0]
    tau_samples = equations.tank_envelope_tau(TANK) * records.SAMPLE_HZ
    assert first == pytest.approx(tau_samples * math.log(2), abs=1.0)
    level = outcome.envelope[first]
    later = outcome.envelope[first + np.arange(0, 200, 40)]
    expected = 1 / 3 + (level - 1 / 3) * np.exp(-3 * np.arange(0, 200, 40) / tau_samples)
    np.testing.assert_allclose(later, expected, atol=2e-3)
    assert outcome.engaged[1] == -1


def test_damping_decodes_a_burst_at_one_volt():
    expected = [1, 0, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 0, 1]
    for damp, decodes in (({}, True), ({"shunt1_ohm": 1e12, "shunt2_ohm": 0.9e12}, False)):
        parameters = quiet_parameters(**damp)
        chain = kernels.Chain(parameters, records.SAMPLE_HZ)
        row = [stimulus[0] for stimulus in records.burst_stimulus(parameters, [expected], 1.0,
                                                                    np.random.default_rng(1))]
        outcome = kernels.run_numba(*row, chain)
        errors = records.bit_errors(outcome.strobe_tick, outcome.strobe_bit, expected,
                                    records.burst_end_tick(chain, expected))
        assert (errors == 0) == decodes


# parameter file

def test_parameter_file_round_trips(tmp_path):
    path = tmp_path / "params.json"
    parameter_file.save(example_parameters(), path)
    loaded = parameter_file.load(path)
    assert loaded["stage1"]["gain"] == 14.0
    assert loaded["decoder"]["sample_delay"] == 188


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="cannot read"):
        parameter_file.load(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(example_parameters())[:-40])
    with pytest.raises(ParameterError, match="not valid json"):
        parameter_file.load(path)


@pytest.mark.parametrize("group, field, value, message", [
    ("stage1", "gain", None, "is missing"),
    ("stage2", "pole_hz", "fast", "not a finite number"),
    ("detector", "recharge_v_per_s", float("nan"), "not a finite number"),
    ("tank", "resistance_ohm", -36.9e3, "not positive"),
    ("schmitt", "upper_v", -0.06, "not above"),
    ("detector", "release_v", 0.3, "not above"),
    ("damp", "threshold_v", -0.3, "not positive"),
    ("damp", "shunt2_ohm", 18.4e3, "not below"),
])
def test_bad_parameter_fails(group, field, value, message):
    parameters = copy.deepcopy(example_parameters())
    if value is None:
        del parameters[group][field]
    else:
        parameters[group][field] = value
    with pytest.raises(ParameterError, match=message):
        parameter_file.validate(parameters)


def test_parameter_case_file_loads():
    assert parameter_file.load(CASES / "model_params.json")["damp"]["shunt2_ohm"] == 4.6e3


@pytest.mark.parametrize("field", ["threshold_v", "dwell_s", "shunt1_ohm", "shunt2_ohm"])
def test_parameter_file_missing_a_damping_field_fails(tmp_path, field):
    parameters = json.loads((CASES / "model_params.json").read_text())
    del parameters["damp"][field]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(parameters))
    with pytest.raises(ParameterError, match=f"damp.{field} is missing"):
        parameter_file.load(path)


def test_parameter_file_without_damping_fails(tmp_path):
    parameters = json.loads((CASES / "model_params.json").read_text())
    del parameters["damp"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(parameters))
    with pytest.raises(ParameterError, match="group damp is missing"):
        parameter_file.load(path)


def test_records_refuse_a_missing_parameter_file(tmp_path, capsys):
    status = records.main(["ber", "--params", str(tmp_path / "absent.json"), "--output", str(tmp_path / "out.csv")])
    assert status == 1
    assert "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "out.csv").exists()


@pytest.mark.parametrize("record, options", [
    ("false-wake", ["--seconds", "0.02"]),
    ("ber", ["--bursts", "1"]),
])
def test_record_rows_have_the_header_fields(tmp_path, monkeypatch, record, options):
    monkeypatch.setattr(records, "AMPLITUDES_MVPP", (1.0,))
    monkeypatch.setattr(records, "false_wakes", lambda parameters, seconds, rng: (0, seconds, 0))
    path = tmp_path / "params.json"
    parameter_file.save(example_parameters(), path)
    output = tmp_path / "record.csv"
    assert records.main([record, "--params", str(path), "--output", str(output), *options]) == 0
    lines = [line for line in output.read_text().splitlines() if not line.startswith("#")]
    table = list(csv.reader(lines))
    assert len(table) == 2
    assert len(table[1]) == len(table[0])


def test_missing_deck_fails():
    with pytest.raises(characterise.BenchError, match="cannot read bench/absent.spice"):
        characterise.deck_text("absent", "/run/header.spice", "/run/cells.spice", set())


def test_characterise_refuses_to_run_outside_signoff(monkeypatch):
    for name in ("HEADER", "NETLIST", "DIR"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    with pytest.raises(characterise.BenchError, match="not set"):
        characterise.environment()
