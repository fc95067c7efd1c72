"""Tests of the noise budget by device group."""

import math
import os
import shutil

import pytest

from noise_budget_post import device_path, device_spectra, group_of
from post_runner import run_post

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
TRUNCATION = math.sqrt(sum(8 / (n * math.pi) ** 2 for n in range(1, 16, 2)))
GAIN = 100.0

# input-referred white densities in nV/rtHz, split over devices as the bench names them
DEVICES = {
    "onoise.m.xdut.xota.xinp0.msky130_fd_pr__pfet_01v8": 16.0,
    "onoise.m.xdut.xbias.xdiodebn.msky130_fd_pr__nfet_01v8": 12.0,
    "onoise.m.xdut.xchin.x0.msky130_fd_pr__nfet_01v8": 2.0,
    "onoise.m.xdut.xchout.x3.msky130_fd_pr__pfet_01v8": 1.0,
    "onoise.m.xdut.xcnet.xrfp0.msky130_fd_pr__pfet_01v8": 9.0,
    "onoise.m.xdut.xcnet.xrbn.msky130_fd_pr__pfet_01v8": 3.0,
    "onoise_rep": 13.0,
    "onoise_ren2": 12.5,
    "onoise_r.xdut.xlpf.xr1p0.rbody": 0.6,
    "onoise_ren": 0.2,
    "onoise.m.xdut.xclk.x5.msky130_fd_pr__nfet_01v8": 0.1,
}
GROUPED = {
    "ota": math.hypot(16.0, 12.0),
    "switches": math.hypot(2.0, 1.0),
    "pseudo_resistors": math.hypot(9.0, 3.0),
    "electrodes": math.hypot(13.0, 12.5),
    "filter": 0.6,
    "rest": math.hypot(0.2, 0.1),
}


def components(name, value):
    """Return component spectra of one device whose powers add up to its own."""
    if name.startswith("onoise.m."):
        return {f"{name}.id": 0.8 * value, f"{name}.1overf": 0.6 * value}
    return {f"{name}_thermal": value, f"{name}_1overf": 0.0}


def write_table(folder, devices=DEVICES, total_scale=1.0, start=0.5, stop=1e5, per_decade=50):
    """Write noise_budget.txt as wrdata writes the noise plot, scale repeated, nV inputs in V at the output."""
    spectra = {}
    for name, value in devices.items():
        spectra[name] = value
        spectra.update(components(name, value))
    total = math.sqrt(sum(value ** 2 for value in devices.values())) * total_scale
    names = ["frequency", "frequency", "inoise_spectrum", "onoise_spectrum", *spectra]
    count = int(round(math.log10(stop / start) * per_decade))
    with open(os.path.join(folder, "noise_budget.txt"), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for index in range(count + 1):
            frequency = start * 10 ** (index / per_decade)
            values = [frequency, frequency, total * 1e-9, total * GAIN * 1e-9]
            values += [value * GAIN * 1e-9 for value in spectra.values()]
            handle.write(" ".join(f"{value:.10e}" for value in values) + "\n")
    write_servo(folder, 1e-15)


def write_servo(folder, density, cin=41.6e-12, cdsl=0.416e-12):
    """Write the integrator's baseband density (V/rtHz, white) and the capacitor ratio."""
    with open(os.path.join(folder, "servo_noise.txt"), "w") as handle:
        handle.write("frequency vd\n")
        for index in range(51):
            frequency = 0.5 * 400 ** (index / 50)
            handle.write(f"{frequency:.10e} {density:.10e}\n")
    with open(os.path.join(folder, "servo_ratio.txt"), "w") as handle:
        handle.write(f"cin_f cdsl_f\n{cin:.6e} {cdsl:.6e}\n")


def run(folder):
    return run_post("noise_budget_post.py", folder)


def test_groups_of_known_white_spectra(tmp_path):
    write_table(tmp_path)
    status, figures, message = run(tmp_path)
    assert status == 0, message
    for group, value in GROUPED.items():
        assert figures[f"vn_{group}_nv"] == pytest.approx(value * TRUNCATION, rel=1e-4), group
    total = math.sqrt(sum(value ** 2 for value in GROUPED.values()))
    assert figures["vn_in_nv"] == pytest.approx(total * TRUNCATION, rel=1e-4)
    assert figures["budget_sum_pct"] == pytest.approx(100, abs=0.01)


def test_unequal_groups_keep_their_places(tmp_path):
    # swap the OTA and electrode sizes, so a swapped group shows
    devices = dict(DEVICES)
    devices["onoise.m.xdut.xota.xinp0.msky130_fd_pr__pfet_01v8"] = 1.0
    devices["onoise.m.xdut.xbias.xdiodebn.msky130_fd_pr__nfet_01v8"] = 1.0
    devices["onoise_rep"] = 30.0
    write_table(tmp_path, devices)
    status, figures, message = run(tmp_path)
    assert status == 0, message
    assert figures["vn_ota_nv"] == pytest.approx(math.sqrt(2) * TRUNCATION, rel=1e-4)
    assert figures["vn_electrodes_nv"] == pytest.approx(math.hypot(30.0, 12.5) * TRUNCATION, rel=1e-4)


def test_gain_is_taken_from_the_total(tmp_path):
    # a total twice as high at the input halves the gain, so every group doubles
    write_table(tmp_path)
    _, single, _ = run(tmp_path)
    path = tmp_path / "noise_budget.txt"
    lines = path.read_text().splitlines()
    doubled = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[2] = f"{2 * float(fields[2]):.10e}"
        doubled.append(" ".join(fields))
    path.write_text("\n".join(doubled) + "\n")
    status, double, message = run(tmp_path)
    assert status == 0, message
    assert double["vn_ota_nv"] == pytest.approx(2 * single["vn_ota_nv"], rel=1e-5)
    assert double["vn_in_nv"] == pytest.approx(2 * single["vn_in_nv"], rel=1e-5)


def test_quiet_electrodes_give_zero(tmp_path):
    devices = {name: value for name, value in DEVICES.items() if name not in ("onoise_rep", "onoise_ren2")}
    write_table(tmp_path, devices)
    status, figures, message = run(tmp_path)
    assert status == 0, message
    assert figures["vn_electrodes_nv"] == 0
    assert figures["vn_ota_nv"] == pytest.approx(GROUPED["ota"] * TRUNCATION, rel=1e-4)


def test_groups_that_miss_the_total_fail(tmp_path):
    # a total 2 % above the devices leaves 4 % of the power unassigned
    write_table(tmp_path, total_scale=1.02)
    status, _, message = run(tmp_path)
    assert status != 0
    assert "add up" in message


def test_missing_block_fails(tmp_path):
    devices = {name: value for name, value in DEVICES.items() if ".xcnet." not in name}
    write_table(tmp_path, devices)
    status, figures, message = run(tmp_path)
    assert status != 0 and not figures
    assert "pseudo_resistors" in message


def test_missing_table_fails(tmp_path):
    status, figures, message = run(tmp_path)
    assert status != 0 and not figures
    assert "no such file" in message


def test_missing_total_fails(tmp_path):
    write_table(tmp_path)
    path = tmp_path / "noise_budget.txt"
    path.write_text(path.read_text().replace("onoise_spectrum", "onoise_other", 1))
    status, figures, message = run(tmp_path)
    assert status != 0 and not figures
    assert "onoise_spectrum" in message


def test_garbled_table_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "noise_budget_garbled.txt"), tmp_path / "noise_budget.txt")
    status, figures, message = run(tmp_path)
    assert status != 0 and not figures
    assert "noise_budget.txt:4" in message


