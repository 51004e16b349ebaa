from functools import partial

import numpy as np
import pytest

from ciwave import devices, engine, kits, nldm
from ciwave.netlist import parse
from ciwave.tables.grids import interpolant
from ciwave.tables.stage import Arc

VDD = 1.8
GRIDS = [np.linspace(-1.0, 3.0, 17), np.linspace(-3.0, 3.0, 25), np.linspace(-1.0, 3.0, 17)]
LABEL = "hd sky130_fd_sc_hd__cell tt_025C_1v80 A-Y"
ARC = Arc("A", "Y")
LIMITS = nldm.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
NETLIST = """.subckt sky130_fd_sc_hd__cell A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


def switch_core():
    """A channel that conducts as the gate rises, with charge on every node, over (g, u, m)."""
    g, u, m = np.meshgrid(*GRIDS, indexing="ij")
    channel = 2e-4 / (1.0 + np.exp(-8.0 * (g - 0.9))) * np.tanh(2.0 * u)
    currents = [interpolant(GRIDS, -channel), interpolant(GRIDS, channel)]
    charges = [interpolant(GRIDS, 1e-15 * (g - m)), interpolant(GRIDS, 2e-16 * (m + u / 2)),
               interpolant(GRIDS, 2e-16 * (m - u / 2))]
    return devices.CoreModel(currents, charges)


def stage_parts(core):
    return devices.Parts(
        instances=[devices.Instance(core, "A", "d~", "s~")],
        conductances=[("d~", "Y", 1.0 / 125.0), ("s~", "VGND", 1.0 / 125.0)],
        junctions={}, wiring_nets=["Y", "VGND"], wiring=np.array([[2e-15, -2e-15], [-2e-15, 2e-15]]),
        ends=["d~", "s~"])


def characteriser(core=None):
    netlist = parse(NETLIST, "sky130_fd_sc_hd__cell")
    corner = kits.Corner("tt_025C_1v80", "tt", VDD, 25.0)
    found = nldm.StackCharacteriser(stage_parts(core or switch_core()), netlist, ARC, corner, LIMITS, LABEL)

    # The output starts charged with the input low, as ngspice's operating point would give
    found.starts[0.0] = np.array([VDD, VDD, 0.0])
    return found


def test_stage_solves_the_output_and_channel_ends():
    found = characteriser()
    assert found.solved == ["Y", "d~", "s~"]
    delay, transition = found.run(np.array([50e-12]), np.array([5e-15]), True, False)
    assert 0.0 < delay[0] < 1e-9 and 0.0 < transition[0] < 1e-9


def test_batch_gives_each_case_the_result_of_a_batch_of_one():
    # Loads two decades apart, so that the cases end at different times and leave the batch in turn
    slews = np.array([20e-12, 300e-12, 20e-12, 100e-12])
    loads = np.array([1e-15, 2e-15, 100e-15, 20e-15])
    found = characteriser()
    delays, transitions = found.run(slews, loads, True, False)
    for case in range(len(slews)):
        delay, transition = found.run(slews[case:case + 1], loads[case:case + 1], True, False)
        assert delays[case] == pytest.approx(delay[0], rel=1e-9, abs=1e-18)
        assert transitions[case] == pytest.approx(transition[0], rel=1e-9, abs=1e-18)
    assert len(set(np.round(transitions * 1e12, 1))) == len(slews)


def test_point_outside_the_grid_names_cell_arc_and_time():
    # u = v(d~) - v(s~) starts just past the core's last grid line, 3 V
    found = characteriser()
    found.starts[0.0] = np.array([VDD, 3.01, 0.0])
    with pytest.raises(nldm.ArcError, match=r"cell tt_025C_1v80 A-Y: case 0: at t=0 s the core of d is read at "
                                            r"g 0.0000, u 3.0100, m 1.5050 V, off its grid"):
        found.run(np.array([50e-12]), np.array([5e-15]), True, False)

    # A node past -0.25 VDD whose tables all stay on their grids is no error
    found = characteriser()
    found.starts[0.0] = np.array([VDD, VDD, -0.3 * VDD])
    found.run(np.array([50e-12]), np.array([5e-15]), True, False)


def test_nan_in_a_table_names_cell_arc_and_time():
    core = switch_core()
    knots, coefficients = core.charge
    coefficients = coefficients.copy()
    coefficients[:, :, :, 1] = np.nan
    core.charge = (knots, coefficients)
    with pytest.raises(nldm.ArcError, match=r"cell tt_025C_1v80 A-Y: case 0: non-finite value at t=0 s"):
        characteriser(core).run(np.array([50e-12]), np.array([5e-15]), True, False)


def test_case_that_does_not_converge_names_cell_arc_and_time(monkeypatch):
    monkeypatch.setattr(nldm.engine, "simulate", partial(engine.simulate, max_newton=1))
    with pytest.raises(nldm.ArcError, match=r"cell tt_025C_1v80 A-Y: case \d: Newton did not converge .* at t=\S+ s"):
        characteriser().run(np.array([50e-12, 80e-12]), np.array([5e-15, 1e-15]), True, False)
