import json
import math
import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import sparse
from scipy.interpolate import NdBSpline, make_interp_spline
from scipy.sparse.linalg import cg

from . import kits, spice

FREQUENCY = 1e6
DEGREE = 3

# Slope of a charge table against AC between grid points, as a share of that capacitance's range
BETWEEN_LIMIT = 0.02

# Grid and held-out limits of the architecture
GRID_LOW = -0.25
GRID_HIGH = 1.25
FIRST_COUNT = 33
COUNT_LIMIT = 257

# Charge grids of N points with N - 1 divisible by 6 have lines at 0 and VDD
CHARGE_FIRST_COUNT = 25
CHARGE_COUNT_LIMIT = 193
CENTRES = 256
CENTRE_SEED = 1

# The capacitances vary fastest next to the rails, so each interval either side
# of a rail line of a charge grid is halved this many times over
RAIL_GRADING = 2

# One-sided capacitances are taken this far either side of a rail
RAIL_OFFSET = 1e-5
REFERRED_LIMIT = 0.5e-3
OUTSIDE_LIMIT = 0.005


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Arc:
    input: str
    output: str
    side: tuple = ()

    @property
    def name(self):
        levels = "".join(f"_{pin}{level}" for pin, level in self.side)
        return f"{self.input}-{self.output}{levels}"


@dataclass
class Table:
    arc: Arc
    index_1: np.ndarray
    index_2: np.ndarray
    dc_current: np.ndarray
    capacitance: dict
    output_charge: np.ndarray
    miller_charge: np.ndarray
    quality: dict = field(default_factory=dict)
    rails: tuple = ()
    charge_index_1: np.ndarray = None
    charge_index_2: np.ndarray = None
    sides: dict = None

    def __post_init__(self):
        # Charges share the current grid unless they have their own
        if self.charge_index_1 is None:
            self.charge_index_1, self.charge_index_2 = self.index_1, self.index_2


# SPLINES

# Conjugate gradients solve the normal equations of a charge potential, because
# SuperLU takes minutes on a 49-point three-axis grid where they take seconds
SOLVER_TOLERANCE = 1e-13
SOLVER_ITERATIONS = 20000

def interpolant(grids, values):
    """Tensor-product cubic B-spline through gridded values, not-a-knot on every axis."""
    knots, coefficients = [], np.asarray(values, float)
    for position, grid in enumerate(grids):
        spline = make_interp_spline(grid, np.moveaxis(coefficients, position, 0), k=DEGREE, axis=0)
        knots.append(spline.t)
        coefficients = np.moveaxis(spline.c, 0, position)
    return NdBSpline(tuple(knots), coefficients, DEGREE)


def railed_along(points, values, rails):
    """Cubic pieces along axis 0 between the rails, joined into one B-spline.

    Each rail is a grid point and a knot of full multiplicity, where both
    pieces take the grid value, so the spline is continuous and its slope
    may step. A piece of three points, as a 13-point grid leaves between a
    rail and the grid's end, is a quadratic raised to a cubic. Returns the
    knots and the coefficients.
    """
    breaks = [0] + rail_positions(points, rails) + [len(points) - 1]
    knots, coefficients = [], []
    for start, stop in zip(breaks, breaks[1:]):
        if stop - start == 2:
            piece = make_interp_spline(points[start:stop + 1], values[start:stop + 1], k=2, axis=0)
            low, middle, high = piece.c
            t = np.array([points[start]] * 4 + [points[stop]] * 4)
            c = np.stack([low, (low + 2 * middle) / 3, (2 * middle + high) / 3, high])
        elif stop - start >= DEGREE:
            piece = make_interp_spline(points[start:stop + 1], values[start:stop + 1], k=DEGREE, axis=0)
            t, c = piece.t, piece.c
        else:
            raise TableError(f"{stop - start + 1} grid points between rails, a piece needs 3")
        knots.append(t if not knots else t[DEGREE + 1:])
        coefficients.append(c)
    return np.concatenate(knots), np.concatenate(coefficients, axis=0)


