# ------------------------------------------------------------------------------
# test_grid.py  Check points and added grid points
# ------------------------------------------------------------------------------
import math
from types import SimpleNamespace

import pytest

from isowave import report
from isowave.grid import GRID, MEAN, MIDDLE, Grid, mean, midpoint
from isowave.liberty.tables import interpolate

SLEWS = (1e-11, 4e-11, 1.6e-10)
LOADS = (1e-15, 4e-15, 1.6e-14, 6.4e-14)


def grid():
    return Grid(SLEWS, LOADS)


def find(checks, slew_kind, load_kind, slew_interval, load_interval):
    found = [check for check in checks if (check.slew_kind, check.load_kind, check.slew_interval,
                                           check.load_interval) == (slew_kind, load_kind, slew_interval, load_interval)]
    assert len(found) == 1
    return found[0]


def scores(checks, ratios, rest=0.5):
    """Every check at the rest ratio except those keyed (kinds, slew interval, load interval)."""
    scored = []
    for check in checks:
        key = (check.slew_kind, check.load_kind, check.slew_interval, check.load_interval)
        scored.append((check, ratios.get(key, rest)))
    return scored


# ------------------------------------------------------------------------------
# Check points
# ------------------------------------------------------------------------------

def test_midpoint_is_geometric():
    assert midpoint(1e-15, 4e-15) == pytest.approx(2e-15, rel=1e-12, abs=0)
    assert midpoint(1e-11, 1.6e-10) == pytest.approx(4e-11, rel=1e-12, abs=0)


def test_mean_is_arithmetic():
    assert mean(1e-15, 4e-15) == pytest.approx(2.5e-15, rel=1e-12, abs=0)


def test_check_point_count_for_3x4_grid():
    checks = grid().check_points()
    by_kind = {}
    for check in checks:
        by_kind[(check.slew_kind, check.load_kind)] = by_kind.get((check.slew_kind, check.load_kind), 0) + 1
    assert len(checks) == 2 * (2 * 4 + 3 * 3) + 2 * 3
    assert by_kind == {(MIDDLE, GRID): 8, (GRID, MIDDLE): 9, (MEAN, GRID): 8, (GRID, MEAN): 9, (MEAN, MEAN): 6}


def test_check_points_are_unique():
    checks = grid().check_points()
    assert len({(check.slew, check.load) for check in checks}) == len(checks)


def test_slew_midpoints_are_geometric_or_arithmetic():
    for check in grid().check_points():
        i = check.slew_interval
        if check.slew_kind == MIDDLE:
            assert check.slew == pytest.approx(math.sqrt(SLEWS[i] * SLEWS[i + 1]), rel=1e-12, abs=0)
        elif check.slew_kind == MEAN:
            assert check.slew == pytest.approx(0.5 * (SLEWS[i] + SLEWS[i + 1]), rel=1e-12, abs=0)
        else:
            assert check.slew == SLEWS[check.slew_interval]


def test_load_midpoints_are_geometric_or_arithmetic():
    for check in grid().check_points():
        j = check.load_interval
        if check.load_kind == MIDDLE:
            assert check.load == pytest.approx(math.sqrt(LOADS[j] * LOADS[j + 1]), rel=1e-12, abs=0)
        elif check.load_kind == MEAN:
            assert check.load == pytest.approx(0.5 * (LOADS[j] + LOADS[j + 1]), rel=1e-12, abs=0)
        else:
            assert check.load == LOADS[check.load_interval]


def test_last_intervals_are_checked():
    checks = grid().check_points()
    last_slew = find(checks, MIDDLE, GRID, 1, 3)
    last_load = find(checks, GRID, MIDDLE, 2, 2)
    assert last_slew.slew == pytest.approx(8e-11, rel=1e-12, abs=0)
    assert last_slew.load == LOADS[-1]
    assert last_load.slew == SLEWS[-1]
    assert last_load.load == pytest.approx(3.2e-14, rel=1e-12, abs=0)


def test_every_cell_centre_is_checked():
    centres = [check for check in grid().check_points() if check.slew_kind != GRID and check.load_kind != GRID]
    assert {(check.slew_interval, check.load_interval) for check in centres} == {(i, j) for i in range(2) for j in range(3)}
    assert len(centres) == 6
    for check in centres:
        i, j = check.slew_interval, check.load_interval
        assert (check.slew_kind, check.load_kind) == (MEAN, MEAN)
        assert check.slew == pytest.approx(mean(SLEWS[i], SLEWS[i + 1]), rel=1e-12, abs=0)
        assert check.load == pytest.approx(mean(LOADS[j], LOADS[j + 1]), rel=1e-12, abs=0)


