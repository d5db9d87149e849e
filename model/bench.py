import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import amplifier as amp
from .kit import KitError, device_sigmas, mismatch_coefficients
from .runs import Folder, RunError, series

FOLD_GUESS = 0.7  # fold and replica nodes of the first pass, before the rt_stage run sets them
REPLICA_GUESS = 1.1
UNITS = {"vth": 1e-3, "beta": 0.01, "length": 10e-9, "width": 10e-9}  # steps of the decks' mismatch loops
AMPLITUDES = np.array([0.2, 0.4, 0.6, 0.8, 1.0, 1.1])  # differential output, Vpp
SWING = 0.6  # differential output span of the gm_fb sweep
SHIFTS = np.arange(-20, 21, 5) * 1e-3  # common-mode steps of the gm_fb sweep
NOISE_GRID = np.geomspace(0.1, 100e3, 61)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError(f"{missing[0]} is not set; the model runs under signoff")
    return [os.environ[name] for name in names]


def bank_base(netlist):
    """Units of the always-on base group, as a ratio of its width to the single unit's."""
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt gain_bias\b.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise RunError(f"{netlist}: no gain_bias subcircuit")
    widths = {}
    for name in ["XBB", "XB0"]:
        line = re.search(rf"^{name}\s.*?\bw=([\d.]+)u", body[0], re.M | re.I)
        if not line:
            raise RunError(f"{netlist}: no {name} with a width in gain_bias")
        widths[name] = float(line[1])
    return widths["XBB"] / widths["XB0"]


# BLOCK RUNS

def block_runs(folder):
    """gm_in over the codes, gm_fb, and rt_stage with cmfb. gm_in and gm_fb run first at guessed
    fold and replica voltages for the currents that rt_stage takes, and again at the voltages that
    the rt_stage run sets."""
    gm_in = folder.run("gm_in.sp", fold=FOLD_GUESS, replica=REPLICA_GUESS)
    gm_fb = folder.run("gm_fb.sp", fold=FOLD_GUESS)
    fold_current = series(gm_in, "tail", 32)[31] / 2 + gm_fb["main"][0]
    rt = folder.run("rt_stage.sp", fold=FOLD_GUESS, replica=REPLICA_GUESS, fold_current=fold_current,
                    replica_current=series(gm_in, "replica", 32)[31])
    fold, replica = rt["fold"][0], rt["replica"][0]
    gm_in = folder.run("gm_in.sp", fold=fold, replica=replica)
    gm_fb = folder.run("gm_fb.sp", fold=fold)
    return gm_in, gm_fb, rt, fold, replica


def shifts_and_sizes(runs, coefficients):
    shifts, sigmas = {}, {}
    for values in runs:
        for device in values.get("vth", {}):
            parts = device.split(".")
            name, kind = ".".join(parts[1:3]), parts[3].split("_")[-1]
            shifts[name] = {parameter: (values[parameter][device], UNITS[parameter]) for parameter in UNITS}
            sigmas[name] = device_sigmas(coefficients, kind, values["w"][device], values["l"][device])
    if not shifts:
        raise RunError("the block runs printed no mismatch shifts")
    return shifts, sigmas


# MODEL

def loop_parameters(folder, gm_fb):
    """Gm_fb,main and its response, M, Rt and C_out from the gm_fb and rt_stage tables."""
    # OUTPUT COMMON MODE
    # cmfb leaves the outputs a few mV off VOCM, and the shift grows with the swing. gm_fb's triode
    # gates follow VOCM, so its transconductance is read where the outputs actually sit.
    _, (swing, common) = folder.table("rt_stage_common.txt", 2)
    common_curve = np.polynomial.Polynomial.fit(swing, common, 8)
    voltage, (current,) = folder.table("gm_fb_transfer.txt", 1)
    voltage, currents = amp.sweep_slices(voltage, current, SHIFTS.size)
    following = amp.feedback_following(voltage, currents, SHIFTS, common_curve)
    centre = np.abs(voltage) <= 0.05
    gfb_main = float(-np.polyfit(voltage[centre], following[centre], 3)[-2])
    split = abs(gm_fb["sub"][0]) / gm_fb["main"][0]

    frequency, (gfb_real, gfb_imag, cin) = folder.table("gm_fb_response.txt", 3)
    feedback = (gfb_real + 1j * gfb_imag) * gfb_main / abs(np.interp(amp.FREQUENCY, frequency, gfb_real))
    input_capacitance = float(np.interp(1e3, frequency, cin))

    impedance_frequency, (z_real, z_imag) = folder.table("rt_stage_impedance.txt", 2)
    resistance, stage_capacitance = amp.fit_impedance(impedance_frequency, z_real + 1j * z_imag)
    return {"common_curve": common_curve, "voltage": voltage, "following": following, "gfb_main": gfb_main,
            "split": split, "frequency": frequency, "feedback": feedback, "input_capacitance": input_capacitance,
            "resistance": resistance, "stage_capacitance": stage_capacitance,
            "capacitance": stage_capacitance + amp.LOAD + input_capacitance}


