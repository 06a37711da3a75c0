# pe_iopad_ws layout: klayout -zz -rd out=build/gds/pe_iopad_ws.gds -r layout/pe_iopad_ws.py

import os
import sys
from dataclasses import dataclass

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pad_template as pad  # noqa: E402
from pads import (CONT, CONT_ACTIV, NWELL_ACTIV, NWELL_HV_ACTIV, NWELL_LV_TIE, POLY_CONT,  # noqa: E402
                  POLY_ENDCAP, PSD_GATE, PSD_HV_GATE, PSD_TIE, TAP_WIDTH, TGO_ACTIV, PadCell,
                  column_pitch, sizes)

CELL = "pe_iopad_ws"
out = globals().get("out") or f"build/gds/{CELL}.gds"


def entry(name):
    return sizes.device(f"{CELL}.{name}")


def finger(name):
    return entry(name)["w"] / entry(name)["ng"]


PAD_X1, PAD_Y1, PAD_X2, PAD_Y2 = pad.PAD_PIN
VSS_LOW, _, VSS_MIDDLE, VSS_TOP = pad.RAILS["VSS"]["Metal3"]
IOVDD_LOW, IOVDD_HIGH = pad.RAILS["IOVDD"]["Metal3"]
VDD_TOP = pad.RAILS["VDD"]["Metal3"][0]
VBN_Y = sum(pad.BIAS["VBN"]) / 2
VBP_Y = sum(pad.BIAS["VBP"]) / 2

# Metal widths and insets
STRAP = 0.60
STRAP_INSET = 0.15
STRAP_GAP = 0.30
SOURCE_STACK = 0.30
STACK_INSET = 0.10
ROUTE = 0.20
JUMPER = 0.26
LANDING_STUB = 0.35
ROUTE_CLEARANCE = 1.0

# Final driver and clamps. The NMOS pair sits under the lowest VSS rail and
# the PMOS pair under the lower IOVDD rail, so that every source reaches its
# rail through Via2 on its own strap. The PMOS drains fall to PAD in a trunk
# beside the NMOS guard ring.
NMOS_BOTTOM = VSS_LOW[0] - 0.5
MCN_X = 44.0
MNF_X = 51.0
PMOS_BOTTOM = IOVDD_LOW[0] + 0.5
MCP_X = 16.0
MPF_X = 22.0
PMOS_BUS = 2.0
TRUNK_MARGIN = 1.0
RING_MARGIN = 2.0
RING_GAP = 0.6
RING_TOP_GAP = 1.0
WIDE_METAL1_SPACE = 0.6   # M1.f beside the trunk

# Pre-driver rows: PMOS under the upper IOVDD rail, NMOS under the middle VSS
# rail, and a channel between them that the bias lines cross on Metal3. The
# rows sit 1 um right of the cell's centre, so that A's route falls inside
# its pin.
PREDRIVER_X = pad.WIDTH / 2 + 1.0
P_TOP = IOVDD_HIGH[1] - 2.0
N_BOTTOM = VSS_MIDDLE[0] + 2.0
STAGE_GAP = 1.2
TIE_GAP = 0.05

# Chains as (route, direction, inverter PMOS and NMOS prefixes, transmission gate PMOS and NMOS)
CHAINS = (("pgate", -1, "mpu", "mnu", "mtpu", "mtnu"),
          ("ngate", 1, "mpd", "mnd", "mtpd", "mtnd"))
P_NAMES = ("mpl1", "mpl2", "mpu1", "mpu2", "mpu3", "mpd1", "mpd2", "mpd3", "mtpu", "mtpd")
N_NAMES = ("mnl1", "mnl2", "mnu1", "mnu2", "mnu3", "mnd1", "mnd2", "mnd3", "mtnu", "mtnd")
P_STRIP_TOP = P_TOP - max(finger(name) for name in P_NAMES) - PSD_HV_GATE - PSD_TIE
N_STRIP_BOTTOM = N_BOTTOM + max(finger(name) for name in N_NAMES) + PSD_HV_GATE + PSD_TIE + TIE_GAP
OUT_JOIN_Y = P_STRIP_TOP - TAP_WIDTH - 0.5

