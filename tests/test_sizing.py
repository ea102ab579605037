"""Sizing study tests"""

import csv
import math
from dataclasses import replace

import pytest

from currentmode import sizing

# A fixed table, so that the worked calculations hold whatever the study's own table says
Device = sizing.Device
TABLE = (
    Device("PMOS reference", "p", 1.8, 18.0, series=2),
    Device("PMOS copy", "p", 1.8, 18.0, series=2),
    Device("feed copy", "p", 1.8, 18.0, series=2),
    Device("NMOS reference", "n", 1.2, 54.0, series=6),
    Device("NMOS copy", "n", 1.2, 54.0, series=6),
    Device("switch NMOS", "n", 0.15, 0.13),
    Device("switch PMOS", "p", 0.15, 0.13),
    Device("comparator input", "n", 0.3, 0.5),
    Device("trim unit", "n", 1.2, 54.0, series=6),
)

# Synthetic sweeps

def device_rows(gate_v=0.3, gm_over_id=25.0, cgg_per_um2=3.0, overrides=None):
    """One row for every study geometry, condition and current, with the given figures"""
    overrides = overrides or {}
    rows = []
    for device in sizing.study_geometries(TABLE):
        for condition in sizing.CONDITIONS:
            for current in sizing.CURRENTS_NA:
                row = {"polarity": device.polarity, "condition": condition, "width_um": device.width_um,
                       "length_um": device.length_um, "series": device.series, "current_na": current,
                       "gate_v": gate_v, "gm_over_id": gm_over_id, "cgg_ff": cgg_per_um2 * device.area_um2}
                row.update(overrides.get((device.polarity, condition, current), {}))
                rows.append(row)
    return rows


def leakage_rows(value=0.01):
    rows = []
    for polarity in "np":
        for width, length in ((0.15, 0.13), (0.3, 0.5)):
            for volts in (0.6, 1.2):
                for high in ("drain", "source"):
                    rows.append({"polarity": polarity, "condition": "slow", "width_um": width, "length_um": length,
                                 "high_terminal": high, "volts": volts, "off_current_na": value})
    return rows


def mismatch_rows(ratio=1.0):
    return [{"polarity": polarity, "condition": condition, "ratio": 0.3, "sigma_na": 0.5 * ratio, "formula_na": 0.5,
             "mean_na": 0.0, "gm_over_id": 25.0}
            for polarity in "np" for condition in sizing.COLD_CONDITIONS]


def drain_rows(skip=None):
    return [{"polarity": "n", "condition": "slow", "ratio": 0.025, "reference_v": 0.23, "drain_v": volts,
             "copy_error_pct": volts} for volts in (0.2, 0.6, 1.0) if volts != skip]


def sweeps(**keywords):
    leak = keywords.pop("leakage", 0.01)
    mismatch = keywords.pop("mismatch", 1.0)
    return sizing.Sweeps(device_rows(**keywords), leakage_rows(leak), mismatch_rows(mismatch))


def found(conditions, start):
    matches = [condition for condition in conditions if condition.name.startswith(start)]
    assert matches, f"no condition named {start}"
    return matches


# Worked calculations

def test_offset_against_worked_calculation():
    # Six devices at gm/Id 25: four PMOS and two NMOS, sigma = 25 nA x 25 x AVt / sqrt(A)
    pmos = 25 * 25 * 2.2e-3 / math.sqrt(1.8 * 18.0)
    nmos = 25 * 25 * 3.9e-3 / math.sqrt(1.2 * 54.0)
    sigma = math.sqrt(4 * pmos ** 2 + 2 * nmos ** 2)
    offset, random, leakage = sizing.comparator_offset_na(sweeps(), 1, TABLE)
    assert random == pytest.approx(sigma, rel=1e-9)
    assert leakage == 0.0
    assert offset == pytest.approx(0.3 + 3 * sigma, rel=1e-9)
    # Worked out: 0.2416 and 0.3028 nA a device, sigma 0.6457 nA, offset 0.3 + 1.937 nA
    assert offset == pytest.approx(2.237, abs=0.001)