def noise_fits(folder):
    """White plus flicker fits of gm_in (input-referred), gm_fb and rt_stage (fold difference)."""
    noise_frequency, (gm_in_noise,) = folder.table("gm_in_noise.txt", 1)
    fits = {"gm_in": amp.fit_noise(noise_frequency, gm_in_noise)}
    noise_frequency, (gm_fb_noise,) = folder.table("gm_fb_noise.txt", 1)
    fits["gm_fb"] = amp.fit_noise(noise_frequency, gm_fb_noise)
    noise_frequency, (rt_noise,) = folder.table("rt_stage_noise.txt", 1)
    fits["rt_stage"] = amp.fit_noise(noise_frequency, 2 * rt_noise)
    return fits


def evaluate(folder, netlist):
    gm_in, gm_fb, rt, fold, replica = block_runs(folder)
    base = bank_base(netlist)
    gin = series(gm_in, "gin", 32)
    loop = loop_parameters(folder, gm_fb)
    voltage, following, gfb_main = loop["voltage"], loop["following"], loop["gfb_main"]
    resistance, capacitance = loop["resistance"], loop["capacitance"]

    # GAIN PER CODE
    impedance = amp.transimpedance(resistance, capacitance, amp.FREQUENCY)
    model_db = amp.decibels(amp.closed_loop(gin, gfb_main, impedance))
    law_db = amp.decibels(amp.code_law(10 ** (model_db[31] / 20), base))
    bandwidth = amp.bandwidth(gin[31], gfb_main, resistance, capacitance, loop["frequency"], -loop["feedback"])

    # DISTORTION
    transfer, (current,) = folder.table("gm_in_transfer.txt", 1)
    input_curve = amp.odd_even_fit(transfer, current, 0.02)
    feedback_curve = amp.odd_even_fit(voltage, following, SWING)
    fb_droop = amp.droop(voltage, following, 0.4)
    top_gain = 10 ** (model_db[31] / 20)
    distortion = np.array([amp.harmonics_db(input_curve, feedback_curve, resistance, top_gain, amplitude, SWING)
                           for amplitude in AMPLITUDES])

    # NOISE
    fits = noise_fits(folder)
    density = amp.input_noise(NOISE_GRID, fits["gm_in"], [fits["gm_fb"], fits["rt_stage"]], gin[31])
    band_rms, band_pp = amp.band_noise(NOISE_GRID, density)

    # DEVICE NOISE AT 1 KHZ
    # Input-referred density of each device: fold-current densities are divided by Gm_in, and the
    # rt_stage run's output densities are first referred to its fold difference.
    referred = []
    for deck in ["gm_in.sp", "gm_fb.sp"]:
        found, _ = folder.device_noise(deck)
        referred += [(name, value / gin[31]) for name, value in found.items()]
    found, totals = folder.device_noise("rt_stage.sp")
    referred += [(name, 2 * value * totals["inoise"] / totals["onoise"] / gin[31]) for name, value in found.items()]
    devices = {}
    for name, value in referred:
        devices[name] = np.hypot(devices.get(name, 0.0), value)

    # OFFSET
    shifts, sigmas = shifts_and_sizes([gm_in, gm_fb, rt], mismatch_coefficients())
    offset = amp.offset_sigma(shifts, sigmas, gin[31])

    # WHOLE AMPLIFIER
    transistor_db = series(folder.run("amplifier.sp"), "amplifier", 32)

    return {
        "base": base, "gin": gin, "tail": series(gm_in, "tail", 32), "model_db": model_db, "law_db": law_db,
        "transistor_db": transistor_db, "gfb_main": gfb_main, "split": loop["split"], "droop": fb_droop,
        "resistance": resistance, "stage_capacitance": loop["stage_capacitance"], "capacitance": capacitance,
        "input_capacitance": loop["input_capacitance"], "common": float(loop["common_curve"](0)), "fold": fold,
        "replica": replica, "bandwidth": bandwidth,
        "distortion": distortion, "fits": fits, "density": density, "band_rms": band_rms, "band_pp": band_pp,
        "shifts": shifts, "sigmas": sigmas, "offset": offset, "devices": devices,
    }


