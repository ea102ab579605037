"""Plain bank step bench tests"""

import math
import sys
import threading
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import bank_step  # noqa: E402
from bank_step import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "bank_step"
EDGE = bank_step.EDGE_S
STOP = bank_step.STOP_S


# Helpers

GRID = [0.0, EDGE, 1.5e-6, 2e-6, 2.5e-6, 3e-6, 3.5e-6, 4e-6, 5e-6, STOP]


def ramp(end_time, final=35e-9, start=15e-9):
    """A copy that leaves start at the edge and rises in a line to final at end_time, a point of GRID"""
    values = [start if when <= EDGE else final if when >= end_time
              else start + (final - start) * (when - EDGE) / (end_time - EDGE) for when in GRID]
    return list(GRID), values


def bump(overshoot, final=26e-9, start=25e-9):
    """A copy that passes its final current by a share of the step at 2 us and rests at final from 3 us"""
    return [0.0, EDGE, 2e-6, 3e-6, STOP], [start, start, final + (final - start) * overshoot, final, final]


def figure(kind, value, condition="typ", case="case", bank="pmos"):
    return bank_step.Figure(bank, condition, case, kind, value, "")


def condition(name):
    return {condition.name: condition for condition in bank_step.all_conditions()}[name]


# Settling, slowest copy and last entry into 5 %

def test_fixture_step_settles_on_slowest_copy():
    times, currents = bank_step.read_step(CASES / "step_settled.txt", 1.0)
    measured = bank_step.settling(times, currents, [35e-9] * 10)
    print(f"step_settled.txt: {measured.us:.3f} us, copy {measured.copy}")

    # Copy 10 has the longest time constant, 10 us, and enters 5 % after 10 us times ln(20 / 1.75)
    assert measured.copy == 10
    assert measured.us == pytest.approx(10 * math.log(20 / 1.75), rel=0.01)


def test_sink_fixture_reads_in_the_direction_of_flow():
    times, currents = bank_step.read_step(CASES / "step_sink.txt", -1.0)
    assert bank_step.settling(times, currents, [35e-9] * 10).copy == 10


def test_last_entry_interpolates_the_band_edge():
    times, values = [0.0, EDGE, 2e-6, 3e-6, STOP], [15e-9, 15e-9, 30e-9, 35e-9, 35e-9]

    # The error falls from 1/7 at 2 us to 0 at 3 us, and passes 0.05 at 2.65 us
    assert bank_step.last_entry(times, values, 35e-9) == pytest.approx(2e-6 + (1 / 7 - 0.05) / (1 / 7) * 1e-6)


@pytest.mark.parametrize("miss,settled", [(0.0499, True), (0.0501, False)])
def test_copy_ending_just_inside_or_outside_the_band(miss, settled):
    for side in (1, -1):
        times, values = ramp(3e-6)
        values[-1] = 35e-9 * (1 + side * miss)
        entry = bank_step.last_entry(times, values, 35e-9)
        print(f"end {side * miss * 100:+.2f} %: entry {entry}")
        assert math.isfinite(entry) == settled


def test_late_overshoot_counts_as_last_entry():
    times = [0.0, EDGE, 2e-6, 10e-6, 11e-6, STOP]
    values = [15e-9, 15e-9, 35e-9, 35e-9 * 1.06, 35e-9, 35e-9]
    assert bank_step.last_entry(times, values, 35e-9) > 10e-6


@pytest.mark.parametrize("order", [(2e-6, 4e-6), (4e-6, 2e-6)])
def test_slowest_copy_in_both_orders(order):
    waves = [ramp(end) for end in order]
    times = waves[0][0]
    measured = bank_step.settling(times, [wave[1] for wave in waves], [35e-9, 35e-9])
    print(f"ends {order}: copy {measured.copy}, {measured.us:.3f} us")
    assert measured.copy == 1 + order.index(4e-6)
    assert measured.seconds == pytest.approx(bank_step.last_entry(times, ramp(4e-6)[1], 35e-9) - EDGE)


