import numpy as np
import pytest

from model import amplifier as amp
from model import bench, kit
from model.runs import RunError, parse_data, read_table, series

CASES = "tests/cases"


# GAIN

def test_transimpedance_at_its_pole():
    impedance = amp.transimpedance(1e6, 1e-9, 1 / (2 * np.pi * 1e-3))
    assert abs(impedance) == pytest.approx(1e6 / np.sqrt(2), rel=1e-9)
    assert np.angle(impedance, deg=True) == pytest.approx(-45, abs=1e-6)


def test_closed_loop_by_hand():
    assert amp.closed_loop(1e-3, 1e-5, 1e9) == pytest.approx(1e-3 * 1e9 / (1 + 1e4), rel=1e-12)
    assert amp.closed_loop(1e-3, 1e-5, 1e9) == pytest.approx(99.990001, rel=1e-8)


def test_code_law_by_hand():
    law = amp.code_law(100.0, 3)
    assert law[31] == pytest.approx(100.0)
    assert law[0] == pytest.approx(300 / 34)
    assert law[16] == pytest.approx(300 / 18)


def test_impedance_fit_recovers_resistance_and_capacitance():
    frequency = np.geomspace(1, 1e7, 71)
    resistance, capacitance = amp.fit_impedance(frequency, amp.transimpedance(5.6e8, 6.1e-12, frequency))
    assert resistance == pytest.approx(5.6e8, rel=1e-6)
    assert capacitance == pytest.approx(6.1e-12, rel=1e-6)


def test_impedance_fit_rejects_a_negative_capacitance():
    frequency = np.geomspace(1, 1e5, 21)
    with pytest.raises(amp.ModelError):
        amp.fit_impedance(frequency, np.conj(amp.transimpedance(5.6e8, 6.1e-12, frequency)))


def test_bandwidth_of_one_pole():
    assert amp.bandwidth(1e-3, 1e-5, 1e12, 1e-11) == pytest.approx(1e-5 / (2 * np.pi * 1e-11), rel=2e-3)
    assert amp.bandwidth(1e-3, 2e-5, 1e12, 1e-11) == pytest.approx(2e-5 / (2 * np.pi * 1e-11), rel=2e-3)


# DISTORTION

def cubic_loop(ratio, square=0.0):
    """A linear input stage of 1 mS and a feedback stage of -(G v + q v^2 + k v^3), G = 10 uS."""
    voltage = np.linspace(-0.6, 0.6, 241)
    feedback = -(1e-5 * voltage + square * 1e-5 * voltage ** 2 + ratio * 1e-5 * voltage ** 3)
    return np.polynomial.Polynomial([0, 1e-3]), amp.odd_even_fit(voltage, feedback, 0.6)


def test_third_harmonic_of_a_cubic_feedback():
    input_curve, feedback_curve = cubic_loop(0.01)
    hd2, hd3, thd = amp.harmonics_db(input_curve, feedback_curve, 1e15, 100.0, 0.8, 0.6)
    assert hd3 == pytest.approx(20 * np.log10(0.01 * 0.4 ** 2 / 4), abs=0.2)
    assert thd == pytest.approx(hd3, abs=0.1)
    assert hd2 < -120


def test_third_harmonic_grows_with_the_square_of_the_amplitude():
    input_curve, feedback_curve = cubic_loop(0.01)
    small = amp.harmonics_db(input_curve, feedback_curve, 1e15, 100.0, 0.4, 0.6)[1]
    large = amp.harmonics_db(input_curve, feedback_curve, 1e15, 100.0, 0.8, 0.6)[1]
    assert large - small == pytest.approx(20 * np.log10(4), abs=0.2)


def test_second_harmonic_of_a_square_term():
    input_curve, feedback_curve = cubic_loop(0.0, square=0.01)
    hd2 = amp.harmonics_db(input_curve, feedback_curve, 1e15, 100.0, 0.8, 0.6)[0]
    assert hd2 == pytest.approx(20 * np.log10(0.01 * 0.4 / 2), abs=0.2)


