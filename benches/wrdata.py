"""Reader for ngspice wrdata tables."""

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


def read_table(path, columns, min_rows=2):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of float lists keyed by column name. Every name in
    columns must be present, every row must parse as finite floats, and
    there must be at least min_rows rows (an operating point has one).
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 1 + min_rows:
        raise MeasureError(f"{path}: fewer than {min_rows} data rows")

    # header names
    names = [name.lower() for name in lines[0]]
    missing = [name for name in columns if name.lower() not in names]
    if missing:
        raise MeasureError(f"{path}: missing column(s) {', '.join(missing)}")

    # data rows
    table = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        for name, value in zip(names, values):
            table[name].append(value)
    return {name: table[name.lower()] for name in columns}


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
