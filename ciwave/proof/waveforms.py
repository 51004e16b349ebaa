from dataclasses import dataclass

import numpy as np

from .figures import crossing_times

KINDS = ("off_grid_ramp", "slow_tail", "glitch_remains", "two_slopes", "upstream_net", "switches_twice")

LEAD = 20e-12
WINDOW = 300e-12
TOLERANCE = 0.5e-3

# Draw ranges, as shares of the swing, of the ramp's duration or of the log interval
OFF_GRID_MARGIN = 0.1
TAIL_START = (0.6, 0.8)
TAIL_TIME_CONSTANT = (0.5, 2.0)
GLITCH_PEAK = (0.2, 0.45)
GLITCH_GAP = (0.0, 2.0)
KNEE = (0.3, 0.7)
SLOPE_RATIO = (3.0, 10.0)
HOLD_SHARE = (0.1, 0.5)

# Corners closer than this in time with the same level are one corner
RESOLUTION = 1e-15


class WaveformError(Exception):
    pass


@dataclass(frozen=True)
class Waveform:
    kind: str
    rising: bool
    number: int
    times: np.ndarray
    volts: np.ndarray
    slew: float


def _label(kind, rising, number):
    return f"{kind} {'rising' if rising else 'falling'} draw {number}"


def _generator(seed, kind, rising, number):
    return np.random.default_rng([seed, KINDS.index(kind), int(rising), number])


def _index(index, label):
    index = np.asarray(index, dtype=float)
    if index.ndim != 1 or index.size < 2:
        raise WaveformError(f"{label}: the slew index needs two points or more, got {index}")
    if not (np.isfinite(index).all() and index[0] > 0.0 and (np.diff(index) > 0.0).all()):
        raise WaveformError(f"{label}: the slew index must be positive and increasing, got {index}")
    return index


def _check_vdd(vdd, label):
    if not (np.isfinite(vdd) and vdd > 0.0):
        raise WaveformError(f"{label}: vdd must be positive, got {vdd}")


def _log_uniform(rng, low, high):
    return float(np.exp(rng.uniform(np.log(low), np.log(high))))


def _slew_thresholds(limits, rising):
    """The slew thresholds of the direction as shares of the swing run from the start level."""
    if rising:
        return limits.lower_rise, limits.upper_rise
    return 1.0 - limits.upper_fall, 1.0 - limits.lower_fall


def _duration(slew, limits, rising):
    """Time a straight full-swing edge in the direction takes for a library slew."""
    low, high = _slew_thresholds(limits, rising)
    return slew * limits.derate / (high - low)


# SHAPES
# Each returns the steps between corners after the lead and the corners' shares of the swing run from the
# start level toward the final level.

def _off_grid_ramp(rng, rising, vdd, limits, index, label):
    interval = int(rng.integers(len(index) - 1))
    share = rng.uniform(OFF_GRID_MARGIN, 1.0 - OFF_GRID_MARGIN)
    slew = float(np.exp(np.log(index[interval]) + share * np.log(index[interval + 1] / index[interval])))
    return [_duration(slew, limits, rising)], [1.0]


def _tail_error(amplitude, tau, start, stop, end):
    """Widest distance between the tail amplitude * exp(-s / tau) and the line from it at start to end at stop."""
    first = amplitude * np.exp(-start / tau)
    last = amplitude * np.exp(-stop / tau)
    width = stop - start
    error = abs(last - end)

    # The tail is convex, so the line is farthest inside where their slopes agree
    touch = tau * (first - end) / width
    if last < touch < first:
        at = -tau * np.log(touch / amplitude)
        error = max(error, first + (end - first) * (at - start) / width - touch)
    return error


def _tail(amplitude, tau, tolerance, label):
    """Corners of an exponential tail of the given amplitude, as offsets and the amplitude left at each.

    The last corner sits where the tail is within half the tolerance of zero and takes zero, so that the step
    to the final level and the line into it both stay within the tolerance.
    """
    end = tau * np.log(amplitude / (0.5 * tolerance))
    corners = [0.0]
    while _tail_error(amplitude, tau, corners[-1], end, 0.0) > tolerance:
        start = corners[-1]
        low, high = 0.0, end - start
        for _ in range(60):
            middle = 0.5 * (low + high)
            if _tail_error(amplitude, tau, start, start + middle, amplitude * np.exp(-(start + middle) / tau)) \
                    <= tolerance:
                low = middle
            else:
                high = middle
        if not low > 0.0:
            raise WaveformError(f"{label}: no tail corner after {start:.6g} s keeps within {tolerance:.3g} of the tail")
        corners.append(start + low)
    corners.append(end)
    offsets = np.array(corners)
    left = amplitude * np.exp(-offsets / tau)
    left[-1] = 0.0
    return offsets, left


