"""Gate line bank record tests"""

import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from currentmode import records  # noqa: E402

BY_NAME = records.records_by_name()
PLAIN_P, PLAIN_N = BY_NAME["mirror_p10"], BY_NAME["mirror_n10"]
OUTPUTS = [f"OUT{index}" for index in range(1, 11)]

# The library's cells in build order
LIBRARY = ([f"mirror_p{copies}" for copies in range(1, 11)] + [f"mirror_n{copies}" for copies in range(1, 11)]
           + ["pair_p", "pair_n", "switch_tg", "inv", "nand2", "and2", "comparator", "replica"])


def gate_line(record, **changes):
    """Return the record with its common gate on the pin G"""
    return replace(record, name=f"{record.name}_gate_line", gate_line=True, **changes)


def refused(record, rule):
    """Check that validate refuses the record with the rule in its message"""
    with pytest.raises(records.RecordError) as error:
        records.validate(record)
    print(f"refused: {error.value}")
    assert str(error.value) == f"record {record.name}: {rule}"


# The library


def test_library_names():
    names = [record.name for record in records.library_records()]
    print(f"{len(names)} cells: {', '.join(names)}")
    assert names == LIBRARY


def test_plain_bank_keeps_its_diode():
    print(f"{PLAIN_P.name} ports: {PLAIN_P.ports}")
    assert not PLAIN_P.gate_line and PLAIN_P.gate == "IN"
    assert PLAIN_P.ports == ["IN"] + OUTPUTS + ["VDD"]
    assert set(PLAIN_P.gates.values()) == {"IN"}


# Legal gate line banks


@pytest.mark.parametrize("plain, supply", [(PLAIN_P, "VDD"), (PLAIN_N, "VSS")], ids=["p", "n"])
def test_gate_line_ports(plain, supply):
    bank = gate_line(plain)
    print(f"{bank.name} ports: {bank.ports}")
    assert records.validate(bank) is bank
    assert bank.ports == ["IN", "G"] + OUTPUTS + [supply]
    assert bank.gate == "G"
    assert set(bank.gates.values()) == {"G"}
    assert bank.devices == plain.devices


def test_short_gate_line_ports():
    bank = gate_line(BY_NAME["mirror_n3"])
    print(f"{bank.name} ports: {bank.ports}")
    records.validate(bank)
    assert bank.ports == ["IN", "G", "OUT1", "OUT2", "OUT3", "VSS"]


@pytest.mark.parametrize("plain", [PLAIN_P, PLAIN_N], ids=["p", "n"])
def test_gate_line_keeps_the_gate_area(plain):
    bank = gate_line(plain)
    print(f"{bank.name}: {bank.gate_area_um2:.1f} um2, {plain.name}: {plain.gate_area_um2:.1f} um2")
    assert bank.gate_area_um2 == plain.gate_area_um2


# Gate line banks that break a rule


@pytest.mark.parametrize("copies", [0, 11])
def test_gate_line_copies_just_past_the_limits(copies):
    print(f"checking a gate line bank of {copies} copies")
    refused(gate_line(PLAIN_N, copies=copies), f"copies must be 1 to 10, not {copies}")


def test_gate_line_copies_on_the_limits():
    for copies in (1, 10):
        print(f"checking a gate line bank of {copies} copies")
        records.validate(gate_line(PLAIN_N, copies=copies))


def test_gate_line_odd_units_fail():
    odd = replace(PLAIN_N.copy, series=3)
    print("checking a gate line bank with 3 units in series")
    refused(gate_line(PLAIN_N, copy=odd, reference=odd),
            "reference device: 1 in parallel and 3 in series give an odd unit count, "
            "which has no common centroid (use an even count in series)")


def test_gate_line_on_unknown_kit_fails():
    refused(gate_line(PLAIN_P, kit="nokit"), "kit 'nokit' is not on this machine (PDK_ROOT holds no such kit)")
