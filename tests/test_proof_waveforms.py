import numpy as np
import pytest

from ciwave import nldm
from ciwave.proof.figures import crossing_times
from ciwave.proof.waveforms import (KINDS, LEAD, WaveformError, draw, from_samples, pwl_text,
                                    upstream_slew)

VDD = 1.8
SEED = 28
INDEX = np.array([0.01, 0.023, 0.0531, 0.122, 0.2809, 0.6472, 1.4907]) * 1e-9

# Unequal thresholds per direction, so that a swapped direction shows
LIMITS = nldm.Thresholds(0.5, 0.5, 0.5, 0.5, 0.1, 0.9, 0.3, 0.7, 0.6)
DRAWN = [kind for kind in KINDS if kind != "upstream_net"]


def levels(rising):
    return (0.0, VDD) if rising else (VDD, 0.0)


# EVERY KIND

@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("kind", DRAWN)
def test_every_kind_starts_leads_and_ends_at_its_levels(kind, rising):
    wave = draw(kind, rising, 0, VDD, LIMITS, INDEX, SEED)
    start, final = levels(rising)

    assert (wave.kind, wave.rising, wave.number) == (kind, rising, 0)
    assert wave.times[0] == 0.0 and wave.times[1] == pytest.approx(LEAD, abs=1e-18)
    assert wave.volts[0] == wave.volts[1] == start and wave.volts[-1] == final
    assert (np.diff(wave.times) > 0.0).all()
    assert ((wave.volts >= 0.0) & (wave.volts <= VDD)).all()
    assert 0.0 < wave.slew < np.inf

    again = draw(kind, rising, 0, VDD, LIMITS, INDEX, SEED)
    assert np.array_equal(again.times, wave.times) and np.array_equal(again.volts, wave.volts)
    other = draw(kind, rising, 1, VDD, LIMITS, INDEX, SEED)
    assert other.times.shape != wave.times.shape or not np.allclose(other.times, wave.times, rtol=1e-9, atol=0.0)


def test_off_grid_slew_keeps_away_from_index_points():
    for rising in (True, False):
        for number in range(20):
            slew = draw("off_grid_ramp", rising, number, VDD, LIMITS, INDEX, SEED).slew
            interval = np.searchsorted(INDEX, slew) - 1
            assert 0 <= interval < len(INDEX) - 1
            share = np.log(slew / INDEX[interval]) / np.log(INDEX[interval + 1] / INDEX[interval])
            assert 0.1 <= share <= 0.9


@pytest.mark.parametrize("rising", [True, False])
def test_straight_ramp_slew_by_hand(rising):
    wave = draw("off_grid_ramp", rising, 3, VDD, LIMITS, INDEX, SEED)
    lower, upper = (0.1, 0.9) if rising else (0.3, 0.7)

    assert len(wave.times) == 3
    assert wave.slew == pytest.approx((wave.times[2] - wave.times[1]) * (upper - lower) / 0.6, rel=1e-12)


@pytest.mark.parametrize("rising", [True, False])
def test_slow_tail_corners_follow_the_exponential(rising):
    start, final = levels(rising)
    for number in range(4):
        wave = draw("slow_tail", rising, number, VDD, LIMITS, INDEX, SEED)
        ramp = wave.times[2] - wave.times[1]
        left = np.abs(final - wave.volts)
        assert 0.2 * VDD <= left[2] <= 0.4 * VDD

        # The tail through its first two corners
        tau = (wave.times[3] - wave.times[2]) / np.log(left[2] / left[3])
        assert 0.5 * ramp <= tau <= 2.0 * ramp

        def tail(t):
            return final - np.sign(final - start) * left[2] * np.exp(-(t - wave.times[2]) / tau)

        assert np.allclose(wave.volts[2:-1], tail(wave.times[2:-1]), rtol=0, atol=1e-9)
        assert abs(tail(wave.times[-1]) - final) <= 0.5e-3
        t = np.linspace(wave.times[2], wave.times[-1] + 5 * tau, 200_001)
        assert np.abs(np.interp(t, wave.times, wave.volts) - tail(t)).max() <= 0.5e-3 + 1e-12


@pytest.mark.parametrize("rising", [True, False])
def test_glitch_stays_short_of_half_swing_before_the_real_edge(rising):
    start, _ = levels(rising)
    for number in range(10):
        wave = draw("glitch_remains", rising, number, VDD, LIMITS, INDEX, SEED)
        before = wave.volts[:-1]
        peak = np.abs(before - start).max() / VDD
        assert 0.2 <= peak <= 0.45
        assert wave.volts[-2] == start
        half = [crossing_times(wave.times, wave.volts, 0.5 * VDD, sense) for sense in (True, False)]
        assert np.concatenate(half).min() > wave.times[-2]


@pytest.mark.parametrize("rising", [True, False])
def test_two_slopes_break_and_ratio(rising):
    start, final = levels(rising)
    for number in range(10):
        wave = draw("two_slopes", rising, number, VDD, LIMITS, INDEX, SEED)
        assert len(wave.times) == 4
        knee = (wave.volts[2] - start) / (final - start)
        slopes = np.abs(np.diff(wave.volts)[1:] / np.diff(wave.times)[1:])
        assert 0.3 <= knee <= 0.7
        assert 3.0 <= slopes.max() / slopes.min() <= 10.0


