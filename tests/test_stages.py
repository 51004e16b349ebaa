import pytest

from ciwave import branches, build, stages
from ciwave.netlist import Device, Netlist, parse
from ciwave.tables.stage import Arc

VDD = 1.8
NFET = "sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"
PFET = "sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15"

# An inverter A -> n1, a NAND2 on n1 and B -> n2 with stack node mid, an inverter n2 -> Y
CHAIN = """
XP1 n1 A VPWR VPB {p}
XN1 n1 A VGND VNB {n}
XP2 n2 n1 VPWR VPB {p}
XP3 n2 B VPWR VPB {p}
XN2 n2 n1 mid VNB {n}
XN3 mid B VGND VNB {n}
XP4 Y n2 VPWR VPB {p}
XN4 Y n2 VGND VNB {n}
C0 n2 VGND 0.5f
"""

# The mux2_1 topology: a select inverter S -> Sb, a core on A0, A1, S and Sb driving m, an inverter m -> X
MUX = """
XP1 Sb S VPWR VPB {p}
XN1 Sb S VGND VNB {n}
XP2 up0 S VPWR VPB {p}
XP3 m A0 up0 VPB {p}
XP4 up1 Sb VPWR VPB {p}
XP5 m A1 up1 VPB {p}
XN2 m A0 down0 VNB {n}
XN3 down0 Sb VGND VNB {n}
XN4 m A1 down1 VNB {n}
XN5 down1 S VGND VNB {n}
XP6 X m VPWR VPB {p}
XN6 X m VGND VNB {n}
"""


RAILS = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}


def cell(body, ports="A B VGND VNB VPB VPWR Y", name="cell"):
    return parse(f".subckt {name} {ports}\n{body.format(n=NFET, p=PFET)}.ends\n", name)


def chain_cell():
    return cell(CHAIN)


def mux_cell():
    return cell(MUX, "A0 A1 S VGND VNB VPB VPWR X", "mux")


def summary(stage):
    return stage.names, stage.output, stage.inputs, stage.internal


# STAGES AND CHAINS

def test_stages_follow_the_signal():
    found = stages.cell_stages(chain_cell())
    assert [summary(stage) for stage in found] == [
        (("XP1", "XN1"), "n1", ("A",), ()),
        (("XP2", "XP3", "XN2", "XN3"), "n2", ("B", "n1"), ("mid",)),
        (("XP4", "XN4"), "Y", ("n2",), ()),
    ]
    assert [stage.stacked for stage in found] == [False, True, False]


def test_stage_order_does_not_follow_the_device_order():
    lines = CHAIN.strip().splitlines()
    reversed_cell = cell("\n".join(lines[::-1]) + "\n")
    assert [stage.output for stage in stages.cell_stages(reversed_cell)] == ["n1", "n2", "Y"]


def test_chains_and_cones():
    found = stages.cell_stages(chain_cell())
    assert [stage.output for stage in stages.chain(found, "A", "Y")] == ["n1", "n2", "Y"]
    assert [stage.output for stage in stages.chain(found, "B", "Y")] == ["n2", "Y"]
    assert [stage.output for stage in stages.cone(found, found[2])] == ["n1", "n2", "Y"]
    assert [stage.output for stage in stages.cone(found, found[1])] == ["n1", "n2"]
    assert [stage.output for stage in stages.cone(found, found[0])] == ["n1"]


def test_stacked_stage_branches_for_an_arc_from_its_driven_gate():
    found = branches.stage_branches(chain_cell(), Arc("n1", "n2", (("B", 1),)), VDD)
    assert [(b.name, b.channel, b.gate, b.axes, b.fixed) for b in found] == [
        ("XN2", ("n2", "mid"), "n1", ("n1", "n2", "mid"), (("VNB", 0.0),)),
        ("XP3", ("n2", "VPWR"), "B", ("n2",), (("B", 1.8), ("VPB", 1.8), ("VPWR", 1.8))),
        ("XP2", ("n2", "VPWR"), "n1", ("n1", "n2"), (("VPB", 1.8), ("VPWR", 1.8))),
        ("XN3", ("mid", "VGND"), "B", ("mid",), (("B", 1.8), ("VGND", 0.0), ("VNB", 0.0))),
    ]