def test_every_midpoint_at_every_grid_point():
    checks = grid().check_points()
    assert {(c.slew_interval, c.load_interval) for c in checks if c.slew_kind == MIDDLE and c.load_kind == GRID} \
        == {(i, j) for i in range(2) for j in range(4)}
    assert {(c.slew_interval, c.load_interval) for c in checks if c.slew_kind == GRID and c.load_kind == MIDDLE} \
        == {(i, j) for i in range(3) for j in range(3)}


def test_check_points_cover_added_points():
    wider = Grid(SLEWS, LOADS, added_slews=(2e-11,))
    assert wider.slews == (1e-11, 2e-11, 4e-11, 1.6e-10)
    # two slew intervals of exactly 2:1 keep their mean only
    assert len(wider.check_points()) == (3 + 1) * 4 + 4 * 3 * 2 + 3 * 3


def test_points_are_every_slew_and_load():
    points = grid().points()
    assert len(points) == 12
    assert set(points) == {(slew, load) for slew in SLEWS for load in LOADS}


# ------------------------------------------------------------------------------
# Added points
# ------------------------------------------------------------------------------

def test_nothing_missed_adds_nothing():
    before = grid()
    after = before.refined(scores(before.check_points(), {}))
    assert after == before


def test_slew_miss_adds_that_midpoint():
    before = grid()
    checks = before.check_points()
    after = before.refined(scores(checks, {(MIDDLE, GRID, 1, 2): 1.5}))
    assert after.added_slews == (find(checks, MIDDLE, GRID, 1, 2).slew,)
    assert after.added_loads == ()


def test_load_miss_adds_that_midpoint():
    before = grid()
    checks = before.check_points()
    after = before.refined(scores(checks, {(GRID, MIDDLE, 0, 1): 1.5}))
    assert after.added_slews == ()
    assert after.added_loads == (find(checks, GRID, MIDDLE, 0, 1).load,)


def test_miss_along_a_whole_interval_adds_one_point():
    before = grid()
    checks = before.check_points()
    after = before.refined(scores(checks, {(MIDDLE, GRID, 0, j): 2.0 for j in range(4)}))
    assert after.added_slews == (pytest.approx(2e-11, rel=1e-12, abs=0),)
    assert after.slews == (1e-11, after.added_slews[0], 4e-11, 1.6e-10)


@pytest.mark.parametrize("ratio, added", [(1.0, False), (1.0001, True), (0.9999, False)])
def test_axis_miss_limit(ratio, added):
    before = grid()
    checks = before.check_points()
    after = before.refined(scores(checks, {(MIDDLE, GRID, 0, 0): ratio, (GRID, MIDDLE, 0, 0): ratio}))
    assert bool(after.added_slews) is added
    assert bool(after.added_loads) is added


@pytest.mark.parametrize("ratio, added", [(1.0, False), (1.0001, True)])
def test_centre_miss_limit(ratio, added):
    before = grid()
    after = before.refined(scores(before.check_points(), {(MEAN, MEAN, 0, 0): ratio}))
    assert len(after.added_slews) + len(after.added_loads) == (1 if added else 0)


def test_centre_miss_goes_to_slew_when_slew_checks_use_more():
    before = grid()
    checks = before.check_points()
    after = before.refined(scores(checks, {
        (MEAN, MEAN, 1, 1): 1.2,
        (MIDDLE, GRID, 1, 1): 0.9, (MIDDLE, GRID, 1, 2): 0.8,
        (GRID, MIDDLE, 1, 1): 0.7, (GRID, MIDDLE, 2, 1): 0.6,
    }))
    assert after.added_slews == (find(checks, MEAN, MEAN, 1, 1).slew,)
    assert after.added_loads == ()


def test_centre_miss_goes_to_load_when_load_checks_use_more():
    before = grid()
    checks = before.check_points()
    after = before.refined(scores(checks, {
        (MEAN, MEAN, 1, 1): 1.2,
        (MIDDLE, GRID, 1, 1): 0.7, (MIDDLE, GRID, 1, 2): 0.6,
        (GRID, MIDDLE, 1, 1): 0.9, (GRID, MIDDLE, 2, 1): 0.8,
    }))
    assert after.added_slews == ()
    assert after.added_loads == (find(checks, MEAN, MEAN, 1, 1).load,)


