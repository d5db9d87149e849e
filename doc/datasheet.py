import argparse
import csv
import json
import os
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy import stats  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))
import sweeps  # noqa: E402
from measure import step, thd  # noqa: E402
from measure.adc_kick import BITS, FULL_SCALE, LSB  # noqa: E402
from measure.response import CODES as RESPONSE_CODES  # noqa: E402
from measure.response import read_response  # noqa: E402
from measure import waves  # noqa: E402
from measure.waves import MeasurementError, read_columns  # noqa: E402
from model.bench import bank_base  # noqa: E402
from model.runs import RunError  # noqa: E402

CONFIGURATIONS = ["pga", "pga_core", "blocks"]
BLOCKS = ["gm_in", "gm_fb", "rt_stage", "cmfb"]
DEVICE_BLOCKS = {"xin": "gm_in", "xfb": "gm_fb", "xrt": "rt_stage", "xcm": "cmfb", "xbias": "gain_bias"}
# Benches of signoff/pga.toml that hold one block alone, not the whole amplifier, and what they simulate.
BLOCK_BENCHES = {"chop_clock_block": "clock schematic"}
FULL_SCALE_PEAK = 0.4  # differential output, V
TOP_CODE = 31
NOISE_CORNER = "ss_hot"
NOISE_ROWS = 12
SAMPLE_RUN = "mismatch_tt"
PLOT_BYTES = 60_000
OWN_PLOTS = ["gain_code.png", "response.png", "thd_spectrum.png", "startup.png"]
CHARACTERISATION_PLOTS = ["noise_spectrum.png", "gain_temperature.png"]
CHARACTERISE_CONFIGURATION = ROOT / "sweeps" / "characterise.toml"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# characterisation run: bench
CHARACTERISATION = {
    "range": "char_range",
    "code_step": "char_code_step",
    "noise": "char_noise",
    "response": "char_response",
    "adc_kick": "char_adc_kick",
    "iref": "char_iref",
}


class DatasheetError(Exception):
    pass


# INPUT READERS

def spice_number(text):
    """A SPICE value with an optional scale suffix, such as 10p, 1meg or 100u."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise DatasheetError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def deck_parameters(path):
    """The .param values of a bench deck by name, as text."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = [line[len(".param"):] for line in path.read_text().splitlines() if line.lower().startswith(".param")]
    return dict(re.findall(r"(\w+)\s*=\s*(\S+)", " ".join(lines)))


def deck_number(parameters, name, where):
    """A deck's .param value as a number."""
    if name not in parameters:
        raise DatasheetError(f"{where}: {name} is not a parameter of the deck")
    return spice_number(parameters[name])


def deck_value(text, parameters, where):
    """A board value as a number, or the deck parameter that it names in braces."""
    match = re.fullmatch(r"\{(\w+)\}", text.strip())
    return deck_number(parameters, match[1], where) if match else spice_number(text)


def board(path, ramp_deck, chop_deck):
    """Sources, loads, the ADC clock and the mode pins of the benches' board around the pins, with the
    supply ramp of ramp_deck's parameters and the chopping clock of chop_deck's."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    text = path.read_text()
    values = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) >= 4 and parts[0][0].upper() in "RCIV" and not line.startswith("*"):
            value = parts[4] if parts[3].lower() == "dc" else parts[3]
            values[parts[0].lower()] = value
    pulse = re.search(r"^Vadc\s.*?pulse\((.*)\)\s*$", text, re.M | re.I)
    switch = re.search(r"^\.param\s+adc_switch_ohm\s*=\s*(\S+)", text, re.M | re.I)
    ramp = re.search(r"^Vdd\s.*?pwl\(\s*\S+\s+\S+\s+(\S+)", text, re.M | re.I)
    edge = re.search(r"^Vclk\s.*?pulse\(\s*\S+\s+\S+\s+\{[^}]*\}\s+(\S+)", text, re.M | re.I)
    names = ["cloadp", "cadcp", "rocm", "rbr1", "iref", "rref", "rg0", "rchop", "rclk", "cclk"]
    absent = [name for name in names if name not in values]
    if absent or not pulse or not switch or not ramp or not edge:
        raise DatasheetError(f"{path}: no {', '.join(absent) or 'ADC clock, ADC switch, supply ramp or CLK'} found")
    clock = pulse[1].split()
    if len(clock) != 7:
        raise DatasheetError(f"{path}: the ADC clock pulse has {len(clock)} values, not 7")
    return {
        "load_f": spice_number(values["cloadp"]),
        "adc_f": spice_number(values["cadcp"]),
        "switch_ohm": spice_number(switch[1]),
        "adc_track_s": spice_number(clock[2]),
        "adc_period_s": spice_number(clock[6]),
        "vocm_ohm": spice_number(values["rocm"]),
        "arm_ohm": spice_number(values["rbr1"]),
        "iref_a": spice_number(values["iref"]),
        "iref_shunt_ohm": spice_number(values["rref"]),
        "code_ohm": spice_number(values["rg0"]),
        "ramp_s": deck_value(ramp[1], ramp_deck, path),
        "chop_ohm": spice_number(values["rchop"]),
        "clk_ohm": spice_number(values["rclk"]),
        "clk_pin_f": spice_number(values["cclk"]),
        "clk_edge_s": spice_number(edge[1]),
        "clk_hz": deck_number(chop_deck, "clk_freq", path),
        "clk_duty": deck_number(chop_deck, "clk_duty", path),
    }


def load_configuration(path, base=ROOT):
    """Corners and [[spec]] rows of a sign-off configuration. Rows of an included limits file are
    the specification's, and the configuration's own rows are design targets."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such configuration")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    corners, rows = [], []
    if "include" in data:
        included = load_configuration(Path(base, data["include"]), base)
        corners, rows = included["corners"], [dict(row, origin="specification") for row in included["rows"]]
    corners = corners + [corner for corner in data.get("corner", []) if corner["name"] not in
                         [known["name"] for known in corners]]
    rows += [dict(row, origin=row.get("origin", "design target")) for row in data.get("spec", [])]
    return {"corners": corners, "rows": rows, "benches": data.get("bench", [])}


def read_values(path):
    """A sign-off run's values.csv by row: plain figures by corner, mismatch samples by corner, and
    sample statistics by corner with signoff's own wording."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; the sign-off run is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        rows = list(reader)
        header = reader.fieldnames or []
    if header[:3] != ["row", "where", "value"]:
        raise DatasheetError(f"{path}: the columns are {', '.join(header) or 'none'}, not row, where, value, ...")
    entries = {}
    for row in rows:
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}: the value of {row['row']} at {row['where']} is not a number") from None
        entry = entries.setdefault(row["row"], {"corners": {}, "samples": {}, "statistic": {}, "unit": row.get("unit")})
        where = row["where"] or ""
        corner = where.split()[0].rstrip(",") if where.split() else ""
        if not corner:
            raise DatasheetError(f"{path}: a row of {row['row']} names no corner")
        if "sigma" in where:
            entry["statistic"][corner] = (value, where.split(", ", 1)[1])
        elif "sample" in where:
            entry["samples"].setdefault(corner, []).append(value)
        else:
            entry["corners"][corner] = value
    return entries


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; the sign-off run is missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if "verdict" not in report or "figures" not in report:
        raise DatasheetError(f"{path}: no verdict or figures")
    return report


def printed_figures(folder):
    """Figures that a run printed as 'name = number' in its ngspice, post-script or command log."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such run folder")
    return waves.printed_figures(folder)


