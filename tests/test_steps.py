# ------------------------------------------------------------------------------
# test_steps.py  Step policy study and whole-step stop times
# ------------------------------------------------------------------------------
from decimal import Decimal
from pathlib import Path

import pytest

from isowave import benches, steps
from isowave.arcs import ArcState
from isowave.benches import CellBench
from isowave.spice.run import Engine, RunError

REPOSITORY = Path(__file__).resolve().parent.parent
SLEW = 18.6e-12
LOAD = 1e-15


def tran_line(point):
    return next(line for line in point.body.splitlines() if line.startswith("tran "))


# ------------------------------------------------------------------------------
# Share of bound
# ------------------------------------------------------------------------------

# 100 ps is bounded at 5 ps and 20 ps at 2 ps, so 10% of the bound is 0.5 ps and 0.2 ps
@pytest.mark.parametrize("reference, shift, inside", [
    (100e-12, 0.499e-12, True), (100e-12, 0.501e-12, False),
    (100e-12, -0.499e-12, True), (100e-12, -0.501e-12, False),
    (20e-12, 0.199e-12, True), (20e-12, 0.201e-12, False)])
def test_share_at_ten_percent_of_bound(reference, shift, inside):
    value = steps.share(reference + shift, reference)
    assert value == pytest.approx(abs(shift) / (0.05 * reference if reference > 40e-12 else 2e-12), rel=1e-6)
    assert steps.within_rule(value) is inside


@pytest.mark.parametrize("garbled", [None, "20e-12", float("nan"), float("inf"), True])
def test_share_of_a_garbled_figure_fails(garbled):
    with pytest.raises(ValueError):
        steps.share(garbled, 20e-12)
    with pytest.raises(ValueError):
        steps.share(20e-12, garbled)


# ------------------------------------------------------------------------------
# Largest shift
# ------------------------------------------------------------------------------

def row(figure, value):
    return {"figure": figure, "share": value, "state": "A:rise>Y:fall:-", "slew": SLEW, "load": LOAD}


@pytest.mark.parametrize("values", [(0.03, 0.07), (0.07, 0.03)])
def test_largest_is_picked_in_either_order(values):
    rows = [row("delay", values[0]), row("slew", values[1])]
    assert steps.largest(rows)["share"] == 0.07
    assert steps.largest(rows, "delay")["share"] == values[0]
    assert steps.largest(rows, "slew")["share"] == values[1]


@pytest.mark.parametrize("values", [(0.02, 0.09), (0.09, 0.02)])
def test_largest_of_one_figure_in_either_order(values):
    rows = [row("slew", values[0]), row("delay", 0.5), row("slew", values[1])]
    assert steps.largest(rows, "slew")["share"] == 0.09


def test_nothing_compared_fails():
    with pytest.raises(RunError, match="nothing was compared"):
        steps.largest([])
    with pytest.raises(RunError, match="nothing was compared for slew"):
        steps.largest([row("delay", 0.01)], "slew")


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def settled(delay, slew):
    """A record whose output crosses 50% at 10 ps + delay, with the slew between 20% and 80%."""
    out = {"0.5000": 10e-12 + delay, "0.2000": 10e-12 + delay + 0.5 * slew, "0.8000": 10e-12 + delay - 0.5 * slew}
    return {"in": {"0.5000": 10e-12}, "out": out, "settled": True}


@pytest.fixture
def falling(setup):
    _, _, _, bench = setup
    state = ArcState("Y", "A", "rise", "fall", ())
    return bench, [(state, SLEW, LOAD, 1e-4)]


def test_records_compare(falling):
    bench, jobs = falling
    rows = steps.compare(bench, jobs, [settled(30e-12, 12e-12)], [settled(30.1e-12, 12.3e-12)])
    shares = {row["figure"]: row["share"] for row in rows}
    assert shares["delay"] == pytest.approx(0.1e-12 / 2e-12, rel=1e-6)
    assert shares["slew"] == pytest.approx(0.3e-12 / 2e-12, rel=1e-6)


def test_record_without_a_crossing_fails(falling):
    bench, jobs = falling
    unsettled = {"t_stop": 1e-9, "v_out_end": 0.5, "settled": False}
    with pytest.raises(RunError, match="no delay"):
        steps.compare(bench, jobs, [unsettled], [settled(30e-12, 12e-12)])
    with pytest.raises(RunError, match="reference: no delay"):
        steps.compare(bench, jobs, [settled(30e-12, 12e-12)], [unsettled])