def _slow_tail(rng, rising, vdd, limits, index, label):
    slew = _log_uniform(rng, index[0], index[-1])
    fraction = rng.uniform(*TAIL_START)
    ramp = fraction * _duration(slew, limits, rising)
    tau = rng.uniform(*TAIL_TIME_CONSTANT) * ramp
    offsets, left = _tail(1.0 - fraction, tau, TOLERANCE / vdd, label)
    return [ramp, *np.diff(offsets)], [fraction, *(1.0 - left[1:])]


def _glitch_remains(rng, rising, vdd, limits, index, label):
    middle = float(np.sqrt(index[0] * index[-1]))
    toward, back, real = (_log_uniform(rng, index[0], middle) for _ in range(3))
    peak = rng.uniform(*GLITCH_PEAK)
    rise = peak * _duration(toward, limits, rising)
    fall = peak * _duration(back, limits, not rising)
    gap = rng.uniform(*GLITCH_GAP) * (rise + fall)
    return [rise, fall, gap, _duration(real, limits, rising)], [peak, 0.0, 0.0, 1.0]


def _two_slopes(rng, rising, vdd, limits, index, label):
    slew = _log_uniform(rng, index[0], index[-1])
    knee = rng.uniform(*KNEE)
    ratio = rng.uniform(*SLOPE_RATIO)
    fast_first = bool(rng.integers(2))
    first, second = (ratio, 1.0) if fast_first else (1.0, ratio)

    def elapsed(share):
        return min(share, knee) / first + max(share - knee, 0.0) / second

    # The slow slope that gives the drawn slew between the thresholds
    low, high = _slew_thresholds(limits, rising)
    slope = (elapsed(high) - elapsed(low)) / (slew * limits.derate)
    return [elapsed(knee) / slope, (elapsed(1.0) - elapsed(knee)) / slope], [knee, 1.0]


def _switches_twice(rng, rising, vdd, limits, index, label):
    directions = (rising, not rising, rising)
    per_slew = sum(_duration(1.0, limits, direction) for direction in directions)
    if per_slew * index[0] >= WINDOW:
        raise WaveformError(f"{label}: three edges at the index's first slew {index[0]:.6g} s take "
                            f"{per_slew * index[0]:.6g} s, which leaves no hold within {WINDOW:.6g} s")

    # Edges together fill at most half the window, the holds take part of the rest
    top = max(index[0], min(index[-1], 0.5 * WINDOW / per_slew))
    edges = [_duration(_log_uniform(rng, index[0], top), limits, direction) for direction in directions]
    holds = (WINDOW - sum(edges)) * rng.uniform(*HOLD_SHARE, size=2)
    return [edges[0], holds[0], edges[1], holds[1], edges[2]], [1.0, 1.0, 0.0, 0.0, 1.0]


SHAPES = {
    "off_grid_ramp": _off_grid_ramp,
    "slow_tail": _slow_tail,
    "glitch_remains": _glitch_remains,
    "two_slopes": _two_slopes,
    "switches_twice": _switches_twice,
}


# WAVEFORM

def _measured_slew(times, volts, vdd, limits, rising, label):
    lower, upper = (limits.lower_rise, limits.upper_rise) if rising else (limits.lower_fall, limits.upper_fall)
    last = []
    for share in (lower, upper):
        found = crossing_times(times, volts, share * vdd, rising)
        if not found.size:
            raise WaveformError(f"{label}: the waveform never {'rises' if rising else 'falls'} through "
                                f"{share * vdd:.6g} V")
        last.append(float(found[-1]))
    low, high = last
    return (high - low if rising else low - high) / limits.derate


def _waveform(kind, rising, number, times, shares, vdd, limits):
    label = _label(kind, rising, number)
    times = np.asarray(times, dtype=float)
    shares = np.asarray(shares, dtype=float)
    keep = np.ones(len(times), dtype=bool)
    keep[1:] = (np.diff(times) >= RESOLUTION) | (np.diff(shares) != 0.0)
    times, shares = times[keep], shares[keep]
    if not (np.diff(times) > 0.0).all():
        raise WaveformError(f"{label}: corners at {times} are not increasing in time")

    start, final = (0.0, vdd) if rising else (vdd, 0.0)
    volts = start + (final - start) * shares
    return Waveform(kind=kind, rising=bool(rising), number=int(number), times=times, volts=volts,
                    slew=_measured_slew(times, volts, vdd, limits, rising, label))


