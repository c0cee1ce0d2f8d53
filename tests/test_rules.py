import os
import re
from pathlib import Path

import pytest

from tests.cases import rule_layouts as layouts
from wacbiasguard import rules


def figures_of(capsys, path, *options):
    code = rules.main([str(path), *options])
    out = capsys.readouterr().out
    assert code == 0, out
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.M)}
    found = re.findall(r"^violation (.*)$", out, re.M)
    return figures, found


def fails(capsys, path, *options):
    code = rules.main([str(path), *options])
    captured = capsys.readouterr()
    assert code != 0 and not re.search(r"^\w+ = ", captured.out, re.M)
    return captured.err


def test_layers_are_the_kits():
    lyp = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    text = lyp.read_text()
    for name, (layer, datatype) in rules.LAYERS.items():
        assert re.search(rf"<name>{name}\.drawing</name>\s*<source>{layer}/{datatype}(@1)?</source>", text), name


@pytest.mark.parametrize("place", [layouts.n_plus_beside, layouts.n_plus_diagonal, layouts.n_plus_below])
def test_lu_b_either_side_of_20_um(tmp_path, capsys, place):
    near, _ = figures_of(capsys, layouts.write(tmp_path / "near.gds", place(19.9)))
    assert near["lu_b_violations"] == 0 and near["lu_b_n_plus_areas"] == 1
    assert near["lu_b_worst_um"] == pytest.approx(19.9, abs=0.003)

    far, found = figures_of(capsys, layouts.write(tmp_path / "far.gds", place(20.1)))
    assert far["lu_b_violations"] == 1 and len(found) == 1
    assert far["lu_b_worst_um"] == pytest.approx(20.1, abs=0.003)
    assert found[0].startswith("LU.b: N+ area") and "20.10" in found[0]


@pytest.mark.parametrize("order", [(19.9, 20.1), (20.1, 19.9)])
def test_lu_b_worst_of_two_areas_in_either_order(tmp_path, capsys, order):
    shapes = layouts.n_plus_beside(order[0]) + layouts.n_plus_below(order[1])
    figures, found = figures_of(capsys, layouts.write(tmp_path / "two.gds", shapes))
    assert figures["lu_b_worst_um"] == pytest.approx(20.1, abs=0.003)
    assert figures["lu_b_violations"] == 1 and figures["lu_b_n_plus_areas"] == 2
    below = order[1] == 20.1
    assert ("-20.100" in found[0]) == below


def test_lu_b_counts_only_n_plus_and_ties_outside_nwell(tmp_path, capsys):
    # N+ inside NWell (a well tap) is not an N+ area, and pSD on Activ inside NWell is no substrate tie
    well_tap = [(layouts.ACTIV, (40, 0, 41, 1)), (layouts.NWELL, (38, -2, 43, 3))]
    figures, _ = figures_of(capsys, layouts.write(tmp_path / "tap.gds", layouts.n_plus_beside(5) + well_tap))
    assert figures["lu_b_n_plus_areas"] == 1 and figures["lu_b_worst_um"] == pytest.approx(5.0, abs=0.003)

    in_well = [(layouts.ACTIV, (30, 0, 31, 1)), (layouts.PSD, (30, 0, 31, 1)), (layouts.NWELL, (29, -1, 32, 2))]
    figures, _ = figures_of(capsys, layouts.write(tmp_path / "p_in_well.gds", layouts.n_plus_beside(25) + in_well))
    assert figures["lu_b_ties"] == 1 and figures["lu_b_violations"] == 1


@pytest.mark.parametrize(
    "layer, wide, gap, run, narrow, rule, broken",
    [
        ("Metal1", 0.31, 0.21, 1.1, 0.2, "wide_space_m1_e", True),
        ("Metal1", 0.31, 0.23, 1.1, 0.2, "wide_space_m1_e", False),
        ("Metal1", 0.29, 0.21, 1.1, 0.2, "wide_space_m1_e", False),
        ("Metal1", 0.31, 0.21, 0.9, 0.2, "wide_space_m1_e", False),
        ("Metal3", 0.40, 0.23, 1.1, 0.3, "wide_space_mn_e", True),
        ("Metal3", 0.40, 0.25, 1.1, 0.3, "wide_space_mn_e", False),
        ("Metal3", 0.38, 0.23, 1.1, 0.3, "wide_space_mn_e", False),
        ("Metal1", 10.1, 0.59, 10.1, 0.5, "wide_space_m1_f", True),
        ("Metal1", 10.1, 0.61, 10.1, 0.5, "wide_space_m1_f", False),
        ("Metal1", 9.9, 0.59, 10.1, 0.5, "wide_space_m1_f", False),
        ("Metal1", 10.1, 0.59, 9.9, 0.5, "wide_space_m1_f", False),
        ("Metal5", 10.1, 0.59, 10.1, 0.5, "wide_space_mn_f", True),
        ("TopMetal2", 5.1, 4.9, 50.1, 2.0, "wide_space_tm2_br", True),
        ("TopMetal2", 5.1, 5.1, 50.1, 2.0, "wide_space_tm2_br", False),
        ("TopMetal2", 4.9, 4.9, 50.1, 2.0, "wide_space_tm2_br", False),
        ("TopMetal2", 5.1, 4.9, 49.9, 2.0, "wide_space_tm2_br", False),
    ],
)
def test_wide_space_either_side_of_each_limit(tmp_path, capsys, layer, wide, gap, run, narrow, rule, broken):
    shapes = layouts.metal_pair(layer, wide, gap, run, narrow)
    figures, found = figures_of(capsys, layouts.write(tmp_path / "pair.gds", shapes))
    assert figures[rule] == (1 if broken else 0)
    assert figures["wide_space_violations"] == (1 if broken else 0)
    if broken:
        assert f"space {gap:.3f} um" in found[0] and layer in found[0]


