"""Tests of the model bench's parameter measurements."""

import cmath
import math
import os

import pytest

import model_bench
from wrdata import MeasureError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def ladder_admittances(r1, c1, r2, c2, frequency):
    """Two-port admittances of the RC ladder that model_bench.ladder inverts."""
    shunt = 1j * 2 * math.pi * frequency * c1
    series = r1 + r2 + r1 * r2 * shunt
    y11 = (1 + r2 * shunt) / series
    y21 = -1 / series
    y22 = (1 + r1 * shunt) / series + 1j * 2 * math.pi * frequency * c2
    return y11, y21, y22


def test_capacitance_known_answer():
    print("capacitance of a 200 fF current at 5 kHz")
    current = 1j * 2 * math.pi * 5e3 * 0.5 * 200e-15 + 3e-11
    assert model_bench.capacitance(current, 5e3) == pytest.approx(200e-15, rel=1e-12)


def test_chopped_capacitance_weights_harmonics():
    print("flat and rising feedback capacitance over the odd harmonics")
    harmonics = list(model_bench.HARMONICS)

    def currents(values):
        return [1j * 2 * math.pi * n * 5e3 * 0.5 * value for n, value in zip(harmonics, values)]

    assert model_bench.chopped_capacitance(currents([200e-15] * 8)) == pytest.approx(200e-15, rel=1e-12)

    # fundamental low, harmonics high, and the other way round
    weights = [1 / n ** 2 for n in harmonics]
    low_first = model_bench.chopped_capacitance(currents([190e-15] + [210e-15] * 7))
    high_first = model_bench.chopped_capacitance(currents([210e-15] + [190e-15] * 7))
    expected = sum(weights) / (weights[0] / 190e-15 + sum(weights[1:]) / 210e-15)
    assert low_first == pytest.approx(expected, rel=1e-12)
    assert low_first < 200e-15 < high_first


def test_chopped_capacitance_rejects_bad_input():
    print("a missing harmonic and a negative capacitance")
    good = [1j * 2 * math.pi * n * 5e3 * 0.5 * 200e-15 for n in model_bench.HARMONICS]
    with pytest.raises(MeasureError):
        model_bench.chopped_capacitance(good[:-1])
    with pytest.raises(MeasureError):
        model_bench.chopped_capacitance([-good[0]] + good[1:])


def test_single_pole_known_answer():
    print("single-pole fit of 80 dB and a 5 kHz pole")
    a0, pole = 1e4, 5e3

    def gain(frequency):
        return a0 / (1 + 1j * frequency / pole)

    fitted_a0, fu = model_bench.single_pole(gain(1.0), gain(1e5), 1e5)
    assert fitted_a0 == pytest.approx(a0, rel=1e-6)
    assert fu == pytest.approx(a0 * pole, rel=1e-6)


def test_single_pole_rejects_inverted_and_rising_gain():
    print("inverted and rising OTA gain")
    with pytest.raises(MeasureError):
        model_bench.single_pole(-1e4 + 0j, 100 + 0j, 1e5)
    with pytest.raises(MeasureError):
        model_bench.single_pole(100 + 0j, 1e4 + 0j, 1e5)


@pytest.mark.parametrize("r1, r2", [(1.0e6, 0.8e6), (0.8e6, 1.0e6)])
def test_ladder_known_answer_both_orders(r1, r2):
    print(f"ladder with R1 {r1:g} and R2 {r2:g}")
    c1, c2 = 41e-12, 43e-12
    y11, y21, y22 = ladder_admittances(r1, c1, r2, c2, 100.0)
    assert model_bench.ladder(y11, y21, y22, 100.0) == pytest.approx((r1, c1, r2, c2), rel=1e-9)


def test_ladder_rejects_open_filter():
    print("a filter that passes nothing")
    with pytest.raises(MeasureError):
        model_bench.ladder(1e-6 + 0j, 0j, 1e-6 + 0j, 100.0)
    with pytest.raises(MeasureError):
        model_bench.ladder(1e-6 + 0j, -1e-6 + 0j, 1e-6 + 0j, 100.0)


def write_ac(folder, points):
    """Write held-node result files in the form that the parameter deck's wrdata gives."""
    for name, frequency in model_bench.FREQUENCIES.items():
        header = ["frequency", "f_hz"]
        row = [frequency, frequency]
        for pair in model_bench.AC_PAIRS:
            header += [f"{pair}_re", f"{pair}_im"]
            row += [points[name][pair].real, points[name][pair].imag]
        with open(os.path.join(folder, f"model_ac_{name}"), "w") as handle:
            handle.write(" ".join(header) + "\n" + " ".join(f"{value:.12e}" for value in row) + "\n")


