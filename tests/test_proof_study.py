from pathlib import Path

import numpy as np
import pytest

from ciwave import kits, spice
from ciwave.nets import drive, rc, reduce
from ciwave.proof import cases, figures, realise, reference, report

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8


def plan_root(tmp_path, text):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "hd.limits.toml").write_text((ROOT / "signoff" / "hd.limits.toml").read_text())
    (tmp_path / "tests" / "cases" / "proof").mkdir(parents=True)
    (tmp_path / "tests" / "cases" / "proof" / "nets.toml").write_text(text)
    return tmp_path


# CASES

def test_missing_net_file_names_the_net(tmp_path):
    root = plan_root(tmp_path, 'seed = 1\nreceiver_load = 5e-15\n[[net]]\nname = "n1000"\nkind = "generated"\n')
    with pytest.raises(cases.CaseError, match=r"net n1000: no net file at .*hd_n1000.spice; run ciwave nets first"):
        cases.read_plan(root, "build", "hd", sample=False)


def test_routed_net_needs_a_receiver_for_every_load(tmp_path):
    root = plan_root(tmp_path, 'seed = 1\nreceiver_load = 5e-15\n[[net]]\nname = "net242"\nkind = "routed"\n'
                                'receivers = ["inv_2/A"]\n')
    (root / "tests" / "cases" / "gcd").mkdir()
    (root / "tests" / "cases" / "gcd" / "net242.spice").write_text((ROOT / "tests/cases/gcd/net242.spice").read_text())
    with pytest.raises(cases.CaseError, match="net net242: 1 receivers for 8 load pins"):
        cases.read_plan(root, "build", "hd", sample=False)


def test_garbled_plan_fails(tmp_path):
    root = plan_root(tmp_path, 'seed = 1\n[[net]]\nname = "lumped"\n')
    with pytest.raises(cases.CaseError, match="missing or malformed entry"):
        cases.read_plan(root, "build", "hd", sample=True)


# REFERENCE

def test_reference_run_that_ngspice_refuses_names_the_case():
    deck = "\n".join(["* proof hd inv_2 on lumped", kits.fet_models("tt"), "x1 a y nocell_1", "v1 a 0 0",
                      ".control", "tran 1p 10p", "write run0.raw v(y)", ".endc", ".end"])
    with pytest.raises(spice.SpiceError, match="^proof hd inv_2 on lumped: ngspice"):
        spice.run(reference.job("proof hd inv_2 on lumped", deck, ["only run"]))


def test_trace_missing_a_vector_names_the_run():
    net = cases.ProofNet("lumped", "lumped", True, [cases.Receiver("inv_2", "A")], capacitance=1e-14)
    edge = cases.Edge("sky130_fd_sc_hd__inv_2", "A", "Y", "negative_unate", (), True, False, np.array([1e-11, 1e-10]))
    copy = reference.Copy(edge.cell, [edge], net, [])
    result = spice.Result("t", {"run0.raw": {"time": np.array([0.0, 1e-12]), "v(c0_out)": np.zeros(2)}}, "")
    with pytest.raises(reference.ReferenceError, match=r"deck t: run 0 wrote no v\(c0_a\)"):
        reference.traces(result, [copy], ["waveform"], "deck t")


# REALISED NETS

def net_text(lines, ports):
    pins = ["* pin driver u0 Y c"] + [f"* pin load u{k} A c" for k in range(1, len(ports.split()))]
    return "\n".join(["* ciwave net test", *pins, f".subckt test {ports}", *lines, ".ends", ""])


def test_prima_subcircuit_in_ngspice_matches_the_full_net():
    lines = ["R1 d a 200", "C1 a 0 5e-15", "R2 a b 300", "C2 b 0 4e-15", "R3 b c 250", "C3 c 0 6e-15",
             "R4 a e 400", "C4 e 0 3e-15", "R5 e f 100", "C5 f 0 2e-15"]
    net = rc.read(net_text(lines, "d c f"))
    matrices = rc.matrices(net)
    load = drive.prima_load(reduce.prima_ports(matrices, 2))
    ports = ["port0", "port1", "port2"]
    deck = "\n".join([
        "* realised PRIMA against the full net",
        rc.subckt(net),
        realise.prima_subckt("reduced", load, ports),
        "v_in in 0 pwl(0 0 10p 0 60p 1.8)",
        "r_full in d1 500", "x_full d1 l1 m1 test", "c_l1 l1 0 7e-15", "c_m1 m1 0 3e-15",
        "r_reduced in d2 500", "x_reduced d2 l2 m2 reduced", "c_l2 l2 0 7e-15", "c_m2 m2 0 3e-15",
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
        ".control", "tran 0.1p 300p", "write realised.raw v(l1) v(l2) v(m1) v(m2) v(d1) v(d2)", ".endc", ".end"])
    arrays = spice.run(spice.Job("realised PRIMA", deck, ("realised.raw",))).arrays["realised.raw"]
    t = arrays["time"].real

    def crossing(v):
        return np.interp(0.9, v.real, t)

    for full, reduced in (("v(l1)", "v(l2)"), ("v(m1)", "v(m2)"), ("v(d1)", "v(d2)")):
        assert crossing(arrays[reduced]) == pytest.approx(crossing(arrays[full]), abs=0.05e-12)


