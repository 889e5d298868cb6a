# ------------------------------------------------------------------------------
# second.py  Second simulation of one check point per arc state
# ------------------------------------------------------------------------------
import csv
import io
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import arcs as arcmod
from . import measure
from .benches import RAMP_START, CellBench, spice_ports
from .ecsm import EDGES, bound, drive_currents, passive_energy, run_settled
from .files import write_atomic
from .gate import bench_context, library_parser, recorded_grid, records_folder
from .grid import MEAN
from .kit import InputError, LibertyFile
from .liberty.tables import interpolate, interpolate_1d, read_timing_tables
from .spice.run import LOG_FAILURE, Engine, RunError, run_folder

FIGURES = ("delay", "slew", "energy", "bump")

# Bounds of the records' figures against the deck's: a share of the deck's figure,
# or for energy of the supply energy of the edge, and a floor
ENGINE_BOUNDS = {
    "delay":  (0.0025, 0.1e-12),
    "slew":   (0.0025, 0.1e-12),
    "energy": (0.002,  0.05e-15),
    "bump":   (0.02,   0.5e-3),
}

# Written energy table at the check point against the deck: bilinear lookup of an
# energy table errs as delay does, and 0.1 fJ covers the small edges, where a factor
# of 2 still shows on the edges of tenths of a fJ and more
ENERGY_TABLE_BOUND = (0.05, 0.1e-15)

# Printed units of the differences
UNITS = {"delay": ("ps", 1e12), "slew": ("ps", 1e12), "energy": ("fj", 1e15), "bump": ("mv", 1e3)}

MEASURES = ("delay", "slew_span", "input_half", "output_half", "supply_charge", "output_peak",
            "start_current", "end_current")

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_RESULT = re.compile(rf"^\s*([a-z_]+)\s*=\s*({_NUMBER})(?:\s|$)")
_FAILED = re.compile(r"fail|not found|no such|out of interval", re.IGNORECASE)


class SecondError(Exception):
    """A deck that did not run or gave no complete set of figures."""


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

DECK = """\
* isowave second simulation: {cell} {label} at {corner}
.include {header}
.include {netlist}
.temp {temp}
.option reltol=1e-4

vvdd vdd 0 {vdd}
vvss vss 0 0
{sources}
xdut {ports} {cell}
cload {output} 0 {load}

.control
set num_threads=1
tran {tmax} {tstop} 0 {tmax}
meas tran delay trig v({related}) val={input_threshold} {input_edge}=LAST targ v({output}) val={output_threshold} {output_edge}=LAST
meas tran slew_span trig v({output}) val={slew_first} {output_edge}=LAST targ v({output}) val={slew_second} {output_edge}=LAST
meas tran input_half when v({related})={half} {input_edge}=LAST
meas tran output_half when v({output})={half} {output_edge}=LAST
meas tran supply_charge integ i(vvdd) from=0 to={tstop}
meas tran output_peak {peak} v({output}) from=0 to=$&output_half
alter @v{related}[pulse] = [ {end} {end} 0 1p 1p 1 2 ]
op
let end_current = -i(vvdd)
print end_current
alter @v{related}[pulse] = [ {start} {start} 0 1p 1p 1 2 ]
op
let start_current = -i(vvdd)
print start_current
quit
.endc
.end
"""


# An input edge that leaves the output where it is: energy and the output's excursion
PASSIVE_DECK = """\
* isowave second simulation: {cell} {label} at {corner}
.include {header}
.include {netlist}
.temp {temp}
.option reltol=1e-4

vvdd vdd 0 {vdd}
vvss vss 0 0
{sources}
xdut {ports} {cell}
cload {output} 0 {load}

.control
set num_threads=1
tran {tmax} {tstop} 0 {tmax}
meas tran input_half when v({related})={half} {input_edge}=LAST
meas tran supply_charge integ i(vvdd) from=0 to={tstop}
meas tran output_high max v({output}) from=0 to={tstop}
meas tran output_low min v({output}) from=0 to={tstop}
alter @v{related}[pulse] = [ {end} {end} 0 1p 1p 1 2 ]
op
let end_current = -i(vvdd)
print end_current
alter @v{related}[pulse] = [ {start} {start} 0 1p 1p 1 2 ]
op
let start_current = -i(vvdd)
print start_current
quit
.endc
.end
"""

