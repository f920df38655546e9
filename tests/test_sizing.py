import pytest

from echo_deadband import circuit, design, sizing


@pytest.fixture(scope="module")
def result():
    return sizing.solve(design.load("designs/mdac15.toml"))


def test_capacitors_match_the_design_file(result):
    caps = design.load("designs/mdac15.toml").capacitors
    assert result["drawn"]["cs_ff"] == pytest.approx(caps["cs_ff"], rel=0.01)
    assert result["drawn"]["cf_ff"] == pytest.approx(caps["cf_ff"], rel=0.01)
    assert result["drawn"]["cc_ff"] == pytest.approx(caps["cc_ff"], rel=0.01)


def test_every_finger_is_drawable(result):
    for cell in circuit.build(result):
        for device in cell.devices:
            if device.is_mos:
                assert device.w / device.nf >= sizing.W_MIN - 1e-9, device.name
                assert device.l >= 0.15 and device.nf >= 1
                if device.kind.endswith("g5v0d10v5"):
                    assert device.l >= 0.5, device.name


def test_tail_mirrors_the_reference(result):
    amp = result["cells"]["ringamp"]
    assert amp["MT"]["w"] / amp["MB"]["w"] == pytest.approx(result["bias"]["tail_ratio"], rel=0.02)
    assert amp["MT"]["l"] == amp["MB"]["l"]


def test_feedback_factor_uses_the_sized_input(result):
    b = result["budget"]
    assert b["cin_ff"] == result["drawn"]["cin_ff"]
    assert b["beta"] == pytest.approx(360 / (720 + b["cin_ff"] + 25.0), rel=1e-9)


def test_sides_are_mirror_images(result):
    # device names are upper case but for the side letter
    for cell in circuit.build(result):
        sided = {d.name: d for d in cell.devices if d.side}
        for name, device in sided.items():
            twin = sided[name.replace(device.side, circuit.other(device.side), 1)]
            assert (twin.w, twin.l, twin.nf, twin.kind) == (device.w, device.l, device.nf, device.kind)
