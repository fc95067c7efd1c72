"""Gain, input common mode and output level of the tone range bench."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tone_post import WINDOW_S, tone_gain  # noqa: E402
from wrdata import MeasureError, main_guard, read_table, report, run_dir, window_mean  # noqa: E402


def tail_mean(time, values, window=WINDOW_S):
    """Mean of values over the gain's window at the end of the record."""
    stop = time[-1]
    start = stop - window
    if start < time[0]:
        raise MeasureError(f"record of {time[-1] - time[0]:.4g} s is shorter than the {window:.4g} s window")
    return window_mean(time, values, start, stop)


def main():
    path = os.path.join(run_dir(), "range.txt")
    print(f"tone_range_post: reading {path}", file=sys.stderr)
    table = read_table(path, ["time", "vin", "vout", "vicm"])
    time = table["time"]
    report("gain_db", tone_gain(time, table["vin"], table["vout"]))
    report("vicm_mv", tail_mean(time, table["vicm"]) * 1e3)
    report("vout_dc_mv", tail_mean(time, table["vout"]) * 1e3)


if __name__ == "__main__":
    main_guard(main)
