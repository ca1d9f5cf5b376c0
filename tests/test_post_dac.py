# ==============================================================================
# test_post_dac.py
# Figures of the dac benches on known records
# ==============================================================================
import os
import subprocess
import sys

import numpy as np
import pytest

from wics import dacbench, post_dac, rawfile, sar, schedule

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ------------------------------------------------------------------------------
# Synthetic record
# ------------------------------------------------------------------------------
GAIN      = 3.0
TOP_ERROR = np.array([0.9, -1.2, 0.4, 0.3, -0.2, 1.4, 0.2, -0.3, 0.05, 0.4])
EXTRA     = np.array([0.0, 0.0, 0.0, 0.0, 0.0, 0.1, 0.0, 0.0, 0.0, -0.05])


def residues(level):
    """Settled residue in LSB for cycles 0..12 of one conversion."""
    bits = sar.decisions(level / sar.REAL_LSB)
    value = level / sar.REAL_LSB
    out = [value, value, value]
    for bit, step in zip(bits, sar.STEPS_LSB):
        value -= step if bit else -step
        out.append(value)
    return out


def record(mode, top_error=TOP_ERROR, extra=EXTRA, step_time=20e-12):
    """Vectors of a dac run whose fast steps carry known errors.

    A cycle's value holds from 1 ns after its rising edge, between the
    controller's launch and the strobe, as the DAC levels do.
    """
    time = np.arange(0, dacbench.stop_time(), step_time)
    strobes = {vector: np.zeros_like(time) for vector, _, _ in mode.strobes}
    top = np.zeros_like(time)
    pre = np.zeros_like(time)
    for phase, start, period, level, bits in dacbench.conversions():
        for cycle, residue in enumerate(residues(level)):
            fall = start + cycle * period + period / 2
            if cycle >= 2:
                strobes[mode.owner(cycle)][(time >= fall + 0.5e-9) & (time < fall + 0.5e-9 + period / 4)] = 1.2
            top_value, pre_value = residue, residue
            if phase == "fast" and cycle >= 3:
                top_value += top_error[cycle - 3]
                pre_value += top_error[cycle - 3] + extra[cycle - 3]
            window = (time >= start + cycle * period + 1e-9) & (time < start + (cycle + 1) * period + 1e-9)
            top[window] = top_value * sar.REAL_LSB
            pre[window] = GAIN * pre_value * sar.REAL_LSB
    vectors = {"time": time, "v(top_p)": 0.6 + top / 2, "v(top_n)": 0.6 - top / 2,
               post_dac.PREAMP_NODES[0]: 0.6 + pre / 2, post_dac.PREAMP_NODES[1]: 0.6 - pre / 2}
    vectors.update(strobes)
    return vectors


def write_raw(path, vectors):
    """ngspice binary raw file of real vectors, time first."""
    names = ["time"] + [name for name in vectors if name != "time"]
    points = len(vectors["time"])
    header = ["Title: synthetic dac run", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    header.append("Binary:")
    data = np.column_stack([vectors[name] for name in names]).astype("<f8")
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode())
        handle.write(data.tobytes())


@pytest.fixture(scope="module")
def fine():
    return post_dac.figures(record(dacbench.FINE), dacbench.FINE)


@pytest.fixture(scope="module")
def coarse():
    return post_dac.figures(record(dacbench.COARSE), dacbench.COARSE)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_signed_top_plate_errors(fine, coarse):
    for figures in (fine, coarse):
        for step in dacbench.STEPS:
            for index in range(3):
                assert figures[f"step{step:02d}_signed_error_lsb_{index}"] == pytest.approx(TOP_ERROR[step - 1], abs=2e-3)
    assert fine["settled_lsb_mv"] == pytest.approx(sar.REAL_LSB * 1e3, rel=1e-4)


def test_redundant_steps_follow_the_mode(fine, coarse):
    assert fine["redundant_error_lsb"] == pytest.approx(1.4, abs=2e-3)
    assert coarse["redundant_error_lsb"] == pytest.approx(1.2, abs=2e-3)
    assert fine["exact_error_lsb"] == pytest.approx(0.4, abs=2e-3)
    assert coarse["exact_error_lsb"] == pytest.approx(0.4, abs=2e-3)


