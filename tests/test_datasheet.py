import os
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from decimal import Decimal
from pathlib import Path

import pytest

from peak_damper import cells, datasheet, liberty, sizes, verilog

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "datasheet"
TYPICAL = "typ_1p20V_3p30V_25C"
SLOW = "slow_1p08V_3p00V_125C"
CELL = "pd_dly_1"
ROW = cells.Cell(CELL, ("A", "Y", "VDD", "VSS"), ("A",), {"Y": "A"})

DEVICES = {
    "pd_dly_1.mn0": {"model": "sg13_lv_nmos", "w": 0.3, "l": 0.13, "ng": 1},
    "pd_dly_1.mp0": {"model": "sg13_lv_pmos", "w": 0.45, "l": 0.13, "ng": 2},
}

# Entry [0][1] of each fixture table: the smallest slew, 0.02 ns, and the
# second load, 0.0234 pF
POINT = (0.02, 0.0234)
RISE = {TYPICAL: 0.1101, SLOW: 0.6101}
FALL = {TYPICAL: 0.2103, SLOW: 0.7103}


def library_path(folder, corner):
    return Path(folder) / f"peak_damper_rows_{corner}.lib"


def write_view(library, cell_name, folder, load=None):
    """Verilog view of a case cell, written beside the datasheet from the case's typical Liberty."""
    views = Path(folder) / "verilog"
    verilog.write_verilog(library, cell_name, views / f"{cell_name}.v", load=load)
    return views


def generate(folder=CASES, cell=ROW, out=None, tmp_path=None):
    out = out or tmp_path / f"{cell.name}.md"
    views = write_view(library_path(CASES, TYPICAL), CELL, out.parent)
    return datasheet.write_datasheet(cell, folder, folder, views, out, devices=DEVICES)


def copy_cases(tmp_path):
    folder = tmp_path / "cases"
    shutil.copytree(CASES, folder)
    return folder


def timing_rows(text):
    """Rows of the timing table, keyed by corner and load."""
    section = text.split("## Timing", 1)[1].split("## Energy", 1)[0]
    rows = {}
    for line in section.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("| ") and cells[0] in (TYPICAL, SLOW):
            rows[(cells[0], float(cells[1]))] = {
                "rise": Decimal(cells[2]), "rise_transition": Decimal(cells[3]),
                "fall": Decimal(cells[4]), "fall_transition": Decimal(cells[5]),
            }
    return rows


# Figures

def test_fixture_entries_are_as_stated():
    for corner in (TYPICAL, SLOW):
        library = liberty.read_liberty(library_path(CASES, corner))
        timing = liberty.pin(liberty.cell(library, CELL), "Y").children("timing")[0]
        rise = liberty.table(library, timing, "cell_rise")
        fall = liberty.table(library, timing, "cell_fall")
        assert (rise.slews[0], rise.loads[1]) == POINT
        assert rise.at(0, 1) == RISE[corner]
        assert fall.at(0, 1) == FALL[corner]
        assert rise.at(1, 0) != RISE[corner]
        assert fall.at(1, 0) != FALL[corner]


def test_delays_are_the_fixture_entries(tmp_path):
    text = generate(tmp_path=tmp_path)
    assert f"at an input transition of {POINT[0]:g} ns" in text
    rows = timing_rows(text)
    for corner in (TYPICAL, SLOW):
        shown = rows[(corner, POINT[1])]
        assert shown["rise"] == Decimal(repr(RISE[corner])) * 1000
        assert shown["fall"] == Decimal(repr(FALL[corner])) * 1000


def test_every_timing_cell_follows_the_fixture_formulas(tmp_path):
    rows = timing_rows(generate(tmp_path=tmp_path))
    loads = (0.001, 0.0234, 0.108)
    assert sorted(rows) == sorted((corner, load) for corner in (TYPICAL, SLOW) for load in loads)
    for corner, offset in ((TYPICAL, 0), (SLOW, 500)):
        for index, load in enumerate(loads):
            step = Decimal(10 * index + offset)
            assert rows[(corner, load)] == {
                "rise": Decimal("100.1") + step, "rise_transition": Decimal("50.2") + step,
                "fall": Decimal("200.3") + step, "fall_transition": Decimal("60.4") + step,
            }


