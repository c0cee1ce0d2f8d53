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
    return datasheet.read_inputs(build, model, [LINE, AGREEMENT, MISMATCH], [SUPPLY])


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
    assert "| peak deviation (peak_dev_pct) | 2.70e-03 % | 5.70e-03 % | 1.50e-03 % |" in bodies["substrate"]
    assert "At tt and slow a transient peak" in bodies["substrate"] and "(at slow)" in bodies["substrate"]
    assert "1.40e-03% (below resolution) with the ring" in bodies["substrate-tied"]
    assert "against 6.90e-05%." in bodies["substrate-tied"]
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
    monkeypatch.setattr(datasheet, "read_inputs", lambda build, model: inputs)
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
