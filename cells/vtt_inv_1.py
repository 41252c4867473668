from vtt.layout import METAL1_WIDTH

SITES = 3


def draw(cell):
    t = cell.template
    mn = cell.nmos("MN0", 0.74, x=0.315)
    mp = cell.pmos("MP0", 1.12, x=0.315)

    # gate, contacted in the gap between the rows on the source side
    gate = mn.gates[0]
    x = gate.center().x
    cell.poly(gate.left, mn.active.top, gate.right, mp.active.bottom)
    middle = (t.nmos_row.top + t.pmos_row.bottom) / 2
    cell.gate_contact(x - 0.2, middle)
    track = min(y for y in t.metal1_tracks() if y > middle)
    cell.pin("A", x - 0.56, middle - 0.18, x - 0.07, track + METAL1_WIDTH / 2)

    # sources to the rails
    source_n, drain_n = mn.columns
    source_p, drain_p = mp.columns
    cell.metal1(source_n.left, 0, source_n.right, source_n.top)
    cell.metal1(source_p.left, source_p.bottom, source_p.right, cell.height)

    # output
    cell.pin("Y", drain_n.left, drain_n.bottom, drain_n.right, drain_p.top)
