# ------------------------------------------------------------------------------
# grid.py  Index grids, added points and check points
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass

GRID, MIDDLE = "grid", "mid"


def midpoint(low, high):
    return math.sqrt(low * high)


@dataclass(frozen=True)
class CheckPoint:
    slew: float
    load: float
    slew_kind: str               # grid or mid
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
        """Interval midpoints on each axis at the other's grid points, and every cell centre."""
        slews, loads = self.slews, self.loads
        slew_mids = [midpoint(a, b) for a, b in zip(slews, slews[1:])]
        load_mids = [midpoint(a, b) for a, b in zip(loads, loads[1:])]
        checks = []
        for i, slew in enumerate(slew_mids):
            for j, load in enumerate(loads):
                checks.append(CheckPoint(slew, load, MIDDLE, GRID, i, j))
        for i, slew in enumerate(slews):
            for j, load in enumerate(load_mids):
                checks.append(CheckPoint(slew, load, GRID, MIDDLE, i, j))
        for i, slew in enumerate(slew_mids):
            for j, load in enumerate(load_mids):
                checks.append(CheckPoint(slew, load, MIDDLE, MIDDLE, i, j))
        return checks

    def refined(self, scored):
        """Grid with points added where checks missed, from (check, ratio) pairs; nothing moves.

        A miss on one axis adds that interval's midpoint. A centre miss adds a point only
        when neither of its intervals gains one already, on the axis whose own checks
        around the centre come closer to their bound.
        """
        slews, loads = set(self.added_slews), set(self.added_loads)
        slew_ratio, load_ratio = {}, {}
        for check, ratio in scored:
            if check.slew_kind == MIDDLE and check.load_kind == GRID:
                slew_ratio[check.slew_interval] = max(slew_ratio.get(check.slew_interval, 0.0), ratio)
            if check.slew_kind == GRID and check.load_kind == MIDDLE:
                load_ratio[check.load_interval] = max(load_ratio.get(check.load_interval, 0.0), ratio)
        for check, ratio in scored:
            if ratio <= 1.0:
                continue
            if check.slew_kind == MIDDLE and check.load_kind == GRID:
                slews.add(check.slew)
            elif check.slew_kind == GRID and check.load_kind == MIDDLE:
                loads.add(check.load)
            elif check.slew_kind == MIDDLE and check.load_kind == MIDDLE:
                by_slew = slew_ratio.get(check.slew_interval, 0.0)
                by_load = load_ratio.get(check.load_interval, 0.0)
                if by_slew > 1.0 or by_load > 1.0:
                    continue
                if by_slew >= by_load:
                    slews.add(check.slew)
                else:
                    loads.add(check.load)
        return Grid(self.shipped_slews, self.shipped_loads, tuple(sorted(slews)), tuple(sorted(loads)))
