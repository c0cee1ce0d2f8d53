"""Trim search at 27 C and 3.3 V, then the output currents at one point, in one ngspice run.

Run by signoff as a command bench (SIGNOFF_* in the environment), or by hand:
python -m wacbiasguard.trim --corner slow --temp -40 --vdd 2.7 [--seed 3] [--netlist build/core_extracted.spice]
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .spice import CORNERS, SpiceError, corner, model_lines, spiceinit

ROOT = Path(__file__).resolve().parents[1]
TARGET = 10e-6
OUTPUTS = 8
CODES = 32
TRIM_TEMP = 27.0
TRIM_VDD = 3.3

# the specification's supply and temperature ranges
SUPPLY_RANGE_V = (2.7, 3.6)
TEMPERATURE_RANGE_C = (-40.0, 125.0)
ABSOLUTE_ZERO_C = -273.15

CONTROL = """
.control
* every code at the trim point, one sweep
option temp = {trim_temp}
alter vsup dc = {trim_vdd}
dc vcode 0 {last_code} 1
let worst = vector({codes})
let code = 0
while code < {codes}
  let error = vector({outputs})
{errors}
  let this = vecmax(error)
  let worst[code] = this
  echo "search $&code $&this"
  let code = code + 1
end

* lowest worst-case error, first code on a tie
let best = 0
let code = 1
while code < {codes}
  if worst[code] < worst[best]
    let best = code
  end
  let code = code + 1
end
echo "chosen $&best"

* The point is reached by a temperature sweep from the trim point, because a
* plain operating point at a cold or hot end can fail to converge. The sweep
* always has two points or more, so that its vectors can be indexed.
alter vcode dc = $&best
alter vsup dc = {vdd}
dc temp {sweep_start} {temp} {step}
let last = length(i(vs1)) - 1
{prints}
.endc
.end
"""


BLOCKS = ("generator", "opamp", "core", "startup", "mirror", "trim")


def without_includes(path):
    lines = Path(path).read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def complete(netlist):
    """The netlist with the schematic of every block that it does not define itself.

    signoff hands over the blocks under judgement (the drawn core, say); the others
    stay schematics.
    """
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", netlist, re.M | re.I))
    missing = [block for block in BLOCKS if block not in {name.lower() for name in defined}]
    return "\n".join([netlist] + [without_includes(ROOT / "cells" / f"{block}.spice") for block in missing])


def deck(models, netlist, temp, vdd):
    errors = "\n".join(
        f"  let error[{index}] = abs(i(vs{index + 1})[code] / {TARGET:g} - 1) * 100" for index in range(OUTPUTS)
    )
    prints = "\n".join(
        f'let output = i(vs{index + 1})[last]\necho "output {index + 1} $&output"' for index in range(OUTPUTS)
    )
    fixture = (ROOT / "benches" / "fixture.spice").read_text()
    return "\n".join(
        [
            "* wacbiasguard trim search and operating point",
            models,
            complete(netlist),
            without_includes(ROOT / "cells" / "wacbiasguard.spice"),
            fixture,
            ".param code=0",
            f"Vsup avdd 0 {vdd}",
            "Xdut avdd 0 0 trim0 trim1 trim2 trim3 trim4 out1 out2 out3 out4 out5 out6 out7 out8 wacbiasguard",
            CONTROL.format(
                codes=CODES,
                last_code=CODES - 1,
                outputs=OUTPUTS,
                errors=errors,
                prints=prints,
                trim_temp=TRIM_TEMP,
                trim_vdd=TRIM_VDD,
                temp=temp,
                vdd=vdd,
                sweep_start=TRIM_TEMP if temp != TRIM_TEMP else TRIM_TEMP - 1,
                step=(temp - TRIM_TEMP) / 10 if temp != TRIM_TEMP else 1,
            ),
        ]
    )


MISMATCH_FILES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")


def with_mismatch(models, seed):
    """The kit's model lines with one mismatch sample drawn by seed (1 or more)."""
    if not isinstance(seed, int) or seed < 1:
        raise SpiceError(f"a mismatch seed is a whole number from 1, not {seed!r}")
    lines = []
    for line in models.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and Path(words[1]).name in MISMATCH_FILES:
            if not words[2].endswith("_mismatch"):
                line = f"{words[0]} {words[1]} {words[2]}_mismatch"
        lines.append(line)
    return "\n".join(lines + [f".option seed={seed}"])


