"""Substrate contacts of a drawn core: ties, guard ring, device groups and the aggressor."""

import math
from dataclasses import dataclass, field

import klayout.db as kdb

# SG13G2 drawing layers (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "TRANS": (26, 0),
    "NWell": (31, 0),
    "PolyRes": (128, 0),
}

# contact groups, in the order of the network's nodes
GROUPS = ("ties", "ring", "npn", "nmos", "rppd", "nwell", "aggressor")


class LayoutError(Exception):
    """The layout can't be turned into substrate contacts."""


@dataclass
class Contacts:
    """Rectangles of each contact group, in metres, the core's bounding box and the
    n-well's area (m^2) and perimeter (m)."""

    rectangles: dict = field(default_factory=dict)
    bbox: tuple = (0.0, 0.0, 0.0, 0.0)
    nwell_area: float = 0.0
    nwell_perimeter: float = 0.0

    def names(self):
        return [name for name in GROUPS if self.rectangles.get(name)]


def _region(cell, layout, name):
    layer = layout.find_layer(*LAYERS[name])
    if layer is None:
        raise LayoutError(f"layer {name} ({LAYERS[name][0]}/{LAYERS[name][1]}) is missing from {cell.name}")
    region = kdb.Region(cell.begin_shapes_rec(layer))
    if region.is_empty():
        raise LayoutError(f"layer {name} ({LAYERS[name][0]}/{LAYERS[name][1]}) has no shapes in {cell.name}")
    _check_shapes(cell, layout, layer, name)
    return region


def _check_shapes(cell, layout, layer, name):
    """Refuse polygons that can't be a contact: no area, or not Manhattan."""
    shapes = cell.begin_shapes_rec(layer)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_polygon() or shape.is_box() or shape.is_path() or shape.is_simple_polygon():
            polygon = shape.polygon.transformed(shapes.trans())
            where = polygon.bbox().center().to_dtype(layout.dbu)
            if polygon.area() == 0 or polygon.num_points() < 3:
                raise LayoutError(f"degenerate polygon on {name} at ({where.x:.3f}, {where.y:.3f}) um")
            if not polygon.is_box() and any(
                edge.dx() != 0 and edge.dy() != 0 for edge in polygon.each_edge()
            ):
                raise LayoutError(f"non-Manhattan polygon on {name} at ({where.x:.3f}, {where.y:.3f}) um")
        shapes.next()


def _rectangles(region, dbu):
    boxes = []
    for piece in region.decompose_trapezoids(kdb.Polygon.TD_htrapezoids).each():
        box = piece.bbox()
        if piece.area() != box.area():
            raise LayoutError(f"contact piece at {box.center().to_dtype(dbu)} um is not a rectangle")
        boxes.append(tuple(value * dbu * 1e-6 for value in (box.left, box.bottom, box.right, box.top)))
    return boxes


