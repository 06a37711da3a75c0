"""Delay monitor check of pe_port4: simulated mon_out period against the Liberty."""

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from peak_damper import kit, liberty, verilog
from peak_damper.paths import source_name

CELL = "pe_sfdly_1"
STAGES = 3
DIVISION = 16

# Icarus rounds every specify delay to the 1 ps precision of the view, which
# moves the ring period by 0.1 % at most. One step of the table grid next to
# the view's entry moves the sum of rise and fall by 6 % or more, so 2 % still
# catches a view taken at another entry.
TOLERANCE = 0.02

# Rising edges of mon_out left out of the mean. The first comes a fraction of
# a period after the enable, and the period after it may still hold the
# ring's start-up.
SKIP = 2
MINIMUM = 6

# Testbench bounds
RISING_EDGES = 8
LIMIT_PERIODS = 4 * RISING_EDGES
RING_EDGES = 10000
SETTLE = 10.0

EDGE = re.compile(r"mon_out (\S+) at (\S+)")
WINDOW = re.compile(r"window (start|end) at (\S+)")
LIMIT = re.compile(r"ring edge limit (\d+) at (\S+)")
RING_COUNT = re.compile(r"ring edges (\d+)")

BENCH = """`timescale 1ns/1ps
module monitor_bench;
	reg clk = 1'b0, rst_n = 1'b0, mon_en = 1'b0;
	reg [3:0] d = 4'b0;
	reg [1:0] sel_d = 2'b0, code_d = 2'b0;
	wire [3:0] q;
	wire [1:0] sel, code;
	wire mon_out;
	integer log, rising = 0, ring_edges = 0;

	pe_port4 dut (.clk(clk), .rst_n(rst_n), .d(d), .sel_d(sel_d), .code_d(code_d), .mon_en(mon_en),
		.q(q), .sel(sel), .code(code), .mon_out(mon_out));

	// Disable the ring first, because vvp finishes only at the end of a time
	// step and a ring without delays never ends its step.
	task close_window;
		begin
			mon_en = 1'b0;
			$fdisplay(log, "ring edges %0d", ring_edges);
			$fdisplay(log, "window end at %0.3f", $realtime);
			$fclose(log);
			$finish(0);
		end
	endtask

	always @(mon_out) begin
		$fdisplay(log, "mon_out %b at %0.3f", mon_out, $realtime);
		if (mon_out === 1'b1) rising = rising + 1;
		if (rising == {rising_edges}) close_window;
	end

	// Bound a ring without delays whose divider never toggles, too. The flow
	// keeps the name mon_delay_1, as keep.tcl holds every mon_* instance.
	always @(dut.mon_delay_1.A) begin
		ring_edges = ring_edges + 1;
		if (ring_edges == {ring_edges}) begin
			$fdisplay(log, "ring edge limit %0d at %0.3f", ring_edges, $realtime);
			close_window;
		end
	end

	// The ring starts from the NAND's output held high, since a ring enabled at X stays X.
	initial begin
		log = $fopen("edges.txt", "w");
		#{settle} rst_n = 1'b1;
		#{settle} mon_en = 1'b{enable};
		$fdisplay(log, "window start at %0.3f", $realtime);
{hold_low}		#{rest:.3f} close_window;
	end
endmodule
"""


class MonitorError(RuntimeError):
    pass


class RingStopped(MonitorError):
    """mon_out did not toggle enough in the window, so there is no period."""


# Hand calculation

def view_entry(view_path):
    """Input slew and load that the view's first line states its delays at."""
    try:
        return verilog.stated_entry(view_path)
    except verilog.VerilogError as error:
        raise MonitorError(str(error)) from error


def entry(table, slew, load, where):
    if slew not in table.slews:
        raise MonitorError(f"{where}: {table.kind} has no slew {slew} ns on its grid {table.slews}")
    if load not in table.loads:
        raise MonitorError(f"{where}: {table.kind} has no load {load} pF on its grid {table.loads}")
    return table.at(table.slews.index(slew), table.loads.index(load))


