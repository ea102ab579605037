"""Bank step bench tests"""

import cmath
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


# Helpers

GRID = [0.0, EDGE, 1.5e-6, 2e-6, 2.5e-6, 3e-6, 3.5e-6, 4e-6, 5e-6, 31e-6]


def ramp(end_time, final=35e-9, start=15e-9):
    """A copy that leaves start at the edge and rises in a line to final at end_time, a point of GRID"""
    values = [start if when <= EDGE else final if when >= end_time
              else start + (final - start) * (when - EDGE) / (end_time - EDGE) for when in GRID]
    return list(GRID), values


def bump(overshoot, final=26e-9, start=25e-9):
    """A copy that passes its final current by a share of the step at 2 us and rests at final from 3 us"""
    return [0.0, EDGE, 2e-6, 3e-6, 31e-6], [start, start, final + (final - start) * overshoot, final, final]


def two_pole(frequency, gain=1000.0, first=100.0, second=200e3, turn=0.0):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second))) * cmath.exp(1j * math.radians(turn))


def sweep(turn=0.0, start=10.0, points=161, gain=1000.0):
    frequencies = [start * 10 ** (index / 20) for index in range(points)]
    values = [two_pole(frequency, gain, turn=turn) for frequency in frequencies]
    return frequencies, [value.real for value in values], [value.imag for value in values]


def exact_margin(gain=1000.0, first=100.0, second=200e3):
    """Phase margin of the two-pole loop, its crossover found by bisection"""
    low, high = first, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, gain, first, second)) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / first)) - math.degrees(math.atan(low / second))


def figure(kind, value, condition="typ", case="case"):
    return bank_step.Figure("pmos", condition, case, kind, value, "")


# Settling, slowest copy and last entry into 5 %

def test_fixture_step_settles_on_slowest_copy():
    times, currents = bank_step.read_step(CASES / "step_settled.txt", 1.0)
    measured = bank_step.settling(times, currents, [35e-9] * 10)
    print(f"step_settled.txt: {measured.us:.3f} us, copy {measured.copy}")

    # Copy 10 has the longest time constant, 1 us, and enters 5 % after 1 us times ln(20 / 1.75)
    assert measured.copy == 10
    assert measured.us == pytest.approx(math.log(20 / 1.75), abs=0.05)


def test_sink_fixture_reads_in_the_direction_of_flow():
    times, currents = bank_step.read_step(CASES / "step_sink.txt", -1.0)
    assert bank_step.settling(times, currents, [35e-9] * 10).copy == 10


def test_last_entry_interpolates_the_band_edge():
    times, values = [0.0, EDGE, 2e-6, 3e-6, 31e-6], [15e-9, 15e-9, 30e-9, 35e-9, 35e-9]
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
    times = [0.0, EDGE, 2e-6, 10e-6, 11e-6, 31e-6]
    values = [15e-9, 15e-9, 35e-9, 35e-9 * 1.06, 35e-9, 35e-9]
    assert bank_step.last_entry(times, values, 35e-9) > 10e-6


@pytest.mark.parametrize("order", [(2e-6, 4e-6), (4e-6, 2e-6)])
def test_slowest_copy_in_both_orders(order):
    waves = [ramp(end) for end in order]
    times = waves[0][0]
    measured = bank_step.settling(times, [wave[1] for wave in waves], [35e-9, 35e-9])
    assert measured.copy == 1 + order.index(4e-6)
    assert measured.seconds == pytest.approx(bank_step.last_entry(times, ramp(4e-6)[1], 35e-9) - EDGE)


def test_copy_that_never_settles_is_infinite_and_missed():
    times, values = ramp(3e-6)
    values[-1] = 40e-9
    measured = bank_step.settling(times, [ramp(3e-6)[1], values], [35e-9, 35e-9])
    assert math.isinf(measured.us) and measured.copy == 2
    assert figure("settling", measured.us).result == "missed"
    assert "not settled" in bank_step.shown(measured.us)


def test_copy_that_never_moves_fails():
    times = [0.0, EDGE, 31e-6]
    with pytest.raises(BenchError, match="never left the band"):
        bank_step.last_entry(times, [35e-9, 35e-9, 35e-9], 35e-9)


def test_copy_count_must_match_finals():
    times, values = ramp(3e-6)
    with pytest.raises(BenchError, match="final currents"):
        bank_step.settling(times, [values], [35e-9, 35e-9])
    with pytest.raises(BenchError, match="samples"):
        bank_step.settling(times, [values[:-1]], [35e-9])


