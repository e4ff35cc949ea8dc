
import pytest

from levsab.magic import Script
from levsab.primitives import input_pair
from levsab.primitives.finger_row import DUMMY
from levsab.primitives.input_pair import InputPair

PAIRS = [
    InputPair(),
    InputPair("nmos", w=1.2, l=0.35, fingers=4, dummies=2),
    InputPair("pmos", w=2.0, l=0.35, fingers=12),
    InputPair("pmos", w=1.5, l=1.3, fingers=16, dummies=3),
]
KINDS = {"nmos": "sky130_fd_pr__nfet_01v8_lvt", "pmos": "sky130_fd_pr__pfet_01v8_lvt"}


def device_lines(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def vias(pair, y):
    return sorted((x1 + x2) / 2 for layer, (x1, y1, x2, y2) in pair.shapes()
                  if layer == "via1" and (y1 + y2) / 2 == pytest.approx(y))


@pytest.mark.parametrize("pair", PAIRS, ids=str)
def test_netlist_ports_and_sizes(pair):
    text = input_pair.netlist(pair, "pair_cell")
    assert ".subckt pair_cell inp inn outp outn tail bulk\n" in text
    assert text.rstrip().endswith(".ends pair_cell")

    devices = device_lines(text)
    assert len(devices) == 2 * pair.fingers + 2 * pair.dummies
    for device in devices:
        assert device[4:] == ["bulk", KINDS[pair.form], f"w={pair.w:g}", f"l={pair.l:g}"]
        assert "m=" not in " ".join(device)

    terminals = [tuple(device[1:4]) for device in devices]
    assert terminals.count(("outp", "inp", "tail")) == pair.fingers
    assert terminals.count(("outn", "inn", "tail")) == pair.fingers
    assert terminals.count(("tail", "tail", "tail")) == 2 * pair.dummies


def test_defaults():
    pair = InputPair()
    assert (pair.form, pair.w, pair.l, pair.fingers) == ("pmos", 4.0, 0.5, 8)


@pytest.mark.parametrize("pair", PAIRS, ids=str)
def test_common_centroid(pair):
    row = pair.row
    fingers = row.fingers()
    assert fingers.count("a") == fingers.count("b") == pair.fingers
    assert row.centroid("a") == pytest.approx(0.0, abs=1e-9)
    assert row.centroid("b") == pytest.approx(0.0, abs=1e-9)

    inp, inn = vias(pair, row.gate_via_y), vias(pair, -row.gate_via_y)
    assert len(inp) == len(inn) == pair.fingers
    assert sum(inp) == pytest.approx(0.0, abs=1e-9) and sum(inn) == pytest.approx(0.0, abs=1e-9)
    assert set(inp).isdisjoint(inn)


def test_abab_then_baba():
    assert InputPair(fingers=8).row.units == ("a", "b", "a", "b", "b", "a", "b", "a")
    assert InputPair(fingers=4).row.units == ("a", "b", "b", "a")


@pytest.mark.parametrize("pair", PAIRS, ids=str)
def test_dummies_at_both_ends(pair):
    fingers = pair.row.fingers()
    d = pair.dummies
    assert fingers[:d] == fingers[-d:] == [DUMMY] * d
    assert DUMMY not in fingers[d:-d]


@pytest.mark.parametrize("pair", PAIRS, ids=str)
def test_drain_straps_match(pair):
    offset = pair.row.strap_offset
    straps = {y1 + y2: (x1, x2) for layer, (x1, y1, x2, y2) in pair.shapes()
              if layer == "metal2" and abs((y1 + y2) / 2) == pytest.approx(offset)}
    (low_a, high_a), (low_b, high_b) = straps.values()
    assert (low_a, high_a) == (low_b, high_b) == (-high_a, -low_a)


@pytest.mark.parametrize("pair", PAIRS, ids=str)
def test_drawing(pair):
    script = Script("cell")
    input_pair.draw(script, pair)
    calls = [line for line in script.lines if line.startswith("magic::gencell")]
    assert len(calls) == 1
    assert f"nf {pair.row.nf} " in calls[0] and calls[0].endswith("guard 0")

    labels = [name for name, _, _ in pair.labels()]
    rings = [ring.net for ring in input_pair.rings_of_test_cell(pair)]
    assert tuple(dict.fromkeys(labels + rings)) == input_pair.ports_of_test_cell(pair)
    assert rings == (["bulk"] if pair.form == "nmos" else ["bulk", "vss"])


@pytest.mark.parametrize("values, message", [
    (dict(l=0.34), r"input_pair: l = 0.34 um is outside 0.35"),
    (dict(w=0), r"input_pair: w = 0 um is outside"),
    (dict(l=0.355), r"off the 0.01 um grid"),
    (dict(fingers=8.0), r"fingers must be a whole number, got 8.0"),
    (dict(fingers="8"), r"fingers must be a whole number, got '8'"),
    (dict(fingers=6), r"fingers = 6 per side is not a multiple of 4"),
    (dict(fingers=0), r"fingers = 0 is outside 4"),
    (dict(form="cmos"), r"form must be one of pmos, nmos"),
])
def test_bad_parameters(values, message):
    with pytest.raises(ValueError, match=message):
        InputPair(**values)


def test_missing_field():
    values = dict(form="pmos", w=4.0, l=0.5, fingers=8, dummies=1)
    assert InputPair.from_mapping(values) == InputPair()
    del values["fingers"]
    with pytest.raises(ValueError, match=r"InputPair: missing parameter\(s\): fingers"):
        InputPair.from_mapping(values)


def test_build_writes_views(tmp_path):
    input_pair.TEST_CELLS["input_pair_test"](tmp_path)
    assert (tmp_path / "gds" / "input_pair_test.gds").stat().st_size > 0
    spice = (tmp_path / "spice" / "input_pair_test.spice").read_text()
    assert ".subckt input_pair_test inp inn outp outn tail bulk vss\n" in spice
