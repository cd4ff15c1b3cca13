"""Statistics of the fits"""

import math

import numpy as np

# Reweighting passes of a variance fit; each pass weights by the previous pass's fitted variances
PASSES = 50


class StatsError(ValueError):
    pass


def normal_quantile(probability):
    """Point of the standard normal distribution below which the given probability lies."""
    if not 0 < probability < 1:
        raise StatsError(f"a probability must lie between 0 and 1, got {probability}")
    low, high = -40.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if 0.5 * math.erfc(-middle / math.sqrt(2)) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def gamma_lower(shape, x):
    """Regularized lower incomplete gamma function P(shape, x)."""
    if x <= 0:
        return 0.0
    if x < shape + 1:
        # series
        term = total = 1 / shape
        for step in range(1, 10000):
            term *= x / (shape + step)
            total += term
            if term < total * 1e-16:
                break
        return total * math.exp(-x + shape * math.log(x) - math.lgamma(shape))

    # continued fraction of the upper part, in Lentz's form
    tiny = 1e-300
    b = x + 1 - shape
    c = 1 / tiny
    d = 1 / b
    h = d
    for step in range(1, 10000):
        a = -step * (step - shape)
        b += 2
        d = a * d + b
        d = tiny if abs(d) < tiny else d
        c = b + a / c
        c = tiny if abs(c) < tiny else c
        d = 1 / d
        h *= d * c
        if abs(d * c - 1) < 1e-16:
            break
    return 1 - math.exp(-x + shape * math.log(x) - math.lgamma(shape)) * h


def chi2_cdf(x, dof):
    if dof < 1:
        raise StatsError(f"chi-square needs at least one degree of freedom, got {dof}")
    return gamma_lower(dof / 2, x / 2)


def chi2_quantile(probability, dof):
    """Point of the chi-square distribution below which the given probability lies."""
    if not 0 < probability < 1:
        raise StatsError(f"a probability must lie between 0 and 1, got {probability}")
    low, high = 0.0, dof + 100 * math.sqrt(2 * dof) + 100
    for _ in range(200):
        middle = (low + high) / 2
        if chi2_cdf(middle, dof) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sigma_band(sigma, samples, probability):
    """Two-sided band of a sample sigma of `samples` draws about a true sigma."""
    dof = samples - 1
    tail = (1 - probability) / 2
    return (sigma * math.sqrt(chi2_quantile(tail, dof) / dof), sigma * math.sqrt(chi2_quantile(1 - tail, dof) / dof))


def weighted_fit(variances, samples, matrix):
    """Least squares of sample variances on the columns of a matrix, each weighted by its fitted variance.

    A sample variance of n draws has a variance of 2 sigma⁴/(n − 1), taken at the fitted sigma, because
    weighting by each size's own sample variance pulls the fit low. Returns the coefficients, their
    covariance and the fitted variances.
    """
    variances = np.asarray(variances, float)
    matrix = np.asarray(matrix, float)
    if variances.ndim != 1 or matrix.shape[0] != variances.size or matrix.shape[1] < 1:
        raise StatsError(f"{variances.size} variances and a design of shape {matrix.shape} do not match")
    if not np.all(np.isfinite(variances)) or not np.all(np.isfinite(matrix)):
        raise StatsError("a variance or a design value is not a number")
    if np.any(variances <= 0):
        raise StatsError("a sample variance is zero or negative, so the samples did not vary")
    if samples < 2:
        raise StatsError(f"a variance needs at least two samples, got {samples}")
    fitted = variances.copy()
    for _ in range(PASSES):
        weights = (samples - 1) / (2 * np.maximum(fitted, variances.max() * 1e-9) ** 2)
        normal = matrix.T @ (matrix * weights[:, None])
        if np.linalg.matrix_rank(normal) < matrix.shape[1]:
            raise StatsError("the sizes can't tell the terms of the form apart")
        coefficients = np.linalg.solve(normal, matrix.T @ (weights * variances))
        updated = matrix @ coefficients
        if np.any(updated <= 0):
            break
        if np.allclose(updated, fitted, rtol=1e-12, atol=0):
            fitted = updated
            break
        fitted = updated
    weights = (samples - 1) / (2 * np.maximum(fitted, variances.max() * 1e-9) ** 2)
    covariance = np.linalg.inv(matrix.T @ (matrix * weights[:, None]))
    return coefficients, covariance, matrix @ coefficients
