# ==============================================================================
# test_post_dac.py
# StrongARM-side errors of the dac bench on known arrays
# ==============================================================================
import numpy as np
import pytest

from wics import post_dac


def arrays():
    """Residues and errors of three conversions, steps 1..10, in LSB."""
    residue = np.full((3, 10), 40.0)
    error = np.zeros((3, 10))
    return residue, error


def test_exact_steps_count_only_close_residues():
    residue, error = arrays()
    residue[1, 7], error[1, 7] = 1.5, 0.3     # step 8, close: counted
    residue[2, 8], error[2, 8] = 2.5, 0.9     # step 9, outside 2 LSB: left out
    residue[0, 3], error[0, 3] = 10.0, -0.6   # step 4, linear: redundant
    worst = post_dac.strongarm_errors(residue, error)
    assert worst["exact"] == pytest.approx(0.3)
    assert worst["redundant"] == pytest.approx(0.6)


@pytest.mark.parametrize("first, second", [(-0.4, 0.2), (0.2, -0.4)])
def test_worst_is_taken_in_either_order(first, second):
    residue, error = arrays()
    residue[0, 6], error[0, 6] = -0.5, first
    residue[2, 9], error[2, 9] = 0.8, second
    residue[1, 0], error[1, 0] = 3.0, 0.1
    assert post_dac.strongarm_errors(residue, error)["exact"] == pytest.approx(0.4)


def test_no_close_residue_fails():
    residue, error = arrays()
    residue[0, 2] = 5.0
    with pytest.raises(ValueError, match="exact"):
        post_dac.strongarm_errors(residue, error)


def test_preamp_gain_from_small_residues():
    top = np.array([-30.0, -10.0, -2.0, 0.5, 4.0, 12.0, 40.0])
    pre = np.where(np.abs(top) < 16, 3.2 * top, np.sign(top) * 60.0)
    assert post_dac.preamp_gain(top, pre) == pytest.approx(3.2)
    with pytest.raises(ValueError, match="positive"):
        post_dac.preamp_gain(top, -pre)
