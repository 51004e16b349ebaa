from dataclasses import dataclass, replace

import numpy as np
from scipy.interpolate import NdBSpline, make_interp_spline

from .. import kits, spice
from ..netlist import RAIL_LEVELS
from .cores import key_of
from .grids import integrated

# Junction grids run over the end's volts from LOW to HIGH times VDD
LOW = -0.5
HIGH = 1.5
POINTS = 801

ENDS = ("drain", "source")


class JunctionError(Exception):
    pass


@dataclass
class Junction:
    device: str
    end: str
    net: str
    body: float
    grid: np.ndarray
    current: np.ndarray
    capacitance: np.ndarray
    charge: np.ndarray

    @property
    def name(self):
        return f"{self.device} {self.end}"


def body_level(device, vdd):
    if device.bulk not in RAIL_LEVELS:
        raise JunctionError(f"body {device.bulk} of {device.name} is not a rail")
    return RAIL_LEVELS[device.bulk] * vdd


def grid(vdd):
    return np.linspace(LOW * vdd, HIGH * vdd, POINTS)


def kit_line(name, device, end, node, rail):
    """The kit device with its own geometry and no diffusion resistors, its end at node and the rest at rail."""
    params = tuple((key, value) for key, value in device.params if key.lower() not in ("nrd", "nrs"))
    return placed(replace(device, params=params + (("nrd", "0"), ("nrs", "0"))), name, end, node, rail)


def core_line(name, device, end, node, rail):
    return placed(key_of(device).device(), name, end, node, rail)


def placed(device, name, end, node, rail):
    drain, source = (node, rail) if end == "drain" else (rail, node)
    return replace(device, name=name, drain=drain, gate=rail, source=source, bulk=rail).line()


def instances(devices, vdd):
    """Deck lines and names: for each device and end, the kit device and its core, each end copied from v_end."""
    lines, names = [], []
    for number, device in enumerate(devices):
        rail = "high" if body_level(device, vdd) > 0 else "low"
        for end in ENDS:
            for kind, line in (("kit", kit_line), ("core", core_line)):
                name = f"x{kind}{number}{end[0]}"
                node = f"n_{name}"
                lines.append(f"e_{name} {node} 0 end 0 1")
                lines.append(line(name, device, end, node, rail))
                names.append((device, end, kind, name))
    return lines, names


def sweep_job(devices, corner, label):
    volts = grid(corner.vdd)
    step = volts[1] - volts[0]
    lines, names = instances(devices, corner.vdd)
    vectors = ["v(end)"] + [f"i(e_{name})" for _, _, _, name in names]
    vectors += [kits.device_vector(name, device.model, f"capb{end[0]}")
                for device, end, kind, name in names if kind == "kit"]
    deck = spice.template("junction_sweep.sp").substitute(
        title=f"junctions {label}",
        models=kits.core_models(corner.process, [device.model for device in devices]),
        temp=f"{corner.temp:g}",
        vdd=f"{corner.vdd:.9g}",
        devices="\n".join(lines),
        saves=" ".join(vectors),
        sweep=f"{volts[0]:.12g} {volts[0] + (POINTS - 0.5) * step:.12g} {step:.12g}",
        vectors=" ".join(vectors),
    )
    return spice.Job(f"{label} junctions", deck, ("junction.raw",))


def read_sweep(result, devices, corner, label):
    """Junction tables {(device name, end): Junction} from a sweep_job result.

    The current is the kit device's less its core's at the same volts, so
    that the core's own gmin and channel leakage are not counted twice.
    """
    arrays = result.arrays["junction.raw"]
    volts = grid(corner.vdd)
    if "v(end)" not in arrays or arrays["v(end)"].size != POINTS or \
            not np.allclose(arrays["v(end)"].real, volts, rtol=0.0, atol=1e-6):
        raise JunctionError(f"{label}: junction sweep is not on its grid of {POINTS} points")
    _, names = instances(devices, corner.vdd)
    measured = {(device.name, end, kind): name for device, end, kind, name in names}
    tables = {}
    for device in devices:
        for end in ENDS:
            kit, core = (measured[device.name, end, kind] for kind in ("kit", "core"))
            vectors = [f"i(e_{kit})", f"i(e_{core})", kits.device_vector(kit, device.model, f"capb{end[0]}").lower()]
            missing = [name for name in vectors if name not in arrays]
            if missing:
                raise JunctionError(f"{label}: junction sweep gave no {', '.join(missing)}")
            current = arrays[vectors[0]].real - arrays[vectors[1]].real
            capacitance = arrays[vectors[2]].real
            if not (np.all(np.isfinite(current)) and np.all(np.isfinite(capacitance))):
                raise JunctionError(f"{label}: junction sweep of {device.name} {end} is not finite")
            if not np.all(capacitance > 0.0):
                raise JunctionError(f"{label}: {device.name} {end} junction capacitance is not positive")
            body = body_level(device, corner.vdd)
            net = device.drain if end == "drain" else device.source
            tables[device.name, end] = Junction(device.name, end, net, body, volts, current, capacitance,
                                                integrated(volts, capacitance, body))
    return tables


def spline(volts, values):
    """Cubic B-spline through values, not-a-knot, as a one-axis NdBSpline."""
    fitted = make_interp_spline(volts, values, k=3)
    return NdBSpline((fitted.t,), fitted.c, 3)


def tabulate(devices, corner, label, executor=None):
    """Junction tables of every end of devices, from one ngspice sweep."""
    devices = list(devices)
    result = spice.run_all([sweep_job(devices, corner, label)], executor)[0]
    return read_sweep(result, devices, corner, label)


# TABLE FILES

def entry(junction):
    return {"device": junction.device, "end": junction.end, "net": junction.net, "body": junction.body,
            "grid": junction.grid.tolist(), "current": junction.current.tolist(),
            "capacitance": junction.capacitance.tolist(), "charge": junction.charge.tolist()}


def read_entry(data):
    try:
        arrays = [np.asarray(data[key], float) for key in ("grid", "current", "capacitance", "charge")]
        if data["end"] not in ENDS:
            raise ValueError(f"end {data['end']!r}")
        if any(array.shape != arrays[0].shape or array.ndim != 1 for array in arrays) or len(arrays[0]) < 4:
            raise ValueError("arrays of unequal or too short shape")
        if not np.all(np.diff(arrays[0]) > 0.0) or not all(np.all(np.isfinite(a)) for a in arrays):
            raise ValueError("grid not increasing or values not finite")
        return Junction(str(data["device"]), data["end"], str(data["net"]), float(data["body"]), *arrays)
    except (KeyError, TypeError, ValueError) as error:
        raise JunctionError(f"malformed junction table ({error})") from None


def coefficients(junction):
    """Knots and the cubic spline coefficients of current and charge, not-a-knot on the junction grid."""
    current = make_interp_spline(junction.grid, junction.current, k=3)
    charge = make_interp_spline(junction.grid, junction.charge, k=3)
    return current.t, current.c, charge.c
