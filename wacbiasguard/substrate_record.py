"""The settled shift: one full counter cycle beside the reference, with and without the ring, at tt.

After the first lobe of the response (about 14 clock periods) the outputs do not
return to their quiet baseline: they hold a small shift while the counter runs.
The bench's window (0.15 us) sees only the lobe, so this record runs the whole
cycle of the 8-bit counter (256 periods, 2.56 us) outside CI and writes the lobe
and the settled shift of each run, with the run without network as the resolution.

make substrate-record
python -m wacbiasguard.substrate_record --netlist build/core_extracted.spice --doc doc/substrate_record.md \
    --figures doc/substrate_record.json
"""

import argparse
import json
import sys
from datetime import datetime, timezone
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import counter
from .spice import SpiceError, run_ngspice
from .substrate_bench import (
    BASELINE, CURRENTS, NETWORKS, PERIOD, QUIET, RESOLUTION, RING_RETURN, RING_RETURN_NAMES, MeasureError, baseline,
    clock_edges, count_at, network_file, percent, period_means, point, prepare, read_table, transient_deck, COUNT,
    PRESET_VALUE,
)

GENERATOR = "make substrate-record (python -m wacbiasguard.substrate_record)"

# one full cycle of the 8-bit counter, from the first edge to the end of its 256th period
CYCLE = 2 ** counter.WIDTH
RECORD_WINDOW = 5e-9 + CYCLE * PERIOD
# the lobe is over by this period; the settled shift is the mean from here to the cycle's end
SETTLED_FROM = 14

# name, network of make substrate (None: bodies on avss, no substrate), far boundary
# The die without the ring has no ring pad either.
RUNS = [
    ("ring", "ring", "floating"),
    ("no ring", "no_ring", "floating"),
    ("no network", None, "floating"),
]


def signed_worst(values):
    """The value of largest size, with its sign, and its index; the first on a tie."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to choose a worst from")
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index


def record_figures(times, columns, vdd_logic, window=RECORD_WINDOW, settled_from=SETTLED_FROM):
    """Lobe and settled shift of the worst output, in percent of its quiet baseline, signs kept."""
    held = count_at(times, [columns[name] for name in COUNT], QUIET, vdd_logic)
    if held != PRESET_VALUE:
        raise MeasureError(f"the counter holds {held}, not {PRESET_VALUE}, when the clock starts")
    edges = clock_edges(QUIET, QUIET + window)
    if edges.size <= settled_from:
        raise MeasureError(f"{edges.size} clock periods leave none after period {settled_from}")
    lobes, settled, spreads = [], [], []
    for name in CURRENTS:
        base = baseline(times, columns[name], QUIET - BASELINE, QUIET)
        means = percent(period_means(times, columns[name], base, edges), base)
        lobes.append(signed_worst(means[:settled_from])[0])
        tail = means[settled_from:]
        settled.append(float(np.mean(tail)))
        spreads.append(float(np.std(tail)))
    lobe, lobe_output = signed_worst(lobes)
    shift, shift_output = signed_worst(settled)
    return {
        "lobe_pct": lobe,
        "lobe_output": lobe_output + 1,
        "settled_pct": shift,
        "settled_output": shift_output + 1,
        "settled_spread_pct": spreads[shift_output],
        "periods": int(edges.size),
        "settled_periods": int(edges.size - settled_from),
    }


def run_one(folder, models, cells, network, counter_file, vdd_logic, kind, window, reuse):
    """One record; reuse reads a waveform that an earlier record left in folder."""
    folder = Path(folder)
    text, saved = transient_deck(models, cells, network, counter_file, kind, True, RING_RETURN, window, ring_pad=False)
    seconds = None
    if not reuse:
        _, seconds = run_ngspice(folder, "transient", text)
    elif (folder / "transient.sp").read_text() != text:
        raise SpiceError(f"{folder}: the waveform there comes from another deck; run the record again")
    times, columns = read_table(folder / "transient.data", saved)
    figures = record_figures(times, columns, vdd_logic, window)
    figures["run_seconds"] = seconds
    return figures


def measure(folder, models, netlist, vdd_logic, window=RECORD_WINDOW, networks=NETWORKS, reuse=False):
    counter_file, plain, moved, _ = prepare(folder, netlist)
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=len(RUNS)) as pool:
        futures = {
            name: pool.submit(
                run_one, folder / name.replace(" ", "_"), models, plain if label is None else moved,
                None if label is None else network_file(label, networks), counter_file, vdd_logic, kind, window, reuse)
            for name, label, kind in RUNS
        }
        return {name: future.result() for name, future in futures.items()}


def resolved(figure, residual, factor=RESOLUTION):
    return abs(figure) >= factor * abs(residual)


def document(results, corner_name, netlist_name, window, written):
    residual = results["no network"]
    rows = []
    for name, label, kind in RUNS:
        values = results[name]
        mark = "" if name == "no network" or resolved(values["settled_pct"], residual["settled_pct"]) else \
            " (below resolution)"
        rows.append(
            f"| {name} | {label or 'none, bodies on avss'} | {values['lobe_pct']:.3g} | {values['lobe_output']} | "
            f"{values['settled_pct']:.3g}{mark} | {values['settled_spread_pct']:.2g} | {values['settled_output']} |")
    ratio = abs(results["no ring"]["settled_pct"] / results["ring"]["settled_pct"])
    lobe_ratio = abs(results["no ring"]["lobe_pct"] / results["ring"]["lobe_pct"])
    periods = results["ring"]["periods"]
    sign = ""
    if np.sign(results["no ring"]["settled_pct"]) != np.sign(results["ring"]["settled_pct"]):
        sign = " The ring turns the settled shift's sign."
    return f"""# Substrate record: the settled shift

