import math
from pathlib import Path

import numpy as np
import pytest

from levsab import finite_gain, synthesis
from levsab.analysis import spice
from levsab.finite_gain import ModelError, OpAmp

CASES = Path(__file__).parent / "cases"
EXAMPLE = CASES / "opamp_corners_example.csv"
COMMITTED_RECORD = Path(__file__).parent.parent / "doc" / "design_record.md"


@pytest.fixture(scope="module")
def result():
    return synthesis.design()


def shifts(result, opamp):
    prediction = finite_gain.predict(result, opamp)
    return prediction.f0_error_pct, prediction.q_error_pct


def poles_of_quadratic(coefficients, fs=2e6):
    root = max(np.roots(coefficients), key=lambda value: value.imag)
    s = np.log(root) * fs
    return abs(s) / (2 * math.pi), abs(s) / (2 * abs(s.real))


# IDEAL LIMIT

def test_ideal_opamp_gives_the_design_poles(result):
    prediction = finite_gain.predict(result, OpAmp())
    assert prediction.errors == {"e": 0.0, "o": 0.0}
    assert prediction.f0 == pytest.approx(result.f0, rel=1e-12)
    assert prediction.q == pytest.approx(result.q, rel=1e-12)


def test_ideal_map_holds_the_7a_poles_and_nothing_else(result):
    counts = result.counts
    expected = np.roots([counts["D"] * (counts["B"] + counts["F"]),
                         -(2 * counts["D"] * counts["B"] + counts["D"] * counts["F"] - counts["A"] * counts["C"]),
                         counts["D"] * counts["B"]])
    eigenvalues = sorted(np.linalg.eigvals(finite_gain.period_matrix(counts)), key=abs)
    assert np.allclose(eigenvalues[:4], 0, atol=1e-12)
    assert np.allclose(sorted(eigenvalues[4:], key=lambda value: value.imag),
                       sorted(expected, key=lambda value: value.imag), rtol=1e-12)


# MONOTONIC

@pytest.mark.parametrize("gbw_mhz", [math.inf, 16])
def test_errors_shrink_as_gain_rises(result, gbw_mhz):
    rows = [shifts(result, OpAmp(gain, gbw_mhz)) for gain in (45, 50, 55, 60, 66, 80, 100)]
    for column in (0, 1):
        values = [row[column] for row in rows]
        assert all(value < 0 for value in values)
        assert all(abs(later) < abs(earlier) for earlier, later in zip(values, values[1:]))


@pytest.mark.parametrize("dc_gain_db", [math.inf, 60])
def test_errors_shrink_as_bandwidth_rises(result, dc_gain_db):
    rows = [shifts(result, OpAmp(dc_gain_db, gbw)) for gbw in (5, 8, 12.6, 16, 25, 50)]
    for column in (0, 1):
        values = [row[column] for row in rows]
        assert all(value < 0 for value in values)
        assert all(abs(later) < abs(earlier) for earlier, later in zip(values, values[1:]))


# HAND CHECKS

def test_static_error_against_the_exact_quadratic(result):
    # Fully settled, the summing node sits at -V/A0 in both phases. With
    # g = 1/A0 and the carried capacitance X + Cin, the phase equations are
    #   (D + Co g) V1(n) = (D (1+g) + C g) V1(n-1) - (C - (X+Cin) g) V2(n-1)
    #   (B + F + Ce g) V2(n) = (B (1+g) + G g) V2(n-1) + (A + (X+Cin) g) V1(n)
    # where Co and Ce are all the capacitance on the node in o and in e.
    a, b, c, d, f, g_units = (result.counts[key] for key in "ABCDFG")
    carried = 1 + 2.0
    gain = 10 ** (-60 / 20)
    load_o = d + 2 * c + carried
    load_e = b + f + a + 2 * g_units + carried
    d_next, d_previous = d + load_o * gain, d * (1 + gain) + c * gain
    b_next, b_previous = b + f + load_e * gain, b * (1 + gain) + g_units * gain
    coupling = (a + carried * gain) * (c - carried * gain)
    f0, q = poles_of_quadratic([d_next * b_next, -(d_next * b_previous + d_previous * b_next - coupling),
                                d_previous * b_previous])
    prediction = finite_gain.predict(result, OpAmp(dc_gain_db=60, cin_ff=2 * result.target.unit_ff))
    assert prediction.f0 == pytest.approx(f0, rel=1e-12)
    assert prediction.q == pytest.approx(q, rel=1e-12)


