import math
from pathlib import Path

import numpy as np
import pytest

from levsab.analysis import opamp_ac, spice
from levsab.analysis.spice import Corner, SimulationError
from levsab.blocks import opamp

BOLTZMANN = 1.380649e-23
LIMITS = Path(__file__).parent.parent / "signoff" / "biquad.limits.toml"


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("opamp")
    header = folder / "header.spice"
    header.write_text(Corner("tt", "tt", 27).header())
    netlist = folder / "opamp.spice"
    netlist.write_text(opamp.netlist(opamp.OpAmp()))
    return header, netlist, folder


@pytest.fixture(scope="module")
def figures(schematic):
    header, netlist, folder = schematic
    return opamp_ac.measure(header, netlist, folder / "bench")


@pytest.fixture
def no_models(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* no models\n")
    return path


# OPERATING POINT OF THE SAME BENCH, DEVICE BY DEVICE

PARAMETERS = ("gm", "gds", "id", "cgg", "cgs", "cgd", "cgb", "cgso", "cgdo", "cgbo")


@pytest.fixture(scope="module")
def devices(schematic):
    """(drain, gate, source, {parameter: value}) of every finger at tt."""
    header, netlist, folder = schematic
    amplifier = opamp.OpAmp()
    ports = spice.subckt_ports(netlist.read_text(), opamp_ac.CELL)
    nets = {"inp": "inp", "inn": "inn", "out": "out", "ibias": "ibias", "vdd": "vdd", "vss": "0"}
    lines = ["* operating point of the op-amp at vcm", f".include {header}", f".include {netlist}",
             "Vdd vdd 0 1.5", f"Ibias vdd ibias {opamp_ac.IBIAS_A:g}", f"Vinp inp 0 {opamp_ac.VCM}",
             f"Lfeedback out inn {opamp_ac.FEEDBACK_H:g}", f"Cload out 0 {opamp_ac.LOAD_F:g}",
             spice.instance("op", opamp_ac.CELL, ports, nets), ".control", "op"]
    found = []
    for index, (instance, drain, gate, source, bulk, device, w, l) in enumerate(amplifier.devices()):
        path = f"m.xop.{instance.lower()}.m{device}"
        for name in PARAMETERS:
            lines.append(f"let d{index}_{name} = @{path}[{name}]")
        lines.append("print " + " ".join(f"d{index}_{name}" for name in PARAMETERS))
        found.append((index, drain, gate, source))
    lines += ["let supply_a = -i(vdd)", "print supply_a", ".endc", ".end"]
    opamp_ac.kit_init(folder / "op")
    printed = spice.run("\n".join(lines) + "\n", folder / "op", "op")
    return printed["supply_a"], [(drain, gate, source, {name: printed[f"d{index}_{name}"] for name in PARAMETERS})
                                 for index, drain, gate, source in found]


def total(devices, name, drain=None, gate=None, source=None):
    chosen = [values[name] for d, g, s, values in devices[1]
              if (drain is None or d == drain) and (gate is None or g == gate) and (source is None or s == source)]
    assert chosen, f"no device with drain {drain}, gate {gate}, source {source}"
    return sum(abs(value) for value in chosen)


# HAND CALCULATIONS AND SECOND SIMULATIONS AT TT

def test_dc_gain_against_the_stages(figures, devices):
    first = total(devices, "gm", gate="inp") / (total(devices, "gds", gate="inp")
                                                + total(devices, "gds", drain="first", gate="diode"))
    second = total(devices, "gm", drain="out", gate="first") / (total(devices, "gds", drain="out", gate="first")
                                                               + total(devices, "gds", drain="out", gate="pbias"))
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(first * second), abs=1.0)


def test_gbw_against_gm1_over_cc(figures, devices):
    # The second pole lowers the crossing and the nulling zero raises it, so 20% either way.
    gm1 = total(devices, "gm", gate="inp")
    hand = gm1 / (2 * math.pi * opamp.OpAmp().cc_ff * 1e-15) / 1e6
    assert figures["gbw_mhz"] == pytest.approx(hand, rel=0.2)


