import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from peak_damper import block_checks as checks

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
BASE = ROOT / "build" / "pe_port4"
RESULTS = BASE / "results" / "ihp-sg13g2" / "pe_port4" / "base"
LOGS = BASE / "logs" / "ihp-sg13g2" / "pe_port4" / "base"
TYPICAL = "typ_1p20V_3p30V_25C"

# ORFS times the same netlist, SPEF and SDC at the typical corner, but with
# its platform's copy of the kit Liberty, revision 0.1.3 against the kit's
# 0.1.4. With ORFS's own Liberty files our script must give its slack to the
# four decimals that we print. With the kit's files the worst setup path, the
# first divider flip-flop's clock to Q_N and setup (0.29 ns in all), may move
# by a few percent, so 0.02 ns is allowed there. The slow corner's slack
# lies 0.17 ns lower and does not pass.
SAME_LIBERTY = 1e-4
KIT_REVISION = 0.02


def case(name):
    return (CASES / name).read_text()


def timing_case(name):
    return checks.parse_timing(case(name))


def command_line(arguments, path=None):
    environment = {**os.environ, "PYTHONPATH": str(ROOT)}
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, "-m", "peak_damper.block_checks", *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=environment)


def report_values(text):
    return dict(line.split(" = ", 1) for line in text.splitlines())


def built():
    needed = [RESULTS / f"6_final.{suffix}" for suffix in ("odb", "v", "spef", "sdc")]
    needed += [LOGS / "5_2_route.log", LOGS / "6_report.log", LOGS / "6_report.json"]
    missing = [str(path.relative_to(ROOT)) for path in needed if not path.is_file()]
    assert not missing, f"run make block first: {', '.join(missing)} not built"


# Antennas

def test_clean_antenna_report_passes():
    antennas = checks.parse_antennas(case("antenna_clean_log.txt"), case("antenna_clean_report.txt"))
    assert antennas == checks.Antennas(0, 0)
    assert checks.antenna_failures(antennas) == []


def test_one_antenna_violation_fails():
    antennas = checks.parse_antennas(case("antenna_one_violation_log.txt"), case("antenna_one_violation_report.txt"))
    assert antennas == checks.Antennas(1, 1)
    assert checks.antenna_failures(antennas) == ["1 nets and 1 pins violate the antenna rules"]


@pytest.mark.parametrize("log, report, message", [
    ("antenna_garbled_log.txt", "antenna_clean_report.txt", "not an antenna summary"),
    ("antenna_truncated_log.txt", "antenna_clean_report.txt", "no antenna summary of pin"),
    ("antenna_clean_log.txt", "antenna_one_violation_report.txt", "lists 1 nets"),
])
def test_unreadable_antenna_report_fails(log, report, message):
    with pytest.raises(checks.BlockCheckError, match=message):
        checks.parse_antennas(case(log), case(report))


def test_empty_antenna_log_fails():
    with pytest.raises(checks.BlockCheckError, match="no antenna summary of net or pin"):
        checks.parse_antennas("", "")


# Timing

def test_clean_timing_report():
    timing = timing_case("timing_typ_clean.txt")
    assert set(timing.setup) == set(timing.hold) == set(checks.GROUPS)
    assert timing.setup["output"].slack == 5.6194
    assert timing.hold["input"].slack == 1.9141
    assert checks.timing_failures(TYPICAL, timing) == []


def test_slack_of_zero_passes():
    timing = timing_case("timing_at_limit.txt")
    assert (timing.worst_of("setup").slack, timing.worst_of("hold").slack) == (0.0, 0.0)
    assert checks.timing_failures(TYPICAL, timing) == []


@pytest.mark.parametrize("name, failure", [
    ("timing_setup_violation.txt", "setup slack -0.0010 ns in group monitor_ring at mon_div_1/D"),
    ("timing_hold_violation.txt", "hold slack -0.0010 ns in group monitor_div_1 at mon_div_2/D"),
])
def test_slack_just_below_zero_fails(name, failure):
    failures = checks.timing_failures(TYPICAL, timing_case(name))
    assert failures == [f"{TYPICAL}: {failure}"]


