from dataclasses import dataclass, replace

import numpy as np

from .. import devices, engine, nldm
from ..nets import drive

# Runs end once every node is past its last threshold, or fail at this many
# times the input's length plus the first span
SPAN_LIMIT = 64
FIRST_SPAN = 200e-12

# Tolerances of the proof's runs, and the step at each corner of an input. At rtol 1e-3 the
# engine's steps moved the 36 ps slew of hd inv_2 into 10 fF by 2 ps, at 3e-4 by 0.07 ps.
RTOL = 3e-4
ATOL = 3e-5
FIRST_STEP = 1e-14


class ModelError(Exception):
    pass


@dataclass
class Cell:
    """One cell of a proof circuit: the parts of one of its arcs, nets in the cell's own names.

    solved lists the nets the engine solves, output first; start their volts
    with the input at its first level.
    """
    name: str
    parts: devices.Parts
    solved: list
    input: str
    output: str
    fixed: dict
    start: np.ndarray
    load: float = 0.0

    def net(self, name):
        return f"{self.name}.{name}"


def arc_cell(request, arc, name, level, load=0.0, limits=None):
    """The engine's circuit of one arc of a built cell, as the NLDM run solves it, started at an input level."""
    corner = request.corner
    label = f"{request.label} {arc.name}"
    table = next((t for t in request.tables if t.arc == arc), None)
    if request.chains or arc in request.stacks:
        if request.chains:
            if arc not in request.chains:
                raise ModelError(f"{label}: the build has no chain of stages for this arc")
            characteriser = nldm.chain_characteriser(request, arc, limits)
        else:
            characteriser = nldm.characteriser(request, table, limits)
        return Cell(name, characteriser.parts, list(characteriser.solved), arc.input, arc.output,
                    dict(characteriser.fixed), characteriser.start(level), load)

    if table is None:
        raise ModelError(f"{label}: the build has no table for this arc")
    element = devices.StageElement.of(table)
    parts = devices.Parts([], [], {}, list(request.wiring_nets), np.asarray(request.wiring, float), stages=[element])
    fixed = {net: volts for net, volts in devices.levels(request.netlist, arc, corner, 0.0).items() if net != arc.input}
    model = nldm.StageModel(table)
    guess = corner.vdd if level < 0.5 * corner.vdd else 0.0
    settled = nldm.settled_output(model, request.wiring_nets, request.wiring, arc, level, guess)
    return Cell(name, parts, [arc.output], arc.input, arc.output, fixed, np.array([settled]), load)


def renamed(cell):
    name = cell.net
    parts = cell.parts
    instances = [devices.Instance(i.core, name(i.gate), name(i.drain), name(i.source), i.count) for i in parts.instances]
    conductances = [(name(a), name(b), siemens) for a, b, siemens in parts.conductances]
    junctions = {name(net): model for net, model in parts.junctions.items()}
    stages = [replace(e, input=name(e.input), output=name(e.output)) for e in parts.stages]
    return instances, conductances, junctions, [name(net) for net in parts.wiring_nets], np.asarray(parts.wiring), stages


def merged(cells):
    instances, conductances, junctions, nets, blocks, stages = [], [], {}, [], [], []
    for cell in cells:
        found = renamed(cell)
        instances += found[0]
        conductances += found[1]
        junctions.update(found[2])
        nets += found[3]
        blocks.append(found[4].reshape(len(found[3]), len(found[3])))
        stages += found[5]
    wiring = np.zeros((len(nets), len(nets)))
    start = 0
    for block in blocks:
        wiring[start:start + len(block), start:start + len(block)] = block
        start += len(block)
    return devices.Parts(instances, conductances, junctions, nets, wiring, stages=stages)


