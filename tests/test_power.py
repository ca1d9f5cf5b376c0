# ==============================================================================
# test_power.py
# Mean power of supply and references
# ==============================================================================
import numpy as np
import pytest

from wics import power

TIME = np.linspace(0, 100e-9, 10001)


def test_known_pulse_train():
    # 1.2 V, 1 mA for a quarter of each 10 ns period: 0.3 mW
    amps = np.where((TIME % 10e-9) < 2.5e-9, 1e-3, 0.0)
    volts = np.full_like(TIME, 1.2)
    assert power.mean_power(TIME, volts, amps, 10e-9, 90e-9) == pytest.approx(0.3e-3, rel=2e-3)


def test_references_count_by_magnitude_in_either_order():
    volts = np.full_like(TIME, 1.0)
    sources = {
        "vdd": (volts, np.full_like(TIME, 2e-4)),
        "vrefp": (volts, np.full_like(TIME, 5e-5)),
        "vrefn": (volts * 0.1, np.full_like(TIME, -3e-4)),
    }
    expected = 2e-4 + 5e-5 + 3e-5
    assert power.channel_power(TIME, sources, 0, 90e-9) == pytest.approx(expected, rel=1e-6)
    swapped = {"vrefn": sources["vrefn"], "vdd": sources["vdd"], "vrefp": sources["vrefp"]}
    assert power.channel_power(TIME, swapped, 0, 90e-9) == pytest.approx(expected, rel=1e-6)


def test_window_outside_record_fails():
    with pytest.raises(ValueError):
        power.mean_power(TIME, TIME, TIME, 50e-9, 150e-9)
    with pytest.raises(ValueError):
        power.channel_power(TIME, {"vrefp": (TIME, TIME)}, 0, 10e-9)
