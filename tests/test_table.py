import pytest

from levsab.analysis import table
from levsab.analysis.spice import SimulationError


def write(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    return path


def test_comment_and_blank_lines_are_left_out(tmp_path):
    path = write(tmp_path, "# generated\n\ncorner,value\n# a note\ntt,1.5\nss_cold,2\n")
    assert table.rows(path, ("corner", "value"), "test table") == [{"corner": "tt", "value": "1.5"},
                                                                    {"corner": "ss_cold", "value": "2"}]


def test_short_row_holds_none(tmp_path):
    assert table.rows(write(tmp_path, "corner,value\ntt\n"), ("corner", "value"), "test table") == [
        {"corner": "tt", "value": None}]


def test_header_alone_gives_no_rows(tmp_path):
    assert table.rows(write(tmp_path, "corner,value\n"), ("corner",), "test table") == []


def test_missing_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="no test table at"):
        table.rows(tmp_path / "none.csv", ("corner",), "test table")


@pytest.mark.parametrize("text, message", [
    ("corner,other\ntt,1\n", "no column value$"),
    ("", "no column corner, value"),
    ("# only a comment\n", "no column corner, value"),
])
def test_missing_column_fails(tmp_path, text, message):
    with pytest.raises(SimulationError, match=message):
        table.rows(write(tmp_path, text), ("corner", "value"), "test table")