def test_slowest_copy_on_a_tie_is_the_first():
    # Copies 2 and 3 tie as the slowest, as the identical copies of an extracted bank do
    waves = [ramp(2e-6), ramp(4e-6), ramp(4e-6)]
    measured = bank_step.settling(GRID, [wave[1] for wave in waves], [35e-9] * 3)
    assert measured.copy == 2


def test_copy_that_never_settles_is_infinite_and_missed():
    times, values = ramp(3e-6)
    values[-1] = 40e-9
    measured = bank_step.settling(times, [ramp(3e-6)[1], values], [35e-9, 35e-9])
    found = figure("settling", measured.us)
    print(f"not settled: {bank_step.shown(measured.us)}, {found.result}")
    assert math.isinf(measured.us) and measured.copy == 2
    assert found.result == "missed" and found.target == "settles within the run"
    assert bank_step.shown(measured.us) == f"over {(STOP - EDGE) * 1e6:g} (not settled)"


def test_copy_that_never_moves_fails():
    times = [0.0, EDGE, STOP]
    with pytest.raises(BenchError, match="never left the band"):
        bank_step.last_entry(times, [35e-9, 35e-9, 35e-9], 35e-9)


def test_final_current_of_zero_fails():
    times, values = ramp(3e-6)
    with pytest.raises(BenchError, match="no relative band"):
        bank_step.last_entry(times, values, 0.0)


def test_copy_count_must_match_finals():
    times, values = ramp(3e-6)
    with pytest.raises(BenchError, match="1 copy waveforms against 2 final currents"):
        bank_step.settling(times, [values], [35e-9, 35e-9])
    with pytest.raises(BenchError, match="holds 9 samples against 10 times"):
        bank_step.settling(times, [values[:-1]], [35e-9])


# Waveforms and logs

@pytest.mark.parametrize("case,message", [
    ("step_missing.txt", "no waveform"),
    ("step_garbled.txt", "line 31 reads 'nanish', which is not a number"),
    ("step_short_row.txt", "line 41 holds 10 numbers, not 11"),
    ("step_truncated.txt", "spans 0 to 5e-05 s"),
    ("step_wrong_column.txt", "holds columns .* v\\(in\\), not a scale and"),
])
def test_missing_or_garbled_step_waveform_fails(case, message):
    with pytest.raises(BenchError, match=message):
        bank_step.read_step(CASES / case, 1.0)


def test_step_waveform_whose_time_does_not_rise_fails(tmp_path):
    lines = (CASES / "step_settled.txt").read_text().splitlines()
    lines[5], lines[6] = lines[6], lines[5]
    path = tmp_path / "swapped.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="the time column does not rise"):
        bank_step.read_step(path, 1.0)


def test_empty_or_one_row_waveform_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    with pytest.raises(BenchError, match="is empty"):
        bank_step.read_step(path, 1.0)
    path.write_text("\n".join((CASES / "step_settled.txt").read_text().splitlines()[:2]) + "\n")
    with pytest.raises(BenchError, match="holds 1 rows, fewer than 2"):
        bank_step.read_step(path, 1.0)


def test_infinite_value_in_a_waveform_fails(tmp_path):
    lines = (CASES / "step_settled.txt").read_text().splitlines()
    words = lines[10].split()
    words[2] = "inf"
    lines[10] = " ".join(words)
    path = tmp_path / "infinite.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="line 11 reads inf, which is not a finite number"):
        bank_step.read_step(path, 1.0)


def test_finals_read_from_the_log():
    assert bank_step.read_finals((CASES / "step_log.txt").read_text(), 1, 1.0) == pytest.approx([35e-9] * 10)


