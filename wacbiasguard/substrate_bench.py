"""The reference beside the clocked counter, coupled through the substrate networks of make substrate.

Run by signoff as a command bench, or by hand:
python -m wacbiasguard.substrate_bench --corner tt --netlist build/core_extracted.spice
"""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import counter
from .bodies import BODY_NODES, core_with_bodies
from .spice import SpiceError, corner, model_lines, read_wrdata, run_ngspice
from .trim import complete, without_includes

ROOT = Path(__file__).resolve().parents[1]
NETWORKS = ROOT / "build" / "substrate"
OUTPUTS = 8
CODE = 18
RELTOL = 1e-5
VDD_LOGIC = {"tt": 1.2, "slow": 1.08, "fast": 1.32}
AGGRESSOR_UM = 200

# timeline: clock still, reset released early in the quiet phase, then a short clocked window
QUIET = 3e-6
BASELINE = 1e-6
PERIOD = 10e-9
FIRST_EDGE = 5e-9
RELEASE = 0.5e-6
MAX_STEP = 2e-9

# counter power-up and preset, long settled by the baseline
POWER_UP = (20e-9, 70e-9)
PRESET_VALUE = 255
PRESET_PULSE = (100e-9, 110e-9)
PRESET_CURRENT = 200e-6

# The extracted core costs about 4 s of CPU a clocked nanosecond, so the window
# is 0.15 us to keep a run under 10 minutes. Averaged over a clock, the outputs'
# response peaks 20 to 60 ns after the clock starts and has faded by 150 ns.
WINDOW = 0.15e-6

# A figure under this many times the residual of the run without network is below resolution.
RESOLUTION = 3

# AC sweep, past the pad tanks near 10 to 16 GHz
AC_STOP = 30e9
SPOT = 100e6

# The rest of the die's ties (seal ring and pad ring) return the bulk to board
# ground through their spreading resistance and the ground wires of the pad ring.
FAR_TIES = {"resistance": 10.0, "inductance": 0.5e-9}
# The back plane returns through the die attach and a down-bond to the paddle.
PADDLE = {"resistance": 0.1, "inductance": 0.5e-9}

# network contacts that are no device body
NWELL_NODE = "substrate_nwell"
NWELL_NET = "substrate_nwell_net"
NWELL_SOURCE = "xamp_src"

BOUNDARIES = ("floating", "tied")
CURRENTS = [f"i(vs{index})" for index in range(1, OUTPUTS + 1)]
COUNT = [f"v(count{index})" for index in range(counter.WIDTH)]
CONTACTS = {**BODY_NODES, "nwell": NWELL_NODE}
UNITS = ("_pct_per_v", "_v_per_v", "_pct", "_ua", "_mv", "_ghz")

# The pad capacitance has 5 ohm in series, the loss of its ESD diodes. Without it
# every analog pad is an 11 GHz tank with a Q near 700 that the substrate keeps
# ringing, and the solver follows that at picosecond steps for the whole window.
PADS = """* bond wire and pad
.subckt pad board chip
Lwire board wire 1n
Rwire wire chip 0.1
Cpad chip pad_loss 0.2p
Rpad pad_loss 0 5
.ends pad
"""


def bond_wires(count, pitch_um=100.0, length_um=1000.0):
    """The ring's return through count parallel wires and pads, with their mutual inductance.

    Two 1 mm wires at 100 um pitch are about 0.64 nH, not half of one, so the
    coupling of each pair is kept. Each wire has its own pad capacitance.
    """
    lines = [".subckt ring_return board chip"]
    for index in range(count):
        lines += [
            f"Lwire{index} board wire{index} {wire_inductance(length_um):.4g}",
            f"Rwire{index} wire{index} chip 0.1",
            f"Cpad{index} chip pad_loss{index} 0.2p",
            f"Rpad{index} pad_loss{index} 0 5",
        ]
    for first in range(count):
        for second in range(first + 1, count):
            spacing = (second - first) * pitch_um
            coupling = mutual_inductance(spacing, length_um) / wire_inductance(length_um)
            lines.append(f"K{first}_{second} Lwire{first} Lwire{second} {coupling:.4f}")
    lines.append(".ends ring_return")
    return "\n".join(lines) + "\n"


