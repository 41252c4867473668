"""The arcs of a cell's function: which input edges move which outputs, and in which side states."""

from dataclasses import dataclass

from vtt import logic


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


@dataclass(frozen=True)
class Hidden(Held):
    """An input edge that moves no output."""
    pin: str
    state: tuple

    @property
    def name(self):
        return f"{self.pin}_hidden{self.side()}"


@dataclass(frozen=True)
class Switch(Held):
    """An input edge that turns a three-state output on, sending `level`, and back off. `on` is
    the pin's level that turns it on."""
    output: str
    pin: str
    state: tuple
    on: bool
    level: bool

    @property
    def name(self):
        return f"{self.pin}_{self.output}{self.side()}"


# functions and arcs

def functions(info):
    """The inputs, and each output's logic.Output, in the cell's pin order."""
    inputs, outputs, others = info.pins_by_kind()
    floating = [pin for pin in others if info.pins[pin] == "tristate"]
    both = [pin for pin in others if pin not in floating]
    if both:
        raise CharError(f"{info.name}: {', '.join(both)} is a bidirectional pin, "
                        f"which the characteriser does not handle")
    driven = [pin for pin in info.pins if pin in outputs or pin in floating]
    if not driven:
        return inputs, {}
    found = {}
    for text in info.function.split(";"):
        output, function = logic.parse_output(text, inputs, driven)
        if (function.off is not None) != (output in floating):
            kind = "a three-state output" if output in floating else "an output that is always driven"
            raise CharError(f"{info.name}: '{text.strip()}' does not fit {output}, which is {kind}")
        found[output] = function
    missing = [pin for pin in driven if pin not in found]
    if missing:
        raise CharError(f"{info.name}: the function gives no value for {', '.join(missing)}")
    return inputs, {pin: found[pin] for pin in driven}


def _edges(inputs, outputs):
    """Each output, input pin and side state, with the output's value for the pin low and high."""
    for output, function in outputs.items():
        for pin in inputs:
            side = [name for name in inputs if name != pin]
            for state in logic.states(side):
                yield output, pin, state, function.value({**state, pin: False}), function.value({**state, pin: True})


def arcs(inputs, outputs):
    found = []
    for output, pin, state, low, high in _edges(inputs, outputs):
        if None not in (low, high) and low != high:
            found.append(Arc(output, pin, tuple(state.items()), high))
    return found


def switches(inputs, outputs):
    """The edges that turn a three-state output on or off."""
    found = []
    for output, pin, state, low, high in _edges(inputs, outputs):
        if (low is None) != (high is None):
            found.append(Switch(output, pin, tuple(state.items()), on=low is None, level=high if low is None else low))
    return found


def hidden_edges(inputs, outputs):
    found = []
    for pin in inputs:
        side = [name for name in inputs if name != pin]
        for state in logic.states(side):
            if all(function.value({**state, pin: False}) == function.value({**state, pin: True})
                   for function in outputs.values()):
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
