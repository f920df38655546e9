"""echo-deadband command line."""

import argparse
import json
import sys
from pathlib import Path

from . import circuit, design as design_module, sizing as sizing_module
from .budget import BudgetError
from .design import DesignError


def _design(args):
    d = design_module.load(args.design)
    design_module.kit_root(d)
    return d


def _build_dir(args, d):
    return Path(args.build) / d.name


def cmd_size(args):
    d = _design(args)
    sizing = sizing_module.solve(d)
    path = sizing_module.write(sizing, _build_dir(args, d) / "sizing.json")
    print(f"wrote {path}")
    return 0


def cmd_cells(args):
    d = _design(args)
    folder = _build_dir(args, d)
    sizing = json.loads((folder / "sizing.json").read_text())
    cells = circuit.build(sizing)
    path = folder / "cells.json"
    path.write_text(json.dumps([c.as_dict() for c in cells], indent=1) + "\n")
    print(f"wrote {path}")
    return 0


def cmd_views(args):
    from . import render
    d = _design(args)
    folder = _build_dir(args, d)
    render.build(folder / "cells.json", Path(args.build) / "views")
    return 0


def cmd_layout(args):
    from . import layout
    d = _design(args)
    folder = _build_dir(args, d)
    layout.build(folder / "cells.json", folder / "layout", Path(args.build) / "gds")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="echo-deadband")
    parser.add_argument("--design", default="designs/mdac15.toml")
    parser.add_argument("--build", default="build")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("size", help="size the cells from the budget, write sizing.json")
    commands.add_parser("cells", help="write the device lists of every cell, cells.json")
    commands.add_parser("views", help="xschem schematics and symbols, netlisted by xschem")
    commands.add_parser("layout", help="Magic device generators, then placement and wiring in klayout.db")
    args = parser.parse_args(argv)
    handler = {"size": cmd_size, "cells": cmd_cells, "views": cmd_views, "layout": cmd_layout}[args.command]
    try:
        return handler(args)
    except (DesignError, BudgetError, FileNotFoundError) as error:
        print(f"echo-deadband: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
