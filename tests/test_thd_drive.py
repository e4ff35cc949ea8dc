import pytest

from levsab import synthesis
from levsab.analysis import clocks, sweep, thd, thd_drive
from levsab.analysis.spice import SimulationError


def write(path, levels):
    """A drive table with {(drive, load, corner): {vpp: THD in dB}}, each step at its level."""
    lines = ["# test table", ",".join(thd_drive.COLUMNS)]
    for (drive, load, corner), steps in levels.items():
        for vpp, value in steps.items():
            lines.append(f"{drive},{load},{corner},{vpp:.1f},{vpp:.4g},{value},-70,-80,-90,1,1.0")
    path.write_text("\n".join(lines) + "\n")
    return path


def levels(row=-70.0, top=-65.0, over=-50.0, full=0.8):
    return {vpp: (row if vpp == thd.ROW_VPP else top if vpp <= full else over) for vpp in thd_drive.STEPS}


def table(path, **changes):
    found = {(drive, load, corner): levels() for drive in thd_drive.DRIVES for load in thd_drive.LOADS
             for corner in thd.TABLE_CORNERS}
    found.update(changes.get("levels", {}))
    return write(path, found)


# THE COMMITTED TABLE

CASES = [(drive, load) for drive in thd_drive.DRIVES for load in thd_drive.LOADS]


@pytest.mark.parametrize("drive, load", CASES)
def test_buffered_thd_holds_the_row(drive, load):
    corner, value = thd_drive.row_thd(thd_drive.read_drives(), drive, load)
    assert value <= thd.LIMIT_DB, f"{value:.1f} dB at {corner}"


FULL_SCALE_MISSES = {("buf_4", "vin5k_vout1p"): "with buf_4 phases, 5 kohm at vin and 1 pF on vout, ss_cold reads -58.9 dB"
                                                  " at 0.6 and 0.8 Vpp in the table at reltol 1e-3, which gives a full"
                                                  " scale of 0.5 Vpp"}


@pytest.mark.parametrize("drive, load", [
    pytest.param(*case, marks=pytest.mark.xfail(strict=True, reason=FULL_SCALE_MISSES[case]))
    if case in FULL_SCALE_MISSES else case for case in CASES])
def test_buffered_full_scale_is_the_declared_one(drive, load):
    assert thd_drive.drive_full_scale(thd_drive.read_drives(), drive, load) >= synthesis.FULL_SCALE_VPP


# THE CHECKS

LOADED = "vin5k_vout1p"
assert LOADED in thd_drive.LOADS


def test_row_level_just_past_the_limit_fails(tmp_path):
    found = thd_drive.read_drives(table(tmp_path / "t.csv",
                                        levels={("buf_4", LOADED, "ss_cold"): levels(row=-59.99)}))
    assert thd_drive.row_thd(found, "buf_4", LOADED) == ("ss_cold", pytest.approx(-59.99))
    assert thd_drive.row_thd(found, "buf_16", LOADED)[1] == pytest.approx(-70)


