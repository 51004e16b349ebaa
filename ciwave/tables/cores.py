import json
import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from .. import kits, spice
from ..branches import Branch, BranchError, unique
from .charge import potential, read_sides, sides_data
from .grids import (EXTENSION, RAIL_OFFSET, Rotated, box, centre_sample, centres_of, charge_axis, difference_axis,
                    extended, extended_expression, extended_slope, graded, grid_points, interpolant, rail_positions,
                    span_of, spline, sweep, to_nodes, unit, values_line, within)
from .stage import BETWEEN_LIMIT, CENTRES, CENTRE_SEED, FREQUENCY, Arc

# Current grids by axis count: first and largest
CURRENT_FIRST = {1: 49, 2: 49, 3: 49}
CURRENT_LIMIT = {1: 193, 2: 193, 3: 97}
HELD_OUT_LIMIT = 0.005

# BSIM4's d2I/dv2 steps where the channel ends meet, and a current spline with
# two continuous derivatives follows that step only where its intervals are
# short, so each interval either side of that line is halved this many times
CURRENT_GRADING = 5

# Charge grids by axis count: first and largest. The largest are what CI's hour
# on two cores affords with every corner; a 25-point three-axis round took
# 266 core-s for nand3_1 of one library and corner. A table that still misses is listed
CHARGE_FIRST = {1: 25, 2: 25, 3: 13}
CHARGE_LIMIT = {1: 193, 2: 97, 3: 13}

# Charge refinement stops once a doubling takes the worst miss down by less than this
STALL_RATIO = 1.5

# Halvings of the u intervals either side of u = 0 on charge grids; the AC
# capacitances vary there over about 12 mV at a gate-source voltage of 0.5 V
PAIR_GRADING = 4

# AC grid points per ngspice job, so that a large grid spreads over the pool
AC_POINTS_PER_JOB = 4000


# COORDINATES

def pair_of(branch):
    """Positions of the two channel nets when both are axes, or None.

    Such a table runs over u = v_a - v_b and m = (v_a + v_b) / 2 at those
    positions, because BSIM4's current and charges step where v_a = v_b.
    """
    if len(branch.currents) < 2:
        return None
    pair = tuple(branch.axes.index(net) for net in branch.currents)
    if pair != (len(branch.axes) - 2, len(branch.axes) - 1):
        raise BranchError(f"branch {branch.name}: channel nets {branch.currents} are not the last two of its "
                          f"axes {branch.axes}")
    return pair


def table_grids(branch, corner, count):
    """Grid of each table coordinate; u spans twice what m does and has twice its intervals."""
    grids = [charge_axis(corner, count)] * len(branch.axes)
    pair = pair_of(branch)
    if pair:
        grids[pair[0]] = difference_axis(corner, 2 * count - 1)
    return grids


def charge_grids(branch, corner, count):
    """Charge grid of each table coordinate: as table_grids, graded next to the rail lines and next to u = 0.

    m stays uniform, since the rails are diagonals in (u, m).
    """
    grids = table_grids(branch, corner, count)
    pair = pair_of(branch) or ()
    graded_grids = []
    for position, grid in enumerate(grids):
        if position not in pair:
            graded_grids.append(graded(grid, (0.0, corner.vdd)))
        elif position == pair[0]:
            graded_grids.append(graded(grid, (0.0,), PAIR_GRADING))
        else:
            graded_grids.append(grid)
    return graded_grids


def charge_rails(branch, rails):
    """Rail lines of each table coordinate for charges: u = 0 for u, rails for every other coordinate."""
    lines = [tuple(rails)] * len(branch.axes)
    pair = pair_of(branch)
    if pair:
        lines[pair[0]] = (0.0,)
    return lines


def meeting_lines(branch):
    """Lines where the two ends of the channel meet, and BSIM4's d2I/dv2 steps.

    That is u = 0 for a pair, or for a channel net whose other end is fixed,
    the level of that end along its axis.
    """
    lines = [()] * len(branch.axes)
    pair = pair_of(branch)
    if pair:
        lines[pair[0]] = (0.0,)
        return lines
    levels = dict(branch.fixed)
    for net in branch.currents:
        other = branch.channel[1] if branch.channel[0] == net else branch.channel[0]
        if other in levels:
            lines[branch.axes.index(net)] = (levels[other],)
    return lines


