#!/usr/bin/env python3
"""Device area of the channel's blocks from their schematic netlists."""

import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = "pemca_channel"


class AreaError(Exception):
    """A netlist whose device area cannot be read."""


def device_area(model, params, where):
    """Area in um2 of one device: gate and diffusion, capacitor plate or resistor body."""
    lowered = {key.lower(): value for key, value in params.items()}

    def need(*names):
        missing = [name for name in names if name not in lowered]
        if missing:
            raise AreaError(f"{where}: {model} has no {', '.join(missing)}")
        return [lowered[name] for name in names]

    if "fet" in model:
        width, length, drain, source = need("w", "l", "ad", "as")
        return width * length + drain + source
    if "cap_mim" in model or "res_" in model:
        width, length = need("w", "l")
        return width * length
    raise AreaError(f"{where}: unknown device {model}")


def read_blocks(paths):
    """Return {cell: (device area, [(instance cell, count)])} of the subcircuits in the given files."""
    blocks = {}
    for path in paths:
        if not os.path.isfile(path):
            raise AreaError(f"{path}: no such netlist")
        cell = None
        with open(path) as handle:
            for number, line in enumerate(handle, start=1):
                text = line.split(";")[0]
                fields = text.split()
                if not fields or fields[0].startswith("*"):
                    continue
                word = fields[0].lower()
                where = f"{path}:{number}"
                if word == ".subckt":
                    cell = fields[1]
                    blocks[cell] = [0.0, []]
                elif word == ".ends":
                    cell = None
                elif cell and word.startswith("x"):
                    params = {}
                    for key, value in re.findall(r"(\w+)=(\S+)", text):
                        try:
                            params[key] = float(value)
                        except ValueError:
                            raise AreaError(f"{where}: unparsed value {key}={value}") from None
                    names = [field for field in fields[1:] if "=" not in field]
                    model = names[-1]
                    if model.startswith("sky130_fd_pr__"):
                        blocks[cell][0] += device_area(model, params, where)
                    else:
                        blocks[cell][1].append(model)
    return {cell: (area, children) for cell, (area, children) in blocks.items()}


def channel_areas(blocks, top=TOP):
    """Device area of each block as often as the top uses it, and the total."""
    if top not in blocks:
        raise AreaError(f"no subcircuit {top}")
    rows = {}
    for child in blocks[top][1]:
        if child not in blocks:
            raise AreaError(f"{top} uses {child}, which no netlist holds")
        area, grandchildren = blocks[child]
        if grandchildren:
            raise AreaError(f"{child} holds blocks ({', '.join(grandchildren)}), which this estimate does not descend")
        count, _ = rows.get(child, (0, area))
        rows[child] = (count + 1, area)
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="*", help="block netlists (default: blocks/*.spice)")
    arguments = parser.parse_args()
    paths = arguments.netlists or sorted(
        os.path.join(ROOT, "blocks", name) for name in os.listdir(os.path.join(ROOT, "blocks")) if name.endswith(".spice"))
    try:
        print(f"area_estimate: reading {len(paths)} netlists", file=sys.stderr)
        rows = channel_areas(read_blocks(paths))
    except AreaError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    # one row a block, then the total
    print("| Block | Instances | Device area each (um2) | Device area (um2) |")
    print("|---|---|---|---|")
    total = 0.0
    for cell, (count, area) in rows.items():
        total += count * area
        print(f"| `{cell}` | {count} | {area:.0f} | {count * area:.0f} |")
    print(f"| total | | | {total:.0f} |")


if __name__ == "__main__":
    main()
