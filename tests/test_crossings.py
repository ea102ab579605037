"""Crossings table tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crossings"
ROWS = crossings.read_rows()


def judged(bench, case):
    """Read one fixture log against its bench's deck and return {figure: Verdict} of the judged figures"""
    expected = crossings.deck_figures((ROOT / "benches" / f"{bench}.sp").read_text())
    figures = crossings.read_figures((CASES / case).read_text(), expected)
    verdicts = {row.figure: crossings.judge("ff_hot", row, figures[row.figure]) for row in ROWS if row.bench == bench}
    for verdict in verdicts.values():
        print(f"{case}: {verdict.row.figure} {verdict.values} worst {verdict.worst} {verdict.result}")
    return verdicts


def row(low=None, high=None, stretch=False):
    return crossings.Row("test", "bench", "figure", "", low, high, "nA", stretch)


# Fixture logs

@pytest.mark.parametrize("bench,case", [
    ("switch_dc", "switch_dc_met.txt"),
    ("pair_mc", "pair_mc_met.txt"),
    ("comparator_tr", "comparator_tr_met.txt"),
    ("gates_tr", "gates_tr_met.txt"),
])
def test_real_logs_meet(bench, case):
    verdicts = judged(bench, case)
    assert verdicts and all(verdict.met for verdict in verdicts.values())


def test_value_just_past_max_misses():
    verdict = judged("switch_dc", "switch_dc_past_max.txt")["off_leakage_na"]
    assert verdict.worst == pytest.approx(1.0001) and verdict.result == "missed"


def test_value_just_past_min_misses():
    verdicts = judged("pair_mc", "pair_mc_past_min.txt")
    assert verdicts["p_error_na"].worst == pytest.approx(-3.0001) and not verdicts["p_error_na"].met
    assert verdicts["n_error_na"].met


@pytest.mark.parametrize("case", ["comparator_tr_miss_first.txt", "comparator_tr_miss_last.txt"])
def test_one_decision_of_four_misses(case):
    verdict = judged("comparator_tr", case)["decision_us"]
    assert len(verdict.values) == 4
    assert verdict.worst == pytest.approx(5.0001) and verdict.result == "missed"


@pytest.mark.parametrize("bench,case,message", [
    ("pair_mc", "pair_mc_garbled.txt", "n_error_na reads '-1.50x0000000e-04', which is not a number"),
    ("switch_dc", "switch_dc_missing.txt", "no value for off_leakage_na"),
    ("gates_tr", "gates_tr_error.txt", "ngspice reported: Error: measure  inv10"),
])
def test_broken_log_fails(bench, case, message):
    print(f"{case}: expecting '{message}'")
    with pytest.raises(crossings.CrossingError, match=message):
        judged(bench, case)


@pytest.mark.parametrize("old,new,message", [
    ("off_leakage_na = 4.0362308606e-02\n", "Error: unknown subckt switch_tg\noff_leakage_na = 4.0362308606e-02\n",
     "ngspice reported"),
    ("off_leakage_na = 4.0362308606e-02", "off_leakage_na = nan", "not a finite number"),
    ("off_leakage_na = 4.0362308606e-02", "off_leakage_na = 4.03e-02 nA", "not a number"),
    ("off_leakage_na = 4.0362308606e-02", "off_leakage_na =", "not a number"),
    ("off_leakage_na = 4.0362308606e-02\n", "off_leakage_na = 4.0362308606e-02\n" * 2, "printed 2 times, not 1"),
])
def test_edited_log_fails(old, new, message):
    text = (CASES / "switch_dc_met.txt").read_text()
    assert old in text
    print(f"switch_dc_met.txt with '{new.strip()}': expecting '{message}'")
    with pytest.raises(crossings.CrossingError, match=message):
        crossings.read_figures(text.replace(old, new), {"off_leakage_na": 1})


def test_figure_printed_too_rarely_fails():
    text = (CASES / "comparator_tr_met.txt").read_text().replace("decision_us = 4.5161250000e-01\n", "")
    with pytest.raises(crossings.CrossingError, match="decision_us was printed 3 times, not 4"):
        crossings.read_figures(text, {"decision_us": 4})


def test_empty_log_fails():
    with pytest.raises(crossings.CrossingError, match="no value"):
        crossings.read_figures("", {"off_leakage_na": 1})


# Limits

@pytest.mark.parametrize("value,met", [(1.0, True), (1.0001, False), (-5.0, True)])
def test_max_limit(value, met):
    assert crossings.judge("ff_hot", row(high=1.0), [value]).met is met


@pytest.mark.parametrize("value,met", [(-3.0, True), (-3.0001, False), (3.0, True), (3.0001, False)])
def test_min_and_max_limit(value, met):
    assert crossings.judge("ff_hot", row(low=-3.0, high=3.0), [value]).met is met


@pytest.mark.parametrize("values,worst,met", [
    ([5.1, 0.3], 5.1, False),
    ([0.3, 5.1], 5.1, False),
    ([0.2, 0.5], 0.5, True),
    ([0.5, 0.2], 0.5, True),
])
def test_worst_of_several_in_both_orders(values, worst, met):
    verdict = crossings.judge("ff_hot", row(high=5.0), values)
    print(f"{values}: worst {verdict.worst} {verdict.result}")
    assert verdict.worst == worst and verdict.met is met


