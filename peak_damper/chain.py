"""Row cells between kit buffers, timed in OpenSTA from the Liberty and simulated in ngspice from extracted cells."""

import argparse
import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from peak_damper import block_checks, cells, kit, liberty, ring
from peak_damper import characterize as char
from peak_damper.paths import source_name

ROOT = char.ROOT
WORK = ROOT / "build" / "chain"
NETLISTS = ROOT / "build" / "extracted"
LIB_DIR = ROOT / "build" / "lib"

# The kit buffer drives the cell's A, and a second one takes Y to the load.
KIT_CELL = "sg13g2_buf_1"
KIT_INPUT = "A"
KIT_OUTPUT = "X"
DESIGN = "chain"
INPUT = "chain_in"
OUTPUT = "chain_out"
CELL_INPUT = "a"
CELL_OUTPUT = "y"

# Both are points of the kit's delay tables, so the driver's slew and the
# load stage's capacitance need no interpolation.
INPUT_SLEW_NS = 0.0966
LOAD_PF = 0.0234

# Limit of a figure, the larger of a share of ngspice and a floor
SHARE = 0.05
FLOOR_PS = 2.0

JOBS = 3
EDGES = char.EDGES
FIGURES = ("chain", "cell")
SYMBOLS = {"rise": "^", "fall": "v"}

# Settle time of each kit buffer after its input edge, beside the cell's own
KIT_SETTLE_NS = 1.0

# Decimals of the OpenSTA report in ns, to 0.01 ps
DIGITS = 5
ROUNDING = 1.5 * 10 ** -DIGITS

THRESHOLDS = {
    "input": "input_threshold_pct_{edge}",
    "output": "output_threshold_pct_{edge}",
    "lower": "slew_lower_threshold_pct_{edge}",
    "upper": "slew_upper_threshold_pct_{edge}",
}
DERATE = "slew_derate_from_library"

COLUMNS = ("cell", "corner", "code", "edge", "figure", "sta_ps", "ngspice_ps", "difference_ps", "difference_pct",
           "verdict")
WIDTHS = (12, 24, 6, 6, 8, 10, 12, 15, 16, 9)


class ChainError(RuntimeError):
    pass


ERRORS = (ChainError, char.CharacterizeError, liberty.LibertyError, kit.KitError, ring.RingError,
          block_checks.BlockCheckError)


@dataclass(frozen=True)
class Thresholds:
    """Shares of the swing, per edge, from a Liberty header."""
    input: dict
    output: dict
    lower: dict
    upper: dict
    derate: float

    def ramp_ns(self, slew, edge):
        """Full swing of a straight ramp whose library slew is slew."""
        return slew * self.derate / (self.upper[edge] - self.lower[edge])


@dataclass(frozen=True)
class Case:
    cell: cells.Cell
    corner: char.Corner
    state: tuple = ()

    @property
    def code(self):
        return sum(level << bit for bit, (_, level) in enumerate(self.state))

    @property
    def code_text(self):
        return str(self.code) if self.state else "-"

    @property
    def folder_name(self):
        return f"{self.cell.name}_code{self.code}" if self.state else self.cell.name

    @property
    def label(self):
        code = f" code {self.code}" if self.state else ""
        return f"{self.cell.name}{code} at {self.corner.name}"


@dataclass
class Row:
    pin: str
    cell: str
    edge: str
    slew: float
    delay: float
    time: float
    line: int


@dataclass
class StaPath:
    edge: str
    rows: list
    chain: float  # ns, as every figure of a path
    stages: dict = field(default_factory=dict)


@dataclass
class Figure:
    case: Case
    edge: str
    kind: str
    sta: float  # ps
    ngspice: float  # ps

    @property
    def difference(self):
        return self.sta - self.ngspice

    @property
    def percent(self):
        return 100 * self.difference / abs(self.ngspice)

    @property
    def limit(self):
        return limit_ps(self.ngspice)

    @property
    def usage(self):
        return abs(self.difference) / self.limit

    @property
    def passed(self):
        return abs(self.difference) <= self.limit


