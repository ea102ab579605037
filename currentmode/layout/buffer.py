"""Gate buffer and input stage layouts"""

from currentmode.layout.helpers import LayoutError
from currentmode.layout.rows import RowDrawing, RowPlan, Transistor
from currentmode.records import Device

# The connection tables below are written from the circuits' function, not
# read from the schematic, so that LVS catches a wrong wire in either.


def unit(record, role):
    """Return one unit of a role's size, as a row cell device"""
    size = record.size(role)
    return Device(unit_width_um=size.unit_width_um, unit_length_um=size.unit_length_um)


def stage_connections(record):
    """Return the devices and slots of the input stage

    The amplifier's four series units sit under the bias mirror's diodes, and
    the common-gate device under the load, so that VG stays short.
    """
    def n(name, role, source, gate, drain, **options):
        return Transistor(name, "n", unit(record, role), source=source, gate=gate, drain=drain, **options)

    def p(name, role, source, gate, drain, **options):
        return Transistor(name, "p", unit(record, role), source=source, gate=gate, drain=drain, **options)

    devices = [
        # Amplifier from VSS up to VG, and the common-gate device from IN to D
        n("amplifier_3", "amplifier", "VSS", "IN", "AMPLIFIER_3"),
        n("amplifier_2", "amplifier", "AMPLIFIER_3", "IN", "AMPLIFIER_2"),
        n("amplifier_1", "amplifier", "AMPLIFIER_2", "IN", "AMPLIFIER_1"),
        n("amplifier_0", "amplifier", "AMPLIFIER_1", "IN", "VG"),
        n("common_gate", "common gate", "IN", "VG", "D", flip=True),

        # Bias diodes, load and trickle on VDD
        p("bias_0", "bias", "VDD", "BIAS", "BIAS"),
        p("bias_1", "bias", "VDD", "BIAS", "BIAS", flip=True),
        p("bias_2", "bias", "VDD", "BIAS", "BIAS"),
        p("bias_3", "bias", "VDD", "BIAS", "BIAS", flip=True),
        p("load_0", "load", "VDD", "BIAS", "VG"),
        p("load_1", "load", "VDD", "BIAS", "VG", flip=True),
        p("trickle", "trickle", "VDD", "BIAS", "TRICKLE"),
    ]
    slots = [("amplifier_3", "bias_0"), ("amplifier_2", "bias_1"), ("amplifier_1", "bias_2"),
             ("amplifier_0", "bias_3"), ("common_gate", "load_0"), (None, "load_1"), (None, "trickle")]
    return devices, slots


class StageLayout(RowDrawing):
    """Draws the input stage record into a new layout"""

    def __init__(self, record):
        self.record = record
        devices, slots = stage_connections(record)
        super().__init__(RowPlan(record.name, devices, slots, record.ports))


class BufferLayout(RowDrawing):
    """Draws one gate buffer record into a new layout"""

    def __init__(self, record):
        self.record = record
        devices, columns = buffer_connections(record)
        super().__init__(narrowest_plan(record.name, devices, columns, record.ports))


