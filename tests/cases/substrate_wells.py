"""Variants of the small test core with other n-wells, for the substrate tool's nwell group."""

import klayout.db as kdb

from tests.cases import core_layout


def write(path, wells=(), gates=True):
    """The small core with its PMOS well, less the well's gate unless gates, plus wells.

    wells: (x0, y0, x1, y1, pmos) boxes in um, each an NWell, holding a PMOS
    (P+ Activ under GatPoly) where pmos is true.
    """
    core_layout.write(path)
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    layer = {name: layout.layer(*number) for name, number in core_layout.LAYERS.items()}

    if not gates:
        cell.shapes(layer["GatPoly"]).clear()
        cell.shapes(layer["GatPoly"]).insert(kdb.DBox(46, 58, 50, 68))

    for x0, y0, x1, y1, pmos in wells:
        cell.shapes(layer["NWell"]).insert(kdb.DBox(x0, y0, x1, y1))
        if pmos:
            for name in ("Activ", "pSD"):
                cell.shapes(layer[name]).insert(kdb.DBox(x0 + 2, y0 + 2, x1 - 2, y1 - 2))
            middle = 0.5 * (x0 + x1)
            cell.shapes(layer["GatPoly"]).insert(kdb.DBox(middle - 1, y0 + 1, middle + 1, y1 - 1))
    layout.write(str(path))
    return path
