"""Buffered bank step and loop bench"""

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
from crossings import CAPACITORS, RESISTORS, Condition, conditions as crossing_conditions  # noqa: E402
from crossings import limits_path, passive_corners  # noqa: E402
from mirror_table import MODELS, read_corners, subcircuit_ports  # noqa: E402

# Bench conditions
COPIES = 10
COPY_VOLTS = 0.6
SWITCH_VOLTS = 0.6
STEPS_NA = ((15.0, 35.0), (100.0, 200.0))
LOOP_NA = (10.0, 25.0, 200.0)
PIN_PF = (0.0, 0.5)
SMALL_STEP_NA = (25.0, 26.0)
DC_NA = (10.0, 25.0, 100.0, 200.0)
CHECK_CONDITION = "typ"
EDGE_S = 1e-6
RISE_S = 10e-9
STOP_S = 31e-6
MAX_STEP_S = 20e-9
BAND = 0.05

# Loop measurement
# The sweep starts at 10 Hz, 40 points a decade. The sign is read at the
# unity crossing, not at the start: the bias copy's own loop inside the
# buffer can turn the phase near -180 degrees at 10 Hz at a cold corner
# while the loop is stable and of the right sign (Gate buffer study,
# section Testbench).
SIGN_HZ = 10.0
STOP_HZ = 1e9
POINTS_PER_DECADE = 40

# Targets: the plan's settling budget, a bank's 0.5 us and the pin's 0.3 us, and the loop's margin
# Only the PMOS bank has an IN pin with its input stage. The NMOS bank's IN
# is fed by the PMOS bank's feed copy inside the tile, so it takes no pin
# capacitance and the bank's own 0.5 us.
SETTLE_TARGET_US = 0.8
BANK_TARGET_US = 0.5
MARGIN_TARGET_DEG = 60.0

# Pin and drain: the sizing study's 0.3 V on the pin at 200 nA at ss -40 C and
# 1.08 V, and the plan's 50 mV between the reference's drain and SW, where the
# copies' drains sit
PIN_FLOOR_V = 0.3
PIN_FLOOR_CASE = ("ss_cold", "200 nA")
DRAIN_LIMIT_MV = 50.0

# The buffer's current, with its bias copy and trickle, is at most 100 nA at
# 100 nA of input (the plan's section Inputs and banks). The bench reads the
# supply current less the input and the copies, so for the PMOS bank it also
# holds the input stage's current.
OVERHEAD_LIMIT_NA = 100.0
OVERHEAD_CASE = "100 nA"

# NMOS gate line at 10 nA at ff 125 C and 1.08 V, the sizing study's 0.1 V
# above VSS, which the buffer's output stage must reach
GATE_FLOOR_V = 0.1
GATE_FLOOR_CASE = ("nmos", "ff_hot", "10 nA")

# Systematic copy error at 25 nA, the plan's 0.3 nA (section Inputs and banks)
COPY_LIMIT_NA = 0.3
COPY_CASE = "25 nA"

# Overshoot cross-check tolerance, percentage points of the step
# A second-order loop with 62.1 degrees predicts 7.0 % overshoot, and with 59.7 degrees 9.0 %.
# The gate buffer study measured 4.8 % and 7.0 % on those loops at typ and 25 nA (Gate buffer
# study, section Results), 2.2 and 2.0 points below. Twice the loop gain divides the damping by
# 1.41 and predicts 19.9 % and 22.4 %, 15.1 and 15.4 points off. Half the loop gain predicts
# 0.1 % and 0.5 %, 4.7 and 6.5 points off. The study's circuits composed as the drawn cells give
# 63.1 degrees and 6.0 % (PMOS) and 60.3 degrees and 6.6 % (NMOS) here, 0.1 and 2.0 points from
# the prediction, while their measured loops at twice the gain predict 26.6 % and 29.9 % and at
# half the gain 0.0 %. 3.5 points passes all four loops and catches both factors. A loop of the
# wrong sign gives a margin outside 0 to 90 degrees, where the second-order loop predicts
# nothing, and fails. Each run also predicts the overshoot at twice and half its measured gain,
# and the check fails as blind when either lies within the tolerance of the measured overshoot.
OVERSHOOT_TOLERANCE = 3.5


class BenchError(RuntimeError):
    """A run, a netlist, a waveform or a log that the bench cannot use"""


@dataclass(frozen=True)
class Bank:
    name: str
    composite: str
    array: str
    buffer: str
    stage: str | None
    bias_na: float
    sign: float
    pins_pf: tuple
    settle_target_us: float

    @property
    def label(self):
        return f"{self.name} bank ({self.composite})"


