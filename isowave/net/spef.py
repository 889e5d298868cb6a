# ------------------------------------------------------------------------------
# spef.py  IEEE 1481 SPEF reader
# ------------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

UNIT_SCALES = {
    "T_UNIT": {"S": 1.0, "MS": 1e-3, "US": 1e-6, "NS": 1e-9, "PS": 1e-12},
    "C_UNIT": {"F": 1.0, "MF": 1e-3, "UF": 1e-6, "NF": 1e-9, "PF": 1e-12, "FF": 1e-15},
    "R_UNIT": {"OHM": 1.0, "KOHM": 1e3, "MOHM": 1e6},
    "L_UNIT": {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6},
}
REQUIRED_UNITS = ("T_UNIT", "C_UNIT", "R_UNIT")
DIRECTIONS = ("I", "O", "B")
HEADER_TEXT = ("SPEF", "DESIGN", "DATE", "VENDOR", "PROGRAM", "VERSION", "DESIGN_FLOW")
HEADER_CHARACTERS = ("DIVIDER", "DELIMITER", "BUS_DELIMITER")
UNSUPPORTED = ("*R_NET", "*D_PNET", "*R_PNET", "*INDUC")


class SpefError(Exception):
    """A file that does not parse, with its line number."""

    def __init__(self, path, line, message):
        super().__init__(f"{path}:{line}: {message}")
        self.line = line


@dataclass
class Connection:
    node: str
    kind: str               # P port, I instance pin
    direction: str          # I, O, B
    instance: str = ""
    pin: str = ""
    cell: str = ""
    load: float = 0.0       # *L, farads
    line: int = 0


@dataclass
class Net:
    name: str
    declared_cap: float
    line: int
    connections: dict = field(default_factory=dict)     # node -> Connection
    ground_caps: list = field(default_factory=list)     # (node, farads, line)
    coupling_caps: list = field(default_factory=list)   # (node, other node, farads, line)
    resistors: list = field(default_factory=list)       # (node, node, ohms, line)
    internal: set = field(default_factory=set)          # *N nodes

    def nodes(self):
        seen = dict.fromkeys(self.connections)
        for node, _, _ in self.ground_caps:
            seen.setdefault(node)
        for node, _, _, _ in self.coupling_caps:
            seen.setdefault(node)
        for a, b, _, _ in self.resistors:
            seen.setdefault(a)
            seen.setdefault(b)
        return list(seen)

    def floating_caps(self):
        """Coupling capacitors whose both nodes are in this net."""
        nodes = set(self.nodes())
        return [entry for entry in self.coupling_caps if entry[1] in nodes]


@dataclass
class Spef:
    path: str
    header: dict
    units: dict             # keyword -> scale to SI
    divider: str
    delimiter: str
    ports: dict             # name -> direction
    nets: list

    def net(self, name):
        for net in self.nets:
            if net.name == name:
                return net
        raise KeyError(name)


# ------------------------------------------------------------------------------
# Tokens
# ------------------------------------------------------------------------------

TOKEN = re.compile(r'"[^"]*"|\S+')


def _lines(text):
    """Each line's tokens with its number, comments removed."""
    text = re.sub(r"/\*.*?\*/", lambda block: "\n" * block.group(0).count("\n") + " ", text, flags=re.S)
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("//", 1)[0]
        tokens = TOKEN.findall(line)
        if tokens:
            yield number, tokens


