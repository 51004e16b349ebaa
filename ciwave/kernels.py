import numpy as np
from numba import njit

# Every compiled loop of the package lives in this one file. numba's cache is
# keyed on the file of each function alone, so a kernel that called a kernel of
# another file would keep running the old callee after that file changed.

DEGREE = 3
AXES = 3


# SPLINES

@njit(cache=True, inline="always")
def interval(knots, bins, axes, scales, vector, x):
    """Knot interval of x on one vector, clipped to the spline's first and last, as NdBSpline extrapolates.

    A vector's bins are about as wide as its closest distinct knots, so the
    interval that a bin gives is a step or two from the one that x is in.
    """
    low = axes[vector, 0] + DEGREE
    high = axes[vector, 0] + axes[vector, 1] - DEGREE - 2
    position = (x - scales[vector, 0]) * scales[vector, 1]
    if not position >= 0.0:
        position = 0.0
    last = axes[vector, 3] - 1
    if position > last:
        position = last
    at = bins[axes[vector, 2] + int(position)]
    while at < high and knots[at + 1] <= x:
        at += 1
    while at > low and knots[at] > x:
        at -= 1
    return at


@njit(cache=True, inline="always")
def cubic(knots, inverses, at, x):
    """Values and slopes of the four nonzero cubic basis functions on interval at, by Cox-de Boor's recursion.

    inverses[i, k - 1] holds 1 / (knots[i + k] - knots[i]), so the recursion
    only multiplies. The slopes come from its quadratic stage.
    """
    left_1, left_2, left_3 = x - knots[at], x - knots[at - 1], x - knots[at - 2]
    right_1, right_2, right_3 = knots[at + 1] - x, knots[at + 2] - x, knots[at + 3] - x

    # Linear
    share = inverses[at, 0]
    linear_0, linear_1 = right_1 * share, left_1 * share

    # Quadratic
    share = linear_0 * inverses[at - 1, 1]
    quadratic_0 = right_1 * share
    saved = left_2 * share
    share = linear_1 * inverses[at, 1]
    quadratic_1 = saved + right_2 * share
    quadratic_2 = left_1 * share

    # Cubic
    ratio_0 = quadratic_0 * inverses[at - 2, 2]
    ratio_1 = quadratic_1 * inverses[at - 1, 2]
    ratio_2 = quadratic_2 * inverses[at, 2]
    values = (right_1 * ratio_0, left_3 * ratio_0 + right_2 * ratio_1, left_2 * ratio_1 + right_3 * ratio_2,
              left_1 * ratio_2)
    slopes = (-DEGREE * ratio_0, DEGREE * (ratio_0 - ratio_1), DEGREE * (ratio_1 - ratio_2), DEGREE * ratio_2)
    return values, slopes


@njit(cache=True, inline="always")
def weights(knots, inverses, bins, axes, scales, vectors, table, axis, x, work, first):
    """Basis values and slopes of one axis into rows axis and AXES + axis of work, its first coefficient into first."""
    vector = vectors[table, axis]
    at = interval(knots, bins, axes, scales, vector, x)
    values, slopes = cubic(knots, inverses, at, x)
    work[axis, 0], work[axis, 1], work[axis, 2], work[axis, 3] = values
    work[AXES + axis, 0], work[AXES + axis, 1], work[AXES + axis, 2], work[AXES + axis, 3] = slopes
    first[axis] = at - DEGREE - axes[vector, 0]


