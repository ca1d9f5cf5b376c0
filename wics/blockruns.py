# ==============================================================================
# blockruns.py
# Short block simulations that set the model's parameters
# ==============================================================================
import json
import math
import os
import re
import subprocess

import numpy as np

from wics import dacbench, delays, make_cdac, make_top, rawfile, runtimes, sar, schedule

GROUPS     = [node for node, _, _ in make_cdac.GROUPS]
SIDES      = ("p", "n")
BLOCKS     = ("capacitance", "settling", "switch", "noise", "offset")
# Four levels fix the cubic of the held value. Refitting the five-level held
# values of tt, ss_cold and ff_hot (samples 1 and 2) without the one at 0 V
# moved the model's SNDR by at most 0.01 dB and its LSB by less than 1 ppm.
SWITCH_LEVELS_V = (-0.9, -0.45, 0.45, 0.9)

# The settling run converts one level near 100 LSB, whose search moves every
# step and ends within a few LSB of zero, as the dac bench's second level does.
SETTLING_LEVEL_LSB = 100.4

# The record opens in cycle 2 with the clock high, 0.2 ns before the falling
# edge behind the b(0) strobe, because nothing moves on the arrays before
# step 1. It closes 1 ns after the last falling edge, about twice the strobe
# delay (0.43 to 0.56 ns over tt, ss_cold and ff_hot).
SETTLING_START     = 0.2e-9 - 2.5 * schedule.BIT_PERIOD
SETTLING_TAIL      = 1.0e-9

# The time step is held to 100 ps, as the print step held it before. A 200 ps
# limit moved the step errors by up to 2.1e-4 of their steps, about 6 % of
# the largest (tt, sample 1).
SETTLING_MAX_STEP  = 100e-12

# switch run: track edge, its two bit cycles, and the read-out after opening
TRACK_START   = 0.5e-9
HOLD_READ     = 1.0e-9
HOLD_RECHECK  = 1.5e-9
HOLD_DRIFT_V  = 50e-6
INPUT_ERROR_V = 1e-3

# offset search: eight halvings of +-16 mV leave a 125 uV bracket
OFFSET_RANGE_V    = 0.016
OFFSET_STEPS      = 8
OFFSET_CLOCK_FALL = 0.2e-9
OFFSET_TAIL       = 50e-12

CAPACITANCE_FREQUENCY = 10e6

# The direct Newton attempt at every operating point of these decks ran its
# 100 iterations and failed before gmin stepping found the point, so the decks
# go to gmin stepping at once. No capacitance, noise or offset changed, and
# one held value moved by 11 uV (ff_hot, sample 2).
OPERATING_POINT = ".options noopiter"

# supplies and references as the channel bench feeds them
SUPPLIES = [
    "vgnd      vss      0  0",
    "vdd_src   vdd_pin  0  {vdd}",
    "rvdd      vdd_pin  vdd  0.2",
    "cvdd      vdd      0    1n",
    "vrefp_src refp_pin 0  {vrefp}",
    "rrefp     refp_pin refp_mid 5",
    "lrefp     refp_mid vrefp    2n",
    "vrefn_src refn_pin 0  {vrefn}",
    "rrefn     refn_pin refn_mid 5",
    "lrefn     refn_mid vrefn    2n",
    "xdecap    vrefp vrefn vss ref_decap",
]
ERROR_LINE = re.compile(r"^\s*error\b.*$|^.*\bfailed!.*$", re.IGNORECASE | re.MULTILINE)
VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.MULTILINE)


class BlockRunError(Exception):
    pass


