"""Bank area report"""

import argparse
import json
import math
import sys
from pathlib import Path

from currentmode import records

REPORT = Path("build/signoff/primitives/report.json")
LIMIT_UM2 = 1.0e4

# The tree's banks, as cells and counts: eight PMOS banks, and seven NMOS
# banks because IN1 has no sink copy
TREE_BANKS = {
    "mirror_p4": 4,
    "mirror_p3": 3,
    "mirror_p2": 1,
    "mirror_n1": 3,
    "mirror_n2": 3,
    "mirror_n3": 1,
}


class AreaError(RuntimeError):
    """A report that the area table cannot use"""


def read_areas(path):
    """Return signoff's CELL.area_um2 figures of one report, by cell"""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"no report {path}; run signoff run signoff/primitives.toml first")
    try:
        report = json.loads(path.read_text(encoding="utf-8"))
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise AreaError(f"{path} is not a JSON report ({error})") from None
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict):
        raise AreaError(f"{path} holds no figures")

    # Keep each cell's area, refusing a value that is not a positive number
    areas = {}
    for key, value in figures.items():
        if not key.endswith(".area_um2"):
            continue
        cell = key[: -len(".area_um2")]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise AreaError(f"{path}: {key} reads {value!r}, not a positive area")
        areas[cell] = float(value)
    if not areas:
        raise AreaError(f"{path} holds no area figure")
    return areas


def area_rows(areas, library=None):
    """Return (cell, gate, cell area, density) for every cell with a figure"""
    library = library or records.records_by_name()
    rows = []
    for name, record in library.items():
        if name in areas:
            gate = record.gate_area_um2
            rows.append((name, gate, areas[name], gate / areas[name]))
    return rows


def tree_total(areas, library=None):
    """Return the gate and cell area of the tree's banks"""
    library = library or records.records_by_name()
    missing = [cell for cell in TREE_BANKS if cell not in areas]
    if missing:
        raise AreaError(f"the report has no area for {', '.join(missing)}")
    gate = sum(count * library[cell].gate_area_um2 for cell, count in TREE_BANKS.items())
    cell = sum(count * areas[cell] for cell, count in TREE_BANKS.items())
    return gate, cell


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m currentmode.area",
                                     description="Print each cell's gate and cell area, and the tree's banks against their share of the tile.")
    parser.add_argument("report", nargs="?", default=str(REPORT), help=f"signoff report (default {REPORT})")
    arguments = parser.parse_args(argv)

    # Read the figures
    try:
        areas = read_areas(arguments.report)
        gate_total, cell_total = tree_total(areas)
    except AreaError as error:
        print(f"area: ERROR {error}", file=sys.stderr)
        return 2
    print(f"area: read {len(areas)} cell areas from {arguments.report}")

    # Print the table
    print()
    print("| Cell | Gate area (um2) | Cell area (um2) | Gate density |")
    print("|---|---|---|---|")
    for name, gate, cell, density in area_rows(areas):
        print(f"| {name} | {gate:.1f} | {cell:.1f} | {100 * density:.1f} % |")
    print()

    # Sum the tree's banks
    parts = " + ".join(f"{count} x {cell}" for cell, count in TREE_BANKS.items())
    verdict = "within" if cell_total <= LIMIT_UM2 else "over"
    print(f"tree banks: {sum(TREE_BANKS.values())} banks, {parts}")
    print(f"tree banks: gate {gate_total:.1f} um2, cell {cell_total:.1f} um2, "
          f"gate density {100 * gate_total / cell_total:.1f} %")
    print(f"area {'PASS' if verdict == 'within' else 'FAIL'}: {cell_total:.1f} um2 is {verdict} the limit of {LIMIT_UM2:.0f} um2")
    return 0 if verdict == "within" else 1


if __name__ == "__main__":
    sys.exit(main())
