import json
from pathlib import Path

import numpy as np
import pytest

from ciwave import branches, csm, extract, kits
from ciwave.netlist import Device, Netlist, parse

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__nand3_1"
VDD = 1.8
TT = kits.Corner("tt_025C_1v80", "tt", VDD, 25.0)
PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"

# Read off the extracted netlist: pull-up X1 (A), X0 (B), X4 (C) from Y to VPWR,
# pull-down X3 (A) from Y to a_193_47#, X2 (B) on to a_109_47#, X5 (C) on to VGND
NAND3 = {
    "A": [
        ("X3", ("Y", "a_193_47#"), "A", ("A", "Y", "a_193_47#"), (("VNB", 0.0),)),
        ("X1", ("Y", "VPWR"), "A", ("A", "Y"), (("VPB", VDD), ("VPWR", VDD))),
        ("X0", ("Y", "VPWR"), "B", ("Y",), (("B", VDD), ("VPB", VDD), ("VPWR", VDD))),
        ("X4", ("Y", "VPWR"), "C", ("Y",), (("C", VDD), ("VPB", VDD), ("VPWR", VDD))),
        ("X2", ("a_193_47#", "a_109_47#"), "B", ("a_193_47#", "a_109_47#"), (("B", VDD), ("VNB", 0.0))),
        ("X5", ("a_109_47#", "VGND"), "C", ("a_109_47#",), (("C", VDD), ("VGND", 0.0), ("VNB", 0.0))),
    ],
    "B": [
        ("X3", ("Y", "a_193_47#"), "A", ("Y", "a_193_47#"), (("A", VDD), ("VNB", 0.0))),
        ("X1", ("Y", "VPWR"), "A", ("Y",), (("A", VDD), ("VPB", VDD), ("VPWR", VDD))),
        ("X0", ("Y", "VPWR"), "B", ("B", "Y"), (("VPB", VDD), ("VPWR", VDD))),
        ("X4", ("Y", "VPWR"), "C", ("Y",), (("C", VDD), ("VPB", VDD), ("VPWR", VDD))),
        ("X2", ("a_193_47#", "a_109_47#"), "B", ("B", "a_193_47#", "a_109_47#"), (("VNB", 0.0),)),
        ("X5", ("a_109_47#", "VGND"), "C", ("a_109_47#",), (("C", VDD), ("VGND", 0.0), ("VNB", 0.0))),
    ],
    "C": [
        ("X3", ("Y", "a_193_47#"), "A", ("Y", "a_193_47#"), (("A", VDD), ("VNB", 0.0))),
        ("X1", ("Y", "VPWR"), "A", ("Y",), (("A", VDD), ("VPB", VDD), ("VPWR", VDD))),
        ("X0", ("Y", "VPWR"), "B", ("Y",), (("B", VDD), ("VPB", VDD), ("VPWR", VDD))),
        ("X4", ("Y", "VPWR"), "C", ("C", "Y"), (("VPB", VDD), ("VPWR", VDD))),
        ("X2", ("a_193_47#", "a_109_47#"), "B", ("a_193_47#", "a_109_47#"), (("B", VDD), ("VNB", 0.0))),
        ("X5", ("a_109_47#", "VGND"), "C", ("C", "a_109_47#"), (("VGND", 0.0), ("VNB", 0.0))),
    ],
}


def nand3():
    built = ROOT / "build" / "extracted" / "hd" / f"{CELL}.spice"
    if built.exists():
        return parse(built.read_text(), CELL)
    return extract.extract(kits.kit("sky130hd"), [CELL])[CELL]


def arc_of(pin):
    return csm.Arc(pin, "Y", tuple((side, 1) for side in "ABC" if side != pin))


@pytest.mark.magic
def test_nand3_branches():
    netlist = nand3()
    found = []
    for pin, expected in NAND3.items():
        stage = branches.stage_branches(netlist, arc_of(pin), VDD)
        assert [(b.name, b.channel, b.gate, b.axes, b.fixed) for b in stage] == expected
        found += stage

    # Each gate is bound to the input in one arc and to VDD in the other two
    assert len(found) == 18 and len(branches.unique(found)) == 12


def device(name, drain, gate, source, bulk, model=NFET):
    return Device(name, drain, gate, source, bulk, model, 0.65, 0.15, (("w", "0.65"), ("l", "0.15")))