def test_droop_reads_either_end():
    voltage = np.linspace(-0.6, 0.6, 241)
    rising = 1e-5 * voltage + 1e-7 * voltage ** 3
    assert amp.droop(voltage, rising, 0.4) == pytest.approx(100 * 3e-7 * 0.16 / 1e-5, rel=1e-3)
    low_end = 1e-5 * voltage + np.where(voltage > 0, 1e-7, 3e-7) * voltage ** 3
    high_end = 1e-5 * voltage + np.where(voltage > 0, 3e-7, 1e-7) * voltage ** 3
    for current in [low_end, high_end]:
        assert amp.droop(voltage, current, 0.4) == pytest.approx(100 * 9e-7 * 0.16 / 1e-5, rel=1e-2)


def test_sweep_slices_and_common_mode_following():
    inner = np.linspace(-0.6, 0.6, 5)
    shifts = np.array([-0.01, 0.0, 0.01])
    currents = np.array([(1 + 10 * shift) * -1e-5 * inner for shift in shifts])
    voltage, table = amp.sweep_slices(np.tile(inner, 3), currents.ravel(), 3)
    assert np.allclose(voltage, inner) and np.allclose(table, currents)
    following = amp.feedback_following(voltage, table, shifts, lambda vod: 0.005 * np.ones_like(vod))
    assert np.allclose(following, 1.05 * -1e-5 * inner)
    with pytest.raises(amp.ModelError):
        amp.feedback_following(voltage, table, shifts, lambda vod: 0.02 * np.ones_like(vod))
    with pytest.raises(amp.ModelError):
        amp.sweep_slices(np.arange(7.0), np.arange(7.0), 3)


# NOISE

def test_noise_fit_recovers_white_and_flicker():
    frequency = np.geomspace(0.1, 1e5, 61)
    density = np.sqrt(amp.flicker_and_thermal(frequency, 1e-16, 1e-12, 1.1))
    white, flicker, slope = amp.fit_noise(frequency, density)
    assert white == pytest.approx(1e-16, rel=1e-3)
    assert flicker == pytest.approx(1e-12, rel=1e-3)
    assert slope == pytest.approx(1.1, abs=1e-3)


def test_noise_fit_rejects_a_negative_density():
    frequency = np.geomspace(0.1, 1e5, 61)
    with pytest.raises(amp.ModelError):
        amp.fit_noise(frequency, -np.ones_like(frequency))


def test_input_noise_by_hand():
    density = amp.input_noise(np.array([1e3]), (4e-18, 0.0, 1.0), [(1e-24, 0.0, 1.0)], 1e-3)
    assert density[0] == pytest.approx(np.sqrt(5e-18), rel=1e-9)


def test_band_noise_of_a_white_density():
    frequency = np.geomspace(0.01, 100, 41)
    rms, peak = amp.band_noise(frequency, np.full(frequency.shape, 10e-9))
    assert rms == pytest.approx(10e-9 * np.sqrt(9.9), rel=1e-3)
    assert peak == pytest.approx(6.6 * rms)


# OFFSET

def test_offset_sigma_by_hand():
    shifts = {"a": {"vth": (1e-6, 1e-3)}, "b": {"vth": (-2e-6, 1e-3), "length": (3e-7, 10e-9)}}
    sigmas = {"a": {"vth": 2e-3}, "b": {"vth": 1e-3, "length": 3e-9}}
    current = np.sqrt((1e-6 / 1e-3 * 2e-3) ** 2 + (2e-6 / 1e-3 * 1e-3) ** 2 + (3e-7 / 10e-9 * 3e-9) ** 2)
    assert amp.offset_sigma(shifts, sigmas, 1e-3) == pytest.approx(current / 1e-3, rel=1e-12)
    assert amp.offset_sigma({"a": shifts["a"]}, sigmas, 1e-3) == pytest.approx(2e-3, rel=1e-12)


def test_kit_sigmas_scale_with_area():
    coefficients = kit.mismatch_coefficients(f"{CASES}/moshv_mismatch.lib")
    assert coefficients["pmos"]["delvto"] == pytest.approx(0.0045)
    sigmas = kit.device_sigmas(coefficients, "pmos", 10e-6, 1e-6)
    assert sigmas["vth"] == pytest.approx(0.0045 / np.sqrt(10), rel=1e-9)
    assert sigmas["beta"] == pytest.approx(0.004 / np.sqrt(10), rel=1e-9)
    assert sigmas["length"] == pytest.approx(3e-9)
    quarter = kit.device_sigmas(coefficients, "nmos", 40e-6, 1e-6)
    assert quarter["vth"] == pytest.approx(0.007 / np.sqrt(40), rel=1e-9)


