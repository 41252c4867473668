"""Reader for cells/library.yaml."""

from dataclasses import dataclass, field

import yaml

from vtt import ROOT, full_name, short_name

DEFAULT = ROOT / "cells" / "library.yaml"
KINDS = ("row", "tap", "fill")
DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "tristate": "OUTPUT TRISTATE", "inout": "INOUT"}


class LibraryError(ValueError):
    pass


@dataclass(frozen=True)
class CellInfo:
    name: str
    kind: str
    pins: dict = field(default_factory=dict)
    function: str = ""
    kit: str = ""

    @property
    def short(self):
        return short_name(self.name)

    @property
    def source(self):
        return ROOT / "cells" / f"{self.name}.py"

    @property
    def schematic(self):
        return ROOT / "cells" / f"{self.name}.cdl"

    @property
    def drawn(self):
        return self.source.is_file()

    def pins_by_kind(self):
        """Inputs, plain outputs, and the three-state or bidirectional pins."""
        inputs = [pin for pin, direction in self.pins.items() if direction == "input"]
        outputs = [pin for pin, direction in self.pins.items() if direction == "output"]
        others = [pin for pin in self.pins if pin not in inputs and pin not in outputs]
        return inputs, outputs, others

    def lef_pins(self):
        return {pin: DIRECTIONS[direction] for pin, direction in self.pins.items()}


def load(path=DEFAULT):
    try:
        data = yaml.safe_load(path.read_text())
    except OSError as error:
        raise LibraryError(f"{path}: cannot read the cell list: {error.strerror}") from None
    except yaml.YAMLError as error:
        raise LibraryError(f"{path}: not readable as YAML: {error}") from None
    if not isinstance(data, dict) or not data:
        raise LibraryError(f"{path}: expected a mapping of cell names")
    cells = {}
    for short, row in data.items():
        name = full_name(str(short))
        if not isinstance(row, dict):
            raise LibraryError(f"{path}: {short} must be a mapping")
        kind = row.get("kind")
        if kind not in KINDS:
            raise LibraryError(f"{path}: {short} has kind {kind!r}, expected one of {', '.join(KINDS)}")
        pins = row.get("pins") or {}
        if not isinstance(pins, dict):
            raise LibraryError(f"{path}: the pins of {short} must be a mapping")
        for pin, direction in pins.items():
            if direction not in DIRECTIONS or pin in ("VDD", "VSS"):
                raise LibraryError(f"{path}: {short} pin {pin} has direction {direction!r}")
        cells[name] = CellInfo(name, kind, dict(pins), str(row.get("function") or ""), str(row.get("kit") or ""))
    return cells


def cell(name, path=DEFAULT):
    cells = load(path)
    full = full_name(name)
    if full not in cells:
        known = ", ".join(sorted(short_name(c) for c in cells))
        raise LibraryError(f"unknown cell '{name}'; the library has {known}")
    return cells[full]
