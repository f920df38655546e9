import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from echo_deadband import benches, cli, deck, design, ngspice, predict, search, sizing

POINT = Path("designs/mdac15.toml").read_text()
# the cases below start from the vcm candidate, whichever one the design point signs off
POINT = re.sub(r'(?m)^second_stage_bias = "\w+"', 'second_stage_bias = "vcm"', POINT)
# and with the search table of each case in place of the design's own
POINT = POINT[: POINT.index("[search]")] if "[search]" in POINT else POINT
KNOBS = ("MN1_w = [4.0, 40.0], MN1_l = [0.15, 0.3], MP1_w = [6.0, 60.0], MP2_w = [0.84, 3.0], "
         "MN2_w = [0.84, 3.0], MCP_w = [1.0, 8.0], MCN_w = [0.42, 4.0]")
SEARCH = f"""
[search]
seed = 1
count = 40
knobs = {{ {KNOBS} }}
"""
LIMITS = {"residue_error": 1.95, "ringing": 0.977, "static_current": 240.0}
MEASURED = [2, 3, 4]
NGSPICE_TIMEOUT_S = 900


def _table(old, new, table=SEARCH):
    assert old in table, old
    return table.replace(old, new)


LVT = _table('second_stage_bias = "vcm"', 'second_stage_bias = "vcm_lvt"', POINT)


def _text(table=SEARCH, point=POINT):
    return point + table


def _design(tmp_path, table=SEARCH, point=POINT):
    path = tmp_path / "design.toml"
    path.write_text(_text(table, point))
    return design.load(path)


def _kit(d):
    try:
        return design.kit_root(d)
    except design.DesignError as error:
        pytest.fail(f"the search needs the sky130A kit: {error}")


# the [search] table

def test_search_table_is_read(tmp_path):
    d = _design(tmp_path)
    assert d.search["seed"] == 1
    assert d.search["count"] == 40
    assert d.search["corners"] == ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
    assert d.search["knobs"]["MN1_w"] == (4.0, 40.0)
    assert list(d.search["knobs"]) == ["MN1_w", "MN1_l", "MP1_w", "MP2_w", "MN2_w", "MCP_w", "MCN_w"]


def test_knob_order_does_not_follow_the_file(tmp_path):
    shuffled = _table(KNOBS, "MCN_w = [0.42, 4.0], MN1_l = [0.15, 0.3], MCP_w = [1.0, 8.0], MN1_w = [4.0, 40.0], "
                                     "MN2_w = [0.84, 3.0], MP2_w = [0.84, 3.0], MP1_w = [6.0, 60.0]")
    first = _design(tmp_path, SEARCH).search["knobs"]
    second = _design(tmp_path, shuffled).search["knobs"]
    assert list(first.items()) == list(second.items())


def test_design_without_search_table():
    assert design.parse(POINT).search is None


def test_five_corners_listed_in_any_order_are_read(tmp_path):
    table = _table("count = 40", 'count = 40\ncorners = ["ff_hot", "ff_cold", "ss_cold", "ss_hot", "tt"]')
    assert _design(tmp_path, table).search["corners"] == ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")


def _fails(table, message, point=POINT):
    with pytest.raises(design.DesignError, match=message) as raised:
        design.parse(_text(table, point), path="designs/searched.toml")
    assert str(raised.value).startswith("designs/searched.toml: ")


@pytest.mark.parametrize("corners, message", [
    ('["tt", "ss_cold", "ff_cold", "ff_hot"]', "ss_hot is missing"),
    ('["tt", "ss_hot", "ss_cold", "ff_hot"]', "ff_cold is missing"),
    ('["tt"]', "ss_hot is missing"),
    ('["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot", "tt"]', "tt is listed twice"),
    ('["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot", "tt_mm"]', "tt_mm is not one of them"),
    ('"tt"', "must be a list of corner names"),
])
def test_fewer_or_other_corners_fail(corners, message):
    _fails(_table("count = 40", f"count = 40\ncorners = {corners}"), message)


