import csv
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import adc_kick, band_noise, drift, recovery, response, step, swing
from measure.waves import MeasurementError

sys.path.insert(0, str(Path(__file__).parents[1] / "doc"))
import characterise  # noqa: E402


def write_wave(path, time, *columns):
    table = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(path, table)
    return path


GARBLED = [None, "", "0 1\n1 garbage\n", "0 1 2\n1 2 3\n", "0 1\n0 2\n", "0 1\n1 nan\n"]


# GAIN DRIFT

@pytest.mark.parametrize("percent", [-0.05, 0.08])
def test_drift_of_a_known_exponential_gain(percent):
    temperatures = np.array([-40, -15, 0, 27, 50, 75, 100, 125])
    gains_db = 41 + 20 * np.log10(1 + percent / 100) * (temperatures - 27)
    assert drift.gain_drift(temperatures, gains_db) == pytest.approx(percent, rel=1e-6)


def test_drift_fits_over_the_whole_range_not_the_ends():
    temperatures = np.array([-40, 0, 27, 125])
    gains_db = np.array([20.0, 20.2, 20.3, 20.0])
    expected = 100 * (10 ** (np.polyfit(temperatures, gains_db, 1)[0] / 20) - 1)
    assert drift.gain_drift(temperatures, gains_db) == pytest.approx(expected)
    assert drift.gain_drift(temperatures, gains_db) != pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("temperatures, gains", [
    ([27, 125], [41.0, 40.0]),
    ([27, 27, 27], [41.0, 40.0, 39.0]),
    ([-40, 27, 125], [41.0, np.nan, 40.0]),
    ([-40, 27, 125], [41.0, 40.0]),
])
def test_drift_without_three_good_points_fails(temperatures, gains):
    with pytest.raises(MeasurementError):
        drift.gain_drift(temperatures, gains)


# LINEAR OUTPUT RANGE

def tanh_sweep(gain, upper_scale, lower_scale, points=801):
    inputs = np.linspace(-3 * lower_scale, 3 * upper_scale, points)
    scale = np.where(inputs >= 0, upper_scale, lower_scale)
    return inputs, gain * scale * np.tanh(inputs / scale)


def test_range_of_a_symmetric_tanh():
    # The incremental gain of a*tanh(x/a) falls by 1% where tanh is 0.1, at an output of 0.1 a times the gain.
    inputs, outputs = tanh_sweep(100, 0.02, 0.02, points=4001)
    upper, lower = swing.linear_range(inputs, outputs)
    assert upper == pytest.approx(0.2, rel=2e-3)
    assert lower == pytest.approx(-0.2, rel=2e-3)


@pytest.mark.parametrize("upper_scale, lower_scale", [(0.03, 0.01), (0.01, 0.03)])
def test_range_keeps_each_side_in_either_order(upper_scale, lower_scale):
    inputs, outputs = tanh_sweep(10, upper_scale, lower_scale, points=6001)
    upper, lower = swing.linear_range(inputs, outputs)
    assert upper == pytest.approx(upper_scale, rel=5e-3)
    assert lower == pytest.approx(-lower_scale, rel=5e-3)


def test_range_counts_a_rising_gain():
    inputs = np.linspace(-0.01, 0.01, 2001)
    outputs = 100 * (inputs + 1e4 * inputs**3)
    limit = np.sqrt(0.01 / 3e4)
    upper, lower = swing.linear_range(inputs, outputs)
    assert upper == pytest.approx(100 * (limit + 1e4 * limit**3), rel=2e-3)
    assert lower == pytest.approx(-upper, rel=2e-3)


def test_range_of_an_inverted_output_fails():
    inputs, outputs = tanh_sweep(100, 0.02, 0.02)
    with pytest.raises(MeasurementError, match="not positive"):
        swing.linear_range(inputs, -outputs)


@pytest.mark.parametrize("inputs", [np.linspace(0.001, 0.02, 100), np.linspace(-0.02, -0.001, 100)])
def test_range_of_a_sweep_that_misses_zero_fails(inputs):
    with pytest.raises(MeasurementError, match="through zero"):
        swing.linear_range(inputs, 100 * inputs)


def test_range_of_a_sweep_that_stays_linear_fails():
    inputs = np.linspace(-0.01, 0.01, 201)
    with pytest.raises(MeasurementError, match="ends before"):
        swing.linear_range(inputs, 100 * inputs)


