import functools
from pathlib import Path

import pytest

from peak_damper import area, cells, kit, lef

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILT = ROOT / "build" / "lef"


@functools.cache
def kit_layer():
    return lef.track_layer(kit.tech_lef())


def macro(width=3.84, rects=(), polygons=(), pins=None, origin=(0, 0)):
    return kit.Macro(name="pd_test_1", origin=origin, size=(width, 3.78), pins=pins or {},
                     obstruction_rects=[("Metal2", *rect) for rect in rects],
                     obstruction_polygons=[("Metal2", points) for points in polygons])


def test_kit_metal2_layer():
    layer = kit_layer()
    assert (layer.name, layer.pitch, layer.offset, layer.width) == ("Metal2", 480, 0, 200)
    assert layer.lengths == (0, 1000, 10000)


@pytest.mark.parametrize("width, length, spacing", [
    (390, 3000, 210),
    (395, 3000, 240),
    (400, 1000, 210),
    (400, 1005, 240),
    (10000, 20000, 240),
    (10005, 10005, 600),
])
def test_spacing_table_rows_and_columns(width, length, spacing):
    assert kit_layer().spacing(width, length) == spacing


# Clearance of a track

# Tracks at 0, 0.48 ... 3.36 um. The wire on the track at 1.92 um reaches
# 1.82 to 2.02 um, and a narrow shape must keep 0.21 um from it.
@pytest.mark.parametrize("rect, free", [
    ((2.23, 1.0, 2.43, 1.5), 7),
    ((2.225, 1.0, 2.425, 1.5), 6),
    ((1.41, 1.0, 1.61, 1.5), 7),
    ((1.415, 1.0, 1.615, 1.5), 6),
    # 0.4 um wide, so a run longer than 1 um asks 0.24 um
    ((2.24, 1.0, 2.64, 2.0), 6),
    ((2.24, 1.0, 2.64, 2.5), 5),
    ((2.26, 1.0, 2.66, 2.5), 6),
    ((2.255, 1.0, 2.655, 2.5), 5),
])
def test_shape_just_inside_and_outside_the_clearance(rect, free):
    assert lef.free_tracks(macro(rects=[rect]), kit_layer()) == (free, 8)


def test_a_crossing_run_blocks_every_track_it_spans():
    assert lef.free_tracks(macro(rects=[(0.3, 1.0, 3.3, 1.2)]), kit_layer()) == (0, 8)


def test_cell_without_metal2_leaves_every_track_free():
    cell = macro()
    cell.obstruction_rects = [("Metal1", 0, 0, 3.84, 3.78), ("Via1", 1.0, 1.0, 1.19, 1.19)]
    cell.pins = {"A": kit.Pin("A", rects=[("Metal1", 0.5, 0.5, 3.0, 3.0)])}
    assert lef.free_tracks(cell, kit_layer()) == (8, 8)


def test_pin_and_polygon_shapes_count():
    pins = {"A": kit.Pin("A", rects=[("Metal2", 1.82, 1.0, 2.02, 2.0)])}
    assert lef.free_tracks(macro(pins=pins), kit_layer()) == (7, 8)
    # An L whose bounding box reaches from 1.82 to 2.98 um
    corner = ((1.82, 1.0), (2.98, 1.0), (2.98, 1.2), (2.02, 1.2), (2.02, 2.0), (1.82, 2.0))
    assert lef.free_tracks(macro(polygons=[corner]), kit_layer()) == (5, 8)


# Edge tracks

def test_left_edge_track_is_the_cells_own():
    assert lef.free_tracks(macro(rects=[(0, 1.0, 0.05, 2.0)]), kit_layer()) == (7, 8)


def test_right_edge_track_is_the_neighbours():
    assert lef.free_tracks(macro(rects=[(3.79, 1.0, 3.84, 2.0)]), kit_layer()) == (8, 8)


def test_edge_tracks_with_no_offset():
    assert list(lef.track_centres(3840, kit_layer())) == [0, 480, 960, 1440, 1920, 2400, 2880, 3360]


@pytest.mark.parametrize("offset", [240, 720])
def test_offset_moves_the_tracks(offset):
    layer = lef.TrackLayer(**{**kit_layer().__dict__, "offset": offset})
    assert list(lef.track_centres(3840, layer)) == [240, 720, 1200, 1680, 2160, 2640, 3120, 3600]
    # The wire on the track at 0.24 um reaches 0.34 um and keeps 0.21 um more
    assert lef.free_tracks(macro(rects=[(0.55, 1.0, 0.6, 2.0)]), layer) == (7, 8)
    assert lef.free_tracks(macro(rects=[(0.545, 1.0, 0.6, 2.0)]), layer) == (6, 8)


