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
# The start-up's detector npn13G2 sit in deep saturation (about 18 mV across each),
# and at a clock corner their current convergence test at ngspice's default 1 pA
# fails at any step size ("timestep too small" in xdet_q1, at random edges once
# the pads sit on the bulk). 100 pA is still a hundred thousandth of an output.
ABSTOL = 1e-10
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

# The extracted core costs about 2 s of CPU a clocked nanosecond, so the window
# is 0.15 us, which holds the first lobe of the clock-averaged response (its
# peak comes 20 to 60 ns in). After the lobe the outputs keep a small shift of
# the other sign while the counter runs, which make substrate-record measures
# over a whole counter cycle.
WINDOW = 0.15e-6

# A figure under this many times the residual of the run without network is below resolution.
RESOLUTION = 3

# At each corner of the clock source's ramps ngspice restarts at steps of about
# 0.03 ps, and its first steps leave a numerical pulse about 10 ps wide on the
# outputs (in the run without network it is that run's whole peak). Peaks skip
# this long after every corner of the clock's ramps, in every run alike, the
# residual included. A ringing from the substrate lasts hundreds of picoseconds.
RAMP = 100e-12
EDGE_SKIP = 20e-12

# AC sweep, past the pad tanks near 10 to 16 GHz
AC_STOP = 30e9
SPOT = 100e6

# The networks are quasi-static: they hold while their longest path is short
# against the wavelength in silicon (8.8 mm at 10 GHz). A network's band ends
# where k L reaches QUASI_STATIC_KL, with k = 2 pi f sqrt(eps_r) / c and L the
# longer of the aggressor's distance and the back plane's depth below the surface:
# 31 GHz for 200 um, 3.1 GHz for 2000 um and 8.3 GHz over a plane 753.75 um down.
QUASI_STATIC_KL = 0.45
SILICON_EPS_R = 11.7
LIGHT = 299792458.0

# Below a few MHz the loop holds the outputs so still that their transfer is
# under the linear solve's precision: ngspice's two direct solvers (Sparse 1.3
# and KLU) then differ by up to half on the same matrix. Each sweep runs with
# both, and only frequencies where the worst output's transfers agree within
# this fraction count.
SOLVER_AGREEMENT = 0.01

# The rest of the die's ties (seal ring and pad ring) return the bulk to board
# ground through their spreading resistance and the ground wires of the pad ring.
FAR_TIES = {"resistance": 10.0, "inductance": 0.5e-9}
# The back plane returns through the die attach and a down-bond to the paddle.
PADDLE = {"resistance": 0.1, "inductance": 0.5e-9}

# network contacts that are no device body
NWELL_NODE = "substrate_nwell"
NWELL_NET = "substrate_nwell_net"
NWELL_SOURCE = "xamp_src"

BOUNDARIES = ("floating", "tied", "paddle")
CURRENTS = [f"i(vs{index})" for index in range(1, OUTPUTS + 1)]
COUNT = [f"v(count{index})" for index in range(counter.WIDTH)]
CONTACTS = {**BODY_NODES, "nwell": NWELL_NODE}
UNITS = ("_pct_per_v", "_v_per_v", "_pct", "_ua", "_mv", "_ghz", "_mhz")

# The pad capacitance has 5 ohm in series, the loss of its ESD diodes. Without it
# every analog pad is an 11 GHz tank with a Q near 700 that the substrate keeps
# ringing, and the solver follows that at picosecond steps for the whole window.
# The pad's capacitance and its diodes sit on the die's bulk, not on board ground,
# so a counter pad puts its edges into the substrate as it does on a die.
PADS = """* bond wire and pad, its capacitance on the bulk
.subckt pad board chip bulk
Lwire board wire 1n
Rwire wire chip 0.1
Cpad chip pad_loss 0.2p
Rpad pad_loss bulk 5
.ends pad
"""

# Integration requirement: decoupling between avdd and avss on the die, near the
# IP. Without it the avdd and avss bond wires ring near 5.5 GHz after every clock
# edge, and that ringing, set by the package, is most of the raw peak. 10 pF
# against the two 1 nH wires is a 1.6 GHz tank; its 1 ohm damps it to a Q near 0.3.
DECOUPLING = {"capacitance": 10e-12, "resistance": 1.0}

