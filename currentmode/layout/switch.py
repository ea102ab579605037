"""Transmission gate layout"""

from currentmode.kit import (
    ACTIV_SPACE, CONTACT, GATE_CONTACT_ACTIV, GATPOLY, METAL1, METAL1_MIN_AREA, METAL1_SPACE, METAL2,
    METAL2_PIN, METAL2_SPACE, METAL2_TEXT, METAL2_WIDTH, NMOS_PCELL, NWELL, PCELL_PSD,
    PMOS_PCELL, POLY_ACTIV, POLY_OVER_CONTACT, PSD_TAP, VIA, VIA1, VIA_ENDCAP,
)
from currentmode.layout.helpers import HOLE_MARGIN, RING, WELL_GAP, Drawing, Footprint, LayoutError, box, um

# The four devices are the kit's MOS PCells with one gate each. The NMOS pair
# sits in a ptap ring below, the PMOS pair in an ntap ring inside the NWell
# above, and four Metal2 trunks cross both rings: A, B, the inner net ENB and
# EN. Every terminal meets its trunk on a Via1, so Metal1 stays inside a ring.

# Plan, nm
PAD = 310                 # square Metal1 under a Via1 or a poly contact, above the M1.d area
POLY_PAD = CONTACT + 2 * POLY_OVER_CONTACT             # 300
BAR = 130                 # poly bar that joins gates
STRAP = CONTACT           # Metal1 from a source column to its ring
TRUNK = METAL2_WIDTH
TRUNK_END = VIA // 2 + VIA_ENDCAP                      # Metal2 beyond a via centre, 145
PIN = 400
GRID = 10

assert PAD * PAD >= METAL1_MIN_AREA


