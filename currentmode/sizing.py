"""Sizing study"""

import argparse
import csv
import math
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from currentmode import spice

# Study limits from the plan
NMOS_GATE_MIN_V = 0.1
PIN_MIN_V = 0.3
OFFSET_MAX_NA = 2.3
BANK_GATE_AREA_MAX_UM2 = 2500.0
MISMATCH_AGREEMENT = 0.25

# Budgets that the table does not set
SYSTEMATIC_NA = 0.3
PIN_SUPPLY_V = 1.08
OFFSET_CURRENT_NA = 25.0
AVT_MV_UM = {"p": 2.2, "n": 3.9}

# Sweep conditions
COLD_CONDITIONS = ("ss_cold", "fast")
HOT_CONDITION = "ff_hot"
SLOW_CONDITION = "slow"
CONDITIONS = ("typ", "slow", "fast", "ss_cold", "ff_hot")
CURRENTS_NA = (10.0, 25.0, 200.0)

# Tree banks, copies of each input (the PMOS count holds the output copy and the feed copy)
INPUT_BANKS = {
    "IN1": (4, 0), "IN2": (4, 1), "IN3": (4, 1), "IN4": (3, 2),
    "IN5": (4, 1), "IN6": (3, 2), "IN7": (3, 2), "IN8": (2, 3),
}

# Each layer's comparator, as the off switches on one side of its node
OFF_SWITCHES = {1: 0, 2: 1, 3: 3}

# Plan's current table, parts the banks do not set, uA
SUPPLY_BUDGET_UA = {
    "comparator branches (7)": 0.6,
    "output path and trim4": 0.4,
    "NMOS bank followers (7, at most 1.0 uA together at the slow corner)": 1.0,
    "starved first inverters (7)": 0.4,
    "logic and leakage at ss 125 C": 0.1,
    "bias cell and start-up": 0.3,
}
IDD_INPUT_NA = 100.0
IDD_MAX_UA = 6.0


class SizingError(RuntimeError):
    """A sweep file or a table entry that the study cannot use"""


@dataclass(frozen=True)
class Device:
    kind: str
    polarity: str
    width_um: float
    length_um: float
    series: int = 1
    parallel: int = 1
    note: str = ""

    @property
    def area_um2(self):
        return self.width_um * self.length_um * self.parallel

    @property
    def ratio(self):
        return self.width_um * self.parallel / self.length_um

    @property
    def key(self):
        return (self.polarity, round(self.width_um * self.parallel, 3), round(self.length_um, 3), self.series)


# Size table
TABLE = (
    Device("PMOS reference", "p", 2.0, 20.0, series=2),
    Device("PMOS copy", "p", 2.0, 20.0, series=2),
    Device("feed copy", "p", 2.0, 20.0, series=2),
    Device("NMOS reference", "n", 0.8, 70.0, series=8),
    Device("NMOS copy", "n", 0.8, 70.0, series=8),
    Device("switch NMOS", "n", 0.15, 0.13, note="least off current of the leakage sweep"),
    Device("switch PMOS", "p", 0.15, 2.0, note="least off current of the leakage sweep"),
    Device("comparator input", "n", 0.3, 0.5, note="provisional until the comparator is drawn"),
    Device("trim unit", "n", 0.8, 70.0, series=8, note="provisional until trim4 is drawn"),
)
BANK_KINDS = ("PMOS reference", "PMOS copy", "feed copy", "NMOS reference", "NMOS copy")


def table_device(kind, table=TABLE):
    for device in table:
        if device.kind == kind:
            return device
    raise SizingError(f"the size table has no {kind}")


def scaled(device, factor):
    """The same gate area at factor times the W/L, with series units of at most 10 um"""
    ratio = device.ratio * factor
    width = round(math.sqrt(device.area_um2 * ratio) / 0.005) * 0.005
    length = math.sqrt(device.area_um2 / ratio)
    series = max(1, math.ceil(length / 10.0 - 1e-9))

    # Keep each series unit on the grid and at most 10 um
    unit = min(round(length / series / 0.005) * 0.005, 10.0)
    return Device(f"{device.kind} at {factor:g} W/L", device.polarity, round(width, 3), round(unit * series, 3), series)


def study_geometries(table=TABLE):
    """Every geometry the device sweep must cover: the table and each bank kind at a half and a quarter W/L"""
    devices = list(table)
    for kind in ("PMOS reference", "NMOS reference"):
        for factor in (0.5, 0.25):
            devices.append(scaled(table_device(kind, table), factor))
    seen = {}
    for device in devices:
        seen.setdefault(device.key, device)
    return list(seen.values())


# Sweep files