def synthetic_points(values):
    """Currents and gains of the held-node circuits for a known set of parameters."""
    points = {}
    for name, frequency in model_bench.FREQUENCIES.items():
        omega = 2 * math.pi * frequency
        drive = model_bench.DRIVE_V
        y11, y21, y22 = ladder_admittances(values["r1"], values["c1"], values["r2"], values["c2"], frequency)
        servo_units = model_bench.DAC_STEPS * values["cdac"] + values["cdsl"]

        # integrator driven differentially by 2 drive, with a single-pole amplifier
        amplifier = values["sa0"] / (1 + 1j * frequency * values["sa0"] / values["sfu"])
        ideal = 1 / (1j * omega * values["rint"] * values["cint"])
        vd = -2 * drive * ideal / (1 + (1 + ideal) / amplifier)
        points[name] = {
            "cpa": -drive * (1 / values["ron"] + 1j * omega * (values["cin"] + values["cc"])),
            "gpa": drive * 1j * omega * values["cin"],
            "gpb": drive * (1j * omega * values["cfb"] + 1 / values["rf"]),
            "gpc": -drive * (1j * omega * (values["cin"] + values["cfb"] + values["cg"] + servo_units)
                             + 1 / values["rb"] + 1 / values["rf"]),
            "gph": drive * 1j * omega * model_bench.DAC_STEPS * values["cdac"],
            "gpi": drive * 1j * omega * values["cdsl"],
            "osp": -drive / values["rint"],
            "otp": -drive / values["rint_fast"],
            "svd": vd,
            "svx": -vd / amplifier,
            "dcp": drive / values["ron"],
            "ote": values["a0"] / (1 + 1j * frequency * values["a0"] / values["fu"]),
            "fip": -drive * y11,
            "fop": -drive * y21,
            "gop": -drive * y22,
        }
    return points


KNOWN = {"cin": 20.8e-12, "cfb": 0.202e-12, "cc": 0.27e-12, "cg": 6.4e-12, "rb": 3.9e8, "rf": 4.6e9,
         "ron": 250.0, "a0": 1.06e4, "fu": 5.3e7, "r1": 1.0e6, "c1": 41e-12, "r2": 1.0e6, "c2": 41e-12,
         "cdac": 0.62e-12, "cdsl": 0.41e-12, "rint": 2.6e10, "rint_fast": 2.9e7, "cint": 21.9e-12,
         "sa0": 3.2e4, "sfu": 4.1e5}


def test_network_parameters_known_answer(tmp_path):
    print("parameters of synthetic held-node runs")
    write_ac(tmp_path, synthetic_points(KNOWN))
    found = model_bench.network_parameters(model_bench.read_ac(str(tmp_path)))
    names = {"cin": "cin_f", "cfb": "cfb_f", "cc": "cc_f", "cg": "cg_f", "rb": "rb_ohm", "rf": "rf_ohm",
             "ron": "ron_ohm", "a0": "a0", "fu": "fu_hz", "r1": "r1_ohm", "c1": "c1_f", "r2": "r2_ohm", "c2": "c2_f"}
    for short, name in names.items():
        assert found[name] == pytest.approx(KNOWN[short], rel=1e-6), name
    servo = {"cdac": "cdac_f", "cdsl": "cdsl_f", "rint": "rint_ohm", "rint_fast": "rint_fast_ohm",
             "sa0": "servo_a0", "sfu": "servo_fu_hz", "rb": "rb_fast_ohm", "rf": "rf_fast_ohm"}
    for short, name in servo.items():
        assert found[name] == pytest.approx(KNOWN[short], rel=1e-6), name

    # the amplifier's finite gain reads as a small error of C_int
    assert found["cint_f"] == pytest.approx(KNOWN["cint"], rel=1e-3)


def test_servo_offset_adds_the_finite_gain_term(tmp_path):
    print("integrator offset from its held operating point")
    path = tmp_path / "model_servo_op"
    path.write_text("svd_op svx_op\n0.02 -3e-6\n")
    assert model_bench.servo_offset(str(path), 1e4) == pytest.approx(-1e-6, rel=1e-9)
    path.write_text("svd_op svx_op\n-0.02 3e-6\n")
    assert model_bench.servo_offset(str(path), 1e4) == pytest.approx(1e-6, rel=1e-9)
    path.write_text("svd_op\n0.02\n")
    with pytest.raises(MeasureError, match="missing column"):
        model_bench.servo_offset(str(path), 1e4)


