import shutil
from pathlib import Path

import pytest

from peak_damper import characterize as char
from peak_damper import kit, liberty, ring

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
TYPICAL = char.pick_corners(["typ_1p20V_3p30V_25C"])[0]
SLOW = char.pick_corners(["slow_1p08V_3p00V_125C"])[0]

# Synthetic run of tests/cases/ring_waves.txt: a first low pulse of 1.0 ns,
# then 1.2 ns high and 1.3 ns low, and mon_out rising 0.3 ns after every
# sixteenth rise of the ring
PERIOD = 2.5

REPORT = ROOT / "build" / "ring" / "report.txt"
HELD_OFF_PERIODS = ring.SKIP_RING + ring.MIN_RING + 2


def built():
    needed = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in (ring.UNIT, ring.NAND, ring.FLOP)]
    needed += [ROOT / "build" / "lib" / f"peak_damper_rows_{corner.name}.lib" for corner in (TYPICAL, SLOW)]
    missing = [str(path.relative_to(ROOT)) for path in needed if not path.is_file()]
    assert not missing, f"run make ring first: {', '.join(missing)} not built"


def table(values):
    """7 by 7 table on the kit grid from a function of slew and load."""
    return liberty.Table("test", list(char.SLEWS_NS), list(char.LOADS_PF),
                         [[values(slew, load) for load in char.LOADS_PF] for slew in char.SLEWS_NS])


# Comparison with the Liberty

@pytest.mark.parametrize("factor, within", [
    (1.0999, True),
    (1.1001, False),
    (0.9001, True),
    (0.8999, False),
])
def test_tolerance_edges(factor, within):
    assert ring.TOLERANCE == 0.10
    predicted = 2.4629
    ratio, met = ring.compare(predicted * factor, predicted)
    assert ratio == pytest.approx(factor)
    assert met is within


@pytest.mark.parametrize("factor, follows", [
    (1.0099, True),
    (1.0101, False),
    (0.9901, True),
    (0.9899, False),
])
def test_divider_ratio_edges(factor, follows):
    mean, worst, met = ring.divider_follows([16 * PERIOD * factor] * 3, PERIOD)
    assert mean == pytest.approx(16 * factor)
    assert worst == pytest.approx(16 * factor)
    assert met is follows


def test_one_slipped_period_fails_the_divider():
    # The mean of 16, 16 and 16.45 is within 1 % of 16, the last period is not.
    mean, worst, met = ring.divider_follows([16 * PERIOD, 16 * PERIOD, 16.45 * PERIOD], PERIOD)
    assert abs(mean / 16 - 1) < 0.01
    assert worst == pytest.approx(16.45)
    assert not met


@pytest.mark.parametrize("ratios, worst", [
    ((16.1, 15.8), 15.8),
    ((15.8, 16.1), 15.8),
    ((15.9, 16.3), 16.3),
    ((16.3, 15.9), 16.3),
])
def test_divider_worst_is_the_farthest_in_either_order(ratios, worst):
    _, found, met = ring.divider_follows([ratio * PERIOD for ratio in ratios], PERIOD)
    assert found == pytest.approx(worst)
    assert not met


@pytest.mark.parametrize("high, low, period, least", [
    (1.0, 2.0, 9.0, "margin_high"),
    (2.0, 1.0, 9.0, "margin_low"),
    (2.0, 3.0, 1.0, "margin_toggle"),
])
def test_flop_margin_is_the_least(high, low, period, least):
    found = ring.Measured(ring_period=period, shortest_high=high, shortest_low=low, out_periods=[])
    limits = ring.FlopLimits(clock_slew=0.05, min_high=0.5, min_low=0.5, clock_to_q_n=0.3, setup=0.2)
    margins, margin = ring.flop_margins(found, limits)
    assert margin == margins[least]
    assert sorted(margins.values())[1] > margin


def test_divider_without_a_mon_out_period_does_not_follow():
    assert ring.divider_follows([], PERIOD) == (None, None, False)


# Reading the waves

def test_reader_skips_the_start_up_and_keeps_its_pulses():
    found = ring.measure(*ring.read_waves(CASES / "ring_waves.txt"), vdd=1.2)
    assert found.ring_period == pytest.approx(PERIOD)
    assert found.shortest_high == pytest.approx(1.2)
    assert found.shortest_low == pytest.approx(1.0)
    assert found.out_periods == pytest.approx([16 * PERIOD, 16 * PERIOD])


@pytest.mark.parametrize("name", ["ring_waves_stopped.txt", "ring_waves_stops.txt"])
def test_stopped_ring_reads_as_stopped(name):
    # The ring of ring_waves_stops.txt rises twelve times, enough for a
    # period, so only the quiet end of the run shows that it stopped.
    with pytest.raises(ring.RingStopped, match="stopped"):
        ring.measure(*ring.read_waves(CASES / name), vdd=1.2)