def test_identical_branches_share_a_key():
    nand = Netlist("nand2", PORTS, [
        device("X0", "Y", "A", "mid", "VNB"),
        device("X1", "mid", "B", "VGND", "VNB"),
        device("X2", "Y", "A", "VPWR", "VPB", PFET),
        device("X3", "Y", "B", "VPWR", "VPB", PFET),
    ])
    stage = {b.name: b for b in branches.stage_branches(nand, csm.Arc("A", "Y", (("B", 1),)), VDD)}
    other = {b.name: b for b in branches.stage_branches(nand, csm.Arc("B", "Y", (("A", 1),)), VDD)}
    assert stage["X3"].key == other["X2"].key
    assert stage["X2"].key != other["X2"].key
    assert stage["X0"].axes == ("A", "Y", "mid") and other["X0"].axes == ("Y", "mid")


@pytest.mark.parametrize("devices, ports, message", [
    ([device("X0", "Y", "A", "n1", "VNB"), device("X1", "n1", "B", "n2", "VNB")], PORTS,
     "Y, n1, n2 have no DC path"),
    ([device("X0", "Y", "A", "N", "VNB"), device("X1", "N", "B", "VGND", "VNB"),
      device("X2", "Y", "A", "VPWR", "VPB", PFET)], PORTS + ["N"], "internal channel net N .* is a port"),
    ([device("X0", "Z", "A", "VGND", "VNB")], PORTS, "no stage has Y"),
])
def test_stage_faults_are_named(devices, ports, message):
    netlist = Netlist("faulty", ports, devices)
    with pytest.raises(branches.BranchError, match=message):
        branches.stage_branches(netlist, csm.Arc("A", "Y", (("B", 1),)), VDD)


def cubic(a, b, c):
    return 0.3 + 0.7 * a - 0.2 * b + 0.1 * c + 0.05 * a * b * c + 0.11 * a**3 - 0.04 * b**3 + 0.02 * c**2 * a


def test_three_axis_interpolant_off_grid_and_in_last_interval():
    grids = [np.linspace(-0.45, 2.25, n) for n in (7, 9, 11)]
    values = cubic(*np.meshgrid(*grids, indexing="ij"))
    assert len({round(values[i, j, k], 9) for i in (0, -1) for j in (0, -1) for k in (0, -1)}) == 8

    spline = csm.interpolant(grids, values)
    points = np.array([
        [0.1234, 1.111, -0.3],
        [2.2, 0.05, 2.249],
        [-0.44, 2.24, 0.77],
        [2.249, 2.249, 2.249],
    ])
    np.testing.assert_allclose(spline(points), cubic(*points.T), rtol=1e-10, atol=1e-12)
    a, b, c = points.T
    np.testing.assert_allclose(spline(points, nu=(0, 0, 1)), 0.1 + 0.05 * a * b + 0.04 * c * a, rtol=1e-9)


def test_thirteen_point_charge_grid_keeps_the_rail_steps():
    # Quadratic outside the rails, cubic between them, continuous with slope steps at 0 and VDD
    def kinked(v):
        return 0.2 * v + 0.5 * np.maximum(v, 0.0) ** 2 - 0.3 * np.maximum(v - VDD, 0.0) + 0.04 * np.clip(v, 0, VDD) ** 3

    grid = csm.charge_axis(TT, 13)
    spline = csm.charge_interpolant([grid], kinked(grid), (0.0, VDD))
    points = np.array([[-0.44], [-0.1], [0.3], [1.79], [1.81], [2.24]])
    np.testing.assert_allclose(spline(points), kinked(points[:, 0]), atol=1e-12)
    below, above = spline(np.array([[VDD - 1e-9], [VDD + 1e-9]]), nu=(1,))
    assert above - below == pytest.approx(-0.3 - 0.12 * VDD**2, abs=1e-6)


def test_potential_recovers_a_conserved_charge_on_three_axes():
    # Trapezoids integrate the linear slopes of a quadratic charge exactly
    grids = [np.linspace(-0.45, 2.25, n) for n in (7, 9, 13)]
    a, b, c = np.meshgrid(*grids, indexing="ij")
    charge = 0.3 * a - 0.2 * b + 0.1 * c + 0.05 * a * b - 0.07 * b * c + 0.1 * a**2 - 0.06 * c**2
    slopes = [0.3 + 0.05 * b + 0.2 * a, -0.2 + 0.05 * a - 0.07 * c, 0.1 - 0.07 * b - 0.12 * c]
    found, residual = csm.potential(grids, slopes)
    np.testing.assert_allclose(found, charge - charge[0, 0, 0], atol=1e-12)
    assert residual < 1e-12


