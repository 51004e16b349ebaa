from pathlib import Path

import numpy as np
import pytest

from ciwave import kits, spice
from ciwave.netlist import parse

ROOT = Path(__file__).resolve().parents[1]
SPECIFICATIONS = [ROOT / "signoff" / f"{library}.limits.toml" for library in ("hd", "hdll")]
PREFIX = "sky130_fd_pr__"
DEVICE_TYPES = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}

DECK = """* MOSFET models at one operating point
{models}
.temp {temp}
v_rail rail 0 {vdd}
v_gate gate 0 {gate}
{devices}
.control
op
write op.raw {vectors}
.endc
.end
"""


def kit_devices():
    """Model, width and length of every transistor size in the specified cells' kit netlists."""
    sizes = set()
    for path in SPECIFICATIONS:
        specification = kits.read_specification(path)
        text = Path(specification.kit.netlist).read_text()
        for cell in specification.cells:
            for device in parse(text, cell).devices:
                model = device.model if device.model.startswith(PREFIX) else PREFIX + device.model
                sizes.add((model, round(device.width, 6), round(device.length, 6)))
    return sorted(sizes)


def operating_point(models, corner, devices, label):
    # Each nfet holds its drain at VDD and each pfet at ground, both with the gate at VDD / 2
    lines = []
    for index, (model, width, length) in enumerate(devices):
        if "nfet" in model:
            lines.append(f"v_d{index} d{index} 0 {corner.vdd}")
            lines.append(f"x{index} d{index} gate 0 0 {model} w={width} l={length}")
        else:
            lines.append(f"v_d{index} d{index} 0 0")
            lines.append(f"x{index} d{index} gate rail rail {model} w={width} l={length}")
    vectors = [f"i(v_d{index})" for index in range(len(devices))]
    deck = DECK.format(models=models, temp=f"{corner.temp:g}", vdd=corner.vdd, gate=corner.vdd / 2,
                       devices="\n".join(lines), vectors=" ".join(vectors))
    return spice.Job(label, deck, ("op.raw",)), vectors


def test_cells_use_only_the_tested_device_types():
    assert {model for model, _, _ in kit_devices()} == DEVICE_TYPES


@pytest.mark.ngspice
@pytest.mark.parametrize("corner", kits.read_specification(SPECIFICATIONS[0]).corners,
                         ids=lambda corner: corner.name)
def test_fet_models_match_the_whole_section(corner):
    devices = kit_devices()
    whole, vectors = operating_point(f".lib {kits.model_library()} {corner.process}", corner, devices,
                                     f"whole section {corner.process}")
    ours, _ = operating_point(kits.fet_models(corner.process), corner, devices,
                              f"fet models {corner.process}")
    results = spice.run_all([whole, ours])
    expected, actual = ([r.arrays["op.raw"][v][0] for v in vectors] for r in results)

    # The hvt pfets at ss carry about 0.5 nA, still a hundred times what gmin passes
    assert min(abs(c) for c in expected) > 1e-10
    np.testing.assert_allclose(actual, expected, rtol=1e-9, atol=0)


def copy_library(folder, text, leave_out=()):
    library = Path(kits.model_library())
    (folder / "continuous").mkdir()
    for path in (library.parent / "continuous").iterdir():
        if path.name not in leave_out:
            (folder / "continuous" / path.name).symlink_to(path)
    (folder / "sky130.lib.spice").write_text(text)
    return folder / "sky130.lib.spice"


def test_unknown_corner_fails():
    with pytest.raises(kits.KitError, match="no section nokit"):
        kits.fet_models("nokit")


@pytest.mark.parametrize("text, leave_out, message", [
    (".lib tt\n.include continuous/models_global.spice\n.include continuous/models_fet.spice\n"
     ".include continuous/parameters_fet_tt.spice\n.endl tt\n", ("models_fet.spice",), "models_fet.spice, which is missing"),
    (".lib tt\n.include continuous/models_global.spice\n.include continuous/parameters_fet_tt.spice\n.endl tt\n",
     (), "no file matching .*models_fet"),
    (".lib tt\n.param corner_factor=1\n.include continuous/models_global.spice\n.option scale=1u\n.endl tt\n",
     (), "not understood: .option scale=1u"),
    (".lib tt\n.param corner_factor=1\n", (), "section tt has no .endl"),
], ids=["missing file", "no fet file", "garbled line", "no end"])
def test_broken_section_fails(tmp_path, text, leave_out, message):
    library = copy_library(tmp_path, text, leave_out)
    with pytest.raises(kits.KitError, match=message):
        kits.fet_models("tt", library)
