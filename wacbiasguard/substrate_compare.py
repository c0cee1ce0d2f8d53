"""The back-plane comparison on the drawn core: transients and transfers of each configuration at one corner.

python -m wacbiasguard.substrate_compare --corner tt --netlist build/core_extracted.spice \
    --doc doc/substrate_comparison.md --plot doc/plots/substrate_comparison.png
"""

import argparse
import json
import math
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import plots
from .spice import SpiceError
from .substrate_bench import (
    AGGRESSOR_UM, CONTACTS, EDGE_SKIP, FAR_TIES, NETWORKS, PADDLE, PERIOD, QUASI_STATIC_KL, RELTOL, RESOLUTION,
    RING_RETURN, RING_RETURN_NAMES, ROOT, SOLVER_AGREEMENT, WINDOW, MeasureError, below_resolution, network_file, point,
    prepare, run_ac, run_transient,
)

GENERATOR = "make substrate-compare (python -m wacbiasguard.substrate_compare)"
RECORD = ROOT / "doc" / "substrate_record.json"
LINE = 116

# name, network of make substrate, counter clocked, what it is
CONFIGURATIONS = [
    ("quiet", "ring", False, "ring, counter held still"),
    ("no measure", "no_ring", True, f"no ring, counter {AGGRESSOR_UM} um away"),
    ("back plane", "no_ring_plane", True, "no ring, back plane 750 um under the epi"),
    ("separation", "no_ring_2000", True, "no ring, counter 2000 um away"),
    ("ring", "ring", True, "ring"),
    ("ring and back plane", "ring_plane", True, "ring, back plane 750 um under the epi"),
    ("deep back plane", "no_ring_plane_deep", True, "no ring, back plane 7500 um under the epi"),
]

# runs without network: name, counter clocked, clock edges alone, what the counter does
RESIDUALS = [
    ("clocked", True, False, "clocked"),
    ("held", False, False, "held still"),
    ("edges alone", True, True, "held still, the clock's edges on 10 fF"),
]

# far boundaries of the AC runs: the configuration's own returns, then the paddle alone for every network
RETURNS = ("tied", "paddle")

RECORD_RUNS = {"ring": "ring", "no ring": "no_ring", "no network": "none, bodies on avss"}
RUN_ERRORS = (SpiceError, MeasureError, OSError, ValueError)


class RecordError(Exception):
    """A settled-shift record that is missing or can't be read."""


# runs

def transient(folder, models, cells, counter_file, vdd_logic, label, networks, kind, clocked, reltol,
              edges_only=False):
    network = None if label is None else network_file(label, networks)
    return run_transient(folder, models, cells, network, counter_file, vdd_logic, kind, clocked, reltol=reltol,
                         edges_only=edges_only)


def transfer(folder, models, cells, label, networks, kind, reltol):
    return run_ac(folder, models, cells, network_file(label, networks), kind, reltol=reltol)


def outcome(future):
    try:
        return future.result()
    except RUN_ERRORS as error:
        return {"error": str(error)}


def folder_name(name):
    return name.replace(" ", "_")


def measure(folder, models, netlist, vdd_logic, jobs, networks=NETWORKS, reltol=RELTOL):
    """Every configuration's transient and transfers, and the runs without network.

    Returns the configurations' runs ({name: {"transient", "tied", "paddle"}}) and
    the residuals ({name: figures}); a run that failed holds its error instead.
    """
    counter_file, plain, moved, _ = prepare(folder, netlist)
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        # the long transients first
        transients = {
            name: pool.submit(transient, folder / folder_name(name), models, moved, counter_file, vdd_logic, label,
                              networks, "tied", clocked, reltol)
            for name, label, clocked, _ in CONFIGURATIONS
        }
        residuals = {
            name: pool.submit(transient, folder / f"residual_{folder_name(name)}", models, plain, counter_file,
                              vdd_logic, None, networks, "floating", clocked, reltol, edges_only)
            for name, clocked, edges_only, _ in RESIDUALS
        }

        # quiet and ring share their network, so each transfer runs once
        transfers = {}
        for _, label, _, _ in CONFIGURATIONS:
            for kind in RETURNS:
                if (label, kind) not in transfers:
                    transfers[(label, kind)] = pool.submit(
                        transfer, folder / f"{label}_{kind}", models, moved, label, networks, kind, reltol)

        runs = {
            name: {"transient": outcome(transients[name]),
                   **{kind: outcome(transfers[(label, kind)]) for kind in RETURNS}}
            for name, label, _, _ in CONFIGURATIONS
        }
        return runs, {name: outcome(future) for name, future in residuals.items()}


