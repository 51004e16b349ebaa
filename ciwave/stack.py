import numpy as np

from . import engine, kits, spice
from .netlist import RAIL_LEVELS, SUPPLIES


class StackError(Exception):
    pass


# SYSTEM

class StackSystem:
    """A stacked stage whose output and internal nodes are the engine's unknowns."""

    def __init__(self, branches, solved, input_net, times, volts, fixed, wiring_nets, wiring, load):
        self.solved = list(solved)
        self.size = len(self.solved)
        self.input_net = input_net
        self.times = np.array(times, dtype=float, ndmin=2)
        self.volts = np.array(volts, dtype=float, ndmin=2)
        fixed = {net: float(level) for net, level in fixed.items()}
        if self.times.shape != self.volts.shape:
            raise StackError(f"input waveform has times {self.times.shape} and volts {self.volts.shape}")
        if not self.size:
            raise StackError("no solved nets")
        given = self.solved + [input_net] + list(fixed)
        repeated = sorted({net for net in given if given.count(net) > 1})
        if repeated:
            raise StackError(f"nets {repeated} are given twice among the solved, input and fixed nets")
        position = {net: k for k, net in enumerate(self.solved)}

        # Branches
        self.branches = []
        for number, (axes, model) in enumerate(branches):
            axes = tuple(axes)
            unknown = [net for net in axes if net not in position and net != input_net and net not in fixed]
            if unknown:
                raise StackError(f"branch {number} has axes {axes}, and {unknown} is neither solved, "
                                 f"the input {input_net} nor fixed")
            stray = [net for net in model.current if net not in position]
            if stray:
                raise StackError(f"branch {number} drives current into {stray}, which is not solved")
            sources = [("solved", position[net]) if net in position else ("input", None) if net == input_net
                       else ("fixed", fixed[net]) for net in axes]
            slopes = [(position[net], tuple(int(axis == column) for axis in range(len(axes))))
                      for column, net in enumerate(axes) if net in position]
            tables = {kind: [(position[net], table[net]) for net in table if net in position]
                      for kind, table in (("current", model.current), ("charge", model.charge))}
            self.branches.append((sources, slopes, tables))

        # Wiring
        wiring = np.asarray(wiring, dtype=float)
        wiring_nets = list(wiring_nets)
        if wiring.shape != (len(wiring_nets), len(wiring_nets)):
            raise StackError(f"wiring matrix {wiring.shape} for {len(wiring_nets)} nets")
        missing = [net for net in wiring_nets if net not in position and net != input_net and net not in fixed]
        if missing:
            raise StackError(f"wiring nets {missing} are neither solved, the input {input_net} nor fixed")
        absent = [net for net in self.solved if net not in wiring_nets]
        if absent:
            raise StackError(f"solved nets {absent} are not in the wiring matrix")
        own = [wiring_nets.index(net) for net in self.solved]
        self.linear = wiring[np.ix_(own, own)]
        self.coupling = np.zeros(self.size)
        if input_net in wiring_nets:
            self.coupling = wiring[own, wiring_nets.index(input_net)]
        held = [k for k, net in enumerate(wiring_nets) if net in fixed]
        self.offset = wiring[np.ix_(own, held)] @ np.array([fixed[wiring_nets[k]] for k in held])
        self.load = np.broadcast_to(np.asarray(load, dtype=float), (len(self.times),)).copy()

    def input(self, t, cases):
        return engine.piecewise_linear(self.times, self.volts, t, cases)

    def evaluate(self, x, t, cases):
        # A branch's current is into each of its non-rail channel nets. The charge at a solved net counts
        # its row of the wiring matrix and, at the output, the load besides the branches' charges
        m, n = x.shape
        v_in = self.input(t, cases)

        # Linear wiring and load
        dq_dx = np.broadcast_to(self.linear, (m, n, n)).copy()
        dq_dx[:, 0, 0] += self.load[cases]
        q = x @ self.linear.T + v_in[:, None] * self.coupling + self.offset
        q[:, 0] += self.load[cases] * x[:, 0]
        f = np.zeros((m, n))
        df_dx = np.zeros((m, n, n))

        # Branches
        for sources, slopes, tables in self.branches:
            columns = []
            for kind, value in sources:
                if kind == "solved":
                    columns.append(x[:, value])
                elif kind == "input":
                    columns.append(v_in)
                else:
                    columns.append(np.full(m, value))
            points = np.stack(columns, axis=1)
            zero = (0,) * len(sources)
            for values, derivatives, kind in ((q, dq_dx, "charge"), (f, df_dx, "current")):
                for row, table in tables[kind]:
                    values[:, row] += table(points, nu=zero)
                    for node, order in slopes:
                        derivatives[:, row, node] += table(points, nu=order)
        return q, dq_dx, f, df_dx


# OPERATING POINT

