# ==============================================================================
# power.py
# Mean supply and reference power over a window
# ==============================================================================
import numpy as np


def mean_power(time, volts, amps, start, stop):
    """Mean of v * i between start and stop (trapezoid on the record's points).

    amps is the current delivered by the source into the circuit.
    """
    time = np.asarray(time, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window {start:.3e}..{stop:.3e} s lies outside the record {time[0]:.3e}..{time[-1]:.3e} s")
    product = np.asarray(volts, float) * np.asarray(amps, float)
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    power = np.interp(grid, time, product)
    return float(np.trapezoid(power, grid) / (stop - start))


def channel_power(time, sources, start, stop):
    """Power of the analog blocks: VDD as drawn, each reference by the
    magnitude of its mean power.

    sources: dict name -> (volts, amps delivered), with "vdd" among them.
    """
    if "vdd" not in sources:
        raise ValueError("no vdd source given")
    total = 0.0
    for name, (volts, amps) in sources.items():
        value = mean_power(time, volts, amps, start, stop)
        total += value if name == "vdd" else abs(value)
    return total
