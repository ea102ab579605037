"""Mirror layout generator"""

import os
import sys
import time
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(globals().get("__file__", "currentmode/layout.py")).resolve().parent.parent))

from currentmode import records as cellrecords  # noqa: E402
from currentmode.pattern import centroid_pattern  # noqa: E402

# Run under KLayout with the kit's PCells
#
#     KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#         klayout -zz -r currentmode/layout.py -rd out=build/gds [-rd cell=NAME] [-rd records=FILE.json]
#
# The array has two rows of unit devices facing a shared channel of Metal2
# tracks, one track a device. Gates join on a poly bus outside each row, and
# sources on a Metal1 bus beyond it. Dummy columns close each row, dummy rows
# lie beyond the source buses, and a tap ring closes the whole.

# Layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
NWELL = (31, 0)
PSD = (14, 0)

# Rules and spacings, nm
CONTACT = 160
VIA = 190
VIA_PAD = 310
CONTACT_PAD = 300
POLY_PAD = 360
STRIPE = 160
STRIPE_INSET = 70
DIFFUSION_END = 340
POLY_OVERHANG = 180
COLUMN_GAP = 1200
POLY_BUS_GAP = 420
POLY_BUS = 500
SOURCE_BUS_GAP = 300
SOURCE_BUS = 600
DUMMY_ROW_GAP = 900
RING_GAP = 1000
RING = 1000
RING_METAL_INSET = 80
RING_CORNER_GAP = 200
PSD_ENCLOSURE = 30
TRACK = 340
TRACK_PITCH = 740
CHANNEL_MARGIN = 900
GATE_LINE = 300
GATE_LINE_OFFSET = 700
NWELL_ENCLOSURE = 600

LIBRARY = "SG13_dev"


class LayoutError(RuntimeError):
    """A layout that cannot be drawn"""


def um(value_um):
    return int(round(value_um * 1000))


def box(x1, y1, x2, y2):
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


