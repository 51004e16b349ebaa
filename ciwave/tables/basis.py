import numpy as np

DEGREE = 3


def locate(knots, x, degree=DEGREE):
    """Knot interval of each x, clipped to the spline's first and last, as NdBSpline extrapolates."""
    count = len(knots) - degree - 1
    return np.clip(np.searchsorted(knots, x, side="right") - 1, degree, count - 1)


def padded(knots):
    """Knot vectors of several axes as rows of one array, each padded with its last knot."""
    width = max(len(t) for t in knots)
    return np.stack([np.pad(np.asarray(t, float), (0, width - len(t)), mode="edge") for t in knots])


def basis_of_axes(knots, x, degree=DEGREE, rows_of_knots=None):
    """First index, values and slopes of the nonzero basis functions of several axes at once.

    knots is a list of knot vectors, one per axis, and x is (m, axes).
    Returns first (m, axes) and values and slopes (m, axes, degree + 1),
    by Cox-de Boor's recursion, whose last but one stage gives the slopes.
    """
    x = np.asarray(x, float)
    m, axes = x.shape
    padded_knots = padded(knots) if rows_of_knots is None else rows_of_knots
    interval = np.stack([locate(t, x[:, a], degree) for a, t in enumerate(knots)], axis=1)
    rows = np.arange(axes)[None, :]

    def knot(offset):
        return padded_knots[rows, interval + offset]

    result = np.zeros((m, axes, degree + 1))
    result[..., 0] = 1.0
    left = np.zeros((m, axes, degree + 1))
    right = np.zeros((m, axes, degree + 1))
    lower = None
    for j in range(1, degree + 1):
        if j == degree:
            lower = result[..., :degree].copy()
        left[..., j] = x - knot(1 - j)
        right[..., j] = knot(j) - x
        saved = np.zeros((m, axes))
        for r in range(j):
            span = right[..., r + 1] + left[..., j - r]
            share = np.divide(result[..., r], span, out=np.zeros((m, axes)), where=span != 0.0)
            result[..., r] = saved + right[..., r + 1] * share
            saved = left[..., j - r] * share
        result[..., j] = saved

    # Slopes from the basis of one degree less: d/dx N_k = degree (N_k-1 / (t_k+p - t_k) - N_k / (t_k+p+1 - t_k+1))
    slopes = np.zeros((m, axes, degree + 1))
    for r in range(degree + 1):
        first = interval - degree + r
        if r > 0:
            span = padded_knots[rows, first + degree] - padded_knots[rows, first]
            slopes[..., r] += np.divide(lower[..., r - 1], span, out=np.zeros((m, axes)), where=span != 0.0)
        if r < degree:
            span = padded_knots[rows, first + degree + 1] - padded_knots[rows, first + 1]
            slopes[..., r] -= np.divide(lower[..., r], span, out=np.zeros((m, axes)), where=span != 0.0)
    return interval - degree, result, degree * slopes


def basis(knots, x, degree=DEGREE):
    """First index, values and slopes of the nonzero basis functions of one knot vector at x, each (m, degree + 1)."""
    first, values, slopes = basis_of_axes([knots], np.asarray(x, float)[:, None], degree)
    return first[:, 0], values[:, 0], slopes[:, 0]


class Tensor:
    """Tensor-product cubic B-splines sharing knots, evaluated for every quantity at once.

    coefficients has one axis per knot vector and a last axis of quantities.
    A call gives values (m, Q) and slopes (m, axes, Q) at points (m, axes).
    """

    def __init__(self, knots, coefficients):
        self.knots = [np.asarray(t, float) for t in knots]
        self.rows_of_knots = padded(self.knots)
        self.coefficients = np.asarray(coefficients, float)
        if self.coefficients.ndim != len(self.knots) + 1:
            raise ValueError(f"coefficients of {self.coefficients.ndim} axes for {len(self.knots)} knot vectors "
                             "and a quantity axis")
        for axis, t in enumerate(self.knots):
            if self.coefficients.shape[axis] != len(t) - DEGREE - 1:
                raise ValueError(f"axis {axis} has {self.coefficients.shape[axis]} coefficients for "
                                 f"{len(t)} knots")

    @classmethod
    def of(cls, splines):
        """One Tensor from NdBSplines with equal knots."""
        knots = splines[0].t
        for spline in splines[1:]:
            if len(spline.t) != len(knots) or any(not np.array_equal(a, b) for a, b in zip(spline.t, knots)):
                raise ValueError("splines with different knots cannot share a Tensor")
        return cls(knots, np.stack([spline.c for spline in splines], axis=-1))

    def __call__(self, points):
        points = np.asarray(points, float)
        axes = len(self.knots)
        first, weights, slopes = basis_of_axes(self.knots, points, rows_of_knots=self.rows_of_knots)
        found = [(first[:, a], weights[:, a], slopes[:, a]) for a in range(axes)]
        offsets = np.arange(DEGREE + 1)
        index = []
        for a, (first, _, _) in enumerate(found):
            shape = [len(points)] + [1] * axes
            shape[1 + a] = DEGREE + 1
            index.append((first[:, None] + offsets).reshape(shape))
        partial = {None: self.coefficients[tuple(index)]}

        # Contract the last axis first; each partial sum carries at most one slope
        for a in reversed(range(axes)):
            _, weights, slopes = found[a]
            contracted = {}
            for state, block in partial.items():
                shape = (len(points),) + (1,) * (block.ndim - 3) + (DEGREE + 1, 1)
                moved = block.swapaxes(-1, -2)
                contracted[state] = (moved @ weights.reshape(shape))[..., 0]
                if state is None:
                    contracted[a] = (moved @ slopes.reshape(shape))[..., 0]
            partial = contracted
        return partial[None], np.stack([partial[a] for a in range(axes)], axis=1)
