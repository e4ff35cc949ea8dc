import math
from pathlib import Path

import numpy as np
import pytest

from levsab.analysis import clocks, model_7a, opamp_ac, psrr, spice, sweep, table
from levsab.analysis.spice import SimulationError
from levsab.blocks import biquad

CASES = Path(__file__).parent / "cases"
IDEAL = CASES / "biquad_ideal.spice"
COUNT = psrr.period_count()
LENGTH = psrr.RECORD_CYCLES * psrr.RIPPLE_TONE
RIPPLE_BIN = psrr.RECORD_CYCLES
UNITS = {"A": 9, "B": 7, "C": 1, "D": 17, "F": 3, "G": 3}
CX_UNITS = 1
SUPPLY_LINE = "CSUPPLY vdd sum 200f"
TEN_PERCENT_DB = 20 * math.log10(1.1)


def ripple_record(amplitudes, count=LENGTH, seed=7):
    """Sum of DFT bins {bin: amplitude in V} of a record of count samples, with random phases, on 0.5 V."""
    phases = np.random.default_rng(seed).uniform(0, 2 * np.pi, max(amplitudes) + 1)
    index = np.arange(count)
    return 0.5 + sum(value * np.sin(2 * np.pi * number * index / LENGTH + phases[number])
                     for number, value in amplitudes.items())


def below(amplitude, db):
    return amplitude * 10 ** (-db / 20)


# HAND FIGURES

def hand_denominator(units=UNITS):
    a, b, c, d, f = (units[name] for name in "ABCDF")
    return np.array([d * (b + f), -(2 * d * b + d * f - a * c), d * b])


def hand_gain(frequency=sweep.FS / psrr.RIPPLE_TONE, units=UNITS):
    inverse = np.exp(-2j * np.pi * frequency / sweep.FS)
    den = np.polyval(hand_denominator(units)[::-1], inverse)
    return abs(-units["G"] * units["D"] * (1 - inverse) / den)


def hand_coupling(frequency=sweep.FS / psrr.RIPPLE_TONE, units=UNITS, cx=CX_UNITS):
    """Y/R at the end of e, from the charge on the summing node with Cx from vdd."""
    inverse = np.exp(-2j * np.pi * frequency / sweep.FS)
    half = np.exp(1j * np.pi * frequency / sweep.FS)
    den = np.polyval(hand_denominator(units)[::-1], inverse)
    a, d = units["A"], units["D"]
    return cx * (-a * inverse * (half - 1) - d * (1 - inverse) * (1 - 1 / half)) / den


def hand_figures():
    coupling = abs(hand_coupling())
    return {"gain_10k": hand_gain(), "coupling": coupling, "out_uv": psrr.RIPPLE_V * coupling * 1e6,
            "psrr_db": 20 * math.log10(hand_gain() / coupling)}


def test_hand_denominator_matches_the_model():
    assert list(model_7a.denominator(UNITS)) == list(hand_denominator())
    assert hand_gain() == pytest.approx(float(model_7a.bandpass_gain(UNITS, 10e3, sweep.FS)), rel=1e-12)


def test_hand_coupling_against_the_charge_equations_in_time():
    a, b, c, d, f = (UNITS[name] for name in "ABCDF")
    ripple, half_period = psrr.RIPPLE_V, 0.5 / sweep.FS
    omega = 2 * np.pi * sweep.FS / psrr.RIPPLE_TONE
    # The poles sit at |z| = 0.84, so the start's transient is gone long before the last 400 periods.
    periods = 2000
    end_of_e = np.arange(periods) / sweep.FS
    supply_e = ripple * np.sin(omega * end_of_e)
    step_e = supply_e - ripple * np.sin(omega * (end_of_e - half_period))
    step_o = ripple * np.sin(omega * (end_of_e + half_period)) - supply_e
    outputs, v1 = np.zeros(periods), 0.0
    for n in range(periods):
        outputs[n] = (b * (outputs[n - 1] if n else 0.0) + a * v1 - CX_UNITS * step_e[n]) / (b + f)
        v1 -= (c * outputs[n] + CX_UNITS * step_o[n]) / d
    found, _ = psrr.ripple_amplitude(0.5 + outputs[-LENGTH:])
    assert found == pytest.approx(ripple * abs(hand_coupling()), rel=1e-6)


# IDEAL BIQUAD WITH A SUPPLY CAPACITOR

