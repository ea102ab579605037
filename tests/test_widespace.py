"""Wide-line space check tests"""

import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from checkrun import ROOT, assert_failed, assert_passed, last_line, run_module

# A missing klayout.db fails every test below
try:
    import klayout.db as db
except ImportError as error:
    db = None
    IMPORT_ERROR = error

KIT_RULES = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
             / "rule_decks" / "sg13g2_tech_default.json")

# IHP SG13G2 layers
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
ACTIV = (1, 0)


@pytest.fixture(autouse=True)
def require_klayout_db():
    if db is None:
        pytest.fail(f"klayout.db cannot be imported: {IMPORT_ERROR}")


def write_layout(path, shapes):
    """Write a flat layout of (layer, (left, bottom, right, top) in um) boxes"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(Path(path).stem)
    for layer, (left, bottom, right, top) in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))
    layout.write(str(path))
    return path


def two_lines(path, width=0.31, space=0.21, run=1.1, other_width=None, layer=METAL1):
    """Write two horizontal lines, one above the other"""
    other_width = width if other_width is None else other_width
    return write_layout(path, [
        (layer, (0, 0, run, width)),
        (layer, (0, width + space, run, width + space + other_width)),
    ])


def run_check(*paths, rules=None):
    """Run the check with Python and return its exit code and output"""
    options = [] if rules is None else ["--rules", rules]
    return run_module("currentmode.widespace", *paths, *options)


def assert_pass(code, output, cell):
    assert_passed(code, output, f"widespace PASS {cell}")


def assert_fail(code, output, cell, reason):
    assert_failed(code, output, f"widespace FAIL {cell}: ", reason)


# Line pairs

# Two lines each side of each limit, and the reason expected or None for a pass
LINE_CASES = {
    "at the space": (dict(space=0.22), None),
    "just under the space": (dict(space=0.215), "M1.e 1 place under 0.22 um, least 0.215 um"),
    "at the width": (dict(width=0.30), None),
    "just over the width": (dict(width=0.31), "M1.e 1 place"),
    "one wide beside one narrow": (dict(width=0.2, other_width=0.31), "M1.e 1 place"),
    "run at the limit": (dict(run=1.0), None),
    "run just over the limit": (dict(run=1.01), "M1.e 1 place"),
    "very wide at the space": (dict(width=10.01, space=0.6, run=10.01), None),
    "very wide just under the space": (dict(width=10.01, space=0.59, run=10.01), "M1.f 1 place under 0.6 um"),
    "Metal2 at the space": (dict(width=0.4, space=0.24, layer=METAL2), None),
    "Metal2 just under the space": (dict(width=0.4, space=0.235, layer=METAL2), "M2.e 1 place under 0.24 um"),
    "Metal2 at the width": (dict(width=0.39, space=0.235, layer=METAL2), None),
    "Metal2 very wide just under the space": (dict(width=10.01, space=0.59, run=10.01, layer=METAL2),
                                              "M2.f 1 place under 0.6 um"),
    "Metal3 just under the space": (dict(width=0.4, space=0.235, layer=METAL3), "M3.e 1 place under 0.24 um"),
    "Metal4 just under the space": (dict(width=0.4, space=0.235, layer=METAL4), "M4.e 1 place under 0.24 um"),
    "Metal5 just under the space": (dict(width=0.4, space=0.235, layer=METAL5), "M5.e 1 place under 0.24 um"),
    "TopMetal2 at the space": (dict(width=5.01, space=5.0, run=50.01, layer=TOPMETAL2), None),
    "TopMetal2 just under the space": (dict(width=5.01, space=4.99, run=50.01, layer=TOPMETAL2),
                                       "TM2.bR 1 place under 5 um"),
}


@pytest.mark.parametrize("case", LINE_CASES)
def test_two_lines(tmp_path, case):
    shape, reason = LINE_CASES[case]
    code, output = run_check(two_lines(tmp_path / "lines.gds", **shape))
    if reason is None:
        assert_pass(code, output, "lines")
    else:
        assert_fail(code, output, "lines", reason)


@pytest.mark.parametrize("offset, fails", [(1.0, False), (0.95, True)])
def test_run_is_the_overlap_of_offset_lines(tmp_path, offset, fails):
    path = write_layout(tmp_path / "offset.gds", [
        (METAL1, (0, 0, 2.0, 0.31)),
        (METAL1, (offset, 0.52, offset + 2.0, 0.83)),
    ])
    code, output = run_check(path)
    if fails:
        assert_fail(code, output, "offset", "M1.e")
    else:
        assert_pass(code, output, "offset")


def test_notch_inside_one_polygon_fails(tmp_path):
    # Draw two wide fingers joined by a spine, all one polygon
    path = write_layout(tmp_path / "comb.gds", [
        (METAL1, (0, 0, 1.5, 0.86)),
        (METAL1, (0, 1.04, 1.5, 1.96)),
        (METAL1, (-0.84, 0, 0, 1.96)),
    ])
    code, output = run_check(path)
    assert_fail(code, output, "comb", "M1.e 1 place under 0.22 um, least 0.18 um, at (0.75, 0.95)")


def test_notch_inside_one_polygon_at_the_space_passes(tmp_path):
    path = write_layout(tmp_path / "comb.gds", [
        (METAL1, (0, 0, 1.5, 0.86)),
        (METAL1, (0, 1.08, 1.5, 1.96)),
        (METAL1, (-0.84, 0, 0, 1.96)),
    ])
    code, output = run_check(path)
    assert_pass(code, output, "comb")


def test_place_is_the_middle_of_the_gap(tmp_path):
    code, output = run_check(two_lines(tmp_path / "lines.gds", space=0.2, run=1.2))
    assert_fail(code, output, "lines", "at (0.6, 0.41)")


@pytest.mark.parametrize("spaces", [(0.19, 0.2), (0.2, 0.19)])
def test_least_space_is_reported_in_either_order(tmp_path, spaces):
    first, second = spaces
    path = write_layout(tmp_path / "pairs.gds", [
        (METAL1, (0, 0, 1.2, 0.31)),
        (METAL1, (0, 0.31 + first, 1.2, 0.62 + first)),
        (METAL1, (5, 0, 6.2, 0.31)),
        (METAL1, (5, 0.31 + second, 6.2, 0.62 + second)),
    ])
    code, output = run_check(path)
    assert_fail(code, output, "pairs", "M1.e 2 places under 0.22 um, least 0.19 um")


# Bad inputs

def test_no_file_fails():
    code, output = run_check()
    assert code == 2, output
    assert last_line(output) == "widespace FAIL: no GDS file given"


def test_missing_file_fails(tmp_path):
    code, output = run_check(tmp_path / "absent.gds")
    assert_fail(code, output, "absent", "no such file")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    code, output = run_check(path)
    assert_fail(code, output, "garbled", "cannot read")


def test_layout_without_metal_fails(tmp_path):
    path = write_layout(tmp_path / "bare.gds", [(ACTIV, (0, 0, 1, 1))])
    code, output = run_check(path)
    assert_fail(code, output, "bare", "no shape on any checked metal layer")


def test_one_failing_file_fails_the_run(tmp_path):
    clean = two_lines(tmp_path / "clean.gds", space=0.22)
    close = two_lines(tmp_path / "close.gds", space=0.2)
    code, output = run_check(clean, close)
    assert code == 1, output
    assert "widespace PASS clean" in output
    assert "widespace FAIL close: M1.e" in output


def test_missing_rule_file_fails(tmp_path):
    path = two_lines(tmp_path / "lines.gds", space=0.22)
    code, output = run_check(path, rules=tmp_path / "absent.json")
    assert code == 2, output
    assert "widespace FAIL: no rule file" in output


def test_garbled_rule_file_fails(tmp_path):
    rules = tmp_path / "rules.json"
    rules.write_text("{ not json\n")
    code, output = run_check(two_lines(tmp_path / "lines.gds", space=0.22), rules=rules)
    assert code == 2, output
    assert "widespace FAIL: cannot read the rule file" in output


@pytest.mark.parametrize("change", ["drop", "text", "zero"])
def test_rule_file_without_a_value_fails(tmp_path, change):
    values = json.loads(KIT_RULES.read_text())
    if change == "drop":
        del values["drc_rules"]["M1_e_cr"]
    elif change == "text":
        values["drc_rules"]["M1_e_cr"] = "one"
    else:
        values["drc_rules"]["M1_e_cr"] = 0
    rules = tmp_path / "rules.json"
    rules.write_text(json.dumps(values))
    code, output = run_check(two_lines(tmp_path / "lines.gds", space=0.22), rules=rules)
    assert code == 2, output
    assert "gives no positive number for M1_e_cr" in output


def test_rule_file_without_its_table_fails(tmp_path):
    rules = tmp_path / "rules.json"
    rules.write_text(json.dumps({"M1_e": 0.22}))
    code, output = run_check(two_lines(tmp_path / "lines.gds", space=0.22), rules=rules)
    assert code == 2, output
    assert "holds no table drc_rules" in output


def test_rules_come_from_the_kit_file(tmp_path):
    values = json.loads(KIT_RULES.read_text())
    values["drc_rules"]["M1_e"] = 0.25
    rules = tmp_path / "rules.json"
    rules.write_text(json.dumps(values))
    code, output = run_check(two_lines(tmp_path / "lines.gds", space=0.22), rules=rules)
    assert_fail(code, output, "lines", "M1.e 1 place under 0.25 um, least 0.22 um")


# Under KLayout

def test_check_runs_under_klayout(tmp_path):
    program = shutil.which("klayout")
    if program is None:
        pytest.fail("klayout is not on PATH")
    clean = two_lines(tmp_path / "clean.gds", space=0.22)
    close = two_lines(tmp_path / "close.gds", space=0.2)
    command = [program, "-zz", "-r", "currentmode/widespace.py", "-rd", f"gds={clean} {close}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    print(output)
    assert result.returncode == 1, output
    assert "widespace PASS clean" in output
    assert last_line(output).startswith("widespace FAIL close: M1.e"), output
