#!/usr/bin/env python3
"""CPU time and output figures of the cost bench under several sets of transient options."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

PERIOD_US = 1e6 / 345.6e3
WINDOW_US = 80.0
OUTPUTS = ["vout_30_mv", "vout_50_mv", "vout_70_mv", "vout_80_mv"]
FIGURES = OUTPUTS + ["vcm_80_mv", "ready_us"]
LIMIT_UV = 20.0  # against the configuration's run, on every differential output
READY_LIMIT_US = 0.01

# Names as rusage prints them
STATISTICS = {
    "cpu_s": "Total analysis time (seconds)",
    "tran_s": "Transient analysis time",
    "points": "Transient timepoints",
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "iterations": "Transient iterations",
    "load_s": "Transient load time",
}

SEQUENCER = Path("build/rtl/sequencer_cosim.vvp")
BENCH_ENTRY = '\n[[bench]]\nname = "cost"\ndeck = "benches/cost.sp"\nminutes = 30\n'

# OPTION SETS
# Each set gives its whole .option line (after the seed), its init lines and its tran line. None
# keeps the configuration's options or init lines, or the deck's tran line.
BASE = "klu bypass=0 abstol=1e-10 chgtol=1e-13"
SETS = [
    ("a", "the configuration's", None, None, None),
    ("b", "Gear, order 2", f"{BASE} method=gear maxord=2", None, None),
    ("c", "trapezoidal without xmu", BASE, None, None),
    ("d", "xtrtol = 14", f"{BASE} xmu=0.4", ["set xtrtol=14"], None),
    ("e", "tmax = 1 us", f"{BASE} xmu=0.4", None, "tran 200n 80u 0 1u"),
    ("f", "vntol = 1e-5", f"{BASE} xmu=0.4 vntol=1e-5", None, None),
    ("r", "reference, reltol = 1e-4", f"{BASE} xmu=0.4 reltol=1e-4", None, None),
]
REFERENCE = "r"


class CostError(Exception):
    pass


# LOG PARSING
def read_statistics(text):
    values = {}
    for key, label in STATISTICS.items():
        found = re.findall(rf"^{re.escape(label)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise CostError(f"'{label}' printed {len(found)} times, expected once")
        try:
            value = float(found[0])
        except ValueError:
            raise CostError(f"'{label}' is not a number: {found[0]}") from None
        if not math.isfinite(value) or value < 0:
            raise CostError(f"'{label}' is not a count or a time: {found[0]}")
        values[key] = value
    if values["points"] < 1 or values["iterations"] < values["accepted"]:
        raise CostError("the statistics do not describe a finished transient")
    return values


def read_figures(text):
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise CostError(f"figure {name} printed {len(found)} times, expected once")
        try:
            value = float(found[0])
        except ValueError:
            raise CostError(f"figure {name} is not a number: {found[0]}") from None
        if not math.isfinite(value):
            raise CostError(f"figure {name} is not finite: {found[0]}")
        values[name] = value
    return values


def read_run(log):
    if not log.is_file():
        raise CostError(f"{log} is missing")
    text = log.read_text(errors="replace")
    if re.search(r"^\s*(Error|ERROR|Fatal|FATAL)\b|Timestep too small|simulation\(s\) aborted", text, re.M):
        raise CostError(f"{log} reports an error")
    return {**read_statistics(text), **read_figures(text)}


# RUNS
def configuration(config, out):
    text = Path(config).read_text()
    if not any(bench.get("name") == "cost" for bench in tomllib.loads(text).get("bench", [])):
        text += BENCH_ENTRY
    path = out / Path(config).name
    path.write_text(text)
    return path


# signoff sim takes no single mismatch sample, so seeds 1 and 2 run here and only seed 1 is kept.
# Every other set reruns ngspice by hand on copies of these run folders, one run a sample.
def prepare(config, out):
    runs = [
        ["signoff", "sim", str(config), "cost", "--corner", "tt", "--out", str(out / "nominal")],
        ["signoff", "sim", str(config), "cost", "--corner", "tt", "--samples", "2", "-j", "1",
         "--out", str(out / "mismatch")],
    ]
    logs = [out / "nominal.log", out / "mismatch.log"]
    processes = [subprocess.Popen(command, stdout=log.open("w"), stderr=subprocess.STDOUT)
                 for command, log in zip(runs, logs)]
    for process, command, log in zip(processes, runs, logs):
        if process.wait() != 0:
            raise CostError(f"{' '.join(command)} failed, see {log}")
    return {
        "nominal": out / "nominal" / "spec" / "cost" / "tt",
        "seed 1": out / "mismatch" / "spec" / "cost" / "tt_sample_1",
    }


def start_up_file(folder, config, init):
    """The start-up file that signoff wrote, with the configuration's init lines swapped for the set's."""
    configured = [str(line) for line in tomllib.loads(Path(config).read_text()).get("spice", {}).get("init", [])]
    command = (folder / "run.log.cmd").read_text()
    source = Path(folder).parents[2] / "spice" / ".spiceinit"
    if not source.is_file() or "ngspice -b" not in command:
        raise CostError(f"{folder} is not a run folder of signoff sim")
    lines = [line for line in source.read_text().splitlines() if line not in configured]
    return "\n".join(lines + list(init)) + "\n"


def check_sequencer(folder, image):
    """The run folder's d_cosim image must be the one copied before the runs started."""
    links = list(folder.glob("cosim*"))
    if len(links) != 1 or links[0].resolve() != SEQUENCER.resolve():
        raise CostError(f"{folder} does not simulate {SEQUENCER}")
    if links[0].read_bytes() != image.read_bytes():
        raise CostError(f"{SEQUENCER} was rebuilt while the cost bench ran")