@pytest.fixture(scope="module")
def coupled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("psrr_cx")
    text = IDEAL.read_text()
    assert text.count(".ends biquad") == 1
    netlist = folder / "biquad_cx.spice"
    netlist.write_text(text.replace(".ends biquad", f"{SUPPLY_LINE}\n.ends biquad"))
    header = opamp_ac.corner_header("tt", folder)
    return psrr.measure(header, netlist, folder, corner="tt")


def test_coupled_gain_is_the_hand_gain(coupled):
    assert coupled["gain_10k"] == pytest.approx(hand_figures()["gain_10k"], rel=1e-9)


def test_coupled_psrr_against_the_hand_figure(coupled):
    assert abs(coupled["psrr_db"] - hand_figures()["psrr_db"]) <= TEN_PERCENT_DB


def test_coupled_output_against_the_hand_figure(coupled):
    assert coupled["out_uv"] == pytest.approx(hand_figures()["out_uv"], rel=0.1)
    assert coupled["attenuation_db"] == pytest.approx(20 * math.log10(psrr.RIPPLE_V / (coupled["out_uv"] * 1e-6)))
    assert coupled["floor_uv"] < below(coupled["out_uv"], psrr.LEAST_OVER_FLOOR_DB)


def test_clocks_that_follow_vdd_read_the_same_with_ideal_switches(coupled):
    assert coupled["psrr_follow_db"] == pytest.approx(coupled["psrr_db"], abs=0.01)
    assert coupled["out_follow_uv"] == pytest.approx(coupled["out_uv"], rel=1e-3)
    assert coupled["attenuation_follow_db"] == pytest.approx(coupled["attenuation_db"], abs=0.01)


def test_ideal_biquad_without_supply_coupling_fails(tmp_path):
    header = opamp_ac.corner_header("tt", tmp_path)
    with pytest.raises(SimulationError, match="less than 10 dB apart"):
        psrr.measure(header, IDEAL, tmp_path, corner="tt")


# REJECTION

def test_rejection_of_a_known_case():
    assert psrr.rejection_db(1.0, 0.01, 1e-4) == pytest.approx(40.0, abs=1e-9)
    assert psrr.rejection_db(0.5, 0.01, 1e-4) == pytest.approx(20 * math.log10(50), abs=1e-9)


def test_larger_output_gives_less_rejection():
    assert psrr.rejection_db(0.18, 0.01, 2e-4) == pytest.approx(psrr.rejection_db(0.18, 0.01, 1e-4)
                                                                - 20 * math.log10(2), abs=1e-9)
    assert psrr.rejection_db(0.36, 0.01, 1e-4) > psrr.rejection_db(0.18, 0.01, 1e-4)


@pytest.mark.parametrize("values", [(0.0, 0.01, 1e-4), (0.18, -0.01, 1e-4), (0.18, 0.01, 0.0),
                                    (0.18, 0.01, -1e-4), (math.nan, 0.01, 1e-4), (0.18, math.inf, 1e-4),
                                    ("0.18", 0.01, 1e-4), (0.18, None, 1e-4), (0.18, 0.01, True)])
def test_rejection_needs_positive_numbers(values):
    with pytest.raises(SimulationError, match="must be positive numbers"):
        psrr.rejection_db(*values)


def test_rejection_takes_whole_numbers():
    assert psrr.rejection_db(1, 1, 1) == 0.0


# SPECTRUM

def test_ripple_and_floor_of_a_known_record():
    ripple, floor = psrr.ripple_amplitude(ripple_record({RIPPLE_BIN: 1e-4, 3: 3e-6, 77: 4e-6}))
    assert ripple == pytest.approx(1e-4, rel=1e-9) and floor == pytest.approx(5e-6, rel=1e-9)


def test_harmonics_of_the_ripple_are_not_floor():
    found = ripple_record({RIPPLE_BIN: 1e-4, 2 * RIPPLE_BIN: 5e-4, 3 * RIPPLE_BIN: 5e-4})
    ripple, floor = psrr.ripple_amplitude(found)
    assert ripple == pytest.approx(1e-4, rel=1e-9) and floor < 1e-15


@pytest.mark.parametrize("margin", [-0.1, 0.1])
def test_floor_margin_just_past_and_just_inside(margin):
    found = ripple_record({RIPPLE_BIN: 1e-4, 3: below(1e-4, psrr.LEAST_OVER_FLOOR_DB + margin)})
    if margin < 0:
        with pytest.raises(SimulationError, match="less than 10 dB apart"):
            psrr.ripple_amplitude(found)
    else:
        ripple, floor = psrr.ripple_amplitude(found)
        assert 20 * math.log10(ripple / floor) == pytest.approx(psrr.LEAST_OVER_FLOOR_DB + margin, abs=1e-6)