def charge_interpolant(grids, values, rails):
    """Tensor-product cubic B-spline through gridded charges, broken at the rails on every axis."""
    knots, coefficients = [], np.asarray(values, float)
    for position, grid in enumerate(grids):
        t, c = railed_along(grid, np.moveaxis(coefficients, position, 0), rails)
        knots.append(t)
        coefficients = np.moveaxis(c, 0, position)
    return NdBSpline(tuple(knots), coefficients, DEGREE)


def rail_positions(points, rails):
    """Grid positions of the rails inside the grid; a rail off the grid lines is an error."""
    positions = []
    for rail in rails:
        if points[0] < rail < points[-1]:
            hit = np.flatnonzero(np.isclose(points, rail, rtol=0.0, atol=1e-9 * (points[-1] - points[0])))
            if not hit.size:
                raise TableError(f"no grid line at the rail {rail:g} V")
            positions.append(int(hit[0]))
    return positions


def trapezoids(points, slope, sides):
    """Trapezoid integrals of slope along axis 0, with one-sided values at the rails.

    A junction capacitance steps at zero bias, and the AC value on the rail
    may be either side's or their mean. sides maps the grid position of each
    rail to the values measured just below and just above it, and each
    interval next to the rail takes its own side's value there.
    """
    start, stop = slope[:-1].copy(), slope[1:].copy()
    for position, (below, above) in sides.items():
        if not 0 < position < len(points) - 1:
            raise TableError(f"rail at grid position {position} is not inside the grid")
        stop[position - 1] = below
        start[position] = above
    return np.diff(points).reshape((-1,) + (1,) * (slope.ndim - 1)) * (start + stop) / 2


def difference_system(grids, slopes, sides=None):
    """Equations of a charge Q on an N-axis grid with dQ/dv_a = slopes[a].

    Each grid interval along each axis gives one equation, the difference of
    Q across it against the trapezoid of the slope, one-sided at the rails
    that sides[a] gives for axis a ({position: (below, above)} over the other
    axes, as csm.trapezoids). A last row anchors Q at the first grid corner.
    Returns the matrix, the target scaled by the field's largest value, and
    that scale.
    """
    shape = tuple(len(grid) for grid in grids)
    size = math.prod(shape)
    sides = sides or [{}] * len(grids)
    scale = max(float(np.abs(slope).max()) for slope in slopes)
    if not np.isfinite(scale) or scale == 0.0:
        raise TableError("capacitance field is zero or not finite")
    number = np.arange(size).reshape(shape)

    blocks, targets = [], []
    for position, (grid, slope) in enumerate(zip(grids, slopes)):
        integral = trapezoids(grid, np.moveaxis(slope, position, 0), sides[position])
        moved = np.moveaxis(number, position, 0)
        low, high = moved[:-1].ravel(), moved[1:].ravel()
        rows = np.repeat(np.arange(low.size), 2)
        columns = np.stack([high, low], axis=1).ravel()
        values = np.tile([1.0, -1.0], low.size)
        blocks.append(sparse.csr_matrix((values, (rows, columns)), shape=(low.size, size)))
        targets.append(integral.ravel())
    blocks.append(sparse.csr_matrix(([1.0], ([0], [0])), shape=(1, size)))
    return sparse.vstack(blocks).tocsr(), np.concatenate(targets + [[0.0]]) / scale, scale


def dual_widths(grid):
    """Width of the cell of the dual grid around each grid point, half an interval at each end."""
    widths = np.empty_like(np.asarray(grid, float))
    widths[1:-1] = (grid[2:] - grid[:-2]) / 2
    widths[0] = (grid[1] - grid[0]) / 2
    widths[-1] = (grid[-1] - grid[-2]) / 2
    return widths


