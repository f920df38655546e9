import dataclasses
import math

import numpy as np
import pytest

from echo_deadband import budget, circuit, design, predict, sizing


@pytest.fixture(scope="module")
def point():
    return design.load("designs/mdac15.toml")


@pytest.fixture(scope="module")
def cell(point):
    return circuit.ringamp(sizing.solve(point)["cells"]["ringamp"])


def predictions():
    return {kind.name: 100.0 for kind in predict.KINDS}


def measurements(**changes):
    figures = predictions()
    figures.update(changes)
    return {"schematic": dict(figures), "extracted": predictions()}


def problems(listed=None, **changes):
    rows = predict.compare(predictions(), measurements(**changes))
    return predict.verdict(rows, listed or {})


# the 15 % band

@pytest.mark.parametrize("value", [115.01, 84.99])
def test_static_current_just_past_the_band_fails(value):
    found = problems(current_first_p=value)
    assert len(found) == 1 and found[0].startswith("current_first_p misses")


@pytest.mark.parametrize("value", [115.01, 84.99])
def test_vos_just_past_the_band_fails(value):
    found = problems(vos_n=value)
    assert len(found) == 1 and found[0].startswith("vos_n misses")


@pytest.mark.parametrize("value", [115.01, 84.99])
def test_a_listed_miss_passes(value):
    assert problems({"vos_n": "predicted 100, ngspice 115"}, vos_n=value) == []
    assert problems({"current_output_*": "both sides"}, current_output_p=value) == []


@pytest.mark.parametrize("value", [114.99, 85.01])
def test_just_inside_the_band_passes(value):
    assert problems(current_output_n=value, vos_p=value) == []


def test_a_listed_row_with_no_miss_fails():
    found = problems({"vos_p": "predicted 100, ngspice 120"}, vos_p=110.0)
    assert found == ["predict:vos_p is in the pending list but nothing it names misses"]


def test_a_listed_row_of_a_reported_quantity_fails():
    found = problems({"tau": "far off"}, tau=300.0)
    assert found == ["predict:tau is in the pending list but nothing it names misses"]


def test_reported_quantities_do_not_gate():
    assert problems(tau=300.0, deadzone=10.0, settled_accuracy=1e4) == []


def test_gain_error_is_that_of_the_linear_ratio():
    rows = predict.compare({**predictions(), "dc_gain": 60.0}, measurements(dc_gain=66.0))
    row = next(r for r in rows if r.kind.name == "dc_gain")
    assert row.error("schematic") == pytest.approx(10 ** 0.3 - 1)


def test_a_missing_figure_fails():
    figures = measurements()
    del figures["extracted"]["vos_p"]
    with pytest.raises(predict.PredictError, match="no extracted figure of vos_p"):
        predict.compare(predictions(), figures)


def test_a_nan_figure_fails():
    with pytest.raises(predict.PredictError):
        predict.compare(predictions(), measurements(vos_p=math.nan))


def test_pending_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\nmdac15:spec:ringing  unmet\npredict:vos_p   predicted 0.26 V, ngspice 0.31 V\n")
    assert predict.read_pending(path) == {"vos_p": "predicted 0.26 V, ngspice 0.31 V"}


# ngspice output

NAMES = ["first_p", "vos"]


def test_figures_are_read():
    text = "Circuit: x\nfirst_p = 4.933084e-05\nvos = 3.1e-01\npredict done\n"
    assert predict.parse_figures(text, NAMES) == {"first_p": 4.933084e-05, "vos": 0.31}


@pytest.mark.parametrize("text", [
    "",
    "first_p = 4.9e-05\n",
    "first_p = 4.9e-05\nvos = 3.1e-0.1\n",
    "first_p = 4.9e-05\nvos = nan\n",
    "first_p = 4.9e-05\nvos = 0.31\nvos = 0.32\n",
])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(predict.PredictError):
        predict.parse_figures(text, NAMES)


def test_missing_or_garbled_columns_fail(tmp_path):
    with pytest.raises(predict.PredictError, match="wrote no"):
        predict.read_columns(tmp_path / "absent.txt", ["frequency"])
    path = tmp_path / "ac.txt"
    path.write_text(" frequency loop_db\n 1.0 60.0\n 10.0 x\n 100.0 40.0\n")
    with pytest.raises(predict.PredictError):
        predict.read_columns(path, ["frequency", "loop_db"])
    path.write_text(" frequency loop_db\n 1.0 60.0\n 10.0\n 100.0 40.0\n")
    with pytest.raises(predict.PredictError):
        predict.read_columns(path, ["frequency", "loop_db"])
    path.write_text(" frequency loop_db\n 1.0 60.0\n 10.0 50.0\n")
    with pytest.raises(predict.PredictError, match="no column"):
        predict.read_columns(path, ["frequency", "loop_phase"])


