"""Logic gate layouts"""

from currentmode.layout.helpers import LayoutError
from currentmode.layout.rows import RowDrawing, RowPlan, Transistor

# The connection tables below are written from the gates' function, not read
# from the schematic, so that LVS catches a wrong wire in either. Each NMOS
# sits under the PMOS that shares its gate.


def inverter(record, prefix, a, y):
    """Return the devices and the slot of one inverter from a to y"""
    devices = [Transistor(f"{prefix}_nmos", "n", record.nmos, source="VSS", gate=a, drain=y),
               Transistor(f"{prefix}_pmos", "p", record.pmos, source="VDD", gate=a, drain=y)]
    return devices, [(f"{prefix}_nmos", f"{prefix}_pmos")]


def nand2(record, prefix, a, b, y):
    """Return the devices and slots of one nand2, A on the NMOS next to the output

    The second slot is flipped, so that the stack and the output meet the
    first slot's columns from the right.
    """
    stack = f"{prefix}_stack"
    devices = [Transistor(f"{prefix}_nmos_a", "n", record.nmos, source=stack, gate=a, drain=y),
               Transistor(f"{prefix}_nmos_b", "n", record.nmos, source="VSS", gate=b, drain=stack, flip=True),
               Transistor(f"{prefix}_pmos_a", "p", record.pmos, source="VDD", gate=a, drain=y),
               Transistor(f"{prefix}_pmos_b", "p", record.pmos, source="VDD", gate=b, drain=y, flip=True)]
    slots = [(f"{prefix}_nmos_a", f"{prefix}_pmos_a"), (f"{prefix}_nmos_b", f"{prefix}_pmos_b")]
    return devices, slots


def connections(record):
    """Return the devices and slots of one gate record"""
    if record.function == "inv":
        return inverter(record, "inverter", "A", "Y")
    if record.function == "nand2":
        return nand2(record, "nand", "A", "B", "Y")
    if record.function == "and2":
        devices, slots = nand2(record, "nand", "A", "B", "YB")
        more_devices, more_slots = inverter(record, "inverter", "YB", "Y")
        return devices + more_devices, slots + more_slots
    raise LayoutError(f"{record.name}: no layout for the function '{record.function}'")


class GateLayout(RowDrawing):
    """Draws one gate record, inv, nand2 or and2, into a new layout"""

    def __init__(self, record):
        self.record = record
        devices, slots = connections(record)
        super().__init__(RowPlan(record.name, devices, slots, record.ports))
