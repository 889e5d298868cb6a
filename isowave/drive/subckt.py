# ------------------------------------------------------------------------------
# subckt.py  Drive macromodel subcircuit and its values
# ------------------------------------------------------------------------------
import argparse
import json
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

from ..files import write_atomic
from . import pwl

LAG_CAPACITANCE = 1e-15          # lag node; its conductance sets the time constant
FAR = 100.0                      # volts; flat ends of the selection ramps


@dataclass
class Network:
    resistance: float            # quiescent output resistance, ohms
    capacitance: float           # parallel C of the fit, farads
    branch_resistance: float | None = None
    branch_capacitance: float | None = None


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
    levels: list                 # gate volts of each I-V curve, ascending
    inputs: list                 # related pin volts of each I-V curve
    curves: list                 # PwlCurve per level, current out of the node
    capacitance: float | None = None   # internal node, small-signal; None at the output
    miller: float = 0.0                # gate to node


@dataclass
class DriveModel:
    cell: str
    corner: str
    extrapolated: bool
    ports: list                  # kit order
    related_pin: str
    output: str
    stages: list                 # Stage, from the related pin to the output
    network: Network             # reflectometry at the quiet output
    capacitance_scale: float     # fitted, on the output network
    internal_scale: float        # fitted, on the internal node capacitances
    input_capacitance: float     # median pin capacitance of the NLDM bench, less the Miller part
    edges: dict = field(default_factory=dict)      # input edge -> EdgeFit
    benches: dict = field(default_factory=dict)    # value name -> bench it came from

    @property
    def folds_branch(self):
        """A buffer's slow branch is the last Miller capacitance seen through the stage before
        it, which the model holds already, so only its capacitance is kept, at the output."""
        return len(self.stages) > 1

    @property
    def output_capacitance(self):
        """Ground part of the output capacitance in the subcircuit."""
        network = self.network
        total = network.capacitance + ((network.branch_capacitance or 0.0) if self.folds_branch else 0.0)
        return self.capacitance_scale * max(0.0, total - self.stages[-1].miller)

    def stage_capacitance(self, number):
        """Ground part of an internal node's capacitance, less the couplings to both gates."""
        stage, after = self.stages[number - 1], self.stages[number]
        return self.internal_scale * max(0.0, stage.capacitance - stage.miller - after.miller)

    def miller_capacitance(self, number):
        scale = self.capacitance_scale if number == len(self.stages) else self.internal_scale
        return scale * self.stages[number - 1].miller

    @property
    def branch_capacitance(self):
        return self.capacitance_scale * (self.network.branch_capacitance or 0.0)


def _hat(node, points, k):
    """Weight of level k along node, linear between neighbours and flat outside."""
    here = points[k]
    if len(points) == 1:
        return "1"
    below = points[k - 1] if k > 0 else None
    above = points[k + 1] if k + 1 < len(points) else None
    pairs = []
    if below is None:
        pairs += [(-FAR, 1.0), (here, 1.0)]
    else:
        pairs += [(-FAR, 0.0), (below, 0.0), (here, 1.0)]
    pairs += [(above, 0.0), (FAR, 0.0)] if above is not None else [(FAR, 1.0)]
    return "pwl(v(" + node + "), " + ", ".join(f"{x:.9g},{y:g}" for x, y in pairs) + ")"


def _lag_conductances(model):
    up = LAG_CAPACITANCE / model.edges["rise"].lag
    down = LAG_CAPACITANCE / model.edges["fall"].lag
    return 0.5 * (up + down), 0.5 * (up - down)


