"""Mirror table tests"""

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "mirror_table.py"

# Load the script as a module
SPEC = importlib.util.spec_from_file_location("mirror_table", SCRIPT)
table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(table)


def write_netlists(folder):
    """Write plain netlists of every mirror cell with the records' ports and sizes"""
    folder.mkdir(parents=True, exist_ok=True)
    for record in table.mirror_records():
        lines = [f".subckt {record.name} {' '.join(record.ports)}"]
        for device in record.devices:
            size = record.size(device)

            # Write each parallel chain of series units with its own inner nodes
            for chain in range(size.parallel):
                nodes = [device] + [f"{device}_{chain}_{unit}" for unit in range(1, size.series)] + [record.supply]
                for unit in range(size.series):
                    lines.append(f"X{device}_{chain}_{unit} {nodes[unit]} IN {nodes[unit + 1]} {record.supply} "
                                 f"{record.model} w={size.unit_width_um}u l={size.unit_length_um}u ng=1")
        lines.append(".ends")
        (folder / f"{record.name}.spice").write_text("\n".join(lines) + "\n")
    return folder


def run_script(*arguments, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


# Statistics

def test_just_past_the_limit_fails():
    # Two samples 2d apart have a sigma of d times the square root of 2
    mean = 0.9
    for three_sigma, inside in ((2.1003, False), (2.0997, True)):
        half = three_sigma / 3 / math.sqrt(2)
        result = table.copy_statistics([mean - half, mean + half])
        assert result.mean == pytest.approx(mean)
        assert result.worst == pytest.approx(mean + three_sigma)
        assert result.within_limit is inside


def test_negative_mean_counts_by_magnitude():
    half = 0.2 / math.sqrt(2)
    result = table.copy_statistics([-2.5 - half, -2.5 + half])
    assert result.worst == pytest.approx(3.1)
    assert not result.within_limit


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_is_picked_in_either_order(reverse):
    # A wide spread outweighs a larger mean here, and a larger mean outweighs a smaller one
    entries = [("narrow", table.Statistics(-2.5, 0.05)), ("wide", table.Statistics(0.5, 0.8)), ("small", table.Statistics(1.0, 0.3))]
    if reverse:
        entries.reverse()
    label, worst = table.worst_of(entries)
    assert label == "wide"
    assert worst.worst == pytest.approx(2.9)


@pytest.mark.parametrize("reverse", [False, True])
def test_unequal_samples_in_either_order(reverse):
    values = [0.4, -1.1, 2.3, 0.0, -0.6]
    if reverse:
        values.reverse()
    result = table.copy_statistics(values)
    assert result.mean == pytest.approx(0.2)
    assert result.sigma == pytest.approx(1.30575649, rel=1e-6)


def test_statistics_need_two_finite_samples():
    with pytest.raises(table.TableError):
        table.copy_statistics([1.0])
    with pytest.raises(table.TableError):
        table.copy_statistics([1.0, float("nan")])


# ngspice output

NAMES = ["mirror_p1_copy1_na", "mirror_n1_copy1_na"]


def test_values_are_read():
    log = "Circuit: mirror table\nmirror_p1_copy1_na = 1.250000e-01\nmirror_n1_copy1_na = -8.000000e+00\n"
    assert table.read_values(log, NAMES) == {"mirror_p1_copy1_na": 0.125, "mirror_n1_copy1_na": -8.0}


@pytest.mark.parametrize("log", [
    "mirror_p1_copy1_na = 1.250000e-01\n",
    "mirror_p1_copy1_na = 1.250000e-01\nmirror_n1_copy1_na = \n",
    "mirror_p1_copy1_na = 1.250000e-01\nmirror_n1_copy1_na = 8.0.1e+00\n",
    "mirror_p1_copy1_na = 1.250000e-01\nmirror_n1_copy1_na = nan\n",
    "mirror_p1_copy1_na = 1.250000e-01\nmirror_p1_copy1_na = 1.3e-01\nmirror_n1_copy1_na = 1.0\n",
    "Error: unknown subckt: xmirror_n1\nmirror_p1_copy1_na = 1.250000e-01\nmirror_n1_copy1_na = 1.0\n",
    "",
], ids=["missing", "empty", "garbled", "nan", "twice", "error", "nothing"])
def test_bad_output_raises(log):
    with pytest.raises(table.TableError):
        table.read_values(log, NAMES)


# Script

def test_script_fails_without_netlists(tmp_path):
    done = run_script("--netlists", tmp_path / "none", "--samples", 2, "--work", tmp_path / "work")
    print(done.stderr)
    assert done.returncode != 0
    assert "no netlist" in done.stderr


def test_script_fails_on_garbled_ngspice(tmp_path):
    # A stand-in ngspice prints a broken number for every figure
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "ngspice"
    fake.write_text("#!/bin/sh\ngrep '^print ' deck.sp | sed 's/^print \\(.*\\)/\\1 = 1.2.3e-0x/'\n")
    fake.chmod(0o755)
    environment = dict(os.environ, PATH=f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    done = run_script("--netlists", write_netlists(tmp_path / "spice"), "--samples", 2, "--work", tmp_path / "work",
                      "--out", tmp_path / "table.md", environment=environment)
    print(done.stderr)
    assert done.returncode != 0
    assert "not a number" in done.stderr
    assert not (tmp_path / "table.md").exists()


def test_script_writes_every_copy(tmp_path):
    done = run_script("--netlists", write_netlists(tmp_path / "spice"), "--samples", 2, "--work", tmp_path / "work",
                      "--out", tmp_path / "table.md")
    print(done.stderr)
    assert done.returncode == 0
    text = (tmp_path / "table.md").read_text()
    assert "python3 benches/mirror_table.py --netlists" in text

    # Expect a summary row per cell and a row per copy
    rows = [line.split("|") for line in text.splitlines() if line.startswith("| mirror_")]
    summary = [row for row in rows if row[2].strip().isdigit()]
    copies = [row for row in rows if row[2].strip().startswith("OUT")]
    assert len(summary) == 20
    assert len(copies) == 2 * sum(range(1, 11))
    assert (tmp_path / "work" / "slow_seed02" / "run.log").is_file()
