import json
import math
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from levsab import datasheet
from levsab.analysis import configuration

ROOT = Path(__file__).parent.parent
RUN = Path(__file__).parent / "cases" / "datasheet_run"    # files of the signoff run at e5797f4
LIMITS = ROOT / "signoff" / "biquad.limits.toml"


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(RUN / "report.json", folder / "report.json")
    shutil.copy(RUN / "values.csv", folder / "spec" / "values.csv")
    shutil.copy(RUN / "table.md", folder / "spec" / "table.md")
    return folder


def drop_lines(path, test):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not test(line)) + "\n")


def make(run):
    return datasheet.datasheet(run, "e5797f4", limits_path=LIMITS)


# A WHOLE RUN

def test_datasheet_of_a_whole_run(run):
    text, svg = make(run)
    for heading in ("## Function", "## Pins", "## Clocking", "## Start-up", "## Specification", "## Unmet"):
        assert heading in text
    assert "at commit e5797f4, which ended SIGNOFF PASS" in text
    rows = configuration.read_toml(LIMITS, "limits")["spec"]
    for row in rows:
        assert any(line.startswith(f"| {row['name']} | ") for line in text.splitlines()), row["name"]
    assert "| psrr | supply rejection at 10 kHz | at least 50 dB | 30.217 dB | ss_cold | -19.8 dB | missed (stretch) |" in text
    assert "- stretch row psrr: at least 50 dB, worst 30.22 at ss_cold" in text
    assert "| vin | in | input, sampled by PCT G in o |" in text
    assert "| thd | total harmonic distortion at 0.4 Vpp output, 80 kHz | at most -60 dB |" in text
    assert "| dynamic_range | full-scale output sine" in text and "the sources and load of the Clocking section |" in text
    assert "vin and vcm from ideal sources and nothing on vout" in text
    assert "driven by one sky130_fd_sc_hd buffer from this timing" in text and "(doc/thd_drive.csv" in text
    assert "from this timing, vin through 5 kohm, 1 pF on vout and vcm from an ideal source, the thd bench" in text
    assert datasheet.DRIVE_STANDING in text and "runs at reltol 1e-3" in datasheet.DRIVE_STANDING
    assert "scaled to read as a source of the op-amp's density" in text
    assert ElementTree.fromstring(svg).tag.endswith("svg")
    assert svg.count("<polyline") == 14


def test_words_for_a_row_that_is_not_locked_fail(run, monkeypatch):
    monkeypatch.setitem(datasheet.WHAT, "nokey", "a row of no table")
    with pytest.raises(datasheet.DatasheetError, match="nokey name no locked row"):
        make(run)


# MISSING AND GARBLED RUNS

@pytest.mark.parametrize("name", ["report.json", "spec/values.csv", "spec/table.md"])
def test_missing_file_fails(run, name):
    (run / name).unlink()
    with pytest.raises(datasheet.DatasheetError, match=f"no {name}"):
        make(run)


def test_missing_locked_row_fails(run):
    drop_lines(run / "spec" / "values.csv", lambda line: line.startswith("noise,"))
    with pytest.raises(datasheet.DatasheetError, match="row noise: no value at tt"):
        make(run)


def test_missing_corner_fails(run):
    drop_lines(run / "spec" / "values.csv", lambda line: line.startswith("f0,ss_hot,"))
    with pytest.raises(datasheet.DatasheetError, match="row f0: no value at ss_hot"):
        make(run)


def test_missing_sample_fails(run):
    drop_lines(run / "spec" / "values.csv", lambda line: line.startswith("q_mismatch,tt sample 17,"))
    with pytest.raises(datasheet.DatasheetError, match="row q_mismatch: 39 samples, not 40"):
        make(run)


def test_garbled_value_fails(run):
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("psrr,tt,33.5265", "psrr,tt,high"))
    with pytest.raises(datasheet.DatasheetError, match="is not a number"):
        make(run)


def test_table_without_a_row_fails(run):
    drop_lines(run / "spec" / "table.md", lambda line: line.startswith("| supply rejection at 10 kHz |"))
    with pytest.raises(datasheet.DatasheetError, match="no line for the row psrr"):
        make(run)


