#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tools/datasheet.py   datasheet from the last whole sign-off run
# ----------------------------------------------------------------------------

import argparse
import csv
import hashlib
import itertools
import json
import os
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from birch import filter as biquad
from birch import response, valid_window, waveform

sys.path.insert(0, str(ROOT / "tools"))
import results_table

TOOL = "tools/datasheet.py"
MACRO = "birch_lowpass"
OTA = "ota"
CONFIGURATIONS = {MACRO: "signoff/birch_lowpass.toml", OTA: "signoff/ota.toml",
                  "bias": "signoff/bias.toml", "clockgen": "signoff/clockgen.toml",
                  "network": "signoff/network.toml"}
LEAF_TITLES = {OTA: "OTA", "bias": "bias", "clockgen": "clock generator",
               "network": "switched-capacitor network"}
WAKE_CORNER = "ss_1v08_m20c"
CLOCK_HZ = 2e6
PLACEHOLDER = re.compile(r"^\{\{(\w+)\}\}$")

# Benches whose figures come from no transistor netlist
# The same words as the README's results table
SOURCES = {"model": "model", **results_table.COMMAND_SOURCES}


class DatasheetError(Exception):
    pass


# ============================================================================
# Configuration
# ============================================================================

def read_configuration(root, path, seen=()):
    """A sign-off configuration with its include files merged, included first."""
    if path in seen:
        raise DatasheetError(f"{path}: includes itself")
    try:
        own = tomllib.loads((root / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    includes = own.pop("include", [])
    merged = {}
    for include in [includes] if isinstance(includes, str) else includes:
        merge(merged, read_configuration(root, include, seen + (path,)))
    merge(merged, own)
    return merged


def merge(into, extra):
    for key, value in extra.items():
        if isinstance(value, list) and isinstance(into.get(key), list):
            into[key] = into[key] + value
        elif isinstance(value, dict) and isinstance(into.get(key), dict):
            into[key] = {**into[key], **value}
        else:
            into[key] = value


def corners_of(configuration):
    return [corner["name"] for corner in configuration.get("corner", [])]


def typical_corner(configuration):
    for corner in configuration.get("corner", []):
        if corner.get("process") == "tt":
            return corner["name"]
    return corners_of(configuration)[0]


def row_corners(configuration, spec):
    if "corners" in spec:
        return list(spec["corners"])
    if "samples" in spec:
        return [typical_corner(configuration)]
    return corners_of(configuration)


def conditions(spec):
    """The where column that each value of a row carries after its corner."""
    if "samples" in spec and "statistic" in spec:
        return {f"{spec['statistic']} of {spec['samples']} samples"}
    if "samples" in spec:
        return {f"sample {index}" for index in range(1, spec["samples"] + 1)}
    if "at" in spec:
        names = sorted(spec["at"])
        choices = [spec["at"][name] if isinstance(spec["at"][name], list) else [spec["at"][name]]
                   for name in names]
        return {" ".join(f"{name}={value:g}" if isinstance(value, float) else f"{name}={value}"
                         for name, value in zip(names, combination))
                for combination in itertools.product(*choices)}
    return {""}


def read_pending(path):
    """Keys of signoff/pending with their reasons."""
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    entries = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        entries[key] = reason.strip()
    return entries


# ============================================================================
# Run
# ============================================================================

def read_report(root, build, name):
    path = build / "signoff" / name / "report.json"
    shown = display(root, path)
    if not path.is_file():
        raise DatasheetError(f"{shown}: no report; the whole sign-off run (signoff run) must come first")
    try:
        report = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{shown}: {error}") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{shown}: not a report")
    if report.get("name") != name:
        raise DatasheetError(f"{shown}: names the configuration {report.get('name')!r}, not {name}")
    if not report.get("verdict"):
        raise DatasheetError(f"{shown}: no verdict, so the run did not finish")
    if report["verdict"] == "PARTIAL":
        raise DatasheetError(f"{shown}: verdict PARTIAL, not a whole run")
    if report.get("not_run"):
        raise DatasheetError(f"{shown}: a partial run, not run: {', '.join(map(str, report['not_run']))}")
    for key in ("version", "inputs", "checks"):
        if key not in report:
            raise DatasheetError(f"{shown}: no {key}")
    return report


def check_inputs(root, report, path):
    """Every input of the run must equal the file in the working tree."""
    for name, digest in report["inputs"].items():
        target = Path(os.path.normpath(root / name))
        if not target.is_file():
            raise DatasheetError(f"{path}: input {name} is gone from the checkout, so the run is stale")
        if hashlib.sha256(target.read_bytes()).hexdigest() != digest:
            raise DatasheetError(f"{path}: input {name} differs from the checkout, so the run is stale")


def read_values(path, corners, shown):
    """(row, corner, condition, value, unit, netlist) of each line of a values.csv."""
    if not path.is_file():
        raise DatasheetError(f"{shown}: no values; run signoff run first")
    try:
        values = results_table.read_values(path)
    except results_table.TableError as error:
        raise DatasheetError(str(error).replace(str(path), shown)) from None
    for row, corner, *_ in values:
        if corner not in corners:
            raise DatasheetError(f"{shown}: row {row} at {corner!r}, which is not a corner of the configuration")
    return values


def margin(spec, value):
    """Distance inside the nearer limit; negative outside."""
    found = []
    if "min" in spec:
        found.append(value - spec["min"])
    if "max" in spec:
        found.append(spec["max"] - value)
    return min(found)


def source(configuration, spec, netlist):
    bench = spec["figure"].split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    if netlist == "layout" or (netlist is None and "layout" in configuration.get("library", {})):
        return "extracted layout"
    extracted = [cell["name"].upper() for cell in configuration.get("cell", []) if "layout" in cell]
    return "schematic, " + ", ".join(extracted) + " extracted" if extracted else "schematic"


class Run:
    """The whole sign-off run of one configuration, checked against the checkout."""

    def __init__(self, root, build, name, configuration, pending):
        self.name = name
        self.configuration_path = configuration
        self.configuration = read_configuration(root, configuration)
        self.report = read_report(root, build, name)
        report_path = display(root, build / "signoff" / name / "report.json")
        check_inputs(root, self.report, report_path)
        self.values_path = build / "signoff" / name / "spec" / "values.csv"
        self.values_shown = display(root, self.values_path)
        corners = corners_of(self.configuration)
        values = read_values(self.values_path, corners, self.values_shown)
        self.rows = self.collect(values, pending)
        self.check_limits(report_path)

    def collect(self, values, pending):
        specs = {spec["name"]: spec for spec in self.configuration.get("spec", [])}
        for row, *_ in values:
            if row not in specs:
                raise DatasheetError(f"{self.values_shown}: row {row} is not in {self.configuration_path}")

        # A stretch row gates nothing, so signoff lists no failure for it when its bench is not built yet
        benches = {bench.get("name") for bench in self.configuration.get("bench", [])}
        rows = []
        for name, spec in specs.items():
            excused = (f"{self.name}:spec:{name}" in pending
                       or (spec.get("stretch") and spec["figure"].split(".")[0] not in benches))
            expected = conditions(spec)
            entry = {"name": name, "spec": spec, "corners": {}}
            for corner in row_corners(self.configuration, spec):
                found = [value for value in values if value[0] == name and value[1] == corner]
                extra = {value[2] for value in found} - expected
                if extra:
                    raise DatasheetError(f"{self.values_shown}: row {name} at {corner} has values at "
                                         f"{', '.join(sorted(extra))}, which the configuration does not run")
                missing = expected - {value[2] for value in found}
                if missing and not excused:
                    raise DatasheetError(f"{self.values_shown}: row {name} has no value at {corner} "
                                         f"{', '.join(sorted(missing))}".rstrip() + ", so the run is partial")
                if not found:
                    entry["corners"][corner] = None
                    continue
                worst = min(found, key=lambda value: margin(spec, value[3]))
                entry["corners"][corner] = {
                    "value": worst[3], "condition": worst[2], "unit": worst[4] or spec.get("unit", ""),
                    "margin": margin(spec, worst[3]), "source": source(self.configuration, spec, worst[5]),
                    "count": len(found), "expected": len(expected),
                    "all": {value[2]: value[3] for value in found},
                }
            rows.append(entry)
        return rows

    def check_limits(self, shown):
        """Each judged row's limits as the run printed them, against the configuration now.

        The report hashes no configuration, so a limit changed after the run would
        otherwise pass unseen.
        """
        for spec in self.configuration.get("spec", []):
            item = self.item("spec", spec["name"])
            if item is None or item.get("status") not in ("pass", "fail"):
                continue
            if "no [[bench]] named" in item.get("text", ""):
                continue
            found = re.search(r"\((at (?:least|most) [^()]*)\)", item.get("text", ""))
            if not found:
                raise DatasheetError(f"{shown}: row {spec['name']} carries no limits in its text")
            printed = {}
            for part in found.group(1).split(", "):
                words = part.split()
                if len(words) != 3 or words[0] != "at" or words[1] not in ("least", "most"):
                    raise DatasheetError(f"{shown}: row {spec['name']}: limit {part!r} not understood")
                printed["min" if words[1] == "least" else "max"] = float(words[2])
            configured = {key: float(spec[key]) for key in ("min", "max") if key in spec}
            if printed != configured:
                raise DatasheetError(f"{shown}: row {spec['name']} was judged against {found.group(1)}, "
                                     f"but {self.configuration_path} now gives {limit_text(spec)}, so the run is stale")

    def row(self, name):
        for entry in self.rows:
            if entry["name"] == name:
                return entry
        raise DatasheetError(f"{self.configuration_path}: no row {name}")

    def value(self, name, corner):
        found = self.row(name)["corners"].get(corner)
        if found is None:
            raise DatasheetError(f"{self.values_shown}: row {name} has no value at {corner}")
        return found

    def item(self, check, name):
        for item in self.report["checks"].get(check, {}).get("items", []):
            if item.get("name") == name:
                return item
        return None


def display(root, path):
    try:
        return str(Path(path).resolve().relative_to(root.resolve()))
    except ValueError:
        return str(path)


def commit_of(root):
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if found.returncode:
        raise DatasheetError("not a git checkout, so the datasheet cannot name the run's commit")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                             capture_output=True, text=True).stdout.strip()
    return found.stdout.strip() + (" with uncommitted changes" if changed else "")