@pytest.mark.parametrize("old, new, message", [
    ("MN1_w = [4.0, 40.0]", "MX9_w = [4.0, 40.0]", "knob 'MX9_w' names none of the searched devices MN1, MP1, MPR, MBR,"),
    ("MN1_w = [4.0, 40.0]", "CC_w = [4.0, 40.0]", "knob 'CC_w' names none of the searched devices"),
    ("MN1_w = [4.0, 40.0]", "MT_w = [4.0, 40.0]", "knob 'MT_w': MT, MB are not searched"),
    ("MN1_l = [0.15, 0.3]", "MB_l = [0.15, 0.3]", "knob 'MB_l': MT, MB are not searched"),
    ("MN1_w = [4.0, 40.0]", "MN1_m = [4.0, 40.0]", "knob 'MN1_m' must end in _w or _l"),
    ("MN1_w = [4.0, 40.0]", "MN1_w = [4.0, 4.0]", r"knob MN1_w needs min < max, got \[4, 4\]"),
    ("MN1_w = [4.0, 40.0]", "MN1_w = [40.0, 4.0]", r"knob MN1_w needs min < max, got \[40, 4\]"),
    ("MN1_w = [4.0, 40.0]", "MN1_w = [4.0]", r"knob MN1_w must be \[min, max\]"),
    ("MN1_w = [4.0, 40.0]", 'MN1_w = [4.0, "wide"]', "knob MN1_w must be a number"),
    ("MCN_w = [0.42, 4.0]", "MCN_w = [0.41, 4.0]", "knob MCN_w starts below the narrowest device, 0.42 um"),
    ("MN1_l = [0.15, 0.3]", "MN1_l = [0.16, 0.3]", "knob MN1_l holds 1 of the lengths of nfet_01v8"),
    ("MN1_l = [0.15, 0.3]", "MCP_l = [0.5, 0.9]", "knob MCP_l holds 1 of the lengths of pfet_g5v0d10v5"),
    ("MN1_l = [0.15, 0.3]", "MP3_l = [0.35, 0.5]", "knob MP3_l holds 1 of the lengths of pfet_01v8 "),
    ("seed = 1\n", "", r"\[search\] lacks seed"),
    ("count = 40\n", "", r"\[search\] lacks count"),
    ("seed = 1", 'seed = "one"', "seed must be a whole number"),
    ("seed = 1", "seed = 1.0", "seed must be a whole number"),
    ("seed = 1", "seed = -1", "seed must be 0 or more, got -1"),
    ("count = 40", "count = 0", "count must be 1 or more, got 0"),
    ("count = 40", "count = 2.5", "count must be a whole number"),
    ("count = 40", "count = true", "count must be a whole number"),
    ("count = 40", "count = 40\ntime_s = 600", r"\[search\] has unknown key 'time_s'"),
    (f"knobs = {{ {KNOBS} }}", "knobs = {}", "knobs must be a table"),
    (f"knobs = {{ {KNOBS} }}", "", r"\[search\] lacks knobs"),
])
def test_bad_search_table_fails(old, new, message):
    _fails(_table(old, new), message)


def test_search_that_is_no_table_fails():
    _fails("", r"\[search\] must be a table", point="search = 3\n" + POINT)


@pytest.mark.parametrize("old, new", [
    ("MN1_w = [4.0, 40.0]", "MN1_w = [4.0, 4.01]"),
    ("MCN_w = [0.42, 4.0]", "MCN_w = [0.42, 0.43]"),
    ("MN1_l = [0.15, 0.3]", "MN1_l = [0.15, 0.31]"),
    ("count = 40", "count = 1"),
    ("seed = 1", "seed = 0"),
], ids=["min just under max", "narrowest width", "two lengths", "one candidate", "seed zero"])
def test_values_just_inside_the_limits_are_read(tmp_path, old, new):
    _design(tmp_path, _table(old, new))


def test_length_knob_follows_the_bias_candidate(tmp_path):
    table = _table("MN1_l = [0.15, 0.3]", "MP3_l = [0.15, 0.5]")
    assert _design(tmp_path, table, LVT).search["knobs"]["MP3_l"] == (0.15, 0.5)
    _fails(_table("MN1_l = [0.15, 0.3]", "MP3_l = [0.15, 0.4]"), "holds 1 of the lengths of pfet_01v8_lvt",
           LVT)


# candidates

def test_hypercube_is_reproducible(tmp_path):
    d = _design(tmp_path)
    first, again = search.draw(d), search.draw(d)
    assert first == again
    other = search.draw(_design(tmp_path, _table("seed = 1", "seed = 2")))
    assert other[0] == first[0]
    assert other[1:] != first[1:]


def test_count_is_honoured(tmp_path):
    for count in (1, 2, 7):
        d = _design(tmp_path, _table("count = 40", f"count = {count}"))
        assert len(search.draw(d)) == count


def test_candidate_zero_is_the_first_cut(tmp_path):
    d = _design(tmp_path)
    start = sizing.starting_sizes(d)
    zero = search.draw(d)[0]
    assert zero == {name: start[name[:-2]][name[-1]] for name in d.search["knobs"]}


def test_values_lie_in_their_ranges(tmp_path):
    d = _design(tmp_path)
    for values in search.draw(d)[1:]:
        for name, value in values.items():
            low, high = d.search["knobs"][name]
            assert low <= value <= high, name
        assert values["MN1_l"] in (0.15, 0.3)


def test_widths_are_stratified_in_log_space(tmp_path):
    d = _design(tmp_path, _table("count = 40", "count = 17"))
    low, high = d.search["knobs"]["MP1_w"]
    widths = [values["MP1_w"] for values in search.draw(d)[1:]]
    strata = sorted(int(16 * math.log(w / low) / math.log(high / low)) for w in widths)
    assert strata == list(range(16))


