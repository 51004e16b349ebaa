import shutil
from pathlib import Path

import numpy as np
import pytest

from ciwave import build, engine, kits, logic, nldm, spice, stages
from ciwave.netlist import Device, Netlist, parse
from ciwave.tables import stage
from ciwave.tables.grids import centre_sample_2d

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build"
CELL = "sky130_fd_sc_hd__inv_2"
CORNER = "tt_025C_1v80"

# These tests read what `ciwave build` wrote, so `make test` runs them after the build
TRANSIENT = """* pin charge over the swing
{models}
.temp 25
{cell}
x1 {ports} {name}
v_pin {pin} 0 pwl(0 0 100p 0 200p {vdd} 2n {vdd} 2.1n 0 4n 0)
{held}
v_vpwr VPWR 0 {vdd}
v_vpb VPB 0 {vdd}
v_vgnd VGND 0 0
v_vnb VNB 0 0
c_load Y 0 2f
.options reltol=1e-5 abstol=1e-15
.control
tran 0.1p 4n
write pin.raw i(v_pin)
.endc
.end
"""


def swing_charges(netlist, models, pin, held, vdd):
    """Charge into pin over its rising and its falling swing in an ngspice transient of the extracted cell."""
    deck = TRANSIENT.format(models=models, cell=netlist.text(), name=netlist.name, ports=" ".join(netlist.ports),
                            pin=pin, held="\n".join(f"v_{p.lower()} {p} 0 {vdd}" for p in held), vdd=vdd)
    result = spice.run(spice.Job(f"{netlist.name} {pin} pin charge", deck, ("pin.raw",)))
    time = result.arrays["pin.raw"]["time"]
    into_pin = -result.arrays["pin.raw"]["i(v_pin)"]
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (into_pin[1:] + into_pin[:-1]) / 2)])
    rise = np.interp(2e-9, time, charge) - np.interp(50e-12, time, charge)
    fall = np.interp(3.9e-9, time, charge) - np.interp(2e-9, time, charge)
    return rise, fall


def built(path):
    if not path.exists():
        pytest.fail(f"{path} is missing: run `ciwave build` first")
    return path


@pytest.mark.ngspice
def test_pin_capacitance_against_transient():
    _, tables, nets, wiring = stage.read_tables(built(stage.table_path(BUILT, "hd", CELL, CORNER)))
    netlist = parse(built(BUILT / "extracted" / "hd" / f"{CELL}.spice").read_text(), CELL)
    vdd = 1.8
    ours = nldm.pin_capacitance(stage.StageModel(tables[0]), nets, wiring, vdd)

    rise, fall = swing_charges(netlist, f".lib {kits.model_library()} tt", "A", (), vdd)
    assert rise / vdd == pytest.approx(ours, rel=0.01)
    assert -fall / vdd == pytest.approx(ours, rel=0.01)


@pytest.mark.ngspice
def test_function_of_inv_2_from_its_transistors():
    netlist = parse(built(BUILT / "extracted" / "hd" / f"{CELL}.spice").read_text(), CELL)
    corner = kits.read_specification(ROOT / "signoff" / "hd.limits.toml").corner(CORNER)
    table = logic.truth_table(netlist, corner, ["A"], "Y", "inv_2")
    assert logic.minimise(["A"], table) == "(!A)"


