from dataclasses import dataclass

import numpy as np
from scipy.sparse.linalg import splu

from .rc import Matrices, NetError, moment_vectors, moments_of

ORDERS = range(6, 11)
MOMENT_TOLERANCE = 0.01


@dataclass
class Pi:
    """O'Brien and Savarino's pi at the driver, C1 there, R to C2, with the Elmore delay of each load."""

    c_near: float
    resistance: float
    c_far: float
    elmore: np.ndarray

    def admittance(self, count):
        """Taylor coefficients of s C1 + s C2 / (1 + s R C2)."""
        terms = np.zeros(count)
        for k in range(1, count):
            terms[k] = self.c_far * (-self.resistance * self.c_far) ** (k - 1)
        if count > 1:
            terms[1] += self.c_near
        return terms


def pi_model(full):
    """Pi matched to the admittance moments y1, y2 and y3 of a Moments object."""
    y1, y2, y3 = full.admittance[1:4]
    if not (y1 > 0.0 and y2 < 0.0 and y3 > 0.0):
        raise NetError(f"admittance moments y1={y1:.4g}, y2={y2:.4g}, y3={y3:.4g} do not have the signs of an RC net")
    c_far = y2 * y2 / y3
    return Pi(y1 - c_far, -y3 * y3 / y2**3, c_far, full.elmore.copy())


@dataclass
class Prima:
    """Congruence transform x = V z of the internal nodes, order q, driven from the driver alone."""

    order: int
    G: np.ndarray
    C: np.ndarray
    g_in: np.ndarray
    c_in: np.ndarray
    g_dd: float
    c_dd: float
    outputs: np.ndarray

    def moments(self, count):
        solve = lambda rhs: np.linalg.solve(self.G, rhs)
        vectors = moment_vectors(solve, lambda u: self.C @ u, self.g_in, self.c_in, count)
        return moments_of(vectors, self.g_in, self.c_in, self.g_dd, self.c_dd, self.outputs)


def krylov(factor, C, start, order):
    """Orthonormal basis of span{r, A r, ..., A^(q-1) r} with A = G^-1 C, by Arnoldi.

    Gram-Schmidt runs twice per vector, because one pass loses orthogonality
    once the moments span many decades.
    """
    basis = []
    vector = factor.solve(start)
    for _ in range(order):
        for _ in range(2):
            for previous in basis:
                vector = vector - (previous @ vector) * previous
        norm = np.linalg.norm(vector)
        if norm == 0.0 or not np.isfinite(norm):
            break
        basis.append(vector / norm)
        vector = factor.solve(C @ basis[-1])
    return np.array(basis).T


def factored(matrices: Matrices):
    """The sparse LU of the conductance matrix of a net with a grounded driver node."""
    if matrices.c_in.any():
        raise NetError("the driver node has capacitance to another node of the net; PRIMA here takes a grounded driver node")
    try:
        return splu(matrices.G.tocsc())
    except RuntimeError as error:
        raise NetError(f"conductance matrix is singular ({error})") from None


def prima(matrices: Matrices, order):
    factor = factored(matrices)
    V = krylov(factor, matrices.C, matrices.g_in, min(order, matrices.G.shape[0]))
    G = V.T @ (matrices.G @ V)
    C = V.T @ (matrices.C @ V)
    return Prima(
        V.shape[1], 0.5 * (G + G.T), 0.5 * (C + C.T), V.T @ matrices.g_in, V.T @ matrices.c_in,
        matrices.g_dd, matrices.c_dd, V[matrices.loads],
    )


def relative_error(reduced, full):
    scale = np.maximum(np.abs(full), np.finfo(float).tiny)
    return np.abs(reduced - full) / scale


def choose_prima(matrices, full):
    """Smallest order from 6 to 10 whose first unmatched transfer moment is within 1% at every load.

    full needs at least 11 transfer moments. A net with fewer internal nodes
    than the order is reduced exactly at its own size.
    """
    if full.transfer.shape[1] <= max(ORDERS):
        raise NetError(f"choosing the order needs {max(ORDERS) + 1} transfer moments, got {full.transfer.shape[1]}")
    model = None
    for order in ORDERS:
        model = prima(matrices, order)
        if model.order < order:
            return model
        reduced = model.moments(order + 1)
        if relative_error(reduced.transfer[:, order], full.transfer[:, order]).max() <= MOMENT_TOLERANCE:
            return model
    return model


def block_krylov(factor, C, start, blocks):
    """Orthonormal basis of span{R, A R, ..., A^(blocks-1) R} with A = G^-1 C and R = G^-1 start.

    Columns that add nothing new are dropped, so a net smaller than the
    basis is reduced exactly at its own size.
    """
    basis = np.zeros((C.shape[0], 0))
    block = factor.solve(np.asarray(start, float))
    for _ in range(blocks):
        kept = []
        for column in block.T:
            scale = np.linalg.norm(column)
            for _ in range(2):
                column = column - basis @ (basis.T @ column)
                for previous in kept:
                    column = column - (previous @ column) * previous
            norm = np.linalg.norm(column)
            if scale > 0.0 and norm > 1e-10 * scale and np.isfinite(norm):
                kept.append(column / norm)
        if not kept:
            break
        block = np.array(kept).T
        basis = np.hstack([basis, block])
        block = factor.solve(C @ block)
    return basis


def prima_ports(matrices: Matrices, order):
    """PRIMA of a net driven at its driver node and loaded by currents at every load node.

    The basis holds order block moments from the driver and from every load,
    so receivers that draw charge at the loads see the net's impedance there
    and not only its transfer from the driver.
    """
    factor = factored(matrices)
    size = matrices.G.shape[0]
    ports = np.zeros((size, 1 + len(matrices.loads)))
    ports[:, 0] = matrices.g_in
    ports[matrices.loads, np.arange(1, ports.shape[1])] = 1.0
    V = block_krylov(factor, matrices.C, ports, order)
    G = V.T @ (matrices.G @ V)
    C = V.T @ (matrices.C @ V)
    return Prima(
        V.shape[1], 0.5 * (G + G.T), 0.5 * (C + C.T), V.T @ matrices.g_in, V.T @ matrices.c_in,
        matrices.g_dd, matrices.c_dd, V[matrices.loads],
    )
