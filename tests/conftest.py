import pytest

from echo_deadband import cli


@pytest.fixture(scope="session")
def cells_json(tmp_path_factory):
    """cells.json of the default design, sized without search."""
    folder = tmp_path_factory.mktemp("build")
    assert cli.main(["--build", str(folder), "size", "--rounds", "0"]) == 0
    assert cli.main(["--build", str(folder), "cells"]) == 0
    return folder / "mdac15" / "cells.json"