def test_violation_printed_as_zero_fails():
    # OpenSTA rounds a slack of -0.00004 ns to -0.0000 and marks it VIOLATED
    failures = checks.timing_failures(TYPICAL, timing_case("timing_setup_rounds_to_zero.txt"))
    assert failures == [f"{TYPICAL}: setup slack 0.0000 ns in group monitor_ring at mon_div_1/D"]


@pytest.mark.parametrize("name, setup, hold", [
    ("timing_worst_first.txt", ("input", 0.4912), ("input", 0.1141)),
    ("timing_worst_last.txt", ("monitor_ring", 1.7097), ("monitor_ring", 0.1007)),
])
def test_worst_group_is_picked_in_either_place(name, setup, hold):
    timing = timing_case(name)
    assert list(timing.setup)[0] == "input" and list(timing.setup)[-1] == "monitor_ring"
    for check, expected in (("setup", setup), ("hold", hold)):
        worst = timing.worst_of(check)
        assert (worst.group, worst.slack) == expected


@pytest.mark.parametrize("name, message", [
    ("timing_garbled.txt", "not an endpoint line"),
    ("timing_truncated.txt", "no setup paths"),
    ("timing_black_box.txt", "module pe_psf_4 not found"),
    ("timing_spef_missing.txt", "cannot read file"),
    ("timing_spef_not_read.txt", "50 drivers have no parasitics from the SPEF: clk, clkbuf_0_clk/X"),
])
def test_unreadable_timing_report_fails(name, message):
    with pytest.raises(checks.BlockCheckError, match=message):
        timing_case(name)


def test_empty_timing_log_fails():
    with pytest.raises(checks.BlockCheckError, match="not 1ns"):
        checks.parse_timing("")


def test_other_loop_fails():
    text = case("timing_typ_clean.txt").replace("  mon_delay_2/A\n", "  data_q0/D\n")
    with pytest.raises(checks.BlockCheckError, match="loop through data_q0/D"):
        checks.parse_timing(text)


# Command line

def test_missing_block_fails(tmp_path):
    done = command_line(["--results", str(tmp_path), "--runs", str(tmp_path / "runs")])
    assert done.returncode == 1
    assert "no such file" in done.stderr and "6_final.odb" in done.stderr


def test_missing_tool_fails(tmp_path):
    built()
    done = command_line(["--runs", str(tmp_path / "runs")], path="/usr/bin:/bin")
    assert done.returncode == 1
    assert "openroad is not on PATH" in done.stderr


def test_built_block_against_the_flow(tmp_path):
    built()
    report = tmp_path / "report.txt"
    done = command_line(["--runs", str(tmp_path / "runs"), "--report", str(report)])
    assert done.returncode == 0, done.stdout + done.stderr
    values = report_values(done.stdout)
    assert report.read_text() == done.stdout
    assert values["verdict"] == "pass"

    # Antennas, against the last check of the detailed router
    route = (LOGS / "5_2_route.log").read_text()
    router = {kind: int(re.findall(rf"Found (\d+) {kind} violations", route)[-1]) for kind in ("net", "pin")}
    assert (int(values["antenna_nets"]), int(values["antenna_pins"])) == (router["net"], router["pin"])

    # Typical corner, against the flow's final report
    read = re.findall(r"^read_liberty (\S+)$", (LOGS / "6_report.log").read_text(), re.M)
    assert any(Path(path).name == "sg13g2_stdcell_typ_1p20V_25C.lib" for path in read), read
    metrics = json.loads((LOGS / "6_report.json").read_text())
    flow = {"setup": metrics["finish__timing__setup__ws"], "hold": metrics["finish__timing__hold__ws"]}

    timing = checks.timing_check(TYPICAL, read, RESULTS / "6_final.v", RESULTS / "6_final.sdc",
                                 RESULTS / "6_final.spef", tmp_path / "flow_liberty")
    for check in checks.CHECKS:
        assert timing.worst_of(check).slack == pytest.approx(flow[check], abs=SAME_LIBERTY)
        printed = float(values[f"{TYPICAL}.{check}_ns"].split()[0])
        assert printed == pytest.approx(flow[check], abs=KIT_REVISION)
