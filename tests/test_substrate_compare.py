import json
import re
from pathlib import Path

import numpy as np
import pytest

from wacbiasguard import plots
from wacbiasguard import substrate_bench as bench
from wacbiasguard import substrate_compare as compare

CASES = Path(__file__).parent / "cases" / "substrate_compare"
RECORD = CASES / "substrate_record.json"


def transient(peak, period):
    return {"peak_dev_pct": peak, "period_mean_pct": period, "worst_output": 1, "period_worst_output": 1}


def ac(spot, peak, ghz=0.005, band=31.0, at_end=False):
    values = {"transfer_pct_per_v": peak, "transfer_peak_ghz": ghz, "transfer_100mhz_pct_per_v": spot,
              "band_ghz": band, "at_band_end": at_end, "resolved_from_mhz": 0.01}
    values.update({f"body_{group}_100mhz_v_per_v": 0.001 for group in bench.CONTACTS})
    return values


def runs():
    """Every figure distinct, and the paddle's transfers unlike the ties'."""
    values = {}
    for index, (name, *_) in enumerate(compare.CONFIGURATIONS):
        step = index + 1
        values[name] = {"transient": transient(1e-3 * step, 1e-4 * step),
                        "tied": ac(0.01 * step, 0.5 * step),
                        "paddle": ac(0.002 * step, 0.3 * step)}
    return values


def residuals():
    return {"clocked": transient(4e-4, 2e-5), "held": transient(1e-4, 2e-6), "edges alone": transient(3e-4, 1e-5)}


def record():
    return json.loads(RECORD.read_text())


def rows(text):
    return [line for line in text.splitlines() if line.startswith("| ") and not line.startswith(("| Configuration",
                                                                                                 "| Run"))]


def row(text, name):
    (line,) = [line for line in rows(text) if line.startswith(f"| {name} |")]
    return [cell.strip() for cell in line.strip("|").split("|")]


def flat(text):
    """Prose with its line breaks undone."""
    return " ".join(text.split())


def document(configurations=None, without=None, settled=None):
    return compare.document(configurations or runs(), without or residuals(), settled or record(), "tt",
                            "core_extracted.spice")


# main table

def test_every_configuration_has_a_row_in_order():
    text = compare.table(runs(), residuals())
    names = [line.split(" | ")[0][2:] for line in rows(text)]
    assert names == [name for name, *_ in compare.CONFIGURATIONS]
    cells = row(text, "back plane")
    assert cells[2:7] == ["0.003", "0.0003", "0.03", "1.5 at 5 MHz", "31"]


def test_the_table_shows_the_ties_and_not_the_paddle():
    configurations = runs()
    configurations["ring"]["paddle"] = ac(0.123, 4.56)
    cells = row(compare.table(configurations, residuals()), "ring")
    assert cells[4] == "0.05" and cells[5].startswith("2.5 at")


@pytest.mark.parametrize("at_end, flagged", [(True, True), (False, False)])
def test_a_maximum_at_the_band_end_is_flagged(at_end, flagged):
    configurations = runs()
    configurations["separation"]["tied"] = ac(0.01, 1.89, ghz=3.1, band=3.1, at_end=at_end)
    cell = row(compare.table(configurations, residuals()), "separation")[5]
    assert cell == ("1.89 at 3.1 GHz (band end)" if flagged else "1.89 at 3.1 GHz")


def test_a_failed_configuration_keeps_its_row_and_its_other_figures():
    configurations = runs()
    configurations["separation"]["transient"] = {"error": "transient: ngspice failed"}
    text = compare.table(configurations, residuals())
    cells = row(text, "separation")
    assert cells[:4] == ["separation", "no ring, counter 2000 um away", "failed: transient: ngspice failed", ""]
    assert cells[4] == "0.04"
    assert len(rows(text)) == len(compare.CONFIGURATIONS)
    assert all(len(row(text, name)) == len(cells) for name, *_ in compare.CONFIGURATIONS)


# resolution marks

MARK = "(below resolution)"


