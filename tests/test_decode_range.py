import decode_range

FIGURES = "delivered bits: 1 0 1\nbit_errors = 0\nfirst_assert_us = 261.3\nextra_wake_edges = {edges}\ndamp_steps = 2\n"


def run_folder(tmp_path, post=None, log=None):
    folder = tmp_path / "slow_cold_amplitude_2.71e-08"
    folder.mkdir()
    if log is not None:
        (folder / "run.log").write_text(log)
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


def test_clean_point_decodes(tmp_path):
    folder = run_folder(tmp_path, post=FIGURES.format(edges=0), log="")
    assert decode_range.outcome(folder) == (0, 2, "decoded")


def test_extra_edges_fail_a_point_without_bit_errors(tmp_path):
    folder = run_folder(tmp_path, post=FIGURES.format(edges=2), log="")
    assert decode_range.outcome(folder) == (0, 2, "+2 wake edges against the envelope")


def test_lost_edges_fail_a_point_too(tmp_path):
    folder = run_folder(tmp_path, post=FIGURES.format(edges=-1), log="")
    assert decode_range.outcome(folder)[2] == "-1 wake edges against the envelope"


def test_time_out_is_a_failure_with_its_reason(tmp_path):
    folder = run_folder(tmp_path, log="Circuit: kobwake decode_strong\n")
    reason = "timed out after 30 minutes"
    assert decode_range.outcome(folder, reason) == (None, None, "failed: " + reason)


def test_voided_run_is_a_failure(tmp_path):
    folder = run_folder(tmp_path, log="Error: time reversal in Icarus Shim VPI\n")
    assert decode_range.outcome(folder)[2] == "failed: run voided: Error: time reversal in Icarus Shim VPI"


def test_silent_stop_is_a_failure(tmp_path):
    folder = run_folder(tmp_path, log="Circuit: kobwake decode_strong\n")
    errors, steps, status = decode_range.outcome(folder)
    assert (errors, steps) == (None, None)
    assert status.startswith("failed: ")


def test_missing_folder_is_a_failure(tmp_path):
    assert decode_range.outcome(tmp_path / "absent")[2] == "failed: no run folder"


def test_measurement_error_is_the_reason(tmp_path):
    folder = run_folder(tmp_path, post="measure: valid never strobes\n", log="")
    assert decode_range.outcome(folder)[2] == "failed: measure: valid never strobes"


def test_signoff_lines_are_read_for_the_corner_alone():
    text = (
        "decode_strong slow_cold amplitude=2.71e-08: bit_errors=0, extra_wake_edges=0\n"
        "decode_strong slow_cold amplitude=6.775e-09: timed out after 30 minutes; see build/x/run.log\n"
        "decode_strong tt amplitude=6.775e-09: the post of bench decode_strong exited with 1\n"
        "row decode_strong, failed at slow_cold amplitude=6.775e-09\n"
    )
    said = decode_range.said_by_signoff(text, "slow_cold")
    assert said == {
        "2.71e-08": "bit_errors=0, extra_wake_edges=0",
        "6.775e-09": "timed out after 30 minutes",
    }


def test_amplitude_matches_the_run_folder_name():
    assert decode_range.amplitude(2) == "2.71e-08"
    assert decode_range.amplitude(0.5) == "6.775e-09"
