"""Real-number model of the channel against its transistors, at one corner."""

import argparse
import cmath
import math
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import deadtime_post  # noqa: E402
import noise_post  # noqa: E402
import offset_post  # noqa: E402
import tone_post  # noqa: E402
from wrdata import MeasureError, main_guard, read_table, report  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
CHANNEL = os.path.join(ROOT, "blocks", "pemca_channel.spice")

DRIVE_V = 0.5
CHOPPER_HZ = 5e3
HARMONICS = range(1, 16, 2)
FREQUENCIES = {"1m": 1e-3, "1": 1.0, "100": 100.0, "100k": 1e5}
FREQUENCIES.update({f"{harmonic * 5}k": harmonic * CHOPPER_HZ for harmonic in HARMONICS})
AC_PAIRS = ["cpa", "gpa", "gpb", "gpc", "dcp", "ote", "fip", "fop", "gop", "gph", "gpi", "osp", "svd", "svx", "otp"]
DAC_STEPS = 31

# bench conditions of the tone testbench, passed to the model as they are
ELECTRODE_OHM = 10e3
ADC_LOAD_F = 2e-12
TONE_FAST_MS = 3.0

# wire loads of the channel on the nets that the held-node circuits rebuild
WIRED_NETS = [{"CP": "cpa", "CN": "cna"}, {"OP": "ope", "ON": "one", "DP": "dpe", "DN": "dne"}]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def deck_body(path, nominal=False):
    """Return a bench deck without its title and its includes (and its mismatch switch if nominal)."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such deck")
    with open(path) as handle:
        lines = handle.read().splitlines()[1:]
    kept = []
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".include"):
            continue
        if nominal and word.startswith(".param mc_mm_switch"):
            continue
        kept.append(line)
    return kept


def wire_loads(channel_path, renames):
    """Return the channel's wire-load capacitors on the named nets, moved onto the held-node circuit's nets."""
    lines = []
    found = set()
    with open(channel_path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) != 4 or not fields[0].upper().startswith("C"):
                continue
            net, other, value = fields[1], fields[2], fields[3]
            if net in renames and other == "VSS":
                lines.append(f"{fields[0]}_{renames[net]} {renames[net]} 0 {value}")
                found.add(net)
    missing = sorted(set(renames) - found)
    if missing:
        raise MeasureError(f"{channel_path}: no wire load on {', '.join(missing)}")
    return lines


def run_deck(name, body):
    """Run one deck in its own folder of the run, through the corner's header and netlist."""
    folder = os.path.join(environment("SIGNOFF_DIR"), name)
    os.makedirs(folder, exist_ok=True)
    deck = [
        f"* PEMCA model bench, {name}",
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        f".include {CHANNEL}",
        *body,
    ]
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(deck) + "\n")

    print(f"model bench: running {name}", file=sys.stderr, flush=True)
    start = time.time()
    with open(os.path.join(folder, "run.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    with open(os.path.join(folder, "run.log")) as log:
        text = log.read()
    if status != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"{name}: ngspice failed (exit {status}), see {folder}/run.log")
    print(f"model bench: {name} took {time.time() - start:.0f} s", file=sys.stderr, flush=True)
    return folder


def read_ac(folder):
    """Return the complex currents and gains of the held-node runs, keyed by frequency name."""
    points = {}
    for name, frequency in FREQUENCIES.items():
        columns = ["f_hz"] + [f"{pair}_{part}" for pair in AC_PAIRS for part in ("re", "im")]
        table = read_table(os.path.join(folder, f"model_ac_{name}"), columns, min_rows=1)
        if abs(table["f_hz"][0] - frequency) > 1e-6 * frequency:
            raise MeasureError(f"model_ac_{name}: frequency {table['f_hz'][0]:g} Hz, expected {frequency:g} Hz")
        points[name] = {pair: complex(table[f"{pair}_re"][0], table[f"{pair}_im"][0]) for pair in AC_PAIRS}
    return points


def positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{name} = {value:g} is not a positive value")
    return value


def capacitance(current, frequency, drive=DRIVE_V):
    """Capacitance that carries a current in quadrature with the driven voltage."""
    return current.imag / (2 * math.pi * frequency * drive)


def chopped_capacitance(currents, harmonics=HARMONICS, chopper_hz=CHOPPER_HZ, drive=DRIVE_V):
    """Feedback capacitance that gives the chopped channel's gain, from the currents at the odd harmonics.

    The demodulated gain weights the closed-loop gain at the n-th harmonic by 1/n^2, and the gain
    goes as 1/Cfb, so the harmonics' capacitances are averaged as reciprocals with those weights.
    """
    weights = [1 / harmonic ** 2 for harmonic in harmonics]
    reciprocal = 0.0
    for harmonic, weight, current in zip(harmonics, weights, currents):
        value = capacitance(current, harmonic * chopper_hz, drive)
        positive(f"feedback capacitance at harmonic {harmonic}", value)
        reciprocal += weight / value
    if len(currents) != len(weights):
        raise MeasureError(f"{len(currents)} harmonics of the feedback current, expected {len(weights)}")
    return sum(weights) / reciprocal


def single_pole(gain_low, gain_high, frequency):
    """DC gain and unity-gain frequency of the single-pole fit through two points of A(f)."""
    a0 = abs(gain_low)
    if gain_low.real <= 0:
        raise MeasureError(f"OTA gain {gain_low:.4g} at low frequency is inverted or zero")
    ratio = a0 / abs(gain_high)
    if ratio <= 1:
        raise MeasureError(f"OTA gain rises from {a0:.4g} to {abs(gain_high):.4g}")
    pole = frequency / math.sqrt(ratio ** 2 - 1)
    return a0, a0 * pole


def ladder(y11, y21, y22, frequency):
    """R1, C1, R2 and C2 of an RC ladder from its two-port admittances at one frequency.

    The ladder is R1 from port 1 to a middle node, C1 from it to ground, R2 on to port 2 and
    C2 from port 2 to ground.
    """
    omega = 2 * math.pi * frequency
    if y21 == 0:
        raise MeasureError("filter passes nothing from its input to its output")
    series = -1 / y21
    shunt = y11 * series - 1
    if shunt.imag == 0:
        raise MeasureError("filter has no middle capacitance")
    r1 = series.imag / shunt.imag
    r2 = series.real - r1
    c1 = shunt.imag / (omega * r2)
    c2 = (y22 - (1 + r1 * 1j * omega * c1) / series).imag / omega
    for name, value in (("r1", r1), ("r2", r2), ("c1", c1), ("c2", c2)):
        positive(f"filter {name}", value)
    return r1, c1, r2, c2


def network_parameters(points):
    """Model parameters of the held-node runs, per side of the differential half-circuit."""
    chopper, slow, low, tone = points["5k"], points["1m"], points["1"], points["100"]
    drive = DRIVE_V

    # capacitors at the chopper frequency, the servo's units apart from the OTA input node's own
    cin = positive("cin", capacitance(chopper["gpa"], 5e3))
    cfb = chopped_capacitance([points[f"{harmonic * 5}k"]["gpb"] for harmonic in HARMONICS])
    cc = positive("cc", capacitance(-chopper["cpa"], 5e3) - cin)
    cdac = positive("cdac", capacitance(chopper["gph"], 5e3) / DAC_STEPS)
    cdsl = positive("cdsl", capacitance(chopper["gpi"], 5e3))
    cg = positive("cg", capacitance(-chopper["gpc"], 5e3) - cin - capacitance(chopper["gpb"], 5e3)
                  - DAC_STEPS * cdac - cdsl)

    # pseudo-resistors and switch well below every corner, Rb and Rf with their blanking switches closed
    # FAST leaves Rb and Rf as they are, so the model's FAST values are the same figures.
    rf = positive("rf", drive / slow["gpb"].real)
    rb = positive("rb", 1 / (-slow["gpc"].real / drive - 1 / rf))
    rf_fast, rb_fast = rf, rb
    ron = positive("ron", drive / low["dcp"].real)

    # integrator at 1 Hz, where its amplifier holds the summing nodes: R_int from the input current,
    # C_int from the output, the amplifier's gain from its summing nodes
    rint = positive("rint", drive / -low["osp"].real)
    rint_fast = positive("rint_fast", drive / -low["otp"].real)
    cint = positive("cint", 1 / (2 * math.pi * 1.0 * rint * abs(low["svd"]) / (2 * drive)))
    servo_a0, servo_fu = single_pole(-slow["svd"] / slow["svx"], -chopper["svd"] / chopper["svx"], 5e3)

    # OTA with its load, single-pole fit
    a0, fu = single_pole(low["ote"], points["100k"]["ote"], 1e5)

    # filter as a two-port at the tone frequency
    y11, y21, y22 = (-tone[pair] / drive for pair in ("fip", "fop", "gop"))
    r1, c1, r2, c2 = ladder(y11, y21, y22, 100.0)

    return {
        "a0": a0, "fu_hz": fu, "cin_f": cin, "cfb_f": cfb, "cg_f": cg, "cc_f": cc,
        "rb_ohm": rb, "rf_ohm": rf, "ron_ohm": ron, "r1_ohm": r1, "c1_f": c1, "r2_ohm": r2, "c2_f": c2,
        "cdac_f": cdac, "cdsl_f": cdsl, "rint_ohm": rint, "rint_fast_ohm": rint_fast, "cint_f": cint,
        "servo_a0": servo_a0, "servo_fu_hz": servo_fu, "rb_fast_ohm": rb_fast, "rf_fast_ohm": rf_fast,
    }


def printed_number(text, name):
    """The finite value of the one "name = number" line that a deck or testbench printed."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise MeasureError(f"{len(values)} lines of {name}, expected one")
    try:
        value = float(values[0])
    except ValueError:
        raise MeasureError(f"{name} = {values[0]} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def conducting_fraction(rise_us, fall_us, chopper_hz=CHOPPER_HZ):
    """Share of each clock period in which Rb and Rf conduct, between the blanking windows of both edges."""
    positive("rising-edge window", rise_us)
    positive("falling-edge window", fall_us)
    fraction = 1 - (rise_us + fall_us) * 1e-6 * chopper_hz
    if fraction < 0.5:
        raise MeasureError(f"the blanking windows leave Rb and Rf conducting {fraction:.3g} of the period")
    return fraction


def servo_offset(path, servo_a0):
    """Residual input offset of the integrator's amplifier, vx + vd/A, from its held operating point."""
    table = read_table(path, ["svd_op", "svx_op"], min_rows=1)
    return table["svx_op"][0] + table["svd_op"][0] / servo_a0


def droop(rf, cfb, chopper_hz=CHOPPER_HZ):
    """Mean over each half period of a chopped square wave after the feedback high-pass Rf Cfb, against none.

    A square wave of half period T through a high-pass of time constant tau keeps (2 tau/T) tanh(T/(2 tau))
    of its amplitude on average, which is what the output chopper passes on to baseband.
    """
    positive("rf", rf)
    positive("cfb", cfb)
    ratio = 1 / (2 * chopper_hz) / (2 * rf * cfb)
    return math.tanh(ratio) / ratio


def servo_loop_gain(frequency, parameters, fast):
    """Loop gain of the fine servo loop at one frequency, from the block figures, without its inverting sign.

    The integrator output reaches the OTA output through Cdsl over the chopped Cfb (with the droop of Rf),
    the output chopper and the low-pass filter, which R_int loads, and comes back through the integrator,
    whose amplifier has a single pole.
    """
    rint = parameters["rint_fast_ohm" if fast else "rint_ohm"]
    rf = parameters["rf_fast_ohm" if fast else "rf_ohm"]
    cint, cfb = parameters["cint_f"], parameters["cfb_f"]
    r1, c1, r2 = parameters["r1_ohm"], parameters["c1_f"], parameters["r2_ohm"]
    c2 = parameters["c2_f"] + parameters["cload_f"]
    a0, gbw = parameters["servo_a0"], parameters["servo_fu_hz"]
    for name, value in (("rint", rint), ("cint", cint), ("cdsl", parameters["cdsl_f"]), ("servo_a0", a0),
                        ("servo_fu", gbw), ("r1", r1), ("r2", r2), ("c1", c1), ("c2", c2)):
        positive(name, value)
    s = 2j * math.pi * frequency

    # filter from the demodulated output to OUTP, loaded by C2, the ADC and R_int
    load = s * c2 + 1 / rint
    middle = 1 + r2 * load
    filtered = 1 / (middle * (1 + s * r1 * c1) + r1 * load)

    # integrator with a single-pole amplifier
    gain = a0 / (1 + s * a0 / (2 * math.pi * gbw))
    ideal = 1 / (s * rint * cint)
    integrator = ideal / (1 + (1 + ideal) / gain)

    forward = parameters["cdsl_f"] / cfb * droop(rf, cfb)
    return forward * filtered * integrator


def servo_loop(parameters, fast, low_hz=1e-5, high_hz=1e6):
    """Crossover frequency, phase margin and closed-loop high-pass corner of the fine servo loop."""
    def magnitude(frequency):
        return abs(servo_loop_gain(frequency, parameters, fast))

    def highpass(frequency):
        return abs(1 / (1 + servo_loop_gain(frequency, parameters, fast)))

    if magnitude(low_hz) <= 1 or magnitude(high_hz) >= 1:
        raise MeasureError(f"servo loop gain does not cross unity between {low_hz:g} and {high_hz:g} Hz")
    if highpass(low_hz) >= 0.5 ** 0.5 or highpass(high_hz) <= 0.5 ** 0.5:
        raise MeasureError("servo high-pass has no -3 dB corner in the frequency range")

    # bisect on a log scale, both quantities are monotonic there
    def bisect(function, level, rising):
        low, high = math.log(low_hz), math.log(high_hz)
        for _ in range(200):
            middle = (low + high) / 2
            if (function(math.exp(middle)) < level) == rising:
                low = middle
            else:
                high = middle
        return math.exp((low + high) / 2)

    crossover = bisect(magnitude, 1.0, rising=False)
    angle = math.degrees(cmath.phase(servo_loop_gain(crossover, parameters, fast)))
    if angle > 0:
        angle -= 360
    corner = bisect(highpass, 0.5 ** 0.5, rising=True)
    return crossover, 180 + angle, corner


def model_gain(text):
    """The model testbench's gain in dB from its printed output."""
    return printed_number(text, "gain_db")


def gain_error(model_db, transistor_db):
    return abs(model_db - transistor_db)


def run_model(parameters):
    """Build the model testbench in the run folder and return its gain in dB."""
    folder = os.path.join(environment("SIGNOFF_DIR"), "model")
    os.makedirs(folder, exist_ok=True)
    plusargs = [f"+{name}={value:.10g}" for name, value in parameters.items()]
    with open(os.path.join(folder, "model_params.txt"), "w") as handle:
        handle.write("\n".join(plusargs) + "\n")

    print("model bench: building the model", file=sys.stderr, flush=True)
    build = subprocess.run(
        ["make", "--no-print-directory", "-C", ROOT, f"MODEL_BUILD={folder}", os.path.join(folder, "pemca_channel_tb")],
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    with open(os.path.join(folder, "build.log"), "w") as log:
        log.write(build.stdout)
    if build.returncode != 0:
        raise MeasureError(f"model build failed, see {folder}/build.log")

    print("model bench: running the model", file=sys.stderr, flush=True)
    run = subprocess.run(
        [os.path.join(folder, "pemca_channel_tb"), *plusargs, f"+fast_ms={TONE_FAST_MS:g}", "+verilator+quiet"],
        cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    with open(os.path.join(folder, "run.log"), "w") as log:
        log.write(run.stdout)
    if run.returncode != 0:
        raise MeasureError(f"model testbench failed (exit {run.returncode}), see {folder}/run.log")
    return model_gain(run.stdout)


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", action="store_true",
                        help="run the held-node deck alone and print the capacitors that set the gain")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    start = os.times()

    # held-node parameters
    body = deck_body(os.path.join(BENCHES, "model_params.sp"))
    control = body.index(".control")
    for renames in WIRED_NETS:
        body[control:control] = wire_loads(CHANNEL, renames)
    folder = run_deck("params", body)
    parameters = network_parameters(read_ac(folder))

    # The gain-setting capacitors alone, a short testbench for the faults check
    if arguments.parameters:
        report("ratio", parameters["cin_f"] / parameters["cfb_f"])
        report("cin_pf", parameters["cin_f"] * 1e12)
        report("cfb_ff", parameters["cfb_f"] * 1e15)
        return
    parameters["vos_servo_uv"] = servo_offset(os.path.join(folder, "model_servo_op"), parameters["servo_a0"]) * 1e6
    servo_fu = parameters.pop("servo_fu_hz")

    # Rb and Rf open in the blanking windows, so their mean conductance falls by the open share
    folder = run_deck("blank", deck_body(os.path.join(BENCHES, "blank.sp")))
    with open(os.path.join(folder, "run.log")) as log:
        text = log.read()
    fraction = conducting_fraction(printed_number(text, "blank_rise_us"), printed_number(text, "blank_fall_us"))
    for name in ("rb_ohm", "rf_ohm", "rb_fast_ohm", "rf_fast_ohm"):
        parameters[name] /= fraction

    # dead time
    folder = run_deck("deadtime", deck_body(os.path.join(BENCHES, "deadtime.sp")))
    table = read_table(os.path.join(folder, "deadtime.txt"), ["time", "v(vdd)", *deadtime_post.GATES])
    dead12, dead21 = deadtime_post.dead_times(table)
    parameters["dead_ns"] = (dead12 + dead21) / 2

    # noise and nominal residual offset
    folder = run_deck("noise", deck_body(os.path.join(BENCHES, "noise.sp")))
    vn = noise_post.total(folder)[0]
    folder = run_deck("offset", deck_body(os.path.join(BENCHES, "offset.sp"), nominal=True))
    table = read_table(os.path.join(folder, "offset.txt"), ["time", "vout"])
    vos = offset_post.input_offset(table["time"], table["vout"])
    parameters.update(relec_ohm=ELECTRODE_OHM, cload_f=ADC_LOAD_F, vn_nv=vn * 1e9, vos_uv=vos * 1e6)

    # transistor tone, compared and never passed on
    folder = run_deck("tone", deck_body(os.path.join(BENCHES, "tone.sp")))
    table = read_table(os.path.join(folder, "tone.txt"), ["time", "vin", "vout"])
    transistor = tone_post.tone_gain(table["time"], table["vin"], table["vout"])

    model = run_model(parameters)

    # fine servo loop from the same block figures
    figures = {**parameters, "servo_fu_hz": servo_fu}
    _, margin, corner = servo_loop(figures, fast=False)
    crossover_fast, margin_fast, _ = servo_loop(figures, fast=True)

    # the model's figures, then its parameters for the record
    report("gain_db", model)
    report("gain_err_db", gain_error(model, transistor))
    report("tone_gain_db", transistor)
    report("vn_in_nv", vn * 1e9)
    report("vos_signed_uv", vos * 1e6)
    report("vos_uv", abs(vos) * 1e6)
    report("ratio", parameters["cin_f"] / parameters["cfb_f"])
    report("a0_db", 20 * math.log10(parameters["a0"]))
    report("fu_mhz", parameters["fu_hz"] / 1e6)
    report("cin_pf", parameters["cin_f"] * 1e12)
    report("cfb_ff", parameters["cfb_f"] * 1e15)
    report("cg_pf", parameters["cg_f"] * 1e12)
    report("cc_ff", parameters["cc_f"] * 1e15)
    report("rb_mohm", parameters["rb_ohm"] / 1e6)
    report("rf_gohm", parameters["rf_ohm"] / 1e9)
    report("conducting_fraction", fraction)
    report("ron_ohm", parameters["ron_ohm"])
    report("r1_mohm", parameters["r1_ohm"] / 1e6)
    report("c1_pf", parameters["c1_f"] * 1e12)
    report("r2_mohm", parameters["r2_ohm"] / 1e6)
    report("c2_pf", parameters["c2_f"] * 1e12)
    report("dead_ns", parameters["dead_ns"])
    report("servo_pm_deg", margin)
    report("servo_pm_fast_deg", margin_fast)
    report("servo_corner_hz", corner)
    report("servo_crossover_fast_hz", crossover_fast)
    report("cdac_ff", parameters["cdac_f"] * 1e15)
    report("dac_step_mv", parameters["cdac_f"] / parameters["cin_f"] * 700)
    report("cdsl_ff", parameters["cdsl_f"] * 1e15)
    report("rint_gohm", parameters["rint_ohm"] / 1e9)
    report("rint_fast_mohm", parameters["rint_fast_ohm"] / 1e6)
    report("cint_pf", parameters["cint_f"] * 1e12)
    report("servo_a0_db", 20 * math.log10(parameters["servo_a0"]))
    report("servo_fu_khz", servo_fu / 1e3)
    report("vos_servo_uv", parameters["vos_servo_uv"])
    stop = os.times()
    cpu = (stop.children_user + stop.children_system + stop.user + stop.system) - (
        start.children_user + start.children_system + start.user + start.system)
    report("cpu_s", cpu)


if __name__ == "__main__":
    main_guard(main)
