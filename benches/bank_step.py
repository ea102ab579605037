"""Plain bank step bench"""

import argparse
import math
import shutil
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from currentmode import spice  # noqa: E402
from currentmode.spice import MODELS, read_corners, subcircuit_ports  # noqa: E402
from crossings import CAPACITORS, RESISTORS, Condition, CrossingError  # noqa: E402
from crossings import conditions as crossing_conditions, limits_path, passive_corners  # noqa: E402

# Bench conditions
COPIES = 10
STEPS_NA = ((15.0, 35.0), (100.0, 200.0))
PIN_PF = (0.0, 0.5)
DC_NA = (10.0, 25.0, 100.0, 200.0)
BAND = 0.05

# Copy voltage
# The copies drain into 0.6 V, as in the copy rows of the sign-off. The
# comparator's switching point in the tree lies higher, at 0.81 to 0.88 V.
COPY_VOLTS = 0.6

# Small step for the overshoot
# A step of 1 nA at 25 nA keeps the bank in its small-signal range.
SMALL_STEP_NA = (25.0, 26.0)
OVERSHOOT_CONDITION = "typ"

# Transient timing
# The slowest copy, in the NMOS bank at slow, settles about 34 us after the
# edge of the 15 to 35 nA step, so each run lasts twice that after the edge.
# A largest time step of 100 ns moves no settling by more than 0.02 us
# against one of 20 ns, and takes half the run time of one of 50 ns.
EDGE_S = 1e-6
RISE_S = 10e-9
STOP_S = 71e-6
MAX_STEP_S = 100e-9

# Design targets
# The IN pin floor at 200 nA, the NMOS gate floor at 10 nA and the systematic
# copy error at 25 nA are design targets, tighter than any row of the sign-off.
PIN_FLOOR_V = 0.3
PIN_FLOOR_CASE = ("ss_cold", "200 nA")
GATE_FLOOR_V = 0.1
GATE_FLOOR_CASE = ("ff_hot", "10 nA")
COPY_LIMIT_NA = 0.3
COPY_CASE = "25 nA"


class BenchError(RuntimeError):
    """A run, a netlist, a waveform or a log that the bench cannot use"""


@dataclass(frozen=True)
class Bank:
    name: str
    cell: str
    rail: str
    sign: float
    pins_pf: tuple
    line: str

    @property
    def label(self):
        return f"{self.name} bank ({self.cell})"


# Cells and their ports in order
COPY_PORTS = tuple(f"OUT{copy}" for copy in range(1, COPIES + 1))
PORTS = {
    "mirror_p10": ("IN",) + COPY_PORTS + ("VDD",),
    "mirror_n10": ("IN",) + COPY_PORTS + ("VSS",),
}

# Banks
# The PMOS copies source current into their 0.6 V sources, and the NMOS
# copies sink it. Only the PMOS bank's IN is a pin of the tile, so only the
# PMOS bank takes the pin capacitance. Its IN is also its gate line, and the
# bench reads it as the pin. The NMOS bank's IN is read as its gate line.
BANKS = {
    "pmos": Bank("pmos", "mirror_p10", "vdd", 1.0, PIN_PF, "pin"),
    "nmos": Bank("nmos", "mirror_n10", "0", -1.0, (0.0,), "gate"),
}


@dataclass(frozen=True)
class StepCase:
    start_na: float
    end_na: float
    pin_pf: float

    @property
    def label(self):
        return f"{self.start_na:g} to {self.end_na:g} nA, {self.pin_pf:g} pF"


@dataclass(frozen=True)
class DcCase:
    current_na: float

    @property
    def label(self):
        return f"{self.current_na:g} nA"


@dataclass(frozen=True)
class Settling:
    seconds: float
    copy: int

    @property
    def us(self):
        return self.seconds * 1e6


@dataclass(frozen=True)
class Overshoot:
    percent: float
    copy: int


# Conditions