def buffer_connections(record):
    """Return the devices of one gate buffer and the order of each row

    The bias copy is a chain of units on G from the bank's rail into BIAS.
    A role of several units in parallel is drawn as that many devices. The
    followers sit beside their level diodes, and each fold mirror beside
    its diode, so that the nets of the signal path stay short.
    """
    devices = []

    def add(name, polarity, role, source, gate, drain):
        size = record.size(role)
        if size.series > 1:
            nodes = [source] + [f"{name.upper()}_{index}" for index in range(1, size.series)] + [drain]
            for index in range(size.series):
                devices.append(Transistor(f"{name}_{index}", polarity, unit(record, role), source=nodes[index],
                                          gate=gate, drain=nodes[index + 1], flip=bool(index % 2)))
            return
        for index in range(size.parallel):
            label = name if size.parallel == 1 else f"{name}_{index}"
            devices.append(Transistor(label, polarity, unit(record, role), source=source, gate=gate, drain=drain,
                                      flip=bool(index % 2)))

    # Bias copy and mirrors
    if record.polarity == "p":
        add("bias_copy", "p", "bias copy", "VDD", "G", "BIAS")
        add("bias_diode", "n", "bias diode", "VSS", "BIAS", "BIAS")
        add("feed", "n", "feed", "VSS", "BIAS", "PBIAS")
        add("mirror_diode", "p", "mirror diode", "VDD", "PBIAS", "PBIAS")
        nbias = "BIAS"
    else:
        add("bias_copy", "n", "bias copy", "VSS", "G", "BIAS")
        add("bias_diode", "p", "bias diode", "VDD", "BIAS", "BIAS")
        add("feed", "p", "feed", "VDD", "BIAS", "NBIAS")
        add("mirror_diode", "n", "mirror diode", "VSS", "NBIAS", "NBIAS")
        add("second_feed", "n", "second feed", "VSS", "NBIAS", "PBIAS")
        add("second_diode", "p", "second diode", "VDD", "PBIAS", "PBIAS")
        nbias = "NBIAS"

    # Level diodes on SW and the followers
    add("upper_source", "p", "upper source", "VDD", "PBIAS", "UPPER")
    add("upper_level", "n", "upper level", "SW", "UPPER", "UPPER")
    add("nmos_follower", "n", "nmos follower", "D", "UPPER", "TOP")
    add("top_diode", "p", "top diode", "VDD", "TOP", "TOP")
    add("lower_level", "p", "lower level", "SW", "LOWER", "LOWER")
    add("pmos_follower", "p", "pmos follower", "D", "LOWER", "BOTTOM")
    add("lower_sink", "n", "lower sink", "VSS", nbias, "LOWER")
    add("bottom_diode", "n", "bottom diode", "VSS", "BOTTOM", "BOTTOM")

    # Fold mirrors and their cascodes
    add("top_copy", "p", "top copy", "VDD", "TOP", "TOP_CASCODE")
    add("top_cascode", "p", "pmos cascode", "TOP_CASCODE", "SW", "PULL_GATE")
    add("bottom_copy", "n", "bottom copy", "VSS", "BOTTOM", "BOTTOM_CASCODE")
    add("bottom_cascode", "n", "nmos cascode", "BOTTOM_CASCODE", "SW", "PUSH_GATE")
    add("pull_diode", "n", "pull diode", "VSS", "PULL_GATE", "PULL_GATE")
    add("push_diode", "p", "push diode", "VDD", "PUSH_GATE", "PUSH_GATE")

    # Push-pull output onto G
    add("pull", "n", "pull", "VSS", "PULL_GATE", "PULL_DRAIN")
    add("pull_cascode", "n", "pull cascode", "PULL_DRAIN", "SW", "G")
    add("push", "p", "push", "VDD", "PUSH_GATE", "PUSH_DRAIN")
    add("push_cascode", "p", "push cascode", "PUSH_DRAIN", "SW", "G")

    # Each row in the order above
    columns = {polarity: [item.name for item in devices if item.polarity == polarity] for polarity in ("n", "p")}
    return devices, columns


def shifted_slots(columns, shift):
    """Pair the two rows' lists with the PMOS list moved right by shift slots (left when negative)"""
    nmos = [None] * max(0, -shift) + columns["n"]
    pmos = [None] * max(0, shift) + columns["p"]
    length = max(len(nmos), len(pmos))
    nmos += [None] * (length - len(nmos))
    pmos += [None] * (length - len(pmos))
    return [slot for slot in zip(nmos, pmos) if slot != (None, None)]


def narrowest_plan(name, devices, columns, pins):
    """Return the narrowest row plan over every shift of the PMOS row against the NMOS row

    A shift can leave the tracks with no order, when two nets would each
    have to lie below the other, and then the next shift is tried.
    """
    plans, reasons = [], []
    count = max(len(columns["n"]), len(columns["p"]))
    for shift in range(-count, count + 1):
        try:
            plan = RowPlan(name, devices, shifted_slots(columns, shift), pins)
        except LayoutError as error:
            reasons.append(str(error))
            continue
        plans.append((plan.size_um[0] * plan.size_um[1], shift, plan))
    if not plans:
        raise LayoutError(f"{name}: no shift of the rows can be planned ({reasons[-1]})")
    return min(plans, key=lambda item: item[:2])[2]
