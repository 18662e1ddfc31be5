import klayout.db as db
import pytest

from alder import compile as compiler
from alder import lef
from alder import stick as sticks
from alder import tech, template as tp
from alder.tech import nm
from conftest import ROOT


def read_macro(text):
    """Name, CLASS, SIZE, SITE, pins and obstructions of the one MACRO in a LEF text."""
    macro = {"pins": {}, "obs": {}}
    pin, rects, inside = None, None, False
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        key = words[0]
        if key == "MACRO":
            macro["name"], inside = words[1], True
        elif not inside:
            continue
        elif key == "CLASS" and pin is None:
            macro["class"] = " ".join(words[1:])
        elif key == "SIZE":
            assert words[2] == "BY"
            macro["size"] = (float(words[1]), float(words[3]))
        elif key == "SITE":
            macro["site"] = words[1]
        elif key == "PIN":
            pin = macro["pins"].setdefault(words[1], {"layers": {}})
        elif key == "OBS":
            pin = {"layers": macro["obs"]}
        elif key in ("DIRECTION", "USE", "SHAPE"):
            pin[key.lower()] = words[1]
        elif key == "LAYER":
            rects = pin["layers"].setdefault(words[1], [])
        elif key == "RECT":
            rects.append(tuple(float(word) for word in words[1:5]))
        elif key == "END" and len(words) > 1 and (words[1] in macro["pins"] or words[1] == macro["name"]):
            pin = None
        elif key == "END" and len(words) == 1 and pin is not None and pin["layers"] is macro["obs"]:
            pin = None
    return macro


def read_site(text):
    """The SITE blocks of a LEF text, by name: CLASS and SIZE."""
    sites, current = {}, None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if words[:1] == ["SITE"]:
            current = sites.setdefault(words[1], {})
        elif current is not None and words[:1] == ["CLASS"]:
            current["class"] = words[1]
        elif current is not None and words[:1] == ["SIZE"]:
            current["size"] = (float(words[1]), float(words[3]))
        elif words[:1] == ["END"]:
            current = None
    return sites


@pytest.fixture(scope="module")
def abstracts(built, tmp_path_factory):
    """The LEF of each compiled cell, written by the command line of alder.lef, read back as a macro."""
    out = tmp_path_factory.mktemp("lef")
    macros = {}
    for name, cell in built.items():
        target = out / f"{name}.lef"
        assert lef.main(["alder.lef", str(cell.source), str(cell.gds), str(target)]) == 0
        macros[name] = read_macro(target.read_text())
    return macros


def changed_gds(built, name, tmp_path, change):
    """A copy of a compiled cell's GDS after change(layout, top cell)."""
    layout = db.Layout()
    layout.read(str(built[name].gds))
    change(layout, layout.cell(built[name].stick.name))
    target = tmp_path / f"{name}.gds"
    layout.write(str(target))
    return target


def width_of(built, name):
    return built[name].layout.top_cell().bbox_per_layer(built[name].layout.layer(*tech.PRBOUNDARY)).width() / 1000


# CELLS
@pytest.mark.parametrize("name", ["alder_tap_1", "alder_endcap_1", "alder_inv_test"])
def test_size_and_site(built, abstracts, name):
    macro = abstracts[name]
    width, height = macro["size"]
    assert macro["name"] == name
    assert width == pytest.approx(width_of(built, name))
    assert height == tp.HEIGHT == 6.72
    sites = round(width / tp.SITE_WIDTH, 6)
    assert sites == int(sites) and sites >= 1
    assert macro["site"] == tp.SITE == "AlderSite"


def test_classes(abstracts):
    assert abstracts["alder_tap_1"]["class"] == "CORE WELLTAP"
    assert abstracts["alder_endcap_1"]["class"] == "ENDCAP PRE"
    assert abstracts["alder_inv_test"]["class"] == "CORE"


@pytest.mark.parametrize("name", ["alder_tap_1", "alder_endcap_1", "alder_inv_test"])
def test_rails_on_metal1(abstracts, name):
    macro = abstracts[name]
    width, height = macro["size"]
    half = tp.RAIL_WIDTH / 2
    for net, y, use in (("VDD", height, "POWER"), ("VSS", 0.0, "GROUND")):
        pin = macro["pins"][net]
        assert (pin["use"], pin["shape"], pin["direction"]) == (use, "ABUTMENT", "INOUT")
        assert (0.0, pytest.approx(y - half), width, pytest.approx(y + half)) in pin["layers"]["Metal1"]