# ------------------------------------------------------------------------------
# Corner and files
# ------------------------------------------------------------------------------
class Corner:
    """Corner, seed and the simulation files that signoff hands a run."""

    def __init__(self, environment):
        try:
            self.name = environment["SIGNOFF_CORNER"]
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temperature = float(environment["SIGNOFF_TEMP"])
            self.vrefp = float(environment["SIGNOFF_VREFP"])
            self.vrefn = float(environment["SIGNOFF_VREFN"])
            self.folder = environment["SIGNOFF_DIR"]
            self.netlist = environment["SIGNOFF_NETLIST"]
            header = environment["SIGNOFF_HEADER"]
        except KeyError as error:
            raise BlockRunError(f"{error.args[0]} is not set") from None
        except ValueError as error:
            raise BlockRunError(f"corner value is not a number: {error}") from None
        seed = environment.get("SIGNOFF_SEED", "").strip()
        self.seed = int(seed) if seed else 0
        if not os.path.isfile(self.netlist):
            raise BlockRunError(f"netlist {self.netlist} does not exist")
        self.header = header if os.path.isfile(header) else None

    def header_text(self):
        """Models, options, temperature and parameters of this run.

        A post step is handed SIGNOFF_HEADER but the file is not written for
        it, so the header is then taken from the run's own deck, whose lines
        up to the cell include are that header.
        """
        if self.header is not None:
            with open(self.header) as handle:
                return handle.read()
        deck = os.path.join(self.folder, "run.sp")
        if not os.path.isfile(deck):
            raise BlockRunError("neither SIGNOFF_HEADER nor the run's deck exists")
        lines = []
        with open(deck) as handle:
            for line in handle:
                if line.strip().lower().startswith(".include") and "cells.spice" in line:
                    return "".join(lines)
                lines.append(line)
        raise BlockRunError(f"{deck} has no cell include, so its header cannot be told apart")


