import numpy as np
import pytest

from measure import chop_settle
from measure.waves import MeasurementError

PERIOD = 10e-6


def chopped_record(tmp_path, settle_at, ripple=2e-3, common_error=0.0, stop=0.35e-3, rise=5e-6):
    """An output whose mean steps from 10 mV to 0 at settle_at, with a triangle ripple of whole
    periods on it, and a CHOP pin that rises at rise."""
    time = np.linspace(0, stop, 35001)
    phase = ((time - rise) / PERIOD) % 1
    triangle = ripple * (1 - 4 * np.abs(phase - 0.5))
    mean = np.where(time < settle_at, 10e-3, 0.0)
    control = np.where(time < rise, 0.0, 3.3)
    common = np.full_like(time, common_error)
    table = np.column_stack([time, mean + triangle, time, common, time, control])
    tmp_path.mkdir(parents=True, exist_ok=True)
    path = tmp_path / "chop_settle.txt"
    np.savetxt(path, table)
    return path


def test_settle_time_of_a_known_step(tmp_path, capsys):
    wave = chopped_record(tmp_path, settle_at=85e-6)
    assert chop_settle.main(["--wave", str(wave), "--stop", "0.35e-3"]) == 0
    figure = float(capsys.readouterr().out.split("=")[1])
    assert figure == pytest.approx(80.0, abs=0.5)


def test_later_step_reads_later(tmp_path, capsys):
    for settle_at, expected in ((45e-6, 40.0), (165e-6, 160.0)):
        wave = chopped_record(tmp_path, settle_at=settle_at)
        assert chop_settle.main(["--wave", str(wave), "--stop", "0.35e-3"]) == 0
        assert float(capsys.readouterr().out.split("=")[1]) == pytest.approx(expected, abs=0.5)


def test_from_start_counts_from_the_record(tmp_path, capsys):
    wave = chopped_record(tmp_path, settle_at=85e-6)
    assert chop_settle.main(["--wave", str(wave), "--stop", "0.35e-3", "--from-start"]) == 0
    # Periods then run from 0, so the one from 80 to 90 us holds the step and ends outside.
    assert float(capsys.readouterr().out.split("=")[1]) == pytest.approx(90.0, abs=0.5)


def test_start_counts_from_the_given_time(tmp_path, capsys):
    wave = chopped_record(tmp_path, settle_at=125e-6)
    assert chop_settle.main(["--wave", str(wave), "--stop", "0.35e-3", "--start", "105e-6"]) == 0
    assert float(capsys.readouterr().out.split("=")[1]) == pytest.approx(20.0, abs=0.5)


def test_several_records_give_the_slowest(tmp_path, capsys):
    fast = chopped_record(tmp_path / "fast", settle_at=45e-6)
    slow = chopped_record(tmp_path / "slow", settle_at=165e-6)
    for order in ((fast, slow), (slow, fast)):
        arguments = ["--stop", "0.35e-3", "--start", "5e-6", "--start", "5e-6"]
        for wave in order:
            arguments += ["--wave", str(wave)]
        assert chop_settle.main(arguments) == 0
        assert float(capsys.readouterr().out.split("=")[1]) == pytest.approx(160.0, abs=0.5)


def test_several_records_with_one_unsettled_give_no_figure(tmp_path, capsys):
    settled = chopped_record(tmp_path / "settled", settle_at=45e-6)
    moving = chopped_record(tmp_path / "moving", settle_at=335e-6)
    assert chop_settle.main(["--stop", "0.35e-3", "--wave", str(settled), "--wave", str(moving)]) == 0
    assert "settle_us" not in capsys.readouterr().out


def test_start_times_must_match_the_records(tmp_path):
    wave = chopped_record(tmp_path, settle_at=45e-6)
    assert chop_settle.main(["--stop", "0.35e-3", "--wave", str(wave), "--start", "5e-6", "--start", "6e-6"]) == 1


def test_common_mode_outside_the_band_gives_no_figure(tmp_path, capsys):
    wave = chopped_record(tmp_path, settle_at=85e-6, common_error=30e-3)
    assert chop_settle.main(["--wave", str(wave), "--stop", "0.35e-3"]) == 0
    captured = capsys.readouterr()
    assert "settle_us" not in captured.out
    assert "no figure" in captured.err


def test_ripple_alone_does_not_count_as_moving(tmp_path):
    time = np.linspace(0, 0.2e-3, 20001)
    output = 5e-3 * np.sin(2 * np.pi * time / PERIOD)
    ends, means = chop_settle.period_means(time, output, 0.0, PERIOD)
    assert np.max(np.abs(means)) < 1e-5
    assert ends[-1] == pytest.approx(0.2e-3)


def test_short_record_fails(tmp_path):
    time = np.linspace(0, 15e-6, 101)
    with pytest.raises(MeasurementError):
        chop_settle.period_means(time, np.zeros_like(time), 0.0, PERIOD)


def test_missing_and_garbled_records_fail(tmp_path, capsys):
    assert chop_settle.main(["--wave", str(tmp_path / "none.txt"), "--stop", "0.35e-3"]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2\nthree four five\n")
    assert chop_settle.main(["--wave", str(garbled), "--stop", "0.35e-3"]) == 1
    assert "error" in capsys.readouterr().err


def test_pin_that_never_rises_fails(tmp_path):
    time = np.linspace(0, 1e-4, 101)
    with pytest.raises(MeasurementError):
        chop_settle.rise_time(time, np.zeros_like(time))
