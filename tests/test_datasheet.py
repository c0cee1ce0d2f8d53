import json
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from wacbiasguard import datasheet, readme
from wacbiasguard.datasheet import DatasheetError
from wacbiasguard.readme import ReadmeError

CASES = Path(__file__).parent / "cases"
BUILD = CASES / "datasheet_build"
SPEC = BUILD / "signoff" / "wacbiasguard" / "spec"
MODEL = CASES / "datasheet_model"
RECORD = BUILD / "substrate_record.json"

LINE = {"name": "line_sensitivity", "figure": "line.line_pct_per_v", "max": 0.5, "unit": "%/V", "about": "line sensitivity"}
SUPPLY = {"name": "supply_current", "figure": "startup.idd_ua", "max": 120, "unit": "uA", "about": "supply current",
          "corners": ["tt"]}
AGREEMENT = {"name": "model_agreement", "figure": "model.agreement_pct", "max": 1, "unit": "%", "about": "model agreement"}
MISMATCH = {"name": "mismatch", "figure": "mismatch.out_dev_pct", "max": 0.7, "unit": "%", "samples": 30,
            "statistic": "sigma"}
CORNERS = [{"name": "tt"}, {"name": "slow"}, {"name": "fast"}]
README = datasheet.ROOT / "README.md"
DATASHEET = datasheet.ROOT / "doc" / "datasheet.md"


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


def vce_entry(name, bench, value, where, status="met", pending=""):
    row = {"name": name, "figure": f"{bench}.vce_max_v", "max": 1.0, "unit": "V", "about": name}
    return {"row": row, "value": value, "where": where, "netlist": "extracted core, other blocks schematic",
            "status": status, "pending": pending}


def vce_entries(operating, transients, statuses=("met",) * 4):
    benches = ["tempco", "startup", "startup_held", "startup_slow"]
    names = [datasheet.VCE_ROW, *datasheet.VCE_TRANSIENT_ROWS]
    places = ["slow", "slow temp=-40", "fast temp=-40", "tt temp=125"]
    values = [operating, *transients]
    return [LINE_ENTRY] + [vce_entry(name, bench, value, where, status)
                           for name, bench, value, where, status in zip(names, benches, values, places, statuses)]


LINE_ENTRY = {"row": LINE, "value": 0.03, "where": "fast", "netlist": "schematic", "status": "met", "pending": ""}


@pytest.mark.parametrize("transients, value, where", [
    ((0.82, 0.81, 0.6), 0.82, "slow temp=-40 (startup bench)"),
    ((0.6, 0.81, 0.82), 0.82, "tt temp=125 (startup_slow bench)"),
    ((0.3, 0.4, 0.5), 0.77, "slow (tempco bench)"),
])
def test_npn_vce_takes_the_largest_of_the_operating_point_and_the_start_up(transients, value, where):
    entries = datasheet.with_transients(vce_entries(0.77, transients))
    combined = datasheet.entry_of(entries, datasheet.VCE_ROW)
    assert combined["value"] == pytest.approx(value) and combined["where"] == where
    assert combined["status"] == "met" and combined["row"]["about"] == datasheet.VCE_ABOUT
    assert entries[0] is LINE_ENTRY and len(entries) == 5
    assert datasheet.entry_of(entries, "startup_vce")["value"] == pytest.approx(transients[0])
    table = datasheet.characteristics_table([combined], CORNERS)
    assert f"| {datasheet.number(value)} V | {datasheet.place(where)} |" in table
    text = readme.covers_text(entries)
    assert "npn_vce figure is the largest of the tempco bench's" in text
    assert "startup_vce, startup_held_vce and startup_slow_vce" in text


@pytest.mark.parametrize("statuses, expected", [
    (("met", "met", "not met", "met"), "not met"),
    (("met", "pending", "met", "met"), "pending"),
    (("not met", "met", "met", "not run"), "not run"),
])
def test_npn_vce_takes_the_worst_status(statuses, expected):
    entries = vce_entries(0.77, (0.82, 1.2, 0.6), statuses)
    entries[2]["pending"] = "listed" if statuses[1] == "pending" else ""
    combined = datasheet.entry_of(datasheet.with_transients(entries), datasheet.VCE_ROW)
    assert combined["status"] == expected and combined["value"] == pytest.approx(1.2)
    assert combined["pending"] == ("listed" if expected == "pending" else "")


def test_npn_vce_without_a_start_up_row_fails():
    entries = [entry for entry in vce_entries(0.77, (0.8, 0.8, 0.8)) if entry["row"]["name"] != "startup_held_vce"]
    with pytest.raises(DatasheetError, match="startup_held_vce"):
        datasheet.with_transients(entries)


def test_rows_without_npn_vce_pass_unchanged():
    assert datasheet.with_transients([LINE_ENTRY]) == [LINE_ENTRY]
    assert readme.covers_text([LINE_ENTRY]) == ""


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
    shutil.copyfile(README, tmp_path / "README.md")
    with pytest.raises(DatasheetError, match="make model"):
        datasheet.generate(build, tmp_path / "doc", build / "model", tmp_path / "work", tmp_path / "README.md")
    assert not (tmp_path / "work").exists() and not (tmp_path / "doc").exists()
    with pytest.raises(DatasheetError, match="spec/model/tt lacks"):
        datasheet.generate(build, tmp_path / "doc", None, tmp_path / "work", tmp_path / "README.md")
    assert (tmp_path / "README.md").read_text() == README.read_text()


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


# substrate figures, record and text


