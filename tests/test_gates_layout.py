"""Logic gate layout tests"""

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
from currentmode.layout.helpers import LayoutError  # noqa: E402
from currentmode.layout.rows import RowPlan, Transistor  # noqa: E402

KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
RECORDS = {record.name: record for record in records.gate_records()}
NMOS, PMOS = records.LOGIC_NMOS, records.LOGIC_PMOS

# Expected devices as (kind, gate, source and drain, size), written from the
# gates' function. Lower-case nets are inner nets, matched to any unlabelled net.
INVERTER = [("NMOS", "A", {"VSS", "Y"}, NMOS), ("PMOS", "A", {"VDD", "Y"}, PMOS)]
NAND2 = [("NMOS", "A", {"Y", "stack"}, NMOS), ("NMOS", "B", {"stack", "VSS"}, NMOS),
         ("PMOS", "A", {"VDD", "Y"}, PMOS), ("PMOS", "B", {"VDD", "Y"}, PMOS)]
AND2 = [("NMOS", "A", {"nand", "stack"}, NMOS), ("NMOS", "B", {"stack", "VSS"}, NMOS),
        ("PMOS", "A", {"VDD", "nand"}, PMOS), ("PMOS", "B", {"VDD", "nand"}, PMOS),
        ("NMOS", "nand", {"VSS", "Y"}, NMOS), ("PMOS", "nand", {"VDD", "Y"}, PMOS)]
EXPECTED = {"inv": INVERTER, "nand2": NAND2, "and2": AND2}
PINS = {"inv": {"A": kit.METAL3_PIN, "Y": kit.METAL3_PIN, "VDD": kit.METAL1_PIN, "VSS": kit.METAL1_PIN}}
PINS["nand2"] = PINS["and2"] = dict(PINS["inv"], B=kit.METAL3_PIN)


# Layout runs

def run_layout(out, cells, environment=None):
    """Run the layout command under KLayout for some cells"""
    command = ["klayout", "-zz", "-r", str(ROOT / "currentmode" / "layout" / "__main__.py"),
               "-rd", f"out={out}", "-rd", f"cell={','.join(cells)}"]
    if environment is None:
        environment = dict(os.environ, KLAYOUT_PATH=str(KIT_KLAYOUT))
    result = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=ROOT, timeout=300)
    print(result.stdout + result.stderr)
    return result


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    print(f"drawing {', '.join(RECORDS)} into {out}")
    result = run_layout(out, list(RECORDS))
    assert result.returncode == 0, result.stdout + result.stderr
    for name in RECORDS:
        assert re.search(rf"wrote .*{name}\.gds, [0-9.]+ x [0-9.]+ um", result.stdout), name
    return out


# Checks shared with the comparator's tests

