"""Sizing of ringamp, cmfb and mdac15 from the gm/ID tables at the five corners.

Every bias point is solved at every locked corner with the table model of devices.py, and
each corner gets these checks: supply current (ck1 and ck2), output turn-on,
first-stage stack, output rest current, phase margin at rest of the differential and
common-mode loops, deadzone width, deadzone condition, gain, the offset term and the
sampling time constant. The amplifier starts from START; a coordinate search on the table
model can move it. Checks that fail, and bias points that cannot be solved, are written
into sizing.json and the design's sizing report as failed checks with their reasons.
"""

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from . import budget as budget_module
from . import design as design_module
from .circuit import cap_ff, cap_side
from .devices import Mos, bisect, corners as locked_corners

W_MIN = 0.42
FINGER_MIN = 0.84         # narrowest finger of a multi-finger device in the layout
FINGER_MAX = 5.0
PAIR_FINGER_MIN = 1.3     # interleaved input pair
JUNCTION_FF_PER_UM = 0.6  # drain junction and overlap, a rough figure for the x1 and summing nodes
WIRING_FF = 5.0           # second-stage nodes
AVT_MV_UM = 5.0           # threshold mismatch of sky130 01v8 devices, an estimate
COX_FF_PER_UM2 = 8.5
APPROACH_UA = (1.0, 10.0, 50.0)   # output-stage currents of the approach, where a ring amplifier rings
APPROACH_MARGIN_MIN = 0.0
TURN_ON_SHARE = 0.1       # output turn-on within a tenth of the amplify phase

AMPLIFIER_KEYS = ("MN1", "MP1", "MPR", "MT", "MB", "MBR", "MP2", "MN4", "MN2", "MP3", "MCP", "MCN", "MDP", "MDN")
KINDS = {
    "MN1": "nfet_01v8", "MP1": "pfet_01v8", "MPR": "pfet_01v8", "MT": "nfet_01v8", "MB": "nfet_01v8",
    "MBR": "nfet_01v8", "MP2": "pfet_01v8", "MN4": "nfet_01v8", "MN2": "nfet_01v8", "MP3": "pfet_01v8",
    "MCP": "pfet_g5v0d10v5", "MCN": "nfet_g5v0d10v5", "MDP": "pfet_01v8", "MDN": "nfet_01v8",
}

# Device flavours that a second-stage bias candidate changes
CANDIDATE_KINDS = {"vcm": {}, "vcm_lvt": {"MP3": "pfet_01v8_lvt"}}

# Starting sizes of each bias candidate, W and L in um, from the schematic settle study recorded in
# doc/attempts. vcm starts from the smaller first stage of the issue's own study (MN1 8/0.15, MP2 1.3/0.15,
# MN2 1.3/0.5), because the wide one of run V11 leaves the full-scale step still slewing in the last 2 ns
# of ck2 at tt.
START = {
    "vcm": {
        "MN1": (8.0, 0.15), "MP1": (12.0, 0.15), "MPR": (20.0, 0.15), "MT": (20.0, 0.5), "MB": (2.0, 0.5),
        "MBR": (1.0, 0.15), "MP2": (1.3, 0.15), "MN4": (0.84, 1.0), "MN2": (1.3, 0.5), "MP3": (0.84, 0.15),
        "MCP": (3.2, 0.5), "MCN": (0.8, 0.5), "MDP": (0.84, 0.15), "MDN": (0.84, 0.15),
    },
    "vcm_lvt": {
        "MN1": (60.0, 0.15), "MP1": (90.0, 0.15), "MPR": (20.0, 0.15), "MT": (40.0, 0.5), "MB": (4.0, 0.5),
        "MBR": (1.0, 0.15), "MP2": (8.0, 0.15), "MN4": (0.84, 1.0), "MN2": (0.84, 1.0), "MP3": (0.84, 0.5),
        "MCP": (3.2, 0.5), "MCN": (0.8, 0.5), "MDP": (0.84, 0.15), "MDN": (0.84, 0.15),
    },
}
FREE = ("MN1", "MP1", "MPR", "MP2", "MN4", "MN2", "MP3", "MCP", "MCN")
LENGTHS = {"nfet_01v8": (0.15, 0.3, 0.5, 1.0), "pfet_01v8": (0.15, 0.3, 0.5, 1.0),
           "pfet_01v8_lvt": (0.35, 0.5, 1.0), "nfet_g5v0d10v5": (0.5, 1.0), "pfet_g5v0d10v5": (0.5, 1.0)}
WIDTH_STEPS = (0.7, 0.85, 1.2, 1.4)
SAZ = {"n": {"w": 0.84, "l": 0.15}, "p": {"w": 1.68, "l": 0.15}}
SAZ_DUMMY = {"n": {"w": 0.42, "l": 0.15}, "p": {"w": 0.84, "l": 0.15}}
SAZ_TIME_CONSTANTS = 2.0  # the switch leaves e^-2 of the step; what is left repeats every period, mostly in common mode
SWITCH_MAX = 20.0         # NMOS width of an input or ckx gate; past it only bootstrapping helps
WEIGHTS = {"approach_margin": 10.0, "cm_approach_margin": 10.0, "deadzone": 3.0, "static_current": 3.0}


class SizingError(RuntimeError):
    pass


def fingers(w, minimum=FINGER_MIN):
    count = max(1, math.ceil(w / FINGER_MAX - 1e-9))
    while count > 1 and w / count < minimum:
        count -= 1
    return count


def drawn(w, l, minimum=FINGER_MIN, even=False):
    """Round W onto the 10 nm grid of each finger; returns {w, l, nf}."""
    w = max(W_MIN, w)
    count = fingers(w, minimum)
    if even and count % 2:
        count += 1
    finger = max(W_MIN, round(w / count, 2))
    return {"w": round(finger * count, 2), "l": l, "nf": count}


