# ==============================================================================
# test_modelbench.py
# Block-run read-outs of the model bench on known logs
# ==============================================================================
import json
import os

import numpy as np
import pytest

from wics import blockruns, channelbench, delays, make_cdac, model, modelbench, rawfile, sar, schedule

UNIT_F  = 5.0e-15
WIRE_F  = 40e-15
UNITS   = {node: units for node, units, _ in make_cdac.GROUPS}
ARRAY_F = 520 * UNIT_F + WIRE_F


def capacitance_log(**changes):
    """Log of a capacitance run with every group at its nominal units."""
    values = {}
    for side in blockruns.SIDES:
        for group in blockruns.GROUPS:
            values[f"c_{side}_{group}"] = UNITS[group] * UNIT_F
        values[f"c_arr_{side}"] = ARRAY_F
        values[f"c_sw_{side}"] = 17e-15
        values[f"c_cmp_{side}"] = 125e-15
        values[f"c_off_{side}"] = 38e-15
        values[f"c_top_{side}"] = ARRAY_F + 17e-15 + 125e-15
    values.update(changes)
    lines = ["Circuit: wics model block run: array capacitance", "No. of Data Rows : 1"]
    lines += [f"{name} = {value}" for name, value in values.items()]
    lines.append("(ngspice) 76 2")
    return "\n".join(lines) + "\n"


def nominal_capacitance():
    return blockruns.capacitances(capacitance_log())


# ------------------------------------------------------------------------------
# Capacitance run
# ------------------------------------------------------------------------------
def test_capacitances_read_every_group_and_total():
    found = nominal_capacitance()
    assert found["p"]["groups"]["a1"] == pytest.approx(128 * UNIT_F)
    assert found["n"]["groups"]["b9"] == pytest.approx(UNIT_F)
    assert found["n"]["groups"]["vrefn"] == pytest.approx(UNIT_F)
    assert found["p"]["top"] == pytest.approx(ARRAY_F + 142e-15)
    assert found["p"]["comparator_off"] == pytest.approx(38e-15)


def test_missing_group_fails():
    log = "\n".join(line for line in capacitance_log().splitlines() if not line.startswith("c_n_a7 "))
    with pytest.raises(blockruns.BlockRunError, match="c_n_a7"):
        blockruns.capacitances(log)


@pytest.mark.parametrize("text", ["nan", "1.2.3e-15", "inf"])
def test_garbled_value_fails(text):
    log = capacitance_log().replace(f"c_p_b5 = {8 * UNIT_F}", f"c_p_b5 = {text}")
    with pytest.raises(blockruns.BlockRunError, match="c_p_b5"):
        blockruns.capacitances(log)


def test_negative_group_fails():
    with pytest.raises(blockruns.BlockRunError, match="a3"):
        blockruns.capacitances(capacitance_log(c_p_a3=-32 * UNIT_F))


def test_parts_that_miss_the_top_total_fail():
    with pytest.raises(blockruns.BlockRunError, match="top total"):
        blockruns.capacitances(capacitance_log(c_top_n=2 * ARRAY_F))


@pytest.mark.parametrize("line", ["Error: no such vector vg_p_a1#branch",
                                  " meas tran held_value find held at=9e-09 failed!"])
def test_error_or_failed_measure_in_log_fails(line):
    with pytest.raises(blockruns.BlockRunError, match="reported"):
        blockruns.capacitances(line + "\n" + capacitance_log())


def test_arrays_come_first_in_every_deck_that_holds_them():
    # mismatch is drawn in instance order, so the arrays must lead
    for deck in (blockruns.capacitance_deck("h.spice", "c.spice"),
                 blockruns.settling_deck("h.spice", "c.spice"),
                 blockruns.switch_deck("h.spice", "c.spice", 1.2)):
        instances = [line.split()[0] for line in deck.splitlines() if line[:1].lower() == "x"]
        assert instances[:2] == ["xdac_p", "xdac_n"]


# ------------------------------------------------------------------------------
# Settling run
# ------------------------------------------------------------------------------
def test_step_changes_follow_the_step_weights_and_decisions():
    changes = blockruns.step_changes(nominal_capacitance(), 1.1, 0.1)
    bits = blockruns.settling_bits()
    lsb = UNIT_F * 1.0 / ARRAY_F
    expected = [(-step if bit else step) * lsb for step, bit in zip(sar.STEPS_LSB, bits)]
    assert changes == pytest.approx(expected, rel=1e-9)


