"""Liberty characteriser of the peak-damper cells, with ngspice and the kit's models."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from peak_damper import cells
from peak_damper.liberty import states, when_of

ROOT = cells.ROOT
KIT = "ihp-sg13g2"
LIMITS = ROOT / "signoff" / "peak_damper.limits.toml"
WORK = ROOT / "build" / "characterize"

# Kit template TIMING_DELAY_7x7ds1 and POWER_7x7ds1
SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# Pads drive a board, so their loads reach 10 pF, past the kit pads' 5 pF bench
RING_LOADS_PF = (0.5, 1.0, 2.0, 3.5, 5.0, 7.5, 10.0)

# Index ranges and table templates of each library
GRIDS = {
    "rows": (SLEWS_NS, LOADS_PF, "TIMING_DELAY_7x7ds1", "POWER_7x7ds1"),
    "ring": (SLEWS_NS, RING_LOADS_PF, "TIMING_PAD_7x7", "POWER_PAD_7x7"),
}

# Kit thresholds, as shares of the swing
DELAY_SHARE = 0.5
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8
SLEW_DERATE = 1.0

LEAD_NS = 0.1
STEPS = 200
SETTLED_SHARE = 0.02
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

# Every analysis of a run stops at this many time points, and the run then
# fails. A grid point of pe_psf_4 takes about 720 and one of the pad about
# 600, so a run that reaches the limit has lost its way.
TIME_POINTS = 20000
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")
EDGES = ("rise", "fall")
FIELDS = ("delay", "slew", "supply", "input", "leakage", "input_leakage", "final")
TOGGLE_FIELDS = ("supply", "input", "leakage", "input_leakage")


class CharacterizeError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    params: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Models:
    header: str
    spiceinit: str


@dataclass(frozen=True)
class Arc:
    input: str
    output: str
    edge: str
    state: tuple = ()  # (side input, 0 or 1) pairs in the cell's order

    @property
    def name(self):
        levels = "".join(f"_{pin}_{level}" for pin, level in self.state)
        return f"{self.input}_{self.edge}_{self.output}_{self.edge}{levels}"

    @property
    def when(self):
        return state_when(self.state)

    @property
    def sdf_cond(self):
        return " && ".join(f"{pin} == 1'b{level}" for pin, level in self.state)


@dataclass(frozen=True)
class Toggle:
    """Both edges of a side input, with every other input low and the output open."""
    input: str

    @property
    def name(self):
        return f"{self.input}_toggle"


@dataclass(frozen=True)
class Point:
    slew: float  # ns
    load: float  # pF
    delay: float  # ns
    transition: float  # ns
    energy: float  # pJ, internal
    capacitance: float  # pF, input
    leakage: float  # pW, in the state before the edge


@dataclass(frozen=True)
class Switching:
    slew: float  # ns
    energy: float  # pJ, from the supply
    capacitance: float  # pF
    leakage: float  # pW, in the state before the edge


@dataclass
class CellTables:
    cell: cells.Cell
    area: float
    slews: tuple
    loads: tuple
    arcs: dict  # Arc: rows of Points, slew by load
    toggles: dict = field(default_factory=dict)  # side input: {edge: Switching}


# Corners

def load_corners(path=LIMITS):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CharacterizeError(f"no limits file at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacterizeError(f"{path} is not valid TOML: {error}") from None
    if data.get("kit") != KIT:
        raise CharacterizeError(f"{path} names kit {data.get('kit')!r}, and the characteriser knows only {KIT}")
    found = {}
    for entry in data.get("corner", []):
        name = entry.get("name")
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise CharacterizeError(f"{path}: corner {name or '?'} has no {', '.join(missing)}")
        corner = Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                        entry.get("res", "typ"), entry.get("cap", "typ"), dict(entry.get("params", {})))
        if corner.process not in PROCESSES:
            raise CharacterizeError(f"{path}: corner {name} has process {corner.process!r}, not one of {', '.join(PROCESSES)}")
        for part in ("res", "cap"):
            if getattr(corner, part) not in PASSIVES:
                raise CharacterizeError(f"{path}: corner {name} has {part} {getattr(corner, part)!r}, not one of {', '.join(PASSIVES)}")
        if not corner.vdd > 0:
            raise CharacterizeError(f"{path}: corner {name} has vdd {corner.vdd}, which is no supply")
        found[name] = corner
    if not found:
        raise CharacterizeError(f"{path} has no [[corner]] table")
    return found


def pick_corners(names=None, path=LIMITS):
    known = load_corners(path)
    if not names:
        return list(known.values())
    unknown = [name for name in names if name not in known]
    if unknown:
        raise CharacterizeError(f"no corner {', '.join(unknown)} in {path} (known: {', '.join(known)})")
    return [known[name] for name in dict.fromkeys(names)]


# Models

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, KIT).is_dir():
        raise CharacterizeError(f"PDK_ROOT must point at a folder holding {KIT} (it is {root!r})")
    return Path(root)


def kit_models(corner):
    spiceinit = pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise CharacterizeError(f"no {spiceinit}")
    header = [
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".lib cornerMOShv.lib mos_{corner.process}",
        f".lib cornerRES.lib res_{corner.res}",
        f".lib cornerCAP.lib cap_{corner.cap}",
    ]
    return Models("\n".join(header), spiceinit.read_text().rstrip("\n") + "\nset num_threads=1\n")


# Grid

def grid_of(library):
    if library not in GRIDS:
        raise CharacterizeError(f"no library {library!r} (known: {', '.join(GRIDS)})")
    return GRIDS[library]


def check_grid(slews, loads, library="rows"):
    if not slews or not loads:
        raise CharacterizeError("the grid needs at least one slew and one load")
    slew_index, load_index = grid_of(library)[:2]
    for kind, values, index, unit in (("slew", slews, slew_index, "ns"), ("load", loads, load_index, "pF")):
        for value in values:
            if not math.isfinite(value) or not index[0] <= value <= index[-1]:
                raise CharacterizeError(f"{kind} {value:g} {unit} is outside the table's range of {index[0]:g} to {index[-1]:g} {unit}")
        if list(values) != sorted(set(values)):
            raise CharacterizeError(f"the {kind}s {', '.join(map(str, values))} must rise and not repeat")


def ramp_ns(slew):
    """Full swing time of a straight ramp whose 20% to 80% time is slew."""
    return slew / (SLEW_UPPER - SLEW_LOWER)


def window_ns(entry, slew, load):
    return LEAD_NS + ramp_ns(slew) + entry.settle_ns + entry.settle_ns_per_pf * load


# Supplies

def supply_levels(entry, corner):
    """Volts of every supply pin of a cell at a corner."""
    levels = {entry.power: corner.vdd, entry.ground: 0.0}
    for pin, parameter in entry.rails:
        value = corner.params.get(parameter)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise CharacterizeError(f"{entry.name}: corner {corner.name} gives no {parameter} for {pin} (params: {corner.params})")
        levels[pin] = float(value)
    return levels


def bias_levels(entry, corner):
    supplies = supply_levels(entry, corner)
    found = {}
    for pin, supply, share in entry.biases:
        if supply not in supplies or not 0.0 <= share <= 1.0:
            raise CharacterizeError(f"{entry.name}: bias {pin} is held at {share!r} of {supply!r}, which is no share of a supply")
        found[pin] = share * supplies[supply]
    return found


def swing(entry, corner):
    return supply_levels(entry, corner)[entry.output_supply]


def supply_source(entry, pin):
    return "v_supply" if pin == entry.power else f"v_{node(pin)}"


def extra_fields(entry):
    """Charge and standing current of each supply beside power, as sweep fields."""
    return tuple(f"{kind}_{node(pin)}" for pin, _ in entry.rails for kind in ("supply", "leakage"))


# Netlists

def subckt_ports(netlist, name):
    text = re.sub(r"\n\+", " ", Path(netlist).read_text(errors="replace"))
    found = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.I | re.M)
    if not found:
        raise CharacterizeError(f"{netlist} has no .subckt {name}")
    return [word for word in found[1].split() if "=" not in word]


def check_netlist(entry, netlist):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharacterizeError(f"netlist of {entry.name} not found: {netlist} (run signoff extract first, or pass --netlist)")
    ports = subckt_ports(netlist, entry.name)
    if [port.upper() for port in ports] != [port.upper() for port in entry.ports]:
        raise CharacterizeError(f"{netlist}: .subckt {entry.name} has ports {' '.join(ports)}, "
                                f"and the cell table has {' '.join(entry.ports)}")


def check_cell(entry):
    if len(entry.inputs) != 1:
        raise CharacterizeError(f"{entry.name}: only cells with one signal input, besides side inputs, can be characterised so far")
    for output, function in entry.functions.items():
        if function.strip() not in entry.inputs:
            raise CharacterizeError(f"{entry.name}: {output} = {function!r}, and only buffers (function equal to an input) can be characterised so far")
    for pin in entry.sides:
        if pin in entry.inputs:
            raise CharacterizeError(f"{entry.name}: {pin} is both a signal input and a side input")
        if pin in entry.outputs or pin in entry.supplies:
            raise CharacterizeError(f"{entry.name}: side input {pin} is an output or a supply")
        if pin not in entry.ports:
            raise CharacterizeError(f"{entry.name}: side input {pin} is not a port (ports: {' '.join(entry.ports)})")
    if len(set(entry.sides)) != len(entry.sides):
        raise CharacterizeError(f"{entry.name}: side inputs {' '.join(entry.sides)} name a pin twice")
    biases = [pin for pin, _, _ in entry.biases]
    for pin, supply, _ in entry.biases:
        if pin in entry.inputs or pin in entry.sides or pin in entry.outputs or pin in entry.supplies:
            raise CharacterizeError(f"{entry.name}: bias {pin} is also a signal or a supply")
        if supply not in entry.supplies:
            raise CharacterizeError(f"{entry.name}: bias {pin} follows {supply}, which is not a supply of the cell")
    if entry.output_supply not in entry.supplies:
        raise CharacterizeError(f"{entry.name}: its outputs swing to {entry.output_supply}, which is not a supply of the cell")
    named = set(entry.inputs) | set(entry.sides) | set(entry.outputs) | set(entry.supplies) | set(biases)
    count = len(entry.inputs) + len(entry.sides) + len(entry.outputs) + len(entry.supplies) + len(biases)
    if set(entry.ports) != named or len(entry.ports) != len(named) or count != len(named):
        raise CharacterizeError(f"{entry.name}: ports {' '.join(entry.ports)} do not match its pins and supplies")


def check_arc(entry, arc):
    if entry.functions.get(arc.output, "").strip() != arc.input or arc.edge not in EDGES:
        raise CharacterizeError(f"{entry.name}: {arc.name} is not an arc of the cell")
    held = [pin for pin, _ in arc.state]
    if held != list(entry.sides):
        raise CharacterizeError(f"{entry.name}: {arc.name} holds {' '.join(held) or 'no side input'}, "
                                f"and the cell's side inputs are {' '.join(entry.sides) or 'none'}")
    for pin, level in arc.state:
        if level not in (0, 1):
            raise CharacterizeError(f"{entry.name}: {arc.name} holds {pin} at {level!r}, which is neither 0 nor 1")


def states_of(entry):
    """Every setting of the side inputs, by code, the first side input being the low bit."""
    return [tuple(state.items()) for state in states(entry.sides)]


def state_when(state):
    return when_of(dict(state))


def arcs_of(entry):
    return [Arc(entry.functions[output].strip(), output, edge, state)
            for output in entry.outputs for state in states_of(entry) for edge in EDGES]


# Decks

def node(port):
    return port.lower()


def ramp_points(vdd, ramp, edge, stop):
    """PWL points of an edge that starts after the lead and takes ramp ns over the whole swing."""
    start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    times = (0.0, LEAD_NS * 1e-9, (LEAD_NS + ramp) * 1e-9, stop)
    return " ".join(f"{at:.9g} {volts:.9g}" for at, volts in zip(times, (start, start, end, end)))


def source_points(vdd, slew, edge, stop):
    return ramp_points(vdd, ramp_ns(slew), edge, stop)


def measures(arc, vdd, stop, output_swing=None):
    edge, out, supply = arc.edge, node(arc.output), "v_supply"
    lower, upper = (SLEW_LOWER, SLEW_UPPER) if edge == "rise" else (SLEW_UPPER, SLEW_LOWER)
    high = vdd if output_swing is None else output_swing
    # ngspice finds no value at the very last time point, so the end is read just before it.
    end = stop * (1 - 1e-6)
    return [
        f"meas tran delay trig v({node(arc.input)}) val={DELAY_SHARE * vdd:.9g} {edge}=1 targ v({out}) val={DELAY_SHARE * high:.9g} {edge}=1",
        f"meas tran slew trig v({out}) val={lower * high:.9g} {edge}=1 targ v({out}) val={upper * high:.9g} {edge}=1",
        f"meas tran supply integ i({supply}) from=0 to={end:.9g}",
        f"meas tran input integ i(v_{node(arc.input)}) from=0 to={end:.9g}",
        f"meas tran leakage find i({supply}) at=0",
        f"meas tran input_leakage find i(v_{node(arc.input)}) at=0",
        f"meas tran final find v({out}) at={end:.9g}",
    ]


def deck_head(entry, netlist, corner, models, title):
    """Title, models, netlist, supplies and biases of a deck."""
    lines = [
        f"* {entry.name} {title} at {corner.name}",
        models.header,
        f".temp {corner.temp:g}",
        f".option {OPTIONS}",
        f'.include "{Path(netlist).resolve()}"',
        f"v_supply {node(entry.power)} 0 {corner.vdd:.9g}",
        f"v_ground {node(entry.ground)} 0 0",
    ]
    levels = supply_levels(entry, corner)
    lines += [f"{supply_source(entry, pin)} {node(pin)} 0 {levels[pin]:.9g}" for pin, _ in entry.rails]
    lines += [f"v_{node(pin)} {node(pin)} 0 {volts:.9g}" for pin, volts in bias_levels(entry, corner).items()]
    return lines


def deck(entry, netlist, corner, models, arc, points):
    vdd = corner.vdd
    lines = deck_head(entry, netlist, corner, models, arc.name)
    stop = window_ns(entry, *points[0]) * 1e-9
    for pin in entry.inputs:
        lines.append(f"v_{node(pin)} {node(pin)} 0 pwl({source_points(vdd, points[0][0], arc.edge, stop)})")
    for pin, level in arc.state:
        lines.append(f"v_{node(pin)} {node(pin)} 0 {level * vdd:.9g}")
    for pin in entry.outputs:
        lines.append(f"c_{node(pin)} {node(pin)} 0 {points[0][1] * 1e-12:.9g}")
    lines.append(f"xdut {' '.join(map(node, entry.ports))} {entry.name}")
    lines.append(".control")
    for at, (slew, load) in enumerate(points):
        stop = window_ns(entry, slew, load) * 1e-9
        lines += [f"alter @v_{node(arc.input)}[pwl] = [ {source_points(vdd, slew, arc.edge, stop)} ]"]
        lines += [f"alter c_{node(pin)} = {load * 1e-12:.9g}" for pin in entry.outputs]
        lines += [f"tran {stop / STEPS:.6g} {stop:.9g}"]
        lines += measures(arc, vdd, stop, swing(entry, corner))
        lines += [f"meas tran {field} {'integ' if field.startswith('supply') else 'find'} i({supply_source(entry, pin)}) "
                  + (f"from=0 to={stop * (1 - 1e-6):.9g}" if field.startswith("supply") else "at=0")
                  for pin, _ in entry.rails for field in (f"supply_{node(pin)}", f"leakage_{node(pin)}")]
        fields = FIELDS + extra_fields(entry)
        lines += [f'echo "point {at} ' + " ".join(f"$&{name}" for name in fields) + '"', "destroy all"]
    lines += ['echo "sweep done"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def toggle_deck(entry, netlist, corner, models, toggle, slew):
    vdd, pin = corner.vdd, toggle.input
    stop = window_ns(entry, slew, 0.0) * 1e-9
    end = stop * (1 - 1e-6)
    lines = deck_head(entry, netlist, corner, models, toggle.name)
    for other in entry.inputs + entry.sides:
        if other != pin:
            lines.append(f"v_{node(other)} {node(other)} 0 0")
    lines.append(f"v_{node(pin)} {node(pin)} 0 pwl({source_points(vdd, slew, EDGES[0], stop)})")
    lines.append(f"xdut {' '.join(map(node, entry.ports))} {entry.name}")
    lines.append(".control")
    for at, edge in enumerate(EDGES):
        lines += [
            f"alter @v_{node(pin)}[pwl] = [ {source_points(vdd, slew, edge, stop)} ]",
            f"tran {stop / STEPS:.6g} {stop:.9g}",
            f"meas tran supply integ i(v_supply) from=0 to={end:.9g}",
            f"meas tran input integ i(v_{node(pin)}) from=0 to={end:.9g}",
            "meas tran leakage find i(v_supply) at=0",
            f"meas tran input_leakage find i(v_{node(pin)}) at=0",
            f'echo "point {at} ' + " ".join(f"$&{name}" for name in TOGGLE_FIELDS) + '"',
            "destroy all",
        ]
    lines += ['echo "sweep done"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Runs

def bounded(deck_text, time_points):
    """The deck with a breakpoint that stops each of its analyses at time_points."""
    if not isinstance(time_points, int) or time_points < 1:
        raise CharacterizeError(f"a run needs a limit of at least one time point, not {time_points!r}")
    lines = deck_text.splitlines()
    controls = [at for at, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(controls) != 1:
        raise CharacterizeError(f"a deck needs exactly one .control block, and this one has {len(controls)}")
    lines.insert(controls[0] + 1, f"stop after {time_points}")
    return "\n".join(lines) + "\n"


def stopped_at_limit(text):
    """The limit that stopped an analysis, from ngspice's log, or None."""
    found = re.search(r"condition met: stop\s+after\s+(\d+)", text)
    return int(found[1]) if found else None


