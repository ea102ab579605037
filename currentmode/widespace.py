"""Wide-line space check"""

import argparse
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(globals().get("__file__", "currentmode/widespace.py")).resolve().parents[1]))

import klayout.db as db  # noqa: E402

from currentmode.kit import METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2  # noqa: E402
from currentmode.layoutfile import CheckFailure, flat_region, read_top_cell  # noqa: E402

USAGE = ("python3 -m currentmode.widespace [--rules FILE] CELL.gds [MORE.gds ...]\n"
         '   or: klayout -zz -r currentmode/widespace.py -rd gds="CELL.gds MORE.gds"')
DESCRIPTION = ("Check the kit's spacing rules for wide metal lines (M1.e, M1.f, Mn.e and Mn.f on Metal2 to Metal5, "
               "and TM2.bR) on each GDS file, counting the space between two parts of one polygon as well as "
               "between two polygons. The kit's KLayout deck checks these rules between polygons only. "
               "The rule values come from the kit's DRC rule file. The command exits 0 only when every file passes.")

# Kit rule file
DEFAULT_RULES = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
                 / "drc" / "rule_decks" / "sg13g2_tech_default.json")

# Rules checked, as (name, layer name, layer, key in the rule file)
RULES = (
    ("M1.e", "Metal1", METAL1, "M1_e"),
    ("M1.f", "Metal1", METAL1, "M1_f"),
    ("M2.e", "Metal2", METAL2, "Mn_e"),
    ("M2.f", "Metal2", METAL2, "Mn_f"),
    ("M3.e", "Metal3", METAL3, "Mn_e"),
    ("M3.f", "Metal3", METAL3, "Mn_f"),
    ("M4.e", "Metal4", METAL4, "Mn_e"),
    ("M4.f", "Metal4", METAL4, "Mn_f"),
    ("M5.e", "Metal5", METAL5, "Mn_e"),
    ("M5.f", "Metal5", METAL5, "Mn_f"),
    ("TM2.bR", "TopMetal2", TOPMETAL2, "TM2_bR"),
)

# Places printed for each rule
SHOWN_PLACES = 3

NM_PER_UM = 1000


class Rule:
    """One wide-line space rule, in nm"""

    def __init__(self, name, layer_name, layer, space, width, run):
        self.name = name
        self.layer_name = layer_name
        self.layer = layer
        self.space = space
        self.width = width
        self.run = run

    def describe(self):
        return (f"{self.name}: {self.layer_name} {self.space / NM_PER_UM:g} um beside a line wider than "
                f"{self.width / NM_PER_UM:g} um over a run of more than {self.run / NM_PER_UM:g} um")


def read_rules(path):
    """Return the checked rules with their values from the kit's rule file"""
    path = Path(path)
    if not path.is_file():
        raise CheckFailure(f"no rule file {path}")
    try:
        values = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise CheckFailure(f"cannot read the rule file {path}: {error}") from error
    values = values.get("drc_rules") if isinstance(values, dict) else None
    if not isinstance(values, dict):
        raise CheckFailure(f"the rule file {path} holds no table drc_rules")

    # Take the space, the width and the run of each rule
    rules = []
    for name, layer_name, layer, key in RULES:
        figures = []
        for suffix in ("", "_w", "_cr"):
            value = values.get(key + suffix)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
                raise CheckFailure(f"the rule file {path} gives no positive number for {key + suffix}")
            figures.append(round(value * NM_PER_UM))
        rules.append(Rule(name, layer_name, layer, *figures))
    return rules


def metal_region(layout, cell, layer):
    """Return the merged shapes of one layer, flattened, in nm"""
    region = flat_region(layout, cell, layer)
    scale = layout.dbu * NM_PER_UM
    if abs(scale - round(scale)) > 1e-9 or round(scale) < 1:
        raise CheckFailure(f"the database unit {layout.dbu} um is not a whole number of nm")
    if round(scale) != 1:
        region = region.transformed(db.ICplxTrans(round(scale)))
    return region


