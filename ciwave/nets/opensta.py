import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

import numpy as np

from . import rc
from .spef import instance_name

AGREEMENT = 0.01
READ_BACK = 1e-4
ALARM = re.compile(r"^\s*(warning|error)\b.*$", re.IGNORECASE | re.MULTILINE)


class ReadError(Exception):
    pass


@dataclass
class Reading:
    """What OpenSTA reports of one net after reading a SPEF."""

    wire: float = None
    pins: dict = field(default_factory=dict)
    pi: tuple = None
    elmore: dict = field(default_factory=dict)


def tcl_list(items):
    return "{" + " ".join("{" + item + "}" for item in items) + "}"


def pin_path(prefix, pin):
    return f"{instance_name(prefix, pin.instance)}/{pin.pin}"


def read(items, liberty_files, verilog, module, spef, prefix=lambda net: ""):
    """Run OpenSTA on one SPEF and return a Reading per net; any warning or error fails."""
    if shutil.which("sta") is None:
        raise ReadError("sta (OpenSTA) is not on PATH")
    liberty_files = [Path(path).resolve() for path in liberty_files]
    verilog, spef = Path(verilog).resolve(), Path(spef).resolve()
    entries = []
    for item in items:
        net = item.net
        loads = " ".join(pin_path(prefix(net), pin) for pin in net.loads)
        entries.append(f"{net.name} {pin_path(prefix(net), net.driver)} {{{loads}}}")
    settings = (
        f"set liberty_files {tcl_list(str(path) for path in liberty_files)}\n"
        f"set verilog {{{verilog}}}\n"
        f"set module {module}\n"
        f"set spef {{{spef}}}\n"
        f"set nets {tcl_list(entries)}\n"
    )
    folder = Path(tempfile.mkdtemp(prefix="ciwave-sta-"))
    script = folder / "read_nets.tcl"
    script.write_text(settings + resources.files("ciwave").joinpath("tcl", "read_nets.tcl").read_text())
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                         capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = run.stdout + run.stderr
    (folder / "sta.txt").write_text(output)
    if run.returncode != 0:
        raise ReadError(f"OpenSTA exited with {run.returncode} reading {spef}; log {folder / 'sta.txt'}")
    alarms = ALARM.findall(output)
    if alarms:
        raise ReadError(f"OpenSTA reading {spef}: " + "; ".join(line.strip() for line in alarms[:5])
                        + f"; log {folder / 'sta.txt'}")
    readings = parse(output, [item.net.name for item in items], spef)
    shutil.rmtree(folder, ignore_errors=True)
    return readings


def parse(output, names, source):
    scale = None
    readings = {}
    current = None
    section = None
    for number, line in enumerate(output.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        where = f"{source} reading, line {number}"
        if words[0] == "units" and words[1:2] == ["capacitance"]:
            scale = float(words[2])
        elif words[0] == "begin":
            current = readings.setdefault(words[1], Reading())
            section = None
        elif words[0] == "end":
            current = None
        elif current is None:
            continue
        elif line.startswith(" Wire capacitance:"):
            current.wire = _range(words[2], where, _need(scale, where))
        elif line.startswith("Load pins"):
            section = "loads"
        elif line.startswith("Driver pins"):
            section = "drivers"
        elif section == "loads" and len(words) == 4 and words[1] == "input":
            current.pins[words[0]] = _range(words[3], where, _need(scale, where))
        elif words[0] == "pi":
            current.pi = tuple(float(value) for value in words[2:5])
        elif words[0] == "elmore":
            current.elmore[words[2]] = float(words[3])
    missing = [name for name in names if name not in readings]
    incomplete = [name for name, r in readings.items() if r.wire is None or r.pi is None or not r.elmore]
    if missing or incomplete:
        raise ReadError(f"{source}: OpenSTA reported nothing for {missing} and only part of {incomplete}")
    return readings


def _range(text, where, scale):
    """A pin capacitance as (least, greatest); the kit's pins print their rise and fall range as a-b."""
    match = re.fullmatch(r"([0-9.eE+]+)(?:-([0-9.eE+]+))?", text)
    if not match:
        raise ReadError(f"{where}: pin capacitance {text!r} is not a number or a range")
    least = float(match.group(1))
    greatest = float(match.group(2)) if match.group(2) else least
    return least * scale, greatest * scale


def _need(scale, where):
    if scale is None:
        raise ReadError(f"{where}: no capacitance unit before the first figure")
    return scale


def check_detailed(items, readings, prefix=lambda net: ""):
    """OpenSTA's wire capacitance, and its Elmore delays with the pin loads, against ours.

    Our Elmore delay is taken with each load pin's least and greatest
    capacitance, and OpenSTA's is measured by how far it lies outside that
    span, relative to it; a pin of one capacitance makes the span a point.
    Returns one row per net with the largest relative difference of each kind.
    """
    rows = []
    for item in items:
        net = item.net
        reading = readings[net.name]
        paths = {pin_path(prefix(net), pin): pin for pin in net.loads}
        if set(reading.pins) != set(paths) or set(reading.elmore) != set(paths):
            raise ReadError(f"net {net.name}: OpenSTA has load pins {sorted(reading.pins)}, ours are {sorted(paths)}")
        spans = []
        for end in (0, 1):
            loaded = rc.Net(net.name, net.pins, net.resistors,
                            net.capacitors + [(paths[path].node, value[end]) for path, value in reading.pins.items()])
            spans.append(dict(zip(paths, rc.moments(loaded, 2).elmore)))
        delay = 0.0
        for path in paths:
            least, greatest = spans[0][path], spans[1][path]
            theirs = reading.elmore[path]
            outside = max(least - theirs, theirs - greatest, 0.0)
            delay = max(delay, outside / least)
        wire = max(abs(end / net.total_capacitance - 1.0) for end in reading.wire)
        rows.append((net.name, wire, delay))
    return rows


def check_reduced(items, readings, prefix=lambda net: ""):
    """The pi and Elmore delays that OpenSTA read from *R_NET, against what we wrote."""
    rows = []
    for item in items:
        net, pi = item.net, item.pi
        reading = readings[net.name]
        ours = np.array([pi.c_far, pi.resistance, pi.c_near])
        scale = np.maximum(np.abs(ours), 1e-21)
        pi_error = float(np.max(np.abs(np.array(reading.pi) - ours) / scale))
        paths = [pin_path(prefix(net), pin) for pin in net.loads]
        delay = max(abs(reading.elmore[path] / value - 1.0) if value > 0 else abs(reading.elmore[path])
                    for path, value in zip(paths, pi.elmore))
        rows.append((net.name, pi_error, delay))
    return rows
