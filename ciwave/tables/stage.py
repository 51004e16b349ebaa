import json
import math
import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import kits, spice
from .basis import Bank
from .charge import potential, read_sides, sides_data
from .grids import (RAIL_OFFSET, TableError, axis, centre_sample_2d, charge_grid, charge_interpolant, interpolant,
                    rail_positions, sweep, values_line)

FREQUENCY = 1e6

# Slope of a charge table against AC between grid points, as a share of that capacitance's range
BETWEEN_LIMIT = 0.02

# Grid and held-out limits of the architecture
FIRST_COUNT = 33
COUNT_LIMIT = 257
REFERRED_LIMIT = 0.5e-3
OUTSIDE_LIMIT = 0.005

# Charge grids of N points with N - 1 divisible by 6 have lines at 0 and VDD
CHARGE_FIRST_COUNT = 25
CHARGE_COUNT_LIMIT = 193
CENTRES = 256
CENTRE_SEED = 1

CHARGE_MISS = "a charge slope still misses AC between grid points"


@dataclass(frozen=True)
class Arc:
    input: str
    output: str
    side: tuple = ()

    @property
    def name(self):
        levels = "".join(f"_{pin}{level}" for pin, level in self.side)
        return f"{self.input}-{self.output}{levels}"


@dataclass
class Table:
    arc: Arc
    index_1: np.ndarray
    index_2: np.ndarray
    dc_current: np.ndarray
    capacitance: dict
    output_charge: np.ndarray
    miller_charge: np.ndarray
    quality: dict = field(default_factory=dict)
    rails: tuple = ()
    charge_index_1: np.ndarray = None
    charge_index_2: np.ndarray = None
    sides: dict = None

    # Devices of the stage's own netlist, where it is a part of the cell, and its pins driven as the
    # complement of another, as (pin, other) pairs
    devices: tuple = None
    complements: tuple = ()

    def __post_init__(self):
        # Charges share the current grid unless they have their own
        if self.charge_index_1 is None:
            self.charge_index_1, self.charge_index_2 = self.index_1, self.index_2


# DECKS

def source_name(pin):
    return f"v_{pin.lower()}"


def stage_fields(netlist, arc, corner, title, complements=()):
    """Deck fields of a stage with its pins at the arc's levels. Each (net, of) of complements is driven
    to VDD less the volts of of, as an ideal inverter would drive it."""
    levels = {}
    for pin in netlist.ports:
        if pin in ("VPWR", "VPB"):
            levels[pin] = corner.vdd
        elif pin in ("VGND", "VNB"):
            levels[pin] = 0.0
    for pin, level in arc.side:
        levels[pin] = level * corner.vdd
    for pin in (arc.input, arc.output):
        levels[pin] = 0.0
    driven = dict(complements)
    missing = [pin for pin in netlist.ports if pin not in levels and pin not in driven]
    if missing:
        raise TableError(f"{netlist.name} {arc.name}: no level for pins {missing}")
    sources = "\n".join(
        f"b_{pin.lower()} {pin} 0 v = {corner.vdd:.9g} - v({driven[pin]})" if pin in driven
        else f"{source_name(pin)} {pin} 0 dc {levels[pin]:.9g} ac 0" for pin in netlist.ports
    )
    return {
        "title": title,
        "models": kits.fet_models(corner.process),
        "temp": f"{corner.temp:g}",
        "stage": netlist.devices_subckt("stage"),
        "ports": " ".join(netlist.ports),
        "sources": sources,
        "input_source": source_name(arc.input),
        "output_source": source_name(arc.output),
    }


def internal_vector(net):
    return f"v(x1.{net.lower()})"


def dc_job(netlist, arc, corner, count, label, internal=(), complements=()):
    grid = axis(corner, count)
    step = grid[1] - grid[0]
    fields = stage_fields(netlist, arc, corner, f"dc_current {label}", complements)
    fields.update(
        output_sweep=sweep(grid[0], step, count),
        input_sweep=sweep(grid[0], step, count),
        output_centres=sweep(grid[0] + step / 2, step, count - 1),
        input_centres=sweep(grid[0] + step / 2, step, count - 1),
        vectors=" ".join([f"i({source_name(arc.output)}) v({arc.input}) v({arc.output})"]
                         + [internal_vector(net) for net in internal]),
    )
    deck = spice.template("dc_sweep.sp").substitute(fields)
    return spice.Job(label, deck, ("dc.raw", "centres.raw"))


