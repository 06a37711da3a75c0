import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from peak_damper import cells, chain, kit, liberty
from peak_damper import characterize as char

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
REPORT = ROOT / "build" / "chain" / "report.txt"
TYPICAL = char.pick_corners(["typ_1p20V_3p30V_25C"])[0]
SLOW = char.pick_corners(["slow_1p08V_3p00V_125C"])[0]
SFDLY = cells.ROWS["pe_sfdly_1"]
PSF = cells.ROWS["pe_psf_4"]
LN2 = math.log(2)

# Stand-ins. tests/cases/chain_buffer.spice stands for sg13g2_buf_1, and
# tests/cases/ideal_buffer.spice and ideal_select.spice for the row cell.
# Their switches turn at 0.6 V, half of VDD, so each stage's delay is
# ln2 R C from its input's 50 % to its output's 50 %.
PLAIN = char.Models("", "set num_threads=1\n")
PLAIN_CORNER = char.Corner("plain_1p20V_25C", "tt", 1.2, 25)
BUFFER_UP_OHM, BUFFER_DOWN_OHM = 6e3, 3e3
BUFFER_INPUT_F, BUFFER_OUTPUT_F = 20e-15, 10e-15
CELL_UP_OHM, CELL_DOWN_OHM, CELL_INPUT_F = 10e3, 4e3, 2e-15
SELECT_UP_OHM = 40e3
IDEAL_BUFFER = cells.Cell("ideal_buffer", ("A", "Y", "VDD", "VSS"), ("A",), {"Y": "A"})
IDEAL_SELECT = cells.Cell("ideal_select", ("A", "S0", "S1", "Y", "VDD", "VSS"), ("A",), {"Y": "A"},
                          sides=("S0", "S1"), settle_ns_per_pf=250)
HALF = chain.Thresholds(*({edge: share for edge in char.EDGES} for share in (0.5, 0.5, 0.2, 0.8)), derate=1.0)

# Constant tables of tests/cases/chain_kit.lib and chain_rows.lib, in ns
KIT_DELAY = {"rise": 0.03, "fall": 0.02}
SFDLY_DELAY = {"rise": 0.4, "fall": 0.3}


def psf_delay(edge, code):
    return 0.45 * (code + 1) if edge == "rise" else 0.11 + 0.01 * code


# Real runs of pe_psf_4 at code 1 and the typical corner, from make chain
STA_PSF = {"rise": (1.35304, 1.10511), "fall": (0.59916, 0.35565)}
NGSPICE_PSF = {"rise": (1.35013e-9, 1.12059e-9), "fall": (6.06715e-10, 3.76266e-10)}

# Misses of make chain, as (code, edge, figure)
LISTED = {
    ("pe_psf_4", TYPICAL.name): {("1", "fall", "cell"), ("2", "fall", "cell"), ("3", "fall", "cell")},
    ("pe_psf_4", SLOW.name): {("0", "fall", "cell"), ("1", "fall", "cell"), ("2", "fall", "cell"),
                              ("3", "fall", "cell")},
}
LISTED_FIGURES = {
    ("pe_psf_4", TYPICAL.name): "cell fall at codes 1, 2 and 3, STA 355.65, 357.50 and 338.99 ps against ngspice "
                                "376.27, 376.95 and 359.99 ps (-5.48, -5.16 and -5.83 %)",
    ("pe_psf_4", SLOW.name): "cell fall at codes 0 to 3, STA 623.72, 591.28, 592.01 and 562.72 ps against ngspice "
                             "663.79, 632.04, 632.33 and 603.85 ps (-6.04, -6.45, -6.38 and -6.81 %)",
}


class ListedMiss(AssertionError):
    pass


def case(name):
    return (CASES / name).read_text()


def built():
    needed = [ROOT / "build" / "extracted" / f"{name}.spice" for name in (chain.KIT_CELL, *cells.ROWS)]
    needed += [ROOT / "build" / "lib" / f"peak_damper_rows_{corner.name}.lib" for corner in (TYPICAL, SLOW)]
    missing = [str(path.relative_to(ROOT)) for path in needed if not path.is_file()]
    assert not missing, f"run make chain first: {', '.join(missing)} not built"


def figure(sta, ngspice, edge="rise", kind="cell", code=()):
    return chain.Figure(chain.Case(PSF, TYPICAL, code), edge, kind, sta, ngspice)


# Limits