def graded_axis(branch):
    """The one coordinate whose current grid is graded, or None."""
    found = [position for position, lines in enumerate(meeting_lines(branch)) if lines]
    if len(found) > 1:
        raise BranchError(f"branch {branch.name}: channel ends meet on {len(found)} coordinates")
    return found[0] if found else None


def current_grids(branch, corner, count):
    """Current grid of each table coordinate: as table_grids, graded next to the lines where the channel ends meet."""
    return [graded(grid, lines, CURRENT_GRADING)
            for grid, lines in zip(table_grids(branch, corner, count), meeting_lines(branch))]


def coordinate_names(branch):
    names = list(branch.axes)
    pair = pair_of(branch)
    if pair:
        a, b = (branch.axes[p] for p in pair)
        names[pair[0]], names[pair[1]] = f"{a}-{b}", f"({a}+{b})/2"
    return names


# DECKS

def node(position):
    return f"n{position + 1}"


def source(position):
    return f"v_n{position + 1}"


def pair_sources(pair, corner):
    """Sources that set u and m, and behavioural sources that hold the pair's nodes at them, extended."""
    a, b = pair
    return [
        "v_u u 0 dc 0",
        "v_m m 0 dc 0",
        f"b_{node(a)} {node(a)} 0 v = {extended_expression('(v(m) + v(u) / 2)', corner)}",
        f"b_{node(b)} {node(b)} 0 v = {extended_expression('(v(m) - v(u) / 2)', corner)}",
    ]


def swept(pair, position):
    """The DC source of a table coordinate."""
    if pair and position == pair[0]:
        return "v_u"
    if pair and position == pair[1]:
        return "v_m"
    return source(position)


def current_vector(branch, net, pair):
    position = branch.axes.index(net)
    if pair and position in pair:
        return f"i(b_{node(position)})"
    return f"i({source(position)})"


def branch_fields(branch, corner, title, pair=None):
    """Deck parts: each axis net becomes node n1, n2 or n3 and each fixed net f1, f2 and so on.

    With a pair, u and m drive the pair's nodes through behavioural sources.
    """
    fixed = {net: f"f{position + 1}" for position, (net, _) in enumerate(branch.fixed)}
    names = {net: node(position) for position, net in enumerate(branch.axes)} | fixed

    def renamed(device):
        return replace(device, drain=names[device.drain], gate=names[device.gate],
                       source=names[device.source], bulk=names[device.bulk]).line()

    sources = [f"{source(position)} {node(position)} 0 dc 0 ac 0" for position in range(len(branch.axes))
               if not (pair and position in pair)]
    sources += pair_sources(pair, corner) if pair else []
    sources += [f"v_{fixed[net]} {fixed[net]} 0 dc {volts:.9g}" for net, volts in branch.fixed]
    return {
        "title": title,
        "models": kits.fet_models(corner.process),
        "temp": f"{corner.temp:g}",
        "devices": "\n".join(renamed(device) for device in branch.devices),
        "sources": "\n".join(sources),
    }


def sweep_plan(branch, corner, count):
    """What the DC job sweeps: for the grid and the cell centres, the uniform grids that ngspice's
    dc sweeps, the extra values of the graded coordinate, and the grids wanted."""
    base = table_grids(branch, corner, count)
    wanted = current_grids(branch, corner, count)
    graded = graded_axis(branch)
    plan = {}
    for name, swept_grids, target in (("dc", base, wanted), ("centres", centres_of(base), centres_of(wanted))):
        extra = [] if graded is None else [
            x for x in target[graded] if not np.isclose(swept_grids[graded], x, rtol=0.0, atol=1e-12).any()]
        plan[name] = (swept_grids, extra, target)
    return graded, plan


