# ------------------------------------------------------------------------------
# grid.py  Index grids, added points and check points
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass

GRID, MIDDLE, MEAN = "grid", "mid", "mean"
OFF_GRID = (MIDDLE, MEAN)
WIDE_RATIO = 2.0                 # intervals wider than this keep their geometric midpoint


def midpoint(low, high):
    return math.sqrt(low * high)


def mean(low, high):
    return 0.5 * (low + high)


def _interval_points(axis):
    """(kind, interval, value) of the check points inside each interval of an axis."""
    found = []
    for index, (low, high) in enumerate(zip(axis, axis[1:])):
        found.append((MEAN, index, mean(low, high)))
        if high > WIDE_RATIO * low:
            found.append((MIDDLE, index, midpoint(low, high)))
    return found


@dataclass(frozen=True)
class CheckPoint:
    slew: float
    load: float
    slew_kind: str               # grid, mid (geometric) or mean (arithmetic)
    load_kind: str
    slew_interval: int           # interval on the slew axis, or the grid index
    load_interval: int


@dataclass(frozen=True)
class Grid:
    """Written grid: every shipped point plus the points added between them."""

    shipped_slews: tuple
    shipped_loads: tuple
    added_slews: tuple = ()
    added_loads: tuple = ()

    @property
    def slews(self):
        return tuple(sorted(set(self.shipped_slews) | set(self.added_slews)))

    @property
    def loads(self):
        return tuple(sorted(set(self.shipped_loads) | set(self.added_loads)))

    def points(self):
        return [(slew, load) for slew in self.slews for load in self.loads]

    def check_points(self):
        """Off-grid points on each axis at the other's grid points, and every cell centre.

        Every interval is checked at its arithmetic mean, where bilinear lookup errs most,
        and an interval wider than 2:1 at its geometric midpoint as well, because a bend
        inside it can hide between the mean and the grid point below. Cell centres are
        arithmetic.
        """
        slews, loads = self.slews, self.loads
        slew_mids, load_mids = _interval_points(slews), _interval_points(loads)
        checks = []
        for kind, i, slew in slew_mids:
            for j, load in enumerate(loads):
                checks.append(CheckPoint(slew, load, kind, GRID, i, j))
        for i, slew in enumerate(slews):
            for kind, j, load in load_mids:
                checks.append(CheckPoint(slew, load, GRID, kind, i, j))
        for i, (low, high) in enumerate(zip(slews, slews[1:])):
            for j, (near, far) in enumerate(zip(loads, loads[1:])):
                checks.append(CheckPoint(mean(low, high), mean(near, far), MEAN, MEAN, i, j))
        return checks

    def refined(self, scored):
        """Grid with points added where checks missed, from (check, ratio) pairs; nothing moves.

        A miss on one axis adds that check point. A centre miss adds a point only when
        neither of its intervals gains one already, on the axis whose checks next to
        the centre come closer to their bound.
        """
        slews, loads = set(self.added_slews), set(self.added_loads)
        slew_side, load_side = {}, {}
        for check, ratio in scored:
            if check.slew_kind in OFF_GRID and check.load_kind == GRID:
                key = (check.slew_interval, check.load_interval)
                slew_side[key] = max(slew_side.get(key, 0.0), ratio)
            if check.slew_kind == GRID and check.load_kind in OFF_GRID:
                key = (check.slew_interval, check.load_interval)
                load_side[key] = max(load_side.get(key, 0.0), ratio)
        slew_missed = {i for (i, _), ratio in slew_side.items() if ratio > 1.0}
        load_missed = {j for (_, j), ratio in load_side.items() if ratio > 1.0}

        for check, ratio in scored:
            if ratio <= 1.0:
                continue
            if check.slew_kind in OFF_GRID and check.load_kind == GRID:
                slews.add(check.slew)
            elif check.slew_kind == GRID and check.load_kind in OFF_GRID:
                loads.add(check.load)
            else:
                i, j = check.slew_interval, check.load_interval
                if i in slew_missed or j in load_missed:
                    continue
                by_slew = max(slew_side.get((i, j), 0.0), slew_side.get((i, j + 1), 0.0))
                by_load = max(load_side.get((i, j), 0.0), load_side.get((i + 1, j), 0.0))
                if by_slew >= by_load:
                    slews.add(check.slew)
                else:
                    loads.add(check.load)
        return Grid(self.shipped_slews, self.shipped_loads, tuple(sorted(slews)), tuple(sorted(loads)))
