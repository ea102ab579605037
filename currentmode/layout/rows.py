"""Two-row transistor cells"""

from dataclasses import dataclass
from itertools import product

from currentmode.kit import (
    ACTIV_SPACE, CONTACT, GATE_CONTACT_ACTIV, GATPOLY, GRID_UM, METAL1, METAL1_MIN_AREA, METAL1_SPACE, METAL2,
    METAL2_SPACE, METAL2_WIDTH, METAL3, METAL3_MIN_LENGTH, METAL3_PIN, METAL3_SPACE, METAL3_TEXT, METAL3_WIDTH,
    NMOS_PCELL, NWELL, PCELL_PSD, PMOS_PCELL, POLY_ACTIV, POLY_OVER_CONTACT, POLY_SPACE, PSD, PSD_SPACE, PSD_TAP,
    VIA, VIA1, VIA2, VIA_ENDCAP, VIA_SIDE, VIA_SPACE,
)
from currentmode.layout.helpers import (
    HOLE_MARGIN, RING, STRIPE, WELL_GAP, Drawing, Footprint, LayoutError, box, um,
)

# A row cell holds a few of the kit's MOS PCells with one gate each, the NMOS
# row in a ptap ring below and the PMOS row in an ntap ring inside the NWell
# above. The layout module names each device with its nets and lists slots
# from left to right, a slot holding at most one device of each row, both
# gates on one column.
#
# Every terminal that is not on its own ring's rail lands on a Via1 on a grid
# of columns and rises on a Metal2 stub out of its row, across its ring, into
# the space between the rows, where one Metal3 track a net joins the stubs.
# A terminal on its own ring's rail is strapped in Metal1 to the ring's far
# bar, and an NMOS terminal on VDD or a PMOS terminal on VSS runs its stub on
# to the other ring's near bar. When an NMOS stub and a PMOS stub of two nets
# share a column, the NMOS net takes the lower track. Metal1 stays inside its
# ring, and only Metal2 crosses a ring.

# Rails, each the net of one ring
RAILS = {"n": "VSS", "p": "VDD"}
KINDS = {"n": "NMOS", "p": "PMOS"}

# Plan, nm
COLUMN = 420              # stub pitch, M2.a and M2.b rounded up
STUB = METAL2_WIDTH
STUB_END = VIA // 2 + VIA_ENDCAP                  # Metal2 or Metal3 beyond a via centre, 145
TRACK = METAL3_WIDTH
TRACK_PITCH = 2 * STUB_END + METAL2_SPACE         # two stubs ending on adjacent tracks keep M2.b, 500
TRACK_CLEAR = 300         # a row's outermost shape to the nearest track
VIA_LANDING = STRIPE      # Metal1 under a Via1
VIA_REACH = STUB_END      # Metal1 beyond a via centre towards the tracks
VIA_DEPTH = 285           # Metal1 beyond a via centre away from the tracks, for the M1.d area
GATE_PAD = CONTACT + 2 * POLY_OVER_CONTACT        # 300
STRAP = CONTACT           # Metal1 from a contact column to its ring
SHARE_PENALTY = COLUMN // 2                       # a shared column of two nets, or a split one of one net
GRID = 10
PLACE_TRIES = 100         # column pitches a slot may move right to clear a crossing stub

assert VIA_LANDING * (VIA_REACH + VIA_DEPTH) >= METAL1_MIN_AREA
assert VIA_LANDING >= VIA + 2 * VIA_SIDE
assert COLUMN >= STUB + METAL2_SPACE and COLUMN >= VIA + VIA_SPACE and COLUMN >= VIA_LANDING + METAL1_SPACE
assert TRACK_PITCH >= TRACK + METAL3_SPACE


