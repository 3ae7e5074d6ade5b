# ----------------------------------------------------------------------------
# test_cell_linearity.py INL, DNL and unit sigma of segmented arrays
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy import stats

from kutsize.cell import linearity

# Monte Carlo over closed-form sigma at 6 bits, INL 0.5 LSB, yield 0.95,
# measured 1.477 at the module's seed and 1.47 to 1.49 over seeds 0 to 4
CLOSED_FORM_RATIO = 1.48
RATIO_TOLERANCE = 0.10


# ============================================================================
# Split and cells
# ============================================================================

@pytest.mark.parametrize("text, split", [("3u3b", (3, 3)), ("6b", (0, 6)),
                                         ("6u", (6, 0)), ("2u4b", (2, 4))])
def test_split_forms(text, split):
    assert linearity.parse_split(text, 6) == split


def test_cell_units():
    assert linearity.cell_units(3, 3) == [8] * 7 + [4, 2, 1]
    assert linearity.cell_units(0, 6) == [32, 16, 8, 4, 2, 1]
    assert linearity.cell_units(6, 0) == [1] * 63
    assert sum(linearity.cell_units(2, 4)) == 63


# ============================================================================
# Transfer, INL and DNL against hand sums
# ============================================================================

def test_transfer_3u3b_at_chosen_codes():
    unary = [8.1, 7.9, 8.2, 7.8, 8.05, 7.95, 8.3]
    binary = [4.1, 1.9, 1.05]
    outputs = linearity.transfer(unary + binary, 3, 3)

    expected = {0: 0.0, 2: 1.9, 5: 5.15, 7: 7.05, 8: 8.1,
                31: 31.25, 32: 32.0, 63: 63.35}
    for code, value in expected.items():
        assert outputs[code] == pytest.approx(value, abs=1e-12), code

    both = linearity.transfer([unary + binary, [8] * 7 + [4, 2, 1]], 3, 3)
    assert both.shape == (2, 64)
    np.testing.assert_allclose(both[0], outputs)
    np.testing.assert_allclose(both[1], np.arange(64))


# 2-bit binary, cells of 2 and 1 units, full scale 3.2 and LSB 3.2 / 3:
#   cells       outputs               INL                           DNL
#   2.3, 0.9    0, 0.9, 2.3, 3.2      0, -0.15625,  0.15625, 0      -0.15625,  0.3125, -0.15625
#   1.9, 1.3    0, 1.3, 1.9, 3.2      0,  0.21875, -0.21875, 0       0.21875, -0.4375,  0.21875
@pytest.mark.parametrize("cells, outputs, inl, dnl", [
    ([2.3, 0.9], [0, 0.9, 2.3, 3.2], 0.15625, 0.3125),
    ([1.9, 1.3], [0, 1.3, 1.9, 3.2], 0.21875, 0.4375),
])
def test_inl_dnl_by_hand(cells, outputs, inl, dnl):
    transferred = linearity.transfer(cells, 0, 2)
    np.testing.assert_allclose(transferred, outputs, atol=1e-12)
    assert linearity.inl_dnl(transferred) == pytest.approx((inl, dnl), abs=1e-12)

    shifted = 5 + 2 * np.array(outputs)
    assert linearity.inl_dnl(shifted) == pytest.approx((inl, dnl), abs=1e-12)


def test_inl_dnl_of_samples():
    inl, dnl = linearity.inl_dnl([[0, 0.9, 2.3, 3.2], [0, 1.3, 1.9, 3.2]])
    np.testing.assert_allclose(inl, [0.15625, 0.21875], atol=1e-12)
    np.testing.assert_allclose(dnl, [0.3125, 0.4375], atol=1e-12)


# ============================================================================
# Unit sigma
# ============================================================================

def within_tolerance(monte_carlo, closed_form):
    return abs(monte_carlo / closed_form / CLOSED_FORM_RATIO - 1) <= RATIO_TOLERANCE