def substrate_fixture():
    return datasheet.substrate_figures(SPEC)


def edit_log(build, corner, change):
    log = build / "signoff" / "wacbiasguard" / "spec" / "substrate" / corner / "command.log"
    log.write_text(change(log.read_text()))
    return build / "signoff" / "wacbiasguard" / "spec"


def test_substrate_figures_are_read_per_corner():
    figures, rising = substrate_fixture()
    assert list(figures) == ["tt", "slow", "fast"]
    tt = figures["tt"]
    assert (tt["period_mean_pct"], tt["period_mean_no_ring_pct"]) == (0.000141, 0.000382)
    assert (tt["ring_benefit"], tt["ring_benefit_ghz"], tt["ring_benefit_of_maxima"]) == (2.31, 12.6, 2.91254)
    assert (tt["ring_benefit_tied"], tt["ring_benefit_tied_ghz"], tt["ring_benefit_tied_of_maxima"]) == (1.12, 22.4, 1.4434)
    assert (tt["transfer_tied_pct_per_v"], tt["transfer_no_ring_tied_pct_per_v"]) == (1.06, 1.53)
    assert (tt["band_tied_ghz"], tt["resolved_from_no_ring_tied_mhz"]) == (30, 2.24)
    assert (tt["ring_benefit_one_wire"], tt["ring_benefit_tied_one_wire"]) == (0.74, 0.61)
    assert figures["fast"]["ring_benefit_tied_four_wires"] == 0.83
    # the tied transients ran at tt alone
    assert tt["period_benefit_tied"] == 1.81579 and tt["period_mean_no_ring_tied_pct"] == 6.9e-05
    assert "period_benefit_tied" not in figures["slow"] and "peak_dev_tied_pct" not in figures["fast"]
    assert rising == [("fast", "_tied", 30.0)]


def test_tied_transients_are_read_wherever_they_ran(tmp_path):
    tied = "".join(f"{name} = {value}\n" for name, value in (
        ("peak_dev_tied_pct", 0.0012), ("period_mean_tied_pct", 3e-05), ("peak_dev_no_ring_tied_pct", 0.0016),
        ("period_mean_no_ring_tied_pct", 7.5e-05), ("period_benefit_tied", 2.5)))
    spec = edit_log(copy_build(tmp_path), "slow", lambda text: text + tied)
    figures, _ = datasheet.substrate_figures(spec)
    assert figures["slow"]["period_benefit_tied"] == 2.5 and "period_benefit_tied" not in figures["fast"]
    text = datasheet.tied_period_sentence(figures)
    assert text.startswith("The tied transients run at tt and slow only, where")
    assert "3.00e-05% with the ring and 7.50e-05% without at slow" in text and "1.82 to 2.50 times" in text
    edit_log(tmp_path / "build", "fast", lambda text: text + tied)
    figures, _ = datasheet.substrate_figures(spec)
    assert datasheet.tied_period_sentence(figures).startswith("The tied transients run at every corner, where")


@pytest.mark.parametrize(
    "corner, change, message",
    [
        ("slow", lambda text: re.sub(r"^ring_benefit_tied_ghz = .*\n", "", text, flags=re.M), "ring_benefit_tied_ghz"),
        ("fast", lambda text: re.sub(r"^ring_benefit_four_wires = .*\n", "", text, flags=re.M), "ring_benefit_four_wires"),
        ("tt", lambda text: text.replace("band_no_ring_tied_ghz = 30", "band_no_ring_tied_ghz = nan"),
         "band_no_ring_tied_ghz"),
        ("tt", lambda text: text.replace("ring_benefit_of_maxima = 2.91254", "ring_benefit_of_maxima = high"),
         "ring_benefit_of_maxima"),
        # half of the tied transients is a garbled log, not a corner without them
        ("tt", lambda text: re.sub(r"^period_benefit_tied = .*\n", "", text, flags=re.M), "period_benefit_tied"),
        ("tt", lambda text: re.sub(r"^\w+_tied_pct = .*\n|^period_benefit_tied = .*\n", "", text, flags=re.M),
         "no corner .* holds the tied transients"),
        ("slow", lambda text: re.sub(r"^ring return: .*\n", "", text, flags=re.M), "does not name its ring return"),
        ("fast", lambda text: text.replace("ring return: a down-bond of 0.5 nH from one ring pad to the package paddle",
                                           "ring return: four 1 mm bond wires and pads at 100 um pitch"),
         "returned the ring through four"),
        ("tt", lambda text: text.replace("ring_benefit_tied_down_bond = 1.12", "ring_benefit_tied_down_bond = 1.45"),
         "ring_benefit_tied_down_bond is 1.45 but ring_benefit_tied is 1.12"),
    ],
)
def test_missing_or_garbled_substrate_log_fails(tmp_path, corner, change, message):
    spec = edit_log(copy_build(tmp_path), corner, change)
    with pytest.raises(DatasheetError, match=message):
        datasheet.substrate_figures(spec)


def test_record_is_read():
    record = datasheet.read_record(RECORD)
    assert record["written"] == "2026-12-25 19:40 UTC" and record["generated_by"].startswith("make substrate-record")
    assert record["runs"]["ring"]["settled_pct"] == -1.7e-05 and record["runs"]["no ring"]["settled_pct"] == -5.2e-05
    assert record["runs"]["no network"]["lobe_output"] == 4


