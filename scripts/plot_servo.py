#!/usr/bin/env python3
"""Plot of the output DC after a 300 mV electrode step, from the model's servo records."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_record(path):
    """Return time, period-mean output and integrator output of a servo testbench record."""
    if not os.path.isfile(path):
        sys.exit(f"plot_servo: {path}: no such record")
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["time", "vout_mean", "vd"]:
            sys.exit(f"plot_servo: {path}: unexpected header {' '.join(header)}")
        rows = [line.split() for line in handle if line.strip()]
    try:
        return [[float(row[column]) for row in rows] for column in range(3)]
    except (ValueError, IndexError):
        sys.exit(f"plot_servo: {path}: unparsed row")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder of make servo-records")
    parser.add_argument("png", help="picture to write")
    arguments = parser.parse_args()

    # draw both corners, with and without FAST
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, style in (("tt", "-"), ("ss_cold", "--")):
        for fast, colour in ((5, "tab:blue"), (0, "tab:red")):
            path = os.path.join(arguments.folder, f"step_{corner}_fast{fast}.txt")
            time, vout, _ = read_record(path)
            label = f"{corner}, FAST {fast} ms" if fast else f"{corner}, FAST low"
            axis.plot(time, [value * 1e3 for value in vout], style, color=colour, label=label)
            print(f"plot_servo: {path}, {len(time)} periods", file=sys.stderr)

    # label the plot
    axis.set_xscale("log")
    axis.set_xlim(1e-3, 4)
    axis.set_yscale("symlog", linthresh=1.0)
    axis.set_xlabel("time (s)")
    axis.set_ylabel("output DC (mV)")
    axis.set_title("300 mV electrode step, code 29, model (make servo-records)", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.png)
    print(f"plot_servo: wrote {arguments.png}", file=sys.stderr)


if __name__ == "__main__":
    main()
