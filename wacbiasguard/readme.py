"""The run's figures in README.md, written by make datasheet between marker comments from the datasheet's inputs."""

import hashlib
import re
from pathlib import Path

from .counter_bench import NETLISTS
from .counter_flow import CORNERS as LIBRARIES
from .datasheet import (
    CORNER, STATUS, DatasheetError, benefit_sentence, frequency, limit_text, netlist_of, number,
    overshoot_sentence, parameter, peak_table, period_sentence, place, read_figures, record_sentence, resolution_sentence,
    resolved, return_choice_sentences, return_table, rising_sentence, ring_return_sentence, run_line, series,
    tied_period_sentence,
)
from .substrate_bench import CONTACTS, RING_RETURN, named

BLOCKS = ("results", "own-rows", "startup", "substrate", "substrate-tied", "model", "counter", "faults")
BEGIN = re.compile(r"<!-- ([a-z-]+): written by make datasheet\b.*-->")
END = re.compile(r"<!-- end of ([a-z-]+)(?:, digest ([0-9a-f]{12}))? -->")
MARKER = re.compile(r"<!--.*(?:written by make datasheet|end of )")
DIGEST_LENGTH = 12

CONFIG = "wacbiasguard"
CORE = "core"
NETLIST_WORDS = {"schematic": "the schematics", "Python model against transistors": "the Python model against the transistors"}

# substrate table: label, figure with the ring, figure without it, unit
SUBSTRATE_TABLE = [
    ("clock-period mean (period_mean_pct)", "period_mean_pct", "period_mean_no_ring_pct", "%"),
    ("residual period mean, no network", "residual_period_pct", None, "%"),
    ("peak deviation (peak_dev_pct)", "peak_dev_pct", "peak_dev_no_ring_pct", "%"),
    ("residual peak, no network", "residual_pct", None, "%"),
    ("largest AC transfer in the band", "transfer_pct_per_v", "transfer_no_ring_pct_per_v", "%/V"),
    ("AC transfer at 100 MHz", "transfer_100mhz_pct_per_v", "transfer_100mhz_no_ring_pct_per_v", "%/V"),
    ("counter ground bounce", "peak_aggressor_mv", "peak_aggressor_no_ring_mv", "mV"),
    ("peak ring current", "peak_ring_ua", None, "uA"),
    ("peak tie current", "peak_tie_ua", "peak_tie_no_ring_ua", "uA"),
    ("peak avss bounce", "peak_avss_bounce_mv", "peak_avss_bounce_no_ring_mv", "mV"),
]
CONTACT_NAMES = {"npn": "npn13G2 array", "nmos": "op-amp NMOS", "rppd": "rppd field", "nwell": "input pair's n-well"}

FLOW_FIGURES = ([f"{kind}_slack_{library}_ns" for kind in ("setup", "hold") for library in LIBRARIES]
                + ["drc_violations", "antenna_violations", "core_area_um2"])
NETLIST_NAMES = {"rtl": "RTL", "gates": "gate netlist"}
BENCH_FIGURES = [f"{netlist}_{name}" for netlist in NETLISTS for name in ("failures", "unknown_outputs")]

FAULTS = {
    "r2b_unit_in_r2a": "one unit of R2b wired into R2a in the layout",
    "q2_dropped": "seven Q2 emitters in place of eight, in schematic and layout",
    "opamp_tail_on_output": "the op-amp's tail gate on amp_out, in schematic and layout",
    "counter_stops_at_255": "the counter holds at 255 instead of wrapping",
}


class ReadmeError(DatasheetError):
    """A README whose marked blocks are missing, out of order, or edited by hand."""


# figures

def command_figures(spec_folder, bench, names):
    log = Path(spec_folder, bench, CORNER, "command.log")
    if not log.exists():
        raise DatasheetError(f"{log} is missing")
    return read_figures(log.read_text(), names, log)


