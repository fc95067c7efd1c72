#!/usr/bin/env python3
"""Datasheet tables from the recorded runs."""

import argparse
import math
import os
import sys

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
GROUPS = ("ota", "switches", "pseudo_resistors", "electrodes", "filter", "servo", "servo_baseband", "rest")
RANGE_CORNERS = ("tt", "ss_cold")
AMPLITUDES_MVPP = (1, 5, 10)
OFFSETS_MV = (0.5, 1, 2, 3, 5, 10)
GAIN_BAND_DB = (39.5, 40.5)
CROSSCHECK_TOLERANCE = 0.01


class RecordError(Exception):
    """A record that cannot be read or holds a failed run."""


def read_record(path, bench):
    """Return the figures of one signoff sim record as a dict of floats.

    The record must hold exactly one figure line of the bench, as in
    "tone_range tt vpp_mv=5.0: gain_db=39.9, vicm_mv=701.2", and end with
    "exit status 0".
    """
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle if line.strip()]
    if not lines or not lines[-1].startswith("exit status "):
        raise RecordError(f"{path}: no exit status")
    status = lines[-1].split()[-1]
    if status != "0":
        raise RecordError(f"{path}: run ended with exit status {status}")

    # find the figure line of the bench
    found = [line for line in lines if line.startswith(bench + " ") and ": " in line and "=" in line]
    if len(found) != 1:
        raise RecordError(f"{path}: {len(found)} figure lines of {bench}, expected 1")
    figures = {}
    for pair in found[0].split(": ", 1)[1].split(", "):
        name, _, value = pair.partition("=")
        try:
            number = float(value)
        except ValueError:
            raise RecordError(f"{path}: unparsed figure '{pair}'") from None
        if not math.isfinite(number):
            raise RecordError(f"{path}: figure {name} is not finite")
        figures[name.strip()] = number
    return figures


def need(figures, name, path):
    """Return one figure, failing where the record lacks it."""
    if name not in figures:
        raise RecordError(f"{path}: no figure {name}")
    return figures[name]


def group_key(group):
    return f"vn_{group}_nv"


def noise_shares(figures):
    """Return each group's share of the total folded noise power, in percent."""
    total = figures["vn_in_nv"]
    if total <= 0:
        raise RecordError(f"total noise {total:g} nV/rtHz is not positive")
    return {group: 100 * (figures[group_key(group)] / total) ** 2 for group in GROUPS}


def noise_crosscheck(total, quiet, electrodes, tolerance=CROSSCHECK_TOLERANCE):
    """Return the drop of the total with quiet electrodes and its error against the electrode group.

    Raises RecordError where the drop and the group differ by more than the
    tolerance, as a share of the group.
    """
    if quiet > total:
        raise RecordError(f"the total rises from {total:g} to {quiet:g} nV/rtHz with quiet electrodes")
    if electrodes <= 0:
        raise RecordError("the electrode group is empty")
    drop = math.sqrt(total ** 2 - quiet ** 2)
    error = drop / electrodes - 1
    if abs(error) > tolerance:
        raise RecordError(f"drop of {drop:.4g} nV/rtHz against an electrode group of {electrodes:.4g} nV/rtHz")
    return drop, error


def common_mode_shifts(levels):
    """Return the input common mode's distance from its level at 1 mVpp, by amplitude."""
    if 1 not in levels:
        raise RecordError("no run at 1 mVpp")
    return {amplitude: level - levels[1] for amplitude, level in levels.items()}


def largest_offset(gains, band=GAIN_BAND_DB):
    """Return the largest offset up to which every listed offset keeps the gain in the band, or None."""
    low, high = band
    largest = None
    for offset in sorted(gains):
        if not low <= gains[offset] <= high:
            break
        largest = offset
    return largest


def record_path(folder, name):
    return os.path.join(folder, f"{name}.txt")


