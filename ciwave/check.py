import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import branches, build as builder, kits, spice, stages
from .netlist import parse
from .tables import charge, cores, junctions, stage
from .tables.grids import GRID_HIGH, GRID_LOW, centre_sample_2d, charge_interpolant, interpolant, sweep, to_table
from .tables.stage import FREQUENCY

# Limits of the architecture's quality checks
JUMP_LIMIT = 1e-6
DERIVATIVE_LIMIT = 0.02
RESIDUAL_LIMIT = 0.01
RAMP_LIMIT = 0.02
BETWEEN_LIMIT = stage.BETWEEN_LIMIT

POINTS_PER_INTERVAL = 10

# The line sweeps' abstol in amperes: the smallest current difference they resolve
CURRENT_RESOLUTION = 1e-15

# The held-levels of the other axes on axis lines, and of the ramps, as shares of VDD
LEVELS = (0.2, 0.5, 0.8)

# Cell centres for the AC check: a count per table and a seed apart from the build's
CENTRES = 128
CENTRE_SEED = 2

# Ramp over the box in this time each way; the step is a fixed share of it
RAMP_TIME = 1e-9
RAMP_STEPS = 3000

ORDERS = ("I", "dI/dv", "d2I/dv2")


class CheckError(Exception):
    pass


# LINES

@dataclass(frozen=True)
class Line:
    """Node volts origin + x * direction for x from start to stop."""
    name: str
    origin: tuple
    direction: tuple
    start: float
    stop: float

    def points(self, x):
        return np.asarray(self.origin) + np.outer(x, self.direction)


def lines_of(nets, corner):
    """Gummel lines in node volts: each axis at three held levels, and the diagonal and anti-diagonal of each pair.

    On an axis line the other axes take the held levels in turn, each a
    different one, so that no channel pair sits at zero channel voltage. On
    a diagonal or anti-diagonal the other axes sit at VDD / 2.
    """
    low, high = GRID_LOW * corner.vdd, GRID_HIGH * corner.vdd
    count = len(nets)
    found = []
    for k, net in enumerate(nets):
        others = [j for j in range(count) if j != k]
        for turn in range(len(LEVELS) if others else 1):
            origin = [0.0] * count
            for number, j in enumerate(others):
                origin[j] = LEVELS[(turn + number) % len(LEVELS)] * corner.vdd
            direction = [0.0] * count
            direction[k] = 1.0
            held = ", ".join(f"{nets[j]} at {origin[j] / corner.vdd:g} VDD" for j in others)
            found.append(Line(f"along {net}" + (f", {held}" if held else ""), tuple(origin), tuple(direction),
                              low, high))
    for i in range(count):
        for j in range(i + 1, count):
            origin = [corner.vdd / 2] * count
            origin[i] = origin[j] = 0.0
            direction = [0.0] * count
            direction[i] = direction[j] = 1.0
            found.append(Line(f"{nets[i]} = {nets[j]}", tuple(origin), tuple(direction), low, high))
            origin = list(origin)
            origin[j] = corner.vdd
            direction = list(direction)
            direction[j] = -1.0
            found.append(Line(f"{nets[i]} = VDD - {nets[j]}", tuple(origin), tuple(direction), low, high))
    return found


def sample(line, grids, to_table):
    """x of the line at POINTS_PER_INTERVAL points per interval of the finest grid it crosses."""
    origin = to_table(np.asarray(line.origin, float))
    along = to_table(np.asarray(line.origin, float) + np.asarray(line.direction, float)) - origin
    spacing = [np.diff(grid).min() / abs(e) for grid, e in zip(grids, along) if abs(e) > 1e-12]
    step = min(spacing) / POINTS_PER_INTERVAL
    count = int(math.ceil((line.stop - line.start) / step)) + 1
    return np.linspace(line.start, line.stop, count)


def crossings(line, grids, to_table):
    """x where the line crosses an inner grid line of any table axis."""
    origin = to_table(np.asarray(line.origin, float))
    along = to_table(np.asarray(line.origin, float) + np.asarray(line.direction, float)) - origin
    found = []
    for grid, start, e in zip(grids, origin, along):
        if abs(e) > 1e-12:
            x = (grid[1:-1] - start) / e
            found.append(x[(x > line.start) & (x < line.stop)])
    return np.unique(np.concatenate(found)) if found else np.array([])


