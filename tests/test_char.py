import pytest
from pytest import approx

from conftest import CASES, ROOT, needs
from vtt import BenchError, char, liberty, library, logic, ngspice, spice
from vtt.char import Arc, CharError, Edge, Row

INVERTER = Arc("Y", "A", (), False)


@pytest.fixture(scope="module")
def typical():
    needs("ngspice")
    corner = ngspice.corners()["typ"]
    return corner, ngspice.model_header(corner)


@pytest.fixture(scope="module")
def inverter():
    return spice.schematic_netlist(ROOT / "cells" / "vtt_inv_1.cdl")


# arcs of the library's functions

def test_mux_arcs_and_their_senses():
    node = logic.parse("S ? A1 : A0")
    found = char.arcs(["A0", "A1", "S"], {"X": node})
    by_pin = {}
    for arc in found:
        by_pin.setdefault(arc.pin, []).append(arc)
    assert [dict(arc.state) for arc in by_pin["A0"]] == [{"A1": False, "S": False}, {"A1": True, "S": False}]
    assert all(arc.positive for arc in by_pin["A0"] + by_pin["A1"])
    assert {(dict(arc.state)["A0"], arc.positive) for arc in by_pin["S"]} == {(False, True), (True, False)}


def test_a_pin_of_both_senses_gets_a_when_per_sense():
    node = logic.parse("S ? A1 : A0")
    groups = char.timing_groups(char.arcs(["A0", "A1", "S"], {"X": node}))
    whens = {(pin, positive): when for _, pin, positive, when, _ in groups}
    assert whens == {("A0", True): None, ("A1", True): None,
                     ("S", True): "!A0&A1", ("S", False): "A0&!A1"}


def test_three_state_cells_are_refused():
    with pytest.raises(CharError, match="three-state"):
        char.functions(library.cell("ebufn_2"))


# worst side state

def edge(delay, slew=1.0, energy=1.0):
    return Edge(delay, slew, energy, 1e-15)


def rows_of(first, second):
    """Two side states of A0 to X, the first with delays `first` and the second `second` everywhere."""
    arcs = [Arc("X", "A0", (("A1", False), ("S", False)), True),
            Arc("X", "A0", (("A1", True), ("S", False)), True)]
    rows = []
    for arc, (delay, slew, energy) in zip(arcs, (first, second)):
        for index in range(len(char.SLEWS)):
            rows.append(Row(arc, index, rise=[edge(delay, slew, energy)] * len(char.LOADS),
                            fall=[edge(delay, slew, energy)] * len(char.LOADS)))
    return rows, arcs


@pytest.mark.parametrize("first, second", [((2.0, 5.0, 1.0), (3.0, 7.0, 3.0)),
                                           ((3.0, 7.0, 3.0), (2.0, 5.0, 1.0))])
def test_the_slowest_side_state_sets_delay_and_slew(first, second):
    rows, arcs = rows_of(first, second)
    assert char.grid(rows, arcs, "rise", "delay")[4][2] == 3.0
    assert char.grid(rows, arcs, "rise", "slew")[4][2] == 7.0
    assert char.grid(rows, arcs, "fall", "energy")[0][6] == 2.0


def test_a_missing_side_state_fails():
    rows, arcs = rows_of((2.0, 5.0, 1.0), (3.0, 7.0, 3.0))
    with pytest.raises(CharError, match="1 of 2 side states"):
        char.grid(rows[1:], arcs, "rise", "delay")


# leakage taken out of the edge energy

def test_leakage_comes_off_each_window():
    arc = Arc("X", "A0", (("A1", False), ("S", False)), True)
    row = Row(arc, 0, rise=[edge(1.0, energy=5e-15)], fall=[edge(1.0, energy=2e-15)], windows=[10e-9])
    leakage = [({"A0": False, "A1": False, "S": False}, 100e-9),
               ({"A0": True, "A1": False, "S": False}, 300e-9),
               ({"A0": True, "A1": True, "S": False}, 900e-9)]
    char.remove_leakage(row, leakage)

    # (100 nW + 300 nW) / 2 over 10 ns is 2 fJ
    assert row.rise[0].energy == approx(3e-15)
    assert row.fall[0].energy == approx(0.0, abs=1e-21)


