from pathlib import Path

import numpy as np
import pytest

from ciwave import bench, kits, nldm, spice
from ciwave.netlist import parse
from ciwave.tables.stage import Arc

ROOT = Path(__file__).resolve().parents[1]
NETLIST = """.subckt sky130_fd_sc_hd__cell A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


class Fixed:
    def run(self, slews, loads, input_rising, output_rising):
        return np.full(len(slews), 50e-12), np.full(len(slews), 80e-12)


def subject():
    return bench.Subject("sky130_fd_sc_hd__cell", Arc("A", "Y"), Fixed(), parse(NETLIST, "sky130_fd_sc_hd__cell"),
                         kits.Corner("tt_025C_1v80", "tt", 1.8, 25.0), np.array([0.01e-9, 1.5e-9]),
                         np.array([0.5e-15, 50e-15]), nldm.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0))


def test_ratio_is_ngspice_over_engine():
    figure = bench.Figure("cell", "A-Y", 400, engine=2e-3, ngspice=30e-3, wall=0.2)
    assert figure.ratio == pytest.approx(15.0)
    line = bench.report([figure], "ciwave bench", "commit 0000000").splitlines()[-1]
    assert line == "| cell | A-Y | 400 | 2.00 | 30.0 | 15.0 | 200 | 100 |"


def test_cases_span_the_indexes_and_repeat():
    slews, loads = bench.cases(subject(), 25)
    assert slews[0] == pytest.approx(0.01e-9) and slews[-1] == pytest.approx(1.5e-9)
    assert sorted(loads) == pytest.approx(np.geomspace(0.5e-15, 50e-15, 25))
    again = bench.cases(subject(), 25)
    assert np.array_equal(loads, again[1])


def test_least_of_the_rounds(monkeypatch):
    # The least engine and ngspice figures come from different rounds, and in both orders
    logs = iter(["Transient analysis time = 0.05\n", "Transient analysis time = 0.03\n",
                 "Transient analysis time = 0.04\n"])
    walls = iter([0.2, 0.3, 0.25])
    engine = iter([4e-3, 2e-3, 3e-3])
    monkeypatch.setattr(spice, "run", lambda job: spice.Result(job.label, {}, next(logs), next(walls)))
    monkeypatch.setattr(bench, "subject", lambda *_: subject())
    monkeypatch.setattr(bench, "engine_seconds", lambda found, batch: next(engine))
    monkeypatch.setattr(bench, "ARCS", (("cell", "A"),))
    monkeypatch.setattr(bench.os, "sched_setaffinity", lambda *_: None)
    [figure] = bench.run(ROOT, "build", batches=(400,), log=lambda _: None)
    assert (figure.engine, figure.ngspice, figure.wall) == (2e-3, 0.03, 0.2)


def test_ngspice_log_without_its_time_fails(monkeypatch):
    monkeypatch.setattr(spice, "run", lambda job: spice.Result(job.label, {}, "Total elapsed time = 0.2\n", 0.2))
    with pytest.raises(bench.BenchError, match="printed no transient analysis time"):
        bench.ngspice_seconds(*bench.transient(subject(), 0.1e-9, 5e-15))


def test_deck_holds_rails_and_ramps_the_input():
    _, deck = bench.transient(subject(), 0.1e-9, 5e-15)
    assert "v_vpwr VPWR 0 1.8" in deck and "v_vgnd VGND 0 0" in deck and "v_a A 0 " not in deck
    assert "v_A A 0 pwl(0 0 1.66667e-10 1.8)" in deck and "c_load Y 0 5e-15" in deck


def test_missing_build_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "hd.limits.toml").write_text((ROOT / "signoff" / "hd.limits.toml").read_text())
    with pytest.raises(bench.BenchError, match="is missing: run `ciwave build` first"):
        bench.subject(tmp_path, tmp_path / "build", "hd", "inv_2", "A")
    with pytest.raises(bench.BenchError, match="hd has no cell nocell_1"):
        bench.subject(tmp_path, tmp_path / "build", "hd", "nocell_1", "A")
