"""Runs the characteriser's decks and reads each edge's figures from ngspice."""

import re
from dataclasses import dataclass, field

from vtt import logic, ngspice
from vtt.arcs import Arc, CharError, Switch
from vtt.decks import (LOADS, SLEWS, first_window, hidden_deck, leakage_deck, off_capacitance_deck, release_deck,
                       row_deck, switch_deck)

SETTLED = 0.02
RETRIES = 3

# A driver has let go of its output once the current that it drives into the held output has fallen
# below this share of its driven current. One that drives less than DRIVEN was never on.
RELEASED = 0.1
DRIVEN = 1e-6


@dataclass
class Edge:
    """Figures of one output edge at one grid point, in s, J and F."""
    delay: float
    slew: float
    energy: float
    input_capacitance: float


@dataclass
class Row:
    arc: Arc
    slew_index: int
    rise: list = field(default_factory=list)
    fall: list = field(default_factory=list)
    windows: list = field(default_factory=list)

    @property
    def held(self):
        return self.arc

    def edges(self, k):
        return self.rise[k], self.fall[k]

    def input_edges(self, k):
        """The edges at load k by the input's direction."""
        if self.arc.positive:
            return {"rise": self.rise[k], "fall": self.fall[k]}
        return {"rise": self.fall[k], "fall": self.rise[k]}


@dataclass
class SwitchRow:
    """The enable edge of a three-state output at each load, and the disable edge after it, whose
    delay and slew are left out."""
    switch: Switch
    slew_index: int
    enable: list = field(default_factory=list)
    disable: list = field(default_factory=list)
    windows: list = field(default_factory=list)

    @property
    def held(self):
        return self.switch

    def edges(self, k):
        return self.enable[k], self.disable[k]

    def input_edges(self, k):
        if self.switch.on:
            return {"rise": self.enable[k], "fall": self.disable[k]}
        return {"rise": self.disable[k], "fall": self.enable[k]}


# figures

# ngspice reports a measure that finds no crossing as an error, and the row is then run again with
# a longer window.
MEASURE_FAILED = re.compile(r"^Error: measure\s+\w+|^Error: &\w+: no such variable")


def need(results, name, where):
    if name not in results:
        raise CharError(f"{where}: ngspice gave no {name}; a measure failed")
    return results[name]


class Unsettled(Exception):
    pass


def _input_charge(results, name, rising, where):
    """The charge that an input edge took from its source, which is positive where a gate takes charge."""
    charge = need(results, name, where)
    charge = -charge if rising else charge
    if charge <= 0:
        raise CharError(f"{where}: the input drew {charge:.3g} C on its {'rising' if rising else 'falling'}"
                        f" edge, where a gate takes charge")
    return charge


def row_edges(results, arc, load_index, vdd, times, where):
    """The output edges after the input rises (a) and falls (b), at one load.

    Each edge's energy is what the supply gave in its window, less the load's CV2 where the output
    rose. Leakage is taken off later, from the static states."""
    start, middle, stop = times
    k = load_index
    load = LOADS[k] * 1e-12
    edges = {}
    for part, (begin, end) in (("a", (start, middle)), ("b", (middle, stop))):
        output_rises = arc.positive == (part == "a")
        names = [f"{figure}_{part}{k}" for figure in ("level", "delay", "slew", "charge", "input")]
        missing = [name for name in names if name not in results]
        if missing:
            raise Unsettled(f"no {', '.join(missing)}")
        level = results[f"level_{part}{k}"]
        target = vdd if output_rises else 0.0
        if abs(level - target) > SETTLED * vdd:
            raise Unsettled(f"the output at {level:.3g} V at the end of window {part}, load {LOADS[k]:g} pF")
        supplied = -need(results, f"charge_{part}{k}", where) * vdd
        # The load takes what the supply gave it over the window's swing, which may stop short of
        # the rail by the settling margin.
        begin_level = need(results, f"level_{'0' if part == 'a' else 'a'}{k}", where)
        energy = supplied - (load * vdd * (level - begin_level) if output_rises else 0.0)
        charge = _input_charge(results, f"input_{part}{k}", part == "a", where)
        delay = need(results, f"delay_{part}{k}", where)
        slew = need(results, f"slew_{part}{k}", where)
        if slew <= 0:
            raise CharError(f"{where}: an output slew of {slew:.3g} s")
        edges["rise" if output_rises else "fall"] = Edge(delay, slew, energy, charge / vdd)
    return edges


