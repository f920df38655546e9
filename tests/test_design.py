import math
import re
from pathlib import Path

import pytest

from echo_deadband import design

POINT = Path("designs/mdac15.toml").read_text()
# the cases below start from the vcm candidate, whichever one the design point signs off
POINT = re.sub(r'(?m)^second_stage_bias = "\w+"', 'second_stage_bias = "vcm"', POINT)


def test_design_point_loads():
    d = design.load("designs/mdac15.toml")
    assert d.kit == "sky130A"
    assert d.stage["bits"] == 10
    assert d.capacitors["cs_ff"] == 360.0
    assert d.clock["ckx_lead_ns"] == 4.5


def test_unknown_kit_fails():
    with pytest.raises(design.DesignError, match="unknown kit 'nokit'"):
        design.parse(POINT.replace('kit = "sky130A"', 'kit = "nokit"'))


def test_missing_kit_fails():
    with pytest.raises(design.DesignError, match="no kit"):
        design.parse(POINT.replace('kit = "sky130A"', ""))


def test_garbled_file_fails():
    with pytest.raises(design.DesignError, match="not valid TOML"):
        design.parse(POINT.replace("cs_ff = 360.0", "cs_ff = = 360.0"))


def test_truncated_file_fails():
    with pytest.raises(design.DesignError, match=r"\[amplifier\] is missing|lacks"):
        design.parse(POINT[: POINT.index("[amplifier]")])


def test_missing_key_fails():
    with pytest.raises(design.DesignError, match=r"\[capacitors\] lacks cf_ff"):
        design.parse(POINT.replace("cf_ff = 360.0\n", ""))


def test_text_for_number_fails():
    with pytest.raises(design.DesignError, match="must be a number"):
        design.parse(POINT.replace("vdd = 1.8", 'vdd = "1.8"'))


def test_unknown_key_fails():
    with pytest.raises(design.DesignError, match="unknown key 'cx_ff'"):
        design.parse(POINT.replace("cs_ff = 360.0", "cs_ff = 360.0\ncx_ff = 1.0"))


def test_negative_capacitor_fails():
    with pytest.raises(design.DesignError, match="must be positive"):
        design.parse(POINT.replace("cs_ff = 360.0", "cs_ff = -360.0"))


