import math

import pytest

from echo_deadband import budget, design, search, sizing

FAST = "tests/cases/fast_stage.toml"
BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="module")
def fast():
    return design.load(FAST)


def test_second_point_is_read_with_its_own_spec(fast):
    assert fast.stage["bits"] == 8 and fast.stage["fs_hz"] == 60e6
    assert fast.spec == {"residue_error_mv": 7.8, "ringing_mv": 3.9, "dc_gain_db": 54.0, "static_current_ua": 400.0,
                         "input_noise_uv": 1000.0}
    assert fast.locked is None


def test_second_point_budget_against_hand_values(fast):
    b = budget.build(fast)
    # T/2 - T_nonoverlap = 8.333 - 1 ns, settled to 9 bits
    assert b.t_amplify_ns == pytest.approx(25 / 3 - 1)
    assert b.tau_ns == pytest.approx((25 / 3 - 1) / (9 * math.log(2)), rel=1e-9)
    assert b.tau_ns == pytest.approx(1.1755, abs=1e-4)
    assert b.gain_floor == 512
    assert b.sampled_uv[27.0] == pytest.approx(1e6 * math.sqrt(2 * BOLTZMANN * 300.15 / 360e-15), rel=1e-6)
    assert b.sampled_uv[27.0] == pytest.approx(151.7, abs=0.1)
    assert b.beta == pytest.approx(180 / (180 + 180 + 25))
    assert (b.stability_left_ff, b.stability_right_ff, b.stability_holds) == (460.0, 360.0, True)
    assert 10 ** (b.gain_target_db / 20) == pytest.approx(1 / (b.beta * 1.4e-3), rel=0.01)
    assert b.residue_mv <= fast.spec["residue_error_mv"] * (1 + 1e-9)


def test_second_point_is_sized_at_every_corner(fast):
    sized = sizing.solve(fast)
    assert sized["budget"]["tau_ns"] == pytest.approx(1.1755, abs=1e-4)
    for name, point in sized["corners"].items():
        assert point["supply_ua"] is not None, name
    limit = next(check for check in sized["checks"] if check["name"] == "static_current")["limit"]
    assert limit == 400.0


@pytest.mark.parametrize("path, expected", [
    ("designs/mdac15.toml", {"residue_error": 1.95, "ringing": 0.977, "static_current": 240.0}),
    (FAST, {"residue_error": 7.8, "ringing": 3.9, "static_current": 400.0}),
])
def test_search_scores_against_the_design_spec(path, expected):
    assert search.limits_of(design.load(path)) == expected
