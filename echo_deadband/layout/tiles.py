"""Tiles: a generated device, or an array of them, with its own straps and risers.

Every tile is drawn with its exits (metal3 risers, one per net) ending on its
top edge. Rows below a channel use it as drawn, rows above it flipped.
"""

from dataclasses import dataclass, field

import klayout.db as db

from . import tech
from .geometry import Footprint, LayoutError, common_centroid, pack_intervals, snap

VIA1_HALF = tech.VIA1 / 2
VIA2_HALF = tech.VIA2 / 2
VIA3_HALF = tech.VIA3 / 2
STRAP_HALF = tech.STRAP / 2
RISER_HALF = tech.RISER / 2
VIA1_REACH = VIA1_HALF + tech.VIA1_M2_SIDE     # strap end past a via1 centre
VIA2_REACH = VIA2_HALF + tech.VIA2_M2_END      # strap end past a via2 centre
GATE_OUTWARD = {"top": 1, "bottom": -1}


class Canvas:
    """One layout and its layer indices."""

    def __init__(self, layout):
        self.layout = layout
        self.layers = {name: layout.layer(*pair) for name, pair in tech.LAYERS.items()}
        self.labels = {name: layout.layer(*pair) for name, pair in tech.LABELS.items()}

    def rect(self, cell, layer, x0, y0, x1, y1):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        cell.shapes(self.layers[layer]).insert(box)
        return box

    def square(self, cell, layer, x, y, size):
        half = size / 2
        return self.rect(cell, layer, x - half, y - half, x + half, y + half)

    def via1(self, cell, x, y, upright):
        self.square(cell, "via1", x, y, tech.VIA1)
        wide, tall = ((tech.VIA1_PAD_SHORT, tech.VIA1_PAD_LONG) if upright
                      else (tech.VIA1_PAD_LONG, tech.VIA1_PAD_SHORT))
        self.rect(cell, "m1", x - wide / 2, y - tall / 2, x + wide / 2, y + tall / 2)

    def via2(self, cell, x, y):
        self.square(cell, "via2", x, y, tech.VIA2)

    def via3(self, cell, x, y):
        self.square(cell, "via3", x, y, tech.VIA3)

    def riser(self, cell, x, y0, y1):
        return self.rect(cell, "m3", x - RISER_HALF, y0, x + RISER_HALF, y1)

    def strap(self, cell, x0, x1, y):
        return self.rect(cell, "m2", x0, y - STRAP_HALF, x1, y + STRAP_HALF)

    def region(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.layers[layer]))
        region.merge()
        return region

    def boxes(self, cell, layer):
        return [polygon.bbox().to_dtype(self.layout.dbu) for polygon in self.region(cell, layer).each()]


@dataclass
class Tile:
    cell: object
    exits: list                  # (local x, key), every x on one exit-pitch grid
    top: float                   # local y of the exit edge
    box: object                  # local extent, a DBox
    gap: float = tech.TILE_GAP
    keys: dict = field(default_factory=dict)    # exit key -> the device terminals or ports behind it
    anchor: float = None                        # local x of the device centre

    def footprint(self):
        return Footprint(self.box.left, self.box.right, tuple(x for x, _ in self.exits), self.gap, self.anchor)


def read_device(canvas, path, name):
    """Copy the one cell of a generated GDS into the canvas layout."""
    source = db.Layout()
    source.read(str(path))
    tops = source.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} holds {len(tops)} top cells, expected one")
    cell = canvas.layout.create_cell(name)
    cell.copy_tree(tops[0])
    return cell


# MOS devices

@dataclass
class MosShape:
    box: object
    diff: object
    stripes: list               # metal1 over each source or drain, left to right
    pads: dict                  # ("top" | "bottom", finger) -> metal1 over the gate contact
    ring: object                # metal1 on the top side of the guard ring