@pytest.mark.parametrize("change", [lambda report: report.pop("checks"), lambda report: report.pop("verdict"),
                                    lambda report: report["checks"].pop("faults"),
                                    lambda report: report.update(verdict="PARTIAL")])
def test_report_that_is_not_a_whole_run_fails(run, change):
    report = json.loads((run / "report.json").read_text())
    change(report)
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError):
        make(run)


def test_garbled_report_fails(run):
    (run / "report.json").write_text("{ not json")
    with pytest.raises(datasheet.DatasheetError, match="no verdict or checks"):
        make(run)


def test_drive_table_load_without_words_fails(run, monkeypatch):
    monkeypatch.setitem(datasheet.thd_drive.LOADS, "vin1k_vout3p", None)
    with pytest.raises(datasheet.DatasheetError, match="no words for the clock drive table's loads vin1k_vout3p"):
        datasheet.datasheet(run, "e5797f4", limits_path=LIMITS)


def test_missing_drive_table_fails(run, tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="the clock drive table: no clock drive table"):
        datasheet.datasheet(run, "e5797f4", limits_path=LIMITS, drive_path=tmp_path / "absent.csv")


def test_missing_pending_list_fails(run, tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no pending list"):
        datasheet.datasheet(run, "e5797f4", limits_path=LIMITS, pending_path=tmp_path / "absent")


def test_pending_row_without_a_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\nlevsab:csa\n")
    with pytest.raises(datasheet.DatasheetError, match="levsab:csa has no reason"):
        datasheet.pending_rows(path)


def test_dirty_tree_names_no_commit(monkeypatch):
    monkeypatch.setattr(datasheet, "git", lambda *args: " M levsab/views.py" if args[0] == "status" else "abc1234")
    with pytest.raises(datasheet.DatasheetError, match="uncommitted changes"):
        datasheet.commit_of_run()


# WORST PLACE AND MARGIN

@pytest.mark.parametrize("places", [{"a": 1.5, "b": 1.9}, {"b": 1.9, "a": 1.5}])
def test_worst_is_the_least_margin_in_either_order(places):
    assert datasheet.worst({"min": 1.0, "max": 2.0}, places) == ("b", 1.9, pytest.approx(0.1))


@pytest.mark.parametrize("places", [{"a": 1.2, "b": 1.9}, {"b": 1.9, "a": 1.2}])
def test_worst_near_the_lower_limit_in_either_order(places):
    assert datasheet.worst({"min": 1.0, "max": 2.0}, places)[0] == "b"
    assert datasheet.worst({"min": 1.0}, places) == ("a", 1.2, pytest.approx(0.2))


def test_value_just_past_a_limit_has_a_negative_margin():
    assert datasheet.worst({"max": 150.0}, {"tt": 150.01})[2] == pytest.approx(-0.01)
    assert datasheet.worst({"min": 60.0}, {"tt": 59.99})[2] == pytest.approx(-0.01)


# RESPONSE AGAINST THE HAND FIGURES

def test_response_peaks_at_f0_with_the_fitted_gain():
    assert datasheet.response(80e3, 0.7071, 0.5, [80e3])[0] == pytest.approx(20 * math.log10(0.5), abs=1e-9)


def test_response_is_3_db_down_at_the_band_edges():
    # a second-order band-pass is 3 dB down at f0 (sqrt(1 + 1/(4 Q^2)) -+ 1/(2 Q))
    q = 0.7071
    edges = [80e3 * (math.sqrt(1 + 1 / (4 * q * q)) + sign / (2 * q)) for sign in (-1, 1)]
    for level in datasheet.response(80e3, q, 1.0, edges):
        assert level == pytest.approx(-3.01, abs=0.1)


# COMMITTED DATASHEET

def test_committed_datasheet_is_not_older_than_the_layout():
    text = (ROOT / "doc" / "datasheet.md").read_text()
    commit = text.split(" at commit ", 1)[1].split(",", 1)[0]
    assert subprocess.run(["git", "merge-base", "--is-ancestor", commit, "HEAD"], cwd=ROOT).returncode == 0
    changed = subprocess.run(["git", "diff", "--name-only", commit, "HEAD", "--", *datasheet.LAYOUT_SOURCES],
                             cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    assert changed == []
    assert (ROOT / "doc" / datasheet.FIGURE).is_file()
