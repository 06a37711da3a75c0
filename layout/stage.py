"""One pe_sfdly_1 delay stage, its four inverters drawn at an x offset into a RowCell."""

from dataclasses import dataclass

from cells import sizes

CELL = "pe_sfdly_1"


@dataclass
class Stage:
    """Where a drawn stage can be reached from outside, in um."""

    a_pad: tuple
    y_column: tuple
    activ_left: float
    activ_right: float


def inverter_devices():
    """The four inverters' NMOS and PMOS from the size table, checked against the plan."""
    inverters = {k: (sizes.device(f"{CELL}.mn{k}"), sizes.device(f"{CELL}.mp{k}")) for k in range(4)}
    for k in (1, 2):
        if inverters[k][0]["l"] != inverters[k][1]["l"]:
            raise ValueError(f"{CELL}: stage {k} needs one gate length for both devices")
    if inverters[2][0]["l"] != inverters[1][0]["l"]:
        raise ValueError(f"{CELL}: stages 1 and 2 must have one gate length")
    return inverters


def columns(x0=0.0):
    """Left Activ edges of the two diffusion islands and of the last inverter."""
    long = inverter_devices()[1][0]["l"]
    left = x0 + 0.11
    right = left + 1.40 + long
    # The last inverter sits 0.03 um further out, so its wider Activ keeps
    # Gat.d from the third inverter's gate.
    fourth = right + 0.41 + long
    return left, right, fourth


def activ_span(x0=0.0):
    """Left and right Activ edges of a stage drawn at x0."""
    left, _, fourth = columns(x0)
    n4, p4 = inverter_devices()[3]
    # A contacted PCell device is 0.68 um of Activ plus its gate length
    return left, fourth + 0.68 + max(n4["l"], p4["l"])


def draw_stage(cell, x0=0.0):
    """Draw the four inverters with their left Activ at x0 + 0.11 and return the stage's ports.

    Two diffusion islands hold the four inverters. Inverters 1 and 2 share
    their source column, and so do inverters 3 and 4. The third inverter's gate
    is reached in poly under its own drain column, so that no Metal1 crosses it.
    """
    inverters = inverter_devices()
    long = inverters[1][0]["l"]

    # Device rows
    n_bottom = 0.50
    p_top = 3.28
    left, right, fourth = columns(x0)

    n1, p1 = inverters[0]
    n2, p2 = inverters[1]
    n3, p3 = inverters[2]
    n4, p4 = inverters[3]

    # Devices of equal contact rows share a column: inverters 1 and 2 are
    # centred on each other, inverters 3 and 4 share their outer contact row.
    n_centre = n_bottom + n1["w"] / 2
    p_centre = p_top - p1["w"] / 2
    cell.device(f"{CELL}.mn0", left, n_bottom)
    cell.device(f"{CELL}.mp0", left, p_top - p1["w"])
    cell.device(f"{CELL}.mn1", left + 0.51, n_centre - n2["w"] / 2)
    cell.device(f"{CELL}.mp1", left + 0.51, p_centre - p2["w"] / 2)
    shared = (right + 0.40 + long, right + 0.70 + long)
    cell.device(f"{CELL}.mn2", right, n_bottom, skip_contacts=shared)
    cell.device(f"{CELL}.mp2", right, p_top - p3["w"], skip_contacts=shared)
    cell.device(f"{CELL}.mn3", fourth, n_bottom)
    cell.device(f"{CELL}.mp3", fourth, p_top - p4["w"])

    n1_top = n_bottom + n1["w"]
    n4_top = n_bottom + n4["w"]
    p1_bottom = p_top - p1["w"]
    p4_bottom = p_top - p4["w"]
    n2_bottom = n_centre - n2["w"] / 2
    p2_top = p_centre + p2["w"] / 2

    # Gates, N to P
    cell.add("GatPoly", left + 0.34, n_bottom - 0.18, left + 0.47, p_top + 0.18)
    cell.add("GatPoly", left + 0.85, n2_bottom - 0.18, left + 0.85 + long, p2_top + 0.18)
    cell.add("GatPoly", right + 0.34, n_bottom - 0.18, right + 0.34 + long, p_top + 0.18)
    cell.add("GatPoly", fourth + 0.34, n_bottom - 0.18, fourth + 0.47, p_top + 0.18)

    # Drain columns
    cell.add("Metal1", left + 0.07, n_bottom, left + 0.23, p_top)
    cell.add("Metal1", left + 0.96 + long, n2_bottom, left + 1.12 + long, p2_top)
    cell.add("Metal1", right + 0.07, n_bottom, right + 0.23, p_top)

    # Source columns to the rails
    cell.add("Metal1", left + 0.58, 0, left + 0.74, n1_top)
    cell.add("Metal1", left + 0.58, p1_bottom, left + 0.74, 3.78)
    cell.add("Metal1", fourth + 0.07, 0, fourth + 0.23, n4_top)
    cell.add("Metal1", fourth + 0.07, p4_bottom, fourth + 0.23, 3.78)

    # A to inverter 1, on a poly stub over the shared source
    a_pad = (left + 0.42, 1.10, left + 0.66, 1.90)
    cell.add("GatPoly", left + 0.34, 1.21, left + 0.67, 1.51)
    cell.poly_contact(left + 0.52, 1.36)
    cell.add("Metal1", *a_pad)

    # Inverter 1 to inverter 2
    gate2 = left + 0.85 + long / 2
    cell.poly_contact(gate2, 2.43)
    cell.add("Metal1", left + 0.07, 2.30, gate2 + 0.08, 2.56)

    # Inverter 2 to inverter 3, in poly under the third inverter's drain column
    pad2 = left + 1.18 + long
    cell.poly_contact(pad2, 1.70)
    cell.add("Metal1", left + 0.96 + long, 1.57, pad2 + 0.08, 1.83)
    cell.add("GatPoly", pad2, 1.60, right + 0.34 + long / 2, 1.80)

    # Inverter 3 to inverter 4, on a poly stub left of the fourth inverter's gate
    pad4 = fourth + 0.32
    cell.add("GatPoly", fourth + 0.17, 1.54, fourth + 0.47, 1.84)
    cell.poly_contact(pad4, 1.69)
    cell.add("Metal1", right + 0.07, 1.56, pad4 + 0.08, 1.82)

    # Y, widened for a via
    y_column = (fourth + 0.58, n_bottom, fourth + 0.82, p_top)
    cell.add("Metal1", *y_column)

    return Stage(a_pad, y_column, *activ_span(x0))
