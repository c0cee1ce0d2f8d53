"""Resistor network of the SG13G2 substrate between the core's contacts and an aggressor."""

from .green import Substrate, conductance_matrix, network, potential_coefficients, split_rectangle
from .layout import GROUPS, LayoutError, read_contacts

# SG13G2 Process Specification, section 1.1 (Fig. 1.1.2) and section 2.13:
# a 3.75 um epitaxial layer of 20 ohm cm over a 750 um bulk of 50 ohm cm.
EPI_THICKNESS = 3.75e-6
EPI_RESISTIVITY = 0.20
BULK_RESISTIVITY = 0.50


def sg13g2():
    """The SG13G2 substrate with a semi-infinite bulk (eta near 0.43)."""
    return Substrate.two_layer(EPI_RESISTIVITY, EPI_THICKNESS, BULK_RESISTIVITY)


def contact_network(contacts, substrate, panel, across=8):
    """Group conductance matrix of the contacts, cut into panels of at most panel metres
    and at least across panels over each contact's narrow side."""
    names = contacts.names()
    panels, groups = [], []
    for index, name in enumerate(names):
        for rectangle in contacts.rectangles[name]:
            pieces = split_rectangle(*rectangle, panel, across)
            panels += pieces
            groups += [index] * len(pieces)
    return names, conductance_matrix(panels, groups, substrate), len(panels)


__all__ = [
    "GROUPS",
    "LayoutError",
    "Substrate",
    "conductance_matrix",
    "contact_network",
    "network",
    "potential_coefficients",
    "read_contacts",
    "sg13g2",
    "split_rectangle",
]