@pytest.mark.parametrize("name, message", [
    ("ring_waves_garbled.txt", "ring_waves_garbled.txt:7: not a time and two voltages"),
    ("ring_waves_other_nodes.txt", "first line is not time v\\(ring_0\\) v\\(mon_out\\)"),
    ("ring_waves_absent.txt", "cannot read the ngspice waves"),
])
def test_bad_ngspice_output_fails(name, message):
    with pytest.raises(ring.RingError, match=message) as caught:
        ring.read_waves(CASES / name)
    assert not isinstance(caught.value, ring.RingStopped)


def test_empty_ngspice_output_fails(tmp_path):
    waves = tmp_path / "waves.txt"
    waves.write_text(" time v(ring_0) v(mon_out)\n")
    with pytest.raises(ring.RingError, match="holds 0 time points"):
        ring.read_waves(waves)


# Hand calculation

def test_interpolation_is_bilinear_and_exact_on_the_grid():
    plane = table(lambda slew, load: 1 + 2 * slew + 3 * load + 5 * slew * load)
    assert ring.delay(plane, 0.174, 0.039) == pytest.approx(1 + 0.348 + 0.117 + 5 * 0.174 * 0.039)
    assert ring.delay(plane, 0.25, 0.05) == pytest.approx(1 + 0.5 + 0.15 + 5 * 0.25 * 0.05)
    assert ring.interpolate([0.0, 1.0], [0.0], [[2.0], [4.0]], 0.25, 7.0) == pytest.approx(2.5)


def test_inverting_stage_takes_the_slew_of_the_opposite_edge():
    # One inverting stage closes on itself: its rise follows the fall of its
    # input (0.3 ns slew), its fall the rise (0.1 ns). Swapping the two gives
    # 1.2 + 2.3 = 3.5 ns instead of 3.7 ns.
    tables = {
        "cell_rise": table(lambda slew, load: 1 + 2 * slew),
        "cell_fall": table(lambda slew, load: 2 + slew),
        "rise_transition": table(lambda slew, load: 0.1),
        "fall_transition": table(lambda slew, load: 0.3),
    }
    hand = ring.hand_period([ring.Stage("inverter", tables, 0.005, True)])
    assert hand.period == pytest.approx(3.7)
    assert hand.clock_slews == pytest.approx({"rise": 0.1, "fall": 0.3})


def test_built_liberty_period_counts_every_stage():
    built()
    ours = liberty.read_liberty(ROOT / "build" / "lib" / f"peak_damper_rows_{TYPICAL.name}.lib")
    kits = liberty.read_liberty(kit.stdcell_liberty("typ_1p20V_25C"))
    three = ring.hand_period(ring.loop_stages(ours, kits, 3)).period
    four = ring.hand_period(ring.loop_stages(ours, kits, 4)).period
    assert (four - three) / three > 2 * ring.TOLERANCE


def test_flop_limits_read_the_kit_tables():
    # Entries of the kit's slow library. The setup table has the data slew
    # down and the clock slew across.
    kits = liberty.read_liberty(kit.stdcell_liberty("slow_1p08V_125C"))
    limits = ring.flop_limits(kits, 0.0186)
    assert limits.min_high == pytest.approx(0.175934)
    assert limits.min_low == pytest.approx(0.214386)
    assert limits.toggle == pytest.approx(limits.clock_to_q_n + limits.setup)

    setup = ring.timing_of(liberty.cell(kits, ring.FLOP), "D", "CLK", "setup_rising")
    assert ring.constraint(kits, setup, "rise_constraint", 0.0186, 0.51636) == pytest.approx(0.092592)
    assert ring.constraint(kits, setup, "fall_constraint", 0.51636, 0.0186) == pytest.approx(0.406573)
    assert 0.18828 < limits.setup < 0.406573


def test_kit_corners():
    assert ring.kit_corner(TYPICAL) == "typ_1p20V_25C"
    assert ring.kit_corner(SLOW) == "slow_1p08V_125C"
    with pytest.raises(ring.RingError, match="no Liberty for process sf"):
        ring.kit_corner(char.Corner("skew", "sf", 1.2, 25))


def test_liberty_without_the_cell_fails(tmp_path):
    shutil.copy(CASES / "verilog_buffer.lib", tmp_path / f"peak_damper_rows_{TYPICAL.name}.lib")
    with pytest.raises(liberty.LibertyError, match="no cell pe_sfdly_1"):
        ring.check(TYPICAL, work=tmp_path / "work", lib_dir=tmp_path)
    assert not (tmp_path / "work").exists()


# Netlists and deck

def test_missing_netlist_fails(tmp_path):
    built()
    with pytest.raises(ring.RingError, match="netlist of pe_sfdly_1 not found"):
        ring.check(TYPICAL, work=tmp_path / "work", netlists=tmp_path)
    assert not (tmp_path / "work").exists()