def test_prima_subcircuit_refuses_a_capacitive_driver_coupling():
    load = drive.LinearLoad("prima", np.eye(1) * 1e-15, np.eye(1) * 1e-3, np.ones(1), np.ones(1), np.ones(1),
                            np.ones(1), 1e-3, 1e-15, np.ones((1, 1)), np.zeros(1))
    with pytest.raises(realise.RealiseError, match="couples the driver node by capacitance"):
        realise.prima_subckt("bad", load, ["p0", "p1"])


# ARCS

class Stub:
    def __init__(self, library, cell, pin, share, figure="delay at node 0"):
        self.case = type("Case", (), {})()
        self.case.library = library
        self.case.edge = type("Edge", (), {"cell": f"sky130_fd_sc_hd__{cell}", "pin": pin})()
        self.case.net = type("Net", (), {"name": "lumped"})()
        self.case.waveform = type("Waveform", (), {"kind": "slow_tail", "rising": True, "number": 0})()
        self.comparison = figures.Comparison(share, figure, 1e-12 * share, 40e-12, np.zeros(1), np.zeros(1))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_case_of_an_arc_is_picked_in_either_order(order):
    records = [Stub("hd", "inv_2", "A", 0.4), Stub("hd", "inv_2", "A", 1.3), Stub("hd", "nand3_1", "A", 0.2)][::order]
    worst = report.worst_by_arc(records)
    assert worst["hd:inv_2/A"].comparison.share == 1.3
    assert report.misses(records).keys() == {"hd:inv_2/A"}


def test_judge_lists_unlisted_misses_and_listed_passes():
    found = {"hd:inv_2/A": "delay at node 0 off"}
    proven = {"hd:inv_2/A", "hd:nand3_1/B"}
    assert report.judge(found, "ciwave:proof:hd:inv_2/A  measured miss\n", proven) == []
    assert "misses and is not in signoff/pending" in report.judge(found, "", proven)[0]
    listed = report.judge({}, "ciwave:proof:hd:nand3_1/B  measured miss\nciwave:proof:hd  not built yet\n"
                              "ciwave:proof:hd:mux2_1/S  measured miss\n", proven)
    assert listed == ["ciwave:proof:hd:nand3_1/B is in signoff/pending but meets its bound"]


def test_pi_subcircuit_delays_each_load_by_its_elmore_delay():
    pi = reduce.Pi(c_near=4e-15, resistance=300.0, c_far=6e-15, elmore=np.array([50e-12, 20e-12]))
    deck = "\n".join([
        "* realised pi",
        realise.pi_subckt("reduced", pi, ["port0", "port1", "port2"]),
        "v_in d 0 pwl(0 0 10p 0 11p 1.8)",
        "x1 d l1 l2 reduced",
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
        ".control", "tran 0.05p 400p", "write pi.raw v(l1) v(l2)", ".endc", ".end"])
    arrays = spice.run(spice.Job("realised pi", deck, ("pi.raw",))).arrays["pi.raw"]
    t = arrays["time"].real

    # A single pole behind a 1 ps ramp passes half the swing about tau ln 2 after the ramp's middle
    for name, elmore in (("v(l1)", 50e-12), ("v(l2)", 20e-12)):
        crossing = np.interp(0.9, arrays[name].real, t)
        assert crossing == pytest.approx(10.5e-12 + elmore * np.log(2.0), abs=0.5e-12)


def test_an_arc_that_misses_leaves_its_cell_with_the_other_arcs():
    from ciwave import build, liberty

    table = liberty.Table(np.array([1e-11, 1e-10]), np.array([1e-15, 1e-14]), np.ones((2, 2)) * 1e-11)
    arcs = [liberty.Arc(pin, "negative_unate", cell_rise=table, cell_fall=table, rise_transition=table,
                        fall_transition=table) for pin in ("A", "B")]
    cell = liberty.Cell("nand", 1.0, [], [liberty.Pin("A", "input"), liberty.Pin("B", "input"),
                                          liberty.Pin("Y", "output", timing=arcs)])
    kept, reason = build.without_arcs(cell, {"A": "proof: delay off"})
    assert reason is None
    assert [arc.related_pin for arc in kept.pins[2].timing] == ["B"]
    assert [arc.related_pin for arc in cell.pins[2].timing] == ["A", "B"]
    assert build.without_arcs(cell, {"A": "proof: delay off", "B": "proof: slew off"}) == (None, "proof: delay off")
