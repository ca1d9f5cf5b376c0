# ==============================================================================
# test_model.py
# Known answers of the behavioural channel model
# ==============================================================================
import copy
import json
import math

import numpy as np
import pytest

from wics import model, sar

UNIT_F    = 5.15e-15
PARASITIC = 0.05
BOLTZMANN = 1.380649e-23
HALVES = {"a1": 128, "b1": 128, "a2": 64, "b2": 64, "a3": 32, "b3": 32, "a4": 16, "b4": 16,
          "a5": 8, "b5": 8, "a6": 4, "b6": 4, "a7": 4, "b7": 4, "a8": 2, "b8": 2,
          "a9": 1, "b9": 1, "c1": 1, "vrefn": 1}
TOP_UNITS = 520 * (1 + PARASITIC)
LSB_V     = 1.0 / TOP_UNITS

LONG_SAMPLES = 16384
LONG_CYCLES  = 5731


def nominal(scale=1.0):
    """Ideal parameters: 520 units a side, 5 % parasitic, no other effect."""
    array = {"groups_f": {node: units * UNIT_F * scale for node, units in HALVES.items()},
             "top_total_f": TOP_UNITS * UNIT_F * scale}
    levels = [-0.9, -0.45, 0.0, 0.45, 0.9]
    return {
        "corner": "tt", "seed": 0, "temperature_c": 27.0, "vdd_v": 1.2, "vrefp_v": 1.1, "vrefn_v": 0.1,
        "arrays": {"p": copy.deepcopy(array), "n": copy.deepcopy(array)},
        "settling": {"step_error_fraction": [0.0] * 10},
        "switch": {"input_v": levels, "held_v": list(levels)},
        "comparator": {"noise_v": 0.0, "offset_v": 0.0},
    }


def loaded(raw, tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(raw))
    return model.load_parameters(str(path))


def power(codes, cycles):
    """Signal power and the power of every other bin but DC, in LSB squared."""
    bins = np.abs(np.fft.rfft(np.asarray(codes, float))) ** 2 * 2 / len(codes) ** 2
    signal = bins[cycles]
    bins[0] = bins[cycles] = 0.0
    return signal, bins.sum()


def amplitude(codes, frequency_bin):
    return 2 * np.abs(np.fft.rfft(np.asarray(codes, float))[frequency_bin]) / len(codes)


def ideal_sndr_db(samples=model.SAMPLES, cycles=model.CYCLES):
    """10-bit floor quantiser on the same -1 dBFS sine, full scale 511.5 LSB."""
    n = np.arange(samples)
    x = 10 ** (-1 / 20) * 511.5 * np.sin(2 * np.pi * cycles * n / samples + model.PHASE_RAD)
    codes = np.clip(np.floor(x) + 512, 0, 1023)
    signal, noise = power(codes, cycles)
    return 10 * math.log10(signal / noise)


def added_noise(parameters, reference, samples=LONG_SAMPLES, cycles=LONG_CYCLES):
    _, noise = power(model.sine_record(parameters, 1, samples, cycles), cycles)
    _, quantisation = power(model.sine_record(reference, 1, samples, cycles, noise=False), cycles)
    return noise - quantisation


# ------------------------------------------------------------------------------
# Ideal channel
# ------------------------------------------------------------------------------
def test_ideal_lsb_and_full_scale(tmp_path):
    parameters = loaded(nominal(), tmp_path)
    assert model.lsb_v(parameters) == pytest.approx(LSB_V, rel=1e-9)
    assert model.full_scale_v(parameters) == pytest.approx(511.5 * LSB_V, rel=1e-9)


def test_ideal_sndr_of_a_10_bit_quantiser(tmp_path):
    parameters = loaded(nominal(), tmp_path)
    result = model.figures(model.sine_record(parameters, 0, noise=False))
    expected = ideal_sndr_db()
    assert expected == pytest.approx(6.02 * 10 + 1.76 - 1.0, abs=0.2)
    assert result["sndr_db"] == pytest.approx(expected, abs=0.2)
    assert result["enob"] == pytest.approx((result["sndr_db"] - 1.76) / 6.02)


