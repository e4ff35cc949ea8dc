import pytest

from levsab import synthesis
from levsab.analysis import clocks, sweep, thd, thd_drive
from levsab.analysis.spice import SimulationError


def write(path, levels):
    """A drive table with {(drive, corner): {vpp: THD in dB}}, each step at its level."""
    lines = ["# test table", ",".join(thd_drive.COLUMNS)]
    for (drive, corner), steps in levels.items():
        for vpp, value in steps.items():
            lines.append(f"{drive},{corner},{vpp:.1f},{vpp:.4g},{value},-70,-80,-90,1,1.0")
    path.write_text("\n".join(lines) + "\n")
    return path


def levels(row=-70.0, top=-65.0, over=-50.0, full=0.8):
    return {vpp: (row if vpp == thd.ROW_VPP else top if vpp <= full else over) for vpp in thd.steps()}


def table(path, **changes):
    found = {(drive, corner): levels() for drive in thd_drive.DRIVES for corner in thd.TABLE_CORNERS}
    found.update(changes.get("levels", {}))
    return write(path, found)


# THE COMMITTED TABLE

@pytest.mark.parametrize("drive", thd_drive.DRIVES)
def test_buffered_thd_holds_the_row(drive):
    corner, value = thd_drive.row_thd(thd_drive.read_drives(), drive)
    assert value <= thd.LIMIT_DB, f"{value:.1f} dB at {corner}"


@pytest.mark.parametrize("drive", thd_drive.DRIVES)
def test_buffered_full_scale_is_the_declared_one(drive):
    assert thd_drive.drive_full_scale(thd_drive.read_drives(), drive) >= synthesis.FULL_SCALE_VPP


# THE CHECKS

def test_row_level_just_past_the_limit_fails(tmp_path):
    found = thd_drive.read_drives(table(tmp_path / "t.csv", levels={("buf_4", "ss_cold"): levels(row=-59.99)}))
    assert thd_drive.row_thd(found, "buf_4") == ("ss_cold", pytest.approx(-59.99))
    assert thd_drive.row_thd(found, "buf_16")[1] == pytest.approx(-70)


@pytest.mark.parametrize("first, second", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_worst_corner_in_either_order(tmp_path, first, second):
    changes = {("buf_16", first): levels(row=-62.0), ("buf_16", second): levels(row=-66.0)}
    found = thd_drive.read_drives(table(tmp_path / "t.csv", levels=changes))
    assert thd_drive.row_thd(found, "buf_16") == (first, pytest.approx(-62.0))


def test_full_scale_falls_with_a_step_that_fails(tmp_path):
    found = thd_drive.read_drives(table(tmp_path / "t.csv", levels={("buf_4", "tt"): levels(full=0.5)}))
    assert thd_drive.drive_full_scale(found, "buf_4") == pytest.approx(0.5)
    assert thd_drive.drive_full_scale(found, "buf_16") == pytest.approx(0.8)


def test_no_full_scale_when_the_row_level_fails(tmp_path):
    found = thd_drive.read_drives(table(tmp_path / "t.csv", levels={("buf_4", "ff_hot"): levels(row=-55.0)}))
    assert thd_drive.drive_full_scale(found, "buf_4") == 0.0


def test_missing_table_fails(tmp_path):
    with pytest.raises(SimulationError, match="no clock drive table"):
        thd_drive.read_drives(tmp_path / "none.csv")


def test_missing_drive_fails(tmp_path):
    found = {("buf_4", corner): levels() for corner in thd.TABLE_CORNERS}
    with pytest.raises(SimulationError, match="no rows of the drive buf_16"):
        thd_drive.read_drives(write(tmp_path / "t.csv", found))


def test_unknown_drive_fails(tmp_path):
    path = table(tmp_path / "t.csv")
    path.write_text(path.read_text().replace("\nbuf_4,", "\nbuf_nokit,", 1))
    with pytest.raises(SimulationError, match="unknown drive 'buf_nokit'"):
        thd_drive.read_drives(path)


def test_missing_step_fails(tmp_path):
    path = table(tmp_path / "t.csv")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("buf_16,tt,0.6")]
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
