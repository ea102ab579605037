"""Transmission gate generator tests"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from currentmode import kit, records  # noqa: E402

sys.path.insert(0, str(ROOT / "tests"))
from test_gates_layout import run_layout as run_cells  # noqa: E402
from test_schematic import read_netlist as read_cards  # noqa: E402

RECORD = records.switch_records()[0]
KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
PORTS = ["A", "B", "EN", "VDD", "VSS"]


# Netlist

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("spice")
    command = [sys.executable, "-m", "currentmode.schematic", "--out", str(out), "--cell", RECORD.name]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    assert result.returncode == 0, result.stderr
    assert f"{RECORD.name}: 4 unit devices" in result.stdout
    return out / f"{RECORD.name}.spice"


def test_ports_and_no_multiplier(netlist):
    head, instances = read_cards(netlist)
    assert head[1] == RECORD.name
    assert head[2:] == PORTS
    assert not re.search(r"\b(m|mult)\s*=", netlist.read_text(), re.IGNORECASE)
    assert not list(netlist.parent.glob("*.partial"))


def test_four_devices_at_the_record_sizes(netlist):
    _, instances = read_cards(netlist)
    assert len(instances) == 4
    sizes = {"xswitch_nmos": (kit.NMOS_MODEL, RECORD.nmos), "xswitch_pmos": (kit.PMOS_MODEL, RECORD.pmos),
             "xinverter_nmos": (kit.NMOS_MODEL, RECORD.inverter_nmos),
             "xinverter_pmos": (kit.PMOS_MODEL, RECORD.inverter_pmos)}
    assert sorted(instances) == sorted(sizes)
    for name, (model, device) in sizes.items():
        nodes, found, values = instances[name]
        print(f"{name}: {found} {values}")
        assert found == model
        assert sorted(values) == ["l", "ng", "w"]
        assert values["w"] == f"{device.unit_width_um:g}u" and values["l"] == f"{device.unit_length_um:g}u"


def test_connections(netlist):
    _, instances = read_cards(netlist)
    drain, gate, source, body = range(4)
    nmos, pmos = instances["xswitch_nmos"][0], instances["xswitch_pmos"][0]
    inverter_n, inverter_p = instances["xinverter_nmos"][0], instances["xinverter_pmos"][0]

    # Pass devices between A and B with bodies on the rails
    for nodes in (nmos, pmos):
        assert {nodes[drain], nodes[source]} == {"A", "B"}
    assert nmos[gate] == "EN" and nmos[body] == "VSS" and pmos[body] == "VDD"

    # The inverter takes EN and drives the PMOS gate on an inner net
    assert inverter_n[gate] == inverter_p[gate] == "EN"
    assert inverter_n[drain] == inverter_p[drain] == pmos[gate]
    assert pmos[gate] not in PORTS
    assert (inverter_n[source], inverter_n[body]) == ("VSS", "VSS")
    assert (inverter_p[source], inverter_p[body]) == ("VDD", "VDD")


# Layout

def run_layout(out, environment=None):
    return run_cells(out, [RECORD.name], environment)


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    result = run_layout(out)
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(rf"wrote .*{RECORD.name}\.gds, [0-9.]+ x [0-9.]+ um", result.stdout)
    return out / f"{RECORD.name}.gds"


def test_layout_is_written(gds):
    assert gds.is_file() and gds.stat().st_size > 0
    layout = db.Layout()
    layout.read(str(gds))
    assert layout.top_cell().name == RECORD.name


def test_guard_ring_check_passes(gds):
    command = [sys.executable, "-m", "currentmode.guardring", str(gds)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stdout)
    assert result.returncode == 0
    assert "NMOS gates: 2" in result.stdout and "PMOS gates: 2" in result.stdout
    assert f"guardring PASS {RECORD.name}" in result.stdout


def test_pins_lie_on_their_pin_shapes(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    found = {}
    for pin_layer, text_layer in ((kit.METAL1_PIN, kit.METAL1_TEXT), (kit.METAL2_PIN, kit.METAL2_TEXT)):
        shapes = db.Region(top.shapes(layout.layer(*pin_layer)))
        for shape in top.shapes(layout.layer(*text_layer)).each():
            if shape.is_text():
                point = shape.text.trans.disp
                assert shapes.interacting(db.Region(db.Box(point, point).enlarged(1))).count() == 1, shape.text.string
                found[shape.text.string] = pin_layer
    print(f"pins: {found}")
    assert found == {"A": kit.METAL2_PIN, "B": kit.METAL2_PIN, "EN": kit.METAL2_PIN,
                     "VDD": kit.METAL1_PIN, "VSS": kit.METAL1_PIN}


def extract(path):
    """Return (kind, nets of source and drain, gate net, W um, L um) of every drawn transistor"""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    # Flatten the PCells, whose devices would otherwise sit in subcircuits of their own
    top.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(spec, name):
        return l2n.make_layer(layout.layer(*spec), name)

    activ, poly, cont, nwell = layer(kit.ACTIV, "activ"), layer(kit.GATPOLY, "poly"), layer(kit.CONT, "cont"), layer(kit.NWELL, "nwell")
    metal1, via1, metal2 = layer(kit.METAL1, "metal1"), layer(kit.VIA1, "via1"), layer(kit.METAL2, "metal2")
    metal1_text = l2n.make_text_layer(layout.layer(*kit.METAL1_TEXT), "metal1_text")
    metal2_text = l2n.make_text_layer(layout.layer(*kit.METAL2_TEXT), "metal2_text")
    diffusion = activ - poly
    l2n.register(diffusion, "diffusion")
    for kind, gate in (("NMOS", (activ & poly) - nwell), ("PMOS", activ & poly & nwell)):
        l2n.register(gate, f"gate_{kind}")
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor(kind), {"SD": diffusion, "G": gate, "P": poly})
    for conductor in (diffusion, poly, cont, metal1, via1, metal2):
        l2n.connect(conductor)
    for lower, upper in ((diffusion, cont), (poly, cont), (cont, metal1), (metal1, via1), (via1, metal2),
                         (metal1, metal1_text), (metal2, metal2_text)):
        l2n.connect(lower, upper)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    devices = []
    for device in circuit.each_device():
        source, gate, drain = (device.net_for_terminal(index).expanded_name() for index in range(3))
        devices.append((device.device_class().name, frozenset((source, drain)), gate,
                        round(device.parameter("W"), 3), round(device.parameter("L"), 3)))
    return devices


def test_drawn_devices_and_wiring(gds):
    devices = extract(gds)
    for device in devices:
        print(device)
    assert len(devices) == 4
    by_gate = {}
    for kind, ends, gate, width, length in devices:
        by_gate.setdefault((kind, gate in PORTS), []).append((ends, gate, width, length))

    # Pass devices between A and B, the NMOS on EN and the PMOS on the inverter's output
    (nmos_ends, nmos_gate, *nmos_size), = [entry for entry in by_gate[("NMOS", True)] if entry[0] == {"A", "B"}]
    (pmos_ends, enable_bar, *pmos_size), = by_gate[("PMOS", False)]
    assert nmos_gate == "EN" and pmos_ends == {"A", "B"}
    assert nmos_size == [RECORD.nmos.unit_width_um, RECORD.nmos.unit_length_um]
    assert pmos_size == [RECORD.pmos.unit_width_um, RECORD.pmos.unit_length_um]

    # The inverter on EN, between its rails and the PMOS gate
    (inverter_n_ends, _, *inverter_n_size), = [entry for entry in by_gate[("NMOS", True)] if entry[0] != {"A", "B"}]
    (inverter_p_ends, inverter_p_gate, *inverter_p_size), = by_gate[("PMOS", True)]
    assert inverter_n_ends == {"VSS", enable_bar} and inverter_p_ends == {"VDD", enable_bar}
    assert inverter_p_gate == "EN"
    assert inverter_n_size == [RECORD.inverter_nmos.unit_width_um, RECORD.inverter_nmos.unit_length_um]
    assert inverter_p_size == [RECORD.inverter_pmos.unit_width_um, RECORD.inverter_pmos.unit_length_um]


def test_layout_without_klayout_path_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "KLAYOUT_PATH"}
    result = run_layout(tmp_path, environment)
    assert result.returncode != 0
    assert "KLAYOUT_PATH" in result.stdout
    assert not list(tmp_path.glob("*.gds"))
