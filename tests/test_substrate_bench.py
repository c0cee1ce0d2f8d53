import re

import numpy as np
import pytest

from wacbiasguard import substrate_bench as bench
from wacbiasguard.bodies import BODY_NODES, core_with_bodies, parse
from wacbiasguard.spice import run_ngspice
from wacbiasguard.spice import SpiceError
from wacbiasguard.substrate_bench import MeasureError
from wacbiasguard.trim import complete

QUIET = (2e-6, 3e-6)
CLOCKED = (3e-6, 3.4e-6)


def uneven_times():
    # coarse steps in the quiet phase, fine ones once the clock runs
    return np.concatenate([np.linspace(0, 3e-6, 301), np.linspace(3e-6, 3.4e-6, 4001)[1:]])


def pulse(times, start, width, height):
    return np.where((times >= start) & (times < start + width), height, 0.0)


# baseline, floor and peak

def test_baseline_is_time_weighted():
    times = np.array([0.0, 0.1, 0.2, 1.0])
    values = np.array([2.0, 2.0, 1.0, 1.0])
    # 0.1 at 2, 0.1 sloping from 2 to 1, 0.8 at 1
    assert bench.baseline(times, values, 0.0, 1.0) == pytest.approx(0.2 + 0.15 + 0.8)


def test_peak_deviation_keeps_size_and_either_sign():
    times = uneven_times()
    for height in (0.2e-6, -0.3e-6):
        current = 10e-6 + pulse(times, 3.1e-6, 5e-9, height)
        (row,) = bench.output_deviations(times, [current], QUIET, CLOCKED)
        assert row["peak_pct"] == pytest.approx(abs(height) / 10e-6 * 100)


def test_period_mean_of_a_pulse_in_one_period():
    times = uneven_times()
    edge = bench.QUIET + bench.FIRST_EDGE
    # 2 ns of 50 nA inside the fourth period: a mean of 10 nA over 10 ns
    for height in (50e-9, -50e-9):
        current = 10e-6 + pulse(times, edge + 3 * bench.PERIOD + 4e-9, 2e-9, height)
        (row,) = bench.output_deviations(times, [current], QUIET, CLOCKED)
        assert row["period_pct"] == pytest.approx(0.1, rel=0.01)
        assert row["peak_pct"] == pytest.approx(0.5, rel=1e-6)


def test_period_mean_of_a_ripple_that_averages_out():
    times = uneven_times()
    edge = bench.QUIET + bench.FIRST_EDGE
    ripple = 100e-9 * np.sin(2 * np.pi * (times - edge) / bench.PERIOD)
    step = np.where(times >= edge + 5 * bench.PERIOD, 2e-9, 0.0)
    (row,) = bench.output_deviations(times, [10e-6 + ripple + step], QUIET, CLOCKED)
    assert row["peak_pct"] == pytest.approx(1.02, rel=0.01)
    assert row["period_pct"] == pytest.approx(0.02, rel=0.05)