def test_slow_ramp_gives_every_code_in_order(tmp_path):
    parameters = loaded(nominal(), tmp_path)
    x = np.arange(-514.0, 514.0, 1 / 8) + 0.37 / 8
    codes = model.convert(parameters, x * LSB_V, noise=False)
    assert np.all(np.diff(codes) >= 0)
    assert np.array_equal(np.unique(codes), np.arange(1024))
    assert np.array_equal(codes, np.clip(np.floor(x) + 512, 0, 1023))


def test_decisions_follow_the_reference_search(tmp_path):
    parameters = loaded(nominal(), tmp_path)
    for x in (-400.3, -7.6, -0.2, 0.4, 5.5, 131.9, 509.2):
        assert model.decisions(parameters, x * LSB_V, noise=False) == sar.decisions(x)


def test_adder_matches_the_controller_adder():
    rng = np.random.default_rng(5)
    bits = rng.integers(0, 2, (200, 11))
    assert [model.adder(row) for row in bits] == [sar.code(row) for row in bits]
    assert np.array_equal(model.adder_array(bits), [sar.code(row) for row in bits])


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
def test_ktc_formula_at_27_c(tmp_path):
    parameters = loaded(nominal(), tmp_path)
    capacitance = TOP_UNITS * UNIT_F
    assert model.ktc_noise_v(parameters) == pytest.approx(math.sqrt(2 * BOLTZMANN * 300.15 / capacitance), rel=1e-9)
    assert model.ktc_noise_v(parameters) == pytest.approx(54.3e-6, rel=0.01)


def test_ktc_noise_adds_kt_over_c_of_both_sides(tmp_path):
    # Arrays a thousand times smaller keep the LSB and raise kT/C to about 1 LSB.
    raw = nominal(scale=1e-3)
    raw["temperature_c"] = 100.0
    parameters = loaded(raw, tmp_path)
    expected = 2 * BOLTZMANN * 373.15 / (TOP_UNITS * UNIT_F * 1e-3) / LSB_V**2
    assert 0.5 < expected < 2
    assert added_noise(parameters, parameters) == pytest.approx(expected, rel=0.06)


def test_comparator_noise_small_against_the_lsb_is_input_referred(tmp_path):
    # With sigma well under an LSB, one decision sets each transition, so the
    # comparator noise adds its own power. A large array silences kT/C.
    raw = nominal(scale=1e3)
    raw["comparator"]["noise_v"] = 0.3 * LSB_V
    parameters = loaded(raw, tmp_path)
    assert added_noise(parameters, parameters) == pytest.approx(0.3**2, rel=0.1)


@pytest.mark.parametrize("offset_sigma, expected", [(1.0, 0.8413), (-1.0, 0.1587), (0.0, 0.5)])
def test_comparator_noise_at_a_transition(tmp_path, offset_sigma, expected):
    raw = nominal(scale=1e3)
    sigma = 0.1 * LSB_V
    raw["comparator"]["noise_v"] = sigma
    parameters = loaded(raw, tmp_path)
    codes = model.convert(parameters, np.full(4000, offset_sigma * sigma), np.random.default_rng(3))
    assert set(codes) <= {511, 512}
    assert np.mean(codes == 512) == pytest.approx(expected, abs=0.025)


def test_comparator_offset_moves_the_transitions_down(tmp_path):
    raw = nominal()
    raw["comparator"]["offset_v"] = 0.5 * LSB_V
    parameters = loaded(raw, tmp_path)
    x = np.array([-0.25, -0.75, 99.6, 100.2, -300.3])
    codes = model.convert(parameters, x * LSB_V, noise=False)
    assert np.array_equal(codes, np.floor(x + 0.5) + 512)


