import math

import numpy as np
import pytest

from ciwave import csm, nldm

VDD = 1.8


def cubic(a, b):
    return 0.3 + 0.7 * a - 0.2 * b + 0.05 * a * b + 0.11 * a**3 - 0.04 * b**3 + 0.02 * a**2 * b


def test_interpolant_off_grid_and_in_last_interval():
    index_1 = np.linspace(-0.45, 2.25, 9)
    index_2 = np.linspace(-0.45, 2.25, 11)
    values = cubic(index_1[:, None], index_2[None, :])
    corners = [values[0, 0], values[0, -1], values[-1, 0], values[-1, -1]]
    assert len(set(np.round(corners, 9))) == 4

    spline = csm.interpolant([index_1, index_2], values)
    points = np.array([
        [0.1234, 1.111],
        [2.2, 0.05],
        [1.0, 2.24],
        [2.249, 2.249],
    ])
    np.testing.assert_allclose(spline(points), cubic(points[:, 0], points[:, 1]), rtol=1e-10, atol=1e-12)
    slope_1 = 0.7 + 0.05 * points[:, 1] + 0.33 * points[:, 0] ** 2 + 0.04 * points[:, 0] * points[:, 1]
    np.testing.assert_allclose(spline(points, nu=(1, 0)), slope_1, rtol=1e-9)


def quadratic(a, b):
    return 0.3 + 0.7 * a - 0.2 * b + 0.05 * a * b + 0.1 * a**2 - 0.06 * b**2


def test_potential_recovers_a_conserved_charge():
    # Trapezoids integrate the linear slopes of a quadratic charge exactly
    index_1 = np.linspace(-0.45, 2.25, 13)
    index_2 = np.linspace(-0.45, 2.25, 19)
    a, b = np.meshgrid(index_1, index_2, indexing="ij")
    slope_1 = 0.7 + 0.05 * b + 0.2 * a
    slope_2 = -0.2 + 0.05 * a - 0.12 * b
    charge, residual = csm.potential([index_1, index_2], [slope_1, slope_2])
    np.testing.assert_allclose(charge, quadratic(a, b) - quadratic(index_1[0], index_2[0]), atol=1e-12)
    assert residual < 1e-12


def test_potential_of_a_cubic_charge_converges_with_the_grid():
    errors = []
    for count in (13, 25, 49):
        index = np.linspace(0.0, 1.8, count)
        a, b = np.meshgrid(index, index, indexing="ij")
        slope_1 = 0.7 + 0.05 * b + 0.33 * a**2 + 0.04 * a * b
        slope_2 = -0.2 + 0.05 * a - 0.12 * b**2 + 0.02 * a**2
        charge, _ = csm.potential([index, index], [slope_1, slope_2])
        errors.append(np.abs(charge - (cubic(a, b) - cubic(0.0, 0.0))).max())
    # Second order: each halving of the step takes the error down about four times
    assert errors[0] < 1e-2
    assert 3.5 < errors[0] / errors[1] < 4.5 and 3.5 < errors[1] / errors[2] < 4.5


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

    spline = csm.charge_interpolant([index, index], values, (0.0, 1.8))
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
    np.testing.assert_allclose(csm.charge_interpolant([index, index], values, ())(points),
                               csm.interpolant([index, index], values)(points), rtol=1e-12)


@pytest.mark.parametrize("index, message", [
    (np.linspace(-0.45, 2.25, 14), "no grid line at the rail"),
    (np.linspace(-0.45, 2.25, 7), "a piece needs 3"),
])
def test_charge_interpolant_refuses_grids_without_room_at_the_rails(index, message):
    values = np.zeros((len(index), len(index)))
    with pytest.raises(csm.TableError, match=message):
        csm.charge_interpolant([index, index], values, (0.0, 1.8))


@pytest.mark.parametrize("count, passes", [(25, True), (49, True), (33, False)])
def test_grid_has_lines_at_both_rails(count, passes):
    corner = type("Corner", (), {"vdd": 1.8})()
    if not passes:
        with pytest.raises(csm.TableError, match="divisible by 6"):
            csm.charge_axis(corner, count)
        return
    grid = csm.charge_axis(corner, count)
    assert 0.0 in grid and 1.8 in grid
    assert grid[0] == pytest.approx(-0.45) and grid[-1] == pytest.approx(2.25)