def view_rows(text, arc="A to Y"):
    """Rows of the table at the Verilog view's entry, keyed by corner."""
    section = text.split("## Timing", 1)[1].split("## Energy", 1)[0]
    rows = {}
    for line in section.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("| ") and cells[0] == arc:
            rows[cells[1]] = [Decimal(cell) for cell in cells[2:]]
    return rows


def test_timing_at_the_view_entry(tmp_path):
    text = generate(tmp_path=tmp_path)
    # The middle of three slews is 0.2 ns, and 0.001 pF is the load nearest four times A's 0.00123 pF,
    # which is entry [1][0] of the fixture.
    assert "The Verilog view pd_dly_1.v takes its delays at an input transition of 0.2 ns and a load of 0.001 pF" in text
    rows = view_rows(text)
    assert sorted(rows) == sorted((TYPICAL, SLOW))
    for corner, offset in ((TYPICAL, 0), (SLOW, 500)):
        step = Decimal(100 + offset)
        assert rows[corner] == [Decimal("100.1") + step, Decimal("50.2") + step, Decimal("200.3") + step,
                                Decimal("60.4") + step]


@pytest.mark.parametrize("old, new, message", [
    (None, None, "cannot read the Verilog view"),
    ("with delays at 0.2 ns input slew", "with delays at 0.2 ns slew", "first line does not state the slew and load"),
    ("with delays at 0.2 ns input slew", "with delays at 0.21 ns input slew", "has no entry at 0.21 ns and 0.001 pF"),
    ("and 0.001 pF load", "and 0.0012 pF load", "has no entry at 0.2 ns and 0.0012 pF"),
])
def test_view_entry_must_be_read(tmp_path, old, new, message):
    views = write_view(library_path(CASES, TYPICAL), CELL, tmp_path)
    view = views / f"{CELL}.v"
    if old is None:
        view.unlink()
    else:
        edit(view, old, new)
    with pytest.raises(datasheet.DatasheetError, match=re.escape(message)):
        datasheet.write_datasheet(ROW, CASES, CASES, views, tmp_path / "out.md", devices=DEVICES)


def test_other_figures(tmp_path):
    text = generate(tmp_path=tmp_path)
    assert "| A | input | signal | 1.23 | 1.17 |" in text
    assert "| VDD | inout | power |  |  |" in text
    assert "| A to Y | typ_1p20V_3p30V_25C | 10.10 | 20.10 |" in text
    assert "internal energy of one output edge, drawn from VDD. It leaves out the energy that charges the load" in text
    assert "It is therefore not the supply energy that a bench measures" in text
    assert "| A to Y | slow_1p08V_3p00V_125C | 60.10 | 70.10 |" in text
    # 210.25, 180.75, 905.35 and 744.65 pW round half up.
    assert "| `!A` | 210.3 | 905.4 |" in text
    assert "| `A` | 180.8 | 744.7 |" in text
    assert "| mean | 195.5 | 825.0 |" in text
    assert "4 sites of CoreSite wide and one row high, 1.92 um by 3.78 um. Its area is 7.2576 um2." in text
    assert "| mp0 | sg13_lv_pmos | 0.45 | 0.13 | 2 |" in text
    assert "| slow_1p08V_3p00V_125C | ss | 1.08 | 3 | 125 |" in text


@pytest.mark.parametrize("value, scale, places, shown", [
    (0.37115, 1000, 1, "371.2"),
    (0.37114999, 1000, 1, "371.1"),
    (905.35, 1, 1, "905.4"),
    (-0.000001, 1000, 2, "0.00"),
    (-0.0123, 1000, 2, "-12.30"),
    (2.5e-05, 1000, 2, "0.03"),
])
def test_rounding(value, scale, places, shown):
    assert datasheet.fixed(value, scale, places) == shown


def test_header_and_rebuild(tmp_path):
    text = generate(tmp_path=tmp_path)
    assert text.splitlines()[0].startswith("<!-- generated by peak_damper.datasheet from ")
    assert text.splitlines()[0].endswith("; do not edit -->")
    again = tmp_path / "again.md"
    generate(out=again)
    assert again.read_bytes() == (tmp_path / f"{CELL}.md").read_bytes()


# Failures

def test_missing_liberty_file(tmp_path):
    folder = copy_cases(tmp_path)
    library_path(folder, SLOW).unlink()
    with pytest.raises(datasheet.DatasheetError, match=f"peak_damper_rows_{SLOW}.lib: no such Liberty file"):
        generate(folder, tmp_path=tmp_path)


