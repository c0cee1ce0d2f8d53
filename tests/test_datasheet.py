import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from wacbiasguard import datasheet
from wacbiasguard.datasheet import DatasheetError

CASES = Path(__file__).parent / "cases"
BUILD = CASES / "datasheet_build"
SPEC = BUILD / "signoff" / "wacbiasguard" / "spec"
MODEL = CASES / "datasheet_model"

LINE = {"name": "line_sensitivity", "figure": "line.line_pct_per_v", "max": 0.5, "unit": "%/V", "about": "line sensitivity"}
SUPPLY = {"name": "supply_current", "figure": "startup.idd_ua", "max": 120, "unit": "uA", "about": "supply current",
          "corners": ["tt"]}
AGREEMENT = {"name": "model_agreement", "figure": "model.agreement_pct", "max": 1, "unit": "%", "about": "model agreement"}
CORNERS = [{"name": "tt"}, {"name": "slow"}, {"name": "fast"}]


def copy_build(tmp_path):
    build = tmp_path / "build"
    shutil.copytree(BUILD, build)
    return build


# values.csv

def test_values_are_read_and_duplicates_dropped():
    values = datasheet.read_values(SPEC / "values.csv")
    assert values["line_sensitivity"] == [
        ("tt", 0.0220914, "%/V", "schematic"),
        ("slow", 0.014902, "%/V", "schematic"),
        ("fast", 0.0373753, "%/V", "schematic"),
    ]
    assert values["supply_current"] == [("tt", 45.8157, "uA", "schematic")]


@pytest.mark.parametrize(
    "text, message",
    [
        ("row,where,value,unit\nline_sensitivity,tt,0.02,%/V\n", "header"),
        ("row,where,value,unit,netlist\nline_sensitivity,tt,fast,%/V,schematic\n", "not a number"),
        ("row,where,value,unit,netlist\nline_sensitivity,tt,0.02,%/V\n", "fields"),
        ("row,where,value,unit,netlist\nline_sensitivity,tt,nan,%/V,schematic\n", "non-finite"),
        ("", "header"),
    ],
)
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv")


# report.json

def test_report_is_read():
    report = datasheet.read_report(BUILD / "signoff" / "wacbiasguard" / "report.json")
    assert report["version"] == "1.6c" and report["verdict"] == "OPEN"
    assert report["items"]["model_agreement"]["pending"].startswith("not signed off")
    assert report["date"].endswith("UTC")


def test_missing_report_names_the_run(tmp_path):
    with pytest.raises(DatasheetError, match="signoff run signoff/core.toml"):
        datasheet.read_report(tmp_path / "core" / "report.json")


@pytest.mark.parametrize(
    "text, message",
    [
        ("{not json", "not valid JSON"),
        (json.dumps({"name": "x", "verdict": "PASS"}), "not a signoff report"),
        (json.dumps({"name": "x", "verdict": "PASS", "version": "1", "figures": {}, "checks": {}}), "no spec check"),
        (json.dumps({"name": "x", "verdict": "PASS", "version": "1", "figures": {},
                     "checks": {"spec": {"items": [{"name": "a", "status": "maybe", "text": ""}]}}}), "garbled"),
    ],
)
def test_garbled_report_fails(tmp_path, text, message):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_report(path)


# picking the worst value

@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_max_row_is_the_largest_in_either_order(order):
    values = [("tt", 0.02, "", ""), ("fast", 0.04, "", ""), ("slow", 0.01, "", "")][::order]
    assert datasheet.worst(values, LINE) == ("fast", 0.04)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_min_row_is_the_smallest_in_either_order(order):
    row = {"name": "phase_margin", "min": 45}
    values = [("tt", 76.6, "", ""), ("slow", 84.3, "", ""), ("fast", 76.5, "", "")][::order]
    assert datasheet.worst(values, row) == ("fast", 76.5)


def test_worst_of_a_window_row_is_nearest_either_edge():
    row = {"name": "loop_op", "min": 7.5, "max": 12.5}
    assert datasheet.worst([("slow", 9.1, "", ""), ("fast", 12.0, "", "")], row) == ("fast", 12.0)
    assert datasheet.worst([("slow", 7.9, "", ""), ("fast", 12.0, "", "")], row) == ("slow", 7.9)


# rows, figures and units

def entries():
    report = datasheet.read_report(BUILD / "signoff" / "wacbiasguard" / "report.json")
    values = datasheet.read_values(SPEC / "values.csv")
    return datasheet.figure_rows([LINE, SUPPLY, AGREEMENT], values, report, SPEC)


