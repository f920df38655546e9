import random

import pytest

from echo_deadband.layout import tech
from echo_deadband.layout.geometry import (Footprint, LayoutError, align, centroid, common_centroid, interleave,
                                           pack_groups, pack_intervals, place_row)


# common-centroid capacitor arrays

@pytest.mark.parametrize("count_a, count_b", [(2, 2), (4, 4), (2, 6), (6, 2), (4, 2), (6, 6)])
def test_common_centroid_shares_the_centre(count_a, count_b):
    grid = common_centroid(count_a, count_b)
    rows, columns = len(grid), len(grid[0])
    middle = ((rows - 1) / 2, (columns - 1) / 2)
    assert centroid(grid, "A") == pytest.approx(middle)
    assert centroid(grid, "B") == pytest.approx(middle)
    flat = [label for line in grid for label in line]
    assert flat.count("A") == count_a and flat.count("B") == count_b


def test_common_centroid_of_two_units_each_is_a_checkerboard():
    assert common_centroid(2, 2) == [["A", "B"], ["B", "A"]]


@pytest.mark.parametrize("count_a, count_b", [(1, 1), (3, 3), (2, 3), (0, 4)])
def test_common_centroid_refuses_odd_counts(count_a, count_b):
    with pytest.raises(LayoutError):
        common_centroid(count_a, count_b)


# interleaved input pair

@pytest.mark.parametrize("fingers", [2, 4, 6])
def test_interleaved_pair_is_common_centroid(fingers):
    order, stripes = interleave(fingers)
    assert order.count("A") == order.count("B") == fingers
    spots = {label: [index for index, owner in enumerate(order) if owner == label] for label in "AB"}
    assert sum(spots["A"]) == sum(spots["B"])
    for index in range(0, len(stripes), 2):
        neighbours = {order[finger] for finger in (index - 1, index) if 0 <= finger < len(order)}
        assert neighbours == {stripes[index]}
    assert all(owner == "s" for owner in stripes[1::2])


def test_interleaved_pair_needs_an_even_count():
    with pytest.raises(LayoutError):
        interleave(3)


# track and strap packing

def test_pack_intervals_keeps_the_spacing_in_every_row():
    spans = [(0, 2), (2.1, 3), (2.5, 4), (5, 6), (0.5, 1), (3.2, 9)]
    rows = pack_intervals(spans, 0.3)
    for first in range(len(spans)):
        for second in range(first + 1, len(spans)):
            if rows[first] == rows[second]:
                (a0, a1), (b0, b1) = sorted([spans[first], spans[second]])
                assert b0 >= a1 + 0.3 - 1e-9


def test_pack_intervals_shares_rows_when_it_can():
    assert pack_intervals([(-5, -1), (1, 5)], 0.3) == [0, 0]
    assert pack_intervals([(-5, 1), (-1, 5)], 0.3) == [0, 1]


def test_pack_groups_keeps_mirror_images_in_one_row():
    groups = [[(-9, -2), (2, 9)], [(-3, 3)], [(-12, -10), (10, 12)], [(-1.5, 1.5)]]
    rows = pack_groups(groups, 0.3)
    assert rows[0] == rows[2] == rows[3] != rows[1]
    for first in range(len(groups)):
        for second in range(first + 1, len(groups)):
            if rows[first] == rows[second]:
                for low, high in groups[first]:
                    for other_low, other_high in groups[second]:
                        assert high + 0.3 <= other_low or other_high + 0.3 <= low


# row placement

def _exit_columns(footprint, x, mirrored=False):
    return [(-(x + e) if mirrored else x + e) / tech.COLUMN for e in footprint.exits]


def test_align_puts_exits_on_the_wanted_parity():
    footprint = Footprint(-1.0, 1.0, (-0.64, 0.64), tech.TILE_GAP)
    for parity in (0, 1):
        for direction in (-1, 0, 1):
            x = align(0.37, footprint, parity, direction)
            columns = _exit_columns(footprint, x)
            assert all(abs(c - round(c)) < 1e-6 and round(c) % 2 == parity for c in columns)
            assert abs(x - 0.37) < tech.EXIT_PITCH


@pytest.mark.parametrize("seed", range(5))
def test_place_row_is_mirror_symmetric_and_clear(seed):
    rng = random.Random(seed)

    def footprint():
        width = round(rng.uniform(2, 12), 2)
        count = rng.randint(1, 5)
        exits = tuple(round(round(-width / 3, 2) + index * tech.EXIT_PITCH, 3) for index in range(count))
        left = min(-width / 2, exits[0] - 0.2)
        right = max(width / 2, exits[-1] + 0.2)
        return Footprint(left, right, exits, rng.choice([tech.TILE_GAP, tech.HV_GAP]))

    center = [footprint() for _ in range(rng.randint(0, 3))]
    sides = [footprint() for _ in range(rng.randint(1, 6))]
    parity = seed % 2
    center_x, side_x, reach = place_row(center, sides, parity)

    # every exit on a column of the row's parity, left copy and mirrored right copy alike
    for item, x in zip(center, center_x):
        assert all(round(c) % 2 == parity and abs(c - round(c)) < 1e-6 for c in _exit_columns(item, x))
    for item, x in zip(sides, side_x):
        for mirrored in (False, True):
            assert all(round(c) % 2 == parity and abs(c - round(c)) < 1e-6
                       for c in _exit_columns(item, x, mirrored))

    # nothing overlaps, and neighbours keep the larger of their gaps
    spans = [(x + item.left, x + item.right, item.gap) for item, x in zip(center, center_x)]
    for item, x in zip(sides, side_x):
        spans.append((x + item.left, x + item.right, item.gap))
        spans.append((-(x + item.right), -(x + item.left), item.gap))
    spans.sort()
    for (_, high, gap), (low, _, other) in zip(spans, spans[1:]):
        assert low - high >= max(gap, other) - 1e-6
    assert reach >= max(abs(value) for span in spans for value in span[:2]) - 1e-6


def test_place_row_centres_the_first_shared_item_on_the_axis():
    item = Footprint(-3.0, 2.0, (-1.92, 0.64), tech.TILE_GAP, anchor=0.0)
    center_x, _, _ = place_row([item], [], 1)
    assert center_x == [0.0]


