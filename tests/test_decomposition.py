import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ciwave import build, decomposition
from ciwave.netlist import Netlist
from ciwave.tables import cores

ROOT = Path(__file__).resolve().parents[1]


def outcome(current, capacitance):
    return decomposition.Outcome("X2", {"d": current, "s": 0.0}, {"g/g": capacitance, "d/s": 0.0})


@pytest.mark.parametrize("current, capacitance, failures", [
    (0.0049, 0.019, 0), (0.0051, 0.019, 1), (0.0049, 0.021, 1), (0.0051, 0.021, 2)])
def test_limits_just_either_side(current, capacitance, failures):
    assert len(outcome(current, capacitance).failures) == failures


def test_worst_pick_in_both_orders():
    for first, second in ((0.3, 0.1), (0.1, 0.3)):
        found = decomposition.Outcome("X0", {"d": first, "s": second}, {"g/d": second, "s/s": first})
        assert found.worst_current == (("d", first) if first > second else ("s", second))
        assert found.worst_capacitance == (("s/s", first) if first > second else ("g/d", second))


def test_shares_of_the_kit_range():
    kit = {"d": np.array([1e-4, 3e-4, -1e-4]), ("g", "d"): np.array([2e-16, 2e-16, 2e-16])}
    ours = {"d": np.array([1.02e-4, 3e-4, -1e-4]), ("g", "d"): np.array([2e-16, 2.1e-16, 2e-16])}
    found = decomposition.shares(kit, ours)
    assert found["d"] == pytest.approx(0.005)
    assert found["g/d"] == pytest.approx(0.05)


def test_missing_device_and_wrong_core_fail(tmp_path):
    table = tmp_path / "csm" / "hd" / "cell__tt_025C_1v80.json"
    table.parent.mkdir(parents=True)
    entry = {"cell": "cell", "corner": {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25.0},
             "wiring_capacitance": {"nets": [], "values": []}, "stages": [], "arcs": [],
             "devices": [{"name": "X9", "core": "cores/tt_025C_1v80/missing.json", "resistors": [1, 1],
                          "junctions": []}]}
    table.write_text(json.dumps(entry))
    netlist = Netlist("cell", ["A", "Y"], [])
    with pytest.raises(build.BuildError, match="device X9 is not in the netlist of cell"):
        build.read_stacks(table, netlist)
    with pytest.raises(cores.CoreError, match="no core table file"):
        cores.read(tmp_path / "csm" / "cores" / "tt_025C_1v80" / "missing.json")


# PLANTED FAULT

SCRIPT = """
import json, sys
from pathlib import Path
from ciwave import decomposition, kits, spice
from ciwave.devices import CoreModel
from ciwave.netlist import parse
from ciwave.tables import cores, junctions, resistors
root = Path(sys.argv[1])
corner = kits.read_specification(root / "signoff" / "hd.limits.toml").corner("tt_025C_1v80")
cell = "sky130_fd_sc_hd__nand3_1"
netlist = parse((root / "build" / "extracted" / "hd" / f"{cell}.spice").read_text(), cell)
device = next(d for d in netlist.devices if d.name == "X2")
core, = cores.tabulate([cores.key_of(device)], corner, "fault")
ohms = resistors.measure([device], corner, "fault")[device.name]
ends = junctions.tabulate([device], corner, "fault")
points = decomposition.sample(corner)
kit = decomposition.read_kit(spice.run(decomposition.kit_job(device, corner, points, "fault")), len(points), "fault")
parts = decomposition.device_parts(CoreModel(list(core.current_splines().values()), list(core.charge_splines().values())),
                                   ohms, ends[device.name, "drain"], ends[device.name, "source"])
found = decomposition.judge(device.name, kit, decomposition.composite(parts, points))
print(json.dumps({"package": str(Path(decomposition.__file__).parents[1]), "current": found.worst_current[1],
                  "capacitance": found.worst_capacitance[1], "failures": found.failures,
                  "between": max(core.quality["between_points"].values()), "misses": core.misses}))
"""


def measure(package):
    result = subprocess.run([sys.executable, "-c", SCRIPT, str(ROOT)], cwd=package, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": str(package)})
    assert result.returncode == 0, result.stderr
    figures = json.loads(result.stdout.splitlines()[-1])
    assert figures["package"] == str(package)
    return figures


# The core's charges are BSIM4's intrinsic ones, which no junction enters, so a card that keeps its
# junctions leaves the decomposition figures as they were; its core then misses its own check against
# the AC of that card's device, by the junction capacitance that the charges lack
@pytest.mark.magic
@pytest.mark.ngspice
def test_core_with_its_junctions_left_in_fails(tmp_path):
    if not (ROOT / "build" / "extracted" / "hd" / "sky130_fd_sc_hd__nand3_1.spice").exists():
        pytest.fail("build/extracted is missing: run `ciwave build` first")
    control = measure(ROOT)
    shutil.copytree(ROOT / "ciwave", tmp_path / "ciwave", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / "core_junctions.patch")], cwd=tmp_path, check=True)
    fault = measure(tmp_path)
    assert not control["failures"] and not control["misses"], control
    assert fault["between"] > cores.BETWEEN_LIMIT and fault["misses"], fault