def run_ngspice(folder, deck_text, spiceinit, time_points=TIME_POINTS):
    """Run one deck in a fresh folder; each analysis may take at most time_points points."""
    text = bounded(deck_text, time_points)
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(spiceinit)
    log = folder / "ngspice.log"
    environment = os.environ | {"OMP_NUM_THREADS": "1", "PDK": KIT, "SPICE_USERINIT_DIR": str(folder.resolve())}
    try:
        with log.open("w") as stream:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                  stdout=stream, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise CharacterizeError("ngspice is not on PATH") from None
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise CharacterizeError(f"ngspice failed with exit code {done.returncode}{first_error(text)}; see {log}")
    if stopped_at_limit(text) is not None:
        raise CharacterizeError(f"ngspice stopped an analysis at its limit of {time_points} points; see {log}")
    return text, log


def first_error(text):
    found = re.search(r"^\s*Error:?\s*(.*)$", text, re.M | re.I)
    return f" ({found[1].strip()})" if found else ""


def parse_points(text, points, log, fields=FIELDS):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != "point":
            continue
        try:
            values = [float(word) for word in words[2:]]
        except ValueError:
            continue
        if len(values) == len(fields) and all(map(math.isfinite, values)):
            found[int(words[1])] = dict(zip(fields, values))
    if "sweep done" not in text:
        raise CharacterizeError(f"ngspice stopped before the end of the sweep{first_error(text)}; see {log}")
    missing = [at for at in range(len(points)) if at not in found]
    if missing:
        slew, load = points[missing[0]]
        others = len(missing) - 1
        more = f" and {others} more point{'s' if others > 1 else ''}" if others else ""
        raise CharacterizeError(f"ngspice left slew {slew:g} ns, load {load:g} pF{more} unmeasured{first_error(text)}; see {log}")
    return [found[at] for at in range(len(points))]


