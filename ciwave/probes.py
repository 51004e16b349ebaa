import time
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import extract, kits, logic, netlist, nldm, spice
from .tables import stage
from .tables.charge import potential
from .tables.grids import charge_axis

CORNER = "tt_025C_1v80"
LIBRARIES = ("hd", "hdll")
PROBE_INPUT = 0.394
RAIL_PROBE_INPUT = 0.914
KINK_INPUT = 1.77
LOAD_RUNS = 3
STACK_GRID = 49


class ProbeError(Exception):
    pass


def specification(root, library):
    return kits.read_specification(Path(root) / "signoff" / f"{library}.limits.toml")


def inv_2_files(build, library):
    name = f"sky130_fd_sc_{library}__inv_2"
    return stage.table_path(build, library, name, CORNER), Path(build) / "extracted" / library / f"{name}.spice"


def inv_2(build, library):
    name = f"sky130_fd_sc_{library}__inv_2"
    path, extracted = inv_2_files(build, library)
    _, tables, nets, wiring = stage.read_tables(path)
    cell = netlist.parse(extracted.read_text(), name)
    return cell, tables[0], nets, wiring


# STACKED STAGES

def stack_residuals(root, library):
    spec = specification(root, library)
    name = spec.cell("nand3_1")
    corner = spec.corner(CORNER)
    cell = extract.extract(spec.kit, [name])[name]
    inputs = ["A", "B", "C"]
    senses = logic.arcs(inputs, logic.truth_table(cell, corner, inputs, "Y", name))
    arcs = [stage.Arc(pin, "Y", side) for pin, (_, sides) in senses.items() for side in sides]
    grid = charge_axis(corner, STACK_GRID)
    rails = (0.0, corner.vdd)
    jobs = []
    for arc in arcs:
        jobs.append(stage.ac_job(cell, arc, corner, grid, f"{library} {name} {arc.name}"))
        jobs.append(stage.ac_points_job(cell, arc, corner, stage.rail_points(grid, rails),
                                        f"{library} {name} {arc.name}"))
    results = spice.run_all(jobs)
    rows = []
    for number, arc in enumerate(arcs):
        label = f"{library} {name} {arc.name}"
        flat = stage.unpack_capacitance(results[2 * number].arrays["ac.raw"], cell, arc, STACK_GRID**2, label)
        on_rails = stage.unpack_capacitance(results[2 * number + 1].arrays["ac.raw"], cell, arc,
                                            len(stage.rail_points(grid, rails)), label)
        residuals = []
        for pin in ("Y", arc.input):
            sides_1, _ = stage.rail_sides(grid, rails, on_rails[pin][arc.input])
            _, sides_2 = stage.rail_sides(grid, rails, on_rails[pin]["Y"])
            field = [flat[pin][exc].reshape(STACK_GRID, STACK_GRID) for exc in (arc.input, "Y")]
            residuals.append(potential([grid, grid], field, [sides_1, sides_2])[1])
        rows.append(f"| {library} | {arc.name} | {STACK_GRID} | {residuals[0] * 100:.2f} | {residuals[1] * 100:.2f} |")
    return rows


# PIN CAPACITANCE

def pin_capacitance(root, build, library):
    _, table, nets, wiring = inv_2(build, library)
    model = stage.StageModel(table)
    vdd = specification(root, library).corner(CORNER).vdd
    whole = nldm.pin_capacitance(model, nets, wiring, vdd)
    devices = nldm.pin_capacitance(model, nets, np.zeros_like(wiring), vdd)
    return f"| {library} | {whole * 1e15:.3f} | {devices * 1e15:.3f} | {(whole - devices) / whole * 100:.1f} |"


# CHARGE BETWEEN GRID POINTS

def output_capacitance(cell, table, corner, v_in, start, step, count):
    points = np.stack([np.full(count, v_in), start + step * np.arange(count)], axis=1)
    result = spice.run(stage.ac_points_job(cell, table.arc, corner, points, f"output capacitance probe {cell.name}"))
    found = stage.unpack_capacitance(result.arrays["ac.raw"], cell, table.arc, count, cell.name)
    return found[table.arc.output][table.arc.output]