def test_potential_reports_a_field_with_curl():
    index = np.linspace(0.0, 1.8, 17)
    a, b = np.meshgrid(index, index, indexing="ij")
    _, residual = csm.potential([index, index], [b, -a])
    assert residual > 0.1


def linear_stage(resistance, capacitance, low=-0.25 * VDD, high=1.25 * VDD, count=13):
    """A stage whose current pulls the output to VDD - v_in through a resistor."""
    index = np.linspace(low, high, count)
    v_in, v_out = np.meshgrid(index, index, indexing="ij")
    current = (VDD - v_in - v_out) / resistance
    arc = csm.Arc("A", "Y")
    zero = np.zeros_like(current)
    capacitance_field = {"A": {"A": zero, "Y": zero}, "Y": {"A": zero, "Y": zero + capacitance}}
    return csm.Table(arc, index, index, current, capacitance_field, capacitance * v_out, zero)


def ramp_response(time, ramp, tau):
    """Output of v' = (VDD - v_in(t) - v) / tau from v = 0 with v_in falling from VDD over ramp."""
    early = VDD / ramp * (time - tau * (1 - np.exp(-time / tau)))
    at_end = VDD / ramp * (ramp - tau * (1 - math.exp(-ramp / tau)))
    late = VDD - (VDD - at_end) * np.exp(-(time - ramp) / tau)
    return np.where(time <= ramp, early, late)


def first_time(level, ramp, tau):
    grid = np.linspace(0, ramp + 20 * tau, 2_000_001)
    wave = ramp_response(grid, ramp, tau)
    k = np.argmax(wave >= level)
    return grid[k - 1] + (level - wave[k - 1]) / (wave[k] - wave[k - 1]) * (grid[k] - grid[k - 1])


LIMITS = nldm.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)


def test_arc_against_closed_form():
    resistance, capacitance, load = 10e3, 2e-15, 3e-15
    tau = resistance * (capacitance + load)
    slew = 6e-12
    ramp = slew / 0.6
    table = linear_stage(resistance, capacitance)
    characteriser = nldm.ArcCharacteriser(table, ["A", "Y"], np.zeros((2, 2)), VDD, LIMITS, "linear")
    delay, transition = characteriser.run([slew], [load], input_rising=False, output_rising=True)

    expected_delay = first_time(0.5 * VDD, ramp, tau) - ramp / 2
    expected_transition = first_time(0.8 * VDD, ramp, tau) - first_time(0.2 * VDD, ramp, tau)
    assert delay[0] == pytest.approx(expected_delay, rel=1e-3)
    assert transition[0] == pytest.approx(expected_transition, rel=1e-3)


def test_output_off_the_grid_fails():
    table = linear_stage(10e3, 2e-15, low=0.0, high=1.0)
    characteriser = nldm.ArcCharacteriser(table, ["A", "Y"], np.zeros((2, 2)), 1.0, LIMITS, "short grid")
    characteriser.vdd = VDD
    with pytest.raises(nldm.ArcError, match="left the table grid"):
        characteriser.run([10e-12], [1e-15], input_rising=False, output_rising=True)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_slowest_side_state(order):
    delays = [np.array([1.0, 5.0]), np.array([3.0, 2.0]), np.array([2.0, 4.0])]
    transitions = [np.array([10.0, 50.0]), np.array([30.0, 20.0]), np.array([20.0, 40.0])]
    cases = [(delays[k], transitions[k]) for k in order]
    delay, transition = nldm.slowest(cases)
    np.testing.assert_array_equal(delay, [3.0, 5.0])
    np.testing.assert_array_equal(transition, [30.0, 50.0])