def read_rows(path, columns):
    """Read a sweep CSV, requiring its columns and a finite number in every numeric field"""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no sweep file {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in columns if column not in (reader.fieldnames or [])]
        if missing:
            raise SizingError(f"{path} has no column {', '.join(missing)}")
        rows = []
        for number, row in enumerate(reader, start=2):
            parsed = dict(row)
            if "polarity" in parsed:
                parsed["polarity"] = POLARITY_NAMES.get(parsed["polarity"], parsed["polarity"])
                if parsed["polarity"] not in ("p", "n"):
                    raise SizingError(f"{path} line {number}: polarity reads '{row['polarity']}'")
            for column, kind in columns.items():
                if kind is float:
                    try:
                        parsed[column] = float(row[column])
                    except (TypeError, ValueError):
                        raise SizingError(f"{path} line {number}: {column} reads '{row[column]}'") from None
                    if not math.isfinite(parsed[column]):
                        raise SizingError(f"{path} line {number}: {column} reads {row[column]}")
            rows.append(parsed)
    if not rows:
        raise SizingError(f"{path} holds no rows")
    return rows


POLARITY_NAMES = {"pmos": "p", "nmos": "n", "p": "p", "n": "n"}
DEVICE_COLUMNS = {"polarity": str, "condition": str, "width_um": float, "length_um": float, "series": float,
                  "current_na": float, "gate_v": float, "gm_over_id": float, "cgg_ff": float}
LEAKAGE_COLUMNS = {"polarity": str, "condition": str, "width_um": float, "length_um": float,
                   "high_terminal": str, "volts": float, "off_current_na": float}
DRAIN_COLUMNS = {"polarity": str, "condition": str, "ratio": float, "reference_v": float, "drain_v": float,
                 "copy_error_pct": float}
MISMATCH_COLUMNS = {"polarity": str, "condition": str, "ratio": float, "sigma_na": float, "formula_na": float,
                    "mean_na": float, "gm_over_id": float}


class Sweeps:
    """Device, leakage and mismatch figures, looked up by geometry"""

    def __init__(self, device_rows, leakage_rows, mismatch_rows, drain_rows=(), sweep_rows=None):
        self.sweep_rows = device_rows if sweep_rows is None else sweep_rows
        self.drain = list(drain_rows)
        self.points = {}
        for row in device_rows:
            key = (row["polarity"], round(row["width_um"], 3), round(row["length_um"], 3), int(row["series"]),
                   row["condition"], round(row["current_na"], 3))
            self.points[key] = row
        self.leakage = leakage_rows
        self.mismatch = mismatch_rows

    @classmethod
    def read(cls, folder):
        folder = Path(folder)
        device_rows = read_rows(folder / "device.csv", DEVICE_COLUMNS)
        table_rows = read_rows(folder / "table_device.csv", DEVICE_COLUMNS)
        return cls(device_rows + table_rows,
                   read_rows(folder / "leakage.csv", LEAKAGE_COLUMNS),
                   read_rows(folder / "mismatch.csv", MISMATCH_COLUMNS),
                   read_rows(folder / "drain.csv", DRAIN_COLUMNS), device_rows)

    def point(self, device, condition, current_na):
        key = device.key + (condition, round(current_na, 3))
        if key not in self.points:
            raise SizingError(f"the device sweep has no point for {device.kind} "
                              f"(W {device.width_um} L {device.length_um} series {device.series}) "
                              f"at {condition}, {current_na:g} nA")
        return self.points[key]

    def off_current(self, device, condition, volts):
        """Largest off current of the geometry in either direction, the first row's on a tie"""
        values = [row["off_current_na"] for row in self.leakage
                  if row["polarity"] == device.polarity and row["condition"] == condition
                  and math.isclose(row["width_um"], device.width_um, abs_tol=1e-6)
                  and math.isclose(row["length_um"], device.length_um, abs_tol=1e-6)
                  and math.isclose(row["volts"], volts, abs_tol=1e-6)]
        if len(values) < 2:
            raise SizingError(f"the leakage sweep lacks both directions for {device.kind} at {condition}, {volts:g} V")
        return max(values)

    def least_leaking(self, polarity, condition, volts):
        """Geometry whose larger direction leaks least

        On a tie the narrower geometry wins, and at equal widths the shorter,
        whatever the order of the sweep's rows.
        """
        worst = {}
        for row in self.leakage:
            if row["polarity"] == polarity and row["condition"] == condition and math.isclose(row["volts"], volts):
                key = (row["width_um"], row["length_um"])
                worst[key] = max(worst.get(key, -math.inf), row["off_current_na"])
        if not worst:
            raise SizingError(f"the leakage sweep has no {polarity} rows at {condition}, {volts:g} V")
        (width, length), value = min(worst.items(), key=lambda item: (item[1], item[0]))
        return width, length, value

    def mismatch_factor(self, polarity):
        """Largest Monte Carlo sigma over the formula's, at least 1, the first row's on a tie"""
        ratios = [row["sigma_na"] / row["formula_na"] for row in self.mismatch if row["polarity"] == polarity]
        if not ratios:
            raise SizingError(f"the mismatch run has no {polarity} rows at -40 C")
        if any(not math.isfinite(ratio) or ratio <= 0 for ratio in ratios):
            raise SizingError(f"the mismatch run has an unusable {polarity} sigma")
        return max(1.0, max(ratios))


