import shutil
import subprocess
from pathlib import Path

import pytest

import waveform

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "decoder_cosim.spice"
SOURCES = [ROOT / "rtl" / "kw_manchester.sv", ROOT / "bench" / "kw_decoder_host.sv"]
IMAGE = ROOT / "build" / "rtl" / "kw_decoder_host.vvp"
COLUMNS = ["time", "v(wake)", "v(data)", "v(valid)"]
STOP = 8.6e-3
VDD = 1.8
CHIP = 125e-6

PLAIN = [1, 0, 1, 0, 0, 1, 0]
SWAPPED = [1, 1, 1, 0, 0, 1, 0]

# name, start, chips, delivered bits
BURSTS = [
    ("plain", 100e-6, 16, PLAIN),
    ("swapped", 2600e-6, 16, SWAPPED),
    ("late_rise", 5100e-6, 16, PLAIN),
    ("short", 7600e-6, 4, [1]),
]


def build_image():
    if IMAGE.exists() and all(IMAGE.stat().st_mtime >= source.stat().st_mtime for source in SOURCES):
        return
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed, so the decoder image cannot be built")
    IMAGE.parent.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-s", "kw_decoder_host", "-o", str(IMAGE)]
    result = subprocess.run(command + [str(source) for source in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"iverilog failed:\n{result.stdout}{result.stderr}")


def resolve_deck(text):
    lines = []
    for line in text.splitlines():
        if line.lower().startswith(".include $root/"):
            included = ROOT / line.split("/", 1)[1].strip()
            lines.extend(resolve_deck(included.read_text()).splitlines())
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


def read_record(path):
    try:
        return waveform.read(path, COLUMNS, STOP)
    except waveform.WaveformError as error:
        pytest.fail(str(error))


def crossings(time, values, rising):
    threshold = VDD / 2
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if (before < threshold <= after) if rising else (before >= threshold > after):
            fraction = (threshold - before) / (after - before)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def deliveries(record):
    time, data, valid = record["time"], record["v(data)"], record["v(valid)"]
    pulses = []
    start = None
    for index, level in enumerate(valid):
        if level >= VDD / 2 and start is None:
            start = time[index]
        elif level < VDD / 2 and start is not None:
            # data is read on the last high sample, because data and valid switch on the same clock edge
            pulses.append((start, time[index] - start, int(data[index - 1] >= VDD / 2)))
            start = None
    if start is not None:
        pytest.fail("valid is still high at the end of the record")
    return pulses


def window(pulses, name):
    starts = [burst[1] for burst in BURSTS] + [STOP]
    position = [burst[0] for burst in BURSTS].index(name)
    return [pulse for pulse in pulses if starts[position] <= pulse[0] < starts[position + 1]]


@pytest.fixture(scope="module")
def record(tmp_path_factory):
    build_image()
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("decoder_cosim")
    deck = folder / DECK.name
    deck.write_text(resolve_deck(DECK.read_text()))
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        pytest.fail("ngspice timed out")
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        pytest.fail(f"ngspice exited with {result.returncode}:\n{log[-3000:]}")
    # ngspice lower-cases the d_cosim path, so an upper-case project root shows up here
    for marker in ("error", "abort", "unable to open", "timestep too small"):
        if marker in log.lower():
            pytest.fail(f"ngspice reported '{marker}':\n{log[-3000:]}")
    return read_record(folder / "decoder_cosim.dat")


@pytest.fixture(scope="module")
def pulses(record):
    return deliveries(record)


@pytest.mark.parametrize("name, start, chips, expected", BURSTS, ids=[burst[0] for burst in BURSTS])
def test_delivered_bits(pulses, name, start, chips, expected):
    assert [pulse[2] for pulse in window(pulses, name)] == expected


def test_swapped_bit_changes_the_word():
    assert SWAPPED != PLAIN
    assert sum(plain != swapped for plain, swapped in zip(PLAIN, SWAPPED)) == 1


@pytest.mark.parametrize("name, start, chips, expected", BURSTS, ids=[burst[0] for burst in BURSTS])
def test_no_delivery_after_last_bit(pulses, name, start, chips, expected):
    delivered = window(pulses, name)
    assert delivered, f"nothing delivered for the {name} burst"
    assert delivered[-1][0] < start + chips * CHIP


def test_nothing_before_first_burst(pulses):
    assert all(pulse[0] >= BURSTS[0][1] for pulse in pulses)


def test_valid_is_one_clock_wide(pulses):
    assert pulses
    for start, width, _ in pulses:
        assert 0.9e-6 < width < 1.1e-6, f"valid pulse at {start * 1e6:.3f} us lasts {width * 1e6:.3f} us"


def test_data_moves_only_with_valid(record):
    time = record["time"]
    strobes = crossings(time, record["v(valid)"], rising=True)
    changes = (crossings(time, record["v(data)"], rising=True)
               + crossings(time, record["v(data)"], rising=False))
    assert changes
    for change in changes:
        assert min(abs(change - strobe) for strobe in strobes) < 50e-9, \
            f"data changes at {change * 1e6:.3f} us without a valid strobe"


def test_outputs_never_unknown(record):
    # the bridge writes an unknown level as vdd/2, while a real edge ramps through it in 1 ns
    time = record["time"]
    for name in ("v(data)", "v(valid)"):
        values = record[name]
        for index in range(1, len(values) - 1):
            if 0.25 * VDD < values[index] < 0.75 * VDD:
                span = time[index + 1] - time[index - 1]
                assert span < 5e-9, f"{name} sits at {values[index]:.3f} V near {time[index] * 1e6:.3f} us"