def test_cell_crossed_by_no_track_fails():
    layer = lef.TrackLayer(**{**kit_layer().__dict__, "offset": 240})
    with pytest.raises(lef.LefError, match="no Metal2 track crosses its 0.2 um width"):
        lef.free_tracks(macro(width=0.2), layer)


def test_moved_origin_fails():
    with pytest.raises(lef.LefError, match="ORIGIN"):
        lef.free_tracks(macro(origin=(0.1, 0)), kit_layer())


# Tech LEF

def test_plain_spacing_is_read():
    layer = lef.track_layer(CASES / "metal2_tech_plain_spacing.lef")
    assert layer.spacing(10000, 20000) == 210
    assert lef.free_tracks(macro(rects=[(2.23, 1.0, 2.63, 2.5)]), layer) == (6, 8)


@pytest.mark.parametrize("name, message", [
    ("metal2_tech_no_metal2.lef", "no LAYER Metal2"),
    ("metal2_tech_horizontal.lef", "DIRECTION HORIZONTAL, not VERTICAL"),
    ("metal2_tech_pitch_garbled.lef", "'O.48' is not a number"),
    ("metal2_tech_no_offset.lef", "has no OFFSET"),
    ("metal2_tech_no_spacing.lef", "neither a SPACINGTABLE PARALLELRUNLENGTH nor a plain SPACING"),
    ("metal2_tech_spacing_garbled.lef", "rows do not each hold WIDTH and 3 spacings"),
    ("nokit_tech.lef", "no such LEF file"),
])
def test_garbled_or_missing_metal2_layer_fails(name, message):
    with pytest.raises(lef.LefError, match=message):
        lef.track_layer(CASES / name)


def test_garbled_cell_lef_fails():
    with pytest.raises(lef.LefError, match=r"metal2_cell_garbled\.lef:12: .*RECT: expected 4 numbers"):
        lef.cell_tracks(CASES / "metal2_cell_garbled.lef", "pd_test_1", kit_layer())
    with pytest.raises(lef.LefError, match="no MACRO pd_nocell"):
        lef.cell_tracks(BUILT / "pe_sfdly_1.lef", "pd_nocell", kit_layer())


# Built cells

def test_unit_delay_against_a_hand_count():
    # 3.84 um over the 0.48 um pitch, and the cell draws no Metal2
    assert "Metal2" not in (BUILT / "pe_sfdly_1.lef").read_text()
    assert lef.cell_tracks(BUILT / "pe_sfdly_1.lef", "pe_sfdly_1", kit_layer()) == (8, 8)
    assert lef.cell_tracks(BUILT / "pe_psf_4.lef", "pe_psf_4", kit_layer())[1] == 67


ROW_MISSES = {
    "pe_psf_4": "listed miss: pe_psf_4 leaves 1 of 67 vertical Metal2 tracks free (1%), only the one on its "
                "left edge; pe_psf_4 is redrawn in its compensation issue",
}


@pytest.mark.parametrize("cell", [
    pytest.param(cell, marks=[pytest.mark.xfail(strict=True, reason=ROW_MISSES[cell])] if cell in ROW_MISSES else [])
    for cell in sorted(cells.ROWS)])
def test_row_cell_leaves_most_tracks_free(cell):
    free, total = lef.cell_tracks(BUILT / f"{cell}.lef", cell, kit_layer())
    assert 2 * free > total, f"{cell}: {free} of {total} vertical Metal2 tracks free"


# Area table

def test_area_table_shows_the_share_of_row_cells_only():
    lines = area.table(["pe_sfdly_1", "pe_iopad_ws"], BUILT).splitlines()
    header = next(line for line in lines if line.startswith("| cell |"))
    assert header.endswith("| free vertical Metal2 tracks |")
    unit = next(line for line in lines if line.startswith("| pe_sfdly_1 | 14.5152 | sfdly_area |"))
    assert unit.endswith("| 8 of 8 (100%) |")
    pad = next(line for line in lines if line.startswith("| pe_iopad_ws | 14400 |"))
    assert pad.endswith("sg13g2_IOPadOut16mA 14400 | |")


def test_area_table_with_a_garbled_tech_lef_fails():
    with pytest.raises(area.AreaError, match="not VERTICAL"):
        area.table(["pe_sfdly_1"], BUILT, tech_lef=CASES / "metal2_tech_horizontal.lef")
