import dataclasses
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from ciwave import check, extract, kits, spice
from ciwave.netlist import parse
from ciwave.tables import cores, stage
from ciwave.tables.charge import conservation
from ciwave.tables.grids import (axis, centre_sample_2d, charge_axis, charge_interpolant, difference_axis, grid_points,
                                 interpolant, to_nodes, to_table)

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
TT = kits.Corner("tt_025C_1v80", "tt", VDD, 25.0)
INVERTER = "sky130_fd_sc_hd__inv_2"
GRID = axis(TT, 13)
LOW, HIGH = GRID[0], GRID[-1]


def identity(points):
    return np.asarray(points, float)


def along_a(level=0.9):
    return check.Line("along A", (0.0, level), (1.0, 0.0), LOW, HIGH)


# JUMPS AT GRID CROSSINGS

def smooth(a, order):
    """a + a^2 / 2 + a^3 / 10 and its derivatives, each rising over the grid."""
    return (a + 0.5 * a**2 + 0.1 * a**3, 1 + a + 0.3 * a**2, 1 + 0.6 * a)[order]


def planted(order, steps):
    """A spline of v_a alone whose order-th derivative steps by height at each (grid line, height)."""
    def spline(points, nu=None):
        a = points[:, 0]
        nu = nu or (0, 0)
        if nu[1]:
            return np.zeros(len(a))
        values = smooth(a, nu[0])
        for at, height in steps:
            if nu[0] <= order:
                power = order - nu[0]
                ramp = np.maximum(a - at, 0.0) ** power if power else (a > at).astype(float)
                values = values + height * ramp / math.factorial(power)
        return values
    return spline


def step_for(order, share):
    """Height of a step that is share of the order's range along the line, the step included."""
    span = smooth(HIGH, order) - smooth(LOW, order)
    return share * span / (1 - share)


@pytest.mark.parametrize("order", [0, 1, 2])
@pytest.mark.parametrize("share, fails", [(2e-6, True), (5e-7, False)])
def test_jump_limit(order, share, fails):
    spline = planted(order, [(GRID[6], step_for(order, share))])
    jumps = check.continuity(spline, along_a(), [GRID, GRID], identity)
    assert jumps[order] == pytest.approx(share, rel=0.05)
    failures = check.Outcome("hd", "tt", "cell", "table", jumps, 0.0).failures
    assert bool(failures) is fails
    assert all(failure.startswith(check.ORDERS[order]) for failure in failures)


@pytest.mark.parametrize("first, second", [(3e-6, 1e-6), (1e-6, 3e-6)])
def test_largest_jump_over_crossings(first, second):
    heights = [first * smooth(HIGH, 0), second * smooth(HIGH, 0)]
    spline = planted(0, [(GRID[3], heights[0]), (GRID[9], heights[1])])
    span = smooth(HIGH, 0) - smooth(LOW, 0) + sum(heights)
    jumps = check.continuity(spline, along_a(), [GRID, GRID], identity)
    assert jumps[0] == pytest.approx(max(heights) / span, rel=1e-6)


# DERIVATIVE AGAINST NGSPICE

def bowl(points, nu=None):
    """A quadratic in (v_a, v_b), whose difference quotients are exact at the midpoints on any line."""
    a, b = points[:, 0], points[:, 1]
    return {
        (0, 0): a + 0.5 * a**2 + 0.3 * b + 0.2 * b**2 + 0.1 * a * b,
        (1, 0): 1 + a + 0.1 * b,
        (0, 1): 0.3 + 0.4 * b + 0.1 * a,
        (2, 0): np.full(len(a), 1.0),
        (1, 1): np.full(len(a), 0.1),
        (0, 2): np.full(len(a), 0.4),
    }[tuple(nu or (0, 0))]


def missed(line, x, share):
    """bowl along the line with dI/dx off by share of its range in one interval halfway."""
    values = bowl(line.points(x))
    span = np.ptp(np.diff(values) / np.diff(x))
    k = len(x) // 2
    values[k + 1:] += share * span * (x[k + 1] - x[k])
    return values


