import re

import klayout.db as kdb
import numpy as np
import pytest

from tests.cases import core_layout
from wacbiasguard.substrate import LayoutError, contact_network, network, read_contacts, sg13g2
from wacbiasguard.substrate.__main__ import main

UM = 1e-6


def resistors(path, **options):
    contacts = read_contacts(path, **options)
    names, conductance, _ = contact_network(contacts, sg13g2(), 4 * UM)
    pair, to_far = network(conductance)
    return names, pair, to_far


def test_groups_found(tmp_path):
    contacts = read_contacts(core_layout.write(tmp_path / "core.gds"))
    assert contacts.names() == ["ties", "ring", "npn", "nmos", "rppd", "aggressor"]
    assert sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in contacts.rectangles["ties"]) == pytest.approx(160 * UM * UM)
    assert sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in contacts.rectangles["ring"]) == pytest.approx(4 * 96 * 4 * UM * UM)
    # the PMOS tap in the well is no substrate tie, and the npn's own Activ is no NMOS
    assert sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in contacts.rectangles["nmos"]) == pytest.approx(96 * UM * UM)
    (x0, y0, x1, y1), = contacts.rectangles["aggressor"]
    assert x0 == pytest.approx(300 * UM) and x1 - x0 == pytest.approx(30 * UM)
    assert 0.5 * (y0 + y1) == pytest.approx(50 * UM)


def test_ring_shields_and_distance_helps(tmp_path):
    path = core_layout.write(tmp_path / "core.gds")
    names, pair, _ = resistors(path)
    bare_names, bare, _ = resistors(path, ring=False)
    far_names, far, _ = resistors(path, aggressor_um=400)
    assert "ring" not in bare_names
    for victim in ("ties", "npn", "nmos"):
        with_ring = pair[names.index("aggressor"), names.index(victim)]
        without = bare[bare_names.index("aggressor"), bare_names.index(victim)]
        farther = far[far_names.index("aggressor"), far_names.index(victim)]
        assert with_ring > 1.5 * without
        assert farther > 1.2 * with_ring
    assert np.all(pair[np.isfinite(pair)] > 0)


def test_network_does_not_depend_on_placement(tmp_path):
    _, here, _ = resistors(core_layout.write(tmp_path / "a.gds"))
    _, there, _ = resistors(core_layout.write(tmp_path / "b.gds", offset=(-500.0, 250.0)))
    assert there == pytest.approx(here, rel=1e-6)


@pytest.mark.parametrize(
    "options, message",
    [
        ({"drop": "pSD"}, "layer pSD (14/0) is missing"),
        ({"drop": "TRANS"}, "layer TRANS (26/0) is missing"),
        ({"drop": "PolyRes"}, "layer PolyRes (128/0) is missing"),
        ({"drop": "Cont"}, "layer Cont (6/0) is missing"),
        ({"floating": "stray"}, "uncontacted P+ tap at (32.000, 72.000) um encloses no npn13G2"),
        ({"garble": "zero_area"}, "degenerate polygon on pSD"),
        ({"garble": "diagonal"}, "non-Manhattan polygon on pSD"),
        ({"ring": "open"}, "no closed P+ guard ring"),
        ({"ring": "none"}, "no closed P+ guard ring"),
        ({"tie": "outside"}, "P+ tap outside the guard ring"),
    ],
)
def test_bad_layouts_fail(tmp_path, options, message):
    path = core_layout.write(tmp_path / "bad.gds", **options)
    with pytest.raises(LayoutError, match=re.escape(message)):
        read_contacts(path)


def test_no_ring_still_needs_the_ring(tmp_path):
    with pytest.raises(LayoutError, match="no closed P\\+ guard ring"):
        read_contacts(core_layout.write(tmp_path / "open.gds", ring="open"), ring=False)


