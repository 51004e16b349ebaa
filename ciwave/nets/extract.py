import re
import shlex
import shutil
import subprocess
import tempfile
import time
from collections import defaultdict
from importlib import resources
from pathlib import Path

from .. import kits
from ..netlist import NetlistError, logical_lines, value
from . import layout, rc


class ExtractError(Exception):
    pass


def identifier(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


# MAGIC

def run_magic(kit, jobs, folder):
    """Extract every (top cell, GDS) pair in one Magic process; returns the seconds taken."""
    if shutil.which("magic") is None:
        raise ExtractError("magic is not on PATH")
    for path in (kit.gds, kit.netlist, kits.magic_rc()):
        if not Path(path).exists():
            raise ExtractError(f"{kit.name}: missing {path}")
    script = resources.files("ciwave").joinpath("magic", "net.tcl").read_text()
    pairs = " ".join(f"{{{name}}} {{{Path(gds).resolve()}}}" for name, gds in jobs)
    settings = (
        f"set gds_file {kit.gds}\n"
        f"set netlist_file {kit.netlist}\n"
        f"set nets {{{pairs}}}\n"
        f"set out_dir {folder}\n"
    )
    (folder / "net.tcl").write_text(settings + script)
    start = time.monotonic()
    with open(folder / "magic.txt", "w") as log:
        code = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(kits.magic_rc()), "net.tcl"],
            cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
        ).returncode
    seconds = time.monotonic() - start
    if code != 0:
        raise ExtractError(f"{kit.name}: magic exited with {code}; log {folder / 'magic.txt'}")
    finished = set(re.findall(r"^ciwave: done (\S+)$", (folder / "magic.txt").read_text(), re.M))
    for name, _ in jobs:
        if name not in finished:
            raise ExtractError(f"{kit.name}: magic stopped before {name}; log {folder / 'magic.txt'}")
    return seconds


# HIERARCHICAL NETLIST

def read_hierarchy(path, top):
    """Port lists of the cells and, for the top cell, instance connections and capacitors."""
    if not path.exists():
        raise ExtractError(f"magic wrote no netlist {path}")
    ports, instances, capacitors = {}, {}, []
    current = None
    for line in logical_lines(path.read_text()):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            ports[current] = words[2:]
        elif head == ".ends":
            current = None
        elif current == top and head.startswith("x"):
            instances[words[0][1:]] = (words[-1], words[1:-1])
        elif current == top and head.startswith("c"):
            try:
                capacitors.append((words[1], words[2], value(words[3])))
            except (IndexError, NetlistError):
                raise ExtractError(f"{path}: unparsed capacitor {line!r}") from None
    if top not in ports:
        raise ExtractError(f"{path}: no subcircuit {top}")
    connections = {}
    for instance, (cell, nodes) in instances.items():
        if cell not in ports:
            raise ExtractError(f"{path}: instance {instance} of {cell}, which has no subcircuit")
        if len(ports[cell]) != len(nodes):
            raise ExtractError(f"{path}: instance {instance} has {len(nodes)} nodes, {cell} has {len(ports[cell])} ports")
        for pin, node in zip(ports[cell], nodes):
            connections[instance, pin] = node
    return connections, capacitors


def route_capacitance(name, pins, connections, capacitors):
    """Node of the net and its top-level capacitance, coupling grounded; refuses opens and shorts."""
    driver = pins[0]
    if (driver.instance, driver.pin) not in connections:
        raise ExtractError(f"{name}: Magic shows no pin {driver.pin} on instance {driver.instance}")
    node = connections[driver.instance, driver.pin]
    for pin in pins[1:]:
        other = connections.get((pin.instance, pin.pin))
        if other != node:
            raise ExtractError(f"{name}: open, {pin.instance} {pin.pin} is on {other}, the driver on {node}")
    expected = {(pin.instance, pin.pin) for pin in pins}
    shorted = sorted(f"{i} {p}" for (i, p), n in connections.items() if n == node and (i, p) not in expected)
    if shorted:
        raise ExtractError(f"{name}: shorted to {', '.join(shorted)}")
    total = sum(c for a, b, c in capacitors if (a == node) != (b == node))
    if total <= 0:
        raise ExtractError(f"{name}: no capacitance on {node} in the hierarchical extraction")
    return node, total


# RESISTANCE NETWORK

def read_resistance(path):
    if not path.exists():
        raise ExtractError(f"magic wrote no resistance file {path}")
    nodes, resistors, terminals = {}, [], set()
    for line in path.read_text().splitlines():
        try:
            words = shlex.split(line)
        except ValueError:
            raise ExtractError(f"{path}: unparsed line {line!r}") from None
        if not words:
            continue
        try:
            if words[0] == "rnode":
                nodes[words[1]] = float(words[3])
            elif words[0] == "resist":
                resistors.append((words[1], words[2], float(words[3])))
            elif words[0] == "device":
                terminals.update(words[2:])
        except (IndexError, ValueError):
            raise ExtractError(f"{path}: unparsed line {line!r}") from None
    return nodes, resistors, terminals & set(nodes)