Generated by {GENERATOR} on {written}; do not edit.

One full cycle of the counter ({periods} clock periods at {1e-6 / PERIOD:.0f} MHz, {window * 1e6:.3g} us from the
first edge) beside the reference at the {corner_name} corner, with the core simulated from {netlist_name}, the
bulk floating as in the specification's rows and the ring returned through {RING_RETURN_NAMES[RING_RETURN]}
(the die without the ring has no ring pad).
Each figure is the worst output's deviation from its quiet baseline in percent, sign kept. The lobe is the
largest clock-period mean of the first {SETTLED_FROM} periods; the settled shift is the mean over periods
{SETTLED_FROM} to {periods - 1}, with the spread (standard deviation) of its period means beside it. A settled
shift under {RESOLUTION} times that of the run without network is below resolution.

| Run | Network | Lobe (%) | output | Settled shift (%) | spread (%) | output |
|---|---|---|---|---|---|---|
{chr(10).join(rows)}

Without the ring the settled shift is {ratio:.3g} times as large as with it, and the lobe {lobe_ratio:.3g} times.{sign}
"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wacbiasguard.substrate_record", description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist", required=True, help="the core's extracted netlist")
    parser.add_argument("--networks", default=str(NETWORKS))
    parser.add_argument("--folder", default="build/substrate_record")
    parser.add_argument("--doc", type=Path, required=True, help="the record's page")
    parser.add_argument("--figures", type=Path, help="the figures as JSON, for the datasheet and the comparison")
    parser.add_argument("--reuse", action="store_true", help="read the waveforms of an earlier record of the same decks")
    arguments = parser.parse_args(argv)

    try:
        corner_name, folder, models, netlist, vdd_logic = point(arguments)
        results = measure(folder, models, netlist, vdd_logic, RECORD_WINDOW, arguments.networks, arguments.reuse)
        written = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        text = document(results, corner_name, Path(arguments.netlist).name, RECORD_WINDOW, written)
    except (SpiceError, MeasureError, OSError, ValueError, ZeroDivisionError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    arguments.doc.write_text(text)
    if arguments.figures:
        arguments.figures.write_text(json.dumps(
            {"generated_by": GENERATOR, "corner": corner_name, "netlist": Path(arguments.netlist).name,
             "written": written, "window_us": RECORD_WINDOW * 1e6,
             "runs": {name: {key: value for key, value in values.items() if key != "run_seconds"}
                      for name, values in results.items()}}, indent=1) + "\n")
    print(f"wrote {arguments.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