def test_each_figure_sits_under_its_own_row_and_unit():
    table = datasheet.characteristics_table(entries(), CORNERS)
    lines = {line.split(" | ")[0].strip("| "): line for line in table.splitlines()[2:]}
    assert "| 0.03738 %/V | fast |" in lines["line sensitivity"]
    assert "at most 0.5 %/V" in lines["line sensitivity"]
    assert "| 45.82 uA | tt |" in lines["supply current"]
    assert "at most 120 uA" in lines["supply current"]
    assert "extracted core, other blocks schematic" in lines["line sensitivity"]


def test_swapped_rows_in_values_fail(tmp_path):
    build = copy_build(tmp_path)
    path = build / "signoff" / "wacbiasguard" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("supply_current", "swap").replace("line_sensitivity", "supply_current")
                    .replace("swap", "line_sensitivity"))
    report = datasheet.read_report(build / "signoff" / "wacbiasguard" / "report.json")
    with pytest.raises(DatasheetError, match="report.json"):
        datasheet.figure_rows([LINE, SUPPLY], datasheet.read_values(path), report, path.parent)


def test_pending_row_shows_its_figure_and_is_never_met():
    agreement = entries()[2]
    assert agreement["value"] == pytest.approx(0.4)
    assert agreement["status"] == "pending"
    table = datasheet.characteristics_table([agreement], CORNERS)
    assert "| 0.4 % |" in table and "pending (not signed off yet: stand-in)" in table
    assert "| met" not in table


def test_a_pass_outside_its_limit_fails(tmp_path):
    build = copy_build(tmp_path)
    report = datasheet.read_report(build / "signoff" / "wacbiasguard" / "report.json")
    values = datasheet.read_values(build / "signoff" / "wacbiasguard" / "spec" / "values.csv")
    tight = dict(SUPPLY, max=40)
    with pytest.raises(DatasheetError, match="outside"):
        datasheet.figure_rows([tight], values, report, SPEC)


def test_row_without_a_report_item_fails():
    report = datasheet.read_report(BUILD / "signoff" / "wacbiasguard" / "report.json")
    values = datasheet.read_values(SPEC / "values.csv")
    with pytest.raises(DatasheetError, match="no spec item"):
        datasheet.figure_rows([dict(LINE, name="tempco")], values, report, SPEC)


def test_conditions_and_places():
    row = {"name": "r", "max": 5, "at": {"temp": [-40, 27, 125], "vdd": [2.7, 3.3, 3.6]}}
    assert datasheet.conditions(row, CORNERS) == "tt, slow, fast; -40, 27, 125 C; 2.7, 3.3, 3.6 V"
    assert datasheet.conditions({"name": "m", "max": 1, "samples": 30, "statistic": "sigma"}, CORNERS) == (
        "tt; 30 mismatch seeds, sigma")
    assert datasheet.place("slow temp=-40 vdd=2.7") == "slow, -40 C, 2.7 V"
    assert datasheet.place("fast temp=125 vdd=2.7 sample 2") == "fast, 125 C, 2.7 V, sample 2"
    assert datasheet.place("tt, sigma of 30 samples") == "tt, sigma of 30 samples"


# the model's files

def test_curves_are_taken_by_name_whatever_the_order(tmp_path):
    shutil.copytree(MODEL / "tt", tmp_path / "tt")
    (tmp_path / "tt" / "curves.csv").write_text("model_ua,error_pct,temp_c,transistors_ua\n9.9,0.1,-40,10.0\n9.8,0.2,125,10.1\n")
    curves = datasheet.read_model(tmp_path / "tt")["curves"]
    assert list(curves["temp_c"]) == [-40, 125]
    assert list(curves["transistors_ua"]) == [10.0, 10.1] and list(curves["model_ua"]) == [9.9, 9.8]


def test_model_stand_in_is_read():
    model = datasheet.read_model(MODEL / "tt")
    assert model["white"] == 0.5 and model["corner_hz"] == 2000.0
    assert list(model["curves"]["temp_c"]) == [-40, 27, 125]
    assert "mean of the eight outputs" in model["what"]


@pytest.mark.parametrize("name", ["parameters.json", "curves.csv", "noise.csv"])
def test_missing_model_file_asks_for_make_model(tmp_path, name):
    shutil.copytree(MODEL / "tt", tmp_path / "tt")
    (tmp_path / "tt" / name).unlink()
    with pytest.raises(DatasheetError, match="make model"):
        datasheet.read_model(tmp_path / "tt")


