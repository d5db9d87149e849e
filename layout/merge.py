import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = ("sg13_hv_pmos", "sg13_hv_nmos")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SUFFIX[match[2]]


def merge(lines):
    """Joins the fingers of each device: same model, gate, bulk, length and source-drain pair.

    A finger drawn the other way round is turned before its junctions are added, so the merged
    device keeps the drain and source areas of the orientation that most fingers have."""
    devices = OrderedDict()
    others = []
    for line in lines:
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS:
            others.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        values = dict(word.split("=", 1) for word in words[6:])
        missing = [name for name in ("w", "l", "ad", "as", "pd", "ps") if name not in values]
        if missing:
            raise SystemExit(f"{words[0]} has no {', '.join(missing)}")
        length = values["l"]
        key = (model, gate, bulk, length, frozenset((drain, source)))
        device = devices.setdefault(key, {"fingers": [], "orientations": {}})
        device["fingers"].append((drain, source, values))
        device["orientations"][(drain, source)] = device["orientations"].get((drain, source), 0) + 1
    merged = []
    for index, ((model, gate, bulk, length, _), device) in enumerate(devices.items()):
        drain, source = max(device["orientations"], key=device["orientations"].get)
        sums = dict.fromkeys(("w", "ad", "as", "pd", "ps"), 0.0)
        for finger_drain, _, values in device["fingers"]:
            turned = finger_drain != drain
            sums["w"] += number(values["w"])
            sums["ad"] += number(values["as" if turned else "ad"])
            sums["as"] += number(values["ad" if turned else "as"])
            sums["pd"] += number(values["ps" if turned else "pd"])
            sums["ps"] += number(values["pd" if turned else "ps"])
        extra = " ".join(f"{name}={value}" for name, value in device["fingers"][0][2].items()
                         if name not in ("w", "l", "ad", "as", "pd", "ps", "ng", "m"))
        merged.append(f"XM{index} {drain} {gate} {source} {bulk} {model} w={sums['w']:.6g} l={length} "
                      f"ng={len(device['fingers'])} ad={sums['ad']:.6g} as={sums['as']:.6g} "
                      f"pd={sums['pd']:.6g} ps={sums['ps']:.6g} {extra}".rstrip())
    return others, merged


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Merges the parallel fingers of an extracted netlist")
    parser.add_argument("extracted")
    parser.add_argument("merged")
    options = parser.parse_args(arguments)
    lines = []
    for line in Path(options.extracted).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"{options.extracted} holds no subcircuit")
    others, merged = merge(lines)
    header = [line for line in others if line.lower().startswith(".subckt")][0]
    body = [line for line in others if not line.lower().startswith((".subckt", ".ends"))]
    text = [f"* {Path(options.extracted).name} with parallel fingers merged by layout/merge.py", header]
    text += merged + [line for line in body if not line.startswith("*")] + [".ends"]
    Path(options.merged).parent.mkdir(parents=True, exist_ok=True)
    Path(options.merged).write_text("\n".join(text) + "\n")
    print(f"{options.merged}: {len(merged)} devices from {sum(1 for line in lines if any(model in line for model in MOS))} fingers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
