"""Gate buffer and input stage schematics"""

import hdl21 as h

from currentmode.kit import NMOS_MODEL, PMOS_MODEL
from currentmode.records import InputStage
from currentmode.schematic.netlist import KIT_DEVICES, cell_text, params, write_text


class Builder:
    """Adds sized devices of one record to a module, expanding each role's units"""

    def __init__(self, record):
        self.record = record
        self.module = h.Module(name=record.name)
        self.nets = {port: self.module.add(h.Port(name=port)) for port in record.ports}
        self.count = 0

    def net(self, name):
        if name not in self.nets:
            self.nets[name] = self.module.add(h.Signal(name=name))
        return self.nets[name]

    def add(self, kind, role, name, d, g, s):
        """Add one role's units, its parallel chains repeated and its series units chained"""
        size = self.record.size(role)
        device = KIT_DEVICES[PMOS_MODEL if kind == "p" else NMOS_MODEL]
        body = self.nets["VDD"] if kind == "p" else self.nets["VSS"]
        for chain in range(size.parallel):
            nodes = [s] + [f"{name}_{chain}_{index}" for index in range(1, size.series)] + [d]
            for index in range(size.series):
                label = name if size.units == 1 else f"{name}_{chain}_{index}"
                instance = device(params(size))(d=self.net(nodes[index + 1]), g=self.net(g), s=self.net(nodes[index]),
                                                b=body)
                self.module.add(instance, name=label)
                self.count += 1


def stage_module(record):
    """Build the hdl21 module of the input stage

    The amplifier senses IN and drives VG, the common-gate device's gate, so
    that IN stays where the amplifier sinks its load current. The PMOS
    mirror takes the bias out of BIAS and feeds the load and the trickle.
    """
    build = Builder(record)

    # Bias mirror, the amplifier's load and the trickle
    build.add("p", "bias", "bias", "BIAS", "BIAS", "VDD")
    build.add("p", "load", "load", "VG", "BIAS", "VDD")
    build.add("p", "trickle", "trickle", "TRICKLE", "BIAS", "VDD")

    # Amplifier and common-gate device
    build.add("n", "amplifier", "amplifier", "VG", "IN", "VSS")
    build.add("n", "common gate", "common_gate", "D", "VG", "IN")
    return build


def buffer_module(record):
    """Build the hdl21 module of one gate buffer

    A bias copy on G and the trickle into BIAS feed the bias diode, whose
    mirrors give PBIAS and NBIAS. A PMOS bank's copy is a PMOS into an NMOS
    diode, which is NBIAS itself. An NMOS bank's copy is an NMOS out of a
    PMOS diode, with two mirrors on to NBIAS and PBIAS. The level diodes on
    SW set the followers' gates, the followers hold D at SW, the fold
    mirrors take their currents to the push-pull output and the output
    drives G.
    """
    build = Builder(record)

    # Bias copy and mirrors
    if record.polarity == "p":
        build.add("p", "bias copy", "bias_copy", "BIAS", "G", "VDD")
        build.add("n", "bias diode", "bias_diode", "BIAS", "BIAS", "VSS")
        build.add("n", "feed", "feed", "PBIAS", "BIAS", "VSS")
        build.add("p", "mirror diode", "mirror_diode", "PBIAS", "PBIAS", "VDD")
        nbias = "BIAS"
    else:
        build.add("n", "bias copy", "bias_copy", "BIAS", "G", "VSS")
        build.add("p", "bias diode", "bias_diode", "BIAS", "BIAS", "VDD")
        build.add("p", "feed", "feed", "NBIAS", "BIAS", "VDD")
        build.add("n", "mirror diode", "mirror_diode", "NBIAS", "NBIAS", "VSS")
        build.add("n", "second feed", "second_feed", "PBIAS", "NBIAS", "VSS")
        build.add("p", "second diode", "second_diode", "PBIAS", "PBIAS", "VDD")
        nbias = "NBIAS"

    # Level diodes on SW
    build.add("p", "upper source", "upper_source", "UPPER", "PBIAS", "VDD")
    build.add("n", "upper level", "upper_level", "UPPER", "UPPER", "SW")
    build.add("p", "lower level", "lower_level", "LOWER", "LOWER", "SW")
    build.add("n", "lower sink", "lower_sink", "LOWER", nbias, "VSS")

    # Followers at D with their diodes
    build.add("p", "top diode", "top_diode", "TOP", "TOP", "VDD")
    build.add("n", "nmos follower", "nmos_follower", "TOP", "UPPER", "D")
    build.add("p", "pmos follower", "pmos_follower", "BOTTOM", "LOWER", "D")
    build.add("n", "bottom diode", "bottom_diode", "BOTTOM", "BOTTOM", "VSS")

    # Fold mirrors, cascoded at SW
    build.add("p", "top copy", "top_copy", "TOP_CASCODE", "TOP", "VDD")
    build.add("p", "pmos cascode", "top_cascode", "PULL_GATE", "SW", "TOP_CASCODE")
    build.add("n", "pull diode", "pull_diode", "PULL_GATE", "PULL_GATE", "VSS")
    build.add("n", "bottom copy", "bottom_copy", "BOTTOM_CASCODE", "BOTTOM", "VSS")
    build.add("n", "nmos cascode", "bottom_cascode", "PUSH_GATE", "SW", "BOTTOM_CASCODE")
    build.add("p", "push diode", "push_diode", "PUSH_GATE", "PUSH_GATE", "VDD")

    # Push-pull output onto G
    build.add("n", "pull", "pull", "PULL_DRAIN", "PULL_GATE", "VSS")
    build.add("n", "pull cascode", "pull_cascode", "G", "SW", "PULL_DRAIN")
    build.add("p", "push", "push", "PUSH_DRAIN", "PUSH_GATE", "VDD")
    build.add("p", "push cascode", "push_cascode", "G", "SW", "PUSH_DRAIN")
    return build


def builder(record):
    if isinstance(record, InputStage):
        return stage_module(record)
    return buffer_module(record)


def unit_count(record):
    return sum(device.units for _, device in record.kinds())


def netlist_text(record):
    """Return the SPICE text of one gate buffer or input stage"""
    build = builder(record)
    if isinstance(record, InputStage):
        header = [record.name, "regulated common-gate input stage of a PMOS bank",
                  f"its {record.capacitor_um:g} x {record.capacitor_um:g} um MIM on VG is drawn in the bank"]
    else:
        kind = "PMOS" if record.polarity == "p" else "NMOS"
        header = [record.name, f"class AB gate buffer of a {kind} bank"]
    for name, size in record.kinds():
        header.append(f"{name}: {size.parallel} in parallel x {size.series} in series of "
                      f"W {size.unit_width_um} um L {size.unit_length_um} um")
    if build.count != unit_count(record):
        raise RuntimeError(f"{record.name}: the module holds {build.count} devices, the record {unit_count(record)}")
    return cell_text(build.module, record.name, unit_count(record), header)


def write_netlist(record, folder):
    """Write folder/CELL.spice"""
    return write_text(record.name, folder, netlist_text(record))
