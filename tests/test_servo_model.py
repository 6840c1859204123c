"""Tests of the servo model and its bench helpers"""
import copy
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "model" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


servo_model = load("servo_model")
run_model = load("run_model")
PARAMETERS = servo_model.load_parameters(CASES / "servo_parameters.json")
SLOPE = 0.026
BETA = 500.0
CURRENT = 1e-4


def near(expected, rel=1e-6):
    """Relative closeness alone, since pytest's default absolute margin would pass any tiny current."""
    return pytest.approx(expected, rel=rel, abs=0)


def model_with(**changes):
    parameters = copy.deepcopy(PARAMETERS)
    for path, value in changes.items():
        section, key = path.split("__")
        parameters[section][key] = value
    return servo_model.ServoModel(parameters)


def log_ratio(model, terms, **areas):
    return math.log(model.lna_current(CURRENT, terms, **areas)["ratio"] / servo_model.LNA_UNITS)


# Codes and the DAC

def test_ideal_currents_at_the_ends_of_the_code_range():
    assert servo_model.ideal_lna_current(0) == near(0.25e-3)
    assert servo_model.ideal_lna_current(63) == near(5.0e-3)
    assert servo_model.ideal_dac_current(32, 10e-6) == near(106.50794e-6, rel=1e-6)
    assert servo_model.ideal_dac_current(63, 10e-6) == near(200e-6)


def test_lna_current_is_25_times_the_dac_current():
    codes = np.arange(64)
    assert np.allclose(25 * servo_model.ideal_dac_current(codes, 10e-6), servo_model.ideal_lna_current(codes))


def test_dac_current_adds_the_set_bits_to_the_offset():
    bits = [1e-6, 2e-6, 4e-6, 8e-6, 16e-6, 32e-6]
    assert servo_model.code_bits(37) == [1, 0, 1, 0, 0, 1]
    assert servo_model.dac_current(0, 10e-6, bits) == near(10e-6)
    assert servo_model.dac_current(37, 10e-6, bits) == near(10e-6 + 1e-6 + 4e-6 + 32e-6)


def test_unit_ratio_errors_against_the_share_of_the_reference():
    bits = [10e-6 * 19 * 2 ** k / 63 for k in range(6)]
    bits[2] *= 1.02
    offset, errors = servo_model.unit_ratio_errors(10.1e-6, bits, 10e-6)
    assert offset == near(1.0)
    assert errors[2] == near(2.0)
    assert errors[0] == pytest.approx(0.0, abs=1e-9)


def test_threshold_sigma_of_the_reference_device():
    assert servo_model.threshold_sigma(4.5e-3, 60) == near(0.581e-3, rel=1e-3)


def test_mirrored_current_follows_the_reference_and_opposes_the_branch():
    assert servo_model.mirrored_current(10e-6, 5.0, 1e-3, 0) == near(10.05e-6)
    assert servo_model.mirrored_current(10e-6, 5.0, 0, 1e-3) == near(9.95e-6)


# Equations of the replica and LNA

def test_base_and_emitter_drops():
    assert servo_model.base_drop(100e-6, 500, 75e3) == near(15e-3)
    assert servo_model.emitter_drop(100e-6, 100, 3.75) == near(101e-6 * 3.75)


def test_temperature_rise_and_heating_shift():
    assert servo_model.temperature_rise(100e-6, 1.2, 11350) == near(1.362)
    # a cooler device at a fixed current needs more V_BE
    assert servo_model.heating_shift(-0.1, -1e-3) == near(1e-4)


def test_early_and_avalanche_shifts_raise_v_be_at_a_lower_v_ce():
    assert servo_model.early_shift(-0.03, 300, 0.03) == near(3e-6)
    assert servo_model.avalanche_shift(-0.03, 4e-4, 0.03) == near(3.6e-7)


def test_area_shift_lowers_v_be_of_a_larger_device():
    assert servo_model.area_shift(1.1, 0.026) == near(-0.026 * math.log(1.1))


