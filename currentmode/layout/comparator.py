"""Comparator layout"""

from currentmode.layout.rows import RowDrawing, RowPlan, Transistor
from currentmode.records import Replica

# The connection table below is written from the comparator's function, not
# read from the schematic, so that LVS catches a wrong wire in either. The
# first inverter and the followers sit side by side, so that NODE joins two
# columns on a short track. Every other pair of devices on one gate net
# shares a slot, and the starved tails sit next to their inverters.


def connections(record):
    """Return the devices and slots of one comparator record"""
    def n(name, size, source, gate, drain, **options):
        return Transistor(name, "n", size, source=source, gate=gate, drain=drain, **options)

    def p(name, size, source, gate, drain, **options):
        return Transistor(name, "p", size, source=source, gate=gate, drain=drain, **options)

    devices = [
        # Bias diode and the first inverter's tail
        n("bias_diode", record.starve, "VSS", "BIAS", "BIAS"),
        n("first_starve", record.starve, "VSS", "BIAS", "FIRST_TAIL"),

        # First inverter on VDDA, and the followers back onto NODE
        n("first_nmos", record.first_nmos, "FIRST_TAIL", "NODE", "FIRST", flip=True, spread=2),
        p("first_pmos", record.first_pmos, "VDDA", "NODE", "FIRST", flip=True, spread=2),
        n("follower_nmos", record.follower_nmos, "NODE", "FIRST", "VDD", spread=2),
        p("follower_pmos", record.follower_pmos, "NODE", "FIRST", "VSS", spread=2),

        # Second inverter and its tail
        n("second_nmos", record.first_nmos, "SECOND_TAIL", "FIRST", "SECOND", flip=True),
        p("second_pmos", record.first_pmos, "VDD", "FIRST", "SECOND", flip=True),
        n("second_starve", record.starve, "VSS", "BIAS", "SECOND_TAIL", flip=True),

        # Select complement and third inverter
        n("maxb_nmos", record.logic_nmos, "VSS", "MAX", "MAXB"),
        p("maxb_pmos", record.logic_pmos, "VDD", "MAX", "MAXB"),
        n("third_nmos", record.logic_nmos, "VSS", "SECOND", "THIRD"),
        p("third_pmos", record.logic_pmos, "VDD", "SECOND", "THIRD"),

        # Tristate inverter of the MIN path, from SECOND
        n("min_nmos_input", record.logic_nmos, "VSS", "SECOND", "MIN_NSTACK"),
        p("min_pmos_input", record.logic_pmos, "VDD", "SECOND", "MIN_PSTACK"),
        n("min_nmos_enable", record.logic_nmos, "MIN_NSTACK", "MAXB", "OUT"),
        p("min_pmos_enable", record.logic_pmos, "MIN_PSTACK", "MAX", "OUT", flip=True),

        # Tristate inverter of the MAX path, from THIRD
        n("max_nmos_enable", record.logic_nmos, "MAX_NSTACK", "MAX", "OUT", flip=True),
        p("max_pmos_enable", record.logic_pmos, "MAX_PSTACK", "MAXB", "OUT"),
        n("max_nmos_input", record.logic_nmos, "VSS", "THIRD", "MAX_NSTACK", flip=True),
        p("max_pmos_input", record.logic_pmos, "VDD", "THIRD", "MAX_PSTACK", flip=True),
    ]
    slots = [
        ("bias_diode", None), ("first_starve", None),
        ("first_nmos", "first_pmos"), ("follower_nmos", "follower_pmos"),
        ("second_nmos", "second_pmos"), ("second_starve", None),
        ("maxb_nmos", "maxb_pmos"), ("third_nmos", "third_pmos"),
        ("min_nmos_input", "min_pmos_input"), ("min_nmos_enable", "max_pmos_enable"),
        ("max_nmos_enable", "min_pmos_enable"), ("max_nmos_input", "max_pmos_input"),
    ]
    return devices, slots




def replica_connections(record):
    """Return the devices and slots of one replica record, the inverter's gate and drain on SW"""
    devices = [
        Transistor("bias_diode", "n", record.starve, source="VSS", gate="BIAS", drain="BIAS"),
        Transistor("first_starve", "n", record.starve, source="VSS", gate="BIAS", drain="TAIL"),
        Transistor("first_nmos", "n", record.first_nmos, source="TAIL", gate="SW", drain="SW", flip=True),
        Transistor("first_pmos", "p", record.first_pmos, source="VDD", gate="SW", drain="SW", flip=True),
    ]
    slots = [("bias_diode", None), ("first_starve", None), ("first_nmos", "first_pmos")]
    return devices, slots


class ComparatorLayout(RowDrawing):
    """Draws one comparator or replica record into a new layout"""

    def __init__(self, record):
        self.record = record
        devices, slots = replica_connections(record) if isinstance(record, Replica) else connections(record)
        super().__init__(RowPlan(record.name, devices, slots, record.ports))