def garble(record, run, key, value):
    record = json.loads(json.dumps(record))
    if value is None:
        del record["runs"][run][key]
    else:
        record["runs"][run][key] = value
    return json.dumps(record)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda record: "{not json", "not valid JSON"),
        (lambda record: json.dumps([record]), "not a JSON object"),
        (lambda record: json.dumps({key: value for key, value in record.items() if key != "written"}), "written"),
        (lambda record: json.dumps(dict(record, runs={name: values for name, values in record["runs"].items()
                                                      if name != "no network"})), "runs"),
        (lambda record: garble(record, "ring", "settled_pct", "small"), "'small' for settled_pct"),
        (lambda record: garble(record, "no ring", "lobe_pct", None), "None for lobe_pct"),
        (lambda record: garble(record, "ring", "lobe_pct", True), "True for lobe_pct"),
        (lambda record: garble(record, "no network", "settled_periods", 300), "300 of 256 periods"),
        (lambda record: garble(record, "ring", "settled_output", 9), "output 9"),
        (lambda record: json.dumps(dict(record, window_us="long")), "window_us"),
    ],
)
def test_garbled_record_asks_for_make_substrate_record(tmp_path, change, message):
    path = tmp_path / "substrate_record.json"
    path.write_text(change(json.loads(RECORD.read_text())))
    with pytest.raises(DatasheetError, match=message) as caught:
        datasheet.read_record(path)
    assert "make substrate-record" in str(caught.value)


def test_missing_record_asks_for_make_substrate_record(tmp_path):
    with pytest.raises(DatasheetError, match="missing: run make substrate-record"):
        datasheet.read_record(tmp_path / "substrate_record.json")


def test_generator_stops_at_a_missing_record_before_any_run(tmp_path):
    build = copy_build(tmp_path)
    shutil.copyfile(README, tmp_path / "README.md")
    with pytest.raises(DatasheetError, match="make substrate-record"):
        datasheet.generate(build, tmp_path / "doc", MODEL, tmp_path / "work", tmp_path / "README.md",
                           tmp_path / "substrate_record.json")
    assert not (tmp_path / "work").exists() and not (tmp_path / "doc").exists()
    assert (tmp_path / "README.md").read_text() == README.read_text()


def test_record_text_sets_the_settled_shift_beside_the_lobe():
    record = datasheet.read_record(RECORD)
    text = datasheet.record_text(record)
    assert "| ring | 1.38e-04 % (out1) | -1.70e-05 % (out3) | 4.10e-06 % |" in text
    assert "| no ring | 3.71e-04 % (out1) | -5.20e-05 % (out3) | 9.80e-06 % |" in text
    assert "| no network | 1.20e-05 % (out4) | 2.10e-06 % (out6), the resolution |" in text
    assert "made by make substrate-record (python -m wacbiasguard.substrate_record) and written 2026-12-25 19:40 UTC" in text
    assert "periods 0 to 13" in text and "periods 14 to 255" in text and "256 clock periods" in text
    assert "the settled shift is 3.06 times that with it" in text
    sentence = datasheet.record_sentence(record)
    assert "-1.70e-05% with the ring and -5.20e-05% without" in sentence and "written 2026-12-25 19:40 UTC" in sentence


def test_record_text_marks_a_settled_shift_below_resolution():
    record = datasheet.read_record(RECORD)
    # the ring's 1.7e-5 under three times 6e-6, the no-ring 5.2e-5 above it
    record["runs"]["no network"]["settled_pct"] = -6e-06
    text = datasheet.record_text(record)
    assert "| ring | 1.38e-04 % (out1) | -1.70e-05 % (out3), below resolution |" in text
    assert "| no ring | 3.71e-04 % (out1) | -5.20e-05 % (out3) |" in text
    assert "times that with it" not in text
    assert "-1.70e-05% (below resolution) with the ring and -5.20e-05% without" in datasheet.record_sentence(record)


def test_period_sentence_and_tables_follow_the_figures():
    figures, _ = substrate_fixture()
    text = datasheet.period_sentence(figures)
    assert "1.41e-04% with the ring and 3.82e-04% without it at tt" in text and "2.62 to 2.97 times" in text
    low = dict(figures, tt=dict(figures["tt"], residual_period_pct=5e-05))
    assert "1.41e-04% (below resolution) with the ring" in datasheet.period_sentence(low)
    assert ("| tt | 1.41e-04 % | 3.82e-04 % | 2.70e-03 % | 5.70e-03 % | 1.40e-05 %, 1.20e-03 % |"
            in datasheet.transient_table(figures))
    assert ("| tt | 3.43 %/V at 5 MHz | 9.99 %/V at 5 MHz | 1.06 %/V at 28.2 GHz | 1.53 %/V at 28.2 GHz |"
            in datasheet.transfer_table(figures))
    benefits = datasheet.benefit_table(figures)
    assert "| tt | 2.31 at 12.6 GHz | 2.91 | 1.12 at 22.4 GHz | 1.44 | 2.71 | 1.82 |" in benefits
    assert "| slow | 2.44 at 11.2 GHz | 2.93 | 1.16 at 22.4 GHz | 1.45 | 2.97 | not run |" in benefits
    band = datasheet.band_sentence(figures)
    assert "from 891 kHz to 2.82 MHz up" in band and "the band ends at 30 GHz" in band and "within 1%" in band