def test_ota_offset_and_finite_gain_parts():
    assert servo_model.ota_offset_part(1e-3) == 1e-3
    shift = servo_model.finite_gain_part(0.9, 0.8, 1e4, 5e-6, 3e-6, 2.0)
    assert shift == near(0.1 / 1e4 + 2e-6 * 2.0)
    assert servo_model.finite_gain_part(0.7, 0.8, 1e4, 3e-6, 3e-6, 2.0) == near(-1e-5)


def test_output_resistance_and_loop_gain():
    assert servo_model.replica_output_resistance(100e-6, -1e-3, 0.03) == near(300e3)
    # g_m 4 mS, r_pi 125 kohm, degeneration 1 + 0.004 + 0.6
    gain = servo_model.loop_dc_gain(1e4, 100e-6, 500, 0.025, 75e3, 1.0, 100e3)
    assert gain == near(1e4 * 4e-3 / 1.604 * 100e3)


# Solved ratio, one term at a time

def test_no_term_gives_exactly_25():
    model = servo_model.ServoModel(PARAMETERS)
    assert model.lna_current(CURRENT, ())["ratio"] == near(25, rel=1e-12)


def test_matched_emitter_and_base_resistors_cancel():
    model = servo_model.ServoModel(PARAMETERS)
    assert log_ratio(model, ("emitter",)) == pytest.approx(0, abs=1e-9)
    assert log_ratio(model, ("base_drop",)) == pytest.approx(0, abs=1e-9)


def test_larger_replica_emitter_resistor_raises_the_lna_current():
    model = model_with(passives__r_er=4.75)
    emitter = CURRENT * (1 + 1 / BETA)
    expected = emitter * 1.0 / (SLOPE + emitter * 3.75)
    assert log_ratio(model, ("emitter",)) == near(expected, rel=0.01)
    assert log_ratio(model_with(passives__r_er=2.75), ("emitter",)) == near(-expected, rel=0.02)


def test_larger_replica_base_resistor_raises_the_lna_current():
    model = model_with(passives__r_br=80e3)
    base = CURRENT / BETA
    expected = base * 5e3 / (SLOPE + base * 75e3)
    assert log_ratio(model, ("base_drop",)) == near(expected, rel=0.01)


def test_cooler_lna_carries_less_current():
    model = servo_model.ServoModel(PARAMETERS)
    vce_difference = -25 * CURRENT * 6.0
    expected = -servo_model.heating_shift(1e4 * CURRENT * vce_difference, -1e-3) / SLOPE
    assert expected < 0
    assert log_ratio(model, ("self_heating",)) == near(expected, rel=0.02)


def test_cooler_lna_draws_less_base_current_with_heating():
    model = servo_model.ServoModel(PARAMETERS)
    vce_difference = -25 * CURRENT * 6.0
    needed = servo_model.heating_shift(1e4 * CURRENT * vce_difference, -1e-3)
    extra_base = 25 * 2e-9 * vce_difference
    expected = (-needed - extra_base * 3000) / (SLOPE + 25 * CURRENT / BETA * 3000)
    assert log_ratio(model, ("self_heating", "base_drop")) == near(expected, rel=0.03)


def test_early_effect_at_the_lower_lna_v_ce():
    model = servo_model.ServoModel(PARAMETERS)
    assert log_ratio(model, ("early",)) == near(-25 * CURRENT * 6.0 / 200, rel=0.01)


def test_avalanche_through_the_collector_and_the_base():
    model = servo_model.ServoModel(PARAMETERS)
    vce_difference = -25 * CURRENT * 6.0
    assert log_ratio(model, ("avalanche",)) == near(4e-4 * vce_difference, rel=0.01)

    # Less avalanche current leaves the LNA base, so its base drop grows.
    extra_base = 25 * 4e-4 * CURRENT * -vce_difference
    expected = (4e-4 * vce_difference * SLOPE - extra_base * 3000) / (SLOPE + 25 * CURRENT / BETA * 3000)
    assert log_ratio(model, ("avalanche", "base_drop")) == near(expected, rel=0.03)


