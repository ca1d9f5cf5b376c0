# ==============================================================================
# post_dac.py
# Figures of the dac bench
# ==============================================================================
import os
import sys

import numpy as np

from wics import dacbench, rawfile

PREAMP_NODES = ("v(xdut.xcmp.mid_p)", "v(xdut.xcmp.mid_n)")
SMALL_RESIDUE_LSB = 16


def preamp_gain(settled_top, settled_pre):
    """Small-signal gain from settled states with a residue under 16 LSB."""
    small = np.abs(settled_top) < SMALL_RESIDUE_LSB
    if np.count_nonzero(small) < 3:
        raise ValueError("too few settled states near zero to find the preamplifier gain")
    gain = np.polyfit(settled_top[small], settled_pre[small], 1)[0]
    if not gain > 0:
        raise ValueError(f"preamplifier gain {gain:.3g} is not positive")
    return float(gain)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vectors = rawfile.read(os.path.join(folder, "dac.raw"))
    time = rawfile.vector(vectors, "time")
    strobe = rawfile.vector(vectors, "v(strobe)")
    threshold = 0.5 * float(np.max(strobe))
    top = rawfile.vector(vectors, "v(top_p)") - rawfile.vector(vectors, "v(top_n)")
    pre = rawfile.vector(vectors, PREAMP_NODES[0]) - rawfile.vector(vectors, PREAMP_NODES[1])

    errors, lsb = dacbench.step_errors(time, top, strobe, threshold)
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    for step in range(1, 11):
        print(f"step{step:02d}_error_lsb = {np.max(np.abs(errors[:, step - 1])):.3f}")
    print(f"redundant_error_lsb = {dacbench.worst(errors, dacbench.REDUNDANT_STEPS):.3f}")
    print(f"exact_error_lsb = {dacbench.worst(errors, dacbench.EXACT_STEPS):.3f}")

    # the same referred through the preamplifier, as the StrongARM sees it
    # The preamplifier saturates beyond about 16 LSB, so the error is taken on
    # the states that settle inside that range, and the others must only keep
    # the sign of their settled residue.
    settled_top, _ = dacbench.settled_values(time, top, strobe, threshold)
    settled_pre, fast_pre = dacbench.settled_values(time, pre, strobe, threshold)
    gain = preamp_gain(settled_top.ravel() / lsb, settled_pre.ravel() / lsb)
    print(f"preamp_gain = {gain:.3f}")
    residue = settled_top[:, 1:] / lsb
    error = (fast_pre[:, 1:] - settled_pre[:, 1:]) / (gain * lsb)
    linear = np.abs(residue) < SMALL_RESIDUE_LSB
    flips = np.count_nonzero(~linear & (np.sign(fast_pre[:, 1:]) != np.sign(residue)))
    for step in range(1, 11):
        column = linear[:, step - 1]
        if np.any(column):
            print(f"step{step:02d}_strongarm_error_lsb = {np.max(np.abs(error[column, step - 1])):.3f}")
    redundant = [step - 1 for step in dacbench.REDUNDANT_STEPS]
    exact = [step - 1 for step in dacbench.EXACT_STEPS]
    for name, columns in (("redundant", redundant), ("exact", exact)):
        mask = np.zeros_like(linear)
        mask[:, columns] = linear[:, columns]
        if not np.any(mask):
            raise ValueError(f"no {name} state settles inside the preamplifier's linear range")
        print(f"{name}_strongarm_error_lsb = {np.max(np.abs(error[mask])):.3f}")
    print(f"strongarm_sign_flips = {flips}")

if __name__ == "__main__":
    try:
        main()
    except (rawfile.RawFileError, ValueError) as error:
        sys.exit(f"post_dac: {error}")
