"""ngspice run helpers"""

import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

# Kit files
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
SPICE_INIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
MODELS = KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"

# Sign-off corners
LIMITS_FILE = Path(__file__).resolve().parents[1] / "signoff" / "primitives.limits.toml"
CORNER_NAMES = ("typ", "slow", "fast")

# Log patterns; an index past a vector's end only warns, and then reads a wrong value
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S*)\s*$")
PRINTED = re.compile(r"^\s*(\w+)\s*=(.*)$")
ERROR = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unknown subckt|could not find|unable to open|cannot open|transient op|"
                   r"upper limit \d+ should be", re.IGNORECASE)


class SpiceError(RuntimeError):
    """A run or a log that gives no usable values"""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def label(self):
        return f"{self.name} ({self.process}, {self.temp:g} C)"


# Corners

def read_corners(path=LIMITS_FILE, error=SpiceError):
    """Read the typ, slow and fast corners from the sign-off limits, raising the given error class"""
    try:
        with open(path, "rb") as handle:
            entries = {entry.get("name"): entry for entry in tomllib.load(handle).get("corner", [])}
    except (OSError, tomllib.TOMLDecodeError) as failure:
        raise error(f"cannot read {path}: {failure}") from None
    missing = [name for name in CORNER_NAMES if name not in entries]
    if missing:
        raise error(f"{path} holds no corner {', '.join(missing)}")
    corners = []
    for name in CORNER_NAMES:
        entry = entries[name]
        try:
            corners.append(Corner(name, str(entry["process"]), float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError) as failure:
            raise error(f"{path}: corner {name} has no usable process, vdd and temp ({failure!r})") from None
    return corners


# Netlists

def subcircuit_ports(text, cell):
    """Return the ports of .subckt CELL in a netlist, joining continuation lines, or None"""
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [word for word in words[2:] if "=" not in word]
    return None


# Logs


def read_values(text, names, error=SpiceError):
    """Return {name: value} for every expected name in an ngspice log

    An error line, a name printed twice, a value that is no finite number, or a
    missing name raises the given error class.
    """
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise error(f"ngspice reported: {errors[0]}")
    wanted = {name.lower() for name in names}
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match or match[1].lower() not in wanted:
            continue
        name = match[1].lower()
        if name in found:
            raise error(f"{name} was printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise error(f"{name} reads '{match[2]}', which is not a number") from None
        if not math.isfinite(value):
            raise error(f"{name} reads {match[2]}, which is not a finite number")
        found[name] = value
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise error(f"no value for {missing[0]} ({len(missing)} of {len(names)} missing)")
    return {name: found[name.lower()] for name in names}


def read_counted(text, counts, error=SpiceError):
    """Return {name: [values]} for every expected name in an ngspice log, in the order printed

    counts gives how often each name must be printed, for a deck that prints
    one figure once a case. An error line, a garbled number, a name printed too
    rarely or too often, or a missing name raises the given error class.
    """
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise error(f"ngspice reported: {errors[0]}")
    values = {name.lower(): [] for name in counts}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match or match[1].lower() not in values:
            continue
        name, words = match[1].lower(), match[2].split()
        try:
            if len(words) != 1:
                raise ValueError
            value = float(words[0])
        except ValueError:
            raise error(f"{name} reads '{match[2].strip()}', which is not a number") from None
        if not math.isfinite(value):
            raise error(f"{name} reads {words[0]}, which is not a finite number")
        values[name].append(value)
    for name, count in counts.items():
        found = values[name.lower()]
        if not found:
            raise error(f"no value for {name}")
        if len(found) != count:
            raise error(f"{name} was printed {len(found)} times, not {count}")
    return {name: values[name.lower()] for name in counts}


def spice_environment():
    """Environment for ngspice, with the start-up file beside the deck"""
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent), OMP_NUM_THREADS="1")
    environment.pop("SPICE_USERINIT_DIR", None)
    return environment


def write_spice_init(folder, error=SpiceError):
    """Copy the kit's start-up file into a run folder, keeping ngspice to one thread"""
    if not SPICE_INIT.is_file():
        raise error(f"the kit's start-up file {SPICE_INIT} is missing")
    (Path(folder) / ".spiceinit").write_text(SPICE_INIT.read_text() + "\nset num_threads=1\nset numdgt=10\n")


def run_log(folder, text, error=SpiceError):
    """Run one deck in its own folder and return its log, raising the given error class on a failed run"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spice_init(folder, error)
    (folder / "deck.sp").write_text(text)

    # Run ngspice
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=spice_environment(),
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "run.log").write_text(done.stdout)
    if done.returncode != 0:
        raise error(f"ngspice exited with {done.returncode}; see {folder / 'run.log'}")
    return done.stdout


def run_deck(folder, text, names, error=SpiceError):
    """Run one deck in its own folder and return its values, raising the given error class"""
    log = run_log(folder, text, error)
    try:
        return read_values(log, names, error)
    except error as failure:
        raise error(f"{failure}; see {Path(folder) / 'run.log'}") from None
