import math
from pathlib import Path

import numpy as np
import pytest

from levsab import synthesis
from levsab.analysis import clocks, noise, noise_sources, spice, sweep
from levsab.analysis.spice import SimulationError

CASES = Path(__file__).parent / "cases"
FLAT = CASES / "noise_flat.spice"
KT_300 = synthesis.BOLTZMANN * 300.0


@pytest.fixture
def flat():
    return FLAT.read_text()


def cell_body(text):
    return text[text.index(".subckt biquad"):text.index(".ends biquad")]


# SOURCE TIMING

def test_every_source_steps_in_the_middle_of_each_dead_zone():
    first, last = noise_sources.dead_zone_ns(sweep.START_NS)
    delay = noise_sources.step_delay(sweep.START_NS)
    assert delay == pytest.approx((first + last) / 2)
    for step in range(4):
        time = delay + step * noise_sources.STEP_NS
        zone_start = first + (step // 2) * clocks.PERIOD_NS + (step % 2) * clocks.O_DELAY_NS
        assert zone_start + noise_sources.GUARD_NS <= time <= zone_start + (last - first) - noise_sources.GUARD_NS


@pytest.mark.parametrize("width, fits", [(2 * noise_sources.GUARD_NS, True), (2 * noise_sources.GUARD_NS - 0.01, False)])
def test_dead_zone_at_its_least(monkeypatch, width, fits):
    monkeypatch.setattr(noise_sources, "dead_zone_ns", lambda start_ns=0.0: (281.0, 281.0 + width))
    if fits:
        assert noise_sources.step_delay() == pytest.approx(281.0 + width / 2)
    else:
        with pytest.raises(SimulationError, match="no room"):
            noise_sources.step_delay()


def test_every_source_of_a_copy_steps_at_one_instant(flat):
    delay = noise_sources.step_delay(sweep.START_NS)
    moved, ktc, _ = noise.series_sources(flat, 27, "typical", delay)
    _, amplifier, _ = noise.opamp_input_source(moved, 12e-9, 20e6, 15e3, delay)
    steps = {line.split("trrandom(")[1].split()[2] for line in ktc + amplifier if "trrandom" in line}
    assert steps == {f"{delay:.4g}n"}


def test_phase_source_holds_a_phase():
    line = noise_sources.phase_source("x", "a", "b", 1e-4, 283)
    assert line == "Vx a b dc 0 trrandom(2 250n 283n 1.000000e-04 0)"


@pytest.mark.parametrize("sigma", [-1e-6, math.nan, math.inf])
def test_bad_sigma_fails(sigma):
    with pytest.raises(SimulationError):
        noise_sources.phase_source("x", "a", "b", sigma, 283)


# SOURCE SIZES AGAINST HAND FIGURES

def test_ktc_of_200_ff_at_300_k():
    # sqrt(1.380649e-23 * 300 / 200e-15) = 143.9 uV
    assert noise_sources.ktc_sigma(200e-15, 300 - 273.15) == pytest.approx(143.9e-6, rel=1e-3)


@pytest.mark.parametrize("farads", [0.0, -1e-15, math.nan])
def test_ktc_needs_a_capacitance(farads):
    with pytest.raises(SimulationError):
        noise_sources.ktc_sigma(farads, 27)


def test_sampled_opamp_noise_by_hand():
    # 10 nV/rtHz, 16 MHz, beta 0.35: sqrt(1e-16 * pi / 2 * 0.35 * 16e6) = 29.66 uV at the input
    assert noise_sources.sampled_opamp_sigma(10e-9, 16e6, 0.35) == pytest.approx(29.66e-6, rel=1e-3)
    # referred to the output it is the design record's figure
    output = noise_sources.sampled_opamp_sigma(10e-9, 16e6, 0.35) / 0.35
    assert output * 1e6 == pytest.approx(synthesis.sampled_opamp_noise_uvrms(10, 16), rel=1e-9)


@pytest.mark.parametrize("white, gbw, feedback", [(0, 16e6, 0.35), (1e-8, 0, 0.35), (1e-8, 16e6, 0), (1e-8, 16e6, 1.2)])
def test_opamp_source_needs_positive_figures(white, gbw, feedback):
    with pytest.raises(SimulationError):
        noise_sources.sampled_opamp_sigma(white, gbw, feedback)


def test_flicker_sections_sum_to_one_over_f():
    white, corner = 12e-9, 20e3
    for frequency in (3e3, 10e3, 30e3):
        total = sum(2 * noise.flicker_sigma(white, corner, pole) ** 2 * noise.STEP_NS * 1e-9
                    / (1 + (frequency / pole) ** 2) for pole in noise.FLICKER_POLES_HZ)
        assert total == pytest.approx(white ** 2 * corner / frequency, rel=0.15)


def test_flicker_corner_below_zero_fails():
    with pytest.raises(SimulationError):
        noise.flicker_sigma(1e-8, -1.0, 1e3)


# NETLIST EDITS

def test_every_capacitor_of_a_group_gets_the_source(flat):
    delays = noise_sources.step_delay()
    text, sources, totals = noise.series_sources(flat, 27, "typical", delays)
    body = cell_body(text)
    assert "X1 a_sum noise_a sky130_fd_pr__cap_mim_m3_1" in body
    assert "C1 a_sum noise_a 1f" in body
    assert "X6 noise_gb g_n2" in body
    assert "X7 b_sum b_out" in body
    assert sources[0].startswith("Vktc_A noise_a a_out dc 0 trrandom(2 250n")
    assert totals["A"] == pytest.approx(200.0e-15 + 1e-15, rel=1e-3)
    sigma = float(sources[0].split()[-2])
    assert sigma == pytest.approx(math.sqrt(synthesis.BOLTZMANN * 300.15 / totals["A"]), rel=1e-5)


def test_sources_go_inside_the_block(flat):
    text = noise.with_sources(flat, ["Vtest a b 0"])
    assert "Vtest a b 0" in cell_body(text)


def test_capacitor_outside_the_cell_lines_fails(flat):
    nested = flat.replace("C1 a_sum a_out 1f", "Xwire a_sum a_out wire") + \
        ".subckt wire p q\nC1 p q 1f\n.ends wire\n"
    with pytest.raises(SimulationError, match="A \\(1 of 2\\)"):
        noise.series_sources(nested, 27, "typical", noise_sources.step_delay())


def test_missing_group_net_fails(flat):
    with pytest.raises(SimulationError, match="f_sum"):
        noise.series_sources(flat.replace("f_sum", "f_top"), 27, "typical", noise_sources.step_delay())


def test_block_missing_fails():
    with pytest.raises(SimulationError):
        noise.series_sources(".subckt other a b\n.ends other\n", 27, "typical", noise_sources.step_delay())


def test_opamp_gates_move_behind_the_source(flat):
    text, sources, gates = noise.opamp_input_source(flat, 12e-9, 20e6, 15e3, noise_sources.step_delay())
    assert gates == 1
    assert "X11 xopamp_first noise_inp xopamp_tail vdd" in cell_body(text)
    assert "X10 a_sum o vcm vss" in cell_body(text)
    assert sources[0].startswith("Vopamp_white noise_w0 vcm dc 0 trrandom")
    assert sources[-1] == "Eflicker_3 noise_inp noise_w3 flicker_out3 0 1"


def test_no_gate_on_vcm_fails(flat):
    with pytest.raises(SimulationError, match="no transistor"):
        noise.opamp_input_source(flat.replace("X11 xopamp_first vcm", "X11 xopamp_first sum"), 12e-9, 20e6, 15e3,
                                 noise_sources.step_delay())


def test_opamp_cut_from_the_block(flat):
    text = noise.opamp_netlist(flat)
    lines = text.splitlines()
    assert lines[0] == ".subckt opamp inp inn out ibias vdd vss"
    assert lines[-1] == ".ends opamp"
    body = "\n".join(lines[1:-1])
    assert "X11 xopamp_first inp xopamp_tail vdd" in body
    assert "X12 xopamp_diode inn xopamp_tail vdd" in body
    assert "X13 out xopamp_first vss vss" in body
    assert "X14 xopamp_comp out" in body
    assert "C2 xopamp_first vss 3f" in body
    assert "X10" not in body           # a switch
    assert "C3" not in body            # coupling to the array
    assert "C4" not in body            # between two ports, the block's own


def test_block_of_switches_only_fails(flat):
    switches = "\n".join(line for line in flat.splitlines() if not line.startswith(("X11", "X12", "X13", "X15")))
    with pytest.raises(SimulationError, match="no transistor outside its switches"):
        noise.opamp_netlist(switches)


def test_continuation_lines_fail(flat):
    with pytest.raises(SimulationError, match="continuation"):
        noise.opamp_netlist(flat.replace(" w=10 l=0.5", "\n+ w=10 l=0.5"))


# DECK AND SAMPLES

def test_samples_at_the_end_of_e():
    times = noise.sample_times_ns(lead=4, count=3)
    assert times == [clocks.fall_ns("e", period, start_ns=sweep.START_NS) for period in (4, 5, 6)]


def test_deck_records_the_samples(tmp_path):
    text = noise.deck(Path("h.spice"), Path("n.spice"), ["vin", "vout"], 1.5, lead=4, count=3)
    times = noise.sample_times_ns(lead=4, count=3)
    assert f"tran 500n {times[-1] + 10:g}n {times[0]:g}n 20n" in text
    assert "linearize v(vout)" in text and "wrdata samples.txt v(vout)" in text
    assert "Vin vin 0 0.5" in text


def write_samples(path, times_ns, values):
    lines = ["time v(vout)"] + [f"{time * 1e-9:.12e} {value:.9e}" for time, value in zip(times_ns, values)]
    path.write_text("\n".join(lines) + "\n")


def test_samples_read_back(tmp_path):
    times = noise.sample_times_ns(lead=4, count=3)
    write_samples(tmp_path / "samples.txt", times, [0.5, 0.501, 0.499])
    assert list(noise.read_samples(tmp_path / "samples.txt", lead=4, count=3)) == pytest.approx([0.5, 0.501, 0.499])


def test_short_record_fails(tmp_path):
    times = noise.sample_times_ns(lead=4, count=3)
    write_samples(tmp_path / "samples.txt", times[:2], [0.5, 0.5])
    with pytest.raises(SimulationError, match="2 samples, not 3"):
        noise.read_samples(tmp_path / "samples.txt", lead=4, count=3)


def test_samples_off_the_end_of_e_fail(tmp_path):
    times = [time + 5 for time in noise.sample_times_ns(lead=4, count=3)]
    write_samples(tmp_path / "samples.txt", times, [0.5, 0.5, 0.5])
    with pytest.raises(SimulationError, match="not at the end of e"):
        noise.read_samples(tmp_path / "samples.txt", lead=4, count=3)


def test_garbled_samples_fail(tmp_path):
    (tmp_path / "samples.txt").write_text("time v(vout)\n1e-6 0.5\n1.5e-6 nope\n")
    with pytest.raises(SimulationError):
        noise.read_samples(tmp_path / "samples.txt", lead=4, count=2)


def test_missing_samples_fail(tmp_path):
    with pytest.raises(SimulationError, match="wrote no"):
        noise.read_samples(tmp_path / "samples.txt")


# FIGURES

def test_tone_in_a_bin_by_hand():
    count = 2048
    index = np.arange(count)
    tone = 0.5 + 1e-3 * np.sin(2 * np.pi * 82 * index / count)      # 82 bins is 80.1 kHz
    assert noise.band_power(tone) == pytest.approx(0.5e-6, rel=1e-9)


def test_tone_below_the_band_is_left_out():
    count = 2048
    index = np.arange(count)
    tone = 1e-3 * np.sin(2 * np.pi * index / count)                 # one bin, 977 Hz
    assert noise.band_power(tone) == pytest.approx(0.0, abs=1e-15)


def test_white_samples_carry_their_variance():
    samples = np.random.default_rng(5).normal(0, 100e-6, 2048)
    inside = 1 - 2 / 2048                                           # bins 0 and 1 are out
    assert noise.band_power(samples) == pytest.approx(samples.var() * inside, rel=0.02)


@pytest.mark.parametrize("samples", [np.zeros(15), np.zeros(17), np.array([0.0] * 15 + [math.nan])])
def test_bad_records_fail(samples):
    with pytest.raises(SimulationError):
        noise.band_power(samples)


def test_parts_add_as_powers():
    figures = noise.part_figures({"ktc": (120e-6) ** 2, "opamp": (160e-6) ** 2})
    assert figures["vn_uvrms"] == pytest.approx(200.0)
    assert figures["ktc_uvrms"] == pytest.approx(120.0)
    assert figures["opamp_uvrms"] == pytest.approx(160.0)
    # 0.4 Vpp is 141.42 mVrms, so 200 uV is 57.0 dB, and twice the level is 6.02 dB more
    assert figures["dr_0p4_db"] == pytest.approx(56.99, abs=0.01)
    assert figures["dr_db"] == pytest.approx(56.99 + 20 * math.log10(synthesis.FULL_SCALE_VPP / 0.4), abs=0.01)


def test_sixty_db_at_141_uv():
    assert noise.dynamic_range_db(141.42e-6, 0.4) == pytest.approx(60.0, abs=1e-3)
    assert noise.dynamic_range_db(142e-6, 0.4) < 60 < noise.dynamic_range_db(141e-6, 0.4)


def test_dynamic_range_takes_the_design_s_full_scale(monkeypatch):
    monkeypatch.setattr(synthesis, "FULL_SCALE_VPP", 0.6)
    assert noise.dynamic_range_db(212.13e-6) == pytest.approx(60.0, abs=1e-3)


def test_missing_part_fails():
    with pytest.raises(SimulationError, match="opamp"):
        noise.part_figures({"ktc": 1e-8})


def test_silent_part_fails():
    with pytest.raises(SimulationError):
        noise.part_figures({"ktc": 1e-8, "opamp": 0.0})


# COMMAND

def test_command_without_netlist_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert noise.main([]) == 2


def test_command_without_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert noise.main(["--netlist", str(FLAT)]) == 2


def test_command_on_a_netlist_without_the_block_fails(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    other = tmp_path / "other.spice"
    other.write_text(".subckt other a b\n.ends other\n")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert noise.main(["--header", str(header), "--netlist", str(other), "--workdir", str(tmp_path)]) == 1
    assert "noise:" in capsys.readouterr().err


# CORNER TABLE IN THE DESIGN RECORD

CORNER_NAMES = ("tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
TABLE_HEADER = "corner,samples,vn_uvrms,dr_db,ktc_uvrms,ktc_hand_uvrms,opamp_uvrms,opamp_hand_uvrms,vn_all_uvrms\n"


def table(tmp_path, rows, together=None):
    """A corner table as make noise writes it: the parts at the part corners,
    every source beside them at tt (together, or the noise itself)."""
    path = tmp_path / "noise_corners.csv"
    body = ""
    for name, vn in rows.items():
        parts = ",120,125,150,140" if name in noise.TABLE_PART_CORNERS else ",,,,"
        every = (together or vn) if name in noise.ALL_CORNERS else ""
        body += f"{name},2048,{vn},{noise.dynamic_range_db(vn * 1e-6, 0.4):.4f}{parts},{every}\n"
    path.write_text("# generated\n" + TABLE_HEADER + body)
    return path


def test_table_reads_back(tmp_path):
    found = noise.read_table(table(tmp_path, {name: 200 for name in CORNER_NAMES}))
    assert found["ss_cold"]["vn_uvrms"] == 200
    assert found["ff_hot"]["opamp_hand_uvrms"] == 140


def test_table_leaves_the_parts_blank_outside_their_corners(tmp_path):
    found = noise.read_table(table(tmp_path, {name: 200 for name in CORNER_NAMES}))
    assert set(found["tt_hot"]) == {"vn_uvrms"}
    assert found["tt"]["vn_all_uvrms"] == 200


def test_table_without_a_part_at_a_part_corner_fails(tmp_path):
    path = table(tmp_path, {name: 200 for name in CORNER_NAMES})
    path.write_text(path.read_text().replace("ss_cold,2048,200,56.9897,120,", "ss_cold,2048,200,56.9897,,"))
    with pytest.raises(SimulationError, match="garbled row"):
        noise.read_table(path)


def test_table_without_the_every_source_run_at_tt_fails(tmp_path):
    path = table(tmp_path, {name: 200 for name in CORNER_NAMES})
    path.write_text(path.read_text().replace("120,125,150,140,200\n", "120,125,150,140,\n"))
    with pytest.raises(SimulationError, match="garbled row"):
        noise.read_table(path)


def test_table_without_a_corner_fails(tmp_path):
    with pytest.raises(SimulationError, match="no row for ff_hot"):
        noise.read_table(table(tmp_path, {name: 200 for name in CORNER_NAMES[:-1]}))


def test_garbled_table_fails(tmp_path):
    path = table(tmp_path, {name: 200 for name in CORNER_NAMES})
    path.write_text(path.read_text().replace("tt,2048,200", "tt,2048,quiet"))
    with pytest.raises(SimulationError, match="garbled"):
        noise.read_table(path)


def test_table_without_a_column_fails(tmp_path):
    path = table(tmp_path, {name: 200 for name in CORNER_NAMES})
    path.write_text(path.read_text().replace("opamp_hand_uvrms", "opamp_hand"))
    with pytest.raises(SimulationError, match="no column opamp_hand_uvrms"):
        noise.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(SimulationError, match="no noise table"):
        noise.read_table(tmp_path / "none.csv")


@pytest.mark.parametrize("first, second", [(180, 260), (260, 180)])
def test_record_names_the_noisiest_corner_in_either_order(tmp_path, first, second):
    rows = {name: 200 for name in CORNER_NAMES}
    rows.update({"tt_cold": first, "ff_cold": second})
    text = "\n".join(noise.record_lines(synthesis.design(), table(tmp_path, rows)))
    noisiest = "tt_cold" if first > second else "ff_cold"
    quietest = "ff_cold" if first > second else "tt_cold"
    assert f"the worst 260 uVrms at {noisiest}" in text
    assert f"at best ({quietest})" in text


def test_record_just_past_the_noise_row(tmp_path):
    rows = {name: 200 for name in CORNER_NAMES}
    rows["ss_hot"] = 601
    assert "The noise row fails at ss_hot." in "\n".join(noise.record_lines(synthesis.design(), table(tmp_path, rows)))


@pytest.mark.parametrize("noisiest, words", [(212.0, "holds 60 dB at every corner, the least 60.0 dB at ss_hot."),
                                             (212.3, "is under 60 dB at ss_hot, the least 60.0 dB at ss_hot.")])
def test_record_at_the_full_scale_s_60_db(tmp_path, monkeypatch, noisiest, words):
    monkeypatch.setattr(synthesis, "FULL_SCALE_VPP", 0.6)
    rows = {name: 200 for name in CORNER_NAMES}
    rows["ss_hot"] = noisiest
    text = "\n".join(noise.record_lines(synthesis.design(), table(tmp_path, rows)))
    assert f"The dynamic range at 0.6 Vpp {words}" in text
    assert "At 0.4 Vpp it reaches 57.0 dB at best (tt)" in text


@pytest.mark.parametrize("first, second, least", [(205.0, 210.0, "ff_cold"), (210.0, 205.0, "tt_cold")])
def test_record_names_the_least_dynamic_range_in_either_order(tmp_path, first, second, least):
    rows = {name: 200 for name in CORNER_NAMES}
    rows.update({"tt_cold": first, "ff_cold": second})
    text = "\n".join(noise.record_lines(synthesis.design(), table(tmp_path, rows)))
    assert f"{noise.dynamic_range_db(210e-6):.1f} dB at {least}." in text


# SEED

def test_header_without_a_seed_gets_one(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include models.spice\n.temp 27\n.param vdd=1.5\n")
    seeded = noise.seeded_header(header, tmp_path)
    assert seeded != header
    assert seeded.read_text() == "* tt\n.include models.spice\n.option seed=1\n.temp 27\n.param vdd=1.5\n"


def test_header_without_temp_gets_the_seed_last(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include models.spice\n")
    assert noise.seeded_header(header, tmp_path).read_text() == "* tt\n.include models.spice\n.option seed=1\n"


@pytest.mark.parametrize("line", [".option seed=1 ", ".options reltol=1e-3 seed = 7", ".OPTION SEED=3"])
def test_header_with_a_seed_is_kept(tmp_path, line):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n{line}\n")
    assert noise.seeded_header(header, tmp_path) == header


def test_missing_header_fails(tmp_path):
    with pytest.raises(OSError):
        noise.seeded_header(tmp_path / "none.spice", tmp_path)


# RUNS WITHOUT THEIR SOURCES

def test_equal_records_fail():
    record = np.linspace(0.49, 0.51, 64)
    with pytest.raises(SimulationError, match="ktc and opamp runs gave the same record"):
        noise.same_records({"ktc": record, "opamp": record.copy()})


def test_records_one_sample_apart_pass():
    record = np.linspace(0.49, 0.51, 64)
    other = record.copy()
    other[-1] += 1e-9
    noise.same_records({"ktc": record, "opamp": other, "all": other + 1e-9})


# SUPERPOSITION

@pytest.mark.parametrize("together, held", [(220.0, True), (180.0, True), (219.9, True), (180.1, True), (220.2, False), (179.8, False)])
def test_superposition_at_ten_percent(together, held):
    ratio, inside = noise.superposition({"corner": "tt", "vn_uvrms": "200", "vn_all_uvrms": str(together)})
    assert ratio == pytest.approx(together / 200)
    assert inside is held


@pytest.mark.parametrize("row", [{"corner": "tt", "vn_uvrms": "200", "vn_all_uvrms": ""},
                                 {"corner": "tt", "vn_uvrms": "200"},
                                 {"corner": "tt", "vn_uvrms": "200", "vn_all_uvrms": "loud"},
                                 {"corner": "tt", "vn_uvrms": "0", "vn_all_uvrms": "200"},
                                 {"corner": "tt", "vn_uvrms": "nan", "vn_all_uvrms": "200"}])
def test_superposition_without_two_noise_figures_fails(row):
    with pytest.raises(SimulationError):
        noise.superposition(row)


def test_record_gives_the_superposition_check(tmp_path):
    text = "\n".join(noise.record_lines(synthesis.design(), table(tmp_path, {name: 200 for name in CORNER_NAMES},
                                                                        210)))
    assert "read 210.0 uVrms against 200.0 uVrms for the parts added as powers, a ratio of 1.050, inside" in text


@pytest.mark.parametrize("together", [178, 230])
def test_record_of_a_table_past_the_superposition_check_fails(tmp_path, together):
    path = table(tmp_path, {name: 200 for name in CORNER_NAMES}, together)
    with pytest.raises(SimulationError, match="superposition check"):
        noise.record_lines(synthesis.design(), path)


def test_table_whose_parts_read_the_same_fails(tmp_path):
    path = table(tmp_path, {name: 200 for name in CORNER_NAMES})
    path.write_text(path.read_text().replace("ff_hot,2048,200,56.9897,120,125,150,", "ff_hot,2048,200,56.9897,150,125,150,"))
    with pytest.raises(SimulationError, match="two parts at ff_hot read the same"):
        noise.read_table(path)


def test_table_command_fails_outside_ten_percent(tmp_path, monkeypatch, capsys):
    source = table(tmp_path, {name: 200 for name in CORNER_NAMES}, 230)
    monkeypatch.setattr(noise, "corner_table", lambda *args, **kwargs: source.read_text())
    written = tmp_path / "written.csv"
    assert noise.main(["--table", str(written), "--netlist", "biquad.spice"]) == 1
    assert "superposition at tt: every source at once over the parts as powers 1.150 (outside 10%)" in \
        capsys.readouterr().out
    source.write_text(source.read_text().replace(",230\n", ",219\n"))
    assert noise.main(["--table", str(written), "--netlist", "biquad.spice"]) == 0


# RUN NAMES

@pytest.mark.parametrize("process", spice.PROCESSES)
def test_no_copy_shadows_a_kit_include(tmp_path, process):
    header = tmp_path / "header.spice"
    header.write_text(spice.Corner(process, process, 27).header(1.5))
    for run in ("ktc", "opamp", "all"):
        (tmp_path / noise.copy_name(run)).write_text("* copy\n")
    deck = f".include {header}\n.include {tmp_path / noise.copy_name('all')}\n"
    assert spice.shadowed_includes(deck, tmp_path / "all") == []
    (tmp_path / "all.spice").write_text("* the old name of the every-source copy\n")
    assert spice.shadowed_includes(deck, tmp_path / "all") == [(str(tmp_path / "all.spice"), "all.spice")]


def test_signoff_runs_the_parts_where_the_bench_does():
    from levsab.analysis import configuration
    rows = configuration.spec_rows()
    for name in ("noise_ktc", "noise_ktc_hand", "noise_opamp", "noise_opamp_hand"):
        assert tuple(rows[name]["corners"]) == noise.PART_CORNERS