def parallel_inductance(count, pitch_um=100.0, length_um=1000.0):
    """Inductance of count wires in parallel, each carrying an equal share of the current."""
    total = 0.0
    for first in range(count):
        for second in range(count):
            spacing = abs(second - first) * pitch_um
            total += wire_inductance(length_um) if spacing == 0 else mutual_inductance(spacing, length_um)
    return total / count**2


# Grover's formulas for straight round wires, in henry, lengths in um
MU0_OVER_2PI = 2e-7


def wire_inductance(length_um, radius_um=12.5):
    return MU0_OVER_2PI * length_um * 1e-6 * (np.log(2 * length_um / radius_um) - 0.75)


def mutual_inductance(spacing_um, length_um):
    if not (spacing_um > 0 and length_um > 0):
        raise SpiceError(f"wires {spacing_um:g} um apart and {length_um:g} um long have no mutual inductance")
    ratio = length_um / spacing_um
    return MU0_OVER_2PI * length_um * 1e-6 * (
        np.log(ratio + np.sqrt(1 + ratio**2)) - np.sqrt(1 + 1 / ratio**2) + 1 / ratio
    )


# ring returns compared in the design notes; the bench uses RING_RETURN
DOWN_BOND = 0.5e-9
WIRES = {"one_wire": 1, "two_wires": 2, "four_wires": 4}
RING_RETURNS = {name: bond_wires(count) for name, count in WIRES.items()}
RING_RETURNS["down_bond"] = f""".subckt ring_return board chip
Lbond board wire {DOWN_BOND:g}
Rbond wire chip 0.1
Cpad chip pad_loss 0.2p
Rpad pad_loss 0 5
.ends ring_return
"""
RING_RETURN = "four_wires"

REFERENCE = """Vsup avdd_board 0 {{vdd}}
Xpad_avdd avdd_board avdd pad
Xpad_avss 0 avss pad
Xring_return 0 ring ring_return
Xdut avdd avss ring trim0 trim1 trim2 trim3 trim4 out1 out2 out3 out4 out5 out6 out7 out8 wacbiasguard
"""

NETWORK = """* substrate network, with ammeters on the ties and the ring
Vtie ties avss 0
{ring_tap}Xsubstrate {nodes} substrate
{boundary}"""

# The decap's 3 ohm and the rails' 2 ohm each damp the bond wires against the
# decap (about 2.5 GHz) to a Q near 4. With only the wires' 0.1 ohm the ringing
# would outlast a clock period and its size would be set by that arbitrary figure.
AGGRESSOR = """* counter supply: pads, rails and decap
Vlogic vdd_logic_board 0 PWL(0 0 {power_start} 0 {power_done} {{vdd_logic}})
Xpad_vdd_logic vdd_logic_board vdd_logic_pad pad
Xpad_vss_logic 0 vss_logic_pad pad
Rrail_vdd vdd_logic_pad counter_vdd 2
Rrail_vss vss_logic_pad counter_vss 2
Xdecap counter_vdd decap cap_cmim w=36.5u l=36.5u
Rdecap decap counter_vss 3

* clock from 50 ohm with 100 ps edges, held low until the window
{clock}
Rclock clock_source clock_in 50
Xclock_buffer clock clock_in counter_vdd counter_vss sg13g2_buf_2

* reset released in the quiet phase, long before the baseline
Vreset reset_source 0 PWL(0 0 {release} 0 {release_done} {{vdd_logic}})
Rreset reset_source reset_n 50

Xcounter clock reset_n {bits} counter_vdd counter_vss counter
{loads}

* Preset to 255, so that the first edge toggles every bit. The counter powers
* up in the quiet phase, where .ic can't reach, so short current pulses force
* each flip-flop's slave latch and are exactly zero after. The reset is
* synchronous, so the state holds while the clock is still.
{preset}
"""

