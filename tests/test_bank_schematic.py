"""Buffered bank schematic tests"""

import re
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from currentmode import records  # noqa: E402
from test_gates_layout import match  # noqa: E402
from test_schematic import check_chains, generate, microns, read_netlist  # noqa: E402

BY_NAME = records.records_by_name()
CELLS = ["gate_buffer_p", "gate_buffer_n", "input_stage", "mirror_p10_array", "mirror_n10_array",
         "mirror_p10_buffered", "mirror_n10_buffered"]
KINDS = {"sg13_lv_nmos": "NMOS", "sg13_lv_pmos": "PMOS"}
RAILS = {"NMOS": "VSS", "PMOS": "VDD"}
OUTPUTS = [f"OUT{index}" for index in range(1, 11)]


def device(kind, gate, ends, width, length, count=1):
    """Return count devices of one kind as (kind, gate, source and drain, size)"""
    size = records.Device(unit_width_um=width, unit_length_um=length)
    return [(kind, gate, frozenset(ends), size)] * count


def chain(kind, gate, top, bottom, name, count, width, length):
    """Return a series stack of count devices from top to bottom through name1, name2 and so on"""
    nodes = [top] + [f"{name}{index}" for index in range(1, count)] + [bottom]
    return [item for index in range(count) for item in device(kind, gate, nodes[index:index + 2], width, length)]


# Expected devices, written from the final subcircuits of the gate buffer
# study and the input stage study, the PMOS buffer with the drawn output stage
# of half the study's. Ports are upper case, inner nets lower
# case, and a role of several units in parallel is that many devices.
BUFFER_P = (
    # Bias copy on the gate line, the bias diode and its mirror
    chain("PMOS", "G", "BIAS", "VDD", "copy", 6, 0.2, 10.0)
    + device("NMOS", "BIAS", {"BIAS", "VSS"}, 0.3, 2.0, count=2)
    + device("PMOS", "pbias", {"pbias", "VDD"}, 1.0, 2.0)
    + device("NMOS", "BIAS", {"pbias", "VSS"}, 0.3, 2.0)

    # Level diodes on SW
    + device("NMOS", "upper", {"upper", "SW"}, 0.3, 4.0)
    + device("PMOS", "pbias", {"upper", "VDD"}, 1.0, 2.0)
    + device("PMOS", "lower", {"lower", "SW"}, 0.5, 0.5)
    + device("NMOS", "BIAS", {"lower", "VSS"}, 0.3, 2.0)

    # Followers at D with their diodes
    + device("PMOS", "top", {"top", "VDD"}, 1.0, 0.5)
    + device("NMOS", "upper", {"top", "D"}, 0.3, 4.0, count=2)
    + device("NMOS", "bottom", {"bottom", "VSS"}, 0.3, 4.0)
    + device("PMOS", "lower", {"bottom", "D"}, 0.5, 0.5, count=2)

    # Fold mirrors with a gain of 3, cascoded at SW
    + device("PMOS", "top", {"top_cascode", "VDD"}, 1.0, 0.5, count=3)
    + device("PMOS", "SW", {"pull_gate", "top_cascode"}, 1.5, 0.3)
    + device("NMOS", "pull_gate", {"pull_gate", "VSS"}, 0.3, 4.0, count=3)
    + device("NMOS", "bottom", {"bottom_cascode", "VSS"}, 0.3, 4.0, count=3)
    + device("NMOS", "SW", {"push_gate", "bottom_cascode"}, 0.9, 0.3)
    + device("PMOS", "push_gate", {"push_gate", "VDD"}, 0.75, 0.5, count=3)

    # Push-pull output onto G, a gain of 1 after the fold
    + device("NMOS", "pull_gate", {"pull_drain", "VSS"}, 0.3, 4.0, count=3)
    + device("NMOS", "SW", {"G", "pull_drain"}, 0.9, 0.3)
    + device("PMOS", "push_gate", {"push_drain", "VDD"}, 0.75, 0.5, count=3)
    + device("PMOS", "SW", {"G", "push_drain"}, 1.5, 0.3)
)
BUFFER_N = (
    # Bias copy on the gate line, the bias diode and the narrow-width compensation
    chain("NMOS", "G", "BIAS", "VSS", "copy", 8, 0.15, 10.0)
    + device("PMOS", "BIAS", {"BIAS", "VDD"}, 3.5, 2.0)
    + device("NMOS", "nbias", {"nbias", "VSS"}, 0.15, 8.0)
    + device("PMOS", "BIAS", {"nbias", "VDD"}, 0.3, 2.0)
    + device("PMOS", "pbias", {"pbias", "VDD"}, 1.0, 2.0)
    + device("NMOS", "nbias", {"pbias", "VSS"}, 0.3, 8.0)

    # Level diodes on SW
    + device("NMOS", "upper", {"upper", "SW"}, 0.3, 4.0)
    + device("PMOS", "pbias", {"upper", "VDD"}, 1.0, 2.0)
    + device("PMOS", "lower", {"lower", "SW"}, 0.5, 0.5)
    + device("NMOS", "nbias", {"lower", "VSS"}, 0.3, 8.0)

    # Followers at D with their diodes
    + device("PMOS", "top", {"top", "VDD"}, 1.0, 0.5)
    + device("NMOS", "upper", {"top", "D"}, 0.3, 4.0, count=2)
    + device("NMOS", "bottom", {"bottom", "VSS"}, 0.3, 4.0)
    + device("PMOS", "lower", {"bottom", "D"}, 0.5, 0.5, count=2)

    # Fold mirrors with a gain of 4, the pull diode 3 um long
    + device("PMOS", "top", {"top_cascode", "VDD"}, 1.0, 0.5, count=4)
    + device("PMOS", "SW", {"pull_gate", "top_cascode"}, 2.0, 0.3)
    + device("NMOS", "pull_gate", {"pull_gate", "VSS"}, 0.3, 3.0, count=4)
    + device("NMOS", "bottom", {"bottom_cascode", "VSS"}, 0.3, 4.0, count=4)
    + device("NMOS", "SW", {"push_gate", "bottom_cascode"}, 1.2, 0.3)
    + device("PMOS", "push_gate", {"push_gate", "VDD"}, 1.0, 1.0, count=2)

    # Push-pull output onto G, a gain of 1.5 after the fold
    + device("NMOS", "pull_gate", {"pull_drain", "VSS"}, 0.3, 3.0, count=6)
    + device("NMOS", "SW", {"G", "pull_drain"}, 1.8, 0.3)
    + device("PMOS", "push_gate", {"push_drain", "VDD"}, 1.0, 1.0, count=3)
    + device("PMOS", "SW", {"G", "push_drain"}, 3.0, 0.3)
)
STAGE = (
    # Bias mirror, the amplifier's load and the trickle
    device("PMOS", "BIAS", {"BIAS", "VDD"}, 0.5, 10.0, count=4)
    + device("PMOS", "BIAS", {"VG", "VDD"}, 0.5, 10.0, count=2)
    + device("PMOS", "BIAS", {"TRICKLE", "VDD"}, 0.5, 10.0)

    # Amplifier on IN and the common-gate device
    + chain("NMOS", "IN", "VG", "VSS", "amplifier", 4, 0.15, 10.0)
    + device("NMOS", "VG", {"D", "IN"}, 0.15, 10.0)
)
EXPECTED = {"gate_buffer_p": BUFFER_P, "gate_buffer_n": BUFFER_N, "input_stage": STAGE}
COUNTS = {"gate_buffer_p": 42, "gate_buffer_n": 50, "input_stage": 12}

