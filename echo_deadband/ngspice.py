"""ngspice in batch, one folder and one thread a run."""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

DECK = "deck.sp"
LOG = "ngspice.out"
TIMEOUT_S = 900
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n"

# ngspice goes on after many faults and still exits 0, so its log is read too
FAULT = re.compile(r"(?mi)^\s*(error\b.*|.*timestep too small.*)$")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")


class NgspiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Result:
    folder: Path
    log: str
    figures: dict


def figures(text, names):
    """{name: value} of the lines 'name = number' in text; each name must be there once, as a finite number."""
    wanted = {name.lower(): name for name in names}
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1].lower() not in wanted:
            continue
        name = wanted[match[1].lower()]
        try:
            value = float(match[2])
        except ValueError:
            raise NgspiceError(f"{name} is not a number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise NgspiceError(f"{name} is not finite: {line.strip()!r}")
        if name in found:
            raise NgspiceError(f"{name} was printed twice, as {found[name]:g} and {value:g}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise NgspiceError(f"no line '{missing[0]} = number' was printed")
    return found


def run(folder, deck, files=None, names=(), done=None, timeout_s=TIMEOUT_S, faults_allowed=False):
    """Run deck in a fresh folder; every name in names must be printed, and done too when given.

    faults_allowed passes a log with error lines, for a deck that is meant to fail its measures."""
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name, content in (files or {}).items():
        (folder / name).write_text(content)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / DECK).write_text(deck)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=timeout_s, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"ngspice ran past {timeout_s} s in {folder}") from None
    log = result.stdout + result.stderr
    (folder / LOG).write_text(log)

    where = folder / LOG
    if result.returncode != 0:
        raise NgspiceError(f"ngspice exited with {result.returncode} in {folder}, see {where}")
    fault = FAULT.search(log)
    if fault and not faults_allowed:
        raise NgspiceError(f"ngspice reported {fault[1].strip()!r} in {folder}, see {where}")
    if done is not None and done not in log:
        raise NgspiceError(f"ngspice stopped before printing {done!r} in {folder}, see {where}")
    try:
        values = figures(log, names)
    except NgspiceError as error:
        raise NgspiceError(f"{error} in {folder}, see {where}") from None
    return Result(folder, log, values)
