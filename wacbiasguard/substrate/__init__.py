"""Resistor and capacitor network of the SG13G2 substrate between the core's contacts and an aggressor."""

from .green import (
    EPSILON_SI,
    Substrate,
    capacitance_matrix,
    conductance_matrix,
    contact_matrices,
    network,
    potential_coefficients,
    split_rectangle,
)
from .layout import GROUPS, LayoutError, read_contacts

# SG13G2 Process Specification, section 1.1 (Fig. 1.1.2) and section 2.13:
# a 3.75 um epitaxial layer of 20 ohm cm over a 750 um bulk of 50 ohm cm.
EPI_THICKNESS = 3.75e-6
EPI_RESISTIVITY = 0.20
BULK_RESISTIVITY = 0.50
BULK_THICKNESS = 750e-6

# N-well to substrate junction at zero bias, the largest it gets. The SG13G2
# Process Specification gives junction capacitance only for the MOS source and
# drain (sections 2.1, 2.2, 2.4 and 2.5) and parasitic capacitance only for
# metal (section 2.17), and the kit has no plain n-well diode. We take the
# outer junction of the kit's deep n-well diode (ngspice model ddnwpsub, its
# doutcaparea_mod at xd = 0), whose sidewall is an NWell edge in the p
# substrate: cj 70.13 aF/um^2 and cjsw 471.3 aF/um. A one-sided step junction
# into the 20 ohm cm epi gives about 90 aF/um^2 at 0.7 V built in, so the area
# figure is the right size.
NWELL_AREA_CAPACITANCE = 70.13e-18 / 1e-12  # F/m^2
NWELL_PERIMETER_CAPACITANCE = 471.3e-18 / 1e-6  # F/m


def sg13g2(bulk=None):
    """The SG13G2 substrate (eta near 0.43), semi-infinite or with bulk metres of bulk
    over a grounded back plane."""
    return Substrate.two_layer(EPI_RESISTIVITY, EPI_THICKNESS, BULK_RESISTIVITY, bulk=bulk)


def nwell_junction(contacts):
    """Zero-bias capacitance of the n-well to substrate junction, in farads."""
    return contacts.nwell_area * NWELL_AREA_CAPACITANCE + contacts.nwell_perimeter * NWELL_PERIMETER_CAPACITANCE


def contact_network(contacts, substrate, panel, across=8, progress=None):
    """Group conductance and capacitance matrices of the contacts, cut into panels of at
    most panel metres and at least across panels over each contact's narrow side.
    progress, where given, is called with a short line on the panels and on each solve.

    Returns (names, conductance, capacitance, panel count).
    """
    names = contacts.names()
    panels, groups = [], []
    for index, name in enumerate(names):
        for rectangle in contacts.rectangles[name]:
            pieces = split_rectangle(*rectangle, panel, across)
            panels += pieces
            groups += [index] * len(pieces)
    if progress:
        progress(f"{len(names)} contacts, {len(panels)} panels")
    conductance, capacitance = contact_matrices(panels, groups, substrate, progress=progress)
    return names, conductance, capacitance, len(panels)


__all__ = [
    "BULK_THICKNESS",
    "EPSILON_SI",
    "GROUPS",
    "LayoutError",
    "NWELL_AREA_CAPACITANCE",
    "NWELL_PERIMETER_CAPACITANCE",
    "Substrate",
    "capacitance_matrix",
    "conductance_matrix",
    "contact_matrices",
    "contact_network",
    "network",
    "nwell_junction",
    "potential_coefficients",
    "read_contacts",
    "sg13g2",
    "split_rectangle",
]
