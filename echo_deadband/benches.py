"""Testbenches of the stage, written from the design file."""

import json
from dataclasses import dataclass
from pathlib import Path

from . import circuit, noise_bench
from .deck import (OUTPUT_CM_MAX_MV, RINGING_WINDOW_NS, TEMPLATES, WITHHELD, BenchError, number, ns, timing,
                   volts)
from .files import copy_built

CELL = "mdac15"

# settle and its variants at the clock source's limits of the ckx and ckaz leads
SETTLE_VARIANTS = {
    "settle": {},
    "settle_az_short": {"ckx_lead_ns": 3.5, "ckaz_lead_ns": 1.0},
    "settle_ckx_long": {"ckx_lead_ns": 6.0},
}

WARM_UP_PERIODS = 2
THRESHOLD_STEP_V = 0.01
SMALL_INPUT_V = 0.1

# common-mode ringing allowed before the figures are withheld
CM_RINGING_MAX_MV = 5.0

LOAD_SWITCH_OHM = 1.0
MAX_STEP_PS = 15
WAVEFORMS = "settle_waves.txt"


@dataclass(frozen=True)
class Period:
    index: int
    vin: float
    decision: int
    ideal: float
    early_ns: float
    end_ns: float
    window_ns: float


def decision(vin, threshold):
    return 1 if vin > threshold else -1 if vin < -threshold else 0


def measured_inputs(d):
    """Every full-scale input after its opposite, residues of about +-0.5 V beside the thresholds, mid-scale last."""
    full = d.stage["input_range"]
    near = d.stage["thresholds"]
    above, below = near + THRESHOLD_STEP_V, near - THRESHOLD_STEP_V
    return [-full, full, -full / 2, full / 2, -above, above, -below, below, -SMALL_INPUT_V, 0.0, 0.0]


def periods(d, phases, inputs=None):
    """Warm-up periods, then the measured inputs (the bench's own unless given)."""
    stage = d.stage
    inputs = [stage["input_range"]] * WARM_UP_PERIODS + (measured_inputs(d) if inputs is None else list(inputs))
    found = []
    for index, vin in enumerate(inputs):
        code = decision(vin, stage["thresholds"])
        end = phases.settled(index)
        found.append(Period(index=index, vin=vin, decision=code, ideal=2 * vin - code * stage["vref"],
                            early_ns=phases.ck2_fall(index) - phases.freeze_lead_ns, end_ns=end,
                            window_ns=end - RINGING_WINDOW_NS))
    return found


def _pulse(rise, fall, phases):
    """A clock of the supply's swing, whose edges are centred on rise and fall."""
    edge = phases.edge_ns
    return (f"PULSE(0 {{vdd}} {ns(rise - edge / 2)} {ns(edge)} {ns(edge)} {ns(fall - rise - edge)} "
            f"{ns(phases.period_ns)})")


def _pwl(points):
    return "PWL(" + " ".join(f"{ns(time)} {value}" for time, value in points) + ")"


def _input_pwl(d, phases, found, sign):
    vcm, edge = d.stage["vcm"], phases.edge_ns
    points = [(0.0, volts(vcm + sign * found[0].vin / 2))]
    for before, period in zip(found, found[1:]):
        if period.vin != before.vin:
            change = phases.input_change(period.index)
            points += [(change - edge / 2, volts(vcm + sign * before.vin / 2)),
                       (change + edge / 2, volts(vcm + sign * period.vin / 2))]
    return _pwl(points)


def _decision_pwl(phases, found, code):
    edge = phases.edge_ns
    points = [(0.0, "0")]
    for period in found:
        if period.decision == code:
            rise, fall = phases.ck2_rise(period.index), phases.ck2_fall(period.index)
            points += [(rise - edge / 2, "0"), (rise + edge / 2, "{vdd}"), (fall - edge / 2, "{vdd}"),
                       (fall + edge / 2, "0")]
    return _pwl(points)


def _largest(names):
    """ngspice's max takes two values, so the largest of many is a tree of pairs.

    The tree is kept balanced because ngspice parses a nest of max in a time that grows exponentially
    with its depth (about 0.3 s at a depth of 11 and 4 s at 13)."""
    if len(names) == 1:
        return names[0]
    half = (len(names) + 1) // 2
    return f"max({_largest(names[:half])}, {_largest(names[half:])})"


