import numpy as np


class MeasureError(Exception):
    pass


# INPUT RAMP

def ramp(slew, vdd, lower, upper, derate, rising, start=0.0):
    """Corners of the straight input ramp for a Liberty slew, times and volts of shape slew.shape + (2,)."""
    if not 0.0 <= lower < upper <= 1.0:
        raise MeasureError(f"slew thresholds must satisfy 0 <= lower < upper <= 1, got {lower} and {upper}")
    if not derate > 0.0:
        raise MeasureError(f"slew derate must be positive, got {derate}")
    slew = np.asarray(slew, dtype=float)
    if not (np.isfinite(slew) & (slew >= 0.0)).all():
        raise MeasureError(f"slew must be finite and not negative, got {slew}")

    # As slew_derate_from_library defines, the ramp passes from lower to upper in slew * derate
    duration = slew * derate / (upper - lower)
    begin = np.broadcast_to(np.asarray(start, dtype=float), duration.shape)
    times = np.stack([begin, begin + duration], axis=-1)
    levels = np.array([0.0, vdd] if rising else [vdd, 0.0])
    volts = np.broadcast_to(levels, times.shape).copy()

    # The times are case-major like simulate's breakpoints, so delay_and_slew takes them transposed
    return times, volts


# CROSSINGS

def _sense(rising):
    return "rise" if rising else "fall"


def _place(name, case):
    return (f"{name}: " if name else "") + (f"case {case}: " if case is not None else "")


def _missing(t, v, level, rising, place):
    before, after = v[:-1], v[1:]
    if rising:
        opposite = (before > level) & (after <= level)
    else:
        opposite = (before < level) & (after >= level)
    if opposite.any():
        moment = t[np.argmax(opposite) + 1]
        detail = f"it {_sense(not rising)}s through it by {moment:.6g} s instead"
    elif np.isfinite(v).any():
        detail = f"it stays between {np.nanmin(v):.6g} and {np.nanmax(v):.6g} V"
    else:
        detail = "it holds no finite value"
    return f"{place}the waveform never {_sense(rising)}s through {level:.6g} V, {detail}"


def _first_crossings(t, v, level, rising, quadratic, name=None, batch=True):
    """First crossing of each column of t and v, both (K, B), through level in the given sense."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 2 or len(t) < 2:
        raise MeasureError(f"times {t.shape} and volts {v.shape} must match and hold two points or more")
    if quadratic and len(t) % 2 == 0:
        raise MeasureError(
            f"quadratic crossing needs the engine layout of 2 steps + 1 rows, got {len(t)}"
        )
    cases = t.shape[1]
    level = np.broadcast_to(np.asarray(level, dtype=float), (cases,))

    # Segments crossing in sense
    before, after = v[:-1], v[1:]
    if rising:
        hits = (before < level) & (after >= level)
    else:
        hits = (before > level) & (after <= level)
    found = hits.any(axis=0)
    if not found.all():
        raise MeasureError("\n".join(
            _missing(t[:, case], v[:, case], level[case], rising, _place(name, case if batch else None))
            for case in np.flatnonzero(~found)
        ))

    index = hits.argmax(axis=0)
    columns = np.arange(cases)
    t_a, t_b = t[index, columns], t[index + 1, columns]
    v_a, v_b = v[index, columns], v[index + 1, columns]
    width = t_b - t_a

    if not quadratic:
        times = t_a + (level - v_a) / (v_b - v_a) * width
    else:
        # Quadratic over the step
        first = 2 * (index // 2)
        t0, t1, t2 = (t[first + offset, columns] for offset in range(3))
        v0, v1, v2 = (v[first + offset, columns] for offset in range(3))
        with np.errstate(divide="ignore", invalid="ignore"):
            d1 = (v1 - v0) / (t1 - t0)
            d2 = ((v2 - v1) / (t2 - t1) - d1) / (t2 - t0)
            slope = d1 + d2 * (2.0 * t_a - t0 - t1)

            # Both roots of d2 u^2 + slope u + (v_a - level) in u = t - t_a.
            # The second form stays accurate when d2 is small or zero.
            offset = v_a - level
            sign = np.where(slope >= 0.0, 1.0, -1.0)
            half = -0.5 * (slope + sign * np.sqrt(np.maximum(slope**2 - 4.0 * d2 * offset, 0.0)))
            roots = np.stack([half / d2, offset / half])

        # Root inside the segment
        outside = np.maximum(np.maximum(-roots, roots - width), 0.0)
        outside = np.where(np.isnan(outside), np.inf, outside)
        chosen = roots[outside.argmin(axis=0), columns]
        times = t_a + np.clip(chosen, 0.0, width)

    if not np.isfinite(times).all():
        bad = np.flatnonzero(~np.isfinite(times))[0]
        raise MeasureError(
            f"{_place(name, bad if batch else None)}crossing of {level[bad]:.6g} V between "
            f"{t_a[bad]:.6g} and {t_b[bad]:.6g} s is not finite, times may repeat"
        )
    return times


def crossing(t, v, level, rising, quadratic=True):
    """First time one waveform crosses level volts in the given sense."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1:
        raise MeasureError(f"crossing takes one waveform, got times of shape {t.shape}")
    return float(_first_crossings(t[:, None], v[:, None], level, rising, quadratic, batch=False)[0])


def crossings(result, node, level, rising):
    """First crossing of one node through level volts for every case of a Result, (B,)."""
    t, v = result.waveform(node)
    return _first_crossings(t, v, level, rising, quadratic=True, name=f"node {node}")


# DELAY AND SLEW

def delay_and_slew(
    input_times,
    input_volts,
    output_times,
    output_volts,
    *,
    vdd,
    input_rising,
    output_rising,
    input_threshold,
    output_threshold,
    lower,
    upper,
    derate,
    quadratic=True,
):
    """Liberty delay and output transition from input and output waveforms.

    The output is read by quadratics through the engine's step layout, or by straight lines with quadratic
    False, as for an ngspice waveform.
    """
    single = np.ndim(output_times) == 1

    def columns(values):
        values = np.asarray(values, dtype=float)
        return values[:, None] if values.ndim == 1 else values

    t_in, v_in = columns(input_times), columns(input_volts)
    t_out, v_out = columns(output_times), columns(output_volts)

    # Straight lines join the input, exact for a PWL source
    start = _first_crossings(t_in, v_in, input_threshold * vdd, input_rising, False, "input", not single)
    middle = _first_crossings(t_out, v_out, output_threshold * vdd, output_rising, quadratic, "output", not single)
    low = _first_crossings(t_out, v_out, lower * vdd, output_rising, quadratic, "output", not single)
    high = _first_crossings(t_out, v_out, upper * vdd, output_rising, quadratic, "output", not single)

    delay = middle - start
    transition = (high - low if output_rising else low - high) / derate
    if single:
        return float(delay[0]), float(transition[0])
    return delay, transition
