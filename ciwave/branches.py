import json
import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import csm, kits, spice
from .csm import FREQUENCY, RAIL_OFFSET
from .netlist import RAIL_LEVELS

AXIS_LIMIT = 3

# Current grids by axis count: first and largest
CURRENT_FIRST = {1: 49, 2: 49, 3: 25}
CURRENT_LIMIT = {1: 193, 2: 193, 3: 49}
HELD_OUT_LIMIT = 0.005

# Charge grids by axis count: first and largest
CHARGE_FIRST = {1: 25, 2: 25, 3: 13}
CHARGE_LIMIT = {1: 193, 2: 193, 3: 49}

# Charge refinement stops once a doubling takes the worst miss down by less than this
STALL_RATIO = 1.5

# AC grid points per ngspice job, so that a large grid spreads over the pool
AC_POINTS_PER_JOB = 4000


class BranchError(Exception):
    pass


@dataclass(frozen=True)
class Branch:
    devices: tuple
    channel: tuple
    gate: str
    axes: tuple
    fixed: tuple

    @property
    def name(self):
        return "+".join(device.name if hasattr(device, "name") else device for device in self.devices)

    def role(self, net):
        if net in self.axes:
            return ("axis", self.axes.index(net))
        levels = dict(self.fixed)
        if net not in levels:
            raise BranchError(f"branch {self.name}: net {net} is neither an axis nor fixed")
        return ("fixed", round(levels[net], 9))

    @property
    def key(self):
        """Equal for branches that one table serves: same devices in the same terminal roles."""
        return tuple(sorted(
            (d.model, d.width, d.length, tuple(sorted(d.params)),
             self.role(d.drain), self.role(d.gate), self.role(d.source), self.role(d.bulk))
            for d in self.devices
        ))

    @property
    def currents(self):
        """Axes that are channel nets, where the branch has a dc_current."""
        return tuple(net for net in self.axes if net in self.channel)


# DECOMPOSITION

def held_levels(netlist, arc, vdd):
    levels = {pin: share * vdd for pin, share in RAIL_LEVELS.items()}
    for pin, level in arc.side:
        if pin not in netlist.ports:
            raise BranchError(f"{netlist.name} {arc.name}: side pin {pin} is not a port")
        levels[pin] = level * vdd
    return levels


def stage_devices(netlist, output, held):
    """Devices of the channel-connected component with output on its channels, joined through unheld nets."""
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for device in netlist.devices:
        ends = [net for net in (device.drain, device.source) if net not in held]
        for net in ends:
            find(net)
        for a, b in zip(ends, ends[1:]):
            parent[find(a)] = find(b)
    if output not in parent:
        raise BranchError(f"{netlist.name}: no stage has {output} on a transistor channel")
    root = find(output)
    return [d for d in netlist.devices if any(n in parent and find(n) == root for n in (d.drain, d.source))]


def channel_distances(devices, output, held):
    """Channel steps from the output to every net of the stage; held nets end a path."""
    distance = {output: 0}
    front = [output]
    while front:
        step = []
        for net in front:
            for device in devices:
                ends = (device.drain, device.source)
                if net not in ends:
                    continue
                other = ends[1] if ends[0] == net else ends[0]
                if other not in distance:
                    distance[other] = distance[net] + 1
                    if other not in held:
                        step.append(other)
        front = sorted(step)
    return distance


def check_paths(netlist, arc, devices, held):
    """Every channel net of the stage must reach a held net through channels."""
    reached = set(held)
    grown = True
    while grown:
        grown = False
        for device in devices:
            ends = {device.drain, device.source}
            if ends & reached and not ends <= reached:
                reached |= ends
                grown = True
    floating = sorted({n for d in devices for n in (d.drain, d.source)} - reached)
    if floating:
        raise BranchError(f"{netlist.name} {arc.name}: {', '.join(floating)} have no DC path through "
                          f"channels to a rail or a driven pin")


