"""Mirror copy error table"""

import argparse
import math
import os
import re
import shlex
import shutil
import statistics
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from currentmode import spice  # noqa: E402
from currentmode.records import mirror_records  # noqa: E402

# Bench conditions
REFERENCE_NA = 25.0
COPY_VOLTS = 0.6
LIMIT_NA = 3.0
SAMPLES = 40
CORNER_NAMES = ("typ", "slow", "fast")
LIMITS_FILE = ROOT / "signoff" / "primitives.limits.toml"

# Kit files
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"

# Log patterns


class TableError(RuntimeError):
    """A run, a netlist or a value that the table cannot use"""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def label(self):
        return f"{self.name} ({self.process}, {self.temp:g} C)"


@dataclass(frozen=True)
class Statistics:
    mean: float
    sigma: float

    @property
    def worst(self):
        """Largest error that mean and 3 sigma allow, either way"""
        return abs(self.mean) + 3 * self.sigma

    @property
    def within_limit(self):
        return self.worst <= LIMIT_NA


# Statistics

def copy_statistics(values):
    """Return the mean and sample sigma of one copy's errors"""
    numbers = list(values)
    if len(numbers) < 2:
        raise TableError(f"a sigma needs 2 or more samples, not {len(numbers)}")
    if not all(isinstance(number, float) and math.isfinite(number) for number in numbers):
        raise TableError(f"samples hold a value that is not a finite number: {numbers}")
    return Statistics(statistics.fmean(numbers), statistics.stdev(numbers))


def worst_of(entries):
    """Return the (label, Statistics) pair with the largest worst error; the first one wins a tie"""
    entries = list(entries)
    if not entries:
        raise TableError("no entries to pick a worst from")
    return max(entries, key=lambda entry: entry[1].worst)


# Corners

def read_corners(path=LIMITS_FILE):
    """Read the typ, slow and fast corners from the sign-off limits"""
    with open(path, "rb") as handle:
        entries = {entry["name"]: entry for entry in tomllib.load(handle).get("corner", [])}
    missing = [name for name in CORNER_NAMES if name not in entries]
    if missing:
        raise TableError(f"{path} holds no corner {', '.join(missing)}")
    return [Corner(name, entries[name]["process"], float(entries[name]["vdd"]), float(entries[name]["temp"]))
            for name in CORNER_NAMES]


# Netlists

def subcircuit_ports(text, cell):
    """Return the ports of .subckt CELL in a netlist, joining continuation lines"""
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [word for word in words[2:] if "=" not in word]
    return None


def check_netlists(folder, records):
    """Return each cell's netlist path, raising for a missing file or other ports"""
    paths = {}
    for record in records:
        path = Path(folder) / f"{record.name}.spice"
        if not path.is_file():
            raise TableError(f"no netlist {path}")
        ports = subcircuit_ports(path.read_text(errors="replace"), record.name)
        if ports is None:
            raise TableError(f"{path} defines no .subckt {record.name}")
        if [port.upper() for port in ports] != record.ports:
            raise TableError(f"{path}: {record.name} has ports {' '.join(ports)}, not {' '.join(record.ports)}")
        paths[record.name] = path.resolve()
    return paths


# Deck

def figure_name(cell, copy):
    return f"{cell}_copy{copy}_na"


def figure_names(records):
    return [figure_name(record.name, copy) for record in records for copy in range(1, record.copies + 1)]


def deck_text(corner, seed, records, paths):
    """One sample of every cell at one corner, as an ngspice deck"""
    lines = [f"Mirror table, {corner.name}, seed {seed}", "",
             "* Models with mismatch",
             f".lib {MODELS} mos_{corner.process}_mismatch",
             f".option seed={seed}",
             f".temp {corner.temp:g}", "",
             "* Cells"]
    lines += [f".include {paths[record.name]}" for record in records]
    lines += ["", "* Supply", f"vsupply vdd 0 {corner.vdd:g}"]
    measures = []
    for record in records:
        cell = record.name
        copies = range(1, record.copies + 1)

        # Add the cell, its reference and its copy sources
        lines += ["", f"* {cell}"]
        supply = "vdd" if record.polarity == "p" else "0"
        outputs = " ".join(f"{cell}_out{copy}" for copy in copies)
        lines.append(f"x{cell} {cell}_in {outputs} {supply} {cell}")
        if record.polarity == "p":
            lines.append(f"i{cell} {cell}_in 0 {REFERENCE_NA:g}n")
        else:
            lines.append(f"i{cell} vdd {cell}_in {REFERENCE_NA:g}n")
        lines += [f"v{cell}_{copy} {cell}_out{copy} 0 {COPY_VOLTS:g}" for copy in copies]

        # A PMOS copy drives current into its source and an NMOS copy draws it out, so a reversed copy reads far negative
        sign = "" if record.polarity == "p" else "-"
        for copy in copies:
            name = figure_name(cell, copy)
            measures.append(f"let {name} = ({sign}i(v{cell}_{copy}) - @i{cell}[dc]) * 1e9")
            measures.append(f"print {name}")
    lines += ["", ".control", "op"] + measures + [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


# Runs

def read_values(text, names):
    """Return {name: value} for every expected name in an ngspice log, or raise TableError"""
    return spice.read_values(text, names, TableError)


def run_sample(folder, corner, seed, records, paths):
    """Run one corner and seed in its own folder and return its values"""
    return spice.run_deck(folder, deck_text(corner, seed, records, paths), figure_names(records), TableError)


def run_all(corners, samples, records, paths, work, jobs):
    """Return {(cell, copy, corner name): [errors]} over all corners and seeds"""
    if jobs < 1:
        raise TableError(f"--jobs must be 1 or more, not {jobs}")
    if shutil.which("ngspice") is None:
        raise TableError("ngspice is not on the PATH")
    tasks = [(corner, seed) for corner in corners for seed in range(1, samples + 1)]
    collected = {}
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_sample, work / f"{corner.name}_seed{seed:02d}", corner, seed, records, paths): (corner, seed)
                   for corner, seed in tasks}
        for count, future in enumerate(as_completed(futures), start=1):
            corner, seed = futures[future]
            try:
                values = future.result()
            except TableError:
                for other in futures:
                    other.cancel()
                raise
            for record in records:
                for copy in range(1, record.copies + 1):
                    key = (record.name, copy, corner.name)
                    collected.setdefault(key, []).append(values[figure_name(record.name, copy)])
            print(f"run {count}/{len(tasks)}: {corner.name} seed {seed} done ({time.monotonic() - started:.0f} s)",
                  file=sys.stderr, flush=True)
    return collected


