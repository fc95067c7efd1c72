"""Tests of the offset bench's measurement."""

import math

import pytest

from offset_post import input_offset
from wrdata import MeasureError


def record(offset_out, ripple_v=0.02, stop=7e-3, points=70001):
    time = [stop * index / (points - 1) for index in range(points)]
    vout = [offset_out + ripple_v * math.sin(2 * math.pi * 5000 * moment) for moment in time]
    return time, vout


def test_known_offset_through_ripple():
    time, vout = record(1.2e-3)
    assert input_offset(time, vout) * 1e6 == pytest.approx(12.0, abs=0.05)


def test_sign_is_kept():
    time, vout = record(-0.6e-3)
    assert input_offset(time, vout) * 1e6 == pytest.approx(-6.0, abs=0.05)


def test_short_record_fails():
    time, vout = record(1e-3, stop=6e-3, points=60001)
    with pytest.raises(MeasureError, match="does not cover"):
        input_offset(time, vout)
