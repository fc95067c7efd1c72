"""Tests of the start-up error measurement."""

import math
import os
import shutil

import pytest

from post_runner import run_post

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
VICM_OP = 0.71
STEP_S = 10e-6


def write_record(folder, shape, stop=70e-3, vicm_op=VICM_OP):
    """Write startup.txt with vicm = vicm_op + shape(t) and startup_op.txt with vicm_op."""
    count = int(round(stop / STEP_S))
    with open(os.path.join(folder, "startup.txt"), "w") as handle:
        handle.write("time vicm vd vdcm\n")
        for index in range(count + 1):
            time = index * STEP_S
            handle.write(f"{time:.9e} {vicm_op + shape(time):.9e} 0.1 0.7\n")
    with open(os.path.join(folder, "startup_op.txt"), "w") as handle:
        handle.write(f"vicm_op\n{vicm_op:.9e}\n")


def run(folder):
    return run_post("startup_post.py", folder)


def test_settled_exponential(tmp_path):
    # 50 mV decaying with 15 ms is 1.784 mV at 50 ms and moves 0.45 mV in the last 10 ms
    write_record(tmp_path, lambda time: 50e-3 * math.exp(-time / 15e-3))
    status, figures, _ = run(tmp_path)
    assert status == 0
    assert figures["vicm_err_mv"] == pytest.approx(50 * math.exp(-50 / 15), rel=1e-4)


@pytest.mark.parametrize("offset", [3e-3, -3e-3])
def test_offset_that_stays(tmp_path, offset):
    write_record(tmp_path, lambda time: offset)
    status, figures, _ = run(tmp_path)
    assert status == 0
    assert figures["vicm_err_mv"] == pytest.approx(3.0, rel=1e-6)


def test_late_step(tmp_path):
    write_record(tmp_path, lambda time: -0.9e-3 if time >= 62e-3 else 0.0)
    status, figures, _ = run(tmp_path)
    assert status == 0
    assert figures["vicm_err_mv"] == pytest.approx(0.9, rel=1e-6)


@pytest.mark.parametrize("first, second", [(2e-3, -1e-3), (-1e-3, 2e-3), (1e-3, -2e-3)])
def test_worst_pulse_in_either_order(tmp_path, first, second):
    def shape(time):
        if 55e-3 <= time < 55.5e-3:
            return first
        if 65e-3 <= time < 65.5e-3:
            return second
        return 0.0
    write_record(tmp_path, shape)
    status, figures, _ = run(tmp_path)
    assert status == 0
    assert figures["vicm_err_mv"] == pytest.approx(max(abs(first), abs(second)) * 1e3, rel=1e-6)


def test_error_before_the_judged_span_is_ignored(tmp_path):
    write_record(tmp_path, lambda time: 100e-3 if time < 49e-3 else 0.2e-3)
    status, figures, _ = run(tmp_path)
    assert status == 0
    assert figures["vicm_err_mv"] == pytest.approx(0.2, rel=1e-6)


@pytest.mark.parametrize("slope", [0.15, -0.15])
def test_drift_gives_no_value(tmp_path, slope):
    # 0.15 mV/ms moves the mean 1.5 mV in the last 10 ms
    write_record(tmp_path, lambda time: slope * time)
    status, figures, message = run(tmp_path)
    assert status != 0 and not figures
    assert "not settled" in message


def test_slow_drift_is_accepted(tmp_path):
    write_record(tmp_path, lambda time: 0.05 * (time - 70e-3))
    status, figures, _ = run(tmp_path)
    assert status == 0
    assert figures["vicm_err_mv"] == pytest.approx(1.0, rel=1e-4)


@pytest.mark.parametrize("stop, words", [(60e-3, "the run is 70 ms"), (40e-3, "before 50 ms")])
def test_short_record_fails(tmp_path, stop, words):
    write_record(tmp_path, lambda time: 0.0, stop=stop)
    status, figures, message = run(tmp_path)
    assert status != 0 and not figures
    assert words in message


@pytest.mark.parametrize("name", ["startup.txt", "startup_op.txt"])
def test_missing_file_fails(tmp_path, name):
    write_record(tmp_path, lambda time: 0.0)
    os.remove(tmp_path / name)
    status, figures, message = run(tmp_path)
    assert status != 0 and not figures
    assert f"{name}: no such file" in message


@pytest.mark.parametrize("case, name, words", [
    ("startup_garbled.txt", "startup.txt", "startup.txt:4"),
    ("startup_op_garbled.txt", "startup_op.txt", "startup_op.txt:2"),
])
def test_garbled_file_fails(tmp_path, case, name, words):
    write_record(tmp_path, lambda time: 0.0)
    shutil.copy(os.path.join(CASES, case), tmp_path / name)
    status, figures, message = run(tmp_path)
    assert status != 0 and not figures
    assert words in message