def limit_ps(ngspice):
    return max(SHARE * abs(ngspice), FLOOR_PS)


# Inputs

def row_cells(names=None):
    if not names:
        return list(cells.ROWS.values())
    unknown = [name for name in names if name not in cells.ROWS]
    if unknown:
        raise ChainError(f"{', '.join(unknown)} is not a row cell (row cells: {', '.join(cells.ROWS)})")
    return [cells.ROWS[name] for name in dict.fromkeys(names)]


def cases_of(entries, corners):
    return [Case(entry, corner, state) for entry in entries for corner in corners for state in char.states_of(entry)]


def read_thresholds(library):
    values = {}
    for kind, pattern in THRESHOLDS.items():
        values[kind] = {}
        for edge in EDGES:
            values[kind][edge] = liberty.number(library, pattern.format(edge=edge), library.path) / 100
    derate = liberty.number(library, DERATE, library.path)
    for edge in EDGES:
        lower, upper = values["lower"][edge], values["upper"][edge]
        if not 0 < lower < upper < 1:
            raise ChainError(f"{library.path}: slew thresholds of the {edge} edge are {lower:g} and {upper:g} "
                             "of the swing, not two rising shares between 0 and 1")
        if not 0 < values["input"][edge] < 1 or not 0 < values["output"][edge] < 1:
            raise ChainError(f"{library.path}: delay thresholds of the {edge} edge are not shares between 0 and 1")
    if not derate > 0:
        raise ChainError(f"{library.path}: {DERATE} is {derate:g}")
    return Thresholds(**values, derate=derate)


def agreed_thresholds(kit_library, row_library):
    """The kit's thresholds, which our rows must share, since OpenSTA adds the delays of both."""
    ours, kits = read_thresholds(row_library), read_thresholds(kit_library)
    for kind in ("input", "output"):
        if getattr(ours, kind) != getattr(kits, kind):
            raise ChainError(f"{row_library.path} measures delays at {kind} thresholds {getattr(ours, kind)}, "
                             f"and {kit_library.path.name} at {getattr(kits, kind)}")
    return kits


def libraries(corner, lib_dir=LIB_DIR, entries=()):
    """Kit and row Liberty paths of a corner, and the kit's thresholds."""
    kit_path = kit.stdcell_liberty(ring.kit_corner(corner))
    row_path = Path(lib_dir) / f"{char.library_name(corner, 'rows')}.lib"
    block_checks.needed(row_path)
    kit_library, row_library = liberty.read_liberty(kit_path), liberty.read_liberty(row_path)
    liberty.cell(kit_library, KIT_CELL)
    for entry in entries:
        liberty.cell(row_library, entry.name)
    return kit_path, row_path, agreed_thresholds(kit_library, row_library)


def netlist_paths(entries, folder=NETLISTS):
    kit_netlist = Path(folder) / f"{KIT_CELL}.spice"
    if not kit_netlist.is_file():
        raise ChainError(f"netlist of {KIT_CELL} not found: {source_name(kit_netlist)} "
                         f"(make {source_name(kit_netlist)} extracts it)")
    kit_entry = cells.KIT_CELLS[KIT_CELL]
    char.check_netlist(kit_entry, kit_netlist)
    found = {}
    for entry in entries:
        found[entry.name] = Path(folder) / f"{entry.name}.spice"
        char.check_netlist(entry, found[entry.name])
    return kit_netlist, found


# OpenSTA

