"""Writes the small drawn cases of layout/rules.py's tests as rules_*.gds beside this file.

The GDS files are generated at test time and never committed.
"""

import sys
from pathlib import Path

import gdstk

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def box(layer, x0, y0, x1, y1):
    return gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1])


def tie(x, y):
    return [box(ACTIV, x, y, x + 1, y + 1), box(PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


def nplus(x, y):
    return [box(ACTIV, x, y, x + 1, y + 1)]


def wide_pair(layer, width, length, space, neighbour_width, neighbour_length, wide_first=True):
    """A wide line along x from 0 and a neighbour above it, centred on its length."""
    line = box(layer, 0, 0, length, width)
    start = (length - neighbour_length) / 2
    neighbour = box(layer, start, width + space, start + neighbour_length, width + space + neighbour_width)
    return [line, neighbour] if wide_first else [neighbour, line]


CASES = {
    # LU.b: the N+ square's far edge lies 19.5 or 20.5 um from the tie
    "lub_near": tie(0, 0) + nplus(19.5, 0),
    "lub_far": tie(0, 0) + nplus(20.5, 0),
    "lub_far_first": nplus(20.5, 0) + tie(0, 0),
    "lub_two_near_far": tie(0, 0) + nplus(10, 0) + nplus(-20.5, 0),
    "lub_two_far_near": tie(0, 0) + nplus(-20.5, 0) + nplus(10, 0),
    # diagonal from the tie's corner: far corner 19.8 um or 21.2 um away
    "lub_diagonal_near": tie(0, 0) + nplus(14, 14),
    "lub_diagonal_far": tie(0, 0) + nplus(15, 15),
    "lub_in_nwell": tie(0, 0) + nplus(40, 0) + [box(NWELL, 38, -2, 43, 3)],
    "lub_no_tie": nplus(0, 0),
    # Metal1 beside a line over 0.3 um wide, run above 1 um: 0.22 um
    "m1_wide_close": wide_pair(METAL1, 0.31, 5, 0.21, 0.2, 2),
    "m1_wide_close_neighbour_first": wide_pair(METAL1, 0.31, 5, 0.21, 0.2, 2, wide_first=False),
    "m1_wide_clear": wide_pair(METAL1, 0.31, 5, 0.23, 0.2, 2),
    "m1_narrow_close": wide_pair(METAL1, 0.29, 5, 0.21, 0.2, 2),
    "m1_wide_short_run": wide_pair(METAL1, 0.31, 5, 0.21, 0.2, 0.9),
    # Metal2 to Metal5 beside a line over 0.39 um: 0.24 um
    "m2_wide_close": wide_pair(METAL2, 0.40, 5, 0.23, 0.2, 2),
    "m2_wide_clear": wide_pair(METAL2, 0.40, 5, 0.25, 0.2, 2),
    "m2_narrow_close": wide_pair(METAL2, 0.38, 5, 0.23, 0.2, 2),
    # width and run over 10 um: 0.6 um
    "m3_10um_close": wide_pair(METAL3, 10.5, 20, 0.55, 0.5, 12),
    "m3_10um_clear": wide_pair(METAL3, 10.5, 20, 0.65, 0.5, 12),
    "m3_10um_short_run": wide_pair(METAL3, 10.5, 20, 0.55, 0.5, 9),
    # TopMetal2 beside a line over 5 um wide, run above 50 um: 5 um
    "tm2_wide_close": wide_pair(TOPMETAL2, 5.5, 70, 4.9, 2, 60),
    "tm2_wide_clear": wide_pair(TOPMETAL2, 5.5, 70, 5.1, 2, 60),
    "tm2_wide_short_run": wide_pair(TOPMETAL2, 5.5, 70, 4.9, 2, 49),
}


def write(folder):
    folder = Path(folder)
    for name, shapes in CASES.items():
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = library.new_cell(name)
        cell.add(*shapes)
        library.write_gds(str(folder / f"rules_{name}.gds"))
    (folder / "rules_garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
