import numpy as np

from ..kernels import AXES, DEGREE, evaluate_many

BINS = 4096


class Bank:
    """Cubic B-spline tables of one to three axes, flattened so that compiled loops evaluate any of them.

    tables is a list of (knots, coefficients), knots one vector per axis and
    coefficients with one axis per knot vector and a last axis of quantities.
    A call gives values (m, Q) and slopes (m, 3, Q) of tables (m,) at points
    (m, 3), with Q the most quantities of any table; unused places are zero.
    """

    def __init__(self, tables):
        vectors, starts, offsets, blocks = [], [], [], []
        self.ranks = np.zeros(len(tables), np.int64)
        self.vectors = np.zeros((len(tables), AXES), np.int64)
        self.shapes = np.ones((len(tables), AXES), np.int64)
        self.quantities = np.zeros(len(tables), np.int64)
        start = offset = 0
        for n, (knots, coefficients) in enumerate(tables):
            knots = [np.asarray(t, float) for t in knots]
            coefficients = np.asarray(coefficients, float)
            if not 1 <= len(knots) <= AXES or coefficients.ndim != len(knots) + 1:
                raise ValueError(f"table {n}: coefficients of {coefficients.ndim} axes for {len(knots)} knot vectors "
                                 "and a quantity axis")
            for axis, t in enumerate(knots):
                if coefficients.shape[axis] != len(t) - DEGREE - 1 or coefficients.shape[axis] <= DEGREE:
                    raise ValueError(f"table {n}: axis {axis} has {coefficients.shape[axis]} coefficients for "
                                     f"{len(t)} knots, where a cubic needs four or more")
                if np.any(np.diff(t) < 0.0):
                    raise ValueError(f"table {n}: knots of axis {axis} are not in order")
                self.vectors[n, axis] = len(vectors)
                self.shapes[n, axis] = coefficients.shape[axis]
                vectors.append(t)
                starts.append(start)
                start += len(t)
            self.ranks[n] = len(knots)
            self.quantities[n] = coefficients.shape[-1]
            offsets.append(offset)
            blocks.append(coefficients.ravel())
            offset += coefficients.size
        self.knots = np.concatenate(vectors) if vectors else np.zeros(0)
        self.inverses = np.concatenate([inverses(t) for t in vectors]) if vectors else np.zeros((0, DEGREE))
        self.axes = np.zeros((len(vectors), 4), np.int64)
        self.scales = np.zeros((len(vectors), 2))
        found = []
        for n, (t, start) in enumerate(zip(vectors, starts)):
            origin, scale, lookup = bins(t)
            self.axes[n] = start, len(t), sum(len(b) for b in found), len(lookup)
            self.scales[n] = origin, scale
            found.append(lookup + start)
        self.bins = np.concatenate(found) if found else np.zeros(0, np.int64)
        self.offsets = np.array(offsets, np.int64)
        self.coefficients = np.concatenate(blocks) if blocks else np.zeros(0)
        self.width = int(self.quantities.max()) if tables else 0

    @classmethod
    def of(cls, groups):
        """A bank whose table n holds the NdBSplines of groups[n], which share their knots, as its quantities."""
        return cls([stacked(splines) for splines in groups])

    def arrays(self):
        """The flattened bank as the compiled kernels take it."""
        return (self.knots, self.inverses, self.bins, self.axes, self.scales, self.ranks, self.vectors, self.shapes,
                self.quantities, self.offsets, self.coefficients)

    def __call__(self, tables, points):
        tables = np.ascontiguousarray(tables, np.int64)
        points = np.asarray(points, float)
        if points.ndim != 2 or points.shape[1] > AXES or len(points) != len(tables):
            raise ValueError(f"points {points.shape} for {len(tables)} tables")
        if tables.size and not (0 <= tables.min() and tables.max() < len(self.ranks)):
            raise ValueError(f"table numbers {tables.min()} to {tables.max()} of a bank of {len(self.ranks)}")
        padded = np.zeros((len(points), AXES))
        padded[:, :points.shape[1]] = points
        values = np.zeros((len(points), self.width))
        slopes = np.zeros((len(points), AXES, self.width))
        evaluate_many(*self.arrays(), tables, padded, values, slopes)
        return values, slopes


def bins(knots):
    """Origin, bins per volt and the knot interval at each bin's lower edge, for bins no wider than the closest
    distinct knots and at most BINS of them."""
    low, high = DEGREE, len(knots) - DEGREE - 2
    origin, end = knots[low], knots[high + 1]
    steps = np.diff(knots[low:high + 2])
    closest = steps[steps > 0.0].min() if np.any(steps > 0.0) else end - origin
    count = int(min(BINS, max(1, np.ceil((end - origin) / closest))))
    scale = count / (end - origin) if end > origin else 0.0
    edges = origin + np.arange(count) / scale if scale else np.full(count, origin)
    return origin, scale, np.clip(np.searchsorted(knots, edges, side="right") - 1, low, high)


def inverses(knots):
    """1 / (knots[i + k] - knots[i]) at [i, k - 1] for k of 1 to DEGREE, zero where the knots coincide or end."""
    found = np.zeros((len(knots), DEGREE))
    for k in range(1, DEGREE + 1):
        span = knots[k:] - knots[:-k]
        found[:-k, k - 1] = np.divide(1.0, span, out=np.zeros_like(span), where=span > 0.0)
    return found


def stacked(splines):
    """Knots and coefficients (n..., Q) of NdBSplines with equal knots, one quantity each."""
    knots = splines[0].t
    for spline in splines[1:]:
        if len(spline.t) != len(knots) or any(not np.array_equal(a, b) for a, b in zip(spline.t, knots)):
            raise ValueError("splines with different knots cannot share a table")
    if any(degree != DEGREE for spline in splines for degree in np.atleast_1d(spline.k)):
        raise ValueError(f"tables are cubic B-splines, of degree {DEGREE} on every axis")
    return list(knots), np.stack([spline.c for spline in splines], axis=-1)
