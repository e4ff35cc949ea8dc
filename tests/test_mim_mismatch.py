from pathlib import Path

import pytest

from levsab.analysis import opamp_ac, spice
from levsab.analysis.spice import Corner, SimulationError

TT = Corner("tt", "tt", 27)
FIXTURE = Path(__file__).parent / "fixtures" / "signoff_tt_sample_1_header.spice"

SIDE_UM = 9.85
UNITS = 3
FREQUENCY_HZ = 1e6
NOMINAL_F = 200e-15             # 2 fF/um2 on the 10 um square that the kit grows a 9.85 um drawn unit to
SPREAD = 0.005                  # the kit's sigma for this unit is 0.047%


# SAMPLE HEADER

def model_line(line):
    """A header line with an include path cut to its part under the combined
    library, since PDK_ROOT may differ."""
    if line.startswith(".include "):
        return ".include " + line.split("/combined/", 1)[1]
    return line


def test_sample_header_is_signoffs():
    # signoff leaves a space after the seed, where its spice.options would go
    ours = [model_line(line) for line in TT.header(1.5, seed=1).splitlines()]
    theirs = [model_line(line.rstrip()) for line in FIXTURE.read_text().splitlines()]
    assert ours == theirs


def test_sample_header_names_its_seed():
    lines = TT.header(1.5, seed=40).splitlines()
    assert lines[0] == "* tt sample 40"
    assert ".param MC_MM_SWITCH=1" in lines and ".option seed=40" in lines
    assert lines.index(".option seed=40") == len(lines) - 3


def test_corner_header_has_no_seed():
    lines = TT.header(1.5).splitlines()
    assert lines[0] == "* tt" and ".param MC_MM_SWITCH=0" in lines
    assert not [line for line in lines if "seed" in line]


@pytest.mark.parametrize("seed", [0, -1, True, 1.0, "1"])
def test_bad_seed_fails(seed):
    with pytest.raises((ValueError, SimulationError), match="seed"):
        TT.header(1.5, seed=seed)


def test_sample_header_of_a_named_corner(tmp_path):
    path = opamp_ac.corner_header("tt", tmp_path, seed=2)
    assert path.read_text() == TT.header(1.5, seed=2)


def test_sample_header_of_a_missing_kit_fails():
    with pytest.raises(SimulationError, match="no combined model library for nokit"):
        TT.header(1.5, kit="nokit", seed=1)


# MIM UNITS UNDER MISMATCH

def deck(header):
    lines = [f"* {UNITS} MiM units of {SIDE_UM} um", header.rstrip()]
    for unit in range(UNITS):
        lines += [f"Vunit{unit} top{unit} 0 DC 0 AC 1",
                  f"Xunit{unit} top{unit} 0 sky130_fd_pr__cap_mim_m3_1 w={SIDE_UM} l={SIDE_UM}"]
    lines += [".control", "set num_threads=1", "set numdgt=10", f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}"]
    lines += [f"let unit{unit}_f = -imag(i(vunit{unit})) / (2 * pi * {FREQUENCY_HZ:g})" for unit in range(UNITS)]
    lines += ["print " + " ".join(f"unit{unit}_f" for unit in range(UNITS)), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitances(workdir, seed=None):
    """The units' capacitances in F under the header of tt, or of one sample at tt."""
    name = "corner" if seed is None else f"sample_{seed}"
    opamp_ac.kit_init(workdir)
    figures = spice.run(deck(TT.header(1.5, seed=seed)), workdir, name)
    found = [figures.get(f"unit{unit}_f") for unit in range(UNITS)]
    if None in found:
        raise SimulationError(f"ngspice printed {sorted(figures)}, not every unit of the {name} deck")
    return found


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("mim_mismatch")
    return {"corner": capacitances(workdir), "first": capacitances(workdir, 1),
            "again": capacitances(workdir / "again", 1), "second": capacitances(workdir, 2),
            "third": capacitances(workdir, 3)}


def test_corner_units_are_nominal(runs):
    assert runs["corner"][0] == pytest.approx(NOMINAL_F, rel=1e-6)
    assert len(set(runs["corner"])) == 1


def test_same_seed_repeats_exactly(runs):
    assert runs["again"] == runs["first"]


def test_other_seed_draws_other_values(runs):
    assert runs["second"] != runs["first"]
    assert all(second != first for second, first in zip(runs["second"], runs["first"]))


def test_each_unit_draws_its_own(runs):
    for name in ("first", "second", "third"):
        assert len(set(runs[name])) == UNITS


def test_samples_stay_near_nominal(runs):
    nominal = runs["corner"][0]
    for name in ("first", "second", "third"):
        for value in runs[name]:
            assert abs(value / nominal - 1) < SPREAD
