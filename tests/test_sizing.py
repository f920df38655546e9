import dataclasses
import math
import re

import pytest

from echo_deadband import budget, circuit, design, devices, gmid, sizing


@pytest.fixture(scope="module")
def point():
    return design.load("designs/mdac15.toml")


@pytest.fixture(scope="module")
def result(point):
    return sizing.solve(point, rounds=0)


def corner(name):
    return next(c for c in devices.corners() if c.name == name)


# A fixed size set, apart from the design's starting sizes, so these cases keep their bias points
# when the starting sizes move.
SIZES = {
    "MN1": (8.0, 0.3), "MP1": (12.0, 0.15), "MPR": (4.0, 0.15), "MT": (10.0, 0.5), "MB": (1.0, 0.5),
    "MBR": (1.0, 0.15), "MP2": (1.0, 0.15), "MN4": (0.84, 0.5), "MN2": (1.0, 0.5), "MP3": (0.84, 0.15),
    "MCP": (8.0, 0.5), "MCN": (2.0, 0.5), "MDP": (0.84, 0.15), "MDN": (0.84, 0.15),
}


def start_sizes(**changes):
    sizes = {key: {"w": w, "l": l} for key, (w, l) in SIZES.items()}
    sizes["MT"] = {"w": 10.0, "l": 0.5}
    sizes.update({key: {"w": w, "l": l} for key, (w, l) in changes.items()})
    return sizes


def start_devices(**changes):
    return sizing.devices_of(start_sizes(**changes))


class ShiftedThreshold(devices.Mos):
    """The table device with its threshold moved by shift volts."""

    def __init__(self, device, shift):
        super().__init__(device.kind, device.w, device.l)
        object.__setattr__(self, "shift", shift)

    def vth(self, corner, vgs):
        return super().vth(corner, vgs) + self.shift


class Strong(devices.Mos):
    """Carries 1 mA whenever it is on, so it always outruns the side current."""

    def current(self, corner, vgs, vds):
        return 1e-3 if vgs > 0 and vds > 0 else 0.0


# each check just past its limit

@pytest.mark.parametrize("name", ["static_current", "turn_on", "random_terms", "gain", "deadzone", "offset_term",
                                  "sampling_tau"])
def test_check_just_past_its_limit(point, name):
    limit, sense, unit = sizing.limits(point, budget.build(point, cin_ff=20.0))[name]
    inside, outside = (0.999, 1.001) if sense == "max" else (1.001, 0.999)
    assert sizing.check(name, "tt", limit * inside, limit, sense, unit).passed
    assert not sizing.check(name, "tt", limit * outside, limit, sense, unit).passed


def test_static_current_limit_is_the_specification_row(point):
    assert sizing.limits(point, budget.build(point))["static_current"][0] == 240.0


def test_unmeasured_value_fails():
    assert not sizing.check("approach_margin", "tt", None, 0.0, "min", "deg").passed
    assert not sizing.check("deadzone", "tt", math.nan, 0.35, "max", "mV").passed


def test_check_with_a_reason_fails_inside_its_limit():
    failed = sizing.check("phase_margin", "tt", 70.0, 60.0, "min", "deg", "no crossing")
    assert not failed.passed
    assert failed.shortfall > 0


# deadzone width, signed

def test_deadzone_just_inside_and_just_past_its_share():
    assert sizing.deadzone_check("tt", 0.349, 0.35).passed
    assert not sizing.deadzone_check("tt", 0.351, 0.35).passed


def test_overlap_is_reported_negative_and_fails():
    for value in (-0.001, -0.30):
        overlap = sizing.deadzone_check("ss_cold", value, 0.35)
        assert overlap.value == value
        assert not overlap.passed
        assert "overlap" in overlap.reason


def test_garbled_deadzone_fails():
    assert not sizing.deadzone_check("tt", math.nan, 0.35).passed


def test_rest_point_keeps_the_window_signed():
    # MCP's threshold lowered by 0.2 V at tt turns the 23.5 mV window into an overlap
    m = start_devices()
    m["MCP"] = ShiftedThreshold(m["MCP"], -0.2)
    rest = sizing.rest_point(m, corner("tt"), 0.9, 0.9)
    assert rest.window < 0