def all_conditions():
    """The three locked corners and the four crossings, by the crossings table's definitions"""
    try:
        path = limits_path()
        passives = passive_corners(path)
        locked = [Condition(corner.name, corner.process, corner.vdd, corner.temp, *passives[corner.name])
                  for corner in read_corners(path, BenchError)]
        return locked + crossing_conditions()
    except (CrossingError, spice.SpiceError) as error:
        raise BenchError(str(error)) from None


def chosen_conditions(names, available):
    """Return the named conditions in the order given, raising for an unknown name"""
    if names is None:
        return list(available)
    known = {condition.name: condition for condition in available}
    chosen = []
    for name in names.split(","):
        name = name.strip()
        if name not in known:
            raise BenchError(f"no condition {name}; the bench knows {', '.join(known)}")
        if known[name] not in chosen:
            chosen.append(known[name])
    if not chosen:
        raise BenchError("no condition chosen")
    return chosen


def step_cases(condition_name, bank):
    """The steps of every condition at the bank's pin capacitances, then the small step at its condition"""
    cases = [StepCase(start, end, pin) for start, end in STEPS_NA for pin in bank.pins_pf]
    if condition_name == OVERSHOOT_CONDITION:
        cases.append(StepCase(*SMALL_STEP_NA, 0.0))
    return cases


# Netlists

def netlist_path(folder, cell):
    """Return a cell's extracted netlist, raising for a missing file, subcircuit or other ports"""
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise BenchError(f"no extracted netlist {path}")
    ports = subcircuit_ports(path.read_text(errors="replace"), cell)
    if ports is None:
        raise BenchError(f"{path} defines no .subckt {cell}")
    if tuple(port.upper() for port in ports) != PORTS[cell]:
        raise BenchError(f"{path}: {cell} has ports {' '.join(ports)}, not {' '.join(PORTS[cell])}")
    return path.resolve()


def netlist_paths(folder):
    """Return {cell: netlist} of both banks, raising for a missing folder or netlist"""
    if not Path(folder).is_dir():
        raise BenchError(f"no netlist folder {folder}")
    return {cell: netlist_path(folder, cell) for cell in PORTS}


# Deck

def header(title, condition, netlist):
    lines = [f"{title} at {condition.label}",
             f".lib {MODELS} mos_{condition.process}",
             f".lib {RESISTORS} res_{condition.res}",
             f".lib {CAPACITORS} cap_{condition.cap}",
             f".temp {condition.temp:g}",
             f".include {netlist}",
             f".param vdd={condition.vdd:g}",
             ".option rshunt=1e13 reltol=1e-4 abstol=1e-15", "",
             "* Supply and copies",
             "vdd vdd 0 {vdd}"]
    lines += [f"vout{copy} out{copy} 0 {COPY_VOLTS:g}" for copy in range(1, COPIES + 1)]
    return lines


def control_start():
    """Stop rather than fall back on a transient operating point"""
    return ["", ".control",
            "* An optran step of 0 turns the transient operating point off, and",
            "* strict_errorhandling ends a failed operating point with exit status 1.",
            "set strict_errorhandling",
            "optran 1 1 1 0 10u 0",
            "set wr_singlescale",
            "set wr_vecnames"]


def input_source(bank, dc_na, wave=""):
    """The input current, drawn out of IN for the PMOS bank and pushed into IN for the NMOS bank"""
    nodes = "in 0" if bank.name == "pmos" else "vdd in"
    return f"iin {nodes} dc {dc_na:g}n{wave}"


def pulse(case):
    return f"0 {case.start_na:g}n {EDGE_S:g} {case.start_na:g}n {EDGE_S + RISE_S:g} {case.end_na:g}n"


def copy_vectors():
    return " ".join(f"i(vout{copy})" for copy in range(1, COPIES + 1))


