"""INV_1 layout."""

from avstore.layout import Cell

LENGTH = 0.13


def draw(t):
    cell = Cell("INV_1", sites=3, template=t)
    half = t.strap / 2

    # one gate, source on the left, drain under the Y column
    gate = t.activ_keepout + t.half_span(LENGTH)
    nmos = cell.nmos("MN0", x=gate, w=0.74, l=LENGTH)
    pmos = cell.pmos("MP0", x=gate, w=1.12, l=LENGTH)
    source, drain = nmos.diffusions()

    # gate poly joined across the well edge, out to the input contact
    a_x = t.column(2)
    a_y = (t.track(3) + t.track(4)) / 2
    pad = t.poly_pad / 2
    cell.poly(gate - LENGTH / 2, nmos.y_top, gate + LENGTH / 2, pmos.y_bottom)
    cell.poly(gate - LENGTH / 2, a_y - pad, a_x, a_y + pad)
    cell.poly_contact(a_x, a_y)
    cell.pin_on_column("A", 2, 3, 4)

    # sources to the rails
    cell.metal1(source - half, 0, source + half, nmos.y_centre)
    cell.metal1(source - half, pmos.y_centre, source + half, t.row_height)

    # drains joined on the output pin
    cell.pin_on_column("Y", 1, 1, 7)
    cell.metal1(t.column(1), nmos.y_centre, drain + half, pmos.y_centre)
    return cell
