"""Buffered bank schematic"""

import hdl21 as h
from ihp_hdl21.primitives import CAP_CMIM, IhpCapParams

from currentmode import records as library
from currentmode.schematic.netlist import cell_text, micro, write_text

# The bank instantiates its parts by name, so its netlist holds one
# subcircuit and the parts come from their own cells' netlists.


def part(record):
    """Return an external module standing for one part cell, ready to connect"""
    return h.ExternalModule(name=record.name, port_list=[h.Port(name=port) for port in record.ports])()


def bank_module(record, buffer, stage):
    """Build the hdl21 module of one buffered bank record"""
    module = h.Module(name=record.name)
    nets = {port: module.add(h.Port(name=port)) for port in record.ports}
    array = record.array
    outputs = {port: nets[port] for port in array.devices[1:]}
    gate = module.add(h.Signal(name="G"))

    # Reference drain, the bank's pin when no stage stands in front
    drain = module.add(h.Signal(name="D")) if stage else nets["IN"]

    # Array on the gate line
    module.add(part(array)(IN=drain, G=gate, **outputs, **{array.supply: nets[array.supply]}), name="array")

    # Gate buffer, and the input stage with its capacitor
    if stage:
        trickle = module.add(h.Signal(name="TRICKLE"))
        vg = module.add(h.Signal(name="VG"))
        module.add(part(buffer)(D=drain, SW=nets["SW"], G=gate, BIAS=trickle, VDD=nets["VDD"], VSS=nets["VSS"]),
                   name="buffer")
        module.add(part(stage)(IN=nets["IN"], D=drain, VG=vg, BIAS=nets["BIAS"], TRICKLE=trickle, VDD=nets["VDD"],
                               VSS=nets["VSS"]), name="stage")
        size = IhpCapParams(w=micro(stage.capacitor_um), l=micro(stage.capacitor_um))
        module.add(CAP_CMIM(size)(p=vg, n=nets["VSS"]), name="capacitor")
    else:
        module.add(part(buffer)(D=drain, SW=nets["SW"], G=gate, BIAS=nets["BIAS"], VDD=nets["VDD"], VSS=nets["VSS"]),
                   name="buffer")
    return module


def parts(record):
    """Return the buffer and stage records of one buffered bank"""
    by_name = library.records_by_name()
    buffer = by_name[f"gate_buffer_{record.polarity}"]
    stage = by_name["input_stage"] if record.input_stage else None
    return buffer, stage


def netlist_text(record):
    """Return the SPICE text of one buffered bank"""
    buffer, stage = parts(record)
    kind = "PMOS" if record.polarity == "p" else "NMOS"
    header = [record.name, f"{kind} bank of {record.copies} copies with its gate buffer"
              + (" and input stage" if stage else ""),
              f"parts: {record.array.name}, {buffer.name}" + (f", {stage.name}" if stage else "")]
    return cell_text(bank_module(record, buffer, stage), record.name, unit_count(record), header)


def unit_count(record):
    """Kit devices of the bank's own subcircuit, the input stage's capacitor"""
    return 1 if record.input_stage else 0


def write_netlist(record, folder):
    """Write folder/CELL.spice"""
    return write_text(record.name, folder, netlist_text(record))
