import pytest

from levsab.analysis import clocks, pct_cancel


def pulse(line):
    words = line[line.index("PULSE(") + 6:line.index(")")].split()
    low, high = float(words[0]), float(words[1])
    delay, rise, fall, width, period = (float(word.rstrip("n")) for word in words[2:])
    return low, high, delay, rise, fall, width, period


def level_at(line, time):
    """Level of a PULSE source at time, in ns."""
    low, high, delay, rise, fall, width, period = pulse(line)
    local = (time - delay) % period if time >= delay else -1
    if local < 0:
        return low
    if local < rise:
        return low + (high - low) * local / rise
    if local < rise + width:
        return high
    if local < rise + width + fall:
        return high - (high - low) * (local - rise - width) / fall
    return low


@pytest.fixture
def sources():
    return {line.split()[1]: line for line in clocks.clock_sources(1.5)}


# TIMING

def test_phases_and_dead_zones(sources):
    for name in ("e", "o"):
        low, high, delay, rise, fall, width, period = pulse(sources[name])
        assert (low, high, rise, fall, period) == (0, 1.5, 1, 1, 500)
        assert width + (rise + fall) / 2 == pytest.approx(230)        # high between the 50% points
    e_fall = clocks.fall_ns("e", 0) + 0.5
    o_rise = clocks.rise_ns("o") + 0.5
    o_fall = clocks.fall_ns("o", 0) + 0.5
    assert o_rise - e_fall == pytest.approx(20)
    assert clocks.rise_ns("e") + 500.5 - o_fall == pytest.approx(20)


def test_phases_never_overlap(sources):
    for step in range(0, 1000 * 4):
        time = step * 0.25
        assert min(level_at(sources["e"], time), level_at(sources["o"], time)) == 0, time


def test_complements_mirror(sources):
    for name in ("e", "o", "ea", "oa"):
        for step in range(0, 4000):
            time = step * 0.25
            assert level_at(sources[name], time) + level_at(sources[f"{name}_b"], time) == pytest.approx(1.5)


@pytest.mark.parametrize("phase", ["e", "o"])
def test_advanced_phase_done_before_its_phase_moves(sources, phase):
    for period in range(3):
        advanced_done = clocks.fall_ns(phase, period, advanced=True) + clocks.EDGE_NS
        plain_starts = clocks.fall_ns(phase, period)
        assert plain_starts - advanced_done >= clocks.SETTLE_GAP_NS
        assert level_at(sources[f"{phase}a"], advanced_done) == 0
        assert level_at(sources[phase], plain_starts) == 1.5
        assert level_at(sources[f"{phase}_b"], plain_starts) == 0


def test_advanced_phase_rises_with_its_phase(sources):
    assert pulse(sources["ea"])[2] == pulse(sources["e"])[2]
    assert pulse(sources["oa"])[2] == pulse(sources["o"])[2]


def test_start_shifts_every_edge():
    early = {line.split()[1]: pulse(line) for line in clocks.clock_sources(1.5)}
    late = {line.split()[1]: pulse(line) for line in clocks.clock_sources(1.5, start_ns=10)}
    for name in clocks.SIGNALS:
        assert late[name][2] == early[name][2] + 10


# BENCH NETS

def test_pct_bench_uses_the_clock_function(monkeypatch):
    called = []
    monkeypatch.setattr(clocks, "clock_sources", lambda *args: called.append(args) or ["* clocks"])
    pct_cancel.clock_sources(1.5)
    assert called == [(1.5, pct_cancel.CLOCK_NETS, pct_cancel.SAMPLE_AT_NS)]


def test_unknown_signal_fails():
    with pytest.raises(clocks.ClockError, match="unknown clock signal"):
        clocks.clock_sources(1.5, {"join": "ja"})
    with pytest.raises(clocks.ClockError, match="unknown phase"):
        clocks.rise_ns("x")
    with pytest.raises(clocks.ClockError, match="no clock nets"):
        clocks.clock_sources(1.5, {})


def test_advance_too_short_fails(monkeypatch):
    monkeypatch.setattr(clocks, "ADVANCE_NS", clocks.EDGE_NS + clocks.SETTLE_GAP_NS - 0.1)
    with pytest.raises(clocks.ClockError, match="not done"):
        clocks.clock_sources(1.5)
    monkeypatch.setattr(clocks, "ADVANCE_NS", clocks.EDGE_NS + clocks.SETTLE_GAP_NS)
    clocks.clock_sources(1.5)


def test_overlapping_phases_fail(monkeypatch):
    monkeypatch.setattr(clocks, "PHASE_NS", 248.1)
    with pytest.raises(clocks.ClockError, match="overlap"):
        clocks.clock_sources(1.5)
