import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from peak_damper import cells
from peak_damper import characterize as char
from peak_damper import kit, liberty

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
KIT_LIB = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{}.lib"
KIT_CORNERS = {"typ_1p20V_3p30V_25C": "typ_1p20V_25C", "slow_1p08V_3p00V_125C": "slow_1p08V_125C"}

# Ideal buffer of tests/cases/ideal_buffer.spice
UP_OHM = 10e3
DOWN_OHM = 4e3
INPUT_PF = 0.002
LEAK_OHM = 10e6

# Ideal select of tests/cases/ideal_select.spice. Code 2 S1 + S0 gives a pull-up of
# 40k / (code + 1), S0 charges 5 fF from VDD on its rise, and S1 adds a 20 Mohm leak.
SELECT_UP_OHM = 40e3
SELECT_CHARGE_PF = 0.005
SIDE_PF = {"S0": 0.001, "S1": 0.003}
SIDE_LEAK_OHM = 20e6
WHENS = ("!S0 & !S1", "S0 & !S1", "!S0 & S1", "S0 & S1")

PLAIN = char.Models("", "set num_threads=1\n")
CORNER = char.Corner("plain_1p20V_25C", "tt", 1.2, 25)


def buffer(name):
    return cells.Cell(name, ("A", "Y", "VDD", "VSS"), ("A",), {"Y": "A"}, settle_ns_per_pf=100)


def select(sides=("S0", "S1")):
    return cells.Cell("ideal_select", ("A", "S0", "S1", "Y", "VDD", "VSS"), ("A",), {"Y": "A"}, sides=sides, settle_ns_per_pf=250)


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


POINTS = [(0.0186, 0.001), (0.0186, 0.0234), (0.0966, 0.001), (0.0966, 0.0234), (0.174, 0.001)]


@pytest.mark.parametrize("case, count, message", [
    ("sweep_two_unmeasured", 4, "ngspice left slew 0.0186 ns, load 0.0234 pF and 1 more point unmeasured; see LOG"),
    ("sweep_two_unmeasured", 5, "ngspice left slew 0.0186 ns, load 0.0234 pF and 2 more points unmeasured; see LOG"),
    ("sweep_two_unmeasured", 2, "ngspice left slew 0.0186 ns, load 0.0234 pF unmeasured; see LOG"),
    ("sweep_unmeasured_error", 3,
     "ngspice left slew 0.0186 ns, load 0.0234 pF and 1 more point unmeasured (measure tdelay failed); see LOG"),
])
def test_unmeasured_points_are_named_whole(case, count, message):
    text = (CASES / f"{case}.txt").read_text()
    with pytest.raises(char.CharacterizeError) as caught:
        char.parse_points(text, POINTS[:count], "LOG")
    assert str(caught.value) == message


def test_measured_points_are_read_in_order():
    text = (CASES / "sweep_two_unmeasured.txt").read_text()
    found = char.parse_points(text.replace("point 1 nan", "point 1 4.1e-10") + "point 3 4.6e-10 1.2e-10 1.3e-14 "
                              "2.1e-15 2.5e-10 1.2e-12 1.199\n", POINTS[:4], "LOG")
    assert [point["delay"] for point in found] == [3.71e-10, 4.1e-10, 4.51e-10, 4.6e-10]


def points_taken(text):
    return int(float(re.search(r"^points (\S+)$", text, re.M)[1]))


def test_run_just_past_its_time_points_fails(tmp_path):
    deck = (CASES / "rc_step.sp").read_text()
    text, _ = char.run_ngspice(tmp_path / "free", deck, PLAIN.spiceinit)
    taken = points_taken(text)
    assert 50 < taken < 1000
    text, _ = char.run_ngspice(tmp_path / "enough", deck, PLAIN.spiceinit, taken + 1)
    assert points_taken(text) == taken
    with pytest.raises(char.CharacterizeError) as caught:
        char.run_ngspice(tmp_path / "short", deck, PLAIN.spiceinit, taken - 1)
    log = tmp_path / "short" / "ngspice.log"
    assert str(caught.value) == f"ngspice stopped an analysis at its limit of {taken - 1} points; see {log}"


