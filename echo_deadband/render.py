"""xschem schematics and symbols of the cells, and the SPICE netlists that xschem writes from them."""

import json
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import jinja2

from .circuit import CAP_KINDS, MOS_KINDS, Cell, Device, Instance
from .files import copy_built

XSCHEM_VERSION = "3.4.7"
VIEW_SUFFIXES = (".sch", ".sym", ".spice")
PINS = {**{kind: ("d", "g", "s", "b") for kind in MOS_KINDS}, **{kind: ("c0", "c1") for kind in CAP_KINDS}}
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
XSCHEM_TIMEOUT_S = 300

# placement, in xschem units
COLUMN = 300
ROW = 120
BAND_TITLE = 40
BAND_GAP = 40
SIDE_COLUMNS = 4
CENTER_COLUMNS = 8
PORT_PITCH = 30
PIN_PITCH = 20
BOX_HALF_WIDTH = 60
SUBCELL_MARGIN = 160
LEFT_EDGE = -SIDE_COLUMNS * COLUMN


class RenderError(ValueError):
    pass


# cells.json

def _identifier(label, what, value):
    if not isinstance(value, str) or not NAME.match(value):
        raise RenderError(f"{label}: {what} {value!r} is not a plain identifier")


def _device(cell, item):
    label = f"cells.json: cell {cell} device {item.get('name', '?')}"
    for key in ("name", "kind", "nets", "w", "l"):
        if key not in item:
            raise RenderError(f"{label}: no {key!r}")
    _identifier(label, "name", item["name"])

    kind = item["kind"]
    if kind not in PINS:
        raise RenderError(f"{label}: unknown device kind {kind!r}, expected one of {', '.join(PINS)}")
    nets = item["nets"]
    if not isinstance(nets, dict):
        raise RenderError(f"{label}: nets must map pins to nets")
    for pin in PINS[kind]:
        if not nets.get(pin):
            raise RenderError(f"{label}: net of pin {pin!r} is missing")
        _identifier(label, f"net of pin {pin!r}", nets[pin])
    extra = sorted(set(nets) - set(PINS[kind]))
    if extra:
        raise RenderError(f"{label}: {kind} has no pin {extra[0]!r}")

    for key in ("w", "l"):
        value = item[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise RenderError(f"{label}: {key} must be a positive number, got {value!r}")
    for key in ("nf", "mult"):
        value = item.get(key, 1)
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise RenderError(f"{label}: {key} must be a positive integer, got {value!r}")
    return Device(name=item["name"], kind=kind, nets=dict(nets), w=item["w"], l=item["l"],
                  nf=item.get("nf", 1), mult=item.get("mult", 1), side=item.get("side", ""),
                  group=item.get("group", ""), role=item.get("role", ""))


def _instance(cell, item, known):
    label = f"cells.json: cell {cell} instance {item.get('name', '?')}"
    for key in ("name", "cell", "nets"):
        if key not in item:
            raise RenderError(f"{label}: no {key!r}")
    _identifier(label, "name", item["name"])
    child = known.get(item["cell"])
    if child is None:
        raise RenderError(f"{label}: cell {item['cell']!r} is not listed before it")
    for port in child.port_names():
        if not item["nets"].get(port):
            raise RenderError(f"{label}: net of port {port!r} is missing")
        _identifier(label, f"net of port {port!r}", item["nets"][port])
    extra = sorted(set(item["nets"]) - set(child.port_names()))
    if extra:
        raise RenderError(f"{label}: {child.name} has no port {extra[0]!r}")
    return Instance(name=item["name"], cell=child.name, nets=dict(item["nets"]), side=item.get("side", ""))


def load_cells(cells_json):
    """The cells of cells.json, checked, in file order (bottom up)."""
    try:
        raw = json.loads(Path(cells_json).read_text())
    except json.JSONDecodeError as error:
        raise RenderError(f"{cells_json}: not valid JSON: {error}") from None
    if not isinstance(raw, list) or not raw:
        raise RenderError(f"{cells_json}: expected a list of cells")

    known = {}
    for entry in raw:
        if not isinstance(entry, dict):
            raise RenderError(f"{cells_json}: expected a table for every cell, got {entry!r}")
        name = entry.get("name")
        _identifier("cells.json", "cell name", name)
        if name in known:
            raise RenderError(f"cells.json: cell {name} is listed twice")
        ports = entry.get("ports") or []
        if not ports:
            raise RenderError(f"cells.json: cell {name} has no ports")
        for port in ports:
            if len(port) != 2 or port[1] not in ("in", "out", "inout"):
                raise RenderError(f"cells.json: cell {name} has a bad port {port!r}")
            _identifier(f"cells.json: cell {name}", "port", port[0])
        devices = [_device(name, item) for item in entry.get("devices", [])]
        instances = [_instance(name, item, known) for item in entry.get("instances", [])]
        names = [item.name for item in devices + instances]
        twice = sorted({item for item in names if names.count(item) > 1})
        if twice:
            raise RenderError(f"cells.json: cell {name} names {twice[0]} twice")
        known[name] = Cell(name, [tuple(port) for port in ports], devices, instances, entry.get("about", ""))
    return list(known.values())


def _subcells(cell, cells):
    """Cells below cell, each once, deepest first."""
    found = []
    for instance in cell.instances:
        for child in _subcells(cells[instance.cell], cells) + [cells[instance.cell]]:
            if child not in found:
                found.append(child)
    return found


# symbols and placement

@dataclass(frozen=True)
class Pin:
    name: str
    x: float
    y: float


@dataclass
class Placed:
    symbol: str
    x: float
    y: float
    flip: int
    props: str
    nets: dict


def symbol_pins(path):
    """Pins of an xschem symbol in file order, at the centres of its B 5 boxes."""
    pins = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{.*?\bname=([^\s}]+)", line)
        if match:
            x1, y1, x2, y2 = (float(value) for value in match.groups()[:4])
            pins.append(Pin(match.group(5), (x1 + x2) / 2, (y1 + y2) / 2))
    if not pins:
        raise RenderError(f"{path}: no pins")
    return pins


def _number(value):
    """Shortest text that reads back as exactly value."""
    value = float(value)
    return str(int(value)) if value.is_integer() else repr(value)


def _environment():
    # xschem files are full of braces, so the templates use << >> and <% %> instead of jinja's own
    env = jinja2.Environment(
        loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
        variable_start_string="<<", variable_end_string=">>",
        block_start_string="<%", block_end_string="%>",
        comment_start_string="<#", comment_end_string="#>",
        keep_trailing_newline=True, undefined=jinja2.StrictUndefined)
    env.filters["xschem"] = lambda text: re.sub(r"([\\{}])", r"\\\1", str(text))
    env.filters["coordinate"] = _number
    return env


def _netlisted(device):
    """(W, nf, mult) as the schematic gives them. A device of several fingers is written as that many
    one-finger devices in parallel, as the layout draws it and extraction returns it, because with the
    kit's ngbehavior=hsa the models treat nf > 1 as one device with a different current."""
    if not device.is_mos:
        return device.w, 1, device.mult
    return round(device.w / device.nf, 6), 1, device.nf * device.mult


def _device_props(device):
    w, nf, mult = _netlisted(device)
    props = [f"name={device.name}", f"model={device.kind}", f"W={_number(w)}", f"L={_number(device.l)}"]
    if device.is_mos:
        props += [f"nf={nf}", f"mult={mult}"]
    else:
        props.append(f"MF={device.mult}")
    return " ".join(props + ["spiceprefix=X"])


def _band(device):
    group = device.group or "devices"
    if device.side and group.endswith("_" + device.side):
        group = group[: -len(device.side) - 1]
    return group


def _side_rows(devices):
    rows = []
    for part in ([d for d in devices if d.is_cap], [d for d in devices if d.is_mos]):
        rows += [part[start:start + SIDE_COLUMNS] for start in range(0, len(part), SIDE_COLUMNS)]
    return rows


def _place_device(device, x, y, flip):
    return Placed(f"sky130_fd_pr/{device.kind}.sym", x, y, int(flip), _device_props(device), device.nets)


def _place_devices(cell, top):
    """Devices in bands by group: side p left of the axis, side n mirrored to the right, the rest centred."""
    placed, texts = [], []
    bands = {}
    for device in cell.devices:
        bands.setdefault(_band(device), []).append(device)

    y = top
    for band, devices in bands.items():
        texts.append({"body": band.replace("_", " "), "x": LEFT_EDGE, "y": y, "size": 0.5})
        y += BAND_TITLE

        left = _side_rows([d for d in devices if d.side == "p"])
        right = _side_rows([d for d in devices if d.side == "n"])
        for index in range(max(len(left), len(right))):
            for rows, sign in ((left, -1), (right, 1)):
                row = rows[index] if index < len(rows) else []
                for column, device in enumerate(row):
                    x = sign * ((len(row) - column) * COLUMN - COLUMN // 2)
                    placed.append(_place_device(device, x, y + ROW // 2, sign > 0))
            y += ROW

        middle = [d for d in devices if d.side not in ("p", "n")]
        for start in range(0, len(middle), CENTER_COLUMNS):
            row = middle[start:start + CENTER_COLUMNS]
            for column, device in enumerate(row):
                x = (2 * column - len(row) + 1) * COLUMN // 2
                placed.append(_place_device(device, x, y + ROW // 2, False))
            y += ROW
        y += BAND_GAP
    return placed, texts, y


def _place_instances(cell, pin_tables, top):
    """Subcells side by side in one band above the devices."""
    if not cell.instances:
        return [], [], top
    spans = []
    for instance in cell.instances:
        pins = pin_tables[f"{instance.cell}.sym"]
        width = max(p.x for p in pins) - min(p.x for p in pins) + 2 * SUBCELL_MARGIN
        spans.append((width, min(p.y for p in pins), max(p.y for p in pins)))

    placed = []
    row_top = top + BAND_TITLE + 2 * PIN_PITCH
    x = -sum(width for width, _, _ in spans) / 2
    for instance, (width, low, _) in zip(cell.instances, spans):
        center = 10 * round((x + width / 2) / 10)
        placed.append(Placed(f"{instance.cell}.sym", center, row_top - low, 0, f"name={instance.name}",
                             instance.nets))
        x += width
    bottom = row_top + max(high - low for _, low, high in spans) + 2 * PIN_PITCH + BAND_GAP
    return placed, [{"body": "subcells", "x": LEFT_EDGE, "y": top, "size": 0.5}], bottom


def _labels(placed, pin_tables):
    """A lab_pin exactly on every pin, its text pointing away from the symbol."""
    labels = []
    for item in placed:
        for pin in pin_tables[item.symbol]:
            net = item.nets.get(pin.name, item.nets.get(pin.name.lower()))
            if net is None:
                raise RenderError(f"{item.props.split()[0]}: pin {pin.name} of {item.symbol} has no net")
            dx = -pin.x if item.flip else pin.x
            text_left = dx < 0 or (dx == 0 and not item.flip)
            labels.append(Placed("devices/lab_pin.sym", item.x + dx, item.y + pin.y, 0 if text_left else 1,
                                 f"name=l{len(labels) + 1} lab={net}", {}))
    return labels


def _ports(cell):
    symbols = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}
    return [Placed(symbols[direction], LEFT_EDGE - 300, index * PORT_PITCH, 0, f"name=p{index + 1} lab={name}", {})
            for index, (name, direction) in enumerate(cell.ports)]


def schematic_text(cell, header, pin_tables, env):
    title = f"{cell.name}, {cell.about}" if cell.about else cell.name
    instances, instance_texts, top = _place_instances(cell, pin_tables, 0)
    devices, device_texts, _ = _place_devices(cell, top)
    symbols = instances + devices
    return env.get_template("schematic.sch.j2").render(
        header=header, xschem_version=XSCHEM_VERSION,
        texts=[{"body": title, "x": LEFT_EDGE, "y": -120, "size": 0.8}] + instance_texts + device_texts,
        placed=_ports(cell) + symbols + _labels(symbols, pin_tables))


def symbol_text(cell, header, env):
    """A box with inputs on the left, outputs on the right and inouts after a gap on the shorter side."""
    left = [name for name, direction in cell.ports if direction == "in"]
    right = [name for name, direction in cell.ports if direction == "out"]
    inouts = [name for name, direction in cell.ports if direction == "inout"]
    if inouts:
        shorter = left if len(left) <= len(right) else right
        shorter.extend(([None] if shorter else []) + inouts)

    rows = max(len(left), len(right))
    top = -PIN_PITCH * (rows // 2)
    where = {}
    for names, sign in ((left, -1), (right, 1)):
        for index, name in enumerate(names):
            if name is not None:
                where[name] = (sign, top + index * PIN_PITCH)

    pins = []
    for name, direction in cell.ports:
        sign, y = where[name]
        pins.append({"name": name, "direction": direction, "x": sign * (BOX_HALF_WIDTH + PIN_PITCH), "y": y,
                     "inner": sign * BOX_HALF_WIDTH, "text_x": sign * (BOX_HALF_WIDTH - 5),
                     "text_flip": 0 if sign < 0 else 1})
    box = {"left": -BOX_HALF_WIDTH, "right": BOX_HALF_WIDTH, "top": top - PIN_PITCH,
           "bottom": top + rows * PIN_PITCH}
    return env.get_template("symbol.sym.j2").render(header=header, xschem_version=XSCHEM_VERSION,
                                                    box=box, pins=pins)


# netlisting

def _xschem(name, out_dir, kit_dir, work):
    """Netlist NAME.sch with xschem in batch and hand back the netlist text."""
    home = work / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    raw = work / "raw"
    raw.mkdir(parents=True, exist_ok=True)
    target = raw / f"{name}.spice"
    target.unlink(missing_ok=True)

    env = dict(os.environ, HOME=str(home), PDK_ROOT=str(kit_dir.parent), PDK=kit_dir.name)
    env.pop("DISPLAY", None)
    command = ["xschem", "-n", "-s", "-q", "-x",
               "--rcfile", str(kit_dir / "libs.tech" / "xschem" / "xschemrc"),
               "--tcl", f"set undo_type memory; append XSCHEM_LIBRARY_PATH {{:{out_dir}}}",
               "-o", str(raw), "-N", f"{name}.spice", f"{name}.sch"]
    try:
        result = subprocess.run(command, cwd=out_dir, env=env, capture_output=True, text=True,
                                timeout=XSCHEM_TIMEOUT_S)
    except FileNotFoundError:
        raise RenderError("xschem is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise RenderError(f"xschem took over {XSCHEM_TIMEOUT_S} s on {name}.sch") from None
    log = work / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    text = target.read_text() if target.is_file() else ""
    missing = [line.split()[1] for line in text.splitlines() if "IS MISSING" in line]

    if missing:
        raise RenderError(f"xschem found no symbol for {', '.join(missing)} in {name}.sch, see {target}")
    if result.returncode != 0:
        raise RenderError(f"xschem failed on {name}.sch with exit code {result.returncode}, see {log}")
    if not text:
        raise RenderError(f"xschem wrote no netlist for {name}.sch, see {log}")
    if not re.search(r"^\.end\s*\Z", text, re.MULTILINE):
        raise RenderError(f"xschem netlist of {name}.sch is truncated (no .end), see {target}")
    return text


def _stable(text, out_dir, header):
    """Netlist with the header line first and no path of this machine in it."""
    text = text.replace(f"{out_dir}/", "")
    absolute = re.search(r"^\*\* s[cy][hm]_path: /.*$", text, re.MULTILINE)
    if absolute or str(out_dir) in text:
        raise RenderError(f"netlist still names a path of this machine: {absolute.group(0) if absolute else out_dir}")
    return f"* {header}\n{text}"


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    params: dict


PARAM = re.compile(r"(\w+)=('[^']*'|\"[^\"]*\"|\{[^}]*\}|\S+)")


def parse_netlist(text):
    """Subcircuits of a SPICE netlist, the commented top one included, as {name: (ports, elements)}."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    circuits, current = {}, None
    for line in lines:
        opening = re.match(r"^(?:\*\*)?\.subckt\s+(\S+)(.*)$", line, re.IGNORECASE)
        if opening:
            current = (opening.group(1), opening.group(2).split(), [])
            circuits[current[0]] = current[1:]
            continue
        if re.match(r"^(?:\*\*)?\.ends\b", line, re.IGNORECASE):
            current = None
            continue
        if current is None or not line.strip() or line.startswith(("*", ".")):
            continue
        first = PARAM.search(line)
        head = (line[: first.start()] if first else line).split()
        params = {key.lower(): value for key, value in PARAM.findall(line[first.start():])} if first else {}
        current[2].append(Element(head[0], head[1:-1], head[-1], params))
    return circuits


def _same(text, value):
    try:
        return abs(float(text) - float(value)) <= 1e-9 * max(1.0, abs(float(value)))
    except ValueError:
        return False


def check_netlist(text, cell, cells, source):
    """Differences between a netlist and the cells of cells.json, as a list of lines."""
    circuits = parse_netlist(text)
    problems = []
    for expected in _subcells(cell, cells) + [cell]:
        if expected.name not in circuits:
            problems.append(f"no subcircuit {expected.name}")
            continue
        ports, elements = circuits[expected.name]
        where = f"{expected.name}"
        if ports != expected.port_names():
            problems.append(f"{where}: ports {' '.join(ports)}, expected {' '.join(expected.port_names())}")
        found = {element.name: element for element in elements}

        for device in expected.devices:
            element = found.pop(f"X{device.name}", None)
            if element is None:
                problems.append(f"{where}: device X{device.name} is missing")
                continue
            nodes = [device.nets[pin] for pin in PINS[device.kind]]
            if element.nodes != nodes:
                problems.append(f"{where}: X{device.name} on {' '.join(element.nodes)}, expected {' '.join(nodes)}")
            if element.model != f"sky130_fd_pr__{device.kind}":
                problems.append(f"{where}: X{device.name} is {element.model}, expected sky130_fd_pr__{device.kind}")
            w, nf, mult = _netlisted(device)
            wanted = {"w": w, "l": device.l, "m": mult}
            wanted.update({"nf": nf, "mult": mult} if device.is_mos else {"mf": device.mult})
            for key, value in wanted.items():
                if not _same(element.params.get(key, ""), value):
                    problems.append(f"{where}: X{device.name} has {key}={element.params.get(key)}, "
                                    f"expected {_number(value)}")

        for instance in expected.instances:
            element = found.pop(instance.name, None)
            if element is None:
                problems.append(f"{where}: instance {instance.name} is missing")
                continue
            nodes = [instance.nets[port] for port in cells[instance.cell].port_names()]
            if element.nodes != nodes or element.model != instance.cell:
                problems.append(f"{where}: {instance.name} is {element.model} on {' '.join(element.nodes)}, "
                                f"expected {instance.cell} on {' '.join(nodes)}")

        problems += [f"{where}: unexpected element {name}" for name in found]
    return [f"{source}: {problem}" for problem in problems]


# build and commit

def build(cells_json, out_dir, source=None, kit=None):
    """Write every schematic, symbol and netlist into out_dir and check the netlists against cells.json."""
    cells = {cell.name: cell for cell in load_cells(cells_json)}
    if kit is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise RenderError("PDK_ROOT is not set")
        kit = Path(root) / "sky130A"
    kit_dir = Path(kit).resolve()
    symbols = kit_dir / "libs.tech" / "xschem"
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    work = out_dir / "work"
    # The header opens the v record of every .sch and .sym, where xschem still finds the version after it.
    # xschem drops a line this long there when the file is saved again from the editor, which is harmless.
    header = f"generated by echo-deadband views from {source or cells_json}; do not edit"
    env = _environment()

    pin_tables = {}
    for kind in PINS:
        path = symbols / "sky130_fd_pr" / f"{kind}.sym"
        if not path.is_file():
            raise RenderError(f"kit symbol {path} is missing")
        pin_tables[f"sky130_fd_pr/{kind}.sym"] = symbol_pins(path)

    written = []
    used = {instance.cell for cell in cells.values() for instance in cell.instances}
    for name in [name for name in cells if name in used]:
        path = out_dir / f"{name}.sym"
        path.write_text(symbol_text(cells[name], header, env))
        pin_tables[path.name] = symbol_pins(path)
        written.append(path)

    for cell in cells.values():
        path = out_dir / f"{cell.name}.sch"
        path.write_text(schematic_text(cell, header, pin_tables, env))
        written.append(path)

    problems = []
    for cell in cells.values():
        text = _stable(_xschem(cell.name, out_dir, kit_dir, work), out_dir, header)
        path = out_dir / f"{cell.name}.spice"
        found = check_netlist(text, cell, cells, f"work/raw/{path.name}")
        if found:
            path.unlink(missing_ok=True)
            problems += found
            continue
        path.write_text(text)
        written.append(path)
    if problems:
        shown = "\n  ".join(problems[:20])
        more = f"\n  and {len(problems) - 20} more" if len(problems) > 20 else ""
        raise RenderError(f"xschem netlists in {work} differ from {cells_json}:\n  {shown}{more}")

    for path in written:
        print(f"wrote {path.relative_to(Path.cwd()) if path.is_relative_to(Path.cwd()) else path}")
    return written


def commit(out_dir, views_dir):
    """Copy the built schematics, symbols and netlists into views_dir."""
    built = sorted(path for path in Path(out_dir).iterdir() if path.suffix in VIEW_SUFFIXES)
    if not built:
        raise RenderError(f"{out_dir} holds no views, run echo-deadband views first")
    return copy_built(built, views_dir)