def test_network_parameters_sees_a_doubled_feedback_capacitor(tmp_path):
    print("feedback capacitor of two units")
    doubled = dict(KNOWN, cfb=2 * KNOWN["cfb"])
    write_ac(tmp_path, synthetic_points(doubled))
    found = model_bench.network_parameters(model_bench.read_ac(str(tmp_path)))
    assert found["cin_f"] / found["cfb_f"] == pytest.approx(KNOWN["cin"] / (2 * KNOWN["cfb"]), rel=1e-6)


def test_read_ac_rejects_missing_garbled_and_wrong_frequency(tmp_path):
    print("missing, garbled and misplaced held-node results")
    with pytest.raises(MeasureError):
        model_bench.read_ac(str(tmp_path))

    write_ac(tmp_path, synthetic_points(KNOWN))
    path = os.path.join(tmp_path, "model_ac_5k")
    text = open(path).read()
    with open(path, "w") as handle:
        handle.write(text.replace("e-", "x-", 1))
    with pytest.raises(MeasureError):
        model_bench.read_ac(str(tmp_path))

    write_ac(tmp_path, synthetic_points(KNOWN))
    os.replace(os.path.join(tmp_path, "model_ac_15k"), path)
    with pytest.raises(MeasureError):
        model_bench.read_ac(str(tmp_path))


def test_model_gain_parsing():
    print("the model testbench's printed gain")
    assert model_bench.model_gain("building\ngain_db = 39.95\nvout_mean_uv = 1.2\n") == pytest.approx(39.95)
    for text in ("", "gain_db = 39.9\ngain_db = 40.0\n", "gain_db = nan\n", "gain_db = 39,9\n"):
        with pytest.raises(MeasureError):
            model_bench.model_gain(text)


def test_gain_error_both_orders():
    print("gain error of 39.8 against 40.1 and back")
    assert model_bench.gain_error(39.8, 40.1) == pytest.approx(0.3)
    assert model_bench.gain_error(40.1, 39.8) == pytest.approx(0.3)


def test_deck_body_drops_title_includes_and_mismatch(tmp_path):
    print("deck body of a bench deck")
    deck = tmp_path / "deck.sp"
    deck.write_text("TITLE\n.include ../blocks/x.spice\n.param mc_mm_switch=1\nV1 a 0 1\n.end\n")
    assert model_bench.deck_body(str(deck)) == [".param mc_mm_switch=1", "V1 a 0 1", ".end"]
    assert model_bench.deck_body(str(deck), nominal=True) == ["V1 a 0 1", ".end"]
    with pytest.raises(MeasureError):
        model_bench.deck_body(str(tmp_path / "none.sp"))


def test_wire_loads_moves_and_misses(tmp_path):
    print("wire loads of the channel on renamed nets")
    channel = tmp_path / "channel.spice"
    channel.write_text(".subckt top VSS CP ON\nCwcp CP VSS 45f\nCwon ON VSS 45f\nXa CP ON VSS b\n.ends top\n")
    assert model_bench.wire_loads(str(channel), {"CP": "cpa"}) == ["Cwcp_cpa cpa 0 45f"]
    with pytest.raises(MeasureError):
        model_bench.wire_loads(str(channel), {"CP": "cpa", "DP": "dpe"})


# Fine servo loop from block figures

def servo_parameters(**changes):
    parameters = dict(rint_ohm=26e9, rint_fast_ohm=26e6, rf_ohm=1e15, rf_fast_ohm=1e15, cint_f=20e-12,
                      cfb_f=0.4e-12, cdsl_f=0.4e-12, r1_ohm=1.0, c1_f=1e-18, r2_ohm=1.0, c2_f=1e-18,
                      cload_f=0.0, servo_a0=1e9, servo_fu_hz=1e12)
    parameters.update(changes)
    return parameters


def test_droop_known_answer():
    # tau equal to the half period keeps 2 tanh(1/2) = 0.924 of the square wave
    assert model_bench.droop(250e6, 0.4e-12) == pytest.approx(2 * math.tanh(0.5), rel=1e-9)
    assert model_bench.droop(1e15, 0.4e-12) == pytest.approx(1.0, abs=1e-6)


def test_servo_ideal_integrator_corner_and_margin():
    crossover, margin, corner = model_bench.servo_loop(servo_parameters(), fast=False)
    expected = 1 / (2 * math.pi * 26e9 * 20e-12)
    assert crossover == pytest.approx(expected, rel=1e-3)
    assert corner == pytest.approx(expected, rel=1e-3)
    assert margin == pytest.approx(90.0, abs=0.1)


