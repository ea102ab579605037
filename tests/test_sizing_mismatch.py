"""Sizing mismatch tests"""

import csv
import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "sizing_mismatch.py"
CASES = ROOT / "tests" / "cases" / "sizing_mismatch"

# Load the script as a module
SPEC = importlib.util.spec_from_file_location("sizing_mismatch", SCRIPT)
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

DEVICES = study.study_geometries()


def run_script(*arguments, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def fake_ngspice(folder, body):
    """Put a stand-in ngspice first on the PATH and return the environment"""
    folder.mkdir(parents=True, exist_ok=True)
    fake = folder / "ngspice"
    fake.write_text(f"#!{sys.executable}\n{body}")
    fake.chmod(0o755)
    return dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}")


# A stand-in that answers every print of the deck: gm/Id 40 and a difference of +-0.1 nA by seed parity
FAKE_BODY = """import re, time
deck = open("deck.sp").read()
seed = re.search(r"seed=(\\d+)", deck)
sign = 1 if seed is None or int(seed[1]) % 2 else -1
for name in re.findall(r"^print (\\w+)$", deck, re.MULTILINE):
    if name.endswith("_vgs_low"):
        value = 0.3
    elif name.endswith("_vgs_high"):
        value = 0.30025
    elif name.endswith("_a_shift"):
        value = 1e-3
    elif name.endswith("_b_shift"):
        value = -1e-3
    else:
        value = sign * 0.1 + EXTRA
    print(f"{name} = {value:.10e}")
"""


# Comparison

@pytest.mark.parametrize("ratio, inside", [(1.24, True), (1.26, False), (0.76, True), (0.74, False)])
def test_ratio_just_inside_and_outside(ratio, inside):
    # Two samples 2h apart have a sigma of h times the square root of 2
    formula = 0.5
    half = ratio * formula / math.sqrt(2)
    comparison = study.compare([0.3 - half, 0.3 + half], formula)
    assert comparison.mean_na == pytest.approx(0.3)
    assert comparison.sigma_na == pytest.approx(ratio * formula)
    assert comparison.ratio == pytest.approx(ratio)
    assert comparison.within_limit is inside


@pytest.mark.parametrize("reverse", [False, True])
def test_unequal_samples_in_either_order(reverse):
    values = [0.4, -1.1, 2.3, 0.0, -0.6]
    if reverse:
        values.reverse()
    comparison = study.compare(values, 1.0)
    assert comparison.mean_na == pytest.approx(0.2)
    assert comparison.sigma_na == pytest.approx(1.30575649, rel=1e-6)


def test_comparison_needs_two_finite_samples_and_a_formula():
    with pytest.raises(study.StudyError, match="a sigma needs 2 or more samples, not 1"):
        study.compare([1.0], 1.0)
    with pytest.raises(study.StudyError, match="samples hold a value that is not a finite number"):
        study.compare([1.0, float("nan")], 1.0)
    with pytest.raises(study.StudyError, match="the formula sigma must be a positive number, not 0.0"):
        study.compare([1.0, 2.0], 0.0)


def test_formula_sigma():
    # 25 nA x 40/V x 3.9 mV um x sqrt(2) / 8 um
    assert study.formula_sigma_na(40.0, 3.9, 64.0) == pytest.approx(0.68943, rel=1e-4)
    with pytest.raises(study.StudyError, match="gm/Id, AVt and area must be positive"):
        study.formula_sigma_na(0.0, 3.9, 64.0)


def test_gm_over_id_from_the_step():
    assert study.gm_over_id(0.3, 0.30025) == pytest.approx(40.0)
    for low, high in ((0.3, 0.3), (0.30025, 0.3), (0.3, float("nan"))):
        with pytest.raises(study.StudyError, match="the gate voltage does not rise with the current"):
            study.gm_over_id(low, high)


# ngspice output

def test_good_log_is_read():
    values = study.read_values((CASES / "good_pairs.txt").read_text(), study.pair_names(DEVICES))
    assert len(values) == 18
    assert values["n1_difference_na"] == pytest.approx(1.0352125942)
    assert values["p3_b_shift"] == pytest.approx(-9.205152841e-05)
    study.check_draws(values, DEVICES)


