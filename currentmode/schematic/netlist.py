"""Netlist writing shared by the cell families"""

import os
import re
from decimal import Decimal
from io import StringIO
from pathlib import Path

import hdl21 as h
from ihp_hdl21.pdk_data import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

from currentmode import kit

KIT_DEVICES = {kit.NMOS_MODEL: LV_NMOS, kit.PMOS_MODEL: LV_PMOS}

# The kit device's parameter class always carries m, and the netlister writes
# m='1' on every instance. The project puts no m on any device, so the
# post-processing step below takes it off and checks each instance on the way.
SIZE_LINE = re.compile(r"\+ w='([0-9.]+u)' l='([0-9.]+u)' ng='1' m='1' ")


def micro(value_um):
    """Return a size in um as an hdl21 micro value

    ihp-hdl21 documents its sizes in um, but a bare number is written as is
    and the kit's subcircuit reads it in metres. A Prefixed value is written
    as 4u, which is right.
    """
    return h.Prefixed(number=Decimal(repr(float(value_um))), prefix=h.Prefix.MICRO)


def params(device):
    """Return the kit device parameters of one unit, one gate finger"""
    return IhpMosParams(w=micro(device.unit_width_um), l=micro(device.unit_length_um), ng=1)


def unit_name(device, chain, index):
    return f"{device}_P{chain}_S{index}"


def inner_name(device, chain, index):
    return f"{device}_P{chain}_N{index}"


def add_chains(module, record, device, drain, gate, source, body):
    """Add one device's chains of series units from source to drain"""
    size = record.size(device)
    unit = params(size)
    kit_device = KIT_DEVICES[record.model]
    for chain in range(1, size.parallel + 1):
        inner = [module.add(h.Signal(name=inner_name(device, chain, index))) for index in range(1, size.series)]
        nodes = [source] + inner + [drain]
        for index in range(1, size.series + 1):
            instance = kit_device(unit)(d=nodes[index], g=gate, s=nodes[index - 1], b=body)
            module.add(instance, name=unit_name(device, chain, index))


def cell_text(module, name, expected, header):
    """Return the SPICE text of one module, without multipliers, under its own header

    expected is the number of kit devices the module must hold.
    """
    buffer = StringIO()
    h.netlist(module, buffer, fmt="spice", domain="currentmode")
    lines = buffer.getvalue().splitlines()

    # Take m off every transistor
    found = 0
    for index, line in enumerate(lines):
        if line.startswith("+ w="):
            match = SIZE_LINE.fullmatch(line)
            if not match:
                raise RuntimeError(f"{name}: unexpected size line from the netlister: {line!r}")
            lines[index] = f"+ w={match[1]} l={match[2]} ng=1"
            found += 1
    if found != expected:
        raise RuntimeError(f"{name}: the netlister wrote {found} devices, not {expected}")
    if any(re.search(r"\b(m|mult)\s*=", line, re.IGNORECASE) for line in lines):
        raise RuntimeError(f"{name}: a multiplier is left in the netlist")

    # Replace the netlister's banner
    body = lines[next(index for index, line in enumerate(lines) if line.upper().startswith(".SUBCKT")):]
    header = [f"* {line}" for line in header] + ["* Written by currentmode.schematic with hdl21 and ihp-hdl21", ""]
    return "\n".join(header + body).rstrip() + "\n"


def write_text(name, folder, text):
    """Write folder/NAME.spice through a temporary file"""
    path = Path(folder) / f"{name}.spice"
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text, encoding="utf-8")
    os.replace(partial, path)
    return path
