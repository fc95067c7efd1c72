#!/usr/bin/env python3
"""Dead-time post script test inputs."""

import os

HERE = os.path.dirname(os.path.abspath(__file__))
VDD = 1.8
RAMP = 0.4e-9
SKEW = 0.1e-9
GATES = ("v(p1)", "v(p1b)", "v(p2)", "v(p2b)")

# Known answers in ns: the dead time of each edge, in time order, starting in phase 2
CASES = {
    "deadtime_known": {"21": [5.0, 5.0], "12": [6.0, 6.0]},
    "deadtime_unequal_a": {"21": [5.0, 7.0], "12": [8.0, 4.0]},
    "deadtime_unequal_b": {"21": [7.0, 5.0], "12": [4.0, 8.0]},
    "deadtime_swapped": {"21": [5.0, -2.0], "12": [6.0, 6.0]},
    "deadtime_one_edge": {"21": [5.0], "12": [6.0]},
}


def edges_of(dead_times, stuck=None):
    """Return {gate: [(crossing time, new level)]} for alternating 2-to-1 and 1-to-2 edges."""
    edges = {gate: [] for gate in GATES}
    order = []
    for index in range(max(len(dead_times["21"]), len(dead_times["12"]))):
        if index < len(dead_times["21"]):
            order.append(("21", dead_times["21"][index]))
        if index < len(dead_times["12"]):
            order.append(("12", dead_times["12"][index]))
    for number, (kind, dead) in enumerate(order):
        clock = 10e-6 + number * 100e-6
        leaving, entering = (("v(p2)", "v(p2b)"), ("v(p1)", "v(p1b)")) if kind == "21" else \
            (("v(p1)", "v(p1b)"), ("v(p2)", "v(p2b)"))
        last_off = clock + SKEW
        first_on = last_off + dead * 1e-9

        # Leaving true gate falls, its complement rises a skew later
        edges[leaving[0]].append((clock, 0.0))
        edges[leaving[1]].append((last_off, VDD))

        # Entering true gate rises first, its complement falls a skew later
        edges[entering[0]].append((first_on, VDD))
        edges[entering[1]].append((first_on + SKEW, 0.0))
    if stuck:
        gate, number = stuck
        del edges[gate][number]
    return edges


def waveform(start, gate_edges, time):
    """Return the level of a gate at time from its crossing list."""
    level = start
    for crossing, new in gate_edges:
        if time >= crossing + RAMP / 2:
            level = new
        elif time > crossing - RAMP / 2:
            share = (time - crossing + RAMP / 2) / RAMP
            return level + (new - level) * share
    return level


def write_case(name, edges):
    """Write one case in the wrdata layout."""
    starts = {"v(p1)": 0.0, "v(p1b)": VDD, "v(p2)": VDD, "v(p2b)": 0.0}
    times = {0.0, 400e-6}
    for gate_edges in edges.values():
        for crossing, _ in gate_edges:
            times.update({crossing - RAMP / 2, crossing, crossing + RAMP / 2})
    folder = os.path.join(HERE, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "deadtime.txt"), "w") as handle:
        handle.write(" time              v(vdd)            " + " ".join(f"{g:<17s}" for g in GATES) + "\n")
        for time in sorted(times):
            values = [time, VDD] + [waveform(starts[g], edges[g], time) for g in GATES]
            handle.write(" " + " ".join(f"{value: .10e}" for value in values) + "\n")
    print(f"wrote {name}/deadtime.txt")


def main():
    # Write the known and worst-of cases
    for name, dead_times in CASES.items():
        write_case(name, edges_of(dead_times))

    # Write a run where P1B misses its second rise
    write_case("deadtime_stuck", edges_of(CASES["deadtime_known"], stuck=("v(p1b)", 1)))

    # Write a run cut short by a simulator message
    folder = os.path.join(HERE, "deadtime_garbled")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(HERE, "deadtime_known", "deadtime.txt")) as source:
        lines = source.readlines()
    with open(os.path.join(folder, "deadtime.txt"), "w") as handle:
        handle.writelines(lines[:10])
        handle.write(" 1.0e-05 1.8 0.0 1.8 nan 0.0\n")
        handle.writelines(lines[10:])
    print("wrote deadtime_garbled/deadtime.txt")


if __name__ == "__main__":
    main()