def test_kit_file_missing_a_coefficient_fails(tmp_path):
    short = tmp_path / "short.lib"
    short.write_text(".param sg13g2_hv_nmos_delvto_mm = 0.007\n")
    with pytest.raises(kit.KitError, match="no nmos coefficient factuo"):
        kit.mismatch_coefficients(short)
    with pytest.raises(kit.KitError, match="no such file"):
        kit.mismatch_coefficients(tmp_path / "absent.lib")


# RUN OUTPUT

def test_parse_data_reads_names_and_indices():
    data = parse_data("note\ndata gin 0 4.47973E-05\ndata gin 1 4.6E-05\ndata vth n.xin.xinp.nsg13_hv_pmos 4.9E-07\n")
    assert data["gin"] == {0: 4.47973e-05, 1: 4.6e-05}
    assert data["vth"]["n.xin.xinp.nsg13_hv_pmos"] == pytest.approx(4.9e-07)
    assert list(series(data, "gin", 2)) == [4.47973e-05, 4.6e-05]


@pytest.mark.parametrize("text", ["", "data gin 0\n", "data gin 0 lenNote\n", "data gin 0 nan\n"])
def test_parse_data_rejects_garbled_output(text):
    with pytest.raises(RunError):
        parse_data(text)


def test_series_needs_every_index():
    with pytest.raises(RunError, match="misses index 1"):
        series({"gin": {0: 1.0, 2: 3.0}}, "gin", 3)
    with pytest.raises(RunError, match="no 'tail'"):
        series({"gin": {0: 1.0}}, "tail", 1)


def test_read_table_checks_its_columns(tmp_path):
    path = tmp_path / "table.txt"
    np.savetxt(path, np.column_stack([[1, 2, 3], [4, 5, 6], [1, 2, 3], [7, 8, 9]]))
    scale, (first, second) = read_table(path, 2)
    assert list(second) == [7, 8, 9]
    with pytest.raises(RunError, match="expected 2 columns"):
        read_table(path, 1)
    with pytest.raises(RunError, match="no such file"):
        read_table(tmp_path / "absent.txt", 1)


# BENCH FIGURES

def test_bank_base_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt gain_bias VDD\nXBB DB VTAIL VDD VDD sg13_hv_pmos w=30u l=10u ng=3\n"
                       "XB0 D0 VTAIL VDD VDD sg13_hv_pmos w=10u l=10u ng=1\n.ends\n")
    assert bench.bank_base(netlist) == pytest.approx(3)
    netlist.write_text(".subckt gm_in VDD\n.ends\n")
    with pytest.raises(RunError, match="no gain_bias"):
        bench.bank_base(netlist)


def result_with(model_db, transistor_db):
    return {"model_db": np.array(model_db), "transistor_db": np.array(transistor_db),
            "law_db": np.array(model_db), "bandwidth": 4e4, "distortion": np.zeros((len(bench.AMPLITUDES), 3)),
            "density": np.full(bench.NOISE_GRID.shape, 1e-8), "band_rms": 1e-6, "band_pp": 6.6e-6, "offset": 4e-4,
            "split": 3.0, "droop": 0.5, "resistance": 5e8, "capacitance": 1.8e-11, "common": -2e-3}


def test_gain_error_takes_the_worst_code_either_way():
    base = np.linspace(20, 41, 32)
    early, late = base.copy(), base.copy()
    early[3] += 0.3
    early[28] -= 0.2
    late[3] -= 0.2
    late[28] += 0.3
    assert bench.figures(result_with(early, base))["gain_error_db"] == pytest.approx(0.3)
    assert bench.figures(result_with(late, base))["gain_error_db"] == pytest.approx(0.3)
    assert bench.figures(result_with(base, early))["gain_error_db"] == pytest.approx(0.3)


def test_smallest_step_finds_the_flat_pair_either_way():
    gain = np.linspace(20, 41, 32)
    flat = gain.copy()
    flat[16] = flat[15] + 0.02
    assert bench.figures(result_with(flat, gain))["model_min_step_db"] == pytest.approx(0.02, abs=1e-9)
    early = gain.copy()
    early[1] = early[0] + 0.05
    assert bench.figures(result_with(early, gain))["model_min_step_db"] == pytest.approx(0.05, abs=1e-9)
    falling = gain.copy()
    falling[20] = falling[19] - 0.1
    assert bench.figures(result_with(falling, gain))["model_min_step_db"] == pytest.approx(-0.1, abs=1e-9)
