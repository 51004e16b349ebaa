import pickle
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import build, kits
from ..nets import rc
from ..tables.stage import Arc

CORNER = "tt_025C_1v80"
NETS = "tests/cases/proof/nets.toml"
ROUTED = "tests/cases/gcd"
KINDS = ("lumped", "generated", "routed")
TABLES = {True: "cell_rise", False: "cell_fall"}


class CaseError(Exception):
    pass


@dataclass(frozen=True)
class Receiver:
    cell: str
    pin: str


@dataclass
class ProofNet:
    """A net of the proof with a receiver at each load; a lumped net has one node and no RC."""
    name: str
    kind: str
    sample: bool
    receivers: list
    net: rc.Net = None
    capacitance: float = 0.0


@dataclass
class Edge:
    """One table of a timing group: the side state and input edge that it holds."""
    cell: str
    pin: str
    output: str
    sense: str
    side: tuple
    input_rising: bool
    output_rising: bool
    index: np.ndarray

    @property
    def arc(self):
        return Arc(self.pin, self.output, self.side)

    @property
    def name(self):
        short = self.cell.split("__")[-1]
        levels = "".join(f" {pin}={level}" for pin, level in self.side)
        return f"{short} {self.pin} {self.sense} {'rise' if self.output_rising else 'fall'}{levels}"


@dataclass
class Plan:
    seed: int
    receiver_load: float
    nets: list


def read_plan(root, build_folder, library, sample):
    """The proof's nets for one library, the CI sample's or all of them."""
    path = Path(root) / NETS
    if not path.exists():
        raise CaseError(f"no proof net list at {path}")
    try:
        data = tomllib.loads(path.read_text())
        seed, receiver_load, entries = int(data["seed"]), float(data["receiver_load"]), data["net"]
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CaseError(f"{path}: missing or malformed entry {error}") from None
    specification = kits.read_specification(Path(root) / "signoff" / f"{library}.limits.toml")
    short = specification.kit.library.split("_")[-1]
    nets = []
    for entry in entries:
        if sample and not entry.get("sample", False):
            continue
        nets.append(proof_net(root, build_folder, specification.kit.library, short, entry, path))
    if not nets:
        raise CaseError(f"{path}: no nets")
    return Plan(seed, receiver_load, nets)


def receivers_of(texts, where):
    found = []
    for text in texts:
        cell, _, pin = str(text).partition("/")
        if not cell or not pin:
            raise CaseError(f"{where}: receiver {text!r} is not CELL/PIN")
        found.append(Receiver(cell, pin))
    return found


def proof_net(root, build_folder, kit_library, short, entry, path):
    try:
        name, kind, sample = str(entry["name"]), str(entry["kind"]), bool(entry.get("sample", False))
    except KeyError as error:
        raise CaseError(f"{path}: a net has no {error}") from None
    where = f"{path}: net {name}"
    if kind not in KINDS:
        raise CaseError(f"{where}: kind {kind!r} is not one of {KINDS}")
    if kind == "lumped":
        try:
            capacitance = float(entry["capacitance"])
        except (KeyError, TypeError, ValueError) as error:
            raise CaseError(f"{where}: no capacitance ({error})") from None
        receivers = receivers_of(entry.get("receivers", []), where)
        if len(receivers) != 1 or not capacitance > 0.0:
            raise CaseError(f"{where}: a lumped net has one receiver and a positive capacitance")
        return ProofNet(name, kind, sample, receivers, capacitance=capacitance)

    if kind == "generated":
        file = Path(root) / build_folder / "nets" / "extracted" / kit_library / f"{short}_{name}.spice"
    else:
        file = Path(root) / ROUTED / f"{name}.spice"
    if not file.exists():
        raise CaseError(f"{where}: no net file at {file}" + ("; run ciwave nets first" if kind == "generated" else ""))
    try:
        net = rc.read(file.read_text(), str(file))
    except rc.NetError as error:
        raise CaseError(f"{where}: {error}") from None
    if kind == "generated":
        if "receivers" in entry:
            raise CaseError(f"{where}: a generated net keeps the cells it was laid out with")
        receivers = [Receiver(pin.cell.split("__")[-1], pin.pin) for pin in net.loads]
    else:
        receivers = receivers_of(entry.get("receivers", []), where)
        if len(receivers) != len(net.loads):
            raise CaseError(f"{where}: {len(receivers)} receivers for {len(net.loads)} load pins")
    return ProofNet(name, kind, sample, receivers, net=net)


# BUILT ARCS

def outcome(build_folder, library, cell):
    path = build.nldm_path(build_folder, library, cell, CORNER)
    if not path.exists():
        raise CaseError(f"no NLDM result at {path}; run ciwave build first")
    return pickle.loads(path.read_bytes())


def request(build_folder, library, cell):
    path = build.model_path(build_folder, library, cell, CORNER)
    if not path.exists():
        raise CaseError(f"no model at {path}; run ciwave build first")
    return pickle.loads(path.read_bytes())


def edges(build_folder, library, cell):
    """Every table of the cell's timing groups in the written Liberty; none for a cell left out of it."""
    found = outcome(build_folder, library, cell)
    if found.cell is None:
        return []
    result = []
    for pin in found.cell.pins:
        for arc in pin.timing:
            for output_rising, table_name in TABLES.items():
                key = (arc.related_pin, arc.timing_sense, table_name)
                if key not in found.held:
                    raise CaseError(f"{library} {cell}: the NLDM result records no side state for {key}")
                side, input_rising = found.held[key]
                table = getattr(arc, table_name)
                result.append(Edge(cell, arc.related_pin, pin.name, arc.timing_sense, tuple(side), input_rising,
                                   output_rising, np.asarray(table.index_1, float)))
    return result


def receiver_arc(built, receiver):
    """The arc a receiver's pin drives, at the side state of that pin's first cell_fall table."""
    found = built.get(receiver.cell)
    if found is None:
        raise CaseError(f"receiver {receiver.cell}/{receiver.pin}: the cell is not built")
    chosen = [edge for edge in found if edge.pin == receiver.pin and not edge.output_rising]
    chosen = chosen or [edge for edge in found if edge.pin == receiver.pin]
    if not chosen:
        raise CaseError(f"receiver {receiver.cell}/{receiver.pin}: no arc from this pin in the Liberty")
    return chosen[0].arc