def draw(kind, rising, number, vdd, limits, index, seed):
    """One input waveform of a kind, fixed by the seed, the kind, the direction and the draw number."""
    label = _label(kind, rising, number)
    if kind == "upstream_net":
        raise WaveformError(f"{label}: the upstream net waveform comes from an ngspice run through from_samples")
    if kind not in SHAPES:
        raise WaveformError(f"{label}: unknown kind, the kinds are {', '.join(KINDS)}")
    _check_vdd(vdd, label)
    index = _index(index, label)

    steps, shares = SHAPES[kind](_generator(seed, kind, rising, number), rising, vdd, limits, index, label)
    times = np.cumsum([0.0, LEAD, *steps])
    return _waveform(kind, rising, number, times, [0.0, 0.0, *shares], vdd, limits)


def upstream_slew(rising, number, index, seed):
    """Library slew of the ramp into the inv_2 that drives the upstream net, for the draw whose far end runs
    in the direction rising."""
    index = _index(index, _label("upstream_net", rising, number))
    return _log_uniform(_generator(seed, "upstream_net", rising, number), index[0], index[-1])


def _fit(t, v, tolerance):
    """Positions of the samples kept as corners, each line between them within tolerance of the samples it
    spans."""
    corners = [0]
    while corners[-1] < len(t) - 1:
        first = corners[-1]
        last = first + 1
        while last + 1 < len(t):
            span = slice(first + 1, last + 1)
            line = v[first] + (v[last + 1] - v[first]) * (t[span] - t[first]) / (t[last + 1] - t[first])
            if np.abs(v[span] - line).max() > tolerance:
                break
            last += 1
        corners.append(last)
    return np.array(corners)


def from_samples(t, v, rising, number, vdd, limits, tolerance=TOLERANCE):
    """PWL corners of a sampled far-end waveform, within tolerance volts of the samples clipped at the rails.

    The lead ends at the last sample within tolerance of the start level before the waveform leaves it, and
    the last corner takes the final level at the first sample after which every sample is within tolerance
    of it.
    """
    label = _label("upstream_net", rising, number)
    _check_vdd(vdd, label)
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise WaveformError(f"{label}: times {t.shape} and volts {v.shape} must match and hold two samples or more")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise WaveformError(f"{label}: the samples hold values that are not finite")
    backwards = np.flatnonzero(np.diff(t) <= 0.0)
    if backwards.size:
        raise WaveformError(f"{label}: time does not increase after sample {backwards[0]} ({t[backwards[0]]:.6g} s)")
    if not 0.0 < tolerance < 0.5 * vdd:
        raise WaveformError(f"{label}: tolerance must lie between 0 and half of vdd, got {tolerance}")

    start, final = (0.0, vdd) if rising else (vdd, 0.0)
    v = np.clip(v, 0.0, vdd)
    if abs(v[0] - start) > tolerance:
        raise WaveformError(f"{label}: the samples start at {v[0]:.6g} V, not within {tolerance:.3g} V "
                            f"of the start level {start:.6g} V")
    away = np.abs(v - final) > tolerance
    if away[-1]:
        raise WaveformError(f"{label}: the samples never reach the final level {final:.6g} V within "
                            f"{tolerance:.3g} V, they end at {v[-1]:.6g} V")

    # Lead corner and settling corner
    lead = int(np.argmax(np.abs(v - start) > tolerance)) - 1
    settled = int(np.flatnonzero(away)[-1]) + 1
    t, v = t[lead:settled + 1], v[lead:settled + 1].copy()
    v[0], v[-1] = start, final

    kept = _fit(t, v, tolerance)
    times = np.concatenate([[0.0], t[kept] - t[0] + LEAD])
    volts = np.concatenate([[start], v[kept]])
    return _waveform("upstream_net", rising, number, times, (volts - start) / (final - start), vdd, limits)


def pwl_text(waveform):
    """Corners as an ngspice pwl source's list of time and value."""
    times = [f"{time:.9g}" for time in waveform.times]
    if not (np.diff([float(time) for time in times]) > 0.0).all():
        raise WaveformError(f"{_label(waveform.kind, waveform.rising, waveform.number)}: corners print at equal "
                            "times")
    return " ".join(f"{time} {volts:.9g}" for time, volts in zip(times, waveform.volts))
