"""Layout drawing helpers"""

import os
from dataclasses import dataclass

import klayout.db as db

from currentmode import kit

# Tap ring, nm
RING = kit.NTAP_MIN_WIDTH  # one width for both tap kinds
RING_METAL_INSET = 80
RING_CORNER_GAP = 200     # keeps the contacts of two bars apart at a corner (Cnt.b)
RAIL_PIN = 400            # half the length of a supply pin on a ring bar
HOLE_MARGIN = 400         # every device shape to the ring's inner edge
WELL_GAP = 300            # ptap ring to NWell (NW.f) and NWell to ntap ring (NW.e), each with margin

assert WELL_GAP >= max(kit.NWELL_PTAP, kit.NWELL_TAP)

# Contact columns, nm
STRIPE = 210              # Metal1 over a contact column, a Via1 landing
LANDING = 2 * kit.CONTACT_ACTIV + kit.CONTACT          # contacted Activ of a PCell column, 300


class LayoutError(RuntimeError):
    """A layout that cannot be drawn"""


def box(x1, y1, x2, y2):
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def um(value_um):
    return int(round(value_um * 1000))


def pcell_library_loaded():
    return db.Library.library_by_name(kit.PCELL_LIBRARY) is not None


@dataclass(frozen=True)
class Footprint:
    """Where the kit's MOS PCell with one gate puts its shapes, from its origin

    The PCell draws a contacted source column at the left, the gate and a
    contacted drain column at the right. A device narrower than a contact
    landing becomes a dog-bone, its channel centred on the landings, and its
    gate then keeps the poly space from the landing's corner.
    """

    width: int
    length: int

    @property
    def narrow(self):
        return self.width < LANDING

    @property
    def gate_left(self):
        spacing = kit.CONTACT_ACTIV + kit.POLY_ACTIV if self.narrow else kit.CONTACT_GATE
        return kit.CONTACT_ACTIV + kit.CONTACT + spacing

    @property
    def gate_right(self):
        return self.gate_left + self.length

    @property
    def activ_right(self):
        return self.gate_right + self.gate_left

    @property
    def band(self):
        """Height of the Activ"""
        return max(self.width, LANDING)

    @property
    def channel_bottom(self):
        return (LANDING - self.width) // 2 if self.narrow else 0

    @property
    def poly_bottom(self):
        return self.channel_bottom - kit.POLY_ENDCAP

    @property
    def poly_top(self):
        return self.channel_bottom + self.width + kit.POLY_ENDCAP

    @property
    def source_x(self):
        return kit.CONTACT_ACTIV + kit.CONTACT // 2

    @property
    def drain_x(self):
        return self.activ_right - self.source_x

    @property
    def contact_y(self):
        return self.band // 2


