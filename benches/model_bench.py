"""Real-number model of the channel against its transistors, at one corner."""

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
AC_PAIRS = ["cpa", "gpa", "gpb", "gpc", "dcp", "ote", "fip", "fop", "gop"]

# bench conditions of the tone testbench, passed to the model as they are
ELECTRODE_OHM = 10e3
ADC_LOAD_F = 2e-12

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

    # capacitors at the chopper frequency
    cin = positive("cin", capacitance(chopper["gpa"], 5e3))
    cfb = chopped_capacitance([points[f"{harmonic * 5}k"]["gpb"] for harmonic in HARMONICS])
    cc = positive("cc", capacitance(-chopper["cpa"], 5e3) - cin)
    cg = positive("cg", capacitance(-chopper["gpc"], 5e3) - cin - capacitance(chopper["gpb"], 5e3))

    # pseudo-resistors and switch well below every corner
    rf = positive("rf", drive / slow["gpb"].real)
    rb = positive("rb", 1 / (-slow["gpc"].real / drive - 1 / rf))
    ron = positive("ron", drive / low["dcp"].real)

    # OTA with its load, single-pole fit
    a0, fu = single_pole(low["ote"], points["100k"]["ote"], 1e5)

    # filter as a two-port at the tone frequency
    y11, y21, y22 = (-tone[pair] / drive for pair in ("fip", "fop", "gop"))
    r1, c1, r2, c2 = ladder(y11, y21, y22, 100.0)

    return {
        "a0": a0, "fu_hz": fu, "cin_f": cin, "cfb_f": cfb, "cg_f": cg, "cc_f": cc,
        "rb_ohm": rb, "rf_ohm": rf, "ron_ohm": ron, "r1_ohm": r1, "c1_f": c1, "r2_ohm": r2, "c2_f": c2,
    }


def model_gain(text):
    """The model testbench's gain in dB from its printed output."""
    found = re.findall(r"^gain_db = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"model testbench printed {len(found)} gain lines, expected 1")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"model testbench printed an unparsed gain {found[0]!r}") from None
    if not math.isfinite(value):
        raise MeasureError("model gain is not finite")
    return value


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
        [os.path.join(folder, "pemca_channel_tb"), *plusargs, "+verilator+quiet"],
        cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    with open(os.path.join(folder, "run.log"), "w") as log:
        log.write(run.stdout)
    if run.returncode != 0:
        raise MeasureError(f"model testbench failed (exit {run.returncode}), see {folder}/run.log")
    return model_gain(run.stdout)


def main():
    start = os.times()

    # held-node parameters
    body = deck_body(os.path.join(BENCHES, "model_params.sp"))
    control = body.index(".control")
    for renames in WIRED_NETS:
        body[control:control] = wire_loads(CHANNEL, renames)
    folder = run_deck("params", body)
    parameters = network_parameters(read_ac(folder))

    # dead time
    folder = run_deck("deadtime", deck_body(os.path.join(BENCHES, "deadtime.sp")))
    table = read_table(os.path.join(folder, "deadtime.txt"), ["time", "v(vdd)", *deadtime_post.GATES])
    dead12, dead21 = deadtime_post.dead_times(table)
    parameters["dead_ns"] = (dead12 + dead21) / 2

    # noise and nominal residual offset
    folder = run_deck("noise", deck_body(os.path.join(BENCHES, "noise.sp")))
    vn, _ = noise_post.measure(os.path.join(folder, "noise.txt"))
    folder = run_deck("offset", deck_body(os.path.join(BENCHES, "offset.sp"), nominal=True))
    table = read_table(os.path.join(folder, "offset.txt"), ["time", "vout"])
    vos = offset_post.input_offset(table["time"], table["vout"])
    parameters.update(relec_ohm=ELECTRODE_OHM, cload_f=ADC_LOAD_F, vn_nv=vn * 1e9, vos_uv=vos * 1e6)

    # transistor tone, compared and never passed on
    folder = run_deck("tone", deck_body(os.path.join(BENCHES, "tone.sp")))
    table = read_table(os.path.join(folder, "tone.txt"), ["time", "vin", "vout"])
    transistor = tone_post.tone_gain(table["time"], table["vin"], table["vout"])

    model = run_model(parameters)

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
    report("ron_ohm", parameters["ron_ohm"])
    report("r1_mohm", parameters["r1_ohm"] / 1e6)
    report("c1_pf", parameters["c1_f"] * 1e12)
    report("r2_mohm", parameters["r2_ohm"] / 1e6)
    report("c2_pf", parameters["c2_f"] * 1e12)
    report("dead_ns", parameters["dead_ns"])
    stop = os.times()
    cpu = (stop.children_user + stop.children_system + stop.user + stop.system) - (
        start.children_user + start.children_system + start.user + start.system)
    report("cpu_s", cpu)


if __name__ == "__main__":
    main_guard(main)
