"""Buffered bank record tests"""

import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from currentmode import records  # noqa: E402

BUFFER_P, BUFFER_N = records.buffer_records()
STAGE = records.stage_records()[0]
ARRAY_P, ARRAY_N = records.array_records()
BANK_P, BANK_N = records.buffered_records()
OUTPUTS = [f"OUT{index}" for index in range(1, 11)]
NETLISTED = {record.name: record for record in (BUFFER_P, BUFFER_N, STAGE)}


def refused(record, rule):
    """Check that validate refuses the record with the rule in its message"""
    with pytest.raises(records.RecordError) as error:
        records.validate(record)
    print(f"refused: {error.value}")
    assert str(error.value) == f"record {record.name}: {rule}"


# Legal records


def test_bank_records_pass():
    # Validate every new cell of the library
    cells = records.buffer_records() + records.stage_records() + records.array_records() + records.buffered_records()
    for record in cells:
        print(f"checking {record.name}")
        assert records.validate(record) is record
    assert [record.name for record in cells] == [
        "gate_buffer_p", "gate_buffer_n", "input_stage", "mirror_p10_array", "mirror_n10_array",
        "mirror_p10_buffered", "mirror_n10_buffered"]


def test_legal_option_sets_pass():
    # A PMOS bank may be buffered without its stage, and an array may have fewer copies
    print("checking a buffered PMOS bank without a stage and a 3-copy gate line array")
    records.validate(replace(BANK_P, input_stage=False))
    records.validate(replace(ARRAY_P, name="mirror_p3_array", copies=3))
    assert BANK_P.input_stage and not BANK_N.input_stage


# Bank options


def test_stage_without_buffer_fails():
    print("checking that an input stage needs the buffer")
    refused(replace(BANK_P, buffer=False), "an input stage needs the gate buffer, which holds the reference's drain")


def test_stage_on_nmos_bank_fails():
    print("checking that an NMOS bank takes no input stage")
    refused(replace(BANK_N, input_stage=True), "only a PMOS bank takes an input stage")


@pytest.mark.parametrize("bank", [BANK_P, BANK_N], ids=["p", "n"])
def test_buffer_with_gate_line_fails(bank):
    print(f"checking that {bank.name} takes no gate_line")
    refused(replace(bank, gate_line=True), "a buffered bank drives its own gate line, so it takes no gate_line")


@pytest.mark.parametrize("bank", [BANK_P, BANK_N], ids=["p", "n"])
def test_buffer_with_nine_copies_fails(bank):
    print(f"checking {bank.name} with 9 copies")
    refused(replace(bank, copies=9), "the gate buffer is sized for a bank of 10 copies, not 9")


@pytest.mark.parametrize("bank", [BANK_P, BANK_N], ids=["p", "n"])
def test_buffer_with_eleven_copies_fails(bank):
    # The library's copy limit refuses 11 before the buffer's own rule is reached
    print(f"checking {bank.name} with 11 copies")
    refused(replace(bank, copies=11), "copies must be 1 to 10, not 11")


# Ports and the array


@pytest.mark.parametrize("array, supply", [(ARRAY_P, "VDD"), (ARRAY_N, "VSS")], ids=["p", "n"])
def test_gate_line_array_ports(array, supply):
    print(f"{array.name} ports: {array.ports}")
    assert array.ports == ["IN", "G"] + OUTPUTS + [supply]
    assert array.gate == "G"
    assert set(array.gates.values()) == {"G"}


def test_short_gate_line_array_ports():
    array = replace(ARRAY_N, name="mirror_n3_array", copies=3)
    print(f"{array.name} ports: {array.ports}")
    assert array.ports == ["IN", "G", "OUT1", "OUT2", "OUT3", "VSS"]


@pytest.mark.parametrize("bank", [BANK_P, BANK_N], ids=["p", "n"])
def test_buffered_bank_ports(bank):
    print(f"{bank.name} ports: {bank.ports}")
    assert bank.ports == ["IN"] + OUTPUTS + ["SW", "BIAS", "VDD", "VSS"]


@pytest.mark.parametrize("bank, array", [(BANK_P, ARRAY_P), (BANK_N, ARRAY_N)], ids=["p", "n"])
def test_array_of_a_buffered_bank(bank, array):
    found = bank.array
    print(f"{bank.name} array: {found.name}, gate_line {found.gate_line}, buffer {found.buffer}, "
          f"input_stage {found.input_stage}")
    assert found.name == f"mirror_{bank.polarity}10_array"
    assert found.gate_line and not found.buffer and not found.input_stage
    assert (found.polarity, found.copies, found.reference, found.copy, found.feed, found.kit) == (
        bank.polarity, bank.copies, bank.reference, bank.copy, bank.feed, bank.kit)

    # Compare with the library's own array record
    assert found == array
    records.validate(found)


def test_array_of_an_unbuffered_bank_is_itself():
    plain = records.mirror_records()[9]
    print(f"{plain.name} array: {plain.array.name}")
    assert plain.array is plain
    assert ARRAY_P.array is ARRAY_P


# Single device cells


def test_buffer_with_unknown_polarity_fails():
    print("checking a gate buffer of polarity x")
    refused(replace(BUFFER_P, polarity="x"), "polarity must be 'p' or 'n', not 'x'")


@pytest.mark.parametrize("name", sorted(NETLISTED))
def test_size_of_unknown_role_fails(name):
    record = NETLISTED[name]
    with pytest.raises(records.RecordError) as error:
        record.size("tail")
    print(f"refused: {error.value}")
    assert str(error.value) == f"record {name}: no size is given for tail"


def test_buffer_ports():
    print(f"buffer ports {BUFFER_P.ports}, stage ports {STAGE.ports}")
    assert BUFFER_P.ports == BUFFER_N.ports == ["D", "SW", "G", "BIAS", "VDD", "VSS"]
    assert STAGE.ports == ["IN", "D", "VG", "BIAS", "TRICKLE", "VDD", "VSS"]
    assert STAGE.capacitor_um == 16.0


def with_role(record, role, **changes):
    """Return the record with one role's size changed"""
    sizes = tuple((name, replace(device, **changes) if name == role else device) for name, device in record.sizes)
    return replace(record, sizes=sizes)


@pytest.mark.parametrize("name", sorted(NETLISTED))
def test_unit_size_limits_of_every_role(name):
    record = NETLISTED[name]
    for role, _ in record.kinds():
        print(f"{name}: checking {role} at 0.145 and 0.15 um wide, 10.005 and 10.0 um long")

        # Just past each limit
        refused(with_role(record, role, unit_width_um=0.145),
                f"{role} device: unit width 0.145 um is below the kit's minimum of 0.15 um")
        refused(with_role(record, role, unit_length_um=10.005),
                f"{role} device: unit length 10.005 um is above 10.0 um for one unit (use more units in series)")

        # On each limit
        records.validate(with_role(record, role, unit_width_um=0.15))
        records.validate(with_role(record, role, unit_length_um=10.0))


def test_narrowest_buffer_device_sits_on_both_limits():
    # The NMOS bank's bias copy is as narrow and as long as a unit may be
    copy = BUFFER_N.size("bias copy")
    print(f"gate_buffer_n bias copy: W {copy.unit_width_um} um, L {copy.unit_length_um} um, {copy.series} in series")
    assert (copy.unit_width_um, copy.unit_length_um, copy.series) == (0.15, 10.0, 8)
