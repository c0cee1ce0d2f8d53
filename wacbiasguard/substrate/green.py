"""Method-of-images Green's function of a layered substrate and its contact network."""

from dataclasses import dataclass

import numpy as np

EPSILON_SI = 11.7 * 8.8541878128e-12  # F/m


@dataclass(frozen=True)
class Substrate:
    """A top layer of resistivity rho1 and thickness h over a bulk of rho2.

    eta = (sigma1 - sigma2) / (sigma1 + sigma2) is the image ratio, and a
    grounded back plane right under the top layer is eta = -1. An insulating
    bottom (eta = 1) carries no current away, so it is refused.
    """

    rho1: float  # ohm m
    h: float  # m
    eta: float
    tolerance: float = 1e-9

    def __post_init__(self):
        if not (self.rho1 > 0 and self.h > 0):
            raise ValueError("substrate needs a positive resistivity and thickness")
        if not -1.0 <= self.eta < 1.0:
            raise ValueError(f"image ratio eta = {self.eta} lies outside [-1, 1)")

    @classmethod
    def two_layer(cls, rho1, h, rho2):
        sigma1, sigma2 = 1.0 / rho1, 1.0 / rho2
        return cls(rho1, h, (sigma1 - sigma2) / (sigma1 + sigma2))

    @classmethod
    def back_plane(cls, rho, h):
        return cls(rho, h, -1.0)

    def images(self):
        """Weights and depths of the image series, the direct term first.

        phi(r) = rho1 / (2 pi) [1/r + 2 sum eta^n / sqrt(r^2 + (2 n h)^2)]
        """
        magnitude = abs(self.eta)
        if magnitude == 0.0:
            count = 0
        elif magnitude < 1.0:
            count = int(np.ceil(np.log(self.tolerance) / np.log(magnitude)))
        else:
            # Conditionally convergent for eta = -1: many terms, and the last one
            # halved (mean of two partial sums) to cancel the alternating tail.
            count = 4000
        n = np.arange(1, count + 1)
        weights = np.concatenate(([1.0], 2.0 * self.eta ** n))
        if magnitude == 1.0:
            weights[-1] *= 0.5
        depths = np.concatenate(([0.0], 2.0 * n * self.h))
        return weights, depths


def _rectangle_primitive(x, y, z):
    """Antiderivative of 1/sqrt(x^2 + y^2 + z^2) over x and y."""
    r = np.sqrt(x * x + y * y + z * z)
    with np.errstate(divide="ignore", invalid="ignore"):
        term_x = np.where(x == 0.0, 0.0, x * np.log(np.where(y + r > 0, y + r, 1.0)))
        term_y = np.where(y == 0.0, 0.0, y * np.log(np.where(x + r > 0, x + r, 1.0)))
        term_z = np.where(z == 0.0, 0.0, z * np.arctan2(x * y, z * np.where(r > 0, r, 1.0)))
    return term_x + term_y - term_z


def rectangle_integral(px, py, x0, y0, x1, y1, z):
    """Integral of 1/sqrt((x-px)^2 + (y-py)^2 + z^2) over the rectangle [x0,x1] x [y0,y1]."""
    total = 0.0
    for xs, sx in ((x1 - px, 1.0), (x0 - px, -1.0)):
        for ys, sy in ((y1 - py, 1.0), (y0 - py, -1.0)):
            total = total + sx * sy * _rectangle_primitive(xs, ys, z)
    return total


def _gauss_points(panels, order):
    """Gauss points and weights over each panel, weights summing to the panel's area."""
    nodes, gauss = np.polynomial.legendre.leggauss(order)
    u = 0.5 * (nodes + 1.0)
    x0, y0, x1, y1 = panels.T
    shape = (len(panels), order, order)
    px = np.broadcast_to(x0[:, None, None] + (x1 - x0)[:, None, None] * u[None, :, None], shape)
    py = np.broadcast_to(y0[:, None, None] + (y1 - y0)[:, None, None] * u[None, None, :], shape)
    px, py = px.reshape(len(panels), -1), py.reshape(len(panels), -1)
    weight = np.outer(0.5 * gauss, 0.5 * gauss).ravel()
    area = (x1 - x0) * (y1 - y0)
    return px, py, area[:, None] * weight[None, :]