def test_settling_error_against_a_first_order_hand_figure(result):
    # At 12.6 MHz the e phase (beta = 10/26) is left with
    # e = exp(-2 pi 12.6 MHz 10/26 224 ns) = 1.09e-3, and the o phase
    # (beta = 17/20) with 2.9e-7, which is left out here. Let y2 be the
    # voltage that B holds. To first order the e phase ends with the summing
    # node at u = h (V1 - y2) and B short of its final charge by k (V1 - y2),
    # where h = beta e and k = (1 - beta) e. PCT C then samples y2 + u, X
    # carries X u into o, and node 2 of PCT G carries G u into the next e:
    #   D (z - 1 + h (C+X)/D) V1 = -(C - h (C+X)) y2
    #   ((B+F)(1+k) - (B + G h) z^-1) y2 = (A + (B+F) k - G h z^-1) V1
    a, b, c, d, f, g_units = (result.counts[key] for key in "ABCDFG")
    beta = 10 / 26
    error = math.exp(-2 * math.pi * 12.6e6 * beta * 224e-9)
    assert error == pytest.approx(1.09e-3, rel=0.005)
    k, h = (1 - beta) * error, beta * error
    loss = h * (c + 1) / d
    c_eff, g_eff = c - h * (c + 1), g_units * h
    f0, q = poles_of_quadratic([
        d * (b + f) * (1 + k),
        -(d * (b + f) * (1 + k) * (1 - loss) + d * (b + g_eff) - c_eff * (a + (b + f) * k)),
        d * (b + g_eff) * (1 - loss) - c_eff * g_eff])
    hand_f0 = 100 * (f0 / result.f0 - 1)
    hand_q = 100 * (q / result.q - 1)

    prediction = finite_gain.predict(result, OpAmp(gbw_mhz=12.6))
    assert prediction.errors["e"] == pytest.approx(error, rel=1e-9)
    assert prediction.errors["o"] < 1e-6
    assert hand_f0 < 0 and hand_q < 0
    assert prediction.f0_error_pct == pytest.approx(hand_f0, rel=0.05)
    assert prediction.q_error_pct == pytest.approx(hand_q, rel=0.05)


def test_sensitivities_add_up_and_hold_their_values(result):
    table = finite_gain.sensitivities(result.counts, result.target.fs)
    for column in (0, 1):
        assert table["both"][column] == pytest.approx(table["e"][column] + table["o"][column], abs=1e-3)
    assert table["e"] == pytest.approx((-0.168, -1.586), abs=0.005)
    assert table["o"] == pytest.approx((-1.246, 1.377), abs=0.005)
    assert table["gain"] == pytest.approx((-1.705, -5.319), abs=0.005)


# SECOND SIMULATION

UNIT_F = 100e-15
PERIOD = 500e-9
PERIODS = 30


