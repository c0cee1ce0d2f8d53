"""Draw the wacbiasguard core (generator, op-amp and P+ guard ring) into build/core.gds."""

import argparse
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout.kit import (  # noqa: E402
    DIGIBND, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, THICKGATEOX, TOPMETAL1,
    Kit, Mos, box, ntap, pin, place, tap, topvia, via, via_array, wire,
)

# rppd array
UNIT_L = 19.33
R_PITCH = 2.0
R_X0 = 12.0
R_Y0 = 10.0
R1_UNITS, R2_UNITS, DUMMIES = 5, 38, 2
R1_SLOTS = (13, 27, 40, 53, 67)

# npn13G2 array, Q1 in the middle
Q_X0, Q_Y0 = 16.0, 44.0
Q_PITCH_X, Q_PITCH_Y = 8.0, 9.5

TOP = 88.0
RING_WIDTH = 2.0


def resistor_order():
    """Column letters of the rppd array: A is R2a, B is R2b, C is R1, D a dummy."""
    body = [None] * (2 * R2_UNITS + R1_UNITS)
    middle = len(body) // 2
    for slot in R1_SLOTS:
        body[slot] = "C"
    left = [k for k in range(middle) if body[k] is None]
    for n, k in enumerate(left):
        body[k] = "AB"[n % 2]
        body[len(body) - 1 - k] = body[k]
    return ["D"] * DUMMIES + body + ["D"] * DUMMIES


def resistor_array(cell, kit):
    unit = kit.pcell("rppd", w="1u", l=f"{UNIT_L:g}u")
    order = resistor_order()
    columns = [R_X0 + R_PITCH * k for k in range(len(order))]
    bottom_head = R_Y0 - 0.28
    top_head = R_Y0 + UNIT_L + 0.28
    for x in columns:
        place(cell, unit, x, R_Y0)

    # tracks below and above the heads, nearest first
    below = ["A", "B", "C", "na", "nb", "r2a_bot", "r2b_bot"]
    above = ["A", "B", "C", "r1_top"]
    track_below = {name: R_Y0 - 1.2 - k for k, name in enumerate(below)}
    track_above = {name: R_Y0 + UNIT_L + 1.2 + k for k, name in enumerate(above)}

    def drop(x, track, side):
        head = bottom_head if side == "below" else top_head
        y = track_below[track] if side == "below" else track_above[track]
        box(cell, METAL1, x + 0.25, head, x + 0.75, y)
        via(cell, x + 0.5, y, 1, 2)

    # series links, alternating above and below
    ends = {}
    for letter in "ABC":
        units = [x for x, name in zip(columns, order) if name == letter]
        for k, (xa, xb) in enumerate(zip(units, units[1:])):
            side = "above" if k % 2 == 0 else "below"
            track = track_above[letter] if side == "above" else track_below[letter]
            drop(xa, letter, side)
            drop(xb, letter, side)
            wire(cell, METAL2, [(xa + 0.5, track), (xb + 0.5, track)], 0.4)
        last_side = "above" if len(units) % 2 == 1 else "below"
        ends[letter] = (units[0], units[-1], last_side)

    # terminals
    first_a, last_a, _ = ends["A"]
    first_b, last_b, _ = ends["B"]
    first_c, last_c, side_c = ends["C"]
    right = columns[-1] + 3.0
    drop(first_a, "na", "below")
    drop(first_b, "nb", "below")
    drop(first_c, "nb", "below")
    drop(last_a, "r2a_bot", "below")
    drop(last_b, "r2b_bot", "below")
    drop(last_c, "r1_top", side_c)
    wire(cell, METAL2, [(5.0, track_below["na"]), (first_a + 0.5, track_below["na"])], 0.4)
    wire(cell, METAL2, [(4.0, track_below["nb"]), (max(first_b, first_c) + 0.5, track_below["nb"])], 0.4)
    for name, x in (("r2a_bot", last_a), ("r2b_bot", last_b)):
        wire(cell, METAL2, [(x + 0.5, track_below[name]), (right, track_below[name])], 0.4)
        pin(cell, 2, name, right - 1.0, track_below[name] - 0.2, right, track_below[name] + 0.2)
    y = track_above["r1_top"]
    wire(cell, METAL2, [(last_c + 0.5, y), (right, y)], 0.4)
    pin(cell, 2, "r1_top", right - 1.0, y - 0.2, right, y + 0.2)

    # dummies, both heads on the end ties
    for group, tie_x in ((columns[:DUMMIES], 7.5), (columns[-DUMMIES:], columns[-1] + 3.5)):
        for head in (bottom_head, top_head):
            box(cell, METAL1, min(tie_x, group[0]), head - 0.15, max(tie_x, group[-1] + 1.0), head + 0.15)
    return columns


