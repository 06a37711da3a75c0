"""Readers for the views of the IHP SG13G2 standard cell and I/O libraries."""

import importlib.util
import math
import os
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
LIBRARY = "sg13g2_stdcell"
IO_LIBRARY = "sg13g2_io"
LAYOUT = Path(__file__).resolve().parents[1] / "layout"
ROW_TEMPLATE = LAYOUT / "row_template.py"
PAD_TEMPLATE = LAYOUT / "pad_template.py"


class KitError(RuntimeError):
    pass


@dataclass
class Site:
    name: str
    width: float
    height: float
    site_class: str = ""
    symmetry: tuple = ()


@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = ""
    shape: str = ""
    rects: list = field(default_factory=list)
    polygons: list = field(default_factory=list)


@dataclass
class Macro:
    name: str
    macro_class: str = ""
    origin: tuple = ()
    foreign: str = ""
    size: tuple = ()
    symmetry: tuple = ()
    site: str = ""
    pins: dict = field(default_factory=dict)
    obstruction_rects: list = field(default_factory=list)
    obstruction_polygons: list = field(default_factory=list)


@dataclass
class Rails:
    width: float
    height: float
    power: list
    ground: list


@dataclass
class Lef:
    path: Path
    sites: dict = field(default_factory=dict)
    layers: dict = field(default_factory=dict)
    macros: dict = field(default_factory=dict)
    statements: dict = field(default_factory=dict)


# Kit paths

def kit_root(root=None):
    """Return the kit folder, by default $PDK_ROOT/ihp-sg13g2."""
    if root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set, so the kit cannot be found")
        root = Path(pdk_root) / KIT
    root = Path(root)
    if not root.is_dir():
        raise KitError(f"{root}: no such kit folder")
    return root


def library_file(relative, root=None, library=LIBRARY):
    path = kit_root(root) / "libs.ref" / library / relative
    if not path.is_file():
        raise KitError(f"{path}: no such file in the kit")
    return path


def stdcell_lef(root=None):
    return library_file(f"lef/{LIBRARY}.lef", root)


def tech_lef(root=None):
    return library_file("lef/sg13g2_tech.lef", root)


def stdcell_gds(root=None):
    return library_file(f"gds/{LIBRARY}.gds", root)


def stdcell_verilog(root=None):
    return library_file(f"verilog/{LIBRARY}.v", root)


def stdcell_liberty(corner="typ_1p20V_25C", root=None):
    return library_file(f"lib/{LIBRARY}_{corner}.lib", root)


def io_lef(root=None):
    return library_file(f"lef/{IO_LIBRARY}.lef", root, IO_LIBRARY)


def io_gds(root=None):
    return library_file(f"gds/{IO_LIBRARY}.gds", root, IO_LIBRARY)


