"""Block runs at one corner, the model fitted to them, and the model against the whole reference over temperature.

Run by signoff as a command bench (SIGNOFF_* in the environment), or by hand:
python -m wacbiasguard.model_bench --corner tt --out build/model
"""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import model
from .model import Parameters, Poly, Section, Vbe
from .spice import SpiceError, corner, model_lines, read_wrdata, run_ngspice
from .trim import MISMATCH_FILES, complete, without_includes

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "core_extracted.spice"
OUTPUTS = 8
CODE = model.NOMINAL_CODE
TEMPS = np.arange(-40.0, 126.0, 5.0)
OPAMP_TEMPS = np.arange(-40.0, 126.0, 15.0)

# block run settings
NPN_STEP = 0.05e-6
NPN_POINTS = 100
TRIM_CODES = (0, CODE, 31)
PTAT_CURRENT = 2e-6
CTAT_CURRENT = 3e-6
VSG_SWEEP = (0.6, 2.0, 0.005)
GAIN_STEP = 0.05
HOLD_TOLERANCE = 10e-3
SUPPLY_STEP = 0.05
OUTPUT_STEP = 0.05
MISMATCH_SEED = 7
MIRROR_COPIES = 24
UNIT_COPIES = 48
NPN_COPIES = 48
TRIM_COPIES = 16
CORE_COPIES = 8

# fit orders in temperature
UNIT_DEGREE = 3
SECTION_DEGREE = 3
MIRROR_DEGREE = 3
OFFSET_DEGREE = 3

# The device runs take VBE differences to 0.1 mV, and ngspice's default tolerances
# leave kinks near 1 mV in a current sweep of the npn13G2.
DEVICE_TOLERANCES = ".option reltol=1e-7 abstol=1e-16 vntol=1e-10"
TOLERANCES = ".option reltol=1e-6 abstol=1e-14 vntol=1e-9"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NOISE_POINTS, NOISE_START, NOISE_STOP = 10, 1.0, 10e6
UNIT_NOISE_FREQ = 1e6


class BenchError(SpiceError):
    """A block run or a whole-circuit run that failed or gave no usable answer."""


# set-up


def hand_netlist():
    if not EXTRACTED.exists():
        raise BenchError(f"{EXTRACTED.relative_to(ROOT)} is missing: run make extract first")
    return EXTRACTED.read_text()


def column_load():
    fixture = (ROOT / "benches" / "fixture.spice").read_text()
    match = re.search(r"^\.subckt column_load.*?^\.ends column_load\s*$", fixture, re.M | re.S | re.I)
    if not match:
        raise BenchError("benches/fixture.spice holds no column_load")
    return match.group(0)


def bit_sources(prefix, code, vdd):
    lines = []
    for k, flag in enumerate(model.bits(code)):
        lines.append(f"Vbit{prefix}_{k} bit{prefix}_{k} 0 {vdd if flag else 0}")
        lines.append(f"Rbit{prefix}_{k} bit{prefix}_{k} trim{prefix}_{k} 10k")
    return "\n".join(lines)


def trim_pins(prefix):
    return " ".join(f"trim{prefix}_{k}" for k in range(len(model.TRIM_WEIGHTS)))


def with_mismatch(header, seed):
    """The corner's model lines with the kit's mismatch sections and a fixed seed."""
    lines = []
    for line in header.splitlines():
        words = line.split()
        if re.match(r"^\.option\s+seed\s*=", line.strip(), re.I):
            continue
        if len(words) == 3 and words[0].lower() == ".lib" and Path(words[1]).name in MISMATCH_FILES:
            if not words[2].endswith("_mismatch"):
                line = f"{words[0]} {words[1]} {words[2]}_mismatch"
        lines.append(line)
    if not any(line.split()[-1].endswith("_mismatch") for line in lines if line.lower().startswith(".lib")):
        raise BenchError("the models hold no section with a mismatch variant")
    return "\n".join(lines + [f".option seed={seed}"])


def run(folder, name, text, timeout=300):
    return run_ngspice(folder, name, text, timeout, BenchError)[0]


