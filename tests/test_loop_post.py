"""Tests of the loop-gain phase margins."""

import cmath
import math
import os
import shutil

import numpy
import pytest

from post_runner import run_post

import loop_post

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
NAMES = ["f_hz"] + [f"{mode}_{run}" for mode in ("dm", "cm") for run in loop_post.RUNS]


def frequencies(start=10.0, stop=1e9, per_decade=20):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def two_pole(gain, pole1, pole2):
    return lambda frequency: gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))


def exact_margin(loop):
    """Phase margin of a falling |T| by bisection on the log frequency."""
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(loop(low)))


def probe_runs(loop, frequency):
    """Voltage and current injection results of a probe in a loop of return ratio T.

    The driving side is node a with admittance 1 to ground and a transconductance T from
    node b, whose network admittance is zero, so the return ratio is exactly T.
    """
    y11, y12, y21, y22 = 1.0, loop(frequency), 0.0, 0.0
    matrix = numpy.array([[y11, y12, 1], [y21, y22, -1], [1, -1, 0]], dtype=complex)
    voltage_run = numpy.linalg.solve(matrix, numpy.array([0, 0, 1], dtype=complex))
    current_run = numpy.linalg.solve(matrix, numpy.array([1, 0, 0], dtype=complex))
    return voltage_run[0], voltage_run[2], current_run[0], current_run[2]


def write_case(folder, differential, common, tail=(250.0, 34.0), control=(700.0, 1.8, 1.8)):
    """Write loop_ac.txt and loop_op.txt as the bench's wrdata does.

    control holds the output common mode in mV and the two control sink currents in uA.
    """
    with open(os.path.join(folder, "loop_ac.txt"), "w") as handle:
        handle.write(" ".join(NAMES) + "\n")
        for frequency in frequencies():
            row = [frequency]
            for loop in (differential, common):
                for value in probe_runs(loop, frequency):
                    row += [value.real, value.imag]
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    with open(os.path.join(folder, "loop_op.txt"), "w") as handle:
        handle.write("vdd tail_vsd_mv tail_ua vocm_mv ctlp_ua ctln_ua servo_vd_mv servo_cm_mv\n")
        handle.write(f"1.62 {tail[0]:.6e} {tail[1]:.6e} {control[0]:.6e} {control[1]:.6e} {control[2]:.6e} 1.5 700\n")


def run(folder):
    return run_post("loop_post.py", folder)


def test_tian_formula_returns_the_return_ratio():
    loop = two_pole(3000, 1e3, 2e6)
    for frequency in (10.0, 1e5, 3e6, 1e8):
        gain = loop_post.tian_loop_gain(*probe_runs(loop, frequency))
        assert gain == pytest.approx(loop(frequency), rel=1e-9)


def test_two_pole_loops_give_their_margins(tmp_path):
    differential = two_pole(1000, 1e3, 4e6)
    common = two_pole(300, 1e4, 1e6)
    write_case(tmp_path, differential, common, tail=(252.4, 34.6))
    status, figures, _ = run(tmp_path)
    assert status == 0

    # crossings by hand: 0.2429 of the second pole (0.972 MHz) and 1.594 of it (1.594 MHz)
    assert exact_margin(differential) == pytest.approx(76.4, abs=0.1)
    assert exact_margin(common) == pytest.approx(32.5, abs=0.1)
    assert figures["pm_diff_deg"] == pytest.approx(exact_margin(differential), abs=0.3)
    assert figures["pm_cm_deg"] == pytest.approx(exact_margin(common), abs=0.3)
    assert figures["fc_diff_mhz"] == pytest.approx(0.972, rel=0.01)
    assert figures["fc_cm_mhz"] == pytest.approx(1.594, rel=0.01)
    assert figures["tail_vsd_mv"] == pytest.approx(252.4)
    assert figures["tail_ua"] == pytest.approx(34.6)


@pytest.mark.parametrize("control_p, control_n", [(0.9, 2.7), (2.7, 0.9)])
def test_control_sinks_give_lower_and_higher_in_both_orders(tmp_path, control_p, control_n):
    write_case(tmp_path, two_pole(1000, 1e3, 4e6), two_pole(300, 1e4, 1e6),
               control=(655.0, control_p, control_n))
    status, figures, _ = run(tmp_path)
    assert status == 0
    assert figures["vocm_mv"] == pytest.approx(655.0)
    assert figures["cmfb_lo_ua"] == pytest.approx(0.9)
    assert figures["cmfb_hi_ua"] == pytest.approx(2.7)


def test_positive_feedback_gets_no_margin(tmp_path):
    differential = two_pole(-1000, 1e3, 4e6)
    write_case(tmp_path, differential, two_pole(300, 1e4, 1e6))
    status, figures, _ = run(tmp_path)
    assert status == 0
    assert figures["pm_diff_deg"] == pytest.approx(76.4 - 180, abs=0.3)
    assert figures["pm_diff_deg"] < 0


