from fractions import Fraction

import pytest

from levsab.magic import Script
from levsab.primitives import mirror
from levsab.primitives.finger_row import COMMON, DUMMY
from levsab.primitives.mirror import Mirror

MIRRORS = [
    Mirror("nmos"),
    Mirror("pmos"),
    Mirror("nmos", w=1.2, l=0.35, reference=4, output=4, dummies=2),
    Mirror("pmos", w=5.0, l=0.5, reference=2, output=8),
    Mirror("nmos", w=3.0, l=2.0, reference=6, output=4, dummies=3),
]
KINDS = {"nmos": "sky130_fd_pr__nfet_01v8_lvt", "pmos": "sky130_fd_pr__pfet_01v8_lvt"}


def device_lines(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


@pytest.mark.parametrize("item", MIRRORS, ids=str)
def test_netlist_ports_and_sizes(item):
    text = mirror.netlist(item, "mirror_cell")
    assert ".subckt mirror_cell in out common bulk\n" in text
    assert text.rstrip().endswith(".ends mirror_cell")

    devices = device_lines(text)
    assert len(devices) == item.reference + item.output + 2 * item.dummies
    for device in devices:
        assert device[4:] == ["bulk", KINDS[item.form], f"w={item.w:g}", f"l={item.l:g}"]
        assert "m=" not in " ".join(device)


@pytest.mark.parametrize("item", MIRRORS, ids=str)
def test_ratio_in_whole_fingers(item):
    terminals = [tuple(device[1:4]) for device in device_lines(mirror.netlist(item, "cell"))]
    assert terminals.count(("in", "in", "common")) == item.reference
    assert terminals.count(("out", "in", "common")) == item.output
    assert item.ratio == Fraction(item.output, item.reference)
    assert item.row.fingers().count("output") == item.output


def test_default_ratio():
    assert Mirror("nmos").ratio == 2
    assert (Mirror("nmos").w, Mirror("nmos").l) == (2.0, 1.0)


@pytest.mark.parametrize("item", MIRRORS, ids=str)
def test_dummies_at_both_ends(item):
    fingers = item.row.fingers()
    d = item.dummies
    assert fingers[:d] == fingers[-d:] == [DUMMY] * d
    assert DUMMY not in fingers[d:-d]

    strips = item.row.strips()
    assert strips[:d + 1] == strips[-d - 1:] == [COMMON] * (d + 1)

    dummies = [device for device in device_lines(mirror.netlist(item, "cell")) if device[0].startswith("XDUMMY")]
    assert len(dummies) == 2 * d
    assert all(device[1:4] == ["common"] * 3 for device in dummies)


@pytest.mark.parametrize("item", MIRRORS, ids=str)
def test_row_is_symmetric(item):
    fingers = item.row.fingers()
    assert fingers == fingers[::-1]
    assert item.row.centroid("reference") == pytest.approx(0.0, abs=1e-9)
    assert item.row.centroid("output") == pytest.approx(0.0, abs=1e-9)


def test_interdigitation():
    assert Mirror("nmos", reference=4, output=8).row.units == ("output", "reference", "output",
                                                                "output", "reference", "output")


@pytest.mark.parametrize("item", MIRRORS, ids=str)
def test_drawing(item):
    script = Script("cell")
    mirror.draw(script, item)
    calls = [line for line in script.lines if line.startswith("magic::gencell")]
    assert len(calls) == 1
    assert f"nf {item.row.nf} " in calls[0] and calls[0].endswith("guard 0")
    assert f"sky130::{KINDS[item.form]} " in calls[0]

    labels = [name for name, _, _ in item.labels()]
    rings = [ring.net for ring in mirror.rings_of_test_cell(item)]
    assert tuple(dict.fromkeys(labels + rings)) == mirror.ports_of_test_cell(item)
    assert rings == (["bulk"] if item.form == "nmos" else ["bulk", "vss"])


@pytest.mark.parametrize("values, message", [
    (dict(form="nmos", l=0.34), r"mirror: l = 0.34 um is outside 0.35"),
    (dict(form="nmos", w=0), r"mirror: w = 0 um is outside"),
    (dict(form="nmos", w="2u"), r"w must be a number in um, got '2u'"),
    (dict(form="nmos", reference=2.5), r"reference must be a whole number, got 2.5"),
    (dict(form="nmos", output=3), r"output = 3 fingers is odd"),
    (dict(form="nmos", reference=2, output=2), r"output and reference both have an odd number"),
    (dict(form="nmos", dummies=0), r"dummies = 0 is outside 1"),
    (dict(form="cmos"), r"form must be one of nmos, pmos"),
])
def test_bad_parameters(values, message):
    with pytest.raises(ValueError, match=message):
        Mirror(**values)


def test_missing_field():
    values = dict(form="pmos", w=2.0, l=1.0, reference=2, output=4, dummies=1)
    assert Mirror.from_mapping(values) == Mirror("pmos")
    del values["l"]
    with pytest.raises(ValueError, match=r"Mirror: missing parameter\(s\): l"):
        Mirror.from_mapping(values)
