import math

import numpy as np
import pytest

from levsab import synthesis
from levsab.analysis import sweep, thd
from levsab.analysis.spice import SimulationError

COUNT = thd.RECORD_CYCLES * thd.TONE_PERIODS


def tone(amplitudes, cycles=thd.RECORD_CYCLES, count=COUNT, seed=5):
    """Sum of harmonics {order: amplitude in V} of a tone of cycles cycles, with random phases, on 0.5 V."""
    phases = np.random.default_rng(seed).uniform(0, 2 * np.pi, max(amplitudes) + 1)
    index = np.arange(count)
    return 0.5 + sum(value * np.sin(2 * np.pi * order * cycles * index / count + phases[order])
                     for order, value in amplitudes.items())


def db(value):
    return 10 ** (value / 20)


# HAND FIGURES

def test_thd_of_known_harmonics():
    figures = thd.thd_figures(tone({1: 0.2, 2: 0.2 * db(-50), 3: 0.2 * db(-70)}), thd.RECORD_CYCLES)
    assert figures["thd_db"] == pytest.approx(10 * math.log10(10 ** -5 + 10 ** -7), abs=0.01)
    assert figures["h2_db"] == pytest.approx(-50, abs=0.01)
    assert figures["h3_db"] == pytest.approx(-70, abs=0.01)
    assert figures["out_vpp"] == pytest.approx(0.4, rel=1e-9)


def test_fundamental_and_harmonic_swapped_give_the_swapped_figure():
    figures = thd.thd_figures(tone({1: 0.2 * db(-50), 2: 0.2, 3: 0.2 * db(-70)}), thd.RECORD_CYCLES)
    assert figures["thd_db"] == pytest.approx(10 * math.log10((1 + 10 ** -7 / 10 ** -5 * 10 ** -5) / 10 ** -5),
                                              abs=0.01)
    assert figures["thd_db"] > 49


def test_seventh_harmonic_is_counted():
    assert thd.thd_figures(tone({1: 0.2, 7: 0.2 * db(-50)}), thd.RECORD_CYCLES)["thd_db"] == pytest.approx(-50, abs=0.01)


def test_harmonics_eight_and_up_are_left_out():
    figures = thd.thd_figures(tone({1: 0.2, 8: 0.02}), thd.RECORD_CYCLES)
    assert figures["thd_db"] < -200
    assert figures["residual_db"] < -200


# RECORDS THAT FAIL

def test_tone_not_coherent_with_the_record_fails():
    index = np.arange(COUNT)
    record = 0.5 + 0.2 * np.sin(2 * np.pi * 4.1 * index / COUNT)
    with pytest.raises(SimulationError, match="not coherent"):
        thd.thd_figures(record, thd.RECORD_CYCLES)


def test_unsettled_tone_fails():
    index = np.arange(COUNT)
    record = tone({1: 0.2}) + 0.2 * db(-30) * np.exp(-index / 5.6) * np.cos(2 * np.pi * index / thd.TONE_PERIODS)
    with pytest.raises(SimulationError, match="not settled"):
        thd.thd_figures(record, thd.RECORD_CYCLES)


@pytest.mark.parametrize("margin", [-0.5, 0.5])
def test_residual_at_its_limit(margin):
    index = np.arange(COUNT)
    record = tone({1: 0.2}) + 0.2 * db(thd.RESIDUAL_DB + margin) * np.sin(2 * np.pi * 5 * index / COUNT)
    if margin < 0:
        assert thd.thd_figures(record, thd.RECORD_CYCLES)["residual_db"] == pytest.approx(thd.RESIDUAL_DB + margin,
                                                                                          abs=0.01)
    else:
        with pytest.raises(SimulationError, match="not coherent"):
            thd.thd_figures(record, thd.RECORD_CYCLES)


@pytest.mark.parametrize("record", [np.full(COUNT, math.nan), np.zeros((2, COUNT)), np.full(COUNT, 0.5),
                                    np.zeros(40), "samples"])
