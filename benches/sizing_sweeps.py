"""Device sizing sweeps"""

import argparse
import csv
import math
import os
import re
import shutil
import sys
import time
from dataclasses import dataclass
from functools import partial
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from currentmode import kit, spice  # noqa: E402

# Kit files
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
POLARITIES = ("nmos", "pmos")

# Geometry rules of the kit and of the library
GRID_NM = round(kit.GRID_UM * 1000)
MIN_WIDTH_NM = round(kit.MIN_WIDTH_UM * 1000)
MIN_LENGTH_NM = round(kit.MIN_LENGTH_UM * 1000)
MAX_UNIT_LENGTH_NM = 10000

# Device sweep
AREAS_UM2 = {"nmos": 64.0, "pmos": 32.0}
RATIOS = (4, 2, 1, 0.5, 0.3, 0.1, 0.05, 0.03, 0.025, 0.01)
CURRENTS_NA = (10, 25, 200)
STEP = 0.005
CGG_FREQUENCY_HZ = 100
CGG_DENSITY_FF_UM2 = {"nmos": 2.5, "pmos": 3.5}
CGG_CHECK = dict(condition="typ", ratio=1, current_na=25)

# A loose bound that only catches a broken measurement, such as a sign or a unit slip
CGG_RATIO_RANGE = (0.25, 2.0)

# Largest relative difference between two ways to the same figure, which catches an unconverged solution
AGREEMENT = 0.001

# Drain sweep
DRAIN_CURRENT_NA = 25
DRAIN_VOLTS = (0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)
DRAIN_RATIOS = (0.1, 0.025)

# The present devices are simulated as one wide device. The library builds them from four parallel units, and the
# narrower NMOS units sit at a higher gate voltage, so their copy error differs.
PRESENT_UM = {"nmos": (12.8, 10.0), "pmos": (16.0, 4.0)}

# Off-current sweep
LEAKAGE_WIDTHS_UM = (0.15, 0.3, 0.5, 1.0, 2.0)
LEAKAGE_LENGTHS_UM = (0.13, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0)
LEAKAGE_VOLTS = (1.2, 0.6)
HIGH_TERMINALS = ("drain", "source")

# A reltol of 1e-5 leaves the 0.5 % step about 0.1 % off. With an abstol of 1e-15 or less the large decks fall
# back to gmin and source stepping, whose result left long PMOS chains up to 1 mV off.
OPTIONS = ".option reltol=1e-6 abstol=1e-14 vntol=1e-9 gmin=1e-15"

# The first point of a large deck can need gmin stepping, which may stop short of the true solution, so every
# sweep starts one step early and drops that point
WARM_UP = 1

# CSV columns
DEVICE_COLUMNS = ("polarity", "condition", "process", "vdd", "temp", "ratio", "width_um", "length_um", "series",
                  "unit_length_um", "area_um2", "current_na", "gate_v", "gm_over_id", "cgg_ff")
DRAIN_COLUMNS = ("polarity", "condition", "process", "vdd", "temp", "ratio", "width_um", "length_um", "series",
                 "current_na", "reference_v", "drain_v", "copy_error_pct")
LEAKAGE_COLUMNS = ("polarity", "condition", "process", "vdd", "temp", "width_um", "length_um", "high_terminal",
                   "volts", "off_current_na")

# Log patterns


class SweepError(RuntimeError):
    """A run, a geometry or a value that the sweeps cannot use"""


@dataclass(frozen=True)
class Condition:
    name: str
    process: str
    vdd: float
    temp: float


CONDITIONS = (
    Condition("typ", "tt", 1.2, 27),
    Condition("slow", "ss", 1.2, 125),
    Condition("fast", "ff", 1.2, -40),
    Condition("ss_cold", "ss", 1.2, -40),
    Condition("ff_hot", "ff", 1.08, 125),
)
LEAKAGE_CONDITIONS = (
    Condition("slow", "ss", 1.2, 125),
    Condition("ff_125", "ff", 1.2, 125),
)