# With the counter present, gmin and source stepping fail at the slow corner, and
# so does ngspice's own transient fallback. The operating point is therefore a
# 60 us start-up from zero state, as in the loop and line benches. The counter's
# supply is held at 0 V through it and rises early in the quiet phase, because a
# powered counter fails the 100 ns start-up steps with NaN on every node, and at
# 10 ns steps the reference stalls in the start-up detector at tt.
OPTRAN = "optran 0 0 0 100n 60u 0"

TRANSIENT = """
.control
set wr_singlescale
set wr_vecnames
save {saved}
{optran}
tran {step} {stop} 0 {max_step}
wrdata transient.data {saved}
.endc
.end
"""

AC = """Vaggressor aggressor 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
{optran}
op
wrdata operating.data {currents}
ac dec 20 1k {stop}
wrdata transfer.data {magnitudes}
.endc
.end
"""


class MeasureError(Exception):
    """A waveform that can't give the figure asked of it."""


# measures

def window(times, values, start, stop):
    """The samples between start and stop."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1:
        raise MeasureError("time and value columns differ in length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError("a waveform holds non-finite values")
    if np.any(np.diff(times) < 0):
        raise MeasureError("the time axis is not sorted")
    chosen = (times >= start) & (times <= stop)
    if np.count_nonzero(chosen) < 2 or times[chosen][-1] <= times[chosen][0]:
        raise MeasureError(f"fewer than two samples between {start:.4g} and {stop:.4g} s")
    return times[chosen], values[chosen]


def baseline(times, values, start, stop):
    """Time-weighted mean between start and stop, since the solver's steps are uneven."""
    t, v = window(times, values, start, stop)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def spread(times, values, start, stop):
    t, v = window(times, values, start, stop)
    return float(v.max() - v.min())


def peak_deviation(times, values, reference, start, stop):
    t, v = window(times, values, start, stop)
    return float(np.max(np.abs(v - reference)))


def clock_edges(start, stop, first=FIRST_EDGE, period=PERIOD):
    """Rising clock edges that begin a whole period inside the window."""
    edges = start + first + period * np.arange(int(np.floor((stop - start - first) / period + 1e-9)))
    if edges.size == 0:
        raise MeasureError(f"no whole clock period between {start:.4g} and {stop:.4g} s")
    return edges


def period_mean(times, values, reference, edges, period=PERIOD):
    """Largest deviation from reference of the mean over one clock period, with its sign kept out."""
    means = [baseline(times, values, edge, edge + period) - reference for edge in edges]
    return float(np.max(np.abs(means)))


def percent(part, whole):
    if not np.isfinite(whole) or whole == 0:
        raise MeasureError(f"a baseline of {whole} can't scale a percentage")
    return 100.0 * part / abs(whole)


def worst(figures):
    """Index and value of the largest figure, the first on a tie."""
    figures = [float(figure) for figure in figures]
    if not figures:
        raise MeasureError("no figures to choose a worst from")
    if not all(np.isfinite(figures)):
        raise MeasureError("a figure is not finite")
    index = int(np.argmax(figures))
    return index, figures[index]


def below_resolution(figure, residual, factor=RESOLUTION):
    if not (np.isfinite(residual) and residual >= 0):
        raise MeasureError(f"a residual of {residual} can't set the resolution")
    return figure < factor * residual


def benefit(without, with_ring):
    """A figure without the ring over the same with it."""
    for value in (without, with_ring):
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"a figure of {value} can't form a ratio")
    return without / with_ring


def ringing_left_pct(times, values, edge, period, span=1e-9):
    """Swing in the last span before the next edge, against the swing in the first span after this one."""
    first = spread(times, values, edge, edge + span)
    last = spread(times, values, edge + period - span, edge + period)
    if first <= 0:
        raise MeasureError(f"no swing after the edge at {edge:.4g} s")
    return 100.0 * last / first


