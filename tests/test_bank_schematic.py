"""Gate line bank schematic tests"""

import re
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from currentmode import records  # noqa: E402
from currentmode.schematic import mirror  # noqa: E402
from test_schematic import check_chains, read_netlist  # noqa: E402

BY_NAME = records.records_by_name()

# Gate line banks of 10 copies of each polarity and a short one
BANKS = [replace(BY_NAME[name], name=f"{name}_gate_line", gate_line=True)
         for name in ("mirror_p10", "mirror_n10", "mirror_n3")]


@pytest.fixture(scope="module")
def spice(tmp_path_factory):
    """Write the gate line banks' netlists once into a fresh folder"""
    out = tmp_path_factory.mktemp("spice")
    for bank in BANKS:
        path = mirror.write_netlist(bank, out)
        print(f"{bank.name}: {mirror.unit_count(bank)} unit devices, wrote {path}")
    return out


def parsed(spice, bank):
    path = spice / f"{bank.name}.spice"
    assert path.is_file(), f"{path} was not written"
    text = path.read_text(encoding="utf-8")
    assert not re.search(r"\b(m|mult)\s*=", text, re.IGNORECASE), f"{path.name} holds a multiplier"
    head, instances = read_netlist(path)
    assert head[1] == bank.name
    return path, head, instances


@pytest.mark.parametrize("bank", BANKS, ids=[bank.name for bank in BANKS])
def test_gate_line_ports(spice, bank):
    _, head, _ = parsed(spice, bank)
    print(f"{bank.name} ports: {head[2:]}")
    assert head[2:] == bank.ports
    assert head[2:4] == ["IN", "G"]


@pytest.mark.parametrize("bank", BANKS, ids=[bank.name for bank in BANKS])
def test_gate_line_joins_every_gate(spice, bank):
    path, _, instances = parsed(spice, bank)
    gates = {nodes[1] for nodes, _, _ in instances.values()}
    on_in = sorted(label for label, (nodes, _, _) in instances.items() if "IN" in nodes)
    print(f"{bank.name}: {len(instances)} units, gates on {gates}, IN on {on_in}")

    # Every gate on G, and IN only on the reference's top units as their drain
    assert len(instances) == sum(bank.size(device).units for device in bank.devices)
    assert gates == {"G"}
    assert all(instances[label][0].index("IN") == 0 and instances[label][0].count("IN") == 1 for label in on_in)
    assert len(on_in) == bank.reference.parallel
    assert all(label.startswith("xIN_") for label in on_in)
    assert not [label for label, (nodes, _, _) in instances.items() if "G" in (nodes[0], nodes[2], nodes[3])]
    check_chains(path, bank, instances)


@pytest.mark.parametrize("bank", BANKS[:2], ids=[bank.name for bank in BANKS[:2]])
def test_gate_line_keeps_the_plain_units(spice, tmp_path, bank):
    # The plain bank's units with their gates moved from IN to G
    plain = BY_NAME[bank.name.removesuffix("_gate_line")]
    _, _, instances = parsed(spice, bank)
    _, plain_instances = read_netlist(mirror.write_netlist(plain, tmp_path))
    moved = {label: (nodes[:1] + ["G"] + nodes[2:], model, values)
             for label, (nodes, model, values) in plain_instances.items()}
    print(f"{bank.name}: {len(instances)} units against {plain.name}'s {len(plain_instances)}")
    assert instances == moved


def test_check_finds_a_gate_off_the_line(tmp_path):
    # Move the gate of OUT1's first unit back to IN
    bank = BANKS[2]
    path = mirror.write_netlist(bank, tmp_path)
    lines = path.read_text(encoding="utf-8").splitlines()
    index = lines.index("xOUT1_P1_S1") + 1
    words = lines[index].split()
    print(f"OUT1's first unit: {lines[index]}")
    assert words[2] == "G"
    lines[index] = " ".join(words[:2] + ["IN"] + words[3:])
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")

    # The chain check names the unit and its gate
    _, instances = read_netlist(path)
    with pytest.raises(AssertionError, match="xOUT1_P1_S1: gate on IN"):
        check_chains(path, bank, instances)