@pytest.mark.parametrize("ripple, other", [(1e-4, 5e-4), (5e-4, 1e-4)])
def test_ripple_is_its_own_bin_whichever_is_larger(ripple, other):
    found = ripple_record({RIPPLE_BIN: ripple, 5: other})
    if ripple < other:
        with pytest.raises(SimulationError, match="less than 10 dB apart"):
            psrr.ripple_amplitude(found)
    else:
        assert psrr.ripple_amplitude(found) == pytest.approx((ripple, other), rel=1e-9)


GARBLED = {
    "nan": lambda values: np.where(np.arange(LENGTH) == 50, math.nan, values),
    "inf": lambda values: np.where(np.arange(LENGTH) == 50, math.inf, values),
    "text": lambda values: [*values[:50], "rail", *values[51:]],
    "short": lambda values: values[:4 * psrr.RECORD_CYCLES - 1],
    "empty": lambda values: [],
    "none": lambda values: None,
    "two_rows": lambda values: np.vstack([values, values]),
    "no_ripple": lambda values: np.full(LENGTH, 0.5),
}


@pytest.mark.parametrize("garble", GARBLED.values(), ids=GARBLED.keys())
def test_missing_or_garbled_record_fails(garble):
    with pytest.raises(SimulationError):
        psrr.ripple_amplitude(garble(ripple_record({RIPPLE_BIN: 1e-4})))


def test_record_one_sample_short_fails():
    with pytest.raises(SimulationError):
        psrr.ripple_amplitude(ripple_record({RIPPLE_BIN: 1e-4})[:-1])


@pytest.mark.parametrize("cycles", [0, 2.0, True, "2"])
def test_cycles_must_be_whole(cycles):
    with pytest.raises(SimulationError):
        psrr.ripple_amplitude(ripple_record({RIPPLE_BIN: 1e-4}), cycles)


def test_record_of_one_cycle_without_ripple_fails():
    noise = 0.5 + 1e-4 * np.random.default_rng(3).standard_normal(psrr.RIPPLE_TONE)
    with pytest.raises(SimulationError):
        psrr.ripple_amplitude(noise, 1)


# RECORD

def test_record_is_two_ripple_cycles_after_settling():
    assert COUNT == psrr.SETTLE_PERIODS + LENGTH + 1 and LENGTH == 400
    found = psrr.record({f"y_{index}": float(index) for index in range(COUNT)}, COUNT)
    assert len(found) == LENGTH and (found[0], found[-1]) == (psrr.SETTLE_PERIODS, psrr.SETTLE_PERIODS + LENGTH - 1)


def test_missing_printed_sample_fails():
    printed = {f"y_{index}": 0.5 for index in range(COUNT)}
    del printed[f"y_{psrr.SETTLE_PERIODS + 17}"]
    with pytest.raises(SimulationError, match=f"printed no y_{psrr.SETTLE_PERIODS + 17}$"):
        psrr.record(printed, COUNT)


# DECK

@pytest.fixture
def decks(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    ports = spice.subckt_ports(IDEAL.read_text(), biquad.CELL)
    return {follow: psrr.deck(header, IDEAL, ports, 1.5, COUNT, follow).splitlines() for follow in (False, True)}


def test_ripple_is_10_mv_at_10_khz():
    assert psrr.RIPPLE_V == 0.01 and sweep.FS / psrr.RIPPLE_TONE == pytest.approx(10e3)


@pytest.mark.parametrize("follow", [False, True])
def test_deck_puts_the_ripple_on_vdd_and_reads_every_period(decks, follow):
    lines = decks[follow]
    assert "Vdd vdd 0 SIN(1.5 0.01 10000)" in lines and f"Vvin vin 0 {sweep.VCM}" in lines
    times = sweep.output_times_ns(COUNT)
    meas = [line for line in lines if line.startswith("meas tran ")]
    assert len(meas) == COUNT == 521
    assert meas[0] == f"meas tran y_0 find v(vout) at={times[0] * 1e-9:.9e}"
    assert meas[-1] == f"meas tran y_{COUNT - 1} find v(vout) at={times[-1] * 1e-9:.9e}"


def test_plain_deck_resets_its_clocks_at_fixed_height(decks):
    lines = decks[False]
    for net, (_, _, complement) in clocks.SIGNALS.items():
        low, high = ("1.5", "0") if complement else ("0", "1.5")
        assert any(line.startswith(f"Vclk_{net} {net} {net}_reset PULSE({low} {high} ") for line in lines)
        assert any(line.startswith(f"Vclk_{net}_reset {net}_reset 0 PWL(") for line in lines)
    assert not any(line.startswith("Bclk_") for line in lines)


def test_following_deck_scales_unit_clocks_by_vdd(decks):
    lines = decks[True]
    for net, (_, _, complement) in clocks.SIGNALS.items():
        low, high = ("1", "0") if complement else ("0", "1")
        assert f"Bclk_{net} {net} 0 V = v(vdd) * v({net}_unit)" in lines
        assert any(line.startswith(f"Vclk_{net}_unit {net}_unit {net}_unit_reset PULSE({low} {high} ")
                   for line in lines)
        assert any(line.startswith(f"Vclk_{net}_unit_reset {net}_unit_reset 0 PWL(") for line in lines)
        assert not any(line.startswith(f"Vclk_{net} ") for line in lines)
    assert sum(line.startswith("Bclk_") for line in lines) == len(clocks.SIGNALS)


# NETLIST AND CORNER

@pytest.mark.parametrize("port", ["vdd", "ibias", "vcm", "oa_b"])
def test_netlist_without_a_driven_port_fails(tmp_path, port):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    lines = IDEAL.read_text().splitlines()
    words = lines[1].split()
    assert words[:2] == [".subckt", biquad.CELL] and port in words
    lines[1] = " ".join(word for word in words if word != port)
    netlist = tmp_path / "biquad.spice"
    netlist.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError, match=f"lacks the port\\(s\\) {port} "):
        psrr.measure(header, netlist, tmp_path / "run", corner="tt")


