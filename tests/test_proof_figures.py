import numpy as np
import pytest

from ciwave import nldm
from ciwave.proof.figures import Comparison, FigureError, Figures, compare, measure, worst

VDD = 1.8
LIMITS = nldm.Thresholds(0.5, 0.5, 0.5, 0.5, 0.1, 0.9, 0.3, 0.7, 0.6)
T = np.linspace(0.0, 2e-9, 40_001)


def ramp(begin, duration, rising):
    share = np.clip((T - begin) / duration, 0.0, 1.0)
    return VDD * share if rising else VDD * (1.0 - share)


def exponential(begin, tau, rising):
    share = 1.0 - np.exp(-np.clip(T - begin, 0.0, None) / tau)
    return VDD * share if rising else VDD * (1.0 - share)


def figures(delay, slew, peak=(0.0,), early=(False,)):
    return Figures(delay=np.array(delay), slew=np.array(slew), peak=np.array(peak), early=np.array(early))


# MEASUREMENT

@pytest.mark.parametrize("input_rising", [True, False])
def test_ramp_and_exponential_by_hand(input_rising):
    output_rising = not input_rising
    v_input = ramp(0.1e-9, 0.2e-9, input_rising)
    nodes = np.stack([ramp(0.15e-9, 0.4e-9, output_rising), exponential(0.25e-9, 0.3e-9, output_rising)])
    found = measure(T, v_input, nodes, VDD, LIMITS, input_rising, output_rising, "case")

    lower, upper = (0.1, 0.9) if output_rising else (0.3, 0.7)
    start = 0.1e-9 + 0.5 * 0.2e-9
    ramp_delay = 0.15e-9 + 0.5 * 0.4e-9 - start
    ramp_slew = (upper - lower) * 0.4e-9 / 0.6

    # The exponential passes share x of the swing at tau ln(1 / (1 - x))
    def passing(share):
        return 0.25e-9 + 0.3e-9 * np.log(1.0 / (1.0 - share))

    shares = (lower, upper) if output_rising else (1.0 - upper, 1.0 - lower)
    assert found.delay == pytest.approx([ramp_delay, passing(0.5) - start], rel=1e-5)
    assert found.slew == pytest.approx([ramp_slew, (passing(shares[1]) - passing(shares[0])) / 0.6], rel=1e-5)
    assert found.peak == pytest.approx([0.0, 0.0], abs=1e-9)
    assert not found.early.any()


def test_output_ahead_of_the_input_threshold_is_not_early():
    v_input = ramp(0.1e-9, 1.0e-9, True)
    node = ramp(0.3e-9, 0.1e-9, False)
    found = measure(T, v_input, node[None, :], VDD, LIMITS, True, False, "slow input")

    # The input leaves 10% of the swing at 0.2 ns, before the output moves
    assert found.delay[0] == pytest.approx(0.35e-9 - 0.6e-9, rel=1e-5)
    assert found.peak[0] == pytest.approx(0.0, abs=1e-9)
    assert not found.early[0]


def test_glitch_before_the_input_crossing_is_early_and_peaks():
    v_input = ramp(1.0e-9, 0.1e-9, True)
    pulse = VDD * 0.6 * np.clip(1.0 - np.abs(T - 0.5e-9) / 0.1e-9, 0.0, None)
    short = VDD * 0.3 * np.clip(1.0 - np.abs(T - 0.5e-9) / 0.1e-9, 0.0, None)
    edge = ramp(1.1e-9, 0.2e-9, False)
    nodes = np.stack([VDD - pulse + edge - VDD, VDD - short + edge - VDD])
    found = measure(T, v_input, nodes, VDD, LIMITS, True, False, "glitch")

    assert found.early.tolist() == [True, False]
    assert found.peak == pytest.approx([0.6, 0.3], abs=1e-9)
    assert found.delay == pytest.approx([0.15e-9, 0.15e-9], rel=1e-6)


@pytest.mark.parametrize("case, message", [
    (lambda i, n: (T, i, np.stack([n, np.full_like(n, VDD)])), "case 7: node 1 never makes its final fall"),
    (lambda i, n: (T, np.full_like(i, 0.3 * VDD), n[None]), "case 7: the input never makes its final rise"),
    (lambda i, n: (T, i[:-1], n[None]), "case 7: the input holds"),
    (lambda i, n: (T, i, n[None, :-1]), "case 7: the nodes hold"),
    (lambda i, n: (T, i, np.where(T > 1e-9, np.nan, n)[None]), "case 7: the nodes hold values that are not finite"),
    (lambda i, n: (T[:0], i[:0], n[None, :0]), "case 7: sample times"),
])
def test_measure_refuses_missing_crossings_and_garbled_arrays(case, message):
    t, v_input, v_nodes = case(ramp(0.1e-9, 0.2e-9, True), ramp(0.2e-9, 0.2e-9, False))
    with pytest.raises(FigureError, match=message):
        measure(t, v_input, v_nodes, VDD, LIMITS, True, False, "case 7")


