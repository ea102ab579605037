"""Mirror copy error table"""

import argparse
import csv
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from currentmode import spice  # noqa: E402
from currentmode.records import mirror_records  # noqa: E402
from crossings import git_commit  # noqa: E402
from mirror_deck import BENCH, COPY_VOLTS, REFERENCE_NA, copies_of, row_name  # noqa: E402

# Sign-off run and its values file
SIGNOFF_COMMAND = "signoff run signoff/primitives.toml"
MAKE_COMMAND = "make mirror-table"
HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^(\w+), 3sigma of (\d+) samples$")
UNIT = "nA"


class TableError(RuntimeError):
    """A values file, a report or a value that the table cannot use"""


@dataclass(frozen=True)
class Statistics:
    mean: float
    sigma: float

    @property
    def reach(self):
        """Largest error that the mean and 3 sigma reach, either way"""
        return abs(self.mean) + 3 * self.sigma


@dataclass(frozen=True)
class Values:
    statistics: dict
    samples: int
    netlists: tuple


# Statistics

def from_bounds(low, high):
    """Return the mean and sigma behind signoff's mean minus 3 sigma and mean plus 3 sigma"""
    low, high = sorted((low, high))
    return Statistics((low + high) / 2, (high - low) / 6)


def largest_of(entries):
    """Return the (key, Statistics) pair of the largest reach, the first one on a tie"""
    largest = None
    for entry in entries:
        if largest is None or entry[1].reach > largest[1].reach:
            largest = entry
    if largest is None:
        raise TableError("no entries to pick the largest from")
    return largest


# Values file

def expected_rows(records):
    """Return {row: (cell, copy)} of every copy of every mirror"""
    return {row_name(record, copy): (record.name, copy) for record in records for copy in copies_of(record)}


def parse_line(path, number, fields):
    """Return (row, corner, samples, value, netlist) of one line of values.csv"""
    if len(fields) != len(HEADER):
        raise TableError(f"{path} line {number} has {len(fields)} fields, not {len(HEADER)}")
    row, where, text, unit, netlist = fields
    match = WHERE.match(where)
    if not match:
        raise TableError(f"{path} line {number}: row {row} is at '{where}', not 'CORNER, 3sigma of N samples'")
    if match[1] not in spice.CORNER_NAMES:
        raise TableError(f"{path} line {number}: row {row} is at corner {match[1]}, not one of {', '.join(spice.CORNER_NAMES)}")
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{path} line {number}: row {row} reads '{text}', which is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{path} line {number}: row {row} reads {text}, which is not a finite number")
    if unit != UNIT:
        raise TableError(f"{path} line {number}: row {row} is in '{unit}', not {UNIT}")
    return row, match[1], int(match[2]), value, netlist


def read_values(path, rows):
    """Return the Values of every expected row at every corner from signoff's spec/values.csv"""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no values file {path}, which {SIGNOFF_COMMAND} writes")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path} begins with {lines[0] if lines else 'nothing'}, not the header {','.join(HEADER)}")

    # Collect the values of the expected rows
    found, samples, netlists = {}, set(), set()
    for number, fields in enumerate(lines[1:], start=2):
        if fields and fields[0] in rows:
            row, corner, count, value, netlist = parse_line(path, number, fields)
            found.setdefault(row, {}).setdefault(corner, []).append(value)
            samples.add(count)
            netlists.add(netlist)

    # Check that every row has two values at every corner
    statistics = {}
    for row in rows:
        if row not in found:
            raise TableError(f"{path} holds no row {row}")
        for corner in spice.CORNER_NAMES:
            values = found[row].get(corner, [])
            if not values:
                raise TableError(f"{path}: row {row} has no values at corner {corner}")
            if len(values) != 2:
                raise TableError(f"{path}: row {row} has {len(values)} values at corner {corner}, "
                                 f"not 2 (mean minus and plus 3 sigma)")
            statistics[(row, corner)] = from_bounds(*values)
    if len(samples) != 1:
        raise TableError(f"{path}: the rows hold different sample counts, {', '.join(map(str, sorted(samples)))}")
    return Values(statistics, samples.pop(), tuple(sorted(netlists)))


# Run

def read_version(path):
    """Return signoff's version from the run's report.json"""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no report {path}, which {SIGNOFF_COMMAND} writes")
    try:
        report = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise TableError(f"{path} is not a JSON report: {error}") from None
    version = report.get("version") if isinstance(report, dict) else None
    if not isinstance(version, str) or not version.strip():
        raise TableError(f"{path} names no signoff version")
    return version.strip()


# Document

def signed(value):
    return f"{value:+.3f}"


