from dataclasses import dataclass, field

import numpy as np

from . import engine, kits, spice
from .netlist import RAIL_LEVELS, SUPPLIES
from .kernels import stamp
from .tables.basis import Bank, stacked
from .tables.cores import key_of


class CircuitError(Exception):
    pass


# PARTS

class CoreModel:
    """A device core over (v_g, u, m): currents into drain and source, charges at gate, drain and source.

    current and charge are lists of NdBSplines, each list on shared knots.
    """

    def __init__(self, current, charge):
        self.current = stacked(current)
        self.charge = stacked(charge)


@dataclass
class JunctionModel:
    """Current into and charge at one node from junctions, as cubic splines of its volts on shared knots."""
    knots: np.ndarray
    current: np.ndarray
    charge: np.ndarray


# CIRCUIT

def box(knots):
    """Lowest and highest grid point of each axis of a cubic spline with these knot vectors."""
    from .kernels import DEGREE

    return (np.array([t[DEGREE] for t in knots]), np.array([t[len(t) - DEGREE - 1] for t in knots]))


def device_names(instance):
    """The devices that a core instance stands for, as its channel end nodes name them."""
    return next((node.split("~")[0] for node in (instance.drain, instance.source) if "~" in node), instance.drain)


@dataclass
class Instance:
    core: CoreModel
    gate: str
    drain: str
    source: str
    count: int = 1


@dataclass
class StageElement:
    """A stage with no internal node as its tables: the current into its output, its output charge and its
    Miller charge, each a spline over (input, output) volts; the two charges share their knots."""
    input: str
    output: str
    current: object
    output_charge: object
    miller_charge: object

    @classmethod
    def of(cls, table):
        from .tables.stage import StageModel

        model = StageModel(table)
        return cls(table.arc.input, table.arc.output, model.current, model.output_charge, model.miller_charge)


@dataclass
class Parts:
    """Stages as device cores, linear conductances, junctions, stage tables and wiring capacitance over
    their nets."""
    instances: list
    conductances: list
    junctions: dict
    wiring_nets: list
    wiring: np.ndarray
    ends: list = field(default_factory=list)
    sides: dict = field(default_factory=dict)
    stages: list = field(default_factory=list)

    def nets(self, wiring=True):
        return ({net for i in self.instances for net in (i.gate, i.drain, i.source)}
                | {net for a, b, _ in self.conductances for net in (a, b)} | set(self.junctions)
                | {net for e in self.stages for net in (e.input, e.output)} | set(self.wiring_nets if wiring else ()))


