"""Switch leakage study tests"""

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "switch_leakage.py"
CASES = ROOT / "tests" / "cases" / "switch_leakage"

# Load the script as a module
SPEC = importlib.util.spec_from_file_location("switch_leakage", SCRIPT)
leakage = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(leakage)

VDD = 1.2


def run_script(*arguments, path=None):
    """Run the script, with PATH set to the given folders when path is given"""
    environment = dict(os.environ)
    if path is not None:
        environment["PATH"] = os.pathsep.join(map(str, path))
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, timeout=300)


def values(**currents):
    """Every value of a deck at zero, with the given ones set"""
    table = {name: 0.0 for name in leakage.value_names(VDD)}
    table.update(currents)
    return table


# ngspice output

def test_good_log_is_read():
    read = leakage.read_values((CASES / "good.txt").read_text(), VDD)
    print(f"read {len(read)} values")
    assert len(read) == len(leakage.value_names(VDD))
    assert read["across_ab_a_na"] == pytest.approx(2.6832222013e-02)
    assert read["vdd_ba_b_na"] == pytest.approx(-9.714274249e-03)


@pytest.mark.parametrize("case, message", [
    ("missing", "no value for vdd_ba_b_na"),
    ("garbled", "vss_ab_a_na reads '1.04971l9181e-02', which is not a number"),
    ("nan", "not a finite number"),
    ("error", "ngspice reported: Error: unknown subckt"),
    ("empty", "no value for across_ab_a_na"),
])
def test_bad_log_raises(case, message):
    with pytest.raises(leakage.LeakageError, match=re.escape(message)):
        leakage.read_values((CASES / f"{case}.txt").read_text(), VDD)


# Orders

def test_worst_order_takes_the_larger_either_way():
    assert leakage.worst_order(0.02, 0.03) == ("ba", 0.03)
    assert leakage.worst_order(0.03, 0.02) == ("ab", 0.03)


def test_worst_order_tie_goes_to_ab():
    assert leakage.worst_order(0.03, 0.03) == ("ab", 0.03)


@pytest.mark.parametrize("ab, ba", [(-0.5, 0.1), (0.1, float("nan")), (None, 0.1)])
def test_worst_order_refuses_a_non_magnitude(ab, ba):
    with pytest.raises(leakage.LeakageError, match="no magnitude"):
        leakage.worst_order(ab, ba)


def test_across_takes_the_larger_terminal():
    # A current entering at A, a larger one leaving at B, and the other order reversed
    table = values(across_ab_a_na=0.02, across_ab_b_na=-0.05, across_ba_a_na=-0.01, across_ba_b_na=0.04)
    assert leakage.across(table, "ab") == pytest.approx(0.05)
    assert leakage.across(table, "ba") == pytest.approx(0.04)
    assert leakage.worst_order(*leakage.case_orders(table, "across_1v2")) == ("ab", pytest.approx(0.05))


@pytest.mark.parametrize("a, b, larger", [(0.02, -0.05, 0.05), (-0.05, 0.02, 0.05), (0.04, -0.04, 0.04)])
def test_across_takes_the_larger_terminal_in_either_place(a, b, larger):
    assert leakage.across(values(across_ab_a_na=a, across_ab_b_na=b), "ab") == pytest.approx(larger)


def test_node_current_is_read_at_the_node_terminal():
    # The far terminal carries more, and must not be read
    table = values(vss_ab_a_na=0.01, vss_ab_b_na=-0.9, vss_ba_a_na=-0.8, vss_ba_b_na=0.03)
    assert leakage.case_orders(table, "node_vss") == (pytest.approx(0.01), pytest.approx(0.03))
    table = values(vdd_ab_a_na=-0.07, vdd_ab_b_na=0.9, vdd_ba_a_na=0.8, vdd_ba_b_na=-0.02)
    assert leakage.worst_order(*leakage.case_orders(table, "node_vdd")) == ("ab", pytest.approx(0.07))


def test_hold_takes_the_worst_sign_and_order():
    currents = {"hold10p_ab_a_na": -0.001, "hold10m_ab_a_na": 0.004, "hold10p_ba_b_na": 0.002, "hold10m_ba_b_na": -0.003}
    assert leakage.hold_worst(values(**currents), 10) == pytest.approx(0.004)


@pytest.mark.parametrize("first, last, worst", [(0.005, 0.002, 0.005), (0.002, 0.005, 0.005), (0.005, -0.005, 0.005)])
def test_hold_worst_first_or_last_and_tied(first, last, worst):
    # The first and the last of the four cases, the middle two smaller
    currents = {"hold50p_ab_a_na": first, "hold50p_ba_b_na": 0.001, "hold50m_ab_a_na": 0.001, "hold50m_ba_b_na": last}
    assert leakage.hold_worst(values(**currents), 50) == pytest.approx(worst)


