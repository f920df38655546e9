"""Noise bench: .noise of the stage held in ck1 and in ck2, turned into figures by noise_post."""

import math
from pathlib import Path

from . import circuit, noise_post
from .deck import OUTPUT_CM_MAX_MV, TEMPLATES, number, timing, volts

NAME = "noise"
CELL = "mdac15"

# Resistors across the ck2 capacitors, as time constant over capacitance. Short enough that switch
# leakage through them moves the summing nodes by well under a millivolt, long enough to leave the
# loop alone above a few tens of kHz.
TAU_US = 10.0

# ideal common-mode loop of the ck2 hold
LOOP_GAIN = 1e4
LOOP_R_OHM = 1e6
LOOP_C_F = 1e-9

SWEEP_POINTS = 20
SWEEP_START_HZ = 1.0
SWEEP_STOP_HZ = 1e11

# clock levels of each hold; the other ports keep their own names
LEVELS = {
    "ck1": {"ck1": "high", "ck2": "0", "ckx": "0", "ckaz": "high", "dp": "0", "dz": "0", "dn": "0"},
    "ck2": {"ck1": "0", "ck2": "high", "ckx": "0", "ckaz": "0", "dp": "0", "dz": "high", "dn": "0"},
}


def _nets(hold):
    index = hold[-1]
    renamed = {"inp": f"in{index}p", "inn": f"in{index}n", "outp": f"out{index}p", "outn": f"out{index}n",
               "iref": f"iref{index}", "vss": "0"}
    if hold == "ck2":
        # the input switches are open in ck2
        renamed |= {"inp": "vcm", "inn": "vcm"}
    nets = renamed | LEVELS[hold]
    return [nets.get(port, port) for port, _ in circuit.MDAC15_PORTS]


def _farad(value_ff):
    return f"{number(value_ff)}f"


def noise_text(d, source=None):
    phases = timing(d)
    stage, caps, amplifier = d.stage, d.capacitors, d.amplifier
    cs, cf, cp = caps["cs_ff"], caps["cf_ff"], d.budget["summing_parasitic_ff"]

    def resistor(c_ff):
        return f"{TAU_US * 1e-6 / (c_ff * 1e-15):.6g}"

    # An output device below the gmin floor leaves a figure that follows the simulator, and one above its
    # side's share of the rest budget is no longer at rest, so neither gives a noise figure.
    rest_min_ua = amplifier["gmin_floor_na"] / 1e3
    rest_max_ua = amplifier["output_rest_ua"] / len(circuit.SIDES)

    return TEMPLATES.get_template("noise.sp.j2").render(
        name=NAME, cell=CELL, source=source or d.path, timing=phases, number=number,
        vdd=volts(stage["vdd"]), vcm=volts(stage["vcm"]),
        vrefp=volts(stage["vcm"] + stage["vref"] / 2), vrefn=volts(stage["vcm"] - stage["vref"] / 2),
        iref=f"{number(amplifier['iref_ua'])}u",
        sides=circuit.SIDES, instances=noise_post.HOLD_INSTANCE, nets={hold: _nets(hold) for hold in LEVELS},
        held=dict(zip(circuit.SIDES, noise_post.HELD_CHARGE)), output=dict(zip(circuit.SIDES, noise_post.OUTPUT)),
        cs=_farad(cs), cf=_farad(cf), cp=_farad(cp), cs_cf=_farad(cs + cf),
        tau_us=TAU_US, rs=resistor(cs), rf=resistor(cf), rc=resistor(caps["cc_ff"]), rl=resistor(caps["load_ff"]),
        load=_farad(caps["load_ff"]), load_ff=number(caps["load_ff"]),
        loop_gain=f"{LOOP_GAIN:g}", loop_r=f"{LOOP_R_OHM:g}", loop_c=f"{LOOP_C_F:g}",
        loop_hz=1 / (2 * math.pi * LOOP_R_OHM * LOOP_C_F),
        hold_ns=phases.ck2_fall(0) - phases.ckaz_fall(0), closed_loop_gain=(cs + cf) / cf,
        rest_min_ua=f"{rest_min_ua:g}", rest_max_ua=f"{rest_max_ua:g}",
        output_cm_max_mv=f"{OUTPUT_CM_MAX_MV:g}",
        points=SWEEP_POINTS, start=f"{SWEEP_START_HZ:g}", stop=f"{SWEEP_STOP_HZ:g}",
        files={"op": noise_post.OPERATING_POINT} | noise_post.SPECTRA)


def build(d, out_dir, source=None):
    path = Path(out_dir) / f"{NAME}.sp"
    path.write_text(noise_text(d, source))
    return [path]
