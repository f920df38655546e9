"""Sizing predictions against ngspice on the schematic and extracted ringamp.

The budget is first held to its hand values at the design point. The amplifier is then simulated
at its own rest point (outputs held at VCM by DC loops through the inputs and vfb, the input common
mode at the trip point of a self-biased replica) in the ck2 network of ideal capacitors. The
operating point gives the branch currents and VOS, the AC of that loop gives the DC gain and the
closed-loop time constant, and a DC sweep of an open-loop copy gives the deadzone at the input.
"""

import fnmatch
import json
import math
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import budget as budget_module, circuit, gmid, ngspice, sizing as sizing_module
from .devices import Mos, corners as locked_corners
from .templating import environment

BAND = 0.15
CORNER = "tt"
NETLISTS = ("schematic", "extracted")
CELL = "ringamp"
GMIN = 1e-12
LOOP_GAIN = 1e3
HELD_MV = 1.0
FLAT_DB = 0.05
AC = {"points": 20, "start": 1e-3, "stop": 1e10}   # from 1 mHz, because an output stage resting at fA puts the rest pole under 1 Hz
# 50 uV a side between points: the edges are interpolated, and finer steps cost minutes a run
SWEEP = {"start": -0.1, "stop": 0.1, "step": 5e-4}   # the deadzone of the search's sizes is wider than +-20 mV at the input
TIMEOUT_S = 900
DONE = "predict done"
SIDES = ("p", "n")

TEMPLATES = environment()
TEMPLATES.filters["percent"] = lambda ratio: "n/a" if ratio is None else f"{round(ratio * 100, 1) + 0.0:+.1f} %"
TEMPLATES.filters["figure"] = lambda value: "n/a" if value is None else "%.4g" % value


class PredictError(RuntimeError):
    pass


# hand values of the budget

@dataclass(frozen=True)
class Hand:
    label: str
    unit: str
    value: float
    tolerance: float
    read: object

    def off(self, b):
        found = self.read(b)
        return found, not (math.isfinite(found) and abs(found - self.value) <= self.tolerance)


# The quantities whose hand calculations the design file's [hand] table holds, in its order. Each value there is
# [value, tolerance], the tolerance half a unit of the value's last digit.
HAND = (
    ("tau_ns", "settling time constant", "ns", lambda b: b.tau_ns),
    ("gain_floor", "gain floor", "", lambda b: b.gain_floor),
    ("gain_floor_db", "gain floor", "dB", lambda b: b.gain_floor_db),
    ("sampled_27c_uv", "sampled kT/C at 27 C", "uV", lambda b: b.sampled_uv.get(27.0, math.nan)),
    ("sampled_85c_uv", "sampled kT/C at 85 C", "uV", lambda b: b.sampled_uv.get(85.0, math.nan)),
    ("cc_plus_cla_ff", "Cc + CLA", "fF", lambda b: b.stability_left_ff),
    ("two_c1_ff", "2 C1", "fF", lambda b: b.stability_right_ff),
    ("stability_holds", "Cc + CLA > 2 C1 holds", "", lambda b: float(b.stability_holds)),
    ("tau_bound_error_uv", "error left of a 1 V step at the tau bound", "uV",
     lambda b: budget_module.settling_error(b.t_amplify_ns, b.tau_ns) * 1e6),
)


def hands_of(design):
    """The design's hand values as Hand rows; a design without them cannot be held."""
    if design.hand is None:
        raise PredictError(f"{design.path} has no [hand] table, so its budget cannot be held to hand values")
    return [Hand(label, unit, *design.hand[key], read) for key, label, unit, read in HAND]


def hold(b, hands):
    """Rows of (hand, value) when every hand value holds; raises otherwise."""
    rows, off = [], []
    for hand in hands:
        found, wrong = hand.off(b)
        rows.append((hand, found))
        if wrong:
            off.append(f"  {hand.label}: {found:.6g} {hand.unit}, hand value {hand.value:g} {hand.unit}".rstrip())
    if off:
        raise PredictError("the budget is off its hand values at the design point\n" + "\n".join(off))
    return rows


