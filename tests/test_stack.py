from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from ciwave import extract, kits, spice
from ciwave.engine import simulate
from ciwave.netlist import Netlist, parse
from ciwave.stack import StackError, StackSystem, ngspice_start
from ciwave.tables.stage import Arc

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
CELLS = ("sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__a21oi_2")


# LINEAR STACK

class Linear:
    """A table linear in its axes, called as the branch interpolants are."""

    def __init__(self, *coefficients):
        self.coefficients = np.array(coefficients, dtype=float)

    def __call__(self, points, nu):
        order = sum(nu)
        if order == 0:
            return points @ self.coefficients
        if order == 1:
            return np.full(len(points), self.coefficients[list(nu).index(1)])
        return np.zeros(len(points))


UPPER = 1.0 / 10e3
LOWER = 1.0 / 20e3
OUTPUT_CAPACITANCE = 2e-15
MIDDLE_CAPACITANCE = 1e-15
MILLER = 0.5e-15
LOADS = np.array([0.0, 1e-15])
NETS = ["A", "Y", "VGND", "mid"]


def linear_stack(branches=None, fixed=None):
    # The upper branch lists its axes against the solved order to exercise the mapping
    upper = SimpleNamespace(
        current={"Y": Linear(UPPER, -UPPER), "mid": Linear(-UPPER, UPPER)},
        charge={"Y": Linear(0.0, 0.0), "mid": Linear(0.0, 0.0)},
    )
    lower = SimpleNamespace(current={"mid": Linear(-LOWER)}, charge={"mid": Linear(0.0)})
    wiring = Netlist("ladder", ["A", "Y", "VGND"], [], [
        ("Y", "VGND", OUTPUT_CAPACITANCE), ("mid", "VGND", MIDDLE_CAPACITANCE), ("A", "Y", MILLER),
    ]).wiring_matrix(NETS)
    return StackSystem(
        branches or [(("mid", "Y"), upper), (("mid",), lower)],
        solved=["Y", "mid"], input_net="A",
        times=np.array([[0.0, 1e-9]] * 2), volts=np.zeros((2, 2)),
        fixed={"VGND": 0.0} if fixed is None else fixed, wiring_nets=NETS, wiring=wiring, load=LOADS,
    )


def two_pole(load, t):
    capacitance = np.diag([OUTPUT_CAPACITANCE + MILLER + load, MIDDLE_CAPACITANCE])
    conductance = np.array([[UPPER, -UPPER], [-UPPER, UPPER + LOWER]])
    matrix = np.linalg.solve(capacitance, conductance)
    trace, determinant = np.trace(matrix), np.linalg.det(matrix)
    root = np.sqrt(trace**2 - 4.0 * determinant)
    fast, slow = (trace + root) / 2.0, (trace - root) / 2.0
    identity = np.eye(2)

    # Sylvester's formula for exp(-matrix t) with two distinct poles
    start = np.full(2, VDD)
    fast_part = (matrix - slow * identity) @ start / (fast - slow)
    slow_part = (matrix - fast * identity) @ start / (slow - fast)
    return np.exp(-fast * t)[:, None] * fast_part + np.exp(-slow * t)[:, None] * slow_part, slow


def test_linear_stack_decays_as_two_poles():
    system = linear_stack()
    _, slow = two_pole(LOADS[-1], np.zeros(1))

    # The tail falls to millivolts, so atol goes below its default of 1 uV
    result = simulate(system, np.full((2, 2), VDD), 6.0 / slow, rtol=1e-6, atol=1e-9)
    for case, load in enumerate(LOADS):
        t, x = result.accepted(case)
        exact, _ = two_pole(load, t)
        assert np.abs(x / exact - 1.0).max() < 1e-3
        assert exact[-1, 0] < 0.01 * VDD


