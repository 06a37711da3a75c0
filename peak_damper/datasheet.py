"""Markdown datasheet of a row or pad-ring cell, from its Liberty files, LEF and the size table."""

import argparse
import math
import sys
from dataclasses import dataclass
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

from peak_damper import cells, characterize, kit, liberty, sizes, verilog
from peak_damper.paths import source_name

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "peak_damper.limits.toml"


@dataclass(frozen=True)
class LibraryForm:
    # Loads shown, all at the smallest input transition
    loads_pf: tuple
    energy_load_pf: float
    height: str
    # Kit LEF that defines the site when the cell's own LEF does not
    site_lef: object


LIBRARIES = {
    "rows": LibraryForm((0.001, 0.0234, 0.108), 0.0234, "one row high", kit.stdcell_lef),
    # 5 pF is the pad bench load
    "ring": LibraryForm((1.0, 5.0, 10.0), 5.0, "as high as the ring", kit.io_lef),
}

# Units the figures are scaled from
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1pW"}
CAPACITANCE_UNIT = ["1", "pf"]

THRESHOLDS = ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct")

DESCRIPTIONS = {
    "pe_sfdly_1": "It is a unit delay made of four inverters in series, and the second and third "
                  "stages have long channels to stretch the delay.",
    "pe_psf_4": "It is a positive spike filter. A high pulse on A reaches Y only if it lasts longer than the "
                "filter time that the code selects, nominally 450, 900, 1350 or 1800 ps for codes 0 to 3. A rise "
                "on A is therefore delayed by about the filter time. A fall carries no setting, so its delay is that "
                "of the copy select, the AND and the output stage alone, and changes little with the code.",
    "pe_iopad_ws": "It is a 3.3 V output pad. A, in the 1.2 V domain, is shifted to IOVDD and drives PAD through "
                   "a split pre-driver and a transmission gate on each final gate, biased by VBN and VBP, so that "
                   "the final driver's gates slew and the output rings less on the supply leads.",
}

CONDITIONS = {
    "pe_psf_4": "The settings hold at the typical corner. With a higher supply or a lower temperature the thresholds "
                "fall below them, and at 1.32 V, or at the kit's fast corner, spikes of 0.9 times a setting reach Y. "
                "The thresholds are those into 5 fF. A heavier load on Y raises them, and at the Liberty's 0.0234 pF "
                "entry pulses of 1.1 times the 450 ps setting are lost, so Y drives a long wire or a large input "
                "through a buffer.",
}

SUPPLY_ORDER = {
    "pe_iopad_ws": "With IOVDD up and VDD off, both inputs of the level shifter are low, PAD is driven high and the "
                   "pad draws current from IOVDD, so VDD comes up no later than IOVDD where that matters.",
}

BIAS_NOTES = {
    "pe_iopad_ws": "This is bias code 0, where the transmission gates are fully on. The other codes are slower, and "
                   "their figures come from the pad_ring bench, not from the Liberty files.",
}

PROTECTION = {
    "pe_iopad_ws": "PAD is protected by the drain junctions of two clamps that are held off, an sg13_hv_pmos with "
                   "its gate on IOVDD and an sg13_hv_nmos with its gate on VSS, 20 um wide each, which conduct once "
                   "PAD goes above IOVDD or below VSS. The rail clamp pe_clamp, which is to take a discharge from "
                   "IOVDD to VSS, is not built yet, so the pad has no discharge rating until the clamp's discharge "
                   "case runs with it.",
}

TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


class DatasheetError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    vddio: float
    params: dict


# Inputs

def cell_entry(cell):
    """Cell table entry of a cell given by name or as a cells.Cell."""
    if isinstance(cell, cells.Cell):
        entry = cell
    else:
        try:
            entry = cells.cell(cell)
        except cells.CellError:
            raise DatasheetError(f"no cell {cell} in the cell table, so its Liberty library is unknown") from None
    if entry.library not in LIBRARIES:
        raise DatasheetError(f"{entry.name} is in library {entry.library!r}, which has no datasheet form "
                             f"(known: {', '.join(LIBRARIES)})")
    return entry


