"""INV_1 layout."""

from avstore.layout import Cell


def draw(t):
    cell = Cell("INV_1", sites=3, template=t)
    strap = 0.26

    # one gate, source on the left, drain under the Y column
    gate = t.activ_keepout + 0.405
    nmos = cell.nmos("MN0", x=gate, w=0.74)
    pmos = cell.pmos("MP0", x=gate, w=1.12)
    source, drain = nmos.diffusions()
    half_gate = nmos.l / 2

    # gate poly joined across the well edge, out to the input contact
    a_x = t.column(2)
    a_y = (t.track(3) + t.track(4)) / 2
    cell.poly(gate - half_gate, nmos.y_top, gate + half_gate, pmos.y_bottom)
    cell.poly(gate - half_gate, a_y - 0.15, a_x, a_y + 0.15)
    cell.poly_contact(a_x, a_y)
    cell.pin_on_column("A", 2, 3, 4)

    # sources to the rails
    cell.metal1(source - strap / 2, 0, source + strap / 2, nmos.y_centre)
    cell.metal1(source - strap / 2, pmos.y_centre, source + strap / 2, t.row_height)

    # drains joined on the output pin
    cell.pin_on_column("Y", 1, 1, 7)
    cell.metal1(t.column(1), nmos.y_centre, drain + strap / 2, pmos.y_centre)
    return cell
