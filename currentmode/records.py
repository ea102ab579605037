"""Cell parameter records"""

import json
import os
from dataclasses import dataclass, fields
from pathlib import Path
from typing import Optional

from currentmode.kit import GRID_UM, KIT, MIN_LENGTH_UM, MIN_WIDTH_UM, NMOS_MODEL, PMOS_MODEL, SUPPORTED_KITS

# Project limits
MAX_UNIT_LENGTH_UM = 10.0
MAX_COPIES = 10


class RecordError(ValueError):
    """A record that breaks a rule, named with the record and the rule"""

    def __init__(self, record_name, rule):
        super().__init__(f"record {record_name}: {rule}")
        self.record_name = record_name
        self.rule = rule


@dataclass(frozen=True)
class Device:
    """One device of a bank, built from unit devices in parallel chains of series units"""

    unit_width_um: float
    unit_length_um: float
    parallel: int = 1
    series: int = 1

    @property
    def units(self):
        return self.parallel * self.series

    @property
    def width_um(self):
        return self.unit_width_um * self.parallel

    @property
    def length_um(self):
        return self.unit_length_um * self.series

    @property
    def gate_area_um2(self):
        return self.units * self.unit_width_um * self.unit_length_um


class Polarised:
    """Model and supply of a cell of one polarity"""

    @property
    def model(self):
        return PMOS_MODEL if self.polarity == "p" else NMOS_MODEL

    @property
    def supply(self):
        return "VDD" if self.polarity == "p" else "VSS"


@dataclass(frozen=True)
class Mirror(Polarised):
    """A reference device and N copies, each its own device with its own pin

    The reference and the copies may differ in size. When feed is given, the
    last copy is the feed copy and takes that size. With gate_line the common
    gate has its own pin G, apart from the reference's drain IN, for a circuit
    outside the cell to drive.
    """

    name: str
    polarity: str
    copies: int
    reference: Device
    copy: Device
    feed: Optional[Device] = None
    kit: str = KIT
    gate_line: bool = False

    @property
    def source(self):
        """Net at the source end of every chain"""
        return self.supply

    @property
    def devices(self):
        """Device names in cell order: the reference first, then each copy"""
        return ["IN"] + [f"OUT{k}" for k in range(1, self.copies + 1)]

    @property
    def gate(self):
        """Common gate net: the reference's drain, or the gate line G"""
        return "G" if self.gate_line else "IN"

    @property
    def gates(self):
        """Gate net of each device"""
        return {device: self.gate for device in self.devices}

    @property
    def ports(self):
        if self.gate_line:
            return ["IN", "G"] + self.devices[1:] + [self.supply]
        return self.devices + [self.supply]

    def kinds(self):
        """Return the device kinds that the record sizes, in order"""
        named = [("reference", self.reference), ("copy", self.copy)]
        if self.feed is not None:
            named.append(("feed", self.feed))
        return named

    def size(self, device):
        """Return the Device size of one device name"""
        if device == "IN":
            return self.reference
        if self.feed is not None and device == f"OUT{self.copies}":
            return self.feed
        return self.copy

    @property
    def gate_area_um2(self):
        return sum(self.size(device).gate_area_um2 for device in self.devices)


@dataclass(frozen=True)
class Pair(Polarised):
    """Two matched devices with their own gates and drains and one common source

    The devices are named after their drains, DA and DB, with the gates GA and
    GB. The body is the ring's supply, and the source S is a pin of its own, so
    the cell serves as a differential pair or as two matched current sources.
    """

    name: str
    polarity: str
    device: Device
    kit: str = KIT

    @property
    def source(self):
        return "S"

    @property
    def devices(self):
        return ["DA", "DB"]

    @property
    def gates(self):
        return {"DA": "GA", "DB": "GB"}

    @property
    def ports(self):
        return ["DA", "GA", "DB", "GB", "S", self.supply]

    def kinds(self):
        return [("device", self.device)]

    def size(self, device):
        return self.device

    @property
    def gate_area_um2(self):
        return 2 * self.device.gate_area_um2


@dataclass(frozen=True)
class Switch:
    """A transmission gate between A and B with its own enable inverter

    EN high turns the gate on. The inverter drives the PMOS gate.
    """

    name: str
    nmos: Device
    pmos: Device
    inverter_nmos: Device
    inverter_pmos: Device
    kit: str = KIT

    @property
    def ports(self):
        return ["A", "B", "EN", "VDD", "VSS"]

    def kinds(self):
        return [("nmos", self.nmos), ("pmos", self.pmos),
                ("inverter nmos", self.inverter_nmos), ("inverter pmos", self.inverter_pmos)]

    @property
    def gate_area_um2(self):
        return sum(device.gate_area_um2 for _, device in self.kinds())