@pytest.mark.parametrize("device", ["MCN", "MCP"])
def test_missing_deadzone_edge_fails(device):
    # a threshold 2 V below the table's is crossed nowhere on x1 from 0 to VDD
    m = start_devices()
    m[device] = ShiftedThreshold(m[device], -2.0)
    with pytest.raises(sizing.SizingError, match=f"{device} reaches its threshold nowhere"):
        sizing.rest_point(m, corner("tt"), 0.9, 0.9)


# deadzone condition, VDD 1.8 V, VTHN 0.85 V, VTHP -0.86 V

def test_condition_just_inside():
    # sum 1.801 V, MCN and MCP each 0.5 mV below threshold
    inside = sizing.condition_check("tt", 0.85, -0.86, 0.9405, 0.8495, 1.8)
    assert inside.passed
    assert inside.value == pytest.approx(0.5)


def test_condition_just_past():
    # sum 1.799 V, MCN and MCP each 0.5 mV past threshold
    past = sizing.condition_check("tt", 0.85, -0.86, 0.9395, 0.8505, 1.8)
    assert not past.passed
    assert past.value == pytest.approx(-1.0)
    assert "short of VDD" in past.reason


@pytest.mark.parametrize("vcp, vcn, device", [(1.0, 0.851, "MCN"), (0.939, 0.75, "MCP")])
def test_condition_fails_with_one_device_on(vcp, vcn, device):
    # the sum clears VDD by some 50 mV, but one device sits 1 mV past its threshold
    assert budget.deadzone_condition(0.85, -0.86, vcp - vcn, 1.8)
    one_on = sizing.condition_check("tt", 0.85, -0.86, vcp, vcn, 1.8)
    assert not one_on.passed
    assert one_on.value == pytest.approx(-1.0)
    assert one_on.reason == f"{device} is 1.0 mV past its threshold"


def test_condition_of_garbled_thresholds_fails():
    assert not sizing.condition_check("tt", math.nan, -0.86, 0.9405, 0.8495, 1.8).passed


# bias points

def test_load_that_always_wins_sits_at_its_rail():
    sizes = {key: {"w": w, "l": l} for key, (w, l) in SIZES.items()}
    m = sizing.devices_of(sizes)
    tt = corner("tt")
    vcp, vcn = sizing.second_stage(m, tt, 0.0, 0.9)
    assert vcp > tt.vdd - 0.1 and vcn > tt.vdd - 0.1
    vcp, vcn = sizing.second_stage(m, tt, tt.vdd, 0.9)
    assert vcp < 0.1 and vcn < 0.1


def test_rest_point_balances_the_output(point):
    sizes = {key: {"w": w, "l": l} for key, (w, l) in SIZES.items()}
    m = sizing.devices_of(sizes)
    tt = corner("tt")
    rest = sizing.rest_point(m, tt, 0.9, 0.9)
    up, down = sizing.output_currents(m, tt, rest.vcp, rest.vcn, 0.9)
    assert up == pytest.approx(down, rel=1e-3)
    assert rest.g > 0


def test_self_bias_that_cannot_be_solved_fails():
    # a 0.42/1.0 MP1 cannot carry the side current at ss_cold
    m = start_devices(MP1=(0.42, 1.0))
    with pytest.raises(sizing.SizingError, match="ss_cold: no self-bias point"):
        sizing.first_stage(m, corner("ss_cold"), 10e-6)


def test_self_bias_at_the_edge_of_the_solved_region_fails():
    # MP1 outruns the side current wherever a point exists, so the bisection ends on the edge
    # where MPR runs out of headroom, which is no root
    m = start_devices()
    m["MP1"] = Strong("pfet_01v8", 12.0, 0.15)
    with pytest.raises(sizing.SizingError, match="no self-bias point"):
        sizing.first_stage(m, corner("ss_cold"), 10e-6)


