import math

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


# each check just past its limit

@pytest.mark.parametrize("name", ["static_current", "turn_on", "rest_current", "phase_margin", "random_terms",
                                  "cm_phase_margin", "gain", "deadzone", "offset_term", "sampling_tau"])
def test_check_just_past_its_limit(point, name):
    limit, sense, unit = sizing.limits(point, budget.build(point, cin_ff=20.0))[name]
    inside, outside = (0.999, 1.001) if sense == "max" else (1.001, 0.999)
    assert sizing.check(name, "tt", limit * inside, limit, sense, unit).passed
    assert not sizing.check(name, "tt", limit * outside, limit, sense, unit).passed


def test_static_current_limit_is_the_specification_row(point):
    assert sizing.limits(point, budget.build(point))["static_current"][0] == 240.0


def test_unmeasured_value_fails():
    assert not sizing.check("rest_current", "tt", None, 50.0, "min", "nA").passed
    assert not sizing.check("deadzone", "tt", math.nan, 0.35, "max", "mV").passed


# worst over corners, both orders

def test_worst_of_a_maximum_in_both_orders():
    a = sizing.check("static_current", "ss_cold", 200.0, 240.0, "max", "uA")
    b = sizing.check("static_current", "ff_hot", 260.0, 240.0, "max", "uA")
    assert sizing.worst([a, b], "static_current").corner == "ff_hot"
    assert sizing.worst([b, a], "static_current").corner == "ff_hot"


def test_worst_of_a_minimum_in_both_orders():
    a = sizing.check("phase_margin", "tt", 70.0, 60.0, "min", "deg")
    b = sizing.check("phase_margin", "ff_hot", 40.0, 60.0, "min", "deg")
    assert sizing.worst([a, b], "phase_margin").corner == "ff_hot"
    assert sizing.worst([b, a], "phase_margin").corner == "ff_hot"


def test_worst_of_an_unknown_check_fails():
    with pytest.raises(sizing.SizingError):
        sizing.worst([], "phase_margin")


# bias points

def test_load_that_always_wins_sits_at_its_rail():
    sizes = {key: {"w": w, "l": l} for key, (w, l) in sizing.START.items()}
    m = sizing.devices_of(sizes)
    tt = corner("tt")
    vcp, vcn = sizing.second_stage(m, tt, 0.0, 0.9)
    assert vcp > tt.vdd - 0.1 and vcn > tt.vdd - 0.1
    vcp, vcn = sizing.second_stage(m, tt, tt.vdd, 0.9)
    assert vcp < 0.1 and vcn < 0.1


def test_rest_point_balances_the_output(point):
    sizes = {key: {"w": w, "l": l} for key, (w, l) in sizing.START.items()}
    m = sizing.devices_of(sizes)
    tt = corner("tt")
    rest = sizing.rest_point(m, tt, 0.9, 0.9)
    up, down = sizing.output_currents(m, tt, rest.vcp, rest.vcn, 0.9)
    assert up == pytest.approx(down, rel=1e-3)
    assert rest.g > 0


def test_first_stage_self_bias_carries_the_tail(point):
    sizes = {key: {"w": w, "l": l} for key, (w, l) in sizing.START.items()}
    m = sizing.devices_of(sizes)
    tt = corner("tt")
    first = sizing.first_stage(m, tt, 10e-6)
    tail = m["MT"].current(tt, first.vbn, first.tail)
    assert 2 * first.current == pytest.approx(tail, rel=1e-3)
    assert m["MP1"].current(tt, first.xr - first.trip, first.xr - first.trip) == pytest.approx(first.current, rel=1e-2)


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


# the drawn sizes

def test_capacitors_match_the_design_file(result, point):
    caps = point.capacitors
    assert result["drawn"]["cs_ff"] == pytest.approx(caps["cs_ff"], rel=0.01)
    assert result["drawn"]["cf_ff"] == pytest.approx(caps["cf_ff"], rel=0.01)
    assert result["drawn"]["cc_ff"] == pytest.approx(caps["cc_ff"], rel=0.01)


def test_every_finger_is_drawable(result):
    for cell in circuit.build(result):
        for device in cell.devices:
            if device.is_mos:
                assert device.w / device.nf >= sizing.W_MIN - 1e-9, device.name
                if device.nf > 1:
                    assert device.w / device.nf >= sizing.FINGER_MIN - 0.01, device.name
                if device.kind.endswith("g5v0d10v5"):
                    assert device.l >= 0.5, device.name


def test_tail_mirrors_the_reference(result):
    amp = result["cells"]["ringamp"]
    ratio = round(100.0 / 10.0)
    assert amp["MT"]["w"] / amp["MB"]["w"] == pytest.approx(ratio, rel=0.02)
    assert amp["MT"]["l"] == amp["MB"]["l"]


def test_every_corner_is_reported(result):
    assert set(result["corners"]) == {"tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"}
    names = {c["name"] for c in result["checks"]}
    assert {"static_current", "turn_on", "tail_headroom", "rest_current", "phase_margin", "gain",
            "deadzone", "sampling_tau"} <= names
    assert result["failed"] == sorted({c["name"] for c in result["checks"] if not c["passed"]})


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
