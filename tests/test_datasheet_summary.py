"""Tests of the datasheet tables."""

import os
import subprocess
import sys

import pytest

from datasheet_summary import (AMPLITUDES_MVPP, CORNERS, GROUPS, OFFSETS_MV, RANGE_CORNERS, RecordError,
                               common_mode_shifts, largest_offset, noise_crosscheck, noise_shares, read_record)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RECORDS = os.path.join(ROOT, "tests", "cases", "datasheet_records")
SCRIPT = os.path.join(ROOT, "scripts", "datasheet_summary.py")


def write_record(folder, name, bench, figures, status=0):
    text = ", ".join(f"{key}={value}" for key, value in figures.items())
    with open(os.path.join(folder, f"{name}.txt"), "w") as handle:
        handle.write(f"$ signoff sim benches/records.toml {bench} --corner tt --out build/datasheet/{name}\n")
        handle.write(f"{bench} tt: {text}\n")
        handle.write("Not a sign-off. Schematic of pemca_cnet, pemca_ota; runs in build\n")
        handle.write(f"exit status {status}\n")


def summary(folder, table):
    print(f"running datasheet_summary.py {table} on {folder}")
    result = subprocess.run([sys.executable, SCRIPT, table, "--records", str(folder)],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stdout, result.stderr)
    return result.returncode, result.stdout, result.stderr


def test_reads_known_record():
    figures = read_record(os.path.join(RECORDS, "known.txt"), "tone_range")
    assert figures == {"gain_db": 39.87, "vicm_mv": 712.5, "vout_dc_mv": -0.25}


@pytest.mark.parametrize("case, message", [
    ("failed.txt", "exit status 1"),
    ("garbled.txt", "unparsed figure"),
    ("truncated.txt", "no exit status"),
    ("absent.txt", "no such file"),
])
def test_bad_record_fails(case, message):
    with pytest.raises(RecordError, match=message):
        read_record(os.path.join(RECORDS, case), "tone_range")


def test_record_of_another_bench_fails():
    with pytest.raises(RecordError, match="0 figure lines"):
        read_record(os.path.join(RECORDS, "known.txt"), "noise_budget")


def test_noise_shares_of_known_budget():
    figures = {"vn_in_nv": 20.0, "vn_ota_nv": 16.0, "vn_electrodes_nv": 12.0}
    figures.update({f"vn_{group}_nv": 0.0 for group in GROUPS if f"vn_{group}_nv" not in figures})
    shares = noise_shares(figures)
    assert shares["ota"] == pytest.approx(64.0)
    assert shares["electrodes"] == pytest.approx(36.0)


def test_crosscheck_of_matching_drop():
    drop, error = noise_crosscheck(total=5.0, quiet=3.0, electrodes=4.0)
    assert drop == pytest.approx(4.0)
    assert error == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("total, quiet, electrodes, message", [
    (5.0, 3.0, 2.0, "drop of 4"),
    (5.0, 3.0, 8.0, "drop of 4"),
    (3.0, 5.0, 4.0, "rises"),
    (5.0, 5.0, 0.0, "empty"),
])
def test_crosscheck_mismatch_fails(total, quiet, electrodes, message):
    with pytest.raises(RecordError, match=message):
        noise_crosscheck(total, quiet, electrodes)


def test_common_mode_shift_keeps_the_sign():
    shifts = common_mode_shifts({1: 700.0, 5: 712.5, 10: 690.0})
    assert shifts == {1: 0.0, 5: pytest.approx(12.5), 10: pytest.approx(-10.0)}


def test_common_mode_shift_needs_the_reference():
    with pytest.raises(RecordError, match="1 mVpp"):
        common_mode_shifts({5: 712.5, 10: 740.0})


@pytest.mark.parametrize("gains", [
    {0.5: 40.0, 1: 40.1, 2: 40.4, 3: 40.6, 5: 41.0},
    {5: 41.0, 3: 40.6, 2: 40.4, 1: 40.1, 0.5: 40.0},
])
def test_largest_offset_above_the_band_in_both_orders(gains):
    assert largest_offset(gains) == 2


@pytest.mark.parametrize("gains", [
    {0.5: 39.9, 1: 39.7, 2: 39.6, 3: 39.2, 5: 38.0},
    {5: 38.0, 3: 39.2, 2: 39.6, 1: 39.7, 0.5: 39.9},
])
def test_largest_offset_below_the_band_in_both_orders(gains):
    assert largest_offset(gains) == 2


def test_largest_offset_stops_at_the_first_failure():
    assert largest_offset({0.5: 40.0, 1: 39.4, 2: 40.0, 3: 40.0}) == 0.5


def test_largest_offset_when_none_holds():
    assert largest_offset({0.5: 41.0, 1: 42.0}) is None


def test_offset_table_names_the_largest(tmp_path):
    for corner_gain, corner in ((40.2, "tt"), (39.8, "ss_cold")):
        for offset in OFFSETS_MV:
            gain = corner_gain if offset < (3 if corner == "tt" else 5) else 38.0
            write_record(tmp_path, f"offset_{offset:g}mv_{corner}", "tone_range",
                         {"gain_db": gain, "vicm_mv": 701.0, "vout_dc_mv": 100 * offset})
    status, output, message = summary(tmp_path, "offset")
    assert status == 0, message
    assert "at tt: 2 mV" in output
    assert "at ss_cold: 3 mV" in output


def test_range_table_of_known_records(tmp_path):
    for corner in RANGE_CORNERS:
        for amplitude in AMPLITUDES_MVPP:
            write_record(tmp_path, f"range_{amplitude}mvpp_{corner}", "tone_range",
                         {"gain_db": 40.0 - amplitude / 10, "vicm_mv": 700.0 + 4 * amplitude, "vout_dc_mv": 0.0})
    status, output, message = summary(tmp_path, "range")
    assert status == 0, message
    assert "| tt | 10 | 39.00 | 740.0 | +36.0 |" in output


def test_noise_table_runs_the_crosscheck(tmp_path):
    budget = {"vn_ota_nv": 3.0, "vn_switches_nv": 0.0, "vn_pseudo_resistors_nv": 0.0,
              "vn_electrodes_nv": 4.0, "vn_filter_nv": 0.0, "vn_servo_nv": 0.0, "vn_servo_baseband_nv": 0.0,
              "vn_rest_nv": 0.0, "vn_in_nv": 5.0}
    for corner in CORNERS:
        write_record(tmp_path, f"noise_budget_{corner}", "noise_budget", budget)
    write_record(tmp_path, "noise_quiet_tt", "noise_budget", {**budget, "vn_electrodes_nv": 0.0, "vn_in_nv": 3.0})
    status, output, message = summary(tmp_path, "noise")
    assert status == 0, message
    assert "difference +0.00 %" in output

    # a quiet run that drops too little fails
    write_record(tmp_path, "noise_quiet_tt", "noise_budget", {**budget, "vn_electrodes_nv": 0.0, "vn_in_nv": 4.0})
    status, _, message = summary(tmp_path, "noise")
    assert status != 0
    assert "drop of" in message


def test_missing_record_fails(tmp_path):
    status, _, message = summary(tmp_path, "range")
    assert status != 0
    assert "no such file" in message
