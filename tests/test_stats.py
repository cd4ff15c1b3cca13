"""Fit statistics tests"""

import math

import numpy as np
import pytest

from snalt.sizing import stats

# Points of the chi-square distribution from the printed tables: (probability, dof, point)
CHI2_TABLE = [(0.999, 1, 10.828), (0.999, 2, 13.816), (0.999, 3, 16.266), (0.999, 4, 18.467), (0.999, 5, 20.515),
              (0.999, 10, 29.588), (0.5, 39, 38.335), (0.025, 39, 23.654), (0.975, 39, 58.120)]

# Closed forms of the regularized lower incomplete gamma function
CLOSED_FORMS = {0.5: lambda x: math.erf(math.sqrt(x)), 1.0: lambda x: 1 - math.exp(-x)}


@pytest.mark.parametrize("probability, dof, point", CHI2_TABLE)
def test_chi2_quantile_against_table(probability, dof, point):
    found = stats.chi2_quantile(probability, dof)
    print(f"chi-square {probability} point of {dof} dof: {found:.4f}, table {point:.3f}")
    assert found == pytest.approx(point, abs=5e-4)
    assert stats.chi2_cdf(found, dof) == pytest.approx(probability, abs=1e-9)


def test_normal_quantile():
    for probability, point in [(0.999, 3.090), (0.95, 1.645), (0.5, 0.0), (0.05, -1.645)]:
        found = stats.normal_quantile(probability)
        print(f"normal {probability} point: {found:.5f}, table {point:.3f}")
        assert found == pytest.approx(point, abs=5e-4)


@pytest.mark.parametrize("shape", sorted(CLOSED_FORMS))
def test_gamma_lower_both_branches(shape):
    # take points on both sides of shape + 1, where the series gives way to the continued fraction
    for x in (0.01, 0.3, shape + 0.9, shape + 1.1, 2.5, 6.0, 20.0):
        branch = "series" if x < shape + 1 else "continued fraction"
        found, expected = stats.gamma_lower(shape, x), CLOSED_FORMS[shape](x)
        print(f"P({shape}, {x}) by {branch}: {found:.15f}, closed form {expected:.15f}")
        assert found == pytest.approx(expected, rel=1e-12, abs=1e-15)
    assert stats.gamma_lower(shape, 0.0) == 0.0
    assert stats.gamma_lower(shape, -1.0) == 0.0


def test_sigma_band_of_40_samples():
    # compare with the 95 % points of 39 dof, then check the 99.9 % band's tails directly
    low, high = stats.sigma_band(2.0, 40, 0.95)
    print(f"95 % band of a 40-sample sigma about 2 mV: {low:.4f} to {high:.4f} mV")
    assert low == pytest.approx(2.0 * math.sqrt(23.654 / 39), abs=1e-4)
    assert high == pytest.approx(2.0 * math.sqrt(58.120 / 39), abs=1e-4)
    low, high = stats.sigma_band(2.0, 40, 0.999)
    print(f"99.9 % band: {low:.4f} to {high:.4f} mV")
    assert stats.chi2_cdf(39 * (low / 2.0) ** 2, 39) == pytest.approx(0.0005, abs=1e-9)
    assert stats.chi2_cdf(39 * (high / 2.0) ** 2, 39) == pytest.approx(0.9995, abs=1e-9)
    assert low < 2.0 / 1.5 and high < 2.0 * 1.5


def test_weighted_fit_recovers_exact_coefficients():
    areas = np.array([0.25, 1.0, 1.0, 4.0, 1.0, 8.0])
    matrix = np.column_stack([1 / areas, np.ones_like(areas)])
    truth = np.array([25.0, 1.5])
    variances = matrix @ truth
    coefficients, covariance, fitted = stats.weighted_fit(variances, 40, matrix)
    print(f"fit of noise-free variances: {coefficients}, standard errors {np.sqrt(np.diag(covariance))}")
    assert coefficients == pytest.approx(truth, rel=1e-10)
    assert fitted == pytest.approx(variances, rel=1e-10)

    # check the covariance against the weights at the true variances
    weights = 39 / (2 * variances ** 2)
    assert covariance == pytest.approx(np.linalg.inv(matrix.T @ (matrix * weights[:, None])), rel=1e-9)


def test_weighted_fit_refuses_bad_input():
    areas = np.array([0.5, 1.0, 2.0, 8.0])
    matrix = np.column_stack([1 / areas, np.ones_like(areas)])
    variances = matrix @ np.array([4.0, 1.0])
    spoiled = matrix.copy()
    spoiled[2, 0] = math.nan
    cases = [
        ("do not match", variances[:3], 40, matrix),
        ("not a number", np.array([*variances[:3], math.nan]), 40, matrix),
        ("not a number", variances, 40, spoiled),
        ("zero or negative", np.array([*variances[:3], 0.0]), 40, matrix),
        ("zero or negative", np.array([*variances[:3], -1.0]), 40, matrix),
        ("at least two samples", variances, 1, matrix),
        ("can't tell the terms", variances, 40, np.column_stack([np.ones(4), 2 * np.ones(4)])),
    ]
    for message, values, samples, design in cases:
        with pytest.raises(stats.StatsError, match=message) as caught:
            stats.weighted_fit(values, samples, design)
        print(f"refused: {caught.value}")


def test_probabilities_and_dof_out_of_range():
    for probability in (0.0, 1.0, -0.1, 1.5):
        with pytest.raises(stats.StatsError, match="between 0 and 1"):
            stats.normal_quantile(probability)
        with pytest.raises(stats.StatsError, match="between 0 and 1"):
            stats.chi2_quantile(probability, 4)
    with pytest.raises(stats.StatsError, match="at least one degree of freedom"):
        stats.chi2_cdf(1.0, 0)
    print("probabilities outside (0, 1) and zero dof refused")
