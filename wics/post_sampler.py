# ==============================================================================
# post_sampler.py
# Figures of the sampler bench
# ==============================================================================
import os
import sys

import numpy as np

from wics import rawfile, samplerbench, sar, schedule, spectrum
from wics.waveform import crossings

RAW_FILES    = {"short": "sampler.raw", "long": "sampler_long.raw", "static": "sampler_static.raw"}
SIDES        = ("p", "n")

# A track edge further than this from the schedule means that the stimulus
# and the decisions of the post step disagree.
SCHEDULE_TOLERANCE = 0.5e-9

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


def sample_instants(time, track, strobe, threshold, layout=samplerbench.SHORT):
    """First strobe rising edge after each falling edge of track, recorded part only."""
    openings = crossings(time, track, threshold, rising=False)
    if len(openings) != layout.conversions:
        raise BenchError(f"{len(openings)} samples taken, expected {layout.conversions}")
    if np.max(np.abs(openings - samplerbench.opening_instants(layout))) > SCHEDULE_TOLERANCE:
        raise BenchError("track falls away from the schedule of the generated stimulus")
    strobes = crossings(time, strobe, threshold, rising=True)
    instants = []
    for opening in openings:
        later = strobes[strobes > opening]
        if later.size == 0:
            raise BenchError(f"no strobe after the sample taken at {opening:.4e} s")
        instants.append(later[0])
    return np.array(instants[layout.discarded:])


def late_instants(time, track, first, threshold, cycle):
    """The strobe of the given bit cycle in each recorded conversion, checked to lie in its hold phase."""
    late = first + (cycle - samplerbench.TRACK_CYCLES) * schedule.BIT_PERIOD
    tracking = crossings(time, track, threshold, rising=True)
    for start, end in zip(first, late):
        following = tracking[tracking > start]
        if end > time[-1] or following.size and following[0] < end:
            raise BenchError(f"the hold phase from {start:.4e} s ends before S{cycle}")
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


def dac_levels_lsb(layout=samplerbench.SHORT, steps=None):
    """DAC level of each recorded conversion after the given number of steps, in LSB."""
    steps = layout.read_steps if steps is None else steps
    rows = samplerbench.conversions(layout)[layout.discarded:]
    return np.array([samplerbench.dac_level_lsb(bits, steps) for _, _, bits in rows], float)


def top_plate_lsb(early, residue, levels_lsb):
    """DAC LSB on the top plates, in volts, and what it leaves at S2.

    At S2 no DAC step has been taken, so the top plates hold the sample plus the
    preamplifier turn-on kick, and at the reading strobe the sample less the DAC
    level. The LSB is the least-squares slope of their difference against the
    level, and the rest is the kick.
    """
    difference = early - residue
    lsb = float(np.dot(levels_lsb, difference) / np.dot(levels_lsb, levels_lsb))
    if not lsb > 0:
        raise BenchError(f"top-plate LSB of {lsb:.3g} V is not positive")
    return lsb, difference - lsb * levels_lsb


def differential(vectors):
    return rawfile.vector(vectors, "v(top_p)") - rawfile.vector(vectors, "v(top_n)")


def strobe_readings(vectors, layout=samplerbench.SHORT):
    """Top-plate difference at S2 and at the reading strobe of each recorded conversion.

    Returns (time, track, threshold, S2 readings, later readings).
    """
    time = rawfile.vector(vectors, "time")
    track = rawfile.vector(vectors, "v(track)")
    strobe = rawfile.vector(vectors, "v(strobe)")
    supply = rawfile.vector(vectors, "v(vdd)")
    threshold = 0.5 * float(supply[-1])
    if not threshold > 0.3:
        raise BenchError(f"supply ends at {supply[-1]:.3f} V")
    first = sample_instants(time, track, strobe, threshold, layout)
    late = late_instants(time, track, first, threshold, layout.read_cycle)
    values = differential(vectors)
    return time, track, threshold, np.interp(first, time, values), np.interp(late, time, values)


def held_by_strobe(vectors, layout, lsb):
    """Held value read at each strobe from S3 to the reading strobe, keyed by bit cycle.

    Each reading adds the DAC level of the steps launched before that strobe
    to the top-plate difference, in the top-plate LSB.
    """
    time, track, threshold, _, _ = strobe_readings(vectors, layout)
    first = sample_instants(time, track, rawfile.vector(vectors, "v(strobe)"), threshold, layout)
    values = differential(vectors)
    held = {}
    for cycle in range(samplerbench.TRACK_CYCLES + 1, layout.read_cycle + 1):
        steps = max((count for launch, count in layout.steps if launch <= cycle), default=0)
        instants = late_instants(time, track, first, threshold, cycle)
        held[cycle] = np.interp(instants, time, values) + dac_levels_lsb(layout, steps) * lsb
    return held


