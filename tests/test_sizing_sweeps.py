"""Sizing sweep tests"""

import csv
import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "sizing_sweeps.py"
CASES = ROOT / "tests" / "cases" / "sizing_sweeps"

# Load the script as a module
SPEC = importlib.util.spec_from_file_location("sizing_sweeps", SCRIPT)
sweeps = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sweeps)

NAMES = (CASES / "names.txt").read_text().split()


def run_script(*arguments, path):
    """Run the script with PATH set to the given folders only"""
    environment = dict(os.environ, PATH=os.pathsep.join(map(str, path)))
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def fake_ngspice(folder, body):
    """Write a stand-in ngspice shell script and return its folder"""
    folder.mkdir(parents=True, exist_ok=True)
    fake = folder / "ngspice"
    fake.write_text("#!/bin/sh\n" + body + "\n")
    fake.chmod(0o755)
    return folder


# ngspice output

def test_good_log_is_read():
    values = sweeps.read_values((CASES / "good.txt").read_text(), NAMES)
    assert values == {"off_na_1": 2.3814497542e-02, "off_na_2": -1.1052710148e-02, "off_na_3": 3.6295304127}


@pytest.mark.parametrize("case, message", [
    ("missing", "no value for off_na_2"),
    ("nan", "not a finite number"),
    ("text", "not a number"),
    ("error", "ngspice reported: Error: unknown subckt"),
    ("index", "upper limit"),
])
def test_bad_log_raises(case, message):
    with pytest.raises(sweeps.SweepError, match=re.escape(message)):
        sweeps.read_values((CASES / f"{case}.txt").read_text(), NAMES)


def test_value_printed_twice_raises():
    text = (CASES / "good.txt").read_text() + "off_na_3 = 1.0\n"
    with pytest.raises(sweeps.SweepError, match="printed twice"):
        sweeps.read_values(text, NAMES)


def test_empty_log_raises():
    with pytest.raises(sweeps.SweepError, match="3 of 3 missing"):
        sweeps.read_values("", NAMES)


# Geometry

@pytest.mark.parametrize("polarity", sweeps.POLARITIES)
@pytest.mark.parametrize("ratio", sweeps.RATIOS)
def test_area_is_kept_within_grid_rounding(polarity, ratio):
    area = sweeps.AREAS_UM2[polarity]
    geometry = sweeps.geometry_from_ratio(area, ratio)

    # Expect the width within half a grid step and each unit within half a step more
    half = sweeps.GRID_NM / 2000
    width_error = half
    length_error = half * (geometry.series + 1)
    assert abs(geometry.width_um - math.sqrt(area * ratio)) <= width_error + 1e-12
    assert abs(geometry.length_um - math.sqrt(area / ratio)) <= length_error + 1e-12
    bound = width_error * geometry.length_um + length_error * geometry.width_um + width_error * length_error
    assert abs(geometry.area_um2 - area) <= bound
    assert geometry.unit_length_um <= 10.0
    assert geometry.width_nm % sweeps.GRID_NM == 0 and geometry.unit_length_nm % sweeps.GRID_NM == 0


def test_known_geometry():
    geometry = sweeps.geometry_from_ratio(64, 0.025)
    assert (geometry.width_um, geometry.series, geometry.unit_length_um) == (1.265, 6, 8.435)
    assert geometry.length_um == pytest.approx(50.61)


@pytest.mark.parametrize("length, series, unit", [
    (9.995, 1, 9.995),
    (10.0, 1, 10.0),
    (10.005, 2, 5.005),
    (20.0, 2, 10.0),
    (20.005, 3, 6.67),
])
def test_series_count_about_ten_micrometres(length, series, unit):
    geometry = sweeps.geometry_from_size(1.0, length)
    assert geometry.series == series
    assert geometry.unit_length_um == pytest.approx(unit)


@pytest.mark.parametrize("width, expected", [(0.145, 0.15), (0.15, 0.15), (0.155, 0.155), (0.01, 0.15)])
def test_width_is_clamped_at_the_minimum(width, expected):
    assert sweeps.geometry_from_size(width, 1.0).width_um == pytest.approx(expected)


def test_width_from_a_small_area_is_clamped():
    geometry = sweeps.geometry_from_ratio(0.02, 1)
    assert geometry.width_um == 0.15
    assert geometry.length_um == pytest.approx(0.14)


def test_length_below_the_minimum_raises():
    assert sweeps.geometry_from_size(1.0, 0.13).length_um == pytest.approx(0.13)
    with pytest.raises(sweeps.SweepError, match="below the kit's minimum"):
        sweeps.geometry_from_size(1.0, 0.125)


@pytest.mark.parametrize("area, ratio", [(0, 1), (64, 0), (-1, 1)])
def test_bad_area_or_ratio_raises(area, ratio):
    with pytest.raises(sweeps.SweepError, match=f"area {area} and ratio {ratio} must both be positive"):
        sweeps.geometry_from_ratio(area, ratio)


# Decks