def test_clock_edges_start_whole_periods():
    edges = bench.clock_edges(3e-6, 3e-6 + 0.15e-6)
    assert edges[0] == pytest.approx(3e-6 + bench.FIRST_EDGE)
    assert len(edges) == 14
    assert edges[-1] + bench.PERIOD <= 3e-6 + 0.15e-6 + 1e-15
    with pytest.raises(MeasureError, match="no whole clock period"):
        bench.clock_edges(3e-6, 3e-6 + 12e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_output_in_either_order(order):
    times = uneven_times()
    small = 10e-6 + pulse(times, 3.1e-6, 5e-9, 20e-9)
    large = 10e-6 + pulse(times, 3.2e-6, 5e-9, -70e-9)
    currents = [small, large][::order]
    rows = bench.output_deviations(times, currents, QUIET, CLOCKED)
    index, peak = bench.worst(row["peak_pct"] for row in rows)
    assert peak == pytest.approx(0.7)
    assert index == (1 if order == 1 else 0)


def edge_times(start, stop):
    """Steps of 1 ps, as fine as the solver's after an edge."""
    return np.arange(start, stop, 1e-12)


def test_source_corners_are_the_clock_ramps_ends():
    corners = bench.source_corners(3e-6, 3.03e-6)
    edge = 3e-6 + bench.FIRST_EDGE
    # rising ramp 100 ps from each edge, falling ramp half a period later
    assert corners[:4] == pytest.approx([edge, edge + 100e-12, edge + 5e-9, edge + 5.1e-9], abs=1e-15)
    assert corners[4] == pytest.approx(edge + bench.PERIOD, abs=1e-15)
    assert np.all((corners >= 3e-6) & (corners <= 3.03e-6))


@pytest.mark.parametrize("pulse_height, ringing_height", [(1e-7, 3e-8), (3e-8, 1e-7)])
def test_a_numerical_pulse_at_an_edge_is_skipped_and_a_ringing_kept(pulse_height, ringing_height):
    start = 3e-6
    times = np.concatenate([np.linspace(0, start, 301)[:-1], edge_times(start, start + 30e-9)])
    falling = start + bench.FIRST_EDGE + bench.PERIOD / 2
    rising = start + bench.FIRST_EDGE + bench.PERIOD
    current = 10e-6 + pulse(times, falling + 1e-12, 10e-12, pulse_height)
    # a ringing 0.27 ns after the rising edge, 0.2 ns long
    current += pulse(times, rising + 0.27e-9, 0.2e-9, ringing_height)
    (row,) = bench.output_deviations(times, [current], QUIET, (start, start + 30e-9))
    assert row["peak_pct"] == pytest.approx(ringing_height / 10e-6 * 100)
    # the same pulse 25 ps after the edge is no solver restart, and counts
    late = 10e-6 + pulse(times, falling + 25e-12, 10e-12, pulse_height)
    (row,) = bench.output_deviations(times, [late], QUIET, (start, start + 30e-9))
    assert row["peak_pct"] == pytest.approx(pulse_height / 10e-6 * 100)


def test_a_window_of_edges_alone_fails():
    times = edge_times(3.005e-6, 3.005e-6 + 15e-12)
    with pytest.raises(MeasureError, match="clear of the edges"):
        bench.peak_deviation(times, np.ones_like(times), 1.0, times[0], times[-1], bench.source_corners(3e-6, 3.1e-6))


def test_a_drift_before_the_window_is_no_deviation():
    times = uneven_times()
    current = 10e-6 + np.where(times < 2e-6, 1e-7, 0.0)
    (row,) = bench.output_deviations(times, [current], QUIET, CLOCKED)
    assert row["peak_pct"] == pytest.approx(0, abs=1e-9)


def test_below_resolution():
    assert bench.below_resolution(0.05, 0.02)
    assert not bench.below_resolution(0.07, 0.02)
    assert bench.below_resolution(0.0, 0.0) is False
    for bad in (np.nan, -1.0):
        with pytest.raises(MeasureError, match="residual"):
            bench.below_resolution(0.05, bad)


@pytest.mark.parametrize(
    "times, values, message",
    [
        ([0, 1e-6], [1.0], "differ in length"),
        ([0, 2e-6, 1e-6], [1.0, 1.0, 1.0], "not sorted"),
        ([0, 1e-6, 2e-6], [1.0, np.nan, 1.0], "non-finite"),
        ([0, 1e-6], [1.0, 1.0], "fewer than two samples"),
    ],
)
def test_bad_waveforms_fail(times, values, message):
    with pytest.raises(MeasureError, match=message):
        bench.baseline(times, values, 1.5e-6, 3e-6)


def test_zero_baseline_fails():
    times = uneven_times()
    with pytest.raises(MeasureError, match="baseline of 0"):
        bench.output_deviations(times, [np.zeros_like(times)], QUIET, CLOCKED)
    with pytest.raises(MeasureError, match="no output currents"):
        bench.output_deviations(times, [], QUIET, CLOCKED)


def test_ringing_left_after_one_period():
    times = np.linspace(0, 20e-9, 20001)
    edge, tau = 2e-9, 1.5e-9
    ringing = np.where(times >= edge, np.exp(-(times - edge) / tau) * np.sin(2 * np.pi * 2.4e9 * (times - edge)), 0.0)
    left = bench.ringing_left_pct(times, ringing, edge, 10e-9)
    # the envelope falls by exp(-9 ns / tau) from the first nanosecond to the last
    assert left == pytest.approx(100 * np.exp(-9e-9 / tau), rel=0.15)
    with pytest.raises(MeasureError, match="no swing"):
        bench.ringing_left_pct(times, np.zeros_like(times), edge, 10e-9)


# transient figures from the saved columns

def transient_columns(ring=True, peak_output=2, dip=-30e-9):
    times = uneven_times()
    columns = {name: 10e-6 + np.zeros_like(times) for name in bench.CURRENTS}
    columns[bench.CURRENTS[peak_output]] = 10e-6 + pulse(times, 3.1e-6, 5e-9, dip)
    columns["i(vtie)"] = 1e-9 + pulse(times, 3.005e-6, 1e-9, 4e-6)
    columns["v(avss)"] = pulse(times, 3.005e-6, 1e-9, -2e-3)
    edge = bench.QUIET + bench.FIRST_EDGE
    since = np.clip(times - edge, 0, None)
    bounce = np.where(times >= edge, 17e-3 * np.exp(-since / 1e-9) * np.cos(2 * np.pi * 2.4e9 * since), 0)
    columns["v(counter_vss)"] = bounce
    if ring:
        columns["i(vring_tap)"] = pulse(times, 3.005e-6, 1e-9, -25e-6)
    columns.update(count_columns(times, 255, 1.08))
    return times, columns


def count_columns(times, value, vdd_logic, settle=20e-9):
    """Count bits that take value after settle and toggle at the first clock edge."""
    edge = bench.QUIET + bench.FIRST_EDGE
    columns = {}
    for index, name in enumerate(bench.COUNT):
        level = vdd_logic * ((value >> index) & 1)
        columns[name] = np.where(times < settle, 0.0, np.where(times < edge, level, vdd_logic - level))
    return columns


def test_transient_figures_with_ring():
    times, columns = transient_columns()
    figures = bench.transient_figures(times, columns, vdd_logic=1.08)
    assert figures["peak_dev_pct"] == pytest.approx(0.3)
    assert figures["worst_output"] == 3
    assert figures["period_mean_pct"] == pytest.approx(0.15, rel=0.01)
    assert figures["period_worst_output"] == 3
    assert figures["peak_tie_ua"] == pytest.approx(4.0)
    assert figures["peak_ring_ua"] == pytest.approx(25.0)
    assert figures["peak_avss_bounce_mv"] == pytest.approx(2.0)
    assert figures["peak_aggressor_mv"] == pytest.approx(17.0, rel=1e-3)
    assert figures["supply_ringing_pct"] < 1


def test_transient_figures_without_ring_or_clock():
    times, columns = transient_columns(ring=False, peak_output=7, dip=1e-11)
    del columns["i(vtie)"]
    figures = bench.transient_figures(times, columns, vdd_logic=1.08, clocked=False)
    assert figures["peak_dev_pct"] == pytest.approx(1e-4)
    assert "peak_ring_ua" not in figures and "peak_tie_ua" not in figures
    assert "supply_ringing_pct" not in figures


@pytest.mark.parametrize("value", [0xA5, 0x5A, 0, 255])
def test_count_read_from_the_bits(value):
    times = uneven_times()
    bits = [count_columns(times, value, 1.2)[name] for name in bench.COUNT]
    assert bench.count_at(times, bits, bench.QUIET, 1.2) == value
    # the same bits toggled once the clock has run
    assert bench.count_at(times, bits, bench.QUIET + 50e-9, 1.2) == 255 - value


def test_a_lost_preset_fails():
    times, columns = transient_columns()
    columns.update(count_columns(times, 127, 1.08))
    with pytest.raises(MeasureError, match="holds 127, not 255"):
        bench.transient_figures(times, columns, vdd_logic=1.08)


def test_a_bit_between_the_rails_fails():
    times = uneven_times()
    bits = [count_columns(times, 255, 1.2)[name] for name in bench.COUNT]
    bits[3] = np.full_like(times, 0.6)
    with pytest.raises(MeasureError, match="count bit 3 is at 0.50"):
        bench.count_at(times, bits, bench.QUIET, 1.2)
    with pytest.raises(MeasureError, match="no count bits"):
        bench.count_at(times, [], bench.QUIET, 1.2)


# AC transfer

def test_transfer_in_percent_per_volt():
    assert bench.transfer_pct_per_v([1e-9, 0.7e-6, 2e-8], 10e-6) == pytest.approx(7.0)
    with pytest.raises(MeasureError):
        bench.transfer_pct_per_v([], 10e-6)
    with pytest.raises(MeasureError):
        bench.transfer_pct_per_v([1e-9, np.inf], 10e-6)


def ac_curves(peaks, dc, order):
    """Transfers that peak at 1 GHz, rising tenfold a decade from 1 MHz, and flat contact potentials."""
    frequencies = np.logspace(6, 10, 9)
    shape = np.array([1e-3, 1e-2, 0.1, 0.3, 0.6, 0.9, 1.0, 0.5, 0.2])
    peaks, dc = peaks[::order], dc[::order]
    transfer = {f"mag({name})": peak * shape for name, peak in zip(bench.CURRENTS, peaks)}
    for index, node in enumerate(bench.CONTACTS.values()):
        transfer[f"mag(v({node}))"] = np.full(9, 0.01 * (index + 1))
    operating = {name: np.array([current]) for name, current in zip(bench.CURRENTS, dc)}
    return frequencies, operating, transfer


@pytest.mark.parametrize("order", [1, -1])
def test_ac_figures_pick_the_worst_output(order):
    frequencies, operating, transfer = ac_curves([0.2e-6, 0.45e-6] + [0.1e-6] * 6, [10e-6, 9e-6] + [10e-6] * 6, order)
    figures = bench.ac_figures(frequencies, operating, transfer, 1e11, transfer)
    assert figures["transfer_pct_per_v"] == pytest.approx(5.0)
    assert figures["transfer_peak_ghz"] == pytest.approx(1.0)
    assert not figures["at_band_end"]
    # 0.6 of the peak at 1e8 Hz, the worst output again
    assert figures["transfer_100mhz_pct_per_v"] == pytest.approx(3.0)
    assert figures["body_npn_v_per_v"] == pytest.approx(0.01)
    assert figures["body_nwell_100mhz_v_per_v"] == pytest.approx(0.04)
    assert figures["resolved_from_mhz"] == pytest.approx(1.0)


def test_ac_maximum_inside_the_band_is_flagged_at_its_end():
    frequencies, operating, transfer = ac_curves([0.2e-6] * 8, [10e-6] * 8, 1)
    # the band ends at 3.2e8 Hz, below the curves' peak at 1 GHz: the maximum is the band's last point
    figures = bench.ac_figures(frequencies, operating, transfer, 3.2e8, transfer)
    assert figures["transfer_pct_per_v"] == pytest.approx(0.9 * 2.0)
    assert figures["transfer_peak_ghz"] == pytest.approx(0.316, rel=0.01)
    assert figures["at_band_end"]
    assert figures["band_ghz"] == pytest.approx(0.32)


def test_ac_points_the_solvers_disagree_on_are_left_out():
    frequencies, operating, transfer = ac_curves([0.2e-6] * 8, [10e-6] * 8, 1)
    check = {name: values.copy() for name, values in transfer.items()}
    # the other solver reads the 1 GHz point 5% lower and the first point half as large
    for name in bench.CURRENTS:
        check[f"mag({name})"][6] *= 0.95
        check[f"mag({name})"][0] *= 0.5
    figures = bench.ac_figures(frequencies, operating, transfer, 1e11, check)
    assert figures["transfer_pct_per_v"] == pytest.approx(0.9 * 2.0)
    assert figures["resolved_from_mhz"] == pytest.approx(3.16, rel=0.01)
    # within 1% the point stands
    for name in bench.CURRENTS:
        check[f"mag({name})"][6] = transfer[f"mag({name})"][6] * 0.995
    assert bench.ac_figures(frequencies, operating, transfer, 1e11, check)["transfer_pct_per_v"] == pytest.approx(2.0)


def test_resolved_points():
    assert list(bench.resolved([1.0, 1.0, 2.0, 0.0], [1.005, 1.02, 1.0, 0.0])) == [True, False, False, True]
    with pytest.raises(MeasureError, match="differ in length"):
        bench.resolved([1.0, 2.0], [1.0])
    with pytest.raises(MeasureError, match="non-finite"):
        bench.resolved([1.0, np.nan], [1.0, 1.0])


def test_band_of_validity():
    # a fourteenth of the wavelength in silicon, 8.8 mm at 10 GHz
    assert bench.valid_band_hz(200) == pytest.approx(31.4e9, rel=0.01)
    assert bench.valid_band_hz(2000) == pytest.approx(3.14e9, rel=0.01)
    assert bench.valid_band_hz(753.75) == pytest.approx(8.33e9, rel=0.01)
    for bad in (0.0, -5.0, np.nan):
        with pytest.raises(MeasureError, match="no band of validity"):
            bench.valid_band_hz(bad)


def test_network_path_from_its_header():
    head = "* layout build/core.gds, aggressor 2000 um away, no ring, 9000 panels of at most 1.5 um\n"
    assert bench.network_path_um(head + ".subckt substrate ties far\n") == 2000
    plane = ("* layout x, aggressor 200 um away, 10 panels\n"
             "* every R has a C beside it, from the same panels in silicon (eps_r 11.7) as a uniform slab 753.75 um "
             "thick on the back plane\n.subckt substrate ties plane\n")
    assert bench.network_path_um(plane) == 753.75
    with pytest.raises(SpiceError, match="aggressor's distance"):
        bench.network_path_um(".subckt substrate ties far\n")
    with pytest.raises(SpiceError, match="plane's depth"):
        bench.network_path_um("* aggressor 200 um away\n.subckt substrate ties plane\n")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_ratio_over_frequency(order):
    frequencies = np.array([1e6, 1e7, 1e8, 1e9, 1e10])
    without = np.array([4.0, 6.0, 3.0, 1.0, 0.5])
    with_ring = np.array([1.0, 2.0, 2.0, 0.8, 1.0])[::order][::order]
    inside = np.array([True, True, True, True, False])
    # ratios 4, 3, 1.5, 1.25 and, outside the band, 0.5
    assert bench.worst_ratio(frequencies, without, with_ring, inside) == pytest.approx((1.25, 1e9))
    # the ratio of maxima would read 6 / 2 = 3
    swapped = bench.worst_ratio(frequencies, with_ring, without, inside)
    assert swapped == pytest.approx((0.25, 1e6))
    with pytest.raises(MeasureError, match="can't form a ratio"):
        bench.worst_ratio(frequencies, without, np.array([1.0, 0.0, 2.0, 0.8, 1.0]), inside)
    with pytest.raises(MeasureError, match="frequency axis"):
        bench.worst_ratio(frequencies[:4], without, with_ring, inside)


def test_value_at_interpolates_on_a_log_scale():
    frequencies = np.array([1e6, 1e7, 1e8])
    assert bench.value_at(frequencies, [1.0, 2.0, 3.0], np.sqrt(1e7 * 1e8)) == pytest.approx(2.5)
    with pytest.raises(MeasureError, match="outside the sweep"):
        bench.value_at(frequencies, [1.0, 2.0, 3.0], 1e9)
    with pytest.raises(MeasureError, match="rising sweep"):
        bench.value_at(frequencies[::-1], [1.0, 2.0, 3.0], 1e7)


def test_benefit():
    assert bench.benefit(42.0, 7.0) == pytest.approx(6.0)
    assert bench.benefit(7.0, 42.0) == pytest.approx(1 / 6)
    for bad in (0.0, -1.0, np.nan):
        with pytest.raises(MeasureError):
            bench.benefit(bad, 7.0)
        with pytest.raises(MeasureError):
            bench.benefit(7.0, bad)


def test_names_keep_the_unit_last():
    assert bench.named("peak_dev_pct", "_no_ring") == "peak_dev_no_ring_pct"
    assert bench.named("transfer_pct_per_v", "_tied") == "transfer_tied_pct_per_v"
    assert bench.named("transfer_peak_ghz", "_no_ring_tied") == "transfer_peak_no_ring_tied_ghz"
    assert bench.named("worst_output", "_tied") == "worst_output_tied"


# ring return

def test_two_wires_are_not_half_of_one():
    one = bench.wire_inductance(1000)
    mutual = bench.mutual_inductance(100, 1000)
    # a 1 mm wire of 25 um is about 0.87 nH, and two at 100 um pitch about 0.64 nH
    assert one == pytest.approx(0.865e-9, rel=0.01)
    assert (one + mutual) / 2 == pytest.approx(0.64e-9, rel=0.01)
    assert bench.mutual_inductance(200, 1000) < mutual
    with pytest.raises(SpiceError):
        bench.mutual_inductance(0, 1000)
    text = bench.bond_wires(4)
    assert text.count("\nLwire") == 4 and text.count("\nK") == 6
    assert "K0_1 Lwire0 Lwire1 0.4840" in text


# simulator output files

def test_read_table(tmp_path):
    path = tmp_path / "run.data"
    path.write_text(" time i(vs1) v(avss)\n 0 1e-5 0\n 1e-9 1.1e-5 -2e-3\n")
    times, columns = bench.read_table(path, ["i(vs1)", "v(avss)"])
    assert list(times) == [0, 1e-9]
    assert columns["v(avss)"][1] == -2e-3


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "missing"),
        ("", "no data"),
        (" time i(vs1) v(avss)\n", "no data"),
        (" time i(vs2) v(avss)\n 0 1 2\n", "columns"),
        (" time i(vs1) v(avss)\n 0 1e-5 oops\n", "not numbers"),
        (" time i(vs1) v(avss)\n 0 1e-5 0\n 1e-9 1e-5\n", "rows differ"),
        (" time i(vs1) v(avss)\n 0 1e-5 nan\n", "non-finite"),
    ],
)
def test_read_table_refuses_missing_or_garbled_files(tmp_path, text, message):
    path = tmp_path / "run.data"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        bench.read_table(path, ["i(vs1)", "v(avss)"])