def stage_branches(netlist, arc, vdd):
    """Branches of the stage that drives arc.output, with their gates bound for the arc."""
    levels = held_levels(netlist, arc, vdd)
    held = set(levels) | {arc.input}
    devices = stage_devices(netlist, arc.output, held)
    check_paths(netlist, arc, devices, held)

    distance = channel_distances(devices, arc.output, held)
    nets = sorted((net for net in distance if net not in held), key=lambda net: (distance[net], net))
    for net in nets[1:]:
        if net in netlist.ports:
            raise BranchError(f"{netlist.name} {arc.name}: internal channel net {net} of the stage driving "
                              f"{arc.output} is a port of the cell; it has no level for the arc")
    solved = {n for d in netlist.devices for n in (d.drain, d.source)} - set(netlist.ports) - held
    order = {net: position for position, net in enumerate([arc.input] + nets)}

    groups = {}
    for device in devices:
        groups.setdefault((frozenset((device.drain, device.source)), device.gate), []).append(device)

    branches = []
    for (ends, gate), members in groups.items():
        names = ", ".join(d.name for d in members)
        if gate in levels:
            axes = []
        elif gate == arc.input or gate in solved or gate in nets:
            axes = [gate]
        else:
            raise BranchError(f"{netlist.name} {arc.name}: gate {gate} of {names} is not the input, a side pin, "
                              f"a rail or an internal node")
        channel = tuple(sorted(ends, key=lambda net: (order.get(net, len(order)), net)))
        if len(channel) == 1:
            channel = channel * 2
        for net in channel:
            if net not in levels and net not in axes:
                axes.append(net)
        for device in members:
            if device.bulk not in levels:
                raise BranchError(f"{netlist.name} {arc.name}: body {device.bulk} of {device.name} is not a rail")
        if len(axes) > AXIS_LIMIT:
            raise BranchError(f"{netlist.name} {arc.name}: branch {names} varies over {len(axes)} nets "
                              f"{axes}; at most {AXIS_LIMIT}")
        terminals = {n for d in members for n in (d.drain, d.gate, d.source, d.bulk)}
        fixed = tuple(sorted((net, levels[net]) for net in terminals if net not in axes))
        branches.append(Branch(tuple(members), channel, gate, tuple(axes), fixed))
    return sorted(branches, key=lambda b: tuple(order.get(n, len(order)) for n in b.channel) + (b.gate,))


def unique(branches):
    """One branch for each table key, in first-seen order."""
    kept = {}
    for branch in branches:
        kept.setdefault(branch.key, branch)
    return list(kept.values())


# SPLINES

# DECKS

def node(position):
    return f"n{position + 1}"


def source(position):
    return f"v_n{position + 1}"


def branch_fields(branch, corner, title):
    """Deck parts: each axis net becomes node n1, n2 or n3 and each fixed net f1, f2 and so on."""
    fixed = {net: f"f{position + 1}" for position, (net, _) in enumerate(branch.fixed)}
    names = {net: node(position) for position, net in enumerate(branch.axes)} | fixed

    def renamed(device):
        return replace(device, drain=names[device.drain], gate=names[device.gate],
                       source=names[device.source], bulk=names[device.bulk]).line()

    sources = [f"{source(position)} {node(position)} 0 dc 0 ac 0" for position in range(len(branch.axes))]
    sources += [f"v_{fixed[net]} {fixed[net]} 0 dc {volts:.9g}" for net, volts in branch.fixed]
    return {
        "title": title,
        "models": kits.fet_models(corner.process),
        "temp": f"{corner.temp:g}",
        "devices": "\n".join(renamed(device) for device in branch.devices),
        "sources": "\n".join(sources),
    }


def values_line(name, values):
    # nutmeg reads "values -0.45 -0.3375" as one difference, so each value has its own parentheses
    return f"compose {name} values " + " ".join(f"({value:.12g})" for value in values)


