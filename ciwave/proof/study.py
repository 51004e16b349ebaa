import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from types import SimpleNamespace
from pathlib import Path

import numpy as np

from .. import build, kits, liberty, nldm, spice
from ..nets.study import liberty_cell_names
from ..nets import drive, rc, reduce, spef
from . import cases, figures, model, realise, reference, report, timer, waveforms

LIBRARIES = ("hd", "hdll")
UPSTREAM = "n2000"

# The engine's runs of each case: CI's sample runs the model alone, and the whole study
# adds PRIMA with pin capacitances. The whole study splits each arc's worst case.
SAMPLE_RUNS = ("model",)
WHOLE_RUNS = ("model", "linear")

# The split's converged reference: tolerances and greatest step
CONVERGED_OPTIONS = "reltol=1e-5"
CONVERGED_STEP = reference.MAXIMUM_STEP / 8

# A reference run ends at this multiple of the time at which the model's run of the same
# case has every node past its last threshold, and this much later
STOP_FACTOR = 1.5
STOP_MARGIN = 100e-12


class ProofError(Exception):
    pass


@dataclass
class Case:
    library: str
    net: cases.ProofNet
    edge: cases.Edge
    waveform: waveforms.Waveform

    @property
    def label(self):
        return (f"{self.library} {self.edge.name} on {self.net.name}, {self.waveform.kind} "
                f"{'rise' if self.waveform.rising else 'fall'} {self.waveform.number}")


@dataclass
class Record:
    """One case: the figures of each run and the model's comparison with the reference. split holds the
    figures of the runs that split an arc's worst case, by name."""
    case: Case
    reference: figures.Figures
    model: figures.Figures
    comparison: figures.Comparison
    full: figures.Figures
    linear: figures.Figures
    excursion: float
    excursion_at: str
    end: float = 0.0
    timer: dict = field(default_factory=dict)
    split: dict = field(default_factory=dict)


@dataclass
class Library:
    """What one library's proof needs: its corner, thresholds, the edges of the cells in its Liberty, which
    drive, and of every built cell, which receive."""
    name: str
    kit_library: str
    corner: object
    limits: nldm.Thresholds
    plan: cases.Plan
    edges: dict
    built: dict
    pins: dict
    index: np.ndarray
    root: Path
    build: Path


def library_setup(root, build_folder, name, sample):
    root = Path(root)
    specification = kits.read_specification(root / "signoff" / f"{name}.limits.toml")
    corner = specification.corner(cases.CORNER)
    header = liberty.read_kit(specification.kit.liberty_path(cases.CORNER), specification.cells[0]).header
    limits = nldm.thresholds(vars(header))
    plan = cases.read_plan(root, build_folder, name, sample)
    written = root / build_folder / "lib" / f"ciwave_{specification.kit.library}__{cases.CORNER}.lib"
    if not written.exists():
        raise ProofError(f"no Liberty at {written}; run ciwave build first")
    present = liberty_cell_names(written)
    edges, built, pins = {}, {}, {}
    for cell in specification.cells:
        short = cell.split("__")[-1]
        built[short] = cases.edges(root / build_folder, name, cell)
        edges[short] = built[short] if cell in present else []
        characterised = cases.outcome(root / build_folder, name, cell).cell
        pins[short] = {} if characterised is None else {pin.name: pin.capacitance for pin in characterised.pins
                                                        if pin.direction == "input"}
    kit_inverter = liberty.read_kit(specification.kit.liberty_path(cases.CORNER),
                                    specification.cell("inv_2")).cell
    index = np.asarray(kit_inverter.arcs[0].indexes["cell_rise"][0], float)
    return Library(name, specification.kit.library, corner, limits, plan, edges, built, pins, index, root,
                   root / build_folder)


