# ==============================================================================
# samplerbench.py
# Stimulus and arrays of the sampler bench
# ==============================================================================
import sys
from dataclasses import dataclass

import numpy as np

from wics import make_top, sar, schedule

FIRST_START   = 20e-9
RECORDED      = 64
TRACK_CYCLES  = 2
AMPLITUDE     = 1.0

# lead of the track and pre_en sources over their kit buffers in the deck
BUFFER_DELAY  = 0.1e-9

# The top plate lags the input through the 50 ohm source and the switch (about
# 0.3 ns), more than the switch's own inverter and gate fall delay its
# opening, so the held sample is the input from before the track edge. The
# value is the phase of the held record at tt.
SAMPLE_DELAY  = -0.26e-9


@dataclass(frozen=True)
class Layout:
    """Conversions of one sampler bench.

    steps maps a bit cycle to the number of search steps whose DAC state is
    launched after its rising edge, and read_cycle is the bit cycle whose
    strobe reads the held value.
    """
    name: str
    cycles: int
    discarded: int
    input_cycles: int
    steps: tuple
    read_cycle: int

    @property
    def conversions(self):
        return self.discarded + RECORDED

    @property
    def frequency(self):
        return self.input_cycles / RECORDED / (self.cycles * schedule.BIT_PERIOD)

    @property
    def read_steps(self):
        """Search steps switched on the DAC by the reading strobe."""
        return max((count for cycle, count in self.steps if cycle <= self.read_cycle), default=0)


# Whole conversions as the channel runs them: a step a bit cycle from R3, the
# held value read at S12. Only the first conversion differs from its repeat
# 64 conversions later, by 0.13, 0.06 and 0.02 LSB at tt, ss_cold and
# ff_hot, so two are dropped.
LONG = Layout(name="long", cycles=schedule.CYCLES, discarded=2, input_cycles=23,
              steps=tuple((step + TRACK_CYCLES, step) for step in range(1, 11)), read_cycle=12)

# Short conversions: the channel's two tracking cycles and its sampling edge,
# then the whole search switched at R3 and the held value read at S4. The top
# plates float from the sampling edge on, so the path that the DAC takes to
# its final level leaves their charge alone, and S4 follows the DAC launch by
# more than a bit cycle. At 52 MS/s, 9 cycles in 64 samples (7.3125 MHz) is
# the coherent input nearest to 7.1875 MHz.
SHORT = Layout(name="short", cycles=5, discarded=1, input_cycles=9,
               steps=((3, 10),), read_cycle=4)

LAYOUTS = {layout.name: layout for layout in (LONG, SHORT)}


def starts(layout=SHORT):
    """R0 of every conversion."""
    return FIRST_START + layout.cycles * schedule.BIT_PERIOD * np.arange(layout.conversions)


def input_volts(time, layout=SHORT):
    """Differential input of the bench at the given instants."""
    return AMPLITUDE * np.sin(2 * np.pi * layout.frequency * np.asarray(time, float))


def opening_instants(layout=SHORT):
    """Scheduled falling edge of track, at R2 after the controller's delay."""
    return starts(layout) + TRACK_CYCLES * schedule.BIT_PERIOD + schedule.CLOCK_TO_OUT


def sampling_instants(layout=SHORT):
    """Instant at which each conversion samples, R2 plus the controller and switch delays."""
    return opening_instants(layout) + SAMPLE_DELAY


def conversions(layout=SHORT):
    """(start R0, sampled value in LSB, decisions) of every conversion."""
    samples = input_volts(sampling_instants(layout), layout) / sar.REAL_LSB
    return [(start, sample, sar.decisions(sample)) for start, sample in zip(starts(layout), samples)]


def dac_level_lsb(bits, steps=len(sar.STEPS_LSB)):
    """Differential DAC level after the given number of steps, in LSB, as the ideal levels set it."""
    level = 0.0
    for bit, step in zip(bits[:steps], sar.STEPS_LSB[:steps]):
        level += step if bit else -step
    return level


def stop_time(layout=SHORT):
    return float(starts(layout)[-1] + layout.cycles * schedule.BIT_PERIOD)


