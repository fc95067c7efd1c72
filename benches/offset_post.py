"""Residual input offset of the offset bench."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import MeasureError, main_guard, read_table, report, report_integrator, run_dir, window_mean  # noqa: E402

GAIN = 100.0
CHOP_HZ = 5000.0
START_S = 5e-3
PERIODS = 10


def input_offset(time, vout, start=START_S, periods=PERIODS, chop_hz=CHOP_HZ, gain=GAIN):
    """Signed input offset: the output mean over whole chopper periods over the gain."""
    stop = start + periods / chop_hz
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"record {time[0]:.4g} to {time[-1]:.4g} s does not cover {start:.4g} to {stop:.4g} s")
    return window_mean(time, vout, start, stop) / gain


def main():
    path = os.path.join(run_dir(), "offset.txt")
    print(f"offset_post: reading {path}", file=sys.stderr)
    table = read_table(path, ["time", "vout", "vd", "vdcm"])
    offset = input_offset(table["time"], table["vout"])
    report("vos_signed_uv", offset * 1e6)
    report("vos_uv", abs(offset) * 1e6)
    report_integrator(table["time"], table["vd"], table["vdcm"])


if __name__ == "__main__":
    main_guard(main)
