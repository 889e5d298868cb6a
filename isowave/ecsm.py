# ------------------------------------------------------------------------------
# ecsm.py  NLDM characterisation of a cell at a corner
# ------------------------------------------------------------------------------
import statistics
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from . import arcs as arcmod
from . import measure
from .benches import CellBench, vector_key
from .grid import Grid
from .liberty.tables import interpolate
from .spice.run import RERUN_STOP_FACTOR, AbortedPoints, RunError

ARC_ERROR_FRACTION = 0.05
ARC_ERROR_FLOOR = 2e-12
REFINE_ROUNDS = 4
EDGES = ("rise", "fall")


def bound(measured):
    return max(ARC_ERROR_FRACTION * abs(measured), ARC_ERROR_FLOOR)


@dataclass
class ArcTables:
    arc: object
    delay: dict = field(default_factory=dict)        # edge -> rows of seconds
    slew: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)       # joules
    state: dict = field(default_factory=dict)        # edge -> rows of state labels
    bump: dict = field(default_factory=dict)         # edge -> largest excursion, volts


@dataclass
class PassiveTables:
    """An input pin's internal_power group: energy by input slew, the output held."""
    spec: object                 # kit.PassiveSpec
    load: float                  # the output's load in every run, farads
    energy: dict = field(default_factory=dict)       # edge -> one value a slew, joules
    state: dict = field(default_factory=dict)        # edge -> label of the worst state a slew
    bump: float = 0.0            # largest excursion of the held output, volts


@dataclass
class CellResult:
    cell: object
    corner: object
    grid: Grid
    arcs: list
    pin_caps: dict
    leakage: list
    checks: list                 # final round
    history: list                # every round, for the report
    rounds: int
    transients: int = 0          # distinct (state, slew, load) points simulated
    states: int = 0
    passive: list = field(default_factory=list)      # PassiveTables

    @property
    def misses(self):
        return [row for row in self.checks if row["ratio"] > 1.0]

    @property
    def worst(self):
        return max(self.checks, key=lambda row: row["ratio"]) if self.checks else None

    @property
    def passed(self):
        return bool(self.checks) and not self.misses


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_settled(engine, bench, jobs_list, stage="", least_stops=None, keep_unsettled=False):
    """Transients for (state, slew, load, drive). A point whose analysis aborts is run
    once more one largest step later, and one that has not settled at twice the stop time.

    least_stops, one a job, raises an estimated stop time to a known one. A point that
    has not settled after the rerun is a failed run, unless keep_unsettled is set, when
    its unsettled record is returned for the caller to judge.
    """
    stops = []
    for number, (state, slew, load, drive) in enumerate(jobs_list):
        t_stop, t_max = bench.stop_time(slew, load, state.input_edge, drive)
        if least_stops is not None and least_stops[number] > t_stop:
            t_stop = bench.whole_stop(least_stops[number], t_max, slew, state.input_edge)
        stops.append((t_stop, t_max))
    records, stops = _run_retrying(engine, bench, jobs_list, stops, stage)

    again = [number for number, record in enumerate(records) if not record["settled"]]
    if again:
        longer = []
        for number in again:
            state, slew, _, _ = jobs_list[number]
            t_stop, t_max = stops[number]
            longer.append((bench.whole_stop(RERUN_STOP_FACTOR * t_stop, t_max, slew, state.input_edge), t_max))
        rerun, longer = _run_retrying(engine, bench, [jobs_list[number] for number in again], longer,
                                      f"{stage} reruns".strip())
        for position, (number, record) in enumerate(zip(again, rerun)):
            if not record["settled"] and not keep_unsettled:
                state, slew, load, _ = jobs_list[number]
                label = bench.transient_point(state, slew, load, *longer[position]).label
                raise RunError(f"{bench.cell.name} at {bench.corner.name}, {label}: "
                               f"output not settled at twice the stop time")
            records[number] = record
    return records