def dc_job(branch, corner, count, label):
    """Currents on the grid and, apart, at the grid-cell centres; three axes loop over the first."""
    grid = csm.charge_axis(corner, count)
    step = grid[1] - grid[0]
    axes = len(branch.axes)
    channel = [branch.axes.index(net) for net in branch.currents]
    vectors = " ".join([f"i({source(p)})" for p in channel] + [f"v({node(p)})" for p in range(axes)])
    lines, outputs = [], []
    for name, points in (("dc", grid), ("centres", (grid[:-1] + grid[1:]) / 2)):
        sweep = csm.sweep(points[0], step, len(points))
        if axes == 1:
            lines += [f"dc {source(0)} {sweep}", f"write {name}.raw {vectors}"]
            outputs.append(f"{name}.raw")
        elif axes == 2:
            lines += [f"dc {source(1)} {sweep} {source(0)} {sweep}", f"write {name}.raw {vectors}"]
            outputs.append(f"{name}.raw")
        else:
            lines += [
                "setplot const",
                values_line(f"outer_{name}", points),
                "let i = 0",
                f"while i < {len(points)}",
                f"  alter {source(0)} dc = outer_{name}[i]",
                f"  dc {source(2)} {sweep} {source(1)} {sweep}",
                f"  write {name}_{{$&i}}.raw {vectors}",
                "  destroy all",
                "  let i = i + 1",
                "end",
            ]
            outputs += [f"{name}_{i}.raw" for i in range(len(points))]
    fields = branch_fields(branch, corner, f"branch dc_current {label}")
    fields["sweeps"] = "\n".join(lines)
    return spice.Job(label, spice.template("branch_dc.sp").substitute(fields), tuple(outputs))


def unpack_dc(result, branch, points, name, label):
    """Currents {net: array over the axes} from one sweep, its node voltages checked against the points."""
    axes = len(branch.axes)
    shape = (len(points),) * axes
    if axes < 3:
        parts = [result.arrays[f"{name}.raw"]]
    else:
        parts = [result.arrays[f"{name}_{i}.raw"] for i in range(len(points))]
    expected = np.meshgrid(*([points] * axes), indexing="ij")
    currents = {}
    for net in branch.currents:
        vector = f"i({source(branch.axes.index(net))})"
        values = np.concatenate([part[vector] for part in parts])
        if values.size != math.prod(shape):
            raise BranchError(f"{label}: {name} sweep gave {values.size} points, expected {math.prod(shape)}")
        if not np.all(np.isfinite(values)):
            raise BranchError(f"{label}: {name} sweep has non-finite currents")
        currents[net] = values.reshape(shape)
    for position in range(axes):
        volts = np.concatenate([part[f"v({node(position)})"] for part in parts]).reshape(shape)
        if not np.allclose(volts, expected[position], rtol=0.0, atol=1e-6):
            raise BranchError(f"{label}: {name} sweep of {node(position)} is off its grid")
    return currents


