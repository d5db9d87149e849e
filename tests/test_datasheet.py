import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "doc"))
import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot"]

BOARD = """* Board
Vdd VDD 0 dc {vdd} pwl(0 {vdd*(1-ramp)} {ramp_time} {vdd})
Iref IREF 0 dc 5u pwl(0 {5u*(1-ramp)} 100u 5u)
Rref IREF 0 100meg
Rocm vocm_src VOCM 1k
Rbr1 excite bridge_p 350
Rg0 code0 G0 1k
Cloadp OUTP 0 10p
Vadc adc_track_ctl 0 dc {adc_track} pulse({adc_track} {adc_track*(1-adc_clocked)} 25u 100n 100n 24.8u 50u)
Cadcp adc_p 0 2p
.param adc_switch_ohm=1k
.model adc_switch sw vt=0.5 vh=0.1 ron={adc_switch_ohm} roff=1e12
Rchop chop_src CHOP 1k
Vclk clk_pulse 0 dc 0 pulse(0 {vdd*clk_run} {clk_run > 0 ? 0.25/clk_freq : 1} 20n 20n {clk_duty/clk_freq-20n} 5u)
Rclk clk_src CLK 1k
Cclk CLK 0 0.5p
"""
RAMP_DECK = {"ramp_time": "100u"}
CHOP_DECK = {"clk_freq": "200k", "clk_duty": "0.5"}


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# SPICE NUMBERS AND THE BOARD

@pytest.mark.parametrize("text, value", [("10p", 10e-12), ("1meg", 1e6), ("100u", 100e-6), ("2.5k", 2500.0),
                                         ("5", 5.0), ("1e-3", 1e-3), ("3M", 3e-3), ("-4n", -4e-9)])
def test_spice_numbers(text, value):
    assert datasheet.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "{vdd}", "1..2"])
def test_a_garbled_spice_number_fails(text):
    with pytest.raises(DatasheetError):
        datasheet.spice_number(text)


def test_board_values(tmp_path):
    board = datasheet.board(write(tmp_path / "environment.inc", BOARD), RAMP_DECK, CHOP_DECK)
    assert board == pytest.approx({
        "load_f": 10e-12, "adc_f": 2e-12, "switch_ohm": 1e3, "adc_track_s": 25e-6, "adc_period_s": 50e-6,
        "vocm_ohm": 1e3, "arm_ohm": 350.0, "iref_a": 5e-6, "iref_shunt_ohm": 1e8, "code_ohm": 1e3, "ramp_s": 100e-6,
        "chop_ohm": 1e3, "clk_ohm": 1e3, "clk_pin_f": 0.5e-12, "clk_edge_s": 20e-9, "clk_hz": 200e3, "clk_duty": 0.5})


@pytest.mark.parametrize("removed", ["Cloadp", "Vadc", ".param adc_switch_ohm", "Vdd", "Vclk", "Rclk"])
def test_a_board_without_an_element_fails(tmp_path, removed):
    text = "\n".join(line for line in BOARD.splitlines() if not line.startswith(removed))
    with pytest.raises(DatasheetError, match="no "):
        datasheet.board(write(tmp_path / "environment.inc", text), RAMP_DECK, CHOP_DECK)


@pytest.mark.parametrize("ramp_deck, chop_deck", [({}, CHOP_DECK), (RAMP_DECK, {"clk_freq": "200k"})])
def test_a_board_value_that_no_deck_gives_fails(tmp_path, ramp_deck, chop_deck):
    with pytest.raises(DatasheetError, match="not a parameter of the deck"):
        datasheet.board(write(tmp_path / "environment.inc", BOARD), ramp_deck, chop_deck)


def test_a_missing_board_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.board(tmp_path / "environment.inc", RAMP_DECK, CHOP_DECK)


def test_deck_parameters(tmp_path):
    deck = write(tmp_path / "deck.sp", "Title\n.param code=31 freq=1k\n.param ramp=1 ramp_time=100u\nR1 a b 1k\n")
    assert datasheet.deck_parameters(deck) == {"code": "31", "freq": "1k", "ramp": "1", "ramp_time": "100u"}
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.deck_parameters(tmp_path / "none.sp")


# CONFIGURATIONS

LIMITS = """
[[corner]]
name = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "gain_top"
figure = "gain.top_db"
min = 38
unit = "dB"
about = "Gain"
"""

