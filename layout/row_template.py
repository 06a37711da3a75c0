"""Row template of the peak-damper core cells, in um.

The values follow the kit's sg13g2_stdcell views, so our cells abut kit cells
on both sides. tests/test_row_template.py reads each one back from the kit.
"""

SITE = "CoreSite"
SITE_WIDTH = 0.48
HEIGHT = 3.78

# Metal1 rails, centred on the bottom (VSS) and top (VDD) cell edges
RAIL_WIDTH = 0.44

# Routing pitches: vertical Metal2 tracks and horizontal Metal1 tracks.
# The row is exactly nine Metal1 pitches high, so flipped rows keep the grid.
TRACK_PITCH_X = 0.48
TRACK_PITCH_Y = 0.42

# Metal2 keep-out from each rail's centre line. Where a TopMetal1 stripe of
# the block's power grid crosses a row, its via stack puts a 0.29 um Metal2
# pad on the rail. Stripes can cross at any x, and cell Metal2 must keep M2.b
# (0.21 um) from that pad along the whole width.
RAIL_METAL2_KEEPOUT = 0.355

# NWell spans the upper half and overhangs both side edges
NWELL_BOTTOM = 1.75
NWELL_TOP = 4.17
NWELL_OVERHANG = 0.24

# pSD over the PMOS half, and over the substrate tap under VSS
PSD_BOTTOM = 1.76
PSD_TOP = 3.60
PSD_OVERHANG = 0.07
PTAP_PSD_HALF = 0.18

# Tap policy: every cell taps the substrate under VSS and the NWell under VDD
# with an Activ strip along its whole width and a contact in every site.
TAP_IN_EVERY_CELL = True
TAP_ACTIV_HALF = 0.15
TAP_CONT_OFFSET = 0.16
TAP_CONT_SIZE = 0.16

# GDS layers of the kit (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}


def sites(width):
    """Number of sites in a cell of the given width."""
    count = round(width / SITE_WIDTH)
    if abs(count * SITE_WIDTH - width) > 1e-6:
        raise ValueError(f"width {width} um is not a whole number of {SITE_WIDTH} um sites")
    return count
