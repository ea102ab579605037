"""Switch leakage against temperature"""

import argparse
import csv
import math
import os
import re
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from currentmode import spice  # noqa: E402
from currentmode.records import switch_records  # noqa: E402

CELL = "switch_tg"
RECORD = switch_records()[0]

# Sweep conditions
SWEEP_PROCESSES = ("ss", "ff")
SWEEP_TEMPS = tuple(range(-40, 126, 15))
SWEEP_VDD = 1.2
NODE_V = 0.6

# Far side held near the node, for the dump node fallback
HOLD_OFFSETS_MV = (10, 50, 100, 200)

# Plot and CSV cases
CASES = {
    "across_1v2": "1.2 V across",
    "node_vss": "node at 0.6 V, far side at VSS",
    "node_vdd": "node at 0.6 V, far side at VDD",
}
COLUMNS = ("process", "vdd", "temp", "case", "ab_na", "ba_na", "worst_na", "worst_order")

# The hand check reads a table that ends in the size table's lengths and widths, at 1.2 V across
SIZING_REPORT = ROOT / "doc" / "sizing.md"
HAND_TOLERANCE = 0.15


class LeakageError(RuntimeError):
    """A run, a table or a file that the leakage study cannot use"""


@dataclass(frozen=True)
class Condition:
    process: str
    vdd: float
    temp: float

    @property
    def name(self):
        return f"{self.process}_{self.temp:g}C_{self.vdd:g}V"

    @property
    def label(self):
        return f"{self.process} {self.temp:g} C {self.vdd:g} V"


@dataclass(frozen=True)
class NodeCase:
    """Off switches on one node of the tree, each with its far side on a rail"""

    name: str
    count: int
    rail: str
    budget_na: float
    why: str


# Node sums of the plan's section Switches
NODE_CASES = (
    NodeCase("layer-3 node, sink side", 3, "vss", 0.2,
             "the unselected NMOS sink copies pull their drains down to VSS"),
    NodeCase("output node", 7, "vdd", 0.3,
             "the unselected PMOS output copies pull their drains up to VDD"),
)
BINDING = Condition("ss", 1.2, 125)
CROSSING = Condition("ff", 1.08, 125)
HAND_CONDITION = Condition("ff", 1.2, 125)
HAND_COUNT = 7


# Deck

def setups(vdd):
    """Return (name, A volts, B volts) for every instance of one deck

    A name ends in the order: ab puts the node or the high side on A, ba on B.
    """
    high, low = f"{vdd:g}", "0"
    node = f"{NODE_V:g}"
    entries = [("across_ab", high, low), ("across_ba", low, high),
               ("vss_ab", node, low), ("vss_ba", low, node),
               ("vdd_ab", node, high), ("vdd_ba", high, node)]
    for millivolts in HOLD_OFFSETS_MV:
        for sign, tag in ((1, "p"), (-1, "m")):
            far = f"{NODE_V + sign * millivolts / 1000:g}"
            entries += [(f"hold{millivolts}{tag}_ab", node, far), (f"hold{millivolts}{tag}_ba", far, node)]
    return entries


def value_names(vdd):
    return [f"{name}_{terminal}_na" for name, _, _ in setups(vdd) for terminal in ("a", "b")]


def deck(condition, netlist):
    """Deck of one condition, every instance off, printing the current into each terminal in nA"""
    lines = [f"Switch leakage, {condition.label}", "",
             "* Models and cell",
             f".lib cornerMOSlv.lib mos_{condition.process}",
             f".include {netlist}",
             f".temp {condition.temp:g}", "",
             "* Supply",
             f"vsupply vdd 0 {condition.vdd:g}"]
    for name, a_volts, b_volts in setups(condition.vdd):
        lines += ["", f"* {name}, EN at 0 V",
                  f"x{name} {name}_a {name}_b 0 vdd 0 {CELL}",
                  f"v{name}_a {name}_a 0 {a_volts}",
                  f"v{name}_b {name}_b 0 {b_volts}"]

    # A source delivers -i() into its node, which is the current into the switch
    lines += ["", ".control", "op"]
    for name, _, _ in setups(condition.vdd):
        for terminal in ("a", "b"):
            lines.append(f"let {name}_{terminal}_na = -i(v{name}_{terminal}) * 1e9")
    lines += [f"print {name}" for name in value_names(condition.vdd)]
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def read_values(text, vdd):
    """Return {name: nA} from one ngspice log, or raise LeakageError"""
    return spice.read_values(text, value_names(vdd), LeakageError)