@dataclass
class Check:
    name: str
    corner: str
    value: float
    limit: float
    sense: str          # "max" or "min"
    unit: str
    reason: str = ""    # why it fails whatever the value says

    @property
    def passed(self):
        if self.reason:
            return False
        return self.value <= self.limit if self.sense == "max" else self.value >= self.limit

    @property
    def shortfall(self):
        """Relative distance past the limit, zero when met."""
        if self.passed:
            return 0.0
        distance = abs(self.value - self.limit) / max(abs(self.limit), 1e-12)
        return distance if math.isfinite(distance) else math.inf


def spec_limit(row, bound, limits="signoff/mdac15.limits.toml"):
    """A bound of a row of the locked specification."""
    found = design_module.locked_bounds(limits, row, bound)
    if not found:
        raise SizingError(f"the specification has no {bound} for {row}")
    return found[0]


def saz_window_ns(design, clock_limits="signoff/clockgen.limits.toml"):
    """Shortest time from ckx falling to ckaz falling: the design's own leads, or the clock source's
    shortest ckx lead against its longest ckaz lead."""
    own = design.clock["ckx_lead_ns"] - design.clock["ckaz_lead_ns"]
    shortest = spec_limit("ckx_lead", "min", clock_limits) - spec_limit("ckaz_lead", "max", clock_limits)
    return min(own, shortest)


def limits(design, b):
    """Every sizing check: (limit, sense, unit)."""
    return {
        "static_current": (design.spec["static_current_ua"], "max", "uA"),
        "turn_on": (TURN_ON_SHARE * b.t_amplify_ns, "max", "ns"),
        "approach_margin": (APPROACH_MARGIN_MIN, "min", "deg"),
        "cm_approach_margin": (APPROACH_MARGIN_MIN, "min", "deg"),
        "gain": (b.gain_target_db, "min", "dB"),
        "deadzone": (design.budget["deadzone_error_mv"], "max", "mV"),
        "offset_term": (b.offset_mv_allowed, "max", "mV"),
        "random_terms": (design.budget["random_mv"], "max", "mV"),
        "sampling_tau": (b.sampling_tau_ns, "max", "ns"),
        "saz_settling": (SAZ_TIME_CONSTANTS, "min", "tau"),
    }


def _parts(switch):
    """The devices of a single switch or of a transmission gate."""
    return [switch["n"], switch["p"]] if "n" in switch else [switch]


def injection_sigma_mv(saz, dummy, cf_ff):
    """Differential output sigma of the SAZ channel-charge spread on both summing nodes.

    Half of each SAZ device's channel charge and all of its half-size dummy's land on the summing
    node, each with a threshold spread of AVT over the root of its area."""
    def spread(device):
        area = device["w"] * device["l"]
        return COX_FF_PER_UM2 * 1e-15 * area * AVT_MV_UM * 1e-3 / math.sqrt(area)
    per_node = math.sqrt(sum((0.5 * spread(d)) ** 2 for d in _parts(saz)) + sum(spread(d) ** 2 for d in _parts(dummy)))
    return budget_module.injection_sigma(per_node, cf_ff * 1e-15) * 1e3


def random_terms_mv(design, first_gain, beta, saz, dummy):
    """Worst-of-40 sum of the random residue terms, at the output."""
    share = design.budget
    swing = design.stage["vref"] - design.stage["thresholds"]
    capacitor = budget_module.cap_ratio_sigma(share["cap_mismatch_coeff"], design.capacitors["cs_ff"], swing) * 1e3
    injection = injection_sigma_mv(saz, dummy, design.capacitors["cf_ff"])
    offset = budget_module.residual_offset(share["second_stage_offset_mv"], first_gain, beta)
    return share["worst_of_sigma"] * math.sqrt(capacitor ** 2 + injection ** 2 + offset ** 2)


def check(name, corner, value, limit, sense, unit, reason=""):
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        value = math.inf if sense == "max" else -math.inf
    return Check(name, corner, float(value), float(limit), sense, unit, reason)


def deadzone_check(corner, value, limit):
    """Output-referred deadzone window in mV, signed, against its share of the residue row."""
    # A negative window is an overlap: both output devices conduct at rest. That is the opposite
    # failure to a wide deadzone, not a small one, so we fail it on its sign instead of judging
    # its magnitude against the share.
    reason = "overlap, both output devices conduct at rest" if value < 0 else ""
    return check("deadzone", corner, value, limit, "max", "mV", reason)


def condition_check(corner, vthn, vthp, vcp, vcn, vdd):
    """VTHN + |VTHP| + VOS > VDD, with MCN and MCP each below threshold. The value is the least
    of the three margins in mV."""
    total, mcn, mcp = budget_module.output_margins(vthn, vthp, vcp, vcn, vdd)
    problems = []
    if not budget_module.deadzone_condition(vthn, vthp, vcp - vcn, vdd):
        problems.append(f"VTHN + abs(VTHP) + VOS is {-total * 1e3:.1f} mV short of VDD")
    for device, margin in (("MCN", mcn), ("MCP", mcp)):
        if not margin > 0:
            problems.append(f"{device} is {-margin * 1e3:.1f} mV past its threshold")
    return check("deadzone_condition", corner, min(total, mcn, mcp) * 1e3, 0.0, "min", "mV", ", ".join(problems))


# operating points

@dataclass
class FirstStage:
    vbn: float
    tail: float
    current: float      # per side
    trip: float         # self-bias point, x1 = in
    xr: float
    a1: float
    gm: float
    g_out: float
    tail_vdsat: float
    cin_ff: float


@dataclass
class Rest:
    x1: float
    vcp: float
    vcn: float
    current: float
    g: float
    a2p: float
    a2n: float
    g_out: float
    window: float       # negative for an overlap
    branch_current: float
    vthn: float
    vthp: float


