"""Draw the wacbiasguard core (generator, op-amp and P+ guard ring) into build/core.gds."""

import argparse
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout.kit import (  # noqa: E402
    ACTIV, ACTIV_NOFILL, DIGIBND, DIGISUB, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NOFILL, NWELL,
    POLYRES, THICKGATEOX, TOPMETAL1, TRANS, Kit, KitError, Mos, box, ntap, pin, place, tap, topvia, via,
    via_array, wire,
)

# rppd array
UNIT_L = 19.33
R_PITCH = 2.0
R_X0 = 12.0
R_Y0 = 10.0
R1_UNITS, R2_UNITS, DUMMIES = 5, 38, 2
R1_SLOTS = (13, 27, 40, 53, 67)

# npn13G2 array, bottom row first: Q1 (1) in the middle of the eight Q2 (2), and a ring
# of tied-off dummies (D) so that every active device has the same neighbours
Q_ROLES = ("DDDDD", "D222D", "D212D", "D222D", "DDDDD")
Q_X0, Q_Y0 = 16.0, 40.5
Q_PITCH_X, Q_PITCH_Y = 8.0, 9.5

# op-amp rows, D a dummy: load mirror d x x d, input pair A B B A (A on nb, B on na)
# The dummies take the well's side edges, so every matched pair device is 3 um from
# its nearest well edge (the bottom) and every load 9 um from the pair's well. The
# kit's HV PSP model has its well-proximity terms at zero, so no simulation would
# show an unequal distance.
LOAD_ORDER = "DdxxdD"
PAIR_ORDER = "DABBAD"
LOAD_SIZE = (10, 10)
PAIR_SIZE = (50, 3, 4)
LOAD_X0, LOAD_Y, LOAD_PITCH = 60.0, 40.0, 12.0
PAIR_X0, PAIR_Y, PAIR_PITCH = 62.0, 62.0, 15.0
WELL_MARGIN = 2.0
TAIL_X0, TAIL_Y = 14.0, 88.5

# Metal2 tracks in the channel between the rows, Metal4 along the top
D_TRACK, X_TRACK, OUT_TRACK = 53.0, 54.5, 56.5
NA_TRACK, NB_TRACK = 102.0, 103.0

TOP = 106.0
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


def npn_sites():
    """Centre and role of every npn13G2 position: [(x, y, role)], role "1", "2" or "D"."""
    return [(Q_X0 + Q_PITCH_X * j, Q_Y0 + Q_PITCH_Y * i, role)
            for i, row in enumerate(Q_ROLES) for j, role in enumerate(row)]


def npn_array(cell, kit):
    # The kit's fixed npn13G2 is used because Magic's npn generator writes GDS that the DRC deck refuses.
    npn = kit.fixed("npn13G2")
    sites = npn_sites()
    for x, y, role in sites:
        place(cell, npn, x, y)

        # diode connection, collector to base, 0.25 um clear of the 0.7 um emitter Metal1 (M1.e)
        box(cell, METAL1, x + 0.6, y - 1.26, x + 0.925, y + 1.25)

        # collector up to its track above the row, or for a dummy onto the emitter strap
        if role == "D":
            box(cell, METAL1, x - 0.2, y + 1.01, x + 0.2, y + 2.5)
            via(cell, x, y + 2.3, 1, 3)
        else:
            track = y + (5.5 if role == "1" else 4.5)
            box(cell, METAL1, x - 0.2, y + 1.01, x + 0.2, track + 0.2)
            via(cell, x, track, 1, 2)

    # r1_bot and na tracks, then the risers at the left
    active = [(x, y, role) for x, y, role in sites if role != "D"]
    rows = sorted({y for _, y, _ in active})
    right = max(x for x, _, _ in active)
    for y in rows:
        wire(cell, METAL2, [(10.0, y + 4.5), (right, y + 4.5)], 0.4)
        via(cell, 10.0, y + 4.5, 2, 3)
    wire(cell, METAL3, [(10.0, rows[0] + 4.5), (10.0, TOP)], 0.4)
    pin(cell, 3, "r1_bot", 9.8, TOP - 1.0, 10.2, TOP)
    (q1_x, q1_y), = [(x, y) for x, y, role in sites if role == "1"]
    wire(cell, METAL2, [(5.0, q1_y + 5.5), (q1_x, q1_y + 5.5)], 0.4)
    via(cell, 5.0, q1_y + 5.5, 2, 3)

    # Emitters on avss: one Metal3 strap a column, over the dummy rows as well, so that
    # every active device lies wholly under its strap, down to the tie row.
    top = max(y for _, y, _ in sites) + 2.5
    for x in sorted({x for x, _, _ in sites}):
        box(cell, METAL3, x - 0.6, 35.75, x + 0.6, top)
        via(cell, x, 35.75, 1, 3)
    for x, y, _ in sites:
        via_array(cell, x - 0.6, y - 0.7, x + 0.6, y + 0.68, 2, 3)


