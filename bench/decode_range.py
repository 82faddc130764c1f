#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

# 13.55 nA peak across the tank gives 1 mVpp at resonance
AMPERES_PER_MVPP = 13.55e-9
CONFIG = "signoff/kobwake.toml"
# the 6-chip burst of the wide-range rows, much cheaper than the 16-chip one
BENCH = "decode_strong"
FIGURE = re.compile(r"^bit_errors = (\d+)$", re.MULTILINE)
EXTRA = re.compile(r"^extra_wake_edges = (-?\d+)$", re.MULTILINE)
STEPS = re.compile(r"^damp_steps = (\d+)$", re.MULTILINE)


def amplitude(level):
    return f"{level * AMPERES_PER_MVPP:.6g}"


# signoff sim says one line a run, "BENCH CORNER amplitude=VALUE: figures or
# the reason it failed", which is the only record of a time-out
def said_by_signoff(text, corner):
    pattern = re.compile(rf"^{BENCH} {re.escape(corner)} amplitude=(\S+): (.+)$")
    said = {}
    for line in text.splitlines():
        found = pattern.match(line.strip())
        if found:
            said[found.group(1)] = found.group(2).split("; see ")[0].strip()
    return said


def outcome(folder, said=None):
    post = folder / "post.log"
    run = folder / "run.log"
    text = post.read_text() if post.exists() else ""
    found = FIGURE.search(text)
    extra = EXTRA.search(text)
    steps = STEPS.search(text)
    if found and extra and steps:
        errors, edges, engaged = int(found.group(1)), int(extra.group(1)), int(steps.group(1))
        if edges != 0:
            return errors, engaged, f"{edges:+d} wake edges against the envelope"
        return errors, engaged, "decoded" if errors == 0 else "bit errors"
    if said:
        return None, None, "failed: " + said
    if text.strip():
        return None, None, "failed: " + text.strip().splitlines()[-1]
    if run.exists():
        for line in run.read_text().splitlines():
            if "Error" in line:
                return None, None, "failed: run voided: " + line.strip()
        return None, None, "failed: the run stopped with no figure and no reason from signoff"
    return None, None, "failed: no run folder"


# the commit whose circuits and testbenches a sweep simulates, kept in each
# run folder so that a later --reuse names it and not the commit of that day
def source_state():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], stdout=subprocess.PIPE, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "circuit", "bench", "signoff", "layout", "rtl"],
                             stdout=subprocess.PIPE, text=True).stdout.strip()
    if not commit:
        return "an unknown commit"
    return f"commit {commit}" + (" with uncommitted changes" if changed else "")


# a level run alone has a signoff output folder of its own
def batch_folder(out, level, alone):
    return Path(f"{out}_alone_{level:g}") if level in alone else out


def blank(value):
    return "" if value is None else value


# the blocks that kobwake.toml gives a layout are simulated extracted
def drawn_blocks():
    with open(CONFIG, "rb") as stream:
        config = tomllib.load(stream)
    cells = config["library"]["cells"]
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    schematic = [cell for cell in cells if cell not in drawn]
    return f"{', '.join(drawn)} extracted, {', '.join(schematic)} schematic"


def main():
    parser = argparse.ArgumentParser(description="Decodable input range of the 6-chip burst at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--levels", default="0.5,1,2,5,10,20,50,100,200,500,1000", help="burst amplitudes in mVpp")
    parser.add_argument("--jobs", default="2", help="cores for signoff sim")
    parser.add_argument("--alone", default="", help="levels in mVpp run one at a time after the others, each on a core of its own")
    parser.add_argument("--reuse", action="store_true", help="read the run folders of an earlier sweep without simulating")
    parser.add_argument("--output", required=True)
    options = parser.parse_args()

    levels = [float(level) for level in options.levels.split(",")]
    alone = [float(level) for level in options.alone.split(",") if level]
    shared = [level for level in levels if level not in alone]
    out = Path("build") / f"decode_range_{options.corner}"

    # a level that does not decode makes signoff sim exit non-zero, so each
    # level is read back from its own run folder and from what signoff said.
    # The weakest levels cost the most solver time, and in a sweep that ran
    # every level side by side they passed signoff's time-out, so they can run
    # after the others, one at a time.
    said = {}
    sources = set()
    batches = [(out, shared, options.jobs)] + [(batch_folder(out, level, alone), [level], "1") for level in alone]
    for folder, batch, jobs in batches:
        if not batch:
            continue
        said_file = folder / "signoff_sim.log"
        source_file = folder / "source"
        if not options.reuse:
            # signoff refuses an output folder that holds files it did not
            # write, so the source state is taken first and written after
            source = source_state()
            values = ",".join(amplitude(level) for level in batch)
            finished = subprocess.run(["signoff", "sim", CONFIG, BENCH, "--corner", options.corner, "-j", jobs,
                                       "--at", f"amplitude={values}", "--out", str(folder)],
                                      stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            print(finished.stdout, end="")
            folder.mkdir(parents=True, exist_ok=True)
            source_file.write_text(source + "\n")
            said_file.write_text(finished.stdout)
        said.update(said_by_signoff(said_file.read_text() if said_file.exists() else "", options.corner))
        sources.add(source_file.read_text().strip() if source_file.exists() else "an unrecorded commit")

    rows = []
    for level in levels:
        folder = batch_folder(out, level, alone) / "spec" / BENCH / f"{options.corner}_amplitude_{amplitude(level)}"
        errors, engaged, status = outcome(folder, said.get(amplitude(level)))
        rows.append((level, errors, engaged, status))

    with open(options.output, "w") as stream:
        stream.write(f"# generated by bench/decode_range.py --corner {options.corner} (make decode-range), "
                     f"on {' and '.join(sorted(sources))}, 6-chip burst 1 1 0, {drawn_blocks()}"
                     f"{'; run alone: ' + ', '.join(f'{level:g}' for level in alone) + ' mVpp' if alone else ''}\n")
        stream.write("mvpp,bit_errors,damp_steps,status\n")
        for level, errors, engaged, status in rows:
            stream.write(f"{level:g},{blank(errors)},{blank(engaged)},{status.replace(',', ';')}\n")

    decoded = [level for level, _, _, status in rows if status == "decoded"]
    if not decoded:
        print(f"decode_range: nothing decoded at {options.corner}", file=sys.stderr)
        return 1
    failed = [f"{level:g}" for level, _, _, status in rows if status != "decoded"]
    print(f"decode_range: {options.corner} decodes from {min(decoded):g} to {max(decoded):g} mVpp in this sweep"
          f"{', fails at ' + ', '.join(failed) + ' mVpp' if failed else ''}; {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
