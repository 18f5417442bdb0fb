"""Pass-array equation and its least-squares fit"""

import math

# Order of the pass array's parameters in a fit
PASS_NAMES = ["pass_vt", "pass_vslope", "pass_k", "pass_theta", "pass_vdsat_ratio", "pass_vdsat_min", "pass_shape",
              "pass_lambda", "pass_dibl"]


def pass_current(values, vsg, vsd):
    """Drain current of the pass array, as the model writes it."""
    vt, vslope, k, theta, vdsat_ratio, vdsat_min, shape, lam, dibl = values
    if vsd <= 0.0:
        return 0.0
    argument = (vsg - vt + dibl * vsd) / (2.0 * vslope)
    softplus = argument + math.log1p(math.exp(-argument)) if argument > 30.0 else math.log1p(math.exp(argument))
    veff = 2.0 * vslope * softplus
    isat = k * veff * veff / (1.0 + theta * veff)
    vdsat = vdsat_ratio * veff + vdsat_min
    vde = vsd / (1.0 + (vsd / vdsat) ** shape) ** (1.0 / shape)
    share = vde / vdsat
    return isat * (2.0 - share) * share * (1.0 + lam * vsd)


def solve(matrix, vector):
    """Solve a small dense system by Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise ValueError("singular system")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= factor * rows[column][index]
    result = [0.0] * size
    for row in reversed(range(size)):
        total = rows[row][size] - sum(rows[row][index] * result[index] for index in range(row + 1, size))
        result[row] = total / rows[row][row]
    return result


def fit(function, start, points, iterations=200, scales=None):
    """Levenberg-Marquardt on residuals function(values, point) and return the values and the rms residual.

    Each parameter moves in its own scale, so the step is taken on the parameters divided by their scale.
    """
    values = list(start)
    scales = scales or [abs(value) if value else 1.0 for value in values]
    damping = 1e-3

    def cost(trial):
        try:
            return sum(function(trial, point) ** 2 for point in points)
        except (ValueError, OverflowError, ZeroDivisionError):
            return math.inf

    current = cost(values)
    for _ in range(iterations):
        residuals = [function(values, point) for point in points]
        jacobian = []
        for index, value in enumerate(values):
            shifted = list(values)
            step = 1e-6 * scales[index]
            shifted[index] = value + step
            jacobian.append([(function(shifted, point) - residual) / step * scales[index]
                             for point, residual in zip(points, residuals)])
        size = len(values)
        normal = [[sum(a * b for a, b in zip(jacobian[i], jacobian[j])) for j in range(size)] for i in range(size)]
        gradient = [-sum(a * r for a, r in zip(jacobian[i], residuals)) for i in range(size)]
        improved = False
        while damping < 1e12:
            damped = [[normal[i][j] + (damping * normal[i][i] if i == j else 0.0) for j in range(size)]
                      for i in range(size)]
            try:
                step = solve(damped, gradient)
            except ValueError:
                damping *= 10.0
                continue
            trial = [value + delta * scale for value, delta, scale in zip(values, step, scales)]
            trial_cost = cost(trial)
            if trial_cost < current:
                improved = current - trial_cost > 1e-12 * current
                values, current = trial, trial_cost
                damping = max(damping / 3.0, 1e-9)
                break
            damping *= 10.0
        if not improved:
            break
    return values, math.sqrt(current / len(points))
