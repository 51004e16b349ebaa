import json
import math
import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import sparse
from scipy.interpolate import BSpline, NdBSpline, make_interp_spline
from scipy.sparse.linalg import spsolve

from . import kits, spice
from .netlist import SUPPLIES

FREQUENCY = 1e6
DEGREE = 3

# Grid and held-out limits of the architecture
GRID_LOW = -0.25
GRID_HIGH = 1.25
FIRST_COUNT = 33
COUNT_LIMIT = 257
REFERRED_LIMIT = 0.5e-3
OUTSIDE_LIMIT = 0.005


class TableError(Exception):
    pass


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


# SPLINES

def interpolant(index_1, index_2, values):
    """Tensor-product cubic B-spline through gridded values, not-a-knot on both axes."""
    along_1 = make_interp_spline(index_1, values, k=DEGREE, axis=0)
    along_2 = make_interp_spline(index_2, along_1.c.T, k=DEGREE, axis=0)
    return NdBSpline((along_1.t, along_2.t), along_2.c.T, DEGREE)


def collocation(points):
    knots = make_interp_spline(points, np.zeros_like(points), k=DEGREE).t
    basis = BSpline(knots, np.eye(len(points)), DEGREE, extrapolate=False)
    value = basis(points)
    slope = basis.derivative()(points)
    value[np.abs(value) < 1e-14] = 0.0
    slope[np.abs(slope) < 1e-14 * np.abs(slope).max()] = 0.0
    return sparse.csr_matrix(value), sparse.csr_matrix(slope)


def potential(index_1, index_2, slope_1, slope_2):
    """Least-squares potential Q with dQ/dv1 = slope_1 and dQ/dv2 = slope_2.

    Q is a cubic spline in the interpolant's own space, anchored at zero at
    the first grid corner. Returns Q at the grid points and the residual
    relative to the norm of the field.
    """
    value_1, slope_matrix_1 = collocation(index_1)
    value_2, slope_matrix_2 = collocation(index_2)
    size = len(index_1) * len(index_2)
    anchor = sparse.csr_matrix(([1.0], ([0], [0])), shape=(1, size))
    scale = float(np.abs(np.concatenate([slope_1.ravel(), slope_2.ravel()])).max())
    if not np.isfinite(scale) or scale == 0.0:
        raise TableError("capacitance field is zero or not finite")
    system = sparse.vstack([
        sparse.kron(slope_matrix_1, value_2),
        sparse.kron(value_1, slope_matrix_2),
        anchor,
    ]).tocsr()
    target = np.concatenate([slope_1.ravel(), slope_2.ravel(), [0.0]]) / scale
    coefficients = spsolve((system.T @ system).tocsc(), system.T @ target)
    residual = system @ coefficients - target
    relative = float(np.linalg.norm(residual[:-1]) / np.linalg.norm(target[:-1]))
    grid = (sparse.kron(value_1, value_2) @ coefficients).reshape(len(index_1), len(index_2))
    return grid * scale, relative


# DECKS

def source_name(pin):
    return f"v_{pin.lower()}"


def stage_fields(netlist, arc, corner, title):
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
    missing = [pin for pin in netlist.ports if pin not in levels]
    if missing:
        raise TableError(f"{netlist.name} {arc.name}: no level for pins {missing}")
    sources = "\n".join(
        f"{source_name(pin)} {pin} 0 dc {levels[pin]:.9g} ac 0" for pin in netlist.ports
    )
    return {
        "title": title,
        "models": kits.model_library(),
        "process": corner.process,
        "temp": f"{corner.temp:g}",
        "stage": netlist.devices_subckt("stage"),
        "ports": " ".join(netlist.ports),
        "sources": sources,
        "input_source": source_name(arc.input),
        "output_source": source_name(arc.output),
    }


def axis(corner, count):
    return np.linspace(GRID_LOW * corner.vdd, GRID_HIGH * corner.vdd, count)


def sweep(start, step, count):
    # The stop is half a step past the last point, so that rounding in
    # ngspice's accumulated sweep neither drops nor adds a point.
    return f"{start:.12g} {start + (count - 0.5) * step:.12g} {step:.12g}"


def dc_job(netlist, arc, corner, count, label):
    grid = axis(corner, count)
    step = grid[1] - grid[0]
    fields = stage_fields(netlist, arc, corner, f"dc_current {label}")
    fields.update(
        output_sweep=sweep(grid[0], step, count),
        input_sweep=sweep(grid[0], step, count),
        output_centres=sweep(grid[0] + step / 2, step, count - 1),
        input_centres=sweep(grid[0] + step / 2, step, count - 1),
        vectors=f"i({source_name(arc.output)}) v({arc.input}) v({arc.output})",
    )
    deck = spice.template("dc_sweep.sp").substitute(fields)
    return spice.Job(label, deck, ("dc.raw", "centres.raw"))