OWN = """include = "limits.toml"

[[bench]]
name = "thd"
post = "python -m measure.thd --periods 1 --stop 12e-3"

[[spec]]
name = "model_min_step"
figure = "model.model_min_step_db"
min = 0.1
unit = "dB"
about = "Step"
"""


def test_included_rows_are_the_specification_and_own_rows_design_targets(tmp_path):
    write(tmp_path / "limits.toml", LIMITS)
    configuration = datasheet.load_configuration(write(tmp_path / "own.toml", OWN), tmp_path)
    assert [row["name"] for row in configuration["rows"]] == ["gain_top", "model_min_step"]
    assert [row["origin"] for row in configuration["rows"]] == ["specification", "design target"]
    assert [corner["name"] for corner in configuration["corners"]] == ["tt"]
    assert datasheet.thd_periods(configuration["benches"]) == 1


def test_a_missing_or_garbled_configuration_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such configuration"):
        datasheet.load_configuration(tmp_path / "none.toml", tmp_path)
    with pytest.raises(DatasheetError):
        datasheet.load_configuration(write(tmp_path / "bad.toml", "[[spec]\nname ="), tmp_path)
    with pytest.raises(DatasheetError, match="no such configuration"):
        datasheet.load_configuration(write(tmp_path / "own.toml", OWN), tmp_path)


def test_split_ratio(tmp_path):
    text = ".subckt gm_fb VDD\n.param m_split=3 unit_w=40u\n.ends\n"
    assert datasheet.split_ratio(write(tmp_path / "gm_fb.spice", text)) == 3
    with pytest.raises(DatasheetError, match="no m_split"):
        datasheet.split_ratio(write(tmp_path / "gm_fb.spice", ".subckt gm_fb VDD\n.ends\n"))
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.split_ratio(tmp_path / "none.spice")


def test_post_options():
    benches = [{"name": "thd", "post": "x --stop 12e-3"},
               {"name": "char_code_step", "post": "x --changes 20e-6,520e-6 --labels up,down --stop 1.02e-3"}]
    assert datasheet.thd_periods(benches) == 2
    assert datasheet.code_changes(benches) == [(20e-6, 520e-6), (520e-6, 1.02e-3)]
    with pytest.raises(DatasheetError, match="no bench"):
        datasheet.thd_periods([])
    with pytest.raises(DatasheetError, match="no --changes"):
        datasheet.code_changes([{"name": "char_code_step", "post": "x --stop 1e-3"}])


@pytest.mark.parametrize("post", ["x --changes 20e-6,520e-6 --stop 400e-6", "x --changes 20e-6,abc --stop 1e-3"])
def test_code_changes_that_do_not_rise_to_the_stop_fail(post):
    with pytest.raises(DatasheetError):
        datasheet.code_changes([{"name": "char_code_step", "post": post}])


# SIGN-OFF VALUES AND REPORTS

VALUES = """row,where,value,unit,netlist
gain_top,tt,41.0,dB,schematic
gain_top,ss_cold,42.0,dB,schematic
offset_sigma,"tt, sigma of 30 samples",0.47,mV,schematic
cmrr,tt sample 1,95.0,dB,schematic
cmrr,tt sample 2,91.5,dB,schematic
cmrr,tt sample 3,99.0,dB,schematic
"""


