import argparse
import csv
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.adc_kick import LSB  # noqa: E402
from measure.band_noise import density_at  # noqa: E402
from measure.drift import gain_drift  # noqa: E402
from measure.noise import integrated_rms  # noqa: E402
from measure.response import CODES as RESPONSE_CODES  # noqa: E402
from measure.waves import MeasurementError, printed_figures, read_columns  # noqa: E402

CONFIG = "sweeps/characterise.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
TEMPERATURE_CORNERS = ["tt_minus40", "tt_minus15", "tt_0", "tt", "tt_50", "tt_75", "tt_100", "tt_125"]
SAMPLES = 30
FULL_SCALE_PEAK = 0.4  # differential output, V
PLOTS = ["gain_temperature.png", "noise_spectrum.png"]
MODEL_COLUMNS = ["frequency_hz", "input_nv", "gm_in_nv", "gm_fb_nv", "rt_stage_nv"]
IREF_CODES = [0, 31]
IREF_PERCENTS = [90, 100, 110]
MODEL_BAND_AGREEMENT = 0.01  # the model's printed band noise against the integral of its own spectrum
CHOP_CLOCKS_KHZ = [200, 400, 600, 800]
CHOP_SAMPLES = 2

# RUNS
# run folder: (bench, corners, samples, figures that every corner or sample must print)
RUNS = {
    "gain_temperature": ("char_gain_temperature", TEMPERATURE_CORNERS, 0, ["gain_code0_db", "gain_code31_db"]),
    "range": ("char_range", CORNERS, 0, [f"range_code{code}_{side}" for code in (31, 0) for side in ("high_v", "low_v", "v")]),
    "psrr": ("char_psrr", ["tt"], SAMPLES, ["psrr_code0_50hz_db", "psrr_code0_1khz_db", "psrr_code31_50hz_db",
                                            "psrr_code31_1khz_db", "psrr_db"]),
    "code_step": ("char_code_step", CORNERS, 0, ["step_up_v", "settle_up_us", "cm_up_mv", "step_down_v",
                                                 "settle_down_us", "cm_down_mv"]),
    "overload": ("char_overload", CORNERS, 0, ["overload_mv", "overload_out_v", "recovery_us"]),
    "noise": ("char_noise", CORNERS, 0, ["vn_1hz_nv", "vn_1k_nv", "vn_band_nv", "vn_band_pp_uv"]),
    "response": ("char_response", CORNERS, 0, [f"{name}_code{code}_{unit}" for code in RESPONSE_CODES
                                               for name, unit in (("response", "db"), ("f3db", "khz"), ("peaking", "db"))]),
    "adc_kick": ("char_adc_kick", CORNERS, 0, ["kick_input_mv", "kick_output_v", "kick_dip_mv", "kick_error_pct",
                                               "kick_error_lsb"]),
    "model": ("model", CORNERS, 0, ["model_noise_lf_nv_rms", "model_noise_lf_uvpp", "model_bw_khz"]),
    "iref": ("char_iref", CORNERS, 0, [f"iref_{name}_code{code}_{percent}pct_{unit}" for code in IREF_CODES
                                       for percent in IREF_PERCENTS for name, unit in (("gain", "db"), ("bw", "khz"))]),
    "chop_frequency": ("char_chop_frequency", ["tt"], CHOP_SAMPLES, ["chop_khz", "gain_chopped_db", "gain_continuous_db",
                                                                      "gain_shift_db", "ripple_uv", "vos_uv", "bias_p_na",
                                                                      "bias_n_na"]),
}
# run folder: (parameter, values) of the run's --at sweep
SWEPT = {"chop_frequency": ("clk_freq", [f"{khz}k" for khz in CHOP_CLOCKS_KHZ])}
BLOCKS = ["gm_in", "gm_fb", "rt_stage", "cmfb"]

TROUBLE = re.compile(r"\berrors?\b|exited with|no line|time-?out|timed out", re.I)
STOP = re.compile(r"timestep too small|\berror\b|fatal|aborted", re.I)
STOP_TIME = re.compile(r"time\s*=\s*([-+0-9.eE]+)")


def command(run, root, jobs):
    bench, corners, samples, _ = RUNS[run]
    text = f"signoff sim {CONFIG} {bench} --corner {','.join(corners)}"
    if run in SWEPT:
        parameter, values = SWEPT[run]
        text += f" --at {parameter}={','.join(values)}"
    text += f" --samples {samples}" if samples else ""
    return text + f" -j {jobs} --out {root}/{run}"


