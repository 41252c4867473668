import klayout.db as db
import pytest

from conftest import ROOT, needs
from vtt import layers, layout, lef, magic
from vtt.layout import LayoutError


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    needs("magic")
    return tmp_path_factory.mktemp("devices")


def shapes(path, layer):
    """Boxes of a layer, or label strings on a text layer."""
    ly = db.Layout()
    ly.read(str(path))
    index = ly.find_layer(*layer)
    if index is None:
        return []
    return [s.text_string if s.is_text() else s.dbbox() for s in ly.top_cell().each_shape(index)]


def test_device_key_and_model():
    assert magic.DeviceSpec("sg13_lv_nmos", 0.74).key == "sg13_lv_nmos_w0p74_l0p13_nf1"
    with pytest.raises(magic.MagicError, match="unknown device model"):
        magic.DeviceSpec("sg13_hv_nmos", 0.74)


def test_generated_device_has_the_asked_width(folder):
    path = magic.generate([magic.DeviceSpec("sg13_lv_nmos", 0.74)], folder)["sg13_lv_nmos_w0p74_l0p13_nf1"]
    active = shapes(path, layers.ACTIV)
    assert len(active) == 1
    assert abs(active[0].height() - 0.74) < 1e-6


def test_inverter_frame(folder, tmp_path):
    gds = layout.build("vtt_inv_1", ROOT / "cells" / "vtt_inv_1.py", tmp_path / "inv.gds", folder)
    boundary = shapes(gds, layers.PR_BOUNDARY)[0]
    assert (boundary.width(), boundary.height()) == pytest.approx((1.44, 3.36))
    labels = set(shapes(gds, layers.METAL1_TEXT))
    assert labels == {"A", "Y", "VDD", "VSS"}
    nwell = shapes(gds, layers.NWELL)[0]
    assert (nwell.left, nwell.right, nwell.top) == pytest.approx((0, 1.44, 3.36))


def test_widest_nmos_fits_its_row(folder, tmp_path):
    cell = layout.Cell("vtt_probe", 3, folder)
    device = cell.nmos("MN0", 0.82, x=0.315)
    assert device.active.top == pytest.approx(cell.template.nmos_row.top)


def test_nmos_just_past_its_row_is_refused(folder):
    cell = layout.Cell("vtt_probe", 3, folder)
    with pytest.raises(LayoutError, match="leaves its row"):
        cell.nmos("MN0", 0.83, x=0.315)


def test_device_too_near_a_side_edge_is_refused(folder):
    cell = layout.Cell("vtt_probe", 3, folder)
    with pytest.raises(LayoutError, match="side edge"):
        cell.pmos("MP0", 1.12, x=0.105)


def test_pin_under_the_minimum_area_is_refused(folder):
    cell = layout.Cell("vtt_probe", 3, folder)
    with pytest.raises(LayoutError, match="minimum area"):
        cell.pin("A", 0.2, 1.3, 0.5, 1.59)


def test_missing_layout_source_is_refused(tmp_path):
    with pytest.raises(LayoutError, match="no layout source"):
        layout.load_source(tmp_path / "vtt_absent.py")


def test_double_height_frame(folder, tmp_path):
    cell = layout.Cell("vtt_probe_2h", 2, folder, rows=2)
    gds = cell.write(tmp_path / "probe.gds")
    assert shapes(gds, layers.PR_BOUNDARY)[0].height() == pytest.approx(6.72)
    nwell = shapes(gds, layers.NWELL)
    assert len(nwell) == 1
    assert (nwell[0].bottom, nwell[0].top) == pytest.approx((1.50, 5.22))
    ly = db.Layout()
    ly.read(str(gds))
    rails = sorted((s.text_pos.y * ly.dbu, s.text_string)
                   for s in ly.top_cell().each_shape(ly.find_layer(*layers.METAL1_TEXT)))
    assert rails == [(0.0, "VSS"), (3.36, "VDD"), (6.72, "VSS")]
    text = lef.abstract(gds, "vtt_probe_2h", {})
    assert "  SITE vtt_site_2h ;" in text and "  SIZE 0.96 BY 6.72 ;" in text
