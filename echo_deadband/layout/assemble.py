"""Rows of tiles around routing channels, joined by spines at the sides.

A cell is a stack of bands. Each band has a row of tiles facing up, a channel
of metal2 tracks (one net a track, packed left to right) and a row of tiles
facing down. Risers of the lower row sit on even columns and those of the
upper row on odd ones, so they never meet in the channel. A net that needs more
than one channel, or leaves the cell, gets a metal3 spine in a corridor beside
the rows: p-side nets on the left, n-side nets on the right and shared nets on
both sides.
"""

from dataclasses import dataclass, field

import klayout.db as db

from . import tech
from .geometry import LayoutError, pack_groups, place_row, snap
from .tiles import RISER_HALF, VIA2_HALF, VIA2_REACH, Tile


@dataclass
class Placed:
    name: str
    tile: Tile
    nets: dict                   # exit key -> net


@dataclass
class Row:
    center: list = field(default_factory=list)      # Placed
    sides: list = field(default_factory=list)       # (p Placed, n Placed) sharing one tile

    def __bool__(self):
        return bool(self.center or self.sides)

    def footprint_height(self):
        items = self.center + [pair[0] for pair in self.sides]
        return max((item.tile.top - item.tile.box.bottom for item in items), default=0.0)


@dataclass
class Band:
    below: Row
    above: Row


@dataclass
class Assembly:
    tile: Tile
    placements: dict            # item name -> (x of the device centre, y of exit edge, mirrored in x, facing up)
    partners: dict              # p item name -> n item name


