import dataclasses
import itertools
from pathlib import Path

import numpy as np

import pytest

from ciwave import extract, kits, logic
from ciwave.netlist import SUPPLIES, NetlistError, parse

ROOT = Path(__file__).resolve().parents[1]
MODELS = ROOT / "tests" / "cases" / "logic" / "models.v"
CORNER = "tt_025C_1v80"

# Output pin of each cell. mux2_1 is left out, as its kit model is a UDP that the reader refuses.
OUTPUTS = {"inv_2": "Y", "nand3_1": "Y", "a21oi_2": "Y", "o21ai_2": "Y", "buf_8": "X"}


def table(function, width):
    return {v: int(function(*v)) for v in itertools.product((0, 1), repeat=width)}


def test_functions_of_the_six_cells():
    assert logic.minimise(["A"], table(lambda a: not a, 1)) == "(!A)"
    assert logic.minimise(["A", "B", "C"], table(lambda a, b, c: not (a and b and c), 3)) == "(!A) | (!B) | (!C)"
    assert logic.minimise(["A1", "A2", "B1"], table(lambda a1, a2, b1: not ((a1 and a2) or b1), 3)) \
        == "(!A1&!B1) | (!A2&!B1)"
    assert logic.minimise(["A1", "A2", "B1"], table(lambda a1, a2, b1: not ((a1 or a2) and b1), 3)) \
        == "(!A1&!A2) | (!B1)"
    assert logic.minimise(["A0", "A1", "S"], table(lambda a0, a1, s: a1 if s else a0, 3)) == "(A0&!S) | (A1&S)"
    assert logic.minimise(["A"], table(lambda a: a, 1)) == "(A)"


def test_senses_and_side_states():
    arcs = logic.arcs(["A1", "A2", "B1"], table(lambda a1, a2, b1: not ((a1 and a2) or b1), 3))
    assert arcs["A1"] == ("negative_unate", [(("A2", 1), ("B1", 0))])
    assert arcs["B1"][0] == "negative_unate" and len(arcs["B1"][1]) == 3

    mux = logic.arcs(["A0", "A1", "S"], table(lambda a0, a1, s: a1 if s else a0, 3))
    assert mux["S"] == ("non_unate", [(("A0", 0), ("A1", 1)), (("A0", 1), ("A1", 0))])
    assert mux["A0"][0] == "positive_unate"

    assert logic.arcs(["A", "B"], table(lambda a, b: a, 2)) == {"A": ("positive_unate", [(("B", 0),), (("B", 1),)])}


def test_sense_of_each_side_state():
    mux = logic.side_senses(["A0", "A1", "S"], table(lambda a0, a1, s: a1 if s else a0, 3))
    assert mux["S"] == {(("A0", 0), ("A1", 1)): "positive_unate", (("A0", 1), ("A1", 0)): "negative_unate"}
    assert set(mux["A0"].values()) == {"positive_unate"} and len(mux["A0"]) == 2

    # An xor input changes sense with its side state
    xor = logic.side_senses(["A", "B"], table(lambda a, b: a != b, 2))
    assert xor["A"] == {(("B", 0),): "positive_unate", (("B", 1),): "negative_unate"}
    assert logic.side_senses(["A", "B"], table(lambda a, b: a, 2)) == {"A": {(("B", 0),): "positive_unate",
                                                                          (("B", 1),): "positive_unate"}}


class Result:
    def __init__(self, levels):
        self.arrays = {"truth.raw": {"out": levels}}


def test_output_between_the_rails_fails():
    with pytest.raises(logic.LogicError, match="not within 10% of a rail"):
        logic.read_truth_table(Result(np.array([1.8, 0.9])), ["A"], 1.8, "inv")
    with pytest.raises(logic.LogicError, match="operating points"):
        logic.read_truth_table(Result(np.array([1.8])), ["A"], 1.8, "inv")
    assert logic.read_truth_table(Result(np.array([1.75, 0.05])), ["A"], 1.8, "inv") == {(0,): 1, (1,): 0}


# KIT VERILOG AGAINST OUR NETLISTS

@pytest.fixture(scope="module")
def extracted():
    """Each library's specification and our Magic netlists of its cells."""
    found = {}
    for library in ("hd", "hdll"):
        specification = kits.read_specification(ROOT / "signoff" / f"{library}.limits.toml")
        names = [specification.cell(short) for short in OUTPUTS]
        found[library] = (specification, extract.extract(specification.kit, names))
    return found