def settling_record(fraction, changes, start_v=0.2, delay=0.45e-9):
    """Top-plate differential that each strobe finds short of its step by a fraction.

    The strobe rises once, a delay after the falling clock edge of cycle 2.
    """
    period = schedule.BIT_PERIOD
    start = blockruns.SETTLING_START
    time = np.arange(0, blockruns.settling_stop(), 2e-12)
    strobe = np.where(time >= start + 2.5 * period + delay, 1.2, 0.0)
    differential = np.full_like(time, start_v)
    settled = start_v + np.cumsum(changes)
    for step in range(1, 11):
        launch = start + (step + 2) * period + 0.7e-9
        differential[time >= launch] = settled[step - 1] - fraction[step - 1] * changes[step - 1]
    return time, differential, strobe


def test_strobes_follow_the_one_strobe_edge():
    period = schedule.BIT_PERIOD
    changes = blockruns.step_changes(nominal_capacitance(), 1.1, 0.1)
    time, _, strobe = settling_record(np.zeros(10), changes, delay=0.56e-9)
    expected = blockruns.SETTLING_START + (np.arange(2, 13) + 0.5) * period + 0.56e-9
    assert blockruns.strobe_instants(time, strobe) == pytest.approx(expected, abs=3e-12)


@pytest.mark.parametrize("edges", [[], [1.0e-9, 5.0e-9], [3.0e-9]])
def test_strobe_edges_other_than_one_in_cycle_2_fail(edges):
    time = np.arange(0, blockruns.settling_stop(), 2e-12)
    strobe = np.zeros_like(time)
    for rise in edges:
        strobe[(time >= rise) & (time < rise + 1e-9)] = 1.2
    with pytest.raises((blockruns.BlockRunError, ValueError)):
        blockruns.strobe_instants(time, strobe)


@pytest.mark.parametrize("fraction", [0.02, -0.01])
def test_step_error_fraction_known_answer(fraction):
    changes = blockruns.step_changes(nominal_capacitance(), 1.1, 0.1)
    fractions = np.full(10, fraction)
    fractions[6] = 0.3
    time, differential, strobe = settling_record(fractions, changes)
    found = blockruns.step_error_fractions(time, differential, strobe, changes)
    assert found == pytest.approx(fractions, abs=1e-9)


def write_ascii_raw(path, vectors):
    names = list(vectors)
    count = len(vectors[names[0]])
    lines = ["Title: settling", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(count):
        lines.append(f" {point}\t{vectors[names[0]][point]:.12e}")
        lines += [f"\t{vectors[name][point]:.12e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_settling_reads_the_raw_file(tmp_path):
    capacitance = nominal_capacitance()
    changes = blockruns.step_changes(capacitance, 1.1, 0.1)
    time, differential, strobe = settling_record(np.full(10, 0.005), changes)
    keep = np.concatenate([[0], np.nonzero(np.diff(strobe) != 0)[0], np.nonzero(np.diff(differential) != 0)[0]])
    keep = np.unique(np.concatenate([keep, keep + 1, [len(time) - 1]]))
    write_ascii_raw(tmp_path / "settling.raw", {"time": time[keep], "v(top_p)": 0.6 + differential[keep] / 2,
                                                "v(top_n)": 0.6 - differential[keep] / 2, "v(strobe)": strobe[keep]})
    found = blockruns.settling(str(tmp_path), capacitance, 1.1, 0.1)
    assert found == pytest.approx(np.full(10, 0.005), abs=1e-6)

    text = (tmp_path / "settling.raw").read_text()
    (tmp_path / "settling.raw").write_text(text[: len(text) // 2])
    with pytest.raises(rawfile.RawFileError):
        blockruns.settling(str(tmp_path), capacitance, 1.1, 0.1)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError, match="no such"):
        blockruns.settling(str(tmp_path), nominal_capacitance(), 1.1, 0.1)


# ------------------------------------------------------------------------------
# Switch run
# ------------------------------------------------------------------------------
def switch_log(held=None, later=None, inputs=None):
    held = held if held is not None else [0.998 * level for level in blockruns.SWITCH_LEVELS_V]
    later = later if later is not None else held
    inputs = inputs if inputs is not None else blockruns.SWITCH_LEVELS_V
    lines = []
    for index in range(len(held)):
        lines += [f"held_value          =  {held[index]:.6e}", f"held_{index} = {held[index]:.6e}",
                  f"later_{index} = {later[index]:.6e}", f"input_{index} = {inputs[index]:.6e}"]
    return "\n".join(lines + ["(ngspice) 460 5"]) + "\n"


def test_held_samples_known_answer():
    found = blockruns.held_samples(switch_log())
    assert found == pytest.approx([-0.8982, -0.4491, 0.4491, 0.8982])


def test_held_sample_that_drifts_fails():
    held = [0.998 * level for level in blockruns.SWITCH_LEVELS_V]
    later = list(held)
    later[3] += 2e-4
    with pytest.raises(blockruns.BlockRunError, match="moves"):
        blockruns.held_samples(switch_log(held, later))


def test_wrong_input_level_fails():
    inputs = list(blockruns.SWITCH_LEVELS_V)
    inputs[0] = -0.85
    with pytest.raises(blockruns.BlockRunError, match="input"):
        blockruns.held_samples(switch_log(inputs=inputs))


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.1)])
def test_held_values_that_do_not_rise_fail(first, second):
    held = [-0.9, first, second, 0.9]
    with pytest.raises(blockruns.BlockRunError, match="rise"):
        blockruns.held_samples(switch_log(held))


