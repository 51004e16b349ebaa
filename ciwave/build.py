import pickle
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import branches, engine, extract, kits, liberty, logic, measure, nldm, spice, stack
from .netlist import SUPPLIES, channel_components
from .tables import cores, stage
from .tables.grids import interpolant

# The embedded default: the libraries, corners and cells built so far
DEFAULT_LIBRARIES = ("hd", "hdll")
DEFAULT_CORNERS = ("tt_025C_1v80",)
DEFAULT_CELLS = ("inv_2", "nand3_1")

# A cell whose engine run fails is left out of the Liberty and listed
MODEL_FAILURES = (nldm.ArcError, engine.EngineError, measure.MeasureError, liberty.LibertyError,
                  stack.StackError)



class BuildError(Exception):
    pass


def library_name(kit, corner):
    return f"ciwave_{kit.library}__{corner}"


def stage_count(netlist):
    """Channel-connected components of the cell, joined through sources and drains."""
    return len(set(channel_components(netlist.devices, SUPPLIES).values()))


def internal_nodes(netlist):
    """Channel nets that are not ports: the stack nodes of a stacked stage."""
    ends = {net for device in netlist.devices for net in (device.drain, device.source)}
    return sorted(ends - set(netlist.ports))


def write_netlists(build, library, netlists):
    folder = Path(build) / "extracted" / library
    folder.mkdir(parents=True, exist_ok=True)
    for cell, netlist in netlists.items():
        (folder / f"{cell}.spice").write_text(netlist.text())


def stage_from_branches(netlist, table, pairs, corner):
    """Worst error, referred to the input and inside the rails, of the stage current that the branches give.

    The branches' DC solution at the held-out centres of the stage's own DC
    sweep, started from ngspice's internal volts there, against that sweep.
    """
    arc = table.arc
    c_in, c_out, simulated, internal_volts = table.centres
    internal = sorted(internal_volts)
    v_in, v_out = (grid.ravel() for grid in np.meshgrid(c_in, c_out, indexing="ij"))
    inside = (v_in >= 0.0) & (v_in <= corner.vdd) & (v_out >= 0.0) & (v_out <= corner.vdd)
    v_in, v_out = v_in[inside], v_out[inside]
    given = {net: volts for net, volts in stack.levels(netlist, arc, corner, 0.0).items() if net != arc.input}
    given.update({arc.input: v_in, arc.output: v_out})
    guess = np.stack([internal_volts[net].ravel()[inside] for net in internal], axis=1)
    models = [(branch.axes, branch_table.model(branch)) for branch, branch_table in pairs]
    _, current = stack.branch_dc(models, internal, arc.output, given, guess)

    spline = interpolant([table.index_1, table.index_2], table.dc_current)
    slope = np.abs(spline(np.stack([v_in, v_out], axis=1), nu=(1, 0)))
    error = np.abs(current - simulated.ravel()[inside])
    with np.errstate(divide="ignore"):
        referred = np.where(slope > 0.0, error / slope, np.inf)
    return float(referred.max())


def nldm_path(build, library, cell, corner):
    return Path(build) / "nldm" / library / f"{cell}__{corner}.pickle"


def characterise(request):
    """Run in a worker: the liberty.Cell of one cell and corner, or the reason it was left out."""
    started = time.process_time()
    try:
        cell = nldm.characterise_cell(request)
        miss = None
    except MODEL_FAILURES as error:
        lines = str(error).splitlines()
        more = f" (and {len(lines) - 1} more lines)" if len(lines) > 1 else ""
        cell, miss = None, lines[0] + more
    return cell, miss, time.process_time() - started