def read_top(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def pins_on_shapes(path):
    """Return {label: pin layer} of every label, each checked to lie on one shape of its pin layer"""
    layout, top = read_top(path)
    found = {}
    for pin_layer, text_layer in ((kit.METAL1_PIN, kit.METAL1_TEXT), (kit.METAL2_PIN, kit.METAL2_TEXT),
                                  (kit.METAL3_PIN, kit.METAL3_TEXT)):
        shapes = db.Region(top.shapes(layout.layer(*pin_layer)))
        for shape in top.shapes(layout.layer(*text_layer)).each():
            if shape.is_text():
                point = shape.text.trans.disp
                touching = shapes.interacting(db.Region(db.Box(point, point).enlarged(1))).count()
                assert touching == 1, f"{path.name}: label {shape.text.string} lies on {touching} pin shapes"
                assert shape.text.string not in found, f"{path.name}: label {shape.text.string} twice"
                found[shape.text.string] = pin_layer
    return found


def guard_ring(path):
    command = [sys.executable, "-m", "currentmode.guardring", str(path)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    return result


def extract(path):
    """Return (kind, gate net, source and drain nets, W um, L um) of every transistor of the drawn layers

    Nets take the names of their labels, and an unlabelled net a name that
    starts with $.
    """
    layout, top = read_top(path)

    # Flatten the PCells, whose devices would otherwise sit in subcircuits of their own
    top.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(spec, name):
        return l2n.make_layer(layout.layer(*spec), name)

    # Layers and devices
    activ, poly, cont, nwell = (layer(kit.ACTIV, "activ"), layer(kit.GATPOLY, "poly"), layer(kit.CONT, "cont"),
                                layer(kit.NWELL, "nwell"))
    metal1, via1, metal2 = layer(kit.METAL1, "metal1"), layer(kit.VIA1, "via1"), layer(kit.METAL2, "metal2")
    via2, metal3 = layer(kit.VIA2, "via2"), layer(kit.METAL3, "metal3")
    texts = {name: l2n.make_text_layer(layout.layer(*spec), name)
             for name, spec in (("metal1_text", kit.METAL1_TEXT), ("metal2_text", kit.METAL2_TEXT),
                                ("metal3_text", kit.METAL3_TEXT))}
    diffusion = activ - poly
    l2n.register(diffusion, "diffusion")
    for kind, gate in (("NMOS", (activ & poly) - nwell), ("PMOS", activ & poly & nwell)):
        l2n.register(gate, f"gate_{kind}")
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor(kind), {"SD": diffusion, "G": gate, "P": poly})

    # Connectivity through Metal3
    for conductor in (diffusion, poly, cont, metal1, via1, metal2, via2, metal3):
        l2n.connect(conductor)
    for lower, upper in ((diffusion, cont), (poly, cont), (cont, metal1), (metal1, via1), (via1, metal2),
                         (metal2, via2), (via2, metal3), (metal1, texts["metal1_text"]),
                         (metal2, texts["metal2_text"]), (metal3, texts["metal3_text"])):
        l2n.connect(lower, upper)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    devices = []
    for device in circuit.each_device():
        source, gate, drain = (device.net_for_terminal(index).expanded_name() for index in range(3))
        devices.append((device.device_class().name, gate, frozenset((source, drain)),
                        round(device.parameter("W"), 3), round(device.parameter("L"), 3)))
    return devices


def match(expected, found, ports):
    """Pair every expected device with one extracted device and return the inner nets' names

    A port must carry its own label, and each inner net takes one unlabelled
    net of its own. Returns None when no pairing exists.
    """
    def bind(want, got, names):
        if want in ports:
            return names if got == want else None
        if want in names:
            return names if names[want] == got else None
        if got in ports or got in names.values() or not got.startswith("$"):
            return None
        return dict(names, **{want: got})

    def search(index, used, names):
        if index == len(expected):
            return names
        kind, gate, ends, size = expected[index]
        for position, (found_kind, found_gate, found_ends, width, length) in enumerate(found):
            if position in used or found_kind != kind:
                continue
            if (width, length) != (size.unit_width_um, size.unit_length_um) or len(found_ends) != len(ends):
                continue
            bound = bind(gate, found_gate, names)
            if bound is None:
                continue
            want = sorted(ends)
            for order in ([0, 1], [1, 0]) if len(want) == 2 else ([0],):
                got = sorted(found_ends)
                trial = bound
                for want_net, got_index in zip(want, order):
                    trial = bind(want_net, got[got_index], trial) if trial is not None else None
                if trial is not None:
                    result = search(index + 1, used | {position}, trial)
                    if result is not None:
                        return result
        return None

    if len(expected) != len(found):
        return None
    return search(0, frozenset(), {})


# Gates

def test_layouts_are_written(gds):
    for name in RECORDS:
        path = gds / f"{name}.gds"
        print(f"{name}: {path.stat().st_size} bytes")
        assert path.is_file() and path.stat().st_size > 0
        _, top = read_top(path)
        assert top.name == name
    assert not list(gds.glob("*.partial"))


@pytest.mark.parametrize("name", list(RECORDS))
def test_guard_ring_check_passes(gds, name):
    result = guard_ring(gds / f"{name}.gds")
    count = RECORDS[name].device_count // 2
    assert result.returncode == 0
    assert f"NMOS gates: {count}" in result.stdout and f"PMOS gates: {count}" in result.stdout
    assert f"guardring PASS {name}" in result.stdout


@pytest.mark.parametrize("name", list(RECORDS))
def test_pins_lie_on_their_pin_shapes(gds, name):
    found = pins_on_shapes(gds / f"{name}.gds")
    print(f"{name} pins: {sorted(found)}")
    assert found == PINS[name]
    assert sorted(found) == sorted(RECORDS[name].ports)


@pytest.mark.parametrize("name", list(RECORDS))
def test_drawn_devices_and_wiring(gds, name):
    found = extract(gds / f"{name}.gds")
    for device in found:
        print(f"{name}: {device}")
    assert len(found) == RECORDS[name].device_count
    names = match(EXPECTED[name], found, set(RECORDS[name].ports))
    assert names is not None, f"{name}: the drawn devices do not match the expected connections"
    print(f"{name}: inner nets {names}")


def test_match_rejects_a_wrong_connection():
    # Swap the inverter's output onto VDD and find no pairing
    found = [("NMOS", "A", frozenset({"VSS", "Y"}), 0.15, 0.13), ("PMOS", "A", frozenset({"VDD", "$3"}), 0.3, 0.13)]
    assert match(INVERTER, found, {"A", "Y", "VDD", "VSS"}) is None
    found[1] = ("PMOS", "A", frozenset({"VDD", "Y"}), 0.3, 0.13)
    assert match(INVERTER, found, {"A", "Y", "VDD", "VSS"}) == {}


def test_layout_without_klayout_path_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "KLAYOUT_PATH"}
    result = run_layout(tmp_path, ["inv"], environment)
    assert result.returncode != 0
    assert "KLAYOUT_PATH" in result.stdout
    assert not list(tmp_path.glob("*.gds"))