def sweep_lines(positions, values, name, vectors, pair):
    """dc lines over uniform value lists of the coordinates at positions, the first outermost.

    Three coordinates loop over the first. A list of one value is a sweep of one point.
    """
    sweeps = [f"{swept(pair, p)} {sweep(points[0], points[1] - points[0] if len(points) > 1 else 1.0, len(points))}"
              for p, points in zip(positions, values)]
    if len(values) == 1:
        return [f"dc {sweeps[0]}", f"write {name}.raw {vectors}"], [f"{name}.raw"]
    if len(values) == 2:
        return [f"dc {sweeps[1]} {sweeps[0]}", f"write {name}.raw {vectors}"], [f"{name}.raw"]
    return [
        "setplot const",
        values_line(f"outer_{name}", values[0]),
        "let i = 0",
        f"while i < {len(values[0])}",
        f"  alter {swept(pair, positions[0])} dc = outer_{name}[i]",
        f"  dc {sweeps[2]} {sweeps[1]}",
        f"  write {name}_{{$&i}}.raw {vectors}",
        "  destroy all",
        "  let i = i + 1",
        "end",
    ], [f"{name}_{i}.raw" for i in range(len(values[0]))]


def dc_job(branch, corner, count, label):
    """Currents on the grid and, apart, at the grid-cell centres.

    ngspice sweeps only uniform steps, so the graded coordinate's extra values
    are each swept apart, with that coordinate held.
    """
    pair = pair_of(branch)
    axes = len(branch.axes)
    vectors = " ".join([current_vector(branch, net, pair) for net in branch.currents]
                       + [f"v({node(p)})" for p in range(axes)])
    graded, plan = sweep_plan(branch, corner, count)
    lines, outputs = [], []
    for name, (swept_grids, extra, _) in plan.items():
        found, files = sweep_lines(range(axes), swept_grids, name, vectors, pair)
        lines += found
        outputs += files
        for number, volts in enumerate(extra):
            # A one-axis table sweeps the extra value itself as one point
            others = [p for p in range(axes) if p != graded] or [graded]
            values = [np.array([volts]) if p == graded else swept_grids[p] for p in others]
            lines.append(f"alter {swept(pair, graded)} dc = {volts:.12g}")
            found, files = sweep_lines(others, values, f"{name}_extra{number}", vectors, pair)
            lines += found
            outputs += files
    fields = branch_fields(branch, corner, f"branch dc_current {label}", pair)
    fields["sweeps"] = "\n".join(lines)
    return spice.Job(label, spice.template("branch_dc.sp").substitute(fields), tuple(outputs))


def read_sweep(result, branch, corner, grids, name, label):
    """Currents {net: array over grids} from the files of one sweep, its node volts checked against the grids."""
    pair = pair_of(branch)
    shape = tuple(len(grid) for grid in grids)
    if sum(len(grid) > 1 for grid in grids) < 3:
        parts = [result.arrays[f"{name}.raw"]]
    else:
        parts = [result.arrays[f"{name}_{i}.raw"] for i in range(len(grids[0]))]
    expected = extended(to_nodes(grid_points(grids), pair), corner)
    currents = {}
    for net in branch.currents:
        values = np.concatenate([np.atleast_1d(part[current_vector(branch, net, pair)]) for part in parts])
        if values.size != math.prod(shape):
            raise BranchError(f"{label}: {name} sweep gave {values.size} points, expected {math.prod(shape)}")
        if not np.all(np.isfinite(values)):
            raise BranchError(f"{label}: {name} sweep has non-finite currents")
        currents[net] = values.reshape(shape)
    for position in range(len(grids)):
        volts = np.concatenate([np.atleast_1d(part[f"v({node(position)})"]) for part in parts]).reshape(shape)
        if not np.allclose(volts, expected[..., position], rtol=0.0, atol=1e-6):
            raise BranchError(f"{label}: {name} sweep of {node(position)} is off its grid")
    return currents


def unpack_dc(result, branch, corner, count, name, label):
    """Currents {net: array over the current grid, or over its cell centres for name "centres"}."""
    graded, plan = sweep_plan(branch, corner, count)
    swept_grids, extra, target = plan[name]
    found = read_sweep(result, branch, corner, swept_grids, name, label)
    if graded is None:
        return found
    slabs = [(x, {net: np.take(values, [p], axis=graded) for net, values in found.items()})
             for p, x in enumerate(swept_grids[graded])]
    for number, volts in enumerate(extra):
        grids = [np.array([volts]) if p == graded else points for p, points in enumerate(swept_grids)]
        slabs.append((volts, read_sweep(result, branch, corner, grids, f"{name}_extra{number}", label)))
    currents = {}
    for net in found:
        chosen = []
        for x in target[graded]:
            match = [slab[net] for volts, slab in slabs if abs(volts - x) <= 1e-12]
            if not match:
                raise BranchError(f"{label}: {name} sweep has no value at {x:g} on coordinate {graded + 1}")
            chosen.append(match[0])
        currents[net] = np.concatenate(chosen, axis=graded)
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