@pytest.mark.parametrize(
    "name, text, message",
    [
        ("curves.csv", "temp_c,model_ua\n-40,1\n27,1\n", "header"),
        ("curves.csv", "temp_c,transistors_ua,model_ua\n-40,1,1\n27,1\n", "differ in length"),
        ("curves.csv", "temp_c,transistors_ua,model_ua\n-40,1,x\n27,1,1\n", "not numbers"),
        ("noise.csv", "freq_hz,noise_a_rthz\n100,1e-12\n10,1e-12\n", "rise"),
        ("parameters.json", json.dumps({"noise_white_pa_rthz": 0.5}), "noise_corner_hz"),
        ("parameters.json", json.dumps({"noise_white_pa_rthz": "low", "noise_corner_hz": 1e3}), "not a number"),
    ],
)
def test_garbled_model_file_fails(tmp_path, name, text, message):
    shutil.copytree(MODEL / "tt", tmp_path / "tt")
    (tmp_path / "tt" / name).write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_model(tmp_path / "tt")


def test_generator_stops_at_a_missing_model_before_any_run(tmp_path):
    build = copy_build(tmp_path)
    with pytest.raises(DatasheetError, match="make model"):
        datasheet.generate(build, tmp_path / "doc", build / "model", tmp_path / "work")
    assert not (tmp_path / "work").exists() and not (tmp_path / "doc").exists()
    with pytest.raises(DatasheetError, match="spec/model/tt lacks"):
        datasheet.generate(build, tmp_path / "doc", None, tmp_path / "work")


# logs of the runs

def test_startup_peaks_are_read_per_corner_and_temperature():
    peaks = datasheet.startup_peaks(SPEC)
    assert peaks == [("tt", 27.0, 26.5101, 302.553), ("slow", -40.0, 35.8, 401.2)]


def test_startup_log_without_a_peak_fails(tmp_path):
    build = copy_build(tmp_path)
    spec = build / "signoff" / "wacbiasguard" / "spec"
    (spec / "startup" / "tt" / "run.log").write_text("out_peak_ua = 26.5\n")
    with pytest.raises(DatasheetError, match="idd_peak_ua"):
        datasheet.startup_peaks(spec)


def supply_log(points, current=lambda supply: 10e-6):
    lines = []
    for step in range(points):
        supply = 2.7 + 0.1 * step
        lines.append(f"op{step + 1}.supply = {supply:.10e}")
        lines += [f"op{step + 1}.current{index} = {current(supply) * (1 + index * 1e-4):.10e}" for index in range(1, 9)]
    return "\n".join(lines)


def test_supply_sweep_and_line_sensitivity_have_known_answers():
    # 1% over 0.9 V on every output, so about 1.1 %/V
    supply, currents = datasheet.supply_sweep(supply_log(10, lambda v: 10e-6 * (1 + 0.01 * (v - 2.7) / 0.9)))
    assert supply[0] == pytest.approx(2.7) and supply[-1] == pytest.approx(3.6)
    assert currents.shape == (10, 8) and currents[0, 0] == pytest.approx(10.001)
    assert datasheet.line_pct_per_v(supply, currents) == pytest.approx(1.0 / 1.005 / 0.9, rel=1e-3)


def test_falling_current_gives_the_same_positive_line_figure():
    supply, currents = datasheet.supply_sweep(supply_log(10, lambda v: 10e-6 * (1 - 0.01 * (v - 2.7) / 0.9)))
    assert datasheet.line_pct_per_v(supply, currents) == pytest.approx(1.0 / 0.995 / 0.9, rel=1e-3)


