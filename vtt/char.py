"""Characterises cells on their extracted netlists and writes the corner's Liberty file."""

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from vtt import ROOT, BenchError, liberty, library, logic, ngspice, spice

# The kit's TIMING_DELAY_7x7ds1 index, in ns and pF, so that both libraries are read at the same points.
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

SLEW_LOW = 0.2
SLEW_HIGH = 0.8
DELAY_LEVEL = 0.5

# Pin capacitance is read at this slew and the smallest load.
CAPACITANCE_SLEW = 2

LEAD = 20e-12
SETTLED = 0.02
RETRIES = 3

# Windows start from a pessimistic pull resistance, and a window that turns out short is
# doubled, at most RETRIES times.
SLOW_OHMS = 8e3
WINDOW_FLOOR = 150e-12
STEPS_PER_RUN = 50
OPTIONS = ".option method=gear trtol=0.15 reltol=1e-4 chgtol=1e-16"

BUILD = ROOT / "build"
LIBERTY = BUILD / "liberty"
RUNS = BUILD / "char"

DELAY_TEMPLATE = "delay_7x7"
ENERGY_TEMPLATE = "energy_7x7"
HIDDEN_TEMPLATE = "energy_7"
SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.MULTILINE)


class CharError(RuntimeError):
    pass


class Held:
    """Side inputs held in one state while `pin` moves."""

    def side(self):
        return "".join(f"_{name}{int(value)}" for name, value in self.state)

    def condition(self):
        return logic.condition(dict(self.state))


@dataclass(frozen=True)
class Arc(Held):
    """An input edge that moves an output."""
    output: str
    pin: str
    state: tuple
    positive: bool

    @property
    def name(self):
        return f"{self.pin}_{self.output}{self.side()}"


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


@dataclass(frozen=True)
class Hidden(Held):
    """An input edge that moves no output."""
    pin: str
    state: tuple

    @property
    def name(self):
        return f"{self.pin}_hidden{self.side()}"


@dataclass
class Model:
    name: str
    kind: str
    area: float
    inputs: list
    outputs: dict
    leakage: dict
    rows: list
    hidden: dict = field(default_factory=dict)


# functions and arcs

def functions(info):
    inputs, outputs, others = info.pins_by_kind()
    if others:
        raise CharError(f"{info.name}: {', '.join(others)} is a three-state or bidirectional pin, "
                        f"which the characteriser does not handle yet")
    if not outputs:
        return inputs, {}
    found = {}
    for text in info.function.split(";"):
        output, node = logic.parse_function(text, inputs, outputs)
        found[output] = node
    missing = [pin for pin in outputs if pin not in found]
    if missing:
        raise CharError(f"{info.name}: the function gives no value for {', '.join(missing)}")
    return inputs, found


def arcs(inputs, outputs):
    found = []
    for output, node in outputs.items():
        for pin in inputs:
            side = [name for name in inputs if name != pin]
            for state in logic.states(side):
                low = node.evaluate({**state, pin: False})
                high = node.evaluate({**state, pin: True})
                if low != high:
                    found.append(Arc(output, pin, tuple(state.items()), high))
    return found


def hidden_edges(inputs, outputs):
    found = []
    for pin in inputs:
        side = [name for name in inputs if name != pin]
        for state in logic.states(side):
            if all(node.evaluate({**state, pin: False}) == node.evaluate({**state, pin: True})
                   for node in outputs.values()):
                found.append(Hidden(pin, tuple(state.items())))
    return found


def timing_groups(found):
    """Arcs of one output and pin, by sense. A pin of one sense needs no `when`."""
    groups = {}
    for arc in found:
        groups.setdefault((arc.output, arc.pin), {}).setdefault(arc.positive, []).append(arc)
    result = []
    for (output, pin), senses in groups.items():
        for positive, members in sorted(senses.items(), reverse=True):
            when = None
            if len(senses) > 1:
                when = "|".join(arc.condition() for arc in members)
            result.append((output, pin, positive, when, members))
    return result


# decks

def ramp_time(slew_ns):
    return slew_ns * 1e-9 / (SLEW_HIGH - SLEW_LOW)


def first_window(slew_ns, load_pf):
    """Time for the input ramp and the output's settling, from a pessimistic pull resistance."""
    return 2 * ramp_time(slew_ns) + 5 * SLOW_OHMS * load_pf * 1e-12 + WINDOW_FLOOR