def test_ota_offset_heats_the_replica_and_lowers_the_lna_current():
    model = servo_model.ServoModel(PARAMETERS)
    change = log_ratio(model, ("self_heating", "ota_offset")) - log_ratio(model, ("self_heating",))
    expected = servo_model.heating_shift(1e4 * CURRENT * 1e-4, -1e-3) / SLOPE
    assert expected < 0
    assert change == near(expected, rel=0.02)


def test_area_ratio_moves_the_current_in_proportion():
    model = servo_model.ServoModel(PARAMETERS)
    assert model.lna_current(CURRENT, ("area",), area_replica=1.1)["ratio"] == near(25 / 1.1, rel=1e-9)
    assert model.lna_current(CURRENT, ("area",), area_lna=1.1)["ratio"] == near(27.5, rel=1e-9)


def test_ideal_dac_and_no_ratio_terms_give_no_error():
    model = servo_model.ServoModel(PARAMETERS)
    for code in (0, 32, 63):
        assert model.error(code, ()) == pytest.approx(0, abs=1e-9)


def test_dac_error_passes_straight_to_the_lna():
    bits = list(PARAMETERS["dac"]["bit_currents"])
    bits[5] *= 1.01
    model = model_with(dac__bit_currents=bits)
    expected = 100 * 0.01 * bits[5] / 1.01 / servo_model.ideal_dac_current(32, 1e-5)
    assert model.error(32, ()) == near(expected, rel=1e-9)
    assert model.error(31, ()) == pytest.approx(0, abs=1e-9)


def test_contributions_add_up_to_the_error():
    model = model_with(passives__r_er=4.0)
    shares = model.contributions(32)
    total = shares.pop("total")
    assert total == pytest.approx(model.error(32), abs=1e-9)
    assert sum(shares.values()) == pytest.approx(total, abs=1e-9)
    assert shares["emitter"] > 0 and shares["self_heating"] < 0


# Worst values and linearity

def test_worst_keeps_the_sign_in_either_order():
    assert servo_model.worst([-3.0, 2.0]) == -3.0
    assert servo_model.worst([2.0, -3.0]) == -3.0
    assert servo_model.worst([3.0, -2.0]) == 3.0
    assert servo_model.worst([-2.0, 3.0]) == 3.0


def test_linearity_of_a_straight_line_and_a_short_step_either_way():
    currents = servo_model.ideal_lna_current(np.arange(64))
    result = servo_model.linearity(currents)
    assert np.allclose(result["inl"], 0, atol=1e-9)
    assert np.allclose(result["dnl"], 0, atol=1e-9)
    assert result["step_min_lsb"] == near(1.0)
    for index in (5, 50):
        bent = currents.copy()
        bent[index] -= 0.5 * servo_model.LNA_STEP
        result = servo_model.linearity(bent)
        assert result["step_min_lsb"] == near(0.5)
        assert result["inl"][index] == near(-0.5)
        assert result["dnl"][index - 1] == near(-0.5)


def test_summary_takes_the_largest_error_magnitude():
    model = model_with(passives__r_er=4.0)
    summary = model.summary()
    assert summary["error_max_pct"] == near(float(np.max(np.abs(summary["errors"]))))
    assert abs(summary["error_worst_pct"]) == near(summary["error_max_pct"])


# Mismatch

def test_mismatch_statistics_take_each_sample_worst_in_either_order():
    flat = np.zeros(64)
    first, second = flat.copy(), flat.copy()
    first[[3, 40]] = [-4.0, 2.0]
    second[[3, 40]] = [1.0, 6.0]
    expected_sigma = np.std([4.0, 6.0], ddof=1)
    for samples in ([first, second], [second, first]):
        result = servo_model.mismatch_statistics(np.array(samples))
        assert result["error_max_mean_pct"] == near(5.0)
        assert result["error_max_3sigma_pct"] == near(5.0 + 3 * expected_sigma)
    dip = flat.copy()
    dip[10] = -100 * 0.5 * servo_model.LNA_STEP / servo_model.ideal_lna_current(10)
    for samples in ([flat, dip], [dip, flat]):
        result = servo_model.mismatch_statistics(np.array(samples))
        assert result["step_min_lsb"] == near(0.5)
        assert result["nonmonotonic_samples"] == 0



