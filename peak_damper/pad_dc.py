"""DC benches of the output pads: on-resistance of each driver half, and drive current."""

import argparse
import math
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from peak_damper import cells
from peak_damper import characterize as char

ROOT = char.ROOT

# Pads by cell, with the prefix of their figures
CELLS = {"pe_iopad_ws": "ws", "pe_iopad_plain": "plain"}
# The plain twin keeps the pins of the wave-shaped pad
PORTS = cells.cell("pe_iopad_ws").ports

# The on-resistance of a half is read with the pad 10% of IOVDD away from the
# rail that it drives to, on the linear part of its curve: the pull-down at
# 0.1*IOVDD, and the pull-up at 0.9*IOVDD, each R = 0.1*IOVDD / I.
RON_SHARE = 0.1
STEP_V = 0.01

# wrdata keeps nine digits, so a row this close to a point is taken as the point.
SNAP_V = 1e-6

# Each sweep takes at most 331 points, so a run that reaches this limit has
# gone wrong.
POINTS = 2000
DONE = "pad_dc done"


class PadError(RuntimeError):
    pass


@dataclass(frozen=True)
class Half:
    name: str
    high: bool  # A at VDD and the pad driven to IOVDD
    column: str  # current of its table, positive while the half drives
    current: str  # that current in ngspice, from the pad's source
    drive: str  # figure of its drive current


HALVES = (
    Half("pulldown", False, "into_pad_a", "-i(v_pad)", "iol"),
    Half("pullup", True, "out_of_pad_a", "i(v_pad)", "ioh"),
)


@dataclass(frozen=True)
class Sweep:
    half: Half
    start: float
    stop: float


@dataclass(frozen=True)
class Setup:
    corner: char.Corner
    header: str
    spiceinit: str
    vdd: float
    vddio: float


# Points

def ron_point(half, vddio):
    """Pad volts at which the on-resistance of a half is read."""
    return (1 - RON_SHARE) * vddio if half.high else RON_SHARE * vddio


def held_point(half, vddio):
    """Pad volts of the drive current: the rail opposite the one the half drives to."""
    return 0.0 if half.high else vddio


def table_name(half):
    return f"{half.name}_iv.txt"