def read_corners(limits):
    try:
        found = characterize.load_corners(limits)
    except characterize.CharacterizeError as error:
        raise DatasheetError(str(error)) from None
    corners = []
    for corner in found.values():
        if "vddio" not in corner.params:
            raise DatasheetError(f"{limits}: corner {corner.name} has no params.vddio")
        corners.append(Corner(corner.name, corner.process, corner.vdd, corner.temp, float(corner.params["vddio"]),
                              corner.params))
    return corners


def attribute(group, name, where):
    if name not in group.attributes:
        raise DatasheetError(f"{where}: no {name}")
    return group.attributes[name]


def number(group, name, where):
    try:
        return liberty.number(group, name, where)
    except liberty.LibertyError as error:
        raise DatasheetError(str(error)) from None


def check_library(library, corner):
    where = str(library.path)
    for name, unit in UNITS.items():
        if attribute(library, name, where).replace(" ", "") != unit:
            raise DatasheetError(f"{where}: {name} is {library.attributes[name]!r}, not {unit!r}")
    loads = library.complex.get("capacitive_load_unit", [[]])[0]
    if [item.lower() for item in loads] != CAPACITANCE_UNIT:
        raise DatasheetError(f"{where}: capacitive_load_unit is {loads}, not (1,pf)")
    for name, wanted in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
        value = number(library, name, where)
        if not math.isclose(value, wanted, rel_tol=1e-9, abs_tol=1e-9):
            raise DatasheetError(f"{where}: {name} is {value:g}, but corner {corner.name} has {wanted:g}")
    thresholds = {}
    for name in THRESHOLDS:
        rise, fall = number(library, f"{name}_rise", where), number(library, f"{name}_fall", where)
        if rise != fall:
            raise DatasheetError(f"{where}: {name}_rise and {name}_fall differ, which the datasheet cannot state once")
        thresholds[name] = rise
    if number(library, "slew_derate_from_library", where) != 1:
        raise DatasheetError(f"{where}: slew_derate_from_library is not 1, so the transitions are scaled")
    return thresholds


def grid_value(table, load, where):
    slew = min(table.slews)
    matches = [index for index, value in enumerate(table.loads) if math.isclose(value, load, rel_tol=1e-9)]
    if not matches:
        raise DatasheetError(f"{where}: {table.kind} has no load of {load:g} pF in its grid {table.loads}")
    return slew, table.at(table.slews.index(slew), matches[0])


def entry_value(table, entry, where):
    """Value of a table at the Verilog view's entry of slew and load."""
    slew, load = entry
    rows = [index for index, value in enumerate(table.slews) if math.isclose(value, slew, rel_tol=1e-9)]
    columns = [index for index, value in enumerate(table.loads) if math.isclose(value, load, rel_tol=1e-9)]
    if not rows or not columns:
        raise DatasheetError(f"{where}: {table.kind} has no entry at {slew:g} ns and {load:g} pF, where the "
                             "Verilog view takes its delays")
    return table.at(rows[0], columns[0])


def switching_energy(library, power, kind, where):
    """Energy of an input pin's own edge, from a scalar table or the smallest slew of a table over slew."""
    try:
        variables, indexes, rows = liberty.lookup(library, power, kind)
    except liberty.LibertyError as error:
        raise DatasheetError(str(error)) from None
    if not variables:
        return rows[0][0]
    if variables != ["input_transition_time"]:
        raise DatasheetError(f"{where}: {kind} is over {', '.join(variables)}, not over the input transition alone")
    return rows[0][indexes[0].index(min(indexes[0]))]


def state_code(group, settings, where):
    """Code of the state that a timing or internal_power group holds the setting pins in, or None without settings."""
    if not settings:
        return None
    try:
        state = liberty.state_of(group, settings, where)
    except liberty.LibertyError as error:
        raise DatasheetError(str(error)) from None
    return sum(state[name] << bit for bit, name in enumerate(settings))


def state_label(code, settings):
    return "" if code is None else liberty.when_of(liberty.states(settings)[code])


