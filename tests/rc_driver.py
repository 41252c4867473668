"""The three-state cell of tests/cases/tristate_rc_driver.spice in closed form, and a Liberty of it."""

import math

from conftest import CASES
from vtt import decks, liberty

NETLIST = CASES / "tristate_rc_driver.spice"
UP = 10e3
DOWN = 5e3
OWN = 5e-15
LOW, HIGH = 0.2, 0.8


def _crossing(share, level, end):
    low, high = 0.0, end
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if share(middle) < level else (low, middle)
    return low


def _figures(share, ramp, tau):
    """Delay from the input's middle and 20 to 80 % slew of an output whose share of its swing is share(t)."""
    end = ramp + 40 * tau
    times = {level: _crossing(share, level, end) for level in (LOW, 0.5, HIGH)}
    return times[0.5] - ramp / 2, times[HIGH] - times[LOW]


def data_edge(slew_ns, load, rising):
    """A straight ramp on A through the edge's resistance into Z's own capacitance and the load."""
    ramp = slew_ns * 1e-9 / (HIGH - LOW)
    tau = (UP if rising else DOWN) * (load + OWN)

    def share(time):
        if time <= ramp:
            return (time - tau * (1 - math.exp(-time / tau))) / ramp
        return 1 - (1 - share(ramp)) * math.exp(-(time - ramp) / tau)

    return _figures(share, ramp, tau)


def enable_edge(slew_ns, load, rising):
    """TE_B falling in a straight ramp turns the conductance on in proportion, so the output's
    exponent grows with the square of time during the ramp and linearly after it."""
    ramp = slew_ns * 1e-9 / (HIGH - LOW)
    tau = (UP if rising else DOWN) * (load + OWN)

    def share(time):
        exponent = time ** 2 / (2 * ramp * tau) if time <= ramp else ramp / (2 * tau) + (time - ramp) / tau
        return 1 - math.exp(-exponent)

    return _figures(share, ramp, tau)


def write(path, shifted=("combinational", "three_state_enable"), capacitance=True):
    """The Liberty of the cell at typ, with every table from the closed forms at the decks' loads
    outside the cell. The groups in shifted are indexed by the whole load, the others by the load
    outside the cell alone."""
    w = liberty.Writer()
    w.open("library", "rc")
    w.line("delay_model : table_lookup;")
    for name, value in (("time_unit", '"1ns"'), ("voltage_unit", '"1V"'), ("leakage_power_unit", '"1nW"'),
                        ("nom_voltage", 1.2), ("nom_temperature", 25), ("slew_derate_from_library", 1.0)):
        w.line(f"{name} : {value};")
    w.line("capacitive_load_unit (1, pf);")
    for edge in ("rise", "fall"):
        w.line(f"input_threshold_pct_{edge} : 50;")
        w.line(f"output_threshold_pct_{edge} : 50;")
        w.line(f"slew_lower_threshold_pct_{edge} : 20;")
        w.line(f"slew_upper_threshold_pct_{edge} : 80;")
    w.open("lu_table_template", "delay_7x7")
    w.line("variable_1 : input_net_transition;")
    w.line("variable_2 : total_output_net_capacitance;")
    w.close()
    w.open("cell", "vtt_ebufn_2")
    w.line("area : 16.128;")
    for pin in ("A", "TE_B"):
        w.open("pin", pin)
        w.line("direction : input;")
        w.line("capacitance : 0.001;")
        w.close()
    w.open("pin", "Z")
    w.line("direction : output;")
    w.line('function : "A";')
    w.line('three_state : "TE_B";')
    w.line("min_capacitance : 0.001;")
    if capacitance:
        w.line(f"rise_capacitance : {OWN * 1e12:g};")
        w.line(f"fall_capacitance : {OWN * 1e12:g};")
    for kind, related, sense, figures in (("combinational", "A", "positive_unate", data_edge),
                                          ("three_state_enable", "TE_B", "negative_unate", enable_edge)):
        w.open("timing", "")
        w.line(f'related_pin : "{related}";')
        w.line(f"timing_sense : {sense};")
        w.line(f"timing_type : {kind};")
        index = [load + OWN * 1e12 for load in decks.LOADS] if kind in shifted else list(decks.LOADS)
        for edge in ("rise", "fall"):
            points = [[figures(slew, load * 1e-12, edge == "rise") for load in decks.LOADS] for slew in decks.SLEWS]
            w.table(f"cell_{edge}", "delay_7x7", decks.SLEWS, index, [[d * 1e9 for d, _ in row] for row in points])
            w.table(f"{edge}_transition", "delay_7x7", decks.SLEWS, index, [[s * 1e9 for _, s in row] for row in points])
        w.close()
    w.close()
    w.close()
    w.close()
    path.write_text(w.text())
    return path