def test_dac_mismatch_alone_spreads_code_0_by_its_two_devices():
    model = model_with(mismatch__hbt_area_sigma=0.0)
    errors = model.mismatch_errors(400, seed=3)
    expected = 100 * 5.0 * math.sqrt(2) * servo_model.threshold_sigma(4.5e-3, 60)
    assert np.std(errors[:, 0]) == near(expected, rel=0.15)


def test_area_mismatch_alone_spreads_by_the_replica_and_25_units():
    model = model_with(mismatch__pmos_avt_v_um=0.0)
    errors = model.mismatch_errors(400, seed=4)
    spread = 10 * math.sqrt(1 + 1 / 25)
    assert np.std(errors[:, 0]) == near(spread, rel=0.15)
    assert np.std(errors[:, 0]) > np.std(errors[:, 63])


def test_mismatch_samples_repeat_with_the_seed():
    model = servo_model.ServoModel(PARAMETERS)
    assert np.array_equal(model.mismatch_errors(3, seed=7), model.mismatch_errors(3, seed=7))


# Noise

def test_r_bl_noise_into_the_base_node():
    model = servo_model.ServoModel(PARAMETERS)
    frequency = 600e6
    c_f = 1 / (2j * math.pi * frequency * 5e-12)
    upstream = c_f * 1500 / (c_f + 1500)
    expected = math.sqrt(4 * servo_model.BOLTZMANN * 300.15 * 2500) * abs(50 / (50 + 2500 + upstream))
    shares = model.bias_noise(32, frequency)
    assert shares["r_bl"][0] == near(expected, rel=1e-6)


def test_r_f_and_ota_noise_pass_c_f_and_the_divider():
    model = servo_model.ServoModel(PARAMETERS)
    frequency = 600e6
    c_f = 1 / (2j * math.pi * frequency * 5e-12)
    tap = c_f * 2550 / (c_f + 2550)
    transfer = abs(tap / (1000 + 500 + tap) * 50 / 2550)
    shares = model.bias_noise(32, frequency)
    assert shares["ota"][0] == near(1e-8 * transfer, rel=1e-6)
    assert shares["r_f"][0] == near(math.sqrt(4 * servo_model.BOLTZMANN * 300.15 * 500) * transfer,
                                              rel=1e-6)
    total = math.sqrt(shares["r_bl"][0] ** 2 + shares["r_f"][0] ** 2 + shares["ota"][0] ** 2)
    assert shares["total"][0] == near(total)


def test_base_node_is_recovered_from_the_measured_impedance():
    assert servo_model.base_node_impedance(50 * 2500 / 2550, 2500) == near(50)


def test_noise_outside_the_simulated_range_fails():
    model = servo_model.ServoModel(PARAMETERS)
    with pytest.raises(servo_model.ParameterError):
        model.bias_noise(32, 10e9)
    with pytest.raises(servo_model.ParameterError):
        model.bias_noise(5, 600e6)


# Parameter files

def test_missing_parameter_file_fails():
    with pytest.raises(servo_model.ParameterError, match="cannot read"):
        servo_model.load_parameters(CASES / "servo_parameters_absent.json")


def test_garbled_parameter_file_fails():
    with pytest.raises(servo_model.ParameterError, match="not valid JSON"):
        servo_model.load_parameters(CASES / "servo_parameters_garbled.json")


def test_missing_key_fails():
    with pytest.raises(servo_model.ParameterError, match="hbt.beta"):
        servo_model.load_parameters(CASES / "servo_parameters_missing_key.json")


