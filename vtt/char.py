"""Characterises cells on their extracted netlists and writes the corner's Liberty file."""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from vtt import ROOT, BenchError, lef, liberty, library, logic, ngspice, spice
from vtt.arcs import CharError, arcs, functions, hidden_edges, switches, timing_groups
from vtt.decks import CAPACITANCE_SLEW, DELAY_LEVEL, LOADS, SLEW_HIGH, SLEW_LOW, SLEWS
from vtt.measure import (characterise_hidden, characterise_leakage, characterise_off_capacitance, characterise_release,
                         characterise_row, characterise_switch, remove_leakage, state_power)

BUILD = ROOT / "build"
LIBERTY = BUILD / "liberty"
RUNS = BUILD / "char"

DELAY_TEMPLATE = "delay_7x7"
RELEASE_TEMPLATE = "delay_7"
ENERGY_TEMPLATE = "energy_7x7"
HIDDEN_TEMPLATE = "energy_7"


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
    switch_rows: list = field(default_factory=list)
    releases: dict = field(default_factory=dict)
    off_capacitance: dict = field(default_factory=dict)


# runs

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
        plans.append((info, inputs, outputs, ports, text))

    done = {info.name: {} for info, *_ in plans}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for info, inputs, outputs, ports, text in plans:
            folder = Path(runs) / corner.name / info.name
            cell = (info.name, ports)
            tasks = done[info.name]
            tasks["leakage"] = [pool.submit(characterise_leakage, *cell, inputs, header, text, corner.vdd,
                                            folder / "leakage", outputs)]
            tasks["hidden"] = [pool.submit(characterise_hidden, *cell, edge, header, text, corner.vdd,
                                           folder / edge.name) for edge in hidden_edges(inputs, outputs)]
            tasks["rows"] = [pool.submit(characterise_row, *cell, arc, index, header, text, corner.vdd,
                                         folder / f"{arc.name}_slew{index}")
                             for arc in arcs(inputs, outputs) for index in range(len(SLEWS))]
            found = switches(inputs, outputs)
            tasks["switch_rows"] = [pool.submit(characterise_switch, *cell, switch, index, header, text, corner.vdd,
                                                folder / f"{switch.name}_slew{index}")
                                    for switch in found for index in range(len(SLEWS))]
            tasks["releases"] = [pool.submit(characterise_release, *cell, switch, header, text, corner.vdd,
                                             folder / f"{switch.name}_release") for switch in found]
            tasks["off_capacitance"] = [
                pool.submit(characterise_off_capacitance, *cell, output, floating, header, text, corner.vdd,
                            folder / f"{output}_off")
                for output, function in outputs.items()
                if (floating := [state for state in logic.states(inputs) if function.value(state) is None])]
        for tasks in done.values():
            for kind, futures in tasks.items():
                tasks[kind] = [future.result() for future in futures]

    models = []
    for info, inputs, outputs, ports, text in plans:
        results = done[info.name]
        leakage = results["leakage"][0]
        for row in results["rows"] + results["switch_rows"]:
            remove_leakage(row, leakage)
        hidden = {}
        for edge, energies in results["hidden"]:
            side = dict(edge.state)
            static = (state_power(leakage, {**side, edge.pin: False}) +
                      state_power(leakage, {**side, edge.pin: True})) / 2
            hidden[edge] = [(rise - static * rise_window, fall - static * fall_window)
                            for rise, rise_window, fall, fall_window in energies]
        models.append(Model(info.name, info.kind, area(info.name, lef_folder), inputs, outputs, leakage,
                            results["rows"], hidden, results["switch_rows"], dict(results["releases"]),
                            dict(results["off_capacitance"])))
    return models


def area(name, lef_folder=BUILD / "lef"):
    try:
        width, height = lef.size(Path(lef_folder) / f"{name}.lef", name)
    except lef.LefError as error:
        raise CharError(f"{error}; run make cells first") from None
    return width * height


# tables