@pytest.mark.parametrize("share, fails", [(0.021, True), (0.019, False)])
def test_derivative_limit(share, fails):
    line = along_a()
    x = check.sample(line, [GRID, GRID], identity)
    error = check.derivative_error(bowl, line, [GRID, GRID], identity, x, missed(line, x, share))
    assert error == pytest.approx(share, rel=1e-6)
    assert bool(check.Outcome("hd", "tt", "cell", "table", [0.0] * 3, error).failures) is fails


class Replay:
    """A pool that answers every job with the same arrays instead of running ngspice."""

    def __init__(self, arrays):
        self.arrays = arrays

    def map(self, function, jobs):
        return [spice.Result(job.label, self.arrays, "") for job in jobs]


@pytest.mark.parametrize("first, second", [(0.05, 0.03), (0.03, 0.05)])
def test_worst_line_is_named(first, second):
    fields = {"models": "", "temp": "25", "circuit": "", "sources": "", "nodes": ("A", "Y"), "currents": {"Y": "Y"}}
    view = check.View("stage", "stage A-Y", TT, ("A", "Y"), None, [GRID, GRID], {"Y": bowl}, fields=fields)
    lines = check.lines_of(view.nets, TT)
    planted_shares = {1: first, 5: second}
    arrays = {}
    for number, line in enumerate(lines):
        x = check.sample(line, view.grids, identity)
        arrays[f"line{number}.raw"] = {"i(b_y)": missed(line, x, planted_shares.get(number, 0.0))}

    outcome, = check.check_views([(("hd", "tt", "cell"), view)], "test", Replay(arrays))
    worst = 1 if first > second else 5
    assert outcome.derivative == pytest.approx(max(first, second), rel=1e-6)
    assert outcome.worst_line == f"I(Y) {lines[worst].name}"
    assert outcome.jumps == pytest.approx([0.0] * 3, abs=1e-9)


# CHARGES

CHARGE_GRID = charge_axis(TT, 25)


def curled(residual):
    """Charge 0.3 a - 0.2 b + 0.1 a^2 + 0.05 b^2 fC and its field with a curl whose residual against it is residual.

    The curl (b - c, c - a) about the grid's centre c integrates to intervals orthogonal to
    those of the charge, so the residual is e |curl| / sqrt(|charge|^2 + e^2 |curl|^2).
    """
    a, b = np.meshgrid(CHARGE_GRID, CHARGE_GRID, indexing="ij")
    charge = 1e-15 * (0.3 * a - 0.2 * b + 0.1 * a**2 + 0.05 * b**2)
    centre = (CHARGE_GRID[0] + CHARGE_GRID[-1]) / 2
    step = np.diff(CHARGE_GRID)
    exact = np.concatenate([np.diff(charge, axis=0).ravel(), np.diff(charge, axis=1).ravel()])
    curl = np.concatenate([(step[:, None] * (b[:-1] - centre)).ravel(), (step[None, :] * (centre - a[:, :-1])).ravel()])
    e = residual * np.linalg.norm(exact) / (np.linalg.norm(curl) * math.sqrt(1 - residual**2))
    slopes = [1e-15 * (0.3 + 0.2 * a) + e * (b - centre), 1e-15 * (-0.2 + 0.1 * b) + e * (centre - a)]
    return charge, slopes


def test_exact_charge_of_a_conserved_field_has_no_residual():
    charge, slopes = curled(0.0)
    assert conservation([CHARGE_GRID, CHARGE_GRID], charge, slopes) < 1e-12


@pytest.mark.parametrize("share, fails", [(1.1, True), (0.9, False)])
def test_residual_limit(share, fails):
    charge, slopes = curled(share * check.RESIDUAL_LIMIT)
    residual = conservation([CHARGE_GRID, CHARGE_GRID], charge, slopes)
    assert residual == pytest.approx(share * check.RESIDUAL_LIMIT, rel=1e-6)
    assert bool(check.Outcome("hd", "tt", "cell", "table", [0.0] * 3, 0.0, residual=residual).failures) is fails