def npn_array(cell, kit):
    # The kit's fixed npn13G2 is used because Magic's npn generator writes GDS that the DRC deck refuses.
    npn = kit.fixed("npn13G2")
    centres = []
    for i in range(3):
        for j in range(3):
            x, y = Q_X0 + Q_PITCH_X * j, Q_Y0 + Q_PITCH_Y * i
            place(cell, npn, x, y)
            centres.append((x, y, (i, j) == (1, 1)))

    for x, y, q1 in centres:
        # diode connection, collector to base
        box(cell, METAL1, x + 0.55, y - 1.26, x + 0.925, y + 1.25)

        # collector up to its track above the row
        track = y + (5.5 if q1 else 4.5)
        box(cell, METAL1, x - 0.2, y + 1.01, x + 0.2, track + 0.2)
        via(cell, x, track, 1, 2)

    # r1_bot and na tracks, then the risers at the left
    for i in range(3):
        y = Q_Y0 + Q_PITCH_Y * i + 4.5
        wire(cell, METAL2, [(10.0, y), (Q_X0 + 2 * Q_PITCH_X, y)], 0.4)
        via(cell, 10.0, y, 2, 3)
    wire(cell, METAL3, [(10.0, Q_Y0 + 4.5), (10.0, TOP)], 0.4)
    pin(cell, 3, "r1_bot", 9.8, TOP - 1.0, 10.2, TOP)
    y = Q_Y0 + Q_PITCH_Y + 5.5
    wire(cell, METAL2, [(5.0, y), (Q_X0 + Q_PITCH_X, y)], 0.4)
    via(cell, 5.0, y, 2, 3)

    # emitters, one Metal3 strap a column down to the tie row
    for j in range(3):
        x = Q_X0 + Q_PITCH_X * j
        box(cell, METAL3, x - 0.6, 35.75, x + 0.6, Q_Y0 + 2 * Q_PITCH_Y + 0.7)
        for i in range(3):
            y = Q_Y0 + Q_PITCH_Y * i
            via_array(cell, x - 0.6, y - 0.7, x + 0.6, y + 0.68, 2, 3)
        via(cell, x, 35.75, 1, 3)


