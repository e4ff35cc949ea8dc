from collections import Counter

import pytest

from levsab.blocks import pct
from levsab.blocks.pct import MIRROR, PORTS, Floorplan, Pct, mirror_rect


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def swapped(nets):
    return tuple(MIRROR.get(net, net) for net in nets)


@pytest.fixture(scope="module")
def floorplan():
    return Floorplan(Pct())


# TEMPLATE

def test_template_ports():
    text = pct.netlist(Pct(), "pct_cell")
    assert ".subckt pct_cell vin plate n1 n2 sum vcm fixed sample sample_b join join_b dump vdd vss\n" in text
    assert text.rstrip().endswith(".ends pct_cell")


@pytest.mark.parametrize("c", [1, 3])
def test_template_devices(c):
    lines = devices(pct.netlist(Pct(c=c)))
    per_switch = Counter(line[0][1:].split("_")[0] for line in lines if "fet" in line[5])
    assert per_switch == {"INPUT": 4, "JOIN": 4, "RETURN": 2, "DUMP": 2}

    mims = [line for line in lines if line[3] == "sky130_fd_pr__cap_mim_m3_1"]
    assert [line[1:3] for line in mims] == [["n1", "plate"]] * 2 * c + [["n2", "fixed"]] * 2 * c
    assert all(line[4:] == ["w=9.85", "l=9.85"] for line in mims)


def test_template_switch_nets():
    lines = {line[0]: line[1:] for line in devices(pct.netlist(Pct(w=3.0, l=0.5, join_w=1.5)))}
    assert lines["XJOIN_N1"][:3] == ["n1", "join", "n2"]
    assert lines["XJOIN_N2"][:3] == ["n2", "join", "n1"]
    assert lines["XJOIN_P1"][:4] == ["n1", "join_b", "n2", "vdd"]
    assert lines["XJOIN_P2"][:4] == ["n2", "join_b", "n1", "vdd"]
    assert lines["XINPUT_N1"][:3] == ["plate", "sample", "vin"]
    assert lines["XINPUT_P1"][:4] == ["plate", "sample_b", "vin", "vdd"]
    assert lines["XRETURN_N2"][:4] == ["plate", "dump", "vcm", "vss"]
    assert lines["XDUMP_N1"][:3] == ["n1", "dump", "vcm"]
    assert lines["XDUMP_N2"][:3] == ["n2", "dump", "sum"]
    for name, line in lines.items():
        if "fet" in line[4]:
            assert line[-2:] == (["w=1.5", "l=0.5"] if name.startswith("XJOIN") else ["w=3", "l=0.5"]), name


def test_join_devices_narrow():
    lines = devices(pct.netlist(Pct()))
    widths = {line[0]: line[-2] for line in lines if "fet" in line[5]}
    assert {name: width for name, width in widths.items() if name.startswith("XJOIN")} == {
        "XJOIN_N1": "w=0.8", "XJOIN_N2": "w=0.8", "XJOIN_P1": "w=0.8", "XJOIN_P2": "w=0.8"}
    assert {width for name, width in widths.items() if not name.startswith("XJOIN")} == {"w=2"}


def test_no_switch_returns_to_ground():
    for switch in Pct().switches:
        for node, terminal in switch.halves:
            assert "vss" not in (node, terminal) and "fixed" not in (node, terminal)


# MIRROR SYMMETRY

def test_parameter_sides_mirror():
    ca, cb = Pct(c=2).capacitors
    assert (cb.units, cb.top, cb.bottom) == (ca.units, *swapped((ca.top, ca.bottom)))
    for switch in Pct().switches:
        left, right = switch.halves
        if switch.column == "axis":
            assert right == swapped(left), switch.name
        else:
            assert right == left and not set(left) & {"n1", "n2"}, switch.name


def test_node_routing_mirrors(floorplan):
    n1 = floorplan.node_shapes("n1")
    n2 = floorplan.node_shapes("n2")
    assert n1 and sorted((layer, mirror_rect(rect)) for layer, rect in n1) == n2
    for net in ("vcm", "plate"):
        mirrored = sorted((layer, mirror_rect(rect)) for layer, rect in floorplan.node_shapes(net))
        own = floorplan.node_shapes(MIRROR[net])
        assert all(shape in mirrored for shape in own), net


def test_crossings_match(floorplan):
    wires = {net: rect for net, layer, rect in floorplan.crossings if layer == "metal3"}
    (x1, y1, x2, y2), (u1, v1, u2, v2) = wires["n1"], wires["n2"]
    assert (u1, u2) == (-x2, -x1) and y2 - y1 == pytest.approx(v2 - v1)
    assert Counter(net for net, layer, _ in floorplan.crossings if layer == "via2") == {"n1": 2, "n2": 2}