# Parts of each buffered bank, as {part port: bank net}
PARTS = {
    "mirror_p10_buffered": {
        "array": ("mirror_p10_array", dict(IN="D", G="G", **{port: port for port in OUTPUTS}, VDD="VDD")),
        "buffer": ("gate_buffer_p", dict(D="D", SW="SW", G="G", BIAS="TRICKLE", VDD="VDD", VSS="VSS")),
        "stage": ("input_stage", dict(IN="IN", D="D", VG="VG", BIAS="BIAS", TRICKLE="TRICKLE", VDD="VDD",
                                      VSS="VSS")),
    },
    "mirror_n10_buffered": {
        "array": ("mirror_n10_array", dict(IN="IN", G="G", **{port: port for port in OUTPUTS}, VSS="VSS")),
        "buffer": ("gate_buffer_n", dict(D="IN", SW="SW", G="G", BIAS="BIAS", VDD="VDD", VSS="VSS")),
    },
}
CAPACITOR = {"mirror_p10_buffered": (["VG", "VSS"], "cap_cmim", {"w": "16u", "l": "16u"})}


# Matching


def signature(item, ports):
    """Return a device with every inner net made anonymous"""
    kind, gate, ends, width, length = item
    anonymous = tuple(sorted(net if net in ports else "inner" for net in ends))
    return kind, gate if gate in ports else "inner", anonymous, width, length