def switch_edges(results, switch, load_index, vdd, where):
    """The enable edge (a) and the disable edge (b) at one load, each with the energy that the supply
    gave in its window, less the load's CV2 where the output rose."""
    k = load_index
    names = [f"{figure}_a{k}" for figure in ("level", "delay", "slew", "charge", "input")]
    missing = [name for name in names if name not in results]
    if missing:
        raise Unsettled(f"no {', '.join(missing)}")
    begin_level = need(results, f"level_0{k}", where)
    if abs(begin_level - (0.0 if switch.level else vdd)) > SETTLED * vdd:
        raise CharError(f"{where}: the output starts at {begin_level:.3g} V, not at the rail opposite to "
                        f"its level; the pull did not hold it")
    level = results[f"level_a{k}"]
    if abs(level - (vdd if switch.level else 0.0)) > SETTLED * vdd:
        raise Unsettled(f"the output at {level:.3g} V at the end of window a, load {LOADS[k]:g} pF")
    supplied = -need(results, f"charge_a{k}", where) * vdd
    load = LOADS[k] * 1e-12
    energy = supplied - (load * vdd * (level - begin_level) if switch.level else 0.0)
    slew = need(results, f"slew_a{k}", where)
    if slew <= 0:
        raise CharError(f"{where}: an output slew of {slew:.3g} s")
    enable = Edge(need(results, f"delay_a{k}", where), slew, energy,
                  _input_charge(results, f"input_a{k}", switch.on, where) / vdd)
    disable = Edge(None, None, -need(results, f"charge_b{k}", where) * vdd,
                   _input_charge(results, f"input_b{k}", not switch.on, where) / vdd)
    return enable, disable


def _run_loads(where, slew_ns, folder, write, read):
    """Runs a row's loads, and runs again with doubled windows those whose output had not settled.
    Returns each load's figures and the windows."""
    windows = [first_window(slew_ns, load) for load in LOADS]
    figures = {}
    pending = list(range(len(LOADS)))
    for attempt in range(RETRIES + 1):
        deck, times = write(windows, pending)
        results = ngspice.run_ngspice(deck, folder / f"run{attempt}", tolerated=MEASURE_FAILED)
        unsettled = {}
        for k in pending:
            try:
                figures[k] = read(results, k, times[k])
            except Unsettled as reason:
                unsettled[k] = reason
                windows[k] *= 2
        if not unsettled:
            return [figures[k] for k in range(len(LOADS))], windows
        pending = list(unsettled)
    k, reason = next(iter(unsettled.items()))
    raise CharError(f"{where}: not settled after {RETRIES} doublings of the window to "
                    f"{windows[k] / 2 * 1e9:.3g} ns, with {reason}")


def characterise_row(cell, ports, arc, slew_index, header, netlist, vdd, folder):
    slew_ns = SLEWS[slew_index]
    where = f"{cell} {arc.name} at {slew_ns:g} ns"
    figures, windows = _run_loads(
        where, slew_ns, folder,
        lambda windows, loads: row_deck(cell, ports, arc, slew_ns, header, netlist, vdd, windows, loads),
        lambda results, k, times: row_edges(results, arc, k, vdd, times, where))
    return Row(arc, slew_index, rise=[edges["rise"] for edges in figures], fall=[edges["fall"] for edges in figures],
               windows=windows)