# Cells and their ports in order
COPY_PORTS = tuple(f"OUT{copy}" for copy in range(1, COPIES + 1))
PORTS = {
    "mirror_p10_buffered": ("IN",) + COPY_PORTS + ("SW", "BIAS", "VDD", "VSS"),
    "mirror_n10_buffered": ("IN",) + COPY_PORTS + ("SW", "BIAS", "VDD", "VSS"),
    "mirror_p10_array": ("IN", "G") + COPY_PORTS + ("VDD",),
    "mirror_n10_array": ("IN", "G") + COPY_PORTS + ("VSS",),
    "gate_buffer_p": ("D", "SW", "G", "BIAS", "VDD", "VSS"),
    "gate_buffer_n": ("D", "SW", "G", "BIAS", "VDD", "VSS"),
    "input_stage": ("IN", "D", "VG", "BIAS", "TRICKLE", "VDD", "VSS"),
}

# The PMOS copies source current into their 0.6 V sources, the NMOS copies sink it
BANKS = {
    "pmos": Bank("pmos", "mirror_p10_buffered", "mirror_p10_array", "gate_buffer_p", "input_stage", 5.0, 1.0,
                 PIN_PF, SETTLE_TARGET_US),
    "nmos": Bank("nmos", "mirror_n10_buffered", "mirror_n10_array", "gate_buffer_n", None, 1.0, -1.0,
                 (0.0,), BANK_TARGET_US),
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
class LoopCase:
    current_na: float
    pin_pf: float

    @property
    def label(self):
        return f"{self.current_na:g} nA, {self.pin_pf:g} pF"


@dataclass(frozen=True)
class Settling:
    seconds: float
    copy: int

    @property
    def us(self):
        return self.seconds * 1e6


@dataclass(frozen=True)
class Margin:
    gain_db: float
    sign_phase_deg: float
    crossover_hz: float
    margin_deg: float


@dataclass(frozen=True)
class Overshoot:
    percent: float
    copy: int


@dataclass(frozen=True)
class CrossCheck:
    measured: float
    margin_deg: float
    predicted: float
    predicted_double: float
    predicted_half: float

    @property
    def agrees(self):
        return abs(self.measured - self.predicted) <= OVERSHOOT_TOLERANCE

    @property
    def sharp(self):
        """True when a factor 2 in loop gain either way would move the prediction past the tolerance"""
        return all(abs(self.measured - other) > OVERSHOOT_TOLERANCE
                   for other in (self.predicted_double, self.predicted_half))

    @property
    def result(self):
        if not self.agrees:
            return "failed, off by more than the tolerance"
        return "passed" if self.sharp else "failed, blind to a factor 2 in loop gain"


# Conditions

def all_conditions():
    """The three locked corners and the four crossings, by the crossings table's definitions"""
    path = limits_path()
    passives = passive_corners(path)
    locked = [Condition(corner.name, corner.process, corner.vdd, corner.temp, *passives[corner.name])
              for corner in read_corners(path)]
    return locked + crossing_conditions()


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
    """The steps of every condition at the bank's pin capacitances, then the small step of the cross-check"""
    cases = [StepCase(start, end, pin) for start, end in STEPS_NA for pin in bank.pins_pf]
    if condition_name == CHECK_CONDITION:
        cases.append(StepCase(*SMALL_STEP_NA, 0.0))
    return cases


def loop_cases(bank):
    return [LoopCase(current, pin) for pin in bank.pins_pf for current in LOOP_NA]


# Netlists

def spice_number(text):
    """Read a SPICE number with its scale suffix, raising BenchError on anything else"""
    scales = (("meg", 1e6), ("mil", 25.4e-6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6),
              ("m", 1e-3), ("k", 1e3), ("g", 1e9), ("t", 1e12))
    word = text.strip().lower()
    for suffix, scale in scales:
        if word.endswith(suffix):
            head, factor = word[:-len(suffix)], scale
            break
    else:
        head, factor = word, 1.0
    try:
        value = float(head) * factor
    except ValueError:
        raise BenchError(f"'{text}' is not a SPICE number") from None
    if not math.isfinite(value):
        raise BenchError(f"'{text}' is not a finite number")
    return value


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


def subcircuit_lines(text, cell):
    """Return the element lines of .subckt CELL, continuation lines joined"""
    lines, inside = [], False
    for line in text.replace("\r", "").replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
        elif keyword == ".ends":
            if inside:
                return lines
        elif inside:
            lines.append(words)
    raise BenchError(f"no complete .subckt {cell}")


def composite_capacitors(path, cell):
    """Return (width, length, count) of every cap_cmim in the composite, each from VG to VSS

    Each capacitor must have VSS on one plate. The loop deck puts the same
    capacitors from the input stage's VG to ground.
    """
    found = []
    for words in subcircuit_lines(Path(path).read_text(errors="replace"), cell):
        plain = [word for word in words if "=" not in word]
        if plain[-1].lower() != "cap_cmim":
            continue
        if len(plain) != 4:
            raise BenchError(f"{path}: cap_cmim {words[0]} has {len(plain) - 2} terminals, not 2")
        if "vss" not in (plain[1].lower(), plain[2].lower()):
            raise BenchError(f"{path}: cap_cmim {words[0]} has no plate on VSS")
        values = {}
        for word in words:
            if "=" in word:
                key, _, value = word.partition("=")
                values[key.lower()] = value
        if "w" not in values or "l" not in values:
            raise BenchError(f"{path}: cap_cmim {words[0]} gives no w and l")
        width, length = spice_number(values["w"]), spice_number(values["l"])
        count = spice_number(values.get("m", "1"))

        # A size outside 1 um to 1 mm is a unit that was read wrongly
        for size in (width, length):
            if not 1e-6 <= size <= 1e-3:
                raise BenchError(f"{path}: cap_cmim {words[0]} has a size of {size:g} m")
        if count < 1 or count != int(count):
            raise BenchError(f"{path}: cap_cmim {words[0]} has m={values['m']}")
        found.append((width, length, int(count), plain[1].lower() == "vss"))
    if not found:
        raise BenchError(f"{path}: {cell} holds no cap_cmim on VG")
    return found


def net_capacitance(path, cell, net):
    """Return the sum of the extracted capacitors of one cell that touch one net, in F"""
    total, found = 0.0, False
    for words in subcircuit_lines(Path(path).read_text(errors="replace"), cell):
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise BenchError(f"{path}: capacitor {words[0]} has no value")
        if net in (words[1].lower(), words[2].lower()):
            total += spice_number(words[3])
            found = True
    if not found:
        raise BenchError(f"{path}: no extracted capacitor of {cell} touches {net}")
    return total


def composite_wiring(netlists, bank):
    """Return the capacitance that the composite's own wires add to D and G, in F

    The loop deck composes the extracted parts, which leaves out the wires
    between them. Each figure is the composite's capacitance on the net
    less the parts' capacitances on their pins of that net.
    """
    drain = "d" if bank.stage else "in"
    parts_d = net_capacitance(netlists[bank.array], bank.array, "in") + \
        net_capacitance(netlists[bank.buffer], bank.buffer, "d")
    if bank.stage:
        parts_d += net_capacitance(netlists[bank.stage], bank.stage, "d")
    parts_g = net_capacitance(netlists[bank.array], bank.array, "g") + \
        net_capacitance(netlists[bank.buffer], bank.buffer, "g")
    wire_d = net_capacitance(netlists[bank.composite], bank.composite, drain) - parts_d
    wire_g = net_capacitance(netlists[bank.composite], bank.composite, "g") - parts_g
    for name, value in (("D", wire_d), ("G", wire_g)):
        if value < 0:
            raise BenchError(f"{bank.composite}: its wires on {name} read {value * 1e15:.2f} fF, less than its parts")
    return wire_d, wire_g


# Decks

def header(title, condition, netlists):
    lines = [f"{title} at {condition.label}",
             f".lib {MODELS} mos_{condition.process}",
             f".lib {RESISTORS} res_{condition.res}",
             f".lib {CAPACITORS} cap_{condition.cap}",
             f".temp {condition.temp:g}"]
    lines += [f".include {path}" for path in netlists]
    lines += [f".param vdd={condition.vdd:g}",
              ".option rshunt=1e13 reltol=1e-4 abstol=1e-15", "",
              "* Supply, switching point and copies",
              "vdd vdd 0 {vdd}",
              f"vsw sw 0 {SWITCH_VOLTS:g}"]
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


def step_deck(bank, condition, composite, cases):
    """Every step case of one bank at one condition on the extracted composite"""
    copies = " ".join(f"out{copy}" for copy in range(1, COPIES + 1))
    lines = header(f"Bank step, {bank.label}", condition, [composite])
    lines += ["", "* Bank, its bias and the input stepped at 1 us",
              f"xbank in {copies} sw bias vdd 0 {bank.composite}",
              f"ibias bias 0 {bank.bias_na:g}n",
              input_source(bank, cases[0].end_na, f" pwl({pulse(cases[0])})"),
              "cin in 0 0"]
    lines += control_start()
    drain = "v(xbank.d)" if bank.stage else "v(in)"
    # The PMOS copies draw their current from VDD, the NMOS copies from their own sources
    copies_sum = "".join(f" - i(vout{copy})" for copy in range(1, COPIES + 1)) if bank.name == "pmos" else ""
    for index, current in enumerate(DC_NA, 1):
        lines += ["", f"* Pin and reference drain at {current:g} nA",
                  f"alter iin dc = {current:g}n",
                  "op",
                  f"let dc{index}_pin_v = v(in)",
                  f"echo dc{index}_pin_v = $&dc{index}_pin_v",
                  f"let dc{index}_drain_mv = ({drain} - v(sw)) * 1000",
                  f"echo dc{index}_drain_mv = $&dc{index}_drain_mv",
                  f"let dc{index}_overhead_na = (-i(vdd) - {current:g}e-9{copies_sum}) * 1e9",
                  f"echo dc{index}_overhead_na = $&dc{index}_overhead_na",
                  f"let dc{index}_gate_v = v(xbank.g)",
                  f"echo dc{index}_gate_v = $&dc{index}_gate_v"]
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


def loop_deck(bank, condition, netlists, capacitors, cases, wiring=(0.0, 0.0)):
    """The buffer loop of one bank at one condition, broken between the buffer's G and the array's G

    A 1 GH inductor carries the operating point from the buffer's output to the
    array's gate line, and a 1 F capacitor drives the gate line with the AC
    source. A second array, its IN following the real one, loads the buffer's
    output as the real array would. wiring gives the composite's own wires on
    D and G, which sit on D and on the buffer's output.
    """
    copies = " ".join(f"out{copy}" for copy in range(1, COPIES + 1))
    rail = "vdd" if bank.name == "pmos" else "0"
    lines = header(f"Bank loop, {bank.label}", condition, netlists)
    if bank.stage:
        lines += ["", "* Input stage and the composite's capacitors on VG",
                  f"xstage in d vg bias trickle vdd 0 {bank.stage}"]
        for index, (width, length, count, vss_first) in enumerate(capacitors, 1):
            plates = "0 vg" if vss_first else "vg 0"
            lines += [f"xcomp{index}_{repeat} {plates} cap_cmim w={width:g} l={length:g}" for repeat in range(1, count + 1)]
        lines += [f"xbuffer d sw output trickle vdd 0 {bank.buffer}",
                  f"ibias bias 0 {bank.bias_na:g}n"]
        drain = "d"
    else:
        lines += ["", "* Buffer and its bias",
                  f"xbuffer in sw output bias vdd 0 {bank.buffer}",
                  f"ibias bias 0 {bank.bias_na:g}n"]
        drain = "in"
    lines += ["", "* Array on the broken gate line, and a second array loading the buffer",
              f"xarray {drain} g {copies} {rail} {bank.array}",
              f"edummy dummy_in 0 {drain} 0 1",
              f"xdummy dummy_in output {copies} {rail} {bank.array}",
              "lbreak output g 1e9",
              f"cwire_d {drain} 0 {wiring[0]:.6g}",
              f"cwire_g output 0 {wiring[1]:.6g}",
              "cbreak g drive 1",
              "vdrive drive 0 dc 0 ac 1",
              "", "* Input current and pin capacitance",
              input_source(bank, cases[0].current_na),
              "cin in 0 0"]
    lines += control_start()
    for index, case in enumerate(cases, 1):
        lines += ["", f"* Case {index}, {case.label}",
                  f"echo running case {index}, {case.label}",
                  f"alter iin dc = {case.current_na:g}n",
                  f"alter cin c = {case.pin_pf:g}p",
                  f"ac dec {POINTS_PER_DECADE} {SIGN_HZ:g} {STOP_HZ:g}",
                  "let loop = -v(output) / v(g)",
                  "let loop_re = real(loop)",
                  "let loop_im = imag(loop)",
                  f"wrdata loop{index}.txt loop_re loop_im",
                  f"echo case{index}_done = 1"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Waveforms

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
    """Time from the edge until the slowest copy last enters the band, and that copy, first on a tie"""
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
    """Largest overshoot of the copies against the step, in percent, and its copy, first on a tie

    Each copy must move by its final current less its current at the edge,
    in the direction of the step and within half of it to either side, and
    end within the band of the step size.
    """
    if len(currents) != len(finals) or not currents:
        raise BenchError(f"{len(currents)} copy waveforms against {len(finals)} final currents")
    largest = None
    for copy, (current, final) in enumerate(zip(currents, finals), 1):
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


def phase_degrees(real, imaginary):
    """Continuous phase in degrees, unwrapped from the first point"""
    phases = [math.degrees(math.atan2(im, re)) for re, im in zip(real, imaginary)]
    unwrapped = [phases[0]]
    for phase in phases[1:]:
        step = phase - unwrapped[-1]
        step -= 360 * round(step / 360)
        unwrapped.append(unwrapped[-1] + step)
    return unwrapped


def loop_margin(frequencies, real, imaginary, gain=1.0):
    """Phase margin at the first falling unity crossing of the loop gain times gain

    The first point must lie at SIGN_HZ. The phase at the crossing, wrapped
    into -180 to 180 degrees, lies below zero for a loop of the right sign
    with some margin; at or above zero the loop has the wrong sign or no
    margin. A loop that starts at or below unity or never falls below it
    has no crossing. Each raises BenchError.
    """
    if not frequencies or len(frequencies) != len(real) or len(real) != len(imaginary):
        raise BenchError("the loop waveform is empty or its columns differ in length")
    if abs(frequencies[0] / SIGN_HZ - 1) > 1e-6:
        raise BenchError(f"the loop sweep starts at {frequencies[0]:g} Hz, not {SIGN_HZ:g} Hz")
    magnitudes = []
    for re, im in zip(real, imaginary):
        size = math.hypot(re, im) * gain
        if size == 0:
            raise BenchError("the loop gain is zero at a point")
        magnitudes.append(20 * math.log10(size))
    phases = phase_degrees(real, imaginary)
    if magnitudes[0] <= 0:
        raise BenchError(f"the loop gain at {SIGN_HZ:g} Hz is {magnitudes[0]:.1f} dB, with no unity crossing")
    for index in range(len(magnitudes) - 1):
        if magnitudes[index] >= 0 > magnitudes[index + 1]:
            logs = [math.log10(frequency) for frequency in frequencies]
            crossover = 10 ** crossing_time(logs, magnitudes, index, 0.0)
            share = (0.0 - magnitudes[index]) / (magnitudes[index + 1] - magnitudes[index])
            phase = phases[index] + share * (phases[index + 1] - phases[index])
            wrapped = phase - 360 * math.floor((phase + 180) / 360)
            if wrapped >= 0:
                raise BenchError(f"the loop phase at the crossing is {wrapped:.1f} degrees, so the loop has the "
                                 "wrong sign or no margin")
            return Margin(magnitudes[0], phases[0], crossover, 180 + wrapped)
    raise BenchError(f"the loop gain stays above unity up to {frequencies[-1]:g} Hz")


def read_loop(path, gain=1.0):
    columns = read_waveform(path, ["loop_re", "loop_im"])
    return loop_margin(columns["frequency"], columns["loop_re"], columns["loop_im"], gain)


def second_order_margin(damping):
    """Phase margin of the loop wn^2 / (s (s + 2 damping wn)), in degrees"""
    return math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)))


