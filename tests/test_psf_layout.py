import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CELL = "pe_psf_4"


def layout_tree(folder):
    """The layout scripts and the size table, copied so that a case can change its own table."""
    for name in ("layout", "peak_damper"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    return folder


def resize(tree, widths):
    table = tree / "peak_damper" / "sizes.py"
    text = table.read_text()
    for key, width in widths.items():
        pattern = rf'^(\s*"{re.escape(key)}": {{[^\n]*?"w": )[0-9.]+'
        text, count = re.subn(pattern, rf"\g<1>{width:.2f}", text, flags=re.M)
        assert count == 1, f"{key}: {count} lines of the size table"
    table.write_text(text)


def lay_out(tmp_path, widths=None):
    """Run the layout script in a copied tree: (exit code, stdout and stderr, GDS path)."""
    tree = layout_tree(tmp_path / "tree")
    resize(tree, widths or {})

    # The kit's PCell library writes a module under a fixed name in the
    # temporary folder, so the run gets a folder of its own.
    temporary = tmp_path / "tmp"
    temporary.mkdir()
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    environment = os.environ | {"TMPDIR": str(temporary), "PDK": "ihp-sg13g2", "KLAYOUT_PATH": str(kit)}

    gds = tmp_path / f"{CELL}.gds"
    done = subprocess.run(["klayout", "-zz", "-rd", f"out={gds}", "-r", f"layout/{CELL}.py"], cwd=tree,
                          capture_output=True, text=True, env=environment)
    return done.returncode, done.stdout + done.stderr, gds


@pytest.mark.parametrize("widths", [{}, {"pe_psf_4.mns0": 0.36, "pe_psf_4.mns1": 0.36}],
                         ids=["unchanged", "select_nmos_filling_the_row"])
def test_table_that_fits_lays_out(tmp_path, widths):
    # The NMOS row of the select inverters is 0.36 um high.
    code, output, gds = lay_out(tmp_path, widths)
    assert code == 0, output
    layout = db.Layout()
    layout.read(str(gds))
    assert layout.cell(CELL) is not None


@pytest.mark.parametrize("widths, message", [
    ({"pe_psf_4.mns0": 0.37, "pe_psf_4.mns1": 0.37},
     "select inverter NMOS of 0.37 um does not fit the NMOS row"),
    ({"pe_psf_4.mns0": 0.50, "pe_psf_4.mns1": 0.50},
     "select inverter NMOS of 0.5 um does not fit the NMOS row"),
    ({"pe_psf_4.mna2": 1.20},
     "the NAND's devices share contact columns, so mna1 and mna2, and mpa1 and mpa2, need one width each"),
    ({"pe_psf_4.mpa2": 0.40},
     "the NAND's devices share contact columns, so mna1 and mna2, and mpa1 and mpa2, need one width each"),
], ids=["select_nmos_just_over_the_row", "select_nmos_over_the_row", "nand_nmos_apart", "nand_pmos_apart"])
def test_devices_that_do_not_fit_stop_the_layout(tmp_path, widths, message):
    code, output, gds = lay_out(tmp_path, widths)
    assert code != 0
    assert f"LayoutError: {CELL}: {message}" in output
    assert not gds.exists()