def test_values_by_corner_sample_and_statistic(tmp_path):
    entries = datasheet.read_values(write(tmp_path / "values.csv", VALUES))
    assert entries["gain_top"]["corners"] == {"tt": 41.0, "ss_cold": 42.0}
    assert entries["offset_sigma"]["statistic"] == {"tt": (0.47, "sigma of 30 samples")}
    assert entries["cmrr"]["samples"] == {"tt": [95.0, 91.5, 99.0]}


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("name,value\nx,1\n", "the columns"),
    ("row,where,value,unit\ngain_top,tt,abc,dB\n", "not a number"),
    ("row,where,value,unit\ngain_top,,41,dB\n", "names no corner"),
])
def test_a_missing_or_garbled_values_file_fails(tmp_path, text, message):
    path = tmp_path / "values.csv"
    if text is not None:
        write(path, text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(path)


def test_a_report_is_read(tmp_path):
    path = write(tmp_path / "report.json", json.dumps({"verdict": "PASS", "figures": {"a.area_um2": 1.0}}))
    assert datasheet.read_report(path)["figures"] == {"a.area_um2": 1.0}


@pytest.mark.parametrize("text, message", [(None, "no such file"), ("{", "Expecting"),
                                           ('{"figures": {}}', "no verdict")])
def test_a_missing_or_garbled_report_fails(tmp_path, text, message):
    path = tmp_path / "report.json"
    if text is not None:
        write(path, text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_report(path)


def spec_notes(*notes):
    return {"checks": {"spec": {"notes": list(notes)}}}


def test_core_source_follows_the_notes():
    extracted = spec_notes("gain_bias: simulated from the SPICE netlist, with no layout extracted",
                           "gain_bias, gm_in, gm_fb: simulated from the SPICE netlist, with no layout extracted")
    assert datasheet.core_source(extracted) == "extracted core"
    schematic = spec_notes("gain_bias, pga_core: simulated from the SPICE netlist, with no layout extracted")
    assert datasheet.core_source(schematic) == "schematic core"
    with pytest.raises(DatasheetError, match="no notes"):
        datasheet.core_source({"verdict": "PASS"})


@pytest.mark.parametrize("configuration, row, expected", [
    ("pga", {"figure": "gain.top_db"}, "extracted core"),
    ("pga", {"figure": "model.model_min_step_db"}, "model"),
    ("pga", {"figure": "model.gain_error_db"}, "model against extracted core"),
    ("pga_core", {"figure": "gm_in_cell.gm_in_us", "cell": "gm_in"}, "extracted cell (gm_in)"),
    ("blocks", {"figure": "rt_block.rt_cm_shift_mv"}, "schematic"),
    ("pga", {"figure": "chop_clock_block.nonoverlap_min_ns"}, "clock schematic"),
])
def test_sources(configuration, row, expected):
    assert datasheet.source(configuration, row, "extracted core") == expected


# LOGS AND TABLES

def test_printed_figures(tmp_path):
    write(tmp_path / "run.log", "Circuit\ntop_db = 4.1e+01\nnote = text\n")
    write(tmp_path / "post.log", "thd_db = -69.9\n")
    figures = datasheet.printed_figures(tmp_path)
    assert figures == {"top_db": 41.0, "thd_db": -69.9}
    assert datasheet.figure(figures, "thd_db", "here") == -69.9
    with pytest.raises(DatasheetError, match="no figure bw_khz"):
        datasheet.figure(figures, "bw_khz", "here")
    with pytest.raises(DatasheetError, match="no such run folder"):
        datasheet.printed_figures(tmp_path / "none")


def test_read_table(tmp_path):
    table = datasheet.read_table(write(tmp_path / "t.csv", "device,input_nv_1k\nxin.xinp,10.5\nxrt.xloadp,2\n"),
                                 ["device", "input_nv_1k"], ["device"])
    assert table["device"] == ["xin.xinp", "xrt.xloadp"]
    assert table["input_nv_1k"] == pytest.approx([10.5, 2.0])


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("device\nxin.xinp\n", "no column input_nv_1k"),
    ("device,input_nv_1k\n", "no rows"),
    ("device,input_nv_1k\nxin.xinp,abc\n", "not a number"),
    ("device,input_nv_1k\nxin.xinp,nan\n", "not finite"),
])
def test_a_missing_or_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "t.csv"
    if text is not None:
        write(path, text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_table(path, ["device", "input_nv_1k"], ["device"])


def test_readme_parts(tmp_path):
    text = "# X\n\n```\n INP --> gm_in\n```\n\n| Pin | Direction |\n|---|---|\n| VDD | supply |\n\nMore.\n"
    diagram, pins = datasheet.readme_parts(write(tmp_path / "README.md", text))
    assert diagram == "```\n INP --> gm_in\n```"
    assert pins == "| Pin | Direction |\n|---|---|\n| VDD | supply |"
    with pytest.raises(DatasheetError, match="no block diagram"):
        datasheet.readme_parts(write(tmp_path / "README.md", "# X\n"))


# LIMITS AND WORST SAMPLES

@pytest.mark.parametrize("row, text", [
    ({"name": "a", "min": 38}, "at least 38"),
    ({"name": "a", "max": -50}, "at most -50"),
    ({"name": "a", "min": 2.5, "max": 3.8}, "2.5 to 3.8"),
    ({"name": "a", "max": 2, "samples": 30, "statistic": "sigma"}, "sigma at most 2"),
    ({"name": "a", "min": 70, "samples": 30}, "every sample at least 70"),
])
def test_limit_text(row, text):
    assert datasheet.limit_text(row) == text


def test_a_row_without_a_limit_fails():
    with pytest.raises(DatasheetError, match="no limit"):
        datasheet.limit_text({"name": "a"})


@pytest.mark.parametrize("values", [[95.0, 80.0, 120.0], [120.0, 80.0, 95.0]])
def test_the_worst_sample_of_a_lower_limit_is_the_least_in_either_order(values):
    assert datasheet.worst_sample(values, {"name": "cmrr", "min": 70}) == 80.0


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 2.0, 1.0]])
def test_the_worst_sample_of_an_upper_limit_is_the_greatest_in_either_order(values):
    assert datasheet.worst_sample(values, {"name": "x", "max": 5}) == 3.0