def test_non_finite_or_short_tables_fail():
    for section, key, value in (("ota", "offset", float("nan")), ("passives", "r_bl", "2.5k"),
                                ("dac", "bit_currents", [1e-6] * 5), ("hbt", "beta", [500.0])):
        parameters = copy.deepcopy(PARAMETERS)
        parameters[section][key] = value
        with pytest.raises(servo_model.ParameterError):
            servo_model.ServoModel(parameters)


# Bench helpers

def test_figures_must_all_be_present_and_numbers():
    log = "r_f = 532.4\nr_bl = 2.5E+03\nnoise = nan\n"
    assert run_model.figures(log, "deck", ("r_f", "r_bl")) == {"r_f": 532.4, "r_bl": 2500.0}
    with pytest.raises(run_model.BenchError, match="no 'r_br"):
        run_model.figures(log, "deck", ("r_br",))
    with pytest.raises(run_model.BenchError):
        run_model.figures(log, "deck", ("noise",))


def test_tables_must_be_complete_and_finite(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" v-sweep  i(vc)\n 0.7  1e-6\n 0.8  2e-6\n")
    table = run_model.read_table(good, ("sweep", "i(vc)"))
    assert list(table["i(vc)"]) == [1e-6, 2e-6]
    for name, text in (("nan.txt", " v-sweep  i(vc)\n 0.7  nan\n"), ("short.txt", " v-sweep  i(vc)\n 0.7\n"),
                       ("word.txt", " v-sweep  i(vc)\n 0.7  x\n")):
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(run_model.BenchError):
            run_model.read_table(path, ("sweep", "i(vc)"))
    with pytest.raises(run_model.BenchError, match="no column"):
        run_model.read_table(good, ("i(vb)",))


def test_crossing_interpolates_in_log_and_fails_outside_the_sweep():
    sweep = np.array([0.70, 0.71])
    current = np.array([1e-5, 2e-5])
    assert run_model.crossing(sweep, current, math.sqrt(2) * 1e-5) == near(0.705)
    with pytest.raises(run_model.BenchError):
        run_model.crossing(sweep, current, 3e-5)
    with pytest.raises(run_model.BenchError):
        run_model.crossing(sweep, current, 0.5e-5)


def test_spice_sizes_are_read_with_their_prefixes():
    assert run_model.spice_number("57.7u") == near(57.7e-6)
    assert run_model.pmos_area_um2("XSRC5 a b c d sg13_hv_pmos w=6u l=3u ng=1 m=32 $ bit 5") == near(576)
    with pytest.raises(run_model.BenchError):
        run_model.spice_number("3x")


def test_dac_source_areas_add_up_over_units_in_either_netlist():
    print("reading the bit 5 and reference areas from a schematic and a merged extraction")
    schematic = ["XB5_01 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1",
                 "XB5_02 SOURCE5 VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1",
                 "XCAS5 COMMON5 VCASC SOURCE5 VDD sg13_hv_pmos w=192u l=1u ng=8",
                 "XREF01 IREF VBP VDD VDD sg13_hv_pmos w=2u l=3u ng=1 $ 10 uA"]
    extracted = ["X1 VDD VBP source5 VDD sg13_hv_pmos ad=6.8e-13 as=6.8e-13 w=2u l=3u m=96",
                 "X8 source5 vcasc common5 VDD sg13_hv_pmos w=24u l=1u m=8",
                 "X35 IREF VBP VDD VDD sg13_hv_pmos w=2u l=3u m=10"]
    assert run_model.source_area_um2(schematic, "SOURCE5") == near(12)
    assert run_model.source_area_um2(schematic, "IREF") == near(6)
    assert run_model.source_area_um2(extracted, "SOURCE5") == near(576)
    assert run_model.source_area_um2(extracted, "IREF") == near(60)
    with pytest.raises(run_model.BenchError):
        run_model.source_area_um2(extracted, "OFFSET")
