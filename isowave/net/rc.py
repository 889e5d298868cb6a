# ------------------------------------------------------------------------------
# rc.py  Net graph, checks, totals, moments and Elmore delay
# ------------------------------------------------------------------------------
import math
from collections import defaultdict, deque
from dataclasses import dataclass, field

import numpy as np

CONDITION_LIMIT = 1e12      # largest accepted condition number of G


@dataclass
class NetCheck:
    name: str
    drivers: list
    sinks: list
    nodes: int
    resistors: int
    ground_cap: float
    coupling_cap: float
    total_cap: float
    total_res: float
    declared_cap: float
    unreached: list = field(default_factory=list)
    dangling: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    @property
    def ok(self):
        return not self.failures

    def row(self):
        return {
            "net": self.name, "status": "ok" if self.ok else "fail",
            "drivers": " ".join(self.drivers), "sinks": len(self.sinks),
            "nodes": self.nodes, "resistors": self.resistors,
            "ground_cap_fF": self.ground_cap * 1e15, "coupling_cap_fF": self.coupling_cap * 1e15,
            "total_cap_fF": self.total_cap * 1e15, "declared_cap_fF": self.declared_cap * 1e15,
            "total_res_ohm": self.total_res,
            "unreached": " ".join(self.unreached), "dangling": " ".join(self.dangling),
            "failures": "; ".join(self.failures),
        }


def is_driver(connection):
    """An instance output or a top input port drives the net."""
    return (connection.kind == "I" and connection.direction == "O") or \
           (connection.kind == "P" and connection.direction == "I")


def check(net):
    """Connectivity, drivers, dangling nodes and totals of one net."""
    nodes = net.nodes()
    drivers = [n for n, c in net.connections.items() if is_driver(c)]
    sinks = [n for n, c in net.connections.items() if not is_driver(c)]
    ground = sum(v for _, v, _ in net.ground_caps)
    coupling = sum(v for _, _, v, _ in net.coupling_caps)
    result = NetCheck(net.name, drivers, sinks, len(nodes), len(net.resistors), ground, coupling,
                      ground + coupling, sum(r for _, _, r, _ in net.resistors), net.declared_cap)

    # values
    for node, value, line in net.ground_caps:
        if value < 0:
            result.failures.append(f"negative capacitor at {node} (line {line})")
    for node, _, value, line in net.coupling_caps:
        if value < 0:
            result.failures.append(f"negative coupling capacitor at {node} (line {line})")
    for a, b, value, line in net.resistors:
        if value <= 0:
            result.failures.append(f"resistor {a} {b} of {value:g} ohm (line {line})")
        elif a == b:
            result.failures.append(f"resistor from {a} to itself (line {line})")

    # drivers
    if not drivers:
        result.failures.append("no driver")
    elif len(drivers) > 1:
        result.failures.append(f"{len(drivers)} drivers")

    # graph
    neighbours = defaultdict(list)
    for a, b, _, _ in net.resistors:
        if a != b:
            neighbours[a].append(b)
            neighbours[b].append(a)
    for node in nodes:
        degree = len(neighbours[node])
        if len(nodes) > 1 and degree == 0:
            result.dangling.append(node)
        elif degree == 1 and node not in net.connections:
            result.dangling.append(node)
    if result.dangling:
        result.failures.append(f"{len(result.dangling)} dangling nodes")
    if len(drivers) == 1:
        reached = {drivers[0]}
        queue = deque(reached)
        while queue:
            for other in neighbours[queue.popleft()]:
                if other not in reached:
                    reached.add(other)
                    queue.append(other)
        result.unreached = [n for n in nodes if n not in reached]
        if result.unreached:
            result.failures.append(f"{len(result.unreached)} nodes not reached from {drivers[0]}")
    return result


# ------------------------------------------------------------------------------
# Moments
# ------------------------------------------------------------------------------

class MomentError(Exception):
    """No moment is taken on a singular or non-finite system."""


@dataclass
class Moments:
    net: str
    driver: str
    y1: float
    y2: float
    y3: float
    elmore: dict            # sink node -> seconds
    time_bound: float       # trace of G^-1 C, at least the slowest time constant


def node_caps(net, pin_caps=None):
    """Grounded capacitance per node: ground, coupling to other nets and pin capacitance."""
    floating = {(node, other) for node, other, _, _ in net.floating_caps()}
    caps = defaultdict(float)
    for node, value, _ in net.ground_caps:
        caps[node] += value
    for node, other, value, _ in net.coupling_caps:
        if (node, other) not in floating:
            caps[node] += value
    for node, value in (pin_caps or {}).items():
        caps[node] += value
    return caps


def moments(net, pin_caps=None, checked=None):
    """y1, y2, y3 of the driving-point admittance and m1 = G^-1 C 1 at each sink.

    The net must pass check(), whose result may be passed as checked; pin_caps
    adds a capacitance per node. A coupling capacitor between two nodes of the
    same net stays floating.
    """
    result = checked or check(net)
    if not result.ok:
        raise MomentError(f"net {net.name} failed its checks: {'; '.join(result.failures)}")
    driver = result.drivers[0]
    nodes = [driver] + [n for n in net.nodes() if n != driver]
    index = {n: i for i, n in enumerate(nodes)}
    size = len(nodes)

    # full matrices, the driver in row 0
    conductance = np.zeros((size, size))
    for a, b, ohms, _ in net.resistors:
        g = 1.0 / ohms
        i, j = index[a], index[b]
        conductance[i, i] += g
        conductance[j, j] += g
        conductance[i, j] -= g
        conductance[j, i] -= g
    capacitance = np.zeros((size, size))
    for node, farads in node_caps(net, pin_caps).items():
        capacitance[index[node], index[node]] += farads
    for node, other, farads, _ in net.floating_caps():
        i, j = index[node], index[other]
        capacitance[i, i] += farads
        capacitance[j, j] += farads
        capacitance[i, j] -= farads
        capacitance[j, i] -= farads
    if not np.all(np.isfinite(conductance)) or not np.all(np.isfinite(capacitance)):
        raise MomentError(f"net {net.name}: non-finite conductance or capacitance")
    y1 = float(capacitance.sum())
    if size == 1:
        return Moments(net.name, driver, y1, 0.0, 0.0, {}, 0.0)

    reduced = conductance[1:, 1:]
    condition = np.linalg.cond(reduced)
    if not math.isfinite(condition) or condition > CONDITION_LIMIT:
        raise MomentError(f"net {net.name}: conductance matrix is singular (condition {condition:.3g})")

    # recursion with the driver held: G v1 = -C 1, G v2 = -C v1
    ones = np.ones(size)
    first = np.concatenate([[0.0], -np.linalg.solve(reduced, (capacitance @ ones)[1:])])
    second = np.concatenate([[0.0], -np.linalg.solve(reduced, (capacitance @ first)[1:])])
    y2 = float(ones @ capacitance @ first)
    y3 = float(ones @ capacitance @ second)
    bound = float(np.trace(np.linalg.solve(reduced, capacitance[1:, 1:])))
    for value in (y1, y2, y3, bound, *first):
        if not math.isfinite(value):
            raise MomentError(f"net {net.name}: a moment is not finite")
    elmore = {n: float(-first[index[n]]) for n in result.sinks}
    return Moments(net.name, driver, y1, y2, y3, elmore, bound)