def test_row_cells(tmp_path):
    entries = datasheet.read_values(write(tmp_path / "values.csv", VALUES))
    cells, notes = datasheet.row_cells({"name": "cmrr", "min": 70, "samples": 3}, entries["cmrr"], CORNERS)
    assert cells == {"tt": 91.5} and notes == ["worst of 3 samples at tt"]
    cells, notes = datasheet.row_cells({"name": "offset_sigma", "max": 2, "samples": 30}, entries["offset_sigma"],
                                       CORNERS)
    assert cells == {"tt": 0.47} and notes == ["sigma of 30 samples at tt"]
    cells, _ = datasheet.row_cells({"name": "gain_top", "min": 38, "corners": ["tt"]}, entries["gain_top"], CORNERS)
    assert cells == {"tt": 41.0, "ss_cold": 42.0}
    with pytest.raises(DatasheetError, match="no figure at ss_hot"):
        datasheet.row_cells({"name": "gain_top", "min": 38}, entries["gain_top"], CORNERS)
    with pytest.raises(DatasheetError, match="no figure in the sign-off run"):
        datasheet.row_cells({"name": "bandwidth", "min": 10}, None, CORNERS)


def test_row_cells_name_the_corners_of_their_samples():
    entry = {"corners": {}, "statistic": {}, "samples": {corner: [1.0, 0.5] for corner in CORNERS}}
    row = {"name": "held", "max": 3, "samples": 2}
    assert datasheet.row_cells(row, entry, CORNERS)[1] == ["worst of 2 samples at each corner"]
    del entry["samples"]["ss_cold"]
    assert datasheet.row_cells(row, entry, CORNERS) == ({"tt": 1.0, "ss_hot": 1.0},
                                                         ["worst of 2 samples at tt and ss_hot"])


# MEASURES

def test_law_error_of_a_curve_on_the_law_is_zero_whatever_its_level():
    law = 20 * np.log10(3 / (34 - np.arange(32)))
    assert datasheet.law_error(law + 41.0, law + 40.0) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("bump", [0.2, -0.3])
def test_law_error_of_one_bent_code(bump):
    law = 20 * np.log10(3 / (34 - np.arange(32)))
    gain = law + 41.0
    gain[5] += bump
    assert datasheet.law_error(gain, law) == pytest.approx(abs(bump), rel=1e-9)


def test_law_error_refers_to_the_top_code():
    law = np.array([0.0, 5.0, 10.0, 15.0])
    assert datasheet.law_error(law + [0.4, 0.1, 0.0, 0.1], law) == pytest.approx(0.3)
    assert datasheet.law_error(law + [0.0, 0.0, 0.0, 0.5], law) == pytest.approx(0.5)
    with pytest.raises(DatasheetError):
        datasheet.law_error([1.0, 2.0], [1.0, 2.0, 3.0])


@pytest.mark.parametrize("devices", [[("a", 3.0), ("b", 4.0)], [("b", 4.0), ("a", 3.0)]])
def test_device_shares_in_either_order(devices):
    shares, total = datasheet.device_shares(devices)
    assert total == pytest.approx(5.0)
    assert [name for name, _, _ in shares] == ["b", "a"]
    assert [share for _, _, share in shares] == pytest.approx([0.64, 0.36])