@pytest.mark.parametrize("order", [1, -1])
def test_benefit_sentence_takes_the_worst_corner_in_either_order(order):
    def corner(benefit, ghz, maxima, tied, tied_ghz, tied_maxima):
        return {"ring_benefit": benefit, "ring_benefit_ghz": ghz, "ring_benefit_of_maxima": maxima,
                "ring_benefit_tied": tied, "ring_benefit_tied_ghz": tied_ghz, "ring_benefit_tied_of_maxima": tied_maxima}

    figures = dict(list({"tt": corner(2.4, 12.6, 2.9, 1.1, 0.05, 1.5),
                         "fast": corner(1.9, 8.9, 3.1, 1.3, 22.4, 1.4)}.items())[::order])
    floating = datasheet.benefit_sentence(figures)
    assert floating.startswith("With the bulk floating, the transfer without the ring is at least 1.90 times")
    assert "worst point lying at 8.9 GHz at fast" in floating and "ratio of the two maxima is 2.90 to 3.10" in floating
    tied = datasheet.benefit_sentence(figures, "_tied")
    assert "at least 1.10 times" in tied and "worst point lying at 50 MHz at tt" in tied
    assert "ratio of the two maxima is 1.40 to 1.50" in tied


def test_rising_maxima_are_named():
    assert datasheet.rising_sentence([]) == ""
    assert datasheet.rising_sentence([("fast", "_tied", 30.0)]) == (
        "The maximum of the transfer with the ring and the bulk tied at fast (30 GHz) lies on the last resolved "
        "point of the band and may still be rising.")
    assert "The maxima of the transfer without the ring and the bulk floating at tt (31.4 GHz) and" in (
        datasheet.rising_sentence([("tt", "_no_ring", 31.4), ("slow", "_tied", 30.0)]))


def test_package_follows_the_bench():
    assert datasheet.pad_model() == (0.2, 5.0)
    with pytest.raises(DatasheetError, match="not to the bulk"):
        datasheet.pad_model(".subckt pad board chip bulk\nCpad chip pad_loss 0.2p\nRpad pad_loss 0 5\n.ends pad\n")
    with pytest.raises(DatasheetError, match="no longer a capacitance"):
        datasheet.pad_model(".subckt pad board chip bulk\nCpad chip 0 0.2p\n.ends pad\n")
    text = datasheet.package_text()
    assert "0.2 pF with 5 Ohm in series" in text and "die's bulk" in text
    assert "decoupling capacitor of 10 pF with 1 Ohm in series must be placed between avdd and avss" in text


def test_substrate_section_leads_with_the_period_mean():
    figures, rising = substrate_fixture()
    text = datasheet.substrate_section({"substrate": figures, "rising": rising, "record": datasheet.read_record(RECORD)})
    order = ["clock-period mean of an output's deviation", "section Substrate bench), the decoupling",
             "| Corner | Period mean, ring |", "10 pF with 1 Ohm", "| Run | Lobe | Settled shift |",
             "| Corner | Floating, ring |", "| Corner | Floating, worst in band |", "plots/substrate.png",
             "Integration requirement: the ring must return", "| Ring return |"]
    places = [text.index(part) for part in order]
    assert places == sorted(places)
    assert "may still be rising" in text and "at least 2.18 times" in text and "at least 1.08 times" in text


def test_ring_return_sentence_follows_the_bench():
    text = datasheet.ring_return_sentence("down_bond")
    assert text == ("Integration requirement: the ring must return to board ground through a down-bond of 0.5 nH "
                    "from one ring pad to the package paddle, as the substrate bench models it.")
    assert "(about 0.48 nH together with their mutual inductance)" in datasheet.ring_return_sentence("four_wires")
    assert "one 1 mm bond wire and pad (about 0.87 nH)," in datasheet.ring_return_sentence("one_wire")
    with pytest.raises(DatasheetError, match="no ring return nokit_wire"):
        datasheet.ring_return_sentence("nokit_wire")


def benefits(**returns):
    """One corner's worst in-band benefits, each return given as (floating, tied)."""
    values = {}
    for path, (floating, tied) in returns.items():
        values[f"ring_benefit_{path}"] = floating
        values[f"ring_benefit_tied_{path}"] = tied
    return values


@pytest.mark.parametrize("order", [1, -1])
def test_cheapest_return_within_the_margin(order):
    near = benefits(down_bond=(2.3, 1.0), one_wire=(0.7, 0.6), two_wires=(0.8, 0.7), four_wires=(2.5, 1.1))
    # 2.3 against 2.5 and 1.0 against 1.1 are within 10%
    assert datasheet.cheapest_return({"tt": near}) == "down_bond"
    # the tied boundary alone can rule a return out: 0.98 is 11% under 1.1
    far = dict(near, ring_benefit_tied_down_bond=0.98)
    corners = list({"tt": near, "fast": far}.items())[::order]
    assert datasheet.cheapest_return(dict(corners)) == "four_wires"
    # one wire within 10% everywhere comes before two and four
    close = benefits(down_bond=(1.0, 0.5), one_wire=(2.4, 1.05), two_wires=(2.45, 1.08), four_wires=(2.5, 1.1))
    assert datasheet.cheapest_return({"tt": close}) == "one_wire"
    # no return near the best at every corner
    other = benefits(down_bond=(1.0, 0.5), one_wire=(0.5, 0.4), two_wires=(0.6, 0.5), four_wires=(0.7, 0.6))
    best = benefits(down_bond=(0.2, 0.2), one_wire=(0.3, 0.3), two_wires=(0.4, 0.4), four_wires=(0.8, 0.7))
    assert datasheet.cheapest_return(dict(list({"tt": other, "slow": best}.items())[::order])) is None