def opamp(cell, kit):
    # NMOS row: load mirror d x x d, then the second stage
    loads = [Mos(cell, kit, "nmosHV", x, 40.0, 10, 10) for x in (46.0, 58.0, 70.0, 82.0)]
    gain = Mos(cell, kit, "nmosHV", 96.0, 40.0, 40, 2, ng=4)
    box(cell, THICKGATEOX, 45.0, 38.4, gain.right + 0.8, 52.0)
    for device in loads + [gain]:
        box(cell, METAL1, device.source[0], 35.75, device.source[0] + 0.4, device.source[3])
    box(cell, METAL1, 46.34, loads[0].gate[1], loads[-1].right, loads[0].gate[3])
    for device in (loads[0], loads[3]):
        box(cell, METAL1, device.drains[0] - 0.08, device.top, device.drains[0] + 0.08, device.gate[1])
    wire(cell, METAL2, [(loads[1].drains[0], 45.0), (loads[2].drains[0], 45.0)], 0.6)
    via(cell, loads[2].drains[0], 45.0, 2, 3)
    wire(cell, METAL3, [(loads[2].drains[0], 45.0), (94.5, 45.0)], 0.6)

    # PMOS well on avdd: tail, then the two second-stage sources on pbias
    tail = Mos(cell, kit, "pmosHV", 46.0, 62.0, 8, 4)
    sources = [Mos(cell, kit, "pmosHV", x, 62.0, 8, 4) for x in (54.0, 62.0)]
    well(cell, 44.0, 59.0, 69.0, 74.0, tail.source, 46.0, 67.0, 71.8)
    box(cell, METAL1, 54.34, sources[0].gate[1], sources[1].gate[2], sources[0].gate[3])
    wire(cell, METAL2, [(sources[0].drains[0], 66.0), (sources[1].drains[0], 66.0)], 0.6)

    # input pair in its own well on src, A B B A (A on nb drains x, B on na drains d)
    pair = [Mos(cell, kit, "pmosHV", x, 62.0, 50, 3, ng=4) for x in (76.0, 92.0, 108.0, 124.0)]
    well(cell, 74.0, 59.0, 140.0, 78.5, pair[0].source, 76.0, 137.8, 76.3, right_strap=138.2)
    box(cell, METAL1, pair[1].gate[0], pair[1].gate[1], pair[2].gate[2], pair[2].gate[3])
    wire(cell, METAL2, [(pair[1].drain[0], pair[1].middle), (pair[2].drain[2], pair[2].middle)], 0.6)
    for device in (pair[0], pair[3]):
        via_array(cell, device.drain[0], device.middle - 0.3, device.drain[2], device.middle + 0.3, 2, 3)
    wire(cell, METAL3, [(pair[0].drain[0], pair[0].middle), (pair[3].drain[2], pair[3].middle)], 0.6)

    # nulling resistor, four rppd in series, and the Miller cap
    segment = kit.pcell("rppd", w="1u", l="18u")
    columns = [110.0 + 2.0 * k for k in range(4)]
    for x in columns:
        place(cell, segment, x, 40.0)
    for k, (xa, xb) in enumerate(zip(columns, columns[1:])):
        y = 40.0 + 18.0 + 0.28 if k % 2 == 0 else 40.0 - 0.28
        box(cell, METAL1, xa + 0.02, y - 0.15, xb + 0.98, y + 0.15)
    miller = kit.pcell("cmim", w="41u", l="41u")
    place(cell, miller, 145.0, 38.0)

    # x: pair A drains, mirror output, second-stage gate, nulling resistor
    wire(cell, METAL3, [(94.5, 38.3), (94.5, pair[0].middle)], 0.4)
    via(cell, 94.5, 50.72, 1, 3)
    box(cell, METAL1, 94.3, gain.gate[1], gain.gate[0], gain.gate[3])
    via(cell, 94.5, 38.3, 2, 3)
    wire(cell, METAL2, [(94.5, 38.3), (110.5, 38.3)], 0.4)
    box(cell, METAL1, 110.25, 38.1, 110.75, 40.0 - 0.13)
    via(cell, 110.5, 38.3, 1, 2)

    # zero: last resistor segment to the top plate
    box(cell, METAL1, 116.3, 37.8, 116.7, 40.0 - 0.13)
    box(cell, METAL1, 116.3, 37.8, 117.7, 38.2)
    via(cell, 117.5, 38.0, 1, 5)
    topvia(cell, 117.5, 38.0)
    box(cell, TOPMETAL1, 116.6, 37.0, 145.5, 40.34)

    # d: pair B drains to the mirror gates
    wire(cell, METAL2, [(pair[1].drain[0], pair[1].middle), (90.0, pair[1].middle), (90.0, 50.72)], 0.4)
    via(cell, 90.0, 50.72, 1, 2)

    # src: tail drain to the pair sources and their well
    via(cell, tail.drains[0], 66.0, 2, 4)
    wire(cell, METAL4, [(tail.drains[0], 66.0), (tail.drains[0], 74.5)], 0.4)
    wire(cell, METAL4, [(tail.drains[0], 74.5), (75.4, 74.5)], 0.4)
    via(cell, 75.4, 74.5, 1, 4)

    # out: second stage, current sources and the bottom plate
    via(cell, 101.0, 45.0, 2, 4)
    via(cell, 62.5, 66.0, 2, 4)
    wire(cell, METAL4, [(62.5, 66.0), (62.5, 56.0), (140.5, 56.0)], 0.4)
    box(cell, METAL5, 140.0, 55.4, 145.0, 56.6)
    via(cell, 140.5, 56.0, 4, 5)
    wire(cell, METAL4, [(101.0, 45.0), (101.0, 56.0)], 0.4)
    pin(cell, 4, "amp_out", 120.0, 55.8, 121.0, 56.2)

    # gates to their pins
    via(cell, 46.8, 70.72, 1, 3)
    wire(cell, METAL3, [(46.8, 70.72), (46.8, TOP)], 0.4)
    pin(cell, 3, "pgate", 46.6, TOP - 1.0, 47.0, TOP)
    via(cell, 60.0, 70.72, 1, 3)
    wire(cell, METAL3, [(60.0, 70.72), (60.0, TOP)], 0.4)
    pin(cell, 3, "pbias", 59.8, TOP - 1.0, 60.2, TOP)
    via(cell, 56.0, 72.3, 1, 3)
    wire(cell, METAL3, [(56.0, 72.3), (56.0, TOP)], 0.4)
    pin(cell, 3, "avdd", 55.8, TOP - 1.0, 56.2, TOP)

    # na and nb from the resistor array, over the top to the pair gates
    gate_y = 0.5 * (pair[0].gate[1] + pair[0].gate[3])
    wire(cell, METAL3, [(5.0, R_Y0 - 1.2 - 3), (5.0, TOP)], 0.4)
    wire(cell, METAL3, [(4.0, R_Y0 - 1.2 - 4), (4.0, TOP)], 0.4)
    via(cell, 5.0, R_Y0 - 1.2 - 3, 2, 3)
    via(cell, 4.0, R_Y0 - 1.2 - 4, 2, 3)
    pin(cell, 3, "na", 4.8, TOP - 1.0, 5.2, TOP)
    pin(cell, 3, "nb", 3.8, TOP - 1.0, 4.2, TOP)
    via(cell, 5.0, 84.0, 3, 4)
    via(cell, 4.0, 85.0, 3, 4)
    wire(cell, METAL4, [(5.0, 84.0), (100.0, 84.0)], 0.4)
    wire(cell, METAL4, [(4.0, 85.0), (130.0, 85.0)], 0.4)
    for x, y in ((100.0, 84.0), (80.0, 85.0), (130.0, 85.0)):
        via(cell, x, y, 3, 4)
        wire(cell, METAL3, [(x, y), (x, gate_y)], 0.4)
        via(cell, x, gate_y, 1, 3)