def test_a_failed_ngspice_run_fails(tmp_path):
    with pytest.raises(predict.PredictError, match="ngspice"):
        predict.run_ngspice(tmp_path / "broken", "* broken deck\nX1 a b nosuchcell\n.end\n")


# figures from the analyses

def test_unity_crossing_of_a_single_pole():
    frequency = np.logspace(1, 10, 181)
    loop = 1e4 / (1 + 1j * frequency / 1e4)
    crossing, margin = predict.unity(frequency, 20 * np.log10(abs(loop)), np.degrees(np.angle(loop)))
    assert crossing == pytest.approx(1e8, rel=1e-3)
    assert margin == pytest.approx(90.0, abs=0.1)


def test_a_loop_that_never_crosses_fails():
    frequency = np.logspace(1, 3, 5)
    with pytest.raises(predict.PredictError):
        predict.unity(frequency, np.full(5, 20.0), np.zeros(5))


def test_deadzone_width_is_interpolated():
    offset = np.linspace(-1e-2, 1e-2, 2001)
    margin = 1e-3 - np.abs(offset)
    assert predict.deadzone_width(offset, margin) == pytest.approx(2e-3, rel=1e-6)
    assert predict.deadzone_width(offset, -np.abs(offset) - 1e-3) == 0.0
    with pytest.raises(predict.PredictError, match="end of the sweep"):
        predict.deadzone_width(offset, 2e-2 - np.abs(offset))


def test_outputs_off_vcm_fail():
    with pytest.raises(predict.PredictError, match="outn"):
        predict.check_held({"held_p": 2e-5, "held_n": 1.2e-3}, "tt")


def test_deadzone_condition_needs_each_device_below_threshold():
    # ss_cold on the schematic: the sum holds while MCP is 1 mV past its threshold
    condition = predict.Condition("ss_cold", "schematic", "p", 1.71, 0.971, 1.097, 0.612, 0.953)
    assert condition.holds
    assert not condition.below


# the budget's hand values

def test_the_budget_holds_its_hand_values(point):
    assert len(predict.hold_budget(point)) == len(predict.HAND)


@pytest.mark.parametrize("changes", [
    {"tau_ns": 1.0455}, {"gain_floor_db": 60.2}, {"sampled_uv": {27.0: 110.0, 85.0: 117.2}},
    {"stability_left_ff": 900.0}, {"stability_holds": False},
])
def test_a_doctored_budget_fails(point, changes):
    doctored = dataclasses.replace(budget.build(point), **changes)
    with pytest.raises(predict.PredictError, match="off its hand values"):
        predict.hold(doctored)


def test_the_budget_is_held_before_anything_is_read(point, monkeypatch, tmp_path):
    def settling(*, t=None, tau=None, bits=None):
        return t / bits if tau is None else t / (tau * math.log(2))
    monkeypatch.setattr(budget, "settling", settling)
    with pytest.raises(predict.PredictError, match="settling time constant: 1.04545 ns"):
        predict.run(point, build=tmp_path, report_path=tmp_path / "predictions.md")


# netlists

def test_every_device_of_the_schematic_is_found(cell):
    matched = predict.roles(cell, predict.subcircuit("views/ringamp.spice", "schematic"), "schematic")
    assert matched["MCNp"] == [("xmcnp", "nfet_g5v0d10v5")]
    assert all(len(found) == 1 for found in matched.values())


def test_an_unknown_device_fails(cell):
    text = predict.subcircuit("views/ringamp.spice", "schematic")
    text = text.replace(".ends", "XEXTRA outp vb vcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=1\n.ends", 1)
    with pytest.raises(predict.PredictError, match="xextra"):
        predict.roles(cell, text, "schematic")


# one real run: the tt operating point of the schematic

def test_rest_point_of_the_schematic_at_tt(point, cell, tmp_path):
    text = predict.subcircuit("views/ringamp.spice", "schematic")
    matched = predict.roles(cell, text, "schematic")
    corner = predict.corner_table()["tt"]
    deck = predict.deck("schematic", corner, matched, point, predict.network(point), analyses=False)
    output = predict.run_ngspice(tmp_path / "schematic_tt", deck, {"ringamp.spice": text})
    op = predict.parse_figures(output, [name for name, _ in predict.op_figures(matched)])
    figures = predict.figures_of(op, float(corner["vdd"]))
    predict.check_held(op, "schematic at tt")
    assert figures["current_bias"] == pytest.approx(point.amplifier["iref_ua"], rel=1e-3)
    assert figures["current_first_p"] == pytest.approx(figures["current_first_n"], rel=1e-3)
    assert 0 < figures["vos_p"] < float(corner["vdd"])
