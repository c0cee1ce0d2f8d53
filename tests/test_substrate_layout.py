import re
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest

from tests.cases import core_layout, substrate_wells
from wacbiasguard.substrate import LayoutError, contact_network, network, nwell_junction, read_contacts, sg13g2
from wacbiasguard.substrate.__main__ import main

UM = 1e-6
ROOT = Path(__file__).resolve().parents[1]


def resistors(path, **options):
    contacts = read_contacts(path, **options)
    names, conductance, _, _ = contact_network(contacts, sg13g2(), 4 * UM)
    pair, to_far = network(conductance)
    return names, pair, to_far


def elements(text, kind):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith(kind)}


def area(rectangles):
    return sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in rectangles)


def test_groups_found(tmp_path):
    contacts = read_contacts(core_layout.write(tmp_path / "core.gds"))
    assert contacts.names() == ["ties", "ring", "npn", "nmos", "rppd", "nwell", "aggressor"]
    assert sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in contacts.rectangles["ties"]) == pytest.approx(160 * UM * UM)
    assert sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in contacts.rectangles["ring"]) == pytest.approx(4 * 96 * 4 * UM * UM)
    # the PMOS tap in the well is no substrate tie, and the npn's own Activ is no NMOS
    assert sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in contacts.rectangles["nmos"]) == pytest.approx(96 * UM * UM)
    (x0, y0, x1, y1), = contacts.rectangles["aggressor"]
    assert x0 == pytest.approx(300 * UM) and x1 - x0 == pytest.approx(30 * UM)
    assert 0.5 * (y0 + y1) == pytest.approx(50 * UM)
    # the PMOS well, 28 x 30 um
    assert area(contacts.rectangles["nwell"]) == pytest.approx(840 * UM * UM)
    assert contacts.nwell_area == pytest.approx(840 * UM * UM)
    assert contacts.nwell_perimeter == pytest.approx(116 * UM)
    assert nwell_junction(contacts) == pytest.approx(840 * 70.13e-18 + 116 * 471.3e-18)


@pytest.mark.parametrize(
    "wells, expected",
    [
        ([(6, 66, 38, 94, False)], 840),  # a larger well without PMOS
        ([(6, 70, 38, 94, True)], 840),  # a smaller PMOS well
        ([(6, 66, 38, 94, True)], 896),  # a larger PMOS well
        ([(110, 10, 150, 90, True)], 840),  # a larger PMOS well outside the ring
    ],
)
def test_nwell_is_the_largest_pmos_well_inside_the_ring(tmp_path, wells, expected):
    contacts = read_contacts(substrate_wells.write(tmp_path / "wells.gds", wells=wells))
    assert contacts.nwell_area == pytest.approx(expected * UM * UM)
    assert area(contacts.rectangles["nwell"]) == pytest.approx(expected * UM * UM)


@pytest.mark.parametrize(
    "wells",
    [
        [],  # the only well holds no gate
        [(38, 18, 62, 42, True)],  # a PMOS well over the npn13G2
        [(110, 10, 150, 90, True)],  # a PMOS well outside the ring
    ],
)
def test_missing_nwell_fails(tmp_path, wells):
    path = substrate_wells.write(tmp_path / "wells.gds", wells=wells, gates=False)
    with pytest.raises(LayoutError, match="no n-well with PMOS gates inside the guard ring of core"):
        read_contacts(path)
    assert main([str(path), "--panel-um", "4", "-o", str(tmp_path / "network.spice")]) == 2
    assert not (tmp_path / "network.spice").exists()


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


@pytest.mark.parametrize(
    "options", [{"aggressor_um": float("nan")}, {"aggressor_size_um": 0.0}, {"aggressor_um": float("inf")}]
)
def test_aggressor_must_be_finite_and_positive(tmp_path, options):
    with pytest.raises(LayoutError, match="the aggressor's distance and size must be positive and finite"):
        read_contacts(core_layout.write(tmp_path / "core.gds"), **options)


def test_no_ring_still_needs_the_ring(tmp_path):
    with pytest.raises(LayoutError, match="no closed P\\+ guard ring"):
        read_contacts(core_layout.write(tmp_path / "open.gds", ring="open"), ring=False)


