# ==============================================================================
# test_dacbench.py
# DAC error at strobe on a synthetic record
# ==============================================================================
import numpy as np
import pytest

from wics import dacbench, sar, schedule

LSB = 1.9e-3


def synthetic(fast_error_lsb, mode=dacbench.FINE):
    """Strobes and differential signal with a chosen error on each fast step."""
    rows = dacbench.conversions()
    time = np.arange(0, dacbench.stop_time(), 5e-12)
    strobes = {vector: np.zeros_like(time) for vector, _, _ in mode.strobes}
    signal = np.zeros_like(time)
    for phase, start, period, level, bits in rows:
        for cycle in range(schedule.CYCLES):
            fall = start + cycle * period + period / 2
            vector = mode.owner(cycle) if cycle >= 2 else mode.strobes[0][0]
            high = (time >= fall + 0.5e-9) & (time < fall + 0.5e-9 + period / 2)
            strobes[vector][high] = 1.2
            value = (level / LSB - 3.0 * cycle) * LSB
            if phase == "fast" and cycle >= 3:
                value += fast_error_lsb[cycle - 3] * LSB
            signal[(time >= start + cycle * period) & (time < start + (cycle + 1) * period)] = value
    # the settled 256-LSB step sets the LSB: make the first step exactly 256 LSB
    for phase, start, period, level, bits in rows:
        window = (time >= start + 3 * period) & (time < start + schedule.CYCLES * period)
        signal[window] -= (256 - 3.0) * LSB
    return time, strobes, signal


def edges_of(time, strobes, mode=dacbench.FINE):
    return dacbench.record_edges(time, strobes, mode)


KNOWN = np.array([3.0, -2.0, 1.0, 0.5, -0.25, 0.1, 0.2, -0.3, 0.05, 0.4])


def test_known_errors_signs_and_lsb():
    time, strobes, signal = synthetic(KNOWN)
    edges = edges_of(time, strobes)
    settled, _ = dacbench.settled_values(time, signal, edges)
    assert dacbench.settled_step_lsb(settled) == pytest.approx(LSB, rel=1e-3)
    errors = dacbench.step_errors(time, signal, edges, lsb=LSB)
    for conversion in range(3):
        assert errors[conversion] == pytest.approx(KNOWN, abs=1e-3)
    assert dacbench.worst(errors, dacbench.REDUNDANT_STEPS) == pytest.approx(3.0, abs=1e-3)
    assert dacbench.worst(errors, dacbench.EXACT_STEPS) == pytest.approx(0.4, abs=1e-3)


def test_coarse_mode_reads_each_strobe_in_its_own_cycles():
    mode = dacbench.COARSE
    time, strobes, signal = synthetic(KNOWN, mode)
    edges = edges_of(time, strobes, mode)
    errors = dacbench.step_errors(time, signal, edges, lsb=LSB, mode=mode)
    for conversion in range(3):
        assert errors[conversion] == pytest.approx(KNOWN, abs=1e-3)

    # steps 1 to 5 only: the 3 LSB of step 1 counts, the -2 LSB of step 2 too
    assert dacbench.worst(errors, mode.redundant_steps) == pytest.approx(3.0, abs=1e-3)
    assert list(mode.redundant_steps) == [1, 2, 3, 4, 5]
    assert list(mode.fine_steps()) == [6, 7, 8, 9, 10]


def test_coarse_strobe_in_a_fine_cycle_fails():
    mode = dacbench.COARSE
    time, strobes, signal = synthetic(np.zeros(10), mode)
    start, period = dacbench.FAST_START, schedule.BIT_PERIOD
    fall = start + 9 * period + period / 2
    strobes["v(strobe_coarse)"][(time >= fall + 0.5e-9) & (time < fall + 1.0e-9)] = 1.2
    with pytest.raises(ValueError, match="strobe_coarse.*cycle 9"):
        dacbench.step_errors(time, signal, edges_of(time, strobes, mode), mode=mode)


def test_missing_coarse_strobe_vector_fails():
    mode = dacbench.COARSE
    time, strobes, _ = synthetic(np.zeros(10), mode)
    del strobes["v(strobe_fine)"]
    with pytest.raises(ValueError, match="strobe_fine"):
        dacbench.record_edges(time, strobes, mode)


def test_errors_are_in_the_real_lsb_by_default():
    known = np.full(10, 0.5)
    time, strobes, signal = synthetic(known)
    errors = dacbench.step_errors(time, signal, edges_of(time, strobes))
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
    time, strobes, signal = synthetic(np.zeros(10))
    strobe = strobes["v(strobe)"]
    strobe[time > 100e-9] = 0.0
    with pytest.raises(ValueError, match="strobe"):
        dacbench.step_errors(time, signal, edges_of(time, strobes))
    with pytest.raises(ValueError, match="no strobe"):
        dacbench.record_edges(time, {"v(strobe)": np.zeros_like(strobe)}, dacbench.FINE)


def test_flat_settled_record_has_no_lsb():
    with pytest.raises(ValueError, match="zero"):
        dacbench.settled_step_lsb(np.zeros((3, 11)))


def test_unknown_bench_fails():
    with pytest.raises(ValueError, match="unknown dac bench"):
        dacbench.mode_of("dac_fine")


def test_coarse_stimulus_enables_and_preamplifier_timing():
    sources = schedule.controller_sources([(100e-9, schedule.BIT_PERIOD, [1] * 11)], 100e-9, coarse=True)
    launch = schedule.CLOCK_TO_OUT
    edges = 100e-9 + schedule.BIT_PERIOD * np.arange(schedule.CYCLES)

    def rises(name):
        points = sources[name].points
        return [time for (time, level), (_, before) in zip(points[1:], points[:-1]) if level == 1 and before == 0]

    assert rises("pre_en")[0] == pytest.approx(edges[7] + launch + schedule.LOGIC_EDGE)
    assert rises("coarse_en")[0] == pytest.approx(edges[2] + launch + schedule.LOGIC_EDGE)
    assert rises("fine_en")[0] == pytest.approx(edges[8] + launch + schedule.LOGIC_EDGE)
    assert sources["tail_on"].points == [(0.0, 0)]
    plain = schedule.controller_sources([(100e-9, schedule.BIT_PERIOD, [1] * 11)], 100e-9)
    assert "coarse_en" not in plain and "tail_on" not in plain
