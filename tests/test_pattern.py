"""Pair placement tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from currentmode import pattern, records  # noqa: E402


def pair(series, parallel=1):
    device = records.Device(unit_width_um=1.0, unit_length_um=5.0, parallel=parallel, series=series)
    return records.Pair(name="pair_case", polarity="n", device=device)


@pytest.mark.parametrize("series,parallel", [(2, 1), (4, 1), (8, 1), (4, 2), (3, 2)])
def test_every_shape_is_centred(series, parallel):
    record = pair(series, parallel)
    for rows in pattern.pair_rows(record):
        placement = pattern.place_pair(record, rows)
        grid = placement.slot_units()
        print(f"{series} x {parallel} in {rows} rows: {[[unit.device if unit else '-' for unit in line] for line in grid]}")

        # Check every slot filled and every column one device
        assert all(unit is not None for line in grid for unit in line)
        for column in range(placement.columns):
            assert len({grid[row][column].device for row in range(rows)}) == 1

        # Check both centroids on the array's centre
        centre = ((placement.columns - 1) / 2, (rows - 1) / 2)
        for device, point in pattern.centroids(grid).items():
            assert point == pytest.approx(centre), device


def test_hand_placed_pair():
    # Eight units a device in two rows: each row holds two-unit pieces A B B A,
    # so the columns read A A B B B B A A and row 0 carries units 1 to 4
    placement = pattern.place_pair(pair(8), 2)
    grid = placement.slot_units()
    assert [unit.device for unit in grid[0]] == ["DA"] * 2 + ["DB"] * 4 + ["DA"] * 2
    assert sorted(unit.index for unit in grid[0] if unit.device == "DA") == [1, 2, 3, 4]
    assert sorted(unit.index for unit in grid[1] if unit.device == "DB") == [5, 6, 7, 8]

    # Check B's two pieces abut on an uncontacted inner node
    middle = placement.junctions(0)[4]
    assert middle.kind == "inner" and middle.left == "DB.1.2"


@pytest.mark.parametrize("rows", [0, 3, 5])
def test_rows_that_do_not_divide_fail(rows):
    with pytest.raises(pattern.PatternError, match=f"8 units a device do not split into {rows} rows"):
        pattern.place_pair(pair(8), rows)


def oriented(first_nets, second_nets):
    """Orient two touching two-unit segments in one row and return their nets"""
    segments = [pattern.Segment([pattern.Unit(name, 1, 1), pattern.Unit(name, 1, 2)], list(nets), [True, False, True])
                for name, nets in (("DA", first_nets), ("DB", second_nets))]
    placement = pattern.Placement(1, 4, [[(0, segments[0]), (2, segments[1])]])
    pattern.orient(placement, "VSS")
    return [segment.nets for _, segment in placement.pieces[0]]


@pytest.mark.parametrize("first, second, expected", [
    (["s", "a", "t"], ["t", "b", "u"], [["s", "a", "t"], ["t", "b", "u"]]),
    (["s", "a", "t"], ["u", "b", "t"], [["s", "a", "t"], ["t", "b", "u"]]),
    (["t", "a", "s"], ["t", "b", "u"], [["s", "a", "t"], ["t", "b", "u"]]),
])
def test_orient_flips_towards_a_shared_net(first, second, expected):
    assert oriented(first, second) == expected


@pytest.mark.parametrize("first, second", [
    (["s", "a", "t"], ["t", "b", "s"]),
    (["s", "a", "t"], ["u", "b", "v"]),
])
def test_orient_keeps_the_placed_orientation_on_a_tie(first, second):
    # Both ways share one net in the first case, and none in the second
    assert oriented(first, second) == [first, second]
