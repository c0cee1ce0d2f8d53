import re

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