def faults_of(report, config):
    """(name, status, text, pending) of each planted fault in a report, or None without a faults check."""
    check = report["checks"].get("faults")
    if not isinstance(check, dict) or not check.get("items"):
        return None
    faults = []
    for item in check["items"]:
        if not isinstance(item, dict) or not {"name", "status", "text"} <= item.keys() or item["status"] not in STATUS:
            raise DatasheetError(f"the faults check of {config} holds a garbled item: {item!r}")
        if item["name"] not in FAULTS:
            raise DatasheetError(f"the fault {item['name']} of {config} has no description in wacbiasguard/readme.py")
        faults.append((item["name"], item["status"], item["text"], item.get("pending", "")))
    return faults


def gather(inputs):
    """The README's facts: the datasheet's inputs and the benches' further figures of the same run."""
    spec, values = inputs["spec"], inputs["values"]
    entries = inputs["entries"]
    model = inputs["model"]
    mismatch = [entry for entry in entries if entry["row"]["name"] == "mismatch"]
    if not mismatch or mismatch[0]["value"] is None:
        raise DatasheetError("the run has no figure for the mismatch row, which README.md sets beside the model")
    agreement = values.get("model_agreement", [])
    if not agreement:
        raise DatasheetError("values.csv holds no model_agreement figure")
    if inputs["model_folder"]:
        model_source = f"make model in {inputs['model_folder']}, on {simulated('extracted core, other blocks schematic')}"
    else:
        model_source = f"the model bench of that run, on {simulated(netlist_of(spec, 'model'))}"
    return {
        "report": inputs["report"], "core_report": inputs["core_report"],
        "locked": [entry for entry in entries if entry["row"]["name"] in inputs["locked"]],
        "own": [entry for entry in entries if entry["row"]["name"] not in inputs["locked"]],
        "codes": [(where, int(value)) for where, value, _, _ in values.get("trim_reach_low", [])],
        "area": inputs["area"], "drc": inputs["drc"], "lvs": inputs["lvs"],
        "peaks": inputs["peaks"], "startup_netlist": netlist_of(spec, "startup"),
        "substrate": inputs["substrate"], "rising": inputs["rising"], "record": inputs["record"],
        "substrate_netlist": netlist_of(spec, "substrate"),
        "agreement": [(where, value) for where, value, _, _ in agreement],
        "white": model["white"], "corner_hz": model["corner_hz"],
        "model_sigma": parameter(model["parameters"], "model_out_to_out_sigma_pct"), "model_source": model_source,
        "mismatch": mismatch[0],
        "flow": command_figures(spec, "counter_flow", FLOW_FIGURES),
        "bench": command_figures(spec, "counter_bench", BENCH_FIGURES),
        "faults": {CONFIG: faults_of(inputs["report"], CONFIG), CORE: faults_of(inputs["core_report"], CORE)},
    }


# blocks

def simulated(netlist):
    """A netlist label of the datasheet as words for a sentence."""
    match = re.fullmatch(r"extracted (.+), other blocks schematic", netlist)
    if match:
        return f"the extracted {match.group(1)} with the other blocks as schematics"
    return NETLIST_WORDS.get(netlist, netlist)


def figure_text(entry):
    unit = entry["row"].get("unit", "")
    return "not measured" if entry["value"] is None else f"{number(entry['value'])} {unit}".strip()


def status_text(entry):
    status = entry["status"]
    if entry["row"].get("stretch"):
        status += ", stretch"
    if entry["pending"]:
        status += f" ({entry['pending']})"
    return status


def rows_table(entries):
    lines = ["| Row | Limit | Figure | Worst at | Source | Status |", "|---|---|---|---|---|---|"]
    for entry in entries:
        lines.append(f"| {entry['row']['name']} | {limit_text(entry['row'])} | {figure_text(entry)} "
                     f"| {place(entry['where'])} | {entry['netlist']} | {status_text(entry)} |")
    return "\n".join(lines)


def covers_text(entries):
    """A paragraph for each row whose figure takes in other rows, or nothing."""
    text = ""
    for entry in entries:
        if entry.get("covers"):
            bench = entry["row"]["figure"].split(".")[0]
            text += (f"\nThe {entry['row']['name']} figure is the largest of the {bench} bench's operating points and of the "
                     f"rows {series(entry['covers'])}, which read every npn13G2 over the start-up transients.\n")
    return text


