import math
import sys
import types
from dataclasses import dataclass, field, replace

import klayout.db as db
import pytest
from matplotlib import image

from conftest import CASES, ROOT
from vtt import compare, datasheet, datasheet_figures, datasheet_reading, layers, liberty, library, logic, ngspice
from vtt.datasheet_reading import DatasheetError
from vtt.datasheet_text import CURRENT, MILLIVOLTS, STRESS, current, millivolts, printed_lines, significant, stress

LEAKAGE = CASES / "datasheet_leakage.lib"


@dataclass(frozen=True)
class Run:
    """A stand-in for vtt.datasheet_benches.BenchRun, with the same fields."""
    bench: str
    bus: float
    corner: str
    command: str
    figures: dict = field(default_factory=dict)


def runs_of(cell, well=True):
    made = []
    for corner in ("typ", "slow"):
        option = "" if corner == "typ" else " --corner slow"
        for bus in (1.2, 1.32, 1.40):
            figures = {"ivdd_na": 0.117, "ibus_na": 0.0412, "powerup_ibus_ua": 0.118, "vstress_dc_v": 1.2,
                       "vstress_peak_v": 1.21}
            if well:
                figures["well_margin_mv"] = 4.2e-5
            made.append(Run("failsafe", bus, corner, f"python -m vtt.sim {cell} --bench failsafe --bus {bus:g}{option}",
                            figures))
        figures = {"ivdd_na": 31.4, "ibus_na": 29.6, "vstress_dc_v": 1.2, "vstress_peak_v": 1.43}
        if well:
            figures.update(well_margin_mv=1.52, well_dip_mv=38.4)
        made.append(Run("tolerant", 1.44, corner, f"python -m vtt.sim {cell} --bench tolerant{option}", figures))
    return made


@pytest.fixture
def benches(monkeypatch):
    """A stand-in for vtt.datasheet_benches whose runs a test may replace."""
    module = types.ModuleType("vtt.datasheet_benches")
    module.runs = {}

    def driver_runs(cell, corners=("typ", "slow"), jobs=1):
        return module.runs.get(cell) or runs_of(cell, well=cell.startswith("ebufnft"))

    module.driver_runs = driver_runs
    module.sweep = lambda cell, corner="typ", kit=False, jobs=1: [(0.06 * k, 0.01 * k) for k in range(1, 23)]
    module.sweep_command = lambda cell, corner="typ", kit=False: f"sweep {cell}"
    monkeypatch.setitem(sys.modules, "vtt.datasheet_benches", module)
    return module


def row(text, *labels):
    """The entries of the first table row that starts with the labels."""
    for line in text.splitlines():
        entries = [entry.strip() for entry in line.strip().strip("|").split("|")]
        if line.startswith("|") and entries[:len(labels)] == list(labels):
            return entries
    raise AssertionError(f"no row {labels}")


def liberty_entry(corner, cell, pin, related, kind, table_name, slew_index, load_index):
    library_group = liberty.read(ROOT / "liberty" / f"vtt_{corner}.lib")
    timing = next(group for group in library_group.child("cell", cell).child("pin", pin).children("timing")
                  if group.get("related_pin") == related and group.get("timing_type", "combinational") == kind)
    index_1, index_2, rows = liberty.table(timing.child(table_name))
    return index_1[slew_index], index_2[load_index], rows[slew_index][load_index]


def side_of(cell):
    library_group = liberty.read(LEAKAGE)
    group = library_group.child("cell", cell)
    return compare.Side(cell, 0.0, group.number("cell_leakage_power") * 1e-3, library_group)


# numbers

@pytest.mark.parametrize("value, text", [(0.37, "0.370"), (1234.0, "1230"), (0.0999, "0.0999"), (0.09996, "0.100"),
                                         (999.6, "1000"), (12.0, "12.0"), (-0.004204, "-0.00420"), (2.5074, "2.51"),
                                         (0.3294, "0.329"), (0.125, "0.125"), (0.00125, "0.00125")])
def test_three_significant_figures(value, text):
    assert significant(value) == text