def figure(figures, name, where):
    value = figures.get(name)
    if value is None or not np.isfinite(value):
        raise DatasheetError(f"{where}: no figure {name} was printed")
    return value


def read_table(path, columns, text_columns=()):
    """Columns of a CSV file as arrays of numbers, or as lists for the text columns."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        rows = list(reader)
        header = reader.fieldnames or []
    absent = [column for column in columns if column not in header]
    if absent:
        raise DatasheetError(f"{path}: no column {', '.join(absent)}")
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    table = {}
    for column in columns:
        if column in text_columns:
            table[column] = [row[column] for row in rows]
            continue
        try:
            table[column] = np.array([float(row[column]) for row in rows])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}: a value in column {column} is not a number") from None
        if not np.all(np.isfinite(table[column])):
            raise DatasheetError(f"{path}: column {column} holds a value that is not finite")
    return table


def readme_parts(path):
    """The block diagram and the pin table of the README."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    text = path.read_text()
    diagram = next((block for block in re.findall(r"^```\n(.*?)^```", text, re.M | re.S) if "gm_in" in block), None)
    pins = re.search(r"^\| Pin \|.*?\n(?:\|.*\n)+", text, re.M)
    if diagram is None or pins is None:
        raise DatasheetError(f"{path}: no block diagram or no pin table")
    return "```\n" + diagram + "```", pins[0].strip()


def post_option(benches, bench, option, default=None):
    """An option of a bench's post script as text, or the default when the script does not give it."""
    for entry in benches:
        if entry.get("name") == bench:
            match = re.search(rf"--{option}[ =](\S+)", entry.get("post", ""))
            if match:
                return match[1]
            if default is None:
                raise DatasheetError(f"the post script of bench {bench} gives no --{option}")
            return default
    raise DatasheetError(f"no bench {bench} in the configuration")


def split_ratio(path):
    """M of gm_fb's M:1 split, as the schematic sets it."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    match = re.search(r"^\.param\b.*?\bm_split=(\d+)", path.read_text(), re.M)
    if not match:
        raise DatasheetError(f"{path}: no m_split parameter")
    return int(match[1])


def thd_periods(benches):
    """Periods that the thd bench's post script analyses, two when it gives none as measure.thd does."""
    return int(post_option(benches, "thd", "periods", "2"))


def code_changes(benches):
    """(start, end) of each gain change of the code-step run, each ending at the next or at the stop time."""
    try:
        changes = [float(text) for text in post_option(benches, "char_code_step", "changes").split(",")]
        stop = float(post_option(benches, "char_code_step", "stop"))
    except ValueError:
        raise DatasheetError("the code-step run's change or stop times are not numbers") from None
    ends = changes[1:] + [stop]
    if any(end <= start for start, end in zip(changes, ends)):
        raise DatasheetError("the code-step run's changes do not rise to its stop time")
    return list(zip(changes, ends))


# FIGURES AND STATISTICS

def number(value, digits=4):
    return f"{value:.{digits}g}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    elif high is not None:
        text = f"at most {number(high)}"
    else:
        raise DatasheetError(f"row {row['name']} has no limit")
    if row.get("samples") and row.get("statistic"):
        return f"{row['statistic']} {text}"
    if row.get("samples"):
        return f"every sample {text}"
    return text


def worst_sample(values, row):
    """The sample nearest the limit's wrong side: the least for a lower limit, else the greatest."""
    if not values:
        raise DatasheetError(f"row {row['name']} has no samples")
    return min(values) if row.get("min") is not None and row.get("max") is None else max(values)


def row_cells(row, entry, corners):
    """Each corner's figure of a row, and the note of a mismatch row."""
    if entry is None:
        raise DatasheetError(f"row {row['name']} has no figure in the sign-off run")
    cells, sampled = {}, {}
    for corner in corners:
        if corner in entry["statistic"]:
            cells[corner], text = entry["statistic"][corner]
            sampled.setdefault(text, []).append(corner)
        elif corner in entry["samples"]:
            values = entry["samples"][corner]
            cells[corner] = worst_sample(values, row)
            sampled.setdefault(f"worst of {len(values)} samples", []).append(corner)
        elif corner in entry["corners"]:
            cells[corner] = entry["corners"][corner]
    notes = [f"{text} at {'each corner' if len(places) > 1 and places == corners else words(places)}"
             for text, places in sampled.items()]
    if row.get("samples"):
        if not cells:
            raise DatasheetError(f"row {row['name']} has no mismatch figure at any corner")
    else:
        missing = [corner for corner in row.get("corners", corners) if corner not in cells]
        if missing:
            raise DatasheetError(f"row {row['name']} has no figure at {', '.join(missing)}")
    return cells, notes


def core_source(report):
    """How the whole-amplifier rows saw the core: its extraction unless signoff ran pga_core's schematic."""
    try:
        notes = report["checks"]["spec"]["notes"]
    except (KeyError, TypeError):
        raise DatasheetError("the report of signoff/pga.toml has no notes of its spec check") from None
    for note in notes:
        match = re.match(r"([\w, ]+): simulated from the SPICE netlist", note)
        if match and "pga_core" in [name.strip() for name in match[1].split(",")]:
            return "schematic core"
    return "extracted core"


def source(configuration, row, core):
    if configuration == "pga_core":
        return f"extracted cell ({row['cell']})"
    if configuration == "blocks":
        return "schematic"
    bench, _, name = row["figure"].partition(".")
    if bench in BLOCK_BENCHES:
        return BLOCK_BENCHES[bench]
    if bench == "model":
        return "model" if name.startswith("model_") else f"model against {core}"
    return core


def law_error(gain_db, law_db):
    """Largest distance of a gain curve from the code law in dB, with the law scaled to meet the
    curve at the top code."""
    gain_db, law_db = np.asarray(gain_db, float), np.asarray(law_db, float)
    if gain_db.size < 2 or gain_db.shape != law_db.shape:
        raise DatasheetError("the gain and the law need two or more codes each, one value a code")
    return float(np.max(np.abs((gain_db - gain_db[-1]) - (law_db - law_db[-1]))))


def device_shares(devices):
    """Devices by falling contribution, each with its share of the summed noise power."""
    if not devices:
        raise DatasheetError("no device noise to share out")
    values = np.array([value for _, value in devices], float)
    if np.any(values < 0) or not np.all(np.isfinite(values)) or not np.any(values > 0):
        raise DatasheetError("a device noise density is negative, not a number, or every one is zero")
    total = float(np.sum(values**2))
    ranked = sorted(devices, key=lambda item: -item[1])
    return [(name, value, value**2 / total) for name, value in ranked], float(np.sqrt(total))


def spread(values, worst):
    """Sample statistics of a mismatch figure. worst is "magnitude" for the sample of largest
    magnitude with the 99th percentile of magnitudes, or "least" for the least sample with the
    1st percentile."""
    data = np.asarray(values, float)
    if data.size < 2 or not np.all(np.isfinite(data)):
        raise DatasheetError("a spread needs two or more finite samples")
    sigma = data.std(ddof=1)
    low, high = np.sqrt((data.size - 1) / stats.chi2.ppf([0.975, 0.025], data.size - 1)) * sigma
    result = {"samples": data.size, "mean": data.mean(), "sigma": sigma, "sigma_low": low, "sigma_high": high,
              "median": float(np.median(data))}
    if worst == "magnitude":
        result["worst"] = float(data[np.argmax(np.abs(data))])
        result["tail"] = float(np.percentile(np.abs(data), 99))
    elif worst == "least":
        result["worst"] = float(data.min())
        result["tail"] = float(np.percentile(data, 1))
    else:
        raise DatasheetError(f"unknown kind of worst {worst!r}")
    return result


