import dataclasses
import json
import os
import stat
import sys
from fractions import Fraction

import klayout.db as db
import pytest

from echo_deadband import cli, layout
from echo_deadband.layout import floorplan, magic, tech, tiles
from echo_deadband.layout.floorplan import ARRAY_PREFIX, PAIR_GROUP, Library, pair_tile
from echo_deadband.layout.geometry import LayoutError, common_centroid, interleave
from echo_deadband.layout.magic import DeviceSpec


def _need_kit():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; Magic needs the sky130A kit to draw the devices")


def _build(cells_json, work, gds):
    _need_kit()
    return layout.build(cells_json, work, gds)


@pytest.fixture(scope="module")
def built(cells_json, tmp_path_factory):
    paths = _build(cells_json, tmp_path_factory.mktemp("layout"), tmp_path_factory.mktemp("gds"))
    cells = {cell["name"]: cell for cell in json.loads(cells_json.read_text())}
    return paths, cells


def mirrored(placements, partners):
    """Every side item and its partner: same row, opposite x, opposite orientation."""
    for first, second in partners.items():
        x1, y1, flip1 = placements[first][:3]
        x2, y2, flip2 = placements[second][:3]
        if abs(x1 + x2) > 1e-6 or abs(y1 - y2) > 1e-6 or flip1 == flip2:
            return False
    return True


def test_mirror_check_catches_an_asymmetric_pair():
    placements = {"MN2p": (-5.0, 1.0, False), "MN2n": (5.0, 1.0, True), "MP2p": (-4.0, 9.0, False),
                  "MP2n": (4.5, 9.0, True)}
    assert mirrored(placements, {"MN2p": "MN2n"})
    assert not mirrored(placements, {"MP2p": "MP2n"})


# measurements on the GDS

def _open(path, name):
    source = db.Layout()
    source.read(str(path))
    return source, source.cell(name)


def _tiles(cell):
    """Names of the tile cells in the top cell: side pairs, lone shared devices and items centred on the axis."""
    name, devices = cell["name"], cell["devices"]
    pairs, alone = set(), set()
    for device in devices:
        if device["group"] == PAIR_GROUP:
            continue
        if device["side"] == "p":
            item = device["group"] if device["group"].startswith(ARRAY_PREFIX) else device["name"]
            pairs.add(f"{name}_{item}")
        elif device["side"] == "":
            alone.add(f"{name}_{device['name']}")
    pair = sorted((device for device in devices if device["group"] == PAIR_GROUP), key=lambda d: d["side"] != "p")
    centred = {"_".join([name] + [device["name"] for device in pair])} if pair else set()
    centred |= {instance["cell"] for instance in cell["instances"]}
    return pairs, alone, centred


def symmetry_problems(path, cell):
    source, top = _open(path, cell["name"])
    if top is None:
        return [f"{path.name} holds no cell {cell['name']}"]
    copies = {}
    for instance in top.each_inst():
        copies.setdefault(instance.cell.name, []).append(instance.dcplx_trans)
    pairs, alone, centred = _tiles(cell)

    unknown = sorted(set(copies) - pairs - alone - centred)
    problems = [f"{name}: no device or subcell of {cell['name']}" for name in unknown]
    for name in sorted(alone | centred):
        if len(copies.get(name, [])) != 1:
            problems.append(f"{name}: {len(copies.get(name, []))} placed, expected one")
    for name in sorted(pairs):
        found = sorted(copies.get(name, []), key=lambda trans: trans.disp.x)
        if len(found) != 2:
            problems.append(f"{name}: {len(found)} placed, expected a mirrored pair")
            continue
        left, right = found
        placements = {"left": (left.disp.x, left.disp.y, left.is_mirror()),
                      "right": (right.disp.x, right.disp.y, right.is_mirror())}
        # a mirror about x = 0 turns a rotation by a into one by 180 - a
        if not mirrored(placements, {"left": "right"}) or round(left.angle + right.angle) % 360 != 180:
            problems.append(f"{name}: copies at ({left}) and ({right}) are not mirror images about x = 0")
    return problems