def hand_period(lib_path, slew, load, cell_name=CELL, stages=STAGES, division=DIVISION):
    """Period of mon_out in ns from the cell's rise and fall delays at one grid point."""
    where = f"{lib_path}: cell {cell_name}"
    try:
        library = liberty.read_liberty(lib_path)
        cell = liberty.cell(library, cell_name)
        outputs = [pin for pin in cell.children("pin") if pin.attributes.get("direction") == "output"]
        if len(outputs) != 1:
            raise MonitorError(f"{where}: has {len(outputs)} outputs, not one")
        arcs = outputs[0].children("timing")
        if len(arcs) != 1:
            raise MonitorError(f"{where}: pin {outputs[0].name} has {len(arcs)} timing arcs, not one")
        rise = liberty.table(library, arcs[0], "cell_rise")
        fall = liberty.table(library, arcs[0], "cell_fall")
    except liberty.LibertyError as error:
        raise MonitorError(str(error)) from error

    # The kit NAND that closes the ring counts as zero, because its Icarus model has no delay.
    ring = stages * (entry(rise, slew, load, where) + entry(fall, slew, load, where))
    if ring <= 0:
        raise MonitorError(f"{where}: ring period {ring} ns at slew {slew} ns and load {load} pF is not positive")
    return division * ring


# Simulation

def tool(name):
    found = shutil.which(name)
    if found is None:
        raise MonitorError(f"{name} is not on PATH")
    return found


def write_bench(folder, limit, enable=True, hold_low_after=None):
    hold_low = ""
    rest = limit
    if hold_low_after is not None:
        hold_low = f"\t\t#{hold_low_after:.3f} mon_en = 1'b0;\n"
        rest = max(limit - hold_low_after, 0.0)
    text = BENCH.format(rising_edges=RISING_EDGES, ring_edges=RING_EDGES, settle=SETTLE, enable=int(enable),
                        hold_low=hold_low, rest=rest)
    bench = Path(folder) / "monitor_bench.v"
    bench.write_text(text)
    return bench


