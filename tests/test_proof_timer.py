import math
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from ciwave import liberty
from ciwave.nets import compare, rc, spef
from ciwave.proof import timer

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "lib" / "ciwave_sky130_fd_sc_hd__tt_025C_1v80.lib"
INV = "sky130_fd_sc_hd__inv_2"
BENCH = timer.Bench("proof", "drv", INV, "A", "Y", {}, "w1", [("r1", INV, "A", {}, "Y")])
DRIVER = rc.Pin("driver", "drv", "Y", INV, "d")
LOAD = rc.Pin("load", "r1", "A", INV, "l")


def written(folder, net, reduced=False):
    item = compare.reduce_net(net)[0] if reduced else SimpleNamespace(net=net)
    (folder / "proof.v").write_text(timer.verilog(BENCH))
    (folder / "proof.spef").write_text((spef.reduced if reduced else spef.detailed)([item], "proof"))
    return folder / "proof.v", folder / "proof.spef"


def failure(call):
    """The TimerError message, once its log folder is checked and removed."""
    with pytest.raises(timer.TimerError) as caught:
        call()
    message = str(caught.value)
    log = re.search(r"log (\S+sta\.txt)", message)
    assert log and Path(log.group(1)).exists(), message
    shutil.rmtree(Path(log.group(1)).parent)
    return message


def pin_capacitance(cell, pin, rising, scale):
    text = LIBERTY.read_text()
    body = text[text.index(f'cell ("{cell}")'):]
    kind = "rise" if rising else "fall"
    match = re.search(rf'pin \("{pin}"\) \{{[^}}]*?\b{kind}_capacitance : ([0-9.eE+-]+);', body)
    return float(match.group(1)) * scale


@pytest.fixture(scope="module")
def inverter():
    if not LIBERTY.exists():
        pytest.fail(f"no Liberty at {LIBERTY}")
    return liberty.read_kit(LIBERTY, INV)


def test_calculators_match_installed_opensta():
    assert sorted(timer.CALCULATORS) + sorted(timer.EXCLUDED) == sorted(timer.offered())
    assert not set(timer.CALCULATORS) & set(timer.EXCLUDED)


# HAND CALCULATION

@pytest.mark.parametrize("transition, capacitance, last", [(100e-12, 20e-15, False), (1.3e-9, 250e-15, True)])
def test_lumped_delay_is_the_table_at_the_total_load(tmp_path, inverter, transition, capacitance, last):
    # OpenSTA leaves out the pin capacitance of a load that no resistor joins to the driver, so 1 mOhm
    # joins the one node to the receiver pin
    net = rc.Net("w1", [DRIVER, LOAD], [("d", "l", 1e-3)], [("d", capacitance)])
    verilog, spef_path = written(tmp_path, net)
    [rising_input, falling_input] = timer.run(LIBERTY, verilog, BENCH, spef_path,
                                              [(True, transition), (False, transition)], ["lumped_cap"])

    [arc] = inverter.cell.arcs
    scale = inverter.header.units.capacitance
    for timing, output_rising in ((rising_input["lumped_cap"], False), (falling_input["lumped_cap"], True)):
        name = "cell_rise" if output_rising else "cell_fall"
        load = capacitance + pin_capacitance(INV, "A", output_rising, scale)
        index_1, index_2 = arc.indexes[name]
        for index, x in ((index_1, transition), (index_2, load)):
            assert index[0] < x < index[-1] and not np.any(np.isclose(index, x, rtol=1e-3, atol=0.0))
            assert (x > index[-2]) == last
        expected = liberty.bilinear(index_1, index_2, arc.values[name], transition, load)
        assert timing.output_rising == output_rising
        assert abs(timing.delay[0] - expected) < 0.1e-12
        assert timing.delay[1] == pytest.approx(timing.delay[0], abs=0.01e-12)


def test_elmore_wire_delay(tmp_path):
    resistance, capacitance = 2000.0, 10e-15
    net = rc.Net("w1", [DRIVER, LOAD], [("d", "l", resistance)], [("l", capacitance)])
    verilog, spef_path = written(tmp_path, net)
    results = timer.run(LIBERTY, verilog, BENCH, spef_path, [(True, 100e-12), (False, 100e-12)], ["dmp_ceff_elmore"])

    scale = liberty.read_kit(LIBERTY, INV).header.units.capacitance
    for result in results:
        timing = result["dmp_ceff_elmore"]
        elmore = resistance * (capacitance + pin_capacitance(INV, "A", timing.output_rising, scale))
        # One pole delays the 50% point of a step by ln 2 of its time constant and that of a slow ramp by all of it
        assert math.log(2) * elmore <= timing.delay[1] - timing.delay[0] <= elmore


# FAILURES

@pytest.fixture
def bench_files(tmp_path):
    net = rc.Net("w1", [DRIVER, LOAD], [("d", "l", 500.0)], [("d", 2e-15), ("l", 5e-15)])
    return written(tmp_path, net)


def test_missing_spef_fails(bench_files, tmp_path):
    verilog, _ = bench_files
    assert "proof" in failure(lambda: timer.run(LIBERTY, verilog, BENCH, tmp_path / "none.spef", [(True, 50e-12)]))


def test_garbled_verilog_fails(bench_files):
    verilog, spef_path = bench_files
    verilog.write_text(verilog.read_text().replace(");\n", "\n", 1))
    failure(lambda: timer.run(LIBERTY, verilog, BENCH, spef_path, [(True, 50e-12)]))


def test_refused_calculator_fails(bench_files):
    verilog, spef_path = bench_files
    assert "not found" in failure(lambda: timer.run(LIBERTY, verilog, BENCH, spef_path, [(True, 50e-12)], ["elmore"]))


def test_load_left_out_of_the_parasitics_fails(tmp_path):
    net = rc.Net("w1", [DRIVER, LOAD], [], [("d", 20e-15)])
    verilog, spef_path = written(tmp_path, net)
    assert "r1/A" in failure(lambda: timer.run(LIBERTY, verilog, BENCH, spef_path, [(True, 50e-12)]))


def test_reduced_net_times_rising_outputs_only(tmp_path):
    net = rc.Net("w1", [DRIVER, LOAD], [("d", "l", 500.0)], [("d", 2e-15), ("l", 5e-15)])
    verilog, spef_path = written(tmp_path, net, reduced=True)
    [result] = timer.run(LIBERTY, verilog, BENCH, spef_path, [(False, 50e-12)], ["dmp_ceff_elmore"])
    assert result["dmp_ceff_elmore"].output_rising
    assert "rising outputs only" in failure(lambda: timer.run(LIBERTY, verilog, BENCH, spef_path, [(True, 50e-12)]))
