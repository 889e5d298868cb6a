# ------------------------------------------------------------------------------
# steps.py  Time-step policy against a finer reference
# ------------------------------------------------------------------------------
import math
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import arcs as arcmod
from . import benches
from .benches import REFERENCE_RELTOL, CellBench
from .ecsm import bound, drive_currents, run_settled
from .gate import bench_context, bench_parser
from .kit import InputError, Kit, read_limits
from .measure import MeasureError
from .spice.run import Engine, RunError

RULE_SHARE = 0.10                # largest shift of the policy, as a share of its bound
FIGURES = ("delay", "slew")

# ------------------------------------------------------------------------------
# Candidate policies
# ------------------------------------------------------------------------------

LANDED_SELF_LOAD = 10e-15        # self load of the earlier step, the stop time's
INFINITE = float("inf")


def _faster_edge(count):
    return lambda full, load, resistance: max(
        benches.SMALLEST_STEP, min(full, (load + LANDED_SELF_LOAD) * resistance) / count)


def _output_edge(count):
    return lambda full, load, resistance: max(
        benches.SMALLEST_STEP, (full * (load + LANDED_SELF_LOAD) * resistance) ** 0.5 / count)


def _edge(self_load, ramps, count):
    return lambda full, load, resistance: max(
        benches.SMALLEST_STEP, min(ramps * full, (load + self_load) * resistance) / count)


def _one_step_ramp(self_load, count, ramp_count):
    def rule(full, load, resistance):
        edge = (load + self_load) * resistance / count
        return max(benches.SMALLEST_STEP, edge if full <= edge else min(edge, full / ramp_count))
    return rule


# Policies that the study can run against the reference
POLICIES = {
    "in-use":       benches.largest_step,
    "landed":       _faster_edge(25),
    "faster/12":    _faster_edge(12),
    "faster/8":     _faster_edge(8),
    "output/25":    _output_edge(25),
    "settle/25":    _edge(LANDED_SELF_LOAD, INFINITE, 25),
    "settle/20":    _edge(LANDED_SELF_LOAD, INFINITE, 20),
    "settle4/25":   _edge(LANDED_SELF_LOAD, 4, 25),
    "edge3f/4/25":  _edge(3e-15, 4, 25),
    "edge5f/1/25":  _edge(5e-15, 1, 25),
    "ramp3f/25/25": _one_step_ramp(3e-15, 25, 25),
    "ramp5f/25/12": _one_step_ramp(5e-15, 25, 12),
}


# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