def test_centre_miss_follows_neighbour_ratios_barely_apart():
    before = grid()
    checks = before.check_points()
    low, high = 0.8, 0.8 * (1 + 1e-9)
    to_slew = before.refined(scores(checks, {(MEAN, MEAN, 0, 0): 1.1,
                                             (MIDDLE, GRID, 0, 0): high, (GRID, MIDDLE, 0, 0): low}))
    to_load = before.refined(scores(checks, {(MEAN, MEAN, 0, 0): 1.1,
                                             (MIDDLE, GRID, 0, 0): low, (GRID, MIDDLE, 0, 0): high}))
    assert len(to_slew.added_slews) == 1 and to_slew.added_loads == ()
    assert to_load.added_slews == () and len(to_load.added_loads) == 1


def test_centre_miss_ignores_checks_away_from_the_centre():
    # The far check at the last load sits on the same slew interval but not next to
    # the centre, so the neighbouring load checks must decide.
    before = grid()
    checks = before.check_points()
    after = before.refined(scores(checks, {
        (MEAN, MEAN, 0, 0): 1.2,
        (MIDDLE, GRID, 0, 0): 0.2, (MIDDLE, GRID, 0, 1): 0.2,
        (GRID, MIDDLE, 0, 0): 0.6, (GRID, MIDDLE, 1, 0): 0.6,
        (MIDDLE, GRID, 0, 3): 0.95,
    }, rest=0.1))
    assert after.added_slews == ()
    assert after.added_loads == (find(checks, MEAN, MEAN, 0, 0).load,)


def test_centre_miss_adds_nothing_when_slew_interval_gains_a_point():
    before = grid()
    checks = before.check_points()
    after = before.refined(scores(checks, {(MEAN, MEAN, 0, 0): 1.5, (MIDDLE, GRID, 0, 0): 1.1,
                                           (GRID, MIDDLE, 0, 0): 0.9}))
    assert after.added_slews == (find(checks, MIDDLE, GRID, 0, 0).slew,)
    assert after.added_loads == ()


def test_centre_miss_adds_nothing_when_load_interval_gains_a_point():
    before = grid()
    checks = before.check_points()
    after = before.refined(scores(checks, {(MEAN, MEAN, 0, 0): 1.5, (GRID, MIDDLE, 1, 0): 1.1,
                                           (MIDDLE, GRID, 0, 0): 0.9}))
    assert after.added_slews == ()
    assert after.added_loads == (find(checks, GRID, MIDDLE, 1, 0).load,)


def test_worst_of_repeated_scores_counts():
    # A check is scored once for every arc, edge and figure.
    before = grid()
    checks = before.check_points()
    scored = scores(checks, {(MEAN, MEAN, 0, 0): 1.2, (GRID, MIDDLE, 0, 0): 0.5, (MIDDLE, GRID, 0, 0): 0.4})
    scored += [(find(checks, MIDDLE, GRID, 0, 0), 0.9)]
    scored += [(find(checks, GRID, MIDDLE, 0, 0), 0.3)]
    after = before.refined(scored)
    assert len(after.added_slews) == 1 and after.added_loads == ()


def test_shipped_points_never_move():
    before = grid()
    checks = before.check_points()
    after = before.refined([(check, 3.0) for check in checks])
    assert after.shipped_slews == SLEWS
    assert after.shipped_loads == LOADS
    assert set(SLEWS) <= set(after.slews)
    assert set(LOADS) <= set(after.loads)
    assert len(after.slews) == 3 + 2 * 2 and len(after.loads) == 4 + 2 * 3


def test_added_points_are_kept_in_later_rounds():
    first = grid().refined(scores(grid().check_points(), {(MIDDLE, GRID, 0, 0): 2.0}))
    second = first.refined(scores(first.check_points(), {(GRID, MIDDLE, 0, 2): 2.0}))
    assert second.added_slews == first.added_slews
    assert second.added_loads == (pytest.approx(math.sqrt(LOADS[2] * LOADS[3]), rel=1e-12, abs=0),)
    assert second.shipped_slews == SLEWS and second.shipped_loads == LOADS


# ------------------------------------------------------------------------------
# Added points in the summary
# ------------------------------------------------------------------------------

def result(grid_used, passed=True):
    worst = {"error_pct": -2.5, "error": -1.5e-12, "figure": "delay", "edge": "rise", "ratio": 0.75}
    return SimpleNamespace(
        cell=SimpleNamespace(name="sg13g2_inv_2"),
        corner=SimpleNamespace(name="typ25", extrapolated=False),
        grid=grid_used,
        checks=[dict(worst)] * 23,
        worst=worst,
        arcs=[SimpleNamespace(bump={"rise": 0.012, "fall": 0.004})],
        passed=passed,
    )


