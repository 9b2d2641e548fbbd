#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tools/perturb.py   EN timing perturbation runs of the whole macro
# ----------------------------------------------------------------------------

import argparse
import datetime
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "perturb/perturb.toml"
TABLE = ROOT / "doc" / "perturbation.rst"
CORNERS = ["tt", "ss_1v08_m20c", "ff_1v32_85c"]

# CLK rises at 2.0 us and falls at 2.25 us, so these span one period, land
# on both edges and include the nominal instant of 2.375 us.
ENABLE_US = [2.0, 2.1, 2.25, 2.375, 2.45]

# The drop runs raise EN first at the nominal instant. HOLD lasts from 3.5 to
# 7.5 us and SETTLE from 7.5 to 21.5 us, so each drop lies inside its state.
FIRST_US = 2.375
DROP_US = {"HOLD": 5.375, "SETTLE": 12.375}
LOW_US = 0.5
STOP_US = 45

FIGURES = ["wake_us", "final_gain", "gain_20k_db"]


@dataclass
class Run:
    bench: str
    corner: str
    label: str
    settings: dict
    started: bool = False
    finished: bool = False
    values: dict = field(default_factory=dict)
    fault: str = ""
    minutes: float = 0.0

    @property
    def name(self):
        return re.sub(r"[^\w.+-]", "_", f"{self.bench}_{self.corner}_{self.label}")


def plan(corners):
    runs = []
    for corner in corners:
        for bench in ("function", "wake"):
            runs += [Run(bench, corner, f"rises at {instant:g} us", {"ten": f"{instant:g}u"}) for instant in ENABLE_US]
        runs += [Run("wake_again", corner, f"low {instant:g} to {instant + LOW_US:g} us ({state})",
                     {"ten": f"{FIRST_US:g}u", "tdrop": f"{instant:g}u", "tlow": f"{LOW_US:g}u", "tstop": f"{STOP_US:g}u"})
                 for state, instant in DROP_US.items()]
    # the shorter wake runs first, then the function runs
    order = {"wake": 0, "wake_again": 1, "function": 2}
    return sorted(runs, key=lambda run: order[run.bench])


def parse(run, output):
    """Fill run from the summary line that signoff sim prints for its one bench run."""
    lines = [line for line in output.split("\n") if line.startswith(f"{run.bench} {run.corner}") and ": " in line]
    if len(lines) != 1:
        run.fault = f"signoff printed {len(lines)} summary lines for the run"
        return
    summary = lines[0].split(": ", 1)[1].strip()
    pairs = re.findall(r"(\w+)=([^,\s]+)", summary)
    if pairs and ", ".join(f"{name}={value}" for name, value in pairs) == summary:
        values = dict(pairs)
        missing = [name for name in FIGURES if name in expected(run.bench) and name not in values]
        if missing:
            run.fault = f"no {', '.join(missing)} in: {summary}"
            return
        try:
            run.values = {name: float(values[name]) for name in expected(run.bench)}
        except ValueError:
            run.fault = f"a figure is not a number: {summary}"
            return
        run.finished = True
    else:
        run.fault = summary


def expected(bench):
    return ["gain_20k_db"] if bench == "function" else ["wake_us", "final_gain"]


def execute(run, out):
    run.started = True
    # --samples 0 leaves out the mismatch rows that share the wake bench
    command = ["signoff", "sim", CONFIG, run.bench, "--corner", run.corner, "--samples", "0", "-j", "1",
               "--out", str(out / run.name)]
    for name, value in run.settings.items():
        command += ["--at", f"{name}={value}"]
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    run.minutes = (time.monotonic() - start) / 60
    parse(run, result.stdout)
    if not run.finished and not run.fault:
        run.fault = f"signoff exited with {result.returncode}"
    state = "finished" if run.finished else "STOPPED"
    print(f"{run.bench} {run.corner} {run.label}: {state} in {run.minutes:.1f} min {run.fault}", flush=True)
    return run


def checkout():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if commit.returncode:
        raise SystemExit("perturb: not a git checkout, so the table cannot name its commit")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return commit.stdout.strip() + (" with uncommitted changes" if changed else "")


def cell(run, name):
    if name not in run.values:
        return ""
    return f"{run.values[name]:.4g}"


def table(runs, command, started, commit):
    header = ["Bench", "Corner", "EN", "Finished", "wake_us", "final_gain", "gain_20k_db", "Minutes"]
    rows = [[run.bench, run.corner, run.label, "yes" if run.finished else "no" if run.minutes else "not run",
             cell(run, "wake_us"), cell(run, "final_gain"), cell(run, "gain_20k_db"),
             f"{run.minutes:.1f}" if run.minutes else ""]
            for run in runs]
    widths = [max(len(text) for text in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)

    def line(words):
        return " ".join(word.ljust(width) for word, width in zip(words, widths)).rstrip()

    stopped = [run for run in runs if run.minutes and not run.finished]
    missing = [run for run in runs if not run.minutes]
    text = [
        ".. Generated by tools/perturb.py (make perturb). Do not edit.",
        "",
        "Perturbation runs",
        "=================",
        "",
        "1. Runs",
        "-------",
        "",
        "The function and wake benches were run with the EN rising edge moved across",
        f"one clock period, and the wake bench with EN dropped for {LOW_US:g} us and raised again during",
        "HOLD and during SETTLE, at each corner. The wake-up of those runs counts from",
        "the second rising edge of EN. The table was written by",
        f"``{command}``, started {started:%Y-%m-%d %H:%M} UTC, on commit {commit}.",
        "",
        "2. Results",
        "----------",
        "",
        "The table below gives one row a run. Minutes are wall-clock minutes of the",
        "run, with the given number of runs side by side.",
        "",
        rule, line(header), rule, *[line(row) for row in rows], rule,
        "",
    ]
    if stopped:
        text += ["3. Runs that stopped", "--------------------", "",
                 f"{len(stopped)} of {len(runs)} runs stopped. Each is listed below with what ngspice or the measure reported.", ""]
        text += [f"- {run.bench} {run.corner} {run.label}: {run.fault}" for run in stopped]
        text.append("")
    elif not missing:
        text += [f"Every one of the {len(runs)} runs finished.", ""]
    if missing:
        text += [f"{len(missing)} of {len(runs)} runs were not run or not finished when the table was written,",
                 "so the table is incomplete.", ""]
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser(description="Run the whole-macro benches with EN moved and toggled.")
    parser.add_argument("--jobs", type=int, default=3, help="simulations side by side (default 3)")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="one corner (default all three)")
    parser.add_argument("--out", default="build/perturb", help="folder for the runs")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    started = datetime.datetime.now(datetime.timezone.utc)
    commit = checkout()
    command = "python3 tools/perturb.py " + " ".join(sys.argv[1:])
    runs = plan(arguments.corner or CORNERS)
    out = (ROOT / arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    listed = sorted(runs, key=lambda run: (["function", "wake", "wake_again"].index(run.bench),
                                           CORNERS.index(run.corner)))
    lock = threading.Lock()

    # The table is rewritten after every run, so an interrupted pass still leaves one.
    def one(run):
        execute(run, out)
        with lock:
            TABLE.write_text(table(listed, command.strip(), started, commit))

    TABLE.write_text(table(listed, command.strip(), started, commit))
    with ThreadPoolExecutor(arguments.jobs) as pool:
        list(pool.map(one, runs))
    stopped = sum(not run.finished for run in runs)
    print(f"{len(runs) - stopped} of {len(runs)} runs finished; table in {TABLE.relative_to(ROOT)}")
    return 1 if stopped else 0


if __name__ == "__main__":
    sys.exit(main())
