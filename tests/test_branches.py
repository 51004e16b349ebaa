from pathlib import Path

import pytest

from ciwave import branches, extract, kits
from ciwave.netlist import Device, Netlist, parse
from ciwave.tables.stage import Arc

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__nand3_1"
VDD = 1.8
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
    return Arc(pin, "Y", tuple((side, 1) for side in "ABC" if side != pin))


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
    stage = {b.name: b for b in branches.stage_branches(nand, Arc("A", "Y", (("B", 1),)), VDD)}
    other = {b.name: b for b in branches.stage_branches(nand, Arc("B", "Y", (("A", 1),)), VDD)}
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
        branches.stage_branches(netlist, Arc("A", "Y", (("B", 1),)), VDD)
