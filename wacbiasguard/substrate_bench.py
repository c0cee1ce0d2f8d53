"""The reference beside the clocked counter, coupled through the substrate network, with and without the ring.

Run by signoff as a command bench, or by hand:
python -m wacbiasguard.substrate_bench --corner tt --gds build/core.gds
"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import counter
from .bodies import BODY_NODES, core_with_bodies
from .spice import SpiceError, corner, model_lines, read_wrdata, run_ngspice
from .trim import complete, without_includes

ROOT = Path(__file__).resolve().parents[1]
OUTPUTS = 8
CODE = 18
RELTOL = 1e-5
VDD_LOGIC = {"tt": 1.2, "slow": 1.08, "fast": 1.32}
AGGRESSOR_UM = 200

# timeline: clock still with reset asserted, then a short clocked window
QUIET = 3e-6
BASELINE = 1e-6
PERIOD = 10e-9
FIRST_EDGE = 5e-9
RELEASE = 2e-9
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

# A figure under this many times the floor is below resolution.
RESOLUTION = 3

NETWORKS = {"ring": [], "no_ring": ["--no-ring"]}
UNITS = ("_pct_per_v", "_v_per_v", "_pct", "_ua", "_mv")
CURRENTS = [f"i(vs{index})" for index in range(1, OUTPUTS + 1)]
COUNT = [f"v(count{index})" for index in range(counter.WIDTH)]
BODIES = [f"mag(v({node}))" for node in BODY_NODES.values()]

# The pad capacitance has 5 ohm in series, the loss of its ESD diodes. Without it
# every analog pad is an 11 GHz tank with a Q near 700 that the substrate keeps
# ringing, and the solver follows that at picosecond steps for the whole window,
# three times slower. The AC transfer up to 1 GHz is the same with it.
PADS = """* bond wire and pad
.subckt pad board chip
Lwire board wire 1n
Rwire wire chip 0.1
Cpad chip pad_loss 0.2p
Rpad pad_loss 0 5
.ends pad
"""

REFERENCE = """Vsup avdd_board 0 {{vdd}}
Xpad_avdd avdd_board avdd pad
Xpad_avss 0 avss pad
Xpad_ring 0 ring pad
Xdut avdd avss ring trim0 trim1 trim2 trim3 trim4 out1 out2 out3 out4 out5 out6 out7 out8 wacbiasguard