def load_template(path, name):
    """Load a template module from layout/, which sits outside the package."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no {name.replace('_', ' ')}")
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def row_template(path=ROW_TEMPLATE):
    return load_template(path, "row_template")


def pad_template(path=PAD_TEMPLATE):
    return load_template(path, "pad_template")


# LEF tokens

TOKEN = re.compile(r'"[^"]*"|#[^\n]*|;|[^\s;"#]+|"')


class Tokens:
    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise KitError(f"{self.path}: no such LEF file")
        try:
            text = self.path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise KitError(f"{self.path}: cannot read LEF: {error}") from error
        self.items = []
        line, counted = 1, 0
        for match in TOKEN.finditer(text):
            line += text.count("\n", counted, match.start())
            counted = match.start()
            if match.group() == '"':
                raise KitError(f"{self.path}:{line}: string is never closed")
            if not match.group().startswith("#"):
                self.items.append((match.group(), line))
        self.position = 0

    def error(self, message, line=None):
        if line is None:
            line = self.items[max(self.position - 1, 0)][1] if self.items else 0
        return KitError(f"{self.path}:{line}: {message}")

    def peek(self):
        if self.position >= len(self.items):
            return None
        return self.items[self.position][0]

    def keyword(self):
        """Next token in upper case, since some kits write Via or ViaRULE."""
        token = self.peek()
        return None if token is None else token.upper()

    def take(self, context):
        if self.position >= len(self.items):
            raise self.error(f"file ends inside {context}")
        token = self.items[self.position][0]
        self.position += 1
        return token

    def statement(self, context):
        """Tokens up to the next ';', which is consumed."""
        words = []
        while True:
            token = self.take(context)
            if token == ";":
                return words
            words.append(token)

    def block_end(self, name, context):
        if self.peek() != "END":
            return False
        self.take(context)
        closing = self.take(context)
        if closing != name:
            raise self.error(f"{context} closes with END {closing}")
        return True


def number(tokens, word, context):
    try:
        value = float(word)
    except ValueError:
        raise tokens.error(f"{context}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise tokens.error(f"{context}: {word!r} is not a finite number")
    return value


def numbers(tokens, words, count, context):
    if len(words) != count:
        raise tokens.error(f"{context}: expected {count} numbers, got {' '.join(words) or 'none'}")
    return tuple(number(tokens, word, context) for word in words)


def read_size(tokens, words, context):
    if len(words) != 4 or words[2] != "BY":
        raise tokens.error(f"{context}: SIZE is not 'W BY H': {' '.join(words[1:])}")
    width = number(tokens, words[1], context)
    height = number(tokens, words[3], context)
    if width <= 0 or height <= 0:
        raise tokens.error(f"{context}: SIZE {width} BY {height} is not positive")
    return width, height


# LEF blocks

def skip_named_block(tokens, name, context):
    while not tokens.block_end(name, context):
        tokens.statement(context)


def parse_site(tokens, name):
    context = f"SITE {name}"
    site = Site(name, 0.0, 0.0)
    while not tokens.block_end(name, context):
        words = tokens.statement(context)
        if not words:
            continue
        if words[0] == "SIZE":
            site.width, site.height = read_size(tokens, words, context)
        elif words[0] == "CLASS":
            site.site_class = " ".join(words[1:])
        elif words[0] == "SYMMETRY":
            site.symmetry = tuple(words[1:])
    if not site.width:
        raise tokens.error(f"{context} has no SIZE")
    return site


def parse_layer(tokens, name):
    context = f"LAYER {name}"
    layer = {}
    while not tokens.block_end(name, context):
        words = tokens.statement(context)
        if not words:
            continue
        if words[0] == "PITCH":
            values = numbers(tokens, words[1:], len(words) - 1, f"{context} PITCH")
            if len(values) not in (1, 2) or min(values) <= 0:
                raise tokens.error(f"{context}: PITCH is not one or two positive numbers")
        layer.setdefault(words[0], words[1:])
    return layer


def parse_geometry(tokens, context, rects, polygons):
    """Read LAYER, RECT and POLYGON statements up to a bare END."""
    layer = None
    while True:
        if tokens.peek() == "END":
            tokens.take(context)
            return
        words = tokens.statement(context)
        if not words:
            continue
        if words[0] == "LAYER":
            if len(words) < 2:
                raise tokens.error(f"{context}: LAYER without a name")
            layer = words[1]
        elif words[0] in ("RECT", "POLYGON"):
            if layer is None:
                raise tokens.error(f"{context}: {words[0]} before any LAYER")
            values = words[1:]
            if values and values[0] == "MASK":
                values = values[2:]
            if words[0] == "RECT":
                box = numbers(tokens, values, 4, f"{context} RECT")
                rects.append((layer, min(box[0], box[2]), min(box[1], box[3]),
                              max(box[0], box[2]), max(box[1], box[3])))
            else:
                if len(values) < 6 or len(values) % 2:
                    raise tokens.error(f"{context}: POLYGON needs at least three points")
                flat = numbers(tokens, values, len(values), f"{context} POLYGON")
                polygons.append((layer, tuple(zip(flat[0::2], flat[1::2]))))


def parse_pin(tokens, name, macro):
    context = f"PIN {name} of MACRO {macro}"
    pin = Pin(name)
    while not tokens.block_end(name, context):
        if tokens.peek() == "PORT":
            tokens.take(context)
            parse_geometry(tokens, f"PORT of {context}", pin.rects, pin.polygons)
            continue
        words = tokens.statement(context)
        if not words:
            continue
        if words[0] == "DIRECTION":
            pin.direction = " ".join(words[1:])
        elif words[0] == "USE":
            pin.use = " ".join(words[1:])
        elif words[0] == "SHAPE":
            pin.shape = " ".join(words[1:])
    return pin


def parse_macro(tokens, name):
    context = f"MACRO {name}"
    macro = Macro(name)
    while not tokens.block_end(name, context):
        head = tokens.peek()
        if head == "PIN":
            tokens.take(context)
            pin_name = tokens.take(context)
            if pin_name in macro.pins:
                raise tokens.error(f"{context}: PIN {pin_name} appears twice")
            macro.pins[pin_name] = parse_pin(tokens, pin_name, name)
            continue
        if head == "OBS":
            tokens.take(context)
            parse_geometry(tokens, f"OBS of {context}", macro.obstruction_rects,
                           macro.obstruction_polygons)
            continue
        words = tokens.statement(context)
        if not words:
            continue
        if words[0] == "CLASS":
            macro.macro_class = " ".join(words[1:])
        elif words[0] == "ORIGIN":
            macro.origin = numbers(tokens, words[1:], 2, f"{context} ORIGIN")
        elif words[0] == "FOREIGN":
            macro.foreign = " ".join(words[1:])
        elif words[0] == "SIZE":
            macro.size = read_size(tokens, words, context)
        elif words[0] == "SYMMETRY":
            macro.symmetry = tuple(words[1:])
        elif words[0] == "SITE":
            macro.site = " ".join(words[1:])
    if not macro.size:
        raise tokens.error(f"{context} has no SIZE")
    return macro


NAMED_BLOCKS = {"LAYER", "VIA", "VIARULE", "NONDEFAULTRULE", "ARRAY"}
KEYWORD_BLOCKS = {"UNITS", "PROPERTYDEFINITIONS", "SPACING"}


def parse_lef(tokens):
    lef = Lef(tokens.path)
    while tokens.peek() is not None:
        head = tokens.keyword()
        line = tokens.items[tokens.position][1]
        if head == "END":
            tokens.take("the library")
            closing = tokens.take("the library")
            if closing != "LIBRARY":
                raise tokens.error(f"END {closing} outside any block", line)
            break
        if head in ("SITE", "MACRO") or head in NAMED_BLOCKS:
            tokens.take(head)
            name = tokens.take(head)
            if tokens.peek() in ("DEFAULT", "GENERATE"):
                tokens.take(head)
            if head == "SITE":
                lef.sites[name] = parse_site(tokens, name)
            elif head == "MACRO":
                if name in lef.macros:
                    raise tokens.error(f"MACRO {name} appears twice", line)
                lef.macros[name] = parse_macro(tokens, name)
            elif head == "LAYER":
                lef.layers[name] = parse_layer(tokens, name)
            else:
                skip_named_block(tokens, name, f"{head} {name}")
            continue
        if head in KEYWORD_BLOCKS:
            tokens.take(head)
            skip_named_block(tokens, head, head)
            continue
        if head == "BEGINEXT":
            while tokens.take("BEGINEXT").upper() != "ENDEXT":
                pass
            continue
        words = tokens.statement("a library statement")
        if words:
            lef.statements[words[0]] = words[1:]
    return lef


def read_lef(path):
    """Parse a LEF file into its sites, layers and macros."""
    return parse_lef(Tokens(path))


def read_site(lef_path, name="CoreSite"):
    lef = read_lef(lef_path)
    if name not in lef.sites:
        raise KitError(f"{lef_path}: no SITE {name}")
    return lef.sites[name]


def read_macros(lef_path):
    lef = read_lef(lef_path)
    if not lef.macros:
        raise KitError(f"{lef_path}: no MACRO found")
    return lef.macros


def read_rails(lef_path):
    """Metal1 rectangles of the power and ground pins of every MACRO."""
    rails = {}
    for name, macro in read_macros(lef_path).items():
        power = [rect[1:] for pin in macro.pins.values() if pin.use == "POWER"
                 for rect in pin.rects if rect[0] == "Metal1"]
        ground = [rect[1:] for pin in macro.pins.values() if pin.use == "GROUND"
                  for rect in pin.rects if rect[0] == "Metal1"]
        if not power or not ground:
            raise KitError(f"{lef_path}: MACRO {name} has no Metal1 power or ground pin")
        rails[name] = Rails(macro.size[0], macro.size[1], sorted(power), sorted(ground))
    return rails


def read_pad_rails(lef_path, macro="sg13g2_IOPadOut16mA"):
    """Supply pins of a pad as (y1, y2) bands per layer, each across the whole width."""
    macros = read_macros(lef_path)
    if macro not in macros:
        raise KitError(f"{lef_path}: no MACRO {macro}")
    found = macros[macro]
    width = found.size[0]

    rails = {}
    for name, pin in found.pins.items():
        if pin.use not in ("POWER", "GROUND"):
            continue
        context = f"{lef_path}: MACRO {macro} PIN {name}"
        if pin.polygons:
            raise KitError(f"{context} has a POLYGON, which is no rail")
        bands = {}
        for layer, left, bottom, right, top in pin.rects:
            if abs(left) > 1e-6 or abs(right - width) > 1e-6:
                raise KitError(f"{context} has a {layer} shape from x = {left} to {right}, "
                               f"not across the {width} um width")
            bands.setdefault(layer, []).append((bottom, top))
        rails[name] = {layer: sorted(values) for layer, values in bands.items()}

    if not rails:
        raise KitError(f"{lef_path}: MACRO {macro} has no power or ground pin")
    return rails


def read_pitches(tech_lef_path):
    """Track pitch of every routing layer, across its preferred direction."""
    lef = read_lef(tech_lef_path)
    pitches = {}
    for name, layer in lef.layers.items():
        if layer.get("TYPE") != ["ROUTING"] or "PITCH" not in layer:
            continue
        values = layer["PITCH"]
        if len(values) == 2:
            values = values[1:] if layer.get("DIRECTION") == ["HORIZONTAL"] else values[:1]
        pitches[name] = float(values[0])
    if not pitches:
        raise KitError(f"{tech_lef_path}: no routing layer with a PITCH")
    return pitches


# GDS

@lru_cache(maxsize=8)
def load_stamped(path, stamp):
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise KitError(f"{path}: cannot read GDS: {error}") from error
    return layout


def load_gds(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no such GDS file")
    status = path.stat()
    return load_stamped(str(path.resolve()), (status.st_mtime_ns, status.st_size))


def cell_region(gds, cell, layer):
    """Merged shapes of one (layer, datatype) in a cell and its children, in dbu."""
    import klayout.db as db

    layout = load_gds(gds)
    found = layout.cell(cell)
    if found is None:
        raise KitError(f"{gds}: no cell {cell}")
    index = layout.find_layer(*layer)
    region = db.Region()
    if index is not None:
        region = db.Region(found.begin_shapes_rec(index)).merged()
    if region.is_empty():
        raise KitError(f"{gds}: cell {cell} has nothing on layer {layer[0]}/{layer[1]}")
    return region


def cell_layer_boxes(gds, cell, layer, window=None):
    """Merged shapes of a layer in um, cut into boxes and clipped to window.

    A rectangle stays one box. Other Manhattan shapes are cut into horizontal
    slabs. The window is (x1, y1, x2, y2) in um.
    """
    import klayout.db as db

    layout = load_gds(gds)
    region = cell_region(gds, cell, layer)
    if window is not None:
        clip = db.DBox(*window).to_itype(layout.dbu)
        region = region & db.Region(clip)
        if region.is_empty():
            raise KitError(f"{gds}: cell {cell} has nothing on layer {layer[0]}/{layer[1]} "
                           f"inside {window}")
    boxes = []
    for polygon in region.each():
        if polygon.is_box():
            pieces = [polygon.bbox()]
        else:
            pieces = []
            for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                if not piece.is_box():
                    raise KitError(f"{gds}: cell {cell} has a non-Manhattan shape on layer "
                                   f"{layer[0]}/{layer[1]}")
                pieces.append(piece.bbox())
        for box in pieces:
            boxes.append(tuple(round(value * layout.dbu, 6)
                               for value in (box.left, box.bottom, box.right, box.top)))
    return sorted(boxes)


# Layer table

def tech_layer_properties(root=None):
    path = kit_root(root) / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise KitError(f"{path}: no such file in the kit")
    return path


def read_layer_properties(lyp_path):
    """Map layer names such as 'Metal1.pin' to (layer, datatype)."""
    import xml.etree.ElementTree as ElementTree

    try:
        tree = ElementTree.parse(lyp_path)
    except (OSError, ElementTree.ParseError) as error:
        raise KitError(f"{lyp_path}: cannot read layer properties: {error}") from error
    layers = {}
    for entry in tree.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").strip()
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source)
        if name and match:
            layers[name] = (int(match.group(1)), int(match.group(2)))
    if not layers:
        raise KitError(f"{lyp_path}: no named layers found")
    return layers