def test_layer_three_counts_three_switch_pairs():
    _, _, leakage = sizing.comparator_offset_na(sweeps(leakage=0.02), 3, TABLE)
    assert leakage == pytest.approx(3 * (0.02 + 0.02))


def test_time_constant_against_worked_calculation():
    devices, _ = sizing.bank_devices("IN1", TABLE)
    tau, capacitance = sizing.line_time_constant_us(sweeps(gm_over_id=20.0, cgg_per_um2=3.0), devices)
    assert capacitance == pytest.approx(5 * 3.0 * 32.4)
    assert tau == pytest.approx(5 * 3.0 * 32.4e-15 / (20.0 * 25e-9) * 1e6)


def test_fifteen_banks():
    assert sizing.bank_count() == 15


def test_gate_area_of_the_banks():
    # 35 PMOS devices of 32.4 um2 and 19 NMOS devices of 64.8 um2
    assert sizing.banks_gate_area_um2(TABLE) == pytest.approx(35 * 32.4 + 19 * 64.8)


# Limits, a case just past each

@pytest.mark.parametrize("gate, passed", [(0.0999, False), (0.1001, True)])
def test_nmos_gate_limit(gate, passed):
    overrides = {("n", "ff_hot", 10.0): {"gate_v": gate}}
    for condition in found(sizing.conditions(sweeps(overrides=overrides), TABLE), "NMOS re") + \
            found(sizing.conditions(sweeps(overrides=overrides), TABLE), "NMOS copy"):
        assert condition.passed is passed


@pytest.mark.parametrize("source_gate, pin", [(0.605, 0.475), (0.78, 0.3), (0.3, 0.78)])
def test_pin_is_the_supply_less_the_source_gate_voltage(source_gate, pin):
    overrides = {("p", "ss_cold", 200.0): {"gate_v": source_gate}}
    device = sizing.table_device("PMOS reference", TABLE)
    assert sizing.pin_voltage(sweeps(overrides=overrides), device) == pytest.approx(pin, abs=1e-12)


@pytest.mark.parametrize("source_gate, pin, passed", [(0.7801, 0.2999, False), (0.7799, 0.3001, True)])
def test_pin_limit(source_gate, pin, passed):
    # The pin sits at 1.08 V less the reference's source-gate voltage, with no stage below it
    overrides = {("p", "ss_cold", 200.0): {"gate_v": source_gate}}
    (condition,) = found(sizing.conditions(sweeps(overrides=overrides), TABLE), "IN pin")
    assert condition.figure == pytest.approx(pin, abs=1e-12)
    assert condition.limit == 0.3
    assert condition.passed is passed


def test_pin_without_its_point_fails():
    rows = [row for row in device_rows()
            if not (row["polarity"] == "p" and row["condition"] == "ss_cold" and row["current_na"] == 200.0)]
    study = sizing.Sweeps(rows, leakage_rows(), mismatch_rows())
    with pytest.raises(sizing.SizingError, match="no point for PMOS reference .* at ss_cold, 200 nA"):
        sizing.pin_voltage(study, sizing.table_device("PMOS reference", TABLE))


# Supply current

def test_supply_total_follows_the_plan():
    parts = sizing.supply_current_ua()
    assert parts["input currents through the PMOS references"] == pytest.approx(0.8)
    assert parts["feed copies into the NMOS banks (7)"] == pytest.approx(0.7)
    assert parts["NMOS bank followers (7, at most 1.0 uA together at the slow corner)"] == pytest.approx(1.0)
    assert sum(parts.values()) == pytest.approx(4.3)
    assert sum(parts.values()) <= sizing.IDD_MAX_UA == 6.0


def test_supply_holds_no_set_aside_part():
    names = " ".join(sizing.supply_current_ua()).lower()
    for word in ("buffer", "input stage", "cascode"):
        assert word not in names


def test_report_prints_the_supply_total():
    text = sizing.report_text(sweeps(), "python3 -m currentmode.sizing report", "abc1234", TABLE, 1.0)
    assert "| total | 4.30 |" in text
    assert "The parts add to 4.30 uA, against the specification's 6 uA." in text
    for words in ("gate buffer", "input stage", "cascode"):
        assert words not in text