@pytest.mark.parametrize(
    "log, message",
    [
        (supply_log(9), "9 of 10"),
        (supply_log(10).replace("op3.current5", "op3.current5x"), "complete"),
        (supply_log(10).replace("op2.supply", "op2.current1"), "out of order"),
    ],
)
def test_short_or_garbled_supply_sweep_fails(log, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.supply_sweep(log)


# pins

def test_pins_follow_the_top_level():
    names = datasheet.ports(datasheet.ROOT / "cells" / "wacbiasguard.spice")
    assert names[:3] == ["avdd", "avss", "ring"] and names[-1] == "out8"
    table = datasheet.pin_table(names)
    assert "| trim0 | input |" in table and "| out8 | output |" in table


def test_a_pin_missing_from_the_list_fails():
    with pytest.raises(DatasheetError, match="pin list"):
        datasheet.pin_table(["avdd", "avss", "ring"])


def test_number_format():
    assert datasheet.number(17954.0) == "17954"
    assert datasheet.number(0.9229) == "0.9229"
    assert datasheet.number(3.57059e-05) == "3.57e-05"
    assert datasheet.number(0) == "0"
    assert np.isclose(float(datasheet.number(76.544)), 76.54)


# substrate data

def write_wrdata(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(rows) + "\n")


def substrate_case(folder, bump_output=3, bump_pct=1.0):
    from wacbiasguard.substrate_bench import QUIET

    time = np.linspace(0, QUIET + 0.2e-6, 3201)
    for label in ("ring_floating", "no_ring_floating"):
        currents = []
        for index in range(1, 9):
            current = np.full_like(time, 10e-6)
            if index == bump_output:
                current[(time > QUIET + 10e-9) & (time < QUIET + 30e-9)] *= 1 + bump_pct / 100
            currents.append(current)
        write_wrdata(folder / label / "transient.data", ["time"] + datasheet.CURRENTS, [time] + currents)
        write_wrdata(folder / label / "operating.data", ["code"] + datasheet.CURRENTS, [np.array([18.0])] + [np.array([10e-6])] * 8)
        frequency = np.logspace(3, 10, 8)
        transfer = [np.full_like(frequency, 2e-7)] * 8
        write_wrdata(folder / label / "transfer.data", ["frequency"] + [f"mag({name})" for name in datasheet.CURRENTS],
                     [frequency] + transfer)


def test_substrate_curves_pick_the_deviating_output(tmp_path):
    substrate_case(tmp_path, bump_output=3, bump_pct=1.0)
    transient, transfer = datasheet.substrate_curves(tmp_path)
    (label, (time, deviation)), _ = transient.items()
    assert label == "with ring, out3"
    assert deviation.max() == pytest.approx(1.0, rel=1e-6) and deviation.min() == pytest.approx(0.0, abs=1e-9)
    frequency, pct_per_v = transfer["with ring, out1"]
    assert pct_per_v[0] == pytest.approx(2.0)


def test_substrate_without_transfer_fails(tmp_path):
    substrate_case(tmp_path)
    (tmp_path / "no_ring_floating" / "transfer.data").unlink()
    with pytest.raises(DatasheetError, match="transfer.data"):
        datasheet.substrate_curves(tmp_path)


@pytest.mark.parametrize(
    "text, label",
    [
        ("* The cells of bench loop\n* core, extracted by the project\n* core\n* startup\n.subckt core\n",
         "extracted core, other blocks schematic"),
        ("* The cells of bench tempco\n* core\n* startup\n.subckt core\n", "schematic"),
        ("* The cells of bench counter_bench\n", "no netlist of the IP"),
    ],
)
def test_netlist_is_read_from_the_run_header(tmp_path, text, label):
    (tmp_path / "bench" / "tt").mkdir(parents=True)
    (tmp_path / "bench" / "tt" / "cells.spice").write_text(text)
    assert datasheet.netlist_of(tmp_path, "bench") == label


def test_netlist_of_a_run_without_header_fails(tmp_path):
    (tmp_path / "bench" / "tt").mkdir(parents=True)
    (tmp_path / "bench" / "tt" / "cells.spice").write_text(".subckt core a b\n")
    with pytest.raises(DatasheetError, match="header"):
        datasheet.netlist_of(tmp_path, "bench")
    with pytest.raises(DatasheetError, match="no run"):
        datasheet.netlist_of(tmp_path, "other")


def test_substrate_sentences_follow_the_figures():
    common = {"transfer_pct_per_v": 3, "transfer_no_ring_pct_per_v": 8, "residual_pct": 0.001}
    figures = {"tt": dict(common, peak_dev_pct=0.02, peak_dev_no_ring_pct=0.01, ring_benefit=2.7, period_benefit=3.1),
               "slow": dict(common, peak_dev_pct=0.0025, peak_dev_no_ring_pct=0.02, ring_benefit=2.5, period_benefit=2.2)}
    text = datasheet.substrate_sentences(figures)
    assert "2.20 to 3.10 times" in text and "2.50 to 2.70 times" in text
    assert "At slow a transient peak lies within 3 times the residual" in text
    both = {name: dict(values, peak_dev_pct=0.001) for name, values in figures.items()}
    assert "At tt and slow a transient peak" in datasheet.substrate_sentences(both)
    resolved = {name: dict(values, residual_pct=1e-4) for name, values in figures.items()}
    assert "below resolution" not in datasheet.substrate_sentences(resolved)

def test_ring_return_sentence_follows_the_bench():
    text = datasheet.ring_return_sentence("four_wires")
    assert "4 bond wires" in text and "about 0.48 nH" in text and "0.87 nH" in text
    assert "2 bond wires" in datasheet.ring_return_sentence("two_wires")
    with pytest.raises(DatasheetError, match="not a set of bond wires"):
        datasheet.ring_return_sentence("down_bond")
