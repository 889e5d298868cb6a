# ------------------------------------------------------------------------------
# test_retry.py  Point markers, charged log lines and the abort retry
# ------------------------------------------------------------------------------
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from isowave import arcs, cli, ecsm, report
from isowave.benches import CellBench
from isowave.grid import Grid
from isowave.kit import Kit
from isowave.spice.run import LOG_FAILURE, AbortedPoints, Engine, RunError, charge_failures
from isowave.spice.script import Point, control_deck, marker

REPOSITORY = Path(__file__).resolve().parent.parent
LIMITS = REPOSITORY / "signoff" / "isowave.limits.toml"
KIT_NAME = "ihp-sg13g2"
DECK = "run/deck.sp"

# a21oi_1 at hot125, B1 falling at the first index slew into the fifth index load
A21OI = "sg13g2_a21oi_1"
SLEW = 18.6e-12
LOAD = 108e-15
BEFORE_LOAD = 1e-15
AFTER_LOAD = 23.4e-15
STALL_STOP = 11.63562e-9         # stop time computed for this point by today's benches
LARGEST_STEP = 1.24e-12          # largest step computed for this point by today's benches

# Stop times at which the first run stalls on its last step and the retry one
# step later settles. A1A2 = 10 does so at the computed stop time itself. A1A2 = 01
# stalls there and one step later as well, so it is run from the next stop time
# that stalls and then settles.
STALLS_THEN_SETTLES = [({"A1": 1, "A2": 0}, STALL_STOP), ({"A1": 0, "A2": 1}, STALL_STOP + LARGEST_STEP)]
STALLS_TWICE = ({"A1": 0, "A2": 1}, STALL_STOP)


# ------------------------------------------------------------------------------
# Log scan
# ------------------------------------------------------------------------------

def log(*entries):
    """Log lines: an int is that point's marker, a str is printed as it is."""
    return [marker(entry) if isinstance(entry, int) else entry for entry in entries]


def test_clean_log_charges_nothing():
    lines = log("Circuit: * bench", 0, "Reference value :  2.1e-10", 1, "No. of Data Rows : 9402", 2)
    assert charge_failures(lines, 3, DECK) == {}


def test_failure_before_every_marker_fails_script():
    lines = log("Error: unknown subckt: x1 y a vdd vss sg13_lv_nmos", 0, 1)
    with pytest.raises(RunError, match=r"^run/deck\.sp: Error: unknown subckt"):
        charge_failures(lines, 2, DECK)


@pytest.mark.parametrize("charged", [0, 1, 2])
def test_failure_is_charged_to_preceding_marker(charged):
    entries = []
    for index in range(3):
        entries += [index, f"Reference value :  {index}e-10"]
        if index == charged:
            entries += ["doAnalyses: TRAN:  Timestep too small; time = 1.16356e-08", "tran simulation(s) aborted"]
    found = charge_failures(log(*entries), 3, DECK)
    assert list(found) == [charged]
    assert found[charged] == ["doAnalyses: TRAN:  Timestep too small; time = 1.16356e-08",
                              "tran simulation(s) aborted"]


def test_failures_of_two_points_stay_apart():
    lines = log(0, "Error: RHS \"v(nosuchnode)\" invalid", 1, 2, "singular matrix:  check node y")
    assert charge_failures(lines, 3, DECK) == {0: ['Error: RHS "v(nosuchnode)" invalid'],
                                               2: ["singular matrix:  check node y"]}


@pytest.mark.parametrize("markers", [
    [0, 2, 1],
    [1, 0, 2],
    [0, 2],
    [0, 1],
    [1, 2],
    [0, 1, 1, 2],
    [0, 1, 2, 3],
    [],
], ids=["swapped", "swapped_first", "middle_missing", "last_missing", "first_missing", "repeated", "extra",
        "none"])
def test_garbled_markers_fail_script(markers):
    with pytest.raises(RunError, match=r"^run/deck\.sp: log"):
        charge_failures(log(*markers), 3, DECK)