def test_range_main_prints_both_codes(tmp_path, capsys):
    for code, scale in ((0, 0.01), (31, 0.005)):
        inputs, outputs = tanh_sweep(10 if code == 0 else 100, scale, scale / 2, points=4001)
        write_wave(tmp_path / f"range_code{code}.txt", inputs, outputs)
    assert swing.main(["--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["range_code0_high_v"]) == pytest.approx(0.01, rel=5e-3)
    assert float(printed["range_code0_low_v"]) == pytest.approx(-0.005, rel=5e-3)
    assert float(printed["range_code0_v"]) == pytest.approx(0.005, rel=5e-3)
    assert float(printed["range_code31_high_v"]) == pytest.approx(0.05, rel=5e-3)
    assert float(printed["range_code31_v"]) == pytest.approx(0.025, rel=5e-3)


@pytest.mark.parametrize("content", GARBLED)
def test_range_missing_or_garbled_input_fails(tmp_path, content, capsys):
    inputs, outputs = tanh_sweep(10, 0.01, 0.01)
    write_wave(tmp_path / "range_code0.txt", inputs, outputs)
    if content is not None:
        (tmp_path / "range_code31.txt").write_text(content)
    assert swing.main(["--folder", str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().err


# GAIN CHANGE

def code_step_record(tau=4e-6, glitches=(0.2, -0.3), stop=1.02e-3):
    time = np.linspace(0, stop, 20401)
    changes = (20e-6, 520e-6)
    differential = np.full_like(time, 0.03)
    rising = (time >= changes[0]) & (time < changes[1])
    differential[rising] = 0.33 - 0.3 * np.exp(-(time[rising] - changes[0]) / tau)
    falling = time >= changes[1]
    differential[falling] = 0.03 + 0.3 * np.exp(-(time[falling] - changes[1]) / tau)
    reference = np.full_like(time, 1.65)
    common = reference - 0.003
    for change, glitch in zip(changes, glitches):
        common = common + glitch * np.exp(-(((time - change - 2e-6) / 1e-6) ** 2))
    return time, common + differential / 2, common - differential / 2, reference


def test_step_settles_after_the_known_number_of_time_constants():
    time, positive, negative, _ = code_step_record()
    settled, size = step.step_settling(time, positive - negative, 20e-6, 520e-6)
    assert size == pytest.approx(0.3, rel=1e-3)
    assert settled == pytest.approx(4e-6 * np.log(100), rel=0.01)
    settled, size = step.step_settling(time, positive - negative, 520e-6, 1.02e-3)
    assert size == pytest.approx(-0.3, rel=1e-3)
    assert settled == pytest.approx(4e-6 * np.log(100), rel=0.01)


@pytest.mark.parametrize("glitches", [(0.2, -0.3), (-0.2, 0.3)])
def test_common_mode_excursion_keeps_its_sign_in_either_order(glitches):
    time, positive, negative, reference = code_step_record(glitches=glitches)
    first = step.common_mode_excursion(time, positive, negative, reference, 20e-6, 520e-6)
    second = step.common_mode_excursion(time, positive, negative, reference, 520e-6, 1.02e-3)
    assert first == pytest.approx(glitches[0] - 0.003, abs=2e-3)
    assert second == pytest.approx(glitches[1] - 0.003, abs=2e-3)


def test_step_main_prints_each_change_and_the_worst(tmp_path, capsys):
    wave = write_wave(tmp_path / "code_step_wave.txt", *code_step_record(glitches=(0.2, -0.3)))
    assert step.main(["--wave", str(wave)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["settle_up_us"]) == pytest.approx(18.42, rel=0.01)
    assert float(printed["step_down_v"]) == pytest.approx(-0.3, rel=1e-3)
    assert float(printed["cm_up_mv"]) == pytest.approx(197, abs=2)
    assert float(printed["cm_excursion_mv"]) == pytest.approx(-303, abs=2)


def test_step_that_never_settles_fails():
    time, positive, negative, _ = code_step_record(tau=200e-6)
    with pytest.raises(MeasurementError, match="still moving"):
        step.step_settling(time, positive - negative, 20e-6, 520e-6)


def test_step_that_rings_to_the_end_fails():
    time, positive, negative, _ = code_step_record()
    ringing = 0.05 * np.sign(np.sin(2 * np.pi * 200e3 * time + 0.1)) * (time > 520e-6)
    with pytest.raises(MeasurementError, match="still outside"):
        step.step_settling(time, positive - negative + ringing, 520e-6, 1.02e-3)


def test_step_without_a_step_fails():
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(MeasurementError, match="does not step"):
        step.step_settling(time, np.full_like(time, 0.03), 20e-6, 520e-6)


def test_step_run_that_stops_early_fails(tmp_path, capsys):
    wave = write_wave(tmp_path / "code_step_wave.txt", *code_step_record(stop=0.9e-3))
    assert step.main(["--wave", str(wave)]) == 1
    assert "ends at" in capsys.readouterr().err


@pytest.mark.parametrize("content", GARBLED)
def test_step_missing_or_garbled_input_fails(tmp_path, content, capsys):
    wave = tmp_path / "code_step_wave.txt"
    if content is not None:
        wave.write_text(content)
    assert step.main(["--wave", str(wave)]) == 1
    assert "error:" in capsys.readouterr().err


# OVERLOAD RECOVERY

def overload_record(held=2.9, tau=5e-6, stop=1.02e-3):
    time = np.linspace(0, stop, 20401)
    signal = np.where(time < 20e-6, 0.0, held)
    after = time > 520e-6
    signal[after] = held * np.exp(-(time[after] - 520e-6) / tau)
    return time, signal


@pytest.mark.parametrize("held", [2.9, -2.9])
def test_recovery_of_a_known_decay_either_sign(held):
    time, signal = overload_record(held=held)
    recovered, level = recovery.recovery_time(time, signal, 520e-6, 1.02e-3)
    assert recovered == pytest.approx(5e-6 * np.log(2.9 / 0.008), rel=0.01)
    assert level == pytest.approx(held)


def test_recovery_band_is_one_percent_of_full_scale(tmp_path, capsys):
    wave = write_wave(tmp_path / "overload_wave.txt", *overload_record(held=0.8, tau=10e-6))
    assert recovery.main(["--wave", str(wave)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["recovery_us"]) == pytest.approx(10 * np.log(100), rel=0.01)
    assert float(printed["overload_out_v"]) == pytest.approx(0.8)


def test_recovery_without_an_overload_fails():
    time, signal = overload_record(held=0.005)
    with pytest.raises(MeasurementError, match="not overloaded"):
        recovery.recovery_time(time, signal, 520e-6, 1.02e-3)


def test_recovery_that_never_ends_fails():
    time, signal = overload_record(tau=300e-6)
    with pytest.raises(MeasurementError, match="still"):
        recovery.recovery_time(time, signal, 520e-6, 1.02e-3)


@pytest.mark.parametrize("content", GARBLED)
def test_recovery_missing_or_garbled_input_fails(tmp_path, content, capsys):
    wave = tmp_path / "overload_wave.txt"
    if content is not None:
        wave.write_text(content)
    assert recovery.main(["--wave", str(wave)]) == 1
    assert "error:" in capsys.readouterr().err


# BAND NOISE

def spectrum(flicker=300e-9, white=18e-9):
    frequency = np.geomspace(0.1, 1e5, 121)
    return frequency, np.sqrt(flicker**2 / frequency + white**2)


def test_band_noise_of_flicker_and_white_parts(tmp_path, capsys):
    frequency, density = spectrum()
    write_wave(tmp_path / "noise_spectrum.txt", frequency, density)
    assert band_noise.main(["--folder", str(tmp_path)]) == 0
    rms = np.sqrt(300e-9**2 * np.log(100) + 18e-9**2 * 9.9)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["vn_band_nv"]) == pytest.approx(rms * 1e9, rel=2e-3)
    assert float(printed["vn_band_pp_uv"]) == pytest.approx(6.6 * rms * 1e6, rel=2e-3)
    assert float(printed["vn_1hz_nv"]) == pytest.approx(np.hypot(300, 18), rel=2e-3)
    assert float(printed["vn_1k_nv"]) == pytest.approx(np.hypot(300 / np.sqrt(1e3), 18), rel=2e-3)
    with open(tmp_path / "noise_band.csv", newline="") as handle:
        rows = {row["quantity"]: row for row in csv.DictReader(handle)}
    assert float(rows["rms_nv"]["simulated"]) == pytest.approx(rms * 1e9, rel=2e-3)
    assert rows["rms_nv"]["model"] == ""


def test_band_noise_of_a_spectrum_that_starts_too_high_fails():
    frequency, density = spectrum()
    with pytest.raises(MeasurementError, match="not inside"):
        band_noise.band_figures(frequency[5:], density[5:])


def test_band_noise_of_a_spectrum_that_ends_too_low_fails():
    frequency, density = spectrum()
    with pytest.raises(MeasurementError, match="below 1 kHz"):
        band_noise.band_figures(frequency[:50], density[:50])


@pytest.mark.parametrize("content", GARBLED + ["0.1 -1e-9\n1 1e-9\n"])
def test_band_noise_missing_or_garbled_input_fails(tmp_path, content, capsys):
    if content is not None:
        (tmp_path / "noise_spectrum.txt").write_text(content)
    assert band_noise.main(["--folder", str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().err
    assert not (tmp_path / "noise_band.csv").exists()


# FREQUENCY RESPONSE

def one_pole_db(frequency, gain_db, corner):
    return gain_db - 10 * np.log10(1 + (frequency / corner) ** 2)


def two_pole_db(frequency, gain_db, natural, quality):
    ratio = frequency / natural
    return gain_db - 10 * np.log10((1 - ratio**2) ** 2 + (ratio / quality) ** 2)


FREQUENCY = np.geomspace(10, 10e6, 301)
THREE_DB = np.sqrt(10**0.3 - 1)  # a single pole is 3 dB down a little below its corner


@pytest.mark.parametrize("corner", [18e3, 36.6e3, 73e3])
def test_corner_of_a_known_single_pole(corner):
    gain, found, peaking = response.corner_frequency(FREQUENCY, one_pole_db(FREQUENCY, 41.0, corner))
    assert gain == pytest.approx(41.0, abs=1e-5)
    assert found == pytest.approx(corner * THREE_DB, rel=5e-4)
    assert peaking == pytest.approx(0.0, abs=1e-9)


def test_peaking_of_a_known_two_pole_response():
    quality = 2.0
    gain, found, peaking = response.corner_frequency(FREQUENCY, two_pole_db(FREQUENCY, 20.0, 40e3, quality))
    assert gain == pytest.approx(20.0, abs=1e-5)
    assert peaking == pytest.approx(20 * np.log10(quality / np.sqrt(1 - 1 / (4 * quality**2))), rel=1e-2)
    linear = 2 - 1 / quality**2
    ratio_squared = (linear + np.sqrt(linear**2 - 4 * (1 - 10**0.3))) / 2
    assert found == pytest.approx(40e3 * np.sqrt(ratio_squared), rel=5e-4)


def test_response_that_never_falls_fails():
    with pytest.raises(MeasurementError, match="does not fall"):
        response.corner_frequency(FREQUENCY, one_pole_db(FREQUENCY, 41.0, 50e6))


def test_response_that_starts_above_the_flat_band_fails():
    frequency = np.geomspace(1e3, 10e6, 201)
    with pytest.raises(MeasurementError, match="starts at"):
        response.corner_frequency(frequency, one_pole_db(frequency, 41.0, 36e3))


def write_response(path, corners, frequencies=None):
    frequencies = frequencies or [FREQUENCY] * len(corners)
    table = np.column_stack([part for corner, frequency in zip(corners, frequencies)
                             for part in (frequency, one_pole_db(frequency, 20.0 + corner / 1e4, corner))])
    np.savetxt(path, table)


def test_response_main_keeps_each_code_in_its_column(tmp_path, capsys):
    write_response(tmp_path / "response.txt", [40e3, 20e3, 80e3])
    assert response.main(["--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["f3db_code0_khz"]) == pytest.approx(40 * THREE_DB, rel=5e-4)
    assert float(printed["f3db_code15_khz"]) == pytest.approx(20 * THREE_DB, rel=5e-4)
    assert float(printed["f3db_code31_khz"]) == pytest.approx(80 * THREE_DB, rel=5e-4)
    assert float(printed["response_code31_db"]) == pytest.approx(28.0, abs=1e-4)
    assert float(printed["peaking_code15_db"]) == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("content", GARBLED + ["1 2 1 2\n2 1 2 1\n"])
def test_response_missing_or_garbled_input_fails(tmp_path, content, capsys):
    if content is not None:
        (tmp_path / "response.txt").write_text(content)
    assert response.main(["--folder", str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().err


def test_response_of_codes_on_different_frequencies_fails(tmp_path, capsys):
    write_response(tmp_path / "response.txt", [40e3, 20e3, 80e3], [FREQUENCY, FREQUENCY * 1.01, FREQUENCY])
    assert response.main(["--folder", str(tmp_path)]) == 1
    assert "same frequencies" in capsys.readouterr().err


# ADC SAMPLING KICK

def kick_record(level=0.4, dips=(0.04, 0.04, 0.04, 0.04, 0.04), tau=4e-6, periods=6, clocked=True, drift=0.0):
    """Output that is pulled toward zero by dips[k - 1] at the start of each period k from the second
    on and recovers with tau, and the ADC capacitor that tracks it for the first half of each period
    and is reset to zero for the second."""
    time = np.arange(0, periods * 50e-6 + 1e-12, 10e-9)
    output = np.full_like(time, level) + drift * time
    for index, dip in enumerate(dips, start=1):
        after = time >= index * 50e-6
        output[after] -= np.sign(level) * dip * np.exp(-(time[after] - index * 50e-6) / tau) * (time[after] < (index + 1) * 50e-6)
    tracking = np.mod(time, 50e-6) <= 25e-6 + 1e-12
    sampled = np.where(tracking | (not clocked), output, 0.0)
    return time, output, sampled


def residual(dip, tau=4e-6):
    return -dip * np.exp(-25e-6 / tau)


@pytest.mark.parametrize("level", [0.4, -0.4])
def test_kick_error_of_a_known_recovery_either_sign(level):
    rows = adc_kick.kicks(*kick_record(level=level), 50e-6, 25e-6, 100e-9)
    assert len(rows) == 5
    expected = np.sign(level) * residual(0.04)
    for row in rows:
        assert row["reference_v"] == pytest.approx(level)
        assert row["sampled_v"] - row["reference_v"] == pytest.approx(expected, rel=5e-3)
        assert row["error_pct"] == pytest.approx(100 * expected / level, rel=5e-3)
        assert row["error_lsb"] == pytest.approx(expected / (0.8 / 4096), rel=5e-3)
        assert row["dip_mv"] == pytest.approx(-np.sign(level) * 40, rel=1e-3)
    assert rows[0]["error_pct"] < 0


@pytest.mark.parametrize("dips, worst", [((0.04, 0.02, 0.03, 0.01, 0.02), 0.04), ((0.01, 0.02, 0.03, 0.02, 0.05), 0.05)])
def test_kick_worst_is_the_largest_in_either_order(dips, worst):
    rows = adc_kick.kicks(*kick_record(dips=dips), 50e-6, 25e-6, 100e-9)
    assert adc_kick.worst(rows, "error_lsb") == pytest.approx(residual(worst) / (0.8 / 4096), rel=5e-3)
    assert adc_kick.worst(rows, "dip_mv") == pytest.approx(-1e3 * worst, rel=1e-3)


def test_kick_worst_of_no_row_fails():
    with pytest.raises(MeasurementError):
        adc_kick.worst([], "error_lsb")


def test_kick_with_the_adc_unclocked_fails():
    with pytest.raises(MeasurementError, match="not clocked"):
        adc_kick.kicks(*kick_record(clocked=False), 50e-6, 25e-6, 100e-9)


def test_kick_on_an_unsettled_output_fails():
    with pytest.raises(MeasurementError, match="not settled"):
        adc_kick.kicks(*kick_record(drift=20.0), 50e-6, 25e-6, 100e-9)


def test_kick_on_no_output_fails():
    with pytest.raises(MeasurementError, match="too small"):
        adc_kick.kicks(*kick_record(level=1e-4, dips=(0.0,) * 5), 50e-6, 25e-6, 100e-9)


def test_kick_record_without_a_kicked_track_phase_fails():
    with pytest.raises(MeasurementError, match="first kicked"):
        adc_kick.kicks(*kick_record(periods=1, dips=()), 50e-6, 25e-6, 100e-9)


def test_kick_main_prints_the_worst_and_writes_each_kick(tmp_path, capsys):
    wave = write_wave(tmp_path / "adc_kick_wave.txt", *kick_record(dips=(0.02, 0.04, 0.03, 0.02, 0.02)))
    assert adc_kick.main(["--wave", str(wave)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["kick_output_v"]) == pytest.approx(0.4)
    assert float(printed["kick_error_lsb"]) == pytest.approx(residual(0.04) / (0.8 / 4096), rel=5e-3)
    assert float(printed["kick_error_pct"]) == pytest.approx(100 * residual(0.04) / 0.4, rel=5e-3)
    assert float(printed["kick_dip_mv"]) == pytest.approx(-40, rel=1e-3)
    assert printed["kick_periods"] == "5"
    with open(tmp_path / "adc_kick.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert [float(row["start_us"]) for row in rows] == [50, 100, 150, 200, 250]
    assert float(rows[1]["dip_mv"]) == pytest.approx(-40, rel=1e-3)


def test_kick_run_that_stops_early_fails(tmp_path, capsys):
    wave = write_wave(tmp_path / "adc_kick_wave.txt", *kick_record(periods=5, dips=(0.04,) * 4))
    assert adc_kick.main(["--wave", str(wave)]) == 1
    assert "ends at" in capsys.readouterr().err
    assert not (tmp_path / "adc_kick.csv").exists()


@pytest.mark.parametrize("content", GARBLED)
def test_kick_missing_or_garbled_input_fails(tmp_path, content, capsys):
    wave = tmp_path / "adc_kick_wave.txt"
    if content is not None:
        wave.write_text(content)
    assert adc_kick.main(["--wave", str(wave)]) == 1
    assert "error:" in capsys.readouterr().err


# CHARACTERISATION PAGE

@pytest.mark.parametrize("values", [{"tt_sample_1": 110.0, "tt_sample_2": 95.5, "tt_sample_3": 130.0},
                                    {"tt_sample_1": 130.0, "tt_sample_2": 95.5, "tt_sample_3": 110.0}])
def test_worst_psrr_is_the_least_sample_in_either_order(values):
    assert characterise.worst_sample(values) == ("tt_sample_2", 95.5)


def test_worst_of_no_sample_fails():
    with pytest.raises(MeasurementError):
        characterise.worst_sample({})


def write_run(root, run, corner, run_log, post_log=None):
    folder = root / run / "spec" / characterise.RUNS[run][0] / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)
    return folder


def test_figures_come_from_both_logs_and_a_silent_corner_is_missing(tmp_path):
    write_run(tmp_path, "overload", "tt", "Circuit: x\noverload_mv = 3.5632e+01\nvdd#branch  -1e-4\n",
              "overload_out_v = 2.9414\nrecovery_us = 26.093\n")
    write_run(tmp_path, "overload", "ss_hot", "overload_mv = 3.9e+01\n", "error: the output is still outside\n")
    results, missing = characterise.collect(tmp_path, "overload")
    assert results["tt"] == {"overload_mv": 35.632, "overload_out_v": 2.9414, "recovery_us": 26.093}
    assert missing["ss_hot"] == ["overload_out_v", "recovery_us"]
    assert missing["ff_cold"] == ["overload_mv", "overload_out_v", "recovery_us"]
    assert "tt" not in missing


def test_run_status_reads_the_core_and_trouble(tmp_path):
    (tmp_path / "noise.status").write_text("1\n")
    (tmp_path / "noise.txt").write_text("char_noise tt: the post of bench char_noise exited with 1: boom\n"
                                        "Not a sign-off. Schematic of gain_bias; runs in x\n")
    status, netlist, trouble = characterise.run_status(tmp_path, "noise")
    assert (status, netlist) == ("1", "extracted core")
    assert trouble == ["char_noise tt: the post of bench char_noise exited with 1: boom"]
    (tmp_path / "noise.txt").write_text("Not a sign-off. Schematic of gain_bias, pga_core; runs in x\n")
    assert characterise.run_status(tmp_path, "noise")[1] == "schematic core"


def test_model_figures_come_from_the_command_log(tmp_path):
    write_run(tmp_path, "model", "tt", "")
    folder = tmp_path / "model" / "spec" / "model" / "tt"
    (folder / "command.log").write_text("gain_error_db = 0.0333\nmodel_noise_lf_nv_rms = 1762.57\n"
                                        "model_noise_lf_uvpp = 11.633\nmodel_bw_khz = 38.02\n")
    results, missing = characterise.collect(tmp_path, "model")
    assert results["tt"]["model_noise_lf_nv_rms"] == 1762.57
    assert results["tt"]["model_bw_khz"] == 38.02
    assert "tt" not in missing
    assert missing["ss_hot"] == ["model_noise_lf_nv_rms", "model_noise_lf_uvpp", "model_bw_khz"]


def test_run_status_names_the_model_blocks_and_skips_figure_names(tmp_path):
    (tmp_path / "model.status").write_text("0\n")
    (tmp_path / "model.txt").write_text("model tt: gain_error_db=0.033, model_law_error_db=0.33\n"
                                        "char_adc_kick tt: kick_error_lsb=-0.69\n"
                                        "Not a sign-off. Schematic of gain_bias, gm_in, gm_fb, rt_stage, cmfb; runs in x\n")
    assert characterise.run_status(tmp_path, "model") == ("0", "schematic blocks, extracted core", [])


def write_model_noise(root, corner, flicker=300e-9, white=10e-9, text=None):
    folder = root / "model" / "spec" / "model" / corner
    folder.mkdir(parents=True, exist_ok=True)
    if text is None:
        frequency = np.geomspace(0.1, 100e3, 61)
        density = np.sqrt(flicker**2 / frequency + white**2) * 1e9
        rows = [f"{f:.6g},{d:.6g},{d:.6g},0,0" for f, d in zip(frequency, density)]
        text = "frequency_hz,input_nv,gm_in_nv,gm_fb_nv,rt_stage_nv\n" + "\n".join(rows) + "\n"
    (folder / "model_noise.csv").write_text(text)


def test_model_noise_reads_the_spectrum_and_the_printed_band(tmp_path):
    write_model_noise(tmp_path, "tt")
    rms = np.sqrt(300e-9**2 * np.log(100) + 10e-9**2 * 9.9) * 1e9
    model = characterise.model_noise(tmp_path, "tt", {"model_noise_lf_nv_rms": rms, "model_noise_lf_uvpp": 6.6 * rms / 1e3})
    assert model["rms_nv"] == rms
    assert model["pp_uv"] == pytest.approx(6.6 * rms / 1e3)
    assert model["density_1hz_nv"] == pytest.approx(np.hypot(300, 10), rel=1e-3)
    assert model["density_1khz_nv"] == pytest.approx(np.hypot(300 / np.sqrt(1e3), 10), rel=1e-3)


@pytest.mark.parametrize("printed", [None, 2 * 1390.0, 1390.0 / 2])
def test_model_noise_without_an_agreeing_printed_band_fails(tmp_path, printed):
    write_model_noise(tmp_path, "tt")
    figures = {} if printed is None else {"model_noise_lf_nv_rms": printed}
    with pytest.raises(MeasurementError):
        characterise.model_noise(tmp_path, "tt", figures)


@pytest.mark.parametrize("text", [None, "", "frequency_hz,input_nv\n0.1,100\n1,30\n",
                                  "frequency_hz,input_nv,gm_in_nv,gm_fb_nv,rt_stage_nv\n0.1,x,1,1,1\n1,30,1,1,1\n",
                                  "frequency_hz,input_nv,gm_in_nv,gm_fb_nv,rt_stage_nv\n1,100,1,1,1\n0.1,30,1,1,1\n",
                                  "frequency_hz,input_nv,gm_in_nv,gm_fb_nv,rt_stage_nv\n0.1,100,1,1,1\n"])
def test_model_noise_missing_or_garbled_fails(tmp_path, text):
    if text is not None:
        write_model_noise(tmp_path, "tt", text=text)
    with pytest.raises(MeasurementError):
        characterise.model_spectrum(tmp_path, "tt")


@pytest.mark.parametrize("model, transistors, expected", [(1100.0, 1000.0, 10.0), (1000.0, 1100.0, -100 / 11),
                                                          (None, 1000.0, None), (1000.0, float("nan"), None)])
def test_model_difference_is_signed_against_the_transistors(model, transistors, expected):
    difference = characterise.difference_percent(model, transistors)
    assert difference == (pytest.approx(expected) if expected is not None else None)


def test_page_of_an_empty_run_lists_every_run_as_failed(tmp_path):
    output = tmp_path / "page.md"
    assert characterise.main([str(tmp_path / "none"), "--commit", "abc1234", "--output", str(output)]) == 1
    text = output.read_text()
    for run in characterise.RUNS:
        assert f"- {run}: not run" in text
    assert "- model noise at tt: " in text
    assert "Every run ended" not in text


def iref_log(gains, bandwidths):
    lines = []
    for (code, percent), value in gains.items():
        lines.append(f"iref_gain_code{code}_{percent}pct_db = {value}")
    for (code, percent), value in bandwidths.items():
        lines.append(f"iref_bw_code{code}_{percent}pct_khz = {value}")
    return "\n".join(lines) + "\n"


def test_iref_table_gives_signed_changes_against_the_nominal(tmp_path):
    gains = {(0, 90): 19.857, (0, 100): 20.293, (0, 110): 20.691, (31, 90): 40.608, (31, 100): 41.004, (31, 110): 41.362}
    bandwidths = {(31, 90): 34.742, (31, 100): 36.686, (31, 110): 38.523}
    write_run(tmp_path, "iref", "tt", iref_log(gains, bandwidths))
    row = next(line for line in characterise.iref_section(tmp_path, []).splitlines() if line.startswith("| tt |"))
    assert row.split(" | ")[1:] == ["-0.436", "+0.398", "-0.396", "+0.358", "-5.30%", "+5.01% |"]


def test_iref_table_marks_a_missing_figure(tmp_path):
    write_run(tmp_path, "iref", "tt", iref_log({(0, 90): 19.9}, {}))
    row = next(line for line in characterise.iref_section(tmp_path, []).splitlines() if line.startswith("| tt |"))
    assert row.count("missing") == 6


# CHOPPING FREQUENCY

def chop_log(chop_khz, shift=-0.3):
    return (f"chop_khz = {chop_khz}\ngain_chopped_db = {40.4 + shift}\ngain_continuous_db = 40.4\n"
            f"gain_shift_db = {shift}\nripple_uv = 2.2\nvos_uv = -1.5\nbias_p_na = 0.14\nbias_n_na = -0.12\n")


def test_chop_frequency_command_sweeps_the_clock_over_samples(tmp_path):
    text = characterise.command("chop_frequency", tmp_path, 2)
    assert "char_chop_frequency --corner tt --at clk_freq=200k,400k,600k,800k --samples 2 -j 2" in text
    assert characterise.point_names("chop_frequency")[:3] == ["tt_clk_freq_200k_sample_1", "tt_clk_freq_200k_sample_2",
                                                              "tt_clk_freq_400k_sample_1"]
    assert characterise.point_names("overload") == characterise.CORNERS


def test_chop_frequency_lists_a_stopped_run_as_failed(tmp_path):
    write_run(tmp_path, "chop_frequency", "tt_clk_freq_200k_sample_1", chop_log(100))
    write_run(tmp_path, "chop_frequency", "tt_clk_freq_800k_sample_2",
              "doAnalyses: TRAN:  Timestep too small; time = 8.71234e-05, timestep = 6.25e-19: trouble with node \"iref\"\n")
    problems = []
    text = characterise.chop_frequency_section(tmp_path, problems)
    rows = {line.split(" | ")[0] + " " + line.split(" | ")[2]: line for line in text.splitlines() if line.startswith("| ")}
    assert rows["| 100 1"].split(" | ")[3:6] == ["40.1", "40.4", "-0.3"]
    assert rows["| 400 2"].count("failed") == 7
    assert rows["| 200 1"].count("failed") == 7
    assert "- 400 kHz, sample 2: stopped at 87.12 us, doAnalyses: TRAN:  Timestep too small" in text
    assert "- 200 kHz, sample 1: not run, no run.log" in text
    assert len(problems) == 7


def test_chop_frequency_checks_the_clock_that_reached_the_deck(tmp_path):
    write_run(tmp_path, "chop_frequency", "tt_clk_freq_400k_sample_1", chop_log(100))
    problems = []
    characterise.chop_frequency_section(tmp_path, problems)
    assert any("chopped at 100 kHz, not 200 kHz" in problem for problem in problems)
