"""Reads and writes the Liberty syntax: groups, simple attributes and complex attributes."""

import re

TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.DOTALL)


class LibertyError(ValueError):
    pass


class Group:
    def __init__(self, kind, args=(), line=0):
        self.kind = kind
        self.args = list(args)
        self.attributes = {}
        self.complex = {}
        self.groups = []
        self.line = line

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name=None):
        for group in self.groups:
            if group.kind == kind and (name is None or group.name == name):
                return group
        return None

    def get(self, attribute, default=None):
        return self.attributes.get(attribute, default)

    def number(self, attribute):
        value = self.attributes.get(attribute)
        if value is None:
            raise LibertyError(f"{self.kind} ({self.name}) at line {self.line} has no {attribute}")
        try:
            return float(value)
        except ValueError:
            raise LibertyError(f"{self.kind} ({self.name}) at line {self.line}: {attribute} is "
                               f"'{value}', not a number") from None


def _tokens(text):
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise LibertyError(f"line {line}: cannot read '{text[position:position + 20]}'")
        token = match.group(0)
        position = match.end()
        if not (token.isspace() or token.startswith("/*") or token.startswith("//") or token == "\\\n"):
            yield token, line
        line += token.count("\n")


def _unquote(token):
    return token[1:-1].replace("\\\n", "") if token.startswith('"') else token


def parse(text):
    """The top group of a Liberty text, usually the library."""
    tokens = list(_tokens(text))
    position = 0

    def peek(offset=0):
        index = position + offset
        return tokens[index] if index < len(tokens) else (None, tokens[-1][1] if tokens else 0)

    def expect(value):
        nonlocal position
        token, line = peek()
        if token != value:
            raise LibertyError(f"line {line}: expected '{value}', found '{token}'")
        position += 1

    def arguments():
        nonlocal position
        expect("(")
        values = []
        while peek()[0] != ")":
            token, line = peek()
            if token is None or token in "{};:":
                raise LibertyError(f"line {line}: unfinished argument list")
            if token != ",":
                values.append(_unquote(token))
            position += 1
        expect(")")
        return values

    def body(group):
        nonlocal position
        while True:
            token, line = peek()
            if token is None:
                raise LibertyError(f"line {line}: group {group.kind} ({group.name}) is not closed")
            if token == "}":
                position += 1
                return
            position += 1
            following = peek()[0]
            if following == ":":
                position += 1
                value, value_line = peek()
                if value is None or value in "{}();:":
                    raise LibertyError(f"line {value_line}: attribute {token} has no value")
                position += 1
                group.attributes[token] = _unquote(value)
                if peek()[0] == ";":
                    position += 1
            elif following == "(":
                values = arguments()
                if peek()[0] == "{":
                    position += 1
                    child = Group(token, values, line)
                    body(child)
                    group.groups.append(child)
                else:
                    group.complex.setdefault(token, []).append(values)
                    if peek()[0] == ";":
                        position += 1
            else:
                raise LibertyError(f"line {line}: '{token}' is neither an attribute nor a group")

    token, line = peek()
    if token is None:
        raise LibertyError("an empty Liberty text")
    position += 1
    top = Group(token, arguments(), line)
    expect("{")
    body(top)
    if position != len(tokens):
        raise LibertyError(f"line {peek()[1]}: text after the closing brace")
    return top


def read(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}") from None
    try:
        return parse(text)
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None


def numbers(values):
    """The numbers of an index or values attribute, one list per quoted row."""
    rows = []
    for value in values:
        try:
            rows.append([float(word) for word in value.replace(",", " ").split()])
        except ValueError:
            raise LibertyError(f"'{value}' is not a list of numbers") from None
    return rows


def table(group):
    """index_1, index_2 and the rows of a delay or power table. A table of one index has one row."""
    values = group.complex.get("values")
    if not values:
        raise LibertyError(f"{group.kind} at line {group.line} has no values")
    rows = numbers(values[0])
    index_1 = numbers(group.complex["index_1"][0])[0] if "index_1" in group.complex else None
    index_2 = numbers(group.complex["index_2"][0])[0] if "index_2" in group.complex else None
    if index_2 is not None:
        fits = index_1 is not None and len(rows) == len(index_1) and all(len(row) == len(index_2) for row in rows)
    else:
        fits = index_1 is None or len(rows) == 1 and len(rows[0]) == len(index_1)
    if not fits:
        raise LibertyError(f"{group.kind} at line {group.line}: the values do not fit the indexes")
    return index_1, index_2, rows


def own_capacitance(pin, edge):
    """An output pin's own capacitance for its rising or falling edge, 0 where it has none. A timer
    counts it in the load of the pin's net, so a table of that edge is indexed by the load outside
    the cell plus this."""
    for attribute in (f"{edge}_capacitance", "capacitance"):
        if pin.get(attribute) is not None:
            return pin.number(attribute)
    return 0.0


def table_edge(kind):
    """The output edge of a delay, transition or power table."""
    if kind.startswith("cell_rise") or kind.startswith("rise_"):
        return "rise"
    if kind.startswith("cell_fall") or kind.startswith("fall_"):
        return "fall"
    raise LibertyError(f"a {kind} table has no output edge")


# writing

def number(value):
    return f"{value:.6g}"


def quoted_list(values):
    return '"' + ", ".join(number(v) for v in values) + '"'


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def attribute(self, name, value, quote=False):
        if isinstance(value, float):
            value = number(value)
        elif isinstance(value, bool):
            value = "true" if value else "false"
        self.line(f'{name} : "{value}";' if quote else f"{name} : {value};")

    def open(self, kind, *args):
        self.line(f"{kind} ({', '.join(str(a) for a in args)}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def table(self, kind, template, index_1, index_2, rows):
        self.open(kind, template)
        self.line(f"index_1 ({quoted_list(index_1)});")
        if index_2 is not None:
            self.line(f"index_2 ({quoted_list(index_2)});")
        body = ", \\\n".join("  " * (self.depth + 1) + quoted_list(row) for row in rows)
        self.line("values ( \\")
        self.lines.append(body + " \\")
        self.line(");")
        self.close()

    def text(self):
        return "\n".join(self.lines) + "\n"