def results_block(f):
    return f"""The rows of the specification come from {run_line(f["report"], CONFIG)}. A figure is the worst over the points of its row, and its source is what the bench simulated: the Python model, the schematic, or the extracted layout of the core with the other blocks as schematics. The counter's rows have no netlist of the IP, because their benches run the counter alone. A stretch row gates nothing.

{rows_table(f["locked"])}
{covers_text(f["locked"])}
{run_line(f["core_report"], CORE)} judges the drawn core alone. The kit's DRC deck finds {f["drc"]}, LVS reports {f["lvs"]}, and the core is {number(f["area"])} um2 (core.area_um2)."""


def codes_sentence(codes):
    if not codes:
        return "The trim search gave no code in this run."
    return f"The trim search picks {series(f'code {code} at {place(where)}' for where, code in codes)}."


def own_block(f):
    return f"""Our own rows come from the same run, {run_line(f["report"], CONFIG)}:

{rows_table(f["own"])}

{codes_sentence(f["codes"])}"""


def startup_block(f):
    return f"""{overshoot_sentence(f["peaks"])} The peaks below come from the startup bench of {run_line(f["report"], CONFIG)}, on {simulated(f["startup_netlist"])}, and no limit applies to them:

{peak_table(f["peaks"])}"""


def substrate_table(substrate, rows=SUBSTRATE_TABLE):
    names = list(substrate)
    lines = ["| Figure | " + " | ".join(f"{name}, ring | {name}, no ring" for name in names) + " |",
             "|---|" + "---|---|" * len(names)]
    for label, ring, no_ring, unit in rows:
        cells = []
        for name in names:
            cells.append(f"{number(substrate[name][ring])} {unit}")
            cells.append(f"{number(substrate[name][no_ring])} {unit}" if no_ring else "")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def substrate_intro(f):
    return (f"The figures below come from the substrate bench of {run_line(f['report'], CONFIG)}, on "
            f"{simulated(f['substrate_netlist'])} and the core's device bodies on the substrate network. The bulk is "
            f"floating, the worse case, and the tied case follows further down:")


def substrate_details(f):
    substrate = f["substrate"]
    typical = substrate[CORNER]
    peaks = series(f"{frequency(values['transfer_peak_ghz'])} at {name}" for name, values in substrate.items())
    ring = series(f"{number(typical[f'body_{group}_100mhz_v_per_v'])} ({CONTACT_NAMES[group]})" for group in CONTACTS)
    no_ring = series(number(typical[f"body_{group}_100mhz_no_ring_v_per_v"]) for group in CONTACTS)
    ringing = max(substrate.items(), key=lambda item: item[1]["supply_ringing_pct"])
    return (f"With the ring the largest transfer in the band lies at {peaks}. The contacts move {ring} V per volt of "
            f"counter ground at 100 MHz with the ring at {CORNER}, against {no_ring} without it. One clock period after "
            f"the toggle the counter's ground ringing has decayed to {number(ringing[1]['supply_ringing_pct'])}% of its "
            f"first swing or less (at {ringing[0]}).")


def substrate_block(f):
    substrate = f["substrate"]
    sentences = [period_sentence(substrate), resolution_sentence(substrate), benefit_sentence(substrate, ""),
                 rising_sentence([entry for entry in f["rising"] if entry[1] in ("", "_no_ring")]),
                 substrate_details(f), record_sentence(f["record"])]
    return (f"{substrate_intro(f)}\n\n{substrate_table(substrate)}\n\n"
            + " ".join(sentence for sentence in sentences if sentence))


def tied_transfers(substrate):
    return series(
        f"{number(values[named('transfer_pct_per_v', '_tied')])} and "
        f"{number(values[named('transfer_pct_per_v', '_no_ring_tied')])} %/V at {name}"
        for name, values in substrate.items()
    )


