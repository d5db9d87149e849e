import argparse
import os
import sys

import numpy as np

from .waves import MeasurementError, read_columns

CODES = (0, 31)


def linear_range(inputs, outputs, tolerance=0.01):
    """Differential outputs above and below zero input at which the incremental gain first
    differs from its value at zero input by the tolerance, as (upper, lower)."""
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    if inputs.size < 5 or not inputs[0] < 0 < inputs[-1]:
        raise MeasurementError("the sweep must run through zero input with five or more points")
    slope = np.gradient(outputs, inputs)
    zero_slope = np.interp(0, inputs, slope)
    if not zero_slope > 0:
        raise MeasurementError(f"the incremental gain at zero input is {zero_slope:g}, not positive")
    zero_output = np.interp(0, inputs, outputs)
    deviation = np.abs(slope / zero_slope - 1)
    limits = []
    for side in (inputs > 0, inputs < 0):
        order = slice(None) if side[-1] else slice(None, None, -1)
        level = np.concatenate([[zero_output], outputs[side][order]])
        error = np.concatenate([[0.0], deviation[side][order]])
        outside = np.flatnonzero(error > tolerance)
        if outside.size == 0:
            raise MeasurementError("the sweep ends before the incremental gain leaves the tolerance")
        index = outside[0]
        fraction = (tolerance - error[index - 1]) / (error[index] - error[index - 1])
        limits.append(level[index - 1] + fraction * (level[index] - level[index - 1]))
    return limits[0], limits[1]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Linear output range at codes 0 and 31 from DC sweeps")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--tolerance", type=float, default=0.01)
    options = parser.parse_args(arguments)
    try:
        for code in CODES:
            inputs, (outputs,) = read_columns(os.path.join(options.folder, f"range_code{code}.txt"), 1)
            upper, lower = linear_range(inputs, outputs, options.tolerance)
            print(f"range_code{code}_high_v = {upper:.5f}")
            print(f"range_code{code}_low_v = {lower:.5f}")
            print(f"range_code{code}_v = {min(upper, -lower):.5f}")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
