"""Tests of the servo bench's gain fit, common-mode shift, electrode current and integrator range."""

import math
import os
import shutil

import pytest

from post_runner import run_post
from servo_post import fit_tone, integrator_in_range, servo_gain, settled_common_mode, tail_mean, whole_period_mean
from wrdata import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
COLUMNS = ["time", "vin", "vout", "vicm", "vd", "vdcm", "ielp", "ieln", "vop", "von", "supply"]


def record(gain=100.0, vicm=0.7, vicm_slope=0.0, vout_dc=0.0, vout_slope=0.0, vd=0.15, current=125e-9,
           low=0.45, stop=12e-3, points=12001):
    """Columns of a servo record: a 1 mVpp tone from 2 ms, with chopper-rate ripple on every level."""
    time = [stop * index / (points - 1) for index in range(points)]
    omega = 2 * math.pi * 100
    chop = [math.sin(2 * math.pi * 5000 * moment) for moment in time]
    vin = [0.5e-3 * math.sin(omega * moment) if moment >= 2e-3 else 0.0 for moment in time]
    columns = {
        "time": time,
        "vin": vin,
        "vout": [gain * value + vout_dc + vout_slope * moment + 0.01 * ripple
                 for moment, value, ripple in zip(time, vin, chop)],
        "vicm": [vicm + vicm_slope * moment + 2e-3 * ripple for moment, ripple in zip(time, chop)],
        "vd": [vd] * points,
        "vdcm": [0.7] * points,
        # the edge charge arrives in spikes, whose mean is the DC current
        "ielp": [current * (1 + 20 * ripple) for ripple in chop],
        "ieln": [current * (1 - 20 * ripple) for ripple in chop],
        "vop": [low + 0.2 + 0.2 * ripple for ripple in chop],
        "von": [low + 0.2 - 0.2 * ripple for ripple in chop],
        "supply": [1.8] * points,
    }
    return columns


def write(path, columns, names=COLUMNS):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_runs(folder, main=None, reference=None):
    write(os.path.join(folder, "servo.txt"), record(**(main or {})))
    write(os.path.join(folder, "servo_reference.txt"), record(**(reference or {})), ["time", "vicm"])


def test_fit_finds_tone_dc_and_slope():
    columns = record(vout_dc=0.02, vout_slope=3.0)
    dc, slope, sine, cosine = fit_tone(columns["time"], columns["vout"], 2e-3, 12e-3)
    assert dc == pytest.approx(0.02 + 3.0 * 7e-3, abs=1e-6)
    assert slope == pytest.approx(3.0, rel=1e-4)
    assert sine == pytest.approx(0.05, rel=1e-4)
    assert cosine == pytest.approx(0.0, abs=1e-6)


def test_gain_ignores_a_drifting_dc():
    # 30 mV of drift across the window would move a plain Fourier gain; the fit removes it
    columns = record(vout_slope=3.0)
    gain = servo_gain(columns["time"], columns["vin"], columns["vout"], 2e-3, 12e-3)
    assert gain == pytest.approx(40.0, abs=0.002)


def test_gain_halves_by_6_db():
    columns = record(gain=50.0)
    gain = servo_gain(columns["time"], columns["vin"], columns["vout"], 2e-3, 12e-3)
    assert gain == pytest.approx(33.98, abs=0.01)


def test_inverted_gain_fails():
    columns = record(gain=-100.0)
    with pytest.raises(MeasureError, match="inverted"):
        servo_gain(columns["time"], columns["vin"], columns["vout"], 2e-3, 12e-3)


def test_fit_with_too_few_samples_fails():
    with pytest.raises(MeasureError, match="samples"):
        fit_tone([0.0, 1e-3, 2e-3], [0.0, 0.0, 0.0], 0.0, 2e-3)


def test_tail_mean_reads_the_end_only():
    time = [index * 1e-5 for index in range(1201)]
    level = [0.6 if moment < 2e-3 else 0.8 for moment in time]
    assert tail_mean(time, level) == pytest.approx(0.8, abs=1e-9)


def test_tail_mean_of_short_record_fails():
    columns = record(stop=8e-3, points=8001)
    with pytest.raises(MeasureError, match="shorter"):
        tail_mean(columns["time"], columns["vout"])


