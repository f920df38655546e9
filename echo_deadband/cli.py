"""echo-deadband command line."""

import argparse
import json
import os
import sys
from pathlib import Path

from . import circuit, design as design_module, sizing as sizing_module
from .budget import BudgetError
from .design import DesignError


def _design(args):
    d = design_module.load(args.design)
    design_module.kit_root(d)
    return d


def _source(args):
    """The design file as named in generated files, relative and with forward slashes."""
    return Path(os.path.relpath(args.design)).as_posix()


def _build_dir(args, d):
    return Path(args.build) / d.name


def cmd_size(args):
    d = _design(args)
    sizing = sizing_module.solve(d, rounds=args.rounds)
    path = sizing_module.write(sizing, _build_dir(args, d) / "sizing.json")
    print(f"wrote {path}")
    report = Path(args.build) / "reports" / "sizing.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(sizing_module.report(sizing))
    print(f"wrote {report}")
    if args.commit:
        committed = Path(args.commit) / "sizing.md"
        committed.parent.mkdir(parents=True, exist_ok=True)
        committed.write_text(report.read_text())
        print(f"copied {committed}")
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
    out_dir = Path(args.build) / "views"
    render.build(folder / "cells.json", out_dir, source=_source(args), kit=design_module.kit_root(d))
    if args.commit:
        for path in render.commit(out_dir, args.commit):
            print(f"copied {path}")
    return 0


def cmd_layout(args):
    from . import layout
    d = _design(args)
    folder = _build_dir(args, d)
    layout.build(folder / "cells.json", folder / "layout", Path(args.build) / "gds")
    return 0


def cmd_benches(args):
    from . import benches
    d = _design(args)
    out_dir = Path(args.build) / "benches"
    for path in benches.build(d, out_dir, source=_source(args)):
        print(f"wrote {path}")
    if args.commit:
        for path in benches.commit(out_dir, args.commit):
            print(f"copied {path}")
    return 0


def cmd_gmid(args):
    from . import gmid
    command = "echo-deadband gmid"
    for path in gmid.sweep_all(args.tables, Path(args.build) / "gmid", command):
        print(f"wrote {path}")
    return 0


def cmd_predict(args):
    from . import predict
    d = _design(args)
    problems = predict.run(d, build=args.build, report_path=args.report, pending=args.pending, jobs=args.jobs)
    for problem in problems:
        print(f"echo-deadband: {problem}", file=sys.stderr)
    return 1 if problems else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="echo-deadband")
    parser.add_argument("--design", default="designs/mdac15.toml")
    parser.add_argument("--build", default="build")
    commands = parser.add_subparsers(dest="command", required=True)
    size = commands.add_parser("size", help="size the cells from the budget and the gm/ID tables, write sizing.json")
    size.add_argument("--rounds", type=int, default=0,
                      help="rounds of coordinate search on the table model (0 keeps the starting sizes)")
    size.add_argument("--commit", nargs="?", const="reports", metavar="DIR",
                      help="then copy the sizing report into DIR (default reports/)")
    commands.add_parser("cells", help="write the device lists of every cell, cells.json")
    views = commands.add_parser("views", help="xschem schematics and symbols, netlisted by xschem")
    views.add_argument("--commit", nargs="?", const="views", metavar="DIR",
                       help="then copy them into DIR (default views/)")
    commands.add_parser("layout", help="Magic device generators, then placement and wiring in klayout.db")
    bench = commands.add_parser("benches", help="ngspice testbenches of the stage")
    bench.add_argument("--commit", nargs="?", const="benches", metavar="DIR",
                       help="then copy them into DIR (default benches/)")
    gm = commands.add_parser("gmid", help="sweep the kit's devices at the five corners into gm/ID tables")
    gm.add_argument("--tables", default="data/gmid")
    prediction = commands.add_parser(
        "predict", help="hold the budget to its hand values, then set the sizing's predictions against ngspice")
    prediction.add_argument("--report", default="reports/predictions.md")
    prediction.add_argument("--pending", default="signoff/pending")
    prediction.add_argument("--jobs", type=int, default=None, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)
    handler = {"gmid": cmd_gmid, "size": cmd_size, "cells": cmd_cells, "views": cmd_views, "layout": cmd_layout,
               "benches": cmd_benches, "predict": cmd_predict}[args.command]
    try:
        return handler(args)
    # every module's own error derives from RuntimeError or ValueError
    except (DesignError, BudgetError, FileNotFoundError, RuntimeError, ValueError) as error:
        print(f"echo-deadband: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