@pytest.mark.parametrize("case,message", [
    ("step_log_missing.txt", "no value for case1_final7"),
    ("step_log_garbled.txt", "case1_final4 reads '3.5.0E-08', which is not a number"),
    ("step_log_error.txt", "ngspice reported: Error: no such vector"),
])
def test_missing_or_garbled_final_fails(case, message):
    with pytest.raises(BenchError, match=message):
        bank_step.read_finals((CASES / case).read_text(), 1, 1.0)


def test_final_flowing_the_wrong_way_fails():
    with pytest.raises(BenchError, match="flows the wrong way"):
        bank_step.read_finals((CASES / "step_log.txt").read_text(), 1, -1.0)


def test_operating_points_read_from_the_log():
    results = bank_step.read_dc((CASES / "dc_log.txt").read_text())
    for case, (volts, worst) in results.items():
        print(f"{case.label}: IN {volts} V, worst copy {worst}")
    assert list(results) == [bank_step.DcCase(current) for current in bank_step.DC_NA]
    assert results[bank_step.DcCase(10.0)] == (pytest.approx(0.226), (pytest.approx(0.06), 10))
    assert results[bank_step.DcCase(25.0)] == (pytest.approx(0.299), (pytest.approx(-0.31), 4))
    assert results[bank_step.DcCase(100.0)] == (pytest.approx(0.468), (pytest.approx(0.42), 9))


@pytest.mark.parametrize("change,message", [
    (("dc2_copy3_na = 0.103\n", ""), "no value for dc2_copy3_na"),
    (("dc1_in_v = 0.226", "dc1_in_v = 0.2.26"), "dc1_in_v reads '0.2.26', which is not a number"),
    (("dc3_in_v = 0.468", "dc3_in_v = nan"), "dc3_in_v reads nan, which is not a finite number"),
    (("Note:", "Error: singular matrix\nNote:"), "ngspice reported: Error: singular matrix"),
])
def test_missing_or_garbled_operating_point_fails(change, message):
    text = (CASES / "dc_log.txt").read_text()
    assert change[0] in text
    with pytest.raises(BenchError, match=message):
        bank_step.read_dc(text.replace(*change))


# Worst copy error

@pytest.mark.parametrize("errors,picked", [
    ([0.1, -0.25, 0.2] + [0.0] * 7, (-0.25, 2)),
    ([0.1, 0.2, -0.25] + [0.0] * 7, (-0.25, 3)),
    ([0.3] + [0.0] * 8 + [-0.31], (-0.31, 10)),
    ([-0.31] + [0.0] * 8 + [0.3], (-0.31, 1)),
])
def test_worst_copy_in_both_orders(errors, picked):
    print(f"errors {errors}: worst {picked}")
    assert bank_step.worst_copy(errors) == picked


@pytest.mark.parametrize("errors,picked", [
    ([0.1, 0.25, -0.25] + [0.0] * 7, (0.25, 2)),
    ([0.1, -0.25, 0.25] + [0.0] * 7, (-0.25, 2)),
    ([0.302] * 10, (0.302, 1)),
])
def test_worst_copy_on_a_tie_is_the_first(errors, picked):
    assert bank_step.worst_copy(errors) == picked


def test_worst_copy_of_missing_or_garbled_errors_fails():
    with pytest.raises(BenchError, match="9 copy errors, not 10"):
        bank_step.worst_copy([0.0] * 9)
    with pytest.raises(BenchError, match="copy 10 has no finite error"):
        bank_step.worst_copy([0.0] * 9 + [float("nan")])


# Overshoot

@pytest.mark.parametrize("order", [(0.02, 0.06), (0.06, 0.02)])
def test_largest_overshoot_in_both_orders(order):
    waves = [bump(overshoot) for overshoot in order]
    found = bank_step.overshoot(waves[0][0], [wave[1] for wave in waves], [26e-9, 26e-9], 1e-9)
    assert found.copy == 1 + order.index(0.06)
    assert found.percent == pytest.approx(6.0)


