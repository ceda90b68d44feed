"""INV_1 layout."""

from avstore.layout import Cell

LENGTH = 0.13


def draw(t):
    cell = Cell("INV_1", sites=3, template=t)

    # one gate, drain under the Y column on the left, source on the right
    gate = t.activ_keepout + t.half_span(LENGTH)
    nmos = cell.nmos("MN0", x=gate, w=0.74, l=LENGTH)
    pmos = cell.pmos("MP0", x=gate, w=1.12, l=LENGTH)
    drain, source = nmos.diffusions()
    cell.gate(nmos, pmos)

    # take A off the gate on the source side, so that no poly runs under Y
    a_x = t.column(1)
    a_y = t.track(3)
    cell.poly(gate - LENGTH / 2, a_y - LENGTH / 2, a_x, a_y + LENGTH / 2)
    cell.poly_contact(a_x, a_y)
    # the pin ends a contact end cap past the contact, which sits on its corner
    pad = t.pad / 2
    cell.pin("A", a_x - t.contact / 2 - t.endcap, a_y - pad, t.column(2) + pad, a_y + pad)

    # sources to the rails
    cell.strap(source, 0, nmos.y_centre)
    cell.strap(source, pmos.y_centre, t.row_height)

    # drains joined by a narrow strap at the cell side, clear of the gate poly
    strap_x = t.metal1_keepout + t.contact / 2
    cell.strap(strap_x, nmos.y_centre, pmos.y_centre, half=t.contact / 2)
    cell.pin_on_column("Y", 0, 4, 6)
    return cell
