"""Antenna and timing checks of the routed pe_port4."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from peak_damper import characterize as char
from peak_damper import kit, ring
from peak_damper.paths import source_name

ROOT = char.ROOT
DESIGN = "pe_port4"
RESULTS = ROOT / "build" / DESIGN / "results" / "ihp-sg13g2" / DESIGN / "base"
LIB_DIR = ROOT / "build" / "lib"
RUNS = ROOT / "build" / DESIGN / "checks"

# Path groups that every corner must report. The port has no register to
# register path on clk, so its clk paths are all in the input and output
# groups, which the timing script defines.
GROUPS = ("input", "output", "monitor_ring", "monitor_div_1", "monitor_div_2", "monitor_div_3")
CHECKS = ("setup", "hold")

# Slack in ns, printed with four decimals
DIGITS = 4

# The monitor ring is a combinational loop by design. The SDC cuts it at the
# NAND, and check_setup still names it, so only this loop is let through.
RING_PIN = re.compile(r"mon_(enable|delay_\d+)/\w+")

ANTENNA_SUMMARY = re.compile(r"\[INFO (ANT-000[12])\] Found (\S+) (net|pin) violations\.")
ANTENNA_KINDS = {"ANT-0002": "net", "ANT-0001": "pin"}
SECTION = re.compile(r"(min_delay/hold|max_delay/setup) group (\S+)")
ENDPOINT = re.compile(r"(\S+)(?: \([^)]*\))?\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)")
WORST = re.compile(r"worst slack (max|min) (-?\d+\.\d+)")
UNANNOTATED = re.compile(r"Found (\d+) (partially )?unannotated drivers\.")
TIME_UNIT = re.compile(r"time (\S+)")


class BlockCheckError(RuntimeError):
    pass


@dataclass
class Antennas:
    nets: int
    pins: int


@dataclass
class Slack:
    group: str
    endpoint: str
    slack: float
    met: bool


@dataclass
class Timing:
    setup: dict = field(default_factory=dict)
    hold: dict = field(default_factory=dict)
    worst: dict = field(default_factory=dict)

    def worst_of(self, check):
        return min(getattr(self, check).values(), key=lambda entry: entry.slack)


# Tools and files

def tool(name):
    found = shutil.which(name)
    if found is None:
        raise BlockCheckError(f"{name} is not on PATH")
    return found


def needed(*paths):
    missing = [source_name(path) for path in paths if not Path(path).is_file()]
    if missing:
        raise BlockCheckError(f"no such file: {', '.join(missing)}")


def braced(path):
    return "{" + str(Path(path).resolve()) + "}"


def fresh_folder(folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def run_tool(command, folder, log_name):
    """Run a tool in folder with the kit named; its output goes to log_name there."""
    environment = {**os.environ, "PDK": kit.KIT}
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=environment)
    except OSError as error:
        raise BlockCheckError(f"{command[0]} did not start: {error}") from error
    log = Path(folder) / log_name
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BlockCheckError(f"{Path(command[0]).name} failed with code {result.returncode}, see {source_name(log)}")
    return log.read_text()


def corner_libraries(corner, lib_dir=LIB_DIR):
    """The kit's standard-cell Liberty and our row Liberty of one corner."""
    try:
        kit_lib = kit.stdcell_liberty(ring.kit_corner(corner))
    except (kit.KitError, ring.RingError) as error:
        raise BlockCheckError(str(error)) from error
    return [kit_lib, Path(lib_dir) / f"peak_damper_rows_{corner.name}.lib"]


# Antennas

def antenna_script(odb, report):
    return "\n".join([
        "set_thread_count 1",
        f"read_db {braced(odb)}",
        f"check_antennas -report_file {braced(report)}",
        "",
    ])