def pair_lines(pair, corner, indent):
    """Control lines that set the pair's node sources from u and m, extended as extended() does."""
    low, high = box(corner)
    width = EXTENSION * corner.vdd
    a, b = pair
    lines = []
    for p, sign in ((a, "+"), (b, "-")):
        volts = f"volts_{p + 1}"
        lines.append(f"{indent}let {volts} = values_{b + 1}[i{b + 1}] {sign} values_{a + 1}[i{a + 1}] / 2")
        for share, start, end in (("above", volts, f"{high:.12g}"), ("below", f"{low:.12g}", volts)):
            lines += [
                f"{indent}let {share} = ({start} - {end}) / {width:.12g}",
                f"{indent}if {share} > 1",
                f"{indent}  let {share} = 1",
                f"{indent}end",
                f"{indent}if {share} < 0",
                f"{indent}  let {share} = 0",
                f"{indent}end",
                f"{indent}let {share} = {share} - 2 * {share} * {share} * {share} "
                f"+ 2 * {share} * {share} * {share} * {share} - 0.6 * {share} * {share} * {share} * {share} * {share}",
            ]
        lines += [
            f"{indent}if {volts} > {high:.12g}",
            f"{indent}  let {volts} = {high:.12g}",
            f"{indent}end",
            f"{indent}if {volts} < {low:.12g}",
            f"{indent}  let {volts} = {low:.12g}",
            f"{indent}end",
            f"{indent}let {volts} = {volts} + {width:.12g} * (above - below)",
            f"{indent}alter {source(p)} dc = {volts}",
        ]
    return lines


def ac_grid_job(branch, corner, values, excited, label):
    """AC over a grid given by one value list per table coordinate, the first outermost."""
    pair = pair_of(branch)
    lines = [values_line(f"values_{p + 1}", points) for p, points in enumerate(values)]
    for p, points in enumerate(values):
        indent = "  " * p
        lines += [f"{indent}let i{p + 1} = 0", f"{indent}while i{p + 1} < {len(points)}"]
        if not (pair and p in pair):
            lines.append(f"{indent}  alter {source(p)} dc = values_{p + 1}[i{p + 1}]")
    indent = "  " * len(values)
    if pair:
        lines += pair_lines(pair, corner, indent)
    lines += excitations(branch, excited, indent) + [f"{indent}let k = k + 1"]
    for p in reversed(range(len(values))):
        indent = "  " * p
        lines += [f"{indent}  let i{p + 1} = i{p + 1} + 1", f"{indent}end"]
    return ac_job(branch, corner, math.prod(len(points) for points in values), excited, lines, label)


def ac_points_job(branch, corner, points, excited, label):
    """AC at a list of points, one row of node volts each."""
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

def held_out(grids, currents, centres, pair, corner):
    """Worst error of each current interpolant at the cell centres inside the box, as a share of its range there."""
    points = grid_points(centres_of(grids)).reshape(-1, len(grids))
    kept = np.all(within(to_nodes(points, pair), corner), axis=1)
    inside = np.all(within(to_nodes(grid_points(grids), pair), corner), axis=-1)
    worst = {}
    for net, values in currents.items():
        span = span_of(values, inside)
        if not span > 0.0:
            raise BranchError(f"current into {net} is zero on the whole grid")
        error = np.abs(interpolant(grids, values)(points[kept]) - centres[net].ravel()[kept])
        worst[net] = float(error.max() / span)
    return worst


