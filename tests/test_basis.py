import numpy as np
import pytest

from ciwave.tables.basis import Bank
from ciwave.tables.grids import interpolant, spline

GRIDS = [np.linspace(0.0, 1.0, 9), np.unique(np.r_[np.linspace(-1.0, 1.0, 13), 0.01, 0.02]), np.linspace(0.0, 2.0, 7)]
RAILS = [(0.5,), (0.0,), (1.0,)]


@pytest.fixture(scope="module")
def tables():
    # Corner values all differ, so a swapped axis or a wrong corner shows
    generator = np.random.default_rng(4)
    values = [generator.normal(size=[len(grid) for grid in GRIDS]) for _ in range(3)]
    return [spline(GRIDS, v, RAILS) for v in values]


def points_off_grid(count, seed, grids=GRIDS):
    generator = np.random.default_rng(seed)
    inner = np.stack([generator.uniform(grid[0], grid[-1], count) for grid in grids], axis=1)
    last = np.array([[(grid[-2] + grid[-1]) / 2 for grid in grids]])
    return np.concatenate([inner, last])


def assert_matches(bank, table, spline_, points, quantity=0):
    values, slopes = bank(np.full(len(points), table), points)
    reference = spline_(points)
    assert np.abs(values[:, quantity] - reference).max() <= 1e-12 * float(np.ptp(reference))
    for axis in range(points.shape[1]):
        order = tuple(int(a == axis) for a in range(points.shape[1]))
        reference = spline_(points, nu=order)
        assert np.abs(slopes[:, axis, quantity] - reference).max() <= 1e-12 * float(np.ptp(reference))


def test_bank_matches_ndbspline_in_values_and_slopes(tables):
    bank = Bank.of([tables])
    points = points_off_grid(400, 5)
    for quantity, table in enumerate(tables):
        assert_matches(bank, 0, table, points, quantity)


def test_bank_mixes_tables_of_every_rank(tables):
    generator = np.random.default_rng(6)
    line = interpolant(GRIDS[:1], generator.normal(size=len(GRIDS[0])))
    plane = interpolant(GRIDS[1:], generator.normal(size=[len(grid) for grid in GRIDS[1:]]))
    bank = Bank.of([[plane], tables, [line]])
    assert_matches(bank, 0, plane, points_off_grid(200, 7, GRIDS[1:]))
    assert_matches(bank, 1, tables[2], points_off_grid(200, 8), 2)
    assert_matches(bank, 2, line, points_off_grid(200, 9, GRIDS[:1]))

    # Rows of different tables in one call, each on its table's first axes
    points = points_off_grid(3, 10)
    rows = points.copy()
    rows[2, :2] = points[2, 1:]
    values, _ = bank(np.array([2, 1, 0, 1]), rows)
    assert values[0, 0] == pytest.approx(float(line(points[:1, :1])[0]), abs=1e-12)
    assert values[2, 0] == pytest.approx(float(plane(points[2:3, 1:])[0]), abs=1e-12)
    assert values[3, 1] == pytest.approx(float(tables[1](points[3:4])[0]), abs=1e-12)


def test_bank_extrapolates_as_ndbspline(tables):
    points = 3.0 * points_off_grid(100, 11) - 1.0
    assert_matches(Bank.of([tables]), 0, tables[0], points)


def test_basis_sums_to_one_and_slopes_to_zero():
    knots = np.r_[[0.0] * 4, 0.3, 0.5, 0.5, 0.5, 0.5, 0.8, [1.0] * 4]
    bank = Bank([([knots], np.ones((len(knots) - 4, 1)))])
    x = np.linspace(0.0, 1.0, 101)[:, None]
    values, slopes = bank(np.zeros(len(x), int), x)
    assert np.allclose(values[:, 0], 1.0)
    assert np.allclose(slopes[:, 0, 0], 0.0, atol=1e-12)


def test_tables_of_different_knots_fail(tables):
    other = spline([GRIDS[0], GRIDS[1], np.linspace(0.0, 2.0, 9)], np.zeros((9, 15, 9)), RAILS)
    with pytest.raises(ValueError, match="different knots"):
        Bank.of([[tables[0], other]])


def test_garbled_tables_and_calls_fail(tables):
    knots, coefficients = [np.asarray(t) for t in tables[0].t], tables[0].c[..., None]
    with pytest.raises(ValueError, match=r"axis 1 has \d+ coefficients for \d+ knots"):
        Bank([(knots, coefficients[:, :-1])])
    with pytest.raises(ValueError, match="where a cubic needs four or more"):
        Bank([([np.r_[[0.0] * 4, [1.0] * 3]], np.zeros((3, 1)))])
    with pytest.raises(ValueError, match="not in order"):
        Bank([([knots[0][::-1], knots[1], knots[2]], coefficients)])
    bank = Bank.of([tables])
    with pytest.raises(ValueError, match="table numbers 0 to 1 of a bank of 1"):
        bank(np.array([0, 1]), np.zeros((2, 3)))
