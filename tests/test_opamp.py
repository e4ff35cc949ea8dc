from collections import Counter
from types import SimpleNamespace

import pytest

from levsab.blocks import opamp
from levsab.blocks.opamp import PORTS, Floorplan, OpAmp, strip_problems
from levsab.magic import GRID_UM, Script
from levsab.primitives.guard_ring import GuardRing
from levsab.primitives.input_pair import InputPair
from levsab.primitives.mirror import Mirror
from levsab.primitives.transistor import Transistor

AREA_BUDGET_UM2 = 8000.0    # op-amp with Cc, design review R10
NMOS = "sky130_fd_pr__nfet_01v8_lvt"
PMOS = "sky130_fd_pr__pfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"


@pytest.fixture(scope="module")
def floorplan():
    return Floorplan(OpAmp())


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


# PORTS AND CURRENTS

def test_ports():
    assert OpAmp().ports == PORTS == ("inp", "inn", "out", "ibias", "vdd", "vss")
    text = opamp.netlist(OpAmp())
    assert ".subckt opamp inp inn out ibias vdd vss\n" in text
    assert text.rstrip().endswith(".ends opamp")


def test_currents_from_finger_counts():
    amp = OpAmp()
    # 5 uA into 4 bias fingers gives 7.5 uA out of 6 onto pbias, shared by
    # the 2 + 2 diode fingers of tail and source: 1.875 uA a finger
    assert amp.pbias_ua == pytest.approx(7.5)
    assert amp.finger_ua == pytest.approx(1.875)
    assert amp.tail_ua == pytest.approx(45.0)
    assert amp.driver_ua == pytest.approx(45.0)
    assert amp.supply_ua == pytest.approx(102.5)


def test_currents_follow_the_fingers():
    short_tail = OpAmp(tail=Mirror("pmos", w=2.0, l=2.0, reference=2, output=12))
    assert short_tail.tail_ua == pytest.approx(22.5)
    assert short_tail.supply_ua == pytest.approx(102.5 - 22.5)
    more_bias = OpAmp(bias=Mirror("nmos", w=2.0, l=2.0, reference=4, output=8))
    assert more_bias.pbias_ua == pytest.approx(10.0)
    assert more_bias.driver_ua == pytest.approx(60.0)


# NETLIST

def test_netlist_devices_and_sizes():
    amp = OpAmp()
    lines = devices(opamp.netlist(amp))
    assert len(lines) == 129
    assert not any("m=" in " ".join(line) for line in lines)

    per_part = Counter(line[0].split("_")[0] for line in lines)
    assert per_part == {"XBIAS": 12, "XTAIL": 28, "XSOURCE": 28, "XPAIR": 34, "XLOAD": 10,
                        "XDRIVER": 10, "XNULL": 4, "XCC": 3}
    sizes = {f"X{prefix}": ({"nmos": NMOS, "pmos": PMOS}[part.form], f"w={part.w:g}", f"l={part.l:g}")
             for prefix, part, _ in amp.parts()}
    assert sizes["XPAIR"] == (PMOS, "w=12.4", "l=1") and sizes["XLOAD"] == (NMOS, "w=8", "l=5")
    for line in lines:
        part = line[0].split("_")[0]
        if part == "XCC":
            assert line[1:] == ["comp", "out", MIM, "w=19.25", "l=19.25"]
        else:
            assert tuple(line[5:]) == sizes[part], line


def test_netlist_connections():
    terminals = Counter(tuple(line[1:5]) for line in devices(opamp.netlist(OpAmp())))
    assert terminals[("first", "inp", "tail", "tail")] == 16
    assert terminals[("diode", "inn", "tail", "tail")] == 16
    assert terminals[("first", "diode", "vss", "vss")] == 4
    assert terminals[("out", "first", "vss", "vss")] == 8
    assert terminals[("first", "vdd", "comp", "vss")] == 2
    assert terminals[("tail", "pbias", "vdd", "vdd")] == 24
    assert terminals[("out", "pbias", "vdd", "vdd")] == 24
    assert terminals[("pbias", "ibias", "vss", "vss")] == 6