def step(stop):
    """The largest time step. The truncation error bound (TRTOL) sets the step on the edges, so this
    only keeps a flat stretch from being stepped over."""
    return stop / STEPS_PER_RUN


def pulse_run(lines, ramp, window, vdd, load=None):
    """Adds one transient with the input rising at the start of the first window and falling at
    the start of the second, and returns the start, middle and stop times."""
    start = LEAD
    middle = start + window
    stop = middle + window
    largest = step(stop)
    lines.append(f"alter @vin[pwl] = [ 0 0 {start:.6g} 0 {start + ramp:.6g} {vdd:g} "
                 f"{middle:.6g} {vdd:g} {middle + ramp:.6g} 0 ]")
    if load is not None:
        lines.append(f"alter cload = {load * 1e-12:.6g}")
    # The run goes two steps past the last window, so that a measure at its end stays in range.
    lines.append(f"tran {largest:.4g} {stop + 2 * largest:.6g} 0 {largest:.4g}")
    return start, middle, stop


def dut_nets(ports, held, named=None):
    """The nets of the cell's ports: the moving pin on `in`, held inputs on `high` or ground, and
    any other port on its own open node."""
    side = dict(held.state)
    nets = []
    for port in ports:
        if port == held.pin:
            nets.append("in")
        elif named and port in named:
            nets.append(named[port])
        elif port == "VDD":
            nets.append("vdd")
        elif port == "VSS":
            nets.append("0")
        elif port in side:
            nets.append("high" if side[port] else "0")
        else:
            nets.append(f"open_{port}")
    return nets


def row_deck(cell, ports, arc, slew_ns, header, netlist, vdd, windows, loads=None):
    """One copy of the cell, run once per load with the input rising and then falling. Each load
    has its own window and step. Returns the deck and the times of each load's windows."""
    ramp = ramp_time(slew_ns)
    nets = dut_nets(ports, arc, {arc.output: "out"})
    lines = [f"* {cell} {arc.name}, input slew {slew_ns:g} ns", header, netlist,
             f"vhigh high 0 {vdd:g}", f"vdd vdd 0 {vdd:g}", "vin in 0 pwl(0 0 1 0)",
             f"x1 {' '.join(nets)} {cell}", f"cload out 0 {LOADS[0]:g}p", OPTIONS, ".control"]
    half = DELAY_LEVEL * vdd
    low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
    first, second = ("rise", "fall") if arc.positive else ("fall", "rise")
    times = {}
    for k in range(len(LOADS)) if loads is None else loads:
        times[k] = start, middle, stop = pulse_run(lines, ramp, windows[k], vdd, LOADS[k])
        measures = {
            f"delay_a{k}": f"trig v(in) val={half:g} rise=1 targ v(out) val={half:g} {first}=1",
            f"delay_b{k}": f"trig v(in) val={half:g} fall=1 targ v(out) val={half:g} {second}=1",
            f"slew_a{k}": _slew(first, low, high),
            f"slew_b{k}": _slew(second, low, high),
            f"charge_a{k}": f"integ i(vdd) from={start:.6g} to={middle:.6g}",
            f"charge_b{k}": f"integ i(vdd) from={middle:.6g} to={stop:.6g}",
            f"input_a{k}": f"integ i(vin) from={start:.6g} to={middle:.6g}",
            f"input_b{k}": f"integ i(vin) from={middle:.6g} to={stop:.6g}",
            f"level_0{k}": f"find v(out) at={start:.6g}",
            f"level_a{k}": f"find v(out) at={middle:.6g}",
            f"level_b{k}": f"find v(out) at={stop:.6g}",
        }
        for name, text in measures.items():
            lines.append(f"meas tran {name} {text}")
            lines.append(f'echo "RESULT {name} $&{name}"')
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), times


def _slew(direction, low, high):
    if direction == "rise":
        return f"trig v(out) val={low:g} rise=1 targ v(out) val={high:g} rise=1"
    return f"trig v(out) val={high:g} fall=1 targ v(out) val={low:g} fall=1"