class ProofSystem:
    """A driver cell, a linear net and the receiver cells at its loads, in charge form.

    Unknowns are the cells' solved nets, the driver's output first, then the
    net's states z. Load volts are outputs @ z + feed v, and each load's
    charge and current from its receiver enter the net through the transpose
    of that map, so that the reduction sees receivers as current ports.
    port_capacitance adds a linear capacitance at each load, for receivers
    replaced by their pin capacitance.
    """

    def __init__(self, driver, receivers, load, times, volts, port_capacitance=None):
        ports = len(load.outputs)
        if receivers and len(receivers) != ports:
            raise ModelError(f"{len(receivers)} receivers for a net of {ports} loads")
        cells = [driver] + list(receivers)
        self.solved = [cell.net(net) for cell in cells for net in cell.solved]
        self.ports = [cell.net(cell.input) for cell in receivers] or [f"load{k}" for k in range(ports)]
        self.input = driver.net(driver.input)
        held = {cell.net(net): volts for cell in cells for net, volts in cell.fixed.items()}
        columns = self.solved + self.ports + [self.input] + list(held)
        repeated = sorted({net for net in columns if columns.count(net) > 1})
        if repeated:
            raise ModelError(f"nets {repeated} appear twice in the proof circuit")
        self.circuit = devices.Circuit(merged(cells), columns)
        self.held = np.array(list(held.values()))
        self.load = load
        self.count = len(self.solved)
        self.size = self.count + load.size

        # Load volts from the unknowns
        self.map = np.zeros((ports, self.size))
        self.map[:, 0] = load.feed
        self.map[:, self.count:] = load.outputs

        self.capacitance = np.zeros(self.count + ports)
        for cell in receivers:
            self.capacitance[self.solved.index(cell.net(cell.output))] += cell.load
        if port_capacitance is not None:
            self.capacitance[self.count:] += np.asarray(port_capacitance, float)
        self.times = np.array(times, dtype=float, ndmin=2)
        self.volts = np.array(volts, dtype=float, ndmin=2)
        self.start = np.concatenate([cell.start for cell in cells])

    def input_volts(self, t, cases):
        return engine.piecewise_linear(self.times, self.volts, t, cases)

    def load_volts(self, x):
        return x @ self.map.T

    def columns(self, x, t, cases):
        return np.concatenate([x[:, :self.count], self.load_volts(x), self.input_volts(t, cases)[:, None],
                               np.broadcast_to(self.held, (len(x), len(self.held)))], axis=1)

    def evaluate(self, x, t, cases):
        s, load, M = self.count, self.load, self.map
        kept = s + len(M)
        volts = self.columns(x, t, cases)
        q_c, dq_c, f_c, df_c = self.circuit.evaluate(volts, kept=kept)
        q_c += self.capacitance * volts[:, :kept]
        dq_c[:, np.arange(kept), np.arange(kept)] += self.capacitance
        v, z = x[:, 0], x[:, s:]

        m, n = len(x), self.size
        q, f = np.empty((m, n)), np.empty((m, n))
        dq, df = np.empty((m, n, n)), np.empty((m, n, n))
        for value, slope, total, jacobian in ((q_c, dq_c, q, dq), (f_c, df_c, f, df)):
            ports = value[:, s:] @ M
            total[:, :s] = value[:, :s] + ports[:, :s]
            total[:, s:] = ports[:, s:]
            jacobian[:] = M.T @ slope[:, s:, s:] @ M
            jacobian[:, :s, :] += slope[:, :s, s:] @ M
            jacobian[:, :, :s] += M.T @ slope[:, s:, :s]
            jacobian[:, :s, :s] += slope[:, :s, :s]

        # Linear net
        q[:, 0] += load.c_dd * v + z @ load.c_out
        q[:, s:] += z @ load.C.T + v[:, None] * load.c_in
        dq[:, 0, 0] += load.c_dd
        dq[:, 0, s:] += load.c_out
        dq[:, s:, 0] += load.c_in
        dq[:, s:, s:] += load.C
        f[:, 0] -= load.g_dd * v + z @ load.g_out
        f[:, s:] -= z @ load.G.T + v[:, None] * load.g_in
        df[:, 0, 0] -= load.g_dd
        df[:, 0, s:] -= load.g_out
        df[:, s:, 0] -= load.g_in
        df[:, s:, s:] -= load.G
        return q, dq, f, df

    def initial(self, starts=None, cases=1):
        """Each cell at its own starting volts, one row of starts per case or the cells' own, and the net at
        the driver's, which is its DC state."""
        starts = np.tile(self.start, (cases, 1)) if starts is None else np.array(starts, float, ndmin=2)
        if self.load.size:
            z = -np.outer(starts[:, 0], np.linalg.solve(self.load.G, self.load.g_in))
        else:
            z = np.zeros((len(starts), 0))
        return np.concatenate([starts, z], axis=1)


def lumped_load(capacitance):
    """A net of one node: the capacitance at the driver, whose volts the one load sees."""
    empty = np.zeros(0)
    return drive.LinearLoad("lumped", np.zeros((0, 0)), np.zeros((0, 0)), empty, empty, empty, empty, 0.0,
                            float(capacitance), np.zeros((1, 0)), np.ones(1))


@dataclass
class Run:
    """One case from the engine: sample times, the input there, the driver output and loads (1 + loads, K),
    and the widest excursion of any table read past its grid, with what it was."""
    t: np.ndarray
    input: np.ndarray
    nodes: np.ndarray
    excursion: float
    excursion_at: str


def simulate(system, ends, vdd, output_rising, last, label, starts=None):
    """Run every case of the system's batch until the driver output and every load are past the last
    threshold of the output's edge, a share of vdd per case, after the input's last corner."""
    ends = np.asarray(ends, float)
    rising = np.broadcast_to(np.asarray(output_rising, bool), ends.shape)
    last = np.broadcast_to(np.asarray(last, float) * vdd, ends.shape)
    stop = SPAN_LIMIT * (ends + FIRST_SPAN)

    def until(x, cases, t):
        nodes = np.concatenate([x[:, :1], system.load_volts(x)], axis=1)
        level = last[cases, None]
        past = np.where(rising[cases, None], nodes >= level, nodes <= level)
        return (t >= ends[cases]) & past.all(axis=1)

    x0 = system.initial(starts, len(ends))
    try:
        result = engine.simulate(system, x0, stop, breakpoints=system.times, rtol=RTOL, atol=ATOL, first_step=FIRST_STEP,
                                 until=until)
    except engine.EngineError as error:
        raise ModelError(f"{label}: {error}") from None
    if not result.stopped.all():
        case = int(np.argmin(result.stopped))
        raise ModelError(f"{label}: case {case}: a node has not passed {last[case]:.3f} V by {stop[case]:.3g} s")

    runs = []
    for case in range(len(ends)):
        kept = np.isfinite(result.t[:, case])
        t, x = result.t[kept, case], result.x[kept, case]
        order = np.argsort(t, kind="stable")
        t, x = t[order], x[order]
        cases = np.full(len(t), case)
        volts = system.columns(x, t, cases)
        excursion, where = widest_excursion(system.circuit, volts)
        nodes = np.concatenate([x[:, :1], system.load_volts(x)], axis=1).T
        runs.append(Run(t, system.input_volts(t, cases), nodes, excursion, where))
    return runs


def widest_excursion(circuit, volts):
    """The farthest that any table of the circuit is read past its grid over rows of volts, in volts, and where."""
    widest, where = 0.0, "no table read past its grid"
    for (what, axes, (low, high)), points in zip(circuit.boxes, circuit.points(volts)):
        past = np.maximum(low - points, points - high).max(axis=1)
        row = int(np.argmax(past))
        if past[row] > widest:
            widest = float(past[row])
            where = f"{what} ({axes})"
    return widest, where
