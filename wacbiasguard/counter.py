"""The aggressor counter mapped by Yosys to sg13g2 cells, written as a SPICE subcircuit.

python -m wacbiasguard.counter [-o build/counter.spice]
"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from .spice import SpiceError, kit_folder

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "counter.sv"
TOP = "counter"
WIDTH = 8
LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
GATES = "counter_gates.v"

# Each flip-flop's slave latch: the node that equals Q and the node that holds its complement.
STATE_NODES = {
    "sg13g2_dfrbpq_1": ("net5", "net2"),
    "sg13g2_dfrbp_1": ("net5", "net2"),
}

SCRIPT = """read_slang {rtl}
synth -top {top} -flatten
dfflibmap -liberty {liberty}
abc -liberty {liberty}
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
write_json {json}
write_verilog -noattr -noexpr {verilog}
"""


def cell_library():
    library = kit_folder() / "libs.ref" / "sg13g2_stdcell"
    if not (library / "spice" / "sg13g2_stdcell.spice").exists():
        raise SpiceError(f"the sg13g2 standard cells are not under {library}")
    return library


def cell_netlist():
    return cell_library() / "spice" / "sg13g2_stdcell.spice"


def cell_ports(text):
    """Port order of every subcircuit in the kit's cell netlist."""
    return {match[1]: match[2].split() for match in re.finditer(r"^\.subckt\s+(\S+)[ \t]+(.*)$", text, re.M | re.I)}


def synthesise(folder):
    """The mapped counter as Yosys JSON."""
    if shutil.which("yosys") is None:
        raise SpiceError("yosys is not installed, so the counter can't be mapped")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    liberty = cell_library() / "lib" / LIBERTY
    mapped = folder / "counter.json"
    script = folder / "counter.ys"
    script.write_text(SCRIPT.format(rtl=RTL, top=TOP, liberty=liberty, json=mapped, verilog=folder / GATES))
    # abc writes its scratch files under TMPDIR
    environment = dict(os.environ, TMPDIR=tempfile.gettempdir())
    result = subprocess.run(["yosys", "-q", "-s", str(script)], capture_output=True, text=True, env=environment)
    (folder / "counter.yosys.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not mapped.exists():
        raise SpiceError(f"yosys failed; see {folder / 'counter.yosys.log'}")
    return json.loads(mapped.read_text())


def spice(design, ports):
    """SPICE text of the mapped counter; ports maps each kit cell to its port order.

    The flip-flop that drives count[i] is named Xflop<i>, so that a bench can preset it.
    """
    module = design.get("modules", {}).get(TOP)
    if module is None:
        raise SpiceError(f"the mapped design has no module {TOP}")

    names = {}
    for port, entry in module["ports"].items():
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            names[bit] = f"{port}{index}" if len(bits) > 1 else port
    for key in ("clk", "rst_n"):
        if key not in module["ports"]:
            raise SpiceError(f"the mapped counter has no port {key}")
    outputs = module["ports"].get("count", {}).get("bits", [])
    if len(outputs) != WIDTH:
        raise SpiceError(f"the mapped counter has {len(outputs)} count bits, not {WIDTH}")

    def node(bit):
        if isinstance(bit, str):
            raise SpiceError(f"a cell input is tied to the constant {bit!r}; tie cells should drive it")
        return names.get(bit, f"n{bit}")

    lines, flops, others = [], {}, []
    for name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in ports:
            raise SpiceError(f"cell {name} is a {kind}, which is not in the kit's cell netlist")
        connections = cell["connections"]
        wired = []
        for port in ports[kind]:
            if port == "VDD":
                wired.append("VDD")
            elif port == "VSS":
                wired.append("VSS")
            elif port in connections:
                if len(connections[port]) != 1:
                    raise SpiceError(f"pin {port} of cell {name} is {len(connections[port])} bits wide")
                wired.append(node(connections[port][0]))
            else:
                wired.append(f"open_{len(others) + len(flops)}_{port.lower()}")
        if kind in STATE_NODES:
            driven = connections.get("Q", [None])[0]
            if driven not in outputs:
                raise SpiceError(f"flip-flop {name} does not drive a count bit from Q")
            flops[outputs.index(driven)] = (kind, wired)
        else:
            others.append((kind, wired))
    if sorted(flops) != list(range(WIDTH)):
        raise SpiceError(f"{len(flops)} of {WIDTH} count bits come straight from a flip-flop")

    for index in range(WIDTH):
        kind, wired = flops[index]
        lines.append(f"Xflop{index} {' '.join(wired)} {kind}")
    for index, (kind, wired) in enumerate(others):
        lines.append(f"Xcell{index} {' '.join(wired)} {kind}")

    pins = ["clk", "rst_n"] + [f"count{index}" for index in range(WIDTH)] + ["VDD", "VSS"]
    header = [
        f"* {TOP}: rtl/counter.sv mapped to sg13g2 cells ({LIBERTY})",
        "* Generated by python -m wacbiasguard.counter; do not edit.",
        f".subckt {TOP} {' '.join(pins)}",
    ]
    return "\n".join(header + lines + [f".ends {TOP}"]) + "\n"


def flop_kinds(text):
    """The cell of each Xflop<i> in a written counter, by bit."""
    kinds = {int(match[1]): match[2] for match in re.finditer(r"^Xflop(\d+)\s.*\s(\S+)$", text, re.M)}
    if sorted(kinds) != list(range(WIDTH)):
        raise SpiceError(f"the counter netlist names {len(kinds)} of {WIDTH} flip-flops")
    return [kinds[index] for index in range(WIDTH)]


def write(path, folder=None):
    """Map the counter and write its subcircuit to path; the Yosys files go to folder."""
    path = Path(path)
    folder = Path(folder) if folder else path.parent
    design = synthesise(folder)
    text = spice(design, cell_ports(cell_netlist().read_text()))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wacbiasguard.counter", description=__doc__)
    parser.add_argument("-o", "--output", default="build/counter.spice")
    arguments = parser.parse_args(argv)
    try:
        write(arguments.output)
    except (SpiceError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