@pytest.mark.parametrize("case,message", [
    ("step_missing.txt", "no waveform"),
    ("step_garbled.txt", "not a number"),
    ("step_short_row.txt", "holds 10 numbers"),
    ("step_truncated.txt", "spans"),
    ("loop_two_pole.txt", "holds columns"),
])
def test_missing_or_garbled_step_waveform_fails(case, message):
    with pytest.raises(BenchError, match=message):
        bank_step.read_step(CASES / case, 1.0)


def test_step_waveform_whose_time_does_not_rise_fails(tmp_path):
    lines = (CASES / "step_settled.txt").read_text().splitlines()
    lines[5], lines[6] = lines[6], lines[5]
    path = tmp_path / "swapped.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="does not rise"):
        bank_step.read_step(path, 1.0)


def test_finals_read_from_the_log():
    assert bank_step.read_finals((CASES / "step_log.txt").read_text(), 1, 1.0) == pytest.approx([35e-9] * 10)


@pytest.mark.parametrize("case,message", [
    ("step_log_missing.txt", "no value for case1_final7"),
    ("step_log_garbled.txt", "not a number"),
    ("step_log_error.txt", "ngspice reported"),
])
def test_missing_or_garbled_final_fails(case, message):
    with pytest.raises(BenchError, match=message):
        bank_step.read_finals((CASES / case).read_text(), 1, 1.0)


def test_final_flowing_the_wrong_way_fails():
    with pytest.raises(BenchError, match="wrong way"):
        bank_step.read_finals((CASES / "step_log.txt").read_text(), 1, -1.0)


# Phase margin and wrong sign

def test_fixture_loop_margin_matches_the_two_pole_loop():
    margin = bank_step.read_loop(CASES / "loop_two_pole.txt")
    print(f"loop_two_pole.txt: {margin}, exact {exact_margin():.3f}")
    assert margin.margin_deg == pytest.approx(exact_margin(), abs=0.3)
    assert margin.gain_db == pytest.approx(20 * math.log10(abs(two_pole(10.0))), abs=1e-6)


def test_margin_at_twice_and_half_the_gain():
    for factor in (2.0, 0.5):
        margin = bank_step.read_loop(CASES / "loop_two_pole.txt", factor)
        assert margin.margin_deg == pytest.approx(exact_margin(1000.0 * factor), abs=0.3)


@pytest.mark.parametrize("phase,fails", [(-0.1, False), (0.1, True), (-179.9, False), (179.9, True)])
def test_wrong_sign_just_inside_and_outside(phase, fails):
    # Turn the loop so that its wrapped phase at the crossing is the one asked for
    crossing = exact_margin() - 180
    frequencies, real, imaginary = sweep(phase - crossing)
    if fails:
        with pytest.raises(BenchError, match="wrong sign"):
            bank_step.loop_margin(frequencies, real, imaginary)
    else:
        assert bank_step.loop_margin(frequencies, real, imaginary).margin_deg == pytest.approx(180 + phase, abs=0.3)


def test_phase_near_minus_180_at_the_start_still_reads_its_margin():
    # A low extra pole pair turns the start near -180 degrees, as the bias copy's loop can
    frequencies, real, imaginary = sweep()
    extra = [1e4 * (1 + 1j * frequency / 50.0) ** 2 / (1 + 1j * frequency / 0.5) ** 2 for frequency in frequencies]
    turned = [complex(re, im) * factor for re, im, factor in zip(real, imaginary, extra)]
    margin = bank_step.loop_margin(frequencies, [value.real for value in turned], [value.imag for value in turned])
    print(f"start phase {margin.sign_phase_deg:.1f} degrees, margin {margin.margin_deg:.1f} degrees")
    assert margin.sign_phase_deg < -120
    assert margin.margin_deg == pytest.approx(exact_margin(), abs=1.0)


def test_fixture_loop_of_the_wrong_sign_fails():
    with pytest.raises(BenchError, match="wrong sign"):
        bank_step.read_loop(CASES / "loop_wrong_sign.txt")


def test_loop_below_unity_fails():
    frequencies, real, imaginary = sweep(gain=0.9)
    with pytest.raises(BenchError, match="no unity crossing"):
        bank_step.loop_margin(frequencies, real, imaginary)


