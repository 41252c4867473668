import pytest
from pytest import approx

from conftest import CASES, ROOT, needs
from vtt import BenchError, compare, decks, liberty, library, measure, ngspice, spice
from vtt.arcs import Arc
from vtt.compare import CompareError
from vtt.lef import LefError
from vtt.ngspice import Corner

TYPICAL = Corner("typ", "tt", 1.2, 25)
KIT = CASES / "compare_kit.lib"
OURS = CASES / "compare_ours.lib"
CELLS = CASES / "compare_cells.lef"
POINT = [("between", 0.2, 0.05)]


def sides(ours_text=None, kit_text=None, tmp_path=None, ours="vtt_driver", kit="kit_driver"):
    ours_path, kit_path = OURS, KIT
    if ours_text is not None:
        ours_path = tmp_path / "ours.lib"
        ours_path.write_text(ours_text)
    if kit_text is not None:
        kit_path = tmp_path / "kit.lib"
        kit_path.write_text(kit_text)
    return (compare.read_side(ours_path, CELLS, ours, TYPICAL),
            compare.read_side(kit_path, CELLS, kit, TYPICAL))


def found(ours, kit, table="cell_rise", kind="combinational"):
    return [figure for figure in compare.figures(ours, kit, POINT)
            if figure.table == table and figure.key.kind == kind]


# tables

def test_interpolation_between_and_beyond_the_index():
    rows = [[1.0, 2.0], [3.0, 5.0]]
    assert compare.interpolate([0.1, 0.3], [0.0, 1.0], rows, 0.1, 0.0) == (1.0, False)
    assert compare.interpolate([0.1, 0.3], [0.0, 1.0], rows, 0.2, 0.5) == (approx(2.75), False)
    assert compare.interpolate([0.1, 0.3], [0.0, 1.0], rows, 0.5, 1.0) == (approx(8.0), True)
    assert compare.interpolate([0.1, 0.3], [0.0, 1.0], rows, 0.1, -1.0) == (approx(0.0), True)
    assert compare.interpolate([0.1, 0.3], None, [[1.0, 3.0]], 0.15) == (approx(1.5), False)


def test_a_point_just_past_the_end_of_the_index_is_beyond_it():
    assert compare.interpolate([0.1, 0.3], None, [[1.0, 3.0]], 0.3)[1] is False
    assert compare.interpolate([0.1, 0.3], None, [[1.0, 3.0]], 0.3 * (1 + 2e-5))[1] is True
    assert compare.interpolate([0.1, 0.3], None, [[1.0, 3.0]], 0.1 * (1 - 2e-5))[1] is True


def test_a_point_within_the_last_written_digit_is_on_the_index():
    # 0.001 pF plus a capacitance of 0.00929446 pF, against the index point written as 0.0102945
    assert compare.interpolate([0.0102945, 0.3092945], None, [[1.0, 3.0]], 0.001 + 0.00929446)[1] is False
    assert compare.interpolate([0.1, 0.3], None, [[1.0, 3.0]], 0.3 * (1 + 0.5e-5))[1] is False


def test_an_index_that_does_not_rise_fails():
    with pytest.raises(CompareError, match="does not rise"):
        compare.interpolate([0.3, 0.1], None, [[1.0, 3.0]], 0.2)


def test_each_table_is_read_at_the_load_plus_its_own_capacitance_of_that_edge():
    ours, kit = sides()
    rise = found(ours, kit)[0]
    fall = found(ours, kit, "cell_fall")[0]

    # ours at 0.052 on both edges, the kit's rise at 0.054 and its fall at 0.057
    assert rise.ours == (approx(4.98), False) and rise.kit == (approx(2.49), False)
    assert fall.ours == (approx(12.98), False) and fall.kit == (approx(6.49), False)


def test_a_kit_table_that_does_not_start_at_its_own_capacitance_fails(tmp_path):
    text = KIT.read_text().replace('index_2 ("0.008, 0.108")', 'index_2 ("0.005, 0.105")')
    with pytest.raises(CompareError, match="not at min_capacitance 0.001 plus the pin's own 0.007"):
        compare.figures(*sides(kit_text=text, tmp_path=tmp_path), POINT)


def test_a_kit_table_that_starts_just_off_its_own_capacitance_fails(tmp_path):
    text = KIT.read_text().replace('index_2 ("0.008, 0.108")', 'index_2 ("0.008002, 0.108")')
    with pytest.raises(CompareError, match="starts at 0.008002 pF"):
        compare.figures(*sides(kit_text=text, tmp_path=tmp_path), POINT)


