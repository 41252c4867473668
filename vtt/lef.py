"""LEF abstracts written from a cell's GDS."""

import re
from pathlib import Path

import klayout.db as db

from vtt import gds as gds_file, layers
from vtt.template import load as load_template

POWER = {"VDD": "POWER", "VSS": "GROUND"}
CLASSES = {"row": "CORE", "tap": "CORE WELLTAP", "fill": "CORE SPACER"}


class LefError(RuntimeError):
    pass


def _number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def _rects(region):
    """A region as rectangles, cut along y so that each rectangle keeps its full width."""
    pieces = region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    return sorted((p.bbox() for p in pieces.each()), key=lambda b: (b.bottom, b.left))


def read_cell(gds, name):
    try:
        return gds_file.read_cell(gds, name)
    except gds_file.GdsError as error:
        raise LefError(str(error)) from None


def abstract(gds, name, pins, kind="row", template=None):
    """The LEF macro of one cell. pins maps each signal pin to its LEF direction, and VDD and VSS are added."""
    template = template or load_template()
    layout, cell = read_cell(gds, name)
    dbu = layout.dbu

    frame = gds_file.frame(layout, cell)
    if frame is None:
        raise LefError(f"{gds}: {name} has no prBoundary ({layers.PR_BOUNDARY[0]}/{layers.PR_BOUNDARY[1]})")
    if frame.left != 0 or frame.bottom != 0:
        raise LefError(f"{gds}: the prBoundary of {name} does not start at the origin")
    width, height = frame.width() * dbu, frame.height() * dbu
    rows = round(height / template.height)
    if abs(rows * template.height - height) > 1e-6 or rows < 1:
        raise LefError(f"{gds}: {name} is {height:.3f} um tall, not a whole number of rows")
    site = template.site_name if rows == 1 else template.double_site_name

    expected = dict(pins)
    expected.update({"VDD": "INOUT", "VSS": "INOUT"})
    found = {}
    obstructions = {}
    for metal, (drawing, _, text) in layers.METALS.items():
        index = layout.find_layer(*drawing)
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index))
        region.merge()
        labels = []
        text_index = layout.find_layer(*text)
        if text_index is not None:
            for item in cell.begin_shapes_rec(text_index).each():
                if item.shape().is_text():
                    labels.append((item.shape().text_string, item.trans() * item.shape().text_pos))
        for polygon in region.each():
            names = {label for label, point in labels
                     if polygon.inside(point) or _on_edge(polygon, point)}
            if len(names) > 1:
                raise LefError(f"{gds}: {metal} shape at {polygon.bbox()} carries labels {sorted(names)}")
            piece = db.Region(polygon)
            if names:
                label = names.pop()
                if label not in expected:
                    raise LefError(f"{gds}: label {label} on {metal} is not a pin of {name}")
                found.setdefault(label, {}).setdefault(metal, db.Region()).insert(piece)
            else:
                obstructions.setdefault(metal, db.Region()).insert(piece)

    missing = sorted(set(expected) - set(found))
    if missing:
        raise LefError(f"{gds}: {name} has no labelled shape for {', '.join(missing)}")

    lines = [f"MACRO {name}",
             f"  CLASS {CLASSES[kind]} ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {_number(width)} BY {_number(height)} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {site} ;"]
    for pin in list(pins) + ["VDD", "VSS"]:
        lines.append(f"  PIN {pin}")
        lines.append(f"    DIRECTION {expected[pin]} ;")
        lines.append(f"    USE {POWER.get(pin, 'SIGNAL')} ;")
        if pin in POWER:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        lines += _geometry(found[pin], dbu, "      ")
        lines.append("    END")
        lines.append(f"  END {pin}")
    if obstructions:
        lines.append("  OBS")
        lines += _geometry(obstructions, dbu, "    ")
        lines.append("  END")
    lines.append(f"END {name}")
    return "\n".join(lines) + "\n"


def _geometry(regions, dbu, indent):
    lines = []
    for metal, region in regions.items():
        lines.append(f"{indent}LAYER {metal} ;")
        for rect in _rects(region):
            corners = (rect.left, rect.bottom, rect.right, rect.top)
            lines.append(f"{indent}  RECT " + " ".join(_number(v * dbu) for v in corners) + " ;")
    return lines


def _on_edge(polygon, point):
    probe = db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)
    return polygon.touches(probe)


def _macro(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LefError(f"{path}: {error.strerror}") from None
    body = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", text,
                     re.MULTILINE | re.DOTALL)
    if body is None:
        raise LefError(f"{path}: no MACRO {name}")
    return body.group(1)


def size(path, name):
    """Width and height of one MACRO in a LEF file, which may hold many."""
    found = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", _macro(path, name), re.MULTILINE)
    if found is None:
        raise LefError(f"{path}: MACRO {name} has no SIZE statement")
    try:
        return float(found.group(1)), float(found.group(2))
    except ValueError:
        raise LefError(f"{path}: MACRO {name} has a SIZE of '{found.group(0).strip()}'") from None


def site(path, name):
    """The SITE of one MACRO in a LEF file."""
    found = re.search(r"^\s*SITE\s+(\S+)\s*;", _macro(path, name), re.MULTILINE)
    if found is None:
        raise LefError(f"{path}: MACRO {name} has no SITE statement")
    return found.group(1)


def header(generator, source):
    return (f"# Generated by {generator} from {source}. Do not edit.\n"
            "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n")


def write(path, text, generator, source):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(header(generator, source) + text + "END LIBRARY\n")
    return path


def sites(template=None):
    t = template or load_template()
    lines = []
    for name, width, height in ((t.site_name, t.site_width, t.height),
                                (t.double_site_name, t.double_site_width, t.double_height)):
        lines += [f"SITE {name}",
                  "  CLASS CORE ;",
                  f"  SYMMETRY {t.site_symmetry} ;",
                  f"  SIZE {_number(width)} BY {_number(height)} ;",
                  f"END {name}", ""]
    return "\n".join(lines)