# Channel levels: chain inputs on the gate bars, PMOS drain joiners, and the
# two poly crossings of the level shifter
BAR_BOTTOM = P_TOP + POLY_ENDCAP
PAD_Y = BAR_BOTTOM + CONT / 2 + POLY_CONT
JOIN_Y = P_TOP + 0.72
CROSS_LOW = P_TOP + 1.40
CROSS_HIGH = P_TOP + 2.00
LS_SPLIT = 1.0
CROSS_OFFSET = 0.40
BIAS_OFFSET = 0.75

# Input buffer: NMOS under the top VSS rail, PMOS under the VDD rail
LV_N_BOTTOM = VSS_TOP[1] - 3.0
LV_P_BOTTOM = VDD_TOP[0] + 0.5
LV_PAD_Y = LV_N_BOTTOM + 2.3
LV_M2_Y = LV_PAD_Y + 0.8
LV_TIE_GAP = PSD_GATE + PSD_TIE + TIE_GAP
A_OFFSET = 0.80

# Thick gate oxide inset from the cell's sides
TGO_SIDE = 1.0


@dataclass
class Stage:
    """Where a drawn pre-driver stage is reached, in um."""

    input_x: float
    output_x: float
    far_x: float


def frame(cell):
    """Boundary, rails and their links, bias lines, pins, and the side straps."""
    cell.boundary()
    cell.rails()
    for net, (y1, y2) in pad.BIAS.items():
        cell.pin(pad.BIAS_LAYER, net, 0, y1, pad.WIDTH, y2)
    cell.stack(PAD_X1, PAD_Y1, PAD_X2, PAD_Y2, "Metal1", pad.PAD_LAYER)
    cell.pin(pad.PAD_LAYER, "PAD", *pad.PAD_PIN)
    cell.pin(pad.INPUT_LAYER, "A", *pad.INPUT_PIN)

    # The top VSS rails and the VDD Metal3 rail overlap no band of their net
    # on the next metal, so each meets it in the Metal3 gap under VDD.
    for x1, x2 in ((6.0, 10.0), (70.0, 74.0)):
        cell.link_rails("VSS", VSS_TOP, pad.RAILS["VSS"]["Metal4"][3], x1, x2)
    for x1, x2 in ((12.0, 16.0), (64.0, 68.0)):
        cell.link_rails("VDD", VDD_TOP, pad.RAILS["VDD"]["Metal4"][0], x1, x2)

    # VSS spines and IOVDD straps
    for x1, x2 in ((1.0, 3.0), (77.0, 79.0)):
        cell.add("Metal2", x1, VSS_LOW[0], x2, VSS_TOP[1])
        for y1, y2 in pad.RAILS["VSS"]["Metal3"]:
            cell.vias("Via2", x1, y1 + STRAP_GAP, x2, y2 - STRAP_GAP)
    for x1, x2 in ((4.0, 6.0), (74.0, 76.0)):
        cell.add("Metal2", x1, IOVDD_LOW[0], x2, IOVDD_HIGH[1])
        for y1, y2 in (IOVDD_LOW, IOVDD_HIGH):
            cell.vias("Via2", x1, y1 + STRAP_GAP, x2, y2 - STRAP_GAP)


# Final stage


def rail_stacks(cell, ring, rail, gate_x):
    """Via stacks from a guard ring's sides and top into its rail, clear of the gate route."""
    x1, y1, x2, y2 = ring
    # The side stacks stop short of the top's, so that their cuts keep Via1.b.
    low = max(y1 + TAP_WIDTH, rail[0]) + STACK_INSET
    high = y2 - TAP_WIDTH - 0.5
    cell.stack(x1, low, x1 + TAP_WIDTH, high)
    cell.stack(x2 - TAP_WIDTH, low, x2, high)
    for left, right in ((x1 + TAP_WIDTH + 0.5, gate_x - ROUTE_CLEARANCE),
                        (gate_x + ROUTE_CLEARANCE, x2 - TAP_WIDTH - 0.5)):
        cell.stack(left, y2 - TAP_WIDTH, right, y2)


