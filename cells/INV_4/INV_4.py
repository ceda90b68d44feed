"""INV_4 layout."""

from avstore.layout import Cell

LENGTH = 0.13
FINGERS = 4


def draw(t):
    cell = Cell("INV_4", sites=6, template=t)
    narrow = t.contact / 2
    pad = t.pad / 2
    space = 2 * t.metal1_keepout
    a_y = t.track(3)

    # A pin on track 3 over the first two columns, its contact at the right end
    a_right = t.column(1) + pad
    a_x = round(a_right - t.endcap - narrow, 4)

    # fingers source, drain, source, drain, source, moved right until the first drain clears the A pin
    first_drain = a_right + space + narrow
    x = round(first_drain - t.contacted_pitch / 2 + (FINGERS - 1) * t.contacted_pitch / 2, 4)
    nmos = cell.nmos("MN0", x=x, w=0.74, l=LENGTH, fingers=FINGERS)
    pmos = cell.pmos("MP0", x=x, w=1.12, l=LENGTH, fingers=FINGERS)
    columns = nmos.diffusions()
    sources, drains = columns[0::2], columns[1::2]

    # gates joined across the well edge and along track 3 to the A contact
    gates = nmos.gates()
    for gate in gates:
        cell.poly(gate - LENGTH / 2, nmos.y_top, gate + LENGTH / 2, pmos.y_bottom)
    cell.poly(a_x, a_y - LENGTH / 2, gates[-1] + LENGTH / 2, a_y + LENGTH / 2)
    cell.poly_contact(a_x, a_y)
    cell.pin("A", t.column(0) - pad, a_y - pad, a_right, a_y + pad)

    # sources to the rails
    for source in sources:
        cell.strap(source, 0, nmos.y_centre)
        cell.strap(source, pmos.y_centre, t.row_height)

    # drains down and up to the Y pin on track 3
    for drain in drains:
        cell.strap(drain, nmos.y_centre, a_y, half=narrow)
        cell.strap(drain, a_y, pmos.y_centre, half=narrow)
    cell.pin("Y", drains[0] - narrow, a_y - pad, drains[-1] + narrow, a_y + pad)
    return cell
