import numpy as np
import pytest

from ciwave.engine import Result
from ciwave.measure import MeasureError, crossing, crossings, delay_and_slew, ramp

VDD = 1.8


def stepped(times, function):
    """Samples in the engine layout, each step split at its gamma stage."""
    gamma = 2.0 - np.sqrt(2.0)
    t = np.empty(2 * len(times) - 1)
    t[0::2] = times
    t[1::2] = times[:-1] + gamma * np.diff(times)
    return t, function(t)


# RAMP

def test_ramp_spends_derated_slew_between_thresholds():
    times, volts = ramp(np.array([100e-12, 40e-12]), VDD, 0.2, 0.8, 0.6, rising=False, start=5e-12)

    assert times.shape == volts.shape == (2, 2)
    assert np.allclose(times[:, 0], 5e-12)
    assert np.allclose(times[:, 1] - times[:, 0], np.array([100e-12, 40e-12]))
    assert np.array_equal(volts, [[VDD, 0.0], [VDD, 0.0]])

    low = crossing(times[0], volts[0], 0.2 * VDD, rising=False, quadratic=False)
    high = crossing(times[0], volts[0], 0.8 * VDD, rising=False, quadratic=False)
    assert low - high == pytest.approx(60e-12)


# CROSSING

def test_quadratic_crossing_is_exact_on_a_parabola():
    t, v = stepped(np.linspace(0.0, 1.0, 6), lambda t: t**2)

    assert crossing(t, v, 0.25, rising=True) == pytest.approx(0.5, abs=1e-15)
    assert crossing(t, 1.0 - v, 0.75, rising=False) == pytest.approx(0.5, abs=1e-15)
    assert crossing(t, v, 0.25, rising=True, quadratic=False) != pytest.approx(0.5, abs=1e-4)


def test_first_crossing_in_the_asked_sense():
    t, v = stepped(np.linspace(0.0, 2.0 * np.pi, 200), np.sin)

    assert crossing(t, v, 0.5, rising=True) == pytest.approx(np.pi / 6.0, rel=1e-6)
    assert crossing(t, v, 0.5, rising=False) == pytest.approx(5.0 * np.pi / 6.0, rel=1e-6)


def test_missing_crossing_raises():
    t, v = stepped(np.linspace(0.0, 1.0, 11), lambda t: 0.5 * t)

    with pytest.raises(MeasureError, match=r"never rises through 0.9 V, it stays between 0 and 0.5 V"):
        crossing(t, v, 0.9, rising=True)


def test_wrong_sense_raises():
    t, v = stepped(np.linspace(0.0, 1.0, 11), lambda t: VDD * (1.0 - t))

    with pytest.raises(MeasureError, match=r"never rises through 0.9 V, it falls through it"):
        crossing(t, v, 0.9, rising=True)


def test_batched_crossings_name_the_case():
    t, _ = stepped(np.linspace(0.0, 1.0, 11), lambda t: t)
    x = np.stack([VDD * t, VDD * t**2, VDD * (1.0 - t)], axis=1)[:, :, None]
    result = Result(
        np.repeat(t[:, None], 3, axis=1), x,
        steps=np.full(3, 10), rejected=np.zeros(3, dtype=int), newton=np.zeros(3, dtype=int),
    )

    with pytest.raises(MeasureError, match=r"node 0: case 2: the waveform never rises"):
        crossings(result, 0, 0.25 * VDD, rising=True)

    rising = Result(
        result.t[:, :2], result.x[:, :2], result.steps[:2], result.rejected[:2], result.newton[:2]
    )
    assert np.allclose(crossings(rising, 0, 0.25 * VDD, rising=True), [0.25, 0.5], atol=1e-15)


# DELAY AND SLEW

@pytest.mark.parametrize("output_rising", [True, False])
def test_delay_and_slew_of_straight_output(output_rising):
    times, volts = ramp(50e-12, VDD, 0.3, 0.7, 0.5, rising=not output_rising, start=10e-12)
    output = (lambda t: VDD * t / 1e-9) if output_rising else (lambda t: VDD * (1.0 - t / 1e-9))
    t, v = stepped(np.linspace(0.0, 1e-9, 101), output)

    delay, transition = delay_and_slew(
        times, volts, t, v, vdd=VDD, input_rising=not output_rising, output_rising=output_rising,
        input_threshold=0.5, output_threshold=0.4, lower=0.3, upper=0.7, derate=0.5,
    )

    input_middle = 10e-12 + 0.5 * 50e-12 * 0.5 / 0.4
    output_middle = (0.4 if output_rising else 0.6) * 1e-9
    assert delay == pytest.approx(output_middle - input_middle, rel=1e-9)
    assert transition == pytest.approx(0.4e-9 / 0.5, rel=1e-9)