# SUB-NETLISTS

def test_sub_netlist_ports():
    netlist = chain_cell()
    first, stacked, last = stages.cell_stages(netlist)

    # The driven gate n1 becomes a port and the stack node mid does not
    part = stages.sub_netlist(netlist, stacked.names, "n2")
    assert part.ports == ["B", "VGND", "VNB", "VPB", "VPWR", "n1", "n2"]
    assert [device.name for device in part.devices] == ["XP2", "XP3", "XN2", "XN3"]
    assert part.capacitors == []

    assert stages.sub_netlist(netlist, first.names, "n1").ports == ["A", "VGND", "VNB", "VPB", "VPWR", "n1"]
    assert stages.sub_netlist(netlist, last.names, "Y").ports == ["VGND", "VNB", "VPB", "VPWR", "Y", "n2"]


# LEVELS

def test_stage_arc_drives_the_inverted_select_as_a_complement():
    netlist = mux_cell()
    found = stages.cell_stages(netlist)
    assert [summary(stage)[1:] for stage in found] == [
        ("Sb", ("S",), ()),
        ("m", ("A0", "A1", "S", "Sb"), ("down0", "down1", "up0", "up1")),
        ("X", ("m",), ()),
    ]
    core = found[1]

    levels = stages.side_levels(netlist, found, {"A0": 0, "A1": 1})
    assert levels == RAILS | {"A0": 0, "A1": 1}
    arc, complements = build.stage_arc(netlist, found, stages.chain(found, "S", "X"), core, "S", levels)
    assert arc == Arc("S", "m", (("A0", 0), ("A1", 1)))
    assert complements == (("Sb", "S"),)

    levels = stages.side_levels(netlist, found, {"A1": 1, "S": 0})
    assert levels == RAILS | {"A1": 1, "S": 0, "Sb": 1}
    arc, complements = build.stage_arc(netlist, found, stages.chain(found, "A0", "X"), core, "A0", levels)
    assert arc == Arc("A0", "m", (("A1", 1), ("S", 0), ("Sb", 1)))
    assert complements == ()


def test_side_levels_follow_the_select():
    netlist = mux_cell()
    found = stages.cell_stages(netlist)
    assert stages.side_levels(netlist, found, {"A0": 0, "A1": 1, "S": 0}) == \
        RAILS | {"A0": 0, "A1": 1, "S": 0, "Sb": 1, "m": 1, "X": 0}
    assert stages.side_levels(netlist, found, {"A0": 0, "A1": 1, "S": 1}) == \
        RAILS | {"A0": 0, "A1": 1, "S": 1, "Sb": 0, "m": 0, "X": 1}


def test_side_levels_of_a_gate_tied_to_a_rail():
    netlist = Netlist("tie", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], [
        Device("X0", "t", "VGND", "VPWR", "VPB", "sky130_fd_pr__pfet_01v8_hvt", 1, 0.15, ()),
        Device("X1", "t", "VGND", "VGND", "VNB", "sky130_fd_pr__nfet_01v8", 1, 0.15, ()),
        Device("X2", "Y", "t", "VGND", "VNB", "sky130_fd_pr__nfet_01v8", 1, 0.15, ()),
        Device("X3", "Y", "A", "VPWR", "VPB", "sky130_fd_pr__pfet_01v8_hvt", 1, 0.15, ()),
    ])
    assert stages.side_levels(netlist, stages.cell_stages(netlist), {"A": 1})["t"] == 1


def test_settled_level_of_an_inverter():
    netlist = mux_cell()
    inverter = stages.cell_stages(netlist)[0]
    assert stages.settled_level(netlist, inverter, {"S": 0}) == 1
    assert stages.settled_level(netlist, inverter, {"S": 1}) == 0