PASSIVE_MEASURES = ("input_half", "supply_charge", "output_high", "output_low", "start_current", "end_current")
PASSIVE_FIGURES = ("energy", "bump")


def _number(value):
    return f"{value:.6e}"


def check_point(grid):
    """Centre of the grid cell at the middle slew and load intervals."""
    slew_interval = (len(grid.slews) - 2) // 2
    load_interval = (len(grid.loads) - 2) // 2
    for check in grid.check_points():
        if (check.slew_kind, check.load_kind) == (MEAN, MEAN) and \
                (check.slew_interval, check.load_interval) == (slew_interval, load_interval):
            return check
    raise InputError(f"grid of {len(grid.slews)} slews and {len(grid.loads)} loads has no cell centre")


def held_source(name, volts):
    """A side pin held as characterisation holds it: a pulse source that does not move,
    whose corners at 0 and 1 ps set the same time steps as in the records' runs."""
    return f"v{name} {name} 0 pulse({volts:g} {volts:g} 0 1p 1p 1 2)"


def deck_sources(bench, state, slew):
    """The ramp's start and end levels and the input sources of one state's deck: the
    related pin ramps as in characterisation, the side pins are held."""
    vdd = bench.vdd
    full = bench.full_ramp(slew, state.input_edge)
    start, end = (0.0, vdd) if state.input_edge == "rise" else (vdd, 0.0)
    levels = state.start_levels()
    sources = []
    for pin in bench.cell.inputs:
        name = pin.lower()
        if pin == state.related_pin:
            sources.append(f"v{name} {name} 0 pulse({start:g} {end:g} {_number(RAMP_START)} "
                           f"{_number(full)} {_number(full)} 1 2)")
        else:
            sources.append(held_source(name, vdd if levels[pin] else 0.0))
    return start, end, sources


def deck_text(bench, state, slew, load, t_stop, t_max, header, netlist):
    """Plain deck of one arc state at one point, measured by ngspice's own meas lines."""
    vdd, thresholds = bench.vdd, bench.thresholds
    start, end, sources = deck_sources(bench, state, slew)
    edge = state.output_edge
    lower = thresholds[f"slew_lower_threshold_pct_{edge}"] * vdd
    upper = thresholds[f"slew_upper_threshold_pct_{edge}"] * vdd
    return DECK.format(
        cell=bench.cell.name, label=state.label(), corner=bench.corner.name, header=header, netlist=netlist,
        temp=f"{bench.corner.temp:g}", vdd=f"{vdd:g}", sources="\n".join(sources),
        ports=spice_ports(bench.kit, bench.cell), output=bench.output.lower(), load=_number(load),
        tmax=_number(t_max), tstop=_number(t_stop), related=state.related_pin.lower(),
        input_threshold=_number(thresholds[f"input_threshold_pct_{state.input_edge}"] * vdd),
        output_threshold=_number(thresholds[f"output_threshold_pct_{edge}"] * vdd),
        input_edge=state.input_edge, output_edge=edge, half=_number(0.5 * vdd),
        slew_first=_number(lower if edge == "rise" else upper),
        slew_second=_number(upper if edge == "rise" else lower),
        peak="min" if edge == "rise" else "max", start=f"{start:g}", end=f"{end:g}")


