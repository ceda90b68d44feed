"""DFF_TGMS_1 layout."""

from avstore.layout import Cell

LENGTH = 0.13
SITES = 27


def draw(t):
    cell = Cell("DFF_TGMS_1", sites=SITES, template=t)
    pitch = t.contacted_pitch
    side = pitch / 2
    wide = t.strap / 2
    narrow = t.contact / 2
    cap = t.endcap
    height = t.row_height
    inset = t.contact_enclosure
    half_metal2 = 0.1

    # set the channel rows
    row_a, row_b, row_c, row_d = (cell.channel_row(k) for k in range(4))

    # set the Via1 levels over the device rows
    via = t.via1
    low = round(t.metal2_keepout + via / 2 + cap, 4)
    high_wide = 2.585
    high_narrow = 2.78
    high_link = 2.34

    row, strap, gate = cell.row, cell.strap, cell.gate

    def supply(x, n, p):
        strap(x, 0, n.y_centre)
        strap(x, p.y_centre, height)

    def landing(x, y, alone=False):
        cell.metal1(x - t.pad / 2, y - via / 2 - cap, x + t.pad / 2, y + via / 2 + cap)
        cell.via1(x, y)
        if alone:
            # widen a lone landing to meet M1.d
            cell.metal1(x - wide, y - 0.195, x + wide, y + 0.195)

    def link(x, y1, y2, flat=False, alone=(False, False)):
        """Metal2 from one Via1 to another above it, each with its Metal1 landing."""
        landing(x, y1, alone[0])
        landing(x, y2, alone[1])
        if flat:
            # end the upper landing sideways to keep Metal2 space to the wire above
            cell.metal2(x - half_metal2, y1 - via / 2 - cap, x + half_metal2, y2)
            cell.metal2(x - via / 2 - cap, y2 - half_metal2, x + via / 2 + cap, y2 + half_metal2)
        else:
            cell.metal2(x - half_metal2, y1 - via / 2 - cap, x + half_metal2, y2 + via / 2 + cap)

    def bridge(x1, x2, y1, y2):
        cell.metal1(x1 - wide, y1, x2 + wide, y2)

    # place the gate columns
    # Only the clock inverters share a diffusion. Elsewhere the neighbours differ in width,
    # and a shared diffusion would bring the wider Activ within Gat.d of the narrower gate.
    clkn_gate = 0.91
    clkp_gate = clkn_gate + pitch
    dn_gate = 2.83
    k1 = dn_gate + 2 * pitch
    k2 = k1 + 2 * pitch
    m3_gate = k2 + 2 * pitch
    m2_gate = m3_gate + 2 * pitch
    k3 = m2_gate + 2 * pitch
    k4 = k3 + 2 * pitch
    s3_gate = k4 + 2 * pitch
    s2_gate = s3_gate + 2 * pitch
    q_gate = s2_gate + 2 * pitch

    # local clock phases
    mn_clkn = cell.nmos("MN_CLKN", x=clkn_gate, w=0.42)
    mp_clkn = cell.pmos("MP_CLKN", x=clkn_gate, w=0.64)
    mn_clkp = cell.nmos("MN_CLKP", x=clkp_gate, w=0.42)
    mp_clkp = cell.pmos("MP_CLKP", x=clkp_gate, w=0.64)

    # input inverter
    mn_dn = cell.nmos("MN_DN", x=dn_gate, w=0.42)
    mp_dn = cell.pmos("MP_DN", x=dn_gate, w=0.64)

    # master transmission gates
    # Each column holds the NMOS of one gate and the PMOS of the other, so it carries one phase.
    mn_tg1 = cell.nmos("MN_TG1", x=k1, w=0.42)
    mp_tg2 = cell.pmos("MP_TG2", x=k1, w=0.3)
    mn_tg2 = cell.nmos("MN_TG2", x=k2, w=0.3)
    mp_tg1 = cell.pmos("MP_TG1", x=k2, w=0.42)

    # master feedback and forward inverters
    mn_m3 = cell.nmos("MN_M3", x=m3_gate, w=0.3)
    mp_m3 = cell.pmos("MP_M3", x=m3_gate, w=0.3)
    mn_m2 = cell.nmos("MN_M2", x=m2_gate, w=0.42)
    mp_m2 = cell.pmos("MP_M2", x=m2_gate, w=0.64)

    # slave transmission gates, paired like the master's
    mn_tg3 = cell.nmos("MN_TG3", x=k3, w=0.42)
    mp_tg4 = cell.pmos("MP_TG4", x=k3, w=0.3)
    mn_tg4 = cell.nmos("MN_TG4", x=k4, w=0.3)
    mp_tg3 = cell.pmos("MP_TG3", x=k4, w=0.42)

    # slave feedback and forward inverters
    mn_s3 = cell.nmos("MN_S3", x=s3_gate, w=0.3)
    mp_s3 = cell.pmos("MP_S3", x=s3_gate, w=0.3)
    mn_s2 = cell.nmos("MN_S2", x=s2_gate, w=0.42)
    mp_s2 = cell.pmos("MP_S2", x=s2_gate, w=0.64)

    # output buffer
    mn_q = cell.nmos("MN_Q", x=q_gate, w=0.74)
    mp_q = cell.pmos("MP_Q", x=q_gate, w=1.12)

    # join every gate column across the well edge
    pairs = [(mn_clkn, mp_clkn), (mn_clkp, mp_clkp), (mn_dn, mp_dn), (mn_tg1, mp_tg2),
             (mn_tg2, mp_tg1), (mn_m3, mp_m3), (mn_m2, mp_m2), (mn_tg3, mp_tg4),
             (mn_tg4, mp_tg3), (mn_s3, mp_s3), (mn_s2, mp_s2), (mn_q, mp_q)]
    for n, p in pairs:
        gate(n, p)

    # tie sources to the rails
    supply(clkn_gate + side, mn_clkn, mp_clkn)
    supply(dn_gate - side, mn_dn, mp_dn)
    supply(m3_gate + side, mn_m3, mp_m3)
    supply(m2_gate - side, mn_m2, mp_m2)
    supply(s3_gate + side, mn_s3, mp_s3)
    supply(s2_gate - side, mn_s2, mp_s2)
    supply(q_gate - side, mn_q, mp_q)

    # bring CLK to its gate in poly under the clkn strap
    clk_y = (row_b + row_c) / 2
    clk_x = cell.pin_on_column("CLK", 0, 3, 4)
    cell.poly_contact(clk_x, clk_y)
    cell.poly(clk_x, clk_y - LENGTH / 2, clkn_gate, clk_y + LENGTH / 2)

    # route clkn on its strap and the row B bus
    clkn_x = clkn_gate - side
    strap(clkn_x, mn_clkn.y_centre, mp_clkn.y_centre)
    row(clkn_x - wide, k4 + narrow + cap, row_b)
    for x in (clkp_gate, k1, k4):
        cell.poly_contact(x, row_b)

    # route clkp over the row B bus in Metal2 and along the row C bus
    clkp_x = clkp_gate + side
    link(clkp_x, low, high_wide)
    cell.metal1(clkp_x - wide, low, clkp_x + wide, low + t.strap)
    strap(clkp_x, row_c - narrow, mp_clkp.y_centre)
    row(clkp_x - wide, k3 + narrow + cap, row_c)
    for x in (k2, k3):
        cell.poly_contact(x, row_c)

    # take D from below the buses to the input gate
    d_x = cell.pin_on_column("D", 4, 1, 2)
    row(d_x - t.pad / 2, dn_gate + narrow + cap, row_a)
    cell.poly_contact(dn_gate, row_a)

    # join dn across the break and along row D, with Metal2 between the rows
    dn_x = dn_gate + side
    left_k1, right_k1 = k1 - side, k1 + side
    left_k2, right_k2 = k2 - side, k2 + side
    link(dn_x, low, high_wide)
    bridge(dn_x, left_k1, t.nmos_bottom + inset, mn_dn.y_top - inset)
    strap(dn_x, row_d - narrow, mp_dn.y_centre)
    strap(right_k2, row_d - narrow, mp_tg1.y_centre)
    row(dn_x - wide, right_k2 + wide, row_d)

    # join m1 in both rows, link it in Metal2 and take row A to M2
    bridge(right_k1, left_k2, t.nmos_bottom + inset, mn_tg2.y_top - inset)
    bridge(right_k1, left_k2, mp_tg2.y_bottom + inset, t.pmos_top - inset)
    link(right_k1, low, high_link, flat=True)
    strap(right_k1, high_link - via / 2 - cap, mp_tg2.y_centre)
    strap(right_k1, mn_tg1.y_centre, row_a + narrow)
    row(right_k1 - wide, m2_gate + narrow + cap, row_a)
    cell.poly_contact(m2_gate, row_a)

    # join m3 across the break and carry it to the TG2 PMOS in Metal2
    m3_x = m3_gate - side
    bridge(right_k2, m3_x, t.nmos_bottom + inset, mn_m3.y_top - inset)
    link(m3_x, low, high_narrow, alone=(False, True))
    landing(left_k1, high_narrow, alone=True)
    cell.metal2(left_k1 - via / 2 - cap, high_narrow - half_metal2, m3_x + via / 2 + cap, high_narrow + half_metal2)

    # join m2 across the break, link it in Metal2 and take row D to M3 and the TG3 PMOS
    m2_x = m2_gate + side
    left_k3, right_k3 = k3 - side, k3 + side
    left_k4, right_k4 = k4 - side, k4 + side
    link(m2_x, low, high_wide)
    bridge(m2_x, left_k3, t.nmos_bottom + inset, mn_m2.y_top - inset)
    strap(m2_x, row_d - narrow, mp_m2.y_centre)
    strap(right_k4, row_d - narrow, mp_tg3.y_centre)
    row(m3_gate - narrow - cap, right_k4 + wide, row_d)
    cell.poly_contact(m3_gate, row_d)

    # join s1 in both rows, link it in Metal2 and take row A to S2
    # A contact beside a strap sits 0.185 um off its gate to keep M1.b to the strap.
    offset = 0.185
    s2_pad = s2_gate - offset
    bridge(right_k3, left_k4, t.nmos_bottom + inset, mn_tg4.y_top - inset)
    bridge(right_k3, left_k4, mp_tg4.y_bottom + inset, t.pmos_top - inset)
    link(right_k3, low, high_link, flat=True)
    strap(right_k3, high_link - via / 2 - cap, mp_tg4.y_centre)
    strap(right_k3, mn_tg3.y_centre, row_a + narrow)
    row(right_k3 - wide, s2_pad + narrow + cap, row_a)
    cell.poly_contact(s2_pad, row_a)

    # join s3 across the break and carry it to the TG4 PMOS in Metal2
    s3_x = s3_gate - side
    bridge(right_k4, s3_x, t.nmos_bottom + inset, mn_s3.y_top - inset)
    link(s3_x, low, high_narrow, alone=(False, True))
    landing(left_k3, high_narrow, alone=True)
    cell.metal2(left_k3 - via / 2 - cap, high_narrow - half_metal2, s3_x + via / 2 + cap, high_narrow + half_metal2)

    # take s2 to S3 on row D and to the output gate on row B
    s2_x = s2_gate + side
    q_pad = q_gate - offset
    strap(s2_x, mn_s2.y_centre, mp_s2.y_centre)
    row(s3_gate - narrow - cap, s2_x + wide, row_d)
    cell.poly_contact(s3_gate, row_d)
    row(s2_x - wide, q_pad + narrow + cap, row_b)
    cell.poly_contact(q_pad, row_b)

    # strap Q to its pin
    q_x = q_gate + side
    strap(q_x, mn_q.y_centre, mp_q.y_centre)
    cell.pin_on_column("Q", 25, 1, 7)
    return cell
