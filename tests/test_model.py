"""Tests of the real-number channel model, its testbenches and the spectrum script."""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from post_runner import figures_of
from model_spectrum import (RecordError, band_density, read_record, remove_tone, tone_gain,
                            welch_density)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
REQUIRED = ["a0", "fu_hz", "cin_f", "cfb_f", "cg_f", "cc_f", "rb_ohm", "rf_ohm", "ron_ohm", "relec_ohm",
            "r1_ohm", "c1_f", "r2_ohm", "c2_f", "cload_f", "dead_ns", "vn_nv", "vos_uv",
            "cdac_f", "cdsl_f", "rint_ohm", "rint_fast_ohm", "cint_f", "servo_a0", "vos_servo_uv",
            "rb_fast_ohm", "rf_fast_ohm"]
TESTBENCHES = {"tone": "pemca_channel_tb", "step": "pemca_step_tb", "servo": "pemca_servo_tb"}
FAST_FILTER = {"r1_ohm": 1, "c1_f": 1e-18, "r2_ohm": 1, "c2_f": 1e-18, "cload_f": 1e-18}

# A 1 F integrator holds vd at zero, so the channel runs without its fine loop.
FROZEN = {"cint_f": 1}

# Both parameter files hold the same capacitors and VCM is 0.7 V.
CIN, CFB, CDAC, CDSL = 20.8e-12, 0.206e-12, 0.618e-12, 0.412e-12
DAC_STEP_MV = CDAC / CIN * 700


def load_case(name):
    """Read a parameter set written one +name=value a line."""
    parameters = {}
    with open(os.path.join(CASES, name)) as handle:
        for line in handle:
            if line.strip():
                name, value = line.strip().lstrip("+").split("=")
                parameters[name] = value
    return parameters


def ideal(**changes):
    return {**load_case("model_ideal.txt"), **changes}


def realistic(**changes):
    return {**load_case("model_realistic.txt"), **changes}