def axis_problems(path, cell):
    source, top = _open(path, cell["name"])
    if top is None:
        return [f"{path.name} holds no cell {cell['name']}"]
    _, _, centred = _tiles(cell)
    diff = source.layer(*tech.LAYERS["diff"])

    problems, seen = [], set()
    for instance in top.each_inst():
        if instance.cell.name not in centred:
            continue
        seen.add(instance.cell.name)
        box = db.Region(instance.cell.begin_shapes_rec(diff)).transformed(instance.cplx_trans).bbox()
        if box.empty():
            problems.append(f"{instance.cell.name}: no diffusion")
        elif box.left + box.right != 0:
            problems.append(f"{instance.cell.name}: diffusion from x = {box.left * source.dbu:.3f} to "
                            f"{box.right * source.dbu:.3f} um, not centred on x = 0")
    problems += [f"{name}: not placed" for name in sorted(centred - seen)]
    return problems


def _arrays(cell):
    """{array tile: {capacitor: (tile cells on its bottom plate, units)}} for the p-side arrays."""
    name, devices = cell["name"], cell["devices"]
    arrays = {}
    for device in devices:
        if device["side"] != "p" or not device["group"].startswith(ARRAY_PREFIX):
            continue
        net = device["nets"]["c1"]
        users = {f"{name}_{other['name']}" for other in devices
                 if net in other["nets"].values() and not other["group"].startswith(ARRAY_PREFIX)}
        arrays.setdefault(f"{name}_{device['group']}", {})[device["name"]] = (users, device["mult"])
    return arrays


def _wires(source, top):
    wires = {}
    for name in ("m2", "via2", "m3"):
        wires[name] = db.Region(top.begin_shapes_rec(source.layer(*tech.LAYERS[name])))
        wires[name].merge()
    return wires


def _net(wires, seed):
    """Metal2 and metal3 joined to seed through via2."""
    m3, m2, size = wires["m3"].interacting(seed), db.Region(), -1
    while size != m3.count() + m2.count():
        size = m3.count() + m2.count()
        cuts = wires["via2"].interacting(m3) + wires["via2"].interacting(m2)
        m3, m2 = wires["m3"].interacting(cuts + seed), wires["m2"].interacting(cuts)
    return m3, m2


def _centroid(points):
    return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)


def centroid_problems(path, cell):
    """Each array copy: its units sorted into capacitors by the switches their bottom plates reach,
    then the centroid of every capacitor against that of all its units."""
    source, top = _open(path, cell["name"])
    if top is None:
        return [f"{path.name} holds no cell {cell['name']}"]
    arrays = _arrays(cell)
    wires = _wires(source, top)
    plate = source.layer(*tech.LAYERS["m3"])
    dbu = source.dbu

    others = []
    for instance in top.each_inst():
        if instance.cell.name in arrays:
            continue
        regions = [db.Region(instance.cell.begin_shapes_rec(source.layer(*tech.LAYERS[name])))
                   .transformed(instance.cplx_trans) for name in ("m3", "m2")]
        others.append((instance.cell.name, regions))

    problems = []
    for tile, members in sorted(arrays.items()):
        copies = [instance for instance in top.each_inst() if instance.cell.name == tile]
        if not copies:
            problems.append(f"{tile}: not placed")
        for copy in copies:
            where = f"{tile} at x = {copy.dbbox().center().x:.2f} um"
            units = {member: [] for member in members}
            for unit in copy.cell.each_inst():
                region = db.Region(unit.cell.begin_shapes_rec(plate)).transformed(copy.cplx_trans * unit.cplx_trans)
                m3, m2 = _net(wires, region)
                reached = {name for name, (their_m3, their_m2) in others
                           if not (m3 & their_m3).is_empty() or not (m2 & their_m2).is_empty()}
                member = next((member for member, (users, _) in members.items() if reached == users), None)
                if member is None:
                    continue
                box = region.bbox()
                units[member].append((Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2)))

            counts = [f"{where}: {count} units of {member} expected, {len(units[member])} found"
                      for member, (_, count) in members.items() if len(units[member]) != count]
            if counts:
                problems += counts
                continue
            middle = _centroid([point for points in units.values() for point in points])
            for member, points in units.items():
                centre = _centroid(points)
                if centre != middle:
                    problems.append(f"{where}: {member} has its centroid at ({float(centre[0]) * dbu:.4f}, "
                                    f"{float(centre[1]) * dbu:.4f}) um, its array at "
                                    f"({float(middle[0]) * dbu:.4f}, {float(middle[1]) * dbu:.4f}) um")
    return problems