def directional(spline, points, along, order):
    """order-th derivative of a table spline at table points along the table direction along."""
    axes = len(along)
    if order == 0:
        return spline(points)
    total = np.zeros(len(points))
    if order == 1:
        for k in range(axes):
            if along[k]:
                total += along[k] * spline(points, nu=tuple(int(p == k) for p in range(axes)))
        return total
    for j in range(axes):
        for k in range(axes):
            if along[j] and along[k]:
                nu = tuple(int(p == j) + int(p == k) for p in range(axes))
                total += along[j] * along[k] * spline(points, nu=nu)
    return total


def continuity(spline, line, grids, to_table):
    """Largest jump of I, dI/dx and d2I/dx2 at the line's grid crossings, each as a share of its range."""
    x = sample(line, grids, to_table)
    at = crossings(line, grids, to_table)
    origin = to_table(np.asarray(line.origin, float))
    along = to_table(np.asarray(line.origin, float) + np.asarray(line.direction, float)) - origin
    delta = 1e-6 * min(np.diff(grid).min() for grid in grids)
    worst = []
    for order in range(3):
        values = directional(spline, to_table(line.points(x)), along, order)
        span = resolved(float(values.max() - values.min()), order, x[1] - x[0])

        def at_offset(offset):
            return directional(spline, to_table(line.points(at + offset)), along, order)

        # One-sided limits extrapolated linearly from two points on each side
        left = 2 * at_offset(-delta) - at_offset(-2 * delta)
        right = 2 * at_offset(delta) - at_offset(2 * delta)
        jump = float(np.abs(right - left).max()) if at.size else 0.0
        worst.append(share(jump, span))
    return worst


def share(error, span):
    """error / span; a NaN anywhere gives infinity, so that it fails every limit."""
    if not (math.isfinite(error) and math.isfinite(span)):
        return math.inf
    if span > 0.0:
        return error / span
    return 0.0 if error == 0.0 else math.inf


def derivative_error(spline, line, grids, to_table, x, simulated):
    """Worst gap of the model's dI/dx to ngspice's at the midpoints of the sweep, as a share of ngspice's range."""
    origin = to_table(np.asarray(line.origin, float))
    along = to_table(np.asarray(line.origin, float) + np.asarray(line.direction, float)) - origin
    middle = (x[1:] + x[:-1]) / 2
    measured = np.diff(simulated) / np.diff(x)
    model = directional(spline, to_table(line.points(middle)), along, 1)
    span = resolved(float(measured.max() - measured.min()), 1, x[1] - x[0])
    return share(float(np.abs(model - measured).max()), span)


def resolved(span, order, step):
    """A range along a line, no smaller than what the decks resolve of that derivative of a current.

    Along u = 0 a core carries only gmin's current, linear in the volts, so
    the range of its slope there is ngspice's rounding; below
    CURRENT_RESOLUTION / step**order it cannot scale a share.
    """
    return max(span, CURRENT_RESOLUTION / step**order)


# VIEWS OF TABLES

@dataclass
class View:
    """One stage, core or junction table, in node volts, with what its ngspice decks need."""
    kind: str
    name: str
    corner: object
    nets: tuple
    pair: tuple
    grids: list
    currents: dict
    charge_grids: list = None
    charge: dict = None
    charges: dict = None
    slopes: dict = None
    sides: dict = None
    capacitance: dict = None
    inside: np.ndarray = None
    fields: dict = field(default_factory=dict)

    def to_table(self, points):
        return to_table(points, self.pair)