def test_potential_reports_a_field_with_curl():
    grids = [np.linspace(0.0, VDD, 9)] * 3
    a, b, c = np.meshgrid(*grids, indexing="ij")
    _, residual = csm.potential(grids, [b, -a, 0.0 * c + 1.0])
    assert residual > 0.1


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
    assert branches.pair_of(branch) == (1, 2)
    grids = branches.table_grids(branch, TT, 13)
    assert [len(grid) for grid in grids] == [13, 25, 13] and grids[1][12] == 0.0

    # Charges have pieces between the rails, of three points past VDD on 13 points, so they take 25
    charge_grids = branches.table_grids(branch, TT, 25)

    # Currents are smooth splines, so they take the smooth part; charges break at u = 0 and take the kink
    def tabulated(grids, kink):
        g, a, b = np.moveaxis(branches.to_nodes(branches.grid_points(grids), (1, 2)), -1, 0)
        return {net: kinked(g, a, b, kink)[0] * scale for net, scale in zip(pair, (1.0, -2.0))}

    table = branches.BranchTable(branch, grids, tabulated(grids, 0.0), charge_grids, tabulated(charge_grids, 1.0),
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
                found = kind[net](nodes, nu=branches.unit(3, position))
                np.testing.assert_allclose(found, scale * slope, rtol=1e-8, atol=1e-10)


def test_rotated_tables_refuse_what_they_cannot_give():
    branch = stack_branch(("n1", "n2"))
    grids = branches.table_grids(branch, TT, 13)
    a, b = np.moveaxis(branches.to_nodes(branches.grid_points(grids), (0, 1)), -1, 0)
    values = {"n1": kinked(0.0, a, b)[0]}
    model = branches.BranchTable(branch, grids, values, grids, values, {}, (0.0, VDD)).model()
    with pytest.raises(branches.BranchError, match="first derivatives"):
        model.current["n1"](np.array([[0.5, 0.4]]), nu=(1, 1))
    with pytest.raises(branches.BranchError, match="first derivatives"):
        model.current["n1"](np.array([[0.5, 0.4]]), nu=(2, 0))
    with pytest.raises(branches.BranchError, match="no line at u = 0"):
        branches.difference_axis(TT, 24)
    with pytest.raises(branches.BranchError, match="not the last two"):
        branches.pair_of(branches.Branch(branch.devices, ("n1", "n2"), "G", ("n1", "G", "n2"), (("VNB", 0.0),)))


def test_current_interpolants_have_two_continuous_derivatives():
    # BSIM4's d2I/dv2 steps at zero channel voltage, but the Gummel check asks for none at a grid line
    def stepped(v):
        return 1e-4 * (v + 0.2 * v**3 + 0.3 * np.maximum(v, 0.0) ** 2)

    grid = csm.charge_axis(TT, 49)
    table = branches.BranchTable(one_axis_branch(), [grid], {"Y": stepped(grid)}, [grid], {}, {}, (0.0, VDD))
    current = table.model().current["Y"]
    points = np.array([[-1e-9], [1e-9]])
    for order in range(3):
        below, above = current(points, nu=(order,))
        assert above == pytest.approx(below, rel=1e-6, abs=1e-12)
    np.testing.assert_allclose(current(np.array([[0.6], [2.24]]))[:, ], stepped(np.array([0.6, 2.24])), rtol=1e-5)


def test_extension_is_the_identity_in_the_box_and_smooth_past_it():
    low, high = -0.25 * VDD, 1.25 * VDD
    width = branches.EXTENSION * VDD
    volts = np.array([low, 0.3, high, high + width / 2, high + width, high + 3 * width, low - 3 * width])
    np.testing.assert_allclose(branches.extended(volts, TT)[:3], volts[:3])
    assert branches.extended(volts, TT)[4:6] == pytest.approx([high + 0.4 * width] * 2)
    assert branches.extended(volts, TT)[6] == pytest.approx(low - 0.4 * width)

    # Slope 1 and no curvature at the box edge, flat at the end of the width
    step = 1e-6
    for edge in (low, high):
        inner, outer = branches.extended(np.array([edge - step, edge + step]), TT)
        assert (outer - inner) / (2 * step) == pytest.approx(1.0, rel=1e-6)
    assert branches.extended_slope(np.array([high, high + width / 2, high + width]), TT) == pytest.approx(
        [1.0, 0.3125, 0.0])
    x = np.linspace(high - width, high + 2 * width, 3001)
    np.testing.assert_allclose(np.gradient(branches.extended(x, TT), x)[1:-1],
                               branches.extended_slope(x, TT)[1:-1], atol=1e-3)
    assert branches.within(np.array([low - 1e-6, low, high, high + 1e-6]), TT).tolist() == [False, True, True, False]


@pytest.mark.ngspice
def test_extended_ac_grid_matches_ac_at_the_extended_points():
    branch = stack_branch(("n1", "n2"))
    values = [np.array([-1.5 * VDD, 1.5 * VDD]), np.array([-0.25 * VDD, 0.5 * VDD, 1.25 * VDD])]
    nodes = branches.extended(branches.to_nodes(branches.grid_points(values), (0, 1)), TT).reshape(-1, 2)
    grid, points = branches.spice.run_all([
        branches.ac_grid_job(branch, TT, values, [0, 1], "extended grid"),
        branches.ac_points_job(branch, TT, nodes, [0, 1], "extended points"),
    ])
    on_grid = branches.unpack_capacitance([grid], branch, [0, 1], (2, 3), "extended grid")
    at_points = branches.unpack_capacitance([points], branch, [0, 1], (6,), "extended points")
    for net in ("n1", "n2"):
        for excited in ("n1", "n2"):
            np.testing.assert_allclose(on_grid[net][excited].ravel(), at_points[net][excited], rtol=1e-9, atol=1e-21)


def one_axis_branch():
    return branches.Branch((device("X0", "Y", "G", "VGND", "VNB"),), ("Y", "VGND"), "G", ("Y",),
                           (("G", VDD), ("VGND", 0.0), ("VNB", 0.0)))


def test_table_file_round_trip(tmp_path):
    branch = one_axis_branch()
    grid, charge_grid = csm.charge_axis(TT, 13), csm.charge_axis(TT, 25)
    table = branches.BranchTable(branch, [grid], {"Y": -1e-4 * grid}, [charge_grid], {"Y": 1e-15 * charge_grid},
                                 {"Y": {"Y": np.full(25, 1e-15)}}, (0.0, VDD), {"grid": 13})
    path = tmp_path / "cell__tt.json"
    path.write_text(json.dumps(branches.branch_data("cell", [(csm.Arc("G", "Y"), [branch])], [table])))

    netlist = Netlist("cell", ["G", "VGND", "VNB", "Y"], list(branch.devices))
    _, arcs, tables = branches.read_branch_tables(path, netlist)
    (arc, [(read, shared)]), = arcs
    assert arc == csm.Arc("G", "Y") and read == branch and shared is tables[0]
    np.testing.assert_array_equal(shared.current["Y"], table.current["Y"])
    model = shared.model()
    assert model.current["Y"](np.array([[0.9]]))[0] == pytest.approx(-0.9e-4)
    assert model.charge["Y"](np.array([[0.9]]), nu=(1,))[0] == pytest.approx(1e-15)

    text = path.read_text()
    path.write_text(text.replace('"grids": [[', '"grids": [[0.0, ', 1))
    with pytest.raises(branches.BranchError, match="malformed"):
        branches.read_branch_tables(path)
    path.write_text(text.replace('"coordinates": ["Y"]', '"coordinates": ["G"]', 1))
    with pytest.raises(branches.BranchError, match="malformed"):
        branches.read_branch_tables(path)
    with pytest.raises(branches.BranchError, match="no branch table file"):
        branches.read_branch_tables(tmp_path / "missing.json")


@pytest.mark.ngspice
def test_three_axis_sweep_matches_the_two_axis_one():
    # An NMOS between two stack nodes: at a gate of VDD the nested sweep's last slice is the 2-axis table.
    # Both run over u and m, and the node volts of the corners follow the extension, as unpack_dc checks
    transistor = device("X0", "n1", "G", "n2", "VNB")
    stacked = branches.Branch((transistor,), ("n1", "n2"), "G", ("G", "n1", "n2"), (("VNB", 0.0),))
    held = branches.Branch((transistor,), ("n1", "n2"), "G", ("n1", "n2"), (("G", VDD), ("VNB", 0.0)))
    jobs = [branches.dc_job(stacked, TT, 7, "three axes"), branches.dc_job(held, TT, 7, "two axes")]
    three, two = branches.spice.run_all(jobs)
    currents = branches.unpack_dc(three, stacked, TT, 7, "dc", "three axes")
    reference = branches.unpack_dc(two, held, TT, 7, "dc", "two axes")
    np.testing.assert_allclose(currents["n1"][5], reference["n1"], rtol=1e-6, atol=1e-15)
    # At u = v_n1 - v_n2 > 0 the NMOS draws current out of n1 into n2
    positive = int(np.flatnonzero(np.isclose(branches.current_grids(stacked, TT, 7)[1], 0.25 * VDD))[0])
    assert currents["n1"][5, positive, 3] < 0.0 < currents["n2"][5, positive, 3]


@pytest.mark.ngspice
def test_one_axis_branch_tables():
    table, = branches.tabulate([one_axis_branch()], TT, "pull-down")
    assert table.quality["grid"] == 49 and max(table.quality["held_out"][-1]["worst"].values()) < 0.005
    assert table.quality["between_points"]["Y/Y"] <= csm.BETWEEN_LIMIT
    # An on NMOS to ground draws current out of its drain
    assert table.model().current["Y"](np.array([[VDD]]))[0] < 0.0
