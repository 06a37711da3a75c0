from pathlib import Path

import pytest

from peak_damper import kit

CASES = Path(__file__).parent / "cases"
TEMPLATE = kit.pad_template()

SIGNAL_CLASSES = {"PAD INPUT", "PAD OUTPUT", "PAD INOUT"}
SIGNAL_PADS = [
    "sg13g2_IOPadIn",
    "sg13g2_IOPadOut4mA",
    "sg13g2_IOPadOut16mA",
    "sg13g2_IOPadOut30mA",
    "sg13g2_IOPadTriOut4mA",
    "sg13g2_IOPadTriOut16mA",
    "sg13g2_IOPadTriOut30mA",
    "sg13g2_IOPadInOut4mA",
    "sg13g2_IOPadInOut16mA",
    "sg13g2_IOPadInOut30mA",
    "sg13g2_IOPadAnalog",
]

# Power pads, whose supply pins carry more than the ring rails
RAIL_EXCEPTIONS = {
    "sg13g2_IOPadIOVss": "the kit ties its pad pin (5..75 x 0..3, Metal2 to TopMetal2) to iovss",
    "sg13g2_IOPadIOVdd": "the kit ties its pad pin to iovdd and cuts the two lower iovss "
                         "TopMetal2 bands between x = 3.9 and 76.1",
    "sg13g2_IOPadVss": "the kit ties its pad pin to vss, which then reaches TopMetal2",
    "sg13g2_IOPadVdd": "the kit ties its pad pin to vdd, adds a vdd TopMetal2 plate and cuts "
                       "every iovdd and iovss TopMetal2 band between x = 3.9 and 76.1",
}


def expected_failures(exceptions, cells):
    return [pytest.param(cell, marks=pytest.mark.xfail(strict=True, raises=AssertionError,
                                                       reason=exceptions[cell]))
            if cell in exceptions else cell for cell in cells]


def close(first, second):
    return all(abs(a - b) < 1e-6 for a, b in zip(first, second, strict=True))


def close_lists(found, expected):
    return len(found) == len(expected) and all(close(a, b) for a, b in zip(found, expected))


def merged(bands):
    joined = []
    for bottom, top in sorted(bands):
        if joined and bottom <= joined[-1][1] + 1e-6:
            joined[-1] = (joined[-1][0], max(joined[-1][1], top))
        else:
            joined.append((bottom, top))
    return joined


def net_rails(kit_rails):
    """Kit supply pins regrouped into our nets, per metal."""
    rails = {}
    for net, pins in TEMPLATE.KIT_PINS.items():
        layers = {}
        for pin in pins:
            for layer, bands in kit_rails[pin].items():
                layers.setdefault(layer, []).extend(bands)
        rails[net] = {layer: merged(bands) for layer, bands in layers.items()}
    return rails


def template_rails():
    return {net: {layer: bands for layer, bands in layers.items() if bands}
            for net, layers in TEMPLATE.RAILS.items()}


def spans_width(macro):
    return all(abs(rect[1]) < 1e-6 and abs(rect[3] - macro.size[0]) < 1e-6
               for pin in macro.pins.values() if pin.use in ("POWER", "GROUND")
               for rect in pin.rects)


def rails_match(lef, macros, pad):
    if not spans_width(macros[pad]):
        return False
    found = net_rails(kit.read_pad_rails(lef, pad))
    expected = template_rails()
    return (found.keys() == expected.keys()
            and all(found[net].keys() == expected[net].keys() for net in expected)
            and all(close_lists(found[net][layer], expected[net][layer])
                    for net in expected for layer in expected[net]))


@pytest.fixture(scope="module")
def lef():
    return kit.io_lef()


@pytest.fixture(scope="module")
def macros(lef):
    return kit.read_macros(lef)


# Site and sizes

def test_site_matches_kit(lef):
    site = kit.read_site(lef, TEMPLATE.SITE)
    assert site.name == TEMPLATE.SITE
    assert site.site_class == "PAD"
    assert site.width == pytest.approx(TEMPLATE.SITE_WIDTH)
    assert site.height == pytest.approx(TEMPLATE.HEIGHT)
    sites = TEMPLATE.WIDTH / TEMPLATE.SITE_WIDTH
    assert sites == pytest.approx(round(sites))


def test_output_pad_size_matches_kit(macros):
    macro = macros["sg13g2_IOPadOut16mA"]
    assert macro.macro_class == "PAD OUTPUT"
    assert macro.site == TEMPLATE.SITE
    assert close(macro.size, (TEMPLATE.WIDTH, TEMPLATE.HEIGHT))
    assert close(macro.origin, (0, 0))


