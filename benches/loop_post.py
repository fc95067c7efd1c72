"""Phase margins of the OTA loops from the Tian probe runs of benches/loop.sp."""

import cmath
import math
import os

from wrdata import MeasureError, main_guard, read_table, report, run_dir

RUNS = ("v1r", "v1i", "i1r", "i1i", "v2r", "v2i", "i2r", "i2i")
OPERATING_POINT = ["tail_vsd_mv", "tail_ua", "vocm_mv", "ctlp_ua", "ctln_ua", "servo_vd_mv", "servo_cm_mv"]


def tian_loop_gain(v1, i1, v2, i2):
    """Return ratio from a voltage-injection run (v1, i1) and a current-injection run (v2, i2).

    v is the node voltage on the driving side of the series probe source, i the current
    through that source toward the load, and the shunt current enters the driving side.
    A negative feedback loop has a positive real loop gain at low frequency.
    """
    denominator = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    if denominator == 0 or denominator == 1:
        raise MeasureError("loop gain is undefined at a probe point")
    return -1 / (1 - 1 / denominator)


def phase_margin(frequencies, gains, name):
    """Worst phase margin in degrees over the unity crossings of |T|, and its frequency.

    The phase is unwrapped from the lowest frequency, and each margin is 180 degrees plus
    the phase, folded into (-180, 180], so a loop with positive feedback gets no margin.
    """
    if len(frequencies) < 2 or len(frequencies) != len(gains):
        raise MeasureError(f"{name}: fewer than two frequency points")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise MeasureError(f"{name}: frequencies do not rise")
    magnitudes = [abs(gain) for gain in gains]
    if magnitudes[0] < 1:
        raise MeasureError(f"{name}: loop gain {magnitudes[0]:.3g} is below 1 at {frequencies[0]:.3g} Hz")

    # unwrap the phase from the lowest frequency
    phases = [math.degrees(cmath.phase(gains[0]))]
    for gain in gains[1:]:
        step = math.degrees(cmath.phase(gain)) - phases[-1]
        step -= 360 * round(step / 360)
        phases.append(phases[-1] + step)

    # interpolate on log scales at each crossing
    worst = None
    for k in range(1, len(gains)):
        if (magnitudes[k - 1] >= 1) == (magnitudes[k] >= 1):
            continue
        low, high = math.log(magnitudes[k - 1]), math.log(magnitudes[k])
        share = low / (low - high)
        phase = phases[k - 1] + share * (phases[k] - phases[k - 1])
        margin = 180 + phase
        margin -= 360 * math.ceil((margin - 180) / 360)
        crossing = math.exp(math.log(frequencies[k - 1])
                            + share * (math.log(frequencies[k]) - math.log(frequencies[k - 1])))
        if worst is None or margin < worst[0]:
            worst = (margin, crossing)
    if worst is None:
        raise MeasureError(f"{name}: loop gain does not cross 1 below {frequencies[-1]:.3g} Hz")
    return worst


def loop_gains(table, mode):
    """Complex loop gains of one mode ('dm' or 'cm') from the table columns."""
    columns = [table[f"{mode}_{run}"] for run in RUNS]
    gains = []
    for values in zip(*columns):
        v1, i1, v2, i2 = (complex(values[k], values[k + 1]) for k in range(0, 8, 2))
        gains.append(tian_loop_gain(v1, i1, v2, i2))
    return gains


def main():
    folder = run_dir()

    # tail operating point
    point = read_table(os.path.join(folder, "loop_op.txt"), OPERATING_POINT, min_rows=1)
    print("loop_post: operating point read")

    # loop gains
    names = ["f_hz"] + [f"{mode}_{run}" for mode in ("dm", "cm") for run in RUNS]
    table = read_table(os.path.join(folder, "loop_ac.txt"), names, min_rows=10)
    print(f"loop_post: {len(table['f_hz'])} frequency points read")
    pm_diff, fc_diff = phase_margin(table["f_hz"], loop_gains(table, "dm"), "differential loop")
    pm_cm, fc_cm = phase_margin(table["f_hz"], loop_gains(table, "cm"), "common-mode loop")

    report("pm_diff_deg", pm_diff)
    report("pm_cm_deg", pm_cm)
    report("fc_diff_mhz", fc_diff / 1e6)
    report("fc_cm_mhz", fc_cm / 1e6)
    report("tail_vsd_mv", point["tail_vsd_mv"][0])
    report("tail_ua", point["tail_ua"][0])
    report("vocm_mv", point["vocm_mv"][0])

    # both control sinks must stay inside their range, so report the lower and the higher
    control = (point["ctlp_ua"][0], point["ctln_ua"][0])
    report("cmfb_lo_ua", min(control))
    report("cmfb_hi_ua", max(control))
    report("servo_vd_mv", point["servo_vd_mv"][0])
    report("servo_cm_mv", point["servo_cm_mv"][0])


if __name__ == "__main__":
    main_guard(main)
