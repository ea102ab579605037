"""Common-centroid unit patterns"""


def centroid_pattern(devices, units, rows):
    """Return a rows x columns grid of device indices, every device centred

    Each unit in the first half of the grid (raster order) has its partner at
    the point reflection through the array's centre, so every device's
    centroid is the centre. Devices are dealt in a folded order (0 1 2 2 1 0)
    so that neighbours differ along each row.
    """
    total = devices * units
    if units % 2 or total % rows:
        raise ValueError(f"{devices} devices of {units} units do not fill {rows} rows")
    columns = total // rows
    grid = [[None] * columns for _ in range(rows)]

    # Deal devices to the first half
    half = total // 2
    order = []
    while len(order) < half:
        order += list(range(devices)) + list(reversed(range(devices)))
    order = order[:half]

    # Place each unit and its point-reflected partner
    cells = [(row, column) for row in range(rows) for column in range(columns)]
    for (row, column), device in zip(cells[:half], order):
        grid[row][column] = device
        grid[rows - 1 - row][columns - 1 - column] = device
    return grid


def centroids(grid):
    """Return each device's centroid in unit pitches, from the grid's corner"""
    sums = {}
    for row, line in enumerate(grid):
        for column, device in enumerate(line):
            x, y, count = sums.get(device, (0.0, 0.0, 0))
            sums[device] = (x + column, y + row, count + 1)
    return {device: (x / count, y / count) for device, (x, y, count) in sums.items()}
