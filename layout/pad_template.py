"""Pad-ring template of the peak-damper pads, in um."""

SITE = "sg13g2_ioSite"
SITE_WIDTH = 1.0
WIDTH = 80.0
HEIGHT = 180.0

# Kit supply pins behind our nets. The ring has one ground, so VSS takes the
# heights of both kit grounds.
KIT_PINS = {
    "VDD": ("vdd",),
    "IOVDD": ("iovdd",),
    "VSS": ("iovss", "vss"),
}

METALS = ("Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

# Ring rails as (y1, y2) bands across the whole width, per net and metal.
# The kit puts VDD above VSS at the top on Metal3 and below it from Metal4 up,
# and narrows both Metal4 bands there. VDD has no TopMetal2 rail.
RAILS = {
    "VDD": {
        "Metal3": [(160.0, 178.0)],
        "Metal4": [(140.0, 155.8)],
        "Metal5": [(140.0, 158.0)],
        "TopMetal1": [(140.0, 158.0)],
        "TopMetal2": [],
    },
    "IOVDD": {
        "Metal3": [(66.0, 91.5), (93.5, 119.0)],
        "Metal4": [(66.0, 91.5), (93.5, 119.0)],
        "Metal5": [(66.0, 91.5), (93.5, 119.0)],
        "TopMetal1": [(66.0, 91.5), (93.5, 119.0)],
        "TopMetal2": [(67.5, 90.0), (95.0, 117.5)],
    },
    "VSS": {
        "Metal3": [(7.0, 32.5), (34.5, 60.0), (126.0, 134.0), (140.0, 158.0)],
        "Metal4": [(7.0, 32.5), (34.5, 60.0), (126.0, 134.0), (162.2, 178.0)],
        "Metal5": [(7.0, 32.5), (34.5, 60.0), (126.0, 134.0), (160.0, 178.0)],
        "TopMetal1": [(7.0, 32.5), (34.5, 60.0), (126.0, 134.0), (160.0, 178.0)],
        "TopMetal2": [(8.5, 31.0), (36.0, 58.5), (127.5, 132.5)],
    },
}

# PAD pin on the bottom edge, where the flow places the 70 um bond pad
# below the cell
PAD_LAYER = "TopMetal2"
PAD_PIN = (5.0, 0.0, 75.0, 3.0)

# Core-side input on the top edge, centred, with the span of the kit's c2p
INPUT_LAYER = "Metal2"
INPUT_PIN = (38.145, 167.0, 41.855, 180.0)

# Bias lines of the slice. VBN and VBP cross every pad on Metal3 in the gap
# between the upper IOVDD rail and the middle VSS rail, so that pe_vbgen
# reaches each pad of the slice by abutment.
BIAS_LAYER = "Metal3"
BIAS = {
    "VBN": (120.0, 122.0),
    "VBP": (123.0, 125.0),
}

# GDS layers of the kit (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "prBoundary": (189, 4),

    # Pin and text purposes of every metal
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "TopMetal2.pin": (134, 2),
    "TopMetal2.text": (134, 25),
}