def ideal_switch_deck(counts, gbw_mhz, dc_gain_db, input_units, on_time):
    """The biquad with ideal switches around a one-pole op-amp (transconductor
    into 1 pF, buffered), kicked by one input sample. B's held voltage is read
    in the middle of each o phase."""
    def farads(units):
        return f"{units * UNIT_F:.6e}"

    transconductance = 2 * math.pi * gbw_mhz * 1e6 * 1e-12
    gain = 10 ** (dc_gain_db / 20)
    lines = [
        "* ideal-switch biquad, one-pole op-amp",
        ".model sw sw vt=0.75 vh=0.2 ron=50 roff=1e10",
        f"Ve e 0 pulse(0 1.5 0 1n 1n {on_time - 1e-9:.6e} {PERIOD:.6e})",
        f"Vo o 0 pulse(0 1.5 {PERIOD / 2:.6e} 1n 1n {on_time - 1e-9:.6e} {PERIOD:.6e})",
        f"Vin in 0 pwl(0 0 2.45e-07 0 2.46e-07 0.1 4.95e-07 0.1 4.96e-07 0)",
        f"Gm p 0 s 0 {transconductance:.6e}",
        "Cp p 0 1p",
        f"Rp p 0 {gain / transconductance:.6e}",
        "Eout out 0 p 0 1",
        f"CB bl br {farads(counts['B'])}", "S1 bl s e 0 sw", "S2 br out e 0 sw",
        f"CF fl fr {farads(counts['F'])}", "S3 fl s e 0 sw", "S4 fr out e 0 sw", "S5 fl 0 o 0 sw",
        "S6 fr 0 o 0 sw",
        f"CD dl dr {farads(counts['D'])}", "S7 dl s o 0 sw", "S8 dr out o 0 sw",
        f"CA a1 a2 {farads(counts['A'])}", "S9 a1 out o 0 sw", "S10 a2 0 o 0 sw", "S11 a1 0 e 0 sw",
        "S12 a2 s e 0 sw",
        f"CCa ci c1 {farads(2 * counts['C'])}", f"CCb c2 0 {farads(2 * counts['C'])}",
        "S13 ci out e 0 sw", "S14 c1 c2 e 0 sw", "S15 ci 0 o 0 sw", "S16 c1 0 o 0 sw", "S17 c2 s o 0 sw",
        f"CGa gi g1 {farads(2 * counts['G'])}", f"CGb g2 0 {farads(2 * counts['G'])}",
        "S18 gi in o 0 sw", "S19 g1 g2 o 0 sw", "S20 gi 0 e 0 sw", "S21 g1 0 e 0 sw", "S22 g2 s e 0 sw",
        f"CX s xj {farads(1)}", f"CY xj out {farads(1)}", "S23 xj 0 e 0 sw", "S24 xj 0 o 0 sw",
    ]
    if input_units:
        lines.append(f"Cin s 0 {farads(input_units)}")
    lines += [".options reltol=1e-5 vntol=1e-9 method=gear", ".control",
              f"tran 0.2n {PERIODS * PERIOD:.6e} 0 0.5n uic", "let held = v(br) - v(bl)"]
    lines += [f"meas tran held{n} find held at={n * PERIOD + PERIOD / 2 + on_time / 2:.6e}" for n in range(PERIODS)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def fitted_poles(samples, fs=2e6, skip=4):
    """f0 and Q of y(n) = a1 y(n-1) + a2 y(n-2), fitted to the free response."""
    y = np.asarray(samples[skip:])
    (a1, a2), *_ = np.linalg.lstsq(np.column_stack([y[1:-1], y[:-2]]), y[2:], rcond=None)
    return poles_of_quadratic([1, -a1, -a2], fs)


def test_model_against_an_ideal_switch_simulation(result, tmp_path):
    def simulate(name, gbw_mhz, dc_gain_db, input_units):
        deck = ideal_switch_deck(result.counts, gbw_mhz, dc_gain_db, input_units, synthesis.SETTLING_TIME)
        figures = spice.run(deck, tmp_path / name, "biquad")
        return fitted_poles([figures[f"held{n}"] for n in range(PERIODS)])

    reference_f0, reference_q = simulate("ideal", 1e6, 180, 0)
    assert reference_f0 == pytest.approx(result.f0, rel=5e-4)
    assert reference_q == pytest.approx(result.q, rel=5e-4)
    for name, gbw_mhz, dc_gain_db, input_units in (("slow", 4, 50, 2), ("budget", 16, 60, 1)):
        f0, q = simulate(name, gbw_mhz, dc_gain_db, input_units)
        prediction = finite_gain.predict(
            result, OpAmp(dc_gain_db, gbw_mhz, input_units * result.target.unit_ff))
        assert 100 * (f0 / reference_f0 - 1) == pytest.approx(prediction.f0_error_pct, rel=0.05)
        assert 100 * (q / reference_q - 1) == pytest.approx(prediction.q_error_pct, rel=0.05)


# FIGURES OF THE REVIEW AND THE ARCHITECTURE

def test_gain_error_against_review_r5(result):
    # R5 gives Q errors of 0.54 to 0.84% at 60 dB and 1.7 to 2.6% at 50 dB and
    # does not say what spans the range. The model meets the low ends with no
    # input capacitance and the high ends with about 800 fF on the summing node.
    for gain, low, high in ((60, -0.54, -0.84), (50, -1.7, -2.6)):
        assert shifts(result, OpAmp(dc_gain_db=gain))[1] == pytest.approx(low, rel=0.05)
        assert shifts(result, OpAmp(dc_gain_db=gain, cin_ff=800))[1] == pytest.approx(high, rel=0.05)


@pytest.mark.xfail(strict=True, reason="the architecture's -2.2e on f0 and -2.9e on Q are not reproduced: the model"
                                       " and the ideal-switch simulation give -1.41e and -0.21e for an equal error"
                                       " in both phases, and -0.17e and -1.59e for the e phase alone")
def test_settling_sensitivity_matches_architecture(result):
    table = finite_gain.sensitivities(result.counts, result.target.fs)
    assert table["both"] == pytest.approx((-2.2, -2.9), rel=0.15)


# OP-AMP CORNERS

def test_example_gives_every_corner_in_order():
    rows = finite_gain.read_corners(EXAMPLE)
    assert [corner for corner, _ in rows] == list(finite_gain.CORNERS)
    assert dict(rows)["ss_hot"] == OpAmp(58.0, 13.0, 210.0)


@pytest.mark.parametrize("wanted", [("tt", "ss_hot"), ("ss_hot", "tt")])
@pytest.mark.parametrize("reverse_file", [False, True])
def test_corner_rows_picked_in_both_orders(tmp_path, wanted, reverse_file):
    lines = EXAMPLE.read_text().splitlines()
    if reverse_file:
        lines = lines[:2] + lines[2:][::-1]
    path = tmp_path / "corners.csv"
    path.write_text("\n".join(lines) + "\n")
    rows = finite_gain.read_corners(path, wanted)
    assert [corner for corner, _ in rows] == list(wanted)
    assert dict(rows) == {"tt": OpAmp(68.0, 21.0, 180.0), "ss_hot": OpAmp(58.0, 13.0, 210.0)}


def edited_example(tmp_path, old, new):
    text = EXAMPLE.read_text()
    assert old in text
    path = tmp_path / "corners.csv"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    (",cin_ff,", ",input_ff,", "no column cin_ff"),
    ("corner,dc_gain_db,", "corner,gain_db,", "no column dc_gain_db"),
    ("tt,68.0,21.0,", "tt,68.0,2l.0,", "gbw_mhz '2l.0' is not a number"),
    ("tt,68.0,21.0,", "tt,,21.0,", "dc_gain_db '' is not a number"),
    ("ss_hot,58.0,", "ss_hot,-58.0,", "dc_gain_db must be positive"),
    ("ss_hot,58.0,13.0,", "ss_hot,58.0,0,", "gbw_mhz must be positive"),
    ("ss_hot,58.0,13.0,", "ss_hot,nan,13.0,", "not a finite number"),
    ("ff_cold,66.5,29.0,61,37,10,9,13,105,160,0.02\n", "", "no row for corner ff_cold"),
    ("ff_cold,", "tt_hot,", "corner tt_hot given twice"),
    ("tt_cold,70.5,26.5,64,38,11,10,14,98,170,0.03", "tt_cold,70.5,26.5", "fewer fields"),
    ("tt_cold,70.5,26.5,64,38,11,10,14,98,170,0.03", "tt_cold,70.5,26.5,64,38,11,10,14,98,170,0.03,9",
     "more fields"),
])
def test_bad_corner_file_fails(tmp_path, old, new, message):
    with pytest.raises(ModelError, match=message):
        finite_gain.read_corners(edited_example(tmp_path, old, new))


