from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kits, spice
from ..nets import rc
from ..netlist import RAIL_LEVELS, parse
from . import waveforms

# A run of the upstream net ends this long after the input's last corner, so that the far
# end settles within the straight-line fit's tolerance
UPSTREAM_SETTLE = 15e-9

# At ngspice's default tolerances with a step of up to 7.5 ps, the valley between two edges of a
# buf_8 output lay 20 mV above that of a run at reltol 1e-5 with steps of 0.4 ps, enough to decide
# the glitch rule. At reltol 1e-4 with steps of up to 3 ps it lay within 4 mV.
MAXIMUM_STEP = 3e-12
OPTIONS = "reltol=1e-4"


class ReferenceError(Exception):
    pass


@dataclass
class Copy:
    """One driver cell of a reference deck on its own copy of a net with its receivers, (cell, pin, arc) per
    load, and the edge of each run (None idle). subckt names the net's subcircuit and text gives it, where
    the net is realised otherwise than as its full RC."""
    cell: str
    edges: list
    net: object
    receivers: list
    subckt: str = None
    text: str = None

    @property
    def name(self):
        return self.subckt or self.net.net.name


@dataclass
class Trace:
    """One case from ngspice: sample times, the driver's input there, the driver output and loads (1 + loads, K)."""
    t: np.ndarray
    input: np.ndarray
    nodes: np.ndarray


def extracted(build_folder, library, cell):
    path = Path(build_folder) / "extracted" / library / f"{cell}.spice"
    if not path.exists():
        raise ReferenceError(f"no extracted netlist at {path}; run ciwave build first")
    return parse(path.read_text(), cell)


def pin_nodes(netlist, given, label):
    """The instance line's nodes in port order: given pins, then rails."""
    nodes = []
    for port in netlist.ports:
        if port in given:
            nodes.append(given[port])
        elif port in RAIL_LEVELS:
            nodes.append("vpwr" if RAIL_LEVELS[port] else "vgnd")
        else:
            raise ReferenceError(f"{label}: no node for pin {port} of {netlist.name}")
    return " ".join(nodes)


def level_node(level):
    return "vpwr" if level else "vgnd"


def held_pwl(volts):
    return f"0 {volts:.9g} 1 {volts:.9g}"


def deck(title, corner, copies, runs, netlists, receiver_load, stops, maximum_step=MAXIMUM_STEP, options=OPTIONS):
    """The reference deck: each copy's driver, net and receivers, and one transient per run.

    runs is a list of waveforms, and copies[k].edges[r] is the edge that copy
    k drives with run r's waveform, or None to hold its inputs. stops gives
    each run's end.
    """
    vdd = corner.vdd
    if len(stops) != len(runs):
        raise ReferenceError(f"{title}: {len(stops)} stop times for {len(runs)} runs")
    lines = []
    node_names = []
    nets = {}
    for k, copy in enumerate(copies):
        driver = netlists[copy.cell]
        inputs = [port for port in driver.ports if port not in RAIL_LEVELS and port != output_of(copy)]
        given = {pin: f"c{k}_{pin.lower()}" for pin in inputs}
        given[output_of(copy)] = f"c{k}_out"
        lines.append(f"x_d{k} {pin_nodes(driver, given, title)} {driver.name}")
        lines += [f"v_c{k}_{pin.lower()} c{k}_{pin.lower()} 0 pwl({held_pwl(0.0)})" for pin in inputs]
        if copy.net.net is None:
            loads = [f"c{k}_out"]
            lines.append(f"c_w{k} c{k}_out 0 {copy.net.capacitance:.9g}")
        else:
            loads = [f"c{k}_l{j}" for j in range(1, len(copy.net.net.loads) + 1)]
            lines.append(f"x_n{k} c{k}_out {' '.join(loads)} {copy.name}")
            nets[copy.name] = copy.text or rc.subckt(copy.net.net)
        for j, ((cell, pin, arc), load) in enumerate(zip(copy.receivers, loads), 1):
            receiver = netlists[cell]
            side = dict(arc.side)
            given = {pin: load, arc.output: f"c{k}_o{j}"}
            given |= {other: level_node(side[other]) for other in receiver.ports
                      if other not in RAIL_LEVELS and other not in given and other in side}
            lines.append(f"x_r{k}_{j} {pin_nodes(receiver, given, title)} {receiver.name}")
            lines.append(f"c_r{k}_{j} c{k}_o{j} 0 {receiver_load:.9g}")
        node_names.append((inputs, [f"c{k}_out"] + loads))

    control = []
    for r, waveform in enumerate(runs):
        vectors = []
        for k, copy in enumerate(copies):
            inputs, nodes = node_names[k]
            edge = copy.edges[r]
            for pin in inputs:
                if edge is not None and pin == edge.pin:
                    text = waveforms.pwl_text(waveform)
                else:
                    side = dict(edge.side) if edge is not None else {}
                    text = held_pwl(vdd * side.get(pin, 0))
                control.append(f"alter @v_c{k}_{pin.lower()}[pwl] = [ {text} ]")
            if edge is not None:
                vectors += [f"v(c{k}_{edge.pin.lower()})"] + [f"v({node})" for node in dict.fromkeys(nodes)]
        stop = float(stops[r])
        control.append(f"tran {maximum_step:.6g} {stop:.9g} 0 {maximum_step:.6g}")
        control.append(f"write run{r}.raw {' '.join(dict.fromkeys(vectors))}")

    cells = "\n".join(netlists[name].text() for name in dict.fromkeys(
        [copy.cell for copy in copies] + [cell for copy in copies for cell, _, _ in copy.receivers]))
    return spice.template("proof.sp").substitute(
        title=title, models=kits.model_library(), section=corner.process, temp=f"{corner.temp:g}",
        cells=cells, net="\n".join(nets.values()), vdd=f"{vdd:.9g}", options=options,
        copies="\n".join(lines), runs="\n".join(control))


def output_of(copy):
    edge = next(edge for edge in copy.edges if edge is not None)
    return edge.output


def traces(result, copies, runs, label):
    """{(copy, run): Trace} of every run in which a copy switches."""
    found = {}
    for r, _ in enumerate(runs):
        arrays = result.arrays.get(f"run{r}.raw")
        if arrays is None:
            raise ReferenceError(f"{label}: no run{r}.raw")
        t = arrays["time"].real
        for k, copy in enumerate(copies):
            edge = copy.edges[r]
            if edge is None:
                continue
            loads = 0 if copy.net.net is None else len(copy.net.net.loads)
            names = [f"v(c{k}_out)"] + ([f"v(c{k}_out)"] if loads == 0 else [f"v(c{k}_l{j})" for j in range(1, loads + 1)])
            wanted = [f"v(c{k}_{edge.pin.lower()})"] + names
            missing = [name for name in wanted if name not in arrays]
            if missing:
                raise ReferenceError(f"{label}: run {r} wrote no {', '.join(missing)}")
            found[k, r] = Trace(t, arrays[wanted[0]].real, np.array([arrays[name].real for name in names]))
    return found


def job(title, deck_text, runs):
    return spice.Job(title, deck_text, tuple(f"run{r}.raw" for r in range(len(runs))))