# Row planner limits

def inverter_devices(**changes):
    nmos = dict(name="nmos", polarity="n", size=NMOS, source="VSS", gate="A", drain="Y")
    pmos = dict(name="pmos", polarity="p", size=PMOS, source="VDD", gate="A", drain="Y")
    nmos.update(changes)
    return [Transistor(**nmos), Transistor(**pmos)]


def test_planner_takes_an_inverter():
    plan = RowPlan("inv", inverter_devices(), [("nmos", "pmos")], ["A", "Y", "VDD", "VSS"])
    print(f"inverter plan: {plan.size_um} um, tracks {plan.track_line}")
    assert set(plan.track_line) == {"A", "Y"}


@pytest.mark.parametrize("devices, slots, pins, says", [
    (inverter_devices(), [("nmos", None)], ["A", "Y"], "pmos sits in no slot"),
    (inverter_devices(), [("pmos", "nmos")], ["A", "Y"], "puts the PMOS device pmos in the NMOS place"),
    (inverter_devices(), [("nmos", "pmos"), ("nmos", None)], ["A", "Y"], "nmos sits in two slots"),
    (inverter_devices(gate="VSS"), [("nmos", "pmos")], ["Y"], "a gate on the rail VSS"),
    (inverter_devices(size=records.Device(0.15, 0.13, parallel=2)), [("nmos", "pmos")], ["A", "Y"], "one unit"),
    (inverter_devices(spread=3), [("nmos", "pmos")], ["A", "Y"], "spread must be 1 or 2"),
    (inverter_devices(), [("nmos", "pmos")], ["A", "Y", "Z"], "pin Z is on no terminal"),
    (inverter_devices(drain="W"), [("nmos", "pmos")], ["A", "Y"], "net W reaches a single terminal"),
], ids=["no_slot", "wrong_row", "two_slots", "gate_on_rail", "two_units", "spread", "lost_pin", "lone_net"])
def test_planner_refuses(devices, slots, pins, says):
    with pytest.raises(LayoutError) as error:
        RowPlan("bad", devices, slots, pins)
    print(f"refused: {error.value}")
    assert says in str(error.value)


def test_planner_refuses_tracks_that_must_lie_below_each_other():
    # Two slots whose NMOS and PMOS gates swap nets ask P over Q and Q over P
    devices = [Transistor("n1", "n", NMOS, "VSS", "P", "Y"), Transistor("p1", "p", PMOS, "VDD", "Q", "Y"),
               Transistor("n2", "n", NMOS, "VSS", "Q", "Z"), Transistor("p2", "p", PMOS, "VDD", "P", "Z")]
    with pytest.raises(LayoutError) as error:
        RowPlan("cycle", devices, [("n1", "p1"), ("n2", "p2")], ["P", "Q", "Y", "Z"])
    print(f"refused: {error.value}")
    assert "must each lie below another" in str(error.value)


def test_planner_keeps_crossing_stubs_alone():
    # Followers whose drains cross to the other ring, then an NMOS whose drain column would fall on the PMOS one's
    devices = [Transistor("n1", "n", NMOS, "X", "F", "VDD"), Transistor("p1", "p", PMOS, "X", "F", "VSS"),
               Transistor("n2", "n", NMOS, "VSS", "X", "F", flip=True)]
    plan = RowPlan("followers", devices, [("n1", "p1"), ("n2", None)], ["X", "F"])
    crossing = [(polarity, terminal.x) for polarity in ("n", "p") for terminal in plan.columns[polarity].values()
                if terminal.role == "cross"]
    print(f"crossing stubs: {crossing}, NMOS columns {sorted(plan.columns['n'])}")
    assert len(crossing) == 2
    for polarity, x in crossing:
        other = "p" if polarity == "n" else "n"
        assert x not in plan.columns[other], f"column {x} holds a crossing stub and another"