def test_tap_bias_strips_on_metal3(abstracts):
    macro = abstracts["alder_tap_1"]
    width = macro["size"][0]
    half = tp.STRIP_WIDTH / 2
    for net, y, use in (("VPW", tp.VPW_STRIP_Y, "GROUND"), ("VNW", tp.VNW_STRIP_Y, "POWER")):
        pin = macro["pins"][net]
        assert pin["use"] == use
        assert pin["layers"]["Metal3"] == [(0.0, pytest.approx(y - half), width, pytest.approx(y + half))]


def test_end_cap_has_no_bias_pins(abstracts):
    assert list(abstracts["alder_endcap_1"]["pins"]) == ["VDD", "VSS"]


def test_pins_in_port_order(abstracts, built):
    for name, macro in abstracts.items():
        assert list(macro["pins"]) == built[name].stick.ports


def test_inverter_signal_pins_on_metal2_tracks(abstracts):
    macro = abstracts["alder_inv_test"]
    width = macro["size"][0]
    for net, direction in (("A", "INPUT"), ("Y", "OUTPUT")):
        pin = macro["pins"][net]
        assert (pin["direction"], pin["use"]) == (direction, "SIGNAL")
        assert list(pin["layers"]) == ["Metal2"]
        assert pin["layers"]["Metal2"]
        for left, bottom, right, top in pin["layers"]["Metal2"]:
            k = round((left + right) / 2 / tp.M2_PITCH, 6)
            assert k == int(k), (net, left, right)
            assert 0 < left and right < width, (net, left, right)
            assert 0 < k * tp.M2_PITCH < width


def test_via_pads_belong_to_their_pin(abstracts):
    macro = abstracts["alder_inv_test"]
    assert "Metal2" not in macro["obs"]
    bottom = min(rect[1] for rect in macro["pins"]["Y"]["layers"]["Metal2"])
    assert bottom < 6 * tp.TRACK - tp.STRIP_WIDTH / 2


# FILLS
@pytest.fixture(scope="module")
def fill_abstracts(tmp_path_factory):
    """The LEF text of each committed fill, compiled and written by the command lines, by sites."""
    out = tmp_path_factory.mktemp("fill_lef")
    texts = {}
    for sites in (1, 2, 4):
        source = ROOT / "cells" / f"alder_fill_{sites}.stick"
        gds, target = out / f"alder_fill_{sites}.gds", out / f"alder_fill_{sites}.lef"
        assert compiler.main(["alder.compile", str(source), str(gds)]) == 0
        assert lef.main(["alder.lef", str(source), str(gds), str(target)]) == 0
        texts[sites] = target.read_text()
    return texts


@pytest.mark.parametrize("sites", [1, 2, 4])
def test_fill_is_a_spacer_with_rail_and_strip_pins(fill_abstracts, sites):
    text = fill_abstracts[sites]
    macro = read_macro(text)
    width = round(sites * tp.SITE_WIDTH, 3)
    assert (macro["name"], macro["class"], macro["site"]) == (f"alder_fill_{sites}", "CORE SPACER", "AlderSite")
    assert macro["size"] == (width, tp.HEIGHT)
    assert "  SYMMETRY X Y ;" in text.splitlines()
    assert list(macro["pins"]) == ["VDD", "VSS", "VPW", "VNW"]
    assert macro["obs"] == {}

    # rails
    half = tp.RAIL_WIDTH / 2
    for net, y, use in (("VDD", tp.HEIGHT, "POWER"), ("VSS", 0.0, "GROUND")):
        pin = macro["pins"][net]
        assert (pin["direction"], pin["use"], pin["shape"]) == ("INOUT", use, "ABUTMENT")
        assert pin["layers"] == {"Metal1": [(0.0, pytest.approx(y - half), width, pytest.approx(y + half))]}

    # strips
    half = tp.STRIP_WIDTH / 2
    for net, y, use in (("VPW", tp.VPW_STRIP_Y, "GROUND"), ("VNW", tp.VNW_STRIP_Y, "POWER")):
        pin = macro["pins"][net]
        assert (pin["direction"], pin["use"]) == ("INOUT", use)
        assert "shape" not in pin
        assert pin["layers"] == {"Metal3": [(0.0, pytest.approx(y - half), width, pytest.approx(y + half))]}


# REFUSED INPUT
def test_gds_without_the_cell(built, tmp_path):
    def rename(layout, top):
        top.name = "nokit_other"
    gds = changed_gds(built, "alder_tap_1", tmp_path, rename)
    with pytest.raises(lef.LefError, match="holds no cell alder_tap_1"):
        lef.abstract(built["alder_tap_1"].stick, gds)