def grid(rows, members, direction, figure):
    """A 7 x 7 table of one figure, each point from the side state with the slowest delay there."""
    table = []
    for index in range(len(SLEWS)):
        line = []
        for k in range(len(LOADS)):
            candidates = [getattr(row, direction)[k] for row in rows
                          if row.slew_index == index and row.held in members]
            if len(candidates) != len({held.state for held in members}):
                raise CharError(f"{members[0].pin} to {members[0].output}: {len(candidates)} of "
                                f"{len(members)} side states at slew {SLEWS[index]:g} ns")
            slowest = max(candidates, key=lambda edge: edge.delay)
            if figure == "energy":
                line.append(sum(edge.energy for edge in candidates) / len(candidates))
            else:
                line.append(getattr(slowest, figure))
        table.append(line)
    return table


def release_grid(releases, members):
    """The disable delay at each slew, from the side state that lets go last."""
    missing = [switch for switch in members if switch not in releases]
    if missing:
        raise CharError(f"{missing[0].pin} to {missing[0].output}: no disable delay in the side state "
                        f"{missing[0].condition()}")
    return [max(releases[switch][index] for switch in members) for index in range(len(SLEWS))]


def pin_capacitance(model, pin, direction):
    """The mean over side states of the input's charge over swing on its `direction` edge."""
    values = [row.input_edges(0)[direction].input_capacitance for row in model.rows + model.switch_rows
              if row.held.pin == pin and row.slew_index == CAPACITANCE_SLEW]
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
    table_template(w, "lu_table_template", RELEASE_TEMPLATE, ("input_net_transition", SLEWS))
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
        write_input(w, model, pin)
    for output in model.outputs:
        write_output(w, model, output)
    w.close()


def write_input(w, model, pin):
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

    # A disable edge leaves its output floating, which has no edge to carry the energy, so the
    # energy stands on the input's own edge in each side state. Its enable edge is the output's.
    for switch in dict.fromkeys(row.switch for row in model.switch_rows if row.switch.pin == pin):
        rows = sorted((row for row in model.switch_rows if row.switch == switch), key=lambda row: row.slew_index)
        w.open("internal_power", "")
        w.attribute("when", switch.condition(), quote=True)
        w.table("fall_power" if switch.on else "rise_power", HIDDEN_TEMPLATE, SLEWS, None,
                [[row.disable[0].energy * 1e12 for row in rows]])
        w.close()
    w.close()


def load_index(model, output, edge):
    """The load index of the output's tables for a rising or falling output, in pF.

    A timer counts a three-state output's own capacitance in the load of its net, so the tables of
    such an output are indexed by the whole load, the decks' load outside the cell plus the pin's
    capacitance for that edge, as the kit indexes its own three-state outputs."""
    if model.outputs[output].off is None:
        return LOADS
    if output not in model.off_capacitance:
        raise CharError(f"{model.name}: the capacitance of {output} with the driver off was not measured")
    own = model.off_capacitance[output][0 if edge == "rise" else 1] * 1e12
    return tuple(load + own for load in LOADS)


