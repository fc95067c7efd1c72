"""Tests of the wrdata reader."""

import pytest

from wrdata import MeasureError, read_table


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return str(path)


def test_reads_named_columns(tmp_path):
    path = write(tmp_path, " time vout\n 0 1.5\n 1e-3 -2.5e-1\n")
    table = read_table(path, ["time", "vout"])
    assert table["time"] == [0.0, 1e-3]
    assert table["vout"] == [1.5, -0.25]


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_table(str(tmp_path / "absent.txt"), ["time"])


def test_missing_column_fails(tmp_path):
    path = write(tmp_path, "time vout\n0 1\n1 2\n")
    with pytest.raises(MeasureError, match="missing column"):
        read_table(path, ["time", "idd"])


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path, "time vout\n0 1\n1 x2\n")
    with pytest.raises(MeasureError, match="unparsed"):
        read_table(path, ["time", "vout"])


def test_short_row_fails(tmp_path):
    path = write(tmp_path, "time vout\n0 1\n1\n")
    with pytest.raises(MeasureError, match="fields"):
        read_table(path, ["time", "vout"])


def test_nan_fails(tmp_path):
    path = write(tmp_path, "time vout\n0 1\n1 nan\n")
    with pytest.raises(MeasureError, match="finite"):
        read_table(path, ["time", "vout"])


def test_empty_table_fails(tmp_path):
    path = write(tmp_path, "time vout\n")
    with pytest.raises(MeasureError, match="data rows"):
        read_table(path, ["time", "vout"])


def test_one_row_allowed_when_asked(tmp_path):
    path = write(tmp_path, "vicm_op\n0.7012\n")
    assert read_table(path, ["vicm_op"], min_rows=1)["vicm_op"] == [0.7012]