def check_seed(header, seed):
    """A header from signoff must carry the sample's seed and the mismatch sections."""
    if not seed:
        return
    if not re.search(rf"^\.option\s+seed={re.escape(seed)}\b", header, re.M | re.I):
        raise SpiceError(f"sample {seed}: the models do not carry .option seed={seed}")
    if not re.search(r"^\.lib\s+\S+\s+\S+_mismatch\s*$", header, re.M | re.I):
        raise SpiceError(f"sample {seed}: the models hold no mismatch section")


def worst_error_pct(currents, target=TARGET):
    """Largest distance of any output from the target, in percent."""
    if not currents:
        raise SpiceError("no output currents")
    return max(abs(current / target - 1.0) * 100.0 for current in currents)


def parse(log):
    """Search errors by code, the chosen code and the eight output currents from the log."""
    number = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
    search = {}
    for match in re.finditer(rf"^search {number} {number}\s*$", log, re.M):
        search[int(float(match.group(1)))] = float(match.group(2))
    chosen = re.findall(rf"^chosen {number}\s*$", log, re.M)
    outputs = {int(match.group(1)): float(match.group(2)) for match in re.finditer(rf"^output (\d) {number}\s*$", log, re.M)}

    if sorted(search) != list(range(CODES)):
        raise SpiceError(f"the search reported {len(search)} of {CODES} codes")
    if len(chosen) != 1:
        raise SpiceError("the search did not report its code")
    code = int(float(chosen[0]))
    best = min(range(CODES), key=lambda candidate: (search[candidate], candidate))
    if code != best:
        raise SpiceError(f"the search chose code {code} where code {best} has the lowest error")
    if sorted(outputs) != list(range(1, OUTPUTS + 1)):
        raise SpiceError(f"{len(outputs)} of {OUTPUTS} output currents were printed")
    return search, code, [outputs[index] for index in range(1, OUTPUTS + 1)]