def ac_job(netlist, arc, corner, count, label):
    grid = axis(corner, count)
    fields = stage_fields(netlist, arc, corner, f"capacitance {label}")
    excited = (arc.input, arc.output)
    names = [f"c_{pin.lower()}_{exc.lower()}" for exc in excited for pin in netlist.ports]
    allocate = "\n".join(f"let {name} = vector(points)" for name in names)
    excite = []
    for exc in excited:
        for pin in excited:
            excite.append(f"    alter {source_name(pin)} ac = {1 if pin == exc else 0}")
        excite.append(f"    ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        for pin in netlist.ports:
            excite.append(f"    let c_{pin.lower()}_{exc.lower()}[k] = imag(i({source_name(pin)}))")
        excite.append("    destroy all")
    fields.update(
        input_count=count,
        output_count=count,
        input_start=f"{grid[0]:.12g}",
        output_start=f"{grid[0]:.12g}",
        input_step=f"{grid[1] - grid[0]:.12g}",
        output_step=f"{grid[1] - grid[0]:.12g}",
        allocate=allocate,
        excite="\n".join(excite),
        vectors=" ".join(names),
    )
    deck = spice.template("ac_grid.sp").substitute(fields)
    return spice.Job(label, deck, ("ac.raw",))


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
    spline = interpolant(index, index, current)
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


def tabulate(requests, executor=None):
    """Tables for a list of requests, one stage and arc each, refined together round by round."""
    requests = list(requests)
    counts = {r: FIRST_COUNT for r in requests}
    runs = {r: 0 for r in requests}
    history = {r: [] for r in requests}
    finished = {}
    pending = list(requests)

    while pending:
        jobs = [dc_job(r.netlist, r.arc, r.corner, counts[r], f"{r.label} {r.arc.name} grid {counts[r]}")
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
            if check["passed"]:
                finished[r] = (v_in, v_out, current)
            elif 2 * count - 1 > COUNT_LIMIT:
                raise TableError(
                    f"{r.label} {r.arc.name}: held-out error still {check['referred_inside_v'] * 1e3:.3g} mV "
                    f"referred and {check['outside_of_range'] * 100:.3g}% outside at {count} points"
                )
            else:
                counts[r] = 2 * count - 1
                again.append(r)
        pending = again

    jobs = [ac_job(r.netlist, r.arc, r.corner, counts[r], f"{r.label} {r.arc.name} ac {counts[r]}")
            for r in requests]
    results = spice.run_all(jobs, executor)
    tables = []
    for r, job, result in zip(requests, jobs, results):
        runs[r] += 1
        arc, count = r.arc, counts[r]
        v_in, v_out, current = finished[r]
        arrays = result.arrays["ac.raw"]
        capacitance = {}
        for exc in (arc.input, arc.output):
            for pin in r.netlist.ports:
                name = f"c_{pin.lower()}_{exc.lower()}"
                if name not in arrays or arrays[name].size != count * count:
                    raise TableError(f"{job.label}: AC result {name} missing or short")
                values = -arrays[name].reshape(count, count) / (2 * math.pi * FREQUENCY)
                if not np.all(np.isfinite(values)):
                    raise TableError(f"{job.label}: AC result {name} is not finite")
                capacitance.setdefault(pin, {})[exc] = values
        output_charge, output_residual = potential(
            v_in, v_out, capacitance[arc.output][arc.input], capacitance[arc.output][arc.output])
        miller_charge, miller_residual = potential(
            v_in, v_out, capacitance[arc.input][arc.input], capacitance[arc.input][arc.output])
        quality = {
            "grid": count,
            "ngspice_runs": runs[r],
            "held_out": history[r],
            "output_charge_residual": output_residual,
            "miller_charge_residual": miller_residual,
        }
        tables.append(Table(arc, v_in, v_out, current, capacitance, output_charge, miller_charge, quality))
    return tables


# TABLE FILES

def table_path(build, library, cell, corner):
    return Path(build) / "csm" / library / f"{cell}__{corner}.json"


def write_tables(path, cell, corner, netlist, nets, tables):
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
                "output_charge": t.output_charge.tolist(),
                "miller_charge": t.miller_charge.tolist(),
                "capacitance": {pin: {exc: v.tolist() for exc, v in row.items()}
                                for pin, row in t.capacitance.items()},
                "quality": t.quality,
            }
            for t in tables
        ],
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
            tables.append(Table(
                arc,
                np.asarray(stage["index_1"], float),
                np.asarray(stage["index_2"], float),
                np.asarray(stage["dc_current"], float),
                {pin: {exc: np.asarray(v, float) for exc, v in row.items()}
                 for pin, row in stage["capacitance"].items()},
                np.asarray(stage["output_charge"], float),
                np.asarray(stage["miller_charge"], float),
                stage["quality"],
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
        self.current = interpolant(table.index_1, table.index_2, table.dc_current)
        self.output_charge = interpolant(table.index_1, table.index_2, table.output_charge)
        self.miller_charge = interpolant(table.index_1, table.index_2, table.miller_charge)