def sweep(entry, netlist, corner, arc, points, folder, models=None, time_points=TIME_POINTS):
    """Points of one arc, each (slew ns, load pF), from one ngspice run."""
    check_cell(entry)
    check_arc(entry, arc)
    check_netlist(entry, netlist)
    check_grid(sorted({slew for slew, _ in points}), sorted({load for _, load in points}), entry.library)
    models = models or kit_models(corner)
    text, log = run_ngspice(folder, deck(entry, netlist, corner, models, arc, points), models.spiceinit, time_points)
    vdd, high, results = corner.vdd, swing(entry, corner), []
    levels = supply_levels(entry, corner)
    for (slew, load), found in zip(points, parse_points(text, points, log, FIELDS + extra_fields(entry))):
        target = high if arc.edge == "rise" else 0.0
        if abs(found["final"] - target) > SETTLED_SHARE * high:
            raise CharacterizeError(f"{arc.output} ends at {found['final']:.4g} V, not settled to {target:g} V, at slew {slew:g} ns, "
                                    f"load {load:g} pF; give {entry.name} a longer settle time in the cell table; see {log}")
        # Leakage is the standing current of the state before the edge. The load takes C*V*final from its supply on a rise.
        end = window_ns(entry, slew, load) * 1e-9 * (1 - 1e-6)
        drawn = -vdd * (found["supply"] - found["leakage"] * end)
        standing = -vdd * found["leakage"]
        for pin, _ in entry.rails:
            drawn -= levels[pin] * (found[f"supply_{node(pin)}"] - found[f"leakage_{node(pin)}"] * end)
            standing -= levels[pin] * found[f"leakage_{node(pin)}"]
        charged = abs(found["input"] - found["input_leakage"] * end)
        loaded = load * 1e-12 * high * found["final"] if arc.edge == "rise" else 0.0
        results.append(Point(slew, load, found["delay"] * 1e9, found["slew"] / SLEW_DERATE * 1e9,
                             (drawn - loaded) * 1e12, charged / vdd * 1e12, standing * 1e12))
    return results