def test_offset_limit_just_past():
    # Scale gm/Id so that layer 1 lands just either side of 2.3 nA
    offset, _, _ = sizing.comparator_offset_na(sweeps(), 1, TABLE)
    scale = (2.3 - 0.3) / (offset - 0.3)
    for factor, passed in ((scale * 1.001, False), (scale * 0.999, True)):
        (condition,) = found(sizing.conditions(sweeps(gm_over_id=25.0 * factor), TABLE), "layer 1 offset")
        assert condition.passed is passed


def test_area_limit_just_past():
    base = sizing.banks_gate_area_um2(TABLE)
    for area, passed in ((2500.5, False), (2499.5, True)):
        # Grow the NMOS copies until the sum lands at the area wanted
        copy = sizing.table_device("NMOS copy", TABLE)
        extra = (area - base) / 12
        grown = replace(copy, length_um=copy.length_um + extra / copy.width_um)
        table = tuple(grown if device.kind == "NMOS copy" else device for device in TABLE)
        assert sizing.banks_gate_area_um2(table) == pytest.approx(area)
        condition = sizing.Condition("area", sizing.banks_gate_area_um2(table), sizing.BANK_GATE_AREA_MAX_UM2,
                                     False, "um2")
        assert condition.passed is passed


@pytest.mark.parametrize("ratio, passed", [(1.24, True), (1.26, False), (0.76, True), (0.74, False)])
def test_mismatch_agreement(ratio, passed):
    for condition in found(sizing.conditions(sweeps(mismatch=ratio), TABLE), "PMOS pair"):
        assert condition.passed is passed


# Worst picks, both orders

@pytest.mark.parametrize("entries, largest, picked", [
    ([("a", 2.0), ("b", 3.0)], True, ("b", 3.0)),
    ([("a", 3.0), ("b", 2.0)], True, ("a", 3.0)),
    ([("a", 3.0), ("b", 3.0)], True, ("a", 3.0)),
    ([("a", 2.0), ("b", 3.0)], False, ("a", 2.0)),
    ([("a", 3.0), ("b", 2.0)], False, ("b", 2.0)),
    ([("a", 2.0), ("b", 2.0)], False, ("a", 2.0)),
])
def test_worst_of_either_order_and_first_on_a_tie(entries, largest, picked):
    assert sizing.worst_of(entries, largest) == picked


def test_worst_of_nothing_fails():
    with pytest.raises(sizing.SizingError, match="no entries to pick a worst from"):
        sizing.worst_of([])


@pytest.mark.parametrize("first, second, picked", [(30.0, 20.0, "ss_cold"), (20.0, 30.0, "fast"), (30.0, 30.0, "ss_cold")])
def test_cold_gm_over_id_takes_the_larger(first, second, picked):
    overrides = {("p", "ss_cold", 25.0): {"gm_over_id": first}, ("p", "fast", 25.0): {"gm_over_id": second}}
    condition, value = sizing.cold_gm_over_id(sweeps(overrides=overrides), sizing.table_device("PMOS copy", TABLE))
    assert (condition, value) == (picked, 30.0)


@pytest.mark.parametrize("first, second, picked", [(0.05, 0.2, "slow"), (0.2, 0.05, "ff_hot"), (0.05, 0.05, "slow")])
def test_least_gate_voltage_at_ten_nanoamps(first, second, picked):
    overrides = {("n", "slow", 10.0): {"gate_v": first}, ("n", "ff_hot", 10.0): {"gate_v": second}}
    least, _, _ = sizing.gate_voltages(sweeps(overrides=overrides), sizing.table_device("NMOS copy", TABLE))
    assert least == (picked, 0.05)


