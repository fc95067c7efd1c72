#!/usr/bin/env python3
"""Alpha fit test inputs."""

import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))

# Known-answer law per device: K in A/V^alpha, Vt in V, alpha
KNOWN = {
    "nlong": (7.5e-6, 0.56, 1.80),
    "nshort": (1.8e-4, 0.76, 1.15),
    "pshort": (6.7e-5, 0.70, 1.60),
}
VDD = 1.8


def law(vgs, k, vt, alpha):
    """Alpha-power drain current with a small floor below threshold."""
    return k * max(vgs - vt, 0.0) ** alpha + 1e-12


def write_table(path, rows, names):
    """Write rows in the wrdata layout with wr_singlescale and wr_vecnames."""
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<17s}" for name in names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value: .10e}" for value in row) + "\n")


def main():
    names = ["v-sweep", "vgs"] + [f"id_{kind}" for kind in KNOWN]
    steps = [index * 0.01 for index in range(181)]

    # Write the known-answer sweep
    rows = [[v, v] + [law(v, *KNOWN[kind]) for kind in KNOWN] for v in steps]
    write_table(os.path.join(HERE, "alpha_known", "sweep_tt.txt"), rows, names)
    print("wrote alpha_known/sweep_tt.txt")

    # Write a sweep cut short by a simulator message
    path = os.path.join(HERE, "alpha_garbled", "sweep_tt.txt")
    write_table(path, rows[:120], names)
    with open(path, "a") as handle:
        handle.write("Error: no convergence in DC sweep\n")
    print("wrote alpha_garbled/sweep_tt.txt")

    # Write a sweep whose current falls with Vgs
    falling = [[v, v] + [law(1.8 - v, *KNOWN[kind]) for kind in KNOWN] for v in steps]
    write_table(os.path.join(HERE, "alpha_garbled", "sweep_ss_cold.txt"), falling, names)
    print("wrote alpha_garbled/sweep_ss_cold.txt")


if __name__ == "__main__":
    main()
