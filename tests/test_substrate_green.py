import numpy as np
import pytest

from wacbiasguard.substrate import Substrate, conductance_matrix, network, potential_coefficients, split_rectangle
from wacbiasguard.substrate.green import EPSILON_SI, rectangle_integral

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


def test_rectangle_integral_matches_quadrature():
    # point inside and point outside the rectangle, at a depth and on the surface
    x, y = np.meshgrid(np.linspace(0.0005, 1.9995, 2000), np.linspace(0.0005, 0.9995, 1000))
    cell = (2.0 / 2000) * (1.0 / 1000)
    for px, py, z in ((0.3, 0.4, 0.5), (3.0, -1.0, 0.0), (1.0, 0.5, 2.0)):
        numeric = (cell / np.sqrt((x - px) ** 2 + (y - py) ** 2 + z * z)).sum()
        assert rectangle_integral(px, py, 0.0, 0.0, 2.0, 1.0, z) == pytest.approx(numeric, rel=2e-3)


def test_disc_on_half_space():
    # staircase of strips of the same area as a 10 um disc: R = rho / (4 a)
    rho, radius = 0.1, 10 * UM
    strips = 40
    panels, edges = [], np.linspace(-radius, radius, strips + 1)
    for low, high in zip(edges[:-1], edges[1:]):
        half = np.sqrt(radius**2 - (0.5 * (low + high)) ** 2)
        panels += split_rectangle(-half, low, half, high, 2 * UM)
    conductance = conductance_matrix(panels, [0] * len(panels), Substrate(rho, 1.0, 0.0))
    assert 1.0 / conductance[0, 0] == pytest.approx(rho / (4 * radius), rel=0.03)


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


def test_network_resistors_from_conductances():
    conductance = np.array([[3.0, -1.0, -0.5], [-1.0, 2.0, -0.25], [-0.5, -0.25, 1.0]])
    pair, to_far = network(conductance)
    assert pair[0, 1] == pytest.approx(1.0) and pair[1, 0] == pytest.approx(1.0)
    assert pair[0, 2] == pytest.approx(2.0) and pair[1, 2] == pytest.approx(4.0)
    assert to_far == pytest.approx([1 / 1.5, 1 / 0.75, 1 / 0.25])
    assert np.isinf(pair[0, 0])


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
