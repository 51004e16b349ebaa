from dataclasses import dataclass, field

import numpy as np

from . import devices, engine, measure
from .tables.grids import interpolant
from .tables.stage import REFERRED_LIMIT, Arc, StageModel

SETTLE_TIME_CONSTANTS = 12.0

# Stacked stages: the limit on the stage current their devices give, the first span
# after the input ramp, and how many times longer than that first run a run may last
STAGE_REFERRED_LIMIT = REFERRED_LIMIT
STACK_FIRST_SPAN = 200e-12
SPAN_LIMIT = 128


class ArcError(Exception):
    pass


@dataclass(frozen=True)
class Thresholds:
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    lower_rise: float
    upper_rise: float
    lower_fall: float
    upper_fall: float
    derate: float


class ArcSystem:
    """One stage driven by an ideal piecewise-linear input into a lumped load.

    The unknown is the output voltage. Its charge is the stage's output_charge
    plus the wiring capacitance matrix's row of the output net and the load.
    """

    size = 1

    def __init__(self, model, wiring_nets, wiring, arc, load, times, volts):
        self.model = model
        output = wiring_nets.index(arc.output)
        self.output_output = wiring[output, output]
        self.output_input = wiring[output, wiring_nets.index(arc.input)]
        self.load = np.asarray(load, float)
        self.times = np.asarray(times, float)
        self.volts = np.asarray(volts, float)

    def input(self, t, cases):
        return engine.piecewise_linear(self.times, self.volts, t, cases)

    def evaluate(self, x, t, cases):
        v_in = self.input(t, cases)
        v_out = x[:, 0]
        m = len(v_out)
        points = np.stack([v_in, v_out], axis=1)
        values, slopes = self.model.bank(np.repeat([0, 1], m), np.concatenate([points, points]))
        current, charge = values[:m, 0], values[m:, 0]
        current_slope, charge_slope = slopes[:m, 1, 0], slopes[m:, 1, 0]
        linear = self.output_output + self.load[cases]
        q = charge + linear * v_out + self.output_input * v_in
        dq = charge_slope + linear
        return q[:, None], dq[:, None, None], current[:, None], current_slope[:, None, None]


def thresholds(header):
    def fraction(name):
        if name not in header:
            raise ArcError(f"kit library has no {name}")
        return float(header[name]) / 100.0

    return Thresholds(
        input_rise=fraction("input_threshold_pct_rise"),
        input_fall=fraction("input_threshold_pct_fall"),
        output_rise=fraction("output_threshold_pct_rise"),
        output_fall=fraction("output_threshold_pct_fall"),
        lower_rise=fraction("slew_lower_threshold_pct_rise"),
        upper_rise=fraction("slew_upper_threshold_pct_rise"),
        lower_fall=fraction("slew_lower_threshold_pct_fall"),
        upper_fall=fraction("slew_upper_threshold_pct_fall"),
        derate=float(header.get("slew_derate_from_library", 1.0)),
    )


def input_ramp(limits, vdd, slews, input_rising):
    """Corners of the input ramp of each slew, by the library's slew thresholds."""
    lower, upper = (limits.lower_rise, limits.upper_rise) if input_rising else (limits.lower_fall, limits.upper_fall)
    return measure.ramp(slews, vdd, lower, upper, limits.derate, input_rising)


def arc_timing(limits, vdd, times, volts, t, output, input_rising, output_rising, label, quadratic=True):
    """Delay and transition of a batch at the library's thresholds, from the ramp corners and the output rows,
    read by quadratics through the engine's steps or, with quadratic False, by straight lines."""
    lower, upper = (limits.lower_rise, limits.upper_rise) if output_rising else (limits.lower_fall, limits.upper_fall)
    try:
        return measure.delay_and_slew(
            times.T, volts.T, t, output,
            vdd=vdd, input_rising=input_rising, output_rising=output_rising,
            input_threshold=limits.input_rise if input_rising else limits.input_fall,
            output_threshold=limits.output_rise if output_rising else limits.output_fall,
            lower=lower, upper=upper, derate=limits.derate, quadratic=quadratic,
        )
    except measure.MeasureError as error:
        raise ArcError(f"{label}: {error}") from None


def settled_output(model, wiring_nets, wiring, arc, level, guess):
    """Output voltage where the stage's current is zero with the input held at `level`."""
    held = ArcSystem(model, wiring_nets, wiring, arc, np.zeros(1),
                     np.array([[0.0, 1.0]]), np.array([[level, level]]))
    return engine.operating_point(held, np.array([[guess]]))[0, 0]