# ============================================================================
# Text
# ============================================================================

def number(value):
    return f"{value:.4g}"


def table(header, lines):
    """A reStructuredText simple table with its columns aligned."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = " ".join("=" * width for width in widths)

    def format_line(cells):
        return " ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, format_line(header), rule] + [format_line(line) for line in lines] + [rule])


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        return f"min {spec['min']:g}"
    return f"max {spec['max']:g}"


def condition_text(spec, found):
    if "samples" in spec and "statistic" not in spec:
        return f"worst of {found['count']} samples"
    return found["condition"]


def spec_table(runs):
    lines = []
    for run in runs:
        for entry in run.rows:
            spec = entry["spec"]
            name = entry["name"] + (" (stretch)" if spec.get("stretch") else "")
            for corner, found in entry["corners"].items():
                if found is None:
                    lines.append([name, corner, "", "not measured", spec.get("unit", ""), limit_text(spec), "",
                                  source(run.configuration, spec, None), run.name])
                    continue
                where = condition_text(spec, found)
                if found["count"] < found["expected"] and "statistic" not in spec:
                    where += f" ({found['count']} of {found['expected']})"
                lines.append([name, corner, where, number(found["value"]), found["unit"], limit_text(spec),
                              number(found["margin"]), found["source"], run.name])
    return table(["Row", "Corner", "Worst at", "Value", "Unit", "Limit", "Margin", "Source", "Run"], lines)


def corner_table(run, names):
    """Worst value of each row at each corner of the configuration."""
    corners = corners_of(run.configuration)
    lines = []
    for name in names:
        entry = run.row(name)
        cells = []
        for corner in corners:
            found = entry["corners"].get(corner)
            cells.append(number(found["value"]) if found else ("not measured" if corner in entry["corners"] else ""))
        lines.append([name] + cells
                     + [entry["spec"].get("unit", ""), limit_text(entry["spec"])])
    return table(["Row"] + corners + ["Unit", "Limit"], lines)


LOGIC_FIGURES = ("power_uw", "ready_power_nw", "off_power_nw")


def printed_figures(path, names):
    """The named figures of a post script's log, each printed exactly once as 'name = number'."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    found = {}
    for count, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise DatasheetError(f"{path}: line {count} not understood: {line!r}")
        name, text = match.groups()
        if name in found:
            raise DatasheetError(f"{path}: {name} printed twice")
        try:
            found[name] = float(text)
        except ValueError:
            raise DatasheetError(f"{path}: {name} is not a number: {text!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return {name: found[name] for name in names}


def logic_power(spec, corner):
    """Highest VDDD power of the sequencer cells over every EN instant of the gate bench at a corner."""
    folders = sorted((spec / "sequencer_gates").glob(f"{corner}_en_offset_*"))
    if not folders:
        raise DatasheetError(f"no sequencer_gates run at {corner} in {spec}")
    runs = [printed_figures(folder / "post.log", LOGIC_FIGURES) for folder in folders]
    return {name: max(run[name] for run in runs) for name in LOGIC_FIGURES}


WINDOW_FIGURES = ("dip1_mv", "overshoot1_mv", "recovery1_ns", "level_low1_mv", "level_high1_mv",
                  "dip2_mv", "overshoot2_mv", "recovery2_ns", "level_low2_mv", "level_high2_mv", "recovery_ns")


def window_figures(spec, corner):
    """Dip, overshoot, recovery and end-of-phase range of OUT in each phase, from the window bench at a corner."""
    folder = spec / "window" / corner
    if not folder.is_dir():
        raise DatasheetError(f"no window run at {corner} in {spec}")
    found = printed_figures(folder / "post.log", WINDOW_FIGURES)
    if bad := [name for name, value in found.items() if not np.isfinite(value)]:
        raise DatasheetError(f"{folder / 'post.log'}: {', '.join(bad)} not finite")
    return found


def window_block(root, spec, corners, label):
    """Dip, overshoot and recovery of OUT in each phase at each corner, from the window bench's tone runs."""
    lines = []
    for corner in corners:
        tone = window_figures(spec, corner)
        lines += [[corner, str(phase), level, number(tone[f"dip{phase}_mv"]), number(tone[f"overshoot{phase}_mv"]),
                   number(tone[f"recovery{phase}_ns"]),
                   f"{number(tone[f'level_low{phase}_mv'])} to {number(tone[f'level_high{phase}_mv'])}"]
                  for phase, level in ((1, "high"), (2, "low"))]
    return block(
        [*(display(root, spec / "window" / corner / "post.log") for corner in corners), "by birch/valid_window.py"],
        paragraph(f"The window bench of {label} gives the figures below at each corner, the worst over "
                  "every phase that it measures. The dip is the largest fall of OUT below its end-of-phase "
                  "value and the overshoot the largest rise above it, and the recovery is the time from the "
                  "CLK edge until OUT stays within 1 mV of that value. The last column gives the range of the "
                  "end-of-phase values over the measured phases."),
        table(["Corner", "Phase", "CLK", "Dip (mV)", "Overshoot (mV)", "Recovery (ns)",
               "End-of-phase OUT - VSG (mV)"], lines))


def generated(*sources):
    return f".. generated by {TOOL} from {', '.join(sources)}"


def paragraph(text):
    return textwrap.fill(text, width=76, break_long_words=False, break_on_hyphens=False)


def run_names(runs, commit):
    parts = []
    for run in runs:
        parts.append(f"``signoff run {run.configuration_path}`` gave the verdict SIGNOFF "
                     f"{run.report['verdict']} (signoff {run.report['version']})")
    return (f"The figures come from the whole sign-off run of commit {commit}. "
            + ", and ".join(parts) + ". Every input file that the reports list equals the file in that checkout, and "
            "every judged row's limits equal those of the configuration.")


# reason of a pending key without a colon that is an unmet own check, not an unbuilt part
OWN_UNMET = "own figure unmet:"


def pending_text(runs, pending):
    reports = {run.name: run for run in runs}
    unbuilt, unmet, own = [], [], []
    for key, reason in pending.items():
        parts = key.split(":")
        if len(parts) != 3 and reason.startswith(OWN_UNMET):
            own.append(f"* ``{key}``: {reason[len(OWN_UNMET):].strip()}")
            continue
        if len(parts) != 3:
            unbuilt.append(f"* ``{key}``: {reason}")
            continue
        run = reports.get(parts[0])
        item = run.item(parts[1], parts[2]) if run else None
        line = f"* ``{parts[2]}`` ({parts[0]}, {parts[1]}): {reason}"
        if item and "no [[bench]] named" in item.get("text", ""):
            unbuilt.append(line)
        elif item and item.get("status") == "pass":
            unmet.append(line + " (this run met it)")
        else:
            unmet.append(line)
    missed = []
    for run in runs:
        for entry in run.rows:
            spec = entry["spec"]
            found = [(corner, result) for corner, result in entry["corners"].items() if result]
            worst = min(found, key=lambda pair: pair[1]["margin"], default=None)
            if spec.get("stretch") and worst and worst[1]["margin"] < 0:
                corner, result = worst
                missed.append(f"* ``{entry['name']}`` ({run.name}): {number(result['value'])} {result['unit']} "
                              f"at {corner}, against {limit_text(spec)} {result['unit']}".rstrip())
    text = []
    if unbuilt:
        text += ["The parts below are not built yet, so their rows are not measured.", ""] + unbuilt + [""]
    if unmet:
        text += ["The rows below are built but not met by the sign-off run, each for the reason given.",
                 ""] + unmet + [""]
    if own:
        text += ["The project's own checks below run outside signoff and miss their figures.", ""] + own + [""]
    if missed:
        text += ["The stretch rows below are missed by the sign-off run, each at its worst corner. They gate "
                 "nothing, so signoff/pending does not list them.", ""] + missed + [""]
    if not text:
        text = ["Every row of the specification is built and met.", ""]
    return "\n".join(text).rstrip()


def fill(template, blocks, shown):
    lines = []
    used = set()
    for line in template.splitlines():
        if line.startswith(".. template:"):
            continue
        found = PLACEHOLDER.match(line.strip())
        if found:
            if found.group(1) not in blocks:
                raise DatasheetError(f"{shown}: unknown placeholder {line.strip()}")
            used.add(found.group(1))
            lines.append(blocks[found.group(1)])
        else:
            lines.append(line)
    if unused := set(blocks) - used:
        raise DatasheetError(f"{shown}: no placeholder for {', '.join(sorted(unused))}")
    return "\n".join(lines) + "\n"


# ============================================================================
# Plots
# ============================================================================

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8})
    return plt


