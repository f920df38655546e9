import json
import re
from pathlib import Path

import pytest

from echo_deadband import cli

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    assert cli.main(["size", "--build", str(build)]) == 0
    return build


def test_options_after_the_command(sized):
    assert (sized / "mdac15" / "sizing.json").is_file()
    assert (sized / "reports" / "mdac15" / "sizing.md").is_file()


def test_size_prints_the_budget_and_the_failing_checks(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "size"]) == 0
    out = capsys.readouterr().out
    sizing = json.loads((tmp_path / "mdac15" / "sizing.json").read_text())
    assert "settling time constant  1.508 ns" in out
    assert "gain floor              2048 (66.2 dB)" in out
    assert "107.3 uV at 27 C, 117.2 uV at 85 C" in out
    assert "Cc + CLA = 920 fF > 2 C1 = 720 fF holds" in out
    failed = [c for c in sizing["checks"] if not c["passed"]]
    assert f"{len(failed)} of {len(sizing['checks'])} sizing checks fail:" in out or not failed
    for check in failed:
        assert any(line.split()[:2] == [check["name"], check["corner"]] for line in out.splitlines()), check


def test_check_lines_when_every_check_passes():
    assert cli.check_lines({"checks": [{"passed": True}]}) == ["every sizing check passes at every corner"]


def test_run_from_another_folder(sized, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert cli.repository_root() == ROOT
    assert cli.main(["cells", "--build", str(sized)]) == 0
    assert (sized / "mdac15" / "cells.json").is_file()
    # a relative path the user gives is taken from where the command runs
    assert cli.main(["--build", "here", "size"]) == 0
    assert (tmp_path / "here" / "mdac15" / "sizing.json").is_file()
    assert Path.cwd() == tmp_path


def test_root_is_found_from_a_subfolder():
    assert cli.repository_root(ROOT / "echo_deadband" / "templates") == ROOT


@pytest.mark.parametrize("command", ["cells", "benches"])
def test_a_step_before_size_says_to_run_size(tmp_path, capsys, command):
    assert cli.main(["--build", str(tmp_path), command]) == 2
    assert re.search(r"run `?echo-deadband size`? first", capsys.readouterr().err)


@pytest.mark.parametrize("command", ["views", "layout"])
def test_a_step_before_cells_says_to_run_cells(tmp_path, capsys, command):
    assert cli.main(["--build", str(tmp_path), command]) == 2
    assert "run `echo-deadband size` and `echo-deadband cells` first" in capsys.readouterr().err


def test_a_garbled_sizing_fails(tmp_path, capsys):
    (tmp_path / "mdac15").mkdir()
    (tmp_path / "mdac15" / "sizing.json").write_text("{ not json")
    assert cli.main(["--build", str(tmp_path), "cells"]) == 2
    assert "not readable JSON" in capsys.readouterr().err


def test_a_type_error_names_the_design_file(tmp_path, capsys):
    path = tmp_path / "typed.toml"
    path.write_text((ROOT / "designs" / "mdac15.toml").read_text().replace("vdd = 1.8", 'vdd = "high"'))
    assert cli.main(["size", "--design", str(path), "--build", str(tmp_path)]) == 2
    assert f"{path}: [stage] vdd must be a number" in capsys.readouterr().err


@pytest.mark.parametrize("command, options", [
    ([], ["--design", "--build"]),
    (["size"], ["--design", "--build", "--rounds", "--commit"]),
    (["gmid"], ["--tables"]),
    (["predict"], ["--report", "--pending", "--jobs", "--commit"]),
])
def test_every_option_has_help_with_its_default(capsys, command, options):
    with pytest.raises(SystemExit):
        cli.main(command + ["--help"])
    out = " ".join(capsys.readouterr().out.split())
    for option in options:
        assert option in out
    for default in ("designs/mdac15.toml", "build/"):
        assert f"(default: {default}" in out
    if command == ["gmid"]:
        assert "(default: data/gmid" in out
    if command == ["predict"]:
        assert "(default: signoff/pending" in out and "(default: BUILD/reports/DESIGN/predictions.md)" in out
