import json
import pickle
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import branches, decomposition, devices, engine, extract, kits, liberty, logic, measure, nldm, spice, stages
from .netlist import RAIL_LEVELS
from .tables import cores, junctions, resistors, stage
from .tables.grids import TableError, interpolant

# The embedded default: the libraries, corners and cells built so far
DEFAULT_LIBRARIES = ("hd", "hdll")
DEFAULT_CORNERS = ("tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95")
DEFAULT_CELLS = ("inv_2", "nand3_1", "a21oi_2", "o21ai_2", "mux2_1", "buf_8")

# The corners whose engine models the build keeps for the proof. A stacked cell's model at ss or ff
# is up to 176 MB, and with them the project passes 3 GB, past which signoff's copy for a fault
# build leaves out every built file over 1 MB.
MODEL_CORNERS = ("tt_025C_1v80",)

# A cell whose engine run fails is left out of the Liberty and listed
MODEL_FAILURES = (nldm.ArcError, engine.EngineError, measure.MeasureError, liberty.LibertyError,
                  devices.CircuitError)



class BuildError(Exception):
    pass


def library_name(kit, corner):
    return f"ciwave_{kit.library}__{corner}"


def internal_nodes(netlist):
    """Channel nets that are not ports: the stack nodes of a stacked stage."""
    ends = {net for device in netlist.devices for net in (device.drain, device.source)}
    return sorted(ends - set(netlist.ports))


def write_netlists(build, library, netlists):
    folder = Path(build) / "extracted" / library
    folder.mkdir(parents=True, exist_ok=True)
    for cell, netlist in netlists.items():
        (folder / f"{cell}.spice").write_text(netlist.text())


def stage_from_devices(netlist, table, parts, corner):
    """Worst error, referred to the input and inside the rails, of the stage current that the devices give.

    The device circuit's DC solution at the held-out centres of the stage's
    own DC sweep, its stack nodes started from ngspice's volts there and each
    channel end from its net, against that sweep.
    """
    arc = table.arc
    c_in, c_out, simulated, internal_volts = table.centres
    v_in, v_out = (grid.ravel() for grid in np.meshgrid(c_in, c_out, indexing="ij"))
    inside = (v_in >= 0.0) & (v_in <= corner.vdd) & (v_out >= 0.0) & (v_out <= corner.vdd)
    v_in, v_out = v_in[inside], v_out[inside]
    complements = dict(table.complements)
    given = {net: np.full(len(v_in), volts)
             for net, volts in devices.levels(netlist, arc, corner, 0.0, driven=complements).items() if net != arc.input}
    given.update({arc.input: v_in, arc.output: v_out})
    given.update({net: corner.vdd - given[other] for net, other in complements.items()})
    known = dict(given) | {net: volts.ravel()[inside] for net, volts in internal_volts.items()}
    unknown = sorted(internal_volts) + list(parts.ends)
    guess = np.stack([known[net] if net in known else known[end_net(netlist, parts, net)] for net in unknown], axis=1)
    _, currents = devices.solve_dc(parts, unknown, given, guess)
    current = currents[:, list(given).index(arc.output)]

    spline = interpolant([table.index_1, table.index_2], table.dc_current)
    slope = np.abs(spline(np.stack([v_in, v_out], axis=1), nu=(1, 0)))
    error = np.abs(current - simulated.ravel()[inside])
    with np.errstate(divide="ignore"):
        referred = np.where(slope > 0.0, error / slope, np.inf)
    return float(referred.max())


