"""Buffered bank layout"""

from dataclasses import dataclass, field

import klayout.db as db

from currentmode import kit
from currentmode.layout.buffer import BufferLayout, StageLayout
from currentmode.layout.helpers import RING, RING_METAL_INSET, Drawing, LayoutError, box
from currentmode.layout.mirror import PIN, TRUNK, MirrorLayout
from currentmode.layout.upper import TOPMETAL1, place_mim, via_stack, wire
from currentmode.records import records_by_name

# The parts stand side by side, the array on the left, then the buffer, and
# in a PMOS bank the input stage and its capacitor. Each part keeps its own
# ring. Nets between parts rise on Metal4 from a Via3 on their Metal3 track
# or trunk into a channel above every part, where each net has one Metal5
# line. The rails are joined ring to ring in Metal1 across the gaps.
#
# The parts' own labels are taken out of the bank, since a flattened layout
# would join two parts' nets of one name, and the bank labels its ports
# again in its top cell.

# Plan, nm
GAP = 2000                # between two parts
CHANNEL_CLEAR = 1000      # highest part to the first channel line
LINE_PITCH = 2000         # Metal5 lines, far apart so that D and G couple little to their neighbours
DROP_PITCH = 420          # Metal4 drops, M4.a and M4.b rounded up
DROP_INSET = 300          # a drop's Via3 inside its track's ends
ENDCAP = 145              # wire beyond a via centre, V3.c1 and V4.c1
WIRE = 200                # Metal4 and Metal5 wires
REACH = ENDCAP - WIRE // 2  # wire points beyond an end via's centre, for the endcap
STRAP = 600               # Metal1 rail straps
LEAST_LINE = 720          # Metal5 line length, M5.d at the wire width
MIM_GAP = 3000            # stage ring to the capacitor's bottom plate
TEXT_LAYERS = (kit.METAL1_TEXT, kit.METAL2_TEXT, kit.METAL3_TEXT)


@dataclass
class Terminal:
    """Where one net leaves a part, at a fixed x or anywhere on a track's span"""

    net: str
    y: int
    low: int
    high: int
    x: int = None

    @property
    def fixed(self):
        return self.low == self.high


@dataclass
class Placed:
    """One part drawn into its own layout and placed in the bank's frame"""

    name: str
    drawing: object
    dx: int = 0
    dy: int = 0
    cell: object = None
    nets: dict = field(default_factory=dict)

    def moved(self, shape_box):
        x1, y1, x2, y2 = shape_box
        return box(x1 + self.dx, y1 + self.dy, x2 + self.dx, y2 + self.dy)

    @property
    def outline(self):
        return self.moved(self.drawing.plan.cell_box)


def bars(ring_box):
    """Return the Metal1 of a ring's four bars, by side"""
    x1, y1, x2, y2 = ring_box.left, ring_box.bottom, ring_box.right, ring_box.top
    inset = RING_METAL_INSET
    return {"left": box(x1 + inset, y1 + inset, x1 + RING - inset, y2 - inset),
            "right": box(x2 - RING + inset, y1 + inset, x2 - inset, y2 - inset),
            "bottom": box(x1 + inset, y1 + inset, x2 - inset, y1 + RING - inset),
            "top": box(x1 + inset, y2 - RING + inset, x2 - inset, y2 - inset)}