@pytest.mark.parametrize("unit, expected", [(0.0, 0.15), (0.21, 0.15), (0.22, 0.3), (1.0, 0.5)])
def test_length_takes_the_nearest_allowed_value(tmp_path, unit, expected):
    d = _design(tmp_path, _table("MN1_l = [0.15, 0.3]", "MN1_l = [0.15, 0.5]"))
    # 0.15 + unit * 0.35: 0.2235 is nearer 0.15 and 0.227 nearer 0.3
    assert search.knob_value(d, "MN1_l", (0.15, 0.5), unit) == expected


def test_length_never_leaves_its_range(tmp_path):
    d = _design(tmp_path, _table("MN1_l = [0.15, 0.3]", "MP1_l = [0.2, 1.0]"))
    # 0.15 is nearest to 0.2 but outside the range
    assert search.knob_value(d, "MP1_l", (0.2, 1.0), 0.0) == 0.3


def test_width_ends_are_the_range_ends(tmp_path):
    d = _design(tmp_path)
    assert search.knob_value(d, "MCN_w", (0.42, 4.0), 0.0) == pytest.approx(0.42)
    assert search.knob_value(d, "MCN_w", (0.42, 4.0), 1.0) == pytest.approx(4.0)
    assert search.knob_value(d, "MCN_w", (0.42, 4.0), 0.5) == pytest.approx(math.sqrt(0.42 * 4.0))


@pytest.fixture(scope="module")
def first_cut():
    return sizing.solve(design.parse(POINT, "designs/mdac15.toml"))


def test_candidate_cell_is_drawn_as_the_sizing_draws(tmp_path, first_cut):
    d = _design(tmp_path)
    amp = first_cut["cells"]["ringamp"]
    zero = search.ringamp_cell(d, amp, search.draw(d)[0])
    assert zero == amp

    values = {"MN1_w": 13.0, "MN1_l": 0.3, "MCN_w": 7.3}
    cell = search.ringamp_cell(d, amp, values)
    assert cell["MN1"] == sizing.drawn(13.0, 0.3, sizing.PAIR_FINGER_MIN, even=True)
    assert cell["MN1"]["nf"] % 2 == 0
    assert cell["MCN"] == sizing.drawn(7.3, amp["MCN"]["l"])
    for key in amp:
        if key not in ("MN1", "MCN"):
            assert cell[key] == amp[key], key


def test_candidate_cell_keeps_the_lvt_load(tmp_path):
    d = _design(tmp_path, _table("MN1_l = [0.15, 0.3]", "MP3_w = [0.84, 4.0]"), LVT)
    amp = sizing.solve(d)["cells"]["ringamp"]
    cell = search.ringamp_cell(d, amp, {"MP3_w": 2.0})
    assert cell["MP3"] == sizing.drawn(2.0, amp["MP3"]["l"]) | {"kind": "pfet_01v8_lvt"}
    assert amp["MP3"]["l"] >= 0.35


# the short settle deck

def test_short_deck_is_the_settle_bench_with_other_inputs():
    d = design.load("designs/mdac15.toml")
    text, measured = search.settle_deck(d, benches.measured_inputs(d), "designs/mdac15.toml")
    full = benches.settle_text(d, "settle", "designs/mdac15.toml")
    assert text.splitlines()[1:] == full.splitlines()[1:]
    assert measured == list(range(benches.WARM_UP_PERIODS, 13))


def test_short_deck_runs_only_its_periods():
    d = design.load("designs/mdac15.toml")
    inputs = search.short_inputs(d)
    text, measured = search.settle_deck(d, inputs, "designs/mdac15.toml")
    periods = benches.WARM_UP_PERIODS + len(inputs)
    assert text.splitlines()[0] == (f"* short settle of mdac15, {periods} periods, generated by echo-deadband "
                                    "search from designs/mdac15.toml")
    phases = deck.timing(d)
    assert re.search(rf"(?m)^\.tran \S+ {deck.ns(phases.ck1_rise(periods))}$", text)
    assert sorted(int(i) for i in re.findall(r"(?m)^meas tran vd_end(\d+) ", text)) == measured
    assert measured == list(range(benches.WARM_UP_PERIODS, periods))
    largest = re.search(r"(?m)^\s*let residue_error_mv = (.*)$", text)[1]
    assert sorted(int(i) for i in re.findall(r"residue_mv(\d+)", largest)) == measured
    # the current is read over the second of two mid-scale periods
    assert inputs[-2:] == (0.0, 0.0)
    window = re.search(r"(?m)^meas tran supply_avg avg i\(vdd\) from=(\S+) to=(\S+)$", text)
    assert window.groups() == (deck.ns(phases.ck1_rise(periods - 1)), deck.ns(phases.ck1_rise(periods)))


@pytest.mark.parametrize("inputs, message", [((), "at least one measured input"), ((1.01,), "outside the input range")])
def test_bad_short_inputs_fail(inputs, message):
    with pytest.raises(search.SearchError, match=message):
        search.settle_deck(design.load("designs/mdac15.toml"), inputs)


