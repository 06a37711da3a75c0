import contextlib
import io
import re
from pathlib import Path

import pytest

from peak_damper import characterize as char
from peak_damper import netlist, pad_dc

CASES = Path(__file__).parent / "cases"
CELL = "pe_iopad_ws"
TYPICAL = "typ_1p20V_3p30V_25C"
VDDIO = 3.3
PULLDOWN, PULLUP = pad_dc.HALVES


def schematic(folder):
    """The pad's schematic netlist, its kit devices turned into instances of the kit's subcircuits."""
    cdl = netlist.export(CELL, folder)
    lines = cdl.read_text().splitlines()
    converted = [re.sub(r" m=1$", "", "X" + line[1:]) if line.startswith("MM") else line for line in lines]
    assert sum(line.startswith("XM") for line in converted) == sum(line.startswith("MM") for line in lines) > 20
    assert not any(line.startswith("M") or " m=1" in line for line in converted)
    out = Path(folder) / f"{CELL}.spice"
    out.write_text("\n".join(converted) + "\n")
    return out


def run(bench, arguments, environment=None):
    """(exit code, stdout, stderr) of a bench."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = pad_dc.main(bench, arguments, environment={} if environment is None else environment)
    return code, out.getvalue(), err.getvalue()


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


@pytest.fixture(scope="module")
def pad(tmp_path_factory):
    return schematic(tmp_path_factory.mktemp("schematic"))


@pytest.fixture(scope="module")
def ron(pad, tmp_path_factory):
    """pad_ron at the typical corner: (figures, work folder)."""
    work = tmp_path_factory.mktemp("pad_ron")
    code, out, err = run("pad_ron", ["--cell", CELL, "--corner", TYPICAL, "--netlist", str(pad), "--work", str(work)])
    assert code == 0, err
    return figures(out), work


@pytest.fixture(scope="module")
def drive(pad, tmp_path_factory):
    work = tmp_path_factory.mktemp("pad_drive")
    code, out, err = run("pad_drive", ["--cell", CELL, "--corner", TYPICAL, "--netlist", str(pad), "--work", str(work)])
    assert code == 0, err
    return figures(out), work


# The schematic at the typical corner

def hand_current(table, volts):
    """Current of the row at volts, read without the module: the 10 mV sweep holds both points."""
    lines = table.read_text().splitlines()
    assert lines[0].split()[0] == "pad_v"
    rows = [[float(word) for word in line.split()] for line in lines[1:]]
    nearest = min(rows, key=lambda row: abs(row[0] - volts))
    assert nearest[0] == pytest.approx(volts, abs=1e-6)
    return nearest[1]


def test_on_resistance_by_hand_from_the_tables(ron):
    found, work = ron
    # 10% of 3.3 V from each rail, so 0.33 V across the half at both points
    pulldown = 0.33 / hand_current(work / "pulldown_iv.txt", 0.33)
    pullup = (3.3 - 2.97) / hand_current(work / "pullup_iv.txt", 2.97)
    assert found["ws_pulldown_ohm"] == pytest.approx(pulldown, rel=0.02)
    assert found["ws_pullup_ohm"] == pytest.approx(pullup, rel=0.02)
    assert set(found) == {"ws_pulldown_ohm", "ws_pullup_ohm"}


def test_tables_sweep_the_pad_from_rail_to_rail(ron):
    _, work = ron
    pulldown = pad_dc.read_iv(work / "pulldown_iv.txt", PULLDOWN)
    pullup = pad_dc.read_iv(work / "pullup_iv.txt", PULLUP)
    for rows in (pulldown, pullup):
        assert len(rows) == 331
        assert rows[0][0] == 0 and rows[-1][0] == pytest.approx(VDDIO)

    # Each half carries nothing at its own rail and most at the other.
    assert abs(pulldown[0][1]) < 1e-6 < pulldown[-1][1]
    assert abs(pullup[-1][1]) < 1e-6 < pullup[0][1]


def test_drive_is_near_the_kit_rating(drive):
    found, _ = drive
    assert set(found) == {"ws_iol_ma", "ws_ioh_ma"}
    assert 13 < found["ws_iol_ma"] < 20
    assert 13 < found["ws_ioh_ma"] < 20


def test_drive_meets_the_end_of_each_sweep(ron, drive):
    """Both benches bias the pad alike, so each drive figure is the far end of its half's sweep."""
    _, ron_work = ron
    found, _ = drive
    assert found["ws_iol_ma"] == pytest.approx(hand_current(ron_work / "pulldown_iv.txt", 3.3) * 1e3, rel=1e-3)
    assert found["ws_ioh_ma"] == pytest.approx(hand_current(ron_work / "pullup_iv.txt", 0.0) * 1e3, rel=1e-3)


