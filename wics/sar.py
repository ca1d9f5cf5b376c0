# ==============================================================================
# sar.py
# Redundant successive-approximation search of the channel
# ==============================================================================
import numpy as np

STEPS_LSB   = (256, 128, 64, 32, 16, 8, 8, 4, 2, 1)
CODE_WEIGHTS = (512, 256, 128, 64, 32, 16, 16, 8, 4, 2, 1)
CODE_OFFSET = 8
CODE_MAX    = 1023
ARRAY_UNITS = 520
DECISIONS   = len(CODE_WEIGHTS)


def real_lsb(reference_volts=1.0, parasitic_share=0.05):
    """LSB of the differential DAC, 1 V / (520 + Cp/Cu)."""
    return reference_volts / (ARRAY_UNITS * (1.0 + parasitic_share))


def decisions(residue_lsb, step_errors_lsb=None):
    """Decisions b(0)..b(10) for a differential input given in LSB.

    step_errors_lsb, if given, adds the DAC error seen at each strobe after
    steps 1..10 (positive: residue higher than ideal), for redundancy tests.
    """
    errors = np.zeros(len(STEPS_LSB)) if step_errors_lsb is None else np.asarray(step_errors_lsb, float)
    bits = []
    residue = float(residue_lsb)
    bits.append(1 if residue > 0 else 0)
    for index, step in enumerate(STEPS_LSB):
        residue -= step if bits[-1] else -step
        bits.append(1 if residue + errors[index] > 0 else 0)
    return bits


def code(bits):
    """Redundancy adder: weighted sum less the offset, clamped to 0..1023."""
    if len(bits) != DECISIONS:
        raise ValueError(f"{len(bits)} decisions, expected {DECISIONS}")
    value = sum(weight * bit for weight, bit in zip(CODE_WEIGHTS, bits)) - CODE_OFFSET
    return min(max(value, 0), CODE_MAX)


def levels(bits):
    """Bottom-plate levels after each decision, as the controller drives them.

    Returns one dict per state 0..10 (state k: after steps 1..k are switched),
    each holding p_a, p_b, n_a, n_b as lists indexed by controller bit
    (bit 9 of p_a is step 1; bit 0 of p_a is the 1-LSB unit), 1 = VREFP.
    """
    p_a, n_a = [1] * 10, [1] * 10
    p_b, n_b = [0] * 9, [0] * 9
    states = [dict(p_a=list(p_a), p_b=list(p_b), n_a=list(n_a), n_b=list(n_b))]
    for step in range(1, 11):
        decision = bits[step - 1]
        bit = 10 - step
        if step == 10:
            if decision:
                p_a[0] = 0
            else:
                n_a[0] = 0
        elif decision:
            p_a[bit] = 0
            n_b[bit - 1] = 1
        else:
            n_a[bit] = 0
            p_b[bit - 1] = 1
        states.append(dict(p_a=list(p_a), p_b=list(p_b), n_a=list(n_a), n_b=list(n_b)))
    return states