@pytest.fixture(scope="module")
def networks(tmp_path_factory):
    """The small core's networks, as the command line writes them."""
    folder = tmp_path_factory.mktemp("networks")
    path = core_layout.write(folder / "core.gds")
    options = {
        "ring": [],
        "no_ring": ["--no-ring"],
        "plane": ["--back-plane"],
        "deep_plane": ["--back-plane", "--plane-depth-um", "7500"],
    }
    texts = {}
    for label, extra in options.items():
        output = folder / f"{label}.spice"
        assert main([str(path), "--aggressor-um", "200", "--panel-um", "4", "-o", str(output)] + extra) == 0
        texts[label] = output.read_text()
    return texts


def test_command_line(networks):
    text = networks["ring"]
    assert ".subckt substrate ties ring npn nmos rppd nwell aggressor nwell_net far" in text
    assert "R_aggressor_far aggressor far" in text
    assert "resistors and capacitors" in text.splitlines()[0]
    assert "n-well 840.0 um^2, perimeter 116.0 um" in text
    assert text.rstrip().endswith(".ends substrate")
    resistors = elements(text, "R_")
    capacitors = elements(text, "C_")
    assert len(resistors) == 21 + 7 and min(float(value) for _, _, value in resistors.values()) > 0
    # a capacitor beside every resistor, and the junction
    for name, nodes in resistors.items():
        assert capacitors["C" + name[1:]][:2] == nodes[:2]
    assert len(capacitors) == len(resistors) + 1
    assert capacitors["C_nwell_junction"][:2] == ["nwell", "nwell_net"]
    assert float(capacitors["C_nwell_junction"][2]) == pytest.approx(840 * 70.13e-18 + 116 * 471.3e-18, rel=1e-5)
    assert 1e-16 < float(capacitors["C_ring_far"][2]) < 1e-13
    lines = text.splitlines()
    assert [line for line in lines if line.startswith(".subckt")] == [lines[6]]

    assert ".subckt substrate ties npn nmos rppd nwell aggressor nwell_net far" in networks["no_ring"]


def values(text):
    return {name: float(value) for name, (_, _, value) in elements(text, "R_").items()}


def test_back_plane_network(networks):
    text = networks["plane"]
    assert ".subckt substrate ties ring npn nmos rppd nwell aggressor nwell_net plane" in text
    assert "bulk 750 um over a grounded back plane" in text
    assert " far" not in text.split(".subckt")[1]
    plane, open_bulk, deep = values(text), values(networks["ring"]), values(networks["deep_plane"])
    # the plane raises the aggressor's coupling and lowers every path to the bottom
    assert plane["R_ring_aggressor"] > open_bulk["R_ring_aggressor"]
    for name in ("ties", "ring", "npn", "nmos", "rppd", "nwell", "aggressor"):
        assert plane[f"R_{name}_plane"] < open_bulk[f"R_{name}_far"]
    assert "bulk 7500 um over a grounded back plane" in networks["deep_plane"]
    assert open_bulk["R_ring_aggressor"] < deep["R_ring_aggressor"] < plane["R_ring_aggressor"]


def test_command_line_errors(tmp_path, capsys):
    assert main([str(core_layout.write(tmp_path / "bad.gds", drop="NWell"))]) == 2
    assert "error: layer NWell (31/0) is missing" in capsys.readouterr().err
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(b"not a layout")
    assert main([str(garbage)]) == 2
    assert "error: can't read" in capsys.readouterr().err
    assert main([str(tmp_path / "absent.gds")]) == 2


BAD_NUMBERS = ["nan", "inf", "-inf", "0", "-5"]


