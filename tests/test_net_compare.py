import numpy as np
import pytest

from ciwave.nets import compare, opensta, rc


# PRIMA BOUND

@pytest.mark.parametrize("share, passes", [(0.0095, True), (0.0105, False)])
def test_relative_bound_edge(share, passes):
    reference = np.array([100e-12])
    assert compare.within(share * reference, reference)[0] == passes
    assert compare.within(-share * reference, reference)[0] == passes


@pytest.mark.parametrize("error, passes", [(0.38e-12, True), (0.42e-12, False)])
def test_absolute_bound_edge_for_short_delays(error, passes):
    reference = np.array([5e-12])
    assert compare.within(np.array([error]), reference)[0] == passes


def test_worst_load_in_both_orders():
    references = np.array([[100e-12, 10e-12]])
    # 0.8 ps of 100 ps uses 80% of 1 ps, 0.36 ps of 10 ps uses 90% of 0.4 ps
    errors = np.array([[0.8e-12, -0.36e-12]])
    assert compare.worst(errors, references) == ((0, 1), pytest.approx(0.9))
    assert compare.worst(errors[:, ::-1], references[:, ::-1]) == ((0, 0), pytest.approx(0.9))


def test_worst_ramp_in_both_orders():
    references = np.array([[50e-12], [50e-12]])
    errors = np.array([[0.1e-12], [-0.3e-12]])
    assert compare.worst(errors, references)[0] == (1, 0)
    assert compare.worst(errors[::-1], references[::-1])[0] == (0, 0)


# OPENSTA OUTPUT

READING = """units capacitance 1e-15
begin w1
Net w1
 Pin capacitance: 9.402740
 Wire capacitance: 6.500000
 Total capacitance: 15.902740

Driver pins
 drv/Y output (sky130_fd_sc_hd__inv_2)

Load pins
 r1/A input (sky130_fd_sc_hd__inv_2) 4.701370
pi w1 1.09e-15 230.2 1.48e-14
elmore w1 r1/A 2.88e-12
end w1
"""


def test_opensta_reading_is_parsed():
    reading = opensta.parse(READING, ["w1"], "test")["w1"]
    assert reading.wire == pytest.approx((6.5e-15, 6.5e-15))
    assert reading.pins == {"r1/A": pytest.approx((4.70137e-15, 4.70137e-15))}
    assert reading.pi == pytest.approx((1.09e-15, 230.2, 1.48e-14))
    assert reading.elmore == {"r1/A": pytest.approx(2.88e-12)}


@pytest.mark.parametrize("text, message", [
    (READING.replace("begin w1", "begin w2"), r"nothing for \['w1'\]"),
    (READING.replace("pi w1 1.09e-15 230.2 1.48e-14\n", ""), "only part of"),
    (READING.replace("units capacitance 1e-15\n", ""), "no capacitance unit"),
    (READING.replace("4.701370", "4.7x"), "not a number or a range"),
])
def test_opensta_reading_missing_parts_fail(text, message):
    with pytest.raises(opensta.ReadError, match=message):
        opensta.parse(text, ["w1"], "test")


def test_opensta_elmore_with_pin_loads_by_hand():
    text = """* ciwave net w1
* pin driver drv Y sky130_fd_sc_hd__inv_2
* pin load r1 A sky130_fd_sc_hd__inv_2
.subckt w1 d a
R1 d a 100
C1 a 0 2e-15
.ends
"""
    net = rc.read(text)
    item = compare.Reduced(net, None, None, None, 0.0, 0.0)
    reading = opensta.parse(READING.replace("r1/A input (sky130_fd_sc_hd__inv_2) 4.701370",
                                            "r1/A input (sky130_fd_sc_hd__inv_2) 3.0")
                            .replace("Wire capacitance: 6.500000", "Wire capacitance: 2.0")
                            .replace("2.88e-12", "5.0e-13"), ["w1"], "test")
    # 100 ohm times 2 fF of wire and 3 fF of pin is 0.5 ps
    assert opensta.check_detailed([item], reading) == [("w1", pytest.approx(0.0, abs=1e-12), pytest.approx(0.0, abs=1e-12))]
    doubled = opensta.parse(READING.replace("4.701370", "3.0").replace("2.88e-12", "1.0e-12"), ["w1"], "test")
    assert opensta.check_detailed([item], doubled)[0][2] == pytest.approx(1.0)


def test_opensta_pin_range_brackets_the_elmore_delay():
    text = READING.replace("4.701370", "3.0-4.0").replace("Wire capacitance: 6.500000", "Wire capacitance: 2.0")
    net = rc.read("""* ciwave net w1
* pin driver drv Y sky130_fd_sc_hd__inv_2
* pin load r1 A sky130_fd_sc_kit__inv_2
.subckt w1 d a
R1 d a 100
C1 a 0 2e-15
.ends
""")
    item = compare.Reduced(net, None, None, None, 0.0, 0.0)
    # 100 ohm with 5 fF to 6 fF spans 0.5 ps to 0.6 ps
    for elmore, outside in [("5.5e-13", 0.0), ("6.0e-13", 0.0), ("6.3e-13", 0.06), ("4.0e-13", 0.2)]:
        reading = opensta.parse(text.replace("2.88e-12", elmore), ["w1"], "test")
        assert opensta.check_detailed([item], reading)[0][2] == pytest.approx(outside, abs=1e-9)