def tied_block(f):
    substrate = f["substrate"]
    ran = {name: values for name, values in substrate.items() if "period_benefit_tied" in values}
    peaks = series(
        f"{resolved(values['peak_dev_tied_pct'], values['residual_pct'])} with the ring and "
        f"{resolved(values['peak_dev_no_ring_tied_pct'], values['residual_pct'])} without at {name}"
        for name, values in ran.items()
    )
    rising = rising_sentence([entry for entry in f["rising"] if entry[1] in ("_tied", "_no_ring_tied")])
    sentences = [
        f"With the bulk tied that way, the substrate bench of {run_line(f['report'], CONFIG)}, on "
        f"{simulated(f['substrate_netlist'])}, gives a transient peak of {peaks}.",
        tied_period_sentence(substrate),
        f"The largest AC transfer in the band is {tied_transfers(substrate)}, with and without the ring.",
        rising,
        benefit_sentence(substrate, "_tied"),
    ]
    return (" ".join(sentence for sentence in sentences if sentence)
            + f"\n\n{ring_return_sentence(RING_RETURN)} {return_choice_sentences(substrate)} The worst in-band "
              f"benefit of each return is:\n\n{return_table(substrate)}")


def agreement_sentence(f):
    agreement = series(f"{number(value)}% at {place(where)}" for where, value in f["agreement"])
    return f"In {run_line(f['report'], CONFIG)} the model agrees with the transistors within {agreement} (model_agreement)."


def noise_sentence(f):
    return (f"The .noise run at {CORNER} ({f['model_source']}) gives one output {number(f['white'])} pA/rtHz of white "
            f"noise and a 1/f corner near {number(f['corner_hz'])} Hz.")


def mismatch_sentence(f):
    mismatch = f["mismatch"]
    return (f"The model puts the mismatch between outputs at a sigma of {number(f['model_sigma'])}% at {CORNER}, against "
            f"{number(mismatch['value'])}{mismatch['row'].get('unit', '')} in the mismatch row ({place(mismatch['where'])}), "
            f"on {simulated(mismatch['netlist'])}.")


def model_block(f):
    return " ".join([agreement_sentence(f), noise_sentence(f), mismatch_sentence(f)])


def counter_block(f):
    flow, bench = f["flow"], f["bench"]
    setup = series(f"{number(flow[f'setup_slack_{library}_ns'])} ns at {library}" for library in LIBRARIES)
    hold = series(f"{number(flow[f'hold_slack_{library}_ns'])} ns at {library}" for library in LIBRARIES)
    failures = series(f"{number(bench[f'{netlist}_failures'])}{' failures' * (index == 0)} on the {NETLIST_NAMES[netlist]}"
                      for index, netlist in enumerate(NETLISTS))
    unknown = series(f"{number(bench[f'{netlist}_unknown_outputs'])}{' unknown output bits' * (index == 0)} on the "
                     f"{NETLIST_NAMES[netlist]}" for index, netlist in enumerate(NETLISTS))
    return f"""In {run_line(f["report"], CONFIG)} the routed counter has a setup slack of {setup} and a hold slack of {hold}, with the derate. The flow leaves {number(flow["drc_violations"])} routing and {number(flow["antenna_violations"])} antenna violations in {number(flow["core_area_um2"])} um2 of core area. In Icarus the self-checking bench finds {failures}, and the reset test leaves {unknown} after reset."""


def fault_result(status, text, pending):
    result = text if status == "pass" else f"not caught: {text}" if status == "fail" else f"not run: {text}"
    return f"{result} (open: {pending})" if pending else result


def faults_block(f):
    runs = {CONFIG: f["report"], CORE: f["core_report"]}
    held = {config: faults for config, faults in f["faults"].items() if faults is not None}
    parts = []
    if held:
        lines = ["| Fault | Slip | Configuration | Result |", "|---|---|---|---|"]
        lines += [f"| `{name}` | {FAULTS[name]} | {config} | {fault_result(status, text, pending)} |"
                  for config, faults in held.items() for name, status, text, pending in faults]
        runs_text = series(run_line(runs[config], config) for config in held)
        parts += [f"The faults check planted each slip in a copy of the project, in {runs_text}:", "\n".join(lines)]
    missing = [run_line(runs[config], config) for config in f["faults"] if config not in held]
    if missing:
        parts.append(f"{series(missing)} {'holds' if len(missing) == 1 else 'hold'} no faults check.")
    return "\n\n".join(parts)