def second_order_overshoot(margin_deg):
    """Overshoot in percent of the closed second-order loop whose open loop has this phase margin"""
    if not 0 < margin_deg < 90:
        raise BenchError(f"a second-order loop has no phase margin of {margin_deg:.1f} degrees")

    # Bisect the damping, since the margin rises with it
    low, high = 0.0, 100.0
    for _ in range(200):
        middle = (low + high) / 2
        if second_order_margin(middle) < margin_deg:
            low = middle
        else:
            high = middle
    damping = (low + high) / 2
    if damping >= 1:
        return 0.0
    return 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))


def cross_check(measured, margin, double, half):
    """Compare a measured overshoot with the second-order loop's at the margins of one, two and half the gain"""
    return CrossCheck(measured, margin, second_order_overshoot(margin), second_order_overshoot(double),
                      second_order_overshoot(half))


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
    def met(self):
        if self.kind == "settling":
            return self.value <= BANKS[self.bank].settle_target_us
        if self.kind == "pin":
            return (self.condition, self.case) != PIN_FLOOR_CASE or self.value >= PIN_FLOOR_V
        if self.kind == "drain":
            return abs(self.value) <= DRAIN_LIMIT_MV
        if self.kind == "overhead":
            return self.case != OVERHEAD_CASE or self.value <= OVERHEAD_LIMIT_NA
        if self.kind == "copy":
            return self.case != COPY_CASE or abs(self.value) <= COPY_LIMIT_NA
        if self.kind == "gate":
            return (self.bank, self.condition, self.case) != GATE_FLOOR_CASE or self.value >= GATE_FLOOR_V
        return self.value >= MARGIN_TARGET_DEG

    @property
    def target(self):
        if self.kind == "settling":
            return f"at most {BANKS[self.bank].settle_target_us:g} us"
        if self.kind == "pin":
            return f"at least {PIN_FLOOR_V:g} V" if (self.condition, self.case) == PIN_FLOOR_CASE else "printed"
        if self.kind == "drain":
            return f"within {DRAIN_LIMIT_MV:g} mV"
        if self.kind == "overhead":
            return f"at most {OVERHEAD_LIMIT_NA:g} nA" if self.case == OVERHEAD_CASE else "printed"
        if self.kind == "copy":
            return f"within {COPY_LIMIT_NA:g} nA" if self.case == COPY_CASE else "printed"
        if self.kind == "gate":
            floor = (self.bank, self.condition, self.case) == GATE_FLOOR_CASE
            return f"at least {GATE_FLOOR_V:g} V" if floor else "printed"
        return f"at least {MARGIN_TARGET_DEG:g} degrees"

    @property
    def result(self):
        return "met" if self.met else "missed"


