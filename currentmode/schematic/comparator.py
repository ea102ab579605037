"""Comparator schematic"""

import hdl21 as h

from currentmode.kit import NMOS_MODEL, PMOS_MODEL
from currentmode.records import Replica
from currentmode.schematic.netlist import KIT_DEVICES, cell_text, params, write_text

# Inner nets: first and second stage outputs, the third inverter's output,
# the select's complement, the starved tails and the tristate stacks
INNER = ("FIRST", "SECOND", "THIRD", "MAXB", "FIRST_TAIL", "SECOND_TAIL",
         "MIN_PSTACK", "MIN_NSTACK", "MAX_PSTACK", "MAX_NSTACK")


def comparator_module(record):
    """Build the hdl21 module of one comparator record

    NODE above the first inverter's threshold (more current sourced than
    sunk) gives OUT high with MAX high and OUT low with MAX low.
    """
    module = h.Module(name=record.name)
    nets = {port: module.add(h.Port(name=port)) for port in record.ports}
    nets.update({name: module.add(h.Signal(name=name)) for name in INNER})
    vdda, vdd, vss = nets["VDDA"], nets["VDD"], nets["VSS"]
    nmos, pmos = KIT_DEVICES[NMOS_MODEL], KIT_DEVICES[PMOS_MODEL]

    def add(kind, size, name, d, g, s):
        body = vdd if kind is pmos else vss
        module.add(kind(params(size))(d=nets[d], g=nets[g], s=nets[s], b=body), name=name)

    # Bias diode
    add(nmos, record.starve, "bias_diode", "BIAS", "BIAS", "VSS")

    # First inverter, starved, on its own supply
    add(pmos, record.first_pmos, "first_pmos", "FIRST", "NODE", "VDDA")
    add(nmos, record.first_nmos, "first_nmos", "FIRST", "NODE", "FIRST_TAIL")
    add(nmos, record.starve, "first_starve", "FIRST_TAIL", "BIAS", "VSS")

    # Source followers back onto the node
    add(nmos, record.follower_nmos, "follower_nmos", "VDD", "FIRST", "NODE")
    add(pmos, record.follower_pmos, "follower_pmos", "VSS", "FIRST", "NODE")

    # Second inverter, starved alike
    add(pmos, record.first_pmos, "second_pmos", "SECOND", "FIRST", "VDD")
    add(nmos, record.first_nmos, "second_nmos", "SECOND", "FIRST", "SECOND_TAIL")
    add(nmos, record.starve, "second_starve", "SECOND_TAIL", "BIAS", "VSS")

    # Select complement and third inverter
    for name, a, y in (("maxb", "MAX", "MAXB"), ("third", "SECOND", "THIRD")):
        add(pmos, record.logic_pmos, f"{name}_pmos", y, a, "VDD")
        add(nmos, record.logic_nmos, f"{name}_nmos", y, a, "VSS")

    # Tristate inverters onto OUT, the MIN path from SECOND and the MAX path from THIRD
    for name, a, on, off in (("min", "SECOND", "MAXB", "MAX"), ("max", "THIRD", "MAX", "MAXB")):
        stack_p, stack_n = f"{name.upper()}_PSTACK", f"{name.upper()}_NSTACK"
        add(pmos, record.logic_pmos, f"{name}_pmos_input", stack_p, a, "VDD")
        add(pmos, record.logic_pmos, f"{name}_pmos_enable", "OUT", off, stack_p)
        add(nmos, record.logic_nmos, f"{name}_nmos_enable", "OUT", on, stack_n)
        add(nmos, record.logic_nmos, f"{name}_nmos_input", stack_n, a, "VSS")
    return module


def replica_module(record):
    """Build the hdl21 module of one replica record, its first inverter's input tied to its output"""
    module = h.Module(name=record.name)
    nets = {port: module.add(h.Port(name=port)) for port in record.ports}
    tail = module.add(h.Signal(name="TAIL"))
    sw, bias, vdd, vss = nets["SW"], nets["BIAS"], nets["VDD"], nets["VSS"]
    nmos, pmos = KIT_DEVICES[NMOS_MODEL], KIT_DEVICES[PMOS_MODEL]

    # Bias diode, starving device and the inverter
    module.add(nmos(params(record.starve))(d=bias, g=bias, s=vss, b=vss), name="bias_diode")
    module.add(nmos(params(record.starve))(d=tail, g=bias, s=vss, b=vss), name="first_starve")
    module.add(nmos(params(record.first_nmos))(d=sw, g=sw, s=tail, b=vss), name="first_nmos")
    module.add(pmos(params(record.first_pmos))(d=sw, g=sw, s=vdd, b=vdd), name="first_pmos")
    return module


def unit_count(record):
    return 4 if isinstance(record, Replica) else 21


def netlist_text(record):
    """Return the SPICE text of one comparator or replica"""
    if isinstance(record, Replica):
        header, module = [record.name, "replica of the comparator's first inverter, SW at its switching point"], replica_module(record)
    else:
        header, module = [record.name, "transresistance comparator, NODE high gives OUT = MAX"], comparator_module(record)
    for name, size in record.kinds():
        header.append(f"{name}: W {size.unit_width_um} um L {size.unit_length_um} um")
    return cell_text(module, record.name, unit_count(record), header)


def write_netlist(record, folder):
    """Write folder/CELL.spice"""
    return write_text(record.name, folder, netlist_text(record))
