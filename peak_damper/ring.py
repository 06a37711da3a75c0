"""Delay monitor ring of pe_port4 in ngspice from extracted cells, against the Liberty."""

import argparse
import bisect
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from peak_damper import characterize as char
from peak_damper import kit, liberty
from peak_damper.paths import source_name

ROOT = char.ROOT
WORK = ROOT / "build" / "ring"
NETLISTS = ROOT / "build" / "extracted"
LIB_DIR = ROOT / "build" / "lib"

UNIT = "pe_sfdly_1"
NAND = "sg13g2_nand2_1"
FLOP = "sg13g2_dfrbp_1"
STAGES = 3
FLOPS = 4
DIVISION = 2 ** FLOPS
EDGES = ("rise", "fall")

# ngspice and the Liberty agree within 1 % at both corners. The sum of rise
# and fall of one pe_sfdly_1 is 30 % of the period, so 10 % still catches a
# stage too many or too few and any factor of two. Rise and fall swapped
# move the sum by less than 0.1 %, which no tolerance can see, so the edge
# pairing of hand_period is tested on its own.
TOLERANCE = 0.10
DIVIDER_TOLERANCE = 0.01

# Pulses and the toggle loop must have twice the flip-flop's own limits.
# The limits are where the kit's characterisation found it just working, and
# the period is only held to 10 % of the Liberty.
MIN_MARGIN = 2.0

# Bench. The window is a count of ring periods predicted by the Liberty, and
# mon_out rises on the first ring edge after the reset, then every sixteenth.
# 84 periods hold five mon_out periods, or four with the ring 10 % slower.
RESET_NS = 1.0
ENABLE_NS = 2.0
RAMP_NS = 0.05
WINDOW_PERIODS = 5 * DIVISION + 4
WAVES = "waves.txt"
HEADER = ["time", "v(ring_0)", "v(mon_out)"]

# The characteriser's options (gear, trtol=0.15) take four times as long
# here. The default trapezoidal rule with a step of 1/200 of the period gives
# the ring period within 0.1 % of a run at 5 ps and reltol=1e-4.
OPTIONS = "klu reltol=1e-3"
STEPS_PER_PERIOD = 200

# The run fails where it takes ten times the step ceiling's points.
TIME_POINTS_PER_PERIOD = 10 * STEPS_PER_PERIOD

# Ring periods left out of the mean after the enable
SKIP_RING = 2
MIN_RING = 8

# Slew passes around the loop, from the smallest grid slew
PASSES = 3


class RingError(RuntimeError):
    pass


class RingStopped(RingError):
    """ring_0 did not toggle through the window, so there is no period."""


ERRORS = (RingError, char.CharacterizeError, liberty.LibertyError, kit.KitError)


@dataclass
class Measured:
    ring_period: float  # ns, as every time below
    shortest_high: float
    shortest_low: float
    out_periods: list


@dataclass
class Stage:
    name: str
    tables: dict
    load: float  # pF
    inverting: bool


@dataclass
class Hand:
    period: float
    clock_slews: dict  # edge: ns at ring_0


@dataclass
class FlopLimits:
    clock_slew: float
    min_high: float
    min_low: float
    clock_to_q_n: float
    setup: float

    @property
    def toggle(self):
        return self.clock_to_q_n + self.setup


# Netlist

def instances(stages=STAGES):
    """(name, cell, {pin: net}) of the monitor, wired as in pe_port4.v."""
    found = [("mon_enable", NAND, {"A": "mon_en", "B": f"ring_{stages}", "Y": "ring_0"})]
    for at in range(1, stages + 1):
        found.append((f"mon_delay_{at}", UNIT, {"A": f"ring_{at - 1}", "Y": f"ring_{at}"}))
    clock = "ring_0"
    for at in range(1, FLOPS + 1):
        # pe_port4 assigns mon_out = div_4.
        q = "mon_out" if at == FLOPS else f"div_{at}"
        found.append((f"mon_div_{at}", FLOP, {"CLK": clock, "RESET_B": "rst_n", "D": f"div_{at}_n", "Q": q,
                                             "Q_N": f"div_{at}_n"}))
        clock = q
    return found


def netlist_paths(folder=NETLISTS):
    paths = {cell: Path(folder) / f"{cell}.spice" for cell in (UNIT, NAND, FLOP)}
    for cell, path in paths.items():
        if not path.is_file():
            raise RingError(f"netlist of {cell} not found: {path} (run make ring, which also extracts the kit cells)")
    return paths