@pytest.mark.parametrize("devices", [[], [("a", -1.0), ("b", 2.0)], [("a", 0.0)], [("a", np.nan)]])
def test_bad_device_noise_fails(devices):
    with pytest.raises(DatasheetError):
        datasheet.device_shares(devices)


@pytest.mark.parametrize("values", [[0.5, -2.0, 1.0, 0.1], [1.0, 0.1, -2.0, 0.5]])
def test_offset_spread_in_either_order(values):
    result = datasheet.spread(values, "magnitude")
    assert result["worst"] == -2.0
    assert result["samples"] == 4
    assert result["mean"] == pytest.approx(-0.1)
    assert result["sigma"] == pytest.approx(np.std([0.5, -2.0, 1.0, 0.1], ddof=1))
    assert result["tail"] == pytest.approx(np.percentile([0.5, 2.0, 1.0, 0.1], 99))
    assert result["sigma_low"] < result["sigma"] < result["sigma_high"]


@pytest.mark.parametrize("values", [[95.0, 80.0, 120.0], [120.0, 95.0, 80.0]])
def test_cmrr_spread_in_either_order(values):
    result = datasheet.spread(values, "least")
    assert result["worst"] == 80.0
    assert result["median"] == 95.0


def test_sigma_interval_of_many_samples():
    # For n samples the 95% interval of sigma is about sigma (1 -/+ 1.96 / sqrt(2 (n - 1))).
    data = np.random.default_rng(1).normal(0, 1, 2001)
    result = datasheet.spread(data, "magnitude")
    half = 1.96 / np.sqrt(2 * 2000)
    assert result["sigma_low"] / result["sigma"] == pytest.approx(1 - half, abs=2e-3)
    assert result["sigma_high"] / result["sigma"] == pytest.approx(1 + half, abs=2e-3)


@pytest.mark.parametrize("values, worst", [([1.0], "least"), ([1.0, np.nan], "least"), ([1.0, 2.0], "greatest")])
def test_a_bad_spread_fails(values, worst):
    with pytest.raises(DatasheetError):
        datasheet.spread(values, worst)


@pytest.mark.parametrize("values", [{"tt": 0.5, "ss_cold": 0.3, "ff_hot": 0.4},
                                    {"ff_hot": 0.4, "ss_cold": 0.3, "tt": 0.5}])
def test_least_corner_in_either_order(values):
    assert datasheet.least(values) == ("ss_cold", 0.3)


@pytest.mark.parametrize("values", [{"tt": -42.0, "ss_hot": 43.7, "ff_hot": -43.8},
                                    {"ff_hot": -43.8, "tt": -42.0, "ss_hot": 43.7}])
def test_largest_corner_keeps_its_sign_in_either_order(values):
    assert datasheet.largest(values) == ("ff_hot", -43.8)


def test_least_and_largest_of_nothing_fail():
    with pytest.raises(DatasheetError):
        datasheet.least({})
    with pytest.raises(DatasheetError):
        datasheet.largest({})


def test_offset_room_and_input_range():
    assert datasheet.offset_room(0.5, 40.0) == pytest.approx(1.0)
    assert datasheet.offset_room(0.3, 40.0) == pytest.approx(-1.0)
    assert datasheet.offset_room(0.5, 46.0206) == pytest.approx(0.5, rel=1e-5)
    assert datasheet.input_range(0.5, 40.0) == pytest.approx(5.0)
    assert datasheet.input_range(0.083, 20.0) == pytest.approx(8.3)


def test_harmonic_levels_of_a_known_record():
    time = np.linspace(0, 10e-3, 20001)
    phase = 2 * np.pi * 100 * time
    signal = 0.4 * np.sin(phase) + 0.4e-3 * np.sin(2 * phase) + 4e-3 * np.cos(3 * phase)
    levels, thd_db, fundamental = datasheet.harmonic_levels(time, signal, 100.0, 1, 5)
    assert fundamental == pytest.approx(0.4, rel=1e-6)
    assert levels[:2] == pytest.approx([-60.0, -40.0], abs=0.01)
    assert np.all(levels[2:] < -100)
    assert thd_db == pytest.approx(10 * np.log10(1e-4 + 1e-6), abs=0.01)