@pytest.mark.parametrize("figure, below", [
    ("at", False),
    ("under", True),
    ("over", False),
    ("twice and a half", True),
])
def test_marks_at_and_around_three_times_the_residual(figure, below):
    # distinct residual peak and period mean, so that a swapped figure or a swapped residual shows
    peak_residual, period_residual = 4e-4, 2e-5
    threshold = {"peak": compare.RESOLUTION * peak_residual, "period": compare.RESOLUTION * period_residual}
    value = {
        "at": threshold,
        "under": {key: np.nextafter(limit, 0) for key, limit in threshold.items()},
        "over": {key: np.nextafter(limit, 1) for key, limit in threshold.items()},
        "twice and a half": {"peak": 2.5 * peak_residual, "period": 2.5 * period_residual},
    }[figure]
    configurations = runs()
    configurations["ring"]["transient"] = transient(value["peak"], value["period"])
    cells = row(compare.table(configurations, residuals()), "ring")
    assert (MARK in cells[2]) is below
    assert (MARK in cells[3]) is below


def test_peak_and_period_mean_are_each_held_to_their_own_residual():
    configurations = runs()
    # a peak below and a period mean above, then the reverse
    configurations["ring"]["transient"] = transient(1e-3, 1e-4)
    cells = row(compare.table(configurations, residuals()), "ring")
    assert MARK in cells[2] and MARK not in cells[3]
    configurations["ring"]["transient"] = transient(2e-3, 5e-6)
    cells = row(compare.table(configurations, residuals()), "ring")
    assert MARK not in cells[2] and MARK in cells[3]


def test_without_a_residual_nothing_is_marked():
    without = dict(residuals(), clocked={"error": "no operating point"})
    assert MARK not in compare.table(runs(), without)
    text = flat(document(without=without))
    assert "clocked run without network failed (no operating point)" in text


def test_the_document_states_the_residual_and_the_factor_once():
    text = flat(document())
    assert document().startswith("# Substrate comparison\n\nGenerated by make substrate-compare")
    assert len(re.findall(r"under 3 times the residual", text)) == 1
    assert "residual of 0.0004% peak and 2e-05% period mean" in text
    assert "other ties (10 Ohm and 0.5 nH)" in text
    assert "a down-bond of 0.5 nH from one ring pad to the package paddle" in text


def test_the_document_prints_the_reltol():
    text = compare.document(runs(), residuals(), record(), "tt", "core_extracted.spice", reltol=1e-7)
    assert "reltol 1e-07." in flat(text)
    assert "reltol 1e-05." in flat(document())


# equal returns

def test_the_paddle_table_and_its_ratio():
    cells = row(compare.returns_table(runs()), "back plane")
    assert cells == ["back plane", "0.006", "0.9 at 5 MHz", "0.2"]


@pytest.mark.parametrize("order", [1, -1])
def test_the_returns_sentence_picks_the_smallest_and_largest_ratio(order):
    configurations = runs()
    first, second = ("back plane", "separation")[::order]
    configurations[first]["paddle"]["transfer_100mhz_pct_per_v"] = 0.5 * configurations[first]["tied"][
        "transfer_100mhz_pct_per_v"]
    configurations[second]["paddle"]["transfer_100mhz_pct_per_v"] = 0.05 * configurations[second]["tied"][
        "transfer_100mhz_pct_per_v"]
    text = compare.returns_sentences(configurations)
    assert f"is 0.05 ({second}) to 0.5 ({first}) times" in text


def test_the_returns_sentence_says_whether_the_order_changes():
    configurations = runs()
    text = compare.returns_sentences(configurations)
    assert "keep their order" in text
    assert "deep back plane, ring and back plane, ring, separation, back plane, no measure." in text
    configurations["no measure"]["paddle"]["transfer_100mhz_pct_per_v"] = 1.0
    text = compare.returns_sentences(configurations)
    assert "order changes" in text
    assert "to no measure, deep back plane," in text


def test_a_failed_paddle_run_leaves_its_configuration_out_of_the_comparison():
    configurations = runs()
    configurations["separation"]["paddle"] = {"error": "transfer: ngspice failed"}
    cells = row(compare.returns_table(configurations), "separation")
    assert cells == ["separation", "failed: transfer: ngspice failed", "", ""]
    assert "separation" not in compare.returns_sentences(configurations)


