"""Settling time of the output DC after an electrode step, from the fast settle bench."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import MeasureError, main_guard, read_table, report, report_integrator, run_dir, window_mean  # noqa: E402

STEP_S = 2e-3
PERIOD_S = 200e-6
FINAL_PERIODS = 5
BAND_V = 1e-3
DRIFT_LIMIT_V = 0.5e-3


def period_means(time, vout, start):
    """Output means over whole chopper periods from start to the end of the record, as (end, mean) pairs."""
    count = int((time[-1] - start) / PERIOD_S + 1e-6)
    if time[0] > start:
        raise MeasureError(f"record starts at {time[0]:.4g} s, after the step at {start:.4g} s")
    return [(start + (index + 1) * PERIOD_S,
             window_mean(time, vout, start + index * PERIOD_S, start + (index + 1) * PERIOD_S))
            for index in range(count)]


def settle_time(time, vout, step=STEP_S):
    """Time from the step to the end of the last chopper period whose mean is over 1 mV from the final value.

    The final value is the mean of the last five periods. A record whose final value still moves by more
    than 0.5 mV against the five periods before gives no value.
    """
    means = period_means(time, vout, step)
    if len(means) < 3 * FINAL_PERIODS:
        raise MeasureError(f"{len(means)} chopper periods after the step, at least {3 * FINAL_PERIODS} needed")
    final = sum(mean for _, mean in means[-FINAL_PERIODS:]) / FINAL_PERIODS
    before = sum(mean for _, mean in means[-2 * FINAL_PERIODS:-FINAL_PERIODS]) / FINAL_PERIODS
    if abs(final - before) > DRIFT_LIMIT_V:
        raise MeasureError(f"output DC not settled: it moved {(final - before) * 1e3:.3f} mV in the last "
                           f"{2 * FINAL_PERIODS * PERIOD_S * 1e3:g} ms")
    outside = [end for end, mean in means if abs(mean - final) > BAND_V]
    return (max(outside) - step if outside else 0.0), final


def main():
    path = os.path.join(run_dir(), "settle.txt")
    print(f"settle_post: reading {path}", file=sys.stderr)
    table = read_table(path, ["time", "vout", "vd", "vdcm"])
    settle, final = settle_time(table["time"], table["vout"])
    report("settle_ms", settle * 1e3)
    report("vout_final_mv", final * 1e3)
    report_integrator(table["time"], table["vd"], table["vdcm"])


if __name__ == "__main__":
    main_guard(main)