def output_deviations(times, currents, quiet, clocked):
    """Peak and clock-period mean deviation of each output, in percent of its quiet baseline."""
    if not currents:
        raise MeasureError("no output currents")
    edges = clock_edges(*clocked)
    rows = []
    for current in currents:
        base = baseline(times, current, *quiet)
        rows.append(
            {
                "peak_pct": percent(peak_deviation(times, current, base, *clocked), base),
                "period_pct": percent(period_mean(times, current, base, edges), base),
            }
        )
    return rows


def value_at(frequencies, values, frequency):
    """A curve's value at one frequency, interpolated on a log scale."""
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequencies.size < 2 or frequencies.shape != values.shape or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("the frequency axis is not a rising sweep")
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise MeasureError(f"{frequency:.4g} Hz lies outside the sweep")
    return float(np.interp(np.log(frequency), np.log(frequencies), values))


def transfer_pct_per_v(magnitudes, dc):
    """Largest output change over frequency, in percent of its DC current per volt at the aggressor."""
    magnitudes = np.asarray(magnitudes, dtype=float)
    if magnitudes.size == 0 or not np.all(np.isfinite(magnitudes)):
        raise MeasureError("the transfer has no finite values")
    return percent(float(magnitudes.max()), dc)


def read_table(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames), checked against names."""
    header, table = read_wrdata(path, MeasureError)
    if [name.lower() for name in header[1:]] != [name.lower() for name in names]:
        raise MeasureError(f"{path}: columns {' '.join(header)} are not {header[0]} {' '.join(names)}")
    return table[:, 0], {name: table[:, index + 1] for index, name in enumerate(names)}


def count_at(times, bits, at, vdd_logic):
    """The counter's value at time at, read from its bits (least significant first)."""
    if not bits:
        raise MeasureError("no count bits")
    value = 0
    for index, bit in enumerate(bits):
        t, v = window(times, bit, 0, at)
        level = float(np.interp(at, t, v)) / vdd_logic
        if 0.2 < level < 0.8:
            raise MeasureError(f"count bit {index} is at {level:.2f} of the logic supply at {at:.4g} s")
        value |= int(level >= 0.8) << index
    return value


# figures of one run

def transient_figures(times, columns, vdd_logic, clocked=True):
    held = count_at(times, [columns[name] for name in COUNT], QUIET, vdd_logic)
    if held != PRESET_VALUE:
        raise MeasureError(f"the counter holds {held}, not {PRESET_VALUE}, when the clock starts")
    quiet = (QUIET - BASELINE, QUIET)
    window_ = (QUIET, QUIET + WINDOW)
    rows = output_deviations(times, [columns[name] for name in CURRENTS], quiet, window_)
    index, peak = worst(row["peak_pct"] for row in rows)
    period_index, period = worst(row["period_pct"] for row in rows)
    figures = {
        "peak_dev_pct": peak,
        "worst_output": index + 1,
        "period_mean_pct": period,
        "period_worst_output": period_index + 1,
        "peak_avss_bounce_mv": 1e3 * deviation(times, columns["v(avss)"], quiet, window_),
        "peak_aggressor_mv": 1e3 * deviation(times, columns["v(counter_vss)"], quiet, window_),
    }
    if clocked:
        figures["supply_ringing_pct"] = ringing_left_pct(times, columns["v(counter_vss)"], QUIET + FIRST_EDGE, PERIOD)
    if "i(vtie)" in columns:
        figures["peak_tie_ua"] = 1e6 * deviation(times, columns["i(vtie)"], quiet, window_)
    if "i(vring_tap)" in columns:
        figures["peak_ring_ua"] = 1e6 * deviation(times, columns["i(vring_tap)"], quiet, window_)
    return figures


def deviation(times, values, quiet, clocked):
    return peak_deviation(times, values, baseline(times, values, *quiet), *clocked)


