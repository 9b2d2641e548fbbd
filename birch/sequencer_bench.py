# ----------------------------------------------------------------------------
# birch/sequencer_bench.py   Icarus runs of the sequencer benches
# ----------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "sequencer"
SYNTHESIS = ROOT / "tools" / "synth_sequencer.tcl"
CELL_MODELS = ("sg13g2_udp.v", "sg13g2_stdcell.v")

MODEL_SEEDS = (1, 2, 3, 4, 5)
RANDOM_START_SEEDS = tuple(range(11, 27))
UNKNOWN_START_SEEDS = (31, 32)
NETLIST_MODEL_SEEDS = (41,)
NETLIST_RESET_SEEDS = (51, 52)

FIGURE = re.compile(r"^([a-z_]+) = (-?\d+)$")
DETAIL = re.compile(r"^(fail|unknown): \S")
REQUIRED = {
    "sequencer_tb": ("checks", "gated_edges_off", "gated_edges_ready", "failures"),
    "sequencer_reset_tb": ("checks", "unknown_outputs", "gated_edges_off", "gated_edges_ready",
                           "failures"),
}


class BenchError(Exception):
    pass


# ============================================================================
# Bench output
# ============================================================================

def parse(text, bench):
    """Figures of one bench run; every line must be understood."""
    figures = {}
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line:
            continue
        if ended:
            raise BenchError(f"{bench}: line {number} after the end marker: {line!r}")
        if line == f"end of {bench}":
            ended = True
            continue
        match = FIGURE.match(line)
        if match:
            name = match.group(1)
            if name in figures:
                raise BenchError(f"{bench}: {name} printed twice")
            figures[name] = int(match.group(2))
        elif not DETAIL.match(line):
            raise BenchError(f"{bench}: line {number} not understood: {line!r}")

    if not ended:
        raise BenchError(f"{bench}: the run did not reach its end marker")
    for name in REQUIRED[bench]:
        if name not in figures:
            raise BenchError(f"{bench}: no {name} printed")
    if figures["checks"] <= 0:
        raise BenchError(f"{bench}: no check was made")
    return figures


# ============================================================================
# Tools
# ============================================================================

def run(command, log, cwd=None, env=None):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=output,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-15:])
        raise BenchError(f"{command[0]} exited with {result.returncode} (log {log}):\n{tail}")
    return Path(log).read_text()


def compile_bench(sources, output, defines=()):
    command = ["iverilog", "-g2012", "-I", str(BENCHES), *[f"-D{name}" for name in defines], "-o", str(output),
               *[str(source) for source in sources]]
    run(command, output.with_suffix(".compile.log"))


def simulate(image, bench, seed, options, log):
    text = run(["vvp", "-n", str(image), f"+seed={seed}", *options], log)
    return parse(text, bench)


def synthesise(rtl, work):
    """The project's synthesis script on a copy of the RTL, in work."""
    (work / "rtl").mkdir(parents=True, exist_ok=True)
    shutil.copyfile(rtl, work / "rtl" / "sequencer.sv")
    env = dict(os.environ, TMPDIR="/tmp")
    run(["yosys", "-q", "-c", str(SYNTHESIS)], work / "synth.log", cwd=work, env=env)
    netlist = work / "build" / "sequencer" / "sequencer.v"
    if not netlist.is_file():
        raise BenchError(f"yosys wrote no {netlist}")
    return netlist


def cell_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    folder = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / name for name in CELL_MODELS]
    for model in models:
        if not model.is_file():
            raise BenchError(f"{model} is missing")
    return models


# ============================================================================
# Runs
# ============================================================================

def run_all(rtl, work):
    for tool in ("iverilog", "vvp", "yosys"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    rtl = Path(rtl).resolve()
    if not rtl.is_file():
        raise BenchError(f"{rtl} is missing")
    work.mkdir(parents=True, exist_ok=True)

    model_bench = BENCHES / "sequencer_tb.sv"
    reset_bench = BENCHES / "sequencer_reset_tb.sv"
    netlist = synthesise(rtl, work / "synthesis")

    model_image = work / "sequencer_tb.vvp"
    reset_image = work / "sequencer_reset_tb.vvp"
    netlist_model_image = work / "sequencer_tb_netlist.vvp"
    netlist_reset_image = work / "sequencer_reset_tb_netlist.vvp"
    # The RTL instantiates the kit's clock gate, so every image takes the cell models
    models = cell_models()
    compile_bench([model_bench, *models, rtl], model_image)
    compile_bench([reset_bench, *models, rtl], reset_image)
    compile_bench([model_bench, *models, netlist], netlist_model_image)
    compile_bench([reset_bench, *models, netlist], netlist_reset_image, defines=["NETLIST"])

    runs = []
    runs += [(model_image, "sequencer_tb", seed, [], "model") for seed in MODEL_SEEDS]
    runs += [(reset_image, "sequencer_reset_tb", seed, [], "random")
             for seed in RANDOM_START_SEEDS]
    runs += [(reset_image, "sequencer_reset_tb", seed, ["+unknown"], "unknown")
             for seed in UNKNOWN_START_SEEDS]
    runs += [(netlist_model_image, "sequencer_tb", seed, [], "netlist_model")
             for seed in NETLIST_MODEL_SEEDS]
    runs += [(netlist_reset_image, "sequencer_reset_tb", seed, [], "netlist_reset")
             for seed in NETLIST_RESET_SEEDS]

    totals = dict.fromkeys(("failures", "unknown_outputs", "gated_edges_off", "gated_edges_ready"), 0)
    for image, bench, seed, options, kind in runs:
        log = work / f"{kind}_{seed}.log"
        figures = simulate(image, bench, seed, options, log)
        for name in totals:
            totals[name] += figures.get(name, 0)
        print(f"{kind} seed {seed}: failures {figures['failures']}, "
              f"unknown outputs {figures.get('unknown_outputs', '-')}, "
              f"gated clock edges {figures['gated_edges_off']} off "
              f"and {figures['gated_edges_ready']} in READY, "
              f"checks {figures['checks']}", file=sys.stderr)
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus benches of the sequencer")
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "sequencer.sv"))
    parser.add_argument("--work", help="folder for compiled benches and logs")
    args = parser.parse_args(argv)

    if args.work:
        work = Path(args.work)
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]) / "sequencer_bench"
    else:
        work = ROOT / "build" / "sequencer" / "bench"

    try:
        totals = run_all(args.rtl, work.resolve())
    except BenchError as error:
        print(f"sequencer_bench: {error}", file=sys.stderr)
        return 1

    for name, value in totals.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
