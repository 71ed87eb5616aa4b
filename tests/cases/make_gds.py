"""Writes the synthetic layouts of the rule tests (GDS) into a folder; the
tests run it into a temporary folder, so no GDS file is committed."""

import os
import sys

import klayout.db as db

# Layer and datatype from the kit's layer table, typed here so that a
# swapped layer in the script under test shows.
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


def draw(shapes):
    """shapes: (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    return layout


def nplus(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2)]


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]


def ring(x1, y1, x2, y2, width):
    return (tie(x1 - width, y1 - width, x2 + width, y1) + tie(x1 - width, y2, x2 + width, y2 + width)
            + tie(x1 - width, y1, x1, y2) + tie(x2, y1, x2 + width, y2))


def line_pair(layer, width, length, space, neighbour_width, y=0.0):
    """A wide line and a parallel neighbour above it, the same length."""
    return [(layer, 0, y, length, y + width),
            (layer, 0, y + width + space, length, y + width + space + neighbour_width)]


# A small wide-metal pair that holds, so that a tie case also has a metal figure
METAL_OK = line_pair(METAL1, 0.5, 5, 0.3, 0.16, y=-20)  # margin 0.08 um

# N+ box (0,0)-(2,2); the far edge of the N+ sets the distance
CASES = {
    # LU.b, known distances
    "lub_pass": nplus(0, 0, 2, 2) + tie(17, 0, 18, 2) + METAL_OK,  # 17.0
    "lub_fail": nplus(0, 0, 2, 2) + tie(23, 0, 24, 2) + METAL_OK,  # 23.0
    "lub_diagonal": nplus(0, 0, 2, 2) + tie(12, 12, 13, 13) + METAL_OK,  # 12 sqrt 2 = 16.971
    "lub_ring": nplus(0, 0, 30, 30) + ring(-1, -1, 31, 31, 1) + METAL_OK,  # 16.0 from the centre
    "lub_near": nplus(0, 0, 2, 2) + tie(12, 0, 13, 2) + METAL_OK,  # 12.0

    # P+ in an n-well is no tie, and N+ in an n-well (an n-well tap) is no N+ area
    "lub_wells": (nplus(0, 0, 2, 2) + tie(17, 0, 18, 2)
                  + [(NWELL, 4, -1, 10, 3)] + tie(6, 0, 8, 2)
                  + [(NWELL, 40, -5, 60, 5)] + nplus(49, -1, 51, 1) + METAL_OK),  # 17.0
    # P+ over a p-well block is no tie, and Activ under an nSD block is no N+
    "lub_block": (nplus(0, 0, 2, 2) + tie(17, 0, 18, 2)
                  + [(PWELL_BLOCK, 5, -1, 9, 3)] + tie(6, 0, 8, 2)
                  + nplus(40, 0, 42, 2) + [(NSD_BLOCK, 39.9, -0.1, 42.1, 2.1)] + METAL_OK),  # 17.0
    "lub_no_tie": nplus(0, 0, 2, 2) + METAL_OK,
    "lub_no_nplus": tie(0, 0, 2, 2) + METAL_OK,

    # Wide-metal spacing, known margins
    "metal1_pass": line_pair(METAL1, 0.5, 5, 0.25, 0.16) + nplus(0, 20, 2, 22) + tie(5, 20, 6, 22),  # +0.03
    "metal1_fail": line_pair(METAL1, 0.5, 5, 0.20, 0.16) + nplus(0, 20, 2, 22) + tie(5, 20, 6, 22),  # -0.02
    "metal2_pass": line_pair(METAL2, 0.45, 5, 0.26, 0.2) + nplus(0, 20, 2, 22) + tie(5, 20, 6, 22),  # +0.02
    "metal2_fail": line_pair(METAL2, 0.45, 5, 0.22, 0.2) + nplus(0, 20, 2, 22) + tie(5, 20, 6, 22),  # -0.02
    "metal3_wide_pass": line_pair(METAL3, 12, 15, 0.7, 12) + nplus(0, 40, 2, 42) + tie(5, 40, 6, 42),  # +0.1
    "metal3_wide_fail": line_pair(METAL3, 12, 15, 0.5, 12) + nplus(0, 40, 2, 42) + tie(5, 40, 6, 42),  # -0.1
    "metal1_wide_fail": line_pair(METAL1, 12, 15, 0.5, 12) + nplus(0, 40, 2, 42) + tie(5, 40, 6, 42),  # -0.1
    "metal5_wide_pass": line_pair(METAL5, 12, 15, 0.65, 12) + nplus(0, 40, 2, 42) + tie(5, 40, 6, 42),  # +0.05
    "topmetal2_pass": line_pair(TOPMETAL2, 6, 60, 5.5, 6) + nplus(0, 40, 2, 42) + tie(5, 40, 6, 42),  # +0.5
    "topmetal2_fail": line_pair(TOPMETAL2, 6, 60, 4.0, 6) + nplus(0, 40, 2, 42) + tie(5, 40, 6, 42),  # -1.0
    "metal4_pass": line_pair(METAL4, 0.5, 5, 0.26, 0.2) + nplus(0, 20, 2, 22) + tie(5, 20, 6, 22),  # +0.02

    # Below the width or the run the ordinary space applies, so only the
    # second pair (Metal5, margin +0.05) counts
    "metal_below": (line_pair(METAL1, 0.3, 5, 0.19, 0.16)
                    + line_pair(METAL2, 0.5, 0.9, 0.21, 0.2)
                    + line_pair(TOPMETAL2, 6, 40, 2.5, 6, y=10)
                    + line_pair(METAL5, 0.5, 5, 0.29, 0.2, y=30)
                    + nplus(0, 60, 2, 62) + tie(5, 60, 6, 62)),

    # A wide line with no neighbour, and no wide line at all
    "metal_lonely": [(METAL2, 0, 0, 20, 2)] + nplus(0, 20, 2, 22) + tie(5, 20, 6, 22),
    "metal_none": nplus(0, 20, 2, 22) + tie(5, 20, 6, 22),

    # No layer holds a shape
    "empty": [],
}


def write_cases(folder):
    os.makedirs(folder, exist_ok=True)
    for name, shapes in CASES.items():
        draw(shapes).write(os.path.join(folder, name + ".gds"))

    with open(os.path.join(folder, "lub_pass.gds"), "rb") as handle:
        whole = handle.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as handle:
        handle.write(whole[: len(whole) // 2])
    with open(os.path.join(folder, "garbled.gds"), "wb") as handle:
        handle.write(b"this is not a GDS stream\n" * 20)


if __name__ == "__main__":
    write_cases(sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__)))
