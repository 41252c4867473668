"""A cell and its frame, read from a GDS file."""

from pathlib import Path

import klayout.db as db

from vtt import layers


class GdsError(RuntimeError):
    pass


def read_cell(gds, name):
    gds = Path(gds)
    if not gds.is_file():
        raise GdsError(f"no GDS for {name}: {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise GdsError(f"{gds}: not a readable GDS: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise GdsError(f"{gds}: no cell named {name}")
    return layout, cell


def frame(layout, cell):
    """The cell's prBoundary in database units, or None where it has none."""
    boundary = layout.find_layer(*layers.PR_BOUNDARY)
    if boundary is None or cell.bbox_per_layer(boundary).empty():
        return None
    return cell.bbox_per_layer(boundary)