def test_arrays_and_axis_switches_mirror(floorplan):
    (node2, right), (node1, left) = floorplan.array_halves()
    assert (node1, node2) == ("n1", "n2")
    assert sorted(left) == sorted((layer, mirror_rect(rect)) for layer, rect in right)
    assert min(rect[0] for _, rect in right) > 0
    for name in ("JOIN", "DUMP"):
        assert floorplan.positions[name][0] == 0.0


def test_labels_in_port_order(floorplan):
    assert tuple(floorplan.labels) == PORTS
    layer1, box1 = floorplan.labels["n1"]
    layer2, box2 = floorplan.labels["n2"]
    assert layer1 == layer2 == "metal2" and mirror_rect(box1) == box2


def test_join_gates_on_the_axis(floorplan):
    for net in ("join", "join_b"):
        layer, box = floorplan.labels[net]
        assert layer == "metal1" and mirror_rect(box) == box, net
        assert sorted((layer, mirror_rect(rect)) for layer, rect in floorplan.node_shapes(net)) == \
            floorplan.node_shapes(net), net
    assert not floorplan.node_shapes("sample") and not floorplan.node_shapes("sample_b")
    assert floorplan.labels["sample"][1][0] < -floorplan.reach


@pytest.mark.parametrize("join_w", [0.8, 1.0, 2.0, 3.0])
def test_join_width_keeps_the_crossings(join_w):
    plan = Floorplan(Pct(join_w=join_w))
    assert plan.join.w == join_w and plan.input.w == 2.0
    middle = plan.join_y + plan.join.rows[1][1] / 2
    heights = {net: (rect[1] + rect[3]) / 2 for net, layer, rect in plan.crossings if layer == "metal3"}
    assert heights["n1"] < middle < heights["n2"]
    assert heights["n2"] - middle == pytest.approx(middle - heights["n1"])
    assert len({well.y2 for well in plan.wells}) == 1


def apart(first, second):
    return first[2] <= second[0] or second[2] <= first[0] or first[3] <= second[1] or second[3] <= first[1]


@pytest.mark.parametrize("input_w, join_w", [(None, 0.8), (2.5, 0.8), (8.0, 1.6), (20.0, 0.8), (8.0, 8.0)])
def test_input_width_keeps_the_pairs_apart(input_w, join_w):
    plan = Floorplan(Pct(join_w=join_w, input_w=input_w))
    boxes = {}
    for name, (x, y) in plan.positions.items():
        x1, y1, x2, y2 = plan.pairs[name].extent()
        boxes[name] = (x + x1, y + y1, x + x2, y + y2)
    for first, second in [("INPUT", "RETURN"), ("RETURN", "DUMP"), ("DUMP", "JOIN"), ("INPUT", "JOIN")]:
        assert apart(boxes[first], boxes[second]), (first, second)
    assert plan.positions["INPUT"][1] >= plan.join_y
    assert (plan.return_x == plan.plate_x) == (plan.pct.sample_w <= max(plan.pct.w, join_w))


def test_loop_pct_keeps_the_return_pair_under_the_input_pair(floorplan):
    assert floorplan.positions["RETURN"][0] == floorplan.positions["INPUT"][0] == floorplan.plate_x
    assert floorplan.positions["INPUT"][1] == floorplan.join_y
    assert not floorplan.tap_fingers


# PARAMETERS

@pytest.mark.parametrize("values, message", [
    (dict(c=0), r"pct: C = 0 units, but a PCT needs at least 1 unit"),
    (dict(c=1.5), r"pct: C must be a whole number of MiM units, got 1.5"),
    (dict(c="1"), r"pct: C must be a whole number"),
    (dict(l=0.3), r"pct: switch_pair: l = 0.3 um is outside 0.35"),
    (dict(w=0.5), r"pct: switch_pair: w = 0.5 um is outside 0.8"),
    (dict(join_w=0.5), r"pct: join_w = 0.5 um is outside 0.8 to 20.0 um"),
    (dict(join_w=1.005), r"pct: join_w = 1.005 um is off the 0.01 um grid"),
    (dict(join_w="1"), r"pct: join_w must be a number in um"),
    (dict(input_w=0.5), r"pct: input_w = 0.5 um is outside 0.8 to 20.0 um"),
    (dict(side=5.0), r"pct: mim_array: a 5.0 um unit gives .* below the 200 fF unit"),
])
def test_bad_parameters(values, message):
    with pytest.raises(ValueError, match=message):
        Pct(**values)


def test_default_follows_design_record():
    params = Pct.from_design()
    assert (params.c, params.units, params.side) == (1, 2, 9.85)


def test_registered_for_build():
    from levsab.build import test_cells
    assert test_cells()["pct"] is pct.build


def test_build_writes_views(tmp_path):
    pct.build(tmp_path, Pct())
    assert (tmp_path / "gds" / "pct.gds").stat().st_size > 0
    spice = (tmp_path / "spice" / "pct.spice").read_text()
    assert f".subckt pct {' '.join(PORTS)}\n" in spice
    script = (tmp_path / "magic" / "pct" / "pct.tcl").read_text()
    assert all(f"label {net} " in script for net in PORTS)
