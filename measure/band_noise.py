import argparse
import csv
import os
import sys

import numpy as np

from .noise import integrated_rms
from .waves import MeasurementError, read_columns

PEAK_TO_RMS = 6.6
LOW, HIGH = 0.1, 10.0


def density_at(frequency, density, point):
    return float(np.exp(np.interp(np.log(point), np.log(frequency), np.log(density))))


def band_figures(frequency, density):
    """Input noise of the 0.1 to 10 Hz band and the density at 1 Hz and 1 kHz."""
    rms = integrated_rms(frequency, density, LOW, HIGH)
    if frequency[-1] < 1e3:
        raise MeasurementError("the spectrum ends below 1 kHz")
    return {
        "rms_nv": rms * 1e9,
        "pp_uv": PEAK_TO_RMS * rms * 1e6,
        "density_1hz_nv": density_at(frequency, density, 1.0) * 1e9,
        "density_1khz_nv": density_at(frequency, density, 1e3) * 1e9,
    }


UNITS = {"rms_nv": "nV rms", "pp_uv": "uV pp", "density_1hz_nv": "nV/rtHz", "density_1khz_nv": "nV/rtHz"}


def write_table(path, figures):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["quantity", "unit", "simulated", "model"])
        for name, value in figures.items():
            writer.writerow([name, UNITS[name], f"{value:.6g}", ""])


def main(arguments=None):
    parser = argparse.ArgumentParser(description="0.1 to 10 Hz input noise from a .noise spectrum")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    options = parser.parse_args(arguments)
    try:
        frequency, (density,) = read_columns(os.path.join(options.folder, "noise_spectrum.txt"), 1)
        figures = band_figures(frequency, density)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_table(os.path.join(options.folder, "noise_band.csv"), figures)
    print(f"vn_band_nv = {figures['rms_nv']:.4g}")
    print(f"vn_band_pp_uv = {figures['pp_uv']:.4g}")
    print(f"vn_1hz_nv = {figures['density_1hz_nv']:.4g}")
    print(f"vn_1k_nv = {figures['density_1khz_nv']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
