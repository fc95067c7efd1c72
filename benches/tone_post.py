"""Gain, supply current and ripple of the tone bench."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import (MeasureError, integrate, main_guard, read_table, report, report_integrator,  # noqa: E402
                    run_dir, window_mean)

TONE_HZ = 100.0
CHOP_HZ = 5000.0
WINDOW_S = 2 / TONE_HZ


def fourier(time, values, start, stop, frequency):
    """Return the in-phase (sine) and quadrature (cosine) amplitudes."""
    omega = 2 * math.pi * frequency
    sine = [value * math.sin(omega * moment) for moment, value in zip(time, values)]
    cosine = [value * math.cos(omega * moment) for moment, value in zip(time, values)]
    scale = 2 / (stop - start)
    return scale * integrate(time, sine, start, stop), scale * integrate(time, cosine, start, stop)


def tone_gain(time, vin, vout, frequency=TONE_HZ, window=WINDOW_S):
    """Gain in dB of vout against vin over the last window of the record.

    Raises MeasureError where the output is inverted, because a channel of
    the wrong sign has no gain figure.
    """
    stop = time[-1]
    start = stop - window
    if start < time[0]:
        raise MeasureError(f"record of {time[-1] - time[0]:.4g} s is shorter than the {window:.4g} s window")

    # compare the output phasor with the input phasor
    return phasor_gain(fourier(time, vin, start, stop, frequency), fourier(time, vout, start, stop, frequency))


def phasor_gain(tone_in, tone_out):
    """Gain in dB between two (sine, cosine) phasors; an inverted output has no gain."""
    in_sine, in_cosine = tone_in
    out_sine, out_cosine = tone_out
    input_power = in_sine ** 2 + in_cosine ** 2
    if input_power <= 0:
        raise MeasureError("no input tone")
    in_phase = (out_sine * in_sine + out_cosine * in_cosine) / input_power
    if in_phase <= 0:
        raise MeasureError(f"output is inverted (in-phase ratio {in_phase:.4g}), so no gain is given")
    return 20 * math.log10(math.sqrt((out_sine ** 2 + out_cosine ** 2) / input_power))


def mean_current(time, current, chop_hz=CHOP_HZ, window=WINDOW_S):
    """Average current over the whole chopper periods at the end of the record."""
    periods = math.floor(window * chop_hz + 1e-9)
    if periods < 1:
        raise MeasureError("window shorter than one chopper period")
    stop = time[-1]
    start = stop - periods / chop_hz
    if start < time[0]:
        raise MeasureError("record shorter than the current window")
    return window_mean(time, current, start, stop)


def ripple(time, vout, frequency=TONE_HZ, window=WINDOW_S):
    """Peak-to-peak of what is left after the tone and its mean are removed."""
    stop = time[-1]
    start = stop - window
    sine, cosine = fourier(time, vout, start, stop, frequency)
    mean = window_mean(time, vout, start, stop)
    omega = 2 * math.pi * frequency
    rest = [
        value - mean - sine * math.sin(omega * moment) - cosine * math.cos(omega * moment)
        for moment, value in zip(time, vout)
        if moment >= start
    ]
    return max(rest) - min(rest)


def main():
    path = os.path.join(run_dir(), "tone.txt")
    print(f"tone_post: reading {path}", file=sys.stderr)
    table = read_table(path, ["time", "vin", "vout", "idd", "vd", "vdcm"])
    time = table["time"]
    report("gain_db", tone_gain(time, table["vin"], table["vout"]))
    report("idd_ua", mean_current(time, table["idd"]) * 1e6)
    report("ripple_mv", ripple(time, table["vout"]) * 1e3)
    report_integrator(time, table["vd"], table["vdcm"])


if __name__ == "__main__":
    main_guard(main)
