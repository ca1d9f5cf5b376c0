# ==============================================================================
# test_spectrum.py
# Known-answer tests of the coherent spectrum routines
# ==============================================================================
import math

import numpy as np
import pytest

from wics import spectrum

COUNT  = 64
CYCLES = 23


def sine(amplitude=1.0, cycles=CYCLES, count=COUNT, phase=0.3):
    n = np.arange(count)
    return amplitude * np.sin(2 * np.pi * cycles * n / count + phase)


def test_sndr_of_sine_with_known_noise():
    # Noise is made exactly orthogonal to the signal bin and DC, then scaled to
    # an rms of 1 mV, so the answer is exact: 20 log10((1 / sqrt 2) / 1e-3).
    rng = np.random.default_rng(7)
    count = 4096
    noise = rng.standard_normal(count)
    spectrum_ = np.fft.rfft(noise)
    spectrum_[0] = 0
    spectrum_[1433] = 0
    noise = np.fft.irfft(spectrum_, count)
    noise *= 1e-3 / np.sqrt(np.mean(noise**2))
    record = sine(cycles=1433, count=count) + noise
    expected = 20 * math.log10((1 / math.sqrt(2)) / 1e-3)
    assert spectrum.sndr_db(record, 1433) == pytest.approx(expected, abs=0.01)


def test_sndr_of_random_noise_near_expected():
    rng = np.random.default_rng(11)
    record = sine(cycles=1433, count=4096) + 1e-3 * rng.standard_normal(4096)
    assert spectrum.sndr_db(record, 1433) == pytest.approx(56.99, abs=0.3)


def test_sfdr_of_known_spur():
    # -60 dBc third harmonic: 69 cycles alias to bin 5 of 64
    record = sine() + 1e-3 * np.sin(2 * np.pi * 3 * CYCLES * np.arange(COUNT) / COUNT)
    sfdr, spur = spectrum.sfdr_db(record, CYCLES)
    assert sfdr == pytest.approx(60.0, abs=0.01)
    assert spur == 5


def test_sndr_of_single_spur_equals_sfdr():
    record = sine(amplitude=2.0) + 2e-3 * np.cos(2 * np.pi * 7 * np.arange(COUNT) / COUNT)
    result = spectrum.analyse(record, CYCLES)
    assert result.sndr_db == pytest.approx(60.0, abs=0.01)
    assert result.sfdr_db == pytest.approx(60.0, abs=0.01)
    assert result.signal_power == pytest.approx(2.0, rel=1e-9)


def test_nyquist_and_dc_bins():
    n = np.arange(COUNT)
    record = sine() + 0.5 + 1e-3 * np.cos(np.pi * n)
    result = spectrum.analyse(record, CYCLES)
    # DC is left out; a Nyquist tone of amplitude a has power a^2, not a^2 / 2
    assert result.spur_bin == COUNT // 2
    assert result.sfdr_db == pytest.approx(20 * math.log10((1 / math.sqrt(2)) / 1e-3), abs=0.01)


@pytest.mark.parametrize("first, second", [(5, 18), (18, 5)])
def test_worst_spur_in_either_order(first, second):
    n = np.arange(COUNT)
    record = (sine() + 2e-3 * np.sin(2 * np.pi * first * n / COUNT)
              + 5e-4 * np.sin(2 * np.pi * second * n / COUNT))
    sfdr, spur = spectrum.sfdr_db(record, CYCLES)
    assert spur == first
    assert sfdr == pytest.approx(20 * math.log10(1 / 2e-3), abs=0.01)


def test_power_spectrum_of_unit_sine():
    power = spectrum.power_spectrum(sine())
    assert power[CYCLES] == pytest.approx(0.5, rel=1e-12)
    assert power.sum() == pytest.approx(0.5, rel=1e-9)


def test_record_with_nan_fails():
    record = sine()
    record[10] = np.nan
    with pytest.raises(spectrum.SpectrumError, match="nan"):
        spectrum.analyse(record, CYCLES)


def test_short_record_fails():
    with pytest.raises(spectrum.SpectrumError, match="fewer"):
        spectrum.analyse(sine(cycles=3, count=8), 3)


def test_non_coherent_record_fails():
    record = np.sin(2 * np.pi * 23.3 * np.arange(COUNT) / COUNT)
    with pytest.raises(spectrum.SpectrumError, match="coherent"):
        spectrum.analyse(record, CYCLES)


def test_wrong_cycle_count_fails():
    with pytest.raises(spectrum.SpectrumError, match="largest bin"):
        spectrum.analyse(sine(), 21)


def test_repeating_phases_fail():
    with pytest.raises(spectrum.SpectrumError, match="repeat"):
        spectrum.analyse(sine(cycles=8), 8)


@pytest.mark.parametrize("record", [[], "garbled", [[1.0, 2.0], [3.0, 4.0]], ["0.1", "x"] * 20])
def test_garbled_record_fails(record):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(record, CYCLES)