def test_simulator_errors_fail(tmp_path, monkeypatch):
    deck = "* garbled\nV1 a 0 1\nR1 a 0 1k\n.control\nmeas tran oops bogus v(a)\nnonsense_command\n.endc\n.end\n"
    with pytest.raises(SpiceError, match="ngspice failed"):
        run_ngspice(tmp_path, "garbled", deck)


# body regrouping

def test_schematic_bodies_move_by_model():
    text, counts = core_with_bodies(complete(""))
    subcircuits, _ = parse(text)
    core = subcircuits["core"].lines
    for group, model in (("npn", "npn13g2"), ("nmos", "sg13_hv_nmos"), ("rppd", "rppd")):
        devices = [line.split() for line in core if f" {model} " in f" {line} "]
        assert counts[group] == len(devices) > 0
        terminal = 3 if group == "rppd" else 4
        assert all(words[terminal] == BODY_NODES[group] for words in devices)
    # Q1, eight Q2 and the sixteen dummies round them
    assert counts["npn"] == 25
    assert all(line.split()[4] == "substrate_npn" for line in core if line.endswith("selft=0"))
    assert sum(" substrate_nmos sg13_hv_nmos " in line for line in core) == 5
    assert not any(" substrate_" in line for line in subcircuits["mirror"].lines + subcircuits["trim"].lines)
    # PMOS bodies stay in their wells
    assert all(line.split()[4] != "substrate_nmos" for line in core if "sg13_hv_pmos" in line)


