import re
from pathlib import Path

import pytest

from peak_damper import characterize as char
from peak_damper import liberty, ring, sizes, spikes

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
TYPICAL = char.pick_corners(["typ_1p20V_3p30V_25C"])[0]
VDD = 1.2
NETLIST = ROOT / "build" / "extracted" / "pe_psf_4.spice"
LIB = ROOT / "build" / "lib" / f"peak_damper_rows_{TYPICAL.name}.lib"
# Written by the filter_spikes bench in make test's sign-off run
RECORD = spikes.WORK / f"pe_psf_4_{TYPICAL.name}.json"


def built():
    missing = [str(path.relative_to(ROOT)) for path in (NETLIST, LIB, RECORD) if not path.is_file()]
    assert not missing, f"run make test first: {', '.join(missing)} not built"


@pytest.fixture(scope="module")
def signed_off(tmp_path_factory):
    """The typical corner's filter_spikes run of sign-off, with further runs in a folder of their own."""
    built()
    corner, run, result = spikes.read_record(RECORD, tmp_path_factory.mktemp("signed_off"))
    assert corner == TYPICAL.name
    missing = [str(netlist) for netlist in run.netlists if not netlist.is_file()]
    assert not missing, f"run make test first: the sign-off run's {', '.join(missing)} is gone"
    return run, result


@pytest.fixture(scope="module")
def code_0(signed_off):
    """(bench, cases, threshold, overlap) of code 0 in the sign-off run."""
    run, result = signed_off
    found = {case: peak for case, peak in result.peaks.items() if case.code == 0}
    return run, found, result.thresholds[0], result.overlaps[0]


# Verdicts

@pytest.mark.parametrize("peak, removed", [
    (0.1 * VDD - 0.001, True),
    (0.1 * VDD, True),
    (0.1 * VDD + 0.001, False),
])
def test_removed_is_within_a_tenth_of_the_rail(peak, removed):
    assert spikes.removed(peak, VDD) is removed
    assert spikes.is_miss(spikes.Case(0, "spike", 405), peak, VDD) is not removed


@pytest.mark.parametrize("peak, passed", [
    (0.9 * VDD - 0.001, False),
    (0.9 * VDD, False),
    (0.9 * VDD + 0.001, True),
])
def test_passed_crosses_nine_tenths(peak, passed):
    assert spikes.passed(peak, VDD) is passed
    assert spikes.is_miss(spikes.Case(0, "pulse", 495), peak, VDD) is not passed


def test_a_peak_between_the_bounds_misses_both_cases():
    assert spikes.is_miss(spikes.Case(1, "spike", 810), 0.6, VDD)
    assert spikes.is_miss(spikes.Case(1, "pulse", 990), 0.6, VDD)


def test_unknown_case_kind_fails():
    with pytest.raises(spikes.SpikeError, match="neither spike nor pulse"):
        spikes.is_miss(spikes.Case(0, "glitch", 400), 0.0, VDD)


def test_cases_are_nine_and_eleven_tenths_of_each_setting():
    widths = {(case.code, case.kind): case.width_ps for case in spikes.cases()}
    assert widths[(0, "spike")] == pytest.approx(405)
    assert widths[(0, "pulse")] == pytest.approx(495)
    assert widths[(3, "spike")] == pytest.approx(1620)
    assert widths[(3, "pulse")] == pytest.approx(1980)
    assert len(widths) == 8


def test_misses_are_counted_by_kind_in_code_order():
    results = {
        spikes.Case(2, "spike", 1215): 1.1,
        spikes.Case(0, "spike", 405): 0.05,
        spikes.Case(0, "pulse", 495): 0.5,
        spikes.Case(1, "pulse", 990): 1.19,
    }
    counts, missed = spikes.count_misses(results, VDD)
    assert counts == {"spike": 1, "pulse": 1}
    assert [(case.code, case.kind) for case in missed] == [(0, "pulse"), (2, "spike")]


