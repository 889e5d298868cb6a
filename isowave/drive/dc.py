# ------------------------------------------------------------------------------
# dc.py  Output stage transfer and static I-V sweeps
# ------------------------------------------------------------------------------
import hashlib
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..benches import kit_models, spice_ports
from ..kit import InputError
from ..spice.run import RunError
from ..spice.script import Point, template
from . import pwl

TRANSFER_STEP = 0.2e-3           # volts of input a step
LEVEL_SPACING = 0.1               # arc length of the transfer between levels, in vdd
CURRENT_REACH = 3.0              # sweep span, in saturation currents
RAIL_MARGIN = 0.1                # of vdd past each rail
COARSE_POINTS = 400
FINE_POINTS = 3000
SLOPE_POINTS = 5                 # samples each side of zero current
AC_FREQUENCY = 1e8


def _number(value):
    return f"{value:.9e}"


def _driving_gates(kit, cell_name, node):
    return {words[2] for words in kit.devices(cell_name) if len(words) >= 5 and node in (words[1], words[3])}


def stages(kit, cell, output):
    """(node, gate) of each inverting stage from the related pin to the output."""
    chain, node = [], output
    while True:
        gates = _driving_gates(kit, cell.name, node)
        if len(gates) != 1:
            raise InputError(f"{cell.name}: node {node} is driven by gates {sorted(gates) or 'none'}, "
                             f"a chain of single-input stages is handled")
        gate = gates.pop()
        chain.insert(0, (node, gate))
        if gate in cell.inputs:
            return chain
        if len(chain) > 4:
            raise InputError(f"{cell.name}: more than four stages to {output}")
        node = gate


def _digest(reduction):
    """Point reduction: the bench's own digest and this file."""
    return hashlib.sha256((reduction + Path(__file__).read_text()).encode()).hexdigest()


def probe(cell, node):
    return node.lower() if node in cell.inputs or node in cell.outputs else f"xdut.{node.lower()}"


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Level:
    input: float                 # related pin, volts
    gate: float                  # output stage gate, volts


class DcBench:
    """Static sweeps of one cell output, the related pin moved and the side pins held."""

    def __init__(self, kit, corner, cell, related_pin, node, gate, side=(), models=None, reduction=""):
        self.kit = kit
        self.corner = corner
        self.cell = cell
        self.vdd = corner.vdd
        self.related_pin = related_pin
        self.side = tuple(side)
        self.node, self.gate = node, gate
        self.node_probe, self.gate_probe = probe(cell, node), probe(cell, gate)

        sources = "\n".join(f"v{pin.lower()} {pin.lower()} 0 dc 0" for pin in cell.inputs)
        self.header = template("drive_dc.sp").format(
            cell=cell.name, corner=corner.name, models=models or kit_models(corner),
            temp=f"{corner.temp:g}", vdd=f"{self.vdd:g}", sources=sources,
            ports=spice_ports(kit, cell), node=self.node_probe)
        self.reduction = _digest(reduction)

    def _held(self, related_volts):
        lines = [f"alter v{pin.lower()} dc = {volts:g}" for pin, volts in
                 ((pin, self.vdd if level else 0.0) for pin, level in self.side)]
        if related_volts is not None:
            lines.append(f"alter v{self.related_pin.lower()} dc = {_number(related_volts)}")
        return "\n".join(lines)

    def transfer_point(self):
        body = template("drive_transfer_point.sp").format(
            label=f"transfer {self.related_pin}", alters=self._held(None), pin=self.related_pin.lower(),
            vdd=f"{self.vdd:g}", step=_number(TRANSFER_STEP), index="{index}", file="{file}",
            gate=self.gate_probe, node=self.node_probe)
        vectors = ["v-sweep", f"v({self.gate_probe})", f"v({self.node_probe})"]
        roles = {"input": vectors[0], "gate": vectors[1], "output": vectors[2]}
        return Point(self.header, body, vectors, roles, _reduce_columns, self.reduction,
                     f"transfer {self.cell.name} {self.related_pin}", missing=_columns_missing)

    def iv_point(self, input_volts, start, stop, points):
        step = (stop - start) / points
        body = template("drive_iv_point.sp").format(
            label=f"I-V {self.related_pin}={input_volts:.6g}", alters=self._held(input_volts),
            start=_number(start), stop=_number(stop), step=_number(step), index="{index}", file="{file}",
            gate=self.gate_probe, node=self.node_probe)
        vectors = ["i-sweep", f"v({self.node_probe})", f"v({self.gate_probe})"]
        roles = {"injected": vectors[0], "output": vectors[1], "gate": vectors[2]}
        return Point(self.header, body, vectors, roles, _reduce_columns, self.reduction,
                     f"I-V {self.cell.name} {self.related_pin}={input_volts:.6g}", missing=_columns_missing)


    def capacitance_point(self, input_volts):
        body = template("drive_node_ac_point.sp").format(
            label=f"node capacitance {self.node} at {self.related_pin}={input_volts:g}",
            alters=self._held(input_volts), frequency=_number(AC_FREQUENCY), node=self.node_probe,
            index="{index}", file="{file}")
        roles = {"capacitance": "capacitance"}
        return Point(self.header, body, ["capacitance"], roles, _reduce_capacitance, self.reduction,
                     f"node capacitance {self.cell.name} {self.node}", missing=_capacitance_missing)


