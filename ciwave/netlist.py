import re
from dataclasses import dataclass, field

import numpy as np

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")

# Supply pins as shares of VDD
RAIL_LEVELS = {"VPWR": 1.0, "VPB": 1.0, "VGND": 0.0, "VNB": 0.0}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    scale = SCALE.get((match.group(2) or "").lower(), 1.0)
    return float(match.group(1)) * scale


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float
    length: float
    params: tuple

    def line(self):
        extra = " ".join(f"{k}={v}" for k, v in self.params)
        return f"{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model} {extra}".rstrip()


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list
    capacitors: list = field(default_factory=list)

    @property
    def nets(self):
        nets = list(self.ports)
        for device in self.devices:
            for net in (device.drain, device.gate, device.source, device.bulk):
                if net not in nets:
                    nets.append(net)
        for a, b, _ in self.capacitors:
            for net in (a, b):
                if net not in nets:
                    nets.append(net)
        return nets

    def total_capacitance(self):
        totals = dict.fromkeys(self.nets, 0.0)
        for a, b, c in self.capacitors:
            totals[a] += c
            totals[b] += c
        return totals

    def wiring_matrix(self, nets):
        """Maxwell capacitance matrix of the linear wiring capacitors over `nets`."""
        position = {net: i for i, net in enumerate(nets)}
        matrix = np.zeros((len(nets), len(nets)))
        for a, b, c in self.capacitors:
            if a not in position or b not in position:
                raise NetlistError(f"{self.name}: capacitor between {a} and {b} is outside {nets}")
            i, j = position[a], position[b]
            matrix[i, i] += c
            matrix[j, j] += c
            matrix[i, j] -= c
            matrix[j, i] -= c
        return matrix

    def devices_subckt(self, name=None):
        lines = [f".subckt {name or self.name} {' '.join(self.ports)}"]
        lines += [device.line() for device in self.devices]
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def text(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [device.line() for device in self.devices]
        lines += [f"C{i} {a} {b} {c:.6g}" for i, (a, b, c) in enumerate(self.capacitors)]
        lines.append(".ends")
        return "\n".join(lines) + "\n"


def channel_components(devices, held):
    """Each channel net's component, the nets joined through sources and drains; held nets join nothing."""
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for device in devices:
        ends = [net for net in (device.drain, device.source) if net not in held]
        for net in ends:
            find(net)
        for a, b in zip(ends, ends[1:]):
            parent[find(a)] = find(b)
    return {net: find(net) for net in parent}


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_ports(text, name):
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            return words[2:]
    raise NetlistError(f"no subckt {name}")


def parse(text, name):
    """Read subckt `name` from a flat extracted netlist: MOSFETs as X or M lines, capacitors as C lines."""
    body = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == name:
            body = Netlist(name, words[2:], [])
            continue
        if body is None:
            continue
        if head == ".ends":
            break
        if head[0] in "xm":
            positional = [w for w in words if "=" not in w]
            params = tuple(tuple(w.split("=", 1)) for w in words if "=" in w)
            if len(positional) != 6:
                raise NetlistError(f"{name}: device line not understood: {line}")
            sizes = dict(params)
            try:
                width, length = value(sizes["w"]), value(sizes["l"])
            except KeyError:
                raise NetlistError(f"{name}: device without w and l: {line}") from None
            except NetlistError as error:
                raise NetlistError(f"{name}: {error} in line: {line}") from None
            drain, gate, source, bulk = positional[1:5]
            body.devices.append(Device(positional[0], drain, gate, source, bulk,
                                       positional[5], width, length, params))
        elif head[0] == "c":
            if len(words) < 4:
                raise NetlistError(f"{name}: capacitor line not understood: {line}")
            try:
                capacitance = value(words[3])
            except NetlistError as error:
                raise NetlistError(f"{name}: {error} in line: {line}") from None
            body.capacitors.append((words[1], words[2], capacitance))
        else:
            raise NetlistError(f"{name}: element not understood: {line}")
    if body is None:
        raise NetlistError(f"no subckt {name} in the netlist")
    if not body.devices:
        raise NetlistError(f"{name}: no devices")
    return body