def stage_view(netlist, table, corner, label):
    arc = table.arc
    nets = (arc.input, arc.output)
    fields = stage.stage_fields(netlist, arc, corner, label, table.complements)
    fixed = [line for line in fields["sources"].splitlines()
             if line.split()[0] not in (stage.source_name(arc.input), stage.source_name(arc.output))]
    view = View(
        kind="stage", name=f"stage {arc.name}", corner=corner, nets=nets, pair=None,
        grids=[table.index_1, table.index_2],
        currents={arc.output: interpolant([table.index_1, table.index_2], table.dc_current)},
        fields={
            "models": fields["models"], "temp": fields["temp"],
            "circuit": f"{fields['stage']}\nx1 {fields['ports']} stage", "sources": "\n".join(fixed),
            "nodes": nets, "currents": {arc.output: arc.output}, "netlist": netlist, "arc": arc,
        },
    )
    if table.output_charge is None:
        return view
    grids = [table.charge_index_1, table.charge_index_2]
    view.charge_grids = grids
    view.charge = {arc.output: table.output_charge, arc.input: table.miller_charge}
    view.charges = {pin: charge_interpolant(grids, values, table.rails) for pin, values in view.charge.items()}
    view.slopes = {pin: [table.capacitance[pin][arc.input], table.capacitance[pin][arc.output]] for pin in nets}
    view.sides = {pin: table.sides[pin] for pin in nets} if table.sides else None
    view.capacitance = table.capacitance
    view.inside = np.ones(tuple(len(grid) for grid in grids), bool)
    return view


def core_view(core, corner, label):
    # The splines are the model's own, built in table coordinates, since a
    # rotated model gives no second derivatives in node volts
    fields = cores.fields(core.key, corner, label, swept=False)
    body = [line for line in fields["sources"].splitlines() if line.startswith("v_f1")]
    return View(
        kind="core", name=f"core {core.key.name}", corner=corner, nets=cores.NETS, pair=cores.PAIR,
        grids=core.grids, currents=core.current_splines(), charge_grids=core.grids, charges=core.charge_splines(),
        fields={
            "models": fields["models"], "temp": fields["temp"], "circuit": fields["devices"], "sources": body[0],
            "nodes": ("n1", "n2", "n3"), "currents": {"d": "n2", "s": "n3"}, "core": core,
        },
    )


def junction_view(junction, device, corner, label):
    """A junction against the kit device less its core, both with the end at the line's volts."""
    rail = "r"
    kit = junctions.kit_line("xkit", device, junction.end, "n1", rail)
    core = junctions.core_line("xcore", device, junction.end, "n1c", rail)
    grid = [junction.grid]
    return View(
        kind="junction", name=f"junction {device.name} {junction.end}", corner=corner, nets=("end",), pair=None,
        grids=grid, currents={"end": junctions.spline(junction.grid, junction.current)}, charge_grids=grid,
        charges={"end": junctions.spline(junction.grid, junction.charge)},
        fields={
            "models": kits.core_models(corner.process, [device.model]), "temp": f"{corner.temp:g}",
            "circuit": f"{kit}\n{core}\ne_copy n1c 0 n1 0 1", "sources": f"v_{rail} {rail} 0 dc {junction.body:.9g}",
            "nodes": ("n1",), "currents": {"end": "n1"}, "subtract": {"end": "i(e_copy)"}, "junction": junction,
        },
    )


# NGSPICE

def line_job(view, lines, samples, label):
    """One DC sweep per line; each axis node is a behavioural source of the swept x."""
    line_sources = []
    for k, node in enumerate(view.fields["nodes"]):
        line_sources += [f"v_base{k + 1} base{k + 1} 0 dc 0", f"v_slope{k + 1} slope{k + 1} 0 dc 0",
                         f"b_{node.lower()} {node} 0 v = v(base{k + 1}) + v(slope{k + 1}) * v(line)"]
    vectors = " ".join([f"i(b_{node.lower()})" for node in view.fields["currents"].values()]
                       + list(view.fields.get("subtract", {}).values()))
    sweeps, outputs = [], []
    for number, (line, x) in enumerate(zip(lines, samples)):
        for k in range(len(view.nets)):
            sweeps.append(f"alter v_base{k + 1} dc = {line.origin[k]:.12g}")
            sweeps.append(f"alter v_slope{k + 1} dc = {line.direction[k]:.12g}")
        step = (x[-1] - x[0]) / (len(x) - 1)
        sweeps += [f"dc v_line {sweep(x[0], step, len(x))}", f"write line{number}.raw {vectors}", "destroy all"]
        outputs.append(f"line{number}.raw")
    deck = spice.template("line_sweep.sp").substitute(
        title=f"line sweeps {label}", models=view.fields["models"], temp=view.fields["temp"],
        circuit=view.fields["circuit"], sources=view.fields["sources"], line_sources="\n".join(line_sources),
        sweeps="\n".join(sweeps))
    return spice.Job(f"{label} line sweeps", deck, tuple(outputs))