def test_missing_cell():
    with pytest.raises(datasheet.DatasheetError, match=f"peak_damper_rows_{TYPICAL}.lib: no cell pd_nocell_1"):
        datasheet.gather(replace(ROW, name="pd_nocell_1"), CASES, CASES, CASES, devices=DEVICES)


@pytest.mark.parametrize("kind, group", [
    ("cell_fall", "timing"),
    ("rise_transition", "timing"),
    ("rise_power", "internal_power"),
])
def test_missing_table(tmp_path, kind, group):
    folder = copy_cases(tmp_path)
    path = library_path(folder, SLOW)
    text, removed = re.subn(rf"\n *{kind} \(\w+\) \{{[^{{}}]*\}}", "", path.read_text())
    assert removed == 1
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=f"{path.name}:\\d+: {group} group has no {kind} table"):
        generate(folder, tmp_path=tmp_path)


@pytest.mark.parametrize("old, new, message", [
    ('index_2 ("0.001, 0.0234, 0.108, 0.3")', 'index_2 ("0.001, 0.0235, 0.108, 0.3")', "has no load of 0.0234 pF"),
    ("nom_voltage : 1.08;", "nom_voltage : 1.2;", "nom_voltage is 1.2, but corner slow_1p08V_3p00V_125C has 1.08"),
    ('leakage_power_unit : "1pW";', 'leakage_power_unit : "1nW";', "leakage_power_unit is '1nW'"),
    ("area : 7.2576;", "area : 7.5;", "area differs from"),
    ('when : "A";', 'when : "A & B";', "leakage entries differ"),
    ("slew_upper_threshold_pct_rise : 80;", "slew_upper_threshold_pct_rise : 90;", "differ, which the datasheet"),
    ("direction : input;", "direction : output;", "pins differ"),
])
def test_inconsistent_slow_library(tmp_path, old, new, message):
    folder = copy_cases(tmp_path)
    path = library_path(folder, SLOW)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(datasheet.DatasheetError, match=re.escape(message)):
        generate(folder, tmp_path=tmp_path)


def test_duplicate_arc(tmp_path):
    folder = copy_cases(tmp_path)
    path = library_path(folder, TYPICAL)
    text = path.read_text()
    start = text.index("      timing () {")
    end = text.index("      internal_power () {")
    path.write_text(text[:end] + text[start:end] + text[end:])
    with pytest.raises(datasheet.DatasheetError, match="two timing groups from A"):
        generate(folder, tmp_path=tmp_path)


def test_lef_pins_must_match(tmp_path):
    folder = copy_cases(tmp_path)
    lef = folder / f"{CELL}.lef"
    lef.write_text(lef.read_text().replace("PIN Y", "PIN Z").replace("END Y", "END Z"))
    with pytest.raises(datasheet.DatasheetError, match=r"signal pins \['A', 'Z'\] differ"):
        generate(folder, tmp_path=tmp_path)


@pytest.mark.parametrize("size, message", [
    ("2.4", "area 7.2576 is not the LEF size 2.4 by 3.78"),
    ("1.9", "SIZE 1.9 BY 3.78 is not a whole number of CoreSite sites"),
])
def test_lef_size_must_match(tmp_path, size, message):
    folder = copy_cases(tmp_path)
    lef = folder / f"{CELL}.lef"
    lef.write_text(lef.read_text().replace("SIZE 1.92 BY 3.78", f"SIZE {size} BY 3.78"))
    with pytest.raises(datasheet.DatasheetError, match=re.escape(message)):
        generate(folder, tmp_path=tmp_path)


@pytest.mark.parametrize("area, fails", [
    ("7.25765", False),
    ("7.2578", True),
])
def test_liberty_area_may_differ_by_its_sixth_digit(tmp_path, area, fails):
    # 7.2576 um2 is 1.92 um by 3.78 um. Liberty keeps six significant digits.
    folder = copy_cases(tmp_path)
    for corner in (TYPICAL, SLOW):
        path = library_path(folder, corner)
        path.write_text(path.read_text().replace("area : 7.2576;", f"area : {area};"))
    if fails:
        with pytest.raises(datasheet.DatasheetError, match="is not the LEF size"):
            generate(folder, tmp_path=tmp_path)
    else:
        generate(folder, tmp_path=tmp_path)


