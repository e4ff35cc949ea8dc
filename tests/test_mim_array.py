import math

import pytest

from levsab.primitives.mim_array import (EXAMPLE_UNITS, GROUND, TEST_CELL, MimArray,
                                         build_test_cell, draw, extent, plan_array)

CASES = {
    "example": EXAMPLE_UNITS,
    "small": {"P": 3, "Q": 2},
    "single": {"Z": 1},
}


@pytest.fixture(scope="module", params=list(CASES))
def plan(request):
    return plan_array(MimArray(CASES[request.param]))


# PLACEMENT

def test_unit_counts_match_input(plan):
    for name, count in plan.params.units.items():
        assert len(plan.units_of(name)) == count
    dummies = [site for site in plan.sites.values() if site.name is None]
    assert len(dummies) == plan.rows * plan.columns - plan.params.active


def test_centroids_within_one_pitch(plan):
    for name in plan.params.units:
        dx, dy = plan.centroid_offset(name)
        assert math.hypot(dx / plan.pitch_x, dy / plan.pitch_y) <= 1 + 1e-9, name


def test_dummy_ring_complete(plan):
    ring = [site for key, site in plan.sites.items() if plan.is_ring(*key)]
    assert len(ring) == 2 * (plan.rows + plan.columns) - 4
    assert all(site.name is None for site in ring)


def test_grid_follows_counts():
    example = plan_array(MimArray(EXAMPLE_UNITS))
    assert (example.rows, example.columns) == (9, 9)
    larger = plan_array(MimArray({**EXAMPLE_UNITS, "G1": 6, "G2": 6}))
    assert (larger.rows, larger.columns) == (10, 9)


def test_pitch_meets_capm_spacing(plan):
    assert plan.pitch_y >= 11.33 - 1e-9
    assert plan.pitch_x >= 11.33 - 1e-9


# BARE ARRAY

class Painted:
    def __init__(self):
        self.shapes = []

    def paint(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, (x1, y1, x2, y2)))


def test_ring_on_by_default():
    assert MimArray(EXAMPLE_UNITS).ring is True
    assert MimArray({"C": 4}, side=19.25).ring is True


@pytest.mark.parametrize("units", [{"C": 4}, {"Z": 1}, {"P": 3, "Q": 2}, {"A": 4, "B": 4}])
def test_bare_array_drops_the_ring(units):
    bare = plan_array(MimArray(units, ring=False))
    ringed = plan_array(MimArray(units))
    assert (bare.rows, bare.columns) == (ringed.rows - 2, ringed.columns - 2)
    dummies = [site for site in bare.sites.values() if site.name is None]
    assert len(dummies) == bare.rows * bare.columns - sum(units.values())
    assert not any(bare.is_ring(*key) for key in bare.sites)
    for name, count in units.items():
        assert len(bare.units_of(name)) == count


def test_bare_array_draws_active_units_only():
    plan = plan_array(MimArray({"C": 4}, side=19.25, ring=False))
    painted = Painted()
    pins = draw(painted, plan)
    layers = [layer for layer, _ in painted.shapes]
    assert layers.count("mimcap") == 4
    assert layers.count("via3") == 4  # top-plate islands only, no dummy tab

    left, bottom, right, top = extent(plan)
    assert right - left == pytest.approx(45.25) and top - bottom == pytest.approx(44.46)
    for _, (x1, y1, x2, y2) in painted.shapes:
        assert left - 1e-9 <= x1 and x2 <= right + 1e-9 and bottom - 1e-9 <= y1 and y2 <= top + 1e-9
    assert set(pins) == {"c_top", "c_bottom", GROUND}


def test_bare_array_refuses_a_shared_channel():
    with pytest.raises(RuntimeError, match="need a vss shield"):
        plan_array(MimArray({"A": 2, "B": 2, "C": 2, "D": 2}, ring=False))
    assert plan_array(MimArray({"A": 2, "B": 2, "C": 2, "D": 2})).rows == 5


@pytest.mark.parametrize("ring", ["no", 0, 1, None, "False"])
def test_garbled_ring_fails(ring):
    with pytest.raises(ValueError, match="ring must be True or False"):
        MimArray({"C": 4}, ring=ring)


# NETLIST

def test_template_ports():
    params = MimArray({"A": 2, "C1": 1})
    lines = params.netlist("cap_test").splitlines()
    subckt = next(line for line in lines if line.startswith(".subckt"))
    assert subckt.split()[1:] == ["cap_test", "a_top", "a_bottom", "c1_top", "c1_bottom", GROUND]
    devices = [line.split() for line in lines if line.startswith("X")]
    assert len(devices) == 3
    assert all(device[3] == "sky130_fd_pr__cap_mim_m3_1" for device in devices)
    assert devices[0][1:3] == ["a_top", "a_bottom"]
    assert devices[2][1:3] == ["c1_top", "c1_bottom"]


# REJECTED INPUT

@pytest.mark.parametrize("units, side, message", [
    ({}, 9.85, "no capacitors"),
    ({"A": 0}, 9.85, "at least one unit"),
    ({"A": -3}, 9.85, "at least one unit"),
    ({"A": 2.5}, 9.85, "whole number"),
    ({"A": "3"}, 9.85, "whole number"),
    ({"A": True}, 9.85, "whole number"),
    ({"A": 2}, 9.84, "below the 200 fF"),
    ({"2A": 2}, 9.85, "must be a letter"),
    ({"a": 1, "A": 1}, 9.85, "clashes"),
    ([("A", 2)], 9.85, "must map"),
])
def test_rejects_bad_input(units, side, message):
    with pytest.raises(ValueError, match=message):
        MimArray(units, side=side)


# MAGIC BUILD

def test_builds_test_cell(tmp_path):
    plan = build_test_cell(tmp_path)
    assert (tmp_path / "gds" / f"{TEST_CELL}.gds").stat().st_size > 0
    netlist = (tmp_path / "spice" / f"{TEST_CELL}.spice").read_text()
    assert sum(line.startswith("X") for line in netlist.splitlines()) == plan.params.active
