import json
import math
import os
import zipfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import make_interp_spline

from .. import kits, spice
from ..netlist import Device
from .grids import (centre_sample, centres_of, charge_axis, difference_axis, graded, integrated, grid_points, interpolant, spline, sweep, to_nodes, unit,
                    values_line, within)
from .stage import CENTRES, CENTRE_SEED, FREQUENCY, ac_capacitance

# A core runs over its gate, drain and source volts against its body, tabulated
# over (v_g, u, m) with u = v_d - v_s and m = (v_d + v_s) / 2
NETS = ("g", "d", "s")
PAIR = (1, 2)
COORDINATES = ("g", "d-s", "(d+s)/2")
ENDS = ("d", "s")

# Grid counts per axis: first and largest; u has twice the intervals of g and m
FIRST_COUNT = 49
COUNT_LIMIT = 97
HELD_OUT_LIMIT = 0.005
BETWEEN_LIMIT = 0.02

# Steps that each grid runs past the box, so that no point of the box lies in an end
# interval, where a not-a-knot spline's slope is least sure; a pfet core at ss missed
# its slope along v_g by 5.5% in the end interval at the box's edge without them
PADDING = 2

# Gate overlap sweeps run over v_g - v_d from -OVERLAP_SPAN to OVERLAP_SPAN times VDD, which covers the
# grid's corners, where a node lies up to VDD past the box
OVERLAP_SPAN = 2.5
OVERLAP_POINTS = 1001

# BSIM4's d2I/dv2 steps where the channel ends meet, at u = 0, and a current
# spline with two continuous derivatives follows that step only where its
# intervals are short, so each interval either side of u = 0 is halved this many times
GRADING = 5


class CoreError(Exception):
    pass


@dataclass(frozen=True)
class CoreKey:
    model: str
    width: float
    length: float
    fingers: int = 1

    @property
    def name(self):
        return f"{self.model}_w{self.width:g}_l{self.length:g}_nf{self.fingers}"

    def body(self, vdd):
        try:
            return 0.0 if kits.device_type(self.model) > 0 else vdd
        except kits.KitError as error:
            raise CoreError(f"core {self.name}: {error}") from None

    def device(self):
        sizes = (("w", f"{self.width:g}"), ("l", f"{self.length:g}"), ("nf", str(self.fingers)))
        return Device("X0", "d", "g", "s", "b", kits.core_name(self.model), self.width, self.length,
                      sizes + kits.CORE_GEOMETRY)


def key_of(device):
    """The core that serves a device of a cell: its model, width, length and finger count."""
    return CoreKey(device.model, round(device.width, 9), round(device.length, 9),
                   int(float(dict(device.params).get("nf", 1))))


# COORDINATES

def table_grids(corner, count):
    """Uniform grids of (v_g, u, m): g and m with lines at 0 and VDD, u with one at 0 and twice the intervals,
    each with PADDING steps past its span."""
    return [padded(grid) for grid in (charge_axis(corner, count), difference_axis(corner, 2 * count - 1),
                                      charge_axis(corner, count))]


def padded(grid):
    step = grid[1] - grid[0]
    return np.concatenate([grid[0] - step * np.arange(PADDING, 0, -1), grid, grid[-1] + step * np.arange(1, PADDING + 1)])


def grids_of(corner, count):
    """The core's grids: as table_grids, with u graded next to zero."""
    uniform = table_grids(corner, count)
    return [uniform[0], graded(uniform[1], (0.0,), GRADING), uniform[2]]


def charge_rails(corner):
    """Lines where a charge's slope may step: u = 0, and the rails of g and m, which are grid lines anyway."""
    return [(0.0, corner.vdd), (0.0,), (0.0, corner.vdd)]


def to_table(points):
    points = np.asarray(points, float)
    table = points.copy()
    table[..., 1] = points[..., 1] - points[..., 2]
    table[..., 2] = (points[..., 1] + points[..., 2]) / 2
    return table


def from_table(points):
    return to_nodes(points, PAIR)


# DECKS

def vectors(key):
    """ngspice vectors of each quantity: the currents that the pair's sources deliver and BSIM4's charges.

    BSIM4 reports its intrinsic charges only, multiplied by the device type;
    the gate overlap charges are added from overlap_job.
    """
    transistor = f"@m.x0.{kits.transistor_name(key.model)}"
    found = {f"current {end}": f"i(b_n{position + 1})" for position, end in zip(PAIR, ENDS)}
    found.update({f"charge {net}": f"{transistor}[q{net}]" for net in NETS})
    return found


