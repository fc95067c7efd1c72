"""Gain, output DC, input common-mode shift and electrode current of the servo bench."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tone_post import CHOP_HZ, TONE_HZ, phasor_gain  # noqa: E402
from wrdata import MeasureError, main_guard, read_table, report, report_integrator, run_dir, window_mean  # noqa: E402

GAIN = 100.0
# one whole tone period at the end of the record, which starts when FAST is released
WINDOW_S = 1 / TONE_HZ
# means of the input common mode over five chopper periods at each end of the window
CM_SPAN_S = 5 / CHOP_HZ
# the run at code zero with no offset is shorter, and its common mode is read over its last 2 ms
REFERENCE_WINDOW_S = 10 / CHOP_HZ
CM_MOVE_V = 1e-3
# each integrator output swings to within 0.15 V of the rails
INTEGRATOR_HEADROOM_V = 0.15
INTEGRATOR_LIMIT = 0.9


def window(time, length=WINDOW_S):
    """Start and stop of the window at the end of the record."""
    stop = time[-1]
    start = stop - length
    if start < time[0]:
        raise MeasureError(f"record of {time[-1] - time[0]:.4g} s is shorter than the {length:.4g} s window")
    return start, stop


def tail_mean(time, values, length=WINDOW_S):
    """Mean of values over the last length of the record."""
    return window_mean(time, values, *window(time, length))


def solve(matrix, vector):
    """Solve a small linear system by Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(matrix[index]) + [vector[index]] for index in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise MeasureError("singular fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for entry in range(column, size + 1):
                rows[row][entry] -= factor * rows[column][entry]
    result = [0.0] * size
    for row in range(size - 1, -1, -1):
        known = sum(rows[row][entry] * result[entry] for entry in range(row + 1, size))
        result[row] = (rows[row][size] - known) / rows[row][row]
    return result


def period_means(time, values, start, stop, chop_hz=CHOP_HZ):
    """Means of values over each whole chopper period in [start, stop], and the periods' bounds.

    A mean over a whole period removes the chopper ripple and every harmonic of it exactly.
    """
    periods = math.floor((stop - start) * chop_hz + 1e-9)
    if periods < 4:
        raise MeasureError(f"{periods} chopper periods in the fit window, at least 4 needed")
    bounds = [start + index / chop_hz for index in range(periods + 1)]
    samples = sum(1 for moment in time if start <= moment <= stop)
    if samples < 4 * periods:
        raise MeasureError(f"{samples} samples in {periods} chopper periods, too few to average them")

    if bounds[-1] > time[-1] + 1e-12:
        raise MeasureError("fit window runs past the record")
    means = [window_mean(time, values, low, high) for low, high in zip(bounds, bounds[1:])]
    return means, bounds


def fit_tone(time, values, start, stop, frequency=TONE_HZ):
    """Least-squares fit of a DC, a slope, and the sine and cosine parts over [start, stop].

    The fit is made on chopper-period means, with each term of the model averaged over the same
    periods, so the chopper ripple drops out. Returns (dc at the window's centre, slope, sine,
    cosine).
    """
    if time[0] > start + 1e-12:
        raise MeasureError("fit window starts before the record")
    means, bounds = period_means(time, values, start, stop)
    centre = (bounds[0] + bounds[-1]) / 2
    omega = 2 * math.pi * frequency

    # normal equations of the fit on the period means
    normal = [[0.0] * 4 for _ in range(4)]
    right = [0.0] * 4
    for mean, low, high in zip(means, bounds, bounds[1:]):
        basis = (1.0, ((low + high) / 2 - centre) / (stop - start),
                 (math.cos(omega * low) - math.cos(omega * high)) / (omega * (high - low)),
                 (math.sin(omega * high) - math.sin(omega * low)) / (omega * (high - low)))
        for row in range(4):
            right[row] += basis[row] * mean
            for column in range(4):
                normal[row][column] += basis[row] * basis[column]
    dc, slope, sine, cosine = solve(normal, right)
    return dc, slope / (stop - start), sine, cosine


def servo_gain(time, vin, vout, start, stop):
    """Gain in dB of vout against vin from the fitted tones; an inverted output has no gain."""
    return phasor_gain(fit_tone(time, vin, start, stop)[2:], fit_tone(time, vout, start, stop)[2:])


def output_dc(time, vout, gain=GAIN):
    """Signed output DC at the window's centre from the fit, referred to the input by the nominal gain."""
    dc, _, _, _ = fit_tone(time, vout, *window(time))
    return dc / gain


def whole_period_mean(time, values, start, stop, chop_hz=CHOP_HZ):
    """Mean over the whole chopper periods that end at stop and fit after start."""
    periods = math.floor((stop - start) * chop_hz + 1e-9)
    if periods < 1:
        raise MeasureError("window shorter than one chopper period")
    return window_mean(time, values, stop - periods / chop_hz, stop)


def settled_common_mode(time, vicm, start, stop, span=CM_SPAN_S, limit=CM_MOVE_V):
    """Common mode over the window's last span, or None where it moves more than limit across the window."""
    if stop - start < 2 * span:
        raise MeasureError("window shorter than two common-mode spans")
    first = window_mean(time, vicm, start, start + span)
    last = window_mean(time, vicm, stop - span, stop)
    if abs(last - first) > limit:
        return None, last - first
    return last, last - first


def integrator_in_range(vd, supply, limit=INTEGRATOR_LIMIT):
    """True while the integrator's differential output stays within limit of its range."""
    span = supply - 2 * INTEGRATOR_HEADROOM_V
    if span <= 0:
        raise MeasureError(f"supply of {supply:.4g} V leaves the integrator no range")
    return max(abs(value) for value in vd) <= limit * span


def main():
    folder = run_dir()
    path = os.path.join(folder, "servo.txt")
    print(f"servo_post: reading {path}", file=sys.stderr)
    table = read_table(path, ["time", "vin", "vout", "vicm", "vd", "vdcm", "ielp", "ieln", "vop", "von", "supply"])
    time = table["time"]
    start, stop = window(time)

    # integrator, electrodes and OTA outputs, printed in every run
    report_integrator(time, table["vd"], table["vdcm"])
    report("ielp_na", whole_period_mean(time, table["ielp"], start, stop) * 1e9)
    report("ieln_na", whole_period_mean(time, table["ieln"], start, stop) * 1e9)
    lows = [min(plus, minus) for moment, plus, minus in zip(time, table["vop"], table["von"]) if moment >= start]
    report("ota_low_min_mv", min(lows) * 1e3)

    # gain and DC only while the integrator is in range
    in_window = [value for moment, value in zip(time, table["vd"]) if moment >= start]
    if not integrator_in_range(in_window, table["supply"][-1]):
        raise MeasureError("the integrator is above 90 % of its range, so no gain or DC is given")
    dc = output_dc(time, table["vout"])
    report("gain_db", servo_gain(time, table["vin"], table["vout"], start, stop))
    report("dc_in_signed_uv", dc * 1e6)
    report("dc_in_uv", abs(dc) * 1e6)
    report("vout_dc_mv", dc * GAIN * 1e3)

    # input common mode against the run at code zero with no offset
    common, moved = settled_common_mode(time, table["vicm"], start, stop)
    report("vicm_mv", tail_mean(time, table["vicm"], CM_SPAN_S) * 1e3)
    report("vicm_move_mv", moved * 1e3)
    reference_path = os.path.join(folder, "servo_reference.txt")
    reference = read_table(reference_path, ["time", "vicm"])
    reference_start, reference_stop = window(reference["time"], REFERENCE_WINDOW_S)
    reference_common, reference_moved = settled_common_mode(reference["time"], reference["vicm"],
                                                            reference_start, reference_stop)
    report("vicm_reference_mv", tail_mean(reference["time"], reference["vicm"], CM_SPAN_S) * 1e3)
    report("vicm_reference_move_mv", reference_moved * 1e3)
    if common is None or reference_common is None:
        print("servo_post: the input common mode moves more than 1 mV across the window, so no shift is given",
              file=sys.stderr)
        return
    shift = common - reference_common
    report("cm_shift_signed_mv", shift * 1e3)
    report("cm_shift_mv", abs(shift) * 1e3)


if __name__ == "__main__":
    main_guard(main)
