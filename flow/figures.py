#!/usr/bin/env python3

import argparse
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INPUTS = [ROOT / "rtl" / "sequencer.sv"] + [ROOT / "flow" / name for name in
                                             ("config.mk", "constraint.sdc", "post_cts.tcl", "padding.tcl")]
CORNERS = ("slow", "fast")
DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")


class Missing(Exception):
    pass


def read(path):
    if not path.is_file():
        raise Missing(f"{path} is missing")
    return path.read_text(errors="replace")


def route_violations(logs):
    text = read(logs / "5_2_route.log")
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise Missing("detailed routing did not complete (5_2_route.log)")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise Missing("5_2_route.log gives no violation count")
    return int(counts[-1])


def final_slacks(logs, results):
    # The final report must have timed both corners with the derates of the SDC it read.
    log = read(logs / "6_report.log")
    for corner in CORNERS:
        if not re.search(rf"^read_liberty -corner {corner} \S+", log, re.M):
            raise Missing(f"6_report.log did not read the {corner} corner's Liberty")
    sdc = read(results / "6_1_fill.sdc")
    for line in DERATES:
        if line not in sdc:
            raise Missing(f"6_1_fill.sdc lacks '{line}'")

    metrics_path = logs / "6_report.json"
    try:
        metrics = json.loads(read(metrics_path))
    except json.JSONDecodeError as error:
        raise Missing(f"{metrics_path} cannot be read: {error}")
    slacks = {}
    for name, key in (("setup_slack_ns", "finish__timing__setup__ws"),
                      ("hold_slack_ns", "finish__timing__hold__ws")):
        value = metrics.get(key)
        # With nothing constrained, the timer reports a slack of about 1e30.
        if not isinstance(value, (int, float)) or not math.isfinite(value) or abs(value) > 1e6:
            raise Missing(f"{metrics_path} has no usable {key} ({value!r})")
        slacks[name] = float(value)
    return slacks


def main():
    parser = argparse.ArgumentParser(
        description="Router violations and worst setup and hold slack of the sequencer's flow run.")
    parser.add_argument("work", nargs="?", default=ROOT / "build" / "flow", type=Path,
                        help="WORK_HOME of the run (default build/flow)")
    args = parser.parse_args()
    logs = args.work / "logs" / "sky130hd" / "sequencer" / "base"
    results = args.work / "results" / "sky130hd" / "sequencer" / "base"

    try:
        # Stale run
        report = logs / "6_report.json"
        if report.is_file():
            newer = [str(path.relative_to(ROOT)) for path in INPUTS
                     if path.stat().st_mtime > report.stat().st_mtime]
            if newer:
                raise Missing(f"the run is older than {', '.join(newer)}; run flow/run.sh again")
        figures = {"route_violations": route_violations(logs)}
        figures.update(final_slacks(logs, results))
    except (Missing, OSError) as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
