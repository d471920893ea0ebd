#!/usr/bin/env python3
"""Per-sample figures of a bench run over mismatch samples, with their spread."""

import argparse
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan|inf)$")


def read_samples(folder, corner=None):
    """{sample: {figure: value}} from each sample's post.log under folder, of one corner if given."""
    pattern = f"{corner}_sample_*/post.log" if corner else "*_sample_*/post.log"
    logs = sorted(Path(folder).glob(pattern), key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not logs:
        raise ValueError(f"{folder} holds no sample with a post.log" + (f" at {corner}" if corner else ""))
    table = {}
    for log in logs:
        figures = {}
        for line in log.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match:
                figures[match[1]] = float(match[2])
            elif line.startswith("Error"):
                raise ValueError(f"{log}: {line}")
        if not figures:
            raise ValueError(f"{log} holds no figure")
        table[log.parent.name] = figures
    names = list(next(iter(table.values())))
    for sample, figures in table.items():
        if list(figures) != names:
            raise ValueError(f"{sample} prints {sorted(figures)}, not {sorted(names)}")
    return table


def spread(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) if len(values) > 1 else 0.0
    return min(values), max(values), mean, sigma


def leak_fit(table):
    """Least-squares slope of (RUN level - reset level) on A1's offset over the samples, and the
    largest |RUN - reset|, for the gain stage's records. None where those figures are absent."""
    names = next(iter(table.values()))
    if not {"ota_offset_mv", "reset_mv", "run_mv"} <= set(names):
        return None
    offsets = [figures["ota_offset_mv"] for figures in table.values()]
    steps = [figures["run_mv"] - figures["reset_mv"] for figures in table.values()]
    mean_offset = sum(offsets) / len(offsets)
    mean_step = sum(steps) / len(steps)
    spread_offset = sum((offset - mean_offset) ** 2 for offset in offsets)
    if len(offsets) < 3 or spread_offset == 0:
        raise ValueError("the slope needs three samples or more with different offsets")
    slope = sum((offset - mean_offset) * (step - mean_step) for offset, step in zip(offsets, steps)) / spread_offset
    return slope, max(abs(step) for step in steps)


def report(table):
    names = list(next(iter(table.values())))
    lines = ["sample " + " ".join(f"{name:>14}" for name in names)]
    for sample, figures in table.items():
        lines.append(f"{sample.rsplit('_', 1)[1]:>6} " + " ".join(f"{figures[name]:14.5g}" for name in names))
    for label, index in (("min", 0), ("max", 1), ("mean", 2), ("sigma", 3)):
        lines.append(f"{label:>6} " + " ".join(f"{spread([figures[name] for figures in table.values()])[index]:14.5g}" for name in names))
    fit = leak_fit(table)
    if fit:
        lines.append(f"run_minus_reset_slope = {fit[0]:.4g}")
        lines.append(f"run_minus_reset_max_mv = {fit[1]:.4g}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the bench's folder of sample runs, such as build/sim/X/spec/stage_wake")
    parser.add_argument("--corner", help="only the samples of this corner")
    args = parser.parse_args(argv)
    try:
        print(report(read_samples(args.folder, args.corner)))
    except ValueError as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