# flat, with Magic's names, and the npn13G2 substrate terminals on ring
EXTRACTED = """* core, extracted by Magic
.subckt core na nb amp_out pgate pbias r1_top r1_bot r2a_bot r2b_bot avdd avss ring
X0 na na avss ring npn13g2 nx=1 selft=0
X1 r1_bot r1_bot avss ring npn13g2 nx=1 selft=0
X2 out x avss avss sg13_hv_nmos ad=13.6p pd=80.68u as=13.6p ps=80.68u w=40u l=2u pre_layout=0
M3 d d avss avss sg13_hv_nmos w=20u l=10u
X4 r1_top nb avss rppd l=19.33u w=1u b=0
X5 src pgate avdd avdd sg13_hv_pmos w=8u l=4u pre_layout=0
Cw0 avss na 8.6228e-16
Cw1 na ring 2.025e-17
.ends core
"""


def test_extracted_bodies_move_by_model():
    text, counts = core_with_bodies(EXTRACTED)
    assert counts == {"npn": 2, "nmos": 2, "rppd": 1}
    lines = parse(text)[0]["core"].lines
    assert lines[0] == "x0 na na avss substrate_npn npn13g2 nx=1 selft=0"
    assert lines[3] == "m3 d d avss substrate_nmos sg13_hv_nmos w=20u l=10u"
    assert lines[4] == "x4 r1_top nb substrate_rppd rppd l=19.33u w=1u b=0"
    assert lines[7] == "cw1 na ring 2.025e-17"
    assert lines[5].split()[4] == "avdd"
    assert text.startswith(".global substrate_npn substrate_nmos substrate_rppd")