# Figures

def worst_of(entries, largest=True):
    """Return the (label, value) entry with the largest value, or the least; the first wins a tie"""
    entries = list(entries)
    if not entries:
        raise SizingError("no entries to pick a worst from")
    pick = max if largest else min
    return pick(entries, key=lambda entry: entry[1])


def cold_gm_over_id(sweeps, device):
    """Largest gm/Id at 25 nA at -40 C, which gives the largest error, the first condition's on a tie"""
    return worst_of((condition, sweeps.point(device, condition, OFFSET_CURRENT_NA)["gm_over_id"])
                    for condition in COLD_CONDITIONS)


def device_sigma_na(sweeps, device, factor=None):
    """Current sigma of one device at 25 nA at -40 C, from the formula and the Monte Carlo's factor"""
    if factor is None:
        factor = sweeps.mismatch_factor(device.polarity)
    _, gm_over_id = cold_gm_over_id(sweeps, device)
    return OFFSET_CURRENT_NA * gm_over_id * AVT_MV_UM[device.polarity] * 1e-3 / math.sqrt(device.area_um2) * factor


def gate_voltages(sweeps, device):
    """Least gate voltage at 10 nA, and the greatest at 25 and 200 nA, over all conditions

    Each is a (condition, volts) entry, and on a tie the condition that comes
    first in CONDITIONS wins.
    """
    least = worst_of(((condition, sweeps.point(device, condition, 10.0)["gate_v"]) for condition in CONDITIONS),
                     largest=False)
    greatest = [worst_of((condition, sweeps.point(device, condition, current)["gate_v"]) for condition in CONDITIONS)
                for current in (25.0, 200.0)]
    return least, greatest[0], greatest[1]


def comparator_offset_na(sweeps, layer, table=TABLE):
    """Mean and 3 sigma of one layer's comparator at -40 C, in nA

    The source input passes its PMOS reference and copy, and the sink input its
    PMOS reference, its feed copy, its NMOS reference and its NMOS copy. The
    systematic part is the drain matching budget and the off switches of one
    side at ss 125 C, taken at the cold corner too, which overstates it.
    """
    if layer not in OFF_SWITCHES:
        raise SizingError(f"the tree has no layer {layer}")
    path = ["PMOS reference", "PMOS copy", "PMOS reference", "feed copy", "NMOS reference", "NMOS copy"]
    sigma = math.sqrt(sum(device_sigma_na(sweeps, table_device(kind, table)) ** 2 for kind in path))
    leakage = 0.0
    if OFF_SWITCHES[layer]:
        switch = (sweeps.off_current(table_device("switch NMOS", table), SLOW_CONDITION, 0.6)
                  + sweeps.off_current(table_device("switch PMOS", table), SLOW_CONDITION, 0.6))
        leakage = OFF_SWITCHES[layer] * switch
    return SYSTEMATIC_NA + leakage + 3 * sigma, sigma, leakage


def bank_devices(input_name, table=TABLE):
    """PMOS and NMOS devices of one input's banks"""
    pmos_copies, nmos_copies = INPUT_BANKS[input_name]
    pmos = [table_device("PMOS reference", table)]
    if nmos_copies:
        pmos += [table_device("PMOS copy", table)] * (pmos_copies - 1) + [table_device("feed copy", table)]
        nmos = [table_device("NMOS reference", table)] + [table_device("NMOS copy", table)] * nmos_copies
    else:
        pmos += [table_device("PMOS copy", table)] * pmos_copies
        nmos = []
    return pmos, nmos


def bank_count():
    """PMOS banks of every input and NMOS banks of the inputs that have sink copies"""
    return sum(1 + bool(nmos) for _, nmos in INPUT_BANKS.values())


def banks_gate_area_um2(table=TABLE):
    total = 0.0
    for input_name in INPUT_BANKS:
        pmos, nmos = bank_devices(input_name, table)
        total += sum(device.area_um2 for device in pmos + nmos)
    return total