@dataclass
class Corner:
    name: str
    vdd: float
    first: FirstStage | None
    rest: Rest | None
    gain_db: float | None
    phase_margin: float | None
    unity_mhz: float | None
    turn_on_ns: float
    supply_ua: float | None
    ck1_ua: float | None
    checks: list = field(default_factory=list)
    unsolved: str = ""
    charge_ua: float | None = None
    saz_tau_ns: float | None = None
    rest_loop: str = ""
    approach_margin: dict | None = None
    cm_approach_margin: dict | None = None


def kind_of(sizes, key):
    return sizes[key].get("kind", KINDS[key])


def devices_of(sizes):
    return {key: Mos(kind_of(sizes, key), sizes[key]["w"], sizes[key]["l"]) for key in AMPLIFIER_KEYS}


def first_stage(m, corner, iref):
    vdd = corner.vdd
    vbn = bisect(lambda v: m["MB"].current(corner, v, v) - iref, 0.05, vdd)
    if vbn is None:
        raise SizingError(f"{corner.name}: the reference diode cannot carry {iref * 1e6:.0f} uA")

    def point(tail):
        half = m["MT"].current(corner, vbn, tail) / 2
        vgs = bisect(lambda v: m["MN1"].current(corner, v, v) - half, 0.0, vdd - tail)
        if vgs is None:
            return None
        trip = tail + vgs
        xr = bisect(lambda v: m["MPR"].current(corner, vdd, vdd - v) - half, trip, vdd)
        if xr is None:
            return None
        return half, trip, xr

    def residual(tail):
        found = point(tail)
        if found is None:
            return -1.0
        half, trip, xr = found
        return m["MP1"].current(corner, xr - trip, xr - trip) - half

    # Where MN1 or MPR cannot carry the tail current the residual is -1, so a sign change can
    # also be the edge of that region. Only a point where MP1 really carries the side current
    # is taken.
    tail = bisect(residual, 1e-3, vdd / 2)
    found = None if tail is None else point(tail)
    if found is None or abs(residual(tail)) > 1e-4 * found[0]:
        raise SizingError(f"{corner.name}: no self-bias point of the first stage")
    half, trip, xr = found

    gm_n = m["MN1"].gm(corner, trip - tail, trip - tail)
    gds_n = m["MN1"].gds(corner, trip - tail, trip - tail)
    gm_p = m["MP1"].gm(corner, xr - trip, xr - trip)
    gds_p = m["MP1"].gds(corner, xr - trip, xr - trip)
    g_r = m["MPR"].gds(corner, vdd, vdd - xr)
    degeneration = 1 + (gm_p + gds_p) / max(g_r, 1e-12)
    gm = gm_n + gm_p / degeneration
    g_out = gds_n + gds_p / degeneration
    cin = (m["MN1"].cgg(corner, trip - tail) + m["MP1"].cgg(corner, xr - trip)) * 1e15
    vdsat = max(m["MT"].curve(corner).at(vbn, "vdsat"), 4 * corner.ut)
    return FirstStage(vbn, tail, half, trip, xr, gm / g_out, gm, g_out, vdsat, cin)


def second_stage(m, corner, x1, vb):
    """vcp and vcn at a first-stage output x1; a branch whose load always wins sits at the load's rail."""
    vdd = corner.vdd
    low, high = 1e-4, vdd - 1e-4

    def p_branch(v):
        return m["MP2"].current(corner, vdd - x1, vdd - v) - m["MN4"].current(corner, vb, v)

    def n_branch(v):
        return m["MN2"].current(corner, x1, v) - m["MP3"].current(corner, vdd - vb, vdd - v)

    vcp = bisect(p_branch, low, high)
    if vcp is None:
        vcp = vdd if p_branch(0.5 * vdd) > 0 else 0.0
    vcn = bisect(n_branch, low, high)
    if vcn is None:
        vcn = 0.0 if n_branch(0.5 * vdd) > 0 else vdd
    return vcp, vcn


def output_currents(m, corner, vcp, vcn, vout):
    vdd = corner.vdd
    return (m["MCP"].current(corner, vdd - vcp, vdd - vout), m["MCN"].current(corner, vcn, vout))


def rest_point(m, corner, vb, vout):
    vdd = corner.vdd

    def net(x1):
        vcp, vcn = second_stage(m, corner, x1, vb)
        up, down = output_currents(m, corner, vcp, vcn, vout)
        return up - down

    x1 = bisect(net, 0.0, vdd)
    if x1 is None:
        raise SizingError(f"{corner.name}: the output currents balance nowhere on x1 from 0 to VDD")
    vcp, vcn = second_stage(m, corner, x1, vb)
    up, down = output_currents(m, corner, vcp, vcn, vout)
    step = 2e-3
    g = (net(x1 + step) - net(x1 - step)) / (2 * step)
    high = second_stage(m, corner, x1 + step, vb)
    low = second_stage(m, corner, x1 - step, vb)
    a2p = -(high[0] - low[0]) / (2 * step)
    a2n = -(high[1] - low[1]) / (2 * step)
    g_out = (m["MCP"].gds(corner, vdd - vcp, vdd - vout) + m["MCN"].gds(corner, vcn, vout))

    # deadzone: MCP below threshold for x1 < x_p, MCN below threshold for x1 > x_n
    vthp = m["MCP"].vth(corner, vdd - vcp)
    vthn = m["MCN"].vth(corner, vcn)
    x_p = bisect(lambda x: (vdd - vthp) - second_stage(m, corner, x, vb)[0], 0.0, vdd)
    if x_p is None:
        raise SizingError(f"{corner.name}: MCP reaches its threshold nowhere on x1 from 0 to VDD")
    x_n = bisect(lambda x: second_stage(m, corner, x, vb)[1] - vthn, 0.0, vdd)
    if x_n is None:
        raise SizingError(f"{corner.name}: MCN reaches its threshold nowhere on x1 from 0 to VDD")
    branches = m["MN4"].current(corner, vb, vcp) + m["MP3"].current(corner, vdd - vb, vdd - vcn)
    return Rest(x1, vcp, vcn, up, g, a2p, a2n, g_out, x_p - x_n, branches, vthn, vthp)