def point_names(run):
    """The folder names that signoff sim gives the corners, swept values and samples of a run."""
    _, corners, samples, _ = RUNS[run]
    parameter, values = SWEPT.get(run, (None, [None]))
    names = []
    for corner in corners:
        for value in values:
            name = corner if value is None else f"{corner}_{parameter}_{value}"
            names += [f"{name}_sample_{index}" for index in range(1, samples + 1)] if samples else [name]
    return names


def collect(root, run):
    """Figures of each corner or sample of a run, and the figures that each one lacks."""
    bench, _, _, expected = RUNS[run]
    names = point_names(run)
    results, missing = {}, {}
    for name in names:
        figures = printed_figures(Path(root, run, "spec", bench, name))
        results[name] = figures
        absent = [figure for figure in expected if not np.isfinite(figures.get(figure, np.nan))]
        if absent:
            missing[name] = absent
    return results, missing


def run_status(root, run):
    """Exit status of signoff sim, the netlist of the core that it reports, and its trouble lines."""
    status_file, printout = Path(root, f"{run}.status"), Path(root, f"{run}.txt")
    status = status_file.read_text().strip() if status_file.is_file() else None
    text = printout.read_text(errors="replace") if printout.is_file() else ""
    match = re.search(r"Schematic of ([^;]*);", text)
    schematics = [name.strip() for name in match[1].split(",")] if match else []
    if match is None:
        netlist = "unknown, no printout"
    elif "pga_core" in schematics:
        netlist = "schematic core"
    elif any(block in schematics for block in BLOCKS):
        netlist = "schematic blocks, extracted core"
    else:
        netlist = "extracted core"
    trouble = [line.strip() for line in text.splitlines() if TROUBLE.search(line)]
    return status, netlist, trouble


def stop_reason(folder):
    """Why a run printed no figures: the time and line at which ngspice stopped, from its log."""
    log = Path(folder, "run.log")
    if not log.is_file():
        return "not run, no run.log"
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if STOP.search(line)]
    if not lines:
        return "no figures and no error in run.log"
    time = STOP_TIME.search(lines[0])
    try:
        return f"stopped at {1e6 * float(time[1]):.2f} us, {lines[0]}" if time else lines[0]
    except ValueError:
        return lines[0]


def worst_sample(values):
    """The sample of least value, from a mapping of sample name to value."""
    if not values:
        raise MeasurementError("no sample printed the figure")
    name = min(values, key=values.get)
    return name, values[name]


def temperature_of(root, run, bench, corner):
    deck = Path(root, run, "spec", bench, corner, "run.sp")
    match = re.search(r"^\.temp\s+(\S+)", deck.read_text(), re.M) if deck.is_file() else None
    return float(match[1]) if match else None


def model_spectrum(root, corner):
    """The model's input-referred noise density in V/rtHz over frequency, from model_noise.csv in
    the model run's folder of the corner."""
    path = Path(root, "model", "spec", RUNS["model"][0], corner, "model_noise.csv")
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        rows = list(reader)
        header = reader.fieldnames or []
    if header[:len(MODEL_COLUMNS)] != MODEL_COLUMNS:
        raise MeasurementError(f"{path}: the columns are {', '.join(header) or 'none'}, not {', '.join(MODEL_COLUMNS)}")
    try:
        frequency = np.array([float(row["frequency_hz"]) for row in rows])
        density = np.array([float(row["input_nv"]) for row in rows]) * 1e-9
    except (TypeError, ValueError):
        raise MeasurementError(f"{path}: a frequency or density is not a number") from None
    if frequency.size < 2 or not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasurementError(f"{path}: needs two or more rows of numbers")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise MeasurementError(f"{path}: the frequency must rise from above zero and every density be positive")
    return frequency, density


