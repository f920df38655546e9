import json
import stat
import sys
from pathlib import Path

import klayout.db as db
import pytest

from echo_deadband import cli, layout
from echo_deadband.layout import magic, tech
from echo_deadband.layout.geometry import LayoutError, centroid
from echo_deadband.layout.magic import DeviceSpec



@pytest.fixture(scope="module")
def built(cells_json, tmp_path_factory):
    work, gds = tmp_path_factory.mktemp("layout"), tmp_path_factory.mktemp("gds")
    paths = layout.build(cells_json, work, gds)
    return json.loads((work / "layout.json").read_text()), paths, json.loads(cells_json.read_text())


def mirrored(placements, partners):
    """Every side item and its partner: same row, opposite x, opposite orientation."""
    for first, second in partners.items():
        x1, y1, flip1 = placements[first][:3]
        x2, y2, flip2 = placements[second][:3]
        if abs(x1 + x2) > 1e-6 or abs(y1 - y2) > 1e-6 or flip1 == flip2:
            return False
    return True


def test_mirror_check_catches_an_asymmetric_pair():
    placements = {"MN2p": (-5.0, 1.0, False), "MN2n": (5.0, 1.0, True), "MP2p": (-4.0, 9.0, False),
                  "MP2n": (4.5, 9.0, True)}
    assert mirrored(placements, {"MN2p": "MN2n"})
    assert not mirrored(placements, {"MP2p": "MP2n"})


# the built layout

def test_every_cell_is_mirror_symmetric(built):
    summary, _, _ = built
    for name, cell in summary.items():
        assert cell["partners"], name
        assert mirrored(cell["placements"], cell["partners"]), name


def test_shared_items_sit_on_the_axis(built):
    summary, _, _ = built
    assert summary["ringamp"]["placements"]["MN1p+MN1n"][0] == pytest.approx(0.0)
    assert summary["mdac15"]["placements"]["XAMP"][0] == pytest.approx(0.0)
    assert summary["mdac15"]["placements"]["XCM"][0] == pytest.approx(0.0)


def test_arrays_are_common_centroid(built):
    summary, _, _ = built
    arrays = summary["mdac15"]["arrays"]
    assert arrays
    for grid in arrays.values():
        assert centroid(grid, "A") == pytest.approx(centroid(grid, "B"))


def test_every_port_is_labelled_on_metal_in_the_top_cell(built):
    _, paths, cells = built
    for cell in cells:
        source = db.Layout()
        source.read(str(paths[cell["name"]]))
        top = source.cell(cell["name"])
        texts = {}
        for name, (layer, purpose) in tech.LABELS.items():
            metal = db.Region(top.begin_shapes_rec(source.layer(*tech.LAYERS[name])))
            for shape in top.shapes(source.layer(layer, purpose)).each(db.Shapes.STexts):
                point = shape.text.trans.disp
                if metal.interacting(db.Region(db.Box(point, point).enlarged(1))).count():
                    texts.setdefault(shape.text.string, True)
        assert sorted(texts) == sorted(port for port, _ in cell["ports"]), cell["name"]


# failures stop the build before any GDS is written

FAKE_MAGIC = """#!{python}
import re, sys
script = open(sys.argv[-1]).read()
paths = re.findall(r"\\s(/\\S+\\.gds)\\}}", script)
mode = "{mode}"
if mode == "crash":
    print("segmentation fault", file=sys.stderr)
    sys.exit(1)
for path in paths[1:]:
    open(path, "wb").write(b"not empty")
print("DEVICES DONE")
"""


def _fake_magic(folder, mode):
    path = folder / f"magic_{mode}"
    path.write_text(FAKE_MAGIC.format(python=sys.executable, mode=mode))
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    rc = tmp_path / "pdk" / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    rc.parent.mkdir(parents=True)
    rc.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))


SPECS = [DeviceSpec("nfet_01v8", 1.0, 0.15), DeviceSpec("pfet_01v8", 2.0, 0.15, 2)]


def test_failed_magic_run_is_an_error(tmp_path, fake_kit):
    with pytest.raises(LayoutError, match="Magic failed"):
        magic.generate(SPECS, tmp_path / "devices", command=_fake_magic(tmp_path, "crash"))


def test_missing_device_gds_is_an_error(tmp_path, fake_kit):
    with pytest.raises(LayoutError, match="1 of 2 missing"):
        magic.generate(SPECS, tmp_path / "devices", command=_fake_magic(tmp_path, "partial"))


def test_failed_magic_leaves_no_layout(cells_json, tmp_path, fake_kit, monkeypatch):
    gds = tmp_path / "gds"
    gds.mkdir()
    for name in ("ringamp", "cmfb", "mdac15"):
        (gds / f"{name}.gds").write_bytes(b"stale")
    monkeypatch.setattr(magic, "COMMAND", _fake_magic(tmp_path, "partial"))
    with pytest.raises(LayoutError, match="missing"):
        layout.build(cells_json, tmp_path / "work", gds)
    assert not list(gds.glob("*.gds"))


def test_layout_command_reports_the_error(cells_json, tmp_path, fake_kit, monkeypatch, capsys):
    monkeypatch.setattr(magic, "COMMAND", _fake_magic(tmp_path, "crash"))
    folder = cells_json.parent.parent
    assert cli.main(["--build", str(folder), "layout"]) == 2
    assert "Magic failed on the device cells" in capsys.readouterr().err
