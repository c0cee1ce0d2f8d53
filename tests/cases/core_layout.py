"""Small test layouts with the substrate layers of a core: ring, tie, npn, NMOS, rppd and a PMOS well."""

import klayout.db as kdb

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "TRANS": (26, 0),
    "NWell": (31, 0),
    "PolyRes": (128, 0),
}


def write(path, ring="closed", tie="inside", drop=None, garble=None, offset=(0.0, 0.0), floating=None):
    """Write a 100 um core to path.

    ring: "closed", "open" (a C with a gap) or "none"; tie: "inside" or "outside";
    drop: a layer to leave out; garble: "zero_area" or "diagonal" puts a bad shape on pSD;
    floating: "npn" draws an uncontacted P+ ring round the npn array, "stray" an
    uncontacted P+ square beside it.
    """
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("core")
    layers = {name: layout.layer(*number) for name, number in LAYERS.items() if name != drop}
    dx, dy = offset

    def box(name, x0, y0, x1, y1):
        if name in layers:
            cell.shapes(layers[name]).insert(kdb.DBox(x0 + dx, y0 + dy, x1 + dx, y1 + dy))

    # guard ring, 4 um wide
    tap = ("Activ", "pSD")
    if ring != "none":
        for name in tap:
            box(name, 0, 0, 100, 4)
            box(name, 0, 96, 100, 100)
            box(name, 0, 4, 4, 96)
            if ring == "closed":
                box(name, 96, 4, 100, 96)
            else:
                box(name, 96, 4, 100, 40)
                box(name, 96, 60, 100, 96)

    if ring != "none":
        box("Cont", 1, 1, 1.16, 1.16)

    # inner tie
    x = 20 if tie == "inside" else 110
    for name in tap:
        box(name, x, 20, x + 4, 60)
    box("Cont", x + 1, 21, x + 1.16, 21.16)

    # npn array, NMOS pair, rppd field, PMOS well
    box("TRANS", 40, 20, 60, 40)
    box("Activ", 44, 24, 56, 36)
    box("Activ", 40, 60, 56, 66)
    box("GatPoly", 46, 58, 50, 68)
    box("PolyRes", 70, 20, 90, 50)
    box("NWell", 64, 60, 92, 90)
    for name in tap:
        box(name, 70, 70, 86, 80)
    box("GatPoly", 76, 68, 80, 82)

    if floating == "npn":
        for name in tap:
            box(name, 38, 18, 62, 20)
            box(name, 38, 40, 62, 42)
            box(name, 38, 20, 40, 40)
            box(name, 60, 20, 62, 40)
    elif floating == "stray":
        for name in tap:
            box(name, 30, 70, 34, 74)

    if garble and "pSD" in layers:
        if garble == "zero_area":
            cell.shapes(layers["pSD"]).insert(kdb.DBox(30, 30, 30, 40))
        elif garble == "diagonal":
            cell.shapes(layers["pSD"]).insert(
                kdb.DPolygon([kdb.DPoint(30, 70), kdb.DPoint(36, 70), kdb.DPoint(33, 76)])
            )
    layout.write(str(path))
    return path
