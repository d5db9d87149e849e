import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
TABLE_WIDTH = 10e-6
QUANTITIES = ["gate", "ids", "gm", "gds", "cgg", "sfl", "sid", "vth", "vdss"]
FREQUENCY = 1e3
FLICKER_SLOPE = {"nmos": 1.0, "pmos": 1.152}
BOLTZMANN = 1.380649e-23


# TABLES

class Tables:
    """gm/ID tables of one device type at one corner, one per length, for a 10 um wide device."""

    def __init__(self, folder, corner, kind):
        self.lengths, self.columns = [], []
        for path in sorted(Path(folder, corner).glob(f"{corner}_{kind}_*u.txt"), key=lambda p: float(p.stem.split("_")[-1][:-1])):
            data = np.loadtxt(path, ndmin=2)[:, 1::2]
            if data.shape[1] != len(QUANTITIES):
                raise SystemExit(f"{path}: expected {len(QUANTITIES)} quantities")
            data[:, 1] = np.abs(data[:, 1])
            if kind == "pmos":
                data[:, 0] = 3.3 - data[:, 0]
                data[:, 7] = np.abs(data[:, 7])
            self.lengths.append(float(path.stem.split("_")[-1][:-1]) * 1e-6)
            self.columns.append(dict(zip(QUANTITIES, data.T)))
        if not self.lengths:
            raise SystemExit(f"no {kind} tables for {corner} in {folder}: run make tables")

    def at(self, length, density):
        """Quantities per 10 um of width at a current density (A/m), interpolated in log L."""
        values = []
        for table in self.columns:
            order = np.log(table["ids"] / TABLE_WIDTH)
            values.append({name: np.interp(np.log(density), order, column) for name, column in table.items()})
        logs = np.log(self.lengths)
        return {name: np.interp(np.log(length), logs, [one[name] for one in values]) for name in QUANTITIES}

    def density_for(self, length, gm_id):
        """Current density that gives a gm/ID at this length (weak inversion at the low end)."""
        densities = np.geomspace(1e-4, 50, 400)
        ratios = np.array([self.at(length, density)["gm"] / self.at(length, density)["ids"] for density in densities])
        return float(np.interp(-gm_id, -ratios, densities))


# DEVICES AS BUILT

SUFFIXES = {"f": "e-15", "p": "e-12", "n": "e-9", "u": "e-6", "m": "e-3", "k": "e3", "meg": "e6"}


def evaluate(text, parameters):
    """A SPICE value or brace expression, with .param names put in."""
    expression = text.strip("{}'")
    expression = re.sub(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[fpnumk])\b",
                        lambda match: match[1] + SUFFIXES[match[2]], expression, flags=re.I)
    return float(eval(expression, {"__builtins__": {}}, dict(parameters)))


def built_devices(folder):
    """W, L and ng of every sg13_hv device in the circuits, keyed by block and instance name."""
    devices = {}
    for path in sorted(Path(folder).glob("*.spice")):
        parameters, block = {}, None
        for line in path.read_text().splitlines():
            words = line.split("$")[0].split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                block = words[1]
                for word in words[2:]:
                    if "=" in word:
                        name, value = word.split("=", 1)
                        parameters[name] = evaluate(value, parameters)
            elif words[0].lower() == ".param":
                for word in words[1:]:
                    name, value = word.split("=", 1)
                    parameters[name] = evaluate(value, parameters)
            elif words[0].upper().startswith("X") and len(words) > 5 and words[5].startswith("sg13_hv_"):
                values = dict(word.split("=", 1) for word in words[6:])
                devices[block, words[0]] = {
                    "kind": words[5][-4:], "width": evaluate(values["w"], parameters),
                    "length": evaluate(values["l"], parameters), "fingers": round(evaluate(values.get("ng", "1"), parameters))}
    return devices


@dataclass
class Device:
    block: str
    name: str
    current: float
    role: str
    kind: str = ""
    width: float = 0.0
    length: float = 0.0
    fingers: int = 1


