import numpy as np
import pytest
from scipy import optimize, special

from wacbiasguard.substrate import (
    Substrate,
    capacitance_matrix,
    conductance_matrix,
    contact_matrices,
    network,
    potential_coefficients,
    sg13g2,
    split_rectangle,
)
from wacbiasguard.substrate.green import EPSILON_SI, branches, rectangle_integral

UM = 1e-6


def mutual_impedance(substrate, distance):
    """Potential on a tiny panel per unit current into another one, distance away."""
    side = 1e-3 * distance
    panels = [(0, 0, side, side), (distance, 0, distance + side, side)]
    return substrate.rho1 * EPSILON_SI * potential_coefficients(panels, substrate)[0, 1]


def bessel_k0(x):
    t = np.linspace(0.0, 12.0, 24001)
    values = np.exp(-x * np.cosh(t))
    return (values.sum() - 0.5 * (values[0] + values[-1])) * (t[1] - t[0])


def plane_modes(rho1, h, rho2, bulk, distance):
    """Surface potential of a unit current over a grounded plane, as a sum of K0 modes.

    Each mode is cos(b z) in the top layer and a cos(b t) + c sin(b t) in the bulk
    (t = z + h), zero on the plane: sigma1 tan(b h) tan(b bulk) = sigma2.
    """
    sigma1, sigma2 = 1.0 / rho1, 1.0 / rho2

    def mode(b):
        return sigma1 * np.sin(b * h) * np.sin(b * bulk) - sigma2 * np.cos(b * h) * np.cos(b * bulk)

    grid = np.arange(1e-3, 40.0 / distance, np.pi / (40.0 * (h + bulk)))
    values = mode(grid)
    changes = np.flatnonzero(values[:-1] * values[1:] < 0)
    total = 0.0
    for low, high in zip(grid[changes], grid[changes + 1]):
        b = optimize.brentq(mode, low, high, xtol=1e-12, rtol=1e-14)
        a, c = np.cos(b * h), sigma1 / sigma2 * np.sin(b * h)
        top = h / 2 + np.sin(2 * b * h) / (4 * b)
        bottom = (
            a * a * (bulk / 2 + np.sin(2 * b * bulk) / (4 * b))
            + c * c * (bulk / 2 - np.sin(2 * b * bulk) / (4 * b))
            - a * c * np.sin(b * bulk) ** 2 / b
        )
        total += special.k0(b * distance) / (2 * np.pi * (sigma1 * top + sigma2 * bottom))
    return total


def test_rectangle_integral_matches_quadrature():
    # point inside and point outside the rectangle, at a depth and on the surface
    x, y = np.meshgrid(np.linspace(0.0005, 1.9995, 2000), np.linspace(0.0005, 0.9995, 1000))
    cell = (2.0 / 2000) * (1.0 / 1000)
    for px, py, z in ((0.3, 0.4, 0.5), (3.0, -1.0, 0.0), (1.0, 0.5, 2.0)):
        numeric = (cell / np.sqrt((x - px) ** 2 + (y - py) ** 2 + z * z)).sum()
        assert rectangle_integral(px, py, 0.0, 0.0, 2.0, 1.0, z) == pytest.approx(numeric, rel=2e-3)


def test_disc_on_half_space():
    # staircase of strips of the same area as a 10 um disc: R = rho / (4 a), and
    # C = rho eps G = 4 eps a, half of a free disc's 8 eps a
    rho, radius = 0.1, 10 * UM
    strips = 40
    panels, edges = [], np.linspace(-radius, radius, strips + 1)
    for low, high in zip(edges[:-1], edges[1:]):
        half = np.sqrt(radius**2 - (0.5 * (low + high)) ** 2)
        panels += split_rectangle(-half, low, half, high, 2 * UM)
    conductance, capacitance = contact_matrices(panels, [0] * len(panels), Substrate(rho, 1.0, 0.0))
    assert 1.0 / conductance[0, 0] == pytest.approx(rho / (4 * radius), rel=0.03)
    assert capacitance[0, 0] == pytest.approx(4 * EPSILON_SI * radius, rel=0.03)


def test_eta_zero_is_the_half_space():
    rho = 0.2
    substrate = Substrate.two_layer(rho, 3.75 * UM, rho)
    assert substrate.eta == 0.0
    for distance in (1 * UM, 10 * UM, 200 * UM):
        assert mutual_impedance(substrate, distance) == pytest.approx(rho / (2 * np.pi * distance), rel=1e-4)