def test_table_file_round_trip(tmp_path):
    table = linear_stage(10e3, 2e-15)
    table.quality = {"grid": 9}

    class Netlist:
        def wiring_matrix(self, nets):
            return np.array([[1e-16, -1e-16], [-1e-16, 1e-16]])

    corner = type("Corner", (), {"name": "tt", "process": "tt", "vdd": VDD, "temp": 25.0})()
    path = tmp_path / "inv__tt.json"
    csm.write_tables(path, "inv", corner, Netlist(), ["A", "Y"], [table])
    _, tables, nets, wiring = csm.read_tables(path)
    np.testing.assert_array_equal(tables[0].dc_current, table.dc_current)
    assert nets == ["A", "Y"] and wiring[0, 1] == -1e-16

    path.write_text('{"stages": [{"pin": "Y"}]}')
    with pytest.raises(csm.TableError, match="malformed"):
        csm.read_tables(path)
    with pytest.raises(csm.TableError, match="no table file"):
        csm.read_tables(tmp_path / "missing.json")


def held_out_case(inside_error, outside_error):
    """Linear current I = g v_in on a 2.7 V grid, with errors planted at one centre inside and one outside."""
    index = np.linspace(-0.45, 2.25, 9)
    slope = 1e-3
    current = slope * np.repeat(index[:, None], len(index), axis=1)
    centres = (index[:-1] + index[1:]) / 2
    simulated = slope * np.repeat(centres[:, None], len(centres), axis=1)
    simulated[4, 4] += inside_error * slope
    simulated[0, 0] += outside_error * (current.max() - current.min())
    return csm.held_out(index, current, (centres, centres, simulated), VDD)


@pytest.mark.parametrize("inside, outside, passed", [
    (0.49e-3, 0.0, True),
    (0.51e-3, 0.0, False),
    (0.0, 0.0049, True),
    (0.0, 0.0051, False),
])
def test_held_out_limits(inside, outside, passed):
    check = held_out_case(inside, outside)
    assert check["passed"] is passed
    assert check["referred_inside_v"] == pytest.approx(inside, abs=1e-9)
    assert check["outside_of_range"] == pytest.approx(outside, abs=1e-9)


def test_input_waveform_off_its_corners():
    table = linear_stage(10e3, 2e-15)
    times = np.array([[0.0, 10e-12, 30e-12, 60e-12], [0.0, 5e-12, 25e-12, 45e-12]])
    volts = np.array([[0.0, 0.3, 1.5, 1.8], [1.8, 1.0, 0.2, 0.0]])
    system = nldm.ArcSystem(csm.StageModel(table), ["A", "Y"], np.zeros((2, 2)), table.arc,
                            np.zeros(2), times, volts)
    t = np.array([4e-12, 20e-12, 50e-12, 70e-12, 35e-12, 2e-12])
    cases = np.array([0, 0, 0, 0, 1, 1])
    expected = [0.12, 0.9, 1.7, 1.8, 0.1, 1.48]
    np.testing.assert_allclose(system.input(t, cases), expected, rtol=1e-12)
def test_input_waveform_at_its_corners():
    table = linear_stage(10e3, 2e-15)
    times = np.array([[0.0, 10e-12, 30e-12, 60e-12, 65e-12]])
    volts = np.array([[1.8, 1.5, 1.0, 0.6, 0.0]])
    system = nldm.ArcSystem(csm.StageModel(table), ["A", "Y"], np.zeros((2, 2)), table.arc,
                            np.zeros(1), times, volts)
    t = times[0]
    np.testing.assert_allclose(system.input(t, np.zeros(len(t), dtype=int)), volts[0], rtol=1e-12)




# CHECK BETWEEN GRID POINTS

def test_centre_sample_is_fixed_and_off_the_grid_lines():
    index_1 = np.linspace(-0.45, 2.25, 13)
    index_2 = np.linspace(-0.45, 2.25, 25)
    first = csm.centre_sample(index_1, index_2, 40, 5)
    np.testing.assert_array_equal(first, csm.centre_sample(index_1, index_2, 40, 5))
    assert len({tuple(point) for point in first}) == 40
    for axis, index in ((0, index_1), (1, index_2)):
        assert np.abs(first[:, axis, None] - index[None, :]).min() > 0.4 * (index[1] - index[0])


