"""Guard ring check tests"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from checkrun import assert_failed, assert_passed, last_line, run_module

# A missing klayout.db fails every test below
try:
    import klayout.db as db
except ImportError as error:
    db = None
    IMPORT_ERROR = error

ROOT = Path(__file__).resolve().parents[1]
KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

# IHP SG13G2 layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)

# Synthetic array in micrometres
GATE_ORIGINS = [(3, 3), (17, 3), (3, 9), (17, 9)]
RING = {
    "bottom": (0, 0, 32, 1),
    "top": (0, 15, 32, 16),
    "left": (0, 0, 1, 16),
    "right": (31, 0, 32, 16),
}
SHORT_TOP = (0, 15, 30, 16)


@pytest.fixture(autouse=True)
def require_klayout_db():
    if db is None:
        pytest.fail(f"klayout.db cannot be imported: {IMPORT_ERROR}")


def box(coordinates, grow=0.0):
    left, bottom, right, top = coordinates
    return db.DBox(left - grow, bottom - grow, right + grow, top + grow)


def write_layout(path, gate_kind="NMOS", tap_kind="ptap", bars=RING.values(), extra_gates=()):
    """Write a flat synthetic array with a ring of tap bars"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(Path(path).stem)
    layers = {spec: layout.layer(*spec) for spec in (ACTIV, GATPOLY, PSD, NWELL)}

    def draw(spec, shape):
        cell.shapes(layers[spec]).insert(shape)

    # Draw the unit transistors
    for x, y in list(GATE_ORIGINS) + list(extra_gates):
        draw(ACTIV, box((x, y, x + 12, y + 3.2)))
        draw(GATPOLY, box((x + 1, y - 0.2, x + 11, y + 3.4)))
        if gate_kind == "PMOS":
            draw(PSD, box((x, y, x + 12, y + 3.2), grow=0.18))

    # Draw the well over the PMOS array
    if gate_kind == "PMOS" and tap_kind == "ntap":
        draw(NWELL, box((-1, -1, 33, 17)))
    elif gate_kind == "PMOS":
        draw(NWELL, box((1.5, 1.5, 30.5, 14.5)))

    # Draw the tap bars
    for bar in bars:
        draw(ACTIV, box(bar))
        if tap_kind == "ptap":
            draw(PSD, box(bar, grow=0.03))
        elif gate_kind == "NMOS":
            draw(NWELL, box(bar, grow=0.24))

    layout.write(str(path))
    return path


def run_check(*paths):
    """Run the check with Python and return its exit code and output"""
    return run_module("currentmode.guardring", *paths)


def assert_pass(code, output, cell):
    assert_passed(code, output, f"guardring PASS {cell}")


def assert_fail(code, output, cell, reason):
    assert_failed(code, output, f"guardring FAIL {cell}: ", reason)


def klayout_program():
    program = shutil.which("klayout")
    if program is None:
        pytest.fail("klayout is not on PATH")
    return program


# Synthetic layouts

@pytest.mark.parametrize("gate_kind, tap_kind", [("NMOS", "ptap"), ("PMOS", "ntap")])
def test_clean_ring_passes(tmp_path, gate_kind, tap_kind):
    path = write_layout(tmp_path / "clean.gds", gate_kind, tap_kind)
    code, output = run_check(path)
    assert_pass(code, output, "clean")
    assert f"the {tap_kind} ring holds all 4 {gate_kind} gates" in output


