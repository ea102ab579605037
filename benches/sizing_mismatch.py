"""Sizing study mismatch"""

import argparse
import csv
import math
import os
import re
import shutil
import statistics
import sys
import time
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from currentmode import spice  # noqa: E402

# Bench conditions
REFERENCE_NA = 25.0
STEP = 0.005
SAMPLES = 40
LIMIT = 0.25
RATIOS = (4.0, 0.3, 0.03)
AREAS_UM2 = {"p": 32.0, "n": 64.0}
PLAN_AVT_MV_UM = {"p": 2.2, "n": 3.9}
MODEL_NAMES = {"p": "sg13_lv_pmos", "n": "sg13_lv_nmos"}
GRID_NM = 5
UNIT_LENGTH_LIMIT_UM = 10.0
MODEL_WIDTH_LIMIT_UM = 10.0

# Kit files
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
MISMATCH_PARAMETERS = KIT / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"

# Log patterns

COLUMNS = ["polarity", "condition", "process", "temp", "ratio", "width_um", "length_um", "series", "area_um2",
           "samples", "mean_na", "sigma_na", "gm_over_id", "avt_mv_um", "formula_na", "ratio_to_formula",
           "within_25pct"]


class StudyError(RuntimeError):
    """A run, a deck or a value that the study cannot use"""


@dataclass(frozen=True)
class Condition:
    name: str
    process: str
    vdd: float
    temp: float


CONDITIONS = (Condition("ss_cold", "ss", 1.2, -40.0), Condition("ff_cold", "ff", 1.2, -40.0))


@dataclass(frozen=True)
class Geometry:
    polarity: str
    ratio: float
    width_nm: int
    unit_length_nm: int
    series: int

    @property
    def label(self):
        return f"{self.polarity}{RATIOS.index(self.ratio) + 1}" if self.ratio in RATIOS else f"{self.polarity}x"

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
        return self.width_um * self.length_um


# Geometry

def snap_nm(micrometres):
    """Round a length in um to the nearest grid point, in nm, halves upward"""
    return GRID_NM * math.floor(micrometres * 1000 / GRID_NM + 0.5)


def geometry(polarity, area_um2, ratio):
    """Return the device of the given area and W/L, split into series units where L is over 10 um"""
    if polarity not in MODEL_NAMES:
        raise StudyError(f"polarity must be n or p, not {polarity!r}")
    if not (area_um2 > 0 and ratio > 0):
        raise StudyError(f"area and W/L must be positive, not {area_um2} and {ratio}")
    width_nm = snap_nm(math.sqrt(area_um2 * ratio))
    length_nm = snap_nm(math.sqrt(area_um2 / ratio))
    if width_nm < GRID_NM or length_nm < GRID_NM:
        raise StudyError(f"area {area_um2} um2 at W/L {ratio} rounds to nothing on the {GRID_NM} nm grid")

    # Split a long device into equal units and put each unit back on the grid
    series = max(1, math.ceil(length_nm / (UNIT_LENGTH_LIMIT_UM * 1000)))
    unit_nm = GRID_NM * math.floor(length_nm / series / GRID_NM + 0.5)
    return Geometry(polarity, ratio, width_nm, unit_nm, series)


def study_geometries():
    return [geometry(polarity, AREAS_UM2[polarity], ratio) for polarity in ("p", "n") for ratio in RATIOS]


# Statistics

@dataclass(frozen=True)
class Comparison:
    mean_na: float
    sigma_na: float
    formula_na: float

    @property
    def ratio(self):
        """Monte Carlo sigma over the formula sigma"""
        return self.sigma_na / self.formula_na

    @property
    def within_limit(self):
        return abs(self.ratio - 1) <= LIMIT


def formula_sigma_na(gm_over_id, avt_mv_um, area_um2):
    """Pair current sigma in nA from the Vt area coefficient of one device"""
    if not (gm_over_id > 0 and avt_mv_um > 0 and area_um2 > 0):
        raise StudyError(f"gm/Id, AVt and area must be positive, not {gm_over_id}, {avt_mv_um} and {area_um2}")
    return REFERENCE_NA * gm_over_id * avt_mv_um * 1e-3 * math.sqrt(2) / math.sqrt(area_um2)