@pytest.mark.parametrize("offset_lsb", [0.0, 0.4, -0.4])
def test_residue_is_the_input_that_the_code_leaves(tmp_path, offset_lsb):
    raw = nominal()
    raw["comparator"]["offset_v"] = offset_lsb * LSB_V
    parameters = loaded(raw, tmp_path)
    x = np.array([-0.25, 0.3, 99.6, -300.3, 5.5])
    bits, residues = model.conversion(parameters, x * LSB_V, noise=False)
    codes = model.adder_array(bits)
    assert codes - bits[:, 10] + residues / LSB_V == pytest.approx(x + 511, abs=1e-9)
    assert np.all(np.abs(residues + offset_lsb * LSB_V) <= LSB_V * 1.000001)
    assert np.array_equal(bits, model.search(parameters, x * LSB_V, noise=False))


def test_noise_off_is_deterministic(tmp_path):
    raw = nominal(scale=1e-3)
    raw["comparator"]["noise_v"] = 2 * LSB_V
    parameters = loaded(raw, tmp_path)
    first = model.sine_record(parameters, 1, noise=False)
    assert np.array_equal(first, model.sine_record(parameters, 2, noise=False))
    assert not np.array_equal(model.sine_record(parameters, 1), model.sine_record(parameters, 2))


# ------------------------------------------------------------------------------
# Capacitor mismatch
# ------------------------------------------------------------------------------
def test_one_percent_on_the_p_side_msb_a_half(tmp_path):
    # a1 of side P moves only after b(0) = 1. With its top-plate total held, step
    # 1 then moves 257.28 LSB instead of 256, so every positive input converts
    # 1.28 LSB low: a square wave of 0.64 LSB on the sine, whose 3rd and 5th
    # harmonics are 0.64 * 4 / (3 pi) and 0.64 * 4 / (5 pi) LSB.
    raw = nominal()
    raw["arrays"]["p"]["groups_f"]["a1"] *= 1.01
    parameters = loaded(raw, tmp_path)

    x = np.array([-300.2, -100.5, -0.3, 0.4, 1.5, 100.5, 300.2])
    expected = np.floor(np.where(x > 0, x - 1.28, x)) + 512
    assert np.array_equal(model.convert(parameters, x * LSB_V, noise=False), expected)

    codes = model.sine_record(parameters, 0, noise=False)
    third = 3 * model.CYCLES % model.SAMPLES
    fifth = model.SAMPLES - 5 * model.CYCLES % model.SAMPLES
    assert amplitude(codes, third) == pytest.approx(0.64 * 4 / (3 * math.pi), abs=0.02)
    assert amplitude(codes, fifth) == pytest.approx(0.64 * 4 / (5 * math.pi), abs=0.02)

    # square wave power less its fundamental, on top of the quantisation noise
    signal, noise = power(codes, model.CYCLES)
    _, quantisation = power(model.sine_record(loaded(nominal(), tmp_path), 0, noise=False), model.CYCLES)
    harmonics = 0.64**2 * (1 - 8 / math.pi**2)
    assert noise == pytest.approx(quantisation + harmonics, rel=0.1)
    assert model.figures(codes)["sfdr_db"] == pytest.approx(
        10 * math.log10(signal / (0.5 * (0.64 * 4 / (3 * math.pi)) ** 2)), abs=0.5)


def test_step_changes_from_charge_sharing(tmp_path):
    raw = nominal()
    raw["arrays"]["n"]["groups_f"]["b3"] *= 1.02
    raw["arrays"]["n"]["top_total_f"] *= 1.1
    parameters = loaded(raw, tmp_path)
    changes = model.step_changes_v(parameters) / LSB_V
    assert changes[2, 1] == pytest.approx(-(32 + 32 * 1.02 / 1.1))
    assert changes[2, 0] == pytest.approx(32 / 1.1 + 32)
    assert changes[9, 1] == pytest.approx(-1.0)
    assert changes[9, 0] == pytest.approx(1 / 1.1)


