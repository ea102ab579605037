"""Matched pair layout"""

from currentmode import pattern
from currentmode.layout.helpers import LayoutError
from currentmode.layout.mirror import MIN_TRACKS, TRUNK_PITCH, ArrayPlan, MirrorLayout, RouteError, smallest_plan


class PairPlan(ArrayPlan):
    """An ABBA array whose two gates each take a bus and a trunk to the top edge"""

    def __init__(self, record, placement, tracks=MIN_TRACKS):
        super().__init__(record, placement, tracks, gate_nets=[record.gates[device] for device in record.devices])

        # Every column must be one device, since its gate poly runs through all rows
        self.column_gate = []
        grid = placement.slot_units()
        for column in range(placement.columns):
            devices = {grid[row][column].device for row in range(placement.rows) if grid[row][column]}
            if len(devices) != 1:
                raise LayoutError(f"{record.name}: column {column} holds {len(devices)} devices")
            self.column_gate.append(record.gates[devices.pop()])

    def route(self):
        super().route()

        # Gate trunks on free positions, as near the middle as they go
        middle = (self.array_left + self.array_right) // 2
        free = sorted(self.free_positions, key=lambda x: abs(x - middle))
        self.gate_trunks = {}
        for net in self.gate_nets:
            if not free:
                raise RouteError(f"{self.record.name}: no trunk position left for {net}")
            chosen = free[0]
            self.gate_trunks[net] = chosen
            free = [x for x in free if abs(x - chosen) >= TRUNK_PITCH]


def best_pair_plan(record):
    """Return the smallest routable pair plan over every row count"""
    placements = ((rows, pattern.place_pair(record, rows)) for rows in pattern.pair_rows(record))
    return smallest_plan(record, placements, PairPlan)


class PairLayout(MirrorLayout):
    """Draws one pair record: the mirror's array with a gate bus and pin a device"""

    def __init__(self, record, plan=None):
        super().__init__(record, plan or best_pair_plan(record))

    def draw_diode(self):
        """Take each gate bus up to a pin at the top edge, in place of the mirror's diode"""
        plan = self.plan
        for net, bus in zip(plan.gate_nets, plan.gate_buses):
            self.raise_bus(plan.gate_trunks[net], bus, net)