@pytest.mark.parametrize("value", BAD_NUMBERS)
@pytest.mark.parametrize("option", ["--aggressor-um", "--aggressor-size-um", "--panel-um", "--plane-depth-um"])
def test_bad_numbers_fail_at_once(tmp_path, capsys, option, value):
    path = core_layout.write(tmp_path / "core.gds")
    output = tmp_path / "network.spice"
    start = time.monotonic()
    assert main([str(path), "--back-plane", f"{option}={value}", "-o", str(output)]) == 2
    assert time.monotonic() - start < 1.0
    assert f"error: {option} must be a positive number" in capsys.readouterr().err
    assert not output.exists()


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["--across", "1"], "error: --across must be 2 or more"),
        (["--plane-depth-um", "750"], "error: --plane-depth-um applies only with --back-plane"),
        (["-o", "{tmp}/absent/network.spice"], "error: the output's folder {tmp}/absent does not exist"),
        (["-o", "{tmp}"], "error: output {tmp} is a folder"),
        (["-o", "/proc/network.spice"], "error: can't write in the output's folder /proc"),
    ],
)
def test_bad_arguments_and_outputs_fail_at_once(tmp_path, capsys, arguments, message):
    path = core_layout.write(tmp_path / "core.gds")
    start = time.monotonic()
    assert main([str(path)] + [argument.format(tmp=tmp_path) for argument in arguments]) == 2
    assert time.monotonic() - start < 1.0
    assert message.format(tmp=tmp_path) in capsys.readouterr().err
    assert sorted(item.name for item in tmp_path.iterdir()) == ["core.gds"]


def test_shallow_plane_fails(tmp_path, capsys):
    path = core_layout.write(tmp_path / "core.gds")
    assert main([str(path), "--back-plane", "--plane-depth-um", "5", "--panel-um", "4"]) == 2
    assert "error: a back plane" in capsys.readouterr().err


def test_command_line_exit_code(tmp_path):
    # the module run as a program, from a cold start
    path = core_layout.write(tmp_path / "core.gds")
    start = time.monotonic()
    run = subprocess.run(
        [sys.executable, "-m", "wacbiasguard.substrate", str(path), "--aggressor-um", "nan"],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )
    assert time.monotonic() - start < 2.0
    assert run.returncode == 2
    assert run.stderr.startswith("error: --aggressor-um must be a positive number, not nan")
    assert run.stdout == ""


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
    names, coarse, coarse_capacitance, _ = contact_network(contacts, sg13g2(), 1.5 * UM)
    _, fine, fine_capacitance, _ = contact_network(contacts, sg13g2(), 1 * UM, across=12)
    assert coarse_capacitance == pytest.approx(fine_capacitance, rel=0.01, abs=1e-3 * np.abs(fine_capacitance).max())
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


# progress on stderr
PROGRESS = re.compile(r"(\S+): (.+) \((\d+\.\d) s\)$")


def progress(stderr):
    """(label, line) of each progress line, after checking that the seconds never go back."""
    matches = [PROGRESS.match(line) for line in stderr.splitlines()]
    assert matches and all(matches), stderr
    seconds = [float(match[3]) for match in matches]
    assert seconds == sorted(seconds)
    return [(match[1], match[2]) for match in matches]


@pytest.mark.parametrize("plane", [False, True])
def test_command_line_reports_progress_on_stderr(tmp_path, plane):
    path = core_layout.write(tmp_path / "core.gds")
    output = tmp_path / "network.spice"
    command = [sys.executable, "-m", "wacbiasguard.substrate", str(path), "--panel-um", "10", "--across", "2"]
    command += ["--back-plane"] if plane else []

    written = subprocess.run(command + ["-o", str(output)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert written.returncode == 0 and written.stdout == ""
    text = output.read_text()
    panels = int(re.search(r"(\d+) panels of at most 10 um", text)[1])
    contacts = len(next(line for line in text.splitlines() if line.startswith(".subckt")).split()) - 4
    assert (contacts, panels) == (7, 120)
    table = [("network.spice", "back-plane table started"), ("network.spice", "back-plane table done")]
    assert progress(written.stderr) == [
        ("network.spice", "7 contacts, 120 panels"),
        ("network.spice", "conductance solve started"),
        *(table if plane else []),
        ("network.spice", "conductance solve done"),
        ("network.spice", "capacitance solve started"),
        ("network.spice", "capacitance solve done"),
    ]

    # stdout carries the network alone
    printed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert printed.returncode == 0 and printed.stdout == text
    lines = progress(printed.stderr)
    assert {label for label, _ in lines} == {"substrate"} and len(lines) == (7 if plane else 5)


def test_progress_is_silent_on_a_bad_layout(tmp_path):
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(b"not a layout")
    run = subprocess.run(
        [sys.executable, "-m", "wacbiasguard.substrate", str(garbage)], cwd=ROOT, capture_output=True, text=True, timeout=60
    )
    assert run.returncode == 2 and run.stdout == ""
    assert run.stderr.startswith("error: can't read") and "solve" not in run.stderr