@pytest.mark.parametrize("values, message", [
    (dict(pair=InputPair("nmos", w=12.4, l=1.0, fingers=16)), r"pair must be an pmos InputPair"),
    (dict(load=Mirror("pmos", w=8.0, l=5.0, reference=4, output=4)), r"load must be an nmos Mirror"),
    (dict(driver=Mirror("nmos")), r"driver must be an nmos Transistor"),
    (dict(null=Transistor("pmos")), r"null must be an nmos Transistor"),
    (dict(load=Mirror("nmos", w=8.0, l=5.0, reference=4, output=8)), r"load mirror must be 1:1, got 4:8"),
    (dict(load=Mirror("nmos", w=8.0, l=5.0, reference=8, output=4)), r"load mirror must be 1:1, got 8:4"),
    (dict(source=Mirror("pmos", w=3.0, l=2.0, reference=2, output=20)), r"fingers must be equal"),
    (dict(tail=Mirror("pmos", w=2.0, l=1.0, reference=2, output=28)), r"fingers must be equal"),
    (dict(cc_units=0), r"cc_units must be a whole number from 1 to 16, got 0"),
    (dict(cc_units=17), r"cc_units must be a whole number from 1 to 16, got 17"),
    (dict(cc_units=4.0), r"got 4.0"),
    (dict(cc_units="4"), r"got '4'"),
    (dict(cc_units=True), r"got True"),
])
def test_bad_parameters(values, message):
    with pytest.raises(ValueError, match=message):
        OpAmp(**values)


# STRIPS (design review R4)

def stand_in(ring, diffusion, form="nmos", kind=None):
    """A row with its diffusion as its extent, inside one ring."""
    kind = kind or {"nmos": "ptap", "pmos": "ntap"}.get(form, "ptap")
    return SimpleNamespace(name="row", form=form, extent=diffusion, diffusion=diffusion,
                           rings=(GuardRing(kind, "vss", *ring),))


def inset(box, margin=1.0):
    x1, y1, x2, y2 = box
    return (x1 + margin, y1 + margin, x2 - margin, y2 - margin)


def test_every_row_in_its_own_ring(floorplan):
    assert strip_problems(floorplan.strips.values()) == []
    assert len(floorplan.strips) == 7
    for strip in floorplan.strips.values():
        kinds = [ring.kind for ring in strip.rings]
        assert kinds == (["ptap"] if strip.form == "nmos" else ["ntap", "ptap"]), strip.name
        ring = strip.rings[0]
        assert min(ring.x2 - ring.x1, ring.y2 - ring.y1) <= 28.0


def test_ring_nets(floorplan):
    wells = {name: strip.rings[0].net for name, strip in floorplan.strips.items() if strip.form == "pmos"}
    assert wells == {"SOURCE": "vdd", "PAIR": "tail", "TAIL": "vdd"}
    assert {strip.rings[-1].net for strip in floorplan.strips.values()} == {"vss"}


@pytest.mark.parametrize("ring, good", [
    ((0.0, 0.0, 100.0, 28.0), True),
    ((0.0, 0.0, 100.0, 28.1), False),
    ((0.0, 0.0, 28.0, 100.0), True),
    ((0.0, 0.0, 28.1, 100.0), False),
])
def test_strip_width_limit(ring, good):
    problems = strip_problems([stand_in(ring, inset(ring))])
    assert problems == [] if good else problems == ["row: ring 28.10 um wide inside, over 28.0 um"]


@pytest.mark.parametrize("ring, good", [
    ((0.0, 0.0, 100.0, 30.0), True),
    ((0.0, 0.0, 100.0, 30.1), False),
    ((0.0, 0.0, 30.0, 100.0), True),
    ((0.0, 0.0, 30.1, 100.0), False),
])
def test_tap_reach_limit(ring, good):
    problems = strip_problems([stand_in(ring, inset(ring))], width_max=40.0)
    assert problems == [] if good else problems == ["row: diffusion 15.05 um from its ptap, over 15.0 um"]


@pytest.mark.parametrize("diffusion, good", [
    ((1.0, 1.0, 15.0, 59.0), True),      # near the left side
    ((1.0, 1.0, 15.1, 59.0), False),
    ((1.0, 45.0, 59.0, 59.0), True),     # near the top
    ((1.0, 44.9, 59.0, 59.0), False),
])
def test_reach_from_the_nearest_side(diffusion, good):
    problems = strip_problems([stand_in((0.0, 0.0, 60.0, 60.0), diffusion)], width_max=100.0)
    assert (problems == []) is good