def test_loop_above_unity_to_the_end_fails():
    frequencies, real, imaginary = sweep(points=40)
    with pytest.raises(BenchError, match="stays above unity"):
        bank_step.loop_margin(frequencies, real, imaginary)


@pytest.mark.parametrize("case,message", [
    ("loop_late_start.txt", "not 10 Hz"),
    ("loop_wrong_column.txt", "holds columns"),
    ("loop_missing.txt", "no waveform"),
    ("step_settled.txt", "holds columns"),
])
def test_missing_or_garbled_loop_waveform_fails(case, message):
    with pytest.raises(BenchError, match=message):
        bank_step.read_loop(CASES / case)


def test_empty_loop_fails():
    with pytest.raises(BenchError, match="empty"):
        bank_step.loop_margin([], [], [])


# Overshoot and its cross-check

def test_second_order_overshoot():
    # Damping 1/sqrt(2) gives 65.5 degrees and 4.32 % overshoot
    assert bank_step.second_order_overshoot(bank_step.second_order_margin(1 / math.sqrt(2))) == pytest.approx(4.32, abs=0.01)
    assert bank_step.second_order_overshoot(80.0) == 0.0


@pytest.mark.parametrize("margin", [0.0, -118.0, 90.0, 242.0])
def test_margin_outside_the_second_order_range_fails(margin):
    with pytest.raises(BenchError, match="no phase margin"):
        bank_step.second_order_overshoot(margin)


@pytest.mark.parametrize("order", [(0.02, 0.06), (0.06, 0.02)])
def test_largest_overshoot_in_both_orders(order):
    waves = [bump(overshoot) for overshoot in order]
    found = bank_step.overshoot(waves[0][0], [wave[1] for wave in waves], [26e-9, 26e-9], 1e-9)
    assert found.copy == 1 + order.index(0.06)
    assert found.percent == pytest.approx(6.0)


def test_overshoot_of_the_wrong_sign_fails():
    times, values = bump(0.02)
    with pytest.raises(BenchError, match="moves"):
        bank_step.overshoot(times, [[-value for value in values]], [-26e-9], 1e-9)


def test_overshoot_not_ending_on_its_step_fails():
    times, values = bump(0.02)
    values[-1] = 26.06e-9
    with pytest.raises(BenchError, match="ends outside"):
        bank_step.overshoot(times, [values], [26e-9], 1e-9)


@pytest.mark.parametrize("offset,agrees", [(3.49, True), (3.51, False), (-3.49, True), (-3.51, False)])
def test_cross_check_just_inside_and_outside_the_tolerance(offset, agrees):
    predicted = bank_step.second_order_overshoot(62.0)
    check = bank_step.cross_check(predicted + offset, 62.0, 48.0, 74.0)
    print(f"offset {offset}: {check}")
    assert check.agrees == agrees
    assert (check.result == "passed") == agrees


def test_factor_two_in_gain_is_caught():
    # The study's PMOS loop at typ, 62.1 degrees and 4.8 % overshoot, measured at twice and half the gain
    assert bank_step.cross_check(4.8, 62.1, 48.2, 73.9).result == "passed"
    assert not bank_step.cross_check(4.8, 48.2, 35.0, 62.1).agrees
    assert not bank_step.cross_check(4.8, 73.9, 62.1, 82.0).agrees


def test_blind_cross_check_fails():
    # Near 75 degrees half the gain predicts no overshoot, within the tolerance of the measured 1 %
    check = bank_step.cross_check(1.0, 75.0, 66.0, 82.0)
    assert check.agrees and not check.sharp
    assert check.result.startswith("failed, blind")


# Verdicts and tables

@pytest.mark.parametrize("kind,value,met", [
    ("settling", 0.799, True), ("settling", 0.801, False),
    ("margin", 60.01, True), ("margin", 59.99, False),
])
def test_figure_just_inside_and_outside_its_target(kind, value, met):
    assert figure(kind, value).met == met
    assert figure(kind, value).result == ("met" if met else "missed")


@pytest.mark.parametrize("condition,case,value,met", [
    ("ss_cold", "200 nA", 0.301, True), ("ss_cold", "200 nA", 0.299, False),
    ("ss_cold", "25 nA", 0.05, True), ("ff_hot", "200 nA", 0.05, True),
])
def test_pin_floor_holds_only_at_its_case(condition, case, value, met):
    found = bank_step.Figure("pmos", condition, case, "pin", value, "")
    print(f"pin {value} V at {condition}, {case}: {found.result} against {found.target}")
    assert found.met == met