def line_currents(result, view, lines, samples):
    """ngspice's current into each current net along each line, with the tables' sign."""
    found = []
    for number, x in enumerate(samples):
        arrays = result.arrays[f"line{number}.raw"]
        currents = {}
        for net, node in view.fields["currents"].items():
            name = f"i(b_{node.lower()})"
            if name not in arrays or arrays[name].size != len(x):
                raise CheckError(f"{view.name}: line {lines[number].name} gave no {name} of {len(x)} points")
            values = np.asarray(arrays[name].real, float)
            subtracted = view.fields.get("subtract", {}).get(net)
            if subtracted is not None:
                if subtracted not in arrays or arrays[subtracted].size != len(x):
                    raise CheckError(f"{view.name}: line {lines[number].name} gave no {subtracted}")
                values = values - arrays[subtracted].real
            if not np.all(np.isfinite(values)):
                raise CheckError(f"{view.name}: line {lines[number].name} has non-finite currents")
            currents[net] = values
        found.append(currents)
    return found


def ramp_lines(view):
    """Three ramps of the first current net, the other axes held at each level.

    A held axis off a rotated pair sits on the charge grid line nearest its
    level; a pair's lines are not lines in node volts.
    """
    corner = view.corner
    ramped = view.nets.index(next(iter(view.currents)))
    low, high = GRID_LOW * corner.vdd, GRID_HIGH * corner.vdd
    found = []
    for level in LEVELS:
        origin = [0.0] * len(view.nets)
        for j in range(len(view.nets)):
            if j == ramped:
                continue
            origin[j] = level * corner.vdd
            if not (view.pair and j in view.pair):
                grid = view.charge_grids[j]
                origin[j] = float(grid[np.argmin(np.abs(grid - origin[j]))])
        direction = [0.0] * len(view.nets)
        direction[ramped] = 1.0
        held = ", ".join(f"{view.nets[j]} at {origin[j]:.4g} V" for j in range(len(view.nets)) if j != ramped)
        found.append(Line(f"ramp of {view.nets[ramped]}" + (f", {held}" if held else ""), tuple(origin),
                          tuple(direction), low, high))
    return found


def ramp_job(view, line, label):
    """v of the ramped node up over the box and, in a second run, down again at the same rate; the others held."""
    ramped = int(np.flatnonzero(line.direction)[0])
    sources = []
    for k, node in enumerate(view.fields["nodes"]):
        name = f"v_{node.lower()}"
        if k == ramped:
            sources.append(f"{name} {node} 0 pwl(0 {line.start:.12g} {RAMP_TIME:.12g} {line.stop:.12g})")
        else:
            sources.append(f"{name} {node} 0 dc {line.origin[k]:.12g}")
    vectors = " ".join([f"i(v_{node.lower()})" for node in view.fields["nodes"]]
                       + list(view.fields.get("subtract", {}).values()))
    deck = spice.template("ramp.sp").substitute(
        title=f"ramp {label}", models=view.fields["models"], temp=view.fields["temp"],
        circuit=view.fields["circuit"], sources=view.fields["sources"], ramp_source="\n".join(sources),
        step=f"{RAMP_TIME / RAMP_STEPS:.12g}", ramp_time=f"{RAMP_TIME:.12g}",
        ramped=f"v_{view.fields['nodes'][ramped].lower()}", start=f"{line.start:.12g}", stop=f"{line.stop:.12g}",
        vectors=f"v({view.fields['nodes'][ramped]}) {vectors}")
    return spice.Job(f"{label} {line.name}", deck, ("up.raw", "down.raw"))


def ramp_runs(result):
    """The vectors of a ramp job's way up and way down."""
    up, down = result.arrays["up.raw"], result.arrays["down.raw"]
    if set(up) != set(down) or "time" not in up:
        raise CheckError(f"{result.label}: the ramp's two runs gave vectors {sorted(up)} and {sorted(down)}")
    return ({name: values.real for name, values in up.items()}, {name: values.real for name, values in down.items()})


