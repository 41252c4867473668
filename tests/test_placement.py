import shutil

import pytest
from pytest import approx

from conftest import CASES, ROOT
from vtt import library, placement
from vtt.placement import PlacementError

BLOCK = CASES / "placement_block.def"
STACK_GAP = CASES / "placement_stack_gap.def"
INVERTER_APART = CASES / "placement_inverter_apart.def"
DRIVERS_ABUT = CASES / "placement_drivers_abut.def"
CELLS = library.load()


def names(path):
    found = placement.arrangements(placement.read_def(path).components, CELLS)
    return {key: [tuple(c.name for c in group) for group in groups] for key, groups in found.items()}


def edited(tmp_path, old, new, source=BLOCK):
    text = source.read_text()
    assert old in text
    path = tmp_path / "block.def"
    path.write_text(text.replace(old, new))
    return path


def reversed_components(tmp_path, source):
    lines = source.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith("COMPONENTS"))
    end = lines.index("END COMPONENTS")
    lines[start + 1:end] = reversed(lines[start + 1:end])
    path = tmp_path / "reversed.def"
    path.write_text("\n".join(lines) + "\n")
    return path


# reading

def test_each_component_becomes_a_rectangle_from_its_lef_size():
    read = placement.read_def(BLOCK)
    assert read.units == 1000 and read.die == (0, 0, 18720, 13440)
    parts = {c.name: c for c in read.components}
    assert list(parts) == ["driver_0", "_17_", "FILLER_1_18", "driver_2", "driver_1"]

    driver = parts["driver_2"]
    assert (driver.cell, driver.status, driver.orientation, driver.rows) == ("vtt_ebufnft_2", "FIXED", "FN", 2)
    assert driver.microns == approx((10.08, 0.0, 18.72, 6.72))
    assert (parts["_17_"].left, parts["_17_"].right, parts["_17_"].rows) == (8640, 10080, 1)
    assert parts["FILLER_1_18"].status == "PLACED"


def test_a_turned_cell_swaps_its_width_and_height(tmp_path):
    read = placement.read_def(edited(tmp_path, "( 8640 0 ) N", "( 8640 0 ) E"))
    inverter = next(c for c in read.components if c.name == "_17_")
    assert inverter.microns == approx((8.64, 0.0, 12.0, 1.44))


def test_rows_cover_both_sites():
    rows = placement.read_def(BLOCK).rows
    assert rows[0] == (0, 0, 18720, 3360)
    assert rows[-1] == (0, 6720, 18720, 13440)


def test_counts_and_utilisation(tmp_path):
    read = placement.read_def(BLOCK)
    assert placement.counts(read.components) == {"vtt_ebufnft_2": 3, "vtt_fill_1": 1, "vtt_inv_1": 1}

    # three drivers and one inverter, without the fill cell, over 18.72 x 13.44 um of rows
    assert placement.utilisation(read, CELLS) == approx((3 * 8640 * 6720 + 1440 * 3360) / (18720 * 13440))
    rowless = tmp_path / "rowless.def"
    rowless.write_text("".join(line for line in DRIVERS_ABUT.read_text().splitlines(True) if not line.startswith("ROW")))
    with pytest.raises(placement.PlacementError, match="no ROW"):
        placement.utilisation(placement.read_def(rowless), CELLS)


# arrangements

def test_a_placement_with_all_three_arrangements_passes(capsys):
    assert names(BLOCK) == {"stacked": [("driver_1", "driver_0")],
                            "beside": [("driver_0", "_17_"), ("driver_2", "_17_")],
                            "between": [("driver_0", "_17_", "driver_2")]}
    assert placement.main([str(BLOCK)]) == 0
    out = capsys.readouterr().out
    assert "stacked drivers: driver_1 (vtt_ebufnft_2) above driver_0 (vtt_ebufnft_2)" in out
    assert "driver beside a row cell: _17_ (vtt_inv_1) right of driver_0" in out
    assert "driver beside a row cell: _17_ (vtt_inv_1) left of driver_2" in out
    assert "between drivers: _17_ (vtt_inv_1) between driver_0 and driver_2" in out
    assert "Core utilisation 71.2 %" in out


def test_either_order_in_the_def_finds_the_same_arrangements(tmp_path):
    path = reversed_components(tmp_path, BLOCK)
    assert placement.read_def(path).components[0].name == "driver_1"
    assert names(path) == names(BLOCK)


def test_an_upper_driver_one_site_off_is_not_stacked(capsys):
    found = names(STACK_GAP)
    assert found["stacked"] == []
    assert found["between"] == [("driver_0", "_17_", "driver_2")]
    assert placement.main([str(STACK_GAP)]) == 1
    captured = capsys.readouterr()
    assert "stacked drivers: none" in captured.out
    assert "lacks stacked drivers" in captured.err


def test_drivers_that_meet_only_at_a_corner_are_not_stacked(tmp_path):
    path = edited(tmp_path, "( 0 6720 ) FS", "( 18720 6720 ) FS")
    assert names(path)["stacked"] == []


def test_a_row_cell_one_site_from_each_driver_is_neither_beside_nor_between(tmp_path, capsys):
    # The fill cells in the gaps touch both drivers, and a fill cell is not a row cell.
    found = names(INVERTER_APART)
    assert found == {"stacked": [("driver_1", "driver_0")], "beside": [], "between": []}
    assert names(reversed_components(tmp_path, INVERTER_APART)) == found
    assert placement.main([str(INVERTER_APART)]) == 1
    assert "lacks driver beside a row cell, between drivers" in capsys.readouterr().err


