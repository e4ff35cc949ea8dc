import re
from collections import Counter

import pytest

from levsab import synthesis
from levsab.analysis import spice
from levsab.blocks import biquad, pct
from levsab.primitives.kit import DEVICES


@pytest.fixture(scope="module")
def block():
    return biquad.Biquad.from_design()


@pytest.fixture(scope="module")
def text(block):
    return biquad.netlist(block)


def top_lines(text):
    body = text[text.index(f".subckt {biquad.CELL} "):]
    return body[:body.index(f".ends {biquad.CELL}")].splitlines()[1:]


def switch_nets(block):
    """(node, terminal, gate) of every NMOS switch device of the block, PCT switches left out.
    A transmission gate's PMOS runs on the complement of its NMOS gate."""
    return [(drain, source, gate) for _, drain, gate, source, _, device in block.devices()
            if device == DEVICES["nmos"]]


# NETLIST

def test_ports_and_subcircuits(text):
    assert spice.subckt_ports(text, biquad.CELL) == list(biquad.PORTS)
    for cell in ("opamp", biquad.LOOP_PCT, biquad.INPUT_PCT):
        assert f".subckt {cell} " in text
    assert spice.subckt_ports(text, biquad.LOOP_PCT) == list(pct.PORTS)


def test_counts_from_the_design_record(block, text):
    counts = synthesis.design().counts
    found = Counter(line.split()[0].split("_")[0][1:] for line in top_lines(text) if "cap_mim_m3_1" in line)
    for name in ("A", "B", "D", "F"):
        assert found[name] == counts[name]
    assert found["X"] == found["Y"] == 1
    assert f"Ca = Cb = {2 * counts['C']} MiM units" in text
    assert f"Ca = Cb = {2 * counts['G']} MiM units" in text


def test_no_multiplier_and_no_ideal_element(text):
    for line in text.splitlines():
        if not line.strip() or line.startswith(("*", ".")):
            continue
        assert line[0] in "Xx", line
        assert not re.search(r"\bm\s*=", line, re.IGNORECASE), line


def test_pct_nodes_are_top_level_nets(text):
    lines = top_lines(text)
    for cell, (node1, node2, plate) in biquad.PCT_NETS.items():
        instance = next(line for line in lines if line.split()[-1] == cell)
        nets = dict(zip(pct.PORTS, instance.split()[1:-1]))
        assert (nets["n1"], nets["n2"], nets["plate"]) == (node1, node2, plate)
        assert nets["fixed"] == "vss"


def test_pcts_sample_and_dump_on_opposite_phases(block):
    pcts = {cell: nets for _, cell, nets in block.pct_instances()}
    loop, source = pcts[biquad.LOOP_PCT], pcts[biquad.INPUT_PCT]
    assert (loop["vin"], loop["sample"], loop["join"], loop["dump"]) == ("vout", "e", "ea", "o")
    assert (source["vin"], source["sample"], source["join"], source["dump"]) == ("vin", "o", "oa", "e")


def test_every_switched_plate_returns_to_vcm_and_none_to_ground(block):
    """Design review R2: the A and F plates and the X-Y junction return to vcm,
    and no switch of the block ends on vss."""
    returns = {(node, terminal) for node, terminal, _ in switch_nets(block) if terminal == "vcm"}
    for plate in ("a_out", "a_sum", "f_out", "f_sum", "xy"):
        assert any(node == plate for node, _ in returns), plate
    for node, terminal, _ in switch_nets(block):
        assert "vss" not in (node, terminal)


def test_holding_network_junction_on_both_phases(block):
    gates = {gate for node, terminal, gate in switch_nets(block) if (node, terminal) == ("xy", "vcm")}
    assert gates == {"e", "oa"}


def test_storage_capacitors_let_go_of_the_summing_node_first(block):
    gates = {(node, terminal): gate for node, terminal, gate in switch_nets(block)}
    assert gates[("b_sum", "sum")] == "ea" and gates[("b_out", "vout")] == "e"
    assert gates[("d_sum", "sum")] == "oa" and gates[("v1", "vout")] == "o"
    assert gates[("a_sum", "vcm")] == "oa" and gates[("a_out", "vout")] == "o"


def test_output_side_switches_are_transmission_gates(block):
    for pair in block.pairs:
        for node, terminal in pair.halves:
            if "vout" in (node, terminal):
                assert pair.form == "tgate" and pair.gate_b == f"{pair.gate}_b", pair.name
            if "sum" in (node, terminal):
                assert pair.form == "nmos", pair.name


def test_devices_follow_the_pairs(block, text):
    lines = [line for line in top_lines(text) if "fet_01v8" in line]
    expected = sum(2 * pair.fingers * (2 if pair.form == "tgate" else 1) for pair in block.pairs)
    assert len(lines) == len(block.devices()) == expected
    for line in lines:
        words = line.split()
        bulk, device = words[4], words[5]
        assert (bulk, device) in (("vss", DEVICES["nmos"]), ("vdd", DEVICES["pmos"]))
        assert "w=2" in words and "l=0.35" in words


def test_switch_pairs_are_primitives(block):
    for pair in block.pairs:
        assert block.switch_pair(pair).fingers == pair.fingers


@pytest.mark.parametrize("counts, message", [
    ({"A": 9, "B": 7, "C": 1, "D": 17, "F": 3, "G": 3, "X": 1}, "Y must be"),
    ({"A": 9, "B": 7, "C": 1, "D": 17, "F": 3, "G": 3, "X": 1, "Y": 0}, "Y must be"),
    ({"A": 9, "B": 7, "C": 1, "D": 17.5, "F": 3, "G": 3, "X": 1, "Y": 1}, "D must be"),
    ({"A": 9, "B": 7, "C": 1, "D": 17, "F": 3, "G": 3, "X": 1, "Y": 1, "E": 2}, "unknown capacitors E"),
])
def test_bad_counts_fail(counts, message):
    with pytest.raises(ValueError, match=message):
        biquad.Biquad(counts=counts, side=9.85)


def test_bad_sizes_fail():
    with pytest.raises(ValueError, match="side"):
        biquad.Biquad.from_design(side=40.0)
    with pytest.raises(ValueError, match="l = 0.3"):
        biquad.Biquad.from_design(l=0.3)


def test_schematic_view_is_written(tmp_path):
    biquad.write_schematic(tmp_path)
    assert (tmp_path / "spice" / "biquad.spice").read_text() == biquad.netlist(biquad.Biquad.from_design())


# PARTS OF THE LAYOUT

def test_array_holds_the_block_units_only(block):
    units = biquad.array_units(block)
    assert set(units) == set(biquad.CAPACITOR_NETS)
    assert sum(units.values()) == synthesis.array_units(block.counts) - 4 * (block.counts["C"] + block.counts["G"])


def test_input_pct_is_g_units(block):
    assert block.input_pct.c == block.counts["G"] and block.loop_pct.c == block.counts["C"]
    assert block.input_pct.side == block.loop_pct.side == block.side