# RECORDS

def write_records(folder, result):
    path = Path(folder)
    with open(path / "model_codes.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "gin_us", "tail_ua", "model_db", "transistor_db", "error_db", "law_db", "law_error_db"])
        for code in amp.CODES:
            writer.writerow([code, f"{result['gin'][code] * 1e6:.5g}", f"{result['tail'][code] * 1e6:.5g}",
                             f"{result['model_db'][code]:.4f}", f"{result['transistor_db'][code]:.4f}",
                             f"{result['model_db'][code] - result['transistor_db'][code]:.4f}",
                             f"{result['law_db'][code]:.4f}", f"{result['model_db'][code] - result['law_db'][code]:.4f}"])
    with open(path / "model_noise.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        gin = result["gin"][31]
        parts = {"gm_in": np.sqrt(amp.flicker_and_thermal(NOISE_GRID, *result["fits"]["gm_in"]))}
        for block in ["gm_fb", "rt_stage"]:
            parts[block] = np.sqrt(amp.flicker_and_thermal(NOISE_GRID, *result["fits"][block])) / gin
        writer.writerow(["frequency_hz", "input_nv", "gm_in_nv", "gm_fb_nv", "rt_stage_nv"])
        for index, frequency in enumerate(NOISE_GRID):
            writer.writerow([f"{frequency:.5g}", f"{result['density'][index] * 1e9:.5g}"]
                            + [f"{parts[block][index] * 1e9:.5g}" for block in parts])
    with open(path / "model_offset.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device"] + [f"{parameter}_uv" for parameter in UNITS])
        for device, parameters in result["shifts"].items():
            writer.writerow([device] + [f"{abs(shift / unit * result['sigmas'][device][parameter]) / result['gin'][31] * 1e6:.4g}"
                                        for parameter, (shift, unit) in parameters.items()])
    with open(path / "model_devices.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "input_nv_1k"])
        for device, value in sorted(result["devices"].items(), key=lambda item: -item[1]):
            writer.writerow([device, f"{value * 1e9:.4g}"])
    with open(path / "model_distortion.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["output_vpp", "hd2_db", "hd3_db", "thd_db"])
        for amplitude, (hd2, hd3, thd) in zip(AMPLITUDES, result["distortion"]):
            writer.writerow([amplitude, f"{hd2:.2f}", f"{hd3:.2f}", f"{thd:.2f}"])


def figures(result):
    model_db, transistor_db = result["model_db"], result["transistor_db"]
    at = list(AMPLITUDES).index(0.8)
    figures = {
        "gain_error_db": float(np.max(np.abs(model_db - transistor_db))),
        "model_min_step_db": float(np.min(amp.steps(model_db))),
        "model_top_db": float(model_db[31]),
        "model_span_db": float(model_db[31] - model_db[0]),
        "model_law_error_db": float(np.max(np.abs(model_db - result["law_db"]))),
        "model_bw_khz": result["bandwidth"] / 1e3,
        "model_thd_db": float(result["distortion"][at][2]),
        "model_hd3_db": float(result["distortion"][at][1]),
        "model_vn_1k_nv": float(np.interp(np.log(1e3), np.log(NOISE_GRID), result["density"]) * 1e9),
        "model_noise_lf_nv_rms": result["band_rms"] * 1e9,
        "model_noise_lf_uvpp": result["band_pp"] * 1e6,
        "model_offset_sigma_mv": result["offset"] * 1e3,
        "model_split": result["split"],
        "model_fb_droop_pct": result["droop"],
        "model_rt_mohm": result["resistance"] / 1e6,
        "model_cout_pf": result["capacitance"] * 1e12,
        "model_common_mv": result["common"] * 1e3,
    }
    for code in amp.CODES:
        figures[f"model_law_error_code{code:02d}_db"] = float(model_db[code] - result["law_db"][code])
    for amplitude, (hd2, hd3, _) in zip(AMPLITUDES, result["distortion"]):
        figures[f"model_hd2_{amplitude * 1e3:.0f}mvpp_db"] = float(hd2)
        figures[f"model_hd3_{amplitude * 1e3:.0f}mvpp_db"] = float(hd3)
    return figures


def main():
    try:
        folder, header, netlist = environment()
        result = evaluate(Folder(folder, header, netlist), netlist)
        write_records(folder, result)
    except (RunError, KitError, amp.ModelError, ValueError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures(result).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