def hidden_deck(cell, ports, edge, header, netlist, vdd):
    """One copy of the cell, run once per input slew with the input rising and then falling while
    every output holds on the smallest load."""
    side = dict(edge.state)
    nets = dut_nets(ports, edge)
    lines = [f"* {cell} {edge.name}", header, netlist, f"vhigh high 0 {vdd:g}", f"vdd vdd 0 {vdd:g}",
             "vin in 0 pwl(0 0 1 0)", f"x1 {' '.join(nets)} {cell}"]
    lines += [f"c_{port} open_{port} 0 {LOADS[0]:g}p" for port in ports
              if port not in ("VDD", "VSS", edge.pin) and port not in side]
    lines += [OPTIONS, ".control"]
    times = {}
    for index, slew_ns in enumerate(SLEWS):
        times[index] = start, middle, stop = pulse_run(lines, ramp_time(slew_ns),
                                                       first_window(slew_ns, LOADS[0]), vdd)
        for part, (begin, end) in (("a", (start, middle)), ("b", (middle, stop))):
            name = f"charge_{part}{index}"
            lines.append(f"meas tran {name} integ i(vdd) from={begin:.6g} to={end:.6g}")
            lines.append(f'echo "RESULT {name} $&{name}"')
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), times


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


def leakage_deck(cell, ports, inputs, header, netlist, vdd):
    """One copy of the cell in each input state. A copy's high inputs have a source of their own,
    because the gate current that they carry is the cell's leakage too."""
    lines = [f"* {cell} leakage", header, netlist]
    found = list(logic.states(inputs))
    for k, state in enumerate(found):
        nets = []
        for port in ports:
            if port == "VDD":
                nets.append(f"vdd{k}")
            elif port == "VSS":
                nets.append("0")
            elif port in state:
                nets.append(f"high{k}" if state[port] else "0")
            else:
                nets.append(f"open{k}_{port}")
        lines.append(f"vdd{k} vdd{k} 0 {vdd:g}")
        lines.append(f"vhigh{k} high{k} 0 {vdd:g}")
        lines.append(f"x{k} {' '.join(nets)} {cell}")
    lines += [".control", "op"]
    for k in range(len(found)):
        lines.append(f"let leak{k} = -(i(vdd{k}) + i(vhigh{k}))*{vdd:g}")
        lines.append(f'echo "RESULT leak{k} $&leak{k}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines), found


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
        charge = need(results, f"input_{part}{k}", where)
        charge = -charge if part == "a" else charge
        if charge <= 0:
            raise CharError(f"{where}: the input drew {charge:.3g} C on its {'rising' if part == 'a' else 'falling'}"
                            f" edge, where a gate takes charge")
        delay = need(results, f"delay_{part}{k}", where)
        slew = need(results, f"slew_{part}{k}", where)
        if slew <= 0:
            raise CharError(f"{where}: an output slew of {slew:.3g} s")
        edges["rise" if output_rises else "fall"] = Edge(delay, slew, energy, charge / vdd)
    return edges


def characterise_row(cell, ports, arc, slew_index, header, netlist, vdd, folder):
    """Runs a row's loads, and runs again with doubled windows those whose output had not settled."""
    slew_ns = SLEWS[slew_index]
    where = f"{cell} {arc.name} at {slew_ns:g} ns"
    windows = [first_window(slew_ns, load) for load in LOADS]
    edges = {}
    pending = list(range(len(LOADS)))
    for attempt in range(RETRIES + 1):
        deck, times = row_deck(cell, ports, arc, slew_ns, header, netlist, vdd, windows, pending)
        results = ngspice.run_ngspice(deck, folder / f"run{attempt}", tolerated=MEASURE_FAILED)
        unsettled = {}
        for k in pending:
            try:
                edges[k] = row_edges(results, arc, k, vdd, times[k], where)
            except Unsettled as reason:
                unsettled[k] = reason
                windows[k] *= 2
        if not unsettled:
            return Row(arc, slew_index, rise=[edges[k]["rise"] for k in range(len(LOADS))],
                       fall=[edges[k]["fall"] for k in range(len(LOADS))], windows=windows)
        pending = list(unsettled)
    k, reason = next(iter(unsettled.items()))
    raise CharError(f"{where}: not settled after {RETRIES} doublings of the window to "
                    f"{windows[k] / 2 * 1e9:.3g} ns, with {reason}")


def characterise_leakage(cell, ports, inputs, header, netlist, vdd, folder):
    deck, found = leakage_deck(cell, ports, inputs, header, netlist, vdd)
    results = ngspice.run_ngspice(deck, folder)
    return [(state, need(results, f"leak{k}", f"{cell} leakage")) for k, state in enumerate(found)]


def area(name, lef_folder=BUILD / "lef"):
    path = Path(lef_folder) / f"{name}.lef"
    try:
        match = SIZE.search(path.read_text())
    except OSError as error:
        raise CharError(f"{path}: {error.strerror}; run make cells first") from None
    if match is None:
        raise CharError(f"{path}: no SIZE statement")
    return float(match.group(1)) * float(match.group(2))


def state_power(leakage, state):
    for known, power in leakage:
        if known == state:
            return power
    raise CharError(f"no leakage was measured in the state {logic.condition(state)}")


def remove_leakage(row, leakage):
    """Takes the static power of the states before and after each edge out of its window's energy."""
    side = dict(row.arc.state)
    low = state_power(leakage, {**side, row.arc.pin: False})
    high = state_power(leakage, {**side, row.arc.pin: True})
    for k, window in enumerate(row.windows):
        for edge in (row.rise[k], row.fall[k]):
            edge.energy -= (low + high) / 2 * window


def characterise(infos, corner, jobs, netlists=None, lef_folder=BUILD / "lef", runs=RUNS):
    """Runs every deck of the cells in one pool and returns their models."""
    header = ngspice.model_header(corner)
    plans = []
    for info in infos:
        inputs, outputs = functions(info)
        path = (netlists or {}).get(info.name) or spice.extracted_netlist(info)
        text = Path(path).read_text()
        ports = spice.subckt_ports(text, info.name)
        for pin in [*inputs, *outputs, "VDD", "VSS"]:
            if pin not in ports:
                raise CharError(f"{path}: {info.name} has no port {pin}")
        plans.append((info, inputs, outputs, arcs(inputs, outputs), ports, text))

    tasks = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for info, inputs, outputs, found, ports, text in plans:
            folder = Path(runs) / corner.name / info.name
            tasks.append((info.name, "leakage", pool.submit(
                characterise_leakage, info.name, ports, inputs, header, text, corner.vdd, folder / "leakage")))
            for edge in hidden_edges(inputs, outputs):
                tasks.append((info.name, "hidden", pool.submit(
                    characterise_hidden, info.name, ports, edge, header, text, corner.vdd,
                    folder / edge.name)))
            for arc in found:
                for index in range(len(SLEWS)):
                    tasks.append((info.name, "row", pool.submit(
                        characterise_row, info.name, ports, arc, index, header, text, corner.vdd,
                        folder / f"{arc.name}_slew{index}")))
        done = [(name, kind, task.result()) for name, kind, task in tasks]

    models = []
    for info, inputs, outputs, found, ports, text in plans:
        leakage = next(result for name, kind, result in done if name == info.name and kind == "leakage")
        rows = [result for name, kind, result in done if name == info.name and kind == "row"]
        for row in rows:
            remove_leakage(row, leakage)
        hidden = {}
        for name, kind, (edge, energies) in [item for item in done if item[0] == info.name and item[1] == "hidden"]:
            side = dict(edge.state)
            static = (state_power(leakage, {**side, edge.pin: False}) +
                      state_power(leakage, {**side, edge.pin: True})) / 2
            hidden[edge] = [(rise - static * rise_window, fall - static * fall_window)
                            for rise, rise_window, fall, fall_window in energies]
        models.append(Model(info.name, info.kind, area(info.name, lef_folder), inputs, outputs,
                            leakage, rows, hidden))
    return models


# tables

def grid(rows, members, direction, figure):
    """A 7 x 7 table of one figure, each point from the side state with the slowest delay there."""
    table = []
    for index in range(len(SLEWS)):
        line = []
        for k in range(len(LOADS)):
            candidates = [getattr(row, direction)[k] for row in rows
                          if row.slew_index == index and row.arc in members]
            if len(candidates) != len({arc.state for arc in members}):
                raise CharError(f"{members[0].pin} to {members[0].output}: {len(candidates)} of "
                                f"{len(members)} side states at slew {SLEWS[index]:g} ns")
            slowest = max(candidates, key=lambda edge: edge.delay)
            if figure == "energy":
                line.append(sum(edge.energy for edge in candidates) / len(candidates))
            else:
                line.append(getattr(slowest, figure))
        table.append(line)
    return table


def pin_capacitance(model, pin, direction):
    values = [getattr(row, direction)[0].input_capacitance for row in model.rows
              if row.arc.pin == pin and row.slew_index == CAPACITANCE_SLEW]
    return sum(values) / len(values) if values else None


# Liberty

def library_name(corner):
    return f"vtt_{corner.name}"


def write_liberty(models, corner, command):
    w = liberty.Writer()
    w.line(f"/* Generated by {command} from the netlists of signoff extract; do not edit. */")
    w.open("library", library_name(corner))
    w.attribute("comment", f"VTT cells, {corner.process} {corner.vdd:g} V {corner.temp:g} C", quote=True)
    w.attribute("delay_model", "table_lookup")
    w.attribute("time_unit", "1ns", quote=True)
    w.attribute("voltage_unit", "1V", quote=True)
    w.attribute("current_unit", "1uA", quote=True)
    w.attribute("pulling_resistance_unit", "1kohm", quote=True)
    w.attribute("leakage_power_unit", "1nW", quote=True)
    w.line("capacitive_load_unit (1, pf);")
    w.attribute("nom_process", 1.0)
    w.attribute("nom_voltage", corner.vdd)
    w.attribute("nom_temperature", corner.temp)

    # thresholds and input waveform, which sign-off simulates again
    for edge in ("rise", "fall"):
        w.attribute(f"input_threshold_pct_{edge}", DELAY_LEVEL * 100)
        w.attribute(f"output_threshold_pct_{edge}", DELAY_LEVEL * 100)
        w.attribute(f"slew_lower_threshold_pct_{edge}", SLEW_LOW * 100)
        w.attribute(f"slew_upper_threshold_pct_{edge}", SLEW_HIGH * 100)
    w.attribute("slew_derate_from_library", 1.0)
    w.attribute("default_max_transition", SLEWS[-1])
    w.attribute("default_max_capacitance", LOADS[-1])

    w.open("operating_conditions", corner.name)
    w.attribute("process", 1.0)
    w.attribute("voltage", corner.vdd)
    w.attribute("temperature", corner.temp)
    w.close()
    w.attribute("default_operating_conditions", corner.name)
    w.line(f"voltage_map (VDD, {liberty.number(corner.vdd)});")
    w.line("voltage_map (VSS, 0);")

    table_template(w, "lu_table_template", DELAY_TEMPLATE, ("input_net_transition", SLEWS),
                   ("total_output_net_capacitance", LOADS))
    table_template(w, "power_lut_template", HIDDEN_TEMPLATE, ("input_transition_time", SLEWS))
    table_template(w, "power_lut_template", ENERGY_TEMPLATE, ("input_transition_time", SLEWS),
                   ("total_output_net_capacitance", LOADS))

    for model in models:
        write_cell(w, model)
    w.close()
    return w.text()


def table_template(w, kind, name, *axes):
    w.open(kind, name)
    for number, (variable, _) in enumerate(axes, 1):
        w.attribute(f"variable_{number}", variable)
    for number, (_, index) in enumerate(axes, 1):
        w.line(f"index_{number} ({liberty.quoted_list(index)});")
    w.close()


def write_cell(w, model):
    w.open("cell", model.name)
    w.attribute("area", round(model.area, 6))
    if model.kind == "fill":
        w.attribute("is_filler_cell", True)
    if model.kind in ("fill", "tap"):
        w.attribute("dont_touch", True)
        w.attribute("dont_use", True)
    nanowatts = [(state, power * 1e9) for state, power in model.leakage]
    w.attribute("cell_leakage_power", sum(p for _, p in nanowatts) / len(nanowatts))
    if model.inputs:
        for state, power in nanowatts:
            w.open("leakage_power", "")
            w.attribute("when", logic.condition(state), quote=True)
            w.attribute("value", power)
            w.close()
    for net, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        w.open("pg_pin", net)
        w.attribute("pg_type", kind)
        w.attribute("voltage_name", net)
        w.close()

    for pin in model.inputs:
        w.open("pin", pin)
        w.attribute("direction", "input")
        w.attribute("related_power_pin", "VDD", quote=True)
        w.attribute("related_ground_pin", "VSS", quote=True)
        rise = pin_capacitance(model, pin, "rise")
        fall = pin_capacitance(model, pin, "fall")
        if rise is None or fall is None:
            raise CharError(f"{model.name}: no arc measured the capacitance of {pin}")
        w.attribute("capacitance", (rise + fall) / 2 * 1e12)
        w.attribute("rise_capacitance", rise * 1e12)
        w.attribute("fall_capacitance", fall * 1e12)
        w.attribute("max_transition", SLEWS[-1])
        # An input edge that moves no output still switches inner nodes, so each side state that
        # holds the outputs has its own energy.
        for edge in [edge for edge in model.hidden if edge.pin == pin]:
            w.open("internal_power", "")
            w.attribute("when", edge.condition(), quote=True)
            for kind, part in (("rise_power", 0), ("fall_power", 1)):
                w.table(kind, HIDDEN_TEMPLATE, SLEWS, None, [[energies[part] * 1e12 for energies in model.hidden[edge]]])
            w.close()
        w.close()

    found = [row.arc for row in model.rows]
    for output, node in model.outputs.items():
        w.open("pin", output)
        w.attribute("direction", "output")
        w.attribute("function", node.liberty(), quote=True)
        w.attribute("related_power_pin", "VDD", quote=True)
        w.attribute("related_ground_pin", "VSS", quote=True)
        w.attribute("max_capacitance", LOADS[-1])
        w.attribute("max_transition", SLEWS[-1])
        groups = [group for group in timing_groups(dict.fromkeys(found)) if group[0] == output]
        for _, pin, positive, when, members in groups:
            w.open("timing", "")
            w.attribute("related_pin", pin, quote=True)
            w.attribute("timing_sense", "positive_unate" if positive else "negative_unate")
            w.attribute("timing_type", "combinational")
            if when:
                w.attribute("when", when, quote=True)
                w.attribute("sdf_cond", when, quote=True)
            for kind, direction, figure, scale in (("cell_rise", "rise", "delay", 1e9),
                                                  ("rise_transition", "rise", "slew", 1e9),
                                                  ("cell_fall", "fall", "delay", 1e9),
                                                  ("fall_transition", "fall", "slew", 1e9)):
                rows = grid(model.rows, members, direction, figure)
                w.table(kind, DELAY_TEMPLATE, SLEWS, LOADS, [[v * scale for v in r] for r in rows])
            w.close()
        for _, pin, positive, when, members in groups:
            w.open("internal_power", "")
            w.attribute("related_pin", pin, quote=True)
            if when:
                w.attribute("when", when, quote=True)
            for kind, direction in (("rise_power", "rise"), ("fall_power", "fall")):
                rows = grid(model.rows, members, direction, "energy")
                w.table(kind, ENERGY_TEMPLATE, SLEWS, LOADS, [[v * 1e12 for v in r] for r in rows])
            w.close()
        w.close()
    w.close()


# command

def characterisable(names=None):
    cells = library.load()
    chosen = [library.cell(name) for name in names] if names else list(cells.values())
    ready, skipped = [], []
    for info in chosen:
        if info.pins_by_kind()[2]:
            skipped.append(info.name)
        else:
            ready.append(info)
    return ready, skipped


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vtt.char", description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells to characterise (default: every cell it can)")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--output", type=Path, help="the Liberty file (default build/liberty/vtt_CORNER.lib)")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        table = ngspice.corners()
        if args.corner not in table:
            raise CharError(f"unknown corner '{args.corner}'; the corners are {', '.join(table)}")
        corner = table[args.corner]
        ready, skipped = characterisable(args.cells)
        if args.cells and skipped:
            raise CharError(f"{', '.join(skipped)} has a three-state or bidirectional pin, "
                            f"which the characteriser does not handle yet")
        for name in skipped:
            print(f"vtt.char: {name} is left out, as three-state outputs are not characterised yet")
        models = characterise(ready, corner, max(1, args.jobs))
        output = args.output or LIBERTY / f"{library_name(corner)}.lib"
        output.parent.mkdir(parents=True, exist_ok=True)
        command = f"python -m vtt.char --corner {corner.name}"
        output.write_text(write_liberty(models, corner, command))
    except (CharError, BenchError, library.LibraryError, logic.LogicError, OSError) as error:
        print(f"vtt.char: {error}", file=sys.stderr)
        return 2
    decks = sum(len(model.rows) + len(model.hidden) + 1 for model in models)
    print(f"vtt.char: wrote {output} with {len(models)} cells from {decks} decks "
          f"in {time.monotonic() - started:.0f} s on {args.jobs} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
