import dataclasses
import math
import os
import subprocess

import numpy as np
import pytest

from echo_deadband import budget, circuit, design, gmid, ngspice, predict, sizing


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


@pytest.mark.parametrize("off", ["schematic", "extracted"])
def test_a_miss_on_either_netlist_fails(off):
    figures = {"schematic": predictions(), "extracted": predictions()}
    figures[off]["current_bias"] = 115.01
    found = predict.verdict(predict.compare(predictions(), figures), {})
    assert len(found) == 1 and found[0].startswith("current_bias misses")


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


@pytest.mark.parametrize("netlist", ["predicted", "schematic"])
def test_a_loop_with_no_crossing_is_reported_empty(netlist):
    empty = dict.fromkeys(predict.NO_CROSSING)
    guess = {**predictions(), **empty} if netlist == "predicted" else predictions()
    figures = measurements(**empty) if netlist == "schematic" else measurements()
    rows = predict.compare(guess, figures)
    tau = next(row for row in rows if row.kind.name == "tau")
    assert tau.error("schematic") is None and tau.status == "reported"
    assert predict.verdict(rows, {}) == []


@pytest.mark.parametrize("name", ["vos_p", "current_first_n", "dc_gain"])
def test_an_empty_figure_of_another_quantity_fails(name):
    with pytest.raises(predict.PredictError, match=f"no schematic figure of {name}"):
        predict.compare(predictions(), measurements(**{name: None}))
    with pytest.raises(predict.PredictError, match=f"no prediction of {name}"):
        predict.compare({**predictions(), name: None}, measurements())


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
    assert ngspice.figures(text, NAMES) == {"first_p": 4.933084e-05, "vos": 0.31}


@pytest.mark.parametrize("text", [
    "",
    "first_p = 4.9e-05\n",
    "first_p = 4.9e-05\nvos = 3.1e-0.1\n",
    "first_p = 4.9e-05\nvos = nan\n",
    "first_p = 4.9e-05\nvos = 0.31\nvos = 0.32\n",
], ids=["empty", "missing", "garbled", "nan", "twice"])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(ngspice.NgspiceError):
        ngspice.figures(text, NAMES)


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
        predict.simulate(tmp_path / "broken", "* broken deck\nX1 a b nosuchcell\n.end\n", {}, [])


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


def swept(narrow):
    """DC sweep columns with a 1 mV window on MCN or MCP and a 5 mV one on the other device."""
    offset = np.linspace(-1e-2, 1e-2, 2001)
    vdd, vthn, vthp = 1.8, 0.8, 0.9
    window = {"mcn": 5e-3, "mcp": 5e-3}
    window[narrow] = 1e-3
    vectors = ["v(cinp)", "v(cinn)"]
    dc = {"v-sweep": offset}
    for side in predict.SIDES:
        names = [f"vcp_{side}", f"vcn_{side}", f"vthp_{side}", f"vthn_{side}"]
        vectors += names
        dc[names[0]] = vdd - vthp + window["mcp"] - np.abs(offset)
        dc[names[1]] = vthn - window["mcn"] + np.abs(offset)
        dc[names[2]] = np.full_like(offset, -vthp)
        dc[names[3]] = np.full_like(offset, vthn)
    return vdd, dc, vectors