def test_our_table_that_does_not_start_at_its_own_capacitance_fails(tmp_path):
    # the index of the load outside the cell alone, as our tables were before they counted Z
    text = OURS.read_text().replace('index_2 ("0.003, 0.103");\n          values ("2, 4"',
                                    'index_2 ("0.001, 0.101");\n          values ("2, 4"')
    with pytest.raises(CompareError, match="vtt_driver pin Z: the cell_rise table .* not at min_capacitance 0.001 "
                                           "plus the pin's own 0.002"):
        compare.figures(*sides(ours_text=text, tmp_path=tmp_path), POINT)


# energy

def test_the_energy_of_a_cycle_with_each_edge_at_the_load_plus_its_own_capacitance_in_fj():
    ours, kit = sides()
    [cycle] = [figure for figure in compare.figures(ours, kit, POINT) if figure.key.kind == "internal_power"]

    # from the two tables: both sides at a share of 0.49 of their load step and half the slew step, ours
    # 24.9 rising and 64.9 falling in pJ, the kit 4.98 and 2.49 in units of 1000 fF times 1 V
    assert cycle.table == "rise plus fall"
    assert cycle.ours == (approx(89.8), False) and cycle.kit == (approx(7.47), False)


def test_an_energy_cycle_short_of_one_edge_is_a_gap(tmp_path):
    text = KIT.read_text().replace("fall_power (POWER_2x2)", "fall_slope (POWER_2x2)")
    ours, kit = sides(kit_text=text, tmp_path=tmp_path)
    [cycle] = [figure for figure in compare.figures(ours, kit, POINT) if figure.key.kind == "internal_power"]
    assert cycle.kit is None and compare._ratio_text(cycle.ours, cycle.kit) == "gap"


def test_the_energy_table_and_the_charge_of_our_own_capacitance():
    ours, kit = sides()
    text = compare.report(ours, kit, compare.figures(ours, kit, POINT), TYPICAL)
    assert "Ours fJ" in text and "A to Z, internal_power" in text

    # 2 fF at 1.2 V, C V2 a cycle
    assert "Our internal energy of Z keeps the charge of its own 2 fF" in text and "about 2.88 fJ a cycle" in text


@pytest.mark.parametrize("volts, load, expected", [
    ('"1V"', "(1, pf)", 1000.0), ('"1mV"', "(1, ff)", 0.001), ('"1V"', "(1000, ff)", 1000.0)])
def test_energy_units(volts, load, expected):
    group = liberty.parse(f"library (units) {{ voltage_unit : {volts}; capacitive_load_unit {load}; }}")
    assert compare.energy_unit(group) == approx(expected)


@pytest.mark.parametrize("body", [
    'capacitive_load_unit (1, pf);', 'voltage_unit : "1V";', 'voltage_unit : "1kV"; capacitive_load_unit (1, pf);',
    'voltage_unit : "1V"; capacitive_load_unit (1, nf);', 'voltage_unit : "1V"; capacitive_load_unit (pf);'])
def test_a_missing_or_garbled_energy_unit_fails(tmp_path, body):
    text = OURS.read_text().replace('voltage_unit : "1V";\n  capacitive_load_unit (1, pf);', body)
    with pytest.raises(CompareError, match="unit of energy"):
        sides(ours_text=text, tmp_path=tmp_path)


def test_an_internal_power_group_without_its_pin_fails(tmp_path):
    text = OURS.read_text().replace('internal_power () {\n        related_pin : "A";', 'internal_power () {')
    with pytest.raises(CompareError, match="the internal_power group of vtt_driver pin Z .* has no related_pin"):
        sides(ours_text=text, tmp_path=tmp_path)


@pytest.mark.parametrize("ours, kit, expected", [(2.0, 1.0, 2.0), (1.0, 2.0, 0.5)])
def test_the_ratio_is_ours_over_the_kit(ours, kit, expected):
    assert compare.ratio(ours, kit) == approx(expected)


@pytest.mark.parametrize("ours, kit", [(1.0, 0.0), (1.0, -0.1), (-0.1, 1.0), (None, 1.0), (1.0, None)])
def test_no_ratio_where_a_figure_cannot_divide(ours, kit):
    assert compare.ratio(ours, kit) is None


# arcs

def test_a_when_in_either_syntax_matches():
    ours, kit = sides(ours="vtt_mux", kit="kit_mux")
    matched = [figure for figure in compare.figures(ours, kit, POINT) if figure.ours and figure.kit]
    assert len(matched) == 1 and matched[0].key.sense == "positive_unate"


def test_an_arc_that_only_one_side_has_is_a_gap_and_never_a_zero():
    ours, kit = sides(ours="vtt_mux", kit="kit_mux")
    text = compare.report(ours, kit, compare.figures(ours, kit, POINT), TYPICAL)
    line = next(line for line in text.splitlines() if "non_unate" in line)
    assert "only the kit" in line and line.endswith("gap")

    ours, kit = sides()
    text = compare.report(ours, kit, compare.figures(ours, kit, POINT), TYPICAL)
    line = next(line for line in text.splitlines() if "three_state_disable" in line)
    assert "only ours" in line and line.endswith("gap")
    assert "rise_transition" not in text