def up(value):
    """Round up to the plan's grid"""
    return -(-value // GRID) * GRID


def down(value):
    """Round down to the plan's grid"""
    return value // GRID * GRID


@dataclass(frozen=True)
class Transistor:
    """One device of a row cell and the nets of its terminals

    polarity is "n" or "p" and size a records.Device of one unit. flip puts
    the drain on the PCell's left column and the source on its right. spread
    is the fewest column pitches from the gate's column to a diffusion
    column, and 2 leaves the columns beside the gate's stub free, which cuts
    the coupling between the gate and its drain.
    """

    name: str
    polarity: str
    size: object
    source: str
    gate: str
    drain: str
    flip: bool = False
    spread: int = 1

    @property
    def left(self):
        return self.drain if self.flip else self.source

    @property
    def right(self):
        return self.source if self.flip else self.drain


@dataclass(frozen=True)
class Terminal:
    """Where one terminal meets its stub, x absolute and y in its row's frame"""

    net: str
    polarity: str
    role: str              # "stub", "cross" to the other ring, or "strap" to its own
    x: int
    y: int


def role(polarity, net):
    """Return how a terminal of one row reaches its net"""
    if net == RAILS[polarity]:
        return "strap"
    if net in RAILS.values():
        return "cross"
    return "stub"


class Placed:
    """One device with its columns, relative to its gate column until placed"""

    def __init__(self, transistor, cell):
        def refuse(text):
            return LayoutError(f"{cell}: {transistor.name}: {text}")

        # Checks
        size = transistor.size
        if size.parallel != 1 or size.series != 1:
            raise refuse(f"a row cell device is one unit, not {size.parallel} in parallel x {size.series} in series")
        if transistor.polarity not in RAILS:
            raise refuse(f"polarity must be 'n' or 'p', not '{transistor.polarity}'")
        if transistor.spread not in (1, 2):
            raise refuse(f"spread must be 1 or 2 column pitches, not {transistor.spread}")
        if transistor.gate in RAILS.values():
            raise refuse(f"a gate on the rail {transistor.gate} is not drawn")
        self.transistor = transistor
        self.polarity = transistor.polarity
        self.footprint = Footprint(um(size.unit_width_um), um(size.unit_length_um))
        footprint = self.footprint
        if footprint.poly_bottom + footprint.poly_top != footprint.band:
            raise refuse("the PCell's gate is not centred on its Activ, so the mirrored PMOS row cannot take it")

        # Gate column at the gate's centre on the kit's grid, the origin to its left
        step = um(GRID_UM)
        self.gate_x = (footprint.gate_left + footprint.length // 2) // step * step
        self.contacts = {"left": footprint.source_x - self.gate_x, "right": footprint.drain_x - self.gate_x}
        self.nets = {"left": transistor.left, "right": transistor.right}
        self.roles = {side: role(self.polarity, net) for side, net in self.nets.items()}
        self.columns = {}
        self.g = None

    @property
    def name(self):
        return self.transistor.name

    @property
    def origin(self):
        return self.g - self.gate_x

    @property
    def landing_top(self):
        return max(self.footprint.contact_y + VIA_REACH, self.footprint.band)

    def candidates(self, side):
        """Columns on one side of the gate, each with its distance from the contact"""
        contact = self.contacts[side]
        sign = -1 if side == "left" else 1
        first = self.transistor.spread
        count = max(first, abs(contact) // COLUMN + 2)
        return [(sign * COLUMN * step, abs(sign * COLUMN * step - contact)) for step in range(first, count + 1)]

    def extents(self):
        """Return the x span of each spaced layer, relative to the gate column"""
        footprint = self.footprint
        left = -self.gate_x
        activ = (left, left + footprint.activ_right)
        poly = (min(left + footprint.gate_left, -GATE_PAD // 2), max(left + footprint.gate_right, GATE_PAD // 2))
        metal1 = [(-VIA_LANDING // 2, VIA_LANDING // 2)]
        for side, contact in self.contacts.items():
            metal1.append((contact - STRAP // 2, contact + STRAP // 2))
            column = self.columns.get(side)
            if column is not None:
                metal1.append((min(column - VIA_LANDING // 2, contact - STRAP // 2),
                               max(column + VIA_LANDING // 2, contact + STRAP // 2)))
        metal1 = (min(low for low, _ in metal1), max(high for _, high in metal1))
        outline = activ
        if self.polarity == "p":
            outline = (activ[0] - PCELL_PSD, activ[1] + PCELL_PSD)
        outline = (min(outline[0], poly[0], metal1[0]), max(outline[1], poly[1], metal1[1]))
        return {"activ": activ, "poly": poly, "metal1": metal1, "outline": outline}


SPACES = {"activ": ACTIV_SPACE, "poly": POLY_SPACE, "metal1": METAL1_SPACE}


def choose_columns(entries):
    """Pick a column for each of up to two terminals on one side of a slot

    entries are (device, side). A column is as near its contact as the others
    allow. Two terminals of one net share a column and two of two nets keep
    apart, each at a cost, and a terminal crossing to the other ring never
    shares a column with another net.
    """
    options = [device.candidates(side) for device, side in entries]
    best = None
    for picks in product(*options):
        cost = sum(distance for _, distance in picks)
        if len(entries) == 2:
            (first, first_side), (second, second_side) = entries
            same_net = first.nets[first_side] == second.nets[second_side]
            shared = picks[0][0] == picks[1][0]
            crossing = "cross" in (first.roles[first_side], second.roles[second_side])
            if shared and not same_net and crossing:
                continue
            if shared != same_net:
                cost += SHARE_PENALTY
        if best is None or cost < best[0]:
            best = (cost, picks)
    for (device, side), (column, _) in zip(entries, best[1]):
        device.columns[side] = column


class RowPlan:
    """Coordinates of every device, stub, track, ring and pin of one row cell

    name is the cell, transistors the devices, slots a list of (NMOS name or
    None, PMOS name or None) from left to right, and pins the cell's ports.
    The NMOS row's frame is the cell's. The PMOS row's frame is mirrored, its
    y pointing down from row_p, so that in both rows y grows towards the
    tracks. The kit's PCells are symmetric about their Activ's middle, so the
    PMOS row still places them upright.
    """

    def __init__(self, name, transistors, slots, pins):
        self.name = name
        self.pins = list(pins)
        self.devices = {}
        for transistor in transistors:
            if transistor.name in self.devices:
                raise LayoutError(f"{name}: two devices are named {transistor.name}")
            self.devices[transistor.name] = Placed(transistor, name)
        self.rows = {"n": [], "p": []}
        self.gate_ys = {}
        self.place(slots)
        self.plan_rows()
        self.plan_nets()
        self.plan_tracks()
        self.plan_rings()
        self.plan_stubs()

    def error(self, text):
        return LayoutError(f"{self.name}: {text}")

    # Slots
    def slot_devices(self, slot, seen):
        """Return the slot's devices by row, each checked against its row"""
        if len(slot) != 2 or slot == (None, None):
            raise self.error(f"a slot holds an NMOS and a PMOS name or None, not {slot}")
        found = {}
        for polarity, name in zip(("n", "p"), slot):
            if name is None:
                continue
            device = self.devices.get(name)
            if device is None:
                raise self.error(f"slot {slot} names no device {name}")
            if device.polarity != polarity:
                raise self.error(f"slot {slot} puts the {KINDS[device.polarity]} device {name} "
                                 f"in the {KINDS[polarity]} place")
            if name in seen:
                raise self.error(f"{name} sits in two slots")
            seen.add(name)
            found[polarity] = device
        return found

    def place(self, slots):
        """Place the slots from left to right, each as far left as its rows allow"""
        seen = set()
        self.columns = {"n": {}, "p": {}}
        for slot in slots:
            found = self.slot_devices(tuple(slot), seen)

            # Columns on each side, chosen together for both rows
            for side in ("left", "right"):
                entries = [(device, side) for device in found.values() if device.roles[side] != "strap"]
                if entries:
                    choose_columns(entries)

            # Spacing to the last device of each row
            g = 0
            for polarity, device in found.items():
                if not self.rows[polarity]:
                    continue
                last = self.rows[polarity][-1]
                mine, theirs = device.extents(), last.extents()
                for layer, space in SPACES.items():
                    g = max(g, last.g + theirs[layer][1] - mine[layer][0] + space)
            g = -(-g // COLUMN) * COLUMN

            # Keep a stub that crosses to the other ring off the other row's columns
            for _ in range(PLACE_TRIES):
                if not self.column_conflict(found, g):
                    break
                g += COLUMN
            else:
                raise self.error(f"no column for slot {slot} clears the stubs that cross the rings")
            for polarity, device in found.items():
                device.g = g
                self.rows[polarity].append(device)
                for terminal in self.terminals(device):
                    self.columns[polarity][terminal.x] = terminal
        missing = sorted(set(self.devices) - seen)
        if missing:
            raise self.error(f"{', '.join(missing)} sits in no slot")
        if not self.rows["n"] or not self.rows["p"]:
            raise self.error("a row cell needs an NMOS and a PMOS device")

    def column_conflict(self, found, g):
        """Whether a column of the slot at g meets another row's column that it must not share"""
        mine = {polarity: {} for polarity in found}
        for polarity, device in found.items():
            for side, column in device.columns.items():
                mine[polarity][g + column] = (device.nets[side], device.roles[side])
            mine[polarity][g] = (device.transistor.gate, "stub")
        for polarity, columns in mine.items():
            other = "p" if polarity == "n" else "n"
            for x, (net, kind) in columns.items():
                if x in self.columns[polarity]:
                    return True
                theirs = []
                if x in self.columns[other]:
                    theirs.append((self.columns[other][x].net, self.columns[other][x].role))
                if other in mine and x in mine[other]:
                    theirs.append(mine[other][x])
                for other_net, other_kind in theirs:
                    if other_net != net and "cross" in (kind, other_kind):
                        return True
        return False

    def terminals(self, device):
        """Return the stub terminals of one placed device, gates at y 0 until the rows are planned"""
        gate_y = self.gate_ys.get(device.polarity, 0)
        found = [Terminal(device.transistor.gate, device.polarity, "stub", device.g, gate_y)]
        for side, column in device.columns.items():
            found.append(Terminal(device.nets[side], device.polarity, device.roles[side], device.g + column,
                                  device.footprint.contact_y))
        return found

    # Rows, each in its own frame
    def plan_rows(self):
        """Put the gate contacts of each row on one line beyond every Activ and diffusion landing"""
        self.far, self.near, self.span = {}, {}, {}
        for polarity, row in self.rows.items():
            gate_y = 0
            far, near = 0, 0
            for device in row:
                footprint = device.footprint
                gate_y = max(gate_y, footprint.band + GATE_CONTACT_ACTIV + CONTACT // 2,
                             footprint.band + POLY_ACTIV + GATE_PAD // 2,
                             device.landing_top + METAL1_SPACE + VIA_REACH)
                if device.columns:
                    far = min(far, footprint.contact_y - VIA_DEPTH)
                far = min(far, footprint.poly_bottom)
                if polarity == "p":
                    far = min(far, -PCELL_PSD)
                    near = max(near, footprint.band + PCELL_PSD)
            gate_y = up(gate_y)
            self.gate_ys[polarity] = gate_y
            self.far[polarity] = far
            self.near[polarity] = max(near, gate_y + VIA_DEPTH, gate_y + GATE_PAD // 2)
            lows, highs = [], []
            for device in row:
                outline = device.extents()["outline"]
                lows.append(device.g + outline[0])
                highs.append(device.g + outline[1])
            self.span[polarity] = (min(lows), max(highs))

        # Terminals with their gate contacts on the row's line
        self.columns = {"n": {}, "p": {}}
        for polarity, row in self.rows.items():
            for device in row:
                for terminal in self.terminals(device):
                    self.columns[polarity][terminal.x] = terminal

    def gate_y(self, polarity):
        return self.gate_ys[polarity]

    # Nets
    def plan_nets(self):
        """Collect every net's columns, and the order of tracks that a column of two nets asks"""
        self.net_columns = {}
        for polarity in ("n", "p"):
            for terminal in self.columns[polarity].values():
                if terminal.role == "stub":
                    self.net_columns.setdefault(terminal.net, set()).add(terminal.x)

        # Put a net with more than one column or a pin on a track
        self.track_nets = []
        for net, columns in sorted(self.net_columns.items()):
            if len(columns) > 1 or net in self.pins:
                self.track_nets.append(net)
                continue
            x = next(iter(columns))
            ends = [self.columns[polarity].get(x) for polarity in ("n", "p")]
            if not all(end is not None and end.net == net for end in ends):
                raise self.error(f"net {net} reaches a single terminal")

        # Check every pin
        for pin in self.pins:
            if pin not in self.net_columns and pin not in RAILS.values():
                raise self.error(f"pin {pin} is on no terminal")

        # Order the tracks, an NMOS stub under a PMOS stub of another net taking the lower one
        self.below = {net: set() for net in self.track_nets}
        for x, lower in self.columns["n"].items():
            upper = self.columns["p"].get(x)
            if upper is None or upper.net == lower.net:
                continue
            if "cross" in (lower.role, upper.role):
                raise self.error(f"column {x} holds a stub crossing to the other ring and a stub of another net")
            self.below[upper.net].add(lower.net)

    def plan_tracks(self):
        """Give every track net a line, packing nets left to right and bottom up"""
        self.track_span = {}
        for net in self.track_nets:
            low = min(self.net_columns[net]) - STUB_END
            high = max(self.net_columns[net]) + STUB_END
            if high - low < METAL3_MIN_LENGTH:
                middle = (low + high) // 2
                low = down(middle - METAL3_MIN_LENGTH // 2)
                high = up(middle + METAL3_MIN_LENGTH // 2)
            self.track_span[net] = (low, high)
        self.track_line = {}
        waiting = list(self.track_nets)
        line = 0
        while waiting:
            ready = [net for net in waiting if self.below[net] <= set(self.track_line)]
            if not ready:
                raise self.error(f"the tracks of {', '.join(sorted(waiting))} must each lie below another; "
                                 "flip a device or reorder the slots")
            end = None
            for net in sorted(ready, key=lambda net: self.track_span[net]):
                low, high = self.track_span[net]
                if end is None or low - end >= METAL3_SPACE:
                    self.track_line[net] = line
                    end = high
            waiting = [net for net in waiting if net not in self.track_line]
            line += 1
        self.lines = line

    # Rings and well
    def plan_rings(self):
        """Put the ptap ring round the NMOS row, the tracks above it and the PMOS row with its ring above them"""
        left = down(min(self.span["n"][0], self.span["p"][0]) - HOLE_MARGIN)
        right = up(max(self.span["n"][1], self.span["p"][1]) + HOLE_MARGIN)
        self.n_hole = (left, down(self.far["n"] - HOLE_MARGIN), right, up(self.near["n"] + HOLE_MARGIN))
        self.n_ring = (left - RING, self.n_hole[1] - RING, right + RING, self.n_hole[3] + RING)

        # Tracks above the NMOS row
        first = up(self.near["n"] + TRACK_CLEAR)
        self.track_y = {net: first + line * TRACK_PITCH for net, line in self.track_line.items()}
        top = first + (self.lines - 1) * TRACK_PITCH

        # PMOS row above the tracks and clear of the ptap ring and the NWell gaps
        p_edge = max(self.n_ring[3] + 2 * WELL_GAP + RING + HOLE_MARGIN, top + TRACK_CLEAR)
        self.row_p = up(p_edge + self.near["p"])
        self.p_hole = (left, down(self.row_p - self.near["p"] - HOLE_MARGIN), right,
                       up(self.row_p - self.far["p"] + HOLE_MARGIN))
        self.p_ring = (left - RING, self.p_hole[1] - RING, right + RING, self.p_hole[3] + RING)
        self.nwell = (self.p_ring[0] - WELL_GAP, self.p_ring[1] - WELL_GAP,
                      self.p_ring[2] + WELL_GAP, self.p_ring[3] + WELL_GAP)
        self.cell_box = (self.nwell[0], self.n_ring[1] - PSD_TAP, self.nwell[2], self.nwell[3])

        # Bars that straps and crossing stubs land on
        self.strap_y = {"n": self.n_ring[1] + RING // 2, "p": self.local("p", self.p_ring[3] - RING // 2)}
        self.cross_y = {"VSS": self.n_ring[3] - RING // 2, "VDD": self.p_ring[1] + RING // 2}

    def local(self, polarity, y):
        """Map a y between the cell's frame and a row's, both ways"""
        return y if polarity == "n" else self.row_p - y

    # Stubs
    def plan_stubs(self):
        """Plan each column's Metal2 stubs as (x, net, low, high) and the vias at their ends"""
        self.stubs = []
        self.via1s = []
        self.via2s = []
        for x in sorted(set(self.columns["n"]) | set(self.columns["p"])):
            lower, upper = self.columns["n"].get(x), self.columns["p"].get(x)
            segments = []
            if lower is not None and upper is not None and lower.net == upper.net:
                segments.append((lower.net, lower.y - STUB_END, self.local("p", upper.y) + STUB_END))
                if lower.net in self.track_y:
                    self.via2s.append((x, self.track_y[lower.net]))
            else:
                for terminal in (lower, upper):
                    if terminal is None:
                        continue
                    y = self.local(terminal.polarity, terminal.y)
                    if terminal.role == "cross":
                        end = self.cross_y[terminal.net]
                        self.via1s.append((x, end))
                    else:
                        end = self.track_y[terminal.net]
                        self.via2s.append((x, end))
                    if terminal.polarity == "n":
                        segments.append((terminal.net, y - STUB_END, end + STUB_END))
                    else:
                        segments.append((terminal.net, end - STUB_END, y + STUB_END))
            self.check_column(x, segments)
            self.stubs.extend((x, net, low, high) for net, low, high in segments)

    def check_column(self, x, segments):
        """Refuse two stubs of one column that come within the Metal2 space"""
        for (net, low, high), (other, other_low, other_high) in zip(segments, segments[1:]):
            first, second = sorted([(low, high), (other_low, other_high)])
            if second[0] - first[1] < METAL2_SPACE:
                raise self.error(f"the stubs of {net} and {other} in column {x} come within the Metal2 space")

    @property
    def size_um(self):
        x1, y1, x2, y2 = self.cell_box
        return (x2 - x1) / 1000, (y2 - y1) / 1000


class RowDrawing(Drawing):
    """Draws one planned row cell into a new layout"""

    def __init__(self, plan):
        self.plan = plan
        self.implants = []
        super().__init__(plan.name)

    def summary(self):
        width, height = self.plan.size_um
        return f"{width:.2f} x {height:.2f} um"

    def draw(self):
        for row in self.plan.rows.values():
            for device in row:
                self.draw_device(device)
        self.bridge_implant()
        self.draw_stubs()
        self.draw_tracks()
        self.draw_rings()
        return self.layout

    # Shapes in a row's frame
    def row_shape(self, polarity, layer, x1, y1, x2, y2):
        plan = self.plan
        self.shape(layer, box(x1, plan.local(polarity, y1), x2, plan.local(polarity, y2)))

    def row_via(self, polarity, layer, x, y):
        self.via(layer, x, self.plan.local(polarity, y))

    # Devices
    def draw_device(self, device):
        plan, footprint, polarity = self.plan, device.footprint, device.polarity
        pcell = NMOS_PCELL if polarity == "n" else PMOS_PCELL

        # The PCell is symmetric about its Activ's middle, so the PMOS row takes it upright
        y = 0 if polarity == "n" else plan.row_p - footprint.band
        cell = self.place_mos(pcell, device.transistor.size, footprint, device.origin, y)
        if polarity == "p":
            self.implants.append(cell.bbox_per_layer(self.layout.layer(*PSD)).moved(device.origin, y))

        # Run the gate's poly to a contacted pad on the row's gate line
        g, gate_y = device.g, plan.gate_y(polarity)
        half = GATE_PAD // 2
        left, right = device.origin + footprint.gate_left, device.origin + footprint.gate_right
        if footprint.poly_top < gate_y - half:
            self.row_shape(polarity, GATPOLY, max(left, g - half), footprint.poly_top, min(right, g + half),
                           gate_y - half)
        self.row_shape(polarity, GATPOLY, g - half, gate_y - half, g + half, gate_y + half)
        self.contact(g, plan.local(polarity, gate_y))
        self.row_shape(polarity, METAL1, g - VIA_LANDING // 2, gate_y - VIA_REACH, g + VIA_LANDING // 2,
                       gate_y + VIA_DEPTH)
        self.row_via(polarity, VIA1, g, gate_y)

        # Strap each diffusion column to the ring or land it on its stub
        contact_y = footprint.contact_y
        for side, contact in device.contacts.items():
            x = device.g + contact
            if device.roles[side] == "strap":
                self.row_shape(polarity, METAL1, x - STRAP // 2, plan.strap_y[polarity], x + STRAP // 2, contact_y)
                continue
            column = device.g + device.columns[side]
            self.row_shape(polarity, METAL1, min(column - VIA_LANDING // 2, x - STRAP // 2), contact_y - VIA_DEPTH,
                           max(column + VIA_LANDING // 2, x + STRAP // 2), device.landing_top)
            self.row_via(polarity, VIA1, column, contact_y)

    def bridge_implant(self):
        """Join the pSD of two neighbouring PMOS devices that lie closer than the pSD space"""
        implants = sorted(self.implants, key=lambda implant: implant.left)
        for first, second in zip(implants, implants[1:]):
            if 0 < second.left - first.right < PSD_SPACE:
                self.shape(PSD, box(first.right, max(first.bottom, second.bottom),
                                    second.left, min(first.top, second.top)))

    # Metal2 stubs and their vias
    def draw_stubs(self):
        plan = self.plan
        half = STUB // 2
        for x, _, low, high in plan.stubs:
            self.shape(METAL2, box(x - half, low, x + half, high))
        for x, y in plan.via1s:
            self.via(VIA1, x, y)
        for x, y in plan.via2s:
            self.via(VIA2, x, y)

    # Metal3 tracks and their pins
    def draw_tracks(self):
        plan = self.plan
        half = TRACK // 2
        for net, (low, high) in plan.track_span.items():
            y = plan.track_y[net]
            track = box(low, y - half, high, y + half)
            self.shape(METAL3, track)
            if net in plan.pins:
                self.pin(METAL3_PIN, METAL3_TEXT, net, track)

    # Rings and well
    def draw_rings(self):
        plan = self.plan
        self.tap_ring(plan.n_ring, "n")
        self.tap_ring(plan.p_ring, "p")
        self.shape(NWELL, box(*plan.nwell))
        for polarity, bottom_bar in (("n", True), ("p", False)):
            net = RAILS[polarity]
            if net in plan.pins:
                self.rail_pin(plan.n_ring if polarity == "n" else plan.p_ring, net, bottom_bar)
