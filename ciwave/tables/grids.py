import numpy as np
from scipy.interpolate import NdBSpline, make_interp_spline

DEGREE = 3

# Grid box of the architecture, as shares of VDD
GRID_LOW = -0.25
GRID_HIGH = 1.25

# The capacitances vary fastest next to the rails, so each interval either side
# of a rail line of a charge grid is halved this many times over
RAIL_GRADING = 2

# One-sided capacitances are taken this far either side of a rail
RAIL_OFFSET = 1e-5

# Span of u = v_a - v_b either side of zero, as a share of VDD
DIFFERENCE_SPAN = 1.5


class TableError(Exception):
    pass


# SPLINES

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


def spline(grids, values, rails):
    """Tensor-product cubic B-spline through gridded values, not-a-knot and broken at each axis's rails."""
    knots, coefficients = [], np.asarray(values, float)
    for position, (grid, lines) in enumerate(zip(grids, rails)):
        t, c = railed_along(grid, np.moveaxis(coefficients, position, 0), lines)
        knots.append(t)
        coefficients = np.moveaxis(c, 0, position)
    return NdBSpline(tuple(knots), coefficients, DEGREE)


def unit(axes, position):
    return tuple(1 if p == position else 0 for p in range(axes))


# GRIDS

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


def difference_axis(corner, count):
    """Grid of u from -1.5 VDD to 1.5 VDD, with u = 0 exactly on it."""
    if count % 2 == 0:
        raise TableError(f"a u grid of {count} points has no line at u = 0; the count must be odd")
    grid = np.linspace(-DIFFERENCE_SPAN * corner.vdd, DIFFERENCE_SPAN * corner.vdd, count)
    grid[count // 2] = 0.0
    return grid


def grid_points(grids):
    return np.stack(np.meshgrid(*grids, indexing="ij"), axis=-1)


def centres_of(grids):
    return [(grid[:-1] + grid[1:]) / 2 for grid in grids]


# COORDINATES

def to_nodes(points, pair):
    """Node volts from table coordinates, the coordinates on the last axis."""
    points = np.asarray(points, float)
    nodes = points.copy()
    if pair:
        a, b = pair
        nodes[..., a] = points[..., b] + points[..., a] / 2
        nodes[..., b] = points[..., b] - points[..., a] / 2
    return nodes


def to_table(nodes, pair):
    nodes = np.asarray(nodes, float)
    points = nodes.copy()
    if pair:
        a, b = pair
        points[..., a] = nodes[..., a] - nodes[..., b]
        points[..., b] = (nodes[..., a] + nodes[..., b]) / 2
    return points


def box(corner):
    return GRID_LOW * corner.vdd, GRID_HIGH * corner.vdd


def within(volts, corner):
    low, high = box(corner)
    margin = 1e-9 * (high - low)
    return (volts >= low - margin) & (volts <= high + margin)


def values_line(name, values):
    # nutmeg reads "values -0.45 -0.3375" as one difference, so each value has its own parentheses
    return f"compose {name} values " + " ".join(f"({value:.12g})" for value in values)


def sweep(start, step, count):
    # The stop is half a step past the last point, so that rounding in
    # ngspice's accumulated sweep neither drops nor adds a point.
    return f"{start:.12g} {start + (count - 0.5) * step:.12g} {step:.12g}"


def centre_sample_2d(index_1, index_2, count, seed):
    """A fixed draw of grid-cell centres, inside the grid, never on a grid line."""
    generator = np.random.default_rng(seed)
    cells = len(index_1) - 1, len(index_2) - 1
    chosen = generator.choice(cells[0] * cells[1], size=min(count, cells[0] * cells[1]), replace=False)
    rows, columns = np.divmod(np.sort(chosen), cells[1])
    return np.stack([(index_1[rows] + index_1[rows + 1]) / 2, (index_2[columns] + index_2[columns + 1]) / 2], axis=1)


def centre_sample(grids, count, seed, pair=None, corner=None):
    """A fixed draw of grid-cell centres in table coordinates; for a pair, of those inside the box."""
    centres = grid_points(centres_of(grids)).reshape(-1, len(grids))
    if pair:
        centres = centres[np.all(within(to_nodes(centres, pair), corner), axis=1)]
    generator = np.random.default_rng(seed)
    chosen = np.sort(generator.choice(len(centres), size=min(count, len(centres)), replace=False))
    return centres[chosen]


def integrated(volts, capacitance, anchor):
    """Charge with dQ/dv equal to the cubic spline of capacitance, zero at anchor."""
    antiderivative = make_interp_spline(volts, capacitance, k=3).antiderivative()
    return antiderivative(volts) - antiderivative(anchor)