# residual without network

def test_the_residual_runs_are_set_against_the_clocked_one():
    text = compare.residual_sentences(residuals())
    assert "With the clock's edges alone the period mean is 0.5 times the clocked run's and the peak 0.75" in text
    assert "With the counter held still the period mean is 0.1 times the clocked run's and the peak 0.25" in text


def test_the_residual_ratios_are_not_inverted():
    without = residuals()
    without["edges alone"] = transient(8e-4, 6e-5)
    text = compare.residual_sentences(without)
    assert "period mean is 3 times the clocked run's and the peak 2 times" in text


def test_the_residual_table():
    text = compare.residual_table(residuals())
    assert row(text, "edges alone")[2:] == ["0.0003", "1e-05"]
    assert [line.split(" | ")[0][2:] for line in rows(text)] == ["clocked", "held", "edges alone"]


# settled shift

def test_the_settled_shift_names_its_run_and_marks_what_is_unresolved():
    section = compare.record_section(record())
    text = flat(section)
    assert "make substrate-record (python -m wacbiasguard.substrate_record)" in text
    assert "2026-12-25 19:40 UTC" in text
    assert "periods 14 to 255" in text
    assert row(section, "ring")[2:] == ["4e-05", f"-2e-05 {MARK}"]
    assert row(section, "no ring")[2:] == ["8e-05", "-0.0001"]
    assert row(section, "no network")[2:] == ["1e-05", "1e-05"]
    assert "the settled shift is 5 times that with it, and the lobe is 2 times" in text
    assert "The settled shift with the ring lies below resolution" in text
    assert "The lobe with" not in text and "The lobe without" not in text


def test_a_swapped_record_gives_the_inverse_ratio():
    settled = record()
    settled["runs"]["ring"], settled["runs"]["no ring"] = settled["runs"]["no ring"], settled["runs"]["ring"]
    text = flat(compare.record_section(settled))
    assert "the settled shift is 0.2 times that with it, and the lobe is 0.5 times" in text
    assert "The settled shift without the ring lies below resolution" in text


@pytest.mark.parametrize("settled_pct, below", [(3e-5, False), (-3e-5, False), (2.9e-5, True), (-3.1e-5, False)])
def test_the_settled_mark_at_and_around_the_threshold(settled_pct, below):
    settled = record()
    settled["runs"]["no network"]["settled_pct"] = -1e-5
    settled["runs"]["ring"]["settled_pct"] = settled_pct
    # 3 * 1e-5 is not exactly 3e-5 in binary, so the threshold is set from the same product
    if abs(settled_pct) == 3e-5:
        settled["runs"]["ring"]["settled_pct"] = np.sign(settled_pct) * compare.RESOLUTION * 1e-5
    assert (MARK in row(compare.record_section(settled), "ring")[3]) is below


def test_a_missing_record_names_make_substrate_record(tmp_path):
    with pytest.raises(compare.RecordError, match="make substrate-record"):
        compare.load_record(tmp_path / "substrate_record.json")


