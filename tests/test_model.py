import math

import numpy as np
import pytest

from wacbiasguard import model
from wacbiasguard.model import ModelError, Parameters, Poly, Section, Vbe

VT27 = model.BOLTZMANN * (27 + model.KELVIN) / model.CHARGE
IDEAL = Vbe(vg0_v=1.2, vbe0_v=0.7, eta=3.0, n0=1.0)


def parameters(**changes):
    """A generator of exact design ratios: ideal npn, 5 kOhm units, no trim section."""
    none = Section(Poly([0.0]), Poly([0.0]))
    settings = dict(vbe=IDEAL, unit=Poly([5000.0]), sections={"r1": none, "r2a": none, "r2b": none},
                    mirror_ratio=Poly([2.0]), leg_ratio=Poly([1.0]), offset=Poly([0.0]), vdd=3.3)
    settings.update(changes)
    return Parameters(**settings)


def test_vbe_law_gives_vt_ln8_between_currents_eight_apart():
    difference = IDEAL(8e-6, 27.0) - IDEAL(1e-6, 27.0)
    assert difference == pytest.approx(VT27 * math.log(8), rel=1e-12)
    assert VT27 * math.log(8) == pytest.approx(53.75e-3, abs=0.05e-3)
    assert IDEAL(1e-6, 27.0) == pytest.approx(0.7, abs=1e-12)


def test_vbe_falls_with_temperature_and_refuses_zero_current():
    assert IDEAL(1e-6, 125.0) < IDEAL(1e-6, 27.0) < IDEAL(1e-6, -40.0)
    with pytest.raises(ModelError):
        IDEAL(0.0, 27.0)


def test_ptat_term_doubles_when_ln8_becomes_ln64():
    eight = model.ptat_current(IDEAL, 27.0, 2e-6, 2e-6, 25e3)
    sixty_four = model.ptat_current(IDEAL, 27.0, 2e-6, 2e-6, 25e3, emitters=64)
    assert eight == pytest.approx(VT27 * math.log(8) / 25e3, rel=1e-12)
    assert sixty_four / eight == pytest.approx(2.0, rel=1e-12)


def test_offset_adds_to_delta_vbe_with_its_sign():
    base = model.ptat_current(IDEAL, 27.0, 2e-6, 2e-6, 25e3)
    up = model.ptat_current(IDEAL, 27.0, 2e-6, 2e-6, 25e3, offset=1e-3)
    down = model.ptat_current(IDEAL, 27.0, 2e-6, 2e-6, 25e3, offset=-1e-3)
    assert up - base == pytest.approx(1e-3 / 25e3, rel=1e-9)
    assert down - base == pytest.approx(-1e-3 / 25e3, rel=1e-9)


def test_ctat_term_is_vbe_over_r2():
    assert model.ctat_current(IDEAL, 27.0, 1e-6, 200e3) == pytest.approx(0.7 / 200e3, rel=1e-12)


def test_leg_of_exact_ratios_is_vt_ln8_over_r1_plus_vbe_over_r2():
    leg = model.solve_leg(parameters(), 27.0)
    r1, r2 = 5 * 5000.0, 38 * 5000.0
    assert leg["q1"] == pytest.approx(leg["q2"], rel=1e-9)
    assert leg["leg_a"] == pytest.approx(VT27 * math.log(8) / r1 + IDEAL(leg["q1"], 27.0) / r2, rel=1e-9)
    assert model.output_current(parameters(), 27.0) == pytest.approx(2 * leg["leg_a"], rel=1e-12)


def satisfies_the_loop(leg, emitters=model.EMITTERS):
    r1, r2 = 5 * 5000.0, 38 * 5000.0
    assert leg["va"] == pytest.approx(IDEAL(leg["q1"], 27.0), rel=1e-12)
    assert leg["leg_a"] == pytest.approx(leg["q1"] + leg["va"] / r2, rel=1e-12)
    assert leg["q2"] == pytest.approx(leg["leg_a"] - leg["vb"] / r2, rel=1e-12)
    ptat = model.ptat_current(IDEAL, 27.0, leg["q1"], leg["q2"], r1, leg["offset"], emitters)
    assert leg["q2"] == pytest.approx(ptat, rel=1e-9)