def test_monte_carlo_against_closed_form():
    closed_form = linearity.closed_form_sigma(6, 0.5, 0.95)
    monte_carlo = linearity.monte_carlo_sigma(6, 3, 3, 0.5, 0.95)
    print(f"\nunit sigma(I)/I for INL 0.5 LSB at 95 %, 3u3b: closed form "
          f"{closed_form:.4%}, Monte Carlo {monte_carlo:.4%}, "
          f"ratio {monte_carlo / closed_form:.3f}")

    assert closed_form == pytest.approx(0.5 / (1.959964 * 8), rel=1e-6)
    assert within_tolerance(monte_carlo, closed_form)
    for wrong in (2 * closed_form, closed_form / 2, 2 * monte_carlo, monte_carlo / 2):
        assert not within_tolerance(wrong, closed_form)


def test_all_unary_against_brownian_bridge():
    # The endpoint INL of a thermometer array is a Brownian bridge sampled at
    # its 63 codes, so the sigma lies a little above the one at which the
    # Kolmogorov bound of the continuous bridge meets the yield.
    bridge = 0.5 / (stats.kstwobign.ppf(0.95) * math.sqrt(63))
    monte_carlo = linearity.monte_carlo_sigma(6, 6, 0, 0.5, 0.95)
    print(f"\nunit sigma(I)/I for INL 0.5 LSB at 95 %, 6u: bridge bound "
          f"{bridge:.4%}, Monte Carlo {monte_carlo:.4%}")

    assert bridge < monte_carlo < 1.08 * bridge


@pytest.mark.parametrize("dnl", [None, 0.25])
def test_monte_carlo_repeats_and_brackets_the_yield(dnl):
    sigma = linearity.monte_carlo_sigma(6, 3, 3, 0.5, 0.95, dnl=dnl)
    assert linearity.monte_carlo_sigma(6, 3, 3, 0.5, 0.95, dnl=dnl) == sigma

    at_sigma = linearity.linearity_yield(sigma, 6, 3, 3, 0.5, dnl)
    above = linearity.linearity_yield(1.1 * sigma, 6, 3, 3, 0.5, dnl)
    print(f"\nyield with DNL limit {dnl}: {at_sigma:.4f} at sigma {sigma:.4%}, "
          f"{above:.4f} at 1.1 x sigma")
    assert at_sigma >= 0.95
    assert above < 0.95


# ============================================================================
# Bad inputs
# ============================================================================

@pytest.mark.parametrize("call", [
    lambda: linearity.parse_split("3x3b", 6),
    lambda: linearity.parse_split("", 6),
    lambda: linearity.parse_split("3u4b", 6),
    lambda: linearity.parse_split("0b", 0),
    lambda: linearity.closed_form_sigma(0, 0.5, 0.95),
    lambda: linearity.monte_carlo_sigma(0, 0, 0, 0.5, 0.95),
    lambda: linearity.monte_carlo_sigma(6, 3, 4, 0.5, 0.95),
    lambda: linearity.closed_form_sigma(6, 0.5, 0),
    lambda: linearity.closed_form_sigma(6, 0.5, 1),
    lambda: linearity.closed_form_sigma(6, 0.5, 1.5),
    lambda: linearity.monte_carlo_sigma(6, 3, 3, 0.5, 0),
    lambda: linearity.monte_carlo_sigma(6, 3, 3, 0.5, 1),
    lambda: linearity.monte_carlo_sigma(6, 3, 3, 0.5, 1.5),
    lambda: linearity.closed_form_sigma(6, 0, 0.95),
    lambda: linearity.monte_carlo_sigma(6, 3, 3, 0, 0.95),
    lambda: linearity.monte_carlo_sigma(6, 3, 3, 0.5, 0.95, dnl=0),
    lambda: linearity.monte_carlo_sigma(6, 3, 3, 0.5, 0.95, samples=0),
    lambda: linearity.inl_dnl([1.0, 1.5, 1.0]),
    lambda: linearity.inl_dnl([0.0, float("nan"), 2.0]),
    lambda: linearity.closed_form_sigma(6, float("nan"), 0.95),
])
def test_bad_inputs_raise(call):
    with pytest.raises(ValueError):
        call()
