from dataclasses import dataclass

import numpy as np

RELATIVE = 0.05
ABSOLUTE = 2e-12
SWING = 0.05
LEAVING = 0.1

# A final edge starts where the output last turned by more than this share of the swing
TURN = 0.01


class FigureError(Exception):
    pass


@dataclass
class Figures:
    """Per node: delay from the input's last threshold crossing and slew, in seconds, and the peak excursion
    toward the other rail (a share of the swing) and any crossing of the output threshold before the input's
    final edge leaves the start level."""
    delay: np.ndarray
    slew: np.ndarray
    peak: np.ndarray
    early: np.ndarray


@dataclass
class Comparison:
    share: float
    figure: str
    error: float
    reference: float
    delay_errors: np.ndarray
    slew_errors: np.ndarray


# CROSSINGS

def crossing_times(t, v, level, rising):
    """Every time the straight lines through the samples pass level in the given sense, a vertical step
    counting at its time."""
    before, after = v[:-1], v[1:]
    if rising:
        hits = np.flatnonzero((before < level) & (after >= level))
    else:
        hits = np.flatnonzero((before > level) & (after <= level))
    share = (level - before[hits]) / (after[hits] - before[hits])
    return t[hits] + share * (t[hits + 1] - t[hits])


def _final_crossing(t, v, level, rising, place, threshold):
    sense = "rise" if rising else "fall"
    found = crossing_times(t, v, level, rising)
    ends_past = v[-1] >= level if rising else v[-1] <= level
    if not found.size or not ends_past:
        raise FigureError(f"{place} never makes its final {sense} through the {threshold} at {level:.6g} V, "
                          f"it runs from {v[0]:.6g} to {v[-1]:.6g} V between {v.min():.6g} and {v.max():.6g} V")
    return float(found[-1])


def _edge_start(t, v, middle, rising, vdd):
    """Where the final edge leaves its last extreme before middle: walking back from middle, the last sample
    at the lowest (rising) or highest volts before the waveform turns back by more than TURN of the swing."""
    k = int(np.searchsorted(t, middle, side="right")) - 1
    backward = (-v if rising else v)[k::-1]
    highest = np.maximum.accumulate(backward)
    turned = np.flatnonzero(backward < highest - TURN * vdd)
    stop = int(turned[0]) if turned.size else len(backward)
    return float(t[k - int(np.argmax(backward[:stop]))])


# MEASUREMENT

def _samples(t, v_input, v_nodes, vdd, label):
    t = np.asarray(t, dtype=float)
    v_input = np.asarray(v_input, dtype=float)
    v_nodes = np.asarray(v_nodes, dtype=float)
    if not (np.isfinite(vdd) and vdd > 0.0):
        raise FigureError(f"{label}: vdd must be positive, got {vdd}")
    if t.ndim != 1 or t.size < 2:
        raise FigureError(f"{label}: sample times of shape {t.shape}, two or more are needed")
    if v_input.shape != t.shape:
        raise FigureError(f"{label}: the input holds {v_input.shape} samples against {t.shape} times")
    if v_nodes.ndim != 2 or v_nodes.shape[0] == 0 or v_nodes.shape[1] != t.size:
        raise FigureError(f"{label}: the nodes hold {v_nodes.shape} samples against {t.size} times, "
                          "(nodes, times) with one node or more is needed")
    for name, values in (("times", t), ("input", v_input), ("nodes", v_nodes)):
        if not np.isfinite(values).all():
            raise FigureError(f"{label}: the {name} hold values that are not finite")
    backwards = np.flatnonzero(np.diff(t) < 0.0)
    if backwards.size:
        raise FigureError(f"{label}: time runs back after sample {backwards[0]} ({t[backwards[0]]:.6g} s)")
    return t, v_input, v_nodes