def read_netlist(path):
    """Return the netlist's path once it holds the cell"""
    path = Path(path)
    if not path.is_file():
        raise LeakageError(f"no netlist {path}; build it with .venv/bin/python -m currentmode.schematic --cell {CELL}")
    if not re.search(rf"^\.subckt\s+{CELL}\b", path.read_text(), re.IGNORECASE | re.MULTILINE):
        raise LeakageError(f"{path} holds no subcircuit {CELL}")
    return path.resolve()


# Figures

def across(values, order):
    """Off current with 1.2 V across in one order, the larger of the two terminal currents

    The two differ by the junction leakage on each side, as in the switch_dc
    testbench. A's current wins a tie.
    """
    return max(abs(values[f"across_{order}_a_na"]), abs(values[f"across_{order}_b_na"]))


def at_node(values, setup, order):
    """Current at the node's terminal, which is A in order ab and B in order ba"""
    terminal = "a" if order == "ab" else "b"
    return abs(values[f"{setup}_{order}_{terminal}_na"])


def worst_order(ab, ba):
    """Return (order, value) of the larger of two orders; a tie goes to ab"""
    for value in (ab, ba):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise LeakageError(f"a leakage of {value!r} nA is no magnitude")
    return ("ab", ab) if ab >= ba else ("ba", ba)


def case_orders(values, case):
    """Return (ab, ba) of one plotted case"""
    if case == "across_1v2":
        return across(values, "ab"), across(values, "ba")
    setup = {"node_vss": "vss", "node_vdd": "vdd"}[case]
    return at_node(values, setup, "ab"), at_node(values, setup, "ba")


def hold_worst(values, millivolts):
    """Worst current at the node with the far side held millivolts above or below it

    Of the four cases, above and below in order ab and ba, the first wins a tie.
    """
    currents = [at_node(values, f"hold{millivolts}{tag}", order) for tag in ("p", "m") for order in ("ab", "ba")]
    return max(currents)


def node_sum(count, per_switch_na):
    if not isinstance(count, int) or count < 1:
        raise LeakageError(f"a node holds at least one switch, not {count!r}")
    return count * per_switch_na


def meets(value_na, budget_na):
    """True when a node sum is within its budget"""
    if not math.isfinite(value_na) or value_na < 0:
        raise LeakageError(f"a node sum of {value_na!r} nA is no magnitude")
    return value_na <= budget_na


# Hand check

def table_value(text, heading, width_um, length_um):
    """Return one entry of a table in the sizing study's section Off current

    heading names the table, as "NMOS at ff_125". The row is the width and the
    column the length, both in um.
    """
    section = re.search(r"^## Off current\s*$(.*?)(?=^## |\Z)", text, re.MULTILINE | re.DOTALL)
    if not section:
        raise LeakageError("the sizing study has no section Off current")
    block = re.search(rf"^{re.escape(heading)}:\s*$\s*((?:^\|.*\|\s*$\n?)+)", section[1], re.MULTILINE)
    if not block:
        raise LeakageError(f"the section Off current has no table {heading}")
    rows = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in block[1].strip().splitlines()]
    header, body = rows[0], rows[2:]

    # Find the column of the length
    column = None
    for index, cell in enumerate(header[1:], start=1):
        match = re.fullmatch(r"L ([0-9.]+)", cell)
        if not match:
            raise LeakageError(f"table {heading}: column '{cell}' is no length")
        if math.isclose(float(match[1]), length_um):
            column = index
    if column is None:
        raise LeakageError(f"table {heading} has no column L {length_um:g}")

    # Find the row of the width
    for row in body:
        try:
            width = float(row[0])
        except ValueError:
            raise LeakageError(f"table {heading}: row '{row[0]}' is no width") from None
        if math.isclose(width, width_um):
            if len(row) != len(header):
                raise LeakageError(f"table {heading}: row W {width_um:g} has {len(row)} cells, not {len(header)}")
            try:
                value = float(row[column])
            except ValueError:
                raise LeakageError(f"table {heading}: W {width_um:g} L {length_um:g} reads '{row[column]}'") from None
            if not math.isfinite(value) or value < 0:
                raise LeakageError(f"table {heading}: W {width_um:g} L {length_um:g} reads {value}")
            return value
    raise LeakageError(f"table {heading} has no row W {width_um:g}")