def chain_plan(netlist, found, senses, output, corner, label):
    """Stage table requests of a cell of several stages, the branches of its stacked stages and each arc's
    chain of stages.

    A stage with no internal node is tabulated once, over its one input. A
    stacked stage is tabulated on its own devices for each arc whose chain it
    is on, over its switching gate (see stage_arc). Returns the requests, the
    stacked stages as [(table arc, branches, netlist)] and {arc: (chain,
    table arcs of its stacked stages)}.
    """
    requests, stacked, chains, seen = [], [], {}, set()
    for item in found:
        if item.stacked:
            continue
        if len(item.inputs) != 1:
            raise BuildError(f"{netlist.name}: the stage driving {item.output} has inputs {list(item.inputs)}; "
                             "a stage without internal nodes is tabulated over one")
        part = stages.sub_netlist(netlist, item.names, item.output)
        requests.append(stage.Request(part, stage.Arc(item.inputs[0], item.output), corner, label))
    for pin, (_, sides) in senses.items():
        try:
            chain = stages.chain(found, pin, output)
        except stages.StageError as error:
            raise BuildError(f"{netlist.name}: {error}") from None
        off = [item.output for item in stages.cone(found, chain[-1]) if item.stacked and item not in chain]
        if off:
            raise BuildError(f"{netlist.name}: the stacked stages driving {off} are off the chain from {pin}; "
                             "ciwave solves stacked stages on the chain only")
        for side in sides:
            try:
                levels = stages.side_levels(netlist, found, side)
            except stages.StageError as error:
                raise BuildError(str(error)) from None
            keys = []
            for item in chain:
                if not item.stacked:
                    continue
                arc, complements = stage_arc(netlist, found, chain, item, pin, levels)
                keys.append(arc)
                if arc in seen:
                    continue
                seen.add(arc)
                part = stages.sub_netlist(netlist, item.names, item.output)
                internal = tuple(net for net in part.nets if net not in part.ports)
                requests.append(stage.Request(part, arc, corner, label, charges=False, internal=internal,
                                              complements=complements))
                try:
                    found_branches = branches.stage_branches(netlist, stage.Arc(arc.input, item.output, side),
                                                             corner.vdd)
                except branches.BranchError as error:
                    raise BuildError(f"{netlist.name} {arc.name}: {error}") from None
                stacked.append((arc, found_branches, part))
            chains[stage.Arc(pin, output, side)] = (chain, keys)
    return requests, stacked, chains


def charges_missed(table):
    """Whether a stage table's charges miss the check between grid points at their largest grid."""
    return table.quality["charge_rounds"][-1]["between_points"] > stage.BETWEEN_LIMIT


def device_stage(netlist, table, corner):
    """Turn a stage table whose charges miss into the current-only view of a stage solved from its devices.

    The charges and their figures move to quality["dropped_charges"] and
    their miss leaves the table's misses, since the engine takes the
    stage's charges from its device cores and junction tables instead.
    Returns the stage's branches.
    """
    names = ("charge_grid", "output_charge_residual", "miller_charge_residual", "between_points", "charge_rounds")
    table.quality["dropped_charges"] = {name: table.quality.pop(name) for name in names}
    table.quality["misses"] = [miss for miss in table.quality["misses"] if not miss.startswith(stage.CHARGE_MISS)]
    table.output_charge = table.miller_charge = None
    table.capacitance, table.sides = {}, None
    try:
        return branches.stage_branches(netlist, table.arc, corner.vdd)
    except branches.BranchError as error:
        raise BuildError(f"{netlist.name} {table.arc.name}: {error}") from None


def stage_arc(netlist, found, chain, item, pin, levels):
    """The arc of a stacked stage's own table and the gates driven as complements of its input.

    The table's input is the one gate that switches with the arc. A gate
    driven by an inverter from that input switches too, and is driven in the
    table as its ideal complement, since the stage's current then follows the
    input through both. Every other gate is held at the level that the side
    state gives it.
    """
    driver = {s.output: s for s in found}
    switching = {pin} | {s.output for s in chain}
    moving = [gate for gate in item.inputs if gate in switching]
    complements = tuple((gate, driver[gate].inputs[0]) for gate in moving
                        if gate in driver and not driver[gate].stacked and driver[gate].inputs[0] in moving)
    inputs = [gate for gate in moving if gate not in dict(complements)]
    if len(inputs) != 1:
        raise BuildError(f"{netlist.name}: the gates {moving} of the stage driving {item.output} switch together; "
                         "ciwave tabulates a stacked stage over one input and its complements")
    held = [gate for gate in item.inputs if gate not in switching and gate not in RAIL_LEVELS]
    missing = [gate for gate in held if gate not in levels]
    if missing:
        raise BuildError(f"{netlist.name}: no level for the gates {missing} of the stage driving {item.output}")
    return stage.Arc(inputs[0], item.output, tuple(sorted((gate, levels[gate]) for gate in held))), complements


def end_net(netlist, parts, node):
    """The net that a channel end's resistor leads to."""
    name, end = parts.sides[node][0]
    device = next(d for d in netlist.devices if d.name == name)
    return device.drain if end == "drain" else device.source


