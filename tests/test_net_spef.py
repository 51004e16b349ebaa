from pathlib import Path

import pytest

from ciwave.nets import compare, opensta, rc, spef, study

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "build" / "lib" / "ciwave_sky130_fd_sc_hd__tt_025C_1v80.lib"

NET = """* ciwave net w1
* pin driver drv Y sky130_fd_sc_hd__inv_2
* pin load r1 A sky130_fd_sc_hd__inv_2
* pin load r2 A sky130_fd_sc_hd__inv_2
.subckt w1 d a b
R1 d n1 100
C1 n1 0 1e-15
R2 n1 a 200
C2 a 0 2e-15
R3 n1 b 300
C3 b 0 3e-15
Cd d 0 0.5e-15
.ends
"""

pytestmark = pytest.mark.ngspice


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    if not LIBERTY.exists():
        pytest.fail(f"no Liberty at {LIBERTY}; make build writes it before the tests")
    folder = tmp_path_factory.mktemp("spef")
    items = compare.compare([rc.read(NET)], 1.8)
    (folder / "nets.v").write_text(spef.verilog(items, "nets"))
    (folder / "nets.spef").write_text(spef.detailed(items, "nets"))
    (folder / "nets_pi.spef").write_text(spef.reduced(items, "nets"))
    return items, folder


def test_opensta_agrees_with_our_full_rc(written):
    items, folder = written
    readings = opensta.read(items, [LIBERTY], folder / "nets.v", "nets", folder / "nets.spef")
    [(name, wire, elmore)] = opensta.check_detailed(items, readings)
    assert wire <= opensta.AGREEMENT and elmore <= opensta.AGREEMENT

    # By hand with inv_2's pin capacitance P on both loads: 100 (6 fF + 2 P) + 200 (2 fF + P)
    pin = readings["w1"].pins["r1/A"][0]
    assert readings["w1"].elmore["r1/A"] == pytest.approx(100 * (6e-15 + 2 * pin) + 200 * (2e-15 + pin), rel=0.01)


def test_opensta_reads_back_our_pi(written):
    items, folder = written
    readings = opensta.read(items, [LIBERTY], folder / "nets.v", "nets", folder / "nets_pi.spef")
    [(name, pi, elmore)] = opensta.check_reduced(items, readings)
    assert pi <= opensta.READ_BACK and elmore <= opensta.READ_BACK


def test_spef_with_an_unknown_pin_fails(written):
    items, folder = written
    broken = folder / "broken.spef"
    broken.write_text((folder / "nets.spef").read_text().replace("r2:A", "r9:A"))
    with pytest.raises(opensta.ReadError, match="(?i)warning|error"):
        opensta.read(items, [LIBERTY], folder / "nets.v", "nets", broken)


def test_missing_liberty_fails(written):
    items, folder = written
    with pytest.raises(opensta.ReadError):
        opensta.read(items, [folder / "nokit.lib"], folder / "nets.v", "nets", folder / "nets.spef")


def test_listed_misses_are_judged_both_ways():
    found = {"prima:long": "PRIMA delay off by 2 ps"}
    assert study.judge(found, "ciwave:nets:prima:long  measured miss\n") == []
    assert "not in signoff/pending" in study.judge(found, "")[0]
    assert "meets its bound" in study.judge({}, "ciwave:nets:prima:long  measured miss\n")[0]