def test_chain_repeats_instances_with_inner_nodes():
    geometry = sweeps.geometry_from_size(2.0, 25.0)
    lines = sweeps.chain("d7", "pmos", geometry, "d7_g", "d7_g", "0")
    assert lines == [
        "xd7_u1 d7_n1 d7_g 0 0 sg13_lv_pmos w=2u l=8.335u",
        "xd7_u2 d7_n2 d7_g d7_n1 0 sg13_lv_pmos w=2u l=8.335u",
        "xd7_u3 d7_g d7_g d7_n2 0 sg13_lv_pmos w=2u l=8.335u",
    ]


@pytest.mark.parametrize("polarity", sweeps.POLARITIES)
def test_device_deck_has_every_unit_and_no_multiplier(polarity):
    text, names = sweeps.device_deck(polarity, sweeps.CONDITIONS[0])
    units = sum(3 * geometry.series for _, geometry, _ in sweeps.device_points(polarity))
    instances = [line for line in text.splitlines() if line.startswith("x")]
    assert len(instances) == units
    assert not any(re.search(r"\bm\s*=", line) for line in instances)
    assert len(names) == 1 + 5 * len(sweeps.RATIOS) * len(sweeps.CURRENTS_NA)
    assert len(set(names)) == len(names)


def test_leakage_deck_reads_the_terminal_on_the_off_rail():
    condition = sweeps.LEAKAGE_CONDITIONS[0]
    nmos, _ = sweeps.leakage_deck("nmos", condition)
    pmos, names = sweeps.leakage_deck("pmos", condition)
    assert "let off_na_1 = i(vl1) * 1e9" in nmos
    assert "let off_na_1 = i(vh1) * 1e9" in pmos
    assert "xl1 l1_h vdd l1_l vdd sg13_lv_pmos w=0.15u l=0.13u" in pmos
    assert "xl2 l2_h 0 l2_l 0 sg13_lv_nmos w=0.15u l=0.13u" in nmos

    # A PMOS at 0.6 V across spans vdd - 0.6 V to vdd
    assert "vh2 l2_h 0 1.2" in pmos and "vl2 l2_l 0 0.6" in pmos
    assert len(names) == 5 * 7 * 2 * 2


def test_present_geometries_keep_their_own_area():
    (nmos_ratio, nmos), _, _ = sweeps.drain_geometries("nmos")
    (pmos_ratio, pmos), _, _ = sweeps.drain_geometries("pmos")
    assert (f"{nmos_ratio:g}", nmos.area_um2) == ("1.28", 128.0)
    assert (f"{pmos_ratio:g}", pmos.area_um2) == ("4", 64.0)


# Checks on the device values

def device_values(polarity, change=None):
    """Values of a consistent device run, with one name set to another value"""
    values = {"dc_points": sweeps.WARM_UP + 3}
    for index, (_, _, current) in enumerate(sweeps.device_points(polarity), start=1):
        values.update({f"gate_v_{index}": 0.2, f"gm_step_{index}": 30.0, f"hold_na_{index}": float(current),
                       f"gm_ac_{index}": 30.0, f"cgg_{index}": 100.0})
    if change:
        values.update(change)
    return values


def test_consistent_device_values_make_rows():
    rows = sweeps.device_rows("nmos", sweeps.CONDITIONS[0], device_values("nmos"))
    assert len(rows) == 30
    assert tuple(rows[0]) == sweeps.DEVICE_COLUMNS
    assert rows[0]["ratio"] == "4" and rows[0]["current_na"] == "10" and rows[0]["gm_over_id"] == "30"


@pytest.mark.parametrize("factor, passes", [(1.0009, True), (1.0011, False), (0.9991, True), (0.9989, False)])
def test_gm_figures_must_agree(factor, passes):
    values = device_values("pmos", {"gm_ac_5": 30.0 * factor})
    if passes:
        sweeps.device_rows("pmos", sweeps.CONDITIONS[0], values)
    else:
        with pytest.raises(sweeps.SweepError, match="differ"):
            sweeps.device_rows("pmos", sweeps.CONDITIONS[0], values)


@pytest.mark.parametrize("factor, passes", [(1.0009, True), (1.0011, False), (0.9989, False)])
def test_held_diode_must_carry_its_current(factor, passes):
    values = device_values("nmos", {"hold_na_2": 25.0 * factor})
    if passes:
        sweeps.device_rows("nmos", sweeps.CONDITIONS[0], values)
    else:
        with pytest.raises(sweeps.SweepError, match="carries"):
            sweeps.device_rows("nmos", sweeps.CONDITIONS[0], values)


@pytest.mark.parametrize("change, message", [
    ({"dc_points": 3}, "the current step gave 3 points, not 4"),
    ({"dc_points": 5}, "the current step gave 5 points, not 4"),
    ({"cgg_7": -1.0}, "Cgg -1 fF must both be positive"),
    ({"gm_step_7": 0.0}, "gm/Id 0 and Cgg 100 fF must both be positive"),
])
def test_bad_device_values_raise(change, message):
    with pytest.raises(sweeps.SweepError, match=re.escape(message)):
        sweeps.device_rows("nmos", sweeps.CONDITIONS[0], device_values("nmos", change))