# ------------------------------------------------------------------------------
# Switch distortion
# ------------------------------------------------------------------------------
def test_switch_gain_and_offset_refer_the_lsb_to_the_input(tmp_path):
    raw = nominal()
    raw["switch"]["held_v"] = [0.95 * x + 0.01 for x in raw["switch"]["input_v"]]
    parameters = loaded(raw, tmp_path)
    assert model.lsb_v(parameters) == pytest.approx(LSB_V / 0.95, rel=1e-9)
    assert model.full_scale_v(parameters) == pytest.approx(511.5 * LSB_V / 0.95, rel=1e-9)
    held = np.array([-400.3, -2.6, 0.2, 77.7, 480.4])
    inputs = (held * LSB_V - 0.01) / 0.95
    assert np.array_equal(model.convert(parameters, inputs, noise=False), np.floor(held) + 512)


@pytest.mark.parametrize("order, coefficient, harmonic", [(3, -0.02, 3), (2, 0.01, 2)])
def test_switch_term_gives_its_harmonic(tmp_path, order, coefficient, harmonic):
    raw = nominal()
    raw["switch"]["held_v"] = [x + coefficient * x**order for x in raw["switch"]["input_v"]]
    parameters = loaded(raw, tmp_path)
    assert model.switch_transfer(parameters)[order] == pytest.approx(coefficient, abs=1e-12)
    assert model.switch_transfer(parameters)[1] == pytest.approx(1.0, abs=1e-12)

    # x + c x^3 on A sin: c A^3 / 4 at 3f, fundamental A + 3 c A^3 / 4;
    # x + c x^2: c A^2 / 2 at 2f
    a = 10 ** (-1 / 20) * 511.5 * LSB_V
    if order == 3:
        expected = abs(coefficient * a**3 / 4) / (a + 3 * coefficient * a**3 / 4)
    else:
        expected = abs(coefficient * a**2 / 2) / a
    codes = model.sine_record(parameters, 0, noise=False)
    spur = harmonic * model.CYCLES % model.SAMPLES
    spur = min(spur, model.SAMPLES - spur)
    measured = amplitude(codes, spur) / amplitude(codes, model.CYCLES)
    assert 20 * math.log10(measured) == pytest.approx(20 * math.log10(expected), abs=0.3)
    assert model.figures(codes)["sfdr_db"] == pytest.approx(-20 * math.log10(expected), abs=0.3)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
def test_redundancy_absorbs_settling_of_the_msb_step(tmp_path):
    raw = nominal()
    raw["settling"]["step_error_fraction"][0] = 0.015
    parameters = loaded(raw, tmp_path)
    ideal = loaded(nominal(), tmp_path)
    assert np.array_equal(model.sine_record(parameters, 0, noise=False),
                          model.sine_record(ideal, 0, noise=False))


@pytest.mark.parametrize("fraction, x, shift", [(0.05, 246.3, 1), (-0.05, 246.3, 0), (-0.05, 266.3, -1),
                                               (0.05, 266.3, 0)])
def test_msb_step_beyond_the_redundancy_errs_on_the_side_it_came_from(tmp_path, fraction, x, shift):
    # 5 % of 256 LSB is 12.8 LSB, beyond the 7.5 LSB of redundancy. A step not
    # yet arrived leaves the residue above zero for inputs just below 256 LSB.
    raw = nominal()
    raw["settling"]["step_error_fraction"][0] = fraction
    parameters = loaded(raw, tmp_path)
    code = model.convert(parameters, [x * LSB_V], noise=False)[0]
    assert np.sign(code - (math.floor(x) + 512)) == shift


