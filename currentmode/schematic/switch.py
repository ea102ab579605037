"""Transmission gate schematic"""

import hdl21 as h

from currentmode.kit import NMOS_MODEL, PMOS_MODEL
from currentmode.schematic.netlist import KIT_DEVICES, cell_text, params, write_text

# Inner net between the inverter and the PMOS gate
ENABLE_BAR = "ENB"


def switch_module(record):
    """Build the hdl21 module of one switch record

    The NMOS takes EN and the PMOS takes ENB from the cell's own inverter, so
    EN high turns both on. Each body sits on its rail.
    """
    module = h.Module(name=record.name)

    # Declare ports in cell order
    nets = {port: module.add(h.Port(name=port)) for port in record.ports}
    a, b, enable, vdd, vss = (nets[port] for port in ("A", "B", "EN", "VDD", "VSS"))
    enable_bar = module.add(h.Signal(name=ENABLE_BAR))
    nmos, pmos = KIT_DEVICES[NMOS_MODEL], KIT_DEVICES[PMOS_MODEL]

    # Add the pass devices between A and B
    module.add(nmos(params(record.nmos))(d=b, g=enable, s=a, b=vss), name="switch_nmos")
    module.add(pmos(params(record.pmos))(d=b, g=enable_bar, s=a, b=vdd), name="switch_pmos")

    # Add the enable inverter
    module.add(nmos(params(record.inverter_nmos))(d=enable_bar, g=enable, s=vss, b=vss), name="inverter_nmos")
    module.add(pmos(params(record.inverter_pmos))(d=enable_bar, g=enable, s=vdd, b=vdd), name="inverter_pmos")
    return module


def unit_count(record):
    return 4


def netlist_text(record):
    """Return the SPICE text of one switch"""
    header = [record.name, "transmission gate between A and B, on while EN is high, with its own enable inverter"]
    for name, device, gate in (("pass NMOS", record.nmos, "EN"), ("pass PMOS", record.pmos, ENABLE_BAR),
                               ("inverter NMOS", record.inverter_nmos, "EN"), ("inverter PMOS", record.inverter_pmos, "EN")):
        header.append(f"{name}: W {device.unit_width_um} um L {device.unit_length_um} um, gate {gate}")
    return cell_text(switch_module(record), record.name, unit_count(record), header)


def write_netlist(record, folder):
    """Write folder/CELL.spice through a .partial file"""
    return write_text(record.name, folder, netlist_text(record))
