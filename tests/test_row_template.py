from pathlib import Path

import pytest

from peak_damper import kit

CASES = Path(__file__).parent / "cases"
TEMPLATE = kit.row_template()

CELLS = ["sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_dlygate4sd3_1", "sg13g2_dfrbp_1"]

# Kit cells that break the template, each checked on its own below
RAIL_EXCEPTIONS = {
    "sg13g2_nor3_2": "the kit LEF draws its VSS rail to x = 4.325, 5 nm past the 4.32 um edge",
}
TAP_EXCEPTIONS = {
    "sg13g2_a21oi_1": "the kit cell has no tap contacts under VDD",
    "sg13g2_einvn_8": "the kit cell has no tap contact in its last site",
}
PSD_EXCEPTIONS = {
    "sg13g2_buf_1": "the kit cell draws pSD 0.065 um past its left edge",
    "sg13g2_dfrbp_1": "the kit cell draws pSD 0.08 um past its right edge",
}


def expected_failures(exceptions, cells=None):
    cells = sorted(exceptions) if cells is None else cells
    return [pytest.param(cell, marks=pytest.mark.xfail(strict=True, reason=exceptions[cell]))
            if cell in exceptions else cell for cell in cells]


def close(first, second):
    return all(abs(a - b) < 1e-6 for a, b in zip(first, second, strict=True))


def close_lists(found, expected):
    return len(found) == len(expected) and all(close(a, b) for a, b in zip(found, expected))


@pytest.fixture(scope="module")
def views():
    return {
        "lef": kit.stdcell_lef(),
        "tech": kit.tech_lef(),
        "gds": kit.stdcell_gds(),
    }


@pytest.fixture(scope="module")
def rails(views):
    return kit.read_rails(views["lef"])


@pytest.fixture(scope="module")
def macros(views):
    return kit.read_macros(views["lef"])


def cell_width(gds, cell):
    (boundary,) = kit.cell_layer_boxes(gds, cell, TEMPLATE.LAYERS["prBoundary"])
    assert close(boundary[:2], (0, 0)) and close(boundary[3:], (TEMPLATE.HEIGHT,))
    return boundary[2]


# Site, pitches and rails from the LEF

def test_site_matches_kit(views):
    site = kit.read_site(views["lef"], TEMPLATE.SITE)
    assert site.name == TEMPLATE.SITE
    assert site.width == pytest.approx(TEMPLATE.SITE_WIDTH)
    assert site.height == pytest.approx(TEMPLATE.HEIGHT)


def test_every_macro_sits_on_the_site(macros):
    assert len(macros) > 50
    for name, macro in macros.items():
        assert macro.site == TEMPLATE.SITE, name
        assert macro.macro_class.split()[0] == "CORE", name
        assert macro.size[1] == pytest.approx(TEMPLATE.HEIGHT), name
        TEMPLATE.sites(macro.size[0])


def test_track_pitches_match_kit(views):
    pitches = kit.read_pitches(views["tech"])
    assert pitches["Metal1"] == pytest.approx(TEMPLATE.TRACK_PITCH_Y)
    assert pitches["Metal2"] == pytest.approx(TEMPLATE.TRACK_PITCH_X)
    assert TEMPLATE.TRACK_PITCH_X == pytest.approx(TEMPLATE.SITE_WIDTH)
    assert TEMPLATE.HEIGHT / TEMPLATE.TRACK_PITCH_Y == pytest.approx(9)


def rail_boxes(width):
    half = TEMPLATE.RAIL_WIDTH / 2
    return (0, -half, width, half), (0, TEMPLATE.HEIGHT - half, width, TEMPLATE.HEIGHT + half)


def has_rails(cell_rails):
    ground, power = rail_boxes(cell_rails.width)
    return (any(close(rect, ground) for rect in cell_rails.ground)
            and any(close(rect, power) for rect in cell_rails.power))


def test_every_macro_has_full_width_rails(rails):
    assert len(rails) > 50
    broken = [name for name, cell_rails in rails.items()
              if name not in RAIL_EXCEPTIONS and not has_rails(cell_rails)]
    assert broken == []


@pytest.mark.parametrize("cell", expected_failures(RAIL_EXCEPTIONS))
def test_rail_exceptions(rails, cell):
    assert has_rails(rails[cell])


