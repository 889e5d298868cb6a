# ------------------------------------------------------------------------------
# subckt.py  Drive macromodel subcircuit and its values
# ------------------------------------------------------------------------------
import argparse
import json
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from ..files import write_atomic
from . import pwl

LAG_CAPACITANCE = 1e-15          # lag node; its conductance sets the time constant
DIGITS = 6
CHARGE_STEP = 0.05               # of vdd, between charge breakpoints
CHARGE_SPAN = 1.3                # of vdd, each side of zero branch voltage
FINE_PER_STEP = 20               # integration samples a step


@dataclass
class Capacitor:
    """A capacitance on its own branch voltage, so that its charge is a function of it."""
    name: str
    plus: str                    # model net: pin, gate net of a stage, stageN, output, vdd or vss
    minus: str
    x: list                      # branch volts, plus less minus, ascending
    y: list                      # farads


@dataclass
class EdgeFit:
    input_edge: str              # related pin edge of the arc state
    output_edge: str
    lag: float                   # seconds
    bench: str = ""


@dataclass
class Stage:
    node: str                    # kit netlist name of the driven node
    gate: str                    # kit netlist name of its gate
    levels: list                 # gate volts of each pair of curves, ascending
    inputs: list                 # related pin volts of each level, None where the gate was forced past a rail
    up: list                     # PwlCurve per level on VDD - node, current from VDD into the node
    down: list                   # PwlCurve per level on node - VSS, current from the node into VSS
    capacitors: list = field(default_factory=list)    # Capacitor


@dataclass
class Quiet:
    """The output at rest at one input level, by reflectometry."""
    level: int                   # related pin level
    output: int                  # output level
    resistance: float            # ohms
    capacitance: float           # total, farads


@dataclass
class DriveModel:
    cell: str
    corner: str
    extrapolated: bool
    vdd: float
    ports: list                  # kit order
    related_pin: str
    output: str
    stages: list                 # Stage, from the related pin to the output
    quiet: list                  # Quiet, one an input level
    edges: dict = field(default_factory=dict)      # input edge -> EdgeFit
    benches: dict = field(default_factory=dict)    # value name -> bench it came from

    def node(self, number):
        return self.output if number == len(self.stages) else f"stage{number}"

    def gate(self, number):
        return "gate" if number == 1 else self.node(number - 1)


# ------------------------------------------------------------------------------
# Capacitance at the output rail
# ------------------------------------------------------------------------------

def curve_value(capacitor, volts):
    return float(np.interp(volts, capacitor.x, capacitor.y))


def _named(stage, name):
    return next(entry for entry in stage.capacitors if entry.name == name)


def rest_capacitance(model, quiet, factor=1.0):
    """Output capacitance at a quiet state into VDD, VSS and the output stage's gate."""
    stage = model.stages[-1]
    node = model.vdd * quiet.output
    return (factor * curve_value(_named(stage, "output_vdd"), node - model.vdd),
            factor * curve_value(_named(stage, "output_vss"), node),
            curve_value(_named(stage, "miller"), rest_gate(len(model.stages), model.vdd, quiet.level) - node))


def output_factors(model):
    """(output volts, factor) at each quiet state, so that the output's capacitance there is
    the reflectometry's value; the factor is linear in the output between them."""
    found = []
    for quiet in model.quiet:
        to_vdd, to_vss, miller = rest_capacitance(model, quiet)
        found.append((model.vdd * quiet.output, (quiet.capacitance - miller) / (to_vdd + to_vss)))
    return sorted(found)


def rest_gate(stages, vdd, level):
    """Gate volts of the last of so many inverting stages with the related pin at level."""
    inverted = (stages - 1) % 2 == 1
    return vdd * (1 - level if inverted else level)


# ------------------------------------------------------------------------------
# Expressions
# ------------------------------------------------------------------------------

