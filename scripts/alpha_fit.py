#!/usr/bin/env python3
"""Alpha-power fit of the clock generator devices and dead-time prediction.

The law is Id = K (Vgs - Vt)^alpha at Vds = VDD (Sakurai and Newton, "Alpha-power law
MOSFET model and its applications to CMOS inverter delay and other formulas"). The stage
delay is their inverter formula, t = (1/2 - (1 - Vt/VDD)/(1 + alpha)) tin + C VDD/(2 Id0).
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from wrdata import MeasureError, read_table  # noqa: E402

MODELS = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = ("tt", "ss_cold", "ff_hot")

# Swept devices: name, model, W, L in um
DEVICES = {
    "nlong": ("sky130_fd_pr__nfet_01v8", 0.42, 5.0),
    "nshort": ("sky130_fd_pr__nfet_01v8", 0.42, 0.15),
    "pshort": ("sky130_fd_pr__pfet_01v8", 0.42, 0.15),
}

# Capacitance estimates for nfet_01v8 and pfet_01v8 (fF/um2, fF/um)
COX = 8.3
OVERLAP = 0.3
JUNCTION_AREA = 1.0
JUNCTION_PERIMETER = 0.1

# Cells whose capacitors load the generator's nets: its own and the routes placed in the channel
LOADING_CELLS = ("pemca_clkgen", "pemca_channel")

# Dead-time paths: output net, edge, pulling devices in series
PATHS = {
    "dead21": {
        "start": ("P2B", "rise", ["XD2BP"]),
        "stages": [
            ("C21", "fall", ["XC21N"]),
            ("C22", "rise", ["XC22P"]),
            ("C23", "fall", ["XC23N"]),
            ("F2", "rise", ["XC24P"]),
            ("NA", "fall", ["XA1N", "XA2N", "XA3N"]),
            ("P1", "rise", ["XD1P"]),
        ],
    },
    "dead12": {
        "start": ("P1B", "rise", ["XD1BP"]),
        "stages": [
            ("C11", "fall", ["XC11N"]),
            ("C12", "rise", ["XC12P"]),
            ("C13", "fall", ["XC13N"]),
            ("F1", "rise", ["XC14P"]),
            ("NB", "fall", ["XB1N", "XB2N", "XB3N"]),
            ("P2", "rise", ["XD2P"]),
        ],
    },
}

# Both chopper quads hang on the four gate nets
QUADS_PER_GATE_NET = 2


class FitError(Exception):
    """A sweep that cannot be fitted or predicted from."""


def fit_alpha(vgs, ids, vdd, low_fraction=0.5):
    """Fit Id = K (Vgs - Vt)^alpha over VDD*low_fraction <= Vgs <= VDD.

    Returns (alpha, vt, k). The threshold is searched on a 1 mV grid and, for each
    candidate, log Id against log(Vgs - Vt) is a straight line of slope alpha.
    """
    points = [(v, i) for v, i in zip(vgs, ids) if low_fraction * vdd <= v <= vdd * 1.0001]
    if len(points) < 5:
        raise FitError(f"only {len(points)} sweep points between {low_fraction * vdd:.2f} V and {vdd:.2f} V")
    if any(i <= 0 for _, i in points):
        raise FitError("drain current is not positive over the fit range")
    if any(b[1] <= a[1] for a, b in zip(points, points[1:])):
        raise FitError("drain current does not rise with Vgs over the fit range")

    best = None
    lowest_v = points[0][0]
    for step in range(1, int(lowest_v * 1000)):
        vt = lowest_v - step * 1e-3
        xs = [math.log(v - vt) for v, _ in points]
        ys = [math.log(i) for _, i in points]
        alpha, log_k = _line(xs, ys)
        residual = sum((y - (log_k + alpha * x)) ** 2 for x, y in zip(xs, ys))
        if best is None or residual < best[0]:
            best = (residual, alpha, vt, math.exp(log_k))
    if best is None:
        raise FitError("no threshold candidate below the fit range")
    _, alpha, vt, k = best
    if not 0.5 <= alpha <= 2.5:
        raise FitError(f"fitted alpha {alpha:.3f} is outside 0.5 to 2.5")
    return alpha, vt, k


def _line(xs, ys):
    """Least-squares slope and intercept."""
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    sxx = sum((x - mean_x) ** 2 for x in xs)
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
    slope = sxy / sxx
    return slope, mean_y - slope * mean_x


def stage_delay(load, vdd, alpha, vt, id0, t_in):
    """Return (delay, output transition) of one stage, both in s.

    load in F, id0 the pulling current at |Vgs| = |Vds| = VDD, t_in the full-swing
    ramp time of the input. The output ramp is taken as C VDD / Id0.
    """
    if load <= 0 or id0 <= 0:
        raise FitError("stage load and current must be positive")
    slope_part = max(0.0, 0.5 - (1 - vt / vdd) / (1 + alpha)) * t_in
    return slope_part + load * vdd / (2 * id0), load * vdd / id0


def parse_netlist(paths):
    """Return (devices, capacitors) of the subcircuits in the given SPICE files.

    devices maps 'CELL.NAME' to dict(cell, d, g, s, model, w, l, ad, pd);
    capacitors is a list of (cell, net, farads).
    """
    devices, capacitors = {}, []
    for path in paths:
        if not os.path.isfile(path):
            raise FitError(f"{path}: no such netlist")
        cell = None
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if not fields or fields[0].startswith("*"):
                    continue
                word = fields[0].lower()
                if word == ".subckt":
                    cell = fields[1]
                elif word == ".ends":
                    cell = None
                elif cell and word.startswith("x") and len(fields) >= 6:
                    params = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
                    # Skip block instances, which carry no device size
                    if "W" not in params:
                        continue
                    devices[f"{cell}.{fields[0].upper()}"] = {
                        "cell": cell, "d": fields[1], "g": fields[2], "s": fields[3],
                        "model": fields[5], "w": float(params["W"]), "l": float(params["L"]),
                        "ad": float(params.get("ad", 0)), "pd": float(params.get("pd", 0)),
                    }
                elif cell and word.startswith("c") and len(fields) >= 4:
                    capacitors.append((cell, fields[1], _spice_number(fields[3])))
    return devices, capacitors


def _spice_number(text):
    """Read a SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([\d.eE+-]+)(meg|[fpnumk]?)", text.lower())
    if not match:
        raise FitError(f"cannot read the value {text}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale[match.group(2)]


def net_load(net, devices, capacitors):
    """Estimate the capacitance in F on a net of pemca_clkgen, chopper quads included."""
    femto = 0.0
    for device in devices.values():
        weight = 1 if device["cell"] == "pemca_clkgen" else QUADS_PER_GATE_NET
        if device["cell"] == "pemca_clkgen":
            on_gate = device["g"] == net
            on_drain = device["d"] == net
            on_source = device["s"] == net
        else:
            on_gate, on_drain, on_source = device["g"] == net, False, False
        if on_gate:
            femto += weight * (COX * device["w"] * device["l"] + 2 * OVERLAP * device["w"])
        for touched in (on_drain, on_source):
            if touched:
                femto += JUNCTION_AREA * device["ad"] + JUNCTION_PERIMETER * device["pd"]
                femto += OVERLAP * device["w"]
    femto += sum(value * 1e15 for cell, node, value in capacitors
                 if cell in LOADING_CELLS and node == net)
    return femto * 1e-15


def device_current(device, fits, vdd, series=1):
    """Return (Id0, alpha, Vt) of a netlist device from the fit of its kind."""
    kind = ("p" if "pfet" in device["model"] else "n") + ("long" if device["l"] > 1 else "short")
    if kind not in fits:
        raise FitError(f"no fit for a device of kind {kind}")
    alpha, vt, k = fits[kind]
    _, width, length = DEVICES[kind]
    scale = device["w"] / width * length / device["l"]
    return k * (vdd - vt) ** alpha * scale / series, alpha, vt


def predict_dead_time(path, devices, capacitors, fits, vdd):
    """Return (dead time in s, list of (net, delay in s)) along one feedback path."""
    start_net, _, start_devices = path["start"]
    device = devices[f"pemca_clkgen.{start_devices[0]}"]
    id0, _, _ = device_current(device, fits, vdd)
    t_in = net_load(start_net, devices, capacitors) * vdd / id0

    total, delays = 0.0, []
    for net, _, names in path["stages"]:
        pulling = [devices[f"pemca_clkgen.{name}"] for name in names]
        id0, alpha, vt = device_current(pulling[0], fits, vdd, series=len(pulling))
        delay, t_in = stage_delay(net_load(net, devices, capacitors), vdd, alpha, vt, id0, t_in)
        delays.append((net, delay))
        total += delay
    return total, delays


def read_sweep(path):
    """Read one corner's sweep table into {kind: (vgs, ids)}."""
    columns = ["vgs"] + [f"id_{kind}" for kind in DEVICES]
    table = read_table(path, columns, min_rows=10)
    return {kind: (table["vgs"], table[f"id_{kind}"]) for kind in DEVICES}


def sweep_deck(corner, process, vdd, temp, table):
    """Return an ngspice deck that sweeps every device at Vds = VDD."""
    lines = [f"alpha sweep {corner}", f".lib {MODELS} {process}", f".temp {temp}",
             "Vg G 0 0", f"Bgp GP 0 V = {vdd} - v(g)"]
    for kind, (model, width, length) in DEVICES.items():
        area = f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * width + 0.58:.4g} ps={2 * width + 0.58:.4g}"
        if kind.startswith("n"):
            lines.append(f"V{kind} D{kind} 0 {vdd}")
            lines.append(f"X{kind} D{kind} G 0 0 {model} W={width} L={length} {area} nf=1")
        else:
            lines.append(f"V{kind} S{kind} 0 {vdd}")
            lines.append(f"X{kind} 0 GP S{kind} S{kind} {model} W={width} L={length} {area} nf=1")
    lines += [".control", "set num_threads=1", f"dc Vg 0 {vdd} 0.01", "let vgs = v(g)"]
    for kind in DEVICES:
        lines.append(f"let id_{kind} = -i(v{kind})")
    lines += ["set wr_singlescale", "set wr_vecnames",
              f"wrdata {table} vgs " + " ".join(f"id_{kind}" for kind in DEVICES),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_sweeps(corners, folder):
    """Run one ngspice DC sweep deck a corner into folder."""
    os.makedirs(folder, exist_ok=True)
    for name, (process, vdd, temp) in corners.items():
        table = f"sweep_{name}.txt"
        deck = os.path.join(folder, f"sweep_{name}.sp")
        with open(deck, "w") as handle:
            handle.write(sweep_deck(name, process, vdd, temp, table))
        print(f"sweeping {name} in {folder}", flush=True)
        result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder,
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise FitError(f"ngspice failed on {deck}: {result.stderr.strip()[-300:]}")


def read_corners(limits, names):
    """Return {name: (process, vdd, temp)} from the corner table of the limits file."""
    with open(limits, "rb") as handle:
        table = {c["name"]: (c["process"], c["vdd"], c["temp"]) for c in tomllib.load(handle)["corner"]}
    missing = [name for name in names if name not in table]
    if missing:
        raise FitError(f"{limits}: no corner {', '.join(missing)}")
    return {name: table[name] for name in names}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--sweeps", help="read existing sweep tables from this folder, run no ngspice")
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "alpha"))
    parser.add_argument("--limits", default=os.path.join(ROOT, "signoff", "pemca.limits.toml"))
    arguments = parser.parse_args(argv)

    # Sweep or reuse
    corners = read_corners(arguments.limits, arguments.corners)
    folder = arguments.sweeps or arguments.work
    if not arguments.sweeps:
        run_sweeps(corners, folder)

    # Fit and predict
    netlists = [os.path.join(ROOT, "blocks", f"{cell}.spice") for cell in ("pemca_clkgen", "pemca_chop", "pemca_channel")]
    devices, capacitors = parse_netlist(netlists)
    print("corner  device  alpha    Vt_V      K_A/V^a   Id0_uA")
    for name, (_, vdd, _) in corners.items():
        sweeps = read_sweep(os.path.join(folder, f"sweep_{name}.txt"))
        fits = {}
        for kind, (vgs, ids) in sweeps.items():
            try:
                fits[kind] = fit_alpha(vgs, ids, vdd)
            except FitError as error:
                raise FitError(f"{name} {kind}: {error}") from None
            alpha, vt, k = fits[kind]
            print(f"{name:7s} {kind:7s} {alpha:6.3f} {vt:8.3f} {k:12.4g} {k * (vdd - vt) ** alpha * 1e6:8.2f}")
        for label, path in PATHS.items():
            total, delays = predict_dead_time(path, devices, capacitors, fits, vdd)
            stages = " ".join(f"{net}={delay * 1e9:.2f}" for net, delay in delays)
            print(f"{name} {label}_ns = {total * 1e9:.2f} ({stages})", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (FitError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
