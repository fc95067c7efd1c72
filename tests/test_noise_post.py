"""Tests of the chopper noise folding."""

import math
import os
import shutil

import pytest

from post_runner import run_post

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
CHOPPER_HZ = 5e3
ODD = range(1, 16, 2)


def write_table(folder, density, start=1.0, stop=1e5, per_decade=100, name="noise.txt", column="vn"):
    """Write noise.txt as the bench's wrdata does, vn = sqrt(density(f)), with a silent servo beside it."""
    count = int(round(math.log10(stop / start) * per_decade))
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(f"frequency {column}\n")
        for index in range(count + 1):
            frequency = start * 10 ** (index / per_decade)
            handle.write(f"{frequency:.10e} {math.sqrt(density(frequency)):.10e}\n")
    if name == "noise.txt":
        write_servo(folder, lambda frequency: 1e-30)


def write_servo(folder, density, ratio=(41.6e-12, 0.416e-12), start=0.5, stop=200.0):
    """Write the integrator's baseband density, the capacitor ratio and the operating point."""
    write_table(folder, density, start, stop, 50, "servo_noise.txt", "vd")
    with open(os.path.join(folder, "servo_ratio.txt"), "w") as handle:
        handle.write(f"cin_f cdsl_f\n{ratio[0]:.6e} {ratio[1]:.6e}\n")
    with open(os.path.join(folder, "noise_op.txt"), "w") as handle:
        handle.write("servo_vd_mv servo_cm_mv\n0.5 700\n")


def run(folder):
    return run_post("noise_post.py", folder)


def test_white_density_returns_the_truncated_sum(tmp_path):
    write_table(tmp_path, lambda frequency: (30e-9) ** 2)
    status, figures, _ = run(tmp_path)
    truncation = sum(8 / (n * math.pi) ** 2 for n in ODD)
    assert status == 0
    assert truncation == pytest.approx(0.974703, abs=1e-6)
    assert figures["vn_in_nv"] == pytest.approx(30 * math.sqrt(truncation), rel=1e-4)
    assert figures["vn_base_nv"] == pytest.approx(30, rel=1e-4)


def test_flicker_density_returns_the_closed_form(tmp_path):
    corner = (20e-9) ** 2 * 1e3
    write_table(tmp_path, lambda frequency: corner / frequency)
    status, figures, _ = run(tmp_path)

    # integrate K/(a - f) + K/(a + f) over the band by hand
    low, high = 0.5, 150.0
    folded = 0.0
    for n in ODD:
        carrier = n * CHOPPER_HZ
        folded += 4 / (n * math.pi) ** 2 * corner * (
            math.log((carrier + high) / (carrier - high)) - math.log((carrier + low) / (carrier - low)))
    folded /= high - low
    plain = corner * math.log(high / low) / (high - low)
    assert status == 0
    assert figures["vn_in_nv"] == pytest.approx(math.sqrt(folded) * 1e9, rel=1e-3)
    assert figures["vn_base_nv"] == pytest.approx(math.sqrt(plain) * 1e9, rel=1e-3)
    assert figures["vn_base_nv"] > 10 * figures["vn_in_nv"]


def test_harmonic_weights_reach_the_fifteenth(tmp_path):
    # white noise at 15 fch alone adds 8/(15 pi)^2 of its power
    floor, bump = (10e-9) ** 2, (1e-6) ** 2
    write_table(tmp_path, lambda frequency: floor + (bump if 74e3 < frequency < 76e3 else 0.0))
    status, figures, _ = run(tmp_path)
    power = floor * sum(8 / (n * math.pi) ** 2 for n in ODD) + bump * 8 / (15 * math.pi) ** 2
    assert status == 0
    assert figures["vn_in_nv"] == pytest.approx(math.sqrt(power) * 1e9, rel=1e-3)


def test_factor_of_two_in_density_is_seen(tmp_path):
    write_table(tmp_path, lambda frequency: (30e-9) ** 2 * (1 + 1e3 / frequency))
    _, single, _ = run(tmp_path)
    write_table(tmp_path, lambda frequency: 2 * (30e-9) ** 2 * (1 + 1e3 / frequency))
    _, double, _ = run(tmp_path)
    assert double["vn_in_nv"] == pytest.approx(math.sqrt(2) * single["vn_in_nv"], rel=1e-5)
    assert double["vn_in_nv"] != pytest.approx(single["vn_in_nv"], rel=0.1)


def test_missing_table_fails(tmp_path):
    status, figures, message = run(tmp_path)
    assert status != 0 and not figures
    assert "no such file" in message


