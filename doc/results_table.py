import argparse
import csv
import sys
from collections import defaultdict

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def table(rows, highest=(), sources=None):
    """Markdown table of sign-off runs' values.csv: a row each, a column each corner. Mismatch
    rows show their statistic, or the worst sample, at the corner they ran at: the least, or the
    greatest for the rows named in highest, whose limit is a maximum. A row's netlist
    column may be replaced by the label of the configuration it came from. Rows of the model's own
    figures say so, whatever their configuration."""
    values, units, netlists, order = defaultdict(dict), {}, {}, []
    for row in rows:
        name, where, value = row["row"], row["where"], float(row["value"])
        corner = where.split()[0].rstrip(",")
        if name not in order:
            order.append(name)
        units[name], netlists[name] = row["unit"], row.get("label") or row["netlist"]
        if name.startswith("model_"):
            netlists[name] = "model"
        if "sample" in where and "sigma" not in where:
            worst = values[name].get(corner)
            pick = max if name in highest else min
            values[name][corner] = value if worst is None else pick(worst, value)
            values[name]["note"] = "worst of the samples"
        else:
            values[name][corner] = value
            if "sigma" in where:
                values[name]["note"] = where.split(", ", 1)[1]
    for name, source in (sources or {}).items():
        if name in netlists:
            netlists[name] = source
    lines = ["| Row | Unit | " + " | ".join(CORNERS) + " | From |", "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for name in order:
        cells = [f"{values[name][corner]:.4g}" if corner in values[name] else "" for corner in CORNERS]
        source = netlists[name] + (f", {values[name]['note']}" if "note" in values[name] else "")
        lines.append(f"| {name} | {units[name]} | " + " | ".join(cells) + f" | {source} |")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Results table for the README from a sign-off run")
    parser.add_argument("values", nargs="+",
                        help="build/signoff/NAME/spec/values.csv of a signoff run, or LABEL=PATH to name its netlist")
    parser.add_argument("--source", action="append", default=[],
                        help="ROW=TEXT, what the row ran on where its configuration's label does not say it")
    parser.add_argument("--highest", action="append", default=[],
                        help="a sampled row whose limit is a maximum, so its worst sample is the greatest")
    options = parser.parse_args(arguments)
    rows = []
    for argument in options.values:
        label, _, path = argument.rpartition("=")
        with open(path, newline="") as file:
            rows += [dict(row, label=label) for row in csv.DictReader(file)]
    sources = dict(argument.split("=", 1) for argument in options.source)
    print(table(rows, highest=set(options.highest), sources=sources))
    return 0


if __name__ == "__main__":
    sys.exit(main())
