import pytest

from levsab.analysis import reduction_check as check
from levsab.analysis.spice import SimulationError


def rows(**moved):
    """Rows of a table that holds every bound, with reduced figures moved by
    the given % (sweep_1e-3_f0, noise_vn, ...)."""
    found = []
    for (bench, reltol), figures in check.REQUIRED.items():
        base = {"f0_khz": 79.81, "q": 0.6998, "idd_ua": 105.363, "vn_uvrms": 180.0}
        for kind in check.NETLISTS:
            row = {"bench": bench, "netlist": kind, "reltol": reltol, "transistors": 188, "mim_units": 140,
                   "seconds": 10.0}
            for figure in check.FIGURES:
                value = base[figure] if figure in figures else None
                shift = moved.get(f"{bench}_{reltol}_{figure}", 0.0) if kind == "reduced" else 0.0
                row[figure] = None if value is None else value * (1 + shift / 100)
            found.append(row)
    return check.differences(found)


def table_text(entries):
    def text(value):
        return "" if value is None else repr(value)

    lines = ["# made by the test", ",".join(check.COLUMNS)]
    for row in entries:
        lines.append(",".join(text(row.get(column)) if column in check.FIGURES + tuple(check.DIFFERENCES.values())
                              else str(row.get(column, "")) for column in check.COLUMNS))
    return "\n".join(lines) + "\n"


# COMMITTED TABLE

def test_committed_table_holds_every_bound():
    assert check.misses(check.read(check.TABLE)) == []


def test_committed_table_has_fewer_devices_on_the_reduced_rows():
    found = check.read(check.TABLE)
    for bench, reltol in check.REQUIRED:
        extracted, reduced = (check.row_of(found, bench, reltol, kind) for kind in check.NETLISTS)
        assert reduced["transistors"] < extracted["transistors"]
        assert reduced["mim_units"] < extracted["mim_units"]


# DIFFERENCES

def test_differences_by_hand():
    found = rows(**{"sweep_1e-3_f0_khz": 0.04})
    reduced = check.row_of(found, "sweep", "1e-3", "reduced")
    assert reduced["f0_diff_pct"] == pytest.approx(0.04)
    assert reduced["f0_khz"] == pytest.approx(79.81 * 1.0004)
    assert check.row_of(found, "sweep", "1e-3", "extracted")["f0_diff_pct"] == 0


@pytest.mark.parametrize("order", [1, -1])
def test_differences_in_either_order_of_the_rows(order):
    extracted = {"bench": "sweep", "netlist": "extracted", "reltol": "1e-3", "f0_khz": 80.0, "q": 0.7,
                 "idd_ua": 100.0, "vn_uvrms": None}
    reduced = dict(extracted, netlist="reduced", f0_khz=80.04, q=0.6993, idd_ua=100.005)
    found = check.differences([extracted, reduced][::order])
    entry = next(row for row in found if row["netlist"] == "reduced")
    assert entry["f0_diff_pct"] == pytest.approx(0.05)
    assert entry["q_diff_pct"] == pytest.approx(-0.1)
    assert entry["idd_diff_pct"] == pytest.approx(0.005)
    assert entry["vn_diff_pct"] is None


def test_reduced_row_without_its_extracted_row_fails():
    with pytest.raises(SimulationError, match="no extracted row"):
        check.differences([{"bench": "sweep", "netlist": "reduced", "reltol": "1e-3", "f0_khz": 80.0}])


# BOUNDS

def test_table_that_holds_has_no_miss():
    assert check.misses(rows()) == []


@pytest.mark.parametrize("figure, bound", [
    ("sweep_1e-3_f0_khz", 0.05), ("sweep_1e-3_q", 0.1), ("sweep_1e-5_f0_khz", 0.02), ("sweep_1e-5_q", 0.05),
    ("sweep_1e-3_idd_ua", 0.01), ("sweep_1e-5_idd_ua", 0.01), ("opamp_ac_default_idd_ua", 0.01),
    ("noise_1e-3_vn_uvrms", 5.0),
])
@pytest.mark.parametrize("sign", [1, -1])
def test_bounds_at_and_just_past_each_limit(figure, bound, sign):
    assert check.misses(rows(**{figure: sign * bound * 0.999})) == []
    found = check.misses(rows(**{figure: sign * bound * 1.02}))
    assert len(found) == 1 and "is past" in found[0]


def test_missing_row_fails():
    found = [row for row in rows() if not (row["bench"] == "noise" and row["netlist"] == "reduced")]
    assert check.misses(found) == ["0 reduced rows of noise at reltol 1e-3, not one"]


def test_missing_figure_fails():
    found = rows()
    check.row_of(found, "sweep", "1e-5", "extracted")["q"] = None
    assert check.misses(found) == ["the extracted row of sweep at reltol 1e-5 has no q"]


def test_sweep_at_a_reltol_without_bounds_fails():
    found = rows()
    found.append(dict(check.row_of(found, "sweep", "1e-3", "reduced"), reltol="1e-4"))
    assert "a sweep row at reltol 1e-4, which has no bounds" in check.misses(found)


# READING

def test_table_reads_back(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text(table_text(rows(**{"sweep_1e-3_f0_khz": 0.03})))
    found = check.read(path)
    assert check.row_of(found, "sweep", "1e-3", "reduced")["f0_diff_pct"] == pytest.approx(0.03)
    assert check.row_of(found, "opamp_ac", "default", "reduced")["f0_khz"] is None
    assert check.misses(found) == []


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("sweep,reduced,1e-3,,188", "sweep,reduced,1e-3,,many"), "garbled row"),
    (lambda text: text.replace("sweep,reduced,1e-3", "sweep,shrunk,1e-3"), "garbled row"),
    (lambda text: text.replace(",vn_diff_pct", ""), "no column vn_diff_pct"),
    (lambda text: "\n".join(text.splitlines()[:2]) + "\n", "no rows"),
])
def test_garbled_table_fails(tmp_path, change, message):
    path = tmp_path / "table.csv"
    path.write_text(change(table_text(rows())))
    with pytest.raises(SimulationError, match=message):
        check.read(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(SimulationError, match="no bench netlist table"):
        check.read(tmp_path / "absent.csv")


def test_record_refuses_a_table_past_a_bound():
    with pytest.raises(SimulationError, match="does not hold"):
        check.record_lines(rows(**{"noise_1e-3_vn_uvrms": 6.0}))


def test_record_gives_the_counts_of_both_cells():
    text = "\n".join(check.record_lines(rows()))
    assert "| biquad | 188 | 188 | 140 | 140 |" in text
    assert "| opamp | 188 | 188 | 140 | 140 |" in text