# Wells, implants and taps from the GDS

@pytest.mark.parametrize("cell", CELLS)
def test_nwell_edges(views, cell):
    gds = views["gds"]
    width = cell_width(gds, cell)
    overhang = TEMPLATE.NWELL_OVERHANG
    layer = TEMPLATE.LAYERS["NWell"]
    left = kit.cell_layer_boxes(gds, cell, layer, window=(-1, -1, 0, 5))
    right = kit.cell_layer_boxes(gds, cell, layer, window=(width, -1, width + 1, 5))
    assert close_lists(left, [(-overhang, TEMPLATE.NWELL_BOTTOM, 0, TEMPLATE.NWELL_TOP)])
    assert close_lists(right, [(width, TEMPLATE.NWELL_BOTTOM, width + overhang, TEMPLATE.NWELL_TOP)])

    # Inside the cell the well may dip lower, never higher or wider
    boxes = kit.cell_layer_boxes(gds, cell, layer)
    assert min(box[0] for box in boxes) == pytest.approx(-overhang)
    assert max(box[2] for box in boxes) == pytest.approx(width + overhang)
    assert max(box[3] for box in boxes) == pytest.approx(TEMPLATE.NWELL_TOP)
    assert min(box[1] for box in boxes) <= TEMPLATE.NWELL_BOTTOM + 1e-6


def psd_matches(gds, cell):
    width = cell_width(gds, cell)
    overhang = TEMPLATE.PSD_OVERHANG
    layer = TEMPLATE.LAYERS["pSD"]
    half = TEMPLATE.PTAP_PSD_HALF
    tap = kit.cell_layer_boxes(gds, cell, layer, window=(-1, -1, width + 1, 1))
    left = kit.cell_layer_boxes(gds, cell, layer, window=(-1, 1, 0, 5))
    right = kit.cell_layer_boxes(gds, cell, layer, window=(width, 1, width + 1, 5))
    return (close_lists(tap, [(-overhang, -half, width + overhang, half)])
            and close_lists(left, [(-overhang, TEMPLATE.PSD_BOTTOM, 0, TEMPLATE.PSD_TOP)])
            and close_lists(right, [(width, TEMPLATE.PSD_BOTTOM, width + overhang, TEMPLATE.PSD_TOP)]))


@pytest.mark.parametrize("cell", expected_failures(PSD_EXCEPTIONS, CELLS))
def test_psd_edges(views, cell):
    assert psd_matches(views["gds"], cell)


def tap_matches(gds, cell):
    width = cell_width(gds, cell)
    height = TEMPLATE.HEIGHT
    activ = TEMPLATE.LAYERS["Activ"]
    cont = TEMPLATE.LAYERS["Cont"]
    half = TEMPLATE.TAP_ACTIV_HALF
    size = TEMPLATE.TAP_CONT_SIZE
    rail = TEMPLATE.RAIL_WIDTH / 2
    for edge in (0, height):
        outside = (-1, edge - 1, width + 1, edge) if edge == 0 else (-1, edge, width + 1, edge + 1)
        strip = (0, edge - half, width, edge) if edge == 0 else (0, edge, width, edge + half)
        if not close_lists(kit.cell_layer_boxes(gds, cell, activ, window=outside), [strip]):
            return False
        inside = (0, edge, width, edge + half) if edge == 0 else (0, edge - half, width, edge)
        if not close_lists(kit.cell_layer_boxes(gds, cell, activ, window=inside), [inside]):
            return False
        contacts = [(site * TEMPLATE.SITE_WIDTH + TEMPLATE.TAP_CONT_OFFSET, edge - size / 2,
                     site * TEMPLATE.SITE_WIDTH + TEMPLATE.TAP_CONT_OFFSET + size, edge + size / 2)
                    for site in range(TEMPLATE.sites(width))]
        try:
            found = kit.cell_layer_boxes(gds, cell, cont, window=(-1, edge - rail, width + 1, edge + rail))
        except kit.KitError:
            return False
        if not close_lists(found, contacts):
            return False
    return True


@pytest.mark.parametrize("cell", CELLS)
def test_taps(views, cell):
    assert TEMPLATE.TAP_IN_EVERY_CELL
    assert tap_matches(views["gds"], cell)