def tabulate_cores(counts, corners, build, tables, executor=None):
    """Tabulate each (corner, key) of counts whose table in tables is missing or has another grid, and write it."""
    corner_of = {corner.name: corner for corner in corners}
    wanted = {}
    for (corner_name, key), count in counts.items():
        found = tables.get((corner_name, key))
        if found is None or found.quality["grid"] != count:
            wanted.setdefault(corner_name, {})[key] = count
    for corner_name, keys in wanted.items():
        try:
            tabulated = cores.tabulate(list(keys), corner_of[corner_name], corner_name, executor, counts=keys)
        except (cores.CoreError, TableError) as error:
            raise BuildError(str(error)) from None
        for core in tabulated:
            cores.write(cores.path(build, corner_name, core.key), core)
            tables[corner_name, core.key] = core
    return {corner_key: devices.CoreModel(list(core.current_splines().values()), list(core.charge_splines().values()))
            for corner_key, core in tables.items()}


def measure_devices(used, corners, executor=None):
    """Diffusion resistors, junction tables and the kit device at the decomposition sample, for the devices
    of the stacked stages of each cell, {(library, corner, cell): [Device]}:
    {(library, corner, cell): {"resistors", "junctions", "kit", "points"}}."""
    corner_of = {corner.name: corner for corner in corners}
    jobs, plan = [], []
    for (library, corner_name, name), chosen in used.items():
        corner = corner_of[corner_name]
        label = f"{library} {name} {corner_name}"
        points = decomposition.sample(corner)
        jobs += [resistors.job(chosen, corner, label), junctions.sweep_job(chosen, corner, label)]
        jobs += [decomposition.kit_job(device, corner, points, label) for device in chosen]
        plan.append(((library, corner_name, name), chosen, corner, label, points))
    results = iter(spice.run_all(jobs, executor))
    found = {}
    for owner, chosen, corner, label, points in plan:
        try:
            found[owner] = {
                "resistors": resistors.read(next(results), chosen, label),
                "junctions": junctions.read_sweep(next(results), chosen, corner, label),
                "kit": {device.name: decomposition.read_kit(next(results), len(points), f"{label} {device.name}")
                        for device in chosen},
                "points": points,
            }
        except (resistors.ResistorError, junctions.JunctionError, decomposition.DecompositionError) as error:
            raise BuildError(str(error)) from None
    return found


def decompose(cell, chosen, measured, models, corner_name):
    """The decomposition test of every device of a cell's stacked stages against the kit device."""
    outcomes = []
    for device in chosen:
        parts = decomposition.device_parts(models[corner_name, cores.key_of(device)],
                                           measured["resistors"][device.name],
                                           measured["junctions"][device.name, "drain"],
                                           measured["junctions"][device.name, "source"])
        try:
            ours = decomposition.composite(parts, measured["points"])
        except devices.CircuitError as error:
            raise BuildError(f"{cell} {device.name}: {error}") from None
        outcomes.append(decomposition.judge(device.name, measured["kit"][device.name], ours))
    return outcomes


def device_data(build, arcs, chosen, corner_name, found, outcomes):
    """Table file entries of a cell with stacked stages: its arcs' branches, and each device's core,
    resistors, junctions and decomposition figures."""
    outcomes = {outcome.device: outcome for outcome in outcomes}
    entries = []
    for device in chosen:
        key = cores.key_of(device)
        outcome = outcomes[device.name]
        entries.append({
            "name": device.name,
            "core": str(cores.path(build, corner_name, key).relative_to(Path(build) / "csm")),
            "resistors": list(found["resistors"][device.name]),
            "junctions": [junctions.entry(found["junctions"][device.name, end]) for end in junctions.ENDS],
            "decomposition": {"currents": outcome.currents, "capacitances": outcome.capacitances},
        })
    return {
        "arcs": [{"related_pin": arc.input, "pin": arc.output, "when": {pin: level for pin, level in arc.side},
                  "branches": [branch_entry(branch) for branch in arc_branches]} for arc, arc_branches in arcs],
        "devices": entries,
    }


