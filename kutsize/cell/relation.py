# ----------------------------------------------------------------------------
# relation.py           collector-current mismatch of a degenerated unit
# ----------------------------------------------------------------------------

import math

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19


def thermal_voltage(temp_c=27.0):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def weights(gm_r, alpha):
    """Factors of dIS/IS and of (dalphaF/alphaF - dR/R) in dIC/IC."""
    loop = gm_r / alpha
    return 1 / (1 + loop), loop / (1 + loop)


def predict(gm_r, alpha, d_is, d_alpha, d_r):
    """dIC/IC of a unit from its deviations, one sample or arrays of them."""
    is_weight, r_weight = weights(gm_r, alpha)
    return is_weight * d_is + r_weight * (d_alpha - d_r)


def terms(gm_r, alpha, sigma_is, sigma_alpha, sigma_r):
    """The IS, alphaF and resistor terms of sigma(I)/I, and their total."""
    is_weight, r_weight = weights(gm_r, alpha)
    found = {"is": is_weight * sigma_is, "alpha": r_weight * sigma_alpha,
             "resistor": r_weight * sigma_r}
    found["total"] = math.sqrt(sum(value ** 2 for value in found.values()))
    return found