def passive_deck_text(bench, state, slew, load, t_stop, t_max, header, netlist):
    """Plain deck of an input edge that holds the output, measured by ngspice's meas lines."""
    vdd = bench.vdd
    start, end, sources = deck_sources(bench, state, slew)
    return PASSIVE_DECK.format(
        cell=bench.cell.name, label=state.label(), corner=bench.corner.name, header=header, netlist=netlist,
        temp=f"{bench.corner.temp:g}", vdd=f"{vdd:g}", sources="\n".join(sources),
        ports=spice_ports(bench.kit, bench.cell), output=bench.output.lower(), load=_number(load),
        tmax=_number(t_max), tstop=_number(t_stop), related=state.related_pin.lower(),
        input_edge=state.input_edge, half=_number(0.5 * vdd), start=f"{start:g}", end=f"{end:g}")


def passive_deck_figures(values, vdd, level, t_stop):
    """Internal energy (supply less leakage, no load charged) and the output's largest
    excursion from its level."""
    if not 0.0 < values["input_half"] < t_stop:
        raise SecondError(f"input midpoint {values['input_half']:.4g} s lies outside the run")
    supply = -vdd * values["supply_charge"]
    leakage = vdd * (values["start_current"] * values["input_half"]
                     + values["end_current"] * (t_stop - values["input_half"]))
    target = vdd * level
    return {
        "energy": supply - leakage,
        "bump": max(abs(values["output_high"] - target), abs(values["output_low"] - target)),
        "supply": supply,
    }


def read_measures(text, names=MEASURES):
    """Values of the deck's meas and print lines; every name exactly once, each finite."""
    values = {}
    for line in text.splitlines():
        if _FAILED.search(line) or LOG_FAILURE.search(line):
            raise SecondError(f"ngspice: {line.strip()}")
        match = _RESULT.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in values:
            raise SecondError(f"{name} is printed twice")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise SecondError(f"{name} is not finite")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise SecondError(f"no value for {', '.join(missing)}")
    return values


def deck_figures(values, vdd, load, output_edge, derate, t_stop):
    """Delay, slew, internal energy and bump from the deck's values.

    The energy is the supply energy of the run less the leakage of the start vector up
    to the input's midpoint and of the end vector after it, less C vdd^2 on a rising
    output. The bump is the excursion beyond the starting rail before the output's
    midpoint. The supply energy itself is kept as the scale of the energy bound.
    """
    if not 0.0 < values["input_half"] < t_stop:
        raise SecondError(f"input midpoint {values['input_half']:.4g} s lies outside the run")
    if not values["slew_span"] > 0:
        raise SecondError("output slew is not positive")
    supply = -vdd * values["supply_charge"]
    leakage = vdd * (values["start_current"] * values["input_half"]
                     + values["end_current"] * (t_stop - values["input_half"]))
    charged = load * vdd * vdd if output_edge == "rise" else 0.0
    excess = -values["output_peak"] if output_edge == "rise" else values["output_peak"] - vdd
    return {
        "delay": values["delay"],
        "slew": values["slew_span"] / derate,
        "energy": supply - leakage - charged,
        "bump": max(0.0, excess),
        "supply": supply,
    }


def run_deck(kit, folder, text, names=MEASURES):
    folder = run_folder(kit, folder, text).parent
    with open(folder / "ngspice.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=kit.environment(),
                              stdout=log, stderr=subprocess.STDOUT, check=False).returncode
    output = (folder / "ngspice.log").read_text(errors="replace")
    if code != 0:
        raise SecondError(f"{folder / 'deck.sp'}: ngspice exited with {code}")
    try:
        return read_measures(output, names)
    except SecondError as error:
        raise SecondError(f"{folder / 'deck.sp'}: {error}") from None


# ------------------------------------------------------------------------------
# Comparisons
# ------------------------------------------------------------------------------

def engine_figures(bench, state, record, load):
    try:
        return {
            "delay": bench.delay(record, state),
            "slew": bench.slew(record, state),
            "energy": measure.internal_energy(record, bench.vdd, load, state.output_edge,
                                              bench.static_currents(state)),
            "bump": record["bump"],
        }
    except measure.MeasureError as error:
        raise SecondError(f"{state.label()}: {error}") from None


