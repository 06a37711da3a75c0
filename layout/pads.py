"""Drawing helpers shared by the peak-damper pad-ring scripts (klayout.db)."""

import math
import os
import sys
from dataclasses import dataclass

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import pad_template as pad  # noqa: E402
from cells import DBU, box, sizes, um, write_flat  # noqa: E402

# Layers that we keep from the kit's device PCells. Wells and implants are ours.
DEVICE_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "ThickGateOx")

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

# Cuts between each metal and the next: size, space, space inside an array of
# more than three rows and columns, and the enclosure that we give on all sides
VIAS = {
    "Via1": (0.19, 0.22, 0.29, 0.05),
    "Via2": (0.19, 0.22, 0.29, 0.05),
    "Via3": (0.19, 0.22, 0.29, 0.05),
    "Via4": (0.19, 0.22, 0.29, 0.05),
    "TopVia1": (0.42, 0.42, 0.42, 0.42),
    "TopVia2": (0.90, 1.06, 1.06, 0.50),
}
CUTS = dict(zip(METALS, VIAS))

# Rules of the kit deck that place the shapes, in um
GRID = 0.005              # drawing grid
CONT = 0.16               # Cnt.a
CONT_SPACE = 0.18         # Cnt.b
CONT_ACTIV = 0.07         # Cnt.c
CONT_GATE = 0.11          # Cnt.f
POLY_CONT = 0.07          # Cnt.d
POLY_ENDCAP = 0.18        # Gat.c
METAL1_END = 0.05         # M1.c1
TGO_ACTIV = 0.27          # TGO.a and TGO.b
NWELL_HV_ACTIV = 0.62     # NW.c1, NW.d1 and NW.e1
NWELL_ACTIV = 0.31        # NW.c and NW.d
NWELL_LV_TIE = 0.24       # NW.e
PSD_HV_GATE = 0.40        # pSD.i1 and pSD.j1
PSD_GATE = 0.30           # pSD.i and pSD.j
PSD_TIE = 0.10            # pSD over a substrate tie, pSD.c1 with margin

# Taps: Activ width of rings and strips, and their contact pitch
TAP_WIDTH = 0.60
TAP_PITCH = 0.50

# A point landing for Via1 to Via4, square and over the minimum metal area
LANDING = 0.38

# Extra height of a gate bar, so that its Metal1 clears the column ends
BAR_MARGIN = 0.05

# Grid step of the cut blocks that join overlapping rails
RAIL_VIA_STEP = 5.0


@dataclass
class Device:
    """A placed PCell device: its Activ, contact columns and gates, in um."""

    key: str
    x1: float
    y1: float
    x2: float
    y2: float
    columns: list
    gates: list

    @property
    def pitch(self):
        return self.columns[1] - self.columns[0]


def column_pitch(entry):
    """Contact column pitch of a PCell device of this table entry."""
    return CONT + 2 * CONT_GATE + entry["l"]


def activ_width(entry):
    """Activ width of a PCell device of this table entry."""
    return 2 * (CONT / 2 + CONT_ACTIV) + entry["ng"] * column_pitch(entry)


def snap(value):
    """Round to the kit's 5 nm drawing grid."""
    return round(value / GRID) * GRID


def cut_positions(low, high, size, pitch):
    """Centres of as many cuts of this size as fit from low to high, centred on the drawing grid."""
    count = math.floor((high - low - size) / pitch + 1e-9) + 1
    if count < 1:
        return []
    start = snap((low + high) / 2 - (count - 1) * pitch / 2)
    while start - size / 2 < low - 1e-9:
        start += GRID
    if start + (count - 1) * pitch + size / 2 > high + 1e-9:
        count -= 1
    return [round(start + k * pitch, 3) for k in range(count)]


