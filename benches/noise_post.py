"""Chopper noise folding of the noise bench."""

import bisect
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import MeasureError, main_guard, read_table, report, run_dir  # noqa: E402

CHOPPER_HZ = 5e3
HARMONICS = range(1, 16, 2)
BAND_HZ = (0.5, 150.0)
GRID_STEP_HZ = 0.05


class Density:
    """Power density S(f) = vn(f)^2, interpolated linearly in log f and log S."""

    def __init__(self, frequency, vn, path):
        for number, (point, value) in enumerate(zip(frequency, vn), start=2):
            if point <= 0:
                raise MeasureError(f"{path}:{number}: frequency {point:g} Hz is not positive")
            if value <= 0:
                raise MeasureError(f"{path}:{number}: density {value:g} V/rtHz is not positive")
        for number in range(1, len(frequency)):
            if frequency[number] <= frequency[number - 1]:
                raise MeasureError(f"{path}:{number + 2}: frequency does not rise")
        self.log_frequency = [math.log(point) for point in frequency]
        self.log_power = [2 * math.log(value) for value in vn]

    def __call__(self, frequency):
        logs = self.log_frequency
        position = math.log(frequency)

        # extend the first segment below the table, hold the index inside it elsewhere
        index = min(max(bisect.bisect_right(logs, position), 1), len(logs) - 1)
        low, high = logs[index - 1], logs[index]
        share = (position - low) / (high - low)
        return math.exp(self.log_power[index - 1] + share * (self.log_power[index] - self.log_power[index - 1]))


def band_grid():
    """Return the baseband frequencies and their trapezoid weights, summing to one."""
    low, high = BAND_HZ
    count = int(round((high - low) / GRID_STEP_HZ))
    points = [low + (high - low) * index / count for index in range(count + 1)]
    weights = [1.0 / count] * (count + 1)
    weights[0] = weights[-1] = 0.5 / count
    return points, weights


def folded(density, baseband):
    """Return S_eq at one baseband frequency."""
    total = 0.0
    for harmonic in HARMONICS:
        carrier = harmonic * CHOPPER_HZ
        total += 4 / (harmonic * math.pi) ** 2 * (density(carrier - baseband) + density(carrier + baseband))
    return total


def measure(path):
    """Return the folded and the plain band-averaged densities in V/rtHz."""
    table = read_table(path, ["frequency", "vn"])
    frequency, vn = table["frequency"], table["vn"]
    density = Density(frequency, vn, path)

    # check the span
    top = HARMONICS[-1] * CHOPPER_HZ + BAND_HZ[1]
    if frequency[-1] < top * (1 - 1e-9):
        raise MeasureError(f"{path}: table ends at {frequency[-1]:g} Hz, folding needs {top:g} Hz")
    if frequency[0] > 2 * BAND_HZ[0] * (1 + 1e-9):
        raise MeasureError(f"{path}: table starts at {frequency[0]:g} Hz, the band needs {2 * BAND_HZ[0]:g} Hz or less")
    print(f"noise: {len(frequency)} points from {frequency[0]:g} to {frequency[-1]:g} Hz", file=sys.stderr)

    # average both densities as power over the band
    points, weights = band_grid()
    folded_power = sum(weight * folded(density, point) for point, weight in zip(points, weights))
    plain_power = sum(weight * density(point) for point, weight in zip(points, weights))
    return math.sqrt(folded_power), math.sqrt(plain_power)


def servo_ratio(path):
    """Return Cdsl/Cin from the held-node run at the chopper frequency."""
    table = read_table(path, ["cin_f", "cdsl_f"], min_rows=1)
    cin, cdsl = table["cin_f"][0], table["cdsl_f"][0]
    if cin <= 0 or cdsl <= 0:
        raise MeasureError(f"{path}: capacitances {cin:g} F and {cdsl:g} F must be positive")
    return cdsl / cin


def servo_density(path, ratio):
    """Return the integrator's output density over the band, referred to the input by Cdsl/Cin, in V/rtHz.

    The integrator works at baseband, so its density is read at the baseband frequency itself and is
    not folded.
    """
    table = read_table(path, ["frequency", "vd"])
    frequency = table["frequency"]
    density = Density(frequency, table["vd"], path)
    low, high = BAND_HZ
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"{path}: table spans {frequency[0]:g} to {frequency[-1]:g} Hz, the band is {low:g} to {high:g} Hz")
    points, weights = band_grid()
    return ratio * math.sqrt(sum(weight * density(point) for point, weight in zip(points, weights)))


def servo_noise(folder):
    """Return the integrator's input-referred band density in V/rtHz and the ratio Cdsl/Cin of a run folder."""
    ratio = servo_ratio(os.path.join(folder, "servo_ratio.txt"))
    return servo_density(os.path.join(folder, "servo_noise.txt"), ratio), ratio


def total(folder):
    """Return the power sum, the chopped channel's folded density, the servo's (V/rtHz) and Cdsl/Cin."""
    chopped, plain = measure(os.path.join(folder, "noise.txt"))
    servo, ratio = servo_noise(folder)
    return math.sqrt(chopped ** 2 + servo ** 2), chopped, servo, plain, ratio


# The integrator's common mode settles at VCM, 0.7 V, within about 15 mV at every corner. An operating
# point whose stepping failed leaves node voltages that ngspice still runs .noise on, without an error;
# at ss_cold one such point left it at 1453 mV and VCM at 0.45 V.
SERVO_CM_MV = (550.0, 850.0)


def check_operating_point(servo_cm_mv, limits=SERVO_CM_MV):
    """Raise MeasureError where the integrator's common mode shows an unconverged operating point."""
    low, high = limits
    if not low <= servo_cm_mv <= high:
        raise MeasureError(f"integrator common mode {servo_cm_mv:g} mV at the operating point, outside "
                           f"{low:g} to {high:g} mV: the operating point did not converge to the settled circuit")


def main():
    folder = run_dir()
    vn_total, vn_chopped, vn_servo, vn_plain, ratio = total(folder)
    point = read_table(os.path.join(folder, "noise_op.txt"), ["servo_vd_mv", "servo_cm_mv"], min_rows=1)
    check_operating_point(point["servo_cm_mv"][0])
    report("vn_in_nv", vn_total * 1e9)
    report("vn_chopped_nv", vn_chopped * 1e9)
    report("vn_servo_nv", vn_servo * 1e9)
    report("vn_base_nv", vn_plain * 1e9)
    report("servo_ratio", ratio)
    report("servo_vd_mv", point["servo_vd_mv"][0])
    report("servo_cm_mv", point["servo_cm_mv"][0])


if __name__ == "__main__":
    main_guard(main)
