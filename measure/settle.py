import argparse
import os
import sys

import numpy as np

from .waves import MeasurementError, check_end, read_columns

COMMON_MODE_BAND = 20e-3
DIFFERENTIAL_BAND = 50e-3


def settle_time(time, positive, negative, reference, after=None):
    """Time after which the output common mode stays within 20 mV of the reference and the
    differential output within 50 mV of zero, to the end of the record, counted from after (the
    record's start if None). None if never."""
    origin = time[0] if after is None else after
    if not time[0] <= origin < time[-1]:
        raise MeasurementError(f"the record from {time[0]:g} to {time[-1]:g} s does not hold {origin:g} s")
    common_error = np.abs((positive + negative) / 2 - reference)
    differential = np.abs(positive - negative)
    outside = np.flatnonzero(((common_error > COMMON_MODE_BAND) | (differential > DIFFERENTIAL_BAND)) & (time >= origin))
    if outside.size == 0:
        return time[0] if after is None else 0.0
    if outside[-1] == time.size - 1:
        return None
    return time[outside[-1] + 1] - (0.0 if after is None else origin)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Start-up settling time of the outputs")
    parser.add_argument("--wave", default="powerup_wave.txt", help="a record in the run's folder, or a path")
    parser.add_argument("--stop", type=float, default=1.5e-3)
    parser.add_argument("--after", type=float, help="count from this time, the end of a disturbance")
    options = parser.parse_args(arguments)
    try:
        wave = os.path.join(os.environ.get("SIGNOFF_DIR", "."), options.wave)
        time, (positive, negative, reference) = read_columns(wave, 3)
        check_end(time, options.stop, wave)
        settled = settle_time(time, positive, negative, reference, options.after)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if settled is None:
        print("outputs never settle within the bands; no figure", file=sys.stderr)
        return 0
    print(f"settle_us = {settled * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