def compare(expected, found, ports):
    """Pair the expected devices with the found ones, device for device, and return the inner nets' names

    Identical devices are matched once with their count, so that the search
    stays short, and a first comparison without inner nets names the devices
    that differ. Fails with the difference when no pairing exists.
    """
    # Compare with inner nets made anonymous
    want = Counter(signature((kind, gate, ends, size.unit_width_um, size.unit_length_um), ports)
                   for kind, gate, ends, size in expected)
    got = Counter(signature(item, ports) for item in found)
    assert want == got, f"devices differ, expected only {dict(want - got)}, found only {dict(got - want)}"

    # Match one of each identical group, then check the counts
    want_counts = Counter(expected)
    got_counts = Counter(found)
    names = match(list(want_counts), list(got_counts), ports)
    assert names is not None, "the inner nets do not join the devices as expected"
    for (kind, gate, ends, size), count in want_counts.items():
        image = (kind, names.get(gate, gate), frozenset(names.get(net, net) for net in ends),
                 size.unit_width_um, size.unit_length_um)
        assert got_counts[image] == count, (f"{count} of {kind} {gate} {sorted(ends)} expected, "
                                            f"{got_counts[image]} found")
    return names


def inner(net, ports):
    """Return a net as the extraction names it, an inner net starting with $"""
    return net if net in ports else f"${net}"


def netlist_devices(instances, ports):
    """Return (kind, gate, source and drain, W, L) of each kit device, inner nets starting with $"""
    found = []
    for name, (nodes, model, values) in instances.items():
        assert model in KINDS, f"{name} is a {model}, not a kit MOSFET"
        drain, gate, source, _ = (inner(net, ports) for net in nodes)
        found.append((KINDS[model], gate, frozenset((source, drain)), microns(values["w"]), microns(values["l"])))
    return found


# Netlists


@pytest.fixture(scope="module")
def spice(tmp_path_factory):
    """Generate the bank cells once into a fresh folder"""
    out = tmp_path_factory.mktemp("spice")
    print(f"writing {', '.join(CELLS)} into {out}")
    result = generate(out, "--cell", *CELLS)
    assert result.returncode == 0, result.stderr
    assert "wrote 7 netlists in" in result.stdout
    return out


def parsed(spice, name):
    path = spice / f"{name}.spice"
    assert path.is_file(), f"{path} was not written"
    text = path.read_text(encoding="utf-8")
    assert not re.search(r"\b(m|mult)\s*=", text, re.IGNORECASE), f"{path.name} holds a multiplier"
    head, instances = read_netlist(path)
    assert head[1] == name
    assert head[2:] == BY_NAME[name].ports, f"{name} ports {head[2:]}"
    return head, instances


@pytest.mark.parametrize("name", list(PARTS))
def test_bank_parts_and_nets(spice, name):
    _, instances = parsed(spice, name)
    parts = PARTS[name]
    print(f"{name}: instances {sorted(instances)}")
    expected = {f"x{part}" for part in parts}
    if name in CAPACITOR:
        expected.add("xcapacitor")
    assert set(instances) == expected

    # Each part's nets in the order of the part's own ports
    for part, (cell, nets) in parts.items():
        nodes, model, values = instances[f"x{part}"]
        part_head, _ = parsed(spice, cell)
        order = part_head[2:]
        print(f"{name}: x{part} {model} {nodes}")
        assert model == cell
        assert values == {}
        assert sorted(order) == sorted(nets), f"{cell} ports {order}"
        assert nodes == [nets[port] for port in order]


@pytest.mark.parametrize("name", list(PARTS))
def test_capacitor(spice, name):
    _, instances = parsed(spice, name)
    if name not in CAPACITOR:
        print(f"{name}: no capacitor expected")
        assert not [item for item in instances.values() if item[1] == "cap_cmim"]
        return
    nodes, model, values = instances["xcapacitor"]
    print(f"{name}: capacitor {model} {nodes} {values}")
    assert (nodes, model, values) == CAPACITOR[name]


@pytest.mark.parametrize("name", list(EXPECTED))
def test_device_count_and_bodies(spice, name):
    _, instances = parsed(spice, name)
    print(f"{name}: {len(instances)} devices")
    assert len(instances) == COUNTS[name]
    assert COUNTS[name] == sum(size.units for _, size in BY_NAME[name].kinds())
    for label, (nodes, model, values) in instances.items():
        assert model in KINDS, f"{label} is a {model}"
        assert nodes[3] == RAILS[KINDS[model]], f"{label}: {KINDS[model]} body on {nodes[3]}"
        assert sorted(values) == ["l", "ng", "w"] and values["ng"] == "1", f"{label}: {values}"