def worst(figures, kind):
    """The longest settling or the least phase margin among figures of one kind, first on a tie"""
    chosen = [figure for figure in figures if figure.kind == kind]
    if not chosen:
        raise BenchError(f"no {kind} figure to judge")
    pick = chosen[0]
    for figure in chosen[1:]:
        if (figure.value > pick.value) if kind == "settling" else (figure.value < pick.value):
            pick = figure
    return pick


def shown(value):
    """A figure as the table gives it, a copy that never settled as the run's length"""
    if math.isinf(value):
        return f"over {(STOP_S - EDGE_S) * 1e6:g} (not settled)"
    return f"{value:.3f}"


TABLE_TITLES = {"settling": ("Settling (us)", "Slowest copy", "us"),
                "margin": ("Phase margin (degrees)", "Gain at 10 Hz, crossover", "degrees"),
                "pin": ("IN pin (V)", "Input", "V"),
                "drain": ("Reference drain against SW (mV)", "Input", "mV"),
                "overhead": ("Buffer and stage current (nA)", "Input", "nA"),
                "copy": ("Worst copy error (nA)", "Copy", "nA"),
                "gate": ("Gate line (V)", "Input", "V")}


def figure_table(figures, kind):
    title, extra, unit = TABLE_TITLES[kind]
    lines = [f"| Bank | Condition | Case | {title} | {extra} | Target | Result |", "|---|---|---|---|---|---|---|"]
    lines += [f"| {figure.bank} | {figure.condition} | {figure.case} | {shown(figure.value)} | {figure.detail} | "
              f"{figure.target} | {figure.result} |" for figure in figures if figure.kind == kind]
    if len(lines) == 2:
        lines.append(f"| none | | | | | | no {unit} figure |")
    return lines


