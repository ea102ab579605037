"""Mirror layout tests"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from currentmode import records  # noqa: E402

CASES = ROOT / "tests" / "cases"
KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
GRID_NM = 5


def run_layout(out, *arguments, environment=None):
    """Run the layout generator under KLayout and return the finished process"""
    command = ["klayout", "-zz", "-r", str(ROOT / "currentmode" / "layout.py"), "-rd", f"out={out}", *arguments]
    if environment is None:
        environment = dict(os.environ, KLAYOUT_PATH=str(KIT_KLAYOUT))
    return subprocess.run(command, capture_output=True, text=True, env=environment, cwd=ROOT, timeout=300)


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    print(f"generating all mirror layouts into {out}")
    result = run_layout(out)
    assert result.returncode == 0, result.stdout + result.stderr
    return out


def device_gates(path):
    """Return each labelled device's gate centres, traced from its Metal2 track"""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(layer, datatype):
        return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()

    metal2, via1, metal1 = region(10, 0), region(19, 0), region(8, 0)
    activ, gatpoly = region(1, 0), region(5, 0)
    activ_pieces = db.Region(top.begin_shapes_rec(layout.layer(1, 0)))

    gates = {}
    texts = top.begin_shapes_rec(layout.layer(10, 25))
    while not texts.at_end():
        shape = texts.shape()
        if shape.is_text():
            label = shape.text.string
            point = texts.trans() * shape.text.trans.disp
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            track = metal2.interacting(probe)
            drains = metal1.interacting(via1 & track)
            units = activ_pieces.interacting(drains)
            gates[label] = [polygon.bbox().center() for polygon in (units & gatpoly).each()]
        texts.next()
    assert activ, f"{path} holds no Activ"
    return gates


def test_every_device_centred(layouts):
    for record in records.mirror_records():
        gates = device_gates(layouts / f"{record.name}.gds")
        print(f"{record.name}: {', '.join(f'{name} {len(points)}' for name, points in gates.items())}")
        assert sorted(gates) == sorted(record.devices)
        every = [point for points in gates.values() for point in points]
        xs = [point.x for point in every]
        ys = [point.y for point in every]
        centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
        for name, points in gates.items():
            assert len(points) == record.units, f"{record.name} {name} has {len(points)} units"
            x = sum(point.x for point in points) / len(points)
            y = sum(point.y for point in points) / len(points)
            assert abs(x - centre[0]) <= GRID_NM and abs(y - centre[1]) <= GRID_NM, \
                f"{record.name} {name} centroid ({x}, {y}) nm is off the centre {centre}"


def test_hand_computed_centroid(layouts):
    # mirror_p1 has two devices of four units in two rows of four columns (0 1 1 0).
    # The column pitch is the 4.68 um unit Activ plus a 1.2 um gap, so the gate
    # centres lie at 2.34 + 5.88 c um and either device's columns 0 and 3 (or 1
    # and 2) average to 11.16 um. The bottom row's gates are centred at 2.0 um.
    # The top row starts above two tracks (4.0 + 0.9 + 0.17 + 0.74 + 0.17 + 0.9
    # = 6.88 um), so its gates are centred at 8.88 um and the mean is 5.44 um.
    gates = device_gates(layouts / "mirror_p1.gds")
    for name in ("IN", "OUT1"):
        points = gates[name]
        x = sum(point.x for point in points) / len(points)
        y = sum(point.y for point in points) / len(points)
        assert (x, y) == (11160, 5440), f"{name} centroid ({x}, {y}) nm"


def test_layout_without_pcell_library(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "KLAYOUT_PATH"}
    result = run_layout(tmp_path, "-rd", "cell=mirror_p1", environment=environment)
    print(result.stdout)
    assert result.returncode != 0
    assert "KLAYOUT_PATH" in result.stdout
    assert not list(tmp_path.glob("*.gds"))


@pytest.mark.parametrize("case", ["bad_copies_zero", "bad_copies_eleven", "bad_width_narrow", "bad_length_long", "bad_kit_nokit"])
def test_bad_record_stops_layout(tmp_path, case):
    path = CASES / f"{case}.json"
    assert path.is_file(), f"missing test case {path}"
    result = run_layout(tmp_path, "-rd", f"records={path}")
    print(result.stdout)
    assert result.returncode != 0
    assert "record " in result.stdout and "ERROR" in result.stdout
    assert not list(tmp_path.glob("*.gds"))