def simulate(netlist, view, folder, limit, enable=True, hold_low_after=None, others=()):
    """Run the testbench in folder for at most limit ns after enabling; return the edges file.

    others are the Verilog views of the netlist's other row cells.
    """
    iverilog, vvp = tool("iverilog"), tool("vvp")
    for path in (netlist, view, *others):
        if not Path(path).is_file():
            raise MonitorError(f"{path}: no such file")
    try:
        models = [kit.library_file("verilog/sg13g2_udp.v"), kit.stdcell_verilog()]
    except kit.KitError as error:
        raise MonitorError(str(error)) from error
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = write_bench(folder, limit, enable, hold_low_after)

    # The netlist follows the view so that it takes the view's timescale.
    sources = [str(Path(path).resolve()) for path in [*models, view, *others, netlist, bench]]
    steps = [
        ("iverilog", [iverilog, "-gspecify", "-s", "monitor_bench", "-o", "monitor_bench.vvp", *sources]),
        ("vvp", [vvp, "-n", "monitor_bench.vvp"]),
    ]
    for name, command in steps:
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        except OSError as error:
            raise MonitorError(f"{name} did not start: {error}") from None
        (folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise MonitorError(f"{name} failed with code {result.returncode}, see {folder / f'{name}.log'}")
    return folder / "edges.txt"


# Reading the edges

def read_period(edges_path, skip=SKIP, minimum=MINIMUM):
    """Mean mon_out period in ns between rising edges in the window, after skipping the first ones."""
    try:
        lines = Path(edges_path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MonitorError(f"{edges_path}: cannot read the simulation output: {error}") from error
    edges, window = [], {}
    for number, line in enumerate(lines, 1):
        where = f"{edges_path}:{number}"
        edge, mark = EDGE.fullmatch(line.strip()), WINDOW.fullmatch(line.strip())
        limit = LIMIT.fullmatch(line.strip())
        if limit:
            raise MonitorError(f"{where}: the bench stopped at its limit of {limit.group(1)} ring edges, "
                               f"at {limit.group(2)} ns")
        if RING_COUNT.fullmatch(line.strip()):
            continue
        if not edge and not mark:
            raise MonitorError(f"{where}: not an edge or window line: {line!r}")
        try:
            time = float((edge or mark).group(2))
        except ValueError:
            raise MonitorError(f"{where}: time is not a number: {line!r}") from None
        if mark:
            if mark.group(1) in window:
                raise MonitorError(f"{where}: second window {mark.group(1)}")
            window[mark.group(1)] = time
        elif edge.group(1) not in ("0", "1"):
            raise MonitorError(f"{where}: mon_out is {edge.group(1)}")
        else:
            edges.append((edge.group(1), time))
    if set(window) != {"start", "end"} or window["end"] < window["start"]:
        raise MonitorError(f"{edges_path}: no complete window start and end")

    start, end = window["start"], window["end"]
    inside = [time for _, time in edges if start <= time <= end]
    rising = [time for value, time in edges if value == "1" and start <= time <= end]
    minimum = max(minimum, skip + 2)
    if len(rising) < minimum:
        raise RingStopped(f"mon_out rose {len(rising)} times in the {end - start:.3f} ns window, "
                          f"fewer than {minimum}, so the ring is stopped or far slower than predicted")
    kept = rising[skip:]
    period = (kept[-1] - kept[0]) / (len(kept) - 1)
    if end - inside[-1] > period:
        raise RingStopped(f"mon_out last toggled at {inside[-1]:.3f} ns and the window ends at {end:.3f} ns, "
                          f"more than one period of {period:.3f} ns later, so the ring stopped")
    return period


# Verdict

def compare(measured, predicted, tolerance=TOLERANCE):
    ratio = measured / predicted
    return ratio, abs(ratio - 1) <= tolerance


def check(netlist, lib_path, view, runs="build/monitor", cell_name=CELL, stages=STAGES, division=DIVISION,
          enable=True, hold_low_after=None, others=()):
    """Simulate the monitor of netlist in its own run folder and judge it against the hand period."""
    slew, load = view_entry(view)
    predicted = hand_period(lib_path, slew, load, cell_name, stages, division)
    report = {
        "netlist": source_name(netlist),
        "liberty": source_name(lib_path),
        "verilog_view": source_name(view),
        "slew_ns": slew,
        "load_pf": load,
        "stages": stages,
        "division": division,
        "hand_period_ns": round(predicted, 6),
    }
    Path(runs).mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{Path(netlist).stem}_", dir=runs))
    report["run"] = source_name(folder)

    try:
        edges = simulate(netlist, view, folder, LIMIT_PERIODS * predicted, enable, hold_low_after, others)
        measured = read_period(edges)
    except RingStopped as error:
        error.report = {**report, "measured_period_ns": "stopped", "verdict": "stopped"}
        raise
    ratio, within = compare(measured, predicted)
    report.update({
        "measured_period_ns": round(measured, 6),
        "ratio": round(ratio, 6),
        "tolerance": TOLERANCE,
        "verdict": "pass" if within else "miss",
    })
    return report


def format_report(report):
    return "".join(f"{name} = {value}\n" for name, value in report.items())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m peak_damper.monitor",
                                     description="Simulate the delay monitor of pe_port4 and compare its "
                                                 "period with the hand calculation from the Liberty.")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--lib", required=True)
    parser.add_argument("--verilog-view", required=True)
    parser.add_argument("--other-view", action="append", default=[], help="Verilog view of another row cell of the netlist")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--stages", type=int, default=STAGES)
    parser.add_argument("--division", type=int, default=DIVISION)
    parser.add_argument("--runs", default="build/monitor", help="folder that holds one folder per run")
    parser.add_argument("--report", help="also write the report to this file")
    arguments = parser.parse_args(argv)

    try:
        report = check(arguments.netlist, arguments.lib, arguments.verilog_view, arguments.runs,
                       arguments.cell, arguments.stages, arguments.division, others=arguments.other_view)
        failure = None if report["verdict"] == "pass" else f"period ratio {report['ratio']} is outside 1 +- {TOLERANCE}"
    except RingStopped as error:
        report, failure = error.report, str(error)
    except MonitorError as error:
        sys.exit(f"peak_damper.monitor: {error}")

    text = format_report(report)
    print(text, end="")
    if arguments.report:
        Path(arguments.report).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.report).write_text(text)
    if failure:
        sys.exit(f"peak_damper.monitor: {failure}")


if __name__ == "__main__":
    main()
