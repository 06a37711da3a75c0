import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from peak_damper import monitor, verilog

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
BUFFER = CASES / "verilog_buffer.lib"
RTL = ROOT / "flow" / "pe_port4" / "pe_port4.v"
ROUTED = ROOT / "build" / "pe_port4" / "results" / "ihp-sg13g2" / "pe_port4" / "base" / "6_final.v"
LIB = ROOT / "build" / "lib" / "peak_damper_rows_typ_1p20V_3p30V_25C.lib"
VIEW = ROOT / "build" / "verilog" / "pe_sfdly_1.v"
# The block's other row cells
OTHERS = [ROOT / "build" / "verilog" / "pe_psf_4.v"]
OTHER_ARGUMENTS = [word for path in OTHERS for word in ("--other-view", str(path))]

# Entry [1][1] of the fixture, 0.411 ns rise and 0.712 ns fall, through three
# stages and a division by sixteen
BUFFER_PERIOD = 16 * 3 * (0.411 + 0.712)


def built():
    missing = [str(path.relative_to(ROOT)) for path in (LIB, VIEW, *OTHERS) if not path.is_file()]
    assert not missing, f"run make first: {', '.join(missing)} not built"


def command_line(arguments, cwd, path="/usr/bin:/bin"):
    environment = {"PYTHONPATH": str(ROOT), "PATH": path, "PDK_ROOT": os.environ.get("PDK_ROOT", "")}
    return subprocess.run([sys.executable, "-m", "peak_damper.monitor", *arguments], cwd=cwd,
                          capture_output=True, text=True, env=environment)


def report_values(text):
    return dict(line.split(" = ", 1) for line in text.splitlines())


# Hand calculation

def test_hand_period_of_the_fixture():
    period = monitor.hand_period(BUFFER, 0.08, 0.006, cell_name="pd_buf_1")
    assert period == pytest.approx(BUFFER_PERIOD, rel=1e-12)


@pytest.mark.parametrize("slew, load, message", [
    (0.081, 0.006, "no slew 0.081"),
    (0.08, 0.007, "no load 0.007"),
])
def test_point_off_the_grid_fails(slew, load, message):
    with pytest.raises(monitor.MonitorError, match=message):
        monitor.hand_period(BUFFER, slew, load, cell_name="pd_buf_1")


def test_liberty_without_the_cell_fails():
    with pytest.raises(monitor.MonitorError, match="no cell pe_sfdly_1"):
        monitor.hand_period(BUFFER, 0.08, 0.006)


def test_cell_without_an_arc_fails():
    with pytest.raises(monitor.MonitorError, match="0 timing arcs"):
        monitor.hand_period(CASES / "monitor_no_arc.lib", 0.08, 0.006)


def test_garbled_liberty_fails():
    with pytest.raises(monitor.MonitorError, match="values are"):
        monitor.hand_period(CASES / "verilog_garbled_table.lib", 0.08, 0.006, cell_name="pd_buf_1")


def test_view_entry_follows_the_generator(tmp_path):
    out = tmp_path / "pd_buf_1.v"
    verilog.write_verilog(BUFFER, "pd_buf_1", out)
    assert monitor.view_entry(out) == (0.4, 0.006)


def test_built_view_entry_is_on_the_liberty_grid():
    built()
    slew, load = monitor.view_entry(VIEW)
    assert monitor.hand_period(LIB, slew, load) > 0


@pytest.mark.parametrize("name", ["monitor_header_garbled.v", "monitor_header_not_a_number.v"])
def test_garbled_view_header_fails(name):
    with pytest.raises(monitor.MonitorError, match="first line"):
        monitor.view_entry(CASES / name)


# Reading the simulation output

def test_reader_skips_the_start_up():
    # Rising edges at 21, 61, 109, 157, 205 and 253 ns. The first period is
    # short, so only a reader that skips it gets exactly 48 ns.
    assert monitor.read_period(CASES / "monitor_edges.txt") == pytest.approx(48.0)


