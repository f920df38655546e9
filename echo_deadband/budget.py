"""Error, noise, stability and timing budgets of the MDAC stage."""

import math
from dataclasses import asdict, dataclass

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


class BudgetError(ValueError):
    pass


# settling

def settling(*, t=None, tau=None, bits=None):
    """Solve tau * bits * ln2 = t for whichever of the three is None."""
    given = [value is not None for value in (t, tau, bits)]
    if sum(given) != 2:
        raise BudgetError("settling needs exactly two of t, tau and bits")
    for name, value in (("t", t), ("tau", tau), ("bits", bits)):
        if value is not None and value <= 0:
            raise BudgetError(f"settling: {name} must be positive")
    if tau is None:
        return t / (bits * math.log(2))
    if t is None:
        return tau * bits * math.log(2)
    return t / (tau * math.log(2))


def settling_error(t, tau, step=1.0):
    """Error left of a step after t, through the settling relation."""
    return step * 2.0 ** -settling(t=t, tau=tau)


def settling_time_constant(period, t_nonoverlap, bits):
    return settling(t=period / 2 - t_nonoverlap, bits=bits + 1)


def gain_floor(bits):
    return 2.0 ** (bits + 1)


def db(ratio):
    return 20 * math.log10(ratio)


# noise

def sampled_noise(cs, cf, temp_c):
    """Differential kT/C of both summing nodes, referred to the input, in volts."""
    if cs <= 0 or cf <= 0:
        raise BudgetError("sampled noise needs positive capacitances")
    return math.sqrt(2 * BOLTZMANN * (temp_c + KELVIN) / (cs + cf))


def node_sampled_noise(cs, cf, c_node, temp_c):
    """Differential kT/C frozen on both summing nodes of c_node each, referred to the input through Cs + Cf."""
    if cs <= 0 or cf <= 0 or c_node < cs + cf:
        raise BudgetError("node sampled noise needs positive Cs and Cf and a node of at least Cs + Cf")
    return math.sqrt(2 * BOLTZMANN * (temp_c + KELVIN) * c_node) / (cs + cf)


def amplifier_noise_allowed(row, sampled):
    if sampled >= row:
        return 0.0
    return math.sqrt(row ** 2 - sampled ** 2)


# loop

def feedback_factor(cs, cf, cin, cp):
    """Cf over everything on the summing node in ck2."""
    if min(cs, cf) <= 0 or min(cin, cp) < 0:
        raise BudgetError("feedback factor needs positive Cs, Cf and non-negative Cin, Cp")
    return cf / (cs + cf + cin + cp)


def stability(cc, cla, c1):
    """Cc + CLA > 2 C1: returns (holds, left side, right side)."""
    left, right = cc + cla, 2 * c1
    return left > right, left, right


def deadzone_condition(vthn, vthp, vos, vdd):
    """VTHN + |VTHP| + VOS > VDD. The sum can hold while one output device conducts, which
    output_margins shows."""
    return vthn + abs(vthp) + vos > vdd


def output_margins(vthn, vthp, vcp, vcn, vdd):
    """(VTHN + |VTHP| + VOS - VDD, VTHN - vcn, |VTHP| - (VDD - vcp)): how far the sum clears VDD
    and how far MCN and MCP each sit below threshold, in volts."""
    return vthn + abs(vthp) + (vcp - vcn) - vdd, vthn - vcn, abs(vthp) - (vdd - vcp)


def deadzone_width_bound(share, beta):
    """Largest input-referred deadzone whose output error stays within its share."""
    return share * beta


def residual_offset(offset_sigma, first_gain, beta):
    """Differential output sigma of the later stages' offsets, one sigma per side."""
    if first_gain <= 0 or beta <= 0:
        raise BudgetError("residual offset needs a positive first-stage gain and feedback factor")
    return math.sqrt(2) * offset_sigma / (first_gain * beta)


def cap_ratio_sigma(coefficient, c_ff, swing):
    """Differential output sigma of the Cs to Cf ratio, for a residue swing |Vin - D Vref|."""
    area = c_ff / 2.0   # cap_mim_m3_1 is 2 fF/um2
    return coefficient / math.sqrt(area) * swing


def injection_sigma(charge_sigma, cf):
    """Differential output sigma of a per-node charge spread on the summing nodes."""
    return math.sqrt(2) * charge_sigma / cf


def gain_error(residue, gain, beta):
    return residue / (1 + gain * beta)


def gain_for_error(residue, error, beta):
    return (residue / error - 1) / beta


def sampling_time_constant(r_input, c_input, r_summing, c_summing):
    """Bottom-plate switch on its own capacitor, and the summing-node switch on both."""
    return r_input * c_input + r_summing * c_summing