def read_table(path, names, rows):
    """Named columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    header, table = read_wrdata(path, BenchError)
    header = [word.lower() for word in header]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise BenchError(f"{Path(path).name} lacks {', '.join(missing)}")
    if table.shape[0] != rows:
        raise BenchError(f"{Path(path).name}: {table.shape[0]} rows where {rows} were expected")
    return {name: table[:, header.index(name.lower())] for name in names}


def lines_of(log, tag, count, fields):
    """Rows of 'tag index value...' echoed by a deck, exactly count of them."""
    rows = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != fields + 2 or not all(re.fullmatch(NUMBER, word) for word in words[1:]):
            raise BenchError(f"unparsed line: {line.strip()}")
        rows[int(words[1])] = [float(word) for word in words[2:]]
    if sorted(rows) != list(range(count)):
        raise BenchError(f"{len(rows)} of {count} '{tag}' lines were printed")
    return np.array([rows[index] for index in range(count)])


def deck(title, header, netlist, *body):
    return "\n".join([f"* {title}", header, netlist, *body, ".end", ""])


# block runs


def devices_deck(header, netlist, vdd):
    parts = [
        DEVICE_TOLERANCES,
        "* npn13G2 alone, diode-connected",
        "Inpn 0 vbe 1u",
        "Xnpn vbe vbe 0 0 npn13G2 selft=0",
        "* rppd unit alone",
        "Iunit 0 unit 5u",
        "Xunit unit 0 0 rppd w=1u l=19.33u",
        "* trim block at three codes, each R1 section into eight npn13G2 as in the core",
    ]
    for code in TRIM_CODES:
        parts += [
            bit_sources(f"c{code}", code, vdd),
            f"Xtrim_c{code} r1_top_c{code} r1_bot_c{code} r2a_bot_c{code} r2b_bot_c{code} {trim_pins(f'c{code}')} 0 trim",
            f"Ir1_c{code} 0 r1_top_c{code} {PTAT_CURRENT:g}",
            *(f"Xq2_c{code}_{k} r1_bot_c{code} r1_bot_c{code} 0 0 npn13G2 selft=0" for k in range(1, model.EMITTERS + 1)),
            f"Ir2a_c{code} 0 r2a_bot_c{code} {CTAT_CURRENT:g}",
            f"Ir2b_c{code} 0 r2b_bot_c{code} {CTAT_CURRENT:g}",
        ]
    sections = []
    for code in TRIM_CODES:
        sections += [
            f"let r1_c{code} = (v(r1_top_c{code}) - v(r1_bot_c{code})) / {PTAT_CURRENT:g}",
            f"let r2a_c{code} = v(r2a_bot_c{code}) / {CTAT_CURRENT:g}",
            f"let r2b_c{code} = v(r2b_bot_c{code}) / {CTAT_CURRENT:g}",
        ]
    names = " ".join(f"{name}_c{code}" for code in TRIM_CODES for name in ("r1", "r2a", "r2b"))
    control = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc inpn {NPN_STEP:g} {NPN_STEP * NPN_POINTS:g} {NPN_STEP:g} temp {TEMPS[0]:g} {TEMPS[-1]:g} 5",
        "let vbe_v = v(vbe)",
        "wrdata npn.data vbe_v",
        f"dc temp {TEMPS[0]:g} {TEMPS[-1]:g} 5",
        "let unit_ohm = v(unit) / 5u",
        *sections,
        f"wrdata resistors.data unit_ohm {names}",
        ".endc",
    ]
    return deck("wacbiasguard model: npn13G2, rppd unit and trim sections", header, netlist, *parts, *control)


def read_devices(folder):
    npn = read_table(Path(folder) / "npn.data", ["vbe_v"], NPN_POINTS * TEMPS.size)
    names = ["unit_ohm"] + [f"{name}_c{code}" for code in TRIM_CODES for name in ("r1", "r2a", "r2b")]
    resistors = read_table(Path(folder) / "resistors.data", names, TEMPS.size)
    currents = np.tile(NPN_STEP * np.arange(1, NPN_POINTS + 1), TEMPS.size)
    temps = np.repeat(TEMPS, NPN_POINTS)
    return {"npn": (currents, temps, npn["vbe_v"]), "resistors": resistors}


def fit_devices(devices):
    vbe, vbe_residual = Vbe.fit(*devices["npn"])
    resistors = devices["resistors"]
    unit, unit_residual = Poly.fit(TEMPS, resistors["unit_ohm"], UNIT_DEGREE)
    sections, checks = {}, {}
    for name in ("r1", "r2a", "r2b"):
        unit_values = resistors[f"{name}_c0"] / model.TRIM_UNITS
        switch_values = resistors[f"{name}_c31"] / len(model.TRIM_WEIGHTS)
        if np.any(unit_values <= 0) or np.any(switch_values <= 0):
            raise BenchError(f"trim section {name}: a resistance of zero or below")
        section_unit, _ = Poly.fit(TEMPS, unit_values, SECTION_DEGREE)
        switch, _ = Poly.fit(TEMPS, switch_values, SECTION_DEGREE)
        sections[name] = Section(section_unit, switch)
        predicted = np.array([sections[name].resistance(CODE, t) for t in TEMPS])
        checks[name] = float(np.max(np.abs(predicted / resistors[f"{name}_c{CODE}"] - 1)) * 100)
    return vbe, unit, sections, {"vbe_residual_mv": vbe_residual * 1e3, "unit_residual_ohm": unit_residual,
                                 "section_error_pct": checks}


def mirror_deck(header, netlist, vdd, temp, working):
    """working: (temp, leg current, leg voltage) a point from the first solution."""
    loads = []
    for index in range(1, OUTPUTS + 1):
        loads += [f"Vs{index} out{index} line{index} 0", f"Xload{index} line{index} 0 column_load"]
    outputs = " ".join(f"out{index}" for index in range(1, OUTPUTS + 1))
    low, high, step = VSG_SWEEP
    lets = ["let leg_a = i(vla)", "let leg_b = i(vlb)"]
    lets += [f"let out_{index} = i(vs{index})" for index in range(1, OUTPUTS + 1)]
    lets += ["let pbias_v = v(avdd) - v(pbias)"]
    values = " ".join(["$&leg_a", "$&leg_b"] + [f"$&out_{index}" for index in range(1, OUTPUTS + 1)] + ["$&pbias_v"])

    def at_leg_current(point_temp, current, voltage):
        return [
            f"option temp = {point_temp:g}",
            f"alter vla dc = {voltage:.6f}",
            f"alter vlb dc = {voltage:.6f}",
            f"dc vgate {low:g} {high:g} {step:g}",
            f"meas dc vsg_found when i(vla)={current:.6e}",
            "set vsg = $&vsg_found",
            "alter vgate dc = $vsg",
        ]

    control = [".control"]
    for index, (point_temp, current, voltage) in enumerate(working):
        control += [
            *at_leg_current(point_temp, current, voltage),
            "op",
            *lets,
            f'echo "mirror {index} $vsg {values}"',
        ]
    # line and output terms at the corner's temperature, differenced inside ngspice
    current, voltage = next((c, v) for t, c, v in working if t == temp)
    control += [
        *at_leg_current(temp, current, voltage),
        f"dc vsup {vdd - SUPPLY_STEP:g} {vdd + SUPPLY_STEP:g} {SUPPLY_STEP:g}",
        "let ratio = i(vs1) / i(vla)",
        f"let line = (ratio[2] - ratio[0]) / {2 * SUPPLY_STEP:g} / ratio[1]",
        "set line_value = $&line",
        f"alter vsup dc = {vdd:g}",
        f"dc vs1 {-OUTPUT_STEP:g} {OUTPUT_STEP:g} {OUTPUT_STEP:g}",
        f"let conductance = (i(vs1)[0] - i(vs1)[2]) / {2 * OUTPUT_STEP:g}",
        'echo "terms 0 $line_value $&conductance"',
    ]
    control += [".endc"]
    parts = [
        TOLERANCES,
        column_load(),
        f"Vsup avdd 0 {vdd}",
        "Vgate avdd pgate 1",
        "Vla leg_a 0 0.6",
        "Vlb leg_b 0 0.6",
        f"Xmirror pgate pcas pbias leg_a leg_b {outputs} avdd 0 mirror",
        *loads,
    ]
    return deck("wacbiasguard model: distribution mirror at the working point", header, netlist, *parts, *control)


def read_mirror(log, working):
    points = lines_of(log, "mirror", len(working), 3 + OUTPUTS + 1)
    line, conductance = lines_of(log, "terms", 1, 2)[0]
    if np.any(points[:, 1:3] <= 0) or np.any(points[:, 3 : 3 + OUTPUTS] <= 0):
        raise BenchError("mirror: a leg or output current of zero or below")
    outputs = points[:, 3 : 3 + OUTPUTS]
    ratio = outputs.mean(axis=1) / points[:, 1]
    leg_ratio = points[:, 2] / points[:, 1]
    return {"temps": np.array([w[0] for w in working]), "vsg": points[:, 0], "pbias": points[:, -1],
            "ratio": ratio, "leg_ratio": leg_ratio, "line_per_v": float(line), "output_conductance": float(conductance)}


def core_lines(prefix, na, nb, amp_out, target):
    """The core with both inputs held by a servo that keeps amp_out at target.

    The servo has unity gain against an op-amp gain near 1e5, so the input
    difference it settles to is the offset. R1 is closed on Q2 and both R2 strings
    end at ground, which the op-amp cannot see because its inputs are forced.
    """
    return [
        f"Xcore{prefix} {na} {nb} {amp_out} pgate pbias r1_end{prefix} r1_end{prefix} 0 0 avdd 0 0 core",
        f"Eservo{prefix} {nb} {na} {amp_out} {target} -1",
    ]


def opamp_deck(header, netlist, vdd, points):
    """points: (temp, node A voltage, pgate VSG, pbias VSG), the corner's last."""
    hold = ["op", "let held = v(nb) - v(na)", "let residual = v(amp_out) - v(target)"]
    control = [".control"]
    for index, (temp, voltage, vsg, vsg_bias) in enumerate(points):
        control += [
            f"option temp = {temp:g}",
            f"alter vna dc = {voltage:.6f}",
            f"alter vgate dc = {vsg:.6f}",
            f"alter vpbias dc = {vsg_bias:.6f}",
            "alter vshift dc = 0",
            *hold,
            "set held_value = $&held",
            "set residual_value = $&residual",
            f"alter vshift dc = {GAIN_STEP:g}",
            *hold,
            f'echo "opamp {index} $held_value $residual_value $&held $&residual"',
        ]
    control += [f"alter vsup dc = {vdd + SUPPLY_STEP:g}", "alter vshift dc = 0", *hold, 'echo "supply 0 $&held $&residual"', ".endc"]
    parts = [
        TOLERANCES,
        f"Vsup avdd 0 {vdd}",
        "Vna na 0 0.6",
        "Vgate avdd pgate 1",
        "Vpbias avdd pbias 1",
        "Vshift target pgate 0",
        *core_lines("", "na", "nb", "amp_out", "target"),
    ]
    return deck("wacbiasguard model: op-amp offset and gain in the core", header, netlist, *parts, *control)