def ac_figures(frequencies, operating, transfer):
    peaks = [transfer_pct_per_v(transfer[f"mag({name})"], operating[name][0]) for name in CURRENTS]
    index, peak = worst(peaks)
    worst_curve = transfer[f"mag({CURRENTS[index]})"]
    spot = [percent(value_at(frequencies, transfer[f"mag({name})"], SPOT), operating[name][0]) for name in CURRENTS]
    figures = {
        "transfer_pct_per_v": peak,
        "transfer_peak_ghz": float(frequencies[int(np.argmax(worst_curve))]) / 1e9,
        "transfer_100mhz_pct_per_v": worst(spot)[1],
    }
    for group, node in CONTACTS.items():
        curve = transfer[f"mag(v({node}))"]
        figures[f"body_{group}_v_per_v"] = float(np.max(curve))
        figures[f"body_{group}_100mhz_v_per_v"] = value_at(frequencies, curve, SPOT)
    return figures


# decks

def on_chip(fixture):
    """The fixture with its loads, line capacitance and trim sources returned to the on-chip avss."""
    rules = [
        (r"^(Xload\d+ line\d+) 0 (column_load)$", r"\1 avss \2", OUTPUTS),
        (r"^(Cline\d+ out\d+) 0 (\S+)$", r"\1 avss \2", OUTPUTS),
        (r"^(Bbit\d+ bit\d+) 0 V = v\(avdd\) \*", r"\1 avss V = (v(avdd) - v(avss)) *", 5),
    ]
    for pattern, replacement, expected in rules:
        fixture, count = re.subn(pattern, replacement, fixture, flags=re.M)
        if count != expected:
            raise SpiceError(f"the fixture has {count} lines of the form {pattern}, not {expected}")
    return fixture


def network_ports(text):
    match = re.search(r"^\.subckt\s+substrate\s+(.*)$", text, re.M | re.I)
    if not match:
        raise SpiceError("the network file holds no subcircuit substrate")
    return match.group(1).split()


def network_nodes(ports, aggressor):
    nodes = {"ties": "ties", "ring": "ring_tap", "aggressor": aggressor, "far": "far", "plane": "plane",
             "nwell_net": NWELL_NET}
    nodes.update(CONTACTS)
    unknown = [port for port in ports if port not in nodes]
    if unknown:
        raise SpiceError(f"the network has ports that the bench does not know: {' '.join(unknown)}")
    for needed in ("ties", "aggressor", "nwell_net", *CONTACTS):
        if needed not in ports:
            raise SpiceError(f"the network has no node {needed}")
    if ("far" in ports) == ("plane" in ports):
        raise SpiceError("the network needs exactly one of the nodes far and plane")
    return " ".join(nodes[port] for port in ports)


def boundary(ports, kind):
    """How the bulk returns to board ground: far floating, far through the die's other ties, or a back plane."""
    if kind not in BOUNDARIES:
        raise SpiceError(f"unknown far boundary {kind!r}; the boundaries are {', '.join(BOUNDARIES)}")
    ties = "Rfar_ties {node} far_ties {resistance:g}\nLfar_ties far_ties 0 {inductance:g}\n"
    if "plane" in ports:
        if kind == "floating":
            raise SpiceError("a back plane can't float: it is the paddle")
        paddle = "Rpaddle plane paddle {resistance:g}\nLpaddle paddle 0 {inductance:g}\n".format(**PADDLE)
        return ties.format(node="plane", **FAR_TIES) + paddle
    if kind == "floating":
        return ""
    return ties.format(node="far", **FAR_TIES)


def common(models, cells, network, aggressor, kind, ring_return=RING_RETURN):
    """Models, cells, fixture, pads and the reference, with the network when there is one."""
    parts = [
        models,
        f".options reltol={RELTOL:g} method=gear",
        cells,
        without_includes(ROOT / "cells" / "wacbiasguard.spice"),
        on_chip((ROOT / "benches" / "fixture.spice").read_text()),
        f".param code={CODE}",
        PADS,
        RING_RETURNS[ring_return],
        REFERENCE,
    ]
    ring = False
    if network is not None:
        ports = network_ports(network.read_text())
        ring = "ring" in ports
        parts.append(f".include {network.resolve()}")
        parts.append(
            NETWORK.format(
                ring_tap="Vring_tap ring_tap ring 0\n" if ring else "",
                nodes=network_nodes(ports, aggressor),
                boundary=boundary(ports, kind),
            )
        )
    return "\n".join(parts), ring