# ------------------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------------------
def run_deck(folder, name, text):
    """Run one deck in batch mode; return its log and CPU seconds."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    with open(log, errors="replace") as handle:
        output = handle.read()
    if result.returncode != 0:
        raise BlockRunError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    return output, cpu_seconds(name, output)


def cpu_seconds(name, log):
    seconds = runtimes.cpu_seconds(log)
    if seconds is None:
        raise BlockRunError(f"{name}: the log reports no CPU time")
    return seconds


def check_log(name, log):
    """Fail on any error or failed measure, since a failed measure keeps its old value."""
    error = ERROR_LINE.search(log)
    if error:
        raise BlockRunError(f"{name}: ngspice reported '{error.group(0).strip()}'")


def values(name, log, names):
    """Named results that a deck echoed as "name = value" lines."""
    check_log(name, log)
    found = {}
    for key, text in VALUE_LINE.findall(log):
        if key in names:
            try:
                found[key] = float(text)
            except ValueError:
                raise BlockRunError(f"{name}: {key} = {text} is not a number") from None
    missing = [key for key in names if key not in found]
    if missing:
        raise BlockRunError(f"{name}: no {', '.join(missing)} in the log")
    for key, value in found.items():
        if not math.isfinite(value):
            raise BlockRunError(f"{name}: {key} is {value}")
    return found


def cpu_line():
    # ngspice expands $$ to its own process, and cut shows "(ngspice) U S"
    return 'shell cut -d " " -f "2,14,15" /proc/$$/stat'


# ------------------------------------------------------------------------------
# Arrays
# ------------------------------------------------------------------------------
# Every deck that holds the arrays places them first, so ngspice draws their
# mismatch in the same order and all runs of one seed see the same capacitors.
def bottom_level(group):
    """Reset level of a bottom-plate group: a-halves and c1 at VREFP."""
    return "vrefp" if group[0] in "ac" else "vrefn"


def array_line(side, bottoms, top=None):
    ports = " ".join(bottoms[group] for group in make_cdac.PORTS.split()[1:-1])
    return f"xdac_{side} {top or 'top_' + side} {ports} vss cdac"


def group_of_control(kind, bit):
    """Array group moved by controller level p_{kind}{bit}, as make_top wires them."""
    for step, a_node, b_node, _ in make_top.STEPS:
        if kind == "a" and bit == 10 - step:
            return a_node
        if kind == "b" and b_node is not None and bit == 9 - step:
            return b_node
    raise ValueError(f"no group is driven by {kind}{bit}")


# ------------------------------------------------------------------------------
# Capacitance run
# ------------------------------------------------------------------------------
def capacitance_deck(header, netlist):
    """Top plates driven differentially, every group's bottom plate held at its reset level.

    Each group capacitance is its bottom-plate current, and the array, switch
    and comparator parts of the top total are read through 0 V sources. The
    comparator is read with the preamplifier on (conversion) and off (tracking).
    """
    lines = ["Wics model block run: array capacitance",
             f".include {header}", f".include {netlist}", OPERATING_POINT, "",
             "vgnd  vss    0  0",
             "vdda  vdd    0  {vdd}",
             "vtop_p top_p 0  dc 0.6  ac 0.5",
             "vtop_n top_n 0  dc 0.6  ac 0.5 180",
             ""]
    for side in SIDES:
        bottoms = {group: f"bot_{side}_{group}" for group in GROUPS}
        lines.append(f"varr_{side} top_{side} arr_{side} 0")
        lines.append(array_line(side, bottoms, top=f"arr_{side}"))
    lines.append("")
    for side in SIDES:
        for group in GROUPS:
            lines.append(f"vg_{side}_{group} bot_{side}_{group} 0 {{{bottom_level(group)}}}")
    lines += ["",
              "* switches held open, input at the common mode",
              "vin   in   0  0.6",
              "vsw_p top_p sw_p 0",
              "vsw_n top_n sw_n 0",
              "xsw_p in sw_p vss vdd vss bootstrap_switch",
              "xsw_n in sw_n vss vdd vss bootstrap_switch",
              "",
              "* comparator with its StrongARM in reset",
              "ven   en   0  {vdd}",
              "vcmp_p top_p cmp_p 0",
              "vcmp_n top_n cmp_n 0",
              "xcmp  cmp_p cmp_n vss en vdd q qb vdd vss comparator",
              ".nodeset v(q)=0",
              "",
              ".control",
              f"let scale = 2 * pi * {CAPACITANCE_FREQUENCY:g} * 0.5",
              f"ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}"]
    for side in SIDES:
        sign = "" if side == "p" else "-"
        lines.append(f"let c_top_{side} = {sign}imag(-i(vtop_{side})) / scale")
        lines.append(f"let c_arr_{side} = {sign}imag(i(varr_{side})) / scale")
        lines.append(f"let c_sw_{side} = {sign}imag(i(vsw_{side})) / scale")
        lines.append(f"let c_cmp_{side} = {sign}imag(i(vcmp_{side})) / scale")
        for group in GROUPS:
            lines.append(f"let c_{side}_{group} = {sign}imag(i(vg_{side}_{group})) / scale")
    for name in [f"c_{part}_{side}" for side in SIDES for part in ("top", "arr", "sw", "cmp")]:
        lines.append(f'echo "{name} = $&{name}"')
    for side in SIDES:
        for group in GROUPS:
            lines.append(f'echo "c_{side}_{group} = $&c_{side}_{group}"')
    lines += ["",
              "* preamplifier off, as while the input is tracked",
              "alter ven dc = 0",
              f"ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}"]
    for side in SIDES:
        sign = "" if side == "p" else "-"
        lines.append(f"let c_off_{side} = {sign}imag(i(vcmp_{side})) / scale")
        lines.append(f'echo "c_off_{side} = $&c_off_{side}"')
    lines += [cpu_line(), ".endc", ".end", ""]
    return "\n".join(lines)


def capacitance_names():
    names = [f"c_{part}_{side}" for side in SIDES for part in ("top", "arr", "sw", "cmp", "off")]
    return names + [f"c_{side}_{group}" for side in SIDES for group in GROUPS]


def capacitances(log):
    """Capacitances of the capacitance run, in farads.

    Returns {side: {"groups": {group: F}, "top": F, "array": F, "switch": F,
    "comparator": F, "comparator_off": F}}.
    """
    found = values("capacitance", log, capacitance_names())
    result = {}
    for side in SIDES:
        groups = {group: found[f"c_{side}_{group}"] for group in GROUPS}
        entry = {"groups": groups,
                 "top": found[f"c_top_{side}"],
                 "array": found[f"c_arr_{side}"],
                 "switch": found[f"c_sw_{side}"],
                 "comparator": found[f"c_cmp_{side}"],
                 "comparator_off": found[f"c_off_{side}"]}
        for key, value in list(groups.items()) + [(key, entry[key]) for key in ("top", "array")]:
            if not value > 0:
                raise BlockRunError(f"capacitance: {key} of side {side} is {value:.4g} F")
        if entry["array"] <= sum(groups.values()):
            raise BlockRunError(f"capacitance: array total of side {side} is not above its groups")
        parts = entry["array"] + entry["switch"] + entry["comparator"]
        if abs(parts - entry["top"]) > 1e-3 * entry["top"]:
            raise BlockRunError(f"capacitance: parts of side {side} add to {parts:.4e} F, "
                                f"not the top total {entry['top']:.4e} F")
        result[side] = entry
    return result


# ------------------------------------------------------------------------------
# Settling run
# ------------------------------------------------------------------------------
def settling_bits():
    return sar.decisions(SETTLING_LEVEL_LSB)


def settling_level_v():
    return SETTLING_LEVEL_LSB * sar.REAL_LSB


def settling_stop():
    return SETTLING_START + (schedule.CYCLES - 0.5) * schedule.BIT_PERIOD + SETTLING_TAIL


def settling_deck(header, netlist):
    """One conversion at speed on the drivers, arrays, decoupling and reference sources.

    The top plates start at the held level (.ic) and float. The controller
    patterns follow the channel's clock. The strobe chain sees one falling
    clock edge, for the b(0) strobe, and the later strobes follow at the same
    delay (strobe_instants).
    """
    period = schedule.BIT_PERIOD
    states = sar.levels(settling_bits())
    pwl = {}
    for side in SIDES:
        for bit in range(10):
            pwl[f"{side}_a{bit}"] = schedule.Pwl(1)
        for bit in range(9):
            pwl[f"{side}_b{bit}"] = schedule.Pwl(0)
    edges = schedule.conversion_edges(SETTLING_START, period)
    for step in range(1, 11):
        schedule.apply_state(pwl, states[step], edges[step + 2] + schedule.CLOCK_TO_OUT + schedule.DAC_GATE)
    # The chain is clocked once, because clocking it in every cycle cost 970
    # time points against 538 and its delay repeats within 3 ps (tt). With
    # the shorter record this moved the step errors by at most 1.1e-4 of
    # their steps (tt, ss_cold and ff_hot, samples 1 and 2).
    clock = schedule.Pwl(1, schedule.EDGE)
    clock.set(edges[2] + period / 2, 0)
    level = settling_level_v()

    drivers, arrays = [], []
    for side in SIDES:
        for line in make_top.side_lines(side):
            if line.startswith("xdac_"):
                arrays.append(line)
            elif line.startswith("xdrv_"):
                drivers.append(line)
    lines = ["Wics model block run: DAC settling at speed",
             f".include {header}", f".include {netlist}", "",
             "* 1 Tohm on every node keeps the floating top plates from leaving the",
             "* matrix singular (1 pA at 1 V).",
             ".options rshunt=1e12", OPERATING_POINT, ""]
    lines += ["* arrays"] + arrays + [""]
    lines += ["* supplies and references"] + SUPPLIES + ["",
              "* strobe chain of the channel, one falling clock edge",
              clock.spice("vclk", "clk_src"),
              "rclk         clk_src clk 50",
              "xclock clk clk_ctl strobe vdd vss wics_clock"] + make_top.CLOCK + ["",
              "* drivers and their controller patterns"]
    lines += drivers
    for node, source in pwl.items():
        lines.append(source.spice(f"v{node}", node))
    lines += ["",
              f".ic v(top_p)={0.6 + level / 2:.6f} v(top_n)={0.6 - level / 2:.6f}",
              f".tran 100p {settling_stop():.6e} 0 {SETTLING_MAX_STEP:g}",
              ".control",
              "save v(top_p) v(top_n) v(strobe)",
              "run",
              "write settling.raw",
              cpu_line(), ".endc", ".end", ""]
    return "\n".join(lines)


def step_changes(capacitance, vrefp, vrefn):
    """Settled change of the top-plate differential at each step, from the capacitances.

    The settling run has only the arrays on the top plates, so each side
    shares its charge over the array's own top total.
    """
    states = sar.levels(settling_bits())

    def differential(state):
        total = 0.0
        for side, sign in (("p", 1.0), ("n", -1.0)):
            entry = capacitance[side]
            charge = 0.0
            for kind, count in (("a", 10), ("b", 9)):
                for bit in range(count):
                    group = group_of_control(kind, bit)
                    level = vrefp if state[f"{side}_{kind}"][bit] else vrefn
                    charge += entry["groups"][group] * level
            total += sign * charge / entry["array"]
        return total

    levels = np.array([differential(state) for state in states])
    return np.diff(levels)


def strobe_instants(time, strobe):
    """Strobes S2 to S12: the record's one strobe edge, then each later clock fall plus its delay."""
    period = schedule.BIT_PERIOD
    falls = SETTLING_START + (np.arange(2, schedule.CYCLES) + 0.5) * period
    edges = dacbench.strobe_times(time, strobe, 0.5 * float(np.max(strobe)))
    if edges.size != 1 or not falls[0] < edges[0] < falls[0] + period / 2:
        raise BlockRunError(f"settling: strobe edges at {np.round(edges * 1e9, 3).tolist()} ns, "
                            f"not one within half a cycle of {falls[0] * 1e9:.3f} ns")
    return falls + (edges[0] - falls[0])