def test_drivers_side_by_side_have_no_row_cell_between_them(tmp_path):
    found = names(DRIVERS_ABUT)
    assert found["stacked"] == [("driver_1", "driver_0")]
    assert found["beside"] == [("driver_2", "_17_")]
    assert found["between"] == []
    assert names(reversed_components(tmp_path, DRIVERS_ABUT)) == found
    assert placement.main([str(DRIVERS_ABUT)]) == 1


# missing and garbled inputs

@pytest.mark.parametrize("old, new, match", [
    ("( 8640 0 ) N", "( 8640 zero ) N", "cannot read the placement of _17_"),
    ("( 8640 0 ) N", "( 8640 0 ) R0", "cannot read the placement of _17_"),
    ("+ SOURCE DIST", "+ SOURSE DIST", "cannot read '\\+ SOURSE DIST'"),
    ("- _17_ vtt_inv_1", "- _17_", "cannot read the component"),
    ("( 0 0 ) N ;", "( 0 0 ) N", "no closing ;"),
    ("    - _17_", "    junk\n    - _17_", "cannot read 'junk' as a component"),
    ("COMPONENTS 5 ;", "COMPONENTS 6 ;", "COMPONENTS declares 6, but the section lists 5"),
    ("UNITS DISTANCE MICRONS 1000 ;", "UNITS DISTANCE MICRONS thousand ;", "cannot read 'UNITS"),
    ("UNITS DISTANCE MICRONS 1000 ;", "", "no UNITS DISTANCE MICRONS"),
    ("UNITS DISTANCE MICRONS 1000 ;", "UNITS DISTANCE MICRONS 10 ;", "off the DEF grid"),
    ("vtt_site_2h 0 0", "nokit_site 0 0", "ROW ROW_4 is on site nokit_site"),
])
def test_a_garbled_def_fails(tmp_path, old, new, match):
    with pytest.raises(PlacementError, match=match):
        placement.read_def(edited(tmp_path, old, new))


@pytest.mark.parametrize("old, new", [
    ("+ SOURCE DIST + PLACED ( 8640 3360 ) FS", "+ SOURCE DIST + UNPLACED"),
    ("+ SOURCE DIST + PLACED ( 8640 3360 ) FS", "+ SOURCE DIST"),
])
def test_an_unplaced_component_fails(tmp_path, old, new):
    with pytest.raises(PlacementError, match="FILLER_1_18 \\(vtt_fill_1\\) is not placed"):
        placement.read_def(edited(tmp_path, old, new))


@pytest.mark.parametrize("end", ["END COMPONENTS", "( 0 6720 ) FS"])
def test_a_truncated_components_section_fails(tmp_path, end):
    text = BLOCK.read_text()
    path = tmp_path / "block.def"
    path.write_text(text[:text.index(end)])
    with pytest.raises(PlacementError, match="ends without END COMPONENTS"):
        placement.read_def(path)


def test_a_def_without_components_fails(tmp_path):
    text = BLOCK.read_text()
    path = tmp_path / "block.def"
    path.write_text(text[:text.index("COMPONENTS")] + "END DESIGN\n")
    with pytest.raises(PlacementError, match="no COMPONENTS section"):
        placement.read_def(path)


def test_a_missing_def_fails(tmp_path, capsys):
    with pytest.raises(PlacementError, match="No such file"):
        placement.read_def(tmp_path / "none.def")
    assert placement.main([str(tmp_path / "none.def")]) == 2
    assert "none.def" in capsys.readouterr().err


def test_a_cell_missing_from_the_lef_folder_fails(tmp_path):
    for path in (ROOT / "lef").glob("*.lef"):
        if path.name != "vtt_inv_1.lef":
            shutil.copy(path, tmp_path)
    with pytest.raises(PlacementError, match="vtt_inv_1.lef: No such file"):
        placement.read_def(BLOCK, tmp_path)
    assert placement.main([str(BLOCK), "--lef", str(tmp_path)]) == 2


def test_a_lef_file_without_its_macro_fails(tmp_path):
    shutil.copytree(ROOT / "lef", tmp_path / "lef")
    (tmp_path / "lef" / "vtt_inv_1.lef").write_text((ROOT / "lef" / "vtt_mux2_1.lef").read_text())
    with pytest.raises(PlacementError, match="no MACRO vtt_inv_1"):
        placement.read_def(BLOCK, tmp_path / "lef")


def test_a_macro_on_another_site_fails(tmp_path):
    shutil.copytree(ROOT / "lef", tmp_path / "lef")
    lef = tmp_path / "lef" / "vtt_inv_1.lef"
    lef.write_text(lef.read_text().replace("SITE vtt_site ;", "SITE nokit_site ;"))
    with pytest.raises(PlacementError, match="MACRO vtt_inv_1 has SITE nokit_site"):
        placement.read_def(BLOCK, tmp_path / "lef")


def test_a_cell_that_the_library_does_not_list_fails(tmp_path):
    shutil.copytree(ROOT / "lef", tmp_path / "lef")
    lef = (tmp_path / "lef" / "vtt_inv_1.lef").read_text()
    (tmp_path / "lef" / "vtt_odd_1.lef").write_text(lef.replace("vtt_inv_1", "vtt_odd_1"))
    read = placement.read_def(edited(tmp_path, "_17_ vtt_inv_1", "_17_ vtt_odd_1"), tmp_path / "lef")
    with pytest.raises(PlacementError, match="not in cells/library.yaml: vtt_odd_1"):
        placement.arrangements(read.components, CELLS)
