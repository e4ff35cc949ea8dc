
import pytest

from levsab.magic import Script
from levsab.primitives import transistor
from levsab.primitives.finger_row import COMMON, DUMMY
from levsab.primitives.transistor import Transistor

TRANSISTORS = [
    Transistor("nmos"),
    Transistor("pmos"),
    Transistor("nmos", w=8.0, l=1.0, fingers=8),
    Transistor("nmos", w=1.2, l=0.8, fingers=2, dummies=2),
    Transistor("pmos", w=3.0, l=0.35, fingers=6, dummies=3),
]
KINDS = {"nmos": "sky130_fd_pr__nfet_01v8_lvt", "pmos": "sky130_fd_pr__pfet_01v8_lvt"}


def device_lines(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


@pytest.mark.parametrize("item", TRANSISTORS, ids=str)
def test_netlist_ports_and_sizes(item):
    text = transistor.netlist(item, "device_cell")
    assert ".subckt device_cell drain gate source bulk\n" in text
    assert text.rstrip().endswith(".ends device_cell")

    devices = device_lines(text)
    assert len(devices) == item.fingers + 2 * item.dummies
    for device in devices:
        assert device[4:] == ["bulk", KINDS[item.form], f"w={item.w:g}", f"l={item.l:g}"]
        assert "m=" not in " ".join(device)

    terminals = [tuple(device[1:4]) for device in devices]
    assert terminals.count(("drain", "gate", "source")) == item.fingers
    assert terminals.count(("source", "source", "source")) == 2 * item.dummies


@pytest.mark.parametrize("item", TRANSISTORS, ids=str)
def test_dummies_at_both_ends(item):
    fingers = item.row.fingers()
    d = item.dummies
    assert fingers[:d] == fingers[-d:] == [DUMMY] * d
    assert DUMMY not in fingers[d:-d]

    strips = item.row.strips()
    assert strips[:d + 1] == strips[-d - 1:] == [COMMON] * (d + 1)
    assert strips.count("device") == item.fingers // 2


@pytest.mark.parametrize("item", TRANSISTORS, ids=str)
def test_straps(item):
    row = item.row
    offset = row.strap_offset
    vias = {}
    for layer, (x1, y1, x2, y2) in item.shapes():
        if layer == "via1":
            vias.setdefault(round((y1 + y2) / 2, 6), []).append((x1 + x2) / 2)
    drains = [row.strip_x(j) for j, owner in enumerate(row.strips()) if owner == "device"]
    sources = [row.strip_x(j) for j, owner in enumerate(row.strips()) if owner == COMMON]
    assert sorted(vias) == [-offset, offset]
    assert vias[offset] == pytest.approx(drains)
    assert vias[-offset] == pytest.approx(sources)


@pytest.mark.parametrize("item", TRANSISTORS, ids=str)
def test_shapes_inside_extent(item):
    x1, y1, x2, y2 = item.extent()
    for _, (a1, b1, a2, b2) in item.shapes():
        assert x1 <= a1 and a2 <= x2 and y1 <= b1 and b2 <= y2


@pytest.mark.parametrize("item", TRANSISTORS, ids=str)
def test_drawing(item):
    script = Script("cell")
    transistor.draw(script, item)
    calls = [line for line in script.lines if line.startswith("magic::gencell")]
    assert len(calls) == 1
    assert f"nf {item.row.nf} " in calls[0] and calls[0].endswith("guard 0")
    assert f"sky130::{KINDS[item.form]} " in calls[0]

    labels = [name for name, _, _ in item.labels()]
    rings = [ring.net for ring in transistor.rings_of_test_cell(item)]
    assert tuple(dict.fromkeys(labels + rings)) == transistor.ports_of_test_cell(item)
    assert rings == (["bulk"] if item.form == "nmos" else ["bulk", "vss"])


@pytest.mark.parametrize("values, message", [
    (dict(form="nmos", l=0.34), r"transistor: l = 0.34 um is outside 0.35"),
    (dict(form="nmos", w=0), r"transistor: w = 0 um is outside"),
    (dict(form="nmos", w="2u"), r"w must be a number in um, got '2u'"),
    (dict(form="nmos", fingers=2.0), r"fingers must be a whole number, got 2.0"),
    (dict(form="nmos", fingers=3), r"fingers = 3 is odd"),
    (dict(form="nmos", fingers=0), r"fingers = 0 is outside 2"),
    (dict(form="nmos", dummies=0), r"dummies = 0 is outside 1"),
    (dict(form="cmos"), r"form must be one of nmos, pmos"),
])
def test_bad_parameters(values, message):
    with pytest.raises(ValueError, match=message):
        Transistor(**values)


def test_missing_field():
    values = dict(form="nmos", w=2.0, l=0.5, fingers=2, dummies=1)
    assert Transistor.from_mapping(values) == Transistor("nmos")
    del values["w"]
    with pytest.raises(ValueError, match=r"Transistor: missing parameter\(s\): w"):
        Transistor.from_mapping(values)


def test_build_writes_views(tmp_path):
    transistor.TEST_CELLS["transistor_nmos_test"](tmp_path)
    assert (tmp_path / "gds" / "transistor_nmos_test.gds").stat().st_size > 0
    spice = (tmp_path / "spice" / "transistor_nmos_test.spice").read_text()
    assert ".subckt transistor_nmos_test drain gate source bulk\n" in spice