def test_missing_or_garbled_record_fails(record):
    with pytest.raises(SimulationError):
        thd.thd_figures(record, thd.RECORD_CYCLES)


@pytest.mark.parametrize("cycles", [0, 2.0, True, "4"])
def test_cycles_must_be_whole(cycles):
    with pytest.raises(SimulationError):
        thd.thd_figures(tone({1: 0.2}), cycles)


# DECK

def test_record_is_the_last_four_cycles_of_the_tone():
    cycles = thd.SETTLE_CYCLES + thd.RECORD_CYCLES
    count = sweep.period_count((thd.TONE_PERIODS,), cycles)
    start, end = thd.record_window(count, cycles)
    assert end - start == COUNT
    assert (start + 1, end) == (sweep.LEAD_PERIODS + cycles * thd.TONE_PERIODS - COUNT,
                                sweep.LEAD_PERIODS + cycles * thd.TONE_PERIODS - 1)
    assert start + 1 - sweep.LEAD_PERIODS == thd.SETTLE_CYCLES * thd.TONE_PERIODS


def test_record_past_the_run_fails():
    cycles = thd.SETTLE_CYCLES + thd.RECORD_CYCLES
    count = sweep.period_count((thd.TONE_PERIODS,), cycles)
    assert thd.record_window(count - 1, cycles)[1] == count - 2
    with pytest.raises(SimulationError, match="not inside"):
        thd.record_window(count - 2, cycles)


def test_record_without_its_settling_cycles_fails():
    cycles = thd.SETTLE_CYCLES + thd.RECORD_CYCLES - 1
    with pytest.raises(SimulationError, match="not inside"):
        thd.record_window(sweep.period_count((thd.TONE_PERIODS,), cycles), cycles)


def test_tone_is_80_khz():
    assert sweep.FS / thd.TONE_PERIODS == pytest.approx(80e3)


@pytest.mark.parametrize("gain, runs", [(1.0, 1), (0.985, 1), (1.015, 1), (0.975, 2), (1.025, 2), (0.97, 2),
                                        (1.03, 2)])
def test_level_is_rescaled_once(monkeypatch, tmp_path, gain, runs):
    asked = []

    def record(header, netlist, workdir, ports, vdd, amplitude, name, drive, load, max_step_ns, timeout_s, lean):
        asked.append(amplitude)
        assert drive == "ideal" and load is None and max_step_ns == sweep.MAX_STEP_NS and not lean
        return tone({1: amplitude * gain})

    monkeypatch.setattr(thd, "tone_record", record)
    figures = thd.level_figures("h", "n", tmp_path, {}, 1.5, 1.0, 0.4, "thd")
    assert figures["runs"] == runs and len(asked) == runs
    assert figures["out_vpp"] == pytest.approx(0.4, rel=thd.LEVEL_TOLERANCE)


def test_level_missed_twice_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(thd, "tone_record", lambda *args: tone({1: 0.1}))
    with pytest.raises(SimulationError, match="after a rescaled run"):
        thd.level_figures("h", "n", tmp_path, {}, 1.5, 1.0, 0.4, "thd")


def test_level_missed_twice_is_kept_for_the_table(monkeypatch, tmp_path):
    monkeypatch.setattr(thd, "tone_record", lambda *args: tone({1: 0.1}))
    figures = thd.level_figures("h", "n", tmp_path, {}, 1.5, 1.0, 0.4, "thd", strict=False)
    assert figures["runs"] == 2 and figures["out_vpp"] == pytest.approx(0.2)


def test_missing_net_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    netlist = tmp_path / "biquad.spice"
    netlist.write_text(".subckt biquad vin vout vdd vss\n.ends biquad\n")
    with pytest.raises(SimulationError, match="lacks the port"):
        thd.measure(header, netlist, tmp_path / "run", corner="tt")


