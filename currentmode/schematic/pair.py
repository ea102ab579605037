"""Matched pair schematic"""

import hdl21 as h

from currentmode.schematic.netlist import add_chains, cell_text, write_text


def pair_module(record):
    """Build the hdl21 module of one pair record"""
    module = h.Module(name=record.name)

    # Declare ports in cell order
    nets = {}
    for port in record.ports:
        nets[port] = module.add(h.Port(name=port))
    source, body = nets[record.source], nets[record.supply]

    # Chain unit devices from the common source to each drain
    for device in record.devices:
        add_chains(module, record, device, nets[device], nets[record.gates[device]], source, body)
    return module


def unit_count(record):
    return 2 * record.device.units


def netlist_text(record):
    """Return the SPICE text of one pair"""
    size = record.device
    kind = "PMOS" if record.polarity == "p" else "NMOS"
    header = [record.name, f"{kind} matched pair DA and DB with gates GA and GB and common source S",
              f"each device: {size.parallel} in parallel x {size.series} in series of "
              f"W {size.unit_width_um} um L {size.unit_length_um} um"]
    return cell_text(pair_module(record), record.name, unit_count(record), header)


def write_netlist(record, folder):
    """Write folder/CELL.spice"""
    return write_text(record.name, folder, netlist_text(record))
