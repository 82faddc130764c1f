from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "circuit" / "kobwake.spice"
DECK = ROOT / "bench" / "power.spice"
SUPPLIES = {"vdd_bias", "vdd_amp1", "vdd_amp2", "vdd_schmitt", "vdd_detector", "vdd_damp"}


def subcircuit(path, name):
    lines, inside = [], False
    for line in path.read_text(encoding="ascii").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            inside = True
        elif inside and words[0].lower() == ".ends":
            return lines
        if inside:
            lines.append(words)
    raise AssertionError(f"{path.name} has no complete subcircuit {name}")


def joined(words):
    return ["vdd" if word in SUPPLIES else word for word in words]


# the power testbench carries its own copy of the top level, so a change to
# circuit/kobwake.spice must be made there too
def test_split_top_level_matches_the_product():
    product = subcircuit(TOP, "kobwake")
    split = subcircuit(DECK, "kobwake_split")

    ports = list(dict.fromkeys(joined(split[0][2:])))
    assert ports == product[0][2:]

    elements = sorted(" ".join(joined(words)) for words in split[1:])
    assert elements == sorted(" ".join(words) for words in product[1:])


def test_every_block_on_its_own_supply():
    split = subcircuit(DECK, "kobwake_split")
    used = [word for words in split[1:] for word in words if word in SUPPLIES]
    assert sorted(used) == sorted(SUPPLIES)
    assert not any("vdd" in words for words in split[1:])


def test_deck_writes_the_measured_columns():
    lines = [line.split() for line in DECK.read_text(encoding="ascii").splitlines()]
    written = [words[2:] for words in lines if words and words[0] == "wrdata"]
    assert written == [list(measure.BENCHES["power"].columns[1:])]