def test_cell_without_devices(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no device of pd_dly_1"):
        datasheet.write_datasheet(ROW, CASES, CASES, write_view(library_path(CASES, TYPICAL), CELL, tmp_path),
                                  tmp_path / "out.md", devices={})


def test_command_line_reports_errors(tmp_path):
    command = [sys.executable, "-m", "peak_damper.datasheet", "--cell", "pd_nocell_1", "--lib-dir", str(CASES),
               "--lef-dir", str(CASES), "--verilog-dir", str(CASES), "--out", "pd_nocell_1.md"]
    result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True,
                            env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "peak_damper.datasheet: " in result.stderr
    assert "no cell pd_nocell_1" in result.stderr
    assert not (tmp_path / "pd_nocell_1.md").exists()


def test_site_that_no_lef_defines_ends_in_the_modules_error(tmp_path):
    folders = {}
    for kind in ("lib", "lef", "verilog"):
        folders[kind] = tmp_path / kind
        shutil.copytree(ROOT / "views" / kind, folders[kind])
    edit(folders["lef"] / "pe_sfdly_1.lef", "  SITE CoreSite ;", "  SITE nokit_site ;")
    command = [sys.executable, "-m", "peak_damper.datasheet", "--cell", "pe_sfdly_1", "--lib-dir", str(folders["lib"]),
               "--lef-dir", str(folders["lef"]), "--verilog-dir", str(folders["verilog"]), "--out", "pe_sfdly_1.md"]
    result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True,
                            env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin",
                                 "PDK_ROOT": os.environ.get("PDK_ROOT", "")})
    assert result.returncode == 1
    assert result.stderr.startswith("peak_damper.datasheet: "), result.stderr
    assert "MACRO pe_sfdly_1 sits on SITE nokit_site, which neither the file nor" in result.stderr
    assert "sg13g2_stdcell.lef defines" in result.stderr
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "pe_sfdly_1.md").exists()


def test_site_comes_from_the_kit_lef_when_the_file_has_none(tmp_path):
    folder = copy_cases(tmp_path)
    edit(folder / f"{CELL}.lef", "SITE CoreSite\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.48 BY 3.78 ;\nEND CoreSite\n", "")
    text = generate(folder, tmp_path=tmp_path)
    assert "4 sites of CoreSite wide and one row high, 1.92 um by 3.78 um." in text


def test_site_with_an_unreadable_kit_lef(tmp_path, monkeypatch):
    folder = copy_cases(tmp_path)
    edit(folder / f"{CELL}.lef", "  SITE CoreSite ;", "  SITE nokit_site ;")
    form = replace(datasheet.LIBRARIES["rows"], site_lef=lambda: Path("/nonexistent/nokit/sg13g2_stdcell.lef"))
    monkeypatch.setitem(datasheet.LIBRARIES, "rows", form)
    with pytest.raises(datasheet.DatasheetError, match="sits on SITE nokit_site, which the file does not define, "
                                                       "and the kit's LEF cannot be read: .*nokit"):
        generate(folder, tmp_path=tmp_path)


# Committed copy
# Committed copy

def test_committed_datasheet_matches_the_build(tmp_path):
    inputs = [ROOT / "build" / "lib" / f"peak_damper_rows_{corner}.lib" for corner in (TYPICAL, SLOW)]
    inputs += [ROOT / "build" / "lef" / "pe_sfdly_1.lef", ROOT / "build" / "verilog" / "pe_sfdly_1.v"]
    missing = [str(path.relative_to(ROOT)) for path in inputs if not path.is_file()]
    assert not missing, f"run make first: {', '.join(missing)} not built"
    out = tmp_path / "pe_sfdly_1.md"
    command = [sys.executable, "-m", "peak_damper.datasheet", "--cell", "pe_sfdly_1", "--lib-dir", "build/lib",
               "--lef-dir", "build/lef", "--verilog-dir", "build/verilog", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert out.read_bytes() == (ROOT / "doc" / "datasheets" / "pe_sfdly_1.md").read_bytes()


# Setting pins

SELECT = CASES.parent / "datasheet_select"
SELECT_CELL = "pd_psf_1"
SELECT_ROW = cells.Cell(SELECT_CELL, ("A", "S0", "S1", "Y", "VDD", "VSS"), ("A",), {"Y": "A"}, sides=("S0", "S1"))
SELECT_DEVICES = {"pd_psf_1.mn0": {"model": "sg13_lv_nmos", "w": 0.3, "l": 0.13, "ng": 1}}
STATES = ("!S0 & !S1", "S0 & !S1", "!S0 & S1", "S0 & S1")


def generate_select(tmp_path, folder=SELECT):
    views = write_view(library_path(SELECT, TYPICAL), SELECT_CELL, tmp_path)
    return datasheet.write_datasheet(SELECT_ROW, folder, folder, views, tmp_path / f"{SELECT_CELL}.md",
                                     devices=SELECT_DEVICES)


def select_rows(text, section, columns):
    """Body rows of a section's tables, keyed by their first columns."""
    lines = [line for line in text.split(f"## {section}", 1)[1].split("\n## ", 1)[0].splitlines() if line.startswith("| ")]
    rows = {}
    for line, following in zip(lines, lines[1:] + [""]):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0] != "---" and not following.startswith("| ---"):
            rows[tuple(cells[:columns])] = cells[columns:]
    return rows