def test_vcm_outside_supply_fails():
    with pytest.raises(design.DesignError, match="vcm"):
        design.parse(POINT.replace("vcm = 0.9", "vcm = 1.9"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(design.DesignError, match="cannot read"):
        design.load(tmp_path / "absent.toml")


def test_kit_not_installed_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(design.DesignError, match="not installed"):
        design.kit_root(design.load("designs/mdac15.toml"))


def test_type_error_names_the_design_file(tmp_path):
    path = tmp_path / "typed.toml"
    path.write_text(POINT.replace("cc_ff = 200.0", 'cc_ff = "200f"'))
    with pytest.raises(design.DesignError, match=rf"^{path}: \[capacitors\] cc_ff must be a number"):
        design.load(path)


def test_section_that_is_no_table_fails():
    with pytest.raises(design.DesignError, match=r"\[clock\] must be a table"):
        design.parse('clock = "early"\n' + POINT[: POINT.index("[clock]")])


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(design.DesignError, match="PDK_ROOT is not set"):
        design.kit_root(design.load("designs/mdac15.toml"))


@pytest.mark.parametrize("candidate", ["vcm", "vcm_lvt"])
def test_bias_candidate_is_read(candidate):
    # the design point's own sizes are drawn for its candidate, so they go with it
    point = POINT[: POINT.index("[sizes]")] if "[sizes]" in POINT else POINT
    text = point.replace('second_stage_bias = "vcm"', f'second_stage_bias = "{candidate}"')
    assert design.parse(text).amplifier["second_stage_bias"] == candidate


@pytest.mark.parametrize("value", ['"replica"', '"mirror"', "1.0"])
def test_unknown_bias_candidate_fails(value):
    with pytest.raises(design.DesignError, match="second_stage_bias must be one of vcm, vcm_lvt"):
        design.parse(POINT.replace('second_stage_bias = "vcm"', f"second_stage_bias = {value}"))


def test_missing_bias_candidate_fails():
    with pytest.raises(design.DesignError, match=r"\[amplifier\] lacks second_stage_bias"):
        design.parse(re.sub(r"(?m)^second_stage_bias.*\n", "", POINT))


SIZES = """
[sizes]
MN1 = [8.0, 0.15]
MP1 = [12.0, 0.15]
MPR = [4.0, 0.15]
MT = [10.0, 0.5]
MB = [1.0, 0.5]
MBR = [1.0, 0.15]
MP2 = [1.3, 0.15]
MN4 = [0.84, 0.5]
MN2 = [1.3, 0.5]
MP3 = [0.84, 0.15]
MCP = [3.2, 0.5]
MCN = [0.8, 0.5]
MDP = [0.84, 0.15]
MDN = [0.84, 0.15]
"""


def _without_sizes(text):
    return text[: text.index("[sizes]")] if "[sizes]" in text else text


def test_sizes_table_is_read():
    d = design.parse(_without_sizes(POINT) + SIZES)
    assert d.sizes["MN1"] == (8.0, 0.15)
    assert len(d.sizes) == 14


@pytest.mark.parametrize("change, message", [
    (("MCN = [0.8, 0.5]\n", ""), r"\[sizes\] lacks MCN"),
    (("MCN = [0.8, 0.5]", "MCN = [0.8, 0.5]\nMXX = [1.0, 0.5]"), "'MXX', which is no amplifier device"),
    (("MCN = [0.8, 0.5]", "MCN = [0.8, 0.4]"), "L = 0.4 um, which the nfet_g5v0d10v5 tables lack"),
    (("MCN = [0.8, 0.5]", "MCN = [0.3, 0.5]"), "MCN is narrower than 0.42 um"),
    (("MCN = [0.8, 0.5]", "MCN = 0.8"), r"MCN must be \[W, L\] in um"),
    (("MCN = [0.8, 0.5]", 'MCN = ["wide", 0.5]'), "MCN must be a number"),
])
def test_garbled_sizes_fail(change, message):
    with pytest.raises(design.DesignError, match=message):
        design.parse(_without_sizes(POINT) + SIZES.replace(*change))


def test_lvt_load_lengths_follow_the_candidate():
    text = _without_sizes(POINT).replace('second_stage_bias = "vcm"', 'second_stage_bias = "vcm_lvt"')
    with pytest.raises(design.DesignError, match="pfet_01v8_lvt tables lack"):
        design.parse(text + SIZES)
    assert design.parse(text + SIZES.replace("MP3 = [0.84, 0.15]", "MP3 = [0.84, 0.35]")).sizes["MP3"] == (0.84, 0.35)


@pytest.mark.parametrize("key", ["x1_wiring_ff", "vc_wiring_ff"])
@pytest.mark.parametrize("value, fails", [("-0.1", True), ("0.0", False), ("35.0", False)])
def test_wiring_may_be_zero_but_not_negative(key, value, fails):
    text = re.sub(rf"(?m)^{key} = .*$", f"{key} = {value}", POINT)
    if fails:
        with pytest.raises(design.DesignError, match=rf"\[budget\] {key} must be 0 or more"):
            design.parse(text)
    else:
        assert design.parse(text).budget[key] == float(value)


@pytest.mark.parametrize("value, fails", [("-0.1", True), ("0.0", False), ("1040.0", False)])
def test_hold_capacitor_may_be_zero_but_not_negative(value, fails):
    text = re.sub(r"(?m)^vfb_ff = .*$", f"vfb_ff = {value}", POINT)
    if fails:
        with pytest.raises(design.DesignError, match=r"\[capacitors\] vfb_ff must be 0 or more"):
            design.parse(text)
    else:
        assert design.parse(text).capacitors["vfb_ff"] == float(value)


def test_missing_hold_capacitor_fails():
    with pytest.raises(design.DesignError, match=r"\[capacitors\] lacks vfb_ff"):
        design.parse(re.sub(r"(?m)^vfb_ff = .*\n", "", POINT))


@pytest.mark.parametrize("key", ["x1_wiring_ff", "vc_wiring_ff"])
def test_missing_wiring_fails(key):
    with pytest.raises(design.DesignError, match=rf"\[budget\] lacks {key}"):
        design.parse(re.sub(rf"(?m)^{key} = .*\n", "", POINT))


# the design's own specification

def test_spec_is_read_and_held_to_the_lock():
    d = design.load("designs/mdac15.toml")
    assert d.spec["residue_error_mv"] == 1.95 and d.spec["input_noise_uv"] == 250.0
    assert d.locked == "signoff/mdac15.limits.toml"


@pytest.mark.parametrize("key, value", [("ringing_mv", "0.976"), ("ringing_mv", "0.978"),
                                        ("dc_gain_db", "65.9"), ("dc_gain_db", "66.1")])
def test_spec_off_the_lock_fails(tmp_path, key, value):
    path = tmp_path / "design.toml"
    path.write_text(re.sub(rf"(?m)^{key} = .*$", f"{key} = {value}", POINT))
    with pytest.raises(design.DesignError, match=rf"\[spec\] {key} = {value}, but the locked row"):
        design.load(path)


@pytest.mark.parametrize("limits, message", [("nosuch.limits.toml", "cannot read the locked specification"),
                                             ("garbled", "cannot read the locked specification"),
                                             ("no_row", "has no single max of row ringing")])
def test_unreadable_lock_fails(tmp_path, limits, message):
    if limits == "garbled":
        (tmp_path / "garbled").write_text("[[spec\n")
    if limits == "no_row":
        text = open("signoff/mdac15.limits.toml").read().replace('name = "ringing"\n', 'name = "ringing_renamed"\n', 1)
        (tmp_path / "no_row").write_text(text)
    lock = limits if limits == "nosuch.limits.toml" else str(tmp_path / limits)
    path = tmp_path / "design.toml"
    path.write_text(POINT.replace('locked = "signoff/mdac15.limits.toml"', f'locked = "{lock}"'))
    with pytest.raises(design.DesignError, match=message):
        design.load(path)


@pytest.mark.parametrize("random, fails", [("0.951", True), ("0.95", False)])
def test_budget_shares_stay_within_the_residue_row(random, fails):
    text = POINT.replace("random_mv = 0.95", f"random_mv = {random}")
    if fails:
        with pytest.raises(design.DesignError, match="add up to 1.951 mV, more than the 1.95 mV"):
            design.parse(text)
    else:
        design.parse(text)


def test_missing_spec_row_fails():
    with pytest.raises(design.DesignError, match=r"\[spec\] lacks ringing_mv"):
        design.parse(re.sub(r"(?m)^ringing_mv = .*\n", "", POINT))


def test_noise_allowance_follows_the_spec():
    from echo_deadband import budget
    tight = budget.build(design.parse(POINT.replace("input_noise_uv = 250.0", "input_noise_uv = 200.0")))
    loose = budget.build(design.parse(POINT))
    assert tight.amplifier_uv_allowed[27.0] < loose.amplifier_uv_allowed[27.0]
    assert tight.amplifier_uv_allowed[27.0] == pytest.approx(math.sqrt(200.0 ** 2 - tight.node_sampled_uv[27.0] ** 2))


@pytest.mark.parametrize("old, new, message", [
    ("tau_ns = [1.508, 5e-4]", "tau_ns = 1.508", r"\[hand\] tau_ns must be \[value, tolerance\]"),
    ("tau_ns = [1.508, 5e-4]", "tau_ns = [1.508, -5e-4]", r"\[hand\] tau_ns has a negative tolerance"),
    ("tau_ns = [1.508, 5e-4]", 'tau_ns = ["fast", 5e-4]', r"\[hand\] tau_ns must be a number"),
    ("tau_ns = [1.508, 5e-4]\n", "", r"\[hand\] tau_ns must be \[value, tolerance\], got None"),
    ("tau_ns = [1.508, 5e-4]", "tau_ns = [1.508, 5e-4]\ntau_us = [1, 0]", r"\[hand\] has unknown key 'tau_us'"),
])
def test_garbled_hand_values_fail(old, new, message):
    assert old in POINT
    with pytest.raises(design.DesignError, match=message):
        design.parse(POINT.replace(old, new))


def test_hand_values_are_read():
    hand = design.parse(POINT).hand
    assert hand["tau_ns"] == (1.508, 5e-4) and hand["stability_holds"] == (1.0, 0.0)
