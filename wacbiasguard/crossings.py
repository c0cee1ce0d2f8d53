"""Each block's shortest bench once at the crossings of the specification's ranges, outside CI."""

import argparse
import dataclasses
import json
import re
import subprocess
import sys
import time
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "wacbiasguard.toml"
LIMITS = ROOT / "signoff" / "wacbiasguard.limits.toml"


@dataclasses.dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    passives: str
    temp: float
    vdd: float
    why: str


# Every crossing sets res, cap and hbt together. The kit's wcs sections give the
# highest resistance, the largest capacitance and the slowest bipolars.
CROSSINGS = (
    Crossing("ss_cold", "ss", "wcs", -40, 2.7, "slow and cold at the low supply, least headroom (the slow corner itself)"),
    Crossing("ss_hot", "ss", "wcs", 125, 2.7, "slow and hot at the low supply: highest trim switch resistance"),
    Crossing("ff_hot_low", "ff", "bcs", 125, 2.7, "fast and hot at the low supply"),
    Crossing("ff_cold_high", "ff", "bcs", -40, 3.6, "fast and cold at the high supply: most loop gain and crossover"),
    Crossing("ss_bcs_cold", "ss", "bcs", -40, 2.7, "slow MOS against best-case passives, cold at the low supply"),
    Crossing("ss_bcs_hot", "ss", "bcs", 125, 2.7, "slow MOS against best-case passives, hot at the low supply"),
    Crossing("ff_wcs_cold", "ff", "wcs", -40, 3.6, "fast MOS against worst-case passives, cold at the high supply"),
    Crossing("ff_wcs_hot", "ff", "wcs", 125, 2.7, "fast MOS against worst-case passives, hot at the low supply"),
)

# the shortest bench of each block
BENCHES = {
    "loop": "generator and op-amp (core): loop break, operating point and phase margin",
    "startup": "start-up: 10 us supply ramp from zero state",
    "line": "mirror: supply sweep 2.7 to 3.6 V",
    "trim": "trim: code search at 27 C and 3.3 V, then the crossing's point",
}

# figures shown in the summary, by bench
SHOWN = {
    "loop": ("op_out_min_ua", "op_out_max_ua", "phase_margin_deg", "crossover_mhz"),
    "line": ("line_pct_per_v", "op_out_min_ua", "op_out_max_ua"),
    "startup": ("settle_error_pct", "final_min_ua", "final_max_ua", "injection_na", "out_peak_ua", "idd_peak_ua"),
    "trim": ("trim_code", "out_error_pct"),
}


class CrossingError(Exception):
    """The crossing run could not be set up or read."""


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise CrossingError(f"can't write {value!r} to TOML")


def table(header, entries):
    return "\n".join([header] + [f"{key} = {toml_value(value)}" for key, value in entries.items()])


def crossing_rows(rows):
    """The rows on these benches, at the corner's own point, without mismatch or a typical-only scope."""
    chosen = []
    for row in rows:
        bench = row.get("figure", "").split(".")[0]
        if bench not in BENCHES or row.get("stretch") or row.get("samples") or row.get("corners") == ["tt"]:
            continue
        kept = {key: value for key, value in row.items() if key not in ("at", "corners", "reason")}
        chosen.append(kept)
    return chosen


def config_text(config, limits):
    """A signoff configuration with the crossings as its corners and the benches' rows."""
    benches = [dict(bench) for bench in config.get("bench", []) if bench["name"] in BENCHES]
    for bench in benches:
        # With one run a crossing, signoff can't tell a cold injection of picoamperes from a
        # figure printed without its prefix.
        if bench["name"] == "startup":
            bench["as_printed"] = sorted(set(bench.get("as_printed", [])) | {"injection_na"})
    missing = sorted(set(BENCHES) - {bench["name"] for bench in benches})
    if missing:
        raise CrossingError(f"{CONFIG.name} has no bench {', '.join(missing)}")
    rows = crossing_rows(limits.get("spec", []) + config.get("spec", []))
    if not rows:
        raise CrossingError("no row reads these benches")

    parts = [
        "# written by python -m wacbiasguard.crossings; not a sign-off configuration",
        table("", {"kind": limits["kind"], "kit": limits["kit"]}).strip(),
        table("[models]", limits["models"]),
        table("[library]", config["library"]),
    ]
    parts += [table("[[cell]]", cell) for cell in config.get("cell", [])]
    for crossing in CROSSINGS:
        corner = {"name": crossing.name, "process": crossing.process, "vdd": crossing.vdd, "temp": crossing.temp}
        corner |= {part: crossing.passives for part in ("res", "cap", "hbt")}
        parts.append(table("[[corner]]", corner))
    parts += [table("[[bench]]", bench) for bench in benches]
    parts += [table("[[spec]]", row) for row in rows]
    return "\n\n".join(parts) + "\n", [row["name"] for row in rows]


NETLISTS = re.compile(r"^Not a sign-off\. ([^;]*);")
FIGURES = re.compile(r"^(\w+) (\w+): (.*)$")
ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")
PAIR = re.compile(r"^(\w+)=(\S+)$")


def read_sim(text, crossing, rows):
    """Figures by bench and row verdicts from the printout of one signoff sim."""
    figures, faults, verdicts, netlists = {}, {}, {}, "not reported"
    for line in text.splitlines():
        if match := NETLISTS.match(line):
            netlists = match[1]
        elif match := ROW.match(line):
            verdicts[match[1]] = (match[2], match[3])
        elif (match := FIGURES.match(line)) and match[2] == crossing and match[1] in BENCHES:
            pairs = [PAIR.match(part.strip()) for part in match[3].split(", ")]
            if all(pairs):
                figures[match[1]] = {pair[1]: float(pair[2]) for pair in pairs}
            else:
                faults[match[1]] = match[3]
    for bench in BENCHES:
        if bench not in figures and bench not in faults:
            faults[bench] = "no figures printed"
    for row in rows:
        if row not in verdicts:
            verdicts[row] = ("not measured", "no verdict printed")
    return figures, faults, verdicts, netlists