@pytest.mark.parametrize("case,value,met", [("100 nA", 99.9, True), ("100 nA", 100.1, False), ("200 nA", 150.0, True)])
def test_overhead_limit_holds_at_100_na(case, value, met):
    found = bank_step.Figure("pmos", "typ", case, "overhead", value, "")
    print(f"overhead {value} nA at {case}: {found.result} against {found.target}")
    assert found.met == met


@pytest.mark.parametrize("value,met", [(49.9, True), (50.1, False), (-49.9, True), (-50.1, False)])
def test_drain_within_its_limit_both_ways(value, met):
    assert bank_step.Figure("nmos", "typ", "25 nA", "drain", value, "").met == met


def test_step_deck_reads_pin_and_drain():
    typ = bank_step.all_conditions()[0]
    pmos, nmos = bank_step.BANKS["pmos"], bank_step.BANKS["nmos"]
    step = bank_step.step_deck(pmos, typ, "/x/a.spice", bank_step.step_cases("typ", pmos))
    assert "let dc3_drain_mv = (v(xbank.d) - v(sw)) * 1000" in step and "let dc1_pin_v = v(in)" in step
    assert "let dc3_overhead_na = (-i(vdd) - 100e-9 - i(vout1)" in step
    step = bank_step.step_deck(nmos, typ, "/x/a.spice", bank_step.step_cases("typ", nmos))
    assert "let dc2_drain_mv = (v(in) - v(sw)) * 1000" in step
    assert "let dc1_overhead_na = (-i(vdd) - 10e-9) * 1e9" in step


@pytest.mark.parametrize("value,met", [(0.499, True), (0.501, False)])
def test_nmos_bank_settles_against_the_bank_line(value, met):
    # The NMOS bank has no pin and takes the plan's 0.5 us for a bank
    found = bank_step.Figure("nmos", "typ", "case", "settling", value, "")
    print(f"nmos settling {value} us: {found.result} against {found.target}")
    assert found.met == met and found.target == "at most 0.5 us"


@pytest.mark.parametrize("kind,values,picked", [
    ("settling", (0.7, 2.1), 2.1), ("settling", (2.1, 0.7), 2.1),
    ("margin", (58.0, 66.0), 58.0), ("margin", (66.0, 58.0), 58.0),
])
def test_worst_in_both_orders(kind, values, picked):
    figures = [figure(kind, value, case=f"case {index}") for index, value in enumerate(values)]
    assert bank_step.worst(figures, kind).value == picked


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError, match="no margin"):
        bank_step.worst([figure("settling", 1.0)], "margin")


def test_table_reports_misses_and_failures():
    figures = [figure("settling", 0.5), figure("settling", 2.0, case="slow case"), figure("margin", 59.0)]
    checks = [("pmos", bank_step.cross_check(4.8, 62.1, 48.2, 73.9))]
    text = bank_step.document_text("command", bank_step.all_conditions()[:1], figures, checks,
                                   ["step of the nmos bank at typ: no waveform"], 60.0, 2)
    print(text)
    assert "| pmos | typ | slow case | 2.000 | " in text and "| missed |" in text
    assert "- pmos, typ, slow case: settling 2.000 against at most 0.8 us." in text
    assert "## Failed runs and checks" in text and "no waveform" in text


def test_failed_run_and_missing_cross_check_are_failures():
    conditions = {condition.name: condition for condition in bank_step.all_conditions()}
    task = bank_step.Task("step", bank_step.BANKS["pmos"], conditions["typ"])
    figures, checks, traces, failures = bank_step.collect([task], {task: BenchError("no waveform")})
    assert not figures and not checks
    assert any("no waveform" in failure for failure in failures)
    assert any("cross-check of the pmos bank" in failure for failure in failures)


# Conditions

def test_seven_conditions_from_the_corners_and_crossings():
    chosen = bank_step.all_conditions()
    assert [condition.name for condition in chosen] == ["typ", "slow", "fast", "ss_cold", "ff_hot", "ff_wcs", "ss_bcs"]
    slow = chosen[1]
    assert (slow.process, slow.vdd, slow.temp, slow.res, slow.cap) == ("ss", 1.2, 125.0, "wcs", "wcs")


def test_unknown_condition_fails():
    with pytest.raises(BenchError, match="no condition warm"):
        bank_step.chosen_conditions("typ,warm", bank_step.all_conditions())