def print_noise(folder):
    # read every corner's budget
    budgets = {}
    for corner in CORNERS:
        path = record_path(folder, f"noise_budget_{corner}")
        figures = read_record(path, "noise_budget")
        for name in [group_key(group) for group in GROUPS] + ["vn_in_nv"]:
            need(figures, name, path)
        budgets[corner] = figures

    # print the budget and each share of the power
    print("Noise budget, folded into 0.5 to 150 Hz, input-referred (nV/rtHz, share of the power in %)")
    print("| Group | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    shares = {corner: noise_shares(figures) for corner, figures in budgets.items()}
    for group in GROUPS:
        cells = [f"{budgets[corner][group_key(group)]:.3g} ({shares[corner][group]:.1f})" for corner in CORNERS]
        print(f"| {group} | " + " | ".join(cells) + " |")
    print("| total | " + " | ".join(f"{budgets[corner]['vn_in_nv']:.3g}" for corner in CORNERS) + " |")

    # check the method against a run with noiseless electrodes
    path = record_path(folder, "noise_quiet_tt")
    quiet = need(read_record(path, "noise_budget"), "vn_in_nv", path)
    total = budgets["tt"]["vn_in_nv"]
    electrodes = budgets["tt"][group_key("electrodes")]
    drop, error = noise_crosscheck(total, quiet, electrodes)
    print(f"\nCross-check at tt: total {total:.4g}, with noiseless electrodes {quiet:.4g}, "
          f"drop {drop:.4g}, electrode group {electrodes:.4g} nV/rtHz, difference {error * 100:+.2f} %")


def print_range(folder):
    print("Input range, 100 Hz tone (input common mode from its level at 1 mVpp)")
    print("| Corner | Tone (mVpp) | Gain (dB) | Input common mode (mV) | Shift (mV) | Record |")
    print("|---|---|---|---|---|---|")
    for corner in RANGE_CORNERS:
        gains, levels, names = {}, {}, {}
        for amplitude in AMPLITUDES_MVPP:
            names[amplitude] = f"range_{amplitude}mvpp_{corner}"
            path = record_path(folder, names[amplitude])
            figures = read_record(path, "tone_range")
            gains[amplitude] = need(figures, "gain_db", path)
            levels[amplitude] = need(figures, "vicm_mv", path)
        shifts = common_mode_shifts(levels)
        for amplitude in AMPLITUDES_MVPP:
            print(f"| {corner} | {amplitude} | {gains[amplitude]:.2f} | {levels[amplitude]:.1f} | "
                  f"{shifts[amplitude]:+.1f} | {names[amplitude]}.txt |")


def print_offset(folder):
    print("Electrode offset under a 1 mVpp 100 Hz tone")
    print("| Corner | Offset (mV) | Gain (dB) | Output DC (mV) | Input common mode (mV) | Record |")
    print("|---|---|---|---|---|---|")
    largest = {}
    for corner in RANGE_CORNERS:
        gains = {}
        for offset in OFFSETS_MV:
            name = f"offset_{offset:g}mv_{corner}"
            path = record_path(folder, name)
            figures = read_record(path, "tone_range")
            gains[offset] = need(figures, "gain_db", path)
            print(f"| {corner} | {offset:g} | {gains[offset]:.2f} | {need(figures, 'vout_dc_mv', path):.1f} | "
                  f"{need(figures, 'vicm_mv', path):.1f} | {name}.txt |")
        largest[corner] = largest_offset(gains)
    low, high = GAIN_BAND_DB
    print()
    for corner, offset in largest.items():
        text = "none of the list" if offset is None else f"{offset:g} mV"
        print(f"Largest offset with the gain within {low} to {high} dB at {corner}: {text}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", choices=["noise", "range", "offset"])
    parser.add_argument("--records", default="doc/records/datasheet")
    arguments = parser.parse_args()
    print(f"datasheet_summary: {arguments.table} from {arguments.records}", file=sys.stderr)
    try:
        {"noise": print_noise, "range": print_range, "offset": print_offset}[arguments.table](arguments.records)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