def assemble(canvas, name, bands, ports, net_sides, net_partners, export, quiet=()):
    """Draw one cell; export=True brings every port out on a spine to the top edge, for a parent.

    Quiet nets (the summing nodes) get a track with no neighbour on either side
    and a spine with empty columns beside it.
    """
    cell = canvas.layout.create_cell(name)
    placements, partners = {}, {}

    # horizontal placement of every row
    rows = []
    for band in bands:
        for facing_up, row in ((True, band.below), (False, band.above)):
            parity = 0 if facing_up else 1
            center_x, side_x, reach = place_row([item.tile.footprint() for item in row.center],
                                                [pair[0].tile.footprint() for pair in row.sides], parity)
            rows.append((row, facing_up, center_x, side_x, reach))
    half_width = max((reach for *_, reach in rows), default=0.0)

    # exits of every row, by channel
    connections = [[] for _ in bands]
    for index, (row, facing_up, center_x, side_x, _) in enumerate(rows):
        channel = index // 2
        for item, x in zip(row.center, center_x):
            for local, key in item.tile.exits:
                connections[channel].append((snap(x + local), item.nets[key], facing_up))
        for (left, right), x in zip(row.sides, side_x):
            for local, key in left.tile.exits:
                connections[channel].append((snap(x + local), left.nets[key], facing_up))
                connections[channel].append((snap(-(x + local)), right.nets[key], facing_up))

    channels_of = {}
    for channel, found in enumerate(connections):
        for _, net, _ in found:
            channels_of.setdefault(net, set()).add(channel)
    missing = [port for port in ports if port not in channels_of]
    if missing:
        raise LayoutError(f"{name}: ports with no device: {', '.join(missing)}")

    # spines
    spine_nets = sorted({net for net, found in channels_of.items() if len(found) > 1} | (set(ports) if export else set()))
    slots, seen = [], set()
    for net in sorted(spine_nets, key=lambda net: (net_sides.get(net, "") != "", net in quiet, net)):
        if net in seen:
            continue
        side = net_sides.get(net, "")
        if side == "":
            slot = (net, net)
        elif side == "p":
            partner = net_partners.get(net)
            slot = (net, partner if partner in spine_nets else None)
        else:
            partner = next((p for p, n in net_partners.items() if n == net), None)
            slot = (partner if partner in spine_nets else None, net)
        seen.update(slot)
        if set(slot) & set(quiet):
            if slots and slots[-1] != (None, None):
                slots.append((None, None))
            slots += [slot, (None, None)]
        else:
            slots.append(slot)
    pitch = tech.EXIT_PITCH if export else tech.COLUMN
    first = -(-(half_width + tech.BLOCK_GAP) // pitch) * pitch
    spines = {}
    for index, (left, right) in enumerate(slots):
        x = snap(first + index * pitch)
        if left:
            spines.setdefault(left, []).append(-x)
        if right:
            spines.setdefault(right, []).append(x)

    # tracks
    channel_tracks, channel_heights = [], []
    for channel, found in enumerate(connections):
        xs = {}
        for x, net, _ in found:
            xs.setdefault(net, []).append(x)
        for net in xs:
            if net in spines:
                xs[net] += spines[net]
        def span(net):
            return min(xs[net]) - VIA2_REACH, max(xs[net]) + VIA2_REACH

        # a p-side net and its n-side mirror share a lane, so the channel stays symmetric
        units, placed = [], set()
        for net in sorted(xs):
            if net in placed:
                continue
            partner = net_partners.get(net)
            unit = [net, partner] if partner in xs and partner not in placed else [net]
            if len(unit) == 2:
                (low, high), (other_low, other_high) = span(unit[0]), span(unit[1])
                if not (high + tech.M2_SPACE <= other_low or low >= other_high + tech.M2_SPACE):
                    unit = [net]
            placed.update(unit)
            units.append(unit)

        # quiet units go to the side that fewer risers of other nets cross, a free lane between each
        loud = [unit for unit in units if not set(unit) & set(quiet)]
        lonely = [unit for unit in units if set(unit) & set(quiet)]
        lanes = pack_groups([[span(net) for net in unit] for unit in loud], tech.M2_SPACE + 0.16)
        count = max(lanes, default=-1) + 1
        below = sum(1 for _, net, up in found if up and net not in quiet)
        above = sum(1 for _, net, up in found if not up and net not in quiet)
        if lonely and below <= above:
            lanes = [lane + 2 * len(lonely) for lane in lanes]
            quiet_lanes = [2 * index for index in range(len(lonely))]
        else:
            quiet_lanes = [count + 1 + 2 * index for index in range(len(lonely))]
        tracks_here = {}
        for unit, lane in list(zip(loud, lanes)) + list(zip(lonely, quiet_lanes)):
            for net in unit:
                tracks_here[net] = (lane, span(net))
        count = max((lane for lane, _ in tracks_here.values()), default=-1) + 1
        channel_tracks.append(tracks_here)
        channel_heights.append(snap(2 * tech.CHANNEL_MARGIN + count * tech.TRACK_PITCH))

    # vertical stacking
    y = 0.0
    levels = []
    for index, band in enumerate(bands):
        below, above = rows[2 * index], rows[2 * index + 1]
        exit_below = snap(y + below[0].footprint_height())
        exit_above = snap(exit_below + channel_heights[index])
        top = snap(exit_above + above[0].footprint_height())
        levels.append((exit_below, exit_above))
        y = top + tech.BAND_GAP
    cell_top = top

    # tiles
    for index, (row, facing_up, center_x, side_x, _) in enumerate(rows):
        exit_below, exit_above = levels[index // 2]
        edge = exit_below if facing_up else exit_above

        def put(item, x, mirror):
            # mirror images of the left copy: about x = 0 for the right copy, about the edge for rows facing down
            tile = item.tile
            y = edge - tile.top if facing_up else edge + tile.top
            rotation = 180 if mirror else 0
            trans = db.DCplxTrans(1, rotation, facing_up == mirror, -x if mirror else x, y)
            cell.insert(db.DCellInstArray(tile.cell.cell_index(), trans))
            middle = x + ((tile.box.left + tile.box.right) / 2 if tile.anchor is None else tile.anchor)
            placements[item.name] = (round(-middle if mirror else middle, 6), round(edge, 6), mirror, facing_up)

        for item, x in zip(row.center, center_x):
            put(item, x, False)
        for (left, right), x in zip(row.sides, side_x):
            put(left, x, False)
            put(right, x, True)
            partners[left.name] = right.name

    # risers across the channels, and the tracks
    tracks = {}
    for channel, found in enumerate(connections):
        exit_below, exit_above = levels[channel]
        base = exit_below + tech.CHANNEL_MARGIN + tech.TRACK / 2
        track_y = {net: snap(base + lane * tech.TRACK_PITCH) for net, (lane, _) in channel_tracks[channel].items()}
        for net, (lane, (low, high)) in channel_tracks[channel].items():
            y = track_y[net]
            canvas.rect(cell, "m2", low, y - tech.TRACK / 2, high, y + tech.TRACK / 2)
            tracks.setdefault(net, []).append((channel, y, low, high))
        for x, net, facing_up in found:
            y = track_y[net]
            if facing_up:
                canvas.riser(cell, x, exit_below, y + VIA2_HALF + tech.VIA2_M3_END)
            else:
                canvas.riser(cell, x, y - VIA2_HALF - tech.VIA2_M3_END, exit_above)
            canvas.via2(cell, x, y)

    # spines
    exits = []
    for net, xs in spines.items():
        ys = [y for _, y, _, _ in tracks[net]]
        low = min(ys) - VIA2_HALF - tech.VIA2_M3_END
        high = cell_top if export and net in ports else max(ys) + VIA2_HALF + tech.VIA2_M3_END
        for x in xs:
            canvas.riser(cell, x, low, high)
            for y in ys:
                canvas.via2(cell, x, y)
            if export and net in ports:
                exits.append((x, net))

    # port labels, on the first track of each port
    for port in ports:
        _, y, low, high = tracks[port][0]
        cell.shapes(canvas.labels["m2"]).insert(db.DText(port, db.DTrans(snap((low + high) / 2), y)))

    box = cell.dbbox()
    exits.sort()
    tile = Tile(cell, exits, cell_top, box, tech.BLOCK_GAP, {port: [port] for port in ports}, anchor=0.0)
    return Assembly(tile, placements, partners)