def least(values):
    """The corner of least value, from a mapping of corner to value."""
    if not values:
        raise DatasheetError("no corner to take the least of")
    corner = min(values, key=values.get)
    return corner, values[corner]


def largest(values):
    """The corner of largest magnitude, with its signed value."""
    if not values:
        raise DatasheetError("no corner to take the largest of")
    corner = max(values, key=lambda name: abs(values[name]))
    return corner, values[corner]


def offset_room(range_v, gain_db, peak=FULL_SCALE_PEAK):
    """Input-referred offset that fits between the full-scale peak and the linear range, in mV.
    Negative when the range is below the peak."""
    return 1e3 * (range_v - peak) / 10 ** (gain_db / 20)


def input_range(range_v, gain_db):
    """A linear output range referred to the input, in mV."""
    return 1e3 * range_v / 10 ** (gain_db / 20)


def harmonic_levels(time, signal, frequency, periods, count=10):
    """Harmonics 2 to count in dB below the fundamental, and the THD in dB."""
    try:
        amplitudes = thd.harmonics(np.asarray(time, float), np.asarray(signal, float), frequency, periods, count)
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None
    if amplitudes[0] <= 0:
        raise DatasheetError("the record has no fundamental")
    with np.errstate(divide="ignore"):
        levels = 20 * np.log10(amplitudes[1:] / amplitudes[0])
    return levels, thd.thd_db(amplitudes), amplitudes[0]


def settle_band(time, signal, start, end, band):
    """Time after a change at start until the signal stays within band of its final value."""
    final = step.final_value(time, signal, start, end)
    return step.settle_after(time, signal, start, end, band, final)


# RUN DATA

def mismatch_spreads(folder):
    """Spread of the offset and CMRR samples at tt, and the number of samples that printed no figure."""
    if not Path(folder, "spec").is_dir():
        raise DatasheetError(f"{folder}: no sweep results; run make mismatch")
    spreads, failed = {}, {}
    for bench, name, worst in [("offset", "vos_mv", "magnitude"), ("cmrr", "cmrr_db", "least")]:
        found, failures = sweeps.sample_values(folder, bench, name)
        if "tt" not in found:
            raise DatasheetError(f"{folder}/spec/{bench}: no sample at tt printed {name}")
        spreads[bench] = spread(found["tt"], worst)
        failed[bench] = len(failures.get("tt", []))
    return spreads, failed


def signoff_data(folder, base=ROOT):
    data = {}
    for name in CONFIGURATIONS:
        data[name] = {
            "configuration": load_configuration(Path(base, "signoff", f"{name}.toml"), base),
            "values": read_values(Path(folder, name, "spec", "values.csv")),
            "report": read_report(Path(folder, name, "report.json")),
        }
    return data


def model_data(folder, corners):
    data = {}
    for corner in corners:
        run = Path(folder, "pga", "spec", "model", corner)
        data[corner] = {
            "figures": printed_figures(run),
            "codes": read_table(run / "model_codes.csv", ["code", "tail_ua", "model_db", "transistor_db",
                                                           "error_db", "law_db"]),
            "devices": read_table(run / "model_devices.csv", ["device", "input_nv_1k"], ["device"]),
            "run": run,
        }
        for name in ["model_min_step_db", "model_law_error_db", "model_noise_lf_nv_rms", "model_noise_lf_uvpp",
                     "model_offset_sigma_mv", "model_thd_db", "model_bw_khz", "model_vn_1k_nv"]:
            figure(data[corner]["figures"], name, run / "command.log")
    return data


def characterisation_data(folder, corners):
    data = {}
    for run, bench in CHARACTERISATION.items():
        runs = Path(folder, run, "spec", bench)
        if not runs.is_dir():
            raise DatasheetError(f"{runs}: no such run; run make characterise (bench {bench})")
        data[run] = {corner: printed_figures(runs / corner) for corner in corners}
    return data


def characterisation_figures(data, run, name, corners, folder):
    return {corner: figure(data[run][corner], name, Path(folder, run, "spec", CHARACTERISATION[run], corner))
            for corner in corners}


# SECTIONS

def overview(signoff, model, diagram, pins, conditions, split, base):
    values = signoff["pga"]["values"]
    top = values["gain_top"]["corners"]["tt"]
    bottom = model["tt"]["codes"]["transistor_db"][0]
    current = values["supply_current"]["corners"]["tt"]
    limits = signoff["pga"]["configuration"]["corners"]
    supplies = [corner["vdd"] for corner in limits]
    temperatures = [corner["temp"] for corner in limits]
    lines = [
        "baigm is a resistor-free programmable-gain instrumentation amplifier for resistive bridge sensors, "
        "delivered as hard IP on IHP SG13G2 with sg13_hv devices and cap_cmim capacitors only. It runs from "
        f"{min(supplies):.1f} to {max(supplies):.1f} V over {min(temperatures):g} to {max(temperatures):g} C. "
        f"Five gain pins select one of 32 gains, from {bottom:.1f} dB at code 0 to {top:.1f} dB at code 31 at tt, "
        f"and the amplifier draws {current:.0f} uA at code 31. The gain is set by a ratio of transconductances, "
        "and the bandwidth does not move with the code.\n",
        "The amplifier is a fully differential current-feedback loop. gm_in turns the bridge voltage into a current, "
        "rt_stage integrates the difference between that current and the feedback current on its output "
        "capacitance, and gm_fb senses the outputs. gm_fb's pair is degenerated by triode PMOS halves and split "
        f"M:1 (M = {split}), and only the main part returns to the loop, so the gain is (M + 1) Gm_in / Gm_fb and "
        "the bandwidth Gm_fb / ((M + 1) 2 pi C_out). The code sets gm_in's tail current through a bank of "
        f"{base:g} + 31 - code diode units, which gives A(code) = A(31) {base:g} / ({base + 31:g} - code).\n",
        diagram + "\n",
        "## Pins\n",
        pins + "\n",
        "## Operating conditions\n",
        "The whole-amplifier runs on this page use these conditions. The corners are the five of the "
        f"sign-off: {', '.join(corner_text(corner) for corner in limits)}.\n",
        conditions_table(conditions, supplies, temperatures) + "\n",
    ]
    return "\n".join(lines)


def corner_text(corner):
    return f"{corner['name']} ({corner['process']}, {corner['vdd']:.1f} V, {corner['temp']:g} C)"