@pytest.mark.parametrize("name, message", [
    ("monitor_edges_garbled.txt", "time is not a number"),
    ("monitor_edges_truncated.txt", "no complete window"),
    ("monitor_edges_unknown.txt", "mon_out is x"),
    ("monitor_edges_absent.txt", "cannot read"),
])
def test_bad_simulation_output_fails(name, message):
    with pytest.raises(monitor.MonitorError, match=message) as caught:
        monitor.read_period(CASES / name)
    assert not isinstance(caught.value, monitor.RingStopped)


def test_ring_edge_limit_fails_with_its_count():
    with pytest.raises(monitor.MonitorError) as caught:
        monitor.read_period(CASES / "monitor_edges_ring_limit.txt")
    assert str(caught.value) == (f"{CASES / 'monitor_edges_ring_limit.txt'}:5: the bench stopped at its limit of "
                                 "10000 ring edges, at 52.125 ns")
    assert not isinstance(caught.value, monitor.RingStopped)


def ring_edges(edges_path):
    return int(re.search(r"^ring edges (\d+)$", Path(edges_path).read_text(), re.M)[1])


def test_run_just_past_its_ring_edges_fails(tmp_path, monkeypatch):
    # A first run gives the ring edges that eight mon_out periods take, about
    # 256, and a run whose limit is one edge short must fail.
    built()
    report = monitor.check(RTL, LIB, VIEW, runs=tmp_path / "free", others=OTHERS)
    assert report["verdict"] == "pass"
    taken = ring_edges(ROOT / report["run"] / "edges.txt")
    assert 200 < taken < monitor.RING_EDGES
    monkeypatch.setattr(monitor, "RING_EDGES", taken - 1)
    with pytest.raises(monitor.MonitorError, match=f"the bench stopped at its limit of {taken - 1} ring edges"):
        monitor.check(RTL, LIB, VIEW, runs=tmp_path / "short", others=OTHERS)


def test_too_few_rising_edges_read_as_stopped():
    with pytest.raises(monitor.RingStopped):
        monitor.read_period(CASES / "monitor_edges.txt", minimum=7)


# Comparison

@pytest.mark.parametrize("factor, within", [
    (1.0199, True),
    (1.0201, False),
    (0.9801, True),
    (0.9799, False),
])
def test_tolerance_edges(factor, within):
    assert monitor.TOLERANCE == 0.02
    predicted = 47.624736
    ratio, met = monitor.compare(predicted * factor, predicted)
    assert ratio == pytest.approx(factor)
    assert met is within


# Simulation of the RTL

def test_rtl_period_matches_the_hand_calculation(tmp_path):
    built()
    report = monitor.check(RTL, LIB, VIEW, runs=tmp_path, others=OTHERS)
    assert report["verdict"] == "pass", report
    assert report["measured_period_ns"] == pytest.approx(report["hand_period_ns"], rel=monitor.TOLERANCE)
    assert [path.name for path in tmp_path.iterdir()] == [Path(report["run"]).name]


def test_division_claimed_as_eight_misses(tmp_path):
    built()
    report = monitor.check(RTL, LIB, VIEW, runs=tmp_path, division=8, others=OTHERS)
    assert report["verdict"] == "miss"
    assert report["ratio"] == pytest.approx(2.0, rel=monitor.TOLERANCE)


@pytest.mark.parametrize("enable, hold_low_periods", [
    (False, None),
    (True, 2.5),
    (True, 6.5),
])
def test_stopped_ring_reads_as_stopped(tmp_path, enable, hold_low_periods):
    # Held low after 6.5 periods, seven rising edges still fall in the window,
    # so only the check of the quiet end of the window catches it.
    built()
    slew, load = monitor.view_entry(VIEW)
    period = monitor.hand_period(LIB, slew, load)
    hold_low_after = None if hold_low_periods is None else hold_low_periods * period
    with pytest.raises(monitor.RingStopped) as caught:
        monitor.check(RTL, LIB, VIEW, runs=tmp_path, enable=enable, hold_low_after=hold_low_after, others=OTHERS)
    assert caught.value.report["verdict"] == "stopped"
    assert caught.value.report["measured_period_ns"] == "stopped"