class BankLayout(Drawing):
    """Draws one buffered bank record, its parts side by side under one channel"""

    def __init__(self, record):
        self.record = record
        by_name = records_by_name()
        self.buffer_record = by_name[f"gate_buffer_{record.polarity}"]
        self.stage_record = by_name["input_stage"] if record.input_stage else None
        super().__init__(record.name)

        # Parts, planned on construction
        self.array = Placed("array", MirrorLayout(record.array))
        self.buffer = Placed("buffer", BufferLayout(self.buffer_record))
        self.parts = [self.array, self.buffer]
        if self.stage_record:
            self.stage = Placed("stage", StageLayout(self.stage_record))
            self.parts.append(self.stage)
        self.place()

    def summary(self):
        x1, y1, x2, y2 = self.outline
        return f"{len(self.parts)} parts, {(x2 - x1) / 1000:.2f} x {(y2 - y1) / 1000:.2f} um"

    # Placement
    def place(self):
        """Put the parts side by side on one bottom line, the capacitor after the stage"""
        x = 0
        for part in self.parts:
            x1, y1, _, _ = part.drawing.plan.cell_box
            part.dx, part.dy = x - x1, -y1
            x = part.outline.right + GAP
        self.mim = None
        if self.stage_record:
            side = round(self.stage_record.capacitor_um * 1000)
            corner = (x + MIM_GAP - GAP + kit.MIM_METAL5, kit.MIM_METAL5)
            self.mim = (corner, side)
        tops = [part.outline.top for part in self.parts]
        if self.mim:
            tops.append(self.mim[0][1] + self.mim[1] + kit.MIM_METAL5 + 2 * kit.TOPMETAL1_WIDTH)
        self.channel_bottom = max(tops) + CHANNEL_CLEAR

    @property
    def outline(self):
        lines = len(self.channel_nets())
        right = max(part.outline.right for part in self.parts)
        if self.mim:
            (x, _), side = self.mim
            right = max(right, x + side + kit.MIM_METAL5)
        return (0, min(part.outline.bottom for part in self.parts), right,
                self.channel_bottom + (lines - 1) * LINE_PITCH + WIRE // 2)

    # Nets of the bank
    def bank_net(self, part, net):
        """Return the bank's net of one part's net"""
        if part is self.array:
            if net == "IN":
                return "D" if self.stage_record else "IN"
            return net
        if part is self.buffer and net == "BIAS" and self.stage_record:
            return "TRICKLE"
        if net == "D" and not self.stage_record:
            return "IN"
        return net

    def channel_nets(self):
        nets = ["D" if self.stage_record else "IN", "G"]
        if self.stage_record:
            nets += ["TRICKLE", "VG"]
        return nets

    def terminals(self):
        """Return every channel net's terminals in the bank's frame"""
        found = {net: [] for net in self.channel_nets()}

        # Array trunks and the gate pin
        array = self.array.drawing
        top = array.plan.ring_box[3] + self.array.dy
        for net in ("IN", "G"):
            x = array.gate_pin_x() if net == "G" else array.plan.trunks[net].x
            x += self.array.dx
            bank_net = self.bank_net(self.array, net)
            found[bank_net].append(Terminal(bank_net, top - PIN // 2, x, x, x))

        # Part tracks
        for part in self.parts[1:]:
            plan = part.drawing.plan
            for net, (low, high) in plan.track_span.items():
                bank_net = self.bank_net(part, net)
                if bank_net in found:
                    y = plan.track_y[net] + part.dy
                    found[bank_net].append(Terminal(bank_net, y, low + part.dx + DROP_INSET,
                                                    high + part.dx - DROP_INSET))
        for net, terminals in found.items():
            if net == "VG":
                continue
            if len(terminals) < 2:
                raise LayoutError(f"{self.name}: the net {net} reaches {len(terminals)} part")
        return found

    def choose_drops(self, found):
        """Give each track terminal the free x nearest its net's fixed terminals"""
        taken = [terminal.x for terminals in found.values() for terminal in terminals if terminal.fixed]
        if self.mim:
            taken.append(self.mim_drop()[0])
        for net, terminals in found.items():
            anchors = [terminal.x for terminal in terminals if terminal.fixed] or [terminals[0].low]
            for terminal in terminals:
                if terminal.fixed:
                    continue
                step = DROP_PITCH
                start = min(max(sum(anchors) // len(anchors), terminal.low), terminal.high)
                start = start // 10 * 10
                candidates = sorted(range(terminal.low - terminal.low % 10 + 10, terminal.high, step // 2),
                                    key=lambda x: abs(x - start))
                for x in candidates:
                    if all(abs(x - other) >= DROP_PITCH for other in taken):
                        terminal.x = x
                        taken.append(x)
                        break
                else:
                    raise LayoutError(f"{self.name}: no free drop for {net} on its track")

    # Drawing
    def draw(self):
        self.draw_parts()
        found = self.terminals()
        self.choose_drops(found)
        self.draw_channel(found)
        if self.mim:
            self.draw_capacitor()
        self.join_rails()
        self.draw_pins()
        return self.layout

    def draw_parts(self):
        """Draw each part into its own layout and copy it in without its labels"""
        for part in self.parts:
            source = part.drawing.draw()
            cell = self.layout.create_cell(f"{self.name}_{part.name}")
            cell.copy_tree(source.cell(part.drawing.top.cell_index()))
            for layer in TEXT_LAYERS:
                cell.shapes(self.layout.layer(*layer)).clear()
            self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(part.dx, part.dy)))
            part.cell = cell

    def draw_channel(self, found):
        """Raise every terminal on Metal4 to its net's Metal5 line"""
        for line, net in enumerate(self.channel_nets()):
            y = self.channel_bottom + line * LINE_PITCH
            xs = []
            for terminal in found[net]:
                self.via(kit.VIA3, terminal.x, terminal.y)
                wire(self, 4, [(terminal.x, terminal.y - REACH), (terminal.x, y + REACH)])
                self.via(kit.VIA4, terminal.x, y)
                xs.append(terminal.x)
            if net == "VG":
                x, low = self.mim_drop()
                wire(self, 4, [(x, low), (x, y + REACH)])
                self.via(kit.VIA4, x, y)
                xs.append(x)
            low, high = min(xs), max(xs)
            if high - low < LEAST_LINE:
                low, high = (low + high) // 2 - LEAST_LINE // 2, (low + high) // 2 + LEAST_LINE // 2
            wire(self, 5, [(low // 10 * 10 - REACH, y), (-(-high // 10) * 10 + REACH, y)])

    # Capacitor on VG
    def mim_drop(self):
        """Return the x and y of the stack that takes the top plate down to Metal4"""
        (x, y), side = self.mim
        return x + side // 2 // 10 * 10, y + side + kit.MIM_METAL5 + kit.TOPMETAL1_WIDTH

    def draw_capacitor(self):
        """Place the MIM, its top plate up to the VG drop and its bottom plate down to the stage's VSS ring"""
        (x, y), side = self.mim
        plates = place_mim(self, x, y, side / 1000, side / 1000)

        # Top plate out past the bottom plate to a stack down to Metal4
        drop_x, drop_y = self.mim_drop()
        via_stack(self, drop_x, drop_y, 4, TOPMETAL1)
        wire(self, TOPMETAL1, [(drop_x, plates.top.center().y), (drop_x, drop_y)], width=kit.TOPMETAL1_WIDTH)

        # Bottom plate rim to the stage's VSS ring
        ring = bars(self.stage.moved(self.stage.drawing.plan.n_ring))["right"]
        stack_x = (ring.left + ring.right) // 2 // 10 * 10
        stack_y = (ring.bottom + ring.top) // 2 // 10 * 10
        via_stack(self, stack_x, stack_y, 1, 5)
        wire(self, 5, [(stack_x, stack_y), (plates.bottom.left + kit.MIM_METAL5 // 2 // 10 * 10, stack_y)])

    # Rails
    def ring_of(self, part, net):
        plan = part.drawing.plan
        if part is self.array:
            return part.moved(plan.ring_box) if part.drawing.record.supply == net else None
        return part.moved(plan.n_ring if net == "VSS" else plan.p_ring)

    def join_rails(self):
        """Join each rail's rings of neighbouring parts in Metal1"""
        for net in ("VDD", "VSS"):
            rings = [ring for ring in (self.ring_of(part, net) for part in self.parts) if ring is not None]
            for left, right in zip(rings, rings[1:]):
                self.strap(bars(left)["right"], bars(right)["left"])

    def strap(self, left_bar, right_bar):
        """Draw a Metal1 strap from one ring's right bar to the next one's left bar"""
        half = STRAP // 2
        low = max(left_bar.bottom, right_bar.bottom) + half
        high = min(left_bar.top, right_bar.top) - half
        x1, x2 = left_bar.center().x, right_bar.center().x
        if low <= high:
            y = (low + high) // 2
            self.shape(kit.METAL1, box(x1, y - half, x2, y + half))
            return
        y1 = (left_bar.bottom + left_bar.top) // 2
        y2 = (right_bar.bottom + right_bar.top) // 2
        middle = (left_bar.right + right_bar.left) // 2
        self.shape(kit.METAL1, box(x1, y1 - half, middle + half, y1 + half))
        self.shape(kit.METAL1, box(middle - half, min(y1, y2) - half, middle + half, max(y1, y2) + half))
        self.shape(kit.METAL1, box(middle - half, y2 - half, x2, y2 + half))

    # Ports
    def draw_pins(self):
        """Label every port of the bank in its top cell"""
        array = self.array.drawing
        top = array.plan.ring_box[3] + self.array.dy
        pins = {}
        for net in array.record.devices[1:] + ([] if self.stage_record else ["IN"]):
            x = array.plan.trunks[net].x + self.array.dx
            pins[net] = (kit.METAL3_PIN, kit.METAL3_TEXT, box(x - TRUNK // 2, top - PIN, x + TRUNK // 2, top))

        # Track pins of the buffer and the stage
        sources = {"SW": self.buffer}
        if self.stage_record:
            sources.update({"IN": self.stage, "BIAS": self.stage})
        else:
            sources["BIAS"] = self.buffer
        for net, part in sources.items():
            plan = part.drawing.plan
            low, high = plan.track_span[net]
            y = plan.track_y[net] + part.dy
            pins[net] = (kit.METAL3_PIN, kit.METAL3_TEXT,
                         box(low + part.dx, y - WIRE // 2, min(high, low + 2 * PIN) + part.dx, y + WIRE // 2))

        # Rails on the buffer's rings
        for net in ("VDD", "VSS"):
            bar = bars(self.ring_of(self.buffer, net))["bottom" if net == "VSS" else "top"]
            pins[net] = (kit.METAL1_PIN, kit.METAL1_TEXT, box(bar.left, bar.bottom, bar.left + 2 * PIN, bar.top))
        for net in self.record.ports:
            if net not in pins:
                raise LayoutError(f"{self.name}: the port {net} has no pin")
            layer, text, pin_box = pins[net]
            self.pin(layer, text, net, pin_box)
