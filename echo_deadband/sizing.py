"""First-cut sizing of ringamp, cmfb and mdac15 from the budget.

Square-law estimates at tt with long-channel constants. The gm/ID sizing over
the five corners replaces this.
"""

import json
import math
from pathlib import Path

from . import budget as budget_module
from .circuit import cap_ff, cap_side

# tt, 27 C, square law; rough values for sky130 01v8 and g5v0d10v5 devices
KP_N = 270e-6        # A/V2
KP_P = 60e-6
VTH_N = 0.50
VTH_P = 0.55
VTH_N_HV = 0.84
VTH_P_HV = 0.85
COX_FF_PER_UM2 = 8.5
W_MIN = 0.42
FINGER_MAX = 5.0


def _round(value, step=0.01):
    return round(math.ceil(value / step - 1e-9) * step, 2)


def _fingers(w):
    return max(1, math.ceil(w / FINGER_MAX - 1e-9))


def mos(w, l, nf=None):
    w = max(W_MIN, _round(w))
    nf = nf or _fingers(w)
    if w / nf < W_MIN:
        nf = max(1, int(w // W_MIN))
    return {"w": _round(w / nf) * nf, "l": l, "nf": nf}


def width_for(current, vov, l, kp):
    return 2 * current * l / (kp * vov ** 2)


def solve(design):
    stage, caps, amp = design.stage, design.capacitors, design.amplifier
    vdd, vcm = stage["vdd"], stage["vcm"]

    # first stage, half the tail current a side, long enough channels for A1
    i1 = amp["first_stage_ua"] * 1e-6 / 2
    l1 = 0.3
    mn1 = mos(width_for(i1, 0.15, l1, KP_N), l1)
    mp1 = mos(width_for(i1, 0.20, l1, KP_P), l1)
    r_deg = 0.1 / i1                         # 100 mV across the degeneration
    mpr = mos(l1 / (KP_P * r_deg * (vdd - VTH_P)), l1)

    # tail mirrored from the reference diode
    ratio = round(amp["first_stage_ua"] / amp["iref_ua"])
    lt = 0.5
    mb_w = width_for(amp["iref_ua"] * 1e-6, 0.2, lt, KP_N)
    mb = mos(mb_w, lt, 1)
    mt = {"w": _round(mb["w"] * ratio), "l": lt, "nf": ratio}
    mbr = mos(1.0, 0.15, 1)

    # second stage: strong input against a weak long load biased at VB = VCM
    i2 = amp["second_branch_ua"] * 1e-6
    l_load = 1.0
    mn4 = mos(max(W_MIN, width_for(i2, vcm - VTH_N, l_load, KP_N)), l_load, 1)
    mp3 = mos(max(W_MIN, width_for(i2, vdd - vcm - VTH_P, l_load, KP_P)), l_load, 1)
    mp2 = mos(width_for(i2, 0.25, 0.15, KP_P), 0.15)
    mn2 = mos(width_for(i2, 0.25, 0.15, KP_N), 0.15)

    # output stage: slews Cc and the load by half the range in a tenth of the amplify phase
    t_amp = (0.5e9 / stage["fs_hz"] - stage["t_nonoverlap_ns"]) * 1e-9
    c_out = (caps["cc_ff"] + caps["load_ff"]) * 1e-15
    i_slew = c_out * stage["input_range"] / 2 / (t_amp / 10)
    l_out = 0.5
    mcn = mos(width_for(i_slew, vdd - VTH_N_HV, l_out, KP_N / 2.5), l_out)
    mcp = mos(width_for(i_slew, vdd - VTH_P_HV, l_out, KP_P / 2.5), l_out)

    cin = COX_FF_PER_UM2 * (mn1["w"] + mp1["w"]) * l1
    b = budget_module.build(design, cin_ff=cin)

    # Switches start from the review's 10/20 um transmission gate. Their sampling time constant at
    # ss_cold is checked, and sized, with the corner tables.
    si = {"n": mos(10.0, 0.15), "p": mos(20.0, 0.15)}
    sx = {"n": mos(10.0, 0.15), "p": mos(20.0, 0.15)}
    sf = {"n": mos(4.0, 0.15), "p": mos(8.0, 0.15)}
    sd = {"n": mos(4.0, 0.15), "p": mos(8.0, 0.15)}
    so = {"n": mos(2.0, 0.15), "p": mos(4.0, 0.15)}
    saz = mos(0.84, 0.15, 1)
    sad = mos(0.42, 0.15, 1)
    sw = {"n": mos(0.84, 0.15, 1), "p": mos(0.84, 0.15, 1)}
    inv = {"n": mos(1.0, 0.15, 1), "p": mos(2.0, 0.15, 1)}
    gate_load = (si["n"]["w"] + si["p"]["w"]) * 4
    inv_ck1 = {"n": mos(gate_load / 16, 0.15), "p": mos(gate_load / 8, 0.15)}

    # capacitors, Cs and Cf as two units each for the common-centroid array
    unit_cs = cap_side(caps["cs_ff"] / 2)
    unit_cf = cap_side(caps["cf_ff"] / 2)
    cells = {
        "ringamp": {
            "MN1": mn1, "MP1": mp1, "MPR": mpr, "MT": mt, "MB": mb, "MBR": mbr,
            "MP2": mp2, "MN4": mn4, "MN2": mn2, "MP3": mp3, "MCP": mcp, "MCN": mcn,
            "CC": {"w": cap_side(caps["cc_ff"]), "l": cap_side(caps["cc_ff"]), "mult": 1},
        },
        "cmfb": {
            "CM": {"w": cap_side(caps["cmfb_ff"]), "l": cap_side(caps["cmfb_ff"]), "mult": 1},
            "SW": sw,
        },
        "mdac15": {
            "CS": {"w": unit_cs, "l": unit_cs, "mult": 2},
            "CF": {"w": unit_cf, "l": unit_cf, "mult": 2},
            "SI": si, "SX": sx, "SF": sf, "SD": sd, "SO": so, "SAZ": saz, "SAD": sad,
            "INV": inv, "INV_CK1": inv_ck1,
        },
    }
    drawn = {
        "cs_ff": cap_ff(unit_cs, unit_cs, 2),
        "cf_ff": cap_ff(unit_cf, unit_cf, 2),
        "cc_ff": cap_ff(cells["ringamp"]["CC"]["w"], cells["ringamp"]["CC"]["l"]),
        "cin_ff": cin,
    }
    return {
        "design": design.path,
        "method": "first cut, square law at tt",
        "budget": b.as_dict(),
        "drawn": drawn,
        "bias": {"i_first_side_ua": i1 * 1e6, "i_second_branch_ua": i2 * 1e6,
                 "i_slew_ua": i_slew * 1e6, "tail_ratio": ratio},
        "cells": cells,
    }


def write(sizing, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(sizing, indent=2, sort_keys=True) + "\n")
    return path
