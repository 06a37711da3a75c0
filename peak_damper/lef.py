"""LEF abstract of a row cell, written from its GDS."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from peak_damper import kit
from peak_damper.paths import source_name

TEMPLATE = kit.row_template()
LAYERS = TEMPLATE.LAYERS

# Manufacturing grid of sg13g2_tech.lef, in nm
GRID_NM = 5

SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTIONS = {"A": "INPUT", "Y": "OUTPUT", "X": "OUTPUT"}
ALLOWED_DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")

# Routing layers written to OBS when the cell draws them
OBSTRUCTION_LAYERS = ("Metal1", "Via1", "Metal2")
LABEL_LAYERS = ("Metal1.text", "Metal1.pin")


class LefError(RuntimeError):
    pass


@dataclass
class Shape:
    rects: list = field(default_factory=list)
    polygons: list = field(default_factory=list)

    def extend(self, other):
        self.rects.extend(other.rects)
        self.polygons.extend(other.polygons)


@dataclass
class PinAbstract:
    name: str
    direction: str
    use: str
    shape: Shape
    gate_area: float = 0.0


@dataclass
class CellAbstract:
    name: str
    width: int
    height: int
    pins: dict
    obstructions: dict


def parse_pins(text):
    """Turn 'A:INPUT,Y:OUTPUT' into a direction table."""
    directions = {}
    for item in filter(None, (part.strip() for part in (text or "").split(","))):
        name, colon, direction = item.partition(":")
        direction = direction.strip().upper()
        if not colon or not name.strip() or direction not in ALLOWED_DIRECTIONS:
            raise LefError(f"pin direction {item!r} is not NAME:INPUT, NAME:OUTPUT or NAME:INOUT")
        directions[name.strip()] = direction
    return directions


# Geometry in nm

def to_nm(value, dbu, where):
    nm = value * dbu * 1000
    if abs(nm - round(nm)) > 1e-6:
        raise LefError(f"{where}: coordinate {value * dbu} um is off the 1 nm grid")
    nm = round(nm)
    if nm % GRID_NM:
        raise LefError(f"{where}: coordinate {nm / 1000} um is off the {GRID_NM / 1000} um grid")
    return nm


def covering_boxes(polygon):
    """Cover a Manhattan polygon with boxes that may overlap, as the kit does.

    Each horizontal slab is stretched up and down while it stays inside the
    polygon, so a strap that meets a rail becomes one box instead of slivers.
    """
    region = db.Region(polygon)
    frame = polygon.bbox()
    levels = sorted({point.y for point in polygon.each_point_hull()}
                    | {point.y for hole in range(polygon.holes()) for point in polygon.each_point_hole(hole)})
    slabs = []
    for bottom, top in zip(levels, levels[1:]):
        band = region & db.Region(db.Box(frame.left, bottom, frame.right, top))
        slabs += [piece.bbox() for piece in band.merged().each()]

    def inside(left, bottom, right, top):
        return (db.Region(db.Box(left, bottom, right, top)) - region).is_empty()

    boxes = set()
    for slab in slabs:
        bottom, top = slab.bottom, slab.top
        for level in reversed([level for level in levels if level < bottom]):
            if not inside(slab.left, level, slab.right, bottom):
                break
            bottom = level
        for level in [level for level in levels if level > top]:
            if not inside(slab.left, top, slab.right, level):
                break
            top = level
        boxes.add(db.Box(slab.left, bottom, slab.right, top))
    return [box for box in boxes
            if not any(other != box and other.contains(box.p1) and other.contains(box.p2) for other in boxes)]


def polygon_shape(polygon, dbu, where):
    def point_nm(point):
        return to_nm(point.x, dbu, where), to_nm(point.y, dbu, where)

    def box_nm(box):
        return point_nm(box.p1) + point_nm(box.p2)

    if polygon.is_box():
        return Shape(rects=[box_nm(polygon.bbox())])
    if all(piece.is_box() for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)):
        return Shape(rects=[box_nm(box) for box in covering_boxes(polygon)])
    if polygon.holes():
        raise LefError(f"{where}: a non-Manhattan shape with holes cannot be written")
    return Shape(polygons=[tuple(point_nm(point) for point in polygon.each_point_hull())])


def format_um(nm):
    text = f"{nm / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


# Extraction

def layer_region(layout, cell, name, layers=LAYERS):
    index = layout.find_layer(*layers[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def labels(layout, cell, names=LABEL_LAYERS, layers=LAYERS):
    """Text labels on the given layers, by default Metal1's text and pin layers, as (name, x, y)."""
    found = []
    for name in names:
        index = layout.find_layer(*layers[name])
        if index is None:
            continue
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                text = shape.text.transformed(iterator.trans())
                found.append((text.string.strip(), text.x, text.y))
            iterator.next()
    return sorted(set(found))