def dc_names():
    """Names of the operating point figures in the log, IN and each copy's error at each input"""
    figures = ["in_v"] + [f"copy{copy}_na" for copy in range(1, COPIES + 1)]
    return [f"dc{index}_{figure}" for index in range(1, len(DC_NA) + 1) for figure in figures]


def step_deck(bank, condition, netlist, cases):
    """The operating points and every step case of one bank at one condition on its extracted netlist"""
    copies = " ".join(f"out{copy}" for copy in range(1, COPIES + 1))
    lines = header(f"Plain bank step, {bank.label}", condition, netlist)
    lines += ["", "* Bank and the input stepped at 1 us",
              f"xbank in {copies} {bank.rail} {bank.cell}",
              input_source(bank, cases[0].end_na, f" pwl({pulse(cases[0])})"),
              "cin in 0 0"]
    lines += control_start()
    for index, current in enumerate(DC_NA, 1):
        lines += ["", f"* IN and copy errors at {current:g} nA",
                  f"alter iin dc = {current:g}n",
                  "op",
                  f"let dc{index}_in_v = v(in)",
                  f"echo dc{index}_in_v = $&dc{index}_in_v"]
        for copy in range(1, COPIES + 1):
            lines += [f"let dc{index}_copy{copy}_na = ({bank.sign:g} * i(vout{copy}) - {current:g}e-9) * 1e9",
                      f"echo dc{index}_copy{copy}_na = $&dc{index}_copy{copy}_na"]
    for index, case in enumerate(cases, 1):
        lines += ["", f"* Case {index}, {case.label}",
                  f"echo running case {index}, {case.label}",
                  f"alter iin dc = {case.end_na:g}n",
                  f"alter @iin[pwl] = [ {pulse(case)} ]",
                  f"alter cin c = {case.pin_pf:g}p",
                  "* Final copy currents, from an operating point at the final input",
                  "op"]
        for copy in range(1, COPIES + 1):
            lines += [f"let case{index}_final{copy} = i(vout{copy})",
                      f"echo case{index}_final{copy} = $&case{index}_final{copy}"]
        lines += [f"tran {RISE_S:g} {STOP_S:g} 0 {MAX_STEP_S:g}",
                  f"wrdata step{index}.txt {copy_vectors()}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Log and waveforms

def read_dc(log):
    """Return {DcCase: (IN in V, (worst copy error in nA, its copy))} from the log"""
    values = spice.read_values(log, dc_names(), BenchError)
    results = {}
    for index, current in enumerate(DC_NA, 1):
        errors = [values[f"dc{index}_copy{copy}_na"] for copy in range(1, COPIES + 1)]
        results[DcCase(current)] = (values[f"dc{index}_in_v"], worst_copy(errors))
    return results


def read_waveform(path, names, rows=2):
    """Return {column: [values]} of a wrdata file with one scale column and the named columns

    A missing file, other column names, a short or long row, a number that
    does not read, a scale that does not rise, or fewer rows than asked for
    raises BenchError.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no waveform {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{path} is empty")
    found = [word.lower() for word in lines[0]]
    wanted = [name.lower() for name in names]
    if found[1:] != wanted:
        raise BenchError(f"{path} holds columns {' '.join(found)}, not a scale and {' '.join(wanted)}")
    columns = {name: [] for name in found}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(found):
            raise BenchError(f"{path} line {number} holds {len(words)} numbers, not {len(found)}")
        for name, word in zip(found, words):
            try:
                value = float(word)
            except ValueError:
                raise BenchError(f"{path} line {number} reads '{word}', which is not a number") from None
            if not math.isfinite(value):
                raise BenchError(f"{path} line {number} reads {word}, which is not a finite number")
            columns[name].append(value)
    scale = columns[found[0]]
    if len(scale) < rows:
        raise BenchError(f"{path} holds {len(scale)} rows, fewer than {rows}")
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise BenchError(f"{path}: the {found[0]} column does not rise")
    return columns


def read_step(path, sign, stop=STOP_S):
    """Return the time and the ten copy currents, in the direction they flow, of one step waveform"""
    names = [f"i(vout{copy})" for copy in range(1, COPIES + 1)]
    columns = read_waveform(path, names)
    times = columns["time"]

    # A run cut short ends before its stop time
    if times[0] != 0 or abs(times[-1] - stop) > 1e-3 * stop:
        raise BenchError(f"{path} spans {times[0]:g} to {times[-1]:g} s, not 0 to {stop:g} s")
    return times, [[sign * value for value in columns[name]] for name in names]


def read_finals(log, index, sign):
    """Return the ten final copy currents of one case from the log"""
    names = [f"case{index}_final{copy}" for copy in range(1, COPIES + 1)]
    values = spice.read_values(log, names, BenchError)
    finals = [sign * values[name] for name in names]
    if any(value <= 0 for value in finals):
        raise BenchError(f"case {index} has a final copy current of {min(finals):g} A, which flows the wrong way")
    return finals


# Measurements

def worst_copy(errors):
    """Return the copy error of largest size with its sign, and its copy number, the first on a tie"""
    if len(errors) != COPIES:
        raise BenchError(f"{len(errors)} copy errors, not {COPIES}")
    pick = 0
    for index, error in enumerate(errors):
        if not math.isfinite(error):
            raise BenchError(f"copy {index + 1} has no finite error")
        if abs(error) > abs(errors[pick]):
            pick = index
    return errors[pick], pick + 1


def crossing_time(times, values, index, level):
    """Time at which the line from sample index to index + 1 passes level"""
    start, end = values[index], values[index + 1]
    if end == start:
        return times[index + 1]
    share = (level - start) / (end - start)
    return times[index] + share * (times[index + 1] - times[index])


def last_entry(times, current, final, edge=EDGE_S, band=BAND):
    """Time at which one copy last enters the band of its final current

    A copy still outside the band at the end has not settled within the run,
    and its time is infinite. A copy that never left the band after the edge
    and was inside before it raises BenchError.
    """
    if final == 0:
        raise BenchError("a final current of zero has no relative band")
    errors = [abs(value / final - 1) for value in current]
    if errors[-1] > band:
        return math.inf
    outside = [index for index, error in enumerate(errors) if error > band]
    if not outside or times[outside[-1]] < edge:
        raise BenchError("a copy never left the band after the edge, so the step did not reach it")
    return crossing_time(times, errors, outside[-1], band)


def settling(times, currents, finals, edge=EDGE_S, band=BAND):
    """Time from the edge until the slowest copy last enters the band, and that copy, the first on a tie"""
    if len(currents) != len(finals) or not currents:
        raise BenchError(f"{len(currents)} copy waveforms against {len(finals)} final currents")
    slowest = None
    for copy, (current, final) in enumerate(zip(currents, finals), 1):
        if len(current) != len(times):
            raise BenchError(f"copy {copy} holds {len(current)} samples against {len(times)} times")
        entry = last_entry(times, current, final, edge, band)
        if slowest is None or entry > slowest.seconds:
            slowest = Settling(entry, copy)
    return Settling(slowest.seconds - edge, slowest.copy)


def value_at(times, values, when):
    """Linear interpolation of a waveform at one time within it"""
    if not times[0] <= when <= times[-1]:
        raise BenchError(f"{when:g} s lies outside the waveform")
    for index in range(len(times) - 1):
        if times[index] <= when <= times[index + 1]:
            share = (when - times[index]) / (times[index + 1] - times[index])
            return values[index] + share * (values[index + 1] - values[index])
    return values[-1]


def overshoot(times, currents, finals, step, edge=EDGE_S, band=BAND):
    """Largest overshoot of the copies against the step, in percent, and its copy, the first on a tie

    Each copy must move by its final current less its current at the edge,
    in the direction of the step and within half of it to either side, and
    end within the band of the step size. A copy that never passes its final
    current reads a negative overshoot.
    """
    if len(currents) != len(finals) or not currents:
        raise BenchError(f"{len(currents)} copy waveforms against {len(finals)} final currents")
    largest = None
    for copy, (current, final) in enumerate(zip(currents, finals), 1):
        if len(current) != len(times):
            raise BenchError(f"copy {copy} holds {len(current)} samples against {len(times)} times")
        start = value_at(times, current, edge)
        moved = final - start
        if not 0.5 * step <= moved <= 1.5 * step:
            raise BenchError(f"copy {copy} moves {moved * 1e9:.3f} nA on a {step * 1e9:.3f} nA step")
        if abs(current[-1] - final) > band * abs(moved):
            raise BenchError(f"copy {copy} ends outside {band * 100:g} % of its step")
        peak = max(value for when, value in zip(times, current) if when >= edge)
        percent = (peak - final) / moved * 100
        if largest is None or percent > largest.percent:
            largest = Overshoot(percent, copy)
    return largest


# Verdicts

@dataclass(frozen=True)
class Figure:
    bank: str
    condition: str
    case: str
    kind: str
    value: float
    detail: str

    @property
    def limited(self):
        """True for a figure that one of the design targets holds"""
        if self.kind == "pin":
            return (self.condition, self.case) == PIN_FLOOR_CASE
        if self.kind == "gate":
            return (self.condition, self.case) == GATE_FLOOR_CASE
        if self.kind == "copy":
            return self.case == COPY_CASE
        return False

    @property
    def met(self):
        """A settling must end within the run, and a limited figure within its limit"""
        if self.kind == "settling":
            return math.isfinite(self.value)
        if not self.limited:
            return True
        if self.kind == "pin":
            return self.value >= PIN_FLOOR_V
        if self.kind == "gate":
            return self.value >= GATE_FLOOR_V
        return abs(self.value) <= COPY_LIMIT_NA

    @property
    def target(self):
        if self.kind == "settling":
            return "settles within the run"
        if not self.limited:
            return "printed"
        if self.kind == "pin":
            return f"at least {PIN_FLOOR_V:g} V"
        if self.kind == "gate":
            return f"at least {GATE_FLOOR_V:g} V"
        return f"within {COPY_LIMIT_NA:g} nA"

    @property
    def result(self):
        if not self.met:
            return "missed"
        return "met" if self.limited else "printed"


def worst(figures, kind):
    """The figure of one kind with the greatest value, the first on a tie"""
    chosen = [figure for figure in figures if figure.kind == kind]
    if not chosen:
        raise BenchError(f"no {kind} figure to judge")
    pick = chosen[0]
    for figure in chosen[1:]:
        if figure.value > pick.value:
            pick = figure
    return pick


def shown(value):
    """A figure as the table gives it, a copy that never settled as the run's length"""
    if math.isinf(value):
        return f"over {(STOP_S - EDGE_S) * 1e6:g} (not settled)"
    return f"{value:.3f}"


TABLE_TITLES = {"pin": ("IN pin (V)", "Input"),
                "gate": ("Gate line, IN (V)", "Input"),
                "copy": ("Worst copy error (nA)", "Copy"),
                "settling": ("Settling (us)", "Slowest copy"),
                "overshoot": ("Overshoot (%)", "Largest copy")}


def figure_table(figures, kind):
    title, extra = TABLE_TITLES[kind]
    lines = [f"| Bank | Condition | Case | {title} | {extra} | Target | Result |", "|---|---|---|---|---|---|---|"]
    lines += [f"| {figure.bank} | {figure.condition} | {figure.case} | {shown(figure.value)} | {figure.detail} | "
              f"{figure.target} | {figure.result} |" for figure in figures if figure.kind == kind]
    if len(lines) == 2:
        lines.append(f"| none | | | | | | no {kind} figure |")
    return lines


def document_text(command, chosen, figures, failures, seconds, jobs):
    lines = ["# Plain bank step", "",
             f"This file is written by `{command}`. The runs took {seconds / 60:.1f} minutes with at most {jobs} "
             f"ngspice {'process' if jobs == 1 else 'processes'} at a time.", "",
             "The bench steps the input of the extracted plain 10-copy banks mirror_p10 and mirror_n10 and reads "
             f"each copy's current into a source at {COPY_VOLTS:g} V. A figure with a target of printed is "
             "not judged.", "",
             "## Conditions", "",
             "| Condition | Transistors | VDD | Temperature | Resistors | Capacitors |", "|---|---|---|---|---|---|"]
    lines += [f"| {condition.name} | {condition.process} | {condition.vdd:g} V | {condition.temp:g} C | "
              f"{condition.res} | {condition.cap} |" for condition in chosen]
    lines += ["", "## IN pin and gate line", "",
              "Each figure is the voltage on IN against ground from an operating point at each input current. IN is "
              f"the reference's drain and the gate line of either bank. The PMOS bank's IN must stay at least "
              f"{PIN_FLOOR_V:g} V above ground at 200 nA at ss_cold, and the NMOS bank's at least "
              f"{GATE_FLOOR_V:g} V above VSS at 10 nA at ff_hot.", ""]
    lines += figure_table(figures, "pin") + [""] + figure_table(figures, "gate")
    lines += ["", "## Copy error", "",
              "Each copy's error is its current less the input current, and the table gives the copy of largest "
              f"error with its sign, the first copy on a tie. At 25 nA it must lie within {COPY_LIMIT_NA:g} nA.",
              ""]
    lines += figure_table(figures, "copy")
    lines += ["", "## Settling", "",
              f"Each figure is the time from the input's edge until the slowest of the ten copies last enters "
              f"{BAND * 100:g} % of its final current, the first copy on a tie. A copy still outside at the end "
              f"of the run, {(STOP_S - EDGE_S) * 1e6:g} us after the edge, is a miss.", ""]
    lines += figure_table(figures, "settling")
    lines += ["", "## Overshoot", "",
              f"Each figure is the largest overshoot of the copies on a {SMALL_STEP_NA[0]:g} to "
              f"{SMALL_STEP_NA[1]:g} nA step at {OVERSHOOT_CONDITION}, in percent of the step, the first copy on "
              "a tie. A negative figure is how far the copy's peak stays below its final current.", ""]
    lines += figure_table(figures, "overshoot")
    misses = [figure for figure in figures if not figure.met]
    lines += ["", "## Misses", ""]
    lines += [f"- {figure.bank}, {figure.condition}, {figure.case}: {figure.kind} {shown(figure.value)} against "
              f"{figure.target}." for figure in misses] or ["Every figure meets its target."]
    if failures:
        lines += ["", "## Failed runs", ""]
        lines += [f"- {failure}" for failure in failures]
    return "\n".join(lines) + "\n"


# Plot

def write_plot(path, traces):
    """Slowest copy of the PMOS bank's 15 to 35 nA step at 0 pF, one line a condition"""
    import matplotlib
    matplotlib.use("svg")
    from matplotlib import pyplot

    # Keep the file the same from run to run
    matplotlib.rcParams["svg.hashsalt"] = "bank_step"
    matplotlib.rcParams["svg.fonttype"] = "none"

    figure, axes = pyplot.subplots(figsize=(8, 4.5))
    for name, (times, current, copy) in traces.items():
        axes.plot([when * 1e6 for when in times], [value * 1e9 for value in current], label=f"{name}, copy {copy}")
    axes.set_xlim(0, STOP_S * 1e6)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Copy current (nA)")
    axes.set_title("PMOS bank, 15 to 35 nA step, 0 pF on IN, slowest copy")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, format="svg", metadata={"Date": None})
    pyplot.close(figure)