def test_raw_extraction_without_selft_fails():
    raw = EXTRACTED.replace("nx=1 selft=0\nX1", "nx=1\nX1")
    with pytest.raises(SpiceError, match="x0 sets no selft"):
        core_with_bodies(raw)


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda text: re.sub(r"(?m)^X[01] .*\n", "", text), "no npn13g2"),
        (lambda text: text.replace("X4 r1_top nb avss rppd", "X4 r1_top nb ring rppd"), "on ring, not on avss"),
        (lambda text: text.replace(".ends core\n", ""), "has no .ends"),
        (lambda text: text.replace("X4 r1_top nb avss rppd", "X4 rppd"), "names no nodes"),
        (lambda text: text.replace("avdd avss ring\n", "avdd avss\n", 1), "no port ring"),
    ],
)
def test_bad_core_netlists_fail(edit, message):
    with pytest.raises(SpiceError, match=message):
        core_with_bodies(edit(EXTRACTED))


# bodies and the n-well's net brought out

def test_the_wells_net_is_brought_out():
    text, _ = core_with_bodies(complete(""), exposed={bench.NWELL_SOURCE: bench.NWELL_NET})
    core = parse(text)[0]["core"].lines
    assert text.startswith(".global substrate_npn substrate_nmos substrate_rppd substrate_nwell_net")
    devices = {line.split()[0]: line.split() for line in core}
    # the pair's sources and well, and the tail's drain
    for name in ("xxamp_in_p", "xxamp_in_n"):
        assert devices[name][3:5] == [bench.NWELL_NET, bench.NWELL_NET]
    assert devices["xxamp_tail"][1] == bench.NWELL_NET
    assert not any(" xamp_src " in f" {line} " for line in core)
    with pytest.raises(SpiceError, match="no net xamp_gone"):
        core_with_bodies(complete(""), exposed={"xamp_gone": bench.NWELL_NET})


# network and decks

