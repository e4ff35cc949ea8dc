import pytest

from levsab.analysis import headroom
from levsab.analysis.headroom import Switch
from levsab.analysis.spice import SimulationError


# WORST POINT

def test_worst_picks_largest_in_either_order():
    rising = [(0.1, 1.0e3), (0.5, 2.0e3), (0.9, 3.0e3)]
    assert headroom.worst(rising, 0.1, 0.9) == (3.0e3, 0.9)
    assert headroom.worst(list(reversed(rising)), 0.1, 0.9) == (3.0e3, 0.9)
    falling = [(0.1, 3.0e3), (0.5, 2.0e3), (0.9, 1.0e3)]
    assert headroom.worst(falling, 0.1, 0.9) == (3.0e3, 0.1)
    assert headroom.worst(list(reversed(falling)), 0.1, 0.9) == (3.0e3, 0.1)


def test_worst_stays_inside_the_range():
    points = [(0.0, 9.0e3), (0.5, 2.0e3), (1.5, 9.0e3)]
    assert headroom.worst(points, 0.4, 0.6) == (2.0e3, 0.5)


def test_worst_with_no_point_in_range_fails():
    with pytest.raises(SimulationError):
        headroom.worst([(0.0, 1.0)], 0.4, 0.6)


def test_garbled_sweep_line_fails():
    with pytest.raises(SimulationError):
        headroom.parse_sweep("r_join_3 = many at 0.5\n", "join")
    with pytest.raises(SimulationError, match="nothing"):
        headroom.parse_sweep("", "join")


# SWITCH LIMITS

@pytest.mark.parametrize("fields", [
    {"form": "pmos_only"}, {"low": 0.8, "high": 0.2}, {"high": 1.51}, {"l": 0.34}, {"parallel": 0},
    {"parallel": 1.5}])
def test_bad_switch_fails(fields):
    values = {"name": "s", "form": "nmos", "low": 0.2, "high": 0.8, **fields}
    with pytest.raises(ValueError):
        Switch(**values)


@pytest.mark.parametrize("low, high", [(0.0, headroom.VDD), (headroom.VDD, headroom.VDD), (0.0, 0.0)])
def test_range_at_the_rails_is_accepted(low, high):
    assert Switch("s", "tgate", low, high).high == high


@pytest.mark.parametrize("low, high", [(0.0, headroom.VDD + 1e-3), (-1e-3, 0.8)])
def test_range_just_past_a_rail_fails(low, high):
    with pytest.raises(ValueError, match="not inside the supply"):
        Switch("s", "tgate", low, high)


def test_missing_models_fail(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        headroom.CORNERS["tt"].header()


# AGAINST A SECOND SIMULATION

SWITCHES = (
    Switch("input", "tgate", 0.1, 1.0),
    Switch("node2_dump", "nmos", 0.5, 0.5),
    Switch("doubled", "nmos", 0.5, 0.5, parallel=2),
)


@pytest.fixture(scope="module")
def tt_resistance(tmp_path_factory):
    return headroom.on_resistance(SWITCHES, "tt", tmp_path_factory.mktemp("tt"))


def test_nmos_return_near_known_value(tt_resistance):
    value, level = tt_resistance["node2_dump"]
    assert level == pytest.approx(0.5)
    assert 0.8e3 < value < 2.5e3


def test_time_constant_matches_resistance(tt_resistance, tmp_path):
    # a step through the switch into 400 fF settles with tau = Ron C, device capacitance aside
    switch = SWITCHES[1]
    tau = headroom.time_constant_ns(switch, 0.5, 400e-15, "tt", tmp_path)
    expected = tt_resistance["node2_dump"][0] * 400e-15 * 1e9
    assert tau == pytest.approx(expected, rel=0.05)


def test_transmission_gate_worst_inside_its_range(tt_resistance):
    value, level = tt_resistance["input"]
    assert 0.1 <= level <= 1.0
    assert value > tt_resistance["node2_dump"][0]


def test_pct_time_constants_by_hand():
    resistance = {"input": (10e3, 0), "join": (5e3, 0), "plate_return": (2e3, 0),
                  "node1_return": (2e3, 0), "node2_dump": (2e3, 0)}
    taus = headroom.pct_time_constants(resistance, 200e-15, 1)
    assert taus["sample"] == pytest.approx(15e3 * 200e-15 * 1e9)
    assert taus["plate"] == pytest.approx(4e3 * 400e-15 * 1e9)
    assert taus["dump"] == pytest.approx(2e3 * 400e-15 * 1e9)


def test_parallel_devices_halve_the_resistance(tt_resistance):
    assert tt_resistance["doubled"][0] == pytest.approx(tt_resistance["node2_dump"][0] / 2, rel=0.01)
