"""Method-of-images Green's function of a layered substrate and its contact network."""

from dataclasses import dataclass

import numpy as np

# scipy is imported where it is used: it takes half a second, and the command
# line refuses a bad argument before that.

EPSILON_SI = 11.7 * 8.8541878128e-12  # F/m


@dataclass(frozen=True)
class Substrate:
    """A top layer of resistivity rho1 and thickness h over a bulk of rho2.

    eta = (sigma1 - sigma2) / (sigma1 + sigma2) is the image ratio. The bulk is
    semi-infinite, or bulk thick over a grounded back plane. A plane right under
    the top layer is eta = -1. An insulating bottom (eta = 1) carries no current
    away, so it is refused.
    """

    rho1: float  # ohm m
    h: float  # m
    eta: float
    tolerance: float = 1e-9
    bulk: float | None = None  # m

    def __post_init__(self):
        if not (self.rho1 > 0 and self.h > 0):
            raise ValueError("substrate needs a positive resistivity and thickness")
        if not -1.0 <= self.eta < 1.0:
            raise ValueError(f"image ratio eta = {self.eta} lies outside [-1, 1)")
        if self.bulk is not None and not (np.isfinite(self.bulk) and self.bulk > 0):
            raise ValueError(f"bulk thickness {self.bulk} over the back plane must be positive")

    @classmethod
    def two_layer(cls, rho1, h, rho2, bulk=None):
        sigma1, sigma2 = 1.0 / rho1, 1.0 / rho2
        return cls(rho1, h, (sigma1 - sigma2) / (sigma1 + sigma2), bulk=bulk)

    @classmethod
    def back_plane(cls, rho, h):
        return cls(rho, h, -1.0)

    def images(self):
        """Weights and depths of the two-layer image series, the direct term first.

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

    def plane_correction(self, distance):
        """What the back plane adds to the bracket of images() at each surface distance, in 1/m.

        With 1/sqrt(r^2 + z^2) = integral of exp(-l z) J0(l r) dl, the image
        series is the spectral kernel

            K(l) = (1 + eta p) / (1 - eta p),   p = exp(-2 l h)

        Over the plane the interface reflects G in place of eta,

            G(l) = (eta - q) / (1 - eta q),   q = exp(-2 l bulk)
            Kplane(l) = (1 + G p) / (1 - G p)

        and the correction is the integral of [Kplane(l) - K(l)] J0(l r) dl.
        The difference dies like exp(-2 l (h + bulk)), so the correction is a
        smooth function on the scale of the plane's depth.
        """
        distance = np.asarray(distance, dtype=float)
        if self.bulk is None:
            return np.zeros_like(distance)
        from scipy import special

        depth = self.h + self.bulk

        # 8-point Gauss steps, none wider than 1/depth or half a period of J0 at the farthest distance
        reach = 20.0 / depth
        width = min(1.0 / depth, np.pi / max(float(distance.max(initial=0.0)), depth))
        steps = int(np.ceil(reach / width))
        nodes, gauss = np.polynomial.legendre.leggauss(8)
        spectral = (width * np.arange(steps)[:, None] + 0.5 * width * (nodes + 1.0)[None, :]).ravel()
        weight = np.tile(0.5 * width * gauss, steps)

        p = np.exp(-2.0 * spectral * self.h)
        q = np.exp(-2.0 * spectral * self.bulk)
        reflection = (self.eta - q) / (1.0 - self.eta * q)
        difference = (1.0 + reflection * p) / (1.0 - reflection * p) - (1.0 + self.eta * p) / (1.0 - self.eta * p)

        flat = distance.ravel()
        result = np.empty_like(flat)
        for start in range(0, flat.size, 1024):
            chunk = flat[start : start + 1024]
            result[start : start + 1024] = special.j0(np.outer(chunk, spectral)) @ (weight * difference)
        return result.reshape(distance.shape)

    def dielectric(self):
        """The stack for displacement current: silicon's permittivity fills both layers,
        down to the back plane where there is one."""
        if self.bulk is not None:
            return Substrate.back_plane(self.rho1, self.h + self.bulk)
        if self.eta == -1.0:
            return Substrate.back_plane(self.rho1, self.h)
        return Substrate(self.rho1, self.h, 0.0)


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


def _image_sum(panels, weights, depths, correction=None):
    """Mean over panel j of sum_k w_k / sqrt(r^2 + z_k^2) from a unit charge spread on panel i,
    plus correction(r) of the centre distance where it is given."""
    x0, y0, x1, y1 = panels.T
    area = (x1 - x0) * (y1 - y0)
    cx, cy = 0.5 * (x0 + x1), 0.5 * (y0 + y1)
    distance = np.hypot(cx[:, None] - cx[None, :], cy[:, None] - cy[None, :])
    size = np.max(np.maximum(x1 - x0, y1 - y0))

    # The deep images add a smooth function of the centre distance, tabulated
    # at a quarter panel and interpolated. Deeper than ten panels, a panel is
    # a point charge to within 1e-4.
    near = depths < 10.0 * size
    if np.any(~near) or correction is not None:
        step = 0.25 * size
        grid = np.arange(0.0, distance.max() + 2.0 * step, step)
        deep = np.zeros_like(grid)
        for weight, depth in zip(weights[~near], depths[~near]):
            deep += weight / np.sqrt(grid * grid + depth * depth)
        if correction is not None:
            deep += correction(grid)
        coefficients = np.interp(distance, grid, deep)
    else:
        coefficients = np.zeros_like(distance)
    del distance
    if not np.any(near):
        return coefficients

    # Panels three sizes apart see a smooth kernel: 2 x 2 Gauss points on each,
    # the same both ways, so each such pair is computed once. Closer pairs
    # integrate the source exactly and average it over 8 x 8 points, because
    # the inner integral has a kink at the source's edges. The exact integral
    # cancels badly far away, so it is kept for close pairs.
    sx, sy, sw = _gauss_points(panels, 2)
    sw = sw / area[:, None]
    ox, oy, ow = _gauss_points(panels, 8)
    ow = ow / area[:, None]
    for source in range(len(panels)):
        separation = np.hypot(cx - cx[source], cy - cy[source])
        targets = np.flatnonzero(separation < 3.0 * size)
        others = source + 1 + np.flatnonzero(separation[source + 1 :] >= 3.0 * size)
        fx = sx[others][:, None, :] - sx[source][None, :, None]
        fy = sy[others][:, None, :] - sy[source][None, :, None]
        lateral = fx * fx + fy * fy
        pair_weight = sw[source][None, :, None] * sw[others][:, None, :]
        far = np.zeros(len(others))
        for weight, depth in zip(weights[near], depths[near]):
            exact = rectangle_integral(ox[targets], oy[targets], *panels[source], depth) / area[source]
            coefficients[source, targets] += weight * (exact * ow[targets]).sum(axis=1)
            far += weight * (pair_weight / np.sqrt(lateral + depth * depth)).sum(axis=(1, 2))
        coefficients[source, others] += far
        coefficients[others, source] += far
    return coefficients


def potential_coefficients(panels, substrate, epsilon=EPSILON_SI):
    """Matrix P of mean potential on panel j per unit charge spread on panel i.

    The charge sits on the surface of a half space of permittivity epsilon, so
    a point charge gives 1 / (2 pi epsilon r). Each panel is an axis-aligned
    rectangle (x0, y0, x1, y1) in metres.
    """
    panels = np.asarray(panels, dtype=float)
    weights, depths = substrate.images()
    correction = substrate.plane_correction if substrate.bulk is not None else None
    _check_plane(panels, substrate)
    return _image_sum(panels, weights, depths, correction) / (2.0 * np.pi * epsilon)


def _check_plane(panels, substrate):
    # The plane's correction is tabulated like a deep image, so it must lie as deep.
    if substrate.bulk is None:
        return
    size = np.max(np.maximum(panels[:, 2] - panels[:, 0], panels[:, 3] - panels[:, 1]))
    if 2.0 * (substrate.h + substrate.bulk) < 10.0 * size:
        raise ValueError(f"a back plane {substrate.h + substrate.bulk:g} m down is too shallow for {size:g} m panels")


def _incidence(groups):
    groups = np.asarray(groups)
    incidence = np.zeros((len(groups), int(groups.max()) + 1))
    incidence[np.arange(len(groups)), groups] = 1.0
    return incidence


def _group_inverse(coefficients, incidence):
    """incidence^T P^-1 incidence, through a Cholesky factor of P made exactly symmetric.

    The close pairs' quadrature leaves P a little asymmetric, so its mean with
    its transpose is factored. P is overwritten.
    """
    from scipy import linalg

    coefficients += coefficients.T
    coefficients *= 0.5
    factor = linalg.cho_factor(coefficients, overwrite_a=True, check_finite=False)
    grouped = incidence.T @ linalg.cho_solve(factor, incidence, check_finite=False)
    return 0.5 * (grouped + grouped.T)


def conductance_matrix(panels, groups, substrate, epsilon=EPSILON_SI):
    """Conductance matrix between contact groups, each an equipotential set of panels.

    The capacitance-coefficient matrix C = P^-1 of the panels is summed over the
    panels of each group, and G = C / (rho epsilon) by the quasi-static analogy.
    """
    coefficients = potential_coefficients(panels, substrate, epsilon)
    return _group_inverse(coefficients, _incidence(groups)) / (substrate.rho1 * epsilon)


def capacitance_matrix(panels, groups, substrate, epsilon=EPSILON_SI):
    """Capacitance matrix in farads between contact groups, from substrate.dielectric()."""
    coefficients = potential_coefficients(panels, substrate.dielectric(), epsilon)
    return _group_inverse(coefficients, _incidence(groups))


def contact_matrices(panels, groups, substrate, epsilon=EPSILON_SI, progress=None):
    """conductance_matrix and capacitance_matrix together.

    The direct term, the costly part of both panel matrices, is computed once.
    progress, where given, is called with a short line as each solve starts and ends.
    """
    say = progress or (lambda line: None)
    panels = np.asarray(panels, dtype=float)
    incidence = _incidence(groups)
    _check_plane(panels, substrate)
    scale = 2.0 * np.pi * epsilon

    # conductance
    say("conductance solve started")
    weights, depths = substrate.images()
    direct = _image_sum(panels, weights[:1], depths[:1])

    def plane_table(distance):
        say("back-plane table started")
        table = substrate.plane_correction(distance)
        say("back-plane table done")
        return table

    correction = plane_table if substrate.bulk is not None else None
    conduction = _image_sum(panels, weights[1:], depths[1:], correction)
    conduction += direct
    conductance = scale * _group_inverse(conduction, incidence) / (substrate.rho1 * epsilon)
    del conduction
    say("conductance solve done")

    # capacitance
    say("capacitance solve started")
    weights, depths = substrate.dielectric().images()
    direct += _image_sum(panels, weights[1:], depths[1:])
    capacitance = scale * _group_inverse(direct, incidence)
    say("capacitance solve done")
    return conductance, capacitance


def branches(matrix):
    """Branch values of a nodal matrix: between groups i and j, and from each group to far.

    Returns (pair, to_far): pair[i][j] = -M_ij where it is positive, else 0, and
    to_far[i] = sum_j M_ij.
    """
    matrix = np.asarray(matrix, dtype=float)
    pair = np.where(matrix < 0.0, -matrix, 0.0)
    np.fill_diagonal(pair, 0.0)
    return pair, matrix.sum(axis=1)


def network(conductance):
    """Resistors of the network: between groups i and j, and from each group to far.

    Returns (pair, to_far): pair[i][j] = -1 / G_ij and to_far[i] = 1 / sum_j G_ij,
    with inf where a conductance vanishes.
    """
    pair, row = branches(conductance)
    with np.errstate(divide="ignore"):
        pair = np.where(pair > 0.0, 1.0 / np.where(pair > 0, pair, 1.0), np.inf)
        to_far = np.where(row > 0.0, 1.0 / np.where(row > 0, row, 1.0), np.inf)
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