# Geometry

@dataclass(frozen=True)
class Geometry:
    """A composite device of series units with one width, all on the 5 nm grid

    Its length is the sum of the units as simulated, which can differ from the length asked for by a few grid steps.
    """
    width_nm: int
    series: int
    unit_length_nm: int

    @property
    def width_um(self):
        return self.width_nm / 1000

    @property
    def unit_length_um(self):
        return self.unit_length_nm / 1000

    @property
    def length_um(self):
        return self.series * self.unit_length_nm / 1000

    @property
    def area_um2(self):
        return self.width_nm * self.series * self.unit_length_nm / 1e6

    @property
    def ratio(self):
        return self.width_nm / (self.series * self.unit_length_nm)


def to_grid(micrometres):
    """Round a size in um to the nearest grid point in nm, halves upward"""
    return int(math.floor(micrometres * 1000 / GRID_NM + 0.5)) * GRID_NM


def split_length(length_nm):
    """Return the series count and the unit length on the grid for a total length"""
    if length_nm < MIN_LENGTH_NM:
        raise SweepError(f"length {length_nm / 1000:g} um is below the kit's minimum of {MIN_LENGTH_NM / 1000:g} um")
    series = -(-length_nm // MAX_UNIT_LENGTH_NM)
    steps = length_nm // GRID_NM

    # Round the unit to the grid with integers, halves upward
    unit_steps = (2 * steps + series) // (2 * series)
    return series, unit_steps * GRID_NM


def geometry_from_size(width_um, length_um):
    """Composite device of a given width and total length"""
    width_nm = max(to_grid(width_um), MIN_WIDTH_NM)
    series, unit_length_nm = split_length(to_grid(length_um))
    return Geometry(width_nm, series, unit_length_nm)


def geometry_from_ratio(area_um2, ratio):
    """Composite device of about the given gate area and W/L

    W = sqrt(A ratio) and L = sqrt(A / ratio), each on the grid. A width below the kit's minimum is raised to it,
    and then the area grows with it.
    """
    if area_um2 <= 0 or ratio <= 0:
        raise SweepError(f"area {area_um2} and ratio {ratio} must both be positive")
    return geometry_from_size(math.sqrt(area_um2 * ratio), math.sqrt(area_um2 / ratio))


# Netlist parts

def number(value):
    return f"{value:.12g}"


def chain(prefix, polarity, geometry, drain, gate, rail):
    """Instances of one composite device from the rail up to its drain, with a common gate and the body at the rail"""
    lines = []
    lower = rail
    for unit in range(1, geometry.series + 1):
        upper = drain if unit == geometry.series else f"{prefix}_n{unit}"
        lines.append(f"x{prefix}_u{unit} {upper} {gate} {lower} {rail} {MODELS[polarity]} "
                     f"w={number(geometry.width_um)}u l={number(geometry.unit_length_um)}u")
        lower = upper
    return lines


def rail_of(polarity):
    return "0" if polarity == "nmos" else "vdd"


def bias_source(name, polarity, node, current):
    """Current source that feeds a diode, scaled by the node scale

    It drives current into an NMOS drain from VDD and draws it out of a PMOS drain to ground.
    """
    ends = f"vdd {node}" if polarity == "nmos" else f"{node} 0"
    return f"g{name} {ends} scale 0 {current}"


def deck_head(title, condition):
    return [title, "",
            "* Models",
            f".lib cornerMOSlv.lib mos_{condition.process}",
            f".temp {number(condition.temp)}",
            OPTIONS, "",
            "* Supply",
            f"vsupply vdd 0 {number(condition.vdd)}"]


def print_lines(names):
    return [f"print {name}" for name in names]


# Device sweep

def device_points(polarity, geometries=None):
    """Return (ratio, geometry, current in nA) for each point of one polarity

    Without geometries the points are the equal-area W/L sweep. With them, they are the given devices.
    """
    if geometries is not None:
        return [(geometry.ratio, geometry, current) for geometry in geometries.get(polarity, [])
                for current in CURRENTS_NA]
    points = []
    for ratio in RATIOS:
        geometry = geometry_from_ratio(AREAS_UM2[polarity], ratio)
        points += [(ratio, geometry, current) for current in CURRENTS_NA]
    return points


def read_geometries(path):
    """Read polarity, width_um, length_um and series of each device from a CSV file"""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"no geometry file {path}")
    geometries = {}
    with open(path, newline="") as handle:
        for number, row in enumerate(csv.DictReader(handle), start=2):
            try:
                polarity = {"p": "pmos", "n": "nmos"}[row["polarity"]]
                width_nm = max(to_grid(float(row["width_um"])), MIN_WIDTH_NM)
                series = int(row["series"])
                length_nm = to_grid(float(row["length_um"]))
            except (KeyError, TypeError, ValueError):
                raise SweepError(f"{path} line {number} is not a device: {row}") from None
            if series < 1 or length_nm // series > MAX_UNIT_LENGTH_NM or length_nm % (series * GRID_NM):
                raise SweepError(f"{path} line {number}: {series} series units do not split {length_nm} nm "
                                 f"into units of at most {MAX_UNIT_LENGTH_NM} nm on the grid")
            geometries.setdefault(polarity, []).append(Geometry(width_nm, series, length_nm // series))
    if not geometries:
        raise SweepError(f"{path} holds no devices")
    return geometries


def device_deck(polarity, condition, geometries=None):
    """Deck of every device sweep point of one polarity and condition, and the names that it prints

    Each point has three circuits. Circuit d is the diode, fed by a current source scaled by the control voltage
    vscale, so that one DC sweep steps every current by -0.5 % and +0.5 %. After the sweep, the sources of the two
    held testbenches are set to the diode's voltage and vscale is set to 0, which leaves the diodes at an operating
    point of zero that needs no iterations. Testbench e holds gate and drain together with a 1 V AC input, so its
    current gives gm + gds, the small-signal form of the step. Testbench c holds the drain and drives only the
    gate, so the imaginary part of its gate current gives Cgg.

    Every source and body sits at ground, so a PMOS gate is negative. The solver's voltage tolerance scales with the
    node voltage, and a PMOS gate near VDD left the 0.5 % step up to 2 % off. VDD only feeds the NMOS current
    sources, so it does not change these figures.
    """
    points = device_points(polarity, geometries)
    if not points:
        return None, []
    sign = "" if polarity == "nmos" else "-"
    lines = deck_head(f"Sizing device sweep, {polarity}, {condition.name}", condition)
    lines.append("vscale scale 0 dc 1")
    for index, (ratio, geometry, current) in enumerate(points, start=1):
        nano = f"{current:g}n"
        lines += ["", f"* Point {index}, W/L {ratio:g}, {nano}A"]

        # Add the diode
        lines.append(bias_source(f"d{index}", polarity, f"d{index}_g", nano))
        lines += chain(f"d{index}", polarity, geometry, f"d{index}_g", f"d{index}_g", "0")

        # Add the held diode testbench
        lines.append(f"ve{index} e{index}_g 0 dc 0 ac 1")
        lines += chain(f"e{index}", polarity, geometry, f"e{index}_g", f"e{index}_g", "0")

        # Add the capacitance testbench
        lines.append(f"vcg{index} c{index}_g 0 dc 0 ac 1")
        lines.append(f"vcd{index} c{index}_d 0 dc 0")
        lines += chain(f"c{index}", polarity, geometry, f"c{index}_d", f"c{index}_g", "0")

    # Step every current by -0.5 %, 0 and +0.5 % after the warm-up point
    step_log = math.log((1 + STEP) / (1 - STEP))
    low, middle, high = WARM_UP, WARM_UP + 1, WARM_UP + 2
    names = ["dc_points"]
    lines += ["", ".control",
              f"dc vscale {number(1 - (WARM_UP + 1) * STEP)} {number(1 + STEP * 1.02)} {number(STEP)}",
              "let dc_points = length(v(d1_g))"]
    for index in range(1, len(points) + 1):
        node = f"v(d{index}_g)"
        lines.append(f"let gate_v_{index} = {sign}{node}[{middle}]")
        lines.append(f"let gm_step_{index} = {number(step_log)} / abs({node}[{high}] - {node}[{low}])")
        names += [f"gate_v_{index}", f"gm_step_{index}"]
    lines += print_lines(names)

    # Hold both testbenches at the diode's voltage and turn the diodes off
    for index in range(1, len(points) + 1):
        lines += [f"let hold_{index} = v(d{index}_g)[{middle}]",
                  f"alter ve{index} dc = hold_{index}",
                  f"alter vcg{index} dc = hold_{index}",
                  f"alter vcd{index} dc = hold_{index}"]
    lines.append("alter vscale dc = 0")

    # Check that each held diode carries its current
    hold_names = []
    lines.append("op")
    for index, (_, _, current) in enumerate(points, start=1):
        lines.append(f"let hold_na_{index} = {sign}i(ve{index}) * -1e9")
        hold_names.append(f"hold_na_{index}")
    lines += print_lines(hold_names)

    # Read gm and Cgg from one low-frequency AC point
    ac_names = []
    lines.append(f"ac lin 1 {CGG_FREQUENCY_HZ} {CGG_FREQUENCY_HZ}")
    for index, (_, _, current) in enumerate(points, start=1):
        lines.append(f"let gm_ac_{index} = real(-i(ve{index})) / {current:g}e-9")
        lines.append(f"let cgg_{index} = imag(-i(vcg{index})) / (2 * pi * {CGG_FREQUENCY_HZ}) * 1e15")
        ac_names += [f"gm_ac_{index}", f"cgg_{index}"]
    lines += print_lines(ac_names)
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n", names + hold_names + ac_names


def device_rows(polarity, condition, values, geometries=None):
    """CSV rows of one device run, checked for the sweep length, positive values and agreeing figures"""
    if not device_points(polarity, geometries):
        return []
    if values["dc_points"] != WARM_UP + 3:
        raise SweepError(f"the current step gave {values['dc_points']:g} points, not {WARM_UP + 3}")
    rows = []
    for index, (ratio, geometry, current) in enumerate(device_points(polarity, geometries), start=1):
        gate_v = values[f"gate_v_{index}"]
        step = values[f"gm_step_{index}"]
        held = values[f"hold_na_{index}"]
        small_signal = values[f"gm_ac_{index}"]
        cgg = values[f"cgg_{index}"]
        where = f"{polarity} {condition.name} W/L {ratio:g} at {current:g} nA"
        if step <= 0 or cgg <= 0:
            raise SweepError(f"{where}: gm/Id {step:g} and Cgg {cgg:g} fF must both be positive")
        if abs(held / current - 1) > AGREEMENT:
            raise SweepError(f"{where}: the diode held at its own voltage carries {held:.6g} nA")
        if abs(small_signal / step - 1) > AGREEMENT:
            raise SweepError(f"{where}: gm/Id from the step ({step:.6g}) and from AC ({small_signal:.6g}) differ "
                             f"by more than {AGREEMENT:.1%}")
        rows.append(dict(polarity=polarity, **condition_fields(condition), ratio=f"{ratio:g}",
                         width_um=f"{geometry.width_um:g}", length_um=f"{geometry.length_um:g}",
                         series=geometry.series, unit_length_um=f"{geometry.unit_length_um:g}",
                         area_um2=f"{geometry.area_um2:.6g}", current_na=f"{current:g}", gate_v=f"{gate_v:.6g}",
                         gm_over_id=f"{step:.6g}", cgg_ff=f"{cgg:.6g}"))
    return rows


def cgg_check(rows):
    """Return {polarity: Cgg over density times area} at the check point, raising when it is far off"""
    ratios = {}
    for polarity in POLARITIES:
        matches = [row for row in rows if row["polarity"] == polarity and row["condition"] == CGG_CHECK["condition"]
                   and float(row["ratio"]) == CGG_CHECK["ratio"] and float(row["current_na"]) == CGG_CHECK["current_na"]]
        if len(matches) != 1:
            raise SweepError(f"{len(matches)} device rows for the Cgg check of {polarity}, not 1")
        row = matches[0]
        ratio = float(row["cgg_ff"]) / (CGG_DENSITY_FF_UM2[polarity] * float(row["area_um2"]))
        low, high = CGG_RATIO_RANGE
        if not low <= ratio <= high:
            raise SweepError(f"{polarity} Cgg is {ratio:.3g} times {CGG_DENSITY_FF_UM2[polarity]:g} fF/um2 times the area, "
                             f"outside {low:g} to {high:g}")
        ratios[polarity] = ratio
    return ratios


# Drain sweep

def drain_geometries(polarity):
    """Return (ratio, geometry) for the present device and the two narrow ones"""
    present = geometry_from_size(*PRESENT_UM[polarity])
    entries = [(present.ratio, present)]
    entries += [(ratio, geometry_from_ratio(AREAS_UM2[polarity], ratio)) for ratio in DRAIN_RATIOS]
    return entries


def drain_deck(polarity, condition):
    """Deck of a reference diode and one copy for every geometry and drain voltage, and the names that it prints

    The currents come from sources scaled by vscale, which a two-point DC sweep brings from a warm-up value to 1.
    The copy current is read at its drain source, as a load would see it, so it includes junction and gate leakage.
    At 125 C these reach about 1 % of 25 nA on the present PMOS.
    """
    rail = rail_of(polarity)
    lines = deck_head(f"Sizing drain sweep, {polarity}, {condition.name}", condition)
    lines.append("vscale scale 0 dc 1")
    names = ["dc_points"]
    measures = ["let dc_points = length(v(scale))"]
    last = WARM_UP
    for shape, (ratio, geometry) in enumerate(drain_geometries(polarity), start=1):
        for step, drain_v in enumerate(DRAIN_VOLTS, start=1):
            tag = f"{shape}_{step}"
            lines += ["", f"* W/L {ratio:g}, copy drain at {drain_v:g} V"]

            # Add the reference diode
            lines.append(bias_source(f"r{tag}", polarity, f"r{tag}_g", f"{DRAIN_CURRENT_NA:g}n"))
            lines += chain(f"r{tag}", polarity, geometry, f"r{tag}_g", f"r{tag}_g", rail)

            # Add the copy with its drain held
            lines += chain(f"y{tag}", polarity, geometry, f"y{tag}_d", f"r{tag}_g", rail)
            lines.append(f"vy{tag} y{tag}_d 0 {number(drain_v)}")

            # An NMOS copy draws current out of its drain source and a PMOS copy drives current into it
            sign = "-" if polarity == "nmos" else ""
            measures.append(f"let reference_v_{tag} = v(r{tag}_g)[{last}]")
            measures.append(f"let copy_na_{tag} = {sign}i(vy{tag})[{last}] * 1e9")
            names += [f"reference_v_{tag}", f"copy_na_{tag}"]
    sweep = f"dc vscale {number(1 - WARM_UP * 0.01)} {number(1.0001)} 0.01"
    lines += ["", ".control", sweep] + measures + print_lines(names) + [".endc", "", ".end"]
    return "\n".join(lines) + "\n", names


def drain_rows(polarity, condition, values):
    if values["dc_points"] != WARM_UP + 1:
        raise SweepError(f"the bias sweep gave {values['dc_points']:g} points, not {WARM_UP + 1}")
    rows = []
    for shape, (ratio, geometry) in enumerate(drain_geometries(polarity), start=1):
        for step, drain_v in enumerate(DRAIN_VOLTS, start=1):
            tag = f"{shape}_{step}"
            error = 100 * (values[f"copy_na_{tag}"] - DRAIN_CURRENT_NA) / DRAIN_CURRENT_NA
            rows.append(dict(polarity=polarity, **condition_fields(condition), ratio=f"{ratio:g}",
                             width_um=f"{geometry.width_um:g}", length_um=f"{geometry.length_um:g}",
                             series=geometry.series, current_na=f"{DRAIN_CURRENT_NA:g}",
                             reference_v=f"{values[f'reference_v_{tag}']:.6g}", drain_v=f"{drain_v:g}",
                             copy_error_pct=f"{error:.6g}"))
    return rows


# Off-current sweep

def leakage_points():
    """Return (geometry, high terminal, volts) for every off-current point"""
    return [(geometry_from_size(width, length), terminal, volts)
            for width in LEAKAGE_WIDTHS_UM for length in LEAKAGE_LENGTHS_UM
            for terminal in HIGH_TERMINALS for volts in LEAKAGE_VOLTS]


def leakage_deck(polarity, condition):
    """Deck of one off device for every off-current point, and the names that it prints

    The gate and the body sit at the off rail. One terminal sits at that rail too and the other is the given volts
    away from it, so an NMOS spans 0 V to volts and a PMOS spans vdd - volts to vdd. The current is read at the
    terminal on the off rail, where the junction has no bias, so junction leakage of the other terminal is left out.
    For an NMOS that terminal is the low one and for a PMOS the high one.
    """
    off = rail_of(polarity)
    lines = deck_head(f"Sizing off-current sweep, {polarity}, {condition.name}", condition)
    names = []
    measures = []
    for index, (geometry, terminal, volts) in enumerate(leakage_points(), start=1):
        if geometry.series != 1:
            raise SweepError(f"an off-current device of {geometry.length_um:g} um would need series units")
        low_v = 0.0 if polarity == "nmos" else condition.vdd - volts
        high_v = low_v + volts
        drain, source = (f"l{index}_h", f"l{index}_l") if terminal == "drain" else (f"l{index}_l", f"l{index}_h")
        lines += ["", f"* W {geometry.width_um:g} um, L {geometry.length_um:g} um, {terminal} high by {volts:g} V",
                  f"xl{index} {drain} {off} {source} {off} {MODELS[polarity]} "
                  f"w={number(geometry.width_um)}u l={number(geometry.unit_length_um)}u",
                  f"vh{index} l{index}_h 0 {number(high_v)}",
                  f"vl{index} l{index}_l 0 {number(low_v)}"]
        measured = f"vl{index}" if polarity == "nmos" else f"vh{index}"
        measures.append(f"let off_na_{index} = i({measured}) * 1e9")
        names.append(f"off_na_{index}")
    lines += ["", ".control", "op"] + measures + print_lines(names) + [".endc", "", ".end"]
    return "\n".join(lines) + "\n", names


def leakage_rows(polarity, condition, values):
    rows = []
    for index, (geometry, terminal, volts) in enumerate(leakage_points(), start=1):
        rows.append(dict(polarity=polarity, **condition_fields(condition), width_um=f"{geometry.width_um:g}",
                         length_um=f"{geometry.length_um:g}", high_terminal=terminal, volts=f"{volts:g}",
                         off_current_na=f"{abs(values[f'off_na_{index}']):.6g}"))
    return rows


# Runs

def condition_fields(condition):
    return dict(condition=condition.name, process=condition.process, vdd=f"{condition.vdd:g}",
                temp=f"{condition.temp:g}")


def read_values(text, names):
    """Return {name: value} for every expected name in an ngspice log, or raise SweepError"""
    return spice.read_values(text, names, SweepError)


def run_deck(folder, text, names):
    """Run one deck in its own folder and return its values, or raise SweepError"""
    return spice.run_deck(folder, text, names, SweepError)


SWEEPS = {
    "device": (CONDITIONS, device_deck, device_rows, DEVICE_COLUMNS),
    "drain": (CONDITIONS, drain_deck, drain_rows, DRAIN_COLUMNS),
    "leakage": (LEAKAGE_CONDITIONS, leakage_deck, leakage_rows, LEAKAGE_COLUMNS),
}


CSV_NAMES = {"table": "table_device.csv"}


def run_sweep(name, work):
    """Run every polarity and condition of one sweep, one run at a time, and return its rows"""
    conditions, deck, to_rows, _ = SWEEPS[name]
    tasks = [(polarity, condition) for polarity in POLARITIES for condition in conditions]
    rows = []
    started = time.monotonic()
    for count, (polarity, condition) in enumerate(tasks, start=1):
        text, names = deck(polarity, condition)
        if text is None:
            continue
        values = run_deck(work / name / f"{polarity}_{condition.name}", text, names)
        new_rows = to_rows(polarity, condition, values)
        rows += new_rows
        print(f"sizing_sweeps: {name} run {count}/{len(tasks)} {polarity} {condition.name}: {len(new_rows)} rows "
              f"({time.monotonic() - started:.1f} s)", file=sys.stderr, flush=True)
    return rows


def write_csv(path, columns, rows):
    """Write the whole table under a temporary name, then move it into place"""
    partial = path.with_name(path.name + ".partial")
    with open(partial, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    os.replace(partial, path)


# Command line

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="Device, drain and off-current sweeps of sg13_lv_nmos and sg13_lv_pmos")
    parser.add_argument("--out", default="build/sizing", help="folder for the CSV files (default build/sizing)")
    parser.add_argument("--only", choices=tuple(SWEEPS) + ("table",), help="run one sweep only")
    parser.add_argument("--work", help="folder for the runs (default OUT/runs)")
    parser.add_argument("--geometries", help="CSV of devices (polarity, width_um, length_um, series) for the table sweep")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    work = Path(arguments.work) if arguments.work else out / "runs"
    names = [arguments.only] if arguments.only else list(SWEEPS)

    try:
        # Sweep the given devices as the table sweep
        if "table" in names or arguments.geometries:
            if not arguments.geometries:
                raise SweepError("the table sweep needs --geometries")
            geometries = read_geometries(arguments.geometries)
            SWEEPS["table"] = (CONDITIONS, partial(device_deck, geometries=geometries),
                               partial(device_rows, geometries=geometries), DEVICE_COLUMNS)
            if "table" not in names:
                names.append("table")

        # Remove the old tables so that a failed run leaves none behind
        for name in names:
            (out / CSV_NAMES.get(name, f"{name}.csv")).unlink(missing_ok=True)
        if shutil.which("ngspice") is None:
            raise SweepError("ngspice is not on the PATH")
        out.mkdir(parents=True, exist_ok=True)
        print(f"sizing_sweeps: {', '.join(names)} into {out}, runs in {work}", file=sys.stderr, flush=True)

        started = time.monotonic()
        for name in names:
            path = out / CSV_NAMES.get(name, f"{name}.csv")
            shutil.rmtree(work / name, ignore_errors=True)

            # Run the sweep
            rows = run_sweep(name, work)
            if name == "device":
                ratios = cgg_check(rows)
                text = ", ".join(f"{polarity} {ratio:.3f}" for polarity, ratio in ratios.items())
                print(f"sizing_sweeps: Cgg over the nominal density at {CGG_CHECK['condition']}, W/L "
                      f"{CGG_CHECK['ratio']}, {CGG_CHECK['current_na']} nA: {text}", file=sys.stderr, flush=True)

            # Write its table
            write_csv(path, SWEEPS[name][3], rows)
            print(f"sizing_sweeps: wrote {path} ({len(rows)} rows)", file=sys.stderr, flush=True)
        print(f"sizing_sweeps: done in {time.monotonic() - started:.1f} s", file=sys.stderr, flush=True)
    except SweepError as error:
        print(f"sizing_sweeps: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
