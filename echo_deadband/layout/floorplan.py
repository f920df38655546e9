"""From a cell's device list to tiles in bands."""

from dataclasses import dataclass

from . import tech
from .assemble import Band, Placed, Row
from .geometry import LayoutError, interleave, snap
from .magic import DeviceSpec
from .tiles import cap_array_tile, cap_tile, mos_tile, read_cap, read_device, read_mos

TERMINALS = ("d", "g", "s", "b")
WIDTH_TOLERANCE = 0.009        # fingers on the 10 nm grid, inside the 1 % that LVS allows
TWO_STRAP_FINGER = 0.84         # narrowest finger that holds separate source and drain straps
THREE_STRAP_FINGER = 1.30       # and the two drains of an interleaved pair as well
PAIR_GROUP = "input_pair"
ARRAY_PREFIX = "array_"
SENSITIVE = {"x1p", "x1n", "vcpp", "vcpn", "vcnp", "vcnn", "vfb", "vbn", "iref"}


def fingers_of(device, pair=False):
    """Fingers drawn for a device (m copies of nf fingers); even in each half of an interdigitated pair,
    so the halves can go A B B A."""
    count = device["nf"] * device["mult"]
    return 2 * count if pair and count % 2 else count


def finger_width(device, fingers):
    total = device["w"] * device["mult"]
    width = snap(total / fingers, 0.01)
    if abs(width * fingers / total - 1) > WIDTH_TOLERANCE:
        raise LayoutError(f"{device['name']}: W = {total} um cannot be split into {fingers} fingers "
                          f"on the 10 nm grid within {WIDTH_TOLERANCE:.1%}")
    return width


def is_mos(device):
    return not device["kind"].startswith("cap_")


def spec_of(device, pair=False):
    if not is_mos(device):
        return DeviceSpec(device["kind"], snap(device["w"], 0.01), snap(device["l"], 0.01))
    fingers = fingers_of(device, pair)
    if pair:
        width = finger_width(device, fingers)
        if width < THREE_STRAP_FINGER:
            raise LayoutError(f"{device['name']}: fingers of {width} um are too narrow to interleave the pair "
                              f"(at least {THREE_STRAP_FINGER} um)")
        # Short gates get one contact a finger, alternately at each end, so the two
        # gate nets interleave on both rows and need a second strap level on each.
        length = snap(device["l"], 0.01)
        levels = 2 if length < tech.STAGGERED_BELOW else 1
        return DeviceSpec(device["kind"], width, length, 2 * fingers, bottom_gates=True, gate_levels=levels)

    # Narrow fingers are merged into fewer, wider ones: LVS compares the total width only.
    total = device["w"] * device["mult"]
    while fingers > 1 and total / fingers < TWO_STRAP_FINGER:
        fingers -= 1
    return DeviceSpec(device["kind"], finger_width(device, fingers), snap(device["l"], 0.01), fingers)


def group_of(device):
    """The group without a side suffix (array_p and array_n are one group)."""
    group = device["group"]
    return group[:-2] if device["side"] and group.endswith(f"_{device['side']}") else group


def partner_of(device, devices):
    """The mirror copy of a side device: same kind, group and role on the other side."""
    other = "n" if device["side"] == "p" else "p"

    def alike(one):
        return one["kind"] == device["kind"] and group_of(one) == group_of(device) and one["role"] == device["role"]

    found = [one for one in devices if one["side"] == other and alike(one)]
    if len(found) > 1:
        index = [one for one in devices if one["side"] == device["side"] and alike(one)].index(device)
        found = found[index:index + 1]
    if len(found) != 1:
        raise LayoutError(f"{device['name']} has no mirror copy on side {other}")
    return found[0]


def pattern(device):
    """Which terminals share a net, as a tuple of first-terminal indices."""
    keys = device["nets"]
    names = TERMINALS if is_mos(device) else ("c0", "c1")
    return tuple(next(other for other in names if keys[other] == keys[name]) for name in names)


@dataclass
class Library:
    """Device cells read into the canvas, each once."""
    canvas: object
    paths: dict

    def __post_init__(self):
        self.cells, self.shapes = {}, {}

    def mos(self, spec):
        if spec not in self.cells:
            cell = read_device(self.canvas, self.paths[spec], spec.name)
            self.cells[spec] = cell
            self.shapes[spec] = read_mos(self.canvas, cell, spec.nf, spec.name)
        return self.cells[spec], self.shapes[spec]

    def cap(self, spec):
        if spec not in self.cells:
            cell = read_device(self.canvas, self.paths[spec], spec.name)
            self.cells[spec] = cell
            self.shapes[spec] = read_cap(self.canvas, cell, spec.name)
        return self.cells[spec], self.shapes[spec]


