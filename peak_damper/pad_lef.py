"""LEF abstract of a pad-ring cell, written from its GDS."""

import argparse
import sys

import klayout.db as db

from peak_damper import kit, lef
from peak_damper.lef import LefError, PinAbstract, Shape, format_um, geometry_lines, parse_pins, polygon_shape, save, to_nm
from peak_damper.paths import source_name

TEMPLATE = kit.pad_template()
LAYERS = TEMPLATE.LAYERS

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
SUPPLIES = {"VDD": "POWER", "IOVDD": "POWER", "VSS": "GROUND"}
CLASSES = ("INPUT", "OUTPUT", "INOUT", "POWER", "SPACER")

# The lower layers are obstructed over the whole cell, as in the kit's pads,
# so that no router enters the pad's own wiring. Cuts above them lie under
# pins or obstructed metal, so they are left out, which keeps the abstract
# small: the rail ties alone hold thousands of cuts.
COVERED = ("Metal1", "Via1", "Metal2")


def layer_region(layout, cell, name):
    return lef.layer_region(layout, cell, name, LAYERS)


def check_rails(layout, owned, width, where):
    """Each rail band of the template, on each metal, lies under its own net's pin."""
    for net, layers in TEMPLATE.RAILS.items():
        for metal, bands in layers.items():
            covered = owned.get((net, metal), db.Region())
            for bottom, top in bands:
                band = db.Region(db.Box(0, round(bottom * 1000 / (layout.dbu * 1000)), round(width / (layout.dbu * 1000)),
                                        round(top * 1000 / (layout.dbu * 1000))))
                if not (band - covered).is_empty():
                    raise LefError(f"{where}: {net} does not cover its {metal} rail from y {bottom:g} to {top:g} um "
                                   "across the whole width")


def extract(gds, cell_name, directions):
    """Read one pad of a GDS into pins and obstructions, with coordinates in nm."""
    where = f"{gds}: cell {cell_name}"
    try:
        layout = kit.load_gds(gds)
    except kit.KitError as error:
        raise LefError(str(error)) from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{gds}: no cell {cell_name}")
    width, height = lef.boundary(layout, cell, where, TEMPLATE, "ring height")

    pins, owned, free = {}, {}, {}
    for metal in METALS:
        region = layer_region(layout, cell, metal)
        pin_shapes = layer_region(layout, cell, f"{metal}.pin")
        if not (pin_shapes - region).is_empty():
            raise LefError(f"{where}: a {metal} pin shape lies outside {metal}")
        polygons = list(region.each())
        owners = {}
        for name, x, y in lef.labels(layout, cell, (f"{metal}.text", f"{metal}.pin"), LAYERS):
            if not name or any(character.isspace() or character in ';#"' for character in name):
                raise LefError(f"{where}: label {name!r} is no usable pin name")
            hits = [index for index, polygon in enumerate(polygons) if polygon.inside(db.Point(x, y))]
            if not hits:
                raise LefError(f"{where}: label {name} at ({x * layout.dbu:g}, {y * layout.dbu:g}) is over no {metal}")
            for index in hits:
                owner = owners.setdefault(index, name)
                if owner != name:
                    raise LefError(f"{where}: labels {owner} and {name} are on one {metal} shape")
        for index, name in sorted(owners.items()):
            if name in SUPPLIES:
                direction, use = "INOUT", SUPPLIES[name]
            elif name in directions:
                direction, use = directions[name], "SIGNAL"
            else:
                raise LefError(f"{where}: no direction for pin {name}, give it with --pins {name}:INPUT")
            pin = pins.setdefault(name, PinAbstract(name, direction, use, {}))
            pin.shape.setdefault(metal, Shape()).extend(polygon_shape(polygons[index], layout.dbu, f"{where}: pin {name}"))
            owned.setdefault((name, metal), db.Region()).insert(polygons[index])
        free[metal] = [polygon for index, polygon in enumerate(polygons) if index not in owners]

    missing = sorted(set(SUPPLIES) - set(pins))
    if missing:
        raise LefError(f"{where}: no {', '.join(missing)} label on any metal")
    unused = sorted(set(directions) - set(pins))
    if unused:
        raise LefError(f"{where}: directions given for {', '.join(unused)}, which the cell does not label")
    check_rails(layout, owned, width, where)

    obstructions = {}
    for layer in METALS + COVERED[1:2]:
        shape = Shape()
        if layer in COVERED:
            shape.rects.append((0, 0, width, height))
        else:
            for polygon in free[layer]:
                shape.extend(polygon_shape(polygon, layout.dbu, f"{where}: {layer} obstruction"))
        if shape.rects or shape.polygons:
            obstructions[layer] = shape
    return width, height, pins, obstructions


def format_lef(name, pad_class, width, height, pins, obstructions, source):
    lines = [
        f"# generated by peak_damper.pad_lef from {source}; do not edit",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        f"  CLASS PAD {pad_class} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {format_um(width)} BY {format_um(height)} ;",
        "  SYMMETRY X Y R90 ;",
        f"  SITE {TEMPLATE.SITE} ;",
    ]
    for pin_name in sorted(pins):
        pin = pins[pin_name]
        lines += [f"  PIN {pin_name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;"]
        if pin.use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for metal in METALS:
            if metal in pin.shape:
                lines += geometry_lines(metal, pin.shape[metal], "      ")
        lines += ["    END", f"  END {pin_name}"]
    lines.append("  OBS")
    for layer in METALS + VIAS:
        if layer in obstructions:
            lines += geometry_lines(layer, obstructions[layer], "    ")
    lines += ["  END", f"END {name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write_lef(gds, cell, out, directions, pad_class):
    if pad_class not in CLASSES:
        raise LefError(f"pad class {pad_class!r} is not one of {', '.join(CLASSES)}")
    return save(format_lef(cell, pad_class, *extract(gds, cell, directions), source_name(gds)), out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m peak_damper.pad_lef",
                                     description="Write the LEF abstract of a pad-ring cell from its GDS.")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--pins", default="", help="signal pin directions, such as A:INPUT,PAD:OUTPUT")
    parser.add_argument("--class", dest="pad_class", required=True, help=f"pad class: {', '.join(CLASSES)}")
    arguments = parser.parse_args(argv)
    try:
        write_lef(arguments.gds, arguments.cell, arguments.out, parse_pins(arguments.pins), arguments.pad_class.upper())
    except (LefError, kit.KitError) as error:
        sys.exit(f"peak_damper.pad_lef: {error}")


if __name__ == "__main__":
    main()