@njit(cache=True, inline="always")
def evaluate(knots, inverses, bins, axes, scales, ranks, vectors, shapes, quantities, offsets, coefficients, table,
             point, values, slopes, row, work, first):
    """Values and slopes of one table of a bank at one point (3,), into values[row] (Q) and slopes[row] (3, Q).

    work (2 AXES, 4) and first (AXES,) are scratch arrays that the caller
    allocates once. Coefficients are stored quantity last, so that the
    quantities of one point share cache lines.
    """
    rank = ranks[table]
    count = quantities[table]
    offset = offsets[table]
    for axis in range(rank):
        weights(knots, inverses, bins, axes, scales, vectors, table, axis, point[axis], work, first)

    if rank == 1:
        for q in range(count):
            base = offset + first[0] * count + q
            c_0, c_1, c_2, c_3 = (coefficients[base], coefficients[base + count], coefficients[base + 2 * count],
                                  coefficients[base + 3 * count])
            values[row, q] = (work[0, 0] * c_0 + work[0, 1] * c_1) + (work[0, 2] * c_2 + work[0, 3] * c_3)
            slopes[row, 0, q] = (work[3, 0] * c_0 + work[3, 1] * c_1) + (work[3, 2] * c_2 + work[3, 3] * c_3)
            slopes[row, 1, q] = 0.0
            slopes[row, 2, q] = 0.0
        return

    if rank == 2:
        stride_0 = shapes[table, 1] * count
        for q in range(count):
            value = 0.0
            along_0 = 0.0
            along_1 = 0.0
            for a in range(DEGREE + 1):
                base = offset + (first[0] + a) * stride_0 + first[1] * count + q
                c_0, c_1, c_2, c_3 = (coefficients[base], coefficients[base + count],
                                      coefficients[base + 2 * count], coefficients[base + 3 * count])
                inner = (work[1, 0] * c_0 + work[1, 1] * c_1) + (work[1, 2] * c_2 + work[1, 3] * c_3)
                inner_slope = (work[4, 0] * c_0 + work[4, 1] * c_1) + (work[4, 2] * c_2 + work[4, 3] * c_3)
                value += work[0, a] * inner
                along_0 += work[3, a] * inner
                along_1 += work[0, a] * inner_slope
            values[row, q] = value
            slopes[row, 0, q] = along_0
            slopes[row, 1, q] = along_1
            slopes[row, 2, q] = 0.0
        return

    # Sums over the first two axes keep the four coefficients of the last apart, as twelve independent chains,
    # and meet its weights only at the end
    stride_1 = shapes[table, 2] * count
    stride_0 = shapes[table, 1] * stride_1
    for q in range(count):
        value_0 = value_1 = value_2 = value_3 = 0.0
        along_a_0 = along_a_1 = along_a_2 = along_a_3 = 0.0
        along_b_0 = along_b_1 = along_b_2 = along_b_3 = 0.0
        for a in range(DEGREE + 1):
            for b in range(DEGREE + 1):
                base = offset + (first[0] + a) * stride_0 + (first[1] + b) * stride_1 + first[2] * count + q
                c_0, c_1, c_2, c_3 = (coefficients[base], coefficients[base + count],
                                      coefficients[base + 2 * count], coefficients[base + 3 * count])
                weight = work[0, a] * work[1, b]
                weight_a = work[3, a] * work[1, b]
                weight_b = work[0, a] * work[4, b]
                value_0 += weight * c_0
                value_1 += weight * c_1
                value_2 += weight * c_2
                value_3 += weight * c_3
                along_a_0 += weight_a * c_0
                along_a_1 += weight_a * c_1
                along_a_2 += weight_a * c_2
                along_a_3 += weight_a * c_3
                along_b_0 += weight_b * c_0
                along_b_1 += weight_b * c_1
                along_b_2 += weight_b * c_2
                along_b_3 += weight_b * c_3
        values[row, q] = (work[2, 0] * value_0 + work[2, 1] * value_1) + (work[2, 2] * value_2 + work[2, 3] * value_3)
        slopes[row, 0, q] = ((work[2, 0] * along_a_0 + work[2, 1] * along_a_1)
                             + (work[2, 2] * along_a_2 + work[2, 3] * along_a_3))
        slopes[row, 1, q] = ((work[2, 0] * along_b_0 + work[2, 1] * along_b_1)
                             + (work[2, 2] * along_b_2 + work[2, 3] * along_b_3))
        slopes[row, 2, q] = ((work[5, 0] * value_0 + work[5, 1] * value_1)
                             + (work[5, 2] * value_2 + work[5, 3] * value_3))