def test_an_unmeasured_leakage_state_fails():
    row = Row(INVERTER, 0, rise=[edge(1.0)], fall=[edge(1.0)], windows=[1e-9])
    with pytest.raises(CharError, match="no leakage was measured in the state A"):
        char.remove_leakage(row, [({"A": False}, 1e-9)])


# reading one row's measures

def measures(level_a=0.0, level_b=1.2, charge_a=1e-15, charge_b=-5e-15, input_a=-3e-15, input_b=3e-15,
             slew=1e-11):
    return {"delay_a0": 2e-11, "delay_b0": 3e-11, "slew_a0": slew, "slew_b0": slew,
            "charge_a0": charge_a, "charge_b0": charge_b, "input_a0": input_a, "input_b0": input_b,
            "level_00": 1.2, "level_a0": level_a, "level_b0": level_b}


TIMES = (0.0, 1e-9, 2e-9)


def test_edges_of_an_inverter_against_hand_values():
    edges = char.row_edges(measures(), INVERTER, 0, 1.2, TIMES, "case")

    # input rising: the output falls and the supply took back 1 fC
    assert edges["fall"].delay == 2e-11
    assert edges["fall"].energy == approx(-1.2e-15)
    assert edges["fall"].input_capacitance == approx(2.5e-15)

    # input falling: 5 fC from the supply, less 1 fF charged to 1.2 V
    assert edges["rise"].delay == 3e-11
    assert edges["rise"].energy == approx(6e-15 - 1e-15 * 1.44)


def test_an_output_near_its_rail_is_settled():
    assert char.row_edges(measures(level_a=0.023), INVERTER, 0, 1.2, TIMES, "case")


def test_an_output_short_of_its_rail_is_not_settled():
    with pytest.raises(char.Unsettled, match="0.025 V"):
        char.row_edges(measures(level_a=0.025), INVERTER, 0, 1.2, TIMES, "case")


def test_the_load_takes_only_the_swing_it_made():
    edges = char.row_edges(measures(level_b=1.18), INVERTER, 0, 1.2, TIMES, "case")
    assert edges["rise"].energy == approx(6e-15 - 1e-15 * 1.2 * 1.18)


@pytest.mark.parametrize("changes, message", [({"input_a": 1e-18}, "drew"), ({"slew": 0.0}, "slew of 0"),
                                              ({"input_b": -1e-18}, "drew")])
def test_impossible_measures_fail(changes, message):
    with pytest.raises(CharError, match=message):
        char.row_edges(measures(**changes), INVERTER, 0, 1.2, TIMES, "case")


def test_a_failed_measure_leaves_the_row_unsettled():
    results = measures()
    del results["slew_b0"]
    with pytest.raises(char.Unsettled, match="no slew_b0"):
        char.row_edges(results, INVERTER, 0, 1.2, TIMES, "case")


# against a deck of its own

def test_one_grid_point_against_a_separate_deck(typical, inverter, tmp_path):
    corner, header = typical
    row = char.characterise_row("vtt_inv_1", ["A", "Y", "VDD", "VSS"], INVERTER, 2, header, inverter,
                                corner.vdd, tmp_path / "row")

    separate = tmp_path / "separate"
    separate.mkdir()
    (separate / "vtt_inv_1.sp").write_text(inverter)
    deck = (CASES / "char_inv_point.sp").read_text()
    results = ngspice.run_ngspice(deck, separate)

    assert char.SLEWS[2] == 0.174 and char.LOADS[2] == 0.039
    for direction in ("rise", "fall"):
        figures = getattr(row, direction)
        assert figures[2].delay == approx(results[f"{direction}_delay"], rel=0.01, abs=1e-12)
        assert figures[2].slew == approx(results[f"{direction}_slew"], rel=0.01, abs=1e-12)
    assert row.rise[0].input_capacitance == approx(-results["rise_charge"] / 1.2, rel=0.05)
    assert row.fall[0].input_capacitance == approx(results["fall_charge"] / 1.2, rel=0.05)

    # the two edges differ by more than the tolerance, so a swap would show
    assert abs(results["rise_delay"] - results["fall_delay"]) > 0.05 * results["fall_delay"]