def test_a_garbled_when_fails(tmp_path):
    text = KIT.read_text().replace('"(!A0 * A1)"', '"(!A0 A1)"')
    with pytest.raises(CompareError, match="when"):
        sides(kit_text=text, tmp_path=tmp_path, ours="vtt_mux", kit="kit_mux")


def test_two_groups_of_one_arc_fail(tmp_path):
    text = KIT.read_text().replace("timing_sense : non_unate;", "timing_sense : positive_unate;\n"
                                   '        when : "!A0&A1";')
    with pytest.raises(CompareError, match="two timing groups"):
        sides(kit_text=text, tmp_path=tmp_path, ours="vtt_mux", kit="kit_mux")


# area and leakage

def test_area_and_leakage_in_common_units():
    ours, kit = sides()
    assert ours.area == approx(16.128) and kit.area == approx(18.144)
    assert ours.leakage == approx(0.4) and kit.leakage == approx(0.2)


@pytest.mark.parametrize("unit, scale", [("1nW", 1.0), ("1pW", 1e-3), ("10uW", 1e4)])
def test_leakage_units(unit, scale):
    group = liberty.Group("library", ["small"])
    group.attributes["leakage_power_unit"] = unit
    assert compare.power_unit(group) == approx(scale)


@pytest.mark.parametrize("unit", [None, "1 furlong", "nW", "1kW"])
def test_a_missing_or_garbled_leakage_unit_fails(unit):
    group = liberty.Group("library", ["small"])
    if unit is not None:
        group.attributes["leakage_power_unit"] = unit
    with pytest.raises(CompareError, match="leakage_power_unit"):
        compare.power_unit(group)


# missing and garbled inputs

def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="No such file"):
        compare.read_side(tmp_path / "none.lib", CELLS, "vtt_driver", TYPICAL)