# Runs

@dataclass(frozen=True)
class Task:
    bank: Bank
    condition: Condition

    @property
    def label(self):
        return f"step of the {self.bank.name} bank at {self.condition.name}"

    @property
    def folder_name(self):
        return f"{self.condition.name}_{self.bank.name}_step"


def clear_waveforms(folder, pattern):
    """Remove the waveforms of an earlier run, so that a run that writes none cannot pass on them"""
    for stale in Path(folder).glob(pattern):
        stale.unlink()


def run_step(task, netlists, work):
    """Run the step deck of one bank and condition, and return {case: result}

    A DcCase gives IN and the worst copy error, a step gives its settling
    and the slowest copy's waveform, and the small step its overshoot.
    """
    folder = Path(work) / task.folder_name
    cases = step_cases(task.condition.name, task.bank)
    deck = step_deck(task.bank, task.condition, netlists[task.bank.cell], cases)
    clear_waveforms(folder, "step*.txt")
    log = spice.run_log(folder, deck, BenchError)
    label = "the log"
    try:
        results = read_dc(log)
        for index, case in enumerate(cases, 1):
            label = f"case {index}, {case.label}"
            finals = read_finals(log, index, task.bank.sign)
            times, currents = read_step(folder / f"step{index}.txt", task.bank.sign)
            if (case.start_na, case.end_na) == SMALL_STEP_NA:
                step = (case.end_na - case.start_na) * 1e-9
                results[case] = overshoot(times, currents, finals, step)
            else:
                measured = settling(times, currents, finals)
                results[case] = (measured, (times, currents[measured.copy - 1], measured.copy))
    except BenchError as error:
        raise BenchError(f"{label}: {error}; see {folder / 'run.log'}") from None
    return results


