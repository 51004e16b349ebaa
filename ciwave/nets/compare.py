from dataclasses import dataclass, field

import numpy as np

from .. import engine, measure, spice
from . import drive, rc, reduce

DURATIONS = (20e-12, 200e-12)
RELATIVE = 0.01
ABSOLUTE = 0.4e-12
MIDDLE, LOWER, UPPER = 0.5, 0.2, 0.8

# Runs end this many slowest Elmore delays after the ramp, where every load
# of an RC tree has passed 80% of the swing.
SETTLE_ELMORE = 20.0
SAMPLES = 4000


@dataclass
class Response:
    """Delay from the driver's 50% to each load's, and each load's 20-80% slew, per ramp."""

    delay: np.ndarray
    slew: np.ndarray


@dataclass
class Reduced:
    net: rc.Net
    full: rc.Moments
    pi: reduce.Pi
    prima: reduce.Prima
    pi_moment_error: float
    prima_moment_error: float
    responses: dict = field(default_factory=dict)


def allowance(reference):
    return np.maximum(RELATIVE * np.abs(reference), ABSOLUTE)


def within(errors, references):
    return np.abs(errors) <= allowance(references)


def worst(errors, references):
    """Index of the error that uses most of its allowance, and that share."""
    share = np.abs(errors) / allowance(references)
    index = np.unravel_index(int(np.argmax(share)), share.shape)
    return index, float(share[index])


def reduce_net(net):
    matrices = rc.matrices(net)
    full = rc.moments(matrices, 2 * max(reduce.ORDERS) + 2)
    pi = reduce.pi_model(full)
    prima = reduce.choose_prima(matrices, full)

    pi_terms = pi.admittance(4)[1:]
    pi_error = float(reduce.relative_error(pi_terms, full.admittance[1:4]).max())
    matched = prima.moments(2 * prima.order)
    prima_error = max(
        float(reduce.relative_error(matched.admittance[1:], full.admittance[1 : 2 * prima.order]).max()),
        float(reduce.relative_error(matched.transfer[:, : prima.order], full.transfer[:, : prima.order]).max()),
    )
    return Reduced(net, full, pi, prima, pi_error, prima_error), matrices


def stop_time(full, duration):
    return duration + SETTLE_ELMORE * float(full.elmore.max()) + 5.0 * duration


def ngspice_job(net, full, duration, vdd):
    stop = stop_time(full, duration)
    ports = [f"p{k}" for k in range(len(net.pins))]
    fields = dict(
        title=f"ramp of {duration * 1e12:g} ps into net {net.name}",
        net=rc.subckt(net),
        ports=" ".join(ports),
        name=net.name,
        driver=ports[0],
        duration=f"{duration:.9g}",
        vdd=f"{vdd:.9g}",
        step=f"{stop / SAMPLES:.6g}",
        stop=f"{stop:.9g}",
        maximum=f"{min(duration / 50.0, stop / SAMPLES):.6g}",
        vectors=" ".join(f"v({port})" for port in ports),
    )
    deck = spice.template("net_ramp.sp").substitute(fields)
    return spice.Job(f"{net.name} ramp {duration * 1e12:g} ps", deck, ("ramp.raw",))


def measure_ngspice(result, count, duration, vdd):
    arrays = result.arrays["ramp.raw"]
    t = arrays["time"].real
    start = MIDDLE * duration
    delay, slew = [], []
    for k in range(1, count + 1):
        v = arrays[f"v(p{k})"].real
        middle = measure.crossing(t, v, MIDDLE * vdd, True, quadratic=False)
        low = measure.crossing(t, v, LOWER * vdd, True, quadratic=False)
        high = measure.crossing(t, v, UPPER * vdd, True, quadratic=False)
        delay.append(middle - start)
        slew.append(high - low)
    return Response(np.array(delay), np.array(slew))


def measure_engine(load, full, vdd):
    """Both ramps into one linear load as a batch of two cases."""
    durations = np.array(DURATIONS)
    times = np.stack([np.zeros_like(durations), durations], axis=1)
    volts = np.tile([0.0, vdd], (len(durations), 1))
    system = drive.RampDriven(load, times, volts)
    stops = np.array([stop_time(full, d) for d in durations])
    result = engine.simulate(system, np.zeros((len(durations), load.size)), stops, breakpoints=times,
                             rtol=1e-6, atol=1e-7)
    responses = []
    for case, duration in enumerate(durations):
        t = result.t[:, case]
        kept = np.isfinite(t)
        t = t[kept]
        v_driver = system.driver(t, np.full(len(t), case))
        loads = load.load_volts(result.x[kept, case], v_driver)
        delay, slew = [], []
        for column in range(loads.shape[1]):
            middle = measure.crossing(t, loads[:, column], MIDDLE * vdd, True)
            low = measure.crossing(t, loads[:, column], LOWER * vdd, True)
            high = measure.crossing(t, loads[:, column], UPPER * vdd, True)
            delay.append(middle - MIDDLE * duration)
            slew.append(high - low)
        responses.append(Response(np.array(delay), np.array(slew)))
    return responses


def compare(nets, vdd, executor=None):
    """Reduce each net, and drive the full RC in ngspice and in the engine and both reductions in the engine."""
    reduced = []
    jobs = []
    for net in nets:
        item, matrices = reduce_net(net)
        reduced.append((item, matrices))
        jobs += [ngspice_job(net, item.full, duration, vdd) for duration in DURATIONS]

    results = spice.run_all(jobs, executor)
    for number, (item, matrices) in enumerate(reduced):
        count = len(item.net.loads)
        full_runs = [measure_ngspice(results[2 * number + k], count, d, vdd) for k, d in enumerate(DURATIONS)]
        item.responses["ngspice"] = full_runs
        item.responses["prima"] = measure_engine(drive.prima_load(item.prima), item.full, vdd)
        item.responses["pi"] = measure_engine(drive.pi_load(item.pi), item.full, vdd)
        item.responses["full"] = measure_engine(drive.full_load(matrices), item.full, vdd)
    return [item for item, _ in reduced]


def errors(item, kind):
    """Delay and slew errors against ngspice, (ramps, loads) each, and the references."""
    reference = item.responses["ngspice"]
    model = item.responses[kind]
    delay = np.array([m.delay - r.delay for m, r in zip(model, reference)])
    slew = np.array([m.slew - r.slew for m, r in zip(model, reference)])
    return delay, slew, np.array([r.delay for r in reference]), np.array([r.slew for r in reference])
