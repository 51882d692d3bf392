#!/usr/bin/env python3
"""Small layouts with known distances for tests/test_kit_rules.py, written as GDS into a folder."""

import sys
from pathlib import Path

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def write(folder, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, (left, bottom, right, top_edge) in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(str(Path(folder) / f"{name}.gds"))


def tie(x, y, in_well=False):
    shapes = [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]
    if in_well:
        shapes.append((NWELL, (x - 1, y - 1, x + 2, y + 2)))
    return shapes


def main(folder):
    # N+ 2 um square whose far edge is 19 um, 21 um and, diagonally, 21.2 um from a tie
    write(folder, "tie_near", tie(0, 0) + [(ACTIV, (4, 0, 20, 1))])
    write(folder, "tie_far", tie(0, 0) + [(ACTIV, (4, 0, 22, 1))])
    write(folder, "tie_diagonal", tie(0, 0) + [(ACTIV, (15.5, 15.5, 16, 16))])
    write(folder, "tie_in_well", tie(0, 0, in_well=True) + [(ACTIV, (4, 0, 5, 1))])
    write(folder, "nplus_in_well", [(ACTIV, (0, 0, 1, 1)), (NWELL, (-1, -1, 2, 2))])

    # Metal2: a 1 um wide line, a narrow neighbour beside it over 5 um
    wide = (METAL2, (0, 0, 1, 5))
    write(folder, "m2_close", [wide, (METAL2, (1.23, 0, 1.43, 5))])
    write(folder, "m2_spaced", [wide, (METAL2, (1.25, 0, 1.45, 5))])
    write(folder, "m2_short_run", [wide, (METAL2, (1.23, 0, 1.43, 0.8))])
    write(folder, "m2_not_wide", [(METAL2, (0, 0, 0.35, 5)), (METAL2, (0.58, 0, 0.78, 5))])
    write(folder, "m1_close", [(METAL1, (0, 0, 0.35, 5)), (METAL1, (0.56, 0, 0.76, 5))])
    write(folder, "m2_very_wide", [(METAL2, (0, 0, 11, 12)), (METAL2, (11.5, 0, 11.7, 12))])

    # TopMetal2: 6 um wide over 60 um and 40 um
    write(folder, "tm2_close", [(TOPMETAL2, (0, 0, 6, 60)), (TOPMETAL2, (10.9, 0, 12.9, 60))])
    write(folder, "tm2_short_run", [(TOPMETAL2, (0, 0, 6, 40)), (TOPMETAL2, (10.9, 0, 12.9, 40))])

    # two top cells
    layout = db.Layout()
    for name in ("one", "two"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*METAL2)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(Path(folder) / "two_tops.gds"))


if __name__ == "__main__":
    main(sys.argv[1])
