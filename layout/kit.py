"""SG13G2 devices from the kit and the few drawing steps that place and wire them."""

import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
FIXED_CELLS = "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

# drawing layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
DIGIBND = (16, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
TRANS = (26, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
DIGISUB = (60, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
POLYRES = (128, 0)

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]

# fill exclusion, as the kit's filler scripts read it (sg13g2_filler_*.lym)
ACTIV_NOFILL = (1, 23)
GATPOLY_NOFILL = (5, 23)
METAL1_NOFILL = (8, 23)
METAL2_NOFILL = (10, 23)
METAL3_NOFILL = (30, 23)
METAL4_NOFILL = (50, 23)
METAL5_NOFILL = (67, 23)
TOPMETAL1_NOFILL = (126, 23)
TOPMETAL2_NOFILL = (134, 23)
NOMETFILLER = (160, 0)
NOFILL = [
    ACTIV_NOFILL, GATPOLY_NOFILL, METAL1_NOFILL, METAL2_NOFILL, METAL3_NOFILL,
    METAL4_NOFILL, METAL5_NOFILL, TOPMETAL1_NOFILL, TOPMETAL2_NOFILL, NOMETFILLER,
]


class KitError(Exception):
    """The SG13G2 kit is not where PDK_ROOT points."""


def kit_folder():
    """The ihp-sg13g2 folder under $PDK_ROOT; there is no default location."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: set it to the folder that holds ihp-sg13g2")
    folder = Path(root) / "ihp-sg13g2"
    if not folder.is_dir():
        raise KitError(f"PDK_ROOT={root} holds no ihp-sg13g2 folder: set PDK_ROOT to the folder that holds ihp-sg13g2")
    return folder


def kit_file(relative):
    path = kit_folder() / relative
    if not path.exists():
        raise KitError(f"{path} is missing: PDK_ROOT must hold a complete ihp-sg13g2 kit")
    return path


class Kit:
    """Kit cells for one layout: PCells are made once per parameter set and cached in build/."""

    def __init__(self, library, cache=ROOT / "build/layout/pcells"):
        self.fixed_cells = kit_file(FIXED_CELLS)
        self.library = library
        self.cache = Path(cache)
        self.cells = {}
        self.fixed_library = None

    def fixed(self, name):
        if name not in self.cells:
            if self.fixed_library is None:
                self.fixed_library = gdstk.read_gds(str(self.fixed_cells))
            found = {cell.name: cell for cell in self.fixed_library.cells}
            if name not in found:
                raise KeyError(f"{name} is not in {self.fixed_cells}")
            cell = found[name]
            for part in [cell] + list(cell.dependencies(True)):
                if part.name not in {c.name for c in self.library.cells}:
                    self.library.add(part)
            self.cells[name] = cell
        return self.cells[name]

    def pcell(self, name, **params):
        key = name + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
        key = re.sub(r"[^A-Za-z0-9_]", "p", key)
        if key not in self.cells:
            path = self.cache / f"{key}.gds"
            if not path.exists():
                self.cache.mkdir(parents=True, exist_ok=True)
                # One PCell a process, so that the kit's library state never leaks between devices.
                command = [sys.executable, str(Path(__file__).with_name("pcell.py")), name, str(path), key]
                command += [f"{k}={v}" for k, v in params.items()]
                subprocess.run(command, check=True)
            source = gdstk.read_gds(str(path))
            cell = source[key] if key in {c.name for c in source.cells} else source.top_level()[0]
            self.library.add(cell)
            self.cells[key] = cell
        return self.cells[key]


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, x0, y0, x1, y1, size, space, margin):
    """Fill a rectangle with square cuts, centred, at least margin from its edges."""
    pitch = size + space
    columns = max(1, int((x1 - x0 - 2 * margin + space) // pitch + 1e-9))
    rows = max(1, int((y1 - y0 - 2 * margin + space) // pitch + 1e-9))
    left = 0.5 * (x0 + x1) - 0.5 * (columns * pitch - space)
    bottom = 0.5 * (y0 + y1) - 0.5 * (rows * pitch - space)
    for i in range(columns):
        for j in range(rows):
            x = round(left + i * pitch, 3)
            y = round(bottom + j * pitch, 3)
            box(cell, layer, x, y, x + size, y + size)


def tap(cell, x0, y0, x1, y1):
    """A P+ substrate tap with contacts and Metal1 over it."""
    box(cell, ACTIV, x0, y0, x1, y1)
    box(cell, PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    box(cell, METAL1, x0, y0, x1, y1)
    cuts(cell, CONT, x0, y0, x1, y1, 0.16, 0.2, 0.08)


def ntap(cell, x0, y0, x1, y1):
    """An N+ well tap with contacts and Metal1; the well is drawn by the caller."""
    box(cell, ACTIV, x0, y0, x1, y1)
    box(cell, METAL1, x0, y0, x1, y1)
    cuts(cell, CONT, x0, y0, x1, y1, 0.16, 0.2, 0.08)


def via(cell, x, y, bottom, top, size=0.4):
    """A via stack centred at (x, y) from metal index bottom to top (1 is Metal1)."""
    half = 0.5 * size
    for level in range(bottom, top + 1):
        box(cell, METALS[level - 1], x - half, y - half, x + half, y + half)
    for level in range(bottom, top):
        box(cell, VIAS[level - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via_array(cell, x0, y0, x1, y1, bottom, top):
    """Via stack over a rectangle, the metals drawn to its size."""
    for level in range(bottom, top + 1):
        box(cell, METALS[level - 1], x0, y0, x1, y1)
    for level in range(bottom, top):
        cuts(cell, VIAS[level - 1], x0, y0, x1, y1, 0.19, 0.29, 0.06)


def wire(cell, layer, points, width):
    """A Manhattan wire through points, square-ended half a width past each end."""
    half = 0.5 * width
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise ValueError(f"wire segment {(xa, ya)} to {(xb, yb)} is not Manhattan")
        box(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def pin(cell, level, name, x0, y0, x1, y1):
    """A port: drawn metal, its pin shape and the label, on metal index level."""
    layer = METALS[level - 1]
    box(cell, layer, x0, y0, x1, y1)
    box(cell, (layer[0], 2), x0, y0, x1, y1)
    cell.add(gdstk.Label(name, (0.5 * (x0 + x1), 0.5 * (y0 + y1)), layer=layer[0], texttype=25))


def place(cell, device, x, y, rotation=0.0, x_reflection=False):
    cell.add(gdstk.Reference(device, (x, y), rotation=rotation, x_reflection=x_reflection))
    return device.bounding_box()


def topvia(cell, x, y):
    """Metal5 to TopMetal1 at (x, y), with the wide TopMetal1 landing the rules ask for."""
    box(cell, METAL5, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    box(cell, TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box(cell, TOPMETAL1, x - 0.9, y - 0.9, x + 0.9, y + 0.9)


class Mos:
    """A kit MOS PCell placed with its terminals brought out in a fixed pattern.

    The gates are joined by a contacted poly bar with Metal1 over it just above the
    fingers, the even stripes (sources) by a Metal1 bar just below, and the odd
    stripes (drains) by a Metal2 bar across the middle.
    """

    def __init__(self, cell, kit, name, x, y, w, l, ng=1):
        self.x, self.y, self.w, self.l, self.ng = x, y, w, l, ng
        finger = w / ng
        self.finger = finger
        pitch = l + 0.38
        self.pitch = pitch
        device = kit.pcell(name, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        place(cell, device, x, y)
        self.right = x + ng * pitch + 0.3
        self.top = y + finger
        stripes = [x + 0.15 + k * pitch for k in range(ng + 1)]
        sources, drains = stripes[0::2], stripes[1::2]

        # gate bar
        left, right = x + 0.34, x + 0.34 + (ng - 1) * pitch + l
        for k in range(ng):
            gx = x + 0.34 + k * pitch
            box(cell, GATPOLY, gx, y + finger + 0.18, gx + l, y + finger + 0.55)
        bar = (left, y + finger + 0.55, right, y + finger + 0.9)
        box(cell, GATPOLY, *bar)
        box(cell, METAL1, *bar)
        cuts(cell, CONT, *bar, 0.16, 0.2, 0.09)
        self.gate = bar

        # source bar
        for sx in sources:
            box(cell, METAL1, sx - 0.08, y - 0.9, sx + 0.08, y)
        self.source = (sources[0] - 0.08, y - 0.9, sources[-1] + 0.08, y - 0.5)
        box(cell, METAL1, *self.source)

        # drain bar
        middle = y + 0.5 * finger
        for dx in drains:
            box(cell, METAL1, dx - 0.2, middle - 0.3, dx + 0.2, middle + 0.3)
            box(cell, VIA1, dx - 0.095, middle - 0.095, dx + 0.095, middle + 0.095)
        self.drain = (drains[0] - 0.2, middle - 0.3, drains[-1] + 0.2, middle + 0.3)
        box(cell, METAL2, *self.drain)
        self.drains = drains
        self.sources = sources
        self.middle = middle


if __name__ == "__main__":
    try:
        print(kit_folder())
        print(kit_file(FIXED_CELLS))
    except KitError as error:
        sys.exit(f"error: {error}")