def model_noise(root, corner, model_figures):
    """The model's band noise as printed by its run, and its density at 1 Hz and 1 kHz from its
    spectrum, under the quantity names of noise_band.csv. The printed band figure must agree with
    the integral of the spectrum."""
    frequency, density = model_spectrum(root, corner)
    printed = model_figures.get("model_noise_lf_nv_rms")
    if printed is None or not np.isfinite(printed):
        raise MeasurementError(f"the model run printed no model_noise_lf_nv_rms at {corner}")
    integral = integrated_rms(frequency, density, 0.1, 10.0) * 1e9
    if abs(integral / printed - 1) > MODEL_BAND_AGREEMENT:
        raise MeasurementError(f"the model printed {printed:.4g} nV rms at {corner}, but its spectrum "
                               f"integrates to {integral:.4g} nV rms")
    return {
        "rms_nv": printed,
        "pp_uv": model_figures.get("model_noise_lf_uvpp"),
        "density_1hz_nv": density_at(frequency, density, 1.0) * 1e9,
        "density_1khz_nv": density_at(frequency, density, 1e3) * 1e9,
    }


def difference_percent(model, transistors):
    """The model's figure above the transistors' in percent of the latter."""
    if model is None or transistors is None or not (np.isfinite(model) and np.isfinite(transistors)) or transistors == 0:
        return None
    return 100 * (model / transistors - 1)


def number(value, digits=4):
    return f"{value:.{digits}g}" if value is not None and np.isfinite(value) else "missing"


def cell(figures, name, digits=4):
    return number(figures.get(name), digits)


# SECTIONS

def gain_temperature_section(root, plots, problems):
    run = "gain_temperature"
    bench = RUNS[run][0]
    results, _ = collect(root, run)
    rows = []
    for corner in TEMPERATURE_CORNERS:
        temperature = temperature_of(root, run, bench, corner)
        rows.append((corner, temperature, results[corner].get("gain_code0_db"), results[corner].get("gain_code31_db")))
    lines = ["| Corner | Temperature (C) | Gain, code 0 (dB) | Gain, code 31 (dB) |", "|---|---|---|---|"]
    for corner, temperature, low, high in rows:
        lines.append(f"| {corner} | {number(temperature)} | {number(low, 5)} | {number(high, 5)} |")
    drifts = {}
    for code, index in ((0, 2), (31, 3)):
        usable = [(row[1], row[index]) for row in rows if row[1] is not None and row[index] is not None]
        try:
            drifts[code] = gain_drift([point[0] for point in usable], [point[1] for point in usable])
            span = max(point[1] for point in usable) - min(point[1] for point in usable)
            lines.append(f"| drift, code {code} | fit over {len(usable)} temperatures | "
                         f"{drifts[code]:+.4f} %/C | {span:.3f} dB from least to greatest |")
        except MeasurementError as error:
            problems.append(f"gain drift at code {code} not computed: {error}")
            lines.append(f"| drift, code {code} | not computed | {error} | |")
    text = ["## Gain over temperature\n",
            "The gain at 100 Hz was simulated at codes 0 and 31 at typical process and 3.3 V, with the ADC input "
            "held in track. The drift is the slope of a straight line fitted to the gain in dB over the whole "
            "range, given in percent of gain per degree.\n", "\n".join(lines) + "\n"]
    if plots is not None and len(drifts) == 2:
        text.append(plot_gain_temperature(rows, *plots, problems))
    elif plots is not None:
        problems.append("the gain drift is incomplete, so the gain plot was not drawn")
    return "\n".join(text)


def range_section(root, problems):
    results, _ = collect(root, "range")
    lines = ["| Corner | Code 31, high (V) | Code 31, low (V) | Code 31, smaller (V) | Code 0, high (V) | "
             "Code 0, low (V) | Code 0, smaller (V) |", "|---|---|---|---|---|---|---|"]
    short = {0: [], 31: []}
    for corner in CORNERS:
        figures = results[corner]
        lines.append(f"| {corner} | " + " | ".join(cell(figures, f"range_code{code}_{side}")
                                                for code in (31, 0) for side in ("high_v", "low_v", "v")) + " |")
        for code in (0, 31):
            value = figures.get(f"range_code{code}_v")
            if value is not None and value < FULL_SCALE_PEAK:
                short[code].append(corner)
    text = ["## Linear output range\n",
            "The differential input was swept at DC through zero to well past saturation, in 800 steps, at codes "
            "0 and 31. The range is the differential output at which the incremental gain first differs by 1% "
            "from its value at zero input, on each side, and the smaller of the two magnitudes.\n",
            "\n".join(lines) + "\n"]
    for code in (31, 0):
        if short[code]:
            text.append(f"At code {code} the smaller range is below the {FULL_SCALE_PEAK} V peak of the 0.8 Vpp "
                        f"full-scale output at {len(short[code])} of {len(CORNERS)} corners "
                        f"({', '.join(short[code])}).\n")
    return "\n".join(text)


