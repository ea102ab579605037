"""Mirror and pair layout tests"""

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from currentmode import records  # noqa: E402

CASES = ROOT / "tests" / "cases"
GRID_NM = 5
BAD_CASES = sorted(path.stem for path in CASES.glob("bad_*.json"))

# A bank whose reference and feed copy are larger than its copies
VARIANT = {
    "name": "mirror_variant", "polarity": "n", "copies": 3,
    "unit_width_um": 1.2, "unit_length_um": 9.0, "series": 6,
    "reference": {"parallel": 2, "series": 6}, "feed": {"parallel": 2, "series": 3},
}


KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"


def run_layout(out, *arguments, environment=None):
    """Run the layout generator under KLayout and return the finished process"""
    command = ["klayout", "-zz", "-r", str(ROOT / "currentmode" / "layout" / "__main__.py"), "-rd", f"out={out}", *arguments]
    if environment is None:
        environment = dict(os.environ, KLAYOUT_PATH=str(KIT_KLAYOUT))
    return subprocess.run(command, capture_output=True, text=True, env=environment, cwd=ROOT, timeout=300)


def test_missing_pcell_library_stops_layout(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "KLAYOUT_PATH"}
    result = run_layout(tmp_path, "-rd", "cell=mirror_p1", environment=environment)
    print(result.stdout)
    assert result.returncode != 0
    assert "KLAYOUT_PATH" in result.stdout
    assert not list(tmp_path.glob("*.gds"))


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    print(f"generating all mirror layouts into {out}")
    result = run_layout(out)
    assert result.returncode == 0, result.stdout + result.stderr
    return out


def extract(path):
    """Extract the transistors and nets of one layout from its drawn layers

    Returns the top cell's name and a list of (source, gate, drain, W um,
    L um, gate centre in nm) for every transistor, nets named by their labels.
    """
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(spec, name):
        return l2n.make_layer(layout.layer(*spec), name)

    # Layers and devices
    activ, poly, cont = layer((1, 0), "activ"), layer((5, 0), "poly"), layer((6, 0), "cont")
    metal1, via1, metal2 = layer((8, 0), "metal1"), layer((19, 0), "via1"), layer((10, 0), "metal2")
    via2, metal3 = layer((29, 0), "via2"), layer((30, 0), "metal3")
    metal1_text = l2n.make_text_layer(layout.layer(8, 25), "metal1_text")
    metal3_text = l2n.make_text_layer(layout.layer(30, 25), "metal3_text")
    gate, diffusion = activ & poly, activ - poly
    l2n.register(gate, "gate")
    l2n.register(diffusion, "diffusion")
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("MOS"), {"SD": diffusion, "G": gate, "P": poly})

    # Connectivity
    conductors = (diffusion, poly, cont, metal1, via1, metal2, via2, metal3)
    for conductor in conductors:
        l2n.connect(conductor)
    for lower, upper in ((diffusion, cont), (poly, cont), (cont, metal1), (metal1, via1), (via1, metal2),
                         (metal2, via2), (via2, metal3), (metal3, metal3_text), (metal1, metal1_text)):
        l2n.connect(lower, upper)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    devices = []
    for device in circuit.each_device():
        source, gate_net, drain = (device.net_for_terminal(index).expanded_name() for index in range(3))
        centre = device.trans.disp
        devices.append((source, gate_net, drain, device.parameter("W"), device.parameter("L"),
                        (round(centre.x * 1000), round(centre.y * 1000))))
    return top.name, devices


def device_units(record, devices):
    """Trace each device's units from its pin through its chains to the source"""
    supply = record.source
    pins = set(record.ports)
    units = [device for device in devices if device[0] != device[2]]
    traced = {}
    for name in record.devices:
        found, frontier, seen = [], [name], {name}
        while frontier:
            net = frontier.pop()
            for unit in units:
                if net not in (unit[0], unit[2]) or unit in found:
                    continue
                found.append(unit)
                other = unit[2] if unit[0] == net else unit[0]
                if other != supply and other not in seen:
                    assert other not in pins, f"{record.name}: {name} reaches pin {other}"
                    seen.add(other)
                    frontier.append(other)
        traced[name] = (found, seen - {name})
    return traced, units