def test_signoff_settings_give_the_same_drive(pad, drive, tmp_path):
    corner = char.pick_corners([TYPICAL])[0]
    header = tmp_path / "header.spice"
    header.write_text(char.kit_models(corner).header + "\n.temp 25\n")
    environment = {"SIGNOFF_CORNER": TYPICAL, "SIGNOFF_VDD": "1.2", "SIGNOFF_VDDIO": "3.3",
                   "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(pad), "SIGNOFF_DIR": str(tmp_path)}
    code, out, err = run("pad_drive", ["--cell", CELL], environment)
    assert code == 0, err
    assert figures(out) == drive[0]
    assert (tmp_path / "pulldown_iv.txt").is_file()


# Points

def test_points_are_a_tenth_of_iovdd_from_the_driven_rail():
    assert pad_dc.ron_point(PULLDOWN, VDDIO) == pytest.approx(0.33)
    assert pad_dc.ron_point(PULLUP, VDDIO) == pytest.approx(2.97)
    assert pad_dc.held_point(PULLDOWN, VDDIO) == VDDIO
    assert pad_dc.held_point(PULLUP, VDDIO) == 0


def test_table_is_read_between_its_rows():
    rows = pad_dc.read_iv(CASES / "pad_iv_pulldown.txt", PULLDOWN)
    # 0.33 V lies a quarter of the way from 0.32 V to 0.36 V: 5.6 mA + (6.4 - 5.6) / 4 mA
    assert pad_dc.current_at(rows, 0.33) == pytest.approx(5.8e-3)
    assert pad_dc.on_resistance(rows, PULLDOWN, VDDIO) == pytest.approx(0.33 / 5.8e-3)


@pytest.mark.parametrize("low, high, expected", [
    (1e-3, 4e-3, 1.75e-3),
    (4e-3, 1e-3, 3.25e-3),
])
def test_interpolation_weighs_the_nearer_row_in_either_order(low, high, expected):
    assert pad_dc.current_at([(0.32, low), (0.36, high)], 0.33) == pytest.approx(expected)


@pytest.mark.parametrize("currents", [(1e-3, 5e-3, 8e-3, 9e-3), (9e-3, 8e-3, 5e-3, 1e-3)])
def test_each_half_reads_its_own_point(currents):
    rows = list(zip((0.0, 0.33, 2.97, 3.3), currents))
    assert pad_dc.on_resistance(rows, PULLDOWN, VDDIO) == pytest.approx(0.33 / currents[1])
    assert pad_dc.on_resistance(rows, PULLUP, VDDIO) == pytest.approx(0.33 / currents[2])
    assert pad_dc.drive_ma(rows, PULLDOWN, VDDIO) == pytest.approx(currents[3] * 1e3)
    assert pad_dc.drive_ma(rows, PULLUP, VDDIO) == pytest.approx(currents[0] * 1e3)


@pytest.mark.parametrize("volts, amps", [
    (0.32 - 0.5e-6, 1e-3),
    (0.34 + 0.5e-6, 2e-3),
])
def test_a_point_at_the_end_row_is_read(volts, amps):
    assert pad_dc.current_at([(0.32, 1e-3), (0.34, 2e-3)], volts) == amps


def whole(message):
    """A pattern that matches exactly this message."""
    return f"^{re.escape(message)}$"


@pytest.mark.parametrize("volts, message", [
    (0.32 - 2e-6, "the table spans 0.32 to 0.34 V and misses 0.319998 V"),
    (0.34 + 2e-6, "the table spans 0.32 to 0.34 V and misses 0.340002 V"),
])
def test_a_point_just_past_either_end_fails(volts, message):
    with pytest.raises(pad_dc.PadError, match=whole(message)):
        pad_dc.current_at([(0.32, 1e-3), (0.34, 2e-3)], volts)


def test_table_that_ends_before_the_point_fails():
    rows = pad_dc.read_iv(CASES / "pad_iv_ends_before.txt", PULLDOWN)
    with pytest.raises(pad_dc.PadError, match=whole("the table spans 0.3 to 0.32999 V and misses 0.33 V")):
        pad_dc.on_resistance(rows, PULLDOWN, VDDIO)


def test_table_that_starts_after_the_pullup_point_fails():
    with pytest.raises(pad_dc.PadError, match=whole("the table spans 2.97001 to 3.3 V and misses 2.97 V")):
        pad_dc.on_resistance([(2.97001, 5e-3), (3.3, 1e-6)], PULLUP, VDDIO)


@pytest.mark.parametrize("name, message", [
    ("pad_iv_garbled.txt", "line 3: .* not a pair of numbers"),
    ("pad_iv_short_row.txt", "line 3: .* not a pair of numbers"),
    ("pad_iv_nan.txt", "line 3: .* not a pair of numbers"),
    ("pad_iv_volts_fall.txt", "line 3: the pad volts do not rise"),
])
def test_garbled_tables_fail(name, message):
    with pytest.raises(pad_dc.PadError, match=message):
        pad_dc.read_iv(CASES / name, PULLDOWN)


def test_table_of_the_other_half_fails():
    with pytest.raises(pad_dc.PadError, match="header pad_v out_of_pad_a"):
        pad_dc.read_iv(CASES / "pad_iv_pulldown.txt", PULLUP)


def test_missing_table_fails(tmp_path):
    with pytest.raises(pad_dc.PadError, match="no I-V table"):
        pad_dc.read_iv(tmp_path / "pulldown_iv.txt", PULLDOWN)


def test_table_with_a_header_only_fails(tmp_path):
    table = tmp_path / "pulldown_iv.txt"
    table.write_text(" pad_v           into_pad_a\n")
    with pytest.raises(pad_dc.PadError, match="no rows"):
        pad_dc.read_iv(table, PULLDOWN)


@pytest.mark.parametrize("amps", [0.0, -5.8e-3])
def test_a_half_that_does_not_drive_fails(amps):
    rows = [(0.0, amps), (0.33, amps), (2.97, amps), (3.3, amps)]
    for half in pad_dc.HALVES:
        with pytest.raises(pad_dc.PadError, match="does not drive"):
            pad_dc.on_resistance(rows, half, VDDIO)
        with pytest.raises(pad_dc.PadError, match="does not drive"):
            pad_dc.drive_ma(rows, half, VDDIO)


def test_sweep_that_stops_early_fails():
    rows = [(0.0, 0.0), (1.5, 1e-2)]
    with pytest.raises(pad_dc.PadError, match="sweep went from 0 to 3.3 V"):
        pad_dc.check_span(rows, pad_dc.Sweep(PULLDOWN, 0.0, VDDIO), "pulldown_iv.txt")


# Decks

def test_instance_follows_the_netlist_port_order(tmp_path):
    reordered = tmp_path / "pad.spice"
    reordered.write_text(".subckt pe_iopad_ws PAD A VBN VBP VDD IOVDD VSS\n.ends\n")
    ports = pad_dc.pad_ports(reordered, CELL)
    setup = pad_dc.Setup(char.pick_corners([TYPICAL])[0], "* models", "", 1.2, VDDIO)
    text = pad_dc.deck(CELL, ports, reordered, setup, [pad_dc.Sweep(half, 0.0, VDDIO) for half in pad_dc.HALVES])
    assert "x_dut pad a vbn vbp vdd iovdd vss pe_iopad_ws\n" in text
    assert "v_vbn vbn 0 3.3\n" in text and "v_vbp vbp 0 0\n" in text
    assert text.index("alter v_a dc=0\n") < text.index("wrdata pulldown_iv.txt") < text.index("alter v_a dc=1.2\n")


def test_netlist_with_other_ports_fails(tmp_path):
    other = tmp_path / "pad.spice"
    other.write_text(".subckt pe_iopad_ws A PAD VDD IOVDD VSS\n.ends\n")
    with pytest.raises(pad_dc.PadError, match="a pad has A VBN VBP"):
        pad_dc.pad_ports(other, CELL)


# Failures of the command

BENCHES = sorted(pad_dc.BENCHES)


@pytest.mark.parametrize("bench", BENCHES)
def test_missing_netlist_fails(bench, tmp_path):
    code, out, err = run(bench, ["--cell", CELL, "--corner", TYPICAL, "--netlist", str(tmp_path / "none.spice"),
                                 "--work", str(tmp_path)])
    assert code == 1 and "no netlist at" in err and out == ""


@pytest.mark.parametrize("bench", BENCHES)
def test_unknown_corner_fails(bench, pad, tmp_path):
    code, _, err = run(bench, ["--cell", CELL, "--corner", "nokit", "--netlist", str(pad), "--work", str(tmp_path)])
    assert code == 1 and "no corner nokit" in err


@pytest.mark.parametrize("bench", BENCHES)
def test_no_corner_at_all_fails(bench, pad, tmp_path):
    code, _, err = run(bench, ["--cell", CELL, "--netlist", str(pad), "--work", str(tmp_path)])
    assert code == 1 and "no corner" in err


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("arguments, environment", [
    (["--corner", "typ_without_vddio"], {}),
    ([], {"SIGNOFF_CORNER": "typ_without_vddio"}),
])
def test_corner_without_vddio_fails(bench, arguments, environment, pad, tmp_path):
    code, _, err = run(bench, ["--cell", CELL, "--limits", str(CASES / "pad_no_vddio.toml"), "--netlist", str(pad),
                               "--work", str(tmp_path), *arguments], environment)
    assert code == 1 and "corner typ_without_vddio has no vddio" in err


@pytest.mark.parametrize("vddio, message", [("3,3", "not a number"), ("0", "no supply"), ("nan", "no supply")])
def test_signoff_vddio_that_is_no_supply_fails(vddio, message):
    with pytest.raises(pad_dc.PadError, match=message):
        pad_dc.settings(None, char.LIMITS, {"SIGNOFF_CORNER": TYPICAL, "SIGNOFF_VDDIO": vddio})


@pytest.mark.parametrize("bench", BENCHES)
def test_netlist_without_the_pad_fails(bench, tmp_path):
    code, _, err = run(bench, ["--cell", CELL, "--corner", TYPICAL, "--netlist", str(CASES / "broken_buffer.spice"),
                               "--work", str(tmp_path)])
    assert code == 1 and "has no .subckt pe_iopad_ws" in err


@pytest.mark.parametrize("bench", BENCHES)
def test_garbled_netlist_fails_in_ngspice(bench, tmp_path):
    code, out, err = run(bench, ["--cell", CELL, "--corner", TYPICAL, "--netlist", str(CASES / "pad_garbled.spice"),
                                 "--work", str(tmp_path)])
    assert code == 1 and "ngspice" in err and out == ""
    assert not (tmp_path / "pulldown_iv.txt").exists()


def test_sweep_without_a_solution_fails_although_ngspice_ends(tmp_path):
    """ngspice runs the rest of its control block after a failed sweep and exits with 0."""
    code, out, err = run("pad_ron", ["--cell", CELL, "--corner", TYPICAL, "--netlist", str(CASES / "pad_shorted.spice"),
                                     "--work", str(tmp_path)])
    assert code == 1 and "ngspice reported an error" in err and out == ""
    assert "exit code" not in err


@pytest.mark.parametrize("bench", BENCHES)
def test_pad_that_never_sinks_fails(bench, tmp_path):
    code, out, err = run(bench, ["--cell", CELL, "--corner", TYPICAL, "--netlist", str(CASES / "pad_pulled_above.spice"),
                                 "--work", str(tmp_path)])
    assert code == 1 and "the pulldown half carries -" in err and "does not drive" in err
    assert out == ""


@pytest.mark.parametrize("bench, points", [("pad_ron", 330), ("pad_drive", 1)])
def test_sweep_past_its_points_fails(bench, points, pad, tmp_path, monkeypatch):
    # pad_ron sweeps from rail to rail in 10 mV steps, 331 points at 3.3 V,
    # and pad_drive holds one point.
    monkeypatch.setattr(pad_dc, "POINTS", points)
    code, out, err = run(bench, ["--cell", CELL, "--corner", TYPICAL, "--netlist", str(pad), "--work", str(tmp_path)])
    assert code == 1 and out == ""
    assert f"ngspice stopped an analysis at its limit of {points} points; see" in err
