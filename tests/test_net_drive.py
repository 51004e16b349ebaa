import numpy as np
import pytest

from ciwave import engine, measure
from ciwave.nets import drive, rc, reduce


def net_text(lines, ports="d n"):
    pins = ["* pin driver u1 Y c"] + ["* pin load u2 A c"] * (len(ports.split()) - 1)
    return "\n".join(["* ciwave net test", *pins, f".subckt test {ports}", *lines, ".ends", ""])


def ramp_run(load, duration, t_stop, vdd=1.8):
    times = np.array([[0.0, duration]])
    volts = np.array([[0.0, vdd]])
    system = drive.RampDriven(load, times, volts)
    result = engine.simulate(system, np.zeros((1, load.size)), t_stop, breakpoints=times, rtol=1e-6, atol=1e-7)
    t, z = result.t[:, 0], result.x[:, 0]
    v = system.driver(t, np.zeros(len(t), dtype=int))
    return t, v, load.load_volts(z, v)


# IDEAL RAMP INTO LOADS

def test_ramp_into_single_rc_matches_closed_form():
    net = rc.read(net_text(["R1 d n 1000", "C1 n 0 1e-14"]))
    tau, duration, vdd = 1e-11, 20e-12, 1.8
    t, _, loads = ramp_run(drive.full_load(rc.matrices(net)), duration, 100e-12)
    slope = vdd / duration

    def exact(time):
        rising = slope * (time - tau * (1.0 - np.exp(-time / tau)))
        settled = vdd - slope * tau * (np.exp(duration / tau) - 1.0) * np.exp(-time / tau)
        return np.where(time <= duration, rising, settled)

    assert loads[:, 0] == pytest.approx(exact(t), abs=2e-4)


def test_node_without_capacitance_is_folded_exactly():
    split = rc.read(net_text(["R1 d m 400", "R2 m n 600", "C1 n 0 1e-14"]))
    whole = rc.read(net_text(["R1 d n 1000", "C1 n 0 1e-14"]))
    folded = drive.full_load(rc.matrices(split))
    assert folded.size == 1
    t, _, loads = ramp_run(folded, 20e-12, 100e-12)
    t_whole, _, loads_whole = ramp_run(drive.full_load(rc.matrices(whole)), 20e-12, 100e-12)
    assert np.interp(t_whole[::2], t[::2], loads[::2, 0]) == pytest.approx(loads_whole[::2, 0], abs=1e-5)


def test_pi_load_gives_each_load_a_pole_at_its_elmore_delay():
    net = rc.read(net_text(["R1 d n1 100", "C1 n1 0 1e-15", "R2 n1 n2 200", "C2 n2 0 2e-15"], "d n1 n2"))
    pi = reduce.pi_model(rc.moments(net, 4))
    t, v, loads = ramp_run(drive.pi_load(pi), 1e-12, 20e-12)
    after = t >= 1e-12
    for column, elmore in enumerate([3e-13, 7e-13]):
        # After a step-like ramp of 1 ps, each load relaxes towards 1.8 V with its own time constant
        decay = (1.8 - loads[after, column]) / (1.8 - loads[after, column][0])
        expected = np.exp(-(t[after] - 1e-12) / elmore)
        assert decay == pytest.approx(expected, abs=1e-4)


# STAGE INTO A LOAD

class TheveninStage:
    """A driver of resistance resistance behind a ramp, with capacitance at its output."""

    size = 1

    def __init__(self, resistance, capacitance, times, volts):
        self.resistance = resistance
        self.capacitance = capacitance
        self.times = times
        self.volts = volts

    def evaluate(self, x, t, cases):
        source = engine.piecewise_linear(self.times, self.volts, t, cases)
        rows = len(x)
        q = self.capacitance * x
        f = (source[:, None] - x) / self.resistance
        return q, np.full((rows, 1, 1), self.capacitance), f, np.full((rows, 1, 1), -1.0 / self.resistance)


def test_stage_driving_a_net_equals_the_same_circuit_driven_ideally():
    times, volts = np.array([[0.0, 30e-12]]), np.array([[0.0, 1.8]])
    stage = TheveninStage(2000.0, 1e-15, times, volts)
    net = rc.read(net_text(["R1 d n 500", "C1 n 0 5e-15"]))
    system = drive.StageDriven(stage, drive.full_load(rc.matrices(net)))
    result = engine.simulate(system, np.zeros((1, 2)), 200e-12, breakpoints=times, rtol=1e-6, atol=1e-7)

    whole = rc.read(net_text(["R0 s d 2000", "C0 d 0 1e-15", "R1 d n 500", "C1 n 0 5e-15"], "s d n"))
    t, _, loads = ramp_run(drive.full_load(rc.matrices(whole)), 30e-12, 200e-12)

    stage_delay = measure.crossing(result.t[:, 0], result.x[:, 0, 1], 0.9, True)
    whole_delay = measure.crossing(t, loads[:, 1], 0.9, True)
    assert stage_delay == pytest.approx(whole_delay, rel=1e-4)