def check_layout(path, record):
    """Check devices, chains, sizes and centroids of one built layout"""
    top, devices = extract(path)
    assert top == record.name
    traced, units = device_units(record, devices)
    total = sum(record.size(name).units for name in record.devices)
    assert len(units) == total, f"{record.name}: {len(units)} unit transistors, not {total}"

    # Array centre from every unit gate
    xs = [unit[5][0] for unit in units]
    ys = [unit[5][1] for unit in units]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)

    summary = []
    for name, (found, inner) in traced.items():
        size = record.size(name)

        # Units, sizes and gate net
        assert len(found) == size.units, f"{record.name} {name}: {len(found)} units, not {size.units}"
        for source, gate, drain, width, length, _ in found:
            assert gate == record.gates[name], f"{record.name} {name}: a unit's gate is on {gate}"
            assert width == pytest.approx(size.unit_width_um) and length == pytest.approx(size.unit_length_um), \
                f"{record.name} {name}: unit W {width} L {length}"

        # Chains: inner nodes join two units each, and every chain has the series count
        assert len(inner) == size.parallel * (size.series - 1), f"{record.name} {name}: {len(inner)} inner nodes"
        for net in inner:
            touching = sum((unit[0] == net) + (unit[2] == net) for unit in units)
            assert touching == 2, f"{record.name} {name}: inner node {net} touches {touching} diffusions"
        on_drain = sum((unit[0] == name) + (unit[2] == name) for unit in found)
        on_supply = sum((unit[0] == record.source) + (unit[2] == record.source) for unit in found)
        assert on_drain == size.parallel and on_supply == size.parallel, f"{record.name} {name}: chain ends"

        # Centroid of every unit, series units included
        x = sum(unit[5][0] for unit in found) / len(found)
        y = sum(unit[5][1] for unit in found) / len(found)
        assert abs(x - centre[0]) <= GRID_NM and abs(y - centre[1]) <= GRID_NM, \
            f"{record.name} {name} centroid ({x}, {y}) nm is off the centre {centre}"
        summary.append(f"{name} {len(found)}")
    print(f"{record.name}: {', '.join(summary)} units, centre {centre}")


@pytest.mark.parametrize("record", records.mirror_records() + records.pair_records(), ids=lambda record: record.name)
def test_every_device_centred(layouts, record):
    check_layout(layouts / f"{record.name}.gds", record)


@pytest.mark.parametrize("record", records.pair_records(), ids=lambda record: record.name)
def test_pair_rows_are_abba(layouts, record):
    # Sort each row's unit gates by x and name their devices
    _, devices = extract(layouts / f"{record.name}.gds")
    traced, _ = device_units(record, devices)
    owner = {unit[5]: name for name, (found, _) in traced.items() for unit in found}
    rows = {}
    for (x, y), name in owner.items():
        rows.setdefault(y, []).append((x, name))
    for y, line in sorted(rows.items()):
        order = [name for _, name in sorted(line)]
        print(f"{record.name} row at y {y} nm: {' '.join(order)}")

        # Check A in the outer quarters and B in the inner ones
        quarter = len(order) // 4
        assert len(order) == 4 * quarter
        assert order == ["DA"] * quarter + ["DB"] * 2 * quarter + ["DA"] * quarter


def test_variant_sizes(tmp_path):
    # Draw a bank whose reference and feed copy take more units than the copies
    path = tmp_path / "variant.json"
    path.write_text(json.dumps([VARIANT]), encoding="utf-8")
    result = run_layout(tmp_path, "-rd", f"records={path}")
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    check_layout(tmp_path / "mirror_variant.gds", records.load_records(path)[0])


# A one-copy PMOS bank at fixed sizes for the hand calculation
HAND = {"name": "mirror_hand", "polarity": "p", "copies": 1, "unit_width_um": 1.8, "unit_length_um": 9.0, "series": 2}


def test_hand_computed_centroid(tmp_path):
    # The bank is one column of four rows. Each unit gate is 9 um long from
    # x = 0, so every gate centre lies at x = 4.5 um. The rows are 1.8 um wide
    # at a pitch of 2.1 um from y = 0, so the gate centres lie at 0.9, 3.0, 5.1
    # and 7.2 um. The reference fills the two middle rows and OUT1 the two
    # outer rows, and both average to (4.5, 4.05) um.
    path = tmp_path / "hand.json"
    path.write_text(json.dumps([HAND]), encoding="utf-8")
    result = run_layout(tmp_path, "-rd", f"records={path}")
    assert result.returncode == 0, result.stdout + result.stderr
    _, devices = extract(tmp_path / "mirror_hand.gds")
    traced, _ = device_units(records.load_records(path)[0], devices)
    expected = {"IN": [(4500, 3000), (4500, 5100)], "OUT1": [(4500, 900), (4500, 7200)]}
    for name, points in expected.items():
        found = sorted(unit[5] for unit in traced[name][0])
        print(f"{name}: gate centres {found} nm")
        assert found == points, f"{name} gate centres {found}"
        x = sum(point[0] for point in found) / 2
        y = sum(point[1] for point in found) / 2
        assert (x, y) == (4500, 4050)


def test_every_bad_case_is_tested():
    assert BAD_CASES, f"no bad cases in {CASES}"


@pytest.mark.parametrize("case", BAD_CASES)
def test_bad_record_stops_layout(tmp_path, case):
    path = CASES / f"{case}.json"
    result = run_layout(tmp_path, "-rd", f"records={path}")
    print(result.stdout)
    assert result.returncode != 0
    assert f"record {case}: " in result.stdout and "ERROR" in result.stdout
    assert not list(tmp_path.glob("*.gds"))