def toggle(entry, netlist, corner, side, slew, folder, models=None, time_points=TIME_POINTS):
    """{edge: Switching} of one side input, from one ngspice run at one slew and no load."""
    check_cell(entry)
    if side.input not in entry.sides:
        raise CharacterizeError(f"{entry.name}: {side.input} is not a side input (side inputs: {' '.join(entry.sides) or 'none'})")
    if entry.rails:
        raise CharacterizeError(f"{entry.name}: side inputs of a cell with more than one supply are not characterised so far")
    check_netlist(entry, netlist)
    check_grid([slew], [LOADS_PF[0]])
    models = models or kit_models(corner)
    text, log = run_ngspice(folder, toggle_deck(entry, netlist, corner, models, side, slew), models.spiceinit, time_points)
    vdd, results = corner.vdd, {}
    end = window_ns(entry, slew, 0.0) * 1e-9 * (1 - 1e-6)
    for edge, found in zip(EDGES, parse_points(text, [(slew, 0.0)] * len(EDGES), log, TOGGLE_FIELDS)):
        drawn = -vdd * (found["supply"] - found["leakage"] * end)
        charged = abs(found["input"] - found["input_leakage"] * end)
        results[edge] = Switching(slew, drawn * 1e12, charged / vdd * 1e12, -vdd * found["leakage"] * 1e12)
    return results


