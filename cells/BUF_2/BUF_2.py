"""BUF_2 layout."""

from avstore.layout import Cell

LENGTH = 0.13
SITES = 5
# The first inverter's PMOS ends its drain metal short, so that the A pin can take
# a Via1 pad on track 4 beside it.
SHORT_CONTACTS = 90


def draw(t):
    cell = Cell("BUF_2", sites=SITES, template=t)
    pitch = t.contacted_pitch
    narrow = t.contact / 2
    pad = t.pad / 2
    space = 2 * t.metal1_keepout

    # one diffusion, flush with the right keep-out: net1 drain, A gate, shared source, then the output fingers
    last_gate = round(t.width(SITES) - t.activ_keepout - t.half_span(LENGTH), 4)
    output_x = round(last_gate - pitch / 2, 4)
    first_x = round(output_x - 3 * pitch / 2, 4)
    mn0 = cell.nmos("MN0", x=first_x, w=0.74, l=LENGTH)
    mp0 = cell.pmos("MP0", x=first_x, w=1.12, l=LENGTH, coverage=SHORT_CONTACTS)
    mn1 = cell.nmos("MN1", x=output_x, w=0.74, l=LENGTH, fingers=2)
    mp1 = cell.pmos("MP1", x=output_x, w=1.12, l=LENGTH, fingers=2)
    _, shared = mn0.diffusions()
    _, x_column, source = mn1.diffusions()
    for gate in mn0.gates() + mn1.gates():
        cell.poly(gate - LENGTH / 2, mn0.y_top, gate + LENGTH / 2, mp0.y_bottom)

    # sources to the rails
    for column in (shared, source):
        cell.strap(column, 0, mn0.y_centre)
        cell.strap(column, mp0.y_centre, t.row_height)

    # A pin on the first column, its contact midway between tracks 3 and 4, poly on to the first gate
    middle = round((t.track(3) + t.track(4)) / 2, 4)
    a_x = t.column(0)
    cell.pin_on_column("A", 0, 3, 4)
    cell.poly_contact(a_x, middle)
    cell.poly(a_x, middle - LENGTH / 2, first_x, middle + LENGTH / 2)

    # join the net1 drains beside the A pin and carry net1 over the first gate to the output gates
    net1_x = round(a_x + pad + space + narrow, 4)
    cell.strap(net1_x, mn0.y_centre, mp0.y_centre, half=narrow)
    contact_x = round(x_column - narrow - space - narrow, 4)
    cell.row(net1_x - narrow, contact_x, middle)
    cell.strap(contact_x, middle - narrow - t.endcap, middle + narrow + t.endcap, half=narrow)
    cell.poly_contact(contact_x, middle)
    output_gates = mn1.gates()
    cell.poly(contact_x, middle - LENGTH / 2, output_gates[-1] + LENGTH / 2, middle + LENGTH / 2)

    # join the X drains on the X pin
    cell.strap(x_column, mn1.y_centre, mp1.y_centre, half=narrow)
    cell.pin_on_column("X", round((x_column - t.column(0)) / t.site_width), 3, 6)
    return cell
