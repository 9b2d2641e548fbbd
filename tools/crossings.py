#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tools/crossings.py   block benches at the corner crossings
# ----------------------------------------------------------------------------
"""Runs each block's shortest bench at the corner crossings of
crossings/crossings.toml with `signoff sim`, one corner a process and run
folder, and writes doc/crossings.rst from what the runs print. Rows of the
specification keep the verdict that signoff prints for them. Block figures
without a row are held to the design limits below."""

import argparse
import datetime
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/crossings.toml"
CROSSINGS = ("ss_1v08_85c", "ff_1v08_85c", "ff_1v32_m20c", "ss_1v08_m20c_rc_bcs", "ff_1v32_85c_rc_wcs")
BENCHES = ("ota_open", "loop", "bias", "clockgen", "switch_ron", "sequencer_gates", "response", "powerdown")

# ============================================================================
# Design limits of block figures without a row
# ============================================================================
# (bench, figure): (least, greatest, where the limit comes from)

BLOCK_LIMITS = {
    ("ota_open", "op_ok"):           (1, None, "operating point within 5 mV of VSG"),
    ("ota_open", "gain_db"):         (60, None, "OTA DC gain of the specification"),
    ("ota_open", "pm_half_deg"):     (55, None, "the specification's OTA phase margin, on the bench's feedback of 0.5 into 2 pF"),
    ("ota_open", "pm_unity_deg"):    (55, None, "the specification's OTA phase margin, on the bench's feedback of 1 into 1.3 pF"),
    ("ota_open", "pd_na"):           (None, 50, "power-down budget of one OTA"),
    ("loop", "state_ok"):            (1, None, "clock held in its phase and reset latch released"),
    ("bias", "start_off"):           (1, None, "bias off before ON rises"),
    ("clockgen", "nonoverlap_ns"):   (1, None, "phases never overlap"),
    ("clockgen", "late_ns"):         (1, None, "late phases open after early ones"),
    ("clockgen", "edge_delay_ns"):   (None, 25, "every phase edge within 25 ns of its CLK edge"),
    ("clockgen", "pd_levels_ok"):    (1, None, "phase lines at their off levels in power-down"),
    ("clockgen", "pd_clk_low_na"):   (None, 50, "power-down budget of the clock generator"),
    ("clockgen", "pd_clk_high_na"):  (None, 50, "power-down budget of the clock generator"),
    ("switch_ron", "tg_rc_ns"):      (None, 10, "switch RC budget"),
    ("switch_ron", "nsw_rc_ns"):     (None, 10, "switch RC budget"),
    ("sequencer_gates", "counts_ok"): (1, None, "8 clocks of HOLD, 28 of SETTLE, READY 38 to 39 clocks after EN"),
    ("sequencer_gates", "off_ok"):   (1, None, "EN low turns every output off within one clock"),
    ("response", "start_ok"):        (1, None, "clock generator starts from its power-down state"),
    ("powerdown", "off_state_ok"):   (1, None, "ON low and RST high with EN low"),
}

FIGURES = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<conditions>(?: \w+=\S+)*): (?P<figures>.*)$")
ROW = re.compile(r"^row (?P<row>\w+), (?P<status>[^:]+): (?P<value>\S+) (?P<unit>\S*) ?\((?P<limit>[^)]*)\)"
                 r"(?: at (?P<where>[^;]*))?")


class CrossingError(Exception):
    pass


# ============================================================================
# Parsing
# ============================================================================

def parse(text, corner):
    """Figures, row verdicts and failed runs that one `signoff sim` run printed for one corner."""
    figures = {}
    rows = []
    failed = []
    for line in text.splitlines():
        if found := ROW.match(line):
            rows.append(found.groupdict())
            continue
        found = FIGURES.match(line)
        if not found or found["corner"] != corner:
            continue
        conditions = found["conditions"].strip()
        if "=" not in found["figures"].split(", ")[0]:
            failed.append((found["bench"], conditions, found["figures"][:100]))
            continue
        for item in found["figures"].split(", "):
            name, equals, value = item.partition("=")
            if not equals:
                raise CrossingError(f"{corner}: unparsed figure {item!r} in: {line[:80]}")
            try:
                number = float(value)
            except ValueError:
                continue  # a range a..b of a swept measure, not a figure
            figures.setdefault((found["bench"], name), []).append((conditions, number))
    return figures, rows, failed