def read_iv(path, half):
    """Rows of (pad volts, amps) of a half's table, the volts rising."""
    path = Path(path)
    if not path.is_file():
        raise PadError(f"no I-V table at {path}")
    lines = path.read_text(errors="replace").splitlines()
    header = ["pad_v", half.column]
    if not lines or lines[0].split() != header:
        raise PadError(f"{path} does not begin with the header {' '.join(header)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = tuple(float(word) for word in line.split())
        except ValueError:
            row = ()
        if len(row) != 2 or not all(math.isfinite(value) for value in row):
            raise PadError(f"{path} line {number}: {line.strip()!r} is not a pair of numbers")
        if rows and row[0] <= rows[-1][0]:
            raise PadError(f"{path} line {number}: the pad volts do not rise")
        rows.append(row)
    if not rows:
        raise PadError(f"{path} has no rows")
    return rows


def current_at(rows, volts):
    """Current at volts, from the row there or between the two rows around it."""
    if not rows:
        raise PadError("an empty table has no current")
    for row_volts, amps in rows:
        if abs(row_volts - volts) <= SNAP_V:
            return amps
    for (low_volts, low_amps), (high_volts, high_amps) in zip(rows, rows[1:]):
        if low_volts < volts < high_volts:
            return low_amps + (high_amps - low_amps) * (volts - low_volts) / (high_volts - low_volts)
    raise PadError(f"the table spans {rows[0][0]:.6g} to {rows[-1][0]:.6g} V and misses {volts:.6g} V")


def on_resistance(rows, half, vddio):
    point = ron_point(half, vddio)
    amps = current_at(rows, point)
    if not amps > 0:
        raise PadError(f"the {half.name} half carries {amps:.4g} A at {point:.4g} V, so it does not drive")
    return RON_SHARE * vddio / amps


def drive_ma(rows, half, vddio):
    point = held_point(half, vddio)
    amps = current_at(rows, point)
    if not amps > 0:
        raise PadError(f"the {half.name} half carries {amps:.4g} A with the pad at {point:.4g} V, so it does not drive")
    return amps * 1e3


def check_span(rows, sweep, path):
    if abs(rows[0][0] - sweep.start) > SNAP_V or abs(rows[-1][0] - sweep.stop) > SNAP_V:
        raise PadError(f"{path} spans {rows[0][0]:.6g} to {rows[-1][0]:.6g} V, "
                       f"and the sweep went from {sweep.start:.6g} to {sweep.stop:.6g} V")


# Decks

def pad_ports(netlist, cell):
    """Ports of the cell in the netlist's order, which the instance follows."""
    ports = char.subckt_ports(netlist, cell)
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise PadError(f"{netlist}: .subckt {cell} has ports {' '.join(ports)}, and a pad has {' '.join(PORTS)}")
    return ports


def deck(cell, ports, netlist, setup, sweeps):
    """The sweeps in one run, each writing its half's table into the run folder."""
    vdd, vddio = setup.vdd, setup.vddio

    # Bias code 0, both transmission gates fully on
    levels = {"a": 0.0, "vbn": vddio, "vbp": 0.0, "pad": 0.0, "vdd": vdd, "iovdd": vddio, "vss": 0.0}
    lines = [
        f"* {cell} pad DC at {setup.corner.name}",
        setup.header.rstrip("\n"),
        f'.include "{Path(netlist).resolve()}"',
        *(f"v_{node} {node} 0 {volts:.9g}" for node, volts in levels.items()),
        f"x_dut {' '.join(port.lower() for port in ports)} {cell}",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
    ]
    for sweep in sweeps:
        half = sweep.half
        lines += [
            f"alter v_a dc={vdd if half.high else 0.0:.9g}",
            f"dc v_pad {sweep.start:.9g} {sweep.stop:.9g} {STEP_V:.9g}",
            "let pad_v = v(pad)",
            f"let {half.column} = {half.current}",
            "setscale pad_v",
            f"wrdata {table_name(half)} {half.column}",
            # A sweep that fails then leaves no plot for the next one to write.
            "destroy all",
        ]
    lines += [f'echo "{DONE}"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(cell, netlist, setup, sweeps, work):
    """One ngspice run of the sweeps, with the tables moved into work; {half name: rows}."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    for sweep in sweeps:
        (work / table_name(sweep.half)).unlink(missing_ok=True)

    ports = pad_ports(netlist, cell)
    text, log = char.run_ngspice(work / "ngspice", deck(cell, ports, netlist, setup, sweeps), setup.spiceinit, POINTS)
    error = char.first_error(text)
    if not re.search(rf"^{DONE}$", text, re.M):
        raise PadError(f"ngspice stopped before the end{error}; see {log}")
    if error:
        raise PadError(f"ngspice reported an error{error}; see {log}")

    tables = {}
    for sweep in sweeps:
        made = log.parent / table_name(sweep.half)
        if not made.is_file():
            raise PadError(f"ngspice wrote no {made.name}; see {log}")
        table = made.replace(work / made.name)
        rows = read_iv(table, sweep.half)
        check_span(rows, sweep, table)
        tables[sweep.half.name] = rows
    return tables


# Benches

def ron_figures(cell, netlist, setup, work):
    sweeps = [Sweep(half, 0.0, setup.vddio) for half in HALVES]
    tables = simulate(cell, netlist, setup, sweeps, work)
    return [f"{CELLS[cell]}_{half.name}_ohm = {on_resistance(tables[half.name], half, setup.vddio):.2f}"
            for half in HALVES]


def drive_figures(cell, netlist, setup, work):
    sweeps = [Sweep(half, held_point(half, setup.vddio), held_point(half, setup.vddio)) for half in HALVES]
    tables = simulate(cell, netlist, setup, sweeps, work)
    return [f"{CELLS[cell]}_{half.drive}_ma = {drive_ma(tables[half.name], half, setup.vddio):.3f}"
            for half in HALVES]


BENCHES = {
    "pad_ron": (ron_figures,
                f"DC sweep of each half of the final driver, pad from 0 V to IOVDD in {STEP_V * 1e3:g} mV steps. "
                f"The on-resistance is read with the pad {RON_SHARE:.0%} of IOVDD away from the rail that the half "
                f"drives to. The tables pulldown_iv.txt and pullup_iv.txt go into the work folder."),
    "pad_drive": (drive_figures,
                  "Sink current with A low and the pad held at IOVDD, and source current with A high and the pad "
                  "at 0 V, in mA."),
}


# Settings

def positive(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise PadError(f"{what} {value!r} is not a number") from None
    if not (math.isfinite(number) and number > 0):
        raise PadError(f"{what} {value!r} is no supply")
    return number


def settings(corner_name, limits, environment):
    """Corner, models and supplies. Without --corner they come from sign-off's settings."""
    from_signoff = not corner_name
    name = corner_name or environment.get("SIGNOFF_CORNER")
    if not name:
        raise PadError("no corner: give --corner, or run under sign-off with SIGNOFF_CORNER set")
    corner = char.pick_corners([name], limits)[0]
    models = char.kit_models(corner)
    header = models.header + f"\n.temp {corner.temp:g}"
    vdd, vddio = corner.vdd, corner.params.get("vddio")

    if from_signoff:
        if environment.get("SIGNOFF_HEADER"):
            header = Path(environment["SIGNOFF_HEADER"]).read_text()
        vdd = environment.get("SIGNOFF_VDD", vdd)
        vddio = environment.get("SIGNOFF_VDDIO", vddio)

    if vddio is None:
        raise PadError(f"corner {corner.name} has no vddio among its params")
    return Setup(corner, header, models.spiceinit, positive(vdd, "vdd"), positive(vddio, "vddio"))


def main(bench, argv=None, environment=None):
    figures_of, description = BENCHES[bench]
    environment = os.environ if environment is None else environment
    parser = argparse.ArgumentParser(
        prog=f"python3 benches/{bench}.py",
        description=f"Run the {bench} bench on one pad at one corner. {description} Under sign-off the corner, "
                    "supplies, models and netlist come from SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_VDDIO, "
                    "SIGNOFF_HEADER and SIGNOFF_NETLIST.")
    parser.add_argument("--cell", required=True, choices=sorted(CELLS))
    parser.add_argument("--corner", help="corner of the limits file (default: SIGNOFF_CORNER)")
    parser.add_argument("--netlist", help="netlist of the pad (default: SIGNOFF_NETLIST, else build/extracted/CELL.spice)")
    parser.add_argument("--work", help=f"folder of the run and its tables (default: SIGNOFF_DIR, else build/{bench}/CORNER/CELL)")
    parser.add_argument("--limits", default=str(char.LIMITS), help="limits file with the corners")
    arguments = parser.parse_args(argv)

    started = time.perf_counter()
    try:
        setup = settings(arguments.corner, arguments.limits, environment)
        netlist = Path(arguments.netlist or environment.get("SIGNOFF_NETLIST")
                       or ROOT / "build" / "extracted" / f"{arguments.cell}.spice")
        if not netlist.is_file():
            raise PadError(f"no netlist at {netlist}")
        work = Path(arguments.work or environment.get("SIGNOFF_DIR")
                    or ROOT / "build" / bench / setup.corner.name / arguments.cell)
        figures = figures_of(arguments.cell, netlist, setup, work)
    except (PadError, char.CharacterizeError, OSError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(figures))
    print(f"ngspice runs: 1, {time.perf_counter() - started:.0f} s")
    return 0