@pytest.mark.parametrize("first, second", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_worst_corner_in_either_order(tmp_path, first, second):
    changes = {("buf_16", LOADED, first): levels(row=-62.0), ("buf_16", LOADED, second): levels(row=-66.0)}
    found = thd_drive.read_drives(table(tmp_path / "t.csv", levels=changes))
    assert thd_drive.row_thd(found, "buf_16", LOADED) == (first, pytest.approx(-62.0))


def test_full_scale_falls_with_a_step_that_fails(tmp_path):
    found = thd_drive.read_drives(table(tmp_path / "t.csv", levels={("buf_4", LOADED, "tt"): levels(full=0.5)}))
    assert thd_drive.drive_full_scale(found, "buf_4", LOADED) == pytest.approx(0.5)
    assert thd_drive.drive_full_scale(found, "buf_16", LOADED) == pytest.approx(0.8)


def test_full_scale_step_just_past_the_limit_fails(tmp_path):
    steps = levels()
    steps[0.8] = -59.99
    found = thd_drive.read_drives(table(tmp_path / "t.csv", levels={("buf_16", LOADED, "ss_cold"): steps}))
    assert thd_drive.drive_full_scale(found, "buf_16", LOADED) == pytest.approx(0.7)


def test_no_full_scale_when_the_row_level_fails(tmp_path):
    found = thd_drive.read_drives(table(tmp_path / "t.csv", levels={("buf_4", LOADED, "ff_hot"): levels(row=-55.0)}))
    assert thd_drive.drive_full_scale(found, "buf_4", LOADED) == 0.0


def test_missing_table_fails(tmp_path):
    with pytest.raises(SimulationError, match="no clock drive table"):
        thd_drive.read_drives(tmp_path / "none.csv")


def test_missing_drive_fails(tmp_path):
    found = {("buf_4", load, corner): levels() for load in thd_drive.LOADS for corner in thd.TABLE_CORNERS}
    with pytest.raises(SimulationError, match=f"no rows of the drive buf_16 with the load {LOADED}"):
        thd_drive.read_drives(write(tmp_path / "t.csv", found))


def test_unknown_load_fails(tmp_path):
    path = table(tmp_path / "t.csv")
    path.write_text(path.read_text().replace(f"\nbuf_4,{LOADED},", "\nbuf_4,vin1k,", 1))
    with pytest.raises(SimulationError, match="unknown load 'vin1k'"):
        thd_drive.read_drives(path)


def test_unknown_drive_fails(tmp_path):
    path = table(tmp_path / "t.csv")
    path.write_text(path.read_text().replace("\nbuf_4,", "\nbuf_nokit,", 1))
    with pytest.raises(SimulationError, match="unknown drive 'buf_nokit'"):
        thd_drive.read_drives(path)


def test_missing_step_fails(tmp_path):
    path = table(tmp_path / "t.csv")
    lines = [line for line in path.read_text().splitlines() if not line.startswith(f"buf_16,{LOADED},tt,0.6")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError, match="no row for tt at 0.6 Vpp"):
        thd_drive.read_drives(path)


def test_garbled_value_fails(tmp_path):
    path = table(tmp_path / "t.csv")
    path.write_text(path.read_text().replace(",-70.0,", ",abc,", 1))
    with pytest.raises(SimulationError, match="garbled row"):
        thd_drive.read_drives(path)


# THE DRIVE

def test_each_net_through_its_own_buffer_on_its_own_supply():
    lines = clocks.buffered_sources(1.5, "buf_4", start_ns=50, reset_ns=40)
    assert lines[0].startswith(".include ") and lines[0].endswith("sky130_fd_sc_hd.spice")
    for net in clocks.SIGNALS:
        assert f"Xbuf_{net} {net}_drive 0 0 {net}_vpwr {net}_vpwr {net} sky130_fd_sc_hd__buf_4" in lines
        assert f"Vbuf_{net} {net}_vpwr 0 1.5" in lines
        assert any(line.startswith(f"Vclk_{net}_drive {net}_drive ") for line in lines)
    assert not any(line.startswith("Vclk_e e ") for line in lines)


def test_buffer_input_has_the_ideal_timing():
    ideal = clocks.clock_sources(1.5, {"ea": "ea"}, start_ns=50)[0]
    driven = [line for line in clocks.buffered_sources(1.5, "buf_16", {"ea": "ea"}, start_ns=50)
              if line.startswith("Vclk_")][0]
    assert driven.split(" ", 3)[3] == ideal.split(" ", 3)[3]


def test_ideal_drive_is_the_ideal_sources():
    assert clocks.drive_sources(1.5, "ideal", start_ns=50) == clocks.clock_sources(1.5, start_ns=50)


def test_unknown_driver_fails():
    with pytest.raises(clocks.ClockError, match="unknown clock driver 'buf_nokit'"):
        clocks.buffered_sources(1.5, "buf_nokit")


def test_missing_cell_library_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(clocks.ClockError, match="no netlist of the kit's standard cells"):
        clocks.buffered_sources(1.5, "buf_4")


def test_sweep_deck_takes_the_drive():
    ports = ("vin", "vout", "v1", "vcm", "ibias") + tuple(clocks.SIGNALS) + ("vdd", "vss")
    text = sweep.deck("h.spice", "n.spice", ports, 1.5, 4, "Vin vin 0 0.5", drive="buf_16")
    assert "Xbuf_ea ea_drive 0 0 ea_vpwr ea_vpwr ea sky130_fd_sc_hd__buf_16" in text
    assert "\nVclk_ea ea " not in text
    ideal = sweep.deck("h.spice", "n.spice", ports, 1.5, 4, "Vin vin 0 0.5")
    assert "\nVclk_ea ea " in ideal and "Xbuf_" not in ideal


def test_command_without_table_or_netlist_fails():
    with pytest.raises(SystemExit) as raised:
        thd_drive.main(["--table", "t.csv"])
    assert raised.value.code == 2


# THE LOAD

def test_load_puts_its_resistance_and_capacitance_in_the_deck():
    load = sweep.Load(vin_ohm=5e3, vout_f=1e-12)
    source = sweep.input_source(amplitude=0.1, net=load.source_net)
    text = sweep.deck("header.spice", "biquad.spice", ("vin", "vout"), 1.5, 60, source, load=load, max_step_ns=0.5)
    assert source.startswith("Bvin vin_source 0 ")
    assert "Rvin vin_source vin 5000" in text.splitlines() and "Cload vout 0 1e-12" in text.splitlines()
    assert " 0 0.5n\n" in text


def test_full_scale_of_every_step_of_the_table(tmp_path):
    found = thd_drive.read_drives(table(tmp_path / "t.csv", levels={("buf_4", LOADED, "tt"): levels(full=0.9)}))
    assert thd_drive.STEPS[-1] == pytest.approx(0.9)
    assert thd_drive.drive_full_scale(found, "buf_4", LOADED) == pytest.approx(0.8)


def test_lean_deck_keeps_only_what_the_measures_read():
    args = ("header.spice", "biquad.spice", ("vin", "vout"), 1.5, 60, sweep.input_source(amplitude=0.1))
    lean = sweep.deck(*args, probes=("sum",), lean=True)
    assert "save v(vout) v(vin) vdd#branch v(xdut.sum)" in lean.splitlines()
    assert lean.index("save v(vout)") < lean.index("tran 0.2n")
    assert not any(line.startswith("save ") for line in sweep.deck(*args).splitlines())


def test_no_load_leaves_vin_on_its_source():
    text = sweep.deck("header.spice", "biquad.spice", ("vin", "vout"), 1.5, 60, sweep.input_source(amplitude=0.1))
    assert "Bvin vin 0 " in text and "Rvin" not in text and "Cload" not in text
    assert f" 0 {sweep.MAX_STEP_NS:g}n\n" in text


def test_load_with_the_source_on_vin_fails():
    with pytest.raises(SimulationError, match="must drive vin_source"):
        sweep.deck("header.spice", "biquad.spice", ("vin", "vout"), 1.5, 60, sweep.input_source(amplitude=0.1),
                   load=sweep.Load(vin_ohm=5e3))


@pytest.mark.parametrize("changes", [{"vin_ohm": -1.0}, {"vout_f": "1p"}, {"vout_f": float("nan")}])
def test_garbled_load_fails(changes):
    with pytest.raises(SimulationError, match="a load needs"):
        sweep.Load(**changes)