def check_table(checks):
    lines = ["| Bank | Phase margin (degrees) | Overshoot (%) | Second-order prediction (%) | At twice the gain (%) | "
             "At half the gain (%) | Tolerance (points) | Result |", "|---|---|---|---|---|---|---|---|"]
    lines += [f"| {bank} | {check.margin_deg:.1f} | {check.measured:.2f} | {check.predicted:.2f} | "
              f"{check.predicted_double:.2f} | {check.predicted_half:.2f} | {OVERSHOOT_TOLERANCE:g} | {check.result} |"
              for bank, check in checks]
    return lines


def document_text(command, chosen, figures, checks, failures, seconds, jobs):
    lines = ["# Buffered bank step and loop", "",
             f"This file is written by `{command}`. The runs took {seconds / 60:.1f} minutes with at most {jobs} "
             f"ngspice {'process' if jobs == 1 else 'processes'} at a time.", "",
             "## Conditions", "",
             "| Condition | Transistors | VDD | Temperature | Resistors | Capacitors |", "|---|---|---|---|---|---|"]
    lines += [f"| {condition.name} | {condition.process} | {condition.vdd:g} V | {condition.temp:g} C | "
              f"{condition.res} | {condition.cap} |" for condition in chosen]
    lines += ["", "## Pin and reference drain", "",
              "The IN pin of the PMOS bank, held by its input stage, and the reference's drain against SW, from an "
              "operating point at each input current. The copies' drains sit at SW.", ""]
    lines += figure_table(figures, "pin") + [""] + figure_table(figures, "drain")
    lines += ["", "The buffer and stage current is the supply current less the input and the copies.", ""]
    lines += figure_table(figures, "overhead")
    lines += ["", "Each copy's error is its current less the input current, and the table gives the copy of largest "
              "error with its sign.", ""]
    lines += figure_table(figures, "copy")
    lines += ["", "The gate line is the buffer's output, which the NMOS bank's output stage must bring to "
              f"{GATE_FLOOR_V:g} V above VSS at 10 nA at ff_hot.", ""]
    lines += figure_table(figures, "gate")
    lines += ["", "## Settling", "",
              f"Each figure is the time from the input's edge until the slowest of the ten copies last enters "
              f"{BAND * 100:g} % of its final current, on the extracted composite.", ""]
    lines += figure_table(figures, "settling")
    lines += ["", "## Loop phase margin", "",
              "Each figure is 180 degrees plus the loop phase at the first falling unity crossing, with the loop "
              "broken between the buffer's G and the array's G of the extracted parts.", ""]
    lines += figure_table(figures, "margin")
    lines += ["", "## Overshoot cross-check", "",
              f"At {CHECK_CONDITION}, 25 nA and 0 pF, the largest overshoot of a 25 to 26 nA step must lie within "
              f"{OVERSHOOT_TOLERANCE:g} points of what a second-order loop with the measured phase margin predicts, "
              "while the predictions at twice and half the gain lie outside.", ""]
    lines += check_table(checks) if checks else ["The cross-check did not run."]
    misses = [figure for figure in figures if not figure.met]
    lines += ["", "## Misses", ""]
    lines += [f"- {figure.bank}, {figure.condition}, {figure.case}: {figure.kind} {shown(figure.value)} against "
              f"{figure.target}." for figure in misses] or ["Every figure meets its target."]
    if failures:
        lines += ["", "## Failed runs and checks", ""]
        lines += [f"- {failure}" for failure in failures]
    return "\n".join(lines) + "\n"