CHAIN = ("poly", "licon", "li", "mcon", "m1", "via1", "m2", "via2", "m3")


def gate_groups(source, tile):
    """Fingers of a MOS tile, left to right, grouped by what joins their gates through poly,
    contacts, vias and metal1 to metal3."""
    layers = {}
    for name in CHAIN + ("diff",):
        layers[name] = db.Region(tile.begin_shapes_rec(source.layer(*tech.LAYERS[name])))
        layers[name].merge()
    channels = layers["poly"] & layers["diff"]
    gates = sorted(channels.each(), key=lambda polygon: polygon.bbox().center().x)

    groups, seen = [], set()
    for index, gate in enumerate(gates):
        if index in seen:
            continue
        reached = [db.Region() for _ in CHAIN]
        reached[0] = layers["poly"].interacting(db.Region(gate))
        size = -1
        while size != sum(region.count() for region in reached):
            size = sum(region.count() for region in reached)
            for position, name in enumerate(CHAIN):
                near = db.Region()
                for other in (position - 1, position + 1):
                    if 0 <= other < len(CHAIN):
                        near += reached[other]
                reached[position] = (reached[position] + layers[name].interacting(near)).merged()
        group = tuple(other for other, polygon in enumerate(gates) if reached[0].interacting(db.Region(polygon)).count())
        seen.update(group)
        groups.append(group)
    return gates, groups