def compare(values, formula_na):
    """Return the mean, the sample sigma and the formula of one case"""
    numbers = list(values)
    if len(numbers) < 2:
        raise StudyError(f"a sigma needs 2 or more samples, not {len(numbers)}")
    if not all(isinstance(number, float) and math.isfinite(number) for number in numbers):
        raise StudyError(f"samples hold a value that is not a finite number: {numbers}")
    if not (math.isfinite(formula_na) and formula_na > 0):
        raise StudyError(f"the formula sigma must be a positive number, not {formula_na}")
    return Comparison(statistics.fmean(numbers), statistics.stdev(numbers), formula_na)


# Kit coefficients

def kit_coefficients(path=MISMATCH_PARAMETERS):
    """Return the kit's one-device Vt coefficient in mV um for n and p"""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise StudyError(f"cannot read the kit's mismatch parameters: {error}") from None
    coefficients = {}
    for polarity, model in (("n", "nmos"), ("p", "pmos")):
        match = re.search(rf"^\s*\.param\s+sg13g2_lv_{model}_delvto_mm\s*=\s*(\S+)", text, re.IGNORECASE | re.MULTILINE)
        if not match:
            raise StudyError(f"{path} sets no sg13g2_lv_{model}_delvto_mm")
        try:
            coefficients[polarity] = float(match[1]) * 1000
        except ValueError:
            raise StudyError(f"sg13g2_lv_{model}_delvto_mm reads '{match[1]}', which is not a number") from None
    return coefficients


# Decks

def chain_lines(name, drain, gate, source, bulk, device):
    """One device as a chain of equal units from drain to source with one common gate"""
    nodes = [drain] + [f"{name}_m{unit}" for unit in range(1, device.series)] + [source]
    return [f"x{name}_{unit + 1} {nodes[unit]} {gate} {nodes[unit + 1]} {bulk} {MODEL_NAMES[device.polarity]} "
            f"w={device.width_nm}n l={device.unit_length_nm}n" for unit in range(device.series)]


def deck_header(title, library, condition, seed=None):
    lines = [title, "", "* Models", f".lib {MODELS} {library}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {condition.temp:g}", "", "* Supply", f"vsupply vdd 0 {condition.vdd:g}"]
    return lines


def shift_name(device, side):
    return f"{device.label}_{side}_shift"


def difference_name(device):
    return f"{device.label}_difference_na"


def pair_names(devices):
    return [name for device in devices
            for name in (difference_name(device), shift_name(device, "a"), shift_name(device, "b"))]