def test_return_choice_and_table_follow_the_figures():
    figures, _ = substrate_fixture()
    text = datasheet.return_choice_sentences(figures)
    assert "within 10% of the best return's" in text and "keep that choice at every corner" in text
    assert "benefit of 1 bond wire, 2 bond wires and 4 bond wires below 1" in text
    table = datasheet.return_table(figures)
    assert "| one 1 mm bond wire and pad | 0.74 | 0.61 | 0.77 | 0.63 | 0.71 | 0.58 |" in table
    assert "| a down-bond of 0.5 nH from one ring pad to the package paddle (in use) | 2.31 | 1.12 |" in table
    assert table.splitlines()[0] == ("| Ring return | tt, floating | tt, tied | slow, floating | slow, tied "
                                     "| fast, floating | fast, tied |")
    # four wires now best by far on both boundaries: the choice must be made again
    changed = {name: dict(values, ring_benefit_four_wires=3.0, ring_benefit_tied_four_wires=1.5)
               for name, values in figures.items()}
    assert "that is four 1 mm bond wires and pads at 100 um pitch, so the choice must be made again" in (
        datasheet.return_choice_sentences(changed))
    floating_only = {name: dict(values, ring_benefit_four_wires=3.0) for name, values in figures.items()}
    assert "no return stays that close to the best at every corner" in datasheet.return_choice_sentences(floating_only)
    above = {name: dict(values, ring_benefit_tied_one_wire=1.01, ring_benefit_one_wire=1.2)
             for name, values in figures.items()}
    assert "benefit of 2 bond wires and 4 bond wires below 1" in datasheet.return_choice_sentences(above)


def test_frequency_and_span_format():
    assert datasheet.frequency(0.005) == "5 MHz" and datasheet.frequency(12.6) == "12.6 GHz"
    assert datasheet.span([30, 30], "GHz") == "30 GHz" and datasheet.span([2.82, 0.891], "MHz") == "0.891 to 2.82 MHz"
    assert datasheet.ratios([2.9125, 2.8864]) == "2.89 to 2.91" and datasheet.ratios([1.5]) == "1.50"


# README.md's blocks

def readme_inputs(tmp_path):
    """The fixture with what README.md adds to the datasheet: the mismatch row, trim codes, a fault, the model's sigma."""
    build = copy_build(tmp_path)
    spec = build / "signoff" / "wacbiasguard" / "spec"
    with (spec / "values.csv").open("a") as file:
        file.write('mismatch,"tt, sigma of 30 samples",0.3321,%,schematic\n'
                   "trim_reach_low,tt,18,,schematic\ntrim_reach_low,slow,26,,schematic\n")
    path = build / "signoff" / "wacbiasguard" / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["items"].append({"name": "mismatch", "status": "pass", "text": "0.3321 % (at most 0.7) at tt"})
    report["checks"]["faults"] = {"status": "pass", "items": [
        {"name": "q2_dropped", "status": "pass", "text": "caught by spec:model_agreement: 3.5912 % (at most 1) at slow"}]}
    path.write_text(json.dumps(report))
    model = tmp_path / "model"
    shutil.copytree(MODEL, model)
    parameters = json.loads((model / "tt" / "parameters.json").read_text())
    parameters["figures"] = {"model_out_to_out_sigma_pct": 0.42}
    (model / "tt" / "parameters.json").write_text(json.dumps(parameters))
    return datasheet.read_inputs(build, model, [LINE, AGREEMENT, MISMATCH], [SUPPLY], build / "substrate_record.json")


def block_texts(text):
    """Each marked block's body, read without the generator's checks."""
    pattern = r"^<!-- ([a-z-]+): written by make datasheet.*?-->\n(.*?)^<!-- end of \1\b.*?-->$"
    return {name: body for name, body in re.findall(pattern, text, re.M | re.S)}


def tables(text):
    """The rows of every Markdown table in a text, as {column: cell}."""
    found, header = [], None
    for line in text.split("\n"):
        if not line.startswith("|"):
            header = None
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if header is None:
            header = cells
            found.append([])
        elif set("".join(cells)) - set("-"):
            found[-1].append(dict(zip(header, cells)))
    return found


RUN = r"`signoff run signoff/(\w+)\.toml` \(signoff (\S+), report\.json of ([^,]+), verdict (\w+)\)"


def readme_against_datasheet(readme_text, datasheet_text):
    """Where a README's generated figures differ from the datasheet's, or name another run."""
    rows = datasheet.read_limits(datasheet.ROOT / "signoff" / "wacbiasguard.limits.toml")[0]
    rows += datasheet.read_limits(datasheet.ROOT / "signoff" / "wacbiasguard.toml")[0]
    about = {row["name"]: row.get("about", row["name"]) for row in rows}
    about[datasheet.VCE_ROW] = datasheet.VCE_ABOUT
    sheet = {cells["Parameter"]: cells for table in tables(datasheet_text) for cells in table if "Parameter" in cells}
    runs = set(re.findall(RUN, datasheet_text))
    bodies = block_texts(readme_text)
    differences = []
    for name, body in bodies.items():
        named = set(re.findall(RUN, body))
        if body.strip() and not named or named - runs:
            differences.append(f"block {name} names {sorted(named)}, the datasheet {sorted(runs)}")
    shown = [cells for name in ("results", "own-rows") for table in tables(bodies.get(name, "")) for cells in table]
    if len(shown) != len(rows):
        differences.append(f"README.md shows {len(shown)} rows, the specification has {len(rows)}")
    for cells in shown:
        theirs = sheet.get(about.get(cells["Row"]))
        if theirs is None:
            differences.append(f"row {cells['Row']} is not in the datasheet")
            continue
        for mine, their in (("Limit", "Limit"), ("Figure", "Figure"), ("Worst at", "Worst at"), ("Source", "Netlist")):
            if cells[mine] != theirs[their]:
                differences.append(f"row {cells['Row']}: {mine} {cells[mine]!r} against {theirs[their]!r}")
    noise = r"(\S+) pA/rtHz .*?1/f corner (?:near )?(\S+) Hz"
    if re.findall(noise, bodies.get("model", "")) != re.findall(noise, datasheet_text):
        differences.append("the noise figures differ")
    return differences