@pytest.fixture(scope="session")
def binaries(tmp_path_factory):
    """Build the testbenches once with make model-bin, into a folder of the test session."""
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on the PATH")
    folder = tmp_path_factory.mktemp("model")
    print(f"test_model: building the testbenches in {folder}", file=sys.stderr)
    result = subprocess.run(["make", "--no-print-directory", "-C", ROOT, f"MODEL_BUILD={folder}", "model-bin"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"make model-bin failed:\n{result.stdout}\n{result.stderr}")
    return {bench: str(folder / top) for bench, top in TESTBENCHES.items()}


def run(binaries, bench, parameters, **settings):
    """Run one testbench and return its exit status, figures and whole output."""
    arguments = [f"+{name}={value}" for name, value in {**parameters, **settings}.items()]
    print(f"test_model: {bench} {' '.join(arguments)}", file=sys.stderr)
    result = subprocess.run([binaries[bench], *arguments], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result.returncode, figures_of(result.stdout), result.stdout + result.stderr


def tone_gain_db(binaries, parameters, **settings):
    status, figures, output = run(binaries, "tone", parameters, **settings)
    assert status == 0, output
    return figures["gain_db"]


def figures(binaries, bench, parameters, **settings):
    status, figures, output = run(binaries, bench, parameters, **settings)
    assert status == 0, output
    return figures


def step_record(binaries, tmp_path, parameters, stop_us):
    """Run the step testbench and return its record from the row where the step is held."""
    path = tmp_path / "step.txt"
    status, _, output = run(binaries, "step", parameters, record=path, stop_us=stop_us)
    assert status == 0, output
    table = np.loadtxt(path, skiprows=1)
    held = np.nonzero(table[:, 1] > 0.5e-3)[0]
    assert len(held) > 0, "the record never holds the step"
    first = held[0]
    assert table[first, 1] == pytest.approx(1e-3, rel=1e-9)
    time = table[first:, 0] - table[first, 0]
    return time, table[first:, 2], table[first:, 3]


# Parameters


@pytest.mark.parametrize("name", REQUIRED)
def test_missing_parameter_fails_and_is_named(binaries, name):
    parameters = ideal()
    del parameters[name]
    status, figures, output = run(binaries, "tone", parameters, stop_ms=1, window_ms=1)
    assert status != 0
    assert f"+{name}=" in output
    assert "gain_db" not in figures


@pytest.mark.parametrize("name, value", [("cfb_f", "abc"), ("vos_uv", "5u"), ("vn_nv", ""),
                                         ("vos_servo_uv", "3x"), ("rint_fast_ohm", "fast")])
def test_garbled_parameter_fails(binaries, name, value):
    status, _, output = run(binaries, "tone", ideal(**{name: value}), stop_ms=1, window_ms=1)
    assert status != 0
    assert f"+{name}=" in output


def test_negative_capacitor_fails(binaries):
    status, _, output = run(binaries, "tone", ideal(cfb_f="-0.206e-12"), stop_ms=1, window_ms=1)
    assert status != 0
    assert "+cfb_f=" in output


def test_long_step_fails(binaries):
    status, _, output = run(binaries, "tone", ideal(), step_ns=80, stop_ms=1, window_ms=1)
    assert status != 0
    assert "step_ns" in output


def test_step_testbench_needs_a_record(binaries):
    status, _, output = run(binaries, "step", ideal())
    assert status != 0
    assert "+record=" in output


# Step responses


def test_step_through_the_filter(binaries, tmp_path):
    parameters = ideal(r1_ohm=1e6, c1_f=41e-12, r2_ohm=1e6, c2_f=41e-12, cload_f=2e-12)
    time, _, vout = step_record(binaries, tmp_path, parameters, stop_us=1000)

    # two real poles of the two sections, driven by the closed-loop gain
    r1, c1, r2 = 1e6, 41e-12, 1e6
    c2 = 41e-12 + 2e-12
    total = 1 / (r1 * c1) + 1 / (r2 * c1) + 1 / (r2 * c2)
    product = 1 / (r1 * c1 * r2 * c2)
    root = math.sqrt(total ** 2 - 4 * product)
    fast, slow = (-total - root) / 2, (-total + root) / 2
    final = 20.8 / 0.206 * 1e-3
    expected = final * (1 + (slow * np.exp(fast * time) - fast * np.exp(slow * time)) / (fast - slow))
    assert np.max(np.abs(vout - expected)) < 1e-3 * final
    assert vout[-1] == pytest.approx(final, rel=1e-3)


def test_step_through_the_electrodes(binaries, tmp_path):
    parameters = ideal(relec_ohm=1e4, ron_ohm=800, **FAST_FILTER)
    time, vod, vout = step_record(binaries, tmp_path, parameters, stop_us=3)

    # the ideal OTA holds GP at ground, so the source charges Cin and the wiring alone
    tau = (1e4 + 800) * (20.8e-12 + 0.25e-12)
    final = 20.8 / 0.206 * 1e-3
    expected = final * (1 - np.exp(-time / tau))
    assert np.max(np.abs(vod - expected)) < 1e-3 * final
    assert np.max(np.abs(vout - vod)) < 1e-6 * final


def test_step_through_the_closed_loop(binaries, tmp_path):
    a0, fu, cin, cfb, cg = 1e4, 60e6, 20.8e-12, 0.206e-12, 9.2e-12
    parameters = ideal(a0=a0, fu_hz=fu, **FAST_FILTER)
    time, vod, vout = step_record(binaries, tmp_path, parameters, stop_us=4)

    # With a stiff source vc follows vs and the charge on GP is kept,
    # ctot vg + cfb vod = cin vs, so the pole equation becomes
    # vod' = w a0 cin vs / ctot - w (1 + a0 cfb / ctot) vod, with w = 2 pi fu / a0.
    # GP also holds the 31 steps of the coarse DAC and the fine loop's capacitor.
    ctot = cin + cfb + cg + 31 * CDAC + CDSL
    w = 2 * math.pi * fu / a0
    tau = 1 / (w * (1 + a0 * cfb / ctot))
    final = a0 * cin / (ctot + a0 * cfb) * 1e-3
    expected = final * (1 - np.exp(-time / tau))
    print(f"test_model: closed-loop tau {tau * 1e9:.1f} ns, final {final * 1e3:.4f} mV")
    assert np.max(np.abs(vod - expected)) < 1e-3 * final
    assert np.max(np.abs(vout - vod)) < 1e-6 * final


# Tone gain


def test_ideal_gain_is_the_capacitor_ratio(binaries):
    assert tone_gain_db(binaries, ideal()) == pytest.approx(20 * math.log10(20.8 / 0.206), abs=0.01)


def test_doubled_feedback_capacitor_loses_six_db(binaries):
    single = tone_gain_db(binaries, ideal())
    double = tone_gain_db(binaries, ideal(cfb_f=0.412e-12))
    assert single - double == pytest.approx(20 * math.log10(2), abs=0.01)


def test_swapped_inputs_give_no_gain(binaries):
    status, figures, output = run(binaries, "tone", ideal(), swap_inputs=1)
    assert status != 0
    assert "inverted" in output
    assert "gain_db" not in figures


def test_realistic_gain(binaries):
    assert 39.5 <= tone_gain_db(binaries, realistic()) <= 40.1


def test_gain_does_not_depend_on_the_step(binaries):
    coarse = tone_gain_db(binaries, realistic(), step_ns=40)
    fine = tone_gain_db(binaries, realistic(), step_ns=10)
    assert coarse == pytest.approx(fine, abs=0.01)

    # Without noise, whose draws differ with the step, the runs agree far closer. The offset, the
    # code and a FAST pulse make every far plate jump and switch the cache in the same run.
    servo = {"offset_mv": 50, "code": 2, "csign": 1, "fast_ms": 5}
    runs = {step: figures(binaries, "tone", realistic(vn_nv=0), step_ns=step, **servo) for step in (10, 20, 40)}
    for step in (20, 40):
        assert runs[step]["gain_db"] == pytest.approx(runs[10]["gain_db"], abs=1e-4)
        assert runs[step]["vout_mean_uv"] == pytest.approx(runs[10]["vout_mean_uv"], rel=2e-4)
        assert runs[step]["vd_mv"] == pytest.approx(runs[10]["vd_mv"], rel=1e-5)

    settled = {step: figures(binaries, "servo", realistic(vn_nv=0), step_ns=step, offset_mv=300, code=14, csign=1,
                             fast_ms=100, stop_ms=15) for step in (10, 20, 40)}
    for step in (20, 40):
        assert settled[step]["vout_dc_mv"] == pytest.approx(settled[10]["vout_dc_mv"], abs=1e-3)
        assert settled[step]["settle_ms"] == settled[10]["settle_ms"]


# Offset and noise


@pytest.mark.parametrize("offset_uv", [5.0, -5.0])
def test_offset_appears_times_the_gain(binaries, offset_uv):
    status, figures, output = run(binaries, "tone", realistic(vn_nv=0, vos_uv=offset_uv, **FROZEN))
    assert status == 0, output
    gain = 10 ** (figures["gain_db"] / 20)
    assert figures["vout_mean_uv"] == pytest.approx(offset_uv * gain, rel=0.02)


def test_noise_density(binaries, tmp_path):
    gain = 10 ** (tone_gain_db(binaries, realistic(vn_nv=0, vos_uv=0, **FROZEN)) / 20)
    path = tmp_path / "noise.txt"
    status, _, output = run(binaries, "tone", realistic(vn_nv=40, vos_uv=0, **FROZEN), tone_mvpp=0, stop_ms=1000,
                            record=path, record_us=20)
    assert status == 0, output
    table = read_record(path)
    frequency, density = welch_density(table["time"], table["vout"], 0.25)
    noise_nv = band_density(frequency, density, 1, 100) / gain * 1e9
    print(f"test_model: input-referred noise {noise_nv:.2f} nV/rtHz from 1 to 100 Hz")
    assert noise_nv == pytest.approx(40, rel=0.15)


def test_seed_sets_the_noise(binaries, tmp_path):
    records = {}
    for name, seed in (("first", 7), ("again", 7), ("other", 8)):
        path = tmp_path / f"{name}.txt"
        status, _, output = run(binaries, "tone", realistic(), tone_mvpp=0, stop_ms=5, window_ms=5, seed=seed,
                                record=path, record_us=1)
        assert status == 0, output
        records[name] = path.read_text()
    assert records["first"] == records["again"]
    assert records["first"] != records["other"]


# Coarse DAC, with the fine loop of the ideal case frozen


def output_mean_mv(binaries, **settings):
    return figures(binaries, "tone", ideal(), tone_mvpp=0, stop_ms=5, window_ms=4, **settings)["vout_mean_uv"] / 1e3


@pytest.mark.parametrize("sign", [1, -1])
def test_coarse_code_cancels_its_offset(binaries, sign):
    offset_mv = sign * 3 * DAC_STEP_MV
    vout_mv = output_mean_mv(binaries, offset_mv=offset_mv, code=3, csign=int(sign > 0))
    assert abs(vout_mv) < 1e-3 * 100 * DAC_STEP_MV


def test_flipped_sign_doubles_the_offset(binaries):
    offset_mv = 3 * DAC_STEP_MV
    vout_mv = output_mean_mv(binaries, offset_mv=offset_mv, code=3, csign=0)
    assert vout_mv == pytest.approx(2 * CIN / CFB * offset_mv, rel=1e-3)


def test_doubled_code_doubles_the_cancelled_offset(binaries):
    single = output_mean_mv(binaries, code=3, csign=1)
    double = output_mean_mv(binaries, code=6, csign=1)
    assert single == pytest.approx(-CIN / CFB * 3 * DAC_STEP_MV, rel=1e-3)
    assert double == pytest.approx(2 * single, rel=1e-3)


# Fine loop


@pytest.mark.parametrize("vos_servo_uv", [300, -300])
def test_fine_loop_settles_to_its_own_offset(binaries, vos_servo_uv):
    # a 1 ms loop, settled over 25 ms, against 5 mV of electrode offset that the code leaves
    parameters = ideal(rint_ohm=1e8, cint_f=20e-12, servo_a0=1e4, vos_servo_uv=vos_servo_uv)
    result = figures(binaries, "tone", parameters, tone_mvpp=0, offset_mv=5, window_ms=10)
    vd_mv = result["vd_mv"]
    assert vd_mv == pytest.approx(-5 * CIN / CDSL, rel=0.01)

    # The finite gain leaves vd / servo_a0 at the virtual ground, 25 uV here.
    expected_uv = vos_servo_uv - vd_mv * 1e3 / 1e4
    assert result["vout_mean_uv"] == pytest.approx(expected_uv, abs=2)


def test_high_pass_corner(binaries):
    # a corner of 10 Hz, so that the runs are short
    cint = 20e-12
    rint = (CDSL / CFB) / (2 * math.pi * 10 * cint)
    settings = {"stop_ms": 200, "window_ms": 100, "step_ns": 40}
    passband = figures(binaries, "tone", ideal(rint_ohm=rint, cint_f=cint), tone_hz=100, stop_ms=100,
                       window_ms=20, step_ns=40)["gain_db"]
    corner = figures(binaries, "tone", ideal(rint_ohm=rint, cint_f=cint), tone_hz=10, **settings)["gain_db"]
    slower = figures(binaries, "tone", ideal(rint_ohm=2 * rint, cint_f=cint), tone_hz=10, **settings)["gain_db"]
    print(f"test_model: {passband:.3f} dB at 100 Hz, {corner:.3f} dB at the corner, {slower:.3f} dB with 2 rint")

    # A first-order high-pass loses 0.04 dB at 100 Hz, 3.01 dB at its corner and 0.97 dB at half of it.
    assert passband - corner == pytest.approx(2.97, abs=0.2)
    assert passband - slower == pytest.approx(0.93, abs=0.2)


# FAST and settling after an electrode step


def servo_step(binaries, sign=1, **changes):
    """Step the electrodes by 300 mV with code 14 (8.8 mV left to the fine loop) and FAST held high."""
    return run(binaries, "servo", realistic(vn_nv=0, **changes), offset_mv=300 * sign, code=14,
               csign=int(sign > 0), fast_ms=100, stop_ms=15)


@pytest.mark.parametrize("sign", [1, -1])
def test_fast_settles_within_the_row(binaries, sign):
    status, result, output = servo_step(binaries, sign)
    assert status == 0, output
    assert 0.5 <= result["settle_ms"] <= 5.0
    assert result["vout_dc_mv"] == pytest.approx(0.3, abs=0.1)
    assert sign * result["vd_mv"] < -300


def test_settling_scales_with_rint_fast(binaries):
    status, single, output = servo_step(binaries, rint_fast_ohm=26e6)
    assert status == 0, output
    status, double, output = servo_step(binaries, rint_fast_ohm=52e6)
    assert status == 0, output

    # The faster loop gains from its slight overshoot, so the ratio is 2.7 rather than 2.
    ratio = double["settle_ms"] / single["settle_ms"]
    print(f"test_model: settling {single['settle_ms']} ms, {double['settle_ms']} ms with 2 rint_fast")
    assert 1.6 <= ratio <= 3.2


def test_slow_loop_does_not_settle(binaries):
    status, result, output = run(binaries, "servo", realistic(vn_nv=0), offset_mv=300, code=14, csign=1,
                                 fast_ms=0, stop_ms=15)
    assert status == 1
    assert "not settled" in output
    assert "settle_ms" not in result


# Spectrum script


def synthetic_record(path, gain=100.0, noise_nv=30.0, rows=80001, step=50e-6, seed=3):
    """Write a 100 Hz tone of 1 mVpp and an output with white noise of a known input-referred density."""
    generator = np.random.default_rng(seed)
    time = np.arange(rows) * step
    vin = 0.5e-3 * np.sin(2 * math.pi * 100 * time)
    sigma = gain * noise_nv * 1e-9 * math.sqrt(0.5 / step)
    vout = gain * vin + 2e-3 + sigma * generator.standard_normal(rows)
    np.savetxt(path, np.column_stack([time, vin, vout]), header="time vin vout", comments="", fmt="%.9e")
    return time, vin, vout


def test_spectrum_of_a_known_record(tmp_path):
    path = tmp_path / "record.txt"
    synthetic_record(path)
    table = read_record(path)
    gain = tone_gain(table["time"], table["vin"], table["vout"], 100)
    rest = remove_tone(table["time"], table["vout"], 100)
    frequency, density = welch_density(table["time"], rest, 1.0)
    assert 20 * math.log10(gain) == pytest.approx(40.0, abs=0.01)
    assert band_density(frequency, density, 0.5, 150, tone_hz=100) / gain * 1e9 == pytest.approx(30, rel=0.05)


def test_spectrum_refuses_an_inverted_record(tmp_path):
    path = tmp_path / "record.txt"
    synthetic_record(path, gain=-100.0)
    table = read_record(path)
    with pytest.raises(RecordError, match="inverted"):
        tone_gain(table["time"], table["vin"], table["vout"], 100)


def test_spectrum_refuses_a_record_without_vout(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("time vin\n" + "".join(f"{index * 1e-5} 0\n" for index in range(100)))
    with pytest.raises(RecordError, match="vout"):
        read_record(path)


def test_spectrum_script_fails_on_a_garbled_record(tmp_path):
    script = os.path.join(ROOT, "scripts", "model_spectrum.py")
    result = subprocess.run([sys.executable, script, os.path.join(CASES, "model_record_garbled.txt"),
                             str(tmp_path / "spectrum.png")], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert "unparsed" in result.stderr
    assert " = " not in result.stdout
    assert not (tmp_path / "spectrum.png").exists()
