import math

import numpy as np
import pytest

from levsab.analysis import gm_id, spice
from levsab.analysis.gm_id import Probe
from levsab.analysis.spice import Corner, SimulationError
from levsab.blocks.opamp import OpAmp

TT = Corner("tt", "tt", 27)


def exponential(slope=25.0, points=400):
    """Weak-inversion stand-in: Id = 1 nA exp(slope Vgs) with 1% more at the second drain level."""
    gate = np.linspace(0.0, 0.6, points)
    current = 1e-9 * np.exp(slope * gate)
    return gate, current, current * 1.01


# DEVICE POINTS

def test_exponential_device_gives_its_slope():
    gate, current, step = exponential(25.0)
    point = gm_id.at_density(gate, current, step, 0.05)
    assert point["gm_id"] == pytest.approx(25.0, rel=1e-3)
    assert point["gds_id"] == pytest.approx(0.01 / gm_id.DRAIN_STEP, rel=1e-6)
    wanted = 0.05e-6 * gm_id.PROBE_W
    assert point["vgs"] == pytest.approx(math.log(wanted / 1e-9) / 25.0, abs=1e-3)


@pytest.mark.parametrize("density", [1e-6, 1e4])
def test_density_outside_sweep_fails(density):
    gate, current, step = exponential()
    with pytest.raises(SimulationError, match="outside the swept range"):
        gm_id.at_density(gate, current, step, density, "pair")


def test_current_that_falls_fails():
    gate, current, step = exponential()
    current[200] = current[198]
    with pytest.raises(SimulationError, match="does not rise"):
        gm_id.at_density(gate, current, step, 0.05, "pair")


@pytest.mark.parametrize("field, value", [("density", 0.0), ("density", -1.0), ("l", float("nan")),
                                          ("vds", "0.5"), ("vds", 1.5)])
def test_garbled_probe_fails(field, value):
    values = {"name": "pair", "form": "pmos", "l": 1.0, "density": 0.1, "vds": 0.45}
    values[field] = value
    with pytest.raises(ValueError):
        Probe(**values)


def test_unknown_form_fails():
    with pytest.raises(ValueError, match="form"):
        Probe("pair", "nokit", 1.0, 0.1, 0.45)


def test_densities_follow_finger_counts():
    opamp = OpAmp()
    probes = {probe.name: probe for probe in gm_id.probes(opamp)}
    assert probes["pair"].density == pytest.approx(22.5 / (16 * 12.4))
    assert probes["load"].density == pytest.approx(22.5 / (4 * 8.0))
    assert probes["driver"].density == pytest.approx(45.0 / (8 * 8.0))
    assert probes["source"].density == pytest.approx(1.875 / 2.0)
    assert probes["pair"].form == "pmos" and probes["load"].form == "nmos"


# SWEEP FILE

def test_missing_sweep_fails(tmp_path):
    with pytest.raises(SimulationError, match="wrote no"):
        gm_id.read_currents(tmp_path / "sweep.txt", ["pair_a"])


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("0.0 1e-9\n0.1 oops\n")
    with pytest.raises(SimulationError, match="unreadable"):
        gm_id.read_currents(path, ["pair_a"])


def test_sweep_with_missing_column_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("".join(f"{0.01 * k} {1e-9 * (k + 1)}\n" for k in range(20)))
    with pytest.raises(SimulationError, match="columns"):
        gm_id.read_currents(path, ["pair_a", "pair_b"])


# HAND FIGURES

def points(pair=15.0, load=10.0, driver=20.0, gds=0.05):
    return {"pair": {"gm_id": pair, "gds_id": gds}, "load": {"gm_id": load, "gds_id": gds},
            "driver": {"gm_id": driver, "gds_id": gds}, "source": {"gm_id": 7.0, "gds_id": gds}}


def test_predict_by_hand():
    opamp = OpAmp()
    figures = gm_id.predict(opamp, points(), 27)
    gm1 = 15.0 * 22.5e-6
    gm6 = 20.0 * 45.0e-6
    assert figures["gm1_ms"] == pytest.approx(gm1 * 1e3)
    # each stage: gm/(gds sum) = (gm/Id)/(2 x 0.05)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(150.0 * 200.0))
    assert figures["gbw_mhz"] == pytest.approx(gm1 / (2 * math.pi * opamp.cc_ff * 1e-15) / 1e6)
    assert figures["second_pole_mhz"] == pytest.approx(gm6 / (2 * math.pi * 3e-12) / 1e6)
    kt = 1.380649e-23 * 300.15
    white = 2 * 4 * kt * (2 / 3) / gm1 * (1 + 10.0 / 15.0)
    assert figures["white_nv"] == pytest.approx(math.sqrt(white) * 1e9)