def keep_out(root, build_folder, found, log=print):
    """Write the tt Liberty of each library again without the arcs that miss, {library:cell/pin: figure},
    and without the cells that an earlier step left out of it."""
    root = Path(root)
    chosen = {}
    for key, figure in found.items():
        library, arc = key.split(":", 1)
        cell, pin = arc.split("/")
        chosen.setdefault(library, {}).setdefault(cell, {})[pin] = f"proof: {figure}"
    for library, cells in chosen.items():
        specification = kits.read_specification(root / "signoff" / f"{library}.limits.toml")
        path = root / build_folder / "lib" / f"ciwave_{specification.kit.library}__{cases.CORNER}.lib"
        present = liberty_cell_names(path)
        absent = {cell: "left out before the proof" for cell in specification.cells if cell not in present}
        arcs_out = {specification.cell(cell): pins for cell, pins in cells.items()}
        build.write_liberty(root, root / build_folder, library, specification, cases.CORNER, absent, log, arcs_out)


# WAVEFORMS

def upstream_waveforms(root, build_folder, setup, draws):
    """The far end of the 2 mm generated net driven by inv_2, from ngspice, for each direction and draw."""
    short = setup.kit_library.split("_")[-1]
    entry = {"name": UPSTREAM, "kind": "generated"}
    net = cases.proof_net(root, build_folder, setup.kit_library, short, entry, Path(root) / cases.NETS)
    inverter = [edge for edge in setup.edges["inv_2"] if edge.pin == "A"]
    netlists = cell_netlists(root, build_folder, setup, ["inv_2"] + [r.cell for r in net.receivers])
    receivers = [(full_name(setup, cell), pin, arc) for cell, pin, arc in receiver_arcs(setup, net)]
    jobs, plan = [], []
    for rising in (True, False):
        edge = next((e for e in inverter if e.input_rising != rising), None)
        if edge is None:
            raise ProofError(f"{setup.name}: inv_2 has no arc whose input {'falls' if rising else 'rises'}")
        ramps = []
        for number in range(draws):
            slew = waveforms.upstream_slew(rising, number, setup.index, setup.plan.seed)
            times, volts = nldm.input_ramp(setup.limits, setup.corner.vdd, np.array([slew]), not rising)
            times = np.concatenate([[0.0], times[0] + waveforms.LEAD])
            volts = np.concatenate([[volts[0, 0]], volts[0]])
            ramps.append(waveforms.Waveform("ramp", not rising, number, times, volts, slew))
        copies = [reference.Copy(edge.cell, [edge] * len(ramps), net, receivers)]
        title = f"proof upstream {setup.name} {'rise' if rising else 'fall'}"
        text = reference.deck(title, setup.corner, copies, ramps, netlists, setup.plan.receiver_load,
                              [ramp.times[-1] + reference.UPSTREAM_SETTLE for ramp in ramps])
        jobs.append(reference.job(title, text, ramps))
        plan.append((rising, copies, ramps, title))
    found = {}
    for (rising, copies, ramps, title), result in zip(plan, spice.run_all(jobs)):
        traces = reference.traces(result, copies, ramps, title)
        for number, _ in enumerate(ramps):
            trace = traces[0, number]
            found[rising, number] = waveforms.from_samples(trace.t, trace.nodes[1], rising, number,
                                                          setup.corner.vdd, setup.limits)
    return found


def draw_waveforms(root, build_folder, setup, draws):
    found = upstream_waveforms(root, build_folder, setup, draws)
    result = {True: [], False: []}
    for rising in (True, False):
        for kind in waveforms.KINDS:
            for number in range(draws):
                if kind == "upstream_net":
                    result[rising].append(found[rising, number])
                else:
                    result[rising].append(waveforms.draw(kind, rising, number, setup.corner.vdd, setup.limits,
                                                         setup.index, setup.plan.seed))
    return result


# CIRCUITS

def cell_netlists(root, build_folder, setup, shorts):
    return {full_name(setup, short): reference.extracted(Path(root) / build_folder, setup.name,
                                                         full_name(setup, short))
            for short in dict.fromkeys(shorts)}


def full_name(setup, short):
    return f"{setup.kit_library}__{short}"


