import subprocess
import sys
from collections import Counter
from pathlib import Path

import gdstk
import pytest

from layout import core, kit
from wacbiasguard.substrate import read_contacts

ROOT = Path(__file__).resolve().parents[1]
PORTS = "na nb amp_out pgate pbias r1_top r1_bot r2a_bot r2b_bot avdd avss ring".split()


@pytest.fixture(scope="module")
def core_gds(tmp_path_factory):
    return core.build(tmp_path_factory.mktemp("core") / "core.gds")


def centroid(order, letter):
    columns = [k for k, name in enumerate(order) if name == letter]
    return sum(columns) / len(columns)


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


def test_core_has_ports_ring_and_marker(core_gds):
    library = gdstk.read_gds(str(core_gds))
    (top,) = library.top_level()
    assert top.name == "core"
    labels = Counter(label.text for label in top.labels)
    assert sorted(labels) == sorted(PORTS)
    assert all(count == 1 for count in labels.values())
    marker = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == kit.DIGIBND]
    assert len(marker) == 1


def test_core_loads_in_the_substrate_tool(core_gds):
    contacts = read_contacts(core_gds)
    assert contacts.names() == ["ties", "ring", "npn", "nmos", "rppd", "aggressor"]
    assert len(contacts.rectangles["npn"]) == 9
    # the array's 85 units close into one field, the nulling resistor's four into another
    assert len(contacts.rectangles["rppd"]) == 2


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