def _run_retrying(engine, bench, jobs_list, stops, stage):
    """Records and the stop times they ran to; an aborted point runs once more alone,
    one largest step later."""
    points = [bench.transient_point(state, slew, load, *stop)
              for (state, slew, load, _), stop in zip(jobs_list, stops)]
    try:
        records, failed = engine.run(points, stage), {}
    except AbortedPoints as aborted:
        records, failed = aborted.records, aborted.failed
    stops = list(stops)

    # The kit's models can stall on the last step of a run, so the retry ends one step later
    def retry(number):
        state, slew, load, _ = jobs_list[number]
        t_stop, t_max = stops[number]
        later = bench.transient_point(state, slew, load, t_stop + t_max, t_max)
        engine.count_retry(bench.corner.name, bench.cell.name, stage)
        try:
            (record,) = engine.run([later], f"{stage} abort retries".strip())
        except AbortedPoints as again:
            raise RunError(f"{bench.cell.name} at {bench.corner.name}, {points[number].label}: aborted at "
                           f"{t_stop:.6e} s ({' / '.join(failed[number])}) and at {t_stop + t_max:.6e} s "
                           f"({' / '.join(again.failed[0])})") from None
        return number, record, (t_stop + t_max, t_max)

    if failed:
        with ThreadPoolExecutor(max_workers=engine.jobs) as pool:
            for number, record, stop in pool.map(retry, sorted(failed)):
                records[number] = record
                stops[number] = stop
    return records, stops


def static_figures(engine, bench, states, cell=None):
    """Drive current at vdd/2 for each state's final vector and, given a cell, its
    leakage per when state, from one static script.

    Each input vector with the output open is one point, which gives the supply current
    of the states that start or end there (kept in bench.static_supply for the internal
    energy) and the leakage of the when states that hold there.
    """
    driven, opened = {}, {}
    for state in states:
        driven[vector_key(state.end_levels())] = state.end_levels()
        for levels in (state.start_levels(), state.end_levels()):
            opened[vector_key(levels)] = levels
    rows = []
    for when in cell.leakage_whens if cell else ():
        for levels in arcmod.leakage_vectors(cell, when):
            rows.append((when, vector_key(levels)))
            opened[vector_key(levels)] = levels
    driven_keys, opened_keys = list(driven), list(opened)
    points = [bench.static_point(driven[key], f"drive {key}", True) for key in driven_keys]
    points += [bench.static_point(opened[key], f"open {key}", False) for key in opened_keys]
    records = engine.run(points, f"{bench.corner.name} {bench.cell.name} static bench")

    currents = {}
    for key, record in zip(driven_keys, records):
        current = abs(record["iprobe"])
        if not current > 0:
            raise RunError(f"{bench.cell.name}: no drive current at {key}")
        currents[key] = current
    drive = {state: currents[vector_key(state.end_levels())] for state in states}

    open_records = dict(zip(opened_keys, records[len(driven_keys):]))
    for state in states:
        for levels in (state.start_levels(), state.end_levels()):
            bench.keep_static_supply(levels, open_records[vector_key(levels)])

    power = {}
    for when, key in rows:
        power.setdefault(when, []).append(bench.static_power(open_records[key], opened[key]))
    return drive, [(when, sum(values) / len(values)) for when, values in power.items()]


def drive_currents(engine, bench, states):
    return static_figures(engine, bench, states)[0]


# ------------------------------------------------------------------------------
# Tables and checks
# ------------------------------------------------------------------------------

def _figures(bench, state, record, load):
    try:
        energy = measure.internal_energy(record, bench.vdd, load, state.output_edge, bench.static_currents(state))
    except measure.MeasureError as error:
        raise RunError(f"{bench.cell.name}, {state.label()} load={load:.4g}: {error}") from None
    return {
        "delay": bench.delay(record, state),
        "slew": bench.slew(record, state),
        "energy": energy,
        "bump": record["bump"],
    }


FIGURES = ("delay", "slew", "energy")