def psrr_section(root, problems):
    results, _ = collect(root, "psrr")
    lines = ["| Figure | Samples with a figure | Worst (dB) | Worst sample | Median (dB) |", "|---|---|---|---|---|"]
    for figure in RUNS["psrr"][3]:
        values = {name: figures[figure] for name, figures in results.items() if figure in figures}
        try:
            name, worst = worst_sample(values)
            lines.append(f"| {figure} | {len(values)} of {len(results)} | {worst:.4g} | {name} | "
                         f"{np.median(list(values.values())):.4g} |")
        except MeasurementError as error:
            lines.append(f"| {figure} | 0 of {len(results)} | missing | | |")
            problems.append(f"psrr {figure}: {error}")
    return "\n".join([
        "## Supply rejection\n",
        f"An AC source on the amplifier's VDD pin alone was simulated at 50 Hz and 1 kHz at codes 0 and 31, over "
        f"{SAMPLES} fixed-seed mismatch samples at tt. The bridge excitation, VOCM and the gain bits keep sources "
        "of their own. The rejection is referred to the input, the differential gain over the differential "
        "output per volt on VDD. psrr_db is the least of the four in each sample.\n",
        "\n".join(lines) + "\n"])


def code_step_section(root, problems):
    results, _ = collect(root, "code_step")
    names = ["step_up_v", "settle_up_us", "cm_up_mv", "step_down_v", "settle_down_us", "cm_down_mv"]
    lines = ["| Corner | Step, 0 to 31 (V) | Settling (us) | CM excursion (mV) | Step, 31 to 0 (V) | Settling (us) | "
             "CM excursion (mV) |", "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        lines.append(f"| {corner} | " + " | ".join(cell(results[corner], name) for name in names) + " |")
    return "\n".join([
        "## Gain change\n",
        "All five gain bits were switched from code 0 to 31 at 20 us and back at 520 us, with 100 ns edges "
        "through 1 kohm, under a DC bridge input of 3 mV and with the ADC input held in track. Settling is the "
        "time from the change until the differential output stays within 1% of its step. The common-mode "
        "excursion is the largest deviation of the output common mode from V(VOCM) between one change and "
        "the next.\n",
        "\n".join(lines) + "\n"])


def overload_section(root, problems):
    results, _ = collect(root, "overload")
    lines = ["| Corner | Input (mV) | Output in overload (V) | Recovery (us) |", "|---|---|---|---|"]
    for corner in CORNERS:
        figures = results[corner]
        lines.append(f"| {corner} | " + " | ".join(cell(figures, name) for name in RUNS["overload"][3]) + " |")
    return "\n".join([
        "## Overload recovery\n",
        "At code 31 a DC differential input of ten times the peak that gives 0.8 Vpp out (taken from the gain at "
        "100 Hz) was held from 20 us to 520 us and then removed, with the ADC input held in track. Recovery is "
        "the time from the removal until the differential output stays within 8 mV (1% of full scale) of its "
        "final value.\n",
        "\n".join(lines) + "\n"])


def noise_section(root, plots, problems):
    run = "noise"
    bench = RUNS[run][0]
    results, _ = collect(root, run)
    models, _ = collect(root, "model")
    lines = ["| Corner | 1 Hz (nV/rtHz) | 1 kHz (nV/rtHz) | 0.1 to 10 Hz (nV rms) | 0.1 to 10 Hz (uV pp) |",
             "|---|---|---|---|---|"]
    comparison = ["| Corner | 0.1 to 10 Hz, transistors (nV rms) | model (nV rms) | model against transistors (%) | "
                  "1 Hz, transistors (nV/rtHz) | model (nV/rtHz) | model against transistors (%) | "
                  "1 kHz, transistors (nV/rtHz) | model (nV/rtHz) | model against transistors (%) |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
    model_spectra = {}
    for corner in CORNERS:
        figures = results[corner]
        lines.append(f"| {corner} | " + " | ".join(cell(figures, name) for name in RUNS[run][3]) + " |")
        try:
            model = model_noise(root, corner, models[corner])
            model_spectra[corner] = model_spectrum(root, corner)
        except MeasurementError as error:
            problems.append(f"model noise at {corner}: {error}")
            model = {}
        else:
            fill_model_column(Path(root, run, "spec", bench, corner, "noise_band.csv"), model)
        pairs = [(figures.get("vn_band_nv"), model.get("rms_nv")), (figures.get("vn_1hz_nv"), model.get("density_1hz_nv")),
                 (figures.get("vn_1k_nv"), model.get("density_1khz_nv"))]
        row = []
        for transistors, modelled in pairs:
            difference = difference_percent(modelled, transistors)
            row += [number(transistors), number(modelled), f"{difference:+.2f}" if difference is not None else "missing"]
        comparison.append(f"| {corner} | " + " | ".join(row) + " |")
    text = ["## Input noise\n",
            "The input-referred noise of the differential output was simulated with .noise at code 31 from 0.1 Hz "
            "to 100 kHz, 20 points a decade, and integrated from 0.1 to 10 Hz. The peak-to-peak figure is 6.6 "
            "times the rms. Each corner's figures are also in noise_band.csv in its run folder, with the model's "
            "beside them.\n",
            "\n".join(lines) + "\n",
            "The model's figures come from the model run at the same corners. Its density is the input-referred sum "
            "of the fitted flicker and thermal noise of gm_in, gm_fb and rt_stage (model_noise.csv in the run "
            "folder), and its band figure is the integral of that density from 0.1 to 10 Hz as the model printed "
            "it. The transistors' figures are those of the table above.\n",
            "\n".join(comparison) + "\n"]
    if plots is not None:
        spectra = {}
        for corner in CORNERS:
            try:
                spectra[corner] = read_columns(Path(root, run, "spec", bench, corner, "noise_spectrum.txt"), 1)
            except MeasurementError as error:
                problems.append(f"noise spectrum at {corner}: {error}")
        if spectra or model_spectra:
            text.append(plot_noise(spectra, model_spectra, *plots, problems))
    return "\n".join(text)


def fill_model_column(path, model):
    if not path.is_file():
        return
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    for row in rows:
        value = model.get(row["quantity"])
        row["model"] = f"{value:.6g}" if value is not None else ""
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["quantity", "unit", "simulated", "model"], lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def response_section(root, problems):
    results, _ = collect(root, "response")
    models, _ = collect(root, "model")
    heads = " | ".join(f"Code {code}, gain (dB) | Code {code}, -3 dB (kHz)" for code in RESPONSE_CODES)
    lines = [f"| Corner | {heads} | Model, code 31, -3 dB (kHz) |", "|---" * (2 * len(RESPONSE_CODES) + 2) + "|"]
    peaking = []
    for corner in CORNERS:
        figures = results[corner]
        cells = [cell(figures, f"{name}_code{code}_{unit}", 5 if name == "response" else 4)
                 for code in RESPONSE_CODES for name, unit in (("response", "db"), ("f3db", "khz"))]
        lines.append(f"| {corner} | " + " | ".join(cells) + f" | {cell(models[corner], 'model_bw_khz')} |")
        peaking += [figures[f"peaking_code{code}_db"] for code in RESPONSE_CODES if f"peaking_code{code}_db" in figures]
    text = ["## Frequency response\n",
            "The differential response was simulated with .ac from 10 Hz to 10 MHz, 50 points a decade, at codes 0, "
            "15 and 31. Each output carries its 10 pF load and the 2 pF ADC capacitor held in track. The gain is "
            "taken at 10 Hz, and the -3 dB frequency is where the gain first falls 3 dB below it, interpolated on a "
            "logarithmic frequency axis. The model's -3 dB frequency at code 31 comes from the model run.\n",
            "\n".join(lines) + "\n"]
    if peaking and max(peaking) > 0:
        text.append(f"The largest rise of a response above its 10 Hz gain is {max(peaking):.3g} dB over the codes "
                    "and corners.\n")
    elif peaking:
        text.append("No response rises above its 10 Hz gain at any code or corner.\n")
    text.append("Each corner's response is in response.txt in its run folder (build/characterise/response/spec/"
                "char_response/CORNER). It has six columns, a frequency in Hz and a gain in dB for code 0, then for "
                "code 15, then for code 31, with the same frequencies in each pair.\n")
    return "\n".join(text)


def iref_section(root, problems):
    results, _ = collect(root, "iref")
    heads = " | ".join(f"Code {code}, gain at {percent}% (dB)" for code in IREF_CODES for percent in (90, 110))
    lines = [f"| Corner | {heads} | Code 31, -3 dB at 90% | Code 31, -3 dB at 110% |", "|---" * 7 + "|"]
    for corner in CORNERS:
        figures = results[corner]
        cells = []
        for code in IREF_CODES:
            for percent in (90, 110):
                try:
                    change = figures[f"iref_gain_code{code}_{percent}pct_db"] - figures[f"iref_gain_code{code}_100pct_db"]
                    cells.append(f"{change:+.3f}")
                except KeyError:
                    cells.append("missing")
        for percent in (90, 110):
            try:
                change = figures[f"iref_bw_code31_{percent}pct_khz"] / figures["iref_bw_code31_100pct_khz"] - 1
                cells.append(f"{100 * change:+.2f}%")
            except KeyError:
                cells.append("missing")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join([
        "## Reference current\n",
        "The IREF sink was set 10% low and 10% high at codes 0 and 31, and the gain at 100 Hz and the -3 dB "
        "frequency were read against their values at 5 uA. Gm_in follows the tail current and so IREF, while "
        "gm_fb's triode halves are biased by a replica diode fed from the same reference, so Gm_fb grows more "
        "slowly than IREF and the gain moves with it. The table gives the change of gain in dB and of the "
        "bandwidth in percent.\n",
        "\n".join(lines) + "\n"])


def adc_kick_section(root, problems):
    results, _ = collect(root, "adc_kick")
    names = ["kick_input_mv", "kick_output_v", "kick_dip_mv", "kick_error_pct", "kick_error_lsb"]
    lines = ["| Corner | Input (mV) | Output (V) | Dip (mV) | Error at the sample (%) | Error at the sample (LSB) |",
             "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        lines.append(f"| {corner} | " + " | ".join(cell(results[corner], name) for name in names) + " |")
    return "\n".join([
        "## ADC sampling kick\n",
        "At code 31 a DC bridge input that gives 0.4 V of differential output (taken from the gain at 100 Hz) was "
        "held while the ADC was clocked for six 50 us periods. Each 2 pF ADC capacitor tracks its output for the "
        "first half of a period through a 1 kohm switch and is reset to VOCM for the second half, so it takes "
        "charge from the output each time it reconnects. The capacitor tracks from the operating point in the "
        "first period, so five kicks are measured, from 50 us on.\n",
        "The dip is the differential output's deviation of largest magnitude from its settled value while the "
        "capacitor tracks. The error is the differential voltage on the ADC capacitors at the end of the track "
        "phase less the settled output, taken 100 ns before the capacitor reconnects, in percent of that output "
        f"and in LSB of a 12-bit ADC with 0.8 V of differential full scale ({LSB * 1e6:.1f} uV). Each table entry "
        "is the worst of the five kicks, with its sign, and a negative error is a sample short of the output.\n",
        "\n".join(lines) + "\n",
        "Each corner's kicks are in adc_kick.csv and its waves in adc_kick_wave.txt, in its run folder "
        "(build/characterise/adc_kick/spec/char_adc_kick/CORNER). The waves file has four columns, time in s and "
        "the differential output in V, then time again and the differential voltage on the ADC capacitors in V. "
        "adc_kick.csv has one row a kick with the columns start_us, reference_v, sampled_v, error_pct, error_lsb "
        "and dip_mv.\n"])


def chop_frequency_section(root, problems):
    run = "chop_frequency"
    bench, _, samples, expected = RUNS[run]
    results, missing = collect(root, run)
    columns = ["gain_chopped_db", "gain_continuous_db", "gain_shift_db", "ripple_uv", "vos_uv", "bias_p_na", "bias_n_na"]
    lines = ["| Chopping (kHz) | CLK (kHz) | Sample | Chopped gain (dB) | Continuous gain (dB) | Gain shift (dB) | "
             "Ripple (uV) | Offset (uV) | INP current (nA) | INN current (nA) |", "|---" * 10 + "|"]
    failures = []
    for clock in CHOP_CLOCKS_KHZ:
        for index in range(1, samples + 1):
            name = f"tt_clk_freq_{clock}k_sample_{index}"
            figures = results[name]
            if len(missing.get(name, [])) == len(expected):
                reason = stop_reason(Path(root, run, "spec", bench, name))
                failures.append(f"- {clock / 2:g} kHz, sample {index}: {reason}")
                problems.append(f"{run} {name}: {reason}")
                cells = ["failed"] * len(columns)
            else:
                cells = [cell(figures, column, 5 if column.endswith("_db") else 4) for column in columns]
                printed = figures.get("chop_khz")
                if printed is not None and abs(printed - clock / 2) > 1e-6 * clock:
                    problems.append(f"{run} {name}: the deck chopped at {printed:g} kHz, not {clock / 2:g} kHz")
            lines.append(f"| {clock / 2:g} | {clock} | {index} | " + " | ".join(cells) + " |")
    text = ["## Chopping frequency\n",
            f"CLK was run at {', '.join(str(clock) for clock in CHOP_CLOCKS_KHZ[:-1])} and {CHOP_CLOCKS_KHZ[-1]} kHz at "
            "50/50, so the amplifier chopped at half that, at code 31 at tt with the ADC input held in track. The "
            "offset comes from mismatch, so every run is one of the first two fixed-seed mismatch samples, and each "
            "sample is the same draw at every frequency. A 10 kHz differential signal of 2 mV peak drives the "
            "bridge. Each run starts from the continuous operating point, CHOP rises at 5 us, and every figure is "
            "taken from 160 to 260 us, which is one signal period and 10 to 40 whole chopping periods. The window "
            "starts 155 us after CHOP rises because the ripple loop of a mismatch sample is still nulling the "
            "ripple 55 us after it.\n",
            "The gain is the ratio of the 10 kHz components of the differential output and input, and the shift is "
            "the chopped gain less that of a continuous run of the same sample over the same window. The offset is "
            "the mean of the differential output and the ripple the peak of its component at the chopping "
            "frequency, both divided by the continuous gain at 10 Hz. The input current of each pin is its mean "
            "over the window, positive out of the pin. The chopper, the clock and the ripple loop are simulated "
            "from their schematics, and the core from its extraction.\n",
            "\n".join(lines) + "\n"]
    if failures:
        text.append("These runs printed no figures.\n\n" + "\n".join(failures) + "\n")
    text.append("The chopped offset bench of the sign-off runs CLK at 45/55 with no signal and takes its figures "
                "from 150 to 350 us. Each run's log is run.log in its folder "
                "(build/characterise/chop_frequency/spec/char_chop_frequency/tt_clk_freq_CLOCK_sample_N).\n")
    return "\n".join(text)


# PLOTS

def plot_gain_temperature(rows, folder, link, problems):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        problems.append(f"matplotlib is missing, so {folder}/gain_temperature.png was not drawn")
        return ""
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    for index, code in ((2, 0), (3, 31)):
        usable = [(row[1], row[index]) for row in rows if row[1] is not None and row[index] is not None]
        temperatures = np.array([point[0] for point in usable])
        gains = np.array([point[1] for point in usable])
        reference = np.interp(27, temperatures, gains)
        axes.plot(temperatures, 100 * (10 ** ((gains - reference) / 20) - 1), "o-", label=f"code {code}")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Gain change from 27 C (%)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    path = Path(folder, "gain_temperature.png")
    figure.savefig(path)
    plt.close(figure)
    return f"![Gain change over temperature]({link}/gain_temperature.png)\n"


def plot_noise(spectra, model_spectra, folder, link, problems):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        from matplotlib.lines import Line2D
    except ImportError:
        problems.append(f"matplotlib is missing, so {folder}/noise_spectrum.png was not drawn")
        return ""
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    handles = []
    for index, corner in enumerate(CORNERS):
        colour = f"C{index}"
        if corner in spectra:
            frequency, (density,) = spectra[corner]
            axes.loglog(frequency, density * 1e9, color=colour, linewidth=4, alpha=0.35)
        if corner in model_spectra:
            frequency, density = model_spectra[corner]
            axes.loglog(frequency, density * 1e9, color=colour, linewidth=1, linestyle="--")
        handles.append(Line2D([], [], color=colour, label=corner))
    handles += [Line2D([], [], color="0.3", linewidth=4, alpha=0.35, label="transistors"),
                Line2D([], [], color="0.3", linewidth=1, linestyle="--", label="model")]
    axes.axvspan(0.1, 10, color="0.9")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input noise (nV/rtHz)")
    axes.grid(True, alpha=0.3)
    axes.legend(handles=handles, fontsize=7)
    figure.tight_layout()
    figure.savefig(Path(folder, "noise_spectrum.png"))
    plt.close(figure)
    return f"![Input noise spectrum at code 31, transistors and model]({link}/noise_spectrum.png)\n"


# RUN TABLE AND PROBLEMS

def runs_section(root, jobs, problems):
    lines = ["| Run | Command | Exit status | Netlist | Figures missing |", "|---|---|---|---|---|"]
    for run in RUNS:
        status, netlist, trouble = run_status(root, run)
        _, missing = collect(root, run)
        if status is None:
            problems.append(f"{run}: not run ({root}/{run}.status is missing)")
        elif status != "0":
            problems.append(f"{run}: signoff sim exited with {status}")
        for line in trouble:
            problems.append(f"{run}: {line}")
        for name, figures in missing.items():
            problems.append(f"{run} {name}: no figure {', '.join(figures)}")
        count = sum(len(figures) for figures in missing.values())
        lines.append(f"| {run} | `{command(run, root, jobs)}` | {status if status is not None else 'not run'} | {netlist} | {count} |")
    return "\n".join(lines)


def elapsed(root):
    start = Path(root, "start")
    try:
        return time.time() - float(start.read_text())
    except (OSError, ValueError):
        return None


def document(root, commit, jobs, plots):
    problems = []
    sections = [
        gain_temperature_section(root, plots, problems),
        range_section(root, problems),
        response_section(root, problems),
        psrr_section(root, problems),
        code_step_section(root, problems),
        overload_section(root, problems),
        adc_kick_section(root, problems),
        iref_section(root, problems),
        noise_section(root, plots, problems),
        chop_frequency_section(root, problems),
    ]
    runs = runs_section(root, jobs, problems)
    source = f"commit {commit[:-6]} with changes not yet committed" if commit.endswith("-dirty") else f"commit {commit}"
    seconds = elapsed(root)
    duration = (f" The runs and this page took {seconds / 60:.1f} min of wall time with JOBS={jobs}."
                if seconds is not None else "")
    head = ["# Characterisation\n",
            f"This page is generated by doc/characterise.py from the runs of `make characterise` on {source}, in "
            f"{root}.{duration} Every run goes through `signoff sim` with sweeps/characterise.toml, which includes "
            "signoff/pga.toml, and the run table at the end gives each run's command, exit status and netlist.\n",
            "Every figure that is not marked as the model's is from ngspice on the whole amplifier "
            "(circuits/pga.spice with the benches' board). The drawn core is simulated from its merged extraction, "
            "with gain_bias as a schematic, in every run whose netlist column says extracted core. The model "
            "figures come from the model run, which fits its parameters to runs of gm_in, gm_fb, rt_stage and cmfb "
            "from their schematics. The corners are the locked five unless a section says otherwise, and mismatch "
            "was applied in the supply-rejection run and the chopping-frequency sweep alone.\n",
            "Each output is loaded by 10 pF and by the ADC's 2 pF sampling capacitor. The ADC is clocked in the "
            "sampling-kick run alone. In every other run the capacitor is held in track, through conductances in "
            ".ac and .noise, so it loads the outputs in every analysis.\n"]
    tail = ["## Runs\n", runs + "\n", "## Failures and missing figures\n"]
    tail.append("\n".join(f"- {problem}" for problem in problems) + "\n" if problems else
                "Every run ended with exit status 0 and printed every figure.\n")
    return "\n".join(head + sections + tail), problems


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Characterisation page from the runs of make characterise")
    parser.add_argument("root", help="build/characterise")
    parser.add_argument("--commit", required=True, help="the commit that the runs were made on")
    parser.add_argument("--jobs", default="1", help="JOBS of the runs")
    parser.add_argument("--output", required=True, help="the markdown page to write")
    parser.add_argument("--plots", help="folder for the PNG plots; none are drawn without it")
    options = parser.parse_args(arguments)
    plots = None
    if options.plots:
        Path(options.plots).mkdir(parents=True, exist_ok=True)
        for name in PLOTS:
            Path(options.plots, name).unlink(missing_ok=True)
        plots = (options.plots, os.path.relpath(options.plots, Path(options.output).parent))
    text, problems = document(options.root, options.commit, options.jobs, plots)
    Path(options.output).write_text(text)
    for problem in problems:
        print(f"characterise: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