def read_stacks(path, netlist):
    """The device circuit of every stacked arc of a table file, {Arc: Parts}; empty for a single stage."""
    data, _, _, _ = stage.read_tables(path)
    if "devices" not in data:
        return {}
    named = {device.name: device for device in netlist.devices}
    models, ohms, junction_tables = {}, {}, {}
    try:
        for entry in data["devices"]:
            if entry["name"] not in named:
                raise BuildError(f"{path}: device {entry['name']} is not in the netlist of {netlist.name}")
            device = named[entry["name"]]
            core = cores.read(Path(path).parents[1] / entry["core"], cores.key_of(device))
            models[core.key] = devices.CoreModel(list(core.current_splines().values()),
                                                 list(core.charge_splines().values()))
            ohms[device.name] = tuple(float(value) for value in entry["resistors"])
            for junction in map(junctions.read_entry, entry["junctions"]):
                junction_tables[device.name, junction.end] = junction
        stacks = {}
        for entry in data["arcs"]:
            arc = stage.Arc(entry["related_pin"], entry["pin"], tuple(sorted(entry["when"].items())))
            found = []
            for branch in entry["branches"]:
                missing = [name for name in branch["devices"] if name not in named]
                if missing:
                    raise BuildError(f"{path}: devices {missing} are not in the netlist of {netlist.name}")
                found.append(branches.Branch(tuple(named[name] for name in branch["devices"]),
                                             tuple(branch["channel"]), str(branch["gate"]), tuple(branch["axes"]),
                                             tuple((str(net), float(volts)) for net, volts in branch["fixed"])))
            stacks[arc] = devices.stage_parts(netlist, found, models, ohms, junction_tables)
    except (KeyError, TypeError, ValueError) as error:
        raise BuildError(f"{path}: malformed device entries ({error})") from None
    return stacks


def branch_entry(branch):
    return {"devices": [device.name for device in branch.devices], "channel": list(branch.channel),
            "gate": branch.gate, "axes": list(branch.axes), "fixed": [[net, volts] for net, volts in branch.fixed]}


def nldm_path(build, library, cell, corner):
    return Path(build) / "nldm" / library / f"{cell}__{corner}.pickle"


def model_path(build, library, cell, corner):
    """The cell's request to the NLDM run, which holds every arc's engine model for the proof."""
    return Path(build) / "models" / library / f"{cell}__{corner}.pickle"


@dataclass
class Outcome:
    """One cell and corner from the NLDM run: the cell or the reason it was left out, the arcs left out of
    it, {related pin: reason}, and nldm.Tally's side-state gap in seconds."""
    cell: object
    miss: str | None
    seconds: float
    cases: int
    left_out: dict
    side_gap: float
    held: dict = field(default_factory=dict)


