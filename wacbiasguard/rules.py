"""Two of the kit's rules measured on a GDS: latch-up tie distance (LU.b) and the space beside wide metal.

python -m wacbiasguard.rules build/core.gds [--cell core] [--require NWell,Metal2]
"""

import argparse
import dataclasses
import math
import sys
from pathlib import Path

import klayout.db as db

# drawing layers of the kit's layer map (sg13g2.lyp)
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
REQUIRED = ("Activ", "pSD", "Metal1")

LU_B_UM = 20.0
# A 512-gon inside the circle reaches 0.4 nm short of 20 um, below the 1 nm grid.
DISC_POINTS = 512
RESOLUTION_UM = 0.001


@dataclasses.dataclass(frozen=True)
class SpaceRule:
    name: str
    layer: str
    wider_um: float
    run_um: float
    space_um: float


SPACE_RULES = (
    SpaceRule("M1.e", "Metal1", 0.30, 1.0, 0.22),
    SpaceRule("M1.f", "Metal1", 10.0, 10.0, 0.60),
    *(SpaceRule("Mn.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)),
    *(SpaceRule("Mn.f", f"Metal{n}", 10.0, 10.0, 0.60) for n in range(2, 6)),
    SpaceRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
)


class RuleError(Exception):
    """The layout can't be measured."""


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} can't be read: {str(error).splitlines()[0]}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(top.name for top in tops) or "none"
            raise RuleError(f"{path} has {len(tops)} top cells ({names}); name one with --cell")
        cell = tops[0]
    return layout, cell


def regions(layout, cell, required):
    found = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        found[name] = region.merged()
    missing = [name for name in required if found[name].is_empty()]
    if missing:
        raise RuleError(f"cell {cell.name} has no shapes on {', '.join(missing)} "
                        f"({', '.join('%d/%d' % LAYERS[name] for name in missing)})")
    return found


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def disc(radius):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISC_POINTS)),
                                round(radius * math.sin(2 * math.pi * k / DISC_POINTS))) for k in range(DISC_POINTS)])


def reach(ties, radius):
    """Everything within radius of the ties: their Minkowski sum with a disc.

    We build it from a band around every edge and a disc on every corner, because
    Region.minkowski_sum takes seconds a call on a ring with its hole.
    """
    if radius <= 0:
        return ties
    bands = ties.edges().extended(0, 0, radius, radius, False)
    circle = disc(radius)
    corners = db.Region()
    for polygon in ties.each():
        points = list(polygon.each_point_hull())
        for hole in range(polygon.holes()):
            points += list(polygon.each_point_hole(hole))
        for point in points:
            corners.insert(circle.moved(point.x, point.y))
    return (ties + bands + corners).merged()


def worst_distance(layout, polygon, ties):
    """Largest distance from any point of polygon to the nearest tie, in dbu, by bisection.

    The first test is at the LU.b limit, so the polygon offends exactly when the answer is above it.
    """
    area, box = db.Region(polygon), polygon.bbox()
    step = max(1, to_dbu(layout, RESOLUTION_UM))
    low, high = 0, to_dbu(layout, LU_B_UM)
    while True:
        # Only ties within high of the polygon can cover it, so the rest are cut away.
        local = ties & db.Region(box.enlarged(high + step, high + step))
        if (area - reach(local, high)).is_empty():
            break
        low, high = high, 2 * high
    while high - low > step:
        middle = (low + high) // 2
        if (area - reach(local, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def latch_up(layout, layers):
    outside = layers["Activ"] - layers["NWell"]
    n_plus = outside - layers["pSD"]
    ties = outside & layers["pSD"]
    if n_plus.is_empty():
        return {"lu_b_worst_um": 0.0, "lu_b_violations": 0, "lu_b_n_plus_areas": 0, "lu_b_ties": ties.count()}, []
    if ties.is_empty():
        raise RuleError("there is N+ area outside NWell but no substrate tie (Activ with pSD outside NWell)")

    limit = to_dbu(layout, LU_B_UM)
    worst, found = 0, []
    for polygon in n_plus.each():
        distance = worst_distance(layout, polygon, ties)
        worst = max(worst, distance)
        if distance > limit:
            box = polygon.bbox()
            found.append(f"LU.b: N+ area ({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}) to "
                         f"({box.right * layout.dbu:.3f}, {box.top * layout.dbu:.3f}) um, "
                         f"{distance * layout.dbu:.3f} um from the nearest tie at its worst point")
    figures = {
        "lu_b_worst_um": worst * layout.dbu,
        "lu_b_violations": len(found),
        "lu_b_n_plus_areas": n_plus.count(),
        "lu_b_ties": ties.count(),
    }
    return figures, found


def wide_space(layout, layers):
    counts, found = {}, []
    for rule in SPACE_RULES:
        metal = layers[rule.layer]
        key = "wide_space_" + rule.name.lower().replace(".", "_")
        counts[key] = counts.get(key, 0)
        if metal.is_empty():
            continue
        half = to_dbu(layout, rule.wider_um) // 2
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        # The check runs unshielded because a wide line's own edge, lying on its metal edge, shields it
        # from a wide neighbour, so two wide lines would never be seen. The run must be above the limit,
        # so one grid step more.
        pairs = metal.separation_check(wide, to_dbu(layout, rule.space_um), False, db.Region.Euclidian, None,
                                       to_dbu(layout, rule.run_um) + 1, None, False)
        places = one_per_place(pairs)
        for pair in places:
            centre = pair.bbox().center()
            found.append(f"{rule.name}: {rule.layer} space {pair.distance() * layout.dbu:.3f} um below "
                         f"{rule.space_um:g} um beside a line wider than {rule.wider_um:g} um over a run above "
                         f"{rule.run_um:g} um, at ({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f}) um")
        counts[key] += len(places)
    return {"wide_space_violations": sum(counts.values()), **counts}, found


def one_per_place(pairs):
    """The closest edge pair of each place.

    A space between two wide lines is found from both sides, once with each line as the wide one,
    so a pair whose edges lie on the other's edges the other way round is the same place.
    """
    kept = []
    for pair in pairs.each():
        for index, other in enumerate(kept):
            if pair.first.coincident(other.second) and pair.second.coincident(other.first):
                if pair.distance() < other.distance():
                    kept[index] = pair
                break
        else:
            kept.append(pair)
    return kept


def measure(path, cell_name=None, required=REQUIRED):
    layout, cell = load(path, cell_name)
    layers = regions(layout, cell, required)
    lu_figures, lu_found = latch_up(layout, layers)
    space_figures, space_found = wide_space(layout, layers)
    shapes = {name: region.count() for name, region in layers.items()}
    return cell.name, shapes, {**lu_figures, **space_figures}, lu_found + space_found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wacbiasguard.rules", description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    parser.add_argument("--require", default="", help="more layers that must hold shapes, with commas between them")
    parser.add_argument("--gate", action="store_true", help="exit with 3 when a rule is broken")
    arguments = parser.parse_args(argv)

    required = list(REQUIRED) + [name for name in arguments.require.split(",") if name]
    unknown = [name for name in required if name not in LAYERS]
    try:
        if unknown:
            raise RuleError(f"unknown layer {', '.join(unknown)}; the layers are {', '.join(LAYERS)}")
        cell, shapes, figures, found = measure(arguments.gds, arguments.cell, required)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"cell {cell}, merged shapes by layer: " + ", ".join(f"{name} {count}" for name, count in shapes.items()))
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    for line in found:
        print(f"violation {line}")
    return 3 if arguments.gate and found else 0


if __name__ == "__main__":
    sys.exit(main())