def test_marker_with_trailing_text_is_no_marker():
    lines = log(0, f"{marker(1)} extra", 2)
    with pytest.raises(RunError, match="marker of point 2 where point 1 was due"):
        charge_failures(lines, 3, DECK)


@pytest.mark.parametrize("line", [
    "ERROR: no such vector",
    "Error: RHS invalid",
    "doAnalyses: TRAN:  TIMESTEP TOO SMALL",
    "tran simulation(s) Aborted",
    "Warning: Singular matrix",
])
def test_failure_pattern_ignores_case(line):
    assert LOG_FAILURE.search(line)
    assert charge_failures(log(0, line), 1, DECK) == {0: [line]}


def test_marker_line_is_not_a_failure():
    assert not LOG_FAILURE.search(marker(12345))


# ------------------------------------------------------------------------------
# Markers in the control block
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def inv_bench():
    kit = Kit(KIT_NAME)
    corner = kit.corner("hot125", LIMITS)
    cell = kit.shipped(corner).cell("sg13g2_inv_2")
    return CellBench(kit, corner, cell), arcs.arc_states(cell, cell.arcs[0])


def analysis_lines(text):
    return [number for number, line in enumerate(text.splitlines())
            if re.match(r"^(tran|op|dc|ac)\b", line)]


def test_every_stanza_echoes_its_marker_first(inv_bench):
    bench, states = inv_bench
    points = [bench.transient_point(states[0], SLEW, 1e-15, 300e-12, 1e-12),
              bench.static_point(states[0].end_levels(), "drive", True),
              bench.transient_point(states[1], SLEW, 1e-15, 300e-12, 1e-12)]
    for header in (bench.transient_header, bench.static_header):
        lines = control_deck(header, points).splitlines()
        echoes = [number for number, line in enumerate(lines) if line.startswith("echo ")]
        assert [lines[number] for number in echoes] == [f"echo {marker(index)}" for index in range(3)]
        analyses = analysis_lines("\n".join(lines))
        assert len(analyses) == 3
        assert all(echo < analysis for echo, analysis in zip(echoes, analyses))
        assert all(analysis < echo for analysis, echo in zip(analyses, echoes[1:]))


# ------------------------------------------------------------------------------
# Engine with a stand-in for ngspice
# ------------------------------------------------------------------------------

def counting_point(label):
    body = f"* {label}\ndestroy all\nop\nlet point = {{index}}\nwrdata {{file}} v(a) point"
    return Point("* stand-in deck\nv1 a 0 1\nr1 a 0 1k", body, ["v(a)"], {"va": "v(a)"},
                 lambda columns: {"va": float(columns["va"][0])}, "stand-in", label)


class ScriptedEngine(Engine):
    """Engine whose ngspice writes every point's file whole and a log with set failure lines."""

    def __init__(self, *arguments, failures=None, before=(), **options):
        super().__init__(*arguments, **options)
        self.failures = failures or {}
        self.before = list(before)

    def _ngspice(self, folder, console):
        count = (folder / "deck.sp").read_text().count("\necho ")
        lines = ["Circuit: * stand-in deck"] + self.before
        for index in range(count):
            lines += [marker(index)] + self.failures.get(index, [])
            (folder / f"p{index:05d}.dat").write_text(
                f"v(a) point\n {0.5 + index: .8e} {float(index): .8e}\n")
        (folder / "ngspice.log").write_text("\n".join(lines) + "\n")
        return 0


@pytest.fixture(scope="module")
def kit():
    return Kit(KIT_NAME)