def excitations(branch, excited, indent):
    """Control lines that force each excited axis with 1 V AC in turn and record every axis current."""
    lines = []
    for e in excited:
        for p in range(len(branch.axes)):
            lines.append(f"{indent}alter {source(p)} ac = {1 if p == e else 0}")
        lines.append(f"{indent}ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        for p in range(len(branch.axes)):
            lines.append(f"{indent}let c_{p + 1}_{e + 1}[k] = imag(i({source(p)}))")
        lines.append(f"{indent}destroy all")
    return lines


def ac_job(branch, corner, count, excited, lines, label):
    fields = branch_fields(branch, corner, f"branch capacitance {label}")
    names = [f"c_{p + 1}_{e + 1}" for e in excited for p in range(len(branch.axes))]
    fields.update(
        count=count,
        allocate="\n".join(f"let {name} = vector(points)" for name in names),
        points="\n".join(lines),
        vectors=" ".join(names),
    )
    return spice.Job(label, spice.template("branch_ac.sp").substitute(fields), ("ac.raw",))


def ac_grid_job(branch, corner, values, excited, label):
    """AC over a grid given by one value list per axis, the first axis outermost."""
    lines = [values_line(f"values_{p + 1}", points) for p, points in enumerate(values)]
    for p, points in enumerate(values):
        indent = "  " * p
        lines += [f"{indent}let i{p + 1} = 0", f"{indent}while i{p + 1} < {len(points)}",
                  f"{indent}  alter {source(p)} dc = values_{p + 1}[i{p + 1}]"]
    indent = "  " * len(values)
    lines += excitations(branch, excited, indent) + [f"{indent}let k = k + 1"]
    for p in reversed(range(len(values))):
        indent = "  " * p
        lines += [f"{indent}  let i{p + 1} = i{p + 1} + 1", f"{indent}end"]
    return ac_job(branch, corner, math.prod(len(points) for points in values), excited, lines, label)


def ac_points_job(branch, corner, points, excited, label):
    """AC at a list of points, one row of axis voltages each."""
    lines = []
    for point in points:
        lines += [f"alter {source(p)} dc = {volts:.12g}" for p, volts in enumerate(point)]
        lines += excitations(branch, excited, "") + ["let k = k + 1"]
    return ac_job(branch, corner, len(points), excited, lines, label)


def grid_jobs(branch, corner, values, excited, label):
    """AC on the grid of values, split along the first axis into jobs of about AC_POINTS_PER_JOB points."""
    # nutmeg composes a single value as a scalar, which it cannot index, so no job takes one row
    rows = max(2, AC_POINTS_PER_JOB // math.prod(len(v) for v in values[1:]))
    starts = list(range(0, len(values[0]), rows))
    if len(values[0]) - starts[-1] < 2 and len(starts) > 1:
        starts.pop()
    stops = starts[1:] + [len(values[0])]
    return [ac_grid_job(branch, corner, [values[0][start:stop]] + list(values[1:]), excited,
                        f"{label} rows {start}")
            for start, stop in zip(starts, stops)]


def unpack_capacitance(results, branch, excited, shape, label):
    """Capacitances {net: {excited net: array of shape}} from AC jobs, joined in order."""
    capacitance = {}
    for e in excited:
        for p, net in enumerate(branch.axes):
            name = f"c_{p + 1}_{e + 1}"
            if any(name not in result.arrays["ac.raw"] for result in results):
                raise BranchError(f"{label}: AC result {name} missing")
            values = np.concatenate([result.arrays["ac.raw"][name].real for result in results])
            if values.size != math.prod(shape):
                raise BranchError(f"{label}: AC result {name} has {values.size} points, expected {math.prod(shape)}")
            values = -values / (2 * math.pi * FREQUENCY)
            if not np.all(np.isfinite(values)):
                raise BranchError(f"{label}: AC result {name} is not finite")
            capacitance.setdefault(net, {})[branch.axes[e]] = values.reshape(shape)
    return capacitance


# CHECKS

def centre_sample(grids, count, seed):
    """A fixed draw of grid-cell centres over every axis."""
    cells = tuple(len(grid) - 1 for grid in grids)
    generator = np.random.default_rng(seed)
    chosen = np.sort(generator.choice(math.prod(cells), size=min(count, math.prod(cells)), replace=False))
    cell = np.unravel_index(chosen, cells)
    return np.stack([(grid[c] + grid[c + 1]) / 2 for grid, c in zip(grids, cell)], axis=1)


def held_out(grids, currents, centres):
    """Worst error of each current interpolant at the cell centres, as a share of that current's range."""
    points = np.stack(np.meshgrid(*[(g[:-1] + g[1:]) / 2 for g in grids], indexing="ij"), axis=-1)
    points = points.reshape(-1, len(grids))
    worst = {}
    for net, values in currents.items():
        span = float(values.max() - values.min()) or float(np.abs(values).max())
        if not span > 0.0:
            raise BranchError(f"current into {net} is zero on the whole grid")
        error = np.abs(csm.interpolant(grids, values)(points) - centres[net].ravel())
        worst[net] = float(error.max() / span)
    return worst


def unit(axes, position):
    return tuple(1 if p == position else 0 for p in range(axes))


def between_points(capacitance, axes, charges, points, simulated):
    """Each charge slope against simulated AC at points, as a share of that capacitance's range."""
    worst = {}
    for p, net in enumerate(axes):
        for e, excited in enumerate(axes):
            grid = capacitance[net][excited]
            span = float(grid.max() - grid.min()) or float(np.abs(grid).max())
            if not span > 0.0:
                raise BranchError(f"capacitance {net}/{excited} is zero on the whole grid")
            slope = charges[net](points, nu=unit(len(axes), e))
            worst[f"{net}/{excited}"] = float(np.abs(slope - simulated[net][excited]).max() / span)
    return worst


# TABLES

@dataclass
class BranchModel:
    axes: tuple
    current: dict
    charge: dict


@dataclass
class BranchTable:
    branch: Branch
    grid: np.ndarray
    current: dict
    charge_grid: np.ndarray
    charge: dict
    capacitance: dict
    rails: tuple
    quality: dict = field(default_factory=dict)

    def model(self, branch=None):
        """Interpolants keyed by the nets of branch (the table's own by default), which must share its key."""
        own = self.branch.axes
        axes = own if branch is None else branch.axes
        if len(axes) != len(own):
            raise BranchError(f"branch {branch.name} has {len(axes)} axes, its table {len(own)}")
        names = dict(zip(own, axes))
        count = len(own)
        current = {names[net]: csm.interpolant([self.grid] * count, values) for net, values in self.current.items()}
        charge = {names[net]: csm.charge_interpolant([self.charge_grid] * count, values, self.rails)
                  for net, values in self.charge.items()}
        return BranchModel(axes, current, charge)


def rail_values(grid, rails, position, axes):
    """Value lists of a rail run along one axis: just below and above each rail there, the grid elsewhere."""
    offsets = [grid[r] + side for r in csm.rail_positions(grid, rails) for side in (-RAIL_OFFSET, RAIL_OFFSET)]
    return [np.array(offsets) if p == position else grid for p in range(axes)]


def charge_round(branch, corner, count, label):
    """Jobs of one charge round: the grid, the centre sample and the rail runs of every axis."""
    axes = len(branch.axes)
    grid = csm.charge_axis(corner, count)
    rails = (0.0, corner.vdd)
    everything = list(range(axes))
    groups = [grid_jobs(branch, corner, [grid] * axes, everything, f"{label} ac {count}")]
    groups.append([ac_points_job(branch, corner, centre_sample([grid] * axes, csm.CENTRES, csm.CENTRE_SEED),
                                 everything, f"{label} ac {count} centres")])
    for p in range(axes):
        groups.append(grid_jobs(branch, corner, rail_values(grid, rails, p, axes), [p],
                                f"{label} ac {count} rails of {branch.axes[p]}"))
    return groups


def charge_fit(branch, corner, count, groups, label):
    """Capacitance field, charges, residuals and the check between grid points from one round's results."""
    axes = len(branch.axes)
    grid = csm.charge_axis(corner, count)
    grids = [grid] * axes
    rails = (0.0, corner.vdd)
    everything = list(range(axes))
    capacitance = unpack_capacitance(groups[0], branch, everything, (count,) * axes, label)
    points = centre_sample(grids, csm.CENTRES, csm.CENTRE_SEED)
    simulated = unpack_capacitance(groups[1], branch, everything, (len(points),), label)

    sides = {}
    positions = csm.rail_positions(grid, rails)
    for p in range(axes):
        values = rail_values(grid, rails, p, axes)
        shape = tuple(len(v) for v in values)
        measured = unpack_capacitance(groups[2 + p], branch, [p], shape, label)
        for net in branch.axes:
            moved = np.moveaxis(measured[net][branch.axes[p]], p, 0)
            sides.setdefault(net, []).append(
                {r: (moved[2 * k], moved[2 * k + 1]) for k, r in enumerate(positions)})

    charge, residual, model = {}, {}, {}
    for net in branch.axes:
        slopes = [capacitance[net][excited] for excited in branch.axes]
        charge[net], residual[net] = csm.potential(grids, slopes, sides[net])
        model[net] = csm.charge_interpolant(grids, charge[net], rails)
    between = between_points(capacitance, branch.axes, model, points, simulated)
    return {"capacitance": capacitance, "charge": charge, "residual": residual, "between": between}


def tabulate(branches, corner, label="", executor=None):
    """A table for each distinct branch key, every round's ngspice jobs run together."""
    branches = unique(branches)
    counts = {b: CURRENT_FIRST[len(b.axes)] for b in branches}
    runs = dict.fromkeys(branches, 0)
    history = {b: [] for b in branches}
    currents = {}
    names = {b: f"{label} {b.name} ({','.join(b.axes)})".strip() for b in branches}

    # CURRENTS
    pending = list(branches)
    while pending:
        jobs = [dc_job(b, corner, counts[b], f"{names[b]} dc {counts[b]}") for b in pending]
        results = spice.run_all(jobs, executor)
        again = []
        for b, job, result in zip(pending, jobs, results):
            runs[b] += 1
            count = counts[b]
            grid = csm.charge_axis(corner, count)
            values = unpack_dc(result, b, grid, "dc", job.label)
            centres = unpack_dc(result, b, (grid[:-1] + grid[1:]) / 2, "centres", job.label)
            worst = held_out([grid] * len(b.axes), values, centres)
            history[b].append({"count": count, "worst": worst})
            if max(worst.values()) < HELD_OUT_LIMIT:
                currents[b] = values
            elif 2 * count - 1 > CURRENT_LIMIT[len(b.axes)]:
                net = max(worst, key=worst.get)
                raise BranchError(f"{names[b]}: held-out error of the current into {net} still "
                                  f"{100 * worst[net]:.3g}% of its range at {count} points")
            else:
                counts[b] = 2 * count - 1
                again.append(b)
        pending = again

    # CHARGES
    charge_counts = {b: CHARGE_FIRST[len(b.axes)] for b in branches}
    charge_history = {b: [] for b in branches}
    fits = {}
    pending = list(branches)
    while pending:
        rounds = [charge_round(b, corner, charge_counts[b], names[b]) for b in pending]
        jobs = [job for groups in rounds for group in groups for job in group]
        results = iter(spice.run_all(jobs, executor))
        again = []
        for b, groups in zip(pending, rounds):
            count = charge_counts[b]
            answered = [[next(results) for _ in group] for group in groups]
            runs[b] += sum(len(group) for group in groups)
            fit = charge_fit(b, corner, count, answered, f"{names[b]} ac {count}")
            worst = max(fit["between"].values())
            charge_history[b].append({"count": count, "between_points": worst})
            rounds_so_far = charge_history[b]
            stalled = len(rounds_so_far) > 1 and rounds_so_far[-2]["between_points"] < STALL_RATIO * worst
            if worst <= csm.BETWEEN_LIMIT or stalled or 2 * count - 1 > CHARGE_LIMIT[len(b.axes)]:
                # A miss that a doubling does not shrink is a step no grid follows; it is kept and listed
                fits[b] = fit
            else:
                charge_counts[b] = 2 * count - 1
                again.append(b)
        pending = again

    tables = []
    for b in branches:
        fit = fits[b]
        quality = {
            "grid": counts[b],
            "held_out": history[b],
            "charge_grid": charge_counts[b],
            "charge_rounds": charge_history[b],
            "charge_residual": fit["residual"],
            "between_points": fit["between"],
            "ngspice_runs": runs[b],
        }
        tables.append(BranchTable(b, csm.charge_axis(corner, counts[b]), currents[b],
                                  csm.charge_axis(corner, charge_counts[b]), fit["charge"],
                                  fit["capacitance"], (0.0, corner.vdd), quality))
    return tables


# TABLE FILES

def branch_entry(branch):
    return {
        "devices": [device.name if hasattr(device, "name") else device for device in branch.devices],
        "channel": list(branch.channel),
        "gate": branch.gate,
        "axes": list(branch.axes),
        "fixed": [[net, volts] for net, volts in branch.fixed],
    }


def branch_data(cell, arcs, tables):
    """The arcs' branches and their tables as file entries; arcs is a list of (csm.Arc, branches)."""
    position = {table.branch.key: k for k, table in enumerate(tables)}
    entries = []
    for arc, branches in arcs:
        listed = []
        for branch in branches:
            if branch.key not in position:
                raise BranchError(f"{cell} {arc.name}: no table for branch {branch.name}")
            listed.append(branch_entry(branch) | {"table": position[branch.key]})
        entries.append({"related_pin": arc.input, "pin": arc.output,
                        "when": {pin: level for pin, level in arc.side}, "branches": listed})
    return {
        "arcs": entries,
        "tables": [
            {
                "branch": branch_entry(t.branch),
                "grid": t.grid.tolist(),
                "current": {net: v.tolist() for net, v in t.current.items()},
                "charge_grid": t.charge_grid.tolist(),
                "charge": {net: v.tolist() for net, v in t.charge.items()},
                "capacitance": {net: {e: v.tolist() for e, v in row.items()} for net, row in t.capacitance.items()},
                "rails": list(t.rails),
                "quality": t.quality,
            }
            for t in tables
        ],
    }


def read_branch(entry, devices):
    if devices is None:
        members = tuple(str(name) for name in entry["devices"])
    else:
        missing = [name for name in entry["devices"] if name not in devices]
        if missing:
            raise BranchError(f"devices {missing} are not in the netlist")
        members = tuple(devices[name] for name in entry["devices"])
    return Branch(members, tuple(entry["channel"]), str(entry["gate"]), tuple(entry["axes"]),
                  tuple((str(net), float(volts)) for net, volts in entry["fixed"]))


def read_branch_tables(path, netlist=None):
    """Returns the file's data, [(csm.Arc, [(Branch, BranchTable)])] and the tables.

    With a netlist the branches hold its devices, otherwise their names.
    """
    path = Path(path)
    if not path.exists():
        raise BranchError(f"no branch table file {path}")
    devices = None if netlist is None else {device.name: device for device in netlist.devices}
    try:
        data = json.loads(path.read_text())
        tables = []
        for entry in data["tables"]:
            branch = read_branch(entry["branch"], devices)
            axes = len(branch.axes)
            grid = np.asarray(entry["grid"], float)
            charge_grid = np.asarray(entry["charge_grid"], float)

            def gridded(values, points):
                array = np.asarray(values, float)
                if array.shape != (len(points),) * axes:
                    raise ValueError(f"an array of shape {array.shape} on a grid of {len(points)} points "
                                     f"and {axes} axes")
                return array

            tables.append(BranchTable(
                branch, grid,
                {net: gridded(v, grid) for net, v in entry["current"].items()},
                charge_grid,
                {net: gridded(v, charge_grid) for net, v in entry["charge"].items()},
                {net: {e: gridded(v, charge_grid) for e, v in row.items()}
                 for net, row in entry["capacitance"].items()},
                tuple(float(rail) for rail in entry["rails"]),
                dict(entry["quality"]),
            ))
        arcs = []
        for entry in data["arcs"]:
            arc = csm.Arc(entry["related_pin"], entry["pin"], tuple(sorted(entry["when"].items())))
            arcs.append((arc, [(read_branch(b, devices), tables[int(b["table"])]) for b in entry["branches"]]))
        return data, arcs, tables
    except (KeyError, TypeError, ValueError, IndexError, AttributeError) as error:
        raise BranchError(f"{path}: malformed branch table file ({error})") from None