def engine_row(state, figure, deck, engine, scale=None, bounds=ENGINE_BOUNDS):
    """One figure of the records against the deck; scale, where given, replaces the
    deck's figure as the base of the relative bound."""
    fraction, floor = bounds[figure]
    limit = max(fraction * abs(deck if scale is None else scale), floor)
    difference = engine - deck
    return {"state": state.label(), "figure": figure, "deck": deck, "other": engine,
            "difference": difference, "bound": limit, "ratio": abs(difference) / limit}


def table_row(label, edge, figure, deck, table):
    difference = table - deck
    return {"state": f"{label} {edge}", "figure": f"table_{figure}", "deck": deck, "other": table,
            "difference": difference, "bound": bound(deck), "ratio": abs(difference) / bound(deck)}


def worst(rows, figure):
    """Row of the largest use of bound for one figure; the first of equals."""
    mine = [row for row in rows if row["figure"] == figure]
    if not mine:
        raise SecondError(f"no {figure} row was compared")
    return arcmod.slowest((row["ratio"], row) for row in mine)[1]


def arc_label(arc):
    return f"{arc.related_pin}->{arc.output}" + (f" when {arc.when}" if arc.when else "")


def table_rows(arc_states, tables, deck, check, grid):
    """Written delay and slew tables at the check point against the deck, each figure the
    worst over the arc's states of that edge (section 6)."""
    rows = []
    for (arc, states), values in zip(arc_states, tables):
        for edge in EDGES:
            if f"cell_{edge}" not in values:
                continue
            mine = [state for state in states if state.output_edge == edge]
            if not mine:
                raise SecondError(f"{arc_label(arc)} has a {edge} table but no such state")
            for figure, name in (("delay", f"cell_{edge}"), ("slew", f"{edge}_transition")):
                table = interpolate(grid.slews, grid.loads, values[name], check.slew, check.load)
                measured = arcmod.slowest((deck[state][figure], state) for state in mine)[0]
                rows.append(table_row(arc_label(arc), edge, figure, measured, table))
    return rows


def read_energy_tables(library, cell_name):
    """rise_power and fall_power of every output pin's internal_power group, in joules,
    by (related pin, when)."""
    return _energy_groups(library, cell_name, "output")


def read_passive_tables(library, cell_name):
    """rise_power and fall_power of every input pin's internal_power group, in joules,
    by (pin, when), each as (index_1 in seconds, values)."""
    return _energy_groups(library, cell_name, "input")


def _energy_groups(library, cell_name, direction):
    unit = library.header["cap_unit"] * library.header["voltage_unit"] ** 2
    time_unit = library.header["time_unit"]
    found = {}
    for cell in library.group.get_groups("cell"):
        if str(cell.args[0]).strip('"') != cell_name:
            continue
        for pin in cell.get_groups("pin"):
            if str(pin["direction"]).strip('"') != direction:
                continue
            for group in pin.get_groups("internal_power"):
                when = str(group["when"]).strip('"') if group.get("when") else None
                tables = {}
                for edge in EDGES:
                    for table in group.get_groups(f"{edge}_power"):
                        values = table.get_array("values").tolist()
                        if direction == "output":
                            tables[edge] = [[value * unit for value in row] for row in values]
                        else:
                            index = [value * time_unit for value in table.get_array("index_1").ravel()]
                            (row,) = values
                            tables[edge] = (index, [value * unit for value in row])
                if direction == "output":
                    key = (str(group["related_pin"]).strip('"'), when)
                else:
                    key = (str(pin.args[0]).strip('"'), when)
                found[key] = tables
    return found