def loop_gain(m, corner, first, rest, beta, c_load, c_x1, frequency):
    s = 2j * math.pi * frequency
    vdd = corner.vdd
    c_cp = m["MCP"].cgg(corner, vdd - rest.vcp) + WIRING_FF * 1e-15
    c_cn = m["MCN"].cgg(corner, rest.vcn) + WIRING_FF * 1e-15
    gm_p2 = m["MP2"].gm(corner, vdd - rest.x1, vdd - rest.vcp)
    gm_n2 = m["MN2"].gm(corner, rest.x1, rest.vcn)
    g_cp = gm_p2 / max(rest.a2p, 1e-9)
    g_cn = gm_n2 / max(rest.a2n, 1e-9)
    gm_cp = m["MCP"].gm(corner, vdd - rest.vcp, vdd - 0.5 * vdd)
    gm_cn = m["MCN"].gm(corner, rest.vcn, 0.5 * vdd)
    stage1 = first.gm / (first.g_out + s * c_x1)
    stage2 = gm_p2 * gm_cp / (g_cp + s * c_cp) + gm_n2 * gm_cn / (g_cn + s * c_cn)
    return beta * stage1 * stage2 / (rest.g_out + s * c_load)


def approach_point(m, corner, vb, current, branch):
    """Second-stage and output nodes of one branch while its output device alone carries current."""
    vdd, vout = corner.vdd, 0.5 * corner.vdd
    if branch == "n":
        vcn = bisect(lambda v: m["MCN"].current(corner, v, vout) - current, 0.0, vdd)
        if vcn is None:
            raise SizingError(f"{corner.name}: MCN cannot carry {current * 1e6:g} uA")
        x1 = bisect(lambda x: m["MN2"].current(corner, x, vcn) - m["MP3"].current(corner, vdd - vb, vdd - vcn),
                    0.0, vdd)
        if x1 is None:
            raise SizingError(f"{corner.name}: the N branch cannot hold vcn at {vcn:.3f} V")
        gm2 = m["MN2"].gm(corner, x1, vcn)
        g2 = m["MN2"].gds(corner, x1, vcn) + m["MP3"].gds(corner, vdd - vb, vdd - vcn)
        c2 = m["MCN"].cgg(corner, vcn) + WIRING_FF * 1e-15
        return gm2, g2, c2, m["MCN"].gm(corner, vcn, vout), m["MCN"].gds(corner, vcn, vout)
    vsg = bisect(lambda v: m["MCP"].current(corner, v, vdd - vout) - current, 0.0, vdd)
    if vsg is None:
        raise SizingError(f"{corner.name}: MCP cannot carry {current * 1e6:g} uA")
    vcp = vdd - vsg
    x1 = bisect(lambda x: m["MP2"].current(corner, vdd - x, vdd - vcp) - m["MN4"].current(corner, vb, vcp), 0.0, vdd)
    if x1 is None:
        raise SizingError(f"{corner.name}: the P branch cannot hold vcp at {vcp:.3f} V")
    gm2 = m["MP2"].gm(corner, vdd - x1, vdd - vcp)
    g2 = m["MP2"].gds(corner, vdd - x1, vdd - vcp) + m["MN4"].gds(corner, vb, vcp)
    c2 = m["MCP"].cgg(corner, vsg) + WIRING_FF * 1e-15
    return gm2, g2, c2, m["MCP"].gm(corner, vsg, vdd - vout), m["MCP"].gds(corner, vsg, vdd - vout)


def approach_gain(first, point, beta, c_load, c_x1, frequency):
    """Loop gain on the approach: one branch and its output device carry the loop."""
    s = 2j * math.pi * frequency
    gm2, g2, c2, gm3, g3 = point
    return beta * first.gm / (first.g_out + s * c_x1) * gm2 / (g2 + s * c2) * gm3 / (g3 + s * c_load)


def approach_margins(m, corner, first, beta, c_load, c_x1, vb, ratio=1.0):
    """{current in uA: least margin of the two branches} with the output stage forced to each current."""
    found = {}
    for current in APPROACH_UA:
        margins = []
        for branch in ("n", "p"):
            point = approach_point(m, corner, vb, current * 1e-6, branch)
            margins.append(phase_margin(lambda f: ratio * approach_gain(first, point, beta, c_load, c_x1, f))[0])
        found[current] = min(margins)
    return found


def phase_margin(gain_at):
    """(margin in degrees, crossing in MHz) of a loop gain function of frequency."""
    frequencies = np.logspace(3, 11, 801)
    values = np.array([gain_at(f) for f in frequencies])
    if not np.all(np.isfinite(values)):
        raise SizingError("the loop gain is not finite at every frequency")
    magnitude = np.abs(values)
    if magnitude[0] < 1:
        raise SizingError(f"the loop gain is {magnitude[0]:.3g} at 1 kHz, under one, so it has no crossing")
    below = np.where(magnitude < 1)[0]
    if len(below) == 0:
        raise SizingError("the loop gain stays above one up to 100 GHz")
    phase = np.degrees(np.unwrap(np.angle(values)))
    k = below[0]
    fraction = (math.log(magnitude[k - 1])) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossing = frequencies[k - 1] * (frequencies[k] / frequencies[k - 1]) ** fraction
    at_crossing = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return 180.0 + at_crossing, crossing / 1e6