@pytest.mark.parametrize("ngspice, sta, passed", [
    (100.0, 104.99, True),
    (100.0, 105.01, False),
    (100.0, 95.01, True),
    (100.0, 94.99, False),
    (20.0, 21.99, True),
    (20.0, 22.01, False),
    (20.0, 18.01, True),
    (20.0, 17.99, False),
])
def test_limit_edges_on_both_sides(ngspice, sta, passed):
    found = figure(sta, ngspice)
    assert found.limit == pytest.approx(max(0.05 * ngspice, 2.0))
    assert found.passed is passed
    assert found.difference == pytest.approx(sta - ngspice)
    assert found.percent == pytest.approx(100 * (sta - ngspice) / ngspice)
    verdict = chain.read_report(chain.format_report([found], {}))[1][0].verdict
    assert verdict == ("pass" if passed else "miss")


def test_limit_turns_from_picoseconds_to_share_at_40_ps():
    assert chain.limit_ps(30.0) == 2.0
    assert chain.limit_ps(40.0) == pytest.approx(2.0)
    assert chain.limit_ps(60.0) == pytest.approx(3.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_uses_the_most_of_its_limit_in_either_order(order):
    # 4 ps of a 5 ps limit outweighs 6 ps of a 10 ps limit and 1.5 ps of 2 ps.
    figures = [figure(104.0, 100.0), figure(194.0, 200.0, "fall")]
    picked = chain.worst([figures[at] for at in order])
    assert (picked.sta, picked.ngspice) == (104.0, 100.0)
    both = [figures[at] for at in order] + [figure(11.5, 10.0, kind="chain")]
    lines = [line for line in chain.format_report(both, {}).splitlines() if line.startswith("worst")]
    assert len(lines) == 1 and lines[0].split()[6:8] == ["104.00", "100.00"]


def test_worst_of_nothing_fails():
    with pytest.raises(chain.ChainError, match="no figure"):
        chain.worst([])


def test_report_keeps_every_figure_and_a_worst_per_cell_and_corner():
    figures = [figure(104.0, 100.0), chain.Figure(chain.Case(SFDLY, TYPICAL), "fall", "chain", 500.0, 520.0),
               chain.Figure(chain.Case(PSF, SLOW, (("S0", 1), ("S1", 1))), "rise", "chain", 900.0, 1000.0)]
    settings, rows, worsts = chain.read_report(chain.format_report(figures, {"extra": "1"}))
    assert [(row.cell, row.corner, row.code, row.verdict) for row in rows] == [
        ("pe_psf_4", TYPICAL.name, "-", "pass"), ("pe_sfdly_1", TYPICAL.name, "-", "pass"),
        ("pe_psf_4", SLOW.name, "3", "miss")]
    assert rows[2].difference == -100.0 and rows[2].percent == -10.0
    assert len(worsts) == 3
    assert settings["misses"] == "1" and settings["extra"] == "1"
    assert settings["pe_psf_4.code"] == "S0 + 2 S1"


@pytest.mark.parametrize("text, message", [
    ("limit = x\n", "no table of figures"),
    (" ".join(chain.COLUMNS) + "\npe_psf_4 typ 0 rise cell 1.0 2.0 x 4.0 pass\n", "line 2"),
    (" ".join(chain.COLUMNS) + "\npe_psf_4 typ 0 rise cell 1.0 2.0 1.0 4.0 maybe\n", "line 2"),
])
def test_garbled_report_fails(text, message):
    with pytest.raises(chain.ChainError, match=message):
        chain.read_report(text)


# OpenSTA logs

def test_real_sta_log_gives_each_stage():
    paths = chain.parse_sta(case("chain_sta_psf_code1.txt"), PSF)
    for edge, (total, cell) in STA_PSF.items():
        assert paths[edge].chain == pytest.approx(total, abs=1e-9)
        assert paths[edge].stages["dut"] == pytest.approx(cell, abs=1e-9)
        assert sum(paths[edge].stages.values()) == pytest.approx(total, abs=2e-5)
        assert [row.edge for row in paths[edge].rows] == [chain.SYMBOLS[edge]] * 8


@pytest.mark.parametrize("name, message", [
    ("chain_sta_garbled.txt", "line 41: not a row of the path"),
    ("chain_sta_truncated.txt", "no fall path"),
    ("chain_sta_no_paths.txt", "no path from chain_in to chain_out"),
    ("chain_sta_absent.txt", "no unit"),
])
def test_bad_sta_log_fails(name, message):
    text = case(name) if (CASES / name).is_file() else ""
    with pytest.raises(chain.ChainError, match=message):
        chain.parse_sta(text, PSF)


@pytest.mark.parametrize("old, new, message", [
    ("0.06333    0.12689    0.12689 v driver/X", "0.06333    0.12689    0.12689 ^ driver/X", "edges"),
    ("0.12689    0.12689 v driver/X", "0.12689    0.12789 v driver/X", "is not 0.0 plus delay"),
    ("dut/Y (pe_psf_4)", "dut/Z (pe_psf_4)", "not the chain of pe_psf_4"),
    (" time 1ns", " time 1ps", "not 1ns"),
    ("chain done", "", "ends before the end"),
    ("chain fall", "Warning: chain.v line 1, module chain not found.\nchain fall", "Warning"),
    ("                         0.59916   data arrival time", "", "no data arrival time"),
])
def test_changed_sta_log_fails(old, new, message):
    text = case("chain_sta_psf_code1.txt")
    assert old in text
    with pytest.raises(chain.ChainError, match=message):
        chain.parse_sta(text.replace(old, new), PSF)


def test_sta_log_of_another_cell_fails():
    with pytest.raises(chain.ChainError, match="not the chain of pe_sfdly_1"):
        chain.parse_sta(case("chain_sta_psf_code1.txt"), SFDLY)


@pytest.mark.parametrize("code", range(4))
def test_sta_on_constant_tables_adds_the_stages_of_the_code(tmp_path, code):
    # chain_rows.lib gives pe_psf_4 a rise of 450 ps per code step, so a
    # swapped S0 and S1 or a missing case analysis changes the rise.
    state = char.states_of(PSF)[code]
    found = chain.Case(PSF, TYPICAL, state)
    paths = chain.sta_run(found, CASES / "chain_kit.lib", CASES / "chain_rows.lib", tmp_path)
    measured = {edge: {"chain": 1e-9, "cell": 1e-9} for edge in char.EDGES}
    figures = {(item.edge, item.kind): item.sta for item in chain.figures_of(found, paths, measured)}
    for edge in char.EDGES:
        cell = psf_delay(edge, code)
        assert figures[(edge, "cell")] == pytest.approx(cell * 1e3, abs=0.01)
        assert figures[(edge, "chain")] == pytest.approx((2 * KIT_DELAY[edge] + cell) * 1e3, abs=0.01)
        assert paths[edge].stages["driver"] == pytest.approx(KIT_DELAY[edge], abs=1e-5)


def test_sta_on_constant_tables_of_the_unit_delay(tmp_path):
    paths = chain.sta_run(chain.Case(SFDLY, TYPICAL), CASES / "chain_kit.lib", CASES / "chain_rows.lib", tmp_path)
    for edge in char.EDGES:
        assert paths[edge].stages == pytest.approx({"driver": KIT_DELAY[edge], "dut": SFDLY_DELAY[edge],
                                                    "load": KIT_DELAY[edge]}, abs=1e-5)
        assert paths[edge].chain == pytest.approx(2 * KIT_DELAY[edge] + SFDLY_DELAY[edge], abs=1e-5)
    verilog = (tmp_path / "chain.v").read_text()
    assert "sg13g2_buf_1 driver (.A(chain_in), .X(a));" in verilog
    assert "pe_sfdly_1 dut (.A(a), .Y(y));" in verilog


def test_sta_missing_liberty_fails(tmp_path):
    with pytest.raises(chain.ChainError, match="no such file: .*none.lib"):
        chain.sta_run(chain.Case(SFDLY, TYPICAL), CASES / "chain_kit.lib", tmp_path / "none.lib", tmp_path / "run")


# ngspice outputs

def test_real_ngspice_output_gives_both_figures():
    found = chain.parse_ngspice(case("chain_ngspice_psf_code1.txt"), "LOG", TYPICAL.vdd)
    for edge, (total, cell) in NGSPICE_PSF.items():
        assert found[edge]["chain"] == total and found[edge]["cell"] == cell
        assert found[edge]["points"] > 500


def test_real_figures_of_code_1():
    found = chain.Case(PSF, TYPICAL, char.states_of(PSF)[1])
    figures = chain.figures_of(found, chain.parse_sta(case("chain_sta_psf_code1.txt"), PSF),
                               chain.parse_ngspice(case("chain_ngspice_psf_code1.txt"), "LOG", TYPICAL.vdd))
    rows = {(item.edge, item.kind): (round(item.sta, 2), round(item.ngspice, 2), item.passed) for item in figures}
    assert rows == {
        ("rise", "chain"): (1353.04, 1350.13, True),
        ("rise", "cell"): (1105.11, 1120.59, True),
        ("fall", "chain"): (599.16, 606.72, True),
        ("fall", "cell"): (355.65, 376.27, False),
    }


@pytest.mark.parametrize("name, message", [
    ("chain_ngspice_garbled.txt", "left the fall edge unmeasured"),
    ("chain_ngspice_unmeasured.txt", "left the fall edge unmeasured"),
    ("chain_ngspice_truncated.txt", "stopped before the end of the chain deck"),
    ("chain_ngspice_absent.txt", "stopped before the end of the chain deck"),
])
def test_bad_ngspice_output_fails(name, message):
    text = case(name) if (CASES / name).is_file() else ""
    with pytest.raises(chain.ChainError, match=message):
        chain.parse_ngspice(text, "LOG", TYPICAL.vdd)


@pytest.mark.parametrize("old, new, message", [
    ("edge fall 6.06715E-10 3.76266E-10 5.37076E-08 704", "", "no fall edge"),
    ("5.37076E-08 704", "0.03 704", "not settled to 0 V"),
    ("edge rise 1.35013E-09 1.12059E-09 1.2 745", "edge rise 1.35013E-09 1.12059E-09 1.1 745", "not settled to 1.2 V"),
    ("edge fall", "edge rise", "a second rise edge"),
])
def test_changed_ngspice_output_fails(old, new, message):
    text = case("chain_ngspice_psf_code1.txt")
    assert old in text
    with pytest.raises(chain.ChainError, match=message):
        chain.parse_ngspice(text.replace(old, new), "LOG", TYPICAL.vdd)


# Stand-in chains in ngspice

def stand_in_run(folder, cell, netlist, state=(), time_points=char.TIME_POINTS):
    found = chain.Case(cell, PLAIN_CORNER, state)
    return chain.ngspice_run(found, PLAIN, CASES / "chain_buffer.spice", CASES / netlist, HALF, folder,
                             time_points=time_points)


def test_stand_in_chain_against_hand_delays(tmp_path):
    measured = stand_in_run(tmp_path, IDEAL_BUFFER, "ideal_buffer.spice")
    node_a = BUFFER_OUTPUT_F + CELL_INPUT_F
    node_y = BUFFER_INPUT_F
    node_out = BUFFER_OUTPUT_F + chain.LOAD_PF * 1e-12
    for edge, (buffer, cell) in {"rise": (BUFFER_UP_OHM, CELL_UP_OHM), "fall": (BUFFER_DOWN_OHM, CELL_DOWN_OHM)}.items():
        hand_cell = LN2 * cell * node_y
        hand_chain = LN2 * buffer * node_a + hand_cell + LN2 * buffer * node_out
        assert measured[edge]["cell"] == pytest.approx(hand_cell, rel=0.02)
        assert measured[edge]["chain"] == pytest.approx(hand_chain, rel=0.02)


@pytest.mark.parametrize("code", range(4))
def test_stand_in_select_sets_its_code(tmp_path, code):
    # The rise resistance of ideal_select is 40k / (1 + S0 + 2 S1).
    measured = stand_in_run(tmp_path, IDEAL_SELECT, "ideal_select.spice", char.states_of(IDEAL_SELECT)[code])
    assert measured["rise"]["cell"] == pytest.approx(LN2 * SELECT_UP_OHM / (code + 1) * BUFFER_INPUT_F, rel=0.02)
    assert measured["fall"]["cell"] == pytest.approx(LN2 * CELL_DOWN_OHM * BUFFER_INPUT_F, rel=0.02)


def test_stand_in_chain_just_past_its_time_points_fails(tmp_path):
    measured = stand_in_run(tmp_path / "free", IDEAL_BUFFER, "ideal_buffer.spice")
    taken = int(max(measured[edge]["points"] for edge in char.EDGES))
    assert 100 < taken < 2000
    stand_in_run(tmp_path / "enough", IDEAL_BUFFER, "ideal_buffer.spice", time_points=taken + 1)
    with pytest.raises(chain.ChainError, match=rf"at its limit of {taken - 1} points; see .*ngspice.log"):
        stand_in_run(tmp_path / "short", IDEAL_BUFFER, "ideal_buffer.spice", time_points=taken - 1)


def test_deck_ramp_and_wiring():
    built()
    found = chain.Case(PSF, TYPICAL, char.states_of(PSF)[2])
    thresholds = chain.read_thresholds(liberty.read_liberty(kit.stdcell_liberty("typ_1p20V_25C")))
    text = chain.deck(found, PLAIN, ROOT / "build" / "extracted" / "sg13g2_buf_1.spice",
                      ROOT / "build" / "extracted" / "pe_psf_4.spice", thresholds)
    assert "x_driver a chain_in vdd vss sg13g2_buf_1" in text
    assert "x_dut a s0 s1 y vdd vss pe_psf_4" in text
    assert "x_load chain_out y vdd vss sg13g2_buf_1" in text
    assert "v_s0 s0 0 0\n" in text and "v_s1 s1 0 1.2\n" in text
    assert "c_out chain_out 0 2.34e-14" in text
    assert "alter @v_in[pwl] = [ 0 1.2 1e-10 1.2 2.61e-10 0 " in text


# Thresholds

def test_kit_input_transition_is_a_ramp_of_the_swing():
    # 0.0966 ns between 20 % and 80 % with a derate of 1 is 0.161 ns from 0 to 100 %.
    thresholds = chain.read_thresholds(liberty.read_liberty(kit.stdcell_liberty("typ_1p20V_25C")))
    for edge in char.EDGES:
        assert (thresholds.lower[edge], thresholds.upper[edge], thresholds.input[edge]) == (0.2, 0.8, 0.5)
        assert thresholds.ramp_ns(0.0966, edge) == pytest.approx(0.161)


@pytest.mark.parametrize("old, new, ramp", [
    ("slew_derate_from_library : 1;", "slew_derate_from_library : 0.5;", 0.0966 * 0.5 / 0.6),
    ("slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise : 10;", 0.0966 / 0.7),
])
def test_ramp_follows_the_header(tmp_path, old, new, ramp):
    path = tmp_path / "kit.lib"
    path.write_text(case("chain_kit.lib").replace(old, new))
    assert chain.read_thresholds(liberty.read_liberty(path)).ramp_ns(0.0966, "rise") == pytest.approx(ramp)


@pytest.mark.parametrize("old, new, message", [
    ("  slew_derate_from_library : 1;\n", "", "no slew_derate_from_library"),
    ("slew_upper_threshold_pct_fall : 80;", "slew_upper_threshold_pct_fall : 10;", "slew thresholds of the fall"),
    ("input_threshold_pct_rise : 50;", "input_threshold_pct_rise : half;", "not a number"),
    ("input_threshold_pct_rise : 50;", "input_threshold_pct_rise : nan;", "not finite"),
])
def test_bad_header_fails(tmp_path, old, new, message):
    path = tmp_path / "kit.lib"
    path.write_text(case("chain_kit.lib").replace(old, new))
    with pytest.raises(chain.ERRORS, match=message):
        chain.read_thresholds(liberty.read_liberty(path))


def test_libraries_of_other_delay_thresholds_fail(tmp_path):
    path = tmp_path / "rows.lib"
    path.write_text(case("chain_rows.lib").replace("output_threshold_pct_fall : 50;", "output_threshold_pct_fall : 40;"))
    with pytest.raises(chain.ChainError, match="output thresholds"):
        chain.agreed_thresholds(liberty.read_liberty(CASES / "chain_kit.lib"), liberty.read_liberty(path))


# Missing inputs

def test_unknown_cell_fails():
    with pytest.raises(chain.ChainError, match="nokit is not a row cell"):
        chain.row_cells(["nokit"])


def test_missing_liberty_fails(tmp_path):
    built()
    with pytest.raises(chain.ChainError, match="no such file: .*peak_damper_rows_typ_1p20V_3p30V_25C.lib"):
        chain.check(["pe_sfdly_1"], [TYPICAL.name], work=tmp_path / "work", lib_dir=tmp_path)
    assert not (tmp_path / "work").exists()


def test_liberty_without_the_cell_fails(tmp_path):
    built()
    shutil.copy(CASES / "chain_kit.lib", tmp_path / f"peak_damper_rows_{TYPICAL.name}.lib")
    with pytest.raises(chain.ChainError, match="no cell pe_sfdly_1"):
        chain.check(["pe_sfdly_1"], [TYPICAL.name], work=tmp_path / "work", lib_dir=tmp_path)


def test_missing_kit_netlist_fails(tmp_path):
    with pytest.raises(chain.ChainError, match="netlist of sg13g2_buf_1 not found"):
        chain.check(["pe_sfdly_1"], [TYPICAL.name], work=tmp_path / "work", netlists=tmp_path)


def test_missing_cell_netlist_fails(tmp_path):
    shutil.copy(CASES / "chain_buffer.spice", tmp_path / "sg13g2_buf_1.spice")
    with pytest.raises(chain.ChainError, match="netlist of pe_psf_4 not found"):
        chain.check(["pe_psf_4"], [TYPICAL.name], work=tmp_path / "work", netlists=tmp_path)


# Command line

def command_line(arguments, path=None):
    environment = {**os.environ, "PYTHONPATH": str(ROOT)}
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, "-m", "peak_damper.chain", *arguments], cwd=ROOT, capture_output=True,
                          text=True, env=environment)


