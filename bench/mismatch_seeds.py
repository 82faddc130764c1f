#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from pathlib import Path

import measure
import waveform
from decode_range import source_state

CONFIG = "signoff/kobwake.toml"
FIGURES = ("bit_errors", "quiet_transitions", "swing_mv")
STRONG_FIGURES = ("bit_errors", "first_assert_us", "extra_wake_edges", "damp_steps")
SEED = re.compile(r"^\.option seed=(\d+)", re.MULTILINE)
VDD = re.compile(r"^\.param vdd=([0-9.eE+-]+)", re.MULTILINE)
STOP = 1.1e-3

# 13.55 uA peak across the tank gives 1 Vpp at resonance
STRONG_AMPLITUDE = "1.355e-05"


def figure(text, name):
    found = re.search(rf"^{name} = ([-+0-9.eE]+)$", text, re.MULTILINE)
    return float(found.group(1)) if found else None


def record(folder, deck):
    found = VDD.search(deck)
    if not found:
        return None
    try:
        data = waveform.read(folder / "mismatch.dat", measure.BENCHES["mismatch"].columns, STOP)
    except waveform.WaveformError:
        return None
    return measure.Record(data, float(found.group(1)), None)


# a seed that never strobes still has its quiet count and swing, read from
# its record with the bench's own measurement
def analog(read):
    if read is None:
        return None
    try:
        quiet, swing = measure.mismatch_analog(read)
    except measure.MeasureError:
        return None
    return {"bit_errors": None, "quiet_transitions": quiet, "swing_mv": swing}


# the first rise of wake, in us from enable, read from the record whether or
# not the seed decoded
def first_wake_us(read):
    if read is None:
        return None
    moment = measure.first_rising(read.data["time"], read.data["v(wake)"], read.threshold)
    return None if moment is None else moment * 1e6


def seed_and_post(folder):
    deck = folder / "run.sp"
    post = folder / "post.log"
    run = folder / "run.log"
    if not deck.exists():
        return None, None, "no run folder"
    found = SEED.search(deck.read_text())
    seed = int(found.group(1)) if found else None
    if seed is None:
        return None, None, "deck names no seed"
    if not post.exists():
        if run.exists():
            for line in run.read_text().splitlines():
                if "Error" in line:
                    return seed, None, "run voided: " + line.strip()
        return seed, None, "run gave no measurement"
    return seed, post.read_text(), None


def outcome(folder):
    seed, text, reason = seed_and_post(folder)
    if reason:
        return seed, {}, reason
    read = record(folder, (folder / "run.sp").read_text())
    values = {name: figure(text, name) for name in FIGURES}
    if any(value is None for value in values.values()):
        last = text.strip().splitlines()[-1] if text.strip() else "measurement printed nothing"
        values = analog(read) or values
        values["first_wake_us"] = first_wake_us(read)
        return seed, values, "failed: " + last.removeprefix("measure: ")
    values["first_wake_us"] = first_wake_us(read)
    if values["bit_errors"] != 0:
        return seed, values, "bit errors"
    if values["quiet_transitions"] != 0:
        return seed, values, "false wake"
    return seed, values, "decoded"


# the 16-chip burst at 1 Vpp, judged as the decode testbench judges it
def strong_outcome(folder):
    seed, text, reason = seed_and_post(folder)
    if reason:
        return seed, {}, reason
    values = {name: figure(text, name) for name in STRONG_FIGURES}
    if any(value is None for value in values.values()):
        last = text.strip().splitlines()[-1] if text.strip() else "measurement printed nothing"
        return seed, values, "failed: " + last.removeprefix("measure: ")
    if values["bit_errors"] != 0:
        return seed, values, "bit errors"
    if values["extra_wake_edges"] != 0:
        return seed, values, f"{values['extra_wake_edges']:+.0f} wake edges against the envelope"
    return seed, values, "decoded"


def cell(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def sample_folder(out, bench, corner, sample):
    matches = sorted((out / "spec" / bench).glob(f"{corner}*_sample_{sample}"))
    return matches[0] if len(matches) == 1 else out / "spec" / bench / f"{corner}_sample_{sample}"


def main():
    parser = argparse.ArgumentParser(description="The 4-chip mismatch burst, or the 16-chip burst at 1 Vpp, "
                                                 "over fixed seeds at one corner.")
    parser.add_argument("--corner", default="hot_low")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--strong", action="store_true", help="the 16-chip burst at 1 Vpp in place of the 4-chip one")
    parser.add_argument("--jobs", default="2", help="cores for signoff sim")
    parser.add_argument("--reuse", action="store_true", help="read the run folders of an earlier run without simulating")
    parser.add_argument("--output", required=True)
    options = parser.parse_args()

    bench = "decode" if options.strong else "mismatch"
    out = Path("build") / "signoff" / f"mismatch_{'strong_' if options.strong else ''}{options.corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", options.corner,
               "--samples", str(options.samples), "-j", options.jobs, "--out", str(out)]
    if options.strong:
        command += ["--at", f"amplitude={STRONG_AMPLITUDE}"]

    # a failing seed makes signoff sim exit non-zero, so each seed is read
    # back from its own run folder instead. signoff refuses an output folder
    # that holds files it did not write, so the source state is taken first
    # and written after
    source_file = out / "source"
    if not options.reuse:
        source = source_state()
        subprocess.run(command)
        out.mkdir(parents=True, exist_ok=True)
        source_file.write_text(source + "\n")
    source = source_file.read_text().strip() if source_file.exists() else "an unrecorded commit"

    judge = strong_outcome if options.strong else outcome
    rows = [judge(sample_folder(out, bench, options.corner, sample)) for sample in range(1, options.samples + 1)]

    # csv column, figure and digits
    if options.strong:
        flag, burst = "--strong ", "16-chip burst at 1 Vpp"
        columns = [("bit_errors", "bit_errors", 0), ("first_wake_us", "first_assert_us", 1),
                   ("extra_wake_edges", "extra_wake_edges", 0), ("damp_steps", "damp_steps", 0)]
    else:
        flag, burst = "", "4-chip burst at 1 mVpp from 625 us"
        columns = [("bit_errors", "bit_errors", 0), ("first_wake_us", "first_wake_us", 1),
                   ("quiet_transitions", "quiet_transitions", 0), ("swing_mv", "swing_mv", 1)]

    blocks = "kw_amp1, kw_amp2 and kw_schmitt extracted, kw_bias, kw_detector and kw_damp schematic"
    with open(options.output, "w") as stream:
        stream.write(f"# generated by bench/mismatch_seeds.py {flag}--corner {options.corner} "
                     f"--samples {options.samples} (make mismatch-seeds) on {source}, {burst}, {blocks}\n")
        stream.write(",".join(["seed"] + [column for column, _, _ in columns] + ["status"]) + "\n")
        for seed, values, status in rows:
            cells = [cell(values.get(name), digits) for _, name, digits in columns]
            stream.write(",".join(["" if seed is None else str(seed)] + cells + [status.replace(",", ";")]) + "\n")

    failed = [row for row in rows if row[2] != "decoded"]
    print(f"mismatch_seeds: {len(rows) - len(failed)} of {len(rows)} seeds decoded at {options.corner}; "
          f"{options.output}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
