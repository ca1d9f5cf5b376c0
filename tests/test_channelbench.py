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


# ------------------------------------------------------------------------------
# Model against the transistors
# ------------------------------------------------------------------------------
LSB_V = 1.8e-3


def strobe_record(residues):
    """Top-plate differential and a strobe that rises 0.5 ns after each falling clock edge."""
    starts = 10e-9 + 13 * PERIOD * np.arange(len(residues))
    time = np.arange(0, starts[-1] + 14 * PERIOD, 5e-12)
    strobe = np.zeros_like(time)
    top = np.zeros_like(time)
    for start, residue in zip(starts, residues):
        for cycle in range(13):
            rise = start + (cycle + 0.5) * PERIOD + 0.5e-9
            strobe[(time >= rise) & (time < rise + 1.0e-9)] = 1.2
        last = start + 11.5 * PERIOD
        top[(time >= last) & (time < start + 13 * PERIOD)] = residue
    return time, top, strobe, starts


def test_final_residue_is_read_at_the_last_strobe():
    residues = [0.3e-3, -0.7e-3, 1.1e-3]
    time, top, strobe, starts = strobe_record(residues)
    found = channelbench.final_residues(time, top, strobe, starts)
    assert found == pytest.approx(residues)


def test_final_residue_without_a_strobe_fails():
    time, top, strobe, starts = strobe_record([0.3e-3, 0.5e-3])
    strobe[time > starts[1]] = 0.0
    with pytest.raises(ValueError, match="edges"):
        channelbench.final_residues(time, top, strobe, starts)


def test_offset_lies_between_the_last_decisions():
    # odd codes decided 1 on their last step
    residues = np.array([0.40, 0.25, -0.10, 0.10, -0.30]) * LSB_V
    codes = [101, 203, 300, 402, 500]
    offset, width = channelbench.channel_offset(residues, codes)
    assert offset == pytest.approx(-0.175 * LSB_V)
    assert width == pytest.approx(0.15 * LSB_V)


def test_offset_of_a_comparator_that_trips_below_zero():
    residues = np.array([-0.05, -0.30, 0.20, -0.45]) * LSB_V
    codes = [11, 20, 31, 40]
    offset, width = channelbench.channel_offset(residues, codes)
    assert offset == pytest.approx(0.175 * LSB_V)
    assert width == pytest.approx(0.25 * LSB_V)


@pytest.mark.parametrize("codes", [[11, 21, 31], [10, 20, 30], [0, 21, 30], [1023, 20, 31]])
def test_offset_not_bracketed_or_clamped_fails(codes):
    with pytest.raises(ValueError):
        channelbench.channel_offset(np.array([0.1, 0.2, -0.1]) * LSB_V, codes)


def test_shift_of_a_matching_model_is_zero():
    codes = [100, 201, 300]
    residues = np.array([-0.2, 0.3, 0.1]) * LSB_V
    shifts = channelbench.residue_shifts(codes, residues, -0.15 * LSB_V, codes, residues, -0.15 * LSB_V, LSB_V)
    assert shifts == pytest.approx([0, 0, 0], abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_shift_counts_the_threshold_and_the_held_value(sign):
    # the model's held value 0.3 LSB away from the transistors' and its
    # offset 0.2 LSB away, as one code of 200 against 201
    codes = [201]
    residues = np.array([0.10]) * LSB_V
    offset = -0.05 * LSB_V
    model_offset = offset + sign * 0.2 * LSB_V
    model_residue = residues + sign * 0.3 * LSB_V
    shifts = channelbench.residue_shifts(codes, residues, offset, codes, model_residue, model_offset, LSB_V)
    assert shifts == pytest.approx([sign * 0.5])


def test_shift_across_a_code_boundary():
    # transistors 201 with 0.2 LSB left, decided 1; the model 0.3 LSB lower
    # decided 0 on -0.1 LSB and reads 200
    shifts = channelbench.residue_shifts([201], [0.2 * LSB_V], 0.0, [200], [-0.1 * LSB_V], 0.0, LSB_V)
    assert shifts == pytest.approx([-0.3])


@pytest.mark.parametrize("residue", [float("nan"), 6 * LSB_V])
def test_shift_of_a_garbled_residue_fails(residue):
    with pytest.raises(ValueError, match="residues"):
        channelbench.residue_shifts([100, 201], [residue, 0.0], 0.0, [100, 201], [0.0, 0.0], 0.0, LSB_V)


def test_shift_of_unequal_lists_fails():
    with pytest.raises(ValueError, match="number"):
        channelbench.residue_shifts([100, 201], [0.0], 0.0, [100, 201], [0.0, 0.0], 0.0, LSB_V)