@pytest.mark.parametrize("values", [[-3.2, 3.1], [3.1, -3.2]])
def test_worst_is_furthest_past_either_limit(values):
    verdict = crossings.judge("ff_hot", row(low=-3.0, high=3.0), values)
    assert verdict.worst == -3.2 and not verdict.met


@pytest.mark.parametrize("values,worst,met", [
    ([-3.5, 3.5], -3.5, False),
    ([3.5, -3.5], 3.5, False),
    ([-1.0, 1.0], -1.0, True),
    ([1.0, -1.0], 1.0, True),
])
def test_tie_goes_to_the_first_value(values, worst, met):
    # Both values lie equally far past, or inside, a limit of their own
    verdict = crossings.judge("ff_hot", row(low=-3.0, high=3.0), values)
    print(f"{values}: worst {verdict.worst} {verdict.result}")
    assert verdict.worst == worst and verdict.met is met


def test_stretch_miss_is_marked():
    assert crossings.judge("ff_hot", row(high=5.0, stretch=True), [5.5]).result == "missed (stretch)"


def test_no_values_fails():
    with pytest.raises(crossings.CrossingError, match="no value to judge for bench.figure"):
        crossings.judge("ff_hot", row(high=1.0), [])


# Configuration and decks

def test_conditions():
    chosen = {condition.name: condition for condition in crossings.conditions()}
    print(chosen)
    assert list(chosen) == ["ss_cold", "ff_hot", "ff_wcs", "ss_bcs"]
    assert chosen["ss_cold"] == crossings.Condition("ss_cold", "ss", 1.08, -40.0, "wcs", "wcs")
    assert chosen["ff_hot"] == crossings.Condition("ff_hot", "ff", 1.08, 125.0, "bcs", "bcs")
    assert chosen["ff_wcs"] == crossings.Condition("ff_wcs", "ff", 1.2, -40.0, "wcs", "wcs")
    assert chosen["ss_bcs"] == crossings.Condition("ss_bcs", "ss", 1.2, 125.0, "bcs", "bcs")


def test_rows_cover_every_bench():
    benches = {row.bench for row in ROWS}
    assert set(crossings.BENCHES) <= benches
    assert any(row.name == "gates_logic" and row.low == 1.0 for row in ROWS)
    assert any(row.name == "leakage" and row.high == 1.0 and row.low is None for row in ROWS)


def test_wrong_passive_corner_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "slow"\nprocess = "ss"\nvdd = 1.2\ntemp = 125\nres = "nokit"\n')
    with pytest.raises(crossings.CrossingError, match="res nokit"):
        crossings.passive_corners(path)


def test_deck_takes_the_condition(tmp_path):
    condition = crossings.Condition("ff_wcs", "ff", 1.2, -40.0, "wcs", "wcs")
    netlist = tmp_path / "switch_tg.spice"
    text = crossings.deck_text(condition, "switch_dc", ROOT / "benches" / "switch_dc.sp", [netlist])
    print(text[:400])
    lines = text.splitlines()
    assert lines[1].endswith("cornerMOSlv.lib mos_ff")
    assert lines[2].endswith("cornerRES.lib res_wcs") and lines[3].endswith("cornerCAP.lib cap_wcs")
    assert ".temp -40" in lines and f".include {netlist}" in lines
    assert [line for line in lines if line.startswith(".param vdd")] == [".param vdd=1.2"]


def test_deck_at_low_supply_drops_its_default(tmp_path):
    condition = crossings.Condition("ss_cold", "ss", 1.08, -40.0, "wcs", "wcs")
    text = crossings.deck_text(condition, "gates_tr", ROOT / "benches" / "gates_tr.sp", [])
    assert ".param vdd=1.08" in text and ".param vdd=1.2" not in text


def test_deck_without_supply_parameter_fails(tmp_path):
    deck = tmp_path / "fixed.sp"
    deck.write_text("Fixed supply\nvsupply vdd 0 1.2\n.end\n")
    condition = crossings.Condition("ss_cold", "ss", 1.08, -40.0, "wcs", "wcs")
    with pytest.raises(crossings.CrossingError, match="vdd"):
        crossings.deck_text(condition, "fixed", deck, [])


def test_deck_cells_and_figures():
    library = crossings.library_cells()
    text = (ROOT / "benches" / "gates_tr.sp").read_text()
    assert crossings.deck_cells(text, library) == ["inv", "nand2", "and2", "switch_tg"]
    figures = crossings.deck_figures((ROOT / "benches" / "comparator_tr.sp").read_text())
    assert figures["decision_us"] == 4 and figures["select_ok"] == 1


def test_unknown_cell_fails():
    with pytest.raises(crossings.CrossingError, match="no library cell"):
        crossings.deck_cells("Deck\nx1 a b nocell\n", crossings.library_cells())


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="no extracted netlist"):
        crossings.netlist_paths(["switch_tg"], tmp_path)
    (tmp_path / "switch_tg.spice").write_text(".subckt other A B\n.ends\n")
    with pytest.raises(crossings.CrossingError, match="defines no .subckt switch_tg"):
        crossings.netlist_paths(["switch_tg"], tmp_path)


def test_main_without_netlists_exits_2(tmp_path):
    assert crossings.main(["--netlists", str(tmp_path / "none"), "--out", str(tmp_path / "runs")]) == 2
    (tmp_path / "empty").mkdir()
    assert crossings.main(["--netlists", str(tmp_path / "empty"), "--out", str(tmp_path / "runs")]) == 2
