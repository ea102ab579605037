"""Bank area report tests"""

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from currentmode import area, records  # noqa: E402


def run_area(report):
    """Run the report command as make area does"""
    command = [sys.executable, "-m", "currentmode.area", str(report)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    return result


def write_report(path, areas):
    """Write a report shaped like signoff's, with one area figure a cell"""
    figures = {f"{cell}.area_um2": value for cell, value in areas.items()}
    figures["mirror_p1.wiring_fF"] = 35.4
    path.write_text(json.dumps({"version": "1.6c", "name": "primitives", "verdict": "OPEN", "figures": figures}),
                    encoding="utf-8")
    return path


def tree_areas(total):
    """Every library cell at 100 um2, the tree's fifteen banks scaled to sum to total"""
    areas = {record.name: 100.0 for record in records.mirror_records()}
    count = sum(area.TREE_BANKS.values())
    for cell in area.TREE_BANKS:
        areas[cell] = total / count
    return areas


def test_at_limit_passes(tmp_path):
    result = run_area(write_report(tmp_path / "report.json", tree_areas(area.LIMIT_UM2)))
    assert result.returncode == 0
    assert "area PASS: 10000.0 um2 is within" in result.stdout


def test_just_past_limit_fails(tmp_path):
    result = run_area(write_report(tmp_path / "report.json", tree_areas(area.LIMIT_UM2 + 0.15)))
    assert result.returncode == 1
    assert "area FAIL: 10000.1 um2 is over the limit" in result.stdout


def test_missing_report_fails(tmp_path):
    result = run_area(tmp_path / "absent.json")
    assert result.returncode == 2
    assert "no report" in result.stderr


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"figures": {"mirror_p4.area_um2": 41', encoding="utf-8")
    result = run_area(path)
    assert result.returncode == 2
    assert "is not a JSON report" in result.stderr


@pytest.mark.parametrize("value", ["412.5", None, -1.0, 0.0, float("nan")], ids=["text", "null", "negative", "zero", "nan"])
def test_unusable_figure_fails(tmp_path, value):
    areas = tree_areas(5000.0)
    areas["mirror_p4"] = value
    path = tmp_path / "report.json"
    write_report(path, areas)
    result = run_area(path)
    assert result.returncode == 2
    assert "mirror_p4.area_um2 reads" in result.stderr


def test_report_without_figures_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "FAIL", "checks": {}}), encoding="utf-8")
    result = run_area(path)
    assert result.returncode == 2
    assert "holds no figures" in result.stderr


def test_missing_tree_bank_fails(tmp_path):
    areas = tree_areas(5000.0)
    del areas["mirror_n3"]
    result = run_area(write_report(tmp_path / "report.json", areas))
    assert result.returncode == 2
    assert "no area for mirror_n3" in result.stderr


def test_gate_area_by_hand():
    # Two NMOS devices of six 1.2 x 9 um units in series: 2 x 6 x 10.8 = 129.6 um2,
    # which fills 25.92 % of a 500 um2 cell
    unit = records.Device(unit_width_um=1.2, unit_length_um=9.0, series=6)
    library = {"hand_n1": records.Mirror(name="hand_n1", polarity="n", copies=1, reference=unit, copy=unit)}
    ((name, gate, cell, density),) = area.area_rows({"hand_n1": 500.0}, library)
    assert (name, cell) == ("hand_n1", 500.0)
    assert gate == pytest.approx(129.6)
    assert density == pytest.approx(0.2592)


def test_table_shows_library_gate_area(tmp_path):
    result = run_area(write_report(tmp_path / "report.json", tree_areas(5000.0)))
    assert result.returncode == 0
    record = records.records_by_name()["mirror_n1"]
    row = f"| mirror_n1 | {record.gate_area_um2:.1f} | {5000.0 / 15:.1f} |"
    assert row in result.stdout
    assert "15 banks" in result.stdout
