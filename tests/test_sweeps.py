import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "doc"))
import sweeps  # noqa: E402


def write_samples(root, bench, corner, values):
    for index, value in enumerate(values, 1):
        run = root / "spec" / bench / f"{corner}_sample_{index}"
        run.mkdir(parents=True)
        text = "Circuit: offset\n" if value is None else f"Circuit: offset\nvos_mv = {value:.9e}\n"
        (run / "run.log").write_text(text)


def test_samples_are_read_by_corner_and_a_silent_run_is_a_failure(tmp_path):
    write_samples(tmp_path, "offset", "tt", [1.0, None, -3.0])
    write_samples(tmp_path, "offset", "ss_hot", [2.0, 4.0])
    values, failures = sweeps.sample_values(tmp_path, "offset", "vos_mv")
    assert values == {"tt": [1.0, -3.0], "ss_hot": [2.0, 4.0]}
    assert failures == {"tt": ["tt_sample_2"]}


@pytest.mark.parametrize("values", [[0.5, -2.0, 1.0], [1.0, -2.0, 0.5]])
def test_the_worst_offset_is_the_largest_magnitude_in_either_order(values):
    mean, sigma, worst = sweeps.summary(values, "magnitude")
    assert worst == -2.0
    assert mean == pytest.approx(-0.5 / 3)
    assert sigma == pytest.approx(1.6072751, rel=1e-6)


@pytest.mark.parametrize("values", [[95.0, 80.0, 120.0], [120.0, 80.0, 95.0]])
def test_the_worst_cmrr_is_the_least_in_either_order(values):
    assert sweeps.summary(values, "least")[2] == 80.0


def test_a_missing_sweep_fails(tmp_path):
    with pytest.raises(SystemExit, match="no sweep results"):
        sweeps.mismatch_table(tmp_path)
