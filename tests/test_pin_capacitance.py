import dataclasses
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import LibertyParserError, parse_liberty

from ciwave import devices, kits, liberty, logic, nldm, spice
from ciwave.netlist import parse
from ciwave.tables.stage import Arc

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build"
CORNER = "tt_025C_1v80"
RAMP = 1e-9

# Each net's time constant comes from one AC point at this frequency. gmin's 1e-12 S holds a net's resistance
# under 1 Tohm, so the frequency lies far below the pole of any net.
FREQUENCY = 1.0

# Agreement with the Liberty, and the volts by which a free net may miss its operating point at the end of the run
LIMIT = 0.02
SETTLED = 1e-4


class PinChargeError(Exception):
    pass


@dataclasses.dataclass
class Figure:
    side: tuple
    rising: float
    falling: float


# LIBERTY

def text(value):
    return str(getattr(value, "value", value))


def liberty_pins(path, cell):
    """Direction and capacitance in farads of every pin of a cell in a Liberty file that ciwave wrote."""
    if not path.exists():
        raise PinChargeError(f"{path} is missing: run `ciwave build` first")
    try:
        library = parse_liberty(path.read_text())
    except LibertyParserError as error:
        raise PinChargeError(f"{path}: cannot parse ({getattr(error, 'e', error)!r})") from None
    groups = [group for group in library.get_groups("cell") if text(group.args[0]) == cell]
    if not groups:
        raise PinChargeError(f"{path} has no cell {cell}: run `ciwave build` for it")
    if len(groups) > 1:
        raise PinChargeError(f"{path} gives cell {cell} {len(groups)} times")
    units = library.get_attributes("capacitive_load_unit")
    if len(units) != 1 or len(units[0]) != 2:
        raise PinChargeError(f"{path}: capacitive_load_unit {units} is not one number and unit")
    scale = float(text(units[0][0])) * liberty.unit_scale(text(units[0][1]), "f")

    pins = {}
    for pin in groups[0].get_groups("pin"):
        name = text(pin.args[0])
        direction = "".join(text(value) for value in pin.get_attributes("direction"))
        found = pin.get_attributes("capacitance")
        if direction == "input" and len(found) != 1:
            raise PinChargeError(f"{path}: input {name} of {cell} has {len(found)} capacitance attributes")
        pins[name] = (direction, float(text(found[0])) * scale if found else None)
    return pins


# DECK

def pin_charge_job(netlist, corner, pin, output, side, rising):
    """ngspice's transient of the extracted cell with an ideal ramp on pin, the side pins held and the output free,
    and the names of the free nets.

    The run settles for nldm.SETTLE_TIME_CONSTANTS of the slowest time constant of any free net, taken from AC
    points at the operating points before and after the swing. At its end each free net is read against its
    operating point after the swing.
    """
    start, end = (0.0, corner.vdd) if rising else (corner.vdd, 0.0)
    held = devices.levels(netlist, Arc(pin, output, tuple(side)), corner, start)
    del held[pin]
    inner = [net for net in netlist.nets if net not in netlist.ports]
    nodes = [output] + [f"inner_{k}" for k in range(len(inner))]

    # Inner nets become ports, for the AC probes to reach
    exposed = dataclasses.replace(netlist, ports=netlist.ports + inner)

    # Time constants at both levels, and the operating point after the swing
    source = f"v_{pin.lower()}"
    lines = []
    for level in (start, end):
        lines.append(f"alter {source} dc = {level:.9g}")
        if level == end:
            lines += ["op"] + [f"let final[{j}] = v({node})" for j, node in enumerate(nodes)] + ["destroy all"]
        for node in nodes:
            lines += [f"alter i_{other} ac = {int(other == node)}" for other in nodes]
            lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                      f"let tau[k] = -imag(v({node})) / (2 * pi * {FREQUENCY:g} * real(v({node})))",
                      "let k = k + 1", "destroy all"]
    lines.append(f"alter {source} dc = {start:.9g}")
    last = [f"let last[{j}] = v({node})[length(time) - 1]" for j, node in enumerate(nodes)]

    states = "".join(f"_{name}{level}" for name, level in side)
    label = f"{netlist.name} {pin}{states} {'rising' if rising else 'falling'} pin charge"
    deck = spice.template("pin_charge.sp").substitute(
        title=label, models=kits.fet_models(corner.process), temp=f"{corner.temp:g}", cell=exposed.text(),
        name=netlist.name, ports=" ".join(netlist.ports + nodes[1:]),
        sources="\n".join(f"v_{name.lower()} {name} 0 {volts:.9g}" for name, volts in held.items()),
        probes="\n".join(f"i_{node} 0 {node} dc 0 ac 0" for node in nodes),
        source=source, input=pin, start=f"{start:.9g}", end=f"{end:.9g}", ramp=f"{RAMP:g}",
        probe_count=2 * len(nodes), net_count=len(nodes), time_constants="\n".join(lines),
        count=f"{nldm.SETTLE_TIME_CONSTANTS:g}", last="\n".join(last))
    return spice.Job(label, deck, ("pin_charge.raw", "settled.raw")), [output] + inner


