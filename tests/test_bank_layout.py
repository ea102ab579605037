"""Gate line bank layout tests"""

import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from currentmode import kit, records  # noqa: E402
from currentmode.layout.helpers import LayoutError, pcell_library_loaded  # noqa: E402
from currentmode.layout.mirror import generate  # noqa: E402

KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit.KIT / "libs.tech" / "klayout"
BY_NAME = records.records_by_name()

# Gate line banks of 10 copies of each polarity and a short one
BANKS = [replace(BY_NAME[name], name=f"{name}_gate_line", gate_line=True)
         for name in ("mirror_p10", "mirror_n10", "mirror_n3")]
NAMES = [bank.name for bank in BANKS]

try:
    import pytest
    from test_gates_layout import extract, guard_ring, pins_on_shapes, read_top
    module_fixture = pytest.fixture(scope="module")
    each_bank = pytest.mark.parametrize("name", NAMES)
except ModuleNotFoundError:
    # KLayout's own Python runs this file only to draw the test cells, and has no pytest
    pytest = None

    def module_fixture(function):
        return function

    def each_bank(function):
        return function


# Test cells, drawn under KLayout with the kit's PCells loaded

def main():
    """Draw every gate line bank into the folder given as -rd out=FOLDER, or write none"""
    out = Path(globals().get("out", "."))
    if not pcell_library_loaded():
        print(f"bank: ERROR the kit's PCell library {kit.PCELL_LIBRARY} is not loaded; set KLAYOUT_PATH to "
              f"$PDK_ROOT/{kit.KIT}/libs.tech/klayout", flush=True)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    for bank in BANKS:
        try:
            path = generate(bank, out)
        except (records.RecordError, LayoutError) as error:
            print(f"bank: ERROR {error}", flush=True)
            return 1
        print(f"bank: wrote {path}", flush=True)
    return 0


def draw_cells(out, environment=None):
    """Draw the gate line banks under KLayout and return the finished process"""
    if environment is None:
        environment = dict(os.environ, KLAYOUT_PATH=str(KIT_KLAYOUT))
    command = ["klayout", "-zz", "-r", str(Path(__file__).resolve()), "-rd", f"out={out}"]
    result = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=ROOT, timeout=300)
    print(result.stdout + result.stderr)
    return result


@module_fixture
def gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    print(f"drawing {', '.join(NAMES)} into {out}", flush=True)
    result = draw_cells(out)
    assert result.returncode == 0, result.stdout + result.stderr
    return out


def by_name(name):
    return next(bank for bank in BANKS if bank.name == name)


# Drawing and pins


def test_layouts_are_written(gds):
    for name in NAMES:
        path = gds / f"{name}.gds"
        print(f"{name}: {path.stat().st_size} bytes")
        _, top = read_top(path)
        assert top.name == name
    assert not list(gds.glob("*.partial"))


@each_bank
def test_pins_lie_on_their_pin_shapes(gds, name):
    bank = by_name(name)
    found = pins_on_shapes(gds / f"{name}.gds")
    print(f"{name} pins: {sorted(found)}")
    assert found == {port: kit.METAL1_PIN if port == bank.supply else kit.METAL3_PIN for port in bank.ports}


@each_bank
def test_gate_pin_on_the_top_edge(gds, name):
    # G leaves at the top edge of the ring, as IN and the copies do
    layout, top = read_top(gds / f"{name}.gds")
    boxes = [pin.bbox() for pin in top.shapes(layout.layer(*kit.METAL3_PIN)).each()]
    pins = {}
    for shape in top.shapes(layout.layer(*kit.METAL3_TEXT)).each():
        point = shape.text.trans.disp
        pins[shape.text.string] = next(pin for pin in boxes if pin.contains(point))
    print(f"{name}: G pin {pins['G']}, IN pin {pins['IN']}")
    assert pins["G"].top == pins["IN"].top == top.bbox_per_layer(layout.layer(*kit.ACTIV)).top
    assert pins["G"].height() == pins["IN"].height()


# Devices and the gate line


@each_bank
def test_gate_line_joins_every_unit(gds, name):
    bank = by_name(name)
    unit = (bank.copy.unit_width_um, bank.copy.unit_length_um)
    found = extract(gds / f"{name}.gds")
    units = [item for item in found if item[3:] == unit]
    dummies = [item for item in found if item[3:] != unit]
    on_in = [item for item in units if "IN" in item[2]]
    print(f"{name}: {len(units)} units, {len(dummies)} dummies, {len(on_in)} units on IN")

    # Every unit's gate on G, IN only at the reference's drain, the dummies on the rail
    assert len(units) == sum(bank.size(device).units for device in bank.devices)
    assert {item[1] for item in units} == {"G"}
    assert len(on_in) == bank.reference.parallel
    assert not [item for item in found if "G" in item[2]]
    assert all(item[1] == bank.supply and item[2] == {bank.supply} for item in dummies)


@each_bank
def test_guard_ring_check_passes(gds, name):
    bank = by_name(name)
    result = guard_ring(gds / f"{name}.gds")
    assert result.returncode == 0
    assert f"guardring PASS {name}" in result.stdout
    other = "NMOS" if bank.polarity == "p" else "PMOS"
    assert f"{other} gates: 0\n" in result.stdout


# Failures


def test_drawing_without_klayout_path_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "KLAYOUT_PATH"}
    result = draw_cells(tmp_path, environment)
    assert result.returncode != 0
    assert "KLAYOUT_PATH" in result.stdout
    assert not list(tmp_path.glob("*.gds"))


if __name__ == "__main__":
    sys.exit(main())