def between_points(capacitance, axes, charges, points, simulated, inside):
    """Each charge slope against simulated AC at points, as a share of that capacitance's range in the box."""
    worst = {}
    for p, net in enumerate(axes):
        for e, excited in enumerate(axes):
            span = span_of(capacitance[net][excited], inside)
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
    grids: list
    current: dict
    charge_grids: list
    charge: dict
    capacitance: dict
    rails: tuple
    quality: dict = field(default_factory=dict)
    sides: dict = None

    def model(self, branch=None):
        """Interpolants in node volts keyed by the nets of branch (the table's own by default).

        branch must share the table's key.
        """
        own = self.branch.axes
        axes = own if branch is None else branch.axes
        if len(axes) != len(own):
            raise BranchError(f"branch {branch.name} has {len(axes)} axes, its table {len(own)}")
        names = dict(zip(own, axes))
        pair = pair_of(self.branch)

        def called(table):
            return Rotated(table, pair) if pair else table

        current = {names[net]: called(interpolant(self.grids, values)) for net, values in self.current.items()}
        lines = charge_rails(self.branch, self.rails)
        charge = {names[net]: called(spline(self.charge_grids, values, lines)) for net, values in self.charge.items()}
        return BranchModel(axes, current, charge)


def rail_values(grids, rails, position):
    """Value lists of a rail run along one coordinate: just either side of each rail there, the grids elsewhere."""
    grid = grids[position]
    offsets = [grid[r] + side for r in rail_positions(grid, rails[position])
               for side in (-RAIL_OFFSET, RAIL_OFFSET)]
    return [np.array(offsets) if p == position else points for p, points in enumerate(grids)]


def excited_along(pair, position):
    """Node excitations that a slope along a table coordinate needs: both of the pair for u and m."""
    return list(pair) if pair and position in pair else [position]


def slope_along(row, branch, pair, position, corner, values):
    """dQ along a table coordinate from node capacitances {excited net: array} on the grid of values.

    A pair's nodes follow extended(), so each node's capacitance is weighted by
    that map's slope there, which is 1 in the box.
    """
    if not (pair and position in pair):
        return row[branch.axes[position]]
    a, b = pair
    nodes = to_nodes(grid_points(values), pair)
    along_a = row[branch.axes[a]] * extended_slope(nodes[..., a], corner)
    along_b = row[branch.axes[b]] * extended_slope(nodes[..., b], corner)
    return (along_a - along_b) / 2 if position == a else along_a + along_b


def charge_round(branch, corner, count, label):
    """Jobs of one charge round: the grid, the centre sample and the rail runs of every coordinate."""
    axes = len(branch.axes)
    pair = pair_of(branch)
    grids = charge_grids(branch, corner, count)
    rails = charge_rails(branch, (0.0, corner.vdd))
    everything = list(range(axes))
    centres = to_nodes(centre_sample(grids, CENTRES, CENTRE_SEED, pair, corner), pair)
    groups = [grid_jobs(branch, corner, grids, everything, f"{label} ac {count}")]
    groups.append([ac_points_job(branch, corner, centres, everything, f"{label} ac {count} centres")])
    for p in range(axes):
        groups.append(grid_jobs(branch, corner, rail_values(grids, rails, p), excited_along(pair, p),
                                f"{label} ac {count} rails of {coordinate_names(branch)[p]}"))
    return groups