def run_all(tasks, jobs, worker, report=print):
    """Run worker(task) for every task with at most jobs at a time, and return {task: result or BenchError}"""
    if jobs < 1:
        raise BenchError(f"--jobs must be 1 or more, not {jobs}")
    outcomes = {}
    lock = threading.RLock()
    counter = [0]

    # Print whole lines from every thread
    def say(line):
        with lock:
            report(line)

    def timed(task):
        with lock:
            counter[0] += 1
            say(f"bank_step: run {counter[0]}/{len(tasks)} {task.label}")
        started = time.monotonic()
        return worker(task), time.monotonic() - started

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(timed, task): task for task in tasks}
        for future in as_completed(futures):
            task = futures[future]
            try:
                result, seconds = future.result()
            except (BenchError, spice.SpiceError) as error:
                outcomes[task] = BenchError(str(error))
                say(f"bank_step: ERROR {task.label}: {error}")
                continue
            outcomes[task] = result
            say(f"bank_step: {task.label} done in {seconds:.1f} s")
    return outcomes


# Command line

def collect(tasks, outcomes):
    """Turn run outcomes into figures, plot traces and failures, in the order of the tasks"""
    figures, traces, failures = [], {}, []
    for task in tasks:
        outcome = outcomes[task]
        if isinstance(outcome, BenchError):
            failures.append(f"{task.label}: {outcome}")
            continue
        bank, condition = task.bank.name, task.condition.name
        for case, result in outcome.items():
            if isinstance(case, DcCase):
                volts, (error, copy) = result
                figures.append(Figure(bank, condition, case.label, task.bank.line, volts, "at the input"))
                figures.append(Figure(bank, condition, case.label, "copy", error, f"copy {copy}"))
            elif isinstance(result, Overshoot):
                figures.append(Figure(bank, condition, case.label, "overshoot", result.percent,
                                      f"copy {result.copy}"))
            else:
                measured, trace = result
                figures.append(Figure(bank, condition, case.label, "settling", measured.us, f"copy {measured.copy}"))
                if bank == "pmos" and case == StepCase(*STEPS_NA[0], 0.0):
                    traces[condition] = trace
    return figures, traces, failures