@pytest.mark.magic
@pytest.mark.ngspice
@pytest.mark.parametrize("short", OUTPUTS)
@pytest.mark.parametrize("library", ["hd", "hdll"])
def test_netlist_function_matches_kit_verilog(library, short, extracted):
    specification, netlists = extracted[library]
    cell = specification.cell(short)
    netlist = netlists[cell]
    output = OUTPUTS[short]
    inputs = sorted(pin for pin in netlist.ports if pin not in SUPPLIES and pin != output)

    ours = logic.truth_table(netlist, specification.corner(CORNER), inputs, output, cell)
    assert ours == logic.verilog_truth_table(specification.kit.verilog, cell, inputs, output)


# VERILOG READER

def test_verilog_reader_takes_the_functional_model_without_power_pins():
    assert logic.verilog_truth_table(MODELS, "inv", ["A"], "Y") == {(0,): 1, (1,): 0}
    with pytest.raises(logic.LogicError, match=r"inv: Verilog ports \['Y', 'A'\] are not inputs \['A', 'B'\]"):
        logic.verilog_truth_table(MODELS, "inv", ["A", "B"], "Y")


def test_missing_module_fails():
    with pytest.raises(logic.LogicError, match="nand9: 0 functional models without power pins in .*models.v"):
        logic.verilog_truth_table(MODELS, "nand9", ["A"], "Y")
    with pytest.raises(logic.LogicError, match="nand9: no Verilog file"):
        logic.verilog_truth_table(MODELS.with_name("none.v"), "nand9", ["A"], "Y")


def test_unknown_primitive_fails():
    with pytest.raises(logic.LogicError, match="primitive: line 78 of .*models.v: primitive udp_inv not understood"):
        logic.verilog_truth_table(MODELS, "primitive", ["A"], "Y")

    kit = kits.kit("sky130hd")
    with pytest.raises(logic.LogicError, match=r"sky130_fd_sc_hd__mux2_1: line \d+ .* "
                                               "primitive sky130_fd_sc_hd__udp_mux_2to1 not understood"):
        logic.verilog_truth_table(kit.verilog, "sky130_fd_sc_hd__mux2_1", ["A0", "A1", "S"], "X")


def test_unparsed_line_fails():
    with pytest.raises(logic.LogicError, match="assigned: line 72 of .*models.v: not understood: assign Y = !A"):
        logic.verilog_truth_table(MODELS, "assigned", ["A"], "Y")
    with pytest.raises(logic.LogicError, match=r"undriven: line 86 .* reads \['and0_out'\], which no gate drives"):
        logic.verilog_truth_table(MODELS, "undriven", ["A", "B"], "Y")


# GARBLED NETLISTS

@pytest.mark.magic
@pytest.mark.parametrize("library", ["hd", "hdll"])
def test_line_cut_short_fails_naming_the_cell(library, extracted):
    specification, netlists = extracted[library]
    cell = specification.cell("nand3_1")
    text = netlists[cell].text()
    device = next(line for line in text.splitlines() if line.startswith("X"))
    capacitor = next(line for line in text.splitlines() if line.startswith("C") and "e-" in line)
    cuts = [
        (" ".join(device.split()[:5]), "device line not understood"),
        (" ".join(device.split()[:6]), "device without w and l"),
        (device[:device.index(" l=") + 3], "not a number: '' in line"),
        (capacitor[:capacitor.index("e-") + 2], "not a number: .* in line"),
    ]
    for cut, message in cuts:
        garbled = text.replace(device if cut.startswith("X") else capacitor, cut)
        with pytest.raises(NetlistError, match=f"{cell}: {message}"):
            parse(garbled, cell)


@pytest.mark.magic
@pytest.mark.ngspice
@pytest.mark.parametrize("library", ["hd", "hdll"])
def test_floating_output_fails_naming_the_cell(library, extracted):
    """nand3_1 without the NMOS at its output: nothing drives Y while A, B and C are high."""
    specification, netlists = extracted[library]
    cell = specification.cell("nand3_1")
    netlist = netlists[cell]
    kept = [d for d in netlist.devices if not ("nfet" in d.model and "Y" in (d.drain, d.source))]
    assert len(kept) == len(netlist.devices) - 1

    message = rf"{cell}: output settles at [\d.]+ V for inputs \{{'A': 1, 'B': 1, 'C': 1\}}, not within 10% of a rail"
    with pytest.raises(logic.LogicError, match=message):
        logic.truth_table(dataclasses.replace(netlist, devices=kept), specification.corner(CORNER),
                          ["A", "B", "C"], "Y", cell)