@dataclass(eq=False)
class Task:
    entry: cells.Cell
    netlist: Path
    corner: Corner
    arc: Arc
    points: list
    folder: Path
    models: Models
    time_points: int = TIME_POINTS
    seconds: float = 0.0

    def run(self):
        started = time.perf_counter()
        try:
            if isinstance(self.arc, Toggle):
                return toggle(self.entry, self.netlist, self.corner, self.arc, self.points[0][0], self.folder, self.models,
                              self.time_points)
            return sweep(self.entry, self.netlist, self.corner, self.arc, self.points, self.folder, self.models, self.time_points)
        finally:
            self.seconds = time.perf_counter() - started


def task_label(task):
    return f"{task.entry.name} {task.arc.name} at {task.corner.name}"


def run_tasks(tasks, jobs, label=task_label, catch=(CharacterizeError,), error_type=CharacterizeError):
    """{task: result}; the first failure stops what has not started and is raised with every other.

    Each failure of a type in catch is named by label(task), and they are
    raised together as error_type.
    """
    results, errors = {}, []
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(task.run): task for task in tasks}
        pending = set(futures)
        while pending:
            done, pending = wait(pending, return_when=FIRST_EXCEPTION)
            for future in done:
                task = futures[future]
                # A task cancelled after the first failure has nothing to say.
                if future.cancelled():
                    continue
                try:
                    results[task] = future.result()
                except catch as error:
                    errors.append(f"{label(task)}: {error}")
            if errors:
                for future in pending:
                    future.cancel()
    if errors:
        raise error_type("\n".join(errors))
    return results