def test_linear_stack_jacobian_against_finite_differences():
    system = linear_stack()
    generator = np.random.default_rng(3)
    x = generator.uniform(-0.4, 2.2, (2, 2))
    t = generator.uniform(0.0, 1e-9, 2)
    cases = np.array([1, 0])
    _, dq_dx, _, df_dx = system.evaluate(x, t, cases)
    step = 1e-4
    for node in range(2):
        shift = np.zeros_like(x)
        shift[:, node] = step
        q_up, _, f_up, _ = system.evaluate(x + shift, t, cases)
        q_down, _, f_down, _ = system.evaluate(x - shift, t, cases)
        np.testing.assert_allclose(dq_dx[:, :, node], (q_up - q_down) / (2 * step), rtol=1e-7, atol=1e-22)
        np.testing.assert_allclose(df_dx[:, :, node], (f_up - f_down) / (2 * step), rtol=1e-7, atol=1e-12)
    assert dq_dx[1, 0, 0] - dq_dx[0, 0, 0] == pytest.approx(LOADS[0] - LOADS[1])


def test_branch_on_an_unknown_net_fails():
    stray = SimpleNamespace(current={"mid": Linear(-LOWER, 0.0)}, charge={"mid": Linear(0.0, 0.0)})
    with pytest.raises(StackError, match=r"\['B'\] is neither solved, the input A nor fixed"):
        linear_stack([(("mid", "B"), stray)])
    with pytest.raises(StackError, match=r"wiring nets \['VGND'\] are neither solved"):
        linear_stack(fixed={})


# NGSPICE START

@pytest.fixture(scope="module")
def cells():
    built = [ROOT / "build" / "extracted" / "hd" / f"{cell}.spice" for cell in CELLS]
    if all(path.exists() for path in built):
        return {cell: parse(path.read_text(), cell) for cell, path in zip(CELLS, built)}
    return extract.extract(kits.kit("sky130hd"), list(CELLS))


@pytest.fixture(scope="module")
def corner():
    return kits.read_specification(ROOT / "signoff" / "hd.limits.toml").corner("tt_025C_1v80")


@pytest.mark.magic
@pytest.mark.ngspice
def test_nand3_start_with_a_low(cells, corner):
    netlist = cells["sky130_fd_sc_hd__nand3_1"]
    start = ngspice_start(netlist, Arc("A", "Y", (("B", 1), ("C", 1))), corner, 0.0)
    assert list(start) == ["Y", "a_193_47#", "a_109_47#"]
    assert start["Y"] == pytest.approx(VDD, abs=1e-6)
    assert abs(start["a_193_47#"]) < 1e-6
    assert abs(start["a_109_47#"]) < 1e-6

    with pytest.raises(StackError, match=r"pins \['D'\] are not ports"):
        ngspice_start(netlist, Arc("A", "Y", (("B", 1), ("D", 1))), corner, 0.0)
    garbled = replace(netlist, devices=[replace(device, model="sky130_fd_pr__nokit") for device in netlist.devices])
    with pytest.raises(spice.SpiceError, match="operating point at 0 V: ngspice exited"):
        ngspice_start(garbled, Arc("A", "Y", (("B", 1), ("C", 1))), corner, 0.0)


@pytest.mark.magic
@pytest.mark.ngspice
def test_a21oi_stack_node_between_off_devices(cells, corner):
    # Both nfet stacks hold A1 and A2 off, so both of their middle nodes float on leakage
    netlist = cells["sky130_fd_sc_hd__a21oi_2"]
    start = ngspice_start(netlist, Arc("B1", "Y", (("A1", 0), ("A2", 0))), corner, 0.0)
    assert list(start) == ["Y", "a_285_47#", "a_114_47#", "a_27_297#"]
    assert start["Y"] == pytest.approx(VDD, abs=1e-6)
    assert start["a_27_297#"] == pytest.approx(VDD, abs=1e-6)
    assert start["a_285_47#"] == pytest.approx(0.02327, abs=1e-3)
    assert start["a_114_47#"] == pytest.approx(0.02325, abs=1e-3)
