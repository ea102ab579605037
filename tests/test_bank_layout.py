"""Buffered bank layout tests"""

import os
import re
import shutil
import sys
from pathlib import Path

import pytest

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from currentmode import kit, records  # noqa: E402
from test_bank_schematic import COUNTS, EXPECTED, compare  # noqa: E402
from test_gates_layout import extract, guard_ring, pins_on_shapes, read_top, run_layout  # noqa: E402

BY_NAME = records.records_by_name()
PARTS = ["gate_buffer_p", "gate_buffer_n", "input_stage", "mirror_p10_array", "mirror_n10_array"]
BANKS = ["mirror_p10_buffered", "mirror_n10_buffered"]
CELLS = PARTS + BANKS

# Labels of the parts that must not reach a bank
PART_LABELS = {"D", "G", "TRICKLE", "VG"}

# Metal layers whose texts name nets, from Metal1 to TopMetal2
METAL_LAYERS = {8, 10, 30, 50, 67, 126, 134}

# Gate counts of the guard ring check, NMOS and PMOS
GATES = {"gate_buffer_p": (19, 23), "gate_buffer_n": (31, 19), "input_stage": (5, 7)}

MIM_SIDE_NM = 16000


def expected_pins(name):
    """Return {port: pin layer}, the rails on Metal1 and every other port on Metal3"""
    return {port: kit.METAL1_PIN if port in ("VDD", "VSS") else kit.METAL3_PIN for port in BY_NAME[name].ports}


def metal_labels(path):
    """Return (cell, layer, text) of every text on a metal layer, in every cell of the file"""
    layout, _ = read_top(path)
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in METAL_LAYERS:
            continue
        for cell in layout.each_cell():
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    found.append((cell.name, (info.layer, info.datatype), shape.text.string))
    return found


def mim_boxes(path):
    """Return the flattened MIM shapes of a file as boxes"""
    layout, top = read_top(path)
    region = db.Region(top.begin_shapes_rec(layout.layer(*kit.MIM)))
    region.merge()
    return [polygon.bbox() for polygon in region.each()]


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    print(f"drawing {', '.join(CELLS)} into {out}")
    result = run_layout(out, CELLS)
    assert result.returncode == 0, result.stdout + result.stderr
    for name in CELLS:
        assert re.search(rf"^layout: wrote .*/{name}\.gds, .*[0-9.]+ x [0-9.]+ um$", result.stdout, re.MULTILINE), name
    return out


# Drawing and labels


def test_layouts_are_written(gds):
    for name in CELLS:
        path = gds / f"{name}.gds"
        print(f"{name}: {path.stat().st_size} bytes")
        assert path.is_file() and path.stat().st_size > 0
        _, top = read_top(path)
        assert top.name == name
    assert not list(gds.glob("*.partial"))


@pytest.mark.parametrize("name", CELLS)
def test_pins_lie_on_their_pin_shapes(gds, name):
    found = pins_on_shapes(gds / f"{name}.gds")
    print(f"{name} pins: {sorted(found)}")
    assert found == expected_pins(name)
    assert set(found) == set(BY_NAME[name].ports)


@pytest.mark.parametrize("name", CELLS)
def test_no_other_label(gds, name):
    # The kit's PCells keep their device names on non-metal layers, which name no net
    found = metal_labels(gds / f"{name}.gds")
    print(f"{name}: {len(found)} labels on metal layers")
    assert all(cell == name for cell, _, _ in found), f"labels below the top cell: {found}"
    texts = sorted(text for _, _, text in found)
    assert texts == sorted(BY_NAME[name].ports), f"labels {texts}"


@pytest.mark.parametrize("name", BANKS)
def test_bank_carries_only_its_ports(gds, name):
    found = metal_labels(gds / f"{name}.gds")
    texts = {text for _, _, text in found}
    print(f"{name}: labels {sorted(texts)}")
    assert not texts & PART_LABELS, f"part labels left in the bank: {sorted(texts & PART_LABELS)}"
    assert texts == set(BY_NAME[name].ports)
    assert len(found) == len(texts)


def test_label_check_finds_a_part_label(gds, tmp_path):
    # Put a D label into the buffer's cell of a copy of the bank
    path = tmp_path / "mirror_n10_buffered.gds"
    shutil.copy(gds / path.name, path)
    layout, _ = read_top(path)
    part = layout.cell("mirror_n10_buffered_buffer")
    assert part is not None, "the bank holds no buffer cell"
    part.shapes(layout.layer(*kit.METAL3_TEXT)).insert(db.Text("D", db.Trans(0, 0)))
    layout.write(str(path))
    found = metal_labels(path)
    print(f"labels with a planted D: {[item for item in found if item[2] == 'D']}")
    assert ("mirror_n10_buffered_buffer", kit.METAL3_TEXT, "D") in found


# Guard rings


@pytest.mark.parametrize("name", PARTS)
def test_guard_ring_check_passes(gds, name):
    result = guard_ring(gds / f"{name}.gds")
    assert result.returncode == 0
    assert f"guardring PASS {name}" in result.stdout
    if name in GATES:
        nmos, pmos = GATES[name]
        assert f"NMOS gates: {nmos}\n" in result.stdout and f"PMOS gates: {pmos}\n" in result.stdout
    else:
        other = "NMOS" if BY_NAME[name].polarity == "p" else "PMOS"
        assert f"{other} gates: 0\n" in result.stdout


# Devices and wiring


@pytest.mark.parametrize("name", list(EXPECTED))
def test_drawn_devices_and_wiring(gds, name):
    found = extract(gds / f"{name}.gds")
    for item in sorted(found, key=str):
        print(f"{name}: {item}")
    assert len(found) == COUNTS[name]
    names = compare(EXPECTED[name], found, set(BY_NAME[name].ports))
    print(f"{name}: inner nets {names}")


@pytest.mark.parametrize("name", ["mirror_p10_array", "mirror_n10_array"])
def test_array_gate_line(gds, name):
    record = BY_NAME[name]
    unit = (record.copy.unit_width_um, record.copy.unit_length_um)
    found = extract(gds / f"{name}.gds")
    units = [item for item in found if item[3:] == unit]
    dummies = [item for item in found if item[3:] != unit]
    on_in = [item for item in units if "IN" in item[2]]
    print(f"{name}: {len(units)} units, {len(dummies)} dummies, {len(on_in)} units on IN")

    # Every unit's gate on G, IN only at the reference's drain, the dummies on the rail
    assert len(units) == sum(record.size(device).units for device in record.devices)
    assert {item[1] for item in units} == {"G"}
    assert len(on_in) == record.reference.parallel
    assert not [item for item in found if "G" in item[2]]
    assert all(item[1] == record.supply and item[2] == {record.supply} for item in dummies)


# The capacitor


def test_pmos_bank_holds_its_mim(gds):
    boxes = mim_boxes(gds / "mirror_p10_buffered.gds")
    print(f"mirror_p10_buffered MIM: {boxes}")
    assert len(boxes) == 1
    assert (boxes[0].width(), boxes[0].height()) == (MIM_SIDE_NM, MIM_SIDE_NM)


def test_nmos_bank_holds_no_mim(gds):
    boxes = mim_boxes(gds / "mirror_n10_buffered.gds")
    print(f"mirror_n10_buffered MIM: {boxes}")
    assert boxes == []


# Failures


def test_layout_without_klayout_path_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "KLAYOUT_PATH"}
    result = run_layout(tmp_path, CELLS, environment)
    print(f"exit code {result.returncode}")
    assert result.returncode != 0
    assert "KLAYOUT_PATH" in result.stdout
    assert not list(tmp_path.glob("*.gds"))