def verilog(entry):
    """Structural netlist of the chain, the cell's side inputs as ports."""
    char.check_cell(entry)
    pin, out = entry.inputs[0], entry.outputs[0]
    ports = [INPUT, *entry.sides, OUTPUT]
    cell_pins = [f".{pin}({CELL_INPUT})", *(f".{side}({side})" for side in entry.sides), f".{out}({CELL_OUTPUT})"]
    lines = [
        f"module {DESIGN} ({', '.join(ports)});",
        *(f"  input {port};" for port in [INPUT, *entry.sides]),
        f"  output {OUTPUT};",
        f"  wire {CELL_INPUT};",
        f"  wire {CELL_OUTPUT};",
        f"  {KIT_CELL} driver (.{KIT_INPUT}({INPUT}), .{KIT_OUTPUT}({CELL_INPUT}));",
        f"  {entry.name} dut ({', '.join(cell_pins)});",
        f"  {KIT_CELL} load (.{KIT_INPUT}({CELL_OUTPUT}), .{KIT_OUTPUT}({OUTPUT}));",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def sta_script(kit_lib, row_lib, netlist, state, slew=INPUT_SLEW_NS, load=LOAD_PF):
    lines = [
        "set sta_report_unconstrained_paths 1",
        f"read_liberty {block_checks.braced(kit_lib)}",
        f"read_liberty {block_checks.braced(row_lib)}",
        f"read_verilog {block_checks.braced(netlist)}",
        f"link_design {DESIGN}",
        "report_units",
        f"set_input_transition {slew:g} [get_ports {INPUT}]",
        f"set_load {load:g} [get_ports {OUTPUT}]",
        *(f"set_case_analysis {level} [get_ports {pin}]" for pin, level in state),
    ]
    for edge in EDGES:
        lines += [f'puts "chain {edge}"',
                  f"report_checks -path_delay max -{edge}_from [get_ports {INPUT}] -to [get_ports {OUTPUT}] "
                  f"-fields {{slew input_pins}} -digits {DIGITS}"]
    lines.append('puts "chain done"')
    return "\n".join(lines) + "\n"


NUMBER = r"(-?\d+\.\d+)"
EXTERNAL = re.compile(rf"{NUMBER}\s+{NUMBER}\s+([v^])\s+input external delay")
PATH_ROW = re.compile(rf"{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+([v^])\s+(\S+)\s+\(([^)\s]+)\)")
ARRIVAL = re.compile(rf"{NUMBER}\s+data arrival time")
HEADER = ["Slew", "Delay", "Time", "Description"]
MARKER = re.compile(r"chain (rise|fall|done)")


def expected_pins(entry):
    pin, out = entry.inputs[0], entry.outputs[0]
    return [(INPUT, "in"), (f"driver/{KIT_INPUT}", KIT_CELL), (f"driver/{KIT_OUTPUT}", KIT_CELL),
            (f"dut/{pin}", entry.name), (f"dut/{out}", entry.name), (f"load/{KIT_INPUT}", KIT_CELL),
            (f"load/{KIT_OUTPUT}", KIT_CELL), (OUTPUT, "out")]


def parse_sta(log, entry):
    """{edge: StaPath} from the log of sta_script."""
    sections, units, current, done = {}, None, None, False
    for number, line in enumerate(log.splitlines(), 1):
        text = line.strip()
        where = f"OpenSTA log line {number}"
        if text.startswith(("Error", "Warning")):
            raise ChainError(f"{where}: {text}")
        match = MARKER.fullmatch(text)
        if match:
            if done or match[1] in sections:
                raise ChainError(f"{where}: second '{text}'")
            if match[1] == "done":
                done, current = True, None
            else:
                current = sections[match[1]] = []
            continue
        if current is not None:
            current.append((number, line))
        elif text.startswith("time "):
            units = text.removeprefix("time ")
    if units != "1ns":
        raise ChainError(f"OpenSTA states time in {units or 'no unit'}, not 1ns")
    missing = [edge for edge in EDGES if edge not in sections]
    if missing:
        raise ChainError(f"the OpenSTA log has no {' or '.join(missing)} path of the chain")
    if not done:
        raise ChainError("the OpenSTA log ends before the end of the script")
    return {edge: parse_path(sections[edge], edge, entry) for edge in EDGES}


def parse_path(lines, edge, entry):
    text = [(number, line.strip()) for number, line in lines if line.strip()]
    first = text[0][0] if text else "?"
    where = f"the OpenSTA {edge} path (log line {first})"
    if any(line == "No paths found." for _, line in text):
        raise ChainError(f"{where}: no path from {INPUT} to {OUTPUT}")
    for wanted in (f"Startpoint: {INPUT} (input port)", f"Endpoint: {OUTPUT} (output port)", "Path Type: max"):
        if wanted not in [line for _, line in text]:
            raise ChainError(f"{where}: no line '{wanted}'")
    headers = [at for at, (_, line) in enumerate(text) if line.split() == HEADER]
    if len(headers) != 1:
        raise ChainError(f"{where}: {len(headers)} column headers {' '.join(HEADER)}, not one")
    at = headers[0] + 1
    if at >= len(text) or not dashes(text[at][1]):
        raise ChainError(f"{where}: no rule under the column header")
    at += 1

    external, rows, arrival = None, [], None
    while at < len(text) and not dashes(text[at][1]):
        number, line = text[at]
        at += 1
        if arrival is not None:
            raise ChainError(f"OpenSTA log line {number}: '{line}' after the data arrival time")
        match = EXTERNAL.fullmatch(line)
        if match and external is None and not rows:
            external = (float(match[1]), float(match[2]), match[3], number)
            continue
        match = PATH_ROW.fullmatch(line)
        if match and external is not None:
            rows.append(Row(match[5], match[6], match[4], float(match[1]), float(match[2]), float(match[3]), number))
            continue
        match = ARRIVAL.fullmatch(line)
        if match and rows:
            arrival = float(match[1])
            continue
        raise ChainError(f"OpenSTA log line {number}: not a row of the path: {line!r}")
    if at >= len(text):
        raise ChainError(f"{where}: the path table is never closed")
    if external is None or arrival is None:
        raise ChainError(f"{where}: no {'input external delay' if external is None else 'data arrival time'}")

    # Pins, edges and times
    found = [(row.pin, row.cell) for row in rows]
    if found != expected_pins(entry):
        raise ChainError(f"{where}: the path passes {' '.join(pin for pin, _ in found)}, not the chain of {entry.name}")
    symbols = {external[2]} | {row.edge for row in rows}
    if symbols != {SYMBOLS[edge]}:
        raise ChainError(f"{where}: the path has edges {' '.join(sorted(symbols))}, not {SYMBOLS[edge]} alone, "
                         "though every stage is a buffer")
    if abs(external[1]) > ROUNDING:
        raise ChainError(f"{where}: {INPUT} arrives at {external[1]} ns, not 0")
    before = external[1]
    for row in rows:
        if abs(before + row.delay - row.time) > ROUNDING:
            raise ChainError(f"OpenSTA log line {row.line}: time {row.time} is not {before} plus delay {row.delay}")
        before = row.time
    if abs(arrival - rows[-1].time) > ROUNDING:
        raise ChainError(f"{where}: data arrival time {arrival} ns is not the time {rows[-1].time} ns at {OUTPUT}")

    by_pin = {row.pin: row for row in rows}
    stages = {
        "driver": by_pin[f"driver/{KIT_OUTPUT}"].delay,
        "dut": by_pin[f"dut/{entry.outputs[0]}"].delay,
        "load": by_pin[f"load/{KIT_OUTPUT}"].delay,
    }
    return StaPath(edge, rows, arrival - external[1], stages)


def dashes(line):
    return bool(line) and set(line) == {"-"}


def sta_run(case, kit_lib, row_lib, folder, slew=INPUT_SLEW_NS, load=LOAD_PF):
    try:
        block_checks.needed(kit_lib, row_lib)
        sta = block_checks.tool("sta")
        folder = block_checks.fresh_folder(folder)
        netlist = folder / f"{DESIGN}.v"
        netlist.write_text(verilog(case.cell))
        (folder / "sta.tcl").write_text(sta_script(kit_lib, row_lib, netlist, case.state, slew, load))
        log = block_checks.run_tool([sta, "-no_init", "-no_splash", "-exit", "sta.tcl"], folder, "sta.log")
    except block_checks.BlockCheckError as error:
        raise ChainError(str(error)) from None
    try:
        return parse_sta(log, case.cell)
    except ChainError as error:
        raise ChainError(f"{error} (log {source_name(folder / 'sta.log')})") from None


# ngspice

def window_ns(entry, ramp, load=LOAD_PF):
    return char.LEAD_NS + ramp + 2 * KIT_SETTLE_NS + entry.settle_ns + entry.settle_ns_per_pf * load


def instance(name, netlist, subckt, nets):
    ports = char.subckt_ports(netlist, subckt)
    unwired = [port for port in ports if port.upper() not in nets]
    if unwired:
        raise ChainError(f"{netlist}: port {', '.join(unwired)} of {subckt} is not wired in the chain")
    return f"x_{name} {' '.join(nets[port.upper()] for port in ports)} {subckt}"


def deck(case, models, kit_netlist, cell_netlist, thresholds, slew=INPUT_SLEW_NS, load=LOAD_PF):
    entry, corner, vdd = case.cell, case.corner, case.corner.vdd
    char.check_cell(entry)
    if entry.rails or entry.biases:
        raise ChainError(f"{entry.name}: a cell with more than one supply or with biases has no chain")
    ramps = {edge: thresholds.ramp_ns(slew, edge) for edge in EDGES}
    stop = window_ns(entry, max(ramps.values()), load) * 1e-9
    end = stop * (1 - 1e-6)
    supplies = {"VDD": "vdd", "VSS": "vss"}
    cell_nets = {entry.inputs[0]: CELL_INPUT, entry.outputs[0]: CELL_OUTPUT, entry.power: "vdd", entry.ground: "vss"}
    cell_nets |= {side: char.node(side) for side in entry.sides}
    includes = dict.fromkeys(Path(path).resolve() for path in (kit_netlist, cell_netlist))
    code = f", code {case.code}" if case.state else ""
    lines = [
        f"* {entry.name} between {KIT_CELL} cells{code}, at {corner.name}",
        models.header,
        f".temp {corner.temp:g}",
        f".option {char.OPTIONS}",
        *(f'.include "{path}"' for path in includes),
        f"v_supply vdd 0 {vdd:.9g}",
        "v_ground vss 0 0",
        *(f"v_{char.node(pin)} {char.node(pin)} 0 {level * vdd:.9g}" for pin, level in case.state),
        f"v_in {INPUT} 0 pwl({char.ramp_points(vdd, ramps[EDGES[0]], EDGES[0], stop)})",
        instance("driver", kit_netlist, KIT_CELL, {KIT_INPUT: INPUT, KIT_OUTPUT: CELL_INPUT, **supplies}),
        instance("dut", cell_netlist, entry.name, {pin.upper(): net for pin, net in cell_nets.items()}),
        instance("load", kit_netlist, KIT_CELL, {KIT_INPUT: CELL_OUTPUT, KIT_OUTPUT: OUTPUT, **supplies}),
        f"c_out {OUTPUT} 0 {load * 1e-12:.9g}",
        ".control",
    ]
    for edge in EDGES:
        trigger, target = thresholds.input[edge] * vdd, thresholds.output[edge] * vdd
        lines += [
            f"alter @v_in[pwl] = [ {char.ramp_points(vdd, ramps[edge], edge, stop)} ]",
            f"tran {stop / char.STEPS:.6g} {stop:.9g}",
            f"meas tran chain trig v({INPUT}) val={trigger:.9g} {edge}=1 targ v({OUTPUT}) val={target:.9g} {edge}=1",
            f"meas tran cell trig v({CELL_INPUT}) val={trigger:.9g} {edge}=1 "
            f"targ v({CELL_OUTPUT}) val={target:.9g} {edge}=1",
            f"meas tran final find v({OUTPUT}) at={end:.9g}",
            "let points = length(time)",
            f'echo "edge {edge} $&chain $&cell $&final $&points"',
            "destroy all",
        ]
    lines += ['echo "chain done"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


SPICE_FIELDS = ("chain", "cell", "final", "points")


def parse_ngspice(text, log, vdd):
    """{edge: {chain, cell in s, final in V, points}} from the echo lines of a chain deck."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "edge":
            continue
        if len(words) < 2 or words[1] not in EDGES:
            raise ChainError(f"not an edge line of the chain: {line!r}; see {log}")
        edge = words[1]
        if edge in found:
            raise ChainError(f"a second {edge} edge: {line!r}; see {log}")
        try:
            values = [float(word) for word in words[2:]]
        except ValueError:
            values = []
        if len(values) != len(SPICE_FIELDS) or not all(map(math.isfinite, values)):
            raise ChainError(f"ngspice left the {edge} edge unmeasured: {line!r}{char.first_error(text)}; see {log}")
        found[edge] = dict(zip(SPICE_FIELDS, values))
    if "chain done" not in text.splitlines():
        raise ChainError(f"ngspice stopped before the end of the chain deck{char.first_error(text)}; see {log}")
    missing = [edge for edge in EDGES if edge not in found]
    if missing:
        raise ChainError(f"ngspice gave no {' or '.join(missing)} edge{char.first_error(text)}; see {log}")
    for edge, values in found.items():
        target = vdd if edge == "rise" else 0.0
        if abs(values["final"] - target) > char.SETTLED_SHARE * vdd:
            raise ChainError(f"{OUTPUT} ends the {edge} at {values['final']:.4g} V, not settled to {target:g} V; "
                             f"see {log}")
    return found


def ngspice_run(case, models, kit_netlist, cell_netlist, thresholds, folder, slew=INPUT_SLEW_NS, load=LOAD_PF,
                time_points=char.TIME_POINTS):
    try:
        block_checks.tool("ngspice")
        text = deck(case, models, kit_netlist, cell_netlist, thresholds, slew, load)
        output, log = char.run_ngspice(folder, text, models.spiceinit, time_points)
    except (block_checks.BlockCheckError, char.CharacterizeError) as error:
        raise ChainError(str(error)) from None
    return parse_ngspice(output, source_name(log), case.corner.vdd)


# Comparison

def figures_of(case, paths, measured):
    """Figures in ps from OpenSTA's paths in ns and ngspice's measures in s."""
    found = []
    for edge in EDGES:
        sta = {"chain": paths[edge].chain, "cell": paths[edge].stages["dut"]}
        for kind in FIGURES:
            figure = Figure(case, edge, kind, sta[kind] * 1e3, measured[edge][kind] * 1e12)
            if not figure.ngspice > 0:
                raise ChainError(f"{case.label}: ngspice gives the {kind} {edge} as {figure.ngspice:.4g} ps, "
                                 "which is no delay")
            found.append(figure)
    return found


def worst(figures):
    """The figure that uses the most of its limit, the first of equals."""
    if not figures:
        raise ChainError("no figure to pick the worst of")
    return max(figures, key=lambda figure: figure.usage)


# Runs

@dataclass(eq=False)
class Task:
    case: Case
    kit_lib: Path
    row_lib: Path
    thresholds: Thresholds
    models: char.Models
    kit_netlist: Path
    cell_netlist: Path
    folder: Path
    slew: float = INPUT_SLEW_NS
    load: float = LOAD_PF
    time_points: int = char.TIME_POINTS

    def run(self):
        paths = sta_run(self.case, self.kit_lib, self.row_lib, self.folder / "sta", self.slew, self.load)
        measured = ngspice_run(self.case, self.models, self.kit_netlist, self.cell_netlist, self.thresholds,
                               self.folder / "ngspice", self.slew, self.load, self.time_points)
        return figures_of(self.case, paths, measured)


def run_tasks(tasks, jobs=JOBS):
    """Figures of every task in order; the first failure stops what has not started and is raised with every other."""
    results = char.run_tasks(tasks, jobs, label=lambda task: task.case.label, catch=ERRORS, error_type=ChainError)
    return [figure for task in tasks for figure in results[task]]


def corner_settings(corner, kit_lib, row_lib, thresholds, slew=INPUT_SLEW_NS):
    """Report lines of a corner, with the ramp that OpenSTA's input transition stands for."""
    found = {"kit_liberty": kit_lib.name, "row_liberty": source_name(row_lib)}
    for edge in EDGES:
        found[f"slew_pct_{edge}"] = f"{thresholds.lower[edge] * 100:g} {thresholds.upper[edge] * 100:g}"
    found["slew_derate"] = f"{thresholds.derate:g}"
    for edge in EDGES:
        found[f"delay_pct_{edge}"] = f"{thresholds.input[edge] * 100:g}"
    for edge in EDGES:
        found[f"input_ramp_ns_{edge}"] = f"{thresholds.ramp_ns(slew, edge):.6g}"
    return {f"{corner.name}.{name}": value for name, value in found.items()}


def check(names=None, corners=None, work=WORK, lib_dir=LIB_DIR, netlists=NETLISTS, jobs=JOBS, slew=INPUT_SLEW_NS,
          load=LOAD_PF, time_points=char.TIME_POINTS, limits=char.LIMITS):
    """Figures of every row cell, corner, code and edge, and the settings of the runs as {name: value}."""
    try:
        entries = row_cells(names)
        corners = char.pick_corners(corners, limits)
        block_checks.tool("sta")
        block_checks.tool("ngspice")
        kit_netlist, cell_netlists = netlist_paths(entries, netlists)
        settings, tasks = {}, []
        for corner in corners:
            kit_lib, row_lib, thresholds = libraries(corner, lib_dir, entries)
            models = char.kit_models(corner)
            settings |= corner_settings(corner, kit_lib, row_lib, thresholds, slew)
            for case in cases_of(entries, [corner]):
                folder = Path(work) / corner.name / case.folder_name
                tasks.append(Task(case, kit_lib, row_lib, thresholds, models, kit_netlist,
                                  cell_netlists[case.cell.name], folder, slew, load, time_points))
        return run_tasks(tasks, jobs), settings
    except ChainError:
        raise
    except ERRORS as error:
        raise ChainError(str(error)) from error


# Report

def row_text(figure):
    case = figure.case
    values = (case.cell.name, case.corner.name, case.code_text, figure.edge, figure.kind, f"{figure.sta:.2f}",
              f"{figure.ngspice:.2f}", f"{figure.difference:+.2f}", f"{figure.percent:+.2f}",
              "pass" if figure.passed else "miss")
    return "".join(value.ljust(width) if at < 5 else value.rjust(width)
                   for at, (value, width) in enumerate(zip(values, WIDTHS))).rstrip()


def format_report(figures, settings, slew=INPUT_SLEW_NS, load=LOAD_PF):
    lines = [
        f"kit_cell = {KIT_CELL}",
        f"input_transition_ns = {slew:g}",
        f"load_pf = {load:g}",
        f"limit = max({SHARE * 100:g} % of ngspice, {FLOOR_PS:g} ps)",
    ]
    for name in dict.fromkeys(figure.case.cell.name for figure in figures):
        entry = cells.ROWS.get(name) or next(figure.case.cell for figure in figures if figure.case.cell.name == name)
        if entry.sides:
            bits = " + ".join(f"{2 ** bit} {pin}" if bit else pin for bit, pin in enumerate(entry.sides))
            lines.append(f"{entry.name}.code = {bits}")
    lines += [f"{name} = {value}" for name, value in settings.items()]
    header = "".join(name.ljust(width) if at < 5 else name.rjust(width)
                     for at, (name, width) in enumerate(zip(COLUMNS, WIDTHS))).rstrip()
    lines += ["", header, *(row_text(figure) for figure in figures), ""]
    groups = {}
    for figure in figures:
        groups.setdefault((figure.case.cell.name, figure.case.corner.name), []).append(figure)
    lines += ["worst " + row_text(worst(group)) for group in groups.values()]
    misses = sum(not figure.passed for figure in figures)
    lines += ["", f"figures = {len(figures)}", f"misses = {misses}"]
    return "\n".join(lines) + "\n"


@dataclass
class ReportRow:
    cell: str
    corner: str
    code: str
    edge: str
    figure: str
    sta: float
    ngspice: float
    difference: float
    percent: float
    verdict: str


def read_report(text):
    """Settings, rows and worst rows of a report; a line that fits none of them fails."""
    settings, rows, worsts, header = {}, [], [], False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words == list(COLUMNS) and not header:
            header = True
            continue
        if " = " in line:
            name, value = line.split(" = ", 1)
            settings[name.strip()] = value.strip()
            continue
        target = worsts if words[0] == "worst" else rows
        fields = words[1:] if words[0] == "worst" else words
        row = report_row(fields) if header else None
        if row is None:
            raise ChainError(f"report line {number}: {line!r} is neither a setting nor a figure")
        target.append(row)
    if not header:
        raise ChainError("the report has no table of figures")
    return settings, rows, worsts


def report_row(fields):
    if len(fields) != len(COLUMNS) or fields[-1] not in ("pass", "miss"):
        return None
    try:
        values = [float(value) for value in fields[5:9]]
    except ValueError:
        return None
    return ReportRow(*fields[:5], *values, fields[9])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m peak_damper.chain",
                                     description="Time each row cell between two sg13g2_buf_1 in OpenSTA from the "
                                                 "Liberty and in ngspice from the extracted cells, at each corner, "
                                                 "code and edge, and compare them.")
    parser.add_argument("--report", help="write the report to this file, and only a summary to the output")
    parser.add_argument("--cell", action="extend", nargs="+", default=[], help="row cells (default: all)")
    parser.add_argument("--corner", action="extend", nargs="+", default=[], help="corners of the limits file (default: all)")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"runs at once (default: {JOBS})")
    parser.add_argument("--work", default=str(WORK), help="folder of the runs")
    parser.add_argument("--lib-dir", default=str(LIB_DIR), help="folder of our Liberty files")
    parser.add_argument("--netlists", default=str(NETLISTS), help="folder of the extracted netlists")
    parser.add_argument("--time-points", type=int, default=char.TIME_POINTS,
                        help=f"time points allowed for each transient (default: {char.TIME_POINTS})")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    if arguments.time_points < 1:
        parser.error("--time-points must be at least 1")

    if arguments.report:
        Path(arguments.report).unlink(missing_ok=True)
    started = time.perf_counter()
    try:
        figures, settings = check(arguments.cell, arguments.corner, arguments.work, arguments.lib_dir,
                                  arguments.netlists, arguments.jobs, time_points=arguments.time_points)
    except ChainError as error:
        sys.exit(f"peak_damper.chain: {error}")
    seconds = time.perf_counter() - started
    text = format_report(figures, settings) + f"seconds = {seconds:.0f}\n"
    misses = sum(not figure.passed for figure in figures)
    if arguments.report:
        path = Path(arguments.report)
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_name(path.name + ".part")
        partial.write_text(text)
        partial.replace(path)
        print(f"wrote {source_name(path)}: {len(figures)} figures, {misses} misses, {seconds:.0f} s")
    else:
        print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
