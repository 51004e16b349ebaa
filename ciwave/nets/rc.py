import re
from dataclasses import dataclass

import numpy as np
from scipy.sparse import coo_matrix, csgraph
from scipy.sparse.linalg import splu

PIN = re.compile(r"^\*\s*pin\s+(driver|load)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
NAME = re.compile(r"^\*\s*ciwave net\s+(\S+)\s*$", re.IGNORECASE)
GROUND = {"0", "gnd"}


class NetError(Exception):
    pass


@dataclass(frozen=True)
class Pin:
    role: str
    instance: str
    pin: str
    cell: str
    node: str

    @property
    def name(self):
        return f"{self.instance}:{self.pin}"


@dataclass
class Net:
    """An extracted RC net from its driver pin to its load pins, capacitors to ground only."""

    name: str
    pins: list
    resistors: list
    capacitors: list

    @property
    def driver(self):
        return self.pins[0]

    @property
    def loads(self):
        return self.pins[1:]

    @property
    def nodes(self):
        names = [pin.node for pin in self.pins]
        for a, b, _ in self.resistors:
            names += [a, b]
        names += [a for a, _ in self.capacitors]
        return list(dict.fromkeys(names))

    @property
    def total_capacitance(self):
        return float(sum(value for _, value in self.capacitors))

    @property
    def total_resistance(self):
        return float(sum(value for _, _, value in self.resistors))


def _value(text, where):
    try:
        value = float(text)
    except ValueError:
        raise NetError(f"{where}: value {text!r} is not a number in SI units") from None
    if not np.isfinite(value):
        raise NetError(f"{where}: value {text!r} is not finite")
    return value


def read(text, source="net"):
    """Read one net file: pin comment lines, then a subcircuit of R and grounded C."""
    name = None
    pins = []
    ports = None
    resistors = []
    capacitors = []
    ended = False

    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        where = f"{source}:{number}"
        if not line:
            continue
        if line.startswith("*"):
            if match := NAME.match(line):
                name = match.group(1)
            elif match := PIN.match(line):
                pins.append(match.groups())
            elif re.match(r"^\*\s*pin\b", line, re.IGNORECASE):
                raise NetError(f"{where}: pin line {line!r} is not 'pin driver|load INSTANCE PIN CELL'")
            continue
        if ended:
            raise NetError(f"{where}: {line!r} after .ends")
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if ports is not None:
                raise NetError(f"{where}: a second .subckt")
            if len(words) < 3:
                raise NetError(f"{where}: .subckt needs a name and ports")
            name = name or words[1]
            ports = words[2:]
        elif keyword == ".ends":
            ended = True
        elif ports is None:
            raise NetError(f"{where}: {line!r} before .subckt")
        elif keyword[0] == "r" and len(words) == 4:
            value = _value(words[3], where)
            if value <= 0.0:
                raise NetError(f"{where}: resistor {words[0]} has resistance {value:g} ohm, not positive")
            if words[1] == words[2]:
                raise NetError(f"{where}: resistor {words[0]} has both ends on {words[1]}")
            if {words[1].lower(), words[2].lower()} & GROUND:
                raise NetError(f"{where}: resistor {words[0]} goes to ground, and a net has no DC path there")
            resistors.append((words[1], words[2], value))
        elif keyword[0] == "c" and len(words) == 4:
            value = _value(words[3], where)
            if value < 0.0:
                raise NetError(f"{where}: capacitor {words[0]} has negative capacitance {value:g} F")
            ends = [words[1], words[2]]
            grounded = [end.lower() in GROUND for end in ends]
            if grounded.count(True) != 1:
                raise NetError(f"{where}: capacitor {words[0]} must join one node to ground, got {ends}")
            capacitors.append((ends[grounded.index(True)^1], value))
        else:
            raise NetError(f"{where}: cannot read {line!r}")

    if ports is None or not ended:
        raise NetError(f"{source}: no complete .subckt ... .ends")
    if not pins:
        raise NetError(f"{source}: net {name} names no pins")
    if pins[0][0].lower() != "driver":
        raise NetError(f"{source}: net {name} has no driver pin first")
    drivers = [p for p in pins if p[0].lower() == "driver"]
    if len(drivers) != 1:
        raise NetError(f"{source}: net {name} has {len(drivers)} driver pins")
    if len(pins) < 2:
        raise NetError(f"{source}: net {name} has no load")
    if len(ports) != len(pins):
        raise NetError(f"{source}: net {name} has {len(ports)} ports and {len(pins)} pin lines")
    if len(set(ports)) != len(ports):
        raise NetError(f"{source}: net {name} has two pins on one node")

    net = Net(
        name,
        [Pin(role.lower(), instance, pin, cell, node) for (role, instance, pin, cell), node in zip(pins, ports)],
        resistors,
        capacitors,
    )
    check(net)
    return net


def check(net):
    """Every node reaches the driver through resistors, and some capacitance exists."""
    nodes = net.nodes
    index = {node: k for k, node in enumerate(nodes)}
    rows = [index[a] for a, _, _ in net.resistors]
    columns = [index[b] for _, b, _ in net.resistors]
    graph = coo_matrix((np.ones(len(rows)), (rows, columns)), shape=(len(nodes), len(nodes)))
    _, labels = csgraph.connected_components(graph, directed=False)
    floating = [node for node in nodes if labels[index[node]] != labels[index[net.driver.node]]]
    if floating:
        shown = ", ".join(floating[:5]) + (f" and {len(floating) - 5} more" if len(floating) > 5 else "")
        raise NetError(f"net {net.name}: floating node {shown}, no resistive path to the driver {net.driver.name}")
    if net.total_capacitance <= 0.0:
        raise NetError(f"net {net.name}: no capacitance")


# MNA

@dataclass
class Matrices:
    """Nodal matrices with the driver node split off, for v_driver as the input.

    Internal nodes obey (G + sC) x = -(g_in + s c_in) v_driver. The current
    drawn from the driver is (g_dd + s c_dd) v_driver + (g_in + s c_in) . x.
    """

    nodes: list
    G: object
    C: object
    g_in: np.ndarray
    c_in: np.ndarray
    g_dd: float
    c_dd: float
    loads: np.ndarray


def matrices(net):
    nodes = net.nodes
    index = {node: k for k, node in enumerate(nodes)}
    size = len(nodes)
    rows, columns, values = [], [], []
    for a, b, resistance in net.resistors:
        i, j, g = index[a], index[b], 1.0 / resistance
        rows += [i, j, i, j]
        columns += [i, j, j, i]
        values += [g, g, -g, -g]
    conductance = coo_matrix((values, (rows, columns)), shape=(size, size)).tocsc()
    capacitance = np.zeros(size)
    for node, value in net.capacitors:
        capacitance[index[node]] += value

    driver = index[net.driver.node]
    inner = np.array([k for k in range(size) if k != driver], dtype=int)
    G = conductance[inner][:, inner].tocsc()
    C = coo_matrix((capacitance[inner], (np.arange(len(inner)), np.arange(len(inner)))),
                   shape=(len(inner), len(inner))).tocsc()
    g_in = np.asarray(conductance[inner][:, [driver]].todense()).ravel()
    position = {node: k for k, node in enumerate(nodes[i] for i in inner)}
    loads = np.array([position[pin.node] for pin in net.loads], dtype=int)
    return Matrices(
        [nodes[i] for i in inner], G, C, g_in, np.zeros(len(inner)),
        float(conductance[driver, driver]), float(capacitance[driver]), loads,
    )


# MOMENTS

@dataclass
class Moments:
    """Y(s) = sum admittance[k] s^k at the driver and H(s) = sum transfer[:, k] s^k at each load."""

    admittance: np.ndarray
    transfer: np.ndarray

    @property
    def elmore(self):
        return -self.transfer[:, 1]


def moment_vectors(G_solve, C_times, g_in, c_in, count):
    """Node moments u_0 .. u_{count-1} of x(s) for v_driver = 1, from one factorisation."""
    vectors = [G_solve(-g_in)]
    for k in range(1, count):
        rhs = -C_times(vectors[-1])
        if k == 1:
            rhs = rhs - c_in
        vectors.append(G_solve(rhs))
    return vectors


def moments_of(vectors, g_in, c_in, g_dd, c_dd, loads):
    """Admittance and transfer moments from node moments; loads are node indices or an output matrix."""
    # Nets have no resistor to ground, so y0 is zero and its computed value only rounding
    admittance = np.array([g_in @ u for u in vectors])
    admittance[1:] += [c_in @ u for u in vectors[:-1]]
    admittance[0] = 0.0
    if len(vectors) > 1:
        admittance[1] += c_dd
    loads = np.asarray(loads)
    select = (lambda u: loads @ u) if loads.ndim == 2 else (lambda u: u[loads])
    transfer = np.stack([select(u) for u in vectors], axis=1)
    return Moments(admittance, transfer)


def moments(net_or_matrices, count):
    """The first count admittance and transfer moments of the full net, with one sparse LU."""
    m = net_or_matrices if isinstance(net_or_matrices, Matrices) else matrices(net_or_matrices)
    try:
        factor = splu(m.G.tocsc())
    except RuntimeError as error:
        raise NetError(f"conductance matrix is singular ({error}); a node has no path to the driver") from None
    vectors = moment_vectors(factor.solve, lambda u: m.C @ u, m.g_in, m.c_in, count)
    return moments_of(vectors, m.g_in, m.c_in, m.g_dd, m.c_dd, m.loads)


def text(net):
    """The net file: its name and pin lines, then the subcircuit."""
    lines = [f"* ciwave net {net.name}"]
    lines += [f"* pin {pin.role} {pin.instance} {pin.pin} {pin.cell}" for pin in net.pins]
    return "\n".join(lines) + "\n" + subckt(net) + "\n"


def subckt(net):
    """The net as a SPICE subcircuit with its ports in pin order."""
    lines = [f".subckt {net.name} " + " ".join(pin.node for pin in net.pins)]
    lines += [f"R{k} {a} {b} {value:.6g}" for k, (a, b, value) in enumerate(net.resistors, 1)]
    lines += [f"C{k} {node} 0 {value:.6g}" for k, (node, value) in enumerate(net.capacitors, 1)]
    lines.append(".ends")
    return "\n".join(lines)