PORTS = ["ties", "ring", "npn", "nmos", "rppd", "aggressor", "nwell", "nwell_net", "far"]


def test_network_nodes():
    assert bench.network_nodes(PORTS, "counter_vss") == (
        "ties ring_tap substrate_npn substrate_nmos substrate_rppd counter_vss substrate_nwell substrate_nwell_net far"
    )
    plane = PORTS[:-1] + ["plane"]
    assert bench.network_nodes(plane, "aggressor").endswith("substrate_nwell_net plane")
    with pytest.raises(SpiceError, match="no node npn"):
        bench.network_nodes([port for port in PORTS if port != "npn"], "aggressor")
    with pytest.raises(SpiceError, match="no node nwell_net"):
        bench.network_nodes([port for port in PORTS if port != "nwell_net"], "aggressor")
    with pytest.raises(SpiceError, match="does not know: wells"):
        bench.network_nodes(PORTS + ["wells"], "aggressor")
    with pytest.raises(SpiceError, match="exactly one of the nodes far and plane"):
        bench.network_nodes(PORTS + ["plane"], "aggressor")
    with pytest.raises(SpiceError, match="no subcircuit substrate"):
        bench.network_ports("* empty\n")


def test_boundaries():
    assert bench.boundary(PORTS, "floating") == ""
    tied = bench.boundary(PORTS, "tied")
    assert "Rfar_ties far far_ties 10" in tied and "Lfar_ties far_ties 0 5e-10" in tied
    plane = bench.boundary(PORTS[:-1] + ["plane"], "tied")
    assert "Rfar_ties plane far_ties 10" in plane and "Rpaddle plane paddle 0.1" in plane
    assert "Lpaddle paddle 0 5e-10" in plane
    # equal returns: far, or the plane, through the paddle alone
    assert bench.boundary(PORTS, "paddle") == "Rpaddle far paddle 0.1\nLpaddle paddle 0 5e-10\n"
    assert bench.boundary(PORTS[:-1] + ["plane"], "paddle") == "Rpaddle plane paddle 0.1\nLpaddle paddle 0 5e-10\n"
    with pytest.raises(SpiceError, match="can't float"):
        bench.boundary(PORTS[:-1] + ["plane"], "floating")
    with pytest.raises(SpiceError, match="unknown far boundary"):
        bench.boundary(PORTS, "grounded")


def test_fixture_returns_to_the_on_chip_avss():
    fixture = (bench.ROOT / "benches" / "fixture.spice").read_text()
    moved = bench.on_chip(fixture)
    assert not re.search(r"(?m)^(Xload\d+ line\d+|Cline\d+ out\d+|Bbit\d+ bit\d+) 0 ", moved)
    assert moved.count(" avss column_load") == 8
    assert "Bbit4 bit4 avss V = (v(avdd) - v(avss)) *" in moved
    with pytest.raises(SpiceError, match="not 8"):
        bench.on_chip(fixture.replace("Cline8 out8 0 1p\n", ""))


def test_missing_network_fails(tmp_path):
    with pytest.raises(SpiceError, match="make substrate builds the networks"):
        bench.network_file("ring", tmp_path)


@pytest.fixture
def networks(tmp_path):
    files = {}
    for label, ports in (("ring", " ".join(PORTS)), ("no_ring", " ".join(port for port in PORTS if port != "ring"))):
        files[label] = tmp_path / f"{label}.spice"
        files[label].write_text(f".subckt substrate {ports}\nR_ties_far ties far 1k\n.ends substrate\n")
    return files


def counter_netlist(tmp_path):
    counter_text = "".join(f"Xflop{index} q clk d r VDD VSS sg13g2_dfrbpq_1\n" for index in range(8))
    counter_file = tmp_path / "counter.spice"
    counter_file.write_text(counter_text)
    return counter_file


def test_transient_deck_presets_and_times(networks, tmp_path):
    counter_file = counter_netlist(tmp_path)
    deck, saved = bench.transient_deck("* models", ".global x", networks["ring"], counter_file)
    assert "Ipreset7_up counter_vdd xcounter.xflop7.net5 PWL" in deck
    assert "Ipreset7_down xcounter.xflop7.net2 counter_vss PWL" in deck
    assert not re.search(r"(?m)^\.ic ", deck)
    assert re.search(r"(?m)^optran 0 0 0 100n 60u 0\ntran ", deck)
    assert "i(vring_tap)" in saved and "i(vtie)" in saved and "v(count7)" in saved
    assert ("Xsubstrate ties ring_tap substrate_npn substrate_nmos substrate_rppd counter_vss substrate_nwell "
            "substrate_nwell_net far substrate") in deck
    assert "Xring_return 0 ring far ring_return" in deck and ".subckt ring_return board chip bulk" in deck
    assert "Rfar_ties" not in deck
    edge = float(re.search(r"PULSE\(0 \{vdd_logic\} (\S+) 100p 100p", deck)[1])
    release = float(re.search(r"^Vreset reset_source 0 PWL\(0 0 (\S+) 0", deck, re.M)[1])
    stop = float(re.search(r"^tran \S+ (\S+)", deck, re.M)[1])
    # reset is released in the quiet phase, at least 1 us before the baseline starts
    assert release <= bench.QUIET - bench.BASELINE - 1e-6
    assert bench.QUIET < edge < bench.QUIET + 10e-9
    assert stop - bench.QUIET <= 0.5e-6
    # the counter powers up, then takes its preset, before reset is released
    power_done = float(re.search(r"^Vlogic vdd_logic_board 0 PWL\(0 0 \S+ 0 (\S+) \{vdd_logic\}\)$", deck, re.M)[1])
    pulse_start, pulse_end = map(float, re.search(r"Ipreset0_up \S+ \S+ PWL\(0 0 (\S+) .* (\S+) 0\)$", deck, re.M).groups())
    assert 0 < power_done < pulse_start < pulse_end < release
    # loads and line capacitance sit on the on-chip avss
    assert "Xload1 line1 avss column_load" in deck and "Cline8 out8 avss 1p" in deck

    deck, saved = bench.transient_deck("* models", ".global x", networks["no_ring"], counter_file, "tied")
    assert "i(vring_tap)" not in saved and "Vring_tap" not in deck
    assert "Rfar_ties far far_ties 10" in deck


