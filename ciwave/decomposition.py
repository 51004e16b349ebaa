import math
from dataclasses import dataclass, replace

import numpy as np

from . import devices, kits, spice
from .netlist import RAIL_LEVELS
from .tables.grids import GRID_HIGH, GRID_LOW
from .tables.stage import FREQUENCY

# Limits of the architecture's decomposition test, as shares of the kit device's range over the sample
CURRENT_LIMIT = 0.005
CAPACITANCE_LIMIT = 0.02

# A fixed draw of terminal volts in the box, apart from every table's grid
POINTS = 64
SEED = 3

TERMINALS = ("g", "d", "s")


class DecompositionError(Exception):
    pass


@dataclass
class Outcome:
    device: str
    currents: dict
    capacitances: dict

    @property
    def worst_current(self):
        return max(self.currents.items(), key=lambda item: item[1])

    @property
    def worst_capacitance(self):
        return max(self.capacitances.items(), key=lambda item: item[1])

    @property
    def failures(self):
        found = []
        name, value = self.worst_current
        if not value <= CURRENT_LIMIT:
            found.append(f"{self.device}: DC current {name} misses the kit device by {100 * value:.3g}% of its range "
                         f"(limit {100 * CURRENT_LIMIT:g}%)")
        name, value = self.worst_capacitance
        if not value <= CAPACITANCE_LIMIT:
            found.append(f"{self.device}: capacitance {name} misses the kit device by {100 * value:.3g}% of its "
                         f"range (limit {100 * CAPACITANCE_LIMIT:g}%)")
        return found


def sample(corner, count=POINTS, seed=SEED):
    generator = np.random.default_rng(seed)
    return generator.uniform(GRID_LOW * corner.vdd, GRID_HIGH * corner.vdd, size=(count, len(TERMINALS)))


def body_level(device, vdd):
    if device.bulk not in RAIL_LEVELS:
        raise DecompositionError(f"body {device.bulk} of {device.name} is not a rail")
    return RAIL_LEVELS[device.bulk] * vdd


def kit_job(device, corner, points, label):
    """The kit device as shipped at each point: DC terminal currents and AC capacitances at FREQUENCY."""
    names = [f"i_{p}" for p in ("d", "s")] + [f"c_{p}_{e}" for e in TERMINALS for p in TERMINALS]
    lines = []
    for point in points:
        lines += [f"alter v_{terminal} dc = {volts:.12g}" for terminal, volts in zip(TERMINALS, point)]
        lines += ["op", "let i_d[k] = i(v_d)", "let i_s[k] = i(v_s)", "destroy all"]
        for excited in TERMINALS:
            lines += [f"alter v_{terminal} ac = {int(terminal == excited)}" for terminal in TERMINALS]
            lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
            lines += [f"let c_{p}_{excited}[k] = imag(i(v_{p}))" for p in TERMINALS]
            lines.append("destroy all")
        lines.append("let k = k + 1")
    deck = spice.template("device_points.sp").substitute(
        title=f"kit device {label}", models=kits.fet_models(corner.process), temp=f"{corner.temp:g}",
        device=replace(device, name="x1", drain="d", gate="g", source="s", bulk="b").line(), body=f"{body_level(device, corner.vdd):.9g}",
        count=len(points), allocate="\n".join(f"let {name} = vector(points)" for name in names),
        points="\n".join(lines), vectors=" ".join(names))
    return spice.Job(f"{label} kit device {device.name}", deck, ("device.raw",))


def read_kit(result, count, label):
    """Currents {terminal: (n,)} from the device into its node and capacitances {(p, e): (n,)}, as ciwave's tables."""
    arrays = result.arrays["device.raw"]
    currents, capacitances = {}, {}
    for p in ("d", "s"):
        currents[p] = vector(arrays, f"i_{p}", count, label)
    for e in TERMINALS:
        for p in TERMINALS:
            capacitances[p, e] = -vector(arrays, f"c_{p}_{e}", count, label) / (2 * math.pi * FREQUENCY)
    return currents, capacitances


def vector(arrays, name, count, label):
    if name not in arrays:
        raise DecompositionError(f"{label}: ngspice gave no {name}")
    values = np.asarray(arrays[name].real, float)
    if values.size != count or not np.all(np.isfinite(values)):
        raise DecompositionError(f"{label}: {name} has {values.size} values, expected {count} finite ones")
    return values


def device_parts(core, resistances, drain_junction, source_junction):
    """One device as its core between two channel ends, its diffusion resistors and its junctions."""
    drain_ohms, source_ohms = resistances
    if not (drain_ohms > 0.0 and source_ohms > 0.0):
        raise DecompositionError(f"diffusion resistors {resistances} must be positive")
    return devices.Parts(
        instances=[devices.Instance(core, "g", "d~", "s~")],
        conductances=[("d~", "d", 1.0 / drain_ohms), ("s~", "s", 1.0 / source_ohms)],
        junctions={"d~": devices.junction_model([drain_junction]), "s~": devices.junction_model([source_junction])},
        wiring_nets=[], wiring=np.zeros((0, 0)),
    )


def composite(parts, points):
    """Currents and capacitances of the parts solved as a small circuit at each point of (v_g, v_d, v_s)."""
    given = {terminal: points[:, k] for k, terminal in enumerate(TERMINALS)}
    guess = points[:, 1:3]
    ends, external = devices.solve_dc(parts, ["d~", "s~"], given, guess)
    columns = ["d~", "s~"] + list(TERMINALS)
    volts = np.concatenate([ends, points], axis=1)
    _, dq, _, df = devices.Circuit(parts, columns).evaluate(volts)

    # Admittance with the channel ends eliminated: Y = df - j w dq over (d~, s~, g, d, s)
    admittance = df - 1j * 2 * math.pi * FREQUENCY * dq
    inner, outer = slice(0, 2), slice(2, 5)
    reduced = admittance[:, outer, outer] - admittance[:, outer, inner] @ np.linalg.solve(
        admittance[:, inner, inner], admittance[:, inner, outer])
    capacitance = -reduced.imag / (2 * math.pi * FREQUENCY)
    currents = {"d": external[:, 1], "s": external[:, 2]}
    capacitances = {(p, e): capacitance[:, i, j] for i, p in enumerate(TERMINALS) for j, e in enumerate(TERMINALS)}
    return currents, capacitances


def shares(kit, ours):
    """Worst gap of each quantity, as a share of the kit's range over the sample (its largest magnitude if flat)."""
    found = {}
    for name, reference in kit.items():
        span = float(reference.max() - reference.min()) or float(np.abs(reference).max())
        gap = float(np.abs(ours[name] - reference).max())
        found[name if isinstance(name, str) else "/".join(name)] = gap / span if span > 0.0 else (
            0.0 if gap == 0.0 else math.inf)
    return found


def judge(device_name, kit, ours):
    (kit_currents, kit_capacitances), (our_currents, our_capacitances) = kit, ours
    return Outcome(device_name, shares(kit_currents, our_currents), shares(kit_capacitances, our_capacitances))