def test_readme_blocks_carry_the_fixture_figures(tmp_path):
    facts = readme.gather(readme_inputs(tmp_path))
    copy = tmp_path / "README.md"
    shutil.copyfile(README, copy)
    readme.update(copy, readme.blocks(facts))
    text = copy.read_text()
    bodies = block_texts(text)

    run = datasheet.run_line(facts["report"], "wacbiasguard")
    assert "verdict OPEN" in run and all(run in body for body in bodies.values())
    assert ("| line_sensitivity | at most 0.5 %/V | 0.03738 %/V | fast | extracted core, other blocks schematic | met |"
            in bodies["results"])
    assert "| model_agreement | at most 1 % | 0.4 % | tt | Python model against transistors | pending" in bodies["results"]
    assert "| supply_current | at most 120 uA | 45.82 uA | tt |" in bodies["own-rows"]
    assert "code 18 at tt and code 26 at slow" in bodies["own-rows"]
    assert "| slow | -40 C | 35.8 uA | 401 uA |" in bodies["startup"]
    assert "0.5 pA/rtHz of white noise and a 1/f corner near 2000 Hz" in bodies["model"]
    assert "sigma of 0.42% at tt, against 0.3321%" in bodies["model"]
    substrate, tied = bodies["substrate"], bodies["substrate-tied"]
    assert "| peak deviation (peak_dev_pct) | 2.70e-03 % | 5.70e-03 % | 1.50e-03 % |" in substrate
    assert "| clock-period mean (period_mean_pct) | 1.41e-04 % | 3.82e-04 % | 1.23e-04 % |" in substrate
    assert "| largest AC transfer in the band | 3.43 %/V | 9.99 %/V | 3.9 %/V |" in substrate
    assert substrate.index("| clock-period mean") < substrate.index("| peak deviation")
    assert "At tt and slow a transient peak" in substrate and "(at slow)" in substrate
    assert "at least 2.18 times" in substrate and "2.89 to 2.93" in substrate
    assert "times over the corners. That benefit is for the counter's supply decoupled on the die" in substrate
    assert "cap_cmim 36.5 um square with 3 Ohm in series behind 2 Ohm rails. With the cap_cmim alone" in substrate
    assert "both fall within 3 times the residual, so no benefit is resolved there" in substrate
    assert "settled shift after the first lobe at -1.70e-05% with the ring and -5.20e-05% without" in substrate
    assert "written 2026-12-25 19:40 UTC" in substrate
    assert "1.40e-03% (below resolution) with the ring and 1.90e-03% (below resolution) without at tt" in tied
    assert "3.80e-05% (below resolution) with the ring and 6.90e-05% without, so the ring cuts it by 1.82" in tied
    assert "1.06 and 1.53 %/V at tt" in tied and "0.95 and 1.4 %/V at fast" in tied
    assert "at least 1.08 times" in tied and "1.44 to 1.47" in tied and "bulk tied at fast (30 GHz)" in tied
    assert "through a down-bond of 0.5 nH" in tied and "| one 1 mm bond wire and pad | 0.74 | 0.61 |" in tied
    assert "setup slack of 6.843 ns at slow and 7.401 ns at fast" in bodies["counter"]
    assert "hold slack of 0.425 ns at slow and 0.1468 ns at fast" in bodies["counter"]
    assert "0 failures on the RTL and 3 on the gate netlist" in bodies["counter"]
    assert "| `q2_dropped` |" in bodies["faults"] and "caught by spec:model_agreement" in bodies["faults"]
    assert "core.toml` (signoff 1.6c" in bodies["faults"] and "holds no faults check" in bodies["faults"]

    # every line outside the blocks stays, and a second run gives the same file
    outside = re.compile(r"^<!-- ([a-z-]+): written.*?^<!-- end of \1\b.*?-->$", re.M | re.S)
    assert outside.sub("", text) == outside.sub("", README.read_text())
    readme.update(copy, readme.blocks(facts))
    assert copy.read_text() == text


def test_document_carries_the_substrate_section(tmp_path):
    inputs = readme_inputs(tmp_path)
    trim = np.linspace(8.0, 12.0, 32)[:, None] * np.ones((32, 8))
    facts = dict(inputs, ports=datasheet.ports(datasheet.ROOT / "cells" / "wacbiasguard.spice"),
                 runs={"trim": (np.arange(32), trim)}, own_netlist="all blocks schematic", loop_netlist="schematic",
                 line=0.02, loops={"tt": (None, None, 70.0, 1e6)}, model_text="make model fits the model")
    datasheet.write_document(tmp_path / "datasheet.md", facts)
    text = (tmp_path / "datasheet.md").read_text()
    section = text[text.index("## Substrate coupling"):text.index("## Noise")]
    assert "{" not in text and "1.41e-04% with the ring and 3.82e-04% without it at tt" in section
    assert "Every figure reads the current into each load device, behind the line's 1 pF" in section
    assert "cap_cmim 36.5 um square with 3 Ohm in series behind 2 Ohm rails" in section
    assert "| tt | 2.31 at 12.6 GHz | 2.91 | 1.12 at 22.4 GHz | 1.44 | 2.71 | 1.82 |" in section
    assert "written 2026-12-25 19:40 UTC" in section and "through a down-bond of 0.5 nH" in section
    assert "The white level is 0.5 pA/rtHz" in text


