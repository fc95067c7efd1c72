#!/usr/bin/env python3
"""Input-referred output spectrum of a channel model record."""

import argparse
import math
import sys

import numpy as np

BAND_HZ = (0.5, 150.0)
PLOT_HZ = (0.5, 2500.0)
LONGEST_SEGMENT_S = 4.0
TONE_GUARD_BINS = 4


class RecordError(Exception):
    """A record that cannot be measured."""


def read_record(path, columns=("time", "vin", "vout"), min_rows=16):
    """Read a whitespace table with a header line into a dict of arrays."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    if len(lines) < 1 + min_rows:
        raise RecordError(f"{path}: fewer than {min_rows} data rows")

    # header names
    names = [name.lower() for name in lines[0]]
    missing = [name for name in columns if name not in names]
    if missing:
        raise RecordError(f"{path}: missing column(s) {', '.join(missing)}")

    # data rows
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RecordError(f"{path}:{number}: unparsed line") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: a value is not finite")

    # Welch needs a uniform time step
    steps = np.diff(table[:, names.index("time")])
    if np.any(steps <= 0) or np.ptp(steps) > 1e-3 * np.mean(steps):
        raise RecordError(f"{path}: time is not uniformly spaced")
    return {name: table[:, names.index(name)] for name in columns}


def fourier(time, values, start, stop, frequency):
    """Return the sine and cosine amplitudes over [start, stop] by the trapezoid rule."""
    inside = (time >= start - 1e-12) & (time <= stop + 1e-12)
    moments = time[inside]
    omega = 2 * math.pi * frequency
    scale = 2 / (moments[-1] - moments[0])
    sine = scale * np.trapezoid(values[inside] * np.sin(omega * moments), moments)
    cosine = scale * np.trapezoid(values[inside] * np.cos(omega * moments), moments)
    return sine, cosine


def tone_gain(time, vin, vout, tone_hz):
    """Gain (V/V) of vout against vin over the whole tone periods at the end of the record."""
    periods = math.floor((time[-1] - time[0]) * tone_hz + 1e-9)
    if periods < 1:
        raise RecordError("record is shorter than one tone period")
    stop = time[-1]
    start = stop - periods / tone_hz

    # compare the output phasor with the input phasor
    in_sine, in_cosine = fourier(time, vin, start, stop, tone_hz)
    out_sine, out_cosine = fourier(time, vout, start, stop, tone_hz)
    input_power = in_sine ** 2 + in_cosine ** 2
    if input_power <= 0:
        raise RecordError(f"no input tone at {tone_hz:g} Hz")
    in_phase = (out_sine * in_sine + out_cosine * in_cosine) / input_power
    if in_phase <= 0:
        raise RecordError(f"output is inverted (in-phase ratio {in_phase:.4g}), so no gain is given")
    return math.sqrt((out_sine ** 2 + out_cosine ** 2) / input_power)


def remove_tone(time, values, tone_hz):
    """Subtract the least-squares mean, sine and cosine at the tone."""
    omega = 2 * math.pi * tone_hz
    basis = np.column_stack([np.ones_like(time), np.sin(omega * time), np.cos(omega * time)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return values - basis @ coefficients


def welch_density(time, values, segment_s):
    """One-sided power density (V^2/Hz) by Welch's method, Hann window, half overlap."""
    step = (time[-1] - time[0]) / (len(time) - 1)
    length = int(round(segment_s / step))
    if length < 8 or length > len(values):
        raise RecordError(f"segment of {segment_s:g} s does not fit the record")
    window = 0.5 - 0.5 * np.cos(2 * math.pi * np.arange(length) / length)
    hop = length // 2
    starts = range(0, len(values) - length + 1, hop)

    # average the windowed periodograms
    power = np.zeros(length // 2 + 1)
    for start in starts:
        segment = values[start:start + length]
        spectrum = np.fft.rfft(window * (segment - np.mean(segment)))
        power += np.abs(spectrum) ** 2
    power /= len(starts)
    density = power * step / np.sum(window ** 2)
    if length % 2 == 0:
        density[1:-1] *= 2
    else:
        density[1:] *= 2
    return np.fft.rfftfreq(length, step), density


def band_density(frequency, density, low, high, tone_hz=None):
    """Root of the mean power density over [low, high], skipping DC and the tone's bins."""
    resolution = frequency[1] - frequency[0]
    inside = (frequency >= max(low, 2 * resolution)) & (frequency <= high)
    if tone_hz is not None:
        inside &= np.abs(frequency - tone_hz) > TONE_GUARD_BINS * resolution
    if not np.any(inside):
        raise RecordError(f"no spectrum bin between {low:g} and {high:g} Hz")
    return math.sqrt(np.mean(density[inside]))


def segment_length(duration):
    """Longest Welch segment up to LONGEST_SEGMENT_S that leaves at least seven segments."""
    return min(LONGEST_SEGMENT_S, duration / 4)


def plot(frequency, input_density, png, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    from matplotlib.ticker import FormatStrFormatter

    shown = (frequency >= PLOT_HZ[0]) & (frequency <= PLOT_HZ[1])
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.loglog(frequency[shown], input_density[shown] * 1e9, linewidth=0.8)
    axes.axvspan(*BAND_HZ, color="0.9", zorder=0)
    axes.set_xlim(*PLOT_HZ)
    axes.xaxis.set_major_formatter(FormatStrFormatter("%g"))
    axes.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(FormatStrFormatter("%g"))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="record of the tone testbench (time vin vout)")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--title", default="PEMCA channel model, input-referred spectrum")
    parser.add_argument("--tone-hz", type=float, default=100.0)
    options = parser.parse_args()

    print(f"model_spectrum: reading {options.record}", file=sys.stderr)
    table = read_record(options.record)
    time, vin, vout = table["time"], table["vin"], table["vout"]
    gain = tone_gain(time, vin, vout, options.tone_hz)

    # spectrum of what the tone leaves
    rest = remove_tone(time, vout, options.tone_hz)
    frequency, density = welch_density(time, rest, segment_length(time[-1] - time[0]))
    input_density = np.sqrt(density) / gain
    noise = band_density(frequency, density, *BAND_HZ, tone_hz=options.tone_hz) / gain
    print(f"gain_db = {20 * math.log10(gain):.6f}")
    print(f"vn_in_nv = {noise * 1e9:.6g}")

    print(f"model_spectrum: writing {options.png}", file=sys.stderr)
    plot(frequency, input_density, options.png, options.title)


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