def test_garbled_record_fails(falling):
    bench, jobs = falling
    garbled = settled(30e-12, 12e-12)
    garbled["out"]["0.5000"] = "late"
    with pytest.raises(RunError):
        steps.compare(bench, jobs, [garbled], [settled(30e-12, 12e-12)])


def test_records_short_of_the_points_fail(falling):
    bench, jobs = falling
    with pytest.raises(RunError, match="1 points, 0 policy"):
        steps.compare(bench, jobs, [], [settled(30e-12, 12e-12)])


# ------------------------------------------------------------------------------
# Study points
# ------------------------------------------------------------------------------

def test_study_points_hold_the_grid_corners_and_centre(setup):
    _, _, cell, _ = setup
    points = steps.study_points(cell)
    slews, loads = sorted(cell.slews), sorted(cell.loads)
    assert len(points) == 9
    for corner in ((slews[0], loads[-1]), (slews[-1], loads[0]), (slews[0], loads[0]), (slews[-1], loads[-1])):
        assert corner in points
    assert (slews[len(slews) // 2], loads[len(loads) // 2]) in points


def test_study_points_of_an_empty_axis_fail():
    with pytest.raises(steps.InputError):
        steps.axis_picks([])


# ------------------------------------------------------------------------------
# Reference settings
# ------------------------------------------------------------------------------

def test_reference_header_and_step(setup):
    kit, corner, cell, bench = setup
    finer = steps.reference_bench(kit, corner, cell)
    assert ".option reltol=1e-05" in finer.transient_header
    assert ".option reltol=0.0001" in bench.transient_header

    # At 329 ps and 130 fF no step is at the floor, so the reference's is a quarter of the landed one
    slew, load, drive = 329.4e-12, 129.6e-15, 0.3e-3
    full = bench.full_ramp(slew, "rise")
    settle = (load + benches.SELF_LOAD_ESTIMATE) * corner.vdd / drive
    landed = max(0.25e-12, min(full, settle) / 25)
    _, step = finer.stop_time(slew, load, "rise", drive)
    assert step == pytest.approx(landed / 4, rel=1e-2)
    assert step <= landed / 4

    state = ArcState("Y", "A", "rise", "fall", ())
    t_stop, t_max = finer.stop_time(slew, load, "rise", drive)
    words = tran_line(finer.transient_point(state, slew, load, t_stop, t_max)).split()
    assert float(words[4]) == pytest.approx(landed / 4, rel=1e-2)


def test_study_refuses_an_unknown_policy(setup):
    kit, corner, cell, _ = setup
    with pytest.raises(steps.InputError, match="unknown policy"):
        steps.run_study(None, kit, corner, cell, policy="nopolicy")


# ------------------------------------------------------------------------------
# Step in use
# ------------------------------------------------------------------------------

# 95 fF and the 5 fF self load through 10 kOhm make an output edge step of 40 ps
@pytest.mark.parametrize("full, expected", [
    (39.999e-12, 40e-12), (40e-12, 40e-12), (40.001e-12, 40.001e-12 / 25), (2000e-12, 40e-12), (500e-12, 20e-12)])
def test_step_of_the_ramp_and_the_edge(full, expected):
    assert benches.largest_step(full, 95e-15, 1e4) == pytest.approx(expected, rel=1e-9)


def test_step_floor():
    assert benches.largest_step(1e-12, 0.0, 1.0) == benches.SMALLEST_STEP
    assert benches.largest_step(1e-9, 0.0, 1e3) == benches.SMALLEST_STEP


# ------------------------------------------------------------------------------
# Stop time in whole steps
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value, expected", [
    (1.234e-12, 1.23e-12), (1.2399999e-12, 1.23e-12), (1.23e-12, 1.23e-12), (9.999e-13, 9.99e-13), (5e-14, 5e-14)])
def test_step_is_cut_to_three_digits(value, expected):
    assert benches.round_step(value) == expected
    assert benches.round_step(value) <= value


@pytest.mark.parametrize("value", [0.0, -1e-12, float("nan"), float("inf")])
def test_step_that_is_no_number_fails(value):
    with pytest.raises(ValueError):
        benches.round_step(value)


