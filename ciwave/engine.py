from dataclasses import dataclass
from typing import Protocol

import numpy as np

from . import kernels

GAMMA = 2.0 - np.sqrt(2.0)
ERROR_CONSTANT = (-3.0 * GAMMA**2 + 4.0 * GAMMA - 2.0) / (12.0 * (2.0 - GAMMA))
STEP_LIMIT = 0.1
MIN_STEP = 1e-21
SAFETY = 0.9
MAX_GROWTH = 4.0
MAX_SHRINK = 0.1

# Newton stops once its update is this fraction of the truncation tolerance,
# so that the solver error stays well below the error being controlled.
NEWTON_FRACTION = 0.01


class EngineError(Exception):
    pass


class System(Protocol):
    """A circuit in charge form, d/dt q(x, t) = f(x, t), over a batch of cases.

    evaluate takes x (m, n), t (m,) and cases (m,), the batch indices of the
    rows, and returns q (m, n), dq_dx (m, n, n), f (m, n) and df_dx (m, n, n).
    q is the charge at each unknown node and f the static current into it.
    """

    size: int

    def evaluate(self, x, t, cases): ...


@dataclass
class Result:
    """Waveforms of a batch of cases from simulate."""

    # Row 2k holds accepted point k of each case and row 2k + 1 the gamma stage of the step after it,
    # so that three rows carry one step for quadratic interpolation. A case that ends early is NaN below
    t: np.ndarray
    x: np.ndarray
    steps: np.ndarray
    rejected: np.ndarray
    newton: np.ndarray
    stopped: np.ndarray = None

    @property
    def cases(self):
        return self.t.shape[1]

    @property
    def final(self):
        """State at the last accepted point of each case, (B, n)."""
        return self.x[2 * self.steps, np.arange(self.cases)]

    def waveform(self, node):
        """Times and volts of one node, each (K, B), in the row layout above."""
        return self.t, self.x[:, :, node]

    def accepted(self, case):
        """Accepted points of one case without the gamma stages, t (s + 1,) and x (s + 1, n)."""
        end = 2 * self.steps[case] + 1
        return self.t[0:end:2, case], self.x[0:end:2, case]


# EVALUATION

def _evaluate(system, x, t, cases):
    q, dq_dx, f, df_dx = (np.ascontiguousarray(value, dtype=float) for value in system.evaluate(x, t, cases))
    m, n = x.shape
    if q.shape != (m, n) or f.shape != (m, n) or dq_dx.shape != (m, n, n) or df_dx.shape != (m, n, n):
        raise EngineError(
            f"system returned shapes q {q.shape}, dq_dx {dq_dx.shape}, f {f.shape}, "
            f"df_dx {df_dx.shape} for {m} rows of {n} nodes"
        )
    return q, dq_dx, f, df_dx


def _finite(x, q, dq_dx, f, df_dx, t, cases):
    finite = (
        np.isfinite(x) & np.isfinite(q) & np.isfinite(f)
        & np.isfinite(dq_dx).all(axis=2) & np.isfinite(df_dx).all(axis=2)
    )
    if not finite.all():
        row, node = np.argwhere(~finite)[0]
        raise EngineError(
            f"case {cases[row]}: non-finite value at t={t[row]:.6g} s, node {node} "
            f"(x={x[row, node]:.6g} V, q={q[row, node]:.6g}, f={f[row, node]:.6g})"
        )