@pytest.mark.parametrize("first, second, picked", [(0.6, 0.5, "slow"), (0.5, 0.6, "ff_hot"), (0.6, 0.6, "slow")])
def test_greatest_gate_voltage_at_two_hundred_nanoamps(first, second, picked):
    overrides = {("n", "slow", 200.0): {"gate_v": first}, ("n", "ff_hot", 200.0): {"gate_v": second}}
    _, _, greatest = sizing.gate_voltages(sweeps(overrides=overrides), sizing.table_device("NMOS copy", TABLE))
    assert greatest == (picked, 0.6)


def leaking(narrow, wide, reverse=False):
    """NMOS leakage rows at 1.2 V, each geometry's drain and source currents given"""
    rows = [row for row in leakage_rows() if not (row["polarity"] == "n" and row["volts"] == 1.2)]
    for (width, length), currents in (((0.15, 0.13), narrow), ((0.3, 0.5), wide)):
        for high, current in zip(("drain", "source"), currents):
            rows.append({"polarity": "n", "condition": "slow", "width_um": width, "length_um": length,
                         "high_terminal": high, "volts": 1.2, "off_current_na": current})
    return rows[::-1] if reverse else rows


@pytest.mark.parametrize("narrow, wide, reverse, picked", [
    ((0.05, 0.4), (0.2, 0.2), False, (0.3, 0.5, 0.2)),
    ((0.2, 0.2), (0.05, 0.4), False, (0.15, 0.13, 0.2)),
    ((0.3, 0.2), (0.2, 0.3), False, (0.15, 0.13, 0.3)),
    ((0.3, 0.2), (0.2, 0.3), True, (0.15, 0.13, 0.3)),
])
def test_least_leaking_takes_the_worse_direction(narrow, wide, reverse, picked):
    # A tie goes to the narrower geometry, whatever the order of the rows
    study = sizing.Sweeps(device_rows(), leaking(narrow, wide, reverse), mismatch_rows())
    assert study.least_leaking("n", "slow", 1.2) == picked


@pytest.mark.parametrize("first, second", [(0.1, 0.3), (0.3, 0.1), (0.3, 0.3)])
def test_off_current_table_shows_the_worse_direction(first, second):
    study = sizing.Sweeps(device_rows(), leaking((first, second), (0.01, 0.01)), mismatch_rows())
    assert "| 0.15 | 0.3 |  |" in sizing.sweep_summary(study)


@pytest.mark.parametrize("first, second", [(0.1, 0.3), (0.3, 0.1), (0.3, 0.3)])
def test_off_current_takes_the_worse_direction(first, second):
    rows = leakage_rows()
    for row in rows:
        if row["polarity"] == "n" and row["width_um"] == 0.15 and row["volts"] == 0.6:
            row["off_current_na"] = first if row["high_terminal"] == "drain" else second
    study = sizing.Sweeps(device_rows(), rows, mismatch_rows())
    assert study.off_current(sizing.table_device("switch NMOS", TABLE), "slow", 0.6) == 0.3


@pytest.mark.parametrize("first, second", [(1.1, 1.2), (1.2, 1.1), (1.2, 1.2)])
def test_mismatch_factor_takes_the_larger(first, second):
    rows = mismatch_rows()
    rows[0]["sigma_na"] = 0.5 * first
    rows[1]["sigma_na"] = 0.5 * second
    study = sizing.Sweeps(device_rows(), leakage_rows(), rows)
    assert study.mismatch_factor("n") == pytest.approx(1.2)


# Missing and garbled sweeps

def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def test_read_whole_sweeps(tmp_path):
    write_csv(tmp_path / "device.csv", device_rows())
    write_csv(tmp_path / "table_device.csv", device_rows())
    write_csv(tmp_path / "leakage.csv", leakage_rows())
    write_csv(tmp_path / "mismatch.csv", mismatch_rows())
    write_csv(tmp_path / "drain.csv", drain_rows())
    study = sizing.Sweeps.read(tmp_path)
    assert sizing.comparator_offset_na(study, 2, TABLE)[0] > 0


def test_drain_sweep_without_its_points_fails():
    study = sizing.Sweeps(device_rows(), leakage_rows(), mismatch_rows(), drain_rows(skip=0.6))
    with pytest.raises(sizing.SizingError, match="drain sweep lacks"):
        sizing.sweep_summary(study)


