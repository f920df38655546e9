import re
from pathlib import Path

import pytest

from echo_deadband import design

POINT = Path("designs/mdac15.toml").read_text()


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
    text = POINT.replace('second_stage_bias = "vcm"', f'second_stage_bias = "{candidate}"')
    assert design.parse(text).amplifier["second_stage_bias"] == candidate


@pytest.mark.parametrize("value", ['"replica"', '"mirror"', "1.0"])
def test_unknown_bias_candidate_fails(value):
    with pytest.raises(design.DesignError, match="second_stage_bias must be one of vcm, vcm_lvt"):
        design.parse(POINT.replace('second_stage_bias = "vcm"', f"second_stage_bias = {value}"))


def test_missing_bias_candidate_fails():
    with pytest.raises(design.DesignError, match=r"\[amplifier\] lacks second_stage_bias"):
        design.parse(re.sub(r"(?m)^second_stage_bias.*\n", "", POINT))