def hold_budget(design):
    return hold(budget_module.build(design), hands_of(design))


# predicted quantities

@dataclass(frozen=True)
class Kind:
    name: str
    label: str
    unit: str
    gated: bool
    linear_db: bool = False


KINDS = (
    Kind("current_first_p", "first stage, side p", "uA", True),
    Kind("current_first_n", "first stage, side n", "uA", True),
    Kind("current_pbranch_p", "second-stage P branch (MP2, MN4), side p", "uA", True),
    Kind("current_pbranch_n", "second-stage P branch (MP2, MN4), side n", "uA", True),
    Kind("current_nbranch_p", "second-stage N branch (MN2, MP3), side p", "uA", True),
    Kind("current_nbranch_n", "second-stage N branch (MN2, MP3), side n", "uA", True),
    Kind("current_output_p", "output stage at rest, side p", "nA", True),
    Kind("current_output_n", "output stage at rest, side n", "nA", True),
    Kind("current_bias", "bias (MB)", "uA", True),
    Kind("current_total", "ringamp at rest, supply and reference", "uA", True),
    Kind("vos_p", "VOS, V(vcp) - V(vcn), side p", "V", True),
    Kind("vos_n", "VOS, V(vcp) - V(vcn), side n", "V", True),
    Kind("deadzone", "deadzone at the input, mean of the sides", "mV", False),
    Kind("dc_gain", "DC gain, differential", "dB", False, linear_db=True),
    Kind("phase_margin", "phase margin of the loop at rest", "deg", False),
    Kind("tau", "closed-loop time constant", "ns", False),
    Kind("settled_accuracy", "error left of a 1 V residue at the end of ck2", "mV", False),
)


def tau_from_unity(unity_hz):
    return 1e9 / (2 * math.pi * unity_hz)


def settled_mv(b, tau_ns, step_v):
    return budget_module.settling_error(b.t_amplify_ns, tau_ns, step_v) * 1e3


def branch_split(sizes, corner, vdd, vb, vcp, vcn):
    """P and N branch currents of one side from the table model, in its own ratio."""
    load_n = Mos(sizing_module.KINDS["MN4"], sizes["MN4"]["w"], sizes["MN4"]["l"])
    load_p = Mos(sizing_module.KINDS["MP3"], sizes["MP3"]["w"], sizes["MP3"]["l"])
    return load_n.current(corner, vb, vcp), load_p.current(corner, vdd - vb, vdd - vcn)


def predicted(sizing, design, b):
    corners = sizing.get("corners", {})
    if CORNER not in corners:
        raise PredictError(f"the sizing has no {CORNER} corner")
    point = corners[CORNER]
    needed = ("first_side_ua", "branches_ua", "rest_na", "vos", "vcp", "vcn", "window_mv", "a1", "gain_db")
    # a rest loop under 0 dB at its lowest frequency has no crossing, and the sizing says so
    if not point.get("rest_loop"):
        needed += ("phase_margin_deg", "unity_mhz")
    missing = [key for key in needed if point.get(key) is None]
    if missing:
        raise PredictError(f"the sizing's {CORNER} point lacks {', '.join(missing)} (no rest point?)")

    corner = next(c for c in locked_corners() if c.name == CORNER)
    p_branch, n_branch = branch_split(sizing["cells"]["ringamp"], corner, corner.vdd, design.stage["vcm"],
                                      point["vcp"], point["vcn"])
    p_share = p_branch / (p_branch + n_branch)
    iref = design.amplifier["iref_ua"]
    values = {"current_bias": iref, "deadzone": point["window_mv"] / point["a1"], "dc_gain": point["gain_db"],
              "phase_margin": None, "tau": None, "settled_accuracy": None,
              "current_total": (2 * point["first_side_ua"] + 2 * point["branches_ua"] + 2e-3 * point["rest_na"]
                                + iref)}
    if not point.get("rest_loop"):
        values["phase_margin"] = point["phase_margin_deg"]
        values["tau"] = tau_from_unity(point["unity_mhz"] * 1e6)
        values["settled_accuracy"] = settled_mv(b, values["tau"], design.budget["full_scale_residue_v"])
    for side in SIDES:
        values[f"current_first_{side}"] = point["first_side_ua"]
        values[f"current_pbranch_{side}"] = point["branches_ua"] * p_share
        values[f"current_nbranch_{side}"] = point["branches_ua"] * (1 - p_share)
        values[f"current_output_{side}"] = point["rest_na"]
        values[f"vos_{side}"] = point["vos"]
    return values