def test_view_without_delays_ends_as_a_miss(tmp_path):
    built()
    view = CASES / "monitor_view_without_delays.v"
    report = monitor.check(RTL, BUFFER, view, runs=tmp_path, cell_name="pd_buf_1", others=OTHERS)
    assert report["hand_period_ns"] == pytest.approx(BUFFER_PERIOD)
    assert report["verdict"] == "miss"


def test_missing_other_view_fails(tmp_path):
    built()
    with pytest.raises(monitor.MonitorError, match="nokit_cell.v: no such file"):
        monitor.check(RTL, LIB, VIEW, runs=tmp_path, others=[tmp_path / "nokit_cell.v"])


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    built()
    monkeypatch.setenv("PATH", "")
    with pytest.raises(monitor.MonitorError, match="iverilog is not on PATH"):
        monitor.check(RTL, LIB, VIEW, runs=tmp_path, others=OTHERS)


# Command line

def test_command_line_reports_and_makes_one_run_folder_per_run(tmp_path):
    built()
    arguments = ["--netlist", str(RTL), "--lib", str(LIB), "--verilog-view", str(VIEW), *OTHER_ARGUMENTS, "--report", "monitor.txt"]
    first = command_line(arguments, tmp_path, os.environ["PATH"])
    assert first.returncode == 0, first.stderr
    values = report_values(first.stdout)
    assert values["verdict"] == "pass"
    assert {"measured_period_ns", "hand_period_ns", "ratio"} <= set(values)
    assert float(values["ratio"]) == pytest.approx(1.0, abs=monitor.TOLERANCE)
    assert (tmp_path / "monitor.txt").read_text() == first.stdout

    second = command_line(arguments, tmp_path, os.environ["PATH"])
    assert second.returncode == 0, second.stderr
    assert len(list((tmp_path / "build" / "monitor").iterdir())) == 2


@pytest.mark.parametrize("extra, view, message", [
    (["--division", "8"], VIEW, "outside 1 +- 0.02"),
    ([], CASES / "monitor_header_garbled.v", "first line"),
])
def test_command_line_fails_on_a_miss_or_a_garbled_header(tmp_path, extra, view, message):
    built()
    arguments = ["--netlist", str(RTL), "--lib", str(LIB), "--verilog-view", str(view), *OTHER_ARGUMENTS, *extra]
    result = command_line(arguments, tmp_path, os.environ["PATH"])
    assert result.returncode != 0
    assert message in result.stderr


def test_command_line_fails_on_a_stopped_ring(tmp_path):
    built()
    # The RTL with the NAND's enable tied low
    netlist = tmp_path / "pe_port4_disabled.v"
    text = RTL.read_text()
    assert text.count(".A(mon_en)") == 1
    netlist.write_text(text.replace(".A(mon_en)", ".A(1'b0)"))
    arguments = ["--netlist", str(netlist), "--lib", str(LIB), "--verilog-view", str(VIEW), *OTHER_ARGUMENTS, "--report", "monitor.txt"]
    result = command_line(arguments, tmp_path, os.environ["PATH"])
    assert result.returncode != 0
    assert "ring is stopped" in result.stderr
    values = report_values((tmp_path / "monitor.txt").read_text())
    assert values["verdict"] == "stopped"
    assert values["measured_period_ns"] == "stopped"
    assert "ratio" not in values


def test_command_line_without_iverilog_fails(tmp_path):
    built()
    arguments = ["--netlist", str(RTL), "--lib", str(LIB), "--verilog-view", str(VIEW), *OTHER_ARGUMENTS]
    result = command_line(arguments, tmp_path, path="")
    assert result.returncode != 0
    assert "iverilog is not on PATH" in result.stderr


# Routed netlist

def test_routed_netlist_runs_at_the_hand_period(tmp_path):
    assert ROUTED.is_file(), f"the flow has not run: {ROUTED.relative_to(ROOT)} does not exist"
    built()
    report = monitor.check(ROUTED, LIB, VIEW, runs=tmp_path, others=OTHERS)
    assert report["verdict"] == "pass", report