@pytest.mark.parametrize("value, count", [
    (123 * 1.23e-12, 123), (123 * 1.23e-12 * (1 + 1e-12), 124), (123.5 * 1.23e-12, 124), (0.5e-12, 1)])
def test_whole_steps_never_shorten(value, count):
    stop = benches.whole_steps(value, 1.23e-12)
    assert stop >= value
    assert stop == pytest.approx(count * 1.23e-12, rel=1e-12)


@pytest.mark.parametrize("value, count", [(41e-12 + 10 * 1.23e-12, 10), (41e-12 + 10.001 * 1.23e-12, 11)])
def test_whole_steps_from_an_origin(value, count):
    stop = benches.whole_steps(value, 1.23e-12, 41e-12)
    assert stop >= value
    assert stop == pytest.approx(41e-12 + count * 1.23e-12, rel=1e-12)


def ramp_end(words_of_alter):
    start, full = Decimal(words_of_alter[6]), Decimal(words_of_alter[7])
    return start + full


@pytest.mark.parametrize("slew, load, drive", [
    (18.6e-12, 1e-15, 0.3e-3), (18.6e-12, 600e-15, 0.3e-3), (2507e-12, 1e-15, 0.3e-3),
    (329.4e-12, 129.6e-15, 0.27e-3), (2507e-12, 600e-15, 1e-5)])
def test_stop_time_is_a_quarter_off_whole_steps_after_the_ramp_in_the_deck(setup, slew, load, drive):
    _, corner, _, bench = setup
    t_stop, t_max = bench.stop_time(slew, load, "rise", drive)
    full = bench.full_ramp(slew, "rise")
    settle = (load + benches.SELF_LOAD_ESTIMATE) * corner.vdd / drive
    estimate = benches.RAMP_START + full + benches.STOP_SETTLE_FACTOR * settle + benches.STOP_MARGIN
    assert estimate <= t_stop < estimate + t_max

    state = ArcState("Y", "A", "rise", "fall", ())
    point = bench.transient_point(state, slew, load, t_stop, t_max)
    words = tran_line(point).split()
    ramp = next(line for line in point.body.splitlines() if line.startswith("alter @va")).split()
    printed_stop, printed_step = Decimal(words[2]), Decimal(words[4])
    assert (printed_stop - ramp_end(ramp) - printed_step / 4) % printed_step == 0
    assert printed_stop >= Decimal(repr(estimate))
    assert float(printed_step) == t_max


def test_stop_time_just_past_a_whole_step(setup, monkeypatch):
    # The margin is set so that the estimate lands a hair past 3590 steps of 0.1 ps after the
    # ramp's end and its quarter step
    _, _, _, bench = setup
    bench = CellBench(bench.kit, bench.corner, bench.cell, step_rule=lambda full, load, resistance: 0.1e-12)
    full = bench.full_ramp(SLEW, "rise")
    ramp_end = benches.RAMP_START + full
    end = ramp_end + 0.25 * 0.1e-12
    drive = (LOAD + benches.SELF_LOAD_ESTIMATE) * bench.vdd / 1e-12
    for steps_past, expected in ((3590.0, 3590), (3590.0 + 1e-6, 3591), (3589.999, 3590)):
        margin = end + steps_past * 0.1e-12 - (ramp_end + benches.STOP_SETTLE_FACTOR * 1e-12)
        monkeypatch.setattr(benches, "STOP_MARGIN", margin)
        t_stop, t_max = bench.stop_time(SLEW, LOAD, "rise", drive)
        assert t_max == 0.1e-12
        assert t_stop == pytest.approx(end + expected * 0.1e-12, rel=1e-12)
        assert t_stop >= end + steps_past * 0.1e-12 * (1 - 1e-15)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, text", [
    (["--cell", "sg13g2_nocell_1", "--corner", "hot125"], "unknown cell"),
    (["--cell", "sg13g2_inv_2", "--corner", "nocorner"], "unknown corner"),
    (["--cell", "sg13g2_inv_2"], "no corner"),
    (["--cell", "sg13g2_inv_2", "--corner", "hot125", "--jobs", "0"], "--jobs")])
def test_command_refuses_bad_input(monkeypatch, capsys, tmp_path, arguments, text):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.chdir(REPOSITORY)
    assert steps.main(arguments + ["--build", str(tmp_path)]) == 2
    assert text in capsys.readouterr().err