def characterise(request):
    """Run in a worker: the liberty.Cell of one cell and corner, or the reason it was left out."""
    started = time.process_time()
    tally = nldm.Tally()
    try:
        cell = nldm.characterise_cell(request, tally)
        miss = None
    except MODEL_FAILURES as error:
        lines = str(error).splitlines()
        more = f" (and {len(lines) - 1} more lines)" if len(lines) > 1 else ""
        cell, miss = None, lines[0] + more
    return Outcome(cell, miss, time.process_time() - started, tally.cases, tally.left_out, tally.side_gap, tally.held)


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
    netlists, layouts = {}, {}
    for library, specification in specifications.items():
        if specification.parasitics != "c":
            raise BuildError(f"{library}: parasitics = {specification.parasitics!r}; ciwave extracts C only")
        chosen = {corner: specification.corner(corner) for corner in corners}
        names = [specification.cell(cell) for cell in cells]
        try:
            extracted = extract.extract(specification.kit, names)
        except extract.ExtractError as error:
            raise BuildError(str(error)) from None
        layouts[library] = {}
        for name, netlist in extracted.items():
            try:
                layouts[library][name] = stages.cell_stages(netlist)
            except stages.StageError as error:
                raise BuildError(str(error)) from None
        write_netlists(build, library, extracted)
        netlists[library] = extracted
        plan += [(library, chosen[corner], name) for corner in corners for name in names]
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
        functions[library, corner.name, name] = (logic.minimise(inputs, table), logic.arcs(inputs, table), output,
                                                 logic.side_senses(inputs, table))
    timings["function"] = time.time() - clock

    # TABULATION
    clock = time.time()
    requests, owners = [], []
    stacked, parts_of, chains, used = {}, {}, {}, {}
    for library, corner, name in plan:
        netlist = netlists[library][name]
        owner = (library, corner.name, name)
        _, senses, output, _ = functions[owner]
        label = f"{library} {name} {corner.name}"
        found = layouts[library][name]
        if len(found) > 1:
            cell_requests, cell_stacked, chains[owner] = chain_plan(netlist, found, senses, output, corner, label)
            requests += cell_requests
            owners += [owner] * len(cell_requests)
            stacked[owner] = [(arc, arc_branches) for arc, arc_branches, _ in cell_stacked]
            parts_of[owner] = {arc: part for arc, _, part in cell_stacked}
            continue
        internal = tuple(internal_nodes(netlist))
        for pin, (_, sides) in senses.items():
            for side in sides:
                arc = stage.Arc(pin, output, side)
                requests.append(stage.Request(netlist, arc, corner, label, charges=not internal, internal=internal))
                owners.append(owner)
                if internal:
                    try:
                        arc_branches = branches.stage_branches(netlist, arc, corner.vdd)
                    except branches.BranchError as error:
                        raise BuildError(f"{name} {arc.name}: {error}") from None
                    stacked.setdefault(owner, []).append((arc, arc_branches))
    tables = stage.tabulate(requests)
    for request, owner, table in zip(requests, owners, tables):
        if request.netlist is not netlists[owner[0]][owner[2]]:
            table.devices = tuple(device.name for device in request.netlist.devices)
        if owner in chains and table.output_charge is not None and charges_missed(table):
            stacked[owner].append((table.arc, device_stage(netlists[owner[0]][owner[2]], table, request.corner)))
            parts_of[owner][table.arc] = request.netlist
    stacked = {owner: arcs for owner, arcs in stacked.items() if arcs}
    for owner, arcs in stacked.items():
        named = {device.name for _, arc_branches in arcs for branch in arc_branches for device in branch.devices}
        used[owner] = [device for device in netlists[owner[0]][owner[2]].devices if device.name in named]

    # Devices of every stacked stage: cores once per corner, resistors, junctions and the decomposition
    # test per cell. A core that misses its own checks, and the cores of a cell whose stage misses the
    # 0.5 mV rule, are refined up to their limit.
    corner_list = list({corner.name: corner for _, corner, _ in plan}.values())
    measured = measure_devices(used, corner_list)
    counts = {(owner[1], cores.key_of(device)): cores.FIRST_COUNT for owner in stacked for device in used[owner]}
    by_cell = {}
    for owner, table in zip(owners, tables):
        by_cell.setdefault(owner, []).append(table)
    elements = {owner: {t.arc.output: devices.StageElement.of(t) for t in by_cell[owner] if t.output_charge is not None}
                for owner in chains}
    core_tables = {}
    while True:
        models = tabulate_cores(counts, corner_list, build, core_tables)
        cell_stacks, outcomes = {}, {}
        for owner, arcs in stacked.items():
            library, corner_name, name = owner
            netlist, corner = netlists[library][name], specifications[library].corner(corner_name)
            corner_models = {key: model for (owner_corner, key), model in models.items() if owner_corner == corner_name}
            cell_stacks[owner] = {arc: devices.stage_parts(netlist, arc_branches, corner_models,
                                                           measured[owner]["resistors"], measured[owner]["junctions"])
                                  for arc, arc_branches in arcs}
            outcomes[owner] = decompose(name, used[owner], measured[owner], models, corner_name)
            for table in by_cell[owner]:
                if table.arc not in cell_stacks[owner]:
                    continue
                parts, target = cell_stacks[owner][table.arc], netlist
                if owner in chains:
                    target = parts_of[owner][table.arc]
                    parts = replace(parts, wiring_nets=[], wiring=np.zeros((0, 0)))
                try:
                    table.quality["devices_referred_inside_v"] = stage_from_devices(target, table, parts, corner)
                    table.quality.pop("devices_error", None)
                except devices.CircuitError as error:
                    table.quality["devices_referred_inside_v"] = None
                    table.quality["devices_error"] = str(error)
        refine = {(owner[1], cores.key_of(device)) for owner in stacked for table in by_cell[owner]
                  if "devices_referred_inside_v" in table.quality
                  and not (table.quality["devices_referred_inside_v"] or np.inf) < nldm.STAGE_REFERRED_LIMIT
                  for device in used[owner]}
        refine |= {corner_key for corner_key, core in core_tables.items() if core.misses}
        refine = {corner_key for corner_key in refine if 2 * counts[corner_key] - 1 <= cores.COUNT_LIMIT}
        if not refine:
            break
        counts.update({corner_key: 2 * counts[corner_key] - 1 for corner_key in refine})
    timings["tabulate"] = time.time() - clock
    log(f"tabulated {len(tables)} stage tables and {len(core_tables)} device cores in {timings['tabulate']:.0f} s")

    # An arc through a chain solves every stage of the cell, the stacked ones and those whose charges were
    # dropped as devices, the others as their stage tables
    chain_models = {}
    for owner, arcs in chains.items():
        netlist = netlists[owner[0]][owner[2]]
        corner_models = {key: model for (owner_corner, key), model in models.items() if owner_corner == owner[1]}
        found = measured.get(owner, {"resistors": {}, "junctions": {}})
        by_devices = [t.arc for t in by_cell[owner] if "dropped_charges" in t.quality]
        for arc, (_, on_chain) in arcs.items():
            chosen = [branch for key, arc_branches in stacked.get(owner, []) if key in on_chain + by_devices
                      for branch in arc_branches]
            parts = devices.stage_parts(netlist, chosen, corner_models, found["resistors"], found["junctions"])
            parts.stages = list(elements[owner].values())
            checked = [table for table in by_cell[owner] if table.arc in on_chain + by_devices]
            chain_models.setdefault(owner, {})[arc] = nldm.ArcModel(parts, checked, elements[owner].get(arc.output))

    cell_misses = {}
    for (library, corner_name, name), cell_tables in by_cell.items():
        netlist = netlists[library][name]
        corner = specifications[library].corner(corner_name)
        misses = [f"{t.arc.name}: {miss}" for t in cell_tables for miss in t.quality.get("misses", [])]
        extra = None
        owner = (library, corner_name, name)
        if owner in stacked:
            misses += [miss for outcome in outcomes[owner] for miss in outcome.failures]
            keys = sorted({cores.key_of(device) for device in used[owner]}, key=lambda key: key.name)
            misses += [f"core {key.name}: {miss}" for key in keys for miss in core_tables[corner_name, key].misses]
            extra = device_data(build, stacked[owner], used[owner], corner_name, measured[owner], outcomes[owner])
        cell_misses[owner] = misses
        stage.write_tables(stage.table_path(build, library, name, corner_name), name, corner,
                           netlist, netlist.nets, cell_tables, extra)
        if not spice.on_terminal():
            status = f"misses: {misses[0]}" if misses else "no misses"
            log(f"tables {library} {name} {corner_name}: {len(cell_tables)} stage tables, {status}")

    if not liberty_views:
        timings["total"] = time.time() - started
        rows = []
        for library, corner, name in plan:
            misses = cell_misses[library, corner.name, name]
            row = summary_row(library, corner.name, name, build, None, None, 0.0)
            rows.append(row | {"misses": misses, "status": f"misses: {misses[0]}" if misses else "tables only"})
        write_summary(build / "tables.md", rows, timings)
        return rows, timings

    # NLDM
    clock = time.time()
    cell_requests = []
    for library, corner, name in plan:
        netlist = netlists[library][name]
        function, senses, _, side_senses = functions[library, corner.name, name]
        cell_requests.append(nldm.CellRequest(
            library=library, cell=name, corner=corner, tables=by_cell[library, corner.name, name],
            wiring_nets=netlist.nets, wiring=netlist.wiring_matrix(netlist.nets),
            kit=kit_cells[library, corner.name, name], function=function, senses=senses,
            label=f"{library} {name} {corner.name}", netlist=netlist,
            stacks=cell_stacks.get((library, corner.name, name), {}),
            misses=cell_misses[library, corner.name, name],
            chains=chain_models.get((library, corner.name, name), {}), side_senses=side_senses,
        ))
    # Stacked and chained cells with the most arcs go first, so that the pool ends together
    cell_requests.sort(key=lambda r: (len(r.stacks) + len(r.chains), len(r.tables)), reverse=True)
    for request, outcome in spice.progress(nldm_runs(cell_requests), len(cell_requests), "NLDM"):
        path = nldm_path(build, request.library, request.cell, request.corner.name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_bytes(pickle.dumps(outcome))
        if request.corner.name in MODEL_CORNERS:
            model = model_path(build, request.library, request.cell, request.corner.name)
            model.parent.mkdir(parents=True, exist_ok=True)
            model.write_bytes(pickle.dumps(request))
        if not spice.on_terminal():
            if outcome.cell is None:
                status = f"left out: {outcome.miss}"
            else:
                status = "done" + "".join(f", arc {pin} left out" for pin in outcome.left_out)
            log(f"NLDM {request.label}: {status} ({outcome.seconds:.0f} s, {outcome.cases} engine cases)")
    timings["nldm"] = time.time() - clock

    # LIBERTY
    rows = []
    for library, specification in specifications.items():
        for corner_name in corners:
            rows += write_liberty(root, build, library, specification, corner_name, log=log)

    timings["total"] = time.time() - started
    write_summary(build / "summary.md", rows, timings)
    (build / "timings.json").write_text(json.dumps(timings))
    return rows, timings


def nldm_runs(requests):
    """(request, outcome) of each cell and corner, as each finishes."""
    if len(requests) > 1 and spice.workers() > 1:
        with ProcessPoolExecutor(max_workers=min(spice.workers(), len(requests))) as pool:
            futures = {pool.submit(characterise, request): request for request in requests}
            for future in as_completed(futures):
                yield futures[future], future.result()
    else:
        for request in requests:
            yield request, characterise(request)


def built_liberty(build):
    """(library, corner) of every NLDM result under build, in order."""
    found = {(path.parent.name, path.stem.split("__")[-1]) for path in (Path(build) / "nldm").glob("*/*.pickle")}
    return sorted(found)


def write_liberty(root, build, library, specification, corner_name, left_out=(), log=print, arcs_out=None):
    """The Liberty of one library and corner from the NLDM results in build/nldm, without the cells left_out
    and without the timing groups of the related pins in arcs_out, {cell: {pin: reason}}.

    Returns a summary row for each cell with results.
    """
    arcs_out = arcs_out or {}
    corner = specification.corner(corner_name)
    rows, cells_in = [], []
    for name in specification.cells:
        path = nldm_path(build, library, name, corner_name)
        if not path.exists():
            continue
        outcome = pickle.loads(path.read_bytes())
        cell, miss = outcome.cell, outcome.miss
        if name in left_out:
            cell, miss = None, left_out[name]
        if cell is not None and arcs_out.get(name):
            cell, miss = without_arcs(cell, arcs_out[name])
            outcome.left_out = {**outcome.left_out, **arcs_out[name]}
        if cell is not None:
            cells_in.append(cell)
        row = summary_row(library, corner_name, name, build, cell, miss, outcome.seconds, outcome.cases)
        row["side_gap_ps"] = f"{outcome.side_gap * 1e12:.3f}"
        if cell is not None and outcome.left_out:
            row["status"] += "".join(f"; arc {pin} left out: {reason}" for pin, reason in outcome.left_out.items())
        rows.append(row | {"left_out": outcome.left_out if cell is not None else {}})
    header = liberty.read_kit(specification.kit.liberty_path(corner_name), specification.cells[0]).header
    target = Path(build) / "lib" / f"{library_name(specification.kit, corner_name)}.lib"
    target.parent.mkdir(parents=True, exist_ok=True)
    conditions = liberty.OperatingConditions(corner_name, header.operating_conditions.process, corner.vdd, corner.temp)
    liberty.write_library(target, liberty.Library(library_name(specification.kit, corner_name), header, conditions,
                                                  cells_in))
    log(f"wrote {target} with {len(cells_in)} cells")
    return rows


def without_arcs(cell, pins):
    """The cell without the timing groups of the related pins given, {pin: reason}, or None and the first
    reason where no group is left."""
    output = next(pin for pin in cell.pins if pin.direction == "output")
    kept = [arc for arc in output.timing if arc.related_pin not in pins]
    if not kept:
        return None, next(iter(pins.values()))
    pins_kept = [replace(pin, timing=kept) if pin is output else pin for pin in cell.pins]
    return replace(cell, pins=pins_kept), None


LEFT_OUT = "ciwave:left_out:"


def left_out_problems(rows, pending_text):
    """Arcs left out of a written cell that signoff/pending does not list under LEFT_OUT, and listed arcs of
    the cells and corners of rows that are in, as messages."""
    built = {f"{row['cell']}/{row['corner']}" for row in rows}
    found = {f"{row['cell']}/{row['corner']}/{pin}": reason for row in rows for pin, reason in row["left_out"].items()}
    listed = {words[0][len(LEFT_OUT):] for words in map(str.split, pending_text.splitlines())
              if words and words[0].startswith(LEFT_OUT)}
    listed = {key for key in listed if key.rsplit("/", 1)[0] in built}
    problems = [f"{LEFT_OUT}{key} is left out and not in signoff/pending: {found[key]}"
                for key in sorted(set(found) - listed)]
    problems += [f"{LEFT_OUT}{key} is in signoff/pending but the arc is in the Liberty"
                 for key in sorted(listed - set(found))]
    return problems


def summary_row(library, corner, name, build, cell, miss, seconds, cases=0):
    path = stage.table_path(build, library, name, corner)
    data, tables, _, _ = stage.read_tables(path)
    grids = sorted({t.quality["grid"] for t in tables})
    runs = sum(t.quality["ngspice_runs"] for t in tables)
    referred = max(t.quality["held_out"][-1]["referred_inside_v"] for t in tables)

    # Charge figures of stage tables, or of the device cores of stacked stages
    figures = [(t.quality["charge_grid"], max(t.quality["output_charge_residual"], t.quality["miller_charge_residual"]),
                max(t.quality["between_points"].values())) for t in tables if "charge_grid" in t.quality]
    decomposed = ""
    if "devices" in data:
        used = {entry["core"] for entry in data["devices"]}
        for core in (cores.read(Path(build) / "csm" / name_) for name_ in sorted(used)):
            figures.append((core.quality["grid"], None, max(core.quality["between_points"].values())))
            runs += core.quality["ngspice_runs"]
        referred = max([referred] + [t.quality["devices_referred_inside_v"] or np.inf for t in tables
                                     if "devices_referred_inside_v" in t.quality])
        worst_current = max(max(e["decomposition"]["currents"].values()) for e in data["devices"])
        worst_capacitance = max(max(e["decomposition"]["capacitances"].values()) for e in data["devices"])
        decomposed = f"DC {100 * worst_current:.3f}, AC {100 * worst_capacitance:.2f}"
    charge_grids = sorted({grid for grid, _, _ in figures})
    residuals = [figure for _, figure, _ in figures if figure is not None]
    between = max(figure for _, _, figure in figures)
    row = {
        "library": library, "corner": corner, "cell": name,
        "status": "in Liberty" if cell is not None else f"left out: {miss}" if miss else "tables only",
        "grid": "/".join(str(g) for g in grids), "ngspice_runs": runs,
        "held_out_mv": referred * 1e3,
        "charge_residual_pct": f"{100 * max(residuals):.2f}" if residuals else "",
        "charge_grid": "/".join(str(g) for g in charge_grids), "between_pct": between * 100,
        "decomposition_pct": decomposed,
        "indexes": "", "pin_capacitance_ff": "", "engine_s": seconds, "engine_cases": cases, "side_gap_ps": "",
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
        "| charge residual (%) | between points (%) | decomposition (%) | NLDM indexes | pin capacitance (fF) "
        "| engine (s) | engine cases | side-state gap (ps) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for r in rows:
        lines.append(
            f"| {r['library']} | {r['corner']} | {r['cell']} | {r['status']} | {r['grid']} | {r['ngspice_runs']} "
            f"| {r['held_out_mv']:.3f} | {r['charge_grid']} | {r['charge_residual_pct']} "
            f"| {r['between_pct']:.2f} | {r['decomposition_pct']} | {r['indexes']} "
            f"| {r['pin_capacitance_ff']} | {r['engine_s']:.1f} | {r['engine_cases']} | {r['side_gap_ps']} |"
        )
    lines.append("")
    lines.append("| step | seconds |")
    lines.append("|---|---|")
    lines += [f"| {step} | {seconds:.0f} |" for step, seconds in timings.items()]
    text = "\n".join(lines) + "\n"
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return text