def test_missing_held_sample_fails():
    log = "\n".join(line for line in switch_log().splitlines() if not line.startswith("held_3"))
    with pytest.raises(blockruns.BlockRunError, match="held_3"):
        blockruns.held_samples(log)


def test_conversion_held_scales_by_sampling_over_conversion_total():
    capacitance = nominal_capacitance()
    top = ARRAY_F + 142e-15
    expected = 0.5 * (top - 125e-15 + 38e-15) / top
    assert blockruns.conversion_held(np.array([0.5]), capacitance)[0] == pytest.approx(expected)


# ------------------------------------------------------------------------------
# Noise and offset
# ------------------------------------------------------------------------------
def test_noise_known_answer():
    log = "noise_mv = 0.281\ndc_gain = 2.9\nsource_uv = 54.6\n(ngspice) 69 1\n"
    assert blockruns.preamp_noise(log) == pytest.approx(0.281e-3)


@pytest.mark.parametrize("log, match", [
    ("noise_mv = 0.281\ndc_gain = 2.9\nsource_uv = 0.01\n", "source"),
    ("noise_mv = 0\ndc_gain = 2.9\nsource_uv = 54.6\n", "estimate"),
    ("noise_mv = 0.281\nsource_uv = 54.6\n", "dc_gain"),
])
def test_bad_noise_run_fails(log, match):
    with pytest.raises(blockruns.BlockRunError, match=match):
        blockruns.preamp_noise(log)


@pytest.mark.parametrize("trip", [1.0e-3, -2.5e-3])
def test_offset_has_the_opposite_sign_of_the_trip_point(trip):
    width = 2 * blockruns.OFFSET_RANGE_V / 2 ** blockruns.OFFSET_STEPS
    log = f"trip_low_v = {trip - width / 2}\ntrip_high_v = {trip + width / 2}\n"
    assert blockruns.comparator_offset(log) == pytest.approx(-trip)


def test_offset_deck_strobes_and_loads_the_comparator_as_the_channel_does():
    deck = blockruns.offset_deck("h.spice", "c.spice", 1.2)
    instances = {line.split()[0]: line.split() for line in deck.splitlines() if line[:1].lower() == "x"}
    assert instances["xclock"][-1] == "wics_clock"
    assert instances["xdut"][3] == "strobe"
    assert instances["xload"][1] == "q" and instances["xload"][-1] == f"c={delays.CMP_LOAD_FF:.1f}f"
    # the second falling edge strobes the judged decision, read at the capture instant
    period = schedule.BIT_PERIOD
    capture = blockruns.OFFSET_CLOCK_FALL + 1.5 * period + delays.CMP_DEADLINE
    assert f"find v(q) at={capture:.4e}" in deck
    assert "if decided gt 0.6" in deck


@pytest.mark.parametrize("low, high", [(0.015875, 0.016), (-0.016, -0.015875), (0.001, 0.002)])
def test_offset_search_on_a_bound_or_unresolved_fails(low, high):
    with pytest.raises(blockruns.BlockRunError, match="offset"):
        blockruns.comparator_offset(f"trip_low_v = {low}\ntrip_high_v = {high}\n")


