from types import SimpleNamespace

import numpy as np
import pytest

from ciwave import kits, spice
from ciwave.netlist import Device
from ciwave.tables import resistors

TT = kits.Corner("tt_025C_1v80", "tt", 1.8, 25.0)
NFET = Device("X3", "Y", "A", "a_193_47#", "VNB", "sky130_fd_pr__nfet_01v8", 0.65, 0.15,
              (("ad", "0.169"), ("pd", "1.82"), ("as", "0.10725"), ("ps", "0.98"), ("w", "0.65"), ("l", "0.15")))

# The kit device as shipped, and its core at the inner volts that the resistors leave
DROP = """* diffusion resistors against the core
{models}
.temp 25
v_gate g 0 1.8
v_drain d 0 {drain}
v_source s 0 {source}
v_body b 0 0
x1 d g s b {device}
.control
op
write drop.raw i(v_drain)
.endc
.end
"""


def drain_current(device_line, drain, source):
    deck = DROP.format(models=kits.core_models("tt", [NFET.model]), drain=drain, source=source, device=device_line)
    result = spice.run(spice.Job("diffusion resistors", deck, ("drop.raw",)))
    return -float(np.real(result.arrays["drop.raw"]["i(v_drain)"][0]))


@pytest.mark.ngspice
def test_resistors_against_the_drop_across_the_kit_device():
    drain_ohms, source_ohms = resistors.measure([NFET], TT, "test")[NFET.name]
    assert drain_ohms == pytest.approx(125.05, rel=1e-3) and source_ohms == pytest.approx(125.05, rel=1e-3)

    # In the linear region the drop is a sixth of v_ds, so resistors off by a factor of two move the current
    # by 10% or more
    params = " ".join(f"{key}={value}" for key, value in NFET.params)
    kit = drain_current(f"{NFET.model} {params}", 0.05, 0.0)
    geometry = " ".join(f"{key}={value}" for key, value in kits.CORE_GEOMETRY)
    core = drain_current(f"{kits.core_name(NFET.model)} w=0.65 l=0.15 {geometry}", 0.05 - kit * drain_ohms,
                         kit * source_ohms)
    assert core == pytest.approx(kit, rel=2e-3)


def test_garbled_answers_fail():
    answer = ("ciwave-device X3\n        rsh               580.577\n"
              "@m.x3.msky130_fd_pr__nfet_01v8[nrd] = 2.153846e-01\n@m.x3.msky130_fd_pr__nfet_01v8[nrs] = 2.153846e-01\n")
    found = resistors.read(SimpleNamespace(log=answer), [NFET], "test")
    assert found[NFET.name] == pytest.approx((125.05, 125.05), rel=1e-4)
    with pytest.raises(resistors.ResistorError, match="answer for X3 not understood"):
        resistors.read(SimpleNamespace(log=answer.replace("rsh", "rs")), [NFET], "test")
    with pytest.raises(resistors.ResistorError, match="no diffusion resistors for X3"):
        resistors.read(SimpleNamespace(log=""), [NFET], "test")
