import pytest

from levsab import synthesis
from levsab.analysis import fit, spice, sweep, sweep_methods
from levsab.analysis.spice import SimulationError
from levsab.blocks import biquad


def printed_run(counts=None, offset=0.0):
    cycles = sweep_methods.cycles()
    plan = tuple(fit.Tone(periods, count, sweep.AMPLITUDE_V) for periods, count in zip(sweep_methods.PLAN, cycles))
    plan += (fit.Tone(4, 1, 0.0),)                  # the deck runs one period past the last tone
    inputs, outputs = fit.synthetic_run(counts or synthesis.design().counts, plan,
                                        lead_periods=sweep.LEAD_PERIODS, offset=offset)
    count = sweep.period_count(sweep_methods.PLAN, cycles)
    printed = {"y_0": outputs[0] + sweep.VCM}
    for index in range(1, count):
        printed[f"y_{index}"] = outputs[index] + sweep.VCM
        printed[f"x_{index}"] = inputs[index] + sweep.VCM
    return printed, count


def test_cycles_leave_the_settling_periods():
    for (first, periods, length), count in zip(sweep.tones(sweep_methods.PLAN, sweep_methods.cycles()), sweep_methods.cycles()):
        assert length - sweep_methods.READ_CYCLES * periods >= sweep_methods.SETTLE_PERIODS
        assert length - (sweep_methods.READ_CYCLES + 1) * periods < sweep_methods.SETTLE_PERIODS
    assert sweep_methods.cycles((50, 12)) == (4, 7)


def test_methods_agree_on_the_ideal_run():
    printed, count = printed_run(offset=2e-3)
    figures = sweep_methods.both_methods(*sweep.samples(printed, count))
    assert abs(figures["f0_methods_pct"]) < 0.01
    assert abs(figures["q_methods_pct"]) < 0.01
    assert figures["f0_khz"] == pytest.approx(synthesis.design().f0 / 1e3, rel=1e-6)


def test_methods_part_when_the_loop_changes_mid_run():
    """D 20% larger in the second half of the run: the whole-run fit averages
    both circuits, the sine fits see mostly the second, so the methods disagree."""
    counts = dict(synthesis.design().counts)
    first, count = printed_run(counts)
    counts["D"] = counts["D"] * 1.2
    second, _ = printed_run(counts)
    half = count // 2
    mixed = {name: (first if int(name.split("_")[1]) < half else second)[name] for name in first}
    figures = sweep_methods.both_methods(*sweep.samples(mixed, count))
    assert abs(figures["f0_methods_pct"]) > 0.5


def test_too_little_settling_fails():
    """The tones of 20 and 12 periods have exactly SETTLE_PERIODS before their read cycles."""
    printed, count = printed_run()
    samples = sweep.samples(printed, count)
    sweep_methods.both_methods(*samples, counts=sweep_methods.cycles(), settle=sweep_methods.SETTLE_PERIODS)
    with pytest.raises(SimulationError, match="20 periods has 60 periods to settle"):
        sweep_methods.both_methods(*samples, counts=sweep_methods.cycles(), settle=sweep_methods.SETTLE_PERIODS + 1)


def test_measure_on_a_printed_run(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    netlist = tmp_path / "biquad.spice"
    netlist.write_text(biquad.netlist(biquad.Biquad.from_design()))
    printed, count = printed_run()
    assert count == sweep.period_count(sweep_methods.PLAN, sweep_methods.cycles())
    monkeypatch.setattr(spice, "run", lambda *args: printed)
    figures = sweep_methods.measure(header, netlist, tmp_path)
    assert abs(figures["q_methods_pct"]) < 0.01


def test_missing_sample_fails(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    netlist = tmp_path / "biquad.spice"
    netlist.write_text(biquad.netlist(biquad.Biquad.from_design()))
    printed, count = printed_run()
    del printed[f"x_{count - 5}"]
    monkeypatch.setattr(spice, "run", lambda *args: printed)
    with pytest.raises(SimulationError, match=f"x_{count - 5}"):
        sweep_methods.measure(header, netlist, tmp_path)
