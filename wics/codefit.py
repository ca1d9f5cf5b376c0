# ==============================================================================
# codefit.py
# Straight-line fit of codes against dc input levels
# ==============================================================================
import numpy as np

CODE_RANGE = 1024
LEAST_SPAN = 0.75


class FitError(Exception):
    pass


def fit(levels_v, codes):
    """Fit codes = gain * level + offset by least squares.

    Returns (worst distance in LSB, gain in codes per volt, offset). The fit
    refuses codes that do not rise with the level, or that span less than
    three quarters of the code range, because a small distance from a line
    through such codes would hide a broken converter.
    """
    levels = np.asarray(levels_v, dtype=float)
    values = np.asarray(codes, dtype=float)
    if levels.ndim != 1 or levels.shape != values.shape or levels.size < 3:
        raise FitError(f"need matching lists of at least 3 levels and codes, got {levels.shape} and {values.shape}")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(values))):
        raise FitError("levels or codes hold nan or inf")
    order = np.argsort(levels)
    levels, values = levels[order], values[order]
    if np.any(np.diff(levels) <= 0):
        raise FitError("two levels are equal")
    if np.any(np.diff(values) <= 0):
        raise FitError(f"codes do not rise with the level: {values.astype(int).tolist()}")
    span = values[-1] - values[0]
    if span < LEAST_SPAN * (CODE_RANGE - 1):
        raise FitError(f"codes span {span:.0f}, less than {LEAST_SPAN:.0%} of the range")
    gain, offset = np.polyfit(levels, values, 1)
    distance = values - (gain * levels + offset)
    return float(np.max(np.abs(distance))), float(gain), float(offset)


def lsb_mv(gain_codes_per_volt):
    return 1e3 / gain_codes_per_volt