def test_settled_level_needs_exactly_one_supply():
    netlist = mux_cell()
    core = stages.cell_stages(netlist)[1]
    with pytest.raises(stages.StageError, match="driving m reaches neither supply"):
        stages.settled_level(netlist, core, {"A0": 1, "A1": 1, "S": 0, "Sb": 0})
    with pytest.raises(stages.StageError, match=r"no level for \['Sb'\]"):
        stages.settled_level(netlist, core, {"A0": 1, "A1": 1, "S": 0})

    # A pull-up and a pull-down on separate gates
    ratioed = cell("XP1 Y A VPWR VPB {p}\nXN1 Y B VGND VNB {n}\n")
    stage = stages.cell_stages(ratioed)[0]
    with pytest.raises(stages.StageError, match="driving Y reaches both supplies"):
        stages.settled_level(ratioed, stage, {"A": 0, "B": 1})
    with pytest.raises(stages.StageError, match="driving Y reaches neither supply"):
        stages.settled_level(ratioed, stage, {"A": 1, "B": 0})


# FAILURES

def test_pass_device_without_a_supply_fails():
    netlist = cell("XT p B A VNB {n}\nXP1 Y p VPWR VPB {p}\nXN1 Y p VGND VNB {n}\n")
    with pytest.raises(stages.StageError, match="XT on A, p has no channel path to a supply"):
        stages.cell_stages(netlist)


def test_loop_between_stages_fails():
    netlist = cell("XP1 Q QB VPWR VPB {p}\nXN1 Q QB VGND VNB {n}\n"
                   "XP2 QB Q VPWR VPB {p}\nXN2 QB Q VGND VNB {n}\n", "Q QB VGND VNB VPB VPWR")
    with pytest.raises(stages.StageError, match="a loop between stages through Q -> QB -> Q"):
        stages.cell_stages(netlist)


def test_device_between_supplies_fails():
    netlist = cell("XP1 Y A VPWR VPB {p}\nXN1 Y A VGND VNB {n}\nXD VGND A VGND VNB {n}\n")
    with pytest.raises(stages.StageError, match="XD has both channel ends on supplies"):
        stages.cell_stages(netlist)


def test_chain_from_a_pin_that_misses_the_output_fails():
    found = stages.cell_stages(chain_cell())
    with pytest.raises(stages.StageError, match="no chain of stages from B to n1"):
        stages.chain(found, "B", "n1")


def test_sub_netlist_of_a_missing_device_fails():
    netlist = chain_cell()
    with pytest.raises(stages.StageError, match=r"no devices \['X9'\]"):
        stages.sub_netlist(netlist, ("XN2", "X9"), "n2")
    with pytest.raises(stages.StageError, match="n1 is on no channel of XN2, XN3"):
        stages.sub_netlist(netlist, ("XN2", "XN3"), "n1")


def test_gates_switching_together_without_a_complement_fail():
    # A buffer A -> n1 -> n2 gates the NAND2 beside A itself
    netlist = cell("XP1 n1 A VPWR VPB {p}\nXN1 n1 A VGND VNB {n}\n"
                   "XP2 n2 n1 VPWR VPB {p}\nXN2 n2 n1 VGND VNB {n}\n"
                   "XP3 Y A VPWR VPB {p}\nXP4 Y n2 VPWR VPB {p}\n"
                   "XN3 Y A mid VNB {n}\nXN4 mid n2 VGND VNB {n}\n", "A VGND VNB VPB VPWR Y")
    found = stages.cell_stages(netlist)
    chain = stages.chain(found, "A", "Y")
    assert [stage.output for stage in chain] == ["n1", "n2", "Y"]
    with pytest.raises(build.BuildError, match=r"the gates \['A', 'n2'\] of the stage driving Y switch together"):
        build.stage_arc(netlist, found, chain, chain[-1], "A", {})