def test_pads_put_their_capacitance_on_the_bulk(networks, tmp_path):
    counter_file = counter_netlist(tmp_path)
    deck, _ = bench.transient_deck("* models", ".global x", networks["ring"], counter_file)
    for line in ("Xpad_avdd avdd_board avdd far pad", "Xpad_avss 0 avss far pad", "Xring_return 0 ring far ring_return",
                 "Xpad_vdd_logic vdd_logic_board vdd_logic_pad far pad", "Xpad_vss_logic 0 vss_logic_pad far pad"):
        assert line in deck
    assert ".subckt pad board chip bulk" in deck and "Rpad pad_loss bulk 5" in deck
    assert re.search(r"(?m)^Rpad\d? pad_loss\d? 0 ", deck) is None
    # the array's decoupling between avdd and avss, an integration requirement
    assert "Cdecouple avdd decouple 1e-11\nRdecouple decouple avss 1\n" in deck
    # without a network there is no bulk: the pads return to the quiet board ground
    deck, _ = bench.transient_deck("* models", ".global x", None, counter_file)
    assert "Xpad_vss_logic 0 vss_logic_pad 0 pad" in deck and "Xpad_avss 0 avss 0 pad" in deck
    # over a back plane the pads sit on the plane's node
    plane = tmp_path / "plane.spice"
    plane.write_text(".subckt substrate " + " ".join(PORTS[:-1] + ["plane"]) + "\n.ends substrate\n")
    deck, _ = bench.transient_deck("* models", ".global x", plane, counter_file, "tied")
    assert "Xpad_avss 0 avss plane pad" in deck
    with pytest.raises(SpiceError, match="unknown ring return 'nokit_wire'"):
        bench.transient_deck("* models", ".global x", None, counter_file, ring_return="nokit_wire")


def test_transient_deck_without_network_or_clock(tmp_path):
    deck, saved = bench.transient_deck("* models", ".global x", None, counter_netlist(tmp_path), clocked=False)
    assert "Xsubstrate" not in deck and "Vtie" not in deck
    assert "i(vtie)" not in saved and "i(vring_tap)" not in saved
    assert "Vclock clock_source 0 0\n" in deck and "PULSE" not in deck


def test_ac_deck_sweeps_past_the_pad_tanks(networks):
    deck = bench.ac_deck("* models", ".global x", networks["ring"], "tied")
    assert re.search(r"(?m)^ac dec 20 1k 3e\+10$", deck)
    assert "Vaggressor aggressor 0 dc 0 ac 1" in deck
    assert "mag(v(substrate_nwell))" in deck


def test_preset_value():
    kinds = ["sg13g2_dfrbpq_1"] * 8
    lines = bench.preset(kinds, value=128).splitlines()
    assert len(lines) == 16
    assert lines[14].startswith("Ipreset7_up counter_vdd xcounter.xflop7.net5 PWL(0 0 1e-07 0 1.001e-07 0.0002 ")
    assert lines[15].startswith("Ipreset7_down xcounter.xflop7.net2 counter_vss ")
    assert lines[12].startswith("Ipreset6_up counter_vdd xcounter.xflop6.net2 ")
    assert lines[13].startswith("Ipreset6_down xcounter.xflop6.net5 counter_vss ")
    assert lines[0].endswith(" 1.1e-07 0.0002 1.101e-07 0)")


def transient_run(peak, period, seconds=200.0):
    return {"peak_dev_pct": peak, "period_mean_pct": period, "worst_output": 2, "period_worst_output": 3,
            "peak_tie_ua": 1.0, "peak_avss_bounce_mv": 0.1, "peak_aggressor_mv": 12.0, "supply_ringing_pct": 0.2,
            "run_seconds": seconds}


def ac_run(transfer, curve=None, at_end=False):
    values = {name: 0.01 for name in bench.AC_ORDER}
    values["transfer_pct_per_v"] = transfer
    values["frequencies"] = np.array([1e6, 1e8, 1e10])
    values["worst_curve"] = np.array([transfer, transfer / 2, transfer / 4]) if curve is None else np.array(curve)
    values["inside"] = np.array([True, True, True])
    values["at_band_end"] = at_end
    return values


