import numpy as np
import pytest
from scipy.linalg import expm

from ciwave.engine import EngineError, operating_point, piecewise_linear, simulate
from ciwave.measure import delay_and_slew, ramp

VDD = 1.8


def diagonal(values):
    return np.asarray(values, dtype=float)[:, None, None]


# SYSTEMS

class Stage:
    """Linear stage I = (target - v) / R into C, one node."""

    size = 1

    def __init__(self, resistance, capacitance, target):
        self.resistance = np.asarray(resistance, dtype=float)
        self.capacitance = np.asarray(capacitance, dtype=float)
        self.target = np.broadcast_to(np.asarray(target, dtype=float), self.resistance.shape)

    def evaluate(self, x, t, cases):
        resistance, capacitance = self.resistance[cases], self.capacitance[cases]
        q = capacitance[:, None] * x
        f = (self.target[cases, None] - x) / resistance[:, None]
        return q, diagonal(capacitance), f, diagonal(-1.0 / resistance)


class Miller:
    """Output through R to a ramp input, with C to ground and Cm to the input."""

    size = 1

    def __init__(self, resistance, capacitance, miller, times, volts):
        self.resistance, self.capacitance, self.miller = resistance, capacitance, miller
        self.times, self.volts = times, volts

    def input(self, t, cases):
        start, end = self.times[cases, 0], self.times[cases, 1]
        low, high = self.volts[cases, 0], self.volts[cases, 1]
        return low + (high - low) * np.clip((t - start) / (end - start), 0.0, 1.0)

    def evaluate(self, x, t, cases):
        u = self.input(t, cases)[:, None]
        total = self.capacitance[cases] + self.miller[cases]
        q = total[:, None] * x - self.miller[cases, None] * u
        f = (u - x) / self.resistance[cases, None]
        return q, diagonal(total), f, diagonal(-1.0 / self.resistance[cases])


class Ladder:
    """Two-node RC ladder from VDD with a coupling capacitance, as C x' = G x + b."""

    size = 2
    capacitance = np.array([[3e-15, -1e-15], [-1e-15, 2e-15]])
    conductance = np.array([[-2e-3, 1e-3], [1e-3, -1e-3]])
    source = np.array([1e-3 * VDD, 0.0])

    def evaluate(self, x, t, cases):
        m = len(x)
        q = x @ self.capacitance.T
        f = x @ self.conductance.T + self.source
        return (
            q, np.broadcast_to(self.capacitance, (m, 2, 2)),
            f, np.broadcast_to(self.conductance, (m, 2, 2)),
        )


class Function:
    """One node with unit capacitance and a current given by a function and its derivative."""

    size = 1

    def __init__(self, current, slope):
        self.current, self.slope = current, slope

    def evaluate(self, x, t, cases):
        m = len(x)
        ones = np.ones((m, 1, 1))
        return x.copy(), ones, self.current(x, t, cases), self.slope(x, t, cases)[:, :, None]


# RC STAGE

def test_step_response_matches_hand_calculation():
    resistance = np.array([1e3, 2e3, 5e3, 10e3, 1e3, 2e3, 5e3, 10e3])
    capacitance = np.array([1e-15, 3e-15, 10e-15, 2e-15, 1e-15, 3e-15, 10e-15, 2e-15])
    rising = np.arange(8) < 4
    tau = resistance * capacitance
    stage = Stage(resistance, capacitance, np.where(rising, VDD, 0.0))
    start = np.where(rising, 0.0, VDD)[:, None]

    result = simulate(stage, start, t_stop=np.linspace(6.0, 9.0, 8) * tau)

    assert np.array_equal(result.t[2 * result.steps, np.arange(8)], np.linspace(6.0, 9.0, 8) * tau)
    t, v = result.waveform(0)
    for edge in (True, False):
        cases = rising == edge
        step = np.repeat([[0.0], [VDD]] if edge else [[VDD], [0.0]], cases.sum(), axis=1)
        delay, transition = delay_and_slew(
            np.zeros_like(step), step, t[:, cases], v[:, cases],
            vdd=VDD, input_rising=edge, output_rising=edge,
            input_threshold=0.5, output_threshold=0.5, lower=0.2, upper=0.8, derate=1.0,
        )
        assert np.allclose(delay, tau[cases] * np.log(2.0), rtol=1e-3, atol=0)
        assert np.allclose(transition, tau[cases] * np.log(4.0), rtol=1e-3, atol=0)