def worst_figures(bench, states, measured, slew, load, edge):
    """Each figure the worst over the states of one output edge, separately: the largest
    delay, slew and energy, and the largest bump. state is the state of the largest delay,
    whose waveforms a default group carries (section 6)."""
    mine = []
    for state in states:
        if state.output_edge == edge:
            mine.append((state, _figures(bench, state, measured[(state, slew, load)], load)))
    if not mine:
        raise ValueError(f"no state with an output {edge}")
    worst = {}
    for name in FIGURES:
        worst[name] = arcmod.slowest((figures[name], figures) for _, figures in mine)[0]
    worst["bump"] = max(figures["bump"] for _, figures in mine)
    worst["state"] = arcmod.slowest((figures["delay"], state) for state, figures in mine)[1]
    return worst


def build_tables(bench, arc_states, measured, grid):
    tables = []
    for arc, states in arc_states:
        result = ArcTables(arc)
        for edge in EDGES:
            if not any(state.output_edge == edge for state in states):
                continue
            rows = {name: [] for name in FIGURES + ("state",)}
            bump = 0.0
            for slew in grid.slews:
                row = {name: [] for name in rows}
                for load in grid.loads:
                    worst = worst_figures(bench, states, measured, slew, load, edge)
                    for name in FIGURES:
                        row[name].append(worst[name])
                    row["state"].append(worst["state"].label())
                    bump = max(bump, worst["bump"])
                for name in rows:
                    rows[name].append(row[name])
            result.delay[edge], result.slew[edge] = rows["delay"], rows["slew"]
            result.energy[edge], result.state[edge] = rows["energy"], rows["state"]
            result.bump[edge] = bump
        tables.append(result)
    check_default_groups(tables)
    return tables


def check_default_groups(tables):
    """A default group's delay is never below a when group's of the same pin and edge."""
    for default in tables:
        if default.arc.when:
            continue
        for other in tables:
            arc = other.arc
            if not arc.when or (arc.related_pin, arc.output) != (default.arc.related_pin, default.arc.output):
                continue
            for edge, rows in other.delay.items():
                if edge not in default.delay:
                    raise ValueError(f"{arc.related_pin}->{arc.output}: the default group has no {edge} "
                                     f"table but the group when {arc.when} has one")
                for row, mine in zip(rows, default.delay[edge]):
                    for value, own in zip(row, mine):
                        if own < value:
                            raise ValueError(f"{arc.related_pin}->{arc.output} {edge}: the default group's "
                                             f"delay {own:.4e} s is below {value:.4e} s when {arc.when}")


def check_row(arc, edge, figure, check, measured, value, round_number=0, **extra):
    """A modelled figure against ngspice at one check point, with its share of the bound."""
    error = value - measured
    return {
        "arc": arc, "edge": edge, **extra, "figure": figure, "slew": check.slew, "load": check.load,
        "kind": f"{check.slew_kind}/{check.load_kind}", "measured": measured, "table": value,
        "error": error, "error_pct": 100.0 * error / measured if measured else float("inf"),
        "bound": bound(measured), "ratio": abs(error) / bound(measured), "round": round_number, "check": check,
    }


def check_rows(bench, arc_states, tables, measured, grid, round_number):
    rows = []
    for (arc, states), table in zip(arc_states, tables):
        for edge in table.delay:
            for check in grid.check_points():
                figures = worst_figures(bench, states, measured, check.slew, check.load, edge)
                for name, values in (("delay", table.delay[edge]), ("slew", table.slew[edge])):
                    predicted = interpolate(grid.slews, grid.loads, values, check.slew, check.load)
                    label = f"{arc.related_pin}->{arc.output}" + (f" when {arc.when}" if arc.when else "")
                    rows.append(check_row(label, edge, name, check, figures[name], predicted, round_number))
    return rows


# ------------------------------------------------------------------------------
# Input edges that hold the output
# ------------------------------------------------------------------------------

