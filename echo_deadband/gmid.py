"""gm/ID tables of the kit's devices, swept in ngspice at the locked corners."""

import math
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ngspice
from .templating import environment

LENGTHS = {
    "nfet_01v8": (0.15, 0.3, 0.5, 1.0),
    "pfet_01v8": (0.15, 0.3, 0.5, 1.0),
    "pfet_01v8_lvt": (0.35, 0.5, 1.0),
    "nfet_g5v0d10v5": (0.5, 1.0),
    "pfet_g5v0d10v5": (0.5, 1.0),
}
WIDTH = 2.0
STEP = 0.02
QUANTITIES = ("id", "gm", "gds", "vth", "vdsat", "cgg")
COLUMNS = ("l", "vgs", "gm_id", "id_w", "gm_gds", "ft", "vth", "vdsat", "cgg_w")
LIMITS = "signoff/mdac15.limits.toml"
SWEEP_FILE = "sweep.txt"
DONE = "gmid sweep done"
TIMEOUT_S = 600
TEMPLATES = environment()


class TableError(RuntimeError):
    pass


BOLTZMANN_Q = 8.617333e-5


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def ut(self):
        """Thermal voltage."""
        return BOLTZMANN_Q * (self.temp + 273.15)


def corners(limits=LIMITS):
    with open(limits, "rb") as handle:
        raw = tomllib.load(handle)
    return [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"])) for c in raw["corner"]]


def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise TableError(f"no combined model library at {path}")
    return path


def probes(kind):
    return [f"@m.x{device}.msky130_fd_pr__{kind}[{quantity}]"
            for device in range(1, len(LENGTHS[kind]) + 1) for quantity in QUANTITIES]


def deck(kind, corner, output):
    return TEMPLATES.get_template("gmid_sweep.sp.j2").render(
        kind=kind, corner=corner, library=library(), polarity=kind[0], vds=round(corner.vdd / 2, 4),
        vgs_max=corner.vdd, step=STEP, lengths=LENGTHS[kind], width=WIDTH, probes=probes(kind),
        output=output, done=DONE)


def run(kind, corner, folder):
    """Sweep every length of one kind at one corner; returns the table rows."""
    try:
        result = ngspice.run(folder, deck(kind, corner, SWEEP_FILE), done=DONE, timeout_s=TIMEOUT_S)
    except ngspice.NgspiceError as error:
        raise TableError(f"{kind} at {corner.name}: {error}") from None
    return rows(result.folder / SWEEP_FILE, kind, corner.vdd)


def sweep_points(vgs_max):
    # ngspice stops at the last step that does not pass vgs_max
    return np.arange(math.floor(vgs_max / STEP + 1e-6) + 1) * STEP


def read_sweep(path, kind, vgs_max):
    """The wrdata columns of one sweep, checked to be whole: every probe, every step, every value."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"ngspice wrote no {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["v-sweep"] + probes(kind):
        raise TableError(f"{path}: the columns are not v-sweep and the {len(probes(kind))} probes of {kind}")
    width = len(lines[0])
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != width:
            raise TableError(f"{path}, line {number}: {len(fields)} values, expected {width}")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise TableError(f"{path}, line {number}: a value is not a number") from None
    data = np.array(values).reshape(-1, width)
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: a value is not finite")
    expected = sweep_points(vgs_max)
    if len(data) != len(expected) or not np.allclose(data[:, 0], expected, rtol=0, atol=STEP * 1e-3):
        found = f"{len(data)} points" + (f" up to {data[-1, 0]:g} V" if len(data) else "")
        raise TableError(f"{path}: the sweep is not whole, {found} where 0 to {expected[-1]:g} V in "
                         f"{STEP:g} V steps has {len(expected)}")
    return data


def rows(path, kind, vgs_max):
    data = read_sweep(path, kind, vgs_max)
    lengths = LENGTHS[kind]
    table = []
    for index, length in enumerate(lengths):
        column = {q: np.abs(data[:, 1 + index * len(QUANTITIES) + k]) for k, q in enumerate(QUANTITIES)}
        for i, vgs in enumerate(data[:, 0]):
            current = column["id"][i]
            gm, gds, cgg = column["gm"][i], column["gds"][i], column["cgg"][i]
            if current <= 0 or gm <= 0 or gds <= 0 or cgg <= 0:
                raise TableError(f"{path}: L = {length:g} um at VGS = {vgs:g} V has id {current:g}, gm {gm:g}, "
                                 f"gds {gds:g} and cgg {cgg:g}, and every one must be above zero")
            table.append((length, vgs, gm / current, current / WIDTH, gm / gds, gm / (2 * math.pi * cgg),
                          column["vth"][i], column["vdsat"][i], cgg / WIDTH))
    return table


def table_path(folder, kind, corner_name):
    return Path(folder) / f"{kind}_{corner_name}.csv"


def write(path, kind, corner, table, command):
    lines = [f"# generated by {command}; {kind} W={WIDTH} um at {corner.name} "
             f"({corner.process}, {corner.temp:g} C, VDS = {corner.vdd / 2:g} V)",
             ",".join(COLUMNS)]
    lines += [",".join(f"{value:.5g}" for value in row) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")


def sweep_all(out_dir, work_dir, command, limits=LIMITS):
    written = []
    for corner in corners(limits):
        for kind in LENGTHS:
            table = run(kind, corner, Path(work_dir) / f"{kind}_{corner.name}")
            path = table_path(out_dir, kind, corner.name)
            Path(out_dir).mkdir(parents=True, exist_ok=True)
            write(path, kind, corner, table, command)
            written.append(path)
    return written


class Table:
    """One kind at one corner, with lookups at a given length."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"no gm/ID table {path}; run `echo-deadband gmid`")
        text = path.read_text().splitlines()
        if len(text) < 3 or text[1].split(",") != list(COLUMNS):
            raise TableError(f"{path}: not a gm/ID table")
        try:
            self.data = np.array([[float(v) for v in line.split(",")] for line in text[2:]])
        except ValueError as error:
            raise TableError(f"{path}: unreadable row ({error})") from None
        self.path = path

    def lengths(self):
        return sorted(set(self.data[:, 0]))

    def _at(self, length):
        rows = self.data[np.isclose(self.data[:, 0], length)]
        if len(rows) == 0:
            raise TableError(f"{self.path}: no length {length}")
        return rows

    def at_vgs(self, length, vgs, column):
        rows = self._at(length)
        return float(np.interp(vgs, rows[:, 1], rows[:, COLUMNS.index(column)]))

    def at_gm_id(self, length, gm_id, column):
        """Look up by gm/ID on the strong-inversion side of its peak."""
        rows = self._at(length)
        peak = int(np.argmax(rows[:, 2]))
        side = rows[peak:]
        order = np.argsort(side[:, 2])
        if not side[order[0], 2] <= gm_id <= side[order[-1], 2]:
            raise TableError(f"gm/ID {gm_id} outside {side[order[0], 2]:.3g}..{side[order[-1], 2]:.3g}")
        return float(np.interp(gm_id, side[order, 2], side[order, COLUMNS.index(column)]))