@pytest.mark.parametrize("case", ["noise_garbled.txt", "noise_unparsed.txt"])
def test_garbled_table_fails(tmp_path, case):
    shutil.copy(os.path.join(CASES, case), tmp_path / "noise.txt")
    status, figures, message = run(tmp_path)
    assert status != 0 and not figures
    assert "noise.txt:4" in message


def test_short_table_fails(tmp_path):
    write_table(tmp_path, lambda frequency: (30e-9) ** 2, stop=7e4)
    status, figures, message = run(tmp_path)
    assert status != 0 and not figures
    assert "folding needs 75150 Hz" in message


def test_late_start_fails(tmp_path):
    write_table(tmp_path, lambda frequency: (30e-9) ** 2, start=10.0)
    status, figures, message = run(tmp_path)
    assert status != 0 and not figures
    assert "starts at 10 Hz" in message


def test_zero_density_fails(tmp_path):
    write_table(tmp_path, lambda frequency: 0.0 if 4e3 < frequency < 4.1e3 else (30e-9) ** 2)
    status, figures, message = run(tmp_path)
    assert status != 0 and not figures
    assert "not positive" in message


def test_servo_density_is_referred_by_the_capacitor_ratio(tmp_path):
    # 1 uV/rtHz at the integrator output through 1/100 is 10 nV/rtHz, added as power to 30 folded
    write_table(tmp_path, lambda frequency: (30e-9) ** 2)
    write_servo(tmp_path, lambda frequency: (1e-6) ** 2)
    status, figures, _ = run(tmp_path)
    folded = 30 * math.sqrt(sum(8 / (n * math.pi) ** 2 for n in ODD))
    assert status == 0
    assert figures["servo_ratio"] == pytest.approx(0.01, rel=1e-6)
    assert figures["vn_servo_nv"] == pytest.approx(10.0, rel=1e-4)
    assert figures["vn_chopped_nv"] == pytest.approx(folded, rel=1e-4)
    assert figures["vn_in_nv"] == pytest.approx(math.hypot(folded, 10.0), rel=1e-4)
    assert figures["servo_vd_mv"] == pytest.approx(0.5)


def test_servo_density_is_read_at_baseband_not_folded(tmp_path):
    # 1/f power from 0.5 to 150 Hz averages to ln(300)/149.5 of its value at 1 Hz
    write_table(tmp_path, lambda frequency: (30e-9) ** 2)
    write_servo(tmp_path, lambda frequency: (2e-6) ** 2 / frequency, ratio=(41.6e-12, 0.832e-12))
    status, figures, _ = run(tmp_path)
    expected = 2e-6 * 0.02 * math.sqrt(math.log(300) / 149.5) * 1e9
    assert status == 0
    assert figures["vn_servo_nv"] == pytest.approx(expected, rel=2e-3)


def test_servo_table_short_of_the_band_fails(tmp_path):
    write_table(tmp_path, lambda frequency: (30e-9) ** 2)
    write_table(tmp_path, lambda frequency: 1e-12, 1.0, 200.0, 50, "servo_noise.txt", "vd")
    status, figures, error = run(tmp_path)
    assert status != 0 and not figures and "the band" in error


def test_missing_servo_ratio_fails(tmp_path):
    write_table(tmp_path, lambda frequency: (30e-9) ** 2)
    os.remove(os.path.join(tmp_path, "servo_ratio.txt"))
    status, figures, error = run(tmp_path)
    assert status != 0 and not figures and "no such file" in error


def test_negative_servo_capacitance_fails(tmp_path):
    write_table(tmp_path, lambda frequency: (30e-9) ** 2)
    write_servo(tmp_path, lambda frequency: 1e-12, ratio=(41.6e-12, -0.4e-12))
    status, figures, error = run(tmp_path)
    assert status != 0 and not figures and "positive" in error


@pytest.mark.parametrize("servo_cm_mv", [1453.0, 400.0])
def test_unconverged_operating_point_fails(tmp_path, servo_cm_mv):
    # the integrator's common mode far above or below VCM marks an operating point that did not converge
    write_table(tmp_path, lambda frequency: (30e-9) ** 2)
    with open(os.path.join(tmp_path, "noise_op.txt"), "w") as handle:
        handle.write(f"servo_vd_mv servo_cm_mv\n0.5 {servo_cm_mv}\n")
    status, figures, errors = run(tmp_path)
    assert status != 0
    assert "vn_in_nv" not in figures
    assert "did not converge" in errors


def test_operating_point_limits_known_answer():
    import noise_post
    noise_post.check_operating_point(700.0)
    noise_post.check_operating_point(551.0)
    noise_post.check_operating_point(849.0)
    with pytest.raises(noise_post.MeasureError):
        noise_post.check_operating_point(549.0)
    with pytest.raises(noise_post.MeasureError):
        noise_post.check_operating_point(851.0)
