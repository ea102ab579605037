"""Logic gate schematics"""

import hdl21 as h

from currentmode.kit import NMOS_MODEL, PMOS_MODEL
from currentmode.schematic.netlist import KIT_DEVICES, cell_text, params, write_text


def add_inverter(module, record, name, a, y, vdd, vss):
    """Add one inverter from a to y"""
    nmos, pmos = KIT_DEVICES[NMOS_MODEL], KIT_DEVICES[PMOS_MODEL]
    module.add(pmos(params(record.pmos))(d=y, g=a, s=vdd, b=vdd), name=f"{name}_pmos")
    module.add(nmos(params(record.nmos))(d=y, g=a, s=vss, b=vss), name=f"{name}_nmos")


def add_nand2(module, record, name, a, b, y, vdd, vss):
    """Add one nand2, A on the NMOS next to the output and B on the one next to VSS"""
    nmos, pmos = KIT_DEVICES[NMOS_MODEL], KIT_DEVICES[PMOS_MODEL]
    middle = module.add(h.Signal(name=f"{name}_stack"))
    module.add(pmos(params(record.pmos))(d=y, g=a, s=vdd, b=vdd), name=f"{name}_pmos_a")
    module.add(pmos(params(record.pmos))(d=y, g=b, s=vdd, b=vdd), name=f"{name}_pmos_b")
    module.add(nmos(params(record.nmos))(d=y, g=a, s=middle, b=vss), name=f"{name}_nmos_a")
    module.add(nmos(params(record.nmos))(d=middle, g=b, s=vss, b=vss), name=f"{name}_nmos_b")


def gate_module(record):
    """Build the hdl21 module of one gate record"""
    module = h.Module(name=record.name)
    nets = {port: module.add(h.Port(name=port)) for port in record.ports}
    vdd, vss = nets["VDD"], nets["VSS"]

    # Stages of each function
    if record.function == "inv":
        add_inverter(module, record, "inverter", nets["A"], nets["Y"], vdd, vss)
    elif record.function == "nand2":
        add_nand2(module, record, "nand", nets["A"], nets["B"], nets["Y"], vdd, vss)
    else:
        inverted = module.add(h.Signal(name="YB"))
        add_nand2(module, record, "nand", nets["A"], nets["B"], inverted, vdd, vss)
        add_inverter(module, record, "inverter", inverted, nets["Y"], vdd, vss)
    return module


def unit_count(record):
    return record.device_count


def netlist_text(record):
    """Return the SPICE text of one gate"""
    header = [record.name, f"{record.function} for the enables",
              f"every NMOS W {record.nmos.unit_width_um} um L {record.nmos.unit_length_um} um, "
              f"every PMOS W {record.pmos.unit_width_um} um L {record.pmos.unit_length_um} um"]
    return cell_text(gate_module(record), record.name, unit_count(record), header)


def write_netlist(record, folder):
    """Write folder/CELL.spice"""
    return write_text(record.name, folder, netlist_text(record))
