import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from peak_damper import cells
from peak_damper import characterize as char

CASES = Path(__file__).parent / "cases"
KIT_LIB = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{}.lib"
KIT_CORNERS = {"typ_1p20V_3p30V_25C": "typ_1p20V_25C", "slow_1p08V_3p00V_125C": "slow_1p08V_125C"}

# Ideal buffer of tests/cases/ideal_buffer.spice
UP_OHM = 10e3
DOWN_OHM = 4e3
INPUT_PF = 0.002
LEAK_OHM = 10e6

PLAIN = char.Models("", "set num_threads=1\n")
CORNER = char.Corner("plain_1p20V_25C", "tt", 1.2, 25)


def buffer(name):
    return cells.Cell(name, ("A", "Y", "VDD", "VSS"), ("A",), {"Y": "A"}, settle_ns_per_pf=100)


def characterize_case(tmp_path, name, slews=(0.0966,), loads=(0.039,), **options):
    return char.characterize([(buffer(name), CASES / f"{name}.spice")], tmp_path / "lib", [CORNER], jobs=2,
                             work=tmp_path / "work", slews=slews, loads=loads, models=lambda corner: PLAIN,
                             areas={name: 1.0}, **options)


def kit_table(cell, corner, kind):
    text = Path(os.path.expandvars(KIT_LIB.format(KIT_CORNERS[corner]))).read_text()
    body = text[text.index(f"cell ({cell})"):]
    values = re.search(rf"\b{kind} \(\w+\) \{{.*?values \((.*?)\);", body, re.S)[1]
    return np.array(re.findall(r"[-+\d.eE]+", values), float).reshape(len(char.SLEWS_NS), len(char.LOADS_PF))


def liberty_tables(text, kind):
    found = re.findall(rf"\b{kind} \(\w+\) \{{.*?values \((.*?)\);", text, re.S)
    return [np.array(re.findall(r"[-+\d.eE]+", values), float) for values in found]


# Grid and inputs

@pytest.mark.parametrize("slews, loads", [
    ((2.5074 * 1.001,), (0.039,)),
    ((0.0186 * 0.999,), (0.039,)),
    ((0.0966,), (0.3 * 1.001,)),
])
def test_point_past_the_table_range_fails(tmp_path, slews, loads):
    with pytest.raises(char.CharacterizeError, match="outside the table's range"):
        characterize_case(tmp_path, "ideal_buffer", slews, loads)
    assert not (tmp_path / "lib").exists()