@pytest.mark.parametrize("name", list(EXPECTED))
def test_devices_follow_the_study(spice, name):
    _, instances = parsed(spice, name)
    ports = set(BY_NAME[name].ports)
    found = netlist_devices(instances, ports)
    print(f"{name}: matching {len(found)} devices against the study's {len(EXPECTED[name])}")
    names = compare(EXPECTED[name], found, ports)
    print(f"{name}: inner nets {names}")


@pytest.mark.parametrize("name", ["mirror_p10_array", "mirror_n10_array"])
def test_array_gate_line(spice, name):
    record = BY_NAME[name]
    path = spice / f"{name}.spice"
    _, instances = parsed(spice, name)
    gates = {nodes[1] for nodes, _, _ in instances.values()}
    on_in = sorted(label for label, (nodes, _, _) in instances.items() if "IN" in nodes)
    print(f"{name}: gates on {gates}, IN on {on_in}")

    # Every gate on G, and IN only on the reference's top units as their drain
    assert gates == {"G"}
    assert all(instances[label][0].index("IN") == 0 and instances[label][0].count("IN") == 1 for label in on_in)
    assert len(on_in) == record.reference.parallel
    assert all(label.startswith("xIN_") for label in on_in)
    assert not [label for label, (nodes, _, _) in instances.items() if "G" in (nodes[0], nodes[2], nodes[3])]
    check_chains(path, record, instances)


# Checks on wrong inputs


def test_compare_rejects_wrong_devices():
    ports = {"D", "SW", "G", "BIAS", "VDD", "VSS"}
    right = [(kind, inner(gate, ports), frozenset(inner(net, ports) for net in ends), size.unit_width_um,
              size.unit_length_um) for kind, gate, ends, size in BUFFER_P]
    compare(BUFFER_P, right, ports)

    # A pull device on the wrong rail
    wrong = list(right)
    index = wrong.index(("NMOS", "$pull_gate", frozenset({"$pull_drain", "VSS"}), 0.3, 4.0))
    wrong[index] = ("NMOS", "$pull_gate", frozenset({"$pull_drain", "VDD"}), 0.3, 4.0)
    with pytest.raises(AssertionError, match="devices differ"):
        compare(BUFFER_P, wrong, ports)

    # A follower on another inner net, which only the inner nets tell
    wrong = list(right)
    index = wrong.index(("NMOS", "$upper", frozenset({"$top", "D"}), 0.3, 4.0))
    wrong[index] = ("NMOS", "$upper", frozenset({"$top_cascode", "D"}), 0.3, 4.0)
    with pytest.raises(AssertionError, match="inner nets do not join"):
        compare(BUFFER_P, wrong, ports)

    # One push device missing, and one more than expected
    push = ("PMOS", "$push_gate", frozenset({"$push_drain", "VDD"}), 0.75, 0.5)
    missing = list(right)
    missing.remove(push)
    with pytest.raises(AssertionError, match="devices differ"):
        compare(BUFFER_P, missing, ports)
    with pytest.raises(AssertionError, match="devices differ"):
        compare(BUFFER_P, right + [push], ports)
    print("compare refuses a wrong rail, a wrong inner net, a missing and an extra device")


def test_unequal_counts_fail_in_both_orders():
    # Two followers expected where one follower and a copy on another inner net are found
    ports = {"D", "VSS"}
    expected = device("NMOS", "VSS", {"top", "D"}, 0.3, 4.0, count=2)
    one = ("NMOS", "VSS", frozenset({"$1", "D"}), 0.3, 4.0)
    other = ("NMOS", "VSS", frozenset({"$2", "D"}), 0.3, 4.0)
    for found in ([one, other], [other, one]):
        with pytest.raises(AssertionError):
            compare(expected, found, ports)
    assert compare(expected, [one, one], ports) == {"top": "$1"}
    print("counts are checked whichever device comes first")


def test_garbled_netlist_fails(tmp_path):
    # A netlist cut before its .ENDS, and a missing one
    path = tmp_path / "gate_buffer_p.spice"
    path.write_text(".SUBCKT gate_buffer_p D SW G BIAS VDD VSS\nxa D G VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1\n",
                    encoding="utf-8")
    with pytest.raises(AssertionError, match="no .ENDS"):
        read_netlist(path)
    with pytest.raises(FileNotFoundError):
        read_netlist(tmp_path / "missing.spice")
    print("a cut netlist and a missing one fail")
