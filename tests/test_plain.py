import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ciwave import kits, liberty, median, plain, spice
from ciwave.netlist import parse

ROOT = Path(__file__).resolve().parents[1]
TT = "tt_025C_1v80"
INV_2 = "sky130_fd_sc_hd__inv_2"

# Arc A of hd's inv_2 at the middle of both kit indexes, as a literal deck that no code of ours writes. hd's slew
# thresholds are 20% and 80% with no derate, so the full swing takes slew / 0.6.
LITERAL_DECK = """* inv_2 of hd, literal deck
.lib "{models}" tt
.temp 25
.options method=gear
.subckt inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
x1 a 0 0 vdd vdd y inv
vdd vdd 0 1.8
va a 0 pwl(0 0 {ramp} 1.8)
cl y 0 {load}
.control
tran 0.1p 1n 0 0.2p
meas tran fall_delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
meas tran fall_slew trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
alter @va[pwl] = [ 0 1.8 {ramp} 0 ]
tran 0.1p 1n 0 0.2p
meas tran rise_delay trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
meas tran rise_slew trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
.endc
.end
"""

CDL_LINE = ("MMIN1 Y A VGND VNB nfet_01v8 m=2 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28 "
            "topography=normal area=0.063 perim=1.14")


def specification(name="hd"):
    return kits.read_specification(ROOT / "signoff" / f"{name}.limits.toml")


def literal_figures(slew, load):
    deck = LITERAL_DECK.format(models=kits.model_library(), ramp=f"{slew / 0.6:.9g}", load=f"{load:.9g}")
    log = spice.run(spice.Job("inv_2 literal deck", deck)).log
    found = dict(re.findall(r"^(\w+_(?:delay|slew))\s*=\s*(\S+)", log, re.M))
    assert set(found) == {"fall_delay", "fall_slew", "rise_delay", "rise_slew"}, log
    return {"cell_fall": float(found["fall_delay"]), "fall_transition": float(found["fall_slew"]),
            "cell_rise": float(found["rise_delay"]), "rise_transition": float(found["rise_slew"])}


def test_one_point_agrees_with_a_literal_deck():
    spec = specification()
    [case] = plain.cases(spec, spec.corner(TT), sample=(("inv_2", "A"),), points=((3, 3),))
    [points] = plain.measure_cases([case])
    ours = {point.table: point.plain for point in points}
    slews, loads = case.kit.indexes["cell_rise"]
    literal = literal_figures(slews[3], loads[3])

    assert set(ours) == set(literal)
    for table, value in literal.items():
        assert ours[table] == pytest.approx(value, abs=0.5e-12), table

    # The two edges differ by far more than the tolerance, so a swapped edge cannot pass
    assert abs(literal["cell_rise"] - literal["cell_fall"]) > 10e-12


def test_output_that_never_switches_fails():
    spec = specification()
    [case] = plain.cases(spec, spec.corner(TT), sample=(("inv_2", "A"),), points=((3, 3),))
    held = {"time": np.linspace(0.0, 1e-9, 101), "v(y)": np.full(101, 1.8)}
    result = spice.Result("flat", {f"case{number}.raw": held for number in range(len(plain.runs(case)))}, "")
    with pytest.raises(plain.PlainError, match=f"{INV_2} {TT} slew index 3, load index 3: .*never falls"):
        plain.read(case, result)


# MEDIAN

@pytest.mark.parametrize("errors, expected", [
    ([-20.0, 1.0, 2.0], 2.0), ([2.0, 1.0, -20.0], 2.0),
    ([-4.0, 1.0, 3.0, 10.0], 3.5), ([10.0, 3.0, 1.0, -4.0], 3.5),
])
def test_median_of_sizes_in_either_order(errors, expected):
    assert plain.median(errors) == expected


@pytest.mark.parametrize("errors", [[], [1.0, float("nan")]])
def test_median_of_nothing_or_not_a_number_fails(errors):
    with pytest.raises(plain.PlainError):
        plain.median(errors)


# KIT INPUTS

