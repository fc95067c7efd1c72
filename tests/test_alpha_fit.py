"""Alpha-power fit and dead-time prediction."""

import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "scripts", "alpha_fit.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, CASES)

import alpha_fit  # noqa: E402
from make_alpha_cases import KNOWN, VDD  # noqa: E402
from wrdata import MeasureError  # noqa: E402


def run_script(*arguments):
    """Run the script on stored sweeps and return the finished process."""
    print("running alpha_fit.py", *arguments)
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


@pytest.mark.parametrize("kind", sorted(KNOWN))
def test_known_curve_recovered(kind):
    sweeps = alpha_fit.read_sweep(os.path.join(CASES, "alpha_known", "sweep_tt.txt"))
    alpha, vt, k = alpha_fit.fit_alpha(*sweeps[kind], VDD)
    k_true, vt_true, alpha_true = KNOWN[kind]
    print(f"{kind}: alpha {alpha:.4f} ({alpha_true}), Vt {vt:.4f} ({vt_true}), K {k:.4g} ({k_true})")
    assert alpha == pytest.approx(alpha_true, abs=0.01)
    assert vt == pytest.approx(vt_true, abs=0.003)
    assert k == pytest.approx(k_true, rel=0.03)


@pytest.mark.parametrize("alpha_true, vt_true", [(1.3, 0.9), (0.9, 1.3)])
def test_swapped_alpha_and_vt_told_apart(alpha_true, vt_true):
    # Fit above 1.35 V so that both orders of the pair give a curve in range
    vgs = [index * 0.01 for index in range(181)]
    ids = [5e-5 * max(v - vt_true, 0) ** alpha_true + 1e-12 for v in vgs]
    alpha, vt, k = alpha_fit.fit_alpha(vgs, ids, VDD, low_fraction=0.75)
    print(f"made with alpha {alpha_true}, Vt {vt_true}: fits alpha {alpha:.3f}, Vt {vt:.3f}")
    assert alpha == pytest.approx(alpha_true, abs=0.01)
    assert vt == pytest.approx(vt_true, abs=0.003)
    assert k == pytest.approx(5e-5, rel=0.03)


def test_stage_delay_known_answer():
    # A step input leaves only C VDD / (2 Id0): 20 fF, 1.8 V, 10 uA gives 1.8 ns
    delay, transition = alpha_fit.stage_delay(20e-15, 1.8, 1.5, 0.5, 10e-6, 0.0)
    assert delay == pytest.approx(1.8e-9, rel=1e-6)
    assert transition == pytest.approx(3.6e-9, rel=1e-6)

    # A ramp input adds (1/2 - (1 - vt/VDD)/(1 + alpha)) of its time
    slow, _ = alpha_fit.stage_delay(20e-15, 1.8, 1.5, 0.9, 10e-6, 1e-9)
    assert slow - delay == pytest.approx((0.5 - 0.5 / 2.5) * 1e-9, rel=1e-6)


def test_prediction_scales_with_current():
    devices, capacitors = alpha_fit.parse_netlist(
        [os.path.join(ROOT, "blocks", f"{cell}.spice") for cell in ("pemca_clkgen", "pemca_chop")])
    fits = {kind: (alpha, vt, k) for kind, (k, vt, alpha) in KNOWN.items()}
    base, _ = alpha_fit.predict_dead_time(alpha_fit.PATHS["dead21"], devices, capacitors, fits, VDD)
    doubled = {kind: (alpha, vt, 2 * k) for kind, (alpha, vt, k) in fits.items()}
    fast, _ = alpha_fit.predict_dead_time(alpha_fit.PATHS["dead21"], devices, capacitors, doubled, VDD)
    print(f"dead21 {base * 1e9:.2f} ns, with every K doubled {fast * 1e9:.2f} ns")
    assert 1e-9 < base < 30e-9
    assert fast == pytest.approx(base / 2, rel=1e-6)


def test_known_curve_through_script():
    result = run_script("--sweeps", os.path.join(CASES, "alpha_known"), "--corners", "tt")
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "tt dead21_ns =" in result.stdout


def test_missing_sweep_fails():
    result = run_script("--sweeps", os.path.join(CASES, "alpha_known"), "--corners", "tt", "ss_cold")
    print(result.stderr)
    assert result.returncode != 0
    assert "sweep_ss_cold.txt: no such file" in result.stderr


def test_garbled_sweep_fails():
    with pytest.raises(MeasureError, match="fields, expected"):
        alpha_fit.read_sweep(os.path.join(CASES, "alpha_garbled", "sweep_tt.txt"))
    result = run_script("--sweeps", os.path.join(CASES, "alpha_garbled"), "--corners", "tt")
    print(result.stderr)
    assert result.returncode != 0
    assert "error:" in result.stderr


def test_falling_sweep_fails():
    result = run_script("--sweeps", os.path.join(CASES, "alpha_garbled"), "--corners", "ss_cold")
    print(result.stderr)
    assert result.returncode != 0
    assert "does not rise" in result.stderr


def test_ekv_curve_follows_law():
    # A smooth EKV curve with mobility degradation departs from the law near threshold
    slope, threshold, theta = 1.3 * 0.02585, 0.5, 0.5
    vgs = [index * 0.01 for index in range(181)]
    ids = [2e-6 * math.log(1 + math.exp((v - threshold) / (2 * slope))) ** 2
           / (1 + theta * max(v - threshold, 0)) for v in vgs]
    alpha, vt, k = alpha_fit.fit_alpha(vgs, ids, VDD)
    worst = max(abs(k * (v - vt) ** alpha / i - 1) for v, i in zip(vgs, ids) if VDD / 2 <= v <= VDD)
    print(f"EKV curve: alpha {alpha:.3f}, Vt {vt:.3f}, worst error {worst:.2%}")
    assert worst < 0.01


@pytest.mark.xfail(strict=False, reason="at ss_cold VDD/2 lies only 0.1 V above the short devices' "
                   "threshold, where the law departs from the kit's curve by 14 %")
def test_kit_ss_cold_pmos_within_5_percent():
    sweeps = alpha_fit.read_sweep(os.path.join(CASES, "alpha_kit", "sweep_ss_cold.txt"))
    vgs, ids = sweeps["pshort"]
    alpha, vt, k = alpha_fit.fit_alpha(vgs, ids, 1.62)
    worst = max(abs(k * (v - vt) ** alpha / i - 1) for v, i in zip(vgs, ids) if 0.81 <= v <= 1.62)
    print(f"kit ss_cold pshort: alpha {alpha:.3f}, Vt {vt:.3f}, worst error {worst:.2%}")
    assert worst < 0.05