def test_garbled_row_names_its_line(tmp_path):
    with pytest.raises(ModelError, match="line 7"):
        finite_gain.read_corners(edited_example(tmp_path, "ss_hot,58.0,", "ss_hot,5x,"))


def test_missing_or_empty_corner_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        finite_gain.read_corners(tmp_path / "absent.csv")
    empty = tmp_path / "empty.csv"
    empty.write_text("# only a comment\n")
    with pytest.raises(ModelError, match="no header"):
        finite_gain.read_corners(empty)


@pytest.mark.parametrize("figures", [
    {"dc_gain_db": -3}, {"dc_gain_db": 0}, {"gbw_mhz": 0}, {"gbw_mhz": -16}, {"cin_ff": -1},
    {"cin_ff": math.inf}, {"gbw_mhz": math.nan}, {"dc_gain_db": True}, {"gbw_mhz": "16"},
])
def test_bad_opamp_figures_fail(figures):
    with pytest.raises(ModelError):
        OpAmp(**figures)


def test_overdamped_loop_fails(result):
    with pytest.raises(ModelError, match="no complex pole pair"):
        finite_gain.predict(result, OpAmp(gbw_mhz=1))


# DESIGN RECORD

def test_record_says_when_the_corner_file_is_missing(result, tmp_path):
    text = "\n".join(finite_gain.record_lines(result, tmp_path / "opamp_corners.csv"))
    assert "opamp_corners.csv does not exist yet, so no per-corner figures are given" in text
    assert not any(f"| {corner} |" in text for corner in finite_gain.CORNERS)


