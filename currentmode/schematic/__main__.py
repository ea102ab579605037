"""Schematic command"""

import argparse
import json
import re
import sys
import time
from pathlib import Path

from currentmode import records as library
from currentmode.schematic import comparator, gates, mirror, pair, switch

# One netlist module a cell family
FAMILIES = {library.Mirror: mirror, library.Pair: pair, library.Switch: switch, library.Gate: gates,
            library.Comparator: comparator, library.Replica: comparator}

CELL_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def check(record):
    """Raise RecordError for a record the generator must not build"""
    try:
        library.validate(record)
    except TypeError as error:
        raise library.RecordError(record.name, f"unreadable values ({error})") from None
    if not isinstance(record.name, str) or not CELL_NAME.fullmatch(record.name):
        raise library.RecordError(record.name, "a cell name holds letters, digits and underscores only")
    return record


def chosen_records(records_path, cells):
    """Return the records to build, in order, all checked"""

    # Read the records
    if records_path is None:
        records = library.library_records()
    else:
        try:
            records = library.load_records(records_path)
        except (OSError, json.JSONDecodeError, AttributeError) as error:
            raise library.RecordError(str(records_path), f"cannot read the records file ({error})") from None

    # Refuse a name given twice
    seen = set()
    for record in records:
        if record.name in seen:
            raise library.RecordError(record.name, "the name is given to two records")
        seen.add(record.name)

    # Pick the named cells
    if cells:
        by_name = {record.name: record for record in records}
        missing = [name for name in cells if name not in by_name]
        if missing:
            raise library.RecordError(missing[0], "no record has this name")
        records = [by_name[name] for name in dict.fromkeys(cells)]

    # Check every record before any is written
    for record in records:
        check(record)
    return records


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m currentmode.schematic", description="Write the SPICE netlist of each cell of the library.")
    parser.add_argument("--out", default="build/spice", help="output folder (default build/spice)")
    parser.add_argument("--records", help="JSON file of mirror records (default: every record of the library)")
    parser.add_argument("--cell", nargs="+", metavar="NAME", help="build only these cells")
    arguments = parser.parse_args(argv)
    start = time.perf_counter()

    # Check the records
    try:
        records = chosen_records(arguments.records, arguments.cell)
    except library.RecordError as error:
        print(f"schematic: {error}", file=sys.stderr)
        return 1
    print(f"checked {len(records)} records", flush=True)

    # Write the netlists
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    for record in records:
        family = FAMILIES[type(record)]
        path = family.write_netlist(record, folder)
        count = family.unit_count(record)
        print(f"{record.name}: {count} unit devices, wrote {path}", flush=True)

    seconds = time.perf_counter() - start
    print(f"wrote {len(records)} netlists in {seconds:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
