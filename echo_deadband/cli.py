"""echo-deadband command line."""

import argparse
import contextlib
import json
import os
import sys
from pathlib import Path

from . import circuit, design as design_module, sizing as sizing_module
from .budget import BudgetError
from .design import DesignError

DEFAULTS = {"design": "designs/mdac15.toml", "build": "build"}


def repository_root(start=None):
    """The nearest folder at or above start that holds designs/ and signoff/, else the package's own."""
    here = Path(start or os.getcwd()).resolve()
    for folder in (here, *here.parents):
        if (folder / "designs").is_dir() and (folder / "signoff").is_dir():
            return folder
    return Path(__file__).resolve().parent.parent


def _design(args):
    d = design_module.load(args.design)
    design_module.kit_root(d)
    return d


def _source(args):
    """The design file as named in generated files, relative and with forward slashes."""
    return Path(os.path.relpath(args.design)).as_posix()


def _build_dir(args, d):
    return Path(args.build) / d.name


def _sizing(args, d):
    path = _build_dir(args, d) / "sizing.json"
    if not path.is_file():
        raise DesignError(f"{path} is missing, run `echo-deadband size` first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DesignError(f"{path} is not readable JSON ({error}), run `echo-deadband size` again") from None


def budget_lines(budget):
    sampled = ", ".join(f"{value:.1f} uV at {temp:g} C" for temp, value in budget["sampled_uv"].items())
    holds = "holds" if budget["stability_holds"] else "fails"
    return [
        f"settling time constant  {budget['tau_ns']:.3f} ns bound, {budget['tau_target_ns']:.3f} ns target",
        f"gain floor              {budget['gain_floor']:.0f} ({budget['gain_floor_db']:.1f} dB), "
        f"target {budget['gain_target_db']:.1f} dB",
        f"sampled kT/C            {sampled}",
        f"stability               Cc + CLA = {budget['stability_left_ff']:.0f} fF > 2 C1 = "
        f"{budget['stability_right_ff']:.0f} fF {holds}",
        f"feedback factor         {budget['beta']:.3f}",
    ]


def check_lines(sizing):
    failed = [c for c in sizing["checks"] if not c["passed"]]
    if not failed:
        return ["every sizing check passes at every corner"]
    lines = [f"{len(failed)} of {len(sizing['checks'])} sizing checks fail:"]
    for c in failed:
        bound = "<=" if c["sense"] == "max" else ">="
        line = f"  {c['name']:<18} {c['corner']:<8} {c['value']:.4g} {c['unit']}, needs {bound} {c['limit']:.4g}"
        if c.get("reason"):
            line += f" ({c['reason']})"
        lines.append(line)
    return lines


def cmd_size(args):
    d = _design(args)
    sizing = sizing_module.solve(d, rounds=args.rounds)
    for line in budget_lines(sizing["budget"]) + check_lines(sizing):
        print(line)
    path = sizing_module.write(sizing, _build_dir(args, d) / "sizing.json")
    print(f"wrote {path}")
    report = Path(args.build) / "reports" / d.name / "sizing.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(sizing_module.report(sizing))
    print(f"wrote {report}")
    if args.commit:
        committed = Path(args.commit) / d.name / "sizing.md"
        committed.parent.mkdir(parents=True, exist_ok=True)
        committed.write_text(report.read_text())
        print(f"copied {committed}")
    return 0


def cmd_cells(args):
    d = _design(args)
    folder = _build_dir(args, d)
    cells = circuit.build(_sizing(args, d))
    path = folder / "cells.json"
    path.write_text(json.dumps([c.as_dict() for c in cells], indent=1) + "\n")
    print(f"wrote {path}")
    return 0


def _cells_json(args, d):
    path = _build_dir(args, d) / "cells.json"
    if not path.is_file():
        raise DesignError(f"{path} is missing, run `echo-deadband size` and `echo-deadband cells` first")
    return path


def cmd_views(args):
    from . import render
    d = _design(args)
    out_dir = Path(args.build) / "views"
    render.build(_cells_json(args, d), out_dir, source=_source(args), kit=design_module.kit_root(d))
    if args.commit:
        for path in render.commit(out_dir, args.commit):
            print(f"copied {path}")
    return 0


def cmd_layout(args):
    from . import layout
    d = _design(args)
    cells = _cells_json(args, d)
    layout.build(cells, cells.parent / "layout", Path(args.build) / "gds")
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
    report = Path(args.report) if args.report else Path(args.build) / "reports" / d.name / "predictions.md"
    problems = predict.run(d, build=args.build, report_path=report, pending=args.pending, jobs=args.jobs)
    if args.commit:
        committed = Path(args.commit) / d.name / report.name
        committed.parent.mkdir(parents=True, exist_ok=True)
        committed.write_text(report.read_text())
        print(f"copied {committed}")
    for problem in problems:
        print(f"echo-deadband: {problem}", file=sys.stderr)
    return 1 if problems else 0


def cmd_search(args):
    from . import search
    d = _design(args)
    search.run(d, build=args.build, jobs=args.jobs, commit=args.commit, source=_source(args))
    return 0


def parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--design", default=argparse.SUPPRESS, metavar="FILE",
                        help=f"design file (default: {DEFAULTS['design']} under the repository root)")
    common.add_argument("--build", default=argparse.SUPPRESS, metavar="DIR",
                        help=f"build folder (default: {DEFAULTS['build']}/ under the repository root)")

    top = argparse.ArgumentParser(
        prog="echo-deadband", parents=[common],
        description="Sizes, draws and benches the ring-amplifier MDAC stage of a design file. "
                    "Relative default paths are taken from the repository root, wherever the command is run.")
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND")

    def command(name, text):
        return commands.add_parser(name, parents=[common], help=text, description=text)

    size = command("size", "size the cells from the budget and the gm/ID tables, write sizing.json and the report")
    size.add_argument("--rounds", type=int, default=0,
                      help="rounds of coordinate search on the table model, 0 keeps the starting sizes (default: %(default)s)")
    size.add_argument("--commit", nargs="?", const="reports", metavar="DIR",
                      help="then copy the sizing report into DIR/DESIGN (reports/ when DIR is left out)")
    command("cells", "write the device lists of every cell, cells.json (needs size)")
    views = command("views", "xschem schematics and symbols, netlisted by xschem (needs cells)")
    views.add_argument("--commit", nargs="?", const="views", metavar="DIR",
                       help="then copy them into DIR (views/ when DIR is left out)")
    command("layout", "Magic device generators, then placement and wiring in klayout.db (needs cells)")
    bench = command("benches", "ngspice testbenches of the stage (needs size)")
    bench.add_argument("--commit", nargs="?", const="benches", metavar="DIR",
                       help="then copy them into DIR (benches/ when DIR is left out)")
    gm = command("gmid", "sweep the kit's devices at the five corners into gm/ID tables")
    gm.add_argument("--tables", default="data/gmid", metavar="DIR",
                    help="folder of the tables (default: %(default)s under the repository root)")
    prediction = command("predict",
                         "hold the budget to its hand values, then set the sizing's predictions against ngspice")
    prediction.add_argument("--report", default=None, metavar="FILE",
                            help="report to write (default: BUILD/reports/DESIGN/predictions.md)")
    prediction.add_argument("--commit", nargs="?", const="reports", metavar="DIR",
                            help="then copy the report into DIR/DESIGN (reports/ when DIR is left out)")
    prediction.add_argument("--pending", default="signoff/pending", metavar="FILE",
                            help="pending list whose predict: rows excuse a miss (default: %(default)s under the repository root)")
    prediction.add_argument("--jobs", type=int, default=None,
                            help="ngspice runs at once, one thread each (default: the number of cores)")
    searching = command("search", "refine the first cut's amplifier sizes in short settle runs on the schematic "
                                  "at the five corners, from the design file's [search] table")
    searching.add_argument("--jobs", type=int, default=None,
                           help="ngspice runs at once, one thread each (default: the number of cores)")
    searching.add_argument("--commit", nargs="?", const="doc/attempts", metavar="DIR",
                           help="then copy the records of the three best candidates into DIR "
                                "(doc/attempts/ when DIR is left out)")
    return top