def power_pair(cell, clamp, driver, rail, bus_bottom, gate_x):
    """Straps of a clamp and a final device: sources to the rail, drains down to a bus.

    Both devices have an even finger count, so their outer columns are
    sources. The clamp's gate is tied to its sources over its gate bar.
    Returns the driver's gate landing and the top of both gate bars.
    """
    bus_top = clamp.y1 - STRAP_GAP
    for device in (clamp, driver):
        for index, x in enumerate(device.columns):
            cell.finger_strap(device, index, STRAP, STRAP_INSET)
            if index % 2:
                cell.vline("Metal1", x, bus_bottom, device.y1, STRAP)
                cell.vline("Metal2", x, bus_top, device.y1 + STRAP_INSET, STRAP)
            else:
                cell.vias("Via2", x - STRAP / 2, max(device.y1, rail[0]) + STRAP_INSET,
                          x + STRAP / 2, device.y2 - STRAP_INSET)
    cell.add("Metal1", clamp.x1, bus_bottom, driver.x2, bus_top)
    cell.vias("Via1", clamp.x1, bus_bottom, driver.x2, bus_top)

    clamp_bar = cell.gate_bar(clamp)
    middle = sum(clamp_bar) / 2
    cell.hline("Metal1", clamp.columns[0] - STRAP / 2, clamp.columns[-1] + STRAP / 2, middle, JUMPER)
    for x in clamp.columns[::2]:
        cell.vline("Metal1", x, clamp.y2, middle, STRAP)

    driver_bar = cell.gate_bar(driver)
    if not driver.gates[0][0] < gate_x < driver.gates[-1][1]:
        raise ValueError(f"{driver.key}: the gate route at x {gate_x} misses the gate bar")
    landing = sum(driver_bar) / 2
    cell.via1(gate_x, landing)
    return landing, max(clamp_bar[1], driver_bar[1])


def final_nmos(cell, gate_x):
    """The NMOS driver and clamp in one substrate guard ring, drains straight down to PAD."""
    mcn = cell.device(f"{CELL}.mcn", MCN_X, NMOS_BOTTOM)
    mnf = cell.device(f"{CELL}.mnf", MNF_X, NMOS_BOTTOM)
    ring_bottom = PAD_Y2 + RING_GAP
    bus_bottom = ring_bottom + TAP_WIDTH + STRAP_GAP
    landing, bar_top = power_pair(cell, mcn, mnf, VSS_LOW, bus_bottom, gate_x)
    cell.add("Metal2", mcn.x1, PAD_Y1, mnf.x2, NMOS_BOTTOM - STRAP_GAP)

    ring = (mcn.x1 - RING_MARGIN, ring_bottom, mnf.x2 + RING_MARGIN, bar_top + RING_TOP_GAP + TAP_WIDTH)
    cell.tap_ring("ptap", *ring)
    rail_stacks(cell, ring, VSS_LOW, gate_x)
    return ring, landing


def final_pmos(cell, gate_x):
    """The PMOS driver and clamp in an IOVDD NWell with its guard ring, drains down a trunk to PAD."""
    mcp = cell.device(f"{CELL}.mcp", MCP_X, PMOS_BOTTOM)
    mpf = cell.device(f"{CELL}.mpf", MPF_X, PMOS_BOTTOM)
    trunk = (mcp.x1 - TRUNK_MARGIN, mpf.x2 + TRUNK_MARGIN)
    bus_top = PMOS_BOTTOM - STRAP_GAP
    bus_bottom = bus_top - PMOS_BUS
    ring_bottom = bus_bottom - STRAP_GAP - TAP_WIDTH
    landing, bar_top = power_pair(cell, mcp, mpf, IOVDD_LOW, bus_bottom, gate_x)

    # Trunk to PAD, Metal1 only below the guard ring
    cell.add("Metal2", trunk[0], PAD_Y1, trunk[1], bus_top)
    cell.add("Metal1", trunk[0], bus_bottom, trunk[1], bus_top)
    cell.vias("Via1", trunk[0], bus_bottom, trunk[1], bus_top)
    cell.add("Metal1", trunk[0], PAD_Y1, trunk[1], ring_bottom - WIDE_METAL1_SPACE)
    cell.vias("Via1", trunk[0], ring_bottom - WIDE_METAL1_SPACE - PMOS_BUS, trunk[1], ring_bottom - WIDE_METAL1_SPACE)

    ring = (trunk[0] - RING_MARGIN, ring_bottom, trunk[1] + RING_MARGIN, bar_top + RING_TOP_GAP + TAP_WIDTH)
    cell.tap_ring("ntap", *ring)
    rail_stacks(cell, ring, IOVDD_LOW, gate_x)
    cell.add("NWell", ring[0] - NWELL_HV_ACTIV, ring[1] - NWELL_HV_ACTIV, ring[2] + NWELL_HV_ACTIV, ring[3] + NWELL_HV_ACTIV)
    for device in (mcp, mpf):
        cell.add("pSD", device.x1 - PSD_HV_GATE, device.y1 - PSD_HV_GATE, device.x2 + PSD_HV_GATE, device.y2 + PSD_HV_GATE)
    return landing