def controller_sources(layout=SHORT):
    """PWL sources of track, pre_en and every DAC level, as the controller drives them."""
    pwl = {"track": schedule.Pwl(0), "pre_en": schedule.Pwl(0)}
    for side in ("p", "n"):
        for bit in range(10):
            pwl[f"{side}_a{bit}"] = schedule.Pwl(1)
        for bit in range(9):
            pwl[f"{side}_b{bit}"] = schedule.Pwl(0)

    logic = schedule.CLOCK_TO_OUT - BUFFER_DELAY
    dac = schedule.CLOCK_TO_OUT + schedule.DAC_GATE
    for start, _, bits in conversions(layout):
        edges = start + schedule.BIT_PERIOD * np.arange(layout.cycles)
        states = sar.levels(bits)
        pwl["track"].set(edges[0] + logic, 1)
        pwl["pre_en"].set(edges[0] + logic, 0)
        schedule.apply_state(pwl, states[0], edges[0] + dac)
        pwl["track"].set(edges[TRACK_CYCLES] + logic, 0)
        pwl["pre_en"].set(edges[TRACK_CYCLES] + logic, 1)
        for cycle, count in layout.steps:
            schedule.apply_state(pwl, states[count], edges[cycle] + dac)
    return pwl


def stimulus(layout=SHORT):
    """SPICE lines of the input, track, pre_en and every DAC level."""
    lines = ["* Generated by wics/samplerbench.py; edit the generator, not this file.", ""]
    lines += [
        "* timing",
        f".param first_r0 = {FIRST_START:.6e}",
        f".param stop     = {stop_time(layout):.6e}",
        "",
        "* input on its common mode, which ramps up with the supplies",
        f"vin_p in_p_src in_p_cm sin(0 {AMPLITUDE / 2:g} {layout.frequency:.6e} 0 0 0)",
        f"vin_n in_n_src in_n_cm sin(0 {-AMPLITUDE / 2:g} {layout.frequency:.6e} 0 0 0)",
        "",
    ]
    lines.append("* controller patterns of the ideal search on each sampled value")
    for node, pwl in controller_sources(layout).items():
        buffered = node in ("track", "pre_en")
        lines.append(pwl.spice(f"v{node}", f"{node}_src" if buffered else node))
    lines.append("")
    return "\n".join(lines)


def arrays():
    """Subcircuit of both arrays with every driver, as in the top level."""
    p_a = " ".join(f"p_a{bit}" for bit in range(9, -1, -1))
    p_b = " ".join(f"p_b{bit}" for bit in range(8, -1, -1))
    n_a = " ".join(f"n_a{bit}" for bit in range(9, -1, -1))
    n_b = " ".join(f"n_b{bit}" for bit in range(8, -1, -1))
    lines = [
        "* Generated by wics/samplerbench.py from the driver table of wics/make_top.py;",
        "* edit the generators, not this file.",
        "",
        f".subckt sampler_dac top_p top_n {p_a} {p_b} {n_a} {n_b} vdd vss vrefp vrefn",
    ]
    lines += make_top.side_lines("p") + [""] + make_top.side_lines("n")
    lines += [".ends sampler_dac", ""]
    return "\n".join(lines)


def reset_arrays():
    """Subcircuit of both arrays held in reset, each side's a-halves and its
    b-halves on one driver of their summed size from the top-level table."""
    a_size = sum(size for _, _, _, size in make_top.STEPS)
    b_size = sum(size for _, _, b_node, size in make_top.STEPS if b_node)
    lines = [
        "* Generated by wics/samplerbench.py from the driver table of wics/make_top.py;",
        "* edit the generators, not this file.",
        "",
        ".subckt sampler_dac_reset top_p top_n vdd vss vrefp vrefn",
    ]
    for side in ("p", "n"):
        a_nodes = " ".join([f"bot_{side}_a"] * 9)
        b_nodes = " ".join([f"bot_{side}_b"] * 9)
        lines += [
            f"xdrv_{side}_a vdd bot_{side}_a vdd vss vrefp vrefn ref_driver size={a_size}",
            f"xdrv_{side}_b vss bot_{side}_b vdd vss vrefp vrefn ref_driver size={b_size}",
            f"xdac_{side} top_{side} {a_nodes} {b_nodes} bot_{side}_a vrefn vss cdac",
        ]
    lines += [".ends sampler_dac_reset", ""]
    return "\n".join(lines)


def main():
    writers = {"stimulus": stimulus, "long_stimulus": lambda: stimulus(LONG),
               "arrays": arrays, "reset_arrays": reset_arrays}
    if len(sys.argv) != 3 or sys.argv[1] not in writers:
        sys.exit("usage: python3 -m wics.samplerbench stimulus|long_stimulus|arrays|reset_arrays PATH")
    with open(sys.argv[2], "w") as handle:
        handle.write(writers[sys.argv[1]]())


if __name__ == "__main__":
    main()
