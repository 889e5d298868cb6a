# ------------------------------------------------------------------------------
# grid.py  Index grids, added points and check points
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass

GRID, MIDDLE, MEAN = "grid", "mid", "mean"
OFF_GRID = (MIDDLE, MEAN)


def midpoint(low, high):
    return math.sqrt(low * high)


def mean(low, high):
    return 0.5 * (low + high)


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

        Each interval is checked at its geometric midpoint and at its arithmetic mean,
        because bilinear lookup errs most near the mean of an interval.
        """
        slews, loads = self.slews, self.loads
        slew_mids = [(kind, i, value) for i, (a, b) in enumerate(zip(slews, slews[1:]))
                     for kind, value in ((MIDDLE, midpoint(a, b)), (MEAN, mean(a, b)))]
        load_mids = [(kind, j, value) for j, (a, b) in enumerate(zip(loads, loads[1:]))
                     for kind, value in ((MIDDLE, midpoint(a, b)), (MEAN, mean(a, b)))]
        checks = []
        for kind, i, slew in slew_mids:
            for j, load in enumerate(loads):
                checks.append(CheckPoint(slew, load, kind, GRID, i, j))
        for i, slew in enumerate(slews):
            for kind, j, load in load_mids:
                checks.append(CheckPoint(slew, load, GRID, kind, i, j))
        for slew_kind, i, slew in slew_mids:
            for load_kind, j, load in load_mids:
                if slew_kind == load_kind:
                    checks.append(CheckPoint(slew, load, slew_kind, load_kind, i, j))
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
