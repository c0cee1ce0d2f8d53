"""Small GDS layouts that meet or break LU.b and the wide-metal spacing rules, written with gdstk."""

import math

import gdstk

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

# the substrate tie that every layout carries, and a Metal1 scrap so that the required layers are there
TIE = (0.0, 0.0, 1.0, 1.0)
SCRAP = (-5.0, -5.0, -4.0, -4.0)


def box(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))


def write(path, shapes, cell_name="core", tie=True, scrap=True, extra_top=None):
    """shapes holds (layer, (x1, y1, x2, y2)) in um."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(cell_name)
    if tie:
        box(cell, ACTIV, *TIE)
        box(cell, PSD, *TIE)
    if scrap:
        box(cell, METAL["Metal1"], *SCRAP)
    for layer, corners in shapes:
        box(cell, layer, *corners)
    if extra_top:
        box(library.new_cell(extra_top), METAL["Metal1"], *SCRAP)
    library.write_gds(str(path))
    return path


def n_plus_beside(distance):
    """N+ area to the right of the tie whose far edge is distance um from it."""
    return [(ACTIV, (TIE[2] + distance - 1.0, TIE[1], TIE[2] + distance, TIE[3]))]


def n_plus_diagonal(distance):
    """N+ area up and right of the tie whose far corner is distance um from the tie's corner."""
    reach = distance / math.sqrt(2)
    x, y = TIE[2] + reach, TIE[3] + reach
    return [(ACTIV, (x - 1.0, y - 1.0, x, y))]


def n_plus_below(distance):
    """N+ area under the tie whose far edge is distance um from it."""
    return [(ACTIV, (TIE[0], TIE[1] - distance, TIE[2], TIE[1] - distance + 1.0))]


def metal_pair(layer, wide_um, gap_um, run_um, narrow_um=0.5, x=100.0, y=100.0):
    """A line wide_um wide and a second one narrow_um wide gap_um to its right, both run_um long.

    The second line can be the wider one too.
    """
    layer = METAL[layer]
    return [
        (layer, (x, y, x + wide_um, y + run_um)),
        (layer, (x + wide_um + gap_um, y, x + wide_um + gap_um + narrow_um, y + run_um)),
    ]


def partly_wide_pair(layer, wide_um, gap_um, run_um, wide_run_um, narrow_um):
    """A line wide_um wide and, gap_um to its right, one that is wide_um wide for its first
    wide_run_um and narrow_um wide above, with a straight edge towards the first line."""
    x, y = 100.0, 100.0
    right = x + wide_um + gap_um
    layer = METAL[layer]
    return [
        (layer, (x, y, x + wide_um, y + run_um)),
        (layer, (right, y, right + wide_um, y + wide_run_um)),
        (layer, (right, y + wide_run_um, right + narrow_um, y + run_um)),
    ]


def garbled(path):
    path.write_bytes(b"\x00\x06\x00\x02\x02X" + bytes(range(256)) * 4)
    return path