# Liberty

def number(value):
    return f"{value:.6g}"


def index_line(name, values):
    return f'{name} ("{", ".join(map(number, values))}");'


def table(kind, template, slews, loads, rows):
    lines = [f"{kind} ({template}) {{", "  " + index_line("index_1", slews), "  " + index_line("index_2", loads), "  values ( \\"]
    body = ['    "' + ", ".join(number(value) for value in row) + '"' for row in rows]
    lines += [text + (", \\" if at < len(body) - 1 else " \\") for at, text in enumerate(body)]
    return lines + ["  );", "}"]


def indent(lines, depth):
    return ["  " * depth + line if line else line for line in lines]


def check_tables(tables):
    """Refuse to write a cell that misses an arc of some state or a run of a side input."""
    entry = tables.cell
    expected = arcs_of(entry)
    for arc in expected:
        if arc not in tables.arcs:
            raise CharacterizeError(f"{entry.name}: no {arc.name} run, so the Liberty would miss the arc "
                                    f"from {arc.input} to {arc.output} when {arc.when or 'always'}")
    for arc in tables.arcs:
        if arc not in expected:
            raise CharacterizeError(f"{entry.name}: {arc.name} is not an arc of the cell")
    for pin in entry.sides:
        missing = [edge for edge in EDGES if edge not in tables.toggles.get(pin, {})]
        if missing:
            raise CharacterizeError(f"{entry.name}: no {' or '.join(missing)} edge of side input {pin}, "
                                    "so its capacitance is unknown")
    for pin in tables.toggles:
        if pin not in entry.sides:
            raise CharacterizeError(f"{entry.name}: {pin} is not a side input")


def scalar(kind, value):
    return [f"{kind} (scalar) {{", f'  values ("{number(value)}");', "}"]


def cell_group(tables):
    check_tables(tables)
    entry, slews, loads = tables.cell, tables.slews, tables.loads
    first = {arc: grid[0][0] for arc, grid in tables.arcs.items()}

    # Leakage of every state measured before an edge, arcs first
    leakages = {}
    for arc, point in first.items():
        held = ((arc.input, 0 if arc.edge == "rise" else 1),) + arc.state
        leakages.setdefault(state_when(held), point.leakage)
    for pin, edges in tables.toggles.items():
        for edge, switching in edges.items():
            held = [(other, 0) for other in entry.inputs] + [(side, int(side == pin and edge == "fall")) for side in entry.sides]
            leakages.setdefault(state_when(held), switching.leakage)
    lines = [f"cell ({entry.name}) {{", f"  area : {number(tables.area)};"]
    if entry.library == "ring":
        lines += ["  pad_cell : true;", "  dont_touch : true;", "  dont_use : true;"]
    for pin in entry.supplies:
        kind = "primary_ground" if pin == entry.ground else "primary_power"
        lines += [f"  pg_pin ({pin}) {{", f"    pg_type : {kind};", f"    voltage_name : {pin};", "  }"]
    lines.append(f"  cell_leakage_power : {number(sum(leakages.values()) / len(leakages))};")
    for text, watts in leakages.items():
        lines += ["  leakage_power () {", f"    value : {number(watts)};", f'    when : "{text}";', "  }"]
    delay_template, power_template = grid_of(entry.library)[2:]
    rails = {pin: supply for pin, supply, _ in entry.biases} | {pin: entry.output_supply for pin in entry.outputs}
    related = {pin: [f"related_power_pin : {rails.get(pin, entry.power)};", f"related_ground_pin : {entry.ground};"]
               for pin in entry.ports}

    # Input pins in port order. A data pin takes the largest capacitance over the states.
    for pin in [port for port in entry.ports if port in entry.inputs or port in entry.sides]:
        if pin in entry.sides:
            rise, fall = (tables.toggles[pin][edge].capacitance for edge in EDGES)
        else:
            rise = max(point.capacitance for arc, point in first.items() if arc.input == pin and arc.edge == "rise")
            fall = max(point.capacitance for arc, point in first.items() if arc.input == pin and arc.edge == "fall")
        lines += [f"  pin ({pin}) {{", "    direction : input;", *indent(related.get(pin, []), 2),
                  f"    max_transition : {number(slews[-1])};",
                  f"    capacitance : {number((rise + fall) / 2)};", f"    rise_capacitance : {number(rise)};",
                  f"    fall_capacitance : {number(fall)};"]
        if pin in entry.sides:
            power = []
            for edge in EDGES:
                power += scalar(f"{edge}_power", tables.toggles[pin][edge].energy)
            lines += ["    internal_power () {", *indent(power, 3), "    }"]
        lines.append("  }")

    # Bias pins carry no logic, so they are analog inputs without timing.
    for pin, _, _ in entry.biases:
        lines += [f"  pin ({pin}) {{", "    direction : input;", "    is_analog : true;", *indent(related.get(pin, []), 2), "  }"]

    for pin in entry.outputs:
        lines += [f"  pin ({pin}) {{", "    direction : output;", f'    function : "{entry.functions[pin]}";',
                  *indent(related.get(pin, []), 2)]
        if entry.library == "ring":
            lines.append("    is_pad : true;")
        lines += [f"    min_capacitance : {number(loads[0])};", f"    max_capacitance : {number(loads[-1])};"]
        related = entry.functions[pin].strip()
        for state in states_of(entry):
            grids = {edge: tables.arcs[Arc(related, pin, edge, state)] for edge in EDGES}
            condition = Arc(related, pin, EDGES[0], state)
            timing = [f'related_pin : "{related}";']
            if state:
                timing.append(f'sdf_cond : "{condition.sdf_cond}";')
            timing += ["timing_sense : positive_unate;", "timing_type : combinational;"]
            if state:
                timing.append(f'when : "{condition.when}";')
            for edge in EDGES:
                grid = grids[edge]
                timing += table(f"cell_{edge}", delay_template, slews, loads, [[point.delay for point in row] for row in grid])
                timing += table(f"{edge}_transition", delay_template, slews, loads, [[point.transition for point in row] for row in grid])
            power = [f'related_pin : "{related}";']
            if state:
                power.append(f'when : "{condition.when}";')
            for edge in EDGES:
                power += table(f"{edge}_power", power_template, slews, loads, [[point.energy for point in row] for row in grids[edge]])
            lines += ["    timing () {", *indent(timing, 3), "    }", "    internal_power () {", *indent(power, 3), "    }"]
        lines.append("  }")
    return lines + ["}"]