def document_text(records, values, corners, version, commit):
    """Render doc/mirror_copies.md"""
    rows = expected_rows(records)
    netlists = " and ".join(values.netlists)
    lines = ["# Mirror copy errors", "",
             "This table gives the mismatch error of every copy of every mirror cell, mirror_p1 to mirror_p10 and "
             "mirror_n1 to mirror_n10, at the typ, slow and fast corners. Signoff judges each copy against the "
             "specification's copy limits. This table only lists the figures and judges nothing.", "",
             f"The table is written by `{MAKE_COMMAND}` from the values of `{SIGNOFF_COMMAND}`, signoff {version}, "
             f"on the {netlists} netlists. It was written at {commit}.", ""]

    # Bench
    lines += ["## Bench", "",
              f"The testbench {BENCH} holds every cell with its reference at {REFERENCE_NA:g} nA and every copy drained "
              f"into {COPY_VOLTS:g} V. A copy's error is its current minus the reference current, so a positive error "
              f"means that the copy carries more than the reference. Each corner has {values.samples} mismatch samples.",
              "",
              "For each copy and corner, signoff writes the mean minus 3 sigma and the mean plus 3 sigma, with sigma "
              "the sample standard deviation. The mean in this table is their midpoint, and sigma is a sixth of "
              "their distance.", "",
              "The specification's rows p_copy1 to p_copy10 and n_copy1 to n_copy10 judge mirror_p10 and mirror_n10. "
              "The project's rows pN_copyK and nN_copyK judge copy K of the bank of N copies, with the same limits.", "",
              "| Corner | Process | Supply (V) | Temperature (C) |",
              "|---|---|---|---|"]
    lines += [f"| {corner.name} | {corner.process} | {corner.vdd:g} | {corner.temp:g} |" for corner in corners]

    # Summary, one line a cell
    lines += ["", "## Summary", "",
              "Each line gives the copy and corner of a cell with the largest |mean| + 3 sigma. "
              "On a tie, the first copy and then the first corner in the order typ, slow, fast is given.", "",
              "| Cell | Copies | Copy | Row | Corner | Mean (nA) | Sigma (nA) | \\|Mean\\| + 3 sigma (nA) |",
              "|---|---|---|---|---|---|---|---|"]
    for record in records:
        entries = [((copy, corner.name), values.statistics[(row_name(record, copy), corner.name)])
                   for copy in copies_of(record) for corner in corners]
        (copy, corner_name), largest = largest_of(entries)
        lines.append(f"| {record.name} | {record.copies} | OUT{copy} | {row_name(record, copy)} | {corner_name} | "
                     f"{signed(largest.mean)} | {largest.sigma:.3f} | {largest.reach:.3f} |")

    # Copies, one line a copy
    header = " | ".join(f"{corner.name} mean (nA) | {corner.name} sigma (nA)" for corner in corners)
    lines += ["", "## Copies", "",
              f"| Cell | Copy | Row | {header} |",
              "|---|---|---|" + "---|---|" * len(corners)]
    for row, (cell, copy) in rows.items():
        cells = " | ".join(f"{signed(values.statistics[(row, corner.name)].mean)} | "
                           f"{values.statistics[(row, corner.name)].sigma:.3f}" for corner in corners)
        lines.append(f"| {cell} | OUT{copy} | {row} | {cells} |")
    return "\n".join(lines) + "\n"


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/mirror_table.py",
                                     description="Tabulate every mirror copy's error from the values of a sign-off run.")
    parser.add_argument("--values", default="build/signoff/primitives/spec/values.csv",
                        help="signoff's spec/values.csv (default build/signoff/primitives/spec/values.csv)")
    parser.add_argument("--report", default="build/signoff/primitives/report.json",
                        help="signoff's report.json of the same run (default build/signoff/primitives/report.json)")
    parser.add_argument("--out", help="Markdown file to write (default standard output)")
    arguments = parser.parse_args(argv)

    try:
        # Read the run
        records = mirror_records()
        rows = expected_rows(records)
        print(f"mirror_table: reading {len(rows)} rows of {len(records)} cells from {arguments.values}",
              file=sys.stderr, flush=True)
        values = read_values(arguments.values, rows)
        version = read_version(arguments.report)
        corners = spice.read_corners(error=TableError)
        commit = git_commit()
        print(f"mirror_table: {values.samples} samples a corner, signoff {version}, {commit}",
              file=sys.stderr, flush=True)

        # Write the table
        text = document_text(records, values, corners, version, commit)
    except TableError as error:
        print(f"mirror_table: ERROR {error}", file=sys.stderr)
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