def test_phase_margin_against_a_linear_sweep(figures, schematic):
    header, netlist, folder = schematic
    ports = spice.subckt_ports(netlist.read_text(), opamp_ac.CELL)
    nets = {"inp": "inp", "inn": "inn", "out": "out", "ibias": "ibias", "vdd": "vdd", "vss": "0"}
    deck = "\n".join([
        "* open loop on a linear sweep", f".include {header}", f".include {netlist}", "Vdd vdd 0 1.5",
        f"Ibias vdd ibias {opamp_ac.IBIAS_A:g}", f"Vcm vcm 0 {opamp_ac.VCM}", "Vinp inp vcm DC 0 AC 1",
        f"Lfeedback out inn {opamp_ac.FEEDBACK_H:g}", "Creturn inn 0 1", f"Cload out 0 {opamp_ac.LOAD_F:g}",
        spice.instance("op", opamp_ac.CELL, ports, nets), ".control", "ac lin 4000 1meg 200meg",
        "meas ac ugf when vdb(out)=0", "meas ac phase find vp(out) when vdb(out)=0", ".endc", ".end"]) + "\n"
    opamp_ac.kit_init(folder / "linear")
    printed = spice.run(deck, folder / "linear", "linear")
    assert figures["gbw_mhz"] == pytest.approx(printed["ugf"] / 1e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(180 + math.degrees(printed["phase"]), abs=1.5)


def test_white_noise_against_the_input_pair(figures, devices):
    # gamma = 1: the kit's holistic thermal noise (tnoimod 1) reads about 0.7 for the pair
    # and 1.8 for the 5 um load in one .noise run at tt, above the long-channel 2/3.
    gamma = 1.0
    gm1 = total(devices, "gm", gate="inp")
    gm3 = total(devices, "gm", drain="first", gate="diode")
    power = 2 * 4 * BOLTZMANN * 300.15 * gamma / gm1 * (1 + gm3 / gm1)
    assert figures["noise_white_nv"] == pytest.approx(math.sqrt(power) * 1e9, rel=0.2)


def test_supply_current_against_the_branches(figures, devices):
    supply, _ = devices
    branches = opamp_ac.IBIAS_A + total(devices, "id", source="vdd")
    assert figures["idd_ua"] == pytest.approx(supply * 1e6, rel=1e-3)
    assert figures["idd_ua"] == pytest.approx(branches * 1e6, rel=0.01)
    assert figures["idd_ua"] == pytest.approx(opamp.OpAmp().supply_ua, rel=0.1)


def test_input_capacitance_against_the_pair(figures, devices):
    # inp held: the tail and the pair's body move by half of inn, and the diode
    # node by -gm1 / (2 gm3) of it, which the gate-drain part sees.
    half = [values for drain, gate, source, values in devices[1] if gate == "inn"]
    gm1 = sum(values["gm"] for values in half)
    diode = total(devices, "gm", drain="diode", gate="diode")
    swing = gm1 / (2 * diode)
    hand = 0.0
    for values in half:
        gate = values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]
        to_source = -values["cgs"] + values["cgso"]
        to_body = -values["cgb"] + values["cgbo"]
        to_drain = -values["cgd"] + values["cgdo"]
        hand += gate - (to_source + to_body) / 2 + swing * to_drain
    assert figures["cin_ff"] == pytest.approx(hand * 1e15, rel=0.1)


def test_output_levels_and_range(figures):
    assert figures["out_dc_v"] == pytest.approx(opamp_ac.VCM, abs=0.02)
    assert figures["out_low_v"] == pytest.approx(0.3, abs=0.02)
    assert figures["out_high_v"] == pytest.approx(0.7, abs=0.02)
    assert figures["noise_1k_nv"] > figures["noise_100k_nv"] > figures["noise_white_nv"] * 0.99