def test_unsolved_first_stage_fails_its_checks(point):
    b = budget.build(point, cin_ff=20.0)
    result = sizing.evaluate(point, start_sizes(MP1=(0.42, 1.0)), corner("ss_cold"), b, 1e-12, 1.0)
    assert result.first is None
    checks = {c.name: c for c in result.checks}
    assert set(checks) == set(sizing.CORNER_CHECKS)
    for name in ("static_current", "tail_headroom", "approach_margin", "gain", "deadzone", "offset_term",
                 "random_terms", "cm_approach_margin"):
        assert not checks[name].passed, name
        assert "no self-bias point" in checks[name].reason, name


def test_first_stage_self_bias_carries_the_tail(point):
    sizes = {key: {"w": w, "l": l} for key, (w, l) in SIZES.items()}
    m = sizing.devices_of(sizes)
    tt = corner("tt")
    first = sizing.first_stage(m, tt, 10e-6)
    tail = m["MT"].current(tt, first.vbn, first.tail)
    assert 2 * first.current == pytest.approx(tail, rel=1e-3)
    assert m["MP1"].current(tt, first.xr - first.trip, first.xr - first.trip) == pytest.approx(first.current, rel=1e-2)


def test_hold_capacitor_divides_the_common_mode_loop(point):
    # the sense pairs (4 x cmfb_ff) against MT's gate, then with 1 pF more on vfb
    m = sizing.devices_of({key: {"w": w, "l": l} for key, (w, l) in SIZES.items()})
    tt = corner("tt")
    first = sizing.first_stage(m, tt, 10e-6)
    sense = 4 * point.capacitors["cmfb_ff"] * 1e-15
    gate = m["MT"].cgg(tt, first.vbn)
    caps = dict(point.capacitors)
    ratios = []
    for held in (0.0, 1000.0):
        caps["vfb_ff"] = held
        ratios.append(sizing.cm_loop_ratio(m, tt, first, 0.45, dataclasses.replace(point, capacitors=dict(caps))))
    assert ratios[1] / ratios[0] == pytest.approx((sense + gate) / (sense + gate + 1e-12), rel=1e-9)
    assert 0.1 < ratios[1] / ratios[0] < 0.5


def test_missing_tables_fail(monkeypatch, tmp_path):
    devices.table.cache_clear()
    devices.curve.cache_clear()
    monkeypatch.setattr(devices, "FOLDER", str(tmp_path))
    with pytest.raises(gmid.TableError, match="no gm/ID table"):
        devices.Mos("nfet_01v8", 1.0, 0.15).current(corner("tt"), 0.9, 0.9)
    devices.table.cache_clear()
    devices.curve.cache_clear()


def test_phase_margin_of_a_known_loop():
    # one pole at 1 MHz, two at 1 GHz, DC gain 1000: the crossing near 1 GHz leaves about 0 degrees
    def two_pole(f):
        s = 1j * f
        return 1000 / ((1 + s / 1e6) * (1 + s / 1e9))
    margin, crossing = sizing.phase_margin(two_pole)
    # a one-pole crossing at ~786 MHz with a second pole at 1 GHz: 90 - atan(0.786) = 51.8 degrees
    assert crossing == pytest.approx(786, rel=0.02)
    assert margin == pytest.approx(51.8, abs=1.0)


def test_loop_under_one_at_the_first_frequency_fails():
    def small(f):
        return 0.5 / (1 + 1j * f / 1e6)
    with pytest.raises(sizing.SizingError, match="under one"):
        sizing.phase_margin(small)


def test_loop_that_never_crosses_fails():
    with pytest.raises(sizing.SizingError, match="stays above one"):
        sizing.phase_margin(lambda f: 10.0 + 0j)


def test_garbled_loop_fails():
    with pytest.raises(sizing.SizingError, match="not finite"):
        sizing.phase_margin(lambda f: complex(math.nan, 0.0))


def test_margin_that_cannot_be_found_fails_its_checks(point, monkeypatch):
    monkeypatch.setattr(sizing, "loop_gain", lambda *args: 0.5 + 0j)
    monkeypatch.setattr(sizing, "approach_gain", lambda *args: 0.5 + 0j)
    b = budget.build(point, cin_ff=20.0)
    result = sizing.evaluate(point, start_sizes(), corner("tt"), b, 1e-12, 1.0)
    assert result.phase_margin is None
    checks = {c.name: c for c in result.checks}
    for name in ("approach_margin", "cm_approach_margin"):
        assert not checks[name].passed
        assert "under one" in checks[name].reason