def test_a_peak_that_is_no_number_fails_the_count():
    with pytest.raises(spikes.SpikeError, match="not a number"):
        spikes.count_misses({spikes.Case(0, "spike", 405): float("nan")}, VDD)


@pytest.mark.parametrize("thresholds, code", [
    ({0: 460.0, 3: 1500.0}, 3),
    ({0: 400.0, 3: 1750.0}, 0),
    ({3: 1500.0, 0: 460.0}, 3),
    ({3: 1750.0, 0: 400.0}, 0),
])
def test_worst_share_is_the_farthest_from_its_setting_in_either_order(thresholds, code):
    worst, share = spikes.worst_share(thresholds)
    assert worst == code
    assert share == pytest.approx(thresholds[code] / spikes.SETTINGS_PS[code])


def test_worst_share_of_nothing_fails():
    with pytest.raises(spikes.SpikeError, match="no threshold"):
        spikes.worst_share({})


def test_report_lists_one_line_per_miss():
    peaks = {case: spikes.Peak(1.19 if case.kind == "pulse" else 0.0, 70.0, 10.0) for case in spikes.cases()}
    peaks[spikes.Case(1, "spike", 810)] = spikes.Peak(0.5, 70.0, 10.0)
    peaks[spikes.Case(3, "pulse", 1980)] = spikes.Peak(0.2, 70.0, 25.0)
    result = spikes.Result(peaks, {code: 1.0 * s for code, s in enumerate(spikes.SETTINGS_PS)}, {code: 70.0 for code in range(4)})
    figures, misses = spikes.report("psf", "typ", VDD, result)
    assert "psf_removal_misses = 1" in figures
    assert "psf_pass_misses = 1" in figures
    assert "psf_pulse_energy_code3_fj = 30.00" in figures
    assert misses == [
        "typ code 1 spike of 810 ps: the output reaches 0.500 V, above 0.120 V (10% of VDD)",
        "typ code 3 pulse of 1980 ps: the output peaks at 0.200 V, below 1.080 V (90% of VDD)",
    ]
    # Sign-off reads every "name = number" line, so a miss line carries no equals sign.
    assert not any("=" in line for line in misses)


# Decks and logs

def test_deck_sets_the_select_pins_by_code():
    text = spikes.deck("pe_psf_4", "* models", ["x.spice"], VDD, 2, 1350, 5e-15)
    assert "v_s0 s0 0 0\n" in text
    assert "v_s1 s1 0 1.2\n" in text
    assert "x_dut a s0 s1 y vdd vss pe_psf_4" in text
    assert "1250p 1)" in text


@pytest.mark.parametrize("code", [-1, 4])
def test_deck_refuses_a_code_out_of_range(code):
    with pytest.raises(spikes.SpikeError, match="is not one of 0 to 3"):
        spikes.deck("pe_psf_4", "* models", ["x.spice"], VDD, code, 500, 5e-15)


def test_deck_refuses_a_pulse_shorter_than_its_ramps():
    with pytest.raises(spikes.SpikeError, match="shorter than its"):
        spikes.deck("pe_psf_4", "* models", ["x.spice"], VDD, 0, 90, 5e-15)


def test_log_gives_peak_and_overlap():
    found = spikes.parse((CASES / "spikes_run.txt").read_text(), "run.log")
    assert found.volts == pytest.approx(1.1342)
    assert found.overlap_ps == pytest.approx(80.0)
    assert found.charge_fc == pytest.approx(21.5)


@pytest.mark.parametrize("name, message", [
    ("spikes_run_garbled.txt", "not a number"),
    ("spikes_run_stopped.txt", "stopped before the end"),
    ("spikes_run_no_peak.txt", "no single peak"),
    ("spikes_run_no_charge.txt", "no supply charge"),
])
def test_bad_logs_fail(name, message):
    with pytest.raises(spikes.SpikeError, match=message):
        spikes.parse((CASES / name).read_text(), name)