def boundary(layout, cell, where, template=TEMPLATE, height_name="row height"):
    region = layer_region(layout, cell, "prBoundary", template.LAYERS)
    if region.is_empty():
        layer = template.LAYERS["prBoundary"]
        raise LefError(f"{where}: no prBoundary on layer {layer[0]}/{layer[1]}")
    if region.count() != 1 or not next(iter(region.each())).is_box():
        raise LefError(f"{where}: prBoundary is not a single rectangle")
    box = region.bbox()
    left, bottom = to_nm(box.left, layout.dbu, where), to_nm(box.bottom, layout.dbu, where)
    width, height = to_nm(box.width(), layout.dbu, where), to_nm(box.height(), layout.dbu, where)
    if (left, bottom) != (0, 0):
        raise LefError(f"{where}: prBoundary starts at ({format_um(left)}, {format_um(bottom)}), "
                       "not at the origin")
    site = round(template.SITE_WIDTH * 1000)
    if width % site:
        raise LefError(f"{where}: width {format_um(width)} um is not a whole number of "
                       f"{template.SITE_WIDTH} um sites")
    if height != round(template.HEIGHT * 1000):
        raise LefError(f"{where}: height {format_um(height)} um is not the {height_name} "
                       f"{template.HEIGHT} um")
    return width, height


def gate_area(layout, cell, pin_region):
    """Gate area of the whole net behind a signal pin, in um2.

    The net is followed from the pin through poly contacts, poly and any
    further Metal1, because poly can carry the net to gates that the pin's
    own Metal1 never reaches.
    """
    metal = layer_region(layout, cell, "Metal1")
    poly = layer_region(layout, cell, "GatPoly")
    contacts = layer_region(layout, cell, "Cont").interacting(poly)
    net_poly = poly.interacting(contacts.interacting(pin_region))
    for _ in range(metal.count() + 1):
        net_metal = (metal.interacting(contacts.interacting(net_poly)) + pin_region).merged()
        grown_poly = poly.interacting(contacts.interacting(net_metal))
        if grown_poly.count() == net_poly.count():
            break
        net_poly = grown_poly
    gates = net_poly & layer_region(layout, cell, "Activ")
    return gates.area() * layout.dbu * layout.dbu


def check_rails(pins, width, height, where):
    half = round(TEMPLATE.RAIL_WIDTH * 500)
    rails = {"VSS": db.Box(0, -half, width, half), "VDD": db.Box(0, height - half, width, height + half)}
    for name, rail in rails.items():
        covered = db.Region()
        for rect in pins[name].shape.rects:
            covered.insert(db.Box(*rect))
        for points in pins[name].shape.polygons:
            covered.insert(db.Polygon([db.Point(*point) for point in points]))
        if not (db.Region(rail) - covered).is_empty():
            raise LefError(f"{where}: {name} does not cover the rail "
                           f"{' '.join(format_um(value) for value in (rail.left, rail.bottom, rail.right, rail.top))}")


def check_metal2_keepout(layout, cell, height, where):
    """Refuse Metal2 near a rail, where the block's grid lands its via stacks."""
    keepout = round(TEMPLATE.RAIL_METAL2_KEEPOUT * 1000)
    for polygon in layer_region(layout, cell, "Metal2").each():
        box = polygon.bbox()
        if box.bottom < keepout or box.top > height - keepout:
            raise LefError(f"{where}: Metal2 {' '.join(format_um(value) for value in (box.left, box.bottom, box.right, box.top))} "
                           f"comes within {TEMPLATE.RAIL_METAL2_KEEPOUT} um of a rail's centre, where the block's grid "
                           "puts the Metal2 of its via stacks")


