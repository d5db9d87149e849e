import argparse
import csv
import os
import sys

import numpy as np

from .waves import MeasurementError, check_end, read_columns

FULL_SCALE = 0.8  # ADC differential input span, V
BITS = 12
LSB = FULL_SCALE / 2**BITS
RESET_SHARE = 0.05  # largest sampled voltage in the reset phase, as a share of the output


def kicks(time, output, sampled, period, track, edge):
    """One row for each track phase that begins with a kick, from the second period on. The reference
    is the output an edge before the capacitor reconnects, the sample is the capacitor's voltage at
    the end of the track phase, and the dip is the output's signed deviation of largest magnitude
    from the reference while it tracks."""
    time, output, sampled = (np.asarray(values, float) for values in (time, output, sampled))
    if not (0 < track < period and 0 < edge < period - track):
        raise MeasurementError("the track phase and the edge must fit inside the period")
    rows = []
    index = 1
    while index * period + track <= time[-1] * (1 + 1e-9):
        start = index * period
        reference = float(np.interp(start - edge, time, output))
        reset = float(np.interp(start - (period - track) / 2, time, sampled))
        if abs(reference) < 10 * LSB:
            raise MeasurementError(f"the output is {reference * 1e3:.3g} mV before the kick at {start:g} s, "
                                   "too small to measure a settling error")
        if abs(reset) > RESET_SHARE * abs(reference):
            raise MeasurementError(f"the sampled voltage is {reset:.3g} V in the reset phase before {start:g} s, "
                                   "so the ADC was not clocked")
        inside = (time >= start) & (time <= start + track)
        deviation = output[inside] - reference
        error = float(np.interp(start + track, time, sampled)) - reference
        rows.append({
            "start_us": start * 1e6,
            "reference_v": reference,
            "sampled_v": reference + error,
            "error_pct": 100 * error / reference,
            "error_lsb": error / LSB,
            "dip_mv": float(deviation[np.argmax(np.abs(deviation))]) * 1e3,
        })
        index += 1
    if not rows:
        raise MeasurementError(f"the record ends at {time[-1]:g} s, before the end of the first kicked track phase")
    references = [row["reference_v"] for row in rows]
    if max(references) - min(references) > LSB:
        raise MeasurementError("the output before the kicks varies by more than 1 LSB, so it has not settled")
    return rows


def worst(rows, name):
    """The row's value of largest magnitude, with its sign."""
    if not rows:
        raise MeasurementError("no track phase to take the worst of")
    return max((row[name] for row in rows), key=abs)


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(list(rows[0]))
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row.values()])


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Settling of the output kick from the clocked ADC capacitor")
    parser.add_argument("--wave", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "adc_kick_wave.txt"))
    parser.add_argument("--period", type=float, default=50e-6)
    parser.add_argument("--track", type=float, default=25e-6, help="track phase from the start of each period")
    parser.add_argument("--edge", type=float, default=100e-9, help="time before the reconnect of the reference")
    parser.add_argument("--stop", type=float, default=300e-6)
    options = parser.parse_args(arguments)
    try:
        time, (output, sampled) = read_columns(options.wave, 2)
        check_end(time, options.stop, options.wave)
        rows = kicks(time, output, sampled, options.period, options.track, options.edge)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_table(os.path.join(os.path.dirname(os.path.abspath(options.wave)), "adc_kick.csv"), rows)
    print(f"kick_output_v = {np.mean([row['reference_v'] for row in rows]):.5f}")
    print(f"kick_error_pct = {worst(rows, 'error_pct'):.5f}")
    print(f"kick_error_lsb = {worst(rows, 'error_lsb'):.4f}")
    print(f"kick_dip_mv = {worst(rows, 'dip_mv'):.3f}")
    print(f"kick_periods = {len(rows)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