class PadCell:
    """A pad-ring cell under construction: rails, pins, taps, via stacks and devices."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.layout.technology_name = "sg13g2"
        self.name = name
        self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in pad.LAYERS.items()}

    def add(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layers[layer]).insert(box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hline(self, layer, x1, x2, y, width):
        self.add(layer, x1, y - width / 2, x2, y + width / 2)

    def vline(self, layer, x, y1, y2, width):
        self.add(layer, x - width / 2, y1, x + width / 2, y2)

    # Pins and rails

    def pin(self, metal, name, x1, y1, x2, y2):
        self.add(metal, x1, y1, x2, y2)
        self.add(f"{metal}.pin", x1, y1, x2, y2)
        text = db.Text(name, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2)))
        self.cell.shapes(self.layers[f"{metal}.text"]).insert(text)

    def boundary(self):
        self.add("prBoundary", 0, 0, pad.WIDTH, pad.HEIGHT)

    def rails(self):
        """Every ring rail as a labelled band, and via blocks wherever two bands of one net overlap."""
        for net, metals in pad.RAILS.items():
            for metal, bands in metals.items():
                for y1, y2 in bands:
                    self.pin(metal, net, 0, y1, pad.WIDTH, y2)
            for lower, upper in zip(pad.METALS, pad.METALS[1:]):
                for a1, a2 in metals[lower]:
                    for b1, b2 in metals[upper]:
                        y1, y2 = max(a1, b1), min(a2, b2)
                        if y2 > y1:
                            self.via_blocks(CUTS[lower], 0, y1, pad.WIDTH, y2, RAIL_VIA_STEP)

    def via_blocks(self, via, x1, y1, x2, y2, step):
        """Blocks of two by two cuts on a grid of this step inside a box."""
        size, space, _, enclosure = VIAS[via]
        block = 2 * size + space + 2 * enclosure
        for x in cut_positions(x1 + 0.5, x2 - 0.5, block, step):
            for y in cut_positions(y1 + 0.5, y2 - 0.5, block, step):
                self.vias(via, x - block / 2, y - block / 2, x + block / 2, y + block / 2)

    def link_rails(self, net, metal3_band, metal4_band, x1, x2):
        """Join a Metal3 band and a Metal4 band of one net that face each other across a gap.

        Each band is extended into the gap up to the other metal's nearest
        band of another net, less a wide-metal space, and Via3 joins the
        overlap.
        """
        margin = 0.3
        below, above = sorted([("Metal3", *metal3_band), ("Metal4", *metal4_band)], key=lambda item: item[1])
        others = [bands for other, bands in pad.RAILS.items() if other != net]
        top = min(y1 for bands in others for y1, _ in bands[below[0]] if y1 >= below[2]) - margin
        bottom = max(y2 for bands in others for _, y2 in bands[above[0]] if y2 <= above[1]) + margin
        self.add(below[0], x1, below[2], x2, top)
        self.add(above[0], x1, bottom, x2, above[1])
        self.vias("Via3", x1, max(below[2], bottom), x2, min(top, above[1]))

    # Cuts and stacks

    def vias(self, via, x1, y1, x2, y2):
        """An array of cuts filling a box of both metals, with the enclosure on all sides."""
        size, space, array_space, enclosure = VIAS[via]
        low, high = (x1 + enclosure, y1 + enclosure), (x2 - enclosure, y2 - enclosure)
        xs = cut_positions(low[0], high[0], size, size + space)
        ys = cut_positions(low[1], high[1], size, size + space)
        if len(xs) > 3 and len(ys) > 3:
            xs = cut_positions(low[0], high[0], size, size + array_space)
            ys = cut_positions(low[1], high[1], size, size + array_space)
        if not xs or not ys:
            raise ValueError(f"no {via} fits in ({x1}, {y1}; {x2}, {y2})")
        half = size / 2
        for x in xs:
            for y in ys:
                self.add(via, x - half, y - half, x + half, y + half)

    def stack(self, x1, y1, x2, y2, bottom="Metal1", top="Metal3"):
        """Metals from bottom to top over a box, joined by cut arrays."""
        first, last = METALS.index(bottom), METALS.index(top)
        for index in range(first, last + 1):
            self.add(METALS[index], x1, y1, x2, y2)
            if index < last:
                self.vias(CUTS[METALS[index]], x1, y1, x2, y2)

    def via1(self, x, y):
        """A Via1 centred at (x, y) on landings long along x, which fit a 0.26 um Metal1 line."""
        size, _, _, end = VIAS["Via1"]
        self.add("Via1", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for layer, side in (("Metal1", 0.01), ("Metal2", 0.005)):
            self.add(layer, x - size / 2 - end, y - size / 2 - side, x + size / 2 + end, y + size / 2 + side)

    def point_stack(self, x, y, bottom="Metal1", top="Metal3"):
        """A single cut stack centred at (x, y) on square landings."""
        half = LANDING / 2
        self.stack(x - half, y - half, x + half, y + half, bottom, top)

    # Devices

    def device(self, key, x, y):
        """Place the kit PCell of a size-table device with its Activ's corner at (x, y), flattened."""
        entry = sizes.device(key)
        kinds = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
        params = {"w": f"{entry['w']:g}u", "l": f"{entry['l']:g}u", "ng": str(entry["ng"]), "model": entry["model"]}
        pcell = self.layout.create_cell(kinds[entry["model"]], "SG13_dev", params)
        if pcell is None:
            raise RuntimeError("SG13_dev PCells are missing: run in klayout with KLAYOUT_PATH set to the kit")
        shift = db.Trans(um(x), um(y))
        regions = {}
        for layer in DEVICE_LAYERS:
            index = self.layout.find_layer(*pad.LAYERS[layer])
            regions[layer] = db.Region(pcell.begin_shapes_rec(index)).merged().transformed(shift)
            self.cell.shapes(self.layers[layer]).insert(regions[layer])
        activ = regions["Activ"].bbox()
        columns = sorted({round((c.bbox().left + c.bbox().right) / 2 * DBU, 3) for c in regions["Cont"].each()})
        gates = sorted((g.bbox().left * DBU, g.bbox().right * DBU) for g in regions["GatPoly"].each())
        device = Device(key, activ.left * DBU, activ.bottom * DBU, activ.right * DBU, activ.top * DBU, columns, gates)
        if len(columns) != entry["ng"] + 1:
            raise RuntimeError(f"{key}: the PCell drew {len(columns)} contact columns for {entry['ng']} fingers")
        return device

    def device_at(self, key, column_x, direction, y):
        """Place a device so that its first contact column, counted along direction (+1 or -1), is at column_x."""
        edge = CONT / 2 + CONT_ACTIV
        x = column_x - edge if direction > 0 else column_x + edge - activ_width(sizes.device(key))
        return self.device(key, x, y)

    def gate_bar(self, device):
        """Join a device's fingers with a contacted poly bar above its Activ; return the bar's (y1, y2).

        The bar clears the Activ by the end cap, so its contacts keep Cnt.e
        and its Metal1 keeps M1.b from the column ends.
        """
        y1 = device.y2 + POLY_ENDCAP
        y2 = y1 + CONT + 2 * POLY_CONT + BAR_MARGIN
        self.add("GatPoly", device.gates[0][0], y1, device.gates[-1][1], y2)
        for x1, x2 in device.gates:
            self.add("GatPoly", x1, device.y2, x2, y2)
        middle = (y1 + y2) / 2
        centres = [(x1 + x2) / 2 for x1, x2 in device.gates]
        for x in centres:
            self.contact(x, middle)
        reach = CONT / 2 + METAL1_END
        self.add("Metal1", centres[0] - reach, middle - reach, centres[-1] + reach, middle + reach)
        return y1, y2

    def contact(self, x, y):
        half = CONT / 2
        self.add("Cont", x - half, y - half, x + half, y + half)

    def poly_contact(self, x, y):
        """A contact on a square poly pad, under its Metal1."""
        half = CONT / 2 + POLY_CONT
        self.add("GatPoly", x - half, y - half, x + half, y + half)
        self.contact(x, y)
        self.add("Metal1", x - CONT / 2 - METAL1_END, y - CONT / 2 - METAL1_END, x + CONT / 2 + METAL1_END, y + CONT / 2 + METAL1_END)

    def finger_strap(self, device, index, width, inset):
        """Metal1 over a contact column along the Activ, and Metal2 on Via1 over it less an inset at each end."""
        x = device.columns[index]
        self.vline("Metal1", x, device.y1, device.y2, width)
        self.stack(x - width / 2, device.y1 + inset, x + width / 2, device.y2 - inset, "Metal1", "Metal2")

    # Taps

    def tap_strip(self, kind, x1, y1, x2, y2):
        """A substrate ("ptap") or NWell ("ntap") tie: Activ, a contact row along its length, Metal1."""
        self.add("Activ", x1, y1, x2, y2)
        self.add("Metal1", x1, y1, x2, y2)
        if kind == "ptap":
            self.add("pSD", x1 - PSD_TIE, y1 - PSD_TIE, x2 + PSD_TIE, y2 + PSD_TIE)
        half = CONT / 2
        if x2 - x1 >= y2 - y1:
            y = (y1 + y2) / 2
            for x in cut_positions(x1 + CONT_ACTIV, x2 - CONT_ACTIV, CONT, TAP_PITCH):
                self.add("Cont", x - half, y - half, x + half, y + half)
        else:
            x = (x1 + x2) / 2
            for y in cut_positions(y1 + CONT_ACTIV, y2 - CONT_ACTIV, CONT, TAP_PITCH):
                self.add("Cont", x - half, y - half, x + half, y + half)

    def tap_ring(self, kind, x1, y1, x2, y2, width=TAP_WIDTH):
        """A guard ring of tap strips whose outer edge is the given box."""
        self.tap_strip(kind, x1, y1, x2, y1 + width)
        self.tap_strip(kind, x1, y2 - width, x2, y2)
        # The sides stop a contact space short of the corners' contact rows.
        inset = width + CONT_SPACE
        self.tap_strip(kind, x1, y1 + inset, x1 + width, y2 - inset)
        self.tap_strip(kind, x2 - width, y1 + inset, x2, y2 - inset)
        self.add("Activ", x1, y1, x1 + width, y2)
        self.add("Activ", x2 - width, y1, x2, y2)
        self.add("Metal1", x1, y1, x1 + width, y2)
        self.add("Metal1", x2 - width, y1, x2, y2)
        if kind == "ptap":
            self.add("pSD", x1 - PSD_TIE, y1 - PSD_TIE, x1 + width + PSD_TIE, y2 + PSD_TIE)
            self.add("pSD", x2 - width - PSD_TIE, y1 - PSD_TIE, x2 + PSD_TIE, y2 + PSD_TIE)

    # Output

    def write(self, path):
        write_flat(self.layout, self.cell, [index for name, index in self.layers.items() if not name.endswith(".text")], path)
