import argparse
import re
import sys
from pathlib import Path

import numpy as np

# FIGURES
# figure: (bench, unit, worst is the largest magnitude or the least value, limit text)
FIGURES = {
    "vos_mv": ("offset", "mV", "magnitude", "sigma at most 2"),
    "cmrr_db": ("cmrr", "dB", "least", "every sample at least 70"),
    "min_step_db": ("gain", "dB", "least", "every sample at least 0.01"),
}

RUNS = [
    ("mismatch_tt", "make mismatch: signoff sim sweeps/mismatch.toml offset cmrr --corner tt --samples 300"),
    ("mismatch_corners", "make mismatch: signoff sim sweeps/mismatch.toml offset cmrr --corner ss_hot,ff_cold --samples 30"),
    ("mismatch_gain", "make mismatch: signoff sim sweeps/mismatch.toml gain --corner tt --samples 30"),
]


def sample_values(folder, bench, figure):
    """The figure printed in each sample's run.log, by corner; a sample that printed none is a failure."""
    values, failures = {}, {}
    pattern = re.compile(rf"^{figure}\s*=\s*(\S+)\s*$", re.M)
    for run in sorted(Path(folder, "spec", bench).glob("*_sample_*")):
        corner = run.name.rsplit("_sample_", 1)[0]
        log = run / "run.log"
        match = pattern.search(log.read_text()) if log.is_file() else None
        if match:
            values.setdefault(corner, []).append(float(match[1]))
        else:
            failures.setdefault(corner, []).append(run.name)
    return values, failures


def summary(values, worst):
    data = np.array(values)
    extreme = data[np.argmax(np.abs(data))] if worst == "magnitude" else data.min()
    return data.mean(), data.std(ddof=1), extreme


def mismatch_table(root):
    lines = ["| Figure | Corner | Samples | Mean | Sigma | Worst | Unit | Limit | Failed runs | Run |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for folder, command in RUNS:
        if not Path(root, folder, "spec").is_dir():
            raise SystemExit(f"{root}/{folder}: no sweep results; run make mismatch")
        for figure, (bench, unit, worst, limit) in FIGURES.items():
            if not Path(root, folder, "spec", bench).is_dir():
                continue
            values, failures = sample_values(Path(root, folder), bench, figure)
            for corner in sorted(set(values) | set(failures)):
                found = values.get(corner, [])
                failed = failures.get(corner, [])
                if len(found) > 1:
                    mean, sigma, extreme = summary(found, worst)
                    numbers = f"{mean:.4g} | {sigma:.4g} | {extreme:.4g}"
                else:
                    numbers = "| |"
                lines.append(f"| {figure} | {corner} | {len(found) + len(failed)} | {numbers} | {unit} | {limit} | "
                             f"{len(failed)} | {command} |")
    return "\n".join(lines)


def crossings_table(root):
    table = Path(root, "crossings", "spec", "table.md")
    if not table.is_file():
        raise SystemExit(f"{table}: no crossed-corner results; run make crossings")
    return table.read_text().strip()


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Mismatch and crossed-corner results as markdown")
    parser.add_argument("root", help="build/sweeps of make crossings and make mismatch")
    parser.add_argument("--commit", required=True, help="the commit that the sweeps ran on")
    options = parser.parse_args(arguments)
    print("# Sweeps outside CI\n")
    print(f"This page is made by doc/sweeps.py from the runs of `make crossings` and `make mismatch` on "
          f"commit {options.commit}, in build/sweeps. Every figure is from ngspice.\n")
    print("## Mismatch\n")
    print("The amplifier rows ran on the merged extraction of the drawn core with gain_bias as a schematic, "
          "one fixed-seed mismatch draw a sample. Sigma is the sample standard deviation, and the worst "
          "offset is the sample of largest magnitude.\n")
    print(mismatch_table(options.root) + "\n")
    print("## Crossed corners\n")
    print("`make crossings` runs `signoff sim sweeps/crossings.toml` with the block benches and the gain, "
          "loop and power-up benches on the schematics at eight corners that the locked set leaves out: "
          "ss at 3.6 V and -40 C, ff at 3.0 V and 125 C, sf and fs at 3.0 V and 125 C and at 3.6 V and "
          "-40 C, tt at 3.0 V and 125 C with the passives and bipolars at bcs, and ff at 3.6 V and -40 C "
          "with them at wcs. The table is the run's own.\n")
    print(crossings_table(options.root))
    return 0


if __name__ == "__main__":
    sys.exit(main())