def parse_antennas(log, report):
    """Net and pin violations from check_antennas' summary lines, checked against its report."""
    found = {}
    for number, line in enumerate(log.splitlines(), 1):
        text = line.strip()
        if text.startswith(("[ERROR", "Error", "[WARNING", "Warning")):
            raise BlockCheckError(f"OpenROAD log line {number}: {text}")
        if "ANT-0001" not in text and "ANT-0002" not in text:
            continue
        match = ANTENNA_SUMMARY.fullmatch(text)
        if not match or not match.group(2).isdigit() or ANTENNA_KINDS[match.group(1)] != match.group(3):
            raise BlockCheckError(f"OpenROAD log line {number}: not an antenna summary: {text!r}")
        kind = match.group(3)
        if kind in found:
            raise BlockCheckError(f"OpenROAD log line {number}: second {kind} summary")
        found[kind] = int(match.group(2))
    missing = [kind for kind in ("net", "pin") if kind not in found]
    if missing:
        raise BlockCheckError(f"the OpenROAD log has no antenna summary of {' or '.join(missing)} violations")

    listed = sum(1 for line in report.splitlines() if line.startswith("Net: "))
    if listed != found["net"]:
        raise BlockCheckError(f"the antenna report lists {listed} nets, and the summary counts {found['net']}")
    return Antennas(found["net"], found["pin"])


def antenna_check(odb, folder):
    needed(odb)
    openroad = tool("openroad")
    folder = fresh_folder(folder)
    report = folder / "antennas.rpt"
    (folder / "antennas.tcl").write_text(antenna_script(odb, report))
    log = run_tool([openroad, "-no_init", "-no_splash", "-exit", "antennas.tcl"], folder, "openroad.log")
    if not report.is_file():
        raise BlockCheckError(f"check_antennas wrote no {source_name(report)}")
    return parse_antennas(log, report.read_text())


# Timing

def timing_script(libraries, netlist, sdc, spef, design=DESIGN):
    lines = [f"read_liberty {braced(path)}" for path in libraries]
    lines += [
        f"read_verilog {braced(netlist)}",
        f"link_design {design}",
        f"read_sdc {braced(sdc)}",
        f"read_spef {braced(spef)}",
        "report_units",
        "report_parasitic_annotation -report_unannotated",
        "",
        "# Output pins without a net, which SPEF cannot annotate",
        'foreach pin [get_pins -hierarchical * -filter "direction == output"] {',
        '  if {[$pin net] eq "NULL"} { puts "open output [get_full_name $pin]" }',
        "}",
        "",
        "check_setup -verbose",
        "",
        "# Port paths in groups of their own",
        "group_path -name input -from [all_inputs -no_clocks]",
        "group_path -name output -to [all_outputs]",
        "",
        f"report_checks -path_delay min_max -group_path_count 1 -format end -digits {DIGITS}",
        f"report_worst_slack -max -digits {DIGITS}",
        f"report_worst_slack -min -digits {DIGITS}",
        "",
    ]
    return "\n".join(lines)


def accept_loop(lines, start, number):
    """Skip the pins of the monitor ring's loop after its warning; fail on any other loop."""
    index = start
    while index < len(lines) and lines[index].startswith("  "):
        text = lines[index].strip()
        if text and not set(text) <= set("-") and text != "| loop cut point" and not RING_PIN.fullmatch(text):
            raise BlockCheckError(f"OpenSTA log line {number}: a combinational loop through {text}")
        index += 1
    if index == start:
        raise BlockCheckError(f"OpenSTA log line {number}: a combinational loop without its pins")
    return index