def test_good_step_log_is_read():
    names = [name for device in DEVICES for name in study.step_names(device)]
    values = study.read_values((CASES / "good_steps.txt").read_text(), names)
    assert 30 < study.gm_over_id(values["n1_vgs_low"], values["n1_vgs_high"]) < 50


@pytest.mark.parametrize("case, message", [
    ("missing_value.txt", "no value for n2_a_shift"),
    ("garbled_value.txt", "not a number"),
    ("error_line.txt", "ngspice reported"),
    ("fatal_library.txt", "ngspice reported"),
])
def test_bad_log_raises(case, message):
    with pytest.raises(study.StudyError, match=message):
        study.read_values((CASES / case).read_text(), study.pair_names(DEVICES))


@pytest.mark.parametrize("log, message", [
    ("n1_difference_na = nan\n", "reads nan, which is not a finite number"),
    ("n1_difference_na = 1.0\nn1_difference_na = 1.1\n", "n1_difference_na was printed twice"),
    ("n1_difference_na = \n", "reads '', which is not a number"),
    ("", "no value for n1_difference_na"),
], ids=["nan", "twice", "empty", "nothing"])
def test_bad_value_raises(log, message):
    with pytest.raises(study.StudyError, match=message):
        study.read_values(log, ["n1_difference_na"])


@pytest.mark.parametrize("shift_a, shift_b", [(0.0, 0.0), (1e-3, 1e-3), (0.0, 1e-3)])
def test_shared_or_missing_draws_raise(shift_a, shift_b):
    device = DEVICES[0]
    values = {study.shift_name(device, "a"): shift_a, study.shift_name(device, "b"): shift_b}
    with pytest.raises(study.StudyError, match="not drawn per instance"):
        study.check_draws(values, [device])


def test_kit_coefficients(tmp_path):
    path = tmp_path / "parameters.lib"
    path.write_text(".param sg13g2_lv_nmos_delvto_mm  = 0.0041\n.param sg13g2_lv_pmos_delvto_mm = 2.5e-3\n")
    assert study.kit_coefficients(path) == pytest.approx({"n": 4.1, "p": 2.5})
    path.write_text(".param sg13g2_lv_nmos_delvto_mm  = 0.0041\n")
    with pytest.raises(study.StudyError, match="pmos"):
        study.kit_coefficients(path)
    with pytest.raises(study.StudyError, match="cannot read the kit's mismatch parameters"):
        study.kit_coefficients(tmp_path / "none.lib")


# Geometry

def test_study_geometries():
    table = [(device.polarity, device.ratio, device.width_nm, device.unit_length_nm, device.series) for device in DEVICES]
    assert table == [("p", 4.0, 11315, 2830, 1), ("p", 0.3, 3100, 5165, 2), ("p", 0.03, 980, 8165, 4),
                     ("n", 4.0, 16000, 4000, 1), ("n", 0.3, 4380, 7305, 2), ("n", 0.03, 1385, 9240, 5)]
    for device in DEVICES:
        assert device.width_nm % 5 == 0 and device.unit_length_nm % 5 == 0
        assert device.unit_length_um <= 10
        assert device.area_um2 == pytest.approx(study.AREAS_UM2[device.polarity], rel=1e-3)
        assert device.width_um / device.length_um == pytest.approx(device.ratio, rel=2e-3)


def test_series_starts_just_past_ten_micrometres():
    assert study.geometry("n", 100.0, 1.0).series == 1
    longer = study.geometry("n", 10.005 * 10.0, 10.0 / 10.005)
    assert (longer.series, longer.unit_length_nm, longer.width_nm) == (2, 5005, 10000)
    assert study.geometry("n", 64.0, 64.0 / 30.0 ** 2).series == 3