def test_node_that_returns_short_of_the_threshold_has_no_final_crossing():
    v_input = ramp(0.1e-9, 0.2e-9, True)
    back = ramp(0.2e-9, 0.2e-9, False) + VDD - ramp(0.6e-9, 0.2e-9, False)
    with pytest.raises(FigureError, match="node 0 never makes its final fall through the output threshold"):
        measure(T, v_input, back[None], VDD, LIMITS, True, False, "case 8")


# JUDGMENT

@pytest.mark.parametrize("name", ["delay", "slew"])
@pytest.mark.parametrize("value, error, misses", [
    (100e-12, 5.01e-12, True), (100e-12, 4.99e-12, False), (100e-12, -5.01e-12, True),
    (10e-12, 2.01e-12, True), (10e-12, 1.99e-12, False), (10e-12, -2.01e-12, True),
])
def test_allowance_is_five_percent_or_two_picoseconds(name, value, error, misses):
    reference = figures([50e-12, 50e-12], [50e-12, 50e-12], [0.0, 0.0], [False, False])
    model = figures([50e-12, 50e-12], [50e-12, 50e-12], [0.0, 0.0], [False, False])
    getattr(reference, name)[1] = value
    getattr(model, name)[1] = value + error
    judged = compare(model, reference)

    assert (judged.share > 1.0) == misses
    assert judged.figure == f"{name} at node 1"
    assert judged.error == pytest.approx(error, rel=1e-6) and judged.reference == value
    assert getattr(judged, f"{name}_errors")[1] == pytest.approx(error, rel=1e-6)


def test_early_crossing_in_one_run_only_misses():
    for model_early, reference_early in ((True, False), (False, True)):
        judged = compare(figures([50e-12, 50e-12], [50e-12, 50e-12], [0.6, 0.6], [False, model_early]),
                         figures([50e-12, 50e-12], [50e-12, 50e-12], [0.6, 0.6], [False, reference_early]))
        assert judged.share == np.inf and judged.figure == "early crossing at node 1"
        assert judged.error == (1.0 if model_early else -1.0)


@pytest.mark.parametrize("gap, misses", [(0.049, False), (0.051, True), (-0.051, True)])
def test_peak_within_five_percent_of_the_swing(gap, misses):
    judged = compare(figures([50e-12], [50e-12], [0.3 + gap]), figures([50e-12], [50e-12], [0.3]))

    assert (judged.share > 1.0) == misses
    assert judged.figure == "peak at node 0" and judged.error == pytest.approx(gap)


def test_compare_refuses_unequal_nodes():
    with pytest.raises(FigureError, match="nodes"):
        compare(figures([1e-12, 1e-12], [1e-12, 1e-12], [0.0, 0.0], [False, False]), figures([1e-12], [1e-12]))


def test_worst_picks_the_greatest_share_in_either_order():
    def judged(share):
        return Comparison(share, "delay at node 0", 0.0, 0.0, np.zeros(1), np.zeros(1))

    small, large = judged(0.5), judged(2.0)
    assert worst([small, large]) == 1
    assert worst([large, small]) == 0
    assert worst([small, judged(np.inf), judged(np.inf)]) == 1
    with pytest.raises(FigureError):
        worst([])


@pytest.mark.parametrize("output_rising", [True, False])
def test_final_edge_starting_either_side_of_a_slew_threshold_gives_nearly_one_slew(output_rising):
    # The output's last edge starts from a turn 1 mV either side of the slew threshold it passes first
    first = LIMITS.lower_rise if output_rising else LIMITS.upper_fall
    times = [0.0, 0.1e-9, 0.3e-9, 0.5e-9, 0.9e-9]
    v_input = ramp(0.5e-9, 0.2e-9, not output_rising)
    slews = []
    for offset in (-1e-3, 1e-3):
        turn = first * VDD + offset
        levels = [0.0, 0.9 * VDD, turn, turn, VDD] if output_rising else [VDD, 0.1 * VDD, turn, turn, 0.0]
        node = np.interp(T, times, levels)
        found = measure(T, v_input, node[None, :], VDD, LIMITS, not output_rising, output_rising, "graze")
        slews.append(found.slew[0])

    # The last edge runs from the turn at 0.5 ns to the far rail at 0.9 ns, timed from 1% of the swing past the
    # turn to its last slew threshold
    turn = first * VDD + 1e-3
    slope = abs((VDD if output_rising else 0.0) - turn) / 0.4e-9
    last = (LIMITS.upper_rise if output_rising else LIMITS.lower_fall) * VDD
    expected = (abs(last - turn) - 0.01 * VDD) / slope / LIMITS.derate
    assert slews[0] == pytest.approx(slews[1], abs=1e-12)
    assert slews[1] == pytest.approx(expected, rel=1e-3)