# Plot

def write_plot(path, traces):
    """Slowest copy of the PMOS bank's 15 to 35 nA step at 0 pF, one line a condition"""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(8, 4.5))
    for name, (times, current, copy) in traces.items():
        axes.plot([when * 1e6 for when in times], [value * 1e9 for value in current], label=f"{name}, copy {copy}")
    axes.axvline((EDGE_S * 1e6) + SETTLE_TARGET_US, color="black", linestyle="--", linewidth=0.8,
                 label=f"edge plus {SETTLE_TARGET_US:g} us")
    axes.set_xlim(0, 10)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Copy current (nA)")
    axes.set_title("PMOS bank, 15 to 35 nA step, 0 pF on IN, slowest copy")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, format="svg")
    pyplot.close(figure)


# Runs

@dataclass(frozen=True)
class Task:
    kind: str
    bank: Bank
    condition: Condition

    @property
    def label(self):
        return f"{self.kind} of the {self.bank.name} bank at {self.condition.name}"

    @property
    def folder_name(self):
        return f"{self.condition.name}_{self.bank.name}_{self.kind}"


def clear_waveforms(folder, pattern):
    """Remove the waveforms of an earlier run, so that a run that writes none cannot pass on them"""
    for stale in Path(folder).glob(pattern):
        stale.unlink()