def fields(key, corner, title, swept=True):
    """Deck parts: gate n1, drain n2, source n3 and body f1. Swept, u and m drive n2 and n3 through
    behavioural sources; otherwise every node has its own source.

    A core has no junctions to conduct past the rails, so its corners of the
    (u, m) grid are simulated as they are, up to VDD past the box, with no
    levelling off that would bend the splines next to the box's edges.
    """
    device = key.device()
    line = device.line().replace("X0 d g s b", "X0 n2 n1 n3 f1", 1)
    sources = ["v_n1 n1 0 dc 0 ac 0"]
    if swept:
        sources += ["v_u u 0 dc 0", "v_m m 0 dc 0",
                    "b_n2 n2 0 v = v(m) + v(u) / 2", "b_n3 n3 0 v = v(m) - v(u) / 2"]
    else:
        sources += ["v_n2 n2 0 dc 0 ac 0", "v_n3 n3 0 dc 0 ac 0"]
    sources.append(f"v_f1 f1 0 dc {key.body(corner.vdd):.9g}")
    return {"title": title, "models": kits.core_models(corner.process, [key.model]), "temp": f"{corner.temp:g}",
            "devices": line, "sources": "\n".join(sources)}


SOURCES = ("v_n1", "v_u", "v_m")


def sweep_plan(corner, count):
    """For the grid and for the cell centres: the uniform grids that ngspice's dc sweeps, the extra u
    values of the grading, and the grids wanted."""
    base = table_grids(corner, count)
    wanted = grids_of(corner, count)
    plan = {}
    for name, swept, target in (("dc", base, wanted), ("centres", centres_of(base), centres_of(wanted))):
        extra = [x for x in target[1] if not np.isclose(swept[1], x, rtol=0.0, atol=1e-12).any()]
        plan[name] = (swept, extra, target)
    return plan


def sweep_lines(values, name, names, fixed_u=False):
    """dc lines over uniform value lists of (g, u, m), g looped outermost, u then swept and m fastest.

    With fixed_u, u is held where an alter left it and only g and m are swept.
    """
    inner = f"v_m {sweep(values[2][0], values[2][1] - values[2][0], len(values[2]))}"
    middle = "" if fixed_u else f" v_u {sweep(values[1][0], values[1][1] - values[1][0], len(values[1]))}"
    return [
        "setplot const",
        values_line(f"outer_{name}", values[0]),
        "let i = 0",
        f"while i < {len(values[0])}",
        f"  alter v_n1 dc = outer_{name}[i]",
        f"  dc {inner}{middle}",
        f"  write {name}_{{$&i}}.raw {names}",
        "  destroy all",
        "  let i = i + 1",
        "end",
    ], [f"{name}_{i}.raw" for i in range(len(values[0]))]


def dc_job(key, corner, count, label):
    """Currents and charges on the grid and, apart, at the grid-cell centres.

    ngspice sweeps only uniform steps, so each extra u value of the grading is
    swept apart with u held.
    """
    quantities = vectors(key)
    names = " ".join(list(quantities.values()) + ["v(n1)", "v(n2)", "v(n3)"])
    lines = [f"save all {' '.join(v for v in quantities.values() if v.startswith('@'))}"]
    outputs = []
    for name, (swept, extra, _) in sweep_plan(corner, count).items():
        found, files = sweep_lines(swept, name, names)
        lines += found
        outputs += files
        for number, volts in enumerate(extra):
            lines.append(f"alter v_u dc = {volts:.12g}")
            found, files = sweep_lines(swept, f"{name}_extra{number}", names, fixed_u=True)
            lines += found
            outputs += files
    deck = fields(key, corner, f"core {label}")
    deck["sweeps"] = "\n".join(lines)
    return spice.Job(label, spice.template("branch_dc.sp").substitute(deck), tuple(outputs))


