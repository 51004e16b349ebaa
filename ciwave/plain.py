from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import devices, kits, liberty, logic, netlist, nldm, spice
from .tables import stage

# Arcs and index positions of the sample, the same for every library and corner
SAMPLE = (("inv_2", "A"), ("nand3_1", "A"))
POSITIONS = ("first", "middle", "last")

# Parameters that sky130's FET subcircuits declare, and ngspice's instance multiplier
PARAMETERS = {"w", "l", "m", "mult", "nf", "ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd"}

# CDL annotations that no model reads
ANNOTATIONS = {"topography", "area", "perim"}

MODEL_PREFIX = "sky130_fd_pr__"

# The run stops this many times the kit's delay and transition after the ramp ends, in this many steps
SPAN = 4.0
STEPS = 2000


class PlainError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    library: str
    corner: str
    cell: str
    pin: str
    table: str
    slew: int
    load: int
    kit: float
    plain: float

    @property
    def error(self):
        return 100.0 * (self.plain - self.kit) / self.kit


@dataclass(frozen=True)
class Sample:
    """The sample's points at one library and corner, with the input driver that the kit's Liberty names."""
    library: str
    corner: str
    driver_model: str | None
    points: tuple

    @property
    def median(self):
        return median([point.error for point in self.points])


@dataclass(frozen=True)
class Case:
    """One arc of one cell at one corner, as the plain deck drives it."""
    library: str
    corner: kits.Corner
    cell: str
    arc: stage.Arc
    inverting: bool
    kit: liberty.KitArc
    limits: nldm.Thresholds
    netlist: netlist.Netlist
    points: tuple
    driver_model: str | None = None

    @property
    def where(self):
        return f"{self.library} {self.cell} {self.corner.name}"


