import os
import re
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import build, devices, kits, liberty, nldm, spice
from .netlist import parse
from .tables import stage

CORNER = "tt_025C_1v80"
ARCS = (("inv_2", "A"), ("nand3_1", "A"), ("nand3_1", "C"))
BATCHES = (25, 100, 400)
SEED = 1

# Each figure is the least of this many rounds, since the machine's other load only ever adds time. A round
# runs ngspice and then every batch, so that a slow spell of the machine slows both.
REPEATS = 3

TRANSIENT = re.compile(r"Transient analysis time\s*=\s*([0-9.eE+-]+)")


class BenchError(Exception):
    pass


@dataclass
class Figure:
    cell: str
    arc: str
    batch: int
    engine: float
    ngspice: float
    wall: float

    @property
    def ratio(self):
        return self.ngspice / self.engine


@dataclass
class Subject:
    """One arc of one cell as the NLDM run drives it, with what an ngspice deck of it needs."""
    cell: str
    arc: stage.Arc
    characteriser: object
    netlist: object
    corner: object
    slews: np.ndarray
    loads: np.ndarray
    limits: nldm.Thresholds


def subject(root, build_folder, library, short, pin):
    specification = kits.read_specification(root / "signoff" / f"{library}.limits.toml")
    corner = specification.corner(CORNER)
    cell = next((c for c in specification.cells if c.endswith(f"__{short}")), None)
    if cell is None:
        raise BenchError(f"{library} has no cell {short}")
    path = stage.table_path(build_folder, library, cell, CORNER)
    extracted = build_folder / "extracted" / library / f"{cell}.spice"
    for needed in (path, extracted):
        if not needed.exists():
            raise BenchError(f"{needed} is missing: run `ciwave build` first")
    _, tables, nets, wiring = stage.read_tables(path)
    netlist = parse(extracted.read_text(), cell)
    kit = liberty.read_kit(specification.kit.liberty_path(CORNER), cell)
    limits = nldm.thresholds(vars(kit.header))
    request = nldm.CellRequest(library=library, cell=cell, corner=corner, tables=tables, wiring_nets=nets,
                               wiring=wiring, kit=kit, function="", senses={}, label=f"{library} {cell} {CORNER}",
                               netlist=netlist, stacks=build.read_stacks(path, netlist))
    table = next((t for t in tables if t.arc.input == pin), None)
    if table is None:
        raise BenchError(f"{cell} has no arc from {pin}")
    kit_arc = next((a for a in kit.cell.arcs if a.related_pin == pin), None)
    if kit_arc is None:
        raise BenchError(f"the kit ships no arc from {pin} of {cell}")
    slews, loads = kit_arc.indexes["cell_fall"]
    return Subject(cell, table.arc, nldm.characteriser(request, table, limits), netlist, corner,
                   np.asarray(slews, float), np.asarray(loads, float), limits)


def cases(subject_, batch):
    """Slews and loads spread geometrically over the kit's indexes, paired by a fixed shuffle."""
    slews = np.geomspace(subject_.slews[0], subject_.slews[-1], batch)
    loads = np.geomspace(subject_.loads[0], subject_.loads[-1], batch)
    return slews, loads[np.random.default_rng(SEED).permutation(batch)]


def engine_seconds(subject_, batch):
    """Seconds a case of one run of the batch, input rising, output falling."""
    slews, loads = cases(subject_, batch)
    started = time.perf_counter()
    subject_.characteriser.run(slews, loads, True, False)
    return (time.perf_counter() - started) / batch


