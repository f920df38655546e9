import math

import pytest

from echo_deadband import budget, design


@pytest.fixture(scope="module")
def point():
    return design.load("designs/mdac15.toml")


# hand values at the design point

def test_settling_time_constant_hand_value(point):
    # (25/2 - 1) ns / (11 ln2) = 11.5 / 7.6246
    b = budget.build(point)
    assert b.tau_ns == pytest.approx(1.5083, abs=5e-4)


def test_settled_accuracy_hand_value():
    # 11.5 ns at tau 1.508 ns leaves exp(-7.625) of the step, 2^-11
    assert budget.settling_error(11.5, 1.5083) == pytest.approx(4.88e-4, rel=2e-3)
    assert budget.settling_error(11.5, 1.5083) == pytest.approx(math.exp(-11.5 / 1.5083), rel=1e-9)


def test_gain_floor_hand_value(point):
    b = budget.build(point)
    assert b.gain_floor == 2048
    assert b.gain_floor_db == pytest.approx(66.23, abs=0.01)


def test_sampled_noise_hand_values(point):
    b = budget.build(point)
    # sqrt(2 k 300.15 / 720f) and sqrt(2 k 358.15 / 720f)
    assert b.sampled_uv[27.0] == pytest.approx(107.3, abs=0.2)
    assert b.sampled_uv[85.0] == pytest.approx(117.2, abs=0.2)


def test_wide_first_stage_raises_the_sampled_noise(point):
    # 360 + 360 fF with 330 fF of first-stage gate and 25 fF of wiring: 1.075 pF a side,
    # sqrt(2 k T 1.075p) / 720f
    b = budget.build(point, cin_ff=330.0)
    assert b.node_sampled_uv[27.0] == pytest.approx(131.1, abs=0.2)
    assert b.node_sampled_uv[85.0] == pytest.approx(143.2, abs=0.2)
    # the amplifier gets what is left of the 250 uV row in power
    assert b.amplifier_uv_allowed[85.0] == pytest.approx(math.sqrt(250.0 ** 2 - 143.2 ** 2), abs=0.3)
    assert b.amplifier_uv_allowed[27.0] > b.amplifier_uv_allowed[85.0]
    # the plain kT/C of the hand values stays
    assert b.sampled_uv[27.0] == pytest.approx(107.3, abs=0.2)


def test_node_smaller_than_its_capacitors_fails():
    with pytest.raises(budget.BudgetError):
        budget.node_sampled_noise(360e-15, 360e-15, 700e-15, 27.0)


def test_stability_hand_value(point):
    b = budget.build(point)
    assert b.stability_holds
    assert (b.stability_left_ff, b.stability_right_ff) == (920.0, 720.0)


def test_feedback_factor_hand_value(point):
    # 360 / (360 + 360 + 38 + 25) = 0.4598
    b = budget.build(point, cin_ff=38.0)
    assert b.beta == pytest.approx(360 / 783, rel=1e-9)
    assert b.beta == pytest.approx(0.4598, abs=1e-4)


def test_gain_target_near_76_db(point):
    # 1 V over 0.35 mV less one, over 0.4598
    b = budget.build(point, cin_ff=38.0)
    assert b.gain_target == pytest.approx((1 / 0.35e-3 - 1) / 0.4598, rel=1e-3)
    assert b.gain_target_db == pytest.approx(75.9, abs=0.1)


def test_offset_gain_matches_worked_example():
    # 5 mV a side, 0.5 mV at the output in the worst of 40, beta 0.46: A1 about 70
    sigma_out = 0.5 / 2.25
    a1 = math.sqrt(2) * 5.0 / (0.46 * sigma_out)
    assert a1 == pytest.approx(69.2, abs=0.2)
    assert budget.residual_offset(5.0, a1, 0.46) == pytest.approx(sigma_out, rel=1e-9)


def test_cap_ratio_term_hand_value():
    # 0.0047 / sqrt(180 um2) times the 0.75 V largest |Vin - D Vref|
    assert budget.cap_ratio_sigma(0.0047, 360.0, 0.75) * 1e3 == pytest.approx(0.2627, abs=1e-3)


def test_injection_term_matches_review_case():
    # 135 aC a node on 360 fF of Cf, both nodes: about 0.53 mV
    assert budget.injection_sigma(135e-18, 360e-15) * 1e3 == pytest.approx(0.530, abs=0.005)


def test_residue_budget_adds_up(point):
    b = budget.build(point, cin_ff=38.0)
    assert b.systematic_mv == pytest.approx(1.0)
    assert b.random_mv == pytest.approx(0.95, rel=1e-6)
    assert b.residue_mv == pytest.approx(1.95, rel=1e-6)


