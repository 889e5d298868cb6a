# ------------------------------------------------------------------------------
# fanout_tree.py  Generator of the fanout_tree SPEF and netlist
# ------------------------------------------------------------------------------
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from isowave.kit import InputError, Kit
from isowave.net.perunit import PerUnit, kit_files, kit_values, pick

HERE = Path(__file__).resolve().parent
SPEF_FILE = HERE / "fanout_tree.spef"
VERILOG_FILE = HERE / "fanout_tree.v"
GENERATOR = "tests/cases/fanout_tree.py"

KIT = "ihp-sg13g2"
NET = "fanout"
TRUNK_LAYER = "Metal3"
BRANCH_LAYER = "Metal2"
TRUNK_LENGTH = 60.0             # um
TRUNK_PIECES = 4
FAR_LENGTH = 1200.0             # um, the branch that carries the planted pi-model fault
FAR_PIECES = 24
FF_PER_PF = 1e3


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pin: str                    # pin on net fanout
    inputs: tuple               # other inputs, each from its own input port
    output: str | None          # to its own output port
    length: float = 0.0         # um of Metal2 from the branch point
    pieces: int = 0


DRIVER = Instance("u_drive", "sg13g2_mux2_1", "X", ("A0", "A1", "S"), None)
SINKS = (
    Instance("u_inv",  "sg13g2_inv_2",   "A",  (),           "Y", 12.0,       2),
    Instance("u_buf",  "sg13g2_buf_8",   "A",  (),           "X", 18.0,       2),
    Instance("u_nand", "sg13g2_nand3_1", "B",  ("A", "C"),   "Y", 24.0,       3),
    Instance("u_aoi",  "sg13g2_a21oi_1", "A1", ("A2", "B1"), "Y", 30.0,       3),
    Instance("u_mux",  "sg13g2_mux2_1",  "S",  ("A0", "A1"), "X", 36.0,       4),
    Instance("u_xnor", "sg13g2_xnor2_1", "A",  ("B",),       "Y", 40.0,       4),
    Instance("u_far",  "sg13g2_inv_2",   "A",  (),           "Y", FAR_LENGTH, FAR_PIECES),
)
INSTANCES = (DRIVER,) + SINKS


def port(instance, pin):
    return f"{instance.name.removeprefix('u_')}_{pin.lower()}"


# ------------------------------------------------------------------------------
# Per-unit values
# ------------------------------------------------------------------------------

def minimum_width(path, layer, pdk_root):
    """The layer's own WIDTH statement, not the WIDTH rows of its SPACINGTABLE."""
    inside = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].replace(";", " ").split()
        if words[:2] == ["LAYER", layer]:
            inside = True
        elif words[:2] == ["END", layer]:
            break
        elif inside and len(words) == 2 and words[0] == "WIDTH":
            source = str(path.relative_to(pdk_root))
            return PerUnit(layer, "WIDTH", float(words[1]), "um", source, number)
    raise InputError(f"{path}: layer {layer} has no WIDTH")


@dataclass(frozen=True)
class Layer:
    name: str
    sheet: PerUnit              # RPERSQ, ohm/sq
    area: PerUnit               # CPERSQDIST, pF/um2
    edge: PerUnit               # EDGECAPACITANCE, pF/um
    width: PerUnit              # WIDTH, um

    def piece(self, length):
        """R in ohm and C in fF of a piece of minimum width."""
        resistance = self.sheet.value * length / self.width.value
        capacitance = (self.area.value * length * self.width.value
                       + 2 * self.edge.value * length) * FF_PER_PF
        return resistance, capacitance

    def cites(self):
        return [self.sheet.cite(), self.area.cite(), self.edge.cite(), self.width.cite()]


def kit_layers():
    kit = Kit(KIT)
    values = kit_values(kit)
    technology_lef, _ = kit_files(kit)
    layers = {}
    for name in (TRUNK_LAYER, BRANCH_LAYER):
        layers[name] = Layer(name,
                             pick(values, name, "RPERSQ"),
                             pick(values, name, "CPERSQDIST"),
                             pick(values, name, "EDGECAPACITANCE"),
                             minimum_width(technology_lef, name, kit.pdk_root))
    return layers


# ------------------------------------------------------------------------------
# RC tree
# ------------------------------------------------------------------------------

class Tree:
    def __init__(self, ids):
        self.ids = ids
        self.caps = {}              # node -> fF
        self.resistors = []         # (node, node, ohm)
        self.internal = 0
        self.branches = []          # (label, layer, length, pieces, ohm, fF)

    def pin_node(self, instance):
        return f"{self.ids[instance.name]}:{instance.pin}"

    def new_node(self):
        self.internal += 1
        return f"{self.ids[NET]}:{self.internal}"

    def chain(self, label, start, end, layer, length, pieces):
        """Equal pieces from start to end; end None makes a new internal node."""
        resistance, capacitance = layer.piece(length / pieces)
        previous = start
        for k in range(pieces):
            node = end if (end and k == pieces - 1) else self.new_node()
            self.resistors.append((previous, node, resistance))
            for side in (previous, node):
                self.caps[side] = self.caps.get(side, 0.0) + capacitance / 2
            previous = node
        self.branches.append((label, layer.name, length, pieces, resistance * pieces, capacitance * pieces))
        return previous