def hand_sum(text, condition_name, count, record=RECORD):
    """Sum of count switches from the table, each its NMOS and its PMOS at 1.2 V across"""
    nmos = table_value(text, f"NMOS at {condition_name}", record.nmos.unit_width_um, record.nmos.unit_length_um)
    pmos = table_value(text, f"PMOS at {condition_name}", record.pmos.unit_width_um, record.pmos.unit_length_um)
    return count * (nmos + pmos), nmos, pmos


def hand_agrees(hand_na, simulated_na, tolerance=HAND_TOLERANCE):
    """Return (ratio, True when the simulation is within tolerance of the hand sum)"""
    if not hand_na > 0:
        raise LeakageError(f"a hand sum of {hand_na!r} nA cannot be compared")
    ratio = simulated_na / hand_na
    return ratio, abs(ratio - 1) <= tolerance


# Runs

def run(condition, netlist, work):
    """Run one condition and return its values"""
    folder = Path(work) / condition.name
    return spice.run_deck(folder, deck(condition, netlist), value_names(condition.vdd), LeakageError)


def sweep_rows(results):
    rows = []
    for condition, values in results.items():
        for case in CASES:
            ab, ba = case_orders(values, case)
            order, worst = worst_order(ab, ba)
            rows.append(dict(process=condition.process, vdd=f"{condition.vdd:g}", temp=f"{condition.temp:g}",
                             case=case, ab_na=f"{ab:.6g}", ba_na=f"{ba:.6g}", worst_na=f"{worst:.6g}",
                             worst_order=order))
    return rows


def write_csv(path, rows):
    """Write the whole table under a temporary name, then move it into place"""
    partial = path.with_name(path.name + ".partial")
    with open(partial, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    os.replace(partial, path)


def write_plot(path, rows):
    """Plot the worst order of each case against temperature, on a log scale"""
    try:
        import matplotlib
    except ImportError:
        raise LeakageError("matplotlib is not installed; run the script with .venv/bin/python") from None
    matplotlib.use("svg")
    matplotlib.rcParams["svg.hashsalt"] = "switch_leakage"
    matplotlib.rcParams["svg.fonttype"] = "none"
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4.5))
    styles = {"ss": "-", "ff": "--"}
    colours = {"across_1v2": "tab:red", "node_vss": "tab:blue", "node_vdd": "tab:green"}
    for process in SWEEP_PROCESSES:
        for case, label in CASES.items():
            points = [(float(row["temp"]), float(row["worst_na"])) for row in rows
                      if row["process"] == process and row["case"] == case]
            if any(value <= 0 for _, value in points):
                raise LeakageError(f"{process} {case}: a leakage of zero cannot be drawn on a log scale")
            axes.plot(*zip(*points), styles[process], color=colours[case], marker="o", markersize=3,
                      label=f"{process}, {label}")
    axes.set_yscale("log")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Off current, worse order (nA)")
    axes.set_title(f"{CELL} off, EN at 0 V, VDD {SWEEP_VDD:g} V")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    partial = path.with_name(path.name + ".partial")
    figure.savefig(partial, format="svg", metadata={"Date": None})
    plt.close(figure)
    os.replace(partial, path)


