import argparse
import os
import sys

import numpy as np

from .waves import MeasurementError, check_end, read_columns

OUTPUT_BAND = 1e-3
COMMON_MODE_BAND = 20e-3


def period_means(time, values, start, period):
    """Means of values over the whole periods from start to the end of the record, by the trapezoid
    rule on the simulator's own time points, and each period's end time."""
    count = int((time[-1] - start) / period + 1e-9)
    if count < 2:
        raise MeasurementError(f"the record holds {count} whole periods after {start:g} s, fewer than two")
    ends = start + period * np.arange(1, count + 1)
    means = []
    for end in ends:
        window = np.concatenate([[end - period], time[(time > end - period) & (time < end)], [end]])
        samples = np.interp(window, time, values)
        means.append(np.trapezoid(samples, window) / period)
    return ends, np.array(means)


def settle_time(time, output, common, start, period):
    """Time from start after which every whole period's mean output stays within 1 mV of the last
    period's and the common mode within 20 mV of VOCM. None if the last period is still outside."""
    ends, means = period_means(time, output, start, period)
    _, common_means = period_means(time, common, start, period)
    outside = np.flatnonzero((np.abs(means - means[-1]) > OUTPUT_BAND) | (np.abs(common_means) > COMMON_MODE_BAND))
    if outside.size == 0:
        return 0.0
    if outside[-1] >= ends.size - 2:
        return None
    return ends[outside[-1]] - start


def rise_time(time, control):
    """First time the control pin passes half its final level."""
    level = control[-1] / 2
    if level <= 0:
        raise MeasurementError("the control pin never rises")
    above = np.flatnonzero(control > level)
    return time[above[0]]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Settling of the chopped outputs, period by period")
    parser.add_argument("--wave", action="append", help="a record in the run's folder, or a path; with several, the slowest one's figure")
    parser.add_argument("--period", type=float, default=10e-6)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--from-start", action="store_true", help="count from the start of the record, not from CHOP")
    parser.add_argument("--start", type=float, action="append", help="count from this time in each record, the end of a disturbance")
    options = parser.parse_args(arguments)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    waves = [os.path.join(folder, wave) for wave in options.wave or ["chop_settle.txt"]]
    starts = options.start or [None] * len(waves)
    if len(starts) != len(waves):
        print(f"error: {len(waves)} records but {len(starts)} start times", file=sys.stderr)
        return 1
    times = []
    try:
        for wave, given in zip(waves, starts):
            time, (output, common, control) = read_columns(wave, 3)
            check_end(time, options.stop, wave)
            if given is not None:
                start = given
            elif options.from_start:
                start = time[0]
            else:
                start = rise_time(time, control)
            times.append(settle_time(time, output, common, start, options.period))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if None in times:
        print("outputs still moving at the end of a record; no figure", file=sys.stderr)
        return 0
    print(f"settle_us = {max(times) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