def test_corner_deck_sets_models_temperature_and_supply():
    d = design.load("designs/mdac15.toml")
    _kit(d)
    short, _ = search.settle_deck(d, (0.0,))
    for name, corner in predict.corner_table().items():
        text = search.corner_deck(short, corner, predict.model_header(corner))
        assert re.findall(r"(?m)^\.param vdd=(\S+)$", text) == [f"{float(corner['vdd']):g}"]
        assert re.findall(r"(?m)^\.temp (\S+)$", text) == [f"{float(corner['temp']):g}"]
        assert f"/corners/{corner['process']}.spice" in text, name
        assert re.search(r"(?m)^\.include mdac15\.spice$", text)
        assert text.splitlines()[0] == short.splitlines()[0]


def test_corner_deck_without_one_supply_fails():
    with pytest.raises(search.SearchError, match="sets vdd 0 times"):
        search.corner_deck("* title\nV1 a 0 1\n", {"name": "tt", "vdd": 1.8, "temp": 27}, [])


def test_netlist_is_opened():
    netlist = "* header\n.subckt ringamp a b\n.ends\n**.subckt mdac15 a b\nXAMP a b ringamp\n**.ends\n.end\n"
    text = search.opened(netlist)
    assert re.search(r"(?m)^\.subckt mdac15 a b$", text)
    assert len(re.findall(r"(?m)^\.ends$", text)) == 2
    assert not re.search(r"(?m)^\.end\s*$", text)


NETLIST = ".subckt mdac15 inp inn vdd vss\nXAMP sump sumn x1p x1n ringamp\nXCM outp outn cmfb\n.ends\n"
AMPLIFIER = (".subckt ringamp inp inn outp outn x1p x1n vfb vb rst rstb iref vbn vdd vss\n"
             "XMP2p vcpp x1p vdd vdd pfet\n.ends\n")


def test_x1_wiring_goes_into_mdac15_after_the_amplifier():
    lines = search.with_wiring(NETLIST, 35.0).splitlines()
    amplifier = lines.index("XAMP sump sumn x1p x1n ringamp")
    assert lines[amplifier + 1:amplifier + 3] == ["Cwirex1p x1p vss 35f", "Cwirex1n x1n vss 35f"]
    assert lines[-1] == ".ends"


def test_second_stage_wiring_goes_into_the_amplifier():
    lines = search.with_wiring(AMPLIFIER + NETLIST, 35.0, 9.0).splitlines()
    top = lines.index(".subckt ringamp inp inn outp outn x1p x1n vfb vb rst rstb iref vbn vdd vss")
    assert lines[top + 1:top + 5] == [f"Cwire{net} {net} vss 9f" for net in ("vcpp", "vcpn", "vcnp", "vcnn")]
    assert "Cwirex1p x1p vss 35f" in lines


def test_no_wiring_leaves_the_netlist_alone():
    assert search.with_wiring(NETLIST, 0.0) == NETLIST
    assert search.with_wiring(AMPLIFIER + NETLIST, 0.0, 0.0) == AMPLIFIER + NETLIST


@pytest.mark.parametrize("netlist", [NETLIST.replace("XAMP", "XAMQ"), NETLIST.replace("XCM", "XAMP")],
                         ids=["no amplifier", "two amplifiers"])
def test_x1_wiring_without_one_amplifier_fails(netlist):
    with pytest.raises(search.SearchError, match="expected one XAMP line"):
        search.with_wiring(netlist, 35.0)


@pytest.mark.parametrize("netlist", [NETLIST, AMPLIFIER + AMPLIFIER + NETLIST], ids=["none", "two"])
def test_second_stage_wiring_without_one_amplifier_cell_fails(netlist):
    with pytest.raises(search.SearchError, match="expected one .subckt ringamp line"):
        search.with_wiring(netlist, 0.0, 9.0)


def test_netlist_without_a_commented_top_cell_fails():
    with pytest.raises(search.SearchError, match="found 0 lines"):
        search.opened(".subckt mdac15 a b\n.ends\n.end\n")


# scores

def _log(residue=1.0, ringing=0.2, current=100.0, cm=10.0, cm_ringing=1.0, residues=None, withheld=False):
    residues = residues or {index: 0.1 for index in MEASURED}
    lines = [f"output_cm_mv = {cm}", f"cm_ringing_mv = {cm_ringing}"]
    lines += [f"residue_mv{index} = {value}" for index, value in residues.items()]
    if withheld:
        lines.append(deck.WITHHELD)
    else:
        lines += [f"residue_error_mv = {residue}", f"ringing_mv = {ringing}", f"static_current_ua = {current}"]
    return "\n".join(lines) + "\n"


def _garbled(log, name, text):
    changed, count = re.subn(rf"(?m)^{name} = .*$", text, log)
    assert count == 1, name
    return changed