def _current(gate_argument, levels, curves, node_argument):
    """The level curves on the node voltage, linear in the gate between neighbouring levels
    and flat past the ends.

    The levels are chosen by a balanced tree of comparisons, so that ngspice evaluates two
    curves a step rather than every level's.
    """
    order = np.argsort(levels)
    points = [float(levels[k]) for k in order]
    shapes = [pwl.spice_pwl(curves[k], node_argument) for k in order]
    if len(points) == 1:
        return [shapes[0]]

    def between(k):
        low, high = points[k], points[k + 1]
        return (f"(({high:.9g} - {gate_argument}) * {shapes[k]} + ({gate_argument} - {low:.9g}) * {shapes[k + 1]})"
                f" / {high - low:.9g}")

    def tree(first, last):
        # intervals first to last, inclusive
        if first == last:
            return between(first)
        middle = (first + last) // 2
        return f"({gate_argument} < {points[middle + 1]:.9g} ? {tree(first, middle)} : {tree(middle + 1, last)})"

    count = len(points) - 1
    below, above = shapes[0], shapes[-1]
    return [f"({gate_argument} < {points[0]:.9g} ? {below} : ({gate_argument} > {points[-1]:.9g} ? {above} : "
            f"{tree(0, count - 1)}))"]


def _net(model, number, role):
    """Subcircuit net of a capacitor end, stage number counting from 1."""
    if role == "pin":
        return model.related_pin.lower()
    if role == "node":
        return model.node(number)
    if role == "gate":
        return model.related_pin.lower() if number == 1 else model.node(number - 1)
    return next(port for port in model.ports if port.upper() == role.upper())


def charge_points(capacitor, vdd, factors=None):
    """Charge of the capacitor on its branch voltage, in fC, on a grid whose breakpoints sit
    halfway between multiples of CHARGE_STEP times vdd, so each rest voltage lies mid-segment
    and the small-signal capacitance there is the mean over one step."""
    step = CHARGE_STEP * vdd
    count = int(np.ceil(CHARGE_SPAN / CHARGE_STEP))
    volts = (np.arange(-count, count + 1) + 0.5) * step
    fine = np.linspace(volts[0], volts[-1], FINE_PER_STEP * (volts.size - 1) + 1)
    values = np.interp(fine, capacitor.x, capacitor.y)
    if factors:
        # factors are given on the output volts, the branch being the output less its rail
        offset = vdd if capacitor.minus == "vdd" else 0.0
        points, scales = zip(*factors)
        values = values * np.interp(fine + offset, points, scales)
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(fine))))
    charge -= np.interp(0.0, fine, charge)
    return volts, np.interp(volts, fine, charge) * 1e15


def _capacitor(model, number, capacitor, read, factors=None):
    """A charge source on the branch: an auxiliary node holds the charge in fC across 1 fF,
    and its current is mirrored into the branch, which keeps the charge a function of the
    branch voltage in transient and its slope in .ac."""
    plus, minus = _net(model, number, capacitor.plus), _net(model, number, capacitor.minus)
    name = f"{capacitor.name}{number}"
    volts, charge = charge_points(capacitor, model.vdd, factors)
    pairs = ", ".join(f"{x:.{DIGITS}g},{q:.{DIGITS}g}" for x, q in zip(volts, charge))
    return [f"bq_{name} q_{name} 0 v = pwl(v({read(plus)},{read(minus)}), {pairs})",
            f"cq_{name} q_{name} s_{name} 1e-15",
            f"vq_{name} s_{name} 0 0",
            f"fq_{name} {plus} {minus} vq_{name} 1"]


def _lag_conductances(model):
    up = LAG_CAPACITANCE / model.edges["rise"].lag
    down = LAG_CAPACITANCE / model.edges["fall"].lag
    return 0.5 * (up + down), 0.5 * (up - down)


def _continued(name, nodes, terms):
    lines = [f"{name} {nodes} i = 0"]
    lines += [f"+ + {term}" for term in terms]
    return lines


# ------------------------------------------------------------------------------
# Subcircuit
# ------------------------------------------------------------------------------

class _Reads:
    """Numbered copies of the nets that the expressions read, in order of first use."""

    def __init__(self):
        self.numbers = {}

    def __call__(self, net):
        return self.numbers.setdefault(net, str(len(self.numbers) + 1))

    def lines(self):
        return [f"vread_{net.lower()} {number} {net} 0" for net, number in self.numbers.items()]