@dataclass(frozen=True)
class Gate:
    """A static CMOS logic gate for the enables: inv, nand2 or and2

    Every NMOS takes one size and every PMOS another. and2 is a nand2
    followed by an inverter.
    """

    name: str
    function: str
    nmos: Device
    pmos: Device
    kit: str = KIT

    @property
    def inputs(self):
        return ["A"] if self.function == "inv" else ["A", "B"]

    @property
    def ports(self):
        return self.inputs + ["Y", "VDD", "VSS"]

    @property
    def device_count(self):
        return {"inv": 2, "nand2": 4, "and2": 6}[self.function]

    def kinds(self):
        return [("nmos", self.nmos), ("pmos", self.pmos)]

    @property
    def gate_area_um2(self):
        return self.device_count // 2 * (self.nmos.gate_area_um2 + self.pmos.gate_area_um2)


@dataclass(frozen=True)
class Comparator:
    """An inverter-chain transresistance comparator with a MAX/MIN select

    The node integrates the sourced against the sunk current. A first inverter,
    starved on its NMOS side by a copy of the bias diode, drives a
    complementary source-follower pair back onto the node, which holds the
    node's swing near the inverter's threshold. A second starved inverter
    restores the level, and MAX picks a path of three or four inversions.
    The first inverter has its own supply pin VDDA, so that its static current
    can be measured apart.
    """

    name: str
    first_pmos: Device
    first_nmos: Device
    starve: Device
    follower_nmos: Device
    follower_pmos: Device
    logic_nmos: Device
    logic_pmos: Device
    kit: str = KIT

    @property
    def ports(self):
        return ["NODE", "OUT", "MAX", "BIAS", "VDDA", "VDD", "VSS"]

    def kinds(self):
        return [("first pmos", self.first_pmos), ("first nmos", self.first_nmos), ("starve", self.starve),
                ("follower nmos", self.follower_nmos), ("follower pmos", self.follower_pmos),
                ("logic nmos", self.logic_nmos), ("logic pmos", self.logic_pmos)]

    @property
    def gate_area_um2(self):
        # Two starved inverters with their tails, the bias diode, the followers and twelve logic devices
        first = self.first_pmos.gate_area_um2 + self.first_nmos.gate_area_um2 + self.starve.gate_area_um2
        followers = self.follower_nmos.gate_area_um2 + self.follower_pmos.gate_area_um2
        logic = 6 * (self.logic_nmos.gate_area_um2 + self.logic_pmos.gate_area_um2)
        return 2 * first + self.starve.gate_area_um2 + followers + logic


@dataclass(frozen=True)
class Replica:
    """A replica of the comparator's first inverter with its input tied to its output

    SW sits at the inverter's switching point. The devices are the comparator's
    first inverter, its starving device and its bias diode.
    """

    name: str
    first_pmos: Device
    first_nmos: Device
    starve: Device
    kit: str = KIT

    @property
    def ports(self):
        return ["SW", "BIAS", "VDD", "VSS"]

    def kinds(self):
        return [("first pmos", self.first_pmos), ("first nmos", self.first_nmos), ("starve", self.starve)]

    @property
    def gate_area_um2(self):
        return self.first_pmos.gate_area_um2 + self.first_nmos.gate_area_um2 + 2 * self.starve.gate_area_um2


def kit_root(kit):
    """Return the kit's folder under PDK_ROOT, or None"""
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / kit
    return path if path.is_dir() else None


