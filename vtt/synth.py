"""Synthesises the bus block with Yosys and checks that its netlist holds only cells of the library."""

import argparse
import re
import shlex
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from vtt import ROOT, liberty, library, shown

SCRIPT = ROOT / "block" / "synth.ys"
NETLIST = ROOT / "build" / "block" / "bus_synth.v"

# netlist grammar of write_verilog -noattr -noexpr
NAME = r"\\\S+|[A-Za-z_][\w$]*"
NET = re.compile(r"(?:\s+|\\\S+(?:\s|$)|[A-Za-z_][\w$]*|\[\d+(?::\d+)?\]|\d+'[sS]?[bodhBODH][\w?]+|\d+|[{},])+")
COMMENT = re.compile(r"/\*.*\*/")
MODULE = re.compile(rf"module\s+({NAME})\s*\((.*)\);")
DECLARATION = re.compile(rf"(?:input|output|inout|wire|reg)\s+(?:signed\s+)?(?:\[\d+:\d+\]\s*)?({NAME})\s*;")
ASSIGN = re.compile(r"assign\s+(.+?)\s*=\s*(.+?)\s*;")
INSTANCE = re.compile(rf"({NAME})\s+({NAME})\s*\(")
PARAMETERISED = re.compile(rf"({NAME})\s+#\(")
PARAMETER = re.compile(r"\.\w+\(.*\),?")
NAMED = re.compile(rf"\)\s*({NAME})\s*\(")
CONNECTION = re.compile(rf"\.({NAME})\((.*)\),?")

# read_liberty options that take a value
VALUED = {"-setattr"}


class SynthError(RuntimeError):
    pass


@dataclass(frozen=True)
class Library:
    listed: frozenset
    described: frozenset
    liberties: tuple


def bare(name):
    return name[1:].rstrip() if name.startswith("\\") else name


def instances(path):
    """Each instance of the netlist as (cell, name), in the order written."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SynthError(f"{shown(path)}: cannot read the netlist: {error.strerror}") from None

    found = []
    modules = 0
    state = "outside"
    cell = None
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line or COMMENT.fullmatch(line):
            continue

        problem = None
        if state == "outside":
            if MODULE.fullmatch(line):
                modules += 1
                state = "module"
            else:
                problem = "cannot read"
        elif state == "module":
            assign = ASSIGN.fullmatch(line)
            if line == "endmodule":
                state = "outside"
            elif DECLARATION.fullmatch(line):
                pass
            elif assign:
                # An assign may only connect nets. Logic written as an expression would escape the cell check.
                if not all(NET.fullmatch(side) for side in assign.groups()):
                    problem = "an assign that is not a plain connection"
            elif match := INSTANCE.fullmatch(line):
                found.append((bare(match.group(1)), bare(match.group(2))))
                state = "ports"
            elif match := PARAMETERISED.fullmatch(line):
                cell = bare(match.group(1))
                state = "parameters"
            else:
                problem = "cannot read"
        elif state == "parameters":
            if match := NAMED.fullmatch(line):
                found.append((cell, bare(match.group(1))))
                state = "ports"
            elif not PARAMETER.fullmatch(line):
                problem = "cannot read a parameter in"
        elif state == "ports":
            connection = CONNECTION.fullmatch(line)
            if line == ");":
                state = "module"
            elif not connection or connection.group(2) and not NET.fullmatch(connection.group(2)):
                problem = "cannot read a connection in"

        if problem:
            raise SynthError(f"{shown(path)} line {number}: {problem} '{line[:60]}'")

    if state != "outside":
        raise SynthError(f"{shown(path)}: ends inside a module, so the netlist is cut short")
    if not modules:
        raise SynthError(f"{shown(path)}: holds no module")
    if not found:
        raise SynthError(f"{shown(path)}: holds no instance, so there is nothing to check")
    return found


def liberties(script):
    """The Liberty files that a Yosys script reads, as it names them."""
    try:
        text = Path(script).read_text()
    except OSError as error:
        raise SynthError(f"{shown(script)}: cannot read the script: {error.strerror}") from None
    paths = []
    for line in text.splitlines():
        for command in line.split("#")[0].split(";"):
            try:
                words = shlex.split(command)
            except ValueError as error:
                raise SynthError(f"{shown(script)}: cannot read '{command.strip()}': {error}") from None
            if not words or words[0] != "read_liberty":
                continue
            skip = False
            for word in words[1:]:
                if skip:
                    skip = False
                elif word.startswith("-"):
                    skip = word in VALUED
                else:
                    paths.append(word)
    return paths


def library_of(script=SCRIPT, cells=library.DEFAULT):
    names = liberties(script)
    if not names:
        raise SynthError(f"{shown(script)} reads no Liberty, so its cells cannot be checked against one")
    described = set()
    for name in names:
        try:
            top = liberty.read(ROOT / name)
        except liberty.LibertyError as error:
            raise SynthError(str(error)) from None
        described.update(group.name for group in top.children("cell"))
    try:
        listed = library.load(cells)
    except library.LibraryError as error:
        raise SynthError(str(error)) from None
    return Library(frozenset(listed), frozenset(described), tuple(names))


def check(counts, cells):
    problems = []
    for cell, count in sorted(counts.items()):
        if cell not in cells.listed:
            problems.append(f"{count} instance(s) of {cell}, which is not a cell of the library")
        elif cell not in cells.described:
            problems.append(f"{cell} is in cells/library.yaml but not in {', '.join(cells.liberties)}")
    if problems:
        raise SynthError("; ".join(problems))


def synthesise(script=SCRIPT, netlist=NETLIST):
    Path(netlist).parent.mkdir(parents=True, exist_ok=True)

    # Remove the old netlist first, so that a script that writes nothing cannot pass on a stale file.
    Path(netlist).unlink(missing_ok=True)

    try:
        result = subprocess.run(["yosys", "-q", "-s", str(script)], cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise SynthError("yosys is not on PATH") from None
    if result.returncode != 0:
        tail = "\n".join((result.stderr or result.stdout).strip().splitlines()[-5:])
        raise SynthError(f"yosys failed on {shown(script)} with exit code {result.returncode}:\n{tail}")
    if not Path(netlist).is_file():
        raise SynthError(f"yosys wrote no netlist at {shown(netlist)}")


def run(script=SCRIPT, netlist=NETLIST, cells=library.DEFAULT):
    """Synthesise, then the count of each cell in the netlist, all of them library cells."""
    library_cells = library_of(script, cells)
    synthesise(script, netlist)
    counts = Counter(cell for cell, _ in instances(netlist))
    check(counts, library_cells)
    return counts


def table(counts):
    width = max(len(cell) for cell in [*counts, "total"])
    lines = [f"{'cell':<{width}}  count"]
    lines += [f"{cell:<{width}}  {count:5d}" for cell, count in sorted(counts.items())]
    lines.append(f"{'total':<{width}}  {sum(counts.values()):5d}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vtt.synth", description=__doc__)
    parser.add_argument("--script", type=Path, default=SCRIPT, help="Yosys script (default block/synth.ys)")
    parser.add_argument("--netlist", type=Path, default=NETLIST,
                        help="netlist that the script writes (default build/block/bus_synth.v)")
    args = parser.parse_args(argv)
    script = args.script if args.script.is_absolute() else Path.cwd() / args.script
    netlist = args.netlist if args.netlist.is_absolute() else Path.cwd() / args.netlist
    try:
        counts = run(script, netlist)
    except SynthError as error:
        print(f"vtt.synth: {error}", file=sys.stderr)
        return 2
    print(f"{shown(netlist)} holds only library cells")
    print(table(counts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
