"""Start-up error of the OTA input common mode."""

import bisect
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import MeasureError, main_guard, read_table, report, report_integrator, run_dir, window_mean  # noqa: E402

RUN_END_S = 70e-3
JUDGED_FROM_S = 50e-3
CHOPPER_PERIOD_S = 200e-6
DRIFT_SPAN_S = 10e-3
DRIFT_LIMIT_V = 1e-3


def value_at(time, value, instant):
    """Return value linearly interpolated at one instant inside the record."""
    index = min(max(bisect.bisect_left(time, instant), 1), len(time) - 1)
    start, stop = time[index - 1], time[index]
    if stop == start:
        return value[index]
    return value[index - 1] + (value[index] - value[index - 1]) * (instant - start) / (stop - start)


def measure(record_path, reference_path):
    """Return the largest distance of vicm from its operating point after JUDGED_FROM_S, in V."""
    record = read_table(record_path, ["time", "vicm"])
    reference = read_table(reference_path, ["vicm_op"], min_rows=1)
    time, vicm = record["time"], record["vicm"]
    vicm_op = reference["vicm_op"][0]

    # check the record
    for number in range(1, len(time)):
        if time[number] < time[number - 1]:
            raise MeasureError(f"{record_path}:{number + 2}: time runs backwards")
    end = time[-1]
    if end < JUDGED_FROM_S:
        raise MeasureError(f"{record_path}: record ends at {end * 1e3:g} ms, before {JUDGED_FROM_S * 1e3:g} ms")
    if end < RUN_END_S * (1 - 1e-6):
        raise MeasureError(f"{record_path}: record ends at {end * 1e3:g} ms, the run is {RUN_END_S * 1e3:g} ms")
    print(f"startup: {len(time)} points to {end * 1e3:g} ms, vicm_op {vicm_op:.6f} V", file=sys.stderr)

    # refuse a record that still moves
    last = window_mean(time, vicm, end - CHOPPER_PERIOD_S, end)
    earlier = window_mean(time, vicm, end - DRIFT_SPAN_S - CHOPPER_PERIOD_S, end - DRIFT_SPAN_S)
    if abs(last - earlier) > DRIFT_LIMIT_V:
        raise MeasureError(f"vicm not settled: its chopper-period mean moved {(last - earlier) * 1e3:.3f} mV "
                           f"in the last {DRIFT_SPAN_S * 1e3:g} ms")

    # take the worst distance from the judged instant on
    judged = [value_at(time, vicm, JUDGED_FROM_S)] + [level for instant, level in zip(time, vicm)
                                                      if instant > JUDGED_FROM_S]
    return max(abs(level - vicm_op) for level in judged)


def main():
    folder = run_dir()
    error = measure(os.path.join(folder, "startup.txt"), os.path.join(folder, "startup_op.txt"))
    report("vicm_err_mv", error * 1e3)
    servo = read_table(os.path.join(folder, "startup.txt"), ["time", "vd", "vdcm"])
    report_integrator(servo["time"], servo["vd"], servo["vdcm"])


if __name__ == "__main__":
    main_guard(main)
