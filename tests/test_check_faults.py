import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ciwave import check

ROOT = Path(__file__).resolve().parents[1]

# SCRIPTS

PRELUDE = """
import json, math, sys
from pathlib import Path
from types import SimpleNamespace
import numpy as np
from ciwave import check, extract, kits
from ciwave.netlist import parse
from ciwave.tables import stage
from ciwave.tables.charge import conservation
from ciwave.tables.grids import axis, centre_sample_2d, charge_axis, charge_interpolant, interpolant
VDD = 1.8
corner = SimpleNamespace(vdd=VDD)
def report(**figures):
    print(json.dumps({"package": str(Path(stage.__file__).parents[2]), **figures}))
"""

CURRENT = PRELUDE + """
grid = axis(corner, 13)
v_in, v_out = np.meshgrid(grid, grid, indexing="ij")
spline = interpolant([grid, grid], 1e-4 * np.tanh((v_in - 0.9) / 0.3 + (v_out - 0.9) / 0.5))
report(figure=max(check.continuity(spline, line, [grid, grid], lambda points: points)[1]
                  for line in check.lines_of(("A", "Y"), corner)))
"""

# A stage with pins A and Y: gate and Miller charges on A, and on Y a junction
# stepping by half at each rail plus a transcapacitance from A, so that its
# cross capacitances are not reciprocal. argv[1] adds a curl in F/V to Y/A.
CHARGE = PRELUDE + """
def junction(v):
    return np.where(v >= 0.0, 1e-15 / np.sqrt(1 + np.abs(v) / 0.8), 1.5e-15)

def capacitance(points):
    a, y = points[:, 0], points[:, 1]
    gate = np.tanh((a - VDD / 2) / 0.4)
    return {"A": {"A": np.full_like(a, 2.3e-15), "Y": np.full_like(a, -0.3e-15)},
            "Y": {"A": -0.3e-15 + 0.6e-15 * (1 - gate ** 2) / 0.8 * y + float(sys.argv[1]) * (y - VDD / 2),
                  "Y": junction(y) + junction(VDD - y) + 0.3e-15 + 0.3e-15 * (1 + gate)}}

def ac(points):
    field = capacitance(points)
    return SimpleNamespace(arrays={"ac.raw": {
        f"c_{pin.lower()}_{exc.lower()}": -2 * math.pi * stage.FREQUENCY * value
        for pin, row in field.items() for exc, value in row.items()}})

arc, rails = stage.Arc("A", "Y"), (0.0, VDD)
request = SimpleNamespace(arc=arc, netlist=SimpleNamespace(ports=("A", "Y")), corner=corner)
grid = charge_axis(corner, stage.CHARGE_FIRST_COUNT)
nodes = np.stack(np.meshgrid(grid, grid, indexing="ij"), axis=-1).reshape(-1, 2)
fitted = stage.charge_tables(request, grid, ac(nodes),
                             ac(centre_sample_2d(grid, grid, stage.CENTRES, stage.CENTRE_SEED)),
                             ac(stage.rail_points(grid, rails)), "synthetic")
charge = {arc.output: fitted["output_charge"], arc.input: fitted["miller_charge"]}
field = fitted["capacitance"]
residual = max(conservation([grid, grid], charge[pin], [field[pin]["A"], field[pin]["Y"]], fitted["sides"][pin])
               for pin in charge)
points = centre_sample_2d(grid, grid, check.CENTRES, check.CENTRE_SEED)
model = stage.ChargeModel(*(charge_interpolant([grid, grid], charge[pin], rails) for pin in ("Y", "A")))
worst, _ = stage.between_points(field, arc, model, points, capacitance(points))
report(residual=residual, between=max(worst.values()))
"""

STAGE = PRELUDE + """
cell, built = "sky130_fd_sc_hd__inv_2", Path(sys.argv[1]) / "build" / "extracted" / "hd" / "sky130_fd_sc_hd__inv_2.spice"
corner = kits.read_specification(Path(sys.argv[1]) / "signoff" / "hd.limits.toml").corner("tt_025C_1v80")
netlist = parse(built.read_text(), cell) if built.exists() else extract.extract(kits.kit("sky130hd"), [cell])[cell]
table, = stage.tabulate([stage.Request(netlist, stage.Arc("A", "Y"), corner, "fault", charges=False)])
outcome, = check.check_views([(("hd", corner.name, cell), check.stage_view(netlist, table, corner, "fault"))], "fault")
report(figure=outcome.derivative, line=outcome.worst_line)
"""


def measure(script, package, *arguments):
    """Figures of a script run on the ciwave package in the folder package."""
    result = subprocess.run([sys.executable, "-c", script, *map(str, arguments)], cwd=package, capture_output=True,
                            text=True, env={**os.environ, "PYTHONPATH": str(package)})
    assert result.returncode == 0, result.stderr
    figures = json.loads(result.stdout.splitlines()[-1])
    assert figures["package"] == str(package)
    return figures


def planted(tmp_path, fault):
    shutil.copytree(ROOT / "ciwave", tmp_path / "ciwave", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / f"{fault}.patch")], cwd=tmp_path, check=True)
    return tmp_path


# The curl of one_path_charge lets the least-squares charge pass and leaves one path above the limit
@pytest.mark.parametrize("fault, script, curl, figure, limit", [
    ("bilinear_current", CURRENT, None, "figure", check.JUMP_LIMIT),
    ("one_path_charge", CHARGE, 2.5e-17, "residual", check.RESIDUAL_LIMIT),
    ("meyer_capacitance", CHARGE, 0.0, "residual", check.RESIDUAL_LIMIT),
    ("collocated_charge", CHARGE, 0.0, "between", check.BETWEEN_LIMIT),
])
def test_planted_table_fault_fails_its_check(tmp_path, fault, script, curl, figure, limit):
    arguments = () if curl is None else (curl,)
    control = measure(script, ROOT, *arguments)[figure]
    fault_figure = measure(script, planted(tmp_path, fault), *arguments)[figure]
    assert control <= limit < fault_figure, f"{figure} {control:.3g} unpatched, {fault_figure:.3g} with {fault}"


@pytest.mark.ngspice
def test_swapped_current_axes_miss_ngspice(tmp_path):
    control = measure(STAGE, ROOT, ROOT)
    fault = measure(STAGE, planted(tmp_path, "swap_current_axes"), ROOT)
    assert control["figure"] <= check.DERIVATIVE_LIMIT < fault["figure"], (control, fault)