def read_opamp(log, count):
    table = lines_of(log, "opamp", count, 4)
    supply = lines_of(log, "supply", 1, 2)[0]
    residuals = np.concatenate([table[:, 1], table[:, 3], supply[1:]])
    if np.any(np.abs(residuals) > HOLD_TOLERANCE):
        raise BenchError(f"op-amp: the servo left amp_out {np.max(np.abs(residuals)) * 1e3:.3g} mV from its target")
    offsets = table[:, 0]
    gains = GAIN_STEP / (table[:, 2] - table[:, 0])
    if np.any(gains <= 0):
        raise BenchError("op-amp: amp_out falls as nb rises, so the servo's sign is wrong")
    return {"offsets": offsets, "gains": gains, "offset_per_v": (supply[0] - offsets[-1]) / SUPPLY_STEP}


def mismatch_deck(header, netlist, vdd, temp, point):
    """One draw of every contributor at the corner's working point, as copies."""
    loads, copies = [], []
    for copy in range(MIRROR_COPIES):
        outputs = " ".join(f"out{copy}_{index}" for index in range(1, OUTPUTS + 1))
        copies += [
            f"Vla{copy} la{copy} 0 {point['va']:.6f}",
            f"Vlb{copy} lb{copy} 0 {point['va']:.6f}",
            f"Xmirror{copy} pgate pcas{copy} pbias{copy} la{copy} lb{copy} {outputs} avdd 0 mirror",
        ]
        for index in range(1, OUTPUTS + 1):
            loads += [f"Vs{copy}_{index} out{copy}_{index} line{copy}_{index} 0", f"Xload{copy}_{index} line{copy}_{index} 0 column_load"]
    for copy in range(UNIT_COPIES):
        copies += [f"Iunit{copy} 0 unit{copy} 5u", f"Xunit{copy} unit{copy} 0 0 rppd w=1u l=19.33u"]
    for copy in range(NPN_COPIES):
        copies += [
            f"Iq1_{copy} 0 q1_{copy} {point['q1']:.6e}",
            f"Xq1_{copy} q1_{copy} q1_{copy} 0 0 npn13G2 selft=0",
            f"Iq2_{copy} 0 q2_{copy} {point['q2'] / model.EMITTERS:.6e}",
            f"Xq2_{copy} q2_{copy} q2_{copy} 0 0 npn13G2 selft=0",
        ]
    copies.append(bit_sources("m", CODE, vdd))
    for copy in range(TRIM_COPIES):
        copies += [
            f"Xtrim{copy} r1_top{copy} r1_bot{copy} r2a_bot{copy} r2b_bot{copy} {trim_pins('m')} 0 trim",
            f"Ir1_{copy} 0 r1_top{copy} {PTAT_CURRENT:g}",
            f"Vr1_{copy} r1_bot{copy} 0 {point['vq2']:.6f}",
            f"Ir2a_{copy} 0 r2a_bot{copy} {CTAT_CURRENT:g}",
            f"Ir2b_{copy} 0 r2b_bot{copy} {CTAT_CURRENT:g}",
        ]
    for copy in range(CORE_COPIES):
        copies += core_lines(copy, "na", f"nb{copy}", f"amp{copy}", "pgate")
    prints = []
    for copy in range(MIRROR_COPIES):
        names = [f"i(vla{copy})", f"i(vlb{copy})"] + [f"i(vs{copy}_{index})" for index in range(1, OUTPUTS + 1)]
        prints += [f"let m{k} = {name}" for k, name in enumerate(names)]
        prints.append(f'echo "mirror {copy} ' + " ".join(f"$&m{k}" for k in range(len(names))) + '"')
    for copy in range(UNIT_COPIES):
        prints += [f"let u0 = v(unit{copy}) / 5u", f"let q1v = v(q1_{copy})", f"let q2v = v(q2_{copy})",
                   f'echo "unit {copy} $&u0"', f'echo "npn {copy} $&q1v $&q2v"']
    for copy in range(TRIM_COPIES):
        prints += [
            f"let t0 = (v(r1_top{copy}) - v(r1_bot{copy})) / {PTAT_CURRENT:g}",
            f"let t1 = v(r2a_bot{copy}) / {CTAT_CURRENT:g}",
            f"let t2 = v(r2b_bot{copy}) / {CTAT_CURRENT:g}",
            f'echo "section {copy} $&t0 $&t1 $&t2"',
        ]
    for copy in range(CORE_COPIES):
        prints += [f"let c0 = v(nb{copy}) - v(na)", f"let c1 = v(amp{copy}) - v(pgate)", f'echo "offset {copy} $&c0 $&c1"']
    parts = [
        TOLERANCES,
        column_load(),
        f"Vsup avdd 0 {vdd}",
        f"Vgate avdd pgate {point['vsg']:.6f}",
        f"Vpbias avdd pbias {point['vsg_bias']:.6f}",
        f"Vna na 0 {point['va']:.6f}",
        *copies,
        *loads,
    ]
    # Without a start at the working point the first Newton run finds a singular
    # matrix and dynamic gmin stepping doubles the run time.
    nodeset = ".nodeset " + " ".join(f"v(nb{copy})={point['va']:.6f} v(amp{copy})={vdd - point['vsg']:.6f}" for copy in range(CORE_COPIES))
    control = [nodeset, ".control", f"option temp = {temp:g}", "op", *prints, ".endc"]
    return deck("wacbiasguard model: mismatch of the contributors, copies with one draw each", header, netlist, *parts, *control)