@pytest.mark.parametrize("rising", [True, False])
def test_switches_twice_fits_the_window(rising):
    for number in range(10):
        wave = draw("switches_twice", rising, number, VDD, LIMITS, INDEX, SEED)
        assert wave.times[-1] - wave.times[1] <= 300e-12
        crossings = [crossing_times(wave.times, wave.volts, 0.5 * VDD, sense) for sense in (True, False)]
        assert sum(len(found) for found in crossings) == 3
        assert len(crossings[0 if rising else 1]) == 2


def test_switches_twice_needs_three_edges_of_the_first_slew_inside_the_window():
    # A falling draw at derate 0.6 takes 3.75 times the slew for its three edges
    wave = draw("switches_twice", False, 2, VDD, LIMITS, np.array([79e-12, 1e-9]), SEED)
    assert wave.times[-1] - wave.times[1] <= 300e-12

    with pytest.raises(WaveformError, match="switches_twice falling draw 2: three edges"):
        draw("switches_twice", False, 2, VDD, LIMITS, np.array([81e-12, 1e-9]), SEED)


# UPSTREAM NET

def test_upstream_net_is_not_drawn_and_its_slew_is_fixed():
    with pytest.raises(WaveformError, match="upstream_net rising draw 0: .*from_samples"):
        draw("upstream_net", True, 0, VDD, LIMITS, INDEX, SEED)

    slews = [upstream_slew(True, number, INDEX, SEED) for number in range(10)]
    assert all(INDEX[0] <= slew <= INDEX[-1] for slew in slews)
    assert upstream_slew(True, 4, INDEX, SEED) == slews[4]
    assert len(set(slews)) == 10


def far_end(rising, count=20_001):
    """An exponential far-end waveform with a Miller bump past the start rail, sampled densely."""
    t = np.linspace(0.0, 2e-9, count)
    moving = np.clip(t - 0.3e-9, 0.0, None)
    share = 1.0 - np.exp(-moving / 0.2e-9) - 0.01 * np.sin(np.pi * np.clip(t / 0.3e-9, 0.0, 1.0))
    return t, (VDD * share if rising else VDD * (1.0 - share))


@pytest.mark.parametrize("rising", [True, False])
def test_from_samples_keeps_within_tolerance(rising):
    t, v = far_end(rising)
    wave = from_samples(t, v, rising, 1, VDD, LIMITS)
    start, final = levels(rising)

    assert wave.kind == "upstream_net"
    assert wave.times[0] == 0.0 and wave.times[1] == pytest.approx(LEAD, abs=1e-18)
    assert wave.volts[0] == wave.volts[1] == start and wave.volts[-1] == final
    assert ((wave.volts >= 0.0) & (wave.volts <= VDD)).all()
    assert len(wave.times) < 100

    # The lead ends at the last sample within tolerance of the start level
    clipped = np.clip(v, 0.0, VDD)
    lead = np.argmax(np.abs(clipped - start) > 0.5e-3) - 1
    shifted = t - t[lead] + LEAD
    after = shifted >= 0.0
    error = np.abs(np.interp(shifted[after], wave.times, wave.volts) - clipped[after])
    assert error.max() <= 0.5e-3 + 1e-12


@pytest.mark.parametrize("garble, message", [
    (lambda t, v: (t, np.where(np.arange(len(v)) == 500, np.nan, v)), "not finite"),
    (lambda t, v: (np.where(np.arange(len(t)) == 500, t[498], t), v), "time does not increase"),
    (lambda t, v: (t[:3000], v[:3000]), "never reach the final level"),
])
def test_from_samples_refuses_garbled_samples(garble, message):
    t, v = garble(*far_end(True))
    with pytest.raises(WaveformError, match=f"upstream_net rising draw 3: .*{message}"):
        from_samples(t, v, True, 3, VDD, LIMITS)


# REFUSALS AND TEXT

@pytest.mark.parametrize("kind, index, vdd, message", [
    ("square", INDEX, VDD, "square falling draw 5: unknown kind"),
    ("two_slopes", INDEX[:1], VDD, "two_slopes falling draw 5: .*two points"),
    ("two_slopes", INDEX[::-1], VDD, "two_slopes falling draw 5: .*increasing"),
    ("slow_tail", INDEX, 0.0, "slow_tail falling draw 5: vdd"),
])
def test_draw_refuses_bad_requests(kind, index, vdd, message):
    with pytest.raises(WaveformError, match=message):
        draw(kind, False, 5, vdd, LIMITS, index, SEED)


def test_pwl_text_lists_time_and_value_pairs():
    wave = draw("off_grid_ramp", True, 0, VDD, LIMITS, INDEX, SEED)
    words = pwl_text(wave).split()

    assert words[:4] == ["0", "0", "2e-11", "0"]
    assert np.allclose(np.array(words, dtype=float).reshape(-1, 2), np.stack([wave.times, wave.volts], axis=1),
                       rtol=1e-8, atol=0)