def test_a_garbled_netlist_fails(typical, tmp_path):
    corner, header = typical
    text = (CASES / "char_garbled.spice").read_text()
    with pytest.raises(BenchError, match="ngspice failed"):
        char.characterise_row("vtt_inv_1", ["A", "Y", "VDD", "VSS"], INVERTER, 0, header, text, corner.vdd,
                              tmp_path)


def test_a_missing_netlist_fails(typical, tmp_path):
    corner, _ = typical
    with pytest.raises(OSError):
        char.characterise([library.cell("inv_1")], corner, 1, netlists={"vtt_inv_1": tmp_path / "none.spice"},
                          runs=tmp_path)


def test_a_netlist_without_the_pins_fails(typical, tmp_path):
    corner, _ = typical
    path = tmp_path / "vtt_inv_1.spice"
    path.write_text(".subckt vtt_inv_1 A Z VDD VSS\n.ends\n")
    with pytest.raises(CharError, match="has no port Y"):
        char.characterise([library.cell("inv_1")], corner, 1, netlists={"vtt_inv_1": path}, runs=tmp_path)


def test_a_window_that_never_settles_fails(typical, inverter, tmp_path, monkeypatch):
    corner, header = typical
    monkeypatch.setattr(char, "first_window", lambda slew, load: 1e-12)
    monkeypatch.setattr(char, "RETRIES", 1)
    with pytest.raises(CharError, match="not settled after 1 doublings.*with no delay_a0"):
        char.characterise_row("vtt_inv_1", ["A", "Y", "VDD", "VSS"], INVERTER, 6, header, inverter,
                              corner.vdd, tmp_path)


# area from the LEF

def test_area_reads_the_lef_size(tmp_path):
    (tmp_path / "vtt_x.lef").write_text("MACRO vtt_x\n  SIZE 4.8 BY 3.36 ;\nEND vtt_x\n")
    assert char.area("vtt_x", tmp_path) == approx(16.128)


@pytest.mark.parametrize("text", [None, "MACRO vtt_x\n  SIZE 4.8 3.36 ;\nEND vtt_x\n"])
def test_a_missing_or_garbled_lef_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "vtt_x.lef").write_text(text)
    with pytest.raises(CharError):
        char.area("vtt_x", tmp_path)


def test_the_index_is_the_kits():
    path = ngspice.kit_path("libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
    template = liberty.read(path).child("lu_table_template", "TIMING_DELAY_7x7ds1")
    assert liberty.numbers(template.complex["index_1"][0])[0] == list(char.SLEWS)
    assert liberty.numbers(template.complex["index_2"][0])[0] == list(char.LOADS)


def test_only_an_unsettled_load_runs_again(typical, inverter, tmp_path, monkeypatch):
    corner, header = typical
    first = char.first_window
    monkeypatch.setattr(char, "first_window", lambda slew, load: 0.4e-9 if load == char.LOADS[-1] else first(slew, load))
    row = char.characterise_row("vtt_inv_1", ["A", "Y", "VDD", "VSS"], INVERTER, 0, header, inverter,
                                corner.vdd, tmp_path)
    assert row.windows[-1] > 0.4e-9 and row.windows[0] == first(char.SLEWS[0], char.LOADS[0])
    assert (tmp_path / "run0" / "bench.sp").read_text().count("\ntran ") == len(char.LOADS)
    assert (tmp_path / "run1" / "bench.sp").read_text().count("\ntran ") == 1


def test_input_edges_that_move_no_output():
    node = logic.parse("S ? A1 : A0")
    hidden = char.hidden_edges(["A0", "A1", "S"], {"X": node})
    states = {(edge.pin, edge.condition()) for edge in hidden}
    assert states == {("A0", "!A1&S"), ("A0", "A1&S"), ("A1", "!A0&!S"), ("A1", "A0&!S"),
                      ("S", "!A0&!A1"), ("S", "A0&A1")}
    assert char.hidden_edges(["A"], {"Y": logic.parse("!A")}) == []