def check_supplies(library, cell, entry, corner, where):
    """Levels of the pg_pin groups, through the voltage_map, against the corner."""
    try:
        levels = characterize.supply_levels(entry, corner)
    except characterize.CharacterizeError as error:
        raise DatasheetError(str(error)) from None
    mapped = {}
    for arguments in library.complex.get("voltage_map", []):
        if len(arguments) != 2:
            raise DatasheetError(f"{library.path}: voltage_map ({', '.join(arguments)}) is not a name and a level")
        try:
            mapped[arguments[0]] = float(arguments[1])
        except ValueError:
            raise DatasheetError(f"{library.path}: voltage_map of {arguments[0]} gives {arguments[1]!r}, "
                                 "which is not a number") from None

    found = {}
    for group in cell.children("pg_pin"):
        name = attribute(group, "voltage_name", f"{where}: pg_pin {group.name}")
        if name not in mapped:
            raise DatasheetError(f"{library.path}: no voltage_map for {name}, the voltage of pg_pin {group.name}")
        found[group.name] = mapped[name]
    if set(found) != set(levels):
        raise DatasheetError(f"{where}: pg_pin groups {sorted(found)} are not the supplies {sorted(levels)} "
                             "of the cell table")
    for pin, volts in levels.items():
        if not math.isclose(found[pin], volts, rel_tol=1e-9, abs_tol=1e-9):
            raise DatasheetError(f"{where}: pg_pin {pin} is at {found[pin]:g} V, but corner {corner.name} "
                                 f"has {volts:g} V")


def check_biases(cell, entry, where):
    """Bias pins of the cell table, which the Liberty must mark as analog inputs."""
    pins = {pin.name: pin for pin in cell.children("pin")}
    biases = [pin for pin, _, _ in entry.biases]
    for name in biases:
        if name not in pins:
            raise DatasheetError(f"{where}: no pin {name}, which the cell table holds as a bias")
        if pins[name].attributes.get("direction") != "input":
            raise DatasheetError(f"{where}: bias pin {name} is not an input")
        if pins[name].attributes.get("is_analog") != "true":
            raise DatasheetError(f"{where}: bias pin {name} is not marked is_analog, so it would read as logic")
    for name, pin in pins.items():
        if pin.attributes.get("is_analog") == "true" and name not in biases:
            raise DatasheetError(f"{where}: pin {name} is marked is_analog, but the cell table holds no bias on it")
    return [name for name in pins if name in biases]