def receiver_arcs(setup, proof_net):
    """(cell, pin, arc) of each load's receiver."""
    found = []
    for receiver in proof_net.receivers:
        arc = cases.receiver_arc(setup.built, receiver)
        found.append((receiver.cell, receiver.pin, arc))
    return found


def linear_load(proof_net, reduction):
    """The net as the engine drives it: lumped, PRIMA with every load a port, or the full RC."""
    if proof_net.net is None:
        return model.lumped_load(proof_net.capacitance)
    matrices = rc.matrices(proof_net.net)
    if reduction == "full":
        return drive.full_load(matrices, keep_loads=True)
    full = rc.moments(matrices, 2 * max(reduce.ORDERS) + 2)
    order = reduce.choose_prima(matrices, full).order
    return drive.prima_load(reduce.prima_ports(matrices, order))


@dataclass
class Batch:
    """The engine's runs of one arc on one net: every waveform of each edge that the arc's tables hold.

    Cells are named by (cell, arc, start level), and each worker loads and
    starts them once, since a stacked cell's model is tens of megabytes.
    Rows are (waveform, output rising) and start from the cells' states at
    their own levels.
    """
    label: str
    build: Path
    library: str
    kit_library: str
    limits: nldm.Thresholds
    driver: tuple
    receivers: list
    receiver_load: float
    loads: dict
    pin_capacitance: np.ndarray
    rows: list
    vdd: float
    runs: tuple


REQUESTS = {}
CELLS = {}


def started_cell(batch, key, role, load):
    short, arc, level = key
    if (batch.build, batch.kit_library, short) not in REQUESTS:
        REQUESTS[batch.build, batch.kit_library, short] = cases.request(batch.build, batch.library,
                                                                       f"{batch.kit_library}__{short}")
    if (batch.build, batch.kit_library, key, load) not in CELLS:
        request = REQUESTS[batch.build, batch.kit_library, short]
        CELLS[batch.build, batch.kit_library, key, load] = model.arc_cell(request, arc, role, level, load,
                                                                         batch.limits)
    return CELLS[batch.build, batch.kit_library, key, load]


def run_batch(batch):
    """Model runs of a batch: PRIMA with receivers, the full RC with receivers, PRIMA with pin capacitances."""
    vdd, limits = batch.vdd, batch.limits
    short, arc = batch.driver
    starts, receivers = [], None
    for waveform, output_rising in batch.rows:
        driver = started_cell(batch, (short, arc, 0.0 if waveform.rising else vdd), "driver", 0.0)
        level = 0.0 if output_rising else vdd
        found = [renamed_receiver(started_cell(batch, (cell, receiver_arc, level), "receiver", batch.receiver_load),
                                  number) for number, (cell, receiver_arc) in enumerate(batch.receivers, 1)]
        receivers = receivers or found
        starts.append(np.concatenate([driver.start] + [cell.start for cell in found]))
    starts = np.array(starts)
    times, volts = stacked([waveform for waveform, _ in batch.rows])
    ends = [waveform.times[-1] for waveform, _ in batch.rows]
    rising = np.array([output_rising for _, output_rising in batch.rows])
    last = np.where(rising, limits.upper_rise, limits.lower_fall)
    outcome = {}
    for name, reduction, chosen, capacitance in (
        ("model", "prima", receivers, None),
        ("full", "full", receivers, None),
        ("linear", "prima", [], batch.pin_capacitance),
    ):
        if name not in batch.runs:
            continue
        load = batch.loads[reduction]
        system = model.ProofSystem(driver, chosen, load, times, volts, capacitance)
        outcome[name] = model.simulate(system, ends, vdd, rising, last, f"{batch.label} ({name})",
                                       starts[:, :system.count])
    return outcome


def stacked(chosen):
    """Waveforms of one batch as corner arrays of equal length, each padded with its final level."""
    width = max(len(w.times) for w in chosen)
    times = np.array([np.concatenate([w.times, w.times[-1] + np.arange(1, width - len(w.times) + 1) * 1e-12])
                      for w in chosen])
    volts = np.array([np.concatenate([w.volts, np.full(width - len(w.times), w.volts[-1])]) for w in chosen])
    return times, volts