def test_largest_overshoot_on_a_tie_is_the_first():
    waves = [bump(0.02), bump(0.06), bump(0.06)]
    found = bank_step.overshoot(waves[0][0], [wave[1] for wave in waves], [26e-9] * 3, 1e-9)
    assert found.copy == 2 and found.percent == pytest.approx(6.0)


def test_copy_that_never_passes_its_final_reads_negative():
    times = [0.0, EDGE, 2e-6, 3e-6, STOP]
    values = [25e-9, 25e-9, 25.9e-9, 25.99e-9, 25.99e-9]
    found = bank_step.overshoot(times, [values], [26e-9], 1e-9)
    print(f"first-order copy: {found.percent:.3f} %")
    assert found.percent == pytest.approx(-1.0)


def test_overshoot_of_the_wrong_sign_fails():
    times, values = bump(0.02)
    with pytest.raises(BenchError, match="copy 1 moves -1.000 nA on a 1.000 nA step"):
        bank_step.overshoot(times, [[-value for value in values]], [-26e-9], 1e-9)


def test_overshoot_not_ending_on_its_step_fails():
    times, values = bump(0.02)
    values[-1] = 26.06e-9
    with pytest.raises(BenchError, match="copy 1 ends outside 5 % of its step"):
        bank_step.overshoot(times, [values], [26e-9], 1e-9)


def test_overshoot_copy_count_must_match_finals():
    times, values = bump(0.02)
    with pytest.raises(BenchError, match="1 copy waveforms against 2 final currents"):
        bank_step.overshoot(times, [values], [26e-9, 26e-9], 1e-9)
    with pytest.raises(BenchError, match="holds 4 samples against 5 times"):
        bank_step.overshoot(times, [values[:-1]], [26e-9], 1e-9)


# Verdicts

@pytest.mark.parametrize("case,value,met", [
    ("200 nA", 0.301, True), ("200 nA", 0.3, True), ("200 nA", 0.299, False), ("25 nA", 0.05, True),
])
def test_pin_floor_holds_only_at_its_case(case, value, met):
    found = figure("pin", value, "ss_cold", case)
    print(f"pin {value} V at ss_cold, {case}: {found.result} against {found.target}")
    assert found.met == met
    assert found.result == ("printed" if case == "25 nA" else "met" if met else "missed")


def test_pin_floor_holds_only_at_ss_cold():
    assert figure("pin", 0.05, "ff_hot", "200 nA").result == "printed"


@pytest.mark.parametrize("condition,case,value,met", [
    ("ff_hot", "10 nA", 0.101, True), ("ff_hot", "10 nA", 0.1, True), ("ff_hot", "10 nA", 0.099, False),
    ("typ", "10 nA", 0.05, True), ("ff_hot", "25 nA", 0.05, True),
])
def test_gate_floor_holds_only_at_its_case(condition, case, value, met):
    found = figure("gate", value, condition, case, bank="nmos")
    print(f"gate {value} V at {condition}, {case}: {found.result} against {found.target}")
    assert found.met == met


@pytest.mark.parametrize("case,value,met", [
    ("25 nA", 0.299, True), ("25 nA", -0.299, True), ("25 nA", 0.3, True), ("25 nA", -0.3, True),
    ("25 nA", 0.301, False), ("25 nA", -0.301, False),
    ("200 nA", 2.0, True),
])
def test_copy_error_limit_holds_at_25_na(case, value, met):
    found = figure("copy", value, "slow", case, bank="nmos")
    print(f"copy error {value} nA at {case}: {found.result} against {found.target}")
    assert found.met == met


@pytest.mark.parametrize("kind,value", [("settling", 45.0), ("overshoot", 12.0), ("overshoot", -0.2)])
def test_settling_and_overshoot_are_printed(kind, value):
    found = figure(kind, value)
    assert found.met and found.result == "printed"