def test_hot_corner_is_noisier_by_hand():
    opamp = OpAmp()
    assert gm_id.predict(opamp, points(), 85)["white_nv"] > gm_id.predict(opamp, points(), -40)["white_nv"]


def rows(names):
    opamp = OpAmp()
    table = {"tt": points(), "ss_hot": points(pair=14.0), "ff_hot": points(pair=13.0, gds=0.04)}
    result = []
    for name in names:
        entry = table[name]
        entry = {**entry, "null": {"r_kohm": 3.0}}
        result.append({"corner": name, "points": entry, **gm_id.predict(opamp, entry, 27)})
    return result


@pytest.mark.parametrize("order", [("tt", "ss_hot", "ff_hot"), ("ff_hot", "ss_hot", "tt")])
def test_record_picks_slowest_hot_corner_in_any_order(order):
    text = "\n".join(gm_id.record_lines(OpAmp(), rows(order)))
    assert "slowest corner is ff_hot" in text
    assert "peaks at" in text and "at ff_hot" in text


# SECOND SIMULATION

def test_sweep_agrees_with_operating_point(tmp_path):
    """gm/Id read off the sweep against the model's own gm and Id at a
    current-biased operating point of the same density."""
    probe = Probe("pair", "pmos", 1.0, 0.13, 0.45)
    swept = gm_id.characterise([probe], TT, tmp_path / "sweep")["pair"]
    current = probe.density * 1e-6 * gm_id.PROBE_W
    deck = "\n".join([
        "* operating point of one pfet", TT.header(1.5), "Vdd vdd 0 1.5",
        f"Vd d 0 {1.5 - probe.vds}", f"Ib g 0 {current:.6e}",
        "Egate g2 0 g 0 1", "Rtie g2 gate 1",
        f"Xm d gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w={gm_id.PROBE_W:g} l=1",
        "Xdiode g g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1",
        ".control", "op",
        "let gm = @m.xm.msky130_fd_pr__pfet_01v8_lvt[gm]",
        "let id = abs(@m.xm.msky130_fd_pr__pfet_01v8_lvt[id])",
        "let ratio = gm / id",
        "print ratio", ".endc", ".end", ""])
    figures = spice.run(deck, tmp_path / "op", "op")
    assert swept["gm_id"] == pytest.approx(figures["ratio"], rel=0.05)


# MEASURED TABLE

HEADER = "corner,dc_gain_db,gbw_mhz,pm_deg,noise_white_nv,flicker_corner_khz,idd_ua,settle_error_pct\n"


def test_measured_table_is_read(tmp_path):
    path = tmp_path / "corners.csv"
    path.write_text("# made by hand for the test\n" + HEADER
                    + "tt,70.1,23.0,76.0,12.4,15.6,105.1,0.02\nff_hot,68.9,19.9,69.4,14.1,12.7,108.9,0.01\n")
    table = gm_id.read_measured(path)
    assert table["ff_hot"]["noise_white_nv"] == 14.1 and table["tt"]["idd_ua"] == 105.1
    text = "\n".join(gm_id.record_lines(OpAmp(), rows(("tt", "ff_hot")), table))
    assert "12.4 nV/rtHz at tt to 14.1 nV/rtHz at ff_hot" in text


def test_measured_table_in_either_order(tmp_path):
    path = tmp_path / "corners.csv"
    path.write_text(HEADER + "ff_hot,68.9,19.9,69.4,14.1,12.7,108.9,0.01\ntt,70.1,23.0,76.0,12.4,15.6,105.1,0.02\n")
    text = "\n".join(gm_id.record_lines(OpAmp(), rows(("tt", "ff_hot")), gm_id.read_measured(path)))
    assert "12.4 nV/rtHz at tt to 14.1 nV/rtHz at ff_hot" in text


def test_missing_measured_table_is_said_plainly(tmp_path):
    assert gm_id.read_measured(tmp_path / "none.csv") is None
    text = "\n".join(gm_id.record_lines(OpAmp(), rows(("tt",)), None))
    assert "does not exist yet" in text


@pytest.mark.parametrize("body, message", [
    ("corner,dc_gain_db\ntt,70\n", "no column"),
    (HEADER + "tt,70.1,23.0,oops,12.4,15.6,105.1,0.02\n", "pm_deg of tt"),
    (HEADER + "tt,70.1,23.0,76.0,nan,15.6,105.1,0.02\n", "not finite"),
    (HEADER + "tt,70.1,23.0\n", "does not match"),
    (HEADER, "no corner rows"),
])
def test_garbled_measured_table_fails(tmp_path, body, message):
    path = tmp_path / "corners.csv"
    path.write_text(body)
    with pytest.raises(ValueError, match=message):
        gm_id.read_measured(path)