def test_gds_without_pr_boundary(built, tmp_path):
    def clear(layout, top):
        top.shapes(layout.layer(*tech.PRBOUNDARY)).clear()
    gds = changed_gds(built, "alder_endcap_1", tmp_path, clear)
    with pytest.raises(lef.LefError, match="no PR boundary"):
        lef.abstract(built["alder_endcap_1"].stick, gds)


@pytest.mark.parametrize("right", [0.955, 1.0, 1.435])
def test_pr_boundary_not_whole_sites(built, tmp_path, right):
    def widen(layout, top):
        shapes = top.shapes(layout.layer(*tech.PRBOUNDARY))
        shapes.clear()
        shapes.insert(db.Box(0, 0, nm(right), nm(tp.HEIGHT)))
    gds = changed_gds(built, "alder_tap_1", tmp_path, widen)
    with pytest.raises(lef.LefError, match="not whole sites"):
        lef.abstract(built["alder_tap_1"].stick, gds)


def test_pr_boundary_away_from_origin(built, tmp_path):
    def shift(layout, top):
        shapes = top.shapes(layout.layer(*tech.PRBOUNDARY))
        shapes.clear()
        shapes.insert(db.Box(nm(tp.SITE_WIDTH), 0, nm(3 * tp.SITE_WIDTH), nm(tp.HEIGHT)))
    gds = changed_gds(built, "alder_tap_1", tmp_path, shift)
    with pytest.raises(lef.LefError):
        lef.abstract(built["alder_tap_1"].stick, gds)


def test_label_not_a_port(built, tmp_path):
    def label(layout, top):
        top.shapes(layout.layer(*tech.METAL1_TEXT)).insert(db.Text("B", db.Trans(db.Point(480, 0))))
    gds = changed_gds(built, "alder_tap_1", tmp_path, label)
    with pytest.raises(lef.LefError, match="label B on Metal1 is not a port"):
        lef.abstract(built["alder_tap_1"].stick, gds)


def test_label_on_no_pin_shape(built, tmp_path):
    def label(layout, top):
        top.shapes(layout.layer(*tech.METAL2_TEXT)).insert(db.Text("VSS", db.Trans(db.Point(480, 3360))))
    gds = changed_gds(built, "alder_tap_1", tmp_path, label)
    with pytest.raises(lef.LefError, match="lies on no pin shape"):
        lef.abstract(built["alder_tap_1"].stick, gds)


def test_port_without_pin(built):
    stick = sticks.parse("cell alder_tap_1\nports VDD VSS VPW VNW EXTRA\ntie VPW VNW\n")
    with pytest.raises(lef.LefError, match="ports EXTRA have no pin"):
        lef.abstract(stick, built["alder_tap_1"].gds)


def test_port_whose_labels_are_gone(built, tmp_path):
    def unlabel(layout, top):
        top.shapes(layout.layer(*tech.METAL2_TEXT)).clear()
    gds = changed_gds(built, "alder_inv_test", tmp_path, unlabel)
    with pytest.raises(lef.LefError, match="ports A Y have no pin"):
        lef.abstract(built["alder_inv_test"].stick, gds)


def test_missing_gds_fails_without_output(built, tmp_path, capsys):
    target = tmp_path / "out.lef"
    source = built["alder_tap_1"].source
    assert lef.main(["alder.lef", str(source), str(tmp_path / "absent.gds"), str(target)]) == 1
    assert "error:" in capsys.readouterr().err
    assert not target.exists()


def test_refused_gds_fails_without_output(built, tmp_path):
    def clear(layout, top):
        top.shapes(layout.layer(*tech.PRBOUNDARY)).clear()
    gds = changed_gds(built, "alder_tap_1", tmp_path, clear)
    target = tmp_path / "out.lef"
    assert lef.main(["alder.lef", str(built["alder_tap_1"].source), str(gds), str(target)]) == 1
    assert not target.exists()


# SITE
def test_site_lef(tmp_path):
    target = tmp_path / "lef" / "alder_site.lef"
    assert lef.main(["alder.lef", "--site", str(target)]) == 0
    text = target.read_text()
    assert text == lef.site_lef()
    assert read_site(text) == {"AlderSite": {"class": "CORE", "size": (0.48, 6.72)}}
    assert text.rstrip().endswith("END LIBRARY")