def test_each_resolution():
    assert (CURRENT.value, CURRENT.text) == (0.1, "0.1 nA")
    assert (MILLIVOLTS.value, MILLIVOLTS.text) == (0.1, "0.1 mV")
    assert (STRESS.value, STRESS.text) == (1e-3, "1 mV")


@pytest.mark.parametrize("printer, above, below, shown", [
    (current, 0.1001, 0.0999, "0.100 nA"),
    (millivolts, 0.1001, 0.0999, "0.100 mV"),
    (stress, 0.001001, 0.000999, "0.00100 V"),
    (datasheet.PRINTERS["powerup_ibus_ua"], 0.0001001, 0.0000999, "0.100 nA"),
])
def test_a_figure_just_above_and_just_below_its_resolution(printer, above, below, shown):
    assert printer(above) == shown
    assert printer(below).startswith("below ")
    assert printer(-below) == printer(below)


def test_a_current_takes_the_unit_of_its_rounded_value():
    assert current(999.6) == "1.00 uA" and current(2.91e7) == "29.1 mA" and current(-31.4) == "-31.4 nA"


def test_a_wide_table_row_wraps_in_print():
    narrow = "| a | b |\n|---|---|\n| 1 | 2 |\n"
    wide = f"| a | b |\n|---|---|\n| {'x' * 100} | {'y' * 100} |\n"
    assert printed_lines(wide) > printed_lines(narrow)


# pages

def test_a_delay_on_the_page_is_the_liberty_table_entry(benches):
    # inv_1 at the middle point, and the driver's Z, whose index adds its own capacitance
    slew, load, entry = liberty_entry("typ", "vtt_inv_1", "Y", "A", "combinational", "cell_rise", 3, 3)
    assert (slew, load) == (0.3294, 0.0648)
    text = datasheet.page(datasheet_reading.read_sheet("inv_1"))
    assert row(text, "typ", "A to Y", "rise")[4].startswith(significant(entry) + " / ")

    slew, load, entry = liberty_entry("slow", "vtt_ebufnft_2", "Z", "A", "combinational", "cell_fall", 3, 3)
    own = liberty.read(ROOT / "liberty" / "vtt_slow.lib").child("cell", "vtt_ebufnft_2").child("pin", "Z")
    assert load == pytest.approx(0.0648 + own.number("fall_capacitance"), abs=1e-6)
    text = datasheet.page(datasheet_reading.read_sheet("ebufnft_2"))
    assert row(text, "slow", "A to Z", "fall")[4].startswith(significant(entry) + " / ")


def test_the_worst_leakage_state_is_picked_from_unequal_values_in_both_orders():
    for cell in ("vtt_low_first", "vtt_high_first"):
        found = datasheet_reading.leakage(side_of(cell))
        assert (found.state, found.worst, found.mean) == ("A", pytest.approx(3.0), pytest.approx(2.0))
    assert datasheet_reading.leakage(side_of("vtt_level")).state == "!A"
    assert datasheet_reading.leakage(side_of("vtt_stateless")) == datasheet_reading.Leakage(0.5, 0.5, "every state")
    with pytest.raises(DatasheetError, match="the state A twice"):
        datasheet_reading.leakage(side_of("vtt_twice"))


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(DatasheetError, match=r"vtt_inv_1 at typ: .*vtt_typ.lib: No such file"):
        datasheet_reading.read_sheet("inv_1", liberty_folder=tmp_path)


def test_a_cell_missing_from_the_liberty_fails(tmp_path):
    (tmp_path / "vtt_typ.lib").write_text((CASES / "datasheet_without_inv.lib").read_text())
    with pytest.raises(DatasheetError, match="vtt_typ.lib: no cell vtt_inv_1"):
        datasheet_reading.read_sheet("inv_1", liberty_folder=tmp_path)


def test_a_kit_cell_that_the_kit_does_not_have_fails():
    info = replace(library.cell("inv_1"), kit="sg13g2_inv_99")
    corner = ngspice.corners()["typ"]
    with pytest.raises(DatasheetError, match="sg13g2_stdcell_typ_1p20V_25C.lib: no cell sg13g2_inv_99"):
        datasheet_reading.read_corner(info, corner, ROOT / "lef", ROOT / "liberty")