@pytest.mark.parametrize("error, passes", [(0.0195, True), (0.0205, False)])
def test_between_points_limit(error, passes):
    table = linear_stage(10e3, 2e-15)
    # Every entry gets a range, the output capacitance one of 1 fF
    step = (table.index_2[None, :] > 1.0) * np.ones((len(table.index_1), 1))
    for pin, exc in (("Y", "A"), ("A", "A"), ("A", "Y")):
        table.capacitance[pin][exc] = 0.3e-15 + 0.1e-15 * step
    table.capacitance["Y"]["Y"] = table.capacitance["Y"]["Y"] + 1e-15 * step
    model = csm.StageModel(table)
    points = csm.centre_sample(table.index_1, table.index_2, 10, 1)
    simulated = csm.charge_slopes(model, table.arc, points)
    for sign in (1.0, -1.0):
        shifted = {pin: dict(row) for pin, row in simulated.items()}
        shifted["Y"]["Y"] = simulated["Y"]["Y"] + sign * error * 1e-15
        worst, _ = csm.between_points(table.capacitance, table.arc, model, points, shifted)
        assert worst["Y", "Y"] == pytest.approx(error, rel=1e-6)
        assert (worst["Y", "Y"] <= csm.BETWEEN_LIMIT) is passes


def test_between_points_refuses_a_capacitance_that_is_zero():
    table = linear_stage(10e3, 2e-15)
    model = csm.StageModel(table)
    points = csm.centre_sample(table.index_1, table.index_2, 4, 1)
    with pytest.raises(csm.TableError, match="Y/A is zero on the whole grid"):
        csm.between_points(table.capacitance, table.arc, model, points, csm.charge_slopes(model, table.arc, points))


def test_missing_ac_vector_fails():
    netlist = type("Netlist", (), {"ports": ["A", "Y"]})()
    arrays = {f"c_{pin}_{exc}": np.ones(3) for pin in "ay" for exc in "a"}
    with pytest.raises(csm.TableError, match="c_a_y missing"):
        csm.unpack_capacitance(arrays, netlist, csm.Arc("A", "Y"), 3, "test")


def test_graded_grid_halves_the_intervals_at_each_rail():
    corner = type("Corner", (), {"vdd": VDD})()
    base = csm.charge_axis(corner, 25)
    grid = csm.charge_grid(corner, 25)
    assert len(grid) == len(base) + 8 and {0.0, VDD} <= set(grid.tolist())
    step = base[1] - base[0]
    for rail in (0.0, VDD):
        for offset in (-step / 2, -step / 4, step / 4, step / 2):
            assert np.isclose(grid, rail + offset, rtol=0.0, atol=1e-12).any()
    assert np.all(np.diff(grid) > 0.0)


def test_interpolant_and_potential_on_a_graded_grid():
    corner = type("Corner", (), {"vdd": VDD})()
    grid = csm.charge_grid(corner, 13)
    values = cubic(grid[:, None], grid[None, :])
    corners = [values[0, 0], values[0, -1], values[-1, 0], values[-1, -1]]
    assert len(set(np.round(corners, 9))) == 4

    # Off the grid in both axes, inside the graded intervals and in the last interval
    points = np.array([[0.0123, 1.7891], [-0.0456, 2.2], [2.249, 0.0321], [1.1111, 2.249]])
    spline = csm.interpolant([grid, grid], values)
    np.testing.assert_allclose(spline(points), cubic(points[:, 0], points[:, 1]), rtol=1e-10, atol=1e-12)

    # The weighted fit recovers a conserved charge exactly, cells of every size alike
    a, b = np.meshgrid(grid, grid, indexing="ij")
    charge = quadratic(a, b)
    found, residual = csm.potential([grid, grid], [0.7 + 0.05 * b + 0.2 * a, -0.2 + 0.05 * a - 0.12 * b])
    np.testing.assert_allclose(found, charge - charge[0, 0], atol=1e-12)
    assert residual < 1e-12
    assert csm.conservation([grid, grid], found, [0.7 + 0.05 * b + 0.2 * a, -0.2 + 0.05 * a - 0.12 * b]) < 1e-12