def ramp_charge(up, down, start, stop):
    """Charge into a pin against the ramped volts, from half the difference of the up and down currents.

    up holds the way up as (time, volts, current), down the way down as
    (volts, current). current is ngspice's source current, which flows out of
    the pin. The first and last samples of each way are left out, since each
    holds one direction's current or none. Returns the volts and the charge
    from the first of them.
    """
    time, up_v, up_i = (np.asarray(values, float) for values in up)
    down_v, down_i = (np.asarray(values, float) for values in down)
    if not (np.isclose(up_v[0], start) and np.isclose(up_v[-1], stop) and np.isclose(down_v[0], stop)
            and np.isclose(down_v[-1], start)):
        raise CheckError(f"ramp does not run {start:g} V to {stop:g} V and back")
    rate = (up_v[-1] - up_v[0]) / (time[-1] - time[0])
    up_v, up_i = up_v[1:-1], up_i[1:-1]
    down_v, down_i = down_v[1:-1][::-1], down_i[1:-1][::-1]
    low, high = max(up_v[0], down_v[0]), min(up_v[-1], down_v[-1])
    grid = np.linspace(low, high, len(up_v))
    half = (np.interp(grid, up_v, up_i) - np.interp(grid, down_v, down_i)) / 2
    slope = -half / rate
    charge = np.concatenate([[0.0], np.cumsum((slope[1:] + slope[:-1]) / 2 * np.diff(grid))])
    return grid, charge


def ramp_error(view, line, result):
    """Worst gap of each net's ramp charge to its table along the line, as a share of the table's range there."""
    up, down = ramp_runs(result)
    ramped = int(np.flatnonzero(line.direction)[0])
    volts = f"v({view.fields['nodes'][ramped].lower()})"
    worst = 0.0
    for k, net in enumerate(view.nets):
        name = f"i(v_{view.fields['nodes'][k].lower()})"
        subtracted = view.fields.get("subtract", {}).get(net)
        if any(vector not in up for vector in (name, volts, subtracted or name)):
            raise CheckError(f"{view.name}: ramp gave no {name}, {volts} or {subtracted}")
        currents = [run[name] - (run[subtracted] if subtracted else 0.0) for run in (up, down)]
        points, charge = ramp_charge((up["time"], up[volts], currents[0]), (down[volts], currents[1]),
                                     line.start, line.stop)
        table_points = view.to_table(line.points(points))
        tabulated = view.charges[net](table_points)
        tabulated = tabulated - tabulated[0]
        span = float(tabulated.max() - tabulated.min())
        worst = max(worst, share(float(np.abs(charge - tabulated).max()), span))
    return worst


def ac_job(view, points, label):
    if view.kind == "stage":
        return stage.ac_points_job(view.fields["netlist"], view.fields["arc"], view.corner, points, label)
    if view.kind == "core":
        return cores.ac_points_job(view.fields["core"].key, view.corner, points, label)
    lines = []
    for point in points:
        lines += [f"alter v_n1 dc = {point[0]:.12g}", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  "let c_end[k] = imag(i(v_n1)) - imag(i(e_copy))", "destroy all", "let k = k + 1"]
    deck = spice.template("branch_ac.sp").substitute(
        title=f"junction capacitance {label}", models=view.fields["models"], temp=view.fields["temp"],
        devices=view.fields["circuit"], sources=f"{view.fields['sources']}\nv_n1 n1 0 dc 0 ac 1", count=len(points),
        allocate="let c_end = vector(points)", points="\n".join(lines), vectors="c_end")
    return spice.Job(label, deck, ("ac.raw",))


