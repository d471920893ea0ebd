#!/usr/bin/env python3
"""The model bench: OTA and capacitor-ratio runs at one corner, their parameter file, and the model."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import run_model  # noqa: E402

DECKS = ROOT / "benches" / "model"
CODES = range(1, 16)

# The start-up file of every run here, as signoff writes its own: one thread, and trtol kept at 7.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
set xtrtol=7
"""

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")


class BenchError(Exception):
    pass


# BLOCK RUNS

def run_deck(name, header, netlist, work):
    """Runs benches/model/NAME.sp through the corner's header and netlist; returns its figures."""
    deck = (DECKS / f"{name}.sp").read_text().splitlines()
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    text = [deck[0], f".include {header}", f".include {netlist}"] + deck[1:]
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / "run.log").read_text(errors="replace")
    if status.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {status.returncode} (see {folder / 'run.log'})")
    errors = [line for line in output.splitlines() if line.startswith("Error")]
    if errors:
        raise BenchError(f"{name}: {errors[0]}")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = number(match.group(2), f"{name}.{match.group(1)}")
    return figures


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{where} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{where} is not finite: {text}")
    return value


def need(figures, key, block):
    if key not in figures:
        raise BenchError(f"the {block} run printed no {key}")
    return figures[key]


def by_code(figures, prefix, block):
    return [0.0] + [need(figures, f"{prefix}_code{code}", block) for code in CODES]


# PARAMETERS

def parameters(ota, network, biquad):
    """The model's parameter file from the three block runs."""
    cf_ff = need(network, "cf_ff", "gain network")
    b_ff = need(biquad, "b_ff", "biquad network")
    d_ff = need(biquad, "d_ff", "biquad network")
    input_ff = need(ota, "ota_input_ff", "OTA")
    return {
        "ota": {
            "dc_gain_db": need(ota, "ota_dc_gain_db", "OTA"),
            "gbw_hz": need(ota, "ota_gbw_hz", "OTA"),
            "vsat_v": need(ota, "ota_vsat_v", "OTA"),
        },
        # No mismatch at a corner, so the offsets are zero.
        "vos1_v": 0.0,
        "vos2_v": 0.0,
        "vos3_v": 0.0,
        "gain_network": {
            "cin_over_cf": need(network, "cin_over_cf", "gain network"),
            "cl_over_cf": by_code(network, "cl_over_cf", "gain network"),
            "csum_over_cf": need(network, "csum_over_cf", "gain network") + input_ff / cf_ff,
            "cpt_over_cl": need(network, "cpt_over_cl_code8", "gain network"),
        },
        "biquad_network": {
            "g_over_b": by_code(biquad, "g_over_b", "biquad network"),
            "a_over_b": by_code(biquad, "a_over_b", "biquad network"),
            "c_over_d": by_code(biquad, "c_over_d", "biquad network"),
            "f_over_d": by_code(biquad, "f_over_d", "biquad network"),
            "csum1_over_b": input_ff / b_ff,
            "csum2_over_d": input_ff / d_ff,
        },
        # Only the sequencer bench reads the bias start; the bias bench measures it.
        "bias_start_us": 1.5,
        "f_clk_hz": 345600.0,
    }


def block_parameters(work):
    """Runs the three blocks at the corner that signoff set, and writes params.json."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run this through signoff)")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"{path} does not exist")
    ota = run_deck("ota", header, netlist, work)
    network = run_deck("gain_network", header, netlist, work)
    biquad = run_deck("biquad_network", header, netlist, work)
    params = parameters(ota, network, biquad)
    path = work / "params.json"
    path.write_text(json.dumps(params, indent=2) + "\n")
    shown = {"ota_dc_gain_db": ota["ota_dc_gain_db"], "ota_gbw_hz": ota["ota_gbw_hz"],
             "ota_vsat_v": ota["ota_vsat_v"], "ota_input_ff": ota["ota_input_ff"],
             "ota_reference_ua": need(ota, "ota_reference_ua", "OTA"),
             "cin_over_cf": network["cin_over_cf"], "cl_over_cf_code8": network["cl_over_cf_code8"],
             "cpt_over_cl_code8": network["cpt_over_cl_code8"], "g_over_b_code8": biquad["g_over_b_code8"],
             "a_over_b_code8": biquad["a_over_b_code8"], "c_over_d_code8": biquad["c_over_d_code8"],
             "f_over_d_code8": biquad["f_over_d_code8"]}
    return path, shown


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--figures", choices=("rows", "all"), default="all")
    options = parser.parse_args(argv)
    work = Path(os.environ.get("SIGNOFF_DIR", "build/model")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        path, shown = block_parameters(work)
        for key, value in shown.items():
            print(f"{key} = {value:.6g}")
        figures = run_model.run(path, work / "model", options.figures)
    except (BenchError, run_model.ModelError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
