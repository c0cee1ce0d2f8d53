import math
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import gdstk
import klayout.db as kdb
import pytest

from layout import core, kit
from wacbiasguard import rules
from wacbiasguard.substrate import read_contacts

ROOT = Path(__file__).resolve().parents[1]
PORTS = "na nb amp_out pgate pbias r1_top r1_bot r2a_bot r2b_bot avdd avss ring".split()
WIRING = [*kit.METALS, *kit.VIAS, kit.TOPVIA1, kit.TOPMETAL1]


@pytest.fixture(scope="module")
def core_gds(tmp_path_factory):
    return core.build(tmp_path_factory.mktemp("core") / "core.gds")


def centroid(order, letter):
    columns = [k for k, name in enumerate(order) if name == letter]
    return sum(columns) / len(columns)


class Flat:
    """Merged regions of a GDS's top cell, by (layer, datatype), in database units."""

    def __init__(self, path):
        self.layout = kdb.Layout()
        self.layout.read(str(path))
        self.top = self.layout.top_cell()
        self.dbu = self.layout.dbu

    def __call__(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return kdb.Region()
        return kdb.Region(self.top.begin_shapes_rec(index)).merged()

    def box(self, x0, y0, x1, y1):
        return kdb.DBox(x0, y0, x1, y1).to_itype(self.dbu)


def well_distance(flat, active):
    """Distance in um from an Activ box to the nearest NWell edge."""
    box = flat.box(*active)
    best = math.inf
    for polygon in flat(kit.NWELL).each():
        for edge in polygon.each_edge():
            dx = max(box.left - max(edge.x1, edge.x2), 0, min(edge.x1, edge.x2) - box.right)
            dy = max(box.bottom - max(edge.y1, edge.y2), 0, min(edge.y1, edge.y2) - box.top)
            best = min(best, math.hypot(dx, dy) * flat.dbu)
    return best


def wiring_over(flat, active):
    """The metal and vias above an Activ box, moved to the box's corner."""
    box = flat.box(*active)
    return {layer: (flat(layer) & kdb.Region(box)).moved(-box.left, -box.bottom) for layer in WIRING}


def differing_wiring(flat, boxes):
    """Layers on which the wiring over some box differs from that over the first."""
    first = wiring_over(flat, boxes[0])
    return sorted({layer for active in boxes[1:] for layer, shapes in wiring_over(flat, active).items()
                   if not (shapes ^ first[layer]).is_empty()})


def matched(row):
    return [active for letter, active in core.matched_rows()[row] if letter != "D"]


def with_extra(core_gds, path, layer, x0, y0, x1, y1):
    library = gdstk.read_gds(str(core_gds))
    (top,) = library.top_level()
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    library.write_gds(str(path))
    return path


# rppd array
def test_resistor_order_counts_and_centroids():
    order = core.resistor_order()
    assert Counter(order) == {"A": 38, "B": 38, "C": 5, "D": 4}
    assert order[:2] == ["D", "D"] and order[-2:] == ["D", "D"]
    middle = 0.5 * (len(order) - 1)
    for letter in "ABC":
        assert centroid(order, letter) == pytest.approx(middle)


def test_centroid_catches_a_lopsided_order():
    # R2a and R2b swapped on one side only must move both centroids
    order = core.resistor_order()
    half = len(order) // 2
    lopsided = order[:half] + [{"A": "B", "B": "A"}.get(name, name) for name in order[half:]]
    assert centroid(lopsided, "A") != pytest.approx(centroid(lopsided, "B"))


# op-amp rows
def test_rows_have_dummies_at_both_ends_and_a_common_centroid():
    for order, letters in ((core.LOAD_ORDER, "dx"), (core.PAIR_ORDER, "AB")):
        assert order[0] == order[-1] == "D" and "D" not in order[1:-1]
        assert Counter(order[1:-1]) == {letters[0]: 2, letters[1]: 2}
        assert centroid(order, letters[0]) == pytest.approx(centroid(order, letters[1]))


def test_matched_devices_sit_equally_far_from_the_well_edge(core_gds):
    flat = Flat(core_gds)
    for row, expected in (("pair", 3.0), ("load", 9.0)):
        distances = [well_distance(flat, active) for active in matched(row)]
        assert distances == pytest.approx([expected] * 4, abs=0.001), row

    # the dummies take the well's side edges
    dummies = [active for letter, active in core.matched_rows()["pair"] if letter == "D"]
    assert [well_distance(flat, active) for active in dummies] == pytest.approx([core.WELL_MARGIN] * 2, abs=0.001)


def test_well_distance_known_answers(tmp_path):
    # a 100 x 20 um well with the old pair's fault: A 2.0 and 2.18 um from the sides, B 18 um
    library = gdstk.Library()
    cell = library.new_cell("wells")
    cell.add(gdstk.rectangle((0, 0), (100, 20), layer=kit.NWELL[0], datatype=kit.NWELL[1]))
    library.write_gds(str(tmp_path / "wells.gds"))
    flat = Flat(tmp_path / "wells.gds")
    pair = [(2.0, 3.0, 15.82, 15.5), (18.0, 3.0, 31.82, 15.5), (68.0, 3.0, 81.82, 15.5), (84.0, 3.0, 97.82, 15.5)]
    assert [well_distance(flat, active) for active in pair] == pytest.approx([2.0, 3.0, 3.0, 2.18], abs=0.001)
    assert well_distance(flat, (10.0, -12.0, 20.0, -9.0)) == pytest.approx(9.0, abs=0.001)
    assert well_distance(flat, (103.0, 24.0, 110.0, 30.0)) == pytest.approx(5.0, abs=0.001)


def test_wiring_over_matched_devices_is_alike(core_gds):
    flat = Flat(core_gds)
    for row in ("load", "pair"):
        over = wiring_over(flat, matched(row)[0])
        # each device carries its own drain stub on Metal3 and nothing on Metal4 or above
        assert not over[kit.METAL3].is_empty() and over[kit.METAL4].is_empty(), row
        assert differing_wiring(flat, matched(row)) == [], row


@pytest.mark.parametrize("row, index", [("pair", 1), ("load", 3)])
def test_wiring_check_sees_a_route_over_one_device(tmp_path, core_gds, row, index):
    x0, y0, x1, y1 = matched(row)[index]
    path = with_extra(core_gds, tmp_path / "crossed.gds", kit.METAL4, x0 + 1.0, y0 + 2.0, x1 - 1.0, y0 + 2.4)
    assert differing_wiring(Flat(path), matched(row)) == [kit.METAL4]


def test_pair_sits_in_a_well_of_its_own(core_gds):
    flat = Flat(core_gds)
    pair = [flat.box(*active) for _, active in core.matched_rows()["pair"]]
    wells = [kdb.Region(polygon) for polygon in flat(kit.NWELL).each()
             if all(polygon.bbox().contains(box.p1) and polygon.bbox().contains(box.p2) for box in pair)]
    assert len(wells) == 1
    gates = (flat(kit.ACTIV) & flat(kit.GATPOLY)).merged() & wells[0]
    assert gates.count() == len(core.PAIR_ORDER) * core.PAIR_SIZE[2]


# dummies and the npn13G2 array
FEOL = [kit.ACTIV, kit.PSD, kit.TRANS, kit.NWELL, kit.GATPOLY, kit.POLYRES, kit.CONT]
NPN_BOX = (-3.35, -3.33, 3.35, 3.78)
NPN_TRANS = (-2.45, -2.43, 2.45, 2.88)


def rppd_columns():
    return [core.R_X0 + core.R_PITCH * k for k in range(len(core.resistor_order()))]


def missing_devices(flat):
    """Drawn positions of the matched rows, the rppd array and the npn13G2 array that hold no device."""
    gates = (flat(kit.ACTIV) & flat(kit.GATPOLY)).merged()
    fingers = {"load": 1, "pair": core.PAIR_SIZE[2]}
    missing = []
    for row, sites in core.matched_rows().items():
        for k, (letter, active) in enumerate(sites):
            if (gates & kdb.Region(flat.box(*active))).count() != fingers[row]:
                missing.append(f"{row} {letter} {k}")
    units = flat(kit.POLYRES)
    for k, (x, letter) in enumerate(zip(rppd_columns(), core.resistor_order())):
        if (units & kdb.Region(flat.box(x, core.R_Y0, x + 1.0, core.R_Y0 + core.UNIT_L))).is_empty():
            missing.append(f"rppd {letter} {k}")
    trans = flat(kit.TRANS)
    for k, (x, y, role) in enumerate(core.npn_sites()):
        box = flat.box(x + NPN_TRANS[0], y + NPN_TRANS[1], x + NPN_TRANS[2], y + NPN_TRANS[3])
        if (trans & kdb.Region(box)).area() != box.area():
            missing.append(f"npn {role} {k}")
    return missing


def without_devices(core_gds, path, origins):
    """A copy of the core with the kit device placed at each origin taken out."""
    library = gdstk.read_gds(str(core_gds))
    (top,) = library.top_level()
    doomed = [reference for reference in top.references
              if any(math.dist(reference.origin, origin) < 1e-6 for origin in origins)]
    assert len(doomed) == len(origins)
    top.remove(*doomed)
    library.write_gds(str(path))
    return path


def surroundings(flat, x, y, layers, left, bottom, right, top):
    box = flat.box(x + left, y + bottom, x + right, y + top)
    return {layer: (flat(layer) & kdb.Region(box)).moved(-box.left, -box.bottom) for layer in layers}


def unlike_surroundings(flat):
    """Active npn13G2 whose devices out to their neighbours, or whose wiring over the cell, differ from Q1's."""
    active = [(x, y) for x, y, role in core.npn_sites() if role != "D"]
    (q1,) = [(x, y) for x, y, role in core.npn_sites() if role == "1"]
    reach = (NPN_BOX[0] - core.Q_PITCH_X, NPN_BOX[1] - core.Q_PITCH_Y,
             NPN_BOX[2] + core.Q_PITCH_X, NPN_BOX[3] + core.Q_PITCH_Y)
    wiring = [*kit.METALS, *kit.VIAS]
    unlike = []
    for layers, window in ((FEOL, reach), (wiring, NPN_BOX)):
        reference = surroundings(flat, *q1, layers, *window)
        for x, y in active:
            seen = surroundings(flat, x, y, layers, *window)
            unlike += [(x, y) for layer in layers if not (seen[layer] ^ reference[layer]).is_empty()]
    return sorted(set(unlike))


def test_every_drawn_dummy_is_there(core_gds):
    assert missing_devices(Flat(core_gds)) == []


def test_a_deleted_dummy_is_seen(tmp_path, core_gds):
    # LVS drops shorted dummies, so only a count in the GDS sees these gone
    pair, load = core.matched_rows()["pair"], core.matched_rows()["load"]
    origins = [(pair[0][1][0], pair[0][1][1]), (load[-1][1][0], load[-1][1][1]), (rppd_columns()[0], core.R_Y0)]
    x, y, _ = core.npn_sites()[0]
    path = without_devices(core_gds, tmp_path / "thin.gds", origins + [(x, y)])
    last = len(core.LOAD_ORDER) - 1
    assert missing_devices(Flat(path)) == ["load D %d" % last, "pair D 0", "rppd D 0", "npn D 0"]


def test_npn_array_is_q1_ringed_by_q2_and_dummies():
    roles = core.Q_ROLES
    assert len(roles) == 5 and all(len(row) == 5 for row in roles)
    assert roles[2][2] == "1"
    assert all(roles[i][j] == "2" for i in (1, 2, 3) for j in (1, 2, 3) if (i, j) != (2, 2))
    assert roles[0] == roles[-1] == "DDDDD" and all(row[0] == row[-1] == "D" for row in roles)


def test_every_active_npn_sees_the_same_surroundings(core_gds):
    flat = Flat(core_gds)
    assert unlike_surroundings(flat) == []

    # each emitter strap covers the same part of its device's TRANS box
    strap = flat(kit.METAL3)
    covered = set()
    for x, y, role in core.npn_sites():
        if role != "D":
            box = flat.box(x + NPN_TRANS[0], y + NPN_TRANS[1], x + NPN_TRANS[2], y + NPN_TRANS[3])
            covered.add((strap & kdb.Region(box)).area())
    assert len(covered) == 1 and covered.pop() > 0


def test_active_npn_keep_clear_of_the_wells(core_gds):
    # nearest n-well 13.6 um (top row, tail well) to 32.6 um (bottom left) on the drawn core
    flat = Flat(core_gds)
    distances = [well_distance(flat, (x + NPN_TRANS[0], y + NPN_TRANS[1], x + NPN_TRANS[2], y + NPN_TRANS[3]))
                 for x, y, role in core.npn_sites() if role != "D"]
    assert min(distances) >= 10.0


def test_surroundings_check_sees_a_missing_neighbour(tmp_path, core_gds):
    # the dummy right of Q2 at the array's right column, middle row
    x, y = core.Q_X0 + 4 * core.Q_PITCH_X, core.Q_Y0 + 2 * core.Q_PITCH_Y
    path = without_devices(core_gds, tmp_path / "gap.gds", [(x, y)])
    assert unlike_surroundings(Flat(path)) == [(x - core.Q_PITCH_X, y - core.Q_PITCH_Y), (x - core.Q_PITCH_X, y),
                                               (x - core.Q_PITCH_X, y + core.Q_PITCH_Y)]


# ports, markers and fill exclusion
def test_core_has_ports_ring_and_markers(core_gds):
    library = gdstk.read_gds(str(core_gds))
    (top,) = library.top_level()
    assert top.name == "core"
    labels = Counter(label.text for label in top.labels)
    assert sorted(labels) == sorted(PORTS)
    assert all(count == 1 for count in labels.values())

    flat = Flat(core_gds)
    loops = [polygon for polygon in (flat(kit.ACTIV) & flat(kit.PSD)).merged().each() if polygon.holes()]
    ring = kdb.Region(max(loops, key=lambda polygon: polygon.bbox().area()))
    for marker in (kit.DIGIBND, kit.DIGISUB):
        region = flat(marker)
        assert region.count() == 1 and (region ^ flat(kit.DIGIBND)).is_empty()
        assert (region & ring).is_empty()
        assert (flat(kit.ACTIV) - ring - region).is_empty()


def test_fill_exclusion_covers_the_arrays_and_rows(core_gds):
    flat = Flat(core_gds)
    columns = [core.R_X0 + core.R_PITCH * k for k in range(len(core.resistor_order()))]
    areas = [
        flat(kit.TRANS).bbox(),
        flat.box(columns[0], core.R_Y0, columns[-1] + 1.0, core.R_Y0 + core.UNIT_L),
        *(flat.box(*active) for row in core.matched_rows().values() for _, active in row),
    ]
    devices = flat(kit.ACTIV) | flat(kit.GATPOLY) | flat(kit.POLYRES) | flat(kit.TRANS)
    for layer in kit.NOFILL:
        region = flat(layer)
        assert not region.is_empty(), layer
        if layer == kit.ACTIV_NOFILL:
            # Magic would read it over the devices, so it stops short of them
            assert (region & devices).is_empty()
            assert all(not (region & kdb.Region(area.enlarged(2000, 2000))).is_empty() for area in areas)
        else:
            assert all((kdb.Region(area) - region).is_empty() for area in areas), layer


def test_fill_layers_are_the_kits():
    lyp = kit.kit_file("libs.tech/klayout/tech/sg13g2.lyp").read_text()
    names = {
        "Activ.nofill": kit.ACTIV_NOFILL, "GatPoly.nofill": kit.GATPOLY_NOFILL,
        "Metal1.nofill": kit.METAL1_NOFILL, "Metal2.nofill": kit.METAL2_NOFILL,
        "Metal3.nofill": kit.METAL3_NOFILL, "Metal4.nofill": kit.METAL4_NOFILL,
        "Metal5.nofill": kit.METAL5_NOFILL, "TopMetal1.nofill": kit.TOPMETAL1_NOFILL,
        "TopMetal2.nofill": kit.TOPMETAL2_NOFILL, "NoMetFiller.drawing": kit.NOMETFILLER,
        "DigiBnd.drawing": kit.DIGIBND, "DigiSub.drawing": kit.DIGISUB,
    }
    assert sorted(names.values()) == sorted(kit.NOFILL + [kit.DIGIBND, kit.DIGISUB])
    for name, (layer, datatype) in names.items():
        assert re.search(rf"<name>{re.escape(name)}</name>\s*<source>{layer}/{datatype}(@1)?</source>", lyp), name


def test_core_loads_in_the_substrate_tool(core_gds):
    contacts = read_contacts(core_gds)
    assert {"ties", "ring", "npn", "nmos", "rppd", "aggressor"} <= set(contacts.names())
    assert len(contacts.rectangles["npn"]) == len(core.npn_sites())
    # the array's 85 units close into one field, the nulling resistor's four into another
    assert len(contacts.rectangles["rppd"]) == 2


# the kit
def test_missing_kit_cell_fails(tmp_path):
    library = gdstk.Library()
    with pytest.raises(KeyError, match="nokit_npn"):
        kit.Kit(library, cache=tmp_path).fixed("nokit_npn")


def test_unknown_pcell_fails(tmp_path):
    command = [sys.executable, str(ROOT / "layout/pcell.py"), "nokit_mos", str(tmp_path / "x.gds"), "x"]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0
    assert "nokit_mos" in result.stderr
    assert not (tmp_path / "x.gds").exists()


def without_kit(root=None):
    env = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    if root is not None:
        env["PDK_ROOT"] = str(root)
    return env


def test_kit_comes_from_pdk_root_only(tmp_path):
    nokit = tmp_path / "nokit"
    nokit.mkdir()
    cases = [
        (without_kit(), "PDK_ROOT is not set: set it to the folder that holds ihp-sg13g2"),
        (without_kit(""), "PDK_ROOT is not set"),
        (without_kit(nokit), f"PDK_ROOT={nokit} holds no ihp-sg13g2 folder: set PDK_ROOT"),
    ]
    for env, message in cases:
        for script, arguments in (("kit.py", []), ("core.py", [str(tmp_path / "core.gds")]),
                                  ("pcell.py", ["nmosHV", str(tmp_path / "x.gds"), "x"])):
            result = subprocess.run([sys.executable, str(ROOT / "layout" / script), *arguments],
                                    capture_output=True, text=True, env=env, cwd=tmp_path)
            assert result.returncode == 1, (script, result.stderr)
            assert message in result.stderr and "Traceback" not in result.stderr, script
        assert not (tmp_path / "core.gds").exists() and not (tmp_path / "x.gds").exists()

    result = subprocess.run([sys.executable, str(ROOT / "layout/kit.py")], capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.splitlines()[0] == str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2")


# the space beside wide metal, by our own rule script
def wide_metal_places(path):
    layout, cell = rules.load(path, "core")
    figures, _ = rules.wide_space(layout, rules.regions(layout, cell, rules.REQUIRED))
    return figures


def test_strap_keeps_clear_of_the_emitter_metal(tmp_path, core_gds):
    assert wide_metal_places(core_gds)["wide_space_violations"] == 0

    # the first core's 0.375 um strap, 0.200 um from each emitter's 0.70 um Metal1
    library = gdstk.read_gds(str(core_gds))
    (top,) = library.top_level()
    for x, y, _ in core.npn_sites():
        top.add(gdstk.rectangle((x + 0.55, y - 1.26), (x + 0.6, y + 1.25), layer=kit.METAL1[0], datatype=kit.METAL1[1]))
    library.write_gds(str(tmp_path / "strap.gds"))
    figures = wide_metal_places(tmp_path / "strap.gds")
    assert figures["wide_space_m1_e"] == figures["wide_space_violations"] == len(core.npn_sites())
