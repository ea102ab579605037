"""Primitive cells at the crossings"""

import argparse
import re
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from currentmode import spice  # noqa: E402
from comparator_corners import CROSSINGS  # noqa: E402
from currentmode.spice import MODELS, read_corners, subcircuit_ports  # noqa: E402

# Sign-off files and kit corner libraries
CONFIGURATION = ROOT / "signoff" / "primitives.toml"
RESISTORS = MODELS.parent / "cornerRES.lib"
CAPACITORS = MODELS.parent / "cornerCAP.lib"
PASSIVE_CORNERS = ("typ", "wcs", "bcs")

# Shortest bench of each cell family
BENCHES = ("mirror_mc", "pair_mc", "switch_dc", "comparator_tr", "gates_tr", "replica_dc")

# Deck and log patterns
VDD_DEFAULT = re.compile(r"^\s*\.param\s+vdd\s*=", re.IGNORECASE)


class CrossingError(RuntimeError):
    """A run, a deck, a netlist or a log that the table cannot use"""


@dataclass(frozen=True)
class Condition:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str

    @property
    def label(self):
        return f"{self.name} ({self.process}, {self.vdd:g} V, {self.temp:g} C, res {self.res}, cap {self.cap})"


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    about: str
    low: float | None
    high: float | None
    unit: str
    stretch: bool

    @property
    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        parts = ([f"at least {self.low:g}{unit}"] if self.low is not None else []) + \
                ([f"at most {self.high:g}{unit}"] if self.high is not None else [])
        return ", ".join(parts)


@dataclass(frozen=True)
class Verdict:
    condition: str
    row: Row
    values: tuple
    worst: float
    met: bool

    @property
    def result(self):
        if self.met:
            return "met"
        return "missed (stretch)" if self.row.stretch else "missed"


# Configuration

def read_toml(path):
    """Load one TOML file, raising CrossingError when it is missing or unreadable"""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"cannot read {path}: {error}") from None


def included_paths(configuration=CONFIGURATION):
    """Return the files that the configuration includes, in order, from one name or a list"""
    include = read_toml(configuration).get("include")
    names = [include] if isinstance(include, str) else list(include or [])
    if not names:
        raise CrossingError(f"{configuration} includes no limits file")
    return [ROOT / name for name in names]


def limits_path(configuration=CONFIGURATION):
    """Return the locked limits file, the first that the configuration includes"""
    return included_paths(configuration)[0]


def library_cells(configuration=CONFIGURATION):
    cells = read_toml(configuration).get("library", {}).get("cells")
    if not cells:
        raise CrossingError(f"{configuration} lists no library cells")
    return list(cells)


def read_rows(configuration=CONFIGURATION):
    """Return every row of the included files and of the configuration, in that order"""
    entries = [entry for path in included_paths(configuration) for entry in read_toml(path).get("spec", [])]
    entries += read_toml(configuration).get("spec", [])
    rows = []
    for entry in entries:
        name = entry.get("name", "?")
        bench, _, figure = str(entry.get("figure", "")).partition(".")
        if not bench or not figure:
            raise CrossingError(f"row {name} has no figure of the form bench.figure")
        if "min" not in entry and "max" not in entry:
            raise CrossingError(f"row {name} has neither min nor max")
        low = float(entry["min"]) if "min" in entry else None
        high = float(entry["max"]) if "max" in entry else None
        rows.append(Row(name, bench, figure.lower(), entry.get("about", ""), low, high, entry.get("unit", ""),
                        bool(entry.get("stretch", False))))
    return rows


def passive_corners(path):
    """Return {corner name: (res, cap)} of the locked corners, typ where a corner names none"""
    found = {}
    for entry in read_toml(path).get("corner", []):
        res, cap = entry.get("res", "typ"), entry.get("cap", "typ")
        for kind, value in (("res", res), ("cap", cap)):
            if value not in PASSIVE_CORNERS:
                raise CrossingError(f"corner {entry.get('name')} has {kind} {value}, not one of {', '.join(PASSIVE_CORNERS)}")
        found[entry.get("name")] = (res, cap)
    return found


def conditions(configuration=CONFIGURATION):
    """The four crossings, each a locked corner moved in one or two quantities

    ss_cold and ff_hot take vdd and temp from the comparator's crossings and
    res and cap from the locked corner of their process. ff_wcs and ss_bcs
    keep the fast and slow corners and swap their res and cap.
    """
    path = limits_path(configuration)
    corners = {corner.process: corner for corner in read_corners(path, CrossingError)}
    passives = passive_corners(path)
    chosen = []

    # Move voltage and temperature
    for name, process, vdd, temp in CROSSINGS:
        if process not in corners:
            raise CrossingError(f"{path} holds no locked corner at process {process}")
        chosen.append(Condition(name, process, vdd, temp, *passives[corners[process].name]))

    # Swap resistors and capacitors
    for name, process, passive in (("ff_wcs", "ff", "wcs"), ("ss_bcs", "ss", "bcs")):
        if process not in corners:
            raise CrossingError(f"{path} holds no locked corner at process {process}")
        corner = corners[process]
        chosen.append(Condition(name, process, corner.vdd, corner.temp, passive, passive))
    return chosen