class ArcCharacteriser:
    """Delay and transition of one arc of a single-stage cell, batched over (slew, load)."""

    def __init__(self, table, wiring_nets, wiring, vdd, limits, label):
        self.model = StageModel(table)
        self.arc = table.arc
        self.nets = wiring_nets
        self.wiring = wiring
        self.vdd = vdd
        self.limits = limits
        self.label = label

    def run(self, slews, loads, input_rising, output_rising):
        slews = np.asarray(slews, float)
        loads = np.asarray(loads, float)
        limits = self.limits
        times, volts = input_ramp(limits, self.vdd, slews, input_rising)

        system = ArcSystem(self.model, self.nets, self.wiring, self.arc, loads, times, volts)
        start = 0.0 if output_rising else 1.0
        guess = np.full((len(slews), 1), start * self.vdd)
        x0 = engine.operating_point(system, guess)

        # Settling time from the drive at mid-swing
        final_input = volts[:, -1]
        drive = np.abs(self.model.current(np.stack([final_input, np.full_like(final_input, self.vdd / 2)], axis=1)))
        if np.any(drive <= 0):
            raise ArcError(f"{self.label}: the stage drives no current at mid-swing")
        output = self.nets.index(self.arc.output)
        self_capacitance = self.wiring[output, output] + np.abs(
            self.model.output_charge(np.stack([final_input, np.full_like(final_input, self.vdd / 2)], axis=1), nu=(0, 1)))
        time_constant = (loads + self_capacitance) * self.vdd / drive
        t_stop = times[:, -1] + SETTLE_TIME_CONSTANTS * time_constant

        try:
            result = engine.simulate(system, x0, t_stop, breakpoints=times)
        except engine.EngineError as error:
            raise ArcError(f"{self.label}: {error}") from None
        _, output = result.waveform(0)
        low, high = self.model.low[1], self.model.high[1]
        if np.nanmin(output) < low or np.nanmax(output) > high:
            raise ArcError(f"{self.label}: output left the table grid ({np.nanmin(output):.3f} "
                           f"to {np.nanmax(output):.3f} V against {low:.3f} to {high:.3f} V)")

        return arc_timing(limits, self.vdd, times, volts, result.t, output, input_rising, output_rising, self.label)


def pin_capacitance(model, wiring_nets, wiring, vdd):
    """Charge into the input pin over a full input swing, divided by the swing.

    The stage's miller_charge and the wiring capacitances of the input net are
    counted between the settled states before and after the swing, so that
    rising and falling inputs give the same figure for a single stage.
    """
    arc = model.table.arc
    before = settled_output(model, wiring_nets, wiring, arc, 0.0, vdd)
    after = settled_output(model, wiring_nets, wiring, arc, vdd, 0.0)
    if abs(before - after) < 0.5 * vdd:
        raise ArcError(f"{arc.name}: the output does not swing ({before:.3f} V to {after:.3f} V)")

    input_position = wiring_nets.index(arc.input)
    output_position = wiring_nets.index(arc.output)
    row = wiring[input_position]

    def charge(v_in, v_out):
        device = model.miller_charge(np.array([[v_in, v_out]]))[0]
        return device + row[input_position] * v_in + row[output_position] * v_out

    return (charge(vdd, after) - charge(0.0, before)) / vdd


