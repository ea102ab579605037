"""Mirror schematic"""

import hdl21 as h

from currentmode.schematic.netlist import add_chains, cell_text, write_text


def mirror_module(record):
    """Build the hdl21 module of one mirror record

    A plain function rather than h.generator, which renames the module after
    its parameters and would netlist the cell under another name.
    """
    module = h.Module(name=record.name)

    # Declare ports in cell order
    nets = {}
    for port in record.ports:
        nets[port] = module.add(h.Port(name=port))
    gate, supply = nets[record.gate], nets[record.supply]

    # Chain unit devices from the supply to each device's drain
    for device in record.devices:
        add_chains(module, record, device, nets[device], gate, supply, supply)
    return module


def unit_count(record):
    return sum(record.size(device).units for device in record.devices)


def netlist_text(record):
    """Return the SPICE text of one cell"""
    copies = "copy" if record.copies == 1 else "copies"
    kind = "PMOS" if record.polarity == "p" else "NMOS"
    header = [record.name, f"{kind} mirror with {record.copies} {copies}"]
    for name, size in record.kinds():
        header.append(f"{name}: {size.parallel} in parallel x {size.series} in series of "
                      f"W {size.unit_width_um} um L {size.unit_length_um} um")
    return cell_text(mirror_module(record), record.name, unit_count(record), header)


def write_netlist(record, folder):
    """Write folder/CELL.spice"""
    return write_text(record.name, folder, netlist_text(record))