def step_error_fractions(time, differential, strobe, changes):
    """Error left at the strobe after each step, as a fraction of its settled change.

    Positive: the step has not fully arrived. The settled values start from
    the differential at the strobe of b(0), before any step.
    """
    instants = strobe_instants(time, strobe)
    read = dacbench.sample_at(time, differential, instants)
    settled = read[0] + np.cumsum(changes)
    return (settled - read[1:]) / changes


def settling(folder, capacitance, vrefp, vrefn):
    vectors = rawfile.read(os.path.join(folder, "settling.raw"))
    time = rawfile.vector(vectors, "time")
    differential = rawfile.vector(vectors, "v(top_p)") - rawfile.vector(vectors, "v(top_n)")
    strobe = rawfile.vector(vectors, "v(strobe)")
    fractions = step_error_fractions(time, differential, strobe, step_changes(capacitance, vrefp, vrefn))
    if not np.all(np.isfinite(fractions)) or np.any(np.abs(fractions) > 1):
        raise BlockRunError(f"settling: step errors {np.round(fractions, 4).tolist()} are not a settling DAC")
    return fractions


# ------------------------------------------------------------------------------
# Switch run
# ------------------------------------------------------------------------------
def switch_deck(header, netlist, vdd):
    """Held samples of dc levels, each tracked from a known state and read after opening.

    The bottom plates sit at their reset levels on the references, and the
    comparator loads the top plates with its preamplifier off, as while the
    channel tracks.
    """
    period = schedule.BIT_PERIOD
    fall = TRACK_START + 2 * period
    stop = fall + HOLD_RECHECK + 0.5e-9
    bottoms = {group: bottom_level(group) for group in GROUPS}
    lines = ["Wics model block run: held samples of the sampling switches",
             f".include {header}", f".include {netlist}", "",
             "* The top plates float once the switches open.",
             ".options rshunt=1e12", OPERATING_POINT, ""]
    lines += ["* arrays, bottom plates at their reset levels"]
    lines += [array_line(side, bottoms) for side in SIDES] + [""]
    lines += ["* supplies and references"] + SUPPLIES + ["",
              "* differential dc input through 50 ohm a side",
              "vin_p  in_p_src 0  0.6",
              "vin_n  in_n_src 0  0.6",
              "rin_p  in_p_src in_p 50",
              "rin_n  in_n_src in_n 50",
              "",
              "* two bit cycles of tracking behind a kit buffer",
              f"vtrack track_src 0 pwl(0 0 {TRACK_START:.4e} 0 {TRACK_START + schedule.LOGIC_EDGE:.4e} {{vdd}}"
              f" {fall:.4e} {{vdd}} {fall + schedule.LOGIC_EDGE:.4e} 0)",
              "xbtrack track track_src vdd vss sg13g2_buf_4",
              "xsw_p  in_p  top_p  track  vdd  vss  bootstrap_switch",
              "xsw_n  in_n  top_n  track  vdd  vss  bootstrap_switch",
              "",
              "* comparator with pre_en and strobe low",
              "xcmp   top_p top_n vss vss vdd cmp cmp_b vdd vss comparator",
              "",
              "* boost capacitors charged, top plates at the common mode",
              ".ic v(top_p)=0.6 v(top_n)=0.6 v(xsw_p.ct)={vdd} v(xsw_p.cb)=0 v(xsw_n.ct)={vdd} v(xsw_n.cb)=0",
              "",
              ".control",
              "save v(top_p) v(top_n) v(in_p) v(in_n) v(track)",
              f"let levels = vector({len(SWITCH_LEVELS_V)})"]
    for index, level in enumerate(SWITCH_LEVELS_V):
        lines.append(f"let levels[{index}] = {level:g}")
    # The inputs are altered in place, because alterparam needs a reset that
    # parses the netlist again. The 100 ps step stays, since 0.5 ns moved the
    # held values at nominal tt by 0.11 mV and one code of the model.
    lines += ["let k = 0",
              f"while k lt {len(SWITCH_LEVELS_V)}",
              "  let level_p = 0.6 + levels[k] / 2",
              "  let level_n = 0.6 - levels[k] / 2",
              "  alter vin_p dc = $&level_p",
              "  alter vin_n dc = $&level_n",
              f"  tran 100p {stop:.4e}",
              f"  let half = {vdd / 2:g}",
              "  meas tran opened when v(track)=$&half fall=1",
              f"  let read_at = opened + {HOLD_READ:g}",
              f"  let recheck_at = opened + {HOLD_RECHECK:g}",
              "  let held = v(top_p) - v(top_n)",
              "  let input = v(in_p) - v(in_n)",
              "  meas tran held_value find held at=$&read_at",
              "  meas tran held_later find held at=$&recheck_at",
              "  meas tran input_value find input at=$&opened",
              '  echo "held_$&k = $&held_value"',
              '  echo "later_$&k = $&held_later"',
              '  echo "input_$&k = $&input_value"',
              "  destroy all",
              "  let k = k + 1",
              "end",
              cpu_line(), ".endc", ".end", ""]
    return "\n".join(lines)