def equation_weights(grids):
    """Weights of the equations of difference_system, so that each counts as a slope over its dual face.

    Unweighted, whatever fails to close around a loop of cells lands in the
    smallest cells, as a slope error of the miss over their width, and a grid
    graded next to a line then fits worse than a uniform one.
    """
    weights = []
    for position, grid in enumerate(grids):
        factors = [1 / np.diff(grid)] + [dual_widths(g) for p, g in enumerate(grids) if p != position]
        face = np.ones(())
        for axis, factor in enumerate(factors):
            shape = [1] * len(factors)
            shape[axis] = -1
            face = face * factor.reshape(shape)
        weights.append(np.sqrt(face).ravel())
    weights = np.concatenate(weights)
    return np.concatenate([weights / np.median(weights), [1.0]])


def potential(grids, slopes, sides=None):
    """Weighted least-squares charge Q with dQ/dv_a = slopes[a], anchored at zero at the first grid corner.

    Returns Q and the unweighted residual relative to the norm of the integrals.
    """
    system, target, scale = difference_system(grids, slopes, sides)
    shape = tuple(len(grid) for grid in grids)
    weights = equation_weights(grids)
    weighted = sparse.diags(weights) @ system

    solution, info = cg((weighted.T @ weighted).tocsr(), weighted.T @ (weights * target),
                        rtol=SOLVER_TOLERANCE, maxiter=SOLVER_ITERATIONS)
    if info != 0:
        raise TableError(f"charge potential on a {'x'.join(map(str, shape))} grid did not converge "
                          f"in {SOLVER_ITERATIONS} iterations")
    residual = system @ solution - target
    relative = float(np.linalg.norm(residual[:-1]) / np.linalg.norm(target[:-1]))
    return solution.reshape(shape) * scale, relative


def conservation(grids, charge, slopes, sides=None):
    """Residual of a given charge table against the field, relative to the norm of the integrals.

    Unlike potential(), this judges whatever charge was written, however it was fitted.
    """
    system, target, scale = difference_system(grids, slopes, sides)
    charge = np.asarray(charge, float)
    if charge.shape != tuple(len(grid) for grid in grids):
        raise TableError(f"charge of shape {charge.shape} on grids of {[len(grid) for grid in grids]} points")
    residual = system @ (charge.ravel() / scale) - target
    return float(np.linalg.norm(residual[:-1]) / np.linalg.norm(target[:-1]))


# DECKS

def source_name(pin):
    return f"v_{pin.lower()}"


def stage_fields(netlist, arc, corner, title):
    levels = {}
    for pin in netlist.ports:
        if pin in ("VPWR", "VPB"):
            levels[pin] = corner.vdd
        elif pin in ("VGND", "VNB"):
            levels[pin] = 0.0
    for pin, level in arc.side:
        levels[pin] = level * corner.vdd
    for pin in (arc.input, arc.output):
        levels[pin] = 0.0
    missing = [pin for pin in netlist.ports if pin not in levels]
    if missing:
        raise TableError(f"{netlist.name} {arc.name}: no level for pins {missing}")
    sources = "\n".join(
        f"{source_name(pin)} {pin} 0 dc {levels[pin]:.9g} ac 0" for pin in netlist.ports
    )
    return {
        "title": title,
        "models": kits.fet_models(corner.process),
        "temp": f"{corner.temp:g}",
        "stage": netlist.devices_subckt("stage"),
        "ports": " ".join(netlist.ports),
        "sources": sources,
        "input_source": source_name(arc.input),
        "output_source": source_name(arc.output),
    }


def axis(corner, count):
    return np.linspace(GRID_LOW * corner.vdd, GRID_HIGH * corner.vdd, count)


