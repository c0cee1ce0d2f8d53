"""The counter through the kit's stock OpenROAD flow at 100 MHz, then timed at the slow and fast Liberty with a 5% derate.

Run by signoff as a command bench (it works in $SIGNOFF_DIR), or by hand:
python -m wacbiasguard.counter_flow [--folder build/counter_flow] [--reuse]
"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow" / "counter"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "constraint.sdc"
TIMING = FLOW / "timing.tcl"
PLATFORM = "ihp-sg13g2"
DESIGN = "counter"
VARIANT = "base"
THREADS = 2
FLOW_TIMEOUT = 900
TIMING_TIMEOUT = 300

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CORNERS = tuple(LIBERTY)

# a slack this large means that no constrained path was found
SLACK_SANITY_NS = 100.0


class FlowError(Exception):
    """A flow or timing run that failed, or a report that is missing or unreadable."""


def _number(text):
    try:
        return float(text)
    except ValueError:
        raise FlowError(f"{text!r} is not a number") from None


def drc_violations(report, log):
    """Detailed-route DRC violations: the router's last count, which the report must agree with."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("the detailed-route log gives no count of violations")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", report, re.M))
    if listed != count:
        raise FlowError(f"the router counts {count} DRC violations but its report lists {listed}")
    return count


def antenna_violations(log):
    """Nets that break the antenna rule after detailed routing, from the last check in the log."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", log)
    if not nets or not pins:
        raise FlowError("the detailed-route log holds no antenna check")
    if (int(nets[-1]) == 0) != (int(pins[-1]) == 0):
        raise FlowError(f"the antenna check gives {nets[-1]} nets but {pins[-1]} pins")
    return int(nets[-1])


FIGURES = (
    "setup_slack",
    "hold_slack",
    "setup_endpoints_failing",
    "hold_endpoints_failing",
    "electrical_violations",
)


def parse_timing(log, corner):
    """The figures that timing.tcl prints for one corner."""
    if re.search(r"^\[ERROR|^Error", log, re.M):
        raise FlowError(f"openroad reported an error while timing the {corner} corner")
    corners = re.findall(r"^COUNTER corner (\S+)\s*$", log, re.M)
    if corners != [corner]:
        raise FlowError(f"the timing log names the corners {corners}, not {corner}")
    figures = {}
    for name in FIGURES:
        values = re.findall(rf"^COUNTER {name} (\S+)\s*$", log, re.M)
        if len(values) != 1:
            raise FlowError(f"the timing log at {corner} gives {len(values)} values of {name}")
        figures[name] = _number(values[0])
    for name in ("setup_slack", "hold_slack"):
        if abs(figures[name]) > SLACK_SANITY_NS:
            raise FlowError(f"{name} at {corner} is {figures[name]:g} ns, so no path was timed")
    return figures


def constraint_issues(report):
    """Lines of check_setup's report; a clean design gives none."""
    return [line for line in report.splitlines() if line.strip()]


def worst(by_corner, name):
    """The lowest value of a figure over the corners, and the corner where it falls."""
    if sorted(by_corner) != sorted(CORNERS):
        raise FlowError(f"timing for {', '.join(sorted(by_corner))}, not for {', '.join(CORNERS)}")
    corner = min(CORNERS, key=lambda key: by_corner[key][name])
    return by_corner[corner][name], corner


def core_area(metrics):
    value = metrics.get("finish__design__core__area")
    if not isinstance(value, (int, float)) or value <= 0:
        raise FlowError("the flow's final metrics give no core area")
    return float(value)


def _read(path):
    path = Path(path)
    if not path.exists():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


class Run:
    """Paths of one flow run under WORK_HOME."""

    def __init__(self, work):
        self.work = Path(work).resolve()
        tail = Path(PLATFORM) / DESIGN / VARIANT
        self.logs = self.work / "logs" / tail
        self.reports = self.work / "reports" / tail
        self.results = self.work / "results" / tail
        self.timing = self.work / "timing"

    def clean(self):
        for name in ("logs", "objects", "reports", "results", "timing"):
            shutil.rmtree(self.work / name, ignore_errors=True)


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").exists():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    if not (Path(home) / "platforms" / PLATFORM).is_dir():
        raise FlowError(f"the flow has no platform {PLATFORM}")
    return Path(home)