def failures(runs, residuals):
    """(configuration, run, error) of every run that failed."""
    failed = [(name, part, values["error"]) for name, parts in runs.items() for part, values in parts.items()
              if "error" in values]
    failed += [("without network", name, values["error"]) for name, values in residuals.items() if "error" in values]
    return failed


# settled-shift record

def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def record_problem(record):
    """What is wrong with a parsed record, or None."""
    if not isinstance(record, dict):
        return "it holds no object"
    for key in ("generated_by", "corner", "netlist", "written"):
        if not isinstance(record.get(key), str) or not record[key]:
            return f"no {key}"
    if not is_number(record.get("window_us")) or record["window_us"] <= 0:
        return "no window_us"
    runs = record.get("runs")
    if not isinstance(runs, dict):
        return "no runs"
    for name in RECORD_RUNS:
        values = runs.get(name)
        if not isinstance(values, dict):
            return f"no run {name!r}"
        for key in ("lobe_pct", "settled_pct"):
            if not is_number(values.get(key)):
                return f"run {name!r} has no finite {key}"
        periods, settled = values.get("periods"), values.get("settled_periods")
        if not (isinstance(periods, int) and isinstance(settled, int) and 0 < settled < periods):
            return f"run {name!r} has no valid periods and settled_periods"
    return None


def load_record(path=RECORD):
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise RecordError(f"{path} is missing: make substrate-record writes the settled shift that the comparison "
                          f"reports") from None
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise RecordError(f"{path} can't be read ({error}); run make substrate-record again") from None
    problem = record_problem(record)
    if problem:
        raise RecordError(f"{path} is garbled ({problem}); run make substrate-record again")
    return record


# tables

def number(value, digits=3):
    return f"{value:.{digits}g}"


def frequency(ghz):
    if ghz >= 1:
        return f"{ghz:.3g} GHz"
    if ghz >= 1e-3:
        return f"{ghz * 1e3:.3g} MHz"
    return f"{ghz * 1e6:.3g} kHz"


def marked(value, residual):
    """The figure, marked when it lies below resolution; residual None leaves it unmarked."""
    text = number(value)
    if residual is not None and below_resolution(abs(value), abs(residual)):
        text += " (below resolution)"
    return text


def band_maximum(values):
    text = f"{number(values['transfer_pct_per_v'])} at {frequency(values['transfer_peak_ghz'])}"
    return text + " (band end)" if values["at_band_end"] else text


def cells(values, columns):
    """One cell per column from values, or the error in the first cell and the rest left empty."""
    if "error" in values:
        message = " ".join(values["error"].split()).replace("|", "/")
        return [f"failed: {message}"] + [""] * (len(columns) - 1)
    return [column(values) for column in columns]


def clocked_residual(residuals):
    values = residuals.get("clocked", {})
    return None if "error" in values else values