@pytest.mark.parametrize("kind,values,picked", [
    ("settling", (13.3, 33.7), 1), ("settling", (33.7, 13.3), 0),
    ("overshoot", (-0.1, 0.4), 1), ("overshoot", (0.4, -0.1), 0),
    ("settling", (13.3, math.inf), 1), ("settling", (math.inf, 13.3), 0),
])
def test_worst_in_both_orders(kind, values, picked):
    figures = [figure(kind, value, case=f"case {index}") for index, value in enumerate(values)]
    assert bank_step.worst(figures, kind).case == f"case {picked}"


def test_worst_on_a_tie_is_the_first():
    figures = [figure("settling", value, case=f"case {index}") for index, value in enumerate((5.0, 33.7, 33.7))]
    assert bank_step.worst(figures, "settling").case == "case 1"


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError, match="no overshoot figure"):
        bank_step.worst([figure("settling", 1.0)], "overshoot")


# Tables and collection

def test_table_reports_misses_and_failures():
    figures = [figure("settling", 13.3), figure("settling", math.inf, case="slow case"),
               figure("copy", 0.302, "slow", "25 nA", bank="nmos")]
    text = bank_step.document_text("command", bank_step.all_conditions()[:1], figures,
                                   ["step of the nmos bank at typ: no waveform"], 60.0, 2)
    print(text)
    assert text.startswith("# Plain bank step\n")
    assert "| pmos | typ | slow case | over 70 (not settled) | " in text and "| missed |" in text
    assert "- nmos, slow, 25 nA: copy 0.302 against within 0.3 nA." in text
    assert "## Failed runs" in text and "no waveform" in text


def test_collect_turns_results_into_figures():
    task = bank_step.Task(bank_step.BANKS["pmos"], condition("typ"))
    trace = ([0.0, STOP], [15e-9, 35e-9], 3)
    outcome = {
        bank_step.DcCase(200.0): (0.651, (-0.663, 2)),
        bank_step.StepCase(15.0, 35.0, 0.0): (bank_step.Settling(13.3e-6, 3), trace),
        bank_step.StepCase(15.0, 35.0, 0.5): (bank_step.Settling(15.8e-6, 1), trace),
        bank_step.StepCase(25.0, 26.0, 0.0): bank_step.Overshoot(0.004, 1),
    }
    figures, traces, failures = bank_step.collect([task], {task: outcome})
    print("\n".join(f"{found.kind} {found.case} {found.value} {found.detail}" for found in figures))
    assert [found.kind for found in figures] == ["pin", "copy", "settling", "settling", "overshoot"]
    assert figures[1].detail == "copy 2" and figures[2].value == pytest.approx(13.3)
    assert traces == {"typ": trace} and not failures


def test_nmos_bank_reads_its_in_as_the_gate_line():
    task = bank_step.Task(bank_step.BANKS["nmos"], condition("ff_hot"))
    figures, _, _ = bank_step.collect([task], {task: {bank_step.DcCase(10.0): (0.147, (0.25, 1))}})
    assert figures[0].kind == "gate" and figures[0].target == "at least 0.1 V"


def test_failed_run_is_a_failure():
    task = bank_step.Task(bank_step.BANKS["pmos"], condition("typ"))
    figures, traces, failures = bank_step.collect([task], {task: BenchError("no waveform")})
    assert not figures and not traces
    assert failures == ["step of the pmos bank at typ: no waveform"]


# Conditions

def test_seven_conditions_from_the_corners_and_crossings():
    chosen = bank_step.all_conditions()
    assert [found.name for found in chosen] == ["typ", "slow", "fast", "ss_cold", "ff_hot", "ff_wcs", "ss_bcs"]
    slow = chosen[1]
    assert (slow.process, slow.vdd, slow.temp, slow.res, slow.cap) == ("ss", 1.2, 125.0, "wcs", "wcs")
    cold = chosen[3]
    assert (cold.process, cold.vdd, cold.temp) == ("ss", 1.08, -40.0)


def test_unknown_condition_fails():
    with pytest.raises(BenchError, match="no condition warm"):
        bank_step.chosen_conditions("typ,warm", bank_step.all_conditions())


# Netlists