def read_contacts(path, cell_name=None, aggressor_um=200.0, aggressor_size_um=30.0, ring=True):
    """Contacts of the core in a GDS file, with the counter's tap area beside it."""
    for value in (aggressor_um, aggressor_size_um):
        if not (math.isfinite(value) and value > 0):
            raise LayoutError(f"the aggressor's distance and size must be positive and finite, not {value:g} um")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"can't read {path}: {error}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"cell {cell_name} is not in {path}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells; name one with --cell")
        cell = tops[0]
    dbu = layout.dbu

    activ = _region(cell, layout, "Activ")
    psd = _region(cell, layout, "pSD")
    nwell = _region(cell, layout, "NWell")
    gatpoly = _region(cell, layout, "GatPoly")
    trans = _region(cell, layout, "TRANS")
    polyres = _region(cell, layout, "PolyRes")

    contact = _region(cell, layout, "Cont")

    # P+ taps on the substrate
    # Only a contacted tap ties the substrate to a net. The kit's npn13G2 cell
    # carries an uncontacted P+ ring of its own, which floats with the local
    # substrate, so it joins the npn group.
    every_tap = ((activ & psd) - nwell).merged()
    taps = every_tap.interacting(contact)
    floating = every_tap.not_interacting(contact)
    if taps.is_empty():
        raise LayoutError(f"no contacted P+ substrate tap (Activ and pSD outside NWell) in {cell.name}")

    closed = [polygon for polygon in taps.each() if polygon.holes() > 0]
    if not closed:
        raise LayoutError(f"no closed P+ guard ring in {cell.name}")
    guard = max(closed, key=lambda polygon: polygon.bbox().area())
    guard_region = kdb.Region(guard)
    inside = kdb.Region(kdb.Polygon(list(guard.each_point_hull()))) - guard_region
    others = taps - guard_region
    stray = others.outside(inside) + others.overlapping(guard_region)
    if not stray.is_empty():
        where = stray.bbox().center().to_dtype(dbu)
        raise LayoutError(f"P+ tap outside the guard ring at ({where.x:.3f}, {where.y:.3f}) um")
    ties = others.inside(inside)
    if ties.is_empty():
        raise LayoutError(f"no substrate tie inside the guard ring of {cell.name}")

    # device groups, each a zero-current contact
    npn = trans.merged()
    for polygon in floating.each():
        hull = kdb.Region(kdb.Polygon(list(polygon.each_point_hull())))
        if hull.interacting(trans).is_empty():
            where = polygon.bbox().center().to_dtype(dbu)
            raise LayoutError(f"uncontacted P+ tap at ({where.x:.3f}, {where.y:.3f}) um encloses no npn13G2")
        npn += hull
    npn.merge()
    nmos = ((activ - nwell - psd - trans).interacting(gatpoly)).merged()
    if nmos.is_empty():
        raise LayoutError(f"no NMOS (Activ under GatPoly outside NWell) in {cell.name}")
    # The rppd units lie at a 2 um pitch. The field between them is one body,
    # so gaps up to 2 um are closed rather than panelling every 1 um strip.
    closing = round(1.0 / dbu)
    rppd = polyres.sized(closing).merged().sized(-closing)

    # The op-amp's input pair sits in the largest well inside the ring that
    # holds PMOS gates. The kit's npn13G2 cell draws no NWell, but a well that
    # touches TRANS is left out all the same.
    pmos_gates = gatpoly & (activ & psd & nwell)
    wells = [
        well
        for well in nwell.merged().each()
        if not kdb.Region(well).inside(inside).is_empty()
        and kdb.Region(well).interacting(trans).is_empty()
        and not kdb.Region(well).interacting(pmos_gates).is_empty()
    ]
    if not wells:
        raise LayoutError(f"no n-well with PMOS gates inside the guard ring of {cell.name}")
    well = max(wells, key=lambda polygon: polygon.area())

    contacts = Contacts()
    contacts.rectangles["ties"] = _rectangles(ties, dbu)
    if ring:
        contacts.rectangles["ring"] = _rectangles(guard_region, dbu)
    contacts.rectangles["npn"] = _rectangles(npn, dbu)
    contacts.rectangles["nmos"] = _rectangles(nmos, dbu)
    contacts.rectangles["rppd"] = _rectangles(rppd, dbu)
    contacts.rectangles["nwell"] = _rectangles(kdb.Region(well), dbu)
    contacts.nwell_area = well.area() * (dbu * 1e-6) ** 2
    contacts.nwell_perimeter = well.perimeter() * dbu * 1e-6

    # The counter's tap area sits to the right of the core, ring included,
    # at aggressor_um edge to edge and centred in height.
    box = cell.bbox().to_dtype(dbu)
    contacts.bbox = tuple(value * 1e-6 for value in (box.left, box.bottom, box.right, box.top))
    left = box.right + aggressor_um
    middle = 0.5 * (box.bottom + box.top)
    half = 0.5 * aggressor_size_um
    contacts.rectangles["aggressor"] = [
        tuple(value * 1e-6 for value in (left, middle - half, left + aggressor_size_um, middle + half))
    ]
    return contacts