def mos_active(x, y, w, l, ng=1):
    """The Activ box of a kit MOS placed by Mos at (x, y)."""
    return (x, y, x + ng * (l + 0.38) + 0.3, y + w / ng)


def matched_rows():
    """Activ boxes of the op-amp's load and pair rows, dummies included: {row: [(letter, box)]}."""
    return {
        "load": [(letter, mos_active(LOAD_X0 + LOAD_PITCH * k, LOAD_Y, *LOAD_SIZE))
                 for k, letter in enumerate(LOAD_ORDER)],
        "pair": [(letter, mos_active(PAIR_X0 + PAIR_PITCH * k, PAIR_Y, *PAIR_SIZE))
                 for k, letter in enumerate(PAIR_ORDER)],
    }


def tie_dummy(cell, device, side):
    """Drain and gate of a dummy onto its source bar, by a strap on its outer side."""
    left, right = (device.x - 0.7, device.x - 0.3) if side == "left" else (device.right + 0.3, device.right + 0.7)
    bottom = device.y - 0.9
    for x in device.drains:
        box(cell, METAL1, x - 0.08, bottom, x + 0.08, device.y)
    box(cell, METAL1, min(left, device.source[0]), bottom, max(right, device.drains[-1] + 0.08), device.y - 0.5)
    box(cell, METAL1, left, bottom, right, device.gate[3])
    box(cell, METAL1, min(left, device.gate[0]), device.gate[1], max(right, device.gate[2]), device.gate[3])


def stub(cell, x, top, bottom):
    """A Metal3 stub from a Metal2 node at (x, top) to a Metal2 track at (x, bottom)."""
    via(cell, x, top, 2, 3)
    wire(cell, METAL3, [(x, top), (x, bottom)], 0.4)
    via(cell, x, bottom, 2, 3)


