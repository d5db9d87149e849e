import argparse
import os
import sys

import numpy as np

from .waves import MeasurementError, read_columns

CODES = (0, 15, 31)
FLAT_BAND = 100.0  # highest first frequency at which the response is taken as flat, Hz


def read_response(path, count=len(CODES)):
    """Frequency and the gain in dB of each code from a wrdata file of one (frequency, gain) pair a code."""
    frequency, gains = read_columns(path, count)
    table = np.loadtxt(path, ndmin=2)
    if not np.allclose(table[:, 0::2], frequency[:, None], rtol=1e-9, atol=0):
        raise MeasurementError(f"{path}: the codes were not run over the same frequencies")
    if frequency[0] <= 0:
        raise MeasurementError(f"{path}: the frequencies must be positive")
    return frequency, gains


def corner_frequency(frequency, gain_db, drop=3.0):
    """Low-frequency gain, the frequency at which the gain first falls drop dB below it and the
    greatest rise above it, as (gain_db, frequency, peaking_db). The gain at the first frequency
    is the reference, and the crossing is interpolated on a logarithmic frequency axis."""
    frequency, gain_db = np.asarray(frequency, float), np.asarray(gain_db, float)
    if frequency.size < 3 or frequency.shape != gain_db.shape:
        raise MeasurementError("the response needs three or more points with one gain each")
    if frequency[0] > FLAT_BAND:
        raise MeasurementError(f"the response starts at {frequency[0]:g} Hz, above {FLAT_BAND:g} Hz")
    reference = gain_db[0]
    below = np.flatnonzero(gain_db < reference - drop)
    if below.size == 0:
        raise MeasurementError(f"the gain does not fall {drop:g} dB by {frequency[-1]:g} Hz")
    index = below[0]
    level = reference - drop
    fraction = (gain_db[index - 1] - level) / (gain_db[index - 1] - gain_db[index])
    logarithm = np.log(frequency[index - 1]) + fraction * (np.log(frequency[index]) - np.log(frequency[index - 1]))
    return float(reference), float(np.exp(logarithm)), float(np.max(gain_db) - reference)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Low-frequency gain and -3 dB frequency at codes 0, 15 and 31")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    options = parser.parse_args(arguments)
    try:
        frequency, gains = read_response(os.path.join(options.folder, "response.txt"))
        results = [corner_frequency(frequency, gain) for gain in gains]
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for code, (gain, corner, peaking) in zip(CODES, results):
        print(f"response_code{code}_db = {gain:.4f}")
        print(f"f3db_code{code}_khz = {corner / 1e3:.4f}")
        print(f"peaking_code{code}_db = {peaking:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
