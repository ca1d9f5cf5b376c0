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

from wics import post_sampler, rawfile, spectrum, samplerbench, sar, schedule

PERIOD      = schedule.BIT_PERIOD
SUPPLY      = 1.2
SPUR_LEVEL  = 1e-3
DRIFT_LEVEL = 2e-3
KICK        = 9e-3
SHORT       = samplerbench.SHORT
LONG        = samplerbench.LONG


# ------------------------------------------------------------------------------
# Synthetic bench record
# ------------------------------------------------------------------------------
def sample_phase(layout, index):
    return 2 * np.pi * layout.frequency * samplerbench.sampling_instants(layout)[index]


def held_value(layout, index):
    """Differential held value of conversion index: the bench's sample plus an HD3 spur."""
    sample = samplerbench.conversions(layout)[index][1] * sar.REAL_LSB
    return sample + samplerbench.AMPLITUDE * SPUR_LEVEL * np.sin(3 * sample_phase(layout, index))


def waveforms(layout=SHORT, count=None, peaks=(1.3, 1.1), falls=(50e-12, 80e-12),
              late_track=None, kicked_residue=None, top_plate_lsb=sar.REAL_LSB, drift=0.0):
    """Breakpoints of every saved node; peaks and falls are given for sides p, n.

    late_track: a conversion whose track rises 3 ns early, inside the hold
    phase before it. kicked_residue: (conversion, volts) added at the reading
    strobe only. top_plate_lsb: DAC LSB on the top plates, which sets the
    reading at S2. drift: HD3 amplitude in volts that every strobe before the
    reading strobe adds to the held value.
    """
    count = layout.conversions if count is None else count
    rows = samplerbench.conversions(layout)
    nodes = {}

    def add(node, time, value):
        nodes.setdefault(node, []).append((time, value))

    starts = samplerbench.starts(layout)
    for index in range(count):
        start = starts[index]
        bits = rows[index][2]
        rise = start + schedule.CLOCK_TO_OUT - (3e-9 if index == late_track else 0.0)
        close = start + 2 * PERIOD + schedule.CLOCK_TO_OUT
        extra = kicked_residue[1] if kicked_residue and kicked_residue[0] == index else 0.0
        harmonic = np.sin(3 * sample_phase(layout, index))
        held = held_value(layout, index)

        # converting top plate: 0.3 V while tracking, the held value and a
        # turn-on kick at S2, then the residue of the DAC state of each cycle
        values = {2: held + KICK * harmonic}
        for cycle in range(3, layout.read_cycle + 1):
            steps = max((number for launch, number in layout.steps if launch <= cycle), default=0)
            values[cycle] = held - samplerbench.dac_level_lsb(bits, steps) * top_plate_lsb
            if cycle < layout.read_cycle:
                values[cycle] += drift * harmonic
        read = start + (layout.read_cycle + 0.5) * PERIOD + 0.5e-9
        for side, sign, peak, fall in zip("pn", (1, -1), peaks, falls):
            add(f"v(in_{side})", start, 0.6)
            top = f"v(top_{side})"
            add(top, rise, 0.3)
            add(top, close, 0.3)
            for cycle, value in values.items():
                begin = close + 0.2e-9 if cycle == 2 else start + cycle * PERIOD + 1.5e-9
                add(top, begin, 0.6 + sign * value / 2)
                add(top, start + (cycle + 1) * PERIOD + 0.3e-9, 0.6 + sign * value / 2)
            add(top, read - 0.2e-9, 0.6 + sign * values[layout.read_cycle] / 2)
            add(top, read, 0.6 + sign * (values[layout.read_cycle] + extra) / 2)
            add(top, read + 0.2e-9, 0.6 + sign * values[layout.read_cycle] / 2)
            # gate: boosted while tracking, falling linearly after track falls
            gate = f"v(xsw_{side}.gate)"
            add(gate, rise - 1e-9, 0.0)
            add(gate, rise, 1.5)
            add(gate, rise + 0.1e-9, 0.6 + peak)
            add(gate, rise + 0.2e-9, 1.5)
            add(gate, close + 20e-12, 1.5)
            add(gate, close + 20e-12 + fall, 0.0)
        add("v(track)", rise - 0.04e-9, 0.0)
        add("v(track)", rise + 0.04e-9, SUPPLY)
        add("v(track)", close - 0.04e-9, SUPPLY)
        add("v(track)", close + 0.04e-9, 0.0)
        # a strobe every bit cycle
        for cycle in range(layout.cycles):
            edge = start + (cycle + 0.5) * PERIOD + 0.5e-9
            add("v(strobe)", edge - 0.025e-9, 0.0)
            add("v(strobe)", edge + 0.025e-9, SUPPLY)
            add("v(strobe)", edge + PERIOD / 2 - 0.1e-9, SUPPLY)
            add("v(strobe)", edge + PERIOD / 2 - 0.05e-9, 0.0)

    end = starts[-1] + layout.cycles * PERIOD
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
@pytest.mark.parametrize("layout", [SHORT, LONG], ids=lambda layout: layout.name)
def test_held_record_gives_known_sfdr(tmp_path, layout):
    write_raw(tmp_path / "sampler.raw", waveforms(layout))
    values = post_sampler.figures(rawfile.read(tmp_path / "sampler.raw"), layout)
    assert values["sfdr_db"] == pytest.approx(60.0, abs=0.05)
    assert values["sndr_db"] == pytest.approx(60.0, abs=0.05)
    assert values["spur_bin"] == 3 * layout.input_cycles % samplerbench.RECORDED
    assert values["held_amplitude_mv"] == pytest.approx(1e3 * samplerbench.AMPLITUDE, rel=1e-3)
    assert values["sfdr_real_lsb_db"] == pytest.approx(60.0, abs=0.05)


