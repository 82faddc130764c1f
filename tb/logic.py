#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "rtl" / "kw_manchester.sv"

# each testbench stops itself at a simulated time limit, so this guard only
# catches a hung simulator and is kept well above the normal 10 s
WALL_CLOCK_S = 600


class LogicError(RuntimeError):
    pass


@dataclass
class Testbench:
    top: str
    source: Path
    figure: str
    fields: tuple
    counts: tuple

    @property
    def prefix(self):
        return f"{self.top} summary:"

    @property
    def pattern(self):
        fields = " ".join(f"{name} = (?P<{name}>[0-9]+)" for name in (self.figure,) + self.fields)
        return re.compile(re.escape(self.prefix) + " " + fields)


# the counts must be above zero, because a run that checked nothing proves nothing
DECODER = Testbench(
    "kw_manchester_tb", ROOT / "tb" / "kw_manchester_tb.sv", "failures",
    ("bursts", "bits", "glitches", "resets", "seed"), ("bursts", "bits", "glitches", "resets"),
)
RESET = Testbench(
    "kw_manchester_reset_tb", ROOT / "tb" / "kw_manchester_reset_tb.sv", "reset_unknowns",
    ("checks", "resets", "seed"), ("checks", "resets"),
)
TESTBENCHES = (DECODER, RESET)


# summary lines

def read_summary(text, bench):
    stray = re.compile(rf"\b{bench.figure}\s*=")
    lines = [line.strip() for line in text.splitlines() if bench.prefix in line or stray.search(line)]
    if not lines:
        raise LogicError(f"{bench.top}: no summary line")
    if len(lines) > 1:
        raise LogicError(f"{bench.top}: {len(lines)} summary lines")
    match = bench.pattern.fullmatch(lines[0])
    if match is None:
        raise LogicError(f"{bench.top}: unreadable summary line {lines[0]!r}")
    values = {name: int(value) for name, value in match.groupdict().items()}
    for name in bench.counts:
        if values[name] == 0:
            raise LogicError(f"{bench.top}: {name} = 0, so nothing was checked")
    return values


def read_log(path, bench):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise LogicError(f"{bench.top}: cannot read {path}: {error.strerror}") from None
    return read_summary(text, bench)


# compile and run

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on PATH")
    return path


def compile_bench(bench, folder):
    image = folder / f"{bench.top}.vvp"
    log = folder / f"{bench.top}.compile.log"
    command = [tool("iverilog"), "-g2012", "-s", bench.top, "-o", str(image), str(bench.source), str(DESIGN)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=WALL_CLOCK_S)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{bench.top}: iverilog ran longer than {WALL_CLOCK_S} s") from None
    output = result.stdout + result.stderr
    log.write_text(" ".join(command) + "\n" + output)
    if result.returncode != 0:
        raise LogicError(f"{bench.top}: iverilog exited with {result.returncode}, see {log}")
    # Icarus compiles some constructs it does not support with a "sorry"
    # message and a simplified meaning, so such a build is refused
    if "sorry" in output.lower():
        raise LogicError(f"{bench.top}: iverilog does not fully support the source, see {log}")
    if not image.is_file():
        raise LogicError(f"{bench.top}: iverilog wrote no image")
    return image


def simulate(bench, image, folder, plusargs=()):
    log = folder / f"{bench.top}.log"
    command = [tool("vvp"), "-n", str(image), *plusargs]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, timeout=WALL_CLOCK_S)
    except subprocess.TimeoutExpired as error:
        partial = error.stdout or b""
        log.write_bytes(partial if isinstance(partial, bytes) else partial.encode())
        raise LogicError(f"{bench.top}: vvp ran longer than {WALL_CLOCK_S} s, see {log}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{bench.top}: vvp exited with {result.returncode}, see {log}")
    return read_log(log, bench)


def run_bench(bench, folder, plusargs=()):
    return simulate(bench, compile_bench(bench, folder), folder, plusargs)


# command line

def run_folder():
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        return folder
    (ROOT / "build").mkdir(exist_ok=True)
    return Path(tempfile.mkdtemp(prefix="logic.", dir=ROOT / "build"))


def run(arguments):
    parser = argparse.ArgumentParser(description="Decoder testbenches of Kobwake in Icarus, with their figures.")
    parser.add_argument("--seed", type=int, help="stimulus seed of both testbenches (default: their own)")
    options = parser.parse_args(arguments)
    plusargs = [f"+seed={options.seed}"] if options.seed is not None else []

    folder = run_folder()
    results = {bench.top: run_bench(bench, folder, plusargs) for bench in TESTBENCHES}

    decoder, reset = results[DECODER.top], results[RESET.top]
    print(f"{DECODER.top}: {decoder['bursts']} bursts, {decoder['bits']} bits, {decoder['glitches']} glitches, "
          f"{decoder['resets']} resets, seed {decoder['seed']}", file=sys.stderr)
    print(f"{RESET.top}: {reset['checks']} output checks, {reset['resets']} resets, seed {reset['seed']}",
          file=sys.stderr)
    print(f"logs in {folder}", file=sys.stderr)
    return [f"failures = {decoder['failures']}", f"reset_unknowns = {reset['reset_unknowns']}"]


def main():
    try:
        lines = run(sys.argv[1:])
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
