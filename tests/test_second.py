# ------------------------------------------------------------------------------
# test_second.py  Second simulation: meas decks against the records
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from isowave import arcs, measure, second
from isowave.grid import MEAN, Grid
from isowave.kit import ArcSpec, Kit, LibertyFile
from isowave.spice.run import Engine

REPOSITORY = Path(__file__).resolve().parent.parent
LIMITS = REPOSITORY / "signoff" / "isowave.limits.toml"

GOOD_OUTPUT = """\
Circuit: * isowave second simulation: sg13g2_inv_2 A:rise>Y:fall:- at hot125
delay               =  2.345600e-11 targ=  5.000000e-11 trig=  2.654400e-11
slew_span           =  3.100000e-11 targ=  6.000000e-11 trig=  2.900000e-11
input_half          =  2.654400e-11
output_half         =  5.000000e-11
supply_charge       =  -3.000000e-14 from=  0.000000e+00 to=  1.000000e-09
output_peak         =  1.130000e+00 at=  2.000000e-11
end_current = 2.000000e-09
start_current = 1.000000e-09
"""


# ------------------------------------------------------------------------------
# Reading the deck's output
# ------------------------------------------------------------------------------

def test_every_measure_is_read():
    values = second.read_measures(GOOD_OUTPUT)
    assert values["delay"] == pytest.approx(2.3456e-11, rel=1e-9, abs=0)
    assert values["supply_charge"] == pytest.approx(-3e-14, rel=1e-9, abs=0)
    assert values["start_current"] == pytest.approx(1e-9, rel=1e-9, abs=0)
    assert set(values) == set(second.MEASURES)


@pytest.mark.parametrize("name", second.MEASURES)
def test_missing_measure_fails(name):
    text = "\n".join(line for line in GOOD_OUTPUT.splitlines() if not line.startswith(name))
    with pytest.raises(second.SecondError, match=name):
        second.read_measures(text)


@pytest.mark.parametrize("garbled", [
    "delay               =  2.3456.00e-11 targ=  5.0e-11",
    "delay               =  nan",
    "delay               =  failed",
    "delay               = ",
])
def test_garbled_measure_fails(garbled):
    text = GOOD_OUTPUT.replace(GOOD_OUTPUT.splitlines()[1], garbled)
    with pytest.raises(second.SecondError):
        second.read_measures(text)


# Lines as ngspice 45 prints them for a measure that finds no crossing
@pytest.mark.parametrize("line", [
    " meas tran output_half when v(y)=5.400000e-01 rise=last failed!",
    "Error: measure  output_half  when(WHEN) : out of interval",
    "Error: &output_half: no such variable.",
    "doAnalyses: TRAN:  Timestep too small",
])
def test_failure_line_fails(line):
    with pytest.raises(second.SecondError):
        second.read_measures(GOOD_OUTPUT + line + "\n")


def test_measure_printed_twice_fails():
    with pytest.raises(second.SecondError, match="twice"):
        second.read_measures(GOOD_OUTPUT + "delay = 2.0e-11\n")


# ------------------------------------------------------------------------------
# Figures from the deck
# ------------------------------------------------------------------------------

VALUES = {"delay": 23.4e-12, "slew_span": 31e-12, "input_half": 100e-12, "output_half": 150e-12,
          "supply_charge": -30e-15, "output_peak": -0.05, "start_current": 1e-9, "end_current": 2e-9}


def test_energy_by_hand_on_a_rising_output():
    # 1.2 V * 30 fC = 36 fJ from the supply. Leakage 1.2 V * (1 nA * 100 ps + 2 nA * 900 ps)
    # = 2.28e-18 J. The load takes 10 fF * 1.44 V^2 = 14.4 fJ, leaving 21.59772 fJ.
    figures = second.deck_figures(VALUES, 1.2, 10e-15, "rise", 1.0, 1e-9)
    assert figures["energy"] == pytest.approx(21.59772e-15, rel=1e-9, abs=0)
    assert figures["supply"] == pytest.approx(36e-15, rel=1e-9, abs=0)
    assert figures["bump"] == pytest.approx(0.05, rel=1e-9, abs=0)
    assert figures["delay"] == 23.4e-12
    assert figures["slew"] == 31e-12


