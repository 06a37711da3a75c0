# pe_psf_4 layout: klayout -zz -rd out=build/gds/pe_psf_4.gds -r layout/pe_psf_4.py

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import row_template as row  # noqa: E402
from cells import VIA1_METAL1, VIA1_METAL2, VIA1_SIZE, RowCell, sizes  # noqa: E402
from stage import activ_span, draw_stage  # noqa: E402

CELL = "pe_psf_4"
out = globals().get("out") or f"build/gds/{CELL}.gds"


class LayoutError(ValueError):
    pass


def entry(name):
    return sizes.device(f"{CELL}.{name}")


# Rules of the kit deck that place the shapes, in um
ACTIV_SPACE = 0.21        # Act.b
POLY_ENDCAP = 0.18        # Gat.c
POLY_SPACE = 0.18         # Gat.b
POLY_ACTIV = 0.07         # Gat.d
CONT = 0.16               # Cnt.a
CONT_ACTIV = 0.07         # Cnt.c
CONT_GATE = 0.11          # Cnt.f
POLY_CONT_ACTIV = 0.14    # Cnt.e
METAL1_WIDTH = 0.16       # M1.a
METAL1_SPACE = 0.18       # M1.b
METAL1_END = 0.05         # M1.c1
METAL1_AREA = 0.09        # M1.d
WIDE_METAL1_SPACE = 0.22  # M1.e, beside a rail over more than 1 um
METAL2_WIDTH = 0.20       # Mn.a
METAL2_SPACE = 0.21       # Mn.b
NWELL_ACTIV = 0.31        # NW.c and NW.d
PSD_GATE = 0.30           # pSD.i and pSD.j
VIA1_APART = 0.42         # Via1 of two nets, which Magic merges at V1.b
POLY_PAD = CONT + 2 * 0.07  # Cnt.d all round

# A Via1 landing: half its length and half its width
LANDING = VIA1_SIZE / 2 + VIA1_METAL1[1]
LANDING_SIDE = VIA1_SIZE / 2 + VIA1_METAL1[0]
TRACK_END = VIA1_SIZE / 2 + VIA1_METAL2[1]

HEIGHT = row.HEIGHT
RAIL_EDGE = row.RAIL_WIDTH / 2
N_ROW_TOP = row.NWELL_BOTTOM - NWELL_ACTIV
P_ROW_BOTTOM = row.NWELL_BOTTOM + NWELL_ACTIV
LOW_N_BOTTOM = row.PTAP_PSD_HALF + PSD_GATE

# Rows of the gate blocks: the S track, the SB track, NMOS and PMOS
S_TRACK = RAIL_EDGE + WIDE_METAL1_SPACE + METAL1_WIDTH / 2
SB_TRACK = S_TRACK + METAL1_WIDTH + METAL1_SPACE
N_BOTTOM = SB_TRACK + CONT / 2 + POLY_CONT_ACTIV
P_TOP = row.PSD_TOP - PSD_GATE

# Metal2 tracks at their pitch down from the top. R7 lands next to VDD's rail,
# R2 over the SB track; R2 meets the NMOS contacts, R5 to R7 the PMOS contacts
# and R3 and R4 stubs of Metal1 between the rows. R1 only passes.
# There is no R0: a track below R1 would come within M2.b of the grid's via
# pads on VSS's rail. Eight tracks would just fill the window between the two
# keep-outs, but R7 cannot move up, because its Metal1 landings would then
# come within M1.b of VDD's rail.
TRACK_PITCH = METAL2_WIDTH + METAL2_SPACE
R7 = HEIGHT - RAIL_EDGE - METAL1_SPACE - LANDING_SIDE
R1, R2, R3, R4, R5, R6, R7 = (R7 - (7 - k) * TRACK_PITCH for k in range(1, 8))
if R2 - LANDING_SIDE < SB_TRACK + METAL1_WIDTH / 2 + METAL1_SPACE - 1e-9:
    raise LayoutError(f"{CELL}: the Metal2 tracks do not clear the SB track")
METAL2_WINDOW = (row.RAIL_METAL2_KEEPOUT, HEIGHT - row.RAIL_METAL2_KEEPOUT)


# Size checks: the rows above are drawn for these devices.
TG_N = {"t1": "mnt1", "t2": "mnt2", "t3": "mnt3", "t4": "mnt4", "t5": "mnt5", "t6": "mnt6",
        "c1": "mnc1", "c2": "mnc2", "c3": "mnc3", "c4": "mnc4", "c5": "mnc5", "c6": "mnc6"}
TG_P = {name: key.replace("mn", "mp") for name, key in TG_N.items()}
tg_n = [entry(key) for key in TG_N.values()]
tg_p = [entry(key) for key in TG_P.values()]
GATE = tg_n[0]["l"]
W_N = tg_n[0]["w"]
W_P = tg_p[0]["w"]
if any(device["l"] != GATE for device in tg_n + tg_p):
    raise LayoutError(f"{CELL}: the transmission gates share a column pitch, so they need one gate length")