def test_static_reading_is_the_top_plates_at_s12():
    # with no DAC level added, the S12 reading of the synthetic record is the
    # residue alone, a sawtooth whose harmonics sit far above the sine's spur
    vectors = waveforms(LONG)
    static = post_sampler.static_figures(vectors)
    residue = post_sampler.strobe_readings(vectors, LONG)[4]
    expected = spectrum.analyse(residue, LONG.input_cycles)
    assert static["sfdr_static_db"] == pytest.approx(expected.sfdr_db, abs=1e-9)
    assert static["sfdr_static_db"] < post_sampler.figures(vectors, LONG)["sfdr_db"] - 10


@pytest.mark.parametrize("kind", ["static", "long", ""])
def test_missing_raw_file_raises(tmp_path, monkeypatch, kind):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["post_sampler"] + ([kind] if kind else []))
    with pytest.raises(rawfile.RawFileError):
        post_sampler.main()


def test_unknown_argument_fails(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["post_sampler", "fast"])
    with pytest.raises(post_sampler.BenchError, match="fast"):
        post_sampler.main()


@pytest.mark.parametrize("ratio", [0.97, 1.03])
def test_dac_level_is_taken_in_the_top_plate_lsb(ratio):
    values = post_sampler.figures(waveforms(top_plate_lsb=ratio * sar.REAL_LSB))
    assert values["top_plate_lsb_mv"] == pytest.approx(1e3 * ratio * sar.REAL_LSB, rel=1e-3)
    assert values["sfdr_db"] == pytest.approx(60.0, abs=0.05)
    assert values["first_strobe_kick_lsb"] == pytest.approx(KICK / sar.REAL_LSB, rel=0.02)
    # through the real LSB the DAC levels of the clipped samples are 3 % off
    assert abs(values["sfdr_real_lsb_db"] - 60.0) > 0.5


def test_residues_and_sample_error():
    # The residues alone hold a sawtooth of the DAC levels, and only the sum with
    # the level, with its sign, restores the clean sine.
    values = post_sampler.figures(waveforms())
    assert values["residue_read_lsb"] < 2.0
    assert values["sample_error_lsb"] == pytest.approx(SPUR_LEVEL * samplerbench.AMPLITUDE / sar.REAL_LSB, rel=0.02)


def test_residue_at_the_reading_strobe_is_reported():
    rows = samplerbench.conversions(SHORT)
    index = next(index for index, (_, sample, _) in enumerate(rows)
                 if index >= SHORT.discarded and abs(sample) < 100)
    values = post_sampler.figures(waveforms(kicked_residue=(index, 12 * sar.REAL_LSB)))
    assert 11.0 < values["residue_read_lsb"] < 13.5


def test_first_strobe_reading_and_kick():
    values = post_sampler.figures(waveforms())
    # HD3 of 1 mV plus 9 mV at the first strobe, against 1 V
    assert values["sfdr_first_strobe_db"] == pytest.approx(20 * math.log10(1.0 / 10e-3), abs=0.05)
    assert values["first_strobe_kick_lsb"] == pytest.approx(KICK / sar.REAL_LSB, rel=0.02)
    assert values["top_plate_lsb_mv"] == pytest.approx(1e3 * sar.REAL_LSB, rel=1e-3)


@pytest.mark.parametrize("peaks", [(1.3, 1.1), (1.1, 1.3)])
def test_gate_stress_is_worst_side(peaks):
    values = post_sampler.figures(waveforms(peaks=peaks))
    # peak gate 0.6 + 1.3 against a top plate that sits at 0.3 V while tracking
    assert values["gate_stress_v"] == pytest.approx(1.6, abs=1e-6)