def test_energy_by_hand_on_a_falling_output():
    falling = VALUES | {"output_peak": 1.25}
    figures = second.deck_figures(falling, 1.2, 10e-15, "fall", 1.0, 1e-9)
    assert figures["energy"] == pytest.approx(35.99772e-15, rel=1e-9, abs=0)
    assert figures["bump"] == pytest.approx(0.05, rel=1e-9, abs=0)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_energy_follows_the_measure_definition(edge):
    record = {"in": {"0.5000": 100e-12}, "t_stop": 1e-9, "q_vdd": 30e-15}
    mine = second.deck_figures(VALUES, 1.2, 10e-15, edge, 1.0, 1e-9)["energy"]
    theirs = measure.internal_energy(record, 1.2, 10e-15, edge, [1e-9, 2e-9])
    assert mine == pytest.approx(theirs, rel=1e-12, abs=0)


@pytest.mark.parametrize("edge, peak", [("rise", 0.01), ("fall", 1.19)])
def test_no_bump_inside_the_rails(edge, peak):
    figures = second.deck_figures(VALUES | {"output_peak": peak}, 1.2, 10e-15, edge, 1.0, 1e-9)
    assert figures["bump"] == 0.0


def test_slew_divides_by_derate():
    figures = second.deck_figures(VALUES, 1.2, 10e-15, "rise", 0.5, 1e-9)
    assert figures["slew"] == pytest.approx(62e-12, rel=1e-12, abs=0)


@pytest.mark.parametrize("changed", [{"slew_span": 0.0}, {"slew_span": -1e-12}, {"input_half": 0.0},
                                     {"input_half": 1e-9}])
def test_impossible_values_fail(changed):
    with pytest.raises(second.SecondError):
        second.deck_figures(VALUES | changed, 1.2, 10e-15, "rise", 1.0, 1e-9)


# ------------------------------------------------------------------------------
# Bounds
# ------------------------------------------------------------------------------

STATE = arcs.ArcState("Y", "A", "rise", "fall", ())


@pytest.mark.parametrize("figure, deck, base, limit", [
    ("delay", 100e-12, None, 0.25e-12), ("delay", 10e-12, None, 0.1e-12),
    ("slew", 100e-12, None, 0.25e-12), ("slew", 10e-12, None, 0.1e-12),
    ("energy", 6e-15, 30e-15, 0.06e-15), ("energy", -2e-15, -2e-15, 0.05e-15), ("energy", 0.1e-15, 0.1e-15, 0.05e-15),
    ("bump", 0.1, None, 2e-3), ("bump", 0.0, None, 0.5e-3)])
@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_engine_bound_edges(figure, deck, base, limit, share, passes):
    row = second.engine_row(STATE, figure, deck, deck + share * limit, base)
    assert row["bound"] == pytest.approx(limit, rel=1e-9, abs=0)
    assert (row["ratio"] <= 1.0) is passes


@pytest.mark.parametrize("deck, offset, passes", [
    (100e-12, 4.99e-12, True), (100e-12, 5.01e-12, False), (100e-12, -5.01e-12, False),
    (20e-12, 1.99e-12, True), (20e-12, 2.01e-12, False), (20e-12, -2.01e-12, False)])
def test_table_bound_is_five_percent_or_two_ps(deck, offset, passes):
    row = second.table_row("A->Y", "fall", "delay", deck, deck + offset)
    assert (row["ratio"] <= 1.0) is passes


@pytest.mark.parametrize("figure", ["delay", "slew"])
def test_factor_two_fails(figure):
    assert second.engine_row(STATE, figure, 50e-12, 100e-12)["ratio"] > 1.0
    assert second.engine_row(STATE, figure, 100e-12, 50e-12)["ratio"] > 1.0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_row_is_the_largest_use(order):
    rows = [second.engine_row(STATE, "delay", 100e-12, 100.1e-12),
            second.engine_row(STATE, "delay", 100e-12, 100.4e-12)]
    rows = [rows[index] for index in order]
    assert second.worst(rows, "delay")["other"] == 100.4e-12


