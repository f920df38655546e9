import pytest

from echo_deadband import ngspice

DIVIDER = """* divider
V1 a 0 1.8
R1 a b 1k
R2 b 0 2k
.control
op
let vb = v(b)
print vb
echo "divider done"
.endc
.end
"""


def test_a_run_reads_its_figures(tmp_path):
    result = ngspice.run(tmp_path / "run", DIVIDER, names=["vb"], done="divider done")
    assert result.figures["vb"] == pytest.approx(1.2, rel=1e-6)
    assert (tmp_path / "run" / ngspice.LOG).read_text() == result.log
    assert "num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()


def test_each_run_starts_in_an_empty_folder(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "stale.txt").write_text("left over")
    ngspice.run(folder, DIVIDER, names=["vb"], files={"extra.txt": "x"})
    assert sorted(path.name for path in folder.iterdir()) == sorted(
        [".spiceinit", ngspice.DECK, ngspice.LOG, "extra.txt"])


def test_a_missing_figure_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="no line 'va = number'"):
        ngspice.run(tmp_path / "run", DIVIDER, names=["vb", "va"])


def test_a_run_that_stops_early_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="stopped before printing"):
        ngspice.run(tmp_path / "run", DIVIDER.replace('echo "divider done"\n', ""), done="divider done")


def test_an_error_in_the_log_fails(tmp_path):
    deck = DIVIDER.replace("let vb = v(b)", "let vb = v(b)\nlet broken = v(nosuchnode)")
    with pytest.raises(ngspice.NgspiceError, match="reported"):
        ngspice.run(tmp_path / "run", deck, names=["vb"])
    result = ngspice.run(tmp_path / "again", deck, names=["vb"], faults_allowed=True)
    assert result.figures["vb"] == pytest.approx(1.2, rel=1e-6)


def test_a_broken_deck_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run(tmp_path / "run", "* broken deck\nX1 a b nosuchcell\n.end\n")


def test_a_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.NgspiceError, match="not on PATH"):
        ngspice.run(tmp_path / "run", DIVIDER)


@pytest.mark.parametrize("text", ["vb = 1.2.5\n", "vb =\n", "vb = nan\n", "vb = failed\n", "vb = 1\nvb = 2\n"],
                         ids=["garbled", "empty", "nan", "word", "twice"])
def test_garbled_figures_fail(text):
    with pytest.raises(ngspice.NgspiceError, match="vb"):
        ngspice.figures(text, ["vb"])


def test_figures_ignore_other_lines():
    text = "Circuit: x\nvb = 1.25e+00\nnoise\nvc   =  3.0e-01 from= 1e-09\n"
    assert ngspice.figures(text, ["vb", "vc"]) == {"vb": 1.25, "vc": 0.3}
