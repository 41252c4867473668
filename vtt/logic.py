"""Boolean functions of cells/library.yaml, written as `OUT = EXPR`, or for a three-state output
as `OUT = EXPR when COND = 0, else OUT floats`."""

import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")
OPERATORS = "!&|^?:()"
THREE_STATE = re.compile(r"^\s*(\w+)\s*=\s*(.+?)\s+when\s+(.+?)\s*,\s*else\s+(\w+)\s+floats\s*$")


class LogicError(ValueError):
    pass


class Node:
    """One operator of a parsed expression; kind is name, const, not, and, or, xor or mux."""

    def __init__(self, kind, *args):
        self.kind = kind
        self.args = args

    def evaluate(self, values):
        kind, args = self.kind, self.args
        if kind == "name":
            if args[0] not in values:
                raise LogicError(f"no value for {args[0]}")
            return bool(values[args[0]])
        if kind == "const":
            return args[0]
        if kind == "not":
            return not args[0].evaluate(values)
        if kind == "and":
            return all(arg.evaluate(values) for arg in args)
        if kind == "or":
            return any(arg.evaluate(values) for arg in args)
        if kind == "xor":
            return args[0].evaluate(values) != args[1].evaluate(values)
        select, high, low = args
        return high.evaluate(values) if select.evaluate(values) else low.evaluate(values)

    def names(self):
        if self.kind == "name":
            return {self.args[0]}
        if self.kind == "const":
            return set()
        return set().union(*(arg.names() for arg in self.args))

    def liberty(self):
        """Liberty's function syntax, with the select written out as two products."""
        kind, args = self.kind, self.args
        if kind == "name":
            return args[0]
        if kind == "const":
            return "1" if args[0] else "0"
        if kind == "not":
            return "!" + _wrap(args[0], args[0].liberty())
        if kind == "mux":
            select, high, low = args
            return f"({_wrap(select, select.liberty())}&{_wrap(high, high.liberty())})" \
                   f"|(!{_wrap(select, select.liberty())}&{_wrap(low, low.liberty())})"
        joint = {"and": "&", "or": "|", "xor": "^"}[kind]
        return joint.join(_wrap(arg, arg.liberty()) for arg in args)

    def verilog(self):
        kind, args = self.kind, self.args
        if kind == "name":
            return args[0]
        if kind == "const":
            return "1'b1" if args[0] else "1'b0"
        if kind == "not":
            return "~" + _wrap(args[0], args[0].verilog())
        if kind == "mux":
            return " ? ".join([_wrap(args[0], args[0].verilog()), _wrap(args[1], args[1].verilog())]) \
                + " : " + _wrap(args[2], args[2].verilog())
        joint = {"and": " & ", "or": " | ", "xor": " ^ "}[kind]
        return joint.join(_wrap(arg, arg.verilog()) for arg in args)


def _wrap(node, text):
    return text if node.kind in ("name", "const", "not") else f"({text})"


class _Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = []
        for match in TOKEN.finditer(text):
            name, const, other = match.groups()
            if name:
                self.tokens.append(("name", name))
            elif const:
                self.tokens.append(("const", const == "1"))
            elif other and not other.isspace():
                if other not in OPERATORS:
                    raise LogicError(f"'{text}': unexpected character '{other}'")
                self.tokens.append(("op", other))
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self, op=None):
        token = self.peek()
        if token[0] is None or (op is not None and token != ("op", op)):
            wanted = f"'{op}'" if op else "an operand"
            raise LogicError(f"'{self.text}': expected {wanted}")
        self.position += 1
        return token

    def expression(self):
        node = self.binary(0)
        if self.peek() == ("op", "?"):
            self.take("?")
            high = self.expression()
            self.take(":")
            low = self.expression()
            node = Node("mux", node, high, low)
        return node

    LEVELS = (("|", "or"), ("^", "xor"), ("&", "and"))

    def binary(self, level):
        if level == len(self.LEVELS):
            return self.unary()
        op, kind = self.LEVELS[level]
        args = [self.binary(level + 1)]
        while self.peek() == ("op", op):
            self.take(op)
            args.append(self.binary(level + 1))
        if len(args) == 1:
            return args[0]
        if kind == "xor":
            node = args[0]
            for arg in args[1:]:
                node = Node("xor", node, arg)
            return node
        return Node(kind, *args)

    def unary(self):
        if self.peek() == ("op", "!"):
            self.take("!")
            return Node("not", self.unary())
        if self.peek() == ("op", "("):
            self.take("(")
            node = self.expression()
            self.take(")")
            return node
        kind, value = self.take()
        if kind not in ("name", "const"):
            raise LogicError(f"'{self.text}': expected an operand, found '{value}'")
        return Node(kind, value)


def parse(text):
    parser = _Parser(text)
    if not parser.tokens:
        raise LogicError("an empty expression")
    node = parser.expression()
    if parser.position != len(parser.tokens):
        raise LogicError(f"'{text}': unexpected '{parser.peek()[1]}'")
    return node


def parse_function(text, inputs, outputs):
    """Splits 'OUT = EXPR' and checks that EXPR reads only the cell's inputs."""
    left, equals, right = text.partition("=")
    output = left.strip()
    if not equals or output not in outputs:
        raise LogicError(f"'{text}': expected one of {', '.join(outputs) or 'no outputs'} = expression")
    node = parse(right)
    unknown = node.names() - set(inputs)
    if unknown:
        raise LogicError(f"'{text}': {', '.join(sorted(unknown))} is not an input of the cell")
    return output, node


class Output:
    """An output's function and, for a three-state output, the condition under which it floats."""

    def __init__(self, node, off=None):
        self.node = node
        self.off = off

    def value(self, values):
        """True or False, or None where the output floats."""
        if self.off is not None and self.off.evaluate(values):
            return None
        return self.node.evaluate(values)


def parse_output(text, inputs, outputs):
    """Either form of an output's function, as (output, Output)."""
    match = THREE_STATE.match(text)
    if not match:
        output, node = parse_function(text, inputs, outputs)
        return output, Output(node)
    output, expression, condition, floating = match.groups()
    if floating != output:
        raise LogicError(f"'{text}': {output} is driven and {floating} floats")
    output, node = parse_function(f"{output} = {expression}", inputs, outputs)
    compared, equals, level = condition.rpartition("=")
    if not equals:
        compared, level = condition, "1"
    if level.strip() not in ("0", "1"):
        raise LogicError(f"'{text}': the condition compares with {level.strip()!r}, not 0 or 1")
    enable = parse(compared)
    unknown = enable.names() - set(inputs)
    if unknown:
        raise LogicError(f"'{text}': {', '.join(sorted(unknown))} is not an input of the cell")
    off = enable if level.strip() == "0" else Node("not", enable)
    return output, Output(node, off)


def states(names):
    """Every assignment of the names, the first name slowest."""
    for values in itertools.product((False, True), repeat=len(names)):
        yield dict(zip(names, values))


def condition(state):
    """A state as a Liberty `when` expression, such as A0&!A1."""
    return "&".join(name if value else "!" + name for name, value in state.items())
