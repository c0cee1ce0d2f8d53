"""doc/datasheet.md, its plots and README.md's marked blocks, from the last signoff runs, the model and short runs at tt.

python -m wacbiasguard.datasheet --build build --doc doc --readme README.md
"""

import argparse
import csv
import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from . import plots
from .loop import LoopError, phase_margin, read_probe, return_ratio
from .spice import SpiceError, corner, model_lines, read_wrdata, spiceinit
from .substrate_bench import (
    AGGRESSOR, AGGRESSOR_UM, BASELINE, CONTACTS, DECOUPLING, FAR_TIES, FIRST_EDGE, PADS, PERIOD, PRESET_VALUE, QUIET,
    RESOLUTION, RETURN_COST, RETURN_MARGIN, RING_RETURN, RING_RETURN_NAMES, SOLVER_AGREEMENT, WINDOW, WIRES, named,
    parallel_inductance,
)
from .trim import complete, without_includes

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt"
CODE = 18
TARGET_UA = 10.0
OUTPUTS = 8
CURRENTS = [f"i(vs{index})" for index in range(1, OUTPUTS + 1)]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
MODEL_FILES = ("parameters.json", "curves.csv", "noise.csv")
CURVES_HEADER = ["temp_c", "transistors_ua", "model_ua"]
NOISE_HEADER = ["freq_hz", "noise_a_rthz"]
NOISE_WHITE = "noise_white_pa_rthz"
NOISE_CORNER = "noise_corner_hz"
RUN_TIMEOUT = 900
CORNERS = ("tt", "slow", "fast")
RECORD = ROOT / "doc" / "substrate_record.json"

PINS = {
    "avdd": ("supply", "2.7 to 3.6 V"),
    "avss": ("ground", "ground of the reference and the core's own substrate ties"),
    "ring": ("ground", "P+ guard ring around the core, bonded to ground on its own pad"),
    "trim0": ("input", "trim code, least significant bit; tie to avdd for 1 or avss for 0"),
    "trim1": ("input", "trim code"),
    "trim2": ("input", "trim code"),
    "trim3": ("input", "trim code"),
    "trim4": ("input", "trim code, most significant bit"),
}
PINS.update({f"out{index}": ("output", "10 uA sourced into a load near 1 V") for index in range(1, OUTPUTS + 1)})

STATUS = {"pass": "met", "fail": "not met", "error": "not run"}


class DatasheetError(Exception):
    """An input that is missing, garbled or inconsistent, or a run that failed."""


# readers

def read_json(path, what):
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} is missing: {what}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not valid JSON: {error}") from None


def read_report(path):
    """A signoff report.json with its spec items, figures, version and the time it was written."""
    path = Path(path)
    report = read_json(path, f"run signoff run signoff/{path.parent.name}.toml first")
    if not isinstance(report, dict) or not {"name", "verdict", "version", "figures", "checks"} <= report.keys():
        raise DatasheetError(f"{path} is not a signoff report (name, verdict, version, figures, checks)")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise DatasheetError(f"{path} holds no spec check")
    items = {}
    for item in spec["items"]:
        if not isinstance(item, dict) or not {"name", "status", "text"} <= item.keys() or item["status"] not in STATUS:
            raise DatasheetError(f"{path}: a spec item is garbled: {item!r}")
        items[item["name"]] = item
    report["items"] = items
    report["date"] = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return report


def read_values(path):
    """{row: [(where, value, unit, netlist)]} from signoff's spec/values.csv, duplicates dropped."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} is missing: run signoff run first")
    with path.open(newline="") as file:
        lines = list(csv.reader(file))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    rows = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}, line {number}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        name, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: {text!r} is not a number") from None
        if not math.isfinite(value) or not name or not where:
            raise DatasheetError(f"{path}, line {number}: an empty or non-finite entry")
        entry = (where, value, unit, netlist)
        if entry not in rows.setdefault(name, []):
            rows[name].append(entry)
    return rows


def read_limits(path):
    """The [[spec]] rows of a limits or configuration file, in order."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    rows = data.get("spec", [])
    for row in rows:
        if "name" not in row or "figure" not in row or ("min" not in row and "max" not in row):
            raise DatasheetError(f"{path}: a [[spec]] row lacks its name, figure or limit: {row!r}")
    return rows, data.get("corner", [])