# STUDY

@dataclass
class Outcome:
    """Records by library, and the seconds of each step over all libraries."""
    records: dict
    timings: dict
    seed: int
    draws: int


def study(root, build_folder, sample=True, libraries=LIBRARIES, log=print, draws=None):
    """The proof of every library, each step run for all libraries on one pool so that the cores stay busy.
    draws defaults to one of each waveform kind in each direction for the sample and three for the whole."""
    root = Path(root)
    draws = (1 if sample else 3) if draws is None else draws
    if draws < 1:
        raise ProofError(f"{draws} draws of each waveform kind; one or more is needed")
    model_runs = SAMPLE_RUNS if sample else WHOLE_RUNS
    timings = {}

    clock = time.time()
    setups = [library_setup(root, build_folder, name, sample) for name in libraries]
    seeds = {setup.plan.seed for setup in setups}
    if len(seeds) != 1:
        raise ProofError(f"the libraries' plans give seeds {sorted(seeds)}")
    shapes = {setup.name: draw_waveforms(root, build_folder, setup, draws) for setup in setups}
    timings["waveforms"] = time.time() - clock
    log(f"proof: waveforms drawn in {timings['waveforms']:.0f} s")

    # Model batches first, whose ends set the reference runs' length
    clock = time.time()
    batches, owners = [], []
    for setup in setups:
        found_batches, found_owners = model_batches(setup, shapes[setup.name], model_runs)
        batches += found_batches
        owners += [(setup, owner) for owner in found_owners]
    with ProcessPoolExecutor(max_workers=min(spice.workers(), len(batches))) as pool:
        outcomes = list(spice.progress(pool.map(run_batch, batches), len(batches), "proof model"))
    timings["model"] = time.time() - clock
    log(f"proof: {len(batches)} model batches in {timings['model']:.0f} s")
    ends = {}
    for (setup, (proof_net, rows)), outcome in zip(owners, outcomes):
        for position, (waveform, edge) in enumerate(rows):
            ends[setup.name, proof_net.name, edge.name, id(waveform)] = float(outcome["model"][position].t[-1])

    clock = time.time()
    jobs, decks = [], []
    for setup in setups:
        found_jobs, found_decks = reference_decks(root, build_folder, setup, shapes[setup.name], ends,
                                                  by_net=not sample)
        jobs += found_jobs
        decks += [(setup, deck) for deck in found_decks]
    traces = {}
    for (setup, (copies, runs, title)), result in zip(decks, spice.run_all(jobs)):
        for (k, r), trace in reference.traces(result, copies, runs, title).items():
            traces[setup.name, copies[k].net.name, copies[k].edges[r].name, id(runs[r])] = trace
    timings["reference"] = time.time() - clock
    log(f"proof: {len(traces)} reference cases in {len(jobs)} ngspice runs, {timings['reference']:.0f} s")

    records = {setup.name: [] for setup in setups}
    for (setup, (proof_net, rows)), outcome in zip(owners, outcomes):
        records[setup.name] += case_records(setup, proof_net, rows, outcome, traces)

    clock = time.time()
    count = sum(timer_runs(setup, records[setup.name]) for setup in setups)
    timings["OpenSTA"] = time.time() - clock
    log(f"proof: {count} OpenSTA runs in {timings['OpenSTA']:.0f} s")

    if "linear" in model_runs:
        clock = time.time()
        for setup in setups:
            split_runs(root, build_folder, setup, records[setup.name], log)
        timings["split"] = time.time() - clock
    return Outcome(records, timings, seeds.pop(), draws)


