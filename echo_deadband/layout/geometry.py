"""Placement arithmetic of the layout, free of any layout database."""

import math
from dataclasses import dataclass

from . import tech


class LayoutError(RuntimeError):
    pass


def snap(value, grid=tech.GRID):
    return round(round(value / grid) * grid, 6)


def pack_intervals(intervals, space):
    """Left-edge packing: a row index for each (low, high), with `space` kept between neighbours in a row."""
    order = sorted(range(len(intervals)), key=lambda index: (intervals[index][0], intervals[index][1]))
    ends, rows = [], [0] * len(intervals)
    for index in order:
        low, high = intervals[index]
        for row, end in enumerate(ends):
            if low >= end + space - 1e-9:
                ends[row], rows[index] = high, row
                break
        else:
            rows[index] = len(ends)
            ends.append(high)
    return rows


def pack_groups(groups, space):
    """Like pack_intervals, for groups of intervals that must share one row (a net and its mirror image).

    Groups are taken widest first; returns a row index for each group.
    """
    order = sorted(range(len(groups)), key=lambda index: (-sum(high - low for low, high in groups[index]), index))
    rows, taken = [0] * len(groups), {}
    for index in order:
        row = 0
        while any(not (high + space <= other_low or low >= other_high + space)
                  for low, high in groups[index] for other_low, other_high in taken.get(row, [])):
            row += 1
        taken.setdefault(row, []).extend(groups[index])
        rows[index] = row
    return rows


def common_centroid(count_a, count_b, columns=2):
    """Rows of "A"/"B" labels whose two centroids both sit at the centre of the grid.

    Cells are taken in pairs that mirror through the centre, so every pair is
    centred and each label needs an even count.
    """
    if count_a <= 0 or count_b <= 0 or count_a % 2 or count_b % 2:
        raise LayoutError(f"common-centroid array needs even unit counts, got {count_a} and {count_b}")
    cells = count_a + count_b
    if cells % columns:
        raise LayoutError(f"{cells} units do not fill {columns} columns")
    rows = cells // columns
    pairs = []
    for row in range(rows):
        for column in range(columns):
            mirror = (rows - 1 - row, columns - 1 - column)
            if (row, column) < mirror:
                pairs.append(((row, column), mirror))

    # alternate the labels over the pairs, so neither crowds one corner
    labels, left = [], {"A": count_a // 2, "B": count_b // 2}
    for index in range(len(pairs)):
        preferred = "AB"[index % 2]
        other = "B" if preferred == "A" else "A"
        label = preferred if left[preferred] else other
        left[label] -= 1
        labels.append(label)
    grid = [[None] * columns for _ in range(rows)]
    for (first, second), label in zip(pairs, labels):
        grid[first[0]][first[1]] = grid[second[0]][second[1]] = label
    return grid


def interleave(fingers):
    """Owners of the fingers and of the source/drain stripes of an A B B A pair with `fingers` fingers a half.

    Drains sit on even stripes and each is shared by two fingers of one half;
    odd stripes are the common source, owned by "s".
    """
    if fingers < 2 or fingers % 2:
        raise LayoutError(f"an interleaved pair needs an even number of fingers a half, got {fingers}")
    order = ["A", "B", "B", "A"] * (fingers // 2)
    stripes = ["s" if index % 2 else order[max(index - 1, 0)] for index in range(len(order) + 1)]
    return order, stripes


def centroid(grid, label):
    spots = [(row, column) for row, line in enumerate(grid) for column, value in enumerate(line) if value == label]
    return (sum(row for row, _ in spots) / len(spots), sum(column for _, column in spots) / len(spots))


@dataclass
class Footprint:
    """A tile seen from above: local x of its edges and of its exits, and the clearance it wants."""
    left: float
    right: float
    exits: tuple
    gap: float
    anchor: float = None         # local x that a centred item puts on the axis; default its middle

    @property
    def width(self):
        return self.right - self.left


def align(x, footprint, parity, direction):
    """Move the origin x by less than one exit pitch (left, right or nearest) until the exits sit on
    columns of the given parity."""
    if not footprint.exits:
        return snap(x)
    target = parity * tech.COLUMN
    offset = (x + footprint.exits[0] - target) / tech.EXIT_PITCH
    if direction < 0:
        steps = math.floor(offset + 1e-9)
    elif direction > 0:
        steps = math.ceil(offset - 1e-9)
    else:
        steps = round(offset)
    return snap(x - (offset - steps) * tech.EXIT_PITCH)


def place_row(center, sides, parity):
    """Origins for one row.

    center: footprints of shared items; the first is centred on the axis and the
    rest go alternately to its left and right. sides: footprints of the side
    "p" items, from the axis outwards. A side item's origin x is that of its
    left copy; the right copy is its mirror image about x = 0.
    Returns (center origins, side origins, half width).
    """
    center_x, low, high, low_gap, high_gap = [], 0.0, 0.0, 0.0, 0.0
    for index, item in enumerate(center):
        if index == 0:
            anchor = (item.left + item.right) / 2 if item.anchor is None else item.anchor
            x = align(-anchor, item, parity, 0)
            low, high, low_gap, high_gap = x + item.left, x + item.right, item.gap, item.gap
        elif index % 2:
            x = align(low - max(item.gap, low_gap) - item.right, item, parity, -1)
            low, low_gap = x + item.left, item.gap
        else:
            x = align(high + max(item.gap, high_gap) - item.left, item, parity, 1)
            high, high_gap = x + item.right, item.gap
        center_x.append(x)

    reach = max(-low, high)
    side_x, previous = [], max((item.gap for item in center), default=None)
    for item in sides:
        if previous is None:
            edge = item.gap / 2
        else:
            edge = reach + max(previous, item.gap)
        x = align(-edge - item.right, item, parity, -1)
        side_x.append(x)
        reach = -(x + item.left)
        previous = item.gap
    return center_x, side_x, reach