def plan(folder):
    """The listed devices with the plan's current for each, and their W, L and ng from the circuits."""
    listed = [
        Device("gain_bias", "XREF", 5e-6, "reference"),
        Device("gain_bias", "XNBN", 2.5e-6, "reference"),
        Device("gain_bias", "XBB", 10e-6, "bank at code 31"),
        Device("gm_in", "XTAIL", 40e-6, "tail"),
        Device("gm_in", "XINP", 20e-6, "pair"),
        Device("gm_fb", "XTAILP", 15e-6, "tail"),
        Device("gm_fb", "XSUBP", 11.25e-6, "feedback"),
        Device("gm_fb", "XMAINP", 3.75e-6, "feedback"),
        Device("gm_fb", "XFOL", 7.5e-6, "follower"),
        Device("rt_stage", "XTRACKP", 20e-6, "sink"),
        Device("rt_stage", "XFIXEDP", 13.75e-6, "sink"),
        Device("rt_stage", "XCASCODEP", 10e-6, "cascode"),
        Device("rt_stage", "XLOADP", 7.5e-6, "load"),
        Device("rt_stage", "XSPLITP", 2.5e-6, "load"),
        Device("rt_stage", "XLOADCASP", 10e-6, "cascode"),
        Device("cmfb", "XSENSEP", 2.5e-6, "pair"),
        Device("cmfb", "XTAILP", 5e-6, "tail"),
    ]
    built = built_devices(folder)
    for device in listed:
        if (device.block, device.name) not in built:
            raise SystemExit(f"{device.name} is not in circuits/{device.block}.spice")
        for name, value in built[device.block, device.name].items():
            setattr(device, name, value)
    return listed


def size(device, tables):
    point = tables[device.kind].at(device.length, device.current / device.width)
    scale = device.width / TABLE_WIDTH
    return {
        "W um": device.width * 1e6, "L um": device.length * 1e6, "ng": device.fingers, "ID uA": device.current * 1e6,
        "gm/ID": point["gm"] / point["ids"], "gm uS": point["gm"] * scale * 1e6,
        "area um2": device.width * device.length * 1e12, "Vgs-Vth V": point["gate"] - point["vth"],
        "thermal pA/rtHz": math.sqrt(point["sid"] * scale) * 1e12,
        "flicker 1k pA/rtHz": math.sqrt(point["sfl"] * scale / FREQUENCY ** FLICKER_SLOPE[device.kind]) * 1e12,
    }


# NOISE AND SPAN ESTIMATES

def input_noise(rows):
    """Input-referred density at 1 kHz. Each fold node collects the pair device, both sinks, both
    loads and Mmain; the two sides add in power, and the bridge adds 350 ohm of thermal noise."""
    pair = rows["XINP"]
    power = sum((rows[name]["thermal pA/rtHz"] ** 2 + rows[name]["flicker 1k pA/rtHz"] ** 2) * 1e-24
                for name in ("XINP", "XTRACKP", "XFIXEDP", "XLOADP", "XSPLITP", "XMAINP"))
    bridge = 4 * BOLTZMANN * 300 * 350
    return math.sqrt(2 * power / (pair["gm uS"] * 1e-6) ** 2 + bridge)


def span_db(pair, table):
    top = table.at(pair.length, 20e-6 / pair.width)
    bottom = table.at(pair.length, 20e-6 * 3 / 34 / pair.width)
    return 20 * math.log10(top["gm"] / bottom["gm"])


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Expected operating points of the PGA's devices as built")
    parser.add_argument("--tables", default="build/sizing")
    parser.add_argument("--circuits", default="circuits")
    options = parser.parse_args(arguments)
    devices = plan(options.circuits)
    header = ["block", "device", "W um", "L um", "ng", "ID uA", "gm/ID", "gm uS", "area um2", "Vgs-Vth V",
              "thermal pA/rtHz", "flicker 1k pA/rtHz"]
    for corner in CORNERS:
        tables = {kind: Tables(options.tables, corner, kind) for kind in ("nmos", "pmos")}
        print(f"\nDEVICES AT {corner} (W, L and ng from {options.circuits}/)")
        print("".join(f"{name:>19}" for name in header))
        rows = {}
        for device in devices:
            rows[device.name] = size(device, tables)
            print(f"{device.block:>19}{device.name:>19}" + "".join(f"{value:>19.3g}" for value in rows[device.name].values()))
        pair = next(device for device in devices if device.name == "XINP")
        print(f"expected input noise at 1 kHz, code 31: {input_noise(rows) * 1e9:.1f} nV/rtHz")
        print(f"expected gain span: {span_db(pair, tables['pmos']):.1f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
