# ==============================================================================
# test_sar.py
# Redundant search and adder against the ideal transfer
# ==============================================================================
import numpy as np
import pytest

from wics import sar


@pytest.mark.parametrize("residue", np.linspace(-511.3, 510.7, 97))
def test_code_is_floor_of_input_plus_mid(residue):
    assert sar.code(sar.decisions(residue)) == int(np.floor(residue)) + 512


def test_clamp_at_both_ends():
    assert sar.code(sar.decisions(-700)) == 0
    assert sar.code(sar.decisions(700)) == 1023


@pytest.mark.parametrize("step", range(5))
@pytest.mark.parametrize("error", (-7.0, 7.0))
def test_early_errors_within_redundancy_are_corrected(step, error):
    errors = np.zeros(10)
    errors[step] = error
    for residue in (-300.4, -3.6, 0.4, 57.2, 260.7):
        assert sar.code(sar.decisions(residue, errors)) == int(np.floor(residue)) + 512


def test_error_after_the_first_8_lsb_step_is_not_corrected():
    errors = np.zeros(10)
    errors[5] = 3.0
    codes = [sar.code(sar.decisions(r, errors)) for r in np.linspace(-20.3, 20.7, 200)]
    ideal = [int(np.floor(r)) + 512 for r in np.linspace(-20.3, 20.7, 200)]
    assert max(abs(a - b) for a, b in zip(codes, ideal)) >= 1


def test_levels_move_one_half_a_side():
    bits = sar.decisions(100.2)
    states = sar.levels(bits)
    assert states[0]["p_a"] == [1] * 10 and states[0]["n_b"] == [0] * 9
    assert bits[0] == 1
    assert states[1]["p_a"][9] == 0 and states[1]["n_b"][8] == 1
    assert states[1]["n_a"][9] == 1 and states[1]["p_b"][8] == 0
    final = states[10]
    assert final["p_a"][0] + final["n_a"][0] == 1
