SITES = 2


def draw(cell):
    edge = cell.template.tap_side_inset
    cell.ntap(edge, cell.width - edge)
    cell.ptap(edge, cell.width - edge)