def shown(path):
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def run_crossing(config_path, crossing, out, cores):
    command = ["signoff", "sim", shown(config_path), *BENCHES, "--corner", crossing.name,
               "--out", shown(out / crossing.name), "-j", str(cores)]
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=3600)
        text = result.stdout + result.stderr
    except (OSError, subprocess.TimeoutExpired) as error:
        text = f"error: {error}"
    seconds = time.monotonic() - start
    (out / f"{crossing.name}.log").write_text(" ".join(command) + "\n" + text)
    return text, seconds, " ".join(command)


def number(value):
    return f"{value:.4g}" if isinstance(value, float) else str(value)


def summary(results, rows, started, commands, drawn=()):
    lines = [
        "# Crossings",
        "",
        "The corners of the specification move process, supply and temperature together. The crossings "
        "run each block's shortest bench once where they move apart, to find a block that only works at the "
        "three corners. Every crossing sets the kit's res, cap and hbt sections together, so \"passives\" "
        "below means all three. We run them outside CI with `make crossings`, which calls "
        "`python -m wacbiasguard.crossings`. It writes a signoff configuration with the crossings as corners "
        "to build/crossings/crossings.toml and runs `signoff sim` once per crossing, so the rows are judged "
        "by signoff against the same limits as in CI. Rows that need mismatch samples or that hold at the "
        "typical corner alone are left out. Drawn blocks are simulated as the main configuration "
        "says, from their extraction, and the run section names the netlists.",
        "",
        "The first run stopped at ff_wcs_cold, where ngspice's transient fallback stalled in Q1 on the first "
        "point of the line sweep. The line bench now reaches its first supply point by a start-up transient of "
        "its own (optran) and steps the supply from there in a transient, instead of a DC sweep. A crossing with "
        "mixed passives can't be a corner of the locked "
        "limits, so that case stays here and not in CI.",
        "",
        "## Crossings",
        "",
        "| Crossing | MOS | Passives | Temperature (C) | Supply (V) | Why |",
        "|---|---|---|---|---|---|",
    ]
    lines += [f"| {c.name} | {c.process} | {c.passives} | {c.temp:g} | {c.vdd:g} | {c.why} |" for c in CROSSINGS]
    lines += ["", "## Benches", "", "| Bench | Block and stimulus |", "|---|---|"]
    lines += [f"| {bench} | {words} |" for bench, words in BENCHES.items()]

    lines += ["", "## Figures", ""]
    for bench, names in SHOWN.items():
        lines += [f"### {bench}", "", "| Crossing | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
        for crossing, (figures, faults, _, _, _) in results.items():
            if bench in figures:
                cells = [number(figures[bench].get(name, "missing")) for name in names]
            else:
                cells = ["failed"] + [""] * (len(names) - 1)
            lines.append(f"| {crossing} | " + " | ".join(cells) + " |")
        lines.append("")

    lines += ["## Verdicts", ""]
    failures = []
    for crossing, (_, faults, verdicts, _, _) in results.items():
        for bench, fault in faults.items():
            failures.append(f"- {crossing}, bench {bench}: {fault}")
        for row in rows:
            status, words = verdicts[row]
            if not status.startswith("met"):
                failures.append(f"- {crossing}, row {row}: {status}, {words}")
    if failures:
        lines += ["These rows were missed or could not be measured:", ""] + failures
    else:
        lines.append(f"Every row ({', '.join(rows)}) was met at every crossing.")

    lines += ["", "## Run", ""]
    lines.append(f"This run started at {started} (UTC). Each crossing took, in seconds of wall-clock time:")
    lines += ["", "| Crossing | Time (s) | Netlists | Command |", "|---|---|---|---|"]
    extracted = f"; extraction of {', '.join(drawn)}" if drawn else ""
    lines += [f"| {crossing} | {results[crossing][3]:.0f} | {results[crossing][4]}{extracted} | `{commands[crossing]}` |"
              for crossing in results]
    return "\n".join(lines) + "\n", failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wacbiasguard.crossings", description=__doc__)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.md")
    parser.add_argument("--cores", type=int, default=3)
    parser.add_argument("--only", help="crossings to run, with commas between them")
    arguments = parser.parse_args(argv)

    try:
        config = tomllib.loads(CONFIG.read_text())
        limits = tomllib.loads(LIMITS.read_text())
        text, rows = config_text(config, limits)
        chosen = [crossing for crossing in CROSSINGS if not arguments.only or crossing.name in arguments.only.split(",")]
        if not chosen:
            raise CrossingError(f"no crossing named {arguments.only}")
    except (OSError, KeyError, tomllib.TOMLDecodeError, CrossingError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    out = (ROOT / arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    config_path = out / "crossings.toml"
    config_path.write_text(text)
    started = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M")

    results, commands = {}, {}
    for crossing in chosen:
        printout, seconds, commands[crossing.name] = run_crossing(config_path, crossing, out, arguments.cores)
        figures, faults, verdicts, netlists = read_sim(printout, crossing.name, rows)
        results[crossing.name] = (figures, faults, verdicts, seconds, netlists)
        print(f"{crossing.name}: {len(faults)} bench faults, "
              f"{sum(not verdicts[row][0].startswith('met') for row in rows)} rows not met, {seconds:.0f} s")

    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    document, failures = summary(results, rows, started, commands, drawn)
    (ROOT / arguments.doc).write_text(document)
    (out / "summary.md").write_text(document)
    for failure in failures:
        print(failure)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
