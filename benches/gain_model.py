#!/usr/bin/env python3
"""The gain bench: the whole-circuit gain deck at one corner, then the model with that corner's block
runs, and their difference at 1 kHz."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model as model_bench  # noqa: E402
import run_model  # noqa: E402

DECK = ROOT / "benches" / "gain.sp"
COSIM = "$ROOT/build/rtl/sequencer_cosim.vvp"
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")


class BenchError(Exception):
    pass


# DECK

def inlined(path):
    """The deck's lines with its own includes written out, each relative to the file that names it."""
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line.strip())
        if match:
            lines += inlined((path.parent / match.group(1)).resolve())
        else:
            lines.append(line)
    return lines


def write_deck(work, header, netlist):
    lines = inlined(DECK)
    body = "\n".join(lines[1:])
    if COSIM not in body:
        raise BenchError(f"{DECK.name} names no {COSIM}")
    # d_cosim takes a short path: the sequencer's image is linked into the run folder.
    link = work / "cosim"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(ROOT / "build" / "rtl" / "sequencer_cosim.vvp")
    body = body.replace(COSIM, "./cosim")
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", body]) + "\n"
    (work / "run.sp").write_text(text)
    (work / ".spiceinit").write_text(model_bench.SPICEINIT)


def transistor_gain(work, vdd):
    with open(work / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if status.returncode != 0:
        raise BenchError(f"ngspice exited with {status.returncode} (see {work / 'run.log'})")
    measure = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "measure.py"), "gain", str(work / "gain.txt"), "--vdd", vdd,
         "--start", "291.45e-6", "--cycles", "0.5", "--decay", "0"],
        capture_output=True, text=True)
    if measure.returncode != 0:
        raise BenchError(f"measure.py gain failed: {(measure.stdout + measure.stderr).strip()}")
    figures = {}
    for line in measure.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = model_bench.number(match.group(2), f"gain.{match.group(1)}")
    if "gain_1k_db" not in figures:
        raise BenchError("measure.py printed no gain_1k_db")
    return figures


# MAIN

def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "build/gain")).resolve()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    try:
        if not header or not netlist or not vdd:
            raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set (run this through signoff)")
        work.mkdir(parents=True, exist_ok=True)
        write_deck(work, header, netlist)
        figures = transistor_gain(work, vdd)
        params, _ = model_bench.block_parameters(work / "model")
        model_gain = run_model.model_gain_1k_db(params, work / "model" / "run")
    except (BenchError, model_bench.BenchError, run_model.ModelError, OSError) as error:
        print(f"gain bench: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"model_gain_1k_db = {model_gain:.6g}")
    print(f"model_error_db = {abs(model_gain - figures['gain_1k_db']):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