def charge_fit(branch, corner, count, groups, label):
    """Capacitance field, charges, residuals and the check between grid points from one round's results."""
    axes = len(branch.axes)
    pair = pair_of(branch)
    grids = charge_grids(branch, corner, count)
    rails = charge_rails(branch, (0.0, corner.vdd))
    everything = list(range(axes))
    shape = tuple(len(grid) for grid in grids)
    capacitance = unpack_capacitance(groups[0], branch, everything, shape, label)
    nodes = to_nodes(grid_points(grids), pair)
    points = to_nodes(centre_sample(grids, CENTRES, CENTRE_SEED, pair, corner), pair)
    simulated = unpack_capacitance(groups[1], branch, everything, (len(points),), label)

    sides = {}
    for p in range(axes):
        values = rail_values(grids, rails, p)
        measured = unpack_capacitance(groups[2 + p], branch, excited_along(pair, p),
                                      tuple(len(v) for v in values), label)
        positions = rail_positions(grids[p], rails[p])
        for net in branch.axes:
            moved = np.moveaxis(slope_along(measured[net], branch, pair, p, corner, values), p, 0)
            sides.setdefault(net, []).append(
                {r: (moved[2 * k], moved[2 * k + 1]) for k, r in enumerate(positions)})

    charge, residual, model = {}, {}, {}
    for net in branch.axes:
        slopes = [slope_along(capacitance[net], branch, pair, p, corner, grids) for p in range(axes)]
        charge[net], residual[net] = potential(grids, slopes, sides[net])
        table = spline(grids, charge[net], rails)
        model[net] = Rotated(table, pair) if pair else table
    inside = np.all(within(nodes, corner), axis=-1)
    between = between_points(capacitance, branch.axes, model, points, simulated, inside)
    return {"capacitance": capacitance, "charge": charge, "residual": residual, "between": between,
            "sides": {net: sides[net] for net in branch.axes}}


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
            grids = current_grids(b, corner, count)
            values = unpack_dc(result, b, corner, count, "dc", job.label)
            centres = unpack_dc(result, b, corner, count, "centres", job.label)
            worst = held_out(grids, values, centres, pair_of(b), corner)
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
            if worst <= BETWEEN_LIMIT or stalled or 2 * count - 1 > CHARGE_LIMIT[len(b.axes)]:
                # A miss that a doubling does not shrink is a step no grid follows; it is kept and listed
                fits[b] = fit
            else:
                charge_counts[b] = 2 * count - 1
                again.append(b)
        pending = again

    tables = []
    for b in branches:
        fit = fits[b]
        grids = current_grids(b, corner, counts[b])
        charge_grid = charge_grids(b, corner, charge_counts[b])
        quality = {
            "coordinates": coordinate_names(b),
            "grid": counts[b],
            "held_out": history[b],
            "charge_grid": charge_counts[b],
            "charge_rounds": charge_history[b],
            "charge_residual": fit["residual"],
            "between_points": fit["between"],
            "ngspice_runs": runs[b],
        }
        tables.append(BranchTable(b, grids, currents[b], charge_grid, fit["charge"], fit["capacitance"],
                                  (0.0, corner.vdd), quality, fit["sides"]))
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
    """The arcs' branches and their tables as file entries; arcs is a list of (Arc, branches)."""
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
                "coordinates": coordinate_names(t.branch),
                "grids": [grid.tolist() for grid in t.grids],
                "current": {net: v.tolist() for net, v in t.current.items()},
                "charge_grids": [grid.tolist() for grid in t.charge_grids],
                "charge": {net: v.tolist() for net, v in t.charge.items()},
                "capacitance": {net: {e: v.tolist() for e, v in row.items()} for net, row in t.capacitance.items()},
                "rails": list(t.rails),
                "rail_capacitance": {net: sides_data(axes) for net, axes in (t.sides or {}).items()},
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
    """Returns the file's data, [(Arc, [(Branch, BranchTable)])] and the tables.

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
            grids = [np.asarray(grid, float) for grid in entry["grids"]]
            charge_grids = [np.asarray(grid, float) for grid in entry["charge_grids"]]
            if entry["coordinates"] != coordinate_names(branch):
                raise ValueError(f"coordinates {entry['coordinates']} for a branch over {coordinate_names(branch)}")

            def gridded(values, grids):
                array = np.asarray(values, float)
                shape = tuple(len(grid) for grid in grids)
                if len(grids) != len(branch.axes) or array.shape != shape:
                    raise ValueError(f"an array of shape {array.shape} on grids of shape {shape} "
                                     f"for {len(branch.axes)} axes")
                return array

            tables.append(BranchTable(
                branch, grids,
                {net: gridded(v, grids) for net, v in entry["current"].items()},
                charge_grids,
                {net: gridded(v, charge_grids) for net, v in entry["charge"].items()},
                {net: {e: gridded(v, charge_grids) for e, v in row.items()}
                 for net, row in entry["capacitance"].items()},
                tuple(float(rail) for rail in entry["rails"]),
                dict(entry["quality"]),
                {net: read_sides(axes) for net, axes in entry["rail_capacitance"].items()} or None,
            ))
        arcs = []
        for entry in data["arcs"]:
            arc = Arc(entry["related_pin"], entry["pin"], tuple(sorted(entry["when"].items())))
            arcs.append((arc, [(read_branch(b, devices), tables[int(b["table"])]) for b in entry["branches"]]))
        return data, arcs, tables
    except (KeyError, TypeError, ValueError, IndexError, AttributeError) as error:
        raise BranchError(f"{path}: malformed branch table file ({error})") from None