def cm_loop_ratio(m, corner, first, beta, design):
    """Common-mode loop gain over the differential one: the tail drives both sides instead of
    the input pair, and the CMFB capacitors feed the output common mode back to vfb."""
    gm_tail = m["MT"].gm(corner, first.vbn, first.tail)
    c_sense = 2 * 2 * design.capacitors["cmfb_ff"] * 1e-15
    c_vfb = m["MT"].cgg(corner, first.vbn) + design.capacitors["vfb_ff"] * 1e-15
    beta_cm = c_sense / (c_sense + c_vfb)
    return (gm_tail / 2) / first.gm * beta_cm / beta


def turn_on(m, corner, vb):
    """Time for the weak loads to bring an output device to threshold from off."""
    vdd = corner.vdd
    c_cn = m["MCN"].cgg(corner, 0.5 * vdd) + WIRING_FF * 1e-15
    c_cp = m["MCP"].cgg(corner, 0.5 * vdd) + WIRING_FF * 1e-15
    vthn = m["MCN"].vth(corner, 0.5 * vdd)
    vthp = m["MCP"].vth(corner, 0.5 * vdd)
    pull_up = m["MP3"].current(corner, vdd - vb, vdd - 0.5 * vthn)
    pull_down = m["MN4"].current(corner, vb, vdd - 0.5 * vthp)
    return max(c_cn * vthn / max(pull_up, 1e-15), c_cp * vthp / max(pull_down, 1e-15))


CORNER_CHECKS = ("static_current", "turn_on", "tail_headroom", "approach_margin", "cm_approach_margin", "gain",
                 "deadzone", "deadzone_condition", "offset_term", "random_terms", "saz_settling")
UNSOLVED_LIMITS = {"tail_headroom": (math.nan, "min", "V"), "deadzone_condition": (0.0, "min", "mV")}


def charge_current(design, first, cin_ff, c_switch_ff):
    """Supply and VCM current of the charge that moves every period: ckx takes each summing node from its
    trip point to VCM, and SAZ draws it back from the supply."""
    caps = design.capacitors
    node = (caps["cs_ff"] + caps["cf_ff"] + cin_ff + design.budget["summing_parasitic_ff"] + c_switch_ff) * 1e-15
    return 2 * 2 * node * abs(first.trip - design.stage["vcm"]) * design.stage["fs_hz"]


def saz_settling(design, saz, corner, first, c_switch_ff):
    """(time constant in ns, time constants in the window) of the summing node's step from VCM to the
    trip point through SAZ, in the shortest ckx-to-ckaz window. Only the switch's own resistance is
    counted, so this sizes SAZ and leaves the first stage's share to the settle benches."""
    caps = design.capacitors
    node = (caps["cs_ff"] + caps["cf_ff"] + first.cin_ff + design.budget["summing_parasitic_ff"] + c_switch_ff) * 1e-15
    gate = {side: Mos(KINDS_SWITCH[side], saz[side]["w"], saz[side]["l"]) for side in ("n", "p")}
    tau = switch_resistance(corner, gate["n"], gate["p"], first.trip) * node * 1e9
    return tau, saz_window_ns(design) / tau


def size_saz(design, corners, firsts, c_switch_ff):
    """Narrowest SAZ (pfet twice the nfet) that settles the step at every corner, with its half-size dummy."""
    width = SAZ["n"]["w"]
    while True:
        gate = {"n": {"w": width, "l": 0.15}, "p": {"w": round(2 * width, 2), "l": 0.15}}
        if width >= SWITCH_MAX or all(saz_settling(design, gate, corner, first, c_switch_ff)[1] >= SAZ_TIME_CONSTANTS
                                      for corner, first in zip(corners, firsts) if first is not None):
            break
        width = round(min(SWITCH_MAX, width * 1.25), 2)
    dummy = {side: {"w": max(W_MIN, round(gate[side]["w"] / 2, 2)), "l": 0.15} for side in gate}
    return gate, dummy


KINDS_SWITCH = {"n": "nfet_01v8", "p": "pfet_01v8"}


