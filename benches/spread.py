#!/usr/bin/env python3
"""Per-sample figures of a bench run over mismatch samples, with their spread."""

import argparse
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan|inf)$")


def read_samples(folder):
    """{sample: {figure: value}} from each sample's post.log under folder."""
    logs = sorted(Path(folder).glob("*_sample_*/post.log"), key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not logs:
        raise ValueError(f"{folder} holds no sample with a post.log")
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


def report(table):
    names = list(next(iter(table.values())))
    lines = ["sample " + " ".join(f"{name:>14}" for name in names)]
    for sample, figures in table.items():
        lines.append(f"{sample.rsplit('_', 1)[1]:>6} " + " ".join(f"{figures[name]:14.5g}" for name in names))
    for label, index in (("min", 0), ("max", 1), ("mean", 2), ("sigma", 3)):
        lines.append(f"{label:>6} " + " ".join(f"{spread([figures[name] for figures in table.values()])[index]:14.5g}" for name in names))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the bench's folder of sample runs, such as build/sim/X/spec/stage_wake")
    args = parser.parse_args(argv)
    try:
        print(report(read_samples(args.folder)))
    except ValueError as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
