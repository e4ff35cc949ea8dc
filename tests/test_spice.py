import pytest

from levsab.analysis import spice
from levsab.analysis.spice import SimulationError

DIVIDER = ".subckt divider a b\nR1 a b {value}\n.ends divider\n"


def divider_deck(included):
    return (f"* divider\n.include {included}\n" + DIVIDER.format(value="2k")
            + "X1 1 0 divider\nI1 0 1 1m\n.control\nop\nlet level = v(1)\nprint level\n.endc\n.end\n")


# REDEFINITION

def test_run_with_one_definition_passes(tmp_path):
    included = tmp_path / "models.spice"
    included.write_text("* nothing defined\n")
    figures = spice.run(divider_deck(included), tmp_path / "run", "divider")
    assert figures["level"] == pytest.approx(2.0)


def test_run_whose_log_carries_a_redefinition_fails(tmp_path):
    included = tmp_path / "models.spice"
    included.write_text(DIVIDER.format(value="1k"))
    with pytest.raises(SimulationError, match="redefinition of .subckt divider"):
        spice.run(divider_deck(included), tmp_path / "run", "divider")


# KIT INCLUDES

def test_included_paths():
    text = ('.include /kit/a.spice\n.inc "b c.spice"\n.lib \'d.lib\' tt\n.lib tt\n.endl tt\n'
            '* .include e.spice\n  .INCLUDE f.spice\n')
    assert spice.included_paths(text) == ["/kit/a.spice", "b c.spice", "d.lib", "f.spice"]


@pytest.fixture
def kit(tmp_path):
    """A kit whose corner file includes a neighbour, a file one folder down and
    one one folder up, as the kit's corner files do."""
    corners = tmp_path / "kit" / "corners"
    (corners / "tt").mkdir(parents=True)
    (corners / "tt.spice").write_text('.include "all.spice"\n.include "tt/rf.spice"\n')
    (corners / "all.spice").write_text("* kit all\n")
    (corners / "tt" / "rf.spice").write_text('.include "../../models.spice"\n')
    (tmp_path / "kit" / "models.spice").write_text("* kit models\n")
    run = tmp_path / "work" / "run"
    run.mkdir(parents=True)
    header = tmp_path / "work" / "header.spice"
    header.write_text(f".include {corners / 'tt.spice'}\n")
    return tmp_path / "kit", header, run


def test_kit_relative_includes_follow_the_kit(kit):
    root, _, _ = kit
    assert spice.kit_relative_includes(root / "corners" / "tt.spice") == {
        "all.spice", "tt/rf.spice", "../../models.spice"}


def test_no_shadow_in_a_clean_run_folder(kit):
    root, header, run = kit
    assert spice.shadowed_includes(f".include {header}\n", run, root) == []


@pytest.mark.parametrize("place", ["beside the header", "in the run folder"])
def test_file_of_a_kit_name_shadows(kit, place):
    root, header, run = kit
    folder = header.parent if place == "beside the header" else run
    (folder / "tt").mkdir()
    (folder / "tt" / "rf.spice").write_text("* not the kit's\n")
    assert spice.shadowed_includes(f".include {header}\n", run, root) == [(str(folder / "tt" / "rf.spice"),
                                                                            "tt/rf.spice")]


def test_shadows_in_both_places_are_all_given(kit):
    root, header, run = kit
    (header.parent / "all.spice").write_text("* every source\n")
    (run / "all.spice").write_text("* every source\n")
    assert [name for name, _ in spice.shadowed_includes(f".include {header}\n", run, root)] == sorted(
        [str(header.parent / "all.spice"), str(run / "all.spice")])


def test_file_on_the_sourcepath_shadows(kit, tmp_path, monkeypatch):
    root, header, run = kit
    startup = tmp_path / "startup"
    startup.mkdir()
    project = tmp_path / "project"
    project.mkdir()
    (startup / ".spiceinit").write_text(f"set num_threads=1\nsetcs sourcepath = ( $sourcepath '{project}' )\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(startup))
    assert spice.shadowed_includes(f".include {header}\n", run, root) == []
    (project / "all.spice").write_text("* stray copy\n")
    assert spice.shadowed_includes(f".include {header}\n", run, root) == [(str(project / "all.spice"), "all.spice")]


def test_guard_without_the_kit_root_fails(kit, monkeypatch):
    _, header, run = kit
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT is not set"):
        spice.shadowed_includes(f".include {header}\n", run)


def test_missing_kit_file_fails(kit):
    root, _, _ = kit
    with pytest.raises(SimulationError, match="cannot read the kit file"):
        spice.kit_relative_includes(root / "corners" / "absent.spice")


def test_run_fails_before_ngspice_on_a_shadow(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    header = tmp_path / "header.spice"
    header.write_text(spice.Corner("tt", "tt", 27).header(1.5))
    (tmp_path / "all.spice").write_text("* every source\n")
    monkeypatch.setattr(spice.shutil, "which", lambda name: "/usr/bin/ngspice")
    with pytest.raises(SimulationError, match="all.spice would be read for the kit's include of all.spice"):
        spice.run(f"* deck\n.include {header}\n.end\n", tmp_path / "run", "deck")
    assert not (tmp_path / "run" / "deck.sp").exists()


# SUBCIRCUIT SPAN

@pytest.mark.parametrize("lines", [
    [".subckt", ".subckt biquad a b", "R1 a b 1k", ".ends biquad"],
    [".subckt biquad a b", "R1 a b 1k", ".ends biquad", ".SUBCKT"],
    [".subckt", "R1 a b 1k", ".ends"],
])
def test_subckt_span_fails_clearly_on_a_bare_subckt_line(lines):
    with pytest.raises(SimulationError, match=r"line \d+: .subckt without a name"):
        spice.subckt_span(lines, "biquad")


def test_subckt_span_fails_on_a_second_definition_after_the_first_ends():
    lines = [".subckt biquad a b", "R1 a b 1k", ".ends biquad", ".subckt biquad a b", ".ends biquad"]
    with pytest.raises(SimulationError, match="defined twice"):
        spice.subckt_span(lines, "biquad")


# RECORDS OF SAMPLES

@pytest.mark.parametrize("values", [[], [0.5, float("nan")], [0.5, float("inf")], [0.5, "rail"], None, [[0.5, 0.6]]])
def test_record_that_is_not_finite_numbers_fails(values):
    with pytest.raises(spice.SimulationError, match="^vout is not a sequence of numbers"):
        spice.finite_sequence(values, "vout")


def test_record_of_numbers_reads_as_floats():
    assert spice.finite_sequence([1, 0.5], "vout").tolist() == [1.0, 0.5]
