import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from ciwave import extract as cells, kits
from ciwave.netlist import logical_lines, value
from ciwave.nets import extract, layout, rc

ROOT = Path(__file__).resolve().parents[1]
NETS = layout.read_nets(ROOT / "tests" / "cases" / "nets.toml")
LIBRARIES = sorted({net.library for net in NETS})
TOLERANCE = 0.01

FLAT_TCL = """gds readonly true
gds noduplicates true
foreach {net path} $nets {
    gds read $path
    load $net
    flatten ${net}_flat
    load ${net}_flat
    select top cell
    extract do local
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o ${net}.flat.spice
}
quit -noprompt
"""


def net_named(name):
    return next(net for net in NETS if net.name == name)


def flat_capacitance(kit, cases, folder):
    """Total capacitance of each net in one flat C-only extraction, coupling grounded."""
    pairs = " ".join(f"{{{name}}} {{{gds}}}" for name, gds, _ in cases)
    (folder / "flat.tcl").write_text(f"set nets {{{pairs}}}\n" + FLAT_TCL)
    with open(folder / "flat.txt", "w") as log:
        subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(kits.magic_rc()), "flat.tcl"],
            cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=True,
        )
    totals = {}
    for name, _, pins in cases:
        capacitors = []
        for line in logical_lines((folder / f"{name}.flat.spice").read_text()):
            words = line.split()
            if words[0][0] in "Cc":
                capacitors.append((words[1], words[2], value(words[3])))
        # Magic names the flat net after one of the labels on it
        labels = {pin.label for pin in pins} | {f"{pin.instance}.{pin.pin}" for pin in pins} | {name}
        nodes = {a for a, _, _ in capacitors} | {b for _, b, _ in capacitors}
        found = nodes & labels
        assert len(found) == 1, f"{name}: flat net under {sorted(found)}"
        node = found.pop()
        totals[name] = sum(c for a, b, c in capacitors if (a == node) != (b == node))
    return totals


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    out = tmp_path_factory.mktemp("nets")
    results = {}
    for library in LIBRARIES:
        members = [net for net in NETS if net.library == library]
        kit = members[0].kit
        folder = tmp_path_factory.mktemp(library)
        cases = [(net.name, out / library / f"{net.name}.gds", layout.build(net, out / library / f"{net.name}.gds"))
                 for net in members]
        networks, _ = extract.extract_layouts(kit, cases, folder)
        flat = flat_capacitance(kit, cases, folder)
        cell_names = sorted({pin.cell for _, _, pins in cases for pin in pins})
        wiring = {cell: netlist.total_capacitance() for cell, netlist in cells.extract(kit, cell_names).items()}
        for name, _, pins in cases:
            network, _ = networks[name]
            path = out / library / f"{name}.spice"
            path.write_text(rc.text(network))
            pin_wiring = sum(wiring[pin.cell][pin.pin] for pin in pins)
            results[name] = (path, pins, flat[name], pin_wiring)
    return results


# LAYOUT

def test_layout_of_one_net(tmp_path):
    net = net_named("hd_n200")
    pins = layout.build(net, tmp_path / "net.gds")
    assert [(p.instance, p.pin, p.cell, p.role) for p in pins] == [
        ("driver", "Y", "sky130_fd_sc_hd__inv_2", "driver"),
        ("load1", "A", "sky130_fd_sc_hd__nand3_1", "load"),
        ("load2", "B1", "sky130_fd_sc_hd__a21oi_2", "load"),
        ("load3", "A2", "sky130_fd_sc_hd__o21ai_2", "load"),
        ("load4", "A0", "sky130_fd_sc_hd__mux2_1", "load"),
    ]
    gds = db.Layout()
    gds.read(str(tmp_path / "net.gds"))
    top = gds.cell("hd_n200")
    instances = {inst.property(61): gds.cell(inst.cell_index).name for inst in top.each_inst()}
    assert instances == {p.instance: p.cell for p in pins}
    for name in ("mcon", "met1", "via", "met2"):
        assert not top.shapes(gds.layer(*layout.LAYERS[name])).is_empty(), name
    assert top.shapes(gds.layer(*layout.LAYERS["li1"])).is_empty()
    trunk = max((shape.bbox() for shape in top.shapes(gds.layer(*layout.LAYERS["met2"])).each()),
                key=lambda box: box.width())
    assert trunk.width() - layout.WIDTH == 200_000
    labels = {shape.text_string for shape in top.shapes(gds.layer(*layout.LAYERS["li1.label"])).each()}
    assert labels == {pin.label for pin in pins}


def test_access_point_takes_the_largest_rect_in_either_order():
    small = db.Box(100, 1000, 300, 1200)
    large = db.Box(500, 800, 900, 1600)
    for rects in ([small, large], [large, small]):
        macro = layout.Macro(1380, {"A": rects}, {"A": "INPUT"})
        assert layout.access_point("cell", "A", macro) == db.Point(700, 1200)