def subcircuit(model):
    """ngspice text of the model, ports in the kit's order."""
    pin = model.related_pin.lower()
    vdd = next(port for port in model.ports if port.upper() == "VDD")
    vss = next(port for port in model.ports if port.upper() == "VSS")
    read = _Reads()
    lines = [f"* {model.cell} drive macromodel at {model.corner}, "
             f"written by isowave drive {model.cell} --corner {model.corner}",
             f"* valid at the corner's vdd of {model.vdd:g} V; the tables follow VDD and VSS as rails only"]
    if model.extrapolated:
        lines.append(f"* {model.corner} is an extrapolation of the device models beyond their range")
    lines += [f"* {name:<34} {value:<24} {_bench(model, key)}" for name, value, key in _header_values(model)]
    lines.append(f".subckt {model.cell} {' '.join(model.ports)}")
    body = []

    body.append("* first gate: the related pin through a lag")
    mean, half_difference = _lag_conductances(model)
    across = f"(v({read(pin)}) - v({read('gate')}))"
    body.append(f"blag {vss} gate i = {mean:.9e} * {across} + {half_difference:.9e} * abs{across}")
    body.append(f"clag gate {vss} {LAG_CAPACITANCE:.6e}")
    body.append(f"rlag gate {vss} 1e12")

    factors = output_factors(model)
    for number, stage in enumerate(model.stages, 1):
        node, gate = model.node(number), model.gate(number)
        body.append(f"* stage {number} ({stage.gate} to {stage.node}): pull-up from {vdd}, pull-down into {vss}")
        up_levels = [model.vdd - level for level in stage.levels]
        body += _continued(f"bup{number}", f"{vdd} {node}",
                           _current(f"v({read(vdd)},{read(gate)})", up_levels, stage.up,
                                    f"v({read(vdd)},{read(node)})"))
        body += _continued(f"bdown{number}", f"{node} {vss}",
                           _current(f"v({read(gate)},{read(vss)})", stage.levels, stage.down,
                                    f"v({read(node)},{read(vss)})"))
        body.append(f"* stage {number} capacitance, each on its own branch voltage")
        last = number == len(model.stages)
        for capacitor in stage.capacitors:
            scaled = last and capacitor.name.startswith("output_")
            body += _capacitor(model, number, capacitor, read, factors if scaled else None)

    # ngspice puts a global .param in place of a net of the same name inside a B-source
    # expression, so the expressions read numbered copies of their nets, and no parameter
    # name is a number.
    lines.append("* nets read by the expressions, as numbered copies")
    lines += read.lines()
    lines += body
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def _bench(model, key):
    if key.startswith("edge:"):
        return model.edges[key[5:]].bench
    return model.benches.get(key, "")


def _header_values(model):
    pin = model.related_pin
    first = model.stages[0]
    factors = output_factors(model)
    rows = []
    for quiet in sorted(model.quiet, key=lambda entry: entry.level):
        factor = next(value for volts, value in factors if volts == model.vdd * quiet.output)
        to_vdd, to_vss, miller = rest_capacitance(model, quiet, factor)
        state = f"{pin}={quiet.level}"
        rows += [(f"{state} output resistance", f"{quiet.resistance:.4g} ohm", "quiet"),
                 (f"{state} output capacitance", f"{quiet.capacitance * 1e15:.4g} fF", "quiet"),
                 (f"{state} of it to VDD, VSS, gate", f"{to_vdd * 1e15:.3g}, {to_vss * 1e15:.3g}, "
                  f"{miller * 1e15:.3g} fF", "capacitance")]
        volts = model.vdd * quiet.level
        node = model.vdd * (1 - quiet.level)
        pin_vdd = curve_value(_named(first, "pin_vdd"), volts - model.vdd)
        pin_vss = curve_value(_named(first, "pin_vss"), volts)
        pin_node = curve_value(_named(first, "miller"), volts - node)
        rows.append((f"{state} pin to VDD, VSS, node", f"{pin_vdd * 1e15:.3g}, {pin_vss * 1e15:.3g}, "
                     f"{pin_node * 1e15:.3g} fF", "capacitance"))
    for number, entry in enumerate(model.stages, 1):
        rows.append((f"stage {number} gate levels", f"{len(entry.levels)}", "curves"))
    rows += [(f"lag, input {edge}", f"{fit.lag * 1e12:.4g} ps", f"edge:{edge}") for edge, fit in sorted(model.edges.items())]
    return rows


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