def test_worst_of_no_row_fails():
    with pytest.raises(second.SecondError):
        second.worst([second.engine_row(STATE, "slew", 1e-11, 1e-11)], "delay")


# ------------------------------------------------------------------------------
# Check point and table rows
# ------------------------------------------------------------------------------

def test_check_point_is_the_middle_centre():
    grid = Grid(tuple(float(value) for value in range(1, 8)), tuple(float(value) for value in range(10, 80, 10)))
    check = second.check_point(grid)
    assert (check.slew_kind, check.load_kind) == (MEAN, MEAN)
    assert (check.slew, check.load) == (3.5, 35.0)


def test_check_point_of_a_two_point_grid():
    check = second.check_point(Grid((1.0, 3.0), (10.0, 30.0)))
    assert (check.slew, check.load) == (2.0, 20.0)


def non_unate_arc():
    spec = ArcSpec("Y", "A", None, None, "non_unate", "combinational")
    states = [arcs.ArcState("Y", "A", "rise", "rise", (("B", 1),)),
              arcs.ArcState("Y", "A", "fall", "rise", (("B", 0),))]
    return spec, states


@pytest.mark.parametrize("slow", [0, 1])
def test_table_compares_the_slowest_state(slow):
    spec, states = non_unate_arc()
    grid = Grid((1.0, 3.0), (10.0, 30.0))
    check = second.check_point(grid)
    deck = {state: {"delay": 80e-12, "slew": 40e-12} for state in states}
    deck[states[slow]] = {"delay": 100e-12, "slew": 60e-12}
    tables = [{"cell_rise": [[100e-12] * 2] * 2, "rise_transition": [[60e-12] * 2] * 2}]
    rows = second.table_rows([(spec, states)], tables, deck, check, grid)
    assert [row["figure"] for row in rows] == ["table_delay", "table_slew"]
    assert max(row["ratio"] for row in rows) == pytest.approx(0.0, abs=1e-12)


def test_table_without_its_edge_state_fails():
    spec, states = non_unate_arc()
    grid = Grid((1.0, 3.0), (10.0, 30.0))
    deck = {state: {"delay": 80e-12, "slew": 40e-12} for state in states}
    tables = [{"cell_fall": [[100e-12] * 2] * 2, "fall_transition": [[60e-12] * 2] * 2}]
    with pytest.raises(second.SecondError):
        second.table_rows([(spec, states)], tables, deck, second.check_point(grid), grid)


@pytest.mark.parametrize("deck, offset, passes", [
    (10e-15, 0.49e-15, True), (10e-15, 0.51e-15, False), (10e-15, -0.51e-15, False),
    (1e-15, 0.099e-15, True), (1e-15, 0.101e-15, False)])
def test_energy_table_bound_is_five_percent_or_a_tenth_fj(deck, offset, passes):
    spec, states = non_unate_arc()
    grid = Grid((1.0, 3.0), (10.0, 30.0))
    figures = {state: {"delay": 80e-12, "energy": 0.0} for state in states}
    figures[states[0]] = {"delay": 100e-12, "energy": deck}
    tables = {("A", None): {"rise": [[deck + offset] * 2] * 2}}
    rows = second.energy_table_rows([(spec, states)], tables, figures, second.check_point(grid), grid)
    assert len(rows) == 1
    assert (rows[0]["ratio"] <= 1.0) is passes


# ------------------------------------------------------------------------------
# Decks of inv_2 at hot125 against the engine
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def second_run(small_library, tmp_path_factory):
    kit = Kit("ihp-sg13g2")
    corner = kit.corner("hot125", LIMITS)
    library = LibertyFile(small_library["lib"])
    engine = Engine(kit, small_library["folder"] / "build", jobs=2, label="second")
    folder = tmp_path_factory.mktemp("second")
    result = second.second_cell(engine, kit, corner, library, "sg13g2_inv_2", str(small_library["header"]),
                                str(small_library["netlist"]), folder, jobs=2)
    return result, engine, folder


@pytest.mark.ngspice
def test_deck_agrees_with_the_records(second_run):
    result, engine, _ = second_run
    assert engine.simulated == 0
    assert len(result.states) == 2
    compared = [row for row in result.rows if row["figure"] in second.FIGURES]
    assert len(compared) == 2 * len(second.FIGURES)
    assert all(row["ratio"] <= 1.0 for row in compared)
    assert all(row["ratio"] <= 1.0 for row in result.rows if row["figure"].startswith("table_"))


