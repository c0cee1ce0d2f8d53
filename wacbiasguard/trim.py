"""Trim search at 27 C and 3.3 V, then the output currents at one point, in one ngspice run.

Run by signoff as a command bench (SIGNOFF_* in the environment), or by hand:
python -m wacbiasguard.trim --corner slow --temp -40 --vdd 2.7 [--seed 3]
"""

import argparse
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wacbiasguard.trim", description=__doc__)
    parser.add_argument("--corner", help=f"one of {', '.join(CORNERS)} (default: signoff's, else tt)")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--seed", type=int, help="draw one mismatch sample with this seed (1 or more)")
    parser.add_argument("--folder", default="build/bench")
    arguments = parser.parse_args(argv)

    try:
        if "SIGNOFF_NETLIST" in os.environ and arguments.corner is None:
            folder = Path(os.environ["SIGNOFF_DIR"])
            models = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            check_seed(models, os.environ.get("SIGNOFF_SEED", ""))
            netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            temp = float(os.environ["SIGNOFF_TEMP"])
            vdd = float(os.environ["SIGNOFF_VDD"])
        else:
            name = arguments.corner or "tt"
            settings = corner(name)
            folder = Path(arguments.folder) / name
            models = model_lines(name)
            if arguments.seed is not None:
                models = with_mismatch(models, arguments.seed)
                folder = folder / f"seed{arguments.seed}"
            netlist = ""
            temp = settings["temp"] if arguments.temp is None else arguments.temp
            vdd = settings["vdd"] if arguments.vdd is None else arguments.vdd
        search, code, currents = run(folder, deck(models, netlist, temp, vdd))
    except (SpiceError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for index, current in enumerate(currents, 1):
        print(f"out{index}_ua = {current * 1e6:.4f}")
    print(f"trim_code = {code}")
    print(f"out_error_pct = {worst_error_pct(currents):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