# Netlists and decks

COMPOSITE = """* mirror_p10_buffered, extracted by Magic
.subckt mirror_p10_buffered IN OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 SW BIAS VDD VSS
X0 OUT1 G VDD VDD sg13_lv_pmos w=2u l=10u
X7 input_stage_0/VG VSS cap_cmim
+ w=14u l=14u
Cw0 IN VSS 1e-15
.ends
"""


def write_composite(folder, text=COMPOSITE):
    path = Path(folder) / "mirror_p10_buffered.spice"
    path.write_text(text)
    return path


def test_composite_capacitor_size(tmp_path):
    path = write_composite(tmp_path)
    assert bank_step.netlist_path(tmp_path, "mirror_p10_buffered") == path.resolve()
    assert bank_step.composite_capacitors(path, "mirror_p10_buffered") == [(14e-6, 14e-6, 1, False)]


@pytest.mark.parametrize("change,message", [
    (("X7 input_stage_0/VG VSS cap_cmim\n+ w=14u l=14u\n", ""), "holds no cap_cmim"),
    (("VSS cap_cmim", "GND cap_cmim"), "no plate on VSS"),
    (("w=14u l=14u", "w=14 l=14"), "size"),
    (("w=14u l=14u", "l=14u"), "no w and l"),
    (("w=14u", "w=14q"), "not a SPICE number"),
    ((".ends", "* cut short"), "no complete"),
])
def test_bad_composite_capacitor_fails(tmp_path, change, message):
    path = write_composite(tmp_path, COMPOSITE.replace(*change))
    with pytest.raises(BenchError, match=message):
        bank_step.composite_capacitors(path, "mirror_p10_buffered")


def test_missing_or_misported_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="no extracted netlist"):
        bank_step.netlist_path(tmp_path, "mirror_p10_buffered")
    write_composite(tmp_path, COMPOSITE.replace("SW BIAS", "BIAS SW"))
    with pytest.raises(BenchError, match="has ports"):
        bank_step.netlist_path(tmp_path, "mirror_p10_buffered")
    write_composite(tmp_path, COMPOSITE.replace("mirror_p10_buffered IN", "mirror_p10 IN"))
    with pytest.raises(BenchError, match="defines no"):
        bank_step.netlist_path(tmp_path, "mirror_p10_buffered")


def test_decks_hold_the_bench_circuit():
    typ = bank_step.all_conditions()[0]
    pmos, nmos = bank_step.BANKS["pmos"], bank_step.BANKS["nmos"]
    step = bank_step.step_deck(pmos, typ, "/x/mirror_p10_buffered.spice", bank_step.step_cases("typ", pmos))
    assert "iin in 0 dc 35n pwl(0 15n 1e-06 15n 1.01e-06 35n)" in step
    assert "alter @iin[pwl] = [ 0 25n 1e-06 25n 1.01e-06 26n ]" in step
    assert "ibias bias 0 5n" in step and "cap_typ" in step
    assert len(bank_step.step_cases("slow", pmos)) == 4
    assert len(bank_step.step_cases("slow", nmos)) == 2

    loop = bank_step.loop_deck(pmos, typ, ["a", "b", "c"], [(14e-6, 14e-6, 2, False)], bank_step.loop_cases(pmos))
    for line in ("xstage in d vg bias trickle vdd 0 input_stage", "xcomp1_1 vg 0 cap_cmim w=1.4e-05 l=1.4e-05",
                 "xcomp1_2 vg 0 cap_cmim", "xbuffer d sw output trickle vdd 0 gate_buffer_p", "lbreak output g 1e9",
                 "xarray d g", "xdummy dummy_in output", "edummy dummy_in 0 d 0 1", "iin in 0 dc 10n"):
        assert line in loop

    loop = bank_step.loop_deck(nmos, typ, ["a", "b"], [], bank_step.loop_cases(nmos))
    assert "xbuffer in sw output bias vdd 0 gate_buffer_n" in loop and "iin vdd in dc 10n" in loop
    assert "ibias bias 0 1n" in loop and "input_stage" not in loop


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
    with pytest.raises(BenchError, match="--jobs"):
        bank_step.run_all([], 0, lambda task: task)


def test_missing_netlist_folder_exits_1(tmp_path, capsys):
    assert bank_step.main(["--netlists", str(tmp_path / "none"), "--out", str(tmp_path / "out")]) == 1
    assert "ERROR" in capsys.readouterr().err