def run_step(task, netlists, work):
    """Run the step deck of one bank and condition, and return {case: (settling or overshoot, waveform)}"""
    folder = Path(work) / task.folder_name
    cases = step_cases(task.condition.name, task.bank)
    deck = step_deck(task.bank, task.condition, netlists[task.bank.composite], cases)
    clear_waveforms(folder, "step*.txt")
    log = spice.run_log(folder, deck, BenchError)
    results = {}
    label = "the log"
    try:
        figures = ["pin_v", "drain_mv", "overhead_na", "gate_v"] + [f"copy{copy}_na" for copy in range(1, COPIES + 1)]
        names = [f"dc{index}_{figure}" for index in range(1, len(DC_NA) + 1) for figure in figures]
        values = spice.read_values(log, names, BenchError)
        for index, current in enumerate(DC_NA, 1):
            errors = [values[f"dc{index}_copy{copy}_na"] for copy in range(1, COPIES + 1)]
            results[DcCase(current)] = (values[f"dc{index}_pin_v"], values[f"dc{index}_drain_mv"],
                                        values[f"dc{index}_overhead_na"], worst_copy(errors),
                                        values[f"dc{index}_gate_v"])
        for index, case in enumerate(cases, 1):
            label = f"case {index}, {case.label}"
            finals = read_finals(log, index, task.bank.sign)
            times, currents = read_step(folder / f"step{index}.txt", task.bank.sign)
            if (case.start_na, case.end_na) == SMALL_STEP_NA:
                step = (case.end_na - case.start_na) * 1e-9
                results[case] = (overshoot(times, currents, finals, step), None)
            else:
                measured = settling(times, currents, finals)
                results[case] = (measured, (times, currents[measured.copy - 1], measured.copy))
    except BenchError as error:
        raise BenchError(f"{label}: {error}; see {folder / 'run.log'}") from None
    return results