@pytest.mark.parametrize("top, bottom", [(0.2, 0.5), (0.5, 0.2)])
def test_two_layer_near_and_far_fields(top, bottom):
    # near the source the top layer sets the potential, far away the bulk
    h = 3.75 * UM
    substrate = Substrate.two_layer(top, h, bottom)
    assert np.sign(substrate.eta) == np.sign(bottom - top)
    near = 0.002 * h
    far = 400 * h
    assert mutual_impedance(substrate, near) == pytest.approx(top / (2 * np.pi * near), rel=0.01)
    assert mutual_impedance(substrate, far) == pytest.approx(bottom / (2 * np.pi * far), rel=0.01)


def test_back_plane_against_mode_series():
    # a grounded bottom: phi = rho / (pi h) sum K0((2m + 1) pi r / (2 h))
    rho, h = 0.1, 100 * UM
    substrate = Substrate.back_plane(rho, h)
    for distance in (0.5 * h, 1.0 * h, 2.0 * h):
        modes = sum(bessel_k0((2 * m + 1) * np.pi * distance / (2 * h)) for m in range(40))
        assert mutual_impedance(substrate, distance) == pytest.approx(rho / (np.pi * h) * modes, rel=0.005)


def test_uniform_plane_is_the_back_plane_series():
    # one resistivity in both layers, the plane 100 um down: the eta = -1 series
    rho = 0.1
    series = Substrate.back_plane(rho, 100 * UM)
    for top in (3.75 * UM, 60 * UM):
        spectral = Substrate.two_layer(rho, top, rho, bulk=100 * UM - top)
        for distance in (2 * UM, 50 * UM, 100 * UM, 300 * UM):
            assert mutual_impedance(spectral, distance) == pytest.approx(mutual_impedance(series, distance), rel=1e-5)


@pytest.mark.parametrize("top, bottom", [(0.2, 0.5), (0.5, 0.2)])
def test_two_layers_on_a_plane_against_mode_series(top, bottom):
    h, bulk = 3.75 * UM, 750 * UM
    substrate = Substrate.two_layer(top, h, bottom, bulk=bulk)
    for distance in (50 * UM, 200 * UM, 1000 * UM):
        expected = plane_modes(top, h, bottom, bulk, distance)
        assert mutual_impedance(substrate, distance) == pytest.approx(expected, rel=1e-4)
    # the plane pulls the far field well under the two-layer one
    open_bulk = Substrate.two_layer(top, h, bottom)
    assert mutual_impedance(substrate, 1000 * UM) < 0.5 * mutual_impedance(open_bulk, 1000 * UM)


def two_contacts(substrate, spacing=200 * UM, side=20 * UM):
    panels, groups = [], []
    for index, left in enumerate((0.0, spacing)):
        pieces = split_rectangle(left, 0, left + side, side, side / 10)
        panels += pieces
        groups += [index] * len(pieces)
    return network(conductance_matrix(panels, groups, substrate))


def test_deep_plane_returns_the_two_layers():
    # a plane 500 times the spacing down is within 0.5% of no plane
    open_pair, open_far = two_contacts(sg13g2())
    deep_pair, deep_far = two_contacts(sg13g2(bulk=100e-3))
    assert deep_pair[0, 1] == pytest.approx(open_pair[0, 1], rel=0.005)
    assert deep_far == pytest.approx(open_far, rel=0.005)
    assert deep_pair[0, 1] > open_pair[0, 1]


def test_wafer_plane_against_converged_figures():
    # 20 um contacts: the plane 753.75 um down raises a 200 um pair's resistance
    # about 20% and a 2000 um pair's about 19 times, and moves the path to the
    # bottom under 2%
    for spacing, rise in ((200 * UM, 1.20), (2000 * UM, 19.0)):
        open_pair, open_far = two_contacts(sg13g2(), spacing=spacing)
        wafer_pair, wafer_far = two_contacts(sg13g2(bulk=750 * UM), spacing=spacing)
        assert wafer_pair[0, 1] / open_pair[0, 1] == pytest.approx(rise, rel=0.03)
        assert wafer_far == pytest.approx(open_far, rel=0.02)
        assert np.all(wafer_far < open_far)


def test_plane_needs_depth_and_room():
    for bulk in (0.0, -1 * UM, float("nan"), float("inf")):
        with pytest.raises(ValueError, match="bulk thickness"):
            Substrate.two_layer(0.2, 3.75 * UM, 0.5, bulk=bulk)
    with pytest.raises(ValueError, match="too shallow"):
        potential_coefficients([(0, 0, 10 * UM, 10 * UM)], Substrate.two_layer(0.2, 3.75 * UM, 0.5, bulk=20 * UM))


def contacts_in_a_row():
    panels, groups = [], []
    for index, (left, side) in enumerate(((0, 20), (40, 10), (150, 30))):
        pieces = split_rectangle(left * UM, 0, (left + side) * UM, side * UM, 2 * UM)
        panels += pieces
        groups += [index] * len(pieces)
    return panels, groups