@pytest.mark.parametrize("first, second", [(0.02, 0.005), (0.005, 0.02)])
def test_worst_residual_over_nets(first, second):
    fields = {net: curled(residual) for net, residual in (("A", first), ("Y", second))}
    view = check.View("stage", "stage A-Y", TT, ("A", "Y"), None, [GRID, GRID], {}, charge_grids=[CHARGE_GRID] * 2,
                      charge={net: charge for net, (charge, _) in fields.items()},
                      slopes={net: slopes for net, (_, slopes) in fields.items()})
    assert check.conservation(view) == pytest.approx(max(first, second), rel=1e-6)


def stage_charges(a, b, nu=(0, 0)):
    """Output and Miller charges of a stage in fC, cubic in (v_in, v_out), or their derivatives nu."""
    output = {(0, 0): 0.3 * a + 0.8 * b + 0.05 * a * b + 0.1 * a**3 - 0.07 * b**3,
              (1, 0): 0.3 + 0.05 * b + 0.3 * a**2, (0, 1): 0.8 + 0.05 * a - 0.21 * b**2}
    miller = {(0, 0): 0.5 * a - 0.3 * b + 0.04 * a**2 * b + 0.06 * a**3,
              (1, 0): 0.5 + 0.08 * a * b + 0.18 * a**2, (0, 1): -0.3 + 0.04 * a**2}
    return 1e-15 * output[nu], 1e-15 * miller[nu]


@pytest.mark.parametrize("share, fails", [(0.021, True), (0.019, False)])
def test_between_points_limit(share, fails):
    arc = stage.Arc("A", "Y")
    a, b = np.meshgrid(CHARGE_GRID, CHARGE_GRID, indexing="ij")
    grids, rails = [CHARGE_GRID, CHARGE_GRID], (0.0, VDD)
    output, miller = stage_charges(a, b)
    model = stage.ChargeModel(charge_interpolant(grids, output, rails), charge_interpolant(grids, miller, rails))
    capacitance = {pin: {} for pin in ("Y", "A")}
    for exc, nu in (("A", (1, 0)), ("Y", (0, 1))):
        capacitance["Y"][exc], capacitance["A"][exc] = stage_charges(a, b, nu)

    points = centre_sample_2d(CHARGE_GRID, CHARGE_GRID, 64, 3)
    simulated = {pin: {} for pin in ("Y", "A")}
    for exc, nu in (("A", (1, 0)), ("Y", (0, 1))):
        for pin, values in zip(("Y", "A"), stage_charges(points[:, 0], points[:, 1], nu)):
            simulated[pin][exc] = values + share * np.ptp(capacitance[pin][exc])

    worst, _ = stage.between_points(capacitance, arc, model, points, simulated)
    assert max(worst.values()) == pytest.approx(share, rel=1e-6)
    assert (max(worst.values()) > check.BETWEEN_LIMIT) is fails


def ramp_runs(capacitances, misses, count=3000):
    """Runs of v_y up and then down over the box, each pin's current that of a capacitance missed by a share."""
    time = np.linspace(0.0, check.RAMP_TIME, count + 1)
    runs = {}
    for name, sense in (("up.raw", 1.0), ("down.raw", -1.0)):
        volts = LOW + (HIGH - LOW) * time / check.RAMP_TIME
        arrays = {"time": time, "v(y)": volts if sense > 0 else volts[::-1]}
        for (net, capacitance), miss in zip(capacitances.items(), misses):
            arrays[f"i(v_{net.lower()})"] = np.full_like(time, -(1 + miss) * capacitance * sense * (HIGH - LOW)
                                                         / check.RAMP_TIME)
        runs[name] = arrays
    return runs


@pytest.mark.parametrize("first, second", [(0.03, 0.01), (0.01, 0.03)])
def test_worst_ramp_over_nets(first, second):
    capacitances = {"A": 2e-15, "Y": 5e-15}
    view = check.View("stage", "stage A-Y", TT, ("A", "Y"), None, [GRID, GRID], {},
                      charges={net: (lambda points, c=c: c * points[:, 1]) for net, c in capacitances.items()},
                      fields={"nodes": ("A", "Y")})
    line = check.Line("ramp of Y", (0.9, 0.0), (0.0, 1.0), LOW, HIGH)
    result = spice.Result("ramp", ramp_runs(capacitances, (first, second)), "")
    assert check.ramp_error(view, line, result) == pytest.approx(max(first, second), rel=1e-3)