def preset(kinds, value=PRESET_VALUE):
    """Current pulses that set each flip-flop's slave latch to its bit of value."""
    start, stop = PRESET_PULSE
    shape = (f"PWL(0 0 {start:g} 0 {start + 100e-12:g} {PRESET_CURRENT:g} "
             f"{stop:g} {PRESET_CURRENT:g} {stop + 100e-12:g} 0)")
    lines = []
    for index, kind in enumerate(kinds):
        high, low = counter.STATE_NODES[kind]
        if not (value >> index) & 1:
            high, low = low, high
        lines.append(f"Ipreset{index}_up counter_vdd xcounter.xflop{index}.{high} {shape}")
        lines.append(f"Ipreset{index}_down xcounter.xflop{index}.{low} counter_vss {shape}")
    return "\n".join(lines)


def transient_deck(models, cells, network, counter_file, kind="floating", clocked=True, ring_return=RING_RETURN):
    """The counter beside the reference; network None leaves the substrate out (bodies on avss)."""
    text, ring = common(models, cells, network, "counter_vss", kind, ring_return)
    kinds = counter.flop_kinds(Path(counter_file).read_text())
    bits = [f"count{index}" for index in range(counter.WIDTH)]
    if clocked:
        clock = (f"Vclock clock_source 0 PULSE(0 {{vdd_logic}} {QUIET + FIRST_EDGE:.6g} 100p 100p "
                 f"{PERIOD / 2 - 100e-12:.6g} {PERIOD:.6g})")
    else:
        clock = "Vclock clock_source 0 0"
    aggressor = AGGRESSOR.format(
        power_start=f"{POWER_UP[0]:g}",
        power_done=f"{POWER_UP[1]:g}",
        clock=clock,
        release=f"{RELEASE:.6g}",
        release_done=f"{RELEASE + 100e-12:.6g}",
        bits=" ".join(bits),
        loads="\n".join(f"Cload{index} {bit} counter_vss 10f" for index, bit in enumerate(bits)),
        preset=preset(kinds),
    )
    saved = CURRENTS + (["i(vtie)"] if network is not None else []) + (["i(vring_tap)"] if ring else [])
    saved += ["v(avss)", "v(counter_vss)"] + COUNT
    control = TRANSIENT.format(
        saved=" ".join(saved), optran=OPTRAN, step="0.1n", stop=f"{QUIET + WINDOW:.6g}", max_step=f"{MAX_STEP:g}"
    )
    title = network.stem if network is not None else "no network"
    stdcell = counter.cell_netlist()
    return "\n".join(
        [f"* wacbiasguard substrate transient, {title}, far {kind}", text, f".include {stdcell}",
         f".include {Path(counter_file).resolve()}", aggressor, control]
    ), saved


def ac_names():
    return [f"mag({name})" for name in CURRENTS] + [f"mag(v({node}))" for node in CONTACTS.values()]


def ac_deck(models, cells, network, kind="floating", ring_return=RING_RETURN):
    text, _ = common(models, cells, network, "aggressor", kind, ring_return)
    control = AC.format(optran=OPTRAN, currents=" ".join(CURRENTS), stop=f"{AC_STOP:g}", magnitudes=" ".join(ac_names()))
    return "\n".join([f"* wacbiasguard substrate transfer, {network.stem}, far {kind}", text, control])


# runs

def network_file(label, folder=NETWORKS):
    path = Path(folder) / f"{label}.spice"
    if not path.exists():
        raise SpiceError(f"{path} is missing: make substrate builds the networks from the drawn core")
    return path


def run_ac(folder, models, cells, network, kind, ring_return=RING_RETURN):
    where = Path(folder)
    run_ngspice(where, "transfer", ac_deck(models, cells, network, kind, ring_return))
    _, operating = read_table(where / "operating.data", CURRENTS)
    frequencies, transfer = read_table(where / "transfer.data", ac_names())
    return ac_figures(frequencies, operating, transfer)