def energy_table_rows(arc_states, energy_tables, deck, check, grid):
    """Written energy tables at the check point against the deck, within 5% or 0.1 fJ."""
    rows = []
    for arc, states in arc_states:
        tables = energy_tables.get((arc.related_pin, arc.when))
        if tables is None:
            raise SecondError(f"{arc_label(arc)} has no internal_power group")
        for edge, values in tables.items():
            mine = [state for state in states if state.output_edge == edge]
            if not mine:
                raise SecondError(f"{arc_label(arc)} has a {edge}_power table but no such state")
            table = interpolate(grid.slews, grid.loads, values, check.slew, check.load)
            measured = arcmod.slowest((deck[state]["energy"], state) for state in mine)[0]
            share, floor = ENERGY_TABLE_BOUND
            limit = max(share * abs(measured), floor)
            rows.append({"state": f"{arc_label(arc)} {edge}", "figure": "table_energy", "deck": measured,
                         "other": table, "difference": table - measured, "bound": limit,
                         "ratio": abs(table - measured) / limit})
    return rows


def passive_label(spec):
    return f"{spec.pin}" + (f" when {spec.when}" if spec.when else "")


def passive_table_rows(passive_states, passive_tables, deck, slew):
    """Written input-pin energy at the check slew against the deck, each group's worst
    state, within 5% or 0.1 fJ."""
    rows = []
    for spec, states in passive_states:
        tables = passive_tables.get((spec.pin, spec.when))
        if tables is None:
            raise SecondError(f"pin {passive_label(spec)} has no internal_power group")
        for edge in EDGES:
            mine = [state for state in states if state.input_edge == edge]
            if not mine:
                continue
            if edge not in tables:
                raise SecondError(f"pin {passive_label(spec)} has no {edge}_power table")
            index, values = tables[edge]
            table = interpolate_1d(index, values, slew)
            measured = arcmod.slowest((deck[state]["energy"], state) for state in mine)[0]
            share, floor = ENERGY_TABLE_BOUND
            limit = max(share * abs(measured), floor)
            rows.append({"state": f"{passive_label(spec)} {edge}", "figure": "table_passive_energy",
                         "deck": measured, "other": table, "difference": table - measured, "bound": limit,
                         "ratio": abs(table - measured) / limit})
    return rows


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def bound_base(figures, figure):
    return figures["supply"] if figure == "energy" else None


def swap_rows(states, deck, engine):
    """Deck figures against the records of the other edge, and delay against slew.

    These show that each bound can tell a swapped edge or figure at this point; they
    are printed and gate nothing.
    """
    edges, figures = [], []
    for state in states:
        partner = next((other for other in states if other.related_pin == state.related_pin
                        and other.side == state.side and other.input_edge != state.input_edge), None)
        if partner is not None:
            edges += [engine_row(state, figure, deck[state][figure], engine[partner][figure],
                                 bound_base(deck[state], figure)) for figure in FIGURES]
        figures.append(engine_row(state, "delay", deck[state]["delay"], engine[state]["slew"]))
        figures.append(engine_row(state, "slew", deck[state]["slew"], engine[state]["delay"]))
    return edges, figures


@dataclass
class SecondResult:
    check: object
    states: list
    rows: list                   # engine and table rows, each with a bound
    energy_rows: list            # written energy tables, within 5% or 0.1 fJ
    edge_swaps: list
    figure_swaps: list
    held: list = field(default_factory=list)         # input edges that hold the output
    passive_rows: list = field(default_factory=list)  # their records against the decks
    passive_table_rows: list = field(default_factory=list)