def test_fewer_emitters_lower_the_current():
    full = model.output_current(parameters(), 27.0)
    seven = model.output_current(parameters(), 27.0, emitters=7)
    satisfies_the_loop(model.solve_leg(parameters(), 27.0, emitters=7), emitters=7)
    ptat = VT27 * math.log(8) / 25e3
    assert (full - seven) / 2 == pytest.approx(ptat * (1 - math.log(7) / math.log(8)), rel=0.25)


def test_positive_offset_raises_the_current_by_about_offset_over_r1():
    base = model.solve_leg(parameters(), 27.0)["leg_a"]
    shifted = model.solve_leg(parameters(offset=Poly([1e-3])), 27.0)
    satisfies_the_loop(shifted)
    assert shifted["vb"] - shifted["va"] == pytest.approx(1e-3, rel=1e-12)
    assert shifted["leg_a"] - base == pytest.approx(1e-3 / 25e3, rel=0.3)
    assert model.solve_leg(parameters(offset=Poly([-1e-3])), 27.0)["leg_a"] < base


def test_line_and_output_terms():
    lined = parameters(line_per_v=0.01, output_conductance=1e-9)
    nominal = model.output_current(lined, 27.0)
    assert model.output_current(lined, 27.0, vdd=3.8) == pytest.approx(nominal * 1.005, rel=1e-9)
    assert model.output_current(lined, 27.0, output_shift_v=0.1) == pytest.approx(nominal - 1e-10, rel=1e-9)


def test_trim_section_counts_open_weights_and_closed_switches():
    section = Section(Poly([100.0]), Poly([3.0]))
    assert section.resistance(0, 27.0) == pytest.approx(3100.0)
    assert section.resistance(18, 27.0) == pytest.approx(13 * 100.0 + 2 * 3.0)
    assert section.resistance(31, 27.0) == pytest.approx(15.0)
    assert section.resistance(1, 27.0) == pytest.approx(3003.0)
    for code in (32, -1, 18.5):
        with pytest.raises(ModelError):
            section.resistance(code, 27.0)


def test_vbe_fit_recovers_a_known_law():
    law = Vbe(vg0_v=1.05, vbe0_v=0.68, eta=3.7, n0=1.02, n_tc=0.05, r_series_ohm=40.0)
    currents = np.tile(np.linspace(0.05e-6, 5e-6, 20), 8)
    temps = np.repeat(np.linspace(-40, 125, 8), 20)
    fitted, residual = Vbe.fit(currents, temps, law(currents, temps))
    assert residual < 1e-12
    for name in ("vg0_v", "vbe0_v", "eta", "n0", "n_tc", "r_series_ohm"):
        assert getattr(fitted, name) == pytest.approx(getattr(law, name), rel=1e-6)


def test_vbe_fit_refuses_garbled_or_thin_sweeps():
    currents = np.tile(np.linspace(0.05e-6, 5e-6, 20), 8)
    temps = np.repeat(np.linspace(-40, 125, 8), 20)
    values = IDEAL(currents, temps)
    values[5] = np.nan
    with pytest.raises(ModelError):
        Vbe.fit(currents, temps, values)
    with pytest.raises(ModelError):
        Vbe.fit(currents[:5], temps[:5], IDEAL(currents[:5], temps[:5]))
    with pytest.raises(ModelError, match="span"):
        Vbe.fit(currents, np.full_like(temps, 27.0), IDEAL(currents, 27.0))


def test_polynomial_fit_about_27c():
    temps = np.linspace(-40, 125, 12)
    fitted, residual = Poly.fit(temps, 5000 * (1 + 2e-4 * (temps - 27)), 2)
    assert fitted(27.0) == pytest.approx(5000.0)
    assert fitted.coefficients[1] == pytest.approx(1.0)
    assert residual < 1e-9
    with pytest.raises(ModelError):
        Poly.fit(temps[:2], [1.0, 2.0], 2)