@pytest.mark.parametrize("limit", [0, -5, 2.5, None])
def test_limit_that_is_no_count_fails(tmp_path, limit):
    with pytest.raises(char.CharacterizeError, match="at least one time point"):
        char.run_ngspice(tmp_path, (CASES / "rc_step.sp").read_text(), PLAIN.spiceinit, limit)


@pytest.mark.parametrize("change, count", [(lambda deck: deck.replace(".control\n", ""), 0),
                                           (lambda deck: deck.replace(".control\n", ".control\n.control\n"), 2)])
def test_deck_without_one_control_block_fails(tmp_path, change, count):
    deck = change((CASES / "rc_step.sp").read_text())
    with pytest.raises(char.CharacterizeError, match=f"this one has {count}"):
        char.run_ngspice(tmp_path, deck, PLAIN.spiceinit)


def test_limit_applies_to_each_analysis_of_a_run(tmp_path):
    deck = (CASES / "rc_step.sp").read_text()
    taken = points_taken(char.run_ngspice(tmp_path / "one", deck, PLAIN.spiceinit)[0])
    twice = deck.replace("quit", "destroy all\ntran 10p 5n\nlet points = length(time)\necho \"points $&points\"\nquit")
    text, _ = char.run_ngspice(tmp_path / "two", twice, PLAIN.spiceinit, taken + 1)
    assert [int(float(found)) for found in re.findall(r"^points (\S+)$", text, re.M)] == [taken, taken]


def test_sweep_past_its_time_points_writes_no_liberty(tmp_path):
    with pytest.raises(char.CharacterizeError, match="at its limit of 20 points; see .*ngspice.log"):
        characterize_case(tmp_path, "ideal_buffer", time_points=20)
    assert not list((tmp_path / "lib").glob("*.lib"))


@dataclass(eq=False)
class FakeTask:
    arc_name: str
    fails: bool
    ran: list

    @property
    def entry(self):
        return cells.Cell("fake_cell", ("A", "Y", "VDD", "VSS"), ("A",), {"Y": "A"})

    @property
    def arc(self):
        return char.Toggle(self.arc_name)

    corner = CORNER

    def run(self):
        self.ran.append(self.arc_name)
        if self.fails:
            raise char.CharacterizeError(f"ngspice failed with exit code 1; see work/{self.arc_name}/ngspice.log")
        return [self.arc_name]


def test_first_failure_of_one_worker_keeps_its_cause():
    ran = []
    tasks = [FakeTask("S0", True, ran), FakeTask("S1", False, ran), FakeTask("S2", False, ran)]
    with pytest.raises(char.CharacterizeError) as caught:
        char.run_tasks(tasks, 1)
    assert str(caught.value) == ("fake_cell S0_toggle at plain_1p20V_25C: ngspice failed with exit code 1; "
                                 "see work/S0/ngspice.log")


def test_failure_after_a_success_keeps_its_cause():
    ran = []
    tasks = [FakeTask("S0", False, ran), FakeTask("S1", True, ran), FakeTask("S2", False, ran)]
    with pytest.raises(char.CharacterizeError, match="^fake_cell S1_toggle at plain_1p20V_25C: .* see work/S1/ngspice.log$"):
        char.run_tasks(tasks, 1)