def blocks(facts):
    return {
        "results": results_block(facts),
        "own-rows": own_block(facts),
        "startup": startup_block(facts),
        "substrate": substrate_block(facts),
        "substrate-tied": tied_block(facts),
        "model": model_block(facts),
        "counter": counter_block(facts),
        "faults": faults_block(facts),
    }


# the README's markers

def digest(body):
    return hashlib.sha256(body.encode()).hexdigest()[:DIGEST_LENGTH]


def begin_marker(name):
    return f"<!-- {name}: written by make datasheet from the signoff runs named in it; edit wacbiasguard/readme.py, not this block -->"


def end_marker(name, body):
    return f"<!-- end of {name}, digest {digest(body)} -->"


def find_blocks(text, where="README.md"):
    """{name: (first line, end line, body)} of every marked block, its markers and digest checked."""
    lines = text.split("\n")
    found, open_block = {}, None
    for index, line in enumerate(lines):
        begin, end = BEGIN.fullmatch(line.strip()), END.fullmatch(line.strip())
        if not begin and not end:
            if MARKER.search(line):
                raise ReadmeError(f"{where}, line {index + 1}: a garbled block marker: {line.strip()}")
            continue
        name = (begin or end).group(1)
        if name not in BLOCKS:
            raise ReadmeError(f"{where}, line {index + 1}: no block is named {name} (known: {', '.join(BLOCKS)})")
        if begin:
            if open_block:
                raise ReadmeError(f"{where}, line {index + 1}: block {name} begins inside block {open_block[0]}, "
                                  f"which has no end marker before it")
            if name in found:
                raise ReadmeError(f"{where}, line {index + 1}: block {name} appears twice")
            open_block = (name, index)
            continue
        if not open_block:
            raise ReadmeError(f"{where}, line {index + 1}: block {name} ends before it begins")
        if name != open_block[0]:
            raise ReadmeError(f"{where}, line {index + 1}: the end of block {name} stands inside block {open_block[0]}")
        body = "\n".join(lines[open_block[1] + 1:index])
        if end.group(2) is None and body.strip():
            raise ReadmeError(f"{where}: block {name} has no digest, so make datasheet did not write it; "
                              f"empty it to let make datasheet fill it")
        if end.group(2) is not None and end.group(2) != digest(body):
            raise ReadmeError(f"{where}: block {name} was edited by hand since make datasheet wrote it; move the change "
                              f"into wacbiasguard/readme.py, or empty the block, and run make datasheet")
        found[name] = (open_block[1], index, body)
        open_block = None
    if open_block:
        raise ReadmeError(f"{where}: block {open_block[0]} has no end marker")
    missing = [name for name in BLOCKS if name not in found]
    if missing:
        raise ReadmeError(f"{where} has no marked block {', '.join(missing)}")
    return found


def check(path):
    """The README's text and blocks, once its markers are all in place and no block was edited by hand."""
    path = Path(path)
    if not path.exists():
        raise ReadmeError(f"{path} is missing")
    text = path.read_text()
    return text, find_blocks(text, path)


def update(path, bodies):
    """Rewrite the given blocks of the README with their new bodies, and leave every other line as it is."""
    unknown = set(bodies) - set(BLOCKS)
    if unknown:
        raise ReadmeError(f"no block is named {', '.join(sorted(unknown))}")
    text, found = check(path)
    lines = text.split("\n")
    for name in sorted(bodies, key=lambda name: found[name][0], reverse=True):
        first, last, _ = found[name]
        body = bodies[name].strip("\n")
        lines[first:last + 1] = [begin_marker(name), *body.split("\n"), end_marker(name, body)]
    Path(path).write_text("\n".join(lines))
    return path