def test_bench_without_a_corner_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(SimulationError, match="no corner named"):
        psrr.measure(tmp_path / "header.spice", IDEAL, tmp_path)


# PATHS OF THE RIPPLE

PATH_TABLE = Path(__file__).parent.parent / "doc" / "psrr_paths.csv"
SUBCKT = (".subckt biquad vin vout v1 vcm ibias e e_b ea ea_b o o_b oa oa_b vdd vss\n"
          "Xopamp vcm sum vout ibias vdd vss opamp\nCX sum xy 200f\n.ends biquad\n")


def test_split_supplies_gives_the_opamp_its_own_supply_and_input():
    text = psrr.split_supplies(SUBCKT)
    assert text.splitlines()[0].endswith(" vdd vss vdd_amp vcm_amp")
    assert "Xopamp vcm_amp sum vout ibias vdd_amp vss opamp" in text
    assert "CX sum xy 200f" in text


@pytest.mark.parametrize("text", [SUBCKT.replace("Xopamp vcm sum vout ibias vdd vss opamp\n", ""),
                                  SUBCKT.replace("Xopamp", "Xopamp vcm sum vout ibias vdd vss opamp\nXopamp"),
                                  SUBCKT.replace("biquad", "other")])
def test_split_supplies_needs_one_opamp_instance_in_the_cell(text):
    with pytest.raises(SimulationError):
        psrr.split_supplies(text)


def test_opamp_psr_deck_drives_the_supply_of_one_copy_and_the_input_of_the_other(tmp_path):
    text = psrr.opamp_psr_deck(tmp_path / "header.spice", tmp_path / "opamp.spice", 1.5)
    assert "Vdd_supply vdd_supply 0 DC 1.5 AC 1" in text and "Vdd_input vdd_input 0 DC 1.5\n" in text
    assert "Vinp_input inp_input vcm DC 0 AC 1" in text and "Vinp_supply inp_supply vcm DC 0\n" in text
    assert "ac lin 1 10000 10000" in text


def test_unknown_path_fails(tmp_path):
    with pytest.raises(SimulationError, match="unknown path"):
        psrr.path_row("tt", "substrate", tmp_path / "biquad.spice", tmp_path)


def path_rows(**changes):
    rows = []
    for corner in psrr.PATH_CORNERS:
        for name in (*psrr.PATHS, "opamp_psr"):
            transient = name in psrr.PATHS
            blank = transient and psrr.PATHS[name][3] is not None
            rows.append({"corner": corner, "path": name, "out_uv": "45.4", "floor_uv": "4.5" if transient else "",
                         "over_floor": "yes" if transient else "", "psrr_db": "" if blank else "31.9",
                         "seconds": "60.0"})
    rows[0].update(changes)
    return rows


def write_paths(path, rows):
    table.write(path, "test table", psrr.PATH_COLUMNS, rows)
    return path


def test_committed_path_table_holds_every_path():
    found = psrr.read_paths(PATH_TABLE)
    assert len(found) == len(psrr.PATH_CORNERS) * (len(psrr.PATHS) + 1)


