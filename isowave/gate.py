# ------------------------------------------------------------------------------
# gate.py  Written tables against fresh runs at check points
# ------------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

from . import arcs as arcmod
from . import report
from .benches import CellBench
from .ecsm import EDGES, ArcTables, check_rows, drive_currents, run_settled
from .grid import Grid
from .kit import LIMITS_FILE, InputError, Kit, LibertyFile, read_limits
from .liberty.tables import read_timing_tables
from .spice.run import Engine, RunError

FIGURES = ("delay", "slew")


def check_cell(engine, kit, corner, library, cell_name, models):
    """Rows of table against ngspice at every check point of the written grid."""
    cell = library.cell(cell_name)
    bench = CellBench(kit, corner, cell, models=models, library=library)
    grid = Grid(tuple(cell.slews), tuple(cell.loads))
    arc_states = [(arc, arcmod.arc_states(cell, arc)) for arc in cell.arcs]
    tables = []
    for arc, values in zip(cell.arcs, read_timing_tables(library, cell_name)):
        tables.append(ArcTables(arc, delay={edge: values[f"cell_{edge}"] for edge in EDGES if f"cell_{edge}" in values},
                                slew={edge: values[f"{edge}_transition"] for edge in EDGES if f"{edge}_transition" in values}))
    states = list(dict.fromkeys(state for _, group in arc_states for state in group))
    drive = drive_currents(engine, bench, states)
    jobs = [(state, check.slew, check.load, drive[state]) for state in states for check in grid.check_points()]
    records = run_settled(engine, bench, jobs)
    measured = {(state, slew, load): record for (state, slew, load, _), record in zip(jobs, records)}
    return check_rows(bench, arc_states, tables, measured, grid, 0)


# ------------------------------------------------------------------------------
# Sign-off bench plumbing, shared with the drive check
# ------------------------------------------------------------------------------

def bench_parser(program):
    parser = argparse.ArgumentParser(prog=program)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--build", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--limits", default=str(LIMITS_FILE))
    return parser


def bench_context(arguments):
    """Kit, corner, the sign-off's transistor models and the work folder of one bench run."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise InputError(f"{name} is not set; this runs as a sign-off bench")
    if not arguments.corner or not arguments.build:
        raise InputError("no corner or work folder")
    kit = Kit(read_limits(arguments.limits).get("kit"))
    corner = kit.corner(arguments.corner, arguments.limits)
    models = f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}"
    return kit, corner, models, Path(arguments.build) / "isowave"


def print_worst(rows, checked):
    worst = max(rows, key=lambda row: row["ratio"])
    print(f"checked_points = {checked}")
    print(f"worst_use_of_bound_pct = {100 * worst['ratio']:.3f}")
    for name in FIGURES:
        mine = [row for row in rows if row["figure"] == name]
        print(f"{name}_rows = {len(mine)}")
        if not mine:
            continue
        print(f"worst_{name}_error_pct = {max(abs(row['error_pct']) for row in mine):.3f}")
        print(f"worst_{name}_error_ps = {1e12 * max(abs(row['error']) for row in mine):.3f}")


def main(argv=None):
    parser = bench_parser("python3 -m isowave.gate")
    parser.add_argument("--lib", required=True, help="written Liberty; {corner} is replaced")
    arguments = parser.parse_args(argv)
    try:
        kit, corner, models, build = bench_context(arguments)
        library = LibertyFile(arguments.lib.format(corner=corner.name))
        engine = Engine(kit, build, arguments.jobs, use_cache=False, label="gate")
        rows = check_cell(engine, kit, corner, library, arguments.cell, models)
        engine.finish()
    except InputError as error:
        sys.stderr.write(f"gate: {error}\n")
        return 2
    except RunError as error:
        sys.stderr.write(f"gate: failed run: {error}\n")
        return 1
    if not rows:
        sys.stderr.write("gate: no check point was compared\n")
        return 1

    report.write_csv(build / f"{arguments.cell}.csv",
                     report.format_rows(rows, arguments.cell, corner.name), report.CHECK_COLUMNS)
    print_worst(rows, len(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
