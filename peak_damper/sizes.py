"""Size table of the peak-damper cells.

Every width, length, finger count and bench load lives here. The schematics
read these numbers through the Tcl array that write_tcl() produces, and the
layout scripts import this module.
"""

import math
import re
import sys
from pathlib import Path

# Device entries are keyed "cell.device" and hold w and l in um, ng fingers.
DEVICES = {
    # pe_sfdly_1: a small input stage, two long-channel stages, an output stage.
    # Stages 2 and 3 use one long device per side rather than a stack of two,
    # because two PCell devices in series need a contact between them and no
    # longer fit 8 sites. The 0.46 um length puts the delay at about 415 ps.
    "pe_sfdly_1.mn0": {"model": "sg13_lv_nmos", "w": 0.30, "l": 0.13, "ng": 1},
    "pe_sfdly_1.mp0": {"model": "sg13_lv_pmos", "w": 0.30, "l": 0.13, "ng": 1},
    "pe_sfdly_1.mn1": {"model": "sg13_lv_nmos", "w": 0.30, "l": 0.46, "ng": 1},
    "pe_sfdly_1.mp1": {"model": "sg13_lv_pmos", "w": 0.30, "l": 0.46, "ng": 1},
    "pe_sfdly_1.mn2": {"model": "sg13_lv_nmos", "w": 0.30, "l": 0.46, "ng": 1},
    "pe_sfdly_1.mp2": {"model": "sg13_lv_pmos", "w": 0.30, "l": 0.46, "ng": 1},
    "pe_sfdly_1.mn3": {"model": "sg13_lv_nmos", "w": 0.74, "l": 0.13, "ng": 1},
    "pe_sfdly_1.mp3": {"model": "sg13_lv_pmos", "w": 1.12, "l": 0.13, "ng": 1},
    # pe_psf_4: the select inverters, a transmission-gate 4:1 tap select and
    # its copy on A, two small inverters on each, and the AND. The gates'
    # PMOS is about three times as wide as their NMOS, so that a rising tap
    # passes as fast as a falling A. The inverters give the AND sharp edges
    # and load the selects lightly, and with the NAND's strong pull-down they
    # keep the AND's overlap short.
    "pe_psf_4.mns0": {"model": "sg13_lv_nmos", "w": 0.30, "l": 0.13, "ng": 1},
    "pe_psf_4.mps0": {"model": "sg13_lv_pmos", "w": 0.30, "l": 0.13, "ng": 1},
    "pe_psf_4.mns1": {"model": "sg13_lv_nmos", "w": 0.30, "l": 0.13, "ng": 1},
    "pe_psf_4.mps1": {"model": "sg13_lv_pmos", "w": 0.30, "l": 0.13, "ng": 1},
    "pe_psf_4.mnt1": {"model": "sg13_lv_nmos", "w": 0.30, "l": 0.13, "ng": 1},
    "pe_psf_4.mpt1": {"model": "sg13_lv_pmos", "w": 1.00, "l": 0.13, "ng": 1},
    "pe_psf_4.mnt2": {"model": "sg13_lv_nmos", "w": 0.30, "l": 0.13, "ng": 1},
    "pe_psf_4.mpt2": {"model": "sg13_lv_pmos", "w": 1.00, "l": 0.13, "ng": 1},
    "pe_psf_4.mnt3": {"model": "sg13_lv_nmos", "w": 0.30, "l": 0.13, "ng": 1},
    "pe_psf_4.mpt3": {"model": "sg13_lv_pmos", "w": 1.00, "l": 0.13, "ng": 1},
    "pe_psf_4.mnt4": {"model": "sg13_lv_nmos", "w": 0.30, "l": 0.13, "ng": 1},
    "pe_psf_4.mpt4": {"model": "sg13_lv_pmos", "w": 1.00, "l": 0.13, "ng": 1},
    "pe_psf_4.mnt5": {"model": "sg13_lv_nmos", "w": 0.30, "l": 0.13, "ng": 1},
    "pe_psf_4.mpt5": {"model": "sg13_lv_pmos", "w": 1.00, "l": 0.13, "ng": 1},
    "pe_psf_4.mnt6": {"model": "sg13_lv_nmos", "w": 0.30, "l": 0.13, "ng": 1},
    "pe_psf_4.mpt6": {"model": "sg13_lv_pmos", "w": 1.00, "l": 0.13, "ng": 1},
    "pe_psf_4.mnc1": {"model": "sg13_lv_nmos", "w": 0.30, "l": 0.13, "ng": 1},
    "pe_psf_4.mpc1": {"model": "sg13_lv_pmos", "w": 1.00, "l": 0.13, "ng": 1},
    "pe_psf_4.mnc2": {"model": "sg13_lv_nmos", "w": 0.30, "l": 0.13, "ng": 1},
    "pe_psf_4.mpc2": {"model": "sg13_lv_pmos", "w": 1.00, "l": 0.13, "ng": 1},
    "pe_psf_4.mnc3": {"model": "sg13_lv_nmos", "w": 0.30, "l": 0.13, "ng": 1},
    "pe_psf_4.mpc3": {"model": "sg13_lv_pmos", "w": 1.00, "l": 0.13, "ng": 1},
    "pe_psf_4.mnc4": {"model": "sg13_lv_nmos", "w": 0.30, "l": 0.13, "ng": 1},
    "pe_psf_4.mpc4": {"model": "sg13_lv_pmos", "w": 1.00, "l": 0.13, "ng": 1},
    "pe_psf_4.mnc5": {"model": "sg13_lv_nmos", "w": 0.30, "l": 0.13, "ng": 1},
    "pe_psf_4.mpc5": {"model": "sg13_lv_pmos", "w": 1.00, "l": 0.13, "ng": 1},
    "pe_psf_4.mnc6": {"model": "sg13_lv_nmos", "w": 0.30, "l": 0.13, "ng": 1},
    "pe_psf_4.mpc6": {"model": "sg13_lv_pmos", "w": 1.00, "l": 0.13, "ng": 1},
    "pe_psf_4.mnb1": {"model": "sg13_lv_nmos", "w": 0.30, "l": 0.13, "ng": 1},
    "pe_psf_4.mpb1": {"model": "sg13_lv_pmos", "w": 0.30, "l": 0.13, "ng": 1},
    "pe_psf_4.mnb2": {"model": "sg13_lv_nmos", "w": 0.30, "l": 0.13, "ng": 1},
    "pe_psf_4.mpb2": {"model": "sg13_lv_pmos", "w": 0.45, "l": 0.13, "ng": 1},
    "pe_psf_4.mnb3": {"model": "sg13_lv_nmos", "w": 0.30, "l": 0.13, "ng": 1},
    "pe_psf_4.mpb3": {"model": "sg13_lv_pmos", "w": 0.30, "l": 0.13, "ng": 1},
    "pe_psf_4.mnb4": {"model": "sg13_lv_nmos", "w": 0.30, "l": 0.13, "ng": 1},
    "pe_psf_4.mpb4": {"model": "sg13_lv_pmos", "w": 0.45, "l": 0.13, "ng": 1},
    "pe_psf_4.mna1": {"model": "sg13_lv_nmos", "w": 1.50, "l": 0.13, "ng": 1},
    "pe_psf_4.mna2": {"model": "sg13_lv_nmos", "w": 1.50, "l": 0.13, "ng": 1},
    "pe_psf_4.mpa1": {"model": "sg13_lv_pmos", "w": 0.30, "l": 0.13, "ng": 1},
    "pe_psf_4.mpa2": {"model": "sg13_lv_pmos", "w": 0.30, "l": 0.13, "ng": 1},
    "pe_psf_4.mny": {"model": "sg13_lv_nmos", "w": 0.50, "l": 0.13, "ng": 1},
    "pe_psf_4.mpy": {"model": "sg13_lv_pmos", "w": 1.12, "l": 0.13, "ng": 1},
    # pe_iopad_ws: an sg13_lv input buffer in the VDD domain, a level shifter
    # to IOVDD, a pull-up chain and a pull-down chain, a transmission gate on
    # each final gate, the final driver and the two clamps, all sg13_hv past
    # the buffer. The last stage of each chain is skewed: the pull-up chain
    # raises the PMOS gate fast and lowers it slowly, and the pull-down chain
    # does the opposite, so that a final device turns off before the other
    # turns on. Each transmission gate is skewed the same way. Its device that
    # turns the final device on is narrow, which slews that edge, and the one
    # that turns it off is wide.
    "pe_iopad_ws.mn0": {"model": "sg13_lv_nmos", "w": 1.00, "l": 0.13, "ng": 1},
    "pe_iopad_ws.mp0": {"model": "sg13_lv_pmos", "w": 2.00, "l": 0.13, "ng": 1},
    "pe_iopad_ws.mn1": {"model": "sg13_lv_nmos", "w": 1.00, "l": 0.13, "ng": 1},
    "pe_iopad_ws.mp1": {"model": "sg13_lv_pmos", "w": 2.00, "l": 0.13, "ng": 1},
    "pe_iopad_ws.mnl1": {"model": "sg13_hv_nmos", "w": 2.00, "l": 0.45, "ng": 1},
    "pe_iopad_ws.mnl2": {"model": "sg13_hv_nmos", "w": 2.00, "l": 0.45, "ng": 1},
    "pe_iopad_ws.mpl1": {"model": "sg13_hv_pmos", "w": 0.30, "l": 0.45, "ng": 1},
    "pe_iopad_ws.mpl2": {"model": "sg13_hv_pmos", "w": 0.30, "l": 0.45, "ng": 1},
    "pe_iopad_ws.mnu1": {"model": "sg13_hv_nmos", "w": 1.00, "l": 0.45, "ng": 1},
    "pe_iopad_ws.mpu1": {"model": "sg13_hv_pmos", "w": 2.00, "l": 0.45, "ng": 1},
    "pe_iopad_ws.mnu2": {"model": "sg13_hv_nmos", "w": 3.00, "l": 0.45, "ng": 1},
    "pe_iopad_ws.mpu2": {"model": "sg13_hv_pmos", "w": 6.00, "l": 0.45, "ng": 1},
    "pe_iopad_ws.mnu3": {"model": "sg13_hv_nmos", "w": 1.00, "l": 0.45, "ng": 1},
    "pe_iopad_ws.mpu3": {"model": "sg13_hv_pmos", "w": 24.00, "l": 0.45, "ng": 4},
    "pe_iopad_ws.mnd1": {"model": "sg13_hv_nmos", "w": 1.00, "l": 0.45, "ng": 1},
    "pe_iopad_ws.mpd1": {"model": "sg13_hv_pmos", "w": 2.00, "l": 0.45, "ng": 1},
    "pe_iopad_ws.mnd2": {"model": "sg13_hv_nmos", "w": 3.00, "l": 0.45, "ng": 1},
    "pe_iopad_ws.mpd2": {"model": "sg13_hv_pmos", "w": 6.00, "l": 0.45, "ng": 1},
    "pe_iopad_ws.mnd3": {"model": "sg13_hv_nmos", "w": 12.00, "l": 0.45, "ng": 2},
    "pe_iopad_ws.mpd3": {"model": "sg13_hv_pmos", "w": 1.00, "l": 0.45, "ng": 1},
    "pe_iopad_ws.mtnu": {"model": "sg13_hv_nmos", "w": 1.00, "l": 0.45, "ng": 1},
    "pe_iopad_ws.mtpu": {"model": "sg13_hv_pmos", "w": 10.00, "l": 0.45, "ng": 2},
    "pe_iopad_ws.mtnd": {"model": "sg13_hv_nmos", "w": 5.00, "l": 0.45, "ng": 1},
    "pe_iopad_ws.mtpd": {"model": "sg13_hv_pmos", "w": 1.00, "l": 0.45, "ng": 1},
    # Final driver at the kit's 0.6 um pad length, sized for 16 mA at the
    # typical corner with the pad held at the opposite rail, about 4% over.
    "pe_iopad_ws.mpf": {"model": "sg13_hv_pmos", "w": 110.00, "l": 0.60, "ng": 16},
    "pe_iopad_ws.mnf": {"model": "sg13_hv_nmos", "w": 36.00, "l": 0.60, "ng": 8},
    # Clamps held off, equal on both sides
    "pe_iopad_ws.mcn": {"model": "sg13_hv_nmos", "w": 20.00, "l": 0.60, "ng": 4},
    "pe_iopad_ws.mcp": {"model": "sg13_hv_pmos", "w": 20.00, "l": 0.60, "ng": 4},
}

