import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "doc"))
import results_table  # noqa: E402


def row(name, where, value, unit="dB", netlist="schematic", label=""):
    return {"row": name, "where": where, "value": str(value), "unit": unit, "netlist": netlist, "label": label}


def cells(text, name):
    line = next(line for line in text.splitlines() if line.startswith(f"| {name} |"))
    return [cell.strip() for cell in line.strip("|").split("|")]


def test_corners_land_in_their_columns():
    text = results_table.table([row("gain_top", "ss_hot", 39.85, label="extracted core"),
                                row("gain_top", "tt", 41.0, label="extracted core")])
    assert cells(text, "gain_top") == ["gain_top", "dB", "41", "", "39.85", "", "", "extracted core"]


@pytest.mark.parametrize("order", [[95.0, 89.27, 120.0], [120.0, 89.27, 95.0]])
def test_samples_show_the_least_in_either_order(order):
    rows = [row("cmrr", f"tt sample {index}", value) for index, value in enumerate(order, 1)]
    assert cells(results_table.table(rows), "cmrr")[2] == "89.27"
    assert cells(results_table.table(rows), "cmrr")[-1] == "schematic, worst of the samples"


@pytest.mark.parametrize("order", [[0.53, 1.9, 0.2], [0.2, 1.9, 0.53]])
def test_samples_of_a_maximum_show_the_greatest_in_either_order(order):
    rows = [row("chop_held_offset", f"tt sample {index}", value, unit="mV") for index, value in enumerate(order, 1)]
    assert cells(results_table.table(rows, highest={"chop_held_offset"}), "chop_held_offset")[2] == "1.9"
    assert cells(results_table.table(rows), "chop_held_offset")[2] == "0.2"


def test_a_sigma_row_keeps_its_statistic():
    text = results_table.table([row("offset_sigma", "tt, sigma of 30 samples", 0.469, unit="mV")])
    assert cells(text, "offset_sigma")[2] == "0.469"
    assert cells(text, "offset_sigma")[-1] == "schematic, sigma of 30 samples"


def test_model_rows_are_marked_as_the_model():
    text = results_table.table([row("model_gain", "tt", 0.033, label="extracted core"),
                                row("gain_top", "tt", 41.0, label="extracted core")])
    assert cells(text, "model_gain")[-1] == "model"
    assert cells(text, "gain_top")[-1] == "extracted core"


def test_a_row_can_name_its_own_source():
    rows = [row("chop_nonoverlap_min", "tt", 20.3, unit="ns", label="extracted core"),
            row("gain_top", "tt", 41.0, label="extracted core")]
    text = results_table.table(rows, sources={"chop_nonoverlap_min": "clock schematic"})
    assert cells(text, "chop_nonoverlap_min")[-1] == "clock schematic"
    assert cells(text, "gain_top")[-1] == "extracted core"


def test_a_garbled_value_fails():
    with pytest.raises(ValueError):
        results_table.table([row("gain_top", "tt", "forty")])