LIBRARY_TITLES = {"rows": "peak-damper rows", "ring": "peak-damper pad ring"}


def liberty(corner, tables_list, library="rows"):
    name = library_name(corner, library)
    slews, loads, delay_template, power_template = grid_of(library)
    cells_named = ", ".join(tables.cell.name for tables in tables_list)
    if any(tables.cell.library != library for tables in tables_list):
        raise CharacterizeError(f"a cell of another library is given for {name}")
    lines = [
        f"/* generated by peak_damper.characterize from the extracted netlists of {cells_named}; do not edit */",
        f"library ({name}) {{",
        f'  comment : "{LIBRARY_TITLES[library]}, characterised with ngspice";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.006;",
        "  default_input_pin_cap : 0.006;",
        "  default_leakage_power_density : 0;",
        f"  default_max_capacitance : {number(loads[-1])};",
        f"  default_max_transition : {number(slews[-1])};",
        "  default_output_pin_cap : 0;",
        f"  input_threshold_pct_fall : {DELAY_SHARE * 100:g};",
        f"  input_threshold_pct_rise : {DELAY_SHARE * 100:g};",
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  output_threshold_pct_fall : {DELAY_SHARE * 100:g};",
        f"  output_threshold_pct_rise : {DELAY_SHARE * 100:g};",
        f"  slew_derate_from_library : {SLEW_DERATE:g};",
        f"  slew_lower_threshold_pct_fall : {SLEW_LOWER * 100:g};",
        f"  slew_lower_threshold_pct_rise : {SLEW_LOWER * 100:g};",
        f"  slew_upper_threshold_pct_fall : {SLEW_UPPER * 100:g};",
        f"  slew_upper_threshold_pct_rise : {SLEW_UPPER * 100:g};",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
    ]
    levels = {}
    for tables in tables_list:
        levels |= supply_levels(tables.cell, corner)
    lines += [f"  voltage_map ({pin}, {volts:g});" for pin, volts in levels.items()]
    lines += [
        f"  lu_table_template ({delay_template}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        "    " + index_line("index_1", slews),
        "    " + index_line("index_2", loads),
        "  }",
        f"  power_lut_template ({power_template}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        "    " + index_line("index_1", slews),
        "    " + index_line("index_2", loads),
        "  }",
    ]
    for tables in tables_list:
        lines += indent(cell_group(tables), 1)
    return "\n".join(lines + ["}"]) + "\n"


def library_name(corner, library="rows"):
    grid_of(library)
    return f"peak_damper_{library}_{corner.name}"


# Whole libraries