def run_transient(folder, models, cells, network, counter_file, vdd_logic, kind="floating", clocked=True,
                  ring_return=RING_RETURN):
    where = Path(folder)
    text, saved = transient_deck(models, cells, network, counter_file, kind, clocked, ring_return)
    _, seconds = run_ngspice(where, "transient", text)
    times, columns = read_table(where / "transient.data", saved)
    figures = transient_figures(times, columns, vdd_logic, clocked)
    figures["run_seconds"] = seconds
    return figures


def prepare(folder, netlist):
    """The counter netlist and both versions of the cells: bodies on the network's nodes, and as drawn."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    counter_file = folder / "counter.spice"
    counter.write(counter_file, folder)
    plain = complete(netlist)
    moved, counts = core_with_bodies(plain, exposed={NWELL_SOURCE: NWELL_NET})
    (folder / "cells_with_bodies.spice").write_text(moved)
    return counter_file, plain, moved, counts


# network and far boundary of each run, by figure suffix
# The specification's rows read the far-floating case; the tied one is printed beside it.
# Its transients run at tt alone, because five transients at three corners would
# take 80 minutes of CPU; its AC runs at every corner.
RUNS = {
    "": ("ring", "floating"),
    "_no_ring": ("no_ring", "floating"),
    "_tied": ("ring", "tied"),
    "_no_ring_tied": ("no_ring", "tied"),
}
TIED_TRANSIENTS = ("tt",)
# the comparison's networks, every one with far through the die's other ties
COMPARED = {
    "no_measure": "no_ring",
    "back_plane": "no_ring_plane",
    "back_plane_deep": "no_ring_plane_deep",
    "separation": "no_ring_2000",
    "ring": "ring",
    "ring_back_plane": "ring_plane",
}


def measure(folder, models, netlist, vdd_logic, jobs=5, networks=NETWORKS, ac_only=False, ring_return=RING_RETURN,
            tied_transients=True):
    counter_file, plain, moved, counts = prepare(folder, netlist)
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        transients = {}
        if not ac_only:
            transients["_residual"] = pool.submit(
                run_transient, folder / "residual", models, plain, None, counter_file, vdd_logic, "floating", True,
                ring_return)
            for suffix, (label, kind) in RUNS.items():
                if kind == "tied" and not tied_transients:
                    continue
                transients[suffix] = pool.submit(
                    run_transient, folder / f"{label}_{kind}", models, moved, network_file(label, networks),
                    counter_file, vdd_logic, kind, True, ring_return)
        # each network and boundary once: the comparison's ring and no-ring runs are the tied ones
        runs = list(RUNS.values()) + [(label, "tied") for label in COMPARED.values()]
        ac = {}
        for label, kind in runs:
            if (label, kind) not in ac:
                ac[label, kind] = pool.submit(run_ac, folder / f"{label}_{kind}", models, moved,
                                              network_file(label, networks), kind, ring_return)
        return (
            {suffix: future.result() for suffix, future in transients.items()},
            {suffix: ac[run].result() for suffix, run in RUNS.items()},
            {name: ac[label, "tied"].result() for name, label in COMPARED.items()},
            counts,
        )


def named(name, suffix):
    """The figure's name for another run, with the unit kept last."""
    for unit in UNITS:
        if name.endswith(unit):
            return f"{name[: -len(unit)]}{suffix}{unit}"
    return f"{name}{suffix}"


TRANSIENT_ORDER = [
    "peak_dev_pct", "period_mean_pct", "worst_output", "period_worst_output", "peak_ring_ua", "peak_tie_ua",
    "peak_avss_bounce_mv", "peak_aggressor_mv", "supply_ringing_pct",
]
AC_ORDER = ["transfer_pct_per_v", "transfer_peak_ghz", "transfer_100mhz_pct_per_v"] + [
    f"body_{group}{spot}_v_per_v" for group in CONTACTS for spot in ("", "_100mhz")
]


