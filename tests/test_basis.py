import numpy as np
import pytest

from ciwave.tables.basis import Tensor, basis
from ciwave.tables.grids import spline

GRIDS = [np.linspace(0.0, 1.0, 9), np.unique(np.r_[np.linspace(-1.0, 1.0, 13), 0.01, 0.02]), np.linspace(0.0, 2.0, 7)]
RAILS = [(0.5,), (0.0,), (1.0,)]


@pytest.fixture(scope="module")
def tables():
    # Corner values all differ, so a swapped axis or a wrong corner shows
    generator = np.random.default_rng(4)
    values = [generator.normal(size=[len(grid) for grid in GRIDS]) for _ in range(3)]
    return [spline(GRIDS, v, RAILS) for v in values]


def points_off_grid(count, seed):
    generator = np.random.default_rng(seed)
    inner = np.stack([generator.uniform(grid[0], grid[-1], count) for grid in GRIDS], axis=1)
    last = np.array([[(grid[-2] + grid[-1]) / 2 for grid in GRIDS]])
    return np.concatenate([inner, last])


def test_tensor_matches_ndbspline_in_values_and_slopes(tables):
    points = points_off_grid(400, 5)
    values, slopes = Tensor.of(tables)(points)
    for q, table in enumerate(tables):
        span = float(np.ptp(table(points)))
        assert np.abs(values[:, q] - table(points)).max() <= 1e-12 * span
        for axis in range(3):
            order = tuple(int(a == axis) for a in range(3))
            reference = table(points, nu=order)
            assert np.abs(slopes[:, axis, q] - reference).max() <= 1e-12 * float(np.ptp(reference))


def test_basis_sums_to_one_and_slopes_to_zero():
    knots = np.r_[[0.0] * 4, 0.3, 0.5, 0.5, 0.5, 0.5, 0.8, [1.0] * 4]
    x = np.linspace(0.0, 1.0, 101)
    _, values, slopes = basis(knots, x)
    assert np.allclose(values.sum(axis=1), 1.0)
    assert np.allclose(slopes.sum(axis=1), 0.0, atol=1e-12)


def test_tensors_of_different_knots_fail(tables):
    other = spline([GRIDS[0], GRIDS[1], np.linspace(0.0, 2.0, 9)], np.zeros((9, 15, 9)), RAILS)
    with pytest.raises(ValueError, match="different knots"):
        Tensor.of([tables[0], other])