def rerun(source, target, config, options, init, tran, image):
    target = target.resolve()
    if target.exists():
        shutil.rmtree(target)
    (target / "spice").mkdir(parents=True)

    # The sequencer image is copied, not linked, so that a rebuild of the RTL during the runs
    # cannot reach some sets and not others.
    for item in source.iterdir():
        if item.name.startswith("cosim"):
            shutil.copy2(image, target / item.name)
        elif item.name == "run.sp" or item.suffix == ".spice":
            shutil.copy2(item, target / item.name)

    deck = (target / "run.sp").read_text()
    deck, count = re.subn(r"^(\.option seed=\S+) .*$", lambda match: f"{match[1]} {options}", deck, flags=re.M)
    if count != 1:
        raise CostError(f"{source}/run.sp has {count} .option lines from signoff, expected one")
    if tran:
        deck, count = re.subn(r"^tran .*$", tran, deck, flags=re.M)
        if count != 1:
            raise CostError(f"{source}/run.sp has {count} tran lines, expected one")
    (target / "run.sp").write_text(deck)
    (target / "spice" / ".spiceinit").write_text(start_up_file(source, config, init))

    environment = {**os.environ, "SPICE_USERINIT_DIR": str(target / "spice"), "OMP_NUM_THREADS": "1"}
    with (target / "run.log").open("w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, env=environment, stdout=log,
                       stderr=subprocess.STDOUT, check=False)

    # ngspice runs on without its start-up file when it cannot find it, and then drops trtol to 1
    # and parses the kit without HSPICE compatibility, so the note that the file's ngbehavior gives
    # must be in both logs.
    expected = re.findall(r"^Note: Compatibility modes selected.*$", (source / "run.log").read_text(errors="replace"), re.M)
    found = re.findall(r"^Note: Compatibility modes selected.*$", (target / "run.log").read_text(errors="replace"), re.M)
    if found != expected:
        raise CostError(f"{target}/run.log shows that ngspice did not read the start-up file")
    return target / "run.log"