def gap_of(device):
    if not is_mos(device):
        return tech.BLOCK_GAP
    return tech.HV_GAP if "g5v0" in device["kind"] else tech.TILE_GAP


def device_tile(library, cell_name, device, parity=None):
    spec = spec_of(device)
    cell, shape = library.mos(spec)
    stripes = ["d" if index % 2 == 0 else "s" for index in range(spec.nf + 1)]
    nets = device["nets"]
    joined = {key: next(other for other in TERMINALS if nets[other] == nets[key]) for key in TERMINALS}
    return mos_tile(library.canvas, f"{cell_name}_{device['name']}", cell, shape, stripes, ["g"] * spec.nf, "b",
                    joined, {}, gap_of(device), parity)


def pair_tile(library, cell_name, first, second, parity):
    """Both halves of the input pair in one diffusion, fingers A B B A, sources shared."""
    if first["nets"]["s"] != second["nets"]["s"] or first["nets"]["b"] != second["nets"]["b"]:
        raise LayoutError(f"{first['name']} and {second['name']} must share source and body to interleave")
    size = ("kind", "w", "l", "nf", "mult")
    if [first[key] for key in size] != [second[key] for key in size]:
        raise LayoutError(f"{first['name']} and {second['name']} differ in size")
    spec = spec_of(first, pair=True)
    cell, shape = library.mos(spec)
    order, owners = interleave(spec.nf // 2)
    stripes = [owner if owner == "s" else f"{owner}.d" for owner in owners]
    fingers = [f"{owner}.g" for owner in order]
    nets = {"A.d": first["nets"]["d"], "A.g": first["nets"]["g"], "B.d": second["nets"]["d"],
            "B.g": second["nets"]["g"], "s": first["nets"]["s"], "b": first["nets"]["b"]}
    joined = {key: next(other for other in nets if nets[other] == nets[key]) for key in nets}
    side_rank = {"A.d": 0, "A.g": 0, "B.d": 2, "B.g": 2}
    tile = mos_tile(library.canvas, f"{cell_name}_{first['name']}_{second['name']}", cell, shape, stripes, fingers,
                    "b", joined, side_rank, gap_of(first), parity)
    return tile, nets


class Plan:
    """Tiles of one cell, sorted into rows."""

    def __init__(self, library, cell, subcells):
        self.library, self.cell, self.subcells = library, cell, subcells
        self.name = cell["name"]
        self.devices = cell["devices"]
        self.nets_sides, self.net_partners = self.sides()
        self.grids = {}

    def sides(self):
        users = {}
        for device in self.devices:
            for net in device["nets"].values():
                users.setdefault(net, set()).add(device["side"])
        sides = {net: (found.pop() if len(found) == 1 else "") for net, found in users.items()}
        partners = {}
        for device in self.devices:
            if device["side"] != "p":
                continue
            partner = partner_of(device, self.devices)
            for key, net in device["nets"].items():
                if net != partner["nets"][key]:
                    partners[net] = partner["nets"][key]
        return sides, partners

    def side_pair(self, device, tile):
        partner = partner_of(device, self.devices)
        if pattern(device) != pattern(partner):
            raise LayoutError(f"{device['name']} and {partner['name']} are wired differently")
        return (Placed(device["name"], tile, {key: device["nets"][key] for key in tile.keys}),
                Placed(partner["name"], tile, {key: partner["nets"][key] for key in tile.keys}))

    def build(self):
        """Bands from the bottom: nfets facing pfets, then the capacitors, then subcells and arrays.

        Where a cell holds arrays or the amplifier, its side switches face them
        across one channel, so the summing nodes and the bottom plates never
        leave that channel.
        """
        library, name = self.library, self.name
        nfets, pfets, caps, blocks, switches = Row(), Row(), Row(), Row(), Row()

        pair = [device for device in self.devices if device["group"] == PAIR_GROUP]
        if pair:
            if len(pair) != 2 or {device["side"] for device in pair} != {"p", "n"}:
                raise LayoutError(f"{name}: the input pair group must hold one device a side")
            first = next(device for device in pair if device["side"] == "p")
            second = next(device for device in pair if device["side"] == "n")
            row = pfets if first["kind"].startswith("pfet") else nfets
            tile, nets = pair_tile(library, name, first, second, parity=int(row is pfets))
            row.center.append(Placed(f"{first['name']}+{second['name']}", tile, nets))

        for instance in self.cell["instances"]:
            placed = Placed(instance["name"], self.subcells[instance["cell"]], dict(instance["nets"]))
            if instance["cell"] == "ringamp":
                blocks.center.append(placed)
            else:
                nfets.center.insert(0, placed)

        arrays = [device for device in self.devices if device["group"].startswith(ARRAY_PREFIX)]
        for group in dict.fromkeys(device["group"] for device in arrays if device["side"] == "p"):
            blocks.sides.append(self.array_pair([device for device in arrays if device["group"] == group]))

        # thick-oxide devices outermost, each row in the order of the device list
        rest = [device for device in self.devices if device not in pair and device not in arrays]
        rest.sort(key=lambda device: ("g5v0" in device["kind"], self.devices.index(device)))
        for device in rest:
            if device["side"] == "n":
                continue
            if not is_mos(device):
                if device["mult"] != 1:
                    raise LayoutError(f"{device['name']}: a lone MIM of more than one unit is not drawn; "
                                      "give it one unit or an array group")
                row = caps
                cell, shape = library.cap(spec_of(device))
                tile = cap_tile(library.canvas, f"{name}_{device['name']}", cell, shape)
            elif device["side"] and blocks:
                row = switches
                tile = device_tile(library, name, device)
            else:
                row = pfets if device["kind"].startswith("pfet") else nfets
                parity = int(row is pfets) if device["side"] == "" else None
                tile = device_tile(library, name, device, parity)
            if device["side"] == "":
                row.center.append(Placed(device["name"], tile, {key: device["nets"][key] for key in tile.keys}))
            else:
                row.sides.append(self.side_pair(device, tile))

        bands = [Band(nfets, pfets)]
        bands += [Band(row, Row()) for row in (caps,) if row]
        if blocks:
            bands.append(Band(blocks, switches))
        return bands

    def quiet_nets(self):
        """The summing nodes (gates of the input pair and top plates of the arrays), and the nodes that
        extraction showed to be hurt by a neighbouring track: the first- and second-stage outputs and the
        bias and tail-gate nets."""
        found = {device["nets"]["g"] for device in self.devices if device["group"] == PAIR_GROUP}
        found |= {device["nets"]["c0"] for device in self.devices if device["group"].startswith(ARRAY_PREFIX)}
        return found | (SENSITIVE & self.cell_nets())

    def array_pair(self, members):
        if len(members) != 2:
            raise LayoutError(f"{self.name}: an array holds exactly two capacitors, found {len(members)}")
        first, second = members
        if (first["w"], first["l"]) != (second["w"], second["l"]):
            raise LayoutError(f"{first['name']} and {second['name']} must use the same unit")
        if first["nets"]["c0"] != second["nets"]["c0"]:
            raise LayoutError(f"{first['name']} and {second['name']} must share the top plate")
        if "vss" not in self.cell_nets():
            raise LayoutError(f"{self.name}: the dummies need a vss net")
        spec = spec_of(first)
        cell, shape = self.library.cap(spec)
        tile, grid = cap_array_tile(self.library.canvas, f"{self.name}_{first['group']}", cell, shape,
                                    first["mult"], second["mult"])
        self.grids[first["group"]] = grid

        def nets(a, b):
            return {"top": a["nets"]["c0"], "A": a["nets"]["c1"], "B": b["nets"]["c1"], "dummy": "vss"}

        mirror_a, mirror_b = partner_of(first, self.devices), partner_of(second, self.devices)
        return (Placed(first["group"], tile, nets(first, second)),
                Placed(mirror_a["group"], tile, nets(mirror_a, mirror_b)))

    def cell_nets(self):
        names = {name for name, _ in self.cell["ports"]}
        for item in self.devices + self.cell["instances"]:
            names.update(item["nets"].values())
        return names


def specs(cells):
    """Every device cell that the floorplans will ask for."""
    found = set()
    for cell in cells:
        devices = cell["devices"]
        pair = [device for device in devices if device["group"] == PAIR_GROUP and device["side"] == "p"]
        for device in devices:
            if device["group"] == PAIR_GROUP:
                continue
            found.add(spec_of(device))
        for device in pair:
            found.add(spec_of(device, pair=True))
    return found
