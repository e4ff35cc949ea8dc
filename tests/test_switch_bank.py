import re
from collections import Counter
from dataclasses import replace

import pytest

from levsab.analysis import spice
from levsab.blocks import biquad, switch_bank
from levsab.blocks.opamp import strip_problems
from levsab.blocks.switch_bank import PIN_PITCH, PIN_WIDTH, Floorplan, SwitchBank
from levsab.magic import GRID_UM, Script
from levsab.primitives.guard_ring import GuardRing

SIZE_KEYS = ("w", "l")


@pytest.fixture(scope="module")
def block():
    return biquad.Biquad.from_design()


@pytest.fixture(scope="module")
def bank(block):
    return SwitchBank.from_biquad(block)


@pytest.fixture(scope="module")
def plan(bank):
    return Floorplan(bank)


@pytest.fixture(scope="module")
def script(plan):
    script = Script(switch_bank.CELL)
    switch_bank.draw(script, plan)
    return script


def netlist_devices(text):
    """(drain, gate, source, bulk, device, w, l) of every device line."""
    found = []
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        _, drain, gate, source, bulk, device, *sizes = line.split()
        values = dict(size.split("=") for size in sizes)
        assert sorted(values) == sorted(SIZE_KEYS), line
        found.append((drain, gate, source, bulk, device, float(values["w"]), float(values["l"])))
    return found


def painted(script):
    """(layer, box in um) of every paint and label of a script."""
    shapes = []
    for line, after in zip(script.lines, script.lines[1:]):
        if line.startswith("box values") and after.split()[0] in ("paint", "label"):
            box = tuple(int(value) * GRID_UM for value in line.split()[2:])
            layer = after.split()[1] if after.startswith("paint") else after.split()[-1]
            shapes.append((after.split()[0], layer, box))
    return shapes


def overlaps(a, b, gap=0.0):
    return a[0] < b[2] + gap and b[0] < a[2] + gap and a[1] < b[3] + gap and b[1] < a[3] + gap


# NETLIST

def test_devices_equal_the_schematic(block, bank):
    text = switch_bank.netlist(bank)
    expected = [(drain, gate, source, bulk, device, block.w, block.l)
                for _, drain, gate, source, bulk, device in block.devices()]
    assert sorted(netlist_devices(text)) == sorted(expected)
    assert len(expected) == 38


def test_port_order(bank):
    text = switch_bank.netlist(bank)
    assert spice.subckt_ports(text, switch_bank.CELL) == [
        "sum", "vcm", "vout", "a_sum", "a_out", "b_sum", "b_out", "d_sum", "v1", "f_sum", "f_out", "xy",
        "e", "e_b", "ea", "o", "o_b", "oa", "vdd", "vss"]
    assert text.rstrip().endswith(f".ends {switch_bank.CELL}")


def test_no_multiplier(bank):
    for line in switch_bank.netlist(bank).splitlines():
        assert not re.search(r"\bm\s*=", line, re.IGNORECASE), line


def test_devices_follow_a_changed_pair():
    pairs = list(biquad.PAIRS)
    pairs[0] = replace(pairs[0], form="tgate", gate_b="e_b", fingers=3)
    text = switch_bank.netlist(SwitchBank(tuple(pairs), w=1.5, l=0.5))
    found = netlist_devices(text)
    changed = [device for device in found if device[1] in ("ea", "e_b") and device[0] == "b_sum"]
    assert Counter(device[4] for device in changed) == {"sky130_fd_pr__nfet_01v8_lvt": 6,
                                                       "sky130_fd_pr__pfet_01v8_lvt": 6}
    assert {device[5:] for device in found} == {(1.5, 0.5)}


# PARAMETERS

@pytest.mark.parametrize("change, message", [
    (dict(form="pmos"), r"B_SUM: switch_pair: form must be one of nmos, tgate, got 'pmos'"),
    (dict(halves=()), r"B_SUM has no halves"),
    (dict(halves=(("b_sum", "sum"),)), r"halves must be two"),
    (dict(halves=(("b_sum", "sum"), ("b_sum",))), r"halves must be two"),
    (dict(halves=(("b_sum", "sum"), ("b_sum", "vin"))), r"'vin' is not a switched net"),
    (dict(halves=(("sum", "sum"), ("b_sum", "sum"))), r"joins sum to itself"),
    (dict(gate="clk"), r"gate 'clk' is not a phase"),
    (dict(gate_b="ea_b"), r"an NMOS pair has no gate_b"),
    (dict(fingers=0), r"fingers = 0 is outside"),
])
def test_bad_pair_fails(change, message):
    pairs = (replace(biquad.PAIRS[0], **change),) + biquad.PAIRS[1:]
    with pytest.raises(ValueError, match=message):
        SwitchBank(pairs)


