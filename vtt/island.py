"""The WELL island as drawn in a cell's GDS."""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from vtt import BenchError, layers
from vtt.gds import GdsError, frame as gds_frame, read_cell


@dataclass(frozen=True)
class DrawnIsland:
    """A floating NWell island, with its area in um2 and its perimeter in um."""
    net: str
    area: float
    perimeter: float

    origin = "drawn"

    def junction(self):
        # ddnwpsub takes its area in m2 and its perimeter in m, as w*l and 2*(w+l) would give them.
        return f"ab={self.area:.10g}p pb={self.perimeter:.10g}u"


def drawn_island(gds, cell_name, net):
    """The one NWell polygon of the cell that touches neither side edge of its prBoundary."""
    gds = Path(gds)
    if not gds.is_file():
        raise BenchError(f"{cell_name} has a {net} net, and its island is read from its GDS, "
                         f"which is missing: {gds}")
    try:
        layout, cell = read_cell(gds, cell_name)
    except GdsError as error:
        raise BenchError(f"{error}, so the {net} island cannot be read") from None

    frame = gds_frame(layout, cell)
    if frame is None:
        raise BenchError(f"{gds}: {cell_name} has no prBoundary ({layers.PR_BOUNDARY[0]}/{layers.PR_BOUNDARY[1]}), "
                         f"so its side edges and the {net} island are unknown")

    nwell = layout.find_layer(*layers.NWELL)
    wells = db.Region() if nwell is None else db.Region(cell.begin_shapes_rec(nwell)).merged()
    islands = [polygon for polygon in wells.each()
               if polygon.bbox().left > frame.left and polygon.bbox().right < frame.right]
    if len(islands) != 1:
        raise BenchError(f"{gds}: {cell_name} has {len(islands)} NWell polygons clear of both side edges, "
                         f"where its {net} island should be exactly one")
    dbu = layout.dbu
    return DrawnIsland(net, islands[0].area() * dbu * dbu, islands[0].perimeter() * dbu)
