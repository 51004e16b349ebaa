import json

import numpy as np
import pytest

from ciwave import branches, kits
from ciwave.netlist import Device, Netlist
from ciwave.tables import cores, stage
from ciwave.tables.grids import TableError, charge_axis, difference_axis, extended, grid_points, to_nodes, unit

VDD = 1.8
TT = kits.Corner("tt_025C_1v80", "tt", VDD, 25.0)
NFET = "sky130_fd_pr__nfet_01v8"


def device(name, drain, gate, source, bulk, model=NFET):
    return Device(name, drain, gate, source, bulk, model, 0.65, 0.15, (("w", "0.65"), ("l", "0.15")))


def stack_branch(axes):
    transistor = device("X0", "n1", "G", "n2", "VNB")
    fixed = (("VNB", 0.0),) if "G" in axes else (("G", VDD), ("VNB", 0.0))
    return branches.Branch((transistor,), ("n1", "n2"), "G", axes, fixed)


def kinked(g, a, b, kink=1.0):
    """A smooth part and kink * |v_a - v_b| times a smooth part, with its derivatives along g, v_a and v_b."""
    u, m = a - b, (a + b) / 2
    smooth = 0.3 + 0.7 * a - 0.2 * b + 0.05 * g * a * b + 0.11 * a**3 - 0.04 * b**2 * g
    height = kink * (0.4 + 0.3 * m - 0.08 * m**2 + 0.1 * g)
    value = smooth + np.abs(u) * height
    along_g = 0.05 * a * b - 0.04 * b**2 + 0.1 * kink * np.abs(u)
    along_a = (0.7 + 0.05 * g * b + 0.33 * a**2 + np.sign(u) * height
               + kink * np.abs(u) * (0.3 - 0.16 * m) / 2)
    along_b = (-0.2 + 0.05 * g * a - 0.08 * b * g - np.sign(u) * height
               + kink * np.abs(u) * (0.3 - 0.16 * m) / 2)
    return value, (along_g, along_a, along_b)


@pytest.mark.parametrize("pair", [("n1", "n2"), ("n2", "n1")])
def test_rotated_tables_follow_a_kink_on_the_diagonal(pair):
    branch = stack_branch(("G",) + pair)
    assert cores.pair_of(branch) == (1, 2)
    grids = cores.table_grids(branch, TT, 13)
    assert [len(grid) for grid in grids] == [13, 25, 13] and grids[1][12] == 0.0

    # Charges have pieces between the rails, of three points past VDD on 13 points, so they take 25
    charge_grids = cores.table_grids(branch, TT, 25)

    # Currents are smooth splines, so they take the smooth part; charges break at u = 0 and take the kink
    def tabulated(grids, kink):
        g, a, b = np.moveaxis(to_nodes(grid_points(grids), (1, 2)), -1, 0)
        return {net: kinked(g, a, b, kink)[0] * scale for net, scale in zip(pair, (1.0, -2.0))}

    table = cores.BranchTable(branch, grids, tabulated(grids, 0.0), charge_grids, tabulated(charge_grids, 1.0),
                                 {}, (0.0, VDD))
    model = table.model()

    # Off the grid, either side of the diagonal, and in the last interval of u and of m
    nodes = np.array([
        [0.37, 0.81, 0.66],
        [1.21, 0.66, 0.81],
        [1.8, 0.9001, 0.8999],
        [2.24, 2.24, 2.2],
        [0.05, 2.24, -0.4],
        [1.7, -0.4, 2.24],
    ])
    for net, scale in zip(pair, (1.0, -2.0)):
        for kind, kink in ((model.current, 0.0), (model.charge, 1.0)):
            value, slopes = kinked(*nodes.T, kink)
            np.testing.assert_allclose(kind[net](nodes), scale * value, rtol=1e-9, atol=1e-12)
            for position, slope in enumerate(slopes):
                found = kind[net](nodes, nu=unit(3, position))
                np.testing.assert_allclose(found, scale * slope, rtol=1e-8, atol=1e-10)


def test_rotated_tables_refuse_what_they_cannot_give():
    branch = stack_branch(("n1", "n2"))
    grids = cores.table_grids(branch, TT, 13)
    a, b = np.moveaxis(to_nodes(grid_points(grids), (0, 1)), -1, 0)
    values = {"n1": kinked(0.0, a, b)[0]}
    model = cores.BranchTable(branch, grids, values, grids, values, {}, (0.0, VDD)).model()
    with pytest.raises(TableError, match="first derivatives"):
        model.current["n1"](np.array([[0.5, 0.4]]), nu=(1, 1))
    with pytest.raises(TableError, match="first derivatives"):
        model.current["n1"](np.array([[0.5, 0.4]]), nu=(2, 0))
    with pytest.raises(TableError, match="no line at u = 0"):
        difference_axis(TT, 24)
    with pytest.raises(branches.BranchError, match="not the last two"):
        cores.pair_of(branches.Branch(branch.devices, ("n1", "n2"), "G", ("n1", "G", "n2"), (("VNB", 0.0),)))


def test_current_interpolants_have_two_continuous_derivatives():
    # BSIM4's d2I/dv2 steps at zero channel voltage, but the Gummel check asks for none at a grid line
    def stepped(v):
        return 1e-4 * (v + 0.2 * v**3 + 0.3 * np.maximum(v, 0.0) ** 2)

    grid = charge_axis(TT, 49)
    table = cores.BranchTable(one_axis_branch(), [grid], {"Y": stepped(grid)}, [grid], {}, {}, (0.0, VDD))
    current = table.model().current["Y"]
    points = np.array([[-1e-9], [1e-9]])
    for order in range(3):
        below, above = current(points, nu=(order,))
        assert above == pytest.approx(below, rel=1e-6, abs=1e-12)
    np.testing.assert_allclose(current(np.array([[0.6], [2.24]]))[:, ], stepped(np.array([0.6, 2.24])), rtol=1e-5)