# RECORD
def table(name, rows, reference, tight):
    lines = [f"## {name}",
             f"{'set':>3} {'cpu_s':>8} {'s/clock':>8} {'points':>7} {'rejected':>8} {'iter':>7} {'load_s':>7} "
             + " ".join(f"{'d' + figure[5:7] + '_uv':>7}" for figure in OUTPUTS)
             + f" {'dcm_uv':>8} {'ready_us':>8} {'max_a_uv':>8} {'max_r_uv':>8} verdict"]
    for label, run in rows:
        if isinstance(run, str):
            lines.append(f"{label:>3} failed: {run}")
            continue
        differences = [1000 * (run[figure] - reference[figure]) for figure in OUTPUTS]
        from_a = max(abs(value) for value in differences)
        from_r = max(abs(1000 * (run[figure] - tight[figure])) for figure in OUTPUTS)
        ready_moved = abs(run["ready_us"] - reference["ready_us"]) > READY_LIMIT_US
        if run is reference or run is tight:
            verdict = "reference"
        elif ready_moved or min(from_a, from_r) > LIMIT_UV:
            verdict = "rejected"
        else:
            verdict = "acceptable"
        lines.append(
            f"{label:>3} {run['cpu_s']:8.1f} {run['cpu_s'] / (WINDOW_US / PERIOD_US):8.2f} {run['points']:7.0f} "
            f"{run['rejected']:8.0f} {run['iterations']:7.0f} {run['load_s']:7.1f} "
            + " ".join(f"{value:7.2f}" for value in differences)
            + f" {1000 * (run['vcm_80_mv'] - reference['vcm_80_mv']):8.2f} {run['ready_us']:8.3f}"
            f" {from_a:8.2f} {from_r:8.2f} {verdict}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("--out", default="build/sim/cost")
    parser.add_argument("--record", default="doc/runs/sim_cost.txt")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    out = Path(args.out)
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    configured = tomllib.loads(Path(args.config).read_text()).get("spice", {})
    try:
        if not SEQUENCER.is_file():
            raise CostError(f"{SEQUENCER} is missing (make rtl)")
        image = out / SEQUENCER.name
        shutil.copy2(SEQUENCER, image)
        config = configuration(args.config, out)
        sources = prepare(config, out)
        for source in sources.values():
            check_sequencer(source, image)
        jobs = {}
        with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
            for label, _, options, init, tran in sorted(SETS[1:], key=lambda entry: entry[0] != REFERENCE):
                for sample, source in sources.items():
                    target = out / "sets" / label / sample.replace(" ", "_")
                    jobs[label, sample] = pool.submit(rerun, source, target, args.config, options,
                                                      configured.get("init", []) if init is None else init, tran, image)
        runs = {}
        for (label, sample), job in jobs.items():
            try:
                runs[label, sample] = read_run(job.result())
            except CostError as error:
                if label == REFERENCE:
                    raise
                runs[label, sample] = str(error)
        for sample, source in sources.items():
            runs["a", sample] = read_run(source / "run.log")
    except CostError as error:
        print(f"sim_cost: {error}", file=sys.stderr)
        return 1

    lines = [f"# Written by make cost: signoff sim {args.config} cost at tt (nominal and mismatch seed 1), "
             f"0 to {WINDOW_US:g} us, option sets " + ", ".join(label for label, *_ in SETS) + ", one ngspice run each",
             "# cpu_s is ngspice's total analysis time, s/clock divides it by the clocks simulated, and the",
             "# differences are from set a, in uV at the instants of the deck, and max_a_uv and max_r_uv are the",
             f"# largest over the differential outputs from sets a and {REFERENCE}. A set is acceptable when its outputs stay",
             f"# within {LIMIT_UV:g} uV of set a or of set {REFERENCE} in both runs and ready does not move. Set a is",
             "# signoff sim's own run, and every other set reruns its deck with the same netlists and sequencer image.",
             "",
             "## Option sets"]
    for label, description, options, init, tran in SETS:
        options = options if options is not None else configured.get("options", "")
        init = init if init is not None else configured.get("init", [])
        lines.append(f"{label}  {description}: options = \"{options}\", init = {init}"
                     + (f", {tran}" if tran else ""))
    for sample in ("nominal", "seed 1"):
        lines += [""] + table(sample, [(label, runs[label, sample]) for label, *_ in SETS], runs["a", sample],
                              runs[REFERENCE, sample])

    record = Path(args.record)
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    failed = [label for (label, _), run in runs.items() if isinstance(run, str)]
    if failed:
        print(f"sim_cost: sets {', '.join(sorted(set(failed)))} failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
