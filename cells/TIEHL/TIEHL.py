"""TIEHL layout."""

from avstore.layout import Cell

LENGTH = 0.13
SITES = 4
NMOS_WIDTH = 0.64
PMOS_WIDTH = 0.96


def draw(t):
    cell = Cell("TIEHL", sites=SITES, template=t)
    pitch = t.contacted_pitch
    narrow = t.contact / 2
    endcap = narrow + t.endcap

    # one diffusion in each row, flush with the right keep-out: the feedback pair's
    # drains, the shared sources, then the output drains
    output_gate = round(t.width(SITES) - t.activ_keepout - t.half_span(LENGTH), 4)
    pair_gate = round(output_gate - pitch, 4)
    mn0 = cell.nmos("MN0", x=pair_gate, w=NMOS_WIDTH, l=LENGTH)
    mp0 = cell.pmos("MP0", x=pair_gate, w=PMOS_WIDTH, l=LENGTH)
    mn1 = cell.nmos("MN1", x=output_gate, w=NMOS_WIDTH, l=LENGTH)
    mp1 = cell.pmos("MP1", x=output_gate, w=PMOS_WIDTH, l=LENGTH)
    pair_drain, source = mn0.diffusions()
    _, output_drain = mn1.diffusions()

    # sources to the rails
    cell.strap(source, 0, mn0.y_centre)
    cell.strap(source, mp0.y_centre, t.row_height)

    # NMOS gates down from high, its contact under the high strap
    high_y = t.track(3)
    for gate in (pair_gate, output_gate):
        cell.poly(gate - LENGTH / 2, mn0.y_top, gate + LENGTH / 2, high_y + LENGTH / 2)
    cell.poly(pair_drain, high_y - LENGTH / 2, output_gate + LENGTH / 2, high_y + LENGTH / 2)
    cell.poly_contact(pair_drain, high_y)
    # fill the notch between the contact pad and the first gate
    cell.poly(pair_drain, high_y - t.poly_pad / 2, pair_gate, high_y + t.poly_pad / 2)
    cell.strap(pair_drain, high_y - endcap, mp0.y_centre, half=narrow)

    # PMOS gates up from low, the poly passing under the high strap to the first column
    low_x = t.column(0)
    low_y = round(high_y + t.poly_pad + 2 * t.poly_keepout, 4)
    for gate in (pair_gate, output_gate):
        cell.poly(gate - LENGTH / 2, low_y - LENGTH / 2, gate + LENGTH / 2, mp0.y_bottom)
    cell.poly(low_x, low_y - LENGTH / 2, output_gate + LENGTH / 2, low_y + LENGTH / 2)
    cell.poly_contact(low_x, low_y)

    # low from the NMOS pair drain round the left of the high strap
    cell.row(low_x - narrow, pair_drain, mn0.y_centre)
    cell.strap(low_x, mn0.y_centre, low_y + endcap, half=narrow)

    # output pins on the output drains, LO below the channel and HI above it
    column = round((output_drain - t.column(0)) / t.site_width)
    cell.pin_on_column("LO", column, 1, 3)
    cell.pin_on_column("HI", column, 5, 7)
    return cell