# comparison

@dataclass
class Row:
    kind: Kind
    predicted: float
    measured: dict
    listed: str = ""

    def error(self, netlist):
        value = self.measured[netlist]
        if value is None or self.predicted is None:
            return None
        if self.kind.linear_db:
            return 10 ** ((value - self.predicted) / 20) - 1
        if self.predicted == 0:
            return math.inf if value != 0 else 0.0
        return (value - self.predicted) / abs(self.predicted)

    @property
    def missed(self):
        return self.kind.gated and any(not abs(self.error(n)) <= BAND for n in self.measured)

    @property
    def status(self):
        if not self.kind.gated:
            return "reported"
        if not self.missed:
            return "within"
        return "miss, listed" if self.listed else "miss"


def compare(predictions, measurements):
    """Rows of every quantity; measurements maps each netlist to its figures."""
    rows = []
    for kind in KINDS:
        if kind.name not in predictions:
            raise PredictError(f"no prediction of {kind.name}")
        if predictions[kind.name] is None and kind.name not in NO_CROSSING:
            raise PredictError(f"no prediction of {kind.name}")
        measured = {}
        for netlist, figures in measurements.items():
            if kind.name not in figures:
                raise PredictError(f"no {netlist} figure of {kind.name}")
            value = figures[kind.name]
            if value is None and kind.name in NO_CROSSING:
                measured[netlist] = None
                continue
            if value is None or not math.isfinite(value):
                raise PredictError(f"no {netlist} figure of {kind.name}")
            measured[netlist] = value
        rows.append(Row(kind, predictions[kind.name], measured))
    return rows


def read_pending(path):
    """predict:NAME rows of the pending list, as {pattern: reason}."""
    path = Path(path)
    if not path.is_file():
        return {}
    listed = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, _, reason = line.replace("\t", " ").partition(" ")
        if key.startswith("predict:"):
            listed[key[len("predict:"):]] = reason.strip()
    return listed


def verdict(rows, listed):
    """Problems that fail the command: misses not listed, and listed rows that do not miss."""
    problems = []
    missed = [row.kind.name for row in rows if row.missed]
    for row in rows:
        patterns = [p for p in listed if fnmatch.fnmatchcase(row.kind.name, p)]
        row.listed = patterns[0] if patterns and row.missed else ""
        if row.missed and not patterns:
            figures = ", ".join(f"{n} {row.measured[n]:.4g} ({row.error(n):+.1%})" for n in row.measured)
            problems.append(f"{row.kind.name} misses the {BAND:.0%} band and is not in the pending list: "
                            f"predicted {row.predicted:.4g} {row.kind.unit}, {figures}")
    for pattern in listed:
        if not any(fnmatch.fnmatchcase(name, pattern) for name in missed):
            problems.append(f"predict:{pattern} is in the pending list but nothing it names misses")
    return problems


# netlists and devices

def subcircuit(path, netlist):
    """The ringamp netlist as a .subckt, whichever form it was written in."""
    path = Path(path)
    if not path.is_file():
        raise PredictError(f"no {netlist} netlist {path}")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("**.subckt"):
            line = line[2:]
        elif line.startswith("**.ends"):
            line = line[2:]
        elif line.strip().lower() == ".end":
            continue
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if len(re.findall(rf"^\.subckt\s+{CELL}\s", text, re.M | re.I)) != 1:
        raise PredictError(f"{path}: expected one .subckt {CELL}")
    return text