def _number(path, line, text):
    """A float, or the typical value of a min:typ:max triplet."""
    parts = text.split(":")
    if len(parts) == 3:
        text = parts[1]
    elif len(parts) != 1:
        raise SpefError(path, line, f"value {text!r} is not a number")
    try:
        value = float(text)
    except ValueError:
        raise SpefError(path, line, f"value {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SpefError(path, line, f"value {text!r} is not finite")
    return value


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

class _Reader:
    def __init__(self, path, text):
        self.path = str(path)
        self.lines = list(_lines(text))
        self.position = 0
        self.header = {}
        self.units = {}
        self.divider = "/"
        self.delimiter = ":"
        self.names = {}
        self.ports = {}
        self.nets = []

    # helpers
    def fail(self, line, message):
        raise SpefError(self.path, line, message)

    def peek(self):
        return self.lines[self.position] if self.position < len(self.lines) else (None, None)

    def take(self):
        entry = self.peek()
        self.position += 1
        return entry

    def name(self, line, text):
        """Map *N references and remove escapes."""
        if text.startswith("*") and len(text) > 1:
            head, sep, tail = text[1:].partition(self.delimiter)
            if head.isdigit():
                if head not in self.names:
                    self.fail(line, f"name map has no *{head}")
                text = self.names[head] + sep + tail
        return re.sub(r"\\(.)", r"\1", text)

    # sections
    def read(self):
        if not self.lines:
            self.fail(1, "empty file, no *SPEF header")
        number, tokens = self.lines[0]
        if tokens[0] != "*SPEF":
            self.fail(number, f"expected *SPEF, found {tokens[0]}")
        self.read_header()
        while self.peek()[0] is not None:
            number, tokens = self.peek()
            keyword = tokens[0]
            if keyword == "*NAME_MAP":
                self.take()
                self.read_name_map()
            elif keyword in ("*POWER_NETS", "*GROUND_NETS"):
                self.take()
            elif keyword in ("*PORTS", "*PHYSICAL_PORTS"):
                self.take()
                self.read_ports()
            elif keyword == "*DEFINE" or keyword == "*PDEFINE":
                self.take()
            elif keyword == "*D_NET":
                self.read_net()
            elif keyword in UNSUPPORTED:
                self.fail(number, f"{keyword} is not supported")
            else:
                self.fail(number, f"unexpected {keyword}")

    def read_header(self):
        while True:
            number, tokens = self.peek()
            if number is None:
                self.fail(self.lines[-1][0], "file ends in the header")
            keyword = tokens[0].lstrip("*")
            if keyword in HEADER_TEXT:
                self.header[keyword] = " ".join(t.strip('"') for t in tokens[1:])
            elif keyword in HEADER_CHARACTERS:
                if len(tokens) < 2:
                    self.fail(number, f"*{keyword} has no character")
                self.header[keyword] = " ".join(tokens[1:])
                if keyword == "DIVIDER":
                    self.divider = tokens[1]
                elif keyword == "DELIMITER":
                    self.delimiter = tokens[1]
            elif keyword in UNIT_SCALES:
                if len(tokens) != 3:
                    self.fail(number, f"*{keyword} needs a number and a unit")
                scale = UNIT_SCALES[keyword].get(tokens[2].upper())
                if scale is None:
                    self.fail(number, f"*{keyword} unit {tokens[2]} is not known")
                self.units[keyword] = _number(self.path, number, tokens[1]) * scale
            else:
                break
            self.take()
        missing = [k for k in REQUIRED_UNITS if k not in self.units]
        if missing:
            self.fail(number, f"header ends without *{missing[0]}")

    def read_name_map(self):
        while True:
            number, tokens = self.peek()
            if number is None or not re.fullmatch(r"\*\d+", tokens[0]):
                return
            if len(tokens) != 2:
                self.fail(number, "a name map line is an index and a name")
            self.names[tokens[0][1:]] = tokens[1]
            self.take()

    def read_ports(self):
        while True:
            number, tokens = self.peek()
            if number is None or (tokens[0].startswith("*") and not re.fullmatch(r"\*\d+\S*", tokens[0])):
                return
            if len(tokens) < 2 or tokens[1] not in DIRECTIONS:
                self.fail(number, "a port line is a name and a direction I, O or B")
            self.ports[self.name(number, tokens[0])] = tokens[1]
            self.take()

    def read_net(self):
        number, tokens = self.take()
        if len(tokens) < 3:
            self.fail(number, "*D_NET needs a net name and its total capacitance")
        net = Net(self.name(number, tokens[1]), _number(self.path, number, tokens[2]) * self.units["C_UNIT"], number)
        section = None
        while True:
            line, tokens = self.take()
            if line is None:
                self.fail(self.lines[-1][0], f"*D_NET {net.name} has no *END")
            keyword = tokens[0]
            if keyword == "*END":
                break
            if keyword == "*D_NET":
                self.fail(line, f"*D_NET {net.name} has no *END")
            if keyword in ("*CONN", "*CAP", "*RES"):
                section = keyword
                continue
            if keyword in UNSUPPORTED:
                self.fail(line, f"{keyword} is not supported")
            if section == "*CONN":
                self.read_connection(net, line, tokens)
            elif section == "*CAP":
                self.read_cap(net, line, tokens)
            elif section == "*RES":
                self.read_resistor(net, line, tokens)
            else:
                self.fail(line, f"unexpected {keyword} before *CONN")
        self.nets.append(net)

    def read_connection(self, net, line, tokens):
        kind = tokens[0]
        if kind == "*N":
            if len(tokens) < 2:
                self.fail(line, "*N needs a node name")
            net.internal.add(self.name(line, tokens[1]))
            return
        if kind not in ("*P", "*I") or len(tokens) < 3 or tokens[2] not in DIRECTIONS:
            self.fail(line, "a connection is *P or *I, a name and a direction I, O or B")
        node = self.name(line, tokens[1])
        connection = Connection(node, kind[1], tokens[2], line=line)
        if kind == "*I":
            instance, sep, pin = node.rpartition(self.delimiter)
            if not sep or not instance or not pin:
                self.fail(line, f"instance pin {node} has no {self.delimiter}")
            connection.instance, connection.pin = instance, pin
        rest = tokens[3:]
        while rest:
            attribute = rest.pop(0)
            if attribute == "*C" and len(rest) >= 2:
                rest = rest[2:]
            elif attribute == "*L" and rest:
                connection.load = _number(self.path, line, rest.pop(0)) * self.units["C_UNIT"]
            elif attribute == "*S" and len(rest) >= 2:
                rest = rest[2:]
            elif attribute == "*D" and rest:
                connection.cell = rest.pop(0)
            else:
                self.fail(line, f"connection attribute {attribute} is not understood")
        if node in net.connections:
            self.fail(line, f"{node} is connected twice")
        net.connections[node] = connection

    def declared(self, net, node):
        if node in net.connections or node in net.internal:
            return True
        head, sep, tail = node.rpartition(self.delimiter)
        return bool(sep) and head == net.name and tail.isdigit()

    def read_cap(self, net, line, tokens):
        if len(tokens) == 3:
            node = self.name(line, tokens[1])
            if not self.declared(net, node):
                self.fail(line, f"capacitor to {node}, which net {net.name} does not declare")
            value = _number(self.path, line, tokens[2]) * self.units["C_UNIT"]
            net.ground_caps.append((node, value, line))
        elif len(tokens) == 4:
            node, other = self.name(line, tokens[1]), self.name(line, tokens[2])
            if not self.declared(net, node):
                node, other = other, node
            if not self.declared(net, node):
                self.fail(line, f"coupling capacitor between {other} and {node}, neither declared in net {net.name}")
            value = _number(self.path, line, tokens[3]) * self.units["C_UNIT"]
            net.coupling_caps.append((node, other, value, line))
        else:
            self.fail(line, "a capacitor line is an index, one or two nodes and a value")

    def read_resistor(self, net, line, tokens):
        if len(tokens) != 4:
            self.fail(line, "a resistor line is an index, two nodes and a value")
        a, b = self.name(line, tokens[1]), self.name(line, tokens[2])
        for node in (a, b):
            if not self.declared(net, node):
                self.fail(line, f"resistor to {node}, which net {net.name} does not declare")
        net.resistors.append((a, b, _number(self.path, line, tokens[3]) * self.units["R_UNIT"], line))


def parse(text, path="<spef>"):
    reader = _Reader(path, text)
    reader.read()
    return Spef(str(path), reader.header, reader.units, reader.divider, reader.delimiter,
                reader.ports, reader.nets)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise SpefError(path, 0, "file not found")
    return parse(path.read_text(errors="replace"), path)