HANDLERS = {"gmid": cmd_gmid, "size": cmd_size, "cells": cmd_cells, "views": cmd_views, "layout": cmd_layout,
            "benches": cmd_benches, "predict": cmd_predict, "search": cmd_search}

# paths a user gives relative to where the command is run
USER_PATHS = ("design", "build", "tables", "report", "commit", "pending")


def _given(words, name, value):
    """Whether the value of --name came from the command line rather than a default."""
    option = f"--{name}"
    for index, word in enumerate(words):
        if word == f"{option}={value}" or (word == option and words[index + 1:index + 2] == [value]):
            return True
    return False


def main(argv=None):
    args = parser().parse_args(argv)
    for name, value in DEFAULTS.items():
        if not hasattr(args, name):
            setattr(args, name, value)
    words = list(argv if argv is not None else sys.argv[1:])
    for name in USER_PATHS:
        value = getattr(args, name, None)
        if isinstance(value, str) and _given(words, name, value):
            setattr(args, name, os.path.abspath(value))

    # Defaults, the gm/ID tables and the locked limits are all relative to the repository root.
    root = repository_root()
    with contextlib.chdir(root):
        for name in USER_PATHS:
            value = getattr(args, name, None)
            if isinstance(value, str) and os.path.isabs(value):
                setattr(args, name, os.path.relpath(value) if Path(value).is_relative_to(root) else value)
        try:
            return HANDLERS[args.command](args)
        # every module's own error derives from RuntimeError or ValueError
        except (DesignError, BudgetError, FileNotFoundError, RuntimeError, ValueError) as error:
            print(f"echo-deadband: {error}", file=sys.stderr)
            return 2


if __name__ == "__main__":
    sys.exit(main())
