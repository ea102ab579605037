"""Comparator layout tests"""

import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from currentmode import kit, records  # noqa: E402
from currentmode.layout.comparator import ComparatorLayout  # noqa: E402
from test_gates_layout import extract, guard_ring, match, pins_on_shapes, read_top, run_layout  # noqa: E402

RECORD = records.comparator_records()[0]
SIZE = dict(RECORD.kinds())
PORTS = set(RECORD.ports)

# Expected devices as (kind, gate, source and drain, size), written from the
# comparator's description. Lower-case nets are inner nets.
EXPECTED = [
    # Bias diode and the starved first inverter on VDDA
    ("NMOS", "BIAS", {"BIAS", "VSS"}, SIZE["starve"]),
    ("NMOS", "BIAS", {"first_tail", "VSS"}, SIZE["starve"]),
    ("NMOS", "NODE", {"first", "first_tail"}, SIZE["first nmos"]),
    ("PMOS", "NODE", {"first", "VDDA"}, SIZE["first pmos"]),

    # Followers from the first output back onto NODE
    ("NMOS", "first", {"VDD", "NODE"}, SIZE["follower nmos"]),
    ("PMOS", "first", {"VSS", "NODE"}, SIZE["follower pmos"]),

    # Second starved inverter
    ("NMOS", "first", {"second", "second_tail"}, SIZE["first nmos"]),
    ("NMOS", "BIAS", {"second_tail", "VSS"}, SIZE["starve"]),
    ("PMOS", "first", {"second", "VDD"}, SIZE["first pmos"]),

    # Select complement and third inverter
    ("NMOS", "MAX", {"maxb", "VSS"}, SIZE["logic nmos"]),
    ("PMOS", "MAX", {"maxb", "VDD"}, SIZE["logic pmos"]),
    ("NMOS", "second", {"third", "VSS"}, SIZE["logic nmos"]),
    ("PMOS", "second", {"third", "VDD"}, SIZE["logic pmos"]),

    # MIN path from the second output, on while MAX is low
    ("PMOS", "second", {"VDD", "min_p"}, SIZE["logic pmos"]),
    ("PMOS", "MAX", {"min_p", "OUT"}, SIZE["logic pmos"]),
    ("NMOS", "maxb", {"OUT", "min_n"}, SIZE["logic nmos"]),
    ("NMOS", "second", {"min_n", "VSS"}, SIZE["logic nmos"]),

    # MAX path from the third output, on while MAX is high
    ("PMOS", "third", {"VDD", "max_p"}, SIZE["logic pmos"]),
    ("PMOS", "maxb", {"max_p", "OUT"}, SIZE["logic pmos"]),
    ("NMOS", "MAX", {"OUT", "max_n"}, SIZE["logic nmos"]),
    ("NMOS", "third", {"max_n", "VSS"}, SIZE["logic nmos"]),
]
PINS = {"NODE": kit.METAL3_PIN, "OUT": kit.METAL3_PIN, "MAX": kit.METAL3_PIN, "BIAS": kit.METAL3_PIN,
        "VDDA": kit.METAL3_PIN, "VDD": kit.METAL1_PIN, "VSS": kit.METAL1_PIN}

# NODE joins the first inverter's gate and the followers' sources, two columns a few pitches apart
NODE_TRACK_MAX_UM = 3.0


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    print(f"drawing {RECORD.name} into {out}")
    result = run_layout(out, [RECORD.name])
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(rf"wrote .*{RECORD.name}\.gds, [0-9.]+ x [0-9.]+ um", result.stdout)
    return out / f"{RECORD.name}.gds"


def test_layout_is_written(gds):
    print(f"{gds}: {gds.stat().st_size} bytes")
    assert gds.is_file() and gds.stat().st_size > 0
    _, top = read_top(gds)
    assert top.name == RECORD.name


def test_guard_ring_check_passes(gds):
    result = guard_ring(gds)
    assert result.returncode == 0
    assert "NMOS gates: 12" in result.stdout and "PMOS gates: 9" in result.stdout
    assert f"guardring PASS {RECORD.name}" in result.stdout


def test_pins_lie_on_their_pin_shapes(gds):
    found = pins_on_shapes(gds)
    print(f"pins: {sorted(found)}")
    assert found == PINS
    assert set(found) == PORTS


def test_drawn_devices_and_wiring(gds):
    found = extract(gds)
    for device in found:
        print(device)
    assert len(found) == 21
    names = match(EXPECTED, found, PORTS)
    assert names is not None, "the drawn devices do not match the expected connections"
    print(f"inner nets: {names}")


def test_vdda_is_its_own_net(gds):
    # The first PMOS's source carries VDDA alone, while its body is the VDD ring
    found = extract(gds)
    first_pmos = [ends for kind, gate, ends, *_ in found if kind == "PMOS" and gate == "NODE"]
    print(f"first PMOS ends: {first_pmos}")
    assert len(first_pmos) == 1 and "VDDA" in first_pmos[0] and "VDD" not in first_pmos[0]


def test_node_track_is_short():
    plan = ComparatorLayout(RECORD).plan
    low, high = plan.track_span["NODE"]
    print(f"NODE track {(high - low) / 1000:.2f} um over {len(plan.net_columns['NODE'])} columns")
    assert (high - low) / 1000 <= NODE_TRACK_MAX_UM


def test_layout_without_klayout_path_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "KLAYOUT_PATH"}
    result = run_layout(tmp_path, [RECORD.name], environment)
    assert result.returncode != 0
    assert "KLAYOUT_PATH" in result.stdout
    assert not list(tmp_path.glob("*.gds"))


# Replica of the first inverter

REPLICA = records.comparator_records()[1]
REPLICA_EXPECTED = [
    ("NMOS", "BIAS", {"BIAS", "VSS"}, SIZE["starve"]),
    ("NMOS", "BIAS", {"tail", "VSS"}, SIZE["starve"]),
    ("NMOS", "SW", {"SW", "tail"}, SIZE["first nmos"]),
    ("PMOS", "SW", {"SW", "VDD"}, SIZE["first pmos"]),
]


def test_replica_layout(tmp_path):
    # Draw the replica and check its ring, pins and devices
    result = run_layout(tmp_path, [REPLICA.name])
    assert result.returncode == 0, result.stdout + result.stderr
    path = tmp_path / f"{REPLICA.name}.gds"
    assert guard_ring(path).returncode == 0
    found_pins = pins_on_shapes(path)
    print(f"replica pins: {sorted(found_pins)}")
    assert set(found_pins) == set(REPLICA.ports)
    found = extract(path)
    for device in found:
        print(device)
    assert match(REPLICA_EXPECTED, found, set(REPLICA.ports)) is not None