def test_whole_period_mean_removes_the_spikes():
    columns = record(current=-62.5e-9)
    assert whole_period_mean(columns["time"], columns["ielp"], 2e-3, 12e-3) == pytest.approx(-62.5e-9, rel=1e-4)


def test_settled_common_mode_known_answer():
    columns = record(vicm=0.712)
    level, moved = settled_common_mode(columns["time"], columns["vicm"], 2e-3, 12e-3)
    assert level == pytest.approx(0.712, abs=1e-6)
    assert moved == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("slope", [0.12, -0.12])
def test_moving_common_mode_gives_no_value(slope):
    # 0.12 V/s moves 1.08 mV between the means of the window's first and last millisecond
    columns = record(vicm_slope=slope)
    level, moved = settled_common_mode(columns["time"], columns["vicm"], 2e-3, 12e-3)
    assert level is None
    assert moved == pytest.approx(slope * 9e-3, rel=1e-3)


def test_integrator_range():
    assert integrator_in_range([1.35, -1.0], 1.8)
    assert not integrator_in_range([0.0, -1.36], 1.8)


def test_post_prints_known_figures(tmp_path):
    write_runs(tmp_path, main={"gain": 50.0, "vicm": 0.712, "vout_dc": -0.04, "low": 0.31},
               reference={"vicm": 0.705})
    status, figures, message = run_post("servo_post.py", tmp_path)
    assert status == 0, message
    assert figures["gain_db"] == pytest.approx(33.98, abs=0.01)
    assert figures["vout_dc_mv"] == pytest.approx(-40.0, abs=0.01)
    assert figures["dc_in_signed_uv"] == pytest.approx(-400.0, abs=0.1)
    assert figures["dc_in_uv"] == pytest.approx(400.0, abs=0.1)
    assert figures["cm_shift_signed_mv"] == pytest.approx(7.0, abs=0.01)
    assert figures["cm_shift_mv"] == pytest.approx(7.0, abs=0.01)
    assert figures["ielp_na"] == pytest.approx(125.0, rel=1e-3)
    assert figures["ieln_na"] == pytest.approx(125.0, rel=1e-3)
    assert figures["ota_low_min_mv"] == pytest.approx(310.0, abs=0.5)
    assert figures["servo_vd_mv"] == pytest.approx(150.0, abs=1e-6)


def test_shift_below_the_reference_keeps_its_sign(tmp_path):
    write_runs(tmp_path, main={"vicm": 0.705}, reference={"vicm": 0.712})
    status, figures, message = run_post("servo_post.py", tmp_path)
    assert status == 0, message
    assert figures["cm_shift_signed_mv"] == pytest.approx(-7.0, abs=0.01)
    assert figures["cm_shift_mv"] == pytest.approx(7.0, abs=0.01)


# the main run's spans are 9 ms apart and the reference's 1 ms, so both slopes move 1.5 to 1.8 mV
@pytest.mark.parametrize("moving, slope", [("main", 0.2), ("reference", 1.5)])
def test_moving_run_gives_no_shift(tmp_path, moving, slope):
    write_runs(tmp_path, **{moving: {"vicm_slope": slope}})
    status, figures, message = run_post("servo_post.py", tmp_path)
    assert status == 0, message
    assert "cm_shift_mv" not in figures and "gain_db" in figures
    assert "moves more than 1 mV" in message


def test_railed_integrator_gives_no_gain(tmp_path):
    write_runs(tmp_path, main={"vd": -1.4})
    status, figures, message = run_post("servo_post.py", tmp_path)
    assert status != 0
    assert "gain_db" not in figures and "90 %" in message


def test_inverted_output_fails(tmp_path):
    write_runs(tmp_path, main={"gain": -100.0})
    status, figures, message = run_post("servo_post.py", tmp_path)
    assert status != 0
    assert "inverted" in message


def test_missing_record_fails(tmp_path):
    status, figures, message = run_post("servo_post.py", tmp_path)
    assert status != 0 and not figures
    assert "no such file" in message


def test_missing_reference_fails(tmp_path):
    write(os.path.join(tmp_path, "servo.txt"), record())
    status, figures, message = run_post("servo_post.py", tmp_path)
    assert status != 0
    assert "servo_reference.txt: no such file" in message


def test_garbled_record_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "servo_garbled.txt"), tmp_path / "servo.txt")
    status, figures, message = run_post("servo_post.py", tmp_path)
    assert status != 0 and not figures
    assert "servo.txt:4" in message