def write_output(w, model, output):
    function = model.outputs[output]
    index = {edge: load_index(model, output, edge) for edge in ("rise", "fall")}
    w.open("pin", output)
    w.attribute("direction", "output")
    w.attribute("function", function.node.liberty(), quote=True)
    if function.off is not None:
        w.attribute("three_state", function.off.liberty(), quote=True)
        rise, fall = model.off_capacitance[output]
        w.attribute("capacitance", (rise + fall) / 2 * 1e12)
        w.attribute("rise_capacitance", rise * 1e12)
        w.attribute("fall_capacitance", fall * 1e12)
    w.attribute("related_power_pin", "VDD", quote=True)
    w.attribute("related_ground_pin", "VSS", quote=True)
    w.attribute("min_capacitance", LOADS[0])
    w.attribute("max_capacitance", LOADS[-1])
    w.attribute("max_transition", SLEWS[-1])

    groups = [group for group in timing_groups(dict.fromkeys(row.arc for row in model.rows)) if group[0] == output]
    for _, pin, positive, when, members in groups:
        w.open("timing", "")
        w.attribute("related_pin", pin, quote=True)
        w.attribute("timing_sense", "positive_unate" if positive else "negative_unate")
        w.attribute("timing_type", "combinational")
        if when:
            w.attribute("when", when, quote=True)
            w.attribute("sdf_cond", when, quote=True)
        for kind, direction, figure in (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "slew"),
                                        ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "slew")):
            rows = grid(model.rows, members, direction, figure)
            w.table(kind, DELAY_TEMPLATE, SLEWS, index[direction], [[v * 1e9 for v in r] for r in rows])
        w.close()

    switched = {}
    for row in model.switch_rows:
        if row.switch.output == output:
            switched.setdefault(row.switch.pin, {})[row.switch] = None
    for pin, members in switched.items():
        write_enable(w, model, pin, list(members), index)
        write_disable(w, model, pin, list(members))

    for _, pin, positive, when, members in groups:
        w.open("internal_power", "")
        w.attribute("related_pin", pin, quote=True)
        if when:
            w.attribute("when", when, quote=True)
        for kind, direction in (("rise_power", "rise"), ("fall_power", "fall")):
            rows = grid(model.rows, members, direction, "energy")
            w.table(kind, ENERGY_TEMPLATE, SLEWS, index[direction], [[v * 1e12 for v in r] for r in rows])
        w.close()
    for pin, members in switched.items():
        w.open("internal_power", "")
        w.attribute("related_pin", pin, quote=True)
        for kind, level, edge in (("rise_power", True, "rise"), ("fall_power", False, "fall")):
            if sending := [switch for switch in members if switch.level == level]:
                rows = grid(model.switch_rows, sending, "enable", "energy")
                w.table(kind, ENERGY_TEMPLATE, SLEWS, index[edge], [[v * 1e12 for v in r] for r in rows])
        w.close()
    w.close()


def write_enable(w, model, pin, members, index):
    """The enable arc, which drives the output from the other rail to the level it is sent."""
    w.open("timing", "")
    w.attribute("related_pin", pin, quote=True)
    w.attribute("timing_sense", "positive_unate" if members[0].on else "negative_unate")
    w.attribute("timing_type", "three_state_enable")
    for level, edge in ((True, "rise"), (False, "fall")):
        if sending := [switch for switch in members if switch.level == level]:
            for kind, figure in ((f"cell_{edge}", "delay"), (f"{edge}_transition", "slew")):
                rows = grid(model.switch_rows, sending, "enable", figure)
                w.table(kind, DELAY_TEMPLATE, SLEWS, index[edge], [[v * 1e9 for v in r] for r in rows])
    w.close()


def write_disable(w, model, pin, members):
    """The disable arc, whose rise is 0 to Z and fall 1 to Z. Its delay does not depend on the load.
    The output is not driven after it, so its transition tables hold zeros, which OpenSTA needs to
    find and which never set the output's worst slew."""
    w.open("timing", "")
    w.attribute("related_pin", pin, quote=True)
    w.attribute("timing_sense", "negative_unate" if members[0].on else "positive_unate")
    w.attribute("timing_type", "three_state_disable")
    for level, edge in ((False, "rise"), (True, "fall")):
        if sending := [switch for switch in members if switch.level == level]:
            delays = release_grid(model.releases, sending)
            w.table(f"cell_{edge}", RELEASE_TEMPLATE, SLEWS, None, [[delay * 1e9 for delay in delays]])
            w.table(f"{edge}_transition", RELEASE_TEMPLATE, SLEWS, None, [[0.0] * len(SLEWS)])
    w.close()


# command

def chosen(names=None):
    """The named cells, or every cell of the library."""
    return [library.cell(name) for name in names] if names else list(library.load().values())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vtt.char", description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells to characterise (default: every cell)")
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
        models = characterise(chosen(args.cells), corner, max(1, args.jobs))
        output = args.output or LIBERTY / f"{library_name(corner)}.lib"
        output.parent.mkdir(parents=True, exist_ok=True)
        command = f"python -m vtt.char --corner {corner.name}"
        output.write_text(write_liberty(models, corner, command))
    except (CharError, BenchError, library.LibraryError, logic.LogicError, OSError) as error:
        print(f"vtt.char: {error}", file=sys.stderr)
        return 2
    decks = sum(len(model.rows) + len(model.hidden) + len(model.switch_rows) + len(model.releases)
                + len(model.off_capacitance) + 1 for model in models)
    print(f"vtt.char: wrote {output} with {len(models)} cells from {decks} decks "
          f"in {time.monotonic() - started:.0f} s on {args.jobs} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