# OPEN-LOOP POST-PROCESSING

def two_poles(gain, first_hz, second_hz, frequency):
    s = 1j * frequency
    return gain / ((1 + s / first_hz) * (1 + s / second_hz))


def test_open_loop_of_two_poles():
    frequency = np.logspace(0, 9, 181)
    gain = two_poles(3000.0, 7e3, 60e6, frequency)
    crossing = 20.22e6
    for _ in range(60):
        crossing = 3000 * 7e3 / math.sqrt(1 + (crossing / 60e6) ** 2)
    expected_pm = 180 - math.degrees(math.atan(crossing / 7e3) + math.atan(crossing / 60e6))
    gain_db, gbw, pm = opamp_ac.open_loop(frequency, gain)
    assert gain_db == pytest.approx(20 * math.log10(3000), abs=1e-3)
    assert gbw == pytest.approx(crossing, rel=0.005)
    assert pm == pytest.approx(expected_pm, abs=0.3)


def test_phase_past_180_degrees_is_unwrapped():
    frequency = np.logspace(0, 9, 181)
    gain = two_poles(3000.0, 7e3, 3e6, frequency) / (1 + 1j * frequency / 3e6)
    _, _, pm = opamp_ac.open_loop(frequency, gain)
    assert pm < 0


def test_gain_that_just_fails_to_cross():
    frequency = np.logspace(0, 9, 181)
    gain = two_poles(3000.0, 7e3, 1e12, frequency)
    floor = 3000 * 7e3 / 1e9
    with pytest.raises(SimulationError, match="never crosses"):
        opamp_ac.open_loop(frequency, gain / floor * 1.001)
    _, gbw, _ = opamp_ac.open_loop(frequency, gain / floor * 0.999)
    assert gbw == pytest.approx(1e9, rel=0.01)


def test_gain_below_0_db_from_the_start_fails():
    frequency = np.logspace(0, 9, 181)
    with pytest.raises(SimulationError, match="never above 0 dB"):
        opamp_ac.open_loop(frequency, np.full(frequency.shape, 0.999 + 0j))


def test_inverted_gain_fails():
    frequency = np.logspace(0, 9, 181)
    with pytest.raises(SimulationError, match="swapped"):
        opamp_ac.open_loop(frequency, -two_poles(3000.0, 7e3, 60e6, frequency))


def test_phase_limit_at_the_lowest_frequency():
    frequency = np.logspace(0, 9, 181)
    gain = two_poles(3000.0, 7e3, 60e6, frequency)
    inside = np.exp(1j * math.radians(opamp_ac.INPHASE_DEG - 0.1))
    outside = np.exp(1j * math.radians(opamp_ac.INPHASE_DEG + 0.1))
    opamp_ac.open_loop(frequency, gain * inside)
    with pytest.raises(SimulationError, match="not in phase"):
        opamp_ac.open_loop(frequency, gain * outside)


def test_sweep_out_of_order_fails():
    with pytest.raises(SimulationError, match="rising frequency"):
        opamp_ac.open_loop([1.0, 10.0, 5.0], [100, 10, 1])


# NOISE POST-PROCESSING

def spectrum(white, corner_hz, frequency):
    return np.sqrt(white ** 2 * (1 + corner_hz / frequency))


def test_white_and_flicker_read_back():
    frequency = np.logspace(2, 8, 121)
    density = spectrum(10e-9, 15e3, frequency)
    white, corner = opamp_ac.white_and_flicker(frequency, density)
    assert white == pytest.approx(10e-9, rel=1e-6)
    assert corner == pytest.approx(15e3, rel=1e-6)
    assert opamp_ac.at_frequency(frequency, density, 1e3) == pytest.approx(math.sqrt(16) * 10e-9, rel=1e-6)


