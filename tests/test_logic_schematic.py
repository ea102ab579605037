"""Gate and comparator schematic tests"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from currentmode import records  # noqa: E402
from test_schematic import microns, read_netlist  # noqa: E402

# Expected devices as (model, drain, gate, source, body, W, L), written from the cells' descriptions
N, P = "sg13_lv_nmos", "sg13_lv_pmos"
INVERTER = [(P, "Y", "A", "VDD", "VDD", 0.3, 0.13), (N, "Y", "A", "VSS", "VSS", 0.15, 0.13)]
NAND2 = [(P, "Y", "A", "VDD", "VDD", 0.3, 0.13), (P, "Y", "B", "VDD", "VDD", 0.3, 0.13),
         (N, "Y", "A", "nand_stack", "VSS", 0.15, 0.13), (N, "nand_stack", "B", "VSS", "VSS", 0.15, 0.13)]
AND2 = [(P, "YB", "A", "VDD", "VDD", 0.3, 0.13), (P, "YB", "B", "VDD", "VDD", 0.3, 0.13),
        (N, "YB", "A", "nand_stack", "VSS", 0.15, 0.13), (N, "nand_stack", "B", "VSS", "VSS", 0.15, 0.13),
        (P, "Y", "YB", "VDD", "VDD", 0.3, 0.13), (N, "Y", "YB", "VSS", "VSS", 0.15, 0.13)]
COMPARATOR = [
    (N, "BIAS", "BIAS", "VSS", "VSS", 0.3, 6.0),
    (P, "FIRST", "NODE", "VDDA", "VDD", 0.3, 1.0),
    (N, "FIRST", "NODE", "FIRST_TAIL", "VSS", 0.3, 0.5),
    (N, "FIRST_TAIL", "BIAS", "VSS", "VSS", 0.3, 6.0),
    (N, "VDD", "FIRST", "NODE", "VSS", 0.5, 0.13),
    (P, "VSS", "FIRST", "NODE", "VDD", 0.5, 1.0),
    (P, "SECOND", "FIRST", "VDD", "VDD", 0.3, 1.0),
    (N, "SECOND", "FIRST", "SECOND_TAIL", "VSS", 0.3, 0.5),
    (N, "SECOND_TAIL", "BIAS", "VSS", "VSS", 0.3, 6.0),
    (P, "MAXB", "MAX", "VDD", "VDD", 0.15, 0.5),
    (N, "MAXB", "MAX", "VSS", "VSS", 0.15, 0.13),
    (P, "THIRD", "SECOND", "VDD", "VDD", 0.15, 0.5),
    (N, "THIRD", "SECOND", "VSS", "VSS", 0.15, 0.13),
    (P, "MIN_PSTACK", "SECOND", "VDD", "VDD", 0.15, 0.5),
    (P, "OUT", "MAX", "MIN_PSTACK", "VDD", 0.15, 0.5),
    (N, "OUT", "MAXB", "MIN_NSTACK", "VSS", 0.15, 0.13),
    (N, "MIN_NSTACK", "SECOND", "VSS", "VSS", 0.15, 0.13),
    (P, "MAX_PSTACK", "THIRD", "VDD", "VDD", 0.15, 0.5),
    (P, "OUT", "MAXB", "MAX_PSTACK", "VDD", 0.15, 0.5),
    (N, "OUT", "MAX", "MAX_NSTACK", "VSS", 0.15, 0.13),
    (N, "MAX_NSTACK", "THIRD", "VSS", "VSS", 0.15, 0.13),
]
REPLICA = [
    (N, "BIAS", "BIAS", "VSS", "VSS", 0.3, 6.0),
    (N, "TAIL", "BIAS", "VSS", "VSS", 0.3, 6.0),
    (N, "SW", "SW", "TAIL", "VSS", 0.3, 0.5),
    (P, "SW", "SW", "VDD", "VDD", 0.3, 1.0),
]
EXPECTED = {"inv": INVERTER, "nand2": NAND2, "and2": AND2, "comparator": COMPARATOR, "replica": REPLICA}


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    out = tmp_path_factory.mktemp("spice")
    command = [sys.executable, "-m", "currentmode.schematic", "--out", str(out), "--cell", *EXPECTED]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    assert result.returncode == 0, result.stderr
    return out


@pytest.mark.parametrize("cell", sorted(EXPECTED))
def test_netlist(netlists, cell):
    record = records.records_by_name()[cell]
    path = netlists / f"{cell}.spice"
    head, instances = read_netlist(path)
    assert head[1] == cell and head[2:] == record.ports
    assert not re.search(r"\b(m|mult)\s*=", path.read_text(), re.IGNORECASE)

    # Compare every device with the expected table, in any order
    found = sorted((model, *nodes, microns(values["w"]), microns(values["l"])) for nodes, model, values in instances.values())
    expected = sorted(EXPECTED[cell])
    print(f"{cell}: {len(found)} devices")
    assert found == expected


def test_comparator_gate_area_by_hand():
    # Three 0.3 x 6 starving devices, two first-stage pairs, the followers and twelve logic devices
    record = records.comparator_records()[0]
    hand = 3 * 1.8 + 2 * (0.3 + 0.15) + (0.065 + 0.5) + 6 * (0.0195 + 0.075)
    assert record.gate_area_um2 == pytest.approx(hand)


def test_unknown_function_fails():
    record = records.Gate(name="nor2", function="nor2", nmos=records.LOGIC_NMOS, pmos=records.LOGIC_PMOS)
    with pytest.raises(records.RecordError, match="function must be inv, nand2 or and2"):
        records.validate(record)