def miller_capacitance(engine, kit, corner, cell, related_pin, node, gate, depth, models=None, reduction=""):
    """Gate to node capacitance of one stage at both input rails, the mean of the two.

    depth counts the stage from the related pin (1 for the first). The gate is driven
    with ac 1 and the node is held at its rail by a source, so the node source's
    current is the coupling alone.
    """
    gate_probe, node_probe = probe(cell, gate), probe(cell, node)
    sources = "\n".join(f"v{pin.lower()} {pin.lower()} 0 dc 0 ac {1 if pin == gate else 0}" for pin in cell.inputs)
    gate_source = "" if gate in cell.inputs else f"vgate {gate_probe} 0 dc 0 ac 1"
    header = template("drive_miller.sp").format(
        cell=cell.name, corner=corner.name, models=models or kit_models(corner), temp=f"{corner.temp:g}",
        vdd=f"{corner.vdd:g}", sources=sources, ports=spice_ports(kit, cell), gate_source=gate_source,
        node=node_probe)
    digest = _digest(reduction)

    # each inverting stage puts its gate and node at opposite rails; the depth sets which
    points = []
    for level in (0, 1):
        gate_level = level if depth % 2 == 1 else 1 - level
        node_level = 1 - gate_level
        alters = [f"alter v{related_pin.lower()} dc = {level * corner.vdd:g}"]
        if gate not in cell.inputs:
            alters.append(f"alter vgate dc = {gate_level * corner.vdd:g}")
        body = template("drive_miller_point.sp").format(
            label=f"Miller {gate} to {node} at {related_pin}={level}", alters="\n".join(alters),
            node_volts=f"{node_level * corner.vdd:g}", frequency=_number(AC_FREQUENCY),
            index="{index}", file="{file}")
        points.append(Point(header, body, ["capacitance"], {"capacitance": "capacitance"}, _reduce_capacitance,
                            digest, f"Miller {cell.name} {gate} to {node}", missing=_capacitance_missing))
    values = [record["capacitance"] for record in engine.run(points, f"{corner.name} {cell.name} Miller {node}")]
    if not all(math.isfinite(value) for value in values):
        raise RunError(f"{cell.name}: Miller capacitance of {node} is not finite ({values})")
    return sum(values) / len(values)


def node_capacitance(engine, bench, stage=""):
    """Small-signal capacitance of the swept node at both input rails, the mean of the two."""
    records = engine.run([bench.capacitance_point(0.0), bench.capacitance_point(bench.vdd)], stage)
    values = [record["capacitance"] for record in records]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise RunError(f"{bench.cell.name}: node {bench.node} has no positive capacitance ({values})")
    return sum(values) / len(values)


def _reduce_capacitance(columns):
    return {"capacitance": float(columns["capacitance"][0])}


def _capacitance_missing(record):
    return [] if "capacitance" in record else ["capacitance"]


def _reduce_columns(columns):
    return {role: [float(value) for value in values] for role, values in columns.items()}


def _columns_missing(record):
    return [name for name in ("output", "gate") if name not in record]


# ------------------------------------------------------------------------------
# Transfer and levels
# ------------------------------------------------------------------------------

