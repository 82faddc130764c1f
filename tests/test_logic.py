import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tb" / "logic.py"
CASES = ROOT / "tests" / "cases"

# tb is no package, and "logic" is too common a name to put on sys.path
specification = importlib.util.spec_from_file_location("kobwake_logic", SCRIPT)
logic = importlib.util.module_from_spec(specification)
specification.loader.exec_module(logic)
LogicError = logic.LogicError


def case_bench(name):
    return logic.Testbench(name, CASES / f"{name}.sv", "failures", ("bursts",), ("bursts",))


def run_script(*arguments, environment=None):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment or {})
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, capture_output=True,
                          text=True, env=env, timeout=300)


# summary lines

def test_clean_decoder_log():
    values = logic.read_log(CASES / "logic_decoder_clean.log", logic.DECODER)
    assert values == {"failures": 0, "bursts": 300, "bits": 5764, "glitches": 149, "resets": 19, "seed": 1}


def test_failures_are_counted():
    assert logic.read_log(CASES / "logic_decoder_failures.log", logic.DECODER)["failures"] == 3


def test_clean_reset_log():
    values = logic.read_log(CASES / "logic_reset_clean.log", logic.RESET)
    assert values["reset_unknowns"] == 0
    assert values["checks"] == 272902


def test_unknowns_are_counted():
    assert logic.read_log(CASES / "logic_reset_unknowns.log", logic.RESET)["reset_unknowns"] == 2


@pytest.mark.parametrize(
    "name, message",
    [
        ("logic_decoder_truncated.log", "no summary"),
        ("logic_decoder_cut_summary.log", "unreadable"),
        ("logic_decoder_garbled.log", "unreadable"),
        ("logic_decoder_doubled.log", "2 summary lines"),
        ("logic_decoder_stray.log", "2 summary lines"),
        ("logic_decoder_empty_run.log", "nothing was checked"),
        ("logic_reset_clean.log", "no summary"),
        ("logic_missing.log", "cannot read"),
    ],
    ids=["truncated", "cut summary", "garbled", "doubled", "stray figure", "empty run", "other bench", "missing"],
)
def test_unreadable_decoder_log(name, message):
    with pytest.raises(LogicError, match=message):
        logic.read_log(CASES / name, logic.DECODER)


def test_decoder_log_is_no_reset_log():
    with pytest.raises(LogicError, match="no summary"):
        logic.read_log(CASES / "logic_decoder_clean.log", logic.RESET)


# runs that cannot be read

def test_compile_error(tmp_path):
    with pytest.raises(LogicError, match="iverilog exited"):
        logic.run_bench(case_bench("logic_broken_tb"), tmp_path)


def test_stop_before_summary(tmp_path):
    with pytest.raises(LogicError, match="no summary"):
        logic.run_bench(case_bench("logic_silent_tb"), tmp_path)
    assert "stopped before its summary" in (tmp_path / "logic_silent_tb.log").read_text()


def test_hung_simulation(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "WALL_CLOCK_S", 3)
    with pytest.raises(LogicError, match="longer than 3 s"):
        logic.run_bench(case_bench("logic_hung_tb"), tmp_path)


def test_missing_simulator(tmp_path):
    result = run_script(environment={"SIGNOFF_DIR": str(tmp_path), "PATH": str(tmp_path)})
    assert result.returncode != 0
    assert result.stdout == ""
    assert "iverilog is not on PATH" in result.stderr


# figures

def test_failures_make_a_valid_run(tmp_path, monkeypatch, capsys):
    logs = {"kw_manchester_tb": "logic_decoder_failures.log", "kw_manchester_reset_tb": "logic_reset_unknowns.log"}

    def run_bench(bench, folder, plusargs):
        return logic.read_log(CASES / logs[bench.top], bench)

    monkeypatch.setattr(logic, "run_bench", run_bench)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["logic.py"])
    assert logic.main() == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 3", "reset_unknowns = 2"]


def test_one_unreadable_run_prints_no_figure(tmp_path, monkeypatch, capsys):
    # the reset testbench finds no summary of its own in the decoder's log
    def run_bench(bench, folder, plusargs):
        return logic.read_log(CASES / "logic_decoder_clean.log", bench)

    monkeypatch.setattr(logic, "run_bench", run_bench)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["logic.py"])
    assert logic.main() == 1
    assert capsys.readouterr().out == ""


def test_real_testbenches(tmp_path):
    result = run_script(environment={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "reset_unknowns = 0"]
    for name in ("kw_manchester_tb.log", "kw_manchester_reset_tb.log"):
        assert (tmp_path / name).is_file()
