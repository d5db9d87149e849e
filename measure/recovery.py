import argparse
import os
import sys

from .step import final_value, settle_after
from .waves import MeasurementError, check_end, read_columns

FULL_SCALE = 0.8  # differential output, peak to peak


def recovery_time(time, signal, release, end, band=0.01 * FULL_SCALE):
    """Time from the release of an overload until the signal stays within band of its final value.
    The output must be outside the band when the overload is released."""
    final = final_value(time, signal, release, end)
    held = signal[time <= release]
    if held.size == 0 or abs(held[-1] - final) <= band:
        raise MeasurementError(f"the output is within {band:g} of its final value at the release, so it was not overloaded")
    return settle_after(time, signal, release, end, band, final), float(held[-1])


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Recovery of the differential output from an input overload")
    parser.add_argument("--wave", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "overload_wave.txt"))
    parser.add_argument("--release", type=float, default=520e-6)
    parser.add_argument("--stop", type=float, default=1.02e-3)
    options = parser.parse_args(arguments)
    try:
        time, (signal,) = read_columns(options.wave, 1)
        check_end(time, options.stop, options.wave)
        recovered, held = recovery_time(time, signal, options.release, options.stop)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"overload_out_v = {held:.4f}")
    print(f"recovery_us = {recovered * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