def test_agreement_picks_the_worst_point_and_output_in_both_orders():
    transistors = np.array([[10.0, 10.1], [9.0, 10.0]])
    model_values = np.array([10.0, 10.0])
    assert model.agreement_pct(model_values, transistors) == pytest.approx(100 / 9, rel=1e-12)
    assert model.agreement_pct(model_values[::-1], transistors[::-1]) == pytest.approx(100 / 9, rel=1e-12)
    assert model.agreement_pct(model_values, transistors[:, ::-1]) == pytest.approx(100 / 9, rel=1e-12)
    assert model.agreement_pct([10.0, 11.0], [[10.0], [10.0]]) == pytest.approx(10.0)
    assert model.agreement_pct([11.0, 10.0], [[10.0], [10.0]]) == pytest.approx(10.0)


@pytest.mark.parametrize(
    "model_values, transistors",
    [([10.0, np.nan], [[10.0], [10.0]]), ([10.0], [[10.0], [10.0]]), ([10.0, 10.0], [[10.0], [0.0]]), ([], [])],
)
def test_agreement_refuses_garbled_input(model_values, transistors):
    with pytest.raises(ModelError):
        model.agreement_pct(model_values, transistors)


def spectrum(white, corner, pole=1e7):
    freq = np.logspace(0, 7, 71)
    return freq, white * np.sqrt(1 + corner / freq) / np.sqrt(1 + (freq / pole) ** 2)


def test_white_level_and_corner_of_a_known_spectrum():
    white, corner = model.white_and_corner(*spectrum(4e-12, 2e3))
    assert white == pytest.approx(4e-12, rel=0.03)
    assert corner == pytest.approx(2e3, rel=0.05)
    white, corner = model.white_and_corner(*spectrum(8e-12, 500.0))
    assert white == pytest.approx(8e-12, rel=0.03)
    assert corner == pytest.approx(500.0, rel=0.05)


def test_noise_fit_refuses_garbled_or_shapeless_spectra():
    freq, density = spectrum(4e-12, 2e3)
    with pytest.raises(ModelError):
        model.white_and_corner(freq, np.where(freq > 1e3, np.nan, density))
    with pytest.raises(ModelError):
        model.white_and_corner(freq[::-1], density)
    with pytest.raises(ModelError, match="no white region"):
        model.white_and_corner(freq, 1e-9 / np.sqrt(freq))
    with pytest.raises(ModelError):
        model.white_and_corner(freq[:5], density[:5])


def test_mismatch_of_the_output_alone_gives_root_two_between_outputs():
    sigmas = {name: 0.0 for name in model.DEVIATIONS}
    sigmas["output"] = 0.003
    spread = model.mismatch(parameters(sigmas=sigmas), 27.0)
    assert spread["output_sigma_pct"] == pytest.approx(0.3, rel=1e-6)
    assert spread["output_to_output_sigma_pct"] == pytest.approx(0.3 * math.sqrt(2), rel=1e-6)


def test_mismatch_of_q1_moves_every_output_but_not_their_difference():
    sigmas = {name: 0.0 for name in model.DEVIATIONS}
    sigmas["vbe_q1"] = 1e-3
    spread = model.mismatch(parameters(sigmas=sigmas), 27.0)
    assert spread["output_sigma_pct"] > 0.5
    assert spread["output_to_output_sigma_pct"] == 0.0
    with pytest.raises(ModelError, match="no sigma"):
        model.mismatch(parameters(sigmas={"output": 0.003}), 27.0)


def test_string_sigma_averages_over_units():
    assert model.string_sigma(0.01, 38) == pytest.approx(0.01 / math.sqrt(38))
    assert model.string_sigma(0.01, 5, 0.02, 0.5) == pytest.approx(math.hypot(0.005 / math.sqrt(5), 0.01))