def well(cell, x0, y0, x1, y1, source_bar, tap_x0, tap_x1, tap_y, right_strap=None):
    """An n-well with its tap along the top, joined to the source bar by straps."""
    box(cell, NWELL, x0, y0, x1, y1)
    box(cell, THICKGATEOX, x0, y0, x1, y1)
    ntap(cell, tap_x0, tap_y, tap_x1, tap_y + 1.0)
    box(cell, METAL1, x0 + 1.2, tap_y, x1 - 1.2, tap_y + 1.0)
    box(cell, METAL1, x0 + 1.2, source_bar[1], x1 - 1.2, source_bar[3])
    for x in (x0 + 1.2, right_strap):
        if x is not None:
            box(cell, METAL1, x, source_bar[1], x + 0.4, tap_y + 1.0)


def ties(cell, right):
    """Inner P+ ties on avss: a row under the upper blocks and columns at the sides."""
    tap(cell, 7.5, 2.5, 9.0, 80.0)
    tap(cell, 9.0, 35.0, right, 36.5)
    tap(cell, 37.0, 36.5, 38.5, 75.0)
    tap(cell, right - 1.5, 2.5, right, 35.0)
    pin(cell, 1, "avss", 7.5, 40.0, 9.0, 41.0)


def guard_ring(cell, x0, y0, x1, y1):
    w = RING_WIDTH
    tap(cell, x0, y0, x1, y0 + w)
    tap(cell, x0, y1 - w, x1, y1)
    tap(cell, x0, y0 + w, x0 + w, y1 - w)
    tap(cell, x1 - w, y0 + w, x1, y1 - w)
    pin(cell, 1, "ring", x0, y0, x0 + 4.0, y0 + w)


def build(path):
    library = gdstk.Library("wacbiasguard")
    kit = Kit(library)
    cell = library.new_cell("core")

    columns = resistor_array(cell, kit)
    npn_array(cell, kit)
    opamp(cell, kit)
    ties(cell, columns[-1] + 5.0)

    # Magic takes an isolated substrate region from 16/0, not from 60/0. Under it the
    # inner bodies extract onto avss, and the ring outside stays a net of its own.
    (x0, y0), (x1, y1) = cell.bounding_box()
    box(cell, DIGIBND, x0 - 1.0, y0 - 1.0, x1 + 1.0, y1 + 1.0)
    guard_ring(cell, x0 - 2.0 - RING_WIDTH, y0 - 2.0 - RING_WIDTH, x1 + 2.0 + RING_WIDTH, y1 + 2.0 + RING_WIDTH)

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return path


def render(gds, png, width=1600, height=800):
    """A picture of the layout for the docs, with the 16/0 marker hidden."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if (node.source_layer, node.source_datatype) == DIGIBND:
            node.visible = False
            view.set_layer_properties(layers, node)
        layers.next()
    view.zoom_fit()
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", type=Path, default=ROOT / "build/core.gds")
    parser.add_argument("--png", type=Path, help="also write a picture of the layout")
    args = parser.parse_args()
    build(args.gds)
    if args.png:
        render(args.gds, args.png)