def test_readme_gather_needs_the_mismatch_row(tmp_path):
    inputs = readme_inputs(tmp_path)
    inputs["entries"] = [entry for entry in inputs["entries"] if entry["row"]["name"] != "mismatch"]
    with pytest.raises(DatasheetError, match="mismatch row"):
        readme.gather(inputs)


def test_readme_gather_needs_the_counter_logs(tmp_path):
    inputs = readme_inputs(tmp_path)
    (inputs["spec"] / "counter_flow" / "tt" / "command.log").write_text("setup_slack_slow_ns = 6.8\n")
    with pytest.raises(DatasheetError, match="hold_slack_slow_ns"):
        readme.gather(inputs)


def test_readme_fault_without_a_description_fails(tmp_path):
    inputs = readme_inputs(tmp_path)
    inputs["report"]["checks"]["faults"]["items"][0]["name"] = "nokit_fault"
    with pytest.raises(DatasheetError, match="no description"):
        readme.gather(inputs)


def edited(text, old, new, count=1):
    assert old in text
    return text.replace(old, new, count)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: edited(text, "<!-- end of faults", "<!-- the end of faults"), "garbled block marker"),
        (lambda text: re.sub(r"^<!-- end of faults.*\n", "", text, flags=re.M), "faults has no end marker"),
        (lambda text: re.sub(r"^<!-- end of results.*\n", "", text, flags=re.M), "begins inside block results"),
        (lambda text: re.sub(r"^<!-- model: written.*\n", "", text, flags=re.M), "model ends before it begins"),
        (lambda text: re.sub(r"^(<!-- counter: written.*\n)", r"\1\1", text, flags=re.M), "counter begins inside"),
        (lambda text: re.sub(r"^<!-- (substrate-tied: written.*\n)((?:.*\n)*?)(<!-- end of substrate-tied.*\n)",
                             r"", text, flags=re.M), "no marked block substrate-tied"),
        (lambda text: edited(text, "| met |", "| met, by hand |"), "edited by hand"),
        (lambda text: re.sub(r"^(<!-- end of results), digest \w+", r"\1", text, flags=re.M), "results has no digest"),
    ],
)
def test_readme_with_broken_markers_fails(tmp_path, change, message):
    copy = tmp_path / "README.md"
    copy.write_text(change(README.read_text()))
    with pytest.raises(ReadmeError, match=message):
        readme.check(copy)
    before = copy.read_text()
    with pytest.raises(ReadmeError, match=message):
        readme.update(copy, {"results": "figures"})
    assert copy.read_text() == before


def test_readme_pair_out_of_order_fails(tmp_path):
    copy = tmp_path / "README.md"
    copy.write_text("<!-- end of results -->\n<!-- results: written by make datasheet -->\n")
    with pytest.raises(ReadmeError, match="results ends before it begins"):
        readme.check(copy)


def test_an_empty_block_is_filled(tmp_path):
    copy = tmp_path / "README.md"
    markers = [f"<!-- {name}: written by make datasheet -->\n<!-- end of {name} -->" for name in readme.BLOCKS]
    copy.write_text("# title\n\n" + "\n\n".join(markers) + "\n\nlast line\n")
    readme.update(copy, {"model": "The model agrees."})
    text = copy.read_text()
    assert text.startswith("# title\n") and text.endswith("\nlast line\n")
    assert readme.find_blocks(text)["model"][2] == "The model agrees."


def test_generator_stops_at_a_broken_readme_before_any_run(tmp_path):
    build = copy_build(tmp_path)
    copy = tmp_path / "README.md"
    copy.write_text(re.sub(r"^<!-- end of faults.*\n", "", README.read_text(), flags=re.M))
    with pytest.raises(ReadmeError, match="no end marker"):
        datasheet.generate(build, tmp_path / "doc", MODEL, tmp_path / "work", copy)
    assert not (tmp_path / "work").exists() and not (tmp_path / "doc").exists()


def test_committed_readme_comes_from_the_datasheet_run():
    text = README.read_text()
    readme.check(README)
    bodies = block_texts(text)
    assert bodies["results"].strip() and bodies["own-rows"].strip()
    runs = {config: (date, verdict) for config, _, date, verdict in re.findall(RUN, DATASHEET.read_text())}
    for config, _, date, verdict in re.findall(RUN, "".join(bodies.values())):
        assert runs[config] == (date, verdict)
    assert readme_against_datasheet(text, DATASHEET.read_text()) == []


def test_a_changed_readme_figure_is_caught():
    text = README.read_text()
    body = block_texts(text)["results"]
    cells = tables(body)[0][0]
    value, unit = cells["Figure"].split(" ", 1) if " " in cells["Figure"] else (cells["Figure"], "")
    changed = f"{datasheet.number(float(value) * 2)} {unit}".strip()
    line = next(line for line in body.split("\n") if line.startswith(f"| {cells['Row']} |"))
    planted = text.replace(line, line.replace(f"| {cells['Figure']} |", f"| {changed} |"))
    assert planted != text
    assert any(cells["Row"] in difference for difference in readme_against_datasheet(planted, DATASHEET.read_text()))
    date = re.search(RUN, body).group(3)
    stale = text.replace(f"report.json of {date},", "report.json of 2020-01-01 00:00 UTC,", 1)
    assert any("names" in difference for difference in readme_against_datasheet(stale, DATASHEET.read_text()))