def second_cell(engine, kit, corner, library, cell_name, header, netlist, folder, jobs=1):
    cell = library.cell(cell_name)
    bench = CellBench(kit, corner, cell, library=library)
    grid = recorded_grid(kit, corner, library, cell)
    check = check_point(grid)
    arc_states = [(arc, arcmod.arc_states(cell, arc)) for arc in cell.arcs]
    states = list(dict.fromkeys(state for _, group in arc_states for state in group))
    passive_states = arcmod.held_groups(cell)
    held = list(dict.fromkeys(state for _, group in passive_states for state in group))

    # Characterisation's figures, through the build's cache
    drive = drive_currents(engine, bench, states + held)
    jobs_list = [(state, check.slew, check.load, drive[state]) for state in states]
    records = run_settled(engine, bench, jobs_list, f"{corner.name} {cell.name} second simulation")
    theirs = {}
    for state, record in zip(states, records):
        theirs[state] = engine_figures(bench, state, record, check.load)

    # One plain deck a state, with the sign-off's models
    decks = []
    for number, (state, record) in enumerate(zip(states, records)):
        _, t_max = bench.stop_time(check.slew, check.load, state.input_edge, drive[state])
        text = deck_text(bench, state, check.slew, check.load, record["t_stop"], t_max, header, netlist)
        decks.append((Path(folder) / cell.name / f"state{number}", text, record["t_stop"]))

    def one(item):
        path, text, _ = item
        return run_deck(kit, path, text)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        values = list(pool.map(one, decks))
    mine = {}
    for state, found, (path, _, t_stop) in zip(states, values, decks):
        try:
            mine[state] = deck_figures(found, bench.vdd, check.load, state.output_edge, bench.derate, t_stop)
        except SecondError as error:
            raise SecondError(f"{path / 'deck.sp'}: {error}") from None

    rows = [engine_row(state, figure, mine[state][figure], theirs[state][figure],
                       bound_base(mine[state], figure)) for state in states for figure in FIGURES]
    tables = read_timing_tables(library, cell_name)
    rows += table_rows(arc_states, tables, mine, check, grid)
    energy_rows = energy_table_rows(arc_states, read_energy_tables(library, cell_name), mine, check, grid)
    result = SecondResult(check, states, rows, energy_rows, *swap_rows(states, mine, theirs))
    if held:
        second_passive(result, engine, kit, bench, passive_states, held, drive, grid.loads[0],
                       library, header, netlist, folder, jobs)
    return result


def second_passive(result, engine, kit, bench, passive_states, held, drive, load, library, header, netlist,
                   folder, jobs):
    """Input edges that hold the output, at the check slew into characterisation's load."""
    slew = result.check.slew
    stage = f"{bench.corner.name} {bench.cell.name} second simulation, edges that hold the output"
    records = run_settled(engine, bench, [(state, slew, load, drive[state]) for state in held], stage)
    theirs = {state: {"energy": passive_energy(bench, state, record, load), "bump": record["bump"]}
              for state, record in zip(held, records)}
    decks = []
    for number, (state, record) in enumerate(zip(held, records)):
        _, t_max = bench.stop_time(slew, load, state.input_edge, drive[state])
        text = passive_deck_text(bench, state, slew, load, record["t_stop"], t_max, header, netlist)
        decks.append((Path(folder) / bench.cell.name / f"held{number}", text, record["t_stop"]))

    def one(item):
        path, text, _ = item
        return run_deck(kit, path, text, PASSIVE_MEASURES)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        values = list(pool.map(one, decks))
    mine = {}
    for state, found, (path, _, t_stop) in zip(held, values, decks):
        try:
            mine[state] = passive_deck_figures(found, bench.vdd, state.level, t_stop)
        except SecondError as error:
            raise SecondError(f"{path / 'deck.sp'}: {error}") from None
    result.held = held
    result.passive_rows = [engine_row(state, f"passive_{figure}", mine[state][figure], theirs[state][figure],
                                      mine[state]["supply"] if figure == "energy" else None,
                                      {f"passive_{name}": bound for name, bound in ENGINE_BOUNDS.items()})
                           for state in held for figure in PASSIVE_FIGURES]
    result.passive_table_rows = passive_table_rows(passive_states, read_passive_tables(library, bench.cell.name),
                                                   mine, slew)


def share(row):
    return 100 * abs(row["difference"] / row["deck"]) if row["deck"] else float("inf")