def pair_gate_problems(path, cell):
    """The input pair's gates: two nets, each on the fingers that the A B B A order gives its half."""
    source, top = _open(path, cell["name"])
    if top is None:
        return [f"{path.name} holds no cell {cell['name']}"]
    pair = sorted((device for device in cell["devices"] if device["group"] == PAIR_GROUP), key=lambda d: d["side"] != "p")
    if len(pair) != 2:
        return [f"{cell['name']}: {len(pair)} devices in the input pair, expected two"]
    name = "_".join([cell["name"]] + [device["name"] for device in pair])
    if not any(instance.cell.name == name for instance in top.each_inst()):
        return [f"{name}: not placed"]

    gates, groups = gate_groups(source, source.cell(name))
    if not gates or len(gates) % 4:
        return [f"{name}: {len(gates)} gate fingers, not a whole number of A B B A groups"]
    order, _ = interleave(len(gates) // 2)
    expected = sorted(tuple(index for index, owner in enumerate(order) if owner == half) for half in "AB")
    if sorted(groups) != expected:
        return [f"{name}: the gates join as {sorted(groups)}, expected {expected}"]
    return []


# the built layout

@pytest.mark.parametrize("name", ["ringamp", "cmfb", "mdac15"])
def test_every_cell_is_mirror_symmetric(built, name):
    paths, cells = built
    assert _tiles(cells[name])[0]
    assert symmetry_problems(paths[name], cells[name]) == []


@pytest.mark.parametrize("name", ["ringamp", "mdac15"])
def test_shared_items_sit_on_the_axis(built, name):
    paths, cells = built
    assert _tiles(cells[name])[2]
    assert axis_problems(paths[name], cells[name]) == []


def test_arrays_are_common_centroid(built):
    paths, cells = built
    assert _arrays(cells["mdac15"])
    assert centroid_problems(paths["mdac15"], cells["mdac15"]) == []


def test_input_pair_gates_are_two_interleaved_nets(built):
    paths, cells = built
    assert pair_gate_problems(paths["ringamp"], cells["ringamp"]) == []


# the input pair alone, at sizes the sizing may reach

def _pair_devices(kind, w, l, nf):
    return [{"name": f"M{side}", "kind": kind, "w": w, "l": l, "nf": nf, "mult": 1, "side": side, "group": PAIR_GROUP,
             "role": "", "nets": {"d": f"x{side}", "g": f"in{side}", "s": "tail", "b": "vss"}} for side in "pn"]


def _pair_gds(folder, kind, w, l, nf):
    """The pair tile of one size, drawn by Magic and placed alone in a cell named pair."""
    _need_kit()
    devices = _pair_devices(kind, w, l, nf)
    paths = magic.generate([floorplan.spec_of(devices[0], pair=True)], folder / "devices")
    drawing = db.Layout()
    drawing.dbu = 0.001
    tile, _ = pair_tile(Library(tiles.Canvas(drawing), paths), "pair", devices[0], devices[1], parity=0)
    top = drawing.create_cell("pair")
    top.insert(db.DCellInstArray(tile.cell.cell_index(), db.DTrans()))
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    path = folder / "pair.gds"
    drawing.write(str(path), options)
    return path, {"name": "pair", "devices": devices}


@pytest.mark.parametrize("kind, w, l, nf", [
    ("nfet_01v8", 8.0, 0.15, 2), ("nfet_01v8", 8.0, 0.25, 2), ("nfet_01v8", 8.0, 0.26, 2), ("nfet_01v8", 8.0, 0.3, 2),
    ("nfet_01v8", 200.0, 0.15, 40), ("pfet_01v8", 12.0, 0.15, 3)])
def test_pair_tile_keeps_its_gates_apart(tmp_path, kind, w, l, nf):
    path, cell = _pair_gds(tmp_path, kind, w, l, nf)
    assert pair_gate_problems(path, cell) == []


@pytest.mark.parametrize("short_by, fits", [(0.0, True), (0.005, False)])
def test_staggered_pair_needs_room_under_the_guard_ring(tmp_path, monkeypatch, short_by, fits):
    """The guard ring moved in until the outer gate strap and the body strap are exactly one
    strap pitch apart, then 5 nm further."""
    _need_kit()
    devices = _pair_devices("nfet_01v8", 8.0, 0.15, 2)
    spec = floorplan.spec_of(devices[0], pair=True)
    assert spec.gate_levels == 2
    paths = magic.generate([spec], tmp_path / "devices")
    _, shape = Library(tiles.Canvas(db.Layout()), paths).mos(spec)
    pad_y = max(box.center().y for box in shape.pads.values())
    spare = shape.ring.center().y - pad_y - 2 * tech.STRAP_PITCH
    monkeypatch.setattr(tech, "GUARD_Y", round(tech.GUARD_Y - spare - short_by, 3))
    if fits:
        path, cell = _pair_gds(tmp_path / "moved", "nfet_01v8", 8.0, 0.15, 2)
        assert pair_gate_problems(path, cell) == []
    else:
        with pytest.raises(LayoutError, match="guard ring sits too close"):
            _pair_gds(tmp_path / "moved", "nfet_01v8", 8.0, 0.15, 2)


def test_staggered_pair_without_a_second_level_is_refused(tmp_path, monkeypatch):
    spec_of = floorplan.spec_of

    def one_level(device, pair=False):
        return dataclasses.replace(spec_of(device, pair), gate_levels=1)
    monkeypatch.setattr(floorplan, "spec_of", one_level)
    with pytest.raises(LayoutError, match="guard ring sits too close"):
        _pair_gds(tmp_path, "nfet_01v8", 8.0, 0.15, 2)


def test_second_gate_level_moves_the_guard_ring():
    one, two = DeviceSpec("nfet_01v8", 4.0, 0.15, 4, True), DeviceSpec("nfet_01v8", 4.0, 0.15, 4, True, 2)
    assert "set_y_to_guard" not in one.overrides
    assert two.overrides == f"{two.parameters} set_y_to_guard {tech.GUARD_Y + tech.STRAP_PITCH:.3f}"
    assert one.name != two.name


# the measurements on broken copies

def _copy(path, folder, change):
    source = db.Layout()
    source.read(str(path))
    change(source)
    copy = folder / path.name
    source.write(str(copy))
    return copy


def _copies(source, top, tile):
    return sorted((instance for instance in source.cell(top).each_inst() if instance.cell.name == tile),
                  key=lambda instance: instance.dcplx_trans.disp.x)


@pytest.mark.parametrize("which", [0, 1])
@pytest.mark.parametrize("dx, dy", [(0.1, 0), (0.001, 0), (0, 0.1), (0, 0.001)])
def test_moved_copy_breaks_the_symmetry(built, tmp_path, which, dx, dy):
    paths, cells = built

    def change(source):
        _copies(source, "ringamp", "ringamp_MN2p")[which].transform(db.DCplxTrans(dx, dy))
    copy = _copy(paths["ringamp"], tmp_path, change)
    problems = symmetry_problems(copy, cells["ringamp"])
    assert len(problems) == 1 and problems[0].startswith("ringamp_MN2p: copies at")


def test_upside_down_copy_breaks_the_symmetry(built, tmp_path):
    paths, cells = built

    def change(source):
        right = _copies(source, "ringamp", "ringamp_MN2p")[1]
        right.dcplx_trans = db.DCplxTrans(1, 0, True, right.dcplx_trans.disp)
    copy = _copy(paths["ringamp"], tmp_path, change)
    problems = symmetry_problems(copy, cells["ringamp"])
    assert len(problems) == 1 and problems[0].startswith("ringamp_MN2p: copies at")


def test_lost_or_extra_copy_breaks_the_symmetry(built, tmp_path):
    paths, cells = built

    def change(source):
        _copies(source, "cmfb", "cmfb_SA1pN")[1].delete()
        lone = _copies(source, "cmfb", "cmfb_SRN")[0]
        source.cell("cmfb").insert(db.DCellInstArray(lone.cell_index, db.DCplxTrans(0, -10)))
    copy = _copy(paths["cmfb"], tmp_path, change)
    assert symmetry_problems(copy, cells["cmfb"]) == ["cmfb_SRN: 2 placed, expected one",
                                                      "cmfb_SA1pN: 1 placed, expected a mirrored pair"]


@pytest.mark.parametrize("name, tile, shift", [
    ("ringamp", "ringamp_MN1p_MN1n", 0.1), ("ringamp", "ringamp_MN1p_MN1n", 0.001),
    ("mdac15", "ringamp", 0.1), ("mdac15", "cmfb", 0.1)])
def test_moved_item_leaves_the_axis(built, tmp_path, name, tile, shift):
    paths, cells = built

    def change(source):
        _copies(source, name, tile)[0].transform(db.DCplxTrans(shift, 0))
    copy = _copy(paths[name], tmp_path, change)
    problems = axis_problems(copy, cells[name])
    assert len(problems) == 1 and problems[0].startswith(f"{tile}: diffusion from")


def _core_unit(source):
    """The first unit of array_p that sits inside the ring of dummies."""
    units = list(source.cell("mdac15_array_p").each_inst())
    xs = [unit.dcplx_trans.disp.x for unit in units]
    ys = [unit.dcplx_trans.disp.y for unit in units]
    return next(unit for unit in units if min(xs) < unit.dcplx_trans.disp.x < max(xs)
                and min(ys) < unit.dcplx_trans.disp.y < max(ys))


def test_nudged_unit_breaks_the_centroid(built, tmp_path):
    paths, cells = built
    copy = _copy(paths["mdac15"], tmp_path, lambda source: _core_unit(source).transform(db.DCplxTrans(0.001, 0)))
    problems = centroid_problems(copy, cells["mdac15"])
    assert len(problems) == 4 and all("has its centroid at" in problem for problem in problems)


def test_lost_unit_is_caught(built, tmp_path):
    paths, cells = built
    copy = _copy(paths["mdac15"], tmp_path, lambda source: _core_unit(source).delete())
    problems = centroid_problems(copy, cells["mdac15"])
    assert len(problems) == 2 and all(problem.endswith("2 units of CSp expected, 1 found") for problem in problems)


def _pair_tile_of(source):
    return next(cell for cell in source.each_cell() if cell.name == "ringamp_MN1p_MN1n")


def test_poly_bridge_between_the_halves_is_caught(built, tmp_path):
    paths, cells = built

    def change(source):
        tile = _pair_tile_of(source)
        gates, _ = gate_groups(source, tile)
        first, second = gates[0].bbox(), gates[1].bbox()
        diff = db.Region(tile.begin_shapes_rec(source.layer(*tech.LAYERS["diff"]))).bbox()
        tile.shapes(source.layer(*tech.LAYERS["poly"])).insert(
            db.Box(first.center().x, diff.top + 20, second.center().x, diff.top + 100))
    copy = _copy(paths["ringamp"], tmp_path, change)
    problems = pair_gate_problems(copy, cells["ringamp"])
    assert len(problems) == 1 and "the gates join as" in problems[0]


def test_lost_gate_via_is_caught(built, tmp_path):
    paths, cells = built

    def change(source):
        tile = _pair_tile_of(source)
        gates, _ = gate_groups(source, tile)
        x = gates[0].bbox().center().x
        shapes = tile.shapes(source.layer(*tech.LAYERS["via1"]))
        cuts = [shape for shape in shapes.each() if abs(shape.bbox().center().x - x) <= 5]
        assert cuts
        for shape in cuts:
            shapes.erase(shape)
    copy = _copy(paths["ringamp"], tmp_path, change)
    problems = pair_gate_problems(copy, cells["ringamp"])
    assert len(problems) == 1 and "(0,)" in problems[0]


def test_missing_pair_or_fingers_are_problems(built, tmp_path):
    paths, cells = built
    assert pair_gate_problems(paths["mdac15"], cells["mdac15"]) == ["mdac15: 0 devices in the input pair, expected two"]

    def unplaced(source):
        _copies(source, "ringamp", "ringamp_MN1p_MN1n")[0].delete()
    copy = _copy(paths["ringamp"], tmp_path, unplaced)
    assert pair_gate_problems(copy, cells["ringamp"]) == ["ringamp_MN1p_MN1n: not placed"]

    def no_diffusion(source):
        for cell in _pair_tile_of(source).each_child_cell():
            source.cell(cell).shapes(source.layer(*tech.LAYERS["diff"])).clear()
    copy = _copy(paths["ringamp"], tmp_path, no_diffusion)
    assert pair_gate_problems(copy, cells["ringamp"]) == [
        "ringamp_MN1p_MN1n: 0 gate fingers, not a whole number of A B B A groups"]


def test_swapped_units_break_the_centroid(cells_json, built, tmp_path, monkeypatch):
    _, cells = built

    def swapped(count_a, count_b):
        grid = common_centroid(count_a, count_b)
        grid[0][0], grid[0][1] = grid[0][1], grid[0][0]
        return grid
    monkeypatch.setattr(tiles, "common_centroid", swapped)
    paths = _build(cells_json, tmp_path / "work", tmp_path / "gds")
    assert symmetry_problems(paths["mdac15"], cells["mdac15"]) == []
    problems = centroid_problems(paths["mdac15"], cells["mdac15"])
    assert len(problems) == 4 and all("has its centroid at" in problem for problem in problems)


@pytest.mark.parametrize("check", [symmetry_problems, axis_problems, centroid_problems, pair_gate_problems])
def test_unreadable_or_wrong_gds_fails(built, tmp_path, check):
    paths, cells = built
    garbled = tmp_path / "mdac15.gds"
    garbled.write_bytes(b"not a GDS file")
    with pytest.raises(RuntimeError):
        check(garbled, cells["mdac15"])
    with pytest.raises(RuntimeError):
        check(tmp_path / "missing.gds", cells["mdac15"])
    assert check(paths["cmfb"], cells["mdac15"]) == ["cmfb.gds holds no cell mdac15"]


# failures stop the build before any GDS is written

FAKE_MAGIC = """#!{python}
import re, sys
script = open(sys.argv[-1]).read()
paths = re.findall(r"\\s(/\\S+\\.gds)\\}}", script)
mode = "{mode}"
if mode == "crash":
    print("segmentation fault", file=sys.stderr)
    sys.exit(1)
for path in paths[1:]:
    open(path, "wb").write(b"not empty")
print("DEVICES DONE")
"""


def _fake_magic(folder, mode):
    path = folder / f"magic_{mode}"
    path.write_text(FAKE_MAGIC.format(python=sys.executable, mode=mode))
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    rc = tmp_path / "pdk" / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    rc.parent.mkdir(parents=True)
    rc.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))


