# ==============================================================================
# model.py
# Behavioural model of the channel from block-run parameters
# ==============================================================================
import argparse
import json
import math
import os
import sys

import numpy as np

from wics import make_cdac, make_top, sar, spectrum

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15

SAMPLES    = 4096
CYCLES     = 1433
LEVEL_DBFS = -1.0
PHASE_RAD  = 0.1

FULL_SCALE_LSB = sar.CODE_MAX / 2

SIDES  = ("p", "n")
GROUPS = tuple(node for node, _, _ in make_cdac.GROUPS)
STEPS  = tuple((a_node, b_node) for _, a_node, b_node, _ in make_top.STEPS)
SWITCH_ORDER = 3

NUMBERS  = ("temperature_c", "vdd_v", "vrefp_v", "vrefn_v")
SECTIONS = ("arrays", "settling", "switch", "comparator")
REQUIRED = ("corner", "seed") + NUMBERS + SECTIONS
OPTIONAL = ("cpu_s",)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------
def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return float(value)


def _numbers(values, name, count=None):
    if not isinstance(values, list):
        raise ValueError(f"{name} must be a list of numbers")
    if count is not None and len(values) != count:
        raise ValueError(f"{name} holds {len(values)} values, expected {count}")
    return [_number(value, f"{name}[{index}]") for index, value in enumerate(values)]


def _keys(section, name, required, optional=()):
    if not isinstance(section, dict):
        raise ValueError(f"{name} must be an object")
    missing = [key for key in required if key not in section]
    if missing:
        raise ValueError(f"{name} lacks {', '.join(missing)}")
    unknown = [key for key in section if key not in required and key not in optional]
    if unknown:
        raise ValueError(f"{name} holds unknown keys {', '.join(unknown)}")


def _array(section, side):
    name = f"arrays.{side}"
    _keys(section, name, ("groups_f", "top_total_f"))
    _keys(section["groups_f"], f"{name}.groups_f", GROUPS)
    groups = {}
    for node in GROUPS:
        value = _number(section["groups_f"][node], f"{name}.groups_f.{node}")
        if value <= 0:
            raise ValueError(f"{name}.groups_f.{node} = {value:g} F is not positive")
        groups[node] = value
    total = _number(section["top_total_f"], f"{name}.top_total_f")
    if total < sum(groups.values()):
        raise ValueError(f"{name}.top_total_f = {total:g} F is less than its groups, {sum(groups.values()):g} F")
    return {"groups_f": groups, "top_total_f": total}


def validate(raw):
    """Checked copy of a parameter set; ValueError on anything wrong."""
    if not isinstance(raw, dict):
        raise ValueError("parameters must be a JSON object")
    notes = [key for key in raw if key.startswith(("source", "_"))]
    _keys({key: value for key, value in raw.items() if key not in notes}, "parameters", REQUIRED, OPTIONAL)
    if not isinstance(raw["corner"], str):
        raise ValueError("corner must be a name")
    if isinstance(raw["seed"], bool) or not isinstance(raw["seed"], int):
        raise ValueError("seed must be a whole number")

    checked = {"corner": raw["corner"], "seed": raw["seed"]}
    for key in NUMBERS:
        checked[key] = _number(raw[key], key)
    if checked["temperature_c"] <= -KELVIN:
        raise ValueError(f"temperature_c = {checked['temperature_c']:g} is below absolute zero")
    if checked["vrefp_v"] <= checked["vrefn_v"]:
        raise ValueError("vrefp_v must lie above vrefn_v")

    _keys(raw["arrays"], "arrays", SIDES)
    checked["arrays"] = {side: _array(raw["arrays"][side], side) for side in SIDES}

    _keys(raw["settling"], "settling", ("step_error_fraction",))
    fractions = _numbers(raw["settling"]["step_error_fraction"], "settling.step_error_fraction", len(STEPS))
    if any(abs(value) >= 1 for value in fractions):
        raise ValueError("settling.step_error_fraction holds a value of 1 or more; it is a fraction of the step")
    checked["settling"] = {"step_error_fraction": fractions}

    _keys(raw["switch"], "switch", ("input_v", "held_v"))
    inputs = _numbers(raw["switch"]["input_v"], "switch.input_v")
    held = _numbers(raw["switch"]["held_v"], "switch.held_v", len(inputs))
    if len(set(inputs)) < SWITCH_ORDER + 1:
        raise ValueError(f"switch.input_v needs at least {SWITCH_ORDER + 1} distinct levels for a cubic fit")
    checked["switch"] = {"input_v": inputs, "held_v": held}

    _keys(raw["comparator"], "comparator", ("noise_v", "offset_v"))
    checked["comparator"] = {key: _number(raw["comparator"][key], f"comparator.{key}")
                             for key in ("noise_v", "offset_v")}
    if checked["comparator"]["noise_v"] < 0:
        raise ValueError("comparator.noise_v is negative")

    if "cpu_s" in raw:
        if not isinstance(raw["cpu_s"], dict):
            raise ValueError("cpu_s must be an object")
        checked["cpu_s"] = {key: _number(value, f"cpu_s.{key}") for key, value in raw["cpu_s"].items()}

    if switch_transfer(checked)[1] <= 0:
        raise ValueError("the switch's held value does not rise with its input")
    return checked


