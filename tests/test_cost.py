import pytest

from levsab.analysis import cost, sweep
from levsab.analysis.spice import SimulationError
from levsab.blocks import biquad, opamp

HEADER = "netlist,corner,periods,seconds,ms_per_period\n"


def write(tmp_path, text):
    path = tmp_path / "cost.csv"
    path.write_text(text)
    return path


def test_table_reads_back(tmp_path):
    rows = cost.read(write(tmp_path, "# generated\n" + HEADER + "build/spice/biquad.spice,tt,80,24.0,300.0\n"))
    assert rows == [{"netlist": "build/spice/biquad.spice", "corner": "tt", "periods": 80.0, "seconds": 24.0,
                     "ms_per_period": 300.0}]


@pytest.mark.parametrize("text, message", [
    ("netlist,corner,periods,seconds\nx,tt,80,24\n", "no column ms_per_period"),
    (HEADER + "x,tt,80,fast,300\n", "garbled row"),
    (HEADER + "x,tt,80,24\n", "garbled row"),
    (HEADER, "no rows"),
])
def test_bad_table_fails(tmp_path, text, message):
    with pytest.raises(SimulationError, match=message):
        cost.read(write(tmp_path, text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(SimulationError, match="no cost table"):
        cost.read(tmp_path / "none.csv")


def test_committed_table_reads():
    row = cost.read(cost.TABLE)[0]
    assert row["ms_per_period"] == pytest.approx(1e3 * row["seconds"] / row["periods"], rel=1e-2)


def test_budget_by_hand(tmp_path):
    rows = cost.read(write(tmp_path, HEADER + "x,tt,100,30.0,300.0\n"))
    text = "\n".join(cost.record_lines(rows, noise_seconds=0.25))
    sweep_minutes = 7 * sweep.period_count() * 0.3 / 60
    assert f"| sweep | 7 | {sweep.period_count()} | {sweep_minutes:.1f} | in CI |" in text
    # 10 runs of 64 + 512 + 1 periods at 0.25 s
    assert "| noise at 512 samples, both parts at tt, ss_cold and ff_hot, one run elsewhere | 10 | 577 | 24.0 | in CI |" in text
    assert "| mismatch | 40 | 100 | 20.0 | planned |" in text
    total = cost.REST_CORE_MINUTES + sum(runs * periods * (0.25 if deck == "noise" else 0.3) / 60
                                         for _, runs, periods, built, deck in cost.benches() if built)
    assert f"The benches in CI come to {total:.0f} core-minutes, about {total / 2:.0f} minutes on two cores" in text


NOISE_HEADER = "corner,samples,seconds\n"


def test_noise_cost_by_hand(tmp_path):
    # tt runs both parts and every source at once: 3 runs of 64 + 2048 + 1 periods
    path = write(tmp_path, "# generated\n" + NOISE_HEADER + "ss_cold,2048,900\ntt,2048,1584.75\n")
    assert cost.noise_cost(path) == pytest.approx(1584.75 / (3 * 2113))
    assert cost.noise_cost(path, "ss_cold") == pytest.approx(900 / (2 * 2113))


@pytest.mark.parametrize("body, message", [
    ("tt,2048,slow\n", "garbled row"),
    ("tt,,900\n", "garbled row"),
    ("tt,2048,0\n", "no time"),
    ("ff_hot,2048,900\n", "no row for tt"),
])
def test_bad_noise_table_fails(tmp_path, body, message):
    with pytest.raises(SimulationError, match=message):
        cost.noise_cost(write(tmp_path, NOISE_HEADER + body))


def test_missing_noise_table_fails(tmp_path):
    with pytest.raises(SimulationError, match="no noise table"):
        cost.noise_cost(tmp_path / "none.csv")


def test_mosfets_by_hand():
    amplifier = [device for device in opamp.OpAmp().devices() if "fet" in device[-3]]
    loop = biquad.Biquad.from_design()
    switches = sum(len(pair.halves) * (2 if pair.form == "tgate" else 1) for pair in loop.loop_pct.switches)
    assert cost.mosfets("opamp") == len(amplifier)
    assert cost.mosfets("pct_c") == switches
    assert cost.mosfets() == len(amplifier) + 2 * switches + len(loop.devices())


SCHEMATIC_ROW = "build/spice/biquad.spice,tt,80,24.0,300.0\n"
EXTRACTED_ROW = "build/extracted/biquad.spice,tt,80,32.0,400.0\n"


@pytest.mark.parametrize("body", [SCHEMATIC_ROW + EXTRACTED_ROW, EXTRACTED_ROW + SCHEMATIC_ROW])
def test_budget_uses_the_extracted_row_in_either_order(tmp_path, body):
    rows = cost.read(write(tmp_path, HEADER + body))
    assert cost.budget_row(rows)["ms_per_period"] == 400.0
    text = "\n".join(cost.record_lines(rows, noise_seconds=0.25))
    sweep_minutes = 7 * sweep.period_count() * 0.4 / 60
    assert f"| sweep | 7 | {sweep.period_count()} | {sweep_minutes:.1f} | in CI |" in text
    assert "300 ms a period for build/spice/biquad.spice" in text
    assert "400 ms a period for build/extracted/biquad.spice" in text


def test_budget_without_an_extracted_row_uses_the_first(tmp_path):
    rows = cost.read(write(tmp_path, HEADER + SCHEMATIC_ROW + "build/spice/other.spice,tt,80,40.0,500.0\n"))
    assert cost.budget_row(rows)["ms_per_period"] == 300.0


def test_extracted_is_a_folder_not_a_word_in_a_name(tmp_path):
    rows = cost.read(write(tmp_path, HEADER + SCHEMATIC_ROW + "build/spice/not_extracted.spice,tt,80,40.0,500.0\n"))
    assert cost.budget_row(rows)["ms_per_period"] == 300.0


def test_budget_counts_the_record_that_signoff_runs():
    import tomllib

    config = tomllib.loads((cost.ROOT / "signoff" / "biquad.toml").read_text())
    command = next(bench["command"] for bench in config["bench"] if bench["name"] == "noise")
    words = command.split()
    assert words[words.index("--samples") + 1] == str(cost.CI_SAMPLES)