def check_rows(nmos_ratio, pmos_ratio):
    """Rows at the Cgg check point with the given ratios to the nominal density"""
    rows = []
    for polarity, ratio in (("nmos", nmos_ratio), ("pmos", pmos_ratio)):
        area = sweeps.AREAS_UM2[polarity]
        rows.append(dict(polarity=polarity, condition="typ", ratio="1", current_na="25", area_um2=f"{area:g}",
                         cgg_ff=repr(ratio * sweeps.CGG_DENSITY_FF_UM2[polarity] * area)))
    return rows


@pytest.mark.parametrize("nmos, pmos, passes", [
    (0.2501, 1.9999, True), (0.2499, 1.0, False), (1.0, 2.0001, False), (2.0001, 1.0, False), (1.0, 0.2499, False)])
def test_cgg_check_limits(nmos, pmos, passes):
    rows = check_rows(nmos, pmos)
    if passes:
        assert sweeps.cgg_check(rows) == pytest.approx({"nmos": nmos, "pmos": pmos})
    else:
        with pytest.raises(sweeps.SweepError, match="outside"):
            sweeps.cgg_check(rows)


def test_cgg_check_needs_its_point():
    with pytest.raises(sweeps.SweepError, match="0 device rows"):
        sweeps.cgg_check(check_rows(1.0, 1.0)[:1])


# Script

def test_script_fails_without_ngspice(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    (out / "leakage.csv").write_text("stale\n")
    done = run_script("--out", out, "--only", "leakage", path=[tmp_path / "empty"])
    print(done.stderr)
    assert done.returncode == 1
    assert "ngspice is not on the PATH" in done.stderr
    assert not (out / "leakage.csv").exists()


@pytest.mark.parametrize("body, message", [
    ("echo 'Error: unknown subckt'\nexit 1", "ngspice exited with 1"),
    ("echo 'Error: unknown subckt'", "ngspice reported"),
    ("grep '^print ' deck.sp | sed 's/^print \\(.*\\)/\\1 = 1.2.3e-0x/'", "not a number"),
    ("grep '^print ' deck.sp | sed 's/^print \\(.*\\)/\\1 = nan/'", "not a finite number"),
    ("grep '^print ' deck.sp | sed -e '$d' -e 's/^print \\(.*\\)/\\1 = 0.5/'", "no value for"),
], ids=["exit", "error", "garbled", "nan", "missing"])
def test_script_fails_on_a_bad_run(tmp_path, body, message):
    bin_folder = fake_ngspice(tmp_path / "bin", body)
    done = run_script("--out", tmp_path / "out", "--only", "leakage", path=[bin_folder, "/usr/bin", "/bin"])
    print(done.stderr)
    assert done.returncode == 1
    assert message in done.stderr
    assert not (tmp_path / "out" / "leakage.csv").exists()
    assert not (tmp_path / "out" / "leakage.csv.partial").exists()


def test_script_writes_the_leakage_table(tmp_path):
    bin_folder = fake_ngspice(tmp_path / "bin", "grep '^print ' deck.sp | sed 's/^print \\(.*\\)/\\1 = -1.5e-01/'")
    done = run_script("--out", tmp_path / "out", "--only", "leakage", "--work", tmp_path / "work",
                      path=[bin_folder, "/usr/bin", "/bin"])
    print(done.stderr)
    assert done.returncode == 0
    with open(tmp_path / "out" / "leakage.csv", newline="") as handle:
        reader = csv.DictReader(handle)
        rows = list(reader)
    assert tuple(reader.fieldnames) == sweeps.LEAKAGE_COLUMNS
    assert len(rows) == 2 * 2 * 5 * 7 * 2 * 2
    assert {row["off_current_na"] for row in rows} == {"0.15"}
    assert {row["condition"] for row in rows} == {"slow", "ff_125"}
    assert {row["high_terminal"] for row in rows} == {"drain", "source"}
    assert {row["volts"] for row in rows} == {"1.2", "0.6"}
    assert (tmp_path / "work" / "leakage" / "pmos_ff_125" / "run.log").is_file()


def test_script_writes_the_drain_table(tmp_path):
    body = "grep '^print ' deck.sp | sed -e 's/^print \\(dc_points\\)$/\\1 = 2/' -e 's/^print \\(.*\\)/\\1 = 25.5/'"
    bin_folder = fake_ngspice(tmp_path / "bin", body)
    done = run_script("--out", tmp_path / "out", "--only", "drain", path=[bin_folder, "/usr/bin", "/bin"])
    print(done.stderr)
    assert done.returncode == 0
    with open(tmp_path / "out" / "drain.csv", newline="") as handle:
        reader = csv.DictReader(handle)
        rows = list(reader)
    assert tuple(reader.fieldnames) == sweeps.DRAIN_COLUMNS
    assert len(rows) == 2 * 5 * 3 * 9
    assert {row["copy_error_pct"] for row in rows} == {"2"}
    assert {row["ratio"] for row in rows if row["polarity"] == "nmos"} == {"1.28", "0.1", "0.025"}