def run(root, libraries, corners, cells, build="build", log=print, liberty_views=True):
    """Extract, tabulate and write the table files; with liberty_views, also the NLDM tables and Liberty."""
    root = Path(root)
    build = root / build
    started = time.time()
    timings = {}
    specifications = {
        library: kits.read_specification(root / "signoff" / f"{library}.limits.toml")
        for library in libraries
    }

    # EXTRACTION
    clock = time.time()
    plan = []
    netlists = {}
    for library, specification in specifications.items():
        if specification.parasitics != "c":
            raise BuildError(f"{library}: parasitics = {specification.parasitics!r}; ciwave extracts C only")
        names = [specification.cell(cell) for cell in cells]
        chosen = [specification.corner(corner) for corner in corners]
        try:
            extracted = extract.extract(specification.kit, names)
        except extract.ExtractError as error:
            raise BuildError(str(error)) from None
        for name, netlist in extracted.items():
            stages = stage_count(netlist)
            if stages != 1:
                raise BuildError(f"{name}: {stages} stages; ciwave builds single-stage cells so far")
        write_netlists(build, library, extracted)
        netlists[library] = extracted
        plan += [(library, corner, name) for corner in chosen for name in names]
    timings["extract"] = time.time() - clock
    log(f"extracted {sum(len(n) for n in netlists.values())} cells in {timings['extract']:.0f} s")

    # KIT FACTS
    kit_cells = {}
    for library, corner, name in plan:
        path = specifications[library].kit.liberty_path(corner.name)
        try:
            kit_cells[library, corner.name, name] = liberty.read_kit(path, name)
        except liberty.LibertyError as error:
            raise BuildError(str(error)) from None

    # FUNCTION
    clock = time.time()
    jobs, pins = [], []
    for library, corner, name in plan:
        directions = kit_cells[library, corner.name, name].cell.pins
        inputs = sorted(p for p, d in directions.items() if d == "input")
        outputs = [p for p, d in directions.items() if d == "output"]
        if len(outputs) != 1:
            raise BuildError(f"{name}: {len(outputs)} outputs; ciwave builds cells with one")
        pins.append((inputs, outputs[0]))
        jobs.append(logic.truth_table_job(netlists[library][name], corner, inputs, outputs[0],
                                          f"{name} {corner.name} truth table"))
    results = spice.run_all(jobs)
    functions = {}
    for (library, corner, name), (inputs, output), result in zip(plan, pins, results):
        table = logic.read_truth_table(result, inputs, corner.vdd, f"{name} {corner.name}")
        functions[library, corner.name, name] = (logic.minimise(inputs, table), logic.arcs(inputs, table), output)
    timings["function"] = time.time() - clock

    # TABULATION
    clock = time.time()
    requests, owners = [], []
    stacked = {}
    for library, corner, name in plan:
        netlist = netlists[library][name]
        internal = tuple(internal_nodes(netlist))
        _, senses, output = functions[library, corner.name, name]
        for pin, (_, sides) in senses.items():
            for side in sides:
                arc = stage.Arc(pin, output, side)
                requests.append(stage.Request(netlist, arc, corner, f"{library} {name} {corner.name}",
                                              charges=not internal, internal=internal))
                owners.append((library, corner.name, name))
                if internal:
                    try:
                        found = branches.stage_branches(netlist, arc, corner.vdd)
                    except branches.BranchError as error:
                        raise BuildError(f"{name} {arc.name}: {error}") from None
                    stacked.setdefault((library, corner.name, name), []).append((arc, found))
    tables = stage.tabulate(requests)

    # Branches of every stacked stage of a corner are tabulated together, each distinct one once
    branch_tables = {}
    for corner_name in dict.fromkeys(corner.name for _, corner, _ in plan):
        wanted = [branch for (_, owner_corner, _), arcs in stacked.items() if owner_corner == corner_name
                  for _, found in arcs for branch in found]
        if not wanted:
            continue
        corner = next(c for _, c, _ in plan if c.name == corner_name)
        try:
            for table in cores.tabulate(wanted, corner, corner_name):
                branch_tables[corner_name, table.branch.key] = table
        except branches.BranchError as error:
            raise BuildError(str(error)) from None
    timings["tabulate"] = time.time() - clock
    log(f"tabulated {len(tables)} stage tables and {len(branch_tables)} branch tables in {timings['tabulate']:.0f} s")

    by_cell = {}
    for owner, table in zip(owners, tables):
        by_cell.setdefault(owner, []).append(table)
    cell_branches = {}
    for (library, corner_name, name), cell_tables in by_cell.items():
        netlist = netlists[library][name]
        corner = specifications[library].corner(corner_name)
        extra = None
        if (library, corner_name, name) in stacked:
            arcs = stacked[library, corner_name, name]
            used = list({b.key: branch_tables[corner_name, b.key] for _, found in arcs for b in found}.values())
            extra = cores.branch_data(name, arcs, used)
            cell_branches[library, corner_name, name] = {
                arc: [(b, branch_tables[corner_name, b.key]) for b in found] for arc, found in arcs}
            for table in cell_tables:
                try:
                    table.quality["branches_referred_inside_v"] = stage_from_branches(
                        netlist, table, cell_branches[library, corner_name, name][table.arc], corner)
                except stack.StackError as error:
                    table.quality["branches_referred_inside_v"] = None
                    table.quality["branches_error"] = str(error)
        stage.write_tables(stage.table_path(build, library, name, corner_name), name, corner,
                           netlist, netlist.nets, cell_tables, extra)

    if not liberty_views:
        timings["total"] = time.time() - started
        rows = [summary_row(library, corner.name, name, build, None, None, 0.0) for library, corner, name in plan]
        write_summary(build / "tables.md", rows, timings)
        return rows, timings

    # NLDM
    clock = time.time()
    cell_requests = []
    for library, corner, name in plan:
        netlist = netlists[library][name]
        function, senses, _ = functions[library, corner.name, name]
        cell_requests.append(nldm.CellRequest(
            library=library, cell=name, corner=corner, tables=by_cell[library, corner.name, name],
            wiring_nets=netlist.nets, wiring=netlist.wiring_matrix(netlist.nets),
            kit=kit_cells[library, corner.name, name], function=function, senses=senses,
            label=f"{library} {name} {corner.name}", netlist=netlist,
            branches=cell_branches.get((library, corner.name, name), {}),
        ))
    if len(cell_requests) > 1 and spice.workers() > 1:
        with ProcessPoolExecutor(max_workers=min(spice.workers(), len(cell_requests))) as pool:
            outcomes = list(pool.map(characterise, cell_requests))
    else:
        outcomes = [characterise(r) for r in cell_requests]
    for request, outcome in zip(cell_requests, outcomes):
        path = nldm_path(build, request.library, request.cell, request.corner.name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_bytes(pickle.dumps(outcome))
    timings["nldm"] = time.time() - clock

    # LIBERTY
    rows = []
    for library, specification in specifications.items():
        for corner_name in corners:
            rows += write_liberty(root, build, library, specification, corner_name, log=log)

    timings["total"] = time.time() - started
    write_summary(build / "summary.md", rows, timings)
    return rows, timings


def write_liberty(root, build, library, specification, corner_name, left_out=(), log=print):
    """The Liberty of one library and corner from the NLDM results in build/nldm, without the cells left_out.

    Returns a summary row for each cell with results.
    """
    corner = specification.corner(corner_name)
    rows, cells_in = [], []
    for name in specification.cells:
        path = nldm_path(build, library, name, corner_name)
        if not path.exists():
            continue
        cell, miss, seconds = pickle.loads(path.read_bytes())
        if name in left_out:
            cell, miss = None, left_out[name]
        if cell is not None:
            cells_in.append(cell)
        rows.append(summary_row(library, corner_name, name, build, cell, miss, seconds))
    header = liberty.read_kit(specification.kit.liberty_path(corner_name), specification.cells[0]).header
    target = Path(build) / "lib" / f"{library_name(specification.kit, corner_name)}.lib"
    target.parent.mkdir(parents=True, exist_ok=True)
    conditions = liberty.OperatingConditions(corner_name, header.operating_conditions.process, corner.vdd, corner.temp)
    liberty.write_library(target, liberty.Library(library_name(specification.kit, corner_name), header, conditions,
                                                  cells_in))
    log(f"wrote {target.relative_to(root)} with {len(cells_in)} cells")
    return rows


def summary_row(library, corner, name, build, cell, miss, seconds):
    path = stage.table_path(build, library, name, corner)
    data, tables, _, _ = stage.read_tables(path)
    grids = sorted({t.quality["grid"] for t in tables})
    runs = sum(t.quality["ngspice_runs"] for t in tables)
    referred = max(t.quality["held_out"][-1]["referred_inside_v"] for t in tables)

    # Charge figures of stage tables, or of the branches of stacked stages
    figures = [(t.quality["charge_grid"], max(t.quality["output_charge_residual"], t.quality["miller_charge_residual"]),
                max(t.quality["between_points"].values())) for t in tables if "charge_grid" in t.quality]
    if "tables" in data:
        _, _, stacked = cores.read_branch_tables(path)
        runs += sum(t.quality["ngspice_runs"] for t in stacked)
        figures += [(t.quality["charge_grid"], max(t.quality["charge_residual"].values()),
                     max(t.quality["between_points"].values())) for t in stacked]
        referred = max([referred] + [t.quality["branches_referred_inside_v"] or np.inf for t in tables])
    charge_grids = sorted({grid for grid, _, _ in figures})
    residual = max(figure for _, figure, _ in figures)
    between = max(figure for _, _, figure in figures)
    row = {
        "library": library, "corner": corner, "cell": name,
        "status": "in Liberty" if cell is not None else f"left out: {miss}" if miss else "tables only",
        "grid": "/".join(str(g) for g in grids), "ngspice_runs": runs,
        "held_out_mv": referred * 1e3, "charge_residual_pct": residual * 100,
        "charge_grid": "/".join(str(g) for g in charge_grids), "between_pct": between * 100,
        "indexes": "", "pin_capacitance_ff": "", "engine_s": seconds,
    }
    if cell is not None:
        output = [p for p in cell.pins if p.direction == "output"][0]
        sizes = sorted({(len(getattr(a, t).index_1), len(getattr(a, t).index_2))
                        for a in output.timing for t in ("cell_rise", "cell_fall")})
        row["indexes"] = " ".join(f"{a}x{b}" for a, b in sizes)
        row["pin_capacitance_ff"] = " ".join(
            f"{p.name} {p.capacitance * 1e15:.3f}" for p in cell.pins if p.direction == "input")
    return row


def write_summary(path, rows, timings):
    lines = [
        "| library | corner | cell | status | grid | ngspice runs | held-out (mV) | charge grid "
        "| charge residual (%) | between points (%) | NLDM indexes | pin capacitance (fF) | engine (s) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for r in rows:
        lines.append(
            f"| {r['library']} | {r['corner']} | {r['cell']} | {r['status']} | {r['grid']} | {r['ngspice_runs']} "
            f"| {r['held_out_mv']:.3f} | {r['charge_grid']} | {r['charge_residual_pct']:.2f} "
            f"| {r['between_pct']:.2f} | {r['indexes']} "
            f"| {r['pin_capacitance_ff']} | {r['engine_s']:.1f} |"
        )
    lines.append("")
    lines.append("| step | seconds |")
    lines.append("|---|---|")
    lines += [f"| {step} | {seconds:.0f} |" for step, seconds in timings.items()]
    text = "\n".join(lines) + "\n"
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return text
