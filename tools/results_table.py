#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tools/results_table.py   README results table from sign-off values
# ----------------------------------------------------------------------------
"""Writes the Markdown table of results at each corner from the values.csv
that `signoff run` leaves in build/signoff/NAME/spec, with the limits of the
locked limits file and the configuration's own rows. Where a row runs at
several conditions of one corner, the table gives the worst of them against
the row's limit."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_1v08_m20c", "ff_1v32_85c")
COLUMNS = ("row", "where", "value", "unit", "netlist")


class TableError(Exception):
    pass


# Figures of the project's own commands, which signoff marks as configured
COMMAND_SOURCES = {"sequencer": "RTL and netlist", "sequencer_flow": "routed layout", "layout_rules": "drawn layout"}


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None


def read_extracted(path):
    """Cells that a configuration simulates from their layout."""
    return sorted(cell["name"].upper() for cell in read_toml(path).get("cell", []) if "layout" in cell)


def read_decks(path):
    """Benches of a configuration that run a deck rather than a command."""
    return {bench["name"] for bench in read_toml(path).get("bench", []) if "deck" in bench}


def source(row, spec, netlists, extracted, decks=frozenset()):
    bench = spec.get("figure", "").split(".")[0]
    if bench == "model":
        return "model"
    if netlists == {"configured"} and bench in decks:
        # signoff marks a deck run configured once every leaf in it has a
        # netlist of its own, here the extracted layouts
        return "schematic, " + ", ".join(extracted) + " extracted" if extracted else "schematic"
    if netlists == {"configured"}:
        if bench not in COMMAND_SOURCES:
            raise TableError(f"row {row}: no source known for the command bench {bench!r}")
        return COMMAND_SOURCES[bench]
    if netlists == {"layout"}:
        return "extracted layout"
    if netlists == {"schematic"}:
        return "schematic, " + ", ".join(extracted) + " extracted" if extracted else "schematic"
    raise TableError(f"row {row}: netlists {', '.join(sorted(netlists))} give no single source")


def read_limits(path):
    limits = read_toml(path)
    rows = {}
    for spec in limits.get("spec", []):
        if "name" not in spec or ("min" not in spec and "max" not in spec):
            raise TableError(f"{path}: a [[spec]] row has no name or no limit")
        rows[spec["name"]] = spec
    return rows


def read_values(path):
    """(row, corner, condition, value, unit, netlist) of each line of a values.csv."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or tuple(lines[0]) != COLUMNS:
        raise TableError(f"{path}: header is not {','.join(COLUMNS)}")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise TableError(f"{path}, line {number}: {len(fields)} fields, not {len(COLUMNS)}")
        row, where, value, unit, netlist = fields
        try:
            value = float(value)
        except ValueError:
            raise TableError(f"{path}, line {number}: value {value!r} is not a number") from None
        corner, _, condition = where.replace(",", " ", 1).partition(" ")
        values.append((row, corner, condition.strip(), value, unit, netlist))
    return values


def worst(spec, found):
    # A two-sided row takes the value farthest outside the middle of its band
    if "min" in spec and "max" in spec:
        middle = (spec["min"] + spec["max"]) / 2
        return max(found, key=lambda value: abs(value - middle))
    if "min" in spec:
        return min(found)
    return max(found)


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        return f"at least {spec['min']:g}"
    return f"at most {spec['max']:g}"


def table(limits, values, extracted=(), decks=frozenset()):
    order = []
    by_row = {}
    for row, corner, _, value, unit, netlist in values:
        if row not in limits:
            raise TableError(f"row {row} has no limit in the limits file")
        if corner not in CORNERS:
            raise TableError(f"row {row}: corner {corner!r} is not one of {', '.join(CORNERS)}")
        if row not in by_row:
            order.append(row)
            by_row[row] = {"unit": unit, "netlists": set(), "corners": {}}
        by_row[row]["netlists"].add(netlist)
        by_row[row]["corners"].setdefault(corner, []).append(value)

    lines = [
        "| Row | Limit | " + " | ".join(CORNERS) + " | Unit | Source |",
        "|---|---|" + "---|" * len(CORNERS) + "---|---|",
    ]
    for row in order:
        entry = by_row[row]
        cells = []
        for corner in CORNERS:
            found = entry["corners"].get(corner)
            cells.append(f"{worst(limits[row], found):.4g}" if found else "")
        lines.append(
            f"| {row} | {limit_text(limits[row])} | " + " | ".join(cells)
            + f" | {entry['unit']} | {source(row, limits[row], entry['netlists'], extracted, decks)} |"
        )
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="spec/values.csv of a signoff run")
    parser.add_argument("limits", type=Path, nargs="+", help="files with the [[spec]] rows")
    parser.add_argument("--configuration", type=Path, help="configuration whose [[cell]] layouts name the extracted cells")
    args = parser.parse_args()
    try:
        limits = {}
        for path in args.limits:
            limits.update(read_limits(path))
        extracted = read_extracted(args.configuration) if args.configuration else []
        decks = read_decks(args.configuration) if args.configuration else set()
        sys.stdout.write(table(limits, read_values(args.values), extracted, decks))
    except TableError as error:
        sys.exit(f"results_table: {error}")


if __name__ == "__main__":
    main()
