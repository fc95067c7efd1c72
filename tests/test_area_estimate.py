"""Tests of the device-area estimate."""

import os

import pytest

import area_estimate
from area_estimate import AreaError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def test_known_answer():
    print("two copies of one block and one of another")
    rows = area_estimate.channel_areas(area_estimate.read_blocks([os.path.join(CASES, "area_known.spice")]))
    assert rows["blk_a"] == (2, pytest.approx(2 * 1 + 0.58 + 0.58 + 100))
    assert rows["blk_b"] == (1, pytest.approx(0.69 * 529))


def test_garbled_size_fails():
    print("a size that is not a number")
    with pytest.raises(AreaError):
        area_estimate.read_blocks([os.path.join(CASES, "area_garbled.spice")])


def test_missing_junction_area_fails():
    print("a transistor without ad and as")
    with pytest.raises(AreaError):
        area_estimate.read_blocks([os.path.join(CASES, "area_no_junction.spice")])


def test_missing_block_and_file_fail():
    print("a top whose block is in no netlist, and a missing netlist")
    blocks = area_estimate.read_blocks([os.path.join(CASES, "area_known.spice")])
    del blocks["blk_b"]
    with pytest.raises(AreaError):
        area_estimate.channel_areas(blocks)
    with pytest.raises(AreaError):
        area_estimate.read_blocks([os.path.join(CASES, "no_such.spice")])