def test_clean_ring_passes_under_klayout(tmp_path):
    first = write_layout(tmp_path / "clean_n.gds", "NMOS", "ptap")
    second = write_layout(tmp_path / "clean_p.gds", "PMOS", "ntap")
    command = [klayout_program(), "-zz", "-r", "currentmode/guardring.py", "-rd", f"gds={first} {second}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    print(output)
    assert result.returncode == 0, output
    assert "guardring PASS clean_n" in output
    assert last_line(output) == "guardring PASS clean_p", output


@pytest.mark.parametrize("gate_kind, tap_kind", [("NMOS", "ptap"), ("PMOS", "ntap")])
def test_gap_fails(tmp_path, gate_kind, tap_kind):
    bars = [RING["bottom"], RING["left"], RING["right"], SHORT_TOP]
    path = write_layout(tmp_path / "gap.gds", gate_kind, tap_kind, bars=bars)
    code, output = run_check(path)
    assert_fail(code, output, "gap", "not closed")


@pytest.mark.parametrize("gate_kind, tap_kind", [("NMOS", "ptap"), ("PMOS", "ntap")])
def test_missing_ring_fails(tmp_path, gate_kind, tap_kind):
    path = write_layout(tmp_path / "noring.gds", gate_kind, tap_kind, bars=())
    code, output = run_check(path)
    assert_fail(code, output, "noring", f"no {tap_kind} ring")


def test_two_rings_each_holding_gates_pass(tmp_path):
    # Draw a second ring to the right with one gate inside
    second = [(40, 0, 72, 1), (40, 15, 72, 16), (40, 0, 41, 16), (71, 0, 72, 16)]
    path = write_layout(tmp_path / "tworings.gds", bars=list(RING.values()) + second, extra_gates=[(45, 3)])
    code, output = run_check(path)
    assert_pass(code, output, "tworings")
    assert "the 2 ptap rings hold all 5 NMOS gates" in output


def test_gate_outside_both_rings_fails(tmp_path):
    second = [(40, 0, 72, 1), (40, 15, 72, 16), (40, 0, 41, 16), (71, 0, 72, 16)]
    path = write_layout(tmp_path / "outsideboth.gds", bars=list(RING.values()) + second,
                        extra_gates=[(45, 3), (80, 3)])
    code, output = run_check(path)
    assert_fail(code, output, "outsideboth", "1 of 6 NMOS gates lie outside")


def test_gate_outside_hole_fails(tmp_path):
    path = write_layout(tmp_path / "outside.gds", extra_gates=[(40, 3)])
    code, output = run_check(path)
    assert_fail(code, output, "outside", "1 of 5 NMOS gates lie outside")


@pytest.mark.parametrize("gate_kind, tap_kind, wanted", [("NMOS", "ntap", "ptap"), ("PMOS", "ptap", "ntap")])
def test_wrong_tap_type_fails(tmp_path, gate_kind, tap_kind, wanted):
    path = write_layout(tmp_path / "wrong.gds", gate_kind, tap_kind)
    code, output = run_check(path)
    assert_fail(code, output, "wrong", f"no {wanted} ring")


def test_unreadable_gds_fails(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(bytes(range(256)) * 8)
    code, output = run_check(path)
    assert_fail(code, output, "garbage", "cannot read")


def test_missing_file_fails(tmp_path):
    code, output = run_check(tmp_path / "absent.gds")
    assert_fail(code, output, "absent", "no such file")


def test_no_top_cell_fails(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    code, output = run_check(path)
    assert_fail(code, output, "empty", "no top cell")


def test_no_transistor_fails(tmp_path):
    path = tmp_path / "ringonly.gds"
    write_layout(path)

    # Remove every gate poly
    layout = db.Layout()
    layout.read(str(path))
    layout.clear_layer(layout.find_layer(*GATPOLY))
    layout.write(str(path))

    code, output = run_check(path)
    assert_fail(code, output, "ringonly", "no transistor")


def test_no_file_given_fails():
    code, output = run_check()
    assert code != 0, output
    assert "usage" in output


def test_one_failing_file_fails_the_run(tmp_path):
    clean = write_layout(tmp_path / "clean.gds")
    code, output = run_check(clean, tmp_path / "absent.gds")
    assert code != 0, output
    assert "guardring PASS clean" in output
    assert_fail(code, output, "absent", "no such file")


# Generated mirror layouts

def remove_top_bar(source, target):
    """Write a flat copy of a layout without the ring's top bar Activ"""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cells()[0]
    top.flatten(True)
    activ = layout.find_layer(*ACTIV)
    shapes = top.shapes(activ)

    # Find horizontal Activ shapes on the top edge
    ceiling = top.bbox_per_layer(activ).top
    doomed = [
        shape for shape in shapes.each()
        if shape.bbox().top == ceiling and shape.bbox().width() > shape.bbox().height()
    ]
    for shape in doomed:
        shapes.erase(shape)
    layout.write(str(target))
    return len(doomed)


@pytest.mark.parametrize("cell", ["mirror_p2", "mirror_n2", "pair_p", "pair_n"])
def test_generated_layout(tmp_path, cell):
    # Build the layout with the project's generator
    environment = dict(os.environ, KLAYOUT_PATH=str(KIT_KLAYOUT))
    command = [klayout_program(), "-zz", "-r", "currentmode/layout/__main__.py", "-rd", f"cell={cell}", "-rd", f"out={tmp_path}"]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)
    print(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout + result.stderr
    generated = tmp_path / f"{cell}.gds"
    assert generated.is_file(), f"layout script wrote no {generated.name}: {sorted(p.name for p in tmp_path.iterdir())}"

    # Check the clean cell
    code, output = run_check(generated)
    assert_pass(code, output, cell)

    # Check a copy without the top bar
    broken = tmp_path / "broken" / f"{cell}.gds"
    broken.parent.mkdir()
    assert remove_top_bar(generated, broken) > 0, "no top bar Activ found to remove"
    code, output = run_check(broken)
    assert_fail(code, output, cell, "not closed")