SPECS = [DeviceSpec("nfet_01v8", 1.0, 0.15), DeviceSpec("pfet_01v8", 2.0, 0.15, 2)]


def test_failed_magic_run_is_an_error(tmp_path, fake_kit):
    with pytest.raises(LayoutError, match="Magic failed"):
        magic.generate(SPECS, tmp_path / "devices", command=_fake_magic(tmp_path, "crash"))


def test_missing_device_gds_is_an_error(tmp_path, fake_kit):
    with pytest.raises(LayoutError, match="1 of 2 missing"):
        magic.generate(SPECS, tmp_path / "devices", command=_fake_magic(tmp_path, "partial"))


def test_failed_magic_leaves_no_layout(cells_json, tmp_path, fake_kit, monkeypatch):
    gds = tmp_path / "gds"
    gds.mkdir()
    for name in ("ringamp", "cmfb", "mdac15"):
        (gds / f"{name}.gds").write_bytes(b"stale")
    monkeypatch.setattr(magic, "COMMAND", _fake_magic(tmp_path, "partial"))
    with pytest.raises(LayoutError, match="missing"):
        layout.build(cells_json, tmp_path / "work", gds)
    assert not list(gds.glob("*.gds"))


def test_layout_command_reports_the_error(cells_json, tmp_path, fake_kit, monkeypatch, capsys):
    monkeypatch.setattr(magic, "COMMAND", _fake_magic(tmp_path, "crash"))
    folder = cells_json.parent.parent
    assert cli.main(["--build", str(folder), "layout"]) == 2
    assert "Magic failed on the device cells" in capsys.readouterr().err


def test_high_impedance_and_bias_nets_route_alone(cells_json):
    cells = {cell["name"]: cell for cell in json.loads(cells_json.read_text())}
    quiet = {name: floorplan.Plan(None, cell, {}).quiet_nets() for name, cell in cells.items()}
    assert {"x1p", "x1n", "vcpp", "vcpn", "vcnp", "vcnn", "vfb", "vbn", "iref", "inp", "inn"} <= quiet["ringamp"]
    assert {"x1p", "x1n", "vfb", "vbn", "iref", "sump", "sumn"} <= quiet["mdac15"]
    assert {"vfb", "vbn"} <= quiet["cmfb"]
    # a net a cell does not hold is no track of it
    assert "x1p" not in quiet["cmfb"]