def parse_timing(log, groups=GROUPS):
    """Worst setup and hold slack per path group from the timing script's log."""
    lines = log.splitlines()
    timing = Timing()
    unannotated, partial, open_outputs = None, None, set()
    units = None
    section = None
    index = 0
    while index < len(lines):
        number, line = index + 1, lines[index]
        text = line.strip()
        index += 1
        where = f"OpenSTA log line {number}"

        if text.startswith("Error"):
            raise BlockCheckError(f"{where}: {text}")
        if text.startswith("Warning"):
            if text == "Warning: There is 1 combinational loop in the design.":
                index = accept_loop(lines, index, number)
                continue
            raise BlockCheckError(f"{where}: {text}")

        match = UNANNOTATED.fullmatch(text)
        if match:
            count = int(match.group(1))
            if match.group(2):
                partial = count
                continue
            unannotated = []
            while index < len(lines) and lines[index].startswith(" ") and lines[index].strip():
                unannotated.append(lines[index].strip())
                index += 1
            if len(unannotated) != count:
                raise BlockCheckError(f"{where}: {count} unannotated drivers, and {len(unannotated)} listed")
            continue
        if text.startswith("open output "):
            open_outputs.add(text.removeprefix("open output "))
            continue

        match = TIME_UNIT.fullmatch(text)
        if match:
            units = match.group(1)
            continue

        match = SECTION.fullmatch(text)
        if match:
            if section:
                raise BlockCheckError(f"{where}: the {section[0]} section of group {section[1]} has no endpoint")
            check = "hold" if match.group(1).startswith("min") else "setup"
            if match.group(2) in getattr(timing, check):
                raise BlockCheckError(f"{where}: second {check} section of group {match.group(2)}")
            section = (check, match.group(2))
            continue
        if section and text.endswith(("(MET)", "(VIOLATED)")):
            match = ENDPOINT.fullmatch(text)
            if not match:
                raise BlockCheckError(f"{where}: not an endpoint line: {text!r}")
            check, group = section
            getattr(timing, check)[group] = Slack(group, match.group(1), float(match.group(4)),
                                                  match.group(5) == "MET")
            section = None
            continue

        if text.startswith("worst slack"):
            match = WORST.fullmatch(text)
            if not match:
                raise BlockCheckError(f"{where}: not a worst slack line: {text!r}")
            check = "setup" if match.group(1) == "max" else "hold"
            if check in timing.worst:
                raise BlockCheckError(f"{where}: second worst {check} slack")
            timing.worst[check] = float(match.group(2))

    # Units and parasitics
    if units != "1ns":
        raise BlockCheckError(f"OpenSTA states time in {units or 'no unit'}, not 1ns")
    if unannotated is None or partial is None:
        raise BlockCheckError("the OpenSTA log has no parasitic annotation report, so the SPEF may not be read")
    if partial:
        raise BlockCheckError(f"{partial} drivers are partly annotated from the SPEF")
    wired = sorted(set(unannotated) - open_outputs)
    if wired:
        named = ", ".join(wired[:4]) + (", ..." if len(wired) > 4 else "")
        raise BlockCheckError(f"{len(wired)} drivers have no parasitics from the SPEF: {named}")

    # Sections
    if section:
        raise BlockCheckError(f"the {section[0]} section of group {section[1]} has no endpoint")
    for check in CHECKS:
        if not getattr(timing, check):
            raise BlockCheckError(f"the OpenSTA log has no {check} paths")
        missing = [group for group in groups if group not in getattr(timing, check)]
        if missing:
            raise BlockCheckError(f"the OpenSTA log has no {check} paths of group {', '.join(missing)}")
        if check not in timing.worst:
            raise BlockCheckError(f"the OpenSTA log has no worst {check} slack")
        worst = timing.worst_of(check).slack
        if worst != timing.worst[check]:
            raise BlockCheckError(f"worst {check} slack {timing.worst[check]} ns differs from the groups' "
                                  f"worst {worst} ns")
    return timing


def timing_check(corner_name, libraries, netlist, sdc, spef, folder):
    needed(*libraries, netlist, sdc, spef)
    sta = tool("sta")
    folder = fresh_folder(folder)
    (folder / "timing.tcl").write_text(timing_script(libraries, netlist, sdc, spef))
    log = run_tool([sta, "-no_init", "-no_splash", "-exit", "timing.tcl"], folder, "sta.log")
    try:
        return parse_timing(log)
    except BlockCheckError as error:
        raise BlockCheckError(f"{corner_name}: {error} (log {source_name(folder / 'sta.log')})") from error