def figure_lines(result):
    """The bench's printed figures, name = number."""
    lines = [f"second_states = {len(result.states)}",
             f"second_slew_ps = {1e12 * result.check.slew:.4f}",
             f"second_load_ff = {1e15 * result.check.load:.4f}"]
    for figure in FIGURES:
        row = worst(result.rows, figure)
        unit, factor = UNITS[figure]
        largest = max(abs(other["difference"]) for other in result.rows if other["figure"] == figure)
        lines.append(f"second_{figure}_difference_{unit} = {factor * largest:.6f}")
        lines.append(f"second_{figure}_use_of_bound_pct = {100 * row['ratio']:.3f}")

    table = [row for row in result.rows if row["figure"].startswith("table_")]
    if not table or not result.energy_rows:
        raise SecondError("no written table was compared")
    lines.append(f"second_table_rows = {len(table)}")
    lines.append(f"second_table_difference_pct = {max(share(row) for row in table):.4f}")
    lines.append(f"second_table_use_of_bound_pct = {100 * max(row['ratio'] for row in table):.3f}")
    energy = result.energy_rows
    lines.append(f"second_energy_table_rows = {len(energy)}")
    lines.append(f"second_energy_table_difference_fj = {1e15 * max(abs(row['difference']) for row in energy):.6f}")
    lines.append(f"second_energy_table_difference_pct = {max(share(row) for row in energy):.4f}")
    lines.append(f"second_energy_table_use_of_bound_pct = {100 * max(row['ratio'] for row in energy):.3f}")

    if result.held:
        lines.append(f"second_passive_states = {len(result.held)}")
        for figure in PASSIVE_FIGURES:
            row = worst(result.passive_rows, f"passive_{figure}")
            unit, factor = UNITS[figure]
            largest = max(abs(other["difference"]) for other in result.passive_rows
                          if other["figure"] == f"passive_{figure}")
            lines.append(f"second_passive_{figure}_difference_{unit} = {factor * largest:.6f}")
            lines.append(f"second_passive_{figure}_use_of_bound_pct = {100 * row['ratio']:.3f}")
        passive = result.passive_table_rows
        if not passive:
            raise SecondError("no written input-pin energy table was compared")
        lines.append(f"second_passive_table_rows = {len(passive)}")
        lines.append(f"second_passive_table_difference_fj = {1e15 * max(abs(row['difference']) for row in passive):.6f}")
        lines.append(f"second_passive_table_use_of_bound_pct = {100 * max(row['ratio'] for row in passive):.3f}")

    for figure in FIGURES:
        rows = [row for row in result.edge_swaps if row["figure"] == figure]
        if rows:
            lines.append(f"second_{figure}_edge_swap_least_use_of_bound_pct = "
                         f"{100 * min(row['ratio'] for row in rows):.1f}")
    if result.figure_swaps:
        lines.append(f"second_figure_swap_least_use_of_bound_pct = "
                     f"{100 * min(row['ratio'] for row in result.figure_swaps):.1f}")
    return lines


def write_rows(path, rows):
    stream = io.StringIO()
    columns = ("state", "figure", "deck", "other", "difference", "bound", "ratio")
    writer = csv.DictWriter(stream, fieldnames=columns, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({key: (f"{row[key]:.9g}" if isinstance(row[key], float) else row[key]) for key in columns})
    write_atomic(path, stream.getvalue())


def main(argv=None):
    arguments = library_parser("python3 -m isowave.second").parse_args(argv)
    try:
        kit, corner, _, build = bench_context(arguments)
        library = LibertyFile(arguments.lib.format(corner=corner.name))
        if arguments.cell not in library.cell_names():
            raise InputError(f"cell {arguments.cell} is not in {library.path}")
        engine = Engine(kit, records_folder(arguments), arguments.jobs, label="second")
        result = second_cell(engine, kit, corner, library, arguments.cell, os.environ["SIGNOFF_HEADER"],
                             os.environ["SIGNOFF_NETLIST"], build / "second", arguments.jobs)
        engine.finish()
        lines = figure_lines(result) + [f"second_simulated_points = {engine.simulated}"]
    except InputError as error:
        sys.stderr.write(f"second: {error}\n")
        return 2
    except (RunError, SecondError) as error:
        sys.stderr.write(f"second: failed run: {error}\n")
        return 1

    write_rows(build / f"second_{arguments.cell}.csv",
               result.rows + result.energy_rows + result.passive_rows + result.passive_table_rows)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