class StackCharacteriser:
    """Delay and transition of one arc of a stacked stage, batched over (slew, load).

    The output, the stack nodes and every device's channel ends are solved.
    Every run starts from ngspice's operating point of the transistor netlist
    at the input's first level, because a node between two off devices sits
    where leakage puts it.
    """

    def __init__(self, parts, netlist, arc, corner, limits, label, stage=None, last=None):
        self.parts = parts
        self.last = last
        self.stage = None if stage is None else interpolant([stage.index_1, stage.index_2], stage.dc_current)
        self.netlist = netlist
        self.arc = arc
        self.corner = corner
        self.vdd = corner.vdd
        self.nets = parts.wiring_nets
        self.wiring = parts.wiring
        self.limits = limits
        self.label = label
        self.fixed = {net: volts for net, volts in devices.levels(netlist, arc, corner, 0.0).items()
                      if net != arc.input}
        inner = sorted(parts.nets(wiring=False) - set(parts.ends) - set(self.fixed) - {arc.input, arc.output})
        self.solved = [arc.output] + inner + list(parts.ends)
        self.starts = {}

    def start(self, level):
        if level not in self.starts:
            nets, ends = devices.operating_point(self.netlist, self.arc, self.corner, level)
            volts = dict(nets)
            for node, sides in self.parts.sides.items():
                volts[node] = float(np.mean([ends[side] for side in sides]))
            self.starts[level] = np.array([volts[net] for net in self.solved])
        return self.starts[level]

    def system(self, loads, times, volts):
        return devices.StageSystem(self.parts, self.solved, self.arc.input, times, volts, self.fixed, loads)

    def run(self, slews, loads, input_rising, output_rising):
        slews = np.asarray(slews, float)
        loads = np.asarray(loads, float)
        limits = self.limits
        times, volts = input_ramp(limits, self.vdd, slews, input_rising)
        system = self.system(loads, times, volts)
        x0 = np.tile(self.start(float(volts[0, 0])), (len(slews), 1))

        last = (limits.upper_rise if output_rising else limits.lower_fall) * self.vdd

        # Each case ends once its output is past the last threshold
        first = times[:, -1] + self.first_span(loads, volts[:, -1], float(volts[0, -1]))
        stop = SPAN_LIMIT * first
        try:
            result = engine.simulate(system, x0, stop, breakpoints=times, first_step=1e-6 * first,
                                     until=lambda x, cases, t: x[:, 0] >= last if output_rising else x[:, 0] <= last)
        except engine.EngineError as error:
            raise ArcError(f"{self.label}: {error}") from None
        if not result.stopped.all():
            case = int(np.argmin(result.stopped))
            raise ArcError(f"{self.label}: case {case}: the output has not passed {last:.3f} V by "
                           f"{stop[case]:.3g} s, {SPAN_LIMIT} times the first run")

        rows, columns = np.nonzero(np.isfinite(result.t))
        nets = np.concatenate([result.x[rows, columns], system.input(result.t[rows, columns], columns)[:, None],
                               np.broadcast_to(system.held, (len(rows), len(system.held)))], axis=1)
        off = system.circuit.outside(nets)
        if off is not None:
            row, what = off
            raise ArcError(f"{self.label}: case {columns[row]}: at t={result.t[rows[row], columns[row]]:.6g} s the "
                           f"{what}")
        return arc_timing(limits, self.vdd, times, volts, result.t, result.x[:, :, 0], input_rising, output_rising,
                          self.label)

    def first_span(self, loads, final_input, final_level):
        """SETTLE_TIME_CONSTANTS of the load and the output's wiring on the last stage's drive at mid-swing.

        The last stage of a chain is driven from its input's settled volts
        with the cell's input at its final level.
        """
        if self.last is not None:
            settled = self.start(final_level)[self.solved.index(self.last.input)]
            points = np.stack([np.full_like(final_input, settled), np.full_like(final_input, self.vdd / 2)], axis=1)
            drive = np.abs(self.last.current(points))
        elif self.stage is not None:
            drive = np.abs(self.stage(np.stack([final_input, np.full_like(final_input, self.vdd / 2)], axis=1)))
        else:
            return STACK_FIRST_SPAN
        output = self.nets.index(self.arc.output)
        with np.errstate(divide="ignore"):
            settle = SETTLE_TIME_CONSTANTS * (loads + self.wiring[output, output]) * self.vdd / drive
        return np.maximum(STACK_FIRST_SPAN, np.where(np.isfinite(settle), settle, STACK_FIRST_SPAN))

    def pin_capacitance(self):
        """The whole charge of the input net over a full swing, divided by the swing.

        The gate charges of the cores on the input and the wiring row of the
        input net are taken at ngspice's operating points with the input low and high.
        """
        columns = self.solved + [self.arc.input] + list(self.fixed)
        circuit = devices.Circuit(self.parts, columns)

        def charge(level):
            volts = np.concatenate([self.start(level), [level], list(self.fixed.values())])[None, :]
            q, _, _, _ = circuit.evaluate(volts)
            return float(q[0, len(self.solved)])

        return (charge(self.vdd) - charge(0.0)) / self.vdd


# CELL

@dataclass
class ArcModel:
    """The engine's circuit of one arc through a chain of stages: its parts, the tables of the stacked stages
    on the chain, whose devices must give their current within the 0.5 mV rule, and the last stage's tables
    where it has no internal node."""
    parts: object
    checked: list
    last: object = None


@dataclass
class CellRequest:
    library: str
    cell: str
    corner: object
    tables: list
    wiring_nets: list
    wiring: np.ndarray
    kit: object
    function: str
    senses: dict
    label: str
    netlist: object = None
    stacks: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)
    chains: dict = field(default_factory=dict)
    side_senses: dict = field(default_factory=dict)