def read_corner(lib_dir, corner, entry):
    form = LIBRARIES[entry.library]
    path = Path(lib_dir) / f"{characterize.library_name(corner, entry.library)}.lib"
    try:
        library = liberty.read_liberty(path)
        cell = liberty.cell(library, entry.name)
    except liberty.LibertyError as error:
        raise DatasheetError(str(error)) from None
    where = f"{path}: cell {entry.name}"
    check_supplies(library, cell, entry, corner, where)
    biases = check_biases(cell, entry, where)
    result = {
        "path": path,
        "thresholds": check_library(library, corner),
        "area": number(cell, "area", where),
        "mean_leakage": number(cell, "cell_leakage_power", where),
        "pins": {},
        "arcs": {},
        "tables": {},
        "energy": {},
        "leakage": {},
        "switching": {},
    }

    for group in cell.children("leakage_power"):
        state = attribute(group, "when", f"{where}: leakage_power")
        result["leakage"][state] = number(group, "value", f"{where}: leakage_power when {state}")

    # Inputs that time no output and are no bias are setting pins, which only select the state of the arcs.
    timed = {timing.attributes.get("related_pin") for pin in cell.children("pin") for timing in pin.children("timing")}
    settings = [pin.name for pin in cell.children("pin")
                if pin.attributes.get("direction") == "input" and pin.name not in timed and pin.name not in biases]
    result["settings"] = settings
    result["biases"] = biases

    slews = set()
    for pin in cell.children("pin"):
        pin_where = f"{where}: pin {pin.name}"
        direction = attribute(pin, "direction", pin_where)
        capacitance = None
        if (direction == "input" and pin.name not in biases) or "capacitance" in pin.attributes:
            capacitance = number(pin, "capacitance", pin_where)

        # Swing supply against the cell table
        supply = pin.attributes.get("related_power_pin")
        swing = entry.output_supply if direction == "output" else entry.power
        if supply is not None and pin.name not in biases and supply != swing:
            raise DatasheetError(f"{pin_where}: related_power_pin is {supply}, but the cell table gives {swing}")
        result["pins"][pin.name] = {"direction": direction, "capacitance": capacitance,
                                    "function": pin.attributes.get("function")}
        for timing in pin.children("timing"):
            related = attribute(timing, "related_pin", f"{pin_where}: timing")
            code = state_code(timing, settings, f"{pin_where}: timing from {related}")
            if (related, pin.name, code) in result["arcs"]:
                state = f" when {state_label(code, settings)}" if settings else ""
                raise DatasheetError(f"{pin_where}: two timing groups from {related}{state}, which one table cannot show")
            tables, whole = {}, {}
            for kind in TIMING_TABLES:
                try:
                    whole[kind] = liberty.table(library, timing, kind)
                except liberty.LibertyError as error:
                    raise DatasheetError(str(error)) from None
                tables[kind] = [grid_value(whole[kind], load, pin_where) for load in form.loads_pf]
                slews.update(slew for slew, _ in tables[kind])
            result["arcs"][(related, pin.name, code)] = tables
            result["tables"][(related, pin.name, code)] = (whole, pin_where)
        for power in pin.children("internal_power"):
            if pin.name in settings and "related_pin" not in power.attributes:
                if pin.name in result["switching"]:
                    raise DatasheetError(f"{pin_where}: two internal_power groups, which one table cannot show")
                result["switching"][pin.name] = {kind: switching_energy(library, power, kind, pin_where)
                                                 for kind in POWER_TABLES}
                continue
            related = attribute(power, "related_pin", f"{pin_where}: internal_power")
            code = state_code(power, settings, f"{pin_where}: internal_power from {related}")
            if (related, pin.name, code) in result["energy"]:
                state = f" when {state_label(code, settings)}" if settings else ""
                raise DatasheetError(f"{pin_where}: two internal_power groups from {related}{state}, "
                                     "which one table cannot show")
            energies = {}
            for kind in POWER_TABLES:
                try:
                    table = liberty.table(library, power, kind)
                except liberty.LibertyError as error:
                    raise DatasheetError(str(error)) from None
                slew, energies[kind] = grid_value(table, form.energy_load_pf, pin_where)
                slews.add(slew)
            result["energy"][(related, pin.name, code)] = energies

    if not result["arcs"]:
        raise DatasheetError(f"{where}: no timing arc")
    codes = list(range(2 ** len(settings))) if settings else [None]
    for related, output in dict.fromkeys((related, output) for related, output, _ in result["arcs"]):
        for code in codes:
            state = f" when {state_label(code, settings)}" if settings else ""
            if (related, output, code) not in result["arcs"]:
                raise DatasheetError(f"{where}: pin {output} has no timing from {related}{state}")
            if (related, output, code) not in result["energy"]:
                raise DatasheetError(f"{where}: pin {output} has no internal_power from {related}{state}")
    if len(slews) != 1:
        raise DatasheetError(f"{where}: the tables start at different input transitions {sorted(slews)}")
    result["slew"] = slews.pop()
    return result


def read_size(lef_dir, entry):
    cell_name = entry.name
    path = Path(lef_dir) / f"{cell_name}.lef"
    try:
        lef = kit.read_lef(path)
    except kit.KitError as error:
        raise DatasheetError(str(error)) from None
    if cell_name not in lef.macros:
        raise DatasheetError(f"{path}: no MACRO {cell_name}")
    macro = lef.macros[cell_name]

    # Pad abstracts leave their site to the kit's LEF, as the kit's own pads do.
    sites = lef.sites
    if macro.site not in sites:
        try:
            site_lef = LIBRARIES[entry.library].site_lef()
            sites = kit.read_lef(site_lef).sites
        except kit.KitError as error:
            raise DatasheetError(f"{path}: MACRO {cell_name} sits on SITE {macro.site or '(none)'}, which the file "
                                 f"does not define, and the kit's LEF cannot be read: {error}") from None
        if macro.site not in sites:
            raise DatasheetError(f"{path}: MACRO {cell_name} sits on SITE {macro.site or '(none)'}, "
                                 f"which neither the file nor {site_lef} defines")
    site = sites[macro.site]
    width, height = macro.size
    sites = width / site.width
    if abs(sites - round(sites)) > 1e-6 or abs(height - site.height) > 1e-6:
        raise DatasheetError(f"{path}: SIZE {width:g} BY {height:g} is not a whole number of "
                             f"{site.name} sites of {site.width:g} by {site.height:g}")
    return {"path": path, "macro": macro, "site": site.name, "sites": round(sites), "width": width, "height": height}