def strobe_drift(held, cycles):
    """SFDR of the held record at each strobe and its distance from the last reading.

    Returns {bit cycle: (SFDR in dB, rms and largest distance in LSB)}; the
    distance is taken after a least-squares gain, which no spur depends on.
    """
    last = held[max(held)]
    drift = {}
    for cycle, values in held.items():
        gain = float(np.dot(values, last) / np.dot(values, values))
        distance = (gain * values - last) / sar.REAL_LSB
        drift[cycle] = (spectrum.analyse(values, cycles).sfdr_db,
                        float(np.sqrt(np.mean(distance**2))), float(np.max(np.abs(distance))))
    return drift


def figures(vectors, layout=samplerbench.SHORT):
    time, track, threshold, early, residue = strobe_readings(vectors, layout)
    levels = dac_levels_lsb(layout)
    lsb, kick = top_plate_lsb(early, residue, levels)

    # held sample: the residue at the reading strobe plus the DAC level on the top plates
    # The DAC steps on the top plates are a few percent smaller than the real
    # LSB, which is referred to the input, so the level is taken in the
    # top-plate LSB. Through the real LSB the reading would carry a few percent
    # of the DAC level itself, whose clipping and steps show as distortion.
    held = residue + levels * lsb
    result = spectrum.analyse(held, layout.input_cycles)
    through_real_lsb = spectrum.analyse(residue + levels * sar.REAL_LSB, layout.input_cycles)
    first_result = spectrum.analyse(early, layout.input_cycles)

    samples = np.array([sample for _, sample, _ in samplerbench.conversions(layout)[layout.discarded:]])
    inside = np.abs(samples) < sar.CODE_MAX / 2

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
        "top_plate_lsb_mv": 1e3 * lsb,
        "sfdr_real_lsb_db": through_real_lsb.sfdr_db,
        "sample_error_lsb": float(np.max(np.abs(held - samples * lsb))) / sar.REAL_LSB,
        "residue_read_lsb": float(np.max(np.abs(residue[inside]))) / sar.REAL_LSB,
        "sfdr_first_strobe_db": first_result.sfdr_db,
        "first_strobe_kick_lsb": float(np.max(np.abs(kick))) / sar.REAL_LSB,
        "gate_stress_v": gate_stress,
        "boost_stress_v": boost_stress,
        "gate_fall_ns": fall,
    }


def drift_figures(vectors, layout):
    """SFDR at every strobe from S3 on and the distance of each reading from the last."""
    _, _, _, early, residue = strobe_readings(vectors, layout)
    lsb, _ = top_plate_lsb(early, residue, dac_levels_lsb(layout))
    values = {}
    for cycle, (sfdr, rms, largest) in strobe_drift(held_by_strobe(vectors, layout, lsb), layout.input_cycles).items():
        values[f"sfdr_s{cycle:02d}_db"] = sfdr
        values[f"drift_s{cycle:02d}_rms_lsb"] = rms
        values[f"drift_s{cycle:02d}_max_lsb"] = largest
    return values


def static_figures(vectors):
    """Held record of the bench with the arrays in reset: the top plates at S12."""
    layout = samplerbench.LONG
    held = strobe_readings(vectors, layout)[4]
    result = spectrum.analyse(held, layout.input_cycles)
    return {
        "sfdr_static_db": result.sfdr_db,
        "sndr_static_db": result.sndr_db,
        "spur_static_bin": result.spur_bin,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    arguments = sys.argv[1:]
    if arguments not in ([], ["long"], ["static"]):
        raise BenchError(f"unknown argument {' '.join(arguments)}")
    kind = arguments[0] if arguments else "short"
    vectors = rawfile.read(os.path.join(folder, RAW_FILES[kind]))
    if kind == "static":
        values = static_figures(vectors)
    else:
        layout = samplerbench.LAYOUTS[kind]
        values = figures(vectors, layout)
        values.update(drift_figures(vectors, layout))
    for name, value in values.items():
        print(f"{name} = {value}" if name.endswith("_bin") else f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (rawfile.RawFileError, spectrum.SpectrumError, BenchError) as error:
        sys.exit(f"post_sampler: {error}")