def test_transmission_gate_needs_its_complement():
    pairs = (replace(biquad.PAIRS[2], gate_b=None),)
    with pytest.raises(ValueError, match=r"B_OUT: gate_b None is not a phase"):
        SwitchBank(pairs)


@pytest.mark.parametrize("pairs, message", [
    ((), r"one or more switch pairs"),
    (list(biquad.PAIRS), r"must be a tuple"),
    ((biquad.PAIRS[0], biquad.PAIRS[0]), r"pair names repeat"),
])
def test_bad_pair_list_fails(pairs, message):
    with pytest.raises(ValueError, match=message):
        SwitchBank(pairs)


def test_bad_size_fails():
    with pytest.raises(ValueError, match=r"l = 0.3 um is outside"):
        SwitchBank(l=0.3)


# PINS

def pin_rows(plan):
    _, bottom, _, top = plan.extent
    upper = {net: rect for net, (_, rect) in plan.pins.items() if abs(rect[3] - top) < 1e-6}
    lower = {net: rect for net, (_, rect) in plan.pins.items() if abs(rect[1] - bottom) < 1e-6}
    return upper, lower


def test_pins_on_their_edges(plan, bank):
    upper, lower = pin_rows(plan)
    assert set(upper) == set(bank.switched) == set(switch_bank.SWITCHED)
    assert set(lower) == set(bank.gates) == set(switch_bank.GATES)
    assert {layer for layer, _ in plan.pins.values()} == {"metal3"}


def test_pins_keep_pitch_and_width(plan):
    for edge in pin_rows(plan):
        boxes = sorted(edge.values())
        for x1, y1, x2, y2 in boxes:
            assert x2 - x1 >= PIN_WIDTH - 1e-9 and y2 - y1 >= PIN_WIDTH - 1e-9
        centres = [(box[0] + box[2]) / 2 for box in boxes]
        assert min(b - a for a, b in zip(centres, centres[1:])) >= PIN_PITCH - 1e-9


def test_pins_outside_the_rings(plan):
    upper, lower = pin_rows(plan)
    _, ring_bottom, _, ring_top = plan.substrate.outer
    assert all(rect[1] >= ring_top for rect in upper.values())
    assert all(rect[3] <= ring_bottom for rect in lower.values())


def test_every_port_labelled_once(script, bank):
    labels = [line.split()[1] for line in script.lines if line.startswith("label ")]
    assert labels == list(bank.ports)
    ports = sum(1 for line in script.lines if line == "port make")
    assert ports == len(bank.ports)


def test_supplies_on_ring_metal(plan):
    layer, box = plan.labels["vss"]
    assert layer == "metal1" and box == plan.substrate.label_box()
    layer, box = plan.labels["vdd"]
    assert layer == "metal1" and box in [well.label_box() for well in plan.wells.values()]


def test_kit_devices_without_guard_rings(script, bank):
    calls = [line for line in script.lines if line.startswith("magic::gencell")]
    expected = sum(4 if pair.form == "tgate" else 2 for pair in bank.pairs)
    assert len(calls) == expected == 28
    assert all(call.endswith("guard 0") for call in calls)
    fingers = Counter(int(re.search(r" nf (\d+) ", call).group(1)) for call in calls)
    assert fingers == {1: 18, 2: 10}


def test_no_upper_metal(script):
    layers = {layer for kind, layer, _ in painted(script)}
    assert layers & {"metal4", "metal5", "via3", "via4"} == set()
    assert "metal3" in layers


# ROUTING