def potential_coefficients(panels, substrate, epsilon=EPSILON_SI):
    """Matrix P of mean potential on panel j per unit charge spread on panel i.

    The charge sits on the surface of a half space of permittivity epsilon, so
    a point charge gives 1 / (2 pi epsilon r). Each panel is an axis-aligned
    rectangle (x0, y0, x1, y1) in metres.
    """
    panels = np.asarray(panels, dtype=float)
    x0, y0, x1, y1 = panels.T
    area = (x1 - x0) * (y1 - y0)
    cx, cy = 0.5 * (x0 + x1), 0.5 * (y0 + y1)
    distance = np.hypot(cx[:, None] - cx[None, :], cy[:, None] - cy[None, :])
    size = np.max(np.maximum(x1 - x0, y1 - y0))
    weights, depths = substrate.images()

    # The deep images add a smooth function of the centre distance, tabulated
    # at a quarter panel and interpolated. Deeper than ten panels, a panel is
    # a point charge to within 1e-4.
    near = depths < 10.0 * size
    step = 0.25 * size
    grid = np.arange(0.0, distance.max() + 2.0 * step, step)
    deep = np.zeros_like(grid)
    for weight, depth in zip(weights[~near], depths[~near]):
        deep += weight / np.sqrt(grid * grid + depth * depth)
    coefficients = np.interp(distance, grid, deep)

    # Panels three sizes apart see a smooth kernel: 2 x 2 Gauss points on each.
    # Closer pairs integrate the source exactly and average it over 8 x 8
    # points, because the inner integral has a kink at the source's edges.
    # The exact integral cancels badly far away, so it is kept for close pairs.
    close = distance < 3.0 * size
    sx, sy, sw = _gauss_points(panels, 2)
    sw = sw / area[:, None]
    ox, oy, ow = _gauss_points(panels, 8)
    ow = ow / area[:, None]
    for source in range(len(panels)):
        targets = np.flatnonzero(close[source])
        others = np.flatnonzero(~close[source])
        fx = sx[others][:, None, :] - sx[source][None, :, None]
        fy = sy[others][:, None, :] - sy[source][None, :, None]
        plane2 = fx * fx + fy * fy
        pair_weight = sw[source][None, :, None] * sw[others][:, None, :]
        for weight, depth in zip(weights[near], depths[near]):
            exact = rectangle_integral(ox[targets], oy[targets], *panels[source], depth) / area[source]
            coefficients[source, targets] += weight * (exact * ow[targets]).sum(axis=1)
            kernel = pair_weight / np.sqrt(plane2 + depth * depth)
            coefficients[source, others] += weight * kernel.sum(axis=(1, 2))

    return coefficients / (2.0 * np.pi * epsilon)


def conductance_matrix(panels, groups, substrate, epsilon=EPSILON_SI):
    """Conductance matrix between contact groups, each an equipotential set of panels.

    The capacitance-coefficient matrix C = P^-1 of the panels is summed over the
    panels of each group, and G = C / (rho epsilon) by the quasi-static analogy.
    """
    groups = np.asarray(groups)
    count = int(groups.max()) + 1
    incidence = np.zeros((len(groups), count))
    incidence[np.arange(len(groups)), groups] = 1.0
    capacitance = np.linalg.inv(potential_coefficients(panels, substrate, epsilon))
    group_capacitance = incidence.T @ capacitance @ incidence
    group_capacitance = 0.5 * (group_capacitance + group_capacitance.T)
    return group_capacitance / (substrate.rho1 * epsilon)


def network(conductance):
    """Resistors of the network: between groups i and j, and from each group to far.

    Returns (pair, to_far): pair[i][j] = -1 / G_ij and to_far[i] = 1 / sum_j G_ij,
    with inf where a conductance vanishes.
    """
    conductance = np.asarray(conductance, dtype=float)
    off = -conductance.copy()
    np.fill_diagonal(off, 0.0)
    row = conductance.sum(axis=1)
    with np.errstate(divide="ignore"):
        pair = np.where(off > 0.0, 1.0 / np.where(off > 0, off, 1.0), np.inf)
        to_far = np.where(row > 0.0, 1.0 / np.where(row > 0, row, 1.0), np.inf)
    np.fill_diagonal(pair, np.inf)
    return pair, to_far


def split_rectangle(x0, y0, x1, y1, panel, across=8):
    """Cut a rectangle into panels no longer than panel, and at least across panels
    over its narrow side, finer towards its edges.

    The charge density rises towards a contact's edge, so cosine spacing gets
    about four times closer to the converged resistance than an even grid of the
    same count. A narrow contact (a 4 um ring, a 1 um resistor) needs several
    panels across it even where panel is wider than the contact, otherwise its
    resistances come out several percent high.
    """

    def cuts(low, high, count):
        return low + (high - low) * 0.5 * (1.0 - np.cos(np.pi * np.arange(count + 1) / count))

    def count(length):
        return max(2, int(np.ceil(length / panel - 1e-9)))

    width, height = x1 - x0, y1 - y0
    if width <= height:
        xs, ys = cuts(x0, x1, max(across, count(width))), cuts(y0, y1, count(height))
    else:
        xs, ys = cuts(x0, x1, count(width)), cuts(y0, y1, max(across, count(height)))
    return [(xs[i], ys[j], xs[i + 1], ys[j + 1]) for i in range(len(xs) - 1) for j in range(len(ys) - 1)]