def test_noise_bump_fails_the_fit():
    frequency = np.logspace(2, 8, 121)
    density = spectrum(10e-9, 15e3, frequency)
    bumped = density * np.where((frequency > 2e5) & (frequency < 4e5), 1.5, 1.0)
    with pytest.raises(SimulationError, match="not white plus 1/f"):
        opamp_ac.white_and_flicker(frequency, bumped)


def test_noise_misfit_limit():
    frequency = np.logspace(2, 8, 121)
    density = spectrum(10e-9, 0.0, frequency)
    # one point high by 1 / (1 - m) misses the fit by m of itself
    bump = np.ones_like(frequency)
    bump[np.argmin(abs(frequency - 1e5))] = 1 / (1 - 1.05 * opamp_ac.WHITE_FIT_SPREAD)
    with pytest.raises(SimulationError, match="misfit"):
        opamp_ac.white_and_flicker(frequency, density * bump)
    bump[np.argmin(abs(frequency - 1e5))] = 1 / (1 - 0.95 * opamp_ac.WHITE_FIT_SPREAD)
    opamp_ac.white_and_flicker(frequency, density * bump)


def test_noise_needs_points_in_the_band():
    enough = np.logspace(3, 4, 5)
    opamp_ac.white_and_flicker(enough, spectrum(10e-9, 15e3, enough))
    short = np.logspace(3, 4, 4)
    with pytest.raises(SimulationError, match="fewer than 5"):
        opamp_ac.white_and_flicker(short, spectrum(10e-9, 15e3, short))


def test_noise_outside_the_sweep_fails():
    frequency = np.logspace(4, 8, 81)
    with pytest.raises(SimulationError, match="outside the sweep"):
        opamp_ac.at_frequency(frequency, spectrum(10e-9, 15e3, frequency), 1e3)


def test_zero_noise_fails():
    frequency = np.logspace(2, 8, 121)
    with pytest.raises(SimulationError, match="not positive"):
        opamp_ac.white_and_flicker(frequency, np.zeros_like(frequency))


def test_capacitance_from_the_source_current():
    frequency = np.logspace(0, 9, 181)
    current = -1j * 2 * np.pi * frequency * 250e-15
    assert opamp_ac.capacitance(frequency, current) == pytest.approx(250e-15, rel=1e-9)


# WRDATA FILES

def test_columns_read_back(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(a) v(a) i(v1) i(v1)\n 1 2 3 4 5\n 10 6 7 8 9\n")
    columns = opamp_ac.read_columns(path, ("v(a)", "i(v1)"))
    assert columns["scale"].tolist() == [1, 10]
    assert columns["v(a)"].tolist() == [2 + 3j, 6 + 7j]
    assert columns["i(v1)"].tolist() == [4 + 5j, 8 + 9j]


@pytest.mark.parametrize("text, message", [
    (" frequency v(b) v(b)\n 1 2 3\n 10 6 7\n", "columns"),
    (" frequency v(a) v(a)\n 1 2 x\n 10 6 7\n", "unreadable"),
    (" frequency v(a) v(a)\n 1 2\n 10 6 7\n", "unreadable|wrong length"),
    (" frequency v(a) v(a)\n 1 2 3\n", "fewer than two"),
    (" frequency v(a) v(a)\n 1 2 nan\n 10 6 7\n", "not a number"),
    ("", "empty"),
])
def test_garbled_columns_fail(tmp_path, text, message):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(SimulationError, match=message):
        opamp_ac.read_columns(path, ("v(a)",))


def test_missing_wrdata_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="wrote no"):
        opamp_ac.read_columns(tmp_path / "ac.txt", ("v(a)",))


# BAD INPUTS

def test_missing_header_fails(tmp_path, schematic):
    with pytest.raises(SimulationError, match="no model header"):
        opamp_ac.measure(tmp_path / "absent.spice", schematic[1], tmp_path / "run")


def test_missing_netlist_fails(tmp_path, no_models):
    with pytest.raises(SimulationError, match="no netlist"):
        opamp_ac.measure(no_models, tmp_path / "absent.spice", tmp_path / "run")