def test_failure_line_fails_a_whole_file(kit, tmp_path):
    engine = ScriptedEngine(kit, build=tmp_path, failures={1: ["Error: RHS invalid"]}, keep_waves=True)
    points = [counting_point(f"p{index}") for index in range(3)]
    with pytest.raises(AbortedPoints, match=r"deck\.sp: point 1 \(p1\): Error: RHS invalid$") as failure:
        engine.run(points)
    records = failure.value.records
    assert failure.value.failed == {1: ["Error: RHS invalid"]}
    assert records[1] is None and engine.store.get(points[1].key) is None
    (wave,) = (tmp_path / "runs").rglob("p00001.dat")
    assert wave.read_text().endswith("\n")
    assert [record["va"] for record in (records[0], records[2])] == [0.5, 2.5]
    assert engine.store.get(points[0].key) == records[0]
    assert engine.store.get(points[2].key) == records[2]
    assert engine.simulated == 2


def test_failed_point_is_a_run_error_and_keeps_the_others(kit, tmp_path):
    engine = ScriptedEngine(kit, build=tmp_path, failures={2: ["singular matrix"]})
    points = [counting_point(f"p{index}") for index in range(3)]
    with pytest.raises(RunError, match=r"deck\.sp: point 2 \(p2\): singular matrix$"):
        engine.run(points)
    assert engine.store.get(points[2].key) is None
    assert [engine.store.get(point.key)["va"] for point in points[:2]] == [0.5, 1.5]


def test_broken_file_beside_failed_point_is_no_retry(kit, tmp_path):
    class ShortEngine(ScriptedEngine):
        def _ngspice(self, folder, console):
            super()._ngspice(folder, console)
            (folder / "p00000.dat").unlink()
            return 0

    engine = ShortEngine(kit, build=tmp_path, failures={1: ["singular matrix"]})
    points = [counting_point(f"p{index}") for index in range(3)]
    with pytest.raises(RunError) as failure:
        engine.run(points)
    assert not isinstance(failure.value, AbortedPoints)
    assert "point 0 (p0): p00000.dat was not written" in str(failure.value)
    assert "point 1 (p1): singular matrix" in str(failure.value)
    assert engine.store.get(points[2].key)["va"] == 2.5


def test_failure_before_markers_fails_every_point(kit, tmp_path):
    engine = ScriptedEngine(kit, build=tmp_path, before=["Error: Library couldn't be loaded!"])
    points = [counting_point(f"p{index}") for index in range(2)]
    with pytest.raises(RunError, match="Library couldn't be loaded") as failure:
        engine.run(points)
    assert not isinstance(failure.value, AbortedPoints)
    assert all(engine.store.get(point.key) is None for point in points)


def test_console_failure_counts_as_before_markers(kit, tmp_path):
    class ConsoleEngine(ScriptedEngine):
        def _ngspice(self, folder, console):
            console.write("Error: could not open log\n")
            return super()._ngspice(folder, console)

    engine = ConsoleEngine(kit, build=tmp_path)
    with pytest.raises(RunError, match="could not open log"):
        engine.run([counting_point("p0")])


def test_missing_log_fails_script(kit, tmp_path):
    class SilentEngine(ScriptedEngine):
        def _ngspice(self, folder, console):
            super()._ngspice(folder, console)
            (folder / "ngspice.log").unlink()
            return 0

    with pytest.raises(RunError, match="wrote no log"):
        SilentEngine(kit, build=tmp_path).run([counting_point("p0")])


# ------------------------------------------------------------------------------
# Real stall of a21oi_1 at hot125
# ------------------------------------------------------------------------------

class RecordingEngine(Engine):
    """Engine that keeps the points, stage and failed points of every call."""

    def __init__(self, *arguments, **options):
        super().__init__(*arguments, **options)
        self.calls = []

    def run(self, points, stage=""):
        call = {"points": points, "stage": stage, "failed": {}}
        self.calls.append(call)
        try:
            return super().run(points, stage)
        except AbortedPoints as aborted:
            call["failed"] = aborted.failed
            raise


class PinnedBench:
    """The real bench, with the stop time and largest step of the stalling load pinned."""

    def __init__(self, bench, t_stop):
        self.bench = bench
        self.t_stop = t_stop

    def __getattr__(self, name):
        return getattr(self.bench, name)

    def stop_time(self, slew, load, edge, drive):
        if load == LOAD:
            return self.t_stop, LARGEST_STEP
        return self.bench.stop_time(slew, load, edge, drive)