def opamp(cell, kit):
    # NMOS row: load mirror with a dummy at each end, then the second stage
    loads = [Mos(cell, kit, "nmosHV", LOAD_X0 + LOAD_PITCH * k, LOAD_Y, *LOAD_SIZE) for k in range(len(LOAD_ORDER))]
    gain = Mos(cell, kit, "nmosHV", LOAD_X0 + 73.0, LOAD_Y, 40, 2, ng=4)
    box(cell, THICKGATEOX, LOAD_X0 - 1.0, 38.4, gain.right + 0.8, 52.0)
    for device in loads + [gain]:
        box(cell, METAL1, device.source[0], 35.75, device.source[0] + 0.4, device.source[3])
    tie_dummy(cell, loads[0], "left")
    tie_dummy(cell, loads[-1], "right")
    mirror = loads[1:-1]
    box(cell, METAL1, mirror[0].gate[0], mirror[0].gate[1], mirror[-1].gate[2], mirror[0].gate[3])

    # input pair in its own well on src, a dummy at each end
    pair = [Mos(cell, kit, "pmosHV", PAIR_X0 + PAIR_PITCH * k, PAIR_Y, *PAIR_SIZE) for k in range(len(PAIR_ORDER))]
    pair_well = (PAIR_X0 - WELL_MARGIN, PAIR_Y - 3.0, pair[-1].right + WELL_MARGIN, PAIR_Y + 16.5)
    well(cell, *pair_well, pair[0].source, PAIR_Y + 14.3)
    tie_dummy(cell, pair[0], "left")
    tie_dummy(cell, pair[-1], "right")

    # Every matched device gets the same stubs at the same place: its gate from the
    # na or nb track above, its drain down to the x or d track in the channel below.
    # Nothing else crosses the two rows, so each device sees the same wiring.
    d_stubs, x_stubs, gates = [], [], {"A": [], "B": []}
    gate_y = 0.5 * (pair[0].gate[1] + pair[0].gate[3])
    for device, letter in zip(pair[1:-1], PAIR_ORDER[1:-1]):
        centre = device.x + 0.15 + 2 * device.pitch
        track = NB_TRACK if letter == "A" else NA_TRACK
        gates[letter].append(centre)
        via(cell, centre, gate_y, 1, 3)
        wire(cell, METAL3, [(centre, gate_y), (centre, track)], 0.4)
        via(cell, centre, track, 3, 4)
        stub(cell, centre, device.middle, X_TRACK if letter == "A" else D_TRACK)
        (x_stubs if letter == "A" else d_stubs).append(centre)
    for device, letter in zip(mirror, LOAD_ORDER[1:-1]):
        drain = device.drains[0]
        stub(cell, drain, device.middle, X_TRACK if letter == "x" else D_TRACK)
        (x_stubs if letter == "x" else d_stubs).append(drain)

    # mirror gates onto d, between the two x devices
    middle = len(loads) // 2
    gap = 0.5 * (loads[middle - 1].right + loads[middle].x)
    load_gate_y = 0.5 * (mirror[0].gate[1] + mirror[0].gate[3])
    via(cell, gap, load_gate_y, 1, 2)
    wire(cell, METAL2, [(gap, load_gate_y), (gap, D_TRACK)], 0.4)
    d_stubs.append(gap)

    # x on to the second-stage gate and the nulling resistor
    x_end = LOAD_X0 + 85.0
    via(cell, gain.x + 1.3, load_gate_y, 1, 2)
    wire(cell, METAL2, [(gain.x + 1.3, load_gate_y), (gain.x + 1.3, X_TRACK)], 0.4)
    wire(cell, METAL2, [(min(d_stubs), D_TRACK), (max(d_stubs), D_TRACK)], 0.4)
    wire(cell, METAL2, [(min(x_stubs), X_TRACK), (x_end, X_TRACK)], 0.4)
    via(cell, x_end, X_TRACK, 2, 3)
    wire(cell, METAL3, [(x_end, X_TRACK), (x_end, 38.3)], 0.4)
    via(cell, x_end, 38.3, 2, 3)

    # nulling resistor, four rppd in series, and the Miller cap
    segment = kit.pcell("rppd", w="1u", l="18u")
    columns = [x_end + 2.0 + 2.0 * k for k in range(4)]
    for x in columns:
        place(cell, segment, x, LOAD_Y)
    for k, (xa, xb) in enumerate(zip(columns, columns[1:])):
        y = LOAD_Y + 18.0 + 0.28 if k % 2 == 0 else LOAD_Y - 0.28
        box(cell, METAL1, xa + 0.02, y - 0.15, xb + 0.98, y + 0.15)
    wire(cell, METAL2, [(x_end, 38.3), (columns[0] + 0.5, 38.3)], 0.4)
    via(cell, columns[0] + 0.5, 38.3, 1, 2)
    box(cell, METAL1, columns[0] + 0.25, 38.1, columns[0] + 0.75, LOAD_Y - 0.13)
    miller = kit.pcell("cmim", w="41u", l="41u")
    miller_x = x_end + 16.0
    place(cell, miller, miller_x, 38.0)

    # zero: last resistor segment to the top plate
    last = columns[-1]
    box(cell, METAL1, last + 0.3, 37.8, last + 0.7, LOAD_Y - 0.13)
    box(cell, METAL1, last + 0.3, 37.8, last + 1.7, 38.2)
    via(cell, last + 1.5, 38.0, 1, 5)
    topvia(cell, last + 1.5, 38.0)
    box(cell, TOPMETAL1, last + 0.6, 37.0, miller_x + 0.5, 40.34)

    # PMOS well on avdd above the npn array: tail, then the two second-stage sources on pbias
    tail = Mos(cell, kit, "pmosHV", TAIL_X0, TAIL_Y, 8, 4)
    sources = [Mos(cell, kit, "pmosHV", TAIL_X0 + 8.0 * k, TAIL_Y, 8, 4) for k in (1, 2)]
    well(cell, TAIL_X0 - 2.0, TAIL_Y - 3.0, sources[-1].right + 2.32, TAIL_Y + 12.0, tail.source, TAIL_Y + 9.8)
    box(cell, METAL1, sources[0].gate[0], sources[0].gate[1], sources[1].gate[2], sources[0].gate[3])
    wire(cell, METAL2, [(sources[0].drains[0], tail.middle), (sources[1].drains[0], tail.middle)], 0.6)

    # src: tail drain to the pair's well strap
    src_x = pair_well[0] + 1.4
    via(cell, tail.drains[0], tail.middle, 2, 5)
    src_y = PAIR_Y + 14.8
    wire(cell, METAL5, [(tail.drains[0], tail.middle), (src_x, tail.middle), (src_x, src_y)], 0.4)
    via(cell, src_x, src_y, 1, 5)

    # out: second-stage sources down the gap left of the rows, along the channel to the
    # second stage and the bottom plate
    out_x = LOAD_X0 - 3.0
    via(cell, sources[1].drains[0], tail.middle, 2, 4)
    wire(cell, METAL4, [(sources[1].drains[0], tail.middle), (sources[1].drains[0], TAIL_Y + 2.5),
                        (out_x, TAIL_Y + 2.5), (out_x, OUT_TRACK), (miller_x - 4.5, OUT_TRACK)], 0.4)
    via(cell, gain.x + 5.0, gain.middle, 2, 4)
    wire(cell, METAL4, [(gain.x + 5.0, gain.middle), (gain.x + 5.0, OUT_TRACK)], 0.4)
    box(cell, METAL5, miller_x - 5.0, OUT_TRACK - 0.6, miller_x, OUT_TRACK + 0.6)
    via(cell, miller_x - 4.5, OUT_TRACK, 4, 5)
    pin(cell, 4, "amp_out", gain.x + 8.0, OUT_TRACK - 0.2, gain.x + 9.0, OUT_TRACK + 0.2)

    # gates and supply to their pins
    tail_gate_y = 0.5 * (tail.gate[1] + tail.gate[3])
    pbias_x = 0.5 * (sources[0].right + sources[1].x)
    for name, x, y in (("pgate", tail.x + 0.8, tail_gate_y), ("pbias", pbias_x, tail_gate_y),
                       ("avdd", TAIL_X0 + 10.0, TAIL_Y + 10.3)):
        via(cell, x, y, 1, 3)
        wire(cell, METAL3, [(x, y), (x, TOP)], 0.4)
        pin(cell, 3, name, x - 0.2, TOP - 1.0, x + 0.2, TOP)

    # na and nb from the resistor array, over the top to the pair gates
    wire(cell, METAL3, [(5.0, R_Y0 - 1.2 - 3), (5.0, TOP)], 0.4)
    wire(cell, METAL3, [(4.0, R_Y0 - 1.2 - 4), (4.0, TOP)], 0.4)
    via(cell, 5.0, R_Y0 - 1.2 - 3, 2, 3)
    via(cell, 4.0, R_Y0 - 1.2 - 4, 2, 3)
    pin(cell, 3, "na", 4.8, TOP - 1.0, 5.2, TOP)
    pin(cell, 3, "nb", 3.8, TOP - 1.0, 4.2, TOP)
    via(cell, 5.0, NA_TRACK, 3, 4)
    via(cell, 4.0, NB_TRACK, 3, 4)
    wire(cell, METAL4, [(5.0, NA_TRACK), (max(gates["B"]), NA_TRACK)], 0.4)
    wire(cell, METAL4, [(4.0, NB_TRACK), (max(gates["A"]), NB_TRACK)], 0.4)

    # fill-exclusion areas over both rows
    return [
        (loads[0].x - 1.0, LOAD_Y - 1.0, loads[-1].right + 1.0, mirror[0].gate[3] + 1.0),
        (pair_well[0] - 1.0, pair_well[1] - 1.0, pair_well[2] + 1.0, pair_well[3] + 1.0),
    ]