def instances(text):
    """(name, kind, nets) of every transistor, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = []
    for line in joined.splitlines():
        tokens = line.split()
        if not tokens or tokens[0][0] not in "xX":
            continue
        models = [i for i, token in enumerate(tokens) if token.startswith("sky130_fd_pr__")]
        if not models:
            continue
        kind = tokens[models[0]][len("sky130_fd_pr__"):]
        nets = tokens[1:models[0]]
        if kind in circuit.MOS_KINDS and len(nets) == 4:
            found.append((tokens[0].lower(), kind, nets))
    return found


def roles(cell, text, netlist):
    """Instances of each device of the cell, matched by kind, gate and channel nets."""
    keys = {(d.kind, d.nets["g"], frozenset((d.nets["d"], d.nets["s"]))): d.name for d in cell.devices if d.is_mos}
    matched = {name: [] for name in keys.values()}
    for name, kind, (drain, gate, source, _) in instances(text):
        role = keys.get((kind, gate, frozenset((drain, source))))
        if role is None:
            if drain == source:
                continue
            raise PredictError(f"{name} ({kind}, gate {gate}) of the {netlist} netlist is no device of {CELL}")
        matched[role].append((name, kind))
    empty = sorted(role for role, found in matched.items() if not found)
    if empty:
        raise PredictError(f"the {netlist} netlist has no {', '.join(empty)}")
    return matched


def probe(instance, kind, parameter, top="xdut"):
    return f"@m.{top}.{instance}.msky130_fd_pr__{kind}[{parameter}]"


def current(matched, role):
    return " + ".join(f"abs({probe(name, kind, 'id')})" for name, kind in matched[role])


def op_figures(matched):
    figures = [("total", "-i(vddut)"), ("bias", current(matched, "MB")), ("held_p", "v(outp)-v(vcm)"),
               ("held_n", "v(outn)-v(vcm)"), ("vfb", "v(vfb)"), ("trip", "v(trip)")]
    for side in SIDES:
        name, kind = matched[f"MCN{side}"][0]
        name_p, kind_p = matched[f"MCP{side}"][0]
        figures += [
            (f"first_{side}", current(matched, f"MN1{side}")),
            (f"pbranch_{side}", current(matched, f"MN4{side}")),
            (f"nbranch_{side}", current(matched, f"MP3{side}")),
            (f"output_{side}", current(matched, f"MCP{side}")),
            (f"vcp_{side}", f"v(xdut.vcp{side})"),
            (f"vcn_{side}", f"v(xdut.vcn{side})"),
            (f"vthn_{side}", f"abs({probe(name, kind, 'vth')})"),
            (f"vthp_{side}", f"abs({probe(name_p, kind_p, 'vth')})"),
        ]
    return figures


def sweep_vectors(matched):
    vectors = ["v(cinp)", "v(cinn)"]
    for side in SIDES:
        name, kind = matched[f"MCN{side}"][0]
        name_p, kind_p = matched[f"MCP{side}"][0]
        vectors += [f"v(xcopy.vcp{side})", f"v(xcopy.vcn{side})", probe(name_p, kind_p, "vth", "xcopy"),
                    probe(name, kind, "vth", "xcopy")]
    return vectors


# decks

def corner_table(limits=gmid.LIMITS):
    with open(limits, "rb") as handle:
        return {c["name"]: c for c in tomllib.load(handle)["corner"]}


def model_header(corner):
    """Model includes of one corner, with its resistor and capacitor corners as signoff sets them."""
    root = Path(gmid.library()).parent
    process = corner["process"]
    res, cap = corner.get("res", "nom"), corner.get("cap", "nom")
    rescap = f"res_{res.replace('nom', 'typical')}__cap_{cap.replace('nom', 'typical')}"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    includes = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
                f"continuous/parameters_cap_{cap}.spice"]
    includes += [f"continuous/models_{part}.spice"
                 for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    includes += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                 f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    for include in includes:
        if not (root / include).is_file():
            raise PredictError(f"the kit has no {root / include}")
        lines.append(f".include {root / include}")
    return lines


@dataclass(frozen=True)
class Network:
    cs_ff: float
    cf_ff: float
    cp_ff: float
    load_ff: float
    cmfb_ff: float


def network(design):
    """The ck2 network of the sizing's loop: summing-node wiring plus the ckx gate's junctions."""
    caps = design.capacitors
    b0 = budget_module.build(design)
    ss_cold = next(c for c in locked_corners() if c.name == "ss_cold")
    switch_w, _ = sizing_module.size_switches(design, ss_cold, b0)
    cp = design.budget["summing_parasitic_ff"] + sizing_module.JUNCTION_FF_PER_UM * 3 * switch_w
    return Network(caps["cs_ff"], caps["cf_ff"], cp, caps["load_ff"], 2 * caps["cmfb_ff"])


def deck(netlist, corner, matched, design, net, analyses):
    vdd = float(corner["vdd"])
    return TEMPLATES.get_template("predict.sp.j2").render(
        netlist=netlist, corner=type("Corner", (), {"name": corner["name"], "temp": corner["temp"], "vdd": vdd}),
        header=model_header(corner), gmin=GMIN, vcm=design.stage["vcm"], iref=f"{design.amplifier['iref_ua']:g}u",
        cs_ff=net.cs_ff, cf_ff=net.cf_ff, cp_ff=net.cp_ff, load_ff=net.load_ff, cmfb_ff=net.cmfb_ff,
        clamp=(round(0.2 * vdd, 4), round(0.8 * vdd, 4)), loop_gain=f"{LOOP_GAIN:g}", analyses=analyses,
        op_figures=op_figures(matched), ac=AC, sweep=SWEEP, sweep_vectors=sweep_vectors(matched))


# ngspice

def simulate(folder, text, files, names):
    """Figures of one deck run in its own folder; the deck must print every name and DONE."""
    try:
        return ngspice.run(folder, text, files, names, done=DONE, timeout_s=TIMEOUT_S).figures
    except ngspice.NgspiceError as error:
        raise PredictError(str(error)) from None


def read_columns(path, names):
    """Columns of a wrdata file by their vector names."""
    path = Path(path)
    if not path.is_file():
        raise PredictError(f"ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise PredictError(f"{path.name} holds no data")
    header = lines[0].split()
    try:
        data = np.array([[float(v) for v in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise PredictError(f"{path.name} holds a value that is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise PredictError(f"{path.name}: columns do not match its header")
    columns = {}
    for name in names:
        if name not in header:
            raise PredictError(f"{path.name} has no column {name}")
        columns[name] = data[:, header.index(name)]
    return columns


# figures from a run

# reported only, and left empty where the loop at rest is under 0 dB at its lowest frequency
NO_CROSSING = ("phase_margin", "tau", "settled_accuracy")


def unity(frequency, loop_db, loop_phase):
    """(crossing in Hz, phase margin) of the first fall of the loop gain through 0 dB."""
    if loop_db[0] <= 0:
        raise PredictError("the loop gain is below 0 dB at the lowest frequency")
    below = np.where(loop_db <= 0)[0]
    if len(below) == 0:
        raise PredictError("the loop gain never falls through 0 dB")
    k = below[0]
    fraction = loop_db[k - 1] / (loop_db[k - 1] - loop_db[k])
    crossing = frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** fraction
    phase = loop_phase[k - 1] + fraction * (loop_phase[k] - loop_phase[k - 1])
    return crossing, 180.0 + phase


def deadzone_width(offset, margin):
    """Width in offset over which margin > 0, edges interpolated; zero when it is nowhere positive."""
    inside = margin > 0
    if inside[0] or inside[-1]:
        raise PredictError("the deadzone reaches the end of the sweep")
    width = 0.0
    for k in np.where(np.diff(inside.astype(int)) != 0)[0]:
        edge = offset[k] + (offset[k + 1] - offset[k]) * margin[k] / (margin[k] - margin[k + 1])
        width += -edge if inside[k + 1] else edge
    return width


def check_held(op, where):
    for side in SIDES:
        if abs(op[f"held_{side}"]) * 1e3 > HELD_MV:
            raise PredictError(f"{where}: the DC loop left out{side} {op[f'held_{side}'] * 1e3:.3g} mV off VCM")


def figures_of(op, vdd, ac=None, dc=None, vectors=None, b=None, step_v=1.0):
    """Quantities of one run, in the units of KINDS."""
    values = {"current_bias": op["bias"] * 1e6, "current_total": op["total"] * 1e6}
    for side in SIDES:
        values[f"current_first_{side}"] = op[f"first_{side}"] * 1e6
        values[f"current_pbranch_{side}"] = op[f"pbranch_{side}"] * 1e6
        values[f"current_nbranch_{side}"] = op[f"nbranch_{side}"] * 1e6
        values[f"current_output_{side}"] = op[f"output_{side}"] * 1e9
        values[f"vos_{side}"] = op[f"vcp_{side}"] - op[f"vcn_{side}"]
    if ac is not None:
        if abs(ac["amplifier_db"][0] - ac["amplifier_db"][1]) > FLAT_DB:
            raise PredictError("the amplifier's gain is not flat at the lowest AC frequency")
        values["dc_gain"] = float(ac["amplifier_db"][0])
        values.update(dict.fromkeys(NO_CROSSING))
        if ac["loop_db"][0] > 0:
            crossing, margin = unity(ac["frequency"], ac["loop_db"], ac["loop_phase"])
            values["phase_margin"] = margin
            values["tau"] = tau_from_unity(crossing)
            values["settled_accuracy"] = settled_mv(b, values["tau"], step_v)
    if dc is not None:
        widths = []
        for index, side in enumerate(SIDES):
            vcp, vcn, vthp, vthn = (dc[v] for v in vectors[2 + 4 * index: 6 + 4 * index])
            margin = np.minimum(np.abs(vthp) - (vdd - vcp), np.abs(vthn) - vcn)
            widths.append(deadzone_width(dc["v-sweep"], margin) / 2)
        values["deadzone"] = float(np.mean(widths)) * 1e3
    return values


@dataclass
class Condition:
    corner: str
    netlist: str
    side: str
    vdd: float
    vthn: float
    vthp: float
    vcp: float
    vcn: float

    @property
    def vos(self):
        return self.vcp - self.vcn

    @property
    def total(self):
        return self.vthn + self.vthp + self.vos

    @property
    def holds(self):
        return budget_module.deadzone_condition(self.vthn, self.vthp, self.vos, self.vdd)

    @property
    def mcn_margin(self):
        return self.vthn - self.vcn

    @property
    def mcp_margin(self):
        return self.vthp - (self.vdd - self.vcp)

    @property
    def below(self):
        return self.mcn_margin > 0 and self.mcp_margin > 0


def conditions(op, corner, netlist, vdd):
    """Deadzone condition of each side; the side with less margin first."""
    found = [Condition(corner, netlist, side, vdd, op[f"vthn_{side}"], op[f"vthp_{side}"], op[f"vcp_{side}"],
                       op[f"vcn_{side}"]) for side in SIDES]
    return sorted(found, key=lambda c: min(c.total - c.vdd, c.mcn_margin, c.mcp_margin))


def worst_side(op, corner, netlist, vdd):
    return conditions(op, corner, netlist, vdd)[0]


# the whole command

@dataclass
class Run:
    netlist: str
    corner: dict
    folder: Path
    text: str
    analyses: bool
    names: list
    vectors: list


# the stage's sign-off configuration, which extracts the three cells that any design file draws
STAGE_CONFIG = "signoff/mdac15.toml"


def extract(config, build):
    """Extracted ringamp from signoff, written to build/extracted."""
    target = Path(build) / "extracted"
    command = ["signoff", "extract", str(config), CELL, "-j", "1", "--out", str(Path(build) / "predict" / "extract"),
               "--to", str(target)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise PredictError("signoff is not on PATH, so the extracted netlist cannot be made") from None
    path = target / f"{CELL}.spice"
    if result.returncode != 0 or not path.is_file():
        raise PredictError(f"signoff extract failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return path


@dataclass(frozen=True)
class Revision:
    commit: str
    dirty: bool


def read_revision(text):
    """Commit and dirty flag from the output of git describe --dirty."""
    match = re.fullmatch(r"([0-9a-f]{7,40})(-dirty)?", text.strip())
    if not match:
        raise PredictError(f"git describe printed {text.strip()!r}, not a commit")
    return Revision(match[1], bool(match[2]))


def revision():
    # tags are excluded so that the label is always the commit itself
    command = ["git", "describe", "--always", "--dirty", "--abbrev=7", "--exclude=*"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=30)
    except FileNotFoundError:
        raise PredictError("git is not on PATH, so the report cannot name its commit") from None
    except subprocess.TimeoutExpired:
        raise PredictError("git describe ran past 30 s") from None
    if result.returncode != 0:
        raise PredictError(f"git describe failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return read_revision(result.stdout)


def report(rows, hands, conditions_found, net, made_at):
    return TEMPLATES.get_template("predict_report.md.j2").render(
        commit=made_at.commit, dirty=made_at.dirty, corner=CORNER, rows=rows, hands=hands,
        conditions=conditions_found, net=net, band=BAND, netlists=NETLISTS, gmin=GMIN, sweep=SWEEP)


def run(design, build="build", report_path="reports/mdac15/predictions.md", pending="signoff/pending", config=None,
        jobs=None, log=print):
    hands = hold_budget(design)
    made_at = revision()
    b = budget_module.build(design)

    sizing_path = Path(build) / design.name / "sizing.json"
    if not sizing_path.is_file():
        raise PredictError(f"no {sizing_path}; run `make build` first")
    sizing = json.loads(sizing_path.read_text())
    predictions = predicted(sizing, design, b)
    cell = circuit.ringamp(sizing["cells"]["ringamp"])

    sources = {"schematic": Path(build) / "views" / f"{CELL}.spice",
               "extracted": extract(config or STAGE_CONFIG, build)}
    texts = {netlist: subcircuit(path, netlist) for netlist, path in sources.items()}
    matched = {netlist: roles(cell, text, netlist) for netlist, text in texts.items()}
    net = network(design)

    runs = []
    for netlist in NETLISTS:
        for name, corner in corner_table().items():
            analyses = name == CORNER
            folder = Path(build) / "predict" / f"{netlist}_{name}"
            item = Run(netlist, corner, folder, deck(netlist, corner, matched[netlist], design, net, analyses),
                       analyses, [n for n, _ in op_figures(matched[netlist])], sweep_vectors(matched[netlist]))
            runs.append(item)

    def simulate_run(item):
        return simulate(item.folder, item.text, {f"{CELL}.spice": texts[item.netlist]}, item.names)

    workers = max(1, min(jobs or os.cpu_count() or 1, len(runs)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        outputs = list(pool.map(simulate_run, runs))

    measurements, found = {}, []
    step_v = design.budget["full_scale_residue_v"]
    for item, op in zip(runs, outputs):
        vdd = float(item.corner["vdd"])
        check_held(op, item.folder)
        found.append(worst_side(op, item.corner["name"], item.netlist, vdd))
        if item.analyses:
            ac = read_columns(item.folder / "predict_ac.txt", ("frequency", "amplifier_db", "loop_db", "loop_phase"))
            dc = read_columns(item.folder / "predict_dc.txt", ["v-sweep"] + item.vectors)
            measurements[item.netlist] = figures_of(op, vdd, ac, dc, item.vectors, b, step_v)

    order = list(corner_table())
    found.sort(key=lambda c: (order.index(c.corner), NETLISTS.index(c.netlist)))
    rows = compare(predictions, measurements)
    problems = verdict(rows, read_pending(pending))
    path = Path(report_path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report(rows, hands, found, net, made_at))
    log(f"wrote {path}")
    for row in rows:
        if row.listed:
            log(f"{row.kind.name} misses the {BAND:.0%} band, listed in {pending}")
    return problems