def centre_points(view):
    """The check's own draw of charge-grid cell centres, in node volts."""
    if view.kind == "stage":
        return centre_sample_2d(*view.charge_grids, CENTRES, CENTRE_SEED)
    if view.kind == "core":
        return cores.centre_points(view.charge_grids, view.corner, CENTRES, CENTRE_SEED)
    inside = [(a + b) / 2 for a, b in zip(view.charge_grids[0], view.charge_grids[0][1:])
              if GRID_LOW * view.corner.vdd <= (a + b) / 2 <= GRID_HIGH * view.corner.vdd]
    generator = np.random.default_rng(CENTRE_SEED)
    chosen = np.sort(generator.choice(len(inside), size=min(CENTRES, len(inside)), replace=False))
    return np.asarray(inside)[chosen][:, None]


def between_error(view, points, result, label):
    if view.kind == "stage":
        netlist, arc = view.fields["netlist"], view.fields["arc"]
        simulated = stage.unpack_capacitance(result.arrays["ac.raw"], netlist, arc, len(points), label)
        model = stage.ChargeModel(view.charges[arc.output], view.charges[arc.input])
        worst, _ = stage.between_points(view.capacitance, arc, model, points, simulated)
        return max(worst.values())
    if view.kind == "core":
        simulated = cores.unpack_capacitance(result, len(points), label)
        return max(cores.between_points(view.fields["core"], view.corner, points, simulated).values())
    if "c_end" not in result.arrays["ac.raw"] or result.arrays["ac.raw"]["c_end"].size != len(points):
        raise CheckError(f"{label}: AC result c_end missing or short")
    simulated = -result.arrays["ac.raw"]["c_end"].real / (2 * math.pi * FREQUENCY)
    junction = view.fields["junction"]
    box = (junction.grid >= GRID_LOW * view.corner.vdd) & (junction.grid <= GRID_HIGH * view.corner.vdd)
    span = float(np.ptp(junction.capacitance[box]))
    slope = view.charges["end"](points, nu=(1,))
    return share(float(np.abs(slope - simulated).max()), span)


# CHECKS

@dataclass
class Outcome:
    library: str
    corner: str
    cell: str
    table: str
    jumps: list
    derivative: float
    residual: float = None
    ramp: float = None
    between: float = None
    worst_line: str = ""
    ngspice_runs: int = 0

    @property
    def failures(self):
        found = [f"{order} jumps by {value:.3g} of its range" for order, value in zip(ORDERS, self.jumps)
                 if not value <= JUMP_LIMIT]
        if not self.derivative <= DERIVATIVE_LIMIT:
            found.append(f"dI/dv misses ngspice by {100 * self.derivative:.2f}% of its range ({self.worst_line})")
        for name, value, limit in (("charge residual", self.residual, RESIDUAL_LIMIT),
                                   ("ramp charge", self.ramp, RAMP_LIMIT),
                                   ("capacitance between grid points", self.between, BETWEEN_LIMIT)):
            if value is not None and not value <= limit:
                found.append(f"{name} misses by {100 * value:.2f}% (limit {100 * limit:g}%)")
        return found


def conservation(view):
    """Worst residual over the nets of the stored charges against the stored capacitance field."""
    return max(charge.conservation(view.charge_grids, view.charge[net], view.slopes[net],
                                   view.sides[net] if view.sides else None)
               for net in view.nets)


