import pytest

from levsab.blocks import biquad, biquad_layout
from levsab.blocks.biquad_layout import Placed

AREA_LIMIT_UM2 = 40000          # the specification's area row


@pytest.fixture(scope="module")
def plan():
    return biquad_layout.Floorplan(biquad.Biquad.from_design())


# PLACEMENT

def test_quarter_turn_as_magic_places_it():
    # Magic's "getcell biquad_switches 90 child 0 0 parent 100 100" gave the box (100, 50.05) to (114.095, 100)
    part = Placed("biquad_switches", "x", 100.0, 100.0, "90", (0.0, 0.0, 49.95, 14.095))
    assert part.box == pytest.approx((100.0, 50.05, 114.095, 100.0))
    assert part.at(0.7, 14.0) == pytest.approx((114.0, 99.3))


def test_upside_down_and_upright():
    assert Placed("c", "x", 10.0, 20.0, "v", (0, 0, 1, 1)).at(1.0, 2.0) == pytest.approx((11.0, 18.0))
    assert Placed("c", "x", 10.0, 20.0, "0", (0, 0, 1, 1)).at(1.0, 2.0) == pytest.approx((11.0, 22.0))


def test_unknown_orientation_fails():
    with pytest.raises(ValueError, match="orientation"):
        Placed("c", "x", 0.0, 0.0, "45", (0, 0, 1, 1)).at(0.0, 0.0)


def test_placed_at_puts_the_turned_outline_at_the_corner():
    part = biquad_layout.placed_at("c", "x", (-5.0, -2.0, 5.0, 3.0), "v", 1.0, 2.0)
    assert part.box == pytest.approx((1.0, 2.0, 11.0, 7.0))


def test_parts_do_not_overlap(plan):
    boxes = [part.box for part in plan.parts]
    for index, first in enumerate(boxes):
        for second in boxes[index + 1:]:
            apart = (first[2] <= second[0] or second[2] <= first[0] or first[3] <= second[1]
                     or second[3] <= first[1])
            assert apart, (first, second)


def test_area_is_within_the_row(plan):
    x1, y1, x2, y2 = plan.extent
    assert (x1, y1) == (0.0, 0.0)
    assert plan.area_um2 == pytest.approx((x2 - x1) * (y2 - y1))
    assert plan.area_um2 < AREA_LIMIT_UM2


# ROUTES

def test_trunks_one_pitch_apart(plan):
    xs = [plan.trunk_x[name] for name in biquad_layout.TRUNKS]
    steps = [second - first for first, second in zip(xs, xs[1:])]
    assert steps == pytest.approx([biquad_layout.PITCH] * len(steps))
    assert xs[0] > plan.bank.box[2]
    assert xs[-1] < plan.array.box[0]


def test_committed_orders_keep_takers_beside_quiet_nets():
    biquad_layout.check_neighbours(biquad_layout.TRUNKS)
    biquad_layout.check_neighbours(biquad_layout.TRACKS)


@pytest.mark.parametrize("order, message", [
    (("a_sum", "b_sum"), "a_sum runs beside b_sum"),
    (("vout", "sum"), "sum runs beside vout"),
    (("sum", "vout"), "sum runs beside vout"),
])
def test_taker_beside_a_moving_or_taking_net_fails(order, message):
    with pytest.raises(ValueError, match=message):
        biquad_layout.check_neighbours(order)


@pytest.mark.parametrize("order, message", [
    (("oa_b", "vin"), "vin runs beside oa_b"),
    (("vin", "oa"), "vin runs beside oa"),
    (("vcm", "vin", "o_b"), "vin runs beside o_b"),
])
def test_sampled_net_beside_a_clock_that_ends_its_sample_fails(order, message):
    with pytest.raises(ValueError, match=message):
        biquad_layout.check_neighbours(order)


def test_sampled_net_beside_a_clock_still_while_it_samples_passes():
    biquad_layout.check_neighbours(("vcm", "vin", "e_b"))


def test_taker_between_shields_passes():
    biquad_layout.check_neighbours(("vss", "d_sum", "shield_ab", "sum", "vcm"))


def test_pct_columns_keep_apart():
    xs = sorted(x for _, x, _ in biquad_layout.PCT_ACCESS.values())
    assert min(second - first for first, second in zip(xs, xs[1:])) >= biquad_layout.PITCH


def test_channel_too_narrow_fails(monkeypatch):
    monkeypatch.setattr(biquad_layout, "TRACK_PITCH", 2.0)
    with pytest.raises(ValueError, match="channel"):
        biquad_layout.Floorplan(biquad.Biquad.from_design())


# LABELS

def test_every_port_labelled_once(plan):
    ports = [name for name, _, _, port in plan.labels if port]
    assert sorted(ports) == sorted(biquad.PORTS)


def test_pct_nodes_labelled_under_their_flat_names(plan):
    nodes = {name for name, layer, _, port in plan.labels if not port}
    assert nodes == {net for nets in biquad.PCT_NETS.values() for net in nets}


def test_top_script_is_on_grid(plan):
    text = biquad_layout.top_script(plan).text()
    for part in plan.parts:
        assert f"getcell {part.cell} {part.orientation} child 0 0 parent" in text
    assert text.count("port make") == len(biquad.PORTS)


# AREA TABLE

def test_area_table_adds_up(plan):
    text = "\n".join(biquad_layout.area_lines(plan))
    assert f"| the block | 31,400 um2 | {plan.area_um2:,.0f} um2 |" in text
    array = (plan.array.box[2] - plan.array.box[0]) * (plan.array.box[3] - plan.array.box[1])
    assert f"| capacitor array | 14,400 um2 | {array:,.0f} um2 |" in text
    assert "| PCT cells | not listed |" in text


def test_area_of_a_box_by_hand():
    assert biquad_layout._area((1.0, 2.0, 4.0, 7.0)) == pytest.approx(15.0)