def test_command_line(tmp_path, capsys):
    path = core_layout.write(tmp_path / "core.gds")
    output = tmp_path / "network.spice"
    assert main([str(path), "--aggressor-um", "200", "--panel-um", "4", "-o", str(output)]) == 0
    text = output.read_text()
    assert ".subckt substrate ties ring npn nmos rppd aggressor far" in text
    assert "R_aggressor_far aggressor far" in text
    assert text.rstrip().endswith(".ends substrate")
    values = [float(line.split()[3]) for line in text.splitlines() if line.startswith("R_")]
    assert len(values) == 15 + 6 and min(values) > 0

    assert main([str(path), "--no-ring", "--panel-um", "4", "-o", str(output)]) == 0
    assert ".subckt substrate ties npn nmos rppd aggressor far" in output.read_text()


def test_command_line_errors(tmp_path, capsys):
    assert main([str(core_layout.write(tmp_path / "bad.gds", drop="NWell"))]) == 2
    assert "error: layer NWell (31/0) is missing" in capsys.readouterr().err
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(b"not a layout")
    assert main([str(garbage)]) == 2
    assert "error: can't read" in capsys.readouterr().err
    assert main([str(tmp_path / "absent.gds")]) == 2


def body_potentials(names, conductance):
    """Potentials of the floating groups and far per volt on the aggressor, ties and ring grounded."""
    count = len(names)
    full = np.zeros((count + 1, count + 1))
    full[:count, :count] = conductance
    row = conductance.sum(axis=1)
    full[:count, count] = full[count, :count] = -row
    full[count, count] = row.sum()
    fixed = [names.index(name) for name in ("ties", "ring", "aggressor")]
    free = [index for index in range(count + 1) if index not in fixed]
    drive = np.zeros(count + 1)
    drive[names.index("aggressor")] = 1.0
    return np.linalg.solve(full[np.ix_(free, free)], -full[np.ix_(free, fixed)] @ drive[fixed])


def test_default_panels_are_within_one_percent_of_refined(tmp_path):
    # A 4 um ring and a 4 um tie 16 um inside it: the narrow contacts that the
    # default panels must resolve. The refined network has panels a third
    # smaller, and sits within 0.2% of one at 0.7 um and 16 across.
    contacts = read_contacts(core_layout.write(tmp_path / "core.gds"))
    names, coarse, _ = contact_network(contacts, sg13g2(), 1.5 * UM)
    _, fine, _ = contact_network(contacts, sg13g2(), 1 * UM, across=12)
    coarse_pair, coarse_far = network(coarse)
    fine_pair, fine_far = network(fine)
    finite = np.isfinite(fine_pair)
    assert np.isfinite(coarse_pair).sum() == finite.sum() > 10
    assert coarse_pair[finite] == pytest.approx(fine_pair[finite], rel=0.01)
    assert coarse_far == pytest.approx(fine_far, rel=0.01)
    assert body_potentials(names, coarse) == pytest.approx(body_potentials(names, fine), rel=0.01)


def test_uncontacted_npn_ring_joins_the_npn(tmp_path):
    plain = read_contacts(core_layout.write(tmp_path / "plain.gds"))
    ringed = read_contacts(core_layout.write(tmp_path / "ringed.gds", floating="npn"))
    assert ringed.rectangles["ties"] == plain.rectangles["ties"]
    area = [sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in contacts.rectangles["npn"]) for contacts in (plain, ringed)]
    assert area[0] == pytest.approx(400e-12)
    assert area[1] == pytest.approx(24 * 24e-12)


def test_rppd_strips_make_one_field(tmp_path):
    path = tmp_path / "strips.gds"
    layout = kdb.Layout()
    layout.read(str(core_layout.write(tmp_path / "core.gds")))
    cell = layout.top_cell()
    polyres = layout.layer(*core_layout.LAYERS["PolyRes"])
    cell.shapes(polyres).clear()
    for index in range(6):
        cell.shapes(polyres).insert(kdb.DBox(70 + 2 * index, 20, 71 + 2 * index, 50))
    cell.shapes(polyres).insert(kdb.DBox(86, 20, 87, 50))
    layout.write(str(path))
    spans = sorted((x0, x1) for x0, _, x1, _ in read_contacts(path).rectangles["rppd"])
    assert [pytest.approx(span) for span in spans] == [(70e-6, 81e-6), (86e-6, 87e-6)]