# Pre-driver


def from_input(device, direction):
    """A device's contact columns counted from its input side."""
    return device.columns if direction > 0 else device.columns[::-1]


def p_source(cell, device, x):
    """A pre-driver PMOS source: Metal1 down to the NWell tie, and a stack to IOVDD where it fits."""
    cell.vline("Metal1", x, P_STRIP_TOP, device.y1, CONT)
    if device.y2 - device.y1 > SOURCE_STACK + 2 * STACK_INSET:
        cell.stack(x - SOURCE_STACK / 2, device.y1 + STACK_INSET, x + SOURCE_STACK / 2, device.y2 - STACK_INSET)


def n_source(cell, device, x):
    """A pre-driver NMOS source: Metal1 up to the substrate tie, and a stack to VSS.

    The stack ends lower at the top, which keeps its Metal2 clear of the
    level shifter's gate landings.
    """
    cell.vline("Metal1", x, device.y2, N_STRIP_BOTTOM, CONT)
    cell.stack(x - SOURCE_STACK / 2, device.y1 + STACK_INSET, x + SOURCE_STACK / 2, device.y2 - 2 * STACK_INSET)


def inverter(cell, rows, p_name, n_name, column_x, direction):
    """A chain inverter whose input column is at column_x, growing along direction.

    Columns alternate source and drain from the input side. The first drain
    column crosses the channel, and further PMOS drains join it on a Metal1
    line above the PMOS. Every finger reaches a poly bar just above the PMOS,
    which takes the input on a contact over the input column.
    """
    p = cell.device_at(f"{CELL}.{p_name}", column_x, direction, P_TOP - finger(p_name))
    n = cell.device_at(f"{CELL}.{n_name}", column_x, direction, N_BOTTOM)
    rows["p"].append(p)
    rows["n"].append(n)
    output_x = column_x + direction * p.pitch
    for index, x in enumerate(from_input(p, direction)):
        if index % 2 == 0:
            p_source(cell, p, x)
        elif index > 1:
            cell.vline("Metal1", x, P_TOP, JOIN_Y + CONT / 2, CONT)
            cell.hline("Metal1", output_x, x, JOIN_Y, CONT)
    for index, x in enumerate(from_input(n, direction)):
        if index % 2 == 0:
            n_source(cell, n, x)
        elif index > 1:
            raise ValueError(f"{n_name}: NMOS drains beyond the first are not joined")
    cell.vline("Metal1", output_x, P_TOP, N_BOTTOM, CONT)

    gates = p.gates + n.gates
    far = max(x2 for _, x2 in gates) if direction > 0 else min(x1 for x1, _ in gates)
    half = CONT / 2 + POLY_CONT
    cell.add("GatPoly", column_x - direction * half, BAR_BOTTOM, far, BAR_BOTTOM + 2 * half)
    for x1, x2 in n.gates:
        cell.add("GatPoly", x1, BAR_BOTTOM, x2, N_BOTTOM)
    cell.poly_contact(column_x, PAD_Y)
    far_x = max(p.x2, n.x2) if direction > 0 else min(p.x1, n.x1)
    return Stage(column_x, output_x, far_x)