def relative_sigma(values):
    values = np.asarray(values, dtype=float)
    return float(np.std(values, ddof=1) / np.mean(values))


def read_mismatch(log, section_shares):
    mirror = lines_of(log, "mirror", MIRROR_COPIES, 2 + OUTPUTS)
    units = lines_of(log, "unit", UNIT_COPIES, 1)[:, 0]
    npn = lines_of(log, "npn", NPN_COPIES, 2)
    sections = lines_of(log, "section", TRIM_COPIES, 3)
    held = lines_of(log, "offset", CORE_COPIES, 2)
    if np.any(np.abs(held[:, 1]) > HOLD_TOLERANCE):
        raise BenchError("mismatch: a core's servo did not hold amp_out at pgate")
    offsets = held[:, 0]
    if np.any(mirror <= 0) or np.any(units <= 0) or np.any(sections <= 0):
        raise BenchError("mismatch: a current or resistance of zero or below")
    outputs = mirror[:, 2:]
    within = outputs / outputs.mean(axis=1, keepdims=True) - 1
    output_sigma = float(np.sqrt(np.sum(within**2) / (MIRROR_COPIES * (OUTPUTS - 1))))
    legs = np.concatenate([mirror[:, 0], mirror[:, 1]])
    unit_sigma = relative_sigma(units)
    section_sigmas = [relative_sigma(sections[:, k]) for k in range(3)]
    sigmas = {
        "r1": model.string_sigma(unit_sigma, model.R1_UNITS, section_sigmas[0], section_shares["r1"]),
        "r2a": model.string_sigma(unit_sigma, model.R2_UNITS, section_sigmas[1], section_shares["r2a"]),
        "r2b": model.string_sigma(unit_sigma, model.R2_UNITS, section_sigmas[2], section_shares["r2b"]),
        "vbe_q1": float(np.std(npn[:, 0], ddof=1)),
        "vbe_q2": float(np.std(npn[:, 1], ddof=1) / math.sqrt(model.EMITTERS)),
        "offset": float(np.std(offsets, ddof=1)),
        "leg_a": relative_sigma(legs),
        "leg_b": relative_sigma(legs),
        "output": output_sigma,
    }
    details = {"unit_sigma_pct": unit_sigma * 100, "section_sigma_pct": dict(zip(("r1", "r2a", "r2b"), np.array(section_sigmas) * 100)),
               "npn_vbe_sigma_mv": float(np.std(npn[:, 0], ddof=1) * 1e3), "offset_sigma_mv": sigmas["offset"] * 1e3,
               "copies": {"mirror": MIRROR_COPIES, "unit": UNIT_COPIES, "npn": NPN_COPIES, "trim": TRIM_COPIES, "core": CORE_COPIES},
               "seed": MISMATCH_SEED}
    return sigmas, details


