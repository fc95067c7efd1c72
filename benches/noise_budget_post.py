"""Noise budget of the channel by device group."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from noise_post import measure, servo_noise  # noqa: E402
from wrdata import MeasureError, main_guard, read_columns, report, run_dir  # noqa: E402

# Instance paths of each group, the electrodes by their bench names
GROUPS = {
    "ota": [("xdut", "xota"), ("xdut", "xbias")],
    "switches": [("xdut", "xchin"), ("xdut", "xchout")],
    "pseudo_resistors": [("xdut", "xcnet")],
    "electrodes": [("rep",), ("ren2",)],
    "filter": [("xdut", "xlpf")],
    "servo": [("xdut", "xdac"), ("xdut", "xdsl"), ("xdut", "xchds")],
}
REST = "rest"
REQUIRED = ("ota", "switches", "pseudo_resistors", "filter")
SUM_TOLERANCE = 0.01


def read_spectra(path):
    """Read the wrdata table of the noise plot into a dict of float lists by vector name."""
    table = read_columns(path)

    # check the vectors that the budget needs
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in table:
            raise MeasureError(f"{path}: missing column {name}")
    return table


def device_spectra(names):
    """Return the names of the per-device output spectra, leaving out their components.

    A component is named after its device with a suffix (".id", ".1overf",
    "_thermal"), so a name is a component when a shorter name ends where it
    has a dot or an underscore.
    """
    candidates = {name for name in names if name.startswith("onoise") and name != "onoise_spectrum"}
    devices = []
    for name in sorted(candidates):
        cuts = [index for index, character in enumerate(name) if character in "._"]
        if not any(name[:index] in candidates for index in cuts):
            devices.append(name)
    return devices


def device_path(name):
    """Return the instance path of a device spectrum as a tuple, as in ("xdut", "xota", "xtail", ...)."""
    parts = name[len("onoise") + 1:].split(".")

    # drop the device letter that ngspice puts ahead of a path inside a subcircuit
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    return tuple(parts)


def group_of(name):
    """Return the group of one device spectrum."""
    path = device_path(name)
    for group, prefixes in GROUPS.items():
        if any(path[:len(prefix)] == prefix for prefix in prefixes):
            return group
    return REST


def budget(table):
    """Return the input-referred power density of every group, keyed by group."""
    devices = device_spectra(table)
    members = {group: [] for group in [*GROUPS, REST]}
    for name in devices:
        members[group_of(name)].append(name)
    for group in REQUIRED:
        if not members[group]:
            raise MeasureError(f"no device spectrum of group {group}")
    print("noise_budget: " + ", ".join(f"{group} {len(names)}" for group, names in members.items()), file=sys.stderr)

    # refer each group to the input with the total's own gain
    gains = []
    for frequency, output, referred in zip(table["frequency"], table["onoise_spectrum"], table["inoise_spectrum"]):
        if output <= 0:
            raise MeasureError(f"output density is not positive at {frequency:g} Hz")
        gains.append(referred / output)
    densities = {}
    for group, names in members.items():
        densities[group] = [sum(table[name][index] ** 2 for name in names) * gain ** 2
                            for index, gain in enumerate(gains)]
    return densities


def write_density(path, frequency, vn):
    """Write a density table in the noise bench's form."""
    with open(path, "w") as handle:
        handle.write("frequency vn\n")
        for point, value in zip(frequency, vn):
            handle.write(f"{point:.10e} {value:.10e}\n")


def fold(folder, name, frequency, power):
    """Write one density and return its folded band average in V/rtHz, zero for a silent group."""
    if not any(power):
        return 0.0
    path = os.path.join(folder, f"noise_{name}.txt")
    write_density(path, frequency, [math.sqrt(value) for value in power])
    return measure(path)[0]


def main():
    folder = run_dir()
    table = read_spectra(os.path.join(folder, "noise_budget.txt"))
    frequency = table["frequency"]

    # fold the total and every group the same way
    total = fold(folder, "total", frequency, [value ** 2 for value in table["inoise_spectrum"]])
    folded = {group: fold(folder, group, frequency, power) for group, power in budget(table).items()}

    # add the integrator's own noise, read at baseband and referred through Cdsl/Cin
    baseband, _ = servo_noise(folder)

    # check that the folded groups add up as powers
    share = sum(value ** 2 for value in folded.values()) / total ** 2
    for group, value in folded.items():
        report(f"vn_{group}_nv", value * 1e9)
    report("vn_servo_baseband_nv", baseband * 1e9)
    report("vn_chopped_nv", total * 1e9)
    report("vn_in_nv", math.hypot(total, baseband) * 1e9)
    report("budget_sum_pct", share * 100)
    if abs(share - 1) > SUM_TOLERANCE:
        raise MeasureError(f"groups add up to {share * 100:.2f} % of the total power")


if __name__ == "__main__":
    main_guard(main)