def test_missing_netlist_fails(tmp_path, capsys):
    with pytest.raises(char.CharacterizeError, match="netlist of ideal_buffer not found"):
        char.characterize([(buffer("ideal_buffer"), tmp_path / "none.spice")], tmp_path / "lib", [CORNER],
                          models=lambda corner: PLAIN, areas={"ideal_buffer": 1.0})

    status = char.main(["--cell", "pe_sfdly_1", "--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "lib")])
    assert status == 1
    assert "netlist of pe_sfdly_1 not found" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


def test_netlist_port_order_must_match_cell_table(tmp_path):
    swapped = cells.Cell("ideal_buffer", ("Y", "A", "VDD", "VSS"), ("A",), {"Y": "A"})
    with pytest.raises(char.CharacterizeError, match="has ports A Y VDD VSS"):
        char.check_netlist(swapped, CASES / "ideal_buffer.spice")


def test_wrong_kit_in_limits_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kit = "nokit"\n[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    with pytest.raises(char.CharacterizeError, match="names kit 'nokit'"):
        char.load_corners(limits)


def test_unknown_corner_fails():
    with pytest.raises(char.CharacterizeError, match="no corner typ_9V"):
        char.pick_corners(["typ_9V"])


def test_corners_come_from_limits_file():
    corners = char.load_corners()
    slow = corners["slow_1p08V_3p00V_125C"]
    assert (slow.process, slow.vdd, slow.temp, slow.res, slow.cap) == ("ss", 1.08, 125, "wcs", "wcs")
    assert corners["typ_1p20V_3p30V_25C"].process == "tt"


def test_area_from_lef(tmp_path):
    lef = tmp_path / "ideal_buffer.lef"
    lef.write_text("MACRO ideal_buffer\n  CLASS CORE ;\n  SIZE 3.84 BY 3.78 ;\nEND ideal_buffer\n")
    assert cells.area(buffer("ideal_buffer"), lef) == pytest.approx(3.84 * 3.78)
    with pytest.raises(cells.CellError, match="no LEF at"):
        cells.area(buffer("ideal_buffer"), tmp_path / "none.lef")


# Failed runs

def test_failed_ngspice_run_writes_no_liberty(tmp_path):
    with pytest.raises(char.CharacterizeError, match="ngspice failed.*no_such_part"):
        characterize_case(tmp_path, "broken_buffer")
    assert not list((tmp_path / "lib").glob("*.lib"))


def test_unmeasured_point_writes_no_liberty(tmp_path):
    with pytest.raises(char.CharacterizeError, match="slew 0.0966 ns, load 0.039 pF unmeasured"):
        characterize_case(tmp_path, "stuck_buffer")
    assert not list((tmp_path / "lib").glob("*.lib"))


def test_timed_out_run_writes_no_liberty(tmp_path):
    with pytest.raises(char.CharacterizeError, match="timed out"):
        characterize_case(tmp_path, "ideal_buffer", timeout=0.001)
    assert not list((tmp_path / "lib").glob("*.lib"))


# Measurements against a hand calculation

@pytest.mark.parametrize("edge, ohms", [("rise", UP_OHM), ("fall", DOWN_OHM)])
def test_ideal_buffer_against_rc(tmp_path, edge, ohms):
    slew, load = 0.0966, 0.039
    point, = char.sweep(buffer("ideal_buffer"), CASES / "ideal_buffer.spice", CORNER, char.Arc("A", "Y", edge),
                        [(slew, load)], tmp_path / edge, PLAIN)
    tau = ohms * load * 1e-12 * 1e9
    print(f"{edge}: delay {point.delay:.5f} ns against {math.log(2) * tau:.5f} ns, "
          f"transition {point.transition:.5f} ns against {math.log(4) * tau:.5f} ns")
    assert point.delay == pytest.approx(math.log(2) * tau, rel=0.02)
    assert point.transition == pytest.approx(math.log(4) * tau, rel=0.02)
    assert point.capacitance == pytest.approx(INPUT_PF, rel=0.02)
    assert point.leakage == pytest.approx(CORNER.vdd**2 / LEAK_OHM * 1e12, rel=0.01)
    # Switches and a resistor have no internal energy once leakage and the load are taken out
    assert abs(point.energy) < 0.01 * load * CORNER.vdd**2


# Liberty readers

@pytest.fixture(scope="module")
def ideal_library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal")
    return characterize_case(folder, "ideal_buffer", slews=(0.0186, 0.3294), loads=(0.001, 0.108))[CORNER.name]


def test_liberty_names_and_contents(ideal_library):
    text = ideal_library.read_text()
    assert ideal_library.name == f"peak_damper_rows_{CORNER.name}.lib"
    first, second = text.splitlines()[:2]
    assert first.startswith("/* generated by peak_damper.characterize")
    assert second == f"library (peak_damper_rows_{CORNER.name}) {{"
    assert 'when : "A";' in text and 'when : "!A";' in text
    assert "pg_pin" not in text
    rise, = liberty_tables(text, "cell_rise")
    fall, = liberty_tables(text, "cell_fall")
    loads = np.tile([0.001, 0.108], 2)
    # At 1 fF the time constant is 4 ps, shorter than the step, so 1 ps is allowed there
    assert rise == pytest.approx(math.log(2) * UP_OHM * loads * 1e-3, rel=0.02, abs=0.001)
    assert fall == pytest.approx(math.log(2) * DOWN_OHM * loads * 1e-3, rel=0.02, abs=0.001)


def test_liberty_reads_in_opensta(ideal_library, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {ideal_library}\nputs [get_full_name [get_lib_cells */ideal_buffer]]\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert "ideal_buffer" in output
    assert not re.search(r"warning|error", output, re.I), output


def test_liberty_reads_in_yosys(ideal_library):
    done = subprocess.run(["yosys", "-p", f"read_liberty -lib {ideal_library}"], capture_output=True, text=True, timeout=60)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert not re.search(r"warning|error", output, re.I), output


# Kit cell against the kit's Liberty

def test_kit_delay_gate_at_one_point(tmp_path):
    entry = cells.cell("sg13g2_dlygate4sd3_1")
    corner = char.load_corners()["typ_1p20V_3p30V_25C"]
    row, column = 2, 2
    slew, load = char.SLEWS_NS[row], char.LOADS_PF[column]
    for edge in char.EDGES:
        point, = char.sweep(entry, entry.netlist_path(), corner, char.Arc("A", "X", edge), [(slew, load)], tmp_path / edge)
        for kind, value in ((f"cell_{edge}", point.delay), (f"{edge}_transition", point.transition)):
            kit = kit_table(entry.name, corner.name, kind)[row, column]
            print(f"{kind} at {slew} ns, {load} pF: {value:.5f} ns, kit {kit:.5f} ns, {100 * (value / kit - 1):+.1f}%")
            assert value == pytest.approx(kit, rel=0.25)


@pytest.mark.slow
def test_kit_delay_gate_whole_library(tmp_path):
    entry = cells.cell("sg13g2_dlygate4sd3_1")
    written = char.characterize([(entry.name, entry.netlist_path())], tmp_path / "lib", work=tmp_path / "work")
    for corner, path in written.items():
        text = path.read_text()
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
            mine, = liberty_tables(text, kind)
            ratio = mine / kit_table(entry.name, corner, kind).ravel()
            print(f"{corner} {kind}: median {np.median(ratio):.3f} of the kit, {ratio.min():.3f} to {ratio.max():.3f}")
            assert 0.8 < np.median(ratio) < 1.25
        script = tmp_path / "read.tcl"
        script.write_text(f"read_liberty {path}\n")
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True, timeout=60)
        assert not re.search(r"warning|error", done.stdout + done.stderr, re.I)