def report(transients, transfers, compared, counts):
    lines = [f"moved bodies: {counts['npn']} npn13G2, {counts['nmos']} sg13_hv_nmos, {counts['rppd']} rppd"]
    figures = {}
    residual = transients.get("_residual")
    for suffix, values in transients.items():
        if suffix == "_residual":
            continue
        lines.append(f"transient{suffix or ' with the ring'}: {values['run_seconds']:.0f} s")
        for name in TRANSIENT_ORDER:
            if name in values:
                figures[named(name, suffix)] = values[name]
        for name in ("peak_dev_pct", "period_mean_pct"):
            if below_resolution(values[name], residual[name]):
                lines.append(f"{named(name, suffix)} is below resolution: within {RESOLUTION} times the "
                             f"residual of the run without network, not a measured deviation")
    if residual is not None:
        lines.append(f"transient without network: {residual['run_seconds']:.0f} s")
        figures["residual_pct"] = residual["peak_dev_pct"]
        figures["residual_period_pct"] = residual["period_mean_pct"]
        figures["period_benefit"] = benefit(transients["_no_ring"]["period_mean_pct"], transients[""]["period_mean_pct"])
        if "_tied" in transients:
            figures["period_benefit_tied"] = benefit(
                transients["_no_ring_tied"]["period_mean_pct"], transients["_tied"]["period_mean_pct"])
    for suffix, values in transfers.items():
        for name in AC_ORDER:
            figures[named(name, suffix)] = values[name]
    figures["ring_benefit"] = benefit(transfers["_no_ring"]["transfer_pct_per_v"], transfers[""]["transfer_pct_per_v"])
    figures["ring_benefit_tied"] = benefit(
        transfers["_no_ring_tied"]["transfer_pct_per_v"], transfers["_tied"]["transfer_pct_per_v"])
    for configuration, values in compared.items():
        for name in AC_ORDER:
            figures[f"{configuration}_{name}"] = values[name]
    lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    return "\n".join(lines)


def point(arguments):
    """Corner, folder, models, netlist and logic supply of this run: signoff's, or a corner's by hand."""
    if "SIGNOFF_NETLIST" in os.environ and arguments.corner is None:
        return (
            os.environ["SIGNOFF_CORNER"],
            Path(os.environ["SIGNOFF_DIR"]),
            Path(os.environ["SIGNOFF_HEADER"]).read_text(),
            Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
            float(os.environ["SIGNOFF_VDD_LOGIC"]),
        )
    name = arguments.corner or "tt"
    settings = corner(name)
    vdd_logic = VDD_LOGIC[name]
    models = "\n".join(
        [model_lines(name), f".temp {settings['temp']}", f".param vdd={settings['vdd']} vdd_logic={vdd_logic}"]
    )
    netlist = Path(arguments.netlist).read_text() if arguments.netlist else ""
    return name, Path(arguments.folder) / name, models, netlist, vdd_logic


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wacbiasguard.substrate_bench", description=__doc__)
    parser.add_argument("--corner", help="tt, slow or fast (default: signoff's, else tt)")
    parser.add_argument("--netlist", help="the core's netlist (default: its schematic)")
    parser.add_argument("--networks", default=str(NETWORKS), help="folder of the networks of make substrate")
    parser.add_argument("--folder", default="build/substrate_bench")
    parser.add_argument("--jobs", type=int, default=min(5, os.cpu_count() or 1), help="simulations at once")
    parser.add_argument("--ac-only", action="store_true", help="the AC runs alone, no transient")
    parser.add_argument("--ring-return", choices=sorted(RING_RETURNS), default=RING_RETURN,
                        help="the ring's path to board ground")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")

    try:
        name, folder, models, netlist, vdd_logic = point(arguments)
        transients, transfers, compared, counts = measure(
            folder, models, netlist, vdd_logic, arguments.jobs, arguments.networks, arguments.ac_only,
            arguments.ring_return, name in TIED_TRANSIENTS)
        print(report(transients, transfers, compared, counts))
    except (SpiceError, MeasureError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
