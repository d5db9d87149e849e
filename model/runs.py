import os
import re
import shutil
import subprocess
from collections import defaultdict
from pathlib import Path

import numpy as np

from measure.waves import MeasurementError, read_columns

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SHARED = [ROOT / "circuits" / "pga.spice", ROOT / "circuits" / "pga_open.spice", ROOT / "benches" / "environment.inc"]


class RunError(Exception):
    pass


class Folder:
    """A run folder holding the sign-off header and cells, where the model decks run one by one."""

    def __init__(self, path, header, netlist):
        self.path = Path(path)
        self.path.mkdir(parents=True, exist_ok=True)
        for source in [header, netlist]:
            if not Path(source).is_file():
                raise RunError(f"{source}: no such file")
        self.header, self.netlist = Path(header).resolve(), Path(netlist).resolve()
        for source in SHARED:
            shutil.copy(source, self.path / source.name)

    def run(self, deck, **parameters):
        """Run one deck with these .param values and return its printed data."""
        lines = [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".param {name}={value:.9g}" for name, value in parameters.items()]
        (self.path / "setup.inc").write_text("\n".join(lines) + "\n")
        shutil.copy(DECKS / deck, self.path / deck)
        log, messages = self.path / (Path(deck).stem + ".log"), self.path / (Path(deck).stem + ".err")
        with open(log, "w") as output, open(messages, "w") as errors:
            result = subprocess.run(["ngspice", "-b", deck], cwd=self.path, stdout=output, stderr=errors,
                                    env=os.environ.copy())
        text = log.read_text(errors="replace")
        lines = text.splitlines() + messages.read_text(errors="replace").splitlines()
        failures = [line for line in lines if line.lower().startswith(("error", "pperror"))]
        if result.returncode != 0 or failures:
            raise RunError(f"{log}: ngspice failed ({failures[0] if failures else 'exit ' + str(result.returncode)})")
        return parse_data(text, log)

    def table(self, name, count):
        return read_table(self.path / name, count)

    def device_noise(self, deck, part=""):
        return parse_device_noise((self.path / (Path(deck).stem + ".log")).read_text(errors="replace"), deck, part)


def parse_data(text, source="log"):
    """The 'data NAME KEY VALUE' lines of a run, as {NAME: {KEY: value}}."""
    data = defaultdict(dict)
    for line in text.splitlines():
        if not line.startswith("data "):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise RunError(f"{source}: garbled line '{line}'")
        try:
            value = float(fields[3])
        except ValueError:
            raise RunError(f"{source}: no number in '{line}'") from None
        if not np.isfinite(value):
            raise RunError(f"{source}: '{line}' is not a number")
        key = int(fields[2]) if fields[2].isdigit() else fields[2]
        data[fields[1]][key] = value
    if not data:
        raise RunError(f"{source}: printed no data")
    return dict(data)


def parse_device_noise(text, source="log", part=""):
    """Each device's output noise density, or one part of it such as '_flicker', and the run's total
    output and input densities, from the 'print all' of a one-point .noise run with a summary. A part
    that a device prints more than once is summed in power."""
    devices, totals = {}, {}
    for line in text.splitlines():
        match = re.match(r"^(onoise|inoise)_(\S+?)\s*=\s*(\S+)$", line.strip())
        if not match:
            continue
        try:
            value = float(match[3])
        except ValueError:
            raise RunError(f"{source}: no number in '{line.strip()}'") from None
        if match[2] == "spectrum":
            totals[match[1]] = value
        elif match[1] == "onoise" and re.fullmatch(r"n\.[\w.]+\.nsg13_hv_[np]mos" + re.escape(part), match[2]):
            name = ".".join(match[2][:len(match[2]) - len(part)].split(".")[1:-1])
            devices[name] = float(np.hypot(devices.get(name, 0.0), value))
    if not devices or set(totals) != {"onoise", "inoise"}:
        raise RunError(f"{source}: no device noise summary")
    return devices, totals


def read_table(path, count):
    """An ngspice wrdata file of count vectors on one scale, as (scale, [vectors])."""
    try:
        return read_columns(path, count, rising=False)
    except MeasurementError as error:
        raise RunError(str(error)) from None


def series(values, name, count):
    """A printed vector by index, which must hold every index below count."""
    if name not in values:
        raise RunError(f"no '{name}' in the run's data")
    missing = [index for index in range(count) if index not in values[name]]
    if missing:
        raise RunError(f"'{name}' misses index {missing[0]}")
    return np.array([values[name][index] for index in range(count)])


def point(values, name, key):
    """One printed value, which must be there."""
    if key not in values.get(name, {}):
        raise RunError(f"no '{name} {key}' in the run's data")
    return values[name][key]