UNIFORM = {
    "half_space": Substrate(0.5, 3.75 * UM, 0.0),
    "plane_under_bulk": Substrate(0.5, 3.75 * UM, 0.0, bulk=150 * UM),
    "plane_under_layer": Substrate.back_plane(0.5, 150 * UM),
}


@pytest.mark.parametrize("label", sorted(UNIFORM))
def test_uniform_silicon_has_rc_of_rho_eps(label):
    # in one resistivity every branch has the same time constant, plane or not
    rho = 0.5
    panels, groups = contacts_in_a_row()
    conductance, capacitance = contact_matrices(panels, groups, UNIFORM[label])
    resistance, resistance_far = network(conductance)
    coupling, coupling_far = branches(capacitance)
    upper = np.triu_indices(3, 1)
    assert resistance[upper] * coupling[upper] == pytest.approx(rho * EPSILON_SI, rel=1e-5)
    assert resistance_far * coupling_far == pytest.approx(rho * EPSILON_SI, rel=1e-5)
    assert rho * EPSILON_SI == pytest.approx(1 / (2 * np.pi * 3.07e9), rel=0.01)


@pytest.mark.parametrize("bulk", [None, 750 * UM])
def test_shared_solve_matches_separate_ones(bulk):
    panels, groups = contacts_in_a_row()
    substrate = sg13g2(bulk)
    conductance, capacitance = contact_matrices(panels, groups, substrate)
    assert conductance == pytest.approx(conductance_matrix(panels, groups, substrate), rel=1e-9)
    assert capacitance == pytest.approx(capacitance_matrix(panels, groups, substrate), rel=1e-9)
    # the layers change the resistors, not the capacitors: to far, the bulk shows
    _, resistance_far = network(conductance)
    _, coupling_far = branches(capacitance)
    assert np.all(resistance_far * coupling_far > 1.5 * 0.2 * EPSILON_SI)
    assert np.all(resistance_far * coupling_far < 0.5 * EPSILON_SI)
    uniform = capacitance_matrix(panels, groups, Substrate(0.2, 3.75 * UM, 0.0, bulk=bulk))
    assert capacitance == pytest.approx(uniform, rel=1e-9)


def test_network_resistors_from_conductances():
    conductance = np.array([[3.0, -1.0, -0.5], [-1.0, 2.0, -0.25], [-0.5, -0.25, 1.0]])
    pair, to_far = network(conductance)
    assert pair[0, 1] == pytest.approx(1.0) and pair[1, 0] == pytest.approx(1.0)
    assert pair[0, 2] == pytest.approx(2.0) and pair[1, 2] == pytest.approx(4.0)
    assert to_far == pytest.approx([1 / 1.5, 1 / 0.75, 1 / 0.25])
    assert np.isinf(pair[0, 0])
    # capacitors are the branch values themselves; a positive coupling term is no branch
    coupling, to_far = branches(conductance)
    assert coupling[0, 1] == 1.0 and coupling[0, 2] == 0.5 and coupling[1, 2] == 0.25 and coupling[0, 0] == 0.0
    assert to_far == pytest.approx([1.5, 0.75, 0.25])
    coupling, _ = branches(np.array([[1.0, 0.1], [0.1, 1.0]]))
    assert coupling[0, 1] == 0.0


def test_substrate_rejects_bad_values():
    with pytest.raises(ValueError):
        Substrate(-0.1, 1 * UM, 0.0)
    with pytest.raises(ValueError):
        Substrate(0.1, 1 * UM, 1.5)
    with pytest.raises(ValueError):
        Substrate(0.1, 1 * UM, 1.0)


def test_narrow_side_gets_several_panels():
    strip = split_rectangle(0, 0, 4 * UM, 100 * UM, 2 * UM, across=6)
    assert len(strip) == 6 * 50
    assert len(split_rectangle(0, 0, 4 * UM, 100 * UM, 2 * UM)) == 8 * 50
    turned = split_rectangle(0, 0, 100 * UM, 4 * UM, 2 * UM, across=6)
    assert len(turned) == len(strip)
    assert len(split_rectangle(0, 0, 20 * UM, 20 * UM, 2 * UM)) == 10 * 10
    assert len(split_rectangle(0, 0, 20 * UM, 20 * UM, 2 * UM, across=16)) == 16 * 10

    # cosine spacing: the panels at the edges are the narrowest
    widths = sorted({round(x1 - x0, 12) for x0, _, x1, _ in strip})
    edge = [x1 - x0 for x0, _, x1, _ in strip if x0 == 0][0]
    assert edge == pytest.approx(widths[0]) and edge < 0.5 * widths[-1]
    assert sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in strip) == pytest.approx(400 * UM * UM)
