from pathlib import Path

import pytest

from levsab import views
from levsab.analysis import spice
from levsab.blocks import biquad

ROOT = Path(__file__).parent.parent
VIEWS = ROOT / "views"
SCHEMATIC = ROOT / "build" / "spice" / "biquad.spice"


def ports():
    return spice.subckt_ports(SCHEMATIC.read_text(), biquad.CELL)


def netlisted(tmp_path, symbol_text):
    folder = tmp_path / "views"
    folder.mkdir()
    (folder / "biquad.sym").write_text(symbol_text)
    (folder / "biquad_instance.sch").write_text(views.instance_schematic(symbol_text))
    return views.netlist_instance(folder / "biquad_instance.sch", tmp_path / "netlist")


# SYMBOL

def test_symbol_pins_are_the_ports_with_their_directions():
    pins = views.symbol_pins(views.symbol())
    assert [name for name, *_ in pins] == list(biquad.PORTS)
    directions = {name: pin_direction for name, pin_direction, *_ in pins}
    assert directions["vin"] == "in" and directions["oa_b"] == "in"
    assert directions["vout"] == "out" and directions["v1"] == "out"
    assert directions["vdd"] == "inout" and directions["vss"] == "inout"


def test_pins_do_not_overlap():
    points = [(x, y) for _, _, x, y in views.symbol_pins(views.symbol())]
    assert len(set(points)) == len(points)


def test_port_without_a_direction_fails():
    with pytest.raises(views.ViewError, match="no direction"):
        views.symbol(biquad.PORTS + ("vtest",))


@pytest.mark.parametrize("line", ["B 5 -2.5 -2.5 2.5 2.5 {dir=in}", "B 5 -2.5 -2.5 2.5 2.5 {name=vin dir=sideways}",
                                  "B 5 -2.5 left 2.5 2.5 {name=vin dir=in}"])
def test_garbled_pin_line_fails(line):
    with pytest.raises(views.ViewError):
        views.symbol_pins(line + "\n")


def test_symbol_without_pins_fails():
    with pytest.raises(views.ViewError, match="no pins"):
        views.symbol_pins("v {xschem version=3.4.7 file_version=1.2}\nL 4 0 0 10 0 {}\n")


# COMMITTED VIEWS

def test_committed_symbol_and_schematic_are_the_generators():
    assert (VIEWS / "biquad.sym").read_text() == views.symbol()
    assert (VIEWS / "biquad_instance.sch").read_text() == views.instance_schematic(views.symbol())


# NETLIST OF THE INSTANCE

def test_xschem_netlists_the_committed_instance_with_the_block_ports(tmp_path):
    pins = views.netlist_instance(VIEWS / "biquad_instance.sch", tmp_path)
    views.check_pins(pins, ports())
    assert pins[0] == "vin" and pins[-1] == "vss"


def test_renamed_pin_fails(tmp_path):
    text = views.symbol().replace("{name=vin dir=in}", "{name=vinp dir=in}")
    with pytest.raises(views.ViewError, match="not ports: vinp; missing: vin"):
        views.check_pins(netlisted(tmp_path, text), ports())


def test_missing_pin_fails(tmp_path):
    text = "\n".join(line for line in views.symbol().splitlines() if "{name=vcm " not in line) + "\n"
    with pytest.raises(views.ViewError, match="missing: vcm"):
        views.check_pins(netlisted(tmp_path, text), ports())


def test_swapped_pins_fail_in_either_order():
    names = list(biquad.PORTS)
    for first, second in ((0, 1), (1, 0)):
        swapped = list(names)
        swapped[first], swapped[second] = names[second], names[first]
        with pytest.raises(views.ViewError, match="are not the ports"):
            views.check_pins(swapped, names)


def test_schematic_that_xschem_cannot_read_fails(tmp_path):
    with pytest.raises(views.ViewError):
        views.netlist_instance(tmp_path / "absent.sch", tmp_path / "netlist")


# LEF

def test_lef_of_a_missing_layout_fails(tmp_path):
    with pytest.raises(views.ViewError, match="no layout"):
        views.lef(tmp_path / "absent.gds", tmp_path)
