"""Cell parameter records"""

import os
from dataclasses import dataclass, field
from pathlib import Path

# Kit facts
KIT = "ihp-sg13g2"
SUPPORTED_KITS = (KIT,)
MIN_WIDTH_UM = 0.15
MIN_LENGTH_UM = 0.13
MAX_DEVICE_LENGTH_UM = 10.0
MAX_COPIES = 10
GRID_UM = 0.005


class RecordError(ValueError):
    """A record that breaks a rule, named with the record and the rule"""

    def __init__(self, record_name, rule):
        super().__init__(f"record {record_name}: {rule}")
        self.record_name = record_name
        self.rule = rule


@dataclass(frozen=True)
class Mirror:
    """A reference device and N copies, each split into unit devices"""

    name: str
    polarity: str
    copies: int
    unit_width_um: float
    unit_length_um: float
    units: int = 4
    rows: int = 2
    kit: str = KIT

    @property
    def model(self):
        return "sg13_lv_pmos" if self.polarity == "p" else "sg13_lv_nmos"

    @property
    def supply(self):
        return "VDD" if self.polarity == "p" else "VSS"

    @property
    def devices(self):
        """Device names in array order: the reference first, then each copy"""
        return ["IN"] + [f"OUT{k}" for k in range(1, self.copies + 1)]

    @property
    def ports(self):
        return self.devices + [self.supply]

    @property
    def device_area_um2(self):
        return self.units * self.unit_width_um * self.unit_length_um


def kit_root(kit):
    """Return the kit's folder under PDK_ROOT, or None"""
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / kit
    return path if path.is_dir() else None


def on_grid(value_um):
    steps = value_um / GRID_UM
    return abs(steps - round(steps)) < 1e-6


def validate(record):
    """Raise RecordError for the first rule the record breaks"""
    name = record.name

    # Kit
    if record.kit not in SUPPORTED_KITS or kit_root(record.kit) is None:
        raise RecordError(name, f"kit '{record.kit}' is not on this machine (PDK_ROOT holds no such kit)")

    # Polarity and copies
    if record.polarity not in ("p", "n"):
        raise RecordError(name, f"polarity must be 'p' or 'n', not '{record.polarity}'")
    if not isinstance(record.copies, int) or not 1 <= record.copies <= MAX_COPIES:
        raise RecordError(name, f"copies must be 1 to {MAX_COPIES}, not {record.copies}")

    # Device sizes
    if record.unit_width_um < MIN_WIDTH_UM:
        raise RecordError(name, f"unit width {record.unit_width_um} um is below the kit's minimum of {MIN_WIDTH_UM} um")
    if record.unit_length_um < MIN_LENGTH_UM:
        raise RecordError(name, f"unit length {record.unit_length_um} um is below the kit's minimum of {MIN_LENGTH_UM} um")
    if record.unit_length_um > MAX_DEVICE_LENGTH_UM:
        raise RecordError(name, f"unit length {record.unit_length_um} um is above {MAX_DEVICE_LENGTH_UM} um for one device (use series devices)")
    if not (on_grid(record.unit_width_um) and on_grid(record.unit_length_um)):
        raise RecordError(name, f"unit sizes must lie on the {GRID_UM} um grid")

    # Array
    if record.units not in (2, 4):
        raise RecordError(name, f"units per device must be 2 or 4, not {record.units}")
    total = record.units * len(record.devices)
    if record.rows < 1 or total % record.rows or (total // record.rows) % 2 and record.rows % 2:
        raise RecordError(name, f"{total} units do not fill {record.rows} rows symmetrically")
    return record


# Plan sizes
PMOS_UNIT = dict(unit_width_um=4.0, unit_length_um=4.0)
NMOS_UNIT = dict(unit_width_um=3.2, unit_length_um=10.0)


def mirror_records():
    """Every mirror of the library, mirror_p1 to mirror_p10 and mirror_n1 to mirror_n10"""
    records = []
    for polarity, unit in (("p", PMOS_UNIT), ("n", NMOS_UNIT)):
        for copies in range(1, MAX_COPIES + 1):
            records.append(Mirror(name=f"mirror_{polarity}{copies}", polarity=polarity, copies=copies, **unit))
    return records


def records_by_name():
    return {record.name: record for record in mirror_records()}


def load_records(path):
    """Read mirror records from a JSON list, as the generators' --records option gives"""
    import json

    with open(path, encoding="utf-8") as handle:
        entries = json.load(handle)
    if not isinstance(entries, list):
        raise RecordError(str(path), "a records file holds a JSON list of records")
    records = []
    for entry in entries:
        try:
            records.append(Mirror(**entry))
        except TypeError as error:
            raise RecordError(entry.get("name", str(path)), f"unreadable record ({error})") from None
    return records