def _newton(system, guess, t, cases, weights, tolerance, max_iterations):
    """Newton with limited updates on the residual a q - b f + history and its Jacobian a dq - b df.

    weights is (a, b, history), a and b per row. Returns x, q, the diagonal
    of dq_dx and f at the solution, the iterations per row, the rows still
    moving after max_iterations, and the last update and residual of every
    row. q and f are carried to the final x by the last Jacobian instead of
    a further evaluation.
    """
    charge_weight, current_weight, history = weights
    x = guess.copy()
    q = np.empty_like(x)
    f = np.empty_like(x)
    capacitance = np.empty_like(x)
    iterations = np.zeros(len(x), dtype=int)
    update = np.zeros_like(x)
    residual = np.zeros_like(x)
    pending = np.arange(len(x))

    for iteration in range(1, max_iterations + 1):
        # Slice while every row is pending, since fancy indexing dominates small batches
        rows = slice(None) if pending.size == len(x) else pending
        x_rows = x[rows].copy()
        q_rows, dq_rows, f_rows, df_rows = _evaluate(system, x_rows, t[rows], cases[rows])
        step = np.empty_like(x_rows)
        residual_rows = np.empty_like(x_rows)
        done = np.empty(len(x_rows), dtype=bool)
        status, row = kernels.newton_update(x_rows, q_rows, dq_rows, f_rows, df_rows, charge_weight[rows],
                                            current_weight[rows], history[rows], tolerance[rows], STEP_LIMIT,
                                            residual_rows, step, done)
        if status == kernels.NOT_FINITE:
            _finite(x[rows], q_rows, dq_rows, f_rows, df_rows, t[rows], cases[rows])
        if status != kernels.SOLVED:
            row = np.arange(len(x))[rows][row]
            problem = "singular Jacobian" if status == kernels.SINGULAR else "finite values whose sum overflows"
            raise EngineError(f"case {cases[row]}: {problem} at t={t[row]:.6g} s")

        x[rows] = x_rows
        q[rows] = q_rows
        f[rows] = f_rows
        capacitance[rows] = np.diagonal(dq_rows, axis1=1, axis2=2)
        iterations[rows] = iteration
        update[rows] = step
        residual[rows] = residual_rows

        pending = pending[~done]
        if not pending.size:
            break

    return x, q, capacitance, f, iterations, pending, update, residual


# INPUT WAVEFORMS

def piecewise_linear(times, volts, t, cases):
    """Value at t of each case's piecewise-linear waveform, corners included, flat outside."""
    times, volts = times[cases], volts[cases]
    segment = np.clip((times <= t[:, None]).sum(axis=1) - 1, 0, times.shape[1] - 2)
    rows = np.arange(len(t))
    start, stop = times[rows, segment], times[rows, segment + 1]
    width = stop - start
    share = np.clip((t - start) / np.where(width > 0.0, width, 1.0), 0.0, 1.0)
    share = np.where(width > 0.0, share, 1.0 * (t >= stop))
    return volts[rows, segment] + share * (volts[rows, segment + 1] - volts[rows, segment])


# OPERATING POINT

def operating_point(system, x_guess, t=0.0, cases=None, max_iterations=50, tolerance=1e-9):
    """Solve f(x, t) = 0 by Newton with each update limited to STEP_LIMIT volts per node."""
    guess = np.array(x_guess, dtype=float, ndmin=2)
    rows = len(guess)
    if guess.shape[1] != system.size:
        raise EngineError(f"x_guess has {guess.shape[1]} nodes, the system {system.size}")
    cases = np.arange(rows) if cases is None else np.asarray(cases, dtype=int)
    times = np.broadcast_to(np.asarray(t, dtype=float), (rows,)).copy()
    tolerances = np.full_like(guess, tolerance)

    # The residual is f itself
    weights = (np.zeros(rows), np.full(rows, -1.0), np.zeros_like(guess))
    x, _, _, _, _, unconverged, update, residual = _newton(
        system, guess, times, cases, weights, tolerances, max_iterations
    )
    if unconverged.size:
        detail = "; ".join(
            f"case {cases[row]} residual {np.abs(residual[row]).max():.3g} A, "
            f"last update {np.abs(update[row]).max():.3g} V at node {np.abs(update[row]).argmax()}"
            for row in unconverged[:5]
        )
        more = f" and {unconverged.size - 5} more" if unconverged.size > 5 else ""
        raise EngineError(
            f"operating point not converged within max_iterations={max_iterations} for "
            f"{unconverged.size} of {rows} cases. {detail}{more}"
        )
    return x


# TRANSIENT

def _marks(breakpoints, t_stop):
    """Times each case must land on, sorted, with t_stop last and unused slots at infinity."""
    cases = len(t_stop)
    if breakpoints is None:
        times = np.empty((cases, 0))
    else:
        times = np.array(breakpoints, dtype=float, ndmin=2)
        times = np.broadcast_to(times, (cases, times.shape[1]))
    marks = np.concatenate([times, t_stop[:, None]], axis=1)
    inside = np.isfinite(marks) & (marks > 0.0) & (marks <= t_stop[:, None])
    return np.sort(np.where(inside, marks, np.inf), axis=1)


