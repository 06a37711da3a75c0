import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from peak_damper.damping import critical_resistance, parse_value

ROOT = Path(__file__).resolve().parents[1]
GARBLED = ["5x", "", "p5", "1e", "nan", "inf", "-inf", "5 n", "1mm", "5megx", "e5", "."]
NOT_POSITIVE = ["0", "0p", "-20n", "-0.5", "1e-400"]

STEP = 1.0
# Overshoot that counts as ringing, as a fraction of the step
RINGING = 1e-4


def damping(*arguments):
    return subprocess.run([sys.executable, "-m", "peak_damper.damping", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


# Hand calculation

@pytest.mark.parametrize("inductance, capacitance, expected", [
    (20e-9, 5e-12, 126.4911),
    (30e-9, 5e-12, 154.9193),
    (1e-9, 1e-12, 63.2456),
])
def test_critical_resistance(inductance, capacitance, expected):
    assert critical_resistance(inductance, capacitance) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("inductance, capacitance, expected", [
    ("20n", "5p", 126.4911),
    ("30n", "5p", 154.9193),
    ("20nH", "5pF", 126.4911),
    ("0.02u", "5000f", 126.4911),
])
def test_command_line(inductance, capacitance, expected):
    done = damping("--inductance", inductance, "--capacitance", capacitance)

    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    found = re.fullmatch(r"critical_ohm = (\S+)\n", done.stdout)
    assert found, done.stdout
    assert float(found.group(1)) == pytest.approx(expected, abs=1e-4)


# Values

@pytest.mark.parametrize("text, expected", [
    ("3", 3.0),
    ("2.5", 2.5),
    (".5n", 0.5e-9),
    ("1e-9", 1e-9),
    ("2.5e3p", 2.5e-9),
    ("1f", 1e-15),
    ("1p", 1e-12),
    ("1n", 1e-9),
    ("1u", 1e-6),
    ("1m", 1e-3),
    ("1k", 1e3),
    ("1meg", 1e6),
    ("1g", 1e9),
    ("1t", 1e12),
    ("1M", 1e-3),
    ("1MEG", 1e6),
    ("1Meg", 1e6),
    ("1N", 1e-9),
    ("20nH", 20e-9),
    ("5pF", 5e-12),
    ("1mH", 1e-3),
    ("1megh", 1e6),
    ("5fF", 5e-15),
    ("5F", 5e-15),
    ("+20n", 20e-9),
    (" 20n ", 20e-9),
])
def test_parse_value(text, expected):
    assert parse_value(text) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("text", GARBLED)
def test_garbled_value_rejected(text):
    with pytest.raises(ValueError, match="is not a value"):
        parse_value(text)


@pytest.mark.parametrize("text", NOT_POSITIVE)
def test_value_not_above_zero_rejected(text):
    with pytest.raises(ValueError, match="must be above zero"):
        parse_value(text)


def test_value_out_of_range_rejected():
    with pytest.raises(ValueError, match="out of range"):
        parse_value("1e400")
    with pytest.raises(ValueError, match="out of range"):
        parse_value("1e300t")


@pytest.mark.parametrize("value", [0.0, -20e-9, math.nan, math.inf, -math.inf])
def test_critical_resistance_rejects(value):
    with pytest.raises(ValueError, match="inductance"):
        critical_resistance(value, 5e-12)
    with pytest.raises(ValueError, match="capacitance"):
        critical_resistance(20e-9, value)


def test_critical_resistance_out_of_range():
    with pytest.raises(ValueError, match="out of range"):
        critical_resistance(1e300, 1e-300)


# Command line rejections

@pytest.mark.parametrize("text", GARBLED + NOT_POSITIVE + ["1e400"])
def test_command_line_rejects_inductance(text):
    # "=" keeps argparse from reading "-20n" as an option
    done = damping(f"--inductance={text}", "--capacitance", "5p")

    assert done.returncode != 0
    assert done.stdout == ""
    assert f"damping: --inductance: {text!r}" in done.stderr


@pytest.mark.parametrize("text", ["5x", "", "0", "-5p", "nan", "inf"])
def test_command_line_rejects_capacitance(text):
    done = damping("--inductance", "20n", f"--capacitance={text}")

    assert done.returncode != 0
    assert done.stdout == ""
    assert f"damping: --capacitance: {text!r}" in done.stderr


@pytest.mark.parametrize("arguments, message", [
    (["--capacitance", "5p"], "required: --inductance"),
    (["--inductance", "20n"], "required: --capacitance"),
    ([], "required: --inductance, --capacitance"),
    (["--inductance", "--capacitance", "5p"], "--inductance: expected one argument"),
])
def test_command_line_rejects_missing(arguments, message):
    done = damping(*arguments)

    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr


# Series RLC step in ngspice

def simulate_step(folder, resistance):
    """Overshoot and settling error of the capacitor voltage, as fractions of the step."""
    # The tolerances are far below RINGING, so the overdamped case cannot
    # gain a numerical overshoot, and the timestep bound is 1/2000 of the
    # ringing period.
    deck = f"""Series RLC step, L = 20n, C = 5p
vstep in 0 pwl(0 0 100p 0 101p {STEP})
rseries in middle {resistance:.6g}
lloop middle top 20n
cload top 0 5p
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.tran 1p 20n 0 1p
.control
set num_threads=1
run
meas tran peak max v(top)
meas tran end find v(top) at=19.9n
let overshoot = (peak - {STEP}) / {STEP}
let settling = (end - {STEP}) / {STEP}
print overshoot settling
quit
.endc
.end
"""
    (folder / "deck.sp").write_text(deck)

    assert shutil.which("ngspice"), "ngspice is not on PATH"
    environment = os.environ | {"OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)}
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    assert done.returncode == 0, f"ngspice failed with exit code {done.returncode}:\n{log[-2000:]}"

    figures = dict(re.findall(r"^(overshoot|settling) = (\S+)$", done.stdout, re.M))
    assert set(figures) == {"overshoot", "settling"}, f"ngspice measured no overshoot or settling:\n{log[-2000:]}"
    return {name: float(value) for name, value in figures.items()}


def test_step_below_critical_resistance_rings(tmp_path):
    figures = simulate_step(tmp_path, 0.9 * critical_resistance(parse_value("20n"), parse_value("5p")))

    # Second-order step response at a damping ratio of 0.9
    expected = math.exp(-math.pi * 0.9 / math.sqrt(1 - 0.9 ** 2))
    assert figures["overshoot"] > RINGING
    assert figures["overshoot"] == pytest.approx(expected, rel=0.05)
    assert abs(figures["settling"]) < 1e-3


def test_step_above_critical_resistance_does_not_ring(tmp_path):
    figures = simulate_step(tmp_path, 1.1 * critical_resistance(parse_value("20n"), parse_value("5p")))

    assert figures["overshoot"] < RINGING
    assert abs(figures["settling"]) < 1e-3
