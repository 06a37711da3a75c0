import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("pe_sfdly_1", "pe_psf_4", "pe_iopad_ws")
ROUNDS = 3


def layout_tree(folder):
    """The Makefile and the sources of the layout scripts, copied so that the build here is the test's own."""
    shutil.copy(ROOT / "Makefile", folder / "Makefile")
    for name in ("layout", "peak_damper"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    return folder


@pytest.mark.slow
def test_layout_scripts_started_together_all_succeed(tmp_path):
    # The kit's PCell library writes a module under a fixed name in the temporary folder, so every
    # KLayout run of the Makefile gets a folder of its own.
    tree = layout_tree(tmp_path)
    targets = [f"build/gds/{cell}.gds" for cell in CELLS]
    for round_number in range(ROUNDS):
        done = subprocess.run(["make", "-B", f"-j{len(CELLS)}", *targets], cwd=tree, capture_output=True, text=True,
                              env=os.environ | {"MAKEFLAGS": ""})
        assert done.returncode == 0, f"round {round_number}: {done.stdout[-3000:]}{done.stderr[-3000:]}"
        for target in targets:
            assert (tree / target).stat().st_size > 0, f"round {round_number}: {target} is empty"
