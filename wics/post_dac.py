# ==============================================================================
# post_dac.py
# Figures of the dac bench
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


def strongarm_errors(residue, error):
    """Worst error at the StrongARM input over the redundant and the exact steps.

    residue and error are in LSB, [conversion][step - 1]. Redundant steps count
    where the residue is within the linear range, exact steps where it is
    within 2 LSB.
    """
    worst = {}
    for name, steps, bound in (("redundant", dacbench.REDUNDANT_STEPS, LINEAR_RESIDUE_LSB),
                               ("exact", dacbench.EXACT_STEPS, CLOSE_RESIDUE_LSB)):
        mask = np.zeros(residue.shape, bool)
        columns = [step - 1 for step in steps]
        mask[:, columns] = np.abs(residue[:, columns]) < bound
        if not np.any(mask):
            raise ValueError(f"no {name} step settles within {bound} LSB of zero")
        worst[name] = float(np.max(np.abs(error[mask])))
    return worst


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vectors = rawfile.read(os.path.join(folder, "dac.raw"))
    time = rawfile.vector(vectors, "time")
    strobe = rawfile.vector(vectors, "v(strobe)")
    threshold = 0.5 * float(np.max(strobe))
    top = rawfile.vector(vectors, "v(top_p)") - rawfile.vector(vectors, "v(top_n)")
    pre = rawfile.vector(vectors, PREAMP_NODES[0]) - rawfile.vector(vectors, PREAMP_NODES[1])
    lsb = sar.REAL_LSB

    errors = dacbench.step_errors(time, top, strobe, threshold)
    settled_top, _ = dacbench.settled_values(time, top, strobe, threshold)
    print(f"settled_lsb_mv = {dacbench.settled_step_lsb(settled_top) * 1e3:.4f}")
    for index in range(len(dacbench.LEVELS_V)):
        print(f"end_residue_lsb_{index} = {settled_top[index, -1] / lsb:.3f}")
    for step in range(1, 11):
        print(f"step{step:02d}_error_lsb = {np.max(np.abs(errors[:, step - 1])):.3f}")
    print(f"redundant_error_lsb = {dacbench.worst(errors, dacbench.REDUNDANT_STEPS):.3f}")
    print(f"exact_error_lsb = {dacbench.worst(errors, dacbench.EXACT_STEPS):.3f}")

    # the same referred through the preamplifier, as the StrongARM sees it
    # Beyond its linear range the preamplifier only has to keep the sign of
    # the settled residue.
    settled_pre, fast_pre = dacbench.settled_values(time, pre, strobe, threshold)
    gain = preamp_gain(settled_top.ravel() / lsb, settled_pre.ravel() / lsb)
    print(f"preamp_gain = {gain:.3f}")
    residue = settled_top[:, 1:] / lsb
    error = (fast_pre[:, 1:] - settled_pre[:, 1:]) / (gain * lsb)
    linear = np.abs(residue) < LINEAR_RESIDUE_LSB
    flips = np.count_nonzero(~linear & (np.sign(fast_pre[:, 1:]) != np.sign(residue)))
    for step in range(1, 11):
        bound = LINEAR_RESIDUE_LSB if step in dacbench.REDUNDANT_STEPS else CLOSE_RESIDUE_LSB
        column = np.abs(residue[:, step - 1]) < bound
        if np.any(column):
            print(f"step{step:02d}_strongarm_error_lsb = {np.max(np.abs(error[column, step - 1])):.3f}")
    for name, value in strongarm_errors(residue, error).items():
        print(f"{name}_strongarm_error_lsb = {value:.3f}")
    print(f"strongarm_sign_flips = {flips}")


if __name__ == "__main__":
    try:
        main()
    except (rawfile.RawFileError, ValueError) as error:
        sys.exit(f"post_dac: {error}")
