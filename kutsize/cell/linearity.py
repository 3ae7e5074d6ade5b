# ----------------------------------------------------------------------------
# linearity.py          static INL and DNL of segmented arrays
# ----------------------------------------------------------------------------

import math
import re

import numpy as np
from scipy import stats

SAMPLES = 20000
SEED = 20240613
ITERATIONS = 32
SPLIT = re.compile(r"(?:(\d+)u)?(?:(\d+)b)?")


# ============================================================================
# Arguments
# ============================================================================

def _check_bits(bits):
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or bits < 1:
        raise ValueError(f"bits must be a whole number of at least 1, got {bits!r}")


def _check_segments(unary_bits, binary_bits):
    for name, value in (("unary_bits", unary_bits), ("binary_bits", binary_bits)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
            raise ValueError(f"{name} must be a whole number of at least 0, got {value!r}")
    if unary_bits + binary_bits < 1:
        raise ValueError("the array needs at least one bit")


def _check_split(bits, unary_bits, binary_bits):
    _check_segments(unary_bits, binary_bits)
    if unary_bits + binary_bits != bits:
        raise ValueError(f"{unary_bits} unary and {binary_bits} binary bits "
                         f"do not make {bits} bits")


def _check_yield(yield_):
    if not 0 < yield_ < 1:
        raise ValueError(f"yield must lie strictly between 0 and 1, got {yield_!r}")


def _check_positive(name, value):
    if not value > 0 or not math.isfinite(value):
        raise ValueError(f"{name} must be a positive number of LSB, got {value!r}")


def parse_split(text, bits):
    """Unary and binary bits of a split such as 3u3b, 6b or 6u."""
    _check_bits(bits)
    match = SPLIT.fullmatch(text.strip().lower()) if isinstance(text, str) else None
    if match is None or match.group(1) is None and match.group(2) is None:
        raise ValueError(f"split {text!r} is not of the form NuMb, Nb or Nu (as in 3u3b)")

    unary_bits = int(match.group(1) or 0)
    binary_bits = int(match.group(2) or 0)
    if unary_bits + binary_bits != bits:
        raise ValueError(f"split {text!r} has {unary_bits + binary_bits} bits, "
                         f"the converter has {bits}")
    return unary_bits, binary_bits


# ============================================================================
# Array and transfer
# ============================================================================

def cell_units(unary_bits, binary_bits):
    """Units of each cell, unary cells in switching order, then binary from the largest."""
    _check_segments(unary_bits, binary_bits)
    unary = [2 ** binary_bits] * (2 ** unary_bits - 1)
    binary = [2 ** k for k in reversed(range(binary_bits))]
    return unary + binary


def switching(unary_bits, binary_bits):
    """Codes x cells matrix, 1 where a code turns a cell on."""
    units = cell_units(unary_bits, binary_bits)
    codes = np.arange(2 ** (unary_bits + binary_bits))
    unary_count = 2 ** unary_bits - 1

    thermometer = np.arange(unary_count) < (codes >> binary_bits)[:, None]
    weights = np.array(units[unary_count:], dtype=int)
    binary = (codes[:, None] & weights) != 0
    return np.hstack([thermometer, binary]).astype(float)


def transfer(cell_currents, unary_bits, binary_bits):
    """Output at every code, from one set of cell currents or samples x cells."""
    matrix = switching(unary_bits, binary_bits)
    currents = np.asarray(cell_currents, dtype=float)
    if currents.ndim not in (1, 2) or currents.shape[-1] != matrix.shape[1]:
        raise ValueError(f"cell currents of shape {currents.shape} do not match the "
                         f"{matrix.shape[1]} cells of {unary_bits}u{binary_bits}b")
    return currents @ matrix.T


# ============================================================================
# INL and DNL
# ============================================================================

def _errors(outputs):
    lsb = (outputs[..., -1] - outputs[..., 0]) / (outputs.shape[-1] - 1)
    steps = outputs - outputs[..., :1]
    codes = np.arange(outputs.shape[-1])
    with np.errstate(divide="ignore", invalid="ignore"):
        inl = np.abs(steps / lsb[..., None] - codes).max(axis=-1)
        dnl = np.abs(np.diff(outputs, axis=-1) / lsb[..., None] - 1).max(axis=-1)
    return inl, dnl, lsb


def inl_dnl(outputs):
    """Largest absolute INL and DNL in LSB against the endpoint line."""
    values = np.asarray(outputs, dtype=float)
    if values.ndim not in (1, 2) or values.shape[-1] < 2:
        raise ValueError(f"outputs must be codes or samples x codes with at least "
                         f"two codes, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("outputs hold a value that is not finite")

    inl, dnl, lsb = _errors(values)
    if np.any(lsb <= 0):
        raise ValueError("full scale does not rise from the first code to the last")
    if values.ndim == 1:
        return float(inl), float(dnl)
    return inl, dnl


# ============================================================================
# Unit sigma for a linearity yield
# ============================================================================

def closed_form_sigma(bits, inl, yield_):
    """Unit sigma(I)/I for an INL yield, after Van den Bosch."""
    _check_bits(bits)
    _check_positive("inl", inl)
    _check_yield(yield_)
    z = stats.norm.ppf(0.5 + yield_ / 2)
    return float(inl / (z * math.sqrt(2 ** bits)))


def unit_deviates(unary_bits, binary_bits, samples=SAMPLES, seed=SEED):
    """Standard normal deviate of every unit, summed per cell: samples x cells."""
    if isinstance(samples, bool) or not isinstance(samples, (int, np.integer)) or samples < 1:
        raise ValueError(f"samples must be a whole number of at least 1, got {samples!r}")
    units = cell_units(unary_bits, binary_bits)
    rng = np.random.default_rng(seed)
    deviates = rng.standard_normal((samples, sum(units)))
    edges = np.cumsum([0] + units[:-1])
    return np.add.reduceat(deviates, edges, axis=1)


def _check_limits(bits, unary_bits, binary_bits, inl, dnl):
    _check_bits(bits)
    _check_split(bits, unary_bits, binary_bits)
    _check_positive("inl", inl)
    if dnl is not None:
        _check_positive("dnl", dnl)


def linearity_yield(sigma, bits, unary_bits, binary_bits, inl, dnl=None,
                    samples=SAMPLES, seed=SEED):
    """Fraction of sampled arrays within the INL (and DNL) limit at a unit sigma(I)/I."""
    _check_limits(bits, unary_bits, binary_bits, inl, dnl)
    if not sigma >= 0 or not math.isfinite(sigma):
        raise ValueError(f"sigma must be a finite number of at least 0, got {sigma!r}")
    deviates = unit_deviates(unary_bits, binary_bits, samples, seed)

    units = np.array(cell_units(unary_bits, binary_bits), dtype=float)
    outputs = transfer(units + sigma * deviates, unary_bits, binary_bits)
    inl_values, dnl_values, lsb = _errors(outputs)

    # a sample whose full scale falls fails rather than raising
    passing = (lsb > 0) & (inl_values <= inl)
    if dnl is not None:
        passing &= dnl_values <= dnl
    return float(np.mean(passing))


def monte_carlo_sigma(bits, unary_bits, binary_bits, inl, yield_, dnl=None,
                      samples=SAMPLES, seed=SEED):
    """Largest unit sigma(I)/I at which the sampled arrays meet the yield."""
    _check_limits(bits, unary_bits, binary_bits, inl, dnl)
    _check_yield(yield_)
    deviates = unit_deviates(unary_bits, binary_bits, samples, seed)

    # With the deviates fixed, code k is k + sigma e_k units and
    # INL_k = sigma (last e_k - k e_last) / (last + sigma e_last), likewise DNL,
    # so each sample reduces to three numbers for the whole bisection.
    errors = transfer(deviates, unary_bits, binary_bits)
    last = errors.shape[1] - 1
    full = errors[:, -1]
    inl_worst = np.abs(last * errors - np.arange(last + 1) * full[:, None]).max(axis=1)
    dnl_worst = np.abs(last * np.diff(errors, axis=1) - full[:, None]).max(axis=1)

    def meets(sigma):
        scale = last + sigma * full
        passing = (scale > 0) & (sigma * inl_worst <= inl * scale)
        if dnl is not None:
            passing &= sigma * dnl_worst <= dnl * scale
        return np.mean(passing) >= yield_

    # bracket
    low = 0.0
    high = closed_form_sigma(bits, inl, yield_)
    for _ in range(ITERATIONS):
        if not meets(high):
            break
        low, high = high, 2 * high
    else:
        raise ValueError(f"the yield is still met at a unit sigma of {low:.3g}")

    # bisection
    for _ in range(ITERATIONS):
        middle = (low + high) / 2
        if meets(middle):
            low = middle
        else:
            high = middle
    return low