def model_batches(setup, shapes, model_runs):
    """One batch per arc and net, holding both edges where the arc's two tables hold one side state."""
    batches, owners = [], []
    for proof_net in setup.plan.nets:
        loads = {"prima": linear_load(proof_net, "prima"), "full": linear_load(proof_net, "full")}
        arcs = receiver_arcs(setup, proof_net)
        capacitance = np.array([setup.pins[cell][pin] for cell, pin, _ in arcs])
        for short, found in setup.edges.items():
            by_arc = {}
            for edge in found:
                by_arc.setdefault(edge.arc, []).append(edge)
            for arc, edges in by_arc.items():
                rows = [(waveform, edge) for edge in edges for waveform in shapes[edge.input_rising]]
                batches.append(Batch(f"{setup.name} {short} {arc.name} on {proof_net.name}", setup.build, setup.name,
                                     setup.kit_library, setup.limits, (short, arc), [(cell, a) for cell, _, a in arcs],
                                     setup.plan.receiver_load, loads, capacitance,
                                     [(waveform, edge.output_rising) for waveform, edge in rows], setup.corner.vdd,
                                     model_runs))
                owners.append((proof_net, rows))
    return batches, owners


def reference_decks(root, build_folder, setup, shapes, ends, by_net):
    """Decks of one driver cell, each run a waveform on one of the cell's edges driving every copy at once:
    one deck with a copy of every net, or with by_net one deck per net. A run lasts as long as its slowest
    copy needs, so nets that settle at very different times go in decks of their own."""
    groups = [[net] for net in setup.plan.nets] if by_net else [list(setup.plan.nets)]
    jobs, decks = [], []
    for short, found in setup.edges.items():
        if not found:
            continue
        runs, chosen = [], []
        for edge in found:
            runs += shapes[edge.input_rising]
            chosen += [edge] * len(shapes[edge.input_rising])
        for nets in groups:
            copies, cells = [], [short]
            for proof_net in nets:
                receivers = receiver_arcs(setup, proof_net)
                cells += [cell for cell, _, _ in receivers]
                named = [(full_name(setup, cell), pin, arc) for cell, pin, arc in receivers]
                copies.append(reference.Copy(full_name(setup, short), chosen, proof_net, named))
            title = f"proof {setup.name} {short}" + (f" on {nets[0].name}" if by_net else "")
            netlists = cell_netlists(root, build_folder, setup, cells)
            stops = [STOP_FACTOR * max(ends[setup.name, net.name, edge.name, id(waveform)] for net in nets)
                     + STOP_MARGIN for edge, waveform in zip(chosen, runs)]
            jobs.append(reference.job(title, reference.deck(title, setup.corner, copies, runs, netlists,
                                                            setup.plan.receiver_load, stops), runs))
            decks.append((copies, runs, title))
    return jobs, decks


def case_records(setup, proof_net, rows, outcome, traces):
    """The figures of each case of one batch, with the model's comparison against the reference."""
    vdd, limits = setup.corner.vdd, setup.limits
    records = []
    for position, (waveform, edge) in enumerate(rows):
        case = Case(setup.name, proof_net, edge, waveform)
        trace = traces[setup.name, proof_net.name, edge.name, id(waveform)]
        reference_figures = figures.measure(trace.t, trace.input, trace.nodes, vdd, limits, edge.input_rising,
                                            edge.output_rising, f"{case.label} (reference)")
        found = {name: figures.measure(run[position].t, run[position].input, run[position].nodes, vdd, limits,
                                       edge.input_rising, edge.output_rising, f"{case.label} ({name})")
                 for name, run in outcome.items()}
        run = outcome["model"][position]
        records.append(Record(case, reference_figures, found["model"],
                              figures.compare(found["model"], reference_figures), found.get("full"),
                              found.get("linear"), run.excursion, run.excursion_at, float(run.t[-1])))
    return records


# OPENSTA