def load_parameters(path):
    try:
        with open(path) as handle:
            raw = json.load(handle)
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not JSON: {error}") from None
    try:
        return validate(raw)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


# ------------------------------------------------------------------------------
# Effects
# ------------------------------------------------------------------------------
def switch_transfer(parameters):
    """Offset, gain, 2nd and 3rd order terms of the held value against the input.

    Least-squares cubic through the held dc samples of the switch block run.
    """
    switch = parameters["switch"]
    coefficients = np.polynomial.polynomial.polyfit(switch["input_v"], switch["held_v"], SWITCH_ORDER)
    return tuple(float(value) for value in coefficients)


def held_value(parameters, inputs_v):
    return np.polynomial.polynomial.polyval(np.asarray(inputs_v, float), switch_transfer(parameters))


def ktc_noise_v(parameters):
    """Differential rms of the sampled noise of both top plates.

    Each side holds sqrt(kT/C), the textbook sampled-noise charge, with C its
    whole top-plate node from the capacitance run.
    """
    kelvin = parameters["temperature_c"] + KELVIN
    return math.sqrt(sum(BOLTZMANN * kelvin / parameters["arrays"][side]["top_total_f"] for side in SIDES))


def bottom_plate_moves(parameters, side, step, higher):
    """Charge shared onto one top plate when a step switches on that side.

    Charge conservation on the floating top plate: a group C moving by dV
    shifts a top plate of total C_T by C dV / C_T (capacitance run). The
    higher side moves its a-half (or c1) from VREFP down to VREFN, the lower
    side its b-half from VREFN up to VREFP.
    """
    array = parameters["arrays"][side]
    reference = parameters["vrefp_v"] - parameters["vrefn_v"]
    a_node, b_node = STEPS[step - 1]
    if higher:
        return -array["groups_f"][a_node] * reference / array["top_total_f"]
    if b_node is None:
        return 0.0
    return array["groups_f"][b_node] * reference / array["top_total_f"]


def step_changes_v(parameters):
    """Settled change of TOP_P - TOP_N at each step, after a 0 and after a 1.

    Returns an array [step - 1][decision], from the capacitance run.
    """
    changes = np.zeros((len(STEPS), 2))
    for step in range(1, len(STEPS) + 1):
        changes[step - 1, 1] = bottom_plate_moves(parameters, "p", step, True) - bottom_plate_moves(parameters, "n", step, False)
        changes[step - 1, 0] = bottom_plate_moves(parameters, "p", step, False) - bottom_plate_moves(parameters, "n", step, True)
    return changes


def settling_errors(parameters, settling=True):
    """Fraction of each step still to arrive at its strobe (DAC step run).

    A step's error is counted at its own strobe only. Its tail at the next
    strobe is about the square of the fraction (0.06 LSB of the 256-LSB step
    at 1.5 %), so it is dropped.
    """
    if not settling:
        return np.zeros(len(STEPS))
    return np.asarray(parameters["settling"]["step_error_fraction"], float)


def decide(seen_v, offset_v=0.0, noise_v=0.0):
    """Comparator decision: 1 when TOP_P is above TOP_N with offset and noise added."""
    return (np.asarray(seen_v, float) + offset_v + noise_v > 0).astype(int)


def adder(bits):
    """The controller's redundancy adder, clamped to 0..1023."""
    return sar.code(bits)


def adder_array(bits):
    """The redundancy adder over rows of decisions."""
    values = np.asarray(bits, int) @ np.asarray(sar.CODE_WEIGHTS) - sar.CODE_OFFSET
    return np.clip(values, 0, sar.CODE_MAX)


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------
def search(parameters, inputs_v, rng=None, noise=True, settling=True):
    """Decisions b(0)..b(10) for each input, as rows of an integer array."""
    return conversion(parameters, inputs_v, rng, noise, settling)[0]


