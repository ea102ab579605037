"""Comparator over corners, crossings and bias"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from currentmode import spice  # noqa: E402
from currentmode.spice import MODELS, read_corners  # noqa: E402

# Conditions beyond the locked corners, and the plan's bias spread
DECK = ROOT / "benches" / "comparator_tr.sp"
CROSSINGS = (("ss_cold", "ss", 1.08, -40.0), ("ff_hot", "ff", 1.08, 125.0))
BIAS_NA = 25.0
BIAS_FACTORS = (0.54, 1.0, 2.26)
CASES = 4
SMALL = ("decision_1na_up_us", "decision_1na_down_us", "decision_3na_up_us", "decision_3na_down_us")
SINGLE = SMALL + ("select_ok", "static_trip_na", "static_peak_na")

# Limits: the specification's decision row, and the plan's layer share and starved current
DECISION_LIMIT_US = 5.0
TARGET_US = 0.8
STATIC_LIMIT_NA = 100.0



class CornerError(RuntimeError):
    """A run or a log that the table cannot use"""


@dataclass(frozen=True)
class Condition:
    name: str
    process: str
    vdd: float
    temp: float
    bias: float

    @property
    def label(self):
        return f"{self.name} ({self.process}, {self.vdd:g} V, {self.temp:g} C), bias x{self.bias:g}"


def conditions():
    """Every corner and crossing at every bias factor"""
    places = [(corner.name, corner.process, corner.vdd, corner.temp) for corner in read_corners()] + list(CROSSINGS)
    return [Condition(*place, factor) for place in places for factor in BIAS_FACTORS]


def deck_text(condition, netlist, deck=DECK):
    """comparator_tr at one condition, its own defaults taken out"""
    lines = Path(deck).read_text().splitlines()
    body = [line for line in lines[1:] if not re.match(r"\.param\s+(vdd|ibias)\s*=", line)]
    header = [f"Comparator at {condition.label}",
              f".lib {MODELS} mos_{condition.process}",
              f".temp {condition.temp:g}",
              f".include {netlist}",
              f".param vdd={condition.vdd:g}",
              f".param ibias={BIAS_NA * condition.bias:g}n"]
    return "\n".join(header + body) + "\n"


def read_figures(text):
    """Return the four decision times and every single figure of one log

    decision_us must be printed once a case, every other figure once.
    """
    counts = dict({"decision_us": CASES}, **{name: 1 for name in SINGLE})
    values = spice.read_counted(text, counts, CornerError)
    return values["decision_us"], {name: values[name][0] for name in SINGLE}


def verdicts(decisions, single):
    """Return the failures of one condition against the limits, as text

    The slowest of the decisions is judged, and the first of them on a tie,
    so that two equal decisions fail each limit once.
    """
    failures = []
    worst = max(decisions)
    if worst > DECISION_LIMIT_US:
        failures.append(f"decision {worst:.3f} us over the specification's {DECISION_LIMIT_US:g} us")
    if worst > TARGET_US:
        failures.append(f"decision {worst:.3f} us over the plan's {TARGET_US:g} us a layer")
    if single["select_ok"] != 1:
        failures.append("the output did not follow the select")
    if single["static_peak_na"] > STATIC_LIMIT_NA:
        failures.append(f"first inverter {single['static_peak_na']:.1f} nA over {STATIC_LIMIT_NA:g} nA")
    return failures


def run_condition(condition, netlist, work):
    """Run comparator_tr at one condition and return its figures"""
    folder = Path(work) / f"{condition.name}_x{condition.bias:g}"
    log = spice.run_log(folder, deck_text(condition, netlist), CornerError)
    try:
        return read_figures(log)
    except CornerError as error:
        raise CornerError(f"{error}; see {folder / 'run.log'}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/comparator_corners.py",
                                     description="Run comparator_tr at the corners, the crossings and the bias spread.")
    parser.add_argument("--netlist", default="build/spice/comparator.spice", help="comparator netlist")
    parser.add_argument("--out", default="build/comparator_corners", help="folder for the runs")
    arguments = parser.parse_args(argv)
    netlist = Path(arguments.netlist).resolve()

    rows, failed = [], []
    try:
        if not netlist.is_file():
            raise CornerError(f"no netlist {netlist}")
        chosen = conditions()
        for index, condition in enumerate(chosen, 1):
            print(f"comparator_corners: run {index}/{len(chosen)} {condition.label}", flush=True)
            decisions, single = run_condition(condition, netlist, arguments.out)
            failures = verdicts(decisions, single)
            failed += [f"{condition.label}: {failure}" for failure in failures]
            small = " | ".join(f"{single[name]:.3f}" for name in SMALL)
            rows.append(f"| {condition.name} | {condition.bias:g} | {min(decisions):.3f} | {max(decisions):.3f} | {small} | "
                        f"{single['static_peak_na']:.1f} | {'yes' if single['select_ok'] == 1 else 'no'} |")
    except (CornerError, spice.SpiceError) as error:
        print(f"comparator_corners: ERROR {error}", file=sys.stderr)
        return 2

    # Table
    print()
    print("| Condition | Bias factor | Fastest 10 nA case (us) | Slowest 10 nA case (us) | 1 nA up (us) | 1 nA down (us) "
          "| 3 nA up (us) | 3 nA down (us) | First inverter, peak (nA) | Select right |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    print("\n".join(rows))
    print()
    for failure in failed:
        print(f"comparator_corners: FAIL {failure}")
    print(f"comparator_corners: {'PASS' if not failed else 'FAIL'} {len(rows)} conditions, every 10 nA decision within "
          f"{TARGET_US:g} us, the select right and the first inverter within {STATIC_LIMIT_NA:g} nA")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