def cut_at_pins(name, pins, nodes, resistors, terminals):
    """The route between the pin nodes, without the wiring inside the cells."""
    labels = [pin.label for pin in pins]
    for label in labels:
        if label not in nodes:
            raise ExtractError(f"{name}: extresist put no node at {label}")
    neighbours = defaultdict(set)
    for a, b, _ in resistors:
        if a != b:
            neighbours[a].add(b)
            neighbours[b].add(a)

    # Components of the network with the pin nodes taken out
    pinset = set(labels)
    seen, route = set(), []
    for start in list(neighbours):
        if start in pinset or start in seen:
            continue
        component, stack = {start}, [start]
        while stack:
            for other in neighbours[stack.pop()]:
                if other not in pinset and other not in component:
                    component.add(other)
                    stack.append(other)
        seen |= component
        touched = {other for node in component for other in neighbours[node]} & pinset
        if len(touched) > 1:
            route.append((component, touched))
    if len(route) != 1:
        raise ExtractError(f"{name}: {len(route)} route parts join the pins, expected one")
    component, touched = route[0]
    if touched != pinset:
        raise ExtractError(f"{name}: open, the route misses {', '.join(sorted(pinset - touched))}")
    inside = sorted(component & terminals)
    if inside:
        raise ExtractError(f"{name}: device terminals {', '.join(inside[:4])} lie on the route side of the pins")
    kept = component | pinset
    return kept, [(a, b, r) for a, b, r in resistors if a in kept and b in kept and a != b]


def network(name, pins, kept, resistors, raw_capacitance, total):
    """Renamed network with the route capacitance spread as extresist spreads it."""
    order = [pin.label for pin in pins]
    neighbours = defaultdict(list)
    for a, b, _ in resistors:
        neighbours[a].append(b)
        neighbours[b].append(a)
    queue = [order[0]]
    visited = set(order)
    while queue:
        node = queue.pop(0)
        for other in sorted(neighbours[node]):
            if other not in visited:
                visited.add(other)
                order.append(other)
                queue.append(other)
    if visited != kept:
        raise ExtractError(f"{name}: route nodes unreachable from the driver")
    names = {label: identifier(f"{pin.instance}_{pin.pin}") for label, pin in zip(order, pins)}
    if len(set(names.values())) != len(pins):
        raise ExtractError(f"{name}: pin node names repeat after renaming")
    for index, node in enumerate(order[len(pins):], 1):
        names[node] = f"n{index}"
    # extresist gives each rnode only a tile-area share of the node's
    # capacitance, in aF, and leaves the coupling, which holds sky130's
    # substrate capacitance, lumped at one node. We spread the hierarchical
    # total over the route's nodes in extresist's proportions.
    raw = sum(raw_capacitance[node] for node in order) * 1e-18
    if raw <= 0:
        raise ExtractError(f"{name}: extresist gave the route no capacitance")
    scale = total / raw
    capacitors = [(names[node], raw_capacitance[node] * 1e-18 * scale)
                  for node in order if raw_capacitance[node] > 0]
    ordered = sorted(resistors, key=lambda item: (order.index(item[0]), order.index(item[1])))
    net_pins = [rc.Pin(pin.role, pin.instance, pin.pin, pin.cell, names[pin.label]) for pin in pins]
    net = rc.Net(name, net_pins, [(names[a], names[b], r) for a, b, r in ordered], capacitors)
    return net, scale


# NETS

def extract_layouts(kit, cases, folder):
    """Extract (name, gds, pins) cases of one kit in one Magic run; returns networks, scales and seconds."""
    folder = Path(folder)
    seconds = run_magic(kit, [(name, gds) for name, gds, _ in cases], folder)
    results = {}
    for name, _, pins in cases:
        connections, capacitors = read_hierarchy(folder / f"{name}.hier.spice", name)
        _, total = route_capacitance(name, pins, connections, capacitors)
        nodes, resistors, terminals = read_resistance(folder / f"{name}_flat.res.ext")
        kept, route = cut_at_pins(name, pins, nodes, resistors, terminals)
        results[name] = network(name, pins, kept, route, nodes, total)
    return results, seconds


def extract(nets, out_dir, keep=None):
    """Write out_dir/LIBRARY/NET.spice for each net and return the paths.

    The GDS of each net is written beside its netlist. Magic runs once per
    library in a temporary folder, or in `keep` if given.
    """
    out_dir = Path(out_dir)
    by_library = defaultdict(list)
    for net in nets:
        by_library[net.library].append(net)
    paths = []
    for library, members in by_library.items():
        kit = members[0].kit
        folder = Path(keep) / library if keep else Path(tempfile.mkdtemp(prefix="ciwave-nets-"))
        folder.mkdir(parents=True, exist_ok=True)
        target = out_dir / library
        cases = []
        for net in members:
            gds = target / f"{net.name}.gds"
            try:
                pins = layout.build(net, gds)
            except layout.LayoutError as error:
                raise ExtractError(str(error)) from None
            cases.append((net.name, gds, pins))
        results, _ = extract_layouts(kit, cases, folder)
        for net in members:
            result, _ = results[net.name]
            path = target / f"{net.name}.spice"
            path.write_text(rc.text(result))
            paths.append(path)
        if not keep:
            shutil.rmtree(folder, ignore_errors=True)
    return paths
