# ==============================================================================
# test_post_sampler.py
# Known-answer tests of the sampler bench figures
# ==============================================================================
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from wics import post_sampler, rawfile, sar

CONVERSION = 50e-9
COUNT      = 72
SUPPLY     = 1.2
HELD_AMPLITUDE = 0.9
SPUR_LEVEL     = 1e-3
KICK           = 9e-3


# ------------------------------------------------------------------------------
# Synthetic bench record
# ------------------------------------------------------------------------------
def phase(index):
    return 2 * np.pi * (index - post_sampler.DISCARDED) / post_sampler.RECORDED


def held_value(index):
    """Differential held value of conversion index: sine plus a -60 dBc spur."""
    return (HELD_AMPLITUDE * np.sin(post_sampler.CYCLES * phase(index) + 0.4)
            + HELD_AMPLITUDE * SPUR_LEVEL * np.sin(3 * post_sampler.CYCLES * phase(index)))


def first_strobe_value(index):
    """The held value with a turn-on kick of up to KICK volts at the first strobe."""
    return held_value(index) + KICK * np.sin(3 * post_sampler.CYCLES * phase(index))


def waveforms(count=COUNT, peaks=(1.3, 1.1), falls=(50e-12, 80e-12), conversion=CONVERSION):
    """Breakpoints of every saved node; peaks and falls are given for sides p, n."""
    nodes = {}

    def add(node, time, value):
        nodes.setdefault(node, []).append((time, value))

    for index in range(count):
        start = index * conversion + 5e-9
        close = start + 8e-9
        for side, sign, peak, fall in zip("pn", (1, -1), peaks, falls):
            add(f"v(in_{side})", start, 0.6)
            # top plate: 0.3 V while tracking, the kicked value up to 12 ns and
            # the held value from 20 ns on
            top = f"v(top_{side})"
            add(top, start, 0.3)
            add(top, close, 0.3)
            add(top, close + 0.2e-9, 0.6 + sign * first_strobe_value(index) / 2)
            add(top, start + 12e-9, 0.6 + sign * first_strobe_value(index) / 2)
            add(top, start + 20e-9, 0.6 + sign * held_value(index) / 2)
            add(top, start + conversion - 1e-9, 0.6 + sign * held_value(index) / 2)
            # gate: boosted while tracking, falling linearly after track falls
            gate = f"v(xsw_{side}.gate)"
            add(gate, start - 1e-9, 0.0)
            add(gate, start, 1.5)
            add(gate, start + 0.1e-9, 0.6 + peak)
            add(gate, start + 0.2e-9, 1.5)
            add(gate, close + 20e-12, 1.5)
            add(gate, close + 20e-12 + fall, 0.0)
        add("v(track)", start - 0.05e-9, 0.0)
        add("v(track)", start + 0.05e-9, SUPPLY)
        add("v(track)", close - 0.05e-9, SUPPLY)
        add("v(track)", close + 0.05e-9, 0.0)
        # a strobe inside the tracking phase must be skipped
        for offset in (3e-9, 10e-9):
            add("v(strobe)", start + offset - 0.05e-9, 0.0)
            add("v(strobe)", start + offset + 0.05e-9, SUPPLY)
            add("v(strobe)", start + offset + 1e-9, SUPPLY)
            add("v(strobe)", start + offset + 1.1e-9, 0.0)

    end = count * conversion + 10e-9
    add("v(vdd)", 0.0, SUPPLY)
    for side in "pn":
        add(f"v(xsw_{side}.ct)", 0.0, SUPPLY)
        add(f"v(xsw_{side}.cb)", 0.0, 0.0)
        add(f"v(xsw_{side}.pg)", 0.0, SUPPLY)
        add(f"v(xsw_{side}.mid)", 0.0, 0.0)
        add(f"v(xsw_{side}.trackb)", 0.0, SUPPLY)

    time = np.unique(np.concatenate([[0.0, end], *[[t for t, _ in points] for points in nodes.values()]]))
    vectors = {"time": time}
    for node, points in nodes.items():
        points.sort()
        vectors[node] = np.interp(time, [t for t, _ in points], [v for _, v in points])
    return vectors


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors["time"])
    lines = ["Title: synthetic sampler bench", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def test_held_record_gives_known_sfdr(tmp_path):
    write_raw(tmp_path / "sampler.raw", waveforms())
    values = post_sampler.figures(rawfile.read(tmp_path / "sampler.raw"))
    assert values["sfdr_db"] == pytest.approx(60.0, abs=0.05)
    assert values["sndr_db"] == pytest.approx(60.0, abs=0.05)
    assert values["spur_bin"] == 5
    assert values["held_amplitude_mv"] == pytest.approx(900.0, rel=1e-3)


def test_first_strobe_reading_and_kick():
    values = post_sampler.figures(waveforms())
    # HD3 of 0.9 mV plus 9 mV at the first strobe, against 0.9 V
    assert values["sfdr_first_strobe_db"] == pytest.approx(20 * math.log10(0.9 / 9.9e-3), abs=0.05)
    assert values["first_strobe_kick_lsb"] == pytest.approx(KICK / sar.real_lsb(), rel=1e-3)


@pytest.mark.parametrize("peaks", [(1.3, 1.1), (1.1, 1.3)])
def test_gate_stress_is_worst_side(peaks):
    values = post_sampler.figures(waveforms(peaks=peaks))
    # peak gate 0.6 + 1.3 against a top plate that sits at 0.3 V while tracking
    assert values["gate_stress_v"] == pytest.approx(1.6, abs=1e-6)


@pytest.mark.parametrize("falls", [(50e-12, 80e-12), (80e-12, 50e-12)])
def test_gate_fall_is_slowest_side(falls):
    values = post_sampler.figures(waveforms(falls=falls))
    assert values["gate_fall_ns"] == pytest.approx(0.8 * 0.080, rel=1e-3)


def test_held_values_taken_at_first_strobe_after_opening():
    vectors = waveforms()
    time = vectors["time"]
    instants = post_sampler.sample_instants(time, vectors["v(track)"], vectors["v(strobe)"], SUPPLY / 2)
    first = post_sampler.DISCARDED * CONVERSION + 5e-9 + 10e-9
    assert instants[0] == pytest.approx(first, abs=1e-15)
    assert len(instants) == post_sampler.RECORDED


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------
def test_hold_phase_shorter_than_s12_fails():
    with pytest.raises(post_sampler.BenchError, match="ends before S12"):
        post_sampler.figures(waveforms(conversion=45e-9))


def test_too_few_conversions_fail():
    with pytest.raises(post_sampler.BenchError, match="71 samples"):
        post_sampler.figures(waveforms(count=71))


def test_missing_vector_fails():
    vectors = waveforms()
    del vectors["v(strobe)"]
    with pytest.raises(rawfile.RawFileError, match="strobe"):
        post_sampler.figures(vectors)


def test_gate_that_never_falls_fails():
    vectors = waveforms()
    vectors["v(xsw_n.gate)"] = np.full_like(vectors["time"], 1.5)
    with pytest.raises(post_sampler.BenchError, match="did not fall"):
        post_sampler.figures(vectors)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    return subprocess.run([sys.executable, "-m", "wics.post_sampler"], cwd=root, env=environment,
                          capture_output=True, text=True)


def test_missing_raw_file_exits_nonzero(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "sfdr_db" not in done.stdout


def test_truncated_raw_file_exits_nonzero(tmp_path):
    write_raw(tmp_path / "sampler.raw", waveforms())
    text = (tmp_path / "sampler.raw").read_text()
    (tmp_path / "sampler.raw").write_text(text[: len(text) // 2])
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "sfdr_db" not in done.stdout


def test_good_raw_file_prints_figures(tmp_path):
    write_raw(tmp_path / "sampler.raw", waveforms())
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert math.isclose(float(printed["sfdr_db"]), 60.0, abs_tol=0.05)
