"""The measures written in the decks, run on a stand-in whose answers are known."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tests.cases.stand_in import stand_in
from wacbiasguard.spice import model_lines, spiceinit

ROOT = Path(__file__).resolve().parents[1]


def run_deck(folder, bench, text, temp=27, vdd=3.3):
    (folder / "stand_in.spice").write_text(text)
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    deck = deck.replace(".include cells/wacbiasguard.spice", f".include {folder / 'stand_in.spice'}")
    deck = deck.replace(".include benches/fixture.spice", f".include {ROOT / 'benches' / 'fixture.spice'}")
    title, rest = deck.split("\n", 1)
    deck = "\n".join([title, model_lines("tt"), f".temp {temp}", f".param vdd={vdd}", rest])
    (folder / "run.sp").write_text(deck)
    spiceinit(folder)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and not re.search(r"^\s*Error", log, re.M), log[-2000:]
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)\s*$", log, re.M)}


def with_one(expression, other, position):
    currents = [other] * 8
    currents[position] = expression
    return currents


@pytest.mark.parametrize("position", [0, 7])
def test_tempco_box_and_vce(tmp_path, position):
    # one output at 100 ppm/C, the others at 30: the box gives 100 / (1 + 100e-6 x 15.5)
    currents = with_one("10u * (1 + 100e-6 * (temper - 27))", "10u * (1 + 30e-6 * (temper - 27))", position)
    detc = "0.95 - 0.001 * temper" if position else "0.3"
    figures = run_deck(tmp_path, "tempco", stand_in(currents, detc=detc, na="0.7 - 0.002 * (temper - 27)"))
    assert figures["tc_ppm"] == pytest.approx(100 / (1 + 100e-6 * 15.5), rel=1e-3)
    # the largest node is na at -40 C (0.834 V), or the detectors' collectors at -40 C (0.99 V)
    assert figures["vce_max_v"] == pytest.approx(0.99 if position else 0.834, abs=1e-4)


@pytest.mark.parametrize("position", [0, 7])
def test_line_worst_output(tmp_path, position):
    # 0.2 %/V on one output and -0.05 %/V on the rest
    currents = with_one("10u * (1 + 2e-3 * (v(avdd) - 3.3))", "10u * (1 - 5e-4 * (v(avdd) - 3.3))", position)
    figures = run_deck(tmp_path, "line", stand_in(currents))
    span = 2e-3 * 0.9
    assert figures["line_pct_per_v"] == pytest.approx(span / (1 + 2e-3 * (3.15 - 3.3)) / 0.9 * 100, rel=1e-3)


@pytest.mark.parametrize("first, second, expected", [("10.1u", "9.9u", 2.0), ("9.9u", "10.1u", -2.0)])
def test_mismatch_sign_and_size(tmp_path, first, second, expected):
    currents = [first, second] + ["10u"] * 6
    figures = run_deck(tmp_path, "mismatch", stand_in(currents))
    assert figures["out_dev_pct"] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("position", [0, 7])
def test_startup_settling_injection_and_supply(tmp_path, position):
    # one output decays from 10% high with a 10 us time constant after the ramp
    slow = "10u * (1 + 0.1 * exp(-max(time - 10u, 0) / 10u))"
    fast = "10u * (1 + 0.02 * exp(-max(time - 10u, 0) / 2u))"
    currents = with_one(slow, fast, position)
    figures = run_deck(tmp_path, "startup", stand_in(currents, inject="3n", pull="2n", supply="40u"))
    expected = (0.1 * math.exp(-2) - 0.1 * math.exp(-5)) / (1 + 0.1 * math.exp(-5)) * 100
    assert figures["settle_error_pct"] == pytest.approx(expected, rel=1e-2)
    assert figures["final_max_ua"] == pytest.approx(10 * (1 + 0.1 * math.exp(-5)), rel=1e-3)
    assert figures["final_min_ua"] == pytest.approx(10 * (1 + 0.02 * math.exp(-25)), rel=1e-3)
    assert figures["injection_na"] == pytest.approx(5.0, rel=1e-3)
    assert figures["idd_ua"] == pytest.approx(40.0, rel=1e-3)


@pytest.mark.parametrize("position", [0, 7])
def test_line_operating_currents_span_the_sweep(tmp_path, position):
    # 0.2 %/V on one output, -0.05 %/V on the rest: lowest at 2.7 V, highest at 3.6 V, both on the steep one
    currents = with_one("10u * (1 + 2e-3 * (v(avdd) - 3.3))", "10u * (1 - 5e-4 * (v(avdd) - 3.3))", position)
    figures = run_deck(tmp_path, "line", stand_in(currents))
    assert figures["op_out_min_ua"] == pytest.approx(10 * (1 - 2e-3 * 0.6), rel=1e-4)
    assert figures["op_out_max_ua"] == pytest.approx(10 * (1 + 2e-3 * 0.3), rel=1e-4)


@pytest.mark.parametrize("position", [0, 7])
def test_loop_operating_currents(tmp_path, position):
    currents = with_one("12u", "9u", position)
    figures = run_deck(tmp_path, "loop", stand_in(currents))
    assert figures["op_out_min_ua"] == pytest.approx(9.0, rel=1e-4)
    assert figures["op_out_max_ua"] == pytest.approx(12.0, rel=1e-4)
    low = with_one("3u", "10u", position)
    figures = run_deck(tmp_path, "loop", stand_in(low))
    assert figures["op_out_min_ua"] == pytest.approx(3.0, rel=1e-4)
    assert figures["op_out_max_ua"] == pytest.approx(10.0, rel=1e-4)


@pytest.mark.parametrize("position", [0, 7])
def test_startup_held_reads_the_held_point_by_size(tmp_path, position):
    # Until pgate is let go at 5 us one output carries 0.3 uA and the rest 0.1 uA. Lower
    # currents would not charge the 1 pF lines within the 20 us operating-point transient.
    currents = with_one("time < 5u ? 0.3u : 10u", "time < 5u ? 0.1u : 10u", position)
    figures = run_deck(tmp_path, "startup_held", stand_in(currents))
    assert figures["op_out_max_ua"] == pytest.approx(0.3, rel=1e-3)
    assert figures["final_min_ua"] == pytest.approx(10.0, rel=1e-3)


@pytest.mark.parametrize("position", [0, 7])
def test_startup_peaks(tmp_path, position):
    # one output overshoots to 30 uA at 12 us; the supply's own draw peaks at 15 us
    bump = "10u * (1 + 2 * exp(-((time - 12u) / 2u) ^ 2))"
    supply = "40u + 100u * exp(-((time - 15u) / 1u) ^ 2)"
    figures = run_deck(tmp_path, "startup", stand_in(with_one(bump, "10u", position), supply=supply))
    time = np.linspace(0, 60e-6, 600001)
    total = 40e-6 + 100e-6 * np.exp(-(((time - 15e-6) / 1e-6) ** 2)) + 70e-6
    total += 10e-6 * (1 + 2 * np.exp(-(((time - 12e-6) / 2e-6) ** 2)))
    assert figures["out_peak_ua"] == pytest.approx(30.0, rel=1e-3)
    assert figures["idd_peak_ua"] == pytest.approx(total.max() * 1e6, rel=2e-3)
    assert figures["idd_peak_ua"] > 100 + 40 + 80


# collector nodes of the stand-in, each at its own level, so a swapped node shows
COLLECTORS = {"na": 0.70, "r1_bot": 0.65, "rep": 0.60, "detc": 0.30}


def collectors_with_bump(node, bump):
    levels = {name: str(level) for name, level in COLLECTORS.items()}
    levels[node] = f"{COLLECTORS[node]} + {bump}"
    return levels


@pytest.mark.parametrize("node", list(COLLECTORS))
def test_startup_vce_peak_of_every_npn(tmp_path, node):
    # one collector rises to 0.95 V for about 2 us during the ramp
    levels = collectors_with_bump(node, f"{0.95 - COLLECTORS[node]} * exp(-((time - 4u) / 1u) ^ 2)")
    figures = run_deck(tmp_path, "startup", stand_in(["10u"] * 8, **levels))
    assert figures["vce_max_v"] == pytest.approx(0.95, abs=1e-3)
    assert figures["vce_detector_v"] == pytest.approx(0.95 if node == "detc" else COLLECTORS["detc"], abs=1e-3)


@pytest.mark.parametrize("node, expected", [("detc", 0.9), ("na", 0.8)])
def test_startup_held_vce_reads_the_held_state(tmp_path, node, expected):
    # the detectors' collectors at 0.9 V while pgate is held, or na at 0.8 V after it is let go
    levels = dict(COLLECTORS)
    levels = {name: str(level) for name, level in levels.items()}
    levels["detc"] = "time < 5u ? 0.9 : 0.3" if node == "detc" else "0.3"
    levels["na"] = "time > 30u ? 0.8 : 0.7" if node == "na" else "0.7"
    currents = ["time < 5u ? 0.1u : 10u"] * 8
    figures = run_deck(tmp_path, "startup_held", stand_in(currents, **levels))
    assert figures["vce_max_v"] == pytest.approx(expected, abs=1e-3)
    assert figures["vce_detector_v"] == pytest.approx(0.9 if node == "detc" else 0.3, abs=1e-3)


@pytest.mark.parametrize("node", ["detc", "rep"])
def test_startup_slow_vce_peak_mid_ramp(tmp_path, node):
    # one collector reaches 0.92 V halfway up the 200 us ramp
    levels = collectors_with_bump(node, f"{0.92 - COLLECTORS[node]} * exp(-((time - 100u) / 10u) ^ 2)")
    figures = run_deck(tmp_path, "startup_slow", stand_in(["10u"] * 8, **levels))
    assert figures["vce_max_v"] == pytest.approx(0.92, abs=1e-3)
    assert figures["vce_detector_v"] == pytest.approx(0.92 if node == "detc" else COLLECTORS["detc"], abs=1e-3)


def test_startup_vce_fails_without_the_detector_node(tmp_path):
    # a netlist whose start-up has no detc node: the deck must stop, not read a zero
    text = stand_in(["10u"] * 8).replace("Bdetc detc avss", "Bdetc detector_collectors avss")
    with pytest.raises(AssertionError, match="detc"):
        run_deck(tmp_path, "startup", text)