def test_setting_pins_are_listed(tmp_path):
    text = generate_select(tmp_path)
    assert "| S0 | input | setting | 2.10 | 1.90 |" in text
    assert "| S1 | input | setting | 2.20 | 2.00 |" in text
    assert "| A | input | signal | 1.50 | 1.40 |" in text
    assert "The setting pins S0 and S1 are static. The code 2 S1 + S0 selects" in text


def test_timing_has_a_row_per_code(tmp_path):
    rows = {key: value for key, value in select_rows(generate_select(tmp_path), "Timing", 4).items()
            if key[0] != "A to Y"}
    loads = (0.001, 0.0234, 0.108)
    assert len(rows) == 4 * 2 * len(loads)
    for corner, offset in ((TYPICAL, 0), (SLOW, 500)):
        for code, state in enumerate(STATES):
            for index, load in enumerate(loads):
                shown = [Decimal(cell) for cell in rows[(str(code), f"`{state}`", corner, f"{load:g}")]]
                step = Decimal(10 * index + offset)
                assert shown == [Decimal("500.1") + 400 * code + step, Decimal("50.2") + code + step,
                                 Decimal("100.3") + code + step, Decimal("60.4") + code + step]


def test_view_entry_has_a_row_per_code(tmp_path):
    text = generate_select(tmp_path)
    # One slew, and 0.001 pF is the load nearest four times A's 0.0015 pF
    assert "takes its delays at an input transition of 0.02 ns and a load of 0.001 pF" in text
    rows = {key: value for key, value in select_rows(text, "Timing", 4).items() if key[0] == "A to Y"}
    assert len(rows) == 4 * 2
    for corner, offset in ((TYPICAL, 0), (SLOW, 500)):
        for code, state in enumerate(STATES):
            shown = [Decimal(cell) for cell in rows[("A to Y", str(code), f"`{state}`", corner)]]
            assert shown == [Decimal("500.1") + 400 * code + offset, Decimal("50.2") + code + offset,
                             Decimal("100.3") + code + offset, Decimal("60.4") + code + offset]


def test_energy_and_leakage_per_state(tmp_path):
    text = generate_select(tmp_path)
    energy = select_rows(text, "Energy", 4)
    assert energy[("A to Y", "2", "`!S0 & S1`", TYPICAL)] == ["12.10", "22.10"]
    assert energy[("A to Y", "3", "`S0 & S1`", SLOW)] == ["63.10", "73.10"]
    assert len([key for key in energy if key[0] == "A to Y"]) == 8
    assert "| S0 | typ_1p20V_3p30V_25C | 3.10 | 1.20 |" in text
    assert "| S1 | slow_1p08V_3p00V_125C | 4.60 | 1.80 |" in text
    assert "| `!A & S0 & S1` | 160.0 | 560.0 |" in text
    assert "| mean | 135.0 | 535.0 |" in text