def test_wide_space_sees_a_wide_line_on_either_side(tmp_path, capsys):
    left = layouts.metal_pair("Metal2", 0.40, 0.23, 1.1, 0.3)
    right = [(layer, (200 - x2, y1, 200 - x1, y2)) for layer, (x1, y1, x2, y2) in left]
    figures, _ = figures_of(capsys, layouts.write(tmp_path / "both.gds", left + right))
    assert figures["wide_space_mn_e"] == 2


WIDE_PAIRS = [
    ("Metal1", 0.50, 0.35, 0.22, 2.0, "M1.e"),
    ("Metal2", 0.60, 0.40, 0.24, 2.0, "Mn.e"),
    ("Metal5", 1.20, 0.45, 0.24, 2.0, "Mn.e"),
    ("Metal1", 12.0, 10.5, 0.60, 10.5, "M1.f"),
    ("Metal3", 12.0, 10.5, 0.60, 10.5, "Mn.f"),
    ("TopMetal2", 8.0, 5.5, 5.00, 51.0, "TM2.bR"),
]


@pytest.mark.parametrize("layer, wider, narrower, limit, run, rule", WIDE_PAIRS)
@pytest.mark.parametrize("wider_on_left", [True, False])
def test_wide_beside_wide_counts_once(tmp_path, capsys, layer, wider, narrower, limit, run, rule, wider_on_left):
    left, right = (wider, narrower) if wider_on_left else (narrower, wider)
    key = "wide_space_" + rule.lower().replace(".", "_")

    gap = round(limit - 0.01, 3)
    close = layouts.metal_pair(layer, left, gap, run, right)
    figures, found = figures_of(capsys, layouts.write(tmp_path / "close.gds", close))
    assert figures[key] == 1 and figures["wide_space_violations"] == 1 and len(found) == 1
    assert found[0].startswith(f"{rule}: {layer} space {gap:.3f} um")
    assert f"at ({100 + left + gap / 2:.3f}, {100 + run / 2:.3f}) um" in found[0]

    apart = layouts.metal_pair(layer, left, limit, run, right)
    figures, found = figures_of(capsys, layouts.write(tmp_path / "apart.gds", apart))
    assert figures["wide_space_violations"] == 0 and not found


@pytest.mark.parametrize("order", [(0.50, 0.35, 0.60), (0.60, 0.35, 0.50)])
def test_three_wide_lines_are_two_places(tmp_path, capsys, order):
    first, middle, last = order
    shapes = layouts.metal_pair("Metal1", first, 0.21, 2.0, middle)
    shapes += layouts.metal_pair("Metal1", middle, 0.20, 2.0, last, x=100.0 + first + 0.21)
    figures, found = figures_of(capsys, layouts.write(tmp_path / "three.gds", shapes))
    assert figures["wide_space_m1_e"] == 2 and len(found) == 2
    assert sorted(re.search(r"space (\S+) um", line).group(1) for line in found) == ["0.200", "0.210"]


def test_partly_wide_neighbour_counts_once(tmp_path, capsys):
    shapes = layouts.partly_wide_pair("Metal1", 0.5, 0.2, 5.0, 2.0, 0.2)
    figures, found = figures_of(capsys, layouts.write(tmp_path / "partly.gds", shapes))
    assert figures["wide_space_m1_e"] == 1 and len(found) == 1


def test_missing_layers_cells_and_files_fail(tmp_path, capsys):
    assert "no shapes on Activ, pSD" in fails(capsys, layouts.write(tmp_path / "bare.gds", [], tie=False))
    assert "no shapes on Metal1" in fails(capsys, layouts.write(tmp_path / "nometal.gds", [], scrap=False))
    plain = layouts.write(tmp_path / "plain.gds", [])
    assert "no shapes on Metal2" in fails(capsys, plain, "--require", "Metal2")
    assert "unknown layer Metal9" in fails(capsys, plain, "--require", "Metal9")
    assert "no cell nope" in fails(capsys, plain, "--cell", "nope")
    assert "2 top cells" in fails(capsys, layouts.write(tmp_path / "two.gds", [], extra_top="other"))
    assert "can't be read" in fails(capsys, layouts.garbled(tmp_path / "garbled.gds"))
    assert "missing" in fails(capsys, tmp_path / "absent.gds")
    untied = layouts.write(tmp_path / "untied.gds", [(layouts.PSD, (50, 50, 51, 51))] + layouts.n_plus_beside(5), tie=False)
    assert "no substrate tie" in fails(capsys, untied)


def test_named_cell_is_checked(tmp_path, capsys):
    path = layouts.write(tmp_path / "two.gds", layouts.n_plus_beside(20.1), extra_top="other")
    figures, _ = figures_of(capsys, path, "--cell", "core")
    assert figures["lu_b_violations"] == 1


def test_gate_exits_on_a_broken_rule_only(tmp_path, capsys):
    near = layouts.write(tmp_path / "near.gds", layouts.n_plus_beside(19.9))
    far = layouts.write(tmp_path / "far.gds", layouts.n_plus_beside(20.1))
    assert rules.main([str(near), "--gate"]) == 0
    assert rules.main([str(far), "--gate"]) == 3
    assert "lu_b_violations = 1" in capsys.readouterr().out