@pytest.mark.ngspice
@pytest.mark.parametrize("figure", second.FIGURES)
def test_swapped_edge_fails(second_run, figure):
    result = second_run[0]
    swaps = [row for row in result.edge_swaps if row["figure"] == figure]
    assert len(swaps) == 2
    assert all(row["ratio"] > 1.0 for row in swaps)


@pytest.mark.ngspice
def test_swapped_delay_and_slew_fail(second_run):
    result = second_run[0]
    assert len(result.figure_swaps) == 4
    assert all(row["ratio"] > 1.0 for row in result.figure_swaps)


@pytest.mark.ngspice
def test_deck_with_a_failed_measure_fails(second_run, tmp_path):
    _, _, folder = second_run
    text = (folder / "sg13g2_inv_2" / "state0" / "deck.sp").read_text()
    kit = Kit("ihp-sg13g2")
    with pytest.raises(second.SecondError, match="failed|out of interval|no such"):
        second.run_deck(kit, tmp_path / "failed", text.replace("val=5.400000e-01", "val=2.000000e+00", 1))


@pytest.mark.ngspice
def test_bench_prints_its_figures(bench_environment, small_library, monkeypatch, capsys):
    bench_environment(small_library, "second")
    code = second.main(["--cell", "sg13g2_inv_2", "--lib", str(small_library["lib"]),
                        "--records", str(small_library["folder"] / "build")])
    assert code == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(figures["second_states"]) == 2
    for figure in second.FIGURES:
        assert 0.0 <= float(figures[f"second_{figure}_use_of_bound_pct"]) <= 100.0
    assert int(figures["second_table_rows"]) == 4
    assert 0.0 <= float(figures["second_energy_table_use_of_bound_pct"]) <= 100.0
    assert int(figures["second_simulated_points"]) == 0


def test_bench_on_a_missing_library_fails(bench_environment, small_library, monkeypatch):
    bench_environment(small_library, "second_missing")
    assert second.main(["--cell", "sg13g2_inv_2", "--lib", str(small_library["folder"] / "none.lib")]) == 2


def test_bench_on_a_cell_left_out_fails(bench_environment, small_library, monkeypatch):
    bench_environment(small_library, "second_left_out")
    assert second.main(["--cell", "sg13g2_buf_8", "--lib", str(small_library["lib"])]) == 2


def test_bench_without_records_fails(bench_environment, small_library, monkeypatch, tmp_path):
    bench_environment(small_library, "second_no_records")
    assert second.main(["--cell", "sg13g2_inv_2", "--lib", str(small_library["lib"]),
                        "--records", str(tmp_path / "empty")]) == 2


def test_figures_without_a_table_row_fail():
    rows = [second.engine_row(STATE, figure, 1e-11, 1e-11) for figure in second.FIGURES]
    result = second.SecondResult(second.check_point(Grid((1.0, 3.0), (10.0, 30.0))), [STATE], rows, [], [], [])
    with pytest.raises(second.SecondError):
        second.figure_lines(result)


def test_side_pins_are_held_as_characterisation_holds_them():
    from isowave.benches import CellBench
    kit = Kit("ihp-sg13g2")
    corner = kit.corner("hot125", REPOSITORY / "signoff" / "isowave.limits.toml")
    cell = kit.shipped(corner).cell("sg13g2_nand3_1")
    bench = CellBench(kit, corner, cell)
    state = next(state for state in arcs.arc_states(cell, cell.arcs[0]))
    text = second.deck_text(bench, state, 18.6e-12, 1e-15, 1e-9, 1e-12, "h.spice", "n.spice")
    held = [line for line in text.splitlines() if line.startswith(("vb ", "vc "))]
    assert held == ["vb b 0 pulse(1.08 1.08 0 1p 1p 1 2)", "vc c 0 pulse(1.08 1.08 0 1p 1p 1 2)"]
    assert "alter @vb[pulse] = [ 1.08 1.08 0 1p 1p 1 2 ]" in bench._held("B", 1)
