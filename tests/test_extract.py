import itertools
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from ciwave import extract, kits
from ciwave.netlist import NetlistError, parse

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["inv_2", "nand3_1", "a21oi_2", "o21ai_2", "mux2_1", "buf_8"]

# Listed misses: each stands in signoff/pending under ciwave:extract:CELL
MISSES = {
    ("hdll", "a21oi_2"): "signoff extract refuses the kit layout, whose two NMOS stacks "
                         "have separate middle nodes where the schematic has one",
}
CASES = [
    pytest.param(library, short, marks=pytest.mark.xfail(strict=True, reason=MISSES[library, short]))
    if (library, short) in MISSES else (library, short)
    for library in ("hd", "hdll") for short in CELLS
]

def signature(netlist, rename=None):
    rename = rename or {}
    net = lambda n: rename.get(n, n)
    return Counter(
        (d.model, round(d.width, 4), round(d.length, 4), net(d.gate),
         tuple(sorted((net(d.drain), net(d.source)))), net(d.bulk))
        for d in netlist.devices
    )


def inner_net_map(mine, theirs):
    """Our inner net names for theirs: Magic names them by place, signoff by the schematic."""
    ours_inner = [n for n in mine.nets if n not in mine.ports]
    theirs_inner = [n for n in theirs.nets if n not in theirs.ports]
    assert len(ours_inner) == len(theirs_inner), (ours_inner, theirs_inner)
    target = signature(theirs)
    for order in itertools.permutations(theirs_inner):
        rename = dict(zip(ours_inner, order))
        if signature(mine, rename) == target:
            return rename
    pytest.fail(f"{mine.name}: no naming of inner nets gives signoff's devices")


def signoff_netlist(library, cell, folder):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    run = subprocess.run(
        ["signoff", "extract", f"signoff/{library}.toml", cell,
         "--out", str(folder / "out"), "--to", str(folder / "to")],
        cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    assert run.returncode == 0, run.stdout + run.stderr
    return parse((folder / "to" / f"{cell}.spice").read_text(), cell)


@pytest.fixture(scope="module")
def ours():
    netlists = {}
    for library in ("hd", "hdll"):
        specification = kits.read_specification(ROOT / f"signoff/{library}.limits.toml")
        netlists.update(extract.extract(specification.kit, specification.cells))
    return netlists


@pytest.mark.magic
@pytest.mark.parametrize("library, short", CASES)
def test_extraction_matches_signoff(library, short, ours, tmp_path):
    cell = f"sky130_fd_sc_{library}__{short}"
    mine = ours[cell]
    theirs = signoff_netlist(library, cell, tmp_path)

    assert mine.ports == theirs.ports
    rename = inner_net_map(mine, theirs)

    signoff_total = theirs.total_capacitance()
    for net, total in mine.total_capacitance().items():
        assert total == pytest.approx(signoff_total[rename.get(net, net)], rel=0.01), net


def test_wrong_kit_fails():
    with pytest.raises(kits.KitError, match="nokit"):
        kits.kit("nokit")


@pytest.mark.magic
def test_cell_not_in_kit_fails():
    kit = kits.kit("sky130hd")
    with pytest.raises(extract.ExtractError, match="not in the kit netlist"):
        extract.extract(kit, ["sky130_fd_sc_hd__nokit_2"])


def test_garbled_netlist_fails():
    with pytest.raises(NetlistError):
        parse(".subckt inv A Y VPWR VGND\nX0 Y A VPWR sky130_fd_pr__pfet_01v8_hvt w=1\n.ends\n", "inv")
    with pytest.raises(NetlistError):
        parse(".subckt inv A Y\nC0 A Y zero\n.ends\n", "inv")
    with pytest.raises(NetlistError, match="no subckt"):
        parse("* empty\n", "inv")


@pytest.mark.magic
def test_hdll_a21oi_2_widths_against_kit_schematic(ours):
    """Stands in for signoff's netlist where signoff refuses the layout (see MISSES)."""
    cell = "sky130_fd_sc_hdll__a21oi_2"
    mine = ours[cell]
    schematic = kits.kit("sky130hdll").netlist.read_text()
    widths = Counter()
    for device in parse(schematic, cell).devices:
        multiplier = dict(device.params).get("m", "1")
        widths["sky130_fd_pr__" + device.model, round(device.length, 4), device.gate] += device.width * float(multiplier)
    extracted = Counter()
    for device in mine.devices:
        extracted[device.model, round(device.length, 4), device.gate] += device.width
    assert {k: round(v, 4) for k, v in extracted.items()} == {k: round(v, 4) for k, v in widths.items()}