def conditions_table(conditions, supplies, temperatures):
    period, track = conditions["adc_period_s"] * 1e6, conditions["adc_track_s"] * 1e6
    rows = [
        ("Supply, VDD", f"{min(supplies):.1f} to {max(supplies):.1f} V",
         "Slow corners at the lowest, fast at the highest"),
        ("Temperature", f"{min(temperatures):g} to {max(temperatures):g} C", "Both ends at both process extremes"),
        ("IREF", f"{conditions['iref_a'] * 1e6:g} uA out of the pin to VSS",
         f"{conditions['iref_shunt_ohm'] / 1e6:g} Mohm in parallel"),
        ("VOCM", "VDD/2", f"Through {conditions['vocm_ohm'] / 1e3:g} kohm, gate load only"),
        ("Source", f"Bridge of four {conditions['arm_ohm']:g} ohm arms excited from VDD",
         f"Common mode VDD/2, {conditions['arm_ohm'] / 2:g} ohm at each input"),
        ("Load, each output", f"{conditions['load_f'] * 1e12:g} pF to VSS and an ADC input",
         f"{conditions['adc_f'] * 1e12:g} pF behind a {conditions['switch_ohm'] / 1e3:g} kohm switch, tracking "
         f"{track:g} us of every {period:g} us and reset to VOCM for the rest"),
        ("G4 to G0", "0 or VDD", f"Through {conditions['code_ohm'] / 1e3:g} kohm, 100 ns edges in transient runs"),
        ("CHOP and CLK", "0, and CLK still",
         f"In the rows named chop_, CHOP at VDD and CLK at {conditions['clk_hz'] / 1e3:g} kHz with "
         f"{100 * conditions['clk_duty']:g}% high, unless the row says otherwise. CHOP through "
         f"{conditions['chop_ohm'] / 1e3:g} kohm, CLK through {conditions['clk_ohm'] / 1e3:g} kohm into "
         f"{conditions['clk_pin_f'] * 1e12:g} pF with {conditions['clk_edge_s'] * 1e9:g} ns edges"),
    ]
    lines = ["| Condition | Value | Note |", "|---|---|---|"]
    lines += [f"| {name} | {value} | {note} |" for name, value, note in rows]
    return "\n".join(lines)


def characteristics_table(signoff, corners):
    core = core_source(signoff["pga"]["report"])
    lines = ["| Row | Parameter | Limit | Unit | " + " | ".join(corners) + " | From |",
             "|---|---|---|---|" + "---|" * len(corners) + "---|"]
    for configuration in CONFIGURATIONS:
        data = signoff[configuration]
        for row in data["configuration"]["rows"]:
            cells, notes = row_cells(row, data["values"].get(row["name"]), corners)
            name = row["name"] + (" (stretch)" if row.get("stretch") else "")
            kind = "" if row["origin"] == "specification" else " (design target)"
            where = ", ".join([source(configuration, row, core)] + notes)
            lines.append(f"| {name} | {row['about']}{kind} | {limit_text(row)} | {row['unit']} | "
                         + " | ".join(number(cells[corner]) if corner in cells else "" for corner in corners)
                         + f" | {where} |")
    return "\n".join(lines)


def verdict_text(signoff):
    verdicts = [f"{data['report']['verdict']} for signoff/{name}.toml" for name, data in signoff.items()]
    return f"In that run `signoff run` gave {words(verdicts)}."


def words(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def model_table(signoff, model, characterisation, characterise_folder, sweep, corners):
    core = core_source(signoff["pga"]["report"])
    values = signoff["pga"]["values"]

    def corner_row(getter):
        return [getter(corner) for corner in corners]

    def printed(name):
        return corner_row(lambda corner: model[corner]["figures"][name])

    def measured(run, name):
        found = characterisation_figures(characterisation, run, name, corners, characterise_folder)
        return corner_row(found.get)

    rows = [
        ("Smallest gain step", "dB", "model", printed("model_min_step_db")),
        ("", "dB", f"{core}, gain bench", corner_row(lambda corner: values["gain_monotonic"]["corners"][corner])),
        ("Largest distance from the code law", "dB", "model", printed("model_law_error_db")),
        ("", "dB", f"{core}, model bench's gain run",
         corner_row(lambda corner: law_error(model[corner]["codes"]["transistor_db"],
                                             model[corner]["codes"]["law_db"]))),
        ("Noise at 1 kHz, code 31", "nV/rtHz", "model", printed("model_vn_1k_nv")),
        ("", "nV/rtHz", f"{core}, noise bench", corner_row(lambda corner: values["noise_top"]["corners"][corner])),
        ("Noise, 0.1 to 10 Hz, code 31", "nV rms", "model", printed("model_noise_lf_nv_rms")),
        ("", "nV rms", f"{core}, char_noise", measured("noise", "vn_band_nv")),
        ("Noise, 0.1 to 10 Hz, code 31", "uVpp", "model", printed("model_noise_lf_uvpp")),
        ("", "uVpp", f"{core}, char_noise", measured("noise", "vn_band_pp_uv")),
        ("Offset sigma, code 31", "mV", "model, estimate", printed("model_offset_sigma_mv")),
        ("", "mV", f"{core}, {sweep['samples']} samples at tt", [sweep["sigma"] if corner == "tt" else None
                                                                for corner in corners]),
        ("THD at 0.8 Vpp, code 31", "dB", "model", printed("model_thd_db")),
        ("", "dB", f"{core}, thd bench", corner_row(lambda corner: values["thd_top"]["corners"][corner])),
        ("-3 dB bandwidth, code 31", "kHz", "model", printed("model_bw_khz")),
        ("", "kHz", f"{core}, char_response", measured("response", f"f3db_code{TOP_CODE}_khz")),
    ]
    lines = ["| Figure | Unit | From | " + " | ".join(corners) + " |", "|---|---|---|" + "---|" * len(corners)]
    for name, unit, origin, cells in rows:
        lines.append(f"| {name} | {unit} | {origin} | "
                     + " | ".join("" if value is None else number(value) for value in cells) + " |")
    return "\n".join(lines)


def area_table(report):
    figures = report["figures"]
    names = BLOCKS + ["pga_core"]
    missing = [name for name in names if f"{name}.area_um2" not in figures]
    if missing:
        raise DatasheetError(f"the report of signoff/pga_core.toml has no area of {', '.join(missing)}")
    core = figures["pga_core.area_um2"]
    lines = ["| Cell | Area (um2) | Share of the core |", "|---|---|---|"]
    for name in BLOCKS:
        area = figures[f"{name}.area_um2"]
        lines.append(f"| {name} | {area:,.0f} | {100 * area / core:.1f}% |")
    blocks = sum(figures[f"{name}.area_um2"] for name in BLOCKS)
    lines.append(f"| pga_core | {core:,.0f} | 100% |")
    return "\n".join(lines), core, blocks


def noise_table(devices, rows=NOISE_ROWS):
    shares, total = device_shares(devices)
    lines = ["| Block | Device | Input-referred at 1 kHz (nV/rtHz) | Share of the noise power |", "|---|---|---|---|"]
    for name, value, share in shares[:rows]:
        prefix, _, device = name.partition(".")
        block = DEVICE_BLOCKS.get(prefix, prefix)
        lines.append(f"| {block} | {device.upper()} | {number(value)} | {100 * share:.1f}% |")
    rest = shares[rows:]
    if rest:
        power = sum(share for _, _, share in rest)
        lines.append(f"| | the other {len(rest)} devices | {number(total * np.sqrt(power))} | {100 * power:.1f}% |")
    lines.append(f"| | all devices | {number(total)} | 100% |")
    return "\n".join(lines), shares, total


def mismatch_table(offset, cmrr, model_sigma, offset_failed, cmrr_failed, limits):
    rows = [
        ("Samples with a figure", str(offset["samples"]), str(cmrr["samples"])),
        ("Samples that printed none", str(offset_failed), str(cmrr_failed)),
        ("Mean", number(offset["mean"]), number(cmrr["mean"])),
        ("Sigma", number(offset["sigma"]), number(cmrr["sigma"])),
        ("Sigma, 95% confidence interval", f"{number(offset['sigma_low'], 3)} to {number(offset['sigma_high'], 3)}",
         f"{number(cmrr['sigma_low'], 3)} to {number(cmrr['sigma_high'], 3)}"),
        ("Worst sample", number(offset["worst"]), number(cmrr["worst"])),
        ("99th percentile of magnitude, 1st percentile", number(offset["tail"]), number(cmrr["tail"])),
        ("Median", number(offset["median"]), number(cmrr["median"])),
        ("Limit", limits[0], limits[1]),
        ("Model's sigma estimate", number(model_sigma), ""),
    ]
    lines = ["| Statistic | Input offset at code 31 (mV) | CMRR at 50 Hz (dB) |", "|---|---|---|"]
    lines += [f"| {name} | {first} | {second} |" for name, first, second in rows]
    return "\n".join(lines)


# PLOTS

def save(figure_handle, path):
    figure_handle.tight_layout()
    figure_handle.savefig(path, dpi=100)
    plt.close(figure_handle)
    size = Path(path).stat().st_size
    if size > PLOT_BYTES:
        raise DatasheetError(f"{path} is {size} bytes, over {PLOT_BYTES}")


def plot_gain_code(codes, path):
    figure_handle, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4), sharex=True,
                                                 gridspec_kw={"height_ratios": [2.2, 1]})
    upper.plot(codes["code"], codes["transistor_db"], "o", markersize=4, label="transistors, extracted core")
    upper.plot(codes["code"], codes["model_db"], "-", label="model")
    upper.set_ylabel("Gain (dB)")
    upper.grid(True, alpha=0.3)
    upper.legend(fontsize=8)
    lower.plot(codes["code"], codes["error_db"], "o-", markersize=3, color="C2")
    lower.axhline(0, color="0.5", linewidth=0.8)
    lower.set_xlabel("Gain code")
    lower.set_ylabel("Model error (dB)")
    lower.grid(True, alpha=0.3)
    save(figure_handle, path)