def open_cell(gds, cell_name):
    """Layout and cell of a GDS, with the place name that errors give."""
    try:
        layout = kit.load_gds(gds)
    except kit.KitError as error:
        raise LefError(str(error)) from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{gds}: no cell {cell_name}")
    return layout, cell, f"{gds}: cell {cell_name}"


def extract(gds, cell_name, directions=None):
    """Read one cell of a GDS into a CellAbstract, with coordinates in nm."""
    layout, cell, where = open_cell(gds, cell_name)
    width, height = boundary(layout, cell, where)

    table = dict(DIRECTIONS)
    table.update(directions or {})
    metal = layer_region(layout, cell, "Metal1")
    pin_shapes = layer_region(layout, cell, "Metal1.pin")
    if not (pin_shapes - metal).is_empty():
        raise LefError(f"{where}: a Metal1 pin shape lies outside Metal1")
    polygons = sorted(metal.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom,
                                                         polygon.bbox().right, polygon.bbox().top))

    # Label each connected Metal1 shape
    owners = {}
    for name, x, y in labels(layout, cell):
        if not name or any(character.isspace() or character in ';#"' for character in name):
            raise LefError(f"{where}: label {name!r} is no usable pin name")
        point = db.Point(x, y)
        hits = [index for index, polygon in enumerate(polygons) if polygon.inside(point)]
        if not hits:
            raise LefError(f"{where}: label {name} at ({x * layout.dbu:g}, {y * layout.dbu:g}) "
                           "is over no Metal1")
        for index in hits:
            owner = owners.setdefault(index, name)
            if owner != name:
                raise LefError(f"{where}: labels {owner} and {name} are on one Metal1 shape")

    pins = {}
    for index, name in sorted(owners.items()):
        if name in SUPPLIES:
            direction, use = "INOUT", SUPPLIES[name]
        elif name in table:
            direction, use = table[name], "SIGNAL"
        else:
            raise LefError(f"{where}: no direction for pin {name}, give it with --pins {name}:INPUT")
        if name not in pins:
            pins[name] = PinAbstract(name, direction, use, Shape())
        pins[name].shape.extend(polygon_shape(polygons[index], layout.dbu, f"{where}: pin {name}"))
    for name in SUPPLIES:
        if name not in pins:
            raise LefError(f"{where}: no {name} label on Metal1")
    unused = sorted(set(directions or {}) - set(pins))
    if unused:
        raise LefError(f"{where}: directions given for {', '.join(unused)}, which the cell does not label")
    check_rails(pins, width, height, where)
    check_metal2_keepout(layout, cell, height, where)

    for name, pin in pins.items():
        if pin.use == "SIGNAL":
            region = db.Region([polygons[index] for index, owner in owners.items() if owner == name])
            pin.gate_area = gate_area(layout, cell, region)

    obstructions = {}
    free = [polygon for index, polygon in enumerate(polygons) if index not in owners]
    for layer in OBSTRUCTION_LAYERS:
        shapes = free if layer == "Metal1" else list(layer_region(layout, cell, layer).each())
        shape = Shape()
        for polygon in shapes:
            shape.extend(polygon_shape(polygon, layout.dbu, f"{where}: {layer} obstruction"))
        if shape.rects or shape.polygons:
            obstructions[layer] = shape
    return CellAbstract(cell_name, width, height, pins, obstructions)


# Writing

def geometry_lines(layer, shape, indent):
    lines = [f"{indent}LAYER {layer} ;"]
    for rect in sorted(shape.rects, key=lambda rect: (rect[1], rect[0], rect[3], rect[2])):
        lines.append(f"{indent}  RECT {' '.join(format_um(value) for value in rect)} ;")
    for points in sorted(shape.polygons):
        flat = " ".join(f"{format_um(x)} {format_um(y)}" for x, y in points)
        lines.append(f"{indent}  POLYGON {flat} ;")
    return lines


def format_area(area):
    return f"{area:.4f}".rstrip("0").rstrip(".")