@njit(cache=True)
def evaluate_many(knots, inverses, bins, axes, scales, ranks, vectors, shapes, quantities, offsets, coefficients,
                  tables, points, values, slopes):
    work = np.zeros((2 * AXES, DEGREE + 1))
    first = np.zeros(AXES, np.int64)
    for n in range(len(tables)):
        evaluate(knots, inverses, bins, axes, scales, ranks, vectors, shapes, quantities, offsets, coefficients,
                 tables[n], points[n], values, slopes, n, work, first)


# CIRCUITS

@njit(cache=True)
def stamp(volts, capacitance, conductance, knots, inverses, bins, axes, scales, ranks, vectors, shapes, quantities,
          offsets, coefficients, instance_nodes, instance_counts, instance_tables, junction_nodes, junction_tables,
          stage_nodes, stage_tables, q, dq, f, df):
    """Charges, currents and their slopes at the kept nets, the leading columns, for every row of volts.

    An instance's table instance_tables[n] gives the currents into drain and
    source and the next table the charges at gate, drain and source, over
    (g, u, m). Their slopes over the nodes (g, d, s) follow from
    d/dv_d = d/du + d/dm / 2 and d/dv_s = -d/du + d/dm / 2. A stage's table
    stage_tables[n] gives the current into its output and the next table its
    output and Miller charges, over the (input, output) of stage_nodes[n].
    """
    rows, size = volts.shape
    kept = q.shape[1]
    width = max(1, quantities.max()) if len(quantities) else 1
    point = np.zeros(AXES)
    values = np.zeros((1, width))
    slopes = np.zeros((1, AXES, width))
    over = np.zeros((AXES, width))
    work = np.zeros((2 * AXES, DEGREE + 1))
    first = np.zeros(AXES, np.int64)
    for row in range(rows):
        v = volts[row]

        # Linear parts
        for i in range(kept):
            charge = 0.0
            current = 0.0
            for j in range(size):
                charge += capacitance[i, j] * v[j]
                current += conductance[i, j] * v[j]
            q[row, i] = charge
            f[row, i] = current
            for j in range(kept):
                dq[row, i, j] = capacitance[i, j]
                df[row, i, j] = conductance[i, j]

        # Cores
        for n in range(len(instance_counts)):
            drain, source = instance_nodes[n, 1], instance_nodes[n, 2]
            point[0] = v[instance_nodes[n, 0]]
            point[1] = v[drain] - v[source]
            point[2] = 0.5 * (v[drain] + v[source])
            multiple = instance_counts[n]
            for part in range(2):
                table = instance_tables[n] + part
                evaluate(knots, inverses, bins, axes, scales, ranks, vectors, shapes, quantities, offsets, coefficients,
                         table, point, values, slopes, 0, work, first)
                target = f if part == 0 else q
                slope_target = df if part == 0 else dq
                for k in range(quantities[table]):
                    over[0, k] = slopes[0, 0, k]
                    over[1, k] = slopes[0, 1, k] + 0.5 * slopes[0, 2, k]
                    over[2, k] = -slopes[0, 1, k] + 0.5 * slopes[0, 2, k]

                    # Currents flow into drain and source, charges sit at gate, drain and source
                    node = instance_nodes[n, k + 1 - part]
                    if node >= kept:
                        continue
                    target[row, node] += multiple * values[0, k]
                    for p in range(AXES):
                        column = instance_nodes[n, p]
                        if column < kept:
                            slope_target[row, node, column] += multiple * over[p, k]

        # Junctions, current then charge at their one node
        for n in range(len(junction_nodes)):
            node = junction_nodes[n]
            if node >= kept:
                continue
            point[0] = v[node]
            evaluate(knots, inverses, bins, axes, scales, ranks, vectors, shapes, quantities, offsets, coefficients,
                     junction_tables[n], point, values, slopes, 0, work, first)
            f[row, node] += values[0, 0]
            df[row, node, node] += slopes[0, 0, 0]
            q[row, node] += values[0, 1]
            dq[row, node, node] += slopes[0, 0, 1]

        # Stages, current and output charge at the output and Miller charge at the input
        point[2] = 0.0
        for n in range(len(stage_tables)):
            source, node = stage_nodes[n, 0], stage_nodes[n, 1]
            point[0] = v[source]
            point[1] = v[node]
            for part in range(2):
                evaluate(knots, inverses, bins, axes, scales, ranks, vectors, shapes, quantities, offsets, coefficients,
                         stage_tables[n] + part, point, values, slopes, 0, work, first)
                for k in range(1 + part):
                    target = node if k == 0 else source
                    if target >= kept:
                        continue
                    if part == 0:
                        f[row, target] += values[0, 0]
                    else:
                        q[row, target] += values[0, k]
                    for p in range(2):
                        column = stage_nodes[n, p]
                        if column < kept:
                            if part == 0:
                                df[row, target, column] += slopes[0, p, 0]
                            else:
                                dq[row, target, column] += slopes[0, p, k]