def copy_specifications(tmp_path):
    (tmp_path / "signoff").mkdir()
    for name in ("hd.limits.toml", "hdll.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, tmp_path / "signoff" / name)


@pytest.mark.parametrize("library, corner, cell, error", [
    ("nokit", CORNER, "inv_2", kits.KitError),
    ("hd", "nokit_corner", "inv_2", kits.KitError),
    ("hd", CORNER, "nokit_2", kits.KitError),
])
def test_wrong_input_fails_and_writes_nothing(tmp_path, library, corner, cell, error):
    copy_specifications(tmp_path)
    with pytest.raises(error):
        build.run(tmp_path, [library], [corner], [cell])
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("entry, changed, error, message", [
    ('kit = "sky130hd"', 'kit = "nokit"', kits.KitError, "nokit"),
    ('parasitics = "c"', 'parasitics = "rc"', build.BuildError, "C only"),
])
def test_wrong_specification_fails_and_writes_nothing(tmp_path, entry, changed, error, message):
    copy_specifications(tmp_path)
    path = tmp_path / "signoff" / "hd.limits.toml"
    text = path.read_text()
    assert entry in text
    path.write_text(text.replace(entry, changed))
    with pytest.raises(error, match=message):
        build.run(tmp_path, ["hd"], [CORNER], ["inv_2"])
    assert not (tmp_path / "build").exists()


def test_stage_count():
    inverter = Netlist("inv", ["A", "Y", "VPWR", "VGND"], [
        Device("X0", "Y", "A", "VPWR", "VPWR", "p", 1, 0.15, ()),
        Device("X1", "Y", "A", "VGND", "VGND", "n", 1, 0.15, ()),
    ])
    buffer = Netlist("buf", ["A", "X", "VPWR", "VGND"], inverter.devices + [
        Device("X2", "X", "Y", "VPWR", "VPWR", "p", 1, 0.15, ()),
        Device("X3", "X", "Y", "VGND", "VGND", "n", 1, 0.15, ()),
    ])
    assert len(stages.cell_stages(inverter)) == 1
    assert [stage.output for stage in stages.cell_stages(buffer)] == ["Y", "X"]


def test_internal_nodes():
    nand = Netlist("nand2", ["A", "B", "Y", "VPWR", "VGND"], [
        Device("X0", "Y", "A", "VPWR", "VPWR", "p", 1, 0.15, ()),
        Device("X1", "Y", "B", "VPWR", "VPWR", "p", 1, 0.15, ()),
        Device("X2", "Y", "A", "middle", "VGND", "n", 1, 0.15, ()),
        Device("X3", "middle", "B", "VGND", "VGND", "n", 1, 0.15, ()),
    ])
    assert build.internal_nodes(nand) == ["middle"]
    assert len(stages.cell_stages(nand)) == 1


@pytest.mark.ngspice
def test_monotone_input_of_many_corners_gives_a_monotone_output():
    _, tables, nets, wiring = stage.read_tables(built(stage.table_path(BUILT, "hd", CELL, CORNER)))
    times = np.array([[0.0, 40e-12, 90e-12, 110e-12, 125e-12, 160e-12, 300e-12]])
    volts = np.array([[1.8, 1.3, 0.9, 0.75, 0.6, 0.4, 0.0]])
    system = nldm.ArcSystem(stage.StageModel(tables[0]), nets, wiring, tables[0].arc, np.array([2e-15]),
                            times, volts)
    start = engine.operating_point(system, np.array([[0.0]]))
    result = engine.simulate(system, start, 600e-12, breakpoints=times)
    _, rows = result.accepted(0)
    output = rows[:, 0]

    # The Miller charge first pulls the output below its rail, so the test starts at its lowest row
    rising = output[np.argmin(output):np.argmax(output > 0.99 * 1.8) + 1]
    assert len(rising) > 20
    assert np.all(np.diff(rising) >= 0.0)


# A fixed sample of grid-cell centres apart from the one that refines the charge grid
CENTRES = 256
SEED = 20261220


@pytest.mark.ngspice
@pytest.mark.parametrize("library", ["hd", "hdll"])
def test_charge_slopes_follow_ac_between_grid_points(library):
    specification = kits.read_specification(ROOT / "signoff" / f"{library}.limits.toml")
    cell = specification.cell("inv_2")
    corner = specification.corner(CORNER)
    _, tables, _, _ = stage.read_tables(built(stage.table_path(BUILT, library, cell, CORNER)))
    netlist = parse(built(BUILT / "extracted" / library / f"{cell}.spice").read_text(), cell)
    for table in tables:
        points = centre_sample_2d(table.charge_index_1, table.charge_index_2, CENTRES, SEED)
        result = spice.run(stage.ac_points_job(netlist, table.arc, corner, points, f"{cell} {table.arc.name}"))
        simulated = stage.unpack_capacitance(result.arrays["ac.raw"], netlist, table.arc, len(points), cell)
        worst, _ = stage.between_points(table.capacitance, table.arc, stage.StageModel(table), points, simulated)
        assert max(worst.values()) <= stage.BETWEEN_LIMIT, {key: f"{100 * share:.2f}%" for key, share in worst.items()}


# STACKED STAGES

STACKED = "sky130_fd_sc_hd__nand3_1"
def stacked_characteriser(pin, library="hd", cell=STACKED):
    """nand3_1 at tt, the arc from pin, with its netlist and corner."""
    path = built(stage.table_path(BUILT, library, cell, CORNER))
    netlist = parse(built(BUILT / "extracted" / library / f"{cell}.spice").read_text(), cell)
    stacks = build.read_stacks(path, netlist)
    corner = kits.read_specification(ROOT / "signoff" / f"{library}.limits.toml").corner(CORNER)
    arc = next(a for a in stacks if a.input == pin)
    limits = nldm.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
    return nldm.StackCharacteriser(stacks[arc], netlist, arc, corner, limits, pin), netlist, corner


@pytest.mark.ngspice
def test_stacked_pin_capacitance_against_transient():
    characteriser, netlist, corner = stacked_characteriser("C")
    ours = characteriser.pin_capacitance()

    rise, fall = swing_charges(netlist, kits.fet_models("tt"), "C", ("A", "B"), corner.vdd)
    assert rise / corner.vdd == pytest.approx(ours, rel=0.02)
    assert -fall / corner.vdd == pytest.approx(ours, rel=0.02)


@pytest.mark.ngspice
@pytest.mark.parametrize("library", ["hd", "hdll"])
def test_devices_dc_solution_against_ngspice(library):
    # With A low, B and C high hold both stack nodes to ground, so every node conducts,
    # the stack nodes, the output and every channel end
    characteriser, _, corner = stacked_characteriser("A", library, f"sky130_fd_sc_{library}__nand3_1")
    reference = characteriser.start(0.0)
    assert len(characteriser.solved) == 15
    held = characteriser.system(np.zeros(1), np.array([[0.0, 1.0]]), np.zeros((1, 2)))
    guess = np.full((1, len(characteriser.solved)), corner.vdd / 2)
    solution = engine.operating_point(held, guess)[0]
    assert np.abs(solution - reference).max() < 1e-3, dict(zip(characteriser.solved, solution - reference))