def held_samples(log):
    """Held top-plate differential at each level, checked against its input and its drift."""
    count = len(SWITCH_LEVELS_V)
    names = [f"{kind}_{index}" for index in range(count) for kind in ("held", "later", "input")]
    found = values("switch", log, names)
    held = np.array([found[f"held_{index}"] for index in range(count)])
    for index, level in enumerate(SWITCH_LEVELS_V):
        if abs(found[f"input_{index}"] - level) > INPUT_ERROR_V:
            raise BlockRunError(f"switch: input {found[f'input_{index}']:.4f} V at opening, not {level} V")
        if abs(found[f"later_{index}"] - held[index]) > HOLD_DRIFT_V:
            raise BlockRunError(f"switch: held value at {level} V still moves after the read-out")
    if np.any(np.diff(held) <= 0):
        raise BlockRunError(f"switch: held values {held.tolist()} do not rise with the input")
    return held


def conversion_held(held, capacitance):
    """Held differential referred to the top plates in the conversion state.

    The sample is taken with the preamplifier off, and its input capacitance
    grows by about 86 fF a side when it turns on (capacitance run at tt). The
    charge is kept, so the top plates then show the sample scaled by the
    sampling total over the conversion total, 3 % less at tt. That is the held
    value on which the DAC steps act, and leaving the scale out would put the
    model's LSB 3 % low against the channel bench.
    """
    sampling = sum(capacitance[side]["top"] - capacitance[side]["comparator"] + capacitance[side]["comparator_off"]
                   for side in SIDES)
    conversion = sum(capacitance[side]["top"] for side in SIDES)
    return held * sampling / conversion


