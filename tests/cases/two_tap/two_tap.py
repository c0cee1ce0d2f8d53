"""Two-tap test cell: which net Magic gives each device body under DigiBnd."""

import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from layout.kit import CONT, DIGIBND, GATPOLY, Kit, box, pin, place, tap  # noqa: E402


def ring(cell, x0, y0, x1, y1, width):
    tap(cell, x0, y0, x1, y0 + width)
    tap(cell, x0, y1 - width, x1, y1)
    tap(cell, x0, y0 + width, x0 + width, y1 - width)
    tap(cell, x1 - width, y0 + width, x1, y1 - width)


def build(path):
    library = gdstk.Library()
    kit = Kit(library)
    cell = library.new_cell("two_tap")

    # guard ring and the isolated inner region
    ring(cell, 0, 0, 40, 40, 1.0)
    pin(cell, 1, "ring", 0, 0, 4, 1)
    box(cell, DIGIBND, 2, 2, 38, 38)

    # inner tie
    tap(cell, 4, 4, 5, 36)
    pin(cell, 1, "avss", 4, 4, 5, 8)

    # thick-oxide NMOS with a gate contact above
    nmos = kit.pcell("nmosHV", w="1u", l="0.45u", ng="1")
    place(cell, nmos, 10, 10)
    box(cell, GATPOLY, 10.34, 11.18, 10.79, 11.4)
    box(cell, GATPOLY, 10.415, 11.4, 10.715, 11.7)
    box(cell, CONT, 10.485, 11.47, 10.645, 11.63)
    pin(cell, 1, "ng", 10.4, 11.39, 10.73, 11.71)
    pin(cell, 1, "ns", 10.07, 10, 10.23, 11)
    pin(cell, 1, "nd", 10.9, 10, 11.06, 11)

    # rppd
    rppd = kit.pcell("rppd", w="1u", l="5u")
    place(cell, rppd, 20, 10)
    pin(cell, 1, "ra", 20.02, 9.57, 20.98, 9.87)
    pin(cell, 1, "rb", 20.02, 15.13, 20.98, 15.43)

    # the kit's npn13G2
    npn = kit.fixed("npn13G2")
    place(cell, npn, 30, 12)
    pin(cell, 1, "qc", 29.025, 13.02, 30.975, 13.26)
    pin(cell, 1, "qb", 29.075, 10.75, 30.925, 10.99)
    pin(cell, 2, "qe", 29.075, 11.23, 30.925, 12.785)

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


if __name__ == "__main__":
    build(ROOT / "build/two_tap/two_tap.gds")
