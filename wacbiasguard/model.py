"""Error model of the reference: output current against temperature, supply, trim code and mismatch.

The generator is solved from its own equations. Each leg carries the Q1 current
plus VBE/R2, and the Q2 array sees the same node voltage shifted by the op-amp's
offset, so (VBE(Q1) - VBE(Q2) + offset)/R1 is the PTAT share. Every device law
comes from block runs at the corner (wacbiasguard.model_bench), and the design's
own counts stay constants here.
"""

import math
from dataclasses import asdict, dataclass, field

import numpy as np
from scipy import linalg, optimize

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# design constants
EMITTERS = 8
R1_UNITS = 5
R2_UNITS = 38
TRIM_WEIGHTS = (1, 2, 4, 8, 16)
TRIM_UNITS = sum(TRIM_WEIGHTS)
NOMINAL_CODE = 18

# fit origin
REFERENCE_TEMP = 27.0
REFERENCE_CURRENT = 1e-6


class ModelError(Exception):
    """Parameters or results that the model cannot use."""


def thermal_voltage(temp_c):
    return BOLTZMANN * (np.asarray(temp_c, dtype=float) + KELVIN) / CHARGE


def finite(name, *arrays):
    for array in arrays:
        array = np.asarray(array, dtype=float)
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise ModelError(f"{name}: empty or non-finite values")


# device laws


@dataclass
class Vbe:
    """VBE of one diode-connected npn13G2 against its terminal current and temperature.

    VBE = VG0 (1 - T/T0) + VBE0 T/T0 - eta VT ln(T/T0) + n(T) VT ln(I/I0) + r_series I,
    with n(T) = n0 + n_tc (T/T0 - 1).
    """

    vg0_v: float
    vbe0_v: float
    eta: float
    n0: float
    n_tc: float = 0.0
    r_series_ohm: float = 0.0

    def __call__(self, current, temp_c):
        current = np.asarray(current, dtype=float)
        if np.any(current <= 0):
            raise ModelError("VBE asked at a current of zero or below")
        ratio = (np.asarray(temp_c, dtype=float) + KELVIN) / (REFERENCE_TEMP + KELVIN)
        vt = thermal_voltage(temp_c)
        slope = self.n0 + self.n_tc * (ratio - 1.0)
        return (
            self.vg0_v * (1.0 - ratio)
            + self.vbe0_v * ratio
            - self.eta * vt * np.log(ratio)
            + slope * vt * np.log(current / REFERENCE_CURRENT)
            + self.r_series_ohm * current
        )

    @staticmethod
    def columns(currents, temps):
        ratio = (temps + KELVIN) / (REFERENCE_TEMP + KELVIN)
        vt = thermal_voltage(temps)
        log_current = vt * np.log(currents / REFERENCE_CURRENT)
        return np.column_stack([1.0 - ratio, ratio, -vt * np.log(ratio), log_current, log_current * (ratio - 1.0), currents])

    @classmethod
    def fit(cls, currents, temps, values):
        """Least-squares fit; returns the law and its worst residual in volts."""
        currents, temps, values = (np.asarray(a, dtype=float).ravel() for a in (currents, temps, values))
        finite("VBE sweep", currents, temps, values)
        if not (currents.size == temps.size == values.size) or currents.size < 12:
            raise ModelError("VBE sweep: too few or unequal points")
        if np.any(currents <= 0):
            raise ModelError("VBE sweep: a current of zero or below")
        design = cls.columns(currents, temps)
        solution, _, rank, _ = linalg.lstsq(design, values)
        if rank < design.shape[1]:
            raise ModelError("VBE sweep does not span current and temperature")
        law = cls(*solution)
        return law, float(np.max(np.abs(design @ solution - values)))


@dataclass
class Poly:
    """A polynomial in (T - 27 C), lowest order first."""

    coefficients: list

    def __call__(self, temp_c):
        return np.polynomial.polynomial.polyval(np.asarray(temp_c, dtype=float) - REFERENCE_TEMP, self.coefficients)

    @classmethod
    def fit(cls, temps, values, degree):
        temps, values = (np.asarray(a, dtype=float).ravel() for a in (temps, values))
        finite("temperature fit", temps, values)
        if temps.size != values.size or temps.size <= degree:
            raise ModelError("temperature fit: too few or unequal points")
        coefficients = np.polynomial.polynomial.polyfit(temps - REFERENCE_TEMP, values, degree)
        law = cls([float(c) for c in coefficients])
        return law, float(np.max(np.abs(law(temps) - values)))


def bits(code):
    if not 0 <= int(code) <= TRIM_UNITS or int(code) != code:
        raise ModelError(f"trim code {code!r} is outside 0 to {TRIM_UNITS}")
    return [(int(code) >> k) & 1 for k in range(len(TRIM_WEIGHTS))]