def values(model):
    """Every value of the model with its bench, for CELL.json."""
    return {
        "cell": model.cell, "corner": model.corner, "extrapolated": model.extrapolated, "vdd": model.vdd,
        "ports": model.ports, "related_pin": model.related_pin, "output": model.output,
        "stages": [{"node": stage.node, "gate": stage.gate,
                    "levels": [{"input": volts, "gate": gate, "up": asdict(up), "down": asdict(down)}
                               for volts, gate, up, down in zip(stage.inputs, stage.levels, stage.up, stage.down)],
                    "capacitors": [asdict(entry) for entry in stage.capacitors]}
                   for stage in model.stages],
        "quiet": [asdict(entry) for entry in model.quiet],
        "edges": {edge: asdict(fit) for edge, fit in model.edges.items()},
        "benches": model.benches,
    }


def _curve(entry):
    entry = dict(entry)
    entry["x"], entry["y"] = tuple(entry["x"]), tuple(entry["y"])
    return pwl.PwlCurve(**entry)


def _stage(entry):
    levels = entry["levels"]
    return Stage(entry["node"], entry["gate"], [level["gate"] for level in levels],
                 [level["input"] for level in levels], [_curve(level["up"]) for level in levels],
                 [_curve(level["down"]) for level in levels],
                 [Capacitor(**capacitor) for capacitor in entry["capacitors"]])


BENCH_KEYS = ("quiet", "curves", "capacitance")


def _complete(model):
    """The model holds every capacitor and bench that the subcircuit writes."""
    missing = [key for key in BENCH_KEYS if not model.benches.get(key)]
    for number, stage in enumerate(model.stages, 1):
        prefix = "output" if number == len(model.stages) else "node"
        wanted = [f"{prefix}_vdd", f"{prefix}_vss", "miller"] + (["pin_vdd", "pin_vss"] if number == 1 else [])
        names = [entry.name for entry in stage.capacitors]
        missing += [f"stage {number} {name}" for name in wanted if name not in names]
    if missing:
        raise ValueError(f"'{', '.join(missing)}'")
    return model


def from_values(record):
    """Model back from CELL.json."""
    try:
        return _complete(DriveModel(
            cell=record["cell"], corner=record["corner"], extrapolated=record["extrapolated"],
            vdd=float(record["vdd"]), ports=list(record["ports"]), related_pin=record["related_pin"],
            output=record["output"], stages=[_stage(entry) for entry in record["stages"]],
            quiet=[Quiet(**entry) for entry in record["quiet"]],
            edges={edge: EdgeFit(**fit) for edge, fit in record["edges"].items()},
            benches=dict(record["benches"])))
    except (KeyError, TypeError, AttributeError, ValueError) as error:
        raise ValueError(f"drive values lack or garble {error}") from None


def write(model, folder, figures=None):
    folder.mkdir(parents=True, exist_ok=True)
    write_atomic(folder / f"{model.cell}.sp", subcircuit(model))
    record = values(model)
    if figures is not None:
        record["figures"] = figures
    write_atomic(folder / f"{model.cell}.json", json.dumps(record, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m isowave.drive.subckt",
                                     description="write CELL.sp again from its CELL.json")
    parser.add_argument("values")
    arguments = parser.parse_args(argv)
    path = Path(arguments.values)
    try:
        model = from_values(json.loads(path.read_text()))
    except (OSError, ValueError) as error:
        sys.stderr.write(f"subckt: {path}: {error}\n")
        return 2
    write_atomic(path.with_suffix(".sp"), subcircuit(model))
    return 0


if __name__ == "__main__":
    sys.exit(main())
