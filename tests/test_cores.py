import numpy as np
import pytest

from ciwave import kits, spice
from ciwave.netlist import Device
from ciwave.tables import cores
from ciwave.tables.grids import grid_points

VDD = 1.8
TT = kits.Corner("tt_025C_1v80", "tt", VDD, 25.0)
FF = kits.Corner("ff_100C_1v95", "ff", 1.95, 100.0)
NFET = cores.CoreKey("sky130_fd_pr__nfet_01v8", 0.65, 0.15)
PFET = cores.CoreKey("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)


def test_key_of_a_device_and_its_body():
    device = Device("X3", "Y", "A", "n1", "VNB", NFET.model, 0.65, 0.15, (("w", "0.65"), ("l", "0.15"), ("nf", "2")))
    assert cores.key_of(device) == cores.CoreKey(NFET.model, 0.65, 0.15, 2)
    assert NFET.name == "sky130_fd_pr__nfet_01v8_w0.65_l0.15_nf1"
    assert (NFET.body(VDD), PFET.body(VDD)) == (0.0, VDD)
    with pytest.raises(cores.CoreError, match="neither an nfet nor a pfet"):
        cores.CoreKey("sky130_fd_pr__res_generic_po", 1.0, 1.0).body(VDD)


def test_grids_have_rail_lines_and_u_graded_next_to_zero():
    g, u, m = cores.grids_of(TT, 49)
    assert len(g) == len(m) == 49 + 2 * cores.PADDING
    assert {0.0, VDD} <= set(np.round(g, 12)) and {0.0, VDD} <= set(np.round(m, 12))
    assert g[cores.PADDING] == pytest.approx(-0.25 * VDD) and g[-1 - cores.PADDING] == pytest.approx(1.25 * VDD)
    step = 3 * VDD / 96
    assert 0.0 in u and u[0] == pytest.approx(-1.5 * VDD - cores.PADDING * step)
    assert np.diff(u).min() == pytest.approx(step / 2**cores.GRADING)
    swept, extra, target = cores.sweep_plan(TT, 49)["dc"]
    assert sorted(np.r_[swept[1], extra]) == pytest.approx(target[1])


def test_table_coordinates_round_trip():
    nodes = np.array([[0.3, 1.7, -0.2], [1.1, 0.1, 0.9]])
    table = cores.to_table(nodes)
    np.testing.assert_allclose(table[:, 1:], [[1.9, 0.75], [-0.8, 0.5]])
    np.testing.assert_allclose(cores.from_table(table), nodes)


def synthetic(grids):
    shape = tuple(len(grid) for grid in grids)
    generator = np.random.default_rng(6)
    return {f"charge {net}": generator.normal(size=shape) for net in cores.NETS}


@pytest.mark.parametrize("key, kind", [(NFET, 1.0), (PFET, -1.0)])
def test_terminal_charges_undo_the_type_and_the_reversed_mode(key, kind):
    grids = [np.array([0.2, 0.9]), np.array([-0.5, 0.0, 0.5]), np.array([0.4, 1.0])]
    values = synthetic(grids)
    overlap = cores.Overlap(np.linspace(-5, 5, 11), np.zeros(11), np.zeros(11), 0.0)
    found = cores.terminal_charges(values, grids, overlap, key, TT)
    u = grid_points(grids)[..., 1]
    reversed_mode = kind * u < 0
    np.testing.assert_allclose(found["charge g"], kind * values["charge g"])
    np.testing.assert_allclose(found["charge d"], kind * np.where(reversed_mode, values["charge s"], values["charge d"]))
    np.testing.assert_allclose(found["charge s"], kind * np.where(reversed_mode, values["charge d"], values["charge s"]))


def test_overlap_charges_are_the_integrals_of_their_capacitances():
    volts = np.linspace(-4.5, 4.5, 901)
    overlap = cores.Overlap(volts, 2e-16 * volts + 1e-17 * volts**2, 3e-16 * volts, 1e-18)
    nodes = np.array([[1.2, 0.2, -0.3]])
    added = overlap.charges(nodes, 0.0)
    assert added["d"][0] == pytest.approx(-(2e-16 * 1.0 + 1e-17 * 1.0))
    assert added["s"][0] == pytest.approx(-3e-16 * 1.5)
    assert added["g"][0] == pytest.approx(2e-16 + 1e-17 + 3e-16 * 1.5 + 1e-18 * 1.2)


def core_of(key):
    grids = cores.grids_of(TT, 7)
    shape = tuple(len(grid) for grid in grids)
    values = np.arange(np.prod(shape), dtype=float).reshape(shape) * 1e-6
    return cores.Core(key, TT.name, VDD, grids, {end: values * (1 + k) for k, end in enumerate(cores.ENDS)},
                      {net: values * 1e-9 * (1 + k) for k, net in enumerate(cores.NETS)}, {"grid": 7, "misses": []})


def test_core_file_round_trip_and_its_faults(tmp_path):
    path = cores.path(tmp_path, TT.name, NFET)
    cores.write(path, core_of(NFET))
    read = cores.read(path, NFET)
    np.testing.assert_array_equal(read.current["s"], core_of(NFET).current["s"])
    assert read.quality == {"grid": 7, "misses": []}

    with pytest.raises(cores.CoreError, match="holds core sky130_fd_pr__nfet_01v8_w0.65_l0.15_nf1, not "
                                              "sky130_fd_pr__pfet_01v8_hvt_w1_l0.15_nf1"):
        cores.read(path, PFET)
    with pytest.raises(cores.CoreError, match="no core table file"):
        cores.read(tmp_path / "missing.json")
    broken = core_of(NFET)
    broken.charge["d"][0, 0, 0] = float("nan")
    cores.write(path, broken)
    with pytest.raises(cores.CoreError, match="malformed core table file"):
        cores.read(path)
    path.write_bytes(b"{")
    with pytest.raises(cores.CoreError, match="malformed core table file"):
        cores.read(path)


@pytest.mark.parametrize("key", [NFET, PFET, cores.CoreKey("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.18)],
                         ids=lambda key: key.name)
@pytest.mark.ngspice
def test_core_has_no_junction(key):
    # At ff both ends 0.78 V forward of the body: the kit device conducts about 0.1 mA, the core gmin's current
    kind = 1.0 if key.body(1.0) == 0.0 else -1.0
    body = key.body(FF.vdd)
    ends = body - kind * 0.78
    transistor = kits.transistor_name(key.model)
    sizes = f"w={key.width:g} l={key.length:g}"
    deck = f"""* core against the kit device
{kits.core_models(FF.process, [key.model])}
.temp {FF.temp:g}
v_end e 0 {ends}
v_core c 0 {ends}
v_body b 0 {body}
xkit e b e b {key.model} {sizes} ad=0.2 as=0.2 pd=2 ps=2
xcore c b c b {kits.core_name(key.model)} {sizes} {" ".join(f"{k}={v}" for k, v in kits.CORE_GEOMETRY)}
.control
op
let kit = i(v_end)
let core = i(v_core)
let capbd = @m.xcore.{transistor}[capbd]
let capbs = @m.xcore.{transistor}[capbs]
write core.raw kit core capbd capbs
.endc
.end
"""
    arrays = spice.run(spice.Job(f"core {key.name}", deck, ("core.raw",))).arrays["core.raw"]
    value = {name: float(np.real(arrays[vector][0])) for name in ("kit", "core", "capbd", "capbs")
             for vector in (name, f"i({name})", f"v({name})") if vector in arrays}
    assert value["capbd"] == 0.0 and value["capbs"] == 0.0
    assert abs(value["kit"]) > 1e-5
    assert abs(value["core"]) < 2 * 1e-12 * 0.78 * 1.01