def read_mos(canvas, cell, fingers, name):
    diffs = canvas.boxes(cell, "diff")
    if len(diffs) != 1:
        raise LayoutError(f"{name}: expected one diffusion, found {len(diffs)}")
    diff = diffs[0]
    tap = canvas.region(cell, "tap")
    metal = canvas.region(cell, "m1")
    dbu = canvas.layout.dbu

    ring = [polygon.bbox().to_dtype(dbu) for polygon in metal.interacting(tap).each()]
    inner = [polygon.bbox().to_dtype(dbu) for polygon in metal.not_interacting(tap).each()]
    if not ring:
        raise LayoutError(f"{name}: the guard ring has no metal1")
    ring_top = max(ring, key=lambda box: box.center().y)

    stripes, pads = [], {}
    for box in inner:
        if diff.bottom - 1e-6 <= box.center().y <= diff.top + 1e-6:
            stripes.append(box)
    stripes.sort(key=lambda box: box.center().x)
    if len(stripes) != fingers + 1:
        raise LayoutError(f"{name}: {len(stripes)} source/drain stripes for {fingers} fingers")
    centres = [box.center().x for box in stripes]
    for box in inner:
        if box in stripes:
            continue
        x = box.center().x
        finger = next((index for index in range(fingers) if centres[index] < x < centres[index + 1]), None)
        if finger is None:
            raise LayoutError(f"{name}: a gate contact at x = {x:.3f} lies outside the fingers")
        row = "top" if box.center().y > diff.center().y else "bottom"
        pads[row, finger] = box
    return MosShape(cell.dbbox(), diff, stripes, pads, ring_top)


@dataclass
class Group:
    """One net of a tile: everything that its riser collects."""
    key: str
    rank: tuple
    stripes: list = field(default_factory=list)
    fingers: list = field(default_factory=list)
    ring: bool = False
    x: float = 0.0
    levels: list = field(default_factory=list)   # (y, via1 points), one strap each