# ------------------------------------------------------------------------------
# Preamplifier noise
# ------------------------------------------------------------------------------
def noise_deck(header, netlist):
    """.noise of the preamplifier in its gain phase, as the preamp_noise bench takes it."""
    return "\n".join([
        "Wics model block run: preamplifier noise estimate",
        f".include {header}", f".include {netlist}", "",
        ".options sparse",
        OPERATING_POINT,
        "",
        "vdda   vdda   0  {vdd}",
        "vgnd   vss    0  0",
        "vinp   src_p  0  dc 0.6  ac  0.5",
        "vinn   src_n  0  dc 0.6  ac -0.5",
        "xrsp   src_p  top_p  vss  rppd      w=2u      l=0.5u",
        "xrsn   src_n  top_n  vss  rppd      w=2u      l=0.5u",
        "xcap   top_p  vss        cap_cmim  w=42.43u  l=42.43u",
        "xcan   top_n  vss        cap_cmim  w=42.43u  l=42.43u",
        "",
        "* strobe low holds the StrongARM in reset, en high turns the preamplifier on",
        "xdut   top_p  top_n  vss  vdda  vdda  q  qb  vdda  vss  comparator",
        ".nodeset v(q)=0",
        "",
        ".control",
        "op",
        "ac dec 10 1k 100G",
        "let gain = abs((v(xdut.mid_p) - v(xdut.mid_n)) / (v(top_p) - v(top_n)))",
        "let dc = gain[0]",
        'set dc_gain = "$&dc"',
        "",
        "* Each analysis opens its own plot, so results cross over as variables.",
        "noise v(xdut.mid_p, xdut.mid_n) vinp dec 20 1k 100G",
        "setplot noise2",
        "let output = 1e6 * onoise_total",
        'set output_uv = "$&output"',
        "noise v(top_p, top_n) vinp dec 20 1k 100G",
        "setplot noise4",
        "let source = 1e6 * onoise_total",
        'set source_uv = "$&source"',
        "let noise_mv = $output_uv / $dc_gain / 1000",
        'echo "noise_mv = $&noise_mv"',
        'echo "dc_gain = $dc_gain"',
        'echo "source_uv = $source_uv"',
        cpu_line(), ".endc", ".end", ""])