def test_access_point_refuses_a_pin_against_the_rails():
    macro = layout.Macro(1380, {"A": [db.Box(100, 0, 400, 300)]}, {"A": "INPUT"})
    with pytest.raises(layout.LayoutError, match="no room"):
        layout.access_point("cell", "A", macro)


@pytest.mark.parametrize("field, text, message", [
    ("length", "2000.5", "outside 20 um to 2 mm"),
    ("length", "19.5", "outside 20 um to 2 mm"),
    ("receivers", '["inv_2/A", "inv_2/A", "inv_2/A", "inv_2/A", "inv_2/A"]', "5 receivers"),
    ("receivers", "[]", "0 receivers"),
    ("receivers", '["inv_2"]', "is not CELL/PIN"),
    ("trunk_layer", '"met3"', "routing layer met3"),
    ("library", '"nokit"', "unknown library nokit"),
])
def test_net_list_refusals(tmp_path, field, text, message):
    entry = {
        "name": '"n"', "library": '"sky130_fd_sc_hd"', "driver": '"inv_2"', "receivers": '["inv_2/A"]',
        "length": "20.0", "trunk_layer": '"met1"', "riser_layer": '"met2"',
    }
    entry[field] = text
    path = tmp_path / "nets.toml"
    path.write_text("[[net]]\n" + "".join(f"{k} = {v}\n" for k, v in entry.items()))
    with pytest.raises(layout.LayoutError, match=message):
        layout.read_nets(path)


def test_garbled_and_missing_net_lists(tmp_path):
    path = tmp_path / "nets.toml"
    path.write_text("[[net]\nname = ")
    with pytest.raises(layout.LayoutError):
        layout.read_nets(path)
    path.write_text('[[net]]\nname = "n"\n')
    with pytest.raises(layout.LayoutError, match="missing or malformed"):
        layout.read_nets(path)
    with pytest.raises(layout.LayoutError, match="no net list"):
        layout.read_nets(tmp_path / "absent.toml")


# EXTRACTION

@pytest.mark.magic
@pytest.mark.parametrize("name", [net.name for net in NETS])
def test_net_file(extracted, name):
    path, pins, _, _ = extracted[name]
    net = rc.read(path.read_text(), str(path))
    assert net.name == name
    assert [(p.role, p.instance, p.pin, p.cell) for p in net.pins] == [(p.role, p.instance, p.pin, p.cell) for p in pins]
    assert len(net.nodes) == len(net.resistors) + 1, "the generated routes are trees"


@pytest.mark.magic
@pytest.mark.parametrize("name", [net.name for net in NETS])
def test_net_holds_to_flat_extraction(extracted, name):
    path, _, flat, pin_wiring = extracted[name]
    ours = rc.read(path.read_text(), str(path)).total_capacitance + pin_wiring
    assert abs(ours - flat) <= TOLERANCE * flat, f"{name}: {ours:.4g} F against flat {flat:.4g} F"


def cut(gds, name, change, path):
    """A modified copy of a generated net, for the failure cases."""
    layout_copy = db.Layout()
    layout_copy.read(str(gds))
    change(layout_copy, layout_copy.cell(name))
    layout_copy.write(str(path))
    return path


def open_trunk(gds_layout, top):
    layer = gds_layout.layer(*layout.LAYERS["met1"])
    trunk = max(top.shapes(layer).each(), key=lambda shape: shape.bbox().width())
    box = trunk.bbox()
    middle = box.center().x
    top.shapes(layer).erase(trunk)
    top.shapes(layer).insert(db.Box(box.left, box.bottom, middle - 500, box.top))
    top.shapes(layer).insert(db.Box(middle + 500, box.bottom, box.right, box.top))


def rail_short(gds_layout, top):
    # met1 from the driver's pad down onto its VGND rail
    layer = gds_layout.layer(*layout.LAYERS["met1"])
    pad = min(top.shapes(layer).each(), key=lambda shape: (shape.bbox().center().x, shape.bbox().center().y))
    box = pad.bbox()
    top.shapes(layer).insert(db.Box(box.left, 0, box.right, box.bottom))


@pytest.mark.magic
@pytest.mark.parametrize("change, message", [(open_trunk, "open"), (rail_short, "shorted to .*driver VGND")])
def test_broken_net_fails(tmp_path, change, message):
    net = net_named("hd_n020")
    pins = layout.build(net, tmp_path / "good.gds")
    broken = cut(tmp_path / "good.gds", net.name, change, tmp_path / "broken.gds")
    folder = tmp_path / "magic"
    folder.mkdir()
    with pytest.raises(extract.ExtractError, match=message):
        extract.extract_layouts(net.kit, [(net.name, broken, pins)], folder)


@pytest.mark.magic
def test_extract_writes_one_file_per_net(tmp_path):
    nets = [net_named("hd_n020"), net_named("hdll_n020")]
    paths = extract.extract(nets, tmp_path)
    assert paths == [tmp_path / "sky130_fd_sc_hd" / "hd_n020.spice",
                     tmp_path / "sky130_fd_sc_hdll" / "hdll_n020.spice"]
    assert all(path.exists() for path in paths)