def test_every_kit_pad_has_the_template_size(macros):
    pads = {name: macro for name, macro in macros.items()
            if macro.macro_class in SIGNAL_CLASSES or macro.macro_class == "PAD POWER"}
    assert sorted(name for name, macro in pads.items()
                  if macro.macro_class in SIGNAL_CLASSES) == sorted(SIGNAL_PADS)
    assert sorted(name for name, macro in pads.items()
                  if macro.macro_class == "PAD POWER") == sorted(RAIL_EXCEPTIONS)
    for name, macro in pads.items():
        assert macro.site == TEMPLATE.SITE, name
        assert close(macro.size, (TEMPLATE.WIDTH, TEMPLATE.HEIGHT)), name


def test_every_ring_cell_sits_on_the_site(macros):
    ring = {name: macro for name, macro in macros.items() if macro.site == TEMPLATE.SITE}
    assert len(ring) > 20
    for name, macro in ring.items():
        assert macro.macro_class.split()[0] == "PAD", name
        assert macro.size[1] == pytest.approx(TEMPLATE.HEIGHT), name
        sites = macro.size[0] / TEMPLATE.SITE_WIDTH
        assert sites == pytest.approx(round(sites)), name


# Ring rails

def test_rails_match_output_pad(lef):
    found = net_rails(kit.read_pad_rails(lef, "sg13g2_IOPadOut16mA"))
    for net, layers in TEMPLATE.RAILS.items():
        assert set(layers) == set(TEMPLATE.METALS), net
        assert set(found[net]) <= set(TEMPLATE.METALS), net
        for layer, bands in layers.items():
            assert close_lists(found[net].get(layer, []), bands), (net, layer)


def test_rails_do_not_overlap():
    for layer in TEMPLATE.METALS:
        bands = sorted(band for layers in TEMPLATE.RAILS.values() for band in layers[layer])
        assert all(0 <= bottom < top <= TEMPLATE.HEIGHT for bottom, top in bands), layer
        assert all(first[1] < second[0] for first, second in zip(bands, bands[1:])), layer


@pytest.mark.parametrize("pad", expected_failures(RAIL_EXCEPTIONS, SIGNAL_PADS + sorted(RAIL_EXCEPTIONS)))
def test_kit_pad_shares_the_rails(lef, macros, pad):
    assert rails_match(lef, macros, pad)


def edge_bands(macro, net, layer, x):
    bands = [(rect[2], rect[4]) for pin in TEMPLATE.KIT_PINS[net] if pin in macro.pins
             for rect in macro.pins[pin].rects
             if rect[0] == layer and rect[1] - 1e-6 <= x <= rect[3] + 1e-6]
    return merged(bands)


def test_every_ring_cell_meets_the_rails_at_its_edges(macros):
    # Power pads cut some rails inside the cell, but every kit cell on the
    # site carries the rails to both side edges, so ours abut any of them.
    ring = {name: macro for name, macro in macros.items() if macro.site == TEMPLATE.SITE}
    broken = []
    for name, macro in ring.items():
        for net, layers in TEMPLATE.RAILS.items():
            for layer, bands in layers.items():
                for x in (0, macro.size[0]):
                    if not close_lists(edge_bands(macro, net, layer, x), bands):
                        broken.append((name, net, layer, x))
    assert broken == []


# Pins

@pytest.mark.parametrize("pad", SIGNAL_PADS)
def test_pad_pin_matches_kit(macros, pad):
    rects = [rect[1:] for rect in macros[pad].pins["pad"].rects if rect[0] == TEMPLATE.PAD_LAYER]
    assert close_lists(rects, [TEMPLATE.PAD_PIN])


def test_pad_pin_sits_on_the_bottom_edge():
    left, bottom, right, top = TEMPLATE.PAD_PIN
    assert TEMPLATE.PAD_LAYER == "TopMetal2"
    assert bottom == 0
    assert 0 < left < right < TEMPLATE.WIDTH
    assert (left + right) / 2 == pytest.approx(TEMPLATE.WIDTH / 2)
    lowest = min(band[0] for layers in TEMPLATE.RAILS.values() for band in layers[TEMPLATE.PAD_LAYER])
    assert top < lowest


def test_input_pin_matches_kit(macros):
    kit_input = [rect[1:] for rect in macros["sg13g2_IOPadOut16mA"].pins["c2p"].rects
                 if rect[0] == TEMPLATE.INPUT_LAYER]
    assert close_lists(kit_input, [TEMPLATE.INPUT_PIN])


def test_input_pin_sits_on_the_top_edge():
    left, bottom, right, top = TEMPLATE.INPUT_PIN
    assert TEMPLATE.INPUT_LAYER == "Metal2"
    assert TEMPLATE.INPUT_LAYER not in TEMPLATE.METALS
    assert top == TEMPLATE.HEIGHT
    assert 0 < bottom < top
    assert (left + right) / 2 == pytest.approx(TEMPLATE.WIDTH / 2)


