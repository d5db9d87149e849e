import argparse
import os
import sys

import numpy as np

from .waves import MeasurementError, check_end, read_columns

FINAL_SHARE = 0.05  # last part of a window that is averaged for the final value


def window(time, start, end):
    if not time[0] < start < end <= time[-1] * (1 + 1e-9):
        raise MeasurementError(f"the window {start:g} to {end:g} s is not inside the record")
    return (time >= start) & (time <= end)


def tail_mean(time, signal, start, end, segment):
    length = FINAL_SHARE * (end - start)
    part = window(time, start, end) & (time >= end - (segment + 1) * length) & (time < end - segment * length + 1e-15)
    return float(np.mean(signal[part]))


def final_value(time, signal, start, end):
    return tail_mean(time, signal, start, end, 0)


def settle_after(time, signal, start, end, band, final):
    """Time from start until the signal stays within band of final up to end. The last two parts of
    the window must agree within half the band, because a slow drift can stay inside a band that is
    taken about its own mean."""
    inside = window(time, start, end)
    if abs(tail_mean(time, signal, start, end, 1) - final) > band / 2:
        raise MeasurementError(f"the signal is still moving at {end:g} s")
    times, values = time[inside], np.abs(signal[inside] - final)
    outside = np.flatnonzero(values > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == values.size - 1:
        raise MeasurementError(f"the signal is still outside the band at {end:g} s")
    fraction = (values[last] - band) / (values[last] - values[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - start)


def step_settling(time, signal, start, end, share=0.01):
    """Settling time after a step at start to within share of the step, and the step itself."""
    initial = float(np.interp(start, time, signal))
    final = final_value(time, signal, start, end)
    step = final - initial
    if abs(step) < 1e-6:
        raise MeasurementError(f"the signal does not step at {start:g} s")
    return settle_after(time, signal, start, end, share * abs(step), final), step


def common_mode_excursion(time, positive, negative, reference, start, end):
    """Signed output common-mode deviation from the reference of largest magnitude in the window."""
    inside = window(time, start, end)
    deviation = (positive[inside] + negative[inside]) / 2 - reference[inside]
    return float(deviation[np.argmax(np.abs(deviation))])


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Output settling and common mode after gain-code changes")
    parser.add_argument("--wave", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "code_step_wave.txt"))
    parser.add_argument("--changes", default="20e-6,520e-6", help="times of the code changes")
    parser.add_argument("--labels", default="up,down", help="one name a change")
    parser.add_argument("--stop", type=float, default=1.02e-3)
    options = parser.parse_args(arguments)
    changes = [float(text) for text in options.changes.split(",")]
    labels = options.labels.split(",")
    if len(labels) != len(changes):
        print("error: one label is needed for each change", file=sys.stderr)
        return 1
    try:
        time, (positive, negative, reference) = read_columns(options.wave, 3)
        check_end(time, options.stop, options.wave)
        settling, excursions = [], []
        for label, start, end in zip(labels, changes, changes[1:] + [options.stop]):
            settled, step = step_settling(time, positive - negative, start, end)
            excursion = common_mode_excursion(time, positive, negative, reference, start, end)
            print(f"step_{label}_v = {step:.5f}")
            print(f"settle_{label}_us = {settled * 1e6:.3f}")
            print(f"cm_{label}_mv = {excursion * 1e3:.3f}")
            settling.append(settled)
            excursions.append(excursion)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"settle_us = {max(settling) * 1e6:.3f}")
    print(f"cm_excursion_mv = {max(excursions, key=abs) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
