"""Common-centroid unit placement"""

from dataclasses import dataclass


class PatternError(ValueError):
    """A placement that cannot be made"""


@dataclass(frozen=True)
class Unit:
    """One unit device: its device, its chain and its place in the chain (1 = supply side)"""

    device: str
    chain: int
    index: int


@dataclass
class Segment:
    """Units that abut in one row, and the net at each of their junctions

    nets[j] lies left of units[j] and nets[-1] right of the last unit.
    contacted[j] tells whether junction j carries contacts; the inner nodes of
    a chain do not, so series units share their inner diffusion.
    """

    units: list
    nets: list
    contacted: list

    def flipped(self):
        return Segment(self.units[::-1], self.nets[::-1], self.contacted[::-1])

    def __len__(self):
        return len(self.units)


@dataclass(frozen=True)
class Junction:
    """The diffusion between slot k-1 and slot k of one row

    kind is none (no unit on either side), end (a unit on one side only),
    inner (an uncontacted node inside a segment), shared (one contacted net on
    both sides) or break (two islands, each with its own contacted end).
    """

    kind: str
    left: object = None
    right: object = None


def inner_net(device, chain, index):
    return f"{device}.{chain}.{index}"


def chain_nets(device, chain, series, supply):
    """Nets along one chain from the supply to the drain"""
    return [supply] + [inner_net(device, chain, index) for index in range(1, series)] + [device]


def run(device, chain, series, supply, forward=True):
    """One whole chain as a run of units, supply side first when forward"""
    units = [Unit(device, chain, index) for index in range(1, series + 1)]
    nets = chain_nets(device, chain, series, supply)
    if not forward:
        units, nets = units[::-1], nets[::-1]
    contacted = [True] + [False] * (series - 1) + [True]
    return units, nets, contacted


def chains_run(device, chains, series, supply, first_forward):
    """Whole chains as one run, alternately reversed so that neighbours share a node"""
    units, nets, contacted = [], [], []
    for offset, chain in enumerate(chains):
        forward = first_forward if offset % 2 == 0 else not first_forward
        chain_units, chain_nets_, chain_contacts = run(device, chain, series, supply, forward=forward)
        units += chain_units
        if nets:
            chain_nets_, chain_contacts = chain_nets_[1:], chain_contacts[1:]
        nets += chain_nets_
        contacted += chain_contacts
    return units, nets, contacted