if any(device["w"] != W_N for device in tg_n) or any(device["w"] != W_P for device in tg_p):
    raise LayoutError(f"{CELL}: the transmission gates share rows, so their NMOS and their PMOS need one width each")
if not 0.30 <= W_N <= N_ROW_TOP - N_BOTTOM + 1e-9:
    raise LayoutError(f"{CELL}: transmission-gate NMOS of {W_N} um does not fit between the SB track and NWell "
                      f"(0.30 to {N_ROW_TOP - N_BOTTOM:.2f} um)")
# The lowest PMOS contact clears an NMOS stub to R4 and still meets R5's landing.
p_bottom_range = (R4 + LANDING_SIDE + METAL1_SPACE - CONT_ACTIV, R5 + LANDING_SIDE - CONT_ACTIV)
if not p_bottom_range[0] - 1e-9 <= P_TOP - W_P <= p_bottom_range[1] + 1e-9:
    raise LayoutError(f"{CELL}: transmission-gate PMOS of {W_P} um does not fit the row's landings "
                      f"({P_TOP - p_bottom_range[1]:.2f} to {P_TOP - p_bottom_range[0]:.2f} um)")

# Contacted column pitch and the gate's place in it
PITCH = CONT + 2 * CONT_GATE + GATE
CONT_EDGE = CONT / 2 + CONT_ACTIV


def gate_x(column):
    return column + CONT / 2 + CONT_GATE + GATE / 2


def contact_rows(bottom, width):
    """Bottoms of the contact rows that the PCell draws in a device of this width."""
    count = max(1, math.floor((width - 2 * CONT_ACTIV + 0.18) / (CONT + 0.18) + 1e-9))
    if count == 1:
        return [bottom + (width - CONT) / 2]
    step = (width - 2 * CONT_ACTIV - CONT) / (count - 1)
    return [bottom + CONT_ACTIV + k * step for k in range(count)]


P_BOTTOM = P_TOP - W_P
N_CONT = (contact_rows(N_BOTTOM, W_N)[0], contact_rows(N_BOTTOM, W_N)[-1] + CONT)
P_CONT = (contact_rows(P_BOTTOM, W_P)[0], contact_rows(P_BOTTOM, W_P)[-1] + CONT)
P_STRIP = (P_CONT[0] - METAL1_END, P_CONT[1] + METAL1_END)


# Horizontal plan, left to right: the four delay stages, the level-1 gates of
# the tap select (blocks B and A) and of the copy, the select inverters, the
# level-2 gates of the tap select (block C) and of the copy (block D), the
# buffers of tap and of copy, and the AND. A column is a contact column's
# centre, and islands keep at least one empty slot of the pitch between them.

stage_left, stage_right = activ_span()
STAGE_PITCH = stage_right - stage_left + ACTIV_SPACE
stage_x = [k * STAGE_PITCH for k in range(4)]
last_column = stage_x[-1] + stage_right - CONT_EDGE

B = [last_column + PITCH * (1 + k) for k in range(3)]
# t2 crosses t1 in a Metal1 column between blocks B and A, so that it needs
# one track from stage 2 instead of two.
T2_CROSS = B[2] + VIA1_APART
A = [T2_CROSS + METAL1_WIDTH / 2 + METAL1_SPACE + LANDING_SIDE + PITCH * k for k in range(3)]
COPY = [A[2] + PITCH * (1 + k) for k in range(5)]

# Select inverters. The S0 pin's landing sits on the S track between the S0
# drain, where the SB track ends, and the shared source.
S0_DRAIN = COPY[4] + PITCH
LANDING_ROW = (RAIL_EDGE + METAL1_SPACE, RAIL_EDGE + METAL1_SPACE + 2 * LANDING_SIDE)
# The landing's top is less than M1.b under the SB track's row, so the two keep
# M1.b apart at their corners.
row_gap = SB_TRACK - METAL1_WIDTH / 2 - LANDING_ROW[1]
DIAGONAL = math.ceil(math.sqrt(max(METAL1_SPACE ** 2 - row_gap ** 2, 0)) / 0.005 - 1e-9) * 0.005
S0_PIN_X = S0_DRAIN + METAL1_WIDTH / 2 + DIAGONAL + LANDING
SOURCE = S0_PIN_X + LANDING + METAL1_SPACE + METAL1_WIDTH / 2
S1_DRAIN = SOURCE + PITCH

# The second inverter of each buffer, and the AND's output inverter, sit
# 0.03 um further out, so that their gates keep Gat.d from a neighbour's
# wider Activ.
INV_OFFSET = 0.03

