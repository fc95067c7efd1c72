"""Tests of the tone bench's gain, current and ripple."""

import math

import pytest

from tone_post import mean_current, ripple, tone_gain
from wrdata import MeasureError


def record(gain, phase_deg=0.0, ripple_v=0.0, stop=25e-3, points=25001):
    time = [stop * index / (points - 1) for index in range(points)]
    omega = 2 * math.pi * 100
    phase = math.radians(phase_deg)
    vin = [0.5e-3 * math.sin(omega * moment) for moment in time]
    vout = [
        gain * 0.5e-3 * math.sin(omega * moment + phase) + 0.002
        + ripple_v / 2 * math.copysign(1, math.sin(2 * math.pi * 5000 * moment + 0.1))
        for moment in time
    ]
    return time, vin, vout


def test_known_gain():
    time, vin, vout = record(100.0)
    assert tone_gain(time, vin, vout) == pytest.approx(40.0, abs=0.01)


def test_factor_of_two_is_seen():
    time, vin, vout = record(50.0)
    assert tone_gain(time, vin, vout) == pytest.approx(33.98, abs=0.01)


def test_phase_lag_keeps_magnitude():
    time, vin, vout = record(100.0, phase_deg=-30.0)
    assert tone_gain(time, vin, vout) == pytest.approx(40.0, abs=0.01)


def test_inverted_channel_gives_no_value():
    time, vin, vout = record(-100.0)
    with pytest.raises(MeasureError, match="inverted"):
        tone_gain(time, vin, vout)


def test_short_record_fails():
    time, vin, vout = record(100.0, stop=15e-3, points=15001)
    with pytest.raises(MeasureError, match="shorter"):
        tone_gain(time, vin, vout)


def test_current_over_whole_periods():
    # 50 uA with a 1 mA spike of 1 us each chopper period
    time = [index * 1e-7 for index in range(250001)]
    current = [50e-6 + (1e-3 if (moment % 200e-6) < 1e-6 else 0.0) for moment in time]
    assert mean_current(time, current) * 1e6 == pytest.approx(55.0, rel=0.01)


def test_ripple_peak_to_peak():
    time, vin, vout = record(100.0, ripple_v=4e-3)
    assert ripple(time, vout) == pytest.approx(4e-3, rel=0.05)