def test_waveforms_of_an_earlier_run_are_cleared(tmp_path):
    (tmp_path / "step1.txt").write_text("old")
    (tmp_path / "loop1.txt").write_text("old")
    bank_step.clear_waveforms(tmp_path, "step*.txt")
    assert not (tmp_path / "step1.txt").exists() and (tmp_path / "loop1.txt").exists()


@pytest.mark.parametrize("failures,misses,require_met,status", [
    ([], [], False, 0), ([], ["miss"], False, 0), ([], ["miss"], True, 1), (["failure"], [], False, 1),
    (["failure"], ["miss"], True, 1), ([], [], True, 0),
])
def test_exit_status(failures, misses, require_met, status):
    assert bank_step.exit_status(failures, misses, require_met) == status


# Composite wiring on D and G

WIRED = """* wired
.subckt mirror_n10_buffered IN OUT1 G VSS
Cw0 IN VSS 3f
Cw1 G VSS 10f
Cw2 IN G 1f
.ends
"""
ARRAY = """.subckt mirror_n10_array IN G VSS
Cw0 IN VSS 1f
Cw1 G VSS 4f
.ends
"""
BUFFER = """.subckt gate_buffer_n D SW G VSS
Cw0 D VSS 0.5f
Cw1 G VSS 2f
.ends
"""


def wired_netlists(tmp_path, composite=WIRED):
    files = {"mirror_n10_buffered": composite, "mirror_n10_array": ARRAY, "gate_buffer_n": BUFFER}
    paths = {}
    for cell, text in files.items():
        paths[cell] = tmp_path / f"{cell}.spice"
        paths[cell].write_text(text)
    return paths


def test_composite_wiring_is_the_composite_less_its_parts(tmp_path):
    wire_d, wire_g = bank_step.composite_wiring(wired_netlists(tmp_path), bank_step.BANKS["nmos"])
    print(f"wires on D {wire_d * 1e15:.2f} fF and on G {wire_g * 1e15:.2f} fF")
    assert wire_d == pytest.approx(2.5e-15) and wire_g == pytest.approx(5e-15)


def test_composite_wiring_below_its_parts_fails(tmp_path):
    with pytest.raises(BenchError, match="less than its parts"):
        bank_step.composite_wiring(wired_netlists(tmp_path, WIRED.replace("Cw0 IN VSS 3f", "Cw0 IN VSS 0.1f")),
                                   bank_step.BANKS["nmos"])


def test_net_without_capacitor_and_garbled_value_fail(tmp_path):
    paths = wired_netlists(tmp_path, WIRED.replace("Cw1 G VSS 10f", "Cw1 G VSS tenf"))
    with pytest.raises(BenchError):
        bank_step.net_capacitance(paths["mirror_n10_buffered"], "mirror_n10_buffered", "g")
    with pytest.raises(BenchError, match="touches out1"):
        bank_step.net_capacitance(paths["mirror_n10_array"], "mirror_n10_array", "out1")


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


def test_worst_copy_of_missing_or_garbled_errors_fails():
    with pytest.raises(BenchError, match="9 copy errors"):
        bank_step.worst_copy([0.0] * 9)
    with pytest.raises(BenchError, match="no finite error"):
        bank_step.worst_copy([0.0] * 9 + [float("nan")])


@pytest.mark.parametrize("case,value,met", [("25 nA", 0.299, True), ("25 nA", -0.301, False), ("25 nA", 0.301, False),
                                            ("200 nA", 2.0, True)])
def test_copy_error_limit_holds_at_25_na(case, value, met):
    found = bank_step.Figure("nmos", "ff_hot", case, "copy", value, "copy 1")
    print(f"copy error {value} nA at {case}: {found.result} against {found.target}")
    assert found.met == met


@pytest.mark.parametrize("bank,condition,case,value,met", [
    ("nmos", "ff_hot", "10 nA", 0.101, True), ("nmos", "ff_hot", "10 nA", 0.099, False),
    ("nmos", "typ", "10 nA", 0.05, True), ("pmos", "ff_hot", "10 nA", 0.05, True),
])
def test_gate_floor_holds_only_for_the_nmos_bank_at_its_case(bank, condition, case, value, met):
    found = bank_step.Figure(bank, condition, case, "gate", value, "")
    print(f"gate {value} V for {bank} at {condition}, {case}: {found.result} against {found.target}")
    assert found.met == met