@pytest.mark.parametrize("falls", [(50e-12, 80e-12), (80e-12, 50e-12)])
def test_gate_fall_is_slowest_side(falls):
    values = post_sampler.figures(waveforms(falls=falls))
    assert values["gate_fall_ns"] == pytest.approx(0.8 * 0.080, rel=1e-3)


@pytest.mark.parametrize("layout", [SHORT, LONG], ids=lambda layout: layout.name)
def test_held_values_taken_at_first_strobe_after_opening(layout):
    vectors = waveforms(layout)
    time = vectors["time"]
    instants = post_sampler.sample_instants(time, vectors["v(track)"], vectors["v(strobe)"], SUPPLY / 2, layout)
    first = samplerbench.starts(layout)[layout.discarded] + 2.5 * PERIOD + 0.5e-9
    assert instants[0] == pytest.approx(first, abs=1e-13)
    assert len(instants) == samplerbench.RECORDED


# ------------------------------------------------------------------------------
# Held value strobe by strobe
# ------------------------------------------------------------------------------
def test_drift_of_the_earlier_strobes_is_measured():
    # every strobe before S12 carries 2 mV more HD3 in phase with the 1 mV spur
    values = post_sampler.drift_figures(waveforms(LONG, drift=DRIFT_LEVEL), LONG)
    assert values["sfdr_s12_db"] == pytest.approx(60.0, abs=0.05)
    assert values["drift_s12_max_lsb"] == pytest.approx(0.0, abs=1e-9)
    for cycle in range(3, 12):
        assert values[f"sfdr_s{cycle:02d}_db"] == pytest.approx(-20 * math.log10(3e-3), abs=0.1)
        assert values[f"drift_s{cycle:02d}_max_lsb"] == pytest.approx(DRIFT_LEVEL / sar.REAL_LSB, rel=0.03)
        assert values[f"drift_s{cycle:02d}_rms_lsb"] == pytest.approx(DRIFT_LEVEL / sar.REAL_LSB / math.sqrt(2), rel=0.05)


def test_held_value_at_each_strobe_adds_the_steps_taken():
    vectors = waveforms(LONG)
    held = post_sampler.held_by_strobe(vectors, LONG, sar.REAL_LSB)
    assert sorted(held) == list(range(3, 13))
    expected = [held_value(LONG, index) for index in range(LONG.discarded, LONG.conversions)]
    for values in held.values():
        assert values == pytest.approx(expected, abs=1e-9)


def test_short_layout_reads_s3_and_s4():
    values = post_sampler.drift_figures(waveforms(SHORT, drift=DRIFT_LEVEL), SHORT)
    assert sorted(name for name in values if name.startswith("sfdr_")) == ["sfdr_s03_db", "sfdr_s04_db"]
    assert values["sfdr_s04_db"] == pytest.approx(60.0, abs=0.05)
    assert values["drift_s03_max_lsb"] == pytest.approx(DRIFT_LEVEL / sar.REAL_LSB, rel=0.03)


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------
def test_hold_phase_shorter_than_the_reading_fails():
    with pytest.raises(post_sampler.BenchError, match="ends before S12"):
        post_sampler.figures(waveforms(LONG, late_track=LONG.discarded + 5), LONG)
    with pytest.raises(post_sampler.BenchError, match="ends before S4"):
        post_sampler.figures(waveforms(SHORT, late_track=SHORT.discarded + 5))


def test_too_few_conversions_fail():
    count = SHORT.conversions - 1
    with pytest.raises(post_sampler.BenchError, match=f"{count} samples"):
        post_sampler.figures(waveforms(count=count))


def test_long_record_read_as_short_fails():
    with pytest.raises(post_sampler.BenchError, match="samples taken"):
        post_sampler.figures(waveforms(LONG), SHORT)


def test_record_off_the_schedule_fails():
    vectors = waveforms()
    vectors["time"] = vectors["time"] + 2e-9
    with pytest.raises(post_sampler.BenchError, match="schedule"):
        post_sampler.figures(vectors)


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


def run_post(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    return subprocess.run([sys.executable, "-m", "wics.post_sampler", *arguments], cwd=root, env=environment,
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
    assert "sfdr_s03_db" in printed and "gate_stress_v" in printed and "boost_stress_v" in printed


def test_long_raw_file_prints_every_strobe(tmp_path):
    write_raw(tmp_path / "sampler_long.raw", waveforms(LONG))
    done = run_post(tmp_path, "long")
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert math.isclose(float(printed["sfdr_db"]), 60.0, abs_tol=0.05)
    assert math.isclose(float(printed["sfdr_s07_db"]), 60.0, abs_tol=0.05)