def plot_response(frequency, gains, path):
    figure_handle, axes = plt.subplots(figsize=(5, 3.2))
    for code, gain in zip(RESPONSE_CODES, gains):
        axes.semilogx(frequency, gain, label=f"code {code}")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Differential gain (dB)")
    axes.set_ylim(min(gain.min() for gain in gains) - 2, max(gain.max() for gain in gains) + 5)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    save(figure_handle, path)


def plot_thd(levels, path):
    figure_handle, axes = plt.subplots(figsize=(5, 3))
    orders = np.arange(2, levels.size + 2)
    floor = np.floor(np.min(levels[np.isfinite(levels)]) / 20) * 20 - 20 if np.any(np.isfinite(levels)) else -200
    shown = np.where(np.isfinite(levels), levels, floor)
    axes.bar(orders, shown - floor, bottom=floor, color="C0")
    axes.set_xticks(orders)
    axes.set_xlabel("Harmonic")
    axes.set_ylabel("Level (dBc)")
    axes.set_ylim(floor, 0)
    axes.grid(True, axis="y", alpha=0.3)
    save(figure_handle, path)


def plot_startup(time, positive, negative, reference, settled, path):
    end = min(time[-1], max(3 * settled, 300e-6))
    shown = time <= end
    figure_handle, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4), sharex=True,
                                                 gridspec_kw={"height_ratios": [2, 1]})
    microseconds = time[shown] * 1e6
    upper.plot(microseconds, 2 * reference[shown], label="VDD, as 2 V(VOCM)")
    upper.plot(microseconds, reference[shown], "--", label="V(VOCM)")
    upper.plot(microseconds, (positive[shown] + negative[shown]) / 2, label="output common mode")
    upper.set_ylabel("Voltage (V)")
    upper.grid(True, alpha=0.3)
    upper.legend(fontsize=8)
    lower.plot(microseconds, 1e3 * (positive[shown] - negative[shown]), color="C3")
    lower.set_ylabel("OUTP - OUTN (mV)")
    lower.set_xlabel("Time (us)")
    lower.grid(True, alpha=0.3)
    for axes in (upper, lower):
        axes.axvline(settled * 1e6, color="0.4", linestyle=":", linewidth=1)
    save(figure_handle, path)


# DOCUMENT