@pytest.mark.parametrize("group, message", [
    ("timing", "pin Y has no timing from A when S0 & !S1"),
    ("internal_power", "pin Y has no internal_power from A when S0 & !S1"),
])
def test_missing_state_fails(tmp_path, group, message):
    folder = tmp_path / "cases"
    shutil.copytree(SELECT, folder)
    path = library_path(folder, SLOW)
    text = path.read_text()
    # The timing group of a state comes first, then its internal_power group
    marks = [found.start() for found in re.finditer(re.escape('when : "S0 & !S1";'), text)]
    at = marks[0 if group == "timing" else 1]
    start = text.rindex(f"      {group} () {{", 0, at)
    end = text.index("\n      }\n", at) + len("\n      }\n")
    path.write_text(text[:start] + text[end:])
    with pytest.raises(datasheet.DatasheetError, match=re.escape(message)):
        generate_select(tmp_path, folder)
    assert not (tmp_path / f"{SELECT_CELL}.md").exists()


@pytest.mark.parametrize("old, new, message", [
    ('when : "S0 & S1";', 'when : "S0 & S2";', "names 'S2', which is not one of S0, S1"),
    ('when : "S0 & S1";', 'when : "S1";', "does not set every one of S0, S1"),
    ('when : "S0 & S1";', "", "no when, though S0, S1 select the timing"),
    ('when : "S0 & S1";', 'when : "!S0 & S1";', "two timing groups from A when !S0 & S1"),
])
def test_garbled_state_fails(tmp_path, old, new, message):
    folder = tmp_path / "cases"
    shutil.copytree(SELECT, folder)
    path = library_path(folder, TYPICAL)
    text = path.read_text()
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(datasheet.DatasheetError, match=re.escape(message)):
        generate_select(tmp_path, folder)


def test_committed_datasheet_matches_the_committed_views(tmp_path):
    out = tmp_path / "pe_sfdly_1.md"
    datasheet.write_datasheet("pe_sfdly_1", ROOT / "views" / "lib", ROOT / "views" / "lef", ROOT / "views" / "verilog",
                              out)
    committed = (ROOT / "doc" / "datasheets" / "pe_sfdly_1.md").read_text()
    assert out.read_text().split("\n", 1)[1] == committed.split("\n", 1)[1]


# Pad-ring cells

PAD_CASES = CASES.parent / "datasheet_pad"
PAD = cells.Cell("ideal_pad", ("A", "VB", "PAD", "VDD", "IOVDD", "VSS"), ("A",), {"PAD": "A"},
                 rails=(("IOVDD", "vddio"),), biases=(("VB", "IOVDD", 1.0),), swing="IOVDD", library="ring")
PAD_DEVICES = {
    "ideal_pad.mn0": {"model": "sg13_lv_nmos", "w": 1.0, "l": 0.13, "ng": 1},
    "ideal_pad.mpf": {"model": "sg13_hv_pmos", "w": 110.0, "l": 0.6, "ng": 16},
}
PAD_LOADS = (1.0, 5.0, 10.0)

# Read by hand from the cases: cell_rise and rise_power at 0.0186 ns and 5 pF
PAD_RISE = {TYPICAL: "3.46177", SLOW: "3.46385"}
PAD_RISE_ENERGY = {TYPICAL: "-0.157983", SLOW: "-0.131519"}


def ring_path(folder, corner):
    return Path(folder) / f"peak_damper_ring_{corner}.lib"


def generate_pad(tmp_path, folder=PAD_CASES, entry=PAD, limits=datasheet.LIMITS):
    views = write_view(ring_path(PAD_CASES, TYPICAL), PAD.name, tmp_path, load=5.0)
    return datasheet.write_datasheet(entry, folder, folder, views, tmp_path / f"{entry.name}.md", limits=limits,
                                     devices=PAD_DEVICES)


def copy_pad_cases(tmp_path):
    folder = tmp_path / "cases"
    shutil.copytree(PAD_CASES, folder)
    return folder


def edit(path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) == count, f"{old!r} is in {path.name} {text.count(old)} times"
    path.write_text(text.replace(old, new))


def test_pad_cases_name_their_generator():
    for corner in (TYPICAL, SLOW):
        first = ring_path(PAD_CASES, corner).read_text().splitlines()[0]
        assert first.startswith("/* generated by tests/cases/datasheet_pad/make_cases.py with peak_damper.characterize")


