# ----------------------------------------------------------------------------
# laws.py               mismatch laws and their weighted fit
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np
from scipy import stats

CONFIDENCE = 0.95
REJECT_P = 0.001
ITERATIONS = 8


@dataclass(frozen=True)
class Law:
    name: str
    coefficients: tuple
    terms: tuple          # functions of (w, l, area) giving each variance term
    per_instance: bool    # sigma of a group of M instances is sigma / sqrt(M)

    def design(self, geometries):
        return np.array([[term(g) for term in self.terms] for g in geometries], dtype=float)


def _area(g):
    return g["area_um2"]


LAWS = {
    "instance_area": Law("instance_area", ("A", "B"),
                         (lambda g: 1 / _area(g), lambda g: 1.0), True),
    "pelgrom": Law("pelgrom", ("A", "B"),
                   (lambda g: 1 / (g["w_um"] * g["l_um"]), lambda g: 1.0), False),
    "r3_cmc": Law("r3_cmc", ("Arsh", "Aw", "Al"),
                  (lambda g: 1 / (g["w_um"] * g["l_um"]),
                   lambda g: 1 / (g["w_um"] ** 2 * g["l_um"]),
                   lambda g: 1 / (g["w_um"] * g["l_um"] ** 2)), False),
}

# unit of each coefficient for a relative parameter and for one in volts
UNITS = {
    ("instance_area", "relative"): {"A": "um", "B": "1"},
    ("pelgrom", "relative"): {"A": "um", "B": "1"},
    ("pelgrom", "V"): {"A": "V um", "B": "V"},
    ("r3_cmc", "relative"): {"Arsh": "um", "Aw": "um^1.5", "Al": "um^1.5"},
}


class FitError(Exception):
    pass


# ============================================================================
# Weighted least squares on the variances
# ============================================================================

def sigma_error(sigma, samples):
    """Standard error of a normal sample's standard deviation."""
    return sigma / math.sqrt(2 * (samples - 1))


def fit_variance(design, variances, samples):
    """Variance coefficients, their covariance and chi-square.

    The weights come from the model's own variance at each point, refined a
    few times, because weights from the measured variances would favour the
    points that came out low.
    """
    design = np.asarray(design, dtype=float)
    variances = np.asarray(variances, dtype=float)
    samples = np.asarray(samples, dtype=float)
    points, count = design.shape
    if points <= count:
        raise FitError(f"{points} geometries cannot fit {count} coefficients with a test of fit")
    if np.any(samples < 3) or np.any(~np.isfinite(variances)) or np.any(variances <= 0):
        raise FitError("every geometry needs at least 3 samples and a positive, finite variance")

    model = variances.copy()
    for _ in range(ITERATIONS):
        spread = np.maximum(model, 0.05 * variances) * np.sqrt(2 / (samples - 1))
        weights = 1 / spread
        solution, *_ = np.linalg.lstsq(design * weights[:, None], variances * weights, rcond=None)
        model = design @ solution

    residual = (variances - model) / spread
    chi2 = float(residual @ residual)
    dof = points - count
    normal = (design * weights[:, None]).T @ (design * weights[:, None])
    covariance = np.linalg.inv(normal)
    # a rejected law keeps honest intervals by the Birge ratio
    birge = max(1.0, chi2 / dof)
    return solution, covariance * birge, chi2, dof


def fit(law, geometries, sigmas, samples, unit="relative"):
    """Fit one parameter's sigmas with a law; the record that the file holds."""
    design = law.design(geometries)
    variances = np.asarray(sigmas, dtype=float) ** 2
    solution, covariance, chi2, dof = fit_variance(design, variances, samples)
    z = stats.norm.ppf(0.5 + CONFIDENCE / 2)
    units = UNITS[(law.name, unit)]
    coefficients = {}
    for index, name in enumerate(law.coefficients):
        value = solution[index]
        half = z * math.sqrt(covariance[index, index])
        low, high = value - half, value + half
        coefficients[name] = {
            "value": math.sqrt(max(value, 0.0)),
            "interval": [math.sqrt(max(low, 0.0)), math.sqrt(max(high, 0.0))],
            "unit": units[name],
            "resolved": bool(low > 0),
        }
    p_value = float(stats.chi2.sf(chi2, dof))
    return {
        "law": law.name,
        "unit": "1" if unit == "relative" else unit,
        "coefficients": coefficients,
        "squares": [float(value) for value in solution],
        "covariance": covariance.tolist(),
        "chi2": chi2,
        "dof": dof,
        "p_value": p_value,
        "law_fits": bool(p_value >= REJECT_P),
    }


# ============================================================================
# Query
# ============================================================================

def sigma(record, geometry, count=1):
    """Sigma of a parameter at a geometry, with its interval from the fit's covariance."""
    law = LAWS[record["law"]]
    terms = np.array([term(geometry) for term in law.terms])
    variance = float(terms @ np.asarray(record["squares"]))
    spread = float(np.sqrt(terms @ np.asarray(record["covariance"]) @ terms))
    half = stats.norm.ppf(0.5 + CONFIDENCE / 2) * spread
    scale = count if law.per_instance else 1
    low, high = max(variance - half, 0.0), max(variance + half, 0.0)
    return (math.sqrt(max(variance, 0.0) / scale),
            (math.sqrt(low / scale), math.sqrt(high / scale)))


def covers(entry, value):
    """Whether a coefficient's interval holds a value."""
    low, high = entry["interval"]
    return low <= value <= high