@pytest.mark.parametrize("changes", [{"out_uv": "0"}, {"out_uv": "-3"}, {"out_uv": "many"}, {"psrr_db": ""},
                                     {"psrr_db": "high"}, {"corner": "nokit_corner"}, {"path": "substrate"},
                                     {"floor_uv": ""}, {"floor_uv": "low"}, {"over_floor": "maybe"},
                                     {"over_floor": "no"}, {"floor_uv": "15.0"}])
def test_garbled_path_row_fails(tmp_path, changes):
    with pytest.raises(SimulationError):
        psrr.read_paths(write_paths(tmp_path / "paths.csv", path_rows(**changes)))


def test_driven_path_with_a_rejection_fails(tmp_path):
    rows = path_rows()
    rows[4]["psrr_db"] = "20.0"
    assert rows[4]["path"] == "opamp_input"
    with pytest.raises(SimulationError, match="garbled"):
        psrr.read_paths(write_paths(tmp_path / "paths.csv", rows))


def test_path_table_without_a_row_or_with_one_twice_fails(tmp_path):
    rows = path_rows()
    with pytest.raises(SimulationError, match="no row for tt whole"):
        psrr.read_paths(write_paths(tmp_path / "short.csv", rows[1:]))
    with pytest.raises(SimulationError, match="there twice"):
        psrr.read_paths(write_paths(tmp_path / "twice.csv", rows + rows[:1]))


# OP-AMP'S OWN REJECTION AGAINST A DC STEP OF ITS SUPPLY

OPAMP_NETLIST = Path(__file__).parent.parent / "build" / "spice" / "opamp.spice"


def test_opamp_supply_gain_against_a_dc_step(tmp_path):
    header = opamp_ac.corner_header("tt", tmp_path)
    opamp_ac.kit_init(tmp_path)
    printed = spice.run(psrr.opamp_psr_deck(header.resolve(), OPAMP_NETLIST.resolve(), 1.5), tmp_path, "ac")
    ac = printed["supply_gain"] / printed["input_gain"]

    # unity-gain follower: its output moves by the input-referred offset that the supply step makes
    steps = []
    for vdd in (1.5, 1.51):
        deck = "\n".join([
            "* op-amp follower on a stepped supply", f".include {header.resolve()}",
            f".include {OPAMP_NETLIST.resolve()}", "Vss vss 0 0", "Vcm vcm 0 0.5", f"Vdd vdd 0 {vdd}",
            "Ibias vdd ibias 5u", "Xamp vcm out out ibias vdd vss opamp", ".control", "set num_threads=1", "op",
            "let out_v = v(out)", "print out_v", ".endc", ".end"]) + "\n"
        steps.append(spice.run(deck, tmp_path, f"step_{vdd:g}")["out_v"])
    dc = abs(steps[1] - steps[0]) / 0.01
    assert 100e-6 < ac < 1e-3
    assert ac == pytest.approx(dc, rel=0.1)


def test_path_under_its_floor_reads_as_such(tmp_path):
    rows = path_rows(out_uv="2.59", floor_uv="6.59", over_floor="no")
    found = psrr.read_paths(write_paths(tmp_path / "paths.csv", rows))
    assert found[("tt", "whole")]["over_floor"] is False


def test_opamp_psr_row_carries_no_floor(tmp_path):
    rows = path_rows()
    rows[len(psrr.PATHS)]["floor_uv"] = "1.0"
    assert rows[len(psrr.PATHS)]["path"] == "opamp_psr"
    with pytest.raises(SimulationError, match="garbled"):
        psrr.read_paths(write_paths(tmp_path / "paths.csv", rows))


@pytest.mark.parametrize("margin_db, decided", [(9.9, False), (10.1, True)])
def test_over_floor_just_either_side_of_its_margin(margin_db, decided):
    assert psrr.over_floor(10 ** (margin_db / 20), 1.0) is decided


def test_spectrum_of_a_record_under_its_floor_is_read_without_a_decision():
    index = np.arange(2 * psrr.RIPPLE_TONE)
    values = 0.5 + 1e-6 * np.sin(2 * np.pi * 2 * index / len(index)) + 1e-5 * np.sin(2 * np.pi * 3 * index / len(index))
    ripple, floor = psrr.ripple_spectrum(values)
    assert ripple == pytest.approx(1e-6, rel=1e-6) and floor == pytest.approx(1e-5, rel=1e-6)
    with pytest.raises(SimulationError, match="less than 10 dB apart"):
        psrr.ripple_amplitude(values)