def run_loop(task, netlists, capacitors, work):
    """Run the loop deck of one bank and condition, and return {case: (margin, margin at twice, margin at half)}"""
    folder = Path(work) / task.folder_name
    bank = task.bank
    cases = loop_cases(bank)
    parts = [netlists[bank.array], netlists[bank.buffer]] + ([netlists[bank.stage]] if bank.stage else [])
    deck = loop_deck(bank, task.condition, parts, capacitors if bank.stage else [], cases,
                     composite_wiring(netlists, bank))
    clear_waveforms(folder, "loop*.txt")
    log = spice.run_log(folder, deck, BenchError)
    results = {}
    label = "the log"
    try:
        spice.read_values(log, [f"case{index}_done" for index in range(1, len(cases) + 1)], BenchError)
        for index, case in enumerate(cases, 1):
            label = f"case {index}, {case.label}"
            path = folder / f"loop{index}.txt"
            margin = read_loop(path)
            if case.current_na == SMALL_STEP_NA[0] and case.pin_pf == 0:
                results[case] = (margin, read_loop(path, 2.0).margin_deg, read_loop(path, 0.5).margin_deg)
            else:
                results[case] = (margin, None, None)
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
    """Turn run outcomes into figures, cross-checks, plot traces and failures"""
    figures, checks, traces, failures = [], [], {}, []
    small = {}
    check_margins = {}
    for task in tasks:
        outcome = outcomes[task]
        if isinstance(outcome, BenchError):
            failures.append(f"{task.label}: {outcome}")
            continue
        bank, condition = task.bank.name, task.condition.name
        for case, (first, second, *rest) in outcome.items():
            if isinstance(case, DcCase):
                if task.bank.stage:
                    figures.append(Figure(bank, condition, case.label, "pin", first, "at the final current"))
                figures.append(Figure(bank, condition, case.label, "drain", second, "at the final current"))
                figures.append(Figure(bank, condition, case.label, "overhead", rest[0], "at the final current"))
                error, copy = rest[1]
                figures.append(Figure(bank, condition, case.label, "copy", error, f"copy {copy}"))
                figures.append(Figure(bank, condition, case.label, "gate", rest[2], "at the final current"))
            elif task.kind == "step" and isinstance(first, Overshoot):
                small[bank] = first
            elif task.kind == "step":
                figures.append(Figure(bank, condition, case.label, "settling", first.us, f"copy {first.copy}"))
                if bank == "pmos" and case == StepCase(*STEPS_NA[0], 0.0):
                    traces[condition] = second
            else:
                figures.append(Figure(bank, condition, case.label, "margin", first.margin_deg,
                                      f"{first.gain_db:.1f} dB, {first.crossover_hz / 1e3:.1f} kHz"))
                if second is not None and condition == CHECK_CONDITION:
                    check_margins[bank] = (first.margin_deg, second, rest[0])

    # Cross-check at one point
    for bank in BANKS:
        ran = any(task.bank.name == bank and task.condition.name == CHECK_CONDITION for task in tasks)
        if not ran:
            continue
        if bank not in small or bank not in check_margins:
            failures.append(f"cross-check of the {bank} bank: no overshoot or no margin at {CHECK_CONDITION}")
            continue
        try:
            check = cross_check(small[bank].percent, *check_margins[bank])
        except BenchError as error:
            failures.append(f"cross-check of the {bank} bank: {error}")
            continue
        checks.append((bank, check))
        if check.result != "passed":
            failures.append(f"cross-check of the {bank} bank {check.result}: overshoot {check.measured:.2f} % against "
                            f"{check.predicted:.2f} % predicted, {check.predicted_double:.2f} % at twice and "
                            f"{check.predicted_half:.2f} % at half the gain")
    return figures, checks, traces, failures


def exit_status(failures, misses, require_met):
    """1 for a failed run or check, 1 for a miss only when every target is required, else 0"""
    if failures:
        return 1
    return 1 if require_met and misses else 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 benches/bank_step.py",
                                     description="Step and loop of the buffered 10-copy banks on extracted netlists.")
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
        if not Path(arguments.netlists).is_dir():
            raise BenchError(f"no netlist folder {arguments.netlists}")
        netlists = {cell: netlist_path(arguments.netlists, cell) for cell in PORTS}
        capacitors = composite_capacitors(netlists["mirror_p10_buffered"], "mirror_p10_buffered")
    except BenchError as error:
        print(f"bank_step: ERROR {error}", file=sys.stderr)
        return 1
    sizes = ", ".join(f"{count} x {width * 1e6:g} x {length * 1e6:g} um" for width, length, count, _ in capacitors)
    print(f"bank_step: cap_cmim on VG of mirror_p10_buffered: {sizes}", flush=True)

    # Run every deck
    tasks = [Task(kind, bank, condition) for condition in chosen for bank in BANKS.values() for kind in ("step", "loop")]
    work = Path(arguments.out).resolve()

    def worker(task):
        if task.kind == "step":
            return run_step(task, netlists, work)
        return run_loop(task, netlists, capacitors, work)

    outcomes = run_all(tasks, arguments.jobs, worker, lambda line: print(line, flush=True))
    figures, checks, traces, failures = collect(tasks, outcomes)
    seconds = time.monotonic() - started

    # Figures with their conditions
    for kind in ("pin", "drain", "overhead", "copy", "gate"):
        print()
        print("\n".join(figure_table(figures, kind)))
    print()
    print("\n".join(figure_table(figures, "settling")))
    print()
    print("\n".join(figure_table(figures, "margin")))
    print()
    if checks:
        print("\n".join(check_table(checks)))
        print()
    for kind in ("settling", "margin"):
        for bank in BANKS:
            mine = [figure for figure in figures if figure.bank == bank]
            if any(figure.kind == kind for figure in mine):
                pick = worst(mine, kind)
                print(f"bank_step: worst {kind} of the {bank} bank {shown(pick.value)} at {pick.condition}, {pick.case}, "
                      f"{pick.result}")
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
            Path(arguments.table).write_text(document_text(command, chosen, figures, checks, failures, seconds,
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
          f"of {len(tasks)} runs, {len(figures)} figures, {len(misses)} missed, {len(failures)} failed runs or checks "
          f"in {seconds:.0f} s")
    return exit_status(failures, misses, arguments.require_met)


if __name__ == "__main__":
    sys.exit(main())
