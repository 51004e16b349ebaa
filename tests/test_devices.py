from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.interpolate import make_interp_spline

from ciwave import devices, extract, kits
from ciwave.engine import simulate
from ciwave.netlist import parse
from ciwave.tables.grids import interpolant
from ciwave.tables.stage import Arc

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
CELLS = ("sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__a21oi_2")

# LINEAR CIRCUIT

CHANNEL = 1.0 / 10e3
DRAIN = 1.0 / 2e3
SOURCE = 1.0 / 3e3
END = 1e-18
OUTPUT = 5e-15
GRIDS = [np.linspace(-1.0, 3.0, 9), np.linspace(-3.0, 3.0, 13), np.linspace(-1.0, 3.0, 9)]


def linear_core(channel=CHANNEL, end=END):
    """A core that is a conductance from drain to source and a capacitance on each end, over (g, u, m)."""
    g, u, m = np.meshgrid(*GRIDS, indexing="ij")
    drain, source = m + u / 2, m - u / 2
    currents = [interpolant(GRIDS, channel * (source - drain)), interpolant(GRIDS, channel * (drain - source))]
    charges = [interpolant(GRIDS, 0.0 * g), interpolant(GRIDS, end * drain), interpolant(GRIDS, end * source)]
    return devices.CoreModel(currents, charges)


def linear_parts(core=None):
    return devices.Parts(
        instances=[devices.Instance(core or linear_core(), "A", "d~", "s~")],
        conductances=[("d~", "Y", DRAIN), ("s~", "VGND", SOURCE)],
        junctions={}, wiring_nets=["Y", "VGND"], wiring=np.array([[OUTPUT, -OUTPUT], [-OUTPUT, OUTPUT]]),
        ends=["d~", "s~"])


def linear_system(parts=None):
    return devices.StageSystem(parts or linear_parts(), ["Y", "d~", "s~"], "A", np.array([[0.0, 1e-9]] * 2),
                               np.full((2, 2), VDD), {"VGND": 0.0}, np.array([0.0, 2e-15]))


def test_linear_circuit_decays_through_its_series_resistance():
    system = linear_system()
    x0 = np.array([[VDD, VDD, 0.0]] * 2)
    result = simulate(system, x0, 1e-9, rtol=1e-7, atol=1e-9)
    resistance = 1 / CHANNEL + 1 / DRAIN + 1 / SOURCE
    for case, load in enumerate((0.0, 2e-15)):
        t, x = result.accepted(case)
        expected = VDD * np.exp(-t / (resistance * (OUTPUT + load)))
        assert np.abs(x[:, 0] - expected).max() < 2e-3 * VDD


def test_circuit_jacobian_against_finite_differences():
    circuit = devices.Circuit(linear_parts(), ["Y", "d~", "s~", "A", "VGND"])
    volts = np.array([[1.1, 0.93, 0.21, 1.7, 0.0]])
    _, dq, f, df = circuit.evaluate(volts)
    step = 1e-6
    for column in range(3):
        moved = volts.copy()
        moved[0, column] += step
        q_up, _, f_up, _ = circuit.evaluate(moved)
        moved[0, column] -= 2 * step
        q_down, _, f_down, _ = circuit.evaluate(moved)
        np.testing.assert_allclose((f_up - f_down)[0] / (2 * step), df[0, :, column], rtol=1e-6, atol=1e-12)
        np.testing.assert_allclose((q_up - q_down)[0] / (2 * step), dq[0, :, column], rtol=1e-6, atol=1e-24)


def test_junctions_meeting_at_a_node_add():
    grid = np.linspace(-1.0, 3.0, 41)
    first = devices.JunctionModel(*spline_of(grid, 1e-15 * np.exp(-grid), 2e-15 * grid))
    second = devices.JunctionModel(*spline_of(grid, 3e-15 * grid**2, -1e-15 * grid**3))
    parts = replace(linear_parts(), junctions={"d~": first, "s~": second})
    circuit = devices.Circuit(parts, ["Y", "d~", "s~", "A", "VGND"])
    plain = devices.Circuit(linear_parts(), ["Y", "d~", "s~", "A", "VGND"])
    volts = np.array([[1.1, 0.93, 0.21, 1.7, 0.0]])
    q, _, f, _ = circuit.evaluate(volts)
    q0, _, f0, _ = plain.evaluate(volts)
    assert f[0, 1] - f0[0, 1] == pytest.approx(1e-15 * np.exp(-0.93), rel=1e-6)
    assert q[0, 2] - q0[0, 2] == pytest.approx(-1e-15 * 0.21**3, rel=1e-4)