def test_harmonic_levels_of_a_short_record_fail():
    time = np.linspace(0, 5e-3, 1001)
    with pytest.raises(DatasheetError, match="shorter than"):
        datasheet.harmonic_levels(time, np.sin(2 * np.pi * 100 * time), 100.0, 1)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_of_an_exponential_step(sign):
    time = np.linspace(0, 1e-3, 100001)
    tau = 10e-6
    signal = np.where(time < 100e-6, 0.0, sign * 0.3 * (1 - np.exp(-(time - 100e-6) / tau)))
    settled = datasheet.settle_band(time, signal, 100e-6, 1e-3, 195e-6)
    assert settled == pytest.approx(tau * np.log(0.3 / 195e-6), rel=1e-3)


# TABLES

def test_area_table():
    figures = {"gm_in.area_um2": 150.0, "gm_fb.area_um2": 100.0, "rt_stage.area_um2": 200.0,
               "cmfb.area_um2": 50.0, "pga_core.area_um2": 1000.0}
    table, core, blocks = datasheet.area_table({"figures": figures})
    assert (core, blocks) == (1000.0, 500.0)
    assert "| gm_in | 150 | 15.0% |" in table
    assert "| rt_stage | 200 | 20.0% |" in table
    assert table.splitlines()[-1] == "| pga_core | 1,000 | 100% |"
    del figures["cmfb.area_um2"]
    with pytest.raises(DatasheetError, match="no area of cmfb"):
        datasheet.area_table({"figures": figures})


def test_noise_table_lumps_the_rest():
    devices = [("xrt.xloadp", 2.0), ("xin.xinp", 4.0), ("xfb.xmainn", 1.0), ("xcm.xtailp", 2.0)]
    table, shares, total = datasheet.noise_table(devices, rows=2)
    lines = table.splitlines()
    assert total == pytest.approx(5.0)
    assert lines[2] == "| gm_in | XINP | 4 | 64.0% |"
    assert lines[3] == "| rt_stage | XLOADP | 2 | 16.0% |"
    assert lines[4] == f"| | the other 2 devices | {np.sqrt(5.0):.4g} | 20.0% |"
    assert lines[5] == "| | all devices | 5 | 100% |"


def test_mismatch_table():
    offset = datasheet.spread([0.5, -2.0, 1.0], "magnitude")
    cmrr = datasheet.spread([95.0, 80.0, 120.0], "least")
    table = datasheet.mismatch_table(offset, cmrr, 0.44, 1, 0, ("sigma at most 2", "every sample at least 70"))
    assert "| Worst sample | -2 | 80 |" in table
    assert "| Samples that printed none | 1 | 0 |" in table
    assert "| Model's sigma estimate | 0.44 |  |" in table


def test_conditions_table(tmp_path):
    table = datasheet.conditions_table(datasheet.board(write(tmp_path / "environment.inc", BOARD), RAMP_DECK,
                                                       CHOP_DECK), [3.0, 3.6], [-40, 125])
    assert "| Supply, VDD | 3.0 to 3.6 V |" in table
    assert "| Temperature | -40 to 125 C |" in table
    assert "2 pF behind a 1 kohm switch, tracking 25 us of every 50 us" in table
    assert "175 ohm at each input" in table
    assert "CLK at 200 kHz with 50% high" in table and "into 0.5 pF with 20 ns edges" in table


def signoff_fixture():
    limits = {"corners": [{"name": corner} for corner in CORNERS], "benches": [], "rows": [
        {"name": "gain_top", "figure": "gain.top_db", "min": 38, "unit": "dB", "about": "Gain",
         "origin": "specification"},
        {"name": "thd_top_stretch", "figure": "thd.thd_db", "max": -60, "unit": "dB", "about": "THD",
         "stretch": True, "origin": "specification"},
        {"name": "cmrr", "figure": "cmrr.cmrr_db", "min": 70, "unit": "dB", "about": "CMRR", "samples": 2,
         "origin": "specification"},
        {"name": "model_min_step", "figure": "model.model_min_step_db", "min": 0.1, "unit": "dB", "about": "Step",
         "origin": "design target"},
    ]}
    values = {
        "gain_top": {"corners": {"tt": 41.0, "ss_cold": 42.0, "ss_hot": 39.8}, "samples": {}, "statistic": {}},
        "thd_top_stretch": {"corners": {"tt": -69.9, "ss_cold": -66.6, "ss_hot": -71.4}, "samples": {},
                            "statistic": {}},
        "cmrr": {"corners": {}, "samples": {"tt": [92.0, 91.5]}, "statistic": {}},
        "model_min_step": {"corners": {"tt": 0.26, "ss_cold": 0.258, "ss_hot": 0.262}, "samples": {},
                           "statistic": {}},
    }
    report = dict(spec_notes("gain_bias: simulated from the SPICE netlist, with no layout extracted"), verdict="PASS")
    empty = {"configuration": {"corners": [], "rows": [], "benches": []}, "values": {}, "report": {"verdict": "PASS"}}
    return {"pga": {"configuration": limits, "values": values, "report": report}, "pga_core": empty, "blocks": empty}