def bench_net(setup, proof_net, edge, receivers, pin_capacitance=None):
    """The net with the edge's cell driving it and our receivers at its loads, as the SPEF names them.

    A lumped net gets a 1 mohm resistor to its load pin, since OpenSTA drops
    the pin's capacitance from a net whose load no resistor reaches. With
    pin_capacitance, each load node carries its receiver's pin capacitance,
    for the *R_NET pi, which OpenSTA takes as the whole load.
    """
    if proof_net.net is None:
        nodes, resistors, capacitors = ["driver", "load"], [("driver", "load", 1e-3)], [("driver", proof_net.capacitance)]
    else:
        net = proof_net.net
        nodes = [pin.node for pin in net.pins]
        resistors, capacitors = list(net.resistors), list(net.capacitors)
    pins = [rc.Pin("driver", "driver", edge.output, edge.cell, nodes[0])]
    pins += [rc.Pin("load", f"r{j}", pin, full_name(setup, cell), node)
             for j, ((cell, pin, _), node) in enumerate(zip(receivers, nodes[1:]), 1)]
    if pin_capacitance is not None:
        capacitors += [(node, value) for node, value in zip(nodes[1:], pin_capacitance)]
    return rc.Net("n", pins, resistors, capacitors)


def timer_tasks(setup, proof_net, edge, folder):
    """OpenSTA's bench of one edge on one net, with its *D_NET and *R_NET files written."""
    receivers = receiver_arcs(setup, proof_net)
    sense = edge.sense.split("_")[0]
    module = (f"proof_{proof_net.name}_{edge.cell.split('__')[-1]}_{edge.pin}_{sense}_"
              f"{'rise' if edge.output_rising else 'fall'}")
    bench = timer.Bench(module, "driver", edge.cell, edge.pin, edge.output, dict(edge.side), "n",
                        [(f"r{j}", full_name(setup, cell), pin, dict(arc.side), arc.output)
                         for j, (cell, pin, arc) in enumerate(receivers, 1)])
    folder.mkdir(parents=True, exist_ok=True)
    verilog = folder / f"{module}.v"
    verilog.write_text(timer.verilog(bench))
    detailed = SimpleNamespace(net=bench_net(setup, proof_net, edge, receivers))
    loaded = bench_net(setup, proof_net, edge, receivers, [setup.pins[cell][pin] for cell, pin, _ in receivers])
    moments = rc.moments(loaded, 4)
    reduced = SimpleNamespace(net=loaded, pi=reduce.pi_model(moments))
    paths = {"D_NET": folder / f"{module}.spef", "R_NET": folder / f"{module}_pi.spef"}
    paths["D_NET"].write_text(spef.detailed([detailed], module))
    paths["R_NET"].write_text(spef.reduced([reduced], module))

    # OpenSTA keeps an *R_NET pi for rising outputs only, and times a falling one with no wire
    kinds = ["D_NET", "R_NET"] if edge.output_rising else ["D_NET"]
    return [(bench, verilog, paths[kind], kind) for kind in kinds]


def timer_runs(setup, records):
    """OpenSTA's figures of every record, {(SPEF kind, calculator): Timing} in record.timer."""
    liberty_path = setup.build / "lib" / f"ciwave_{setup.kit_library}__{cases.CORNER}.lib"
    if not liberty_path.exists():
        raise ProofError(f"no Liberty at {liberty_path}; run ciwave build first")
    groups = {}
    for record in records:
        groups.setdefault((record.case.net.name, record.case.edge.name), []).append(record)
    tasks = []
    for chosen in groups.values():
        case = chosen[0].case
        folder = setup.build / "proof" / setup.name / case.net.name
        for bench, verilog, path, kind in timer_tasks(setup, case.net, case.edge, folder):
            tasks.append((bench, verilog, path, kind, chosen))

    def timed(task):
        bench, verilog, path, kind, chosen = task
        requests = [(record.case.waveform.rising, record.case.waveform.slew) for record in chosen]
        return timer.run(liberty_path, verilog, bench, path, requests)

    with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        for (_, _, _, kind, chosen), found in zip(tasks, pool.map(timed, tasks)):
            for record, by_calculator in zip(chosen, found):
                for calculator, timing in by_calculator.items():
                    if timing.output_rising != record.case.edge.output_rising:
                        raise ProofError(f"{record.case.label}: OpenSTA times the output "
                                         f"{'rising' if timing.output_rising else 'falling'}")
                    record.timer[kind, calculator] = timing
    return len(tasks)