def test_tasks_that_all_succeed_are_returned():
    ran = []
    tasks = [FakeTask(name, False, ran) for name in ("S0", "S1", "S2")]
    assert {task.arc_name: found for task, found in char.run_tasks(tasks, 2).items()} == {
        "S0": ["S0"], "S1": ["S1"], "S2": ["S2"]}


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
    assert "voltage_map (VDD, 1.2);" in text and "voltage_map (VSS, 0);" in text
    for pin, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        assert re.search(rf"pg_pin \({pin}\) \{{\s*pg_type : {kind};\s*voltage_name : {pin};", text)
    for pin in ("A", "Y"):
        assert re.search(rf"pin \({pin}\) \{{[^}}]*related_power_pin : VDD;\s*related_ground_pin : VSS;", text)
    rise, = liberty_tables(text, "cell_rise")
    fall, = liberty_tables(text, "cell_fall")
    loads = np.tile([0.001, 0.108], 2)
    # At 1 fF the time constant is 4 ps, shorter than the step, so 1 ps is allowed there
    assert rise == pytest.approx(math.log(2) * UP_OHM * loads * 1e-3, rel=0.02, abs=0.001)
    assert fall == pytest.approx(math.log(2) * DOWN_OHM * loads * 1e-3, rel=0.02, abs=0.001)