def find_places(metal, rule):
    """Return the places where the rule fails, as (space, x, y) in nm, least space first"""
    # Keep the parts wider than the rule's width, as the kit's deck does
    half = rule.width // 2
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return []

    # Measure from every metal edge to the outer edges of the wide parts.
    # Edges take no notice of polygons, so a notch inside one polygon counts.
    wide_edges = wide.edges() & metal.edges()
    pairs = metal.edges().separation_check(wide_edges, rule.space, False, db.Metrics.Projection, None,
                                           rule.run + 1, None)

    # Count each pair once, whichever side was found first
    places = {}
    for pair in pairs.each():
        key = frozenset(tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))
                        for edge in (pair.first, pair.second))
        centre = pair.bbox().center()
        places[key] = (pair.distance(), centre.x, centre.y)
    return sorted(places.values())


def format_place(place):
    _, x, y = place
    return f"({x / NM_PER_UM:g}, {y / NM_PER_UM:g})"


def check_file(path, rules):
    """Check one GDS file and return True when it passes"""
    print(f"widespace: {path}")
    cell_name = Path(path).stem
    try:
        layout, cell = read_top_cell(path)
        cell_name = cell.name
        print(f"  top cell: {cell_name}")

        # Check each rule on its layer
        failures = []
        metal_found = False
        regions = {}
        for rule in rules:
            if rule.layer not in regions:
                regions[rule.layer] = metal_region(layout, cell, rule.layer)
            metal = regions[rule.layer]
            if metal.is_empty():
                continue
            metal_found = True
            places = find_places(metal, rule)
            if not places:
                print(f"  {rule.name} clean on {metal.count()} {rule.layer_name} polygons")
                continue
            shown = ", ".join(format_place(place) for place in places[:SHOWN_PLACES])
            more = f" and {len(places) - SHOWN_PLACES} more" if len(places) > SHOWN_PLACES else ""
            noun = "place" if len(places) == 1 else "places"
            failure = (f"{rule.name} {len(places)} {noun} under {rule.space / NM_PER_UM:g} um, "
                       f"least {places[0][0] / NM_PER_UM:g} um, at {shown}{more}")
            print(f"  {failure}")
            failures.append(failure)

        # Refuse a layout with nothing to check
        if not metal_found:
            raise CheckFailure("no shape on any checked metal layer")
        if failures:
            raise CheckFailure("; ".join(failures))
    except CheckFailure as failure:
        print(f"widespace FAIL {cell_name}: {failure}")
        return False
    print(f"widespace PASS {cell_name}")
    return True


def main(paths, rules_path=DEFAULT_RULES):
    """Check every file and return the exit code"""
    if not paths:
        print(f"usage: {USAGE}")
        print("widespace FAIL: no GDS file given")
        return 2

    # Read the kit's rule values
    try:
        rules = read_rules(rules_path)
    except CheckFailure as failure:
        print(f"widespace FAIL: {failure}")
        return 2
    print(f"widespace: rules from {rules_path}")
    for rule in rules:
        print(f"  {rule.describe()}")

    results = [check_file(path, rules) for path in paths]
    return 0 if all(results) else 1


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m currentmode.widespace", usage=USAGE, description=DESCRIPTION)
    parser.add_argument("gds", nargs="*", metavar="CELL.gds", help="GDS file to check")
    parser.add_argument("--rules", default=str(DEFAULT_RULES), metavar="FILE",
                        help="the kit's DRC rule file in JSON (default: %(default)s)")
    arguments = parser.parse_args(argv)
    return arguments.gds, arguments.rules


if __name__ == "__main__":
    # Take the files from -rd gds=... under KLayout
    given = globals().get("gds")
    if given is not None:
        files, rule_file = given.replace(",", " ").split(), globals().get("rules") or DEFAULT_RULES
    else:
        files, rule_file = parse_arguments(sys.argv[1:])
    sys.exit(main(files, rule_file))
