import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# flow/ is no package, so the script is loaded by its path
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)
FlowError = flow_run.FlowError


def case(name):
    return (CASES / name).read_text(encoding="utf-8")


# slack

@pytest.mark.parametrize("name", ["flow_slack_slow_worst.log", "flow_slack_fast_worst.log"])
def test_worst_slack_over_corners(name):
    slacks = flow_run.worst_slacks(case(name))
    assert slacks == {"setup": pytest.approx(-0.25), "hold": pytest.approx(0.2141)}


@pytest.mark.parametrize(
    "name, message",
    [
        ("flow_slack_truncated.log", "no slack for hold at fast"),
        ("flow_slack_garbled.log", "not a number"),
        ("flow_slack_no_path.log", "no hold path"),
    ],
)
def test_unreadable_slack_report(name, message):
    with pytest.raises(FlowError, match=message):
        flow_run.worst_slacks(case(name))


def test_empty_slack_report():
    with pytest.raises(FlowError, match="no slack"):
        flow_run.worst_slacks("")


def test_repeated_slack_line():
    text = case("flow_slack_slow_worst.log") + "slack setup fast 5.0\n"
    with pytest.raises(FlowError, match="twice"):
        flow_run.worst_slacks(text)


def test_unknown_corner():
    text = case("flow_slack_slow_worst.log") + "slack setup typical 5.0\n"
    with pytest.raises(FlowError, match="unexpected"):
        flow_run.worst_slacks(text)


# route violations

def test_three_violations():
    assert flow_run.count_violations(case("flow_drc_three.rpt")) == 3


def test_clean_route():
    assert flow_run.count_violations(case("flow_drc_empty.rpt")) == 0


@pytest.mark.parametrize(
    "name, message",
    [
        ("flow_drc_truncated.rpt", "cut short"),
        ("flow_drc_garbled.rpt", "unexpected line"),
    ],
)
def test_unreadable_drc_report(name, message):
    with pytest.raises(FlowError, match=message):
        flow_run.count_violations(case(name))


def test_missing_drc_report(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        flow_run.read_file(tmp_path / "5_route_drc.rpt")


# flow variables

def test_make_variables():
    text = "RESULTS_DIR: ./results/sky130hd/kw_manchester/base\nSLOW_LIB_FILES: /lib/ss.lib\n"
    values = flow_run.make_variables(text, ("RESULTS_DIR", "SLOW_LIB_FILES"))
    assert values["RESULTS_DIR"] == "./results/sky130hd/kw_manchester/base"


def test_empty_make_variable():
    with pytest.raises(FlowError, match="FAST_LIB_FILES"):
        flow_run.make_variables("SLOW_LIB_FILES: /lib/ss.lib\nFAST_LIB_FILES: \n", ("SLOW_LIB_FILES", "FAST_LIB_FILES"))


# a run that cannot start prints no figure

def test_missing_flow_home(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow_run.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "FLOW_HOME" in captured.err


def test_flow_home_without_makefile(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(FlowError, match="Makefile"):
        flow_run.run(tmp_path / "run")