def preamp_noise(log):
    """Input-referred noise in volts, once the estimate and the source resistors are sane.

    The top plates see only the kT/C noise of the 100 ohm source resistors,
    about 55 uV across both capacitors, so a silent poly resistor shows there.
    """
    found = values("noise", log, ["noise_mv", "dc_gain", "source_uv"])
    if not 0.01 < found["noise_mv"] < 100:
        raise BlockRunError(f"noise: estimate {found['noise_mv']:.4g} mV is zero, nan or out of range")
    if not 35 < found["source_uv"] < 80:
        raise BlockRunError(f"noise: source resistors give {found['source_uv']:.4g} uV, not about 55 uV")
    if not found["dc_gain"] > 1:
        raise BlockRunError(f"noise: preamplifier gain {found['dc_gain']:.4g}")
    return found["noise_mv"] * 1e-3


# ------------------------------------------------------------------------------
# Comparator offset
# ------------------------------------------------------------------------------
def offset_deck(header, netlist, vdd):
    """Trip point of the comparator by a short binary search.

    Every step starts from an operating point with the preamplifier on and the
    StrongARM in reset. The channel's clock buffer and strobe delay strobe it
    twice, q carries the channel's cmp load, and the second decision is read
    from q at the controller's capture instant.
    """
    # The operating point leaves the SR latch balanced at mid-rail, since the
    # StrongARM holds both its inputs low and .ic on q does not reach the latch
    # behind the output stage. A strobe in the first nanosecond then decided
    # while the latch was still falling to one side, 0.5 mV off the channel's
    # trip point at tt, so the first strobe sets the latch and the second is
    # judged. The inputs are altered in place, because alterparam needs a
    # reset that parses the netlist again. A time step of 28 ps in place of
    # 10 ps moved the trip point by 23 uV (tt, sample 1), so the step stays.
    period = schedule.BIT_PERIOD
    fall = OFFSET_CLOCK_FALL
    capture = fall + period + period / 2 + delays.CMP_DEADLINE
    return "\n".join([
        "Wics model block run: comparator trip point",
        f".include {header}", f".include {netlist}", "",
        OPERATING_POINT,
        "",
        "vdda   vdda   0  {vdd}",
        "vgnd   vss    0  0",
        "vinp   src_p  0  dc 0.6",
        "vinn   src_n  0  dc 0.6",
        "xrsp   src_p  top_p  vss  rppd      w=2u      l=0.5u",
        "xrsn   src_n  top_n  vss  rppd      w=2u      l=0.5u",
        "xcap   top_p  vss        cap_cmim  w=42.43u  l=42.43u",
        "xcan   top_n  vss        cap_cmim  w=42.43u  l=42.43u",
        "",
        "* clock high at the operating point, so the strobe is low",
        f"vclk   clk_src  0  pulse({{vdd}} 0 {fall:.4e} {schedule.EDGE:.4e} {schedule.EDGE:.4e}"
        f" {period / 2 - schedule.EDGE:.4e} {period:.6e})",
        "rclk   clk_src  clk  50",
        "xclock clk  clk_ctl  strobe  vdda  vss  wics_clock"] + make_top.CLOCK + [
        "",
        "xdut   top_p  top_n  strobe  vdda  vdda  q  qb  vdda  vss  comparator",
        f"xload  q  vss  cparasitic c={delays.CMP_LOAD_FF:.1f}f",
        "",
        ".control",
        "save v(q)",
        f"let low = {-OFFSET_RANGE_V:g}",
        f"let high = {OFFSET_RANGE_V:g}",
        "let step = 0",
        f"while step lt {OFFSET_STEPS}",
        "  let middle = (low + high) / 2",
        "  let level_p = 0.6 + middle / 2",
        "  let level_n = 0.6 - middle / 2",
        "  alter vinp dc = $&level_p",
        "  alter vinn dc = $&level_n",
        f"  tran 10p {capture + OFFSET_TAIL:.4e}",
        f"  meas tran decided find v(q) at={capture:.4e}",
        f"  if decided gt {vdd / 2:g}",
        "    let high = middle",
        "  else",
        "    let low = middle",
        "  end",
        "  destroy all",
        "  let step = step + 1",
        "end",
        'echo "trip_low_v = $&low"',
        'echo "trip_high_v = $&high"',
        cpu_line(), ".endc", ".end", ""])


