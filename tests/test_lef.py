import klayout.db as db
import pytest
import yaml

from conftest import CASES, ROOT
from vtt import layers, lef
from vtt.lef import LefError

CASE = yaml.safe_load((CASES / "lef_small.yaml").read_text())


def draw(path, shapes=None, boundary=True):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CASE["name"])
    for shape in CASE["shapes"] if shapes is None else shapes:
        drawing, _, text = layers.METALS[shape["layer"]]
        rect = db.DBox(*shape["box"])
        cell.shapes(layout.layer(*drawing)).insert(rect)
        if "label" in shape:
            cell.shapes(layout.layer(*text)).insert(db.DText(shape["label"], rect.center().x, rect.center().y))
    if boundary:
        cell.shapes(layout.layer(*layers.PR_BOUNDARY)).insert(db.DBox(0, 0, CASE["width"], CASE["height"]))
    layout.write(str(path))
    return path


def pin_block(text, pin):
    start = text.index(f"  PIN {pin}\n")
    return text[start:text.index(f"  END {pin}\n", start)]


def test_pins_rails_and_obstructions(tmp_path):
    text = lef.abstract(draw(tmp_path / "case.gds"), CASE["name"], {"A": "INPUT"})
    assert "  SIZE 0.96 BY 3.36 ;" in text
    assert "  SITE vtt_site ;" in text
    a = pin_block(text, "A")
    assert "DIRECTION INPUT ;" in a and "USE SIGNAL ;" in a
    # the label's shape and the wire that touches it make one pin
    assert "RECT 0.2 1.2 0.5 1.8 ;" in a
    assert "RECT 0.2 1.8 0.36 2.4 ;" in a
    vdd = pin_block(text, "VDD")
    assert "USE POWER ;" in vdd and "SHAPE ABUTMENT ;" in vdd and "RECT 0 3.14 0.96 3.58 ;" in vdd
    assert "RECT 0 -0.22 0.96 0.22 ;" in pin_block(text, "VSS")
    obstructions = text[text.index("  OBS\n"):]
    assert "LAYER Metal1 ;" in obstructions and "RECT 0.62 0.6 0.8 2.6 ;" in obstructions
    assert "LAYER Metal2 ;" in obstructions and "RECT 0.62 1 0.82 2 ;" in obstructions


def test_every_metal_shape_is_a_pin_or_an_obstruction(tmp_path):
    text = lef.abstract(draw(tmp_path / "case.gds"), CASE["name"], {"A": "INPUT"})
    assert text.count("RECT ") == len(CASE["shapes"])


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 20)
    with pytest.raises(LefError, match="not a readable GDS"):
        lef.abstract(path, CASE["name"], {"A": "INPUT"})


def test_missing_gds_fails(tmp_path):
    with pytest.raises(LefError, match="no GDS"):
        lef.abstract(tmp_path / "absent.gds", CASE["name"], {})


def test_unlabelled_pin_fails(tmp_path):
    shapes = [s for s in CASE["shapes"] if s.get("label") != "A"]
    with pytest.raises(LefError, match="no labelled shape for A"):
        lef.abstract(draw(tmp_path / "case.gds", shapes), CASE["name"], {"A": "INPUT"})


def test_shape_with_two_labels_fails(tmp_path):
    shapes = CASE["shapes"] + [{"layer": "Metal1", "box": [0.21, 1.21, 0.3, 1.3], "label": "B"}]
    with pytest.raises(LefError, match="carries labels"):
        lef.abstract(draw(tmp_path / "case.gds", shapes), CASE["name"], {"A": "INPUT", "B": "INPUT"})


def test_label_that_is_no_pin_fails(tmp_path):
    with pytest.raises(LefError, match="not a pin"):
        lef.abstract(draw(tmp_path / "case.gds"), CASE["name"], {})


def test_missing_boundary_fails(tmp_path):
    with pytest.raises(LefError, match="no prBoundary"):
        lef.abstract(draw(tmp_path / "case.gds", boundary=False), CASE["name"], {"A": "INPUT"})


def test_sites():
    text = lef.sites()
    assert "SITE vtt_site\n" in text and "  SIZE 0.48 BY 3.36 ;" in text
    assert "SITE vtt_site_2h\n" in text and "  SIZE 0.48 BY 6.72 ;" in text


def test_height_off_the_rows_fails(tmp_path):
    layout = db.Layout()
    layout.read(str(draw(tmp_path / "case.gds", boundary=False)))
    cell = layout.top_cell()
    cell.shapes(layout.layer(*layers.PR_BOUNDARY)).insert(db.DBox(0, 0, 0.96, 3.5))
    layout.write(str(tmp_path / "tall.gds"))
    with pytest.raises(LefError, match="not a whole number of rows"):
        lef.abstract(tmp_path / "tall.gds", CASE["name"], {"A": "INPUT"})


# one macro's site

def test_site_of_each_height():
    assert lef.site(ROOT / "lef" / "vtt_ebufnft_2.lef", "vtt_ebufnft_2") == "vtt_site_2h"
    assert lef.site(ROOT / "lef" / "vtt_inv_1.lef", "vtt_inv_1") == "vtt_site"


@pytest.mark.parametrize("name, message", [("kit_driver", "no SITE statement"), ("nokit_cell", "no MACRO")])
def test_site_missing_fails(name, message):
    with pytest.raises(lef.LefError, match=message):
        lef.site(CASES / "compare_cells.lef", name)