# Decks

def deck_cells(text, library):
    """Return the library cells that a deck instantiates, in order of first use"""
    cells = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) < 2 or not words[0].lower().startswith("x"):
            continue
        cell = words[-1]
        if cell not in library:
            raise CrossingError(f"the deck instantiates {cell}, which is no library cell")
        if cell not in cells:
            cells.append(cell)
    if not cells:
        raise CrossingError("the deck instantiates no library cell")
    return cells


def deck_figures(text):
    """Return {figure: times printed} over the print lines of a deck's control section"""
    figures = {}
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".control":
            inside = True
        elif words[0].lower() == ".endc":
            inside = False
        elif inside and words[0].lower() == "print":
            for word in words[1:]:
                figures[word.lower()] = figures.get(word.lower(), 0) + 1
    if not figures:
        raise CrossingError("the deck prints no figure")
    return figures


def netlist_paths(cells, folder):
    """Return each cell's extracted netlist, raising for a missing file or subcircuit"""
    paths = []
    for cell in cells:
        path = Path(folder) / f"{cell}.spice"
        if not path.is_file():
            raise CrossingError(f"no extracted netlist {path}")
        if subcircuit_ports(path.read_text(errors="replace"), cell) is None:
            raise CrossingError(f"{path} defines no .subckt {cell}")
        paths.append(path.resolve())
    return paths


def deck_text(condition, bench, deck, netlists):
    """One bench at one condition, the deck's own supply default taken out"""
    lines = Path(deck).read_text().splitlines()
    defaults = [line for line in lines if VDD_DEFAULT.match(line)]

    # A deck without its vdd parameter would ignore the condition's supply
    if len(defaults) != 1 or not any("{vdd}" in line.lower() for line in lines):
        raise CrossingError(f"{deck} must set one .param vdd default and use {{vdd}}")
    header = [f"{bench} at {condition.label}",
              f".lib {MODELS} mos_{condition.process}",
              f".lib {RESISTORS} res_{condition.res}",
              f".lib {CAPACITORS} cap_{condition.cap}",
              f".temp {condition.temp:g}"]
    header += [f".include {path}" for path in netlists]
    header.append(f".param vdd={condition.vdd:g}")
    body = [line for line in lines[1:] if not VDD_DEFAULT.match(line)]
    return "\n".join(header + body) + "\n"


# Logs

def read_figures(text, expected):
    """Return {figure: [values]} of one log, each figure printed as often as the deck prints it"""
    return spice.read_counted(text, expected, CrossingError)


# Verdicts

def excess(row, value):
    """How far a value lies past the row's nearer limit, negative inside"""
    past = []
    if row.low is not None:
        past.append(row.low - value)
    if row.high is not None:
        past.append(value - row.high)
    return max(past)


def judge(condition, row, values):
    """Judge every value of one figure; the worst is the one furthest past a limit, the first on a tie"""
    if not values:
        raise CrossingError(f"no value to judge for {row.bench}.{row.figure}")
    worst = values[0]
    for value in values[1:]:
        if excess(row, value) > excess(row, worst):
            worst = value
    return Verdict(condition, row, tuple(values), worst, all(excess(row, value) <= 0 for value in values))


# Runs

