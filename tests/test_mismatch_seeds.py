import numpy as np

import mismatch_seeds


def run_folder(tmp_path, seed=7, post=None, log=""):
    folder = tmp_path / "hot_low_sample_1"
    folder.mkdir()
    (folder / "run.sp").write_text(f"* run at hot_low\n.option seed={seed} \n.temp 125\n.param vdd=1.62\n")
    (folder / "run.log").write_text(log)
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


def test_clean_seed_decodes(tmp_path):
    folder = run_folder(tmp_path, post="quiet_transitions = 0\nbit_errors = 0\nswing_mv = 212.4\n")
    seed, values, status = mismatch_seeds.outcome(folder)
    assert (seed, status) == (7, "decoded")
    assert values["swing_mv"] == 212.4


def test_bit_errors_fail(tmp_path):
    folder = run_folder(tmp_path, post="quiet_transitions = 0\nbit_errors = 1\nswing_mv = 90\n")
    assert mismatch_seeds.outcome(folder)[2] == "bit errors"


def test_false_wake_fails(tmp_path):
    folder = run_folder(tmp_path, post="quiet_transitions = 2\nbit_errors = 0\nswing_mv = 90\n")
    assert mismatch_seeds.outcome(folder)[2] == "false wake"


def test_silent_seed_fails_without_record(tmp_path):
    folder = run_folder(tmp_path, post="measure: valid never strobes\n")
    seed, values, status = mismatch_seeds.outcome(folder)
    assert (seed, status) == (7, "failed: valid never strobes")
    assert values["bit_errors"] is None and values["swing_mv"] is None


def test_silent_seed_keeps_its_swing(tmp_path):
    folder = run_folder(tmp_path, post="measure: valid never strobes\n")
    time = np.linspace(0, 1.1e-3, 1101)
    swing = 0.03 * np.sin(2 * np.pi * 125e3 * time) * (time > 0.6e-3)
    rows = [" time v(wake) v(data) v(valid) schm"]
    rows += [f" {t:.9e} 0 0 0 {value:.9e}" for t, value in zip(time, swing)]
    (folder / "mismatch.dat").write_text("\n".join(rows) + "\n")
    seed, values, status = mismatch_seeds.outcome(folder)
    assert status == "failed: valid never strobes"
    assert values["bit_errors"] is None and values["quiet_transitions"] == 0
    assert abs(values["swing_mv"] - 30) < 0.1


def test_cut_record_leaves_swing_empty(tmp_path):
    folder = run_folder(tmp_path, post="measure: valid never strobes\n")
    (folder / "mismatch.dat").write_text(" time v(wake) v(data) v(valid) schm\n 0 0 0 0 0\n 5e-4 0 0 0 0\n")
    assert mismatch_seeds.outcome(folder)[1]["swing_mv"] is None


def test_voided_run_fails(tmp_path):
    folder = run_folder(tmp_path, log="Error: timestep too small\n")
    assert mismatch_seeds.outcome(folder)[2] == "run voided: Error: timestep too small"


def test_missing_folder_fails(tmp_path):
    assert mismatch_seeds.outcome(tmp_path / "absent") == (None, {}, "no run folder")


def test_first_wake_read_from_record(tmp_path):
    folder = run_folder(tmp_path, post="quiet_transitions = 0\nbit_errors = 0\nswing_mv = 90\n")
    time = np.linspace(0, 1.1e-3, 1101)
    wake = 1.62 * (time > 660e-6)
    rows = [" time v(wake) v(data) v(valid) schm"]
    rows += [f" {t:.9e} {level:.9e} 0 0 0" for t, level in zip(time, wake)]
    (folder / "mismatch.dat").write_text("\n".join(rows) + "\n")
    seed, values, status = mismatch_seeds.outcome(folder)
    assert status == "decoded"
    assert abs(values["first_wake_us"] - 660.5) < 0.6


def test_strong_seed_decodes(tmp_path):
    folder = run_folder(tmp_path, post="delivered bits: 1 0 1 0 0 1 0\nbit_errors = 0\nfirst_assert_us = 237.5\n"
                                       "extra_wake_edges = 0\ndamp_steps = 2\n")
    seed, values, status = mismatch_seeds.strong_outcome(folder)
    assert (seed, status) == (7, "decoded")
    assert values["damp_steps"] == 2


def test_strong_extra_edges_fail(tmp_path):
    folder = run_folder(tmp_path, post="bit_errors = 0\nfirst_assert_us = 237.5\nextra_wake_edges = 2\ndamp_steps = 2\n")
    assert mismatch_seeds.strong_outcome(folder)[2] == "+2 wake edges against the envelope"


def test_strong_silent_seed_fails(tmp_path):
    folder = run_folder(tmp_path, post="measure: valid never strobes\n")
    assert mismatch_seeds.strong_outcome(folder)[2] == "failed: valid never strobes"
