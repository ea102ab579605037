"""Pair and switch record tests"""

import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from currentmode import records  # noqa: E402

SWITCH = records.switch_records()[0]
PAIR = records.pair_records()[1]


def test_library_records_pass():
    for record in records.library_records():
        records.validate(record)
    print(f"{len(records.library_records())} records pass")


@pytest.mark.parametrize("kind", ["nmos", "pmos", "inverter_nmos", "inverter_pmos"])
def test_narrow_switch_device_fails(kind):
    narrow = records.Device(unit_width_um=0.145, unit_length_um=0.13)
    with pytest.raises(records.RecordError, match="unit width 0.145 um is below"):
        records.validate(replace(SWITCH, **{kind: narrow}))


def test_switch_takes_one_unit():
    # A single device has no centroid rule, so one unit is allowed
    records.validate(replace(SWITCH, pmos=records.Device(unit_width_um=0.15, unit_length_um=10.0)))
    with pytest.raises(records.RecordError, match="above 10.0 um"):
        records.validate(replace(SWITCH, pmos=records.Device(unit_width_um=0.15, unit_length_um=10.005)))


def test_odd_pair_fails():
    odd = records.Device(unit_width_um=0.8, unit_length_um=8.75, series=3)
    with pytest.raises(records.RecordError, match="odd unit count"):
        records.validate(replace(PAIR, device=odd))


def test_pair_on_unknown_kit_fails():
    with pytest.raises(records.RecordError, match="kit 'nokit' is not on this machine"):
        records.validate(replace(PAIR, kit="nokit"))


def test_pair_gate_area_by_hand():
    # Two devices of eight 0.8 x 8.75 um units
    assert PAIR.gate_area_um2 == pytest.approx(2 * 8 * 0.8 * 8.75)
    assert PAIR.ports == ["DA", "GA", "DB", "GB", "S", "VSS"]