# Bench loads in F
LOADS = {
    "unit_delay": 5e-15,
    "filter_spikes": 5e-15,
}

# Kit limits for sg13_lv and sg13_hv devices, in um
LIMITS = {
    "sg13_lv_nmos": {"wmin": 0.15, "lmin": 0.13, "lmax": 10.0},
    "sg13_lv_pmos": {"wmin": 0.15, "lmin": 0.13, "lmax": 10.0},
    "sg13_hv_nmos": {"wmin": 0.30, "lmin": 0.45, "lmax": 10.0},
    "sg13_hv_pmos": {"wmin": 0.30, "lmin": 0.40, "lmax": 10.0},
}

GRID_UM = 0.005


class SizeError(ValueError):
    pass


def check_entry(key, entry):
    """Raise SizeError unless entry is a drawable device of the kit."""
    if not isinstance(entry, dict):
        raise SizeError(f"{key}: entry is not a table")
    model = entry.get("model")
    if model not in LIMITS:
        raise SizeError(f"{key}: unknown model {model!r}")
    for field in ("w", "l"):
        value = entry.get(field)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizeError(f"{key}: {field} is not a number: {value!r}")
        if abs(value / GRID_UM - round(value / GRID_UM)) > 1e-6:
            raise SizeError(f"{key}: {field} = {value} is off the {GRID_UM} um grid")
    limit = LIMITS[model]
    if entry["w"] < limit["wmin"]:
        raise SizeError(f"{key}: w = {entry['w']} is below {limit['wmin']} um")
    if not limit["lmin"] <= entry["l"] <= limit["lmax"]:
        raise SizeError(f"{key}: l = {entry['l']} is outside {limit['lmin']} to {limit['lmax']} um")
    ng = entry.get("ng")
    if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
        raise SizeError(f"{key}: ng is not a positive integer: {ng!r}")


def device(key, table=None):
    """Return the checked entry of one device, such as 'pe_sfdly_1.mn1'."""
    table = DEVICES if table is None else table
    if key not in table:
        raise SizeError(f"{key}: no such entry in the size table")
    check_entry(key, table[key])
    return table[key]


def format_um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def write_tcl(path, table=None):
    """Write the array pd that the schematics read with tcleval()."""
    table = DEVICES if table is None else table
    lines = ["# generated by peak_damper.sizes from the size table; do not edit"]
    for key in sorted(table):
        entry = device(key, table)
        for field in ("w", "l"):
            lines.append(f"set pd({key}.{field}) {format_um(entry[field])}")
        lines.append(f"set pd({key}.ng) {entry['ng']}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python -m peak_damper.sizes OUT.tcl")
    try:
        write_tcl(sys.argv[1])
    except SizeError as error:
        sys.exit(f"size table: {error}")