def test_empty_log_fails():
    with pytest.raises(spikes.SpikeError, match="stopped before the end"):
        spikes.parse("", "empty.log")


class Synthetic(spikes.Bench):
    """A filter whose output reaches VDD exactly when the pulse outlasts a set threshold."""

    def __init__(self, threshold_ps):
        super().__init__("pe_psf_4", "", [], VDD, "", Path("."))
        self.threshold_ps = threshold_ps

    def peak(self, code, width_ps, name):
        self.runs += 1
        return spikes.Peak(VDD if width_ps >= self.threshold_ps else 0.0, 60.0, 100.0)


@pytest.mark.parametrize("threshold", [470.0, 404.0, 496.0, 150.0, 1700.0])
def test_search_finds_the_threshold_inside_and_outside_the_cases(threshold):
    _, found, _ = Synthetic(threshold).code(0)
    assert found == pytest.approx(threshold, abs=1.0)
    assert found >= threshold


@pytest.mark.parametrize("threshold, message", [
    (100.0, "already passes, so the threshold is below the search"),
    (1900.0, "does not pass, so the threshold is above the search"),
])
def test_threshold_outside_the_search_fails(threshold, message):
    with pytest.raises(spikes.SpikeError, match=message):
        Synthetic(threshold).code(0)


# Records

def test_record_reads_back_every_figure(tmp_path):
    run = Synthetic(470.0)
    result = spikes.run(run, codes=[0, 2], jobs=1)
    spikes.write_record(tmp_path / "record.json", run, TYPICAL.name, result)
    corner, again, read = spikes.read_record(tmp_path / "record.json", tmp_path / "work")
    assert (corner, again.cell, again.vdd, again.load, again.runs) == (TYPICAL.name, "pe_psf_4", VDD, run.load, run.runs)
    assert again.work == tmp_path / "work"
    assert read.thresholds == result.thresholds and read.overlaps == result.overlaps
    assert read.peaks == result.peaks