PLAIN = """* mirror_p10, extracted by Magic
.subckt mirror_p10 IN OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10
+ VDD
X0 OUT1 IN out1_p1_n1 VDD sg13_lv_pmos w=2u l=10u
C0 IN VDD 1e-15
.ends
"""


def write_netlist(folder, text=PLAIN, cell="mirror_p10"):
    path = Path(folder) / f"{cell}.spice"
    path.write_text(text)
    return path


def test_netlist_with_its_ports_reads(tmp_path):
    path = write_netlist(tmp_path)
    assert bank_step.netlist_path(tmp_path, "mirror_p10") == path.resolve()


@pytest.mark.parametrize("text,message", [
    (None, "no extracted netlist .*mirror_p10.spice"),
    (PLAIN.replace("OUT10\n+ VDD", "OUT10"), "mirror_p10 has ports IN OUT1 .* OUT10, not IN"),
    (PLAIN.replace("OUT1 OUT2", "OUT2 OUT1"), "mirror_p10 has ports IN OUT2 OUT1"),
    (PLAIN.replace(".subckt mirror_p10 ", ".subckt mirror_p10_array "), "defines no .subckt mirror_p10"),
    ("\x00\x9f garbled \x00\n", "defines no .subckt mirror_p10"),
])
def test_missing_misported_or_garbled_netlist_fails(tmp_path, text, message):
    if text is not None:
        write_netlist(tmp_path, text)
    with pytest.raises(BenchError, match=message):
        bank_step.netlist_path(tmp_path, "mirror_p10")


def test_missing_netlist_folder_or_bank_fails(tmp_path):
    with pytest.raises(BenchError, match="no netlist folder .*none"):
        bank_step.netlist_paths(tmp_path / "none")
    write_netlist(tmp_path)
    with pytest.raises(BenchError, match="no extracted netlist .*mirror_n10.spice"):
        bank_step.netlist_paths(tmp_path)


def test_missing_netlist_folder_exits_1(tmp_path, capsys):
    assert bank_step.main(["--netlists", str(tmp_path / "none"), "--out", str(tmp_path / "out")]) == 1
    assert "bank_step: ERROR no netlist folder" in capsys.readouterr().err


# Deck

def test_pmos_deck_holds_the_bench_circuit():
    pmos = bank_step.BANKS["pmos"]
    cases = bank_step.step_cases("typ", pmos)
    deck = bank_step.step_deck(pmos, condition("typ"), "/x/mirror_p10.spice", cases)
    for line in ("xbank in out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 vdd mirror_p10",
                 "iin in 0 dc 35n pwl(0 15n 1e-06 15n 1.01e-06 35n)", "vout10 out10 0 0.6",
                 "alter @iin[pwl] = [ 0 25n 1e-06 25n 1.01e-06 26n ]", "alter cin c = 0.5p",
                 "let dc1_in_v = v(in)", "let dc2_copy1_na = (1 * i(vout1) - 25e-9) * 1e9",
                 "tran 1e-08 7.1e-05 0 1e-07", ".lib", "cap_typ", ".include /x/mirror_p10.spice"):
        assert line in deck
    assert "vsw" not in deck and "ibias" not in deck


def test_nmos_deck_sinks_its_copies():
    nmos = bank_step.BANKS["nmos"]
    deck = bank_step.step_deck(nmos, condition("slow"), "/x/mirror_n10.spice", bank_step.step_cases("slow", nmos))
    for line in ("xbank in out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 0 mirror_n10",
                 "iin vdd in dc 35n", "let dc4_copy10_na = (-1 * i(vout10) - 200e-9) * 1e9", "mos_ss", "cap_wcs"):
        assert line in deck
    assert "25n 1.01e-06 26n" not in deck


