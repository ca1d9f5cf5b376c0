# ==============================================================================
# post_sampler.py
# Figures of the sampler bench
# ==============================================================================
import os
import sys

import numpy as np

from wics import rawfile, sar, schedule, spectrum
from wics.waveform import crossings

RAW_FILE     = "sampler.raw"
DISCARDED    = 8
RECORDED     = 64
CYCLES       = 23
SIDES        = ("p", "n")

# The held value is read at the strobe of the last decision (S12), ten bit
# cycles after the first. At S2 the preamplifier is still settling from its
# turn-on, a transient that b(0) absorbs in its redundancy; that reading is
# printed apart, with its distance from the settled value.
LATE_CYCLES  = 10

# gate oxide checks: (gate node, nodes across the oxide)
MAIN_SWITCH = ("gate", ("top", "in"))
BOOST_DEVICES = {
    "xcharge":  ("gate",   ("ct", "vdd")),
    "xbottom":  ("trackb", ("cb", "vss")),
    "xtop":     ("pg",     ("gate", "ct")),
    "xinput":   ("gate",   ("cb", "in")),
    "xstart":   ("track",  ("pg", "cb")),
    "xfollow":  ("gate",   ("pg", "cb")),
    "xrelease": ("track",  ("pg", "vdd")),
    "xshield":  ("vdd",    ("gate", "mid")),
    "xoff":     ("trackb", ("mid", "vss")),
    "xinvp":    ("track",  ("trackb", "vdd")),
    "xinvn":    ("track",  ("trackb", "vss")),
}


class BenchError(ValueError):
    pass


def sample_instants(time, track, strobe, threshold):
    """First strobe rising edge after each falling edge of track, recorded part only."""
    openings = crossings(time, track, threshold, rising=False)
    strobes = crossings(time, strobe, threshold, rising=True)
    if len(openings) != DISCARDED + RECORDED:
        raise BenchError(f"{len(openings)} samples taken, expected {DISCARDED + RECORDED}")
    instants = []
    for opening in openings:
        later = strobes[strobes > opening]
        if later.size == 0:
            raise BenchError(f"no strobe after the sample taken at {opening:.4e} s")
        instants.append(later[0])
    return np.array(instants[DISCARDED:])


def late_instants(time, track, first, threshold):
    """The S12 instant of each recorded conversion, checked to lie in its hold phase."""
    late = first + LATE_CYCLES * schedule.BIT_PERIOD
    tracking = crossings(time, track, threshold, rising=True)
    for start, end in zip(first, late):
        following = tracking[tracking > start]
        if end > time[-1] or following.size and following[0] < end:
            raise BenchError(f"the hold phase from {start:.4e} s ends before S12")
    return late


def node_waveforms(vectors, side):
    """Waveforms of one switch, keyed by the names used in the device tables."""
    switch = f"xsw_{side}."
    waves = {"top": rawfile.vector(vectors, f"v(top_{side})"),
             "in": rawfile.vector(vectors, f"v(in_{side})"),
             "track": rawfile.vector(vectors, "v(track)"),
             "vdd": rawfile.vector(vectors, "v(vdd)")}
    for node in ("gate", "ct", "cb", "pg", "mid", "trackb"):
        waves[node] = rawfile.vector(vectors, f"v({switch}{node})")
    waves["vss"] = np.zeros_like(waves["top"])
    return waves


def oxide_peak(waves, gate, others):
    """Largest gate-to-terminal voltage, either sign, over the whole run."""
    return max(float(np.max(np.abs(waves[gate] - waves[other]))) for other in others)


def gate_fall_ns(time, gate, openings, window=1e-9):
    """Slowest 90 to 10 % fall of the switch gate after each opening."""
    worst = 0.0
    for opening in openings:
        start = np.searchsorted(time, opening)
        stop = np.searchsorted(time, opening + window)
        level = gate[start]
        if level <= 0.5:
            raise BenchError(f"switch gate at {level:.3f} V when track fell at {opening:.4e} s")
        upper = crossings(time[start:stop], gate[start:stop], 0.9 * level, rising=False)
        lower = crossings(time[start:stop], gate[start:stop], 0.1 * level, rising=False)
        if upper.size == 0 or lower.size == 0:
            raise BenchError(f"switch gate did not fall within {window * 1e9:.1f} ns of {opening:.4e} s")
        worst = max(worst, lower[0] - upper[0])
    return worst * 1e9


def figures(vectors):
    time = rawfile.vector(vectors, "time")
    track = rawfile.vector(vectors, "v(track)")
    strobe = rawfile.vector(vectors, "v(strobe)")
    supply = rawfile.vector(vectors, "v(vdd)")
    threshold = 0.5 * float(supply[-1])
    if not threshold > 0.3:
        raise BenchError(f"supply ends at {supply[-1]:.3f} V")

    differential = rawfile.vector(vectors, "v(top_p)") - rawfile.vector(vectors, "v(top_n)")
    first = sample_instants(time, track, strobe, threshold)
    held = np.interp(late_instants(time, track, first, threshold), time, differential)
    early = np.interp(first, time, differential)
    result = spectrum.analyse(held, CYCLES)
    first_result = spectrum.analyse(early, CYCLES)

    openings = crossings(time, track, threshold, rising=False)
    gate_stress = boost_stress = fall = 0.0
    for side in SIDES:
        waves = node_waveforms(vectors, side)
        gate_stress = max(gate_stress, oxide_peak(waves, *MAIN_SWITCH))
        boost_stress = max(boost_stress, *(oxide_peak(waves, *terminals) for terminals in BOOST_DEVICES.values()))
        fall = max(fall, gate_fall_ns(time, waves["gate"], openings))

    return {
        "sfdr_db": result.sfdr_db,
        "sndr_db": result.sndr_db,
        "spur_bin": result.spur_bin,
        "held_amplitude_mv": 1e3 * np.sqrt(2 * result.signal_power),
        "sfdr_first_strobe_db": first_result.sfdr_db,
        "first_strobe_kick_lsb": float(np.max(np.abs(early - held))) / sar.real_lsb(),
        "gate_stress_v": gate_stress,
        "boost_stress_v": boost_stress,
        "gate_fall_ns": fall,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    values = figures(rawfile.read(os.path.join(folder, RAW_FILE)))
    for name, value in values.items():
        print(f"{name} = {value:.4g}" if name != "spur_bin" else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (rawfile.RawFileError, spectrum.SpectrumError, BenchError) as error:
        sys.exit(f"post_sampler: {error}")