def test_command_without_a_corner_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert thd.main(["--header", "h.spice", "--netlist", "n.spice"]) == 2
    assert "thd: no corner" in capsys.readouterr().err


def test_command_passes_its_corner(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    monkeypatch.setattr(thd, "measure", lambda header, netlist, workdir, vdd, corner:
                        {"thd_db": -70.0, "corner_is_ss_cold": float(corner == "ss_cold")})
    assert thd.main(["--header", "h.spice", "--netlist", "n.spice", "--workdir", str(tmp_path)]) == 0
    assert capsys.readouterr().out == "thd_db = -70\ncorner_is_ss_cold = 1\n"


def test_command_with_a_figure_that_is_not_a_number_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(thd, "measure", lambda *args, **kwargs: {"thd_db": math.nan})
    assert thd.main(["--header", "h.spice", "--netlist", "n.spice", "--workdir", str(tmp_path)]) == 1
    assert "thd_db is not a number" in capsys.readouterr().err


# FULL-SCALE TABLE

def write_table(tmp_path, found, out=None):
    path = tmp_path / "thd_full_scale.csv"
    rows = [{"corner": corner, "vpp": f"{vpp:.1f}", "out_vpp": f"{(out or {}).get((corner, vpp), vpp):.4g}",
             "thd_db": f"{value:.4g}", "h2_db": "-90", "h3_db": "-90", "residual_db": "-100", "runs": "1",
             "seconds": "1"}
            for corner, levels in found.items() for vpp, value in levels.items()]
    thd.table.write(path, "generated", thd.TABLE_COLUMNS, rows)
    return path


def levels(over_from=None, worst=-70.0):
    return {vpp: (-50.0 if over_from is not None and vpp >= over_from else worst) for vpp in thd.steps()}


def entries(found, out=None):
    """The table as read_table gives it, each output at its step unless out names another."""
    return {corner: {vpp: {"thd_db": value, "out_vpp": (out or {}).get((corner, vpp), vpp)}
                     for vpp, value in levels.items()} for corner, levels in found.items()}


def test_steps_start_at_the_row_level():
    assert thd.steps() == [0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0]


@pytest.mark.parametrize("first, second", [(0.8, 0.6), (0.6, 0.8)])
def test_full_scale_is_set_by_the_worst_corner_in_either_order(first, second):
    found = {"tt": levels(), "ss_cold": levels(first), "ff_hot": levels(second)}
    assert thd.full_scale(entries(found)) == pytest.approx(0.5)


def test_full_scale_at_the_limit_and_just_past_it():
    found = {corner: levels() for corner in thd.TABLE_CORNERS}
    found["ss_cold"][0.9] = thd.LIMIT_DB
    found["ss_cold"][1.0] = thd.LIMIT_DB + 0.01
    assert thd.full_scale(entries(found)) == pytest.approx(0.9)


def test_full_scale_stops_at_the_first_step_over():
    found = {corner: levels() for corner in thd.TABLE_CORNERS}
    found["tt"][0.6] = -59.0
    assert thd.full_scale(entries(found)) == pytest.approx(0.5)


@pytest.mark.parametrize("out, largest", [(0.8 * (1 - thd.LEVEL_TOLERANCE) + 1e-6, 1.0),
                                          (0.8 * (1 - thd.LEVEL_TOLERANCE) - 1e-4, 0.7)])
def test_step_whose_output_missed_its_level_does_not_hold(out, largest):
    found = {corner: levels() for corner in thd.TABLE_CORNERS}
    assert thd.full_scale(entries(found, {("ff_hot", 0.8): out})) == pytest.approx(largest)


def test_no_step_holding_fails():
    found = {corner: levels(0.4) for corner in thd.TABLE_CORNERS}
    with pytest.raises(SimulationError, match="no step holds"):
        thd.full_scale(entries(found))


def test_table_reads_back(tmp_path):
    found = thd.read_table(write_table(tmp_path, {corner: levels(0.9) for corner in thd.TABLE_CORNERS}))
    assert found["ff_hot"][0.9] == {"thd_db": -50.0, "out_vpp": 0.9} and found["tt"][0.8]["thd_db"] == -70.0


def test_table_without_a_step_fails(tmp_path):
    found = {corner: levels() for corner in thd.TABLE_CORNERS}
    del found["ss_cold"][0.7]
    with pytest.raises(SimulationError, match="no row for ss_cold at 0.7 Vpp"):
        thd.read_table(write_table(tmp_path, found))


def test_table_with_another_corner_fails(tmp_path):
    found = {corner: levels() for corner in thd.TABLE_CORNERS}
    found["nokit_corner"] = levels()
    with pytest.raises(SimulationError, match="nokit_corner"):
        thd.read_table(write_table(tmp_path, found))


def test_garbled_table_fails(tmp_path):
    path = write_table(tmp_path, {corner: levels() for corner in thd.TABLE_CORNERS})
    path.write_text(path.read_text().replace("tt,0.5,0.5,-70", "tt,0.5,0.5,clean"))
    assert "clean" in path.read_text()
    with pytest.raises(SimulationError, match="garbled"):
        thd.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(SimulationError, match="no full-scale table"):
        thd.read_table(tmp_path / "none.csv")


@pytest.mark.parametrize("first, second, worst", [(-65.0, -62.0, "ff_hot"), (-62.0, -65.0, "ss_cold")])
def test_record_gives_the_declared_full_scale(tmp_path, first, second, worst):
    found = {"tt": levels(), "ss_cold": levels(0.9), "ff_hot": levels()}
    found["ss_cold"][0.8], found["ff_hot"][0.8] = first, second
    text = "\n".join(thd.record_lines(write_table(tmp_path, found), declared=0.8))
    assert "The full scale is 0.8 Vpp" in text and f"the worst -62.0 dB at {worst}" in text
    assert "At 0.9 Vpp it does not hold at ss_cold." in text


def test_record_gives_a_missed_level(tmp_path):
    path = write_table(tmp_path, {"tt": levels(), "ss_cold": levels(), "ff_hot": levels()}, {("tt", 1.0): 0.9})
    text = "\n".join(thd.record_lines(path, declared=0.9))
    assert "| -70.0 at 0.900 Vpp |" in text and "At 1.0 Vpp it does not hold at tt." in text


def test_record_fails_when_the_declared_full_scale_is_not_the_table_s(tmp_path):
    path = write_table(tmp_path, {"tt": levels(), "ss_cold": levels(0.9), "ff_hot": levels()})
    with pytest.raises(SimulationError, match="declares 0.9"):
        thd.record_lines(path, declared=0.9)


def test_committed_table_gives_the_declared_full_scale():
    assert thd.full_scale(thd.read_table()) == pytest.approx(synthesis.FULL_SCALE_VPP)


def test_the_bench_takes_the_declared_full_scale(monkeypatch, tmp_path):
    asked = []
    monkeypatch.setattr(thd.sweep, "checked_ports", lambda header, netlist: {})
    monkeypatch.setattr(thd, "tone_gain", lambda text, corner: 1.0)
    monkeypatch.setattr(thd, "level_figures", lambda *args, **kwargs: asked.append(args[6]) or
                        {"thd_db": -70.0, "out_vpp": args[6], "h2_db": -71.0, "h3_db": -80.0, "residual_db": -90.0,
                         "runs": 1})
    netlist = tmp_path / "biquad.spice"
    netlist.write_text("* stand-in\n")
    monkeypatch.setattr(synthesis, "FULL_SCALE_VPP", 0.6)
    figures = thd.measure("header.spice", netlist, tmp_path, corner="tt", reduce=False)
    assert asked == [thd.ROW_VPP, 0.6]
    assert figures["full_scale_vpp"] == 0.6 and figures["runs"] == 2
