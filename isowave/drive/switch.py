# ------------------------------------------------------------------------------
# switch.py  Lag and capacitance fit on transistor waveforms
# ------------------------------------------------------------------------------
import math

import lmfit
import numpy as np

from ..benches import CellBench
from ..ecsm import bound
from ..spice.run import RERUN_STOP_FACTOR
from ..spice.run import RunError
from . import subckt

FIT_SLEWS = (0, 3, 6)            # grid indexes seen by the fit
FIT_LOADS = (0, 1, 3)
LAG_START = 1e-12
LAG_LIMITS = (1e-15, 300e-12)
SCALE_START = 1.0
SCALE_LIMITS = (0.5, 1.5)
FIT_EVALUATIONS = 30
DIFFERENCE_STEP = 0.02           # relative; simulations are too noisy for the default


def fit_points(cell):
    slews, loads = cell.slews, cell.loads
    return [(slews[i], loads[j]) for i in FIT_SLEWS if i < len(slews) for j in FIT_LOADS if j < len(loads)]


def matched_runs(engine, bench, jobs, references, stage="", keep_unsettled=False):
    """Records at (state, slew, load, drive) jobs, each run to the stop time at which its
    transistor reference settled, and once more at twice that when it has not settled.

    A point that still has not settled is a failed run, unless keep_unsettled is set, when
    its unsettled record is returned for the caller to judge.
    """
    stops = []
    for (state, slew, load, drive), reference in zip(jobs, references):
        t_stop, t_max = bench.stop_time(slew, load, state.input_edge, drive)
        stops.append((max(t_stop, reference["t_stop"]), t_max))

    def points(numbers, factor):
        return [bench.transient_point(jobs[number][0], jobs[number][1], jobs[number][2],
                                      factor * stops[number][0], stops[number][1]) for number in numbers]

    records = engine.run(points(range(len(jobs)), 1.0), stage)
    again = [number for number, record in enumerate(records) if not record["settled"]]
    if again:
        for number, record in zip(again, engine.run(points(again, RERUN_STOP_FACTOR), f"{stage} reruns".strip())):
            if not record["settled"] and not keep_unsettled:
                state, slew, load, _ = jobs[number]
                raise RunError(f"{bench.cell.name} at {bench.corner.name}, {state.label()} slew={slew:.4g} "
                               f"load={load:.4g}: output not settled at twice the stop time")
            records[number] = record
    return records


def model_runs(engine, kit, corner, cell, model, jobs, references, library, stage=""):
    """Records of the macromodel at (state, slew, load, drive) jobs."""
    bench = CellBench(kit, corner, cell, models=subckt.subcircuit(model), library=library)
    return bench, matched_runs(engine, bench, jobs, references, stage)


def errors(reference_bench, model_bench, jobs, references, records):
    """Delay and slew of the model against the transistor, as shares of the bound."""
    shares = []
    for (state, _, _, _), reference, record in zip(jobs, references, records):
        for figure in (reference_bench.delay, reference_bench.slew):
            measured = figure(reference, state)
            modelled = (model_bench.delay if figure == reference_bench.delay else model_bench.slew)(record, state)
            shares.append((modelled - measured) / bound(measured))
    return np.asarray(shares)


def fit_transition(engine, kit, corner, cell, model, states, drive, reference_bench, references, library):
    """Lags per input edge and the capacitance scales, by least squares over the fit points."""
    jobs = [(state, slew, load, drive[state]) for state in states for slew, load in fit_points(cell)]
    wanted = [references[(state, slew, load)] for state, slew, load, _ in jobs]
    parameters = lmfit.Parameters()
    for state in states:
        parameters.add(f"lag_{state.input_edge}", value=math.log10(LAG_START),
                       min=math.log10(LAG_LIMITS[0]), max=math.log10(LAG_LIMITS[1]))
    parameters.add("scale", value=SCALE_START, min=SCALE_LIMITS[0], max=SCALE_LIMITS[1])
    internal = len(model.stages) > 1
    if internal:
        parameters.add("internal", value=SCALE_START, min=SCALE_LIMITS[0], max=SCALE_LIMITS[1])
    calls = [0]

    def apply(values):
        values = values.valuesdict() if hasattr(values, "valuesdict") else values
        for state in states:
            model.edges[state.input_edge].lag = 10 ** values[f"lag_{state.input_edge}"]
        model.capacitance_scale = values["scale"]
        if internal:
            model.internal_scale = values["internal"]

    def residual(values):
        apply(values)
        calls[0] += 1
        stage = f"{corner.name} {cell.name} transition fit, run {calls[0]}"
        bench, records = model_runs(engine, kit, corner, cell, model, jobs, wanted, library, stage)
        return errors(reference_bench, bench, jobs, wanted, records)

    try:
        result = lmfit.minimize(residual, parameters, method="least_squares",
                                max_nfev=FIT_EVALUATIONS, diff_step=DIFFERENCE_STEP)
    except (ValueError, ArithmeticError) as error:
        raise RunError(f"{cell.name} at {corner.name}: transition fit failed ({error})") from None
    apply(result.params.valuesdict())
    shares = np.abs(residual(result.params))
    return {"evaluations": calls[0], "fit_points": len(jobs), "worst_share": float(shares.max()),
            "rms_share": float(np.sqrt(np.mean(shares ** 2)))}
