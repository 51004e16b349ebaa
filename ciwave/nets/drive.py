from dataclasses import dataclass

import numpy as np

from .. import engine
from ..nldm import ArcSystem
from .rc import Matrices, NetError
from .reduce import Pi, Prima


@dataclass
class LinearLoad:
    """A net seen from its driver node, in charge form with v_driver as the input.

    States z obey d/dt (C z + c_in v) = -(G z + g_in v). The net draws
    d/dt (c_dd v + c_out . z) + g_dd v + g_out . z from the driver, and the
    load voltages are outputs @ z + feed v.
    """

    kind: str
    C: np.ndarray
    G: np.ndarray
    g_in: np.ndarray
    c_in: np.ndarray
    g_out: np.ndarray
    c_out: np.ndarray
    g_dd: float
    c_dd: float
    outputs: np.ndarray
    feed: np.ndarray

    @property
    def size(self):
        return len(self.G)

    def load_volts(self, z, v_driver):
        return z @ self.outputs.T + v_driver[..., None] * self.feed


def prima_load(model: Prima):
    return LinearLoad(
        "prima", model.C, model.G, model.g_in, model.c_in, model.g_in, model.c_in,
        model.g_dd, model.c_dd, model.outputs, np.zeros(len(model.outputs)),
    )


def full_load(matrices: Matrices, keep_loads=False):
    """The whole RC net, with nodes that carry no capacitance folded into the others.

    The engine measures its truncation error against each node's capacitance,
    so a node without one is removed exactly by its Schur complement. With
    keep_loads, load nodes stay as states, for receivers that add charge there.
    """
    if matrices.c_in.any():
        raise NetError("the driver node has capacitance to another node of the net")
    G = matrices.G.toarray()
    capacitance = matrices.C.diagonal()
    holds = capacitance > 0.0
    if keep_loads:
        holds[matrices.loads] = True
    kept = np.flatnonzero(holds)
    folded = np.flatnonzero(~holds)
    g_in = matrices.g_in.copy()
    selection = np.zeros((len(matrices.loads), len(capacitance)))
    selection[np.arange(len(matrices.loads)), matrices.loads] = 1.0

    if folded.size:
        inverse_gz = np.linalg.solve(G[np.ix_(folded, folded)], np.hstack([G[np.ix_(folded, kept)], g_in[folded, None]]))
        to_kept, to_driver = inverse_gz[:, :-1], inverse_gz[:, -1]
        reduced = G[np.ix_(kept, kept)] - G[np.ix_(kept, folded)] @ to_kept
        g_kept = g_in[kept] - G[np.ix_(kept, folded)] @ to_driver
        g_dd = matrices.g_dd - g_in[folded] @ to_driver
        outputs = selection[:, kept] - selection[:, folded] @ to_kept
        feed = -selection[:, folded] @ to_driver
    else:
        reduced, g_kept, g_dd = G, g_in, matrices.g_dd
        outputs, feed = selection, np.zeros(len(matrices.loads))

    C = np.diag(capacitance[kept])
    zero = np.zeros(len(kept))
    return LinearLoad("full", C, reduced, g_kept, zero, g_kept, zero, g_dd, matrices.c_dd, outputs, feed)


def pi_load(pi: Pi):
    """The pi at the driver, and each load a single pole at its Elmore delay behind the driver node.

    The load poles draw no current, as in a delay calculator that carries the
    pi for the driver and the Elmore delay for each load. Their states are
    scaled by 1/R so that their charges have the size of the pi's.
    """
    count = len(pi.elmore)
    g = 1.0 / pi.resistance
    C = np.diag(np.concatenate([[pi.c_far], g * pi.elmore]))
    G = g * np.eye(count + 1)
    g_in = -g * np.ones(count + 1)
    g_out = np.zeros(count + 1)
    g_out[0] = -g
    outputs = np.hstack([np.zeros((count, 1)), np.eye(count)])
    zero = np.zeros(count + 1)
    return LinearLoad("pi", C, G, g_in, zero, g_out, zero, g, pi.c_near, outputs, np.zeros(count))


class RampDriven:
    """A linear load driven by an ideal piecewise-linear source at its driver node."""

    def __init__(self, load: LinearLoad, times, volts):
        self.load = load
        self.size = load.size
        self.times = np.asarray(times, float)
        self.volts = np.asarray(volts, float)

    def driver(self, t, cases):
        return engine.piecewise_linear(self.times, self.volts, t, cases)

    def evaluate(self, x, t, cases):
        v = self.driver(t, cases)
        load = self.load
        q = x @ load.C.T + v[:, None] * load.c_in
        f = -(x @ load.G.T + v[:, None] * load.g_in)
        rows = len(x)
        return q, np.broadcast_to(load.C, (rows,) + load.C.shape), f, np.broadcast_to(-load.G, (rows,) + load.G.shape)


class StageDriven:
    """One stage of a current-source model driving a linear load; node 0 is the stage output."""

    def __init__(self, stage: ArcSystem, load: LinearLoad):
        self.stage = stage
        self.load = load
        self.size = load.size + 1

    def evaluate(self, x, t, cases):
        load = self.load
        v, z = x[:, 0], x[:, 1:]
        q_stage, dq_stage, f_stage, df_stage = self.stage.evaluate(x[:, :1], t, cases)
        rows, n = len(x), self.size

        q = np.empty((rows, n))
        q[:, 0] = q_stage[:, 0] + load.c_dd * v + z @ load.c_out
        q[:, 1:] = z @ load.C.T + v[:, None] * load.c_in
        dq = np.zeros((rows, n, n))
        dq[:, 0, 0] = dq_stage[:, 0, 0] + load.c_dd
        dq[:, 0, 1:] = load.c_out
        dq[:, 1:, 0] = load.c_in
        dq[:, 1:, 1:] = load.C

        f = np.empty((rows, n))
        f[:, 0] = f_stage[:, 0] - load.g_dd * v - z @ load.g_out
        f[:, 1:] = -(z @ load.G.T + v[:, None] * load.g_in)
        df = np.zeros((rows, n, n))
        df[:, 0, 0] = df_stage[:, 0, 0] - load.g_dd
        df[:, 0, 1:] = -load.g_out
        df[:, 1:, 0] = -load.g_in
        df[:, 1:, 1:] = -load.G
        return q, dq, f, df
