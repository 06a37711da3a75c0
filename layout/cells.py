"""Drawing helpers shared by the peak-damper row-cell scripts (klayout.db)."""

import math
import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))

import row_template as row  # noqa: E402
from peak_damper import sizes  # noqa: E402

DBU = 0.001

# Layers that we keep from the kit's device PCells
DEVICE_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1")

# Via1 and the (side, end) enclosures of its Metal1 and Metal2 landings
VIA1_SIZE = 0.19
VIA1_METAL1 = (0.01, 0.05)
VIA1_METAL2 = (0.005, 0.05)


def um(value):
    return int(round(value / DBU))


def box(x1, y1, x2, y2):
    return db.Box(um(x1), um(y1), um(x2), um(y2))


class RowCell:
    """A row cell under construction: rails, taps, wells and devices."""

    def __init__(self, name, sites_count):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.layout.technology_name = "sg13g2"
        self.name = name
        self.cell = self.layout.create_cell(name)
        self.width = sites_count * row.SITE_WIDTH
        self.layers = {key: self.layout.layer(*value) for key, value in row.LAYERS.items()}

    def add(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layers[layer]).insert(box(x1, y1, x2, y2))

    def frame(self):
        """Rails, taps, NWell, pSD and the boundary of the template."""
        width, height, half = self.width, row.HEIGHT, row.RAIL_WIDTH / 2
        self.add("prBoundary", 0, 0, width, height)
        self.add("Metal1", 0, -half, width, half)
        self.add("Metal1", 0, height - half, width, height + half)
        tap = row.TAP_ACTIV_HALF
        self.add("Activ", 0, -tap, width, tap)
        self.add("Activ", 0, height - tap, width, height + tap)
        self.add("pSD", -row.PSD_OVERHANG, -row.PTAP_PSD_HALF, width + row.PSD_OVERHANG, row.PTAP_PSD_HALF)
        self.add("pSD", -row.PSD_OVERHANG, row.PSD_BOTTOM, width + row.PSD_OVERHANG, row.PSD_TOP)
        self.add("NWell", -row.NWELL_OVERHANG, row.NWELL_BOTTOM, width + row.NWELL_OVERHANG, row.NWELL_TOP)
        size = row.TAP_CONT_SIZE
        for index in range(round(width / row.SITE_WIDTH)):
            x = row.TAP_CONT_OFFSET + index * row.SITE_WIDTH
            self.add("Cont", x, -size / 2, x + size, size / 2)
            self.add("Cont", x, height - size / 2, x + size, height + size / 2)

    def device(self, key, x, y, skip_contacts=None, layers=DEVICE_LAYERS, width=None):
        """Place the kit PCell of a size-table device with its Activ at (x, y).

        The PCell is flattened and only its device layers are kept. Wells and
        implants come from the template, because the PCell's own pSD and
        NWell boxes would break the row's edges. A width overrides the table's
        for one finger of a folded device.
        """
        entry = sizes.device(key)
        kind = "nmos" if entry["model"].endswith("nmos") else "pmos"
        w = entry["w"] if width is None else width
        params = {"w": f"{w:g}u", "l": f"{entry['l']}u", "ng": str(entry["ng"]), "model": entry["model"]}
        pcell = self.layout.create_cell(kind, "SG13_dev", params)
        if pcell is None:
            raise RuntimeError("SG13_dev PCells are missing: run in klayout with KLAYOUT_PATH set to the kit")
        region = {}
        for layer in layers:
            index = self.layout.find_layer(*row.LAYERS[layer])
            region[layer] = db.Region(pcell.begin_shapes_rec(index))
        shift = db.Trans(um(x), um(y))
        # A column shared with a neighbour whose contacts sit a little apart
        # keeps only the neighbour's, since overlapping cuts are illegal.
        if skip_contacts is not None:
            x1, x2 = (um(value - x) for value in skip_contacts)
            region["Cont"] = region["Cont"].select_not_inside(db.Region(db.Box(x1, -10**6, x2, 10**6)))
        for layer, shapes in region.items():
            self.cell.shapes(self.layers[layer]).insert(shapes.transformed(shift))
        return entry

    def contact(self, x, y):
        """A 0.16 um contact centred at (x, y)."""
        half = 0.08
        self.add("Cont", x - half, y - half, x + half, y + half)

    def poly_contact(self, x, y):
        """Contact on a 0.30 um GatPoly pad, with Metal1 end caps above and below."""
        self.add("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.contact(x, y)
        self.add("Metal1", x - 0.08, y - 0.13, x + 0.08, y + 0.13)

    def via1(self, x, y, metal1="h", metal2="h"):
        """A Via1 centred at (x, y) with its Metal1 and Metal2 landings.

        Each landing is long ("h" along x, "v" along y) by the end enclosure on
        two opposite sides, and wide by the side enclosure on the others.
        """
        half = VIA1_SIZE / 2
        self.add("Via1", x - half, y - half, x + half, y + half)
        for layer, orientation, (side, end) in (("Metal1", metal1, VIA1_METAL1), ("Metal2", metal2, VIA1_METAL2)):
            across, along = half + side, half + end
            if orientation == "h":
                self.add(layer, x - along, y - across, x + along, y + across)
            else:
                self.add(layer, x - across, y - along, x + across, y + along)

    def hline(self, layer, x1, x2, y, width):
        self.add(layer, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)

    def vline(self, layer, x, y1, y2, width):
        self.add(layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))

    def pin(self, name, x1, y1, x2, y2):
        self.add("Metal1", x1, y1, x2, y2)
        self.add("Metal1.pin", x1, y1, x2, y2)
        text = db.Text(name, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2)))
        self.cell.shapes(self.layers["Metal1.text"]).insert(text)

    def rail_pins(self):
        half = row.RAIL_WIDTH / 2
        self.pin("VSS", 0, -half, self.width, half)
        self.pin("VDD", 0, row.HEIGHT - half, self.width, row.HEIGHT + half)

    def write(self, path):
        layers = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "pSD", "NWell")
        write_flat(self.layout, self.cell, [self.layers[layer] for layer in layers], path)


def write_flat(layout, cell, layers, path):
    """Merge each of the layers, drop the PCell sub-cells and write the GDS."""
    for index in layers:
        shapes = cell.shapes(index)
        merged = db.Region(shapes).merged()
        shapes.clear()
        shapes.insert(merged)
    keep = cell.cell_index()
    for index in [other.cell_index() for other in layout.each_cell() if other.cell_index() != keep]:
        layout.delete_cell(index)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(path, options)


def sites_for(width):
    return math.ceil(width / row.SITE_WIDTH - 1e-9)
