import numpy as np
import pytest

from ciwave.nets import rc, reduce

LADDER = """* ciwave net ladder
* pin driver u1 Y sky130_fd_sc_hd__inv_2
* pin load u2 A sky130_fd_sc_hd__inv_2
* pin load u3 A sky130_fd_sc_hd__inv_2
.subckt ladder d n1 n2
R1 d n1 100
C1 n1 0 1e-15
R2 n1 n2 200
C2 n2 0 2e-15
.ends
"""


def net_text(lines, pins=("* pin driver u1 Y c", "* pin load u2 A c"), ports="d n"):
    return "\n".join(["* ciwave net test", *pins, f".subckt test {ports}", *lines, ".ends", ""])


def tree(size, seed=3):
    """A random RC tree from the driver, with loads at its middle and last nodes."""
    generator = np.random.default_rng(seed)
    lines = []
    for k in range(1, size + 1):
        parent = "d" if k == 1 else f"n{generator.integers(1, k)}"
        lines.append(f"R{k} {parent} n{k} {generator.uniform(20.0, 400.0):.6g}")
        lines.append(f"C{k} n{k} 0 {generator.uniform(0.5e-15, 3e-15):.6g}")
    pins = ("* pin driver u1 Y c", "* pin load u2 A c", "* pin load u3 A c")
    return rc.read(net_text(lines, pins, f"d n{size // 2} n{size}"))


# HAND CALCULATIONS

def test_ladder_moments_by_hand():
    full = rc.moments(rc.read(LADDER), 4)
    # y1 = C1 + C2, y2 = -(R1 (C1 + C2)^2 + R2 C2^2),
    # y3 = R2^2 C2^3 + 2 R1 (C1 + C2) R2 C2^2 + R1^2 (C1 + C2)^3
    assert full.admittance == pytest.approx([0.0, 3e-15, -1.7e-27, 1.07e-39], rel=1e-9, abs=1e-24)
    # Elmore R1 (C1 + C2) and R1 (C1 + C2) + R2 C2, then sum of shared R times C times Elmore
    assert full.transfer[0, :3] == pytest.approx([1.0, -3e-13, 1.7e-25], rel=1e-9)
    assert full.transfer[1, :3] == pytest.approx([1.0, -7e-13, 4.5e-25], rel=1e-9)
    assert full.elmore == pytest.approx([3e-13, 7e-13], rel=1e-9)


def test_ladder_pi_by_hand():
    pi = reduce.pi_model(rc.moments(rc.read(LADDER), 4))
    # C2 = y2^2 / y3, C1 = y1 - C2, R = -y3^2 / y2^3
    assert pi.c_far == pytest.approx(2.89e-54 / 1.07e-39, rel=1e-9)
    assert pi.c_near == pytest.approx(3e-15 - 2.89e-54 / 1.07e-39, rel=1e-9)
    assert pi.resistance == pytest.approx(1.07e-39**2 / 1.7e-27**3, rel=1e-9)
    assert pi.admittance(4) == pytest.approx([0.0, 3e-15, -1.7e-27, 1.07e-39], rel=1e-9, abs=1e-24)


def test_single_resistor_and_capacitor_closed_form():
    net = rc.read(net_text(["R1 d n 1000", "C1 n 0 1e-14"]))
    pi = reduce.pi_model(rc.moments(net, 4))
    assert pi.c_near == pytest.approx(0.0, abs=1e-27)
    assert pi.c_far == pytest.approx(1e-14, rel=1e-9)
    assert pi.resistance == pytest.approx(1000.0, rel=1e-9)
    assert pi.elmore == pytest.approx([1e-11], rel=1e-9)


def test_prima_order_one_by_hand():
    # V = (1, 1) / sqrt 2 gives Y = s (C1 + C2) / (1 + s (C1 + C2) R1) and v_n2 = 1 / (1 + s 3e-13)
    model = reduce.prima(rc.matrices(rc.read(LADDER)), 1)
    reduced = model.moments(3)
    assert reduced.admittance == pytest.approx([0.0, 3e-15, -9e-28], rel=1e-9, abs=1e-24)
    assert reduced.transfer[1] == pytest.approx([1.0, -3e-13, 9e-26], rel=1e-9)


@pytest.mark.parametrize("order", [2, 6, 8, 10])
def test_prima_matches_q_transfer_and_2q_admittance_moments(order):
    net = tree(30)
    full = rc.moments(net, 2 * order + 1)
    reduced = reduce.prima(rc.matrices(net), order).moments(2 * order + 1)
    assert reduced.admittance[: 2 * order] == pytest.approx(full.admittance[: 2 * order], rel=1e-9, abs=1e-30)
    assert reduced.transfer[:, :order] == pytest.approx(full.transfer[:, :order], rel=1e-9)


def test_prima_of_order_two_misses_the_next_moments():
    net = tree(30)
    full = rc.moments(net, 5)
    reduced = reduce.prima(rc.matrices(net), 2).moments(5)
    assert abs(reduced.admittance[4] / full.admittance[4] - 1.0) > 0.01
    assert np.abs(reduced.transfer[:, 2] / full.transfer[:, 2] - 1.0).min() > 0.01


def test_prima_is_passive():
    model = reduce.prima(rc.matrices(tree(30)), 8)
    assert np.linalg.eigvalsh(model.G).min() > 0.0
    assert np.linalg.eigvalsh(model.C).min() > 0.0


def test_prima_order_is_chosen_from_six_to_ten():
    net = tree(40)
    matrices = rc.matrices(net)
    model = reduce.choose_prima(matrices, rc.moments(matrices, 11))
    assert 6 <= model.order <= 10
    small = rc.read(LADDER)
    assert reduce.choose_prima(rc.matrices(small), rc.moments(small, 11)).order == 2


# WRONG NETS

@pytest.mark.parametrize("text, message", [
    (net_text(["R1 d n 100", "C1 n 0 1e-15"], pins=("* pin load u2 A c", "* pin load u3 A c")), "no driver"),
    (net_text(["R1 d n 100", "C1 n 0 1e-15", "C2 m 0 1e-15"]), "floating node m"),
    (net_text(["R1 d n -100", "C1 n 0 1e-15"]), "not positive"),
    (net_text(["R1 d n 100", "C1 n 0 1e-15", "X1 d n"]), "cannot read"),
    (net_text(["R1 d n 1k0", "C1 n 0 1e-15"]), "not a number"),
    (net_text(["R1 d n 100", "C1 n d 1e-15"]), "must join one node to ground"),
    (net_text(["R1 d n 100", "C1 n 0 1e-15"]).replace(".ends\n", ""), "no complete"),
    (net_text(["R1 d n 100", "C1 n 0 1e-15"], ports="d"), "1 ports and 2 pin lines"),
    (net_text(["R1 d n 100", "R2 n 0 1e6", "C1 n 0 1e-15"]), "goes to ground"),
])
def test_wrong_net_fails(text, message):
    with pytest.raises(rc.NetError, match=message):
        rc.read(text)


def test_pi_refuses_moments_without_rc_signs():
    moments = rc.Moments(np.array([0.0, 1e-15, 1e-27, 1e-39]), np.ones((1, 4)))
    with pytest.raises(rc.NetError, match="signs of an RC net"):
        reduce.pi_model(moments)