def evaluate(design, sizes, corner, b, c_load, c_switch_ff, drivers_ua=0.0, saz=SAZ, saz_dummy=SAZ_DUMMY):
    """Bias point and checks at one corner. Where the first stage or the rest point cannot be
    solved, every check that needs it fails with the reason."""
    m = devices_of(sizes)
    iref = design.amplifier["iref_ua"] * 1e-6
    vcm = design.stage["vcm"]
    bounds = limits(design, b)
    found = {}

    def row(name, value, reason=""):
        limit, sense, unit = bounds[name]
        found[name] = check(name, corner.name, value, limit, sense, unit, reason)

    t_on = turn_on(m, corner, vcm)
    result = Corner(corner.name, corner.vdd, None, None, None, None, None, t_on * 1e9, None, None)
    row("turn_on", t_on * 1e9)

    # bias points
    unsolved = []
    try:
        result.first = first_stage(m, corner, iref)
    except SizingError as error:
        unsolved.append(str(error))
    try:
        result.rest = rest_point(m, corner, vcm, vcm)
    except SizingError as error:
        unsolved.append(str(error))
    result.unsolved = "; ".join(unsolved)
    first, rest = result.first, result.rest

    if first is not None:
        beta = budget_module.feedback_factor(design.capacitors["cs_ff"], design.capacitors["cf_ff"],
                                             first.cin_ff, design.budget["summing_parasitic_ff"] + c_switch_ff)
        found["tail_headroom"] = check("tail_headroom", corner.name, first.tail, first.tail_vdsat, "min", "V")
        row("offset_term", budget_module.residual_offset(design.budget["second_stage_offset_mv"], first.a1, beta))
        row("random_terms", random_terms_mv(design, first.a1, beta, saz, saz_dummy))

        # ck1 current: MDP and MDN hold vcp at VDD and vcn at VSS, so the output stage is off and
        # each weak load conducts into its hold
        branches1 = (m["MN4"].current(corner, vcm, corner.vdd)
                     + m["MP3"].current(corner, corner.vdd - vcm, corner.vdd))
        ck1 = 2 * first.current + 2 * branches1 + iref
        result.ck1_ua = ck1 * 1e6
        result.charge_ua = charge_current(design, first, first.cin_ff, c_switch_ff) * 1e6
        result.saz_tau_ns, time_constants = saz_settling(design, saz, corner, first, c_switch_ff)
        row("saz_settling", time_constants)

    if rest is not None:
        found["deadzone_condition"] = condition_check(corner.name, rest.vthn, rest.vthp, rest.vcp, rest.vcn,
                                                      corner.vdd)

    if first is not None and rest is not None:
        ck2 = 2 * first.current + 2 * rest.branch_current + 2 * rest.current + iref
        result.supply_ua = 0.5 * (ck1 + ck2) * 1e6 + result.charge_ua + drivers_ua
        result.gain_db = 20 * math.log10(max(first.a1 * (rest.g / rest.g_out), 1e-12))
        row("static_current", result.supply_ua)
        row("gain", result.gain_db)
        found["deadzone"] = deadzone_check(corner.name, rest.window / first.a1 / beta * 1e3, bounds["deadzone"][0])

        # loops at rest, reported only
        c_x1 = (m["MP2"].cgg(corner, corner.vdd - first.trip) + m["MN2"].cgg(corner, first.trip)
                + JUNCTION_FF_PER_UM * 1e-15 * (sizes["MN1"]["w"] + sizes["MP1"]["w"])
                + design.budget["x1_wiring_ff"] * 1e-15)
        try:
            result.phase_margin, result.unity_mhz = phase_margin(
                lambda f: loop_gain(m, corner, first, rest, beta, c_load, c_x1, f))
        except SizingError as error:
            result.rest_loop = str(error)

        # loops on the approach, with the output stage forced to each current
        for name, ratio, label in (("approach_margin", 1.0, ""),
                                   ("cm_approach_margin", cm_loop_ratio(m, corner, first, beta, design),
                                    "common-mode loop: ")):
            try:
                margins = approach_margins(m, corner, first, beta, c_load, c_x1, vcm, ratio)
            except SizingError as error:
                row(name, None, f"{label}{error}")
                continue
            setattr(result, name, margins)
            least = min(margins, key=margins.get)
            row(name, margins[least], f"{label}negative at {least:g} uA" if margins[least] < 0 else "")

    # checks left without a value
    for name in CORNER_CHECKS:
        if name not in found:
            limit, sense, unit = UNSOLVED_LIMITS.get(name) or bounds[name]
            found[name] = check(name, corner.name, None, limit, sense, unit, result.unsolved)
    result.checks = [found[name] for name in CORNER_CHECKS]
    return result


# switches

def switch_resistance(corner, n, p, node):
    """Transmission gate at a node voltage, VDS of 10 mV, from the table model."""
    vds = 0.01
    conductance = 0.0
    if n:
        conductance += n.current(corner, corner.vdd - node, vds) / vds
    if p:
        conductance += p.current(corner, node, vds) / vds
    return 1 / max(conductance, 1e-15)


def size_switches(design, corner, b):
    """Input and ckx gates for the sampling time constant at one corner (ss_cold)."""
    caps = design.capacitors
    vcm = design.stage["vcm"]
    c_plate = caps["cs_ff"] * 1e-15
    c_sum = (caps["cs_ff"] + caps["cf_ff"]) * 1e-15

    def tau(width):
        n = Mos("nfet_01v8", width, 0.15)
        p = Mos("pfet_01v8", 2 * width, 0.15)
        r = switch_resistance(corner, n, p, vcm)
        return r * c_plate + r * c_sum

    width = 2.0
    while tau(width) > b.sampling_tau_ns * 1e-9 and width < SWITCH_MAX:
        width = min(SWITCH_MAX, width * 1.25)
    return width, tau(width) * 1e9


def switches(switch_w, saz=SAZ, saz_dummy=SAZ_DUMMY):
    """Every switch and clock inverter of mdac15, sized."""
    switch = drawn(switch_w, 0.15)
    switch_p = drawn(2 * switch_w, 0.15)
    return {
        "SI": {"n": switch, "p": switch_p},
        "SX": {"n": switch, "p": switch_p},
        "SF": {"n": drawn(4.0, 0.15), "p": drawn(8.0, 0.15)},
        "SD": {"n": drawn(4.0, 0.15), "p": drawn(8.0, 0.15)},
        "SO": {"n": drawn(2.0, 0.15), "p": drawn(4.0, 0.15)},
        "SAZ": {side: drawn(saz[side]["w"], saz[side]["l"]) for side in ("n", "p")},
        "SAD": {side: drawn(saz_dummy[side]["w"], saz_dummy[side]["l"]) for side in ("n", "p")},
        # The complements drive 100 to 250 fF of extracted wiring as well as their gates, and a 1 um
        # inverter left azb a nanosecond behind az, so SAZ opened after ck1 had fallen.
        "INV": {"n": drawn(4.0, 0.15), "p": drawn(8.0, 0.15)},
        "NOR": {"n": drawn(4.0, 0.15), "p": drawn(16.0, 0.15)},
        "INV_CK1": {"n": drawn(switch["w"] / 4, 0.15), "p": drawn(switch_p["w"] / 4, 0.15)},
    }


# clock line: the gates that each inverter output drives, per side where the switch is repeated on both
DRIVEN = {"ck1b": (("SI", 2), ("SO", 1)), "ck2b": (("SF", 1),), "ckxb": (("SX", 1),), "azb": (("SAZ", 1),),
          "dpb": (("SD", 1),), "dzb": (("SD", 1),), "dnb": (("SD", 1),)}