def overlap_job(key, corner, label):
    """The gate overlap capacitances over v_g with drain and source at zero, so over v_gd = v_gs = v_g."""
    vectors = [f"@m.x0.{kits.transistor_name(key.model)}[{name}]" for name in ("cgdo", "cgso", "cgbo")]
    start = -OVERLAP_SPAN * corner.vdd
    step = 2 * OVERLAP_SPAN * corner.vdd / (OVERLAP_POINTS - 1)
    lines = [f"save all {' '.join(vectors)}", f"dc v_n1 {sweep(start, step, OVERLAP_POINTS)}",
             f"write overlap.raw v(n1) {' '.join(vectors)}"]
    deck = fields(key, corner, f"core overlap {label}")
    deck["sweeps"] = "\n".join(lines)
    return spice.Job(label, spice.template("branch_dc.sp").substitute(deck), ("overlap.raw",))


@dataclass
class Overlap:
    """Gate overlap charges of the drain and source sides over v_g - v_d and v_g - v_s, and the gate-body
    overlap capacitance."""
    volts: np.ndarray
    drain: np.ndarray
    source: np.ndarray
    body: float

    def charges(self, nodes, body_level):
        """Overlap charges at gate, drain and source for node volts (..., 3)."""
        gate, drain, source = nodes[..., 0], nodes[..., 1], nodes[..., 2]
        on_drain = make_interp_spline(self.volts, self.drain, k=3)(gate - drain)
        on_source = make_interp_spline(self.volts, self.source, k=3)(gate - source)
        return {"g": on_drain + on_source + self.body * (gate - body_level), "d": -on_drain, "s": -on_source}


def read_overlap(result, key, corner, label):
    arrays = result.arrays["overlap.raw"]
    names = [f"@m.x0.{kits.transistor_name(key.model)}[{name}]".lower() for name in ("cgdo", "cgso", "cgbo")]
    missing = [name for name in ["v(n1)"] + names if name not in arrays]
    if missing:
        raise CoreError(f"{label}: overlap sweep gave no {', '.join(missing)}")
    volts = arrays["v(n1)"].real
    expected = np.linspace(-OVERLAP_SPAN * corner.vdd, OVERLAP_SPAN * corner.vdd, OVERLAP_POINTS)
    if volts.size != OVERLAP_POINTS or not np.allclose(volts, expected, rtol=0.0, atol=1e-6):
        raise CoreError(f"{label}: overlap sweep is not on its grid of {OVERLAP_POINTS} points")
    drain, source, body = (arrays[name].real for name in names)
    if not all(np.all(np.isfinite(values)) and np.all(values >= 0.0) for values in (drain, source, body)):
        raise CoreError(f"{label}: overlap capacitances are negative or not finite")
    if np.ptp(body) > 1e-9 * max(float(body.max()), 1e-30):
        raise CoreError(f"{label}: gate-body overlap capacitance varies with v_g")
    return Overlap(expected, integrated(expected, drain, 0.0), integrated(expected, source, 0.0), float(body[0]))


def terminal_charges(values, grids, overlap, key, corner):
    """Terminal charges from BSIM4's intrinsic ones and the overlap charges.

    BSIM4 reports its charges multiplied by the device type and, where it
    runs the device reversed (type times v_ds below zero), with drain and
    source swapped, so both are undone here.
    """
    nodes = from_table(grid_points(grids))
    kind = kits.device_type(key.model)
    reversed_mode = kind * (nodes[..., 1] - nodes[..., 2]) < 0.0
    intrinsic = {"g": values["charge g"],
                 "d": np.where(reversed_mode, values["charge s"], values["charge d"]),
                 "s": np.where(reversed_mode, values["charge d"], values["charge s"])}
    added = overlap.charges(nodes, key.body(corner.vdd))
    found = dict(values)
    for net in NETS:
        found[f"charge {net}"] = kind * intrinsic[net] + added[net]
    return found