def charge_axis(corner, count):
    """Charge grid from GRID_LOW to GRID_HIGH times VDD, with 0 and VDD exactly on it."""
    if (count - 1) % 6:
        raise TableError(f"a grid of {count} points has no lines at 0 and VDD; N - 1 must be divisible by 6")
    grid = np.linspace(GRID_LOW * corner.vdd, GRID_HIGH * corner.vdd, count)
    grid[(count - 1) // 6] = 0.0
    grid[5 * (count - 1) // 6] = corner.vdd
    return grid


def graded(grid, rails, levels=RAIL_GRADING):
    """grid with the intervals either side of each rail line halved levels times over."""
    extra = []
    for position in rail_positions(grid, rails):
        for side in (-1, 1):
            if 0 <= position + side < len(grid):
                width = grid[position + side] - grid[position]
                extra += [grid[position] + width / 2**level for level in range(1, levels + 1)]
    return np.unique(np.concatenate([grid, extra]))


def charge_grid(corner, count):
    """Charge grid of count points with lines at 0 and VDD, graded next to them."""
    return graded(charge_axis(corner, count), (0.0, corner.vdd))


def values_line(name, values):
    # nutmeg reads "values -0.45 -0.3375" as one difference, so each value has its own parentheses
    return f"compose {name} values " + " ".join(f"({value:.12g})" for value in values)


def sweep(start, step, count):
    # The stop is half a step past the last point, so that rounding in
    # ngspice's accumulated sweep neither drops nor adds a point.
    return f"{start:.12g} {start + (count - 0.5) * step:.12g} {step:.12g}"


def internal_vector(net):
    return f"v(x1.{net.lower()})"


def dc_job(netlist, arc, corner, count, label, internal=()):
    grid = axis(corner, count)
    step = grid[1] - grid[0]
    fields = stage_fields(netlist, arc, corner, f"dc_current {label}")
    fields.update(
        output_sweep=sweep(grid[0], step, count),
        input_sweep=sweep(grid[0], step, count),
        output_centres=sweep(grid[0] + step / 2, step, count - 1),
        input_centres=sweep(grid[0] + step / 2, step, count - 1),
        vectors=" ".join([f"i({source_name(arc.output)}) v({arc.input}) v({arc.output})"]
                         + [internal_vector(net) for net in internal]),
    )
    deck = spice.template("dc_sweep.sp").substitute(fields)
    return spice.Job(label, deck, ("dc.raw", "centres.raw"))


def excitations(netlist, arc, indent):
    """Control lines that force the input and then the output with 1 V AC and record every pin's current."""
    lines = []
    for exc in (arc.input, arc.output):
        for pin in (arc.input, arc.output):
            lines.append(f"{indent}alter {source_name(pin)} ac = {1 if pin == exc else 0}")
        lines.append(f"{indent}ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        for pin in netlist.ports:
            lines.append(f"{indent}let c_{pin.lower()}_{exc.lower()}[k] = imag(i({source_name(pin)}))")
        lines.append(f"{indent}destroy all")
    return lines


def capacitance_names(netlist, arc):
    return [f"c_{pin.lower()}_{exc.lower()}" for exc in (arc.input, arc.output) for pin in netlist.ports]


def ac_job(netlist, arc, corner, grid, label):
    """AC at every point of grid x grid, v_in outermost."""
    fields = stage_fields(netlist, arc, corner, f"capacitance {label}")
    names = capacitance_names(netlist, arc)
    lines = [values_line("grid", grid), "let i = 0", f"while i < {len(grid)}",
             f"  alter {source_name(arc.input)} dc = grid[i]", "  let j = 0", f"  while j < {len(grid)}",
             f"    alter {source_name(arc.output)} dc = grid[j]"]
    lines += excitations(netlist, arc, "    ")
    lines += ["    let k = k + 1", "    let j = j + 1", "  end", "  let i = i + 1", "end"]
    fields.update(
        count=len(grid) ** 2,
        allocate="\n".join(f"let {name} = vector(points)" for name in names),
        points="\n".join(lines),
        vectors=" ".join(names),
    )
    deck = spice.template("ac_points.sp").substitute(fields)
    return spice.Job(label, deck, ("ac.raw",))


def ac_points_job(netlist, arc, corner, points, label):
    """AC at a list of (v_in, v_out) points, for the check between grid points."""
    fields = stage_fields(netlist, arc, corner, f"capacitance between grid points {label}")
    names = capacitance_names(netlist, arc)
    lines = []
    for v_in, v_out in points:
        lines.append(f"alter {source_name(arc.input)} dc = {v_in:.12g}")
        lines.append(f"alter {source_name(arc.output)} dc = {v_out:.12g}")
        lines += excitations(netlist, arc, "")
        lines.append("let k = k + 1")
    fields.update(
        count=len(points),
        allocate="\n".join(f"let {name} = vector(points)" for name in names),
        points="\n".join(lines),
        vectors=" ".join(names),
    )
    deck = spice.template("ac_points.sp").substitute(fields)
    return spice.Job(label, deck, ("ac.raw",))


def unpack_capacitance(arrays, netlist, arc, count, label):
    """Capacitance matrix rows {pin: {excited pin: values}} from an AC run of count points."""
    capacitance = {}
    for exc in (arc.input, arc.output):
        for pin in netlist.ports:
            name = f"c_{pin.lower()}_{exc.lower()}"
            if name not in arrays or arrays[name].size != count:
                raise TableError(f"{label}: AC result {name} missing or short")
            values = -arrays[name].real / (2 * math.pi * FREQUENCY)
            if not np.all(np.isfinite(values)):
                raise TableError(f"{label}: AC result {name} is not finite")
            capacitance.setdefault(pin, {})[exc] = values
    return capacitance


# CHECK BETWEEN GRID POINTS

@dataclass
class ChargeModel:
    output_charge: object
    miller_charge: object


def centre_sample(index_1, index_2, count, seed):
    """A fixed draw of grid-cell centres, inside the grid, never on a grid line."""
    generator = np.random.default_rng(seed)
    cells = len(index_1) - 1, len(index_2) - 1
    chosen = generator.choice(cells[0] * cells[1], size=min(count, cells[0] * cells[1]), replace=False)
    rows, columns = np.divmod(np.sort(chosen), cells[1])
    return np.stack([(index_1[rows] + index_1[rows + 1]) / 2, (index_2[columns] + index_2[columns + 1]) / 2], axis=1)


def rail_points(grid, rails):
    """Points just below and just above each rail line of both axes, every grid point along it."""
    points = []
    for position in rail_positions(grid, rails):
        for offset in (-RAIL_OFFSET, RAIL_OFFSET):
            line = np.full_like(grid, grid[position] + offset)
            points.append(np.stack([line, grid], axis=1))
            points.append(np.stack([grid, line], axis=1))
    return np.concatenate(points)


def rail_sides(grid, rails, values):
    """From values at rail_points, the one-sided values of each axis: {position: (below, above)} twice."""
    count = len(grid)
    sides_1, sides_2 = {}, {}
    blocks = iter(values.reshape(-1, count))
    for position in rail_positions(grid, rails):
        below_1, below_2, above_1, above_2 = next(blocks), next(blocks), next(blocks), next(blocks)
        sides_1[position] = (below_1, above_1)
        sides_2[position] = (below_2, above_2)
    return sides_1, sides_2


def charge_slopes(model, arc, points):
    """The capacitances that the charge tables give: {pin: {excited pin: values}} at points."""
    slopes = {}
    for pin, charge in ((arc.output, model.output_charge), (arc.input, model.miller_charge)):
        slopes[pin] = {arc.input: charge(points, nu=(1, 0)), arc.output: charge(points, nu=(0, 1))}
    return slopes


def between_points(capacitance, arc, model, points, simulated):
    """Each charge table's slope against simulated capacitances, as a share of that capacitance's range.

    The range is taken over the grid values of that entry, or
    their largest magnitude where the entry is constant.
    Returns {(pin, excited pin): worst share} and the share at every point.
    """
    slopes = charge_slopes(model, arc, points)
    worst, shares = {}, {}
    for pin in (arc.output, arc.input):
        for exc in (arc.input, arc.output):
            grid = capacitance[pin][exc]
            span = float(grid.max() - grid.min()) or float(np.abs(grid).max())
            if not span > 0.0:
                raise TableError(f"{arc.name}: capacitance {pin}/{exc} is zero on the whole grid")
            share = np.abs(slopes[pin][exc] - simulated[pin][exc]) / span
            shares[pin, exc] = share
            worst[pin, exc] = float(share.max())
    return worst, shares


# TABULATION

def unpack_dc(arrays, arc, count, label):
    current = arrays[f"i({source_name(arc.output)})"]
    v_in = arrays[f"v({arc.input.lower()})"]
    v_out = arrays[f"v({arc.output.lower()})"]
    if current.size != count * count:
        raise TableError(f"{label}: DC sweep gave {current.size} points, expected {count * count}")
    if not np.all(np.isfinite(current)):
        raise TableError(f"{label}: DC sweep has non-finite currents")
    shape = (count, count)
    return v_in.reshape(shape)[:, 0], v_out.reshape(shape)[0, :], current.reshape(shape)


def held_out(index, current, centres, vdd):
    """Errors of the current interpolant at the grid cell centres, simulated apart."""
    spline = interpolant([index, index], current)
    c_in, c_out, simulated = centres
    points = np.stack(np.meshgrid(c_in, c_out, indexing="ij"), axis=-1).reshape(-1, 2)
    error = np.abs(spline(points) - simulated.ravel())
    slope = np.abs(spline(points, nu=(1, 0)))
    inside = np.all((points >= 0.0) & (points <= vdd), axis=1)
    span = float(current.max() - current.min())
    with np.errstate(divide="ignore"):
        referred = np.where(slope > 0, error / slope, np.inf)
    worst_inside = float(referred[inside].max()) if inside.any() else 0.0
    worst_outside = float(error[~inside].max() / span) if (~inside).any() else 0.0
    return {
        "referred_inside_v": worst_inside,
        "outside_of_range": worst_outside,
        "passed": worst_inside < REFERRED_LIMIT and worst_outside < OUTSIDE_LIMIT,
    }


@dataclass(frozen=True, eq=False)
class Request:
    netlist: object
    arc: Arc
    corner: object
    label: str
    charges: bool = True
    internal: tuple = ()


def tabulate(requests, executor=None):
    """Tables for a list of requests, one stage and arc each, refined together round by round."""
    requests = list(requests)
    counts = {r: FIRST_COUNT for r in requests}
    runs = {r: 0 for r in requests}
    history = {r: [] for r in requests}
    finished = {}
    pending = list(requests)

    while pending:
        jobs = [dc_job(r.netlist, r.arc, r.corner, counts[r], f"{r.label} {r.arc.name} grid {counts[r]}",
                       r.internal)
                for r in pending]
        results = spice.run_all(jobs, executor)
        again = []
        for r, job, result in zip(pending, jobs, results):
            runs[r] += 1
            count = counts[r]
            v_in, v_out, current = unpack_dc(result.arrays["dc.raw"], r.arc, count, job.label)
            centres = unpack_dc(result.arrays["centres.raw"], r.arc, count - 1, job.label)

            check = held_out(v_in, current, centres, r.corner.vdd)
            check["count"] = count
            history[r].append(check)
            if check["passed"]:
                internal = {net: result.arrays["centres.raw"][internal_vector(net)].reshape(count - 1, count - 1)
                            for net in r.internal}
                finished[r] = (v_in, v_out, current, centres + (internal,))
            elif 2 * count - 1 > COUNT_LIMIT:
                raise TableError(
                    f"{r.label} {r.arc.name}: held-out error still {check['referred_inside_v'] * 1e3:.3g} mV "
                    f"referred and {check['outside_of_range'] * 100:.3g}% outside at {count} points"
                )
            else:
                counts[r] = 2 * count - 1
                again.append(r)
        pending = again

    # CAPACITANCE
    charge_counts = {r: CHARGE_FIRST_COUNT for r in requests}
    charge_history = {r: [] for r in requests}
    charges = {}
    pending = [r for r in requests if r.charges]
    while pending:
        jobs = []
        for r in pending:
            count = charge_counts[r]
            grid = charge_grid(r.corner, count)
            label = f"{r.label} {r.arc.name} ac {count}"
            jobs.append(ac_job(r.netlist, r.arc, r.corner, grid, label))
            jobs.append(ac_points_job(r.netlist, r.arc, r.corner, centre_sample(grid, grid, CENTRES, CENTRE_SEED),
                                      f"{label} centres"))
            jobs.append(ac_points_job(r.netlist, r.arc, r.corner, rail_points(grid, (0.0, r.corner.vdd)),
                                      f"{label} rails"))
        results = spice.run_all(jobs, executor)
        again = []
        for number, r in enumerate(pending):
            runs[r] += 3
            count = charge_counts[r]
            grid = charge_grid(r.corner, count)
            fitted = charge_tables(r, grid, *results[3 * number:3 * number + 3], jobs[3 * number].label)
            worst = max(fitted["between"].values())
            charge_history[r].append({"count": count, "between_points": worst})
            if worst <= BETWEEN_LIMIT:
                charges[r] = fitted
            elif 2 * count - 1 > CHARGE_COUNT_LIMIT:
                raise TableError(f"{r.label} {r.arc.name}: a charge slope still misses AC between grid points "
                                 f"by {100 * worst:.3g}% of its range at {count} points")
            else:
                charge_counts[r] = 2 * count - 1
                again.append(r)
        pending = again

    tables = []
    for r in requests:
        v_in, v_out, current, centres = finished[r]
        if not r.charges:
            # A stacked stage has no conserved charges of its own; its branches carry them
            quality = {"grid": counts[r], "ngspice_runs": runs[r], "held_out": history[r]}
            table = Table(r.arc, v_in, v_out, current, {}, None, None, quality)
            table.centres = centres
            tables.append(table)
            continue
        fitted = charges[r]
        quality = {
            "grid": counts[r],
            "charge_grid": charge_counts[r],
            "ngspice_runs": runs[r],
            "held_out": history[r],
            "output_charge_residual": fitted["output_residual"],
            "miller_charge_residual": fitted["miller_residual"],
            "between_points": {f"{pin}/{exc}": share for (pin, exc), share in fitted["between"].items()},
            "charge_rounds": charge_history[r],
        }
        grid = charge_grid(r.corner, charge_counts[r])
        tables.append(Table(r.arc, v_in, v_out, current, fitted["capacitance"], fitted["output_charge"],
                            fitted["miller_charge"], quality, (0.0, r.corner.vdd), grid, grid.copy(), fitted["sides"]))
    return tables


def charge_tables(request, grid, grid_result, centre_result, rail_result, label):
    """Capacitance field, charges and their check between grid points from one AC round."""
    arc, count = request.arc, len(grid)
    flat = unpack_capacitance(grid_result.arrays["ac.raw"], request.netlist, arc, count * count, label)
    capacitance = {pin: {exc: values.reshape(count, count) for exc, values in row.items()}
                   for pin, row in flat.items()}
    rails = (0.0, request.corner.vdd)
    on_rails = unpack_capacitance(rail_result.arrays["ac.raw"], request.netlist, arc,
                                  len(rail_points(grid, rails)), label)

    sides = {}
    for pin in (arc.output, arc.input):
        sides_1, _ = rail_sides(grid, rails, on_rails[pin][arc.input])
        _, sides_2 = rail_sides(grid, rails, on_rails[pin][arc.output])
        sides[pin] = [sides_1, sides_2]

    def charge(pin):
        return potential([grid, grid], [capacitance[pin][arc.input], capacitance[pin][arc.output]], sides[pin])

    output_charge, output_residual = charge(arc.output)
    miller_charge, miller_residual = charge(arc.input)
    model = ChargeModel(charge_interpolant([grid, grid], output_charge, rails),
                        charge_interpolant([grid, grid], miller_charge, rails))
    points = centre_sample(grid, grid, CENTRES, CENTRE_SEED)
    simulated = unpack_capacitance(centre_result.arrays["ac.raw"], request.netlist, arc, len(points), label)
    between, _ = between_points(capacitance, arc, model, points, simulated)
    return {
        "capacitance": capacitance, "output_charge": output_charge, "miller_charge": miller_charge,
        "output_residual": output_residual, "miller_residual": miller_residual, "between": between,
        "sides": sides,
    }


# TABLE FILES

def table_path(build, library, cell, corner):
    return Path(build) / "csm" / library / f"{cell}__{corner}.json"


def write_tables(path, cell, corner, netlist, nets, tables, extra=None):
    """One file per cell and corner; extra adds entries such as the branches of stacked stages."""
    extra = extra or {}
    data = {
        "cell": cell,
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "units": {"voltage": "V", "current": "A", "charge": "C", "capacitance": "F"},
        "wiring_capacitance": {"nets": nets, "values": netlist.wiring_matrix(nets).tolist()},
        "stages": [
            {
                "related_pin": t.arc.input,
                "pin": t.arc.output,
                "when": {pin: level for pin, level in t.arc.side},
                "index_1": t.index_1.tolist(),
                "index_2": t.index_2.tolist(),
                "dc_current": t.dc_current.tolist(),
                "quality": t.quality,
                **({} if t.output_charge is None else {
                    "output_charge": t.output_charge.tolist(),
                    "miller_charge": t.miller_charge.tolist(),
                    "capacitance": {pin: {exc: v.tolist() for exc, v in row.items()}
                                    for pin, row in t.capacitance.items()},
                    "rails": list(t.rails),
                    "charge_index_1": t.charge_index_1.tolist(),
                    "charge_index_2": t.charge_index_2.tolist(),
                    "rail_capacitance": {pin: sides_data(axes) for pin, axes in (t.sides or {}).items()},
                }),
            }
            for t in tables
        ],
        **extra,
    }
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_suffix(".tmp")
    scratch.write_text(json.dumps(data))
    os.replace(scratch, path)


def sides_data(axes):
    """One-sided rail capacitances, [{position: (below, above)} per axis], as file entries."""
    return [{str(position): [np.asarray(below).tolist(), np.asarray(above).tolist()]
             for position, (below, above) in sides.items()} for sides in axes]


def read_sides(entries):
    return [{int(position): (np.asarray(below, float), np.asarray(above, float))
             for position, (below, above) in sides.items()} for sides in entries]


def read_tables(path):
    path = Path(path)
    if not path.exists():
        raise TableError(f"no table file {path}")
    try:
        data = json.loads(path.read_text())
        tables = []
        for stage in data["stages"]:
            arc = Arc(stage["related_pin"], stage["pin"], tuple(sorted(stage["when"].items())))
            index_1 = np.asarray(stage["index_1"], float)
            index_2 = np.asarray(stage["index_2"], float)
            current = np.asarray(stage["dc_current"], float)
            if "output_charge" not in stage:
                tables.append(Table(arc, index_1, index_2, current, {}, None, None, stage["quality"]))
                continue
            tables.append(Table(
                arc, index_1, index_2, current,
                {pin: {exc: np.asarray(v, float) for exc, v in row.items()}
                 for pin, row in stage["capacitance"].items()},
                np.asarray(stage["output_charge"], float),
                np.asarray(stage["miller_charge"], float),
                stage["quality"],
                tuple(float(rail) for rail in stage["rails"]),
                np.asarray(stage["charge_index_1"], float),
                np.asarray(stage["charge_index_2"], float),
                {pin: read_sides(axes) for pin, axes in stage["rail_capacitance"].items()} or None,
            ))
        wiring = data["wiring_capacitance"]
        return data, tables, wiring["nets"], np.asarray(wiring["values"], float)
    except (KeyError, TypeError, ValueError) as error:
        raise TableError(f"{path}: malformed table file ({error})") from None


# MODEL

class StageModel:
    """Current and charges of one stage as functions of (v_in, v_out)."""

    def __init__(self, table):
        self.table = table
        self.low = np.array([table.index_1[0], table.index_2[0]])
        self.high = np.array([table.index_1[-1], table.index_2[-1]])
        self.current = interpolant([table.index_1, table.index_2], table.dc_current)
        charge_grids = [table.charge_index_1, table.charge_index_2]
        self.output_charge = charge_interpolant(charge_grids, table.output_charge, table.rails)
        self.miller_charge = charge_interpolant(charge_grids, table.miller_charge, table.rails)