def test_characteristics_table():
    lines = datasheet.characteristics_table(signoff_fixture(), CORNERS).splitlines()
    assert lines[0] == "| Row | Parameter | Limit | Unit | tt | ss_cold | ss_hot | From |"
    assert lines[2] == "| gain_top | Gain | at least 38 | dB | 41 | 42 | 39.8 | extracted core |"
    assert lines[3].startswith("| thd_top_stretch (stretch) | THD | at most -60 |")
    assert lines[4] == ("| cmrr | CMRR | every sample at least 70 | dB | 91.5 |  |  | "
                        "extracted core, worst of 2 samples at tt |")
    assert lines[5] == "| model_min_step | Step (design target) | at least 0.1 | dB | 0.26 | 0.258 | 0.262 | model |"


def test_verdicts_in_words():
    assert datasheet.verdict_text(signoff_fixture()) == (
        "In that run `signoff run` gave PASS for signoff/pga.toml, PASS for signoff/pga_core.toml and PASS for "
        "signoff/blocks.toml.")


def test_model_table():
    signoff = signoff_fixture()
    values = signoff["pga"]["values"]
    values["gain_monotonic"] = {"corners": {corner: 0.25 for corner in CORNERS}}
    values["noise_top"] = {"corners": {corner: 20.0 for corner in CORNERS}}
    values["thd_top"] = {"corners": {"tt": -69.9, "ss_cold": -66.6, "ss_hot": -71.4}}
    law = 20 * np.log10(3 / (34 - np.arange(32)))
    printed = {"model_min_step_db": 0.26, "model_law_error_db": 0.33, "model_vn_1k_nv": 18.6,
               "model_noise_lf_nv_rms": 1763.0, "model_noise_lf_uvpp": 11.63, "model_offset_sigma_mv": 0.44,
               "model_thd_db": -69.7, "model_bw_khz": 38.0}
    model = {corner: {"figures": printed, "codes": {"transistor_db": law + 41 + np.where(np.arange(32) == 0, 0.4, 0),
                                                    "law_db": law}} for corner in CORNERS}
    characterisation = {"noise": {corner: {"vn_band_nv": 1700.0, "vn_band_pp_uv": 11.2} for corner in CORNERS},
                        "response": {corner: {"f3db_code31_khz": 36.7} for corner in CORNERS}}
    sweep = {"samples": 300, "sigma": 0.458}
    lines = datasheet.model_table(signoff, model, characterisation, "folder", sweep, CORNERS).splitlines()
    assert "| Smallest gain step | dB | model | 0.26 | 0.26 | 0.26 |" in lines
    assert "|  | dB | extracted core, model bench's gain run | 0.4 | 0.4 | 0.4 |" in lines
    assert "|  | mV | extracted core, 300 samples at tt | 0.458 |  |  |" in lines
    assert "|  | kHz | extracted core, char_response | 36.7 | 36.7 | 36.7 |" in lines
    del characterisation["response"]["ss_hot"]["f3db_code31_khz"]
    with pytest.raises(DatasheetError, match="no figure f3db_code31_khz"):
        datasheet.model_table(signoff, model, characterisation, "folder", sweep, CORNERS)


# PLOTS