def _candidate(logs, index=1):
    candidate = search.Candidate(index, {}, {})
    candidate.logs = dict(logs)
    search.close(candidate, list(logs), MEASURED, LIMITS)
    return candidate


@pytest.mark.parametrize("value, sign", [(1.94, 1), (1.95, 0), (1.96, -1)])
def test_margin_at_the_limit(value, sign):
    margin = search.Row("residue_error", "tt", value, 1.95).margin
    assert np.sign(round(margin, 12)) == sign


def test_figures_of_a_corner_are_read():
    result = search.corner_result(_log(1.25, 0.3, 180.0), "tt", MEASURED, LIMITS)
    assert not result.withheld
    assert [(row.name, row.value, row.limit) for row in result.rows] == [
        ("residue_error", 1.25, 1.95), ("ringing", 0.3, 0.977), ("static_current", 180.0, 240.0)]


@pytest.mark.parametrize("order", ["worse first", "worse last"])
def test_worse_corner_is_picked(order):
    better, worse = _log(residue=1.0), _log(residue=1.5)
    logs = {"tt": worse, "ss_hot": better} if order == "worse first" else {"tt": better, "ss_hot": worse}
    candidate = _candidate(logs)
    assert candidate.finished
    assert candidate.worst.corner == ("tt" if order == "worse first" else "ss_hot")
    assert candidate.worst.name == "residue_error"
    assert candidate.score == pytest.approx((1.95 - 1.5) / 1.95)


@pytest.mark.parametrize("order", ["ringing at tt", "ringing at ss_hot"])
def test_worse_row_is_picked_across_corners(order):
    # residue at 1.5 mV leaves 23 % of its limit, ringing at 0.9 mV leaves 8 %
    ringing, residue = _log(residue=0.1, ringing=0.9), _log(residue=1.5, ringing=0.1)
    logs = {"tt": ringing, "ss_hot": residue} if order == "ringing at tt" else {"tt": residue, "ss_hot": ringing}
    worst = _candidate(logs).worst
    assert worst.name == "ringing"
    assert worst.corner == ("tt" if order == "ringing at tt" else "ss_hot")


@pytest.mark.parametrize("order", ["higher first", "higher last"])
def test_current_is_scored_against_its_limit(order):
    high, low = _log(current=250.0), _log(current=100.0)
    logs = {"tt": high, "ff_hot": low} if order == "higher first" else {"tt": low, "ff_hot": high}
    worst = _candidate(logs).worst
    assert (worst.name, worst.value) == ("static_current", 250.0)
    assert worst.margin == pytest.approx(-10 / 240)


@pytest.mark.parametrize("worst_period", MEASURED)
def test_withheld_corner_scores_its_worst_period(worst_period):
    residues = {index: 0.5 + 0.1 * index for index in MEASURED}
    residues[worst_period] = 4.0
    result = search.corner_result(_log(cm=60.0, cm_ringing=2.0, residues=residues, withheld=True), "ss_cold",
                                  MEASURED, LIMITS)
    assert result.withheld
    rows = {row.name: row for row in result.rows}
    assert rows["residue_error"].value == 4.0
    assert (rows["output_cm"].value, rows["output_cm"].limit) == (60.0, deck.OUTPUT_CM_MAX_MV)
    assert (rows["cm_ringing"].value, rows["cm_ringing"].limit) == (2.0, benches.CM_RINGING_MAX_MV)


@pytest.mark.parametrize("order", ["withheld first", "withheld last"])
def test_withheld_corner_takes_part_in_the_worst(order):
    withheld = _log(cm=100.0, withheld=True)
    finished = _log(residue=1.0)
    logs = {"tt": withheld, "ss_hot": finished} if order == "withheld first" else {"tt": finished, "ss_hot": withheld}
    worst = _candidate(logs).worst
    assert (worst.name, worst.corner) == ("output_cm", "tt" if order == "withheld first" else "ss_hot")
    assert worst.margin == pytest.approx(-1.0)


@pytest.mark.parametrize("cm, cm_ringing, scored", [
    (49.9, 4.9, False), (50.0, 5.0, False), (50.1, 4.9, True), (49.9, 5.1, True)],
    ids=["both inside", "both at the bound", "common mode just past", "ringing just past"])
def test_withheld_corner_with_the_common_mode_in_range_fails(cm, cm_ringing, scored):
    log = _log(cm=cm, cm_ringing=cm_ringing, withheld=True)
    candidate = _candidate({"tt": log})
    assert candidate.finished == scored
    if not scored:
        assert "ended early" in candidate.failure


@pytest.mark.parametrize("line", ["residue_error_mv = 1.2.5", "residue_error_mv =", "residue_error_mv = nan",
                                  "residue_error_mv = failed"])
def test_garbled_figure_fails_its_candidate(line):
    garbled = _garbled(_log(), "residue_error_mv", line)
    candidate = _candidate({"tt": _log(), "ss_cold": garbled})
    assert candidate.done and not candidate.finished
    assert candidate.score is None and candidate.worst is None
    assert candidate.failure.startswith("ss_cold: ")
    assert "residue_error_mv" in candidate.failure