def transmission_gate(cell, rows, p_name, n_name, column_x, direction, shaped):
    """A transmission gate from column_x, or with shaped False the plain pad's metal in its place.

    The PMOS columns alternate input and output so that the last one is an
    output, and the NMOS continues one column further from that output's x.
    Outputs leave on Metal2 down through the PMOS row to a joiner under the
    NWell tie, where the route to the final gate starts. Returns the route's
    x and the x that the input wire must reach.
    """
    p_entry = entry(p_name)
    last = column_x + direction * p_entry["ng"] * column_pitch(p_entry)
    if not shaped:
        cell.via1(last, PAD_Y)
        cell.vline("Metal2", last, OUT_JOIN_Y, PAD_Y, ROUTE)
        return last, last

    p = cell.device_at(f"{CELL}.{p_name}", column_x, direction, P_TOP - finger(p_name))
    n = cell.device_at(f"{CELL}.{n_name}", last, direction, N_BOTTOM)
    rows["p"].append(p)
    rows["n"].append(n)
    columns = from_input(p, direction)
    outputs = columns[len(columns) - 1::-2]
    n_input = from_input(n, direction)[1]
    for x in columns:
        if x in outputs:
            cell.stack(x - SOURCE_STACK / 2, p.y1 + STACK_INSET, x + SOURCE_STACK / 2, p.y2 - STACK_INSET, "Metal1", "Metal2")
            cell.vline("Metal2", x, OUT_JOIN_Y, p.y2 - STACK_INSET, SOURCE_STACK)
        else:
            cell.vline("Metal1", x, P_TOP, PAD_Y + JUMPER / 2, CONT)
    cell.hline("Metal2", min(outputs), max(outputs), OUT_JOIN_Y, SOURCE_STACK)
    cell.stack(last - SOURCE_STACK / 2, n.y1 + STACK_INSET, last + SOURCE_STACK / 2, n.y2 - STACK_INSET, "Metal1", "Metal2")
    cell.vline("Metal2", last, p.y2 - STACK_INSET, n.y2 - STACK_INSET, ROUTE)
    cell.vline("Metal1", n_input, PAD_Y - JUMPER / 2, N_BOTTOM, CONT)

    # PMOS gates to VBP on the input side
    half = CONT / 2 + POLY_CONT
    bias_x = column_x - direction * BIAS_OFFSET
    far = max(x2 for _, x2 in p.gates) if direction > 0 else min(x1 for x1, _ in p.gates)
    cell.add("GatPoly", bias_x - direction * half, BAR_BOTTOM, far, BAR_BOTTOM + 2 * half)
    cell.vline("GatPoly", bias_x, BAR_BOTTOM, VBP_Y + half, 2 * half)
    cell.poly_contact(bias_x, VBP_Y)
    cell.point_stack(bias_x, VBP_Y)

    # NMOS gate to VBN beyond its input column
    (x1, x2), = n.gates
    bias_x = n_input + direction * BIAS_OFFSET
    cell.add("GatPoly", x1, VBN_Y - half, x2, N_BOTTOM)
    cell.hline("GatPoly", (x1 + x2) / 2, bias_x, VBN_Y, 2 * half)
    cell.poly_contact(bias_x, VBN_Y)
    cell.point_stack(bias_x, VBN_Y)
    return last, n_input