def line_time_constant_us(sweeps, devices):
    """Gate line of a plain diode bank at ss 125 C and 25 nA, C over gm of the reference"""
    capacitance = sum(sweeps.point(device, SLOW_CONDITION, OFFSET_CURRENT_NA)["cgg_ff"] for device in devices) * 1e-15
    reference = sweeps.point(devices[0], SLOW_CONDITION, OFFSET_CURRENT_NA)
    transconductance = reference["gm_over_id"] * OFFSET_CURRENT_NA * 1e-9
    return capacitance / transconductance * 1e6, capacitance * 1e15


def pin_voltage(sweeps, device):
    """IN pin voltage at 200 nA and 1.08 V at ss -40 C

    The pin is the PMOS reference's diode node, so it sits at the supply less
    the reference's source-gate voltage.
    """
    source_gate = sweeps.point(device, "ss_cold", 200.0)["gate_v"]
    return PIN_SUPPLY_V - source_gate


def nmos_gate_voltage(sweeps, device):
    return sweeps.point(device, HOT_CONDITION, 10.0)["gate_v"]


def supply_current_ua():
    """Average VDD current of the idd bench by part, the inputs and feed copies counted from the banks"""
    feeds = sum(1 for pmos, nmos in INPUT_BANKS.values() if nmos)
    parts = {"input currents through the PMOS references": len(INPUT_BANKS) * IDD_INPUT_NA * 1e-3,
             f"feed copies into the NMOS banks ({feeds})": feeds * IDD_INPUT_NA * 1e-3}
    parts.update(SUPPLY_BUDGET_UA)
    return parts


# Second simulation of a time constant

LINE_BANK = "IN1"
LINE_STEP_NA = 0.25
LINE_STEP_AT_US = 1.0
LINE_AGREEMENT = 0.3


def line_deck_text(table=TABLE):
    """A transient deck of IN1's PMOS bank at ss 125 C, with a 1 % step of its 25 nA reference"""
    devices, _ = bank_devices(LINE_BANK, table)
    lines = ["Gate line time constant of IN1's PMOS bank", "",
             ".lib cornerMOSlv.lib mos_ss", ".temp 125", "",
             "* Supply and reference", "vdd vdd 0 1.2",
             f"iref gate 0 pwl(0 25n {LINE_STEP_AT_US:g}u 25n {LINE_STEP_AT_US + 0.01:g}u {25 + LINE_STEP_NA:g}n)"]
    for index, device in enumerate(devices):
        drain = "gate" if index == 0 else f"out{index}"
        unit_length = round(device.length_um / device.series, 4)
        lines += ["", f"* {device.kind}, {device.series} units in series"]
        nodes = ["vdd"] + [f"d{index}_{unit}" for unit in range(1, device.series)] + [drain]
        for unit in range(device.series):
            lines.append(f"x{index}_{unit} {nodes[unit + 1]} gate {nodes[unit]} vdd sg13_lv_pmos "
                         f"w={device.width_um:g}u l={unit_length:g}u")
        if index:
            lines.append(f"v{index} out{index} 0 0.6")
    lines += ["", ".control", "tran 10n 40u",
              "let line = v(vdd) - v(gate)",
              f"meas tran before find line at={LINE_STEP_AT_US * 0.9:g}u",
              "meas tran after find line at=39.5u",
              "let target = before + 0.632 * (after - before)",
              "meas tran crossing when line=$&target cross=1",
              f"let line_tau_us = (crossing - {LINE_STEP_AT_US:g}e-6) * 1e6",
              "print line_tau_us", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_line_tau(path):
    """Read line_tau_us from the transient run's log"""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no transient log {path}")
    values = []
    for line in path.read_text(errors="replace").splitlines():
        if line.lower().lstrip().startswith("error"):
            raise SizingError(f"{path}: ngspice reported '{line.strip()}'")
        words = line.split("=")
        if len(words) == 2 and words[0].strip() == "line_tau_us":
            try:
                values.append(float(words[1]))
            except ValueError:
                raise SizingError(f"{path}: line_tau_us reads '{words[1].strip()}'") from None
    if len(values) != 1 or not math.isfinite(values[0]) or values[0] <= 0:
        raise SizingError(f"{path} gives no single positive line_tau_us")
    return values[0]


# Conditions

@dataclass(frozen=True)
class Condition:
    name: str
    figure: float
    limit: float
    at_least: bool
    unit: str

    @property
    def passed(self):
        return self.figure >= self.limit if self.at_least else self.figure <= self.limit

    def line(self):
        sense = "at least" if self.at_least else "at most"
        return (f"{'PASS' if self.passed else 'FAIL'}  {self.name}: {self.figure:.3f} {self.unit} "
                f"({sense} {self.limit:g} {self.unit})")


def conditions(sweeps, table=TABLE, line_tau_us=None):
    """Every condition of the study, with its figure"""
    found = []

    # NMOS gate at 10 nA, ff 125 C
    for kind in ("NMOS reference", "NMOS copy"):
        found.append(Condition(f"{kind} gate at 10 nA, ff 125 C", nmos_gate_voltage(sweeps, table_device(kind, table)),
                               NMOS_GATE_MIN_V, True, "V"))

    # IN pin headroom
    found.append(Condition("IN pin at 200 nA, 1.08 V, ss -40 C",
                           pin_voltage(sweeps, table_device("PMOS reference", table)), PIN_MIN_V, True, "V"))

    # Offset of each layer
    for layer in sorted(OFF_SWITCHES):
        offset, _, _ = comparator_offset_na(sweeps, layer, table)
        found.append(Condition(f"layer {layer} offset estimate at -40 C", offset, OFFSET_MAX_NA, False, "nA"))

    # Gate area of the tree's banks
    found.append(Condition(f"gate area of the tree's {bank_count()} banks", banks_gate_area_um2(table),
                           BANK_GATE_AREA_MAX_UM2, False, "um2"))

    # Transient against the estimate
    if line_tau_us is not None:
        estimate, _ = line_time_constant_us(sweeps, bank_devices(LINE_BANK, table)[0])
        found.append(Condition("IN1 PMOS line time constant, transient over estimate",
                               abs(line_tau_us / estimate - 1.0), LINE_AGREEMENT, False, ""))

    # Monte Carlo against the formula
    for row in sweeps.mismatch:
        ratio = row["sigma_na"] / row["formula_na"]
        found.append(Condition(f"{row['polarity'].upper()}MOS pair W/L {row['ratio']:g} at {row['condition']}, "
                               f"Monte Carlo over formula", abs(ratio - 1.0), MISMATCH_AGREEMENT, False, ""))
    return found


# Report

def git_commit(root):
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, stdout=subprocess.PIPE,
                          stderr=subprocess.DEVNULL, text=True)
    if done.returncode != 0:
        raise SizingError("the study's commit cannot be read with git")
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=root, stdout=subprocess.PIPE, text=True).stdout.strip()
    return done.stdout.strip() + (" with uncommitted changes" if dirty else "")