def test_components_are_left_out():
    names = ["frequency", "onoise_spectrum", "onoise_ren", "onoise_ren_thermal", "onoise_ren2",
             "onoise_ren2_1overf", "onoise.m.xdut.xota.xtail.msky130_fd_pr__pfet_01v8",
             "onoise.m.xdut.xota.xtail.msky130_fd_pr__pfet_01v8.id"]
    assert device_spectra(names) == ["onoise.m.xdut.xota.xtail.msky130_fd_pr__pfet_01v8", "onoise_ren",
                                     "onoise_ren2"]


def test_paths_and_groups():
    assert device_path("onoise.m.xdut.xcnet.xrfp3.msky130_fd_pr__pfet_01v8")[:3] == ("xdut", "xcnet", "xrfp3")
    assert device_path("onoise_r.xdut.xlpf.xr2n1.rbody") == ("xdut", "xlpf", "xr2n1", "rbody")
    assert device_path("onoise_rep") == ("rep",)
    assert group_of("onoise_ren") == "rest"
    assert group_of("onoise_ren2") == "electrodes"
    assert group_of("onoise.m.xdut.xbias.xreplica.msky130_fd_pr__pfet_01v8") == "ota"
    assert group_of("onoise.m.xdut.xchout.x7.msky130_fd_pr__nfet_01v8") == "switches"
    assert group_of("onoise.m.xdut.xclk.x7.msky130_fd_pr__nfet_01v8") == "rest"
    assert group_of("onoise.m.xdut.xdsl.xinp.msky130_fd_pr__nfet_01v8") == "servo"
    assert group_of("onoise.m.xdut.xchds.x3.msky130_fd_pr__nfet_01v8") == "servo"


def test_servo_baseband_adds_as_power(tmp_path):
    # 1 uV/rtHz at the integrator output, through 1/100, adds 10 nV/rtHz to the folded total
    write_table(tmp_path)
    write_servo(tmp_path, 1e-6)
    status, figures, message = run(tmp_path)
    assert status == 0, message
    folded = math.sqrt(sum(value ** 2 for value in GROUPED.values())) * TRUNCATION
    assert figures["vn_servo_baseband_nv"] == pytest.approx(10.0, rel=1e-4)
    assert figures["vn_chopped_nv"] == pytest.approx(folded, rel=1e-4)
    assert figures["vn_in_nv"] == pytest.approx(math.hypot(folded, 10.0), rel=1e-4)


def test_missing_servo_ratio_fails(tmp_path):
    write_table(tmp_path)
    os.remove(tmp_path / "servo_ratio.txt")
    status, figures, message = run(tmp_path)
    assert status != 0 and "no such file" in message
