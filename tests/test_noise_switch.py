import contextlib
import io
import math
from pathlib import Path

import numpy as np
import pytest

from levsab import synthesis
from levsab.analysis import noise_switch, opamp_ac
from levsab.analysis.spice import SimulationError

ROOT = Path(__file__).parent.parent
LIMITS = ROOT / "signoff" / "biquad.limits.toml"
KT_300 = synthesis.BOLTZMANN * 300.15


@pytest.fixture(scope="module")
def command(tmp_path_factory):
    """The command at tt: its exit code and printed figures."""
    workdir = tmp_path_factory.mktemp("tt")
    output = io.StringIO()
    with pytest.MonkeyPatch.context() as patch, contextlib.redirect_stdout(output):
        patch.chdir(ROOT)
        code = noise_switch.main(["--corner", "tt", "--workdir", str(workdir)])
    figures = {}
    for line in output.getvalue().splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, workdir


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Puts an ngspice on PATH that prints the given text and writes nothing."""
    def install(text):
        folder = tmp_path / "bin"
        folder.mkdir(exist_ok=True)
        script = folder / "ngspice"
        script.write_text("#!/bin/sh\ncat <<'END'\n" + text + "\nEND\n")
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}:{Path('/usr/bin')}:{Path('/bin')}")
        header = tmp_path / "header.spice"
        header.write_text("* no models\n.temp 27\n")
        return header
    return install


# SWITCH AT TT

def test_command_passes_at_tt(command):
    code, figures, _ = command
    assert code == 0
    assert set(figures) == {"ron_ohm", "c_ff", "ktc_uv", "noise_uv", "tran_uv", "noise_ratio", "tran_ratio",
                            "tran_noise_ratio"}


@pytest.mark.parametrize("name", noise_switch.RATIOS)
def test_ratio_within_ten_percent(command, name):
    assert abs(command[1][name] - 1) <= noise_switch.TOLERANCE


def test_capacitor_is_the_typical_unit(command):
    assert command[1]["c_ff"] == pytest.approx(synthesis.mim_unit_ff(noise_switch.SIDE_UM, "typical"), rel=1e-5)
    assert command[1]["ktc_uv"] == pytest.approx(1e6 * math.sqrt(KT_300 / 200e-15), rel=1e-5)


def test_switch_resistance_is_plausible(command):
    assert 500 < command[1]["ron_ohm"] < 10e3


def test_transient_repeats_under_the_seed(command, tmp_path):
    _, figures, workdir = command
    again = noise_switch.measure(workdir / "header.spice", tmp_path, 1.5)
    assert again["tran_uv"] == pytest.approx(figures["tran_uv"], rel=1e-5)


# TOLERANCE

@pytest.mark.parametrize("name", noise_switch.RATIOS)
@pytest.mark.parametrize("value", [0.899, 1.101])
def test_ratio_just_outside_fails(name, value):
    found = dict.fromkeys(noise_switch.RATIOS, 1.0)
    found[name] = value
    with pytest.raises(SimulationError, match=f"(^|: ){name} = {value}"):
        noise_switch.check(found)


@pytest.mark.parametrize("name", noise_switch.RATIOS)
@pytest.mark.parametrize("value", [0.901, 1.099])
def test_ratio_just_inside_passes(name, value):
    found = dict.fromkeys(noise_switch.RATIOS, 1.0)
    found[name] = value
    noise_switch.check(found)


@pytest.mark.parametrize("scale", [0.899, 1.101])
def test_noise_figure_just_outside_fails(scale):
    ktc = math.sqrt(KT_300 / 200e-15)
    found = noise_switch.figures(2e3, 200e-15, 27.0, scale * ktc, ktc)
    assert found["noise_ratio"] == pytest.approx(scale)
    with pytest.raises(SimulationError, match="noise_ratio"):
        noise_switch.check(found)


def test_missing_or_unreadable_ratio_fails():
    with pytest.raises(SimulationError, match="tran_ratio"):
        noise_switch.check({"noise_ratio": 1.0, "tran_noise_ratio": 1.0})
    with pytest.raises(SimulationError, match="tran_ratio = nan"):
        noise_switch.check({"noise_ratio": 1.0, "tran_ratio": float("nan"), "tran_noise_ratio": 1.0})


# PRINTED FIGURES AND OUTPUT FILES

@pytest.mark.parametrize("text, message", [
    ("c_f = 2e-13", "printed no ron_ohm"),
    ("ron_ohm = 1.8e3", "printed no c_f"),
    ("ron_ohm = 1.8e3.5\nc_f = 2e-13", "printed no ron_ohm"),
    ("ron_ohm = 1814 ohm\nc_f = 2e-13", "printed no ron_ohm"),
    ("ron_ohm = -1.8e3\nc_f = 2e-13", "ron_ohm = -1800.0, not a positive"),
    ("ron_ohm = 1.8e3\nc_f = 0", "c_f = 0.0, not a positive"),
])
def test_missing_or_garbled_figure_fails(tmp_path, fake_ngspice, text, message):
    header = fake_ngspice(text)
    with pytest.raises(SimulationError, match=message):
        noise_switch.measure(header, tmp_path / "run")


def test_missing_noise_file_fails(tmp_path, fake_ngspice):
    header = fake_ngspice("ron_ohm = 1.8e3\nc_f = 2e-13")
    with pytest.raises(SimulationError, match="wrote no noise.txt"):
        noise_switch.measure(header, tmp_path / "run")


def test_missing_transient_file_fails(tmp_path, fake_ngspice, monkeypatch):
    header = fake_ngspice("ron_ohm = 1.8e3\nc_f = 2e-13")
    monkeypatch.setattr(noise_switch, "integrated_rms", lambda *args: 1e-4)
    run = tmp_path / "run"
    run.mkdir()
    (run / noise_switch.NOISE_FILE).write_text(" frequency onoise_spectrum\n 1e3 5e-9\n 1e4 5e-9\n")
    with pytest.raises(SimulationError, match="wrote no tran.txt"):
        noise_switch.measure(header, run)


def test_command_fails_on_a_missing_figure(tmp_path, fake_ngspice, capsys):
    header = fake_ngspice("c_f = 2e-13")
    assert noise_switch.main(["--header", str(header), "--workdir", str(tmp_path / "run")]) == 1
    printed = capsys.readouterr()
    assert "printed no ron_ohm" in printed.err
    assert printed.out == ""


def test_command_fails_on_a_ratio_outside(tmp_path, monkeypatch, capsys):
    ktc = math.sqrt(KT_300 / 200e-15)
    found = noise_switch.figures(2e3, 200e-15, 27.0, 0.85 * ktc, ktc)
    monkeypatch.setattr(noise_switch, "measure", lambda *args: found)
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    assert noise_switch.main(["--header", str(header), "--workdir", str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert "noise_ratio = 0.85" in printed.out
    assert "noise_ratio = 0.85" in printed.err


def test_command_without_header_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert noise_switch.main([]) == 2


def test_unknown_corner_fails(tmp_path, capsys):
    assert noise_switch.main(["--corner", "nokit_corner", "--workdir", str(tmp_path)]) == 1
    assert "no corner nokit_corner" in capsys.readouterr().err


# HEADER

def test_temperature_from_the_header():
    assert noise_switch.header_temperature("* ss_cold\n.include x\n.temp -40\n") == -40.0


@pytest.mark.parametrize("text", ["* no temperature\n", ".temp 27\n.temp 85\n", ".temp hot\n"])
def test_header_without_one_temperature_fails(text):
    with pytest.raises(SimulationError, match=".temp"):
        noise_switch.header_temperature(text)


def test_missing_header_fails(tmp_path):
    with pytest.raises(SimulationError, match="no model header"):
        noise_switch.measure(tmp_path / "absent.spice", tmp_path / "run")


# INTEGRATION AND SOURCES

def single_pole(ron, c, start, stop):
    frequency = np.logspace(math.log10(start), math.log10(stop), 200)
    pole = 1 / (2 * math.pi * ron * c)
    return frequency, np.sqrt(4 * KT_300 * ron / (1 + (frequency / pole) ** 2))


def test_single_pole_integrates_to_ktc():
    frequency, density = single_pole(2e3, 200e-15, *noise_switch.noise_band(2e3, 200e-15))
    assert noise_switch.integrated_rms(frequency, density) == pytest.approx(math.sqrt(KT_300 / 200e-15), rel=2e-3)


@pytest.mark.parametrize("frequency", [[1e3], [1e4, 1e3], [1e3, 1e5, 1e4], [1e3, 1e3, 1e4], [0, 1e3, 1e4],
                                       [1e3, math.nan, 1e5], [1e3, 1e4, math.inf]])
def test_unsorted_or_short_sweep_fails(frequency):
    with pytest.raises(SimulationError, match="rising positive"):
        noise_switch.integrated_rms(frequency, np.full(len(frequency), 1e-9))


def test_one_pair_of_points_out_of_order_fails():
    frequency, density = single_pole(2e3, 200e-15, *noise_switch.noise_band(2e3, 200e-15))
    assert noise_switch.integrated_rms(frequency, density) > 0
    frequency[[100, 101]] = frequency[[101, 100]]
    with pytest.raises(SimulationError, match="rising positive"):
        noise_switch.integrated_rms(frequency, density)


@pytest.mark.parametrize("band, end", [((1e3, 1e9), "1e\\+09"), ((1e8, 1e13), "1e\\+08")])
def test_short_sweep_fails(band, end):
    frequency, density = single_pole(2e3, 200e-15, *band)
    with pytest.raises(SimulationError, match=f"misses .* beyond {end}"):
        noise_switch.integrated_rms(frequency, density)


def test_settled_rms_leaves_out_the_start():
    time = np.arange(noise_switch.TRAN_STEPS + 1) * 1e-11
    voltage = np.full_like(time, 0.5)
    voltage[:noise_switch.SETTLE_STEPS] = 0.0
    voltage[noise_switch.SETTLE_STEPS::2] += 1e-4
    voltage[noise_switch.SETTLE_STEPS + 1::2] -= 1e-4
    assert noise_switch.settled_rms(time, voltage) == pytest.approx(1e-4, rel=1e-6)


def test_short_or_uneven_transient_fails():
    time = np.arange(noise_switch.TRAN_STEPS + 1) * 1e-11
    with pytest.raises(SimulationError, match="points"):
        noise_switch.settled_rms(time[:1000], np.zeros(1000))
    time[10] += 5e-12
    with pytest.raises(SimulationError, match="evenly"):
        noise_switch.settled_rms(time, np.zeros_like(time))


def test_held_source_density_is_4ktr():
    step = noise_switch.step_s(2e3, 200e-15)
    assert step == pytest.approx(20e-12)
    sigma = noise_switch.source_sigma(2e3, step, 27.0)
    assert 2 * sigma ** 2 * step == pytest.approx(4 * KT_300 * 2e3)


def test_decks_use_the_biquad_switch_and_unit():
    deck = noise_switch.tran_deck("/h.spice", 1.5, 2e3, 200e-15, 27.0)
    assert "sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35" in deck
    assert "sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85" in deck
    assert f".option seed={noise_switch.SEED}" in deck
    assert "set num_threads=1" in deck
    assert f"tran 2.000000e-11 {noise_switch.TRAN_STEPS * 2e-11:.6e} 0 2.000000e-11" in deck