def axis_picks(values):
    """First, middle and last value of a shipped axis."""
    values = sorted(values)
    if not values:
        raise InputError("an index axis is empty")
    return list(dict.fromkeys((values[0], values[len(values) // 2], values[-1])))


def study_points(cell):
    """Corners, centre and edge midpoints of the shipped grid, on slew and load.

    The smallest slew into the largest load and the largest slew into the smallest
    load are among them, and those two set the step most unevenly.
    """
    return [(slew, load) for slew in axis_picks(cell.slews) for load in axis_picks(cell.loads)]


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def share(policy, reference):
    """Shift of the policy's figure from the reference's, as a share of the reference's bound."""
    for value in (policy, reference):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"figure {value!r} is not a finite number")
    return abs(policy - reference) / bound(reference)


def within_rule(value):
    return value <= RULE_SHARE


def figure(bench, record, state, name, label):
    try:
        return getattr(bench, name)(record, state)
    except (KeyError, TypeError, MeasureError) as error:
        raise RunError(f"{label}: no {name} in the record ({error})") from None


def compare(bench, jobs, policy_records, reference_records):
    """One row a job and figure, policy against reference."""
    if not (len(jobs) == len(policy_records) == len(reference_records)):
        raise RunError(f"{len(jobs)} points, {len(policy_records)} policy and "
                       f"{len(reference_records)} reference records")
    rows = []
    for (state, slew, load, _), mine, finer in zip(jobs, policy_records, reference_records):
        label = f"{state.label()} slew={slew:.4g} load={load:.4g}"
        for name in FIGURES:
            policy = figure(bench, mine, state, name, f"{label}, policy")
            reference = figure(bench, finer, state, name, f"{label}, reference")
            try:
                shift = share(policy, reference)
            except ValueError as error:
                raise RunError(f"{label}: {error}") from None
            rows.append({"state": state.label(), "slew": slew, "load": load, "figure": name,
                         "policy": policy, "reference": reference, "share": shift})
    return rows


def largest(rows, name=None):
    """Row with the largest share, of one figure if named; the first of equals."""
    chosen = [row for row in rows if name is None or row["figure"] == name]
    if not chosen:
        raise RunError("nothing was compared" + (f" for {name}" if name else ""))
    return arcmod.slowest((row["share"], row) for row in chosen)[1]


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

@dataclass
class Study:
    cell: str
    corner: str
    policy: str
    rows: list
    points: int
    states: int
    seconds: dict = field(default_factory=dict)      # setting -> wall time of its runs
    simulated: dict = field(default_factory=dict)    # setting -> transients simulated
    spans: dict = field(default_factory=dict)        # setting -> stop times over largest steps, summed


def reference_bench(kit, corner, cell, models=None):
    return CellBench(kit, corner, cell, models=models, reltol=REFERENCE_RELTOL, step_rule=benches.reference_step)


def cell_states(cell):
    return list(dict.fromkeys(state for arc in cell.arcs for state in arcmod.arc_states(cell, arc)))


def run_study(engine, kit, corner, cell, models=None, policy="in-use", states=None, points=None,
              reference_engine=None):
    """Every state at every study point, at the policy and at the reference.

    A separate engine may run the reference, so that it alone can come from a cache.
    """
    if policy not in POLICIES:
        raise InputError(f"unknown policy {policy}")
    used = CellBench(kit, corner, cell, models=models, step_rule=POLICIES[policy])
    finer = reference_bench(kit, corner, cell, models)
    states = cell_states(cell) if states is None else states
    points = study_points(cell) if points is None else points
    drive = drive_currents(engine, used, states)
    jobs = [(state, slew, load, drive[state]) for state in states for slew, load in points]

    study = Study(cell.name, corner.name, policy, [], len(points), len(states))
    records = {}
    for setting, bench, runner in (("policy", used, engine), ("reference", finer, reference_engine or engine)):
        before, start = runner.simulated, time.perf_counter()
        stage = f"{corner.name} {cell.name} {setting}"
        records[setting] = run_settled(runner, bench, jobs, stage)
        study.seconds[setting] = time.perf_counter() - start
        study.simulated[setting] = runner.simulated - before
    study.rows = compare(used, jobs, records["policy"], records["reference"])
    for setting, bench in (("policy", used), ("reference", finer)):
        stops = [bench.stop_time(slew, load, state.input_edge, current) for state, slew, load, current in jobs]
        study.spans[setting] = sum(t_stop / t_max for t_stop, t_max in stops)
        for number, (_, t_max) in enumerate(stops):
            for row in study.rows[number * len(FIGURES):(number + 1) * len(FIGURES)]:
                row[f"{setting}_step"] = t_max
    return study


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def table(study):
    lines = [f"{study.cell} at {study.corner}: policy {study.policy} against reltol {REFERENCE_RELTOL:g} "
             f"and a step of min(ramp, settle) / {benches.REFERENCE_STEPS_PER_EDGE}",
             f"{'state':<24} {'slew ps':>8} {'load fF':>8} {'figure':<6} {'policy ps':>11} "
             f"{'reference ps':>12} {'shift ps':>9} {'of bound %':>10} {'step ps':>8} {'ref step ps':>11}"]
    for row in study.rows:
        lines.append(f"{row['state']:<24} {row['slew'] * 1e12:>8.1f} {row['load'] * 1e15:>8.1f} {row['figure']:<6} "
                     f"{row['policy'] * 1e12:>11.4f} {row['reference'] * 1e12:>12.4f} "
                     f"{(row['policy'] - row['reference']) * 1e12:>+9.4f} {100 * row['share']:>10.3f} "
                     f"{row['policy_step'] * 1e12:>8.4f} {row['reference_step'] * 1e12:>11.5f}")
    worst = largest(study.rows)
    lines.append(f"largest shift: {worst['figure']} of {worst['state']} at {worst['slew'] * 1e12:.1f} ps "
                 f"and {worst['load'] * 1e15:.1f} fF")
    return "\n".join(lines)


def figures(study):
    """name = number lines of a study."""
    worst = largest(study.rows)
    lines = [f"largest_shift_use_of_bound_pct = {100 * worst['share']:.3f}"]
    for name in FIGURES:
        lines.append(f"largest_{name}_shift_use_of_bound_pct = {100 * largest(study.rows, name)['share']:.3f}")
    lines += [f"compared = {len(study.rows)}",
              f"over_rule = {sum(not within_rule(row['share']) for row in study.rows)}",
              f"points = {study.points}",
              f"states = {study.states}"]
    for setting in ("policy", "reference"):
        lines.append(f"{setting}_transients = {study.simulated[setting]}")
        lines.append(f"{setting}_largest_steps = {study.spans[setting]:.0f}")
        lines.append(f"{setting}_seconds = {study.seconds[setting]:.2f}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = bench_parser("python3 -m isowave.steps")
    parser.add_argument("--policy", default="in-use", choices=sorted(POLICIES))
    parser.add_argument("--cache", action="store_true", help="take the reference from the build folder's cache")
    arguments = parser.parse_args(argv)
    signoff = any(os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    try:
        if arguments.jobs < 1:
            raise InputError("--jobs must be at least 1")
        if signoff:
            kit, corner, models, build = bench_context(arguments)
        else:
            if not arguments.corner:
                raise InputError("no corner")
            kit = Kit(read_limits(arguments.limits).get("kit"))
            corner = kit.corner(arguments.corner, arguments.limits)
            models, build = None, Path(arguments.build or "build") / "steps"
        kit.ports(arguments.cell)
        cell = kit.shipped(corner).cell(arguments.cell)
        engine = Engine(kit, build, arguments.jobs, use_cache=False, label="steps")
        reference = Engine(kit, build, arguments.jobs, use_cache=arguments.cache and not signoff, label="reference")
        try:
            study = run_study(engine, kit, corner, cell, models, arguments.policy, reference_engine=reference)
        finally:
            engine.finish()
            reference.finish()
        report = table(study), figures(study)
    except InputError as error:
        sys.stderr.write(f"steps: {error}\n")
        return 2
    except RunError as error:
        sys.stderr.write(f"steps: failed run: {error}\n")
        return 1
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