def components(shapes):
    """Groups of a net's metal2, via2 and metal3 shapes joined by overlap on
    one layer or through a via2."""
    parent = list(range(len(shapes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for i, (layer_a, a) in enumerate(shapes):
        for j, (layer_b, b) in enumerate(shapes[:i]):
            joined = layer_a == layer_b or "via2" in (layer_a, layer_b) and {layer_a, layer_b} <= {
                "via2", "metal2", "metal3"}
            if joined and overlaps(a, b):
                parent[root(i)] = root(j)
    return {root(index) for index in range(len(shapes))}


@pytest.mark.parametrize("net", switch_bank.SWITCHED + switch_bank.GATES)
def test_each_net_is_one_wire_to_its_pin(plan, net):
    shapes = [(layer, rect) for layer, rect in plan.net_shapes(net) if layer in ("metal2", "via2", "metal3")]
    assert len(components(shapes)) == 1
    assert ("metal3", plan.pins[net][1]) in shapes


def test_every_pair_terminal_reaches_its_net(plan, bank):
    risers = Counter(riser.net for riser in plan.top.risers)
    halves = Counter(net for pair in bank.pairs for half in pair.halves for net in half)
    assert risers == halves
    gates = Counter(riser.net for riser in plan.bottom.risers)
    expected = Counter(pair.gate for pair in bank.pairs) + Counter(
        pair.gate_b for pair in bank.pairs if pair.form == "tgate")
    assert gates == expected


@pytest.mark.parametrize("layer, space", [("metal2", 0.14), ("metal3", 0.3)])
def test_nets_keep_apart(plan, layer, space):
    shapes = [(net, rect) for net, owner_layer, rect in plan.shapes if owner_layer == layer]
    for i, (net_a, a) in enumerate(shapes):
        for net_b, b in shapes[:i]:
            if net_a != net_b:
                assert not overlaps(a, b, space - 1e-9), (net_a, a, net_b, b)


def test_drops_cross_no_deeper_riser(plan):
    for channel in (plan.top, plan.bottom):
        for net, others in channel.below.items():
            assert all(channel.rows[other] < channel.rows[net] for other in others), net


# CHANNEL

def channel(risers, nets, limits=(0.0, 20.0), obstacles=()):
    return switch_bank.Channel(1, 0.0, [switch_bank.Riser(net, x, 0.0, 1.0) for net, x in risers], nets, limits,
                               obstacles)


@pytest.mark.parametrize("high, good", [(3.2, True), (3.1, False)])
def test_pins_fit_the_edge_or_fail(high, good):
    risers = [("a", 0.0), ("b", 3.2)]
    if good:
        pins = channel(risers, ["a", "b"], (0.0, high)).pin_xs
        assert pins == {"a": 0.0, "b": pytest.approx(3.2)}
    else:
        with pytest.raises(RuntimeError, match="2 pins do not fit"):
            channel(risers, ["a", "b"], (0.0, high))


def test_pin_places_do_not_follow_the_net_order():
    risers = [("a", 1.0), ("a", 9.0), ("b", 4.0), ("c", 15.0)]
    first = channel(risers, ["a", "b", "c"])
    second = channel(risers, ["c", "b", "a"])
    assert first.pin_xs == second.pin_xs
    assert first.rows == second.rows


def test_net_with_no_riser_fails():
    with pytest.raises(RuntimeError, match="nothing in the row reaches b"):
        channel([("a", 0.0)], ["a", "b"])


def test_drop_over_a_riser_goes_above_it():
    # Either order puts one pin over the other net's riser.
    plan = channel([("a", 0.0), ("a", 6.0), ("b", 0.0), ("b", 3.2)], ["a", "b"], (0.0, 3.2))
    (deep, shallow), = [(net, other) for net, others in plan.below.items() for other in others]
    assert plan.rows[shallow] < plan.rows[deep]


def test_drops_that_block_one_another_fail():
    plan = channel([("a", 3.2), ("b", 0.0)], ["a", "b"], (0.0, 3.2))
    with pytest.raises(RuntimeError, match="the drops of a, b block one another"):
        plan._rows({"a": 0.0, "b": 3.2})


@pytest.mark.parametrize("high, depth", [(10.0, 1.0), (1.0, 4.0 + switch_bank.METAL2_SPACE + switch_bank.PAD / 2)])
def test_obstacle_keeps_drops_out(high, depth):
    """With room beside the obstacle the drop goes there; without, its track
    goes past the obstacle."""
    obstacle = switch_bank.Obstacle(-1.0, 4.0, 4.0)
    plan = channel([("a", 2.0), ("a", 3.0)], ["a"], (0.0, high), [obstacle])
    assert plan.depth(plan.rows["a"]) == pytest.approx(depth, abs=switch_bank.TRACK_PITCH)
    assert plan.depth(plan.rows["a"]) >= depth - 1e-9


# RINGS (LU.2, LU.3)

def test_rings_reach_every_diffusion(plan, bank):
    rows = plan.rows()
    assert strip_problems(rows) == []
    tgates = sum(1 for pair in bank.pairs if pair.form == "tgate")
    assert Counter(row.form for row in rows) == {"nmos": len(bank.pairs), "pmos": tgates}
    assert len(plan.wells) == tgates
    assert all(row.rings[-1] is plan.substrate for row in rows)


def test_ring_check_fails_on_a_missing_ring(plan):
    rows = plan.rows()
    far = GuardRing("ptap", "vss", -100.0, -100.0, -90.0, -90.0)
    broken = [replace(row, rings=(far,)) if row.form == "nmos" else row for row in rows]
    problems = strip_problems(broken)
    assert len(problems) == len(plan.pairs) and all("no ptap ring" in problem for problem in problems)


@pytest.mark.parametrize("shift, good", [(0.0, True), (0.01, False)])
def test_ring_check_limit(plan, shift, good):
    """A row whose diffusion reaches 15 um from its ring, and one just past."""
    row = plan.rows()[0]
    x1, y1, x2, y2 = row.diffusion
    middle = (y1 + y2) / 2
    ring = GuardRing("ptap", "vss", x1 - 20.0, middle - 15.0 - shift, x2 + 20.0, middle + 15.0 + shift)
    problems = strip_problems([replace(row, rings=(ring,))], width_max=100.0)
    assert (problems == []) is good


def test_floorplan_refuses_a_failed_ring_check(bank, monkeypatch):
    monkeypatch.setattr(switch_bank, "strip_problems", lambda rows: ["B_SUM_nmos: no ptap ring around the row"])
    with pytest.raises(RuntimeError, match="no ptap ring"):
        Floorplan(bank)


def test_neighbouring_wells_share_a_band(plan):
    indices = sorted(plan.wells)
    for left, right in zip(indices, indices[1:]):
        if right == left + 1:
            assert plan.wells[left].outer[2] == pytest.approx(plan.wells[right].x1)


def test_wells_joined_on_metal(plan):
    indices = sorted(plan.wells)
    bridges = [rect for layer, rect in plan.net_shapes("vdd") if layer == "metal1"]
    apart = [(left, right) for left, right in zip(indices, indices[1:]) if right != left + 1]
    assert len(bridges) == len(apart)
    for (left, right), (x1, _, x2, _) in zip(apart, bridges):
        assert x1 <= plan.wells[left].outer[2] and x2 >= plan.wells[right].outer[0]


# EXTENT

def test_extent_and_area(plan, script):
    boxes = []
    for kind, layer, (x1, y1, x2, y2) in painted(script):
        grow = 0.125 if kind == "paint" and layer in ("psd", "nsd") else 0.0
        boxes.append((x1 - grow, y1 - grow, x2 + grow, y2 + grow))
    drawn = (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))
    assert drawn == pytest.approx(plan.extent, abs=1e-6)
    x1, y1, x2, y2 = plan.extent
    assert (x1, y1) == pytest.approx((0.0, 0.0), abs=1e-9)
    assert plan.area_um2 == pytest.approx((x2 - x1) * (y2 - y1))
    assert plan.area_um2 == pytest.approx(plan.width * plan.height)
    for index in range(len(plan.pairs)):
        px1, py1, px2, py2 = plan.pair_extent(index)
        assert x1 <= px1 and y1 <= py1 and px2 <= x2 and py2 <= y2


def test_pairs_in_order_in_one_row(plan, bank):
    assert plan.axes == sorted(plan.axes)
    assert len(plan.axes) == len(bank.pairs)
    for index in range(len(plan.pairs) - 1):
        assert plan.pair_extent(index)[2] < plan.pair_extent(index + 1)[0]


def test_build_writes_views(tmp_path, bank):
    plan = switch_bank.TEST_CELLS[switch_bank.CELL](tmp_path, bank=bank)
    assert (tmp_path / "gds" / f"{switch_bank.CELL}.gds").stat().st_size > 0
    text = (tmp_path / "spice" / f"{switch_bank.CELL}.spice").read_text()
    assert spice.subckt_ports(text, switch_bank.CELL) == list(bank.ports)
    assert plan.area_um2 > 0