def excitations(netlist, arc, indent):
    """Control lines that force the input and then the output with 1 V AC and record every pin's current."""
    lines = []
    for exc in (arc.input, arc.output):
        for pin in (arc.input, arc.output):
            lines.append(f"{indent}alter {source_name(pin)} ac = {1 if pin == exc else 0}")
        lines.append(f"{indent}ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        for pin in netlist.ports:
            lines.append(f"{indent}let c_{pin.lower()}_{exc.lower()}[k] = imag(i({source_name(pin)}))")
        lines.append(f"{indent}destroy all")
    return lines


def capacitance_names(netlist, arc):
    return [f"c_{pin.lower()}_{exc.lower()}" for exc in (arc.input, arc.output) for pin in netlist.ports]


def ac_job(netlist, arc, corner, grid, label):
    """AC at every point of grid x grid, v_in outermost."""
    fields = stage_fields(netlist, arc, corner, f"capacitance {label}")
    names = capacitance_names(netlist, arc)
    lines = [values_line("grid", grid), "let i = 0", f"while i < {len(grid)}",
             f"  alter {source_name(arc.input)} dc = grid[i]", "  let j = 0", f"  while j < {len(grid)}",
             f"    alter {source_name(arc.output)} dc = grid[j]"]
    lines += excitations(netlist, arc, "    ")
    lines += ["    let k = k + 1", "    let j = j + 1", "  end", "  let i = i + 1", "end"]
    fields.update(
        count=len(grid) ** 2,
        allocate="\n".join(f"let {name} = vector(points)" for name in names),
        points="\n".join(lines),
        vectors=" ".join(names),
    )
    deck = spice.template("ac_points.sp").substitute(fields)
    return spice.Job(label, deck, ("ac.raw",))


def ac_points_job(netlist, arc, corner, points, label):
    """AC at a list of (v_in, v_out) points, for the check between grid points."""
    fields = stage_fields(netlist, arc, corner, f"capacitance between grid points {label}")
    names = capacitance_names(netlist, arc)
    lines = []
    for v_in, v_out in points:
        lines.append(f"alter {source_name(arc.input)} dc = {v_in:.12g}")
        lines.append(f"alter {source_name(arc.output)} dc = {v_out:.12g}")
        lines += excitations(netlist, arc, "")
        lines.append("let k = k + 1")
    fields.update(
        count=len(points),
        allocate="\n".join(f"let {name} = vector(points)" for name in names),
        points="\n".join(lines),
        vectors=" ".join(names),
    )
    deck = spice.template("ac_points.sp").substitute(fields)
    return spice.Job(label, deck, ("ac.raw",))


def unpack_capacitance(arrays, netlist, arc, count, label):
    """Capacitance matrix rows {pin: {excited pin: values}} from an AC run of count points."""
    capacitance = {}
    for exc in (arc.input, arc.output):
        for pin in netlist.ports:
            capacitance.setdefault(pin, {})[exc] = ac_capacitance(arrays, f"c_{pin.lower()}_{exc.lower()}", count,
                                                                  label)
    return capacitance


def ac_capacitance(arrays, name, count, label):
    """Capacitance from a recorded imag(i) at FREQUENCY: count finite values, or a TableError."""
    if name not in arrays or arrays[name].size != count:
        raise TableError(f"{label}: AC result {name} missing or short")
    values = -arrays[name].real / (2 * math.pi * FREQUENCY)
    if not np.all(np.isfinite(values)):
        raise TableError(f"{label}: AC result {name} is not finite")
    return values


# CHECK BETWEEN GRID POINTS

@dataclass
class ChargeModel:
    output_charge: object
    miller_charge: object


def rail_points(grid, rails):
    """Points just below and just above each rail line of both axes, every grid point along it."""
    points = []
    for position in rail_positions(grid, rails):
        for offset in (-RAIL_OFFSET, RAIL_OFFSET):
            line = np.full_like(grid, grid[position] + offset)
            points.append(np.stack([line, grid], axis=1))
            points.append(np.stack([grid, line], axis=1))
    return np.concatenate(points)


def rail_sides(grid, rails, values):
    """From values at rail_points, the one-sided values of each axis: {position: (below, above)} twice."""
    count = len(grid)
    sides_1, sides_2 = {}, {}
    blocks = iter(values.reshape(-1, count))
    for position in rail_positions(grid, rails):
        below_1, below_2, above_1, above_2 = next(blocks), next(blocks), next(blocks), next(blocks)
        sides_1[position] = (below_1, above_1)
        sides_2[position] = (below_2, above_2)
    return sides_1, sides_2


def charge_slopes(model, arc, points):
    """The capacitances that the charge tables give: {pin: {excited pin: values}} at points."""
    slopes = {}
    for pin, charge in ((arc.output, model.output_charge), (arc.input, model.miller_charge)):
        slopes[pin] = {arc.input: charge(points, nu=(1, 0)), arc.output: charge(points, nu=(0, 1))}
    return slopes


def between_points(capacitance, arc, model, points, simulated):
    """Each charge table's slope against simulated capacitances, as a share of that capacitance's range.

    The range is taken over the grid values of that entry, or
    their largest magnitude where the entry is constant.
    Returns {(pin, excited pin): worst share} and the share at every point.
    """
    slopes = charge_slopes(model, arc, points)
    worst, shares = {}, {}
    for pin in (arc.output, arc.input):
        for exc in (arc.input, arc.output):
            grid = capacitance[pin][exc]
            span = float(grid.max() - grid.min()) or float(np.abs(grid).max())
            if not span > 0.0:
                raise TableError(f"{arc.name}: capacitance {pin}/{exc} is zero on the whole grid")
            share = np.abs(slopes[pin][exc] - simulated[pin][exc]) / span
            shares[pin, exc] = share
            worst[pin, exc] = float(share.max())
    return worst, shares


# TABULATION

def unpack_dc(arrays, arc, count, label):
    current = arrays[f"i({source_name(arc.output)})"]
    v_in = arrays[f"v({arc.input.lower()})"]
    v_out = arrays[f"v({arc.output.lower()})"]
    if current.size != count * count:
        raise TableError(f"{label}: DC sweep gave {current.size} points, expected {count * count}")
    if not np.all(np.isfinite(current)):
        raise TableError(f"{label}: DC sweep has non-finite currents")
    shape = (count, count)
    return v_in.reshape(shape)[:, 0], v_out.reshape(shape)[0, :], current.reshape(shape)


def held_out(index, current, centres, vdd):
    """Errors of the current interpolant at the grid cell centres, simulated apart."""
    spline = interpolant([index, index], current)
    c_in, c_out, simulated = centres
    points = np.stack(np.meshgrid(c_in, c_out, indexing="ij"), axis=-1).reshape(-1, 2)
    error = np.abs(spline(points) - simulated.ravel())
    slope = np.abs(spline(points, nu=(1, 0)))
    inside = np.all((points >= 0.0) & (points <= vdd), axis=1)
    span = float(current.max() - current.min())
    with np.errstate(divide="ignore"):
        referred = np.where(slope > 0, error / slope, np.inf)
    worst_inside = float(referred[inside].max()) if inside.any() else 0.0
    worst_outside = float(error[~inside].max() / span) if (~inside).any() else 0.0
    return {
        "referred_inside_v": worst_inside,
        "outside_of_range": worst_outside,
        "passed": worst_inside < REFERRED_LIMIT and worst_outside < OUTSIDE_LIMIT,
    }


@dataclass(frozen=True, eq=False)
class Request:
    netlist: object
    arc: Arc
    corner: object
    label: str
    charges: bool = True
    internal: tuple = ()
    complements: tuple = ()


def tabulate(requests, executor=None):
    """Tables for a list of requests, one stage and arc each, refined together round by round."""
    requests = list(requests)
    counts = {r: FIRST_COUNT for r in requests}
    runs = {r: 0 for r in requests}
    history = {r: [] for r in requests}
    misses = {r: [] for r in requests}
    finished = {}
    pending = list(requests)

    while pending:
        jobs = [dc_job(r.netlist, r.arc, r.corner, counts[r], f"{r.label} {r.arc.name} grid {counts[r]}",
                       r.internal, r.complements)
                for r in pending]
        results = spice.run_all(jobs, executor)
        again = []
        for r, job, result in zip(pending, jobs, results):
            runs[r] += 1
            count = counts[r]
            v_in, v_out, current = unpack_dc(result.arrays["dc.raw"], r.arc, count, job.label)
            centres = unpack_dc(result.arrays["centres.raw"], r.arc, count - 1, job.label)

            check = held_out(v_in, current, centres, r.corner.vdd)
            check["count"] = count
            history[r].append(check)
            if check["passed"] or 2 * count - 1 > COUNT_LIMIT:
                # A table that still misses at the largest grid is kept and says so; its cell stays out
                internal = {net: result.arrays["centres.raw"][internal_vector(net)].reshape(count - 1, count - 1)
                            for net in r.internal}
                finished[r] = (v_in, v_out, current, centres + (internal,))
                if not check["passed"]:
                    misses[r].append(f"held-out error still {check['referred_inside_v'] * 1e3:.3g} mV referred and "
                                     f"{check['outside_of_range'] * 100:.3g}% outside at {count} points")
            else:
                counts[r] = 2 * count - 1
                again.append(r)
        pending = again

    # CAPACITANCE
    charge_counts = {r: CHARGE_FIRST_COUNT for r in requests}
    charge_history = {r: [] for r in requests}
    charges = {}
    pending = [r for r in requests if r.charges]
    while pending:
        jobs = []
        for r in pending:
            count = charge_counts[r]
            grid = charge_grid(r.corner, count)
            label = f"{r.label} {r.arc.name} ac {count}"
            jobs.append(ac_job(r.netlist, r.arc, r.corner, grid, label))
            jobs.append(ac_points_job(r.netlist, r.arc, r.corner, centre_sample_2d(grid, grid, CENTRES, CENTRE_SEED),
                                      f"{label} centres"))
            jobs.append(ac_points_job(r.netlist, r.arc, r.corner, rail_points(grid, (0.0, r.corner.vdd)),
                                      f"{label} rails"))
        results = spice.run_all(jobs, executor)
        again = []
        for number, r in enumerate(pending):
            runs[r] += 3
            count = charge_counts[r]
            grid = charge_grid(r.corner, count)
            fitted = charge_tables(r, grid, *results[3 * number:3 * number + 3], jobs[3 * number].label)
            worst = max(fitted["between"].values())
            charge_history[r].append({"count": count, "between_points": worst})
            if worst <= BETWEEN_LIMIT or 2 * count - 1 > CHARGE_COUNT_LIMIT:
                charges[r] = fitted
                if worst > BETWEEN_LIMIT:
                    misses[r].append(f"{CHARGE_MISS} by {100 * worst:.3g}% "
                                     f"of its range at {count} points")
            else:
                charge_counts[r] = 2 * count - 1
                again.append(r)
        pending = again

    tables = []
    for r in requests:
        v_in, v_out, current, centres = finished[r]
        if not r.charges:
            # A stacked stage has no conserved charges of its own; its devices carry them
            quality = {"grid": counts[r], "ngspice_runs": runs[r], "held_out": history[r], "misses": misses[r]}
            table = Table(r.arc, v_in, v_out, current, {}, None, None, quality, complements=r.complements)
            table.centres = centres
            tables.append(table)
            continue
        fitted = charges[r]
        quality = {
            "grid": counts[r],
            "charge_grid": charge_counts[r],
            "ngspice_runs": runs[r],
            "held_out": history[r],
            "output_charge_residual": fitted["output_residual"],
            "miller_charge_residual": fitted["miller_residual"],
            "between_points": {f"{pin}/{exc}": share for (pin, exc), share in fitted["between"].items()},
            "charge_rounds": charge_history[r],
            "misses": misses[r],
        }
        grid = charge_grid(r.corner, charge_counts[r])
        tables.append(Table(r.arc, v_in, v_out, current, fitted["capacitance"], fitted["output_charge"],
                            fitted["miller_charge"], quality, (0.0, r.corner.vdd), grid, grid.copy(), fitted["sides"]))
        tables[-1].centres = centres
    return tables


def charge_tables(request, grid, grid_result, centre_result, rail_result, label):
    """Capacitance field, charges and their check between grid points from one AC round."""
    arc, count = request.arc, len(grid)
    flat = unpack_capacitance(grid_result.arrays["ac.raw"], request.netlist, arc, count * count, label)
    capacitance = {pin: {exc: values.reshape(count, count) for exc, values in row.items()}
                   for pin, row in flat.items()}
    rails = (0.0, request.corner.vdd)
    on_rails = unpack_capacitance(rail_result.arrays["ac.raw"], request.netlist, arc,
                                  len(rail_points(grid, rails)), label)

    sides = {}
    for pin in (arc.output, arc.input):
        sides_1, _ = rail_sides(grid, rails, on_rails[pin][arc.input])
        _, sides_2 = rail_sides(grid, rails, on_rails[pin][arc.output])
        sides[pin] = [sides_1, sides_2]

    def charge(pin):
        return potential([grid, grid], [capacitance[pin][arc.input], capacitance[pin][arc.output]], sides[pin])

    output_charge, output_residual = charge(arc.output)
    miller_charge, miller_residual = charge(arc.input)
    model = ChargeModel(charge_interpolant([grid, grid], output_charge, rails),
                        charge_interpolant([grid, grid], miller_charge, rails))
    points = centre_sample_2d(grid, grid, CENTRES, CENTRE_SEED)
    simulated = unpack_capacitance(centre_result.arrays["ac.raw"], request.netlist, arc, len(points), label)
    between, _ = between_points(capacitance, arc, model, points, simulated)
    return {
        "capacitance": capacitance, "output_charge": output_charge, "miller_charge": miller_charge,
        "output_residual": output_residual, "miller_residual": miller_residual, "between": between,
        "sides": sides,
    }


# TABLE FILES

def table_path(build, library, cell, corner):
    return Path(build) / "csm" / library / f"{cell}__{corner}.json"


def write_tables(path, cell, corner, netlist, nets, tables, extra=None):
    """One file per cell and corner; extra adds entries such as the branches of stacked stages."""
    extra = extra or {}
    data = {
        "cell": cell,
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "units": {"voltage": "V", "current": "A", "charge": "C", "capacitance": "F"},
        "wiring_capacitance": {"nets": nets, "values": netlist.wiring_matrix(nets).tolist()},
        "stages": [
            {
                "related_pin": t.arc.input,
                "pin": t.arc.output,
                "when": {pin: level for pin, level in t.arc.side},
                "index_1": t.index_1.tolist(),
                "index_2": t.index_2.tolist(),
                "dc_current": t.dc_current.tolist(),
                "quality": t.quality,
                **({} if t.devices is None else {"devices": list(t.devices)}),
                **({} if not t.complements else {"complements": [list(pair) for pair in t.complements]}),
                **({} if t.output_charge is None else {
                    "output_charge": t.output_charge.tolist(),
                    "miller_charge": t.miller_charge.tolist(),
                    "capacitance": {pin: {exc: v.tolist() for exc, v in row.items()}
                                    for pin, row in t.capacitance.items()},
                    "rails": list(t.rails),
                    "charge_index_1": t.charge_index_1.tolist(),
                    "charge_index_2": t.charge_index_2.tolist(),
                    "rail_capacitance": {pin: sides_data(axes) for pin, axes in (t.sides or {}).items()},
                }),
            }
            for t in tables
        ],
        **extra,
    }
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_suffix(".tmp")
    scratch.write_text(json.dumps(data))
    os.replace(scratch, path)


def read_tables(path):
    path = Path(path)
    if not path.exists():
        raise TableError(f"no table file {path}")
    try:
        data = json.loads(path.read_text())
        tables = []
        for stage in data["stages"]:
            arc = Arc(stage["related_pin"], stage["pin"], tuple(sorted(stage["when"].items())))
            index_1 = np.asarray(stage["index_1"], float)
            index_2 = np.asarray(stage["index_2"], float)
            current = np.asarray(stage["dc_current"], float)
            devices = tuple(str(name) for name in stage["devices"]) if "devices" in stage else None
            complements = tuple((str(net), str(other)) for net, other in stage.get("complements", []))
            if "output_charge" not in stage:
                tables.append(Table(arc, index_1, index_2, current, {}, None, None, stage["quality"], devices=devices,
                                    complements=complements))
                continue
            tables.append(Table(
                arc, index_1, index_2, current,
                {pin: {exc: np.asarray(v, float) for exc, v in row.items()}
                 for pin, row in stage["capacitance"].items()},
                np.asarray(stage["output_charge"], float),
                np.asarray(stage["miller_charge"], float),
                stage["quality"],
                tuple(float(rail) for rail in stage["rails"]),
                np.asarray(stage["charge_index_1"], float),
                np.asarray(stage["charge_index_2"], float),
                {pin: read_sides(axes) for pin, axes in stage["rail_capacitance"].items()} or None,
                devices,
            ))
        wiring = data["wiring_capacitance"]
        return data, tables, wiring["nets"], np.asarray(wiring["values"], float)
    except (KeyError, TypeError, ValueError) as error:
        raise TableError(f"{path}: malformed table file ({error})") from None


# MODEL

class StageModel:
    """Current and charges of one stage as functions of (v_in, v_out)."""

    def __init__(self, table):
        self.table = table
        self.low = np.array([table.index_1[0], table.index_2[0]])
        self.high = np.array([table.index_1[-1], table.index_2[-1]])
        self.current = interpolant([table.index_1, table.index_2], table.dc_current)
        charge_grids = [table.charge_index_1, table.charge_index_2]
        self.output_charge = charge_interpolant(charge_grids, table.output_charge, table.rails)
        self.miller_charge = charge_interpolant(charge_grids, table.miller_charge, table.rails)

        # Current and output charge, as the engine evaluates them
        self.bank = Bank.of([[self.current], [self.output_charge]])
