# ==============================================================================
# post_dac.py
# Figures of the dac benches
# ==============================================================================
import os
import sys

import numpy as np

from wics import dacbench, rawfile, sar

PREAMP_NODES = ("v(xdut.xcmp.mid_p)", "v(xdut.xcmp.mid_n)")

# The preamplifier is linear within about 16 LSB, which bounds the states
# that its gain and the redundant steps' error are taken on. The exact steps
# are judged where the decision is close, with the settled residue within
# 2 LSB of zero.
LINEAR_RESIDUE_LSB = 16
CLOSE_RESIDUE_LSB  = 2


def preamp_gain(settled_top, settled_pre):
    """Small-signal gain from settled states with a residue under 16 LSB."""
    small = np.abs(settled_top) < LINEAR_RESIDUE_LSB
    if np.count_nonzero(small) < 3:
        raise ValueError("too few settled states near zero to find the preamplifier gain")
    gain = np.polyfit(settled_top[small], settled_pre[small], 1)[0]
    if not gain > 0:
        raise ValueError(f"preamplifier gain {gain:.3g} is not positive")
    return float(gain)


def strongarm_groups(mode):
    """(name, steps, residue bound) of the StrongARM-side summaries of a mode."""
    fine = set(mode.fine_steps())
    groups = []
    for name, steps, bound in (("redundant", mode.redundant_steps, LINEAR_RESIDUE_LSB),
                               ("exact", dacbench.EXACT_STEPS, CLOSE_RESIDUE_LSB)):
        steps = [step for step in steps if step in fine]
        if steps:
            groups.append((name, steps, bound))
    return groups


def strongarm_errors(residue, error, mode=dacbench.FINE):
    """Worst error at the StrongARM input over the redundant and the exact steps.

    residue and error are in LSB, [conversion][step - 1]. Redundant steps count
    where the residue is within the linear range, exact steps where it is
    within 2 LSB. Only the steps that the fine comparator decides count.
    """
    worst = {}
    for name, steps, bound in strongarm_groups(mode):
        mask = np.zeros(residue.shape, bool)
        columns = [step - 1 for step in steps]
        mask[:, columns] = np.abs(residue[:, columns]) < bound
        if not np.any(mask):
            raise ValueError(f"no {name} step settles within {bound} LSB of zero")
        worst[name] = float(np.max(np.abs(error[mask])))
    return worst


def turn_on_kick(time, top, edges, mode, lsb=sar.REAL_LSB):
    """Error added at the strobe after the preamplifier turns on, in LSB.

    The error at that strobe less the error just before, at the launch of
    the edge that turns the preamplifier on, so the carried-over error of the
    earlier steps drops out. The step launched in the same cycle stays in.
    """
    step = mode.preamp_cycle - 2
    settled, fast = dacbench.settled_values(time, top, edges, mode)
    before_settled, before_fast = dacbench.values_at_launch(time, top, mode.preamp_cycle)
    return ((fast[:, step] - settled[:, step]) - (before_fast - before_settled)) / lsb


def figures(vectors, mode):
    """Every figure of a dac bench run, in print order."""
    time = rawfile.vector(vectors, "time")
    strobes = {vector: rawfile.vector(vectors, vector) for vector, _, _ in mode.strobes}
    edges = dacbench.record_edges(time, strobes, mode)
    top = rawfile.vector(vectors, "v(top_p)") - rawfile.vector(vectors, "v(top_n)")
    pre = rawfile.vector(vectors, PREAMP_NODES[0]) - rawfile.vector(vectors, PREAMP_NODES[1])
    lsb = sar.REAL_LSB
    result = {}

    # top plates, where the coarse comparator's inputs also sit
    errors = dacbench.step_errors(time, top, edges, mode=mode)
    settled_top, _ = dacbench.settled_values(time, top, edges, mode)
    result["settled_lsb_mv"] = dacbench.settled_step_lsb(settled_top) * 1e3
    for index in range(len(dacbench.LEVELS_V)):
        result[f"end_residue_lsb_{index}"] = settled_top[index, -1] / lsb
    for step in dacbench.STEPS:
        result[f"step{step:02d}_error_lsb"] = float(np.max(np.abs(errors[:, step - 1])))
    for step in dacbench.STEPS:
        for index in range(len(dacbench.LEVELS_V)):
            result[f"step{step:02d}_signed_error_lsb_{index}"] = errors[index, step - 1]
    result["redundant_error_lsb"] = dacbench.worst(errors, mode.redundant_steps)
    result["exact_error_lsb"] = dacbench.worst(errors, dacbench.EXACT_STEPS)
    if mode.coarse:
        kick = turn_on_kick(time, top, edges, mode)
        for index, value in enumerate(kick):
            result[f"kick_lsb_{index}"] = value
        result["kick_lsb"] = float(np.max(np.abs(kick)))

    # StrongARM input, referred through the preamplifier's gain
    # Beyond its linear range the preamplifier only has to keep the sign of
    # the settled residue.
    settled_pre, fast_pre = dacbench.settled_values(time, pre, edges, mode)
    first = mode.preamp_cycle - 2
    gain = preamp_gain(settled_top[:, first:].ravel() / lsb, settled_pre[:, first:].ravel() / lsb)
    result["preamp_gain"] = gain
    residue = settled_top[:, 1:] / lsb
    error = (fast_pre[:, 1:] - settled_pre[:, 1:]) / (gain * lsb)
    steps = list(mode.fine_steps())
    for step in steps:
        for index in range(len(dacbench.LEVELS_V)):
            result[f"step{step:02d}_signed_strongarm_error_lsb_{index}"] = error[index, step - 1]
    for step in steps:
        bound = LINEAR_RESIDUE_LSB if step < dacbench.EXACT_STEPS.start else CLOSE_RESIDUE_LSB
        column = np.abs(residue[:, step - 1]) < bound
        if np.any(column):
            result[f"step{step:02d}_strongarm_error_lsb"] = float(np.max(np.abs(error[column, step - 1])))
    for name, value in strongarm_errors(residue, error, mode).items():
        result[f"{name}_strongarm_error_lsb"] = value
    columns = [step - 1 for step in steps]
    linear = np.abs(residue[:, columns]) < LINEAR_RESIDUE_LSB
    wrong = np.sign(fast_pre[:, 1:][:, columns]) != np.sign(residue[:, columns])
    result["strongarm_sign_flips"] = int(np.count_nonzero(~linear & wrong))
    return result


def main():
    bench = sys.argv[1] if len(sys.argv) > 1 else "dac"
    mode = dacbench.mode_of(bench)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vectors = rawfile.read(os.path.join(folder, f"{bench}.raw"))
    for name, value in figures(vectors, mode).items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (rawfile.RawFileError, ValueError) as error:
        sys.exit(f"post_dac: {error}")
