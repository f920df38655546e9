"""Design files: read, check and hand back as plain values."""

import math
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

KITS = ("sky130A",)

REQUIRED = {
    "stage": ("fs_hz", "bits", "vdd", "vcm", "vref", "input_range", "thresholds", "t_nonoverlap_ns"),
    "capacitors": ("cs_ff", "cf_ff", "cc_ff", "load_ff", "cmfb_ff", "vfb_ff"),
    "amplifier": ("second_stage_bias", "iref_ua", "first_stage_ua", "second_branch_ua", "output_rest_ua",
                  "bias_ua", "gmin_floor_na"),
    "budget": ("temp_c", "systematic_mv", "random_mv", "worst_of_sigma", "gain_error_mv",
               "settling_error_mv", "deadzone_error_mv", "sampling_error_mv", "full_scale_residue_v",
               "cap_mismatch_coeff", "summing_parasitic_ff", "x1_wiring_ff", "vc_wiring_ff", "second_stage_offset_mv",
               "saz_injection_mv"),
    # the design's own specification; its residue row bounds the budget's two shares
    "spec": ("residue_error_mv", "ringing_mv", "dc_gain_db", "static_current_ua", "input_noise_uv"),
}

# each row of [spec] against the locked specification's row and bound of the same meaning
LOCKED_ROWS = {"residue_error_mv": ("residue_error", "max"), "ringing_mv": ("ringing", "max"),
               "dc_gain_db": ("dc_gain", "min"), "static_current_ua": ("static_current", "max"),
               "input_noise_uv": ("input_noise", "max")}

# Second-stage load bias candidates, in the order the architecture tries them. replica is not built.
BIAS_CANDIDATES = ("vcm", "vcm_lvt")
CHOICES = {("amplifier", "second_stage_bias"): BIAS_CANDIDATES}

OPTIONAL = {
    "clock": {"ckx_lead_ns": 4.5, "ckaz_lead_ns": 0.3, "edge_ns": 0.1, "freeze_lead_ns": 1.0},
}

# The search scores every corner of the locked specification, because each row binds at a different one.
SEARCH_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
SEARCH_KEYS = ("seed", "count", "corners", "knobs")
# sizes the search leaves alone: the tail and the reference diode set the current ratio
FIXED_DEVICES = ("MT", "MB")


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Design:
    path: str
    kit: str
    stage: dict
    capacitors: dict
    amplifier: dict
    budget: dict
    clock: dict
    spec: dict | None = None
    hand: dict | None = None
    search: dict | None = None
    sizes: dict | None = None
    locked: str | None = None

    @property
    def name(self):
        return Path(self.path).stem