def test_ramp_through_miller_capacitance_matches_closed_form():
    cases = 3
    resistance = np.array([2e3, 5e3, 1e4])
    capacitance = np.array([2e-15, 1e-15, 4e-15])
    miller = np.array([1e-15, 0.5e-15, 2e-15])
    times, volts = ramp(np.array([20e-12, 50e-12, 100e-12]), VDD, 0.2, 0.8, 0.6, rising=True, start=10e-12)
    system = Miller(resistance, capacitance, miller, times, volts)

    result = simulate(system, np.zeros((cases, 1)), t_stop=times[:, 1] + 60e-12, breakpoints=times)

    for case in range(cases):
        t, x = result.accepted(case)
        assert set(times[case]) <= set(t)

        total = capacitance[case] + miller[case]
        tau = resistance[case] * total
        start, end = times[case]
        slope = VDD / (end - start)
        inside = np.clip(t, start, end) - start
        ramping = slope * inside - tau * slope * (capacitance[case] / total) * (1.0 - np.exp(-inside / tau))
        settled = VDD + (ramping - VDD) * np.exp(-np.maximum(t - end, 0.0) / tau)
        expected = np.where(t <= end, ramping, settled)
        assert np.abs(x[:, 0] - expected).max() < 1e-4


def test_coupled_ladder_matches_matrix_exponential():
    ladder = Ladder()
    t_stop = np.array([5e-12, 10e-12, 20e-12])

    result = simulate(ladder, np.zeros((3, 2)), t_stop)

    system = np.linalg.solve(ladder.capacitance, ladder.conductance)
    forcing = np.linalg.solve(ladder.capacitance, ladder.source)
    steady = -np.linalg.solve(system, forcing)
    for case, end in enumerate(t_stop):
        expected = steady - expm(system * end) @ steady
        assert np.abs(result.final[case] - expected).max() < 3e-4


# LIMITS

RELAXING = Function(lambda x, t, c: -np.tanh(x - 1.0), lambda x, t, c: -1.0 / np.cosh(x - 1.0) ** 2)


def test_tiny_newton_limit_raises():
    message = r"case 0: Newton did not converge within max_newton=1 iterations .* node 0"
    with pytest.raises(EngineError, match=message):
        simulate(RELAXING, np.zeros((2, 1)), 5.0, max_newton=1)


def test_tiny_step_limit_raises():
    with pytest.raises(EngineError, match=r"case \d: max_steps=5 reached at t=.* node 0"):
        simulate(RELAXING, np.zeros((2, 1)), 5.0, max_steps=5)


def test_nan_current_raises():
    system = Function(
        lambda x, t, c: np.where(t[:, None] > 1.0, np.nan, 1.0 - x),
        lambda x, t, c: -np.ones_like(x),
    )
    with pytest.raises(EngineError, match=r"case \d: non-finite value at t=.* node 0"):
        simulate(system, np.zeros((2, 1)), 5.0)


def test_blow_up_raises():
    system = Function(lambda x, t, c: x**2, lambda x, t, c: 2.0 * x)
    with pytest.raises(EngineError, match="case 0"):
        simulate(system, np.ones((1, 1)), 2.0)


# OPERATING POINT

def test_operating_point_of_tanh_current():
    target = np.array([0.3, 1.5, -0.7])
    system = Function(
        lambda x, t, c: 1e-3 * np.tanh((target[c, None] - x) / 0.05),
        lambda x, t, c: -0.02 / np.cosh((target[c, None] - x) / 0.05) ** 2,
    )

    x = operating_point(system, np.zeros((3, 1)))

    assert np.allclose(x[:, 0], target, atol=1e-9, rtol=0)
    assert np.allclose(operating_point(system, np.zeros((1, 1)), cases=[1]), 1.5, atol=1e-9, rtol=0)


def test_singular_jacobian_names_case_and_time():
    # The current is flat where the second case starts, so its operating point has no Newton step
    system = Function(lambda x, t, c: np.where(x > 1.0, 0.0, x - 0.5), lambda x, t, c: np.where(x > 1.0, 0.0, 1.0))
    with pytest.raises(EngineError, match=r"case 1: singular Jacobian at t=0 s"):
        operating_point(system, np.array([[0.2], [1.5]]))


def test_values_whose_sum_overflows_fail():
    system = Function(lambda x, t, c: np.full_like(x, 1e308), lambda x, t, c: np.full_like(x, 1e308))
    with pytest.raises(EngineError, match=r"case 0: finite values whose sum overflows at t=0 s"):
        operating_point(system, np.array([[0.2]]))


def test_operating_point_without_solution_raises():
    system = Function(lambda x, t, c: 1e-3 * (2.0 + np.tanh(x)), lambda x, t, c: 1e-3 / np.cosh(x) ** 2)
    message = r"not converged within max_iterations=50 for 2 of 2 cases.*case 0 residual"
    with pytest.raises(EngineError, match=message):
        operating_point(system, np.zeros((2, 1)))


# PIECEWISE-LINEAR INPUT

def test_piecewise_linear_at_corners_and_between():
    times = np.array([[1.0, 2.0, 2.5, 4.0, 7.0, 7.2]])
    volts = np.array([[0.0, 1.5, 1.0, 0.6, 1.8, 0.2]])
    probes = np.concatenate([
        times[0], times[0] - 1e-9, times[0] + 1e-9,
        0.5 * (times[0, 1:] + times[0, :-1]), [0.0, 9.0],
    ])
    values = piecewise_linear(times, volts, probes, np.zeros(len(probes), dtype=int))
    assert values == pytest.approx(np.interp(probes, times[0], volts[0]), abs=1e-12)
