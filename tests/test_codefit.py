# ==============================================================================
# test_codefit.py
# Code fit on ideal, bent, swapped-weight and broken code sets
# ==============================================================================
import numpy as np
import pytest

from wics import codefit, sar

LEVELS = -0.9 + 0.12 * np.arange(16)


def ideal_codes(levels, lsb=sar.REAL_LSB, weights=sar.CODE_WEIGHTS):
    codes = []
    for level in levels:
        bits = sar.decisions(level / lsb)
        value = sum(weight * bit for weight, bit in zip(weights, bits)) - sar.CODE_OFFSET
        codes.append(min(max(value, 0), sar.CODE_MAX))
    return np.array(codes)


def test_ideal_codes_fit_within_half_lsb():
    error, gain, _ = codefit.fit(LEVELS, ideal_codes(LEVELS))
    assert error <= 0.6
    assert codefit.lsb_mv(gain) == pytest.approx(sar.REAL_LSB * 1e3, rel=2e-3)


def test_known_bend_is_reported():
    codes = ideal_codes(LEVELS).astype(float)
    codes[7] += 5
    error, _, _ = codefit.fit(LEVELS, codes)

    # a 5-code bump on one of 16 points leaves 5 * (1 - 1/16 - ...) = 4.68 from
    # the line, give or take the half code of quantization
    assert 4.0 < error < 5.5


def swapped(first, second):
    weights = list(sar.CODE_WEIGHTS)
    weights[first], weights[second] = weights[second], weights[first]
    return ideal_codes(LEVELS, weights=weights)


def test_swapped_small_weights_are_reported():
    # 64 and 32 exchanged keep the codes rising but bend them by tens of codes
    error, _, _ = codefit.fit(LEVELS, swapped(3, 4))
    assert error > 20


def test_swapped_large_weights_fail():
    with pytest.raises(codefit.FitError, match="rise"):
        codefit.fit(LEVELS, swapped(2, 3))


def test_falling_or_narrow_codes_fail():
    codes = ideal_codes(LEVELS)
    with pytest.raises(codefit.FitError, match="rise"):
        codefit.fit(LEVELS, codes[::-1])
    with pytest.raises(codefit.FitError, match="span"):
        codefit.fit(LEVELS, 400 + np.arange(16) * 20)
    stuck = codes.copy()
    stuck[5] = stuck[4]
    with pytest.raises(codefit.FitError, match="rise"):
        codefit.fit(LEVELS, stuck)


def test_garbled_input_fails():
    with pytest.raises(codefit.FitError):
        codefit.fit(LEVELS[:5], ideal_codes(LEVELS))
    codes = ideal_codes(LEVELS).astype(float)
    codes[3] = np.nan
    with pytest.raises(codefit.FitError):
        codefit.fit(LEVELS, codes)