def check_views(views, label, executor=None):
    """Every check on every view; all ngspice runs of the views go to the pool together."""
    plans = []
    jobs = []
    for number, (owner, view) in enumerate(views):
        lines = lines_of(view.nets, view.corner)
        samples = [sample(line, view.grids, view.to_table) for line in lines]
        plan = {"lines": lines, "samples": samples, "jobs": [len(jobs)]}
        jobs.append(line_job(view, lines, samples, f"{label} {owner} {view.name}"))
        if view.charges is not None:
            plan["ramps"] = ramp_lines(view)
            plan["ramp_jobs"] = list(range(len(jobs), len(jobs) + len(plan["ramps"])))
            jobs += [ramp_job(view, line, f"{label} {owner} {view.name}") for line in plan["ramps"]]
            plan["centres"] = centre_points(view)
            plan["ac_job"] = len(jobs)
            jobs.append(ac_job(view, plan["centres"], f"{label} {owner} {view.name} centres"))
        plans.append(plan)
    results = spice.run_all(jobs, executor)

    outcomes = []
    for (owner, view), plan in zip(views, plans):
        measured = line_currents(results[plan["jobs"][0]], view, plan["lines"], plan["samples"])
        jumps, derivative, worst_line = [0.0, 0.0, 0.0], 0.0, ""
        for line, x, currents in zip(plan["lines"], plan["samples"], measured):
            for net, spline in view.currents.items():
                found = continuity(spline, line, view.grids, view.to_table)
                jumps = [max(a, b) for a, b in zip(jumps, found)]
                error = derivative_error(spline, line, view.grids, view.to_table, x, currents[net])
                if error > derivative:
                    derivative, worst_line = error, f"I({net}) {line.name}"
        outcome = Outcome(*owner, view.name, jumps, derivative, worst_line=worst_line, ngspice_runs=1)
        if view.charges is not None:
            # Only a stage table's charges are fitted to a field; a core carries BSIM4's own charges
            # and a junction's one axis has no loop to integrate around
            outcome.residual = conservation(view) if view.kind == "stage" else None
            outcome.ramp = max(ramp_error(view, line, results[k]) for line, k in zip(plan["ramps"], plan["ramp_jobs"]))
            outcome.between = between_error(view, plan["centres"], results[plan["ac_job"]], view.name)
            outcome.ngspice_runs += len(plan["ramps"]) + 1
        outcomes.append(outcome)
    return outcomes


def views_of(path, netlist_path, corner, label):
    """Views of every stage and junction table of one table file, and the paths of the cores it uses."""
    if not Path(netlist_path).exists():
        raise CheckError(f"no extracted netlist {netlist_path}")
    data, tables, _, _ = stage.read_tables(path)
    netlist = parse(Path(netlist_path).read_text(), data["cell"])
    if abs(data["corner"]["vdd"] - corner.vdd) > 1e-9:
        raise CheckError(f"{path}: tables at {data['corner']['vdd']} V for a corner of {corner.vdd} V")
    found = []
    for table in tables:
        validate(f"{path} stage {table.arc.name}", [table.index_1, table.index_2], [table.dc_current])
        if table.output_charge is not None:
            validate(f"{path} stage {table.arc.name} charges", [table.charge_index_1, table.charge_index_2],
                     [table.output_charge, table.miller_charge])
        own = netlist
        if table.devices is not None:
            try:
                own = stages.sub_netlist(netlist, table.devices, table.arc.output)
            except stages.StageError as error:
                raise CheckError(f"{path}: stage {table.arc.name}: {error}") from None
        found.append(stage_view(own, table, corner, label))
    devices = {device.name: device for device in netlist.devices}
    core_paths = []
    for entry in data.get("devices", []):
        if entry.get("name") not in devices:
            raise CheckError(f"{path}: device {entry.get('name')} is not in the netlist")
        for junction in entry["junctions"]:
            found.append(junction_view(junctions.read_entry(junction), devices[entry["name"]], corner, label))
        core_paths.append(Path(path).parents[1] / entry["core"])
    return found, list(dict.fromkeys(core_paths))


def validate(label, grids, arrays):
    for k, grid in enumerate(grids):
        if grid.ndim != 1 or len(grid) < 4 or not np.all(np.diff(grid) > 0.0):
            raise CheckError(f"{label}: grid {k + 1} is not increasing")
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise CheckError(f"{label}: table has NaN or infinite values")


# RUN

