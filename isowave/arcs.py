# ------------------------------------------------------------------------------
# arcs.py  Liberty expressions, arc states and side states
# ------------------------------------------------------------------------------
import itertools
import re
from dataclasses import dataclass

from .kit import InputError

# ------------------------------------------------------------------------------
# Liberty boolean expressions
# ------------------------------------------------------------------------------

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]\.]*)|([01])|(\S))")


class Expression:
    """A Liberty function or when string (! ' & * | + ^, juxtaposition is AND)."""

    def __init__(self, text):
        self.text = text
        self.tokens = self._lex(text)
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise InputError(f"cannot read expression {text!r}")

    @staticmethod
    def _lex(text):
        tokens, index = [], 0
        text = text.strip()
        while index < len(text):
            match = _TOKEN.match(text, index)
            if not match or match.end() == index:
                break
            name, const, symbol = match.groups()
            if name:
                tokens.append(("name", name))
            elif const:
                tokens.append(("const", int(const)))
            else:
                tokens.append(("op", symbol))
            index = match.end()
        return tokens

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def _take(self):
        token = self._peek()
        self.position += 1
        return token

    def _or(self):
        node = self._and()
        while self._peek() in (("op", "|"), ("op", "+")):
            self._take()
            node = ("or", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while True:
            kind, value = self._peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self._take()
            elif not (kind in ("name", "const") or (kind, value) in (("op", "("), ("op", "!"))):
                return node
            node = ("and", node, self._xor())

    def _xor(self):
        node = self._unary()
        while self._peek() == ("op", "^"):
            self._take()
            node = ("xor", node, self._unary())
        return node

    def _unary(self):
        if self._peek() == ("op", "!"):
            self._take()
            return ("not", self._unary())
        node = self._primary()
        while self._peek() == ("op", "'"):
            self._take()
            node = ("not", node)
        return node

    def _primary(self):
        kind, value = self._take()
        if kind == "name":
            return ("pin", value)
        if kind == "const":
            return ("const", value)
        if (kind, value) == ("op", "("):
            node = self._or()
            if self._take() != ("op", ")"):
                raise InputError(f"unbalanced parentheses in {self.text!r}")
            return node
        raise InputError(f"cannot read expression {self.text!r}")

    def pins(self):
        found = []

        def walk(node):
            if node[0] == "pin":
                if node[1] not in found:
                    found.append(node[1])
            elif node[0] != "const":
                for child in node[1:]:
                    walk(child)
        walk(self.tree)
        return found

    def verilog(self, names=None):
        """The expression in Verilog, each pin renamed through names where given."""
        names = names or {}

        def walk(node):
            kind = node[0]
            if kind == "pin":
                return names.get(node[1], node[1])
            if kind == "const":
                return f"1'b{node[1]}"
            if kind == "not":
                return f"~({walk(node[1])})"
            symbol = {"and": "&", "or": "|", "xor": "^"}[kind]
            return f"({walk(node[1])} {symbol} {walk(node[2])})"
        return walk(self.tree)

    def __call__(self, values):
        def walk(node):
            kind = node[0]
            if kind == "pin":
                if node[1] not in values:
                    raise InputError(f"{self.text!r} needs pin {node[1]}")
                return int(values[node[1]])
            if kind == "const":
                return node[1]
            if kind == "not":
                return 1 - walk(node[1])
            left, right = walk(node[1]), walk(node[2])
            if kind == "and":
                return left & right
            if kind == "or":
                return left | right
            return left ^ right
        return walk(self.tree)


# ------------------------------------------------------------------------------
# Arc states
# ------------------------------------------------------------------------------

RISE, FALL = "rise", "fall"


class _Levels:
    def start_levels(self):
        levels = dict(self.side)
        levels[self.related_pin] = 0 if self.input_edge == RISE else 1
        return levels

    def end_levels(self):
        levels = dict(self.side)
        levels[self.related_pin] = 1 if self.input_edge == RISE else 0
        return levels

    def side_label(self):
        return "".join(f"{pin}{level}" for pin, level in self.side) or "-"


@dataclass(frozen=True)
class ArcState(_Levels):
    output: str
    related_pin: str
    input_edge: str
    output_edge: str
    side: tuple                  # ((pin, level), ...) in the cell's input order

    def label(self):
        return f"{self.related_pin}:{self.input_edge}>{self.output}:{self.output_edge}:{self.side_label()}"


@dataclass(frozen=True)
class PassiveState(_Levels):
    """An input edge that leaves the output at level throughout."""
    output: str
    related_pin: str
    input_edge: str
    level: int
    side: tuple

    output_edge = None

    def label(self):
        return f"{self.related_pin}:{self.input_edge}>{self.output}={self.level}:{self.side_label()}"


def arc_states(cell, arc):
    """Every side state and input edge that the arc's when and sense allow."""
    if arc.related_pin not in cell.inputs:
        raise InputError(f"{cell.name}: related pin {arc.related_pin} is not an input")
    function = Expression(cell.outputs[arc.output])
    when = Expression(arc.when) if arc.when else None
    side_pins = [pin for pin in cell.inputs if pin != arc.related_pin]
    states = []
    for levels in itertools.product((0, 1), repeat=len(side_pins)):
        side = dict(zip(side_pins, levels))
        if when is not None and not when(side | {arc.related_pin: 0}) and not when(side | {arc.related_pin: 1}):
            continue
        low = function(side | {arc.related_pin: 0})
        high = function(side | {arc.related_pin: 1})
        if low == high:
            continue
        for input_edge in (RISE, FALL):
            rises = (high if input_edge == RISE else low) == 1
            output_edge = RISE if rises else FALL
            positive = output_edge == input_edge
            if arc.timing_sense == "positive_unate" and not positive:
                continue
            if arc.timing_sense == "negative_unate" and positive:
                continue
            states.append(ArcState(arc.output, arc.related_pin, input_edge, output_edge, tuple(side.items())))
    if not states:
        raise InputError(f"{cell.name}: arc {arc.related_pin}->{arc.output} has no sensitising state")
    return states


def passive_states(cell, spec):
    """Both edges of the pin at every side state that its when allows and where no output
    moves; with no when, every side state where no output moves."""
    if spec.pin not in cell.inputs:
        raise InputError(f"{cell.name}: internal power pin {spec.pin} is not an input")
    if len(cell.outputs) != 1:
        raise InputError(f"{cell.name}: one output pin is handled, not {len(cell.outputs)}")
    output, text = next(iter(cell.outputs.items()))
    function = Expression(text)
    when = Expression(spec.when) if spec.when else None
    if when is not None and spec.pin in when.pins():
        raise InputError(f"{cell.name}: internal power of {spec.pin} when {spec.when} names the pin itself")
    side_pins = [pin for pin in cell.inputs if pin != spec.pin]
    states = []
    for levels in itertools.product((0, 1), repeat=len(side_pins)):
        side = dict(zip(side_pins, levels))
        if when is not None and not when(side):
            continue
        low, high = function(side | {spec.pin: 0}), function(side | {spec.pin: 1})
        if low != high:
            if when is not None:
                raise InputError(f"{cell.name}: {spec.pin} moves {output} when {spec.when}")
            continue
        for edge in (RISE, FALL):
            states.append(PassiveState(output, spec.pin, edge, low, tuple(side.items())))
    if not states:
        raise InputError(f"{cell.name}: internal power of {spec.pin}"
                         + (f" when {spec.when}" if spec.when else "") + " has no state that holds the output")
    return states


def held_groups(cell):
    """The input pins' internal_power groups that a library writes, with their states.

    A group without when is left out: OpenSTA adds it at every edge of the pin, on top
    of the when group that holds and of the output's internal power when the output
    moves, whose supply energy already includes the input's own.
    """
    return [(spec, passive_states(cell, spec)) for spec in cell.passive if spec.when]


def slowest(candidates):
    """Pick the entry with the largest first value (a delay, a share of bound) from
    (value, payload) pairs; the first of equals."""
    candidates = list(candidates)
    if not candidates:
        raise ValueError("no side state to pick from")
    best = candidates[0]
    for candidate in candidates[1:]:
        if candidate[0] > best[0]:
            best = candidate
    return best


def leakage_vectors(cell, when_text):
    """Input vectors that satisfy a leakage when, with outputs from the functions."""
    when = Expression(when_text)
    functions = {pin: Expression(text) for pin, text in cell.outputs.items()}
    vectors = []
    for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
        values = dict(zip(cell.inputs, levels))
        full = values | {pin: function(values) for pin, function in functions.items()}
        if when(full):
            vectors.append(values)
    if not vectors:
        raise InputError(f"{cell.name}: leakage state {when_text!r} cannot be reached")
    return vectors