class Drawing:
    """One new layout with its top cell, drawn on the kit's layers"""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = kit.DBU_UM
        self.layout.technology_name = kit.TECHNOLOGY
        self.top = self.layout.create_cell(name)

    # Shapes
    def shape(self, layer, shape_box):
        self.top.shapes(self.layout.layer(*layer)).insert(shape_box)

    def text(self, layer, label, x, y):
        self.top.shapes(self.layout.layer(*layer)).insert(db.Text(label, db.Trans(x, y)))

    def pin(self, pin_layer, text_layer, label, pin_box):
        """Draw a pin shape with its label at the centre"""
        self.shape(pin_layer, pin_box)
        self.text(text_layer, label, pin_box.center().x, pin_box.center().y)

    # Contacts and vias
    def contact(self, x, y):
        half = kit.CONTACT // 2
        self.shape(kit.CONT, box(x - half, y - half, x + half, y + half))

    def via(self, layer, x, y):
        half = kit.VIA // 2
        self.shape(layer, box(x - half, y - half, x + half, y + half))

    # Devices
    def place_mos(self, pcell, record_device, footprint, x, y):
        """Place one MOS PCell, check that it lies where the plan expects and return its cell"""
        params = {"w": f"{record_device.unit_width_um:.3f}u", "l": f"{record_device.unit_length_um:.3f}u", "ng": 1}
        cell = self.layout.create_cell(pcell, kit.PCELL_LIBRARY, params)
        if cell is None:
            raise LayoutError(f"{self.name}: the kit's PCell library {kit.PCELL_LIBRARY} is not loaded "
                              "(set KLAYOUT_PATH to the kit's klayout folder)")

        # Compare the PCell's Activ and poly with the footprint
        expected = {kit.ACTIV: db.Box(0, 0, footprint.activ_right, footprint.band),
                    kit.GATPOLY: db.Box(footprint.gate_left, footprint.poly_bottom, footprint.gate_right, footprint.poly_top)}
        for layer, wanted in expected.items():
            found = cell.bbox_per_layer(self.layout.layer(*layer))
            if found != wanted:
                raise LayoutError(f"{self.name}: the {pcell} PCell W {params['w']} L {params['l']} draws layer "
                                  f"{layer} at {found}, not at {wanted} as planned")
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))
        return cell

    def contact_column(self, x, low, high, reach):
        """Draw a column of diffusion contacts with its Metal1 stripe, reach beyond the diffusion"""
        span = high - low - 2 * kit.CONTACT_ACTIV
        count = max(1, (span + kit.CONTACT_SPACE) // (kit.CONTACT + kit.CONTACT_SPACE))
        used = count * kit.CONTACT + (count - 1) * kit.CONTACT_SPACE
        first = low + kit.CONTACT_ACTIV + (span - used) // 2 // 5 * 5 + kit.CONTACT // 2
        for index in range(count):
            self.contact(x, first + index * (kit.CONTACT + kit.CONTACT_SPACE))
        self.shape(kit.METAL1, box(x - STRIPE // 2, low - reach, x + STRIPE // 2, high + reach))

    # Tap ring
    def tap_ring(self, ring_box, polarity):
        """Place four tap bars of the kit's PCell and close their corners with plain Activ

        A PMOS array takes an ntap ring, an NMOS array a ptap ring.
        """
        left, bottom, right, top = ring_box
        tap = kit.NTAP_PCELL if polarity == "p" else kit.PTAP_PCELL
        span = (right - left) / 1000
        side = (top - bottom - 2 * RING - 2 * RING_CORNER_GAP) / 1000
        horizontal = self.layout.create_cell(tap, kit.PCELL_LIBRARY, {"w": f"{span:.3f}u", "l": f"{RING / 1000:.3f}u"})
        vertical = self.layout.create_cell(tap, kit.PCELL_LIBRARY, {"w": f"{RING / 1000:.3f}u", "l": f"{side:.3f}u"})
        if horizontal is None or vertical is None:
            raise LayoutError(f"{self.name}: the kit's PCell library {kit.PCELL_LIBRARY} is not loaded "
                              "(set KLAYOUT_PATH to the kit's klayout folder)")
        side_bottom = bottom + RING + RING_CORNER_GAP
        for cell, x, y in ((horizontal, left, bottom), (horizontal, left, top - RING),
                           (vertical, left, side_bottom), (vertical, right - RING, side_bottom)):
            self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))

        # Fill the corner gaps
        for x in (left, right - RING):
            for y in (bottom + RING, top - RING - RING_CORNER_GAP):
                self.shape(kit.ACTIV, box(x, y, x + RING, y + RING_CORNER_GAP))
                if tap == kit.PTAP_PCELL:
                    self.shape(kit.PSD, box(x - kit.PSD_TAP, y, x + RING + kit.PSD_TAP, y + RING_CORNER_GAP))

        # Join the bars' Metal1 into one frame, since the PCells leave notches at the corners
        inset = RING_METAL_INSET
        for frame in (box(left + inset, bottom + inset, right - inset, bottom + RING - inset),
                      box(left + inset, top - RING + inset, right - inset, top - inset),
                      box(left + inset, bottom + inset, left + RING - inset, top - inset),
                      box(right - RING + inset, bottom + inset, right - inset, top - inset)):
            self.shape(kit.METAL1, frame)

    def rail_pin(self, ring_box, net, bottom_bar):
        """Draw a supply pin at the left end of a ring's bottom or top bar, away from the trunks"""
        left, bottom, _, top = ring_box
        low, high = (bottom, bottom + RING) if bottom_bar else (top - RING, top)
        pin = box(left + RING_METAL_INSET, low + RING_METAL_INSET, left + RING_METAL_INSET + 2 * RAIL_PIN,
                  high - RING_METAL_INSET)
        self.pin(kit.METAL1_PIN, kit.METAL1_TEXT, net, pin)


def write_gds(layout, path):
    """Write GDS through a temporary file, so a failed run leaves no cell"""
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    partial = path.with_name(path.name + ".partial")
    layout.write(str(partial), options)
    os.replace(partial, path)
    return path
