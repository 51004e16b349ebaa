import math
from types import SimpleNamespace

import numpy as np
import pytest

from ciwave import kits, spice
from ciwave.netlist import Device
from ciwave.tables import junctions
from ciwave.tables.grids import integrated
from ciwave.tables.stage import FREQUENCY

TT = kits.Corner("tt_025C_1v80", "tt", 1.8, 25.0)
NFET = Device("X2", "a_193_47#", "B", "a_109_47#", "VNB", "sky130_fd_pr__nfet_01v8", 0.65, 0.15,
              (("ad", "0.10725"), ("pd", "0.98"), ("as", "0.08775"), ("ps", "0.92"), ("w", "0.65"), ("l", "0.15")))
PFET = Device("X1", "Y", "A", "VPWR", "VPB", "sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15,
              (("ad", "0.26"), ("pd", "2.52"), ("as", "0.165"), ("ps", "1.33"), ("w", "1"), ("l", "0.15")))

SECOND = """* junction at one point, the kit device less its core
{models}
.temp {temp}
v_rail r 0 {body}
v_kit k 0 dc {volts} ac 1
v_core c 0 dc {volts} ac 1
{kit}
{core}
.control
op
let current = i(v_kit) - i(v_core)
write op.raw current
ac lin 1 {frequency} {frequency}
let capacitance = -imag(i(v_kit) - i(v_core)) / (2 * pi * {frequency})
write ac.raw capacitance
.endc
.end
"""


@pytest.fixture(scope="module")
def tables():
    return junctions.tabulate([NFET, PFET], TT, "test")


@pytest.mark.ngspice
@pytest.mark.parametrize("device, end, forward, reverse", [(NFET, "drain", -0.6, 1.3), (PFET, "source", 2.4, 0.3)],
                         ids=["nfet drain", "pfet source"])
def test_junction_at_a_forward_and_a_reverse_point(tables, device, end, forward, reverse):
    table = tables[device.name, end]
    current = junctions.spline(table.grid, table.current)
    charge = junctions.spline(table.grid, table.charge)
    for volts in (forward, reverse):
        deck = SECOND.format(models=kits.core_models(TT.process, [device.model]), temp=25, body=table.body,
                             volts=volts, frequency=FREQUENCY,
                             kit=junctions.kit_line("xkit", device, end, "k", "r"),
                             core=junctions.core_line("xcore", device, end, "c", "r"))
        result = spice.run(spice.Job(f"junction {device.name} at {volts} V", deck, ("op.raw", "ac.raw")))
        simulated = {name: float(np.real(result.arrays[raw][vector][0]))
                     for raw, name in (("op.raw", "current"), ("ac.raw", "capacitance"))
                     for vector in result.arrays[raw] if name in vector}
        assert current(np.array([[volts]]))[0] == pytest.approx(simulated["current"], rel=1e-3, abs=1e-15)
        assert charge(np.array([[volts]]), nu=(1,))[0] == pytest.approx(simulated["capacitance"], rel=2e-3)

    # Forward conducts into the end for an nfet and out of it for a pfet
    sign = 1.0 if device is NFET else -1.0
    assert sign * current(np.array([[forward]]))[0] > 1e-8
    assert abs(current(np.array([[reverse]]))[0]) < 1e-11


def test_garbled_entries_fail(tables):
    entry = junctions.entry(tables[NFET.name, "drain"])
    assert junctions.read_entry(entry).net == "a_193_47#"
    for key, value in (("end", "gate"), ("charge", [1.0, 2.0]), ("grid", list(reversed(entry["grid"])))):
        with pytest.raises(junctions.JunctionError, match="malformed junction table"):
            junctions.read_entry({**entry, key: value})
    with pytest.raises(junctions.JunctionError, match="malformed junction table"):
        junctions.read_entry({key: value for key, value in entry.items() if key != "current"})


def test_sweep_without_its_vectors_fails():
    grid = junctions.grid(TT.vdd)
    result = SimpleNamespace(arrays={"junction.raw": {"v(end)": grid}})
    with pytest.raises(junctions.JunctionError, match="junction sweep gave no i\\(e_xkit0d\\)"):
        junctions.read_sweep(result, [NFET], TT, "test")
    result = SimpleNamespace(arrays={"junction.raw": {"v(end)": grid[:-1]}})
    with pytest.raises(junctions.JunctionError, match="not on its grid"):
        junctions.read_sweep(result, [NFET], TT, "test")


def test_charge_is_the_integral_of_the_capacitance():
    volts = np.linspace(-1.0, 2.0, 301)
    charge = integrated(volts, 1e-15 / np.sqrt(1 + volts / 1.5), 0.0)
    expected = 1e-15 * 3.0 * (np.sqrt(1 + volts / 1.5) - 1)
    assert np.abs(charge - expected).max() < 1e-6 * 1e-15
    assert math.isclose(charge[np.argmin(np.abs(volts))], 0.0, abs_tol=1e-30)
