"""Schematic generator tests"""

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from currentmode import records  # noqa: E402

RECORDS = records.mirror_records() + records.pair_records()
LIBRARY = records.library_records()

# Bad records and the rule each one breaks
BAD_CASES = {
    "bad_copies_zero": ("bad_copies_zero", "copies must be 1 to 10, not 0"),
    "bad_copies_eleven": ("bad_copies_eleven", "copies must be 1 to 10, not 11"),
    "bad_width_narrow": ("bad_width_narrow", "copy device: unit width 0.145 um is below the kit's minimum of 0.15 um"),
    "bad_length_long": ("bad_length_long", "reference device: unit length 10.005 um is above 10.0 um for one unit"),
    "bad_kit_nokit": ("bad_kit_nokit", "kit 'nokit' is not on this machine"),
    "bad_series_zero": ("bad_series_zero", "copy device: units in series must be at least 1, not 0"),
    "bad_series_odd": ("bad_series_odd", "reference device: 1 in parallel and 3 in series give an odd unit count"),
    "bad_unit_mixed": ("bad_unit_mixed", "every device of a bank must use one unit width and length"),
}

# A bank whose reference and feed copy are larger than its copies
VARIANT = {
    "name": "mirror_variant", "polarity": "n", "copies": 3,
    "unit_width_um": 1.2, "unit_length_um": 9.0, "series": 6,
    "reference": {"parallel": 2, "series": 6}, "feed": {"parallel": 2, "series": 3},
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
    assert int(match[1]) == len(LIBRARY) == 28
    assert float(match[2]) < 60.0

    # Count files
    assert sorted(path.stem for path in out.glob("*.spice")) == sorted(record.name for record in LIBRARY)


def check_chains(path, record, instances):
    """Check that every device is its record's chains of series units, from the source to its drain"""
    supply = record.source
    by_device = {}
    for name, (nodes, model, values) in instances.items():
        assert model == record.model, name
        device = name[1:].rsplit("_P", 1)[0]
        assert nodes[1] == record.gates.get(device), f"{name}: gate on {nodes[1]}"
        assert nodes[3] == record.supply, f"{name}: body on {nodes[3]}"
        assert sorted(values) == ["l", "ng", "w"], name
        assert values["ng"].strip("'") == "1", name
        by_device.setdefault(device, []).append((name, nodes, values))
    assert sorted(by_device) == sorted(record.devices), f"{path.name}: devices {sorted(by_device)}"

    for device, units in by_device.items():
        size = record.size(device)
        assert len(units) == size.units, f"{device} has {len(units)} units, not {size.units}"
        for name, nodes, values in units:
            assert microns(values["w"]) == pytest.approx(size.unit_width_um), name
            assert microns(values["l"]) == pytest.approx(size.unit_length_um), name

        # Walk each chain from the drain to the supply
        by_drain = {}
        for name, nodes, values in units:
            by_drain.setdefault(nodes[0], []).append((name, nodes[2]))
        heads = by_drain.get(device, [])
        assert len(heads) == size.parallel, f"{device}: {len(heads)} units on the drain, not {size.parallel}"
        inner_seen = set()
        for _, source in heads:
            length = 1
            while source != supply:
                assert source not in (record.ports), f"{device}: chain passes through port {source}"
                assert source not in inner_seen, f"{device}: node {source} is shared between chains"
                inner_seen.add(source)
                following = by_drain.get(source, [])
                assert len(following) == 1, f"{device}: node {source} drives {len(following)} units"
                source = following[0][1]
                length += 1
            assert length == size.series, f"{device}: a chain of {length} units, not {size.series}"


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

    # Check every unit and chain
    assert len(instances) == sum(record.size(device).units for device in record.devices)
    check_chains(path, record, instances)


def test_variant_sizes(tmp_path):
    # Write a record whose reference and feed differ from the copies
    path = tmp_path / "variant.json"
    path.write_text(json.dumps([VARIANT]), encoding="utf-8")
    result = generate(tmp_path, "--records", str(path))
    assert result.returncode == 0, result.stderr
    record = records.load_records(path)[0]
    netlist = tmp_path / "mirror_variant.spice"
    _, instances = read_netlist(netlist)

    # Hand count: reference 2 x 6, copies 1 x 6 twice, feed 2 x 3
    assert len(instances) == 12 + 6 + 6 + 6
    assert record.size("OUT3").series == 3 and record.size("OUT3").parallel == 2
    check_chains(netlist, record, instances)


def test_records_follow_size_table():
    from currentmode import sizing

    # Compare each bank kind with the sizing study's table
    pairs = (("PMOS reference", "p", "reference"), ("PMOS copy", "p", "copy"), ("feed copy", "p", "copy"),
             ("NMOS reference", "n", "reference"), ("NMOS copy", "n", "copy"))
    for kind, polarity, field in pairs:
        study = sizing.table_device(kind)
        record = records.BANK_SIZES[polarity][field]
        print(f"{kind}: study W {study.width_um * study.parallel} L {study.length_um} in {study.series}, "
              f"record W {record.width_um} L {record.length_um} in {record.series}")
        assert record.width_um == pytest.approx(study.width_um * study.parallel), kind
        assert record.length_um == pytest.approx(study.length_um), kind
        assert record.series == study.series, kind


def test_gate_area_by_hand():
    # Two devices of six 1.2 x 9 um units, and a reference of 2 x 4 such units
    unit = records.Device(unit_width_um=1.2, unit_length_um=9.0, series=6)
    plain = records.Mirror(name="hand", polarity="n", copies=1, reference=unit, copy=unit)
    assert plain.gate_area_um2 == pytest.approx(2 * 6 * 1.2 * 9.0)
    large = records.Mirror(name="hand", polarity="n", copies=1, copy=unit,
                           reference=records.Device(unit_width_um=1.2, unit_length_um=9.0, parallel=2, series=4))
    assert large.gate_area_um2 == pytest.approx(8 * 10.8 + 6 * 10.8)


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