@pytest.fixture(scope="module")
def a21oi():
    kit = Kit(KIT_NAME)
    corner = kit.corner("hot125", LIMITS)
    cell = kit.shipped(corner).cell(A21OI)
    states = [state for arc in cell.arcs for state in arcs.arc_states(cell, arc)]
    return kit, CellBench(kit, corner, cell), states


def b1_falling(states, side):
    return next(state for state in states
                if state.related_pin == "B1" and state.input_edge == "fall" and dict(state.side) == side)


def three_jobs(engine, bench, state):
    drive, _ = ecsm.static_figures(engine, bench, [state])
    return [(state, SLEW, load, drive[state]) for load in (BEFORE_LOAD, LOAD, AFTER_LOAD)]


def stop_of(point):
    return float(re.search(r"^tran \S+ (\S+) ", point.body, re.MULTILINE).group(1))


@pytest.mark.ngspice
@pytest.mark.parametrize("side, t_stop", STALLS_THEN_SETTLES, ids=["A1A2_10", "A1A2_01"])
def test_stalled_point_settles_one_step_later(a21oi, tmp_path, side, t_stop):
    kit, bench, states = a21oi
    state = b1_falling(states, side)
    engine = RecordingEngine(kit, build=tmp_path, jobs=1)
    jobs = three_jobs(engine, bench, state)
    engine.calls.clear()
    simulated = engine.simulated
    records = ecsm.run_settled(engine, PinnedBench(bench, t_stop), jobs, "r17")

    # first script: the stall is charged to the middle point only
    first, retry = engine.calls
    assert first["stage"] == "r17" and len(first["points"]) == 3
    assert list(first["failed"]) == [1]
    assert any("Timestep too small" in line for line in first["failed"][1])
    assert stop_of(first["points"][1]) == pytest.approx(t_stop, rel=1e-6, abs=0)
    stalled = first["points"][1]
    assert engine.store.get(stalled.key) is None
    for number in (0, 2):
        assert records[number]["settled"]
        assert engine.store.get(first["points"][number].key) == records[number]

    # retry: alone, one largest step later, cached under its own key
    (later,) = retry["points"]
    assert retry["stage"] == "r17 abort retries" and retry["failed"] == {}
    assert stop_of(later) == pytest.approx(t_stop + LARGEST_STEP, rel=1e-6, abs=0)
    assert later.key != stalled.key
    assert records[1]["settled"]
    assert records[1]["t_stop"] == pytest.approx(t_stop + LARGEST_STEP, rel=1e-6, abs=0)
    assert engine.store.get(later.key) == records[1]
    assert engine.simulated - simulated == 3
    assert engine.retried == {("hot125", A21OI, "r17"): 1}
    assert engine.retries() == engine.retries("hot125", A21OI) == 1
    assert engine.retries("hot125", "sg13g2_inv_2") == 0

    # A second engine stalls again on the uncached point and finds the rest stored.
    again = Engine(kit, build=tmp_path, jobs=1)
    assert ecsm.run_settled(again, PinnedBench(bench, t_stop), jobs, "r17") == records
    assert (again.simulated, again.cached, again.retries()) == (0, 3, 1)
    assert again.store.get(stalled.key) is None