def test_strongarm_errors_through_the_gain(fine, coarse):
    for figures in (fine, coarse):
        assert figures["preamp_gain"] == pytest.approx(GAIN, rel=1e-3)
        for index in range(3):
            assert figures[f"step06_signed_strongarm_error_lsb_{index}"] == pytest.approx(1.5, abs=2e-3)
            assert figures[f"step10_signed_strongarm_error_lsb_{index}"] == pytest.approx(0.35, abs=2e-3)
        assert figures["step06_strongarm_error_lsb"] == pytest.approx(1.5, abs=2e-3)
        assert figures["strongarm_sign_flips"] == 0
    assert "step05_signed_strongarm_error_lsb_0" in fine
    assert "step05_signed_strongarm_error_lsb_0" not in coarse
    assert "redundant_strongarm_error_lsb" not in coarse


def test_turn_on_kick_is_the_change_across_turn_on(fine, coarse):
    # step 5 error less the step 4 error still on the plates at the R7 launch
    for index in range(3):
        assert coarse[f"kick_lsb_{index}"] == pytest.approx(-0.5, abs=2e-3)
    assert coarse["kick_lsb"] == pytest.approx(0.5, abs=2e-3)
    assert "kick_lsb" not in fine


@pytest.mark.parametrize("first, second", [(-0.4, 0.2), (0.2, -0.4)])
def test_worst_is_taken_in_either_order(first, second):
    residue = np.full((3, 10), 40.0)
    error = np.zeros((3, 10))
    residue[0, 6], error[0, 6] = -0.5, first
    residue[2, 9], error[2, 9] = 0.8, second
    residue[1, 0], error[1, 0] = 3.0, 0.1
    assert post_dac.strongarm_errors(residue, error)["exact"] == pytest.approx(0.4)


def test_exact_steps_count_only_close_residues():
    residue = np.full((3, 10), 40.0)
    error = np.zeros((3, 10))
    residue[1, 7], error[1, 7] = 1.5, 0.3     # step 8, close: counted
    residue[2, 8], error[2, 8] = 2.5, 0.9     # step 9, outside 2 LSB: left out
    residue[0, 3], error[0, 3] = 10.0, -0.6   # step 4, linear: redundant
    worst = post_dac.strongarm_errors(residue, error)
    assert worst["exact"] == pytest.approx(0.3)
    assert worst["redundant"] == pytest.approx(0.6)


def test_preamp_gain_from_small_residues():
    top = np.array([-30.0, -10.0, -2.0, 0.5, 4.0, 12.0, 40.0])
    pre = np.where(np.abs(top) < 16, 3.2 * top, np.sign(top) * 60.0)
    assert post_dac.preamp_gain(top, pre) == pytest.approx(3.2)
    with pytest.raises(ValueError, match="positive"):
        post_dac.preamp_gain(top, -pre)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------
def test_no_close_residue_fails():
    residue = np.full((3, 10), 40.0)
    residue[0, 2] = 5.0
    with pytest.raises(ValueError, match="exact"):
        post_dac.strongarm_errors(residue, np.zeros((3, 10)))


def test_missing_vector_fails():
    vectors = record(dacbench.COARSE, step_time=50e-12)
    del vectors["v(strobe_coarse)"]
    with pytest.raises(rawfile.RawFileError, match="strobe_coarse"):
        post_dac.figures(vectors, dacbench.COARSE)


def run_post(folder, bench):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", "wics.post_dac", bench], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_step_prints_the_row_figure(tmp_path):
    write_raw(tmp_path / "dac_coarse.raw", record(dacbench.COARSE, step_time=50e-12))
    result = run_post(tmp_path, "dac_coarse")
    assert result.returncode == 0, result.stderr
    assert "redundant_error_lsb = 1.200" in result.stdout
    assert "step01_signed_error_lsb_0 = 0.900" in result.stdout


def test_post_step_fails_on_missing_or_truncated_raw(tmp_path):
    result = run_post(tmp_path, "dac_coarse")
    assert result.returncode != 0 and "redundant_error_lsb" not in result.stdout
    write_raw(tmp_path / "dac_coarse.raw", record(dacbench.COARSE, step_time=50e-12))
    data = (tmp_path / "dac_coarse.raw").read_bytes()
    (tmp_path / "dac_coarse.raw").write_bytes(data[:len(data) // 2])
    result = run_post(tmp_path, "dac_coarse")
    assert result.returncode != 0 and "truncated" in result.stderr