def levels(netlist, arc, corner, input_volts):
    """Volts of every port that ngspice holds: rails, side pins and the input."""
    ports = set(netlist.ports)
    named = [arc.input, arc.output] + [pin for pin, _ in arc.side]
    wrong = [pin for pin in named if pin not in ports]
    if wrong:
        raise StackError(f"{netlist.name} {arc.name}: pins {wrong} are not ports of the cell {netlist.ports}")
    if arc.input == arc.output or arc.output in SUPPLIES or arc.input in SUPPLIES:
        raise StackError(f"{netlist.name} {arc.name}: the input and output must be two signal pins")
    held = {pin: RAIL_LEVELS[pin] * corner.vdd for pin in netlist.ports if pin in RAIL_LEVELS}
    for pin, level in arc.side:
        if level not in (0, 1) or pin in held or pin in (arc.input, arc.output):
            raise StackError(f"{netlist.name} {arc.name}: side pin {pin} at {level!r}; "
                             "a side pin is a signal pin at 0 or 1")
        held[pin] = level * corner.vdd
    held[arc.input] = float(input_volts)
    free = [pin for pin in netlist.ports if pin not in held and pin != arc.output]
    if free:
        raise StackError(f"{netlist.name} {arc.name}: no level for pins {free}")
    return held


def ngspice_start(netlist, arc, corner, input_volts):
    """Volts of the output and the internal nets at the DC operating point of the cell's transistor netlist."""
    held = levels(netlist, arc, corner, input_volts)
    free = [arc.output] + [net for net in netlist.nets if net not in netlist.ports]
    # ngspice writes the operating point's scale, one of the node vectors, first; copies under
    # names of our own keep a node from appearing twice in the raw file
    nodes = {net: f"v({net.lower()})" if net == arc.output else f"v(x1.{net.lower()})" for net in free}
    vectors = {net: f"start_{k}" for k, net in enumerate(free)}
    sources = "\n".join(f"v_{pin.lower()} {pin} 0 {volts:.9g}" for pin, volts in held.items())
    label = f"{netlist.name} {arc.name} operating point at {float(input_volts):g} V"
    deck = spice.template("operating_point.sp").substitute(
        title=label,
        models=kits.fet_models(corner.process),
        temp=f"{corner.temp:g}",
        cell=netlist.text(),
        name=netlist.name,
        ports=" ".join(netlist.ports),
        sources=sources,
        copies="\n".join(f"let {vectors[net]} = {nodes[net]}" for net in free),
        vectors=" ".join(vectors.values()),
    )
    arrays = spice.run(spice.Job(label, deck, ("op.raw",))).arrays["op.raw"]

    # The raw file names a copied node voltage v(start_k)
    start = {}
    for net, copy in vectors.items():
        vector = f"v({copy})"
        if vector not in arrays or arrays[vector].size != 1 or not np.isfinite(arrays[vector][0]):
            raise StackError(f"{label}: ngspice gave no finite {vector}")
        start[net] = float(arrays[vector][0])
    return start


# DC OF THE BRANCHES

def branch_dc(branches, internal, output, given, guess, max_iterations=50, tolerance=1e-9):
    """Internal nodes at DC and the current into the output, for cases whose other nets are given."""
    internal = list(internal)
    x = np.array(guess, dtype=float, ndmin=2).copy()
    m, k = x.shape
    if k != len(internal):
        raise StackError(f"guess has {k} nodes for internal nets {internal}")
    position = {net: j for j, net in enumerate(internal)}
    given = {net: np.broadcast_to(np.asarray(volts, dtype=float), (m,)) for net, volts in given.items()}
    for axes, _ in branches:
        unknown = [net for net in axes if net not in position and net not in given]
        if unknown:
            raise StackError(f"branch axes {axes}: {unknown} is neither internal nor given")

    def currents(x):
        f = np.zeros((m, k))
        jacobian = np.zeros((m, k, k))
        out = np.zeros(m)
        for axes, model in branches:
            points = np.stack([x[:, position[net]] if net in position else given[net] for net in axes], axis=1)
            zero = (0,) * len(axes)
            for net, table in model.current.items():
                value = table(points, nu=zero)
                if net == output:
                    out += value
                    continue
                if net not in position:
                    raise StackError(f"branch axes {axes} drive current into {net}, which is neither the output "
                                     "nor internal")
                row = position[net]
                f[:, row] += value
                for column, axis_net in enumerate(axes):
                    if axis_net in position:
                        order = tuple(int(axis == column) for axis in range(len(axes)))
                        jacobian[:, row, position[axis_net]] += table(points, nu=order)
        return f, jacobian, out

    # Rows leave the iteration once their own update is below tolerance
    active = np.arange(m)
    for _ in range(max_iterations):
        f, jacobian, _ = currents(x)
        try:
            step = -np.linalg.solve(jacobian[active], f[active][..., None])[..., 0]
        except np.linalg.LinAlgError:
            raise StackError("singular Jacobian in the branches' DC solution; a node has no DC path") from None
        x[active] += np.clip(step, -engine.STEP_LIMIT, engine.STEP_LIMIT)
        update = np.abs(step).max(axis=1)
        if not (update > tolerance).any():
            _, _, out = currents(x)
            return x, out
        worst = active[np.argmax(update)]
        active = active[update > tolerance]
    detail = ", ".join(f"{net} {given[net][worst]:.4g} V" for net in given)
    raise StackError(f"branches' DC solution not converged within {max_iterations} iterations for "
                     f"{active.size} of {m} cases, last update {np.abs(step).max():.3g} V, worst at {detail}")
