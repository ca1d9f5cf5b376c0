# ==============================================================================
# waveform.py
# Threshold crossings of sampled waveforms
# ==============================================================================
import numpy as np


def crossings(time, signal, threshold, rising=True):
    """Instants at which the signal crosses the threshold, linearly interpolated."""
    above = signal > threshold
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])