# whole reference


def whole_lines(vdd, ac=False):
    source = f"Vsup avdd 0 dc {vdd} ac 1" if ac else f"Vsup avdd 0 {vdd}"
    return [
        without_includes(ROOT / "cells" / "wacbiasguard.spice"),
        (ROOT / "benches" / "fixture.spice").read_text(),
        f".param code={CODE}",
        source,
        "Xdut avdd 0 0 trim0 trim1 trim2 trim3 trim4 out1 out2 out3 out4 out5 out6 out7 out8 wacbiasguard",
    ]


def whole_deck(header, netlist, vdd):
    currents = " ".join(f"i(vs{index})" for index in range(1, OUTPUTS + 1))
    control = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "* The sweep starts hot, where the core starts most easily, and walks down.",
        f"dc temp {TEMPS[-1]:g} {TEMPS[0]:g} -5",
        f"wrdata whole.data {currents}",
        ".endc",
    ]
    return deck("wacbiasguard model: the whole reference over temperature", header, netlist, TOLERANCES, *whole_lines(vdd), *control)


def read_whole(folder):
    names = ["temp-sweep"] + [f"i(vs{index})" for index in range(1, OUTPUTS + 1)]
    table = read_table(Path(folder) / "whole.data", names, TEMPS.size)
    order = np.argsort(table["temp-sweep"])
    temps = table["temp-sweep"][order]
    if not np.allclose(temps, TEMPS):
        raise BenchError("whole.data: the temperatures are not the sweep's")
    currents = np.column_stack([table[f"i(vs{index})"][order] for index in range(1, OUTPUTS + 1)])
    if np.any(currents <= 0):
        raise BenchError("whole reference: an output current of zero or below")
    return currents