def report(results, sizing_text):
    """Print the node sums, the fallback and the hand check, and return the binding failures"""
    failures = []

    # Node sums
    print(f"\nNode sums, node at {NODE_V:g} V, each switch in its worse order")
    for case in NODE_CASES:
        for condition in (BINDING, CROSSING):
            values = results[condition]
            _, per_switch = worst_order(at_node(values, case.rail, "ab"), at_node(values, case.rail, "ba"))
            total = node_sum(case.count, per_switch)
            verdict = "meets" if meets(total, case.budget_na) else "MISSES"
            kind = "binding" if condition == BINDING else "crossing"
            print(f"  {case.name}, {case.count} off, far side at {case.rail.upper()} ({case.why}), "
                  f"{condition.label}: {case.count} x {per_switch:.4g} = {total:.4g} nA, "
                  f"{verdict} {case.budget_na:g} nA ({kind})")
            if condition == BINDING and verdict != "meets":
                failures.append(f"{case.name} at {condition.label}")

    # Dump node fallback for the output node
    output = next(case for case in NODE_CASES if case.rail == "vdd")
    print(f"\nDump node fallback, {output.name}, far side held within an offset of the node")
    for condition in (BINDING, CROSSING):
        for millivolts in HOLD_OFFSETS_MV:
            total = node_sum(output.count, hold_worst(results[condition], millivolts))
            verdict = "meets" if meets(total, output.budget_na) else "misses"
            print(f"  {condition.label}, within {millivolts} mV: {total:.4g} nA, {verdict} {output.budget_na:g} nA")

    # Hand check
    hand, nmos, pmos = hand_sum(sizing_text, "ff_125", HAND_COUNT)
    values = results[HAND_CONDITION]
    _, per_switch = worst_order(across(values, "ab"), across(values, "ba"))
    simulated = node_sum(HAND_COUNT, per_switch)
    ratio, agrees = hand_agrees(hand, simulated)
    print(f"\nHand check, {HAND_COUNT} off switches with {SWEEP_VDD:g} V across at {HAND_CONDITION.label}")
    print(f"  table: {HAND_COUNT} x ({nmos:g} + {pmos:g}) = {hand:.4g} nA, simulation: {HAND_COUNT} x "
          f"{per_switch:.4g} = {simulated:.4g} nA, ratio {ratio:.3f}, "
          f"{'within' if agrees else 'OUTSIDE'} {HAND_TOLERANCE:.0%}")
    if not agrees:
        failures.append("hand check")
    return failures


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(
        description=f"Off leakage of {CELL} against temperature at ss and ff, the tree's node sums against "
                    "their budgets, and a hand check against the sizing study's off-current table. Exits 1 when "
                    "a run fails, a binding node sum at ss 125 C misses or the hand check disagrees. A miss at "
                    "the ff 125 C crossing is printed and does not change the exit status.")
    parser.add_argument("--netlist", default=f"build/spice/{CELL}.spice", help="schematic netlist of the cell")
    parser.add_argument("--out", default="build/switch_leakage", help="folder for the CSV and the runs")
    parser.add_argument("--plot", default="doc/switch_leakage.svg", help="SVG plot to write")
    parser.add_argument("--sizing", default=str(SIZING_REPORT), help="sizing study report with its Off current tables")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    csv_path = out / "leakage.csv"
    plot_path = Path(arguments.plot)

    try:
        # Check the inputs before anything runs
        netlist = read_netlist(arguments.netlist)
        sizing = Path(arguments.sizing)
        if not sizing.is_file():
            raise LeakageError(f"no sizing study report {sizing}")
        sizing_text = sizing.read_text()
        hand_sum(sizing_text, "ff_125", HAND_COUNT)
        if shutil.which("ngspice") is None:
            raise LeakageError("ngspice is not on the PATH")

        # Remove old results so that a failed run leaves none behind
        csv_path.unlink(missing_ok=True)
        plot_path.unlink(missing_ok=True)
        out.mkdir(parents=True, exist_ok=True)
        work = out / "runs"
        shutil.rmtree(work, ignore_errors=True)

        # Run every condition, one at a time
        conditions = [Condition(process, SWEEP_VDD, temp) for process in SWEEP_PROCESSES for temp in SWEEP_TEMPS]
        conditions += [condition for condition in (BINDING, CROSSING, HAND_CONDITION) if condition not in conditions]
        results = {}
        started = time.monotonic()
        for count, condition in enumerate(conditions, start=1):
            results[condition] = run(condition, netlist, work)
            print(f"switch_leakage: run {count}/{len(conditions)} {condition.label} "
                  f"({time.monotonic() - started:.1f} s)", file=sys.stderr, flush=True)

        # Write the sweep
        rows = sweep_rows({condition: results[condition] for condition in conditions if condition.vdd == SWEEP_VDD})
        write_csv(csv_path, rows)
        print(f"switch_leakage: wrote {csv_path} ({len(rows)} rows)", file=sys.stderr, flush=True)
        plot_path.parent.mkdir(parents=True, exist_ok=True)
        write_plot(plot_path, rows)
        print(f"switch_leakage: wrote {plot_path}", file=sys.stderr, flush=True)

        failures = report(results, sizing_text)
    except LeakageError as error:
        print(f"switch_leakage: error: {error}", file=sys.stderr)
        return 1
    if failures:
        print(f"switch_leakage: FAIL {', '.join(failures)}", file=sys.stderr)
        return 1
    print("switch_leakage: PASS, the binding node sums meet their budgets and the hand check agrees", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