def read_sweep(result, key, corner, grids, name, label):
    """Quantities {name: array over grids} from the files of one sweep, its node volts checked against the grids."""
    shape = tuple(len(grid) for grid in grids)
    parts = [result.arrays[f"{name}_{i}.raw"] for i in range(len(grids[0]))]
    expected = from_table(grid_points(grids))
    found = {}
    for quantity, vector in vectors(key).items():
        try:
            values = np.concatenate([np.atleast_1d(part[vector.lower()].real) for part in parts])
        except KeyError:
            raise CoreError(f"{label}: {name} sweep gave no {vector}") from None
        if values.size != math.prod(shape):
            raise CoreError(f"{label}: {name} sweep gave {values.size} points, expected {math.prod(shape)}")
        if not np.all(np.isfinite(values)):
            raise CoreError(f"{label}: {name} sweep has non-finite {quantity}")
        found[quantity] = values.reshape(shape)
    for position in range(3):
        volts = np.concatenate([np.atleast_1d(part[f"v(n{position + 1})"].real) for part in parts]).reshape(shape)
        if not np.allclose(volts, expected[..., position], rtol=0.0, atol=1e-6):
            raise CoreError(f"{label}: {name} sweep of n{position + 1} is off its grid")
    return found


def unpack_dc(result, key, corner, count, name, label):
    """Quantities over the core's grid, or over its cell centres for name "centres", the extra u values slotted in."""
    swept, extra, target = sweep_plan(corner, count)[name]
    found = read_sweep(result, key, corner, swept, name, label)
    slabs = [(x, {q: values[:, [p], :] for q, values in found.items()}) for p, x in enumerate(swept[1])]
    for number, volts in enumerate(extra):
        grids = [swept[0], np.array([volts]), swept[2]]
        slabs.append((volts, read_sweep(result, key, corner, grids, f"{name}_extra{number}", label)))
    values = {}
    for quantity in found:
        chosen = []
        for x in target[1]:
            match = [slab[quantity] for volts, slab in slabs if abs(volts - x) <= 1e-12]
            if not match:
                raise CoreError(f"{label}: {name} sweep has no value at u = {x:g}")
            chosen.append(match[0])
        values[quantity] = np.concatenate(chosen, axis=1)
    return values