def noise_deck(header, netlist, vdd, temp):
    control = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"option temp = {temp:g}",
        "* The operating point is the end of a 60 us start-up, as in the loop bench.",
        "optran 0 0 0 100n 60u 0",
        f"noise v(sense) vsup dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g} 1",
        "setplot noise1",
        "wrdata noise.data onoise_spectrum",
        "setplot noise2",
        "print all > noise_totals.txt",
        "* one rppd unit at 10 uA, on its own",
        f"noise v(unit) vunit lin 2 {UNIT_NOISE_FREQ:g} {2 * UNIT_NOISE_FREQ:g}",
        "setplot noise3",
        "let unit_density = onoise_spectrum[0]",
        'echo "unit_density $&unit_density"',
        "op",
        "let unit_ohm = v(unit) / 10u",
        'echo "unit_ohm $&unit_ohm"',
        ".endc",
    ]
    parts = [
        ".option sparse",
        TOLERANCES,
        *whole_lines(vdd, ac=True),
        "* output current as a voltage across one ohm",
        "Hsense sense 0 vs1 1",
        "Vunit unit_in 0 dc 0 ac 1",
        "Iunit 0 unit 10u",
        "Xunit unit 0 0 rppd w=1u l=19.33u",
    ]
    return deck("wacbiasguard model: output current noise of the whole reference", header, netlist, *parts, *control)


def read_noise(folder, log, temp):
    if "Using SPARSE" not in log or re.search(r"Using KLU", log):
        raise BenchError("noise: ngspice did not use the SPARSE solver")
    rows = NOISE_POINTS * round(math.log10(NOISE_STOP / NOISE_START)) + 1
    table = read_table(Path(folder) / "noise.data", ["frequency", "onoise_spectrum"], rows)
    totals_path = Path(folder) / "noise_totals.txt"
    if not totals_path.exists():
        raise BenchError("noise_totals.txt is missing")
    totals = {}
    for line in totals_path.read_text().splitlines():
        match = re.match(rf"^\s*(onoise_total\S*.*?)\s*=\s*({NUMBER})\s*$", line)
        if match:
            totals[match.group(1)] = float(match.group(2))
    if "onoise_total" not in totals:
        raise BenchError("noise: no onoise_total")
    thermal = [value for name, value in totals.items() if name.endswith("nr1_body thermal noise")]
    rppd = math.sqrt(sum(value**2 for value in thermal))
    if not thermal or rppd <= 0:
        raise BenchError("noise: the rppd resistors make no noise")
    density = re.findall(rf"^unit_density\s+({NUMBER})\s*$", log, re.M)
    resistance = re.findall(rf"^unit_ohm\s+({NUMBER})\s*$", log, re.M)
    if len(density) != 1 or len(resistance) != 1:
        raise BenchError("noise: the rppd unit's own run printed no result")
    thermal_floor = math.sqrt(4 * model.BOLTZMANN * (temp + model.KELVIN) * float(resistance[0]))
    unit_ratio = float(density[0]) / thermal_floor
    if not 0.8 < unit_ratio < 1.5:
        raise BenchError(f"noise: an rppd unit gives {unit_ratio:.2f} of 4kTR at 1 MHz")
    white, corner = model.white_and_corner(table["frequency"], table["onoise_spectrum"])
    return {
        "freq": table["frequency"], "density": table["onoise_spectrum"], "white": white, "corner": corner,
        "rppd_share": rppd / totals["onoise_total"], "rppd_devices": len(thermal),
        "unit_density": float(density[0]), "unit_ratio": unit_ratio,
    }


# the whole bench


def first_parameters(vbe, unit, sections, vdd):
    """Generator alone, with an ideal mirror and no offset, to bias the later blocks."""
    flat = Poly([1.0])
    return Parameters(vbe=vbe, unit=unit, sections=sections, mirror_ratio=Poly([2.0]), leg_ratio=flat,
                      offset=Poly([0.0]), vdd=vdd)


