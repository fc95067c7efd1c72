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


def write_table(folder, density, start=1.0, stop=1e5, per_decade=100):
    """Write noise.txt as the bench's wrdata does, vn = sqrt(density(f))."""
    count = int(round(math.log10(stop / start) * per_decade))
    with open(os.path.join(folder, "noise.txt"), "w") as handle:
        handle.write("frequency vn\n")
        for index in range(count + 1):
            frequency = start * 10 ** (index / per_decade)
            handle.write(f"{frequency:.10e} {math.sqrt(density(frequency)):.10e}\n")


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
