# ------------------------------------------------------------------------------
# test_worst.py  Default groups: each table the worst of its own figure
# ------------------------------------------------------------------------------
import pytest

from isowave import arcs, ecsm, second
from isowave.grid import Grid
from isowave.kit import ArcSpec


class StubBench:
    vdd = 1.0

    @staticmethod
    def delay(record, state):
        return record["delay"]

    @staticmethod
    def slew(record, state):
        return record["slew"]

    @staticmethod
    def static_currents(state):
        return (0.0, 0.0)


def record(delay, slew, charge):
    return {"delay": delay, "slew": slew, "q_vdd": charge,
            "in": {"0.5000": 0.5e-9}, "t_stop": 1e-9, "bump": 0.0}


GRID = Grid((1e-11, 2e-11), (1e-15, 2e-15))

# Two side states of a falling output: the slower delay has the faster slew and the
# smaller energy, as mux2_1 A0 to X falling shows at hot125
SLOW = {"delay": 100e-12, "slew": 36e-12, "charge": 2e-15}
FAST = {"delay": 80e-12, "slew": 45e-12, "charge": 3e-15}


def cell_arcs(first_slow):
    """A default group over two side states and a when group over the slower one."""
    states = [arcs.ArcState("X", "A", "rise", "fall", (("B", 1),)),
              arcs.ArcState("X", "A", "rise", "fall", (("B", 0),))]
    slow, fast = (states[0], states[1]) if first_slow else (states[1], states[0])
    default = ArcSpec("X", "A", None, None, "negative_unate", "combinational")
    when = ArcSpec("X", "A", "(B)" if slow.side == (("B", 1),) else "(!B)", None, "negative_unate", "combinational")
    return [(default, states), (when, [slow])], slow, fast


def measured_at(points, slow, fast):
    measured = {}
    for slew, load in points:
        for state, figures in ((slow, SLOW), (fast, FAST)):
            measured[(state, slew, load)] = record(figures["delay"], figures["slew"], figures["charge"])
    return measured


def points():
    return GRID.points() + [(check.slew, check.load) for check in GRID.check_points()]


@pytest.mark.parametrize("first_slow", [True, False])
def test_default_group_takes_each_figure_worst(first_slow):
    arc_states, slow, fast = cell_arcs(first_slow)
    tables = ecsm.build_tables(StubBench(), arc_states, measured_at(points(), slow, fast), GRID)
    default = tables[0]
    assert default.delay["fall"][1][1] == pytest.approx(SLOW["delay"], rel=1e-9)
    assert default.slew["fall"][1][1] == pytest.approx(FAST["slew"], rel=1e-9)
    assert default.energy["fall"][1][1] == pytest.approx(FAST["charge"], rel=1e-9)
    assert default.state["fall"][0][0] == slow.label()

    # The when group keeps its own state's figures
    assert tables[1].slew["fall"][0][0] == pytest.approx(SLOW["slew"], rel=1e-9)


@pytest.mark.parametrize("first_slow", [True, False])
def test_default_check_points_compare_against_the_same_worst(first_slow):
    arc_states, slow, fast = cell_arcs(first_slow)
    measured = measured_at(points(), slow, fast)
    tables = ecsm.build_tables(StubBench(), arc_states, measured, GRID)
    rows = ecsm.check_rows(StubBench(), arc_states, tables, measured, GRID, 0)
    assert max(row["ratio"] for row in rows) == pytest.approx(0.0, abs=1e-9)
    default_slews = [row for row in rows if row["figure"] == "slew" and " when " not in row["arc"]]
    assert {row["measured"] for row in default_slews} == {FAST["slew"]}


@pytest.mark.parametrize("first_slow", [True, False])
def test_default_group_below_a_when_group_fails(first_slow):
    arc_states, slow, fast = cell_arcs(first_slow)
    tables = ecsm.build_tables(StubBench(), arc_states, measured_at(points(), slow, fast), GRID)
    tables[0].delay["fall"][1][0] = SLOW["delay"] * (1 - 1e-9)
    ordered = tables if first_slow else [tables[1], tables[0]]
    with pytest.raises(ValueError, match="below"):
        ecsm.check_default_groups(ordered)


def test_default_group_equal_to_a_when_group_passes():
    arc_states, slow, fast = cell_arcs(True)
    tables = ecsm.build_tables(StubBench(), arc_states, measured_at(points(), slow, fast), GRID)
    ecsm.check_default_groups(tables)
    ecsm.check_default_groups(list(reversed(tables)))


def test_default_group_without_the_when_groups_edge_fails():
    arc_states, slow, fast = cell_arcs(True)
    tables = ecsm.build_tables(StubBench(), arc_states, measured_at(points(), slow, fast), GRID)
    del tables[0].delay["fall"]
    with pytest.raises(ValueError, match="no fall table"):
        ecsm.check_default_groups(tables)


def test_a_missing_record_fails():
    arc_states, slow, fast = cell_arcs(True)
    measured = measured_at(points(), slow, fast)
    del measured[(fast, GRID.slews[1], GRID.loads[0])]
    with pytest.raises(KeyError):
        ecsm.build_tables(StubBench(), arc_states, measured, GRID)


@pytest.mark.parametrize("first_slow", [True, False])
def test_second_simulation_compares_each_figure_worst(first_slow):
    arc_states, slow, fast = cell_arcs(first_slow)
    check = second.check_point(GRID)
    deck = {slow: {"delay": SLOW["delay"], "slew": SLOW["slew"], "energy": 2e-15},
            fast: {"delay": FAST["delay"], "slew": FAST["slew"], "energy": 3e-15}}
    tables = [{"cell_fall": [[SLOW["delay"]] * 2] * 2, "fall_transition": [[FAST["slew"]] * 2] * 2}]
    rows = second.table_rows(arc_states[:1], tables, deck, check, GRID)
    assert max(row["ratio"] for row in rows) == pytest.approx(0.0, abs=1e-12)

    energy = {("A", None): {"fall": [[3e-15] * 2] * 2}}
    rows = second.energy_table_rows(arc_states[:1], energy, deck, check, GRID)
    assert rows[0]["ratio"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("first_slow", [True, False])
def test_second_simulation_finds_the_slowest_delay_slew(first_slow):
    # A table that carries the slowest-delay state's slew is 20% below the worst slew
    arc_states, slow, fast = cell_arcs(first_slow)
    check = second.check_point(GRID)
    deck = {slow: {"delay": SLOW["delay"], "slew": SLOW["slew"]},
            fast: {"delay": FAST["delay"], "slew": FAST["slew"]}}
    tables = [{"cell_fall": [[SLOW["delay"]] * 2] * 2, "fall_transition": [[SLOW["slew"]] * 2] * 2}]
    rows = second.table_rows(arc_states[:1], tables, deck, check, GRID)
    slew = next(row for row in rows if row["figure"] == "table_slew")
    assert slew["ratio"] > 1.0