def read_figures(text, names, where):
    """The 'name = number' lines of a log, each name required."""
    found = {}
    for match in re.finditer(r"^\s*(\w+)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise DatasheetError(f"{where} prints no number for {', '.join(missing)}")
    return {name: found[name] for name in names}


def read_table(path, header):
    """The named columns of a small CSV, which may hold more; '#' lines are comments."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    comments = [line.lstrip("#").strip() for line in lines if line.startswith("#")]
    rows = list(csv.reader(line for line in lines if not line.startswith("#")))
    names = [name.strip() for name in rows[0]] if rows else []
    if not set(header) <= set(names) or len(set(names)) != len(names):
        raise DatasheetError(f"{path}: the header does not hold {','.join(header)} once each")
    if len(rows) < 3:
        raise DatasheetError(f"{path} holds fewer than two rows of data")
    if any(len(row) != len(names) for row in rows[1:]):
        raise DatasheetError(f"{path}: rows differ in length")
    try:
        table = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError:
        raise DatasheetError(f"{path}: a line is not numbers") from None
    if not np.all(np.isfinite(table)):
        raise DatasheetError(f"{path}: non-finite values")
    return {name: table[:, names.index(name)] for name in header}, comments


def parameter(parameters, name):
    """A number from parameters.json, given bare or as {"value": ...}, at the top or one level down."""
    places = [parameters] + [value for value in parameters.values() if isinstance(value, dict)]
    for place in places:
        if name in place:
            value = place[name]
            if isinstance(value, dict):
                value = value.get("value")
            if isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value):
                return float(value)
            raise DatasheetError(f"parameters.json: {name} is not a number: {place[name]!r}")
    raise DatasheetError(f"parameters.json has no {name}")


def read_model(folder):
    folder = Path(folder)
    missing = [name for name in MODEL_FILES if not (folder / name).exists()]
    if missing:
        raise DatasheetError(f"{folder} lacks {', '.join(missing)}: run signoff on signoff/wacbiasguard.toml, or make model and --model build/model")
    parameters = read_json(folder / "parameters.json", "run the model bench first")
    if not isinstance(parameters, dict):
        raise DatasheetError(f"{folder / 'parameters.json'} is not an object")
    curves, comments = read_table(folder / "curves.csv", CURVES_HEADER)
    noise, _ = read_table(folder / "noise.csv", NOISE_HEADER)
    if np.any(noise["freq_hz"] <= 0) or np.any(np.diff(noise["freq_hz"]) <= 0) or np.any(noise["noise_a_rthz"] <= 0):
        raise DatasheetError(f"{folder / 'noise.csv'}: frequencies must rise and densities be positive")
    return {
        "parameters": parameters,
        "curves": curves,
        "what": " ".join(comments),
        "noise": noise,
        "white": parameter(parameters, NOISE_WHITE),
        "corner_hz": parameter(parameters, NOISE_CORNER),
    }


def ports(path):
    """The ports of .subckt wacbiasguard, continuation lines included."""
    text = Path(path).read_text()
    match = re.search(r"^\.subckt\s+wacbiasguard\s+(.*(?:\n\+.*)*)", text, re.M | re.I)
    if not match:
        raise DatasheetError(f"{path} holds no .subckt wacbiasguard")
    return match.group(1).replace("\n+", " ").split()


# rows and their figures

def worst(values, row):
    """The (where, value) of the value nearest its limit or furthest past it."""
    if not values:
        raise DatasheetError(f"row {row['name']} has no values")

    def margin(entry):
        value = entry[1]
        room = []
        if "max" in row:
            room.append(row["max"] - value)
        if "min" in row:
            room.append(value - row["min"])
        return min(room)

    return min(values, key=margin)[:2]


def within(row, value):
    return ("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"])


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {number(row['min'])}{unit}")
    if "max" in row:
        parts.append(f"at most {number(row['max'])}{unit}")
    return " and ".join(parts)


def conditions(row, corners):
    # mismatch samples are drawn at the typical corner unless the row names its own
    names = row.get("corners") or (["tt"] if row.get("samples") else [entry["name"] for entry in corners])
    text = ", ".join(names)
    at = row.get("at", {})
    if "temp" in at:
        temps = at["temp"] if isinstance(at["temp"], list) else [at["temp"]]
        text += "; " + ", ".join(number(value) for value in temps) + " C"
    if "vdd" in at:
        supplies = at["vdd"] if isinstance(at["vdd"], list) else [at["vdd"]]
        text += "; " + ", ".join(number(value) for value in supplies) + " V"
    if row.get("samples"):
        text += f"; {row['samples']} mismatch seeds"
    if row.get("statistic") and row["statistic"] != "worst":
        text += f", {row['statistic']}"
    return text


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    if abs(value) >= 0.01:
        return f"{value:.4g}"
    return f"{value:.2e}"


def place(where):
    """signoff's 'slow temp=-40 vdd=2.7' as 'slow, -40 C, 2.7 V'."""
    where = re.sub(r"\s*\btemp=(\S+)", r", \1 C", where)
    where = re.sub(r"\s*\bvdd=(\S+)", r", \1 V", where)
    return re.sub(r"\s+sample\s+(\d+)", r", sample \1", where)


def netlist_of(spec_folder, bench):
    """Which blocks a bench simulated from their extraction, read from the header of its cells.spice."""
    runs = sorted(Path(spec_folder, bench).glob("*/cells.spice"))
    if not runs:
        raise DatasheetError(f"{spec_folder}/{bench} holds no run with a cells.spice")
    lines = runs[0].read_text().splitlines()
    if not lines or not lines[0].startswith("* The cells of bench"):
        raise DatasheetError(f"{runs[0]} does not start with signoff's header")
    header = []
    for line in lines[1:]:
        if not line.startswith("*"):
            break
        header.append(line[1:].strip())
    extracted = [line.split(",")[0] for line in header if line.endswith("extracted by the project")]
    if extracted:
        return f"extracted {', '.join(extracted)}, other blocks schematic"
    if header:
        return "schematic"
    return "no netlist of the IP"


def figure_rows(limits, values, report, spec_folder):
    """One entry a row: its figure, where, status and netlist, checked against the report."""
    entries = []
    for row in limits:
        bench = row["figure"].split(".")[0]
        item = report["items"].get(row["name"])
        entry = {"row": row, "value": None, "where": "", "netlist": "", "status": "", "pending": ""}
        if row["name"] in values:
            entry["where"], entry["value"] = worst(values[row["name"]], row)
            entry["netlist"] = "Python model against transistors" if bench == "model" else netlist_of(spec_folder, bench)
            reported = report["figures"].get(f"spec.{row['name']}")
            if reported is not None and not math.isclose(reported, entry["value"], rel_tol=1e-4, abs_tol=1e-12):
                raise DatasheetError(f"row {row['name']}: values.csv gives {entry['value']}, report.json {reported}")
        if row.get("stretch"):
            entry["status"] = "not measured" if entry["value"] is None else "met" if within(row, entry["value"]) else "not met"
        elif item is None:
            raise DatasheetError(f"report.json has no spec item for row {row['name']}")
        else:
            entry["pending"] = item.get("pending", "")
            if entry["value"] is None and item["status"] == "pass":
                raise DatasheetError(f"row {row['name']} passed but values.csv holds no value for it")
            if entry["value"] is not None and item["status"] == "pass" and not within(row, entry["value"]):
                raise DatasheetError(f"row {row['name']} passed with {entry['value']}, outside {limit_text(row)}")
            if entry["pending"]:
                entry["status"] = "pending"
            elif entry["value"] is None:
                entry["status"] = "not measured"
            else:
                entry["status"] = STATUS[item["status"]]
        entries.append(entry)
    return entries


# npn_vce reads the tempco sweep's operating points, and these rows read the same npn13G2 over the start-up
VCE_ROW = "npn_vce"
VCE_TRANSIENT_ROWS = ("startup_vce", "startup_held_vce", "startup_slow_vce")
VCE_ABOUT = "largest npn13G2 collector-emitter voltage, -40 to 125 C, at the operating point and over the start-up transients"
SEVERITY = ("met", "pending", "not met", "not measured", "not run")


def with_transients(entries):
    """The entries with npn_vce's figure, place and status taken over its own points and the start-up rows."""
    names = [entry["row"]["name"] for entry in entries]
    if VCE_ROW not in names:
        return entries
    missing = [name for name in VCE_TRANSIENT_ROWS if name not in names]
    if missing:
        raise DatasheetError(f"row {VCE_ROW} covers the start-up transients, but the run has no row {', '.join(missing)}")
    parts = [entry_of(entries, name) for name in (VCE_ROW,) + VCE_TRANSIENT_ROWS]
    if any(part["status"] not in SEVERITY for part in parts):
        raise DatasheetError(f"row {VCE_ROW}: unknown status among {[part['status'] for part in parts]}")
    measured = [part for part in parts if part["value"] is not None]
    largest = max(measured, key=lambda part: part["value"]) if measured else None
    bench = largest["row"]["figure"].split(".")[0] if largest else ""
    combined = {
        "row": dict(parts[0]["row"], about=VCE_ABOUT),
        "value": largest["value"] if largest else None,
        "where": f"{largest['where']} ({bench} bench)" if largest else "",
        "netlist": "; ".join(dict.fromkeys(part["netlist"] for part in parts if part["netlist"])),
        "status": max((part["status"] for part in parts), key=SEVERITY.index),
        "pending": "; ".join(part["pending"] for part in parts if part["pending"]),
        "covers": list(VCE_TRANSIENT_ROWS),
    }
    return [combined if entry["row"]["name"] == VCE_ROW else entry for entry in entries]


def startup_peaks(spec_folder):
    """Peak output and supply current of each nominal start-up run, from its log."""
    peaks = []
    folders = sorted(path for path in Path(spec_folder, "startup").glob("*") if path.is_dir() and "sample" not in path.name)
    if not folders:
        raise DatasheetError(f"{spec_folder}/startup holds no run")
    for folder in folders:
        match = re.fullmatch(r"(\w+?)(?:_temp_(-?[\d.]+))?", folder.name)
        if not match:
            raise DatasheetError(f"{folder}: not a corner folder")
        log = folder / "run.log"
        if not log.exists():
            raise DatasheetError(f"{log} is missing")
        figures = read_figures(log.read_text(), ["out_peak_ua", "idd_peak_ua"], log)
        temp = float(match.group(2)) if match.group(2) else corner(match.group(1))["temp"]
        peaks.append((match.group(1), temp, figures["out_peak_ua"], figures["idd_peak_ua"]))
    return sorted(peaks, key=lambda peak: (list(("tt", "slow", "fast")).index(peak[0]), peak[1]))


# substrate bench: the runs of its AC figures, by suffix, and how the text names them
AC_RUNS = {
    "": "with the ring and the bulk floating",
    "_no_ring": "without the ring and the bulk floating",
    "_tied": "with the ring and the bulk tied",
    "_no_ring_tied": "without the ring and the bulk tied",
}
BOUNDARIES = {"": "floating", "_tied": "tied"}
SUBSTRATE_FIGURES = (
    [named(name, suffix) for name in ("peak_dev_pct", "period_mean_pct", "peak_tie_ua", "peak_avss_bounce_mv",
                                      "peak_aggressor_mv") for suffix in ("", "_no_ring")]
    + ["peak_ring_ua", "supply_ringing_pct", "residual_pct", "residual_period_pct", "period_benefit"]
    + [named(name, suffix) for suffix in AC_RUNS for name in ("transfer_pct_per_v", "transfer_peak_ghz",
                                                              "transfer_100mhz_pct_per_v", "band_ghz",
                                                              "resolved_from_mhz")]
    + [named(f"body_{group}_100mhz_v_per_v", suffix) for group in CONTACTS for suffix in ("", "_no_ring")]
    + [f"ring_benefit{boundary}{part}" for boundary in BOUNDARIES for part in ("", "_ghz", "_of_maxima")]
    + [f"ring_benefit{boundary}_{path}" for path in RETURN_COST for boundary in BOUNDARIES]
    + [f"ring_benefit{boundary}_bare{part}" for boundary in BOUNDARIES for part in ("", "_ghz")]
)
# The tied transients run at some corners only (at tt today), so they are read where the log has them.
TIED_TRANSIENTS = [named(name, suffix) for name in ("peak_dev_pct", "period_mean_pct")
                   for suffix in ("_tied", "_no_ring_tied")] + ["period_benefit_tied"]
BAND_END = re.compile(r"^(\w+): the maximum sits on the last resolved point of the band "
                      r"\((\S+) GHz of (\S+) GHz\) and may still be rising\s*$", re.M)


def substrate_figures(spec_folder, corners=CORNERS):
    """Each corner's figures of the substrate bench, with the tied transients where they ran.

    Also returns the maxima that the bench flags as sitting on the band's last point,
    as (corner, run suffix, GHz).
    """
    figures, rising = {}, []
    for name in corners:
        log = Path(spec_folder, "substrate", name, "command.log")
        if not log.exists():
            raise DatasheetError(f"{log} is missing")
        text = log.read_text()
        values = read_figures(text, SUBSTRATE_FIGURES, log)
        if any(re.search(rf"^\s*{figure}\s*=", text, re.M) for figure in TIED_TRANSIENTS):
            values.update(read_figures(text, TIED_TRANSIENTS, log))

        # the run must have used the return that the text describes
        used = re.search(r"^ring return: (.*?)\s*$", text, re.M)
        if not used:
            raise DatasheetError(f"{log} does not name its ring return: run signoff again")
        if used.group(1) != RING_RETURN_NAMES[RING_RETURN]:
            raise DatasheetError(f"{log}: the run returned the ring through {used.group(1)}, the bench now through "
                                 f"{RING_RETURN_NAMES[RING_RETURN]}: run signoff again")
        for boundary in BOUNDARIES:
            chosen, own = values[f"ring_benefit{boundary}_{RING_RETURN}"], values[f"ring_benefit{boundary}"]
            if not math.isclose(chosen, own, rel_tol=1e-4):
                raise DatasheetError(f"{log}: ring_benefit{boundary}_{RING_RETURN} is {chosen} but "
                                     f"ring_benefit{boundary} is {own}, although both are the bench's return")

        for match in BAND_END.finditer(text):
            suffixes = [suffix for suffix in AC_RUNS if named("transfer_pct_per_v", suffix) == match.group(1)]
            if suffixes:
                rising.append((name, suffixes[0], float(match.group(2))))
        figures[name] = values
    if not any(TIED_TRANSIENTS[0] in values for values in figures.values()):
        raise DatasheetError(f"no corner of {Path(spec_folder, 'substrate')} holds the tied transients "
                             f"({', '.join(TIED_TRANSIENTS)})")
    return figures, rising


RECORD_RUNS = ("ring", "no ring", "no network")
RECORD_FIGURES = ("lobe_pct", "lobe_output", "settled_pct", "settled_output", "settled_spread_pct", "periods",
                  "settled_periods")
RECORD_TEXTS = ("generated_by", "corner", "netlist", "written")


def read_record(path=RECORD):
    """The settled shift of make substrate-record: one whole counter cycle, with and without the ring."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} is missing: run make substrate-record (several hours, outside CI)")

    def garbled(what):
        return DatasheetError(f"{path}: {what}; run make substrate-record again")

    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise garbled(f"not valid JSON ({error})") from None
    if not isinstance(record, dict):
        raise garbled("not a JSON object")
    for key in RECORD_TEXTS:
        if not isinstance(record.get(key), str) or not record[key].strip():
            raise garbled(f"no text for {key}")
    window = record.get("window_us")
    if not isinstance(window, (int, float)) or isinstance(window, bool) or not window > 0:
        raise garbled(f"window_us is {window!r}")
    runs = record.get("runs")
    if not isinstance(runs, dict) or set(runs) != set(RECORD_RUNS):
        found = sorted(runs) if isinstance(runs, dict) else runs
        raise garbled(f"runs {found!r}, not {', '.join(RECORD_RUNS)}")
    for name in RECORD_RUNS:
        values = runs[name]
        if not isinstance(values, dict):
            raise garbled(f"run {name} is not an object")
        for key in RECORD_FIGURES:
            value = values.get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise garbled(f"run {name} has {value!r} for {key}, not a number")
        if not 0 < values["settled_periods"] < values["periods"]:
            raise garbled(f"run {name} settles over {values['settled_periods']} of {values['periods']} periods")
        for key in ("lobe_output", "settled_output"):
            if values[key] not in range(1, OUTPUTS + 1):
                raise garbled(f"run {name} names output {values[key]!r}")
    return record


def substrate_curves(folder):
    """Worst output's deviation over the clocked window and the output transfer, ring and no ring."""
    transient, transfer = {}, {}
    for label, title in (("ring_floating", "with ring"), ("no_ring_floating", "without ring")):
        where = Path(folder, label)
        try:
            header, table = read_wrdata(where / "transient.data", DatasheetError, rows=2)
            names = [name.lower() for name in header]
            if names[0] != "time" or not set(CURRENTS) <= set(names):
                raise DatasheetError(f"{where / 'transient.data'} lacks time or an output current")
            time_s = table[:, 0]
            quiet = (time_s >= QUIET - BASELINE) & (time_s <= QUIET)
            shown = (time_s >= QUIET - 0.05e-6) & (time_s <= QUIET + WINDOW)
            if not quiet.any() or not shown.any():
                raise DatasheetError(f"{where / 'transient.data'} does not reach the clocked window")
            deviations = []
            for name in CURRENTS:
                current = table[:, names.index(name)]
                base = current[quiet].mean()
                deviations.append((current[shown] / base - 1.0) * 100.0)
            index = int(np.argmax([np.max(np.abs(deviation)) for deviation in deviations]))
            transient[f"{title}, out{index + 1}"] = (time_s[shown] - QUIET - FIRST_EDGE, deviations[index])

            header, operating = read_wrdata(where / "operating.data", DatasheetError)
            header_ac, table_ac = read_wrdata(where / "transfer.data", DatasheetError, rows=2)
            if header[1].lower() != "i(vs1)" or header_ac[1].lower() != "mag(i(vs1))":
                raise DatasheetError(f"{where}: operating.data or transfer.data does not start with out1")
            transfer[f"{title}, out1"] = (table_ac[:, 0], table_ac[:, 1] / abs(operating[0, 1]) * 100.0)
        except SpiceError as error:
            raise DatasheetError(str(error)) from None
    return transient, transfer


def loop_curves(spec_folder, values):
    """Loop gain at each corner from the loop bench's tian.data, its margin checked against the run's."""
    curves = {}
    reported = {where: value for where, value, _, _ in values.get("phase_margin", [])}
    for name in ("tt", "slow", "fast"):
        path = Path(spec_folder, "loop", name, "tian.data")
        try:
            frequency, vectors = read_probe(path)
            gain = return_ratio(*vectors)
            margin, crossing = phase_margin(frequency, gain)
        except (LoopError, SpiceError) as error:
            raise DatasheetError(f"{path}: {error}") from None
        if name in reported and abs(reported[name] - margin) > 0.1:
            raise DatasheetError(f"{path} gives {margin:.2f} deg, the run printed {reported[name]:.2f}")
        curves[name] = (frequency, gain, margin, crossing)
    return curves


# short runs at tt

def deck(bench, netlist, name=CORNER):
    settings = corner(name)
    text = (ROOT / "benches" / bench).read_text().splitlines()
    return "\n".join(
        [
            text[0],
            model_lines(name),
            f".temp {settings['temp']}",
            f".param vdd={settings['vdd']}",
            complete(netlist),
            without_includes(ROOT / "cells" / "wacbiasguard.spice"),
            (ROOT / "benches" / "fixture.spice").read_text(),
            "\n".join(line for line in text[1:] if not line.lower().startswith(".include")),
        ]
    )


def simulate(folder, name, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)
    try:
        result = subprocess.run(
            ["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=RUN_TIMEOUT
        )
    except subprocess.TimeoutExpired:
        raise DatasheetError(f"ngspice ran past {RUN_TIMEOUT} s in {folder}") from None
    except FileNotFoundError:
        raise DatasheetError("ngspice is not installed") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", log, re.I | re.M):
        raise DatasheetError(f"ngspice failed; see {folder / f'{name}.log'}")
    return log


def supply_sweep(log, points=10):
    """Supply and the eight currents of each point, from the deck's print lines."""
    rows = []
    names = ["supply"] + [f"current{index}" for index in range(1, OUTPUTS + 1)]
    for match in re.finditer(r"^(?:\w+\.)?(supply|current\d)\s*=\s*(\S+)\s*$", log, re.M):
        name, text = match.groups()
        if name == "supply":
            rows.append({})
        if not rows or name in rows[-1]:
            raise DatasheetError(f"supply sweep: {name} printed out of order")
        try:
            rows[-1][name] = float(text)
        except ValueError:
            raise DatasheetError(f"supply sweep: {match.group(0)!r} is not a number") from None
    if len(rows) != points or any(sorted(row) != sorted(names) for row in rows):
        raise DatasheetError(f"the supply sweep printed {len(rows)} of {points} complete points")
    table = np.array([[row[name] for name in names] for row in rows])
    if not np.all(np.isfinite(table)):
        raise DatasheetError("the supply sweep printed non-finite values")
    return table[:, 0], table[:, 1:] * 1e6


def own_runs(work, netlist):
    """Supply sweep, trim codes and start-up waveform at tt, two runs at a time."""
    work = Path(work)
    jobs = {
        "supply": ("datasheet_supply.sp", work / "supply"),
        "trim": ("datasheet_trim.sp", work / "trim"),
        "startup": ("datasheet_startup.sp", work / "startup"),
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {key: pool.submit(simulate, folder, key, deck(bench, netlist)) for key, (bench, folder) in jobs.items()}
        logs = {key: future.result() for key, future in futures.items()}

    supply_v, supply_ua = supply_sweep(logs["supply"])
    try:
        header, table = read_wrdata(jobs["trim"][1] / "trim.data", DatasheetError, rows=32)
        if [name.lower() for name in header[1:]] != CURRENTS:
            raise DatasheetError(f"trim.data: columns {' '.join(header)}")
        codes, trim_ua = np.rint(table[:, 0]).astype(int), table[:, 1:] * 1e6
        if list(codes) != list(range(32)):
            raise DatasheetError("trim.data does not hold codes 0 to 31")
        header, wave = read_wrdata(jobs["startup"][1] / "startup.data", DatasheetError, rows=100)
    except SpiceError as error:
        raise DatasheetError(str(error)) from None
    if [name.lower() for name in header[1:]] != ["v(avdd)", "i(vsup)"] + CURRENTS:
        raise DatasheetError(f"startup.data: columns {' '.join(header)}")
    outputs = wave[:, 3:]
    return {
        "supply": (supply_v, supply_ua),
        "trim": (codes, trim_ua),
        "startup": (wave[:, 0], wave[:, 1], outputs[:, 0] * 1e6, (-wave[:, 2] - outputs.sum(axis=1)) * 1e6),
    }


def line_pct_per_v(supply_v, currents_ua):
    """Worst output's (max - min) / (mean x span), as the line bench takes it."""
    span = float(np.max(supply_v) - np.min(supply_v))
    if span <= 0:
        raise DatasheetError("the supply sweep spans no voltage")
    currents = np.asarray(currents_ua)
    return float(np.max((currents.max(axis=0) - currents.min(axis=0)) / currents.mean(axis=0) / span * 100.0))


# the document

def run_line(report, config):
    return (f"`signoff run signoff/{config}.toml` (signoff {report['version']}, report.json of {report['date']}, "
            f"verdict {report['verdict']})")


def characteristics_table(entries, corners):
    lines = [
        "| Parameter | Conditions | Limit | Figure | Worst at | Netlist | Status |",
        "|---|---|---|---|---|---|---|",
    ]
    for entry in entries:
        row = entry["row"]
        unit = f" {row['unit']}" if row.get("unit") else ""
        figure = "not measured" if entry["value"] is None else f"{number(entry['value'])}{unit}"
        status = entry["status"]
        if entry["pending"]:
            status += f" ({entry['pending']})"
        lines.append(
            f"| {row.get('about', row['name'])} | {conditions(row, corners)} | {limit_text(row)} | {figure} "
            f"| {place(entry['where'])} | {entry['netlist']} | {status} |"
        )
    return "\n".join(lines)


def corner_table(corners):
    lines = ["| Corner | Process | Supply | Temperature | Resistors, capacitors, bipolars |", "|---|---|---|---|---|"]
    for entry in corners:
        passives = ", ".join(entry.get(key, "typical") for key in ("res", "cap", "hbt"))
        supply, temp = number(entry["vdd"]), number(entry["temp"])
        lines.append(f"| {entry['name']} | {entry['process']} | {supply} V | {temp} C | {passives} |")
    return "\n".join(lines)


def pin_table(names):
    if set(names) != set(PINS) or len(names) != len(PINS):
        raise DatasheetError(f"the ports of wacbiasguard ({' '.join(names)}) differ from the datasheet's pin list")
    lines = ["| Pin | Direction | Use |", "|---|---|---|"]
    lines += [f"| {name} | {PINS[name][0]} | {PINS[name][1]} |" for name in names]
    return "\n".join(lines)


def check_text(report, name):
    """The items of one check of a report, or that it did not run."""
    return "; ".join(item["text"] for item in report["checks"].get(name, {}).get("items", [])) or "nothing (not run)"


def peak_table(peaks):
    lines = ["| Corner | Temperature | Peak output current | Peak supply current, outputs included |", "|---|---|---|---|"]
    lines += [f"| {name} | {number(temp)} C | {out:.1f} uA | {idd:.0f} uA |" for name, temp, out, idd in peaks]
    return "\n".join(lines)


def overshoot_sentence(peaks):
    if max(peak[2] for peak in peaks) > 1.05 * TARGET_UA:
        return "During the ramp the start-up drives the outputs above their final value."
    return "During the ramp no output rises more than 5% above 10 uA."


def entry_of(entries, name):
    for entry in entries:
        if entry["row"]["name"] == name:
            return entry
    raise DatasheetError(f"no row {name}")


def series(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def span(values, unit=""):
    values = list(values)
    low, high = number(min(values)), number(max(values))
    text = low if low == high else f"{low} to {high}"
    return f"{text} {unit}".rstrip()


def ratios(values):
    values = list(values)
    low, high = f"{min(values):.2f}", f"{max(values):.2f}"
    return low if low == high else f"{low} to {high}"


def frequency(ghz):
    if ghz >= 1:
        return f"{number(ghz)} GHz"
    return f"{number(ghz * 1e3)} MHz" if ghz >= 1e-3 else f"{number(ghz * 1e6)} kHz"


def resolved(value, residual):
    text = f"{number(value)}%"
    return f"{text} (below resolution)" if value < RESOLUTION * residual else text


def pad_model(text=PADS):
    """Capacitance (pF) and series loss (Ohm) of the substrate bench's pad, which must return to the bulk."""
    capacitance = re.search(r"^Cpad \S+ (\S+) (\S+)p$", text, re.M)
    loss = re.search(r"^Rpad (\S+) (\S+) (\S+)$", text, re.M)
    if not capacitance or not loss or capacitance.group(1) != loss.group(1):
        raise DatasheetError("the substrate bench's pad is no longer a capacitance in series with its loss")
    if loss.group(2) != "bulk":
        raise DatasheetError(f"the substrate bench's pads return to {loss.group(2)}, not to the bulk, "
                             f"which the datasheet's package text states")
    return float(capacitance.group(2)), float(loss.group(3))


def counter_decoupling(text=AGGRESSOR):
    """Side (um) and series loss (Ohm) of the counter's on-die decoupling, and its rails' resistance (Ohm)."""
    rails = re.findall(r"^Rrail_v(?:dd|ss) \S+ counter_v(?:dd|ss) (\S+)$", text, re.M)
    cap = re.search(r"^Xdecap counter_vdd (\S+) cap_cmim w=(\S+)u l=(\S+)u$", text, re.M)
    loss = re.search(r"^Rdecap (\S+) counter_vss (\S+)$", text, re.M)
    if len(rails) != 2 or rails[0] != rails[1] or not cap or not loss or cap.group(1) != loss.group(1):
        raise DatasheetError("the substrate bench's counter supply is no longer two equal rails and a cap_cmim "
                             "with its series loss, which the datasheet's benefit text states")
    if cap.group(2) != cap.group(3):
        raise DatasheetError(f"the counter's cap_cmim is {cap.group(2)} by {cap.group(3)} um, not square")
    return float(cap.group(2)), float(loss.group(2)), float(rails[0])


def load_meter(fixture):
    """The line capacitance (pF) on the pin side of each output's meter, which then reads the load device's current."""
    capacitances = set()
    for index in range(1, OUTPUTS + 1):
        meter = re.search(rf"^Vs{index} out{index} line{index} 0$", fixture, re.M)
        load = re.search(rf"^Xload{index} line{index} \S+ column_load$", fixture, re.M)
        line = re.search(rf"^Cline{index} out{index} \S+ (\S+)p$", fixture, re.M)
        if not meter or not load or not line:
            raise DatasheetError(f"output {index} of the fixture no longer has its meter between the line's "
                                 f"capacitance and the load device, which the substrate text states")
        capacitances.add(line.group(1))
    if len(capacitances) != 1:
        raise DatasheetError(f"the fixture's lines differ: {', '.join(sorted(capacitances))} pF")
    return float(capacitances.pop())


def current_text(fixture_path=ROOT / "benches" / "fixture.spice"):
    return (f"the current into each load device, behind the line's {load_meter(fixture_path.read_text()):g} pF")


def period_sentence(substrate):
    typical = substrate[CORNER]
    side, loss, rail = counter_decoupling()
    return (f"A column integrates its bias, so the figure that matters is the clock-period mean of an output's "
            f"deviation. Its largest value in the bench's {WINDOW * 1e6:.2g} us window is "
            f"{resolved(typical['period_mean_pct'], typical['residual_period_pct'])} with the ring and "
            f"{resolved(typical['period_mean_no_ring_pct'], typical['residual_period_pct'])} without it at {CORNER}, "
            f"and the ring cuts it by {ratios(values['period_benefit'] for values in substrate.values())} times "
            f"over the corners. That benefit is for the counter's supply decoupled on the die as the bench builds it, "
            f"by a cap_cmim {side:g} um square with {loss:g} Ohm in series behind {rail:g} Ohm rails. With the cap_cmim "
            f"alone taken out the benefit stays, but with the counter's pads wired straight to it and no cap_cmim the "
            f"period means with and without the ring both fall within {RESOLUTION:g} times the residual, so no benefit "
            f"is resolved there (one-off runs at {CORNER} in the design notes).")


PACKAGE = ("The raw peak depends on the package far more than the clock-period mean does. In the design notes' table "
           "of one change at a time (section Substrate bench), the decoupling alone lowers the peak "
           "several times and the pads' capacitance on the bulk raises it several times, while the clock-period mean "
           "stays about the same.")


def package_text():
    capacitance, loss = pad_model()
    return (f"Every pad of the bench, the counter's included, has {capacitance:g} pF with {loss:g} Ohm in series for the "
            f"loss of its ESD diodes, returned to the die's bulk (the network's far node) and not to board ground. "
            f"The counter's pads therefore put their edges into the substrate.\n\n"
            f"Integration requirement: a decoupling capacitor of {DECOUPLING['capacitance'] * 1e12:g} pF with "
            f"{DECOUPLING['resistance']:g} Ohm in series must be placed between avdd and avss on the die, near the IP. "
            f"It is not drawn in the IP because it serves the analog supply that the IP shares with the array. "
            f"Without it the avdd and avss bond wires ring near 5.5 GHz after every clock edge, and that ringing sets "
            f"most of the raw peak.")


def resolution_sentence(substrate):
    unresolved = [
        name for name, values in substrate.items()
        if min(values["peak_dev_pct"], values["peak_dev_no_ring_pct"]) < RESOLUTION * values["residual_pct"]
    ]
    if not unresolved:
        return ""
    return (f"At {series(unresolved)} a transient peak lies within {RESOLUTION} times the residual of the run "
            "without network, so it is below resolution.")


def band_sentence(substrate):
    starts = [values[named("resolved_from_mhz", suffix)] for values in substrate.values() for suffix in AC_RUNS]
    ends = [values[named("band_ghz", suffix)] for values in substrate.values() for suffix in AC_RUNS]
    return (f"The AC run drives the counter's ground and takes the transfer to the worst output, in percent of its DC "
            f"current per volt. Only frequencies inside the network's quasi-static band count, and of those only the "
            f"ones where ngspice's two solvers (Sparse and KLU) agree within {SOLVER_AGREEMENT:.0%}. The solvers agree "
            f"from {frequency(min(starts) / 1e3)} to {frequency(max(starts) / 1e3)} up, depending on the run, and the "
            f"band ends at {span(ends, 'GHz')}. With the "
            f"bulk tied, the network's far node returns to board ground through the die's other ties "
            f"({FAR_TIES['resistance']:g} Ohm and {FAR_TIES['inductance'] * 1e9:g} nH).")


def benefit_sentence(substrate, boundary=""):
    """The ring's worst in-band benefit over the corners on one bulk boundary, with the ratio of maxima."""
    key = f"ring_benefit{boundary}"
    corner_name = min(substrate, key=lambda name: substrate[name][key])
    values = substrate[corner_name]
    return (f"With the bulk {BOUNDARIES[boundary]}, the transfer without the ring is at least {values[key]:.2f} times "
            f"that with it at every frequency inside the band, the worst point lying at {frequency(values[f'{key}_ghz'])} "
            f"at {corner_name}, and the ratio of the two maxima is "
            f"{ratios(values[f'{key}_of_maxima'] for values in substrate.values())}.")


def tied_period_sentence(substrate):
    ran = {name: values for name, values in substrate.items() if "period_benefit_tied" in values}
    where = "at every corner" if len(ran) == len(substrate) else f"at {series(ran)} only"
    means = series(
        f"{resolved(values['period_mean_tied_pct'], values['residual_period_pct'])} with the ring and "
        f"{resolved(values['period_mean_no_ring_tied_pct'], values['residual_period_pct'])} without"
        + (f" at {name}" if len(ran) > 1 else "")
        for name, values in ran.items()
    )
    return (f"The tied transients run {where}, where the clock-period mean is {means}, so the ring cuts it by "
            f"{ratios(values['period_benefit_tied'] for values in ran.values())} times.")


def rising_sentence(rising):
    if not rising:
        return ""
    runs = series(f"the transfer {AC_RUNS[suffix]} at {name} ({frequency(ghz)})" for name, suffix, ghz in rising)
    if len(rising) == 1:
        return f"The maximum of {runs} lies on the last resolved point of the band and may still be rising."
    return f"The maxima of {runs} lie on the last resolved point of the band and may still be rising."


def transient_table(substrate):
    lines = ["| Corner | Period mean, ring | Period mean, no ring | Peak, ring | Peak, no ring "
             "| Residual, period mean and peak |", "|---|---|---|---|---|---|"]
    lines += [
        f"| {name} | {number(values['period_mean_pct'])} % | {number(values['period_mean_no_ring_pct'])} % "
        f"| {number(values['peak_dev_pct'])} % | {number(values['peak_dev_no_ring_pct'])} % "
        f"| {number(values['residual_period_pct'])} %, {number(values['residual_pct'])} % |"
        for name, values in substrate.items()
    ]
    return "\n".join(lines)


def transfer_table(substrate):
    lines = ["| Corner | Floating, ring | Floating, no ring | Tied, ring | Tied, no ring |", "|---|---|---|---|---|"]
    for name, values in substrate.items():
        cells = [f"{number(values[named('transfer_pct_per_v', suffix)])} %/V at "
                 f"{frequency(values[named('transfer_peak_ghz', suffix)])}" for suffix in AC_RUNS]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def benefit_table(substrate):
    lines = ["| Corner | Floating, worst in band | Floating, ratio of maxima | Tied, worst in band "
             "| Tied, ratio of maxima | Period mean, floating | Period mean, tied |", "|---|---|---|---|---|---|---|"]
    for name, values in substrate.items():
        cells = []
        for boundary in BOUNDARIES:
            key = f"ring_benefit{boundary}"
            cells += [f"{values[key]:.2f} at {frequency(values[f'{key}_ghz'])}", f"{values[f'{key}_of_maxima']:.2f}"]
        cells.append(f"{values['period_benefit']:.2f}")
        cells.append(f"{values['period_benefit_tied']:.2f}" if "period_benefit_tied" in values else "not run")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def record_text(record):
    """The settled shift of make substrate-record, beside the lobe, as a paragraph and a table."""
    runs = record["runs"]
    periods, settled_periods = runs["ring"]["periods"], runs["ring"]["settled_periods"]
    first = periods - settled_periods
    floor = abs(runs["no network"]["settled_pct"])
    lines = ["| Run | Lobe | Settled shift | Spread of the settled period means |", "|---|---|---|---|"]
    for name in RECORD_RUNS:
        values = runs[name]
        settled = f"{number(values['settled_pct'])} % (out{values['settled_output']})"
        if name == "no network":
            settled += ", the resolution"
        elif abs(values["settled_pct"]) < RESOLUTION * floor:
            settled += ", below resolution"
        lines.append(f"| {name} | {number(values['lobe_pct'])} % (out{values['lobe_output']}) | {settled} "
                     f"| {number(values['settled_spread_pct'])} % |")
    intro = (f"The bench's window holds only the first lobe of the response. While the counter keeps running, the "
             f"outputs then hold a shift, which a record of one whole counter cycle measures: {periods} clock "
             f"periods ({record['window_us']:.4g} us from the first edge) at {record['corner']}, on "
             f"{record['netlist']} with the bulk floating, made by {record['generated_by']} and written "
             f"{record['written']}. The lobe is the largest clock-period mean of periods 0 to {first - 1} and the "
             f"settled shift the mean over periods {first} to {periods - 1}, both of the worst output in percent of "
             f"its quiet baseline and with their sign. The run without network is the resolution, and a settled "
             f"shift under {RESOLUTION} times its own is below resolution.")
    text = intro + "\n\n" + "\n".join(lines)
    ring, no_ring = abs(runs["ring"]["settled_pct"]), abs(runs["no ring"]["settled_pct"])
    if min(ring, no_ring) >= RESOLUTION * floor:
        text += f"\n\nWithout the ring the settled shift is {no_ring / ring:.2f} times that with it."
    return text


def record_sentence(record):
    """The settled shift in one sentence, for README.md."""
    runs = record["runs"]
    floor = abs(runs["no network"]["settled_pct"])

    def shift(name):
        value = runs[name]["settled_pct"]
        return f"{number(value)}%" + (" (below resolution)" if abs(value) < RESOLUTION * floor else "")

    return (f"A record of one whole counter cycle at {record['corner']}, made by {record['generated_by']} and written "
            f"{record['written']}, puts the worst output's settled shift after the first lobe at {shift('ring')} with "
            f"the ring and {shift('no ring')} without, against {number(runs['no network']['settled_pct'])}% without "
            f"network. Its lobe is {number(runs['ring']['lobe_pct'])}% with the ring and "
            f"{number(runs['no ring']['lobe_pct'])}% without.")


def return_label(path):
    count = WIRES.get(path)
    if count is None:
        return path.replace("_", "-")
    return f"{count} bond wire{'s' if count > 1 else ''}"


def ring_return_sentence(name):
    """The integration requirement on the ring's return, as the substrate bench models it."""
    if name not in RING_RETURN_NAMES:
        raise DatasheetError(f"the substrate bench has no ring return {name} (its returns: {', '.join(RETURN_COST)})")
    text = f"Integration requirement: the ring must return to board ground through {RING_RETURN_NAMES[name]}"
    if name in WIRES:
        together = " together with their mutual inductance" if WIRES[name] > 1 else ""
        text += f" (about {parallel_inductance(WIRES[name]) * 1e9:.2f} nH{together})"
    return text + ", as the substrate bench models it."


def cheapest_return(substrate):
    """The first return in order of cost whose worst in-band benefit is within RETURN_MARGIN of the best, everywhere."""
    for path in RETURN_COST:
        if all(values[f"ring_benefit{boundary}_{path}"]
               >= (1 - RETURN_MARGIN) * max(values[f"ring_benefit{boundary}_{other}"] for other in RETURN_COST)
               for values in substrate.values() for boundary in BOUNDARIES):
            return path
    return None


def bare_sentence(substrate):
    """The ring and its return against a die with neither, where the return's own resonance shows."""
    worst = {boundary: min(values[f"ring_benefit{boundary}_bare"] for values in substrate.values())
             for boundary in BOUNDARIES}
    where = {boundary: min(substrate.values(), key=lambda values: values[f"ring_benefit{boundary}_bare"])[
        f"ring_benefit{boundary}_bare_ghz"] for boundary in BOUNDARIES}
    text = (f"These benefits compare the same package, the ring's pad and return kept on the die without the ring. "
            f"Against a die with neither, the worst in-band ratio is {worst['']:.2f} floating at "
            f"{frequency(where[''])} and {worst['_tied']:.2f} tied at {frequency(where['_tied'])}.")
    if min(worst.values()) < 1:
        text += (" There the ring's pad and its return resonate and carry more of the counter's ground to the "
                 "outputs than a die without them, so the ring's return must be as short as the package allows.")
    return text


def return_choice_sentences(substrate):
    text = (f"The bench sweeps every return at every corner on both boundaries and uses the cheapest in pads and "
            f"wires ({series(return_label(path) for path in RETURN_COST)}, in that order) whose worst in-band benefit "
            f"stays within {RETURN_MARGIN:.0%} of the best return's on both boundaries.")
    pick = cheapest_return(substrate)
    if pick == RING_RETURN:
        text += " This run's figures keep that choice at every corner."
    elif pick is None:
        text += " In this run no return stays that close to the best at every corner, so the choice must be made again."
    else:
        text += f" By this run's figures that is {RING_RETURN_NAMES[pick]}, so the choice must be made again."
    below = [path for path in RETURN_COST if path in WIRES and any(
        values[f"ring_benefit{boundary}_{path}"] < 1 for values in substrate.values() for boundary in BOUNDARIES)]
    if below:
        text += (f" The wire returns ring against their pad above about 7 GHz, which takes the worst in-band benefit "
                 f"of {series(return_label(path) for path in below)} below 1.")
    return text


def return_table(substrate):
    names = list(substrate)
    lines = ["| Ring return | " + " | ".join(f"{name}, floating | {name}, tied" for name in names) + " |",
             "|---|" + "---|---|" * len(names)]
    for path in RETURN_COST:
        label = RING_RETURN_NAMES[path] + (" (in use)" if path == RING_RETURN else "")
        cells = [f"{values[f'ring_benefit{boundary}_{path}']:.2f}" for values in substrate.values()
                 for boundary in BOUNDARIES]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def substrate_section(f):
    substrate = f["substrate"]
    paragraphs = [
        f"The substrate bench of the same run places the reference beside an 8-bit counter clocked at "
        f"{1e-6 / PERIOD:.0f} MHz, {AGGRESSOR_UM} um away, with the extracted core's device bodies on a "
        f"method-of-images substrate network of resistors and capacitors. The counter is preset to {PRESET_VALUE} so "
        f"that its first edge toggles every bit. The bulk is floating (the worse case) unless a figure says it is "
        f"tied, and the column loads sit on the on-chip avss. Every figure reads {current_text()}, which is the "
        f"current that sets a column's bias.",
        f"{period_sentence(substrate)} {PACKAGE}",
        transient_table(substrate),
        " ".join(part for part in ("The residual is the same transient with the network left out.",
                                   resolution_sentence(substrate)) if part),
        package_text(),
        record_text(f["record"]),
        band_sentence(substrate),
        transfer_table(substrate),
        " ".join(part for part in (rising_sentence(f["rising"]), "The ring's benefit is the worst ratio, frequency "
                                   "by frequency inside the band, of the transfer without the ring to that with it, "
                                   "and the ratio of the two maxima stands beside it. The period mean's benefit is "
                                   "the same ratio of the clock-period means, where the transient ran.") if part),
        benefit_table(substrate),
        " ".join([benefit_sentence(substrate, ""), benefit_sentence(substrate, "_tied"), tied_period_sentence(substrate),
                  "The plot shows the deviation and the transfer at tt with the bulk floating (extracted core with "
                  "the substrate network)."]),
        "![Substrate deviation](plots/substrate.png)",
        f"{ring_return_sentence(RING_RETURN)} {return_choice_sentences(substrate)} {bare_sentence(substrate)} An integrator can choose another "
        f"return by its worst in-band benefit below:",
        return_table(substrate),
    ]
    return "\n\n".join(paragraph for paragraph in paragraphs if paragraph)


def write_document(path, facts):
    f = facts
    entries = f["entries"]
    locked = [entry for entry in entries if entry["row"]["name"] in f["locked"] and not entry["row"].get("stretch")]
    stretch = [entry for entry in entries if entry["row"].get("stretch")]
    own = [entry for entry in entries if entry["row"]["name"] not in f["locked"]]
    codes = {where: int(value) for where, value, _, _ in f["values"].get("trim_reach_low", [])}
    peaks = f["peaks"]
    out_peak = max(peaks, key=lambda peak: peak[2])
    idd_peak = max(peaks, key=lambda peak: peak[3])
    trim_mean = f["runs"]["trim"][1].mean(axis=1)
    model = f["model"]
    agreement = entry_of(entries, "model_agreement")
    transistors = f["own_netlist"]
    agreement_text = (
        f"The model_agreement row reads {number(agreement['value'])}% against its 1% limit ({agreement['status']})."
        if agreement["value"] is not None
        else f"The model_agreement row has no figure in this run ({agreement['status']})."
    )
    what_text = f" Its curves file notes: {model['what'].rstrip('.')}." if model["what"] else ""
    model_text = f["model_text"]
    line = entry_of(entries, "line_sensitivity")
    line_tt = [value for where, value, _, _ in f["values"].get("line_sensitivity", []) if where == CORNER]
    line_text = (
        f"The line bench gives {number(line_tt[0])} %/V at tt and {number(line['value'])} %/V "
        f"at {place(line['where'])}, its worst corner."
        if line_tt and line["value"] is not None
        else "The line bench has no figure at tt in this run."
    )
    overshoot_text = overshoot_sentence(peaks)
    steps = np.diff(trim_mean)
    monotonic_text = (
        "A higher code raises the current at every step."
        if np.all(steps > 0)
        else f"The current is not monotonic in the code: it falls at {int(np.sum(steps <= 0))} steps."
    )
    loop_text = "The phase margin is " + ", ".join(
        f"{margin:.1f} deg at {name} (crossover {crossing / 1e6:.2f} MHz)" for name, (_, _, margin, crossing) in f["loops"].items()
    ) + "."

    text = f"""<!-- generated by make datasheet from the runs named below; edit wacbiasguard/datasheet.py instead -->
# wacbiasguard datasheet

wacbiasguard is a 10 uA current reference with eight cascoded outputs and a P+ guard ring, built on IHP SG13G2 with sg13_hv MOS devices, npn13G2 bipolars and rppd resistors. It runs from one supply of 2.7 to 3.6 V over -40 to 125 C. A current-mode bandgap sets the current, a two-stage op-amp closes its loop, a start-up circuit gets it going and a cascoded PMOS mirror copies it to the outputs. The current is trimmed once at 27 C and 3.3 V by a 5-bit code on pins, and the specification asks that every output then stay within 5% of 10 uA over supply, temperature and process.

## Pins

{pin_table(f["ports"])}

Each output is meant for a diode-connected NMOS column load near 1 V. The testbenches load every output with a diode-connected sg13_hv_nmos (W/L 4 um / 4 um) behind 1 pF of line, and drive each trim pin from avdd or avss through 10 kOhm.

## Electrical characteristics

The figures come from {run_line(f["report"], "wacbiasguard")}. A row must hold at every corner and point listed under its conditions, and its figure is the worst value over them. The netlist column says which blocks the bench simulated from their extracted layout.

{corner_table(f["corners"])}

{characteristics_table(locked, f["corners"])}

A pending row is not yet signed off, whatever its figure. The stretch rows gate nothing:

{characteristics_table(stretch, f["corners"])}

The same run holds our own rows on start-up from every state, on the npn13G2 collector-emitter voltage over the start-up transients, over mismatch and on the trim's reach:

{characteristics_table(own, f["corners"])}

## Area

The core (generator, op-amp and guard ring) is {number(f["area"])} um2 (core.area_um2), from {run_line(f["core_report"], "core")}, in which the kit's DRC deck finds {f["drc"]} and LVS reports {f["lvs"]}. The start-up, mirror and trim blocks have no layout yet and are simulated as schematics.

![The drawn core](core_layout.png)

## Output current

{model_text}, and the model and the transistors agree over temperature as below, at tt and code 18.{what_text} {agreement_text}

![Output current against temperature](plots/temperature.png)

Against supply the outputs move by {f["line"]:.3g} %/V in our own sweep at tt ({transistors}). {line_text}

![Output current against supply](plots/supply.png)

A trim code counts from trim4 (MSB) to trim0, and a bit at avdd shorts its segment in each trim section. {monotonic_text} At tt the current runs from {trim_mean[0]:.3g} uA at code 0 to {trim_mean[-1]:.3g} uA at code 31, about {(trim_mean[-1] - trim_mean[0]) / (len(trim_mean) - 1) / 10.0 * 100:.2f}% of 10 uA a step ({transistors}). The trim search picks the code that brings the worst output nearest 10 uA at 27 C and 3.3 V, which came out {", ".join(f"{code} at {where}" for where, code in codes.items())}.

![Output current against trim code](plots/trim.png)

The trim switches are sg13_hv_nmos devices whose gates are driven from avdd through the trim pins, so at the fast corner they see the full 3.6 V supply on their gates.

## Start-up

The settling row above asks every output to be within 1% of its final value 20 us after a 10 us supply ramp. {overshoot_text} The peaks below come from the startup bench of the same run, and no limit applies to them:

{peak_table(peaks)}

The largest peaks are {out_peak[2]:.1f} uA on an output ({out_peak[0]}, {number(out_peak[1])} C) and {idd_peak[3]:.0f} uA from the supply ({idd_peak[0]}, {number(idd_peak[1])} C). The waveform below comes from our own run at tt ({transistors}).

![Start-up](plots/startup.png)

## Loop stability

The loop bench breaks the loop between amp_out and pgate with Tian's probe, in the whole reference at its working point. The curves are the bench's own data from the signoff run ({f["loop_netlist"]}). {loop_text}

![Loop gain and phase](plots/loop.png)

## Substrate coupling

""" + substrate_section(f) + f"""

## Noise

The output current noise of one output comes from the model's .noise run of the whole reference at tt. It is a small-signal estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. The white level is {number(model["white"])} pA/rtHz and the 1/f corner {number(model["corner_hz"])} Hz.

![Output noise](plots/noise.png)
"""
    Path(path).write_text(text)


def read_inputs(build, model_folder, locked_rows=None, own_rows=None, record=RECORD):
    """What the datasheet and README.md share, checked: reports, rows, model, benches' logs and substrate record."""
    signoff = Path(build) / "signoff"
    spec = signoff / "wacbiasguard" / "spec"
    report = read_report(signoff / "wacbiasguard" / "report.json")
    core_report = read_report(signoff / "core" / "report.json")
    values = read_values(spec / "values.csv")
    limits, corners = read_limits(ROOT / "signoff" / "wacbiasguard.limits.toml")
    own, _ = read_limits(ROOT / "signoff" / "wacbiasguard.toml")
    locked_rows = limits if locked_rows is None else locked_rows
    own_rows = own if own_rows is None else own_rows
    model = read_model(Path(model_folder) / CORNER if model_folder else spec / "model" / CORNER)
    substrate_record = read_record(record)
    area = core_report["figures"].get("core.area_um2")
    if not isinstance(area, (int, float)) or area <= 0:
        raise DatasheetError(f"{signoff / 'core' / 'report.json'} holds no core.area_um2")
    substrate, rising = substrate_figures(spec)
    return {
        "spec": spec, "report": report, "core_report": core_report, "values": values, "corners": corners,
        "locked": {row["name"] for row in locked_rows}, "model": model, "model_folder": model_folder,
        "area": float(area), "drc": check_text(core_report, "drc"), "lvs": check_text(core_report, "lvs"),
        "entries": with_transients(figure_rows(locked_rows + own_rows, values, report, spec)),
        "peaks": startup_peaks(spec), "substrate": substrate, "rising": rising, "record": substrate_record,
    }


def generate(build, doc, model_folder, work, readme_path, record=RECORD):
    # readme imports this module's readers, so it is loaded here
    from . import readme

    build, doc = Path(build), Path(doc)

    # inputs, all checked before anything runs
    readme.check(readme_path)
    inputs = read_inputs(build, model_folder, record=record)
    spec, report, values, model = inputs["spec"], inputs["report"], inputs["values"], inputs["model"]
    model_run = "make model" if model_folder else "model bench"
    layout_png = ROOT / "doc" / "core_layout.png"
    if not layout_png.exists():
        raise DatasheetError(f"{layout_png} is missing: run python3 layout/core.py build/core.gds --png doc/core_layout.png")
    transient, transfer = substrate_curves(spec / "substrate" / CORNER)
    loops = loop_curves(spec, values)
    blocks = readme.blocks(readme.gather(inputs))

    extracted = build / "core_extracted.spice"
    netlist = extracted.read_text() if extracted.exists() else ""
    own_netlist = "extracted core, other blocks schematic" if netlist else "all blocks schematic"
    runs = own_runs(work, netlist)

    # plots
    plot_folder = doc / "plots"
    run_name = f"signoff run {report['date']}"
    plots.temperature(plot_folder / "temperature.png", model["curves"]["temp_c"], model["curves"]["transistors_ua"],
                      model["curves"]["model_ua"], f"{model_run} at tt, transistors with the extracted core")
    plots.supply(plot_folder / "supply.png", *runs["supply"], f"datasheet run at tt, {own_netlist}")
    chosen = {where: int(value) for where, value, _, _ in values.get("trim_reach_low", [])}.get(CORNER, CODE)
    plots.trim(plot_folder / "trim.png", *runs["trim"], chosen, f"datasheet run at tt, {own_netlist}")
    plots.startup(plot_folder / "startup.png", *runs["startup"], f"datasheet run at tt, {own_netlist}")
    loop_netlist = netlist_of(spec, "loop")
    plots.loop(plot_folder / "loop.png", loops, f"loop bench, {run_name}, {loop_netlist}")
    plots.substrate(plot_folder / "substrate.png", transient, transfer,
                    f"substrate bench, {run_name}, extracted core on the network")
    plots.noise(plot_folder / "noise.png", model["noise"]["freq_hz"], model["noise"]["noise_a_rthz"], model["white"],
                model["corner_hz"], f"{model_run} at tt, .noise of the whole reference (small-signal estimate)")
    if layout_png.resolve() != (doc / "core_layout.png").resolve():
        shutil.copyfile(layout_png, doc / "core_layout.png")

    facts = dict(
        inputs, ports=ports(ROOT / "cells" / "wacbiasguard.spice"), runs=runs, own_netlist=own_netlist,
        loop_netlist=loop_netlist, line=line_pct_per_v(*runs["supply"]), loops=loops,
        model_text="The model bench of the same signoff run fits the model to its block runs" if model_run == "model bench"
        else "make model fits the model to its block runs",
    )
    write_document(doc / "datasheet.md", facts)
    readme.update(readme_path, blocks)
    return doc / "datasheet.md"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wacbiasguard.datasheet", description=__doc__)
    parser.add_argument("--build", default="build", help="the build folder with signoff's runs")
    parser.add_argument("--doc", default="doc", help="where datasheet.md and plots/ go")
    parser.add_argument("--model", help="a folder of make model (default: the model bench of the signoff run)")
    parser.add_argument("--work", help="folder of the datasheet's own runs (default: BUILD/datasheet)")
    parser.add_argument("--readme", default="README.md", help="the README whose marked blocks take the run's figures")
    parser.add_argument("--record", default=str(RECORD), help="the settled shift of make substrate-record")
    arguments = parser.parse_args(argv)
    build = Path(arguments.build)
    try:
        path = generate(build, Path(arguments.doc), arguments.model, arguments.work or build / "datasheet",
                        Path(arguments.readme), Path(arguments.record))
    except (DatasheetError, SpiceError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path} and the blocks of {arguments.readme}")
    return 0


if __name__ == "__main__":
    # Run the package's copy of this module: readme.py imports that one, and its errors
    # are not this copy's DatasheetError.
    from wacbiasguard import datasheet

    sys.exit(datasheet.main())
