"""Large-signal device model built on the gm/ID tables, for bias points at any corner."""

import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from . import gmid

FOLDER = "data/gmid"


@lru_cache(maxsize=None)
def table(kind, corner_name, folder=None):
    return gmid.Table(gmid.table_path(folder or FOLDER, kind, corner_name))


Corner = gmid.Corner
corners = gmid.corners


class Curve:
    """One kind and length at one corner, against |VGS| on the table's uniform grid."""

    def __init__(self, kind, length, corner, folder=None):
        rows = table(kind, corner.name, folder)._at(length)
        self.vgs = rows[:, 1]
        self.step = float(self.vgs[1] - self.vgs[0])
        if not np.allclose(np.diff(self.vgs), self.step, atol=1e-6):
            raise gmid.TableError(f"{kind} L={length} at {corner.name}: VGS is not on a uniform grid")
        self.start = float(self.vgs[0])
        self.columns = {
            "id_w": rows[:, 3], "gm_id": rows[:, 2], "gm_gds": rows[:, 4], "vth": rows[:, 6],
            "vdsat": rows[:, 7], "cgg_w": rows[:, 8],
        }
        self.vds0 = corner.vdd / 2
        self.ut = corner.ut
        knee = np.maximum(rows[:, 7], 4 * corner.ut)
        early = rows[:, 4] / rows[:, 2]
        reference = np.where(self.vds0 >= knee, 1.0, (self.vds0 / knee) * (2 - self.vds0 / knee))
        self.lists = {
            "log_id": list(np.log(rows[:, 3])), "knee": list(knee), "early": list(early),
            "reference": list(reference),
        }
        self.lists.update({name: list(values) for name, values in self.columns.items()})
        self.last = len(self.vgs) - 1

    def _index(self, vgs):
        position = (vgs - self.start) / self.step
        if position <= 0:
            return 0, 0.0
        if position >= self.last:
            return self.last - 1, 1.0
        index = int(position)
        return index, position - index

    def _interp(self, name, index, fraction):
        values = self.lists[name]
        return values[index] + fraction * (values[index + 1] - values[index])

    def at(self, vgs, name):
        index, fraction = self._index(vgs)
        return self._interp(name, index, fraction)

    def current_w(self, vgs, vds):
        """Drain current per um at |VGS|, |VDS|; saturation from the table, triode and
        channel-length modulation around it."""
        if vds <= 0 or vgs < self.start:
            return 0.0
        index, fraction = self._index(vgs)
        saturated = math.exp(self._interp("log_id", index, fraction))
        early = self._interp("early", index, fraction)
        knee = self._interp("knee", index, fraction)
        reference = self._interp("reference", index, fraction)
        shape = 1.0 if vds >= knee else (vds / knee) * (2 - vds / knee)
        return saturated * shape / reference * max(0.05, 1 + (vds - self.vds0) / early)


@lru_cache(maxsize=None)
def curve(kind, length, corner, folder=None):
    return Curve(kind, length, corner, folder)


@dataclass(frozen=True)
class Mos:
    kind: str
    w: float
    l: float

    def curve(self, corner):
        return curve(self.kind, self.l, corner)

    def current(self, corner, vgs, vds):
        return self.w * self.curve(corner).current_w(vgs, vds)

    def gm(self, corner, vgs, vds, step=1e-3):
        return (self.current(corner, vgs + step, vds) - self.current(corner, vgs - step, vds)) / (2 * step)

    def gds(self, corner, vgs, vds, step=1e-3):
        low = max(vds - step, 1e-4)
        return (self.current(corner, vgs, vds + step) - self.current(corner, vgs, low)) / (vds + step - low)

    def cgg(self, corner, vgs):
        return self.w * self.curve(corner).at(vgs, "cgg_w")

    def vth(self, corner, vgs):
        return self.curve(corner).at(vgs, "vth")

    def vgs_for(self, corner, current, vds, low=0.0, high=None):
        """|VGS| that carries current at |VDS|, by bisection."""
        high = corner.vdd if high is None else high
        if self.current(corner, high, vds) < current:
            return None
        for _ in range(40):
            middle = 0.5 * (low + high)
            if self.current(corner, middle, vds) < current:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


def bisect(function, low, high, iterations=40):
    """Root of a monotonic function on [low, high]; None when it does not change sign."""
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        return None
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        f_middle = function(middle)
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
    return 0.5 * (low + high)