def read_model_response(path, shown):
    """Columns of the model bench's response.csv, whose first lines may be comments."""
    columns = ("frequency_hz", "model_db", "transistor_db")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.reader(lines))
    header = [name.strip() for name in rows[0]] if rows else []
    for column in columns:
        if column not in header:
            raise DatasheetError(f"{shown}: no column {column}")
    values = []
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(header):
            raise DatasheetError(f"{shown}, data line {number}: {len(fields)} fields, not {len(header)}")
        try:
            values.append([float(fields[header.index(column)]) for column in columns])
        except ValueError:
            raise DatasheetError(f"{shown}, data line {number}: not a number") from None
    if len(values) < 2:
        raise DatasheetError(f"{shown}: fewer than two points")
    table = np.array(values)
    if not np.all(np.isfinite(table)):
        raise DatasheetError(f"{shown}: holds a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(columns)}


def plot_response(root, build, run, output, label):
    """Magnitude response across 0 to 1 MHz: the model's curve, or else the ideal H(z), with the transistor points."""
    corners = corners_of(run.configuration)
    folder = build / "signoff" / run.name / "spec"
    has_model = any(bench.get("name") == "model" for bench in run.configuration.get("bench", []))
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 3.5))
    markers = dict(zip(corners, "os^"))

    if has_model:
        paths = {corner: folder / "model" / corner / "response.csv" for corner in corners}
        if missing := [display(root, path) for path in paths.values() if not path.is_file()]:
            raise DatasheetError(f"no model response: {', '.join(missing)} missing")
        for corner, path in paths.items():
            data = read_model_response(path, display(root, path))
            frequency = data["frequency_hz"] / 1e3
            every = max(1, frequency.size // 40)
            curve = axes.plot(frequency, data["model_db"], lw=1, label=f"model, {corner}")
            axes.plot(frequency[::every], data["transistor_db"][::every], markers[corner], ms=3,
                      color=curve[0].get_color(), label=f"transistors, {corner}")
        sources = [display(root, path) for path in paths.values()]
    else:
        paths = {corner: folder / "response" / corner / "response.dat" for corner in corners}
        if missing := [display(root, path) for path in paths.values() if not path.is_file()]:
            raise DatasheetError(f"no model response.csv and no response bench waveform: "
                                 f"{', '.join(missing)} missing")
        counts = biquad.read_counts(root / "cells" / "network.spice")
        curve = np.linspace(0.0, CLOCK_HZ / 2, 401)
        axes.plot(curve / 1e3, 20 * np.log10(np.abs(biquad.response(counts, curve, CLOCK_HZ))),
                  color="0.3", lw=1, label="ideal H(z) of the capacitor arrays")
        points = np.linspace(0.0, CLOCK_HZ / 2, 41)
        for corner, path in paths.items():
            samples, step, rate = response.sampled_step(path)
            magnitude = np.abs(response.frequency_response(samples, step, rate, points))
            axes.plot(points / 1e3, 20 * np.log10(magnitude), markers[corner], ms=3, mfc="none",
                      label=f"transistors, {corner}")
        sources = [display(root, path) for path in paths.values()]

    axes.axhline(-3, color="0.7", lw=0.6)
    axes.set_xlim(0, CLOCK_HZ / 2 / 1e3)
    axes.set_ylim(-50, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("gain (dB)")
    axes.grid(color="0.9", lw=0.5)
    axes.legend(fontsize=7)
    axes.set_title(f"magnitude response, {label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)
    return sources, has_model


def plot_wake(path, output, label):
    """EN, RST, READY, V1 and OUT of the wake run against time."""
    time, (out, enable, ready, reset, first, vddd) = waveform.read(
        path, ["v(out)", "v(en)", "v(ready)", "rst", "v1", "v(vddd)"])
    supply = float(np.median(vddd))
    plt = pyplot()
    figure, (logic, analog) = plt.subplots(2, 1, figsize=(6, 3.5), sharex=True,
                                           gridspec_kw={"height_ratios": [1, 1.4]})
    micro = time * 1e6
    for offset, (name, signal) in enumerate((("READY", ready), ("RST", reset), ("EN", enable))):
        logic.plot(micro, signal / supply + 1.5 * offset, lw=0.8)
        logic.text(micro[-1] * 1.01, 1.5 * offset + 0.5, name, fontsize=7, va="center")
    logic.set_yticks([])
    logic.set_ylim(-0.3, 4.3)
    logic.set_title(label, fontsize=8)
    analog.plot(micro, first, lw=0.6, label="V1")
    analog.plot(micro, out, lw=0.6, label="OUT")
    analog.set_xlabel("time (us)")
    analog.set_ylabel("voltage (V)")
    analog.set_xlim(0, micro[-1])
    analog.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


# ============================================================================
# Sections
# ============================================================================

def block(sources, *parts):
    """A generated part: its comment line, then paragraphs, tables and directives."""
    return "\n\n".join([generated(*sources)] + list(parts))


def corner_rows(run, name, corners):
    """Each condition of a row with its value at each corner."""
    entry = run.row(name)
    lines = []
    for condition in sorted(conditions(entry["spec"])):
        cells = []
        for corner in corners:
            found = entry["corners"].get(corner)
            cells.append(number(found["all"][condition]) if found and condition in found["all"] else "not measured")
        lines.append([condition] + cells)
    return lines


def layout_sentences(leaves, reports):
    """One sentence a drawn leaf, its area and checks from its own run, and the total area."""
    sentences = []
    total = 0.0
    for run, report in zip(leaves, reports):
        title = LEAF_TITLES[run.name]
        figures = run.report.get("figures", {})
        if f"{run.name}.area_um2" not in figures:
            raise DatasheetError(f"{report}: no {run.name}.area_um2")
        total += float(figures[f"{run.name}.area_um2"])
        text = (f"The drawn {title} covers {float(figures[f'{run.name}.area_um2']):.0f} um2 in the LVS check "
                f"of the {run.name} run")
        if f"{run.name}.wiring_fF" in figures:
            text += f", with {number(figures[f'{run.name}.wiring_fF'])} fF of extracted wiring"
        checks = []
        for check in ("drc", "lvs", "pex"):
            item = run.item(check, run.name)
            checks.append(f"{check.upper()} {item['status']} ({item['text']})" if item else f"{check.upper()} not run")
        sentences.append(text + ". The checks of that run gave " + ", ".join(checks) + ".")
    sentences.append(f"The drawn leaves cover {total:.0f} um2 in total, before the wiring between them.")
    return sentences


def blocks(root, build, runs, pending, commit, doc):
    macro, ota, *_ = runs
    values = {run.name: run.values_shown for run in runs}
    reports = [display(root, build / "signoff" / run.name / "report.json") for run in runs]
    wake_path = build / "signoff" / MACRO / "spec" / "wake" / WAKE_CORNER / "wake.dat"
    wake_shown = display(root, wake_path)
    corners = corners_of(macro.configuration)
    typical = typical_corner(macro.configuration)
    label = f"the sign-off run of commit {commit}"
    found = {}

    found["run"] = block(reports, paragraph(run_names(runs, commit)))

    found["spec_table"] = block(
        [values[MACRO], values[OTA], *(run.configuration_path for run in runs), "signoff/pending"],
        spec_table(runs))

    sources, has_model = plot_response(root, build, macro, doc / "datasheet_response.png", label)
    if has_model:
        what = "the model's curve and the transistor points at each corner"
    else:
        what = ("the ideal H(z) of the capacitor arrays, because the model response is not built yet, "
                "and the transistor points at each corner, the DFT of the response bench's sampled step response")
    found["response_plot"] = block(
        sources, paragraph(f"The magnitude response of {label} is shown below, with {what}."),
        ".. image:: datasheet_response.png\n   :alt: magnitude response")

    spec = build / "signoff" / MACRO / "spec"
    logic = [[corner, *(number(value) for value in logic_power(spec, corner).values())] for corner in corners]
    found["power_table"] = block(
        [values[MACRO], display(root, spec / "sequencer_gates"), "by birch/sequencer_gates.py"],
        paragraph(f"The power figures of {label} are given below, each the worst at its corner. "
                  "pd_current and pd_current_no_vddd hold CLK low and high, pd_current_clocked runs it "
                  "at 2 MHz, and all three come from transistor benches with the sequencer's standard "
                  "cells as transistors."),
        corner_table(macro, ["active_power", "pd_current", "pd_current_no_vddd", "pd_current_clocked",
                             "pd_references", "bias_startup"]),
        paragraph(f"The VDDD power of the sequencer's standard cells alone, from the sequencer_gates bench "
                  f"of the same run with CLK at 2 MHz (the highest over its EN instants), is given below. "
                  "The active power leaves out the power after READY, because the function bench runs "
                  "the logic in Icarus."),
        table(["Corner", "Counting (uW)", "After READY, gated (nW)", "Power-down, gated (nW)"], logic))

    # READY after EN is the wake-up plus its margin at the same corner
    lines = []
    for corner in corners:
        wake = macro.value("wake_up", corner)["value"]
        spare = macro.value("ready_margin", corner)["value"]
        lines.append([corner, number(wake), number(wake + spare), number((wake + spare) * 1e-6 * CLOCK_HZ),
                      number(spare)])
    plot_wake(wake_path, doc / "datasheet_wake.png", f"wake bench at {WAKE_CORNER}, {label}")
    found["wake_table"] = block(
        [values[MACRO], wake_shown],
        paragraph(f"The wake-up figures of {label} are given below. READY after EN is the wake-up time "
                  "plus the READY margin at the same corner, counted in periods of the 2 MHz clock."),
        table(["Corner", "Output within 1% (us)", "READY after EN (us)", "Clocks", "Margin (us)"], lines),
        paragraph(f"The wake-up transient at {WAKE_CORNER} with IN at VSG + 0.1 V is shown below."),
        f".. image:: datasheet_wake.png\n   :alt: wake-up at {WAKE_CORNER}")

    found["valid_window"] = window_block(root, spec, corners, label)

    window = valid_window.read(wake_path)

    sigma = macro.value("offset_sigma", typical)
    found["offset"] = block(
        [wake_shown, values[MACRO], "by birch/valid_window.py"],
        paragraph(f"In the wake bench of {label} at {WAKE_CORNER}, a step of {number(window['step_mv'])} mV "
                  f"above VSG settles at OUT - VSG = {number(window['final_mv'])} mV at the end of phase 2. "
                  f"The error is {number(window['final_mv'] - window['step_mv'])} mV, or "
                  f"{number(window['gain_error_pct'])}% of the step. The response bench of the same run gives "
                  f"a DC gain of {number(macro.value('gain_dc', WAKE_CORNER)['value'])} dB at that corner. "
                  f"The standard deviation of the output offset from mismatch is {number(sigma['value'])} mV "
                  f"at {typical} ({sigma['condition']})."))

    lines = [["open-loop DC gain (ota_dc_gain)", condition, *cells, "dB"]
             for condition, *cells in corner_rows(ota, "ota_dc_gain", corners)]
    for name, unit, title in (("ota_gain", "dB", "loop DC gain"), ("ota_pm", "deg", "phase margin")):
        lines += [[f"{title} ({name})", condition, *cells, unit]
                  for condition, *cells in corner_rows(macro, name, corners)]
    found["ota_table"] = block(
        [values[OTA], values[MACRO]],
        paragraph(f"The OTA figures are given below. The open-loop gain comes from the run of "
                  f"{ota.configuration_path} on the extracted OTA, and the loop figures from {label}."),
        table(["Figure", "Condition"] + corners + ["Unit"], lines))

    sentences = layout_sentences(runs[1:], reports[1:])
    found["layout"] = block(reports[1:], *(paragraph(sentence) for sentence in sentences))

    found["pending"] = block(["signoff/pending", *reports], pending_text(runs, pending))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", type=Path, default=ROOT, help="project checkout")
    parser.add_argument("--build", type=Path, help="build folder of the sign-off run (ROOT/build)")
    parser.add_argument("--template", type=Path, help="ROOT/doc/datasheet.in.rst")
    parser.add_argument("--output", type=Path, help="ROOT/doc/datasheet.rst; the plots go beside it")
    args = parser.parse_args()
    root = args.root.resolve()
    build = (args.build or root / "build").resolve()
    template = args.template or root / "doc" / "datasheet.in.rst"
    output = args.output or root / "doc" / "datasheet.rst"
    try:
        pending = read_pending(root / "signoff" / "pending")
        runs = [Run(root, build, name, path, pending) for name, path in CONFIGURATIONS.items()]
        commit = commit_of(root)
        text = fill(template.read_text(), blocks(root, build, runs, pending, commit, output.parent),
                    display(root, template))
    except (DatasheetError, waveform.WaveformError, ValueError, OSError) as error:
        sys.exit(f"datasheet: {error}")
    header = f".. generated by {TOOL} from {display(root, template)} and the sign-off run; do not edit\n\n"
    output.write_text(header + text.lstrip("\n"))
    print(f"datasheet: wrote {display(root, output)} from the run of commit {commit}")


if __name__ == "__main__":
    main()