def on_grid(value_um):
    steps = value_um / GRID_UM
    return abs(steps - round(steps)) < 1e-6


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def validate_device(name, kind, device, centroid=True):
    """Raise RecordError for the first rule that one device breaks

    The centroid rules hold for bank and pair devices, not for single devices.
    """
    prefix = f"{kind} device:"

    # Unit counts
    if not isinstance(device, Device):
        raise RecordError(name, f"{prefix} no size given")
    if not whole(device.series) or device.series < 1:
        raise RecordError(name, f"{prefix} units in series must be at least 1, not {device.series}")
    if not whole(device.parallel) or device.parallel < 1:
        raise RecordError(name, f"{prefix} units in parallel must be at least 1, not {device.parallel}")

    # Unit sizes
    if device.unit_width_um < MIN_WIDTH_UM:
        raise RecordError(name, f"{prefix} unit width {device.unit_width_um} um is below the kit's minimum of {MIN_WIDTH_UM} um")
    if device.unit_length_um < MIN_LENGTH_UM:
        raise RecordError(name, f"{prefix} unit length {device.unit_length_um} um is below the kit's minimum of {MIN_LENGTH_UM} um")
    if device.unit_length_um > MAX_UNIT_LENGTH_UM:
        raise RecordError(name, f"{prefix} unit length {device.unit_length_um} um is above {MAX_UNIT_LENGTH_UM} um for one unit (use more units in series)")
    if not (on_grid(device.unit_width_um) and on_grid(device.unit_length_um)):
        raise RecordError(name, f"{prefix} unit sizes must lie on the {GRID_UM} um grid")

    # Common centroid
    if not centroid:
        return
    if device.parallel % 2 and device.parallel > 1:
        raise RecordError(name, f"{prefix} units in parallel must be 1 or even for a common centroid, not {device.parallel}")
    if device.units % 2:
        raise RecordError(name, f"{prefix} {device.parallel} in parallel and {device.series} in series give an odd unit count, "
                          "which has no common centroid (use an even count in series)")


def validate(record):
    """Raise RecordError for the first rule the record breaks"""
    name = record.name

    # Kit
    if record.kit not in SUPPORTED_KITS or kit_root(record.kit) is None:
        raise RecordError(name, f"kit '{record.kit}' is not on this machine (PDK_ROOT holds no such kit)")

    # Single devices
    if isinstance(record, Gate) and record.function not in ("inv", "nand2", "and2"):
        raise RecordError(name, f"function must be inv, nand2 or and2, not '{record.function}'")
    if isinstance(record, (Switch, Gate, Comparator, Replica)):
        for kind, device in record.kinds():
            validate_device(name, kind, device, centroid=False)
        return record

    # Polarity and copies
    if record.polarity not in ("p", "n"):
        raise RecordError(name, f"polarity must be 'p' or 'n', not '{record.polarity}'")
    if isinstance(record, Mirror) and (not whole(record.copies) or not 1 <= record.copies <= MAX_COPIES):
        raise RecordError(name, f"copies must be 1 to {MAX_COPIES}, not {record.copies}")

    # Device sizes
    for kind, device in record.kinds():
        validate_device(name, kind, device)

    # One unit size tiles one array
    units = {(device.unit_width_um, device.unit_length_um) for _, device in record.kinds()}
    if len(units) > 1:
        raise RecordError(name, "every device of a bank must use one unit width and length, so that the units tile one array")
    return record


# Bank sizes, from the size table of the sizing study
PMOS_REFERENCE = Device(unit_width_um=2.0, unit_length_um=10.0, parallel=1, series=2)
PMOS_COPY = Device(unit_width_um=2.0, unit_length_um=10.0, parallel=1, series=2)
NMOS_REFERENCE = Device(unit_width_um=0.8, unit_length_um=8.75, parallel=1, series=8)
NMOS_COPY = Device(unit_width_um=0.8, unit_length_um=8.75, parallel=1, series=8)
BANK_SIZES = {
    "p": dict(reference=PMOS_REFERENCE, copy=PMOS_COPY),
    "n": dict(reference=NMOS_REFERENCE, copy=NMOS_COPY),
}


def mirror_records():
    """Every mirror of the library, mirror_p1 to mirror_p10 and mirror_n1 to mirror_n10"""
    records = []
    for polarity in ("p", "n"):
        for copies in range(1, MAX_COPIES + 1):
            records.append(Mirror(name=f"mirror_{polarity}{copies}", polarity=polarity, copies=copies,
                                  **BANK_SIZES[polarity]))
    return records


# Pair and switch sizes, from the size table of the sizing study
PAIR_SIZES = {"p": PMOS_COPY, "n": NMOS_COPY}
SWITCH_NMOS = Device(unit_width_um=0.15, unit_length_um=0.13)
SWITCH_PMOS = Device(unit_width_um=0.15, unit_length_um=2.0)
INVERTER_NMOS = Device(unit_width_um=0.15, unit_length_um=0.13)
INVERTER_PMOS = Device(unit_width_um=0.3, unit_length_um=0.13)


