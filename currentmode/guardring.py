"""Guard ring check"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(globals().get("__file__", "currentmode/guardring.py")).resolve().parents[1]))

import klayout.db as db  # noqa: E402

from currentmode.kit import ACTIV, GATPOLY, NWELL, PSD  # noqa: E402
from currentmode.layoutfile import CheckFailure, flat_region, read_top_cell  # noqa: E402

USAGE = ("python3 -m currentmode.guardring CELL.gds [MORE.gds ...]\n"
         '   or: klayout -zz -r currentmode/guardring.py -rd gds="CELL.gds MORE.gds"')
DESCRIPTION = ("Check that every NMOS gate of each GDS file lies in the hole of one closed ptap ring "
               "and every PMOS gate in the hole of one closed ntap ring. "
               "The command exits 0 only when every file passes.")

# Array kinds
KINDS = (
    ("NMOS", "ptap"),
    ("PMOS", "ntap"),
)


def derived_regions(layout, cell):
    """Return the gates and taps of each kind"""
    activ = flat_region(layout, cell, ACTIV)
    gatpoly = flat_region(layout, cell, GATPOLY)
    psd = flat_region(layout, cell, PSD)
    nwell = flat_region(layout, cell, NWELL)

    # Split gates by well
    gates = activ & gatpoly
    gates_by_kind = {
        "NMOS": gates - nwell,
        "PMOS": gates & nwell,
    }

    # Derive tap areas
    taps_by_kind = {
        "ptap": (activ & psd) - nwell,
        "ntap": ((activ & nwell) - psd) - gatpoly,
    }
    return gates_by_kind, taps_by_kind


def ring_holes(polygon):
    """Return the holes of one merged polygon as a region"""
    hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
    return hull - db.Region(polygon)


def check_kind(gate_kind, tap_kind, gates, taps):
    """Check that the closed rings of the tap kind hold every gate of the gate kind"""
    gate_count = gates.count()
    print(f"  {gate_kind} gates: {gate_count}")
    if gate_count == 0:
        return

    # Find tap polygons with a hole
    rings = [polygon for polygon in taps.each() if polygon.holes() > 0]
    print(f"  {tap_kind} polygons: {taps.count()}, closed rings: {len(rings)}")
    if not taps.count():
        raise CheckFailure(f"no {tap_kind} ring around the {gate_count} {gate_kind} gates")
    if not rings:
        raise CheckFailure(f"the {tap_kind} around the {gate_kind} gates is not closed (no {tap_kind} polygon has a hole)")

    # Find the rings whose holes hold the gates
    # A cell drawn from several parts may have a ring for each part, so each
    # gate may lie in the hole of any closed ring of its kind.
    holes = db.Region()
    for ring in rings:
        holes += ring_holes(ring)
    outside = gates.not_inside(holes).count()
    if outside:
        raise CheckFailure(f"{outside} of {gate_count} {gate_kind} gates lie outside the hole of every {tap_kind} ring")
    rings_held = f"the {tap_kind} ring holds" if len(rings) == 1 else f"the {len(rings)} {tap_kind} rings hold"
    print(f"  {rings_held} all {gate_count} {gate_kind} gates")


def check_file(path):
    """Check one GDS file and return True when it passes"""
    print(f"guardring: {path}")
    cell_name = Path(path).stem
    try:
        layout, cell = read_top_cell(path)
        cell_name = cell.name
        print(f"  top cell: {cell_name}")
        gates_by_kind, taps_by_kind = derived_regions(layout, cell)

        # Require at least one transistor
        if all(gates.is_empty() for gates in gates_by_kind.values()):
            raise CheckFailure("no transistor gate (Activ AND GatPoly) in the layout")

        # Check each array kind
        for gate_kind, tap_kind in KINDS:
            check_kind(gate_kind, tap_kind, gates_by_kind[gate_kind], taps_by_kind[tap_kind])
    except CheckFailure as failure:
        print(f"guardring FAIL {cell_name}: {failure}")
        return False
    print(f"guardring PASS {cell_name}")
    return True


def main(paths):
    """Check every file and return the exit code"""
    if not paths:
        print(f"usage: {USAGE}")
        print("guardring FAIL: no GDS file given")
        return 2
    results = [check_file(path) for path in paths]
    return 0 if all(results) else 1


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m currentmode.guardring", usage=USAGE, description=DESCRIPTION)
    parser.add_argument("gds", nargs="*", metavar="CELL.gds", help="GDS file to check")
    return parser.parse_args(argv).gds


if __name__ == "__main__":
    # Take the files from -rd gds=... under KLayout
    given = globals().get("gds")
    arguments = given.replace(",", " ").split() if given is not None else parse_arguments(sys.argv[1:])
    sys.exit(main(arguments))