def test_command_line_without_sta_fails(tmp_path):
    done = command_line(["--report", str(tmp_path / "report.txt"), "--work", str(tmp_path / "work")],
                        path=str(tmp_path))
    assert done.returncode != 0
    assert "sta is not on PATH" in done.stderr
    assert not (tmp_path / "report.txt").exists()


def test_command_line_writes_a_miss_and_succeeds(tmp_path, monkeypatch, capsys):
    figures = [figure(104.0, 100.0), figure(106.0, 100.0, "fall")]
    monkeypatch.setattr(chain, "check", lambda *arguments, **options: (figures, {}))
    assert chain.main(["--report", str(tmp_path / "chain" / "report.txt")]) == 0
    settings, rows, _ = chain.read_report((tmp_path / "chain" / "report.txt").read_text())
    assert [row.verdict for row in rows] == ["pass", "miss"]
    assert settings["misses"] == "1"
    assert "2 figures, 1 misses" in capsys.readouterr().out


def test_command_line_that_cannot_run_fails_and_leaves_no_report(tmp_path, monkeypatch):
    report = tmp_path / "report.txt"
    report.write_text("old\n")

    def fails(*arguments, **options):
        raise chain.ChainError("the OpenSTA log has no fall path of the chain")

    monkeypatch.setattr(chain, "check", fails)
    with pytest.raises(SystemExit) as caught:
        chain.main(["--report", str(report)])
    assert "no fall path" in caught.value.code
    assert not report.exists()