def test_every_kit_cell_taps_both_rails(views, macros):
    broken = [name for name in macros
              if name not in TAP_EXCEPTIONS and not tap_matches(views["gds"], name)]
    assert broken == []


@pytest.mark.parametrize("cell", expected_failures(TAP_EXCEPTIONS))
def test_tap_exceptions(views, cell):
    assert tap_matches(views["gds"], cell)


# Layer numbers

def test_layer_numbers_match_kit():
    names = kit.read_layer_properties(kit.tech_layer_properties())
    purposes = {"prBoundary": "prBoundary.boundary"}
    for key, layer in TEMPLATE.LAYERS.items():
        name = purposes.get(key, key if "." in key else f"{key}.drawing")
        assert names[name] == layer, key


def test_kit_cells_use_the_template_layers(views):
    layout = kit.load_gds(views["gds"])
    drawn = {(info.layer, info.datatype) for info in layout.layer_infos()}
    # The kit leaves nSD to the mask flow, so its cells never draw it.
    missing = {key for key, layer in TEMPLATE.LAYERS.items() if layer not in drawn}
    assert missing == {"nSD"}


# Reader failures

def test_missing_kit_is_reported():
    with pytest.raises(kit.KitError, match="/nonexistent/nokit"):
        kit.kit_root("/nonexistent/nokit")
    with pytest.raises(kit.KitError, match="/nonexistent/nokit"):
        kit.stdcell_lef("/nonexistent/nokit")


def test_missing_pdk_root_is_reported(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.kit_root()
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(kit.KitError, match="/nonexistent/nokit/ihp-sg13g2"):
        kit.kit_root()


def test_kit_without_library_is_reported(tmp_path):
    (tmp_path / "nokit").mkdir()
    with pytest.raises(kit.KitError, match="sg13g2_stdcell.gds"):
        kit.stdcell_gds(tmp_path / "nokit")


def test_missing_lef_is_reported():
    with pytest.raises(kit.KitError, match="/nonexistent/nokit/sg13g2_stdcell.lef"):
        kit.read_site("/nonexistent/nokit/sg13g2_stdcell.lef")


def test_truncated_site_is_reported():
    with pytest.raises(kit.KitError, match=r"kit_site_truncated\.lef.*ends inside SITE CoreSite"):
        kit.read_site(CASES / "kit_site_truncated.lef")


def test_garbled_site_size_is_reported():
    with pytest.raises(kit.KitError, match=r"kit_site_size_garbled\.lef:8:.*'3\.7B' is not a number"):
        kit.read_site(CASES / "kit_site_size_garbled.lef")


def test_absent_site_is_reported(views):
    with pytest.raises(kit.KitError, match="no SITE NoSite"):
        kit.read_site(views["lef"], "NoSite")


def test_short_rail_rect_is_reported():
    with pytest.raises(kit.KitError, match=r"kit_rail_rect_short\.lef:18:.*expected 4 numbers"):
        kit.read_rails(CASES / "kit_rail_rect_short.lef")


def test_lef_without_macros_is_reported(views):
    with pytest.raises(kit.KitError, match="no MACRO"):
        kit.read_rails(views["tech"])


def test_garbled_pitch_is_reported():
    with pytest.raises(kit.KitError, match=r"kit_tech_pitch_garbled\.lef:12:.*'O\.42'"):
        kit.read_pitches(CASES / "kit_tech_pitch_garbled.lef")


def test_missing_gds_cell_and_layer_are_reported(views):
    with pytest.raises(kit.KitError, match="/nonexistent/nokit/sg13g2_stdcell.gds"):
        kit.cell_layer_boxes("/nonexistent/nokit/sg13g2_stdcell.gds", "sg13g2_inv_1", (31, 0))
    with pytest.raises(kit.KitError, match="no cell sg13g2_nocell"):
        kit.cell_layer_boxes(views["gds"], "sg13g2_nocell", (31, 0))
    with pytest.raises(kit.KitError, match="nothing on layer 7/0"):
        kit.cell_layer_boxes(views["gds"], "sg13g2_inv_1", (7, 0))


def test_garbled_gds_is_reported(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x03" + b"not a stream" * 8)
    with pytest.raises(kit.KitError, match="garbled.gds"):
        kit.cell_layer_boxes(garbled, "sg13g2_inv_1", (31, 0))