* substrate network, with ammeters on the ties and the ring
Vtie ties avss 0
{ring_tap}Xsubstrate {network_nodes} substrate
"""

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
Vclock clock_source 0 PULSE(0 {{vdd_logic}} {first_edge} 100p 100p {high} {period})
Rclock clock_source clock_in 50
Xclock_buffer clock clock_in counter_vdd counter_vss sg13g2_buf_2

* reset released just before the first edge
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
op
wrdata operating.data {currents}
ac dec 10 1k 10g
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


def below_resolution(peak, floor, factor=RESOLUTION):
    return peak < factor * floor


def ring_benefit(no_ring, ring):
    """No-ring transfer over ring transfer."""
    for value in (no_ring, ring):
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"a transfer of {value} can't form a ratio")
    return no_ring / ring


def ringing_left_pct(times, values, edge, period, span=1e-9):
    """Swing in the last span before the next edge, against the swing in the first span after this one."""
    first = spread(times, values, edge, edge + span)
    last = spread(times, values, edge + period - span, edge + period)
    if first <= 0:
        raise MeasureError(f"no swing after the edge at {edge:.4g} s")
    return 100.0 * last / first


def output_deviations(times, currents, quiet, clocked):
    """Baseline, floor and peak deviation in percent of each output current.

    quiet and clocked are (start, stop) windows; the floor is the spread in the quiet one.
    """
    if not currents:
        raise MeasureError("no output currents")
    rows = []
    for current in currents:
        base = baseline(times, current, *quiet)
        rows.append(
            {
                "baseline": base,
                "floor_pct": percent(spread(times, current, *quiet), base),
                "peak_pct": percent(peak_deviation(times, current, base, *clocked), base),
            }
        )
    return rows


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


# figures of one network

def transient_figures(times, columns, ring, vdd_logic):
    held = count_at(times, [columns[name] for name in COUNT], QUIET, vdd_logic)
    if held != PRESET_VALUE:
        raise MeasureError(f"the counter holds {held}, not {PRESET_VALUE}, when the clock starts")
    quiet = (QUIET - BASELINE, QUIET)
    clocked = (QUIET, QUIET + WINDOW)
    rows = output_deviations(times, [columns[name] for name in CURRENTS], quiet, clocked)
    index, peak = worst(row["peak_pct"] for row in rows)
    floor = max(row["floor_pct"] for row in rows)
    figures = {
        "peak_dev_pct": peak,
        "worst_output": index + 1,
        "floor_pct": floor,
        "below_resolution": int(below_resolution(peak, max(floor, 100 * RELTOL))),
        "peak_tie_ua": 1e6 * deviation(times, columns["i(vtie)"], quiet, clocked),
        "peak_avss_bounce_mv": 1e3 * deviation(times, columns["v(avss)"], quiet, clocked),
        "peak_aggressor_mv": 1e3 * deviation(times, columns["v(counter_vss)"], quiet, clocked),
        "supply_ringing_pct": ringing_left_pct(times, columns["v(counter_vss)"], QUIET + FIRST_EDGE, PERIOD),
    }
    if ring:
        figures["peak_ring_ua"] = 1e6 * deviation(times, columns["i(vring_tap)"], quiet, clocked)
    return figures


def deviation(times, values, quiet, clocked):
    return peak_deviation(times, values, baseline(times, values, *quiet), *clocked)


def ac_figures(operating, transfer):
    peaks = [transfer_pct_per_v(transfer[f"mag({name})"], operating[name][0]) for name in CURRENTS]
    _, peak = worst(peaks)
    figures = {"transfer_pct_per_v": peak}
    for group, node in BODY_NODES.items():
        figures[f"body_{group}_v_per_v"] = float(np.max(transfer[f"mag(v({node}))"]))
    return figures


# decks

def network_ports(text):
    match = re.search(r"^\.subckt\s+substrate\s+(.*)$", text, re.M | re.I)
    if not match:
        raise SpiceError("the network file holds no subcircuit substrate")
    return match.group(1).split()


def network_nodes(ports, aggressor):
    nodes = {"ties": "ties", "ring": "ring_tap", "aggressor": aggressor, "far": "far"}
    nodes.update({group: node for group, node in BODY_NODES.items()})
    unknown = [port for port in ports if port not in nodes]
    if unknown:
        raise SpiceError(f"the network has ports that the bench does not know: {' '.join(unknown)}")
    for needed in ("ties", "aggressor", *BODY_NODES):
        if needed not in ports:
            raise SpiceError(f"the network has no node {needed}")
    return " ".join(nodes[port] for port in ports)


def common(models, cells, network, aggressor):
    ports = network_ports(network.read_text())
    ring = "ring" in ports
    reference = REFERENCE.format(
        ring_tap="Vring_tap ring_tap ring 0\n" if ring else "",
        network_nodes=network_nodes(ports, aggressor),
    )
    parts = [
        models,
        f".options reltol={RELTOL:g} method=gear",
        cells,
        without_includes(ROOT / "cells" / "wacbiasguard.spice"),
        (ROOT / "benches" / "fixture.spice").read_text(),
        f".param code={CODE}",
        f".include {network.resolve()}",
        PADS,
        reference,
    ]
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


def transient_deck(models, cells, network, counter_file):
    text, ring = common(models, cells, network, "counter_vss")
    kinds = counter.flop_kinds(Path(counter_file).read_text())
    bits = [f"count{index}" for index in range(counter.WIDTH)]
    aggressor = AGGRESSOR.format(
        power_start=f"{POWER_UP[0]:g}",
        power_done=f"{POWER_UP[1]:g}",
        first_edge=f"{QUIET + FIRST_EDGE:.6g}",
        high=f"{PERIOD / 2 - 100e-12:.6g}",
        period=f"{PERIOD:.6g}",
        release=f"{QUIET + RELEASE:.6g}",
        release_done=f"{QUIET + RELEASE + 100e-12:.6g}",
        bits=" ".join(bits),
        loads="\n".join(f"Cload{index} {bit} counter_vss 10f" for index, bit in enumerate(bits)),
        preset=preset(kinds),
    )
    saved = CURRENTS + ["i(vtie)"] + (["i(vring_tap)"] if ring else []) + ["v(avss)", "v(counter_vss)"] + COUNT
    control = TRANSIENT.format(
        saved=" ".join(saved), optran=OPTRAN, step="0.1n", stop=f"{QUIET + WINDOW:.6g}", max_step=f"{MAX_STEP:g}"
    )
    stdcell = counter.cell_netlist()
    return "\n".join(
        [f"* wacbiasguard substrate transient, {network.stem}", text, f".include {stdcell}",
         f".include {Path(counter_file).resolve()}", aggressor, control]
    ), saved


def ac_deck(models, cells, network):
    text, _ = common(models, cells, network, "aggressor")
    control = AC.format(currents=" ".join(CURRENTS), magnitudes=" ".join([f"mag({name})" for name in CURRENTS] + BODIES))
    return "\n".join([f"* wacbiasguard substrate transfer, {network.stem}", text, control])


# runs

def simulate(folder, name, text):
    return run_ngspice(folder, name, text)[1]


def build_network(gds, folder, label):
    gds = Path(gds)
    if not gds.exists():
        raise SpiceError(f"{gds} is missing: the substrate bench needs the drawn core (make layout)")
    output = Path(folder) / f"substrate_{label}.spice"
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    result = subprocess.run(
        [sys.executable, "-m", "wacbiasguard.substrate", str(gds), "--aggressor-um", str(AGGRESSOR_UM),
         *NETWORKS[label], "-o", str(output)],
        cwd=ROOT, capture_output=True, text=True, env=environment,
    )
    if result.returncode != 0 or not output.exists():
        raise SpiceError(f"the substrate network of {gds} failed: {result.stderr.strip()}")
    return output


def run_network(folder, label, gds, models, cells, counter_file, vdd_logic):
    """Network, AC and transient runs of one label; returns its figures and the transient's run time."""
    network = build_network(gds, folder, label)
    where = Path(folder) / label
    simulate(where, "transfer", ac_deck(models, cells, network))
    _, operating = read_table(where / "operating.data", CURRENTS)
    _, transfer = read_table(where / "transfer.data", [f"mag({name})" for name in CURRENTS] + BODIES)
    figures = ac_figures(operating, transfer)

    text, saved = transient_deck(models, cells, network, counter_file)
    seconds = simulate(where, "transient", text)
    times, columns = read_table(where / "transient.data", saved)
    figures.update(transient_figures(times, columns, label == "ring", vdd_logic))
    return figures, seconds


