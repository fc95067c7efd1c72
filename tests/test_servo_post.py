"""Tests of the servo and fast settle benches' measurements and the integrator report."""

import math

import pytest

from post_runner import run_post
from servo_post import output_dc
from settle_post import settle_time
from wrdata import MeasureError, integrator_state


def tone_record(dc_out, gain=100.0, stop=40e-3, points=40001):
    time = [stop * index / (points - 1) for index in range(points)]
    omega = 2 * math.pi * 100
    vin = [0.5e-3 * math.sin(omega * moment) for moment in time]
    vout = [gain * value + dc_out + 0.01 * math.sin(2 * math.pi * 5000 * moment) for moment, value in zip(time, vin)]
    return time, vin, vout


def step_record(amplitude, tau, final=0.0, stop=11e-3, step=2e-3, points=22001):
    time = [stop * index / (points - 1) for index in range(points)]
    vout = [final + (amplitude * math.exp(-(moment - step) / tau) if moment >= step else 0.0)
            + 0.02 * math.sin(2 * math.pi * 5000 * moment) for moment in time]
    return time, vout


def test_output_dc_known_answer():
    time, _, vout = tone_record(1.5e-3)
    assert output_dc(time, vout) * 1e6 == pytest.approx(15.0, abs=0.05)


def test_output_dc_keeps_its_sign():
    time, _, vout = tone_record(-0.8e-3)
    assert output_dc(time, vout) * 1e6 == pytest.approx(-8.0, abs=0.05)


def test_output_dc_ignores_a_drift_across_the_window():
    time, _, vout = tone_record(1.5e-3)
    vout = [value + 0.2 * (moment - 35e-3) for moment, value in zip(time, vout)]
    assert output_dc(time, vout) * 1e6 == pytest.approx(15.0, abs=0.05)


def test_output_dc_short_record_fails():
    time, _, vout = tone_record(1e-3, stop=8e-3, points=8001)
    with pytest.raises(MeasureError, match="shorter"):
        output_dc(time, vout)


def test_settle_known_answer():
    # 150 mV decaying with 0.6 ms reaches 1 mV after 0.6 ln(150) = 3.01 ms, the end of the 16th period
    time, vout = step_record(0.150, 0.6e-3)
    settle, final = settle_time(time, vout)
    assert settle * 1e3 == pytest.approx(3.2, abs=0.21)
    assert final == pytest.approx(0.0, abs=1e-4)


def test_settle_doubles_with_the_time_constant():
    time, vout = step_record(0.150, 0.3e-3)
    fast, _ = settle_time(time, vout)
    time, vout = step_record(0.150, 0.6e-3)
    slow, _ = settle_time(time, vout)
    assert slow / fast == pytest.approx(2.0, rel=0.15)


def test_settle_sign_of_the_step_does_not_matter():
    time, vout = step_record(-0.150, 0.6e-3, final=3e-3)
    settle, final = settle_time(time, vout)
    assert settle * 1e3 == pytest.approx(3.2, abs=0.21)
    assert final == pytest.approx(3e-3, abs=1e-4)


def test_settle_already_within_band():
    time, vout = step_record(0.5e-3, 0.6e-3)
    assert settle_time(time, vout)[0] == 0.0


def test_unsettled_record_gives_no_value():
    time, vout = step_record(0.150, 5e-3)
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(time, vout)


def test_short_record_after_step_fails():
    time, vout = step_record(0.150, 0.6e-3, stop=4e-3, points=8001)
    with pytest.raises(MeasureError, match="periods after the step"):
        settle_time(time, vout)


def test_record_starting_after_step_fails():
    time, vout = step_record(0.150, 0.6e-3)
    with pytest.raises(MeasureError, match="after the step"):
        settle_time([moment + 3e-3 for moment in time], vout)


def test_integrator_state_known_answer():
    time = [index * 1e-6 for index in range(1001)]
    vd = [0.25 + 0.1 * math.sin(2 * math.pi * 5000 * moment) for moment in time]
    vdcm = [0.7] * len(time)
    differential, common = integrator_state(time, vd, vdcm)
    assert differential == pytest.approx(0.25, abs=1e-4)
    assert common == pytest.approx(0.7, abs=1e-9)


def test_integrator_state_short_record_fails():
    time = [index * 1e-6 for index in range(100)]
    with pytest.raises(MeasureError, match="shorter"):
        integrator_state(time, [0.0] * 100, [0.7] * 100)


def test_servo_post_garbled_record_fails(tmp_path):
    header = "time vin vout vicm vd vdcm ielp ieln vop von supply\n"
    (tmp_path / "servo.txt").write_text(header + "0 0 0 0.7 0 0.7 0 0 0.7 0.7 1.8\n1e-6 0 nan 0.7 0 0.7 0 0 0.7 0.7 1.8\n")
    status, figures, errors = run_post("servo_post.py", tmp_path)
    assert status == 1 and not figures and "not finite" in errors


def test_servo_post_missing_integrator_column_fails(tmp_path):
    (tmp_path / "servo.txt").write_text("time vin vout vicm ielp ieln vop von supply\n0 0 0 0.7 0 0 0.7 0.7 1.8\n"
                                        "1e-6 0 0 0.7 0 0 0.7 0.7 1.8\n")
    status, figures, errors = run_post("servo_post.py", tmp_path)
    assert status == 1 and "missing column" in errors


def test_settle_post_garbled_record_fails(tmp_path):
    (tmp_path / "settle.txt").write_text("time vout vd vdcm\n0 0 0 0.7\n1e-6 x 0 0.7\n")
    status, figures, errors = run_post("settle_post.py", tmp_path)
    assert status == 1 and "unparsed" in errors


def test_settle_post_missing_record_fails(tmp_path):
    status, figures, errors = run_post("settle_post.py", tmp_path)
    assert status == 1 and "no such file" in errors