def level_shifter(cell, rows, x_center):
    """The cross-coupled pair: ls drains left of x_center, ls_n drains right.

    Each PMOS gate reaches the other side's drain on a poly line that passes
    under its own drain column. The NMOS gates take a_n and a_b from above.
    Returns the ls column, the two NMOS gate landings and the Activ extent.
    """
    ls_x = x_center - LS_SPLIT / 2
    ls_n_x = x_center + LS_SPLIT / 2
    devices = {}
    for name, x, direction in (("mpl2", ls_x, -1), ("mnl2", ls_x, -1), ("mpl1", ls_n_x, 1), ("mnl1", ls_n_x, 1)):
        pmos = name.startswith("mp")
        device = cell.device_at(f"{CELL}.{name}", x, direction, P_TOP - finger(name) if pmos else N_BOTTOM)
        source = from_input(device, direction)[1]
        (p_source if pmos else n_source)(cell, device, source)
        rows["p" if pmos else "n"].append(device)
        devices[name] = device
    for x in (ls_x, ls_n_x):
        cell.vline("Metal1", x, P_TOP, N_BOTTOM, CONT)

    # Cross-coupled PMOS gates
    half = CONT / 2 + POLY_CONT
    for name, level, contact_x, target_x in (("mpl2", CROSS_LOW, ls_x + CROSS_OFFSET, ls_n_x),
                                             ("mpl1", CROSS_HIGH, ls_n_x - CROSS_OFFSET, ls_x)):
        (x1, x2), = devices[name].gates
        cell.add("GatPoly", x1, P_TOP, x2, level + half)
        cell.hline("GatPoly", (x1 + x2) / 2, contact_x, level, 2 * half)
        cell.poly_contact(contact_x, level)
        cell.hline("Metal1", contact_x, target_x, level, JUMPER)

    # NMOS gates from the input buffer
    landings = []
    for name in ("mnl2", "mnl1"):
        bar = cell.gate_bar(devices[name])
        (x1, x2), = devices[name].gates
        x, y = (x1 + x2) / 2, sum(bar) / 2
        cell.via1(x, y)
        cell.vline("Metal1", x, y, y + LANDING_STUB, JUMPER)
        landings.append((x, y))
    left = min(devices["mpl2"].x1, devices["mnl2"].x1)
    right = max(devices["mpl1"].x2, devices["mnl1"].x2)
    return ls_x, landings, left, right


def predriver(cell, shaped):
    """Level shifter, both inverter chains and the two transmission gates.

    The pull-up chain grows to the left of the level shifter and the
    pull-down chain to the right, each ending in its transmission gate.
    Returns the x of the pgate and ngate routes and the level shifter's
    NMOS gate landings.
    """
    rows = {"p": [], "n": []}
    ls_x, landings, left, right = level_shifter(cell, rows, PREDRIVER_X)

    routes = {}
    for net, direction, p_prefix, n_prefix, p_gate, n_gate in CHAINS:
        edge = left if direction < 0 else right
        stages = []
        for k in (1, 2, 3):
            column_x = edge + direction * (STAGE_GAP + CONT / 2 + CONT_ACTIV)
            stages.append(inverter(cell, rows, f"{p_prefix}{k}", f"{n_prefix}{k}", column_x, direction))
            edge = stages[-1].far_x
        column_x = edge + direction * (STAGE_GAP + CONT / 2 + CONT_ACTIV)
        routes[net], end_x = transmission_gate(cell, rows, p_gate, n_gate, column_x, direction, shaped)

        # Stage to stage at the input level
        ends = [stage.input_x for stage in stages[1:]] + [end_x]
        for stage, x in zip(stages, ends):
            cell.hline("Metal1", stage.output_x, x, PAD_Y, JUMPER)

        # ls to the first stage on Metal2
        first = stages[0].input_x
        cell.via1(first, PAD_Y)
        cell.hline("Metal1", first, first - direction * LANDING_STUB, PAD_Y, JUMPER)
        cell.hline("Metal2", first, ls_x, PAD_Y, JUMPER)
    cell.via1(ls_x, PAD_Y)

    # Row wells, implants and ties
    p_left = min(device.x1 for device in rows["p"])
    p_right = max(device.x2 for device in rows["p"])
    n_left = min(device.x1 for device in rows["n"])
    n_right = max(device.x2 for device in rows["n"])
    strip = (p_left - 1.0, P_STRIP_TOP - TAP_WIDTH, p_right + 1.0, P_STRIP_TOP)
    cell.tap_strip("ntap", *strip)
    cell.add("NWell", strip[0] - NWELL_HV_ACTIV, strip[1] - NWELL_HV_ACTIV, strip[2] + NWELL_HV_ACTIV, (P_TOP + N_BOTTOM) / 2)
    cell.add("pSD", p_left - PSD_HV_GATE, P_STRIP_TOP + PSD_TIE, p_right + PSD_HV_GATE, P_TOP + PSD_HV_GATE)
    cell.tap_strip("ptap", n_left - 1.0, N_STRIP_BOTTOM, n_right + 1.0, N_STRIP_BOTTOM + TAP_WIDTH)
    return routes, landings