def passive_energy(bench, state, record, load):
    try:
        return measure.internal_energy(record, bench.vdd, load, None, bench.static_currents(state))
    except measure.MeasureError as error:
        raise RunError(f"{bench.cell.name}, {state.label()}: {error}") from None


def build_passive(bench, passive_states, measured, slews, load):
    """Each group's energy a slew and edge, the largest over the states it covers."""
    tables = []
    for spec, states in passive_states:
        result = PassiveTables(spec, load)
        for edge in EDGES:
            mine = [state for state in states if state.input_edge == edge]
            if not mine:
                continue
            values, labels = [], []
            for slew in slews:
                energy, state = arcmod.slowest(
                    (passive_energy(bench, state, measured[(state, slew, load)], load), state) for state in mine)
                values.append(energy)
                labels.append(state.label())
                result.bump = max([result.bump] + [measured[(state, slew, load)]["bump"] for state in mine])
            result.energy[edge], result.state[edge] = values, labels
        tables.append(result)
    return tables


def run_passive(engine, bench, passive_states, drive, grid, stage):
    """Records of every state at every slew of the written grid, into its first load."""
    states = list(dict.fromkeys(state for _, group in passive_states for state in group))
    load = grid.loads[0]
    jobs = [(state, slew, load, drive[state]) for state in states for slew in grid.slews]
    records = run_settled(engine, bench, jobs, stage)
    measured = {(state, slew, load): record for (state, slew, load, _), record in zip(jobs, records)}
    return build_passive(bench, passive_states, measured, grid.slews, load), len(jobs)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def characterise(engine, kit, corner, cell, refine_rounds=REFINE_ROUNDS):
    bench = CellBench(kit, corner, cell)
    arc_states = [(arc, arcmod.arc_states(cell, arc)) for arc in cell.arcs]
    all_states = list(dict.fromkeys(state for _, states in arc_states for state in states))
    passive_states = arcmod.held_groups(cell)
    held = list(dict.fromkeys(state for _, states in passive_states for state in states))
    drive, leak = static_figures(engine, bench, all_states + held, cell)

    grid = Grid(tuple(cell.slews), tuple(cell.loads))
    measured, history = {}, []
    for round_number in range(refine_rounds + 1):
        wanted = grid.points() + [(c.slew, c.load) for c in grid.check_points()]
        jobs = [(state, slew, load, drive[state]) for state in all_states for slew, load in wanted
                if (state, slew, load) not in measured]
        stage = f"{corner.name} {cell.name} round {round_number + 1} of at most {refine_rounds + 1}"
        for (state, slew, load, _), record in zip(jobs, run_settled(engine, bench, jobs, stage)):
            measured[(state, slew, load)] = record
        tables = build_tables(bench, arc_states, measured, grid)
        checks = check_rows(bench, arc_states, tables, measured, grid, round_number)
        history += checks
        if all(row["ratio"] <= 1.0 for row in checks) or round_number == refine_rounds:
            break
        grid = grid.refined([(row["check"], row["ratio"]) for row in checks])

    passive, held_points = [], 0
    if passive_states:
        stage = f"{corner.name} {cell.name} edges that hold the output"
        passive, held_points = run_passive(engine, bench, passive_states, drive, grid, stage)

    pin_caps = {}
    on_grid = set(grid.points())
    for pin in cell.inputs:
        for edge in EDGES:
            values = []
            for (state, slew, load), record in measured.items():
                if state.related_pin == pin and state.input_edge == edge and (slew, load) in on_grid:
                    try:
                        values.append(measure.pin_capacitance(record, bench.vdd, edge))
                    except measure.MeasureError as error:
                        raise RunError(f"{cell.name} at {corner.name}, {state.label()} slew={slew:.4g} "
                                       f"load={load:.4g}: {error}") from None
            if values:
                pin_caps.setdefault(pin, {})[edge] = (statistics.median(values), min(values), max(values))
    return CellResult(cell, corner, grid, tables, pin_caps, leak, checks, history, round_number,
                      len(measured) + held_points, len(all_states) + len(held), passive)