def excitations(indent):
    """Control lines that force each node with 1 V AC in turn and record every node's current."""
    lines = []
    for e in range(3):
        lines += [f"{indent}alter v_n{p + 1} ac = {int(p == e)}" for p in range(3)]
        lines.append(f"{indent}ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        lines += [f"{indent}let c_{p + 1}_{e + 1}[k] = imag(i(v_n{p + 1}))" for p in range(3)]
        lines.append(f"{indent}destroy all")
    return lines


def ac_points_job(key, corner, points, label):
    """AC at a list of points, one row of node volts (g, d, s) each."""
    lines = []
    for point in points:
        lines += [f"alter v_n{p + 1} dc = {volts:.12g}" for p, volts in enumerate(point)]
        lines += excitations("") + ["let k = k + 1"]
    names = [f"c_{p + 1}_{e + 1}" for e in range(3) for p in range(3)]
    deck = fields(key, corner, f"core capacitance {label}", swept=False)
    deck.update(count=len(points), allocate="\n".join(f"let {name} = vector(points)" for name in names),
                points="\n".join(lines), vectors=" ".join(names))
    return spice.Job(label, spice.template("branch_ac.sp").substitute(deck), ("ac.raw",))


def unpack_capacitance(result, count, label):
    """Capacitances {net: {excited net: (count,)}} of an ac_points_job."""
    capacitance = {}
    for e, excited in enumerate(NETS):
        for p, net in enumerate(NETS):
            capacitance.setdefault(net, {})[excited] = ac_capacitance(result.arrays["ac.raw"], f"c_{p + 1}_{e + 1}",
                                                                      count, label)
    return capacitance


# TABLE

@dataclass
class Core:
    key: CoreKey
    corner: str
    vdd: float
    grids: list
    current: dict
    charge: dict
    quality: dict = field(default_factory=dict)

    def current_splines(self):
        return {end: interpolant(self.grids, self.current[end]) for end in ENDS}

    def charge_splines(self):
        rails = [(0.0, self.vdd), (0.0,), (0.0, self.vdd)]
        return {net: spline(self.grids, self.charge[net], rails) for net in NETS}

    @property
    def misses(self):
        return list(self.quality.get("misses", []))


def inside_box(grids, corner):
    return np.all(within(from_table(grid_points(grids)), corner), axis=-1)


def held_out(grids, values, centres, corner):
    """Worst error of each quantity's spline at the cell centres inside the box, as a share of its range there."""
    points = grid_points(centres_of(grids)).reshape(-1, 3)
    kept = np.all(within(from_table(points), corner), axis=1)
    inside = inside_box(grids, corner)
    rails = charge_rails(corner)
    worst = {}
    for quantity, table in values.items():
        fitted = interpolant(grids, table) if quantity.startswith("current") else spline(grids, table, rails)
        span = share_span(table[inside])
        worst[quantity] = float(np.abs(fitted(points[kept]) - centres[quantity].ravel()[kept]).max() / span)
    return worst


def share_span(values):
    span = float(values.max() - values.min()) or float(np.abs(values).max())
    if not span > 0.0:
        raise CoreError("a core quantity is zero on the whole grid")
    return span


def slope_ranges(core, corner):
    """Range of each charge slope over the grid points inside the box: {net: {excited net: span}}."""
    splines = core.charge_splines()
    points = grid_points(core.grids).reshape(-1, 3)
    points = points[np.all(within(from_table(points), corner), axis=1)]
    spans = {}
    for net, table in splines.items():
        slopes = node_slopes(table, points)
        spans[net] = {excited: share_span(slopes[:, e]) for e, excited in enumerate(NETS)}
    return spans


def node_slopes(table, points):
    """Slopes of a table spline over node volts (g, d, s) at table points: (m, 3)."""
    return over_nodes(np.stack([table(points, nu=unit(3, a)) for a in range(3)], axis=1))


def over_nodes(along):
    """Slopes over (g, u, m) on axis 1 as slopes over (v_g, v_d, v_s): d/dv_d = d/du + d/dm / 2 and
    d/dv_s = -d/du + d/dm / 2."""
    return np.stack([along[:, 0], along[:, 1] + along[:, 2] / 2, -along[:, 1] + along[:, 2] / 2], axis=1)


def between_points(core, corner, points, simulated):
    """Each charge slope against simulated AC at node-volt points, as a share of that slope's range in the box."""
    spans = slope_ranges(core, corner)
    splines = core.charge_splines()
    table_points = to_table(points)
    worst = {}
    for net, table in splines.items():
        slopes = node_slopes(table, table_points)
        for e, excited in enumerate(NETS):
            worst[f"{net}/{excited}"] = float(np.abs(slopes[:, e] - simulated[net][excited]).max()
                                              / spans[net][excited])
    return worst


def centre_points(grids, corner, count, seed):
    """A fixed draw of cell centres inside the box, in node volts (g, d, s)."""
    return from_table(centre_sample(grids, count, seed, PAIR, corner))


def tabulate(keys, corner, label="", executor=None, counts=None):
    """A core table for each key, from its count in counts or FIRST_COUNT; refinement stops at COUNT_LIMIT
    and a table that still misses is kept and says so."""
    keys = list(dict.fromkeys(keys))
    counts = {key: (counts or {}).get(key, FIRST_COUNT) for key in keys}
    history = {key: [] for key in keys}
    seconds = dict.fromkeys(keys, 0.0)
    runs = dict.fromkeys(keys, 0)
    finished = {}
    names = {key: f"{label} core {key.name}".strip() for key in keys}

    # OVERLAP
    jobs = [overlap_job(key, corner, f"{names[key]} overlap") for key in keys]
    overlaps = {}
    for key, job, result in zip(keys, jobs, spice.run_all(jobs, executor)):
        overlaps[key] = read_overlap(result, key, corner, job.label)
        runs[key] += 1
        seconds[key] += result.seconds

    # CURRENTS AND CHARGES
    pending = list(keys)
    while pending:
        jobs = [dc_job(key, corner, counts[key], f"{names[key]} dc {counts[key]}") for key in pending]
        results = spice.run_all(jobs, executor)
        again = []
        for key, job, result in zip(pending, jobs, results):
            runs[key] += 1
            seconds[key] += result.seconds
            count = counts[key]
            grids = grids_of(corner, count)
            values = terminal_charges(unpack_dc(result, key, corner, count, "dc", job.label), grids, overlaps[key],
                                  key, corner)
            centres = terminal_charges(unpack_dc(result, key, corner, count, "centres", job.label), centres_of(grids),
                                   overlaps[key], key, corner)
            worst = held_out(grids, values, centres, corner)
            history[key].append({"count": count, "worst": worst})
            currents = max(worst[f"current {end}"] for end in ENDS)
            if currents < HELD_OUT_LIMIT or 2 * count - 1 > COUNT_LIMIT:
                finished[key] = (grids, values)
            else:
                counts[key] = 2 * count - 1
                again.append(key)
        pending = again

    # CAPACITANCE BETWEEN GRID POINTS
    cores = []
    jobs = []
    for key in keys:
        grids, values = finished[key]
        core = Core(key, corner.name, corner.vdd, grids,
                    {end: values[f"current {end}"] for end in ENDS}, {net: values[f"charge {net}"] for net in NETS})
        cores.append(core)
        jobs.append(ac_points_job(key, corner, centre_points(grids, corner, CENTRES, CENTRE_SEED),
                                  f"{names[key]} centres"))
    results = spice.run_all(jobs, executor)
    for core, job, result in zip(cores, jobs, results):
        key = core.key
        points = centre_points(core.grids, corner, CENTRES, CENTRE_SEED)
        between = between_points(core, corner, points, unpack_capacitance(result, len(points), job.label))
        last = history[key][-1]["worst"]
        misses = [f"held-out current into {end} misses by {100 * last[f'current {end}']:.3g}% of its range at "
                  f"{counts[key]} points" for end in ENDS if not last[f"current {end}"] < HELD_OUT_LIMIT]
        misses += [f"charge slope {name} misses AC between grid points by {100 * value:.3g}% of its range"
                   for name, value in between.items() if not value <= BETWEEN_LIMIT]
        core.quality = {
            "coordinates": list(COORDINATES), "grid": counts[key], "held_out": history[key],
            "between_points": between, "ngspice_runs": runs[key] + 1, "seconds": seconds[key] + result.seconds,
            "misses": misses,
        }
    return cores


# TABLE FILES

def path(build, corner, key):
    return Path(build) / "csm" / "cores" / corner / f"{key.name}.npz"


def write(target, core):
    """One numpy archive per core: the arrays, and the key, corner and quality as JSON text."""
    meta = {
        "key": {"model": core.key.model, "width": core.key.width, "length": core.key.length,
                "fingers": core.key.fingers},
        "corner": core.corner, "vdd": core.vdd, "coordinates": list(COORDINATES),
        "units": {"voltage": "V", "current": "A", "charge": "C"}, "quality": core.quality,
    }
    arrays = {f"grid_{k}": grid for k, grid in enumerate(core.grids)}
    arrays.update({f"current_{end}": core.current[end] for end in ENDS})
    arrays.update({f"charge_{net}": core.charge[net] for net in NETS})
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    scratch = target.with_name(f"{target.stem}.{os.getpid()}.tmp.npz")
    np.savez(scratch, meta=np.array(json.dumps(meta)), **arrays)
    os.replace(scratch, target)


def read(source, key=None):
    """A core table file; with key, the file must hold that core."""
    source = Path(source)
    if not source.exists():
        raise CoreError(f"no core table file {source}")
    try:
        with np.load(source, allow_pickle=False) as archive:
            data = json.loads(str(archive["meta"]))
            grids = [np.asarray(archive[f"grid_{k}"], float) for k in range(3)]
            arrays = {"current": {end: np.asarray(archive[f"current_{end}"], float) for end in ENDS},
                      "charge": {net: np.asarray(archive[f"charge_{net}"], float) for net in NETS}}
        found = CoreKey(str(data["key"]["model"]), float(data["key"]["width"]), float(data["key"]["length"]),
                        int(data["key"]["fingers"]))
        shape = tuple(len(grid) for grid in grids)
        if any(grid.ndim != 1 or not np.all(np.diff(grid) > 0.0) for grid in grids):
            raise ValueError("three increasing grids expected")
        for kind, values in arrays.items():
            for name, array in values.items():
                if array.shape != shape or not np.all(np.isfinite(array)):
                    raise ValueError(f"{kind} {name} of shape {array.shape} on grids of shape {shape}, "
                                     "or not finite")
        core = Core(found, str(data["corner"]), float(data["vdd"]), grids, arrays["current"], arrays["charge"],
                    dict(data["quality"]))
    except (KeyError, TypeError, ValueError, OSError, zipfile.BadZipFile, json.JSONDecodeError) as error:
        raise CoreError(f"{source}: malformed core table file ({error})") from None
    if key is not None and found != key:
        raise CoreError(f"{source}: holds core {found.name}, not {key.name}")
    return core