@pytest.mark.parametrize("name", ["ringing_mv", "static_current_ua", "output_cm_mv", "cm_ringing_mv"])
def test_missing_figure_fails_its_candidate(name):
    missing = _garbled(_log(), name, "")
    candidate = _candidate({"tt": missing, "ff_hot": _log()})
    assert not candidate.finished
    assert candidate.failure == f"tt: no line '{name} = number' was printed"


def test_missing_period_of_a_withheld_corner_fails():
    log = _garbled(_log(cm=100.0, withheld=True), "residue_mv3", "")
    assert _candidate({"tt": log}).failure == "tt: no line 'residue_mv3 = number' was printed"


def test_failed_run_fails_its_candidate():
    candidate = search.Candidate(1, {}, {})
    candidate.logs = {"tt": _log(), "ss_hot": None}
    candidate.errors = {"ss_hot": "ngspice ran past 900 s in run"}
    search.close(candidate, ["tt", "ss_hot"], MEASURED, LIMITS)
    assert candidate.failure == "ss_hot: ngspice ran past 900 s in run"
    assert not candidate.finished


@pytest.mark.parametrize("order", ["failed first", "failed last"])
def test_failed_candidate_ranks_below_every_finished_one(order):
    failed = _candidate({"tt": _garbled(_log(), "ringing_mv", "ringing_mv = x")}, index=1)
    poor = _candidate({"tt": _log(residue=600.0)}, index=2)
    good = _candidate({"tt": _log(residue=0.5)}, index=3)
    assert poor.score < -300
    candidates = [failed, poor, good] if order == "failed first" else [good, poor, failed]
    assert [c.index for c in sorted(candidates, key=search.rank)] == [3, 2, 1]


@pytest.mark.parametrize("order", ["fewer withheld first", "fewer withheld last"])
def test_fewer_withheld_corners_rank_first_whatever_the_margin(order):
    # one corner withheld with a small per-period residue, against two corners that print figures far
    # past their limits
    withheld = _log(cm=60.0, residues={index: 3.0 for index in (2, 3, 4, 5, 6)}, withheld=True)
    one_withheld = _candidate({"tt": withheld, "ss_hot": _log(residue=1.0)}, index=1)
    none_withheld = _candidate({"tt": _log(residue=400.0), "ss_hot": _log(residue=300.0)}, index=2)
    assert one_withheld.score > none_withheld.score
    assert (one_withheld.withheld, none_withheld.withheld) == (1, 0)
    candidates = [one_withheld, none_withheld] if order == "fewer withheld first" else [none_withheld, one_withheld]
    assert [c.index for c in sorted(candidates, key=search.rank)] == [2, 1]


@pytest.mark.parametrize("order", ["better first", "better last"])
def test_equal_withheld_corners_rank_by_score(order):
    worse = _candidate({"tt": _log(cm=70.0, withheld=True), "ss_hot": _log(residue=5.0)}, index=1)
    better = _candidate({"tt": _log(cm=70.0, withheld=True), "ss_hot": _log(residue=0.5)}, index=2)
    assert worse.withheld == better.withheld == 1
    candidates = [better, worse] if order == "better first" else [worse, better]
    assert [c.index for c in sorted(candidates, key=search.rank)] == [2, 1]


def test_progress_line():
    best = _candidate({"tt": _log(residue=1.6)}, index=1)
    current = _candidate({"tt": _log(), "ss_cold": _log(residue=2.964)}, index=3)
    assert search.progress(current, 40, best) == (
        "candidate 3 of 40: 0 corners withheld, worst residue_error at ss_cold -0.52 "
        "(best so far candidate 1, 0 withheld, 0.18)")
    failed = _candidate({"tt": ""}, index=0)
    assert search.progress(failed, 40, failed) == (
        "candidate 0 of 40: failed at tt: no line 'output_cm_mv = number' was printed "
        "(no candidate has finished yet)")


# whole searches with a stand-in for ngspice

@pytest.fixture
def stand_in(monkeypatch):
    """ngspice.run replaced by a writer of fixed logs; a log per candidate folder, a fault per run folder."""
    runs, faults = [], {}

    def run(folder, deck_text, files=None, names=(), done=None, timeout_s=None, faults_allowed=False):
        folder = Path(folder)
        folder.mkdir(parents=True)
        (folder / ngspice.DECK).write_text(deck_text)
        for name, content in (files or {}).items():
            (folder / name).write_text(content)
        runs.append((folder.parent.name, folder.name, deck_text))
        key = f"{folder.parent.name}/{folder.name}"
        if key in faults and faults[key] is None:
            raise ngspice.NgspiceError(f"ngspice exited with 1 in {folder}")
        candidate = int(folder.parent.name.split("_")[1])
        log = faults.get(key, _log(residue=1.0 + 0.1 * candidate, residues={i: 0.1 for i in (2, 3, 4, 5, 6)}))
        return ngspice.Result(folder, log, {})

    monkeypatch.setattr(ngspice, "run", run)
    return runs, faults


