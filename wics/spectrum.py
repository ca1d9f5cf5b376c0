# ==============================================================================
# spectrum.py
# SNDR and SFDR of a coherent sampled record
# ==============================================================================
import math
from dataclasses import dataclass

import numpy as np

MIN_SAMPLES = 16

# A sine that is off its bin by 0.03 cycles already leaks -30 dBc into the
# neighbouring bins, so a record whose neighbours come closer than this is
# taken as not coherent rather than measured.
LEAKAGE_DB = 30.0


class SpectrumError(ValueError):
    pass


@dataclass(frozen=True)
class Spectrum:
    sndr_db: float
    sfdr_db: float
    spur_bin: int
    signal_bin: int
    signal_power: float


def power_spectrum(samples):
    """One-sided power of each bin from DC to Nyquist, in squared input units."""
    values = np.asarray(samples, dtype=float)
    count = len(values)
    power = np.abs(np.fft.rfft(values)) ** 2 / count**2
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    return power


def checked_record(samples, cycles):
    """The record as a float array, once it is long, finite and coherent."""
    try:
        values = np.asarray(samples, dtype=float)
    except (TypeError, ValueError) as error:
        raise SpectrumError(f"record is not numeric: {error}") from None
    if values.ndim != 1:
        raise SpectrumError(f"record must be one-dimensional, not of shape {values.shape}")
    count = len(values)
    if count < MIN_SAMPLES:
        raise SpectrumError(f"record holds {count} samples, fewer than {MIN_SAMPLES}")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("record holds nan or inf")
    if int(cycles) != cycles or not 0 < cycles < count / 2:
        raise SpectrumError(f"{cycles} cycles is not a whole number between 0 and {count // 2}")
    if math.gcd(int(cycles), count) != 1:
        raise SpectrumError(f"{cycles} cycles in {count} samples repeat the same phases")

    power = power_spectrum(values)
    signal = int(cycles)
    if np.argmax(power[1:]) + 1 != signal:
        raise SpectrumError(f"largest bin is {np.argmax(power[1:]) + 1}, not the signal bin {signal}")
    neighbours = max(power[signal - 1] if signal > 1 else 0.0, power[signal + 1])
    if neighbours > power[signal] * 10 ** (-LEAKAGE_DB / 10):
        raise SpectrumError(f"signal leaks into its neighbouring bins; record not coherent at {cycles} cycles")
    return values


def analyse(samples, cycles):
    """SNDR and SFDR (dB) of a coherent record holding the given whole number of cycles."""
    values = checked_record(samples, cycles)
    power = power_spectrum(values)
    signal = int(cycles)
    rest = power.copy()
    rest[0] = 0.0
    rest[signal] = 0.0
    noise = rest.sum()
    spur = int(np.argmax(rest))
    if noise <= 0 or rest[spur] <= 0:
        raise SpectrumError("record holds no noise or distortion at all; SNDR is unbounded")
    return Spectrum(
        sndr_db=10 * math.log10(power[signal] / noise),
        sfdr_db=10 * math.log10(power[signal] / rest[spur]),
        spur_bin=spur,
        signal_bin=signal,
        signal_power=float(power[signal]),
    )


def sndr_db(samples, cycles):
    return analyse(samples, cycles).sndr_db


def sfdr_db(samples, cycles):
    """SFDR in dB and the bin of the largest spur."""
    result = analyse(samples, cycles)
    return result.sfdr_db, result.spur_bin