@pytest.mark.parametrize("change, match", [
    (lambda runs: runs[:1] + [replace(runs[1], figures={k: v for k, v in runs[1].figures.items()
                                                         if k != "well_margin_mv"})] + runs[2:],
     "--bus 1.32 gave no well_margin_mv, which the page prints"),
    (lambda runs: [replace(runs[0], figures=dict(runs[0].figures, ivdd_na=math.nan))] + runs[1:],
     "gave ivdd_na = nan"),
    (lambda runs: runs[:6] + runs[7:], "no failsafe run at 1.4 V at slow"),
    (lambda runs: runs + runs[:1], "given twice"),
    (lambda runs: runs + [replace(runs[0], bus=1.1)], "not one the page prints"),
])
def test_a_garbled_bench_report_fails(benches, change, match):
    benches.runs["ebufnft_2"] = change(runs_of("ebufnft_2"))
    with pytest.raises(DatasheetError, match=match):
        datasheet_reading.read_sheet("ebufnft_2")


def test_the_failsafe_page_states_its_conditions_and_names_each_run(benches):
    text = datasheet.page(datasheet_reading.read_sheet("ebufnft_2"))
    assert row(text, "VDD off, held at 0 V") == ["VDD off, held at 0 V", "0 to 1.32 V", "0 to 1.40 V"]
    assert "A VDD that is switched off must be held at 0 V." in text
    assert "TE_B must be held high through every ramp of VDD" in text
    assert row(text, "`--bench failsafe --bus 1.32 --corner slow`", "slow") == [
        "`--bench failsafe --bus 1.32 --corner slow`", "slow", "0.117 nA", "below 0.1 nA", "118 nA",
        "below 0.1 mV", "n/a", "1.20 V", "1.21 V"]
    assert "Each row is `python -m vtt.sim ebufnft_2` with its options" in text


def test_the_conventional_driver_says_it_is_not_failsafe(benches):
    runs = runs_of("ebufn_2", well=False)
    benches.runs["ebufn_2"] = [replace(run, figures=dict(run.figures, ivdd_na=2.91e7 if run.corner == "typ" else 3.3e7))
                               if run.bench == "failsafe" else run for run in runs]
    text = datasheet.page(datasheet_reading.read_sheet("ebufn_2"))
    assert "vtt_ebufn_2 is not failsafe" in text and "draws 29.1 mA into its unpowered VDD at typ and 33.0 mA" in text
    assert "WELL" not in row(text, "Run")


def test_the_kits_complemented_mux_is_paired_as_vtt_compare_pairs_it():
    text = datasheet.page(datasheet_reading.read_sheet("mux2i_1"))
    ours, kit, found = compare.compare("vtt_mux2i_1", "sg13g2_mux2_1", ngspice.corners()["typ"],
                                       lef_folder=ROOT / "lef", liberty_folder=ROOT / "liberty")
    figure = next(figure for figure in found if figure.key.related == "A0" and figure.table == "cell_rise"
                  and figure.point == "middle")
    assert row(text, "typ", "A0 to Y", "rise")[4] == f"{significant(figure.ours[0])} / {significant(figure.kit[0])} " \
                                                     f"= {significant(figure.ours[0] / figure.kit[0])}"
    assert "sg13g2_mux2_1 gives the complement of our Y" in text


def test_a_tie_cell_says_it_has_no_arcs():
    text = datasheet.page(datasheet_reading.read_sheet("tiehi"))
    assert "It has no timing arcs" in text and "## Timing" not in text


def test_every_page_and_the_index_say_they_are_generated(benches):
    text = datasheet.page(datasheet_reading.read_sheet("inv_1"))
    assert text.splitlines()[0] == datasheet.GENERATED and datasheet.GENERATED.startswith("<!-- Generated by")
    assert "python -m vtt.datasheet" in datasheet.GENERATED


@pytest.mark.parametrize("cell", ["mux2i_1", "mux2_1", "ebufn_2", "ebufnft_2", "ebufnft_4"])
def test_the_densest_pages_fit_one_printed_page(benches, cell):
    text = datasheet.page(datasheet_reading.read_sheet(cell))
    assert printed_lines(text) <= datasheet.PAGE_LINES


