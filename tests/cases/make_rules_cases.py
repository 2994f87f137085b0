"""Writes the small GDS cases that tests/test_rules.py measures with layout/rules.py."""
import os
import sys

import gdstk

ACTIV, PSD, CONT, NWELL = (1, 0), (14, 0), (6, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def tie(cell, x):
    box(cell, PSD, x - 0.1, -0.1, x + 0.7, 2.1)
    box(cell, ACTIV, x, 0.0, x + 0.6, 2.0)
    box(cell, CONT, x + 0.22, 0.92, x + 0.38, 1.08)


def latch_up(reach, well=False):
    """An N+ area 2 um wide whose far edge lies `reach` from a substrate tie."""
    cell = gdstk.Cell("case")
    box(cell, ACTIV, 0.0, 0.0, 2.0, 2.0)
    if well:
        box(cell, NWELL, -1.0, -1.0, 3.0, 3.0)
    else:
        tie(cell, reach)
    return cell


def lines(layer, wide, narrow, gap, run, wide_first=True):
    """Two lines side by side with the given gap over the given run."""
    cell = gdstk.Cell("case")
    first, second = (wide, narrow) if wide_first else (narrow, wide)
    box(cell, layer, 0.0, 0.0, first, run)
    box(cell, layer, first + gap, 0.0, first + gap + second, run)
    return cell


CASES = {
    "lub_tie_19p9": latch_up(19.9),
    "lub_tie_20p1": latch_up(20.1),
    "lub_in_nwell": latch_up(0.0, well=True),
    "m1_gap_0p21_wide_left": lines(METAL1, 0.31, 0.2, 0.21, 1.1),
    "m1_gap_0p21_wide_right": lines(METAL1, 0.31, 0.2, 0.21, 1.1, wide_first=False),
    "m1_gap_0p23_wide_left": lines(METAL1, 0.31, 0.2, 0.23, 1.1),
    "m1_gap_0p23_wide_right": lines(METAL1, 0.31, 0.2, 0.23, 1.1, wide_first=False),
    "m1_gap_0p21_both_narrow": lines(METAL1, 0.3, 0.2, 0.21, 1.1),
    "m1_gap_0p21_short_run": lines(METAL1, 0.31, 0.2, 0.21, 0.9),
    "m2_gap_0p23_wide": lines(METAL2, 0.4, 0.2, 0.23, 1.1),
    "tm2_gap_4p9": lines(TOPMETAL2, 5.1, 2.0, 4.9, 51.0),
    "tm2_gap_5p1": lines(TOPMETAL2, 5.1, 2.0, 5.1, 51.0),
}


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, cell in CASES.items():
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        library.write_gds(os.path.join(folder, f"{name}.gds"))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__)))