def cell_devices(cell_name, devices):
    prefix = f"{cell_name}."
    rows = []
    try:
        for key in devices:
            if key.startswith(prefix):
                entry = sizes.device(key, devices)
                rows.append((key[len(prefix):], entry["model"], entry["w"], entry["l"], entry["ng"]))
    except sizes.SizeError as error:
        raise DatasheetError(f"size table: {error}") from None
    if not rows:
        raise DatasheetError(f"size table: no device of {cell_name}")
    return rows


def gather(cell, lib_dir, lef_dir, verilog_dir, limits=LIMITS, devices=None):
    """Figures of a cell, given by name or as a cells.Cell, from its library at every corner."""
    entry = cell_entry(cell)
    cell_name = entry.name
    corners = read_corners(limits)
    results = [read_corner(lib_dir, corner, entry) for corner in corners]

    # Timing at the entry that the Verilog view states
    view = Path(verilog_dir) / f"{cell_name}.v"
    try:
        view_entry = verilog.stated_entry(view)
    except verilog.VerilogError as error:
        raise DatasheetError(str(error)) from None
    for result in results:
        result["view"] = {key: {kind: entry_value(table, view_entry, where) for kind, table in whole.items()}
                          for key, (whole, where) in result["tables"].items()}
    size = read_size(lef_dir, entry)
    first = results[0]

    # Corner agreement
    for result in results[1:]:
        where = f"{result['path']}: cell {cell_name}"
        if {name: pin["direction"] for name, pin in result["pins"].items()} != \
                {name: pin["direction"] for name, pin in first["pins"].items()}:
            raise DatasheetError(f"{where}: pins differ from {first['path']}")
        for check in ("arcs", "energy", "leakage", "switching"):
            if set(result[check]) != set(first[check]):
                raise DatasheetError(f"{where}: {check} entries differ from {first['path']}")
        for check in ("area", "slew", "thresholds"):
            if result[check] != first[check]:
                raise DatasheetError(f"{where}: {check} differs from {first['path']}")

    # Liberty against LEF
    macro = size["macro"]
    signals = {name: pin for name, pin in macro.pins.items() if pin.use.upper() not in ("POWER", "GROUND")}
    if set(signals) != set(first["pins"]):
        raise DatasheetError(f"{size['path']}: signal pins {sorted(signals)} differ from the Liberty pins "
                             f"{sorted(first['pins'])}")
    for name, pin in signals.items():
        if pin.direction.lower() != first["pins"][name]["direction"]:
            raise DatasheetError(f"{size['path']}: pin {name} is {pin.direction}, but "
                                 f"{first['pins'][name]['direction']} in {first['path']}")
    supplies = {name: pin for name, pin in macro.pins.items() if name not in signals}
    if set(supplies) != set(entry.supplies):
        raise DatasheetError(f"{size['path']}: supply pins {sorted(supplies)} differ from the supplies "
                             f"{sorted(entry.supplies)} of the cell table")
    # Liberty gives the area to six significant digits.
    if not math.isclose(size["width"] * size["height"], first["area"], rel_tol=1e-5):
        raise DatasheetError(f"{first['path']}: area {first['area']:g} is not the LEF size "
                             f"{size['width']:g} by {size['height']:g}")

    return {
        "cell": cell_name,
        "entry": entry,
        "corners": corners,
        "results": results,
        "size": size,
        "view": (view, view_entry),
        "supplies": [(name, supplies[name].direction.lower(), supplies[name].use.lower())
                     for name in (*powers(entry), entry.ground)],
        "devices": cell_devices(cell_name, sizes.DEVICES if devices is None else devices),
    }


# Formatting

def fixed(value, scale, places):
    """Round half up from the decimal text of a value, so ties do not depend on binary floats."""
    scaled = Decimal(repr(value)) * Decimal(scale)
    rounded = scaled.quantize(Decimal(1).scaleb(-places), rounding=ROUND_HALF_UP)

    # Drop the sign of a rounded zero, because a tiny negative energy would read -0.00.
    return str(abs(rounded) if rounded == 0 else rounded)


def plain(value):
    return f"{value:.6f}".rstrip("0").rstrip(".")