def _count(count):
    return _table("count = 40", f"count = {count}")


def test_search_runs_the_five_locked_corners(tmp_path, stand_in, capsys):
    runs, _ = stand_in
    d = _design(tmp_path, _count(3))
    _kit(d)
    ranked = search.run(d, build=tmp_path / "build", jobs=4)
    locked = predict.corner_table()
    assert list(locked) == ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]

    assert sorted((candidate, corner) for candidate, corner, _ in runs) == sorted(
        (f"candidate_{index}", name) for index in range(3) for name in locked)
    for _, name, text in runs:
        corner = locked[name]
        assert re.findall(r"(?m)^\.temp (\S+)$", text) == [f"{float(corner['temp']):g}"]
        assert re.findall(r"(?m)^\.param vdd=(\S+)$", text) == [f"{float(corner['vdd']):g}"]
        assert f"/corners/{corner['process']}.spice" in text
    for candidate in ranked:
        assert list(candidate.results) == list(locked)

    assert [c.index for c in ranked] == [0, 1, 2]
    progress = sorted(line for line in capsys.readouterr().out.splitlines() if line.startswith("candidate "))
    assert len(progress) == 3
    for index, line in enumerate(progress):
        assert line.startswith(f"candidate {index} of 3: 0 corners withheld, worst residue_error at tt "), line


def test_search_writes_candidates_and_records(tmp_path, stand_in, capsys):
    _, faults = stand_in
    faults["candidate_1/ss_cold"] = _garbled(_log(), "ringing_mv", "ringing_mv = 0.5.1")
    faults["candidate_3/ff_hot"] = None
    d = _design(tmp_path, _count(5))
    build = tmp_path / "build"
    ranked = search.run(d, build=build, jobs=2)
    folder = build / "search" / "design"

    stored = json.loads((folder / "candidates.json").read_text())
    assert stored["count"] == 5 and stored["seed"] == 1
    assert stored["corners"] == ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
    assert [c["index"] for c in stored["candidates"]] == [0, 1, 2, 3, 4]
    by_index = {c["index"]: c for c in stored["candidates"]}
    assert by_index[1]["status"] == "failed" and by_index[1]["score"] is None
    assert by_index[1]["failure"].startswith("ss_cold: ringing_mv is not a number")
    assert by_index[3]["status"] == "failed" and by_index[3]["failure"].startswith("ff_hot: ngspice exited with 1")
    assert by_index[0]["knobs"] == search.draw(d)[0]
    assert by_index[2]["ringamp"]["MCN"] == sizing.drawn(by_index[2]["knobs"]["MCN_w"], 0.5)
    for candidate in (0, 2, 4):
        assert by_index[candidate]["worst"] == {"row": "residue_error", "corner": "tt"}
        assert by_index[candidate]["score"] == pytest.approx((1.95 - (1.0 + 0.1 * candidate)) / 1.95)

    assert [c.index for c in ranked] == [0, 2, 4, 1, 3]
    records = sorted(folder.glob("search-design-*.md"))
    assert [path.name for path in records] == ["search-design-1.md", "search-design-2.md", "search-design-3.md"]
    commit = predict.revision()
    for place, (path, index) in enumerate(zip(records, (0, 2, 4)), 1):
        text = path.read_text()
        label = commit.commit + ("-dirty" if commit.dirty else "")
        assert text.splitlines()[0] == (f"<!-- generated by echo-deadband search from {d.path} at commit {label}; "
                                        "do not edit -->")
        assert f"# Search candidate {index} of 5, place {place}" in text
        assert re.search(r"(?m)^\| MN1 \| nfet_01v8 \| .* \| W, L \|$", text)
        assert len(re.findall(r"(?m)^\| (tt|ss_hot|ss_cold|ff_cold|ff_hot) \| ", text)) == 5

        # every stand-in candidate meets its rows, so no record names a next candidate
        assert "## What comes next" not in text

    out = capsys.readouterr().out
    assert "candidate 1 of 5: failed at ss_cold: ringing_mv is not a number" in out
    assert not (tmp_path / "doc").exists()


def test_record_of_a_set_with_unmet_rows_names_the_next_candidate(tmp_path, stand_in):
    _, faults = stand_in
    for index in range(2):
        faults[f"candidate_{index}/tt"] = _log(residue=2.5, residues={i: 0.1 for i in (2, 3, 4, 5, 6)})
    d = _design(tmp_path, _count(2))
    search.run(d, build=tmp_path / "build", jobs=2)
    text = (tmp_path / "build" / "search" / "design" / "search-design-1.md").read_text()
    assert "## What comes next" in text
    assert "next second-stage bias candidate is vcm_lvt" in text and "then replica" in text


