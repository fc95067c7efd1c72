#!/usr/bin/env python3
"""PEMCA dead time from the four chopper gate nets."""

import os
import statistics

from wrdata import MeasureError, main_guard, read_table, report, run_dir

GATES = ("v(p1)", "v(p1b)", "v(p2)", "v(p2b)")
EDGES_PER_KIND = 2
CLUSTER_GAP = 0.2e-6


def crossings(times, values, level):
    """Return (time, +1 rising or -1 falling) for every crossing of level."""
    found = []
    for index in range(1, len(values)):
        before = values[index - 1] - level
        after = values[index] - level
        if before < 0 <= after or before >= 0 > after:
            share = before / (before - after)
            time = times[index - 1] + share * (times[index] - times[index - 1])
            found.append((time, 1 if after >= 0 else -1))
    return found


def group_edges(events):
    """Split sorted (time, gate, direction) events into clusters, one a clock edge."""
    clusters = []
    for event in sorted(events):
        if clusters and event[0] - clusters[-1][-1][0] < CLUSTER_GAP:
            clusters[-1].append(event)
        else:
            clusters.append([event])
    return clusters


def edge_dead_time(cluster):
    """Return (kind, dead time in s) of one clock edge's four gate crossings."""
    seen = {}
    for time, gate, direction in cluster:
        if gate in seen:
            raise MeasureError(f"{gate} crosses twice near {time * 1e6:.3f} us")
        seen[gate] = (time, direction)
    missing = [gate for gate in GATES if gate not in seen]
    if missing:
        start = cluster[0][0] * 1e6
        raise MeasureError(f"no crossing of {', '.join(missing)} near {start:.3f} us")

    # Which phase enters
    p1_time, p1_direction = seen["v(p1)"]
    p2_time, p2_direction = seen["v(p2)"]
    if p1_direction == p2_direction:
        raise MeasureError(f"p1 and p2 move the same way near {p1_time * 1e6:.3f} us")
    if seen["v(p1b)"][1] == p1_direction or seen["v(p2b)"][1] == p2_direction:
        raise MeasureError(f"a complement moves with its phase near {p1_time * 1e6:.3f} us")
    if p1_direction > 0:
        kind, leaving, entering = "21", ("v(p2)", "v(p2b)"), ("v(p1)", "v(p1b)")
    else:
        kind, leaving, entering = "12", ("v(p1)", "v(p1b)"), ("v(p2)", "v(p2b)")

    # Last leaving gate to first entering gate
    last_off = max(seen[gate][0] for gate in leaving)
    first_on = min(seen[gate][0] for gate in entering)
    return kind, first_on - last_off


def dead_times(table, edges_per_kind=EDGES_PER_KIND):
    """Return the smallest dead12 and dead21 in ns over every clock edge of the run."""
    times = table["time"]
    half = statistics.median(table["v(vdd)"]) / 2
    events = []
    for gate in GATES:
        for time, direction in crossings(times, table[gate], half):
            events.append((time, gate, direction))
    if not events:
        raise MeasureError("the gate nets never cross VDD/2")

    measured = {"12": [], "21": []}
    for cluster in group_edges(events):
        kind, dead = edge_dead_time(cluster)
        measured[kind].append(dead)
    for kind, values in measured.items():
        if len(values) != edges_per_kind:
            raise MeasureError(f"{len(values)} edges of kind {kind}, expected {edges_per_kind}")
    return min(measured["12"]) * 1e9, min(measured["21"]) * 1e9


def main():
    # Read the gate nets
    path = os.path.join(run_dir(), "deadtime.txt")
    print(f"reading {path}", flush=True)
    table = read_table(path, ["time", "v(vdd)", *GATES])

    # Report the worse edge of each kind
    dead12, dead21 = dead_times(table)
    report("dead12_ns", dead12)
    report("dead21_ns", dead21)


if __name__ == "__main__":
    main_guard(main)
