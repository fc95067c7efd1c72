"""Tests of the servo bench's gain, input common mode, output level and integrator output."""

import math
import os
import shutil

import pytest

from post_runner import run_post
from servo_post import tail_mean
from wrdata import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def record(gain=100.0, vicm=0.7, vout_dc=0.0, stop=25e-3, points=5001):
    time = [stop * index / (points - 1) for index in range(points)]
    omega = 2 * math.pi * 100
    vin = [0.5e-3 * math.sin(omega * moment) for moment in time]
    vout = [gain * value + vout_dc for value in vin]

    # a chopper-rate wobble on the common mode, which the mean must remove
    common = [vicm + 2e-3 * math.sin(2 * math.pi * 5000 * moment) for moment in time]
    return time, vin, vout, common


def write_record(folder, **levels):
    time, vin, vout, common = record(**levels)
    with open(os.path.join(folder, "servo.txt"), "w") as handle:
        handle.write(" time vin vout vicm vd vdcm\n")
        for row in zip(time, vin, vout, common, [0.15] * len(time), [0.7] * len(time)):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def test_tail_mean_of_known_levels():
    time, _, vout, common = record(vout_dc=0.3, vicm=0.742)
    assert tail_mean(time, vout) == pytest.approx(0.3, abs=1e-6)
    assert tail_mean(time, common) == pytest.approx(0.742, abs=1e-6)


def test_tail_mean_keeps_the_sign():
    time, _, vout, _ = record(vout_dc=-0.3)
    assert tail_mean(time, vout) == pytest.approx(-0.3, abs=1e-6)


def test_tail_mean_reads_the_end_only():
    # a level that steps from 0.6 V to 0.8 V at 2 ms reads 0.8 V over the last tone period, 10 ms
    time = [index * 1e-5 for index in range(2501)]
    level = [0.6 if moment < 2e-3 else 0.8 for moment in time]
    assert tail_mean(time, level) == pytest.approx(0.8, abs=1e-9)


def test_tail_mean_of_short_record_fails():
    time, _, vout, _ = record(stop=8e-3, points=1601)
    with pytest.raises(MeasureError, match="shorter"):
        tail_mean(time, vout)


def test_post_prints_known_figures(tmp_path):
    write_record(tmp_path, gain=50.0, vicm=0.712, vout_dc=-0.04)
    status, figures, message = run_post("servo_post.py", tmp_path)
    assert status == 0, message
    assert figures["gain_db"] == pytest.approx(33.98, abs=0.01)
    assert figures["vicm_mv"] == pytest.approx(712.0, abs=0.01)
    assert figures["vout_dc_mv"] == pytest.approx(-40.0, abs=0.01)
    assert figures["dc_in_signed_uv"] == pytest.approx(-400.0, abs=0.1)
    assert figures["dc_in_uv"] == pytest.approx(400.0, abs=0.1)
    assert figures["servo_vd_mv"] == pytest.approx(150.0, abs=1e-6)
    assert figures["servo_cm_mv"] == pytest.approx(700.0, abs=1e-6)


def test_inverted_output_fails(tmp_path):
    write_record(tmp_path, gain=-100.0)
    status, figures, message = run_post("servo_post.py", tmp_path)
    assert status != 0
    assert "inverted" in message


def test_missing_record_fails(tmp_path):
    status, figures, message = run_post("servo_post.py", tmp_path)
    assert status != 0 and not figures
    assert "no such file" in message


def test_garbled_record_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "servo_garbled.txt"), tmp_path / "servo.txt")
    status, figures, message = run_post("servo_post.py", tmp_path)
    assert status != 0 and not figures
    assert "servo.txt:4" in message