def test_deck_echoes_every_operating_point_figure():
    pmos = bank_step.BANKS["pmos"]
    deck = bank_step.step_deck(pmos, condition("typ"), "/x/a.spice", bank_step.step_cases("typ", pmos))
    names = bank_step.dc_names()
    assert len(names) == len(bank_step.DC_NA) * (bank_step.COPIES + 1)
    assert all(f"echo {name} = $&{name}" in deck for name in names)


@pytest.mark.parametrize("name,bank,count", [("typ", "pmos", 5), ("typ", "nmos", 3), ("slow", "pmos", 4),
                                              ("slow", "nmos", 2)])
def test_step_cases_of_each_bank(name, bank, count):
    cases = bank_step.step_cases(name, bank_step.BANKS[bank])
    print(f"{bank} at {name}: {', '.join(case.label for case in cases)}")
    assert len(cases) == count


# Runs

def test_runs_keep_to_the_job_count():
    lock, active, most = threading.Lock(), [0], [0]
    meeting = threading.Barrier(2, timeout=30)
    tasks = list(range(6))

    def worker(task):
        with lock:
            active[0] += 1
            most[0] = max(most[0], active[0])

        # Two workers must meet here, which only two parallel jobs allow
        if task < 2:
            meeting.wait()
        with lock:
            active[0] -= 1
        if task == 3:
            raise BenchError("run 3 failed")
        return task * 10

    class Named(int):
        label = "task"

    lines = []
    outcomes = bank_step.run_all([Named(task) for task in tasks], 2, worker, lines.append)
    print("\n".join(lines))
    assert most[0] == 2
    assert isinstance(outcomes[3], BenchError)
    assert sorted(value for value in outcomes.values() if not isinstance(value, BenchError)) == [0, 10, 20, 40, 50]
    assert sum("ERROR" in line for line in lines) == 1


def test_zero_jobs_fail():
    with pytest.raises(BenchError, match="--jobs must be 1 or more, not 0"):
        bank_step.run_all([], 0, lambda task: task)


def test_waveforms_of_an_earlier_run_are_cleared(tmp_path):
    (tmp_path / "step1.txt").write_text("old")
    (tmp_path / "run.log").write_text("old")
    bank_step.clear_waveforms(tmp_path, "step*.txt")
    assert not (tmp_path / "step1.txt").exists() and (tmp_path / "run.log").exists()


def test_run_with_a_garbled_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bank_step.spice, "run_log", lambda folder, deck, error: "dc1_in_v = 0.8\n")
    task = bank_step.Task(bank_step.BANKS["pmos"], condition("slow"))
    with pytest.raises(BenchError, match="the log: no value for dc1_copy1_na .*run.log"):
        bank_step.run_step(task, {"mirror_p10": "/x/mirror_p10.spice"}, tmp_path)


def test_run_without_its_waveform_fails(tmp_path, monkeypatch):
    log = (CASES / "dc_log.txt").read_text() + (CASES / "step_log.txt").read_text()
    monkeypatch.setattr(bank_step.spice, "run_log", lambda folder, deck, error: log)
    task = bank_step.Task(bank_step.BANKS["pmos"], condition("slow"))
    with pytest.raises(BenchError, match="case 1, 15 to 35 nA, 0 pF: no waveform .*step1.txt"):
        bank_step.run_step(task, {"mirror_p10": "/x/mirror_p10.spice"}, tmp_path)


def test_plot_is_written(tmp_path):
    times, currents = bank_step.read_step(CASES / "step_settled.txt", 1.0)
    path = tmp_path / "plot" / "bank_step.svg"
    bank_step.write_plot(path, {"typ": (times, currents[9], 10)})
    assert path.read_text().lstrip().startswith("<?xml")


@pytest.mark.parametrize("failures,misses,require_met,status", [
    ([], [], False, 0), ([], ["miss"], False, 0), ([], ["miss"], True, 1), (["failure"], [], False, 1),
    (["failure"], ["miss"], True, 1), ([], [], True, 0),
])
def test_exit_status(failures, misses, require_met, status):
    assert bank_step.exit_status(failures, misses, require_met) == status