# the drawn sizes

def test_capacitors_match_the_design_file(result, point):
    caps = point.capacitors
    assert result["drawn"]["cs_ff"] == pytest.approx(caps["cs_ff"], rel=0.01)
    assert result["drawn"]["cf_ff"] == pytest.approx(caps["cf_ff"], rel=0.01)
    assert result["drawn"]["cc_ff"] == pytest.approx(caps["cc_ff"], rel=0.01)


def test_hold_capacitor_follows_the_design_file(result, point):
    cmfb = next(cell for cell in circuit.build(result) if cell.name == "cmfb")
    held = [device for device in cmfb.devices if device.name == "CV"]
    assert len(held) == 1
    assert held[0].nets == {"c0": "vfb", "c1": "vss"}
    assert circuit.cap_ff(held[0].w, held[0].l) == pytest.approx(point.capacitors["vfb_ff"], rel=0.01)


def test_no_hold_capacitor_at_zero(result):
    sizes = {key: value for key, value in result["cells"]["cmfb"].items() if key != "CV"}
    assert "CV" not in {device.name for device in circuit.cmfb(sizes).devices}


def test_every_finger_is_drawable(result):
    for cell in circuit.build(result):
        for device in cell.devices:
            if device.is_mos:
                assert device.w / device.nf >= sizing.W_MIN - 1e-9, device.name
                if device.nf > 1:
                    assert device.w / device.nf >= sizing.FINGER_MIN - 0.01, device.name
                if device.kind.endswith("g5v0d10v5"):
                    assert device.l >= 0.5, device.name


def test_tail_mirrors_the_reference(result, point):
    amp = result["cells"]["ringamp"]
    ratio = round(point.amplifier["first_stage_ua"] / point.amplifier["iref_ua"])
    assert amp["MT"]["w"] / amp["MB"]["w"] == pytest.approx(ratio, rel=0.02)
    assert amp["MT"]["l"] == amp["MB"]["l"]


def test_every_corner_is_reported(result):
    assert set(result["corners"]) == {"tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"}
    for name in result["corners"]:
        names = {c["name"] for c in result["checks"] if c["corner"] == name}
        assert {"static_current", "turn_on", "tail_headroom", "approach_margin", "cm_approach_margin", "gain",
                "deadzone", "deadzone_condition", "offset_term", "random_terms"} <= names
    assert "sampling_tau" in {c["name"] for c in result["checks"]}
    assert result["failed"] == sorted({c["name"] for c in result["checks"] if not c["passed"]})


def test_deadzone_rows_keep_their_sign(result):
    for c in result["checks"]:
        if c["name"] == "deadzone":
            window = result["corners"][c["corner"]]["window_mv"]
            assert (c["value"] < 0) == (window < 0), c["corner"]
            if c["passed"]:
                assert c["value"] >= 0, c["corner"]


def test_condition_rows_match_the_bias_points(result):
    for c in result["checks"]:
        if c["name"] == "deadzone_condition":
            point = result["corners"][c["corner"]]
            least = min(point["condition_mv"], point["mcn_margin_mv"], point["mcp_margin_mv"])
            assert c["value"] == pytest.approx(least)
            assert c["passed"] == (least > 0)


def test_report_names_its_command_and_every_failure(result):
    text = sizing.report(result)
    assert text.splitlines()[0].startswith("<!-- generated by echo-deadband size from ")
    assert "## Deadzone condition" in text
    for c in result["checks"]:
        if not c["passed"]:
            assert f"| {c['name']} | {c['corner']} |" in text


def test_sides_are_mirror_images(result):
    # device names are upper case but for the side letter
    for cell in circuit.build(result):
        sided = {d.name: d for d in cell.devices if d.side}
        for name, device in sided.items():
            twin = sided[name.replace(device.side, circuit.other(device.side), 1)]
            assert (twin.w, twin.l, twin.nf, twin.kind) == (device.w, device.l, device.nf, device.kind)


