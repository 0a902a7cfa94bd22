# ==============================================================================
# test_plots.py  Reader of the recorded datasheet tables
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc" / "plots"))
from common import read_table  # noqa: E402


def write(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    return path


def test_columns_in_order(tmp_path):
    path = write(tmp_path, "# made by a test\nedge,shift\n0,-1\n12.5,2\n")
    table = read_table(path, ["shift", "edge"])
    assert table["edge"] == [0.0, 12.5]
    assert table["shift"] == [-1.0, 2.0]


def test_missing_column_fails(tmp_path):
    path = write(tmp_path, "edge,shift\n0,1\n")
    with pytest.raises(ValueError, match="no column code"):
        read_table(path, ["edge", "code"])


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, "edge,shift\n0,one\n")
    with pytest.raises(ValueError, match="shift"):
        read_table(path, ["shift"])


def test_short_row_fails(tmp_path):
    path = write(tmp_path, "edge,shift\n0\n")
    with pytest.raises(ValueError):
        read_table(path, ["shift"])


def test_empty_or_header_only_fails(tmp_path):
    with pytest.raises(ValueError):
        read_table(write(tmp_path, "# nothing\n"), ["edge"])
    with pytest.raises(ValueError):
        read_table(write(tmp_path, "edge,shift\n"), ["edge"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "absent.csv", ["edge"])