def mos_tile(canvas, name, device, shape, stripe_keys, finger_keys, bulk_key, joined, side_rank, gap, parity=None):
    """A device with its straps and risers.

    stripe_keys and finger_keys name the terminal behind each source/drain
    stripe and each gate; joined maps every key to the key of its net within the
    tile, so terminals on one net share one riser. side_rank orders the risers
    (p side first) before their mean position does. With a parity, the risers
    are set so that the device can sit exactly on the axis of a row of that
    parity.
    """
    terminal_rank = {"d": 0, "g": 1, "s": 2, "b": 3}
    groups = {}

    def group(key):
        head = joined[key]
        if head not in groups:
            groups[head] = Group(head, ())
        return groups[head]

    for index, key in enumerate(stripe_keys):
        group(key).stripes.append(index)
    for index, key in enumerate(finger_keys):
        group(key).fingers.append(index)
    group(bulk_key).ring = True

    centre_x = shape.diff.center().x
    stripe_x = [snap(box.center().x) for box in shape.stripes]
    finger_x = [(stripe_x[index] + stripe_x[index + 1]) / 2 for index in range(len(finger_keys))]
    for item in groups.values():
        xs = [stripe_x[index] for index in item.stripes] + [finger_x[index] for index in item.fingers]
        if item.ring:
            xs.append(centre_x)
        mean = round(sum(xs) / len(xs), 3)
        terminal = min(terminal_rank.get(key.rsplit(".", 1)[-1], 9) for key in joined if joined[key] == item.key)
        item.rank = (side_rank.get(item.key, 1), mean, terminal, item.key)

    # risers, one exit pitch apart and centred on the device
    ordered = sorted(groups.values(), key=lambda item: item.rank)
    phase = 0.0
    if parity is not None:
        phase = ((len(ordered) - 1) / 2 * tech.EXIT_PITCH + parity * tech.COLUMN) % tech.EXIT_PITCH
    for index, item in enumerate(ordered):
        item.x = snap(centre_x + phase + (index - (len(ordered) - 1) / 2) * tech.EXIT_PITCH)

    def extent(points, riser_x):
        low = min([x - VIA1_REACH for x in points] + [riser_x - VIA2_REACH])
        high = max([x + VIA1_REACH for x in points] + [riser_x + VIA2_REACH])
        return low, high

    # gate straps, on the row of contacts above the fingers or below them
    pad_y = {row: snap(box.center().y) for (row, _), box in shape.pads.items()}
    taken = {"top": [], "bottom": []}           # (level, low, high) of the straps on each row

    def pads_in(row, fingers):
        return [snap(shape.pads[row, finger].center().x) for finger in fingers]

    def free_level(row, fingers, riser_x):
        low, high = extent(pads_in(row, fingers), riser_x)
        level = 0
        while any(level == other and not (high + tech.M2_SPACE <= other_low or low >= other_high + tech.M2_SPACE)
                  for other, other_low, other_high in taken[row]):
            level += 1
        return level, low, high

    def lay(item, row, fingers):
        level, low, high = free_level(row, fingers, item.x)
        taken[row].append((level, low, high))
        y = snap(pad_y[row] + GATE_OUTWARD[row] * level * tech.STRAP_PITCH)
        item.levels.append((y, [(x, "pad" if level == 0 else "stub", pad_y[row]) for x in pads_in(row, fingers)]))

    fixed, free = {"top": [], "bottom": []}, []
    for item in ordered:
        if not item.fingers:
            continue
        rows_of = {finger: {row for row in ("top", "bottom") if (row, finger) in shape.pads} for finger in item.fingers}
        if any(not rows for rows in rows_of.values()):
            raise LayoutError(f"{name}: a finger of {item.key} has no gate contact")
        if all(len(rows) == 1 for rows in rows_of.values()):
            for row in ("top", "bottom"):
                fingers = [finger for finger, rows in rows_of.items() if row in rows]
                if fingers:
                    fixed[row].append((item, fingers))
        elif all(len(rows) == 2 for rows in rows_of.values()):
            free.append(item)
        else:
            raise LayoutError(f"{name}: the gate contacts of {item.key} are neither on one row nor on both")

    # Where the contacts alternate, every gate net has contacts on both rows, interleaved with
    # those of the other nets. A strap that would touch another on its row moves out by a strap
    # pitch and reaches its contacts through metal1 stubs. The rows take the nets in opposite
    # orders, so no half of the pair gets the stubs on both.
    for row, backwards in (("top", False), ("bottom", True)):
        for item, fingers in sorted(fixed[row], key=lambda entry: entry[0].rank, reverse=backwards):
            lay(item, row, fingers)
    for item in free:
        row = min(("top", "bottom"), key=lambda row: (free_level(row, item.fingers, item.x)[0], row != "top"))
        lay(item, row, item.fingers)

    # source and drain straps, packed into levels across the stripes
    stripe_top = min(box.top for box in shape.stripes)
    stripe_bottom = max(box.bottom for box in shape.stripes)
    high = stripe_top - tech.VIA1_PAD_LONG / 2
    if "top" in pad_y:
        high = min(high, pad_y["top"] - tech.STRAP - tech.M2_SPACE)
    low = stripe_bottom + tech.VIA1_PAD_LONG / 2
    if "bottom" in pad_y:
        low = max(low, pad_y["bottom"] + tech.STRAP + tech.M2_SPACE)
    users = [item for item in ordered if item.stripes]
    spans = [extent([stripe_x[index] for index in item.stripes], item.x) for item in users]
    levels = pack_intervals(spans, tech.M2_SPACE)
    needed = max(levels, default=-1) + 1
    if needed and high - (needed - 1) * tech.STRAP_PITCH < low - 1e-9:
        raise LayoutError(f"{name}: {needed} strap levels do not fit on fingers {shape.stripes[0].height():.2f} um wide")
    for item, level in zip(users, levels):
        y = snap(high - level * tech.STRAP_PITCH)
        item.levels.append((y, [(stripe_x[index], "stripe") for index in item.stripes]))

    # body strap on the guard ring
    ring_y = snap(shape.ring.center().y)
    outermost = max((level for level, _, _ in taken["top"]), default=-1)
    if outermost >= 0 and ring_y - pad_y["top"] - outermost * tech.STRAP_PITCH < tech.STRAP + tech.M2_SPACE - 1e-9:
        raise LayoutError(f"{name}: the guard ring sits too close to the gate contacts for "
                          f"{outermost + 2} straps")
    for item in ordered:
        if item.ring:
            x = min(max(item.x, shape.ring.left + tech.VIA1_PAD_LONG / 2), shape.ring.right - tech.VIA1_PAD_LONG / 2)
            item.levels.append((ring_y, [(snap(x), "ring")]))

    cell = canvas.layout.create_cell(name)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))

    # metal1 under every gate contact, so none falls below the minimum area
    for box in shape.pads.values():
        x, y = box.center().x, box.center().y
        canvas.rect(cell, "m1", min(box.left, x - tech.VIA1_PAD_LONG / 2), min(box.bottom, y - tech.VIA1_PAD_SHORT / 2),
                    max(box.right, x + tech.VIA1_PAD_LONG / 2), max(box.top, y + tech.VIA1_PAD_SHORT / 2))

    top = snap(shape.box.top)
    extent_box = shape.box.dup()
    for item in ordered:
        for y, points in item.levels:
            for point in points:
                if point[1] == "stub":
                    canvas.rect(cell, "m1", point[0] - tech.VIA1_PAD_SHORT / 2, point[2],
                                point[0] + tech.VIA1_PAD_SHORT / 2, y)
                canvas.via1(cell, point[0], y, upright=point[1] in ("stripe", "stub"))
            low_x, high_x = extent([point[0] for point in points], item.x)
            extent_box += canvas.strap(cell, low_x, high_x, y)
            canvas.via2(cell, item.x, y)
        bottom = min(y for y, _ in item.levels) - VIA2_HALF - tech.VIA2_M3_END
        extent_box += canvas.riser(cell, item.x, bottom, top)

    exits = [(item.x, item.key) for item in ordered]
    keys = {item.key: sorted(key for key in joined if joined[key] == item.key) for item in ordered}
    return Tile(cell, exits, top, extent_box, gap, keys, centre_x)


