#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tools/layout_rules.py   latch-up and wide-metal spacing measurement
# ----------------------------------------------------------------------------
"""Measures two kit rules on a GDS and prints the violations as figures.

LU.b: every part of N+ Activ outside an NWell lies within 20 um of a
substrate tie (P+ Activ outside an NWell). Wide-metal spacing: 0.22 um on
Metal1 beside a line wider than 0.3 um, 0.24 um on Metal2 to Metal5 beside a
line wider than 0.39 um, each over a parallel run above 1 um; 0.6 um on
Metal1 to Metal5 where width and run pass 10 um; 5 um on TopMetal2 beside a
line wider than 5 um over a run above 50 um. The limits are the kit's rule
LU.b and its wide-metal spacing rules as the specification states them."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

# (layer, datatype) of the drawn layers
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

TIE_REACH_UM = 20.0

# (metal, wider than um, run above um, space um)
SPACING = [("Metal1", 0.30, 1.0, 0.22)]
SPACING += [(metal, 0.39, 1.0, 0.24) for metal in ("Metal2", "Metal3", "Metal4", "Metal5")]
SPACING += [(metal, 10.0, 10.0, 0.60) for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")]
SPACING += [("TopMetal2", 5.0, 50.0, 5.0)]


class RuleError(Exception):
    pass


# ============================================================================
# Layout access
# ============================================================================

def load(path, cell_name=None):
    """(layout, top cell) of a GDS; a missing or unreadable file fails."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable: {str(error).splitlines()[0]}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell {cell_name}")
        return layout, cell
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, name one with --cell")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def microns(layout, value):
    return int(round(value / layout.dbu))


# ============================================================================
# LU.b
# ============================================================================

def latchup(layout, cell):
    """Merged pieces of N+ Activ outside an NWell farther than 20 um from every substrate tie."""
    activ = region(layout, cell, ACTIV)
    nwell = region(layout, cell, NWELL)
    p_plus = activ & region(layout, cell, PSD)
    n_plus = activ - region(layout, cell, PSD) - region(layout, cell, NSD_BLOCK)
    ties = p_plus - nwell
    exposed = n_plus - nwell
    if exposed.is_empty():
        return []

    # grow the ties in 0.5 um steps, so that corners stay close to a circle
    reach = ties.dup()
    step = microns(layout, 0.5)
    for _ in range(int(round(TIE_REACH_UM / 0.5))):
        reach = reach.sized(step)
    far = (exposed - reach).merged()
    return [polygon.bbox() for polygon in far.each()]


# ============================================================================
# Wide-metal spacing
# ============================================================================

def wide_parts(metal, layout, width):
    """Parts of a metal wider than width: an opening by just over half of it."""
    half = microns(layout, width / 2) + 1
    return metal.sized(-half).sized(half) & metal


def spacing(layout, cell):
    """(metal, rule text, edge pair) of each space below its rule beside a wide line."""
    found = []
    for name, width, run, space in SPACING:
        metal = region(layout, cell, METALS[name])
        if metal.is_empty():
            continue
        wide = wide_parts(metal, layout, width)
        if wide.is_empty():
            continue
        pairs = metal.space_check(microns(layout, space), False, db.Metrics.Projection, None,
                                  microns(layout, run) + 1, None)
        touch = microns(layout, 0.002)
        for pair in pairs.each():
            for edge in (pair.first, pair.second):
                probe = db.Region(db.Box(edge.bbox()).enlarged(touch, touch))
                if not (probe & wide).is_empty():
                    found.append((name, f"{space:g} um beside wider than {width:g} um over {run:g} um", pair))
                    break
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", help="cell to measure, if the file has several top cells")
    parser.add_argument("--strict", action="store_true", help="exit non-zero on any violation")
    args = parser.parse_args()
    try:
        layout, cell = load(args.gds, args.cell)
        far = latchup(layout, cell)
        close = spacing(layout, cell)
    except RuleError as error:
        sys.exit(f"layout_rules: {error}")
    for box in far:
        print(f"LU.b: N+ Activ {box} is more than {TIE_REACH_UM:g} um from a substrate tie", file=sys.stderr)
    for name, rule, pair in close:
        print(f"{name}: {rule}: {pair}", file=sys.stderr)
    print(f"latchup_violations = {len(far)}")
    print(f"spacing_violations = {len(close)}")
    if args.strict and (far or close):
        sys.exit(f"layout_rules: {len(far)} LU.b and {len(close)} wide-metal spacing violations in {args.gds}")


if __name__ == "__main__":
    main()