def document(options):
    signoff = signoff_data(options.signoff)
    corners = [corner["name"] for corner in signoff["pga"]["configuration"]["corners"]]
    model = model_data(options.signoff, corners)
    characterisation = characterisation_data(options.characterise, corners)
    conditions = board(ROOT / "benches" / "environment.inc", deck_parameters(ROOT / "benches" / "powerup.sp"),
                       deck_parameters(ROOT / "benches" / "chop_function.sp"))
    diagram, pins = readme_parts(ROOT / "README.md")
    split = split_ratio(ROOT / "circuits" / "gm_fb.spice")
    try:
        base = bank_base(ROOT / "circuits" / "gain_bias.spice")
    except RunError as error:
        raise DatasheetError(str(error)) from None
    plots, output = Path(options.plots), Path(options.output)
    link = os.path.relpath(plots, output.parent)
    picture = Path(options.picture)
    for name in CHARACTERISATION_PLOTS:
        if not Path(plots, name).is_file():
            raise DatasheetError(f"{plots / name}: no such plot; run make characterise")
    if not picture.is_file():
        raise DatasheetError(f"{picture}: no such picture; run make picture")
    for corner in corners:
        spectrum = Path(options.characterise, "model", "spec", "model", corner, "model_noise.csv")
        if not spectrum.is_file():
            raise DatasheetError(f"{spectrum}: no such file, so the noise plot has no model curve; "
                                 "run make characterise")
    values = signoff["pga"]["values"]
    run = options.run
    pga_run = Path(options.signoff, "pga", "spec")
    core = core_source(signoff["pga"]["report"])

    sample_folder = Path(options.sweeps, SAMPLE_RUN)
    spreads, failed = mismatch_spreads(sample_folder)

    text = ["# baigm programmable-gain instrumentation amplifier\n",
            f"This page is generated by `make datasheet` (doc/datasheet.py) from {run} in {options.signoff}, "
            f"from {options.characterise_run} in {options.characterise} and from {options.sweeps_run} in "
            f"{options.sweeps}. Changes belong in the generator.\n",
            overview(signoff, model, diagram, pins, conditions, split, base)]

    # ELECTRICAL CHARACTERISTICS
    if core == "extracted core":
        core_bullet = (f"- {core}: the whole amplifier with the drawn core (gm_in, gm_fb, rt_stage, cmfb and the "
                       "straps between them) from its extraction with parallel fingers merged, and gain_bias, the "
                       "input and feedback choppers, the clock and the ripple loop as schematics with estimated wire "
                       "loads, on the board of the operating conditions.\n")
    else:
        core_bullet = (f"- {core}: the whole amplifier with every block from its schematic, because the run did not "
                       "simulate the core's extraction, on the board of the operating conditions.\n")
    text += [
        "## Electrical characteristics\n",
        f"The table holds every row of the three sign-off configurations, from {run}. {verdict_text(signoff)} "
        "Rows without a mark are the specification's and their limits are binding. Rows marked as design "
        "targets are the project's own, and stretch rows gate nothing.\n",
        "The From column says what was simulated, always with ngspice:\n",
        core_bullet + "- extracted cell: one drawn cell from Magic's extraction, alone on a bench with ideal bias.\n"
        "- clock schematic: the chopping clock's schematic alone, with the loads of its phase lines.\n"
        "- schematic: one block's schematic. These rows read device internals, which an extraction renumbers.\n"
        "- model: the numpy model, whose parameters come from block runs of the schematics at the same corner.\n",
        "Mismatch rows ran fixed-seed samples. Their figure is signoff's sigma, or the worst sample, and the From "
        "column gives the sample count and the corners.\n",
        characteristics_table(signoff, corners) + "\n",
        "### The model's own figures\n",
        "The model also gives figures that the transistor benches cannot reach in the sign-off's time. Each is "
        "shown beside the transistor figure that it can be compared with. The model's figures are from the model "
        f"bench of {run} ({pga_run}/model/CORNER/command.log), the 0.1 to 10 Hz noise and the bandwidth at code 31 "
        f"of the transistors from {options.characterise_run}, and the sampled offset sigma from the "
        f"{spreads['offset']['samples']} samples of {options.sweeps_run}. The law is "
        f"A(31) {base:g} / ({base + 31:g} - code), met at code 31. Peak-to-peak noise is 6.6 times the rms.\n",
        model_table(signoff, model, characterisation, options.characterise, spreads["offset"], corners) + "\n",
    ]

    # TYPICAL CURVES
    plots.mkdir(parents=True, exist_ok=True)
    for name in OWN_PLOTS:
        Path(plots, name).unlink(missing_ok=True)
    codes = model["tt"]["codes"]
    plot_gain_code(codes, plots / "gain_code.png")
    response_file = Path(options.characterise, "response", "spec", CHARACTERISATION["response"], "tt", "response.txt")
    try:
        frequency, gains = read_response(response_file)
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None
    plot_response(frequency, gains, plots / "response.png")
    thd_file = pga_run / "thd" / "tt" / "thd_wave.txt"
    try:
        time, (difference,) = read_columns(thd_file, 1)
        levels, thd_value, fundamental = harmonic_levels(time, difference, 100.0,
                                                         thd_periods(signoff["pga"]["configuration"]["benches"]))
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None
    printed_thd = values["thd_top"]["corners"]["tt"]
    if abs(thd_value - printed_thd) > 0.05:
        raise DatasheetError(f"{thd_file}: the harmonics give {thd_value:.3f} dB, the run printed {printed_thd:.3f} dB")
    plot_thd(levels, plots / "thd_spectrum.png")
    powerup_file = pga_run / "powerup" / "tt" / "powerup_wave.txt"
    try:
        time, (positive, negative, reference) = read_columns(powerup_file, 3)
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None
    settled = values["powerup"]["corners"]["tt"] * 1e-6
    plot_startup(time, positive, negative, reference, settled, plots / "startup.png")
    top_harmonic = int(np.nanargmax(levels)) + 2
    periods = thd_periods(signoff["pga"]["configuration"]["benches"])
    period_text = "the last period" if periods == 1 else f"the last {periods} periods"
    code_run = f"{pga_run}/model/tt"
    text += [
        "## Typical curves\n",
        "### Gain against code\n",
        f"![Gain against code at tt, model and transistors]({link}/gain_code.png)\n",
        f"Gain at tt, {core} and model, from the model bench of {run} ({code_run}/model_codes.csv). The "
        f"transistors' gain is the bench's own .ac run of the whole amplifier, and the lower panel is the model "
        f"less the transistors, at most {number(np.max(np.abs(codes['error_db'])), 3)} dB.\n",
        "### Frequency response\n",
        f"![Frequency response at codes 0, 15 and 31]({link}/response.png)\n",
        f"Differential gain at tt, {core}, from the char_response run of {options.characterise_run} "
        f"({response_file}). Each output carries its load and the ADC capacitor in track. The -3 dB frequency is "
        + words(f"{number(characterisation['response']['tt'][f'f3db_code{code}_khz'])} kHz at code {code}"
                for code in RESPONSE_CODES) + ".\n",
        "### Input noise\n",
        f"![Input noise spectrum at code 31]({link}/noise_spectrum.png)\n",
        f"Input-referred noise density at code 31 at the five corners, {core} (solid) and model (dashed), drawn by "
        f"the characterisation from the char_noise and model runs of {options.characterise_run}. The shaded band "
        "is 0.1 to 10 Hz.\n",
        "### Distortion\n",
        f"![Harmonics at 0.8 Vpp and code 31]({link}/thd_spectrum.png)\n",
        f"Harmonics 2 to {levels.size + 1} of a 100 Hz output of {2 * fundamental:.3g} Vpp at code 31 and tt, "
        f"{core}, from the thd record of {run} ({thd_file}), analysed over {period_text} as the bench analyses it. "
        "The largest "
        f"is harmonic {top_harmonic} at {levels[top_harmonic - 2]:.1f} dBc, and the THD is {thd_value:.1f} dB.\n",
        "### Start-up\n",
        f"![Start-up at tt]({link}/startup.png)\n",
        f"Supply and reference ramp from zero in {conditions['ramp_s'] * 1e6:g} us at tt with no bridge signal, "
        f"{core}, from the powerup "
        f"record of {run} ({powerup_file}). The record holds no VDD, so VDD is drawn as twice V(VOCM), which the "
        f"board ramps with VDD and feeds through {conditions['vocm_ohm'] / 1e3:g} kohm into gate loads. The dotted "
        "line is the settling time of "
        f"{settled * 1e6:.1f} us, after which the output common mode stays within 20 mV of V(VOCM) and the "
        "difference within 50 mV of zero."
        + (" The outputs reach these bands before the ramp ends and follow V(VOCM) from then on."
           if settled < conditions["ramp_s"] else "") + "\n",
        "### Gain over temperature\n",
        f"![Gain change over temperature]({link}/gain_temperature.png)\n",
        f"Gain change from 27 C at codes 0 and 31, typical process and 3.3 V, {core}, drawn by the characterisation "
        f"from the char_gain_temperature run of {options.characterise_run}.\n",
    ]

    # LAYOUT
    areas, core_area, block_area = area_table(signoff["pga_core"]["report"])
    text += [
        "## Layout\n",
        f"![pga_core]({os.path.relpath(picture, output.parent)})\n",
        "The core cell pga_core holds gm_in, gm_fb, rt_stage and cmfb side by side, with a channel of Metal4 "
        "tracks above them that joins their pads. gain_bias, the input and feedback choppers, the clock and the "
        "ripple loop are not drawn. Areas are signoff's figures in the "
        f"report of signoff/pga_core.toml from {run}, each cell's bounding box with its ThickGateOx margin. The "
        f"blocks take {100 * block_area / core_area:.0f}% of the core, and the channel and the space above the "
        "shorter blocks take the rest.\n",
        areas + "\n",
    ]

    # NOISE CONTRIBUTIONS
    devices = model[NOISE_CORNER]["devices"]
    table, shares, total = noise_table(list(zip(devices["device"], devices["input_nv_1k"])))
    blocks = {}
    for name, _, share in shares:
        block = DEVICE_BLOCKS.get(name.partition(".")[0], name.partition(".")[0])
        blocks[block] = blocks.get(block, 0.0) + share
    ranked = sorted(blocks.items(), key=lambda item: -item[1])
    text += [
        "## Noise contributions\n",
        f"Each device's input-referred noise density at 1 kHz at {NOISE_CORNER}, the corner of the highest noise, "
        f"code 31. These are the model's block runs on the schematics, from the model bench of {run} "
        f"({pga_run}/model/{NOISE_CORNER}/model_devices.csv). Each block's .noise densities are referred to the "
        "input through Gm_in, and the shares are of the summed power of all devices.\n",
        table + "\n",
        f"The devices sum to {number(total)} nV/rtHz, against the model's "
        f"{number(model[NOISE_CORNER]['figures']['model_vn_1k_nv'])} "
        f"and the {number(values['noise_top']['corners'][NOISE_CORNER])} nV/rtHz of the {core} (noise_top), which "
        f"also holds the bridge's own noise. By block, {ranked[0][0]} gives {100 * ranked[0][1]:.1f}% of the power, "
        + words(f"{block} {100 * share:.1f}%" for block, share in ranked[1:3]) + ".\n",
    ]

    # OFFSET AND CMRR
    rows = {row["name"]: row for row in signoff["pga"]["configuration"]["rows"]}
    offset, cmrr = spreads["offset"], spreads["cmrr"]
    text += [
        "## Offset and CMRR spread\n",
        f"{offset['samples']} fixed-seed mismatch samples at tt, {core}, from {options.sweeps_run} "
        f"({sample_folder}). Sigma is the sample standard deviation, with its 95% interval from the chi-square "
        "distribution. The worst offset is the sample of largest magnitude and the worst CMRR the least. The "
        f"model's estimate is computed from the kit's mismatch coefficients and each device's transconductance "
        f"in its block runs (model bench of {run}, tt).\n",
        mismatch_table(offset, cmrr, model["tt"]["figures"]["model_offset_sigma_mv"], failed["offset"],
                       failed["cmrr"], (limit_text(rows["offset_sigma"]), limit_text(rows["cmrr"]))) + "\n",
    ]

    text.append(application_notes(options, signoff, characterisation, conditions, spreads, corners, core))
    return "\n".join(text)


