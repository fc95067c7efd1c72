"""Gain and output DC of the servo bench."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tone_post import TONE_HZ, tone_gain  # noqa: E402
from wrdata import MeasureError, main_guard, read_table, report, report_integrator, run_dir, window_mean  # noqa: E402

GAIN = 100.0
# one whole tone period, which holds the tone's DC and phasor exactly; it starts 3 ms after FAST is released
WINDOW_S = 1 / TONE_HZ


def tail_mean(time, values, window=WINDOW_S):
    """Mean of values over the gain's window at the end of the record, one whole tone period."""
    stop = time[-1]
    start = stop - window
    if start < time[0]:
        raise MeasureError(f"record of {time[-1] - time[0]:.4g} s is shorter than the {window:.4g} s window")
    return window_mean(time, values, start, stop)


def output_dc(time, vout, gain=GAIN):
    """Signed output DC over the window, referred to the input by the nominal gain."""
    return tail_mean(time, vout) / gain


def main():
    path = os.path.join(run_dir(), "servo.txt")
    print(f"servo_post: reading {path}", file=sys.stderr)
    table = read_table(path, ["time", "vin", "vout", "vicm", "vd", "vdcm"])
    time = table["time"]
    dc = output_dc(time, table["vout"])
    report("gain_db", tone_gain(time, table["vin"], table["vout"], window=WINDOW_S))
    report("dc_in_signed_uv", dc * 1e6)
    report("dc_in_uv", abs(dc) * 1e6)
    report("vout_dc_mv", dc * GAIN * 1e3)
    report("vicm_mv", tail_mean(time, table["vicm"]) * 1e3)
    report_integrator(time, table["vd"], table["vdcm"])


if __name__ == "__main__":
    main_guard(main)