class Circuit:
    """Charges and currents of the parts at every net of columns, for a batch of net volts.

    Every core and junction table of the parts sits in one Bank, and one
    compiled pass per call evaluates them all for every row and stamps them.
    """

    def __init__(self, parts, columns):
        self.columns = list(columns)
        position = {net: k for k, net in enumerate(self.columns)}
        size = len(self.columns)
        missing = sorted(parts.nets() - set(position))
        if missing:
            raise CircuitError(f"nets {missing} of the parts are not among the circuit's nets")

        # Linear parts
        self.conductance = np.zeros((size, size))
        for a, b, siemens in parts.conductances:
            i, j = position[a], position[b]
            self.conductance[i, i] -= siemens
            self.conductance[j, j] -= siemens
            self.conductance[i, j] += siemens
            self.conductance[j, i] += siemens
        self.capacitance = np.zeros((size, size))
        wired = [position[net] for net in parts.wiring_nets]
        self.capacitance[np.ix_(wired, wired)] += np.asarray(parts.wiring, float).reshape(len(wired), len(wired))

        # Each core's current and charge tables enter the bank once, however many instances share them
        tables, first_table = [], {}
        for instance in parts.instances:
            if id(instance.core) not in first_table:
                first_table[id(instance.core)] = len(tables)
                tables += [instance.core.current, instance.core.charge]
        self.instance_nodes = np.array([[position[i.gate], position[i.drain], position[i.source]]
                                        for i in parts.instances], np.int64).reshape(-1, 3)
        self.instance_counts = np.array([i.count for i in parts.instances], float)
        self.instance_tables = np.array([first_table[id(i.core)] for i in parts.instances], np.int64)

        self.junction_nodes = np.array([position[net] for net in parts.junctions], np.int64)
        self.junction_tables = np.arange(len(tables), len(tables) + len(parts.junctions), dtype=np.int64)
        tables += [([m.knots], np.stack([m.current, m.charge], axis=-1)) for m in parts.junctions.values()]

        # Boxes of the tables, for the check that a solution stays on their grids
        self.boxes = [(f"core of {device_names(i)}", "g u m", box(i.core.current[0])) for i in parts.instances]
        self.boxes += [(f"junctions at {net}", "v", box([m.knots])) for net, m in parts.junctions.items()]
        self.boxes += [(f"stage table {e.input} to {e.output}", "in out", box(e.current.t)) for e in parts.stages]

        self.stage_nodes = np.array([[position[e.input], position[e.output]] for e in parts.stages],
                                    np.int64).reshape(-1, 2)
        self.stage_tables = np.arange(len(tables), len(tables) + 2 * len(parts.stages), 2, dtype=np.int64)
        for element in parts.stages:
            tables += [stacked([element.current]), stacked([element.output_charge, element.miller_charge])]
        self.bank = Bank(tables)

    def points(self, volts):
        """The point at which each table in boxes is read, for every row of volts (m, columns)."""
        volts = np.asarray(volts, float)
        found = []
        for n in range(len(self.instance_nodes)):
            gate, drain, source = (volts[:, k] for k in self.instance_nodes[n])
            found.append(np.stack([gate, drain - source, (drain + source) / 2], axis=1))
        found += [volts[:, [node]] for node in self.junction_nodes]
        found += [volts[:, list(nodes)] for nodes in self.stage_nodes]
        return found

    def outside(self, volts):
        """The first row of volts (m, columns) at which a table is read off its grid, and what it reads, or None."""
        for (what, axes, (low, high)), points in zip(self.boxes, self.points(volts)):
            off = np.any((points < low) | (points > high), axis=1)
            if off.any():
                row = int(np.argmax(off))
                point = ", ".join(f"{name} {value:.4f}" for name, value in zip(axes.split(), points[row]))
                limits = ", ".join(f"{a:.4f} to {b:.4f}" for a, b in zip(low, high))
                return row, f"{what} is read at {point} V, off its grid of {limits} V"
        return None

    def evaluate(self, volts, kept=None):
        """q, dq, f and df of the first kept columns (all by default), each row's volts on every column."""
        volts = np.ascontiguousarray(volts, float)
        m, size = volts.shape
        if size != len(self.columns):
            raise CircuitError(f"volts on {size} nets for a circuit of {len(self.columns)}")
        kept = size if kept is None else kept
        q, f = np.empty((m, kept)), np.empty((m, kept))
        dq, df = np.empty((m, kept, kept)), np.empty((m, kept, kept))
        stamp(volts, self.capacitance, self.conductance, *self.bank.arrays(), self.instance_nodes,
              self.instance_counts, self.instance_tables, self.junction_nodes, self.junction_tables, self.stage_nodes,
              self.stage_tables, q, dq, f, df)
        return q, dq, f, df


class StageSystem:
    """The engine's system of a stage circuit: solved nets first, then the input, then held nets."""

    def __init__(self, parts, solved, input_net, times, volts, fixed, load):
        self.solved = list(solved)
        self.size = len(self.solved)
        self.fixed = {net: float(level) for net, level in fixed.items()}
        columns = self.solved + [input_net] + list(self.fixed)
        repeated = sorted({net for net in columns if columns.count(net) > 1})
        if repeated:
            raise CircuitError(f"nets {repeated} are given twice among the solved, input and fixed nets")
        self.circuit = Circuit(parts, columns)
        self.held = np.array(list(self.fixed.values()))
        self.times = np.array(times, dtype=float, ndmin=2)
        self.volts = np.array(volts, dtype=float, ndmin=2)
        if self.times.shape != self.volts.shape:
            raise CircuitError(f"input waveform has times {self.times.shape} and volts {self.volts.shape}")
        self.load = np.broadcast_to(np.asarray(load, dtype=float), (len(self.times),)).copy()

    def input(self, t, cases):
        return engine.piecewise_linear(self.times, self.volts, t, cases)

    def evaluate(self, x, t, cases):
        m, n = x.shape
        volts = np.concatenate([x, self.input(t, cases)[:, None], np.broadcast_to(self.held, (m, len(self.held)))],
                               axis=1)
        q, dq, f, df = self.circuit.evaluate(volts, kept=n)
        q[:, 0] += self.load[cases] * x[:, 0]
        dq[:, 0, 0] += self.load[cases]
        return q, dq, f, df


# A stack node between two devices near cut-off is held by leakage alone, and Newton,
# limited to STEP_LIMIT a step on currents exponential in its volts, takes up to about
# a hundred iterations to settle it (hdll nand3_1, arc C, at tt)
DC_ITERATIONS = 200