def index_positions(count):
    return {"first": 0, "middle": count // 2, "last": count - 1}


def sample_points(kit_arc):
    slews, loads = kit_arc.indexes["cell_rise"]
    slew_at, load_at = index_positions(len(slews)), index_positions(len(loads))
    return tuple((slew_at[a], load_at[b]) for a in POSITIONS for b in POSITIONS)


# KIT NETLIST

def plain_device(device, where):
    kept = []
    for key, text in device.params:
        name = key.lower()
        if name in PARAMETERS:
            kept.append((name, text))
        elif name not in ANNOTATIONS:
            raise PlainError(f"{where}: device {device.name} has parameter {key}, which neither the models "
                             "nor CDL know")
    model = device.model if device.model.startswith(MODEL_PREFIX) else MODEL_PREFIX + device.model
    name = device.name if device.name[0] in "xX" else "X" + device.name
    return replace(device, name=name, model=model, params=tuple(kept))


def kit_netlist(kit, cell, where):
    """The kit's own netlist of a cell, as X lines of the sky130 FET subcircuits."""
    path = Path(kit.netlist)
    if not path.exists():
        raise PlainError(f"{where}: no kit netlist at {path}")
    try:
        found = netlist.parse(path.read_text(), cell)
    except netlist.NetlistError as error:
        raise PlainError(f"{where}: the kit netlist {path}: {error}") from None
    if found.capacitors:
        raise PlainError(f"{where}: the kit netlist {path} holds capacitors, so it is not a plain netlist")
    return replace(found, devices=[plain_device(device, where) for device in found.devices])


# KIT TABLES

def kit_arc(kit_library, cell, pin, where):
    found = [arc for arc in kit_library.cell.arcs if arc.related_pin == pin and arc.timing_type == "combinational"]
    if not found:
        raise PlainError(f"{where}: the kit's Liberty has no table for the arc from {pin} of {cell}")
    if len(found) > 1:
        raise PlainError(f"{where}: the kit's Liberty has {len(found)} timing groups from {pin} of {cell}")
    arc = found[0]
    missing = [name for name in liberty.TABLES if name not in arc.values]
    if missing:
        raise PlainError(f"{where}: the kit's arc from {pin} of {cell} has no {', '.join(missing)}")
    # One run fills all four tables at a point, so they must share their indexes
    slews, loads = arc.indexes["cell_rise"]
    for name in liberty.TABLES:
        other_slews, other_loads = arc.indexes[name]
        if not (np.array_equal(other_slews, slews) and np.array_equal(other_loads, loads)):
            raise PlainError(f"{where}: the kit's {name} from {pin} of {cell} has other indexes than its cell_rise")
    return arc


def cases(specification, corner, sample=SAMPLE, points=None, executor=None):
    """The sample's cases at one corner, each with its side state from ngspice operating points."""
    kit = specification.kit
    library_path = kit.liberty_path(corner.name)
    found = []
    for short, pin in sample:
        cell = specification.cell(short)
        where = f"{specification.name} {cell} {corner.name}"
        cell_netlist = kit_netlist(kit, cell, where)
        try:
            kit_library = liberty.read_kit(library_path, cell)
        except liberty.LibertyError as error:
            raise PlainError(f"{where}: {error}") from None
        arc = kit_arc(kit_library, cell, pin, where)
        inputs = [name for name, direction in kit_library.cell.pins.items()
                  if direction == "input" and name not in netlist.SUPPLIES]
        found.append((cell, where, cell_netlist, kit_library, arc, inputs))

    jobs = [logic.truth_table_job(cell_netlist, corner, inputs, arc.pin, f"{where} truth table")
            for _, where, cell_netlist, _, arc, inputs in found]
    results = spice.run_all(jobs, executor)

    made = []
    for (cell, where, cell_netlist, kit_library, arc, inputs), result in zip(found, results):
        table = logic.read_truth_table(result, inputs, corner.vdd, where)
        sense, sides = logic.arcs(inputs, table).get(arc.related_pin, (None, []))
        if sense not in ("positive_unate", "negative_unate") or len(sides) != 1:
            raise PlainError(f"{where}: the plain netlist gives {arc.related_pin} the sense {sense} under "
                             f"{len(sides)} side states, where the sample takes unate arcs with one")
        if arc.timing_sense != sense:
            raise PlainError(f"{where}: the kit's arc from {arc.related_pin} is {arc.timing_sense}, the plain "
                             f"netlist's {sense}")
        made.append(Case(specification.name, corner, cell, stage.Arc(arc.related_pin, arc.pin, sides[0]),
                         sense == "negative_unate", arc, nldm.thresholds(vars(kit_library.header)), cell_netlist,
                         points if points is not None else sample_points(arc), kit_library.header.driver_model))
    return made


# DECK

def edges(case):
    """Input edges of the deck, each with the tables its output edge fills."""
    for input_rising in (True, False):
        output_rising = input_rising != case.inverting
        if output_rising:
            yield input_rising, output_rising, "cell_rise", "rise_transition"
        else:
            yield input_rising, output_rising, "cell_fall", "fall_transition"


def runs(case):
    """Slew, load, input edge and tables of every transient in the deck, in order."""
    listed = []
    for input_rising, output_rising, delay_table, transition_table in edges(case):
        for slew_index, load_index in case.points:
            listed.append((slew_index, load_index, input_rising, output_rising, delay_table, transition_table))
    return listed


def ramp(case, slew_index, input_rising):
    slews, _ = case.kit.indexes["cell_rise"]
    return nldm.input_ramp(case.limits, case.corner.vdd, np.array([slews[slew_index]]), input_rising)


def deck(case):
    held = devices.levels(case.netlist, case.arc, case.corner, 0.0)
    del held[case.arc.input]
    lines, outputs = [], []
    for number, (slew_index, load_index, input_rising, _, delay_table, transition_table) in enumerate(runs(case)):
        times, volts = ramp(case, slew_index, input_rising)
        load = case.kit.indexes[delay_table][1][load_index]
        settle = case.kit.values[delay_table][slew_index, load_index] + \
            case.kit.values[transition_table][slew_index, load_index]
        stop = times[0, -1] + SPAN * settle
        corners = " ".join(f"{t:.9g} {v:.9g}" for t, v in zip(times[0], volts[0]))
        outputs.append(f"case{number}.raw")
        lines += [
            f"alter c_load = {load:.9g}",
            f"alter @v_input[pwl] = [ {corners} ]",
            f"tran {stop / STEPS:.6g} {stop:.6g} 0 {stop / STEPS:.6g}",
            f"write case{number}.raw v({case.arc.input.lower()}) v({case.arc.output.lower()})",
        ]
    text = spice.template("plain_ramp.sp").substitute(
        title=f"kit netlist {case.where} {case.arc.name}", models=kits.model_library(),
        section=case.corner.process, temp=f"{case.corner.temp:g}", cell=case.netlist.text(),
        name=case.netlist.name, ports=" ".join(case.netlist.ports),
        sources="\n".join(f"v_{pin.lower()} {pin} 0 {volts:.9g}" for pin, volts in held.items()),
        input=case.arc.input, output=case.arc.output, runs="\n".join(lines))
    return spice.Job(f"{case.where} {case.arc.name} kit netlist", text, tuple(outputs))


# MEASUREMENT

def read(case, result):
    points = []
    listed = runs(case)
    for number, (slew_index, load_index, input_rising, output_rising, delay_table, transition_table) in \
            enumerate(listed):
        arrays = result.arrays[f"case{number}.raw"]
        output = f"v({case.arc.output.lower()})"
        if "time" not in arrays or output not in arrays:
            raise PlainError(f"{case.where}: run {number} wrote no time or {output}")
        times, volts = ramp(case, slew_index, input_rising)
        try:
            delay, transition = nldm.arc_timing(
                case.limits, case.corner.vdd, times, volts, arrays["time"], arrays[output], input_rising,
                output_rising, f"{case.where} slew index {slew_index}, load index {load_index}", quadratic=False)
        except nldm.ArcError as error:
            raise PlainError(str(error)) from None
        for table, value in ((delay_table, delay), (transition_table, transition)):
            points.append(Point(case.library, case.corner.name, case.cell, case.arc.input, table, slew_index,
                                load_index, float(case.kit.values[table][slew_index, load_index]), value))
    return points


def median(errors):
    """Median of the errors' sizes."""
    sizes = np.abs(np.asarray(errors, dtype=float))
    if sizes.size == 0:
        raise PlainError("no errors to take a median of")
    if not np.isfinite(sizes).all():
        raise PlainError(f"errors are not all finite: {sizes}")
    return float(np.median(sizes))


def measure_cases(made, executor=None):
    """The points of each case, in the cases' order."""
    results = spice.run_all([deck(case) for case in made], executor)
    return [read(case, result) for case, result in zip(made, results)]


def run(root, libraries, corners=None, executor=None):
    """The sample of every library and corner, in the specifications' order."""
    made = []
    for name in libraries:
        specification = kits.read_specification(Path(root) / "signoff" / f"{name}.limits.toml")
        for corner in specification.corners:
            if corners is None or corner.name in corners:
                made += cases(specification, corner, executor=executor)
    # Every case of a library and corner reads the same kit Liberty, and so the same driver model
    grouped = {}
    for case, points in zip(made, measure_cases(made, executor)):
        key = (case.library, case.corner.name)
        grouped.setdefault(key, (case.driver_model, []))[1].extend(points)
    return [Sample(library, corner, driver, tuple(points)) for (library, corner), (driver, points) in grouped.items()]