def well(cell, x0, y0, x1, y1, source_bar, tap_y):
    """An n-well with its tap along the top, joined to the source bar by a strap at each side."""
    box(cell, NWELL, x0, y0, x1, y1)
    box(cell, THICKGATEOX, x0, y0, x1, y1)
    ntap(cell, x0 + 2.0, tap_y, x1 - 2.0, tap_y + 1.0)
    box(cell, METAL1, x0 + 1.2, tap_y, x1 - 1.2, tap_y + 1.0)
    box(cell, METAL1, x0 + 1.2, source_bar[1], x1 - 1.2, source_bar[3])
    for x in (x0 + 1.2, x1 - 1.6):
        box(cell, METAL1, x, source_bar[1], x + 0.4, tap_y + 1.0)


def fill_exclusion(cell, areas):
    """The kit's nofill layers and NoMetFiller over each area.

    Magic reads Activ.nofill onto its diffusion plane, where it replaces the devices
    under it, so that one layer keeps 0.3 um off every Activ, GatPoly, PolyRes and TRANS
    shape. The kit's Activ filler keeps farther than that from them by itself.
    """
    for x0, y0, x1, y1 in areas:
        for layer in NOFILL:
            if layer != ACTIV_NOFILL:
                box(cell, layer, x0, y0, x1, y1)
    devices = [polygon for layer in (ACTIV, GATPOLY, POLYRES, TRANS)
               for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1])]
    keep_off = gdstk.offset(devices, 0.3, join="miter")
    areas = [gdstk.rectangle((x0, y0), (x1, y1)) for x0, y0, x1, y1 in areas]
    for polygon in gdstk.boolean(areas, keep_off, "not", layer=ACTIV_NOFILL[0], datatype=ACTIV_NOFILL[1]):
        cell.add(polygon)