def up(value):
    """Round up to the plan's grid"""
    return -(-value // GRID) * GRID


class SwitchPlan:
    """Coordinates of every device, pad, bar, trunk and ring of one switch

    The NMOS row's Activ starts at y = 0 and the PMOS row's at y = row_p. Both
    pass devices start at x = 0 and both inverter devices at x = inverter_x,
    so A and ENB each meet one straight trunk.
    """

    def __init__(self, record):
        self.record = record
        for kind, device in record.kinds():
            if device.parallel != 1 or device.series != 1:
                raise LayoutError(f"{record.name}: the {kind} device must be one unit, not "
                                  f"{device.parallel} in parallel x {device.series} in series")
        self.pass_n = Footprint(um(record.nmos.unit_width_um), um(record.nmos.unit_length_um))
        self.pass_p = Footprint(um(record.pmos.unit_width_um), um(record.pmos.unit_length_um))
        self.inverter_n = Footprint(um(record.inverter_nmos.unit_width_um), um(record.inverter_nmos.unit_length_um))
        self.inverter_p = Footprint(um(record.inverter_pmos.unit_width_um), um(record.inverter_pmos.unit_length_um))
        self.plan_columns()
        self.plan_rows()
        self.plan_rings()

    # Columns
    def plan_columns(self):
        passes = (self.pass_n, self.pass_p)
        inverters = (self.inverter_n, self.inverter_p)
        self.a_x = self.pass_n.source_x
        self.b_x = max(device.drain_x for device in passes)

        # Keep the inverters' ENB pads clear of B's pad and trunk, and their Activ clear of the pass devices
        source_x = self.inverter_n.source_x
        self.inverter_x = up(max(self.b_x + PAD + METAL1_SPACE - source_x,
                                 self.b_x + TRUNK + METAL2_SPACE - source_x,
                                 max(device.activ_right for device in passes) + ACTIV_SPACE))
        self.enb_x = self.inverter_x + source_x

        # Put EN's pads beyond the rail straps, clear of their Metal1 and of the inverters' Activ
        strap_right = self.inverter_x + max(device.drain_x for device in inverters) + STRAP // 2
        activ_right = self.inverter_x + max(device.activ_right for device in inverters)
        self.en_x = up(max(strap_right + METAL1_SPACE + PAD // 2,
                           activ_right + POLY_ACTIV + POLY_PAD // 2,
                           activ_right + GATE_CONTACT_ACTIV + CONTACT // 2))
        self.left = 0
        self.right = self.en_x + PAD // 2

    # Rows, each relative to its own Activ bottom
    def plan_rows(self):
        # NMOS row: both gates joined by a poly bar below the Activ, out to EN's pad
        devices = (self.pass_n, self.inverter_n)
        self.n_bar_top = min(min(device.poly_bottom for device in devices), -POLY_ACTIV)
        self.n_bar = (self.n_bar_top - BAR, self.n_bar_top)
        self.n_en_y = self.n_bar_top - BAR // 2
        self.n_low = self.n_en_y - PAD // 2
        self.n_high = max(max(device.band, device.poly_top, device.contact_y + PAD // 2) for device in devices)

        # PMOS row: the inverter's gate joined by a bar below, the pass gate contacted above
        self.p_bar_top = min(self.inverter_p.poly_bottom, -POLY_ACTIV)
        self.p_bar = (self.p_bar_top - BAR, self.p_bar_top)
        self.p_en_y = self.p_bar_top - BAR // 2
        devices = (self.pass_p, self.inverter_p)
        band_top = max(max(device.band, device.contact_y + PAD // 2) for device in devices)
        self.enb_y = band_top + METAL1_SPACE + PAD // 2
        if self.pass_p.length >= POLY_PAD:
            self.enb_gate_x = self.pass_p.gate_right - POLY_PAD // 2
        else:
            self.enb_gate_x = (self.pass_p.gate_left + self.pass_p.gate_right) // 2
        self.p_low = min(self.p_en_y - PAD // 2, -PCELL_PSD)
        self.p_high = max(self.enb_y + PAD // 2, max(device.band for device in devices) + PCELL_PSD)

    # Rings, well and cell
    def plan_rings(self):
        left = self.left - HOLE_MARGIN
        right = self.right + HOLE_MARGIN
        self.n_hole = (left, self.n_low - HOLE_MARGIN, right, self.n_high + HOLE_MARGIN)
        self.n_ring = (left - RING, self.n_hole[1] - RING, right + RING, self.n_hole[3] + RING)

        # NWell and the ntap ring above the ptap ring
        p_ring_bottom = self.n_ring[3] + 2 * WELL_GAP
        p_hole_bottom = p_ring_bottom + RING
        self.row_p = p_hole_bottom + HOLE_MARGIN - self.p_low
        self.p_hole = (left, p_hole_bottom, right, self.row_p + self.p_high + HOLE_MARGIN)
        self.p_ring = (left - RING, p_ring_bottom, right + RING, self.p_hole[3] + RING)
        self.nwell = (self.p_ring[0] - WELL_GAP, self.p_ring[1] - WELL_GAP,
                      self.p_ring[2] + WELL_GAP, self.p_ring[3] + WELL_GAP)
        self.cell_box = (self.nwell[0], self.n_ring[1] - PSD_TAP, self.nwell[2], self.nwell[3])

    @property
    def size_um(self):
        x1, y1, x2, y2 = self.cell_box
        return (x2 - x1) / 1000, (y2 - y1) / 1000


class SwitchLayout(Drawing):
    """Draws one switch record into a new layout"""

    def __init__(self, record):
        self.record = record
        self.plan = SwitchPlan(record)
        super().__init__(record.name)

    def summary(self):
        width, height = self.plan.size_um
        return f"{width:.2f} x {height:.2f} um"

    def draw(self):
        self.draw_devices()
        self.draw_nmos_row()
        self.draw_pmos_row()
        self.draw_trunks()
        self.draw_rings()
        return self.layout

    # Devices
    def draw_devices(self):
        plan, record = self.plan, self.record
        self.place_mos(NMOS_PCELL, record.nmos, plan.pass_n, 0, 0)
        self.place_mos(NMOS_PCELL, record.inverter_nmos, plan.inverter_n, plan.inverter_x, 0)
        self.place_mos(PMOS_PCELL, record.pmos, plan.pass_p, 0, plan.row_p)
        self.place_mos(PMOS_PCELL, record.inverter_pmos, plan.inverter_p, plan.inverter_x, plan.row_p)

    # Pads
    def pad(self, x, y):
        half = PAD // 2
        self.shape(METAL1, box(x - half, y - half, x + half, y + half))

    def via_pad(self, x, y):
        self.pad(x, y)
        self.via(VIA1, x, y)

    def gate_pad(self, x, y):
        """Draw a poly pad with its contact and a Metal1 pad"""
        half = POLY_PAD // 2
        self.shape(GATPOLY, box(x - half, y - half, x + half, y + half))
        self.contact(x, y)
        self.pad(x, y)

    def drain_wire(self, footprint, y):
        """Join a pass device's drain to B's trunk, or land it on the trunk"""
        plan = self.plan
        if footprint.drain_x == plan.b_x:
            self.via_pad(plan.b_x, y)
            return
        half = PAD // 2
        self.shape(METAL1, box(footprint.drain_x - half, y - half, plan.b_x + half, y + half))
        self.via(VIA1, plan.b_x, y)

    def gate_extension(self, footprint, x, y, bar_top):
        """Run a gate's poly down to the bar below its row"""
        bottom = y + footprint.poly_bottom
        if bottom > y + bar_top:
            self.shape(GATPOLY, box(x + footprint.gate_left, y + bar_top, x + footprint.gate_right, bottom))

    def rail_strap(self, footprint, x, y, ring_metal_y):
        """Tie an inverter's source column to its ring's Metal1"""
        middle = x + footprint.drain_x
        self.shape(METAL1, box(middle - STRAP // 2, ring_metal_y, middle + STRAP // 2, y + footprint.contact_y))

    # NMOS row
    def draw_nmos_row(self):
        plan = self.plan
        self.via_pad(plan.a_x, plan.pass_n.contact_y)
        self.drain_wire(plan.pass_n, plan.pass_n.contact_y)
        self.via_pad(plan.enb_x, plan.inverter_n.contact_y)

        # Join both gates to EN's pad
        self.gate_extension(plan.pass_n, 0, 0, plan.n_bar_top)
        self.gate_extension(plan.inverter_n, plan.inverter_x, 0, plan.n_bar_top)
        self.shape(GATPOLY, box(plan.pass_n.gate_left, plan.n_bar[0], plan.en_x, plan.n_bar[1]))
        self.gate_pad(plan.en_x, plan.n_en_y)
        self.via(VIA1, plan.en_x, plan.n_en_y)

        # Tie the inverter's source to the ring's bottom bar
        self.rail_strap(plan.inverter_n, plan.inverter_x, 0, plan.n_hole[1] - RING // 2)

    # PMOS row
    def draw_pmos_row(self):
        plan = self.plan
        y = plan.row_p
        self.via_pad(plan.a_x, y + plan.pass_p.contact_y)
        self.drain_wire(plan.pass_p, y + plan.pass_p.contact_y)
        self.via_pad(plan.enb_x, y + plan.inverter_p.contact_y)

        # Join the inverter's gate to EN's pad
        self.gate_extension(plan.inverter_p, plan.inverter_x, y, plan.p_bar_top)
        self.shape(GATPOLY, box(plan.inverter_x + plan.inverter_p.gate_left, y + plan.p_bar[0], plan.en_x, y + plan.p_bar[1]))
        self.gate_pad(plan.en_x, y + plan.p_en_y)
        self.via(VIA1, plan.en_x, y + plan.p_en_y)

        # Contact the pass gate above the row and wire it to ENB's trunk
        gate = plan.pass_p
        x, enb_y = plan.enb_gate_x, y + plan.enb_y
        strip_left = max(gate.gate_left, x - POLY_PAD // 2)
        strip_right = min(gate.gate_right, x + POLY_PAD // 2)
        self.shape(GATPOLY, box(strip_left, y + gate.poly_top, strip_right, enb_y))
        self.gate_pad(x, enb_y)
        half = PAD // 2
        self.shape(METAL1, box(x - half, enb_y - half, plan.enb_x + half, enb_y + half))
        self.via(VIA1, plan.enb_x, enb_y)

        # Tie the inverter's source to the ring's top bar
        middle = plan.inverter_x + plan.inverter_p.drain_x
        self.shape(METAL1, box(middle - STRAP // 2, y + plan.inverter_p.contact_y,
                               middle + STRAP // 2, plan.p_hole[3] + RING // 2))

    # Metal2 trunks and their pins
    def draw_trunks(self):
        plan = self.plan
        top = plan.cell_box[3]
        half = TRUNK // 2
        trunks = {
            "A": (plan.a_x, plan.pass_n.contact_y, top),
            "B": (plan.b_x, plan.pass_n.contact_y, top),
            "ENB": (plan.enb_x, plan.inverter_n.contact_y, plan.row_p + plan.enb_y + TRUNK_END),
            "EN": (plan.en_x, plan.n_en_y, top),
        }
        for net, (x, low, high) in trunks.items():
            self.shape(METAL2, box(x - half, low - TRUNK_END, x + half, high))
            if high == top:
                self.pin(METAL2_PIN, METAL2_TEXT, net, box(x - half, top - PIN, x + half, top))

    # Rings and well
    def draw_rings(self):
        plan = self.plan
        self.tap_ring(plan.n_ring, "n")
        self.tap_ring(plan.p_ring, "p")
        self.shape(NWELL, box(*plan.nwell))

        # Rail pins at the left end of the outer bars, away from the trunks
        self.rail_pin(plan.n_ring, "VSS", bottom_bar=True)
        self.rail_pin(plan.p_ring, "VDD", bottom_bar=False)
