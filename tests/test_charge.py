import numpy as np

from ciwave.tables.charge import conservation, potential
from ciwave.tables.grids import charge_grid, interpolant

VDD = 1.8


def cubic(a, b):
    return 0.3 + 0.7 * a - 0.2 * b + 0.05 * a * b + 0.11 * a**3 - 0.04 * b**3 + 0.02 * a**2 * b


def quadratic(a, b):
    return 0.3 + 0.7 * a - 0.2 * b + 0.05 * a * b + 0.1 * a**2 - 0.06 * b**2


def test_potential_recovers_a_conserved_charge():
    # Trapezoids integrate the linear slopes of a quadratic charge exactly
    index_1 = np.linspace(-0.45, 2.25, 13)
    index_2 = np.linspace(-0.45, 2.25, 19)
    a, b = np.meshgrid(index_1, index_2, indexing="ij")
    slope_1 = 0.7 + 0.05 * b + 0.2 * a
    slope_2 = -0.2 + 0.05 * a - 0.12 * b
    charge, residual = potential([index_1, index_2], [slope_1, slope_2])
    np.testing.assert_allclose(charge, quadratic(a, b) - quadratic(index_1[0], index_2[0]), atol=1e-12)
    assert residual < 1e-12


def test_potential_recovers_a_conserved_charge_on_three_axes():
    # Trapezoids integrate the linear slopes of a quadratic charge exactly
    grids = [np.linspace(-0.45, 2.25, n) for n in (7, 9, 13)]
    a, b, c = np.meshgrid(*grids, indexing="ij")
    charge = 0.3 * a - 0.2 * b + 0.1 * c + 0.05 * a * b - 0.07 * b * c + 0.1 * a**2 - 0.06 * c**2
    slopes = [0.3 + 0.05 * b + 0.2 * a, -0.2 + 0.05 * a - 0.07 * c, 0.1 - 0.07 * b - 0.12 * c]
    found, residual = potential(grids, slopes)
    np.testing.assert_allclose(found, charge - charge[0, 0, 0], atol=1e-12)
    assert residual < 1e-12


def test_potential_of_a_cubic_charge_converges_with_the_grid():
    errors = []
    for count in (13, 25, 49):
        index = np.linspace(0.0, 1.8, count)
        a, b = np.meshgrid(index, index, indexing="ij")
        slope_1 = 0.7 + 0.05 * b + 0.33 * a**2 + 0.04 * a * b
        slope_2 = -0.2 + 0.05 * a - 0.12 * b**2 + 0.02 * a**2
        charge, _ = potential([index, index], [slope_1, slope_2])
        errors.append(np.abs(charge - (cubic(a, b) - cubic(0.0, 0.0))).max())
    # Second order: each halving of the step takes the error down about four times
    assert errors[0] < 1e-2
    assert 3.5 < errors[0] / errors[1] < 4.5 and 3.5 < errors[1] / errors[2] < 4.5


def test_potential_reports_a_field_with_curl():
    index = np.linspace(0.0, 1.8, 17)
    a, b = np.meshgrid(index, index, indexing="ij")
    _, residual = potential([index, index], [b, -a])
    assert residual > 0.1


def test_potential_reports_a_field_with_curl_on_three_axes():
    grids = [np.linspace(0.0, VDD, 9)] * 3
    a, b, c = np.meshgrid(*grids, indexing="ij")
    _, residual = potential(grids, [b, -a, 0.0 * c + 1.0])
    assert residual > 0.1


def test_interpolant_and_potential_on_a_graded_grid():
    corner = type("Corner", (), {"vdd": VDD})()
    grid = charge_grid(corner, 13)
    values = cubic(grid[:, None], grid[None, :])
    corners = [values[0, 0], values[0, -1], values[-1, 0], values[-1, -1]]
    assert len(set(np.round(corners, 9))) == 4

    # Off the grid in both axes, inside the graded intervals and in the last interval
    points = np.array([[0.0123, 1.7891], [-0.0456, 2.2], [2.249, 0.0321], [1.1111, 2.249]])
    spline = interpolant([grid, grid], values)
    np.testing.assert_allclose(spline(points), cubic(points[:, 0], points[:, 1]), rtol=1e-10, atol=1e-12)

    # The weighted fit recovers a conserved charge exactly, cells of every size alike
    a, b = np.meshgrid(grid, grid, indexing="ij")
    charge = quadratic(a, b)
    found, residual = potential([grid, grid], [0.7 + 0.05 * b + 0.2 * a, -0.2 + 0.05 * a - 0.12 * b])
    np.testing.assert_allclose(found, charge - charge[0, 0], atol=1e-12)
    assert residual < 1e-12
    assert conservation([grid, grid], found, [0.7 + 0.05 * b + 0.2 * a, -0.2 + 0.05 * a - 0.12 * b]) < 1e-12
