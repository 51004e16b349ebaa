import itertools
import math

import numpy as np
import pytest

from ciwave import nldm
from ciwave.tables import stage
from ciwave.tables.grids import centre_sample_2d

VDD = 1.8


def linear_stage(resistance, capacitance, low=-0.25 * VDD, high=1.25 * VDD, count=13):
    """A stage whose current pulls the output to VDD - v_in through a resistor."""
    index = np.linspace(low, high, count)
    v_in, v_out = np.meshgrid(index, index, indexing="ij")
    current = (VDD - v_in - v_out) / resistance
    arc = stage.Arc("A", "Y")
    zero = np.zeros_like(current)
    capacitance_field = {"A": {"A": zero, "Y": zero}, "Y": {"A": zero, "Y": zero + capacitance}}
    return stage.Table(arc, index, index, current, capacitance_field, capacitance * v_out, zero)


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


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_slowest_side_state(order):
    # Case 0 adds up to the most, though case 1 is slower by 2 s at the first point
    delays = [np.array([1.0, 5.5]), np.array([3.0, 2.0]), np.array([2.0, 4.0])]
    pick, gap = nldm.slowest([delays[k] for k in order])
    assert order[pick] == 0
    assert gap == 2.0


def test_slowest_of_one_case_has_no_gap():
    assert nldm.slowest([np.array([1.0, 2.0])]) == (0, 0.0)


def test_input_waveform_off_its_corners():
    table = linear_stage(10e3, 2e-15)
    times = np.array([[0.0, 10e-12, 30e-12, 60e-12], [0.0, 5e-12, 25e-12, 45e-12]])
    volts = np.array([[0.0, 0.3, 1.5, 1.8], [1.8, 1.0, 0.2, 0.0]])
    system = nldm.ArcSystem(stage.StageModel(table), ["A", "Y"], np.zeros((2, 2)), table.arc,
                            np.zeros(2), times, volts)
    t = np.array([4e-12, 20e-12, 50e-12, 70e-12, 35e-12, 2e-12])
    cases = np.array([0, 0, 0, 0, 1, 1])
    expected = [0.12, 0.9, 1.7, 1.8, 0.1, 1.48]
    np.testing.assert_allclose(system.input(t, cases), expected, rtol=1e-12)


def test_input_waveform_at_its_corners():
    table = linear_stage(10e3, 2e-15)
    times = np.array([[0.0, 10e-12, 30e-12, 60e-12, 65e-12]])
    volts = np.array([[1.8, 1.5, 1.0, 0.6, 0.0]])
    system = nldm.ArcSystem(stage.StageModel(table), ["A", "Y"], np.zeros((2, 2)), table.arc,
                            np.zeros(1), times, volts)
    t = times[0]
    np.testing.assert_allclose(system.input(t, np.zeros(len(t), dtype=int)), volts[0], rtol=1e-12)


def test_table_file_round_trip(tmp_path):
    table = linear_stage(10e3, 2e-15)
    table.quality = {"grid": 9}

    class Netlist:
        def wiring_matrix(self, nets):
            return np.array([[1e-16, -1e-16], [-1e-16, 1e-16]])

    corner = type("Corner", (), {"name": "tt", "process": "tt", "vdd": VDD, "temp": 25.0})()
    path = tmp_path / "inv__tt.json"
    stage.write_tables(path, "inv", corner, Netlist(), ["A", "Y"], [table])
    _, tables, nets, wiring = stage.read_tables(path)
    np.testing.assert_array_equal(tables[0].dc_current, table.dc_current)
    assert nets == ["A", "Y"] and wiring[0, 1] == -1e-16

    path.write_text('{"stages": [{"pin": "Y"}]}')
    with pytest.raises(stage.TableError, match="malformed"):
        stage.read_tables(path)
    with pytest.raises(stage.TableError, match="no table file"):
        stage.read_tables(tmp_path / "missing.json")


def held_out_case(inside_error, outside_error):
    """Linear current I = g v_in on a 2.7 V grid, with errors planted at one centre inside and one outside."""
    index = np.linspace(-0.45, 2.25, 9)
    slope = 1e-3
    current = slope * np.repeat(index[:, None], len(index), axis=1)
    centres = (index[:-1] + index[1:]) / 2
    simulated = slope * np.repeat(centres[:, None], len(centres), axis=1)
    simulated[4, 4] += inside_error * slope
    simulated[0, 0] += outside_error * (current.max() - current.min())
    return stage.held_out(index, current, (centres, centres, simulated), VDD)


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


@pytest.mark.parametrize("error, passes", [(0.0195, True), (0.0205, False)])
def test_between_points_limit(error, passes):
    table = linear_stage(10e3, 2e-15)
    # Every entry gets a range, the output capacitance one of 1 fF
    step = (table.index_2[None, :] > 1.0) * np.ones((len(table.index_1), 1))
    for pin, exc in (("Y", "A"), ("A", "A"), ("A", "Y")):
        table.capacitance[pin][exc] = 0.3e-15 + 0.1e-15 * step
    table.capacitance["Y"]["Y"] = table.capacitance["Y"]["Y"] + 1e-15 * step
    model = stage.StageModel(table)
    points = centre_sample_2d(table.index_1, table.index_2, 10, 1)
    simulated = stage.charge_slopes(model, table.arc, points)
    for sign in (1.0, -1.0):
        shifted = {pin: dict(row) for pin, row in simulated.items()}
        shifted["Y"]["Y"] = simulated["Y"]["Y"] + sign * error * 1e-15
        worst, _ = stage.between_points(table.capacitance, table.arc, model, points, shifted)
        assert worst["Y", "Y"] == pytest.approx(error, rel=1e-6)
        assert (worst["Y", "Y"] <= stage.BETWEEN_LIMIT) is passes


def test_between_points_refuses_a_capacitance_that_is_zero():
    table = linear_stage(10e3, 2e-15)
    model = stage.StageModel(table)
    points = centre_sample_2d(table.index_1, table.index_2, 4, 1)
    with pytest.raises(stage.TableError, match="Y/A is zero on the whole grid"):
        stage.between_points(table.capacitance, table.arc, model, points, stage.charge_slopes(model, table.arc, points))


def test_missing_ac_vector_fails():
    netlist = type("Netlist", (), {"ports": ["A", "Y"]})()
    arrays = {f"c_{pin}_{exc}": np.ones(3) for pin in "ay" for exc in "a"}
    with pytest.raises(stage.TableError, match="c_a_y missing"):
        stage.unpack_capacitance(arrays, netlist, stage.Arc("A", "Y"), 3, "test")
