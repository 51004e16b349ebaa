import numpy as np
import pytest

from ciwave import kits
from ciwave.tables.grids import (TableError, centre_sample_2d, charge_axis, charge_grid, charge_interpolant,
                                 interpolant)

VDD = 1.8
TT = kits.Corner("tt_025C_1v80", "tt", VDD, 25.0)


def cubic(a, b):
    return 0.3 + 0.7 * a - 0.2 * b + 0.05 * a * b + 0.11 * a**3 - 0.04 * b**3 + 0.02 * a**2 * b


def test_interpolant_off_grid_and_in_last_interval():
    index_1 = np.linspace(-0.45, 2.25, 9)
    index_2 = np.linspace(-0.45, 2.25, 11)
    values = cubic(index_1[:, None], index_2[None, :])
    corners = [values[0, 0], values[0, -1], values[-1, 0], values[-1, -1]]
    assert len(set(np.round(corners, 9))) == 4

    spline = interpolant([index_1, index_2], values)
    points = np.array([
        [0.1234, 1.111],
        [2.2, 0.05],
        [1.0, 2.24],
        [2.249, 2.249],
    ])
    np.testing.assert_allclose(spline(points), cubic(points[:, 0], points[:, 1]), rtol=1e-10, atol=1e-12)
    slope_1 = 0.7 + 0.05 * points[:, 1] + 0.33 * points[:, 0] ** 2 + 0.04 * points[:, 0] * points[:, 1]
    np.testing.assert_allclose(spline(points, nu=(1, 0)), slope_1, rtol=1e-9)


def three_axis_cubic(a, b, c):
    return 0.3 + 0.7 * a - 0.2 * b + 0.1 * c + 0.05 * a * b * c + 0.11 * a**3 - 0.04 * b**3 + 0.02 * c**2 * a


def test_three_axis_interpolant_off_grid_and_in_last_interval():
    grids = [np.linspace(-0.45, 2.25, n) for n in (7, 9, 11)]
    values = three_axis_cubic(*np.meshgrid(*grids, indexing="ij"))
    assert len({round(values[i, j, k], 9) for i in (0, -1) for j in (0, -1) for k in (0, -1)}) == 8

    spline = interpolant(grids, values)
    points = np.array([
        [0.1234, 1.111, -0.3],
        [2.2, 0.05, 2.249],
        [-0.44, 2.24, 0.77],
        [2.249, 2.249, 2.249],
    ])
    np.testing.assert_allclose(spline(points), three_axis_cubic(*points.T), rtol=1e-10, atol=1e-12)
    a, b, c = points.T
    np.testing.assert_allclose(spline(points, nu=(0, 0, 1)), 0.1 + 0.05 * a * b + 0.04 * c * a, rtol=1e-9)


def kinked(a, b):
    """A charge whose slopes step at the rails 0 and 1.8 on both axes, with four unequal corners."""
    def ramp(v):
        return 0.2 * v + 0.5 * np.maximum(v, 0.0) - 0.3 * np.maximum(v - 1.8, 0.0) + 0.04 * v**3
    return ramp(a) + 0.6 * ramp(b) + 0.03 * a * b


def test_charge_interpolant_keeps_the_slope_steps_at_the_rails():
    index = np.linspace(-0.45, 2.25, 25)
    a, b = np.meshgrid(index, index, indexing="ij")
    values = kinked(a, b)
    assert len({round(values[i, j], 9) for i in (0, -1) for j in (0, -1)}) == 4

    spline = charge_interpolant([index, index], values, (0.0, 1.8))
    points = np.array([
        [0.1234, 1.111],
        [-0.3, 2.2],
        [2.24, -0.44],
        [2.249, 2.249],
        [1.79, 0.01],
    ])
    np.testing.assert_allclose(spline(points), kinked(points[:, 0], points[:, 1]), rtol=1e-12, atol=1e-12)

    # Slopes just either side of each rail
    for rail, step in ((0.0, 0.5), (1.8, -0.3)):
        below = spline(np.array([[rail - 1e-9, 0.7]]), nu=(1, 0))[0]
        above = spline(np.array([[rail + 1e-9, 0.7]]), nu=(1, 0))[0]
        assert above - below == pytest.approx(step, abs=1e-6)