def conversion(parameters, inputs_v, rng=None, noise=True, settling=True):
    """Decisions b(0)..b(10) for each input and the residue left after step 10.

    Returns (bits, residue_v), the residue being TOP_P - TOP_N once the last
    step has settled, before the comparator's offset. Draws kT/C noise first
    and comparator noise second, from rng (seed 0 when none is given), and
    only when noise is on.
    """
    inputs = np.atleast_1d(np.asarray(inputs_v, float))
    if inputs.ndim != 1 or not np.all(np.isfinite(inputs)):
        raise ValueError("inputs must be a finite list of voltages")
    count = len(inputs)
    rng = np.random.default_rng(0) if rng is None else rng
    comparator = parameters["comparator"]

    # sampled value
    residue = held_value(parameters, inputs)
    if noise:
        residue = residue + rng.normal(0.0, ktc_noise_v(parameters), count)
        decision_noise = rng.normal(0.0, comparator["noise_v"], (count, sar.DECISIONS))
    else:
        decision_noise = np.zeros((count, sar.DECISIONS))

    # decisions on the residue seen at each strobe
    # Offset and noise are the comparator's own, from its offset search and the
    # .noise estimate of the preamplifier.
    changes = step_changes_v(parameters)
    errors = settling_errors(parameters, settling)
    bits = np.zeros((count, sar.DECISIONS), int)
    seen = residue
    for index in range(sar.DECISIONS):
        bits[:, index] = decide(seen, comparator["offset_v"], decision_noise[:, index])
        if index == len(STEPS):
            break
        change = np.where(bits[:, index] == 1, changes[index, 1], changes[index, 0])
        residue = residue + change
        seen = residue - errors[index] * change
    return bits, residue


def decisions(parameters, input_v, rng=None, noise=True, settling=True):
    return [int(bit) for bit in search(parameters, [input_v], rng, noise, settling)[0]]


def convert(parameters, inputs_v, rng=None, noise=True, settling=True):
    return adder_array(search(parameters, inputs_v, rng, noise, settling))


# ------------------------------------------------------------------------------
# Scale
# ------------------------------------------------------------------------------
def top_plate_lsb_v(parameters):
    """Mean DAC move per LSB of step weight on the top plates.

    A code transition lies where the held value equals the DAC's differential
    level, so the LSB is the DAC's swing over its 519 LSB of weight.
    """
    changes = np.abs(step_changes_v(parameters)).mean(axis=1)
    return float(changes.sum() / sum(sar.STEPS_LSB))


def lsb_v(parameters):
    return top_plate_lsb_v(parameters) / switch_transfer(parameters)[1]


def full_scale_v(parameters):
    return FULL_SCALE_LSB * lsb_v(parameters)


# ------------------------------------------------------------------------------
# Records and figures
# ------------------------------------------------------------------------------
def sine_record(parameters, seed, samples=SAMPLES, cycles=CYCLES, level_dbfs=LEVEL_DBFS,
                noise=True, settling=True):
    amplitude = 10 ** (level_dbfs / 20) * full_scale_v(parameters)
    phase = 2 * np.pi * cycles * np.arange(samples) / samples + PHASE_RAD
    rng = np.random.default_rng(seed)
    return convert(parameters, amplitude * np.sin(phase), rng, noise, settling)


def figures(codes, cycles=CYCLES):
    result = spectrum.analyse(codes, cycles)
    return {
        "sndr_db": result.sndr_db,
        "sfdr_db": result.sfdr_db,
        "enob":    (result.sndr_db - 1.76) / 6.02,
    }


def used_parameters(parameters):
    """The parameters a run uses, as (name, value) pairs in printable units."""
    rows = [("mismatch_seed", parameters["seed"]), ("temperature_c", parameters["temperature_c"]),
            ("vrefp_v", parameters["vrefp_v"]), ("vrefn_v", parameters["vrefn_v"])]
    for side in SIDES:
        array = parameters["arrays"][side]
        for node in GROUPS:
            rows.append((f"group_{side}_{node}_ff", array["groups_f"][node] * 1e15))
        rows.append((f"top_total_{side}_ff", array["top_total_f"] * 1e15))
        rows.append((f"top_parasitic_{side}_ff", (array["top_total_f"] - sum(array["groups_f"].values())) * 1e15))
    for step, fraction in enumerate(parameters["settling"]["step_error_fraction"], 1):
        rows.append((f"step{step:02d}_error_fraction", fraction))
    offset, gain, second, third = switch_transfer(parameters)
    rows += [("switch_offset_mv", offset * 1e3), ("switch_gain", gain),
             ("switch_second_order_per_v", second), ("switch_third_order_per_v2", third),
             ("ktc_noise_uv", ktc_noise_v(parameters) * 1e6),
             ("comparator_noise_mv", parameters["comparator"]["noise_v"] * 1e3),
             ("comparator_offset_mv", parameters["comparator"]["offset_v"] * 1e3),
             ("lsb_mv", lsb_v(parameters) * 1e3), ("full_scale_v", full_scale_v(parameters))]
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wics.model", description="SNDR of the channel model")
    parser.add_argument("parameters", help="parameter file (JSON) of the block runs")
    parser.add_argument("--seed", type=int, default=None,
                        help="seed of the noise draws (default: SIGNOFF_SEED, else 0)")
    args = parser.parse_args(argv)
    if args.seed is None:
        args.seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    try:
        parameters = load_parameters(args.parameters)
        result = figures(sine_record(parameters, args.seed))
    except ValueError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"model of corner {parameters['corner']} from {args.parameters}")
    for name, value in used_parameters(parameters):
        print(f"{name} = {value:.6g}")
    print(f"noise_seed = {args.seed}")
    for name, value in result.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