def test_no_crossing_fails(tmp_path):
    write_case(tmp_path, lambda frequency: 100.0, two_pole(300, 1e4, 1e6))
    status, figures, error = run(tmp_path)
    assert status != 0
    assert "does not cross 1" in error
    assert "pm_diff_deg" not in figures


def test_loop_gain_below_one_fails(tmp_path):
    write_case(tmp_path, two_pole(1000, 1e3, 4e6), two_pole(0.5, 1e4, 1e6))
    status, _, error = run(tmp_path)
    assert status != 0
    assert "below 1" in error


def crossings(first, second):
    """|T| falls through 1, rises, and falls again, with the given margins at the falls."""
    points = frequencies(1.0, 1e6, 50)
    gains = []
    for f in points:
        decade = math.log10(f)
        if decade < 2:
            level, margin = 1 - decade, first
        elif decade < 4:
            level, margin = -1 + (decade - 2), (first + second) / 2
        else:
            level, margin = 1 - (decade - 4), second
        gains.append(10 ** level * cmath.exp(1j * math.radians(margin - 180)))
    return points, gains


@pytest.mark.parametrize("first, second", [(80.0, 50.0), (50.0, 80.0)])
def test_worst_crossing_is_taken_in_both_orders(first, second):
    points, gains = crossings(first, second)
    margin, crossing = loop_post.phase_margin(points, gains, "test loop")
    assert margin == pytest.approx(50.0, abs=1e-6)
    assert crossing == pytest.approx(10.0 if first < second else 1e5, rel=1e-3)


def copy_recorded_op(folder):
    """Copy the recorded operating point, which predates the servo, with the integrator's columns added."""
    with open(os.path.join(CASES, "loop_tt", "loop_op.txt")) as handle:
        header, values = handle.read().splitlines()[:2]
    with open(os.path.join(folder, "loop_op.txt"), "w") as handle:
        handle.write(f"{header} servo_vd_mv servo_cm_mv\n{values} 1.2 700\n")


def test_recorded_run_reads_back(tmp_path):
    shutil.copy(os.path.join(CASES, "loop_tt", "loop_ac.txt"), tmp_path)
    copy_recorded_op(tmp_path)
    status, figures, _ = run(tmp_path)
    assert status == 0
    assert figures["pm_diff_deg"] == pytest.approx(127.2, abs=0.5)
    assert figures["pm_cm_deg"] == pytest.approx(70.3, abs=0.5)
    assert figures["tail_ua"] == pytest.approx(34.23, abs=0.01)
    assert figures["vocm_mv"] == pytest.approx(702.4, abs=0.1)
    assert figures["cmfb_lo_ua"] == pytest.approx(1.681, abs=0.001)
    assert figures["servo_vd_mv"] == pytest.approx(1.2, abs=1e-9)


def test_operating_point_without_the_integrator_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "loop_tt", "loop_ac.txt"), tmp_path)
    shutil.copy(os.path.join(CASES, "loop_tt", "loop_op.txt"), tmp_path)
    status, figures, error = run(tmp_path)
    assert status != 0 and "servo_vd_mv" in error


def test_missing_file_fails(tmp_path):
    copy_recorded_op(tmp_path)
    status, figures, error = run(tmp_path)
    assert status != 0
    assert "no such file" in error
    assert figures == {}


def test_garbled_file_fails(tmp_path):
    copy_recorded_op(tmp_path)
    with open(os.path.join(CASES, "loop_tt", "loop_ac.txt")) as handle:
        lines = handle.readlines()
    lines[40] = lines[40].replace("e", "x", 3)
    with open(os.path.join(tmp_path, "loop_ac.txt"), "w") as handle:
        handle.writelines(lines)
    status, figures, error = run(tmp_path)
    assert status != 0
    assert "unparsed" in error
    assert figures == {}


def test_missing_column_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "loop_tt", "loop_ac.txt"), tmp_path)
    with open(os.path.join(tmp_path, "loop_op.txt"), "w") as handle:
        handle.write("vdd tail_ua\n1.8 34.2\n")
    status, _, error = run(tmp_path)
    assert status != 0
    assert "tail_vsd_mv" in error


def test_missing_control_current_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "loop_tt", "loop_ac.txt"), tmp_path)
    with open(os.path.join(tmp_path, "loop_op.txt"), "w") as handle:
        handle.write("vdd tail_vsd_mv tail_ua vocm_mv ctlp_ua\n1.8 518.8 34.2 702.4 1.68\n")
    status, figures, error = run(tmp_path)
    assert status != 0
    assert "ctln_ua" in error
    assert figures == {}