def run(root, libraries, corners, cells, build="build", log=print):
    """Check every table of the named cells; returns the outcomes and the failures of each cell and corner.

    A core serves cells of both libraries, so it is checked once and its
    failures count against every cell that uses it.
    """
    root = Path(root)
    folder = root / build
    views, users = [], {}
    for library in libraries:
        specification = kits.read_specification(root / "signoff" / f"{library}.limits.toml")
        for corner_name in corners:
            corner = specification.corner(corner_name)
            for cell in cells:
                name = specification.cell(cell)
                path = stage.table_path(folder, library, name, corner_name)
                netlist = folder / "extracted" / library / f"{name}.spice"
                try:
                    found, core_paths = views_of(path, netlist, corner, f"{library} {name} {corner_name}")
                except (stage.TableError, branches.BranchError, junctions.JunctionError) as error:
                    raise CheckError(str(error)) from None
                views += [((library, corner_name, name), view) for view in found]
                for core_path in core_paths:
                    users.setdefault((core_path, corner), []).append((library, corner_name, name))
    served = {}
    for (core_path, corner), owners in users.items():
        try:
            core = cores.read(core_path)
        except cores.CoreError as error:
            raise CheckError(str(error)) from None
        if core.corner != corner.name:
            raise CheckError(f"{core_path}: a core of {core.corner} for a cell at {corner.name}")
        owner = ("", corner.name, f"core {core.key.name}")
        served[owner] = owners
        views.append((owner, core_view(core, corner, f"core {corner.name}")))
    log(f"checking {len(views)} tables")
    outcomes = check_views(views, "check")
    failures = {}
    for outcome in outcomes:
        owner = (outcome.library, outcome.corner, outcome.cell)
        for failure in outcome.failures:
            for cell in served.get(owner, [owner]):
                failures.setdefault(cell, []).append(f"{outcome.table}: {failure}")
    return outcomes, failures


def keep_out(root, build, failures, log=print):
    """Write again each built Liberty without the cells whose tables fail, and the build's summary with them."""
    root = Path(root)
    folder = root / build
    timings = folder / "timings.json"
    if not timings.exists():
        return
    rows = []
    for library, corner_name in builder.built_liberty(folder):
        specification = kits.read_specification(root / "signoff" / f"{library}.limits.toml")
        left_out = {cell: f"table check: {lines[0]}" for (owner, corner, cell), lines in failures.items()
                    if (owner, corner) == (library, corner_name)}
        rows += builder.write_liberty(root, folder, library, specification, corner_name, left_out, log)
    builder.write_summary(folder / "summary.md", rows, json.loads(timings.read_text()))


def pending_key(cell, corner):
    return f"{cell}/{corner}"


def judge(failures, pending_text, prefix="ciwave:check:"):
    """Unlisted failures and listed rows under prefix that no longer fail, as messages; empty when all is listed."""
    rows = set()
    for line in pending_text.splitlines():
        words = line.split()
        if words and words[0].startswith(prefix):
            rows.add(words[0][len(prefix):])
    found = {pending_key(cell, corner): lines for (_, corner, cell), lines in failures.items()}
    problems = [f"{prefix}{key} fails and is not in signoff/pending: {found[key][0]}"
                for key in sorted(set(found) - rows)]
    problems += [f"{prefix}{key} is in signoff/pending but its tables pass or were not checked"
                 for key in sorted(rows - set(found))]
    return problems


def percent(value):
    return "" if value is None else f"{100 * value:.3f}"


def report(outcomes, command, seconds, where):
    runs = sum(outcome.ngspice_runs for outcome in outcomes)
    lines = [
        "# Table quality",
        "",
        f"Made by `{command}` at {where}, in {seconds:.0f} s with {runs} ngspice runs.",
        "",
        f"Limits: a jump of I, dI/dv or d2I/dv2 at a grid crossing of {JUMP_LIMIT:g} of its range along the line, "
        f"dI/dv against ngspice {100 * DERIVATIVE_LIMIT:g}% of its range, charge residual {100 * RESIDUAL_LIMIT:g}%, "
        f"ramp charge {100 * RAMP_LIMIT:g}% and capacitance between grid points {100 * BETWEEN_LIMIT:g}%. "
        "Charge columns are empty for stages with internal nodes, whose branches carry the charges.",
        "",
        "| library | corner | cell | table | jump I | jump dI/dv | jump d2I/dv2 | dI/dv vs ngspice (%) "
        "| worst line | residual (%) | ramp (%) | between points (%) | verdict |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for o in outcomes:
        verdict = "pass" if not o.failures else "FAIL"
        lines.append(
            f"| {o.library} | {o.corner} | {o.cell.split('__')[-1]} | {o.table} | {o.jumps[0]:.1e} | {o.jumps[1]:.1e} "
            f"| {o.jumps[2]:.1e} | {100 * o.derivative:.3f} | {o.worst_line} | {percent(o.residual)} "
            f"| {percent(o.ramp)} | {percent(o.between)} | {verdict} |")
    return "\n".join(lines) + "\n"