# MIM capacitors

@dataclass
class CapShape:
    box: object
    plate: object               # metal3 bottom plate
    capm: object
    top: object                 # metal4 over the MIM
    strip: object               # metal4 that the generator ties to the bottom plate


def read_cap(canvas, cell, name):
    plates = canvas.boxes(cell, "m3")
    capms = canvas.boxes(cell, "capm")
    fours = canvas.boxes(cell, "m4")
    if len(plates) != 1 or len(capms) != 1 or len(fours) != 2:
        raise LayoutError(f"{name}: unexpected MIM drawing ({len(plates)} metal3, {len(capms)} capm, "
                          f"{len(fours)} metal4 shapes)")
    capm = capms[0]
    top = max(fours, key=lambda box: (box & capm).area())
    strip = min(fours, key=lambda box: (box & capm).area())
    return CapShape(cell.dbbox(), plates[0], capm, top, strip)


def cap_tile(canvas, name, device, shape, gap=tech.BLOCK_GAP):
    """One MIM unit: the top plate leaves on metal4 and drops to metal3 above the bottom plate."""
    cell = canvas.layout.create_cell(name)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    top_x = snap(shape.top.left + tech.PLATE_SPACE)
    bottom_x = snap(top_x + tech.EXIT_PITCH)
    if bottom_x + RISER_HALF > shape.plate.right or bottom_x + RISER_HALF > shape.strip.left - tech.PLATE_SPACE:
        raise LayoutError(f"{name}: the plate is too narrow for two exits")

    via_y = snap(shape.plate.top + tech.CAP_M3_SPACE + VIA3_HALF + tech.VIA3_M3_END)
    exit_y = snap(via_y + 0.6)
    canvas.rect(cell, "m4", top_x - RISER_HALF, shape.top.top - 0.5, top_x + RISER_HALF,
                via_y + VIA3_HALF + tech.VIA3_M4_END)
    canvas.via3(cell, top_x, via_y)
    canvas.riser(cell, top_x, via_y - VIA3_HALF - tech.VIA3_M3_END, exit_y)
    canvas.riser(cell, bottom_x, shape.plate.top - 0.5, exit_y)
    box = shape.box.dup() + db.DBox(top_x - RISER_HALF, shape.box.bottom, bottom_x + RISER_HALF, exit_y)
    return Tile(cell, [(top_x, "c0"), (bottom_x, "c1")], exit_y, box, gap,
                {"c0": ["c0"], "c1": ["c1"]})