def test_random_terms_hand_value(point):
    # A1 of 50 and 38 fF of input: beta = 360 / 783 = 0.4598
    # capacitor ratio 0.0047 / sqrt(180) x 0.75 V = 0.2627 mV, injection sqrt(2) x 0.05 / 0.4598 = 0.1538 mV,
    # offset sqrt(2) x 5 / (50 x 0.4598) = 0.3076 mV, in power at 2.25 sigma: 0.9737 mV
    b = budget.build(point, cin_ff=38.0, first_gain=50.0)
    assert b.cap_ratio_mv == pytest.approx(0.2627, abs=1e-4)
    assert b.injection_mv == pytest.approx(0.1538, abs=1e-4)
    assert b.offset_mv == pytest.approx(0.3076, abs=1e-4)
    assert b.random_mv == pytest.approx(0.9737, abs=1e-3)


def test_sampling_time_constant_hand_value(point):
    # 7 ns window, a 4 V output step to 0.1 mV: 7 / ln(40000)
    b = budget.build(point)
    assert b.sampling_window_ns == pytest.approx(7.0)
    assert b.sampling_tau_ns == pytest.approx(7.0 / math.log(4e4), rel=1e-6)
    assert budget.sampling_time_constant(500.0, 360e-15, 250.0, 720e-15) == pytest.approx(0.36e-9)


# just past each limit

def test_stability_just_past():
    assert budget.stability(200.0, 520.1, 360.0)[0]
    assert not budget.stability(200.0, 520.0, 360.0)[0]
    assert not budget.stability(200.0, 519.9, 360.0)[0]


def test_deadzone_condition_just_past():
    assert budget.deadzone_condition(0.84, -0.85, 0.1101, 1.8)
    assert not budget.deadzone_condition(0.84, -0.85, 0.1099, 1.8)


def test_output_margins_hand_values():
    # VDD 1.71 V, VTHN 0.971 V, VTHP 1.097 V, vcp 0.612 V, vcn 0.953 V: the sum clears VDD by
    # 17 mV while MCP sits 1 mV past its threshold
    for vthp in (1.097, -1.097):
        total, mcn, mcp = budget.output_margins(0.971, vthp, 0.612, 0.953, 1.71)
        assert total == pytest.approx(0.017, abs=1e-9)
        assert mcn == pytest.approx(0.018, abs=1e-9)
        assert mcp == pytest.approx(-0.001, abs=1e-9)
        assert total == pytest.approx(mcn + mcp, abs=1e-12)


def test_gain_error_just_past_share():
    beta = 0.46
    gain = budget.gain_for_error(1.0, 0.35e-3, beta)
    assert budget.gain_error(1.0, gain * 1.001, beta) < 0.35e-3
    assert budget.gain_error(1.0, gain * 0.999, beta) > 0.35e-3


def test_settling_just_past_bound():
    tau = budget.settling_time_constant(25.0, 1.0, 10)
    assert budget.settling_error(11.5, tau * 0.999) < 2.0 ** -11
    assert budget.settling_error(11.5, tau * 1.001) > 2.0 ** -11


def test_deadzone_width_just_past():
    bound = budget.deadzone_width_bound(0.35, 0.46)
    assert bound / 0.46 * 1.001 > 0.35
    assert (bound * 0.999) / 0.46 < 0.35


def test_noise_allowance_just_past():
    assert budget.amplifier_noise_allowed(250.0, 249.9) > 0
    assert budget.amplifier_noise_allowed(250.0, 250.1) == 0.0


def test_random_share_exhausted_fails(point):
    raw = open("designs/mdac15.toml").read().replace("saz_injection_mv = 0.05", "saz_injection_mv = 0.5")
    with pytest.raises(budget.BudgetError, match="use up the random share"):
        budget.build(design.parse(raw))


# bad input

def test_settling_needs_two_values():
    with pytest.raises(budget.BudgetError):
        budget.settling(t=1.0)
    with pytest.raises(budget.BudgetError):
        budget.settling(t=1.0, tau=1.0, bits=1.0)
    with pytest.raises(budget.BudgetError):
        budget.settling(t=-1.0, bits=11)


def test_feedback_factor_rejects_nonsense():
    with pytest.raises(budget.BudgetError):
        budget.feedback_factor(0.0, 360.0, 0.0, 0.0)
    with pytest.raises(budget.BudgetError):
        budget.feedback_factor(360.0, 360.0, -1.0, 0.0)


def test_settling_target_is_met_when_the_next_stage_samples(point):
    # 10.5 ns to settle 1 V to 0.2 mV: 10.5 / ln(5000)
    b = budget.build(point)
    assert b.tau_target_ns == pytest.approx(10.5 / math.log(5000), rel=1e-6)
    assert budget.settling_error(10.5, b.tau_target_ns) == pytest.approx(0.2e-3, rel=1e-6)