def test_injection_term_hand_value():
    # 0.84/0.15 SAZ: 8.5 fF/um2 * 5 mV * sqrt(0.126 um2) = 15.1 aC, half of it, and the
    # 0.42/0.15 dummy's 10.7 aC, on 360 fF, both nodes
    saz = {"w": 0.84, "l": 0.15}
    dummy = {"w": 0.42, "l": 0.15}
    per_node = math.hypot(0.5 * 8.5e-15 * 5e-3 * math.sqrt(0.126), 8.5e-15 * 5e-3 * math.sqrt(0.063))
    assert sizing.injection_sigma_mv(saz, dummy, 360.0) == pytest.approx(math.sqrt(2) * per_node / 360e-15 * 1e3)
    assert sizing.injection_sigma_mv(saz, dummy, 360.0) == pytest.approx(0.051, abs=1e-3)


def test_random_terms_grow_as_the_first_gain_falls(point):
    saz, dummy = sizing.SAZ, sizing.SAZ_DUMMY
    high = sizing.random_terms_mv(point, 100.0, 0.46, saz, dummy)
    low = sizing.random_terms_mv(point, 20.0, 0.46, saz, dummy)
    assert low > high
    # with the offset gone, capacitor ratio and injection in power, worst of 40
    expected = 2.25 * math.hypot(0.2627, sizing.injection_sigma_mv(saz, dummy, 360.0))
    assert sizing.random_terms_mv(point, 1e9, 0.46, saz, dummy) == pytest.approx(expected, rel=1e-3)


# the approach

@pytest.mark.parametrize("name", ["approach_margin", "cm_approach_margin"])
def test_approach_margin_just_past_zero(point, name):
    limit, sense, unit = sizing.limits(point, budget.build(point, cin_ff=20.0))[name]
    assert (limit, sense) == (0.0, "min")
    assert sizing.check(name, "tt", 0.01, limit, sense, unit).passed
    assert not sizing.check(name, "tt", -0.01, limit, sense, unit).passed


@pytest.mark.parametrize("worse", ["n", "p"])
def test_approach_takes_the_worse_branch_and_the_least_current(monkeypatch, worse):
    # margins by branch and current, with the worse branch swapped between the cases
    table = {("n", 1.0): 40.0, ("p", 1.0): 50.0, ("n", 10.0): 20.0, ("p", 10.0): 30.0,
             ("n", 50.0): 35.0, ("p", 50.0): 45.0}
    if worse == "p":
        table = {(("p" if branch == "n" else "n"), current): value for (branch, current), value in table.items()}
    monkeypatch.setattr(sizing, "approach_point", lambda m, corner, vb, current, branch: (branch, round(current * 1e6, 6)))
    monkeypatch.setattr(sizing, "phase_margin", lambda gain_at: (gain_at(0.0), 0.0))
    monkeypatch.setattr(sizing, "approach_gain", lambda first, point, *rest: table[point])
    found = sizing.approach_margins(None, corner("tt"), None, 0.5, 1e-12, 1e-15, 0.9)
    assert found == {1.0: 40.0, 10.0: 20.0, 50.0: 35.0}
    assert min(found, key=found.get) == 10.0


def test_approach_margin_of_the_fixed_sizes_is_finite(point):
    b = budget.build(point, cin_ff=20.0)
    result = sizing.evaluate(point, start_sizes(), corner("tt"), b, 1.1e-12, 1.0)
    assert set(result.approach_margin) == set(sizing.APPROACH_UA)
    assert all(-180 < value < 180 for value in result.approach_margin.values())
    check = next(c for c in result.checks if c.name == "approach_margin")
    assert check.value == min(result.approach_margin.values())


def test_output_device_that_cannot_carry_the_current_fails(point):
    m = start_devices(MCN=(0.42, 1.0))
    with pytest.raises(sizing.SizingError, match="MCN cannot carry 1e\\+06 uA"):
        sizing.approach_point(m, corner("ss_cold"), 0.9, 1.0, "n")


# currents