# SPLIT

def split_runs(root, build_folder, setup, records, log):
    """Split each arc's worst case: the model with the full RC in the engine, the transistor netlists with
    the pi and with PRIMA realised as SPICE subcircuits, and the reference again at converged tolerances."""
    clock = time.time()
    vdd, limits = setup.corner.vdd, setup.limits
    worst = list(report.worst_by_arc(records).values())
    jobs, plans, batches = [], [], []
    for record in worst:
        case = record.case
        edge, proof_net, waveform = case.edge, case.net, case.waveform
        receivers = receiver_arcs(setup, proof_net)
        named = [(full_name(setup, cell), pin, arc) for cell, pin, arc in receivers]
        netlists = cell_netlists(root, build_folder, setup, [edge.cell.split("__")[-1]] + [c for c, _, _ in receivers])
        copies = []
        if proof_net.net is not None:
            ports = [f"port{k}" for k in range(len(proof_net.net.pins))]
            loaded = bench_net(setup, proof_net, edge, receivers,
                               [setup.pins[cell][pin] for cell, pin, _ in receivers])
            pi = reduce.pi_model(rc.moments(loaded, 4))
            prima = linear_load(proof_net, "prima")
            copies += [reference.Copy(edge.cell, [edge], proof_net, named, "split_pi",
                                      realise.pi_subckt("split_pi", pi, ports)),
                       reference.Copy(edge.cell, [edge], proof_net, named, "split_prima",
                                      realise.prima_subckt("split_prima", prima, ports))]
        converged = [reference.Copy(edge.cell, [edge], proof_net, named)]
        title = f"proof split {case.label}"
        stops = [STOP_FACTOR * record.end + STOP_MARGIN]
        if copies:
            jobs.append(reference.job(title, reference.deck(title, setup.corner, copies, [waveform], netlists,
                                                            setup.plan.receiver_load, stops), [waveform]))
        jobs.append(reference.job(f"{title} converged", reference.deck(
            f"{title} converged", setup.corner, converged, [waveform], netlists, setup.plan.receiver_load, stops,
            maximum_step=CONVERGED_STEP, options=CONVERGED_OPTIONS), [waveform]))
        plans.append((record, copies, converged, title))
        loads = {"full": linear_load(proof_net, "full")}
        batches.append(Batch(title, setup.build, setup.name, setup.kit_library, limits, (edge.cell.split("__")[-1], edge.arc),
                             [(cell, arc) for cell, _, arc in receivers], setup.plan.receiver_load, loads, None,
                             [(waveform, edge.output_rising)], vdd, ("full",)))
    results = iter(spice.run_all(jobs))
    with ProcessPoolExecutor(max_workers=min(spice.workers(), len(batches))) as pool:
        engine_runs = list(pool.map(run_batch, batches))
    for (record, copies, converged, title), outcome in zip(plans, engine_runs):
        edge = record.case.edge

        def measured(run, name):
            return figures.measure(run.t, run.input, run.nodes, vdd, limits, edge.input_rising, edge.output_rising,
                                   f"{record.case.label} ({name})")

        if copies:
            traces = reference.traces(next(results), copies, [record.case.waveform], title)
            record.split["spice_pi"] = measured(traces[0, 0], "pi in ngspice")
            record.split["spice_prima"] = measured(traces[1, 0], "PRIMA in ngspice")
        traces = reference.traces(next(results), converged, [record.case.waveform], f"{title} converged")
        record.split["converged"] = measured(traces[0, 0], "converged reference")
        record.split["engine_full"] = measured(outcome["full"][0], "full RC in the engine")
    log(f"proof {setup.name}: {len(worst)} worst cases split in {time.time() - clock:.0f} s")


def renamed_receiver(cell, number):
    return model.Cell(f"r{number}", cell.parts, cell.solved, cell.input, cell.output, cell.fixed, cell.start, cell.load)