def test_a_page_over_one_printed_page_fails(benches, monkeypatch):
    monkeypatch.setattr(datasheet, "PAGE_LINES", 20)
    with pytest.raises(DatasheetError, match="more than the 20 of one A4 page"):
        datasheet.page(datasheet_reading.read_sheet("inv_1"))


def test_the_truth_table_merges_rows_without_losing_a_state():
    inputs = ["A0", "A1", "S"]
    output, function = logic.parse_output("Y = !(S ? A1 : A0)", inputs, ["Y"])
    rows = datasheet.truth_rows(inputs, {output: function})
    assert len(rows) == 4
    for state in logic.states(inputs):
        matching = [entries for entries in rows
                    if all(level in ("any", "1" if state[pin] else "0") for pin, level in zip(inputs, entries))]
        assert len(matching) == 1 and matching[0][-1] == ("1" if function.value(state) else "0")

    output, function = logic.parse_output("Z = A when TE_B = 0, else Z floats", ["A", "TE_B"], ["Z"])
    assert ["any", "1", "floats"] in datasheet.truth_rows(["A", "TE_B"], {output: function})


# the index

def test_the_index_puts_each_cell_beside_its_kit_cell(monkeypatch):
    monkeypatch.setattr(datasheet_reading, "rails_run", lambda cell, corner, kit=False: datasheet_reading.RailsRun(
        corner, f"python -m vtt.sim {cell} --bench rails", 0.0))
    sheets = [datasheet_reading.read_sheet(cell, driver_runs=False) for cell in ("inv_1", "tap_1", "ebufnft_2")]
    text = datasheet.index(sheets)
    assert text.splitlines()[0] == datasheet.GENERATED
    assert row(text, "[vtt_inv_1](vtt_inv_1.md)")[1:3] == ["sg13g2_inv_1", "4.84 / 5.44 = 0.889"]
    assert row(text, "[vtt_tap_1](vtt_tap_1.md)")[1:] == ["none", "3.23", "no arc", "no arc",
                                                          "below 0.1 nA in the rails bench"]


# the figure

def small_gds(path, name, width=1.44, height=3.36):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*layers.PR_BOUNDARY)).insert(db.Box(0, 0, round(width * 1000), round(height * 1000)))
    cell.shapes(layout.layer(*layers.METAL1)).insert(db.Box(100, 1000, 400, 2000))
    cell.shapes(layout.layer(*layers.METAL1_TEXT)).insert(db.Text("A", db.Trans(250, 1500)))
    layout.write(str(path))
    return path


def test_the_figure_has_a_fixed_size_and_stays_small(tmp_path):
    gds = small_gds(tmp_path / "vtt_small.gds", "vtt_small")
    curves = {("ours", "typ"): ("A to Y", [1.0, 64.8, 300.0], [0.02, 0.33, 1.9])}
    sweeps = {"vtt_small": [(0.06, 0.001), (1.32, 0.2)], datasheet_figures.KIT_DRIVER: [(0.06, 10.0), (1.32, 3e7)]}
    path = datasheet_figures.draw("vtt_small", gds, curves, 0.3294, "kit", ["ours"], sweeps, ["sweep"],
                                  tmp_path / "small.png", "a test figure")
    height, width = image.imread(path).shape[:2]
    assert (width, height) == (datasheet_figures.WIDTH * datasheet_figures.DPI,
                                datasheet_figures.HEIGHT * datasheet_figures.DPI)
    assert path.stat().st_size < datasheet_figures.LARGEST


def test_a_cell_larger_than_the_figures_frame_fails(tmp_path):
    gds = small_gds(tmp_path / "vtt_wide.gds", "vtt_wide", width=12.0)
    with pytest.raises(datasheet_figures.FigureError, match="larger than the figure's frame"):
        datasheet_figures.draw("vtt_wide", gds, {}, 0.3294, "", [], {}, [], tmp_path / "wide.png", "")


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(datasheet_figures.FigureError, match="no GDS for vtt_none.*make cells writes it"):
        datasheet_figures.draw("vtt_none", tmp_path / "none.gds", {}, 0.3294, "", [], {}, [], tmp_path / "n.png", "")