def characterise_switch(cell, ports, switch, slew_index, header, netlist, vdd, folder):
    slew_ns = SLEWS[slew_index]
    where = f"{cell} {switch.name} at {slew_ns:g} ns"
    figures, windows = _run_loads(
        where, slew_ns, folder,
        lambda windows, loads: switch_deck(cell, ports, switch, slew_ns, header, netlist, vdd, windows, loads),
        lambda results, k, times: switch_edges(results, switch, k, vdd, where))
    return SwitchRow(switch, slew_index, enable=[enable for enable, _ in figures],
                     disable=[disable for _, disable in figures], windows=windows)


def release_delays(results, where):
    """The disable delay at each slew: from the input's 50 % crossing to the last time that the
    current into the held output crosses the middle between driven and released."""
    delays = []
    for index, slew_ns in enumerate(SLEWS):
        driven = need(results, f"driven{index}", where)
        released = need(results, f"released{index}", where)
        if abs(driven) < DRIVEN:
            raise CharError(f"{where}: at {slew_ns:g} ns the driver gives only {driven:.3g} A into the held "
                            f"output; it is not on")
        if abs(released) > RELEASED * abs(driven):
            raise CharError(f"{where}: at {slew_ns:g} ns the output took {driven:.3g} A driven and "
                            f"{released:.3g} A released; the driver does not let go")
        delays.append(need(results, f"release{index}", where))
    return delays


def characterise_release(cell, ports, switch, header, netlist, vdd, folder):
    deck, _ = release_deck(cell, ports, switch, header, netlist, vdd)
    results = ngspice.run_ngspice(deck, folder)
    return switch, release_delays(results, f"{cell} {switch.name} release")


def off_capacitance(results, count, vdd, where):
    """The mean charge over swing of the floating output's rising and of its falling edge."""
    rise = [need(results, f"rise{k}", where) / vdd for k in range(count)]
    fall = [-need(results, f"fall{k}", where) / vdd for k in range(count)]
    if min(rise + fall) <= 0:
        raise CharError(f"{where}: a charge over swing of {min(rise + fall):.3g} F, where the output takes charge")
    return sum(rise) / count, sum(fall) / count


def characterise_off_capacitance(cell, ports, output, states, header, netlist, vdd, folder):
    deck, _ = off_capacitance_deck(cell, ports, output, states, header, netlist, vdd)
    results = ngspice.run_ngspice(deck, folder)
    return output, off_capacitance(results, len(states), vdd, f"{cell} {output} with the driver off")


def characterise_hidden(cell, ports, edge, header, netlist, vdd, folder):
    """Energy from the supply per input edge, rise then fall, at each slew, before leakage."""
    deck, times = hidden_deck(cell, ports, edge, header, netlist, vdd)
    results = ngspice.run_ngspice(deck, folder)
    where = f"{cell} {edge.name}"
    energies = []
    for index in range(len(SLEWS)):
        start, middle, stop = times[index]
        energies.append((-need(results, f"charge_a{index}", where) * vdd, middle - start,
                         -need(results, f"charge_b{index}", where) * vdd, stop - middle))
    return edge, energies


def characterise_leakage(cell, ports, inputs, header, netlist, vdd, folder, outputs=None):
    deck, found = leakage_deck(cell, ports, inputs, header, netlist, vdd, outputs)
    results = ngspice.run_ngspice(deck, folder)
    return [(state, need(results, f"leak{k}", f"{cell} leakage")) for k, state in enumerate(found)]


def state_power(leakage, state):
    for known, power in leakage:
        if known == state:
            return power
    raise CharError(f"no leakage was measured in the state {logic.condition(state)}")


def remove_leakage(row, leakage):
    """Takes the static power of the states before and after each edge out of its window's energy."""
    side = dict(row.held.state)
    low = state_power(leakage, {**side, row.held.pin: False})
    high = state_power(leakage, {**side, row.held.pin: True})
    for k, window in enumerate(row.windows):
        for edge in row.edges(k):
            edge.energy -= (low + high) / 2 * window
