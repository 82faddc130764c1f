#!/usr/bin/env python3
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SLACK_SCRIPT = FLOW / "slack.tcl"
SDC = FLOW / "constraint.sdc"

CORES = 2
CORNERS = ("slow", "fast")
LIBRARIES = tuple(f"{corner.upper()}_LIB_FILES" for corner in CORNERS)
CHECKS = {"setup": "setup_slack_ns", "hold": "hold_slack_ns"}
FLOW_TIMEOUT_S = 25 * 60
SLACK_TIMEOUT_S = 5 * 60

# openroad gives a check with no path an infinite slack
NO_PATH_NS = 1e20


class FlowError(RuntimeError):
    pass


# report parsing

SLACK_LINE = re.compile(r"slack (\S+) (\S+) (\S+)")


def worst_slacks(text):
    found = {}
    for line in text.splitlines():
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            continue
        check, corner, value = match.groups()
        if check not in CHECKS or corner not in CORNERS:
            raise FlowError(f"unexpected slack line {line.strip()!r}")
        if (check, corner) in found:
            raise FlowError(f"{check} slack at the {corner} corner is reported twice")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"{check} slack at the {corner} corner is not a number: {value!r}") from None
        if not math.isfinite(slack) or abs(slack) >= NO_PATH_NS:
            raise FlowError(f"no {check} path is timed at the {corner} corner")
        found[check, corner] = slack

    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in found]
    if missing:
        raise FlowError("no slack for " + ", ".join(missing))
    return {check: min(found[check, corner] for corner in CORNERS) for check in CHECKS}


# each violation in the detailed router's report is one block that opens with
# its type and closes with its bounding box
def count_violations(text):
    count = 0
    open_block = False
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if open_block:
                raise FlowError(f"violation {count} has no bounding box")
            count += 1
            open_block = True
        elif not open_block or not line[0].isspace():
            raise FlowError(f"unexpected line in the DRC report: {line.strip()!r}")
        elif line.strip().startswith("bbox = "):
            if not re.fullmatch(r"bbox = \(.+\) - \(.+\) on Layer \S+", line.strip()):
                raise FlowError(f"unreadable bounding box: {line.strip()!r}")
            open_block = False
    if open_block:
        raise FlowError(f"violation {count} has no bounding box, so the report is cut short")
    return count


def make_variables(text, names):
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow's {name} is empty")
    return values


# tools

def run_logged(command, folder, log, timeout, env=None):
    with open(log, "w", encoding="utf-8") as output:
        process = subprocess.Popen(
            command,
            cwd=folder,
            env=env,
            stdin=subprocess.DEVNULL,
            stdout=output,
            stderr=subprocess.STDOUT,
            start_new_session=True,
        )
        try:
            status = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            try:
                process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
            raise FlowError(f"{command[0]} stopped after {timeout} s, see {log}") from None
    if status != 0:
        raise FlowError(f"{command[0]} exited with status {status}, see {log}")
    return log.read_text(encoding="utf-8", errors="replace")


def read_file(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(encoding="utf-8", errors="replace")


def run(folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    makefile = Path(flow_home) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"{makefile} is missing")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the PATH")

    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("results", "logs", "reports", "objects"):
        shutil.rmtree(folder / stale, ignore_errors=True)

    # flags of a make that runs this script must not reach the flow's own
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    make = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"NUM_CORES={CORES}"]

    run_logged(make + ["finish"], folder, folder / "flow.log", FLOW_TIMEOUT_S, env)

    names = ("RESULTS_DIR", "REPORTS_DIR") + LIBRARIES
    printed = run_logged(make + [f"print-{name}" for name in names], folder, folder / "variables.log", 60, env)
    variables = make_variables(printed, names)
    results = folder / variables["RESULTS_DIR"]
    reports = folder / variables["REPORTS_DIR"]

    violations = count_violations(read_file(reports / "5_route_drc.rpt"))

    # slack is timed afresh on the routed design from the flow's own extracted
    # parasitics, with the committed sdc and its derates, at both corners
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    env.update({"FINAL_ODB": str(odb), "FINAL_SPEF": str(spef), "KOBWAKE_SDC": str(SDC)})
    env.update({name: variables[name] for name in LIBRARIES})
    openroad = ["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit", str(SLACK_SCRIPT)]
    slacks = worst_slacks(run_logged(openroad, folder, folder / "slack.log", SLACK_TIMEOUT_S, env))

    return [f"{CHECKS[check]} = {slacks[check]:.6g}" for check in CHECKS] + [f"route_violations = {violations}"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    start = time.monotonic()
    try:
        lines = run(folder)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"flow: {time.monotonic() - start:.0f} s in {folder}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
