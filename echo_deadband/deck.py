"""Clock timing, number formats and templates shared by the testbenches."""

import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from .templating import environment

START_NS = 0.5
RINGING_WINDOW_NS = 2.0

# No figure is printed unless the output common mode is in range, because a residue or a noise figure
# taken against a drifting common mode says nothing about the stage.
OUTPUT_CM_MAX_MV = 50.0

# what settle echoes in place of its figures; the search reads it too
WITHHELD = "no figures: the run stopped early or the output common mode is out of range"

TEMPLATES = environment()


class BenchError(ValueError):
    pass


@dataclass(frozen=True)
class Timing:
    period_ns: float
    high_ns: float
    gap_ns: float
    ckx_lead_ns: float
    ckaz_lead_ns: float
    edge_ns: float
    freeze_lead_ns: float
    start_ns: float = START_NS

    def ck1_rise(self, period):
        return self.start_ns + period * self.period_ns

    def ck1_fall(self, period):
        return self.ck1_rise(period) + self.high_ns

    def ck2_rise(self, period):
        return self.ck1_fall(period) + self.gap_ns

    def ck2_fall(self, period):
        return self.ck2_rise(period) + self.high_ns

    def ckx_fall(self, period):
        return self.ck1_fall(period) - self.ckx_lead_ns

    def ckaz_fall(self, period):
        return self.ck1_fall(period) - self.ckaz_lead_ns

    def input_change(self, period):
        """Middle of the ck2 phase before the period, where the input switches are open."""
        return self.ck1_rise(period) - self.gap_ns - self.high_ns / 2

    def settled(self, period):
        """Last instant of ck2, where its falling edge starts."""
        return self.ck2_fall(period) - self.edge_ns / 2


def _check_clock_stated(path):
    """design.py fills a missing [clock] key from its defaults, but the benches want every edge stated."""
    try:
        raw = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: cannot read the design file: {error}") from None
    stated = raw.get("clock", {})
    missing = [key for key in ("ckx_lead_ns", "ckaz_lead_ns", "edge_ns", "freeze_lead_ns") if key not in stated]
    if missing:
        raise BenchError(f"{path}: [clock] lacks {missing[0]}, which the benches take their timing from")


def timing(d, **changes):
    _check_clock_stated(d.path)
    period = 1e9 / d.stage["fs_hz"]
    gap = d.stage["t_nonoverlap_ns"]
    found = Timing(period_ns=period, high_ns=period / 2 - gap, gap_ns=gap, ckx_lead_ns=d.clock["ckx_lead_ns"],
                   ckaz_lead_ns=d.clock["ckaz_lead_ns"], edge_ns=d.clock["edge_ns"],
                   freeze_lead_ns=d.clock["freeze_lead_ns"])
    found = replace(found, **changes)

    where = d.path
    if not 0 < found.edge_ns < found.gap_ns:
        raise BenchError(f"{where}: [clock] edge_ns must be positive and shorter than the gap "
                         f"t_nonoverlap_ns ({found.gap_ns:g} ns), got {found.edge_ns:g}")
    if not found.edge_ns <= found.ckaz_lead_ns < found.ckx_lead_ns < found.high_ns - found.edge_ns:
        raise BenchError(f"{where}: the leads must satisfy edge_ns <= ckaz_lead_ns < ckx_lead_ns < ck1 high time "
                         f"({found.high_ns:g} ns), got ckaz {found.ckaz_lead_ns:g} ns and ckx {found.ckx_lead_ns:g} ns")
    if not found.edge_ns / 2 < found.freeze_lead_ns < found.high_ns:
        raise BenchError(f"{where}: [clock] freeze_lead_ns must be longer than half an edge and shorter than "
                         f"the ck2 high time ({found.high_ns:g} ns), got {found.freeze_lead_ns:g}")
    if found.high_ns <= RINGING_WINDOW_NS + found.edge_ns:
        raise BenchError(f"{where}: ck2 is high for only {found.high_ns:g} ns")
    return found


# number formats of the decks

def number(value):
    return f"{round(value, 6):g}"


def ns(value):
    return f"{number(value)}n"


def volts(value):
    return f"{round(value, 9):g}"