def test_kit_liberty_without_the_arc_fails(tmp_path):
    spec = specification()
    target = tmp_path / f"cut__{TT}.lib"
    liberty.kit_subset(spec.kit.liberty_path(TT), [INV_2], target)
    target.write_text(target.read_text().replace('related_pin : "A"', 'related_pin : "B"'))
    cut = replace(spec, kit=replace(spec.kit, liberty=str(tmp_path / "cut__{corner}.lib")))
    with pytest.raises(plain.PlainError, match=f"{INV_2} {TT}: the kit's Liberty has no table for the arc from A"):
        plain.cases(cut, cut.corner(TT), sample=(("inv_2", "A"),))


def test_kit_tables_with_other_indexes_fail(tmp_path):
    spec = specification()
    target = tmp_path / f"cut__{TT}.lib"
    liberty.kit_subset(spec.kit.liberty_path(TT), [INV_2], target)
    text = target.read_text()
    start = text.index('cell_fall ("del_1_7_7")')
    moved = re.sub(r'index_2\("0\.0005', 'index_2("0.0006', text[start:], count=1)
    assert moved != text[start:]
    target.write_text(text[:start] + moved)
    cut = replace(spec, kit=replace(spec.kit, liberty=str(tmp_path / "cut__{corner}.lib")))
    with pytest.raises(plain.PlainError, match=f"{INV_2} {TT}: the kit's cell_fall from A of {INV_2} has other indexes"):
        plain.cases(cut, cut.corner(TT), sample=(("inv_2", "A"),))


def test_kit_netlist_without_the_cell_fails(tmp_path):
    spec = specification()
    path = tmp_path / "cells.spice"
    path.write_text(".subckt other A Y VGND VNB VPB VPWR\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                    ".ends\n")
    cut = replace(spec, kit=replace(spec.kit, netlist=path))
    with pytest.raises(plain.PlainError, match=f"{INV_2} {TT}: .*no subckt {INV_2}"):
        plain.cases(cut, cut.corner(TT), sample=(("inv_2", "A"),))


def test_cdl_device_keeps_model_parameters_and_drops_annotations():
    text = f".SUBCKT cell A VGND VNB VPB VPWR Y\n{CDL_LINE}\n.ENDS cell\n"
    [device] = parse(text, "cell").devices
    assert plain.plain_device(device, "here").line() == (
        "XMMIN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=2 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28")


def test_unknown_device_parameter_fails():
    text = f".SUBCKT cell A VGND VNB VPB VPWR Y\n{CDL_LINE} stress=1\n.ENDS cell\n"
    [device] = parse(text, "cell").devices
    with pytest.raises(plain.PlainError, match="here: device MMIN1 has parameter stress"):
        plain.plain_device(device, "here")


# DRIVER SECTION

def sample(library, driver, first, last):
    """Delays whose errors are `first` at slew index 0, `last` at 6 and 1% between, at every load."""
    points = []
    for slew, error in ((0, first), (3, 1.0), (6, last)):
        for load in (0, 3, 6):
            for table in ("cell_rise", "cell_fall"):
                points.append(plain.Point(library, TT, "cell", "A", table, slew, load, 1e-10, 1e-10 * (1 + error / 100)))
    return plain.Sample(library, TT, driver, tuple(points))


def growth_row(samples):
    text = "\n".join(median.driver_section(samples))
    return re.search(r"^\| hdll \| tt_025C_1v80 \| .*$", text, re.M).group(0)


@pytest.mark.parametrize("hdll_last, verdict", [(10.001, "yes"), (10.0, "no")])
def test_predriver_growth_just_past_the_ramp_library(hdll_last, verdict):
    row = growth_row([sample("hd", "ramp", 2.0, 7.0), sample("hdll", "snps_predriver", 5.0, hdll_last)])
    assert row.endswith(f"| {verdict} |")


@pytest.mark.parametrize("order", [1, -1])
def test_predriver_growth_against_the_greatest_ramp_growth(order):
    ramps = [sample("hd", "ramp", 2.0, 4.0), sample("ms", None, 2.0, 9.0)][::order]
    row = growth_row(ramps + [sample("hdll", "snps_predriver", 2.0, 8.0)])
    assert row.endswith("| no |")


def test_predriver_error_that_shrinks_is_not_a_growth():
    row = growth_row([sample("hd", "ramp", 9.0, 2.0), sample("hdll", "snps_predriver", 9.0, 3.0)])
    assert row.endswith("| no |")
