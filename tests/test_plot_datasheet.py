"""Tests of the readers of the datasheet plots."""

import pytest

from plot_datasheet import read_figures, run_file
from wrdata import MeasureError


def test_reads_known_figures(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("reading deadtime.txt\ndead12_ns = 6.73\ndead21_ns = -0.5\n")
    assert read_figures(str(path)) == {"dead12_ns": 6.73, "dead21_ns": -0.5}


def test_garbled_figure_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("dead12_ns = 6.73\ndead21_ns = six\n")
    with pytest.raises(MeasureError, match="post.log:2"):
        read_figures(str(path))


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_figures(str(tmp_path / "post.log"))


def test_run_file_finds_one(tmp_path):
    folder = tmp_path / "spec" / "noise" / "tt"
    folder.mkdir(parents=True)
    (folder / "noise.txt").write_text("frequency vn\n")
    assert run_file(str(tmp_path), "noise.txt") == str(folder / "noise.txt")


def test_run_file_refuses_two(tmp_path):
    for corner in ("tt", "ff_hot"):
        folder = tmp_path / "spec" / "noise" / corner
        folder.mkdir(parents=True)
        (folder / "noise.txt").write_text("frequency vn\n")
    with pytest.raises(MeasureError, match="2 files"):
        run_file(str(tmp_path), "noise.txt")