def listing(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def row(cells):
    return "| " + " | ".join(str(cell) for cell in cells) + " |"


def table_lines(header, rows):
    return [row(header), row(["---"] * len(header)), *(row(cells) for cells in rows)]


def function_sentence(cell_name, pins):
    inputs = [name for name, pin in pins.items() if pin["direction"] == "input"]
    sentences = []
    for name, pin in pins.items():
        function = pin["function"]
        if pin["direction"] != "output" or not function:
            continue
        try:
            gate, source = verilog.gate_of(function, inputs, cell_name)
        except verilog.VerilogError:
            sentences.append(f"In {cell_name} the output {name} is the Liberty function `{function}` of the inputs.")
            continue
        if gate == "buf":
            sentences.append(f"In {cell_name} the output {name} follows the input {source} "
                             f"(Liberty function `{function}`).")
        else:
            sentences.append(f"In {cell_name} the output {name} is the inverse of the input {source} "
                             f"(Liberty function `{function}`).")
    return " ".join(sentences)


def powers(entry):
    return [entry.power, *(pin for pin, _ in entry.rails)]


def level_words(entry, supply, share):
    if share == 1:
        return f"at {supply}"
    if share == 0:
        return f"at {entry.ground}"
    return f"at {share * 100:g} % of {supply}"


def supply_sentences(entry, outputs):
    if not entry.rails:
        return []
    rails = [f"{pin} supplies the output {listing(outputs)}, at the corner's {parameter.upper()}"
             if pin == entry.output_supply else f"{pin} is at the corner's {parameter.upper()}"
             for pin, parameter in entry.rails]
    return [f"{entry.power} is the core supply, at the corner's VDD, and {listing(rails)}. {entry.ground} is the "
            "common ground.", ""]


def bias_sentences(entry, biases):
    if not biases:
        return []
    held = {pin: level_words(entry, supply, share) for pin, supply, share in entry.biases}
    plural = len(biases) > 1
    text = (f"{listing(biases)} {'are bias inputs' if plural else 'is a bias input'} without timing. The Liberty "
            f"files are characterised with {listing([f'{pin} {held[pin]}' for pin in biases])}.")
    if entry.name in BIAS_NOTES:
        text += " " + BIAS_NOTES[entry.name]
    return [text, ""]


def arc_rows(pairs, codes, settings, names, results, figure, kinds, places):
    """Rows of one figure of every arc, code and corner, in ps or fJ."""
    rows = []
    for related, output in pairs:
        for code in codes:
            state = [code, f"`{state_label(code, settings)}`"] if settings else []
            for name, result in zip(names, results):
                values = result[figure][(related, output, code)]
                rows.append([f"{related} to {output}", *state, name,
                             *[fixed(values[kind], 1000, places) for kind in kinds]])
    return rows


def format_datasheet(data, sources):
    cell_name = data["cell"]
    entry = data["entry"]
    form = LIBRARIES[entry.library]
    corners, results, size = data["corners"], data["results"], data["size"]
    first = results[0]
    outputs = [name for name, pin in first["pins"].items() if pin["direction"] == "output"]
    inputs = [name for name, pin in first["pins"].items()
              if pin["direction"] == "input" and name not in first["biases"]]
    thresholds = first["thresholds"]
    names = [corner.name for corner in corners]
    libraries = [result["path"].name for result in results]
    lines = [f"<!-- generated by peak_damper.datasheet from {sources}; do not edit -->", f"# {cell_name}", ""]

    settings = first["settings"]
    intro = function_sentence(cell_name, first["pins"])
    if cell_name in DESCRIPTIONS:
        intro += " " + DESCRIPTIONS[cell_name]
    lines += [intro.strip(), ""]
    if cell_name in CONDITIONS:
        lines += [CONDITIONS[cell_name], ""]
    if settings:
        code = " + ".join(f"{2 ** bit} {name}" if bit else name for bit, name in reversed(list(enumerate(settings))))
        lines += [f"The setting {'pins' if len(settings) > 1 else 'pin'} {listing(settings)} "
                  f"{'are' if len(settings) > 1 else 'is'} static. The code {code} selects the timing and the "
                  "energy of the arcs, which are given for every code below.", ""]
    lines += [f"Timing, energy, capacitance and leakage are read from the Liberty files {listing(libraries)}, "
              "which `make lib` characterises with ngspice on the extracted netlist. The size is read from "
              f"{size['path'].name} and the devices from the size table in peak_damper/sizes.py.", ""]

    lines += ["## Corners", ""]
    lines += table_lines(["Corner", "Process", "VDD (V)", "VDDIO (V)", "Temperature (C)", "Liberty"],
                         [[corner.name, corner.process, f"{corner.vdd:g}", f"{corner.vddio:g}", f"{corner.temp:g}",
                           library] for corner, library in zip(corners, libraries)])
    lines.append("")

    lines += ["## Pins", ""]
    pin_rows = []
    for name, pin in first["pins"].items():
        capacitances = ["" if result["pins"][name]["capacitance"] is None
                        else fixed(result["pins"][name]["capacitance"], 1000, 2) for result in results]
        use = "setting" if name in settings else "bias" if name in first["biases"] else "signal"
        pin_rows.append([name, pin["direction"], use, *capacitances])
    for name, direction, use in data["supplies"]:
        pin_rows.append([name, direction, use, *[""] * len(results)])
    lines += table_lines(["Pin", "Direction", "Use", *[f"C, {name} (fF)" for name in names]], pin_rows)
    lines.append("")
    if any("" in cells[3:] for cells in pin_rows):
        lines += ["A blank capacitance means that the Liberty files give none for that pin.", ""]
    lines += supply_sentences(entry, outputs)
    lines += bias_sentences(entry, first["biases"])
    if cell_name in PROTECTION:
        lines += ["## Protection", "", PROTECTION[cell_name], ""]
    if cell_name in SUPPLY_ORDER:
        lines += ["## Supply order", "", SUPPLY_ORDER[cell_name], ""]

    lines += ["## Size", ""]
    lines += [f"The cell is {size['sites']} sites of {size['site']} wide and {form.height}, {plain(size['width'])} um "
              f"by {plain(size['height'])} um. Its area is {plain(first['area'])} um2.", ""]

    lines += ["## Timing", ""]
    lines += [f"Delay runs from {thresholds['input_threshold_pct']:g} % of the input swing to "
              f"{thresholds['output_threshold_pct']:g} % of the output swing, and the output transition from "
              f"{thresholds['slew_lower_threshold_pct']:g} % to {thresholds['slew_upper_threshold_pct']:g} %. "
              f"Every entry is at an input transition of {first['slew']:g} ns, the smallest of the tables, and the "
              "edge is that of the output.", ""]
    if entry.output_supply != entry.power:
        lines += [f"{listing(inputs)} {'swing' if len(inputs) > 1 else 'swings'} to {entry.power} and "
                  f"{listing(outputs)} to {entry.output_supply}, so the input thresholds are shares of {entry.power} "
                  f"and the output thresholds shares of {entry.output_supply}.", ""]
    codes = list(range(2 ** len(settings))) if settings else [None]
    state_columns = ["Code", "State"] if settings else []
    pairs = list(dict.fromkeys((related, output) for related, output, _ in first["arcs"]))
    for related, output in pairs:
        timing_rows = []
        for code in codes:
            state = [code, f"`{state_label(code, settings)}`"] if settings else []
            for name, result in zip(names, results):
                tables = result["arcs"][(related, output, code)]
                for index, load in enumerate(form.loads_pf):
                    timing_rows.append([*state, name, f"{load:g}",
                                        *[fixed(tables[kind][index][1], 1000, 1) for kind in TIMING_TABLES]])
        lines += [f"From {related} to {output}:", ""]
        lines += table_lines([*state_columns, "Corner", "Load (pF)", "Rise delay (ps)", "Rise transition (ps)",
                              "Fall delay (ps)", "Fall transition (ps)"], timing_rows)
        lines.append("")

    view, (view_slew, view_load) = data["view"]
    lines += [f"The Verilog view {view.name} takes its delays at an input transition of {view_slew:g} ns and a load "
              f"of {view_load:g} pF, as its first line states. At that entry the timing is:", ""]
    view_rows = arc_rows(pairs, codes, settings, names, results, "view", TIMING_TABLES, 1)
    lines += table_lines(["Arc", *state_columns, "Corner", "Rise delay (ps)", "Rise transition (ps)",
                          "Fall delay (ps)", "Fall transition (ps)"], view_rows)
    lines.append("")
    filter_ps = entry.thresholds_ps
    if filter_ps:
        lines += [f"The view also filters. Its {outputs[0]} is the AND of {inputs[0]} and {inputs[0]} delayed by the "
                  "threshold of the code, as in the cell, whose AND takes the input and its tap. The thresholds are "
                  "the cell's typical ones from the filter_spikes bench into 5 fF. A high pulse that follows a low of more than the "
                  "threshold therefore reaches the output only if it lasts the threshold. The view passes a new level "
                  "into its module path only once the output has taken the last one, so a pulse shorter than the path "
                  "delay is kept, as in the cell. Where the input has edges closer together than the delays, the path "
                  "times each output edge from the latest input edge, and the view and the cell part.", ""]
        lines += table_lines([*state_columns, "Threshold (ps)"],
                             [[code, f"`{state_label(code, settings)}`", f"{value:g}"] if settings else [f"{value:g}"]
                              for code, value in zip(codes, filter_ps)])
        lines.append("")

    lines += ["## Energy", ""]
    drawn = f", drawn from {listing(powers(entry))} together" if entry.rails else f", drawn from {entry.power}"
    lines += [f"The table gives Liberty's internal energy of one output edge{drawn}. It leaves out the energy that "
              f"charges the load, which is the load times {entry.output_supply} squared on a rise. It is therefore "
              "not the supply energy that a bench measures, such as the bench energies in the README, and the two "
              f"must not be compared. It is given at an input transition of {first['slew']:g} ns and a load of "
              f"{form.energy_load_pf:g} pF.", ""]
    energy_rows = arc_rows(pairs, codes, settings, names, results, "energy", POWER_TABLES, 2)
    lines += table_lines(["Arc", *state_columns, "Corner", "Rise (fJ)", "Fall (fJ)"], energy_rows)
    lines.append("")
    if first["switching"]:
        lines += ["An edge on a setting pin takes the energy below from the supply. It is measured with every "
                  "other input low and the output open, and the leakage is left out.", ""]
        switching_rows = [[pin, name, *[fixed(result["switching"][pin][kind], 1000, 2) for kind in POWER_TABLES]]
                          for pin in first["switching"] for name, result in zip(names, results)]
        lines += table_lines(["Pin", "Corner", "Rise (fJ)", "Fall (fJ)"], switching_rows)
        lines.append("")

    lines += ["## Leakage", ""]
    if entry.rails:
        lines += [f"Leakage is the standing power from {listing(powers(entry))} together.", ""]
    leakage_rows = [[f"`{state}`", *[fixed(result["leakage"][state], 1, 1) for result in results]]
                    for state in first["leakage"]]
    leakage_rows.append(["mean", *[fixed(result["mean_leakage"], 1, 1) for result in results]])
    lines += table_lines(["State", *[f"{name} (pW)" for name in names]], leakage_rows)
    lines.append("")

    lines += ["## Devices", ""]
    lines += table_lines(["Device", "Model", "W (um)", "L (um)", "ng"],
                         [[name, model, plain(width), plain(length), fingers]
                          for name, model, width, length, fingers in data["devices"]])
    lines.append("")
    return "\n".join(lines)


def limits_name(limits):
    path = Path(limits).resolve()
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else source_name(limits)


def write_datasheet(cell, lib_dir, lef_dir, verilog_dir, out, limits=LIMITS, devices=None):
    data = gather(cell, lib_dir, lef_dir, verilog_dir, limits, devices)
    sources = (f"{source_name(lib_dir)}, {source_name(lef_dir)}, {source_name(verilog_dir)}, peak_damper/cells.py, "
               f"peak_damper/sizes.py and {limits_name(limits)}")
    text = format_datasheet(data, sources)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m peak_damper.datasheet",
                                     description="Write the Markdown datasheet of a row or pad-ring cell.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--lib-dir", required=True)
    parser.add_argument("--lef-dir", required=True)
    parser.add_argument("--verilog-dir", required=True)
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        write_datasheet(arguments.cell, arguments.lib_dir, arguments.lef_dir, arguments.verilog_dir, arguments.out,
                        arguments.limits)
    except DatasheetError as error:
        sys.exit(f"peak_damper.datasheet: {error}")


if __name__ == "__main__":
    main()