def charge_slope(root, build, library):
    cell, table, _, _ = inv_2(build, library)
    corner = specification(root, library).corner(CORNER)
    index = table.charge_index_2
    step = index[1] - index[0]
    v_in = table.charge_index_1[np.argmin(abs(table.charge_index_1 - PROBE_INPUT))]
    first = int(np.argmin(abs(index - 0.6)))
    count = 2 * 10 + 1
    points = index[first] + step / 2 * np.arange(count)
    simulated = output_capacitance(cell, table, corner, v_in, points[0], step / 2, count)
    fitted = stage.StageModel(table).output_charge(
        np.stack([np.full_like(points, v_in), points], axis=1), nu=(0, 1))
    on_grid = np.arange(count) % 2 == 0

    def spread(values):
        return f"{values.min() * 1e15:.3f} to {values.max() * 1e15:.3f}"

    return (f"| {library} | {v_in:.4f} | {points[0]:.3f} to {points[-1]:.3f} | {spread(simulated)} "
            f"| {spread(fitted[on_grid])} | {spread(fitted[~on_grid])} |")


# INPUT AT INTERIOR CORNERS

def input_corners(build):
    times = np.array([[0.0, 10e-12, 30e-12, 60e-12, 100e-12]])
    volts = np.array([[1.8, 1.5, 1.0, 0.6, 0.0]])
    _, table, nets, wiring = inv_2(build, "hd")
    system = nldm.ArcSystem(None, nets, wiring, table.arc, np.zeros(1), times, volts)
    read = system.input(times[0], np.zeros(5, dtype=int))
    return [f"| {t * 1e12:.0f} | {v:.3f} | {r:.3f} |" for t, v, r in zip(times[0], volts[0], read)]


# RAILS

def rail_capacitance(root, build):
    """inv_2 of hd: output capacitance just below, on and just above v_out = 0 and VDD."""
    cell, table, _, _ = inv_2(build, "hd")
    corner = specification(root, "hd").corner(CORNER)
    levels = [rail + offset for rail in (0.0, corner.vdd) for offset in (-1e-4, 0.0, 1e-4)]
    points = np.array([[RAIL_PROBE_INPUT, v_out] for v_out in levels])
    result = spice.run(stage.ac_points_job(cell, table.arc, corner, points, "rail probe"))
    values = stage.unpack_capacitance(result.arrays["ac.raw"], cell, table.arc, len(points), "rail probe")
    output = table.arc.output
    return [f"| {v_out:.4f} | {c * 1e15:.3f} |" for v_out, c in zip(levels, values[output][output])]


def current_kink(root, build):
    """inv_2 of hd with the input high: d2I/dv_out2 either side of v_out = 0, from a 1 mV DC sweep."""
    cell, table, _, _ = inv_2(build, "hd")
    corner = specification(root, "hd").corner(CORNER)
    fields = stage.stage_fields(cell, table.arc, corner, "current kink probe")
    source = stage.source_name(table.arc.output)
    fields.update(output_sweep="-0.02 0.02001 0.001", input_sweep=f"{KINK_INPUT} {KINK_INPUT + 1e-4} 0.01",
                  output_centres="0 0 1", input_centres=f"{KINK_INPUT} {KINK_INPUT} 1",
                  vectors=f"i({source}) v({table.arc.output})")
    deck = spice.template("dc_sweep.sp").substitute(fields)
    arrays = spice.run(spice.Job("current kink probe", deck, ("dc.raw", "centres.raw"))).arrays["dc.raw"]
    current = arrays[f"i({source})"].real
    v_out = arrays[f"v({table.arc.output.lower()})"].real
    second = np.diff(current, 2) / np.diff(v_out)[1:] ** 2
    below, above = second[v_out[1:-1] < -0.005], second[v_out[1:-1] > 0.005]
    return [f"| below 0 V | {below.mean() * 1e3:.3f} |", f"| above 0 V | {above.mean() * 1e3:.3f} |"]


def model_loading():
    """Seconds to load the whole corner section and the FET include into an empty ngspice run."""
    rows = []
    for name, models in (("whole .lib section", f".lib {kits.model_library()} tt"), ("kits.fet_models", kits.fet_models("tt"))):
        deck = f"* model loading\n{models}\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nwrite op.raw v(b)\n.endc\n.end\n"
        seconds = []
        for _ in range(LOAD_RUNS):
            started = time.perf_counter()
            spice.run(spice.Job(f"model loading {name}", deck, ("op.raw",)))
            seconds.append(time.perf_counter() - started)
        rows.append(f"| {name} | {min(seconds):.2f} | {max(seconds):.2f} |")
    return rows


