import math
import tomllib
from pathlib import Path

import numpy as np
import pytest
import sympy

from levsab import synthesis
from levsab.synthesis import SpecError, Target

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def result():
    return synthesis.design()


# RATIOS

def test_ratios_match_the_plan():
    ratios = synthesis.normalized_ratios(Target())
    assert ratios["beta"] == pytest.approx(0.70087, abs=5e-6)
    assert ratios["alpha"] == pytest.approx(1.64799, abs=5e-6)
    assert ratios["F"] == pytest.approx(0.42679, abs=2e-5)
    assert ratios["C"] == pytest.approx(0.075450, abs=2e-6)


def test_ideal_ratios_give_back_the_target():
    ratios = synthesis.normalized_ratios(Target())
    f0, q = synthesis.poles_of(1, 1, ratios["C"], 1, ratios["F"], 2e6)
    assert f0 == pytest.approx(80e3, rel=1e-9)
    assert q == pytest.approx(0.7071, rel=1e-9)


def test_pole_frequency_against_hand_formula():
    # |p| = exp(-w0 T / 2Q) and arg p = wd T, read back from the quadratic
    ratios = synthesis.normalized_ratios(Target(f0=50e3, q=2.0))
    radius = math.sqrt(ratios["beta"])
    angle = math.acos(ratios["alpha"] / (2 * radius))
    w0 = math.hypot(math.log(radius), angle) * 2e6
    assert w0 / (2 * math.pi) == pytest.approx(50e3, rel=1e-9)


def test_symbolic_checks_pass():
    assert synthesis.check_symbolic(Target())


def test_phase_equations_of_paper_circuit():
    v2, v1 = synthesis.solve_phases("o")
    assert sympy.simplify(v2 - synthesis.t_7a()) == 0
    assert sympy.simplify(v1 - synthesis.t_8b()) == 0


def test_bandpass_has_zero_at_dc_and_same_poles():
    v2, _ = synthesis.solve_phases("e")
    at_dc = v2.subs(synthesis.w, 1)
    assert sympy.simplify(at_dc) == 0
    poles_bp = sympy.denom(sympy.together(v2))
    poles_7a = sympy.denom(sympy.together(synthesis.t_7a()))
    assert sympy.simplify(poles_bp / poles_7a).is_number


def test_lowpass_dc_gain_is_minus_g_over_c():
    dc = sympy.simplify(synthesis.t_7a().subs(synthesis.w, 1))
    assert sympy.simplify(dc + synthesis.G / synthesis.C) == 0


# UNIT COUNTS

def test_unit_counts(result):
    assert result.counts == {"A": 9, "B": 7, "C": 1, "D": 17, "F": 3, "G": 3}
    assert result.f0 == pytest.approx(80.07e3, abs=10)
    assert result.q == pytest.approx(0.7052, abs=1e-4)
    assert abs(result.f0_error_pct) < 0.25
    assert abs(result.q_error_pct) < 0.5


def test_array_units(result):
    assert result.units == {"A": 9, "B": 7, "F": 3, "D": 17, "C1": 2, "C2": 2,
                            "G1": 6, "G2": 6, "X": 1, "Y": 1}


def test_peak_gain_near_one(result):
    assert result.peak_gain == pytest.approx(1.0, abs=0.05)
    assert result.peak_frequency == pytest.approx(80e3, rel=0.02)


def test_candidates_sorted_fewest_units_first(result):
    sizes = [entry["array"] for entry in result.candidates]
    assert sizes == sorted(sizes)


def test_search_prefers_smaller_error_at_equal_size():
    found = synthesis.search_units(Target())
    for first, second in zip(found, found[1:]):
        if first["array"] == second["array"]:
            assert first["error"] <= second["error"]


def test_unit_side():
    assert synthesis.mim_side_um(200) == pytest.approx(9.85)
    assert synthesis.mim_unit_ff(9.85) == pytest.approx(200.0, rel=1e-3)
    assert synthesis.mim_unit_ff(9.85, "high") == pytest.approx(227, abs=1)
    assert synthesis.mim_unit_ff(9.85, "low") == pytest.approx(175, abs=1)


# INPUT LIMITS

@pytest.mark.parametrize("fields, words", [
    ({"unit_ff": 199.0}, "below the 200 fF"),
    ({"q": 0.5}, "real poles"),
    ({"f0": 1e6}, "not below fs/2"),
    ({"f0": -80e3}, "positive"),
    ({"q": -0.7}, "positive"),
    ({"unit_ff": -200.0}, "positive"),
    ({"fs": float("nan")}, "finite"),
    ({"f0": "80k"}, "finite number"),
])
def test_input_just_past_limit_fails(fields, words):
    with pytest.raises(SpecError, match=words):
        Target(**fields)


def test_inputs_at_limit_pass():
    Target(unit_ff=200.0, q=0.5001, f0=999e3)


# TABLE I

def test_table_one_reproduced():
    expected = tomllib.loads((CASES / "table_one.toml").read_text())
    rows = {row.name: row for row in synthesis.table_one()}
    assert set(rows) == set(expected)
    magnitude = sympy.Symbol("|m|", positive=True)
    names = {"alpha": synthesis.alpha, "beta": synthesis.beta, "epsilon": synthesis.epsilon}
    for name, values in expected.items():
        row = rows[name]
        if values.get("realizable") is False:
            assert not row.realizable, name
            continue
        assert row.realizable, name
        for key in "GIJK":
            want = sympy.sympify(values[key], locals=names) * magnitude
            assert sympy.simplify(row.solution[key] - want) == 0, (name, key)