# Table

def number(value):
    return f"{value:+.3f}"


def table_text(collected, corners, records, samples, command):
    """Render the Markdown report"""
    lines = ["# Mirror copy errors", "",
             f"This report was written by `{command}`.", "",
             f"Each copy's error is its current minus the reference current, in nA, with the reference at {REFERENCE_NA:g} nA "
             f"and every copy held at {COPY_VOLTS:g} V. A positive error means that the copy carries more than the reference. "
             f"Each corner has {samples} mismatch samples with the seeds 1 to {samples}, and sigma is the sample standard deviation. "
             f"Worst is the largest |mean| + 3 sigma over the corners, which must stay within {LIMIT_NA:g} nA.", ""]

    # Summary, one row per cell
    lines += ["## Summary", "",
              "| Cell | Copies | Worst copy | Corner | Mean (nA) | Sigma (nA) | Worst (nA) | Within limit |",
              "|---|---|---|---|---|---|---|---|"]
    details = []
    for record in records:
        entries = []
        for copy in range(1, record.copies + 1):
            for corner in corners:
                entries.append(((copy, corner.name), copy_statistics(collected[(record.name, copy, corner.name)])))
        (copy, corner_name), worst = worst_of(entries)
        lines.append(f"| {record.name} | {record.copies} | OUT{copy} | {corner_name} | {number(worst.mean)} | "
                     f"{worst.sigma:.3f} | {worst.worst:.3f} | {'yes' if worst.within_limit else 'no'} |")
        details.append((record, dict(entries)))

    # Copies, one row per cell and copy
    header = " | ".join(f"{corner.label} mean | {corner.name} sigma" for corner in corners)
    lines += ["", "## Copies", "",
              f"| Cell | Copy | {header} | Worst (nA) | Within limit |",
              "|---|---|" + "---|---|" * len(corners) + "---|---|"]
    for record, entries in details:
        for copy in range(1, record.copies + 1):
            cells = " | ".join(f"{number(entries[(copy, corner.name)].mean)} | {entries[(copy, corner.name)].sigma:.3f}"
                               for corner in corners)
            _, worst = worst_of(((copy, corner.name), entries[(copy, corner.name)]) for corner in corners)
            lines.append(f"| {record.name} | OUT{copy} | {cells} | {worst.worst:.3f} | {'yes' if worst.within_limit else 'no'} |")
    return "\n".join(lines) + "\n"


# Command line

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="Per-copy mismatch table of every mirror cell")
    parser.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice netlists (default build/extracted)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (default 2)")
    parser.add_argument("--samples", type=int, default=SAMPLES, help=f"mismatch samples per corner (default {SAMPLES})")
    parser.add_argument("--work", default="build/mirror_table", help="folder for the runs (default build/mirror_table)")
    parser.add_argument("--out", help="Markdown file to write (default standard output)")
    arguments = parser.parse_args(argv)
    command = shlex.join(["python3", "benches/mirror_table.py", *argv])

    try:
        # Check the inputs
        if arguments.samples < 2:
            raise TableError(f"--samples must be 2 or more, not {arguments.samples}")
        records = mirror_records()
        corners = read_corners()
        paths = check_netlists(arguments.netlists, records)
        print(f"mirror_table: {len(records)} cells, {len(corners)} corners, {arguments.samples} samples, "
              f"{arguments.jobs} jobs, netlists from {arguments.netlists}", file=sys.stderr, flush=True)

        # Run every corner and seed
        work = Path(arguments.work)
        if work.exists():
            shutil.rmtree(work)
        started = time.monotonic()
        collected = run_all(corners, arguments.samples, records, paths, work, arguments.jobs)
        seconds = time.monotonic() - started
        points = len(corners) * arguments.samples * len(records)
        print(f"mirror_table: {points} operating points in {seconds:.0f} s", file=sys.stderr, flush=True)

        # Write the table
        text = table_text(collected, corners, records, arguments.samples, command)
    except TableError as error:
        print(f"mirror_table: error: {error}", file=sys.stderr)
        return 1
    if arguments.out:
        Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.out).write_text(text)
        print(f"mirror_table: wrote {arguments.out}", file=sys.stderr)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