# A node held only by leakage, with about 1e-10 S to the rest, sees the rounding of
# milliampere table sums as nanovolt noise, so Newton's step stops shrinking there. A
# case whose step stops halving below ngspice's default vntol has converged.
ROUNDING_FLOOR = 1e-6


def settled(size, previous, tolerance):
    """Cases whose Newton step is within tolerance, or has stopped halving below ROUNDING_FLOOR."""
    return (size <= tolerance) | ((size <= ROUNDING_FLOOR) & (size > 0.5 * previous))


def solve_dc(parts, unknown, given, guess, max_iterations=DC_ITERATIONS, tolerance=1e-9):
    """Volts of the unknown nets where their currents vanish, the other nets given per case.

    Returns the unknown volts (m, k) and the current into every given net (m, len(given)).
    """
    unknown = list(unknown)
    names = list(given)
    x = np.array(guess, dtype=float, ndmin=2).copy()
    m, k = x.shape
    if k != len(unknown):
        raise CircuitError(f"guess has {k} nets for unknown nets {unknown}")
    held = np.stack([np.broadcast_to(np.asarray(given[net], float), (m,)) for net in names], axis=1)
    circuit = Circuit(parts, unknown + names)

    active = np.arange(m)
    previous = np.full(m, np.inf)
    for _ in range(max_iterations):
        volts = np.concatenate([x[active], held[active]], axis=1)
        _, _, f, df = circuit.evaluate(volts)
        try:
            step = -np.linalg.solve(df[:, :k, :k], f[:, :k, None])[..., 0]
        except np.linalg.LinAlgError:
            raise CircuitError("singular Jacobian in the DC solution; a net has no DC path") from None
        x[active] += np.clip(step, -engine.STEP_LIMIT, engine.STEP_LIMIT)
        size = np.abs(step).max(axis=1)
        moving = ~settled(size, previous[active], tolerance)
        previous[active] = size
        if not moving.any():
            _, _, f, _ = circuit.evaluate(np.concatenate([x, held], axis=1))
            return x, f[:, k:]
        worst = active[np.argmax(np.abs(step).max(axis=1))]
        active = active[moving]
    detail = ", ".join(f"{net} {held[worst, n]:.4g} V" for n, net in enumerate(names))
    raise CircuitError(f"DC solution not converged within {max_iterations} iterations for {active.size} of {m} "
                       f"cases, worst at {detail}")


def junction_model(junctions):
    """One JunctionModel for the junctions that meet at a node; their splines share knots, so they add."""
    from .tables.junctions import coefficients

    found = [coefficients(junction) for junction in junctions]
    knots = found[0][0]
    if any(not np.array_equal(t, knots) for t, _, _ in found):
        raise CircuitError("junctions at one node are tabulated on different grids")
    return JunctionModel(knots, sum(c for _, c, _ in found), sum(c for _, _, c in found))


# OPERATING POINT

def levels(netlist, arc, corner, input_volts, driven=()):
    """Volts of every port that ngspice holds: rails, side pins and the input; pins in driven are left
    to the caller."""
    ports = set(netlist.ports)
    named = [arc.input, arc.output] + [pin for pin, _ in arc.side]
    wrong = [pin for pin in named if pin not in ports]
    if wrong:
        raise CircuitError(f"{netlist.name} {arc.name}: pins {wrong} are not ports of the cell {netlist.ports}")
    if arc.input == arc.output or arc.output in SUPPLIES or arc.input in SUPPLIES:
        raise CircuitError(f"{netlist.name} {arc.name}: the input and output must be two signal pins")
    held = {pin: RAIL_LEVELS[pin] * corner.vdd for pin in netlist.ports if pin in RAIL_LEVELS}
    for pin, level in arc.side:
        if level not in (0, 1) or pin in held or pin in (arc.input, arc.output):
            raise CircuitError(f"{netlist.name} {arc.name}: side pin {pin} at {level!r}; "
                             "a side pin is a signal pin at 0 or 1")
        held[pin] = level * corner.vdd
    held[arc.input] = float(input_volts)
    free = [pin for pin in netlist.ports if pin not in held and pin != arc.output and pin not in driven]
    if free:
        raise CircuitError(f"{netlist.name} {arc.name}: no level for pins {free}")
    return held