def test_bp10_not_realizable():
    rows = {row.name: row for row in synthesis.table_one()}
    assert not rows["BP10"].realizable
    assert rows["BP01"].realizable and rows["BP00"].realizable


@pytest.mark.parametrize("name", ["LP20", "BP01", "HP", "AP"])
def test_solution_gives_its_numerator(name):
    row = {row.name: row for row in synthesis.table_one()}[name]
    gamma, eps, delta = synthesis.GENERIC_NUMERATORS[name]
    magnitude = sympy.Symbol("|m|", positive=True)
    numerator = synthesis.numerator_of_eleven(row.solution)
    w = synthesis.w
    for sign in (1, -1):
        generic = sign * magnitude * (gamma - eps * w ** 2 + delta * w ** 4)
        if sympy.simplify(numerator + generic) == 0:
            return
    pytest.fail(f"{name}: the simple solution does not realise its numerator")


# NOISE ESTIMATE

def test_ktc_estimate_against_time_domain_run(result):
    # second method: the two charge equations driven by white charges, read through an FFT
    counts = result.counts
    unit = synthesis.mim_unit_ff(9.85) * 1e-15
    kt = synthesis.BOLTZMANN * 300.15
    generator = np.random.default_rng(11)
    periods = 1 << 16
    charge_d = generator.normal(0, math.sqrt(2 * kt * counts["C"] * unit), periods)
    charge_b = generator.normal(0, math.sqrt(2 * kt * (counts["A"] + counts["F"] + counts["G"]) * unit), periods)
    d, b, f = (counts[key] * unit for key in "DBF")
    a, c = counts["A"] * unit, counts["C"] * unit
    v1 = np.zeros(periods)
    v2 = np.zeros(periods)
    for n in range(1, periods):
        v1[n] = v1[n - 1] + (-c * v2[n - 1] + charge_d[n]) / d
        v2[n] = (b * v2[n - 1] + a * v1[n] + charge_b[n]) / (b + f)
    spectrum = np.abs(np.fft.rfft(v2)) ** 2 / periods ** 2 * 2
    frequency = np.fft.rfftfreq(periods, 1 / 2e6)
    band = (frequency >= 1e3) & (frequency <= 1e6)
    measured = math.sqrt(spectrum[band].sum()) * 1e6
    assert measured == pytest.approx(synthesis.ktc_noise_uvrms(result, 27), rel=0.1)


def test_ktc_estimate_grows_with_temperature(result):
    cold = synthesis.ktc_noise_uvrms(result, -40)
    hot = synthesis.ktc_noise_uvrms(result, 85)
    assert hot / cold == pytest.approx(math.sqrt(358.15 / 233.15), rel=1e-6)


def test_opamp_budget_hand_figures():
    budget = synthesis.opamp_budget()
    assert budget["time_constants"] == pytest.approx(math.log(500), rel=1e-9)
    # 224 ns: the 229 ns phase less the 5 ns join advance
    assert budget["tau_ns"] == pytest.approx(224 / math.log(500), rel=1e-9)
    assert budget["gbw_needed_mhz"] == pytest.approx(12.6, abs=0.05)
    assert budget["gbw_budget_mhz"] == 16
    # sqrt(S pi GBW / 2 beta) at 15 nV/rtHz, 16 MHz and 0.35
    assert synthesis.sampled_opamp_noise_uvrms(15, 16) == pytest.approx(127.1, abs=0.2)


def test_level_scaling_moves_v1_only(result):
    scaled = synthesis.scale_level(result.counts, 2.0)
    frequency = np.array([20e3, 80e3, 200e3])
    v2, v1 = synthesis.bandpass_response(result.counts, frequency, 2e6)
    v2_scaled, v1_scaled = synthesis.bandpass_response(scaled, frequency, 2e6)
    assert np.allclose(v2_scaled, v2)
    assert np.allclose(v1_scaled, 2 * v1)


def test_level_scaling_rejects_zero():
    with pytest.raises(SpecError):
        synthesis.scale_level({"A": 9, "D": 17}, 0)


def test_scaled_values_of_table_one():
    assert synthesis.actual_from_scaled({"G": 2.0}, 1.0) == {"G": 1.0}


def test_feedback_factors_by_hand(result):
    factors = synthesis.feedback_factors(result.counts)
    assert factors["e"] == pytest.approx(10 / 26)
    assert factors["o"] == pytest.approx(17 / 20)
    assert synthesis.feedback_factors(result.counts, 2.6)["e"] == pytest.approx(0.35, abs=1e-3)


def test_array_units_count_every_branch(result):
    assert synthesis.array_units(result.counts) == sum(result.units.values()) == 54


def test_v1_follows_a_step_with_gain_g_over_a(result):
    _, v1 = synthesis.bandpass_response(result.counts, np.array([1e-3]), 2e6)
    assert v1[0].real == pytest.approx(result.counts["G"] / result.counts["A"], rel=1e-6)