def test_servo_corner_follows_rint_and_cdsl():
    base = model_bench.servo_loop(servo_parameters(), fast=False)[2]
    assert model_bench.servo_loop(servo_parameters(rint_ohm=52e9), fast=False)[2] == pytest.approx(base / 2, rel=1e-3)
    assert model_bench.servo_loop(servo_parameters(cdsl_f=0.8e-12), fast=False)[2] == pytest.approx(2 * base, rel=1e-3)


def test_servo_fast_uses_its_own_rint():
    slow = model_bench.servo_loop(servo_parameters(), fast=False)[0]
    fast = model_bench.servo_loop(servo_parameters(), fast=True)[0]
    assert fast / slow == pytest.approx(1000.0, rel=1e-3)


def test_servo_pole_at_the_integrator_corner():
    # a filter pole at f0 = 1/(2 pi R C) moves the crossover to 0.786 f0, where it lags 38.2 degrees
    corner = 1 / (2 * math.pi * 26e6 * 20e-12)
    pole = servo_parameters(r1_ohm=1.0, c1_f=1 / (2 * math.pi * corner))
    crossover, margin, _ = model_bench.servo_loop(pole, fast=True)
    ratio = math.sqrt((math.sqrt(5) - 1) / 2)
    assert crossover == pytest.approx(ratio * corner, rel=1e-3)
    assert margin == pytest.approx(90.0 - math.degrees(math.atan(ratio)), abs=0.05)


def test_servo_droop_of_fast_rf_lowers_the_crossover():
    stiff = model_bench.servo_loop(servo_parameters(), fast=True)[0]
    drooped = model_bench.servo_loop(servo_parameters(rf_fast_ohm=250e6), fast=True)[0]
    assert drooped / stiff == pytest.approx(2 * math.tanh(0.5), rel=1e-3)


def test_servo_bad_parameter_fails():
    with pytest.raises(MeasureError, match="rint"):
        model_bench.servo_loop(servo_parameters(rint_ohm=-1.0), fast=False)
    with pytest.raises(MeasureError, match="servo_a0"):
        model_bench.servo_loop(servo_parameters(servo_a0=float("nan")), fast=False)


def test_servo_loop_without_crossover_fails():
    with pytest.raises(MeasureError, match="does not cross"):
        model_bench.servo_loop(servo_parameters(cdsl_f=1e-30), fast=False)


def test_conducting_fraction_known_answer():
    print("two windows of 6.4 us in a 200 us period leave 93.6 %")
    assert model_bench.conducting_fraction(6.4, 6.4) == pytest.approx(0.936, abs=1e-12)


@pytest.mark.parametrize("rise, fall", [(4.0, 8.0), (8.0, 4.0)])
def test_conducting_fraction_adds_both_edges(rise, fall):
    assert model_bench.conducting_fraction(rise, fall) == pytest.approx(0.94, abs=1e-12)


def test_conducting_fraction_rejects_missing_and_long_windows():
    with pytest.raises(MeasureError, match="positive"):
        model_bench.conducting_fraction(0.0, 6.4)
    with pytest.raises(MeasureError, match="conducting"):
        model_bench.conducting_fraction(60.0, 60.0)


def test_printed_number_reads_one_line():
    text = "Note: done\nblank_rise_us = 6.4062\nblank_fall_us = 6.3901\n"
    assert model_bench.printed_number(text, "blank_rise_us") == pytest.approx(6.4062)
    assert model_bench.printed_number(text, "blank_fall_us") == pytest.approx(6.3901)


def test_printed_number_rejects_missing_repeated_and_garbled():
    with pytest.raises(MeasureError, match="0 lines"):
        model_bench.printed_number("blank_fall_us = 6.39\n", "blank_rise_us")
    with pytest.raises(MeasureError, match="2 lines"):
        model_bench.printed_number("blank_rise_us = 6.4\nblank_rise_us = 6.5\n", "blank_rise_us")
    with pytest.raises(MeasureError, match="not a number"):
        model_bench.printed_number("blank_rise_us = 6.4.1\n", "blank_rise_us")


def test_arguments_select_the_short_run():
    assert model_bench.parse_arguments(["--parameters"]).parameters
    assert not model_bench.parse_arguments([]).parameters
    with pytest.raises(SystemExit):
        model_bench.parse_arguments(["--gain"])
