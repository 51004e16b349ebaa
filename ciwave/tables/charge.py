import math

import numpy as np
from scipy import sparse
from scipy.sparse.linalg import cg

from .grids import TableError

# Conjugate gradients solve the normal equations of a charge potential, because
# SuperLU takes minutes on a 49-point three-axis grid where they take seconds
SOLVER_TOLERANCE = 1e-13
SOLVER_ITERATIONS = 20000


# POTENTIAL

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
    axes, as trapezoids). A last row anchors Q at the first grid corner.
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


# TABLE FILES

def sides_data(axes):
    """One-sided rail capacitances, [{position: (below, above)} per axis], as file entries."""
    return [{str(position): [np.asarray(below).tolist(), np.asarray(above).tolist()]
             for position, (below, above) in sides.items()} for sides in axes]


def read_sides(entries):
    return [{int(position): (np.asarray(below, float), np.asarray(above, float))
             for position, (below, above) in sides.items()} for sides in entries]