def test_settling_of_the_last_step_costs_sndr(tmp_path):
    # The 1-LSB step decides every other transition. Seen at its strobe with a
    # fraction e still to come, each such transition moves by e LSB, which adds
    # e^2 LSB^2 per LSB of input: e^2 / 2 over the whole range.
    fraction = 0.5
    raw = nominal()
    raw["settling"]["step_error_fraction"][9] = fraction
    parameters = loaded(raw, tmp_path)
    ideal = loaded(nominal(), tmp_path)
    _, quantisation = power(model.sine_record(ideal, 0, LONG_SAMPLES, LONG_CYCLES, noise=False), LONG_CYCLES)
    loss = model.figures(model.sine_record(ideal, 0, noise=False))["sndr_db"] - \
        model.figures(model.sine_record(parameters, 0, noise=False))["sndr_db"]
    assert loss == pytest.approx(10 * math.log10(1 + fraction**2 / 2 / quantisation), abs=0.3)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        model.load_parameters(str(tmp_path / "absent.json"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"corner": "tt", "seed": 3, "arrays": {"p": ')
    with pytest.raises(ValueError, match="not JSON"):
        model.load_parameters(str(path))


@pytest.mark.parametrize("section, key", [(None, "temperature_c"), ("comparator", "offset_v"),
                                          ("switch", "held_v"), ("settling", "step_error_fraction")])
def test_missing_key_fails(tmp_path, section, key):
    raw = nominal()
    del (raw[section] if section else raw)[key]
    with pytest.raises(ValueError, match=key):
        loaded(raw, tmp_path)


def test_missing_group_fails(tmp_path):
    raw = nominal()
    del raw["arrays"]["n"]["groups_f"]["b7"]
    with pytest.raises(ValueError, match="b7"):
        loaded(raw, tmp_path)


@pytest.mark.parametrize("value", [-5.15e-15, 0.0, "5f", None])
def test_bad_capacitance_fails(tmp_path, value):
    raw = nominal()
    raw["arrays"]["p"]["groups_f"]["a4"] = value
    with pytest.raises(ValueError, match="a4"):
        loaded(raw, tmp_path)


def test_top_total_below_its_groups_fails(tmp_path):
    raw = nominal()
    raw["arrays"]["n"]["top_total_f"] = 500 * UNIT_F
    with pytest.raises(ValueError, match="top_total_f"):
        loaded(raw, tmp_path)


def test_wrong_count_of_settling_fractions_fails(tmp_path):
    raw = nominal()
    raw["settling"]["step_error_fraction"] = [0.0] * 9
    with pytest.raises(ValueError, match="expected 10"):
        loaded(raw, tmp_path)


def test_notes_are_ignored_and_unknown_keys_fail(tmp_path):
    raw = nominal()
    raw["source"] = "typed by hand"
    raw["_generated"] = "no"
    raw["cpu_s"] = {"capacitance": 1.2, "switch": 12.0}
    loaded(raw, tmp_path)
    raw["sorce"] = "typo"
    with pytest.raises(ValueError, match="sorce"):
        loaded(raw, tmp_path)


def test_command_fails_on_a_bad_file(tmp_path, capsys):
    path = tmp_path / "params.json"
    path.write_text("not json")
    assert model.main([str(path)]) != 0
    assert "not JSON" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Nominal case file
# ------------------------------------------------------------------------------
def test_nominal_case_file_holds_the_ideal_values(tmp_path):
    case = model.load_parameters("tests/cases/model_nominal.json")
    ideal = loaded(nominal(), tmp_path)
    for side in model.SIDES:
        assert case["arrays"][side]["groups_f"] == pytest.approx(ideal["arrays"][side]["groups_f"], rel=1e-9)
        assert case["arrays"][side]["top_total_f"] == pytest.approx(ideal["arrays"][side]["top_total_f"], rel=1e-9)
    del case["arrays"], ideal["arrays"]
    assert case == ideal


def test_command_prints_figures_and_parameters(capsys):
    assert model.main(["tests/cases/model_nominal.json", "--seed", "0"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["sndr_db"]) == pytest.approx(ideal_sndr_db(), abs=0.2)
    assert float(lines["enob"]) == pytest.approx((float(lines["sndr_db"]) - 1.76) / 6.02, abs=0.002)
    assert float(lines["lsb_mv"]) == pytest.approx(LSB_V * 1e3, rel=1e-5)
    assert float(lines["top_total_p_ff"]) == pytest.approx(TOP_UNITS * 5.15, rel=1e-5)
    assert "sfdr_db" in lines and "ktc_noise_uv" in lines
