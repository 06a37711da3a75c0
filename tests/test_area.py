import shutil
from pathlib import Path

import pytest

from peak_damper import area

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def write_lef(folder, cell, width, height=3.78):
    text = f"VERSION 5.8 ;\nMACRO {cell}\n  CLASS CORE ;\n  SIZE {width} BY {height} ;\n  SITE CoreSite ;\nEND {cell}\nEND LIBRARY\n"
    (folder / f"{cell}.lef").write_text(text)


def verdicts(results):
    return {name: (value, met) for name, _, value, _, _, met in results}


def test_built_unit_delay_meets_its_area_rows():
    results = verdicts(area.judge(["pe_sfdly_1"], ROOT / "build" / "lef"))
    assert results["sfdly_area"][1]
    assert results["sfdly_area"][0] == pytest.approx(8 * 0.48 * 3.78)


@pytest.mark.parametrize("width, binding, stretch", [
    (4.32, True, False),
    (4.325, False, False),
    (3.84, True, True),
    (3.845, True, False),
])
def test_just_inside_and_past_each_limit(tmp_path, width, binding, stretch):
    write_lef(tmp_path, "pe_sfdly_1", width)
    results = verdicts(area.judge(["pe_sfdly_1"], tmp_path))
    assert results["sfdly_area"][1] is binding
    assert results["sfdly_area_target"][1] is stretch


def test_binding_miss_fails_the_command(tmp_path):
    write_lef(tmp_path, "pe_sfdly_1", 4.8)
    with pytest.raises(SystemExit) as stop:
        area.main(["pe_sfdly_1", "--lef-dir", str(tmp_path)])
    assert stop.value.code == 1


def test_missing_lef_fails(tmp_path):
    with pytest.raises(area.AreaError):
        area.judge(["pe_sfdly_1"], tmp_path)


def test_garbled_lef_fails(tmp_path):
    shutil.copy(CASES / "area_garbled.lef", tmp_path / "pe_sfdly_1.lef")
    with pytest.raises(area.AreaError):
        area.judge(["pe_sfdly_1"], tmp_path)


def test_unknown_cell_and_missing_limits_fail(tmp_path):
    with pytest.raises(area.AreaError, match="no area row"):
        area.judge(["nokit_cell"], tmp_path)
    with pytest.raises(area.AreaError, match="cannot read"):
        area.area_rows(tmp_path / "nokit.limits.toml")