def measure(folder, models, netlist, gds, vdd_logic, jobs=2):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(gds).exists():
        raise SpiceError(f"{gds} is missing: the substrate bench needs the drawn core (make layout)")
    counter_file = folder / "counter.spice"
    counter.write(counter_file, folder)
    cells, counts = core_with_bodies(complete(netlist))
    (folder / "cells_with_bodies.spice").write_text(cells)

    # Each label runs its own network, so the no-ring runs go ahead while the
    # larger ring network is still being solved.
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {
            label: pool.submit(run_network, folder, label, gds, models, cells, counter_file, vdd_logic)
            for label in NETWORKS
        }
        results = {label: future.result() for label, future in futures.items()}
    return results, counts


def no_ring_name(name):
    """The figure's name for the run without the ring, with the unit kept last."""
    for unit in UNITS:
        if name.endswith(unit):
            return f"{name[: -len(unit)]}_no_ring{unit}"
    return f"{name}_no_ring"


def report(results, counts):
    ring, ring_seconds = results["ring"]
    no_ring, no_ring_seconds = results["no_ring"]

    lines = [f"moved bodies: {counts['npn']} npn13G2, {counts['nmos']} sg13_hv_nmos, {counts['rppd']} rppd"]
    lines.append(f"transient run times: {ring_seconds:.0f} s with the ring, {no_ring_seconds:.0f} s without")
    for suffix, figures in (("", ring), ("_no_ring", no_ring)):
        if figures["below_resolution"]:
            lines.append(
                f"peak_dev{suffix}_pct is below resolution: within {RESOLUTION} times the floor "
                f"or the relative tolerance, not a measured deviation"
            )
    order = [
        "peak_dev_pct", "floor_pct", "below_resolution", "worst_output", "peak_ring_ua", "peak_tie_ua",
        "peak_avss_bounce_mv", "peak_aggressor_mv", "supply_ringing_pct", "transfer_pct_per_v",
        "body_npn_v_per_v", "body_nmos_v_per_v", "body_rppd_v_per_v",
    ]
    for name in order:
        lines.append(f"{name} = {ring[name]:.6g}")
    for name in order:
        if name in no_ring:
            lines.append(f"{no_ring_name(name)} = {no_ring[name]:.6g}")
    lines.append(f"ring_benefit = {ring_benefit(no_ring['transfer_pct_per_v'], ring['transfer_pct_per_v']):.6g}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wacbiasguard.substrate_bench", description=__doc__)
    parser.add_argument("--corner", help="tt, slow or fast (default: signoff's, else tt)")
    parser.add_argument("--gds", default=str(ROOT / "build" / "core.gds"), help="the drawn core")
    parser.add_argument("--netlist", help="the core's netlist (default: its schematic)")
    parser.add_argument("--folder", default="build/substrate_bench")
    parser.add_argument("--jobs", type=int, default=2, help="networks simulated at once")
    arguments = parser.parse_args(argv)

    try:
        if "SIGNOFF_NETLIST" in os.environ and arguments.corner is None:
            folder = Path(os.environ["SIGNOFF_DIR"])
            models = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            vdd_logic = float(os.environ["SIGNOFF_VDD_LOGIC"])
        else:
            name = arguments.corner or "tt"
            settings = corner(name)
            folder = Path(arguments.folder) / name
            vdd_logic = VDD_LOGIC[name]
            models = "\n".join(
                [model_lines(name), f".temp {settings['temp']}", f".param vdd={settings['vdd']} vdd_logic={vdd_logic}"]
            )
            netlist = Path(arguments.netlist).read_text() if arguments.netlist else ""
        results, counts = measure(folder, models, netlist, arguments.gds, vdd_logic, arguments.jobs)
        print(report(results, counts))
    except (SpiceError, MeasureError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