def test_charge_interpolant_without_rails_is_the_plain_one():
    index = np.linspace(-0.45, 2.25, 13)
    values = cubic(index[:, None], index[None, :])
    points = np.array([[0.3, 1.9], [2.2, -0.4]])
    np.testing.assert_allclose(charge_interpolant([index, index], values, ())(points),
                               interpolant([index, index], values)(points), rtol=1e-12)


@pytest.mark.parametrize("index, message", [
    (np.linspace(-0.45, 2.25, 14), "no grid line at the rail"),
    (np.linspace(-0.45, 2.25, 7), "a piece needs 3"),
])
def test_charge_interpolant_refuses_grids_without_room_at_the_rails(index, message):
    values = np.zeros((len(index), len(index)))
    with pytest.raises(TableError, match=message):
        charge_interpolant([index, index], values, (0.0, 1.8))


def test_thirteen_point_charge_grid_keeps_the_rail_steps():
    # Quadratic outside the rails, cubic between them, continuous with slope steps at 0 and VDD
    def kinked(v):
        return 0.2 * v + 0.5 * np.maximum(v, 0.0) ** 2 - 0.3 * np.maximum(v - VDD, 0.0) + 0.04 * np.clip(v, 0, VDD) ** 3

    grid = charge_axis(TT, 13)
    spline = charge_interpolant([grid], kinked(grid), (0.0, VDD))
    points = np.array([[-0.44], [-0.1], [0.3], [1.79], [1.81], [2.24]])
    np.testing.assert_allclose(spline(points), kinked(points[:, 0]), atol=1e-12)
    below, above = spline(np.array([[VDD - 1e-9], [VDD + 1e-9]]), nu=(1,))
    assert above - below == pytest.approx(-0.3 - 0.12 * VDD**2, abs=1e-6)


@pytest.mark.parametrize("count, passes", [(25, True), (49, True), (33, False)])
def test_grid_has_lines_at_both_rails(count, passes):
    corner = type("Corner", (), {"vdd": 1.8})()
    if not passes:
        with pytest.raises(TableError, match="divisible by 6"):
            charge_axis(corner, count)
        return
    grid = charge_axis(corner, count)
    assert 0.0 in grid and 1.8 in grid
    assert grid[0] == pytest.approx(-0.45) and grid[-1] == pytest.approx(2.25)


def test_graded_grid_halves_the_intervals_at_each_rail():
    corner = type("Corner", (), {"vdd": VDD})()
    base = charge_axis(corner, 25)
    grid = charge_grid(corner, 25)
    assert len(grid) == len(base) + 8 and {0.0, VDD} <= set(grid.tolist())
    step = base[1] - base[0]
    for rail in (0.0, VDD):
        for offset in (-step / 2, -step / 4, step / 4, step / 2):
            assert np.isclose(grid, rail + offset, rtol=0.0, atol=1e-12).any()
    assert np.all(np.diff(grid) > 0.0)


def test_centre_sample_is_fixed_and_off_the_grid_lines():
    index_1 = np.linspace(-0.45, 2.25, 13)
    index_2 = np.linspace(-0.45, 2.25, 25)
    first = centre_sample_2d(index_1, index_2, 40, 5)
    np.testing.assert_array_equal(first, centre_sample_2d(index_1, index_2, 40, 5))
    assert len({tuple(point) for point in first}) == 40
    for axis, index in ((0, index_1), (1, index_2)):
        assert np.abs(first[:, axis, None] - index[None, :]).min() > 0.4 * (index[1] - index[0])