def test_search_with_no_finished_candidate_fails(tmp_path, stand_in):
    _, faults = stand_in
    for index in range(2):
        faults[f"candidate_{index}/tt"] = None
    with pytest.raises(search.SearchError, match="every candidate failed"):
        search.run(_design(tmp_path, _count(2)), build=tmp_path / "build", jobs=2)


def test_search_with_other_locked_corners_fails(tmp_path, stand_in, monkeypatch):
    table = predict.corner_table()
    monkeypatch.setattr(predict, "corner_table", lambda: {k: v for k, v in table.items() if k != "ss_hot"})
    with pytest.raises(search.SearchError, match="the locked corners are tt, ss_cold, ff_cold, ff_hot"):
        search.run(_design(tmp_path, _count(2)), build=tmp_path / "build", jobs=2)
    assert not stand_in[0]


def test_search_without_pdk_root_fails(tmp_path, stand_in, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(design.DesignError, match="PDK_ROOT is not set"):
        search.run(_design(tmp_path, _count(2)), build=tmp_path / "build")


def test_command_copies_records_only_with_commit(tmp_path, stand_in, monkeypatch):
    path = tmp_path / "design.toml"
    path.write_text(_text(_count(2)))
    build = tmp_path / "build"
    assert cli.main(["--design", str(path), "--build", str(build), "search", "--jobs", "2"]) == 0
    assert len(list((build / "search" / "design").glob("search-design-*.md"))) == 2
    attempts = tmp_path / "attempts"
    assert not attempts.exists()
    assert cli.main(["--design", str(path), "--build", str(build), "search", "--commit", str(attempts)]) == 0
    assert sorted(p.name for p in attempts.iterdir()) == ["search-design-1.md", "search-design-2.md"]

    # a third record of an earlier search goes, a written note of the same name pattern stays
    (attempts / "search-design-3.md").write_text("<!-- generated by echo-deadband search from x at commit y -->\n")
    (attempts / "search-design-notes.md").write_text("# Notes on the search\n")
    assert cli.main(["--design", str(path), "--build", str(build), "search", "--commit", str(attempts)]) == 0
    assert sorted(p.name for p in attempts.iterdir()) == ["search-design-1.md", "search-design-2.md",
                                                          "search-design-notes.md"]


def test_command_without_search_table_fails(tmp_path, capsys, stand_in):
    path = tmp_path / "plain.toml"
    path.write_text(POINT)
    assert cli.main(["--design", str(path), "--build", str(tmp_path), "search"]) == 2
    assert f"{path}: no [search] table" in capsys.readouterr().err


@pytest.mark.parametrize("jobs", ["0", "-1"])
def test_command_with_no_jobs_fails(tmp_path, capsys, stand_in, jobs):
    path = tmp_path / "design.toml"
    path.write_text(_text(_count(2)))
    assert cli.main(["--design", str(path), "--build", str(tmp_path), "search", "--jobs", jobs]) == 2
    assert "--jobs must be 1 or more" in capsys.readouterr().err


def test_command_help_names_its_options(capsys):
    with pytest.raises(SystemExit):
        cli.main(["search", "--help"])
    out = " ".join(capsys.readouterr().out.split())
    assert "--jobs" in out and "(default: the number of cores)" in out
    assert "--commit" in out and "(doc/attempts/ when DIR is left out)" in out


# a real search of two candidates on a short deck

def test_two_candidates_end_to_end(tmp_path, capsys):
    d = _design(tmp_path, _count(2))
    _kit(d)
    ranked = search.run(d, build=tmp_path / "build", jobs=5, inputs=(-1.0, 0.0))
    folder = tmp_path / "build" / "search" / "design"
    locked = list(predict.corner_table())
    stored = json.loads((folder / "candidates.json").read_text())
    assert [c["index"] for c in stored["candidates"]] == [0, 1]

    for candidate in ranked:
        assert candidate.done
        assert set(candidate.results) | set(candidate.errors) == set(locked)
        for name in locked:
            run = folder / f"candidate_{candidate.index}" / name
            assert (run / ngspice.DECK).is_file() and (run / ngspice.LOG).is_file()
            assert "set num_threads=1" in (run / ".spiceinit").read_text()
        for result in candidate.results.values():
            assert all(math.isfinite(row.value) for row in result.rows)
            if result.withheld:
                assert {name for name in result.figures if name.startswith("residue_mv")} == {"residue_mv2",
                                                                                              "residue_mv3"}
        if candidate.finished:
            assert candidate.score == min(row.margin for row in candidate.rows)

    zero = next(c for c in ranked if c.index == 0)
    assert zero.finished, zero.failure
    out = capsys.readouterr().out
    assert re.search(r"(?m)^candidate 0 of 2: (\d corners withheld, worst \w+ at \w+ -?\d+\.\d\d|failed at .*) \(best so far ", out)
    assert len(list(folder.glob("search-design-*.md"))) == len([c for c in ranked if c.finished])