def test_a_garbled_liberty_fails(tmp_path):
    text = OURS.read_text()
    with pytest.raises(liberty.LibertyError):
        sides(ours_text=text[:len(text) // 2], tmp_path=tmp_path)


def test_a_cell_that_the_liberty_does_not_have_fails():
    with pytest.raises(CompareError, match="no cell kit_nothing"):
        compare.read_side(KIT, CELLS, "kit_nothing", TYPICAL)


@pytest.mark.parametrize("text, match", [
    (None, "No such file"),
    ("MACRO vtt_other\n  SIZE 4.8 BY 3.36 ;\nEND vtt_other\n", "no MACRO vtt_driver"),
    ("MACRO vtt_driver\n  CLASS CORE ;\nEND vtt_driver\n", "no SIZE"),
    ("MACRO vtt_driver\n  SIZE 4.8 BY wide ;\nEND vtt_driver\n", "a SIZE of"),
])
def test_a_missing_or_garbled_lef_fails(tmp_path, text, match):
    path = tmp_path / "cells.lef"
    if text is not None:
        path.write_text(text)
    with pytest.raises(LefError, match=match):
        compare.read_side(OURS, path, "vtt_driver", TYPICAL)


def test_a_liberty_of_another_corner_fails():
    with pytest.raises(CompareError, match="nom_voltage is 1.2, but corner slow is at 1.08"):
        compare.read_side(OURS, CELLS, "vtt_driver", Corner("slow", "ss", 1.08, 125))


def test_an_undefined_corner_fails():
    assert [corner.name for corner in compare.corners_named("typ,slow")] == ["typ", "slow"]
    with pytest.raises(CompareError, match="corner nokit is not defined"):
        compare.corners_named("typ,nokit")
    with pytest.raises(CompareError, match="no corner"):
        compare.corners_named(",")


def test_a_process_with_no_kit_liberty_fails():
    with pytest.raises(CompareError, match="has process xx"):
        compare.kit_liberty(Corner("odd", "xx", 1.2, 25))


def test_the_kit_liberty_of_each_corner():
    table = ngspice.corners()
    assert compare.kit_liberty(table["typ"]).name == "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert compare.kit_liberty(table["slow"]).name == "sg13g2_stdcell_slow_1p08V_125C.lib"
    assert compare.kit_liberty(Corner("cold", "ff", 1.32, -40)).name == "sg13g2_stdcell_fast_1p32V_m40C.lib"


def test_a_cell_with_no_kit_match_fails():
    assert compare.nearest_kit_cell("ebufnft_2") == "sg13g2_ebufn_2"
    with pytest.raises(CompareError, match="vtt_tap_1 has no kit match"):
        compare.nearest_kit_cell("tap_1")
    with pytest.raises(library.LibraryError, match="unknown cell"):
        compare.nearest_kit_cell("nothing_1")


# on the kit's files and our committed views

def test_the_driver_at_the_smallest_point_of_both_libraries(capsys):
    assert compare.main(["ebufn_2", "--ref", "sg13g2_ebufn_2", "--corner", "typ,slow", "--committed"]) == 0
    text = capsys.readouterr().out
    assert "vtt_ebufn_2 against sg13g2_ebufn_2 at typ" in text and "at slow" in text

    corner = ngspice.corners()["typ"]
    ours, kit, figures = compare.compare("ebufn_2", "sg13g2_ebufn_2", corner, ROOT / "lef", ROOT / "liberty")
    first = next(figure for figure in figures if figure.key.related == "A" and figure.table == "cell_rise")

    # The kit's first rise point is its own 4.4993 fF over the 1 fF load, so its table value is read as it stands.
    assert first.point == "smallest" and first.kit == (approx(0.063101, abs=1e-9), False)
    assert kit.area == approx(4.8 * 3.78) and kit.leakage == approx(0.236415)

    ours_table = liberty.read(ROOT / "liberty" / "vtt_typ.lib").child("cell", "vtt_ebufn_2").child("pin", "Z")
    rise = [timing for timing in ours_table.children("timing") if timing.get("related_pin") == "A"][0]
    assert first.ours == (approx(liberty.table(rise.child("cell_rise"))[2][0][0], abs=1e-9), False)


def test_the_list_holds_the_drawn_cells_with_a_kit_match(capsys):
    assert compare.main(["--list"]) == 0
    listed = capsys.readouterr().out.split()
    assert {"inv_1", "mux2_1", "ebufn_2", "ebufnft_2", "fill_1"} <= set(listed)
    assert "tap_1" not in listed


def test_a_cell_without_arcs_prints_no_arc_table():
    ours, kit = sides(ours="vtt_driver", kit="kit_driver")
    ours.arcs.clear()
    kit.arcs.clear()
    text = compare.report(ours, kit, compare.figures(ours, kit, POINT), TYPICAL)
    assert text.endswith("Neither cell has a timing arc.\n") and "Slew ns" not in text


def test_a_kit_cell_that_does_not_exist_fails(capsys):
    assert compare.main(["ebufn_2", "--ref", "sg13g2_nothing", "--corner", "typ", "--committed"]) == 2
    assert "no cell sg13g2_nothing" in capsys.readouterr().err


# a second simulation

def test_an_interpolated_figure_against_a_direct_run(tmp_path):
    needs("ngspice")
    corner = ngspice.corners()["typ"]
    header = ngspice.model_header(corner)
    netlist = spice.schematic_netlist(ROOT / "cells" / "vtt_inv_1.cdl")
    inverter = Arc("Y", "A", (), False)
    rows = [measure.characterise_row("vtt_inv_1", ["A", "Y", "VDD", "VSS"], inverter, index, header, netlist,
                                     corner.vdd, tmp_path / f"row{index}") for index in (2, 3)]

    separate = tmp_path / "separate"
    separate.mkdir()
    (separate / "vtt_inv_1.sp").write_text(netlist)
    results = ngspice.run_ngspice((CASES / "compare_inv_offgrid.sp").read_text(), separate)

    writer = liberty.Writer()
    writer.open("library", "rows")
    writer.open("lu_table_template", "delay_2x7")
    writer.attribute("variable_1", "input_net_transition")
    writer.attribute("variable_2", "total_output_net_capacitance")
    writer.close()
    for direction in ("rise", "fall"):
        for figure, table in (("delay", f"cell_{direction}"), ("slew", f"{direction}_transition")):
            values = [[getattr(edge, figure) * 1e9 for edge in getattr(row, direction)] for row in rows]
            writer.table(table, "delay_2x7", [decks.SLEWS[2], decks.SLEWS[3]], list(decks.LOADS), values)
    writer.close()
    tables = liberty.parse(writer.text())

    # 0.25 ns and 50 fF lie between the grid points 0.174 and 0.3294 ns, 39 and 64.8 fF
    read = {group.kind: compare.read_table(tables, group, 0.25, 0.05) for group in tables.groups[1:]}
    for direction in ("rise", "fall"):
        delay, beyond = read[f"cell_{direction}"]
        assert not beyond and delay == approx(results[f"{direction}_delay"] * 1e9, rel=0.02)
        slew, beyond = read[f"{direction}_transition"]
        assert not beyond and slew == approx(results[f"{direction}_slew"] * 1e9, rel=0.04)

    # the two edges differ by more than twice the tolerance, so a swap would show
    assert abs(results["rise_delay"] - results["fall_delay"]) > 0.04 * results["fall_delay"]
    assert abs(results["rise_slew"] - results["fall_slew"]) > 0.08 * results["fall_slew"]