def test_summing_node_charge_hand_value(point):
    # 720 + 300 + 25 + 5 fF a side, trip point 0.2 V above VCM, 40 MHz: each side out to VCM through
    # ckx and back from the supply through SAZ, 2 x 2 x 1.05 pF x 0.2 V x 40 MHz = 33.6 uA
    first = type("First", (), {"trip": 1.1})
    assert sizing.charge_current(point, first, 300.0, 5.0) == pytest.approx(33.6e-6, rel=1e-9)
    below = type("First", (), {"trip": 0.7})
    assert sizing.charge_current(point, below, 300.0, 5.0) == pytest.approx(33.6e-6, rel=1e-9)


def test_drivers_hand_value(point):
    cells = sizing.switches(10.0)
    # SI twice and SO on ck1b; SF, SX, SAZ and the three decision lines once each, both sides,
    # gate area at 8.5 fF/um2 and 1.2 fF of junction a line, charged to 1.8 V at 40 MHz
    area = 2 * (2 * 20.0 * 0.15 + 4.0 * 0.15) + 2 * (8.0 * 0.15) + 2 * (20.0 * 0.15) + 2 * (1.68 * 0.15)
    area += 3 * 2 * (8.0 * 0.15)
    expected = (area * 8.5 + 7 * 1.2) * 1e-15 * 1.8 * 40e6
    assert sizing.drivers_current(point, cells) == pytest.approx(expected, rel=1e-9)


def test_ck1_current_counts_the_loads_into_their_holds(point):
    b = budget.build(point, cin_ff=20.0)
    tt = corner("tt")
    sizes = start_sizes()
    m = sizing.devices_of(sizes)
    result = sizing.evaluate(point, sizes, tt, b, 1.1e-12, 1.0)
    loads = m["MN4"].current(tt, 0.9, tt.vdd) + m["MP3"].current(tt, tt.vdd - 0.9, tt.vdd)
    expected = 2 * result.first.current + 2 * loads + point.amplifier["iref_ua"] * 1e-6
    assert result.ck1_ua == pytest.approx(expected * 1e6, rel=1e-9)


def test_injection_of_a_transmission_gate_hand_value():
    # each SAZ device gives half its channel-charge spread, each dummy all of its own
    def spread(w, l):
        return 8.5e-15 * 5e-3 * math.sqrt(w * l)
    per_node = math.sqrt((0.5 * spread(0.84, 0.15)) ** 2 + (0.5 * spread(1.68, 0.15)) ** 2
                         + spread(0.42, 0.15) ** 2 + spread(0.84, 0.15) ** 2)
    found = sizing.injection_sigma_mv(sizing.SAZ, sizing.SAZ_DUMMY, 360.0)
    assert found == pytest.approx(math.sqrt(2) * per_node / 360e-15 * 1e3, rel=1e-9)
    single = sizing.injection_sigma_mv(sizing.SAZ["n"], sizing.SAZ_DUMMY["n"], 360.0)
    assert found > single


@pytest.mark.parametrize("candidate, kind", [("vcm", "pfet_01v8"), ("vcm_lvt", "pfet_01v8_lvt")])
def test_candidate_sets_the_load_flavour(candidate, kind):
    text = open("designs/mdac15.toml").read()
    # the design point's own sizes are drawn for its candidate, so they go with it
    text = text[: text.index("[sizes]")] if "[sizes]" in text else text
    text = re.sub(r'(?m)^second_stage_bias = "\w+"', f'second_stage_bias = "{candidate}"', text)
    d = design.parse(text)
    sizes = sizing.starting_sizes(d)
    assert sizing.kind_of(sizes, "MP3") == kind
    if kind.endswith("lvt"):
        assert sizes["MP3"]["l"] >= 0.35


# SAZ

def test_saz_window_is_the_shortest_of_the_design_and_the_clock_source(point):
    # design leads 4.5 and 0.3 ns, clock source at least 3.5 and at most 1.0 ns
    assert sizing.saz_window_ns(point) == pytest.approx(2.5)


