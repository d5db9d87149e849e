import re
from pathlib import Path

import numpy as np


FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


class MeasurementError(Exception):
    pass


def read_columns(path, count, rising=True):
    """Columns of an ngspice wrdata file, one (time, value) pair a vector. A nested sweep repeats
    its scale, so rising=False lets it fall back."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    if not path.read_text().strip():
        raise MeasurementError(f"{path}: empty")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * count:
        raise MeasurementError(f"{path}: expected {2 * count} columns of data, found shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: holds values that are not numbers")
    time = table[:, 0]
    if rising and np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return time, [table[:, 2 * index + 1] for index in range(count)]


def check_end(time, stop, path):
    if time[-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"{path}: the run ends at {time[-1]:g} s, before {stop:g} s")


def printed_figures(folder):
    """Figures that a run printed as 'name = number' in its ngspice log, its post script's log or
    its command's log."""
    figures = {}
    for name in ("run.log", "post.log", "command.log"):
        log = Path(folder, name)
        if log.is_file():
            for key, value in FIGURE_LINE.findall(log.read_text(errors="replace")):
                try:
                    figures[key] = float(value)
                except ValueError:
                    pass
    return figures
