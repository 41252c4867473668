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


def active_region(cell):
    region = db.Region(cell.top.shapes(cell.layout.layer(*layers.ACTIV)))
    return region.merged()


def test_strip_regions_and_contacts(folder):
    cell = layout.Cell("vtt_probe", 6, folder)
    gates = [(0.52, 0.5), (1.03, 0.5)]
    nodes = cell.strip("sg13_lv_pmos", gates, ["VDD", "pg", "VDD"])
    edges = [edge for n in nodes for edge in (n.left, n.right)]
    assert edges == pytest.approx([0.18, 0.52, 0.65, 1.03, 1.16, 1.5])
    # end contacts keep Cnt.f from their gate, the middle one is centred
    assert [n.contact_x for n in nodes] == pytest.approx([0.33, 0.84, 1.35])
    assert all(len(n.contacts) == 1 for n in nodes)
    assert active_region(cell).bbox().top == pytest.approx(cell.template.pmos_row.top / layout.DBU)


def test_strip_steps_beside_the_narrower_gate_in_both_orders(folder):
    for widths, step in (((0.84, 0.32), 0.65 + layout.ACTIVE_EXTENSION),
                         ((0.32, 0.84), 1.03 - layout.ACTIVE_EXTENSION)):
        cell = layout.Cell("vtt_probe", 6, folder)
        cell.strip("sg13_lv_nmos", [(0.52, widths[0]), (1.03, widths[1])], ["VSS", "c", "VSS"])
        corners = {round(p.x * layout.DBU, 3) for poly in active_region(cell).each() for p in poly.each_point_hull()}
        assert round(step, 3) in corners


def test_strip_contacts_keep_clear_of_the_rails(folder):
    cell = layout.Cell("vtt_probe", 6, folder)
    rail, inner = cell.strip("sg13_lv_nmos", [(0.52, 0.32)], ["VSS", "oe"])
    t = cell.template
    assert rail.bottom == pytest.approx(t.nmos_row.bottom + layout.ACTIVE_ENCLOSURE)
    assert inner.bottom - layout.METAL1_ENDCAP == pytest.approx(t.rail_half + layout.METAL1_SPACE)


def test_strip_with_the_wrong_number_of_nets_is_refused(folder):
    cell = layout.Cell("vtt_probe", 6, folder)
    with pytest.raises(LayoutError, match="needs 3 nets"):
        cell.strip("sg13_lv_nmos", [(0.52, 0.5), (1.03, 0.5)], ["VSS", "x"])


def test_strip_too_narrow_for_a_contact_is_refused(folder):
    cell = layout.Cell("vtt_probe", 6, folder)
    with pytest.raises(LayoutError, match="no room for a contact on oe"):
        cell.strip("sg13_lv_nmos", [(0.52, 0.30)], ["VSS", "oe"])
