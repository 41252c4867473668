"""Reads the placement of the routed block from its DEF, with each cell's size from the LEF, and looks
for the arrangements of double-height drivers and row cells that the design review asks of it."""

import argparse
import re
import sys
from collections import Counter, namedtuple
from dataclasses import dataclass
from pathlib import Path

from vtt import ROOT, library
from vtt.lef import LefError, site, size
from vtt.template import TemplateError, load as load_template

DEFAULT = ROOT / "build" / "block" / "6_final.def"
LEF = ROOT / "lef"
STATUSES = ("PLACED", "FIRM", "FIXED")
TURNED = ("W", "E", "FW", "FE")
PROPERTIES = ("SOURCE", "WEIGHT", "REGION", "HALO", "ROUTEHALO", "PROPERTY", "EEQMASTER", "MASKSHIFT",
              "GENERATE")
TITLES = {"stacked": "stacked drivers", "beside": "driver beside a row cell", "between": "between drivers"}

HEADER = {
    "UNITS": re.compile(r"\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;\s*"),
    "DIEAREA": re.compile(r"\s*DIEAREA\s+((?:\(\s*-?\d+\s+-?\d+\s*\)\s*)+);\s*"),
    "ROW": re.compile(r"\s*ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(?:N|S|FN|FS)"
                      r"(?:\s+DO\s+(\d+)\s+BY\s+(\d+)(?:\s+STEP\s+(\d+)\s+(\d+))?)?\s*(?:\+.*)?;\s*"),
    "COMPONENTS": re.compile(r"\s*COMPONENTS\s+(\d+)\s*;\s*"),
}
POINT = re.compile(r"\(\s*(-?\d+)\s+(-?\d+)\s*\)")
LOCATION = re.compile(r"(\w+)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(N|S|FN|FS|W|E|FW|FE)")


class PlacementError(RuntimeError):
    pass


@dataclass(frozen=True)
class Component:
    name: str
    cell: str
    status: str
    orientation: str
    left: int
    bottom: int
    right: int
    top: int
    rows: int
    units: int

    @property
    def microns(self):
        return tuple(value / self.units for value in (self.left, self.bottom, self.right, self.top))

    @property
    def label(self):
        return f"{self.name} ({self.cell})"


Placement = namedtuple("Placement", "path units die rows components")


def _grid(value, units, where):
    scaled = value * units
    if abs(scaled - round(scaled)) > 1e-6:
        raise PlacementError(f"{where}: {value} um is off the DEF grid of 1/{units} um")
    return round(scaled)


def _macro(folder, cell, units, heights):
    """Width and height in DEF units, and height in rows, of one cell from its own LEF file."""
    path = Path(folder) / f"{cell}.lef"
    try:
        width, height = size(path, cell)
        named = site(path, cell)
    except LefError as error:
        raise PlacementError(str(error)) from None
    if named not in heights:
        raise PlacementError(f"{path}: MACRO {cell} has SITE {named}, expected one of {', '.join(heights)}")
    return _grid(width, units, path), _grid(height, units, path), heights[named]


def _row(match, template, units, where):
    name, site, x, y, across, up, step_x, step_y = match.groups()
    sites = {template.site_name: (template.site_width, template.height),
             template.double_site_name: (template.double_site_width, template.double_height)}
    if site not in sites:
        raise PlacementError(f"{where}: ROW {name} is on site {site}, expected one of {', '.join(sites)}")
    width, height = (_grid(value, units, where) for value in sites[site])
    step_x, step_y = int(step_x or width), int(step_y or height)
    x, y = int(x), int(y)
    return x, y, x + (int(across or 1) - 1) * step_x + width, y + (int(up or 1) - 1) * step_y + height


def _component(text, where):
    """Name, cell, status, x, y and orientation of one component statement."""
    head, *groups = re.split(r"\s+\+\s+", text.rstrip(";").strip())
    words = head.split()
    if len(words) != 3 or words[0] != "-":
        raise PlacementError(f"{where}: cannot read the component '{text}'")
    name, cell = words[1:]
    location = None
    for group in groups:
        keyword = group.split()[0]
        if keyword in STATUSES and location is None:
            location = LOCATION.fullmatch(group.strip())
            if location is None:
                raise PlacementError(f"{where}: cannot read the placement of {name} in '{text}'")
        elif keyword not in PROPERTIES + ("UNPLACED",):
            raise PlacementError(f"{where}: cannot read '+ {group}' of {name}")
    if location is None:
        raise PlacementError(f"{where}: {name} ({cell}) is not placed")
    status, x, y, orientation = location.groups()
    return name, cell, status, int(x), int(y), orientation