def test_generator_writes_the_datasheet_and_the_readme_blocks(tmp_path, monkeypatch):
    # the own ngspice runs, the curves and the plots are stubbed; the README's figures are the fixture's
    inputs = readme_inputs(tmp_path)
    (inputs["spec"] / "loop" / "tt").mkdir(parents=True)
    (inputs["spec"] / "loop" / "tt" / "cells.spice").write_text("* The cells of bench loop\n* core\n")
    written = []
    monkeypatch.setattr(datasheet, "read_inputs", lambda build, model, record: inputs)
    monkeypatch.setattr(datasheet, "substrate_curves", lambda folder: ({}, {}))
    monkeypatch.setattr(datasheet, "loop_curves", lambda spec, values: {})
    monkeypatch.setattr(datasheet, "own_runs", lambda work, netlist: {
        "supply": (np.array([2.7, 3.6]), np.ones((2, 8))), "trim": (), "startup": ()})
    monkeypatch.setattr(datasheet, "line_pct_per_v", lambda supply, currents: 0.0)
    for name in ("temperature", "supply", "trim", "startup", "loop", "substrate", "noise"):
        monkeypatch.setattr(datasheet.plots, name, lambda *arguments: None)
    monkeypatch.setattr(datasheet, "write_document", lambda path, facts: written.append((path, facts["report"])))
    copy = tmp_path / "README.md"
    shutil.copyfile(README, copy)
    (tmp_path / "doc").mkdir()

    datasheet.generate(tmp_path / "build", tmp_path / "doc", tmp_path / "model", tmp_path / "work", copy)
    assert written == [(tmp_path / "doc" / "datasheet.md", inputs["report"])]
    bodies = block_texts(copy.read_text())
    assert datasheet.run_line(inputs["report"], "wacbiasguard") in bodies["results"]
    assert "| line_sensitivity | at most 0.5 %/V | 0.03738 %/V | fast |" in bodies["results"]


@pytest.mark.parametrize("order", [1, -1])
def test_the_bare_die_comparison_names_the_worst_corner(order):
    rows = [("tt", 1.4, 9.4, 1.3), ("fast", 0.14, 10.6, 0.16)][::order]
    substrate = {name: {"ring_benefit_bare": floating, "ring_benefit_bare_ghz": at,
                        "ring_benefit_tied_bare": tied, "ring_benefit_tied_bare_ghz": at}
                 for name, floating, at, tied in rows}
    text = datasheet.bare_sentence(substrate)
    assert "0.14 floating at 10.6 GHz" in text and "0.16 tied at 10.6 GHz" in text
    assert "resonate" in text
    substrate = {"tt": {"ring_benefit_bare": 1.4, "ring_benefit_bare_ghz": 9.4,
                        "ring_benefit_tied_bare": 1.3, "ring_benefit_tied_bare_ghz": 6.7}}
    assert "resonate" not in datasheet.bare_sentence(substrate)


# the counter's decoupling and the meters, as the substrate text states them

def test_counter_decoupling_is_read_from_the_bench():
    assert datasheet.counter_decoupling() == (36.5, 3.0, 2.0)
    text = datasheet.AGGRESSOR.replace("w=36.5u l=36.5u", "w=20u l=20u").replace("counter_vss 3\n", "counter_vss 7\n")
    assert datasheet.counter_decoupling(text) == (20.0, 7.0, 2.0)


@pytest.mark.parametrize("old, new, message", [
    ("Xdecap counter_vdd decap cap_cmim w=36.5u l=36.5u\n", "", "no longer"),
    ("Rrail_vss vss_logic_pad counter_vss 2", "Rrail_vss vss_logic_pad counter_vss 5", "no longer"),
    ("w=36.5u l=36.5u", "w=36.5u l=20u", "not square"),
])
def test_changed_counter_decoupling_fails(old, new, message):
    assert old in datasheet.AGGRESSOR
    with pytest.raises(DatasheetError, match=message):
        datasheet.counter_decoupling(datasheet.AGGRESSOR.replace(old, new))


def test_meters_read_the_load_device_behind_the_line():
    fixture = (datasheet.ROOT / "benches" / "fixture.spice").read_text()
    assert datasheet.load_meter(fixture) == 1.0
    assert datasheet.current_text() == "the current into each load device, behind the line's 1 pF"
    halved = re.sub(r"^(Cline\d out\d 0) 1p$", r"\1 0.5p", fixture, flags=re.M)
    assert datasheet.load_meter(halved) == 0.5


@pytest.mark.parametrize("old, new, message", [
    ("Cline5 out5 0 1p", "Cline5 line5 0 1p", "output 5"),
    ("Vs2 out2 line2 0", "Vs2 line2 out2 0", "output 2"),
    ("Xload8 line8 0 column_load", "Xload8 out8 0 column_load", "output 8"),
    ("Cline3 out3 0 1p", "Cline3 out3 0 2p", "differ"),
])
def test_moved_meter_or_line_fails(old, new, message):
    fixture = (datasheet.ROOT / "benches" / "fixture.spice").read_text()
    assert old in fixture
    with pytest.raises(DatasheetError, match=message):
        datasheet.load_meter(fixture.replace(old, new))