def test_record_lists_each_corner_from_the_file(result):
    lines = finite_gain.record_lines(result, EXAMPLE)
    for corner, opamp in finite_gain.read_corners(EXAMPLE):
        rows = [line for line in lines if line.startswith(f"| {corner} |")]
        assert len(rows) == 1
        prediction = finite_gain.predict(result, opamp)
        assert rows[0].startswith(f"| {corner} | {opamp.dc_gain_db:g} dB | {opamp.gbw_mhz:.1f} MHz |"
                                  f" {opamp.cin_ff:.0f} fF |")
        assert f"{prediction.f0 / 1e3:.3f} kHz | {prediction.f0_error_pct:+.3f}%" in rows[0]
    assert any(line.startswith("| tt | 68 dB | 21.0 MHz | 180 fF |") for line in lines)


def test_record_fails_on_a_bad_corner_file(result, tmp_path):
    with pytest.raises(ModelError):
        finite_gain.record_lines(result, edited_example(tmp_path, "ss_hot,58.0,", "ss_hot,-58.0,"))


def test_record_budget_points_and_sweep_note(result):
    text = "\n".join(finite_gain.record_lines(result, EXAMPLE))
    for gain in (55, 60, 66):
        assert f"| {gain} dB | 16.0 MHz |" in text
    assert "| infinite | 12.6 MHz |" in text
    assert "| infinite | 16.0 MHz |" in text
    assert "beside its measured f0 and Q" in text


def test_committed_record_carries_the_section(result):
    assert "\n".join(finite_gain.record_lines(result)) in COMMITTED_RECORD.read_text()