def read_def(path, lef_folder=LEF, template=None):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PlacementError(f"{path}: {error.strerror}") from None
    template = template or load_template()
    heights = {template.site_name: 1, template.double_site_name: template.double_site_rows}

    # header up to COMPONENTS
    units, die, rows = None, None, []
    for start, line in enumerate(lines):
        keyword = line.split()[0] if line.strip() else ""
        if keyword not in HEADER:
            continue
        match = HEADER[keyword].fullmatch(line)
        if match is None:
            raise PlacementError(f"{path}:{start + 1}: cannot read '{line.strip()}'")
        if keyword == "COMPONENTS":
            declared = int(match.group(1))
            break
        if keyword == "UNITS":
            units = int(match.group(1))
        elif keyword == "DIEAREA":
            xs, ys = zip(*((int(x), int(y)) for x, y in POINT.findall(match.group(1))))
            die = (min(xs), min(ys), max(xs), max(ys))
        else:
            rows.append((match, f"{path}:{start + 1}"))
    else:
        raise PlacementError(f"{path}: no COMPONENTS section")
    if not units or die is None:
        raise PlacementError(f"{path}: no {'DIEAREA' if units else 'UNITS DISTANCE MICRONS'} before COMPONENTS")
    rows = [_row(match, template, units, where) for match, where in rows]

    # components, each from its - to its ;
    placed, statement, first = [], [], None
    for number in range(start + 1, len(lines)):
        line = lines[number].strip()
        closing = re.fullmatch(r"END\s+COMPONENTS", line)
        if statement and (closing or line.startswith("-")):
            raise PlacementError(f"{path}:{first}: the component has no closing ;")
        if closing:
            break
        if not line or line.startswith("#"):
            continue
        if not statement:
            if not line.startswith("-"):
                raise PlacementError(f"{path}:{number + 1}: cannot read '{line}' as a component")
            first = number + 1
        statement.append(line)
        if line.endswith(";"):
            placed.append(_component(" ".join(statement), f"{path}:{first}"))
            statement = []
    else:
        raise PlacementError(f"{path}: the COMPONENTS section ends without END COMPONENTS")
    if len(placed) != declared:
        raise PlacementError(f"{path}: COMPONENTS declares {declared}, but the section lists {len(placed)}")

    # rectangles from the LEF sizes
    macros, components = {}, []
    for name, cell, status, x, y, orientation in placed:
        if cell not in macros:
            macros[cell] = _macro(lef_folder, cell, units, heights)
        width, height, span = macros[cell]
        if orientation in TURNED:
            width, height = height, width
        components.append(Component(name, cell, status, orientation, x, y, x + width, y + height, span, units))
    return Placement(path, units, die, rows, components)


def _kinds(components, cells):
    unknown = sorted({c.cell for c in components if c.cell not in cells})
    if unknown:
        raise PlacementError(f"not in cells/library.yaml: {', '.join(unknown)}")
    return {c.name: cells[c.cell].kind for c in components}


def _overlap(low, high, other_low, other_high):
    return min(high, other_high) > max(low, other_low)


def arrangements(components, cells):
    """The pairs and triples of components in each arrangement, with cells from vtt.library.load()."""
    kinds = _kinds(components, cells)
    drivers = [c for c in components if c.rows > 1]
    row_cells = [c for c in components if c.rows == 1 and kinds[c.name] == "row"]

    def facing(cell, driver):
        return _overlap(cell.bottom, cell.top, driver.bottom, driver.top)

    found = {
        "stacked": [(upper, lower) for upper in drivers for lower in drivers if upper.bottom == lower.top
                    and _overlap(upper.left, upper.right, lower.left, lower.right)],
        "beside": [(driver, cell) for cell in row_cells for driver in drivers
                   if (driver.right == cell.left or driver.left == cell.right) and facing(cell, driver)],
        "between": [(left, cell, right) for cell in row_cells
                    for left in drivers if left.right == cell.left and facing(cell, left)
                    for right in drivers if right.left == cell.right and facing(cell, right)],
    }
    return {key: sorted(groups, key=lambda group: [(c.bottom, c.left) for c in group])
            for key, groups in found.items()}


def counts(components):
    return dict(sorted(Counter(c.cell for c in components).items()))


def utilisation(placement, cells):
    """Cell area without fill cells over the core, the box around all ROWs."""
    if not placement.rows:
        raise PlacementError(f"{placement.path}: no ROW, so the core and its utilisation are unknown")
    kinds = _kinds(placement.components, cells)
    used = sum((c.right - c.left) * (c.top - c.bottom) for c in placement.components if kinds[c.name] != "fill")
    lefts, bottoms, rights, tops = zip(*placement.rows)
    return used / ((max(rights) - min(lefts)) * (max(tops) - min(bottoms)))


def describe(key, group):
    if key == "stacked":
        return f"{group[0].label} above {group[1].label}"
    if key == "beside":
        driver, cell = group
        return f"{cell.label} {'right' if cell.left == driver.right else 'left'} of {driver.name}"
    left, cell, right = group
    return f"{cell.label} between {left.name} and {right.name}"


def report(placement, found, share):
    left, bottom, right, top = (value / placement.units for value in placement.die)
    lines = [f"Placement of {placement.path}", f"Die {right - left:g} x {top - bottom:g} um"]
    lines.append(f"Core utilisation {100 * share:.1f} %, the area of all cells but fill cells over the box "
                 "around all rows")
    used = counts(placement.components)
    width = max(map(len, used), default=5)
    lines += ["", "Cells"] + [f"  {cell:<{width}}  {number:>4}" for cell, number in used.items()]
    lines += [f"  {'total':<{width}}  {len(placement.components):>4}", ""]
    for key, title in TITLES.items():
        lines += [f"{title}: {describe(key, group)}" for group in found[key]] or [f"{title}: none"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vtt.placement", description=__doc__)
    parser.add_argument("path", nargs="?", default=str(DEFAULT), metavar="DEF",
                        help="the routed block (default build/block/6_final.def)")
    parser.add_argument("--lef", default=str(LEF), help="folder with one LEF file to each cell (default lef/)")
    args = parser.parse_args(argv)
    try:
        placement = read_def(args.path, args.lef)
        cells = library.load()
        found = arrangements(placement.components, cells)
        share = utilisation(placement, cells)
    except (PlacementError, library.LibraryError, TemplateError) as error:
        print(f"vtt.placement: {error}", file=sys.stderr)
        return 2
    print(report(placement, found, share), end="")
    missing = [title for key, title in TITLES.items() if not found[key]]
    if missing:
        print(f"vtt.placement: the block lacks {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