def transient(subject_, slew, load):
    """Label and deck of ngspice's transient of the transistor netlist at one slew and load, run until our engine's
    output is past its last threshold and as long again."""
    vdd = subject_.corner.vdd
    delay, transition = subject_.characteriser.run(np.array([slew]), np.array([load]), True, False)
    times, _ = nldm.input_ramp(subject_.limits, vdd, np.array([slew]), True)
    stop = times[0, -1] + delay[0] + 2.0 * transition[0]
    held = devices.levels(subject_.netlist, subject_.arc, subject_.corner, 0.0)
    del held[subject_.arc.input]
    label = f"{subject_.cell} {subject_.arc.name} transient"
    deck = spice.template("cell_ramp.sp").substitute(
        title=label, models=kits.fet_models(subject_.corner.process), temp=f"{subject_.corner.temp:g}",
        cell=subject_.netlist.text(), name=subject_.netlist.name, ports=" ".join(subject_.netlist.ports),
        sources="\n".join(f"v_{pin.lower()} {pin} 0 {volts:.9g}" for pin, volts in held.items()),
        input=subject_.arc.input, ramp=f"{times[0, -1]:.6g}", vdd=f"{vdd:g}", output=subject_.arc.output,
        load=f"{load:.6g}", step=f"{stop / 1000:.6g}", stop=f"{stop:.6g}")
    return label, deck


def ngspice_seconds(label, deck):
    """ngspice's own transient analysis time of a deck, and the wall time of its whole run."""
    result = spice.run(spice.Job(label, deck))
    found = TRANSIENT.findall(result.log)
    if not found:
        raise BenchError(f"{label}: ngspice printed no transient analysis time")
    return float(found[-1]), result.seconds


def run(root, build_folder, library="hd", batches=BATCHES, log=print):
    """Engine seconds a case at each batch and ngspice's for one transient, for every arc of ARCS."""
    # One core for the whole bench, ngspice included, which inherits it
    os.sched_setaffinity(0, {min(os.sched_getaffinity(0))})
    figures = []
    for short, pin in ARCS:
        found = subject(Path(root), Path(root) / build_folder, library, short, pin)

        # The first run loads the compiled kernels and ngspice's operating points, which later runs reuse
        found.characteriser.run(found.slews[:1], found.loads[:1], True, False)
        label, deck = transient(found, float(np.sqrt(found.slews[0] * found.slews[-1])),
                                float(np.sqrt(found.loads[0] * found.loads[-1])))
        engine, analysis, wall = {batch: [] for batch in batches}, [], []
        for _ in range(REPEATS):
            seconds, elapsed = ngspice_seconds(label, deck)
            analysis.append(seconds)
            wall.append(elapsed)
            for batch in batches:
                engine[batch].append(engine_seconds(found, batch))
        for batch in batches:
            figures.append(Figure(found.cell, found.arc.name, batch, min(engine[batch]), min(analysis), min(wall)))
            log(f"{short} {pin} batch {batch}: {figures[-1].engine * 1e3:.2f} ms a case, "
                f"{figures[-1].ratio:.0f} times faster than ngspice")
    return figures


def report(figures, command, where):
    lines = [
        "# Engine speed",
        "",
        f"Made by `{command}` (ciwave/bench.py) at {where}, on one core, from the tables of `ciwave build` at "
        f"{CORNER}.",
        "",
        f"Each figure is the least of {REPEATS} rounds, each of which runs ngspice and then every batch. A batch is one run of the NLDM engine with the input rising, "
        "over slews and loads spread across the kit's indexes. The time a case leaves out the two ngspice operating points that start every run of an arc. "
        "ngspice's figure is its own transient analysis time, at its default tolerances with gear integration, "
        "for the transistor netlist at the middle slew and load. The wall time of that ngspice run adds starting "
        "ngspice, reading the kit's models and the operating point.",
        "",
        "| cell | arc | batch | engine (ms a case) | ngspice transient (ms) | ngspice / engine | ngspice run, wall (ms) "
        "| wall / engine |",
        "|---|---|---|---|---|---|---|---|",
    ]
    lines += [f"| {f.cell} | {f.arc} | {f.batch} | {f.engine * 1e3:.2f} | {f.ngspice * 1e3:.1f} | {f.ratio:.1f} "
              f"| {f.wall * 1e3:.0f} | {f.wall / f.engine:.0f} |" for f in figures]
    return "\n".join(lines) + "\n"
