# ==============================================================================
# test_channelbench.py
# Code read-out of the channel bench on a synthetic record
# ==============================================================================
import numpy as np
import pytest

from wics import channelbench, schedule

PERIOD = schedule.BIT_PERIOD


def record(values, glitch=None):
    """Valid pulses and data bits as the controller drives them."""
    time = np.arange(0, 40 * PERIOD * len(values), 10e-12)
    samples = 2 * PERIOD + 13 * PERIOD * np.arange(len(values))
    valid = np.zeros_like(time)
    bits = [np.zeros_like(time) for _ in range(10)]
    for sample, value in zip(samples, values):
        rise = sample + channelbench.CODE_LATENCY * PERIOD
        window = (time >= rise) & (time < rise + PERIOD)
        valid[window] = 1.2
        for position in range(10):
            if (value >> (9 - position)) & 1:
                bits[position][window] = 1.2
    if glitch is not None:
        bits[0][np.abs(time - (samples[glitch] + 12.5 * PERIOD)) < PERIOD] = 0.6
    return time, bits, valid, samples


def test_codes_read_msb_first_in_order():
    values = [5, 1000, 512, 3, 768]
    time, bits, valid, samples = record(values)
    assert channelbench.codes(time, bits, valid, samples, 0.6) == values
    assert channelbench.codes(time, bits, valid, samples[::-1], 0.6) == values[::-1]


def test_missing_valid_pulse_fails():
    time, bits, valid, samples = record([10, 20, 30])
    valid[time > samples[2]] = 0.0
    with pytest.raises(ValueError, match="valid"):
        channelbench.codes(time, bits, valid, samples, 0.6)


def test_half_level_bit_fails():
    time, bits, valid, samples = record([600, 601], glitch=1)
    with pytest.raises(ValueError, match="neither"):
        channelbench.codes(time, bits, valid, samples, 0.6)


def test_schedule_puts_first_conversion_three_edges_after_release():
    edges = channelbench.CLOCK_START + PERIOD * np.arange(100)
    after = edges[edges > channelbench.RESET_RELEASE]
    assert channelbench.first_start() == pytest.approx(after[2])
    assert len(channelbench.starts()) == 16
