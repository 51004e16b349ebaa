import numpy as np
import pytest

from ciwave import devices
from ciwave.engine import simulate
from ciwave.tables.grids import charge_interpolant, interpolant

VDD = 1.0
GRID = np.linspace(-0.25, 1.25, 13)
RAILS = (0.0, VDD)
SWING = 1.0
START, RAMP = 5e-12, 1e-12
LOAD = 4e-15

# Gains and offsets of the two inverting stages, so that m falls from 0.9 V to 0.1 V and y rises from 0.02 V to
# 0.98 V
GAIN_1, OFFSET_1 = -0.8, 0.9
GAIN_2, OFFSET_2 = -1.2, 1.1


def linear_stage(input, output, gain, offset, conductance, capacitance):
    """A transconductance stage, I = -G (v_out - k v_in - b) into its output, with charge C v_out there."""
    v_in, v_out = np.meshgrid(GRID, GRID, indexing="ij")
    current = interpolant([GRID, GRID], -conductance * (v_out - gain * v_in - offset))
    output_charge = charge_interpolant([GRID, GRID], capacitance * v_out, RAILS)
    miller_charge = charge_interpolant([GRID, GRID], 0.0 * v_in, RAILS)
    return devices.StageElement(input, output, current, output_charge, miller_charge)


def chain_parts(*stages):
    return devices.Parts(instances=[], conductances=[], junctions={}, wiring_nets=[], wiring=np.zeros((0, 0)),
                         stages=list(stages))


def ramp_response(s, tau_1, tau_2=None):
    """Response to a unit ramp at s = 0 of one first-order section, or of two in cascade."""
    s = np.maximum(s, 0.0)
    if tau_2 is None:
        return s - tau_1 * -np.expm1(-s / tau_1)
    return s - (tau_1**2 * -np.expm1(-s / tau_1) - tau_2**2 * -np.expm1(-s / tau_2)) / (tau_1 - tau_2)


def closed_form(t, tau_1, tau_2):
    """Volts of m and y, their levels with the input low plus the ramp's response as the difference of two unit
    ramps."""
    slope = SWING / RAMP
    m = GAIN_1 * slope * (ramp_response(t - START, tau_1) - ramp_response(t - START - RAMP, tau_1))
    y = GAIN_1 * GAIN_2 * slope * (ramp_response(t - START, tau_1, tau_2)
                                   - ramp_response(t - START - RAMP, tau_1, tau_2))
    return OFFSET_1 + m, GAIN_2 * OFFSET_1 + OFFSET_2 + y


def chain_run(tau_1, tau_2):
    """Times and volts of y and m at the accepted points, stage 2's tau including the load."""
    conductance_1, conductance_2 = 1e-4, 5e-4
    parts = chain_parts(linear_stage("a", "m", GAIN_1, OFFSET_1, conductance_1, tau_1 * conductance_1),
                        linear_stage("m", "y", GAIN_2, OFFSET_2, conductance_2, tau_2 * conductance_2 - LOAD))
    times = np.array([[START, START + RAMP]])
    system = devices.StageSystem(parts, ["y", "m"], "a", times, [[0.0, SWING]], {}, LOAD)
    m_0, y_0 = closed_form(np.zeros(1), tau_1, tau_2)
    t_stop = START + RAMP + 10 * max(tau_1, tau_2)

    result = simulate(system, [[y_0[0], m_0[0]]], t_stop, breakpoints=times)

    t, x = result.accepted(0)
    assert t[-1] == t_stop
    return t, x


# CHAIN OF TWO STAGES

def test_two_linear_stages_match_the_two_pole_response():
    t, x = chain_run(20e-12, 50e-12)
    m, y = closed_form(t, 20e-12, 50e-12)

    assert len(t) > 30
    assert np.abs(x[:, 1] - m).max() < 1e-3 * SWING
    assert np.abs(x[:, 0] - y).max() < 1e-3 * SWING
    assert x[-1, 0] == pytest.approx(GAIN_2 * (GAIN_1 * SWING + OFFSET_1) + OFFSET_2, abs=1e-3 * SWING)

    # Either time constant doubled misses by far more than the tolerance
    for wrong in (closed_form(t, 40e-12, 50e-12), closed_form(t, 20e-12, 100e-12)):
        assert np.abs(x[:, 0] - wrong[1]).max() > 50e-3 * SWING


@pytest.mark.parametrize("tau_1, tau_2", [(15e-12, 60e-12), (60e-12, 15e-12)])
def test_either_stage_may_be_the_slower(tau_1, tau_2):
    t, x = chain_run(tau_1, tau_2)
    m, y = closed_form(t, tau_1, tau_2)

    assert np.abs(x[:, 1] - m).max() < 1e-3 * SWING
    assert np.abs(x[:, 0] - y).max() < 1e-3 * SWING