def test_report_names_every_run():
    transients = {
        "": dict(transient_run(0.004, 1e-4), peak_ring_ua=2.0),
        "_no_ring": transient_run(0.02, 5e-4),
        "_tied": dict(transient_run(0.001, 2e-5), peak_ring_ua=2.0),
        "_no_ring_tied": transient_run(0.003, 6e-5),
        "_residual": transient_run(0.0015, 1e-5),
    }
    transfers = {"": ac_run(2.0), "_no_ring": ac_run(7.0, [7.0, 2.5, 1.0]), "_tied": ac_run(1.0, [1.0, 0.5, 0.5]),
                 "_no_ring_tied": ac_run(1.5, [1.5, 0.6, 1.0])}
    compared = {name: ac_run(3.0) for name in bench.COMPARED}
    compared["separation"]["at_band_end"] = True
    returns = {"one_wire": {"": ac_run(2.0, [2.0, 1.0, 2.0]), "_no_ring": ac_run(7.0, [7.0, 2.0, 1.0]),
                            "_tied": ac_run(1.0), "_no_ring_tied": ac_run(1.5)}}
    bare = {"": ac_run(7.0, [7.0, 1.0, 0.25]), "_tied": ac_run(1.5, [3.0, 0.6, 1.0])}
    text = bench.report(transients, transfers, compared, {"npn": 9, "nmos": 3, "rppd": 86}, returns, bare)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    # the worst ratio over frequency (1 / 0.5 at 10 GHz floating, 0.6 / 0.5 at 100 MHz tied), beside the maxima's
    assert figures["ring_benefit"] == "2" and figures["ring_benefit_ghz"] == "10"
    assert figures["ring_benefit_tied"] == "1.2" and figures["ring_benefit_tied_ghz"] == "0.1"
    assert figures["ring_benefit_of_maxima"] == "3.5" and figures["ring_benefit_tied_of_maxima"] == "1.5"
    assert figures["ring_benefit_one_wire"] == "0.5" and figures["ring_benefit_tied_one_wire"] == "1.5"
    # against the die without the ring's pad: 0.25 / 0.5 at 10 GHz floating, 0.6 / 0.5 at 100 MHz tied
    assert figures["ring_benefit_bare"] == "0.5" and figures["ring_benefit_bare_ghz"] == "10"
    assert figures["ring_benefit_tied_bare"] == "1.2" and figures["ring_benefit_tied_bare_ghz"] == "0.1"
    assert "separation_transfer_pct_per_v: the maximum sits on the last resolved point of the band" in text
    assert "no_measure_transfer_pct_per_v: the maximum" not in text
    assert figures["period_benefit"] == "5" and figures["period_benefit_tied"] == "3"
    assert figures["peak_dev_pct"] == "0.004" and figures["peak_dev_no_ring_pct"] == "0.02"
    assert figures["period_mean_no_ring_tied_pct"] == "6e-05"
    assert figures["residual_pct"] == "0.0015" and figures["residual_period_pct"] == "1e-05"
    assert figures["transfer_no_ring_pct_per_v"] == "7" and figures["back_plane_transfer_pct_per_v"] == "3"
    assert "peak_ring_no_ring_ua" not in figures
    # within three times the residual: the ring's peak and the tied peaks, not the no-ring one
    assert "peak_dev_pct is below resolution" in text
    assert "peak_dev_tied_pct is below resolution" in text
    assert "peak_dev_no_ring_pct is below" not in text
    assert "period_mean_no_ring_pct is below" not in text


def test_main_fails_without_the_networks(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(bench.counter, "write", lambda path, folder: path.write_text("* counter\n"))
    code = bench.main(["--corner", "tt", "--networks", str(tmp_path / "none"), "--folder", str(tmp_path)])
    assert code == 1
    assert "make substrate builds the networks" in capsys.readouterr().err


def test_package_variants_change_one_thing(networks, tmp_path):
    counter_file = counter_netlist(tmp_path)
    decks = {name: bench.transient_deck("* models", ".global x", networks["ring"], counter_file, package=name)[0]
             for name in bench.PACKAGES}
    assert "Xpad_avss 0 avss 0 pad" in decks["board"] and "Cdecouple" not in decks["board"]
    assert "Xpad_vss_logic 0 vss_logic_pad 0 pad" in decks["board"]
    assert "Cdecouple avdd decouple" in decks["decoupled"] and "Xpad_avss 0 avss 0 pad" in decks["decoupled"]
    assert "Xpad_vss_logic 0 vss_logic_pad far pad" in decks["counter_pads"]
    assert "Xpad_avss 0 avss 0 pad" in decks["counter_pads"]
    assert "Xpad_avss 0 avss far pad" in decks["every_pad"] and "Cdecouple" not in decks["every_pad"]
    assert decks[bench.PACKAGE] == bench.transient_deck("* models", ".global x", networks["ring"], counter_file)[0]
    with pytest.raises(SpiceError, match="unknown package 'nokit'"):
        bench.transient_deck("* models", ".global x", networks["ring"], counter_file, package="nokit")


def test_edges_alone_hold_the_counter(tmp_path):
    deck, _ = bench.transient_deck("* models", ".global x", None, counter_netlist(tmp_path), edges_only=True)
    assert "PULSE(0 {vdd_logic}" in deck
    assert "Cclock_load clock_in 0 10f\nVclock_held clock 0 0" in deck and "Xclock_buffer" not in deck


def test_a_die_without_the_ring_keeps_its_pad_unless_bare(networks, tmp_path):
    counter_file = counter_netlist(tmp_path)
    deck, _ = bench.transient_deck("* models", ".global x", networks["no_ring"], counter_file, "tied")
    assert "Xring_return 0 ring far ring_return" in deck and "Vring_none" not in deck
    deck = bench.ac_deck("* models", ".global x", networks["no_ring"], "tied", "four_wires", ring_pad=False)
    assert "Vring_none ring avss 0" in deck and "Xring_return" not in deck
    # the ring's own network always has its return
    deck = bench.ac_deck("* models", ".global x", networks["ring"], "tied", ring_pad=False)
    assert "Xring_return 0 ring far ring_return" in deck
