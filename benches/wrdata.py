"""Reading and averaging of ngspice wrdata records."""

import math
import os
import sys


class MeasureError(Exception):
    """A bench result that cannot be measured."""


def run_dir():
    """Return the folder of the current bench run."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def read_columns(path, min_rows=2):
    """Read every column of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of float lists keyed by lower-case column name; a name
    that repeats (wrdata writes the scale again as a vector) keeps its first
    column. Every row must parse as finite floats, and there must be at
    least min_rows rows (an operating point has one).
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 1 + min_rows:
        raise MeasureError(f"{path}: fewer than {min_rows} data rows")

    # header names, first of each
    names = [name.lower() for name in lines[0]]
    first = {}
    for index, name in enumerate(names):
        first.setdefault(name, index)

    # data rows
    table = {name: [] for name in first}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        for name, index in first.items():
            table[name].append(values[index])
    return table


def read_table(path, columns, min_rows=2):
    """Read the named columns of a wrdata file, each of which must be present."""
    table = read_columns(path, min_rows)
    missing = [name for name in columns if name.lower() not in table]
    if missing:
        raise MeasureError(f"{path}: missing column(s) {', '.join(missing)}")
    return {name: table[name.lower()] for name in columns}


def integrate(time, values, start, stop):
    """Trapezoidal integral of values over [start, stop], cutting the ends."""
    total = 0.0
    for index in range(1, len(time)):
        left, right = time[index - 1], time[index]
        if right <= start or left >= stop:
            continue
        span = right - left
        if span <= 0:
            continue

        # clip the segment to the window
        low, high = max(left, start), min(right, stop)
        slope = (values[index] - values[index - 1]) / span
        value_low = values[index - 1] + slope * (low - left)
        value_high = values[index - 1] + slope * (high - left)
        total += 0.5 * (value_low + value_high) * (high - low)
    return total


def window_mean(time, values, start, stop):
    """Time-weighted mean of values over [start, stop]."""
    return integrate(time, values, start, stop) / (stop - start)


def integrator_state(time, vd, vdcm, period=200e-6):
    """Mean differential and common-mode output of the servo integrator over the last chopper period."""
    stop = time[-1]
    start = stop - period
    if start < time[0]:
        raise MeasureError(f"record of {stop - time[0]:.4g} s is shorter than one chopper period")
    return window_mean(time, vd, start, stop), window_mean(time, vdcm, start, stop)


def report_integrator(time, vd, vdcm):
    """Print the servo integrator's output, so that a railed integrator is seen in every record."""
    differential, common = integrator_state(time, vd, vdcm)
    report("servo_vd_mv", differential * 1e3)
    report("servo_cm_mv", common * 1e3)


def report(name, value):
    """Print one figure in the form that signoff reads."""
    print(f"{name} = {value:.6g}")


def main_guard(function):
    """Run a post script's main, turning a MeasureError into exit status 1."""
    try:
        function()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
