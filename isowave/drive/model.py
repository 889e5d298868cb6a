# ------------------------------------------------------------------------------
# model.py  Drive macromodel of one cell at one corner
# ------------------------------------------------------------------------------
import statistics
from dataclasses import dataclass, field

from .. import arcs as arcmod
from .. import measure
from ..benches import RAMP_START, CellBench
from ..ecsm import check_row, drive_currents, run_settled
from ..grid import Grid
from ..kit import InputError
from ..spice.run import RunError
from . import dc, pwl, subckt, switch, tdr

DC_BOUND = pwl.HELD_OUT_BOUND    # of the largest current of a sweep, at held-out points
NETWORK_BOUND = 0.02             # reflection against .ac, and R against the DC slope
CHECK_BOUND = 1.0                # share of 5% or 2 ps


@dataclass
class DriveResult:
    model: object
    corner: object
    cell: object
    dc: list                     # one row a level
    networks: dict               # input level -> reflectometry figures
    slopes: dict                 # input level -> DC slope resistance
    fit: dict
    checks: list = field(default_factory=list)
    gates: dict = field(default_factory=dict)     # gate -> (worst, bound, passed)

    @property
    def passed(self):
        return bool(self.checks) and all(passed for _, _, passed in self.gates.values())

    @property
    def worst(self):
        return max(self.checks, key=lambda row: row["ratio"]) if self.checks else None


def single_input_states(cell):
    if len(cell.inputs) != 1 or len(cell.arcs) != 1:
        raise InputError(f"{cell.name}: drive handles single-input cells so far, "
                         f"not {len(cell.inputs)} inputs and {len(cell.arcs)} arcs")
    arc = cell.arcs[0]
    return arc, arcmod.arc_states(cell, arc)


def _pin_capacitance(bench, cell, grid, references, states):
    values = []
    for state in states:
        for slew, load in grid.points():
            try:
                values.append(measure.pin_capacitance(references[(state, slew, load)], bench.vdd, state.input_edge))
            except measure.MeasureError as error:
                raise RunError(f"{cell.name}: pin capacitance at slew={slew:.4g} load={load:.4g}: {error}") from None
    return statistics.median(values)


def _network(figures):
    """Model network from the two quiet states: the mean of each value."""
    def mean(name):
        found = [entry[name] for entry in figures if entry.get(name)]
        return sum(found) / len(found) if found else None
    return subckt.Network(mean("R"), mean("C"), mean("R2"), mean("C2"))


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

def characterise(engine, kit, corner, cell):
    library = kit.shipped(corner)
    arc, states = single_input_states(cell)
    pin = arc.related_pin
    stage = f"{corner.name} {cell.name}"
    bench = CellBench(kit, corner, cell, library=library)
    drive = drive_currents(engine, bench, states)

    # transfer and static curves, stage by stage
    output = next(iter(cell.outputs))
    chain = dc.stages(kit, cell, output)
    built, dc_rows = [], []
    for number, (node, gate) in enumerate(chain, 1):
        dcbench = dc.DcBench(kit, corner, cell, pin, node, gate, reduction=bench.reduction)
        inputs, gates, nodes = dc.transfer_curve(engine, dcbench, f"{stage} stage {number} transfer")
        levels = dc.choose_levels(inputs, gates, nodes, corner.vdd)
        reach = dc.CURRENT_REACH * max(drive.values())
        curves = dc.fit_curves(dc.iv_curves(engine, dcbench, levels, reach, f"{stage} stage {number} I-V"))
        curves.sort(key=lambda curve: curve.level.gate)
        dc_rows += [{"stage": number, "input": curve.level.input, "gate": curve.level.gate,
                     "breakpoints": curve.fit.breakpoints, "held_out_fraction": curve.fit.held_out_fraction,
                     "scale": curve.fit.scale} for curve in curves]
        capacitance = None
        if number < len(chain):
            capacitance = dc.node_capacitance(engine, dcbench, f"{stage} stage {number} capacitance")
        miller = max(0.0, dc.miller_capacitance(engine, kit, corner, cell, pin, node, gate, number,
                                                reduction=bench.reduction))
        built.append((subckt.Stage(node, gate, [curve.level.gate for curve in curves],
                                   [curve.level.input for curve in curves], [curve.fit for curve in curves],
                                   capacitance, miller), curves))

    # quiet output: reflectometry at both input rails, DC slope alongside
    curves = built[-1][1]
    networks, slopes = {}, {}
    for level in (0, 1):
        networks[level] = tdr.reflectometry(engine, bench, {pin: level})
        gate_low = (level == 0) == (len(chain) % 2 == 1)
        slopes[level] = dc.quiescent_resistance(curves[0] if gate_low else curves[-1])
    network = _network(list(networks.values()))
    miller = built[0][0].miller

    # transistor runs at the grid points, shared with ecsm through the cache
    grid = Grid(tuple(cell.slews), tuple(cell.loads))
    jobs = [(state, slew, load, drive[state]) for state in states for slew, load in grid.points()]
    references = {(state, slew, load): record
                  for (state, slew, load, _), record in zip(jobs, run_settled(engine, bench, jobs, f"{stage} grid"))}
    input_capacitance = _pin_capacitance(bench, cell, grid, references, states)

    model = subckt.DriveModel(
        cell=cell.name, corner=corner.name, extrapolated=corner.extrapolated,
        ports=list(kit.ports(cell.name)), related_pin=pin, output=output,
        stages=[entry for entry, _ in built], network=network, capacitance_scale=1.0,
        internal_scale=1.0,
        input_capacitance=max(0.0, input_capacitance - miller),
        edges={state.input_edge: subckt.EdgeFit(state.input_edge, state.output_edge, switch.LAG_START,
                                                "transition fit on the grid transients")
               for state in states},
        benches={"curves": "drive DC bench, current sweeps", "network": "reflectometry, 50 ohm line",
                 "miller": ".ac, gate driven and node held", "capacitance_scale": "transition fit",
                 "internal": ".ac of the internal node at both input rails, mean",
                 "input_capacitance": "NLDM transient bench, median over the grid, less the Miller part"})
    fit = switch.fit_transition(engine, kit, corner, cell, model, states, drive, bench, references, library)
    result = DriveResult(model, corner, cell, dc_rows, networks, slopes, fit)

    worst_dc = max(row["held_out_fraction"] for row in dc_rows)
    result.gates["dc_held_out"] = (worst_dc, DC_BOUND, worst_dc <= DC_BOUND)
    worst_network = 0.0
    for level, entry in networks.items():
        worst_network = max(worst_network, abs(entry["R_difference"]), abs(entry["C_difference"]),
                            abs(entry["R"] - slopes[level]) / slopes[level])
    result.gates["network"] = (worst_network, NETWORK_BOUND, worst_network <= NETWORK_BOUND)
    return result, states, drive, references


