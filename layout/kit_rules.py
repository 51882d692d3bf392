#!/usr/bin/env python3
"""Two of the kit's layout rules measured on a GDS: latch-up tie distance (LU.b) and wide-metal spacing."""

import argparse
import math
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH_UM = 20.0

# (layers, wider than, over a run above, space at least), in um
WIDE_RULES = [
    ("m1_wide", ["Metal1"], 0.3, 1.0, 0.22),
    ("mx_wide", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("mx_very_wide", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("tm2_wide", ["TopMetal2"], 5.0, 50.0, 5.0),
]


class LayoutError(RuntimeError):
    pass


def load(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None
    if cell_name:
        if not layout.has_cell(cell_name):
            raise LayoutError(f"{path} has no cell {cell_name}")
        top = layout.cell(cell_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells; name one")
        top = tops[0]
    return layout, top


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def far_from_ties(layout, top):
    """N+ active outside a well, and the part of it beyond the tie reach of every substrate tie.

    The ties grow by a 64-sided polygon inscribed in the reach's circle, so a point reported far
    may lie at most 0.03 um closer than the reach, never further.
    """
    active = region(layout, top, "Activ")
    psd = region(layout, top, "pSD")
    well = region(layout, top, "NWell")
    nplus = active - psd - well
    ties = (active & psd) - well
    dbu = layout.dbu
    radius = TIE_REACH_UM / dbu
    angles = [2 * math.pi * k / 64 for k in range(64)]
    corners = [db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))) for angle in angles]
    reach = ties.minkowski_sum(db.Polygon(corners)).merged() if not ties.is_empty() else db.Region()
    return nplus.area() * dbu * dbu, (nplus - reach).area() * dbu * dbu


def wide_space_errors(layout, top, layer, wider_um, run_um, space_um):
    """Pairs of facing edges closer than space_um over a run above run_um, one of them on a wide part.

    Returns the errors and the length of wide edges that were measured.
    """
    dbu = layout.dbu
    metal = region(layout, top, layer)
    half = int(wider_um / 2 / dbu) + 1
    wide = metal.sized(-half).sized(half) & metal
    wide_edges = wide.edges() & metal.edges()
    pairs = metal.space_check(
        int(round(space_um / dbu)), False, db.Metrics.Projection, None, int(round(run_um / dbu)) + 1, None)
    errors = 0
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            if (db.Edges([edge]) & wide_edges).length() > 0:
                errors += 1
                break
    return errors, wide_edges.length() * dbu


def measure(layout, top):
    figures = {}
    nplus, far = far_from_ties(layout, top)
    figures["lu_b_nplus_um2"] = nplus
    figures["lu_b_far_um2"] = far
    total = 0
    for name, layers, wider, run, space in WIDE_RULES:
        for layer in layers:
            errors, measured = wide_space_errors(layout, top, layer, wider, run, space)
            figures[f"{name}_{layer.lower()}_edges_um"] = measured
            figures[f"{name}_{layer.lower()}_errors"] = errors
            total += errors
    figures["wide_space_errors"] = total
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    args = parser.parse_args(argv)
    try:
        layout, top = load(args.gds, args.cell)
        figures = measure(layout, top)
    except LayoutError as error:
        print(f"kit_rules.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