@pytest.mark.parametrize("row, message", [
    (stand_in((0.0, 0.0, 20.0, 10.0), (1.0, 1.0, 19.0, 9.0), kind="ntap"), "no ptap ring"),
    (stand_in((0.0, 0.0, 20.0, 10.0), (1.0, 1.0, 19.0, 9.0), form="pmos", kind="ptap"), "no ntap ring"),
    (stand_in((0.0, 0.0, 20.0, 10.0), (1.0, 1.0, 20.5, 9.0)), "no ptap ring"),
    (stand_in((0.0, 0.0, 20.0, 10.0), (-0.1, 1.0, 19.0, 9.0)), "no ptap ring"),
    (SimpleNamespace(name="row", form="nmos", extent=(1, 1, 2, 2), diffusion=(1, 1, 2, 2), rings=()),
     "no ptap ring"),
    (stand_in((0.0, 0.0, 20.0, 10.0), (1.0, 1.0, 19.0, 9.0), form="cmos"), "unknown form 'cmos'"),
])
def test_row_without_its_tap_fails(row, message):
    problems = strip_problems([row])
    assert len(problems) == 1 and message in problems[0]


# AREA

def drawn_box(plan):
    """Bounding box of every painted box, label and kit device of the drawn
    op-amp, with the implant that Magic writes 0.125 um past a tap."""
    script = Script("opamp")
    opamp.draw(script, plan)
    boxes = []
    for line, after in zip(script.lines, script.lines[1:]):
        if line.startswith("box values") and after.split()[0] in ("paint", "label"):
            x1, y1, x2, y2 = (int(value) * GRID_UM for value in line.split()[2:])
            grow = 0.125 if after in ("paint psd", "paint nsd") else 0.0
            boxes.append((x1 - grow, y1 - grow, x2 + grow, y2 + grow))
    boxes += [strip.at(strip.row.device_extent()) for strip in plan.strips.values()]
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))


def test_area_within_budget(floorplan):
    x1, y1, x2, y2 = drawn_box(floorplan)
    assert (x1, y1, x2, y2) == pytest.approx(floorplan.extent, abs=1e-6)
    assert (x2 - x1) * (y2 - y1) == pytest.approx(floorplan.area_um2)
    assert floorplan.area_um2 <= AREA_BUDGET_UM2


# ROUTING

def test_inputs_mirror_about_the_pair(floorplan):
    pair = floorplan.strips["PAIR"]

    def flipped(rect):
        x1, y1, x2, y2 = rect
        return (round(x1, 3), round(2 * pair.y - y2, 3), round(x2, 3), round(2 * pair.y - y1, 3))

    def rounded(rect):
        return tuple(round(value, 3) for value in rect)

    inp, inn = floorplan.net_shapes("inp"), floorplan.net_shapes("inn")
    assert inp and sorted((layer, flipped(rect)) for layer, rect in inp) == [
        (layer, rounded(rect)) for layer, rect in inn]

    # everything else that crosses either input wire, the pair's own gate bars included
    level = pair.row.gate_via_y
    bars = {net: [pair.at(rect) for layer, rect in pair.part.shapes()
                  if layer == "metal2" and abs((rect[1] + rect[3]) / 2 - side * level) < 1e-6]
            for net, side in (("inp", 1), ("inn", -1))}
    others = [(layer, rect) for net, layer, rect in floorplan.shapes if net not in ("inp", "inn")]
    others += [(layer, rect) for ring in floorplan.rings for layer, rect in ring.shapes()]

    def crossings(net, flip):
        """Every other shape's overlap with the wire, flipped for inp."""
        wires = [rect for layer, rect in floorplan.net_shapes(net)] + bars[net]
        found = set()
        for layer, rect in others:
            for wire in wires:
                overlap = (max(rect[0], wire[0]), max(rect[1], wire[1]), min(rect[2], wire[2]), min(rect[3], wire[3]))
                if overlap[0] < overlap[2] and overlap[1] < overlap[3]:
                    found.add((layer, flipped(overlap) if flip else rounded(overlap)))
        return sorted(found)

    assert crossings("inp", True) == crossings("inn", False)


def test_drawing(floorplan):
    script = Script("opamp")
    opamp.draw(script, floorplan)
    calls = [line for line in script.lines if line.startswith("magic::gencell")]
    assert len(calls) == 7 and all(call.endswith("guard 0") for call in calls)
    labels = [line.split()[1] for line in script.lines if line.startswith("label ")]
    assert labels == list(PORTS)


def test_build_writes_views(tmp_path):
    opamp.build(tmp_path)
    assert (tmp_path / "gds" / "opamp.gds").stat().st_size > 0
    spice = (tmp_path / "spice" / "opamp.spice").read_text()
    assert ".subckt opamp inp inn out ibias vdd vss\n" in spice
    assert len(devices(spice)) == 129