def test_saz_settling_hand_value(point):
    first = type("First", (), {"trip": 1.1, "cin_ff": 300.0})
    saz = {"n": {"w": 4.0, "l": 0.15}, "p": {"w": 8.0, "l": 0.15}}
    tt = corner("tt")
    tau, count = sizing.saz_settling(point, saz, tt, first, 5.0)
    gate = sizing.switch_resistance(tt, devices.Mos("nfet_01v8", 4.0, 0.15), devices.Mos("pfet_01v8", 8.0, 0.15), 1.1)
    assert tau == pytest.approx(gate * 1050e-15 * 1e9, rel=1e-9)
    assert count == pytest.approx(2.5 / tau, rel=1e-9)


@pytest.mark.parametrize("offset, passed", [(0.01, True), (-0.01, False)])
def test_saz_settling_just_past_its_limit(point, offset, passed):
    limit, sense, unit = sizing.limits(point, budget.build(point))["saz_settling"]
    assert (limit, sense) == (sizing.SAZ_TIME_CONSTANTS, "min")
    assert sizing.check("saz_settling", "tt", limit + offset, limit, sense, unit).passed == passed


def test_saz_is_sized_for_the_slowest_corner(point):
    corners = devices.corners()
    firsts = [type("First", (), {"trip": trip, "cin_ff": 20.0}) for trip in (0.95, 0.9, 0.77, 1.0, 1.22)]
    saz, dummy = sizing.size_saz(point, corners, firsts, 5.0)
    counts = [sizing.saz_settling(point, saz, c, f, 5.0)[1] for c, f in zip(corners, firsts)]
    assert min(counts) >= sizing.SAZ_TIME_CONSTANTS
    narrower = {"n": {"w": saz["n"]["w"] / 1.25, "l": 0.15}, "p": {"w": saz["p"]["w"] / 1.25, "l": 0.15}}
    assert min(sizing.saz_settling(point, narrower, c, f, 5.0)[1]
               for c, f in zip(corners, firsts)) < sizing.SAZ_TIME_CONSTANTS
    assert dummy["n"]["w"] == pytest.approx(max(0.42, round(saz["n"]["w"] / 2, 2)))
    assert dummy["p"]["w"] == pytest.approx(round(saz["p"]["w"] / 2, 2))


# the table model's switch against ngspice

@pytest.mark.xfail(strict=True, reason=(
    "the gm/ID tables are swept with source and body joined, so the table model leaves out the body effect "
    "of a switch whose source sits at VCM (doc/scripts/switch_resistance.md gives 14 kohm in ngspice against "
    "1.82 kohm for a 10/20 um gate at ss_cold), and the sampling_tau and saz_settling checks are optimistic"))
def test_switch_resistance_matches_ngspice(tmp_path):
    from echo_deadband import ngspice, predict
    table = predict.corner_table()["ss_cold"]
    lines = ["* transmission gate at VCM", *predict.model_header(table), f".temp {table['temp']}",
             f"Vdd vdd 0 {table['vdd']}", "Vs s 0 0.9", "Vd d s 0.01",
             "Xn d vdd s 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1",
             "Xp d 0 s vdd sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=1",
             ".control", "op", "let r_ohm = 0.01 / (-i(vd))", "print r_ohm", "echo gate done", ".endc", ".end"]
    measured = ngspice.run(tmp_path / "gate", "\n".join(lines) + "\n", names=["r_ohm"], done="gate done")
    model = sizing.switch_resistance(corner("ss_cold"), devices.Mos("nfet_01v8", 10.0, 0.15),
                                     devices.Mos("pfet_01v8", 20.0, 0.15), 0.9)
    assert model == pytest.approx(measured.figures["r_ohm"], rel=0.3)


def test_design_sizes_take_the_place_of_the_starting_sizes(point):
    start = sizing.START[point.amplifier["second_stage_bias"]]
    chosen = {key: (round(w * 1.5, 2), l) for key, (w, l) in start.items()}
    d = dataclasses.replace(point, sizes=chosen)
    sizes = sizing.starting_sizes(d)
    assert {key: (value["w"], value["l"]) for key, value in sizes.items()} == chosen
    assert sizing.starting_sizes(dataclasses.replace(point, sizes=None))["MN1"]["w"] == start["MN1"][0]