# NEWTON

SOLVED = 0
NOT_FINITE = 1
SINGULAR = 2


@njit(cache=True)
def newton_update(x, q, dq, f, df, charge_weight, current_weight, history, tolerance, limit, residuals, steps,
                  done):
    """One Newton update of every row on the residual a q - b f + history with Jacobian a dq - b df.

    a and b are per row. Each row is solved by Gaussian elimination with
    partial pivoting, its step limited to limit volts per node, and x, q and f
    moved along it, q and f by the Jacobian. done marks the rows whose whole
    step is within tolerance. Returns SOLVED, or NOT_FINITE or SINGULAR with
    the first row that is.
    """
    rows, n = q.shape
    matrix = np.empty((n, n))
    vector = np.empty(n)
    for row in range(rows):
        a, b = charge_weight[row], current_weight[row]
        total = 0.0
        for i in range(n):
            residuals[row, i] = a * q[row, i] - b * f[row, i] + history[row, i]
            vector[i] = -residuals[row, i]
            total += x[row, i] + q[row, i] + f[row, i]
            for j in range(n):
                matrix[i, j] = a * dq[row, i, j] - b * df[row, i, j]
                total += dq[row, i, j] + df[row, i, j]

        # A NaN or infinity anywhere makes the sum non-finite
        if not np.isfinite(total):
            return NOT_FINITE, row

        # Elimination
        for k in range(n):
            pivot = k
            largest = abs(matrix[k, k])
            for i in range(k + 1, n):
                if abs(matrix[i, k]) > largest:
                    largest = abs(matrix[i, k])
                    pivot = i
            if not largest > 0.0:
                return SINGULAR, row
            if pivot != k:
                for j in range(k, n):
                    matrix[k, j], matrix[pivot, j] = matrix[pivot, j], matrix[k, j]
                vector[k], vector[pivot] = vector[pivot], vector[k]
            for i in range(k + 1, n):
                factor = matrix[i, k] / matrix[k, k]
                if factor != 0.0:
                    for j in range(k + 1, n):
                        matrix[i, j] -= factor * matrix[k, j]
                    vector[i] -= factor * vector[k]

        # Back substitution
        for i in range(n - 1, -1, -1):
            total = vector[i]
            for j in range(i + 1, n):
                total -= matrix[i, j] * steps[row, j]
            steps[row, i] = total / matrix[i, i]

        # Limited update, with q and f carried along it
        done[row] = True
        for i in range(n):
            vector[i] = min(max(steps[row, i], -limit), limit)
            done[row] = done[row] and abs(steps[row, i]) <= tolerance[row, i]
        for i in range(n):
            x[row, i] += vector[i]
            charge = 0.0
            current = 0.0
            for j in range(n):
                charge += dq[row, i, j] * vector[j]
                current += df[row, i, j] * vector[j]
            q[row, i] += charge
            f[row, i] += current
    return SOLVED, -1