def build(layers):
    ids = {name: f"*{k}" for k, name in enumerate([NET] + [i.name for i in INSTANCES], 1)}
    tree = Tree(ids)
    branch_point = tree.chain("trunk", tree.pin_node(DRIVER), None,
                              layers[TRUNK_LAYER], TRUNK_LENGTH, TRUNK_PIECES)
    for sink in SINKS:
        tree.chain(sink.name, branch_point, tree.pin_node(sink),
                   layers[BRANCH_LAYER], sink.length, sink.pieces)
    return tree


# ------------------------------------------------------------------------------
# SPEF
# ------------------------------------------------------------------------------

def spef_text(layers, tree):
    lines = [
        f"// fanout_tree.spef  Generated by {GENERATOR}; do not edit by hand",
        "//",
        "// Per-unit values, all from the technology LEF; the ITF's RPSQ is not used",
    ]
    for name in (TRUNK_LAYER, BRANCH_LAYER):
        lines += [f"//   {cite}" for cite in layers[name].cites()]
    lines += [
        "// Piece R = RPERSQ * length / WIDTH",
        "// Piece C = CPERSQDIST * length * WIDTH + 2 * EDGECAPACITANCE * length, half at each end",
        "// Capacitances are wire only; the pin capacitances come from the Liberty",
        "//",
        f"//   {'branch':<8} {'layer':<7} {'um':>7} {'pieces':>6} {'ohm':>10} {'fF':>10}",
    ]
    for label, layer, length, pieces, resistance, capacitance in tree.branches:
        lines.append(f"//   {label:<8} {layer:<7} {length:>7g} {pieces:>6} {resistance:>10.6g} {capacitance:>10.6g}")
    lines += [
        "",
        '*SPEF "IEEE 1481-1998"',
        '*DESIGN "fanout_tree"',
        '*DATE "not recorded"',
        '*VENDOR "isowave"',
        f'*PROGRAM "{GENERATOR}"',
        '*VERSION "1.0"',
        '*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
        "*NAME_MAP",
    ]
    lines += [f"{id} {name}" for name, id in tree.ids.items()]

    lines += ["", "*PORTS"]
    lines += [f"{name} {direction}" for name, direction in ports()]

    total = sum(tree.caps.values())
    lines += ["", f"*D_NET {tree.ids[NET]} {total:.9g}", "", "*CONN"]
    lines.append(f"*I {tree.pin_node(DRIVER)} O *D {DRIVER.cell}")
    lines += [f"*I {tree.pin_node(sink)} I *D {sink.cell}" for sink in SINKS]
    lines += ["", "*CAP"]
    lines += [f"{k} {node} {cap:.9g}" for k, (node, cap) in enumerate(tree.caps.items(), 1)]
    lines += ["", "*RES"]
    lines += [f"{k} {a} {b} {r:.9g}" for k, (a, b, r) in enumerate(tree.resistors, 1)]
    lines += ["*END", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Verilog
# ------------------------------------------------------------------------------

def ports():
    inputs = [(port(i, pin), "I") for i in INSTANCES for pin in i.inputs]
    outputs = [(port(i, i.output), "O") for i in INSTANCES if i.output]
    return inputs + outputs


def verilog_text():
    names = [name for name, _ in ports()]
    lines = [f"// fanout_tree.v  Generated by {GENERATOR}; do not edit by hand", ""]
    lines.append("module fanout_tree (")
    lines += [f"    {name}," for name in names[:-1]] + [f"    {names[-1]}", ");"]
    lines += [f"    {'input' if direction == 'I' else 'output':<6} {name};" for name, direction in ports()]
    lines += [f"    {'wire':<6} {NET};", ""]

    width = max(len(i.cell) for i in INSTANCES)
    for instance in INSTANCES:
        connections = [f".{pin}({port(instance, pin)})" for pin in instance.inputs]
        connections.append(f".{instance.pin}({NET})")
        if instance.output:
            connections.append(f".{instance.output}({port(instance, instance.output)})")
        lines.append(f"    {instance.cell:<{width}} {instance.name:<7} ({', '.join(connections)});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="write the fanout_tree SPEF and Verilog next to this file")
    parser.add_argument("--check", action="store_true", help="exit 1 if the files on disk differ")
    args = parser.parse_args(argv)
    try:
        layers = kit_layers()
    except InputError as error:
        print(f"fanout_tree: {error}", file=sys.stderr)
        return 2
    tree = build(layers)
    texts = {SPEF_FILE: spef_text(layers, tree), VERILOG_FILE: verilog_text()}

    if args.check:
        stale = [path for path, text in texts.items() if not path.is_file() or path.read_text() != text]
        for path in stale:
            print(f"fanout_tree: {path.name} differs from what {GENERATOR} writes", file=sys.stderr)
        return 1 if stale else 0

    for path, text in texts.items():
        path.write_text(text)
    far = next(b for b in tree.branches if b[0] == "u_far")
    print(f"{NET:<14} R {sum(r for _, _, r in tree.resistors):>10.9g} ohm  C {sum(tree.caps.values()):>10.9g} fF")
    print(f"{'u_far branch':<14} R {far[4]:>10.9g} ohm  C {far[5]:>10.9g} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