def measure(t, v_input, v_nodes, vdd, limits, input_rising, output_rising, label):
    """Delay, slew, peak excursion and early crossing of every node of one run, by straight lines between
    the samples."""
    t, v_input, v_nodes = _samples(t, v_input, v_nodes, vdd, label)

    input_level = (limits.input_rise if input_rising else limits.input_fall) * vdd
    start = _final_crossing(t, v_input, input_level, input_rising, f"{label}: the input", "input threshold")

    # The glitch window ends where the input's final edge leaves the start level, so that a
    # final crossing ahead of the input's threshold, as under a slow input, is not early
    leaving = (LEAVING if input_rising else 1.0 - LEAVING) * vdd
    edge = _final_crossing(t, v_input, leaving, input_rising, f"{label}: the input", "start of its final edge")

    output_level = (limits.output_rise if output_rising else limits.output_fall) * vdd
    lower, upper = (limits.lower_rise, limits.upper_rise) if output_rising else (limits.lower_fall, limits.upper_fall)
    nodes = len(v_nodes)
    delay, slew, peak = np.empty(nodes), np.empty(nodes), np.empty(nodes)
    early = np.zeros(nodes, dtype=bool)
    before = t < edge
    for node, v in enumerate(v_nodes):
        place = f"{label}: node {node}"
        middle = _final_crossing(t, v, output_level, output_rising, place, "output threshold")
        delay[node] = middle - start

        # The final edge is timed from the slew threshold it passes first, or, where it starts inside the band,
        # from TURN of the swing past its start, so that a start either side of the threshold moves the slew
        # little and a flat start does not move it at all
        begin = _edge_start(t, v, middle, output_rising, vdd)
        first, last = (lower, upper) if output_rising else (upper, lower)
        turn = float(np.interp(begin, t, v)) + (TURN if output_rising else -TURN) * vdd
        level = max(first * vdd, turn) if output_rising else min(first * vdd, turn)
        found = crossing_times(t, v, level, output_rising)
        found = found[(found >= begin) & (found <= middle)]
        entered = float(found[-1]) if found.size else begin
        left = _final_crossing(t, v, last * vdd, output_rising, place,
                               "upper slew threshold" if output_rising else "lower slew threshold")
        slew[node] = (left - entered) / limits.derate

        # Excursion before the final edge
        reached = np.append(v[before], np.interp(edge, t, v))
        excursion = reached - v[0] if output_rising else v[0] - reached
        peak[node] = max(float(excursion.max()), 0.0) / vdd

        crossings = np.concatenate([crossing_times(t, v, output_level, True),
                                    crossing_times(t, v, output_level, False)])
        early[node] = bool((crossings < edge).any())
    return Figures(delay=delay, slew=slew, peak=peak, early=early)


# JUDGMENT

def allowance(reference):
    return np.maximum(RELATIVE * np.abs(np.asarray(reference, dtype=float)), ABSOLUTE)


def compare(model, reference):
    """The model's errors against the reference, judged by the allowance on delay and slew and by the glitch
    rule on peak and early crossing."""
    nodes = len(reference.delay)
    for name in ("delay", "slew", "peak", "early"):
        if len(getattr(model, name)) != nodes:
            raise FigureError(f"the model has {len(getattr(model, name))} nodes of {name}, the reference {nodes}")
    delay_errors = np.asarray(model.delay, float) - np.asarray(reference.delay, float)
    slew_errors = np.asarray(model.slew, float) - np.asarray(reference.slew, float)
    peak_errors = np.asarray(model.peak, float) - np.asarray(reference.peak, float)

    # Candidates in a fixed order, so that equal shares go to the first
    candidates = []
    for name, errors, values, shares in (
        ("delay", delay_errors, reference.delay, np.abs(delay_errors) / allowance(reference.delay)),
        ("slew", slew_errors, reference.slew, np.abs(slew_errors) / allowance(reference.slew)),
        ("peak", peak_errors, reference.peak, np.abs(peak_errors) / SWING),
    ):
        for node in range(nodes):
            candidates.append((float(shares[node]), f"{name} at node {node}", float(errors[node]),
                               float(values[node])))
    for node in range(nodes):
        if bool(model.early[node]) != bool(reference.early[node]):
            candidates.append((np.inf, f"early crossing at node {node}",
                               float(model.early[node]) - float(reference.early[node]), float(reference.early[node])))

    share, figure, error, value = candidates[_first_greatest([c[0] for c in candidates], "figure")]
    return Comparison(share=share, figure=figure, error=error, reference=value,
                      delay_errors=delay_errors, slew_errors=slew_errors)


def _first_greatest(shares, what):
    if not shares:
        raise FigureError(f"no {what} to judge")
    for position, share in enumerate(shares):
        if np.isnan(share):
            raise FigureError(f"{what} {position} has a share that is not a number")
    return max(range(len(shares)), key=shares.__getitem__)


def worst(comparisons):
    return _first_greatest([c.share for c in comparisons], "comparison")