class MirrorLayout:
    """Draws one mirror record into a new layout"""

    def __init__(self, record):
        self.record = record
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(record.name)
        self.width = um(record.unit_width_um)
        self.length = um(record.unit_length_um)
        self.active = self.length + 2 * DIFFUSION_END
        self.pitch = self.active + COLUMN_GAP
        self.device = self.layout.create_cell(
            "pmos" if record.polarity == "p" else "nmos",
            LIBRARY,
            {"w": f"{record.unit_width_um}u", "l": f"{record.unit_length_um}u", "ng": "1"},
        )
        if self.device is None:
            raise LayoutError(f"{record.name}: the kit's PCell library {LIBRARY} is not loaded")

    # Drawing helpers
    def shape(self, layer, shape_box):
        self.top.shapes(self.layout.layer(*layer)).insert(shape_box)

    def text(self, layer, label, x, y):
        self.top.shapes(self.layout.layer(*layer)).insert(db.Text(label, db.Trans(x, y)))

    def place(self, cell, x, y, rotate=False):
        trans = db.Trans(db.Trans.R180, x + self.active, y + self.width) if rotate else db.Trans(x, y)
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))

    def contact(self, x, y):
        """Draw a poly contact with its poly and Metal1 pads"""
        self.shape(GATPOLY, box(x - POLY_PAD // 2, y - POLY_PAD // 2, x + POLY_PAD // 2, y + POLY_PAD // 2))
        self.shape(CONT, box(x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2))
        self.shape(METAL1, box(x - CONTACT_PAD // 2, y - CONTACT_PAD // 2, x + CONTACT_PAD // 2, y + CONTACT_PAD // 2))

    def via(self, x, y):
        """Draw a Via1 with Metal1 and Metal2 pads"""
        half = VIA_PAD // 2
        self.shape(METAL1, box(x - half, y - half, x + half, y + half))
        self.shape(METAL2, box(x - half, y - half, x + half, y + half))
        self.shape(VIA1, box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))

    def stripe(self, x_center, y1, y2):
        self.shape(METAL1, box(x_center - STRIPE // 2, y1, x_center + STRIPE // 2, y2))

    # Geometry of one unit at column x
    def source_x(self, x, rotated):
        return x + self.active - STRIPE_INSET - STRIPE // 2 if rotated else x + STRIPE_INSET + STRIPE // 2

    def drain_x(self, x, rotated):
        return x + STRIPE_INSET + STRIPE // 2 if rotated else x + self.active - STRIPE_INSET - STRIPE // 2

    def draw(self):
        record = self.record
        devices = record.devices
        grid = centroid_pattern(len(devices), record.units, record.rows)
        if record.rows != 2:
            raise LayoutError(f"{record.name}: the generator draws two rows, not {record.rows}")
        columns = len(grid[0])
        tracks = len(devices)
        width = self.width

        # Vertical plan, bottom row at y = 0
        channel_low = width + CHANNEL_MARGIN
        track_y = [channel_low + TRACK // 2 + k * TRACK_PITCH for k in range(tracks)]
        top_row_y = track_y[-1] + TRACK // 2 + CHANNEL_MARGIN
        bottom = {"activ_edge": 0, "sign": -1}
        top = {"activ_edge": top_row_y + width, "sign": 1}

        # Horizontal plan
        first_x = 0
        dummy_left_x = first_x - self.pitch
        dummy_right_x = first_x + columns * self.pitch
        gate_line_x = dummy_left_x - GATE_LINE_OFFSET
        array_right = dummy_right_x + self.active

        # Regular and dummy columns in both rows
        for row_index, (row_y, rotated, side) in enumerate(((top_row_y, True, top), (0, False, bottom))):
            sign = side["sign"]
            edge = side["activ_edge"]
            poly_bus_near = edge + sign * (POLY_OVERHANG + POLY_BUS_GAP)
            poly_bus_far = poly_bus_near + sign * POLY_BUS
            source_bus_near = poly_bus_far + sign * SOURCE_BUS_GAP
            source_bus_far = source_bus_near + sign * SOURCE_BUS
            side.update(poly_bus_near=poly_bus_near, poly_bus_far=poly_bus_far,
                        source_bus_near=source_bus_near, source_bus_far=source_bus_far)
            channel_edge = row_y if rotated else width

            for column in range(-1, columns + 1):
                x = first_x + column * self.pitch
                self.place(self.device, x, row_y, rotated)
                source = self.source_x(x, rotated)
                drain = self.drain_x(x, rotated)
                gate_left = x + DIFFUSION_END
                gate_right = gate_left + self.length

                # Extend the source to its bus
                self.stripe(source, edge, source_bus_near + sign * SOURCE_BUS // 2)

                if 0 <= column < columns:
                    # Join the gate to the poly bus
                    self.shape(GATPOLY, box(gate_left, edge + sign * POLY_OVERHANG, gate_right, poly_bus_near))

                    # Run the drain to its track
                    device = grid[row_index][column]
                    self.stripe(drain, channel_edge, track_y[device])
                    self.via(drain, track_y[device])
                else:
                    # Tie the dummy drain to the source bus
                    self.stripe(drain, edge, source_bus_near + sign * SOURCE_BUS // 2)

                    # Tie the dummy gate to its drain on the channel side
                    pad_y = channel_edge - sign * (POLY_OVERHANG + 270)
                    gate_center = (gate_left + gate_right) // 2
                    self.shape(GATPOLY, box(gate_left, channel_edge - sign * POLY_OVERHANG, gate_right, pad_y))
                    self.contact(gate_center, pad_y)
                    outward = STRIPE // 2 if drain > gate_center else -STRIPE // 2
                    self.shape(METAL1, box(gate_center, pad_y - STRIPE // 2, drain + outward, pad_y + STRIPE // 2))
                    self.stripe(drain, channel_edge, pad_y - sign * STRIPE // 2)

            # Poly bus with its contact at the gate line
            self.shape(GATPOLY, box(gate_line_x - POLY_PAD // 2, poly_bus_near,
                                    first_x + (columns - 1) * self.pitch + DIFFUSION_END + self.length, poly_bus_far))
            self.contact(gate_line_x, (poly_bus_near + poly_bus_far) // 2)

        # Gate line from poly bus to poly bus, tied to the reference track
        gate_low = (bottom["poly_bus_near"] + bottom["poly_bus_far"]) // 2
        gate_high = (top["poly_bus_near"] + top["poly_bus_far"]) // 2
        self.shape(METAL1, box(gate_line_x - GATE_LINE // 2, gate_low, gate_line_x + GATE_LINE // 2, gate_high))

        # Tracks, one a device, the reference track reaching the gate line
        track_right = first_x + (columns - 1) * self.pitch + self.active
        for index, name in enumerate(devices):
            left = gate_line_x - VIA_PAD // 2 if index == 0 else first_x
            y = track_y[index]
            self.shape(METAL2, box(left, y - TRACK // 2, track_right, y + TRACK // 2))
            if index == 0:
                self.via(gate_line_x, y)
            pin = box(track_right - TRACK, y - TRACK // 2, track_right, y + TRACK // 2)
            self.shape(METAL2_PIN, pin)
            self.text(METAL2_TEXT, name, pin.center().x, pin.center().y)

        # Dummy rows beyond the source buses
        ring_left = gate_line_x - GATE_LINE // 2 - RING_GAP - RING
        ring_right = array_right + RING_GAP + RING
        extremes = []
        for side in (top, bottom):
            sign = side["sign"]
            near = side["source_bus_far"] + sign * DUMMY_ROW_GAP
            row_y = near if sign > 0 else near - width
            for column in range(-1, columns + 1):
                x = first_x + column * self.pitch
                self.place(self.device, x, row_y, rotate=sign < 0)
                gate_center = x + DIFFUSION_END + self.length // 2
                pad_y = near - sign * (POLY_OVERHANG + 270)
                self.shape(GATPOLY, box(x + DIFFUSION_END, near - sign * POLY_OVERHANG,
                                        x + DIFFUSION_END + self.length, pad_y))
                self.contact(gate_center, pad_y)

            # Tie every dummy terminal to the source bus
            self.shape(METAL1, box(dummy_left_x + STRIPE_INSET, near, array_right - STRIPE_INSET,
                                   side["source_bus_near"]))
            extremes.append(row_y + width if sign > 0 else row_y)

            # Source bus reaching into the ring
            self.shape(METAL1, box(ring_left + RING_METAL_INSET, side["source_bus_near"],
                                   ring_right - RING_METAL_INSET, side["source_bus_far"]))

        # Supply label on the bottom source bus
        supply_y1, supply_y2 = sorted((bottom["source_bus_near"], bottom["source_bus_far"]))
        supply_pin = box(array_right - 2 * SOURCE_BUS, supply_y1, array_right, supply_y2)
        self.shape(METAL1_PIN, supply_pin)
        self.text(METAL1_TEXT, record.supply, supply_pin.center().x, supply_pin.center().y)

        # Guard ring of four tap bars
        ring_top = extremes[0] + POLY_OVERHANG + RING_GAP
        ring_bottom = extremes[1] - POLY_OVERHANG - RING_GAP - RING
        self.ring(ring_left, ring_bottom, ring_right, ring_top + RING)

        # One well over the whole PMOS array and its ring
        if record.polarity == "p":
            self.shape(NWELL, box(ring_left - NWELL_ENCLOSURE, ring_bottom - NWELL_ENCLOSURE,
                                  ring_right + NWELL_ENCLOSURE, ring_top + RING + NWELL_ENCLOSURE))
        return self.layout

    def ring(self, left, bottom, right, top):
        """Place four tap bars and close their corners with plain Activ"""
        tap = "ntap1" if self.record.polarity == "p" else "ptap1"
        span = (right - left) / 1000
        side = (top - bottom - 2 * RING - 2 * RING_CORNER_GAP) / 1000
        horizontal = self.layout.create_cell(tap, LIBRARY, {"w": f"{span:.3f}u", "l": f"{RING / 1000:.3f}u"})
        vertical = self.layout.create_cell(tap, LIBRARY, {"w": f"{RING / 1000:.3f}u", "l": f"{side:.3f}u"})
        side_bottom = bottom + RING + RING_CORNER_GAP
        for cell, x, y in ((horizontal, left, bottom), (horizontal, left, top - RING),
                           (vertical, left, side_bottom), (vertical, right - RING, side_bottom)):
            self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))

        # Fill the corner gaps, which keep the bars' contacts apart (Cnt.b)
        for x in (left, right - RING):
            for y in (bottom + RING, top - RING - RING_CORNER_GAP):
                self.shape(ACTIV, box(x, y, x + RING, y + RING_CORNER_GAP))
                if tap == "ptap1":
                    self.shape(PSD, box(x - PSD_ENCLOSURE, y, x + RING + PSD_ENCLOSURE, y + RING_CORNER_GAP))

        # Join the bars' Metal1 into one frame, since the PCells leave notches at the corners
        inset = RING_METAL_INSET
        for frame in (box(left + inset, bottom + inset, right - inset, bottom + RING - inset),
                      box(left + inset, top - RING + inset, right - inset, top - inset),
                      box(left + inset, bottom + inset, left + RING - inset, top - inset),
                      box(right - RING + inset, bottom + inset, right - inset, top - inset)):
            self.shape(METAL1, frame)


def generate(record, out_folder):
    """Validate one record, draw it and write CELL.gds"""
    cellrecords.validate(record)
    layout = MirrorLayout(record).draw()
    path = Path(out_folder) / f"{record.name}.gds"
    layout.write(str(path))
    return path


def main():
    started = time.monotonic()
    out_folder = Path(globals().get("out", "build/gds"))
    chosen = globals().get("cell")
    records_file = globals().get("records")

    # Kit PCells
    if not os.environ.get("KLAYOUT_PATH") or db.Library.library_by_name(LIBRARY) is None:
        print(f"layout: ERROR the kit's PCell library {LIBRARY} is not loaded; "
              "set KLAYOUT_PATH to $PDK_ROOT/ihp-sg13g2/libs.tech/klayout", flush=True)
        return 1

    # Records
    try:
        chosen_records = cellrecords.load_records(records_file) if records_file else cellrecords.mirror_records()
    except (OSError, ValueError) as error:
        print(f"layout: ERROR {error}", flush=True)
        return 1
    if chosen:
        names = set(chosen.split(","))
        chosen_records = [record for record in chosen_records if record.name in names]
        if not chosen_records:
            print(f"layout: ERROR no record named {chosen}", flush=True)
            return 1

    # Check every record before anything is written
    try:
        for record in chosen_records:
            cellrecords.validate(record)
    except cellrecords.RecordError as error:
        print(f"layout: ERROR {error}", flush=True)
        return 1

    # Cells
    out_folder.mkdir(parents=True, exist_ok=True)
    for record in chosen_records:
        try:
            path = generate(record, out_folder)
        except LayoutError as error:
            print(f"layout: ERROR {error}", flush=True)
            return 1
        print(f"layout: wrote {path}", flush=True)
    print(f"layout: wrote {len(chosen_records)} layouts in {time.monotonic() - started:.1f} s", flush=True)
    return 0


sys.exit(main())