@pytest.mark.parametrize("narrow", ["mcn", "mcp"])
def test_the_deadzone_is_set_by_the_narrower_device(narrow):
    vdd, dc, vectors = swept(narrow)
    op = {"bias": 0.0, "total": 0.0}
    for side in predict.SIDES:
        op.update({f"{name}_{side}": 0.0 for name in ("first", "pbranch", "nbranch", "output", "vcp", "vcn")})
    figures = predict.figures_of(op, vdd, dc=dc, vectors=vectors)
    assert figures["deadzone"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("held, side", [((2e-5, 1.01e-3), "outn"), ((-1.01e-3, 2e-5), "outp")])
def test_outputs_off_vcm_fail(held, side):
    with pytest.raises(predict.PredictError, match=side):
        predict.check_held({"held_p": held[0], "held_n": held[1]}, "tt")


def test_outputs_just_inside_the_hold_pass():
    predict.check_held({"held_p": 0.99e-3, "held_n": -0.99e-3}, "tt")


def test_deadzone_condition_needs_each_device_below_threshold():
    # ss_cold supply, and the sum holds while MCP is 1 mV past its threshold
    condition = predict.Condition("ss_cold", "schematic", "p", 1.71, 0.971, 1.097, 0.612, 0.953)
    assert condition.holds
    assert not condition.below
    assert condition.mcn_margin > 0 > condition.mcp_margin

    # the sum still holds, with MCN 1 mV past its threshold instead
    condition = predict.Condition("ss_cold", "schematic", "p", 1.71, 0.971, 1.097, 0.616, 0.972)
    assert condition.holds
    assert not condition.below
    assert condition.mcp_margin > 0 > condition.mcn_margin


def rest_point(worse):
    """Operating-point figures of both sides; the side named worse has 20 mV less MCN margin."""
    op = {}
    for side in predict.SIDES:
        op.update({f"vthn_{side}": 0.8, f"vthp_{side}": 0.9, f"vcp_{side}": 1.0, f"vcn_{side}": 0.7})
    op[f"vcn_{worse}"] += 0.02
    return op


@pytest.mark.parametrize("worse", ["p", "n"])
def test_the_side_with_less_margin_is_shown(worse):
    found = predict.worst_side(rest_point(worse), "tt", "schematic", 1.8)
    assert found.side == worse
    assert found.mcn_margin == pytest.approx(0.08)


@pytest.mark.parametrize("worse", ["p", "n"])
def test_the_side_with_less_margin_is_shown_whichever_margin_sets_it(worse):
    # the other side has more MCN margin but 10 mV less MCP margin than the worse side's MCN margin
    op = rest_point(worse)
    other = "n" if worse == "p" else "p"
    op[f"vcn_{other}"] = 0.65
    op[f"vcp_{other}"] = 0.97
    assert predict.worst_side(op, "tt", "schematic", 1.8).side == other


# the budget's hand values

def test_the_budget_holds_its_hand_values(point):
    assert len(predict.hold_budget(point)) == len(predict.HAND)


def test_the_second_design_point_holds_its_own_hand_values():
    second = design.load("tests/cases/fast_stage.toml")
    assert [hand.value for hand, _ in predict.hold_budget(second)][:3] == [1.176, 512, 54.2]
    with pytest.raises(predict.PredictError, match="off its hand values"):
        predict.hold(budget.build(second), predict.hands_of(design.load("designs/mdac15.toml")))


def test_a_design_without_hand_values_cannot_be_held(tmp_path):
    text = open("tests/cases/fast_stage.toml").read()
    path = tmp_path / "bare.toml"
    path.write_text(text[: text.index("# budget figures from hand calculations")] + text[text.index("[clock]"):])
    with pytest.raises(predict.PredictError, match="has no \\[hand\\] table"):
        predict.hold_budget(design.load(path))


@pytest.mark.parametrize("changes", [
    {"tau_ns": 1.0455}, {"gain_floor_db": 60.2}, {"sampled_uv": {27.0: 110.0, 85.0: 117.2}},
    {"stability_left_ff": 900.0}, {"stability_holds": False},
])
def test_a_doctored_budget_fails(point, changes):
    doctored = dataclasses.replace(budget.build(point), **changes)
    with pytest.raises(predict.PredictError, match="off its hand values"):
        predict.hold(doctored, predict.hands_of(point))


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


# the commit the report names

@pytest.mark.parametrize("text, commit, dirty", [("99f377d\n", "99f377d", False),
                                                 ("99f377d-dirty\n", "99f377d", True)])
def test_the_revision_is_read(text, commit, dirty):
    assert predict.read_revision(text) == predict.Revision(commit, dirty)


@pytest.mark.parametrize("text", ["", "unknown", "v1.0-3-g99f377d", "99f377d-modified", "99f37"])
def test_a_garbled_revision_fails(text):
    with pytest.raises(predict.PredictError, match="not a commit"):
        predict.read_revision(text)


def test_the_revision_is_this_tree():
    head = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    found = predict.revision()
    assert head.startswith(found.commit)


def test_a_missing_git_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(predict.PredictError, match="git is not on PATH"):
        predict.revision()


def test_a_revision_outside_a_repository_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    with pytest.raises(predict.PredictError, match="git describe failed"):
        predict.revision()


@pytest.mark.parametrize("dirty, says", [
    (True, "made at commit 99f377d with uncommitted changes in the tree"),
    (False, "made at commit 99f377d, with no uncommitted changes to tracked files"),
])
def test_the_report_says_whether_the_tree_was_dirty(point, dirty, says):
    rows = predict.compare(predictions(), measurements())
    text = predict.report(rows, predict.hold_budget(point), [], predict.network(point),
                          predict.Revision("99f377d", dirty))
    label = "99f377d-dirty" if dirty else "99f377d"
    assert text.splitlines()[0].startswith(f"<!-- generated by echo-deadband predict at commit {label},")
    assert says in text
    assert ("uncommitted changes in the tree" in text) == dirty


# the kit

def test_an_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(gmid.TableError, match="PDK_ROOT is not set"):
        predict.model_header(predict.corner_table()["tt"])


def test_a_kit_without_a_corner_fails():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    corner = dict(predict.corner_table()["tt"], process="nokit")
    with pytest.raises(predict.PredictError, match="the kit has no .*nokit"):
        predict.model_header(corner)


# real runs of the tt operating point of the schematic

@pytest.fixture(scope="module")
def rest_deck(point, cell):
    text = predict.subcircuit("views/ringamp.spice", "schematic")
    matched = predict.roles(cell, text, "schematic")
    corner = predict.corner_table()["tt"]
    deck = predict.deck("schematic", corner, matched, point, predict.network(point), analyses=False)
    return corner, text, deck, [name for name, _ in predict.op_figures(matched)]


def test_a_run_that_does_not_print_done_fails(rest_deck, tmp_path):
    corner, text, deck, names = rest_deck
    assert deck.count("echo predict done\n") == 1
    with pytest.raises(predict.PredictError, match="stopped before printing 'predict done'"):
        predict.simulate(tmp_path / "schematic_tt", deck.replace("echo predict done\n", ""),
                         {"ringamp.spice": text}, names)


def test_rest_point_of_the_schematic_at_tt(point, rest_deck, tmp_path):
    corner, text, deck, names = rest_deck
    op = predict.simulate(tmp_path / "schematic_tt", deck, {"ringamp.spice": text}, names)
    figures = predict.figures_of(op, float(corner["vdd"]))
    predict.check_held(op, "schematic at tt")
    assert figures["current_bias"] == pytest.approx(point.amplifier["iref_ua"], rel=1e-3)
    assert figures["current_first_p"] == pytest.approx(figures["current_first_n"], rel=1e-3)
    assert 0 < figures["vos_p"] < float(corner["vdd"])