# Block C reaches the NMOS end of t23 through a Metal1 column in front of it.
# Block D sits INV_OFFSET further on, as far from C as copy's buffer is from
# tap's, so that tap and copy run equal lengths to their buffers.
C_JOIN = S1_DRAIN + METAL1_WIDTH / 2 + METAL1_SPACE + LANDING_SIDE
C = [C_JOIN + LANDING + METAL1_SPACE + METAL1_WIDTH / 2 + k * PITCH for k in range(3)]
D = [C[2] + PITCH * (1 + k) + INV_OFFSET for k in range(3)]

# Buffers: the first drain, the shared source and the second drain
TAP_BUFFER = D[2] + PITCH
COPY_BUFFER = TAP_BUFFER + 3 * PITCH + INV_OFFSET
buffer_end = COPY_BUFFER + 2 * PITCH + INV_OFFSET

# The AND island
NAND = [buffer_end + PITCH] + [buffer_end + PITCH * (2 + k) + INV_OFFSET for k in range(5)]

right_activ = NAND[-1] + CONT_EDGE
sites = math.ceil((right_activ + ACTIV_SPACE / 2) / row.SITE_WIDTH - 1e-9)

cell = RowCell(CELL, sites)
cell.frame()


def box(layer, x1, y1, x2, y2):
    cell.add(layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def m1_v(x, y1, y2):
    cell.vline("Metal1", x, y1, y2, METAL1_WIDTH)


def m1_h(x1, x2, y):
    cell.hline("Metal1", x1, x2, y, METAL1_WIDTH)


def m2_h(x1, x2, y):
    """A Metal2 track between two via centres."""
    cell.hline("Metal2", min(x1, x2) - TRACK_END, max(x1, x2) + TRACK_END, y, METAL2_WIDTH)


def m2_v(x, y1, y2):
    """A Metal2 jog between two tracks."""
    cell.vline("Metal2", x, min(y1, y2) - METAL2_WIDTH / 2, max(y1, y2) + METAL2_WIDTH / 2, METAL2_WIDTH)


def via(x, y, metal1="h", metal2="h"):
    cell.via1(x, y, metal1, metal2)


def poly_pad(x, y, metal1="h"):
    """A poly contact with its pad and a Metal1 landing long along x ("h") or y ("v")."""
    half = POLY_PAD / 2
    cell.add("GatPoly", x - half, y - half, x + half, y + half)
    cell.contact(x, y)
    if metal1 == "h":
        cell.add("Metal1", x - CONT / 2 - METAL1_END, y - CONT / 2, x + CONT / 2 + METAL1_END, y + CONT / 2)
    else:
        cell.add("Metal1", x - CONT / 2, y - CONT / 2 - METAL1_END, x + CONT / 2, y + CONT / 2 + METAL1_END)


# Delay stages; stage k drives stage k + 1 on R3.
stages = [draw_stage(cell, x) for x in stage_x]
y_centre = [(stage.y_column[0] + stage.y_column[2]) / 2 for stage in stages]
a_centre = [(stage.a_pad[0] + stage.a_pad[2]) / 2 for stage in stages]
for k in range(3):
    via(y_centre[k], R3, "v")
    via(a_centre[k + 1], R3, "v")
    m2_h(y_centre[k], a_centre[k + 1], R3)

# Over the stages, A, the links with t3, t1 and t2 take R1, R3, R5 and R7, so
# that no two of them run side by side. t1 and t2 step down to R4 and R6
# before stage 4's output takes R7.
STEP_X = y_centre[3] - 2 * TRACK_END - METAL2_SPACE


# Transmission gates. Each column's poly runs through its NMOS and its PMOS, so
# both take one select signal, contacted on the S or the SB track. A block of
# two gates then has crossed ends, whose NMOS and PMOS sit on different nets.

NO_METAL = ("Activ", "GatPoly", "Cont")


def block(columns, gates):
    """The devices of an island; gates holds (NMOS, PMOS, track) for each slot."""
    xs = []
    for c, (n_name, p_name, track) in zip(columns, gates):
        cell.device(f"{CELL}.{TG_N[n_name]}", c - CONT_EDGE, N_BOTTOM, layers=NO_METAL)
        cell.device(f"{CELL}.{TG_P[p_name]}", c - CONT_EDGE, P_BOTTOM, layers=NO_METAL)
        x = gate_x(c)
        cell.add("GatPoly", x - GATE / 2, track, x + GATE / 2, P_TOP + POLY_ENDCAP)
        poly_pad(x, track)
        xs.append(x)
    return xs


def n_strip(c):
    box("Metal1", c - CONT / 2 - METAL1_END, N_CONT[0], c + CONT / 2 + METAL1_END, N_CONT[1])


def p_strip(c, clear_below=False):
    """A PMOS contact column. clear_below lifts its foot for an NMOS stub to R4 underneath."""
    if clear_below:
        box("Metal1", c - CONT / 2 - METAL1_END, P_CONT[0], c + CONT / 2 + METAL1_END, P_CONT[0] + CONT)
        m1_v(c, P_CONT[0], P_STRIP[1])
    else:
        m1_v(c, P_STRIP[0], P_STRIP[1])


def strap(c):
    """The NMOS and PMOS contacts of one net, joined across the band."""
    n_strip(c)
    p_strip(c)
    m1_v(c, N_CONT[0], P_STRIP[1])


def n_stub(c, y):
    """An NMOS contact raised to a Metal2 landing at y."""
    n_strip(c)
    m1_v(c, N_CONT[0], y)
    via(c, y)


def p_stub(c, y, metal1="h"):
    """A PMOS contact lowered to a Metal2 landing at y."""
    p_strip(c)
    m1_v(c, y, P_STRIP[1])
    via(c, y, metal1)


# NMOS t4, t23, t3 and PMOS t3, t23, t4
b_gates = block(B, [("t4", "t3", S_TRACK), ("t3", "t4", SB_TRACK)])
# NMOS t2, t01, t1 and PMOS t1, t01, t2
block(A, [("t2", "t1", S_TRACK), ("t1", "t2", SB_TRACK)])
# The copy: A, c01, A, c23, A in both rows
block(COPY, [("c1", "c2", SB_TRACK), ("c2", "c1", S_TRACK),
             ("c3", "c4", SB_TRACK), ("c4", "c3", S_TRACK)])
# NMOS t23, tap, t01 and PMOS t01, tap, t23
block(C, [("t6", "t5", S_TRACK), ("t5", "t6", SB_TRACK)])
# NMOS c01, copy, c23 and PMOS c23, copy, c01
d_gates = block(D, [("c5", "c6", SB_TRACK), ("c6", "c5", S_TRACK)])


# Select inverters: S0 drain, S0 gate, the shared source, S1 gate, S1 drain
SEL_P_BOTTOM = P_BOTTOM
for pair in (("mns0", "mns1"), ("mps0", "mps1")):
    if entry(pair[0])["w"] != entry(pair[1])["w"]:
        raise LayoutError(f"{CELL}: {pair[0]} and {pair[1]} share a source column, so they need one width")
if not 0.30 <= entry("mns0")["w"] <= N_ROW_TOP - N_BOTTOM + 1e-9:
    raise LayoutError(f"{CELL}: select inverter NMOS of {entry('mns0')['w']} um does not fit the NMOS row")
if not 0.30 <= entry("mps0")["w"] <= 2 * CONT_ACTIV + CONT + 0.18 - 1e-9:
    raise LayoutError(f"{CELL}: select inverter PMOS of {entry('mps0')['w']} um is drawn with one row of "
                      "contacts (0.30 to 0.47 um)")
source_span = (S0_DRAIN + PITCH - CONT_EDGE, SOURCE + CONT_EDGE)
cell.device(f"{CELL}.mns0", S0_DRAIN - CONT_EDGE, N_BOTTOM, skip_contacts=source_span, layers=NO_METAL)
cell.device(f"{CELL}.mps0", S0_DRAIN - CONT_EDGE, SEL_P_BOTTOM, skip_contacts=source_span, layers=NO_METAL)
cell.device(f"{CELL}.mns1", SOURCE - CONT_EDGE, N_BOTTOM, layers=NO_METAL)
cell.device(f"{CELL}.mps1", SOURCE - CONT_EDGE, SEL_P_BOTTOM, layers=NO_METAL)
# The S0 inverter's source runs on to the shared column, which the S1
# inverter's PCell contacts.
for bottom, name in ((N_BOTTOM, "mns0"), (SEL_P_BOTTOM, "mps0")):
    box("Activ", S0_DRAIN, bottom, SOURCE + CONT_EDGE, bottom + entry(name)["w"])
s1_pad = SOURCE + METAL1_WIDTH + METAL1_SPACE + METAL1_END
for gate, pad, p_name in ((gate_x(S0_DRAIN), S0_PIN_X, "mps0"), (gate_x(SOURCE), s1_pad, "mps1")):
    p_top = SEL_P_BOTTOM + entry(p_name)["w"]
    cell.add("GatPoly", gate - GATE / 2, S_TRACK, gate + GATE / 2, p_top + POLY_ENDCAP)
    box("GatPoly", gate - GATE / 2, S_TRACK - POLY_PAD / 2, pad, S_TRACK + POLY_PAD / 2)
    poly_pad(pad, S_TRACK)

# Drains down to the SB tracks, the source to both rails
sel_n_cont = contact_rows(N_BOTTOM, entry("mns0")["w"])[0]
sel_p_cont = contact_rows(SEL_P_BOTTOM, entry("mps0")["w"])[0]
for drain in (S0_DRAIN, S1_DRAIN):
    m1_v(drain, SB_TRACK - METAL1_WIDTH / 2, sel_p_cont + CONT + METAL1_END)
m1_v(SOURCE, -RAIL_EDGE, sel_n_cont + CONT + METAL1_END)
m1_v(SOURCE, sel_p_cont - METAL1_END, HEIGHT)


# Select tracks, from their first gate to their inverter
contact_reach = CONT / 2 + METAL1_END
m1_h(b_gates[0] - contact_reach, S0_PIN_X + contact_reach, S_TRACK)
m1_h(b_gates[1] - contact_reach, S0_DRAIN + METAL1_WIDTH / 2, SB_TRACK)
m1_h(s1_pad - contact_reach, d_gates[1] + contact_reach, S_TRACK)
m1_h(S1_DRAIN - METAL1_WIDTH / 2, d_gates[0] + contact_reach, SB_TRACK)


# Contacts of the blocks and the Metal2 that joins them. Magic reads Via1
# cuts 0.22 um apart as one contact, so no column holds the vias of two nets on
# neighbouring tracks.

# Block B: t4 meets its NMOS contact in Metal1 from stage 4's Y and its PMOS
# contact on R7; t3 runs on from stage 4's input on R3, over both of its
# contacts.
box("Metal1", stages[3].y_column[2] - METAL1_WIDTH, N_CONT[0], B[0], N_CONT[1])
n_strip(B[0])
p_stub(B[0], R3)
n_stub(B[2], R3)
p_strip(B[2])
via(B[2], R7)
via(y_centre[3], R7)
m2_h(a_centre[3], B[2], R3)
m2_h(y_centre[3], B[2], R7)
strap(B[1])
via(B[1], R5)

# Block A: t2 comes on R7 and R6 from stage 2 to its PMOS contact and drops
# down the column in front to its NMOS contact; t1 comes on R5 and R4 from
# stage 1. t1's landing in A[0] is narrow to keep M1.b from that column.
via(y_centre[1], R7)
via(y_centre[0], R5, "v")
n_strip(A[0])
box("Metal1", T2_CROSS - METAL1_WIDTH / 2, R2 - LANDING_SIDE, A[0], R2 + LANDING_SIDE)
m1_v(T2_CROSS, R2, R6)
via(T2_CROSS, R6, "v")
p_stub(A[0], R4, "v")
n_stub(A[2], R4)
p_strip(A[2], clear_below=True)
via(A[2], R6)
m2_h(y_centre[1], STEP_X, R7)
m2_v(STEP_X, R6, R7)
m2_h(STEP_X, A[2], R6)
m2_h(y_centre[0], STEP_X, R5)
m2_v(STEP_X, R4, R5)
m2_h(STEP_X, A[2], R4)
strap(A[1])
via(A[1], R3)

# The copy: A rises from R1 to its outer columns.
for c in COPY:
    strap(c)
for c in COPY[0::2]:
    via(c, R2)
    m2_v(c, R1, R2)
via(COPY[1], R4)
via(COPY[1], R7)
via(COPY[3], R6)

# A from the pin's foot down to R1, which x takes only in the AND
a_pad = stages[0].a_pad
A_VIA_Y = a_pad[1] + LANDING_SIDE
box("Metal1", a_pad[0], A_VIA_Y - LANDING, a_pad[2], a_pad[1])
via(a_centre[0], A_VIA_Y, "v", "v")
m2_v(a_centre[0], R1, A_VIA_Y)
m2_h(a_centre[0], COPY[4], R1)

# Block C: t23 comes on R5 down the Metal1 column in front to its NMOS contact
# and on to its PMOS contact; t01 comes on R3 over both of its contacts.
m1_v(C_JOIN, N_CONT[0], R5 + LANDING)
via(C_JOIN, R5, "v")
box("Metal1", C_JOIN, N_CONT[0], C[0], N_CONT[1])
n_strip(C[0])
p_stub(C[0], R3)
n_stub(C[2], R3)
p_strip(C[2])
via(C[2], R5)
m2_h(B[1], C[2], R5)
m2_h(A[1], C[2], R3)
strap(C[1])
via(C[1], R2)

# Block D: c01 comes on R4 to its NMOS contact and on R7 to its PMOS contact;
# c23 on R6, dropping to R4 at its NMOS contact.
n_stub(D[0], R4)
p_strip(D[0], clear_below=True)
via(D[0], R6)
n_stub(D[2], R4)
p_strip(D[2], clear_below=True)
via(D[2], R7)
m2_h(COPY[1], D[0], R4)
m2_h(COPY[1], D[2], R7)
m2_h(COPY[3], D[2], R6)
m2_v(D[2], R4, R6)
strap(D[1])
via(D[1], R3)


# Buffers. Each is two inverters in series on one island, their NMOS low in
# the row and their PMOS at the foot of NWell, which keeps the drains short.
# The input lands on a track left of the shared source, and the first drain
# reaches the second gate a pad's pitch above or below it, through the band
# that the source leaves free.
BUFFER_PAD_STEP = POLY_PAD + POLY_SPACE
BUFFER_INVERTERS = (("b1", "b2"), ("b3", "b4"))
buffer_devices = [entry(f"m{kind}{name}") for pair in BUFFER_INVERTERS for name in pair for kind in "np"]
if any(device["l"] != GATE for device in buffer_devices):
    raise LayoutError(f"{CELL}: the buffers take the transmission gates' column pitch, so they need l = {GATE} um")
BUFFER_N_TOP = LOW_N_BOTTOM + max(entry(f"mn{name}")["w"] for pair in BUFFER_INVERTERS for name in pair)
BUFFER_P_TOP = P_ROW_BOTTOM + max(entry(f"mp{name}")["w"] for pair in BUFFER_INVERTERS for name in pair)
if BUFFER_P_TOP > P_TOP + 1e-9:
    raise LayoutError(f"{CELL}: the buffers' PMOS do not fit the PMOS row (at most {P_TOP - P_ROW_BOTTOM:.2f} um)")


def buffer(column, names, track, step):
    """A buffer from its first drain column, with its input and output on track and its middle node a step away."""
    first, second = names
    source = column + PITCH + INV_OFFSET
    drain = source + PITCH
    skip = (column + PITCH - CONT_EDGE, column + PITCH + CONT_EDGE)
    for name, x, skip_contacts in ((first, column, skip), (second, source, None)):
        cell.device(f"{CELL}.mn{name}", x - CONT_EDGE, LOW_N_BOTTOM, skip_contacts=skip_contacts, layers=NO_METAL)
        cell.device(f"{CELL}.mp{name}", x - CONT_EDGE, P_ROW_BOTTOM, skip_contacts=skip_contacts, layers=NO_METAL)
        gate, p_top = gate_x(x), P_ROW_BOTTOM + entry(f"mp{name}")["w"]
        cell.add("GatPoly", gate - GATE / 2, LOW_N_BOTTOM - POLY_ENDCAP, gate + GATE / 2, p_top + POLY_ENDCAP)

    # Drains across the band, the source to both rails
    n_cont = {name: contact_rows(LOW_N_BOTTOM, entry(f"mn{name}")["w"]) for name in names}
    p_cont = {name: contact_rows(P_ROW_BOTTOM, entry(f"mp{name}")["w"]) for name in names}
    for x, name in ((column, first), (drain, second)):
        m1_v(x, n_cont[name][0] - METAL1_END, p_cont[name][-1] + CONT + METAL1_END)
    n_source_top = n_cont[second][-1] + CONT + METAL1_END
    p_source_bottom = p_cont[second][0] - METAL1_END
    m1_v(source, -RAIL_EDGE, n_source_top)
    m1_v(source, p_source_bottom, HEIGHT)

    # The input's landing clears the first drain and runs toward the second
    # gate for M1.d.
    in_x = column + METAL1_WIDTH / 2 + METAL1_SPACE + LANDING_SIDE
    landing_length = math.ceil(METAL1_AREA / (2 * LANDING) / 0.005 - 1e-9) * 0.005
    poly_pad(in_x, track, "v")
    via(in_x, track, "v")
    box("Metal1", in_x - LANDING_SIDE, track - LANDING, in_x - LANDING_SIDE + landing_length, track + LANDING)

    # The middle node's pad clears the second drain and reaches the second gate.
    middle = track + step
    middle_x = drain - METAL1_WIDTH / 2 - METAL1_SPACE - CONT / 2 - METAL1_END
    if middle_x - POLY_PAD / 2 < gate_x(column) + GATE / 2 + POLY_SPACE - 1e-9:
        raise LayoutError(f"{CELL}: the pad of the buffer's second gate comes too near its first gate")
    poly_pad(middle_x, middle)
    m1_h(column, middle_x, middle)
    via(drain, track, "v")

    # Both pads keep Gat.d from the rows and their Metal1 keeps M1.b from the
    # source's.
    pads = (min(track, middle) - POLY_PAD / 2, max(track, middle) + POLY_PAD / 2)
    metal = (min(track - LANDING, middle - METAL1_WIDTH / 2), max(track + LANDING, middle + METAL1_WIDTH / 2))
    if pads[0] < BUFFER_N_TOP + POLY_ACTIV - 1e-9 or pads[1] > P_ROW_BOTTOM - POLY_ACTIV + 1e-9:
        raise LayoutError(f"{CELL}: the pads of buffer {first}/{second} reach its devices")
    if metal[0] < n_source_top + METAL1_SPACE - 1e-9 or metal[1] > p_source_bottom - METAL1_SPACE + 1e-9:
        raise LayoutError(f"{CELL}: the landings of buffer {first}/{second} come too near its source")
    return in_x, drain


# tap on R2 with tap_n above it, copy on R3 with copy_n below it. The two
# buffers are otherwise the same, one 3 pitches and INV_OFFSET after the other.
tap_in, tap_out = buffer(TAP_BUFFER, BUFFER_INVERTERS[0], R2, BUFFER_PAD_STEP)
copy_in, copy_out = buffer(COPY_BUFFER, BUFFER_INVERTERS[1], R3, -BUFFER_PAD_STEP)
m2_h(C[1], tap_in, R2)
m2_h(D[1], copy_in, R3)


# The AND and the output inverter: k0 Y, k1 VSS/VDD, k2 x/nd, k3 nd/VDD, k4 x',
# k5 VSS. The NAND's series NMOS are folded in two fingers each, and_tap's
# around nd and and_copy's outside them, so and_tap is joined in poly and
# and_copy in Metal2.
mny, mpy = entry("mny"), entry("mpy")
finger = {name: entry(name)["w"] / 2 for name in ("mna1", "mna2")}
if finger["mna1"] != finger["mna2"] or entry("mpa1")["w"] != entry("mpa2")["w"]:
    raise LayoutError(f"{CELL}: the NAND's devices share contact columns, so mna1 and mna2, and mpa1 and mpa2, "
                      "need one width each")
# The NMOS row reaches up to and_tap's landing on R3, the PMOS row up to
# and_copy's stubs from R7.
NAND_N_BOTTOM = LOW_N_BOTTOM
NAND_N_TOP = NAND_N_BOTTOM + max(finger["mna1"], mny["w"])
NAND_P_BOTTOM = P_ROW_BOTTOM
nand_n_limit = R3 - LANDING - METAL1_SPACE
nand_p_limit = R6 - METAL1_SPACE
if NAND_N_TOP > nand_n_limit + 1e-9:
    raise LayoutError(f"{CELL}: the NAND's NMOS fingers and mny reach {NAND_N_TOP:.2f} um, over and_tap's landing "
                      f"(at most {nand_n_limit - NAND_N_BOTTOM:.2f} um)")
if NAND_P_BOTTOM + entry("mpa1")["w"] > nand_p_limit + 1e-9:
    raise LayoutError(f"{CELL}: mpa1 and mpa2 of {entry('mpa1')['w']} um reach and_copy's landings "
                      f"(at most {nand_p_limit - NAND_P_BOTTOM:.2f} um)")
if mpy["w"] > P_TOP - P_ROW_BOTTOM + 1e-9:
    raise LayoutError(f"{CELL}: mpy of {mpy['w']} um does not fit the PMOS row")

k0, k1, k2, k3, k4, k5 = NAND
inv_source = k1 - INV_OFFSET
inv_skip = (inv_source - 0.1, inv_source + 0.1)
cell.device(f"{CELL}.mny", k0 - CONT_EDGE, NAND_N_TOP - mny["w"], skip_contacts=inv_skip)
cell.device(f"{CELL}.mpy", k0 - CONT_EDGE, P_TOP - mpy["w"], skip_contacts=inv_skip)
for column, name in ((k1, "mna2"), (k2, "mna1"), (k3, "mna1"), (k4, "mna2")):
    cell.device(f"{CELL}.{name}", column - CONT_EDGE, NAND_N_TOP - finger[name], width=finger[name])
cell.device(f"{CELL}.mpa2", k1 - CONT_EDGE, NAND_P_BOTTOM)
cell.device(f"{CELL}.mpa1", k2 - CONT_EDGE, NAND_P_BOTTOM)
# The inverter's PMOS source keeps those of its contacts that clear the
# NAND PMOS's.
mpa_cont_top = contact_rows(NAND_P_BOTTOM, entry("mpa2")["w"])[-1] + CONT
for bottom in contact_rows(P_TOP - mpy["w"], mpy["w"]):
    if bottom >= mpa_cont_top + 0.18:
        cell.contact(inv_source, bottom + CONT / 2)

# Rails
m1_v(k1, -RAIL_EDGE, NAND_N_TOP)
m1_v(k5, -RAIL_EDGE, NAND_N_TOP)
m1_v(k1, NAND_P_BOTTOM, HEIGHT)
m1_v(k3, NAND_P_BOTTOM, HEIGHT)

# Gates, N to P
g = [gate_x(k) for k in NAND[:5]]
nand_poly_bottom = NAND_N_TOP - max(finger.values()) - POLY_ENDCAP
mpa_top = NAND_P_BOTTOM + max(entry("mpa1")["w"], entry("mpa2")["w"])
cell.add("GatPoly", g[0] - GATE / 2, NAND_N_TOP - mny["w"] - POLY_ENDCAP, g[0] + GATE / 2, P_TOP + POLY_ENDCAP)
cell.add("GatPoly", g[2] - GATE / 2, nand_poly_bottom, g[2] + GATE / 2, mpa_top + POLY_ENDCAP)

# nd from the PMOS at k2 and the NMOS at k3 to the inverter's gate, whose
# landing keeps clear of Y's column, along the middle of the band
ND_Y = round((NAND_N_TOP + NAND_P_BOTTOM) / 2 / 0.005) * 0.005
nd_pad = k0 + METAL1_WIDTH + METAL1_SPACE
poly_pad(nd_pad, ND_Y, "v")
box("GatPoly", g[0] - GATE / 2, ND_Y - POLY_PAD / 2, nd_pad, ND_Y + POLY_PAD / 2)
m1_v(k2, ND_Y, NAND_P_BOTTOM + METAL1_END)
m1_v(k3, NAND_N_TOP - METAL1_END, ND_Y)
m1_h(nd_pad - METAL1_WIDTH / 2, k3 + METAL1_WIDTH / 2, ND_Y)

# and_copy lands on R7 above the NAND's PMOS, at gate 1 and gate 4. The
# landings have stubs for Metal1's minimum area.
and_copy_pads = (k1 + METAL1_WIDTH / 2 + METAL1_SPACE + LANDING, g[4])
for gate, pad in zip((g[1], g[4]), and_copy_pads):
    cell.add("GatPoly", gate - GATE / 2, nand_poly_bottom, gate + GATE / 2, R7)
    poly_pad(pad, R7)
    via(pad, R7)
    m1_v(pad, R7 - TRACK_PITCH, R7)

# and_tap lands on R3 right of nd's column, joined in poly to gates 2 and 3
and_tap_pad = k3 + METAL1_WIDTH / 2 + METAL1_SPACE + LANDING_SIDE
cell.add("GatPoly", g[3] - GATE / 2, nand_poly_bottom, g[3] + GATE / 2, R3)
cell.add("GatPoly", g[2] - GATE / 2, R3 - POLY_PAD / 2, and_tap_pad + POLY_PAD / 2, R3 - POLY_PAD / 2 + GATE)
poly_pad(and_tap_pad, R3, "v")
via(and_tap_pad, R3, "v")
m1_v(and_tap_pad, R3, R3 + TRACK_PITCH)

# x of the folded NMOS, joined on R1
via(k2, R1)
via(k4, R1)
m2_h(k2, k4, R1)

# and_tap comes on R2 and and_copy on R3, each from its buffer's track.
# and_copy climbs to R7 at its first landing, before and_tap climbs to R3 at
# its own.
m2_h(tap_out, and_tap_pad, R2)
m2_v(and_tap_pad, R2, R3)
m2_h(copy_out, and_copy_pads[0], R3)
m2_v(and_copy_pads[0], R3, R7)
m2_h(and_copy_pads[0], and_copy_pads[1], R7)


# Metal2 inside the rails' keep-outs
metal2 = cell.cell.bbox_per_layer(cell.layers["Metal2"])
metal2_range = (metal2.bottom * cell.layout.dbu, metal2.top * cell.layout.dbu)
if metal2_range[0] < METAL2_WINDOW[0] - 1e-9 or metal2_range[1] > METAL2_WINDOW[1] + 1e-9:
    raise LayoutError(f"{CELL}: Metal2 spans {metal2_range[0]:.3f} to {metal2_range[1]:.3f} um, but must stay within "
                      f"{METAL2_WINDOW[0]:.3f} to {METAL2_WINDOW[1]:.3f} um, clear of the grid's via pads on the rails")


# Pins. S0, S1 and Y have landings on the S track's row, where a Metal2 track
# reaches them from the cell's bottom edge; A keeps stage 1's landing.
y_landing = (k0 - LANDING, inv_source - METAL1_WIDTH / 2 - METAL1_SPACE)
s1_landing = (d_gates[1] - LANDING, TAP_BUFFER - METAL1_WIDTH / 2 - METAL1_SPACE)
m1_v(k0, LANDING_ROW[0], P_TOP)
cell.pin("A", *a_pad)
cell.pin("S0", S0_PIN_X - LANDING, LANDING_ROW[0], S0_PIN_X + LANDING, LANDING_ROW[1])
cell.pin("S1", s1_landing[0], LANDING_ROW[0], s1_landing[1], LANDING_ROW[1])
cell.pin("Y", y_landing[0], LANDING_ROW[0], y_landing[1], LANDING_ROW[1])
cell.rail_pins()
cell.write(out)