# ------------------------------------------------------------------------------
# Check points
# ------------------------------------------------------------------------------

def check(engine, kit, corner, cell, text, states, drive, transistor_models=None, stage=""):
    """Model against transistor at every check point of the shipped grid."""
    library = kit.shipped(corner)
    grid = Grid(tuple(cell.slews), tuple(cell.loads))
    reference = CellBench(kit, corner, cell, models=transistor_models, library=library)
    modelled = CellBench(kit, corner, cell, models=text, library=library)
    jobs = [(state, point.slew, point.load, drive[state]) for state in states for point in grid.check_points()]
    kinds = [point for state in states for point in grid.check_points()]
    wanted = run_settled(engine, reference, jobs, f"{stage} transistor check points".strip())
    got = run_settled(engine, modelled, jobs, f"{stage} model check points".strip(),
                      [record["t_stop"] for record in wanted], keep_unsettled=True)
    rows = []
    for (state, slew, load, _), point, actual, model in zip(jobs, kinds, wanted, got):
        arc, extra = f"{state.related_pin}->{state.output}", {"state": state.label()}
        if model["settled"]:
            for name in ("delay", "slew"):
                rows.append(check_row(arc, state.output_edge, name, point, getattr(reference, name)(actual, state),
                                      getattr(modelled, name)(model, state), **extra))
            continue

        # The model's output has not passed its threshold by the stop time, so its delay
        # is at least the time from the input's threshold to the stop; the slew is unknown
        # and the delay row carries the miss.
        share = modelled.thresholds[f"input_threshold_pct_{state.input_edge}"]
        share = share if state.input_edge == "rise" else 1.0 - share
        start = RAMP_START + share * modelled.full_ramp(slew, state.input_edge)
        row = check_row(arc, state.output_edge, "delay", point, reference.delay(actual, state),
                        model["t_stop"] - start, **extra)
        row["kind"] += " model not settled, delay at least"
        rows.append(row)
    return rows


def worst_by_state(rows):
    worst = {}
    for row in rows:
        key = (row["state"], row["figure"])
        if key not in worst or row["ratio"] > worst[key]["ratio"]:
            worst[key] = row
    return worst


def summary(result):
    rows = []
    for (state, figure), row in sorted(worst_by_state(result.checks).items()):
        rows.append({"cell": result.cell.name, "corner": result.corner.name, "state": state, "figure": figure,
                     "worst error (%)": f"{row['error_pct']:+.2f}", "error (ps)": f"{row['error'] * 1e12:+.2f}",
                     "use of bound (%)": f"{100 * row['ratio']:.0f}", "slew (ps)": f"{row['slew'] * 1e12:.1f}",
                     "load (fF)": f"{row['load'] * 1e15:.1f}"})
    return rows


def _worst_record(result):
    row = result.worst
    if row is None:
        return None
    return {"state": row["state"], "figure": row["figure"], "error_pct": row["error_pct"],
            "error_ps": row["error"] * 1e12, "slew_ps": row["slew"] * 1e12, "load_ff": row["load"] * 1e15,
            "ratio": row["ratio"]}


def describe(result):
    model = result.model
    network = model.network
    return {
        "cell": model.cell, "corner": model.corner, "extrapolated": model.extrapolated,
        "resistance_ohm": {str(level): entry["R"] for level, entry in result.networks.items()},
        "capacitance_ff": {str(level): entry["C"] * 1e15 for level, entry in result.networks.items()},
        "branch_capacitance_ff": {str(level): (entry["C2"] or 0.0) * 1e15 for level, entry in result.networks.items()},
        "slope_resistance_ohm": {str(level): value for level, value in result.slopes.items()},
        "model_capacitance_ff": network.capacitance * 1e15,
        "capacitance_scale": model.capacitance_scale,
        "miller_ff": [stage.miller * 1e15 for stage in model.stages],
        "reflectometry_miller_ff": {str(level): {pin: value * 1e15 for pin, value in entry.get("miller", {}).items()}
                                    for level, entry in result.networks.items()},
        "lag_ps": {edge: fit.lag * 1e12 for edge, fit in model.edges.items()},
        "levels": [len(stage.levels) for stage in model.stages],
        "gates": {name: {"worst": worst, "bound": limit, "passed": passed}
                  for name, (worst, limit, passed) in result.gates.items()},
        "fit": result.fit,
        "worst": _worst_record(result),
        "passed": result.passed,
    }

