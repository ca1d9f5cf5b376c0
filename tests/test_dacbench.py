# ==============================================================================
# test_dacbench.py
# DAC error at strobe on a synthetic record
# ==============================================================================
import numpy as np
import pytest

from wics import dacbench, sar, schedule

LSB = 1.9e-3


def synthetic(fast_error_lsb):
    """Strobe and differential signal with a chosen error on each fast step."""
    rows = dacbench.conversions()
    time = np.arange(0, dacbench.stop_time(), 5e-12)
    strobe = np.zeros_like(time)
    signal = np.zeros_like(time)
    for phase, start, period, level, bits in rows:
        for cycle in range(schedule.CYCLES):
            fall = start + cycle * period + period / 2
            strobe[(time >= fall + 0.5e-9) & (time < fall + 0.5e-9 + period / 2)] = 1.2
            value = (level / LSB - 3.0 * cycle) * LSB
            if phase == "fast" and cycle >= 3:
                value += fast_error_lsb[cycle - 3] * LSB
            signal[(time >= start + cycle * period) & (time < start + (cycle + 1) * period)] = value
    # the settled 256-LSB step sets the LSB: make the first step exactly 256 LSB
    for phase, start, period, level, bits in rows:
        window = (time >= start + 3 * period) & (time < start + schedule.CYCLES * period)
        signal[window] -= (256 - 3.0) * LSB
    return time, strobe, signal


def test_known_errors_signs_and_lsb():
    known = np.array([3.0, -2.0, 1.0, 0.5, -0.25, 0.1, 0.2, -0.3, 0.05, 0.4])
    time, strobe, signal = synthetic(known)
    settled, _ = dacbench.settled_values(time, signal, strobe, 0.6)
    assert dacbench.settled_step_lsb(settled) == pytest.approx(LSB, rel=1e-3)
    errors = dacbench.step_errors(time, signal, strobe, 0.6, lsb=LSB)
    for conversion in range(3):
        assert errors[conversion] == pytest.approx(known, abs=1e-3)
    assert dacbench.worst(errors, dacbench.REDUNDANT_STEPS) == pytest.approx(3.0, abs=1e-3)
    assert dacbench.worst(errors, dacbench.EXACT_STEPS) == pytest.approx(0.4, abs=1e-3)


def test_errors_are_in_the_real_lsb_by_default():
    known = np.full(10, 0.5)
    time, strobe, signal = synthetic(known)
    errors = dacbench.step_errors(time, signal, strobe, 0.6)
    assert errors == pytest.approx(np.full((3, 10), 0.5 * LSB / sar.REAL_LSB), abs=1e-3)


def test_levels_end_near_zero_either_side_of_mid_scale():
    ends = []
    for phase, _, _, level, bits in dacbench.conversions():
        residue = level / sar.REAL_LSB
        for bit, step in zip(bits, sar.STEPS_LSB):
            residue -= step if bit else -step
        ends.append((level, residue))
    near = [level for level, residue in ends if abs(residue) < 1]
    assert min(near) < 0 < max(near)
    assert max(abs(level) for level, _ in ends) >= 0.9


def test_worst_takes_magnitude_in_either_order():
    errors = np.zeros((3, 10))
    errors[0, 7], errors[2, 8] = -0.7, 0.3
    assert dacbench.worst(errors, dacbench.EXACT_STEPS) == pytest.approx(0.7)
    errors[0, 7], errors[2, 8] = 0.3, -0.7
    assert dacbench.worst(errors, dacbench.EXACT_STEPS) == pytest.approx(0.7)


def test_missing_strobe_fails():
    time, strobe, signal = synthetic(np.zeros(10))
    strobe[time > 100e-9] = 0.0
    with pytest.raises(ValueError, match="strobe"):
        dacbench.step_errors(time, signal, strobe, 0.6)
    with pytest.raises(ValueError, match="no strobe"):
        dacbench.step_errors(time, signal, np.zeros_like(strobe), 0.6)


def test_flat_settled_record_has_no_lsb():
    with pytest.raises(ValueError, match="zero"):
        dacbench.settled_step_lsb(np.zeros((3, 11)))