def _number(path, section, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{path}: [{section}] {key} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise DesignError(f"{path}: [{section}] {key} is not finite")
    return float(value)


def parse(text, path="<design>"):
    try:
        raw = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML: {error}") from None

    kit = raw.get("kit")
    if kit is None:
        raise DesignError(f"{path}: no kit named")
    if kit not in KITS:
        raise DesignError(f"{path}: unknown kit {kit!r}; this tool knows {', '.join(KITS)}")

    known = set(REQUIRED) | set(OPTIONAL) | {"kit", "search", "sizes", "hand"}
    extra = sorted(set(raw) - known)
    if extra:
        raise DesignError(f"{path}: unknown section {extra[0]!r}")

    sections = {}
    for section, keys in REQUIRED.items():
        table = raw.get(section)
        if table is None:
            raise DesignError(f"{path}: section [{section}] is missing")
        if not isinstance(table, dict):
            raise DesignError(f"{path}: [{section}] must be a table")
        unknown = sorted(set(table) - set(keys) - ({"locked"} if section == "spec" else set()))
        if unknown:
            raise DesignError(f"{path}: [{section}] has unknown key {unknown[0]!r}")
        values = {}
        for key in keys:
            if key not in table:
                raise DesignError(f"{path}: [{section}] lacks {key}")
            if (section, key) in CHOICES:
                allowed = CHOICES[(section, key)]
                if table[key] not in allowed:
                    raise DesignError(f"{path}: [{section}] {key} must be one of {', '.join(allowed)}, "
                                      f"got {table[key]!r}")
                values[key] = table[key]
                continue
            if key == "temp_c":
                temps = table[key]
                if not isinstance(temps, list) or not temps:
                    raise DesignError(f"{path}: [{section}] temp_c must be a list of temperatures")
                values[key] = [_number(path, section, key, t) for t in temps]
                continue
            values[key] = _number(path, section, key, table[key])
        sections[section] = values

    for section, defaults in OPTIONAL.items():
        table = raw.get(section, {})
        if not isinstance(table, dict):
            raise DesignError(f"{path}: [{section}] must be a table")
        unknown = sorted(set(table) - set(defaults))
        if unknown:
            raise DesignError(f"{path}: [{section}] has unknown key {unknown[0]!r}")
        sections[section] = {k: _number(path, section, k, table.get(k, v)) for k, v in defaults.items()}

    positive = [("stage", k) for k in ("fs_hz", "bits", "vdd", "vref", "input_range")]
    # vfb_ff may be 0: the CMFB then has no hold capacitor
    positive += [("capacitors", k) for k in REQUIRED["capacitors"] if k != "vfb_ff"]
    positive += [("amplifier", k) for k in REQUIRED["amplifier"] if ("amplifier", k) not in CHOICES]
    positive += [("spec", k) for k in REQUIRED["spec"]]
    for section, key in positive:
        if sections[section][key] <= 0:
            raise DesignError(f"{path}: [{section}] {key} must be positive")
    if sections["capacitors"]["vfb_ff"] < 0:
        raise DesignError(f"{path}: [capacitors] vfb_ff must be 0 or more")
    for key in ("x1_wiring_ff", "vc_wiring_ff"):
        if sections["budget"][key] < 0:
            raise DesignError(f"{path}: [budget] {key} must be 0 or more")
    shares = sections["budget"]["systematic_mv"] + sections["budget"]["random_mv"]
    if shares > sections["spec"]["residue_error_mv"] * (1 + 1e-9):
        raise DesignError(f"{path}: [budget] systematic_mv and random_mv add up to {shares:g} mV, more than the "
                          f"{sections['spec']['residue_error_mv']:g} mV of [spec] residue_error_mv")
    locked = raw["spec"].get("locked")
    if locked is not None and not isinstance(locked, str):
        raise DesignError(f"{path}: [spec] locked must name a limits file")
    stage = sections["stage"]
    if stage["bits"] != int(stage["bits"]):
        raise DesignError(f"{path}: [stage] bits must be a whole number")
    if not 0 < stage["vcm"] < stage["vdd"]:
        raise DesignError(f"{path}: [stage] vcm must lie between ground and vdd")
    if not 0 <= stage["t_nonoverlap_ns"] < 0.5e9 / stage["fs_hz"]:
        raise DesignError(f"{path}: [stage] t_nonoverlap_ns must be shorter than half a period")

    search = _search(path, raw["search"], sections["amplifier"]) if "search" in raw else None
    sizes = _sizes(path, raw["sizes"], sections["amplifier"]) if "sizes" in raw else None
    hand = _hand(path, raw["hand"]) if "hand" in raw else None
    return Design(path=str(path), kit=kit, search=search, sizes=sizes, locked=locked, hand=hand, **sections)


HAND_KEYS = ("tau_ns", "gain_floor", "gain_floor_db", "sampled_27c_uv", "sampled_85c_uv", "cc_plus_cla_ff",
             "two_c1_ff", "stability_holds", "tau_bound_error_uv")


def _hand(path, table):
    """The [hand] table: budget figures from hand calculations, each [value, tolerance]."""
    if not isinstance(table, dict):
        raise DesignError(f"{path}: [hand] must be a table")
    unknown = sorted(set(table) - set(HAND_KEYS))
    if unknown:
        raise DesignError(f"{path}: [hand] has unknown key {unknown[0]!r}")
    found = {}
    for key in HAND_KEYS:
        pair = table.get(key)
        if not isinstance(pair, list) or len(pair) != 2:
            raise DesignError(f"{path}: [hand] {key} must be [value, tolerance], got {pair!r}")
        value, tolerance = (_number(path, "hand", key, item) for item in pair)
        if tolerance < 0:
            raise DesignError(f"{path}: [hand] {key} has a negative tolerance")
        found[key] = (value, tolerance)
    return found


def _sizes(path, table, amplifier):
    """The [sizes] table: W and L in um of every amplifier device, in place of the tool's starting sizes."""
    from . import sizing

    if not isinstance(table, dict):
        raise DesignError(f"{path}: [sizes] must be a table")
    unknown = sorted(set(table) - set(sizing.AMPLIFIER_KEYS))
    if unknown:
        raise DesignError(f"{path}: [sizes] names {unknown[0]!r}, which is no amplifier device")
    missing = [device for device in sizing.AMPLIFIER_KEYS if device not in table]
    if missing:
        raise DesignError(f"{path}: [sizes] lacks {missing[0]}")
    found = {}
    for device in sizing.AMPLIFIER_KEYS:
        pair = table[device]
        if not isinstance(pair, list) or len(pair) != 2:
            raise DesignError(f"{path}: [sizes] {device} must be [W, L] in um, got {pair!r}")
        w, l = (_number(path, "sizes", device, value) for value in pair)
        kind = sizing.CANDIDATE_KINDS[amplifier["second_stage_bias"]].get(device, sizing.KINDS[device])
        if w < sizing.W_MIN:
            raise DesignError(f"{path}: [sizes] {device} is narrower than {sizing.W_MIN:g} um")
        if l not in sizing.LENGTHS[kind]:
            raise DesignError(f"{path}: [sizes] {device} has L = {l:g} um, which the {kind} tables lack "
                              f"({', '.join(f'{length:g}' for length in sizing.LENGTHS[kind])} um)")
        found[device] = (w, l)
    return found


def _whole(path, key, value, least):
    if isinstance(value, bool) or not isinstance(value, int):
        raise DesignError(f"{path}: [search] {key} must be a whole number, got {value!r}")
    if value < least:
        raise DesignError(f"{path}: [search] {key} must be {least} or more, got {value}")
    return value


def _knob(path, name, span, amplifier):
    from . import sizing

    device, _, key = name.rpartition("_")
    if device in FIXED_DEVICES:
        raise DesignError(f"{path}: [search] knob {name!r}: {', '.join(FIXED_DEVICES)} are not searched, "
                          f"they set the tail current")
    if device not in sizing.AMPLIFIER_KEYS:
        searched = [other for other in sizing.AMPLIFIER_KEYS if other not in FIXED_DEVICES]
        raise DesignError(f"{path}: [search] knob {name!r} names none of the searched devices "
                          f"{', '.join(searched)}")
    if key not in ("w", "l"):
        raise DesignError(f"{path}: [search] knob {name!r} must end in _w or _l")
    if not isinstance(span, list) or len(span) != 2:
        raise DesignError(f"{path}: [search] knob {name} must be [min, max], got {span!r}")
    low, high = (_number(path, "search", f"knob {name}", value) for value in span)
    if not low < high:
        raise DesignError(f"{path}: [search] knob {name} needs min < max, got [{low:g}, {high:g}]")

    if key == "w" and low < sizing.W_MIN:
        raise DesignError(f"{path}: [search] knob {name} starts below the narrowest device, "
                          f"{sizing.W_MIN:g} um")
    if key == "l":
        kind = sizing.CANDIDATE_KINDS[amplifier["second_stage_bias"]].get(device, sizing.KINDS[device])
        allowed = [length for length in sizing.LENGTHS[kind] if low <= length <= high]
        if len(allowed) < 2:
            raise DesignError(f"{path}: [search] knob {name} holds {len(allowed)} of the lengths of {kind} "
                              f"({', '.join(f'{length:g}' for length in sizing.LENGTHS[kind])} um), "
                              f"so it cannot move")
    return low, high


def _search(path, table, amplifier):
    """The [search] table: seed, count of candidates, corners and knob ranges."""
    from . import sizing

    if not isinstance(table, dict):
        raise DesignError(f"{path}: [search] must be a table")
    unknown = sorted(set(table) - set(SEARCH_KEYS))
    if unknown:
        raise DesignError(f"{path}: [search] has unknown key {unknown[0]!r}")
    for key in ("seed", "count", "knobs"):
        if key not in table:
            raise DesignError(f"{path}: [search] lacks {key}")

    corners = table.get("corners", list(SEARCH_CORNERS))
    if not isinstance(corners, list) or not all(isinstance(name, str) for name in corners):
        raise DesignError(f"{path}: [search] corners must be a list of corner names")
    twice = sorted({name for name in corners if corners.count(name) > 1})
    missing = [name for name in SEARCH_CORNERS if name not in corners]
    extra = sorted(set(corners) - set(SEARCH_CORNERS))
    if twice or missing or extra:
        problem = (f"{twice[0]} is listed twice" if twice else f"{missing[0]} is missing" if missing
                   else f"{extra[0]} is not one of them")
        raise DesignError(f"{path}: [search] corners must be the five locked corners "
                          f"{', '.join(SEARCH_CORNERS)}, and {problem}")

    knobs = table["knobs"]
    if not isinstance(knobs, dict) or not knobs:
        raise DesignError(f"{path}: [search] knobs must be a table of DEVICE_w or DEVICE_l = [min, max]")
    spans = {name: _knob(path, name, span, amplifier) for name, span in knobs.items()}

    # the order of the hypercube's columns, whatever the order in the file
    order = [f"{device}_{key}" for device in sizing.AMPLIFIER_KEYS for key in ("w", "l")]
    return {"seed": _whole(path, "seed", table["seed"], 0), "count": _whole(path, "count", table["count"], 1),
            "corners": SEARCH_CORNERS, "knobs": {name: spans[name] for name in order if name in spans}}


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DesignError(f"{path}: cannot read design file: {error.strerror}") from None
    design = parse(text, path)
    if design.locked is not None:
        check_locked(design)
    return design


def locked_bounds(limits, name, bound):
    """Every `bound` (min or max) that the [[spec]] rows named `name` of a locked limits file give."""
    try:
        rows = tomllib.loads(Path(limits).read_text())["spec"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise DesignError(f"cannot read the locked specification {limits}: {error}") from None
    return [float(row[bound]) for row in rows if row.get("name") == name and bound in row]


def check_locked(design, limits=None):
    """Every row of the design's [spec] must equal the locked specification's bound of the same row."""
    limits = Path(limits or design.locked)
    for key, (name, bound) in LOCKED_ROWS.items():
        try:
            found = locked_bounds(limits, name, bound)
        except DesignError as error:
            raise DesignError(f"{design.path}: {error}") from None
        if len(found) != 1:
            raise DesignError(f"{design.path}: {limits} has no single {bound} of row {name}")
        if not math.isclose(found[0], design.spec[key], rel_tol=1e-9):
            raise DesignError(f"{design.path}: [spec] {key} = {design.spec[key]:g}, but the locked row {name} "
                              f"has {bound} = {found[0]:g}")


def kit_root(design):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DesignError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    folder = Path(root) / design.kit
    if not folder.is_dir():
        raise DesignError(f"kit {design.kit!r} is not installed under {root}")
    return folder