def exit_status(failures, misses, require_met):
    """1 for a failed run or check, 1 for a miss only when every target is required, else 0"""
    if failures:
        return 1
    return 1 if require_met and misses else 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 benches/bank_step.py",
                                     description="Steps, IN and copy errors of the plain 10-copy banks on extracted "
                                                 "netlists.")
    parser.add_argument("--netlists", required=True, help="folder of extracted CELL.spice netlists")
    parser.add_argument("--out", required=True, help="folder for the runs")
    parser.add_argument("--conditions", help="comma-separated condition names, all seven when left out")
    parser.add_argument("--plot", help="SVG file of the PMOS bank's 15 to 35 nA step at each condition")
    parser.add_argument("--table", help="Markdown file of every figure")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time, each single-threaded")
    parser.add_argument("--require-met", action="store_true", help="exit 1 when a figure misses its target")
    arguments = parser.parse_args(argv)
    command = " ".join(["python3 benches/bank_step.py", *argv])
    started = time.monotonic()

    # Check the tools, conditions and netlists
    try:
        if shutil.which("ngspice") is None:
            raise BenchError("ngspice is not on the PATH")
        if arguments.jobs < 1:
            raise BenchError(f"--jobs must be 1 or more, not {arguments.jobs}")
        chosen = chosen_conditions(arguments.conditions, all_conditions())
        netlists = netlist_paths(arguments.netlists)
    except BenchError as error:
        print(f"bank_step: ERROR {error}", file=sys.stderr)
        return 1
    for cell, path in netlists.items():
        print(f"bank_step: {cell} from {path}", flush=True)

    # Run every deck
    tasks = [Task(bank, condition) for condition in chosen for bank in BANKS.values()]
    work = Path(arguments.out).resolve()
    outcomes = run_all(tasks, arguments.jobs, lambda task: run_step(task, netlists, work),
                       lambda line: print(line, flush=True))
    figures, traces, failures = collect(tasks, outcomes)
    seconds = time.monotonic() - started

    # Figures with their conditions
    for kind in TABLE_TITLES:
        print()
        print("\n".join(figure_table(figures, kind)))
    print()
    for kind in ("settling", "overshoot"):
        for bank in BANKS:
            mine = [figure for figure in figures if figure.bank == bank]
            if any(figure.kind == kind for figure in mine):
                pick = worst(mine, kind)
                print(f"bank_step: greatest {kind} of the {bank} bank {shown(pick.value)} at {pick.condition}, "
                      f"{pick.case}, {pick.detail}")
    misses = [figure for figure in figures if not figure.met]
    for figure in misses:
        print(f"bank_step: MISS {figure.bank} {figure.condition} {figure.case} {figure.kind} {shown(figure.value)}, "
              f"{figure.target}")
    for failure in failures:
        print(f"bank_step: FAILED {failure}")

    # Table and plot
    try:
        if arguments.table:
            Path(arguments.table).parent.mkdir(parents=True, exist_ok=True)
            Path(arguments.table).write_text(document_text(command, chosen, figures, failures, seconds,
                                                           arguments.jobs))
            print(f"bank_step: wrote {arguments.table}")
        if arguments.plot:
            if not traces:
                raise BenchError("no PMOS 15 to 35 nA step at 0 pF to plot")
            write_plot(arguments.plot, traces)
            print(f"bank_step: wrote {arguments.plot}")
    except (BenchError, OSError) as error:
        failures.append(str(error))
        print(f"bank_step: FAILED {error}")

    # Verdict
    verdict = "FAIL" if failures else ("MISS" if misses else "PASS")
    print(f"bank_step: {verdict} {len(tasks) - sum(isinstance(outcome, BenchError) for outcome in outcomes.values())} "
          f"of {len(tasks)} runs, {len(figures)} figures, {len(misses)} missed, {len(failures)} failed runs "
          f"in {seconds:.0f} s")
    return exit_status(failures, misses, arguments.require_met)


if __name__ == "__main__":
    sys.exit(main())