def markdown(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def table(runs, residuals):
    residual = clocked_residual(residuals)
    groups = list(CONTACTS)
    peak = residual["peak_dev_pct"] if residual else None
    mean = residual["period_mean_pct"] if residual else None
    transient_columns = [lambda values: marked(values["peak_dev_pct"], peak),
                         lambda values: marked(values["period_mean_pct"], mean)]
    ac_columns = [lambda values: number(values["transfer_100mhz_pct_per_v"]), band_maximum,
                  lambda values: number(values["band_ghz"])]
    ac_columns += [lambda values, group=group: number(values[f"body_{group}_100mhz_v_per_v"]) for group in groups]
    head = (["Configuration", "Network", "Peak (%)", "Period mean (%)", "AC 100 MHz (%/V)", "AC max in band (%/V)",
             "Band end (GHz)"] + [f"{group} at 100 MHz (V/V)" for group in groups])
    rows = []
    for name, _, _, description in CONFIGURATIONS:
        parts = runs[name]
        rows.append([name, description] + cells(parts["transient"], transient_columns)
                    + cells(parts["tied"], ac_columns))
    return markdown(head, rows)


def comparable(parts):
    """True when both transfers ran and the own returns' one can divide."""
    if "error" in parts["tied"] or "error" in parts["paddle"]:
        return False
    return parts["tied"]["transfer_100mhz_pct_per_v"] > 0


def paddle_ratio(parts):
    """The transfer at 100 MHz through the paddle alone over the same through the configuration's own returns."""
    return parts["paddle"]["transfer_100mhz_pct_per_v"] / parts["tied"]["transfer_100mhz_pct_per_v"]


def returns_table(runs):
    columns = [lambda values: number(values["transfer_100mhz_pct_per_v"]), band_maximum]
    head = ["Configuration", "AC 100 MHz (%/V)", "AC max in band (%/V)", "Over own returns at 100 MHz"]
    rows = []
    for name, *_ in CONFIGURATIONS:
        parts = runs[name]
        ratio = number(paddle_ratio(parts)) if comparable(parts) else ""
        rows.append([name] + cells(parts["paddle"], columns) + [ratio])
    return markdown(head, rows)


def ranking(runs, names, kind):
    """names from the largest transfer at 100 MHz to the smallest, the first on a tie."""
    return sorted(names, key=lambda name: -runs[name][kind]["transfer_100mhz_pct_per_v"])


def returns_sentences(runs):
    """What returning every network through the paddle alone changes, from the figures."""
    # quiet repeats the ring's transfers, so it is left out
    names = [name for name, _, clocked, _ in CONFIGURATIONS if clocked and comparable(runs[name])]
    if not names:
        return "No configuration has both transfers, so the returns can't be compared."
    ratios = {name: paddle_ratio(runs[name]) for name in names}
    low = min(names, key=ratios.get)
    high = max(names, key=ratios.get)
    if number(ratios[low]) == number(ratios[high]):
        text = (f"Through the paddle alone the transfer at 100 MHz is {number(ratios[low])} times that through "
                f"the configuration's own returns in every configuration.")
    else:
        text = (f"Through the paddle alone the transfer at 100 MHz is {number(ratios[low])} ({low}) to "
                f"{number(ratios[high])} ({high}) times that through the configuration's own returns.")

    own, paddle = ranking(runs, names, "tied"), ranking(runs, names, "paddle")
    if own == paddle:
        text += (f" The configurations keep their order at 100 MHz, from the largest transfer to the smallest: "
                 f"{', '.join(own)}.")
    else:
        text += (f" From the largest transfer at 100 MHz to the smallest, the order changes from "
                 f"{', '.join(own)} with their own returns to {', '.join(paddle)} through the paddle alone.")
    return text


def residual_table(residuals):
    columns = [lambda values: number(values["peak_dev_pct"]), lambda values: number(values["period_mean_pct"])]
    rows = [[name, counter] + cells(residuals[name], columns) for name, _, _, counter in RESIDUALS]
    return markdown(["Run", "Counter", "Peak (%)", "Period mean (%)"], rows)


def share(values, clocked):
    if clocked["period_mean_pct"] == 0 or clocked["peak_dev_pct"] == 0:
        return (f"the period mean is {number(values['period_mean_pct'])}% and the peak "
                f"{number(values['peak_dev_pct'])}%, against none in the clocked run")
    return (f"the period mean is {values['period_mean_pct'] / clocked['period_mean_pct']:.2g} times the clocked "
            f"run's and the peak {values['peak_dev_pct'] / clocked['peak_dev_pct']:.2g} times")


def residual_sentences(residuals):
    """How much of the clocked residual each other run without network leaves, from the figures."""
    clocked = clocked_residual(residuals)
    if clocked is None:
        return "The clocked run without network failed, so the other two can't be set against it."
    sentences = []
    for name, wording in (("edges alone", "With the clock's edges alone"), ("held", "With the counter held still")):
        values = residuals[name]
        if "error" in values:
            sentences.append(f"{wording} the run failed.")
        else:
            sentences.append(f"{wording} {share(values, clocked)}.")
    return " ".join(sentences)


def resolution_sentence(residuals):
    residual = clocked_residual(residuals)
    if residual is None:
        return (f"The clocked run without network failed ({residuals['clocked']['error']}), so no resolution is "
                f"known and no figure is marked.")
    return (f"The clocked run without network (bodies on avss) leaves a residual of "
            f"{number(residual['peak_dev_pct'])}% peak and {number(residual['period_mean_pct'])}% period mean. "
            f"A peak or period mean under {RESOLUTION} times the residual's is below resolution and is marked so.")


def record_section(record):
    runs = record["runs"]
    residual = runs["no network"]
    rows = []
    for name, network in RECORD_RUNS.items():
        values = runs[name]
        if name == "no network":
            rows.append([name, network, number(values["lobe_pct"]), number(values["settled_pct"])])
        else:
            rows.append([name, network, marked(values["lobe_pct"], residual["lobe_pct"]),
                         marked(values["settled_pct"], residual["settled_pct"])])
    ring, no_ring = runs["ring"], runs["no ring"]
    periods = ring["periods"]
    first = periods - ring["settled_periods"]

    # sizes, since the record keeps signs
    ratios, caveats = [], []
    for key, wording in (("settled_pct", "settled shift"), ("lobe_pct", "lobe")):
        if ring[key] == 0:
            ratios.append(f"the {wording} with the ring is zero, so it has no ratio")
        else:
            ratios.append(f"the {wording} is {number(abs(no_ring[key]) / abs(ring[key]))} times that with it")
        below = [side for side, values in (("with", ring), ("without", no_ring))
                 if below_resolution(abs(values[key]), abs(residual[key]))]
        if below:
            caveats.append(f"The {wording} {' and '.join(below)} the ring lies below resolution, so its ratio is "
                           f"not a measured benefit.")
    text = " ".join([f"Without the ring {ratios[0]}, and {ratios[1]}."] + caveats)

    return f"""## Settled shift

{paragraph(
        f"The comparison's window ({WINDOW * 1e6:g} us) sees only the first lobe of the response. After the lobe the "
        f"outputs can keep a small shift while the counter runs, and the record written by {record['generated_by']} "
        f"on {record['written']} follows it over a whole counter cycle ({record['window_us']:.4g} us from the first "
        f"edge) at the {record['corner']} corner, with the core simulated from {record['netlist']} and the bulk "
        f"floating.",
        f"The lobe is the largest clock-period mean of the first {first} periods, and the settled shift is the mean "
        f"over periods {first} to {periods - 1}, both of the worst output with their sign.",
        "Both are marked by the same rule against the record's own run without network.")}

{markdown(["Run", "Network", "Lobe (%)", "Settled shift (%)"], rows)}

{paragraph(text)}
"""


def paragraph(*sentences):
    return textwrap.fill(" ".join(sentences), width=LINE, break_long_words=False, break_on_hyphens=False)


def document(runs, residuals, record, corner_name, netlist_name, reltol=RELTOL):
    design = paragraph(
        f"The counter runs at {1e-6 / PERIOD:.0f} MHz beside the reference at the {corner_name} corner, with the "
        f"core simulated from {netlist_name} and its device bodies on the nodes of each network of `make substrate`.",
        f"In every configuration the bulk reaches board ground through the die's other ties "
        f"({FAR_TIES['resistance']:g} Ohm and {FAR_TIES['inductance'] * 1e9:g} nH), and a back plane also returns "
        f"through the package paddle ({PADDLE['resistance']:g} Ohm and {PADDLE['inductance'] * 1e9:g} nH).",
        f"The ring returns through {RING_RETURN_NAMES[RING_RETURN]}.",
        f"Every transient and AC run used reltol {reltol:g}.")
    figures = paragraph(
        f"Peak and period mean are the worst output's deviation from its quiet baseline over the clocked window "
        f"({WINDOW * 1e6:g} us).",
        f"The peak leaves out the {EDGE_SKIP * 1e12:g} ps after every corner of the clock source's ramps in every "
        f"run, because ngspice leaves a numerical pulse about 10 ps wide there.",
        "The AC columns give the transfer from the counter's ground to the worst output, per volt of that ground, "
        "and the contact potentials at 100 MHz.",
        f"The AC maximum is taken up to the end of the network's band of validity, where k L reaches "
        f"{QUASI_STATIC_KL:g} (L is the aggressor's distance or the back plane's depth, whichever is longer), and "
        f"only over frequencies where ngspice's two direct solvers agree within {SOLVER_AGREEMENT * 100:g}%.",
        'A maximum on the band\'s last resolved point is flagged "band end", because the transfer may still be '
        'rising there.',
        resolution_sentence(residuals))
    returns = paragraph(
        "The networks with a back plane return through the paddle as well as the die's other ties, so part of their "
        "benefit can come from the lower return impedance alone.",
        f"To separate the two, every network's transfer is run once more with its far node or back plane returned "
        f"through the paddle alone ({PADDLE['resistance']:g} Ohm and {PADDLE['inductance'] * 1e9:g} nH).",
        returns_sentences(runs))
    residual = paragraph(
        "Without a network the device bodies sit on avss and the pads' capacitance on board ground, so nothing joins "
        "the counter to the reference except the ideal board ground.",
        "Whatever remains with the counter clocked is the solver's (its time steps, which the clock's edges and the "
        "counter's switching force), not a coupling path.",
        "Two more runs without network hold the counter still, once with the clock source off and once with its "
        "edges driving 10 fF.",
        residual_sentences(residuals))
    return f"""# Substrate comparison

Generated by {GENERATOR}; do not edit.

{design}

{figures}

{table(runs, residuals)}

![Clock-period mean of each configuration](plots/substrate_comparison.png)

## Equal returns

{returns}

{returns_table(runs)}

{record_section(record)}
## Residual without network

{residual}

{residual_table(residuals)}
"""


# chart

def chart(path, runs, residuals, corner_name, netlist_name, reltol):
    """The configurations' period means against the resolution; False when no configuration has one."""
    measured = [(name, runs[name]["transient"]["period_mean_pct"]) for name, *_ in CONFIGURATIONS
                if "error" not in runs[name]["transient"]]
    if not measured:
        return False
    residual = clocked_residual(residuals)
    threshold = RESOLUTION * residual["period_mean_pct"] if residual else None
    below = [residual is not None and below_resolution(value, residual["period_mean_pct"]) for _, value in measured]
    plots.comparison(path, [name for name, _ in measured], [value for _, value in measured], below, threshold,
                     RESOLUTION, corner_name, f"{corner_name}, {netlist_name}, reltol {reltol:g}",
                     f"generated by {GENERATOR.split(' (')[0]}")
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wacbiasguard.substrate_compare", description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist", required=True, help="the core's extracted netlist")
    parser.add_argument("--networks", default=str(NETWORKS))
    parser.add_argument("--folder", default="build/substrate_compare")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--reltol", type=float, default=RELTOL, help="ngspice's reltol for every run")
    parser.add_argument("--record", type=Path, default=RECORD, help="the figures of make substrate-record")
    parser.add_argument("--doc", type=Path, required=True)
    parser.add_argument("--plot", type=Path, required=True)
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")
    if not 0 < arguments.reltol < 1:
        parser.error("--reltol must lie between 0 and 1")

    # the record first, so that a missing one costs no simulation
    try:
        record = load_record(arguments.record)
        _, folder, models, netlist, vdd_logic = point(arguments)
        runs, residuals = measure(folder, models, netlist, vdd_logic, arguments.jobs, arguments.networks,
                                  arguments.reltol)
    except (RecordError, SpiceError, MeasureError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    netlist_name = Path(arguments.netlist).name
    arguments.doc.write_text(document(runs, residuals, record, arguments.corner, netlist_name, arguments.reltol))
    print(f"wrote {arguments.doc}")
    if chart(arguments.plot, runs, residuals, arguments.corner, netlist_name, arguments.reltol):
        print(f"wrote {arguments.plot}")
    failed = failures(runs, residuals)
    for name, part, error in failed:
        print(f"error: {name}, {part}: {error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