def pair_records():
    """pair_p and pair_n, each device at the bank copy's size"""
    return [Pair(name=f"pair_{polarity}", polarity=polarity, device=PAIR_SIZES[polarity]) for polarity in ("p", "n")]


def switch_records():
    return [Switch(name="switch_tg", nmos=SWITCH_NMOS, pmos=SWITCH_PMOS,
                   inverter_nmos=INVERTER_NMOS, inverter_pmos=INVERTER_PMOS)]


# Logic and comparator sizes
LOGIC_NMOS = Device(unit_width_um=0.15, unit_length_um=0.13)
LOGIC_PMOS = Device(unit_width_um=0.3, unit_length_um=0.13)
COMPARATOR_SIZES = dict(
    first_pmos=Device(unit_width_um=0.3, unit_length_um=1.0),
    first_nmos=Device(unit_width_um=0.3, unit_length_um=0.5),
    starve=Device(unit_width_um=0.3, unit_length_um=6.0),
    follower_nmos=Device(unit_width_um=0.5, unit_length_um=0.13),
    follower_pmos=Device(unit_width_um=0.5, unit_length_um=1.0),
    logic_nmos=Device(unit_width_um=0.15, unit_length_um=0.13),
    logic_pmos=Device(unit_width_um=0.15, unit_length_um=0.5),
)


def gate_records():
    return [Gate(name=function, function=function, nmos=LOGIC_NMOS, pmos=LOGIC_PMOS) for function in ("inv", "nand2", "and2")]


def comparator_records():
    """The comparator and the replica of its first inverter, at one set of sizes"""
    replica = {key: COMPARATOR_SIZES[key] for key in ("first_pmos", "first_nmos", "starve")}
    return [Comparator(name="comparator", **COMPARATOR_SIZES), Replica(name="replica", **replica)]


def library_records():
    """Every cell of the library in build order"""
    return mirror_records() + pair_records() + switch_records() + gate_records() + comparator_records()


def records_by_name():
    return {record.name: record for record in library_records()}


# Records files
DEVICE_FIELDS = tuple(field.name for field in fields(Device))
MIRROR_FIELDS = ("name", "polarity", "copies", "kit")
KIND_FIELDS = ("reference", "copy", "feed")


def device_from_entry(name, kind, shared, given):
    """Build one Device from the shared unit fields and the kind's own"""
    if given is not None and not isinstance(given, dict):
        raise RecordError(name, f"{kind} must be an object of unit fields")
    values = dict(shared)
    values.update(given or {})
    unknown = sorted(set(values) - set(DEVICE_FIELDS))
    if unknown:
        raise RecordError(name, f"{kind} has unknown fields {', '.join(unknown)}")
    missing = [field for field in ("unit_width_um", "unit_length_um") if field not in values]
    if missing:
        raise RecordError(name, f"{kind} device: no {' or '.join(missing)} given")
    return Device(**values)


def record_from_entry(entry, source):
    """Build a Mirror from one JSON object

    Unit fields at the top level (unit_width_um, unit_length_um, parallel,
    series) size every device. The objects reference, copy and feed override
    them for one kind.
    """
    if not isinstance(entry, dict):
        raise RecordError(str(source), "each record is a JSON object")
    name = entry.get("name", str(source))
    unknown = sorted(set(entry) - set(MIRROR_FIELDS) - set(DEVICE_FIELDS) - set(KIND_FIELDS))
    if unknown:
        raise RecordError(name, f"unknown fields {', '.join(unknown)}")
    missing = [field for field in ("name", "polarity", "copies") if field not in entry]
    if missing:
        raise RecordError(name, f"no {', '.join(missing)} given")
    shared = {key: entry[key] for key in DEVICE_FIELDS if key in entry}
    sizes = {kind: device_from_entry(name, kind, shared, entry.get(kind)) for kind in ("reference", "copy")}
    if "feed" in entry:
        sizes["feed"] = device_from_entry(name, "feed", shared, entry["feed"])
    mirror = {key: entry[key] for key in MIRROR_FIELDS if key in entry}
    return Mirror(**mirror, **sizes)


def load_records(path):
    """Read mirror records from a JSON list, as the generators' --records option gives"""
    with open(path, encoding="utf-8") as handle:
        entries = json.load(handle)
    if not isinstance(entries, list):
        raise RecordError(str(path), "a records file holds a JSON list of records")
    return [record_from_entry(entry, path) for entry in entries]
