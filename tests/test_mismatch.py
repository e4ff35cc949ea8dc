import math

import numpy as np
import pytest

from levsab import synthesis
from levsab.analysis import mc, mismatch, model_7a, sweep
from levsab.analysis.spice import SimulationError

UNIT = "X{index} n{index} vss sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85"


# OFFSET

def printed_sum(values, count=sweep.period_count()):
    return {f"sum_{index}": sweep.VCM + value for index, value in enumerate(values[:count])}


def test_offset_is_the_mean_over_the_fit_window():
    count = 20
    values = [0.1] * (mismatch.SKIP_PERIODS + 1) + [-0.002, -0.004] * 5 + [0.0] * 20
    assert mismatch.offset(printed_sum(values, count), count) == pytest.approx(-0.030 / 11)


def test_offset_leaves_out_the_reset():
    count = mismatch.SKIP_PERIODS + 3
    values = [0.3] * (mismatch.SKIP_PERIODS + 1) + [-0.001, -0.001]
    assert mismatch.offset(printed_sum(values, count), count) == pytest.approx(-0.001)


def test_offset_without_a_period_fails():
    printed = printed_sum([0.0] * 30)
    del printed["sum_12"]
    with pytest.raises(SimulationError, match="sum_12"):
        mismatch.offset(printed, 30)
    with pytest.raises(SimulationError, match="no periods"):
        mismatch.offset(printed_sum([0.0] * 30), mismatch.SKIP_PERIODS + 1)


# HAND FIGURE

def test_unit_sigma_by_hand():
    # 4.7e-3 um over a 9.85 um unit grown to 10 um
    assert mismatch.unit_sigma() == pytest.approx(4.7e-4, rel=1e-6)
    assert mismatch.unit_sigma(19.85) == pytest.approx(4.7e-3 / 20, rel=1e-6)


def test_kit_parameter_of_a_missing_kit_fails():
    with pytest.raises(SimulationError, match="nokit"):
        mismatch.kit_parameter(*mismatch.MIM_MISMATCH, kit="nokit")


def test_kit_parameter_without_the_name_fails():
    with pytest.raises(SimulationError, match="no sw_mm_nothing"):
        mismatch.kit_parameter("sw_mm_nothing", mismatch.MIM_MISMATCH[1])


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        mismatch.unit_sigma()


def test_sensitivities_sum_to_zero_and_match_the_pole_formula():
    # Scaling every capacitor leaves (7a) alone, and w0 goes as sqrt(A C / (B D)) with B's share bent by the
    # bilinear terms, so A and D move f0 by +-1/2 and each half of C by 1/4.
    found = mismatch.sensitivities(synthesis.design().units)
    assert sum(f0 for f0, _ in found.values()) == pytest.approx(0, abs=5e-3)
    assert sum(q for _, q in found.values()) == pytest.approx(0, abs=5e-3)
    assert found["A"][0] == pytest.approx(0.5, abs=0.01)
    assert found["D"][0] == pytest.approx(-0.5, abs=0.01)
    assert found["Ca"][0] == pytest.approx(0.25, abs=0.01)
    assert found["Ga"] == (0.0, 0.0)


def test_hand_sigma_scales_with_the_unit_and_the_counts():
    units = synthesis.design().units
    f0, q = mismatch.hand_sigma(units, 1e-3)
    assert mismatch.hand_sigma(units, 2e-3) == pytest.approx((2 * f0, 2 * q))
    doubled = {name: 2 * count for name, count in units.items()}
    assert mismatch.hand_sigma(doubled, 1e-3) == pytest.approx((f0 / math.sqrt(2), q / math.sqrt(2)))


def test_hand_sigma_by_hand():
    # only A, B, D, F and the C halves count, each sensitivity squared over its units
    units = synthesis.design().units
    found = mismatch.sensitivities(units)
    expected = math.sqrt(sum(found[name][0] ** 2 / units[mismatch.GROUP_UNITS[name]] for name in found))
    assert mismatch.hand_sigma(units, 1.0)[0] == pytest.approx(expected)
    assert 1.5e-4 < mismatch.hand_sigma()[0] < 2e-4


def test_hand_sigma_of_an_empty_group_fails():
    units = {**synthesis.design().units, "D": 0}
    with pytest.raises((SimulationError, ValueError, ZeroDivisionError)):
        mismatch.hand_sigma(units, 1e-3)


# DRAWS OF THE UNITS

def units_netlist(count):
    return "\n".join([".subckt block vss"] + [UNIT.format(index=index) for index in range(count)] + [".ends"])


def drawn_values(text):
    return np.array([float(line.split()[3]) for line in text.splitlines() if line.startswith("C")])


def test_one_seed_draws_the_same_units_twice():
    first, count = mc.unit_draws(units_netlist(8), 3)
    again, _ = mc.unit_draws(units_netlist(8), 3)
    assert count == 8 and first == again


def test_two_seeds_draw_different_units():
    first = drawn_values(mc.unit_draws(units_netlist(8), 1)[0])
    second = drawn_values(mc.unit_draws(units_netlist(8), 2)[0])
    assert np.all(first != second)
    assert len(set(first)) == 8


def test_draws_spread_as_the_kit_gives():
    values = drawn_values(mc.unit_draws(units_netlist(4000), 7)[0])
    nominal = model_7a.mim_farads({"w": "9.85", "l": "9.85"}, "typical", "unit")
    assert nominal == pytest.approx(200e-15)
    assert values.mean() == pytest.approx(nominal, rel=5e-5)
    assert values.std() / nominal == pytest.approx(4.7e-4, rel=0.05)


def test_draws_replace_every_unit_and_keep_other_lines():
    text = units_netlist(3) + "\nC9 n0 vss 1.5f\nX5 a b c sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35\n"
    drawn, count = mc.unit_draws(text, 1)
    assert count == 3 and "cap_mim" not in drawn
    assert "C9 n0 vss 1.5f" in drawn and "X5 a b c sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35" in drawn


@pytest.mark.parametrize("line, message", [
    ("X1 a b sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85 mult=2", "not w and l"),
    ("X1 a sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85", "not two nets"),
    ("X1 a b sky130_fd_pr__cap_mim_m3_1 l=9.85", "not w and l"),
])
def test_unit_that_cannot_be_drawn_fails(line, message):
    with pytest.raises(SimulationError, match=message):
        mc.unit_draws(units_netlist(2) + "\n" + line + "\n", 1)


def test_netlist_without_units_fails():
    with pytest.raises(SimulationError, match="no sky130_fd_pr__cap_mim_m3_1"):
        mc.unit_draws(".subckt block a\nC1 a 0 1p\n.ends\n", 1)


@pytest.mark.parametrize("seed", [0, -3, 1.0, True])
def test_bad_seed_of_a_draw_fails(seed):
    with pytest.raises(SimulationError, match="seed"):
        mc.unit_draws(units_netlist(2), seed)