def run(folder, text, timeout=900):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "trim.sp").write_text(text)
    try:
        result = subprocess.run(
            ["ngspice", "-b", "trim.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout
        )
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {timeout} s") from None
    log = result.stdout + result.stderr
    (folder / "trim.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.M | re.I):
        raise SpiceError(f"ngspice failed; see {folder / 'trim.log'}")
    return parse(log)


def number(text):
    """A finite number from the command line."""
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite number: {text!r}")
    return value


def outside_range(temp, vdd):
    """Why a point lies outside the specification's ranges; empty inside them."""
    reasons = []
    low, high = SUPPLY_RANGE_V
    if not low <= vdd <= high:
        reasons.append(f"the supply of {vdd:g} V lies outside the specification's range of {low:g} to {high:g} V")
    low, high = TEMPERATURE_RANGE_C
    if not low <= temp <= high:
        reasons.append(f"the temperature of {temp:g} C lies outside the specification's range of {low:g} to {high:g} C")
    return reasons


def point_folder(parent, name, temp, vdd, netlist=None, seed=None):
    """Own run folder of a point, such as build/bench/slow_-40C_2.7V."""
    label = f"{name}_{temp + 0.0:.10g}C_{vdd + 0.0:.10g}V"
    if netlist is not None:
        label += f"_{Path(netlist).stem}"
    folder = Path(parent) / label
    if seed is not None:
        folder = folder / f"seed{seed}"
    return folder


def user_netlist(path):
    """Text of a netlist given on the command line and the blocks it replaces."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"netlist {path} does not exist")
    text = path.read_text()
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}
    blocks = [block for block in BLOCKS if block in defined]
    if not blocks:
        raise SpiceError(f"netlist {path} defines none of the blocks {', '.join(BLOCKS)}")
    return text, blocks


def user_point(arguments):
    """Corner, temperature, supply, netlist and folder of a run asked for by hand.

    Every check is made here, before any simulation. A point outside the
    specification's ranges is refused unless --outside is given.
    """
    name = arguments.corner or "tt"
    settings = corner(name)
    temp = settings["temp"] if arguments.temp is None else arguments.temp
    vdd = settings["vdd"] if arguments.vdd is None else arguments.vdd

    if temp <= ABSOLUTE_ZERO_C:
        raise SpiceError(f"a temperature of {temp:g} C lies below absolute zero")
    reasons = outside_range(temp, vdd)
    if reasons and not arguments.outside:
        raise SpiceError(
            f"{' and '.join(reasons)}. Give --outside (OUTSIDE=1 to make) to run the point anyway."
        )

    if arguments.netlist is None:
        netlist, shown = "", "schematic cells of cells/"
    else:
        netlist, blocks = user_netlist(arguments.netlist)
        shown = f"{arguments.netlist} ({', '.join(blocks)}), schematic cells of cells/ for the rest"
    models = model_lines(name)
    if arguments.seed is not None:
        models = with_mismatch(models, arguments.seed)
    folder = point_folder(arguments.folder, name, temp, vdd, arguments.netlist, arguments.seed)
    return {
        "corner": name,
        "temp": temp,
        "vdd": vdd,
        "models": models,
        "netlist": netlist,
        "shown": shown,
        "folder": folder,
        "outside": reasons,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wacbiasguard.trim", description=__doc__)
    parser.add_argument("--corner", help=f"one of {', '.join(CORNERS)} (default: signoff's, else tt)")
    parser.add_argument("--temp", type=number, help="temperature in C, -40 to 125 (default: the corner's)")
    parser.add_argument("--vdd", type=number, help="supply in V, 2.7 to 3.6 (default: the corner's)")
    parser.add_argument("--outside", action="store_true", help="run a point outside the ranges above")
    parser.add_argument("--netlist", help="SPICE file whose blocks replace the schematics (build/core_extracted.spice)")
    parser.add_argument("--seed", type=int, help="draw one mismatch sample with this seed (1 or more)")
    parser.add_argument("--folder", default="build/bench", help="parent of the point's own run folder")
    arguments = parser.parse_args(argv)

    # signoff's command bench, which takes its point as given
    if "SIGNOFF_NETLIST" in os.environ and arguments.corner is None:
        try:
            folder = Path(os.environ["SIGNOFF_DIR"])
            models = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            check_seed(models, os.environ.get("SIGNOFF_SEED", ""))
            netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            temp = float(os.environ["SIGNOFF_TEMP"])
            vdd = float(os.environ["SIGNOFF_VDD"])
            search, code, currents = run(folder, deck(models, netlist, temp, vdd))
        except (SpiceError, OSError, KeyError, ValueError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        report(currents, code)
        return 0

    # a point asked for by hand
    try:
        point = user_point(arguments)
    except (SpiceError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    warning = f"warning: {' and '.join(point['outside'])}"
    print(f"corner = {point['corner']}")
    print(f"temp_c = {point['temp']:g}")
    print(f"vdd_v = {point['vdd']:g}")
    print(f"netlist = {point['shown']}")
    print(f"folder = {point['folder']}")
    if point["outside"]:
        print(warning)
    sys.stdout.flush()

    try:
        search, code, currents = run(point["folder"], deck(point["models"], point["netlist"], point["temp"], point["vdd"]))
    except (SpiceError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report(currents, code)
    if point["outside"]:
        print(warning)
    return 0


def report(currents, code):
    for index, current in enumerate(currents, 1):
        print(f"out{index}_ua = {current * 1e6:.4f}")
    print(f"trim_code = {code}")
    print(f"out_error_pct = {worst_error_pct(currents):.4f}")


if __name__ == "__main__":
    sys.exit(main())
