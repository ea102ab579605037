"""Mirror sign-off deck and rows"""

import argparse
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from currentmode.records import mirror_records  # noqa: E402

# Bench conditions
BENCH = "mirror_mc"
REFERENCE_NA = 25
COPY_VOLTS = 0.6
SUPPLY_VOLTS = 1.2

# Files
COMMAND = ".venv/bin/python benches/mirror_deck.py"
DECK = ROOT / "benches" / "mirror_mc.sp"
ROWS = ROOT / "signoff" / "mirror_copies.toml"
LIMITS_FILE = ROOT / "signoff" / "primitives.limits.toml"

# The specification's copy rows judge the banks of this size
LOCKED_COPIES = 10
LIMIT_KEYS = ("min", "max", "unit", "samples", "statistic", "corners")
BANK_NAMES = {"p": "PMOS", "n": "NMOS"}


class DeckError(RuntimeError):
    """A record or a limits file that the generator cannot use"""


# Names

def row_name(record, copy):
    """Sign-off row of one copy, p_copyK for the 10-copy banks and pN_copyK for the others"""
    if is_locked(record):
        return f"{record.polarity}_copy{copy}"
    return f"{record.polarity}{record.copies}_copy{copy}"


def figure_name(record, copy):
    """Figure that the deck prints for one copy"""
    return f"{row_name(record, copy)}_na"


def is_locked(record):
    return record.copies == LOCKED_COPIES


def copies_of(record):
    return range(1, record.copies + 1)


# Nets

def net(record, port):
    """Bench net of one port of a cell"""
    if port == "VDD":
        return "vdd"
    if port == "VSS":
        return "0"
    if port == "IN":
        return f"in_{record.polarity}{record.copies}"
    return f"out_{record.polarity}{record.copies}_{port.removeprefix('OUT')}"


def check_record(record):
    """Raise DeckError for a cell whose ports are not IN, OUT1 to OUTN and its supply"""
    expected = ["IN"] + [f"OUT{copy}" for copy in copies_of(record)] + [record.supply]
    if record.ports != expected:
        raise DeckError(f"{record.name} has ports {' '.join(record.ports)}, not {' '.join(expected)}")


# Deck

def deck_text(records):
    """Return mirror_mc.sp, every cell with its reference and its drained copies"""
    lines = [f"Mirror copy errors at {REFERENCE_NA:g} nA",
             f"* Written by {COMMAND} from the mirror records, not to be edited.",
             "* Change the records or the generator and run the command again.",
             "",
             "* Defaults for a run outside signoff",
             f".param vdd={SUPPLY_VOLTS:g}",
             f".param iref={REFERENCE_NA:g}n",
             f".param vcopy={COPY_VOLTS:g}",
             "",
             "* Supply",
             "vsupply vdd 0 {vdd}"]
    measures, prints = [], []
    for record in records:
        check_record(record)
        label = f"{record.polarity}{record.copies}"

        # Add the cell, its reference and its copy sources
        if record.polarity == "p":
            lines += ["", f"* {record.name}, reference drawn from IN to ground"]
        else:
            lines += ["", f"* {record.name}, reference fed from VDD into IN"]
        lines.append(f"x{record.name} {' '.join(net(record, port) for port in record.ports)} {record.name}")
        if record.polarity == "p":
            lines.append(f"iref_{label} {net(record, 'IN')} 0 {{iref}}")
        else:
            lines.append(f"iref_{label} vdd {net(record, 'IN')} {{iref}}")
        lines += [f"vout_{label}_{copy} {net(record, f'OUT{copy}')} 0 {{vcopy}}" for copy in copies_of(record)]

        # Subtract the reference from each copy
        sign = "" if record.polarity == "p" else "-"
        for copy in copies_of(record):
            name = figure_name(record, copy)
            measures.append(f"let {name} = ({sign}i(vout_{label}_{copy}) - @iref_{label}[dc]) * 1e9")
            prints.append(f"print {name}")

    lines += ["", ".control", "op", "",
              "* Copy errors in nA",
              "* A PMOS copy drives current into its 0.6 V source and an NMOS copy draws it out, so each sign is fixed "
              "and a reversed copy reads far negative."]
    lines += measures
    lines += ["", "* Print the figures"] + prints + [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


# Rows

def locked_limits(path=LIMITS_FILE):
    """Return {polarity: {key: value}} of the specification's copy 1 rows"""
    try:
        with open(path, "rb") as handle:
            rows = {entry.get("name"): entry for entry in tomllib.load(handle).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DeckError(f"cannot read {path}: {error}") from None
    limits = {}
    for polarity in BANK_NAMES:
        name = f"{polarity}_copy1"
        if name not in rows:
            raise DeckError(f"{path} holds no row {name}")
        missing = [key for key in LIMIT_KEYS if key not in rows[name]]
        if missing:
            raise DeckError(f"{path}: row {name} has no {', '.join(missing)}")
        limits[polarity] = {key: rows[name][key] for key in LIMIT_KEYS}
    return limits


def toml_value(value):
    """One TOML value, written as JSON where TOML reads it alike, for strings, whole numbers and string lists"""
    if isinstance(value, float):
        return repr(value)
    return json.dumps(value)


def rows_text(records, limits):
    """Return signoff/mirror_copies.toml, a row a copy of every bank that the specification's rows leave out"""
    lines = ["# Mirror copy rows",
             f"# Written by {COMMAND} from the mirror records, not to be edited.",
             "# Change the records or the generator and run the command again.",
             "# The specification's p_copy and n_copy rows judge the 10-copy banks. These project rows hold",
             "# the copies of the smaller banks to the same limits."]
    for record in records:
        check_record(record)
        if is_locked(record):
            continue
        drained = "copy drained" if record.copies == 1 else "copies drained"
        for copy in copies_of(record):
            about = (f"{BANK_NAMES[record.polarity]} bank of {record.copies}, {drained} into {COPY_VOLTS:g} V, "
                     f"copy {copy} error at {REFERENCE_NA:g} nA, held to the specification's copy limits")
            entry = {"name": row_name(record, copy), "figure": f"{BENCH}.{figure_name(record, copy)}", "about": about}
            entry.update(limits[record.polarity])
            lines += ["", "[[spec]]"] + [f"{key} = {toml_value(value)}" for key, value in entry.items()]
    return "\n".join(lines) + "\n"


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/mirror_deck.py",
                                     description="Write the mirror_mc deck and the mirror copy rows from the mirror records.")
    parser.add_argument("--deck", default=str(DECK), help="deck to write (default benches/mirror_mc.sp)")
    parser.add_argument("--rows", default=str(ROWS), help="rows to write (default signoff/mirror_copies.toml)")
    arguments = parser.parse_args(argv)

    # Build both texts before writing either
    try:
        records = mirror_records()
        deck = deck_text(records)
        rows = rows_text(records, locked_limits())
    except DeckError as error:
        print(f"mirror_deck: ERROR {error}", file=sys.stderr)
        return 1

    # Write them
    for path, text in ((arguments.deck, deck), (arguments.rows, rows)):
        Path(path).write_text(text)
        print(f"mirror_deck: wrote {path}")
    figures = sum(record.copies for record in records)
    print(f"mirror_deck: {len(records)} cells, {figures} figures, "
          f"{sum(record.copies for record in records if not is_locked(record))} project rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