def characterize(cell_netlists, out, corners=None, jobs=None, work=WORK, limits=LIMITS, slews=None, loads=None,
                 models=None, areas=None, time_points=TIME_POINTS, log=None):
    """Write one Liberty per library and corner for the cells given as (name or Cell, netlist) pairs.

    Returns {corner name: path} for one library, else {(library, corner name): path}. corners holds Corner
    objects or names of the limits file (default: all of them). slews and loads replace each library's grid.
    models maps a Corner to its Models (default: the kit's). areas maps a cell name to its area in um2, in
    place of its LEF.
    """
    if corners and all(isinstance(corner, Corner) for corner in corners):
        corners = list(corners)
    else:
        corners = pick_corners(corners, limits)
    entries = []
    for given, netlist in cell_netlists:
        entry = given if isinstance(given, cells.Cell) else lookup(given)
        check_cell(entry)
        check_netlist(entry, netlist)
        area = (areas or {}).get(entry.name)
        if area is None:
            try:
                area = cells.area(entry)
            except cells.CellError as error:
                raise CharacterizeError(str(error)) from None
        entries.append((entry, Path(netlist), area))
    if not entries:
        raise CharacterizeError("no cell to characterise")
    if len({entry.name for entry, _, _ in entries}) != len(entries):
        raise CharacterizeError("a cell is given twice")
    libraries = list(dict.fromkeys(entry.library for entry, _, _ in entries))
    grids = {}
    for library in libraries:
        grids[library] = (tuple(slews or grid_of(library)[0]), tuple(loads or grid_of(library)[1]))
        check_grid(*grids[library], library)

    tasks = []
    for corner in corners:
        corner_models = models(corner) if models else kit_models(corner)
        for entry, netlist, _ in entries:
            slew_index, load_index = grids[entry.library]
            points = [(slew, load) for slew in slew_index for load in load_index]
            for arc in arcs_of(entry):
                folder = Path(work) / corner.name / entry.name / arc.name
                tasks.append(Task(entry, netlist, corner, arc, points, folder, corner_models, time_points))
            for pin in entry.sides:
                side = Toggle(pin)
                folder = Path(work) / corner.name / entry.name / side.name
                tasks.append(Task(entry, netlist, corner, side, [(slew_index[0], load_index[0])], folder, corner_models,
                                  time_points))
    results = run_tasks(tasks, jobs or os.cpu_count() or 1)

    out, written = Path(out), {}
    out.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        for library in libraries:
            slew_index, load_index = grids[library]
            tables_list = []
            for entry, _, area in entries:
                if entry.library != library:
                    continue
                arcs, toggles = {}, {}
                for task in tasks:
                    if task.corner == corner and task.entry == entry:
                        found = results[task]
                        if isinstance(task.arc, Toggle):
                            toggles[task.arc.input] = found
                        else:
                            arcs[task.arc] = [found[row * len(load_index):(row + 1) * len(load_index)]
                                              for row in range(len(slew_index))]
                tables_list.append(CellTables(entry, area, slew_index, load_index, arcs, toggles))
            path = out / f"{library_name(corner, library)}.lib"
            partial = path.with_suffix(".lib.part")
            partial.write_text(liberty(corner, tables_list, library))
            partial.replace(path)
            written[(library, corner.name)] = path
            if log:
                runs = [task for task in tasks if task.corner == corner and task.entry.library == library]
                log(f"{corner.name}: {len(runs)} ngspice runs, {sum(task.seconds for task in runs):.1f} s of ngspice, wrote {path}")
    if len(libraries) == 1:
        return {corner: path for (_, corner), path in written.items()}
    return written


def lookup(name):
    try:
        return cells.cell(name)
    except cells.CellError as error:
        raise CharacterizeError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m peak_damper.characterize",
        description="Characterise cells with ngspice and write build/lib/peak_damper_<library>_<corner>.lib, "
                    "one file per library (rows or ring) and corner.",
        epilog="Give --cell once for each cell. Give --netlist as often as --cell, in the same order, or not at all, "
               "in which case each cell's extracted netlist build/extracted/<cell>.spice is used.")
    parser.add_argument("--cell", action="append", required=True, help="cell of the cell table, repeatable")
    parser.add_argument("--netlist", action="append", default=[], help="flat extracted netlist of the cell at the same place")
    parser.add_argument("--out", default=str(ROOT / "build" / "lib"), help="folder of the Liberty files")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once (default: all cores)")
    parser.add_argument("--corner", action="extend", nargs="+", default=[], help="corners of the limits file (default: all)")
    parser.add_argument("--limits", default=str(LIMITS), help="TOML file with the [[corner]] tables")
    parser.add_argument("--work", default=str(WORK), help="folder of the ngspice runs")
    parser.add_argument("--time-points", type=int, default=TIME_POINTS,
                        help=f"time points allowed for each transient of a run (default: {TIME_POINTS})")
    arguments = parser.parse_args(argv)
    if arguments.netlist and len(arguments.netlist) != len(arguments.cell):
        parser.error(f"{len(arguments.cell)} --cell and {len(arguments.netlist)} --netlist: give one netlist for each cell, or none")
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    if arguments.time_points < 1:
        parser.error("--time-points must be at least 1")
    try:
        netlists = arguments.netlist or [lookup(name).netlist_path() for name in arguments.cell]
        started = time.perf_counter()
        corners = pick_corners(arguments.corner, arguments.limits)
        characterize(list(zip(arguments.cell, netlists)), arguments.out, corners, arguments.jobs, arguments.work,
                     arguments.limits, time_points=arguments.time_points, log=print)
    except CharacterizeError as error:
        print(f"characterize: {error}", file=sys.stderr)
        return 1
    print(f"done in {time.perf_counter() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
