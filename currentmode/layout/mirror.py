"""Mirror layout"""

from dataclasses import dataclass, field
from pathlib import Path

from currentmode import pattern
from currentmode import records as cellrecords
from currentmode.kit import (
    ACTIV, ACTIV_SPACE, CONTACT, CONTACT_ACTIV, CONTACT_GATE, GATPOLY, METAL1, METAL1_PIN, METAL1_SPACE,
    METAL1_TEXT, METAL2, METAL2_MIN_LENGTH, METAL2_SPACE, METAL2_WIDTH, METAL3, METAL3_PIN, METAL3_TEXT,
    METAL3_WIDTH, NWELL, NWELL_TAP, POLY_ACTIV, POLY_ENDCAP, POLY_OVER_CONTACT, POLY_SPACE, PSD, PSD_TAP,
    VIA, VIA1, VIA2, VIA_ENDCAP,
)
from currentmode.layout.helpers import (
    RING, RING_METAL_INSET, STRIPE, Drawing, LayoutError, box, um, write_gds,
)

# The units are drawn from the kit's layers rather than its PCells. A PCell
# contacts every diffusion, so series units could not share an uncontacted
# inner node. The ring is built from the kit's ptap1 and ntap1 PCells, and an
# ntap1 must be 1 um wide to pass NBL.a.

# Diffusion columns between gates, nm
END = CONTACT_GATE + CONTACT + CONTACT_ACTIV            # contacted island end
SHARED = 2 * CONTACT_GATE + CONTACT                     # contacted shared node
BREAK = 2 * END + ACTIV_SPACE                           # two island ends and their gap

# Every column holds a contact in the dummy rows, so an inner node of a chain
# is as wide as a shared one. Its diffusion stays uncontacted in the unit rows.
# An end column, where a row's units stop beside an empty slot, is as wide as
# a break. The last unit's island then ends as far from the empty slot's poly
# as an outer unit's island from its dummy gate, so both see the same surroundings.
COLUMN_WIDTH = {"inner": SHARED, "shared": SHARED, "break": BREAK, "end": BREAK, "none": BREAK}

# Array plan, nm
MIN_ROW_GAP = 300
DUMMY_WIDTH = 300
DUMMY_LENGTH = 500
STRIPE_INSET = 20         # Metal1 stripe ends inside the diffusion
TRACK = METAL2_WIDTH        # Metal2 track
TRACK_PITCH = 420
MIN_TRACKS = 2
MAX_TRACKS = 4
TRUNK = METAL3_WIDTH        # Metal3 trunk
TRUNK_PITCH = 420
TRUNK_CLEARANCE = 300     # trunks keep their Via2 clear of the Via1 columns
STUB_END = VIA // 2 + VIA_ENDCAP                        # Metal2 beyond a via centre
STUB_SPACE = METAL2_SPACE
STUB_MIN = METAL2_MIN_LENGTH  # Metal2 stub at the track width
DIODE_OFFSET = 450        # Via1 beside the reference's Via2 on the gate bus
GATE_BUS = CONTACT + 2 * VIA_ENDCAP                     # gate bus above the top row's stripes
GATE_CONTACT_PITCH = 720

# The dummy rows have their own poly, a comb of fingers over the unit columns
# joined by a bar beyond the row and tied to the supply, so that every dummy
# is shorted and LVS drops it. The bottom bar carries the contacts.
BOTTOM_DUMMY_HIGH = POLY_ENDCAP + POLY_SPACE + POLY_ENDCAP  # below the bottom unit row
TOP_BAR = 200
BOTTOM_BAR = CONTACT + 2 * POLY_OVER_CONTACT           # one contact row
RING_MARGIN = 100         # taken beyond every spacing rule of the ring
NWELL_MARGIN = 60
PIN = 400

# Greatest ratio of a cell's long side to its short side in the search over
# array shapes, so that a long strip of units, awkward to place in the tree,
# never wins on area alone. It must admit pair_p, whose two-unit devices allow
# only a single row, and 8 leaves a margin above that shape.
ASPECT_LIMIT = 8.0


class RouteError(LayoutError):
    """An array shape whose nets do not fit on the tracks"""


@dataclass
class Site:
    """A contacted diffusion column of one row, on its net"""

    row: int
    x: int
    net: str


@dataclass
class Stub:
    net: str
    row: int
    left: int
    right: int
    track: int = -1
    xs: list = field(default_factory=list)


@dataclass
class Trunk:
    net: str
    x: int
    low: int = 0
    high: int = 0