# Input buffer


def input_buffer(cell, landings):
    """The two sg13_lv inverters, A to a_n and a_n to a_b, with their drains over the level shifter's gates."""
    devices = []
    inputs = []
    for (x, y), (n_name, p_name) in zip(landings, (("mn0", "mp0"), ("mn1", "mp1"))):
        n = cell.device_at(f"{CELL}.{n_name}", x, -1, LV_N_BOTTOM)
        p = cell.device_at(f"{CELL}.{p_name}", x, -1, LV_P_BOTTOM)
        devices += [n, p]
        source = n.columns[0]
        cell.vline("Metal1", source, n.y1 - LV_TIE_GAP, n.y1, CONT)
        cell.vline("Metal1", source, p.y2, p.y2 + LV_TIE_GAP, CONT)
        for device in (n, p):
            cell.stack(source - SOURCE_STACK / 2, device.y1 + STACK_INSET, source + SOURCE_STACK / 2, device.y2 - STACK_INSET)
        cell.vline("Metal1", x, n.y1, p.y2, CONT)
        (x1, x2), = n.gates
        cell.add("GatPoly", x1, n.y2, x2, p.y1)
        cell.hline("GatPoly", source, (x1 + x2) / 2, LV_PAD_Y, CONT + 2 * POLY_CONT)
        cell.poly_contact(source, LV_PAD_Y)
        inputs.append(source)

        # Drain down to the level shifter
        cell.via1(x, LV_M2_Y)
        cell.vline("Metal2", x, y, LV_M2_Y, ROUTE)
    cell.hline("Metal1", landings[0][0], inputs[1], LV_PAD_Y, JUMPER)

    # A from its pin
    a_x = inputs[0] - A_OFFSET
    cell.via1(a_x, LV_PAD_Y)
    cell.hline("Metal1", a_x, inputs[0], LV_PAD_Y, JUMPER)
    cell.vline("Metal2", a_x, LV_PAD_Y, pad.INPUT_PIN[1] + 1.0, JUMPER)

    # Ties, well and implant
    left = min(device.x1 for device in devices) - 0.6
    right = max(device.x2 for device in devices) + 0.6
    n_bottom = min(device.y1 for device in devices)
    p_top = max(device.y2 for device in devices)
    cell.tap_strip("ptap", left, n_bottom - LV_TIE_GAP - TAP_WIDTH, right, n_bottom - LV_TIE_GAP)
    cell.tap_strip("ntap", left, p_top + LV_TIE_GAP, right, p_top + LV_TIE_GAP + TAP_WIDTH)
    nwell_top = p_top + LV_TIE_GAP + TAP_WIDTH + NWELL_LV_TIE + TIE_GAP
    cell.add("NWell", left - NWELL_ACTIV, LV_P_BOTTOM - 1.0, right + NWELL_ACTIV, nwell_top)
    pmos = devices[1::2]
    cell.add("pSD", min(d.x1 for d in pmos) - PSD_GATE, LV_P_BOTTOM - PSD_GATE, max(d.x2 for d in pmos) + PSD_GATE, p_top + PSD_GATE)


def draw(shaped=True):
    cell = PadCell(CELL)
    frame(cell)
    routes, landings = predriver(cell, shaped)
    input_buffer(cell, landings)
    pgate_y = final_pmos(cell, routes["pgate"])
    nmos_ring, ngate_y = final_nmos(cell, routes["ngate"])
    cell.vline("Metal2", routes["pgate"], pgate_y, OUT_JOIN_Y, ROUTE)
    cell.vline("Metal2", routes["ngate"], ngate_y, OUT_JOIN_Y, ROUTE)

    # Thick gate oxide over every sg13_hv device and tie
    tgo_top = N_STRIP_BOTTOM + TAP_WIDTH + TGO_ACTIV + 0.2
    cell.add("ThickGateOx", TGO_SIDE, nmos_ring[1] - TGO_ACTIV - TIE_GAP, pad.WIDTH - TGO_SIDE, tgo_top)
    return cell


draw().write(out)