def spline_of(grid, current, charge):
    fitted = make_interp_spline(grid, current, k=3)
    return fitted.t, fitted.c, make_interp_spline(grid, charge, k=3).c


def test_core_slopes_over_node_volts_from_table_coordinates():
    parts = devices.Parts([devices.Instance(linear_core(), "A", "d~", "s~")], [], {}, [], np.zeros((0, 0)))
    circuit = devices.Circuit(parts, ["A", "d~", "s~"])
    _, _, f, df = circuit.evaluate(np.array([[0.5, 1.2, 0.3]]))
    assert f[0, 1] == pytest.approx(CHANNEL * (0.3 - 1.2))
    np.testing.assert_allclose(df[0, 1], [0.0, -CHANNEL, CHANNEL], atol=1e-15)
    np.testing.assert_allclose(df[0, 2], [0.0, CHANNEL, -CHANNEL], atol=1e-15)


def test_parts_on_unknown_nets_fail():
    with pytest.raises(devices.CircuitError, match=r"nets \['VGND'\] of the parts are not among"):
        devices.Circuit(linear_parts(), ["Y", "d~", "s~", "A"])
    with pytest.raises(devices.CircuitError, match=r"nets \['Y'\] are given twice"):
        devices.StageSystem(linear_parts(), ["Y", "d~", "s~"], "A", np.zeros((1, 2)), np.zeros((1, 2)),
                            {"VGND": 0.0, "Y": 0.0}, 0.0)


# NGSPICE OPERATING POINT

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
def test_nand3_operating_point_with_a_low(cells, corner):
    netlist = cells["sky130_fd_sc_hd__nand3_1"]
    nets, ends = devices.operating_point(netlist, Arc("A", "Y", (("B", 1), ("C", 1))), corner, 0.0)
    assert list(nets) == ["Y", "a_193_47#", "a_109_47#"]
    assert nets["Y"] == pytest.approx(VDD, abs=1e-6)
    assert abs(nets["a_193_47#"]) < 1e-6
    assert abs(nets["a_109_47#"]) < 1e-6

    # Nothing conducts at DC, so each inner end sits at its net
    by_name = {device.name: device for device in netlist.devices}
    for (name, end), volts in ends.items():
        net = by_name[name].drain if end == "drain" else by_name[name].source
        held = {"VPWR": VDD, "VGND": 0.0}.get(net, nets.get(net))
        assert volts == pytest.approx(held, abs=1e-6), (name, end)

    with pytest.raises(devices.CircuitError, match=r"pins \['D'\] are not ports"):
        devices.operating_point(netlist, Arc("A", "Y", (("B", 1), ("D", 1))), corner, 0.0)
    garbled = replace(netlist, devices=[replace(device, model="sky130_fd_pr__nokit") for device in netlist.devices])
    with pytest.raises(kits.KitError, match="no subcircuit sky130_fd_pr__nokit"):
        devices.operating_point(garbled, Arc("A", "Y", (("B", 1), ("C", 1))), corner, 0.0)


@pytest.mark.magic
@pytest.mark.ngspice
def test_a21oi_stack_node_between_off_devices(cells, corner):
    # Both nfet stacks hold A1 and A2 off, so both of their middle nodes float on leakage
    netlist = cells["sky130_fd_sc_hd__a21oi_2"]
    nets, _ = devices.operating_point(netlist, Arc("B1", "Y", (("A1", 0), ("A2", 0))), corner, 0.0)
    assert list(nets) == ["Y", "a_285_47#", "a_114_47#", "a_27_297#"]
    assert nets["Y"] == pytest.approx(VDD, abs=1e-6)
    assert nets["a_27_297#"] == pytest.approx(VDD, abs=1e-6)
    assert nets["a_285_47#"] == pytest.approx(0.02327, abs=1e-3)
    assert nets["a_114_47#"] == pytest.approx(0.02325, abs=1e-3)


def test_newton_settles_at_its_tolerance_or_at_the_rounding_floor():
    tolerance, floor = 1e-9, devices.ROUNDING_FLOOR
    size = np.array([0.9e-9, 1.1e-9, 0.9 * floor, 1.1 * floor, 0.9 * floor])
    previous = np.array([1e-3, 1e-3, 0.9 * floor, 1.1 * floor, 2.0 * floor])
    settled = devices.settled(size, previous, tolerance)

    # Within tolerance; a step above it still halving; stalled below the floor; stalled above it; halving below it
    assert settled.tolist() == [True, False, True, False, False]