def test_missing_cell_fails(tmp_path, no_models):
    netlist = tmp_path / "other.spice"
    netlist.write_text(opamp.netlist(opamp.OpAmp(), cell="other"))
    with pytest.raises(SimulationError, match="no .subckt opamp"):
        opamp_ac.measure(no_models, netlist, tmp_path / "run")


def test_missing_port_fails(tmp_path, no_models):
    netlist = tmp_path / "opamp.spice"
    netlist.write_text(opamp.netlist(opamp.OpAmp()).replace(" ibias vdd vss", " bias vdd vss", 1))
    with pytest.raises(SimulationError, match="ibias"):
        opamp_ac.measure(no_models, netlist, tmp_path / "run")


def test_missing_operating_point_fails(tmp_path, no_models, schematic, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda *args: {"idd_a": 1e-4, "out_dc_v": 0.5, "out_low_v": 0.3})
    with pytest.raises(SimulationError, match="out_high_v"):
        opamp_ac.measure(no_models, schematic[1], tmp_path / "run")


def test_missing_sweep_fails(tmp_path, no_models, schematic, monkeypatch):
    printed = {"idd_a": 1e-4, "out_dc_v": 0.5, "out_low_v": 0.3, "out_high_v": 0.7}
    monkeypatch.setattr(spice, "run", lambda *args: printed)
    with pytest.raises(SimulationError, match="wrote no ac.txt"):
        opamp_ac.measure(no_models, schematic[1], tmp_path / "run")


def test_command_without_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert opamp_ac.main([]) == 2


def test_command_fails_on_bad_netlist(tmp_path, no_models, capsys):
    netlist = tmp_path / "opamp.spice"
    netlist.write_text("* empty\n")
    assert opamp_ac.main(["--header", str(no_models), "--netlist", str(netlist),
                          "--workdir", str(tmp_path / "run")]) == 1
    assert "no .subckt opamp" in capsys.readouterr().err


