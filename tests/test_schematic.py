"""Mirror schematic generator tests"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from currentmode import records  # noqa: E402

RECORDS = records.mirror_records()

# Bad records and the rule each one breaks
BAD_CASES = {
    "bad_copies_zero": ("bad_copies_zero", "copies must be 1 to 10, not 0"),
    "bad_copies_eleven": ("bad_copies_eleven", "copies must be 1 to 10, not 11"),
    "bad_width_narrow": ("bad_width_narrow", "unit width 0.1 um is below the kit's minimum of 0.15 um"),
    "bad_length_long": ("bad_length_long", "unit length 12.0 um is above 10.0 um for one device"),
    "bad_kit_nokit": ("bad_kit_nokit", "kit 'nokit' is not on this machine"),
}


def generate(out, *options):
    """Run the generator as the build does"""
    command = [sys.executable, "-m", "currentmode.schematic", "--out", str(out), *options]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    return result


def read_netlist(path):
    """Return the subcircuit line and the instances of one netlist

    Each instance is (nodes, model, {parameter: value}).
    """
    cards = []
    for line in path.read_text(encoding="utf-8").splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+"):
            assert cards, f"{path.name}: continuation line before any card"
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)

    # Split cards
    heads = [card.split() for card in cards if card.upper().startswith(".SUBCKT")]
    assert len(heads) == 1, f"{path.name}: {len(heads)} .SUBCKT cards"
    assert cards[-1].upper().startswith(".ENDS"), f"{path.name}: no .ENDS at the end"
    instances = {}
    for card in cards:
        if card.startswith("."):
            continue
        words = card.split()
        assert words[0][0] in "xX", f"{path.name}: {words[0]} is not a subcircuit instance"
        assert words[0] not in instances, f"{path.name}: {words[0]} appears twice"
        values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        instances[words[0]] = (plain[:-1], plain[-1], values)
    return heads[0], instances


def microns(text):
    match = re.fullmatch(r"'?([0-9.]+)u'?", text)
    assert match, f"size {text} is not written in um"
    return float(match[1])


# Good records


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    """Generate every cell once into a fresh folder"""
    out = tmp_path_factory.mktemp("spice")
    result = generate(out)
    assert result.returncode == 0, result.stderr
    return out, result


def test_run_reports_count_and_time(library):
    out, result = library

    # Read the closing line
    match = re.search(r"^wrote (\d+) netlists in ([0-9.]+) s$", result.stdout, re.MULTILINE)
    assert match, f"no closing line in:\n{result.stdout}"
    assert int(match[1]) == len(RECORDS) == 20
    assert float(match[2]) < 60.0

    # Count files
    assert sorted(path.stem for path in out.glob("*.spice")) == sorted(record.name for record in RECORDS)


@pytest.mark.parametrize("record", RECORDS, ids=[record.name for record in RECORDS])
def test_netlist(library, record):
    out, _ = library
    path = out / f"{record.name}.spice"
    assert path.is_file(), f"{path} was not written"
    text = path.read_text(encoding="utf-8")
    head, instances = read_netlist(path)

    # Check name and ports
    assert head[1] == record.name
    assert head[2:] == record.ports

    # Check no multiplier anywhere
    assert not re.search(r"\b(m|mult)\s*=", text, re.IGNORECASE), f"{path.name} holds a multiplier"

    # Check unit count per device
    assert len(instances) == record.units * (record.copies + 1)
    drains = [nodes[0] for nodes, _, _ in instances.values()]
    for device in record.devices:
        assert drains.count(device) == record.units, f"{device} has {drains.count(device)} units"

    # Check each unit's nodes and size
    for name, (nodes, model, values) in instances.items():
        assert model == record.model, name
        assert nodes[1:] == ["IN", record.supply, record.supply], name
        assert sorted(values) == ["l", "ng", "w"], name
        assert microns(values["w"]) == pytest.approx(record.unit_width_um), name
        assert microns(values["l"]) == pytest.approx(record.unit_length_um), name
        assert values["ng"].strip("'") == "1", name


def test_named_cells_only(tmp_path):
    result = generate(tmp_path, "--cell", "mirror_n3", "mirror_p7")
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in tmp_path.glob("*.spice")) == ["mirror_n3.spice", "mirror_p7.spice"]
    assert "wrote 2 netlists in" in result.stdout


def test_unknown_cell_stops(tmp_path):
    result = generate(tmp_path, "--cell", "mirror_q1")
    assert result.returncode == 1
    assert "record mirror_q1: no record has this name" in result.stderr
    assert not list(tmp_path.glob("*.spice"))


# Bad records


def test_every_bad_case_has_a_file():
    assert sorted(path.stem for path in CASES.glob("*.json")) == sorted(BAD_CASES)


@pytest.mark.parametrize("case", sorted(BAD_CASES))
def test_bad_record_stops(tmp_path, case):
    path = CASES / f"{case}.json"
    assert path.is_file(), f"{path} is missing"
    name, rule = BAD_CASES[case]
    result = generate(tmp_path, "--records", str(path))

    # Check exit code and message
    assert result.returncode == 1
    assert f"record {name}: {rule}" in result.stderr

    # Check nothing was written
    assert not (tmp_path / f"{name}.spice").exists()
    assert not list(tmp_path.glob("*.spice"))