def vector(arrays, file, name, size, label):
    found = arrays.get(name)
    if found is None or found.size != size or not np.all(np.isfinite(found)):
        raise PinChargeError(f"{label}: {file} holds no {name} of {size} finite values, so a meas or let line "
                             "of the deck gave nothing")
    return np.real(found).astype(float)


def read_pin_charge(result, swing, nets):
    """Charge into the pin over the whole run, divided by the swing."""
    files = {}
    for file in ("pin_charge.raw", "settled.raw"):
        if file not in result.arrays:
            raise PinChargeError(f"{result.label}: ngspice wrote no {file}")
        files[file] = result.arrays[file]
    charge = vector(files["pin_charge.raw"], "pin_charge.raw", "charge", 1, result.label)[0]
    settle = vector(files["pin_charge.raw"], "pin_charge.raw", "settle", 1, result.label)[0]
    final = vector(files["settled.raw"], "settled.raw", "final", len(nets), result.label)
    last = vector(files["settled.raw"], "settled.raw", "last", len(nets), result.label)

    worst = int(np.argmax(np.abs(last - final)))
    if not abs(last[worst] - final[worst]) <= SETTLED:
        raise PinChargeError(f"{result.label}: {nets[worst]} ends at {last[worst]:.6g} V after the {settle:.3g} s "
                             f"settle span, against {final[worst]:.6g} V at its operating point")

    # The source's current flows out of the pin
    return -charge / swing


def greatest(figures):
    """The greatest rising and the greatest falling capacitance over the side states, each on its own."""
    return max(figure.rising for figure in figures), max(figure.falling for figure in figures)


def agrees(measured, written):
    return abs(measured / written - 1) <= LIMIT


def pin_figures(library, short, pin, built=BUILT):
    """The Liberty's capacitance of pin and ngspice's capacitance of it, rising and falling, at every side state."""
    specification = kits.read_specification(ROOT / "signoff" / f"{library}.limits.toml")
    corner = specification.corner(CORNER)
    cell = f"{specification.kit.library}__{short}"
    pins = liberty_pins(built / "lib" / f"ciwave_{specification.kit.library}__{CORNER}.lib", cell)
    if pins.get(pin, ("", None))[0] != "input":
        raise PinChargeError(f"{cell}: the Liberty has no input {pin}")
    extracted = built / "extracted" / library / f"{cell}.spice"
    if not extracted.exists():
        raise PinChargeError(f"{extracted} is missing: run `ciwave build` first")
    netlist = parse(extracted.read_text(), cell)

    # Side states from the DC truth table, as the build takes them
    inputs = sorted(name for name, (direction, _) in pins.items() if direction == "input")
    outputs = [name for name, (direction, _) in pins.items() if direction == "output"]
    if len(outputs) != 1:
        raise PinChargeError(f"{cell}: the Liberty gives {len(outputs)} outputs, against the one this check drives")
    output = outputs[0]
    table = logic.truth_table(netlist, corner, inputs, output, f"{cell} {CORNER}")
    sides = logic.arcs(inputs, table)[pin][1]

    cases = [(side, rising) for side in sides for rising in (True, False)]
    jobs = [pin_charge_job(netlist, corner, pin, output, side, rising) for side, rising in cases]
    results = spice.run_all([job for job, _ in jobs])
    found = {}
    for (side, rising), (_, nets), result in zip(cases, jobs, results):
        found[side, rising] = read_pin_charge(result, corner.vdd if rising else -corner.vdd, nets)
    figures = [Figure(side, found[side, True], found[side, False]) for side in sides]
    return pins[pin][1], figures


# READER

NETS = ["Y", "a_193_47#"]


def files(charge=-4.5e-15, settle=2e-10, final=(0.0, 0.0), last=(1e-7, 2e-7)):
    return {"pin_charge.raw": {"charge": np.array([charge]), "settle": np.array([settle])},
            "settled.raw": {"final": np.array(final), "last": np.array(last)}}


def result(arrays):
    return spice.Result("cell A rising pin charge", arrays, "")


def test_figures_from_the_raw_files():
    assert read_pin_charge(result(files()), 1.8, NETS) == pytest.approx(2.5e-15)
    assert read_pin_charge(result(files(charge=4.5e-15)), -1.8, NETS) == pytest.approx(2.5e-15)


@pytest.mark.parametrize("file", ["pin_charge.raw", "settled.raw"])
def test_missing_raw_file_fails(file):
    arrays = files()
    del arrays[file]
    with pytest.raises(PinChargeError, match=f"wrote no {file}"):
        read_pin_charge(result(arrays), 1.8, NETS)


@pytest.mark.parametrize("file, name", [("pin_charge.raw", "charge"), ("pin_charge.raw", "settle"),
                                        ("settled.raw", "final"), ("settled.raw", "last")])