def test_pad_figure_is_its_liberty_entry(tmp_path):
    for corner in (TYPICAL, SLOW):
        library = liberty.read_liberty(ring_path(PAD_CASES, corner))
        timing = liberty.pin(liberty.cell(library, "ideal_pad"), "PAD").children("timing")[0]
        rise = liberty.table(library, timing, "cell_rise")
        assert rise.at(0, rise.loads.index(5.0)) == float(PAD_RISE[corner])
    rows = timing_rows(generate_pad(tmp_path))
    # 3.46385 ns reads 3463.9 ps, rounded half up.
    assert rows[(TYPICAL, 5.0)]["rise"] == Decimal("3461.8")
    assert rows[(SLOW, 5.0)]["rise"] == Decimal("3463.9")


def test_pad_view_entry_is_its_liberty_entry(tmp_path):
    text = generate_pad(tmp_path)
    # The cases have two slews, so the middle one is the second.
    assert "takes its delays at an input transition of 0.3294 ns and a load of 5 pF" in text
    shown = view_rows(text, "A to PAD")
    for corner in (TYPICAL, SLOW):
        library = liberty.read_liberty(ring_path(PAD_CASES, corner))
        timing = liberty.pin(liberty.cell(library, "ideal_pad"), "PAD").children("timing")[0]
        expected = []
        for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            table = liberty.table(library, timing, kind)
            expected.append(Decimal(datasheet.fixed(table.at(table.slews.index(0.3294), table.loads.index(5.0)), 1000, 1)))
        assert shown[corner] == expected


def test_pad_shows_the_ring_loads(tmp_path):
    text = generate_pad(tmp_path)
    assert sorted(timing_rows(text)) == sorted((corner, load) for corner in (TYPICAL, SLOW) for load in PAD_LOADS)
    assert "at an input transition of 0.0186 ns and a load of 5 pF." in text
    for corner in (TYPICAL, SLOW):
        energy = Decimal(PAD_RISE_ENERGY[corner]) * 1000
        assert f"| A to PAD | {corner} | {energy.quantize(Decimal('0.01'))} | 0.00 |" in text


def test_pad_supplies_bias_and_thresholds(tmp_path):
    text = generate_pad(tmp_path)
    pins = text.split("## Pins", 1)[1].split("## Size", 1)[0]
    assert [line.split("|")[1].strip() for line in pins.splitlines() if line.startswith("| ")][2:] == \
        ["A", "VB", "PAD", "VDD", "IOVDD", "VSS"]
    assert "| A | input | signal | 2.00 | 2.00 |" in text
    assert "| VB | input | bias |  |  |" in text
    assert "| IOVDD | inout | power |  |  |" in text
    assert "VDD is the core supply, at the corner's VDD, and IOVDD supplies the output PAD, at the corner's VDDIO." in text
    assert "VB is a bias input without timing. The Liberty files are characterised with VB at IOVDD." in text
    assert "A swings to VDD and PAD to IOVDD, so the input thresholds are shares of VDD and the output " \
           "thresholds shares of IOVDD." in text
    assert "drawn from VDD and IOVDD together. It leaves out the energy that charges the load" in text
    assert "must not be compared" in text
    assert "80 sites of sg13g2_ioSite wide and as high as the ring, 80 um by 180 um. Its area is 14400 um2." in text
    assert "| mn0 | sg13_lv_nmos | 1 | 0.13 | 1 |" in text
    assert "| mpf | sg13_hv_pmos | 110 | 0.6 | 16 |" in text


def test_pe_iopad_ws_bias_in_words():
    entry = cells.cell("pe_iopad_ws")
    text = " ".join(datasheet.bias_sentences(entry, ["VBN", "VBP"]))
    assert "characterised with VBN at IOVDD and VBP at VSS. This is bias code 0" in text
    assert "from the pad_ring bench" in text
    assert "pe_iopad_ws" in datasheet.DESCRIPTIONS


def test_pe_iopad_ws_protection_names_its_clamps():
    text = datasheet.PROTECTION["pe_iopad_ws"]
    for key, gate in (("pe_iopad_ws.mcp", "IOVDD"), ("pe_iopad_ws.mcn", "VSS")):
        entry = sizes.DEVICES[key]
        assert f"an {entry['model']} with its gate on {gate}" in text
        assert f"{entry['w']:g} um wide each" in text
    assert "no discharge rating until the clamp's discharge case runs" in text