PRINTED = re.compile(r"^\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def read_runs(folder, corner):
    """Figures that each run of one corner printed in its run.log and post.log.

    signoff's own summary line cuts a long list of figures short, so the
    logs of the runs are read as well. The condition is the run folder's
    name less the corner.
    """
    figures = {}
    for run in sorted(Path(folder).glob(f"spec/*/{corner}*")):
        if not run.is_dir():
            continue
        suffix = run.name[len(corner):].strip("_")
        if suffix.startswith("sample"):
            continue
        conditions = re.sub(r"([a-z]+)_([-\w.]+?)(?=_[a-z]|$)", r"\1=\2", suffix).replace("_", " ")
        for log in ("run.log", "post.log"):
            path = run / log
            if not path.is_file():
                continue
            for line in path.read_text(errors="replace").splitlines():
                if found := PRINTED.match(line):
                    figures.setdefault((run.parent.name, found["name"]), []).append(
                        (conditions, float(found["value"])))
    return figures


def judge(figures, benches):
    """(bench, figure, condition, limit, value, status) of each block figure."""
    lines = []
    for (bench, name), (least, greatest, reason) in BLOCK_LIMITS.items():
        if bench not in benches:
            continue
        found = figures.get((bench, name))
        limit = " and ".join(text for text in (
            f"at least {least:g}" if least is not None else "",
            f"at most {greatest:g}" if greatest is not None else "") if text)
        if not found:
            lines.append((bench, name, "", f"{limit} ({reason})", "", "not measured"))
            continue
        for conditions, value in found:
            met = (least is None or value >= least) and (greatest is None or value <= greatest)
            lines.append((bench, name, conditions, f"{limit} ({reason})", f"{value:.4g}",
                          "met" if met else "missed"))
    return lines


# ============================================================================
# Runs
# ============================================================================

def run_corner(corner, benches, out):
    folder = out / corner
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--schematic", "-j", "1",
               "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(result.stdout + result.stderr)
    return corner, result.returncode, result.stdout + result.stderr


def rst_table(title, header, lines):
    text = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header, *lines]:
        text.append(f"   * - {row[0] or ' '}")
        text.extend(f"     - {cell or ' '}" for cell in row[1:])
    return "\n".join(text) + "\n"


def document(results, benches, command, out=None):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    source = f"commit {commit}" + (" with uncommitted changes" if dirty else "")
    today = datetime.date.today().isoformat()
    parts = [
        "=================================",
        "birch-lowpass corner crossings",
        "=================================",
        "",
        ".. Generated by tools/crossings.py. Do not edit.",
        "",
        "Each block's shortest bench was run once at the crossings of the",
        "specification's ranges that the three sign-off corners leave out, on the",
        f"schematics of {source}, by ``{command}`` on {today}. Rows of the",
        "specification carry the verdict that signoff printed for them. Block",
        "figures without a row are held to the design limit named beside them.",
        "A bench that did not finish is listed as not measured.",
        "",
    ]
    missed = []
    for number, (corner, code, text) in enumerate(results, start=1):
        figures, rows, failed = parse(text, corner)
        logged = read_runs(out / corner, corner) if out else {}
        for key, found in logged.items():
            figures[key] = found
        lines = judge(figures, benches)
        row_lines = [(row["row"], row["where"] or corner, row["limit"], f"{row['value']} {row['unit']}".strip(),
                      row["status"]) for row in rows]
        heading = f"{number}. {corner}"
        parts += [heading, "=" * len(heading), ""]
        if code != 0:
            parts += [f"signoff sim exited with code {code}; its log is build/crossings/{corner}/sim.log.", ""]
            missed.append((corner, "signoff sim", f"exit {code}"))
        for bench, conditions, reason in failed:
            parts += [f"The {bench} run {conditions} gave no figures: {reason}", ""]
            missed.append((corner, f"{bench} {conditions}".strip(), "no figures"))
        parts.append("The rows of the specification gave the figures below.\n")
        parts.append(rst_table(f"Rows at {corner}", ("Row", "Where", "Limit", "Worst", "Status"), row_lines))
        parts.append("The block figures gave the values below.\n")
        parts.append(rst_table(f"Block figures at {corner}",
                               ("Bench", "Figure", "Condition", "Limit", "Value", "Status"), lines))
        missed += [(corner, row["row"], row["status"]) for row in rows if not row["status"].startswith("met")]
        missed += [(corner, f"{line[0]}.{line[1]}", line[5]) for line in lines if line[5] != "met"]
    heading = f"{len(results) + 1}. Misses"
    parts += [heading, "=" * len(heading), ""]
    if missed:
        parts.append("The runs above missed the items below.\n")
        parts.append(rst_table("Misses", ("Crossing", "Item", "Status"), missed))
    else:
        parts.append("Every row and block figure above was met.\n")
    return "\n".join(parts), missed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3, help="corners run at once")
    parser.add_argument("--corners", default=",".join(CROSSINGS))
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "crossings")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "crossings.rst")
    parser.add_argument("--no-run", action="store_true", help="document the runs already in --out")
    args = parser.parse_args()
    corners = [corner for corner in args.corners.split(",") if corner]
    benches = [bench for bench in args.benches.split(",") if bench]
    if unknown := [corner for corner in corners if corner not in CROSSINGS]:
        sys.exit(f"crossings: unknown crossing {', '.join(unknown)}")
    if args.jobs < 1:
        sys.exit("crossings: --jobs must be 1 or more")

    if args.no_run:
        results = []
        for corner in corners:
            log = args.out / corner / "sim.log"
            if not log.is_file():
                sys.exit(f"crossings: {log} is missing, run without --no-run first")
            results.append((corner, 0, log.read_text()))
    else:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda corner: run_corner(corner, benches, args.out), corners))
    command = "make crossings"
    try:
        text, missed = document(results, benches, command, args.out)
    except CrossingError as error:
        sys.exit(f"crossings: {error}")
    args.doc.write_text(text)
    print(f"crossings: wrote {args.doc.relative_to(ROOT)}, {len(missed)} misses")
    for corner, item, status in missed:
        print(f"  {corner}: {item} {status}")


if __name__ == "__main__":
    main()
