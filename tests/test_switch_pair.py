import re

import pytest

from levsab.magic import GRID_UM, Script
from levsab.primitives import switch_pair
from levsab.primitives.switch_pair import SwitchPair

PAIRS = [
    SwitchPair("nmos"),
    SwitchPair("tgate"),
    SwitchPair("nmos", w=3.0, l=0.5, fingers=2),
    SwitchPair("tgate", w=1.5, l=0.35, fingers=3),
]


def tcl_of(pair):
    script = Script("pair")
    switch_pair.draw(script, pair)
    return script.lines


def painted(lines):
    """(layer, box) for every paint in a script, in internal units."""
    shapes = []
    for box, paint in zip(lines, lines[1:]):
        if box.startswith("box values") and paint.startswith("paint "):
            shapes.append((paint.split()[1], tuple(int(value) for value in box.split()[2:])))
    return shapes


def placed(lines):
    """(device, parameters, centre x, centre y) for every kit device."""
    devices = []
    for index, line in enumerate(lines):
        if line.startswith("magic::gencell"):
            _, device, name, *parameters = line.split()
            move = next(later for later in lines[index:] if later.startswith("move to [expr"))
            x, y = (int(value) for value in re.findall(r"\{(-?\d+) -", move))
            devices.append((device, " ".join(parameters), x, y))
    return devices


@pytest.mark.parametrize("pair", PAIRS, ids=str)
def test_netlist_ports_and_sizes(pair):
    text = switch_pair.netlist(pair, "pair_cell")
    assert f".subckt pair_cell {' '.join(pair.ports)}\n" in text

    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    rows = 2 if pair.form == "tgate" else 1
    assert len(devices) == 2 * rows * pair.fingers
    for device in devices:
        assert f"w={pair.w:g}" in device and f"l={pair.l:g}" in device
        assert device[1] in ("n1", "n2") and device[3] == "t" + device[1][1]

    gates = {device[5]: device[2] for device in devices}
    assert gates["sky130_fd_pr__nfet_01v8_lvt"] == "clk"
    if pair.form == "tgate":
        assert gates["sky130_fd_pr__pfet_01v8_lvt"] == "clkb"


def test_port_lists():
    assert SwitchPair("nmos").ports == ("n1", "n2", "t1", "t2", "clk", "vss")
    assert SwitchPair("tgate").ports == ("n1", "n2", "t1", "t2", "clk", "clkb", "vdd", "vss")


@pytest.mark.parametrize("pair", PAIRS, ids=str)
def test_labels_follow_port_order(pair):
    labels = [name for name, _, _ in pair.labels()]
    rings = [ring.net for ring in switch_pair.rings_of_test_cell(pair)]
    assert tuple(labels + rings) == pair.ports


@pytest.mark.parametrize("pair", PAIRS, ids=str)
def test_halves_are_mirror_images(pair):
    lines = tcl_of(pair)

    shapes = painted(lines)
    mirrored = [(layer, (-x2, y1, -x1, y2)) for layer, (x1, y1, x2, y2) in shapes]
    assert sorted(shapes) == sorted(mirrored)

    devices = placed(lines)
    assert sorted(devices) == sorted((device, parameters, -x, y) for device, parameters, x, y in devices)
    assert all(x != 0 for _, _, x, _ in devices)
    assert all("guard 0" in parameters for _, parameters, _, _ in devices)


@pytest.mark.parametrize("pair", PAIRS, ids=str)
def test_equal_junction_area(pair):
    assert pair.junction_area("n1") == pytest.approx(pair.junction_area("n2"))
    assert pair.junction_area("t1") == pytest.approx(pair.junction_area("t2"))
    assert pair.junction_area("n1") <= pair.junction_area("t1")


def test_two_fingers_share_the_node_strip():
    pair = SwitchPair("nmos", fingers=2)
    assert pair.junction_area("n1") == pytest.approx(0.29 * pair.w)
    assert pair.junction_area("t1") == pytest.approx(2 * 0.29 * pair.w)


@pytest.mark.parametrize("pair", PAIRS, ids=str)
def test_coordinates_on_grid(pair):
    for _, box in painted(tcl_of(pair)):
        assert all(isinstance(value, int) for value in box)
    for _, rect in pair.shapes():
        for value in rect:
            assert abs(value / GRID_UM - round(value / GRID_UM)) < 1e-6


@pytest.mark.parametrize("values, message", [
    (dict(form="nmos", l=0.34), r"l = 0.34 um is outside 0.35"),
    (dict(form="nmos", w=0), r"w = 0 um is outside 0.8"),
    (dict(form="nmos", w="2u"), r"w must be a number in um, got '2u'"),
    (dict(form="nmos", l=0.355), r"off the 0.01 um grid"),
    (dict(form="nmos", fingers=0), r"fingers = 0 is outside"),
    (dict(form="nmos", fingers=1.5), r"fingers must be a whole number"),
    (dict(form="pmos"), r"form must be one of nmos, tgate"),
])
def test_bad_parameters(values, message):
    with pytest.raises(ValueError, match=message):
        SwitchPair(**values)


def test_missing_field():
    with pytest.raises(ValueError, match=r"missing parameter\(s\): l"):
        SwitchPair.from_mapping(dict(form="nmos", w=2.0, fingers=1))
    with pytest.raises(ValueError, match=r"unknown parameter\(s\): width"):
        SwitchPair.from_mapping(dict(form="nmos", w=2.0, l=0.35, fingers=1, width=2.0))
    assert SwitchPair.from_mapping(dict(form="tgate", w=2.0, l=0.35, fingers=1)) == SwitchPair("tgate")


def test_renamed_nets_label_the_pair():
    script = Script("top")
    switch_pair.draw(script, SwitchPair("nmos"), nets={"n1": "pctg_node1", "n2": "pctg_node2", "t1": None})
    text = script.text()
    assert "label pctg_node1 " in text and "label pctg_node2 " in text
    assert "label t1 " not in text and "label t2 " in text


def test_build_writes_views(tmp_path):
    switch_pair.TEST_CELLS["switch_pair_nmos_test"](tmp_path)
    assert (tmp_path / "gds" / "switch_pair_nmos_test.gds").stat().st_size > 0
    spice = (tmp_path / "spice" / "switch_pair_nmos_test.spice").read_text()
    assert ".subckt switch_pair_nmos_test n1 n2 t1 t2 clk vss\n" in spice