@dataclass(frozen=True)
class Budget:
    period_ns: float
    t_amplify_ns: float
    tau_ns: float
    gain_floor: float
    gain_floor_db: float
    sampled_uv: dict
    node_sampled_uv: dict
    amplifier_uv_allowed: dict
    beta: float
    cin_ff: float
    stability_holds: bool
    stability_left_ff: float
    stability_right_ff: float
    gain_target: float
    gain_target_db: float
    tau_target_ns: float
    deadzone_in_mv: float
    offset_first_gain: float
    offset_mv_allowed: float
    cap_ratio_mv: float
    injection_mv: float
    offset_mv: float
    random_mv: float
    systematic_mv: float
    residue_mv: float
    sampling_tau_ns: float
    sampling_window_ns: float

    def as_dict(self):
        return asdict(self)


def build(design, cin_ff=None, first_gain=None):
    """The budget at the design point, with the amplifier's input capacitance if it is known."""
    stage, caps, share = design.stage, design.capacitors, design.budget
    bits = int(stage["bits"])
    period = 1e9 / stage["fs_hz"]
    t_amp = period / 2 - stage["t_nonoverlap_ns"]
    tau = settling_time_constant(period, stage["t_nonoverlap_ns"], bits)

    cs, cf, cc, cla = caps["cs_ff"], caps["cf_ff"], caps["cc_ff"], caps["load_ff"]
    cp = share["summing_parasitic_ff"]
    cin = 0.0 if cin_ff is None else cin_ff
    beta = feedback_factor(cs, cf, cin, cp)
    holds, left, right = stability(cc, cla, cs)

    temps = share["temp_c"]
    sampled = {t: sampled_noise(cs * 1e-15, cf * 1e-15, t) * 1e6 for t in temps}
    # the first stage's gate and the wiring hold noise charge on the summing node too
    node = (cs + cf + cin + cp) * 1e-15
    node_sampled = {t: node_sampled_noise(cs * 1e-15, cf * 1e-15, node, t) * 1e6 for t in temps}
    allowed = {t: amplifier_noise_allowed(design.spec["input_noise_uv"], node_sampled[t]) for t in temps}

    residue = share["full_scale_residue_v"]
    gain = gain_for_error(residue, share["gain_error_mv"] * 1e-3, beta)
    # The next stage may freeze its sample freeze_lead_ns before ck2 falls, so the settling share
    # must be met by then.
    t_frozen = t_amp - design.clock["freeze_lead_ns"]
    tau_target = settling(t=t_frozen, bits=math.log2(residue / (share["settling_error_mv"] * 1e-3)))

    swing = stage["vref"] - stage["thresholds"]
    cap_sigma = cap_ratio_sigma(share["cap_mismatch_coeff"], cs, swing) * 1e3
    injection = math.sqrt(2) * share["saz_injection_mv"] / beta
    left_for_offset = (share["random_mv"] / share["worst_of_sigma"]) ** 2 - cap_sigma ** 2 - injection ** 2
    if left_for_offset <= 0:
        raise BudgetError("capacitor ratio and SAZ injection alone use up the random share")
    offset_allowed = math.sqrt(left_for_offset)
    offset_gain = math.sqrt(2) * share["second_stage_offset_mv"] / (beta * offset_allowed)
    a1 = offset_gain if first_gain is None else first_gain
    offset = residual_offset(share["second_stage_offset_mv"], a1, beta)
    random = share["worst_of_sigma"] * math.sqrt(cap_sigma ** 2 + injection ** 2 + offset ** 2)
    systematic = (share["gain_error_mv"] + share["settling_error_mv"] + share["deadzone_error_mv"]
                  + share["sampling_error_mv"])

    # A full-scale input after its opposite is a 2 V differential step, doubled at the output.
    window = t_amp - design.clock["ckx_lead_ns"]
    step_out = (1 + cs / cf) * 2 * stage["input_range"]
    sampling_tau = settling(t=window, bits=math.log2(step_out / (share["sampling_error_mv"] * 1e-3)))

    return Budget(
        period_ns=period,
        t_amplify_ns=t_amp,
        tau_ns=tau,
        gain_floor=gain_floor(bits),
        gain_floor_db=db(gain_floor(bits)),
        sampled_uv=sampled,
        node_sampled_uv=node_sampled,
        amplifier_uv_allowed=allowed,
        beta=beta,
        cin_ff=cin,
        stability_holds=holds,
        stability_left_ff=left,
        stability_right_ff=right,
        gain_target=gain,
        gain_target_db=db(gain),
        tau_target_ns=tau_target,
        deadzone_in_mv=deadzone_width_bound(share["deadzone_error_mv"], beta),
        offset_first_gain=offset_gain,
        offset_mv_allowed=offset_allowed,
        cap_ratio_mv=cap_sigma,
        injection_mv=injection,
        offset_mv=offset,
        random_mv=random,
        systematic_mv=systematic,
        residue_mv=systematic + random,
        sampling_tau_ns=sampling_tau,
        sampling_window_ns=window,
    )