def test_missing_sweep_file_fails(tmp_path):
    write_csv(tmp_path / "device.csv", device_rows())
    with pytest.raises(sizing.SizingError, match="no sweep file"):
        sizing.Sweeps.read(tmp_path)


@pytest.mark.parametrize("value", ["nan", "", "0.3V"])
def test_garbled_value_fails(tmp_path, value):
    rows = device_rows()
    rows[5]["gate_v"] = value
    write_csv(tmp_path / "device.csv", rows)
    with pytest.raises(sizing.SizingError, match="gate_v"):
        sizing.read_rows(tmp_path / "device.csv", sizing.DEVICE_COLUMNS)


def test_missing_column_fails(tmp_path):
    rows = [{key: value for key, value in row.items() if key != "cgg_ff"} for row in device_rows()]
    write_csv(tmp_path / "device.csv", rows)
    with pytest.raises(sizing.SizingError, match="cgg_ff"):
        sizing.read_rows(tmp_path / "device.csv", sizing.DEVICE_COLUMNS)


def test_missing_point_fails():
    rows = [row for row in device_rows() if not (row["polarity"] == "n" and row["condition"] == "ff_hot")]
    study = sizing.Sweeps(rows, leakage_rows(), mismatch_rows())
    with pytest.raises(sizing.SizingError, match="no point"):
        sizing.conditions(study, TABLE)


def test_missing_switch_direction_fails():
    rows = [row for row in leakage_rows() if row["high_terminal"] == "drain"]
    study = sizing.Sweeps(device_rows(), rows, mismatch_rows())
    with pytest.raises(sizing.SizingError, match="both directions"):
        sizing.comparator_offset_na(study, 2, TABLE)


def test_empty_mismatch_fails():
    study = sizing.Sweeps(device_rows(), leakage_rows(), [])
    with pytest.raises(sizing.SizingError, match="mismatch"):
        sizing.device_sigma_na(study, sizing.table_device("PMOS copy", TABLE))


# Gate line transient

def test_line_time_constant_just_past_agreement():
    devices, _ = sizing.bank_devices("IN1", TABLE)
    estimate, _ = sizing.line_time_constant_us(sweeps(), devices)
    for ratio, passed in ((1.301, False), (1.299, True), (0.699, False), (0.701, True)):
        (condition,) = found(sizing.conditions(sweeps(), TABLE, estimate * ratio), "IN1 PMOS line")
        assert condition.passed is passed


def test_line_deck_holds_every_series_unit():
    deck = sizing.line_deck_text(TABLE)
    assert deck.count("sg13_lv_pmos") == 5 * 2
    assert " m=" not in deck
    assert "print line_tau_us" in deck


def test_read_line_tau(tmp_path):
    log = tmp_path / "line.log"
    log.write_text("Doing analysis at TEMP = 125\nline_tau_us = 2.255668e+00\n")
    assert sizing.read_line_tau(log) == pytest.approx(2.255668)


@pytest.mark.parametrize("text, message", [
    ("nothing printed\n", "no single"),
    ("line_tau_us = nan\n", "no single"),
    ("line_tau_us = fast\n", "reads"),
    ("line_tau_us = -1.0\n", "no single"),
    ("Error: measure crossing failed\nline_tau_us = 2.0\n", "reported"),
    ("line_tau_us = 2.0\nline_tau_us = 2.1\n", "no single"),
])
def test_garbled_line_log_fails(tmp_path, text, message):
    log = tmp_path / "line.log"
    log.write_text(text)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_line_tau(log)


def test_missing_line_log_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="no transient log"):
        sizing.read_line_tau(tmp_path / "line.log")


def test_report_names_every_condition():
    text = sizing.report_text(sweeps(), "python3 -m currentmode.sizing report", "abc1234", TABLE, 1.0)
    assert "commit abc1234" in text
    for start in ("PASS  NMOS reference gate", "IN pin", "layer 3 offset", "gate area", "IN1 PMOS line"):
        assert start in text