def kit_liberty(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FlowError("PDK_ROOT is not set")
    path = Path(root) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib" / LIBERTY[corner]
    if not path.exists():
        raise FlowError(f"the kit's Liberty {path} is missing")
    return path


def run_flow(run):
    home = flow_home()
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    run.clean()
    run.work.mkdir(parents=True, exist_ok=True)
    # Drop the calling make's flags, because a variable such as CORNER set on the
    # outer command line would otherwise reach the flow's own Makefile.
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    command = [
        "make", "-C", str(home),
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={run.work}",
        f"NUM_CORES={THREADS}",
        "finish",
    ]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=FLOW_TIMEOUT, env=environment)
    except subprocess.TimeoutExpired:
        raise FlowError(f"the flow ran past {FLOW_TIMEOUT} s") from None
    (run.work / "flow.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"the flow failed; see {run.work / 'flow.log'}")


def time_corner(run, corner):
    if not (run.results / "6_final.odb").exists():
        raise FlowError(f"{run.results / '6_final.odb'} is missing")
    if shutil.which("openroad") is None:
        raise FlowError("openroad is not installed")
    run.timing.mkdir(parents=True, exist_ok=True)
    environment = dict(
        os.environ,
        COUNTER_CORNER=corner,
        COUNTER_LIB=str(kit_liberty(corner)),
        COUNTER_ODB=str(run.results / "6_final.odb"),
        COUNTER_SDC=str(SDC),
        COUNTER_RCX_RULES=str(flow_home() / "platforms" / PLATFORM / "rcx_patterns.rules"),
        COUNTER_REPORTS=str(run.timing),
    )
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(TIMING)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMING_TIMEOUT, env=environment)
    except subprocess.TimeoutExpired:
        raise FlowError(f"timing at {corner} ran past {TIMING_TIMEOUT} s") from None
    log = result.stdout + result.stderr
    (run.timing / f"timing_{corner}.log").write_text(log)
    if result.returncode != 0:
        raise FlowError(f"openroad failed timing the {corner} corner; see {run.timing / f'timing_{corner}.log'}")
    issues = constraint_issues(_read(run.timing / f"check_setup_{corner}.rpt"))
    if issues:
        raise FlowError(f"check_setup at {corner} is not clean: {issues[0]}")
    return parse_timing(log, corner)


def measure(run):
    route_log = _read(run.logs / "5_2_route.log")
    drc = drc_violations(_read(run.reports / "5_route_drc.rpt"), route_log)
    _read(run.reports / "drt_antennas.log")
    antenna = antenna_violations(route_log)
    try:
        metrics = json.loads(_read(run.logs / "6_report.json"))
    except json.JSONDecodeError:
        raise FlowError("the flow's final metrics are not JSON") from None
    area = core_area(metrics)
    timing = {corner: time_corner(run, corner) for corner in CORNERS}
    return drc, antenna, area, timing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wacbiasguard.counter_flow", description=__doc__)
    parser.add_argument("--folder", default="build/counter_flow")
    parser.add_argument("--reuse", action="store_true", help="time a finished flow run in the folder again")
    arguments = parser.parse_args(argv)
    under_signoff = bool(os.environ.get("SIGNOFF_DIR"))
    run = Run(os.environ["SIGNOFF_DIR"] if under_signoff else arguments.folder)

    try:
        if arguments.reuse and under_signoff:
            raise FlowError("--reuse is for runs by hand; under signoff the flow always runs")
        if not arguments.reuse:
            run_flow(run)
        drc, antenna, area, timing = measure(run)
        setup, setup_corner = worst(timing, "setup_slack")
        hold, hold_corner = worst(timing, "hold_slack")
    except (FlowError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {timing[corner]['setup_slack']:.4f}")
        print(f"hold_slack_{corner}_ns = {timing[corner]['hold_slack']:.4f}")
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"electrical_violations = {sum(int(timing[corner]['electrical_violations']) for corner in CORNERS)}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"violations = {drc + antenna}")
    print(f"core_area_um2 = {area:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