def test_deck_wires_the_divider_in_the_netlists_port_order():
    built()
    text = ring.deck(TYPICAL, char.Models("", ""), ring.netlist_paths(), 10.0, 0.01)
    assert "xmon_enable ring_0 mon_en ring_3 vdd vss sg13g2_nand2_1" in text
    assert "xmon_delay_3 ring_2 ring_3 vdd vss pe_sfdly_1" in text
    assert "xmon_div_1 div_1 div_1_n ring_0 div_1_n rst_n vdd vss sg13g2_dfrbp_1" in text
    assert "xmon_div_4 mon_out div_4_n div_3 div_4_n rst_n vdd vss sg13g2_dfrbp_1" in text


# Runs

def test_make_ring_report_at_both_corners():
    # make ring has simulated 84 ring periods at each corner, which hold
    # four mon_out periods or more, so its report is read here.
    built()
    assert REPORT.is_file(), "run make ring first"
    values = dict(line.split(" = ", 1) for line in REPORT.read_text().splitlines())
    for corner in (TYPICAL, SLOW):
        assert values[f"{corner.name}.verdict"] == "pass", values
        assert abs(float(values[f"{corner.name}.ring_ratio"]) - 1) <= ring.TOLERANCE
        assert int(values[f"{corner.name}.mon_out_periods"]) >= 4
        assert float(values[f"{corner.name}.mon_out_over_ring"]) == pytest.approx(16, rel=ring.DIVIDER_TOLERANCE)
        assert float(values[f"{corner.name}.margin"]) >= ring.MIN_MARGIN
    folders = sorted(path.name for path in REPORT.parent.iterdir() if path.is_dir())
    assert folders == sorted([TYPICAL.name, SLOW.name])


def test_real_ring_held_off_reads_as_stopped(tmp_path):
    built()
    with pytest.raises(ring.RingStopped, match="rose 0 times") as caught:
        ring.check(TYPICAL, work=tmp_path, periods=HELD_OFF_PERIODS, enable=False)
    assert caught.value.report["verdict"] == "stopped"
    assert caught.value.report["ring_period_ngspice_ns"] == "stopped"


def test_real_ring_just_past_its_time_points_fails(tmp_path, monkeypatch):
    # The waves hold one row per time point, so a first run gives the count,
    # and a second run whose limit is one point short must fail.
    built()
    with pytest.raises(ring.RingStopped):
        ring.check(TYPICAL, work=tmp_path / "free", periods=HELD_OFF_PERIODS, enable=False)
    taken = len((tmp_path / "free" / TYPICAL.name / ring.WAVES).read_text().splitlines()) - 1
    assert taken > 100
    hand = ring.liberty_figures(TYPICAL, ring.LIB_DIR, ring.STAGES)[2]
    window = ring.ENABLE_NS / hand.period + HELD_OFF_PERIODS
    monkeypatch.setattr(ring, "TIME_POINTS_PER_PERIOD", (taken - 1.5) / window)
    with pytest.raises(char.CharacterizeError, match=rf"at its limit of {taken - 1} points; see .*ngspice.log"):
        ring.check(TYPICAL, work=tmp_path / "short", periods=HELD_OFF_PERIODS, enable=False)


# Command line

def fake_check(verdict):
    def check(corner, *arguments):
        if verdict == "stopped":
            error = ring.RingStopped("ring_0 rose 0 times after the enable, fewer than 11, so the ring is stopped")
            error.report = {"ring_period_ngspice_ns": "stopped", "verdict": "stopped"}
            raise error
        return {"ring_period_ngspice_ns": "2.5", "verdict": verdict, "misses": "none" if verdict == "pass" else "x"}
    return check


def report_values(text):
    return dict(line.split(" = ", 1) for line in text.splitlines())


def test_command_line_writes_the_report(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(ring, "check", fake_check("pass"))
    ring.main(["--out", str(tmp_path / "ring" / "report.txt")])
    text = (tmp_path / "ring" / "report.txt").read_text()
    assert capsys.readouterr().out == text
    values = report_values(text)
    assert values[f"{TYPICAL.name}.verdict"] == values[f"{SLOW.name}.verdict"] == "pass"
    assert values["stages"] == "3"


@pytest.mark.parametrize("verdict, message", [("miss", "x"), ("stopped", "the ring is stopped")])
def test_command_line_fails_on_a_miss_or_a_stopped_ring(tmp_path, monkeypatch, verdict, message):
    monkeypatch.setattr(ring, "check", fake_check(verdict))
    with pytest.raises(SystemExit) as caught:
        ring.main(["--out", str(tmp_path / "report.txt"), "--corner", TYPICAL.name])
    assert message in caught.value.code
    assert report_values((tmp_path / "report.txt").read_text())[f"{TYPICAL.name}.verdict"] == verdict


def test_command_line_fails_without_netlists(tmp_path):
    built()
    with pytest.raises(SystemExit) as caught:
        ring.main(["--netlists", str(tmp_path), "--work", str(tmp_path / "work"), "--corner", TYPICAL.name])
    assert "netlist of pe_sfdly_1 not found" in caught.value.code