def format_lef(abstract, source):
    name = abstract.name
    lines = [
        f"# generated by peak_damper.lef from {source}; do not edit",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {format_um(abstract.width)} BY {format_um(abstract.height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {TEMPLATE.SITE} ;",
    ]
    for pin_name in sorted(abstract.pins):
        pin = abstract.pins[pin_name]
        lines += [f"  PIN {pin_name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;"]
        if pin.use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        if pin.gate_area > 0:
            lines += ["    ANTENNAMODEL OXIDE1 ;",
                      f"      ANTENNAGATEAREA {format_area(pin.gate_area)} LAYER Metal1 ;"]
        lines += ["    PORT", *geometry_lines("Metal1", pin.shape, "      "), "    END", f"  END {pin_name}"]
    if abstract.obstructions:
        lines.append("  OBS")
        for layer in OBSTRUCTION_LAYERS:
            if layer in abstract.obstructions:
                lines += geometry_lines(layer, abstract.obstructions[layer], "    ")
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def save(text, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return text


def write_lef(gds, cell, out, directions=None):
    return save(format_lef(extract(gds, cell, directions), source_name(gds)), out)


# Vertical Metal2 tracks

METAL2 = "Metal2"


@dataclass
class TrackLayer:
    """A vertical routing layer's tracks and spacing, in nm."""
    name: str
    pitch: int
    offset: int
    width: int
    lengths: tuple
    rows: tuple

    def spacing(self, width, length):
        # As in OpenROAD, the row and column are the last whose value lies below the shapes' own
        row = max([0] + [index for index, (least, _) in enumerate(self.rows) if least < width])
        column = max([0] + [index for index, least in enumerate(self.lengths) if least < length])
        return self.rows[row][1][column]


def distance_nm(word, where, positive=False):
    try:
        value = float(word)
    except ValueError:
        raise LefError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value) or value < 0 or (positive and value == 0):
        raise LefError(f"{where}: {word!r} is not a {'positive' if positive else 'non-negative'} length")
    return round(value * 1000)


def spacing_table(layer, where):
    """Parallel run lengths and (width, spacings) rows of a layer's spacing rule."""
    if "SPACINGTABLE" in layer:
        words = layer["SPACINGTABLE"]
        if not words or words[0] != "PARALLELRUNLENGTH" or "WIDTH" not in words:
            raise LefError(f"{where}: SPACINGTABLE {' '.join(words[:1])} is no PARALLELRUNLENGTH table")
        split = words.index("WIDTH")
        lengths = tuple(distance_nm(word, f"{where} SPACINGTABLE") for word in words[1:split])
        step = len(lengths) + 2
        entries = words[split:]
        if not lengths or len(entries) % step:
            raise LefError(f"{where}: SPACINGTABLE rows do not each hold WIDTH and {len(lengths)} spacings")
        rows = []
        for start in range(0, len(entries), step):
            row = entries[start:start + step]
            if row[0] != "WIDTH":
                raise LefError(f"{where}: SPACINGTABLE row starts with {row[0]}, not WIDTH")
            rows.append((distance_nm(row[1], f"{where} SPACINGTABLE"),
                         tuple(distance_nm(word, f"{where} SPACINGTABLE", True) for word in row[2:])))
        widths = [width for width, _ in rows]
        if list(lengths) != sorted(set(lengths)) or widths != sorted(set(widths)):
            raise LefError(f"{where}: SPACINGTABLE lengths or widths do not rise")
        return lengths, tuple(rows)
    if len(layer.get("SPACING", ())) == 1:
        return (0,), ((0, (distance_nm(layer["SPACING"][0], f"{where} SPACING", True),)),)
    raise LefError(f"{where} has neither a SPACINGTABLE PARALLELRUNLENGTH nor a plain SPACING")


def track_layer(tech_lef, name=METAL2):
    """Read a vertical routing layer from a tech LEF."""
    try:
        layers = kit.read_lef(tech_lef).layers
    except kit.KitError as error:
        raise LefError(str(error)) from error
    if name not in layers:
        raise LefError(f"{tech_lef}: no LAYER {name}")
    layer = layers[name]
    where = f"{tech_lef}: LAYER {name}"
    if layer.get("TYPE") != ["ROUTING"]:
        raise LefError(f"{where} is not a ROUTING layer")
    if layer.get("DIRECTION") != ["VERTICAL"]:
        raise LefError(f"{where} has DIRECTION {' '.join(layer.get('DIRECTION', ['none']))}, not VERTICAL")

    def length(key, counts, positive):
        if key not in layer:
            raise LefError(f"{where} has no {key}")
        words = layer[key]
        if len(words) not in counts:
            raise LefError(f"{where}: {key} {' '.join(words)} is not {' or '.join(map(str, counts))} numbers")
        return distance_nm(words[0], f"{where} {key}", positive)

    # A second PITCH or OFFSET number is the y one, which vertical tracks do not use
    pitch = length("PITCH", (1, 2), True)
    offset = length("OFFSET", (1, 2), False)
    width = length("WIDTH", (1,), True)
    lengths, rows = spacing_table(layer, where)
    return TrackLayer(name, pitch, offset, width, lengths, rows)


def track_centres(width, layer):
    return range(layer.offset % layer.pitch, width, layer.pitch)


def free_tracks(macro, layer):
    """Free and total counts of the layer's vertical tracks across a macro."""
    where = f"MACRO {macro.name}"
    if macro.origin not in ((), (0, 0)):
        raise LefError(f"{where} has ORIGIN {' '.join(map(str, macro.origin))}, not 0 0")
    rects = [rect[1:] for rect in macro.obstruction_rects if rect[0] == layer.name]
    rects += [rect[1:] for pin in macro.pins.values() for rect in pin.rects if rect[0] == layer.name]
    polygons = [points for shape, points in macro.obstruction_polygons if shape == layer.name]
    polygons += [points for pin in macro.pins.values() for shape, points in pin.polygons if shape == layer.name]
    rects += [(min(x for x, _ in points), min(y for _, y in points), max(x for x, _ in points),
               max(y for _, y in points)) for points in polygons]
    boxes = [tuple(round(value * 1000) for value in rect) for rect in rects]

    # A track is free when its wire (centre +- half the layer's WIDTH), grown
    # by the spacing that the layer asks from each shape, overlaps no shape of
    # the layer in the cell, pins and OBS alike, at any height. The wire
    # crosses the whole row, so a shape's parallel run is its height and its
    # table row is the wider of it and the wire. A shape exactly one spacing
    # away is legal and leaves the track free, and a polygon is taken as its
    # bounding box. Tracks lie at OFFSET + k * PITCH from the cell's origin,
    # where OpenROAD puts them when the rows start on that grid. A track on
    # the left edge is the cell's and one on the right edge the neighbour's,
    # so abutting cells count each track once, though an edge track is judged
    # on this cell's shapes alone.
    def blocks(box, centre):
        left, bottom, right, top = box
        reach = layer.width + 2 * layer.spacing(max(layer.width, min(right - left, top - bottom)), top - bottom)
        return 2 * left < 2 * centre + reach and 2 * right > 2 * centre - reach

    width = round(macro.size[0] * 1000)
    tracks = track_centres(width, layer)
    if not tracks:
        raise LefError(f"{where}: no {layer.name} track crosses its {format_um(width)} um width")
    free = sum(1 for centre in tracks if not any(blocks(box, centre) for box in boxes))
    return free, len(tracks)


def cell_tracks(lef_path, cell, layer):
    """Free and total vertical tracks of one MACRO in a LEF file."""
    try:
        macros = kit.read_macros(lef_path)
    except kit.KitError as error:
        raise LefError(str(error)) from error
    if cell not in macros:
        raise LefError(f"{lef_path}: no MACRO {cell}")
    return free_tracks(macros[cell], layer)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m peak_damper.lef",
                                     description="Write the LEF abstract of a row cell from its GDS.")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--pins", default="", help="signal pin directions, such as A:INPUT,Y:OUTPUT")
    parser.add_argument("--tech-lef", help="tech LEF of the Metal2 tracks, by default the kit's")
    arguments = parser.parse_args(argv)
    try:
        directions = parse_pins(arguments.pins)
        layer = track_layer(arguments.tech_lef or kit.tech_lef())
        write_lef(arguments.gds, arguments.cell, arguments.out, directions)
        free, total = cell_tracks(arguments.out, arguments.cell, layer)
    except (LefError, kit.KitError) as error:
        sys.exit(f"peak_damper.lef: {error}")
    print(f"{arguments.cell}: {free} of {total} vertical {layer.name} tracks free ({100 * free / total:.0f}%)")


if __name__ == "__main__":
    main()