def rc_ramp():
    """ngspice's ramp of 1 pF beside 1 kohm from n1 to ground, as volts and recovered charge."""
    fields = {"models": "", "temp": "25", "circuit": "r1 n1 0 1k\nc1 n1 0 1p", "sources": "", "nodes": ("n1",)}
    view = check.View("stage", "rc", TT, ("n1",), None, [GRID], {}, fields=fields)
    line = check.Line("ramp of n1", (0.0,), (1.0,), LOW, HIGH)
    up, down = check.ramp_runs(spice.run(check.ramp_job(view, line, "rc")))
    return check.ramp_charge((up["time"], up["v(n1)"], up["i(v_n1)"]), (down["v(n1)"], down["i(v_n1)"]), LOW, HIGH)


@pytest.mark.ngspice
def test_ramp_charge_into_a_capacitor_is_positive():
    _, charge = rc_ramp()
    assert np.all(charge[1:] > 0.0)


@pytest.mark.ngspice
def test_ramp_slope_is_the_capacitance():
    volts, charge = rc_ramp()
    slope = np.diff(charge) / np.diff(volts)
    assert np.abs(slope / 1e-12 - 1).max() < 1e-3


# SWEEPS IN NGSPICE

def inverter():
    built = ROOT / "build" / "extracted" / "hd" / f"{INVERTER}.spice"
    if built.exists():
        return parse(built.read_text(), INVERTER)
    return extract.extract(kits.kit("sky130hd"), [INVERTER])[INVERTER]


def renamed(netlist, old, new):
    def net(name):
        return new if name == old else name

    devices = [dataclasses.replace(d, drain=net(d.drain), gate=net(d.gate), source=net(d.source))
               for d in netlist.devices]
    return dataclasses.replace(netlist, ports=[net(p) for p in netlist.ports], devices=devices, capacitors=[])


# An output named X once met the sweep's own node x, as ngspice's names ignore case
@pytest.mark.magic
@pytest.mark.ngspice
@pytest.mark.parametrize("output", ["Y", "X"])
def test_line_sweep_has_the_table_sign(output):
    netlist, arc = renamed(inverter(), "Y", output), stage.Arc("A", output)
    grid = axis(TT, 7)
    table = stage.Table(arc, grid, grid, np.zeros((7, 7)), {}, None, None)
    view = check.stage_view(netlist, table, TT, "inv_2")
    line = check.Line("along Y, A at VDD / 2", (grid[3], 0.0), (0.0, 1.0), grid[0], grid[-1])

    swept, tabulated = spice.run_all([check.line_job(view, [line], [grid], "inv_2"),
                                      stage.dc_job(netlist, arc, TT, 7, "inv_2")])
    currents, = check.line_currents(swept, view, [line], [grid])
    _, _, reference = stage.unpack_dc(tabulated.arrays["dc.raw"], arc, 7, "inv_2")
    assert np.ptp(np.sign(reference[3])) == 2
    np.testing.assert_allclose(currents[output], reference[3], rtol=1e-6, atol=1e-15)


def test_junction_current_is_the_kit_device_less_its_core():
    view = check.View("junction", "junction X0 drain", TT, ("end",), None, [GRID], {},
                      fields={"currents": {"end": "n1"}, "subtract": {"end": "i(e_copy)"}})
    line = check.Line("along end", (0.0,), (1.0,), LOW, HIGH)
    arrays = {"i(b_n1)": np.array([3e-6, 2e-12, -1e-12]), "i(e_copy)": np.array([1e-6, 1e-12, -1e-12])}
    currents, = check.line_currents(spice.Result("line", {"line0.raw": arrays}, ""), view, [line], [np.zeros(3)])
    np.testing.assert_allclose(currents["end"], [2e-6, 1e-12, 0.0])
    del arrays["i(e_copy)"]
    with pytest.raises(check.CheckError, match="gave no i\\(e_copy\\)"):
        check.line_currents(spice.Result("line", {"line0.raw": arrays}, ""), view, [line], [np.zeros(3)])


