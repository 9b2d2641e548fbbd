# ----------------------------------------------------------------------------
# birch/flow_report.py   slack and route violations of the sequencer flow
# ----------------------------------------------------------------------------

import argparse
import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
PATH_TYPES = {"setup": "max", "hold": "min"}
ROUTE_METRIC = "detailedroute__route__drc_errors"

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type:\s*(\S+)\s*$")


class ReportError(Exception):
    pass


# ============================================================================
# Timing reports
# ============================================================================

def split_sections(text, corner):
    """Lines of each section of a report that flow/timing.tcl wrote."""
    lines = text.splitlines()
    if not lines or lines[0].strip() != f"corner {corner}":
        raise ReportError(f"the timing report does not start with 'corner {corner}'")
    if "end" not in (line.strip() for line in lines):
        raise ReportError(f"the {corner} timing report has no end line: it was cut short")

    sections = {}
    current = None
    for line in lines[1:]:
        stripped = line.strip()
        if stripped == "end":
            break
        if stripped.startswith("section "):
            current = stripped.split(None, 1)[1]
            if current in sections:
                raise ReportError(f"section {current} appears twice in the {corner} report")
            sections[current] = []
        elif current is not None:
            sections[current].append(line)
    return sections


def worst_slack(lines, check, corner):
    """Smallest slack of the paths in one section, each of the section's path type."""
    wanted = PATH_TYPES[check]
    types = [match.group(1) for match in map(PATH_TYPE.match, lines) if match]
    slacks = [float(match.group(1)) for match in map(SLACK.match, lines) if match]
    if not slacks:
        raise ReportError(f"no {check} slack in the {corner} report")
    if len(types) != len(slacks):
        raise ReportError(f"{len(slacks)} slacks against {len(types)} path types in the "
                          f"{corner} {check} section")
    wrong = sorted(set(types) - {wanted})
    if wrong:
        raise ReportError(f"the {corner} {check} section holds {', '.join(wrong)} paths, "
                          f"not {wanted}")
    return min(slacks)


def corner_slacks(text, corner):
    """Setup and hold slack in ns from one corner's report."""
    sections = split_sections(text, corner)
    slacks = {}
    for check in PATH_TYPES:
        if check not in sections:
            raise ReportError(f"the {corner} report has no {check} section")
        slacks[check] = worst_slack(sections[check], check, corner)
    return slacks


# ============================================================================
# Detailed-route violations
# ============================================================================

def route_violations(report_text, metrics):
    """Violations listed in the router's DRC report, checked against its metrics."""
    count = 0
    for number, line in enumerate(report_text.splitlines(), 1):
        if not line.strip() or line[0] in " \t":
            continue
        if line.startswith("violation type:"):
            count += 1
        else:
            raise ReportError(f"route report line {number} not understood: {line.strip()!r}")

    if ROUTE_METRIC not in metrics:
        raise ReportError(f"the route metrics have no {ROUTE_METRIC}")
    if int(metrics[ROUTE_METRIC]) != count:
        raise ReportError(f"the route report lists {count} violations, "
                          f"its metrics {metrics[ROUTE_METRIC]}")
    return count


# ============================================================================
# Figures
# ============================================================================

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def figures(timing_reports, drc_report, route_metrics):
    values = {}
    for corner in CORNERS:
        slacks = corner_slacks(read_text(timing_reports[corner]), corner)
        values[f"setup_slack_{corner}_ns"] = slacks["setup"]
        values[f"hold_slack_{corner}_ns"] = slacks["hold"]

    try:
        metrics = json.loads(read_text(route_metrics))
    except json.JSONDecodeError as error:
        raise ReportError(f"{route_metrics} is not JSON: {error}") from None
    values["route_violations"] = route_violations(read_text(drc_report), metrics)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the sequencer flow")
    parser.add_argument("--slow", required=True, help="timing report at the slow corner")
    parser.add_argument("--fast", required=True, help="timing report at the fast corner")
    parser.add_argument("--drc", required=True, help="detailed-route DRC report")
    parser.add_argument("--metrics", required=True, help="detailed-route metrics (JSON)")
    args = parser.parse_args(argv)

    try:
        values = figures({"slow": args.slow, "fast": args.fast}, args.drc, args.metrics)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    order = ["setup_slack_slow_ns", "hold_slack_slow_ns",
             "setup_slack_fast_ns", "hold_slack_fast_ns"]
    for name in order:
        print(f"{name} = {values[name]:.3f}")
    print(f"route_violations = {values['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