def read_in_opensta(library, cell, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\nputs [get_full_name [get_lib_cells */{cell}]]\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert cell in output
    assert not re.search(r"warning|error", output, re.I), output


def read_in_yosys(library):
    done = subprocess.run(["yosys", "-p", f"read_liberty -lib {library}"], capture_output=True, text=True)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert not re.search(r"warning|error", output, re.I), output


def test_liberty_reads_in_opensta(ideal_library, tmp_path):
    read_in_opensta(ideal_library, "ideal_buffer", tmp_path)


def test_liberty_reads_in_yosys(ideal_library):
    read_in_yosys(ideal_library)


# The built row Liberty beside the kit's, as a block reads them

def built_row_libraries():
    found = {corner: ROOT / "build" / "lib" / f"peak_damper_rows_{corner}.lib" for corner in KIT_CORNERS}
    missing = [str(path.relative_to(ROOT)) for path in found.values() if not path.is_file()]
    assert not missing, f"run make lib first: {', '.join(missing)} not built"
    return found


def quiet_run(command, script, text):
    script.write_text(text)
    done = subprocess.run([*command, str(script)], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert not re.search(r"warning|error", output, re.I), output
    return output


@pytest.mark.parametrize("corner", sorted(KIT_CORNERS))
def test_row_liberty_reads_beside_the_kits_in_opensta(corner, tmp_path):
    ours = built_row_libraries()[corner]
    kit_lib = kit.stdcell_liberty(KIT_CORNERS[corner])
    output = quiet_run(["sta", "-no_init", "-no_splash", "-exit"], tmp_path / "read.tcl",
                       f"read_liberty {kit_lib}\nread_liberty {ours}\n"
                       "foreach cell [get_lib_cells */pe_*] { puts \"cell [get_full_name $cell]\" }\n"
                       "foreach pin [get_lib_pins */pe_psf_4/*] { puts \"pin [get_full_name $pin]\" }\n")
    assert sorted(re.findall(r"^cell \S+/(\S+)$", output, re.M)) == sorted(cells.ROWS)
    # OpenSTA keeps the pg_pin groups out of the logic pins
    assert sorted(re.findall(r"^pin (\S+)$", output, re.M)) == ["A", "S0", "S1", "Y"]


def test_row_liberty_reads_beside_the_kits_in_openroad(tmp_path):
    libraries = built_row_libraries()
    lefs = [kit.tech_lef(), kit.stdcell_lef()] + [ROOT / "build" / "lef" / f"{cell}.lef" for cell in cells.ROWS]
    missing = [str(path) for path in lefs if not Path(path).is_file()]
    assert not missing, f"run make lef first: {', '.join(missing)} not built"
    lines = [f"read_lef {lef}" for lef in lefs]
    for corner in sorted(KIT_CORNERS):
        lines += [f"read_liberty {kit.stdcell_liberty(KIT_CORNERS[corner])}", f"read_liberty {libraries[corner]}"]
    lines += ["foreach cell [get_lib_cells */pe_*] { puts \"cell [get_full_name $cell]\" }"]
    output = quiet_run(["openroad", "-no_init", "-no_splash", "-exit"], tmp_path / "read.tcl", "\n".join(lines) + "\n")
    assert sorted(set(re.findall(r"^cell \S+/(\S+)$", output, re.M))) == sorted(cells.ROWS)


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
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
        assert not re.search(r"warning|error", done.stdout + done.stderr, re.I)


# Side inputs

@pytest.mark.parametrize("sides, message", [
    (("S0", "S2"), "side input S2 is not a port"),
    (("S0", "A"), "A is both a signal input and a side input"),
    (("S0", "Y"), "side input Y is an output or a supply"),
    (("S0", "S0"), "side inputs S0 S0 name a pin twice"),
    (("S0",), "ports A S0 S1 Y VDD VSS do not match"),
])
def test_garbled_side_inputs_fail(tmp_path, sides, message):
    entry = select(sides=sides)
    with pytest.raises(char.CharacterizeError, match=re.escape(message)):
        char.characterize([(entry, CASES / "ideal_select.spice")], tmp_path / "lib", [CORNER],
                          models=lambda corner: PLAIN, areas={entry.name: 1.0})
    assert not (tmp_path / "lib").exists()


@pytest.mark.parametrize("state, message", [
    ((("S0", 0),), "holds S0, and the cell's side inputs are S0 S1"),
    ((("S1", 0), ("S0", 0)), "holds S1 S0, and the cell's side inputs are S0 S1"),
    ((("S0", 0), ("S1", 2)), "holds S1 at 2, which is neither 0 nor 1"),
    ((), "holds no side input"),
])
def test_garbled_state_fails(tmp_path, state, message):
    with pytest.raises(char.CharacterizeError, match=re.escape(message)):
        char.sweep(select(), CASES / "ideal_select.spice", CORNER, char.Arc("A", "Y", "rise", state),
                   [(0.0966, 0.039)], tmp_path / "run", PLAIN)
    assert not (tmp_path / "run").exists()


def test_arcs_and_runs_per_state():
    entry = select()
    names = [arc.name for arc in char.arcs_of(entry)]
    assert names[:3] == ["A_rise_Y_rise_S0_0_S1_0", "A_fall_Y_fall_S0_0_S1_0", "A_rise_Y_rise_S0_1_S1_0"]
    assert len(set(names)) == 8
    assert [arc.when for arc in char.arcs_of(entry)[::2]] == list(WHENS)
    assert char.arcs_of(entry)[4].sdf_cond == "S0 == 1'b0 && S1 == 1'b1"
    assert [arc.name for arc in char.arcs_of(buffer("ideal_buffer"))] == ["A_rise_Y_rise", "A_fall_Y_fall"]

    text = char.deck(entry, CASES / "ideal_select.spice", CORNER, PLAIN, char.arcs_of(entry)[5], [(0.0966, 0.039)])
    assert "\nv_s0 s0 0 0\nv_s1 s1 0 1.2\n" in text
    text = char.toggle_deck(entry, CASES / "ideal_select.spice", CORNER, PLAIN, char.Toggle("S1"), 0.0186)
    assert "\nv_a a 0 0\nv_s0 s0 0 0\nv_s1 s1 0 pwl(" in text
    assert "c_y" not in text


def test_psf_row_cell():
    entry = cells.cell("pe_psf_4")
    char.check_cell(entry)
    assert entry.ports == ("A", "S0", "S1", "Y", "VDD", "VSS")
    assert entry.sides == ("S0", "S1")
    assert entry.functions == {"Y": "A"}
    assert entry.lef_path() == cells.ROOT / "build" / "lef" / "pe_psf_4.lef"
    assert len(char.arcs_of(entry)) == 8
    # Room for a 3 ns rise at no load after the slowest input ramp
    assert char.window_ns(entry, char.SLEWS_NS[-1], 0.0) > char.LEAD_NS + char.ramp_ns(char.SLEWS_NS[-1]) + 3.0


def made_up_tables(entry, drop=None, drop_side=None):
    point = char.Point(0.0966, 0.039, 0.5, 0.1, 0.01, 0.002, 100.0)
    arcs = {arc: [[point]] for arc in char.arcs_of(entry) if arc.name != drop}
    toggles = {pin: {edge: char.Switching(0.0966, 0.001, 0.001, 100.0) for edge in char.EDGES}
               for pin in entry.sides if pin != drop_side}
    return char.CellTables(entry, 1.0, (0.0966,), (0.039,), arcs, toggles)


def test_missing_state_writes_no_liberty():
    char.liberty(CORNER, [made_up_tables(select())])
    with pytest.raises(char.CharacterizeError, match=r"no A_fall_Y_fall_S0_1_S1_0 run, .* from A to Y when S0 & !S1"):
        char.liberty(CORNER, [made_up_tables(select(), drop="A_fall_Y_fall_S0_1_S1_0")])
    with pytest.raises(char.CharacterizeError, match="no rise or fall edge of side input S1"):
        char.liberty(CORNER, [made_up_tables(select(), drop_side="S1")])


@pytest.fixture(scope="module")
def select_library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("select")
    written = char.characterize([(select(), CASES / "ideal_select.spice")], folder / "lib", [CORNER], jobs=4,
                                work=folder / "work", slews=(0.0966,), loads=(0.001, 0.0234),
                                models=lambda corner: PLAIN, areas={"ideal_select": 1.0})
    return written[CORNER.name], folder / "work" / CORNER.name / "ideal_select"


def test_select_liberty_has_one_arc_per_state(select_library):
    path, work = select_library
    cell = liberty.cell(liberty.read_liberty(path), "ideal_select")
    output = liberty.pin(cell, "Y")
    timings = output.children("timing")
    powers = output.children("internal_power")
    assert [timing.attributes["when"] for timing in timings] == list(WHENS)
    assert [power.attributes["when"] for power in powers] == list(WHENS)
    assert all(group.attributes["related_pin"] == "A" for group in timings + powers)
    assert timings[2].attributes["sdf_cond"] == "S0 == 1'b0 && S1 == 1'b1"

    states = [group.attributes["when"] for group in cell.children("leakage_power")]
    assert len(states) == len(set(states)) == 8
    assert states[:2] == ["!A & !S0 & !S1", "A & !S0 & !S1"]
    values = [float(group.attributes["value"]) for group in cell.children("leakage_power")]
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(sum(values) / 8, rel=1e-5)

    assert [pin.name for pin in cell.children("pin")] == ["A", "S0", "S1", "Y"]
    for pin in ("S0", "S1"):
        group = liberty.pin(cell, pin)
        assert group.attributes["direction"] == "input"
        assert not group.children("timing")
        (power,) = group.children("internal_power")
        assert "related_pin" not in power.attributes
    folders = sorted(folder.name for folder in work.iterdir())
    assert folders == sorted([arc.name for arc in char.arcs_of(select())] + ["S0_toggle", "S1_toggle"])


def test_select_against_rc(select_library):
    path, _ = select_library
    library = liberty.read_liberty(path)
    cell = liberty.cell(library, "ideal_select")
    load = 0.0234
    for code, timing in enumerate(liberty.pin(cell, "Y").children("timing")):
        rise = liberty.table(library, timing, "cell_rise").at(0, 1)
        fall = liberty.table(library, timing, "cell_fall").at(0, 1)
        print(f"code {code}: rise {rise:.5f} ns, fall {fall:.5f} ns")
        assert rise == pytest.approx(math.log(2) * SELECT_UP_OHM / (code + 1) * load * 1e-3, rel=0.02)
        assert fall == pytest.approx(math.log(2) * DOWN_OHM * load * 1e-3, rel=0.02)

    for pin, capacitance in SIDE_PF.items():
        group = liberty.pin(cell, pin)
        for kind in ("capacitance", "rise_capacitance", "fall_capacitance"):
            assert float(group.attributes[kind]) == pytest.approx(capacitance, rel=0.02)
    assert float(liberty.pin(cell, "A").attributes["capacitance"]) == pytest.approx(INPUT_PF, rel=0.02)

    # S0 charges 5 fF to VDD on its rise, which takes C V^2 from the supply, and drains it to ground on its fall
    (power,) = liberty.pin(cell, "S0").children("internal_power")
    rise = liberty.lookup(library, power, "rise_power")[2][0][0]
    fall = liberty.lookup(library, power, "fall_power")[2][0][0]
    print(f"S0 rise {rise * 1e3:.3f} fJ, fall {fall * 1e3:.3f} fJ")
    assert rise == pytest.approx(SELECT_CHARGE_PF * CORNER.vdd**2, rel=0.02)
    assert abs(fall) < 0.02 * rise

    leakage = {group.attributes["when"]: float(group.attributes["value"]) for group in cell.children("leakage_power")}
    base = CORNER.vdd**2 / LEAK_OHM * 1e12
    assert leakage["!A & S0 & !S1"] == pytest.approx(base, rel=0.01)
    assert leakage["A & !S0 & S1"] == pytest.approx(base + CORNER.vdd**2 / SIDE_LEAK_OHM * 1e12, rel=0.01)


def test_select_liberty_reads_in_opensta(select_library, tmp_path):
    path, _ = select_library
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell [get_lib_cells */ideal_select]\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert not re.search(r"warning|error", output, re.I), output
    assert output.count("A -> Y") == 4


def test_select_liberty_reads_in_yosys(select_library):
    path, _ = select_library
    done = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert not re.search(r"warning|error", output, re.I), output


# Pads: a second supply, a bias pin and an output that swings to IOVDD

PAD_UP_OHM = 1e3
PAD_DOWN_OHM = 400.0
PAD_CORNER = char.Corner("plain_1p20V_3p30V_25C", "tt", 1.2, 25, params={"vddio": 3.3})


def pad(biases=(("VB", "IOVDD", 1.0),), rails=(("IOVDD", "vddio"),), swing="IOVDD"):
    return cells.Cell("ideal_pad", ("A", "VB", "PAD", "VDD", "IOVDD", "VSS"), ("A",), {"PAD": "A"}, rails=rails,
                      biases=biases, swing=swing, library="ring", settle_ns=1.0, settle_ns_per_pf=20)


@pytest.mark.parametrize("edge, ohms", [("rise", PAD_UP_OHM), ("fall", PAD_DOWN_OHM)])
def test_ideal_pad_against_rc(tmp_path, edge, ohms):
    slew, load = 0.0966, 1.0
    point, = char.sweep(pad(), CASES / "ideal_pad.spice", PAD_CORNER, char.Arc("A", "PAD", edge), [(slew, load)],
                        tmp_path / edge, PLAIN)
    tau = ohms * load * 1e-12 * 1e9
    # The output's thresholds are shares of IOVDD. At half of VDD instead, the delay would be a fifth of this.
    assert point.delay == pytest.approx(math.log(2) * tau, rel=0.02)
    assert point.transition == pytest.approx(math.log(4) * tau, rel=0.02)
    assert point.capacitance == pytest.approx(INPUT_PF, rel=0.02)
    # Both supplies leak, the bias source is no supply
    assert point.leakage == pytest.approx((3.3**2 / 10e6 + 1.2**2 / 40e6) * 1e12, rel=0.01)
    assert abs(point.energy) < 0.01 * load * 3.3**2


@pytest.mark.parametrize("entry, corner, message", [
    (pad(), char.Corner("plain_1p20V_25C", "tt", 1.2, 25), "gives no vddio"),
    (pad(), char.Corner("plain_1p20V_25C", "tt", 1.2, 25, params={"vddio": "3.3"}), "gives no vddio"),
    (pad(biases=(("VB", "IOVDD", 1.01),)), PAD_CORNER, "no share of a supply"),
    (pad(biases=(("VB", "IOVDD", -0.01),)), PAD_CORNER, "no share of a supply"),
    (pad(biases=(("VB", "VCC", 1.0),)), PAD_CORNER, "not a supply of the cell"),
    (pad(biases=(("VDD", "IOVDD", 1.0),)), PAD_CORNER, "also a signal or a supply"),
    (pad(biases=()), PAD_CORNER, "do not match its pins and supplies"),
    (pad(rails=()), PAD_CORNER, "not a supply of the cell"),
    (pad(swing="VCC"), PAD_CORNER, "not a supply of the cell"),
])
def test_garbled_pad_fails(tmp_path, entry, corner, message):
    with pytest.raises(char.CharacterizeError, match=message):
        char.sweep(entry, CASES / "ideal_pad.spice", corner, char.Arc("A", "PAD", "rise"), [(0.0966, 1.0)], tmp_path, PLAIN)


def test_pad_load_past_the_ring_range_fails(tmp_path):
    with pytest.raises(char.CharacterizeError, match="outside the table's range"):
        char.sweep(pad(), CASES / "ideal_pad.spice", PAD_CORNER, char.Arc("A", "PAD", "rise"), [(0.0966, 10.01)], tmp_path, PLAIN)
    with pytest.raises(char.CharacterizeError, match="outside the table's range"):
        char.sweep(pad(), CASES / "ideal_pad.spice", PAD_CORNER, char.Arc("A", "PAD", "rise"), [(0.0966, 0.499)], tmp_path, PLAIN)


@pytest.fixture(scope="module")
def pad_library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pad")
    return char.characterize([(pad(), CASES / "ideal_pad.spice")], folder / "lib", [PAD_CORNER], jobs=2, work=folder / "work",
                             slews=(0.0186, 0.3294), loads=(0.5, 10.0), models=lambda corner: PLAIN,
                             areas={"ideal_pad": 14400.0})[PAD_CORNER.name]


def test_pad_liberty_names_and_contents(pad_library):
    text = pad_library.read_text()
    assert pad_library.name == f"peak_damper_ring_{PAD_CORNER.name}.lib"
    assert f"library (peak_damper_ring_{PAD_CORNER.name}) {{" in text
    assert "voltage_map (IOVDD, 3.3);" in text and "voltage_map (VDD, 1.2);" in text
    assert "pad_cell : true;" in text and "is_pad : true;" in text
    for pin, kind in (("VDD", "primary_power"), ("IOVDD", "primary_power"), ("VSS", "primary_ground")):
        assert re.search(rf"pg_pin \({pin}\) \{{\s*pg_type : {kind};", text)
    assert re.search(r"pin \(PAD\) \{[^}]*related_power_pin : IOVDD;", text)
    assert re.search(r"pin \(A\) \{[^}]*related_power_pin : VDD;", text)
    assert re.search(r"pin \(VB\) \{\s*direction : input;\s*is_analog : true;\s*related_power_pin : IOVDD;\s*"
                     r"related_ground_pin : VSS;\s*\}", text)
    rise, = liberty_tables(text, "cell_rise")
    assert rise == pytest.approx(math.log(2) * PAD_UP_OHM * np.tile([0.5, 10.0], 2) * 1e-3, rel=0.02)


def test_pad_liberty_reads_in_opensta(pad_library, tmp_path):
    read_in_opensta(pad_library, "ideal_pad", tmp_path)


def test_pad_liberty_reads_in_yosys(pad_library):
    read_in_yosys(pad_library)
