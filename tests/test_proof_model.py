import pickle
from pathlib import Path

import numpy as np
import pytest

from ciwave import build, engine, kits, spice
from ciwave.netlist import parse
from ciwave.nets import drive, rc, reduce
from ciwave.proof import model
from ciwave.tables.stage import Arc

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build"
CORNER = "tt_025C_1v80"
VDD = 1.8
LOAD = 5e-15


def built_request(library, cell):
    path = build.model_path(BUILT, library, cell, CORNER)
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run `ciwave build` first")
    return pickle.loads(path.read_bytes())


def ramp(rising, duration=100e-12, lead=20e-12):
    levels = [0.0, VDD] if rising else [VDD, 0.0]
    return np.array([[0.0, lead, lead + duration]]), np.array([[levels[0], levels[0], levels[1]]])


def net_text(lines, ports):
    pins = ["* pin driver u0 Y c"] + [f"* pin load u{k} A c" for k in range(1, len(ports.split()))]
    return "\n".join(["* ciwave net test", *pins, f".subckt test {ports}", *lines, ".ends", ""])


def crossing(t, v, level):
    above = v >= level if v[-1] > v[0] else v <= level
    k = int(np.argmax(above))
    return t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])


def run(system, rising_output, end=120e-12):
    [result] = model.simulate(system, [end], VDD, rising_output, 0.8 if rising_output else 0.2, "test")
    return result


# LINEAR NETS

@pytest.fixture(scope="module")
def inverter():
    request = built_request("hd", "sky130_fd_sc_hd__inv_2")
    arc = Arc("A", "Y")
    return {level: model.arc_cell(request, arc, "driver", level) for level in (0.0, VDD)}


@pytest.fixture
def tight(monkeypatch):
    """The engine at tight tolerances, so that two nets are compared and not two integrations."""
    monkeypatch.setattr(model, "RTOL", 1e-6)
    monkeypatch.setattr(model, "ATOL", 1e-7)


def test_one_node_net_matches_the_lumped_load(inverter, tight):
    net = rc.read(net_text(["R1 d n 1", "C1 n 0 2e-14"], "d n"))
    matrices = rc.matrices(net)
    times, volts = ramp(True)
    found = {}
    for name, load in (("lumped", model.lumped_load(2e-14)),
                       ("prima", drive.prima_load(reduce.prima_ports(matrices, 6))),
                       ("full", drive.full_load(matrices, keep_loads=True))):
        result = run(model.ProofSystem(inverter[0.0], [], load, times, volts), False)
        found[name] = crossing(result.t, result.nodes[1], 0.5 * VDD)
    assert found["prima"] == pytest.approx(found["full"], abs=0.05e-12)
    assert found["full"] == pytest.approx(found["lumped"], abs=0.1e-12)


def test_ported_prima_matches_the_full_net_with_charge_at_the_loads(inverter, tight):
    lines = ["R1 d a 200", "C1 a 0 5e-15", "R2 a b 300", "C2 b 0 4e-15", "R3 b c 250", "C3 c 0 6e-15",
             "R4 a e 400", "C4 e 0 3e-15", "R5 e f 100", "C5 f 0 2e-15"]
    matrices = rc.matrices(rc.read(net_text(lines, "d c f b")))
    times, volts = ramp(False)
    pins = np.array([10e-15, 2e-15, 6e-15])
    found = {}
    for name, load in (("prima", drive.prima_load(reduce.prima_ports(matrices, 1))),
                       ("full", drive.full_load(matrices, keep_loads=True))):
        result = run(model.ProofSystem(inverter[VDD], [], load, times, volts, pins), True)
        found[name] = [crossing(result.t, node, 0.5 * VDD) for node in result.nodes]
    assert np.array(found["prima"]) == pytest.approx(np.array(found["full"]), abs=0.05e-12)


# RECEIVER INPUT STAGE

def pin_charge_deck(netlist, arc, rising, duration, stop):
    start, end = (0.0, VDD) if rising else (VDD, 0.0)
    side = dict(arc.side)
    sources = []
    for port in netlist.ports:
        if port in ("VPWR", "VPB"):
            sources.append(f"v_{port.lower()} {port} 0 {VDD}")
        elif port in ("VGND", "VNB"):
            sources.append(f"v_{port.lower()} {port} 0 0")
        elif port in side:
            sources.append(f"v_{port.lower()} {port} 0 {VDD * side[port]}")
    return "\n".join([
        f"* receiver charge {netlist.name} {arc.name}",
        kits.fet_models("tt"),
        ".temp 25",
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-18 method=gear",
        netlist.text(),
        f"x1 {' '.join(netlist.ports)} {netlist.name}",
        *sources,
        f"v_in {arc.input} 0 pwl(0 {start} 20p {start} {20e-12 + duration:.9g} {end})",
        f"c_load {arc.output} 0 {LOAD}",
        ".control",
        "let charge = 0",
        f"tran {stop / 2000:.6g} {stop:.9g}",
        f"meas tran drawn integ i(v_in) from=0 to={stop:.9g}",
        "let charge[0] = drawn",
        "setplot const",
        "write charge.raw charge",
        ".endc",
        ".end",
    ])


@pytest.mark.parametrize("cell, arc", [
    ("sky130_fd_sc_hd__inv_2", Arc("A", "Y")),
    ("sky130_fd_sc_hd__nand3_1", Arc("A", "Y", (("B", 1), ("C", 1)))),
])
@pytest.mark.parametrize("rising", [True, False])
def test_receiver_input_stage_draws_the_charge_that_ngspice_draws(cell, arc, rising):
    request = built_request("hd", cell)
    receiver = model.arc_cell(request, arc, "receiver", 0.0 if rising else VDD, LOAD)
    times, volts = ramp(rising)
    system = model.ProofSystem(receiver, [], model.lumped_load(LOAD), times, volts)
    stop = 600e-12
    result = engine.simulate(system, system.initial(), stop, breakpoints=times)
    t, x = result.accepted(0)

    # Charge into the pin from the settled state before the ramp to the end of the run
    position = system.circuit.columns.index(system.input)
    ends = np.array([0, -1])
    volts_at = system.columns(x[ends], t[ends], np.zeros(2, dtype=int))
    charge = system.circuit.evaluate(volts_at)[0][:, position]
    ours = charge[1] - charge[0]

    netlist = parse((BUILT / "extracted" / "hd" / f"{cell}.spice").read_text(), cell)
    deck = pin_charge_deck(netlist, arc, rising, 100e-12, stop)
    theirs = -spice.run(spice.Job("receiver charge", deck, ("charge.raw",))).arrays["charge.raw"]["charge"].real[0]
    assert ours == pytest.approx(theirs, rel=0.01)


def test_widest_excursion_past_a_stage_table_grid(inverter):
    system = model.ProofSystem(inverter[0.0], [], model.lumped_load(1e-15), *ramp(True))
    volts = system.columns(np.array([[0.9], [0.9], [0.9]]), np.zeros(3), np.zeros(3, dtype=int))
    low, high = system.circuit.boxes[0][2]
    output = system.solved.index(system.solved[0])
    volts[0, output] = high[1] + 0.05
    volts[2, output] = low[1] - 0.12
    widest, where = model.widest_excursion(system.circuit, volts)
    assert widest == pytest.approx(0.12)
    assert where == "stage table driver.A to driver.Y (in out)"
    assert model.widest_excursion(system.circuit, volts[1:2]) == (0.0, "no table read past its grid")