def git_commit():
    """Return the commit of the working tree, or a note that it cannot be read"""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        changed = subprocess.run(["git", "diff", "--quiet", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    except OSError:
        return "an unknown commit (git is not on the PATH)"
    if head.returncode != 0:
        return "an unknown commit (git cannot read one)"
    note = " with uncommitted changes to tracked files" if changed.returncode != 0 else ""
    return f"commit {head.stdout.strip()}{note}"


def run_bench(condition, bench, netlist_folder, work, library):
    """Run one bench at one condition and return its cells, figures, log and seconds"""
    deck = ROOT / "benches" / f"{bench}.sp"
    if not deck.is_file():
        raise CrossingError(f"no deck {deck}")
    text = deck.read_text()
    cells = deck_cells(text, library)
    expected = deck_figures(text)
    folder = Path(work) / condition.name / bench
    started = time.monotonic()
    log = spice.run_log(folder, deck_text(condition, bench, deck, netlist_paths(cells, netlist_folder)), CrossingError)
    seconds = time.monotonic() - started
    try:
        figures = read_figures(log, expected)
    except CrossingError as error:
        raise CrossingError(f"{error}; see {folder / 'run.log'}") from None
    return cells, figures, folder / "run.log", seconds


# Tables

def number(value):
    return f"{value:.5g}"


def shown(values, worst):
    if len(values) == 1:
        return number(worst)
    return f"{number(worst)} (worst of {len(values)})"


def result_table(verdicts):
    lines = ["| Condition | Bench | Figure | Value | Limit | Result |", "|---|---|---|---|---|---|"]
    lines += [f"| {verdict.condition} | {verdict.row.bench} | {verdict.row.figure} | {shown(verdict.values, verdict.worst)} | "
              f"{verdict.row.limit} | {verdict.result} |" for verdict in verdicts]
    return lines


def record_table(records):
    lines = ["| Condition | Bench | Figure | Values |", "|---|---|---|---|"]
    lines += [f"| {condition} | {bench} | {figure} | {', '.join(number(value) for value in values)} |"
              for condition, bench, figure, values in records]
    return lines


def document_text(command, commit, chosen, runs, verdicts, records, failures, unjudged_rows, seconds):
    """Render doc/crossings.md"""
    lines = ["# Primitive cells at the crossings", "",
             f"This file is written by `{command}`, which `make crossings` runs, at {commit}. "
             "Do not edit it by hand. Run the command again instead.", "",
             "The sign-off judges every primitive cell at three locked corners. The specification also spans -40 to 125 C "
             "and 1.08 to 1.32 V, so before the corners count as closed, the shortest bench of each cell family runs once "
             "at four crossings of those corners. Each run is nominal, without mismatch, on the extracted netlists. "
             "Every figure that a sign-off row judges is held against that row's limits, and a row of 3 sigma over 40 "
             "samples is judged here on its nominal value. Without mismatch, the copy and pair errors show only their "
             "systematic part. A miss is mended and kept as a row, or listed in the sign-off's pending list.", "",
             "## Running the crossings", "",
             "Run `make crossings` from the repository's root. It extracts the cells that the benches instantiate with "
             "`signoff extract` into build/extracted_crossings, runs every bench at every condition in build/crossings "
             f"and rewrites this file. The script took {seconds / 60:.1f} minutes on one core for the results below.", "",
             "The script exits with 0 when every figure meets its row, with 1 when a figure misses, and with 2 when a run "
             "fails or a figure is missing or garbled. It writes this file in every case, so while a miss stands, "
             "`make crossings` stops with an error after the file is written. The script prints the same tables.", "",
             "## Conditions", "",
             "| Condition | Transistors | VDD | Temperature | Resistors | Capacitors |", "|---|---|---|---|---|---|"]
    lines += [f"| {condition.name} | {condition.process} | {condition.vdd:g} V | {condition.temp:g} C | {condition.res} | {condition.cap} |"
              for condition in chosen]
    lines += ["",
              "ss_cold and ff_hot are the slow and fast corners moved to the other end of the temperature range and to "
              "the lowest supply. ff_wcs and ss_bcs are the fast and slow corners with the resistor and capacitor corners "
              "swapped. The kit's resistor and capacitor corners scale only the kit's resistors and capacitors, and no "
              "primitive cell holds one today. The extracted wiring is plain R and C elements. ff_wcs and ss_bcs "
              "therefore differ from the locked fast and slow corners only in name, and they run so that the check is "
              "in place when a cell gains such a device.", "",
              "## Benches", "",
              "| Bench | Cells on their extracted netlists |", "|---|---|"]
    seen = {}
    for _, bench, cells, _, _ in runs:
        seen.setdefault(bench, cells)
    lines += [f"| {bench} | {', '.join(cells)} |" for bench, cells in seen.items()]
    lines += ["",
              "mirror_mc stands for the mirrors because it is an operating point, while mirror_tr takes a 300 us "
              "transient."]
    if unjudged_rows:
        names = [row.name for row in unjudged_rows]
        listed = names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"
        lines[-1] += f" The rows {listed} belong to benches that do not run here, so they are not judged."
    lines.append("")

    # Results
    lines += ["## Results", "",
              "Each figure that a row judges is listed once a condition. Where a bench prints the figure several times, "
              "every value is judged and the worst one is shown.", ""]
    lines += result_table(verdicts)

    # Misses and failures
    misses = [verdict for verdict in verdicts if not verdict.met]
    lines += ["", "## Misses", ""]
    if misses:
        lines += ["Each miss below is mended and kept as a row, or listed in the sign-off's pending list.", ""]
        lines += [f"- {verdict.condition}, {verdict.row.bench}.{verdict.row.figure} reads {number(verdict.worst)} "
                  f"{verdict.row.unit} against {verdict.row.limit} (row {verdict.row.name})." for verdict in misses]
    else:
        lines.append("Every judged figure meets its row.")
    if failures:
        lines += ["", "## Runs without figures", ""]
        lines += [f"- {failure}" for failure in failures]

    # Record
    lines += ["", "## Figures without a row", "",
              "The benches print these figures as well. They are recorded here and not judged.", ""]
    lines += record_table(records)
    lines += ["", "## Runs", "",
              "Each result comes from the run below, whose folder holds its deck (deck.sp) and its log (run.log).", "",
              "| Condition | Bench | Log | Seconds |", "|---|---|---|---|"]
    lines += [f"| {condition} | {bench} | {log} | {spent:.1f} |" for condition, bench, _, log, spent in runs]
    return "\n".join(lines) + "\n"


# Command line

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python benches/crossings.py",
                                     description="Run the shortest bench of each cell family at the crossings.")
    parser.add_argument("--netlists", default="build/extracted_crossings", help="folder of extracted CELL.spice netlists")
    parser.add_argument("--out", default="build/crossings", help="folder for the runs")
    parser.add_argument("--doc", help="Markdown file to write, such as doc/crossings.md")
    arguments = parser.parse_args(argv)
    command = shlex.join(["python", "benches/crossings.py", *argv])
    started = time.monotonic()

    # Read the configuration
    try:
        if shutil.which("ngspice") is None:
            raise CrossingError("ngspice is not on the PATH")
        library = library_cells()
        rows = read_rows()
        chosen = conditions()
        if not Path(arguments.netlists).is_dir():
            raise CrossingError(f"no netlist folder {arguments.netlists}")
    except CrossingError as error:
        print(f"crossings: ERROR {error}", file=sys.stderr)
        return 2
    judged = [row for row in rows if row.bench in BENCHES]
    unjudged_rows = [row for row in rows if row.bench not in BENCHES]

    # Run every bench at every condition
    runs, verdicts, records, failures = [], [], [], []
    tasks = [(condition, bench) for condition in chosen for bench in BENCHES]
    for index, (condition, bench) in enumerate(tasks, 1):
        print(f"crossings: run {index}/{len(tasks)} {bench} at {condition.label}", file=sys.stderr, flush=True)
        try:
            cells, figures, log, seconds = run_bench(condition, bench, arguments.netlists, arguments.out, library)
            rows_here = [row for row in judged if row.bench == bench]
            missing = [row.figure for row in rows_here if row.figure not in figures]
            if missing:
                raise CrossingError(f"the deck prints no {missing[0]}, which a row judges")
        except (CrossingError, spice.SpiceError) as error:
            failures.append(f"{condition.name}, {bench}: {error}")
            print(f"crossings: ERROR {condition.name} {bench}: {error}", file=sys.stderr, flush=True)
            continue
        runs.append((condition.name, bench, cells, log, seconds))
        verdicts += [judge(condition.name, row, figures[row.figure]) for row in rows_here]
        judged_figures = {row.figure for row in rows_here}
        records += [(condition.name, bench, figure, values) for figure, values in figures.items()
                    if figure not in judged_figures]
        print(f"crossings: {bench} at {condition.name} done in {seconds:.1f} s", file=sys.stderr, flush=True)
    seconds = time.monotonic() - started

    # Tables
    print()
    print("\n".join(result_table(verdicts)))
    print()
    print("Figures without a row, not judged")
    print()
    print("\n".join(record_table(records)))
    print()
    misses = [verdict for verdict in verdicts if not verdict.met]
    for verdict in misses:
        print(f"crossings: MISS {verdict.condition} {verdict.row.bench}.{verdict.row.figure} = {number(verdict.worst)} "
              f"{verdict.row.unit}, {verdict.row.limit} (row {verdict.row.name})")
    for failure in failures:
        print(f"crossings: FAILED RUN {failure}")

    # Document
    if arguments.doc:
        text = document_text(command, git_commit(), chosen, runs, verdicts, records, failures, unjudged_rows, seconds)
        Path(arguments.doc).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.doc).write_text(text)
        print(f"crossings: wrote {arguments.doc}", file=sys.stderr)

    # Verdict
    binding = [verdict for verdict in misses if not verdict.row.stretch]
    print(f"crossings: {len(runs)} of {len(tasks)} runs, {len(verdicts)} judged figures, {len(misses)} missed, "
          f"{len(failures)} failed runs in {seconds:.0f} s")
    if failures:
        return 2
    return 1 if binding else 0


if __name__ == "__main__":
    sys.exit(main())