def ties(cell, right):
    """Inner P+ ties on avss: a row under the upper blocks and columns at the sides."""
    tap(cell, 7.5, 2.5, 9.0, 84.0)
    tap(cell, 9.0, 35.0, right, 36.5)
    tap(cell, 53.0, 36.5, 54.5, 82.0)
    tap(cell, right - 1.5, 2.5, right, 35.0)
    pin(cell, 1, "avss", 7.5, 40.0, 9.0, 41.0)


def guard_ring(cell, x0, y0, x1, y1, w=RING_WIDTH):
    tap(cell, x0, y0, x1, y0 + w)
    tap(cell, x0, y1 - w, x1, y1)
    tap(cell, x0, y0 + w, x0 + w, y1 - w)
    tap(cell, x1 - w, y0 + w, x1, y1 - w)
    pin(cell, 1, "ring", x0, y0, x0 + 4.0, y0 + w)


def build(path, ring_width=RING_WIDTH):
    library = gdstk.Library("wacbiasguard")
    kit = Kit(library)
    cell = library.new_cell("core")

    columns = resistor_array(cell, kit)
    npn_array(cell, kit)
    rows = opamp(cell, kit)
    ties(cell, columns[-1] + 5.0)

    # fill exclusion over the npn13G2 array, the rppd array and the op-amp's rows
    fill_exclusion(cell, [
        (Q_X0 - 4.35, Q_Y0 - 4.33, Q_X0 + (len(Q_ROLES[0]) - 1) * Q_PITCH_X + 4.35,
         Q_Y0 + (len(Q_ROLES) - 1) * Q_PITCH_Y + 4.78),
        (columns[0] - 1.2, R_Y0 - 1.61, columns[-1] + 2.2, R_Y0 + UNIT_L + 1.61),
        *rows,
    ])

    # Magic reads the isolated substrate from 16/0 and the kit's KLayout LVS deck from
    # 60/0, so the inner region carries both. Under them the inner bodies extract onto
    # avss, and the ring outside stays a net of its own.
    (x0, y0), (x1, y1) = cell.bounding_box()
    for marker in (DIGIBND, DIGISUB):
        box(cell, marker, x0 - 1.0, y0 - 1.0, x1 + 1.0, y1 + 1.0)
    guard_ring(cell, x0 - 2.0 - ring_width, y0 - 2.0 - ring_width, x1 + 2.0 + ring_width, y1 + 2.0 + ring_width,
               ring_width)

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return path


def render(gds, png, width=1600, height=800):
    """A picture of the layout for the docs, with the substrate markers and fill exclusion hidden."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if (node.source_layer, node.source_datatype) in [DIGIBND, DIGISUB, *NOFILL]:
            node.visible = False
            view.set_layer_properties(layers, node)
        layers.next()
    view.zoom_fit()
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", type=Path, default=ROOT / "build/core.gds")
    parser.add_argument("--png", type=Path, help="also write a picture of the layout")
    parser.add_argument("--ring-width", type=float, default=RING_WIDTH,
                        help="the guard ring's width in um, for trials of the ring (default %(default)s)")
    args = parser.parse_args()
    if not args.ring_width >= 0.5:
        parser.error("--ring-width must be at least 0.5 um")
    try:
        build(args.gds, args.ring_width)
    except KitError as error:
        sys.exit(f"error: {error}")
    if args.png:
        render(args.gds, args.png)