@pytest.mark.parametrize("garble", [
    lambda text: text[: len(text) // 2],
    lambda text: "[]",
    lambda text: text.replace('"no network"', '"none"'),
    lambda text: text.replace('"settled_pct": -2e-05', '"settled_pct": "small"'),
    lambda text: text.replace('"settled_pct": -2e-05', '"settled_pct": NaN'),
    lambda text: text.replace('"written": "2026-12-25 19:40 UTC"', '"written": 5'),
    lambda text: text.replace('"settled_periods": 242', '"settled_periods": 256'),
    lambda text: "\xff\xfe",
])
def test_a_garbled_record_fails(tmp_path, garble):
    path = tmp_path / "substrate_record.json"
    path.write_text(garble(RECORD.read_text()), encoding="latin-1")
    with pytest.raises(compare.RecordError, match="make substrate-record"):
        compare.load_record(path)


def test_the_record_fixture_loads():
    assert compare.load_record(RECORD)["runs"]["ring"]["settled_pct"] == -2e-5


# runs

@pytest.fixture
def fake_runs(monkeypatch, tmp_path):
    """The comparison's runs recorded, not simulated; names in fail raise."""
    calls = {"transient": [], "ac": [], "pools": []}
    fail = set()

    def prepare(folder, netlist):
        return tmp_path / "counter.spice", "plain cells", "moved cells", {}

    def network_file(label, folder):
        return Path(folder) / f"{label}.spice"

    def run_transient(folder, models, cells, network, counter_file, vdd_logic, kind, clocked, reltol, edges_only):
        calls["transient"].append({"folder": Path(folder).name, "cells": cells, "network": network, "kind": kind,
                                   "clocked": clocked, "reltol": reltol, "edges_only": edges_only})
        if Path(folder).name in fail:
            raise bench.MeasureError("fewer than two samples")
        period = 1e-5 if network is None else 1e-4
        return transient(10 * period, period)

    def run_ac(folder, models, cells, network, kind, reltol):
        calls["ac"].append({"folder": Path(folder).name, "cells": cells, "network": network.stem, "kind": kind,
                            "reltol": reltol})
        if Path(folder).name in fail:
            raise bench.SpiceError("transfer: ngspice failed")
        return ac(0.01, 1.0)

    class Pool(compare.ThreadPoolExecutor):
        def __init__(self, max_workers):
            calls["pools"].append(max_workers)
            super().__init__(max_workers=max_workers)

    monkeypatch.setattr(compare, "prepare", prepare)
    monkeypatch.setattr(compare, "network_file", network_file)
    monkeypatch.setattr(compare, "run_transient", lambda *args, reltol, edges_only: run_transient(
        *args, reltol=reltol, edges_only=edges_only))
    monkeypatch.setattr(compare, "run_ac", lambda *args, reltol: run_ac(*args, reltol=reltol))
    monkeypatch.setattr(compare, "ThreadPoolExecutor", Pool)
    monkeypatch.setattr(compare, "point", lambda arguments: ("tt", tmp_path / "runs", "models", "netlist", 1.2))
    return calls, fail


def test_every_run_goes_through_one_pool_at_one_reltol(fake_runs, tmp_path):
    calls, _ = fake_runs
    configurations, without = compare.measure(tmp_path, "models", "netlist", 1.2, 3, tmp_path, reltol=2e-7)
    assert calls["pools"] == [3]
    assert {call["reltol"] for call in calls["transient"] + calls["ac"]} == {2e-7}

    by_folder = {call["folder"]: call for call in calls["transient"]}
    for name, label, clocked, _ in compare.CONFIGURATIONS:
        call = by_folder[name.replace(" ", "_")]
        assert (call["network"].stem, call["kind"], call["clocked"], call["edges_only"], call["cells"]) == \
            (label, "tied", clocked, False, "moved cells")
    held = [call for call in calls["transient"] if call["network"] is not None and not call["clocked"]]
    assert [call["folder"] for call in held] == ["quiet"]

    residual = {call["folder"]: call for call in calls["transient"] if call["network"] is None}
    assert {name: (call["clocked"], call["edges_only"], call["cells"]) for name, call in residual.items()} == {
        "residual_clocked": (True, False, "plain cells"),
        "residual_held": (False, False, "plain cells"),
        "residual_edges_alone": (True, True, "plain cells"),
    }

    # every network on both returns, once
    transfers = sorted((call["network"], call["kind"]) for call in calls["ac"])
    labels = sorted({label for _, label, _, _ in compare.CONFIGURATIONS})
    assert transfers == sorted((label, kind) for label in labels for kind in ("paddle", "tied"))
    assert configurations["quiet"]["tied"] == configurations["ring"]["tied"]
    assert set(without) == {"clocked", "held", "edges alone"}


def test_main_writes_the_document_and_the_chart(fake_runs, tmp_path, capsys):
    doc, plot = tmp_path / "comparison.md", tmp_path / "plots" / "comparison.png"
    code = compare.main(["--netlist", "core_extracted.spice", "--doc", str(doc), "--plot", str(plot),
                         "--record", str(RECORD), "--reltol", "1e-6", "--jobs", "2"])
    assert code == 0
    text = doc.read_text()
    assert "reltol 1e-06" in flat(text) and "## Settled shift" in text and "## Residual without network" in text
    assert plot.read_bytes().startswith(b"\x89PNG")


def test_a_failed_run_keeps_its_row_and_fails_the_command(fake_runs, tmp_path, capsys):
    calls, fail = fake_runs
    fail.update({"separation", "no_ring_plane_paddle"})
    doc, plot = tmp_path / "comparison.md", tmp_path / "comparison.png"
    code = compare.main(["--netlist", "x.spice", "--doc", str(doc), "--plot", str(plot), "--record", str(RECORD)])
    assert code == 1
    text = doc.read_text()
    assert "| separation | no ring, counter 2000 um away | failed: fewer than two samples |" in text
    assert "| back plane | failed: transfer: ngspice failed |" in text
    errors = capsys.readouterr().err
    assert "separation, transient: fewer than two samples" in errors
    assert "back plane, paddle: transfer: ngspice failed" in errors


@pytest.mark.parametrize("content", [None, "{"])
def test_no_document_and_no_run_without_the_record(fake_runs, tmp_path, capsys, content):
    calls, _ = fake_runs
    path = tmp_path / "substrate_record.json"
    if content is not None:
        path.write_text(content)
    doc = tmp_path / "comparison.md"
    code = compare.main(["--netlist", "x.spice", "--doc", str(doc), "--plot", str(tmp_path / "p.png"),
                         "--record", str(path)])
    assert code == 1
    assert not doc.exists()
    assert calls["transient"] == [] and calls["ac"] == []
    assert "make substrate-record" in capsys.readouterr().err


@pytest.mark.parametrize("option", [["--jobs", "0"], ["--reltol", "0"], ["--reltol", "1"]])
def test_bad_options_are_refused(tmp_path, option):
    with pytest.raises(SystemExit):
        compare.main(["--netlist", "x", "--doc", str(tmp_path / "d.md"), "--plot", str(tmp_path / "p.png")] + option)


def test_every_configuration_reads_a_network_of_make_substrate():
    networks = {label for _, label, _, _ in compare.CONFIGURATIONS}
    assert networks <= set(bench.COMPARED.values())
    quiet = [clocked for name, _, clocked, _ in compare.CONFIGURATIONS if name == "quiet"]
    assert quiet == [False]


# chart

def test_the_chart_draws_three_times_the_residual_and_hatches_what_lies_below(monkeypatch, tmp_path):
    drawn = {}
    save = plots.save

    def keep(figure, path, source, stamp):
        (axis,) = figure.axes
        drawn["lines"] = [line.get_ydata() for line in axis.lines]
        drawn["hatches"] = [bar.get_hatch() for bar in axis.patches]
        drawn["legend"] = [text.get_text() for text in axis.get_legend().get_texts()]
        return save(figure, path, source, stamp)

    monkeypatch.setattr(plots, "save", keep)
    configurations = runs()
    configurations["quiet"]["transient"] = transient(1e-4, 1e-6)
    configurations["ring"]["transient"] = transient(1e-3, compare.RESOLUTION * 2e-5)
    configurations["no measure"]["transient"] = transient(1e-3, np.nextafter(compare.RESOLUTION * 2e-5, 0))
    configurations["separation"]["transient"] = {"error": "transient: ngspice failed"}
    path = tmp_path / "comparison.png"
    assert compare.chart(path, configurations, residuals(), "tt", "core_extracted.spice", 1e-5)
    assert path.read_bytes().startswith(b"\x89PNG")

    (line,) = drawn["lines"]
    assert list(line) == [pytest.approx(6e-5)] * 2
    names = [name for name, *_ in compare.CONFIGURATIONS if name != "separation"]
    hatched = [name for name, hatch in zip(names, drawn["hatches"]) if hatch]
    assert hatched == ["quiet", "no measure"]
    assert "3 x residual without network" in drawn["legend"] and "below resolution" in drawn["legend"]