@pytest.mark.parametrize("polarity, area, ratio, message", [
    ("n", 0.0, 1.0, "area and W/L must be positive"),
    ("p", 32.0, -1.0, "area and W/L must be positive"),
    ("x", 32.0, 1.0, "polarity must be n or p, not 'x'"),
    ("n", 1e-6, 1.0, "rounds to nothing on the 5 nm grid"),
])
def test_bad_geometry_raises(polarity, area, ratio, message):
    with pytest.raises(study.StudyError, match=message):
        study.geometry(polarity, area, ratio)


def test_chain_has_one_gate_and_no_multiplier():
    device = study.geometry("p", 32.0, 0.03)
    lines = study.chain_lines("p3_a", "d", "g", "vdd", "vdd", device)
    assert len(lines) == 4
    assert [line.split()[1:5] for line in lines] == [["d", "g", "p3_a_m1", "vdd"], ["p3_a_m1", "g", "p3_a_m2", "vdd"],
                                                     ["p3_a_m2", "g", "p3_a_m3", "vdd"], ["p3_a_m3", "g", "vdd", "vdd"]]
    assert not any(" m=" in line for line in lines)


# Script

def test_script_needs_two_samples(tmp_path):
    done = run_script("--out", tmp_path, "--samples", 1)
    print(done.stderr)
    assert done.returncode != 0
    assert "--samples must be 2 or more" in done.stderr


def test_script_fails_without_ngspice(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path / "empty"))
    done = subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path), "--samples", "2"], cwd=ROOT,
                          env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    print(done.stderr)
    assert done.returncode != 0
    assert "ngspice is not on the PATH" in done.stderr
    assert not (tmp_path / "mismatch.csv").exists()


def test_script_fails_on_garbled_ngspice(tmp_path):
    environment = fake_ngspice(tmp_path / "bin", "import re\nfor name in re.findall(r'^print (\\w+)$', open('deck.sp').read(), re.M):\n"
                                                 "    print(name, '= 1.2.3e-0x')\n")
    done = run_script("--out", tmp_path / "out", "--samples", 2, environment=environment)
    print(done.stderr)
    assert done.returncode != 0
    assert "not a number" in done.stderr
    assert not (tmp_path / "out" / "mismatch.csv").exists()


def test_script_fails_when_ngspice_fails(tmp_path):
    environment = fake_ngspice(tmp_path / "bin", "import sys\nprint('ERROR: fatal error in ngspice, exit(1)')\nsys.exit(1)\n")
    done = run_script("--out", tmp_path / "out", "--samples", 2, environment=environment)
    print(done.stderr)
    assert done.returncode != 0
    assert "ngspice exited with 1" in done.stderr


def test_script_fails_when_a_seed_does_not_repeat(tmp_path):
    environment = fake_ngspice(tmp_path / "bin", FAKE_BODY.replace("EXTRA", "(time.time_ns() % 997) * 1e-9"))
    done = run_script("--out", tmp_path / "out", "--samples", 2, environment=environment)
    print(done.stderr)
    assert done.returncode != 0
    assert "seed 1 gave" in done.stderr


@pytest.mark.parametrize("strict", [False, True])
def test_script_lists_failed_cases(tmp_path, strict):
    # The fake sigma of 0.14 nA is far below every formula, so every case fails
    environment = fake_ngspice(tmp_path / "bin", FAKE_BODY.replace("EXTRA", "0"))
    arguments = ["--out", tmp_path / "out", "--samples", 2, "--work", tmp_path / "runs"] + (["--strict"] if strict else [])
    done = run_script(*arguments, environment=environment)
    print(done.stderr)
    assert done.returncode == (1 if strict else 0)
    assert done.stdout.count("FAIL") == 12
    assert "run 8/8: ff_cold seed 1 repeated" in done.stderr
    assert (tmp_path / "runs" / "ss_cold_seed02" / "deck.sp").is_file()

    # Expect every case in the table, marked outside
    with open(tmp_path / "out" / "mismatch.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert list(rows[0]) == study.COLUMNS
    assert len(rows) == 12
    assert {row["within_25pct"] for row in rows} == {"no"}
    assert {row["gm_over_id"] for row in rows} == {"40.000"}
    assert {row["sigma_na"] for row in rows} == {f"{0.2 / math.sqrt(2):.4f}"}