# Verdict

def antenna_failures(antennas):
    if antennas.nets or antennas.pins:
        return [f"{antennas.nets} nets and {antennas.pins} pins violate the antenna rules"]
    return []


def timing_failures(corner_name, timing):
    failures = []
    for check in CHECKS:
        for entry in getattr(timing, check).values():
            if entry.slack < 0 or not entry.met:
                failures.append(f"{corner_name}: {check} slack {entry.slack:.{DIGITS}f} ns in group "
                                f"{entry.group} at {entry.endpoint}")
    return failures


def figure(value):
    return f"{value:.{DIGITS}f}"


def format_report(antennas, timings, odb, netlist, spef, sdc):
    lines = [
        f"odb = {source_name(odb)}",
        f"netlist = {source_name(netlist)}",
        f"spef = {source_name(spef)}",
        f"sdc = {source_name(sdc)}",
        f"antenna_nets = {antennas.nets}",
        f"antenna_pins = {antennas.pins}",
    ]
    for corner_name, timing in timings.items():
        for check in CHECKS:
            worst = timing.worst_of(check)
            lines.append(f"{corner_name}.{check}_ns = {figure(worst.slack)} ({worst.group})")
        for check in CHECKS:
            for group, entry in getattr(timing, check).items():
                lines.append(f"{corner_name}.{check}.{group}_ns = {figure(entry.slack)}")
    return "".join(f"{line}\n" for line in lines)


def check(results=RESULTS, lib_dir=LIB_DIR, runs=RUNS, corners=None, limits=char.LIMITS):
    """Run both checks; return the report text and the list of failures."""
    results = Path(results)
    odb, netlist = results / "6_final.odb", results / "6_final.v"
    spef, sdc = results / "6_final.spef", results / "6_final.sdc"
    try:
        corners = char.pick_corners(corners, limits)
    except char.CharacterizeError as error:
        raise BlockCheckError(str(error)) from error

    antennas = antenna_check(odb, Path(runs) / "antennas")
    timings = {}
    for corner in corners:
        timings[corner.name] = timing_check(corner.name, corner_libraries(corner, lib_dir), netlist, sdc, spef,
                                            Path(runs) / f"timing_{corner.name}")

    failures = antenna_failures(antennas)
    for corner_name, timing in timings.items():
        failures += timing_failures(corner_name, timing)
    report = format_report(antennas, timings, odb, netlist, spef, sdc)
    return report + f"verdict = {'fail' if failures else 'pass'}\n", failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m peak_damper.block_checks",
                                     description="Check the antennas of the routed pe_port4 in OpenROAD and its "
                                                 "setup and hold slack at every corner in OpenSTA.")
    parser.add_argument("--results", default=str(RESULTS), help="the flow's results folder of the block")
    parser.add_argument("--lib-dir", default=str(LIB_DIR), help="folder of our row Liberty files")
    parser.add_argument("--runs", default=str(RUNS), help="folder that holds one folder per check")
    parser.add_argument("--corner", action="append", default=[], help="corner of the limits file (default: all)")
    parser.add_argument("--limits", default=str(char.LIMITS))
    parser.add_argument("--report", help="also write the report to this file")
    arguments = parser.parse_args(argv)

    if arguments.report:
        Path(arguments.report).unlink(missing_ok=True)
    try:
        report, failures = check(arguments.results, arguments.lib_dir, arguments.runs, arguments.corner,
                                 arguments.limits)
    except BlockCheckError as error:
        sys.exit(f"peak_damper.block_checks: {error}")

    print(report, end="")
    if arguments.report:
        Path(arguments.report).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.report).write_text(report)
    if failures:
        sys.exit("peak_damper.block_checks: " + "; ".join(failures))


if __name__ == "__main__":
    main()