@pytest.mark.ngspice
def test_extended_ac_grid_matches_ac_at_the_extended_points():
    branch = stack_branch(("n1", "n2"))
    values = [np.array([-1.5 * VDD, 1.5 * VDD]), np.array([-0.25 * VDD, 0.5 * VDD, 1.25 * VDD])]
    nodes = extended(to_nodes(grid_points(values), (0, 1)), TT).reshape(-1, 2)
    grid, points = cores.spice.run_all([
        cores.ac_grid_job(branch, TT, values, [0, 1], "extended grid"),
        cores.ac_points_job(branch, TT, nodes, [0, 1], "extended points"),
    ])
    on_grid = cores.unpack_capacitance([grid], branch, [0, 1], (2, 3), "extended grid")
    at_points = cores.unpack_capacitance([points], branch, [0, 1], (6,), "extended points")
    for net in ("n1", "n2"):
        for excited in ("n1", "n2"):
            np.testing.assert_allclose(on_grid[net][excited].ravel(), at_points[net][excited], rtol=1e-9, atol=1e-21)


def one_axis_branch():
    return branches.Branch((device("X0", "Y", "G", "VGND", "VNB"),), ("Y", "VGND"), "G", ("Y",),
                           (("G", VDD), ("VGND", 0.0), ("VNB", 0.0)))


def test_table_file_round_trip(tmp_path):
    branch = one_axis_branch()
    grid, charge_grid = charge_axis(TT, 13), charge_axis(TT, 25)
    table = cores.BranchTable(branch, [grid], {"Y": -1e-4 * grid}, [charge_grid], {"Y": 1e-15 * charge_grid},
                                 {"Y": {"Y": np.full(25, 1e-15)}}, (0.0, VDD), {"grid": 13})
    path = tmp_path / "cell__tt.json"
    path.write_text(json.dumps(cores.branch_data("cell", [(stage.Arc("G", "Y"), [branch])], [table])))

    netlist = Netlist("cell", ["G", "VGND", "VNB", "Y"], list(branch.devices))
    _, arcs, tables = cores.read_branch_tables(path, netlist)
    (arc, [(read, shared)]), = arcs
    assert arc == stage.Arc("G", "Y") and read == branch and shared is tables[0]
    np.testing.assert_array_equal(shared.current["Y"], table.current["Y"])
    model = shared.model()
    assert model.current["Y"](np.array([[0.9]]))[0] == pytest.approx(-0.9e-4)
    assert model.charge["Y"](np.array([[0.9]]), nu=(1,))[0] == pytest.approx(1e-15)

    text = path.read_text()
    path.write_text(text.replace('"grids": [[', '"grids": [[0.0, ', 1))
    with pytest.raises(branches.BranchError, match="malformed"):
        cores.read_branch_tables(path)
    path.write_text(text.replace('"coordinates": ["Y"]', '"coordinates": ["G"]', 1))
    with pytest.raises(branches.BranchError, match="malformed"):
        cores.read_branch_tables(path)
    with pytest.raises(branches.BranchError, match="no branch table file"):
        cores.read_branch_tables(tmp_path / "missing.json")


@pytest.mark.ngspice
def test_three_axis_sweep_matches_the_two_axis_one():
    # An NMOS between two stack nodes: at a gate of VDD the nested sweep's last slice is the 2-axis table.
    # Both run over u and m, and the node volts of the corners follow the extension, as unpack_dc checks
    transistor = device("X0", "n1", "G", "n2", "VNB")
    stacked = branches.Branch((transistor,), ("n1", "n2"), "G", ("G", "n1", "n2"), (("VNB", 0.0),))
    held = branches.Branch((transistor,), ("n1", "n2"), "G", ("n1", "n2"), (("G", VDD), ("VNB", 0.0)))
    jobs = [cores.dc_job(stacked, TT, 7, "three axes"), cores.dc_job(held, TT, 7, "two axes")]
    three, two = cores.spice.run_all(jobs)
    currents = cores.unpack_dc(three, stacked, TT, 7, "dc", "three axes")
    reference = cores.unpack_dc(two, held, TT, 7, "dc", "two axes")
    np.testing.assert_allclose(currents["n1"][5], reference["n1"], rtol=1e-6, atol=1e-15)
    # At u = v_n1 - v_n2 > 0 the NMOS draws current out of n1 into n2
    positive = int(np.flatnonzero(np.isclose(cores.current_grids(stacked, TT, 7)[1], 0.25 * VDD))[0])
    assert currents["n1"][5, positive, 3] < 0.0 < currents["n2"][5, positive, 3]


@pytest.mark.ngspice
def test_one_axis_branch_tables():
    table, = cores.tabulate([one_axis_branch()], TT, "pull-down")
    assert table.quality["grid"] == 49 and max(table.quality["held_out"][-1]["worst"].values()) < 0.005
    assert table.quality["between_points"]["Y/Y"] <= stage.BETWEEN_LIMIT
    # An on NMOS to ground draws current out of its drain
    assert table.model().current["Y"](np.array([[VDD]]))[0] < 0.0