def drivers_current(design, cells):
    """Mean supply current of the clock inverters: each charges the pfet gates on its line once a period."""
    vdd, fs = design.stage["vdd"], design.stage["fs_hz"]
    total = 0.0
    for line, loads in DRIVEN.items():
        gates = sum(count * 2 * cells[name]["p"]["w"] * cells[name]["p"]["l"] for name, count in loads)
        total += (gates * COX_FF_PER_UM2 + JUNCTION_FF_PER_UM * 2) * 1e-15 * vdd * fs
    return total


# whole search

def cost(results):
    total = 0.0
    for corner in results:
        for c in corner.checks:
            weight = WEIGHTS.get(c.name, 1.0)
            total += weight * (min(c.shortfall, 10.0) + (1.0 if not c.passed else 0.0))
    return total


def run_corners(design, sizes, corners, b, c_load, c_switch_ff, drivers_ua=0.0, saz=SAZ, saz_dummy=SAZ_DUMMY):
    return [evaluate(design, sizes, corner, b, c_load, c_switch_ff, drivers_ua, saz, saz_dummy) for corner in corners]


def neighbours(sizes):
    for key in FREE:
        w, l = sizes[key]["w"], sizes[key]["l"]
        for factor in WIDTH_STEPS:
            yield key, {**sizes[key], "w": round(max(W_MIN, w * factor), 2)}
        for other in LENGTHS[kind_of(sizes, key)]:
            if other != l:
                yield key, {**sizes[key], "l": other}


def _tail(design):
    """The tail as the reference diode times the current ratio."""
    start = starting_sizes(design)
    ratio = design.amplifier["first_stage_ua"] / design.amplifier["iref_ua"]
    return {"MT": {"w": round(start["MB"]["w"] * ratio, 2), "l": start["MB"]["l"]}}


def starting_sizes(design):
    candidate = design.amplifier["second_stage_bias"]
    chosen = design.sizes or START[candidate]
    sizes = {key: {"w": w, "l": l} for key, (w, l) in chosen.items()}
    for key, kind in CANDIDATE_KINDS[candidate].items():
        sizes[key]["kind"] = kind
    return sizes


def search(design, corners, b, c_load, c_switch_ff, rounds=0, drivers_ua=0.0, saz=SAZ, saz_dummy=SAZ_DUMMY):
    sizes = starting_sizes(design)
    ratio = design.amplifier["first_stage_ua"] / design.amplifier["iref_ua"]
    sizes["MT"] = {"w": round(sizes["MB"]["w"] * ratio, 2), "l": sizes["MB"]["l"]}
    best_results = run_corners(design, sizes, corners, b, c_load, c_switch_ff, drivers_ua, saz, saz_dummy)
    best = cost(best_results)
    for _ in range(rounds):
        improved = False
        for key, candidate in list(neighbours(sizes)):
            trial = dict(sizes)
            trial[key] = candidate
            try:
                results = run_corners(design, trial, corners, b, c_load, c_switch_ff, drivers_ua, saz, saz_dummy)
            except SizingError:
                continue
            score = cost(results)
            if score < best - 1e-6:
                sizes, best, best_results, improved = trial, score, results, True
        if not improved:
            break
    return sizes, best_results, best


def square(c_ff):
    """One square cap_mim_m3_1 unit of c_ff."""
    return {"w": cap_side(c_ff), "l": cap_side(c_ff), "mult": 1}


def solve(design, rounds=0):
    corners = locked_corners()
    caps = design.capacitors
    b0 = budget_module.build(design)
    ss_cold = next(c for c in corners if c.name == "ss_cold")
    switch_w, sampling_tau = size_switches(design, ss_cold, b0)
    c_switch_ff = JUNCTION_FF_PER_UM * 3 * switch_w        # ckx gate on the summing node
    beta0 = b0.beta
    c_load = (caps["cc_ff"] + caps["load_ff"] + caps["cf_ff"] * (1 - beta0) + 2 * caps["cmfb_ff"]) * 1e-15

    b = budget_module.build(design, cin_ff=20.0)

    # SAZ from the first stage's trip points of the starting sizes
    start = devices_of(starting_sizes(design) | _tail(design))
    firsts = []
    for corner in corners:
        try:
            firsts.append(first_stage(start, corner, design.amplifier["iref_ua"] * 1e-6))
        except SizingError:
            firsts.append(None)
    saz, saz_dummy = size_saz(design, corners, firsts, c_switch_ff)

    switch_cells = switches(switch_w, saz, saz_dummy)
    drivers_ua = drivers_current(design, switch_cells) * 1e6
    sizes, results, score = search(design, corners, b, c_load, c_switch_ff, rounds, drivers_ua, saz, saz_dummy)
    tt = next(r for r in results if r.name == "tt")
    if tt.first is None:
        raise SizingError(f"{tt.unsolved}, and the budget needs the input capacitance at tt")
    b = budget_module.build(design, cin_ff=tt.first.cin_ff)

    checks = [c for r in results for c in r.checks]
    limit, sense, unit = limits(design, b)["sampling_tau"]
    checks.append(check("sampling_tau", "ss_cold", sampling_tau, limit, sense, unit))
    margin_whole, whole_unsolved = evaluate_whole_amplifier(design, sizes, corners, c_load)

    amp = {key: drawn(value["w"], value["l"]) | ({"kind": value["kind"]} if "kind" in value else {})
           for key, value in sizes.items()}
    amp["MN1"] = drawn(sizes["MN1"]["w"], sizes["MN1"]["l"], PAIR_FINGER_MIN, even=True)
    ratio = round(design.amplifier["first_stage_ua"] / design.amplifier["iref_ua"])
    amp["MT"] = {"w": round(amp["MB"]["w"] * ratio, 2), "l": amp["MB"]["l"], "nf": ratio * amp["MB"]["nf"]}
    amp["CC"] = square(caps["cc_ff"])

    unit_cs = cap_side(caps["cs_ff"] / 2)
    unit_cf = cap_side(caps["cf_ff"] / 2)
    small = {"n": drawn(0.84, 0.15), "p": drawn(0.84, 0.15)}
    cells = {
        "ringamp": amp,
        "cmfb": {"CM": square(caps["cmfb_ff"]), "SW": small},
        "mdac15": {
            "CS": {"w": unit_cs, "l": unit_cs, "mult": 2},
            "CF": {"w": unit_cf, "l": unit_cf, "mult": 2},
            **switch_cells,
        },
    }
    if caps["vfb_ff"]:
        cells["cmfb"]["CV"] = square(caps["vfb_ff"])
    return {
        "design": design.path,
        "method": ("gm/ID tables at the five locked corners" +
                   (f", {rounds} rounds of coordinate search" if rounds else ", starting sizes kept")),
        "budget": b.as_dict(),
        "drawn": {"cs_ff": cap_ff(unit_cs, unit_cs, 2), "cf_ff": cap_ff(unit_cf, unit_cf, 2),
                  "cc_ff": cap_ff(amp["CC"]["w"], amp["CC"]["l"]), "cin_ff": tt.first.cin_ff},
        "corners": {r.name: summary(r) for r in results},
        "drivers_ua": drivers_ua,
        "saz_window_ns": saz_window_ns(design),
        "whole_amplifier_margin_deg": margin_whole,
        "whole_amplifier_unsolved": whole_unsolved,
        "checks": [asdict(c) | {"passed": c.passed} for c in checks],
        "failed": sorted({c.name for c in checks if not c.passed}),
        "score": score,
        "cells": cells,
    }


