# ==============================================================================
# test_waveform.py
# Threshold crossings on a known ramp and sine
# ==============================================================================
import numpy as np
import pytest

from wics.waveform import crossings


def test_sine_crossings_and_edge_sense():
    time = np.linspace(0, 3e-6, 30001)
    signal = 0.6 + 0.5 * np.sin(2 * np.pi * 1e6 * time)

    # 0.85 V is reached at 1/12 of a period rising and 5/12 falling
    rising = crossings(time, signal, 0.85)
    falling = crossings(time, signal, 0.85, rising=False)
    assert rising == pytest.approx(np.array([1, 13, 25]) / 12 * 1e-6, abs=1e-10)
    assert falling == pytest.approx(np.array([5, 17, 29]) / 12 * 1e-6, abs=1e-10)


def test_no_crossing_gives_empty():
    time = np.linspace(0, 1, 11)
    assert crossings(time, np.zeros(11), 0.5).size == 0