def bench(folder, header, netlist, temp, vdd):
    folder = Path(folder)
    netlist = complete(netlist)
    for name in ("core", "mirror", "trim", "startup"):
        if not re.search(rf"^\s*\.subckt\s+{name}\s", netlist, re.M | re.I):
            raise BenchError(f"the netlist defines no {name}")
    if not TEMPS[0] <= temp <= TEMPS[-1]:
        raise BenchError(f"the corner's temperature {temp} C is outside the model's range")
    block_temps = sorted(set(TEMPS.tolist()) | {temp})

    # kit devices and trim sections
    run(folder, "devices", devices_deck(header, netlist, vdd))
    vbe, unit, sections, device_checks = fit_devices(read_devices(folder))

    # mirror at the first solution's working point
    first = first_parameters(vbe, unit, sections, vdd)
    working = []
    for t in block_temps:
        leg = model.solve_leg(first, t, vdd)
        working.append((float(t), leg["leg_a"], leg["va"]))
    log = run(folder, "mirror", mirror_deck(header, netlist, vdd, temp, working))
    mirror = read_mirror(log, working)
    mirror_ratio, ratio_residual = Poly.fit(mirror["temps"], mirror["ratio"], MIRROR_DEGREE)
    leg_ratio, _ = Poly.fit(mirror["temps"], mirror["leg_ratio"], MIRROR_DEGREE)

    # op-amp in the core, inputs forced, pgate and pbias at the mirror's working point
    everywhere = [(t, va, vsg, bias) for (t, _, va), vsg, bias in zip(working, mirror["vsg"], mirror["pbias"])]
    points = [point for point in everywhere if point[0] in OPAMP_TEMPS and point[0] != temp]
    points += [point for point in everywhere if point[0] == temp]
    log = run(folder, "opamp", opamp_deck(header, netlist, vdd, points))
    opamp = read_opamp(log, len(points))
    offset_temps = np.array([p[0] for p in points])
    offset, offset_residual = Poly.fit(offset_temps, opamp["offsets"], OFFSET_DEGREE)
    gain = float(opamp["gains"][-1])

    parameters = Parameters(
        vbe=vbe, unit=unit, sections=sections, mirror_ratio=mirror_ratio, leg_ratio=leg_ratio, offset=offset,
        vdd=vdd, gain=gain, output_conductance=mirror["output_conductance"], line_per_v=mirror["line_per_v"],
        offset_per_v=float(opamp["offset_per_v"]),
    )

    # mismatch at the corner's working point
    leg = model.solve_leg(parameters, temp, vdd)
    index = block_temps.index(temp)
    point = {"va": leg["va"], "q1": leg["q1"], "q2": leg["q2"], "vq2": float(vbe(leg["q2"] / model.EMITTERS, temp)),
             "vsg": mirror["vsg"][index], "vsg_bias": mirror["pbias"][index]}
    log = run(folder, "mismatch", mismatch_deck(with_mismatch(header, MISMATCH_SEED), netlist, vdd, temp, point))
    resistors = parameters.resistors(CODE, temp)
    shares = {name: sections[name].resistance(CODE, temp) / resistors[name] for name in ("r1", "r2a", "r2b")}
    parameters.sigmas, mismatch_details = read_mismatch(log, shares)
    spread = model.mismatch(parameters, temp, vdd)

    # the whole reference over temperature, and its noise at the corner
    run(folder, "whole", whole_deck(header, netlist, vdd))
    transistors = read_whole(folder)
    log = run(folder, "noise", noise_deck(header, netlist, vdd, temp))
    noise = read_noise(folder, log, temp)

    predicted = model.output_curve(parameters, TEMPS, vdd)
    agreement = model.agreement_pct(predicted, transistors)
    errors = np.max(np.abs(predicted[:, None] / transistors - 1), axis=1) * 100

    figures = {
        "agreement_pct": agreement,
        "vbe_vg0_v": vbe.vg0_v,
        "vbe_eta": vbe.eta,
        "vbe_n": vbe.n0,
        "rppd_unit_kohm": float(unit(temp)) / 1e3,
        "mirror_ratio": float(mirror_ratio(temp)),
        "line_pct_per_v": parameters.line_per_v * 100,
        "output_conductance_ns": parameters.output_conductance * 1e9,
        "opamp_offset_uv": float(offset(temp)) * 1e6,
        "opamp_gain_db": 20 * math.log10(abs(gain)),
        "noise_white_pa_rthz": noise["white"] * 1e12,
        "noise_corner_hz": noise["corner"],
        "noise_rppd_share_pct": noise["rppd_share"] * 100,
        "model_out_sigma_pct": spread["output_sigma_pct"],
        "model_out_to_out_sigma_pct": spread["output_to_output_sigma_pct"],
        "model_out_ua": float(model.output_current(parameters, temp, vdd)) * 1e6,
    }
    write_results(folder, parameters, device_checks, ratio_residual, offset_residual, mismatch_details, spread, noise,
                  transistors, predicted, errors, figures, temp, vdd)
    return figures