def test_conditions_name_a_load_of_the_row_liberty_and_a_setting():
    text = datasheet.CONDITIONS["pe_psf_4"]
    library = liberty.read_liberty(ROOT / "views" / "lib" / f"peak_damper_rows_{TYPICAL}.lib")
    timing = liberty.pin(liberty.cell(library, "pe_psf_4"), "Y").children("timing")[0]
    assert 0.0234 in liberty.table(library, timing, "cell_rise").loads
    assert "at the Liberty's 0.0234 pF entry pulses of 1.1 times the 450 ps setting are lost" in text
    assert "The thresholds are those into 5 fF." in text


def test_committed_datasheets_state_their_conditions():
    filter_sheet = (ROOT / "doc" / "datasheets" / "pe_psf_4.md").read_text()
    paragraphs = filter_sheet.split("\n\n")
    assert paragraphs[1].startswith("In pe_psf_4 the output Y follows the input A")
    assert paragraphs[2] == datasheet.CONDITIONS["pe_psf_4"]
    pad_sheet = (ROOT / "doc" / "datasheets" / "pe_iopad_ws.md").read_text()
    assert f"## Supply order\n\n{datasheet.SUPPLY_ORDER['pe_iopad_ws']}\n" in pad_sheet


def test_cell_table_picks_the_ring_library():
    with pytest.raises(datasheet.DatasheetError, match=f"peak_damper_ring_{TYPICAL}.lib: no such Liberty file"):
        datasheet.gather("pe_iopad_ws", CASES, CASES, CASES)


def test_missing_ring_liberty(tmp_path):
    folder = copy_pad_cases(tmp_path)
    ring_path(folder, SLOW).unlink()
    with pytest.raises(datasheet.DatasheetError, match=f"peak_damper_ring_{SLOW}.lib: no such Liberty file"):
        generate_pad(tmp_path, folder)
    assert not (tmp_path / "ideal_pad.md").exists()


@pytest.mark.parametrize("old, new, count, message", [
    ("cell (ideal_pad)", "cell (other_pad)", 1, f"peak_damper_ring_{SLOW}.lib: no cell ideal_pad"),
    ('"0.5, 1, 2, 5, 10"', '"0.5, 1, 2, 4, 10"', 6, "has no load of 5 pF"),
    ('"0.5, 1, 2, 5, 10"', '"0.5, 1, 2, 5, 9"', 6, "has no load of 10 pF"),
    ("      is_analog : true;\n", "", 1, "bias pin VB is not marked is_analog"),
    ("voltage_map (IOVDD, 3);", "voltage_map (IOVDD, 3.3);", 1, f"pg_pin IOVDD is at 3.3 V, but corner {SLOW} has 3 V"),
    ("  voltage_map (IOVDD, 3);\n", "", 1, "no voltage_map for IOVDD"),
    ("related_power_pin : IOVDD;\n      related_ground_pin : VSS;\n      is_pad", "related_power_pin : VDD;\n"
     "      related_ground_pin : VSS;\n      is_pad", 1, "pin PAD: related_power_pin is VDD, but the cell table gives IOVDD"),
])
def test_garbled_ring_liberty(tmp_path, old, new, count, message):
    folder = copy_pad_cases(tmp_path)
    edit(ring_path(folder, SLOW), old, new, count)
    with pytest.raises(datasheet.DatasheetError, match=re.escape(message)):
        generate_pad(tmp_path, folder)


def test_missing_vddio(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="corner typ_without_vddio has no params.vddio"):
        generate_pad(tmp_path, limits=CASES.parent / "pad_no_vddio.toml")


def test_analog_pin_must_be_a_bias_of_the_cell_table(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="pin VB is marked is_analog, but the cell table holds no bias"):
        generate_pad(tmp_path, entry=replace(PAD, biases=()))


@pytest.mark.parametrize("old, new, message", [
    ("SITE sg13g2_ioSite ;", "SITE nokit_ioSite ;", "sits on SITE nokit_ioSite, which neither the file nor"),
    ("PIN IOVDD\n    DIRECTION INOUT ;\n    USE POWER ;", "PIN IOVDD\n    DIRECTION INOUT ;\n    USE SIGNAL ;",
     "signal pins ['A', 'IOVDD', 'PAD', 'VB'] differ"),
])
def test_garbled_pad_lef(tmp_path, old, new, message):
    folder = copy_pad_cases(tmp_path)
    edit(folder / "ideal_pad.lef", old, new)
    with pytest.raises(datasheet.DatasheetError, match=re.escape(message)):
        generate_pad(tmp_path, folder)
