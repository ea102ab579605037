"""Comparator corner table tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import comparator_corners  # noqa: E402

CASES = ROOT / "tests" / "cases" / "comparator_corners"
LOG = (CASES / "run_typ.txt").read_text()


def test_log_reads():
    decisions, single = comparator_corners.read_figures(LOG)
    print(decisions, single)
    assert decisions == pytest.approx([0.3198025, 0.2055498, 0.3192273, 0.2115912])
    assert single["select_ok"] == 1 and single["static_peak_na"] == pytest.approx(28.15707)
    assert comparator_corners.verdicts(decisions, single) == []


@pytest.mark.parametrize("old,new,message", [
    ("decision_us = 2.0554980000e-01\n", "", "printed 3 times"),
    ("select_ok = 1.0000000000e+00\n", "", "no value for select_ok"),
    ("static_peak_na = 2.8157070000e+01", "static_peak_na = 2.81x", "not a number"),
    ("static_trip_na = 2.8038310000e+01", "static_trip_na = nan", "reads nan"),
    ("select_ok = 1.0000000000e+00\n", "select_ok = 1.0000000000e+00\nselect_ok = 1.0000000000e+00\n", "printed 2 times, not 1"),
    ("Note: Simulation executed", "Error: measure  t4  : out of interval\nNote: Simulation executed", "ngspice reported"),
])
def test_garbled_log_fails(old, new, message):
    assert old in LOG
    with pytest.raises(comparator_corners.CornerError, match=message):
        comparator_corners.read_figures(LOG.replace(old, new))


def test_empty_log_fails():
    with pytest.raises(comparator_corners.CornerError, match="no value for decision_us"):
        comparator_corners.read_figures("")


SINGLE = {"select_ok": 1.0, "static_peak_na": 50.0}


@pytest.mark.parametrize("worst,failures", [(0.799, 0), (0.801, 1), (5.001, 2)])
def test_decision_limits(worst, failures):
    assert len(comparator_corners.verdicts([0.2, 0.3, worst, 0.25], SINGLE)) == failures


@pytest.mark.parametrize("decisions", [[0.95, 0.2, 0.2, 0.85], [0.85, 0.2, 0.2, 0.95]])
def test_slowest_case_in_either_place(decisions):
    # Two cases over the share, the slower one first or last
    failures = comparator_corners.verdicts(decisions, SINGLE)
    print(decisions, failures)
    assert failures == ["decision 0.950 us over the plan's 0.8 us a layer"]


def test_tied_slowest_cases_fail_once():
    failures = comparator_corners.verdicts([0.9, 0.2, 0.9, 0.2], SINGLE)
    assert failures == ["decision 0.900 us over the plan's 0.8 us a layer"]


@pytest.mark.parametrize("static,fails", [(99.9, False), (100.1, True)])
def test_static_limit(static, fails):
    single = dict(SINGLE, static_peak_na=static)
    assert bool(comparator_corners.verdicts([0.3] * 4, single)) is fails


def test_wrong_select_fails():
    assert comparator_corners.verdicts([0.3] * 4, dict(SINGLE, select_ok=0.0)) == ["the output did not follow the select"]


def test_deck_takes_the_condition(tmp_path):
    condition = comparator_corners.Condition("ff_hot", "ff", 1.08, 125.0, 2.26)
    text = comparator_corners.deck_text(condition, tmp_path / "comparator.spice")
    assert ".param vdd=1.08" in text and ".param ibias=56.5n" in text and ".temp 125" in text
    assert ".param vdd=1.2" not in text and ".param ibias=25n" not in text
    assert "mos_ff" in text


@pytest.mark.parametrize("decisions,fastest,slowest", [
    ([0.25, 0.3, 0.2, 0.28], "0.200", "0.300"),
    ([0.28, 0.2, 0.3, 0.25], "0.200", "0.300"),
    ([0.3, 0.3, 0.3, 0.3], "0.300", "0.300"),
])
def test_table_takes_the_fastest_and_slowest_case(tmp_path, monkeypatch, capsys, decisions, fastest, slowest):
    # Stand in for the runs, so that the table row comes from the given decisions
    netlist = tmp_path / "comparator.spice"
    netlist.write_text(".subckt comparator NODE OUT\n.ends\n")
    single = dict.fromkeys(comparator_corners.SINGLE, 0.5) | SINGLE
    monkeypatch.setattr(comparator_corners, "conditions", lambda: [comparator_corners.Condition("typ", "tt", 1.2, 27.0, 1.0)])
    monkeypatch.setattr(comparator_corners, "run_condition", lambda condition, netlist, work: (decisions, single))
    assert comparator_corners.main(["--netlist", str(netlist), "--out", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    print(output)
    assert f"| typ | 1 | {fastest} | {slowest} |" in output


def test_missing_netlist_fails(tmp_path):
    assert comparator_corners.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path)]) == 2