EDGES = {
    ("negative_unate", True): (False,),
    ("negative_unate", False): (True,),
    ("positive_unate", True): (True,),
    ("positive_unate", False): (False,),
    ("non_unate", True): (True, False),
    ("non_unate", False): (True, False),
}


def slowest(delays):
    """Position of the case whose delays, taken at the same points, add up to the most, and by how much
    another case's delay exceeds it at its worst point (0 where none does)."""
    delays = np.stack(delays)
    pick = int(np.argmax(delays.sum(axis=1)))
    return pick, max(float((delays - delays[pick]).max()), 0.0)


def characteriser(request, table, limits):
    """The arc's characteriser: the stage table for a single stage, the device circuit for a stacked one."""
    label = f"{request.label} {table.arc.name}"
    if table.arc not in request.stacks:
        return ArcCharacteriser(table, request.wiring_nets, request.wiring, request.corner.vdd, limits, label)
    devices_pass(table, label)
    return StackCharacteriser(request.stacks[table.arc], request.netlist, table.arc, request.corner, limits, label,
                              table)


def devices_pass(table, label):
    """Raise ArcError unless the devices of a stacked stage give its table's current by the 0.5 mV rule."""
    referred = table.quality["devices_referred_inside_v"]
    if referred is None:
        raise ArcError(f"{label}: stage {table.arc.output}: {table.quality['devices_error']}")
    if not referred < STAGE_REFERRED_LIMIT:
        raise ArcError(f"{label}: the devices give the current of stage {table.arc.output} within "
                       f"{referred * 1e3:.3g} mV referred to the input, against {STAGE_REFERRED_LIMIT * 1e3:g} mV")


def chain_characteriser(request, arc, limits):
    """The characteriser of an arc through a chain of stages, once the devices of its stacked stages pass."""
    label = f"{request.label} {arc.name}"
    if arc not in request.chains:
        raise ArcError(f"{label}: no chain of stages")
    model = request.chains[arc]
    for table in model.checked:
        devices_pass(table, label)
    return StackCharacteriser(model.parts, request.netlist, arc, request.corner, limits, label, last=model.last)


def groups(pin, sense, sides, side_senses):
    """Timing groups of one related pin as (sense, side states). A non-unate pin whose every side state is
    unate gets a group for each sense, as the kit writes a select pin; otherwise one group holds them all."""
    found = side_senses.get(pin, {})
    if sense != "non_unate" or not found or any(found.get(side) not in SENSES for side in sides):
        return [(sense, list(sides))]
    return [(kind, [side for side in sides if found[side] == kind]) for kind in SENSES
            if any(found[side] == kind for side in sides)]


SENSES = ("positive_unate", "negative_unate")


@dataclass
class Tally:
    """Engine transients run for one cell, one per slew, load, side state and input edge; the arcs left
    out of it with the reason, {related pin: message}; the most by which a side state not taken is
    slower than the one taken, at a point of the kit's index, in seconds; and the side state and input edge
    that each table holds, {(related pin, timing sense, table name): (side, input rising)}."""
    cases: int = 0
    left_out: dict = field(default_factory=dict)
    side_gap: float = 0.0
    held: dict = field(default_factory=dict)


# An arc whose model fails is left out of the cell, and the cell stays in with its other arcs
ARC_FAILURES = (ArcError, engine.EngineError, measure.MeasureError, devices.CircuitError)