def evaluate_whole_amplifier(design, sizes, corners, c_load):
    """Phase margin of the unity-gain loop that whole-amplifier auto-zero closes in ck1, by corner,
    and the reason for each corner where it cannot be found."""
    margins, unsolved = {}, {}
    m = devices_of(sizes)
    for corner in corners:
        try:
            first = first_stage(m, corner, design.amplifier["iref_ua"] * 1e-6)
            rest = rest_point(m, corner, design.stage["vcm"], design.stage["vcm"])
            c_x1 = m["MP2"].cgg(corner, corner.vdd - first.trip) + m["MN2"].cgg(corner, first.trip)
            margins[corner.name] = phase_margin(
                lambda f: loop_gain(m, corner, first, rest, 1.0, c_load, c_x1, f))[0]
        except SizingError as error:
            margins[corner.name] = None
            unsolved[corner.name] = str(error)
    return margins, unsolved


SUMMARY_KEYS = ("vbn", "tail_v", "first_side_ua", "trip_v", "a1", "gm1_ms", "cin_ff", "x1_rest", "vcp", "vcn", "vos",
                "vthn", "vthp", "rest_na", "g_us", "window_mv", "branches_ua", "condition_mv", "mcn_margin_mv",
                "mcp_margin_mv")


def summary(result):
    first, rest = result.first, result.rest
    out = dict.fromkeys(SUMMARY_KEYS)
    out.update({
        "vdd": result.vdd, "gain_db": result.gain_db, "phase_margin_deg": result.phase_margin,
        "unity_mhz": result.unity_mhz, "turn_on_ns": result.turn_on_ns, "supply_ua": result.supply_ua,
        "ck1_ua": result.ck1_ua, "charge_ua": result.charge_ua, "saz_tau_ns": result.saz_tau_ns,
        "unsolved": result.unsolved,
        "rest_loop": result.rest_loop,
        "approach_deg": {f"{current:g}": value for current, value in (result.approach_margin or {}).items()},
        "cm_approach_deg": {f"{current:g}": value for current, value in (result.cm_approach_margin or {}).items()},
    })
    if first is not None:
        out.update({"vbn": first.vbn, "tail_v": first.tail, "first_side_ua": first.current * 1e6,
                    "trip_v": first.trip, "a1": first.a1, "gm1_ms": first.gm * 1e3, "cin_ff": first.cin_ff})
    if rest is not None:
        total, mcn, mcp = budget_module.output_margins(rest.vthn, rest.vthp, rest.vcp, rest.vcn, result.vdd)
        out.update({"x1_rest": rest.x1, "vcp": rest.vcp, "vcn": rest.vcn, "vos": rest.vcp - rest.vcn,
                    "vthn": rest.vthn, "vthp": abs(rest.vthp), "rest_na": rest.current * 1e9, "g_us": rest.g * 1e6,
                    "window_mv": rest.window * 1e3, "branches_ua": rest.branch_current * 1e6,
                    "condition_mv": total * 1e3, "mcn_margin_mv": mcn * 1e3, "mcp_margin_mv": mcp * 1e3})
    return out


def write(sizing, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(sizing, indent=2, sort_keys=True, default=float) + "\n")
    return path


def _rows(gate):
    return type("Gate", (), {side: type("Device", (), gate[side]) for side in gate})


def report(sizing):
    """The sizing report as Markdown."""
    from .templating import environment

    def fmt(value, pattern):
        if value is None or not math.isfinite(value):
            return "n/a"
        return pattern % value

    def row(mapping):
        return type("Row", (), mapping)

    failing = [row(c) for c in sizing["checks"] if not c["passed"]]
    conditions = {c["corner"]: c["passed"] for c in sizing["checks"] if c["name"] == "deadzone_condition"}
    corners = {name: row(c | {"condition": conditions[name]}) for name, c in sizing["corners"].items()}
    return environment().get_template("sizing.md.j2").render(
        design=sizing["design"], method=sizing["method"], corners=corners, failing=failing,
        whole=sizing["whole_amplifier_margin_deg"], whole_unsolved=sizing["whole_amplifier_unsolved"],
        amplifier=sizing["cells"]["ringamp"], drivers=sizing["drivers_ua"], saz=_rows(sizing["cells"]["mdac15"]["SAZ"]),
        window=sizing["saz_window_ns"], fmt=fmt)