def subcircuit(model):
    """ngspice text of the model, ports in the kit's order."""
    pin, out = model.related_pin, model.output
    vss = next(port for port in model.ports if port.upper() == "VSS")
    lines = [f"* {model.cell} drive macromodel at {model.corner}, "
             f"written by isowave drive {model.cell} --corner {model.corner}"]
    if model.extrapolated:
        lines.append(f"* {model.corner} is an extrapolation of the device models beyond their range")
    lines += [f"* {name:<22} {value:<22} {_bench(model, key)}" for name, value, key in _header_values(model)]
    lines.append(f".subckt {model.cell} {' '.join(model.ports)}")

    lines.append("* input pin")
    lines.append(f"cin {pin} {vss} {model.input_capacitance:.6e}")

    lines.append("* first gate: the related pin through a lag")
    mean, half_difference = _lag_conductances(model)
    lines.append(f"blag {vss} gate i = {mean:.9e} * (v({pin}) - v(gate)) "
                 f"+ {half_difference:.9e} * abs(v({pin}) - v(gate))")
    lines.append(f"clag gate {vss} {LAG_CAPACITANCE:.6e}")
    lines.append(f"rlag gate {vss} 1e12")

    gate = "gate"
    for number, stage in enumerate(model.stages, 1):
        node = out if number == len(model.stages) else f"stage{number}"
        lines.append(f"* stage {number} ({stage.gate} to {stage.node}): static current, bilinear in gate and node")
        lines.append(f"bstage{number} {vss} {node} i = 0")
        for k, curve in enumerate(stage.curves):
            lines.append(f"+ + {_hat(gate, stage.levels, k)} * {pwl.spice_pwl(curve, node)}")
        if number < len(model.stages):
            lines.append(f"cstage{number} {node} {vss} {model.stage_capacitance(number):.6e}")
        if stage.miller > 0:
            coupled = pin if number == 1 else gate
            lines.append(f"cmiller{number} {coupled} {node} {model.miller_capacitance(number):.6e}")
        gate = node

    lines.append("* output capacitance")
    lines.append(f"cout {out} {vss} {model.output_capacitance:.6e}")
    network = model.network
    if network.branch_capacitance and not model.folds_branch:
        lines.append(f"rbranch {out} branch {network.branch_resistance:.6e}")
        lines.append(f"cbranch branch {vss} {model.branch_capacitance:.6e}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def _bench(model, key):
    if key.startswith("edge:"):
        return model.edges[key[5:]].bench
    return model.benches.get(key, "")


def _header_values(model):
    network = model.network
    rows = [("output resistance", f"{network.resistance:.4g} ohm", "network"),
            ("output capacitance", f"{network.capacitance * 1e15:.4g} fF", "network")]
    if network.branch_capacitance:
        dropped, kept = (", not written", ", at the output") if model.folds_branch else ("", "")
        rows += [("branch resistance", f"{network.branch_resistance:.4g} ohm{dropped}", "network"),
                 ("branch capacitance", f"{network.branch_capacitance * 1e15:.4g} fF{kept}", "network")]
    rows += [("capacitance scale", f"{model.capacitance_scale:.4g}", "capacitance_scale"),
             ("input capacitance", f"{model.input_capacitance * 1e15:.4g} fF", "input_capacitance")]
    for number, stage in enumerate(model.stages, 1):
        rows.append((f"stage {number} I-V curves", f"{len(stage.curves)}", "curves"))
        rows.append((f"stage {number} Miller", f"{stage.miller * 1e15:.4g} fF", "miller"))
        if stage.capacitance is not None:
            rows.append((f"stage {number} capacitance", f"{stage.capacitance * 1e15:.4g} fF", "internal"))
            rows.append(("internal scale", f"{model.internal_scale:.4g}", "capacitance_scale"))
    rows += [(f"lag, input {edge}", f"{fit.lag * 1e12:.4g} ps", f"edge:{edge}") for edge, fit in sorted(model.edges.items())]
    return rows


def values(model):
    """Every value of the model with its bench, for CELL.json."""
    return {
        "cell": model.cell, "corner": model.corner, "extrapolated": model.extrapolated,
        "ports": model.ports, "related_pin": model.related_pin, "output": model.output,
        "stages": [{"node": stage.node, "gate": stage.gate, "capacitance": stage.capacitance,
                    "miller": stage.miller,
                    "levels": [{"input": volts, "gate": gate, "curve": asdict(curve)}
                               for volts, gate, curve in zip(stage.inputs, stage.levels, stage.curves)]}
                   for stage in model.stages],
        "network": asdict(model.network),
        "capacitance_scale": model.capacitance_scale, "internal_scale": model.internal_scale,
        "output_capacitance": model.output_capacitance,
        "input_capacitance": model.input_capacitance,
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
                 [level["input"] for level in levels], [_curve(level["curve"]) for level in levels],
                 entry["capacitance"], entry["miller"])


def from_values(record):
    """Model back from CELL.json."""
    try:
        return DriveModel(
            cell=record["cell"], corner=record["corner"], extrapolated=record["extrapolated"],
            ports=list(record["ports"]), related_pin=record["related_pin"], output=record["output"],
            stages=[_stage(entry) for entry in record["stages"]],
            network=Network(**record["network"]),
            capacitance_scale=record["capacitance_scale"], internal_scale=record["internal_scale"],
            input_capacitance=record["input_capacitance"],
            edges={edge: EdgeFit(**fit) for edge, fit in record["edges"].items()},
            benches=dict(record["benches"]))
    except (KeyError, TypeError, AttributeError) as error:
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