def test_summary_lists_added_points():
    refined = Grid(SLEWS, LOADS, added_slews=(2e-11, 8e-11), added_loads=(3.2e-14,))
    row = report.summary_rows([result(refined)])[0]
    assert row["grid"] == "5x5"
    assert row["added slews (ps)"] == "20.0 80.0"
    assert row["added loads (fF)"] == "32.00"


def test_summary_says_none_without_added_points():
    row = report.summary_rows([result(grid())])[0]
    assert row["grid"] == "3x4"
    assert row["added slews (ps)"] == "none"
    assert row["added loads (fF)"] == "none"


def test_summary_row_fields():
    rows = report.summary_rows([result(grid()), result(grid(), passed=False)])
    assert [row["verdict"] for row in rows] == ["written", "left out"]
    assert rows[0]["cell"] == "sg13g2_inv_2" and rows[0]["corner"] == "typ25"
    assert rows[0]["checks"] == 23
    assert rows[0][report.WORST_COLUMN] == "-2.50% (-1.50 ps), delay rise"
    assert "share of bound" in report.WORST_COLUMN
    assert rows[0]["use of bound"] == "75%"
    assert rows[0]["out-of-swing bump (mV)"] == "rise 12.0 fall 4.0"


def test_summary_marks_extrapolated_corner():
    row_result = result(grid())
    row_result.corner = SimpleNamespace(name="hot150", extrapolated=True)
    assert report.summary_rows([row_result])[0]["corner"] == "hot150 (extrapolated models)"


# ------------------------------------------------------------------------------
# Geometric midpoints of wide intervals
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, geometric", [(2.0, False), (2.0 * (1 + 1e-9), True), (1.5, False)])
def test_geometric_midpoint_only_past_two_to_one(ratio, geometric):
    narrow = Grid((1e-11, 1e-11 * ratio), (1e-15, 1.5e-15))
    kinds = {check.slew_kind for check in narrow.check_points() if check.load_kind == GRID}
    assert kinds == ({MEAN, MIDDLE} if geometric else {MEAN})
    assert {check.load_kind for check in narrow.check_points() if check.slew_kind == GRID} == {MEAN}


def bend_slew(slew, load):
    # output slew sqrt(s0^2 + (k C)^2) with its bend at 5 fF, growing with the input slew
    s0 = 40e-12 + 0.1 * slew
    return math.sqrt(s0 ** 2 + (s0 * load / 5e-15) ** 2)


def test_bend_inside_a_wide_interval_is_seen():
    """Design review R18: after refinement the mean of 2.5 to 10.3 fF reads 4.9% and the
    geometric midpoint 5.6%, so only the geometric check finds the miss."""
    slews, loads = (1e-11, 4e-11), (1e-15, 2.5e-15, 10.3e-15, 23.4e-15)
    values = [[bend_slew(slew, load) for load in loads] for slew in slews]
    errors = {}
    for check in Grid(slews, loads).check_points():
        if check.slew_kind == GRID and check.load_interval == 1:
            table = interpolate(slews, loads, values, check.slew, check.load)
            errors[check.load_kind] = max(errors.get(check.load_kind, 0.0),
                                          table / bend_slew(check.slew, check.load) - 1.0)
    assert errors[MEAN] == pytest.approx(0.049, abs=0.001)
    assert errors[MIDDLE] == pytest.approx(0.056, abs=0.001)
    assert errors[MEAN] < 0.05 < errors[MIDDLE]


def test_bend_miss_adds_the_geometric_midpoint():
    slews, loads = (1e-11, 4e-11), (1e-15, 2.5e-15, 10.3e-15, 23.4e-15)
    values = [[bend_slew(slew, load) for load in loads] for slew in slews]
    before = Grid(slews, loads)
    scored = []
    for check in before.check_points():
        measured = bend_slew(check.slew, check.load)
        error = interpolate(slews, loads, values, check.slew, check.load) - measured
        scored.append((check, abs(error) / max(0.05 * measured, 2e-12)))
    after = before.refined(scored)
    assert pytest.approx(math.sqrt(2.5e-15 * 10.3e-15), rel=1e-12, abs=0) in after.added_loads
    assert pytest.approx(0.5 * (2.5e-15 + 10.3e-15), rel=1e-12, abs=0) not in after.added_loads


def test_check_point_counts_by_kind():
    counts = report.check_counts(grid().check_points())
    assert counts == {"mean/grid": 8, "mid/grid": 8, "grid/mean": 9, "grid/mid": 9, "mean/mean": 6}
    with pytest.raises(ValueError):
        report.check_counts([])