# AXIS-SWAP FAULT

def swapped_settling(build):
    _, table, _, _ = inv_2(build, "hd")
    model = stage.StageModel(replace(table, dc_current=table.dc_current.T))
    grid = np.linspace(table.index_2[0], table.index_2[-1], 2701)
    rows = []
    for v_in in (0.0, 1.8):
        current = model.current(np.stack([np.full_like(grid, v_in), grid], axis=1))
        changes = np.flatnonzero(np.sign(current[:-1]) != np.sign(current[1:]))
        roots = [brentq(lambda v: float(model.current(np.array([[v_in, v]]))[0]), grid[k], grid[k + 1])
                 for k in changes]
        rows.append(f"| {v_in:.1f} | {', '.join(f'{root:.3f}' for root in roots)} |")
    return rows


def section(title, text, columns, rows):
    return ["", f"## {title}", "", text, "", "| " + " | ".join(columns) + " |",
            "|" + "---|" * len(columns)] + rows


def run(root, build_folder, command, where):
    """The text of the report, every probe run in turn."""
    build = Path(root) / build_folder

    # The stacked stage's probe extracts and runs ngspice before any table is read, so the build is
    # checked first
    for library in LIBRARIES:
        for path in inv_2_files(build, library):
            if not path.exists():
                raise ProbeError(f"{path} is missing: run `ciwave build` first")

    lines = [
        "# Probes of the landed model",
        "",
        f"Made by `{command}` (ciwave/probes.py) at {where}, after `make build`, on the tables and "
        "netlists that build wrote. Each section is one probe of a case from the project's issues.",
    ]
    lines += section(
        "Output charge of a stacked stage",
        "nand3_1 with side inputs at 1, its 2-D capacitance fields taken by AC on a charge grid of 49 points "
        "and integrated as the tables of this release are. The charge check of the design allows a residual of 1%.",
        ["Library", "Arc", "Grid", "output_charge residual (%)", "miller_charge residual (%)"],
        [row for library in LIBRARIES for row in stack_residuals(root, library)])
    lines += section(
        "Pin capacitance and the input wiring",
        "inv_2 pin A at tt, from the charge over the swing with the wiring capacitance matrix and from "
        "miller_charge alone.",
        ["Library", "With wiring (fF)", "Devices alone (fF)", "Wiring share (%)"],
        [pin_capacitance(root, build, library) for library in LIBRARIES])
    lines += section(
        "Output capacitance between grid points",
        "inv_2 at tt along one line of v_in of its charge grid, ngspice AC at 1 MHz at every grid point and "
        "midpoint against the slope of output_charge.",
        ["Library", "v_in (V)", "v_out (V)", "ngspice (fF)", "Slope at grid points (fF)", "Slope at midpoints (fF)"],
        [charge_slope(root, build, library) for library in LIBRARIES])
    lines += section(
        "Piecewise-linear input at its corners",
        "`nldm.ArcSystem.input` of a five-corner falling input, read at each corner.",
        ["Corner (ps)", "Waveform (V)", "Read (V)"],
        input_corners(build))
    lines += section(
        "Output capacitance at the rails",
        f"inv_2 of hd at tt, v_in = {RAIL_PROBE_INPUT} V, AC at 1 MHz 0.1 mV either side of each rail and on it.",
        ["v_out (V)", "Output capacitance (fF)"],
        rail_capacitance(root, build))
    lines += section(
        "Current at zero drain-source voltage",
        f"inv_2 of hd at tt, v_in = {KINK_INPUT} V, the second difference of the output current over a 1 mV DC sweep "
        "from -20 to 20 mV, averaged more than 5 mV either side of 0.",
        ["Side", "d2I/dv_out2 (mA/V2)"],
        current_kink(root, build))
    lines += section(
        "Model loading",
        f"An ngspice run of one resistor that loads the models of tt, {LOAD_RUNS} runs each, one at a time.",
        ["Models", "Least (s)", "Most (s)"],
        model_loading())
    lines += section(
        "Settling of the axis-swap fault's model",
        "inv_2 of hd with its dc_current transposed, as tests/faults/swap_current_axes.patch builds it. "
        "Output voltages where the current is zero with the input held at each rail.",
        ["v_in (V)", "Settled v_out (V)"],
        swapped_settling(build))
    return "\n".join(lines) + "\n"
