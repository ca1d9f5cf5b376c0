# ==============================================================================
# schedule.py
# Bit-clock timing and controller patterns for benches
# ==============================================================================
import numpy as np

from wics import delays, sar

BIT_PERIOD    = 1.0 / 260e6
CYCLES        = 13
EDGE          = 50e-12
LOGIC_EDGE    = 80e-12

# controller outputs after the clock pin, from the flow's delay table
CLOCK_TO_OUT  = delays.CLOCK_TREE + delays.FLOP_TO_PIN
DAC_GATE      = delays.DAC_GATE

# coarse mode: b(0) to b(5) on the coarse comparator, the preamplifier on from R7
COARSE_LAST_CYCLE = 7
COARSE_PRE_CYCLE  = 7


class Pwl:
    """Breakpoints of one digital-level PWL source."""

    def __init__(self, level, edge=LOGIC_EDGE):
        self.points = [(0.0, level)]
        self.edge = edge

    def set(self, time, level):
        last_time, last_level = self.points[-1]
        if level == last_level:
            return
        if time < last_time:
            raise ValueError(f"PWL breakpoint at {time} before {last_time}")
        self.points += [(time, last_level), (time + self.edge, level)]

    def spice(self, name, node, high="vdd"):
        pairs = [f"{time:.6e} {{{high}*{level}}}" for time, level in self.points]
        return f"{name} {node} 0 pwl(" + wrap(pairs) + ")"


def wrap(pairs, per_line=6):
    rows = [" ".join(pairs[index:index + per_line]) for index in range(0, len(pairs), per_line)]
    return "\n+ ".join(rows)


def conversion_edges(start, period):
    """Rising edges R0..R12 of one conversion."""
    return start + period * np.arange(CYCLES)


def clock_points(starts_periods, stop):
    """Clock PWL: 50 ps edges, rising at each R of each (start, period, cycles)."""
    clock = Pwl(0, EDGE)
    for start, period, cycles in starts_periods:
        for index in range(cycles):
            rise = start + index * period
            clock.set(rise, 1)
            clock.set(rise + period / 2, 0)
    return clock


def controller_sources(conversions, idle_start, buffer_delay=0.0, coarse=False):
    """PWL sources for track, pre_en and every DAC level.

    conversions: list of (start R0, period, bits). Before idle_start the
    controller is idle in its reset state. buffer_delay: track and pre_en lead
    by this much, for a bench that passes them through a buffer. coarse: the
    coarse comparator mode, with pre_en rising at R7, coarse_en high from R2
    to R8, fine_en high from R8 to the next R0 and tail_on low.
    """
    pwl = {"track": Pwl(0), "pre_en": Pwl(0)}
    if coarse:
        pwl.update(fine_en=Pwl(0), coarse_en=Pwl(0), tail_on=Pwl(0))
    pre_cycle = COARSE_PRE_CYCLE if coarse else 2
    for side in ("p", "n"):
        for bit in range(10):
            pwl[f"{side}_a{bit}"] = Pwl(1)
        for bit in range(9):
            pwl[f"{side}_b{bit}"] = Pwl(0)
    for start, period, bits in conversions:
        edges = conversion_edges(start, period)
        states = sar.levels(bits)
        logic = CLOCK_TO_OUT - buffer_delay
        dac = CLOCK_TO_OUT + DAC_GATE
        pwl["track"].set(edges[0] + logic, 1)
        pwl["pre_en"].set(edges[0] + logic, 0)
        apply_state(pwl, states[0], edges[0] + dac)
        pwl["track"].set(edges[2] + logic, 0)
        pwl["pre_en"].set(edges[pre_cycle] + logic, 1)
        if coarse:
            pwl["fine_en"].set(edges[0] + logic, 0)
            pwl["coarse_en"].set(edges[2] + logic, 1)
            pwl["coarse_en"].set(edges[COARSE_LAST_CYCLE + 1] + logic, 0)
            pwl["fine_en"].set(edges[COARSE_LAST_CYCLE + 1] + logic, 1)
        for step in range(1, 11):
            apply_state(pwl, states[step], edges[step + 2] + dac)
    return pwl


def apply_state(pwl, state, time):
    for side in ("p", "n"):
        for kind in ("a", "b"):
            for bit, level in enumerate(state[f"{side}_{kind}"]):
                pwl[f"{side}_{kind}{bit}"].set(time, level)
