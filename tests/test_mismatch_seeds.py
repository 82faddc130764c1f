import mismatch_seeds


def run_folder(tmp_path, seed=7, post=None, log=""):
    folder = tmp_path / "hot_low_sample_1"
    folder.mkdir()
    (folder / "run.sp").write_text(f"* run at hot_low\n.option seed={seed} \n.temp 125\n")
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


def test_missing_figure_fails(tmp_path):
    folder = run_folder(tmp_path, post="quiet_transitions = 0\nmeasure: valid never strobes\n")
    seed, values, status = mismatch_seeds.outcome(folder)
    assert seed == 7
    assert status.startswith("no bit_errors swing_mv")
    assert values["bit_errors"] is None


def test_voided_run_fails(tmp_path):
    folder = run_folder(tmp_path, log="Error: timestep too small\n")
    assert mismatch_seeds.outcome(folder)[2] == "run voided: Error: timestep too small"


def test_missing_folder_fails(tmp_path):
    assert mismatch_seeds.outcome(tmp_path / "absent") == (None, {}, "no run folder")