def write_results(folder, parameters, device_checks, ratio_residual, offset_residual, mismatch_details, spread, noise,
                  transistors, predicted, errors, figures, temp, vdd):
    folder = Path(folder)
    vbe = parameters.vbe
    record = {
        "source": "block runs at this corner (kit devices, trim, mirror and the core's op-amp); figures from the model",
        "corner": {"temp_c": temp, "vdd_v": vdd},
        "design": {"emitters": model.EMITTERS, "r1_units": model.R1_UNITS, "r2_units": model.R2_UNITS,
                   "trim_weights": list(model.TRIM_WEIGHTS), "code": CODE},
        "vbe": {"law": "VG0 (1 - T/T0) + VBE0 T/T0 - eta VT ln(T/T0) + (n0 + n_tc (T/T0 - 1)) VT ln(I/I0) + r_series I",
                "t0_c": model.REFERENCE_TEMP, "i0_a": model.REFERENCE_CURRENT, "vg0_v": vbe.vg0_v, "vbe0_v": vbe.vbe0_v,
                "eta": vbe.eta, "n0": vbe.n0, "n_tc": vbe.n_tc, "r_series_ohm": vbe.r_series_ohm,
                "worst_residual_mv": device_checks["vbe_residual_mv"]},
        "rppd_unit_ohm": {"polynomial_in_t_minus_27c": parameters.unit.coefficients,
                          "worst_residual_ohm": device_checks["unit_residual_ohm"]},
        "trim_sections_ohm": {
            name: {"unit": section.unit.coefficients, "switch_on": section.switch.coefficients,
                   "unit_ratio_to_rppd_unit": float(section.unit(temp) / parameters.unit(temp)),
                   "error_at_code_pct": device_checks["section_error_pct"][name]}
            for name, section in parameters.sections.items()
        },
        "mirror": {"ratio_out_to_leg_a": parameters.mirror_ratio.coefficients, "worst_residual": ratio_residual,
                   "leg_b_to_leg_a": parameters.leg_ratio.coefficients, "output_conductance_s": parameters.output_conductance,
                   "line_per_v": parameters.line_per_v},
        "opamp": {"offset_v": parameters.offset.coefficients, "worst_residual_v": offset_residual,
                  "gain_v_per_v": parameters.gain, "offset_per_supply_v_per_v": parameters.offset_per_v},
        "mismatch": {"sigmas": parameters.sigmas, "units": "relative, except vbe_q1, vbe_q2 and offset in volts",
                     "shares_pct": spread["shares_pct"], **mismatch_details},
        "noise": {"estimate": "small-signal .noise of the whole reference at the corner, output 1",
                  "white_a_per_rthz": noise["white"], "corner_hz": noise["corner"], "rppd_share": noise["rppd_share"],
                  "rppd_devices": noise["rppd_devices"], "rppd_unit_density_v_per_rthz_1mhz": noise["unit_density"]},
        "figures": figures,
    }
    (folder / "parameters.json").write_text(json.dumps(record, indent=2, default=float) + "\n")
    rows = ["# transistors_ua: mean of the eight outputs of the whole reference; model_ua: one output of the model; "
            "error_pct: worst of the eight outputs against the model",
            "temp_c,transistors_ua,model_ua,error_pct"]
    for t, measured, modelled, error in zip(TEMPS, transistors.mean(axis=1), predicted, errors):
        rows.append(f"{t:g},{measured * 1e6:.6f},{modelled * 1e6:.6f},{error:.4f}")
    (folder / "curves.csv").write_text("\n".join(rows) + "\n")
    rows = ["freq_hz,noise_a_rthz"] + [f"{f:.6g},{d:.6e}" for f, d in zip(noise["freq"], noise["density"])]
    (folder / "noise.csv").write_text("\n".join(rows) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wacbiasguard.model_bench", description=__doc__)
    parser.add_argument("--corner", help="tt, slow or fast (default: signoff's)")
    parser.add_argument("--out", default="build/model", help="by hand, results go to OUT/CORNER")
    arguments = parser.parse_args(argv)

    try:
        if "SIGNOFF_NETLIST" in os.environ and arguments.corner is None:
            folder = Path(os.environ["SIGNOFF_DIR"])
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            temp = float(os.environ["SIGNOFF_TEMP"])
            vdd = float(os.environ["SIGNOFF_VDD"])
        else:
            name = arguments.corner or "tt"
            settings = corner(name)
            folder = Path(arguments.out) / name
            header = model_lines(name)
            netlist = hand_netlist()
            temp = float(settings["temp"])
            vdd = float(settings["vdd"])
        figures = bench(folder, header, netlist, temp, vdd)
    except (SpiceError, model.ModelError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