def test_bench_needs_both_signoff_files(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "hot125")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(REPOSITORY)
    assert steps.main(["--cell", "sg13g2_inv_2"]) == 2
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_command_that_compares_nothing_fails(monkeypatch, capsys, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.chdir(REPOSITORY)
    monkeypatch.setattr(steps, "run_study", lambda *arguments, **options: steps.Study("sg13g2_inv_2", "hot125", "in-use",
                                                                           [], 9, 2))
    assert steps.main(["--cell", "sg13g2_inv_2", "--corner", "hot125", "--build", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "nothing was compared" in captured.err
    assert "compared =" not in captured.out


# ------------------------------------------------------------------------------
# One point at both settings
# ------------------------------------------------------------------------------

@pytest.mark.ngspice
def test_one_point_at_both_settings(setup, tmp_path):
    kit, corner, cell, _ = setup
    engine = Engine(kit, build=tmp_path, jobs=1, use_cache=False, label="steps")
    state = next(state for state in steps.cell_states(cell) if state.output_edge == "fall")
    study = steps.run_study(engine, kit, corner, cell, states=[state], points=[(SLEW, LOAD)])
    assert study.simulated == {"policy": 1, "reference": 1}
    assert [row["figure"] for row in study.rows] == ["delay", "slew"]
    for row in study.rows:
        assert row["policy"] != row["reference"]
        assert 5e-12 < row["reference"] < 50e-12
        assert steps.within_rule(row["share"])

    # Each setting reached its own deck
    decks = [path.read_text() for path in (tmp_path / "runs" / "steps").glob("*/deck.sp")]
    tran = {deck.count("reltol=1e-05"): next(line for line in deck.splitlines() if line.startswith("tran "))
            for deck in decks if "tran " in deck}
    assert sorted(tran) == [0, 1]
    assert float(tran[1].split()[4]) == pytest.approx(float(tran[0].split()[4]) / 4, rel=1e-2)


def test_rerun_and_known_stops_are_whole_steps_after_the_ramp(setup):
    _, _, cell, bench = setup
    slew, drive = cell.slews[3], 1e-4
    t_stop, t_max = bench.stop_time(slew, cell.loads[2], "rise", drive)
    ramp_end = float(f"{benches.RAMP_START:.6e}") + float(f"{bench.full_ramp(slew, 'rise'):.6e}")
    for wanted in (2 * t_stop, t_stop + 0.3 * t_max, t_stop + t_max * (1 + 1e-9)):
        stop = bench.whole_stop(wanted, t_max, slew, "rise")
        steps = (stop - ramp_end) / t_max - 0.25
        assert stop >= wanted and stop - wanted < t_max
        assert steps == pytest.approx(round(steps), rel=0, abs=1e-6)


@pytest.mark.ngspice
def test_stop_off_the_step_grid_runs_where_the_grid_stalls(tmp_path):
    # a21oi_1 at hot125, B1 rising in 640.8 ps into 4.837 fF with A1A2 = 10: a stop on the
    # step grid after the ramp's end aborted in 11 of 12 probes, a quarter step off it in none
    from isowave import arcs, ecsm
    from isowave.kit import Kit
    from isowave.spice.run import AbortedPoints

    kit = Kit("ihp-sg13g2")
    corner = kit.corner("hot125", REPOSITORY / "signoff" / "isowave.limits.toml")
    cell = kit.shipped(corner).cell("sg13g2_a21oi_1")
    bench = CellBench(kit, corner, cell)
    state = next(state for arc in cell.arcs for state in arcs.arc_states(cell, arc)
                 if state.label() == "B1:rise>Y:fall:A11A20")
    slew, load = 640.8e-12, 4.837e-15
    engine = Engine(kit, build=tmp_path, jobs=2, use_cache=False)
    drive = ecsm.drive_currents(engine, bench, [state])[state]
    t_stop, t_max = bench.stop_time(slew, load, state.input_edge, drive)
    on_grid = t_stop - benches.STOP_PHASE * t_max

    (record,) = engine.run([bench.transient_point(state, slew, load, t_stop, t_max)])
    assert record["settled"]
    with pytest.raises(AbortedPoints) as stalled:
        engine.run([bench.transient_point(state, slew, load, on_grid, t_max)])
    assert any("too small" in line for line in stalled.value.failed[0])