# Node sums against the budgets

@pytest.mark.parametrize("case", leakage.NODE_CASES, ids=lambda case: case.name)
def test_node_sum_just_past_the_budget_misses(case):
    per_switch = case.budget_na / case.count
    within = leakage.node_sum(case.count, per_switch * 0.999)
    past = leakage.node_sum(case.count, per_switch * 1.001)
    print(f"{case.name}: {within:.5f} and {past:.5f} nA against {case.budget_na} nA")
    assert leakage.meets(within, case.budget_na)
    assert not leakage.meets(past, case.budget_na)


def test_node_cases_follow_the_plan():
    by_rail = {case.rail: case for case in leakage.NODE_CASES}
    assert (by_rail["vss"].count, by_rail["vss"].budget_na) == (3, 0.2)
    assert (by_rail["vdd"].count, by_rail["vdd"].budget_na) == (7, 0.3)


def test_node_sum_refuses_a_bad_count_or_value():
    with pytest.raises(leakage.LeakageError, match="at least one switch, not 0"):
        leakage.node_sum(0, 0.1)
    with pytest.raises(leakage.LeakageError, match="a node sum of nan nA is no magnitude"):
        leakage.meets(float("nan"), 0.3)


# Hand check

def test_table_value_is_read():
    text = (CASES / "sizing_good.txt").read_text()
    assert leakage.table_value(text, "NMOS at ff_125", 0.15, 0.13) == 2.11
    assert leakage.table_value(text, "PMOS at ff_125", 0.15, 2.0) == 0.109
    assert leakage.table_value(text, "NMOS at slow", 0.3, 0.5) == 0.68
    hand, nmos, pmos = leakage.hand_sum(text, "ff_125", 7)
    assert hand == pytest.approx(7 * (2.11 + 0.109))


@pytest.mark.parametrize("case, message", [
    ("sizing_no_section", "no section Off current"),
    ("sizing_garbled", "W 0.15 L 0.13 reads 'two'"),
    ("sizing_no_row", "table PMOS at ff_125 has no row W 0.15"),
])
def test_bad_table_raises(case, message):
    with pytest.raises(leakage.LeakageError, match=re.escape(message)):
        leakage.hand_sum((CASES / f"{case}.txt").read_text(), "ff_125", 7)


def test_table_without_the_length_raises():
    with pytest.raises(leakage.LeakageError, match="no column L 0.7"):
        leakage.table_value((CASES / "sizing_good.txt").read_text(), "NMOS at slow", 0.15, 0.7)


def test_hand_check_catches_a_factor_of_two():
    limit = leakage.HAND_TOLERANCE
    assert leakage.hand_agrees(10.0, 10.0 * (1 + limit * 0.99))[1]
    assert leakage.hand_agrees(10.0, 10.0 * (1 - limit * 0.99))[1]
    assert not leakage.hand_agrees(10.0, 10.0 * (1 + limit * 1.01))[1]
    assert not leakage.hand_agrees(10.0, 10.0 * (1 - limit * 1.01))[1]
    assert not leakage.hand_agrees(10.0, 20.0)[1]
    assert not leakage.hand_agrees(10.0, 5.0)[1]
    with pytest.raises(leakage.LeakageError, match="a hand sum of 0.0 nA cannot be compared"):
        leakage.hand_agrees(0.0, 1.0)


# Command line

def test_missing_netlist_fails(tmp_path):
    result = run_script("--netlist", tmp_path / "none.spice", "--out", tmp_path / "out", "--plot", tmp_path / "plot.svg")
    print(result.stderr)
    assert result.returncode == 1
    assert "no netlist" in result.stderr
    assert not (tmp_path / "plot.svg").exists() and not (tmp_path / "out").exists()


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a b\n.ends\n")
    result = run_script("--netlist", netlist, "--out", tmp_path / "out", "--plot", tmp_path / "plot.svg")
    assert result.returncode == 1
    assert "holds no subcircuit switch_tg" in result.stderr


def test_garbled_ngspice_output_fails(tmp_path):
    # A stand-in ngspice that prints one garbled value
    netlist = tmp_path / "switch_tg.spice"
    netlist.write_text(".subckt switch_tg A B EN VDD VSS\n.ends\n")
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text(f"#!/bin/sh\ncat {CASES / 'garbled.txt'}\n")
    (fake / "ngspice").chmod(0o755)
    result = run_script("--netlist", netlist, "--out", tmp_path / "out", "--plot", tmp_path / "plot.svg",
                        path=[fake, Path(sys.executable).parent, "/usr/bin", "/bin"])
    print(result.stderr)
    assert result.returncode == 1
    assert "not a number" in result.stderr
    assert not (tmp_path / "out" / "leakage.csv").exists() and not (tmp_path / "plot.svg").exists()