# make chain

def report_of(cell, corner):
    assert REPORT.is_file(), "run make chain first"
    _, rows, worsts = chain.read_report(REPORT.read_text())
    return ([row for row in rows if (row.cell, row.corner) == (cell, corner)],
            [row for row in worsts if (row.cell, row.corner) == (cell, corner)])


def test_make_chain_report_is_whole():
    assert REPORT.is_file(), "run make chain first"
    settings, rows, worsts = chain.read_report(REPORT.read_text())
    assert settings["input_transition_ns"] == "0.0966" and settings["load_pf"] == "0.0234"
    for corner in (TYPICAL, SLOW):
        assert settings[f"{corner.name}.input_ramp_ns_rise"] == "0.161"
        for entry in cells.ROWS.values():
            found, worst = report_of(entry.name, corner.name)
            assert len(found) == len(char.states_of(entry)) * 4
            assert len(worst) == 1
            limits = [abs(row.difference) / chain.limit_ps(row.ngspice) for row in found]
            picked = found[limits.index(max(limits))]
            assert (worst[0].code, worst[0].edge, worst[0].figure) == (picked.code, picked.edge, picked.figure)
    assert int(settings["misses"]) == sum(row.verdict == "miss" for row in rows)


def listed(cell, corner):
    key = (cell, corner.name)
    if key not in LISTED:
        return ()
    return pytest.mark.xfail(strict=True, raises=ListedMiss, reason=f"listed miss: {cell} at {corner.name}, "
                                                                     f"{LISTED_FIGURES[key]}")


@pytest.mark.parametrize("cell, corner", [
    pytest.param(cell, corner, marks=listed(cell, corner), id=f"{cell}-{corner.name}")
    for cell in cells.ROWS for corner in (TYPICAL, SLOW)
])
def test_make_chain_misses_nothing(cell, corner):
    found, _ = report_of(cell, corner.name)
    assert found, f"the report has no figure of {cell} at {corner.name}"
    misses = {(row.code, row.edge, row.figure) for row in found if row.verdict == "miss"}
    assert misses == LISTED.get((cell, corner.name), set()), f"misses {sorted(misses)} are not the listed ones"
    if misses:
        raise ListedMiss(f"{cell} at {corner.name} misses {sorted(misses)}")
