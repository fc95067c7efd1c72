#!/usr/bin/env python3
"""Datasheet plots from the runs of make datasheet-plots."""

import argparse
import glob
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from wrdata import MeasureError, read_table  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
NOISE_CORNERS = ("tt", "ff_hot")
DEAD_TIME_LIMITS_NS = (3, 12)
BAND_HZ = (0.5, 150.0)
TONE_SPAN_S = 20e-3
SIZE_IN = (6.4, 4.0)
DPI = 100


def run_file(run, name):
    """Return the one file of that name in a signoff sim run folder."""
    found = glob.glob(os.path.join(run, "spec", "*", "*", name))
    if len(found) != 1:
        raise MeasureError(f"{run}: {len(found)} files named {name}, expected 1")
    return found[0]


def read_figures(path):
    """Return the "name = number" lines of a post script's log as a dict of floats."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    figures = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if " = " not in line:
                continue
            name, value = line.split(" = ", 1)
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise MeasureError(f"{path}:{number}: unparsed figure") from None
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise MeasureError(f"{path}: no figure {name}")
    return figures[name]


def caption(axes, text):
    axes.figure.text(0.01, 0.01, text, fontsize=7, color="0.35")


def plot_tone(pyplot, folder, output):
    # read the last periods of the tone
    run = os.path.join(folder, "plot_tone_tt")
    path = run_file(run, "tone.txt")
    table = read_table(path, ["time", "vin", "vout"])
    stop = table["time"][-1]
    points = [(moment, vin, vout) for moment, vin, vout in zip(table["time"], table["vin"], table["vout"])
              if moment >= stop - TONE_SPAN_S]
    gain = figure(read_figures(run_file(run, "post.log")), "gain_db", run)

    # draw the output and the scaled input
    fig, axes = pyplot.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.plot([point[0] * 1e3 for point in points], [point[2] * 1e3 for point in points],
              lw=0.8, label="OUTP - OUTN")
    axes.plot([point[0] * 1e3 for point in points], [point[1] * 1e5 for point in points],
              lw=0.8, ls="--", color="0.4", label="100 (INP - INN)")
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("differential output (mV)")
    axes.set_title(f"1 mVpp tone at 100 Hz, tt, gain {gain:.2f} dB")
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(alpha=0.3)
    caption(axes, f"signoff sim signoff/pemca.toml tone --corner tt ({run})")
    save(fig, output)


def plot_noise(pyplot, folder, output):
    fig, axes = pyplot.subplots(figsize=SIZE_IN, dpi=DPI)
    runs = []
    for corner, colour in zip(NOISE_CORNERS, ("C0", "C3")):
        # draw the density and its folded band average
        run = os.path.join(folder, f"plot_noise_{corner}")
        table = read_table(run_file(run, "noise.txt"), ["frequency", "vn"])
        level = figure(read_figures(run_file(run, "post.log")), "vn_in_nv", run)
        axes.loglog(table["frequency"], [value * 1e9 for value in table["vn"]], lw=0.9, color=colour,
                    label=f"{corner}, clock held in phase 1")
        axes.hlines(level, *BAND_HZ, colors=colour, lw=2.2,
                    label=f"{corner}, folded into 0.5 to 150 Hz: {level:.1f} nV/rtHz")
        runs.append(run)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.set_title("Input-referred noise density (.noise)")
    axes.legend(loc="upper right", fontsize=7)
    axes.grid(alpha=0.3, which="both")
    caption(axes, "signoff sim signoff/pemca.toml noise --corner tt, ff_hot (" + ", ".join(runs) + ")")
    save(fig, output)


def plot_dead_time(pyplot, folder, output):
    # read both edges at every corner
    dead12, dead21 = [], []
    for corner in CORNERS:
        run = os.path.join(folder, f"plot_deadtime_{corner}")
        path = run_file(run, "post.log")
        figures = read_figures(path)
        dead12.append(figure(figures, "dead12_ns", path))
        dead21.append(figure(figures, "dead21_ns", path))

    # draw the edges side by side with the limits
    fig, axes = pyplot.subplots(figsize=SIZE_IN, dpi=DPI)
    places = range(len(CORNERS))
    axes.bar([place - 0.2 for place in places], dead12, width=0.4, label="phase 1 to 2")
    axes.bar([place + 0.2 for place in places], dead21, width=0.4, label="phase 2 to 1")
    for limit in DEAD_TIME_LIMITS_NS:
        axes.axhline(limit, color="C3", lw=0.8, ls="--")
    axes.set_xticks(list(places))
    axes.set_xticklabels(CORNERS)
    axes.set_ylim(0, 14)
    axes.set_ylabel("dead time (ns)")
    axes.set_title("Dead time at the chopper switch gates, extracted core")
    axes.legend(loc="upper left", fontsize=8)
    axes.grid(alpha=0.3, axis="y")
    caption(axes, f"signoff sim signoff/pemca.toml deadtime --corner CORNER ({folder}/plot_deadtime_CORNER)")
    save(fig, output)


def save(fig, output):
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(output, dpi=DPI)
    print(f"plot_datasheet: wrote {output} ({os.path.getsize(output)} bytes)")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder of the plot runs, as build/datasheet")
    parser.add_argument("--doc", default=os.path.join(ROOT, "doc"))
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    try:
        plot_tone(pyplot, arguments.runs, os.path.join(arguments.doc, "datasheet_tone.png"))
        plot_noise(pyplot, arguments.runs, os.path.join(arguments.doc, "datasheet_noise.png"))
        plot_dead_time(pyplot, arguments.runs, os.path.join(arguments.doc, "datasheet_dead_time.png"))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
