#!/usr/bin/env python3
"""Figures of a `signoff sim` log, by bench, corner and name, with the names that must be there."""

import argparse
import math
import re
import sys

# signoff sim prints one line a bench and corner: "gain tt: gain_1k_db=19.657, wakeup_us=86.255"
LINE = re.compile(r"^(\w+) ([\w.-]+): (\w+=\S+(?:, \w+=\S+)*)$")


def read_figures(text):
    """{(bench, corner): {name: value}} from the log's text."""
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        pairs = {}
        for pair in match[3].split(", "):
            name, _, value = pair.partition("=")
            try:
                pairs[name] = float(value)
            except ValueError:
                raise ValueError(f"{name} is not a number in: {line.strip()}") from None
        figures[(match[1], match[2])] = pairs
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log")
    parser.add_argument("--need", nargs="+", default=[], metavar="BENCH.NAME",
                        help="figures that every corner of their bench in the log must print")
    args = parser.parse_args(argv)
    try:
        with open(args.log) as handle:
            figures = read_figures(handle.read())
    except (OSError, ValueError) as error:
        print(f"Error: {error}")
        return 1
    missing = []
    for needed in args.need:
        bench, _, name = needed.partition(".")
        corners = [corner for (found, corner) in figures if found == bench]
        if not corners:
            missing.append(f"{needed} (no {bench} line)")
        for corner in corners:
            value = figures[(bench, corner)].get(name)
            if value is None or not math.isfinite(value):
                missing.append(f"{needed} at {corner}")
            else:
                print(f"{bench} {corner} {name} = {value:g}")
    if missing:
        print("Error: missing or not finite: " + ", ".join(missing))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