class ArrayPlan:
    """Coordinates of one placement, and its routes"""

    def __init__(self, record, placement, tracks=MIN_TRACKS, gate_nets=("gate",)):
        self.record = record
        self.tracks = tracks
        self.placement = placement
        self.gate_nets = list(gate_nets)
        self.column_gate = [self.gate_nets[0]] * placement.columns
        size = record.size(record.devices[0])
        self.width = um(size.unit_width_um)
        self.length = um(size.unit_length_um)
        self.rows, self.columns = placement.rows, placement.columns
        self.junctions = [placement.junctions(row) for row in range(self.rows)]
        self.plan_columns()
        self.plan_rows()
        self.plan_ring()
        self.plan_sites()

    # Horizontal plan
    def plan_columns(self):
        columns = self.columns
        widths = [0] * (columns + 1)
        for k in range(1, columns):
            widths[k] = max(COLUMN_WIDTH[line[k].kind] for line in self.junctions)

        # Mirror the widths so that the gates lie point-symmetrically
        for k in range(1, columns):
            widths[k] = widths[columns - k] = max(widths[k], widths[columns - k])
        self.column_widths = widths
        self.gate_left = []
        x = 0
        for column in range(columns):
            if column:
                x += widths[column]
            self.gate_left.append(x)
            x += self.length
        self.array_left = 0
        self.array_right = x
        self.dummy_left = -BREAK - DUMMY_LENGTH
        self.dummy_right = self.array_right + BREAK
        self.outer_left = self.dummy_left - END
        self.outer_right = self.dummy_right + DUMMY_LENGTH + END

    def column_middle(self, k):
        """Middle of contact column k, dummy columns included"""
        if k == 0:
            return -BREAK // 2
        if k == self.columns:
            return self.array_right + BREAK // 2
        return self.gate_left[k] - self.column_widths[k] // 2

    # Vertical plan
    def plan_rows(self):
        # Widen the row gap until the Metal1 stripes, which reach into it, hold the tracks
        width = self.width
        gap = MIN_ROW_GAP
        while (width + gap - METAL1_SPACE - 2 * STUB_END) // TRACK_PITCH + 1 < self.tracks:
            gap += 10
        self.row_gap = gap
        self.reach = (gap - METAL1_SPACE) // 2
        count = (width + 2 * self.reach - 2 * STUB_END) // TRACK_PITCH + 1
        spare = (width + 2 * self.reach - 2 * STUB_END - (count - 1) * TRACK_PITCH) // 2 // 5 * 5
        self.track_offsets = [-self.reach + STUB_END + spare + index * TRACK_PITCH for index in range(count)]

        # Unit rows from the bottom, row 0 on top
        pitch = width + gap
        self.row_bottom = [(self.rows - 1 - row) * pitch for row in range(self.rows)]
        top = self.row_bottom[0] + width

        # Gate buses and gate contacts above the top row, Cnt.e kept by the stripe reach
        bus_low = top + self.reach + METAL1_SPACE
        self.gate_buses = []
        self.gate_contact_ys = []
        for _ in self.gate_nets:
            self.gate_buses.append((bus_low, bus_low + GATE_BUS))
            self.gate_contact_ys.append(bus_low + VIA_ENDCAP + CONTACT // 2)
            bus_low += GATE_BUS + METAL1_SPACE
        self.gate_bus = self.gate_buses[0]
        self.gate_contact_y = self.gate_contact_ys[0]
        self.poly_top = self.gate_buses[-1][0] + VIA_ENDCAP + CONTACT + POLY_OVER_CONTACT

        # Dummy rows with their comb bars
        top_low = self.poly_top + POLY_SPACE + POLY_ENDCAP
        bottom_high = -max(BOTTOM_DUMMY_HIGH, self.reach + METAL1_SPACE + STRIPE_INSET)
        self.top_dummy = (top_low, top_low + DUMMY_WIDTH)
        self.bottom_dummy = (bottom_high - DUMMY_WIDTH, bottom_high)
        self.top_bar = (self.top_dummy[1] + POLY_ENDCAP, self.top_dummy[1] + POLY_ENDCAP + TOP_BAR)
        self.bottom_bar = (self.bottom_dummy[0] - POLY_ENDCAP - BOTTOM_BAR, self.bottom_dummy[0] - POLY_ENDCAP)

    def bottom_contact_y(self):
        return (self.bottom_bar[0] + self.bottom_bar[1]) // 2

    def track_y(self, row, track):
        return self.row_bottom[row] + self.track_offsets[track]

    # Ring
    def plan_ring(self):
        ring_top = self.top_bar[1] + POLY_ACTIV + RING_MARGIN
        pad_low = self.bottom_contact_y() - CONTACT // 2 - VIA_ENDCAP
        ring_bottom = min(self.bottom_bar[0] - POLY_ACTIV, pad_low - METAL1_SPACE + RING_METAL_INSET) - RING_MARGIN
        self.hole = (self.outer_left - ACTIV_SPACE - RING_MARGIN, ring_bottom,
                     self.outer_right + ACTIV_SPACE + RING_MARGIN, ring_top)
        left, bottom, right, top = self.hole
        self.ring_box = (left - RING, bottom - RING, right + RING, top + RING)
        grow = NWELL_TAP + NWELL_MARGIN if self.record.polarity == "p" else PSD_TAP
        x1, y1, x2, y2 = self.ring_box
        self.cell_box = (x1 - grow, y1 - grow, x2 + grow, y2 + grow)

    @property
    def pin_nets(self):
        """Nets with a pin on a trunk: every drain, and a source that is not the supply"""
        nets = list(self.record.devices)
        if self.record.source != self.record.supply:
            nets.append(self.record.source)
        return nets

    @property
    def area_nm2(self):
        x1, y1, x2, y2 = self.cell_box
        return (x2 - x1) * (y2 - y1)

    @property
    def aspect(self):
        x1, y1, x2, y2 = self.cell_box
        return max(x2 - x1, y2 - y1) / min(x2 - x1, y2 - y1)

    # Contacted sites of the unit rows
    def plan_sites(self):
        self.sites = []
        self.islands = []
        for row in range(self.rows):
            line = self.junctions[row]
            start = None
            for k, junction in enumerate(line):
                left_end = self.gate_left[k - 1] + self.length if k > 0 else None
                right_start = self.gate_left[k] if k < self.columns else None
                if junction.kind in ("shared",):
                    self.sites.append(Site(row, self.column_middle(k), junction.left))
                if junction.kind in ("break", "end"):
                    if junction.left is not None:
                        self.sites.append(Site(row, left_end + CONTACT_GATE + CONTACT // 2, junction.left))
                        self.islands.append((row, start, left_end + END))
                    if junction.right is not None:
                        self.sites.append(Site(row, right_start - CONTACT_GATE - CONTACT // 2, junction.right))
                        start = right_start - END

    # Routing
    def route(self):
        supply = self.record.supply
        by_net = {}
        for site in self.sites:
            by_net.setdefault(site.net, []).append(site)

        # Rows that carry a supply track
        self.supply_rows = sorted({site.row for site in by_net.get(supply, [])})
        self.supply_track = {row: len(self.track_offsets) // 2 for row in self.supply_rows}

        # Trunk positions on a half pitch, clear of every contact column
        columns = sorted({site.x for site in self.sites})
        positions = []
        x = self.array_left + TRUNK // 2
        while x <= self.array_right - TRUNK // 2:
            if all(abs(x - column) >= TRUNK_CLEARANCE for column in columns):
                positions.append(x)
            x += TRUNK_PITCH // 2
        load = {}
        for site in self.sites:
            load[site.row] = load.get(site.row, 0) + 1

        # Choose a trunk for each net that leaves its row or has a pin, weighting busy rows
        self.trunks = {}
        free = set(positions)
        pins = set(self.pin_nets)
        nets = [net for net in by_net if net != supply]
        if pins - set(nets):
            raise LayoutError(f"{self.record.name}: {', '.join(sorted(pins - set(nets)))} has no contact")
        nets.sort(key=lambda net: min(site.x for site in by_net[net]) - max(site.x for site in by_net[net]))
        for net in nets:
            sites = by_net[net]
            if net not in pins and len({site.row for site in sites}) == 1:
                continue
            if not free:
                raise RouteError(f"{self.record.name}: no trunk position left for {net}")

            def cost(x):
                return sum(load[site.row] * abs(site.x - x) for site in sites)

            chosen = min(sorted(free), key=cost)
            free = {x for x in free if abs(x - chosen) >= TRUNK_PITCH}
            self.trunks[net] = Trunk(net, chosen)
        self.free_positions = sorted(free)

        # Stubs, one a net and row, at least the Metal2 minimum area long
        stubs = {}
        for net in nets:
            trunk = self.trunks.get(net)
            for site in by_net[net]:
                anchor = trunk.x if trunk else site.x
                stub = stubs.setdefault((net, site.row), Stub(net, site.row, anchor, anchor))
                stub.left = min(stub.left, site.x)
                stub.right = max(stub.right, site.x)
                stub.xs.append(site.x)
        for stub in stubs.values():
            short = STUB_MIN - (stub.right - stub.left + 2 * STUB_END)
            if short > 0:
                stub.left -= (short + 9) // 10 * 5
                stub.right += (short + 9) // 10 * 5

        # Assign tracks row by row, longest stubs first
        self.stubs = list(stubs.values())
        for row in range(self.rows):
            taken = {index: [] for index in range(len(self.track_offsets))}
            if row in self.supply_track:
                taken[self.supply_track[row]] = None
            for stub in sorted((stub for stub in self.stubs if stub.row == row), key=lambda item: item.left - item.right):
                low, high = stub.left - STUB_END, stub.right + STUB_END
                for index, spans in taken.items():
                    if spans is None:
                        continue
                    if all(low >= other_high + STUB_SPACE or high <= other_low - STUB_SPACE for other_low, other_high in spans):
                        spans.append((low, high))
                        stub.track = index
                        break
                else:
                    raise RouteError(f"{self.record.name}: row {row} has no free track for {stub.net}")

        # Trunk extents
        for net, trunk in self.trunks.items():
            ys = [self.track_y(stub.row, stub.track) for stub in self.stubs if stub.net == net]
            trunk.low = min(ys) - STUB_END
            trunk.high = self.ring_box[3] if net in pins else max(ys) + STUB_END


def smallest_plan(record, placements, plan_class=ArrayPlan):
    """Return the routable plan of least cell area within the aspect limit

    placements yields (rows, placement) pairs, or a PatternError as the
    placement for a shape that cannot be placed. Plans are sized before they
    are routed, and routed from the smallest up, so the first that routes is
    the best.
    """
    sized = []
    reasons = []
    for rows, placement in placements:
        if isinstance(placement, pattern.PatternError):
            reasons.append(str(placement))
            continue
        for tracks in range(MIN_TRACKS, MAX_TRACKS + 1):
            plan = plan_class(record, placement, tracks)
            if plan.aspect <= ASPECT_LIMIT:
                sized.append(((plan.area_nm2, plan.aspect, tracks, rows), plan))
    for _, plan in sorted(sized, key=lambda item: item[0]):
        try:
            plan.route()
        except RouteError as error:
            reasons.append(str(error))
            continue
        return plan
    detail = reasons[-1] if reasons else "no array shape fits"
    raise LayoutError(f"{record.name}: no array shape can be placed and routed ({detail})")


def mirror_placements(record):
    """Yield (rows, placement) for every candidate shape of a mirror"""
    for rows, columns in pattern.candidate_shapes(record):
        try:
            yield rows, pattern.place(record, columns, rows)
        except pattern.PatternError as error:
            yield rows, error


def best_plan(record):
    return smallest_plan(record, mirror_placements(record))


class MirrorLayout(Drawing):
    """Draws one mirror record into a new layout"""

    def __init__(self, record, plan=None):
        self.record = record
        self.plan = plan or best_plan(record)
        super().__init__(record.name)

    def summary(self):
        """Return the array shape and the cell size, for the progress line"""
        plan = self.plan
        width = (plan.cell_box[2] - plan.cell_box[0]) / 1000
        height = (plan.cell_box[3] - plan.cell_box[1]) / 1000
        return f"{plan.rows} x {plan.columns} slots, {width:.2f} x {height:.2f} um"

    def draw(self):
        self.draw_units()
        self.draw_dummies()
        self.draw_gates()
        self.draw_routes()
        self.draw_diode()
        self.draw_ring()
        self.draw_well()
        return self.layout

    # Unit rows
    def draw_units(self):
        plan = self.plan
        for row, start, end in plan.islands:
            low = plan.row_bottom[row]
            self.shape(ACTIV, box(start, low, end, low + plan.width))
        for site in plan.sites:
            low = plan.row_bottom[site.row]
            self.contact_column(site.x, low, low + plan.width, plan.reach)

    # Dummy columns, dummy rows and their ties to the ring
    def draw_dummies(self):
        plan = self.plan
        ring_metal_left = plan.hole[0] - RING + RING_METAL_INSET
        ring_metal_right = plan.hole[2] + RING - RING_METAL_INSET

        # Dummy islands at both ends of every unit row
        for row in range(plan.rows):
            low = plan.row_bottom[row]
            high = low + plan.width
            for gate in (plan.dummy_left, plan.dummy_right):
                outer_x = gate - CONTACT_GATE - CONTACT // 2
                inner_x = gate + DUMMY_LENGTH + CONTACT_GATE + CONTACT // 2
                self.shape(ACTIV, box(gate - END, low, gate + DUMMY_LENGTH + END, high))
                self.contact_column(outer_x, low, high, plan.reach)
                self.contact_column(inner_x, low, high, plan.reach)

        # Tie the dummy islands of all rows to the ring with one plate a side.
        # A plate for each row would face the next one across the row gap at
        # 0.18 um, short of the 0.22 um that M1.e asks beside a wide line.
        plate_low = plan.row_bottom[-1] - plan.reach
        plate_high = plan.row_bottom[0] + plan.width + plan.reach
        left_far = plan.dummy_left + DUMMY_LENGTH + CONTACT_GATE + CONTACT // 2 + STRIPE // 2
        right_far = plan.dummy_right - CONTACT_GATE - CONTACT // 2 - STRIPE // 2
        self.shape(METAL1, box(ring_metal_left, plate_low, left_far, plate_high))
        self.shape(METAL1, box(right_far, plate_low, ring_metal_right, plate_high))

        # Dummy rows across the whole array, contacted in every column
        middles = [plan.column_middle(k) for k in range(plan.columns + 1)]
        middles += [plan.dummy_left - CONTACT_GATE - CONTACT // 2]
        middles += [plan.dummy_right + DUMMY_LENGTH + CONTACT_GATE + CONTACT // 2]
        for low, high in (plan.top_dummy, plan.bottom_dummy):
            self.shape(ACTIV, box(plan.outer_left, low, plan.outer_right, high))
            for x in middles:
                self.contact(x, (low + high) // 2)
            self.shape(METAL1, box(ring_metal_left, low + STRIPE_INSET, ring_metal_right, high - STRIPE_INSET))

        # Dummy gates, the end columns and the combs over the dummy rows
        for gate in (plan.dummy_left, plan.dummy_right):
            self.shape(GATPOLY, box(gate, plan.bottom_bar[0], gate + DUMMY_LENGTH, plan.top_bar[1]))
        for low, high in (plan.top_bar, plan.bottom_bar):
            self.shape(GATPOLY, box(plan.dummy_left, low, plan.dummy_right + DUMMY_LENGTH, high))
        for left in plan.gate_left:
            self.shape(GATPOLY, box(left, plan.top_dummy[0] - POLY_ENDCAP, left + plan.length, plan.top_bar[0]))
            self.shape(GATPOLY, box(left, plan.bottom_bar[1], left + plan.length, plan.bottom_dummy[1] + POLY_ENDCAP))

        # Tie the bottom bar to the bottom dummy row at both dummy columns
        y = plan.bottom_contact_y()
        half = CONTACT // 2 + VIA_ENDCAP
        for gate in (plan.dummy_left, plan.dummy_right):
            middle = gate + DUMMY_LENGTH // 2
            self.contact(middle, y)
            self.shape(METAL1, box(middle - half, y - half, middle + half, plan.bottom_dummy[0] + STRIPE_INSET + 50))

    # Unit gates and the gate buses
    def draw_gates(self):
        """Draw every column's poly with contacts on its own gate's bus"""
        plan = self.plan
        low = -POLY_ENDCAP
        for left, gate in zip(plan.gate_left, plan.column_gate):
            self.shape(GATPOLY, box(left, low, left + plan.length, plan.poly_top))
            span = plan.length - 2 * CONTACT_ACTIV - CONTACT
            count = span // GATE_CONTACT_PITCH + 1
            step = span // max(1, count - 1) // 5 * 5 if count > 1 else 0
            first = left + CONTACT_ACTIV + CONTACT // 2 + (span - step * (count - 1)) // 2 // 5 * 5
            y = plan.gate_contact_ys[plan.gate_nets.index(gate)]
            for index in range(count):
                self.contact(first + index * step, y)
        for low, high in plan.gate_buses:
            self.shape(METAL1, box(plan.array_left, low, plan.array_right, high))

    # Metal2 tracks, Metal3 trunks and pins
    def draw_routes(self):
        plan = self.plan
        supply = self.record.supply
        half = TRACK // 2

        # Supply tracks from dummy island to dummy island
        left_x = plan.dummy_left + DUMMY_LENGTH // 2
        right_x = plan.dummy_right + DUMMY_LENGTH // 2
        for row, track in plan.supply_track.items():
            y = plan.track_y(row, track)
            self.shape(METAL2, box(left_x - STUB_END, y - half, right_x + STUB_END, y + half))
            for x in [left_x, right_x] + [site.x for site in plan.sites if site.row == row and site.net == supply]:
                self.via(VIA1, x, y)

        # Stubs from each site to its net's trunk
        for stub in plan.stubs:
            y = plan.track_y(stub.row, stub.track)
            self.shape(METAL2, box(stub.left - STUB_END, y - half, stub.right + STUB_END, y + half))
            for x in stub.xs:
                self.via(VIA1, x, y)
            if stub.net in plan.trunks:
                self.via(VIA2, plan.trunks[stub.net].x, y)

        # Trunks, with pins at the top edge
        for net, trunk in plan.trunks.items():
            self.shape(METAL3, box(trunk.x - TRUNK // 2, trunk.low, trunk.x + TRUNK // 2, trunk.high))
            if net in plan.pin_nets:
                pin = box(trunk.x - TRUNK // 2, trunk.high - PIN, trunk.x + TRUNK // 2, trunk.high)
                self.pin(METAL3_PIN, METAL3_TEXT, net, pin)

    def draw_diode(self):
        """Join the reference drain to the gate bus, or raise the bus to its own pin G"""
        plan = self.plan
        if self.record.gate_line:
            self.raise_bus(self.gate_pin_x(), plan.gate_bus, self.record.gate)
            return
        trunk = plan.trunks[self.record.devices[0]]
        self.step_to_trunk(trunk.x, (plan.gate_bus[0] + plan.gate_bus[1]) // 2)

    def step_to_trunk(self, x, y):
        """Join a gate bus at y to the trunk at x, the bus's Via1 beside the trunk's Via2 towards the middle"""
        plan = self.plan
        half = TRACK // 2
        sign = 1 if x < (plan.array_left + plan.array_right) // 2 else -1
        offset = sign * DIODE_OFFSET
        self.shape(METAL2, box(x - sign * STUB_END, y - half, x + offset + sign * STUB_END, y + half))
        self.via(VIA2, x, y)
        self.via(VIA1, x + offset, y)

    def raise_bus(self, x, bus, net):
        """Take one gate bus up a trunk at x to the pin of net at the top edge"""
        plan = self.plan
        y = (bus[0] + bus[1]) // 2
        self.step_to_trunk(x, y)
        top = plan.ring_box[3]
        self.shape(METAL3, box(x - TRUNK // 2, y - STUB_END, x + TRUNK // 2, top))
        self.pin(METAL3_PIN, METAL3_TEXT, net, box(x - TRUNK // 2, top - PIN, x + TRUNK // 2, top))

    def gate_pin_x(self):
        """Return the free trunk position nearest the middle, which carries the gate line's pin"""
        plan = self.plan
        middle = (plan.array_left + plan.array_right) // 2
        free = [x for x in plan.free_positions
                if plan.array_left + STUB_END <= x - DIODE_OFFSET and x + DIODE_OFFSET <= plan.array_right - STUB_END]
        if not free:
            raise LayoutError(f"{self.record.name}: no free trunk position is left for the gate line")
        return min(free, key=lambda position: abs(position - middle))

    def draw_ring(self):
        """Draw the tap ring around the array, with the supply pin on its bottom bar"""
        plan = self.plan
        self.tap_ring(plan.ring_box, self.record.polarity)
        outer_left, outer_bottom, outer_right, outer_top = plan.ring_box
        bottom = plan.hole[1]

        # Supply pin on the bottom bar
        pin = box(outer_right - RING - 2 * PIN, outer_bottom + RING_METAL_INSET, outer_right - RING, bottom - RING_METAL_INSET)
        self.pin(METAL1_PIN, METAL1_TEXT, self.record.supply, pin)

    def draw_well(self):
        """Draw the NWell and the pSD implant of a PMOS array"""
        if self.record.polarity != "p":
            return
        left, bottom, right, top = self.plan.hole
        self.shape(NWELL, box(*self.plan.cell_box))
        self.shape(PSD, box(left + PSD_TAP, bottom + PSD_TAP, right - PSD_TAP, top - PSD_TAP))


def generate(record, out_folder):
    """Validate one record, draw it and write CELL.gds"""
    cellrecords.validate(record)
    layout = MirrorLayout(record).draw()
    return write_gds(layout, Path(out_folder) / f"{record.name}.gds")