def settle_text(d, name="settle", source=None, inputs=None):
    if name not in SETTLE_VARIANTS:
        raise BenchError(f"unknown settle bench {name!r}; known: {', '.join(SETTLE_VARIANTS)}")
    phases = timing(d, **SETTLE_VARIANTS[name])
    found = periods(d, phases, inputs)
    measured = [period.index for period in found[WARM_UP_PERIODS:]]
    last = found[-1].index
    stage = d.stage

    clocks = {
        "ck1": _pulse(phases.ck1_rise(0), phases.ck1_fall(0), phases),
        "ckx": _pulse(phases.ck1_rise(0), phases.ckx_fall(0), phases),
        "ckaz": _pulse(phases.ck1_rise(0), phases.ckaz_fall(0), phases),
        "ck2": _pulse(phases.ck2_rise(0), phases.ck2_fall(0), phases),
    }
    decisions = {"dp": _decision_pwl(phases, found, 1), "dz": _decision_pwl(phases, found, 0),
                 "dn": _decision_pwl(phases, found, -1)}
    return TEMPLATES.get_template("settle.sp.j2").render(
        name=name, cell=CELL, source=source or d.path,
        nets=["0" if port == "vss" else port for port, _ in circuit.MDAC15_PORTS],
        vdd=volts(stage["vdd"]), vcm=volts(stage["vcm"]),
        vrefp=volts(stage["vcm"] + stage["vref"] / 2), vrefn=volts(stage["vcm"] - stage["vref"] / 2),
        iref=f"{number(d.amplifier['iref_ua'])}u", load=f"{number(d.capacitors['load_ff'])}f",
        load_ff=number(d.capacitors["load_ff"]), ringing_window_ns=RINGING_WINDOW_NS,
        switch_ohm=f"{LOAD_SWITCH_OHM:g}",
        timing=phases, clocks=clocks, decisions=decisions,
        inp=_input_pwl(d, phases, found, 1), inn=_input_pwl(d, phases, found, -1),
        periods=found[WARM_UP_PERIODS:], ns=ns, number=number, volts=volts,
        residue_max=_largest([f"residue_mv{index}" for index in measured]),
        ringing_max=_largest([f"ringing_mv{index}" for index in measured]),
        cm_max=_largest([f"abs(cm_end{index})" for index in measured]),
        cm_ringing_max=_largest([f"cm_pp{index}" for index in measured]),
        current_from=ns(phases.ck1_rise(last)), current_to=ns(phases.ck1_rise(last + 1)),
        stop=ns(phases.ck1_rise(last + 1)), step=f"{MAX_STEP_PS:g}p", step_ps=f"{MAX_STEP_PS:g}",
        output_cm_max=f"{OUTPUT_CM_MAX_MV:g}", cm_ringing_max_mv=f"{CM_RINGING_MAX_MV:g}",
        waveforms=WAVEFORMS, withheld=WITHHELD)


# gain: the open-loop amplifier at mid-scale
GAIN_CELL = "ringamp"
GMIN = 1e-12
DC_LOOP_H = 1e15
COUPLING_F = 1.0
CM_GAIN = 1e4
GAIN_HZ = 1e-4
PHASE_MAX_DEG = 5.0
GAIN_CM_MAX_MV = 1.0
COPY_MULT = 1e6


def output_stage(d, build_dir):
    """Sizes of MCP and MCN from the sizing in build_dir, which the gain bench copies."""
    path = Path(build_dir) / d.name / "sizing.json"
    try:
        sizes = json.loads(path.read_text())["cells"][GAIN_CELL]
        return {name: {"w": sizes[name]["w"], "l": sizes[name]["l"], "nf": int(sizes[name].get("nf", 1))}
                for name in ("MCP", "MCN")}
    except FileNotFoundError:
        raise BenchError(f"{path} is missing, run echo-deadband size first") from None
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{path}: no size of the output stage ({error})") from None


def feedback_share_ff(d):
    """Cf in series with Cs and the summing-node wiring, as the output sees it in ck2."""
    caps = d.capacitors
    rest = caps["cs_ff"] + d.budget["summing_parasitic_ff"]
    return caps["cf_ff"] * rest / (caps["cf_ff"] + rest)


def _scientific(value):
    if value == 0 or 1e-3 <= abs(value) < 1e5:
        return f"{value:g}"
    mantissa, exponent = f"{value:e}".split("e")
    return f"{mantissa.rstrip('0').rstrip('.')}e{int(exponent)}"


def gain_text(d, sizes, source=None):
    stage, caps = d.stage, d.capacitors
    feedback = feedback_share_ff(d)
    cmfb = 2 * caps["cmfb_ff"]
    # the amplifier in its ck2 state, the output-stage hold released
    nets = {port: port for port, _ in circuit.RINGAMP_PORTS} | {"vb": "vcm", "rst": "0", "rstb": "vdd", "vss": "0"}
    trip = nets | {"inp": "tripp", "inn": "tripn", "x1p": "tripp", "x1n": "tripn", "outp": "trip_outp",
                   "outn": "trip_outn", "vfb": "trip_vbn", "vbn": "trip_vbn", "iref": "trip_iref", "rst": "vdd",
                   "rstb": "0"}

    def size(name):
        return {key: number(value) for key, value in sizes[name].items()}

    ports = [port for port, _ in circuit.RINGAMP_PORTS]
    return TEMPLATES.get_template("gain.sp.j2").render(
        name="gain", cell=GAIN_CELL, source=source or d.path,
        nets=[nets[port] for port in ports], trip_nets=[trip[port] for port in ports],
        vdd=volts(stage["vdd"]), vcm=volts(stage["vcm"]), iref=f"{number(d.amplifier['iref_ua'])}u",
        gmin=_scientific(GMIN), inductance=_scientific(DC_LOOP_H), coupling=_scientific(COUPLING_F),
        cm_gain=_scientific(CM_GAIN), frequency=_scientific(GAIN_HZ),
        load=f"{number(caps['load_ff'] + feedback + cmfb)}f", load_ff=number(caps["load_ff"]),
        feedback_ff=number(round(feedback, 2)), cmfb_ff=number(cmfb),
        mcp=size("MCP"), mcn=size("MCN"), copy_mult=_scientific(COPY_MULT),
        phase_max_deg=f"{PHASE_MAX_DEG:g}", output_cm_max_mv=f"{GAIN_CM_MAX_MV:g}")


def build(d, out_dir, source=None):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name in SETTLE_VARIANTS:
        path = out_dir / f"{name}.sp"
        path.write_text(settle_text(d, name, source))
        written.append(path)

    path = out_dir / "gain.sp"
    path.write_text(gain_text(d, output_stage(d, out_dir.parent), source))
    written.append(path)

    written += noise_bench.build(d, out_dir, source)
    return written


def commit(out_dir, benches_dir):
    built = sorted(Path(out_dir).glob("*.sp"))
    if not built:
        raise BenchError(f"{out_dir} holds no benches, run echo-deadband benches first")
    return copy_built(built, benches_dir)