# ------------------------------------------------------------------------------
# Corner, CPU and parameter file
# ------------------------------------------------------------------------------
def environment(folder, header):
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_VREFP": "1.1",
            "SIGNOFF_VREFN": "0.1", "SIGNOFF_DIR": str(folder), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
            "SIGNOFF_HEADER": str(header), "SIGNOFF_SEED": ""}


def test_header_comes_from_the_deck_when_its_file_is_missing(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt cdac top\n.ends\n")
    (tmp_path / "run.sp").write_text("* run at tt\n.lib models mos_tt\n.temp 27\n.include cells.spice\nv1 a 0 1\n")
    corner = blockruns.Corner(environment(tmp_path, tmp_path / "header.spice"))
    assert corner.seed == 0
    assert corner.header_text() == "* run at tt\n.lib models mos_tt\n.temp 27\n"

    (tmp_path / "header.spice").write_text(".temp 100\n")
    assert blockruns.Corner(environment(tmp_path, tmp_path / "header.spice")).header_text() == ".temp 100\n"


def test_corner_without_its_variables_fails(tmp_path):
    (tmp_path / "cells.spice").write_text("\n")
    settings = environment(tmp_path, tmp_path / "header.spice")
    del settings["SIGNOFF_VREFP"]
    with pytest.raises(blockruns.BlockRunError, match="SIGNOFF_VREFP"):
        blockruns.Corner(settings)
    settings = environment(tmp_path, tmp_path / "header.spice")
    settings["SIGNOFF_NETLIST"] = str(tmp_path / "absent.spice")
    with pytest.raises(blockruns.BlockRunError, match="netlist"):
        blockruns.Corner(settings)


def test_log_without_cpu_time_fails():
    assert blockruns.cpu_seconds("noise", "(ngspice) 150 50\n") == pytest.approx(200 / os.sysconf("SC_CLK_TCK"))
    with pytest.raises(blockruns.BlockRunError, match="CPU"):
        blockruns.cpu_seconds("noise", "noise_mv = 0.28\n")


def test_parameters_load_in_the_model(tmp_path):
    (tmp_path / "cells.spice").write_text("\n")
    corner = blockruns.Corner(dict(environment(tmp_path, tmp_path / "header.spice"), SIGNOFF_SEED="3"))
    capacitance = nominal_capacitance()
    held = blockruns.conversion_held(np.array(blockruns.SWITCH_LEVELS_V) * 0.998, capacitance)
    cpu = {block: 1.0 for block in blockruns.BLOCKS}
    result = blockruns.parameters(corner, capacitance, np.full(10, 0.002), held, 2.8e-4, -1e-3, cpu)
    path = tmp_path / "params.json"
    blockruns.write(str(path), result)
    assert json.loads(path.read_text())["seed"] == 3
    loaded = model.load_parameters(str(path))
    assert loaded["arrays"]["p"]["top_total_f"] == pytest.approx(ARRAY_F + 142e-15)
    assert loaded["comparator"]["offset_v"] == pytest.approx(-1e-3)


# ------------------------------------------------------------------------------
# Model output and agreement
# ------------------------------------------------------------------------------
def test_model_figures_read_once_each():
    lines = ["model of corner tt", "lsb_mv = 1.861", "sndr_db = 59.848", "sfdr_db = 81.6", "enob = 9.649"]
    assert modelbench.model_figures(lines) == {"sndr_db": 59.848, "sfdr_db": 81.6, "enob": 9.649}


@pytest.mark.parametrize("lines", [["sndr_db = 59.8", "sfdr_db = 81.6"],
                                   ["sndr_db = nan", "sfdr_db = 81.6", "enob = 9.6"],
                                   ["sndr_db = 59.8", "sfdr_db = 81.6", "enob = 9.6", "sndr_db = 61.0"],
                                   ["sndr_db = high", "sfdr_db = 81.6", "enob = 9.6"]])
def test_missing_or_garbled_model_figures_fail(lines):
    with pytest.raises(blockruns.BlockRunError):
        modelbench.model_figures(lines)


@pytest.mark.parametrize("first, second", [([28, 92, 157], [28, 94, 156]), ([28, 94, 156], [28, 92, 157])])
def test_agreement_is_the_largest_difference_either_way(first, second):
    assert channelbench.agreement(first, second) == 2


def test_agreement_of_unequal_lists_fails():
    with pytest.raises(ValueError):
        channelbench.agreement([28, 92], [28, 92, 157])