@pytest.mark.ngspice
def test_point_stalling_twice_fails_run(a21oi, tmp_path):
    kit, bench, states = a21oi
    side, t_stop = STALLS_TWICE
    state = b1_falling(states, side)
    engine = RecordingEngine(kit, build=tmp_path, jobs=1)
    jobs = three_jobs(engine, bench, state)
    engine.calls.clear()
    with pytest.raises(RunError) as failure:
        ecsm.run_settled(engine, PinnedBench(bench, t_stop), jobs, "r17")
    message = str(failure.value)
    assert f"{A21OI} at hot125, {state.label()} slew=1.86e-11 load=1.08e-13" in message
    assert message.count("Timestep too small") == 2
    assert "time = 1.16356e-08" in message and "time = 1.16369e-08" in message

    first, retry = engine.calls
    assert list(first["failed"]) == [1] and list(retry["failed"]) == [0]
    assert engine.store.get(first["points"][1].key) is None
    assert engine.store.get(retry["points"][0].key) is None
    assert all(engine.store.get(first["points"][number].key)["settled"] for number in (0, 2))
    assert engine.retries("hot125", A21OI) == 1


# ------------------------------------------------------------------------------
# Benches without a retry
# ------------------------------------------------------------------------------

@pytest.mark.ngspice
def test_failed_static_point_fails_its_run_by_name(kit, inv_bench, tmp_path):
    # Operating points print little, so a block-buffered stdout would hold the
    # markers back and put the error line ahead of every one of them.
    bench, states = inv_bench
    points = [bench.static_point(state.end_levels(), f"drive {state.label()}", True) for state in states]
    points.insert(1, bench.static_point(states[0].start_levels(), "broken", True))
    points[1].body += "\nlet spare = v(nosuchnode)"
    engine = Engine(kit, build=tmp_path, jobs=1)
    with pytest.raises(RunError, match=r"point 1 \(broken\): .*nosuchnode"):
        engine.run(points)
    assert engine.store.get(points[1].key) is None
    assert all(engine.store.get(point.key) is not None for point in (points[0], points[2]))


# ------------------------------------------------------------------------------
# Retry counts
# ------------------------------------------------------------------------------

def test_retries_add_up_by_corner_cell_and_stage(kit, tmp_path):
    engine = Engine(kit, build=tmp_path)
    for key in [("hot125", "sg13g2_inv_2", "round 1"), ("hot125", "sg13g2_inv_2", "round 2"),
                ("hot125", "sg13g2_inv_2", "round 2"), ("hot125", A21OI, "round 1"), ("typ25", A21OI, "round 1")]:
        engine.count_retry(*key)
    assert engine.retries() == 5
    assert engine.retries("hot125") == 4
    assert engine.retries("hot125", "sg13g2_inv_2") == 3
    assert engine.retries("hot125", A21OI) == engine.retries("typ25", A21OI) == 1
    assert engine.retries("hot125", "sg13g2_inv_2", "round 2") == 2
    assert engine.retries("cold_m40") == engine.retries("hot125", "sg13g2_buf_8") == 0


def test_count_line_names_the_retries(kit, tmp_path):
    engine = Engine(kit, build=tmp_path)
    engine.simulated, engine.cached = 1476, 12
    engine.count_retry("hot125", A21OI, "round 1")
    engine.count_retry("hot125", A21OI, "round 1")
    assert cli.count_line(engine) == "1476 points simulated, 12 from the cache, 2 retried after an abort\n"


def summary_result(cell):
    return SimpleNamespace(
        cell=SimpleNamespace(name=cell), corner=SimpleNamespace(name="hot125", reference=True),
        grid=Grid((1e-11, 2e-11), (1e-15, 2e-15)), checks=[], worst=None, arcs=[], passed=False,
        rounds=0, pin_caps={}, transients=12, states=2)


def test_summary_carries_each_cells_retries():
    results = [summary_result("sg13g2_inv_2"), summary_result(A21OI)]
    for counts in ((0, 3), (3, 0)):
        retried = {("hot125", "sg13g2_inv_2"): counts[0], ("hot125", A21OI): counts[1]}
        records = report.summary_records(results, retried)
        assert [record["abort_retries"] for record in records] == list(counts)
    assert all("abort_retries" not in record for record in report.summary_records(results))


def test_summary_without_a_cells_count_fails():
    with pytest.raises(KeyError):
        report.summary_records([summary_result(A21OI)], {("hot125", "sg13g2_inv_2"): 0})