def operating_point(netlist, arc, corner, input_volts):
    """ngspice's DC operating point of the transistor netlist: {net: volts} and {(device, end): volts}.

    ngspice keeps no node for a BSIM4 device's inner drain and source, so
    each is found from the inner body node and the device's own vbs and vds,
    which BSIM4 reports multiplied by the device type.
    """
    held = levels(netlist, arc, corner, input_volts)
    free = [arc.output] + [net for net in netlist.nets if net not in netlist.ports]
    copies = [f"let start_{k} = " + (f"v({net.lower()})" if net == arc.output else f"v(x1.{net.lower()})")
              for k, net in enumerate(free)]
    names = [f"start_{k}" for k in range(len(free))]
    for k, device in enumerate(netlist.devices):
        transistor = f"m.x1.{device.name.lower()}.{kits.transistor_name(device.model)}"
        copies += [f"let body_{k} = v({transistor}#body)", f"let vbs_{k} = @{transistor}[vbs]",
                   f"let vds_{k} = @{transistor}[vds]"]
        names += [f"body_{k}", f"vbs_{k}", f"vds_{k}"]
    label = f"{netlist.name} {arc.name} operating point at {float(input_volts):g} V"
    deck = spice.template("operating_point.sp").substitute(
        title=label, models=kits.fet_models(corner.process), temp=f"{corner.temp:g}", cell=netlist.text(),
        name=netlist.name, ports=" ".join(netlist.ports),
        sources="\n".join(f"v_{pin.lower()} {pin} 0 {volts:.9g}" for pin, volts in held.items()),
        copies="\n".join(copies), vectors=" ".join(names))
    arrays = spice.run(spice.Job(label, deck, ("op.raw",))).arrays["op.raw"]

    def read(name):
        # The raw file names a copied node voltage v(name) and a copied device parameter name
        vector = next((v for v in (f"v({name})", name) if v in arrays), None)
        if vector is None or arrays[vector].size != 1 or not np.isfinite(arrays[vector][0]):
            raise CircuitError(f"{label}: ngspice gave no finite {name}")
        return float(arrays[vector][0].real)

    nets = {net: read(f"start_{k}") for k, net in enumerate(free)}
    ends = {}
    for k, device in enumerate(netlist.devices):
        kind = kits.device_type(device.model)
        source = read(f"body_{k}") - kind * read(f"vbs_{k}")
        ends[device.name, "source"] = source
        ends[device.name, "drain"] = source + kind * read(f"vds_{k}")
    return nets, ends


# ASSEMBLY

def end_node(members, net):
    return "+".join(device.name for device in members) + "~" + net


def stage_parts(netlist, branches, cores, resistances, junctions):
    """The parts of a stage: every branch's devices as cores between solved channel ends, with their
    diffusion resistors to the branch's nets and their junctions at the ends.

    cores maps cores.key_of(device) to a CoreModel, resistances a device name to
    its drain and source ohms, and junctions (device name, end) to a Junction.
    Devices of one branch with the same core share their channel ends.
    """
    instances, conductances, at_node, sides = {}, [], {}, {}
    for branch in branches:
        groups = {}
        for device in branch.devices:
            groups.setdefault(key_of(device), []).append(device)
        for key, members in groups.items():
            if key not in cores:
                raise CircuitError(f"{netlist.name}: no core for {members[0].name} ({key})")
            for device in members:
                if device.name not in resistances:
                    raise CircuitError(f"{netlist.name}: no diffusion resistors for {device.name}")
                drain, source = end_node(members, device.drain), end_node(members, device.source)
                if drain == source:
                    raise CircuitError(f"{netlist.name}: {device.name} has both ends on {device.drain}")
                found = instances.setdefault((key, device.gate, drain, source),
                                             Instance(cores[key], device.gate, drain, source, 0))
                found.count += 1
                for end, node, net, ohms in (("drain", drain, device.drain, resistances[device.name][0]),
                                             ("source", source, device.source, resistances[device.name][1])):
                    if not ohms > 0.0:
                        raise CircuitError(f"{netlist.name}: {device.name} has a {end} resistor of {ohms} ohm")
                    if (device.name, end) not in junctions:
                        raise CircuitError(f"{netlist.name}: no {end} junction table for {device.name}")
                    conductances.append((node, net, 1.0 / ohms))
                    at_node.setdefault(node, []).append(junctions[device.name, end])
                    sides.setdefault(node, []).append((device.name, end))
    return Parts(list(instances.values()), conductances,
                 {node: junction_model(found) for node, found in at_node.items()},
                 list(netlist.nets), netlist.wiring_matrix(netlist.nets), list(sides), sides)