@dataclass
class Section:
    """One trim section: its unit and the on-resistance of one closed switch.

    A bit at avdd shorts its segment, so the open weights add and each closed
    switch adds its own resistance.
    """

    unit: Poly
    switch: Poly

    def resistance(self, code, temp_c):
        flags = bits(code)
        units = sum(weight for weight, flag in zip(TRIM_WEIGHTS, flags) if not flag)
        return units * self.unit(temp_c) + sum(flags) * self.switch(temp_c)


@dataclass
class Parameters:
    vbe: Vbe
    unit: Poly
    sections: dict
    mirror_ratio: Poly
    leg_ratio: Poly
    offset: Poly
    vdd: float
    gain: float = math.inf
    output_conductance: float = 0.0
    line_per_v: float = 0.0
    offset_per_v: float = 0.0
    sigmas: dict = field(default_factory=dict)

    def resistors(self, code, temp_c):
        unit = self.unit(temp_c)
        return {
            "r1": R1_UNITS * unit + self.sections["r1"].resistance(code, temp_c),
            "r2a": R2_UNITS * unit + self.sections["r2a"].resistance(code, temp_c),
            "r2b": R2_UNITS * unit + self.sections["r2b"].resistance(code, temp_c),
        }

    def as_dict(self):
        return asdict(self)


# generator equations


def ptat_current(vbe, temp_c, q1_current, q2_current, r1, offset=0.0, emitters=EMITTERS):
    """Current through R1: the VBE difference of Q1 and one Q2 emitter, plus the offset."""
    return (vbe(q1_current, temp_c) - vbe(q2_current / emitters, temp_c) + offset) / r1


def ctat_current(vbe, temp_c, q1_current, r2):
    return vbe(q1_current, temp_c) / r2


DEVIATIONS = ("r1", "r2a", "r2b", "vbe_q1", "vbe_q2", "offset", "leg_a", "leg_b", "output")


def solve_leg(parameters, temp_c, vdd=None, code=NOMINAL_CODE, deviation=None, emitters=EMITTERS):
    """Leg currents and node voltages at one point.

    deviation shifts one or more contributors: relative for r1, r2a, r2b, leg_a,
    leg_b and output, in volts for vbe_q1, vbe_q2 (the whole array) and offset.
    """
    deviation = dict(deviation or {})
    unknown = set(deviation) - set(DEVIATIONS)
    if unknown:
        raise ModelError(f"unknown contributors {sorted(unknown)}")
    vdd = parameters.vdd if vdd is None else vdd
    resistors = parameters.resistors(code, temp_c)
    r1 = resistors["r1"] * (1 + deviation.get("r1", 0.0))
    r2a = resistors["r2a"] * (1 + deviation.get("r2a", 0.0))
    r2b = resistors["r2b"] * (1 + deviation.get("r2b", 0.0))
    offset = float(parameters.offset(temp_c)) + parameters.offset_per_v * (vdd - parameters.vdd) + deviation.get("offset", 0.0)
    legs = float(parameters.leg_ratio(temp_c)) * (1 + deviation.get("leg_b", 0.0)) / (1 + deviation.get("leg_a", 0.0))
    shift_q1 = deviation.get("vbe_q1", 0.0)
    shift_q2 = deviation.get("vbe_q2", 0.0)

    def state(q1_current):
        va = float(parameters.vbe(q1_current, temp_c)) + shift_q1
        leg_a = q1_current + va / r2a
        vb = va + offset
        q2_current = legs * leg_a - vb / r2b
        return va, leg_a, vb, q2_current

    def residual(q1_current):
        va, _, vb, q2_current = state(q1_current)
        if q2_current <= 0:
            return 1.0
        return vb - q2_current * r1 - (float(parameters.vbe(q2_current / emitters, temp_c)) + shift_q2)

    # The working point is the highest crossing. A negative offset adds a second
    # one at a few nanoamperes, the near-zero state that the start-up leaves.
    grid = np.logspace(-10, -3, 141)
    values = [residual(current) for current in grid]
    crossings = [k for k in range(len(grid) - 1) if values[k] > 0 >= values[k + 1]]
    if not crossings:
        raise ModelError(f"no working point at {temp_c} C, code {code}")
    k = crossings[-1]
    q1_current = optimize.brentq(residual, grid[k], grid[k + 1], xtol=1e-18, rtol=1e-13, maxiter=200)
    va, leg_a, vb, q2_current = state(q1_current)
    return {"leg_a": leg_a, "leg_b": legs * leg_a, "q1": q1_current, "q2": q2_current, "va": va, "vb": vb,
            "r1": r1, "r2a": r2a, "r2b": r2b, "offset": offset}