def application_notes(options, signoff, characterisation, conditions, spreads, corners, core):
    folder = options.characterise
    tt_vdd = next(corner["vdd"] for corner in signoff["pga"]["configuration"]["corners"] if corner["name"] == "tt")
    arm = conditions["arm_ohm"]

    # BRIDGE AND RANGE
    gain31 = characterisation_figures(characterisation, "response", f"response_code{TOP_CODE}_db", corners, folder)
    gain0 = characterisation_figures(characterisation, "response", "response_code0_db", corners, folder)
    range31 = characterisation_figures(characterisation, "range", f"range_code{TOP_CODE}_v", corners, folder)
    range0 = characterisation_figures(characterisation, "range", "range_code0_v", corners, folder)
    room = {corner: offset_room(range31[corner], gain31[corner]) for corner in corners}
    room_corner, room_least = least(room)
    full_input = 1e3 * FULL_SCALE_PEAK / 10 ** (gain31["tt"] / 20)
    three_sigma = 3 * spreads["offset"]["sigma"]
    short = [corner for corner in corners if room[corner] < three_sigma]
    range_lines = ["| Corner | Code 31, output (V) | Code 31, input (mV) | Offset room at code 31 (mV) | "
                   "Code 0, output (V) | Code 0, input (mV) |", "|---|---|---|---|---|---|"]
    for corner in corners:
        range_lines.append(f"| {corner} | {number(range31[corner])} | "
                           f"{number(input_range(range31[corner], gain31[corner]))} | "
                           f"{number(room[corner], 3)} | {number(range0[corner])} | "
                           f"{number(input_range(range0[corner], gain0[corner]))} |")
    range0_corner, range0_least = least(range0)
    inputs0 = {corner: input_range(range0[corner], gain0[corner]) for corner in corners}
    below = [corner for corner in corners if range0[corner] < FULL_SCALE_PEAK]

    # ADC KICK
    kick = characterisation["adc_kick"]
    names = ["kick_dip_mv", "kick_error_pct", "kick_error_lsb"]
    for name in names:
        characterisation_figures(characterisation, "adc_kick", name, corners, folder)
    error_corner, error_worst = largest({corner: kick[corner]["kick_error_lsb"] for corner in corners})
    dip_corner, dip_worst = largest({corner: kick[corner]["kick_dip_mv"] for corner in corners})
    kick_lines = ["| Corner | Dip (mV) | Error at the sample (%) | Error at the sample (LSB) |", "|---|---|---|---|"]
    for corner in corners:
        kick_lines.append(f"| {corner} | " + " | ".join(number(kick[corner][name]) for name in names) + " |")

    # REFERENCE CURRENT
    iref_figures = {name: characterisation_figures(characterisation, "iref", name, corners, folder)
                    for name in [f"iref_gain_code{TOP_CODE}_{percent}pct_db" for percent in (90, 100, 110)]
                    + [f"iref_bw_code{TOP_CODE}_{percent}pct_khz" for percent in (90, 100, 110)]}
    nominal = iref_figures[f"iref_gain_code{TOP_CODE}_100pct_db"]
    iref_gain_low = {corner: iref_figures[f"iref_gain_code{TOP_CODE}_90pct_db"][corner] - nominal[corner] for corner in corners}
    iref_gain_high = {corner: iref_figures[f"iref_gain_code{TOP_CODE}_110pct_db"][corner] - nominal[corner] for corner in corners}
    iref_gain_corner, iref_gain_worst = largest({**{f"{corner}, 10% low": value for corner, value in iref_gain_low.items()},
                                                 **{f"{corner}, 10% high": value for corner, value in iref_gain_high.items()}})
    bandwidth_nominal = iref_figures[f"iref_bw_code{TOP_CODE}_100pct_khz"]
    iref_bw_low = {corner: 100 * (iref_figures[f"iref_bw_code{TOP_CODE}_90pct_khz"][corner] / bandwidth_nominal[corner] - 1)
                   for corner in corners}
    iref_bw_high = {corner: 100 * (iref_figures[f"iref_bw_code{TOP_CODE}_110pct_khz"][corner] / bandwidth_nominal[corner] - 1)
                    for corner in corners}

    # CODE CHANGE
    steps = characterisation["code_step"]
    for name in ["settle_up_us", "settle_down_us", "cm_up_mv", "cm_down_mv"]:
        characterisation_figures(characterisation, "code_step", name, corners, folder)
    settle = {corner: max(steps[corner]["settle_up_us"], steps[corner]["settle_down_us"]) for corner in corners}
    excursion = {corner: largest({"up": steps[corner]["cm_up_mv"], "down": steps[corner]["cm_down_mv"]})[1]
                 for corner in corners}
    fine = {}
    changes = code_changes(load_configuration(options.characterise_configuration)["benches"])
    for corner in corners:
        path = Path(folder, "code_step", "spec", CHARACTERISATION["code_step"], corner, "code_step_wave.txt")
        try:
            time, (positive, negative, _) = read_columns(path, 3)
            fine[corner] = 1e6 * max(settle_band(time, positive - negative, start, end, LSB)
                                     for start, end in changes)
        except MeasurementError as error:
            raise DatasheetError(f"{path}: {error}") from None
    settle_corner, settle_worst = max(settle.items(), key=lambda item: item[1])
    fine_corner, fine_worst = max(fine.items(), key=lambda item: item[1])
    excursion_corner, excursion_worst = largest(excursion)
    period = conditions["adc_period_s"] * 1e6
    step_lines = ["| Corner | Settling to 1% of the step (us) | Settling to 1 LSB (us) | CM excursion (mV) |",
                  "|---|---|---|---|"]
    for corner in corners:
        step_lines.append(f"| {corner} | {number(settle[corner])} | {number(fine[corner])} | "
                          f"{number(excursion[corner])} |")
    if fine_worst < period:
        wait = (f"The next sample then comes one ADC period ({period:g} us) later, when the output has settled to "
                "1 LSB at every corner.")
    else:
        wait = (f"Settling to 1 LSB takes longer than one ADC period ({period:g} us) at {fine_corner}, so the first "
                "sample after a change must be discarded.")

    lsb_uv = LSB * 1e6
    bandwidth = characterisation_figures(characterisation, "response", f"f3db_code{TOP_CODE}_khz", corners, folder)
    notes = [
        "## Application notes\n",
        "### Bridge connection\n",
        f"The bridge outputs connect straight to INP and INN. The benches use four {arm:g} ohm arms excited from "
        f"VDD, so the inputs sit at VDD/2 and each sees {arm / 2:g} ohm. The bridge draws "
        f"{1e3 * tt_vdd / arm:.1f} mA at {tt_vdd:g} V from its own excitation, which is not the IP's current.\n",
        f"At code 31 and tt a full-scale output (0.4 V peak) needs {full_input:.2f} mV of bridge signal. A bridge "
        "offset is amplified with the signal, so at the top code it uses up output range. The output stays within "
        "1% of its small-signal gain up to the linear range in the table (char_range and char_response runs of "
        f"{options.characterise_run}, {core}), and the offset must fit between that range and the full-scale "
        f"peak. At code 31 that leaves {number(room['tt'], 3)} mV of input offset at tt and {number(room_least, 3)} mV "
        f"at {room_corner}. The amplifier's own offset takes from the same room, {three_sigma:.2f} mV at three "
        f"sigma ({spreads['offset']['samples']} samples at tt), which alone exceeds it at {len(short)} of "
        f"{len(corners)} corners. A lower code helps little, because the range referred to the input only grows "
        f"to {number(input_range(range0['tt'], gain0['tt']), 3)} mV at code 0 (tt). A full-scale signal at code 31 "
        "on top of a larger total offset therefore reaches the compressed part of the transfer.\n",
        "\n".join(range_lines) + "\n",
        "### Driving a sampling ADC\n",
        f"The outputs drive a sampling ADC directly. Every time its {conditions['adc_f'] * 1e12:g} pF capacitor "
        f"reconnects through {conditions['switch_ohm'] / 1e3:g} kohm from a reset to VOCM, it takes charge from the "
        f"output, which then settles with the closed loop's bandwidth ({number(bandwidth['tt'])} kHz at tt). The "
        f"char_adc_kick run of {options.characterise_run} ({core}) held 0.4 V of differential output at code 31 "
        f"and clocked the ADC at {period:g} us with {conditions['adc_track_s'] * 1e6:g} us of track. The output "
        f"dips by up to {abs(dip_worst):.0f} mV ({dip_corner}), and at the end of the track phase the sample "
        f"{'falls short of' if error_worst < 0 else 'exceeds'} the settled output by at most "
        f"{abs(error_worst):.2f} LSB of a {BITS}-bit converter with "
        f"{FULL_SCALE:g} V differential full scale ({lsb_uv:.0f} uV), at {error_corner}. A shorter track phase or a "
        "larger sampling capacitor leaves a larger error, and neither was simulated.\n",
        "\n".join(kick_lines) + "\n",
        "### VOCM and IREF\n",
        "VOCM sets the output common mode, and through a PMOS follower it also sets the gates of gm_fb's triode "
        f"halves. It drives gates only and draws no DC current. Every run here drove it from VDD/2 through "
        f"{conditions['vocm_ohm'] / 1e3:g} kohm, and the ADC's reset returned to that source, not to the pin. "
        "With no DC current the source impedance sets no DC error, but a higher impedance than that was not "
        "simulated.\n",
        f"IREF is {conditions['iref_a'] * 1e6:g} uA drawn out of the pin. The code sets gm_in's tail current as a "
        "fixed ratio of IREF, and gm_fb's triode halves take their gate voltage from a replica diode that IREF "
        "also feeds. Gm_in therefore follows IREF, while Gm_fb grows more slowly, so the gain moves with an IREF "
        "error, and the bandwidth, Gm_fb / ((M + 1) 2 pi C_out), moves with it. The bandwidth is "
        f"{number(min(bandwidth.values()))} to {number(max(bandwidth.values()))} kHz over the corners at "
        f"{conditions['iref_a'] * 1e6:g} uA. The char_iref run of {options.characterise_run} ({core}) set IREF "
        f"10% low and high. At code 31 the gain moved by {iref_gain_low['tt']:+.2f} and {iref_gain_high['tt']:+.2f} dB "
        f"at tt and by up to {abs(iref_gain_worst):.2f} dB at {iref_gain_corner}, and the bandwidth by "
        f"{iref_bw_low['tt']:+.1f}% and {iref_bw_high['tt']:+.1f}% at tt. Scaled linearly, an IREF source of 1% "
        f"accuracy holds the gain to about {abs(iref_gain_worst) / 10:.2f} dB.\n",
        "### Changing the gain code\n",
        f"The char_code_step run of {options.characterise_run} ({core}) switched all five bits from code 0 to 31 "
        "and back under a DC bridge input, with the ADC in track. The differential output settled to 1% of its "
        f"step in {number(settle['tt'])} us at tt and {number(settle_worst)} us at {settle_corner}, and to 1 LSB "
        f"({lsb_uv:.0f} uV) in {number(fine['tt'])} us at tt and {number(fine_worst)} us at {fine_corner} (settling "
        "to 1 LSB computed here from the run's records). On the way the output common mode left VOCM by up to "
        f"{abs(excursion_worst):.0f} mV at {excursion_corner}. We therefore change the code right after a sample. "
        f"{wait}\n",
        "\n".join(step_lines) + "\n",
        "### Linear range at low codes\n",
        f"At code 0 the output leaves the 1% band at {number(range0['tt'])} V at tt and {number(range0_least)} V at "
        f"{range0_corner}, "
        + (f"below the {FULL_SCALE_PEAK:g} V peak of full scale at {len(below)} of {len(corners)} corners. "
           if below else f"above the {FULL_SCALE_PEAK:g} V peak of full scale at every corner. ")
        + f"Referred to the input the limit is {number(input_range(range0['tt'], gain0['tt']), 3)} mV at code 0 "
        f"against {number(input_range(range31['tt'], gain31['tt']), 3)} mV at code 31 (tt), so at the low codes the "
        "input stage, not the output, sets the range. A full-scale output is therefore linear to 1% at code 31 but "
        f"not at code 0, and at code 0 the input must stay within {number(min(inputs0.values()), 2)} mV at every corner. The "
        "range of the codes in between was not simulated.\n",
    ]
    return "\n".join(notes)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Datasheet of the amplifier from its sign-off, characterisation "
                                                 "and mismatch runs")
    parser.add_argument("--signoff", default="build/signoff", help="folder of the sign-off run")
    parser.add_argument("--characterise", default="build/characterise", help="folder of make characterise")
    parser.add_argument("--sweeps", default="build/sweeps", help="folder of make mismatch")
    parser.add_argument("--run", required=True, help="the sign-off run, in words")
    parser.add_argument("--characterise-run", default="the last make characterise",
                        help="the characterisation runs, in words")
    parser.add_argument("--sweeps-run", default="the last make mismatch", help="the mismatch sweep, in words")
    parser.add_argument("--characterise-configuration", default=str(CHARACTERISE_CONFIGURATION),
                        help="the configuration of make characterise")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("--picture", default="doc/pga_core.png")
    parser.add_argument("--output", default="doc/datasheet.md")
    options = parser.parse_args(arguments)
    try:
        text = document(options)
    except (DatasheetError, MeasurementError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