# Layer numbers

def test_layer_numbers_match_kit():
    names = kit.read_layer_properties(kit.tech_layer_properties())
    purposes = {"prBoundary": "prBoundary.boundary"}
    for key, layer in TEMPLATE.LAYERS.items():
        name = purposes.get(key, key if "." in key else f"{key}.drawing")
        assert names[name] == layer, key


def test_every_metal_has_pin_and_text_purposes():
    for metal in ("Metal1", "Metal2", *TEMPLATE.METALS):
        assert TEMPLATE.LAYERS[f"{metal}.pin"] == (TEMPLATE.LAYERS[metal][0], 2), metal
        assert TEMPLATE.LAYERS[f"{metal}.text"] == (TEMPLATE.LAYERS[metal][0], 25), metal


def test_kit_pad_uses_the_template_layers():
    layout = kit.load_gds(kit.io_gds())
    cell = layout.cell("sg13g2_IOPadOut16mA")
    assert cell is not None
    drawn = {(layout.get_info(index).layer, layout.get_info(index).datatype)
             for index in layout.layer_indexes() if not cell.bbox_per_layer(index).empty()}
    # The kit leaves nSD to the mask flow, so its pads never draw it.
    missing = {key for key, layer in TEMPLATE.LAYERS.items() if layer not in drawn}
    assert missing == {"nSD"}


# Reader failures

def test_pdk_root_without_kit_is_reported(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="ihp-sg13g2: no such kit folder"):
        kit.io_lef()


def test_kit_named_nokit_is_reported(tmp_path):
    with pytest.raises(kit.KitError, match="/nonexistent/nokit: no such kit folder"):
        kit.io_lef("/nonexistent/nokit")
    (tmp_path / "nokit").mkdir()
    with pytest.raises(kit.KitError, match="nokit/libs.ref/sg13g2_io/lef/sg13g2_io.lef"):
        kit.io_lef(tmp_path / "nokit")
    with pytest.raises(kit.KitError, match="nokit/libs.ref/sg13g2_io/gds/sg13g2_io.gds"):
        kit.io_gds(tmp_path / "nokit")


def test_missing_lef_is_reported():
    with pytest.raises(kit.KitError, match="/nonexistent/nokit/sg13g2_io.lef: no such LEF file"):
        kit.read_pad_rails("/nonexistent/nokit/sg13g2_io.lef")


def test_missing_template_is_reported(tmp_path):
    with pytest.raises(kit.KitError, match="no pad template"):
        kit.pad_template(tmp_path / "pad_template.py")


def test_truncated_macro_is_reported():
    with pytest.raises(kit.KitError, match=r"pad_lef_garbled_truncated\.lef:27: file ends inside "
                                           r"PORT of PIN iovdd"):
        kit.read_pad_rails(CASES / "pad_lef_garbled_truncated.lef")


def test_garbled_rect_is_reported():
    with pytest.raises(kit.KitError, match=r"pad_lef_garbled_rect\.lef:23:.*'l78\.000' is not a number"):
        kit.read_pad_rails(CASES / "pad_lef_garbled_rect.lef")


def test_missing_end_is_reported():
    with pytest.raises(kit.KitError, match=r"pad_lef_garbled_end\.lef:32: PIN vdd .* closes with END vss"):
        kit.read_pad_rails(CASES / "pad_lef_garbled_end.lef")


def test_short_rail_is_reported():
    with pytest.raises(kit.KitError, match=r"PIN vdd has a Metal3 shape from x = 0\.0 to 76\.1"):
        kit.read_pad_rails(CASES / "pad_lef_rail_short.lef")


def test_absent_pad_is_reported(lef):
    with pytest.raises(kit.KitError, match="no MACRO sg13g2_IOPadNone"):
        kit.read_pad_rails(lef, "sg13g2_IOPadNone")


def test_lef_without_macros_is_reported():
    with pytest.raises(kit.KitError, match="no MACRO found"):
        kit.read_pad_rails(kit.tech_lef())


def test_bias_lines_sit_in_a_free_metal3_gap():
    assert TEMPLATE.BIAS_LAYER == "Metal3"
    bands = [band for net in TEMPLATE.RAILS.values() for band in net["Metal3"]]
    lines = sorted(TEMPLATE.BIAS.values())
    for low, high in lines:
        assert 0 < low < high < TEMPLATE.HEIGHT
        for rail_low, rail_high in bands:
            # Metal3 spacing to a wide rail, with room to spare
            assert high + 0.5 <= rail_low or rail_high + 0.5 <= low
    for (_, first_high), (second_low, _) in zip(lines, lines[1:]):
        assert first_high + 0.5 <= second_low