def output_current(parameters, temp_c, vdd=None, code=NOMINAL_CODE, deviation=None, output_shift_v=0.0, emitters=EMITTERS):
    """One output's current: the mirror's ratio on leg A, with its line and output terms."""
    vdd = parameters.vdd if vdd is None else vdd
    deviation = deviation or {}
    leg = solve_leg(parameters, temp_c, vdd, code, deviation, emitters)
    ratio = float(parameters.mirror_ratio(temp_c)) * (1 + parameters.line_per_v * (vdd - parameters.vdd))
    ratio *= (1 + deviation.get("output", 0.0)) / (1 + deviation.get("leg_a", 0.0))
    return ratio * leg["leg_a"] - parameters.output_conductance * output_shift_v


def output_curve(parameters, temps, vdd=None, code=NOMINAL_CODE):
    return np.array([output_current(parameters, t, vdd, code) for t in temps])


# mismatch

STEP = {"r1": 1e-4, "r2a": 1e-4, "r2b": 1e-4, "vbe_q1": 1e-5, "vbe_q2": 1e-5, "offset": 1e-5,
        "leg_a": 1e-4, "leg_b": 1e-4, "output": 1e-4}


def sensitivities(parameters, temp_c, vdd=None, code=NOMINAL_CODE):
    """Relative change of one output for a unit change of each contributor (central differences)."""
    nominal = output_current(parameters, temp_c, vdd, code)
    result = {}
    for name, step in STEP.items():
        high = output_current(parameters, temp_c, vdd, code, {name: step})
        low = output_current(parameters, temp_c, vdd, code, {name: -step})
        result[name] = (high - low) / (2 * step) / nominal
    return result


def mismatch(parameters, temp_c, vdd=None, code=NOMINAL_CODE):
    """Output sigma and output-to-output sigma, in percent, from the contributors' sigmas.

    Only the output's own PMOS differs between two outputs; the rest moves all eight.
    """
    sigmas = parameters.sigmas
    missing = [name for name in DEVIATIONS if name not in sigmas]
    if missing:
        raise ModelError(f"no sigma for {', '.join(missing)}")
    slopes = sensitivities(parameters, temp_c, vdd, code)
    shares = {name: abs(slopes[name]) * sigmas[name] * 100 for name in DEVIATIONS}
    output = math.sqrt(sum(share**2 for share in shares.values()))
    between = math.sqrt(2) * shares["output"]
    return {"output_sigma_pct": output, "output_to_output_sigma_pct": between, "shares_pct": shares}


def string_sigma(unit_sigma, units, section_sigma=0.0, section_share=0.0):
    """Relative sigma of a string of equal units in series with a trim section.

    unit_sigma and section_sigma are relative; section_share is the section's
    part of the total resistance.
    """
    fixed = (1 - section_share) * unit_sigma / math.sqrt(units)
    return math.hypot(fixed, section_share * section_sigma)


# agreement and noise


def agreement_pct(model, transistors):
    """Worst |model - transistors| / transistors over every point and output, in percent.

    model holds one current a point, or one a point and output; transistors one a
    point and output.
    """
    transistors = np.asarray(transistors, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistors.ndim == 1:
        transistors = transistors[:, None]
    if model.ndim == 1:
        model = model[:, None]
    finite("agreement", model, transistors)
    if model.shape[0] != transistors.shape[0] or model.shape[1] not in (1, transistors.shape[1]):
        raise ModelError(f"agreement: model {model.shape} against transistors {transistors.shape}")
    if np.any(transistors <= 0):
        raise ModelError("agreement: a transistor current of zero or below")
    return float(np.max(np.abs(model - transistors) / transistors) * 100)


def white_and_corner(freq, density):
    """White level and 1/f corner of a noise density.

    The white level is the density at the flattest point of the spectrum, below
    the roll-off of the loop and the line capacitance. The corner is where the
    flicker part has risen to the white level, so the density is sqrt(2) times it.
    """
    freq, density = (np.asarray(a, dtype=float).ravel() for a in (freq, density))
    finite("noise", freq, density)
    if freq.size != density.size or freq.size < 8:
        raise ModelError("noise: too few points")
    if np.any(freq <= 0) or np.any(density <= 0) or np.any(np.diff(freq) <= 0):
        raise ModelError("noise: frequencies or densities not positive and rising")
    slope = np.gradient(np.log(density), np.log(freq))
    flattest = int(np.argmin(np.abs(slope[1:-1]))) + 1
    if abs(slope[flattest]) > 0.1:
        raise ModelError(f"noise: no white region (flattest slope {slope[flattest]:.2f})")
    white = density[flattest]
    above = np.nonzero(density[:flattest] >= math.sqrt(2) * white)[0]
    if above.size == 0:
        raise ModelError("noise: no flicker region below the white level's frequency")
    k = above[-1]
    if k + 1 > flattest:
        raise ModelError("noise: the corner lies at the white level's frequency")
    level = np.log(math.sqrt(2) * white)
    fraction = (np.log(density[k]) - level) / (np.log(density[k]) - np.log(density[k + 1]))
    corner = math.exp(np.log(freq[k]) + fraction * (np.log(freq[k + 1]) - np.log(freq[k])))
    return float(white), float(corner)