def cap_array_tile(canvas, name, device, shape, count_a, count_b, gap=tech.BLOCK_GAP):
    """Two capacitors of equal units in a common-centroid core of two columns, inside a ring of dummies.

    Exit keys: "top" for the shared top plates, "A" and "B" for the bottom
    plates of each capacitor (one exit a unit) and "dummy" for the ring, whose
    plates are all joined. The top plates leave through the gap between the
    core columns and the bottom plates through the lanes beside the core, the
    lower units further out, so both capacitors see the same wiring.
    """
    grid = common_centroid(count_a, count_b)
    core_rows = len(grid)
    if core_rows < 2:
        raise LayoutError(f"{name}: the core needs two rows or more")
    rows, columns = core_rows + 2, 4
    plate = shape.plate
    unit_w, unit_h = plate.width(), plate.height()
    row_pitch = snap(unit_h + 1.4)

    def lane(start, count):
        """Exit columns on the exit grid, clear of the plates on both sides; their x and the lane's far end."""
        first = snap(-(-(start + tech.CAP_M3_SPACE + RISER_HALF) // tech.EXIT_PITCH) * tech.EXIT_PITCH)
        xs = [snap(first + index * tech.EXIT_PITCH) for index in range(count)]
        return xs, snap(xs[-1] + RISER_HALF + tech.CAP_M3_SPACE)

    # left edges of the unit plates in each column, with the lanes between them
    left = [0.0]
    left_lane, end = lane(unit_w, core_rows)
    left.append(end)
    middle_lane, end = lane(left[1] + unit_w, 1)
    left.append(end)
    right_lane, end = lane(left[2] + unit_w, core_rows)
    left.append(end)

    cell = canvas.layout.create_cell(name)
    units = {}
    for row in range(rows):
        for column in range(columns):
            trans = db.DTrans(snap(left[column] - plate.left), snap(row * row_pitch - plate.bottom))
            cell.insert(db.DCellInstArray(device.cell_index(), trans))
            units[row, column] = trans

    def moved(box, row, column):
        return units[row, column] * box

    core = {(row + 1, column + 1): label for row, line in enumerate(grid) for column, label in enumerate(line)}
    exit_y = snap(moved(plate, rows - 1, 0).top + tech.CAP_M3_SPACE + 0.6)
    exits = []

    # top plates of the core: joined down each column and across the gap above the first core row
    for column in (1, 2):
        for row in range(1, core_rows):
            lower, upper = moved(shape.top, row, column), moved(shape.top, row + 1, column)
            middle = lower.center().x
            canvas.rect(cell, "m4", middle - 1.0, lower.top - 0.5, middle + 1.0, upper.bottom + 0.5)
    bus_y = snap((moved(plate, 1, 1).top + moved(plate, 2, 1).bottom) / 2)
    first, last = moved(shape.top, 1, 1), moved(shape.top, 1, 2)
    canvas.rect(cell, "m4", first.center().x - 1.0, bus_y - RISER_HALF, last.center().x + 1.0, bus_y + RISER_HALF)
    top_x = middle_lane[0]
    canvas.via3(cell, top_x, bus_y)
    canvas.riser(cell, top_x, bus_y - VIA3_HALF - tech.VIA3_M3_END, exit_y)
    exits.append((top_x, "top"))

    # bottom plates of the core, out through the lanes
    for column, lane_xs in ((1, left_lane), (2, right_lane)):
        for row in range(1, core_rows + 1):
            box = moved(plate, row, column)
            x = lane_xs[row - 1] if column == 1 else lane_xs[core_rows - row]
            y = snap(box.center().y)
            if column == 1:
                canvas.rect(cell, "m3", x - RISER_HALF, y - RISER_HALF, box.left + 0.5, y + RISER_HALF)
            else:
                canvas.rect(cell, "m3", box.right - 0.5, y - RISER_HALF, x + RISER_HALF, y + RISER_HALF)
            canvas.riser(cell, x, y - RISER_HALF, exit_y)
            exits.append((x, core[row, column]))

    # dummies: both plates joined in each unit, and the units joined around the ring
    ring = [(row, column) for row in range(rows) for column in range(columns) if (row, column) not in core]
    for row, column in ring:
        top, strip = moved(shape.top, row, column), moved(shape.strip, row, column)
        middle = snap(top.center().y)
        canvas.rect(cell, "m4", top.right - 0.5, middle - 0.5, strip.left + 0.2, middle + 0.5)
    for row in (0, rows - 1):
        for column in range(columns - 1):
            if row == rows - 1 and column == 1:
                continue        # the top-plate exit rises through this gap
            strip, top = moved(shape.strip, row, column), moved(shape.top, row, column + 1)
            middle = snap(top.center().y)
            canvas.rect(cell, "m4", strip.right - 0.2, middle - 0.5, top.left + 0.5, middle + 0.5)
    for column in (0, columns - 1):
        for row in range(rows - 1):
            lower, upper = moved(shape.top, row, column), moved(shape.top, row + 1, column)
            middle = lower.center().x
            canvas.rect(cell, "m4", middle - 1.0, lower.top - 0.5, middle + 1.0, upper.bottom + 0.5)
    for column in (0, columns - 1):
        box = moved(plate, rows - 1, column)
        x = snap(-(-(box.left + 1.0) // tech.EXIT_PITCH) * tech.EXIT_PITCH)
        canvas.riser(cell, x, box.top - 0.5, exit_y)
        exits.append((x, "dummy"))

    exits.sort()
    box = cell.dbbox() + db.DPoint(cell.dbbox().left, exit_y)
    return Tile(cell, exits, exit_y, box, gap, {"top": [], "A": [], "B": [], "dummy": []}), grid