# Package variants, one change at a time from the first bench's package, which the
# design notes compare; the bench uses PACKAGE. The reference's pads are avdd, avss
# and the ring's return, the counter's its two supply pads.
PACKAGES = {
    "board": {"reference_pads": False, "counter_pads": False, "decoupling": False},
    "decoupled": {"reference_pads": False, "counter_pads": False, "decoupling": True},
    "counter_pads": {"reference_pads": False, "counter_pads": True, "decoupling": False},
    "every_pad": {"reference_pads": True, "counter_pads": True, "decoupling": False},
    "physical": {"reference_pads": True, "counter_pads": True, "decoupling": True},
}
PACKAGE = "physical"


def bond_wires(count, pitch_um=100.0, length_um=1000.0):
    """The ring's return through count parallel wires and pads, with their mutual inductance.

    Two 1 mm wires at 100 um pitch are about 0.64 nH, not half of one, so the
    coupling of each pair is kept. Each wire has its own pad capacitance.
    """
    lines = [".subckt ring_return board chip bulk"]
    for index in range(count):
        lines += [
            f"Lwire{index} board wire{index} {wire_inductance(length_um):.4g}",
            f"Rwire{index} wire{index} chip 0.1",
            f"Cpad{index} chip pad_loss{index} 0.2p",
            f"Rpad{index} pad_loss{index} bulk 5",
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


# The ring's paths to board ground. Every one is swept at every corner on both
# bulk boundaries, and the bench uses RING_RETURN: the cheapest return whose worst
# in-band benefit on either boundary is within RETURN_MARGIN of the best return's.
# A down-bond or one bond wire costs one pad, four wires four pads.
DOWN_BOND = 0.5e-9
WIRES = {"one_wire": 1, "two_wires": 2, "four_wires": 4}
RING_RETURNS = {name: bond_wires(count) for name, count in WIRES.items()}
RING_RETURNS["down_bond"] = f""".subckt ring_return board chip bulk
Lbond board wire {DOWN_BOND:g}
Rbond wire chip 0.1
Cpad chip pad_loss 0.2p
Rpad pad_loss bulk 5
.ends ring_return
"""
RING_RETURN_NAMES = {
    "one_wire": "one 1 mm bond wire and pad",
    "two_wires": "two 1 mm bond wires and pads at 100 um pitch",
    "four_wires": "four 1 mm bond wires and pads at 100 um pitch",
    "down_bond": f"a down-bond of {DOWN_BOND * 1e9:g} nH from one ring pad to the package paddle",
}
# cheapest first, in pads and wires
RETURN_COST = ("down_bond", "one_wire", "two_wires", "four_wires")
RETURN_MARGIN = 0.10
RING_RETURN = "down_bond"

REFERENCE = """Vsup avdd_board 0 {{vdd}}
Xpad_avdd avdd_board avdd {bulk} pad
Xpad_avss 0 avss {bulk} pad
{ring_return}
Xdut avdd avss ring trim0 trim1 trim2 trim3 trim4 out1 out2 out3 out4 out5 out6 out7 out8 wacbiasguard
{decoupling}"""

DECOUPLING_LINES = """* decoupling between avdd and avss, an integration requirement of the datasheet
Cdecouple avdd decouple {capacitance:g}
Rdecouple decouple avss {resistance:g}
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
Xpad_vdd_logic vdd_logic_board vdd_logic_pad {bulk} pad
Xpad_vss_logic 0 vss_logic_pad {bulk} pad
Rrail_vdd vdd_logic_pad counter_vdd 2
Rrail_vss vss_logic_pad counter_vss 2
Xdecap counter_vdd decap cap_cmim w=36.5u l=36.5u
Rdecap decap counter_vss 3

* clock from 50 ohm with 100 ps edges, held low until the window
{clock}
Rclock clock_source clock_in 50
{buffer}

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
option klu
ac dec 20 1k {stop}
wrdata transfer_check.data {magnitudes}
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


def source_corners(start, stop, first=FIRST_EDGE, period=PERIOD, ramp=RAMP):
    """Times where the clock source's ramps start and end, between start and stop."""
    count = max(int(np.ceil((stop - start - first) / period)) + 1, 0)
    rising = start + first + period * np.arange(count)
    corners = np.sort(np.concatenate([rising, rising + ramp, rising + period / 2, rising + period / 2 + ramp]))
    return corners[(corners >= start) & (corners <= stop)]


def away_from(times, corners, skip=EDGE_SKIP):
    """True for each sample that lies more than skip after the last of corners before it."""
    times = np.asarray(times, dtype=float)
    corners = np.sort(np.asarray(corners, dtype=float))
    if corners.size == 0:
        return np.ones(times.shape, dtype=bool)
    last = np.searchsorted(corners, times, side="right") - 1
    after = times - corners[np.clip(last, 0, None)]
    return ~((last >= 0) & (after <= skip))


def peak_deviation(times, values, reference, start, stop, corners=None):
    """Largest deviation from reference between start and stop, samples just after corners left out."""
    t, v = window(times, values, start, stop)
    if corners is not None:
        keep = away_from(t, corners)
        if np.count_nonzero(keep) < 2:
            raise MeasureError(f"fewer than two samples between {start:.4g} and {stop:.4g} s lie clear of the edges")
        v = v[keep]
    return float(np.max(np.abs(v - reference)))


def clock_edges(start, stop, first=FIRST_EDGE, period=PERIOD):
    """Rising clock edges that begin a whole period inside the window."""
    edges = start + first + period * np.arange(int(np.floor((stop - start - first) / period + 1e-9)))
    if edges.size == 0:
        raise MeasureError(f"no whole clock period between {start:.4g} and {stop:.4g} s")
    return edges


def period_means(times, values, reference, edges, period=PERIOD):
    """Mean deviation from reference over each clock period, in order."""
    return np.array([baseline(times, values, edge, edge + period) - reference for edge in edges])


def period_mean(times, values, reference, edges, period=PERIOD):
    """Largest deviation from reference of the mean over one clock period, with its sign kept out."""
    return float(np.max(np.abs(period_means(times, values, reference, edges, period))))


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
    corners = source_corners(*clocked)
    rows = []
    for current in currents:
        base = baseline(times, current, *quiet)
        rows.append(
            {
                "peak_pct": percent(peak_deviation(times, current, base, *clocked, corners), base),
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


def valid_band_hz(path_um, kl=QUASI_STATIC_KL):
    """Highest frequency at which a path of path_um is short enough for a quasi-static network."""
    if not (np.isfinite(path_um) and path_um > 0):
        raise MeasureError(f"a path of {path_um} um has no band of validity")
    return kl * LIGHT / (2 * np.pi * np.sqrt(SILICON_EPS_R) * path_um * 1e-6)


def network_path_um(text):
    """The longest path a network models: the aggressor's distance, or the back plane's depth if that is longer."""
    aggressor = re.search(r"^\*.*\baggressor (\S+) um away", text, re.M)
    if not aggressor:
        raise SpiceError("the network's header does not give the aggressor's distance")
    path = float(aggressor.group(1))
    plane = re.search(r"^\*.*\ba uniform slab (\S+) um thick on the back plane", text, re.M)
    if plane:
        path = max(path, float(plane.group(1)))
    elif re.search(r"^\.subckt\s+substrate\s.*\bplane\b", text, re.M | re.I):
        raise SpiceError("the network has a back plane but its header does not give the plane's depth")
    return path


def resolved(first, second, agreement=SOLVER_AGREEMENT):
    """Points where two solutions of the same sweep agree within agreement of the larger."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape or first.ndim != 1:
        raise MeasureError("the two solutions of the sweep differ in length")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasureError("a solution of the sweep holds non-finite values")
    return np.abs(first - second) <= agreement * np.maximum(np.abs(first), np.abs(second))


def in_band(frequencies, band, good=None):
    """The points of a rising sweep at or below band, and among them only the resolved ones if good is given."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2 or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("the frequency axis is not a rising sweep")
    inside = frequencies <= band * (1 + 1e-9)
    if good is not None:
        good = np.asarray(good, dtype=bool)
        if good.shape != frequencies.shape:
            raise MeasureError("the resolved points do not match the sweep")
        inside &= good
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two resolved points of the sweep lie below the band's end at {band:.4g} Hz")
    return inside


def band_maximum(frequencies, values, inside):
    """Largest value over the points inside, its frequency, and whether it is the last of them.

    A maximum on the last point inside the band (or the sweep) may still be rising,
    so it is flagged rather than read as the curve's peak.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequencies.shape != values.shape or np.shape(inside) != frequencies.shape:
        raise MeasureError("the curve and its sweep differ in length")
    if not np.all(np.isfinite(values)):
        raise MeasureError("the transfer has no finite values")
    points = np.flatnonzero(inside)
    if points.size == 0:
        raise MeasureError("no point of the sweep lies inside the band")
    index = int(points[np.argmax(values[points])])
    return float(values[index]), float(frequencies[index]), index == points[-1]


def worst_curve_pct(transfer, operating):
    """At each frequency, the largest transfer of any output in percent of its DC current per volt."""
    curves = [100.0 * np.asarray(transfer[f"mag({name})"], dtype=float) / abs(float(operating[name][0]))
              for name in CURRENTS]
    for name in CURRENTS:
        if not np.isfinite(operating[name][0]) or operating[name][0] == 0:
            raise MeasureError(f"a DC current of {operating[name][0]} in {name} can't scale a transfer")
    return np.max(curves, axis=0)


def worst_ratio(frequencies, without, with_ring, inside):
    """Smallest ratio over frequency of the transfer without the ring to that with it, and where it sits.

    Both curves share the frequency axis; only the points inside count.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    without = np.asarray(without, dtype=float)
    with_ring = np.asarray(with_ring, dtype=float)
    if not (frequencies.shape == without.shape == with_ring.shape == np.shape(inside)) or frequencies.ndim != 1:
        raise MeasureError("the two transfers do not share the frequency axis")
    inside = np.asarray(inside, dtype=bool)
    if np.count_nonzero(inside) < 1:
        raise MeasureError("no point of the sweep lies inside the band")
    for curve in (without[inside], with_ring[inside]):
        if not np.all(np.isfinite(curve)) or np.any(curve <= 0):
            raise MeasureError("a transfer holds a value that can't form a ratio")
    ratios = without[inside] / with_ring[inside]
    index = int(np.argmin(ratios))
    return float(ratios[index]), float(frequencies[inside][index])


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

def transient_figures(times, columns, vdd_logic, clocked=True, window=WINDOW):
    held = count_at(times, [columns[name] for name in COUNT], QUIET, vdd_logic)
    if held != PRESET_VALUE:
        raise MeasureError(f"the counter holds {held}, not {PRESET_VALUE}, when the clock starts")
    quiet = (QUIET - BASELINE, QUIET)
    window_ = (QUIET, QUIET + window)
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


def ac_figures(frequencies, operating, transfer, band, check):
    """Maxima inside the network's band of validity, the 100 MHz spot values, and the worst curve.

    check is the same sweep from the other solver; points where the two differ
    are left out of the maxima.
    """
    curve = worst_curve_pct(transfer, operating)
    good = resolved(curve, worst_curve_pct(check, operating))
    inside = in_band(frequencies, band, good)
    peak, at, at_end = band_maximum(frequencies, curve, inside)
    spot = [percent(value_at(frequencies, transfer[f"mag({name})"], SPOT), operating[name][0]) for name in CURRENTS]
    figures = {
        "transfer_pct_per_v": peak,
        "transfer_peak_ghz": at / 1e9,
        "transfer_100mhz_pct_per_v": worst(spot)[1],
        "band_ghz": min(band, float(frequencies[-1])) / 1e9,
        "at_band_end": at_end,
        "resolved_from_mhz": float(np.asarray(frequencies)[inside][0]) / 1e6,
        "frequencies": np.asarray(frequencies, dtype=float),
        "worst_curve": curve,
        "inside": inside,
    }
    for group, node in CONTACTS.items():
        values = transfer[f"mag(v({node}))"]
        figures[f"body_{group}_v_per_v"] = band_maximum(frequencies, values, inside)[0]
        figures[f"body_{group}_100mhz_v_per_v"] = value_at(frequencies, values, SPOT)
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
    """How the bulk returns to board ground.

    floating: far alone; tied: far through the die's other ties, and a back plane
    through the paddle as well; paddle: far or the back plane through the paddle
    alone, so that every network returns through the same impedance.
    """
    if kind not in BOUNDARIES:
        raise SpiceError(f"unknown far boundary {kind!r}; the boundaries are {', '.join(BOUNDARIES)}")
    node = "plane" if "plane" in ports else "far"
    ties = "Rfar_ties {node} far_ties {resistance:g}\nLfar_ties far_ties 0 {inductance:g}\n"
    paddle = "Rpaddle {node} paddle {resistance:g}\nLpaddle paddle 0 {inductance:g}\n"
    if kind == "floating":
        if node == "plane":
            raise SpiceError("a back plane can't float: it is the paddle")
        return ""
    if kind == "paddle":
        return paddle.format(node=node, **PADDLE)
    if node == "plane":
        return ties.format(node=node, **FAR_TIES) + paddle.format(node=node, **PADDLE)
    return ties.format(node=node, **FAR_TIES)


def pad_bulk(ports):
    """The node that the pads' capacitance returns to: the network's far bulk, or board ground without one.

    Without a network there is no substrate to carry the pads' edges, so their
    capacitance goes to the quiet board ground and the run keeps only the
    counter's coupling through other paths.
    """
    if ports is None:
        return "0"
    return "far" if "far" in ports else "plane"


def ring_return_line(ports, bulk, ring_pad=True):
    """The ring's pad and return.

    Without the ring's taps the die keeps the ring's metal, pad and return, so
    that the ring's benefit compares the same package. ring_pad False leaves
    them out of a die without the ring, and the ring's metal joins avss so that
    its node has a DC path.
    """
    if ports is not None and "ring" not in ports and not ring_pad:
        return "* no ring, no ring pad\nVring_none ring avss 0"
    return f"Xring_return 0 ring {bulk} ring_return"


def common(models, cells, network, aggressor, kind, ring_return=RING_RETURN, reltol=RELTOL, package=PACKAGE,
           ring_pad=True):
    """Models, cells, fixture, pads and the reference, with the network when there is one.

    Returns the text, whether the network has a ring, and the node under the counter's pads.
    """
    if ring_return not in RING_RETURNS:
        raise SpiceError(f"unknown ring return {ring_return!r}; the returns are {', '.join(sorted(RING_RETURNS))}")
    if package not in PACKAGES:
        raise SpiceError(f"unknown package {package!r}; the packages are {', '.join(PACKAGES)}")
    ports = network_ports(network.read_text()) if network is not None else None
    bulk = pad_bulk(ports)
    choice = PACKAGES[package]
    parts = [
        models,
        f".options reltol={reltol:g} method=gear abstol={ABSTOL:g}",
        cells,
        without_includes(ROOT / "cells" / "wacbiasguard.spice"),
        on_chip((ROOT / "benches" / "fixture.spice").read_text()),
        f".param code={CODE}",
        PADS,
        RING_RETURNS[ring_return],
        REFERENCE.format(bulk=bulk if choice["reference_pads"] else "0",
                         ring_return=ring_return_line(ports, bulk if choice["reference_pads"] else "0", ring_pad),
                         decoupling=DECOUPLING_LINES.format(**DECOUPLING) if choice["decoupling"] else ""),
    ]
    ring = False
    if network is not None:
        ring = "ring" in ports
        parts.append(f".include {network.resolve()}")
        parts.append(
            NETWORK.format(
                ring_tap="Vring_tap ring_tap ring 0\n" if ring else "",
                nodes=network_nodes(ports, aggressor),
                boundary=boundary(ports, kind),
            )
        )
    return "\n".join(parts), ring, bulk if choice["counter_pads"] else "0"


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


def transient_deck(models, cells, network, counter_file, kind="floating", clocked=True, ring_return=RING_RETURN,
                   window=WINDOW, reltol=RELTOL, edges_only=False, package=PACKAGE, ring_pad=True):
    """The counter beside the reference; network None leaves the substrate out (bodies on avss).

    edges_only keeps the clock source's edges but drives 10 fF with them and holds
    the counter still, so the run has the edges' time steps without their activity.
    """
    if edges_only and not clocked:
        raise SpiceError("the clock's edges alone need the clock running")
    text, ring, bulk = common(models, cells, network, "counter_vss", kind, ring_return, reltol, package, ring_pad)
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
        bulk=bulk,
        buffer=("Cclock_load clock_in 0 10f\nVclock_held clock 0 0" if edges_only
                else "Xclock_buffer clock clock_in counter_vdd counter_vss sg13g2_buf_2"),
    )
    saved = CURRENTS + (["i(vtie)"] if network is not None else []) + (["i(vring_tap)"] if ring else [])
    saved += ["v(avss)", "v(counter_vss)"] + COUNT
    control = TRANSIENT.format(
        saved=" ".join(saved), optran=OPTRAN, step="0.1n", stop=f"{QUIET + window:.6g}", max_step=f"{MAX_STEP:g}"
    )
    title = network.stem if network is not None else "no network"
    stdcell = counter.cell_netlist()
    return "\n".join(
        [f"* wacbiasguard substrate transient, {title}, far {kind}", text, f".include {stdcell}",
         f".include {Path(counter_file).resolve()}", aggressor, control]
    ), saved


def ac_names():
    return [f"mag({name})" for name in CURRENTS] + [f"mag(v({node}))" for node in CONTACTS.values()]


def ac_deck(models, cells, network, kind="floating", ring_return=RING_RETURN, reltol=RELTOL, ring_pad=True):
    text, _, _ = common(models, cells, network, "aggressor", kind, ring_return, reltol, ring_pad=ring_pad)
    control = AC.format(optran=OPTRAN, currents=" ".join(CURRENTS), stop=f"{AC_STOP:g}", magnitudes=" ".join(ac_names()))
    return "\n".join([f"* wacbiasguard substrate transfer, {network.stem}, far {kind}", text, control])


# runs

def network_file(label, folder=NETWORKS):
    path = Path(folder) / f"{label}.spice"
    if not path.exists():
        raise SpiceError(f"{path} is missing: make substrate builds the networks from the drawn core")
    return path


def run_ac(folder, models, cells, network, kind, ring_return=RING_RETURN, reltol=RELTOL, ring_pad=True):
    where = Path(folder)
    run_ngspice(where, "transfer", ac_deck(models, cells, network, kind, ring_return, reltol, ring_pad))
    _, operating = read_table(where / "operating.data", CURRENTS)
    frequencies, transfer = read_table(where / "transfer.data", ac_names())
    check_frequencies, check = read_table(where / "transfer_check.data", ac_names())
    if not np.array_equal(frequencies, check_frequencies):
        raise MeasureError(f"{where}: the two solvers' sweeps have different frequencies")
    band = valid_band_hz(network_path_um(network.read_text()))
    return ac_figures(frequencies, operating, transfer, band, check)


def run_transient(folder, models, cells, network, counter_file, vdd_logic, kind="floating", clocked=True,
                  ring_return=RING_RETURN, window=WINDOW, reltol=RELTOL, edges_only=False, package=PACKAGE):
    where = Path(folder)
    text, saved = transient_deck(models, cells, network, counter_file, kind, clocked, ring_return, window, reltol,
                                 edges_only, package)
    _, seconds = run_ngspice(where, "transient", text)
    times, columns = read_table(where / "transient.data", saved)
    figures = transient_figures(times, columns, vdd_logic, clocked and not edges_only, window)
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
# The specification's rows read the far-floating case; the tied one is printed beside it
# and has its own rows, its transients and AC runs at every corner.
RUNS = {
    "": ("ring", "floating"),
    "_no_ring": ("no_ring", "floating"),
    "_tied": ("ring", "tied"),
    "_no_ring_tied": ("no_ring", "tied"),
}
TIED_TRANSIENTS = ("tt", "slow", "fast")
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
    """Transients, transfers of the bench's return, the comparison's transfers, and the other returns' transfers."""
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
        ac = {}

        def transfer(label, kind, path):
            key = (label, kind, path)
            if key not in ac:
                where = folder / (f"{label}_{kind}" if path == ring_return else f"{label}_{kind}_{path}")
                ac[key] = pool.submit(run_ac, where, models, moved, network_file(label, networks), kind, path)
            return key

        # each network, boundary and return once: the comparison's ring and no-ring runs are the tied ones
        runs = {suffix: transfer(label, kind, ring_return) for suffix, (label, kind) in RUNS.items()}
        compared = {name: transfer(label, "tied", ring_return) for name, label in COMPARED.items()}
        returns = {path: {suffix: transfer(label, kind, path) for suffix, (label, kind) in RUNS.items()}
                   for path in RING_RETURNS}
        # a die with neither the ring nor its pad and return
        bare = {suffix: pool.submit(run_ac, folder / f"no_ring_{kind}_bare", models, moved,
                                    network_file("no_ring", networks), kind, ring_return, ring_pad=False)
                for suffix, kind in (("", "floating"), ("_tied", "tied"))}
        return (
            {suffix: future.result() for suffix, future in transients.items()},
            {suffix: ac[key].result() for suffix, key in runs.items()},
            {name: ac[key].result() for name, key in compared.items()},
            counts,
            {path: {suffix: ac[key].result() for suffix, key in keys.items()} for path, keys in returns.items()},
            {suffix: future.result() for suffix, future in bare.items()},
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
AC_ORDER = ["transfer_pct_per_v", "transfer_peak_ghz", "transfer_100mhz_pct_per_v", "band_ghz", "resolved_from_mhz"] + [
    f"body_{group}{spot}_v_per_v" for group in CONTACTS for spot in ("", "_100mhz")
]


def ring_benefit(without, with_ring):
    """The worst ratio over the points both transfers resolve inside their bands, and its frequency."""
    if not np.array_equal(without["frequencies"], with_ring["frequencies"]):
        raise MeasureError("the transfers with and without the ring have different sweeps")
    return worst_ratio(without["frequencies"], without["worst_curve"], with_ring["worst_curve"],
                       without["inside"] & with_ring["inside"])


def band_end_lines(name, values):
    if not values["at_band_end"]:
        return []
    return [f"{name}: the maximum sits on the last resolved point of the band ({values['transfer_peak_ghz']:.3g} GHz "
            f"of {values['band_ghz']:.3g} GHz) and may still be rising"]


def report(transients, transfers, compared, counts, returns=None, bare=None):
    lines = [f"moved bodies: {counts['npn']} npn13G2, {counts['nmos']} sg13_hv_nmos, {counts['rppd']} rppd",
             f"ring return: {RING_RETURN_NAMES[RING_RETURN]}"]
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
        lines += band_end_lines(named("transfer_pct_per_v", suffix), values)
        for name in AC_ORDER:
            figures[named(name, suffix)] = values[name]
    for suffix in ("", "_tied"):
        ratio, at = ring_benefit(transfers[f"_no_ring{suffix}"], transfers[suffix])
        figures[f"ring_benefit{suffix}"] = ratio
        figures[f"ring_benefit{suffix}_ghz"] = at / 1e9
        figures[f"ring_benefit{suffix}_of_maxima"] = benefit(
            transfers[f"_no_ring{suffix}"]["transfer_pct_per_v"], transfers[suffix]["transfer_pct_per_v"])
    for suffix, values in (bare or {}).items():
        ratio, at = ring_benefit(values, transfers[suffix])
        figures[f"ring_benefit{suffix}_bare"] = ratio
        figures[f"ring_benefit{suffix}_bare_ghz"] = at / 1e9
    for path, runs in (returns or {}).items():
        for suffix in ("", "_tied"):
            figures[f"ring_benefit{suffix}_{path}"] = ring_benefit(runs[f"_no_ring{suffix}"], runs[suffix])[0]
    for configuration, values in compared.items():
        lines += band_end_lines(f"{configuration}_transfer_pct_per_v", values)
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
        transients, transfers, compared, counts, returns, bare = measure(
            folder, models, netlist, vdd_logic, arguments.jobs, arguments.networks, arguments.ac_only,
            arguments.ring_return, name in TIED_TRANSIENTS)
        print(report(transients, transfers, compared, counts, returns, bare))
    except (SpiceError, MeasureError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
