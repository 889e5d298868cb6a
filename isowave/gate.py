# ------------------------------------------------------------------------------
# gate.py  Written tables against characterisation's check-point records
# ------------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

from . import arcs as arcmod
from . import report
from .benches import CellBench, kit_models
from .ecsm import EDGES, ArcTables, check_rows, drive_currents, run_settled
from .grid import Grid, mean, midpoint
from .kit import LIMITS_FILE, InputError, Kit, LibertyFile, read_limits
from .liberty.tables import read_timing_tables
from .liberty.writer import _g as written_number
from .spice import cache
from .spice.run import Engine, RunError

FIGURES = ("delay", "slew")


# ------------------------------------------------------------------------------
# The sign-off's circuit
# ------------------------------------------------------------------------------

def subcircuit(path, name):
    """Ports and sorted device lines of one subcircuit, in words, or None."""
    body, lines = None, []
    for line in Path(path).read_text(errors="replace").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if body is None:
            if keyword == ".subckt" and len(words) >= 2 and words[1] == name:
                body = tuple(words[2:])
        elif keyword == ".ends":
            return body, sorted(lines)
        elif keyword.startswith("+") and lines:
            lines[-1] += tuple([words[0][1:]] if words[0] != "+" else []) + tuple(words[1:])
        else:
            lines.append(tuple(words))
    return None


def model_files(kit, text):
    _, sourcepath = cache.spiceinit_paths(kit.spiceinit, kit.environment())
    return [(path.name, cache.file_digest(path)) for path in cache.reached_files(text, sourcepath)]


def check_same_circuit(kit, corner, cell_name, header, netlist):
    """The records were simulated on the kit's netlist and models, so they stand for the
    sign-off's circuit only where its subcircuit, device models and temperature are the same."""
    theirs = subcircuit(netlist, cell_name)
    if theirs is None:
        raise InputError(f"{netlist} holds no subcircuit {cell_name}")
    if theirs != subcircuit(kit.netlist, cell_name):
        raise InputError(f"{cell_name} in {netlist} is not the kit netlist's, which the records hold")

    wanted = model_files(kit, kit_models(corner).splitlines()[0])
    models, temperatures = [], []
    for line in Path(header).read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and Path(words[1]).name == "cornerMOSlv.lib":
            if words[2] == corner.model_section and model_files(kit, line) == wanted:
                models.append(line)
        elif len(words) == 2 and words[0].lower() == ".temp":
            temperatures.append(words[1])
    if not models:
        raise InputError(f"{header} does not load the kit's cornerMOSlv.lib {corner.model_section}, "
                         f"which the records hold")
    if len(temperatures) != 1 or plain_number(temperatures[0]) != corner.temp:
        raise InputError(f"{header} does not set .temp {corner.temp:g}, at which the records were simulated")


def plain_number(text):
    try:
        return float(text)
    except ValueError:
        return None


# ------------------------------------------------------------------------------
# Written grid
# ------------------------------------------------------------------------------

def recorded_axis(written, shipped, scale):
    """Axis values as characterisation held them, for an axis read from the written Liberty.

    The Liberty gives index values to six digits, while the records are keyed by the
    exact interval means and geometric midpoints that refinement added. Each value that
    the shipped table lacks is replaced by the one mean or midpoint of two other values
    of the axis that is written as the same text. A value with no such match, or with
    two, is kept as written, and its points then miss the cache by name.
    """
    values = list(written)
    shipped = set(shipped)
    for _ in range(len(values)):
        changed = False
        for index, value in enumerate(values):
            if value in shipped:
                continue
            text = written_number(value / scale)
            matches = {rule(low, high) for low in values for high in values if low < value < high
                       for rule in (mean, midpoint)}
            matches = {match for match in matches if written_number(match / scale) == text}
            if len(matches) == 1 and value not in matches:
                values[index] = matches.pop()
                changed = True
        if not changed:
            break
    return tuple(values)


def recorded_grid(kit, corner, library, cell):
    shipped = kit.shipped(corner).cell(cell.name)
    header = library.header
    return Grid(recorded_axis(cell.slews, shipped.slews, header["time_unit"]),
                recorded_axis(cell.loads, shipped.loads, header["cap_unit"]))


# ------------------------------------------------------------------------------
# Check points
# ------------------------------------------------------------------------------

def check_cell(engine, kit, corner, library, cell_name):
    """Rows of table against the ngspice records at every check point of the written grid.

    The points are built as characterisation builds them, with the kit's models, so an
    offline engine finds each one's record in the store.
    """
    cell = library.cell(cell_name)
    bench = CellBench(kit, corner, cell, library=library)
    grid = recorded_grid(kit, corner, library, cell)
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


def library_parser(program):
    """Bench options with the written Liberty and the build folder of its records."""
    parser = bench_parser(program)
    parser.add_argument("--lib", required=True, help="written Liberty; {corner} is replaced")
    parser.add_argument("--records", default="build", metavar="DIR",
                        help="build folder whose cache holds characterisation's records")
    return parser


def records_folder(arguments):
    records = Path(arguments.records)
    if not (records / "cache").is_dir():
        raise InputError(f"{records} holds no cache")
    return records


def main(argv=None):
    arguments = library_parser("python3 -m isowave.gate").parse_args(argv)
    try:
        kit, corner, _, build = bench_context(arguments)
        library = LibertyFile(arguments.lib.format(corner=corner.name))
        check_same_circuit(kit, corner, arguments.cell,
                           os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        records = records_folder(arguments)
        engine = Engine(kit, records, arguments.jobs, label="gate", offline=True)
        rows = check_cell(engine, kit, corner, library, arguments.cell)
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
    print(f"simulated_points = {engine.simulated}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