def pair_deck(condition, seed, devices):
    """All pairs of one condition with mismatch, one seed"""
    lines = deck_header(f"Sizing mismatch, {condition.name}, seed {seed}", f"mos_{condition.process}_mismatch",
                        condition, seed)
    measures = []
    for device in devices:
        label = device.label
        rail = "vdd" if device.polarity == "p" else "0"
        lines += ["", f"* {label}, W {device.width_um:g} um, L {device.length_um:g} um in {device.series}"]

        # Diode A at the reference, sensed at its drain
        # The sense sources point along the drain current, so A and B both read positive. Sensing at the drain
        # leaves out the gate leakage, a few fA here, that the reference source also feeds.
        if device.polarity == "p":
            lines += [f"i{label}_a {label}_a 0 {REFERENCE_NA:g}n", f"v{label}_a {label}_ad {label}_a 0"]
        else:
            lines += [f"i{label}_a vdd {label}_a {REFERENCE_NA:g}n", f"v{label}_a {label}_a {label}_ad 0"]
        lines += chain_lines(f"{label}_a", f"{label}_ad", f"{label}_a", rail, rail, device)

        # Hold B's drain at A's drain voltage
        lines.append(f"e{label}_b {label}_be 0 {label}_a 0 1")
        if device.polarity == "p":
            lines.append(f"v{label}_b {label}_bd {label}_be 0")
        else:
            lines.append(f"v{label}_b {label}_be {label}_bd 0")
        lines += chain_lines(f"{label}_b", f"{label}_bd", f"{label}_a", rail, rail, device)

        # Read the difference and the first unit's threshold shift of each side
        device_kind = f"n{MODEL_NAMES[device.polarity]}"
        measures += [f"let {difference_name(device)} = (i(v{label}_b) - i(v{label}_a)) * 1e9",
                     f"let {shift_name(device, 'a')} = @n.x{label}_a_1.{device_kind}[delvto]",
                     f"let {shift_name(device, 'b')} = @n.x{label}_b_1.{device_kind}[delvto]"]
    measures += [f"print {name}" for name in pair_names(devices)]
    lines += ["", ".control", "op"] + measures + [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def step_names(device):
    return [f"{device.label}_vgs_low", f"{device.label}_vgs_high"]


def step_deck(condition, devices):
    """Each diode at the reference less and plus the step, nominal models"""
    lines = deck_header(f"Sizing gm/Id, {condition.name}", f"mos_{condition.process}", condition)
    measures = []
    for device in devices:
        label = device.label
        rail = "vdd" if device.polarity == "p" else "0"
        lines += ["", f"* {label}, W {device.width_um:g} um, L {device.length_um:g} um in {device.series}"]
        for side, scale in (("low", 1 - STEP), ("high", 1 + STEP)):
            node = f"{label}_{side}"
            current = f"{REFERENCE_NA * scale:.6g}n"
            if device.polarity == "p":
                lines.append(f"i{node} {node} 0 {current}")
                measures.append(f"let {label}_vgs_{side} = v(vdd) - v({node})")
            else:
                lines.append(f"i{node} vdd {node} {current}")
                measures.append(f"let {label}_vgs_{side} = v({node})")
            lines += chain_lines(node, node, node, rail, rail, device)
    measures += [f"print {name}" for device in devices for name in step_names(device)]
    lines += ["", ".control", "op"] + measures + [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def gm_over_id(low_volts, high_volts):
    """gm/Id in 1/V from the gate voltages at the two currents"""
    rise = high_volts - low_volts
    if not (math.isfinite(rise) and rise > 0):
        raise StudyError(f"the gate voltage does not rise with the current ({low_volts} V to {high_volts} V)")
    return 2 * STEP / rise


# Runs

def check_draws(values, devices):
    """Raise unless A and B drew their own threshold shifts"""
    for device in devices:
        shift_a, shift_b = values[shift_name(device, "a")], values[shift_name(device, "b")]
        if shift_a == 0 or shift_b == 0 or shift_a == shift_b:
            raise StudyError(f"{device.label}: A and B drew threshold shifts {shift_a} and {shift_b}; "
                             f"mismatch is not drawn per instance")


def read_values(text, names):
    """Return {name: value} for every expected name in an ngspice log, or raise StudyError"""
    return spice.read_values(text, names, StudyError)


def run_deck(folder, text, names):
    """Run one deck in its own folder and return its values, or raise StudyError"""
    return spice.run_deck(folder, text, names, StudyError)


def run_study(samples, devices, work):
    """Return ({(condition, label): gm/Id}, {(condition, label): [differences]}) over all runs"""
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on the PATH")
    total = len(CONDITIONS) * (samples + 2)
    count = 0
    started = time.monotonic()

    def progress(text):
        print(f"run {count}/{total}: {text} ({time.monotonic() - started:.0f} s)", file=sys.stderr, flush=True)

    steps, differences = {}, {}
    for condition in CONDITIONS:
        # Measure gm/Id with the nominal models
        names = [name for device in devices for name in step_names(device)]
        values = run_deck(work / f"{condition.name}_nominal", step_deck(condition, devices), names)
        for device in devices:
            low, high = (values[name] for name in step_names(device))
            steps[(condition.name, device.label)] = gm_over_id(low, high)
        count += 1
        progress(f"{condition.name} gm/Id done")

        # Draw every seed
        for seed in range(1, samples + 1):
            values = run_deck(work / f"{condition.name}_seed{seed:02d}", pair_deck(condition, seed, devices),
                              pair_names(devices))
            check_draws(values, devices)
            if seed == 1:
                first = values
            for device in devices:
                differences.setdefault((condition.name, device.label), []).append(values[difference_name(device)])
            count += 1
            progress(f"{condition.name} seed {seed} done")

        # Repeat the first seed, which must give the same numbers
        repeat = run_deck(work / f"{condition.name}_seed01_repeat", pair_deck(condition, 1, devices),
                          pair_names(devices))
        if repeat != first:
            changed = next(name for name in first if first[name] != repeat[name])
            raise StudyError(f"{condition.name} seed 1 gave {changed} = {first[changed]} and then {repeat[changed]}")
        count += 1
        progress(f"{condition.name} seed 1 repeated with the same numbers")
    return steps, differences


# Results

def study_rows(steps, differences, devices):
    """One row per polarity, condition and geometry"""
    rows = []
    for device in devices:
        for condition in CONDITIONS:
            key = (condition.name, device.label)
            avt = PLAN_AVT_MV_UM[device.polarity]
            comparison = compare(differences[key], formula_sigma_na(steps[key], avt, device.area_um2))
            rows.append({
                "polarity": device.polarity, "condition": condition.name, "process": condition.process,
                "temp": f"{condition.temp:g}", "ratio": f"{device.ratio:g}", "width_um": f"{device.width_um:g}",
                "length_um": f"{device.length_um:g}", "series": device.series, "area_um2": f"{device.area_um2:.4f}",
                "samples": len(differences[key]), "mean_na": f"{comparison.mean_na:.4f}",
                "sigma_na": f"{comparison.sigma_na:.4f}", "gm_over_id": f"{steps[key]:.3f}", "avt_mv_um": f"{avt:g}",
                "formula_na": f"{comparison.formula_na:.4f}", "ratio_to_formula": f"{comparison.ratio:.3f}",
                "within_25pct": "yes" if comparison.within_limit else "no"})
    return rows


def write_table(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


def summary_lines(rows):
    lines = [f"{'case':<24} {'mean nA':>9} {'sigma nA':>9} {'formula nA':>10} {'ratio':>6}  result"]
    for row in rows:
        case = f"{row['polarity']} {row['condition']} W/L {row['ratio']}"
        result = "PASS" if row["within_25pct"] == "yes" else "FAIL"
        lines.append(f"{case:<24} {row['mean_na']:>9} {row['sigma_na']:>9} {row['formula_na']:>10} "
                     f"{row['ratio_to_formula']:>6}  {result}")
    return lines


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Pair current mismatch of sg13_lv_nmos and sg13_lv_pmos against the area formula")
    parser.add_argument("--out", required=True, help="folder for mismatch.csv")
    parser.add_argument("--samples", type=int, default=SAMPLES, help=f"seeds per geometry and condition (default {SAMPLES})")
    parser.add_argument("--work", help="folder for the runs (default OUT/mismatch_runs)")
    parser.add_argument("--strict", action="store_true", help="exit non-zero when a case is outside 25 %%")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    work = Path(arguments.work) if arguments.work else out / "mismatch_runs"

    try:
        # Check the inputs
        if arguments.samples < 2:
            raise StudyError(f"--samples must be 2 or more, not {arguments.samples}")
        devices = study_geometries()
        kit = kit_coefficients()
        for polarity in ("n", "p"):
            print(f"sizing_mismatch: {MODEL_NAMES[polarity]} AVt {PLAN_AVT_MV_UM[polarity]:g} mV um (plan), "
                  f"{kit[polarity]:g} mV um (kit delvto_mm)", file=sys.stderr)
        for device in devices:
            note = ", wider than the model's 10 um range" if device.width_um > MODEL_WIDTH_LIMIT_UM else ""
            print(f"sizing_mismatch: {device.label} W {device.width_um:g} um, L {device.series} x "
                  f"{device.unit_length_um:g} um{note}", file=sys.stderr)
        print(f"sizing_mismatch: {len(devices)} geometries, {len(CONDITIONS)} conditions, {arguments.samples} samples",
              file=sys.stderr, flush=True)

        # Run and compare
        started = time.monotonic()
        steps, differences = run_study(arguments.samples, devices, work)
        print(f"sizing_mismatch: runs took {time.monotonic() - started:.0f} s", file=sys.stderr)
        rows = study_rows(steps, differences, devices)
    except StudyError as error:
        print(f"sizing_mismatch: error: {error}", file=sys.stderr)
        return 1

    # Write the table and list every case
    write_table(out / "mismatch.csv", rows)
    print("\n".join(summary_lines(rows)))
    print(f"sizing_mismatch: wrote {out / 'mismatch.csv'}", file=sys.stderr)
    failed = [row for row in rows if row["within_25pct"] != "yes"]
    if failed:
        print(f"sizing_mismatch: {len(failed)} of {len(rows)} cases are outside 25 % of the formula", file=sys.stderr)
        if arguments.strict:
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