def comparator_offset(log):
    """Offset in volts, with the interface's sign: added to TOP_P - TOP_N before deciding.

    A trip point at din means the comparator decides 1 above din, which is an
    offset of -din. A search that ends on a bound of its range fails.
    """
    found = values("offset", log, ["trip_low_v", "trip_high_v"])
    low, high = found["trip_low_v"], found["trip_high_v"]
    width = 2 * OFFSET_RANGE_V / 2 ** OFFSET_STEPS
    if not 0 < high - low <= 1.01 * width:
        raise BlockRunError(f"offset: bracket {low:.6f} to {high:.6f} V is not one search step wide")
    if low <= -OFFSET_RANGE_V * 0.999 or high >= OFFSET_RANGE_V * 0.999:
        raise BlockRunError(f"offset: trip point lies outside +-{OFFSET_RANGE_V * 1e3:g} mV")
    return -(low + high) / 2


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
def parameters(corner, capacitance, fractions, held, noise_v, offset_v, cpu):
    """The model's parameter set, as its interface lays it out."""
    arrays = {}
    for side in SIDES:
        entry = capacitance[side]
        arrays[side] = {"groups_f": {group: float(entry["groups"][group]) for group in GROUPS},
                        "top_total_f": float(entry["top"])}
    return {
        "corner": corner.name,
        "seed": corner.seed,
        "temperature_c": corner.temperature,
        "vdd_v": corner.vdd,
        "vrefp_v": corner.vrefp,
        "vrefn_v": corner.vrefn,
        "arrays": arrays,
        "settling": {"step_error_fraction": [float(value) for value in fractions]},
        "switch": {"input_v": list(SWITCH_LEVELS_V), "held_v": [float(value) for value in held]},
        "comparator": {"noise_v": float(noise_v), "offset_v": float(offset_v)},
        "cpu_s": {block: round(float(cpu[block]), 2) for block in BLOCKS},
    }


def measure(corner, folder=None):
    """Run every block run at the corner; return (parameters, figures to print)."""
    folder = folder or os.path.join(corner.folder, "blocks")
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(corner.header_text())
    netlist = corner.netlist
    cpu = {}

    log, cpu["capacitance"] = run_deck(folder, "capacitance", capacitance_deck(header, netlist))
    capacitance = capacitances(log)

    log, cpu["settling"] = run_deck(folder, "settling", settling_deck(header, netlist))
    check_log("settling", log)
    fractions = settling(folder, capacitance, corner.vrefp, corner.vrefn)

    log, cpu["switch"] = run_deck(folder, "switch", switch_deck(header, netlist, corner.vdd))
    held = held_samples(log)

    log, cpu["noise"] = run_deck(folder, "noise", noise_deck(header, netlist))
    noise_v = preamp_noise(log)

    log, cpu["offset"] = run_deck(folder, "offset", offset_deck(header, netlist, corner.vdd))
    offset_v = comparator_offset(log)

    result = parameters(corner, capacitance, fractions, conversion_held(held, capacitance), noise_v, offset_v, cpu)
    return result, figures(capacitance, held, result, cpu)


def figures(capacitance, held, result, cpu):
    """Name and value of each block-run figure, for the bench's output."""
    rows = []
    for side in SIDES:
        entry = capacitance[side]
        rows += [(f"array_top_{side}_ff", entry["array"] * 1e15),
                 (f"comparator_input_{side}_ff", entry["comparator"] * 1e15),
                 (f"comparator_tracking_{side}_ff", entry["comparator_off"] * 1e15),
                 (f"switch_off_{side}_ff", entry["switch"] * 1e15)]
    for index, value in enumerate(held):
        rows.append((f"held_{index}_mv", value * 1e3))
    for index, value in enumerate(result["switch"]["held_v"]):
        rows.append((f"held_conversion_{index}_mv", value * 1e3))
    for block in BLOCKS:
        rows.append((f"cpu_{block}_s", cpu[block]))
    return rows


def write(path, result):
    with open(path, "w") as handle:
        json.dump(result, handle, indent=2)
        handle.write("\n")