@pytest.mark.parametrize("span, expected", [(2e-12, 2e-12), (5e-13, 1e-12)])
def test_range_is_no_smaller_than_the_decks_resolve(span, expected):
    # One volt per step: a derivative of order one resolves CURRENT_RESOLUTION amperes per volt
    assert check.resolved(span, 0, 1e-3) == pytest.approx(max(span, check.CURRENT_RESOLUTION))
    assert check.resolved(span, 1, 1e-3) == pytest.approx(expected)


# ROTATED TABLES

def cubic(g, a, b):
    """A cubic of node volts with its gradient and Hessian."""
    value = (0.3 + 0.7 * a - 0.2 * b + 0.05 * g * a * b + 0.11 * a**3 - 0.04 * b**2 * g + 0.02 * g**2 * a
             + 0.06 * a * b**2)
    gradient = np.stack([0.05 * a * b - 0.04 * b**2 + 0.04 * g * a,
                         0.7 + 0.05 * g * b + 0.33 * a**2 + 0.02 * g**2 + 0.06 * b**2,
                         -0.2 + 0.05 * g * a - 0.08 * b * g + 0.12 * a * b], axis=-1)
    hessian = np.array([[0.04 * a, 0.05 * b + 0.04 * g, 0.05 * a - 0.08 * b],
                        [0.05 * b + 0.04 * g, 0.66 * a, 0.05 * g + 0.12 * b],
                        [0.05 * a - 0.08 * b, 0.05 * g + 0.12 * b, -0.08 * g + 0.12 * a]])
    return value, gradient, np.moveaxis(hessian, -1, 0)


ANTI_DIAGONALS = [line for line in check.lines_of(("G", "n1", "n2"), TT) if "VDD -" in line.name]


@pytest.mark.parametrize("line", ANTI_DIAGONALS, ids=lambda line: line.name)
def test_directional_derivatives_of_a_rotated_table(line):
    # The core's coordinates on grids that end at the box, so that the line reaches a last interval
    pair = cores.PAIR
    grids = [charge_axis(TT, 13), difference_axis(TT, 25), charge_axis(TT, 13)]
    values, _, _ = cubic(*np.moveaxis(to_nodes(grid_points(grids), pair), -1, 0))
    spline = interpolant(grids, values)

    direction = np.asarray(line.direction)
    along = to_table(direction, pair) - to_table(np.zeros(3), pair)
    moving = [k for k in range(3) if along[k]]

    # Off every grid line the line crosses, and the last point in the last interval of one coordinate
    x = np.array([0.17, 1.0, 2.21])
    points = to_table(line.points(x), pair)
    assert all(np.abs(points[:, None, k] - grids[k][None, :]).min() > 5e-3 for k in moving)
    assert any(points[-1, k] > grids[k][-2] or points[-1, k] < grids[k][1] for k in moving)

    _, gradient, hessian = cubic(*line.points(x).T)
    np.testing.assert_allclose(check.directional(spline, points, along, 1), gradient @ direction, rtol=1e-9)
    np.testing.assert_allclose(check.directional(spline, points, along, 2),
                               np.einsum("i,pij,j->p", direction, hessian, direction), rtol=1e-8, atol=1e-10)


# INPUTS

def test_missing_table_file_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("")
    with pytest.raises(stage.TableError, match="no table file"):
        check.views_of(tmp_path / "cell__tt.json", netlist, TT, "cell")


def test_garbled_table_file_fails(tmp_path):
    netlist, table = tmp_path / "cell.spice", tmp_path / "cell__tt.json"
    netlist.write_text("")
    table.write_text('{"stages": [{"pin": "Y"}]}')
    with pytest.raises(stage.TableError, match="malformed"):
        check.views_of(table, netlist, TT, "cell")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(check.CheckError, match="no extracted netlist"):
        check.views_of(tmp_path / "cell__tt.json", tmp_path / "cell.spice", TT, "cell")


@pytest.mark.parametrize("grid, value, message", [
    (np.array([-0.45, 0.0, 0.9, 0.45, 1.8]), 0.0, "grid 2 is not increasing"),
    (np.linspace(-0.45, 2.25, 5), np.nan, "NaN or infinite"),
])
def test_garbled_tables_fail(grid, value, message):
    values = np.zeros((5, 5))
    values[2, 3] = value
    with pytest.raises(check.CheckError, match=message):
        check.validate("cell", [np.linspace(-0.45, 2.25, 5), grid], [values])