@pytest.mark.parametrize("text", ["", "{", '{"cell": "pe_psf_4"}', "[1, 2]"])
def test_garbled_record_fails(tmp_path, text):
    (tmp_path / "record.json").write_text(text)
    with pytest.raises(spikes.SpikeError, match="not a filter_spikes record"):
        spikes.read_record(tmp_path / "record.json", tmp_path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(spikes.SpikeError, match="not a filter_spikes record"):
        spikes.read_record(tmp_path / "none.json", tmp_path)


def test_record_of_an_unknown_corner_fails(tmp_path):
    run = Synthetic(470.0)
    spikes.write_record(tmp_path / "record.json", run, "nokit_corner", spikes.run(run, codes=[0], jobs=1))
    with pytest.raises(spikes.SpikeError, match="no corner nokit_corner"):
        spikes.read_record(tmp_path / "record.json", tmp_path)


def test_command_line_fails_without_a_netlist(tmp_path, capsys):
    code = spikes.main(["--corner", TYPICAL.name, "--netlist", str(tmp_path / "none.spice"), "--work", str(tmp_path)])
    assert code == 1
    assert "no netlist" in capsys.readouterr().err


def test_command_line_fails_on_an_unknown_corner(tmp_path, capsys):
    code = spikes.main(["--corner", "nokit_corner", "--work", str(tmp_path)])
    assert code == 1
    assert "no corner nokit_corner" in capsys.readouterr().err


# Runs on the extracted filter

def code_0_group(kind):
    library = liberty.read_liberty(LIB)
    cell = liberty.cell(library, "pe_psf_4")
    groups = [group for group in liberty.pin(cell, "Y").children(kind)
              if group.attributes.get("when", "").strip('"').replace(" ", "") in ("!S0&!S1", "!S1&!S0")]
    assert len(groups) == 1, f"{LIB} has {len(groups)} {kind} groups of Y at code 0"
    return library, groups[0]


BENCH_SLEW_NS = spikes.RAMP_PS * (char.SLEW_UPPER - char.SLEW_LOWER) / 1000
BENCH_LOAD_PF = sizes.LOADS["filter_spikes"] * 1e12


def test_pulse_energy_at_code_0_against_the_liberty(code_0):
    # A passed pulse is one rise and one fall of Y: Liberty's internal
    # energy of both edges, and the load's C V^2 taken on the rise.
    built()
    _, found, _, _ = code_0
    pulse = next(peak for case, peak in found.items() if case.kind == "pulse")
    library, group = code_0_group("internal_power")
    edges = sum(ring.delay(liberty.table(library, group, kind), BENCH_SLEW_NS, BENCH_LOAD_PF) for kind in ("rise_power", "fall_power"))
    hand = edges * 1000 + sizes.LOADS["filter_spikes"] * VDD ** 2 * 1e15
    assert pulse.charge_fc * VDD == pytest.approx(hand, rel=0.25)


def test_threshold_steps_against_the_liberty(signed_off):
    # From code 0 to code 3 the tap passes three more stages, so the
    # threshold grows by what the Liberty's rise delay grows. 10% catches a
    # factor of two, and the fall delays, which hardly change with the code,
    # would give no step at all.
    _, result = signed_off
    library = liberty.read_liberty(LIB)
    cell = liberty.cell(library, "pe_psf_4")
    rises = {}
    for group in liberty.pin(cell, "Y").children("timing"):
        when = group.attributes.get("when", "").strip('"').replace(" ", "")
        rises[when] = ring.delay(liberty.table(library, group, "cell_rise"), BENCH_SLEW_NS, BENCH_LOAD_PF) * 1000
    step = rises["S0&S1"] - rises["!S0&!S1"]
    assert result.thresholds[3] - result.thresholds[0] == pytest.approx(step, rel=0.10)


def test_run_just_past_its_time_points_fails(code_0, tmp_path, monkeypatch):
    # wrdata writes one row per time point, so a first run at the threshold
    # gives the count, and the bench's run one point short must fail.
    run, _, threshold, _ = code_0
    text = spikes.deck("pe_psf_4", run.header, run.netlists, VDD, 0, threshold, run.load)
    text = text.replace('echo "spikes done"', 'wrdata points.txt v(y)\necho "spikes done"')
    char.run_ngspice(tmp_path / "count", text, run.spiceinit, spikes.TIME_POINTS)
    taken = len((tmp_path / "count" / "points.txt").read_text().splitlines())
    assert taken > 500
    monkeypatch.setattr(spikes, "TIME_POINTS", taken - 1)
    with pytest.raises(char.CharacterizeError, match=rf"at its limit of {taken - 1} points; see .*code0/short/ngspice.log"):
        run.peak(0, threshold, "short")


def test_threshold_parts_the_verdicts(code_0):
    # A second pair of runs, 2% either side of the searched threshold
    run, _, threshold, _ = code_0
    assert not spikes.passed(run.peak(0, 0.98 * threshold, "below").volts, VDD)
    assert spikes.passed(run.peak(0, 1.02 * threshold, "above").volts, VDD)


def and_alone_overlap(folder, ramp_ps, halvings=10):
    """Least overlap of ideal ramps on the AND's inputs that takes Y past 90% of VDD, by bisection."""
    models = char.kit_models(TYPICAL)
    device = {key: sizes.device(f"pe_psf_4.{key}") for key in ("mna1", "mna2", "mpa1", "mpa2", "mny", "mpy")}

    def line(name, drain, gate, source, body, key):
        entry = device[key]
        return f"x{name} {drain} {gate} {source} {body} {entry['model']} w={entry['w']}u l={entry['l']}u"

    def peak(overlap, name):
        text = "\n".join([
            "* the AND of pe_psf_4 alone", models.header, f".temp {TYPICAL.temp:g}",
            f"v_vdd vdd 0 {VDD}", f"v_tap and_tap 0 pwl(0 0 1n 0 {1000 + ramp_ps}p {VDD})",
            f"v_copy and_copy 0 pwl(0 {VDD} {1000 + overlap}p {VDD} {1000 + overlap + ramp_ps}p 0)",
            line("a1", "nd", "and_tap", "x", "0", "mna1"), line("a2", "x", "and_copy", "0", "0", "mna2"),
            line("pa1", "nd", "and_tap", "vdd", "vdd", "mpa1"), line("pa2", "nd", "and_copy", "vdd", "vdd", "mpa2"),
            line("ny", "y", "nd", "0", "0", "mny"), line("py", "y", "nd", "vdd", "vdd", "mpy"),
            f"c_y y 0 {sizes.LOADS['filter_spikes']}",
            ".control", "tran 1p 3n", "meas tran peak max v(y)", 'echo "and peak $&peak"', "quit", ".endc", ".end", ""])
        log_text, _ = char.run_ngspice(folder / name, text, models.spiceinit)
        return float(re.search(r"^and peak (\S+)$", log_text, re.M)[1])

    low, high = 0.0, 300.0
    for step in range(halvings):
        middle = (low + high) / 2
        if spikes.passed(peak(middle, f"and{step}"), VDD):
            high = middle
        else:
            low = middle
    return high


def crossing(times, values, level, rising):
    for at in range(1, len(times)):
        before, after = values[at - 1], values[at]
        if (before < level <= after) if rising else (before > level >= after):
            return times[at - 1] + (level - before) * (times[at] - times[at - 1]) / (after - before)
    raise AssertionError(f"no {'rising' if rising else 'falling'} crossing of {level} V")


def test_overlap_from_the_waves_at_the_threshold(code_0, tmp_path):
    # A second run at the threshold writes the AND's inputs out, and the
    # crossings are found here rather than by ngspice's meas.
    run, _, threshold, overlap = code_0
    text = spikes.deck("pe_psf_4", run.header, run.netlists, VDD, 0, threshold, run.load)
    text = text.replace('echo "spikes done"', "wrdata waves.txt v(x_dut.and_tap) v(x_dut.and_copy)\necho \"spikes done\"")
    char.run_ngspice(tmp_path / "waves", text, run.spiceinit, spikes.TIME_POINTS)
    rows = [[float(word) for word in row.split()] for row in (tmp_path / "waves" / "waves.txt").read_text().splitlines()]
    times, tap, copy = [row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows]
    rises, falls = crossing(times, tap, VDD / 2, True), crossing(times, copy, VDD / 2, False)
    assert overlap == pytest.approx((falls - rises) * 1e12, abs=2.0)


@pytest.mark.xfail(strict=True, reason="listed miss: the AND alone, with no wiring and 50 ps ramps, needs 40.4 ps, "
                                       "against 57.7 ps in the extracted cell at the typical corner")
def test_overlap_against_the_and_alone(code_0, tmp_path):
    # A second simulation: the NAND and inverter of the size table, no
    # wiring, driven by 50 ps ramps, about what the inverters before the AND
    # give. 30% catches a factor of two and an overlap of the wrong sign.
    overlap = code_0[3]
    assert overlap == pytest.approx(and_alone_overlap(tmp_path, 50.0), rel=0.30)


@pytest.mark.xfail(strict=True, reason="listed miss: the tap and the copy couple at the AND's inputs (0.54 fF), so "
                                       "edges 58 ps apart slow each other by about 20 ps in all, which a long pulse "
                                       "does not show (57.7 against 77.5 ps at the typical corner)")
def test_overlap_at_the_threshold_against_a_long_pulse(code_0):
    # In a long pulse the tap rises d_tap after A and the copy falls d_copy
    # after A falls, so a pulse of the threshold's width overlaps by
    # threshold + d_copy - d_tap at the AND's inputs.
    run, _, threshold, overlap = code_0
    long = 2000.0
    at_long = run.peak(0, long, "long")
    hand = at_long.overlap_ps - long + threshold
    assert overlap == pytest.approx(hand, abs=5.0)
    assert 0 < overlap < threshold