def step_source(vdd, at_ns):
    times = (0.0, at_ns * 1e-9, (at_ns + RAMP_NS) * 1e-9)
    return "pwl(" + " ".join(f"{at:.9g} {volts:.9g}" for at, volts in zip(times, (0.0, 0.0, vdd))) + ")"


def deck(corner, models, netlists, stop_ns, step_ns, stages=STAGES, enable=True):
    vdd = corner.vdd
    lines = [
        f"* pe_port4 delay monitor, {stages} stages, at {corner.name}",
        models.header,
        f".temp {corner.temp:g}",
        f".option {OPTIONS}",
        *(f'.include "{Path(path).resolve()}"' for path in netlists.values()),
        f"v_supply vdd 0 {vdd:.9g}",
        "v_ground vss 0 0",
        f"v_rst_n rst_n 0 {step_source(vdd, RESET_NS)}",
        f"v_mon_en mon_en 0 {step_source(vdd, ENABLE_NS) if enable else 0}",
    ]
    for name, cell, nets in instances(stages):
        nets = {**nets, "VDD": "vdd", "VSS": "vss"}
        ports = char.subckt_ports(netlists[cell], cell)
        unwired = [port for port in ports if port.upper() not in nets]
        if unwired:
            raise RingError(f"{netlists[cell]}: port {', '.join(unwired)} of {cell} is not wired in the monitor")
        lines.append(f"x{name} {' '.join(nets[port.upper()] for port in ports)} {cell}")
    lines += [
        ".control",
        f"tran {step_ns:.6g}n {stop_ns:.6g}n",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {WAVES} v(ring_0) v(mon_out)",
        'echo "ring done"',
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Waves

def read_waves(path):
    """Time in ns, ring_0 and mon_out in V, from the wrdata file."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RingError(f"{path}: cannot read the ngspice waves: {error}") from None
    if not lines or lines[0].split() != HEADER:
        raise RingError(f"{path}: first line is not {' '.join(HEADER)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            row = []
        if len(row) != 3 or not all(map(math.isfinite, row)):
            raise RingError(f"{path}:{number}: not a time and two voltages: {line!r}")
        if rows and row[0] < rows[-1][0]:
            raise RingError(f"{path}:{number}: time goes back")
        rows.append(row)
    if len(rows) < 2:
        raise RingError(f"{path}: holds {len(rows)} time points")
    times, ring, out = (list(column) for column in zip(*rows))
    return [at * 1e9 for at in times], ring, out


def crossings(times, values, level):
    """(time, rising) of every crossing of level, interpolated between points."""
    found = []
    for at in range(1, len(times)):
        before, after = values[at - 1] - level, values[at] - level
        if (before < 0) != (after < 0):
            share = before / (before - after)
            found.append((times[at - 1] + share * (times[at] - times[at - 1]), after >= 0))
    return found


def measure(times, ring, out, vdd, start=ENABLE_NS):
    level = vdd / 2
    edges = [(at, rising) for at, rising in crossings(times, ring, level) if at >= start]
    rising = [at for at, up in edges if up]
    if len(rising) < SKIP_RING + MIN_RING + 1:
        raise RingStopped(f"ring_0 rose {len(rising)} times after the enable, fewer than {SKIP_RING + MIN_RING + 1}, "
                          "so the ring is stopped")
    kept = rising[SKIP_RING:]
    period = (kept[-1] - kept[0]) / (len(kept) - 1)
    if times[-1] - edges[-1][0] > period:
        raise RingStopped(f"ring_0 last toggled at {edges[-1][0]:.3f} ns and the run ends at {times[-1]:.3f} ns, "
                          f"more than a period of {period:.3f} ns later, so the ring stopped")

    # Pulses count from the enable on, start-up included.
    pulses = {True: [], False: []}
    for (begin, up), (end, _) in zip(edges, edges[1:]):
        pulses[up].append(end - begin)

    # The ring is steady from its first period, so mon_out is read from its first rise.
    out_rising = [at for at, up in crossings(times, out, level) if up and at >= start]
    out_periods = [end - begin for begin, end in zip(out_rising, out_rising[1:])]
    return Measured(period, min(pulses[True]), min(pulses[False]), out_periods)


# Verdicts

def compare(measured, predicted, tolerance=TOLERANCE):
    ratio = measured / predicted
    return ratio, abs(ratio - 1) <= tolerance


def divider_follows(out_periods, ring_period, tolerance=DIVIDER_TOLERANCE):
    """Mean and worst ratio of mon_out periods to the ring's, and whether every one is within tolerance of 16."""
    if not out_periods:
        return None, None, False
    ratios = [period / ring_period for period in out_periods]
    worst = max(ratios, key=lambda ratio: abs(ratio / DIVISION - 1))
    return sum(ratios) / len(ratios), worst, abs(worst / DIVISION - 1) <= tolerance


def flop_margins(found, limits):
    """Each pulse and the toggle loop over the flip-flop's limit, and the least of them."""
    margins = {
        "margin_high": found.shortest_high / limits.min_high,
        "margin_low": found.shortest_low / limits.min_low,
        # Q_N has a whole ring period to reach D before the next rising edge.
        "margin_toggle": found.ring_period / limits.toggle,
    }
    return margins, min(margins.values())


# Liberty

def interpolate(index_1, index_2, rows, first, second):
    """Bilinear in the table, extended linearly past its edges."""
    def place(index, value):
        if len(index) == 1:
            return 0, 0.0
        at = min(max(bisect.bisect_right(index, value) - 1, 0), len(index) - 2)
        return at, (value - index[at]) / (index[at + 1] - index[at])

    row, down = place(index_1, first)
    column, across = place(index_2, second)

    def entry(i, j):
        return rows[min(i, len(index_1) - 1)][min(j, len(index_2) - 1)]

    return ((1 - down) * (1 - across) * entry(row, column) + down * (1 - across) * entry(row + 1, column)
            + (1 - down) * across * entry(row, column + 1) + down * across * entry(row + 1, column + 1))


def delay(table, slew, load):
    return interpolate(table.slews, table.loads, table.values, slew, load)


def constraint(library, timing, kind, constrained, related=None):
    """Entry of a constraint table at the constrained and related pins' slews."""
    variables, indexes, rows = liberty.lookup(library, timing, kind, templates=("lu_table_template",))
    wanted = {"constrained_pin_transition": constrained, "related_pin_transition": related}
    if any(wanted.get(variable) is None for variable in variables):
        raise RingError(f"{library.path}:{timing.line}: {kind} is over {', '.join(variables)}")
    points = [wanted[variable] for variable in variables]
    if len(variables) == 1:
        rows, indexes, points = [[value] for value in rows[0]], [indexes[0], [0.0]], [points[0], 0.0]
    return interpolate(*indexes, rows, *points)


def timing_of(cell_group, pin_name, related, timing_type=None):
    pin = liberty.pin(cell_group, pin_name)
    found = [timing for timing in pin.children("timing") if timing.attributes.get("related_pin") == related
             and (timing_type is None or timing.attributes.get("timing_type") == timing_type)]
    if len(found) != 1:
        kind = f" {timing_type}" if timing_type else ""
        raise RingError(f"cell {cell_group.name}: pin {pin_name} has {len(found)}{kind} timing groups "
                        f"from {related}, not one")
    return found[0]


def delay_tables(library, timing):
    return {kind: liberty.table(library, timing, kind) for edge in EDGES for kind in (f"cell_{edge}", f"{edge}_transition")}


def arc(library, cell_name, output, related):
    timing = timing_of(liberty.cell(library, cell_name), output, related)
    sense = timing.attributes.get("timing_sense")
    if sense not in ("positive_unate", "negative_unate"):
        raise RingError(f"{library.path}: {cell_name} {related} to {output} is {sense}, not unate")
    return delay_tables(library, timing), sense == "negative_unate"


def capacitance(library, cell_name, pin_name):
    text = liberty.pin(liberty.cell(library, cell_name), pin_name).attributes.get("capacitance")
    try:
        return float(text)
    except (TypeError, ValueError):
        raise RingError(f"{library.path}: {cell_name} pin {pin_name} has capacitance {text!r}") from None


def loop_stages(ours, kits, stages=STAGES):
    """The ring as Liberty arcs, each with the load that it drives."""
    unit, unit_inverting = arc(ours, UNIT, "Y", "A")
    nand, nand_inverting = arc(kits, NAND, "Y", "B")
    unit_input = capacitance(ours, UNIT, "A")
    loop = [Stage("mon_enable", nand, unit_input + capacitance(kits, FLOP, "CLK"), nand_inverting)]
    for at in range(1, stages + 1):
        load = unit_input if at < stages else capacitance(kits, NAND, "B")
        loop.append(Stage(f"mon_delay_{at}", unit, load, unit_inverting))
    if sum(stage.inverting for stage in loop) % 2 == 0:
        raise RingError("the loop has an even number of inverting stages, so it does not oscillate")
    return loop


def hand_period(loop):
    """Sum of rise and fall around the loop, each stage at the slews its driver gives."""
    slews = {edge: char.SLEWS_NS[0] for edge in EDGES}
    for _ in range(PASSES):
        total, clock_slews = 0.0, None
        for stage in loop:
            given = {}
            for edge in EDGES:
                # An inverting stage's output rise follows its input's fall.
                cause = EDGES[1 - EDGES.index(edge)] if stage.inverting else edge
                total += delay(stage.tables[f"cell_{edge}"], slews[cause], stage.load)
                given[edge] = delay(stage.tables[f"{edge}_transition"], slews[cause], stage.load)
            slews = given
            clock_slews = clock_slews or given
    return Hand(total, clock_slews)


def flop_limits(kits, clock_slew):
    """The divider flip-flop's limits at the clock slew, with Q_N loaded by its own D."""
    flop = liberty.cell(kits, FLOP)
    tables = delay_tables(kits, timing_of(flop, "Q_N", "CLK", "rising_edge"))
    data_load = capacitance(kits, FLOP, "D")
    clock_to_q_n = max(delay(tables[f"cell_{edge}"], clock_slew, data_load) for edge in EDGES)
    data_slew = max(delay(tables[f"{edge}_transition"], clock_slew, data_load) for edge in EDGES)
    setup = timing_of(flop, "D", "CLK", "setup_rising")
    setup_time = max(constraint(kits, setup, f"{edge}_constraint", data_slew, clock_slew) for edge in EDGES)

    # In a min_pulse_width group the rise constraint is the high pulse.
    width = timing_of(flop, "CLK", "CLK", "min_pulse_width")
    return FlopLimits(clock_slew, constraint(kits, width, "rise_constraint", clock_slew),
                      constraint(kits, width, "fall_constraint", clock_slew), clock_to_q_n, setup_time)


def kit_corner(corner):
    """Kit Liberty corner of one of ours, typ_1p20V_25C for typ_1p20V_3p30V_25C."""
    names = {"tt": "typ", "ss": "slow", "ff": "fast"}
    if corner.process not in names:
        raise RingError(f"the kit has no Liberty for process {corner.process} of {corner.name}")
    return f"{names[corner.process]}_{corner.vdd:.2f}V_{corner.temp:g}C".replace(".", "p")


def liberty_figures(corner, lib_dir=LIB_DIR, stages=STAGES):
    ours = liberty.read_liberty(Path(lib_dir) / f"peak_damper_rows_{corner.name}.lib")
    kits = liberty.read_liberty(kit.stdcell_liberty(kit_corner(corner)))
    hand = hand_period(loop_stages(ours, kits, stages))
    return ours.path, kits.path, hand, flop_limits(kits, max(hand.clock_slews.values()))


# Whole check

def figure(value):
    return f"{value:.5g}"


def ratio_figure(value):
    return f"{value:.4f}"


def check(corner, work=WORK, lib_dir=LIB_DIR, netlists=NETLISTS, stages=STAGES, periods=WINDOW_PERIODS, enable=True):
    """Simulate the monitor at one corner in work/<corner> and judge it; the report as {name: value}."""
    ours, kits, hand, limits = liberty_figures(corner, lib_dir, stages)
    paths = netlist_paths(netlists)
    models = char.kit_models(corner)
    folder = Path(work) / corner.name
    report = {"liberty": source_name(ours), "kit_liberty": kits.name, "run": source_name(folder)}

    started = time.perf_counter()
    text = deck(corner, models, paths, ENABLE_NS + periods * hand.period, hand.period / STEPS_PER_PERIOD, stages, enable)
    limit = math.ceil(TIME_POINTS_PER_PERIOD * (ENABLE_NS / hand.period + periods))
    log_text, log = char.run_ngspice(folder, text, models.spiceinit, limit)
    report["ngspice_seconds"] = round(time.perf_counter() - started, 1)
    if "ring done" not in log_text:
        raise RingError(f"ngspice stopped before writing the waves{char.first_error(log_text)}; see {log}")
    try:
        found = measure(*read_waves(folder / WAVES), corner.vdd)
    except RingStopped as error:
        error.report = {**report, "ring_period_ngspice_ns": "stopped", "ring_period_liberty_ns": figure(hand.period),
                        "verdict": "stopped"}
        raise

    ratio, within = compare(found.ring_period, hand.period)
    out_ratio, worst, follows = divider_follows(found.out_periods, found.ring_period)
    margins, margin = flop_margins(found, limits)
    misses = [message for message, failed in (
        (f"ring period ratio {ratio:.4f} is outside 1 +- {TOLERANCE}", not within),
        ("the divider does not follow the ring", not follows),
        (f"margin {margin:.3g} is below {MIN_MARGIN}", margin < MIN_MARGIN)) if failed]
    report.update({
        "ring_period_ngspice_ns": figure(found.ring_period),
        "ring_period_liberty_ns": figure(hand.period),
        "ring_ratio": ratio_figure(ratio),
        "mon_out_period_ns": figure(sum(found.out_periods) / len(found.out_periods)) if found.out_periods else "none",
        "mon_out_periods": len(found.out_periods),
        "mon_out_over_ring": ratio_figure(out_ratio) if found.out_periods else "none",
        "mon_out_over_ring_worst": ratio_figure(worst) if found.out_periods else "none",
        "divider_follows": "yes" if follows else "no",
        "shortest_high_ns": figure(found.shortest_high),
        "shortest_low_ns": figure(found.shortest_low),
        "clock_slew_ns": figure(limits.clock_slew),
        "flop_min_high_ns": figure(limits.min_high),
        "flop_min_low_ns": figure(limits.min_low),
        "flop_clock_to_q_n_ns": figure(limits.clock_to_q_n),
        "flop_setup_ns": figure(limits.setup),
        **{name: ratio_figure(value) for name, value in margins.items()},
        "margin": ratio_figure(margin),
        "verdict": "miss" if misses else "pass",
        "misses": "; ".join(misses) or "none",
    })
    return report


def format_report(reports, stages=STAGES):
    lines = [f"stages = {stages}", f"division = {DIVISION}", f"tolerance = {TOLERANCE}",
             f"divider_tolerance = {DIVIDER_TOLERANCE}", f"min_margin = {MIN_MARGIN}"]
    for corner, report in reports.items():
        lines += [f"{corner}.{name} = {value}" for name, value in report.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m peak_damper.ring",
                                     description="Simulate the delay monitor ring of pe_port4 from extracted cells "
                                                 "at each corner and compare it with the Liberty.")
    parser.add_argument("--out", help="also write the report to this file")
    parser.add_argument("--corner", action="extend", nargs="+", default=[], help="corners of the limits file (default: all)")
    parser.add_argument("--stages", type=int, default=STAGES, help="pe_sfdly_1 cells in the ring")
    parser.add_argument("--periods", type=int, default=WINDOW_PERIODS, help="length of the run in ring periods")
    parser.add_argument("--work", default=str(WORK), help="folder of the ngspice runs, one per corner")
    parser.add_argument("--lib-dir", default=str(LIB_DIR), help="folder of our Liberty files")
    parser.add_argument("--netlists", default=str(NETLISTS), help="folder of the extracted netlists")
    arguments = parser.parse_args(argv)
    if arguments.stages < 1:
        parser.error("--stages must be at least 1")

    started = time.perf_counter()
    reports, failures = {}, []
    try:
        corners = char.pick_corners(arguments.corner)
        with ThreadPoolExecutor(max_workers=len(corners)) as pool:
            futures = {corner.name: pool.submit(check, corner, arguments.work, arguments.lib_dir, arguments.netlists,
                                                arguments.stages, arguments.periods) for corner in corners}
            for name, future in futures.items():
                try:
                    reports[name] = future.result()
                except RingStopped as error:
                    reports[name] = error.report
                    failures.append(f"{name}: {error}")
                except ERRORS as error:
                    failures.append(f"{name}: {error}")
    except ERRORS as error:
        failures.append(str(error))

    failures += [f"{name}: {report['misses']}" for name, report in reports.items() if report["verdict"] == "miss"]
    text = format_report(reports, arguments.stages) + f"seconds = {time.perf_counter() - started:.0f}\n"
    print(text, end="")
    if arguments.out:
        Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.out).write_text(text)
    if failures:
        sys.exit("peak_damper.ring: " + "\n".join(failures))


if __name__ == "__main__":
    main()