# PENDING LIST

FAILURES = {("hd", "tt_025C_1v80", "sky130_fd_sc_hd__inv_2"): ["stage A-Y: I jumps by 2e-06 of its range"]}


@pytest.mark.parametrize("pending, found", [
    ("", "ciwave:check:sky130_fd_sc_hd__inv_2/tt_025C_1v80 fails and is not in signoff/pending"),
    ("ciwave:check:sky130_fd_sc_hd__inv_2/tt_025C_1v80 jump\n"
     "ciwave:check:sky130_fd_sc_hd__nand3_1/tt_025C_1v80 ramp",
     "ciwave:check:sky130_fd_sc_hd__nand3_1/tt_025C_1v80 is in signoff/pending but its tables pass"),
    ("ciwave:check:sky130_fd_sc_hd__inv_2/tt_025C_1v80 jump of 2e-06", None),
])
def test_judge(pending, found):
    problems = check.judge(FAILURES, pending)
    if found is None:
        assert problems == []
    else:
        assert len(problems) == 1 and problems[0].startswith(found)


# LIBERTY WITHOUT FAILING CELLS

@pytest.mark.parametrize("failing", ["inv_2", "nand3_1"])
def test_a_failing_cell_is_taken_out_of_its_liberty(tmp_path, failing):
    # Copies of what `ciwave build` wrote; the other cell must stay in
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    for folder in ("nldm/hd", "csm/hd", "csm/cores", "timings.json"):
        source = ROOT / "build" / folder
        if not source.exists():
            pytest.fail(f"{source} is missing: run `ciwave build` first")
        copy = shutil.copytree if source.is_dir() else shutil.copy
        (tmp_path / "build" / folder).parent.mkdir(parents=True, exist_ok=True)
        copy(source, tmp_path / "build" / folder)
    failed = f"sky130_fd_sc_hd__{failing}"
    check.keep_out(tmp_path, "build", {("hd", "tt_025C_1v80", failed): ["core X: ramp charge misses"]}, log=print)
    text = (tmp_path / "build" / "lib" / "ciwave_sky130_fd_sc_hd__tt_025C_1v80.lib").read_text()
    kept = "nand3_1" if failing == "inv_2" else "inv_2"
    assert f'cell ("{failed}")' not in text and f'cell ("sky130_fd_sc_hd__{kept}")' in text
    summary = (tmp_path / "build" / "summary.md").read_text()
    assert f"| {failed} | left out: table check: core X: ramp charge misses |" in summary
    assert f"| sky130_fd_sc_hd__{kept} | in Liberty |" in summary


def test_judge_of_tables_without_liberty():
    misses = {("hd", "ss_n40C_1v44", "sky130_fd_sc_hd__nand3_1"): ["core X: held-out current misses"]}
    assert check.judge(misses, "ciwave:tables:sky130_fd_sc_hd__nand3_1/ss_n40C_1v44 0.6%", "ciwave:tables:") == []
    problems = check.judge(misses, "ciwave:check:sky130_fd_sc_hd__nand3_1/ss_n40C_1v44 0.6%", "ciwave:tables:")
    assert problems == ["ciwave:tables:sky130_fd_sc_hd__nand3_1/ss_n40C_1v44 fails and is not in signoff/pending: "
                        "core X: held-out current misses"]


def test_ramp_runs_that_differ_fail():
    runs = ramp_runs({"A": 2e-15}, (0.0,))
    del runs["down.raw"]["i(v_a)"]
    with pytest.raises(check.CheckError, match="the ramp's two runs gave vectors"):
        check.ramp_runs(spice.Result("ramp", runs, ""))


def test_ramp_short_of_its_end_fails():
    time = np.linspace(0.0, check.RAMP_TIME, 11)
    volts = np.linspace(LOW, HIGH, 11)
    current = np.full(11, -1e-6)
    check.ramp_charge((time, volts, current), (volts[::-1], -current), LOW, HIGH)
    with pytest.raises(check.CheckError, match="does not run"):
        check.ramp_charge((time, 0.9 * volts, current), (volts[::-1], -current), LOW, HIGH)
