import copy
import re
import subprocess

import numpy as np
import pytest

from wacbiasguard import counter
from wacbiasguard.spice import SpiceError, model_lines, spiceinit

PERIOD = 10e-9
FIRST_EDGE = 5e-9


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    folder = tmp_path_factory.mktemp("counter")
    design = counter.synthesise(folder)
    ports = counter.cell_ports(counter.cell_netlist().read_text())
    return design, ports, folder


def test_netlist_has_a_flip_flop_on_every_bit(mapped):
    design, ports, _ = mapped
    text = counter.spice(design, ports)
    assert ".subckt counter clk rst_n count0 count1 count2 count3 count4 count5 count6 count7 VDD VSS" in text
    kinds = counter.flop_kinds(text)
    assert len(kinds) == 8 and all(kind in counter.STATE_NODES for kind in kinds)
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            assert words[-1] in ports and len(words) - 2 == len(ports[words[-1]])


def test_gate_level_verilog_comes_from_the_same_run(mapped):
    design, _, folder = mapped
    gates = (folder / counter.GATES).read_text()
    assert "module counter(clk, rst_n, count);" in gates
    cells = re.findall(r"^\s*(sg13g2_\w+) \S+ \(", gates, re.M)
    mapped_cells = [cell["type"] for cell in design["modules"]["counter"]["cells"].values()]
    assert sorted(cells) == sorted(mapped_cells)
    assert cells.count("sg13g2_dfrbpq_1") == 8


def test_unknown_cell_and_missing_bit_fail(mapped):
    design, ports, _ = mapped
    missing = dict(ports)
    missing.pop("sg13g2_dfrbpq_1")
    with pytest.raises(SpiceError, match="not in the kit's cell netlist"):
        counter.spice(design, missing)

    narrow = copy.deepcopy(design)
    narrow["modules"]["counter"]["ports"]["count"]["bits"].pop()
    with pytest.raises(SpiceError, match="7 count bits"):
        counter.spice(narrow, ports)

    text = counter.spice(design, ports).replace("Xflop3 ", "Xgate3 ")
    with pytest.raises(SpiceError, match="7 of 8 flip-flops"):
        counter.flop_kinds(text)


def value_at(times, bits, moment):
    levels = [np.interp(moment, times, bit) for bit in bits]
    assert all(level < 0.2 or level > 1.0 for level in levels), f"a bit is mid-rail at {moment:.3g} s"
    return sum(int(level > 0.6) << index for index, level in enumerate(levels))


def test_counter_counts_through_the_wrap_at_transistor_level(mapped, tmp_path):
    design, ports, _ = mapped
    netlist = tmp_path / "counter.spice"
    netlist.write_text(counter.spice(design, ports))
    kinds = counter.flop_kinds(netlist.read_text())

    # preset 254, count through 255 and 0, then reset before the fourth edge
    preset = []
    for index, kind in enumerate(kinds):
        high, low = counter.STATE_NODES[kind]
        bit = (254 >> index) & 1
        preset += [f"v(xcounter.xflop{index}.{high})={1.2 * bit}", f"v(xcounter.xflop{index}.{low})={1.2 * (1 - bit)}"]
    bits = " ".join(f"v(count{index})" for index in range(8))
    deck = f"""* counter at transistor level, tt
{model_lines("tt")}
.include {counter.cell_netlist()}
.include {netlist}
Vdd vdd 0 1.2
Vclock clock_source 0 PULSE(0 1.2 {FIRST_EDGE} 100p 100p 4.9n 10n)
Rclock clock_source clock 50
Vreset reset 0 PWL(0 1.2 32n 1.2 32.1n 0)
Xcounter clock reset count0 count1 count2 count3 count4 count5 count6 count7 vdd 0 counter
.ic {" ".join(preset)}
.control
set wr_singlescale
set wr_vecnames
tran 20p 40n
wrdata counter.data {bits}
.endc
.end
"""
    spiceinit(tmp_path)
    (tmp_path / "counter.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "counter.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    table = np.loadtxt(tmp_path / "counter.data", skiprows=1)
    times, columns = table[:, 0], table[:, 1:].T

    assert value_at(times, columns, FIRST_EDGE - 1e-9) == 254
    assert value_at(times, columns, FIRST_EDGE + 4e-9) == 255
    assert value_at(times, columns, FIRST_EDGE + PERIOD + 4e-9) == 0
    assert value_at(times, columns, FIRST_EDGE + 2 * PERIOD + 4e-9) == 1
    assert value_at(times, columns, FIRST_EDGE + 3 * PERIOD + 2e-9) == 0
