import numpy as np
import pytest

from measure import noise, settle, thd
from measure.waves import MeasurementError, read_columns


def write_wave(path, time, *columns):
    table = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(path, table)
    return path


# THD

def test_thd_of_known_harmonics(tmp_path):
    time = np.sort(np.concatenate([np.linspace(0, 40e-3, 9001), np.random.default_rng(1).uniform(0, 40e-3, 500)]))
    phase = 2 * np.pi * 100 * time
    signal = 0.4 * np.sin(phase) + 0.4e-3 * np.sin(2 * phase) + 1.2e-3 * np.sin(3 * phase + 0.3)
    wave = write_wave(tmp_path / "thd_wave.txt", time, signal)
    expected = 20 * np.log10(np.hypot(0.4e-3, 1.2e-3) / 0.4)
    assert thd.main(["--wave", str(wave)]) == 0
    time, (read,) = read_columns(wave, 1)
    amplitudes = thd.harmonics(time, read, 100, 2)
    assert thd.thd_db(amplitudes) == pytest.approx(expected, abs=0.1)
    assert 2 * amplitudes[0] == pytest.approx(0.8, rel=1e-3)


def test_thd_ignores_components_off_the_harmonics(tmp_path):
    time = np.linspace(0, 40e-3, 20001)
    signal = np.sin(2 * np.pi * 100 * time) + 0.1 * np.sin(2 * np.pi * 20e3 * time)
    amplitudes = thd.harmonics(time, signal, 100, 2)
    assert thd.thd_db(amplitudes) < -100


def test_thd_short_record_fails(tmp_path, capsys):
    time = np.linspace(0, 20e-3, 1001)
    wave = write_wave(tmp_path / "thd_wave.txt", time, np.sin(2 * np.pi * 100 * time))
    assert thd.main(["--wave", str(wave)]) == 1
    assert "ends at" in capsys.readouterr().err


@pytest.mark.parametrize("content", [None, "", "0 1\n1 garbage\n", "0 1 2\n1 2 3\n", "0 1\n0 2\n"])
def test_thd_missing_or_garbled_input_fails(tmp_path, content, capsys):
    wave = tmp_path / "thd_wave.txt"
    if content is not None:
        wave.write_text(content)
    assert thd.main(["--wave", str(wave)]) == 1
    assert "error:" in capsys.readouterr().err


# SETTLING

def ramp_record(common_end, differential_end, stop=1.5e-3):
    time = np.linspace(0, stop, 1501)
    reference = np.full_like(time, 1.65)
    common = np.where(time < common_end, 0.0, 1.65)
    differential = np.where(time < differential_end, 0.3, 0.0)
    return time, common + differential / 2, common - differential / 2, reference


@pytest.mark.parametrize("common_end, differential_end", [(200e-6, 400e-6), (400e-6, 200e-6)])
def test_settle_takes_the_later_of_both_conditions(common_end, differential_end):
    time, positive, negative, reference = ramp_record(common_end, differential_end)
    assert settle.settle_time(time, positive, negative, reference) == pytest.approx(400e-6, abs=1.1e-6)


def test_settle_against_the_reference_not_the_final_value(tmp_path, capsys):
    time, positive, negative, reference = ramp_record(100e-6, 0)
    positive, negative = positive + 0.5, negative + 0.5
    wave = write_wave(tmp_path / "powerup_wave.txt", time, positive, negative, reference)
    assert settle.main(["--wave", str(wave)]) == 0
    assert "settle_us" not in capsys.readouterr().out


def test_settle_prints_the_figure(tmp_path, capsys):
    wave = write_wave(tmp_path / "powerup_wave.txt", *ramp_record(300e-6, 250e-6))
    assert settle.main(["--wave", str(wave)]) == 0
    assert capsys.readouterr().out.strip() == "settle_us = 300.000"


def test_settle_after_a_disturbance_counts_from_its_end():
    time, positive, negative, reference = ramp_record(700e-6, 0)
    # A disturbance that ends at 500 us leaves the common mode out until 700 us.
    assert settle.settle_time(time, positive, negative, reference, after=500e-6) == pytest.approx(200e-6, abs=1.1e-6)


@pytest.mark.parametrize("common_end, expected", [(300e-6, 0.0), (900e-6, 400e-6)])
def test_settle_after_ignores_only_what_comes_before(common_end, expected):
    time, positive, negative, reference = ramp_record(common_end, 0)
    assert settle.settle_time(time, positive, negative, reference, after=500e-6) == pytest.approx(expected, abs=1.1e-6)


def test_settle_after_outside_the_record_fails(tmp_path):
    wave = write_wave(tmp_path / "powerup_wave.txt", *ramp_record(300e-6, 250e-6))
    assert settle.main(["--wave", str(wave), "--after", "2e-3"]) == 1


def test_settle_run_that_stops_early_fails(tmp_path):
    wave = write_wave(tmp_path / "powerup_wave.txt", *ramp_record(300e-6, 250e-6, stop=1e-3))
    assert settle.main(["--wave", str(wave)]) == 1


def test_settle_missing_input_fails(tmp_path):
    assert settle.main(["--wave", str(tmp_path / "absent.txt")]) == 1


# INTEGRATED NOISE

def test_integrated_noise_of_a_flat_density():
    frequency = np.geomspace(0.01, 1e3, 61)
    density = np.full_like(frequency, 30e-9)
    assert noise.integrated_rms(frequency, density, 0.1, 10) == pytest.approx(30e-9 * np.sqrt(9.9), rel=1e-3)


def test_integrated_noise_of_a_flicker_density():
    frequency = np.geomspace(0.01, 1e3, 61)
    density = 100e-9 / np.sqrt(frequency)
    assert noise.integrated_rms(frequency, density, 0.1, 10) == pytest.approx(100e-9 * np.sqrt(np.log(100)), rel=1e-3)


@pytest.mark.parametrize("low, high", [(0.001, 10), (0.1, 1e4), (10, 0.1)])
def test_integrated_noise_outside_the_spectrum_fails(low, high):
    frequency = np.geomspace(0.01, 1e3, 61)
    with pytest.raises(MeasurementError):
        noise.integrated_rms(frequency, np.ones_like(frequency), low, high)


# RECORDS WITH NOISE

def test_thd_of_a_sine_in_seeded_noise():
    time = np.linspace(0, 40e-3, 20001)
    phase = 2 * np.pi * 100 * time
    noise_floor = 1e-4 * np.random.default_rng(7).standard_normal(time.size)
    signal = 0.4 * np.sin(phase) + 0.4e-3 * np.sin(3 * phase) + noise_floor
    amplitudes = thd.harmonics(time, signal, 100, 4)
    assert thd.thd_db(amplitudes) == pytest.approx(-60, abs=0.5)
    assert 2 * amplitudes[0] == pytest.approx(0.8, rel=1e-3)


def test_integrated_noise_of_a_seeded_white_record():
    rate, count = 1e3, 2 ** 16
    record = 50e-9 * np.sqrt(rate / 2) * np.random.default_rng(3).standard_normal(count)
    frequency = np.fft.rfftfreq(count, 1 / rate)[1:]
    density = np.sqrt(2 * np.abs(np.fft.rfft(record)[1:]) ** 2 / (rate * count))
    blocks = frequency.size // 64
    centres = frequency[:blocks * 64].reshape(blocks, 64).mean(axis=1)
    smooth = np.sqrt(np.mean(density[:blocks * 64].reshape(blocks, 64) ** 2, axis=1))
    assert noise.integrated_rms(centres, smooth, 1, 100) == pytest.approx(50e-9 * np.sqrt(99), rel=0.1)