def report_text(sweeps, command, commit, table=TABLE, line_tau_us=None):
    lines = ["# Sizing study", "",
             f"This file is written by `{command}` at commit {commit}. To change a size, change the size table "
             "in currentmode/sizing.py and run `make sizing` again rather than editing this file.", "",
             "The study sets every device size of the tree from one table. It sweeps sg13_lv_nmos and sg13_lv_pmos "
             "with ngspice at typ, slow and fast and at the crossings ss -40 C and ff 125 C at 1.08 V, runs a pair "
             "Monte Carlo at -40 C, and checks the table against the conditions of the plan (Current-mode MIN/MAX "
             "tree on IHP SG13G2, sections Inputs and banks, Budgets, Current and Area). The random offset is largest at "
             "-40 C, where gm/Id is highest, and the gate lines are slowest at ss 125 C.", "",
             "You run the whole study with `make sizing`, which takes about a minute on one core. Its "
             "sweeps write CSV files in build/sizing, and the conditions at the end of this file are printed on "
             "the terminal too. A condition that fails stays printed here and is listed in signoff/pending.", ""]
    lines += report_body(sweeps, table, line_tau_us)
    return "\n".join(lines) + "\n"


def number(value, digits=3):
    return f"{value:.{digits}f}"


def report_body(sweeps, table=TABLE, line_tau_us=None):
    lines = []
    factors = {polarity: sweeps.mismatch_factor(polarity) for polarity in ("p", "n")}

    # Size table
    lines += ["## Size table", "",
              "Each sigma is one device's current sigma at 25 nA and -40 C, from gm/Id x AVt / sqrt(W L) with gm/Id from "
              f"the device sweep, times the largest Monte Carlo over formula ratio at -40 C if above 1 "
              f"(PMOS {factors['p']:.2f}, NMOS {factors['n']:.2f}). Gate voltages are the least at 10 nA and the "
              "greatest at 25 and 200 nA over typ, slow, fast, ss -40 C and ff 125 C at 1.08 V.", "",
              "| Device | W (um) | L (um) | Parallel | Series | W/L | gm/Id at -40 C (1/V) | Sigma (nA) | "
              "Gate at 10 nA (V) | Gate at 25 nA (V) | Gate at 200 nA (V) | Gate area (um2) | Note |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for device in table:
        (cold, gm_over_id) = cold_gm_over_id(sweeps, device)
        sigma = (f"{device_sigma_na(sweeps, device, factors[device.polarity]):.3f}"
                 if device.kind in BANK_KINDS or device.kind == "trim unit" else "")
        least, at25, at200 = gate_voltages(sweeps, device)
        lines.append(f"| {device.kind} | {device.width_um:g} | {device.length_um:g} | {device.parallel} | {device.series} | "
                     f"{device.ratio:.4f} | {gm_over_id:.1f} ({cold}) | {sigma} | {least[1]:.3f} ({least[0]}) | "
                     f"{at25[1]:.3f} ({at25[0]}) | {at200[1]:.3f} ({at200[0]}) | {device.area_um2:.2f} | {device.note} |")

    # Offset
    lines += ["", "## Comparator offset at -40 C", "",
              f"The systematic part is the drain matching budget of {SYSTEMATIC_NA:g} nA and the off switches of one side "
              "of the node at ss 125 C, each switch an NMOS and a PMOS at 0.6 V in its worse direction.", "",
              "| Layer | Off switches a side | Leakage (nA) | Random sigma (nA) | Mean and 3 sigma (nA) | Target (nA) |",
              "|---|---|---|---|---|---|"]
    for layer in sorted(OFF_SWITCHES):
        offset, sigma, leakage = comparator_offset_na(sweeps, layer, table)
        lines.append(f"| {layer} | {OFF_SWITCHES[layer]} | {leakage:.3f} | {sigma:.3f} | {offset:.3f} | {OFFSET_MAX_NA:g} |")

    # Margin at lower W/L
    lines += ["", "## Margin at lower W/L", "",
              "Each bank kind is taken at the same gate area and a half and a quarter of its W/L. The offset is layer 3's "
              "with every bank device of that polarity changed. The IN pin is the PMOS reference's diode node at 200 nA, "
              "1.08 V and ss -40 C, which is the supply less the reference's source-gate voltage. The NMOS gate is the "
              "reference's gate at 10 nA at ff 125 C.", "",
              "| Device | W/L | W (um) | L (um) | Series | gm/Id at -40 C | Layer 3 offset (nA) | "
              "IN pin or NMOS gate (V) |",
              "|---|---|---|---|---|---|---|---|"]
    for kind in ("PMOS reference", "NMOS reference"):
        base = table_device(kind, table)
        for factor in (1.0, 0.5, 0.25):
            device = base if factor == 1.0 else scaled(base, factor)
            changed = tuple(Device(entry.kind, entry.polarity, device.width_um, device.length_um, device.series)
                            if entry.kind in BANK_KINDS and entry.polarity == base.polarity else entry
                            for entry in table)
            offset, _, _ = comparator_offset_na(sweeps, 3, changed)
            if base.polarity == "p":
                headroom = f"pin {pin_voltage(sweeps, device):.3f}"
            else:
                headroom = f"gate {nmos_gate_voltage(sweeps, device):.3f}"
            _, gm_over_id = cold_gm_over_id(sweeps, device)
            lines.append(f"| {kind} | {device.ratio:.4f} | {device.width_um:g} | {device.length_um:g} | {device.series} | "
                         f"{gm_over_id:.1f} | {offset:.3f} | {headroom} |")

    # Time constants
    lines += ["", "## Gate line time constants at ss 125 C", "",
              "Each bank is taken as a plain diode bank at 25 nA, and its line holds every device of the bank. The tree's "
              "PMOS banks are plain diodes, as here. Its NMOS banks will drive their line with a follower from the "
              "reference's drain, which is still to be sized, so their rows give the plain line only.", "",
              "| Bank | Devices | Line capacitance (pF) | Time constant (us) |", "|---|---|---|---|"]
    for name, input_name in (("mirror_p4 (IN1)", "IN1"), ("mirror_p4 with feed (IN2)", "IN2"),
                             ("mirror_p3 (IN4)", "IN4"), ("mirror_p2 (IN8)", "IN8")):
        devices, _ = bank_devices(input_name, table)
        tau, capacitance = line_time_constant_us(sweeps, devices)
        lines.append(f"| {name} | {len(devices)} | {capacitance / 1000:.3f} | {tau:.2f} |")
    for name, input_name in (("mirror_n1 (IN2)", "IN2"), ("mirror_n2 (IN4)", "IN4"), ("mirror_n3 (IN8)", "IN8")):
        _, devices = bank_devices(input_name, table)
        tau, capacitance = line_time_constant_us(sweeps, devices)
        lines.append(f"| {name} | {len(devices)} | {capacitance / 1000:.3f} | {tau:.2f} |")
    if line_tau_us is not None:
        estimate, _ = line_time_constant_us(sweeps, bank_devices(LINE_BANK, table)[0])
        lines += ["", f"A transient run of IN1's PMOS bank at ss 125 C, with a 1 % step of its reference, reaches 63.2 % of "
                      f"its gate step after {line_tau_us:.2f} us, against the estimate of {estimate:.2f} us "
                      f"({line_tau_us / estimate:.2f} times)."]

    # Area and current
    lines += ["", "## Gate area and supply current", "",
              f"The tree's {bank_count()} banks hold {banks_gate_area_um2(table):.0f} um2 of gate against "
              f"{BANK_GATE_AREA_MAX_UM2:g} um2. The plan counts sixteen banks, but IN1 has no NMOS bank.", ""]
    parts = supply_current_ua()
    lines += ["The supply current parts estimate the average VDD current of the idd bench, eight sines of 100 nA "
              "mean. The study counts the input currents and the feed copies from the banks and takes the other parts "
              f"from the plan's current table. The parts add to {sum(parts.values()):.2f} uA, against the specification's "
              f"{IDD_MAX_UA:g} uA.", "",
              "| Supply current part | uA |", "|---|---|"]
    for name, value in parts.items():
        lines.append(f"| {name} | {value:.2f} |")
    lines.append(f"| total | {sum(parts.values()):.2f} |")

    # Switch
    width, length, value = sweeps.least_leaking("n", SLOW_CONDITION, 1.2)
    pwidth, plength, pvalue = sweeps.least_leaking("p", SLOW_CONDITION, 1.2)
    lines += ["", "## Switch geometry", "",
              f"At ss 125 C with 1.2 V across, the NMOS that leaks least in its worse direction is W {width:g} / L {length:g} um "
              f"({value:.3f} nA), and the PMOS is W {pwidth:g} / L {plength:g} um ({pvalue:.3f} nA)."]

    # Sweep summaries
    lines += sweep_summary(sweeps)

    # Conditions
    lines += ["", "## Conditions", "", "```"] + [condition.line() for condition in conditions(sweeps, table, line_tau_us)]
    lines += ["```"]
    return lines


def sweep_summary(sweeps):
    """Tables of the equal-area device sweep, the drain sweep, the leakage sweep and the Monte Carlo"""
    lines = ["", "## Device sweep", "",
             "Each device has the same gate area (PMOS 32 um2, NMOS 64 um2) and is diode connected. The gate voltage "
             "is given at the two ends that bound a bank, 10 nA at ff 125 C and 200 nA at ss -40 C, and gm/Id at "
             "25 nA at fast. Cgg is at 25 nA at slow.", "",
             "| Polarity | W/L | W (um) | L (um) | Series | Gate at 10 nA, ff 125 C (V) | Gate at 200 nA, ss -40 C (V) | "
             "gm/Id at 25 nA, fast (1/V) | Cgg at 25 nA, slow (fF) |",
             "|---|---|---|---|---|---|---|---|---|"]
    geometries = []
    for row in sweeps.sweep_rows:
        if "ratio" in row and row.get("area_um2") and (row["polarity"], row["ratio"]) not in [g[:2] for g in geometries]:
            geometries.append((row["polarity"], row["ratio"], row))
    for polarity, ratio, row in geometries:
        device = Device("sweep", polarity, row["width_um"], row["length_um"], int(row["series"]))
        try:
            cold = sweeps.point(device, HOT_CONDITION, 10.0)["gate_v"]
            hot = sweeps.point(device, "ss_cold", 200.0)["gate_v"]
            fast = sweeps.point(device, "fast", 25.0)["gm_over_id"]
            cgg = sweeps.point(device, SLOW_CONDITION, 25.0)["cgg_ff"]
        except SizingError:
            continue
        lines.append(f"| {polarity.upper()}MOS | {ratio} | {row['width_um']:g} | {row['length_um']:g} | {device.series} | "
                     f"{cold:.3f} | {hot:.3f} | {fast:.1f} | {cgg:.0f} |")

    # Drain sweep
    lines += ["", "## Copy error against drain voltage", "",
              "A copy shares the gate of a diode reference at 25 nA and its drain is held at each voltage. The error is "
              "the copy's current over the reference's, less one.", "",
              "| Polarity | W/L | Condition | Reference drain (V) | Copy at 0.2 V (%) | Copy at 0.6 V (%) | Copy at 1.0 V (%) |",
              "|---|---|---|---|---|---|---|"]
    cases = []
    for row in sweeps.drain:
        case = (row["polarity"], row["ratio"], row["condition"])
        if case not in cases:
            cases.append(case)
    for polarity, ratio, condition in cases:
        rows = {round(row["drain_v"], 3): row for row in sweeps.drain
                if (row["polarity"], row["ratio"], row["condition"]) == (polarity, ratio, condition)}
        if not all(volts in rows for volts in (0.2, 0.6, 1.0)):
            raise SizingError(f"the drain sweep lacks 0.2, 0.6 or 1.0 V for {polarity} W/L {ratio:g} at {condition}")
        lines.append(f"| {polarity.upper()}MOS | {ratio:g} | {condition} | {rows[0.6]['reference_v']:.3f} | "
                     f"{rows[0.2]['copy_error_pct']:+.2f} | {rows[0.6]['copy_error_pct']:+.2f} | "
                     f"{rows[1.0]['copy_error_pct']:+.2f} |")

    # Leakage sweep
    lines += ["", "## Off current", "",
              "One device with its gate at the off rail and 1.2 V across, in its worse direction, in nA.", ""]
    for polarity in ("n", "p"):
        for condition in sorted({row["condition"] for row in sweeps.leakage}):
            worst = {}
            for row in sweeps.leakage:
                if row["polarity"] == polarity and row["condition"] == condition and math.isclose(row["volts"], 1.2):
                    key = (row["width_um"], row["length_um"])
                    worst[key] = max(worst.get(key, -math.inf), row["off_current_na"])
            widths = sorted({key[0] for key in worst})
            lengths = sorted({key[1] for key in worst})
            if not worst:
                continue
            lines += [f"{polarity.upper()}MOS at {condition}:", "",
                      "| W (um) | " + " | ".join(f"L {length:g}" for length in lengths) + " |",
                      "|---|" + "---|" * len(lengths)]
            for width in widths:
                lines.append(f"| {width:g} | " + " | ".join(f"{worst[(width, length)]:.3g}" if (width, length) in worst
                                                            else "" for length in lengths) + " |")
            lines.append("")

    # Monte Carlo
    lines += ["## Pair Monte Carlo", "",
              "A pair at 25 nA with equal drains, 40 samples with the seeds 1 to 40, against the formula "
              "gm/Id x AVt x sqrt(2) / sqrt(W L) with gm/Id of the same geometry and corner.", "",
              "| Polarity | W/L | Condition | Mean (nA) | Sigma (nA) | gm/Id (1/V) | Formula (nA) | Ratio |",
              "|---|---|---|---|---|---|---|---|"]
    for row in sweeps.mismatch:
        lines.append(f"| {row['polarity'].upper()}MOS | {row['ratio']:g} | {row['condition']} | {row['mean_na']:+.3f} | "
                     f"{row['sigma_na']:.3f} | {row['gm_over_id']:.1f} | {row['formula_na']:.3f} | "
                     f"{row['sigma_na'] / row['formula_na']:.2f} |")
    return lines


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m currentmode.sizing", description="Size table and conditions of the study")
    sub = parser.add_subparsers(dest="command", required=True)
    geometry = sub.add_parser("geometries", help="write the geometries that the device sweep must cover")
    geometry.add_argument("--out", required=True)
    line = sub.add_parser("line", help="write and run the transient deck of the gate line check")
    line.add_argument("--out", required=True, help="run folder")
    report = sub.add_parser("report", help="check the table against the sweeps and write the report")
    report.add_argument("--sweeps", default="build/sizing")
    report.add_argument("--line-log", help="log of the gate line transient run (default SWEEPS/line/run.log)")
    report.add_argument("--out", help="Markdown file (default standard output)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "geometries":
            Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
            with open(arguments.out, "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(["polarity", "width_um", "length_um", "series"])
                for device in study_geometries():
                    writer.writerow([device.polarity, device.width_um, device.length_um, device.series])
            print(f"sizing: wrote {len(study_geometries())} geometries to {arguments.out}", file=sys.stderr)
            return 0

        if arguments.command == "line":
            print(f"sizing: running the gate line transient in {arguments.out}", file=sys.stderr)
            values = spice.run_deck(arguments.out, line_deck_text(), ["line_tau_us"], SizingError)
            print(f"sizing: line_tau_us = {values['line_tau_us']:.4g}", file=sys.stderr)
            return 0

        # Report and conditions
        print(f"sizing: reading sweeps from {arguments.sweeps}", file=sys.stderr)
        sweeps = Sweeps.read(arguments.sweeps)
        line_tau_us = read_line_tau(arguments.line_log or Path(arguments.sweeps) / "line" / "run.log")
        found = conditions(sweeps, TABLE, line_tau_us)
        for condition in found:
            print(condition.line())
        command = "python3 -m currentmode.sizing " + " ".join(argv if argv is not None else sys.argv[1:])
        text = report_text(sweeps, command, git_commit(Path(__file__).resolve().parents[1]), TABLE, line_tau_us)
    except SizingError as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 1
    if arguments.out:
        Path(arguments.out).write_text(text)
        print(f"sizing: wrote {arguments.out}", file=sys.stderr)
    else:
        sys.stdout.write(text)
    failed = sum(not condition.passed for condition in found)
    print(f"sizing: {len(found) - failed} of {len(found)} conditions passed", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
