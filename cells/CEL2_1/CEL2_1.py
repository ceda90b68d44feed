"""CEL2_1 layout."""

from avstore.layout import Cell

LENGTH = 0.13
SITES = 14


def draw(t):
    cell = Cell("CEL2_1", sites=SITES, template=t)
    pitch = t.contacted_pitch
    side = pitch / 2
    wide = t.strap / 2
    narrow = t.contact / 2
    cap = t.endcap
    space = 2 * t.metal1_keepout
    lane = t.contact + space
    half_pad = t.poly_pad / 2
    pin_half = t.pad / 2
    separate = 2 * t.half_span(LENGTH) + 2 * t.activ_keepout
    height = t.row_height

    row, strap, gate = cell.row, cell.strap, cell.gate

    def on_grid(value):
        return round(round(value / t.grid) * t.grid, 4)

    def capped(x, y):
        """Metal1 over a contact with its end caps above and below."""
        cell.metal1(x - narrow, y - narrow - cap, x + narrow, y + narrow + cap)

    # set the pin columns
    reset_x = t.column(0)
    a_x = t.column(2)
    b_x = t.column(10)

    # place the gate columns
    # The x strap of the reset drain runs midway between the RESET_B and A pins.
    r_gate = round((reset_x + a_x) / 2 + side, 4)
    b1_gate = round(r_gate + pitch, 4)
    a1_gate = round(r_gate + 2 * pitch, 4)
    # The feedback stack starts a little past a break, so that m and x can turn a lane
    # between the A contact and its first column.
    a_end = round(a1_gate + narrow + cap, 4)
    a2_gate = round(a_end + space + t.contact + space + wide + side, 4)
    b2_gate = round(a2_gate + pitch, 4)
    fb_gate = round(a2_gate + 2 * pitch, 4)

    # reset stack
    mn_r = cell.nmos("MN_R", x=r_gate, w=0.42)
    mn_b1 = cell.nmos("MN_B1", x=b1_gate, w=0.42)
    mn_a1 = cell.nmos("MN_A1", x=a1_gate, w=0.42)
    mp_r = cell.pmos("MP_R", x=r_gate, w=0.64)
    mp_b1 = cell.pmos("MP_B1", x=b1_gate, w=0.64)
    mp_a1 = cell.pmos("MP_A1", x=a1_gate, w=0.64)

    # feedback stack, lifted off the rails for the n2 and p2 lanes
    mn_a2 = cell.nmos("MN_A2", x=a2_gate, w=0.42)
    mn_b2 = cell.nmos("MN_B2", x=b2_gate, w=0.42)
    mn_fb = cell.nmos("MN_FB", x=fb_gate, w=0.42)
    mp_a2 = cell.pmos("MP_A2", x=a2_gate, w=0.64)
    mp_b2 = cell.pmos("MP_B2", x=b2_gate, w=0.64)
    mp_fb = cell.pmos("MP_FB", x=fb_gate, w=0.64)
    for n, p in [(mn_a2, mp_a2), (mn_b2, mp_b2), (mn_fb, mp_fb)]:
        n2_y = cell.rail_lane(n)
        p2_y = cell.rail_lane(p)

    # join every stack gate across the well edge
    for n, p in [(mn_r, mp_r), (mn_b1, mp_b1), (mn_a1, mp_a1), (mn_a2, mp_a2), (mn_b2, mp_b2), (mn_fb, mp_fb)]:
        gate(n, p)

    # name the diffusion columns
    # The reset stack's columns carry x, m, n1 and VSS below and VDD, x, p1 and VDD above.
    # The feedback stack's carry n2, m, n2 and VSS below and p2, x, p2 and VDD above.
    r0, r1 = mn_r.diffusions()
    r2, r3 = mn_a1.diffusions()
    f0, f1 = mn_a2.diffusions()
    f2, f3 = mn_fb.diffusions()

    # set the lane heights
    m_low = round(mn_r.y_top - t.contact_enclosure + space + narrow, 4)
    m_high = round(mn_a2.y_top - t.contact_enclosure + space + narrow, 4)
    a_y = round(m_low + lane, 4)
    x_high = round(t.track(4) + pin_half + space + narrow, 4)
    x_low = round(mp_a2.y_bottom + t.contact_enclosure - space - narrow, 4)
    b_y = round(x_low - lane, 4)
    b1_y = round(x_high - narrow - space - narrow - cap, 4)

    # tie sources to the rails
    strap(r3, 0, mn_a1.y_centre)
    strap(f3, 0, mn_fb.y_centre)
    for x, device in [(r0, mp_r), (r3, mp_a1), (f3, mp_fb)]:
        strap(x, device.y_centre, height)

    # widen the n1 contact metal to meet M1.d
    # A half width of 0.18 um keeps M1.b from the straps on either side.
    metal_half = mn_b1.w / 2 - t.contact_enclosure
    cell.metal1(r2 - 0.18, mn_b1.y_centre - metal_half, r2 + 0.18, mn_b1.y_centre + metal_half)

    # join n2 and p2 along the lanes outside the rows
    for x in (f0, f2):
        strap(x, n2_y, mn_a2.y_centre)
        strap(x, mp_a2.y_centre, p2_y)
    row(f0 - wide, f2 + wide, n2_y)
    row(f0 - wide, f2 + wide, p2_y)

    # turn m and x between the A contact and the feedback stack
    turn = round(f0 - wide - space - narrow, 4)

    # run m from the reset stack to the middle of the feedback stack
    strap(r1, mn_r.y_centre, m_low)
    row(r1 - wide, turn + narrow, m_low)
    strap(turn, m_low, m_high, narrow)
    row(turn - narrow, f1 + wide, m_high)
    strap(f1, mn_a2.y_centre, m_high)

    # run x from the reset drain over both stacks
    strap(r0, mn_r.y_centre, x_high)
    strap(r1, x_high, mp_r.y_centre)
    row(r0 - wide, turn + narrow, x_high)
    strap(turn, x_low, x_high, narrow)
    strap(f1, x_low, mp_a2.y_centre)

    # rise to the x lane midway between the FB source and the B pin
    rise = on_grid((f3 + wide + b_x - pin_half) / 2)
    row(turn - narrow, rise + narrow, x_low)
    strap(rise, x_low, x_high, narrow)

    # take RESET_B to its gate in poly under the x strap
    cell.pin_on_column("RESET_B", 0, 3, 4)
    reset_y = round((t.track(3) + t.track(4)) / 2, 4)
    cell.poly_contact(reset_x, reset_y)
    cell.poly(reset_x, reset_y - LENGTH / 2, r_gate + LENGTH / 2, reset_y + LENGTH / 2)

    # take A to A1 under the B1 contact and join A2 to A1 in poly
    cell.pin_on_column("A", 2, 3, 4)
    cell.poly_contact(a1_gate, a_y)
    row(a_x, a_end, a_y)
    bar = round(mn_a2.y_top + t.flare_gap, 4)
    cell.poly(a1_gate - LENGTH / 2, bar, a2_gate + LENGTH / 2, bar + LENGTH)

    # take B from B1 under the x lane to B2 and on to its pin
    b1_x = round(a_x + pin_half + space + narrow, 4)
    cell.poly_contact(b1_x, b1_y)
    capped(b1_x, b1_y)
    row(b1_x - narrow, b_x, b_y)
    cell.poly_contact(b2_gate, b_y)
    cell.pin_on_column("B", 10, 3, 4)

    # place the feedback inverter past the fb contacts
    fb_left = round(f3 + wide + space, 4)
    fb_x = round(fb_left + cap + narrow, 4)
    fbi_gate = round(fb_x + half_pad + 2 * t.poly_keepout + LENGTH / 2, 4)
    mn_fbi = cell.nmos("MN_FBI", x=fbi_gate, w=0.3)
    mp_fbi = cell.pmos("MP_FBI", x=fbi_gate, w=0.3)
    gate(mn_fbi, mp_fbi)
    fb_drain, fbi_source = mn_fbi.diffusions()
    strap(fbi_source, 0, mn_fbi.y_centre)
    strap(fbi_source, mp_fbi.y_centre, height)

    # carry fb from the FB gate to both drains in poly, under every lane
    fb_low_y = round(mn_fbi.y_top + t.poly_contact_gap + narrow, 4)
    fb_high_y = round(x_high + narrow + space + narrow, 4)
    high_bar = round(mp_fb.y_bottom - t.flare_gap, 4)
    cell.poly(fb_gate - LENGTH / 2, bar, fb_x + half_pad, bar + LENGTH)
    cell.poly(fb_x - half_pad, fb_low_y - half_pad, fb_x + half_pad, bar + LENGTH)
    cell.poly(fb_gate - LENGTH / 2, high_bar - LENGTH, fb_x + half_pad, high_bar)
    cell.poly(fb_x - half_pad, high_bar - LENGTH, fb_x + half_pad, fb_high_y + half_pad)
    cell.poly_contact(fb_x, fb_low_y)
    cell.poly_contact(fb_x, fb_high_y)
    cell.metal1(fb_left, mn_fbi.y_centre - narrow, fb_drain + wide, fb_low_y + narrow + cap)
    cell.metal1(fb_left, fb_high_y - narrow, fb_drain + wide, mp_fbi.y_centre + narrow)

    # take x to the feedback gate, its pad set off to clear the fb pad
    cell.poly_contact(round(fbi_gate + half_pad - LENGTH / 2, 4), x_high)

    # place the output buffer
    q_gate = round(fbi_gate + separate, 4)
    mn_q = cell.nmos("MN_Q", x=q_gate, w=0.74)
    mp_q = cell.pmos("MP_Q", x=q_gate, w=1.12)
    gate(mn_q, mp_q)
    q_source, q_drain = mn_q.diffusions()
    strap(q_source, 0, mn_q.y_centre)
    strap(q_source, mp_q.y_centre, height)

    # bring x down past the B pin to the output gate
    drop = round(b_x + pin_half + space + narrow, 4)
    q_y = on_grid((mn_q.y_top + mp_q.y_bottom) / 2)
    q_x = round(q_drain - wide - space - narrow, 4)
    row(rise - narrow, drop + narrow, x_high)
    strap(drop, q_y, x_high, narrow)
    row(drop - narrow, q_x, q_y)
    cell.poly_contact(q_x, q_y)
    capped(q_x, q_y)
    cell.poly(q_x, q_y - half_pad, q_gate, q_y + half_pad)

    # strap Q to its pin
    strap(q_drain, mn_q.y_centre, mp_q.y_centre)
    cell.pin_on_column("Q", SITES - 1, 1, 7)
    return cell