def choose_levels(inputs, gates, outputs, vdd, spacing=LEVEL_SPACING):
    """Input voltages spaced evenly along the transfer's path in (gate, output), ends kept."""
    inputs, gates, outputs = (np.asarray(values, dtype=float) for values in (inputs, gates, outputs))
    if inputs.size < 3 or not (inputs.size == gates.size == outputs.size):
        raise RunError("transfer sweep is short or its columns differ in length")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(gates)) and np.all(np.isfinite(outputs))):
        raise RunError("transfer sweep is not finite")
    swing = abs(outputs[-1] - outputs[0])
    if swing < 0.8 * vdd:
        raise RunError(f"transfer swings {swing:.3g} V of {vdd:g} V, the output stage never switches")
    path = np.concatenate(([0.0], np.cumsum(np.hypot(np.diff(gates), np.diff(outputs))))) / vdd
    count = max(2, int(math.ceil(path[-1] / spacing)) + 1)
    wanted = np.linspace(0.0, path[-1], count)
    return [float(value) for value in np.interp(wanted, path, inputs)]


def transfer_curve(engine, bench, stage=""):
    record = engine.run([bench.transfer_point()], stage)[0]
    return (np.asarray(record["input"]), np.asarray(record["gate"]), np.asarray(record["output"]))


# ------------------------------------------------------------------------------
# I-V curves
# ------------------------------------------------------------------------------

@dataclass
class Curve:
    level: Level
    voltage: np.ndarray          # output, in sweep order
    current: np.ndarray          # out of the output pin
    fit: object = None


def _window(record, vdd):
    """Samples between the rails and their margins; the sweep must pass both."""
    voltage = np.asarray(record["output"], dtype=float)
    injected = np.asarray(record["injected"], dtype=float)
    if voltage.size < 8 or not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(injected))):
        raise RunError("I-V sweep is short or not finite")
    low, high = -RAIL_MARGIN * vdd, (1 + RAIL_MARGIN) * vdd
    if voltage.min() > low or voltage.max() < high:
        raise RunError(f"I-V sweep spans {voltage.min():.3g} V to {voltage.max():.3g} V and never passes "
                       f"{low:.3g} V and {high:.3g} V")
    inside = (voltage >= low) & (voltage <= high)
    return voltage, injected, inside


def _bench_window(bench, volts, record):
    try:
        return _window(record, bench.vdd)
    except RunError as error:
        raise RunError(f"{bench.cell.name} at {bench.corner.name}, {bench.related_pin}={volts:.4g} V: "
                       f"{error}") from None


def iv_curves(engine, bench, inputs, reach, stage=""):
    """Fine current sweeps at each input voltage, spanning the output window."""
    coarse = [bench.iv_point(volts, -reach, reach, COARSE_POINTS) for volts in inputs]
    spans = []
    for volts, record in zip(inputs, engine.run(coarse, f"{stage} coarse".strip())):
        voltage, injected, inside = _bench_window(bench, volts, record)
        rows = np.nonzero(inside)[0]
        first, last = max(rows[0] - 1, 0), min(rows[-1] + 1, injected.size - 1)
        spans.append((injected[first], injected[last]))

    fine = [bench.iv_point(volts, start, stop, FINE_POINTS) for volts, (start, stop) in zip(inputs, spans)]
    curves = []
    for volts, record in zip(inputs, engine.run(fine, f"{stage} sweeps".strip())):
        voltage, injected, inside = _bench_window(bench, volts, record)
        gate = float(np.median(record["gate"]))
        curves.append(Curve(Level(volts, gate), voltage[inside], -injected[inside]))
    return curves


def fit_curves(curves):
    for curve in curves:
        try:
            curve.fit = pwl.fit_curve(curve.voltage, curve.current)
        except pwl.FitError as error:
            raise RunError(f"I-V fit at {curve.level.input:.4g} V: {error}") from None
    return curves


def quiescent_resistance(curve):
    """dV/dI of the output at zero current, from the samples nearest it."""
    order = np.argsort(np.abs(curve.current))[:2 * SLOPE_POINTS]
    if order.size < 4:
        raise RunError("too few samples near zero current for a slope")
    current, voltage = curve.current[order], curve.voltage[order]
    if np.ptp(current) == 0:
        raise RunError("no current step near the quiescent point")
    slope = np.polyfit(current, voltage, 1)[0]
    # current leaves the pin, so a resistive output reads a negative slope
    return float(-slope)