# STAMP

CURRENT_GRID = np.linspace(-0.3, 1.3, 9)


def bent_stage(input="m", output="y"):
    """A stage whose current and charges bend in both axes, so that no two corners of a cell agree."""
    v_in, v_out = np.meshgrid(CURRENT_GRID, CURRENT_GRID, indexing="ij")
    current = interpolant([CURRENT_GRID, CURRENT_GRID], 3e-4 * v_in**2 - 2e-4 * v_out + 5e-4 * v_in * v_out)
    v_in, v_out = np.meshgrid(GRID, GRID, indexing="ij")
    output_charge = charge_interpolant([GRID, GRID], 2e-15 * v_out + 1e-15 * v_out**2 * v_in, RAILS)
    miller_charge = charge_interpolant([GRID, GRID], 1e-15 * (v_in - v_out) + 4e-16 * v_in**3, RAILS)
    return devices.StageElement(input, output, current, output_charge, miller_charge)


# Inside cells on both axes, and one in the last cell of the current table
POINTS = np.array([[0.37, 0.81], [-0.21, 0.53], [1.22, 1.18]])


def test_stamp_gives_the_splines_at_output_and_input():
    stage = bent_stage()
    circuit = devices.Circuit(chain_parts(stage), ["m", "y"])

    q, dq, f, df = circuit.evaluate(POINTS)

    def along(spline, nu):
        return spline(POINTS, nu=nu)

    assert f[:, 1] == pytest.approx(along(stage.current, (0, 0)), rel=1e-9, abs=1e-15)
    assert f[:, 0] == pytest.approx(0.0, abs=1e-18)
    assert q[:, 1] == pytest.approx(along(stage.output_charge, (0, 0)), rel=1e-9, abs=1e-27)
    assert q[:, 0] == pytest.approx(along(stage.miller_charge, (0, 0)), rel=1e-9, abs=1e-27)
    for column, nu in enumerate([(1, 0), (0, 1)]):
        assert df[:, 1, column] == pytest.approx(along(stage.current, nu), rel=1e-9, abs=1e-15)
        assert df[:, 0, column] == pytest.approx(0.0, abs=1e-18)
        assert dq[:, 1, column] == pytest.approx(along(stage.output_charge, nu), rel=1e-9, abs=1e-27)
        assert dq[:, 0, column] == pytest.approx(along(stage.miller_charge, nu), rel=1e-9, abs=1e-27)


def test_stamp_leaves_out_the_nets_not_kept():
    stage = bent_stage()

    # Input kept, output left out, so only the Miller charge and its input slope stay
    q, dq, f, df = devices.Circuit(chain_parts(stage), ["m", "y"]).evaluate(POINTS, kept=1)
    assert q[:, 0] == pytest.approx(stage.miller_charge(POINTS), rel=1e-9, abs=1e-27)
    assert dq[:, 0, 0] == pytest.approx(stage.miller_charge(POINTS, nu=(1, 0)), rel=1e-9, abs=1e-27)
    assert np.all(f == 0.0) and np.all(df == 0.0)

    # Output kept, input left out
    swapped = POINTS[:, ::-1].copy()
    q, dq, f, df = devices.Circuit(chain_parts(stage), ["y", "m"]).evaluate(swapped, kept=1)
    assert f[:, 0] == pytest.approx(stage.current(POINTS), rel=1e-9, abs=1e-15)
    assert df[:, 0, 0] == pytest.approx(stage.current(POINTS, nu=(0, 1)), rel=1e-9, abs=1e-15)
    assert q[:, 0] == pytest.approx(stage.output_charge(POINTS), rel=1e-9, abs=1e-27)
    assert dq[:, 0, 0] == pytest.approx(stage.output_charge(POINTS, nu=(0, 1)), rel=1e-9, abs=1e-27)


# GRID CHECK

def test_outside_names_the_row_past_each_edge():
    circuit = devices.Circuit(chain_parts(bent_stage()), ["m", "y"])
    low, high = CURRENT_GRID[0], CURRENT_GRID[-1]
    inside = np.array([[low, high], [high, low], [0.5, 0.5]])
    assert circuit.outside(inside) is None

    for off in ([low - 1e-6, 0.5], [high + 1e-6, 0.5], [0.5, low - 1e-6], [0.5, high + 1e-6]):
        found = circuit.outside(np.vstack([inside, [off]]))
        assert found is not None
        row, message = found
        assert row == 3
        assert message.startswith("stage table m to y is read at in")