def test_command_fails_on_a_value_that_is_not_a_number(tmp_path, no_models, monkeypatch, capsys):
    monkeypatch.setattr(opamp_ac, "measure", lambda *args: {"dc_gain_db": 70.0, "gbw_mhz": float("nan")})
    assert opamp_ac.main(["--header", str(no_models), "--netlist", "x", "--workdir", str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert "gbw_mhz is not a number" in printed.err
    assert printed.out == ""


# CORNERS

def test_seven_corners_from_the_limits():
    corners = {corner.name: corner for corner in opamp_ac.corners(LIMITS)}
    assert list(corners) == ["tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert (corners["ss_cold"].process, corners["ss_cold"].temperature, corners["ss_cold"].passives) == \
        ("ss", -40, "high")
    assert (corners["ff_hot"].process, corners["ff_hot"].temperature, corners["ff_hot"].passives) == \
        ("ff", 85, "low")
    assert corners["tt_hot"].passives == "typical"


def test_corner_with_unequal_passives_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "odd"\nprocess = "ss"\nvdd = 1.5\ntemp = 27\nres = "high"\ncap = "low"\n')
    with pytest.raises(SimulationError, match="res and cap differ"):
        opamp_ac.corners(limits)


def test_limits_without_corners_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "analog"\n')
    with pytest.raises(SimulationError, match="no corner"):
        opamp_ac.corners(limits)


def test_command_with_a_corner_writes_its_header(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(LIMITS.parent.parent)
    assert opamp_ac.main(["--corner", "ss_cold", "--netlist", str(tmp_path / "absent.spice"),
                          "--workdir", str(tmp_path)]) == 1
    assert "no netlist" in capsys.readouterr().err
    header = (tmp_path / "header.spice").read_text()
    assert header.startswith("* ss_cold") and ".temp -40" in header
    assert opamp_ac.main(["--corner", "nokit_corner", "--netlist", "x", "--workdir", str(tmp_path)]) == 1
    assert "no corner nokit_corner" in capsys.readouterr().err


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(SimulationError, match="no corner nokit_corner"):
        opamp_ac.corner_header("nokit_corner", tmp_path, limits=LIMITS)


# CORNER TABLE

def test_corner_table_rows(tmp_path, monkeypatch):
    from levsab.analysis import opamp_step

    ac = {column: 1.0 for column in opamp_ac.TABLE_COLUMNS[1:]}
    ac["dc_gain_db"] = 70.123456
    monkeypatch.setattr(opamp_ac, "measure", lambda *args: dict(ac))
    monkeypatch.setattr(opamp_step, "measure", lambda *args: {"settle_error_pct": 0.3416})
    text = opamp_ac.corner_table("opamp.spice", tmp_path, "make opamp", limits=LIMITS)
    lines = text.splitlines()
    assert lines[0].startswith("# Generated by levsab/analysis/opamp_ac.py (make opamp)")
    assert lines[1] == ",".join(opamp_ac.TABLE_COLUMNS)
    assert [line.split(",")[0] for line in lines[2:]] == [corner.name for corner in opamp_ac.corners(LIMITS)]
    assert lines[2].split(",")[1] == "70.12"
    assert lines[2].split(",")[-1] == "0.3416"


def test_corner_table_refuses_a_value_that_is_not_a_number(tmp_path, monkeypatch):
    from levsab.analysis import opamp_step

    monkeypatch.setattr(opamp_ac, "measure", lambda *args: {column: 1.0 for column in opamp_ac.TABLE_COLUMNS[1:]})
    monkeypatch.setattr(opamp_step, "measure", lambda *args: {"settle_error_pct": float("nan")})
    with pytest.raises(SimulationError, match="settle_error_pct at tt"):
        opamp_ac.corner_table("opamp.spice", tmp_path, "make opamp", limits=LIMITS)


# START-UP FILE

def test_kit_start_up_file_by_hand(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    opamp_ac.kit_init(tmp_path)
    assert "ngbehavior=hsa" in (tmp_path / ".spiceinit").read_text()


def test_signoff_start_up_file_is_left_alone(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "signoff"))
    opamp_ac.kit_init(tmp_path / "run")
    assert not (tmp_path / "run" / ".spiceinit").exists()


def test_missing_kit_start_up_file_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(SimulationError, match="start-up file"):
        opamp_ac.kit_init(tmp_path, kit="nokit")


@pytest.mark.parametrize("name, process, temperature, passives", [
    ("ss_cold", "ss", -40, "high"), ("ff_hot", "ff", 85, "low"), ("tt", "tt", 27, "typical")])
def test_corner_by_name(name, process, temperature, passives):
    entry = opamp_ac.corner(name, LIMITS)
    assert (entry.name, entry.process, entry.temperature, entry.passives) == (name, process, temperature, passives)


def test_unknown_corner_by_name_fails():
    with pytest.raises(SimulationError, match="no corner nokit_corner"):
        opamp_ac.corner("nokit_corner", LIMITS)


# TABLE COMMANDS

def test_table_flag_runs_the_table_command_and_nothing_else():
    called = []
    assert opamp_ac.bench_or_table("thd", lambda *args: called.append("bench"), "build/thd",
                                   ["--table", "t.csv", "--netlist", "n.spice"],
                                   lambda argv: called.append(argv) or 0) == 0
    assert called == [["--table", "t.csv", "--netlist", "n.spice"]]


def test_table_arguments_need_a_table_and_a_netlist():
    parser = opamp_ac.table_arguments("thd", "full-scale table", "build/thd_full_scale")
    args = parser.parse_args(["--table", "t.csv", "--netlist", "n.spice"])
    assert (args.workdir, args.jobs) == ("build/thd_full_scale", 1)
    with pytest.raises(SystemExit):
        parser.parse_args(["--table", "t.csv"])