def test_missing_measure_fails(file, name):
    arrays = files()
    del arrays[file][name]
    with pytest.raises(PinChargeError, match=f"{file} holds no {name}"):
        read_pin_charge(result(arrays), 1.8, NETS)
    arrays[file][name] = np.array([np.nan] * len(files()[file][name]))
    with pytest.raises(PinChargeError, match=f"{file} holds no {name}"):
        read_pin_charge(result(arrays), 1.8, NETS)
    arrays[file][name] = np.zeros(len(files()[file][name]) + 1)
    with pytest.raises(PinChargeError, match=f"{file} holds no {name}"):
        read_pin_charge(result(arrays), 1.8, NETS)


def test_net_short_of_its_operating_point_fails():
    read_pin_charge(result(files(final=(0.0, 0.5), last=(0.0, 0.5 + 0.99 * SETTLED))), 1.8, NETS)
    with pytest.raises(PinChargeError, match="a_193_47# ends at"):
        read_pin_charge(result(files(final=(0.0, 0.5), last=(0.0, 0.5 - 1.01 * SETTLED))), 1.8, NETS)

    # The worst of two unsettled nets is named, in both orders
    with pytest.raises(PinChargeError, match="Y ends at"):
        read_pin_charge(result(files(final=(1.8, 0.5), last=(1.8 - 3 * SETTLED, 0.5 + 2 * SETTLED))), 1.8, NETS)
    with pytest.raises(PinChargeError, match="a_193_47# ends at"):
        read_pin_charge(result(files(final=(1.8, 0.5), last=(1.8 - 2 * SETTLED, 0.5 + 3 * SETTLED))), 1.8, NETS)


def test_greatest_over_side_states_in_both_orders():
    first = Figure((("A1", 0), ("A2", 0)), 2.0e-15, 2.2e-15)
    second = Figure((("A1", 1), ("A2", 0)), 2.1e-15, 1.9e-15)
    assert greatest([first, second]) == (2.1e-15, 2.2e-15)
    assert greatest([second, first]) == (2.1e-15, 2.2e-15)


def test_agreement_just_inside_and_past_the_limit():
    for ratio in (1 - 0.99 * LIMIT, 1 + 0.99 * LIMIT):
        assert agrees(ratio * 2.5e-15, 2.5e-15)
    for ratio in (1 - 1.01 * LIMIT, 1 + 1.01 * LIMIT):
        assert not agrees(ratio * 2.5e-15, 2.5e-15)


def test_missing_build_or_cell_fails(tmp_path):
    with pytest.raises(PinChargeError, match="is missing: run `ciwave build` first"):
        pin_figures("hd", "nand3_1", "A", tmp_path)
    (tmp_path / "lib").mkdir()
    source = BUILT / "lib" / f"ciwave_sky130_fd_sc_hd__{CORNER}.lib"
    if not source.exists():
        pytest.fail(f"{source} is missing: run `ciwave build` first")
    (tmp_path / "lib" / source.name).write_text(source.read_text())
    with pytest.raises(PinChargeError, match="has no cell sky130_fd_sc_hd__nocell"):
        pin_figures("hd", "nocell", "A", tmp_path)
    with pytest.raises(PinChargeError, match="extracted/hd/sky130_fd_sc_hd__nand3_1.spice is missing"):
        pin_figures("hd", "nand3_1", "A", tmp_path)


def test_garbled_liberty_fails(tmp_path):
    source = BUILT / "lib" / f"ciwave_sky130_fd_sc_hd__{CORNER}.lib"
    if not source.exists():
        pytest.fail(f"{source} is missing: run `ciwave build` first")
    path = tmp_path / source.name
    path.write_text(source.read_text().replace("capacitance : 0.00", "capacitance : : 0.00", 1))
    with pytest.raises(PinChargeError, match="cannot parse"):
        liberty_pins(path, "sky130_fd_sc_hd__nand3_1")
    path.write_text(source.read_text().replace("rise_capacitance", "capacitance", 1))
    with pytest.raises(PinChargeError, match="has 2 capacitance attributes"):
        liberty_pins(path, "sky130_fd_sc_hd__inv_2")


# AGAINST THE LIBERTY

@pytest.mark.ngspice
@pytest.mark.parametrize("library, short, pin, count", [
    ("hd", "nand3_1", "A", 1),
    ("hd", "a21oi_2", "B1", 3),
    ("hd", "mux2_1", "S", 2),
    ("hdll", "mux2_1", "S", 2),
])
def test_liberty_capacitance_against_transient(library, short, pin, count):
    written, figures = pin_figures(library, short, pin)
    assert len(figures) == count
    rising, falling = greatest(figures)
    assert agrees(rising, written) and agrees(falling, written), (
        f"{short} {pin}: Liberty {written * 1e15:.4f} fF, ngspice {rising * 1e15:.4f} fF rising and "
        f"{falling * 1e15:.4f} fF falling")