def characterise_cell(request, tally):
    """NLDM tables and pin capacitances of a single-stage cell, as a liberty.Cell."""
    from . import liberty

    if request.misses:
        more = f" (and {len(request.misses) - 1} more)" if len(request.misses) > 1 else ""
        raise ArcError(f"{request.label}: {request.misses[0]}{more}")
    limits = thresholds(vars(request.kit.header))
    kit_cell = request.kit.cell
    vdd = request.corner.vdd
    outputs = [pin for pin, direction in kit_cell.pins.items() if direction == "output"]
    if len(outputs) != 1:
        raise ArcError(f"{request.label}: {len(outputs)} outputs; ciwave handles cells with one")
    output = outputs[0]

    pins = []
    timing = []
    for pin, (sense, sides) in sorted(request.senses.items()):
        kit_arcs = [a for a in kit_cell.arcs if a.related_pin == pin and a.pin == output]
        if not kit_arcs:
            raise ArcError(f"{request.label}: the kit ships no table for {pin} to {output}")
        if request.chains:
            characterisers = {side: chain_characteriser(request, Arc(pin, output, side), limits) for side in sides}
        else:
            tables = [t for t in request.tables if t.arc.input == pin and t.arc.output == output]
            if not tables:
                raise ArcError(f"{request.label}: no tables for {pin} to {output}")
            characterisers = {t.arc.side: characteriser(request, t, limits) for t in tables}
        for kind, chosen in groups(pin, sense, sides, request.side_senses):
            kit_arc = next((a for a in kit_arcs if a.timing_sense == kind), kit_arcs[0])
            try:
                timing.append(arc_tables([characterisers[side] for side in chosen], kit_arc, pin, kind, tally,
                                         request.label))
            except ARC_FAILURES as error:
                tally.left_out.setdefault(pin, str(error).splitlines()[0])

        capacitance = max(c.pin_capacitance() if isinstance(c, StackCharacteriser)
                          else pin_capacitance(c.model, request.wiring_nets, request.wiring, vdd)
                          for c in characterisers.values())
        pins.append(liberty.Pin(
            name=pin, direction="input", capacitance=capacitance,
            rise_capacitance=capacitance, fall_capacitance=capacitance,
            max_transition=kit_arcs[0].indexes["cell_rise"][0][-1] if pin in tally.left_out
            else max(a.cell_rise.index_1[-1] for a in timing if a.related_pin == pin),
            related_power_pin=power_pin(kit_cell, "primary_power"),
            related_ground_pin=power_pin(kit_cell, "primary_ground"),
        ))
    if not timing:
        raise ArcError(f"{request.label}: every arc is left out, {', '.join(tally.left_out.values())}")

    pins.append(liberty.Pin(
        name=output, direction="output", function=request.function,
        max_capacitance=min(min(a.cell_rise.index_2[-1], a.cell_fall.index_2[-1]) for a in timing),
        related_power_pin=power_pin(kit_cell, "primary_power"),
        related_ground_pin=power_pin(kit_cell, "primary_ground"),
        timing=timing,
    ))
    return liberty.Cell(name=request.cell, area=kit_cell.area, pg_pins=kit_cell.pg_pins, pins=pins)


def arc_tables(characterisers, kit_arc, pin, sense, tally, label):
    """The timing group of one related pin on the kit's index refined.

    Each table holds one side state and input edge, the slowest on the kit's
    index. Taking the slowest point by point instead makes the transition
    table jump where two side states of equal delay and unequal transition
    cross, which no refinement can follow (o21ai_2 B1 at ff).
    """
    from . import liberty

    arc = liberty.Arc(related_pin=pin, timing_sense=sense)
    for output_rising, delay_name, transition_name in (
        (True, "cell_rise", "rise_transition"), (False, "cell_fall", "fall_transition"),
    ):
        # Slowest case on the kit's index
        index_1, index_2 = kit_arc.indexes[delay_name]
        slews, loads = (grid.ravel() for grid in np.meshgrid(index_1, index_2, indexing="ij"))
        cases = [(c, input_rising) for c in characterisers for input_rising in EDGES[sense, output_rising]]
        first = [c.run(slews, loads, input_rising, output_rising) for c, input_rising in cases]
        tally.cases += len(cases) * len(slews)
        pick, gap = slowest([delay for delay, _ in first])
        tally.side_gap = max(tally.side_gap, gap)
        chosen, input_rising = cases[pick]
        tally.held[pin, sense, delay_name] = (chosen.arc.side, input_rising)
        known = {point: values for point, values in zip(zip(slews, loads), zip(*first[pick]))}

        def evaluate(slews, loads):
            points = list(zip(slews, loads))
            new = [point for point in points if point not in known]
            if new:
                delay, transition = chosen.run(np.array([a for a, _ in new]), np.array([b for _, b in new]),
                                               input_rising, output_rising)
                tally.cases += len(new)
                known.update(zip(new, zip(delay, transition)))
            return {delay_name: np.array([known[point][0] for point in points]),
                    transition_name: np.array([known[point][1] for point in points])}

        try:
            index_1, index_2, values = liberty.refine(evaluate, index_1, index_2)
        except liberty.LibertyError as error:
            raise ArcError(f"{label} {pin} {delay_name}: {error}") from None
        setattr(arc, delay_name, liberty.Table(index_1, index_2, values[delay_name]))
        setattr(arc, transition_name, liberty.Table(index_1, index_2, values[transition_name]))
    return arc


def power_pin(kit_cell, kind):
    for pg_pin in kit_cell.pg_pins:
        if pg_pin.pg_type == kind:
            return pg_pin.name
    raise ArcError(f"{kit_cell.name}: no {kind} pin")