def simulate(
    system,
    x0,
    t_stop,
    breakpoints=None,
    rtol=1e-5,
    atol=1e-6,
    max_steps=200_000,
    max_newton=50,
    first_step=None,
    until=None,
):
    """Integrate d/dt q(x, t) = f(x, t) from t = 0 by TR-BDF2 for every case of a batch.

    A case ends at t_stop, or at its first accepted point where until(x, cases, t)
    is true if until is given; Result.stopped marks the cases that until ended.
    """
    x = np.array(x0, dtype=float, ndmin=2)
    cases, nodes = x.shape
    if nodes != system.size:
        raise EngineError(f"x0 has {nodes} nodes, the system {system.size}")
    t_stop = np.broadcast_to(np.asarray(t_stop, dtype=float), (cases,)).copy()
    if not (np.isfinite(t_stop) & (t_stop > 0.0)).all():
        raise EngineError(f"t_stop must be finite and positive, got {t_stop}")
    if first_step is None:
        restart = 1e-6 * t_stop
    else:
        restart = np.broadcast_to(np.asarray(first_step, dtype=float), (cases,)).copy()
    if not (restart > 0.0).all():
        raise EngineError(f"first_step must be positive, got {restart}")

    marks = _marks(breakpoints, t_stop)
    pointer = np.zeros(cases, dtype=int)
    everyone = np.arange(cases)

    # Initial state
    t = np.zeros(cases)
    q, dq, f, df = _evaluate(system, x, t, everyone)
    _finite(x, q, dq, f, df, t, everyone)
    slope = np.zeros_like(x)
    h = restart.copy()

    steps = np.zeros(cases, dtype=int)
    rejected = np.zeros(cases, dtype=int)
    newton = np.zeros(cases, dtype=int)
    worst_node = np.zeros(cases, dtype=int)
    stopped = np.zeros(cases, dtype=bool)

    capacity = 1024
    t_rows = np.full((capacity, cases), np.nan)
    x_rows = np.full((capacity, cases, nodes), np.nan)
    t_rows[0] = t
    x_rows[0] = x

    active = everyone.copy()
    while active.size:
        a = slice(None) if active.size == cases else active

        # Step count
        over = steps[a] >= max_steps
        if over.any():
            case = active[over][0]
            raise EngineError(
                f"case {case}: max_steps={max_steps} reached at t={t[case]:.6g} s of "
                f"{t_stop[case]:.6g} s, step {h[case]:.3g} s set by node {worst_node[case]}"
            )

        # Land on breakpoints
        limit = marks[active, pointer[a]]
        remaining = limit - t[a]
        step = h[a].copy()
        land = step >= remaining
        halve = ~land & (2.0 * step > remaining)
        step = np.where(land, remaining, np.where(halve, 0.5 * remaining, step))
        t_gamma = t[a] + GAMMA * step
        t_next = np.where(land, limit, t[a] + step)

        x_n, q_n, f_n = x[a], q[a], f[a]
        tolerance = NEWTON_FRACTION * (atol + rtol * np.abs(x_n))

        # Trapezoidal stage, q - q_n - h gamma / 2 (f_n + f) = 0
        half_step = 0.5 * GAMMA * step
        trapezoid = (np.ones(len(step)), half_step, -q_n - half_step[:, None] * f_n)

        # A stage that Newton cannot solve within max_newton raises EngineError rather than being retried with
        # a shorter step
        guess = x_n + GAMMA * step[:, None] * slope[a]
        x_g, q_g, _, f_g, count_g, failed, update, _ = _newton(
            system, guess, t_gamma, active, trapezoid, tolerance, max_newton
        )
        if failed.size:
            _newton_failure(active, failed, t_gamma, update, tolerance, max_newton, "trapezoidal")

        # BDF2 stage, (2 - gamma) q + ((1 - gamma)^2 q_n - q_gamma) / gamma - (1 - gamma) h f = 0
        history = ((1.0 - GAMMA) ** 2 * q_n - q_g) / GAMMA
        bdf2 = (np.full(len(step), 2.0 - GAMMA), (1.0 - GAMMA) * step, history)

        guess = x_n + (x_g - x_n) / GAMMA
        x_1, q_1, diagonal, f_1, count_1, failed, update, _ = _newton(
            system, guess, t_next, active, bdf2, tolerance, max_newton
        )
        if failed.size:
            _newton_failure(active, failed, t_next, update, tolerance, max_newton, "BDF2")
        newton[a] += count_g + count_1

        # Truncation error
        capacitance = np.abs(diagonal)
        if not (capacitance > 0.0).all():
            row, node = np.argwhere(~(capacitance > 0.0))[0]
            raise EngineError(
                f"case {active[row]}: node {node} has no capacitance at t={t_next[row]:.6g} s, "
                "so its truncation error cannot be measured"
            )
        lte = (2.0 * ERROR_CONSTANT) * step[:, None] * (
            f_n / GAMMA - f_g / (GAMMA * (1.0 - GAMMA)) + f_1 / (1.0 - GAMMA)
        )
        ratios = np.abs(lte / capacitance) / (atol + rtol * np.maximum(np.abs(x_n), np.abs(x_1)))
        ratio = ratios.max(axis=1)
        worst_node[a] = ratios.argmax(axis=1)
        accept = ratio <= 1.0

        with np.errstate(divide="ignore"):
            factor = SAFETY * ratio ** (-1.0 / 3.0)
        factor = np.clip(factor, MAX_SHRINK, MAX_GROWTH)
        proposal = step * factor
        shortened = land | halve
        proposal = np.where(accept & shortened, np.maximum(proposal, h[a]), proposal)
        at_breakpoint = accept & land & (t_next < t_stop[a])
        proposal = np.where(at_breakpoint, np.minimum(proposal, restart[a]), proposal)
        h[a] = proposal

        small = ~accept & (proposal < MIN_STEP)
        if small.any():
            row = np.flatnonzero(small)[0]
            raise EngineError(
                f"case {active[row]}: step fell below {MIN_STEP:g} s at t={t[active[row]]:.6g} s, "
                f"truncation error {ratio[row]:.3g} times tolerance at node {worst_node[active[row]]}"
            )
        rejected[active[~accept]] += 1

        # Store accepted points
        done = active[accept]
        if not done.size:
            continue
        rows = 2 * steps[done]
        if rows.max() + 3 > capacity:
            grown = max(2 * capacity, rows.max() + 3)
            t_rows = np.concatenate([t_rows, np.full((grown - capacity, cases), np.nan)])
            x_rows = np.concatenate([x_rows, np.full((grown - capacity, cases, nodes), np.nan)])
            capacity = grown
        t_rows[rows + 1, done] = t_gamma[accept]
        x_rows[rows + 1, done] = x_g[accept]
        t_rows[rows + 2, done] = t_next[accept]
        x_rows[rows + 2, done] = x_1[accept]
        steps[done] += 1

        # Advance
        slope[done] = (x_1[accept] - x_n[accept]) / step[accept, None]
        t[done] = t_next[accept]
        x[done] = x_1[accept]
        q[done] = q_1[accept]
        f[done] = f_1[accept]
        pointer[done] = (marks[done] <= t[done, None]).sum(axis=1)
        if until is not None:
            stopped[done] = until(x[done], done, t[done])
        active = active[(t[active] < t_stop[active]) & ~stopped[active]]

    end = 2 * steps.max() + 1
    return Result(t_rows[:end].copy(), x_rows[:end].copy(), steps, rejected, newton, stopped)


def _newton_failure(active, failed, times, update, tolerance, max_newton, stage):
    row = failed[0]
    node = np.argmax(np.abs(update[row]) / tolerance[row])
    raise EngineError(
        f"case {active[row]}: Newton did not converge within max_newton={max_newton} iterations in the "
        f"{stage} stage at t={times[row]:.6g} s, last update {update[row, node]:.3g} V "
        f"at node {node}"
    )