def test_plots_are_drawn_under_the_size_limit(tmp_path):
    codes = {"code": np.arange(32), "model_db": np.linspace(20, 41, 32), "transistor_db": np.linspace(20, 41, 32),
             "error_db": np.linspace(-0.03, 0.01, 32)}
    datasheet.plot_gain_code(codes, tmp_path / "gain_code.png")
    frequency = np.geomspace(10, 1e7, 301)
    gains = [gain - 10 * np.log10(1 + (frequency / 36e3) ** 2) for gain in (20.0, 25.0, 41.0)]
    datasheet.plot_response(frequency, gains, tmp_path / "response.png")
    datasheet.plot_thd(np.array([-110.0, -70.0, -np.inf, -96.0]), tmp_path / "thd_spectrum.png")
    time = np.linspace(0, 1.5e-3, 1501)
    reference = np.minimum(time / 100e-6, 1) * 1.65
    datasheet.plot_startup(time, reference + 1e-3, reference - 1e-3, reference, 82e-6, tmp_path / "startup.png")
    for name in datasheet.OWN_PLOTS:
        size = (tmp_path / name).stat().st_size
        assert 0 < size < datasheet.PLOT_BYTES


def test_an_oversized_plot_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "PLOT_BYTES", 100)
    with pytest.raises(DatasheetError, match="over 100"):
        datasheet.plot_thd(np.array([-110.0, -70.0]), tmp_path / "thd_spectrum.png")


# MISSING RUNS

def write_samples(folder, bench, figure, values):
    for index, value in enumerate(values, 1):
        text = "Circuit\n" if value is None else f"{figure} = {value}\n"
        write(folder / "spec" / bench / f"tt_sample_{index}" / "run.log", text)


def test_mismatch_spreads(tmp_path):
    write_samples(tmp_path, "offset", "vos_mv", [0.5, None, -1.0, 0.2])
    write_samples(tmp_path, "cmrr", "cmrr_db", [95.0, 90.0])
    spreads, failed = datasheet.mismatch_spreads(tmp_path)
    assert spreads["offset"]["worst"] == -1.0 and spreads["offset"]["samples"] == 3
    assert spreads["cmrr"]["worst"] == 90.0
    assert failed == {"offset": 1, "cmrr": 0}


def test_a_missing_mismatch_sweep_fails(tmp_path):
    with pytest.raises(DatasheetError, match="run make mismatch"):
        datasheet.mismatch_spreads(tmp_path)
    write_samples(tmp_path, "offset", "vos_mv", [None, None])
    with pytest.raises(DatasheetError, match="no sample at tt printed vos_mv"):
        datasheet.mismatch_spreads(tmp_path)


def test_a_missing_characterisation_run_fails(tmp_path):
    for run, bench in datasheet.CHARACTERISATION.items():
        if run != "adc_kick":
            write(tmp_path / run / "spec" / bench / "tt" / "post.log", "x = 1\n")
    with pytest.raises(DatasheetError, match="run make characterise \\(bench char_adc_kick\\)"):
        datasheet.characterisation_data(tmp_path, ["tt"])
    write(tmp_path / "adc_kick" / "spec" / "char_adc_kick" / "tt" / "post.log", "kick_dip_mv = -42\n")
    data = datasheet.characterisation_data(tmp_path, ["tt"])
    assert data["adc_kick"]["tt"] == {"kick_dip_mv": -42.0}
    with pytest.raises(DatasheetError, match="no such run folder"):
        datasheet.characterisation_data(tmp_path, ["tt", "ss_hot"])


def test_a_model_run_without_a_figure_fails(tmp_path):
    run = tmp_path / "pga" / "spec" / "model" / "tt"
    write(run / "command.log", "model_min_step_db = 0.26\n")
    write(run / "model_codes.csv", "code,tail_ua,model_db,transistor_db,error_db,law_db\n0,3.5,20.3,20.3,0,20.0\n")
    write(run / "model_devices.csv", "device,input_nv_1k\nxin.xinp,10\n")
    with pytest.raises(DatasheetError, match="no figure model_law_error_db"):
        datasheet.model_data(tmp_path, ["tt"])


def test_the_generator_fails_without_a_signoff_run(tmp_path, capsys):
    status = datasheet.main(["--run", "a test", "--signoff", str(tmp_path / "none"),
                             "--output", str(tmp_path / "datasheet.md")])
    assert status == 1
    assert "the sign-off run is missing" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


def test_the_generator_needs_a_run_name(tmp_path):
    with pytest.raises(SystemExit):
        datasheet.main(["--output", str(tmp_path / "datasheet.md")])
