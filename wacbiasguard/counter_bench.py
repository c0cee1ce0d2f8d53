"""The counter's self-checking bench and reset test in Icarus, on the RTL and on the mapped gates.

Run by signoff as a command bench (it works in $SIGNOFF_DIR), or by hand:
python -m wacbiasguard.counter_bench [--folder build/counter_bench]
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import counter
from .spice import SpiceError, kit_folder

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tb" / "counter_tb.sv"
RESET_BENCH = ROOT / "tb" / "counter_reset_tb.sv"
NETLISTS = ("rtl", "gates")
TIMEOUT = 120

# the bench's own sequence, so that a bench cut short does not read as clean
MINIMUM_CHECKS = 600
MINIMUM_WRAPS = 2
MINIMUM_MID_COUNT_RESETS = 2
RESET_SAMPLES = 40


class BenchError(Exception):
    """A bench that did not run to its end or printed what we can't read."""


def _end_line(log, pattern):
    ends = [line for line in log.splitlines() if line.startswith("END ")]
    if "TIMEOUT" in log:
        raise BenchError("the bench ran into its time-out")
    if len(ends) != 1:
        raise BenchError(f"the bench printed {len(ends)} END lines, not one, so it did not reach its end")
    match = re.fullmatch(pattern, ends[0].strip())
    if match is None:
        raise BenchError(f"unreadable summary: {ends[0].strip()!r}")
    return {key: int(value) for key, value in match.groupdict().items()}


def parse_bench(log):
    """Checks, failures, wraps and mid-count resets from the self-checking bench's log."""
    summary = _end_line(
        log,
        r"END checks=(?P<checks>\d+) failures=(?P<failures>\d+) wraps=(?P<wraps>\d+)"
        r" mid_count_resets=(?P<mid_count_resets>\d+)",
    )
    printed = len(re.findall(r"^FAIL time=\d+ count=[01xzXZ]{8} expected=\d+\s*$", log, re.M))
    if printed != summary["failures"]:
        raise BenchError(f"the bench counts {summary['failures']} failures but printed {printed}")
    if summary["checks"] < MINIMUM_CHECKS:
        raise BenchError(f"only {summary['checks']} cycles were compared, fewer than {MINIMUM_CHECKS}")
    if summary["wraps"] < MINIMUM_WRAPS:
        raise BenchError(f"the bench went through {summary['wraps']} wraps from 255 to 0, not {MINIMUM_WRAPS}")
    if summary["mid_count_resets"] < MINIMUM_MID_COUNT_RESETS:
        raise BenchError(f"the bench applied {summary['mid_count_resets']} resets in mid-count")
    return summary


def parse_reset(log):
    """Samples and unknown output bits after reset, and before it, from the reset test's log."""
    summary = _end_line(
        log,
        r"END samples=(?P<samples>\d+) unknown_outputs=(?P<unknown_outputs>\d+)"
        r" unknown_before_reset=(?P<unknown_before_reset>\d+)",
    )
    seen = re.findall(r"^UNKNOWN time=\d+ count=([01xzXZ]{8})\s*$", log, re.M)
    counted = sum(len(re.findall(r"[xzXZ]", value)) for value in seen)
    if counted != summary["unknown_outputs"]:
        raise BenchError(f"the test counts {summary['unknown_outputs']} unknown bits but printed {counted}")
    if summary["samples"] != RESET_SAMPLES:
        raise BenchError(f"the reset test sampled {summary['samples']} cycles, not {RESET_SAMPLES}")
    # Flip-flops start unknown in Icarus, so a clean result only means something if they were.
    if summary["unknown_before_reset"] == 0:
        raise BenchError("no output was unknown before reset, so the test shows nothing about reset")
    return summary


def combine(results):
    """Totals over the netlists; results maps each netlist to its bench and reset summaries."""
    if sorted(results) != sorted(NETLISTS):
        raise BenchError(f"results for {', '.join(sorted(results))}, not for {', '.join(NETLISTS)}")
    return {
        "failures": sum(results[name]["bench"]["failures"] for name in NETLISTS),
        "unknown_outputs": sum(results[name]["reset"]["unknown_outputs"] for name in NETLISTS),
    }


def cell_models():
    folder = kit_folder() / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for model in models:
        if not model.exists():
            raise SpiceError(f"the kit's cell model {model} is missing")
    return models


def simulate(folder, top, sources):
    """Compile and run one bench; its log is returned and kept in folder."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(source) for source in sources]
    try:
        compiled = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
        (folder / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
        if compiled.returncode != 0 or not image.exists():
            raise BenchError(f"iverilog failed; see {folder / f'{top}.compile.log'}")
        run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{top} ran past {TIMEOUT} s") from None
    log = run.stdout + run.stderr
    (folder / f"{top}.log").write_text(log)
    if run.returncode != 0:
        raise BenchError(f"vvp stopped with code {run.returncode}; see {folder / f'{top}.log'}")
    return log


def run(folder):
    folder = Path(folder).resolve()
    counter.synthesise(folder / "synth")
    gates = folder / "synth" / counter.GATES
    if not gates.exists():
        raise BenchError(f"yosys wrote no gate-level netlist {gates}")
    designs = {"rtl": [counter.RTL], "gates": [gates] + cell_models()}

    results = {}
    for name in NETLISTS:
        results[name] = {
            "bench": parse_bench(simulate(folder / name, "counter_tb", [BENCH] + designs[name])),
            "reset": parse_reset(simulate(folder / name, "counter_reset_tb", [RESET_BENCH] + designs[name])),
        }
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wacbiasguard.counter_bench", description=__doc__)
    parser.add_argument("--folder", default="build/counter_bench")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.folder)

    try:
        results = run(folder)
        totals = combine(results)
    except (BenchError, SpiceError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name in NETLISTS:
        bench, reset = results[name]["bench"], results[name]["reset"]
        print(f"{name}: {bench['checks']} cycles compared, {bench['failures']} failures; "
              f"{reset['unknown_outputs']} unknown bits after reset, {reset['unknown_before_reset']} before it")
        print(f"{name}_failures = {bench['failures']}")
        print(f"{name}_unknown_outputs = {reset['unknown_outputs']}")
    print(f"failures = {totals['failures']}")
    print(f"unknown_outputs = {totals['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