def device_segments(device, size, supply):
    """Split one device into two segments that the array places point-symmetrically

    A device of one chain splits the chain at its middle node, which the
    layout joins by metal. A device of 2k chains gives k whole chains to
    each segment, drain and source shared alternately between the chains.
    """
    parallel, series = size.parallel, size.series
    if parallel == 1:
        if series % 2:
            raise PatternError(f"{device}: one chain of {series} units cannot be split in two halves")
        half = series // 2
        nets = chain_nets(device, 1, series, supply)
        units = [Unit(device, 1, index) for index in range(1, series + 1)]
        contacted = [True] + [False] * (half - 1) + [True]
        first = Segment(units[:half], nets[:half + 1], list(contacted))
        second = Segment(units[half:], nets[half:], list(contacted))
        return first, second
    if parallel % 2:
        raise PatternError(f"{device}: {parallel} chains cannot be split in two equal halves")

    # Whole chains, alternately reversed so that neighbours share a node
    halves = []
    for start in (1, parallel // 2 + 1):
        chains = range(start, start + parallel // 2)
        halves.append(Segment(*chains_run(device, chains, series, supply, first_forward=False)))
    return tuple(halves)


@dataclass
class Placement:
    """Segments placed in rows of slots; row 0 is the top row"""

    rows: int
    columns: int
    pieces: list  # per row, a list of (first slot, Segment)

    def slot_units(self):
        """Return the rows x columns grid of units, None where a slot is empty"""
        grid = [[None] * self.columns for _ in range(self.rows)]
        for row, pieces in enumerate(self.pieces):
            for start, segment in pieces:
                for offset, unit in enumerate(segment.units):
                    grid[row][start + offset] = unit
        return grid

    def junctions(self, row):
        """Return the C + 1 junctions of one row"""
        owner = [None] * self.columns
        for start, segment in self.pieces[row]:
            for offset in range(len(segment)):
                owner[start + offset] = (start, segment)
        result = []
        for k in range(self.columns + 1):
            left = owner[k - 1] if k > 0 else None
            right = owner[k] if k < self.columns else None
            if left is None and right is None:
                result.append(Junction("none"))
            elif left is None or right is None:
                start, segment = left or right
                net = segment.nets[k - start] if right is None else segment.nets[k - start]
                result.append(Junction("end", net if left else None, net if right else None))
            elif left[1] is right[1]:
                start, segment = left
                net = segment.nets[k - start]
                result.append(Junction("shared" if segment.contacted[k - start] else "inner", net, net))
            else:
                left_net = left[1].nets[-1]
                right_net = right[1].nets[0]
                if left_net != right_net:
                    result.append(Junction("break", left_net, right_net))
                elif left[1].units[-1].device == right[1].units[0].device and left_net not in (left[1].units[-1].device,):
                    # Two halves of one chain meet, so their middle node needs no contact
                    chain_inner = left[1].units[-1].chain == right[1].units[0].chain
                    result.append(Junction("inner" if chain_inner else "shared", left_net, right_net))
                else:
                    result.append(Junction("shared", left_net, right_net))
        return result


def order_devices(record):
    """Devices in the order they are placed, the reference first"""
    return list(record.devices)


def place(record, columns, rows):
    """Place every device's two segments point-symmetrically in rows x columns slots

    A segment at row r, slots s to s + h - 1 has its partner at row R - 1 - r,
    slots C - s - h to C - 1 - s, so every device's units average to the
    array's centre. The centre row of an odd count holds both segments of a
    device, in its left and right halves. Rows are filled from the centre
    outward.
    """
    if rows < 1 or columns < 1:
        raise PatternError(f"no array of {rows} x {columns} slots")
    pieces = [[] for _ in range(rows)]
    used = [0] * rows
    centre = rows // 2 if rows % 2 else None
    upper = list(range(rows // 2 - 1, -1, -1))

    for device in order_devices(record):
        first, second = device_segments(device, record.size(device), record.source)
        length = len(first)
        placed = False

        # Centre row, left half
        if centre is not None and used[centre] + length <= columns // 2:
            start = used[centre]
            pieces[centre].append((start, first))
            pieces[centre].append((columns - start - length, second))
            used[centre] += length
            placed = True

        # Upper rows, each with its mirror row
        if not placed:
            for row in upper:
                if used[row] + length <= columns:
                    start = used[row]
                    pieces[row].append((start, first))
                    pieces[rows - 1 - row].append((columns - start - length, second))
                    used[row] += length
                    placed = True
                    break
        if not placed:
            raise PatternError(f"{record.name}: {device} does not fit in {rows} x {columns} slots")

    # Refuse empty rows and columns
    placement = Placement(rows, columns, [sorted(row, key=lambda piece: piece[0]) for row in pieces])
    grid = placement.slot_units()
    if any(all(unit is None for unit in line) for line in grid):
        raise PatternError(f"{record.name}: a row of {rows} x {columns} slots stays empty")
    if any(all(grid[row][column] is None for row in range(rows)) for column in range(columns)):
        raise PatternError(f"{record.name}: a column of {rows} x {columns} slots stays empty")

    orient(placement, record.supply)
    return placement


def device_run(device, size, source):
    """Every unit of one device as one run, supply side first"""
    return chains_run(device, range(1, size.parallel + 1), size.series, source, first_forward=True)


def pair_rows(record):
    """Row counts that split each device of a pair into whole pieces a row and side"""
    half = record.device.units // 2
    return [rows for rows in range(1, half + 1) if half % rows == 0]


def place_pair(record, rows):
    """Place a pair in rows of ABBA, every column one device through all rows

    Each device is cut into 2 x rows pieces along its run of units. Row r
    holds pieces 2r + 1 and 2r + 2 of each device, A in the outer quarters
    and B in the inner ones, so both devices fill point-symmetric slots and
    share one centroid. The cuts are contacted nodes joined by metal, except
    where B's two pieces of a row abut and share their node.
    """
    if rows not in pair_rows(record):
        raise PatternError(f"{record.name}: {record.device.units} units a device do not split into {rows} rows")
    size = record.device
    group = size.units // (2 * rows)
    columns = 4 * group
    first_device, second_device = record.devices
    pieces = [[] for _ in range(rows)]
    for device, starts in ((first_device, (0, 3 * group)), (second_device, (group, 2 * group))):
        units, nets, contacted = device_run(device, size, record.source)
        for row in range(rows):
            for side, start in enumerate(starts):
                first = (2 * row + side) * group
                segment = Segment(units[first:first + group], nets[first:first + group + 1],
                                  [True] + contacted[first + 1:first + group] + [True])
                pieces[row].append((start, segment))
    placement = Placement(rows, columns, [sorted(row, key=lambda piece: piece[0]) for row in pieces])
    orient(placement, record.source)
    return placement


def orient(placement, supply):
    """Flip segments so that the most neighbours share a net

    A dynamic programme over each row picks one of the two orientations of
    every segment, counting a shared junction between touching neighbours.
    On a tie a segment keeps the orientation it was placed in.
    """
    for pieces in placement.pieces:
        if not pieces:
            continue

        # Best share count ending in each orientation
        options = [(segment, segment.flipped()) for _, segment in pieces]
        best = [(0, None), (0, None)]
        history = []
        for index in range(len(pieces)):
            if index == 0:
                history.append([(0, None), (0, None)])
                best = history[-1]
                continue
            touching = pieces[index - 1][0] + len(pieces[index - 1][1]) == pieces[index][0]
            current = []
            for choice in (0, 1):
                scores = []
                for earlier in (0, 1):
                    shared = touching and options[index - 1][earlier].nets[-1] == options[index][choice].nets[0]
                    scores.append((best[earlier][0] + int(shared), earlier))
                current.append(max(scores, key=lambda item: (item[0], -item[1])))
            history.append(current)
            best = current

        # Walk back from the better end
        choice = 0 if best[0][0] >= best[1][0] else 1
        for index in range(len(pieces) - 1, -1, -1):
            pieces[index] = (pieces[index][0], options[index][choice])
            earlier = history[index][choice][1]
            choice = earlier if earlier is not None else 0


def centroids(grid):
    """Return each device's unit centroid in slot pitches, from the grid's corner"""
    sums = {}
    for row, line in enumerate(grid):
        for column, unit in enumerate(line):
            if unit is None:
                continue
            x, y, count = sums.get(unit.device, (0.0, 0.0, 0))
            sums[unit.device] = (x + column, y + row, count + 1)
    return {device: (x / count, y / count) for device, (x, y, count) in sums.items()}


def candidate_shapes(record):
    """Rows x columns shapes worth trying, with at most a quarter of the slots empty"""
    lengths = [record.size(device).units // 2 for device in record.devices]
    total = 2 * sum(lengths)
    shapes = []
    for columns in range(max(lengths), total + 1):
        for rows in range(1, total + 1):
            slots = rows * columns
            if slots < total:
                continue
            if slots > total * 1.25 + columns:
                break
            shapes.append((rows, columns))
    return shapes
